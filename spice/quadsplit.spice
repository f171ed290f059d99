* ----------------------------------------------------------------------------
* quadsplit.spice  HELM-QUADSPLIT analog macro
* ----------------------------------------------------------------------------

.include inductor.spice

* The drawn core carries its own wiring on the common node, the lanes and
* the detector outputs inside it. The detector outputs and the comparator
* inputs keep 10 fF each for the wiring to the mux and the comparator, which
* are not drawn.
.subckt quadsplit rf_in lane1 lane2 lane3 lane4 ibias ith test_en
+ sel0 sel1 sel2 sel3 sel4 comp vdd vss

* ----------------------------------------------------------------------------
* driver
* ----------------------------------------------------------------------------

xdrv   rf_in rfb base emit col feed com vbq vdd vss  driver
* 450 pH with the 100 fF shunt matches the base at 24 GHz
xlin   rfb   base vss ind  l=450p
* 35 pH of degeneration sets the driver gain near 10 dB
xle    emit  vss   vss  ind  l=35p
* The driver's 105 fF is below 4C, so the feed is a plain 1 nH choke
xlck   col   feed vss ind  l=1n

* ----------------------------------------------------------------------------
* divider
* ----------------------------------------------------------------------------

* divider capacitors and star resistors with the six detectors
xcore  com lane1 lane2 lane3 lane4 vlane vdum vrep vbn
+ det1 det2 det3 det4 detd detr vdd vss  core
* 580 pH is the 85 ohm branch for the driver's 36 ohm (563 pH), centred
* on the band at the cap corners
xl1    com   lane1 vss ind  l=580p
xl2    com   lane2 vss ind  l=580p
xl3    com   lane3 vss ind  l=580p
xl4    com   lane4 vss ind  l=580p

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
