.. ----------------------------------------------------------------------------
.. design_review.rst  HELM-QUADSPLIT review findings and their runs
.. ----------------------------------------------------------------------------

HELM-QUADSPLIT design review
============================

1 Findings
----------

The plan was reviewed before any circuit existed, by hand calculation. The
table below keeps each finding with its failing case, severity, fix, the test
or run that covers it, the figure that run gave and its status. Every figure
comes from the schematics with estimated wire loads; none is from an
extracted layout yet.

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
     - lanes_ok 4 at all four corners, lowest lane gain 2.3 dB at ss_hot (whole); at -6 dBm lane 1 still has 1.1 dB at ss_hot (compression)
     - met
   * - DR2
     - Collector peak of 1.51 to 1.66 V at ff_cold, 1.26 V, -6 dBm.
     - high
     - Collector DC 1.0 V at 1.26 V from Rfeed and the choke.
     - overdrive at every corner (row collector_peak).
     - 1.449 V at ff_cold, -6 dBm (overdrive)
     - met
   * - DR3
     - A series Cin and Lin cannot raise the base's real part, S11 -4.5 to
       -7 dB.
     - high
     - Shunt Cm at rf_in and series Lin; 35 pH of emitter degeneration
       raises the base's real part to 34 ohm.
     - sparam at every corner (rows input_match, stability).
     - S11 -15.5 dB at ff_cold, the worst corner; mu 1.36 or more from 0.1 to 100 GHz (sparam)
     - met
   * - DR4
     - The driver's Miller output capacitance left out of the absorption.
     - medium
     - The driver's measured Im(Y22)/omega is taken out of 4C.
     - ``make y22`` (driver alone, Y22 at 22, 24 and 26 GHz at every
       corner); sparam isolation at every corner.
     - 97 to 115 fF over 22 to 26 GHz and the four corners, 105 fF at tt and 24 GHz (driver_y22); isolation 21.7 dB or more (sparam)
     - met
   * - DR5
     - One device per detector gives 4.4 mV sigma per lane/replica pair at
       85 C.
     - high
     - Eight separate Nx 1 instances per detector.
     - ``make offset`` (lane minus replica, 40 seeds, ss_hot, RF off);
       selftest (row test_decision).
     - 1.95 mV sigma for the detector pair and 3.1 mV for the whole decision path (offset, ss_hot, 40 seeds)
     - missed, listed
   * - DR6
     - The comparator is too slow for a 4 ns slot, and a bench driving every
       lane alike never asks for a reversal.
     - high
     - Tail of 100 uA or more; the mux rests on the dummy; each lane driven
       from its own source, pass and fail alternating, then the complement.
     - selftest at ss_hot, ss_cold and ff_cold, 40 samples (row
       test_decision), printing the worst crossing time.
     - 0.625 at ss_hot, 0.8 at ss_cold, 0.325 at ff_cold; worst crossing 4.0 ns at each (selftest, 40 samples, CI run)
     - missed, listed
   * - DR7
     - With ith absent or reversed a -18 dBm lane passes; with ibias absent
       the comparator output is undefined.
     - medium
     - Dummy detector checked at the end of wake; comparator output clamped
       low when unbiased; tester measures the ith compliance voltage.
     - selftest with ith absent, ith reversed and ibias absent, one run
       each (``make pin-faults``, the whole-circuit bench with one bench
       current changed).
     - test_pass 0000 and test_done 1 in all three cases, ith absent caught
       in the nominal sample (``make pin-faults``, tt)
     - met at tt; other corners and mismatch not run
   * - DR8
     - Detector outputs above the comparator pair's input ceiling at
       ss_hot.
     - high
     - Detector bases about 0.1 V below vdd; the pair's n-well tied to its
       sources.
     - ``make comp-cm`` (tail current against input common mode at ss_hot
       and ss_cold).
     - tail saturated up to 0.290 V at ss_hot and 0.321 V at ss_cold (comp_cm)
     - missed at ss_hot, listed
   * - DR9
     - The CI time budget is optimistic for the selftest transient.
     - medium
     - One transient per sample with two patterns; sample timed first.
     - One selftest sample timed at ss_hot; the wall time of the whole CI
       run.
     - one selftest sample took 4 min 19 s at ss_hot with eight samples running at once; the whole CI run took 64 min 52 s on 8 cores, against the 30-minute aim
     - measured; over the aim, because the 120 self-test samples take about 55 minutes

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
     - The self-test input level is set at -12 dBm in the tester
       procedure.
     - Own row open_branch: the whole-circuit bench with lane 4's inductor
       removed, at ff_cold and -12 dBm, must report lane 4 failed.
     - lane 4 reads fail at ff_cold and -14 dBm (open_branch); at -12 dBm it read pass with -2.8 dB of gain
     - met for the open branch; a good part fails lane 1 at ss_hot and -14 dBm (tester_level), listed
   * - R2
     - 20 pF of tester capacitance on ith, with ith on the lane bias node,
       keeps the lanes unsettled through the wake, so a good part reads
       0000.
     - high
     - ith enters an on-chip NMOS mirror whose switched 1:5 copy sinks from
       the lane bias node through a 200 ohm RT, so the pin's capacitance
       never moves.
     - whole and selftest carry 20 pF on ith.
     - lanes_ok 4 at all four corners with 20 pF on ith (whole)
     - met
   * - R3
     - A test_start edge inside a flop's setup window is lost while
       test_done stays high with the old result.
     - medium
     - Two-flop synchronizer before the edge detector; minimum high and
       low times and the test_done fall delay in the pin table.
     - logic bench: test_start at many phases against tclk, including the
       setup window and the minimum high and low times.
     - 0 failures in 15,709 checks, 80 start edges inside the setup window (logic)
     - met

3 Changes after the review
--------------------------

Two changes to the plan were made while the first circuits were simulated.
They have not been through a separate review yet, and are listed here with
the failing case that led to each.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - ID
     - Failing case
     - Change
     - Run
   * - C1
     - With the test path off in mission mode, the detector bias, the base
       nodes behind the 1.1 pF coupling capacitors and the emitters all
       started from their rails at test_en and were not settled after the
       8 ns wake, so the dummy read pass.
     - The detector bias (reference, sinks and base bias) and the
       comparator tail stay on in mission mode; only the comparator output
       clamp follows test_en. Mission power rises by about 1 mW.
     - testpath at four corners, whole at tt, power at tt.
   * - C2
     - With the threshold mirror switched by test_en, 125 uA stepped through
       the replica resistor at wake, and the dummy and replica bases moved
       apart by up to 33 mV before settling, so the comparator started the
       dummy check from the wrong side.
     - The threshold mirror is not switched; the tester applies ith before
       the run, as the tester procedure states.
     - selftest at ss_hot, two samples.
