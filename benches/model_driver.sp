HELM-QUADSPLIT driver alone, two-port for the model
* ----------------------------------------------------------------------------
* model_driver.sp  driver two-port from rf_in to the common node
* ----------------------------------------------------------------------------

.param ibias=1.4m
.include blocks.spice

vdd     vdd     0      {vdd}
iibias  vdd     ibias  {ibias}
iith    vdd     ith    0
vten    test_en 0      0

xdrv    rf_in com ibias ith test_en vdd 0  driver_alone

vp1  rf_in  0  dc 0 ac 1 portnum 1 z0 50
vp2  com    0  dc 0 ac 0 portnum 2 z0 50

.control
set wr_singlescale
set wr_vecnames
sp lin 81 20G 28G
wrdata driver.dat S_1_1 S_1_2 S_2_1 S_2_2
.endc
.end
