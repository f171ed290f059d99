HELM-QUADSPLIT driver alone, two-port for the model
* ----------------------------------------------------------------------------
* model_driver.sp  driver two-port from rf_in to its output
* ----------------------------------------------------------------------------

.param ibias=1.4m
.include blocks.spice

* bench supply through a 1 nH lead, and the chip's ground return, as in
* the macro's benches
vdd     vdds    0      {vdd}
lvdd    vdds    vdd    1n
lret    vss     vret   10p
rret    vret    0      20m
iibias  vdd     ibias  {ibias}
iith    vdd     ith    0
vten    test_en 0      0

xdrv    rf_in out ibias ith test_en vdd vss  driver_alone

vp1  rf_in  0  dc 0 ac 1 portnum 1 z0 50
vp2  out    0  dc 0 ac 0 portnum 2 z0 50

.control
set wr_singlescale
set wr_vecnames
sp lin 81 20G 28G
wrdata driver.dat S_1_1 S_1_2 S_2_1 S_2_2
.endc
.end
