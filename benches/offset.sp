HELM-QUADSPLIT decision threshold and its parts with RF off
* ----------------------------------------------------------------------------
* offset.sp  detector pair, comparator and threshold divider offsets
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

* vtrim stands in for lane 1's rise and is swept to find the trip point
vtrim   inp     muxout   0
xcomp   inp detr vbp test_en comp vdd 0  comp
xbuf    comp_buf comp vdd 0  sg13g2_buf_1

* ----------------------------------------------------------------------------
* analysis
* ----------------------------------------------------------------------------

.dc vtrim 0 60m 0.05m

* threshold divider: replica base minus lane base
.meas dc threshold_mv find par('1000*(v(vrep)-v(vlane))') at=0

* detector pair: lane 1 minus replica with the threshold taken out
.meas dc lane_minus_replica_mv find par('1000*(v(det1)-v(detr))') at=0
.meas dc pair_offset_mv param='lane_minus_replica_mv+threshold_mv'

* whole decision path: the rise that flips lane 1 to pass
.meas dc vtrip when v(comp)='vdd/2' rise=1
.meas dc decision_threshold_mv param='vtrip*1000'

* comparator alone: its input difference at the trip point
.meas dc comp_offset_mv param='decision_threshold_mv+lane_minus_replica_mv'

.end
