HELM-QUADSPLIT lane amplitude imbalance at 24 GHz
* ----------------------------------------------------------------------------
* imbalance.sp  lane amplitude imbalance at 24 GHz
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* conditions
* ----------------------------------------------------------------------------

.param ibias=1.4m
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

* ----------------------------------------------------------------------------
* ports
* ----------------------------------------------------------------------------

vp1  rf_in  0  dc 0 ac 1 portnum 1 z0 50
vp2  lane1  0  dc 0 ac 0 portnum 2 z0 50
vp3  lane2  0  dc 0 ac 0 portnum 3 z0 50
vp4  lane3  0  dc 0 ac 0 portnum 4 z0 50
vp5  lane4  0  dc 0 ac 0 portnum 5 z0 50

.control
set wr_singlescale
set wr_vecnames
sp lin 5 23.8G 24.2G
wrdata sparam.dat S_1_1 S_1_2 S_1_3 S_1_4 S_1_5 S_2_1 S_2_2 S_2_3 S_2_4 S_2_5
+ S_3_1 S_3_2 S_3_3 S_3_4 S_3_5 S_4_1 S_4_2 S_4_3 S_4_4 S_4_5
+ S_5_1 S_5_2 S_5_3 S_5_4 S_5_5
.endc
.end
