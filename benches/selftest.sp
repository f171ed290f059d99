HELM-QUADSPLIT self-test decision with each lane driven from its own source
* ----------------------------------------------------------------------------
* selftest.sp  self-test decisions with each lane on its own source
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* conditions
* ----------------------------------------------------------------------------

.param ibias=1.4m
.param pass_dbm={port_pass_dbm}
.param fail_dbm={port_fail_dbm}
* threshold_mv 25 maps to ith's untrimmed 0.41 V, not to a 25 mV threshold;
* each 1 mV above it lowers ith by 0.146 V (tt)
.param threshold={threshold_mv*1m}
.param vith={0.41 - 146*(threshold - 25m)}
.param tclk={settle_ns*1n/2}
.param apass={sqrt(8*50*1e-3*pow(10, pass_dbm/10))}
.param afail={sqrt(8*50*1e-3*pow(10, fail_dbm/10))}
.param tswitch={21.75*tclk}
.csparam tstop={39*tclk}
.include $ROOT/spice/quadsplit.spice
.include $ROOT/spice/selftest_io.spice
.model seqcore d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/selftest_seq.vvp"]
+ delay=10p

* ----------------------------------------------------------------------------
* tester
* ----------------------------------------------------------------------------

* bench supply through a 1 nH lead, and the chip's ground return
vdd     vdds    0      {vdd}
lvdd    vdds    vdd    1n
lret    vss     vret   10p
rret    vret    0      20m
iibias  vdd     ibias  {ibias}
vith    iths    0      {vith}
rith    iths    ith    50
cith    ith     0      20p

* Clock, reset and start have smooth 100 ps edges (10 to 90 percent), which
* set no breakpoints: after a pulse or pwl corner the trapezoidal rule
* restarts, and at xtrtol 7 it rang on the bias reference's npn there, at
* the clock edge that falls while the comparator reverses, and stopped.
bclk    clks    0  v = {vdd}/2*(1 + tanh(7*sin(2*pi*(time - {tclk/2})/{tclk})))
rclk    clks    tclk   50
bres    rsts    0  v = {vdd}/2*(1 + tanh((time - 1.55n)/45p))
rrst    rsts    test_rst_n  50
* Two runs, each started off the tclk grid. The second start comes while
* the first run ends, so its synchronized edge lands one cycle after the
* first run's done, and the second run follows straight on.
bstart  starts  0  v = {vdd}/2*(tanh((time - {1.55*tclk})/45p) - tanh((time - {6*tclk})/45p)
+ + tanh((time - {20.05*tclk})/45p) - tanh((time - {26*tclk})/45p))
rstart  starts  test_start  50

* ----------------------------------------------------------------------------
* macro, sequencer and lane sources
* ----------------------------------------------------------------------------

xdut rf_in lane1 lane2 lane3 lane4 ibias ith test_en sel0 sel1 sel2 sel3 sel4
+ comp vdd vss quadsplit
xseq tclk test_rst_n test_start comp test_en sel0 sel1 sel2 sel3 sel4
+ pass0 pass1 pass2 pass3 done vdd 0 selftest_io

rin     rf_in   0      50
* Lanes 1 to 4 carry pass, fail, pass, fail in the first run and the
* complement after. The levels switch half a cycle after the first run's
* last latch, which leaves the detectors 15.5 ns before the second run's
* first decision.
bs1     s1      0  v = (time < {tswitch} ? {apass} : {afail}) * sin(2*pi*24g*time)
bs2     s2      0  v = (time < {tswitch} ? {afail} : {apass}) * sin(2*pi*24g*time)
bs3     s3      0  v = (time < {tswitch} ? {apass} : {afail}) * sin(2*pi*24g*time)
bs4     s4      0  v = (time < {tswitch} ? {afail} : {apass}) * sin(2*pi*24g*time)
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

* One transient only, because the Icarus process cannot be restarted.
* Trapezoidal integration keeps the 24 GHz peaks that gear damps at a coarse
* step. reltol 2e-4 with looser absolute tolerances; at xtrtol 7 and a
* 2.5 ps cap the decision points read within 0.7 mV of gear at trtol 1 and a
* 1 ps cap, in a fifth of its CPU.
.options method=trap reltol=2e-4 vntol=10u abstol=1n

* operating point
* Bias, driver base, and the self-heating rise in kelvin of the driver and
* the reference. Newton then converges directly in most cold samples, where
* without them every sample needs gmin stepping.
.nodeset v(ibias)=0.9 v(xdut.vbq)=0.9 v(xdut.xdrive.base)=0.9
.nodeset v(xdut.xdrive.xdrv.xq1.t)=17 v(xdut.xbias.xqref.t)=14
* The co-simulated sequencer holds its outputs low until the first clock
* edge applies its reset, so the operating point has every select off and
* the mux output held only by leakage, which Newton cannot settle in some
* cold samples; ngspice then falls back to a transient operating point. The
* mux output starts at the dummy detector's level, where the reset select
* puts it, and is free from time zero.
.ic v(xdut.muxout)=0.25

* The XSPICE bridges lower trtol to 1, and xtrtol sets it back
.control
set xtrtol=7
set wr_singlescale
set wr_vecnames
save xdut.muxout xdut.detr comp sel0 sel1 sel2 sel3 sel4 test_en done pass0 pass1 pass2 pass3
* The second run's done edge comes 38.5 cycles in, so 78 ns at settle_ns = 4
tran 1p $&tstop 0 2.5p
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
