HELM-QUADSPLIT lane capacitor and star resistor against the lane pin
* ----------------------------------------------------------------------------
* floorplan.sp  divider floorplans compared on the coupled routes
* ----------------------------------------------------------------------------

* Arrangement 0 is the core as drawn: the lane strip runs from the pin to
* the lane capacitor, star resistor and detector tap. Arrangement 1 is the
* seed design's: capacitor and detector at the pin, and the strip is the
* star resistor's lead back to the centre. Both use the drawn routes and
* their couplings, with the divider's devices as in wpd4_rc (no extraction).

* ----------------------------------------------------------------------------
* conditions
* ----------------------------------------------------------------------------

.param ibias=1.4m
.param seed={arrangement}
.param wcom=11.49u
.include $ROOT/spice/quadsplit.spice

* ----------------------------------------------------------------------------
* driver, routes and spirals as in the macro
* ----------------------------------------------------------------------------

vdd     vdds    0      {vdd}
lvdd    vdds    vdd    1n
lret    vss     vret   10p
rret    vret    0      20m
iibias  vdd     ibias  {ibias}
iith    vdd     ith    0
vten    test_en 0      0
xbias   ibias ith test_en vbq vrep vlane vdum vbn vbp vdd vss  bias
xdrive  rf_in out vbq vdd vss  drive
xroutes out com a1 a2 a3 a4 lane1 lane2 lane3 lane4 far1 far2 far3 far4  routes
xl1     a1   lane1  vss  ind  l={lspiral}
xl2     a2   lane2  vss  ind  l={lspiral}
xl3     a3   lane3  vss  ind  l={lspiral}
xl4     a4   lane4  vss  ind  l={lspiral}

* ----------------------------------------------------------------------------
* divider devices
* ----------------------------------------------------------------------------

xccom   com  vss  cap_cmim  w={wcom} l={wcom}
xrs1    arm1 star vss rppd  w=4u l=0.62u b=0
xrs2    arm2 star vss rppd  w=4u l=0.62u b=0
xrs3    arm3 star vss rppd  w=4u l=0.62u b=0
xrs4    arm4 star vss rppd  w=4u l=0.62u b=0

.if (seed == 0)
* capacitor, star resistor and detector behind the strip
xc1     far1 vss  cap_cmim  w={wlane} l={wlane}
xc2     far2 vss  cap_cmim  w={wlane} l={wlane}
xc3     far3 vss  cap_cmim  w={wlane} l={wlane}
xc4     far4 vss  cap_cmim  w={wlane} l={wlane}
rj1     far1 arm1 1m
rj2     far2 arm2 1m
rj3     far3 arm3 1m
rj4     far4 arm4 1m
rt1     far1 tap1 1m
rt2     far2 tap2 1m
rt3     far3 tap3 1m
rt4     far4 tap4 1m
.else
* capacitor and detector at the pin, the strip leads to the star resistor
xc1     lane1 vss  cap_cmim  w={wlane} l={wlane}
xc2     lane2 vss  cap_cmim  w={wlane} l={wlane}
xc3     lane3 vss  cap_cmim  w={wlane} l={wlane}
xc4     lane4 vss  cap_cmim  w={wlane} l={wlane}
rj1     far1 arm1 1m
rj2     far2 arm2 1m
rj3     far3 arm3 1m
rj4     far4 arm4 1m
rt1     lane1 tap1 1m
rt2     lane2 tap2 1m
rt3     lane3 tap3 1m
rt4     lane4 tap4 1m
.endif

xdet1   tap1 vlane vbn det1 vdd vss  peakdet
xdet2   tap2 vlane vbn det2 vdd vss  peakdet
xdet3   tap3 vlane vbn det3 vdd vss  peakdet
xdet4   tap4 vlane vbn det4 vdd vss  peakdet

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
sp lin 1000 0.1G 100G
wrdata sparam.dat S_1_1 S_1_2 S_1_3 S_1_4 S_1_5 S_2_1 S_2_2 S_2_3 S_2_4 S_2_5 S_3_1 S_3_2 S_3_3 S_3_4 S_3_5 S_4_1 S_4_2 S_4_3 S_4_4 S_4_5 S_5_1 S_5_2 S_5_3 S_5_4 S_5_5
.endc
.end
