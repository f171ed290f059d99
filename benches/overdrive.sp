HELM-QUADSPLIT driver collector peak at the largest rated input
* ----------------------------------------------------------------------------
* overdrive.sp  driver collector peak at the largest rated input
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* conditions
* ----------------------------------------------------------------------------

.param ibias=1.4m
.param pin={pin_dbm}
.param vsrc={sqrt(8*50*1e-3*pow(10, pin/10))}
.include $ROOT/spice/quadsplit.spice

* ----------------------------------------------------------------------------
* macro in mission mode
* ----------------------------------------------------------------------------

* bench supply through a 1 nH lead, and the chip's ground return
vdd     vdds    0      {vdd}
lvdd    vdds    vdd    1n
lret    vss     vret   10p
rret    vret    0      20m
iibias  vdd     ibias  {ibias}
iith    vdd     ith    0
vten    test_en 0  0
vsel0   sel0    0  {vdd}
vsel1   sel1    0  0
vsel2   sel2    0  0
vsel3   sel3    0  0
vsel4   sel4    0  0

xdut rf_in lane1 lane2 lane3 lane4 ibias ith test_en sel0 sel1 sel2 sel3 sel4
+ comp vdd vss quadsplit
ccomp   comp    0  5f

* 50 ohm source and lane loads
vrf     src     0  sin(0 {vsrc} 24g)
rsrc    src     rf_in  50
rl1     lane1   0  50
rl2     lane2   0  50
rl3     lane3   0  50
rl4     lane4   0  50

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

* The peak is read after 25 ns, past the HBT's 5 ns thermal time constant.
* Trapezoidal integration at a 2 ps cap gives the collector peak within
* 0.6 mV of gear at a 1 ps cap (1.3867 against 1.3862 V at ff_cold) in three
* quarters of its time.
.options method=trap reltol=1e-4
.tran 1p 30n 0 2p
.meas tran coll_peak_v max v(xdut.xdrive.col) from=25n to=30n
.meas tran coll_min_v min v(xdut.xdrive.col) from=25n to=30n
.meas tran lane1_pp_v pp v(lane1) from=25n to=30n
* vdd: the 24 GHz ripple, the tank's ringing late in the run and the dip
* when the RF switches on at 0 ns
.meas tran vdd_ripple_v pp v(vprb1) from=25n to=30n
.meas tran vdd_ring_v pp v(vlp) from=25n to=30n
.meas tran vdd_lp_min_v min v(vlp) from=0 to=25n
.end
