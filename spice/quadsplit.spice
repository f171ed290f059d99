* ----------------------------------------------------------------------------
* quadsplit.spice  HELM-QUADSPLIT analog macro
* ----------------------------------------------------------------------------

.include inductor.spice
.include routes.spice

* ----------------------------------------------------------------------------
* driver with its inductors and wiring
* ----------------------------------------------------------------------------

* The driver is not drawn yet, so its nets carry estimated wire loads of
* 0.1 fF per um, and the bottom plates of Cdc1 and Cdc2 (Metal5) carry the
* kit's cap_rfcmim oxide and substrate capacitance in series.
.subckt drive rf_in out vbq vdd vss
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

.ends drive

* ----------------------------------------------------------------------------
* macro
* ----------------------------------------------------------------------------

* The drawn core carries its own wiring capacitance. The detector outputs
* and the comparator inputs keep 10 fF each for the wiring to the mux and
* the comparator, which are not drawn.
.subckt quadsplit rf_in lane1 lane2 lane3 lane4 ibias ith test_en
+ sel0 sel1 sel2 sel3 sel4 comp vdd vss

xdrive  rf_in out vbq vdd vss  drive

* The feed, the common-node strips and the lane strips are the core's drawn
* TopMetal2 routes, each pair coupled (spice/routes.spice). A lane port is
* the outer end of its lane strip, where the spiral and the outgoing line
* attach; the strip runs from there to the lane capacitor (cap1 to cap4).
xroutes out com a1 a2 a3 a4 lane1 lane2 lane3 lane4 cap1 cap2 cap3 cap4  routes

* divider capacitors and star resistors with the six detectors
xcore   com cap1 cap2 cap3 cap4 vlane vdum vrep vbn
+ det1 det2 det3 det4 detd detr vdd vss  core

* branch spirals between the strips' outer ends
* The centred null needs about 485 pH with the strips as drawn. The feed
* couples -11 pH into com1 and com2 and +6 pH into com3 and com4, which
* left lanes 1 and 2 leading by 1 degree; it also couples +7 and -4 pH into
* the lane strips, which left lanes 3 and 4 0.4 dB higher. Lanes 1 and 2
* take 50 pH less spiral and a larger lane capacitor, which evens both.
xl1     a1   lane1  vss  ind  l=460p
xl2     a2   lane2  vss  ind  l=460p
xl3     a3   lane3  vss  ind  l=510p
xl4     a4   lane4  vss  ind  l=510p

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
