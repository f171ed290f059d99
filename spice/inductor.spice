* ----------------------------------------------------------------------------
* inductor.spice  lumped spiral inductor model
* ----------------------------------------------------------------------------

* Series R is set for a Q of 14 at 24 GHz and is held at DC too, which
* overstates the choke's DC drop by a few ohms.
* The shunt capacitance is an estimate for a TopMetal2 spiral: about
* 6000 um2 of 10 um trace per nH at 0.0033 fF/um2 to the substrate
* (11 um of oxide), so 20 fF per nH, split between the two ends.
.subckt ind a b l=663p q=14 f0=24g cpnh=20f
.param rser = {2*3.14159265*f0*l/q}
.param cend = {0.5*cpnh*l/1n}
lser a mid {l}
rser mid b {rser}
cpa  a 0 {cend}
cpb  b 0 {cend}
.ends ind
