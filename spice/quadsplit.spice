* ----------------------------------------------------------------------------
* quadsplit.spice  HELM-QUADSPLIT analog macro
* ----------------------------------------------------------------------------

.include inductor.spice

* Drawn route inductance: Grover's straight bar,
* L = 0.2 nH/mm * l * (ln(2 l/(w + t)) + 0.5 + 0.2235 (w + t)/l),
* with t = 3 um on TopMetal2. Lengths and widths are the ones that
* layout/core.py prints for the drawn core.

* ----------------------------------------------------------------------------
* driver with its inductors, wiring and feed
* ----------------------------------------------------------------------------

* The driver is not drawn yet, so its nets carry estimated wire loads of
* 0.1 fF per um, and the bottom plates of Cdc1 and Cdc2 (Metal5) carry the
* kit's cap_rfcmim oxide and substrate capacitance in series.
.subckt drive rf_in com vbq vdd vss
xdrv   rf_in rfb base emit col feed out vbq vdd vss  driver
* 450 pH with the 100 fF shunt matches the base at 24 GHz
xlin   rfb   base  vss  ind  l=450p
* 35 pH of degeneration sets the driver gain near 10 dB
xle    emit  vss   vss  ind  l=35p
* The driver's output capacitance is below 4C, so the feed is a plain choke
xlck   col   feed  vss  ind  l=1n

* wire loads
cwbase  base  vss  2.5f
cwemit  emit  vss  1.5f
cwcol   col   vss  4f
cwfeed  feed  vss  3f
cwout   out   vss  2f
* 25 um Lin lead, 15 um to Le, 40 um from Q1 to Rbt, Cdc2 and the choke,
* 30 um from the choke to Rfeed, 20 um from Cdc2 to the core's corner

* plate loads
cpdc1   rfb   vss  8.4f
cpdc2   out   vss  12.8f

* feed on the core's north-east diagonal from its corner to Ccom,
* 53.17 um x 2.2 um on TopMetal2 (route feed)
lfeed   out   com  37.6p
.ends drive

* ----------------------------------------------------------------------------
* branch: common-node lead, inductor and lane lead
* ----------------------------------------------------------------------------

* TopMetal2 leads from Ccom and from the lane capacitor out to the
* inductor's attach points at the core's edge
.subckt branch com lane vss l=351p lcom=102.0p llane=80.1p
lrcom   com   a     {lcom}
xl      a     b     vss  ind  l={l}
lrlane  b     lane  {llane}
.ends branch

* ----------------------------------------------------------------------------
* macro
* ----------------------------------------------------------------------------

* The drawn core carries its own wiring capacitance. The detector outputs
* and the comparator inputs keep 10 fF each for the wiring to the mux and
* the comparator, which are not drawn.
.subckt quadsplit rf_in lane1 lane2 lane3 lane4 ibias ith test_en
+ sel0 sel1 sel2 sel3 sel4 comp vdd vss

xdrive rf_in com vbq vdd vss  drive

* divider capacitors and star resistors with the six detectors
xcore  com lane1 lane2 lane3 lane4 vlane vdum vrep vbn
+ det1 det2 det3 det4 detd detr vdd vss  core
* 533 pH in all is the 80 ohm branch for the driver's 32 ohm and 98 fF
* seen through the feed (make y22, scripts/sizing.py); the leads take 182 pH
* of it. Each lane's leads are its own drawn routes: com1 to com4 are
* 117.08 um x 2 um and lane1 to lane4 96.23 um x 2 um on TopMetal2.
xl1    com   lane1 vss  branch  l=351p lcom=102.0p llane=80.1p
xl2    com   lane2 vss  branch  l=351p lcom=102.0p llane=80.1p
xl3    com   lane3 vss  branch  l=351p lcom=102.0p llane=80.1p
xl4    com   lane4 vss  branch  l=351p lcom=102.0p llane=80.1p

* ----------------------------------------------------------------------------
* test path
* ----------------------------------------------------------------------------

xbias  ibias ith test_en vbq vrep vlane vdum vbn vbp vdd vss  bias

xmux   detd det1 det2 det3 det4 sel0 sel1 sel2 sel3 sel4 muxout vdd vss  tgmux
xcomp  muxout detr vbp test_en comp vdd vss  comp

cwd1   det1   vss  10f
cwd2   det2   vss  10f
cwd3   det3   vss  10f
cwd4   det4   vss  10f
cwdd   detd   vss  10f
cwdr   detr   vss  10f
cwmux  muxout vss  10f

.ends quadsplit
