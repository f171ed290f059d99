HELM-QUADSPLIT Verilog-A model, five-port S-parameters
* ----------------------------------------------------------------------------
* model_sparam.sp  five-port sweep of the fitted model
* ----------------------------------------------------------------------------

.include model_card.spice

* the chip's ground return, as in the macro's benches
lret    vss     vret   10p
rret    vret    0      20m

nmodel  rf_in lane1 lane2 lane3 lane4 vss  quadsplit_fit

vp1  rf_in  0  dc 0 ac 1 portnum 1 z0 50
vp2  lane1  0  dc 0 ac 0 portnum 2 z0 50
vp3  lane2  0  dc 0 ac 0 portnum 3 z0 50
vp4  lane3  0  dc 0 ac 0 portnum 4 z0 50
vp5  lane4  0  dc 0 ac 0 portnum 5 z0 50

.control
set wr_singlescale
set wr_vecnames
sp lin 81 20G 28G
wrdata model.dat S_1_1 S_1_2 S_1_3 S_1_4 S_1_5 S_2_1 S_2_2 S_2_3 S_2_4 S_2_5 S_3_1 S_3_2 S_3_3 S_3_4 S_3_5 S_4_1 S_4_2 S_4_3 S_4_4 S_4_5 S_5_1 S_5_2 S_5_3 S_5_4 S_5_5
.endc
.end
