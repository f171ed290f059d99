# HELM-QUADSPLIT design failures

Each entry gives what was seen, its cause, the fix and the run that showed the
fix. Entries 1 to 11 are runs on the schematics; from entry 12 on, the
divider's capacitors and resistors and the six detectors are the extracted
drawn core wherever the top level is simulated.

## 1 Collector too low with a 2 nH choke

Seen: the driver's collector sat at 0.77 V at 1.2 V (first driver run, tt).
Cause: a 2 nH choke at a Q of 14 carries 21.5 ohm in the lumped model, on top
of a 12 ohm feed resistor. Fix: a 1 nH choke (10.8 ohm) and an 8 ohm Rfeed,
which put the collector at 0.95 V at 1.2 V and 14.7 mA. Shown by: the sparam
and overdrive benches at all four corners.

## 2 Wake too short for the detectors

Seen: at the end of the 8 ns wake the replica and dummy detectors were still
about 0.3 V from their final level, so the dummy read pass and every lane read
0 (testpath, tt). Cause: with the whole test path off in mission mode, the
bias currents, the base nodes behind the coupling capacitors and the detector
emitters all started from their rails at test_en, and the emitters slewed down
at only 80 mV/ns. Pulling the bases low in mission mode instead was slower
still, because 6.6 pF of coupling capacitance then had to charge through the
replica resistor (4 ns time constant). Fix: the detector bias (reference,
sinks, base bias and comparator tail) stays on in mission mode and only the
comparator's output clamp follows test_en, at about 1.2 mW of mission power. Shown by: testpath at tt, ss_cold and
ff_cold, and whole at tt.

## 3 Detector rise short of the plan

Seen: a -12 dBm port raised its detector by 28.7 mV at tt against the 39 mV
of the plan (testpath, tt). Cause: the 0.55 pF coupling capacitor lost about
2 mV against the bases' capacitance, and the 0.5 pF hold capacitor lost
about 1.5 mV to droop between peaks. Fix: 1.1 pF coupling and 1.35 pF hold,
which gave 36.9 mV for 79 mV at the lane against 33.7 mV before (single
detector run, tt). The pass margin at ss_hot is still short; see the
pending list.

## 4 Comparator clamped at the fast corner

Seen: at ff_cold the comparator output stayed low with 13 mV of overdrive
(testpath, ff_cold). Cause: the bias-sense node that releases the output
clamp sat at 0.38 V, because the 0.15/4 um pull-down is strong at ff and cold
against a 2/1 um sense PMOS. Fix: a 6/1 um sense PMOS and a 0.15/8 um
pull-down. Shown by: testpath at ff_cold, all five decisions right.

## 5 Sequencer dead in the whole-circuit run

Seen: test_pass and test_done stayed 0 in the first whole-circuit run (whole,
tt). Cause: the deck had a .tran card and a `run` in its control block, and
the Icarus process behind d_cosim cannot be restarted for the second
analysis. Fix: one `tran` command in the control block and no .tran card, in
whole and selftest. Shown by: whole at tt, test_pass 1111.

## 6 Start lost after reset

Seen: in the logic bench, a test_start that rose during the two cycles of
reset recovery was lost with test_done low. Cause: the start synchronizer
reset high, so a start already high at release was never seen as an edge.
Fix: the synchronizer resets low, so a start still high after recovery begins
exactly one run. Shown by: logic_tb, four reset cases.

## 7 Icarus time unit

Seen: the sequencer ran at the wrong time scale under d_cosim. Cause: the
bridge counts time in the top module's time unit. Fix: the RTL carries a
1 ps time scale. Shown by: seq_cosim at all four corners.

## 8 Time step too small on the bias reference

Seen: the selftest transient stopped at 12 ns with a time step of 1e-24 s on
the test-path reference npn (selftest, ss_hot, reltol 1e-3). Cause: the step
at test_en, when the comparator tail gate is switched onto the reference
node, with the looser tolerance. Fix: reltol 1e-4, as in the other
transient benches.

## 9 Negative mission power in the test-path bench

Seen: the test path's mission power came out negative (testpath, tt). Cause:
the lanes' 24 GHz reactive current in i(vdd), averaged over a fraction of a
period. Fix: the average runs over exactly 18 periods; power.sp averages over
48.

## 10 Self-test decisions latched before the comparator reverses

Seen: at ss_hot 15 of 38 simulated samples latched a wrong bit although every
decision margin was positive (selftest, 40 samples): the comparator took up
to the whole 4 ns slot to reverse at 5 to 13 mV of overdrive. Three attempts
are recorded. First, the coupling and hold capacitors grew to 1.1 and
1.35 pF, which added about 3 mV of rise (entry 3). Second, the detector bias
stayed on in mission mode and the threshold mirror was taken off test_en,
which removed a 33 mV excursion of the dummy during wake and made the dummy
check right in every sample (entry 2). Third, a 5 kohm and then a 10 kohm
rppd load across the OTA output (o1 to the mirror node) was tried to bound
the OTA swing; the worst crossing stayed at 4.0 ns in both (selftest, ss_hot,
two samples each), so it was not kept. Not fixed yet; the row stays on the
pending list.

## 11 No operating point in two mismatch samples

Seen: two of 40 selftest samples at ss_hot stopped with 'Transient op
failed' after gmin and source stepping failed, with KLU as the solver.
Cause: the bias reference's loop (ibias into the diode, vbq and the driver
base) started far from its solution. Fix: a .nodeset of 0.9 V on ibias, vbq
and the driver base, which KLU cannot take, so the sparse solver is used.
Shown by: sample 5 rerun alone at ss_hot, operating point found.

## 12 Isolation held down by the driver's output

Seen: 21.8 dB of port-to-port isolation at ff_cold with 663 pH branches,
against about 27 dB for one lumped section at a Q of 14 (sparam, ff_cold).
Cause: the driver presents about 36 ohm and 105 fF at its output (make y22),
so branches sized for a 50 ohm source left the even-mode reflection at the
lanes near -12 dB at the band edge. Fix: sizing.py takes the source
resistance (Zb = sqrt(N Z0 Rs), 85 ohm for 36 ohm), the branches became
580 pH with 26 fF at each lane and 181 fF at com after the absorbed
parasitics, and the star resistors rose to 58 ohm for the inductor loss and
the detector loading. Shown by: sparam at the four corners on the extracted
core, 26.5 to 27.5 dB, with the lowest lane gain 1.73 dB against 1.68 dB
before.

## 13 Self-test decisions unsettled and off centre, second direction

Seen: the first test path latched wrong bits in up to two thirds of the
samples (entry 10). Its threshold followed rppd (28.4 mV at ss_hot, 24.9 mV
at ff_cold), the comparator pair's 0.37 pF shared charge with each hold
capacitor at every select, a detector recovered with about 2 ns of time
constant on 40 uA, and the sinks were in triode at both ss corners. Three
attempts are recorded in this direction.

First, the threshold became a ratio of like resistors: the tester sets a
voltage on ith, and RT (1 kohm) and Rth (22.6 kohm) divide vr0 - v(ith), so
the lanes sit 4.4 percent of it below the replica. The dummy hangs from a
tap 10 to 12.5 mV above vr0 through its own divider. The sinks became
80 uA in four 10/1 um units (0.45 ns recovery, saturated at 0.18 V), the
comparator pair 30/0.5 um (0.1 pF) on a 200/1 um tail, and Rrep was set so
the outputs sit between the sinks' floor at ss_cold and the comparator's
ceiling at ss_hot. All 12 samples were right (selftest, 4 samples at each
corner), with the worst crossing 2.2 ns, but the fail margin fell to 6.8 mV
at ff_cold while the pass margin was 16 to 19 mV: the detectors converted
more than the plan's table, most of all in the cold.

Second, the coupling capacitor went from 1.1 to 0.3 pF (91 percent
coupling), which lowers the -12 dBm rise by about 5 mV and the -18 dBm rise
by about 2 mV. The worst margin in the same two samples a corner rose from
6.8 to 8.8 mV, now at ss_hot on the pass side (selftest).

Third, the decision path's offset was taken down where it was largest. The
offset bench gave 3.98 mV sigma for the whole path at ss_hot, 3.23 mV of it
in the comparator, whose 4/0.5 um NMOS load mirror dominated. Longer loads
cut the offset but slow the reversal, because the mirror node's gate
capacitance grows with the area while its transconductance falls with the
length: 16/2 um (copy 2.67/2 um) gave 1.96 mV for the path and 1.05 mV for
the comparator but a worst crossing of 4.0 ns and a wrong bit at ss_cold
(offset, ss_hot, 40 seeds; selftest, two samples at each of ss_hot, ss_cold
and ff_cold). A 4/1 um load (copy 0.67/1 um) gave 3.0 mV for the path and
2.11 mV for the comparator. On the same two samples a corner, the 4/0.5 um
load latched a wrong bit in the second sample at all three corners, with
8.8 to 9.8 mV of margin at its inputs at ss_cold and ff_cold, which is its
own offset; the 4/1 um load decided those right, crossing within 3.05 ns,
and missed only at ss_hot, where that sample's pass margin was 3.9 mV
(selftest, same seeds). The 4/1 um load was kept. What is left is the
threshold's centring at ss_hot: the pass margins there are 3.9 and 7.5 mV
against 11.8 and 13.5 mV to fail, while both sides are near 11 mV at
ss_cold and ff_cold, so the threshold would need about 3 mV less at 85 C
than at -5 C. The row stays listed with its figure from CI.

## 14 Time step on the self-test bench

Seen: with xtrtol 7 and a 2 ps step cap a selftest sample took 0.45 of the
CPU of a trtol 1 run, but its margins moved by 0.4 to 0.7 mV (selftest, two
samples at each of the three corners, rerun from the same decks); with a
1 ps cap the run stopped at 12 ns with a time step of 1e-24 s on the bias
reference's npn (ss_hot). The setting first kept, gear at xtrtol 3 and a
1 ps cap, later moved a detector output by 0.49 mV at ss_hot against a gear
run at xtrtol 1 and a 1 ps cap. Cause: gear integration damps a sinusoid
sampled a few tens of times a period, so the 24 GHz peaks that the detectors
hold shrink with the step, and a looser truncation error lets the step grow.
Fix: trapezoidal integration, which does not damp, at xtrtol 3 and a 2 ps
cap. Against the gear run at xtrtol 1 and 1 ps, the detector outputs at every
decision point stayed within 0.196 mV and every decision was the same (five
samples: the first two at ss_hot and ff_cold, the first at ss_cold), at 0.5
of its CPU (121 s a sample with eight runs at once). Trapezoidal at a 3 ps
cap was no faster; at xtrtol 5 it was 0.43 of the CPU but 0.69 mV off, and at
xtrtol 7 it repeated time points at a select edge.

## 15 Circuit fault out of reach of the extracted core

Seen: the planted fault that left lane 3's star resistor open in
wpd4_rc.sch no longer reached any simulation once the top level used the
extracted core. Cause: a schematic change inside a drawn cell is seen only
by LVS, which the core's own configuration runs. Fix: the core's
configuration carries a layout fault (the star resistors' vias left off,
caught by LVS), and the top level's circuit fault moved to the driver, whose
degeneration entered as 350 pH takes the lane gain 13 dB down (sparam at tt,
ss_hot and ff_cold, gain -10.1 to -10.2 dB).

## 16 Layout script failing silently

Seen: a KLayout script stopped by sys.exit() inside `klayout -zz -r` exited
with 0 and printed nothing, so `make layout` went on with an old GDS. Cause:
KLayout's runner swallows the exit code of sys.exit(). Fix: the script
forces its exit code on failure and the Makefile removes core.gds before
each run. Shown by: the script run with the detector's netlist moved away,
which now exits with 1 and a one-line message.

## 17 First command stopped by a missing HOME

Seen: `make whole` in a fresh clone with HOME unset built everything and
then reported no value for any row: Magic, which signoff runs to extract the
drawn core, stopped with signal 11 (extract.log: "Switching to BOX tool.").
Cause: Magic crashes when HOME is unset, while the same extraction runs with
HOME set; .ci/run gave CI a HOME of its own, but the Makefile did not. Fix: the Makefile
exports a fresh HOME under build/ when HOME is unset, empty or missing.
Shown by: `make whole` in a fresh clone with HOME unset.

## 18 Unstable biquad in the model's driver fit

Seen: the first fit of the driver's input admittance y11 with a second-order
numerator and denominator matched the driver alone to 0.3 percent from 22 to
26 GHz, but its denominator had a negative second coefficient, a pole pair
in the right half plane. An AC sweep hides it; any transient run of the
model would grow without bound. Cause: the linearised least-squares fit does
not constrain the poles. Fix: model.py tries five orders and keeps the
lowest-error one whose denominator coefficients are all positive; y11 then
takes a first-order denominator at 0.8 percent. Shown by: pytest
test_biquad_fit_keeps_its_poles_stable, and the fitted card of every corner
(model bench, make model-band).

## 19 Continuation lines dropped inside .control

Seen: the model bench's five-port block run and the star-fault run of the
sign-off S-parameter deck failed with "vector S_3_1 missing or not complex".
Cause: ngspice joins `+` continuation lines in the netlist but not inside a
.control block, so wrdata wrote only the vectors of its first line; signoff
prepares the decks it runs itself, so the sign-off bench never showed it.
Fix: the wrdata lines of the model's decks and of the sign-off
S-parameter deck are written on one line. Shown by: both runs writing all
25 vectors.

## 20 Chip-level density rules on the routed sequencer

Seen: the flow's KLayout deck reported 14 rules on the routed sequencer,
all of them minimum metal or active density over the die after fill
(AFil.g, M1.j to M5.j, M1Fil.h to M5Fil.h, TM1.c, TM2.c and their pairs).
Cause: the block's 2,250 um2 of cells sit in a 140 by 147 um die, and the
flow's metal fill cleared only the top metals; these rules judge a whole
chip. Fix: none in the block. The flow bench prints them as
chip_density_rules and leaves them out of violations, which count the
router's DRC, antennas and every other KLayout rule (all 0).

## 21 RF rows met only on an ideal ground

Seen: every RF row was met while the macro's ground was called gnd, and 2 nH
between that pin and node 0 changed no figure. Cause: ngspice makes any node
called gnd node 0, inside a subcircuit too, so the driver's 35 pH of
degeneration was the only inductance to ground and the return was never
simulated. Fix: the ground is vss in every sheet, symbol, netlist, deck and
layout label; the macro benches return it to node 0 through 10 pH and
20 mohm and feed vdd through 1 nH; the driver got its own decoupling (4 pF
cap_cmim beside 10 pF in series with a 4.5 ohm rppd). Shown by: `make
ground-return` (build/runs/ground_return.txt, extracted core): with the 10 pH
return the sparam figures at tt are 3.56 dB gain, 27.5 dB isolation and
-11.2 dB S11; 0 pH gives 2.82 dB, 24.5 dB and -14.6 dB, and S11 misses -8 dB
from 20 pH at ff_cold (-7.35 dB) and at 25 pH at tt (-6.96 dB).

## 22 Collector DC set by the choke's RF resistance

Seen: the inductor model carried its 24 GHz resistance (10.8 ohm for 1 nH) at
DC, and driver.sch counted it in the collector's DC. With a realistic 1.5 ohm
the -6 dBm collector peak at ff_cold rose to 1.567 V against 1.5 V. Cause: a
plain series R that meets the Q at 24 GHz is ten times the trace's DC
resistance. Fix: spice/inductor.spice is an R-L ladder (1.5 ohm per nH at
DC, a skin-effect rung that meets Q = 14 at 24 GHz, shunt capacitance to
vss) and Rfeed rose from 8 to 17 ohm (rppd 30/1.7 um), so the collector's DC
is set by Rfeed alone. Shown by: overdrive at ff_cold and -6 dBm, 1.387 V
(CI run, schematic driver, extracted core); `make choke-dc`, 1.406 V at
0.5 ohm to 1.357 V at 3 ohm (build/runs/choke_dc.txt, gear at a 1 ps cap).

## 23 Core routes outside the netlist and a core symmetric about one diagonal

Seen: the first core left Ccom by one 155 um diagonal arm and reached lanes 3
and 4 over 253 um, lanes 1 and 2 over 113 um, and none of these lines was
in a deck: put in by hand they moved the isolation null from 24 to 20.8 GHz
and gave 0.88 dB of imbalance. Cause: extraction gives capacitance only, and
the floorplan put the common node at a corner. Fix: the core is redrawn
four-fold symmetric (layout/core.py): Ccom at the centre over the star, each
lane's capacitor, star resistor, detector and its two TopMetal2 leads in one
quarter cell turned four times, the feed on the north-east diagonal.
layout/core.py prints each route's length, width and Grover inductance; the
macro carries each lane's leads (102.0 and 80.1 pH) and the feed (37.6 pH) as
series elements, tests/test_routes.py holds the netlist to the printed
routes, and the divider was resized for the driver seen through the feed
(make y22: 31.0 mS and 98.4 fF at tt; Ccom 11.49 um, lane capacitors
4.1 um, spirals 351 pH). Shown by: sparam at the four corners, imbalance and
phase_imbalance over 40 samples (CI run, extracted core).

## 24 Ground plane without slits

Seen: the redrawn core's Metal4 and Metal5 ground plane failed the kit's
Slt.c.M4 and Slt.c.M5 (metal wider than 30 um needs slits) at nine places.
Cause: the plane is 78 um across. Fix: 3 um holes on a 10 um grid, each kept
1.5 um from the vias and MIM on its layer; DRC 0 (core configuration).

## 25 Drawn quarters refusing a netlist whose lanes differ

Seen: the planted lane capacitor slip could no longer be drawn: the first cut
of the four-fold script stopped when the four lane capacitors differed.
Cause: one quarter cell was drawn from lane 1's sizes and turned four times.
Fix: a quarter is drawn from its own lane's capacitor and star resistor, and
equal lanes share one cell. Shown by: the slip patch built by `make netlists
layout` and the fault run of row gain (CI run).

## 26 A decoupling study referenced to the wrong node

Seen: a first check of the decoupling against an ideal supply showed a
spurious anti-resonance near 11 GHz (mu 0.24). Cause: the ideal supply was
tied to node 0 while the macro's ground sits on the 10 pH return, so the
decoupling capacitor and the return formed a tank that a real supply does
not have. Fix: the reference case feeds vdd from a source referred to vss.
Shown by: the ideal-supply case of `make ground-return` at tt and ff_cold,
against which the 1 nH lead with the final decoupling (4 pF beside 10 pF and
4.5 ohm) moves gain by -0.02 dB, isolation by +0.13 and -0.08 dB, S11 by
-0.03 dB and S22 by -0.02 and -0.01 dB (build/runs/ground_return.txt).

## 27 Strips carried uncoupled and the lane port off the drawn pin

Seen: each quarter's common-node strip (117 um) and lane strip (96 um) were
two uncoupled series elements of 102 and 80 pH, and the macro put the lane
port at the lane capacitor, behind the lane strip, while the drawn lane pin is
the strip's outer end. Cause: Grover's formula gives a bar's self inductance
only, the strips run 4.2 um apart with opposite currents, and a
capacitance-only extraction makes the whole strip one net, so LVS could not
tell the two ports apart. With the couplings and the port at the pin, the
divider's isolation null moved from 24 to 29 GHz: isolation 17.1 dB, S11
-9.2 dB, load pull 0.43 dB and 2.8 degrees at VSWR 2 (sparam, tt, spirals
still 351 pH). Fix: layout/core.py prints the nine RF routes with their end
points in the netlist's node order; scripts/routes.py computes every signed
self and mutual inductance by Neumann's integral over 6 x 6 filaments a bar
and each route's resistance at 24 GHz, and writes spice/routes.spice (nine
routes, 36 couplings); the macro's lane port is the pin; the spirals were
retuned on the centred null. Shown by: pytest test_routes, sparam at the four
corners with null_ghz (CI run).

## 28 Feed coupling that made the lanes unequal

Seen: with every coupling in the netlist and equal 500 pH spirals, lanes 3
and 4 were 0.4 dB above lanes 1 and 2 and lanes 1 and 2 led by 1 degree
(sparam, tt). Cause: the feed reaches Ccom on the north-east diagonal, so it
couples -11.4 and -10.2 pH into com1 and com2 against +5.7 and +5.9 pH into
com3 and com4, and +6.8 and +7.2 pH into lane strips 1 and 2 against -3.9 pH
into lane strips 3 and 4 (routes as finally drawn). With those couplings zeroed one at a time, the com
strips' share shifted the phase (1,2 leading by 2.4 degrees) and the lane
strips' share the amplitude (0.39 dB). A spiral change alone trades one
against the other: 15 pH more on lanes 1 and 2 left 0.30 degrees but
0.63 dB. Fix: lanes 1 and 2 take 50 pH less spiral (460 against 510 pH) for
the amplitude and a larger lane capacitor (5.3 against 4.5 um square) for the
phase. Shown by: sparam at the four corners, 0.02 dB and 0.26 to 0.78
degrees of nominal spread; imbalance over 40 samples (CI run).

## 29 The model's blocks with a return each

Seen: with the model's block runs given the macro's 10 pH return and 1 nH
lead, model_gain rose to 1.17 dB at tt (model 3.05 dB against 4.21 dB).
Cause: each block bench carried its own return while the macro shares one,
which the model then left out; cutting the blocks at the common node also
dropped the feed's coupling into the strips; and the core bench's vdd had no
decoupling. Fix: the blocks meet at the driver's output, so the core block
holds every route; each block's own return is taken out of its sweep and the
model's bench returns vss through the same 10 pH; the model gained a feed and
a stub from each lane port to its lane node, the stubs taken from
spice/routes.spice. Shown by: model at the four corners (CI run), pytest
test_model.

## 30 A threshold that stayed flat while the detectors' conversion fell

Seen: test_decision read 0.9 at ss_hot (CI run on the coupled routes), with
a median pass margin of 6.0 mV against 12.7 mV to fail. The threshold was
23.9 mV at ss_hot, 24.8 mV at ss_cold and 26.1 mV at ff_cold at 1.14 V, and
30.9 mV at ff_cold and 1.26 V (threshold, on the sheet before), while the
-12 and -18 dBm rises fall about 16 and 21 percent from -5 to 85 C. Cause:
the threshold was 4.4 percent of vr0 - v(ith), and vr0 moves only 22 mV over
temperature but follows vdd. Fix, the first attempt of the VBE-less-PTAT
direction: a follower Qf hangs a resistor chain a VBE below vr0, and MPp's
PTAT current in Rp takes 0.17 V of it back, so the chain carries
(VBE - PTAT)/50 kohm and RT turns it into a threshold referred to the
replica's bias; the dummy takes the middle of RT; ith only trims through
300 kohm. The coupling capacitors went from 0.3 to 1.1 pF, which lifted the
-12 and -18 dBm rises by 4.2 and 1.8 mV (testpath, tt). The threshold was
set from testpath's settled differences, at 18.8, 22.4 and 23.5 mV (ss_hot,
ss_cold, ff_cold at 1.14 V), and falls 16 percent from -5 to 85 C; over
1.14 to 1.26 V it moves 0.9 mV where it moved 4.8 mV (threshold, ff_cold at
-5 C). Shown by: threshold at the four corners; testpath at the three test
corners, pass and fail margins 11.8 and 9.4 mV (ss_hot), 14.4 and 10.2 mV
(ss_cold), 14.7 and 10.7 mV (ff_cold). The selftest bench then disagreed
(entry 31).

## 31 A threshold centred on a bench that does not sign it off

Seen: with the threshold of entry 30, the selftest bench read pass and fail
margins of 17.5 and 6.5 mV at ss_hot, 21.0 and 6.8 mV at ss_cold and 21.0
and 5.5 mV at ff_cold (nominal samples at 1.14 V). Cause: testpath drives
bare detectors from 50 ohm into 50 ohm, while the selftest bench drives each
lane port of the macro, where the divider and the neighbouring lanes' leakage
through it raise both rises; the threshold had been centred on testpath.
Fix, the second attempt: RT from 2 x 5.9 to 2 x 8.1 um and MPp from 8 to
9 um, for 24.6, 29.3 and 30.8 mV at 1.14 V and a 16 to 17 percent fall from
-5 to 85 C (threshold). Shown by: selftest, nominal samples at 1.14 V, pass
and fail margins 11.7 and 12.3 mV (ss_hot), 13.9 and 13.7 mV (ss_cold), 13.6
and 12.8 mV (ff_cold), dummy margins 11.9 to 15.5 mV.

## 32 The self-test bench stopping at trtol 7

Seen: with xtrtol 7 the selftest bench stopped at 22.0 ns with "timestep too
small" on the internal collector node of Qt, the bias reference's npn, at
the clock's falling edge while the comparator reversed for the first lane.
Cause: each corner of a pulse or pwl source is a breakpoint, after which the
trapezoidal rule restarts; with the step let grow it rang on that stiff node
and Newton failed at every step down to 2.5e-24 s. Not the cure: 0.6 pF from
vbp to vdd, an RC between vbp and the comparator's bias gates, rshunt 1e12
(each stopped at the same point); xmu 0.48 ran the nominal samples, but of
21 mismatch samples at the three test corners two stopped at ss_cold and
five wrote 22.0 ns about thirty times over, which the post script refuses;
xtrtol 5 ran all 24 samples but saved no time. Fix: the bench's clock, reset
and start are smooth sources with 100 ps edges and no breakpoints, with
plain trapezoidal integration at xtrtol 7, reltol 2e-4 and a 2.5 ps cap.
Shown by: selftest, 24 mismatch samples at the three test corners, all run
through and right; at ss_hot the nominal sample with the smooth clock took
37,014 time points and 72 s of CPU against 64,018 and 155 s before; every
decision point lies within 0.24 to 0.48 mV of the settings before at the
three corners and within 0.67 mV of gear at trtol 1 and a 1 ps cap at ss_hot
(1.0 mV before). reltol 5e-4 with the smooth clock alone stopped at 12.0 ns,
the start pulse's corner, on the same node; it was not tried with every
source smooth.

## 33 Metal fill short of the deck's density rules

Seen: with the platform's fill on, Metal1 to Metal4 stayed under the deck's
35 percent and the band between core and die edge had no fill. Cause: the
flow fills the core only, and the platform's 2 by 5 um fill shapes 1.2 um
apart cannot reach 35 percent between the cell rails. Fix: flow/fill.json
packs 4, 2 and 1 um squares 1 um apart (Metal1 0.6 um from other metal),
and flow/margin_fill.tcl fills the band first. The two global Activ rules
cannot be met by a metal fill and stand in signoff/pending. Shown by: make
flow, densities after fill 47.6, 40.2, 41.9, 49.6, 49.5, 33.5 and 33.8
percent on Metal1 to TopMetal2, violations 0, chip_density_rules 2.

## 34 Larger coupling capacitors that detuned the lanes

Seen: with 1.1 pF coupling capacitors, S22 rose from -24.7 to -18.9 dB and
the isolation null moved from 24.0 to 24.2 GHz (sparam, tt). Cause: the
larger top plate adds capacitance at each lane node. Fix: the lane
capacitors from 5.3 and 4.5 um to 4.7 and 3.75 um square, which keeps their
difference of 12 fF between lanes 1 and 2 and lanes 3 and 4. Shown by:
sparam at tt, S22 -23.6 dB, null at 24.0 GHz, isolation 23.3 dB, gain
3.06 dB, phase spread 0.37 degrees.

## 35 Two layout builds racing on the kit's temporary file

Seen: in the CI run, the planted fault sink_gate_to_vss did not build: the
core's layout script found no SG13_dev library, because the kit's PCell
library could not find /tmp/bondpad_code_pre.py. Cause: the library writes
that file under the temporary folder as it loads and deletes it after, with
a fixed name, and the two layout faults rebuild the core at the same time.
Fix: the Makefile gives each layout build and the layout plot a temporary
folder of their own under build/layout. Shown by: two copies building the
layout together five times, all built; the CI run.
