* ----------------------------------------------------------------------------
* inductor.spice  lumped spiral inductor model
* ----------------------------------------------------------------------------

* A TopMetal2 spiral has about 1.5 ohm of trace resistance per nH at DC.
* The skin effect is one R-L rung: a share kskin of the inductance in
* parallel with rskin, so the resistance rises with frequency and meets the
* Q of q at f0 while the inductance there stays l. x is the rung's wL/R at
* f0, the small root of x/(1+x^2) = (w0 l/q - rdc)/(w0 kskin l).
* The shunt capacitance is an estimate for a TopMetal2 spiral: about
* 6000 um2 of 10 um trace per nH at 0.0033 fF/um2 to the substrate
* (11 um of oxide), so 20 fF per nH, split between the two ends.
.subckt ind a b vss l=663p q=14 f0=24g rdcnh=1.5 kskin=0.3 cpnh=20f
.param w0    = {2*3.14159265*f0}
.param rdc   = {rdcnh*l/1n}
.param rung  = {(1/q - rdc/(w0*l))/kskin}
.param x     = {(1 - sqrt(1 - 4*rung*rung))/(2*rung)}
.param lskin = {kskin*l}
.param rskin = {w0*lskin/x}
.param lmain = {l - lskin/(1 + x*x)}
.param cend  = {0.5*cpnh*l/1n}
lmain a     m1  {lmain}
rdc   m1    m2  {rdc}
lskin m2    b   {lskin}
rskin m2    b   {rskin}
cpa   a     vss {cend}
cpb   b     vss {cend}
.ends ind
