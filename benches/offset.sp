HELM-QUADSPLIT lane-to-replica offset with RF off and no threshold
* ----------------------------------------------------------------------------
* offset.sp  detector pair and comparator offset, RF off
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* conditions
* ----------------------------------------------------------------------------

.param ibias = 1.4m
.param ith   = 0

* ----------------------------------------------------------------------------
* supplies, bench currents and controls
* ----------------------------------------------------------------------------

vdd     vdd     0        {vdd}
vbench  bench   0        {vdd}
iibias  bench   ibias    {ibias}
iith    bench   ith      {ith}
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

xbias   ibias ith test_en vbq vrep vlane vbn vbp vdd 0  bias
xdet1   lane1 vlane vbn det1 vdd 0  peakdet
xdet2   lane2 vlane vbn det2 vdd 0  peakdet
xdet3   lane3 vlane vbn det3 vdd 0  peakdet
xdet4   lane4 vlane vbn det4 vdd 0  peakdet
xdetd   0     vlane vbn detd vdd 0  peakdet
xdetr   0     vrep  vbn detr vdd 0  peakdet
xmux    detd det1 det2 det3 det4 sel0 sel1 sel2 sel3 sel4 muxout vdd 0  tgmux

* the comparator input is moved by vtrim to find its trip point
vtrim   inp     muxout   0
xcomp   inp detr vbp test_en comp vdd 0  comp
xbuf    comp_buf comp vdd 0  sg13g2_buf_1

* ----------------------------------------------------------------------------
* analysis
* ----------------------------------------------------------------------------

.dc vtrim -20m 20m 0.05m

* lane 1 detector minus replica
.meas dc det_diff find par('v(det1)-v(detr)') at=0
.meas dc offset_mv param='det_diff*1000'

* input that flips the decision, detector pair and comparator together
.meas dc vtrip when v(comp)='vdd/2' cross=1
.meas dc total_offset_mv param='-vtrip*1000'

.end
