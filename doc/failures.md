# HELM-QUADSPLIT design failures

Each entry gives what was seen, its cause, the fix and the run that showed the
fix. All runs are on the schematics.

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
