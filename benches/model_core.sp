HELM-QUADSPLIT divider alone, five-port for the model
* ----------------------------------------------------------------------------
* model_core.sp  drawn core with its routes, driver output to lanes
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

xdiv    out lane1 lane2 lane3 lane4 ibias ith test_en vdd vss  core_alone

* The core has no supply decoupling of its own: in the macro the driver's
* capacitors hold vdd to vss. A biased driver with its RF pins on vss
* carries them here; without it vdd floats on the lead at 24 GHz and the
* model reads 0.12 dB low.
iquiet  vdd     qbias  {ibias}
xquiet  vss vss qbias ith test_en vdd vss  driver_alone

vp1  out    0  dc 0 ac 1 portnum 1 z0 50
vp2  lane1  0  dc 0 ac 0 portnum 2 z0 50
vp3  lane2  0  dc 0 ac 0 portnum 3 z0 50
vp4  lane3  0  dc 0 ac 0 portnum 4 z0 50
vp5  lane4  0  dc 0 ac 0 portnum 5 z0 50

.control
set wr_singlescale
set wr_vecnames
sp lin 81 20G 28G
wrdata core.dat S_1_1 S_1_2 S_1_3 S_1_4 S_1_5 S_2_1 S_2_2 S_2_3 S_2_4 S_2_5 S_3_1 S_3_2 S_3_3 S_3_4 S_3_5 S_4_1 S_4_2 S_4_3 S_4_4 S_4_5 S_5_1 S_5_2 S_5_3 S_5_4 S_5_5
.endc
.end
