HELM-QUADSPLIT test path headroom: sinks and comparator tail at the detector level
* ----------------------------------------------------------------------------
* headroom.sp  sink and tail saturation margins, RF off
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* conditions
* ----------------------------------------------------------------------------

.param ibias = 1.4m
* ith at its untrimmed setting
.param vith  = 0.41

* ----------------------------------------------------------------------------
* supplies, bench sources and controls
* ----------------------------------------------------------------------------

vdd     vdd     0        {vdd}
vbench  bench   0        {vdd}
iibias  bench   ibias    {ibias}
vith    ith     0        {vith}
vten    test_en 0        {vdd}
vsel0   sel0    0        0
vsel1   sel1    0        {vdd}
vsel2   sel2    0        0
vsel3   sel3    0        0
vsel4   sel4    0        0

* ----------------------------------------------------------------------------
* test path, lanes in 50 ohm with no RF
* ----------------------------------------------------------------------------

rl1     lane1 0  50
rl2     lane2 0  50
rl3     lane3 0  50
rl4     lane4 0  50

xbias   ibias ith test_en vbq vrep vlane vdum vbn vbp vdd 0  bias
xdet1   lane1 vlane vbn det1 vdd 0  peakdet
xdet2   lane2 vlane vbn det2 vdd 0  peakdet
xdet3   lane3 vlane vbn det3 vdd 0  peakdet
xdet4   lane4 vlane vbn det4 vdd 0  peakdet
xdetd   0     vdum  vbn detd vdd 0  peakdet
xdetr   0     vrep  vbn detr vdd 0  peakdet
xmux    detd det1 det2 det3 det4 sel0 sel1 sel2 sel3 sel4 muxout vdd 0  tgmux
xcomp   muxout detr vbp test_en comp vdd 0  comp
xbuf    comp_buf comp vdd 0  sg13g2_buf_1

* ----------------------------------------------------------------------------
* analysis
* ----------------------------------------------------------------------------

* A positive margin is drain-source voltage beyond the saturation voltage.
* The lane sink sits at the lowest detector output, the replica's 25 mV below.
.control
op
let det_lane_v = v(det1)
let det_replica_v = v(detr)
let sink_margin_mv = 1000*(@n.xdet1.xmsink.nsg13_lv_nmos[vds]-@n.xdet1.xmsink.nsg13_lv_nmos[vdss])
let tail_margin_mv = 1000*(abs(@n.xcomp.xmt.nsg13_lv_pmos[vds])-abs(@n.xcomp.xmt.nsg13_lv_pmos[vdss]))
let tail_ua = 1e6*abs(@n.xcomp.xmt.nsg13_lv_pmos[ids])
let sink_ua = 1e6*@n.xdet1.xmsink.nsg13_lv_nmos[ids]
print det_lane_v det_replica_v sink_margin_mv tail_margin_mv tail_ua sink_ua
.endc

.end
