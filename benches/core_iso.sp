HELM-QUADSPLIT drawn core: lane-to-lane isolation of the divider with its detectors

* ----------------------------------------------------------------------------
* conditions
* ----------------------------------------------------------------------------

* The spirals are those of spice/quadsplit.spice, and the core's feed,
* common-node strips and lane strips are its coupled routes
* (spice/routes.spice). rdrv and cdrv are the driver's own output, where
* the feed starts (make y22 at tt: 25.7 mS and 117.7 fF at 24 GHz).
.param lbranch12=460p
.param lbranch34=510p
.param rdrv=38.9
.param cdrv=117.7f
.param base_drop=0.2
.include $ROOT/spice/inductor.spice
.include $ROOT/spice/routes.spice

* ----------------------------------------------------------------------------
* supply and detector bias as in mission mode
* ----------------------------------------------------------------------------

vdd     vdd    0  {vdd}
lret    vss    vret   10p
rret    vret   0      20m
vbase   vlane  0  {vdd-base_drop}
* 20 uA in one 10/1 um unit, as in the bias block, gives 80 uA sinks
iref    vdd    vbn  20u
xmref   vbn    vbn  0  0  sg13_lv_nmos  w=10u l=1u ng=1

* ----------------------------------------------------------------------------
* core, branch inductors and the driver's output
* ----------------------------------------------------------------------------

xcore   com cap1 cap2 cap3 cap4 vlane vlane vlane vbn
+ det1 det2 det3 det4 detd detr vdd vss core
xroutes out com a1 a2 a3 a4 lane1 lane2 lane3 lane4 cap1 cap2 cap3 cap4  routes
xl1     a1     lane1  vss  ind  l={lbranch12}
xl2     a2     lane2  vss  ind  l={lbranch12}
xl3     a3     lane3  vss  ind  l={lbranch34}
xl4     a4     lane4  vss  ind  l={lbranch34}

* the driver at the feed's start
rdrv    out    vss    {rdrv}
cdrv    out    vss    {cdrv}

* ----------------------------------------------------------------------------
* lane ports
* ----------------------------------------------------------------------------

vp1  lane1  0  dc 0 ac 1 portnum 1 z0 50
vp2  lane2  0  dc 0 ac 0 portnum 2 z0 50
vp3  lane3  0  dc 0 ac 0 portnum 3 z0 50
vp4  lane4  0  dc 0 ac 0 portnum 4 z0 50

.control
set wr_singlescale
set wr_vecnames
sp lin 81 22G 26G
wrdata core_iso.dat S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4
+ S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
.endc
.end
