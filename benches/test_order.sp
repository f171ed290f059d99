HELM-QUADSPLIT self-test decisions after a pass, after a fail and with a mux gate stuck off
* ----------------------------------------------------------------------------
* test_order.sp  decision order and a mux gate stuck off
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* conditions
* ----------------------------------------------------------------------------

.param ibias=1.4m
* ith at its untrimmed setting
.param vith=0.41
.param tclk=2n
.param pdbm={port_dbm}
.param aport={sqrt(8*50*1e-3*pow(10, pdbm/10))}
.include $ROOT/spice/quadsplit.spice
.include $ROOT/spice/selftest_io.spice
.model seqcore d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/selftest_seq.vvp"]
+ delay=10p

* ----------------------------------------------------------------------------
* tester
* ----------------------------------------------------------------------------

vdd     vdds    0      {vdd}
lvdd    vdds    vdd    1n
lret    vss     vret   10p
rret    vret    0      20m
iibias  vdd     ibias  {ibias}
vith    iths    0      {vith}
rith    iths    ith    50
cith    ith     0      20p

* Clock, reset and start have smooth 100 ps edges, as in the selftest bench
bclk    clks    0  v = {vdd}/2*(1 + tanh(7*sin(2*pi*(time - {tclk/2})/{tclk})))
rclk    clks    tclk   50
bres    rsts    0  v = {vdd}/2*(1 + tanh((time - 1.55n)/45p))
rrst    rsts    test_rst_n  50
bstart  starts  0  v = {vdd}/2*(tanh((time - 4.38n)/45p) - tanh((time - 14.05n)/45p))
rstart  starts  test_start  50

* ----------------------------------------------------------------------------
* macro, sequencer and lane sources
* ----------------------------------------------------------------------------

* Lane 3's select never reaches the macro: its pin is held low, so its
* transmission gate stays off while its detector sees the same level as
* the others. Lane 2 follows a pass, and lane 4 follows lane 3's fail.
xdut rf_in lane1 lane2 lane3 lane4 ibias ith test_en sel0 sel1 sel2 sel3_pin sel4
+ comp vdd vss quadsplit
xseq tclk test_rst_n test_start comp test_en sel0 sel1 sel2 sel3 sel4
+ pass0 pass1 pass2 pass3 done vdd 0 selftest_io
vsel3   sel3_pin 0     0
csel3   sel3    0      50f

rin     rf_in   0      50
vs1     s1      0      sin(0 {aport} 24g)
vs2     s2      0      sin(0 {aport} 24g)
vs3     s3      0      sin(0 {aport} 24g)
vs4     s4      0      sin(0 {aport} 24g)
rs1     s1      lane1  50
rs2     s2      lane2  50
rs3     s3      lane3  50
rs4     s4      lane4  50
cp0     pass0   0      50f
cp1     pass1   0      50f
cp2     pass2   0      50f
cp3     pass3   0      50f
cdone   done    0      50f

* ----------------------------------------------------------------------------
* analysis
* ----------------------------------------------------------------------------

* Integration as in the selftest bench
.options method=trap reltol=2e-4 vntol=10u abstol=1n
.nodeset v(ibias)=0.9 v(xdut.vbq)=0.9 v(xdut.xdrive.base)=0.9
.nodeset v(xdut.xdrive.xdrv.xq1.t)=17 v(xdut.xbias.xqref.t)=14
.ic v(xdut.muxout)=0.25

.control
set xtrtol=7
set wr_singlescale
set wr_vecnames
save xdut.muxout xdut.detr comp sel0 sel1 sel2 sel3 sel4 test_en done pass0 pass1 pass2 pass3
* the run's done edge comes 21.5 cycles in
tran 1p 44n 0 2.5p
let inp = v(xdut.muxout)
let inn = v(xdut.detr)
let comp = v(comp)
let sel0 = v(sel0)
let sel1 = v(sel1)
let sel2 = v(sel2)
let sel3 = v(sel3)
let sel4 = v(sel4)
let test_en = v(test_en)
let test_done = v(done)
let pass0 = v(pass0)
let pass1 = v(pass1)
let pass2 = v(pass2)
let pass3 = v(pass3)
wrdata selftest.dat inp inn comp sel0 sel1 sel2 sel3 sel4 test_en test_done pass0 pass1 pass2 pass3
.endc
.end
