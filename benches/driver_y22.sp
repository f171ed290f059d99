HELM-QUADSPLIT driver output admittance for the divider's absorption
* ----------------------------------------------------------------------------
* driver_y22.sp  driver output admittance at 22 to 26 GHz
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* conditions
* ----------------------------------------------------------------------------

.param ibias=1.4m
.include $ROOT/spice/quadsplit.spice

* ----------------------------------------------------------------------------
* driver alone with its wiring and feed, as placed in quadsplit
* ----------------------------------------------------------------------------

* bench supply through a 1 nH lead, and the chip's ground return
vdd     vdds    0      {vdd}
lvdd    vdds    vdd    1n
lret    vss     vret   10p
rret    vret    0      20m
iibias  vdd     ibias  {ibias}
iith    vdd     ith    0
vten    test_en 0  0
xbias   ibias ith test_en vbq vrep vlane vdum vbn vbp vdd vss  bias
xdrive  rf_in out vbq vdd vss  drive
* the drawn feed, open at its far end, so it does not load out
xfeed   out   com  feed

vp1  rf_in  0  dc 0 ac 1 portnum 1 z0 50
vp2  out    0  dc 0 ac 0 portnum 2 z0 50

* ----------------------------------------------------------------------------
* analysis
* ----------------------------------------------------------------------------

* Y22 is read with the input in its 50 ohm port, Miller part included, at
* the driver's own output (where the core's feed starts) and as Ccom sees
* it through the feed
.control
sp lin 3 22G 26G
let yout = (1-S_2_2)/(1+S_2_2)/50
let zfeed = @r.xfeed.rfeed[resistance] + j(2*pi*frequency*@l.xfeed.lfeed[inductance])
let ycom = 1/(1/yout + zfeed)
let cout = imag(ycom)/(2*pi*frequency)*1e15
let gout = real(ycom)*1e3
let cdrv = imag(yout)/(2*pi*frequency)*1e15
let gdrv = real(yout)*1e3
let cout_22g_ff = cout[0]
let cout_24g_ff = cout[1]
let cout_26g_ff = cout[2]
let gout_24g_ms = gout[1]
let cdrv_24g_ff = cdrv[1]
let gdrv_24g_ms = gdrv[1]
let s21 = db(S_2_1)
let drv_s21_24g_db = s21[1]
print cout_22g_ff cout_24g_ff cout_26g_ff gout_24g_ms cdrv_24g_ff gdrv_24g_ms drv_s21_24g_db
.endc
.end
