HELM-QUADSPLIT drawn core: lane-to-lane isolation of the divider with its detectors

* ----------------------------------------------------------------------------
* conditions
* ----------------------------------------------------------------------------

* lbranch is the spiral alone, as in spice/quadsplit.spice. Each branch
* also carries its two TopMetal2 routes from the drawn core, their
* inductance by Grover's straight bar from the length and width that
* layout/core.py prints. rcom and cdrv are the driver's output as Ccom sees
* it through the feed (make y22 at tt: 31.0 mS and 98.4 fF at 24 GHz).
.param lcom=102.0p
.param llane=80.1p
.param lbranch=351p
.param rcom=32.25
.param cdrv=98.4f
.param base_drop=0.2
.include $ROOT/spice/inductor.spice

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

xcore com lane1 lane2 lane3 lane4 vlane vlane vlane vbn
+ det1 det2 det3 det4 detd detr vdd vss core

* com1 to com4, 117.08 um x 2 um each, Ccom to the spiral
lc1     com    com1   {lcom}
lc2     com    com2   {lcom}
lc3     com    com3   {lcom}
lc4     com    com4   {lcom}
xl1     com1   end1   vss  ind  l={lbranch}
xl2     com2   end2   vss  ind  l={lbranch}
xl3     com3   end3   vss  ind  l={lbranch}
xl4     com4   end4   vss  ind  l={lbranch}
* lane1 to lane4, 96.23 um x 2 um each, spiral to the lane capacitor
ll1     end1   lane1  {llane}
ll2     end2   lane2  {llane}
ll3     end3   lane3  {llane}
ll4     end4   lane4  {llane}

* the driver through its feed
rdrv    com    vss    {rcom}
cdrv    com    vss    {cdrv}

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
