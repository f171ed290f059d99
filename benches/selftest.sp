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
* The threshold is 4.4 percent of vr0 - v(ith), with vr0 near 0.98 V at 1.14 V
.param threshold={threshold_mv*1m}
.param vith={0.98 - 22.7*threshold}
.param tclk={settle_ns*1n/2}
.param apass={sqrt(8*50*1e-3*pow(10, pass_dbm/10))}
.param afail={sqrt(8*50*1e-3*pow(10, fail_dbm/10))}
.param tswitch={18*tclk}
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

vclk    clks    0  pulse(0 {vdd} {tclk/2} 100p 100p {tclk/2-100p} {tclk})
rclk    clks    tclk   50
vrst    rsts    0  pwl(0 0 1.5n 0 1.6n {vdd})
rrst    rsts    test_rst_n  50
* Two runs, each started off the tclk grid
vstart  starts  0  pwl(0 0 {1.55*tclk} 0 {1.55*tclk+100p} {vdd} {6*tclk} {vdd}
+ {6*tclk+100p} 0 {18.55*tclk} 0 {18.55*tclk+100p} {vdd} {23*tclk} {vdd} {23*tclk+100p} 0)
rstart  starts  test_start  50

* ----------------------------------------------------------------------------
* macro, sequencer and lane sources
* ----------------------------------------------------------------------------

xdut rf_in lane1 lane2 lane3 lane4 ibias ith test_en sel0 sel1 sel2 sel3 sel4
+ comp vdd vss quadsplit
xseq tclk test_rst_n test_start comp test_en sel0 sel1 sel2 sel3 sel4
+ pass0 pass1 pass2 pass3 done vdd 0 selftest_io

rin     rf_in   0      50
* Lanes 1 to 4 carry pass, fail, pass, fail in the first run and the complement after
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
* reltol 1e-3 stalls on the bias reference near 12 ns, so 2e-4 with looser
* absolute tolerances. Trapezoidal integration keeps the 24 GHz peaks that
* gear damps at a coarse step: at a 2 ps cap the detector outputs at every
* decision point stay within 0.2 mV of a gear run at trtol 1 and a 1 ps cap,
* at about half its CPU.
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

* The XSPICE bridges lower trtol to 1; 3 keeps the margins as above, while 7
* repeats time points at a select edge.
.control
set xtrtol=3
set wr_singlescale
set wr_vecnames
save xdut.muxout xdut.detr comp sel0 sel1 sel2 sel3 sel4 test_en done pass0 pass1 pass2 pass3
* The second run's done edge comes near 33 cycles, so 68 ns at settle_ns = 4
tran 1p 68n 0 2p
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
