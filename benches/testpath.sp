HELM-QUADSPLIT test path decisions, lane drive from 50 ohm sources
* ----------------------------------------------------------------------------
* testpath.sp  test path alone, one select a slot
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* conditions
* ----------------------------------------------------------------------------

.param freq   = 24G
.param pdbm1  = -12
.param pdbm2  = -18
.param pdbm3  = -12
.param pdbm4  = -18
.param ibias  = 1.4m
.param vith   = 0.41
.param cpin   = 20p
.param ten_on = 1n
.param wake   = 8n
.param slot   = 4n
.param tedge  = 1n

* source EMF that gives the available power into a matched 50 ohm port
.param amp1 = {sqrt(8*50*1e-3*pwr(10, pdbm1/10))}
.param amp2 = {sqrt(8*50*1e-3*pwr(10, pdbm2/10))}
.param amp3 = {sqrt(8*50*1e-3*pwr(10, pdbm3/10))}
.param amp4 = {sqrt(8*50*1e-3*pwr(10, pdbm4/10))}

* select edge starts
.param t1 = {ten_on + wake}
.param t2 = {t1 + slot}
.param t3 = {t2 + slot}
.param t4 = {t3 + slot}
.param t5 = {t4 + slot}

* ----------------------------------------------------------------------------
* supplies, bench currents and controls
* ----------------------------------------------------------------------------

* bench currents come from their own supply, so i(vdd) is the test path's
vdd     vdd     0        {vdd}
vbench  bench   0        {vdd}
iibias  bench   ibias    {ibias}
vith    iths    0        {vith}
rith    iths    ith      50
cith    ith     0        {cpin}

vten    test_en 0  pwl(0 0 {ten_on} 0 {ten_on+100p} {vdd})
vsel0   sel0    0  pwl(0 {vdd} {t1} {vdd} {t1+tedge} 0 {t5} 0 {t5+tedge} {vdd})
vsel1   sel1    0  pwl(0 0 {t1} 0 {t1+tedge} {vdd} {t2} {vdd} {t2+tedge} 0)
vsel2   sel2    0  pwl(0 0 {t2} 0 {t2+tedge} {vdd} {t3} {vdd} {t3+tedge} 0)
vsel3   sel3    0  pwl(0 0 {t3} 0 {t3+tedge} {vdd} {t4} {vdd} {t4+tedge} 0)
vsel4   sel4    0  pwl(0 0 {t4} 0 {t4+tedge} {vdd} {t5} {vdd} {t5+tedge} 0)

* ----------------------------------------------------------------------------
* lane ports, each from its own 50 ohm source into a 50 ohm load
* ----------------------------------------------------------------------------

vrf1    src1  0  sin(0 {amp1} {freq})
rs1     src1  lane1  50
rl1     lane1 0      50
vrf2    src2  0  sin(0 {amp2} {freq})
rs2     src2  lane2  50
rl2     lane2 0      50
vrf3    src3  0  sin(0 {amp3} {freq})
rs3     src3  lane3  50
rl3     lane3 0      50
vrf4    src4  0  sin(0 {amp4} {freq})
rs4     src4  lane4  50
rl4     lane4 0      50

* ----------------------------------------------------------------------------
* test path
* ----------------------------------------------------------------------------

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

.options method=gear reltol=1e-4

* supply and times for the control block
* The supply's vector is named supply because vdd there is the node's voltage.
.csparam supply = {vdd}
.csparam tedge  = {tedge}
.csparam t1     = {t1}
.csparam t2     = {t2}
.csparam t3     = {t3}
.csparam t4     = {t4}
.csparam t5     = {t5}

* The figures are taken in a control block, so that a slot whose comparator
* never reverses prints a crossing time instead of a failed measure.
.control
tran 2p $&t5 0 2p
let half    = supply/2
let read    = 20e-12
let average = 0.5e-9

* mission-mode supply current, before test_en
* eighteen RF periods, so the lanes' reactive current averages out
meas tran ivdd_off avg i(vdd) from=0.125e-9 to=0.875e-9
let mission_uw = -ivdd_off*supply*1e6
print mission_uw

* decisions at the end of the wake and of each slot
let at_dummy = t1 - read
let at_lane1 = t2 - read
let at_lane2 = t3 - read
let at_lane3 = t4 - read
let at_lane4 = t5 - read
meas tran vc0 find v(comp) at=$&at_dummy
meas tran vc1 find v(comp) at=$&at_lane1
meas tran vc2 find v(comp) at=$&at_lane2
meas tran vc3 find v(comp) at=$&at_lane3
meas tran vc4 find v(comp) at=$&at_lane4
let dec_dummy = vc0 gt half
let dec_lane1 = vc1 gt half
let dec_lane2 = vc2 gt half
let dec_lane3 = vc3 gt half
let dec_lane4 = vc4 gt half
print dec_dummy dec_lane1 dec_lane2 dec_lane3 dec_lane4

* selected minus replica, averaged over the last 0.5 ns of each slot
let diff_mv = 1000*(v(muxout)-v(detr))
let from_dummy = t1 - average
let from_lane1 = t2 - average
let from_lane2 = t3 - average
let from_lane3 = t4 - average
let from_lane4 = t5 - average
meas tran diff_dummy_mv avg diff_mv from=$&from_dummy to=$&t1
meas tran diff_lane1_mv avg diff_mv from=$&from_lane1 to=$&t2
meas tran diff_lane2_mv avg diff_mv from=$&from_lane2 to=$&t3
meas tran diff_lane3_mv avg diff_mv from=$&from_lane3 to=$&t4
meas tran diff_lane4_mv avg diff_mv from=$&from_lane4 to=$&t5

* select (50 % of its edge) to the comparator output at vdd/2
* The crossing is looked for inside the lane's own slot. A comparator that
* stays on one side of vdd/2 there gets 1000 ns, far past any slot, because a
* failed measure would void the run and hide the other figures.
meas tran comp_max_lane1 max v(comp) from=$&t1 to=$&t2
meas tran comp_min_lane1 min v(comp) from=$&t1 to=$&t2
let cross_lane1_ns = 1000
if comp_max_lane1 > half & comp_min_lane1 < half
    meas tran tx1 when v(comp)=$&half td=$&t1 cross=1
    let cross_lane1_ns = (tx1 - t1 - tedge/2)*1e9
end
meas tran comp_max_lane2 max v(comp) from=$&t2 to=$&t3
meas tran comp_min_lane2 min v(comp) from=$&t2 to=$&t3
let cross_lane2_ns = 1000
if comp_max_lane2 > half & comp_min_lane2 < half
    meas tran tx2 when v(comp)=$&half td=$&t2 cross=1
    let cross_lane2_ns = (tx2 - t2 - tedge/2)*1e9
end
meas tran comp_max_lane3 max v(comp) from=$&t3 to=$&t4
meas tran comp_min_lane3 min v(comp) from=$&t3 to=$&t4
let cross_lane3_ns = 1000
if comp_max_lane3 > half & comp_min_lane3 < half
    meas tran tx3 when v(comp)=$&half td=$&t3 cross=1
    let cross_lane3_ns = (tx3 - t3 - tedge/2)*1e9
end
meas tran comp_max_lane4 max v(comp) from=$&t4 to=$&t5
meas tran comp_min_lane4 min v(comp) from=$&t4 to=$&t5
let cross_lane4_ns = 1000
if comp_max_lane4 > half & comp_min_lane4 < half
    meas tran tx4 when v(comp)=$&half td=$&t4 cross=1
    let cross_lane4_ns = (tx4 - t4 - tedge/2)*1e9
end
print cross_lane1_ns cross_lane2_ns cross_lane3_ns cross_lane4_ns

* detector levels at the end of the run
meas tran det_replica_v find v(detr) at=$&at_lane4
meas tran det_dummy_v   find v(detd) at=$&at_lane4
.endc

.end
