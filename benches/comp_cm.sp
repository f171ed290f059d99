HELM-QUADSPLIT comparator tail current against input common mode
* ----------------------------------------------------------------------------
* comp_cm.sp  comparator input window
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* conditions
* ----------------------------------------------------------------------------

.param ibias  = 1.4m

* ----------------------------------------------------------------------------
* bias and comparator, both inputs on one source
* ----------------------------------------------------------------------------

vdd     vdd     0        {vdd}
vbench  bench   0        {vdd}
iibias  bench   ibias    {ibias}
vith    ith     0        0.41
vten    test_en 0        {vdd}

xbias   ibias ith test_en vbq vrep vlane vdum vbn vbp vdd 0  bias
vcm     cm      0        0.2
xcomp   cm cm vbp test_en comp vdd 0  comp
xbuf    comp_buf comp vdd 0  sg13g2_buf_1

* ----------------------------------------------------------------------------
* analysis
* ----------------------------------------------------------------------------

.control
save @n.xcomp.xmt.nsg13_lv_pmos[ids]
dc vcm 0 0.7 2m
let itail = abs(@n.xcomp.xmt.nsg13_lv_pmos[ids])
meas dc itail_flat find itail at=0.1
let ilim = 0.95*itail_flat
meas dc cm_max_v when itail=ilim fall=1
let itail_ua = itail_flat*1e6
print itail_ua
.endc

.end
