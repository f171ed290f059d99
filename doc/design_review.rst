.. ----------------------------------------------------------------------------
.. design_review.rst  HELM-QUADSPLIT review findings and their runs
.. ----------------------------------------------------------------------------

HELM-QUADSPLIT design review
============================

Every figure below names the run that made it. "CI run" is the sign-off
run of a clean-clone CI (`signoff run signoff/quadsplit.toml`, report in
build/signoff/quadsplit), in which the divider's capacitors and resistors and
the six detectors are the extracted drawn core (capacitance only) and the
other blocks are schematics. Since the third round (section 7) every macro
bench returns the macro's vss to node 0 through 10 pH and 20 mohm, feeds vdd
through a 1 nH lead and carries the drawn core's route inductances. Design
runs are the make targets named, on the same netlists unless marked
schematic.

1 Findings
----------

The plan was reviewed before any circuit existed, by hand calculation. The
table below keeps each finding with its failing case, severity, fix, the test
or run that covers it, the figure that run gave and its status.

.. list-table::
   :header-rows: 1
   :widths: 5 20 7 20 18 20 10

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Figure
     - Status
   * - DR1
     - At -10 dBm the driver leaves class A and the lanes compress below
       0 dB at ss_hot.
     - high
     - Driver at 14 mA, swing budget rederived.
     - whole at every corner (rows function_tt, function); compression
       sweep ``make compression``.
     - lanes_ok 4 at all four corners, lowest lane gain 2.32 dB at ss_hot and -10 dBm (whole, CI run); at -6 dBm lane 1 keeps 1.26 dB at ss_hot (make compression, extracted core)
     - met
   * - DR2
     - Collector peak of 1.51 to 1.66 V at ff_cold, 1.26 V, -6 dBm.
     - high
     - Collector DC 1.0 V at 1.26 V from Rfeed and the choke.
     - overdrive at every corner (row collector_peak).
     - 1.380 V at ff_cold, -6 dBm; 1.222 to 1.380 V over the four corners (overdrive, CI run)
     - met
   * - DR3
     - A series Cin and Lin cannot raise the base's real part, S11 -4.5 to
       -7 dB.
     - high
     - Shunt Cm at rf_in and series Lin; 35 pH of emitter degeneration
       raises the base's real part to 34 ohm.
     - sparam at every corner (rows input_match, stability).
     - S11 -14.0 dB at ff_cold, the worst corner; mu 1.177 or more from 0.1 to 100 GHz, lowest at ss_cold (sparam, CI run)
     - met
   * - DR4
     - The driver's Miller output capacitance left out of the absorption.
     - medium
     - The driver's measured Im(Y22)/omega is taken out of the common
       node's capacitor.
     - ``make y22`` (driver alone, Y22 at 22, 24 and 26 GHz at every
       corner) and at the crossings (``make crossings``); sparam isolation
       at every corner.
     - 93 to 113 fF over 22 to 26 GHz at the four crossings, 106.6 fF at
       ss_cold 1.26 V and 24 GHz (driver_y22, make crossings, schematic);
       isolation 26.5 dB or more at the four corners (sparam, CI run)
     - met
   * - DR5
     - One device per detector gives 4.4 mV sigma per lane/replica pair at
       85 C.
     - high
     - Eight separate Nx 1 instances per detector.
     - ``make offset`` (lane minus replica and the decision path's parts,
       40 seeds, ss_hot and ff_cold, RF off).
     - detector pair 1.85 mV sigma at ss_hot and 1.38 mV at ff_cold against
       1.9 mV; whole decision path 3.0 and 2.63 mV, of which the comparator
       2.11 and 2.03 mV and the threshold 0.31 and 0.29 mV (offset, 40
       seeds each)
     - met
   * - DR6
     - The comparator is too slow for a 4 ns slot, and a bench driving every
       lane alike never asks for a reversal.
     - high
     - Tail of 100 uA or more; the mux rests on the dummy; each lane driven
       from its own source, pass and fail alternating, then the complement.
     - selftest at ss_hot, ss_cold and ff_cold, 40 samples (row
       test_decision), printing the worst crossing time.
     - share of right samples 0.7 at ss_hot, 0.975 at ss_cold and 1.0 at ff_cold; worst crossing in a sample decided right 3.60, 3.00 and 3.17 ns (selftest, 40 samples each, CI run)
     - missed at ss_hot, listed
   * - DR7
     - With ith absent or reversed a -18 dBm lane passes; with ibias absent
       the comparator output is undefined.
     - medium
     - Dummy detector checked at the end of wake; comparator output clamped
       low when unbiased; the dummy hangs from a tap above the lane bias
       (see D5).
     - ``make pin-faults``: the whole-circuit bench with ith open, reversed
       or at vdd, or ibias absent, three mismatch samples at each of tt,
       ss_hot and ff_cold.
     - with ith open, with ith at vdd and with ibias absent, test_pass 0000 and
       test_done 1 in all nine samples; with ith reversed (-0.41 V) the
       threshold rises to about 61 mV and the dummy check passes, so a good
       part at -10 dBm reads 1111 at tt and ff_cold and loses lane 1 or all
       lanes at ss_hot (make pin-faults, three samples at each of tt, ss_hot
       and ff_cold)
     - met for ith open, ith at vdd and ibias absent; ith reversed listed
   * - DR8
     - Detector outputs above the comparator pair's input ceiling at
       ss_hot.
     - high
     - Detector bases about 0.1 V below vdd; the pair's n-well tied to its
       sources; a wider tail (see D4).
     - ``make comp-cm`` (tail current against input common mode, and the
       headroom bench, at ss_hot, ss_cold and ff_cold).
     - tail saturated up to 0.388 V at ss_hot, 0.377 V at ss_cold and
       0.539 V at ff_cold, against 0.295, 0.217 and 0.361 V for the replica,
       the highest detector output without RF (comp_cm and headroom,
       schematic)
     - met
   * - DR9
     - The CI time budget is optimistic for the selftest transient.
     - medium
     - One transient per sample with two patterns; the integration method
       and step set against a tighter run (see D7).
     - Selftest samples timed; the wall and CPU time of the whole CI run.
     - CI on a clean clone with HOME unset took 32 min 59 s and 246 CPU
       minutes on 8 cores; of the runs' time, selftest 216 min (120 runs,
       108 s each on average with eight at once), whole 13.3 min (5 runs),
       overdrive 9.9 min, open_branch 2.0 min, imbalance 2.0 min (160 runs),
       power and sparam under half a minute (CI run, from each run folder's
       file times); the same CI with gear in the whole bench took 39 min 12 s
       and 277 CPU minutes, a later CI of the same benches 30 min 4 s and
       226 CPU minutes, and the first circuits' CI 70 minutes; with the
       model, flow and lane capacitor fault added, CI on a clean clone with
       HOME unset took 30 min 41 s and 227 CPU minutes (selftest 200 min,
       whole 11.0 min, overdrive 8.2 min, open_branch 2.0 min, imbalance
       1.7 min, flow 1.0 min, model 0.1 min); on the real view of
       section 7 (ground return, supply lead, routes, decoupling), CI on a
       clean clone with HOME unset took 39 min 56 s and 294 CPU minutes
       (selftest 261 min, 130 s a run with eight at once; whole 15.0 min;
       overdrive 9.0 min; open_branch 2.1 min; imbalance 2.2 min; flow
       1.1 min)
     - met against the 45-minute bound, 9 min 56 s over the 30-minute aim;
       294 CPU minutes against the earlier 228, listed in signoff/pending

2 Cases from the second review
------------------------------

A second reading of the plan found three more cases. Each held, and each is
listed below with its fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 24 7 22 20 14 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Figure
     - Status
   * - R1
     - A lane whose divider branch is open is still fed through the star
       resistors and passes the self-test at -6 dBm.
     - high
     - The self-test input level is set at -14 dBm in the tester
       procedure, where an open branch fails at ff_cold.
     - Own row open_branch: the whole-circuit bench with lane 4's inductor
       removed, at ff_cold and -14 dBm, must report lane 4 failed; over
       mismatch samples with ``make tester-level``.
     - lane 4 reads fail at ff_cold and -14 dBm with -3.68 dB of gain, lanes 1 to 3 pass (open_branch, CI run), and in all eight mismatch samples (make tester-level)
     - met
   * - R2
     - 20 pF of tester capacitance on ith, with ith on the lane bias node,
       keeps the lanes unsettled through the wake, so a good part reads
       0000.
     - high
     - ith is a voltage pin at the far end of a 22.6 kohm resistor, and the
       tester holds it before the run, so its capacitance never moves
       during a run.
     - whole and selftest carry 20 pF on ith behind 50 ohm.
     - lanes_ok 4 at all four corners with 20 pF on ith (whole, CI run)
     - met
   * - R3
     - A test_start edge inside a flop's setup window is lost while
       test_done stays high with the old result.
     - medium
     - Two-flop synchronizer before the edge detector; minimum high and
       low times and the test_done fall delay in the pin table.
     - logic bench: test_start at many phases against tclk, including the
       setup window and the minimum high and low times.
     - 0 failures in 15,709 checks, 80 start edges inside the setup window (logic, CI run)
     - met

3 Changes after the review
--------------------------

Three changes to the plan were made while the circuits were simulated, each
with the failing case that led to it. C1 and C2 were read against the
selftest runs and no fault was found in them: the dummy check read fail in
every sample, with margins of 10.3 to 17.1 mV at the three corners (selftest,
two samples at each of ss_hot, ss_cold and ff_cold, design run), and with
7.1 mV or more in all 120 samples of the CI run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - ID
     - Failing case
     - Change
     - Run
   * - C1
     - With the test path off in mission mode, the detector bias, the base
       nodes behind the coupling capacitors and the emitters all started
       from their rails at test_en and were not settled after the 8 ns
       wake, so the dummy read pass.
     - The detector bias (reference, sinks and base bias) and the
       comparator tail stay on in mission mode; only the comparator output
       clamp follows test_en. The test path then draws 1.5 to 2.0 mW in
       mission mode (testpath, mission_uw at the crossings).
     - testpath at four corners, whole at every corner, power at tt.
   * - C2
     - With the threshold mirror switched by test_en, 125 uA stepped through
       the replica resistor at wake, and the dummy and replica bases moved
       apart by up to 33 mV before settling, so the comparator started the
       dummy check from the wrong side.
     - The threshold is not switched; the tester applies ith before the run,
       as the tester procedure states.
     - selftest at the three corners, two samples each.
   * - C3
     - A threshold made as ith times an rppd resistor followed the
       resistor's spread (28.4 mV at ss_hot, 24.9 mV at ff_cold), and an
       NMOS mirror on ith could not tell a reversed ith from an absent one.
     - ith became a voltage pin. The threshold is 4.4 percent of the
       voltage between the replica's bias and ith, across RT (1 kohm) and
       Rth (22.6 kohm) of one resistor type, and the dummy hangs from a tap
       10 to 12.5 mV above the replica's bias through an equal divider. The
       pin table, the tester procedure and every bench follow.
     - ``make offset`` (threshold 0.31 mV sigma at ss_hot), selftest,
       ``make pin-faults``.

4 Findings of the second round
------------------------------

The plan was reviewed again against the first circuits. Each finding below
has its run.

.. list-table::
   :header-rows: 1
   :widths: 5 20 7 20 18 20 10

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Figure
     - Status
   * - D1
     - The selected detector settles within 1 mV only 2.7 to 3.1 ns after
       its select, and decisions cross at 3.3 ns or never.
     - high
     - Comparator pair 30/0.5 um (0.1 pF, under a tenth of the 1.35 pF
       hold); detector sinks 80 uA (recovery under 1 ns); tail 200/1 um,
       saturated at ss_hot.
     - selftest at ss_hot, ss_cold and ff_cold, 40 samples (row
       test_decision), worst crossing and both margins.
     - worst crossing in a sample decided right 3.60 ns at ss_hot, 3.00 ns at
       ss_cold and 3.17 ns at ff_cold; the samples decided wrong at ss_hot are
       those whose pass margin fell under the comparator's offset, where it
       never reverses (selftest, 40 samples each, CI run)
     - met within the 4 ns slot; decisions listed under D2
   * - D2
     - The threshold is not centred between the -12 and -18 dBm rises, and
       the decision path's offset is 3.1 mV sigma.
     - high
     - Threshold as a ratio of like resistors (C3); coupling capacitor
       0.3 pF; isolation raised (D6); comparator load 4/1 um.
     - selftest margins at the three corners (CI run); ``make offset`` at
       ss_hot and ff_cold.
     - median pass and fail margins 5.0 and 13.9 mV at ss_hot, 10.1 and
       12.6 mV at ss_cold, 9.1 and 12.8 mV at ff_cold; smallest 0.7, 5.7 and
       5.8 mV to pass, 10.7, 9.7 and 10.3 mV to fail; test_decision 0.7, 0.975
       and 1.0 (selftest, 40 samples each, CI run); decision path 3.0 mV sigma
       at ss_hot and 2.63 mV at ff_cold (offset, 40 seeds)
     - centred at ss_cold and ff_cold; off centre by about 4.5 mV at ss_hot, listed
   * - D3
     - At -14 dBm a good ss_hot lane keeps about 4 mV of margin.
     - medium
     - The tester level stays at -14 dBm, balanced between a good lane at
       ss_hot and an open branch at ff_cold.
     - Own rows tester_level (ss_hot) and open_branch (ff_cold) in the CI
       run; ``make tester-level`` over eight mismatch samples each.
     - good part at ss_hot and -14 dBm: 1111 in the nominal sample and in seven
       of eight mismatch samples, 0000 in the one whose replica and comparator
       offsets also fail its self-test, lowest lane gain 2.53 dB; lane 4 open at
       ff_cold: lane 4 reads fail in all eight mismatch samples, at -3.9 to
       -3.6 dB, lanes 1 to 3 pass (make tester-level); lanes_ok 4 at ss_hot and -14 dBm (tester_level, CI run); lane 4 fails at ff_cold (open_branch, CI run)
     - open_branch met; a good part fails in one of eight samples, listed
   * - D4
     - The comparator's window and the sinks' headroom close over
       temperature.
     - medium
     - Tail 200/1 um (about 170 uA at ss_hot); sinks four 10/1 um units;
       Rrep set so the detector outputs sit between the sinks' floor at
       ss_cold and the comparator's ceiling at ss_hot.
     - ``make comp-cm`` (comp_cm and headroom at ss_hot, ss_cold and
       ff_cold).
     - ceiling 93 mV above the replica at ss_hot, 160 mV at ss_cold and
       178 mV at ff_cold; sink saturation margin 83, 54 and 194 mV; tail
       margin 76, 190 and 285 mV (comp_cm and headroom, schematic)
     - met
   * - D5
     - A reversed or absent ith escapes half the time.
     - medium
     - ith open or at vdd lifts the dummy above the replica, so the dummy
       check fails the run; a reversed ith raises the threshold, so it can
       only fail good lanes.
     - ``make pin-faults`` at tt, ss_hot and ff_cold, three mismatch samples
       each.
     - with ith open, with ith at vdd and with ibias absent, test_pass 0000 and
       test_done 1 in all nine samples; with ith reversed (-0.41 V) the
       threshold rises to about 61 mV and the dummy check passes, so a good
       part at -10 dBm reads 1111 at tt and ff_cold and loses lane 1 or all
       lanes at ss_hot (make pin-faults, three samples at each of tt, ss_hot
       and ff_cold)
     - met for ith open or at vdd; a reversed ith passes the dummy check and only fails good lanes, listed
   * - D6
     - Isolation limited by the driver's source resistance (21.8 dB at
       ff_cold).
     - medium
     - Branches for the driver's 36 ohm: 580 pH, 26 fF a lane and 179 fF at
       com after the absorbed parasitics; star resistors 58 ohm.
     - sparam at every corner (CI run); pytest test_sizing (36 ohm: 562.7
       pH, 78.15 fF, 312.6 fF; 50 ohm: 663 pH and 66.3 fF, 469 pH and
       93.8 fF).
     - isolation 26.5 dB at ff_cold to 27.5 dB at tt; lowest lane gain 1.73 dB
       at ss_hot against 1.68 dB before; S22 -16.2 dB or better; mu 1.177 or
       more; imbalance within 0.5 dB in all 40 samples at each corner
       (sparam and imbalance, CI run); pytest test_sizing passes
     - met
   * - D7
     - CI time over its aim and toward its limit.
     - medium
     - The selftest and whole benches integrate trapezoidally at xtrtol 3
       and a 2 ps cap and save only the vectors read; the selftest ends at
       68 ns.
     - Five selftest samples at ss_hot, ss_cold and ff_cold against a gear
       run at xtrtol 1 and a 1 ps cap; the whole bench at the four corners
       against its gear run at trtol 1 and a 1 ps cap; CI wall and CPU
       time.
     - detector outputs within 0.196 mV at every decision point and every
       decision the same, at 0.5 of the CPU (121 s a sample with eight runs
       at once, design run); whole bench lane gains within 0.02 dB with the
       same pass bits at the four corners (design run); CI on a clean clone with HOME unset took 32 min 59 s and 246 CPU
       minutes on 8 cores; of the runs' time, selftest 216 min (120 runs,
       108 s each on average with eight at once), whole 13.3 min (5 runs),
       overdrive 9.9 min, open_branch 2.0 min, imbalance 2.0 min (160 runs),
       power and sparam under half a minute (CI run, from each run folder's
       file times); the same CI with gear in the whole bench took 39 min 12 s
       and 277 CPU minutes, a later CI of the same benches 30 min 4 s and
       226 CPU minutes, and the first circuits' CI 70 minutes; with the
       model, flow and lane capacitor fault added, CI on a clean clone with
       HOME unset took 30 min 41 s and 227 CPU minutes (selftest 200 min,
       whole 11.0 min, overdrive 8.2 min, open_branch 2.0 min, imbalance
       1.7 min, flow 1.0 min, model 0.1 min); on the real view of
       section 7 (ground return, supply lead, routes, decoupling), CI on a
       clean clone with HOME unset took 39 min 56 s and 294 CPU minutes
       (selftest 261 min, 130 s a run with eight at once; whole 15.0 min;
       overdrive 9.0 min; open_branch 2.1 min; imbalance 2.2 min; flow
       1.1 min)
     - met against the 45-minute bound, 9 min 56 s over the 30-minute aim;
       294 CPU minutes against the earlier 228, listed in signoff/pending
   * - D8
     - The first README command fails in a fresh clone.
     - medium
     - The Makefile builds the venv for every target that runs Python.
     - ``make whole`` in a fresh clone with HOME unset.
     - function_tt met: lanes_ok 4, lowest lane gain 3.62 dB at tt and -10 dBm; exit 0 (whole, fresh clone, HOME unset); on the real view of section 7, lanes_ok 4, lowest lane gain 4.20 dB, exit 0 (whole, fresh clone, HOME unset)
     - met
   * - D9
     - Bad input prints a wrong figure as valid.
     - high
     - sparam.py requires the sweep to span 0.1 to 100 GHz before it
       reports mu; the shared reader refuses a last line without its
       newline; lane_gain.py refuses levels outside 0 to vdd; every script
       gives a one-line error for a bad environment value.
     - pytest: test_sweep_cut_at_26_5_ghz_fails, test_mu_span_boundary,
       test_last_newline_both_sides, test_cut_before_exponent_fails,
       test_level_over_supply_fails, test_bad_vdd_variable_fails and the
       other bad-input cases.
     - all pass (CI run, pytest)
     - met
   * - D10
     - Schematics cannot be read at a design review.
     - medium
     - New sheets are drawn with wires in signal-flow order.
     - xschem/core.sch and the six leaf sheets (driver, bias, wpd4_rc,
       peakdet, tgmux, comp) are drawn with wires, labels on rails, ports and
       bias lines, each size reason beside its device and the tt operating
       points as labels; ``make sheets-check`` and pytest
       test_netlist_compare compare each sheet's netlist with the one before
       the redraw (tests/cases/leaf_netlists), device for device.
     - every sheet gives the same subcircuit, ports, instances and
       parameters, with only internal nets renamed (driver 8, bias 20,
       wpd4_rc 9, peakdet 12, tgmux 20, comp 22 devices); the drawn core
       still passes DRC and LVS. The tt operating points put some bias
       currents above the sizes' notes (Qt 171 uA against 150 uA, the sink
       98 uA against 80 uA), which the sheets show side by side.
     - met

No block of HELM-QUADSPLIT is self-biased: every bias is mirrored from the
ibias pin, so no start-up row applies.

5 Crossings
-----------

Each block's shortest bench was run once, without mismatch, at the crossings
that the ranges allow, beside the locked corners (``make crossings``,
benches/crossings.toml; every line is kept in build/runs/crossings.txt). The
crossings are ss devices at -5 C and 1.26 V (ss_cold_1v26), ff devices at
85 C and 1.14 V (ff_hot_1v14), ss devices with bcs passives at 85 C and
1.14 V (ss_hot_rc_bcs) and ff devices with wcs passives at -5 C and 1.26 V
(ff_cold_rc_wcs). The core is the extracted drawing; comp_cm, offset and
testpath use the detector schematic beside the drawn core. The figures are
from the run on the coupled routes with the port at the drawn pin (section
8), with the ground return and supply lead; S11 at ff_cold_rc_wcs keeps
0.28 dB to its limit there.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Figure
     - ss_cold_1v26
     - ff_hot_1v14
     - ss_hot_rc_bcs
     - ff_cold_rc_wcs
   * - lowest lane gain (sparam)
     - 2.55 dB
     - 3.41 dB
     - 1.46 dB
     - 4.31 dB
   * - isolation (sparam)
     - 23.2 dB
     - 22.4 dB
     - 22.6 dB
     - 22.3 dB
   * - input S11 at 24 GHz (sparam)
     - -10.9 dB
     - -11.2 dB
     - -15.0 dB
     - -8.28 dB
   * - mu, 0.1 to 100 GHz (sparam)
     - 1.13
     - 1.16
     - 1.16
     - 1.13
   * - worst lane S22 (sparam)
     - -21.1 dB
     - -22.9 dB
     - -22.7 dB
     - -24.2 dB
   * - load pull at VSWR 2 (sparam)
     - 0.20 dB, 1.33 degrees
     - 0.22 dB, 1.48 degrees
     - 0.21 dB, 1.42 degrees
     - 0.22 dB, 1.47 degrees
   * - isolation null (sparam)
     - 24.2 GHz
     - 23.8 GHz
     - 23.4 GHz
     - 24.5 GHz
   * - comparator ceiling (comp_cm)
     - 0.464 V
     - 0.493 V
     - 0.375 V
     - 0.545 V
   * - threshold (offset)
     - 30.0 mV
     - 25.8 mV
     - 25.1 mV
     - 30.7 mV
   * - driver Cout at 24 GHz through the feed (driver_y22)
     - 101.6 fF
     - 89.3 fF
     - 92.0 fF
     - 95.9 fF
   * - testpath pass margin, -12 dBm lanes
     - 3.3 mV, both read fail
     - 2.9 mV, lane 3 reads fail
     - 1.3 mV, both read fail
     - 5.1 mV, both pass
   * - testpath fail margin, -18 dBm lanes
     - 19.0 mV
     - 16.8 mV
     - 17.0 mV
     - 18.5 mV

Every RF row holds at the crossings, and the comparator's ceiling stays above
the detectors. The test path does not: with 1 ns select edges the -12 dBm
lanes keep only 1.3 to 5.1 mV over the threshold, averaged over the last
0.5 ns of their slot, while the -18 dBm lanes sit 17 to 19 mV under it, and
at three of the four crossings a good lane reads fail. At 1.26 V the
threshold rises with the supply (4.4 percent of the supply's change, about
30 mV), and at 85 C the -12 dBm rise falls. This is the centring that D2
names; it is listed in signoff/pending as crossing_decision.

6 Model, sequencer flow and planted faults
------------------------------------------

The parts added after the drawn core are listed below with the runs that
cover them.

.. list-table::
   :header-rows: 1
   :widths: 18 30 30 22

   * - Part
     - Check
     - Run
     - Figure
   * - Verilog-A model (models/quadsplit.va)
     - Fitted at each corner to the driver and the drawn core simulated
       alone, then compared with the transistor macro; row model_gain
       (within 1 dB at 24 GHz).
     - model bench at the four corners (CI run); ``make model-band`` from 20
       to 28 GHz.
     - largest lane gain difference at 24 GHz 0.46 dB (ss_hot) to 0.52 dB
       (ss_cold, ff_cold), with the macro on its ground return and supply
       lead while the model's blocks are fitted with their ground on node 0;
       over 22 to 26 GHz at most 0.70 dB, at 20 and 28 GHz at most 0.81 dB
       (make model-band)
   * - Model fit
     - Known divider elements and a known biquad are fitted back; unstable
       poles are refused; the worst lane is taken in either order; cut or
       missing sweeps fail.
     - pytest test_model.
     - all pass
   * - Circuit fault moving the model
     - Lane 1's capacitor entered as 260 fF instead of 26 fF
       (tests/faults/lane_cap_slip.patch), the core redrawn from the sheet;
       must fail row gain.
     - fault run of row gain at the four corners (signoff faults group);
       model bench on a patched copy at tt and ss_hot.
     - gain -2.46 dB at ss_hot, three corners under 0 dB; the model's
       lowest lane gain at 24 GHz falls from 3.98 to 0.98 dB at tt and from
       2.76 to -0.78 dB at ss_hot, still within 0.04 dB of the transistors
   * - Sequencer flow (flow/config.mk, benches/flow.sh)
     - Stock OpenROAD flow at 500 MHz, slow and fast corners, 5 percent
       derate; rows flow_slack and flow_violations.
     - flow bench (CI run).
     - worst slack 0.125 ns (hold, fast corner), setup 0.367 ns at the slow
       corner; routing DRC, antennas and KLayout DRC 0, with 14 chip-level
       density rules printed apart
   * - What the self-test cannot see
     - Lane 1's star resistor shorted or open in the extracted core.
     - ``make star-faults`` at tt, ss_hot and ff_cold.
     - isolation 14.47 to 14.57 dB shorted and 12.43 to 12.68 dB open,
       band minimum gain within 0.01 dB of the intact core (make
       star-faults, with the ground return, supply lead and drawn routes)

7 Findings of the third round: the RF path on a real ground
-----------------------------------------------------------

The third review found that the RF rows were met on an ideal view. The
rows of sections 1 to 6 keep the figures of the runs that closed them,
before this round; the figures on the real view are the ones below and in
the README and datasheet. Each finding below has its run; figures marked "CI run" come from the sign-off
run of the same commit (extracted core, schematic driver, bias, mux and
comparator, lumped inductors).

.. list-table::
   :header-rows: 1
   :widths: 5 20 7 20 18 20 10

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Figure
     - Status
   * - E1
     - The ground was called gnd, which ngspice makes node 0, so no return
       was simulated; 25 pH of return took S11 to -7.45 dB and isolation
       to 22.6 dB; the macro had no decoupling.
     - high
     - Ground renamed vss in every sheet, symbol, netlist, deck and layout
       label; every macro bench returns vss through 10 pH and 20 mohm and
       feeds vdd through 1 nH; decoupling on the driver sheet: 4 pF
       cap_cmim, and 10 pF cap_cmim behind a 4.5 ohm rppd that damps the
       lead's tank.
     - ``make ground-return`` (0 to 25 pH, and an ideal supply referred to
       vss, at tt and ff_cold; build/runs/ground_return.txt, every line
       kept); overdrive and whole at the four corners (CI run).
     - tt at 0, 5, 10, 15, 20, 25 pH: gain 2.82, 3.18, 3.56, 3.96, 4.37,
       4.81 dB; isolation 24.5, 25.8, 27.5, 26.3, 25.0, 23.9 dB; S11 -14.6,
       -12.8, -11.2, -9.7, -8.3, -7.0 dB; mu 1.192 to 1.204; S22 -18.2 to
       -20.9 dB. ff_cold: gain 3.80, 4.18, 4.57, 4.99, 5.43, 5.90 dB;
       isolation 24.3, 25.6, 26.4, 25.1, 24.0, 22.9 dB; S11 -13.6, -11.8,
       -10.2, -8.7, -7.4, -6.1 dB; mu 1.213 to 1.227; S22 -20.9 to -22.9 dB.
       S11 misses -8 dB from 20 pH at ff_cold and at 25 pH at tt. The 1 nH
       lead against an ideal supply referred to vss moves gain by -0.02 dB,
       isolation by +0.13 dB (tt) and -0.08 dB (ff_cold), S11 by -0.03 dB
       and S22 by -0.02 and -0.01 dB. Across the macro, vdd ripples 7.1 to
       9.0 mV peak to peak at -6 dBm (overdrive) and 6.1 to 7.6 mV at
       -10 dBm (whole); through a 3 GHz probe the tank's ringing late in the
       run is 0.11 to 0.14 mV (overdrive) and 0.59 to 0.85 mV (whole), and
       vdd dips 24 to 48 mV (overdrive) and 12 to 26 mV (whole) when the RF
       switches on at 0 ns (CI run).
     - met at the 10 pH return; the macro needs a return of 15 pH or less
   * - E2
     - The core's long lines were in no deck: 139 pH on the common node's
       arm and 89 pH on each lane strip moved the isolation null from 24 to
       20.8 GHz.
     - high
     - Every RF route of the core over 20 um is a series inductance in
       spice/quadsplit.spice and benches/core_iso.sp, by Grover's
       straight-bar formula from the length and width that layout/core.py
       prints; the spirals are cut to absorb them.
     - pytest test_routes (the netlists against build/layout/routes.txt);
       sparam at the four corners (CI run); core_iso (core.toml, CI run).
     - 102.0 pH from Ccom (117.08 x 2 um) and 80.1 pH from the lane
       capacitor (96.23 x 2 um) on every lane, 37.6 pH of feed; spirals
       351 pH. Gain 2.09 (ss_hot) to 4.57 dB (ff_cold), isolation 26.4
       (ff_cold) to 27.5 dB (tt), S11 -10.2 to -12.4 dB, S22 -16.7 to
       -21.9 dB, mu 1.186 to 1.225 (CI run)
     - met
   * - E3
     - The core was symmetric about one diagonal only; lanes 3 and 4 had
       130 pH more than lanes 1 and 2 (0.88 dB of imbalance).
     - high
     - Core redrawn four-fold symmetric: Ccom at the centre over the star,
       one quarter cell per lane turned four times, the feed on the
       north-east diagonal, the detectors beyond the lane capacitors with
       taps under 20 um, the replica and dummy in the free corners.
       The macro netlist gives each lane its own route elements, so the
       imbalance bench sees each lane's drawn leads.
     - core.toml (DRC, LVS, kit rules, core_iso, the star-via fault); imbalance
       over 40 samples at the four corners (CI run).
     - DRC 0, LVS match, own rule counts 0; core 245.50 x 245.50 um
       (60,270 um2, above the 0.05 mm2 goal); largest imbalance 0.013 dB
       (ff_cold), every sample within 0.5 dB (CI run)
     - met; area goal missed
   * - E4
     - The inductor model carried its 24 GHz resistance at DC (10.8 ohm on
       the choke); with 1.5 ohm the -6 dBm collector peak at ff_cold was
       1.567 V.
     - high
     - spice/inductor.spice: 1.5 ohm per nH at DC, a skin-effect R-L rung
       meeting Q 14 at 24 GHz, end capacitance to vss; Rfeed 17 ohm sets the
       collector's DC alone.
     - overdrive at the four corners (CI run); ``make choke-dc`` (choke at
       0.5 to 3 ohm at ff_cold and -6 dBm; spirals 5 percent under and over
       at tt and ff_cold; build/runs/choke_dc.txt and branch_spread.txt).
     - collector peak 1.387 V at ff_cold, 1.190 to 1.287 V elsewhere (CI
       run); 1.406, 1.396, 1.386, 1.376, 1.357 V at 0.5, 1, 1.5, 2, 3 ohm
       (make choke-dc, run while the bench integrated by gear at a 1 ps cap);
       spirals -5 and +5 percent: tt gain 3.69 and 3.41 dB, isolation 25.9
       and 25.8 dB, S22 -20.3 and -18.0 dB; ff_cold gain 4.68 and 4.44 dB,
       isolation 25.1 and 25.6 dB, S22 -23.4 and -20.6 dB
     - met
   * - E5
     - The driver's col, base, emit and com had no wire loads, and its
       cap_cmim devices no plate-to-substrate capacitance.
     - medium
     - Wire loads at 0.1 fF/um with their lengths in a comment, and the kit's
       cap_rfcmim plate capacitance on Cdc1 and Cdc2, in spice/quadsplit.spice;
       ``make y22`` through the feed, sizing.py with the new source, Ccom
       and the lane capacitors resized (11.49 um and 4.1 um square).
     - ``make y22`` (tt); scripts/sizing.py --rs 32.25 --cs 98.4; pytest
       test_sizing.
     - Y22 at 24 GHz through the feed 31.0 mS and 98.4 fF at tt when the
       divider was sized (97.6 fF, and 94.0 to 105.8 fF over the corners,
       with the 4 pF decoupling added after); Zb 80.3 ohm, 533 pH a branch,
       Ccom net 232 fF, lane 82.6 fF before the lane capacitors were trimmed
       to centre S22 over the corners
     - met
   * - E11
     - Nothing judged the lanes' phase.
     - medium
     - Own row phase_imbalance on the imbalance bench: worst lane-to-lane
       phase at 24 GHz over 40 samples, at most 2 degrees (230 fs); the
       bench prints each lane's group delay.
     - imbalance at the four corners, 40 samples each (CI run); pytest
       known-answer, order and wrap cases in test_sparam.
     - worst 1.38 degrees (ss_cold), 1.37 (ss_hot), 1.18 (tt), 0.99
       (ff_cold); group delay 33.0 to 34.2 ps at tt, 35.5 to 36.6 ps at
       ss_hot and ss_cold, 30.5 to 31.7 ps at ff_cold (CI run)
     - met
   * - E14
     - A 75 to 100 um feed before the split (60 to 85 pH) shifts the source
       that the divider is sized for.
     - high
     - The feed is drawn on the north-east diagonal, 53.17 x 2.2 um
       (37.6 pH), in the netlist; Y22 is measured through it and
       sizing.py takes --cs and --lfeed beside --rs.
     - pytest test_sizing (36 ohm and 105 fF behind 85 pH give 27.17 -
       j2.66 ohm); ``make y22``.
     - the driver seen at Ccom through the feed is 32.3 ohm with 97.6 fF at
       tt (make y22)
     - met

8 Findings of the fourth round: the routes as drawn
---------------------------------------------------

The fourth review found that the route elements of section 7 were not what
the drawing is: each quarter's two strips are a coupled pair, every other
pair of routes couples too, and the drawn lane pin was not the netlist's
port. The netlist now carries the nine routes as layout/core.py prints them
(spice/routes.spice, written by scripts/routes.py), the lane port is the
drawn pin, and the divider was retuned on it. "CI run" below is the
clean-clone CI of the commit that made the change (36 min 11 s, 271 CPU
minutes on 8 cores), with the extracted core; the design runs are on the
same netlist.

.. list-table::
   :header-rows: 1
   :widths: 5 20 7 20 18 20 10

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Figure
     - Status
   * - F1
     - Each quarter's com strip (117 um) and lane strip (96 um) run 4.2 um
       apart with opposite currents, but were two uncoupled elements of 102
       and 80 pH.
     - high
     - scripts/routes.py computes every route's partial self inductance and
       every pair's mutual inductance by Neumann's integral over 6 x 6
       filaments a bar (parallel filaments in closed form, others with the
       inner integral closed and the outer by Gauss-Legendre), from the end
       points, width and thickness that layout/core.py prints; the nine
       routes and 36 K elements sit in one subcircuit, routes.
     - pytest test_routes: two 1 mm filaments 10 um apart against 0.86 nH;
       a 96 um strip pair 4.2 um apart against Grover's parallel filaments,
       with the sign set by direction; five bars' self inductance against
       Grover's bar; a diagonal against a brute-force double sum; collinear
       strips end to end in closed form; the committed subcircuit against
       the generator run on build/layout/routes.txt. sparam at the four
       corners (CI run).
     - coupling -0.659 between each quarter's strips on lanes 1 and 2 and
       -0.662 on lanes 3 and 4 (M = -59.1 and -59.9 pH); with the couplings and the port
       at the pin and the 351 pH spirals, isolation fell to 17.1 dB, S11 to
       -9.2 dB, the null to 29 GHz (sparam, tt, before the retune)
     - met
   * - F2
     - The netlist's lane port sat at the lane capacitor, behind the lane
       strip, while the drawn pin is the strip's outer end.
     - high
     - The macro's lane port is the lane strip's outer end, where the spiral
       ends; the strip runs from there to the lane capacitor (cap1 to cap4).
       The floorplan was weighed against the seed design's, with the
       capacitor and detector at the pin and the strip as the star
       resistor's lead (``make floorplan``): the drawn floorplan is kept.
       The datasheet's pin table says where each lane's line attaches.
     - pytest test_routes (the macro's lane port is the lane route's first
       node, and its spiral's other end the com route's last); ``make
       floorplan`` at tt and ff_cold (divider devices from the sheets, each
       floorplan with its spirals centring the null at tt); sparam and
       imbalance at the four corners (CI run).
     - make floorplan, as drawn against capacitor at the pin: tt isolation
       23.7 against 25.3 dB, S22 -19.1 against -14.1 dB, load pull
       0.20 dB and 1.26 degrees against 0.17 dB and 1.06 degrees, phase
       spread 1.6 against 2.6 degrees, gain 3.08 against 2.84 dB; ff_cold
       isolation 22.3 against 23.3 dB, S22 -18.1 against -15.0 dB, load
       pull 0.24 dB and 1.47 degrees against 0.20 dB and 1.37 degrees. The
       seed floorplan would gain 1 to 1.6 dB of isolation and lose 4 to 5 dB
       of S22 (the stretch row's -15 dB).
     - met
   * - F3
     - The routes were lossless.
     - medium
     - Each route carries its resistance at 24 GHz: 11 mohm per square on
       TopMetal2 (the kit's Magic deck) over the share of the section within
       a skin depth (0.59 um) of the surface.
     - pytest test_routes (the DC and 24 GHz resistance of a known bar);
       sparam (CI run).
     - 0.86 ohm on each com strip, 0.70 ohm on each lane strip, 0.37 ohm on
       the feed (1.33 times their DC resistance)
     - met
   * - F4
     - Load pulling, the divider's purpose, was not judged.
     - medium
     - Own rows load_pull_db (at most 0.3 dB) and load_pull_deg (at most
       2 degrees) on scripts/sparam.py: each lane in turn at VSWR 2 at 16
       phases, the largest change of every other lane's transmission over
       22 to 26 GHz; VSWR 3, one lane open and one shorted printed beside.
     - load_pull rows at the four corners (CI run); pytest test_sparam
       (an isolated divider moves nothing, a given S_jk and S_kk give a
       known change, unequal lanes in three orders, cut and garbled sweeps
       and a short null window refused).
     - VSWR 2: 0.20, 0.19, 0.20, 0.23 dB and 1.34, 1.27, 1.31, 1.52 degrees
       at tt, ss_hot, ss_cold, ff_cold; VSWR 3: 0.29 to 0.35 dB and 1.91 to
       2.32 degrees; one lane open 0.42 to 0.53 dB and 2.31 to 4.24
       degrees; shorted 0.46 to 0.55 dB and 2.30 to 4.46 degrees (CI run).
       A star resistor of lane 1 shorted or open reads 0.59 to 0.61 dB or
       0.99 to 1.00 dB (make star-faults)
     - met
   * - F5
     - 0.3 dB at VSWR 3 needs 24 dB of isolation everywhere in the band.
     - high
     - The rows are at VSWR 2; VSWR 3 is printed.
     - load_pull rows (CI run).
     - VSWR 3 reads 0.29 to 0.35 dB, so a 0.3 dB row there would miss at
       ff_cold, as the finding predicted
     - met at VSWR 2
   * - F6
     - Retuning by the loop's arithmetic misses the null's centre.
     - high
     - sparam.py prints null_ghz, the frequency from 15 to 35 GHz where the
       worst lane pair leaks least; the spirals and lane capacitors were
       retuned on it.
     - sparam at the four corners (CI run); ``make ground-return``,
       ``make choke-dc`` and ``make star-faults`` again (build/runs, every
       line kept).
     - null at 24.0, 24.0, 24.1 and 24.0 GHz (CI run). Isolation 23.2,
       23.6, 23.4 and 22.2 dB, against the aim of 25 dB, which is listed
       in signoff/pending (isolation_aim); S11 -11.0, -12.3, -11.1 and
       -10.0 dB, inside the -9.5 dB aim. Ground return 0 to 25 pH at tt:
       null 23.0 to 26.4 GHz, isolation 21.9, 23.0, 23.2, 22.3, 21.4,
       20.5 dB, S11 -14.0 to -7.0 dB (misses -8 dB at 25 pH), load pull 0.20
       to 0.27 dB; at ff_cold S11 misses -8 dB from 20 pH and load pull
       reaches 0.31 dB at 25 pH. Spirals -5 and +5 percent: isolation 21.7
       and 22.8 dB (tt), 21.1 and 22.1 dB (ff_cold). Choke at 0.5 to 3 ohm:
       collector peak 1.381 to 1.330 V (ff_cold, -6 dBm)
     - met; isolation aim pending
   * - F7
     - A sign slip in a K element is absorbed by a retune.
     - high
     - Each coupling's sign comes from the printed end points in the
       netlist's node order; no sign is written by hand.
     - pytest test_routes: signed known answers (a strip pair parallel and
       antiparallel, a diagonal, collinear strips both ways), every K's sign
       against the dot product of its two routes' printed directions, and
       the committed subcircuit equal to the generator's output.
     - all pass (CI run)
     - met
   * - F8
     - A distance cut-off drops couplings that matter; the feed couples
       unequally into the quarters.
     - medium
     - All 36 pairs, no cut-off. The feed couples -11.4 and -10.2 pH into
       com1 and com2 against +5.7 and +5.9 pH into com3 and com4, and +6.8
       and +7.2 pH into lane strips 1 and 2 against -3.9 pH into 3 and 4;
       with equal 500 pH spirals that left lanes 3 and 4 0.4 dB higher and
       lanes 1 and 2 one degree ahead. Lanes 1 and 2 take 460 pH and a
       5.3 um lane capacitor, lanes 3 and 4 510 pH and 4.5 um
       (doc/failures.md, entry 28).
     - sparam (phase_spread_deg, nominal) and imbalance over 40 samples at
       the four corners (CI run).
     - nominal phase spread 0.26, 0.77, 0.78, 0.72 degrees; worst over 40
       samples 1.24, 1.71, 1.73, 1.31 degrees; amplitude imbalance at most
       0.041 dB (CI run)
     - met
   * - F9
     - Selftest samples found their operating point by gmin stepping, and
       some fell back to a transient operating point.
     - medium
     - The mux output, which has every select off until the sequencer's
       first clock edge applies its reset, starts at the dummy's level by
       .ic (released at time zero), in the selftest and whole benches;
       nodesets give the driver's and reference's self-heating rise.
     - op-only runs of the selftest deck at 40 seeds at each of ss_hot,
       ss_cold and ff_cold (design run), and seeds 41 to 120; six full
       ss_hot samples against the unchanged deck; the selftest logs (CI
       run).
     - before and after, on the same netlist: gmin stepping 85 and 64 of
       120, gmin stepping failed 4 and 0, transient operating point 3 and
       0; the six full samples decide the same with margins within 1 uV.
       CI run: gmin stepping in 40, 13 and 11 samples, no failure and no
       transient operating point
     - met
   * - F10
     - The self-test's CPU time.
     - medium
     - Left to the self-test's rebuild (section 4.6); the route couplings
       are weighed here.
     - CI's CPU time, per bench from the run folders (CI run); the whole
       bench at tt before and after the routes, two runs at once
       (design run).
     - CI 271 CPU minutes against 294 before (selftest 245 minutes, 123 s a
       sample with eight at once; whole 12.3, overdrive 6.8, open_branch
       1.9, flow 1.3 minutes). The coupled routes took the whole bench at
       tt from 273 to 299 s and 6.6 percent more time points
     - open (signoff/pending, ci_cpu_time)
   * - F11
     - The model's blocks were fitted on an ideal ground.
     - medium
     - The block benches feed vdd through 1 nH and return vss through 10 pH
       and 20 mohm; each block's own return is taken out of its sweep and
       the model's bench returns vss through the same 10 pH; the blocks meet
       at the driver's output so the core block holds every route; the model
       gained the feed and a stub from each lane port (doc/failures.md,
       entry 29).
     - model at the four corners (CI run); ``make model-band``; pytest
       test_model.
     - gain error 0.027, 0.043, 0.035, 0.015 dB (CI run); at most 0.20 dB
       from 22 to 26 GHz and 0.78 dB at 28 GHz (make model-band)
     - met

The test path's runs were repeated on the corrected netlist. In the CI run
the self-test decided right in 36 of 40 samples at ss_hot (against 31 of 40
before) and in every sample at ss_cold and ff_cold, with median pass and
fail margins of 6.0 and 12.7 mV at ss_hot; the threshold's centring (D2)
still leaves test_decision pending. Over eight mismatch samples a good part
at ss_hot and -14 dBm now passes all four lanes in every sample, at 2.65 dB
of lane gain or more, and lane 4 with its branch open fails in all eight at
-3.2 to -3.0 dB (``make tester-level``), so that item left signoff/pending.
The crossings (section 5) were rerun on it: every RF row holds, and the
test path's margins are unchanged, since testpath drives the detectors
alone.

9 Findings of the third round: the test path
--------------------------------------------

The third review also read the whole test path, from the threshold to the
tester's procedure and the time CI spends on it. Each finding below has its
run. "CI run" is the clean-clone CI with HOME unset of the commits that made
the change (32 min 22 s, 211 CPU minutes on 8 cores), with the extracted
core, in which both configurations end SIGNOFF PASS and the four planted
faults are caught; the design runs are on the same netlists.

.. list-table::
   :header-rows: 1
   :widths: 5 20 7 20 18 20 10

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Figure
     - Status
   * - E6
     - A lane decided after a failing lane needed about 3 mV more overdrive
       than one decided after a pass (ss_hot, lanes at -10, -12, -18 and
       -12 dBm).
     - high
     - The sequencer spends one whole cycle on the dummy before each lane,
       so every decision starts from the dummy's fail: 3 cycles a lane, 17
       a run, 4 ns of settle (rtl/selftest_seq.sv). The logic bench's
       comparator model reverses in 3.0 ns from fail and 1.7 ns from pass,
       and one case moves comp inside the latch's setup window.
     - own row test_order at ss_hot and ff_cold (lanes at -12 dBm, lane 2
       after a pass, lane 4 after a fail); logic and reset benches.
     - test_order right at ss_hot and ff_cold, pass margins 13.2 and
       16.5 mV, the stuck lane 11.7 and 14.0 mV under the replica (CI run);
       logic 0 failures over 169 runs, reset 0 unknown outputs (CI run);
       every lane of the 120 selftest samples reverses within 2.84 ns of its
       select (ss_hot), against the plan's 3 ns (CI run)
     - met
   * - E7
     - A lane whose mux gate never conducted read the previous lane's level and
       passed with it.
     - high
     - As E6: the dummy cycle leaves the comparator at fail, so a lane with
       no path reads fail.
     - test_order, lane 3's select pin held low while its detector sees
       -12 dBm; a logic bench case with a stuck lane gate.
     - as E6; the logic bench's stuck-gate case reads 1111 for an expected
       1101 on the sequencer before the change
     - met
   * - E8
     - A detector with its sink off rose 183 mV with no RF and passed.
     - medium
     - The tester runs the self-test once with rf_in off, which must read
       0000, before the run at its level (datasheet section 9).
     - own row rf_off on the whole-circuit bench at the four corners; planted
       fault sink_gate_to_vss (lane 3's sink gate stub on the vss ring in the
       layout script) must fail it.
     - rf_off reads 0000 at the four corners; the sink fault reads lane 3
       as passed and is caught (CI run)
     - met
   * - E9
     - The threshold followed only vr0: 23.9 to 26.1 mV at the three test
       corners and 1.14 V, 4.8 mV more at 1.26 V, while the rises fall about
       16 percent from -5 to 85 C.
     - high
     - A generator in the bias block: a follower hangs a chain a VBE below
       vr0, a PTAT current takes a share back, and RT carries
       (VBE - PTAT)/R, referred to the replica's bias; the coupling
       capacitors went to 1.1 pF (doc/failures.md, entries 30 and 31, the
       first two attempts of this direction).
     - ``make threshold`` (the four corners, -5 to 85 C); test_decision at
       the three test corners (CI run); ``make offset``; ``make
       crossings``.
     - threshold at 1.14 V from -5 to 85 C: 29.3 to 24.6 mV (ss), 30.8 to
       25.6 mV (ff), a 16 percent fall (make threshold); test_decision 1.0
       at ss_hot, ss_cold and ff_cold, least pass and fail margins 7.6 and
       7.5 mV at ss_hot, medians 10.7 and 11.4 mV (CI run)
     - met
   * - E12
     - The flow left its 14 density findings out of violations.
     - medium
     - The flow fills metal (flow/fill.json, flow/margin_fill.tcl) and counts
       every density rule in violations but the two global Activ rules, which
       a metal fill cannot meet (doc/failures.md, entry 33).
     - flow (CI run).
     - worst slack 0.125 ns, violations 0 with the density rules counted,
       chip_density_rules 2 (AFil.g/g1, AFil.g2/g3); Metal1 to TopMetal2 at
       47.6 to 33.5 percent after fill (CI run)
     - met but for two Activ rules (signoff/pending, flow_activ_density)
   * - E13
     - The plan held two threshold circuits, both flat.
     - high
     - One generator, as E9. Its threshold is set by the chip's like
       resistors; ith trims it through 300 kohm (1 mV for each 0.15 V), so
       no ith fault can move it by more than a few millivolts. A multiplier
       by ith was not built: a translinear product carries the kit's
       per-instance Is spread of every device in its loop (7 percent with
       eight devices a side).
     - ``make threshold``; ``make pin-faults``; test_decision (CI run).
     - ith open, at vdd or reversed: 1111 at -10 dBm at tt, ss_hot and
       ff_cold, three samples each; ibias absent: 0000 (make pin-faults);
       ith pin 1.7 to 2.6 uA at 0.41 V (make threshold)
     - met; ith only trims
   * - E15
     - Half of a flat threshold left the dummy only 6.8 to 7.6 mV from
       failing at ss_hot.
     - high
     - The dummy's bias is the middle of RT, so it sits half the threshold
       below the replica at every temperature and corner.
     - ``make threshold``; the dummy's margin in selftest (CI run).
     - dummy margin 14.4 to 11.7 mV (ss) and 15.9 to 13.2 mV (ff) from -5
       to 85 C (make threshold); 8.3, 11.6 and 12.4 mV or more at ss_hot,
       ss_cold and ff_cold over 40 samples each (CI run)
     - met
   * - E16
     - The RF-off row sat on a bench that never drives rf_in.
     - medium
     - rf_off is on the whole-circuit bench, with rf_in in 50 ohm and its
       source off.
     - rf_off at the four corners; the sink fault (CI run).
     - as E8
     - met
   * - E17
     - With 17-cycle runs a sample lasts 78 ns; at the step settings before,
       about 270 CPU minutes for the samples.
     - medium
     - The selftest bench at xtrtol 7 and a 2.5 ps cap, its clock a smooth
       square without breakpoints, since the pulse's falling edge while the
       comparator reverses stopped the trapezoidal rule on the bias
       reference's npn (doc/failures.md, entry 32); it saves only the
       vectors the post script reads.
     - selftest at the three test corners against the settings before and
       against gear at trtol 1 and a 1 ps cap; CI wall and CPU time.
     - nominal samples within 0.24 to 0.48 mV of the settings before at
       ss_hot, ss_cold and ff_cold and within 0.67 mV of gear at trtol 1
       and a 1 ps cap at ss_hot (1.0 mV before); CI 32 min 22 s and 211
       CPU minutes on 8 cores (271 before, with 68 ns samples), of which
       the 120 selftest samples take about 180 (105, 80 and 85 s each at
       ss_hot, ss_cold and ff_cold with eight at once)
     - wall time met; CPU time open (signoff/pending, ci_cpu_time)

The test path's design runs were repeated on the generator. ``make
offset`` gives a decision-path sigma of 3.07 mV at ss_hot and 2.38 mV at
ff_cold (1.26 V), of which the threshold itself takes 0.55 and 0.36 mV.
``make crossings`` runs the self-test bench at the four crossings as well:
every decision is right, with pass and fail margins of 10.6 mV or more, and
every RF row holds (S11 -8.30 dB at ff_cold_rc_wcs, the closest); the
testpath bench, which drives bare detectors, decides right everywhere too.
``make tester-level`` passes a good part at ss_hot and -14 dBm in all eight
samples, at 2.59 dB of lane gain or more, and fails lane 4 with its branch
open at ff_cold in all eight, at -3.26 to -3.09 dB. The RF design runs that
the 1.1 pF coupling capacitors and the resized lane capacitors touch
(``make ground-return``, ``make choke-dc``, ``make star-faults``, ``make
floorplan``, ``make model-band``, ``make y22``) were not rerun; their
figures above are from the netlist before.
