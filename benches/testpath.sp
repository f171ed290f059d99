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
.tran 2p {t5} 0 2p

* mission-mode supply current, before test_en
* eighteen RF periods, so the lanes' reactive current averages out
.meas tran ivdd_off avg i(vdd) from=0.125n to=0.875n
.meas tran mission_uw param='-ivdd_off*vdd*1e6'

* decisions at the end of the wake and of each slot
.meas tran vc0 find v(comp) at={t1-20p}
.meas tran vc1 find v(comp) at={t2-20p}
.meas tran vc2 find v(comp) at={t3-20p}
.meas tran vc3 find v(comp) at={t4-20p}
.meas tran vc4 find v(comp) at={t5-20p}
.meas tran dec_dummy param='vc0 > vdd/2 ? 1 : 0'
.meas tran dec_lane1 param='vc1 > vdd/2 ? 1 : 0'
.meas tran dec_lane2 param='vc2 > vdd/2 ? 1 : 0'
.meas tran dec_lane3 param='vc3 > vdd/2 ? 1 : 0'
.meas tran dec_lane4 param='vc4 > vdd/2 ? 1 : 0'

* selected minus replica, averaged over the last 0.5 ns of each slot
.meas tran diff_dummy_mv avg par('1000*(v(muxout)-v(detr))') from={t1-0.5n} to={t1}
.meas tran diff_lane1_mv avg par('1000*(v(muxout)-v(detr))') from={t2-0.5n} to={t2}
.meas tran diff_lane2_mv avg par('1000*(v(muxout)-v(detr))') from={t3-0.5n} to={t3}
.meas tran diff_lane3_mv avg par('1000*(v(muxout)-v(detr))') from={t4-0.5n} to={t4}
.meas tran diff_lane4_mv avg par('1000*(v(muxout)-v(detr))') from={t5-0.5n} to={t5}

* select (50 % of its edge) to the comparator output at vdd/2
.meas tran tx1 when v(comp)='vdd/2' td={t1} cross=1
.meas tran tx2 when v(comp)='vdd/2' td={t2} cross=1
.meas tran tx3 when v(comp)='vdd/2' td={t3} cross=1
.meas tran tx4 when v(comp)='vdd/2' td={t4} cross=1
.meas tran cross_lane1_ns param='(tx1-t1-tedge/2)*1e9'
.meas tran cross_lane2_ns param='(tx2-t2-tedge/2)*1e9'
.meas tran cross_lane3_ns param='(tx3-t3-tedge/2)*1e9'
.meas tran cross_lane4_ns param='(tx4-t4-tedge/2)*1e9'

* detector levels at the end of the run
.meas tran det_replica_v find v(detr) at={t5-20p}
.meas tran det_dummy_v   find v(detd) at={t5-20p}

.end
