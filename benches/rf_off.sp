HELM-QUADSPLIT self-test with the clock input off
* ----------------------------------------------------------------------------
* rf_off.sp  whole circuit, self-test run with rf_in off
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* conditions
* ----------------------------------------------------------------------------

.param ibias=1.4m
* ith at its untrimmed setting
.param vith=0.41
.param tclk=2n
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
vstart  starts  0  pwl(0 0 4.33n 0 4.43n {vdd} 14n {vdd} 14.1n 0)
rstart  starts  test_start  50

* ----------------------------------------------------------------------------
* macro, sequencer and loads
* ----------------------------------------------------------------------------

xdut rf_in lane1 lane2 lane3 lane4 ibias ith test_en sel0 sel1 sel2 sel3 sel4
+ comp vdd vss quadsplit
xseq tclk test_rst_n test_start comp test_en sel0 sel1 sel2 sel3 sel4
+ pass0 pass1 pass2 pass3 done vdd 0 selftest_io

* the tester's clock source switched off, its 50 ohm still on rf_in
rsrc    rf_in   0      50
rl1     lane1   0      50
rl2     lane2   0      50
rl3     lane3   0      50
rl4     lane4   0      50
cp0     pass0   0      50f
cp1     pass1   0      50f
cp2     pass2   0      50f
cp3     pass3   0      50f
cdone   done    0      50f

* ----------------------------------------------------------------------------
* analysis
* ----------------------------------------------------------------------------

.options method=trap reltol=1e-4
.ic v(xdut.muxout)=0.25
.csparam half={vdd/2}

* A run whose done never rises voids the measure, so it cannot read 0000.
.control
set xtrtol=3
save pass0 pass1 pass2 pass3 done comp
tran 1p 45n 0 10p
meas tran tdone when v(done)=$&half rise=1
let read = tdone + 250e-12
meas tran p0 find v(pass0) at=$&read
meas tran p1 find v(pass1) at=$&read
meas tran p2 find v(pass2) at=$&read
meas tran p3 find v(pass3) at=$&read
let lanes_passed = (p0 gt half) + (p1 gt half) + (p2 gt half) + (p3 gt half)
print lanes_passed
.endc
.end
