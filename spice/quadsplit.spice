* ----------------------------------------------------------------------------
* quadsplit.spice  HELM-QUADSPLIT analog macro
* ----------------------------------------------------------------------------

.include inductor.spice

* Wire loads are estimates until the core is drawn: 5 fF on the common node
* and on each lane (absorbed in wpd4_rc), 10 fF on each detector output and
* on the comparator inputs.
.subckt quadsplit rf_in lane1 lane2 lane3 lane4 ibias ith test_en
+ sel0 sel1 sel2 sel3 sel4 comp vdd gnd

* ----------------------------------------------------------------------------
* driver
* ----------------------------------------------------------------------------

xdrv   rf_in rfb base emit col feed com vbq vdd gnd  driver
* 450 pH with the 100 fF shunt matches the base at 24 GHz
xlin   rfb   base  ind  l=450p
* 35 pH of degeneration sets the driver gain near 10 dB
xle    emit  gnd   ind  l=35p
* The driver's 105 fF is below 4C, so the feed is a plain 1 nH choke
xlck   col   feed  ind  l=1n

* ----------------------------------------------------------------------------
* divider
* ----------------------------------------------------------------------------

xwpd   com   lane1 lane2 lane3 lane4 gnd  wpd4_rc
* 580 pH is the 85 ohm branch for the driver's 36 ohm (563 pH), centred
* on the band at the cap corners
xl1    com   lane1 ind  l=580p
xl2    com   lane2 ind  l=580p
xl3    com   lane3 ind  l=580p
xl4    com   lane4 ind  l=580p
cwcom  com   gnd   5f
cw1    lane1 gnd   5f
cw2    lane2 gnd   5f
cw3    lane3 gnd   5f
cw4    lane4 gnd   5f

* ----------------------------------------------------------------------------
* test path
* ----------------------------------------------------------------------------

xbias  ibias ith test_en vbq vrep vlane vdum vbn vbp vdd gnd  bias

xdet1  lane1 vlane vbn det1 vdd gnd  peakdet
xdet2  lane2 vlane vbn det2 vdd gnd  peakdet
xdet3  lane3 vlane vbn det3 vdd gnd  peakdet
xdet4  lane4 vlane vbn det4 vdd gnd  peakdet
* dummy and replica load their coupling capacitors to ground
xdetd  gnd   vdum  vbn detd vdd gnd  peakdet
xdetr  gnd   vrep  vbn detr vdd gnd  peakdet

xmux   detd det1 det2 det3 det4 sel0 sel1 sel2 sel3 sel4 muxout vdd gnd  tgmux
xcomp  muxout detr vbp test_en comp vdd gnd  comp

cwd1   det1   gnd  10f
cwd2   det2   gnd  10f
cwd3   det3   gnd  10f
cwd4   det4   gnd  10f
cwdd   detd   gnd  10f
cwdr   detr   gnd  10f
cwmux  muxout gnd  10f

.ends quadsplit
