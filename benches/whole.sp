HELM-QUADSPLIT whole circuit at the nominal input with the self-test running
* ----------------------------------------------------------------------------
* whole.sp  whole circuit with the self-test running
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* conditions
* ----------------------------------------------------------------------------

.param ibias=1.4m
* ith at its untrimmed setting
.param vith=0.41
.param pin={pin_dbm}
.param vsrc={sqrt(8*50*1e-3*pow(10, pin/10))}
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
* The threshold voltage comes through a tester channel with 20 pF on the pin
vith    iths    0      {vith}
rith    iths    ith    50
cith    ith     0      20p

* CMOS drive through 50 ohm with 100 ps edges; test_start is not aligned to tclk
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

vrf     src     0      sin(0 {vsrc} 24g)
rsrc    src     rf_in  50
rl1     lane1   0      50
rl2     lane2   0      50
rl3     lane3   0      50
rl4     lane4   0      50
cp0     pass0   0      50f
cp1     pass1   0      50f
cp2     pass2   0      50f
cp3     pass3   0      50f
cdone   done    0      50f

* vdd across the macro (vdd - vss) as a 3 GHz probe sees it: two buffered
* 3 GHz poles pass the 1 to 3 GHz tank of the supply lead and the
* decoupling and take the 24 GHz ripple 36 dB down
bprb1   vprb1   0      v=v(vdd)-v(vss)
rlp1    vprb1   vlp1   1k
clp1    vlp1    0      53f
bprb2   vprb2   0      v=v(vlp1)
rlp2    vprb2   vlp     1k
clp2    vlp     0      53f

* ----------------------------------------------------------------------------
* analysis
* ----------------------------------------------------------------------------

* One transient only, because the Icarus process cannot be restarted.
* Lane gain is read over 44 to 50 ns, after the run has ended. Trapezoidal
* integration at xtrtol 3 and a 2 ps cap keeps the lane gains within 0.02 dB
* of gear at trtol 1 and a 1 ps cap, with the same pass bits at every corner,
* in under half the time. The selftest bench's xtrtol 7 and 2.5 ps cap moved
* the lane gains by 0.11 dB here (tt), so this bench keeps the tighter step.
.options method=trap reltol=1e-4

* operating point
* The co-simulated sequencer holds its outputs low until the first clock
* edge applies its reset, so the operating point has every select off and
* the mux output held only by leakage, which Newton cannot settle in some
* cold mismatch samples; ngspice then falls back to a transient operating
* point. The mux output starts at the dummy detector's level, where the
* reset select puts it, and is free from time zero.
.ic v(xdut.muxout)=0.25

.control
set xtrtol=3
set wr_singlescale
set wr_vecnames
save lane1 lane2 lane3 lane4 pass0 pass1 pass2 pass3 done comp sel1 vprb1 vlp
tran 1p 50n 0 2p
meas tran dummy_comp_v find v(comp) when v(sel1)=0.55 rise=1
print dummy_comp_v
* vdd: the 24 GHz ripple and the tank's ringing over the lanes' window, and
* the dip when the RF switches on at 0 ns
meas tran vdd_ripple_v pp v(vprb1) from=44n to=50n
meas tran vdd_ring_v pp v(vlp) from=44n to=50n
meas tran vdd_lp_min_v min v(vlp) from=0 to=44n
let lane1 = v(lane1)
let lane2 = v(lane2)
let lane3 = v(lane3)
let lane4 = v(lane4)
let pass0 = v(pass0)
let pass1 = v(pass1)
let pass2 = v(pass2)
let pass3 = v(pass3)
let done = v(done)
wrdata whole.dat lane1 lane2 lane3 lane4 pass0 pass1 pass2 pass3 done
.endc
.end
