# HELM-QUADSPLIT datasheet

## 1 Features

HELM-QUADSPLIT distributes one 24 GHz clock to the four lanes of an
optical-link transmitter in IHP SG13G2.

- Four lane outputs with at least 0 dB of gain from rf_in over 22 to 26 GHz.
- Lumped four-way Wilkinson divider, so each lane is isolated from the
  others' load pulling.
- 50 ohm input match with an L-network, AC-coupled inside.
- Self-test with DC signals while the clock runs: six peak detectors, a 5:1
  mux, a comparator and a sequencer report a pass bit for each lane.
- One supply of 1.14 to 1.26 V, -5 to 85 C.
- A small-signal Verilog-A model of the RF ports, fitted at each corner
  from block runs, and five-port Touchstone files of the transistor
  netlist.

## 2 Design

A common-emitter npn13G2 stage with ten emitters at 14 mA drives the
divider's common node. Its input is an L-match (a 100 fF shunt capacitor at
rf_in and a 450 pH series inductor to the base) with 35 pH of emitter
degeneration, which sets the gain and the base's real part. The collector is
fed through a 1 nH choke (1.5 ohm at DC) and a 17 ohm resistor, which alone
sets its DC, and carries a 50 ohm back termination through 2 pF. The supply is
decoupled on the macro by 10 pF (cap_cmim) in series with 4.5 ohm (rppd),
which damps the tank that a 1 nH supply lead forms with it; the driver's
wiring and its capacitors' plates carry estimated loads in the netlist.

The driver's output, seen at the common node through the drawn feed
(53 um of TopMetal2, 37.7 pH and 0.37 ohm), is about 33 ohm in parallel with
95 fF at 24 GHz (`make y22`, driver schematic, tt), so each divider branch
is the lumped pi of a quarter-wave line of Zb = sqrt(N Z0 Rs) = 80 ohm
(scripts/sizing.py). A branch runs from Ccom along a 117 um common-node
strip to its spiral outside the core, and the spiral's other end is the lane
pin. The lane strip (95 to 96 um) runs from the pin back beside the
common-node strip to the lane capacitor, the star resistor and the detector
tap, so it is a stub behind the port rather than part of the branch. The two
strips are 4.2 um apart with opposite currents (coupling -0.66), and every
other pair of the nine routes couples too (section 11). The spirals are cut
to centre the isolation null at 24 GHz, about 485 pH. The feed reaches Ccom
on the north-east diagonal and couples -11 pH into the common-node strips of
lanes 1 and 2 against +6 pH into those of lanes 3 and 4, and +7 against
-4 pH into their lane strips, which alone would leave lanes 3 and 4 0.4 dB
higher and lanes 1 and 2 one degree ahead. Lanes 1 and 2 therefore take
460 pH and a 5.3 um lane capacitor (about 42 fF), lanes 3 and 4 510 pH and
4.5 um (about 30 fF). Ccom (11.49 um square, about 198 fF) is what is left of
4C once the driver's output capacitance, the inductors' ends and the routes
are taken out. Each
lane reaches a floating star node through 58 ohm, raised from 50 ohm for the
inductors' loss and the detectors' loading. The inductors are lumped models
outside the drawn core, with 1.5 ohm per nH at DC and a skin-effect rung that
meets a Q of 14 at 24 GHz.

Every lane carries an emitter-follower peak detector: eight separate npn13G2
devices with a 1.1 pF coupling capacitor to their common base, a 1.35 pF
hold capacitor and a sink sized for 80 uA (98 uA at tt, from the operating
points on the sheet), which recovers from the mux's charge
sharing with a time constant of about 0.45 ns.
A dummy detector and a replica, both without RF, complete the six. The
replica's base bias, vr0, hangs from the supply through Rrep and a current
mirrored from ibias. The lanes' base bias sits below it by the threshold,
which a generator in the bias block sets: a follower hangs a resistor chain
a VBE below vr0, and a PTAT current in part of the chain takes a share of
that VBE back, so the chain carries (VBE - PTAT)/50 kohm and the 2.1 kohm RT
between vr0 and the lanes' bias turns it into the threshold. It falls about
16 percent from -5 to 85 C, as the detectors' conversion does, it does not
follow the supply, since it is referred to vr0, and it does not follow the
resistors' process spread, since it is a ratio of like resistors. ith trims
it through 300 kohm from the lanes' bias. 0.41 V on the pin is the untrimmed
setting (its threshold over temperature is in section 5), and each 0.15 V
lower adds about 1 mV. The dummy's base sits at the middle of RT, so the
dummy fails by half the threshold at every corner and temperature; with
ibias absent the comparator rests low and every bit reads fail. A 5:1
transmission-gate mux rests on the dummy and steps through the lanes; a
PMOS-input comparator (30/0.5 um pair, 4/1 um load) holds the
selected detector against the replica. The detectors, their bias and the
comparator tail stay on in both modes; the comparator output is clamped low
while test_en is low.

## 3 Pins

The macro has one supply. Its pins are listed below.

| Pin | Direction | Level | Function |
|---|---|---|---|
| rf_in | input | 50 ohm, AC-coupled inside | 24 GHz clock, -15 to -6 dBm, nominal -10 dBm |
| lane1 to lane4 | output | 50 ohm, DC at the lane load | lane clocks; each pin is the outer end of its lane strip at the core's edge, where the branch spiral and the outgoing line attach (section 11) |
| vdd | supply | 1.14 to 1.26 V | driver and test path |
| vss | ground | returned to the chip's ground grid; every bench through 10 pH and 20 mohm | |
| ibias | input | current into a diode-connected npn, about 0.9 V | bias reference, 1.4 mA nominal, 2 mA at most |
| ith | input | voltage on a 300 kohm on-chip resistor from the lanes' bias, 0.41 V | self-test threshold trim: 0.41 V is the untrimmed setting, 24.6 to 30.8 mV at the detector outputs from 85 C to -5 C (section 5); 1 mV more for each 0.15 V lower; 1.7 to 2.7 uA flows out of the pin |
| tclk | input | CMOS | test clock, 500 MHz |
| test_rst_n | input | CMOS | sequencer reset, active low, asynchronous assert, released on tclk |
| test_start | input | CMOS, asynchronous | a rising edge starts one self-test run |
| test_pass[3:0] | output | CMOS | lane k passed (bit k-1) |
| test_done | output | CMOS | run finished, held until the next start or reset |

The timing of test_start against tclk is given below, in tclk cycles, from
the logic bench (benches/logic_tb.sv, Icarus).

| Parameter | Min | Typ | Max |
|---|---|---|---|
| test_start high time | 2 | | |
| test_start low time | 2 | | |
| test_start rising to test_done falling | 1.99 | | 3.03 |
| test_start rising to test_done rising | 17.99 | 18.4 | 19.03 |
| test_start held high after test_rst_n rises, to start a run | 4 | | |

## 4 Absolute ratings

The ratings below must not be exceeded.

| Parameter | Rating |
|---|---|
| vdd | 1.32 V |
| collector peak of the driver | 1.5 V (vce_max of the model is 1.6 V); 1.38 V is reached at -6 dBm at ff_cold |
| rf_in | -6 dBm |
| ibias | 2 mA |
| ith | 0 V to vdd |

## 5 Electrical characteristics

The table below gives the characteristics at each of the four sign-off
corners (tt 1.20 V 27 C, ss_hot 1.14 V 85 C, ss_cold 1.14 V -5 C, ff_cold
1.26 V -5 C, with the resistor, capacitor and HBT corners that match the
process) at ibias 1.4 mA. Unless the source says otherwise, each figure comes
from the CI sign-off run (`signoff run signoff/quadsplit.toml`), whose
netlist holds the drawn core extracted with its capacitance and the
schematics of the driver, bias, mux and comparator, with vss returned through
10 pH and 20 mohm, vdd fed through 1 nH, the core's nine RF routes coupled
as drawn and each lane port at the drawn pin. Model rows come from the
Verilog-A model of section 7, fitted in the same run.

| Parameter | Conditions | tt | ss_hot | ss_cold | ff_cold | Unit | Source |
|---|---|---|---|---|---|---|---|
| Lane gain S21 | 22 to 26 GHz, band minimum | 3.05 | 1.52 | 2.40 | 4.12 | dB | sparam |
| Lane gain S21 | 24 GHz, worst lane | 4.16 | 2.81 | 3.66 | 5.10 | dB | model bench, transistors |
| Lane gain S21, model | 24 GHz, worst lane | 4.19 | 2.85 | 3.70 | 5.12 | dB | model bench, Verilog-A |
| Model gain error | 24 GHz, worst lane | 0.027 | 0.043 | 0.035 | 0.014 | dB | model bench |
| Lane gain, large signal | -10 dBm, 24 GHz, after a self-test run, lowest lane | 3.77 | 2.35 | 3.27 | 4.75 | dB | whole |
| Lane gain at -6 dBm | lane 1, 24 GHz | 2.09 | 0.82 | 1.21 | 3.19 | dB | make compression |
| Port-to-port isolation | 22 to 26 GHz, worst pair | 23.2 | 23.6 | 23.3 | 22.1 | dB | sparam |
| Isolation null | deepest worst-pair isolation, 15 to 35 GHz | 24.1 | 24.0 | 24.1 | 24.0 | GHz | sparam |
| Input S11 | 24 GHz | -11.1 | -12.4 | -11.2 | -10.1 | dB | sparam |
| Lane S22 | 22 to 26 GHz, worst lane | -23.6 | -20.8 | -20.9 | -23.0 | dB | sparam |
| Stability mu | 0.1 to 100 GHz, each lane | 1.142 | 1.136 | 1.133 | 1.154 | | sparam |
| Load pull, VSWR 2 | 22 to 26 GHz, one lane at 16 phases, largest change of another lane | 0.20, 1.35 | 0.19, 1.28 | 0.20, 1.32 | 0.23, 1.54 | dB, degrees | sparam |
| Load pull, VSWR 3 | as above | 0.30, 2.05 | 0.29, 1.92 | 0.30, 1.98 | 0.35, 2.34 | dB, degrees | sparam |
| Load pull, one lane open | as above | 0.41, 3.39 | 0.51, 2.37 | 0.53, 2.31 | 0.44, 4.24 | dB, degrees | sparam |
| Load pull, one lane shorted | as above | 0.47, 3.46 | 0.54, 2.39 | 0.56, 2.32 | 0.46, 4.50 | dB, degrees | sparam |
| Lane phase spread, nominal | 24 GHz | 0.37 | 0.80 | 0.81 | 0.81 | degrees | sparam |
| Lane imbalance | 24 GHz, largest of 40 mismatch samples | 0.033 | 0.034 | 0.034 | 0.035 | dB | imbalance |
| Lane phase spread | 24 GHz, largest of 40 mismatch samples | 1.45 | 1.85 | 1.88 | 1.54 | degrees | imbalance |
| Lane group delay | 24 GHz, all lanes over 40 mismatch samples | 33.8 to 36.6 | 36.4 to 39.2 | 36.3 to 39.2 | 31.3 to 33.9 | ps | imbalance |
| Collector peak | -6 dBm | 1.265 | 1.171 | 1.183 | 1.362 | V | overdrive |
| Supply ripple across the macro | -6 dBm, peak to peak | 8.6 | 7.6 | 8.1 | 9.4 | mV | overdrive |
| Supply dip at RF turn-on | -6 dBm, through a 3 GHz probe | 40 | 27 | 33 | 53 | mV | overdrive |
| Mission supply power | -10 dBm, bias currents counted at vdd | 21.6 | | | | mW | power |
| Self-test decisions right | 1.14 V, 40 mismatch samples, -12 and -18 dBm ports | | 100 | 100 | 100 | % | selftest |
| Self-test pass margin | as above, least and median of 40 samples | | 7.6, 10.7 | 10.2, 13.3 | 10.5, 12.6 | mV | selftest |
| Self-test fail margin | as above, least and median of 40 samples | | 7.5, 11.4 | 9.9, 13.5 | 9.4, 12.4 | mV | selftest |
| Dummy check margin | as above, least of 40 samples | | 8.3 | 11.6 | 12.4 | mV | selftest |
| Comparator reversal | select to output, as above, slowest of 40 samples | | 2.84 | 2.28 | 2.19 | ns | selftest |
| Self-test with rf_in off | lanes passed | 0 | 0 | 0 | 0 | | rf_off |
| Self-test, good part | -10 dBm, lanes passed | 4 | 4 | 4 | 4 | | whole |

The specification asks for 95 percent of right decisions; every sample at
the three test corners decided right. The margins are read at the
comparator's inputs at the end of each slot, before the comparator's own
offset. The rows below come from design runs outside CI, each at the
corners it names.

| Parameter | Conditions | Value | Unit | Source |
|---|---|---|---|---|
| Driver output capacitance | 24 GHz, seen at com through the feed, four corners | 91.8 to 103.4 | fF | make y22 (driver schematic) |
| Self-test threshold, detector outputs | v(ith) = 0.41 V, 1.14 V, -5, 27 and 85 C | 29.3, 27.6, 24.6 (ss); 30.8, 29.0, 25.6 (ff) | mV | make threshold (schematic) |
| Self-test threshold, detector outputs | v(ith) = 0.41 V, tt, 1.20 V, -5, 27 and 85 C | 30.6, 28.8, 25.6 | mV | make threshold (schematic) |
| Self-test threshold, base to base | v(ith) = 0.41 V, 1.14 V, ss_hot, 40 seeds | 23.5 to 25.8 | mV | make offset (schematic) |
| Self-test threshold, base to base | v(ith) = 0.41 V, 1.26 V, ff_cold, 40 seeds | 31.4 to 32.9 | mV | make offset (schematic) |
| Decision-path offset, sigma | RF off, 40 seeds | 3.07 (ss_hot), 2.38 (ff_cold) | mV | make offset (schematic) |
| ith pin current | v(ith) = 0.41 V, 27 C | 1.71 (ss, 1.14 V), 2.13 (tt), 2.63 (ff, 1.26 V) | uA | make threshold (schematic) |
| Isolation, lane 1 star resistor shorted | 22 to 26 GHz, tt, ss_hot, ff_cold | 14.59 to 14.90 | dB | make star-faults |
| Isolation, lane 1 star resistor open | 22 to 26 GHz, tt, ss_hot, ff_cold | 11.85 to 12.05 | dB | make star-faults |

## 6 Curves

The S-parameters at tt, ss_hot and ff_cold are shown below (`make plots`,
sparam bench, extracted core): lane gain S21 and isolation S32 on the left,
input match S11 and lane match S22 on the right, with the 22 to 26 GHz band
shaded. The same sweeps at all four corners are written as five-port
Touchstone files by `make touchstone` (section 7).

![S-parameters](sparam.png)

Lane 1 gain against input level is shown below (`make compression`, power
bench at -15, -12, -9 and -6 dBm, gain from the lane's peak-to-peak swing,
extracted core). The gain falls by 1.7 to 2.3 dB from -15 to -6 dBm,
most of it above -9 dBm. The run prints the mission_power row as
missed away from tt and -10 dBm, where that row does not apply.

![Lane gain against input level](gain_vs_level.png)

The self-test's pass and fail margins are shown below for every mismatch
sample at the three decision corners (`make margins-plot` on the CI run's
selftest samples, extracted core, 1.14 V, ports at -12 and -18 dBm). The pass
margin is the -12 dBm lane's rise above the threshold and the fail margin the
threshold's height above the -18 dBm lane, both at the comparator's input
and before its own offset, so a sample with a small positive margin can
still decide wrong (crosses). At ss_hot the pass margins have a median of
10.7 mV against 11.4 mV for the fail margins, and every sample decided
right. With the threshold that followed only vr0 the medians were 6.0 and
12.7 mV (CI run on the coupled routes).

![Decision margins](decision_margins.png)

## 7 RF model

models/quadsplit.va is a small-signal model of the macro's five RF ports
(rf_in, lane1 to lane4, against vss) for system simulation. It is compiled
by OpenVAF (`make model`, build/models/quadsplit.osdi) and loaded in ngspice
with `osdi` or `pre_osdi`. It is linear and holds no DC operating point,
no compression and no self-test path.

The driver is its two-port Y-parameters from rf_in to its output, where
the core's feed starts, each written as a biquad in the normalised frequency
p = s / (2 pi fn) with fn = 24 GHz:

    y(p) = (b0 + b1 p + b2 p^2) / (1 + a1 p + a2 p^2)

y21 carries the transconductance with the roll-off of the input match and
the transistor, y11 the input admittance, y22 the output admittance of the
collector, choke and back termination, and y12 the reverse transfer. Each
biquad is realised with two internal nodes and ddt, so the model uses no
Laplace, delay or event construct. y11 and y22 are held at or above zero
conductance at DC. The divider is written element by element: the feed to
the common node, a branch from the common node to each lane port, and from
each port a stub (the lane strip) to the lane node, which carries the lane's
shunt and its star resistor. Every element is referred to vss; the chip's
ground return is not in the model, so a bench returns vss through it as the
macro's benches do. The parameters are listed below, with the values fitted
at tt (`make model-band`, model bench, extracted core).

| Parameter | Meaning | tt value |
|---|---|---|
| l_feed, r_feed | feed from the driver's output to the common node | 40.8 pH, 0.36 ohm |
| g_com, c_com | common node shunt | -0.20 mS, 295 fF |
| l1 to l4, r1 to r4 | branch, common node to lane port | 509 pH and 5.46 ohm (lanes 1, 2), 561 pH and 6.59 ohm (lanes 3, 4) |
| l_stub1 to l_stub4, r_stub1 to r_stub4 | lane strip from the port to the lane node, taken from spice/routes.spice | 78.8 and 80.1 pH, 0.70 ohm |
| rs1 to rs4 | star resistor of each lane | 74.9 ohm (lanes 1, 2), 67.9 ohm (lanes 3, 4) |
| c_star | star node capacitance | 20.0 fF |
| g_lane1 to g_lane4, c_lane1 to c_lane4 | lane node shunt: lane capacitor, detector loading, wiring | 1.28 to 1.31 mS and 92 fF (lanes 1, 2), 0.02 mS and 83 fF (lanes 3, 4) |
| y11_b0 ... y22_a2 | driver Y-parameter biquads | per corner |

The model has no element for the routes' mutual inductances (the feed's
coupling into the strips and each quarter's strip pair), so the fitted
shunts, branches and star resistors absorb them: g_com is slightly negative
and the star resistors read 68 to 75 ohm against the drawn 58 ohm. The
values describe the ports, not the devices.

The model bench (`model` in signoff/quadsplit.toml, scripts/model.py) fits
the parameters at each corner from two block runs made in the same run:
the driver with its inductors and the bias block alone as a two-port from
rf_in to its output, and the drawn core with every route and its four branch
inductors as a five-port from the feed's start to the lanes, both from 20 to
28 GHz. Each block bench feeds vdd through 1 nH and returns vss through
10 pH and 20 mohm, as the macro's benches do, and each block's own return is
taken out of its sweep before the fit. The core bench biases a second
driver with its RF pins on vss to carry the supply decoupling that the core
sees in the macro. The fits use 22 to 26 GHz: each driver biquad is the
lowest-error stable one of five orders, and the divider's elements come
from the feed, branch, lane-to-lane and row-sum admittances. The bench then
sweeps the model and the transistor macro and prints the worst lane's gain
difference at 24 GHz. The model is composed from the blocks and never
fitted to the macro. The fitted card is written beside each run as
model_card.spice.

The model against the transistors over 20 to 28 GHz is listed below (`make
model-band`, model bench at the four corners, extracted core): the largest
lane gain difference at each frequency.

| Frequency | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| 20 GHz | 0.16 dB | 0.37 dB | 0.15 dB | 0.23 dB |
| 22 GHz | 0.02 dB | 0.10 dB | 0.02 dB | 0.08 dB |
| 24 GHz | 0.03 dB | 0.04 dB | 0.04 dB | 0.01 dB |
| 26 GHz | 0.12 dB | 0.17 dB | 0.20 dB | 0.01 dB |
| 28 GHz | 0.50 dB | 0.78 dB | 0.71 dB | 0.15 dB |

Outside 22 to 26 GHz the biquads are extrapolated, so the model is to be
used in the band. `make touchstone` writes the sign-off run's transistor
sweeps (0.1 to 100 GHz, 1000 points, extracted core) as
build/touchstone/quadsplit_CORNER.s5p, with the ports in the order rf_in,
lane1 to lane4 at 50 ohm. The files are generated and are not kept in the
repository.

## 8 Modes

In mission mode test_en is low, the comparator output is clamped low and the
sequencer is idle. The detectors and their bias stay on, so the lanes load
the divider alike in both modes. A rising test_start passes a two-flop
synchronizer, sets test_en with the mux on the dummy and waits out a 4-cycle
wake. The comparator is then latched as the dummy check, which must read
fail. Each lane then takes 3 cycles: one with the mux back on the dummy, so
the comparator starts from a known fail, and two on the lane, at whose end
it is latched. After the last lane test_en falls and test_done rises. If the dummy read
pass, test_pass reports 0000. test_rst_n clears test_pass and test_done at
once, and a test_start during a run is ignored.

## 9 Tester procedure

The procedure below screens the four ports with DC signals. Each self-test
run lasts 17 tclk cycles: a 4-cycle wake ending in the dummy check, then
3 cycles a lane (one on the dummy, two on the lane) and a done cycle.
test_done falls 2 to 3 cycles after test_start's rising edge and rises 18
to 19 cycles after it.

1. Apply vdd (1.14 V for the decision as specified), ibias (1.4 mA into the
   pin) and 0.41 V on ith, the untrimmed setting, whose threshold is given
   in section 5. The threshold comes from the bias block's generator and
   falls with temperature like the detectors' conversion; ith trims it by
   1 mV for each 0.15 V below 0.41 V. Keep ith applied through the test;
   with 20 pF of channel capacitance behind 50 ohm it settles within a
   microsecond.
2. Measure the current out of the ith pin, which must lie between 1.2 and
   3.2 uA (1.7 uA at ss_hot and 2.2 uA at ff_cold at 1.14 V, 2.1 uA at
   tt; `make threshold`). An open pin reads no current.
3. With the clock source at rf_in switched off (its 50 ohm still on the
   pin), run tclk at 500 MHz, hold test_rst_n low for at least one cycle and
   release it, raise test_start for at least 2 cycles and wait 20 cycles
   (40 ns) or more. test_done must read 1 and test_pass 0000. A detector
   whose sink is off rises with no RF and shows here as its lane's bit.
4. Apply the 24 GHz clock at rf_in at -14 dBm, wait 20 ns for the
   detectors, raise test_start again for at least 2 cycles and wait 20
   cycles or more. test_done must read 1 and test_pass 1111.

The input level balances two cases (own rows tester_level and open_branch):
a lane whose divider branch is open, fed only through the star resistors,
must read fail at ff_cold, the highest-gain corner, and every lane of a good
part must pass at ss_hot, the lowest. At -14 dBm lane 4 with its branch open
reads fail at ff_cold in all eight mismatch samples, at -3.26 to -3.09 dB of
gain, while a good part at ss_hot passes all four lanes in the nominal sample
and in all eight mismatch samples, at 2.59 dB of lane gain or more (`make
tester-level`, extracted core, with the threshold generator).

## 10 Test coverage

The self-test compares each lane's detector rise with the replica plus the
threshold, so it screens what changes a lane's amplitude at 24 GHz. The
cases below were run on the whole circuit or the S-parameter bench; each
names its run.

| Defect | Lane amplitude | Self-test | Run |
|---|---|---|---|
| Divider branch open (lane 4) | -3.26 to -3.09 dB of gain | lane fails at -14 dBm, 8 of 8 samples at ff_cold | open_branch row, make tester-level |
| Detector sink gate on vss (lane 3) | unchanged | lane 3 passes with rf_in off, where the run must read 0000 | rf_off row, planted fault sink_gate_to_vss |
| Lane 3's mux gate stuck off | unchanged | lane 3 fails, the lanes after it decide as before | test_order row |
| ibias absent | driver off, -30 dB or less | 0000, test_done 1 | make pin-faults |
| ith open, at vdd or reversed (-0.41 V) | unchanged | 1111 at -10 dBm, since ith only trims the threshold by a few mV; the ith current check in the procedure shows it | make pin-faults |
| Star resistor of lane 1 shorted | band minimum 0.22 to 0.23 dB lower | not run; the detectors see nearly the same amplitude | make star-faults |
| Star resistor of lane 1 open | band minimum 0.11 to 0.13 dB lower | not run; the detectors see nearly the same amplitude | make star-faults |

A shorted or open star resistor moves the lanes' band minimum gain by
0.2 dB or less, but the isolation between lanes falls to 14.6 to 14.9 dB
(shorted) or 11.9 to 12.1 dB (open), the lane match S22 to -6.6 dB or
-4.0 dB, and one lane at VSWR 2 then moves another by 0.59 to 0.61 dB
(shorted) or 0.99 to 1.00 dB (open) against 0.19 to 0.23 dB intact
(`make star-faults`, extracted core, tt, ss_hot and ff_cold). The
self-test cannot see either, and nor can any amplitude test at the
tester's margins. The star resistors are drawn as single rppd devices with
their vias checked by LVS, and a part whose lanes pull each other must be
screened by a two-port measurement of isolation or S22.

## 11 Layout

The core (the divider's capacitors and star resistors and the six
detectors) is drawn by layout/core.py, a KLayout script run by `make layout`,
with the kit's own npn13G2, rppd and cap_cmim cells. It is 245.60 x
245.60 um (60,319 um2) and four-fold symmetric about the common node: Ccom
sits at the centre over the star node, and each lane's quarter (its
capacitor, star resistor, detector and the two TopMetal2 leads from Ccom and
from the lane capacitor out to the inductor's attach points at the core's
edge) is one cell turned four times, lane 1 north and the others clockwise.
The shunt capacitors sit on a slotted Metal4 and Metal5 ground plane; the
detectors lie beyond their lane capacitors, fed by taps under 20 um, with
the replica and dummy in the north-west and south-east corners away from
every lane route. The driver's feed reaches Ccom along the north-east
diagonal, 53 um from the corner where the driver sits, so the core is
mirror-symmetric about that diagonal and four-fold symmetric apart from the
feed. The lane pins are the outer ends of the lane strips at the core's
edge, where the spirals and the outgoing lines attach; the lane capacitor,
star resistor and detector tap sit at the strip's inner end, about 95 um
in. layout/core.py prints the nine RF routes (the feed, four common-node
strips and four lane strips) with their end points in the netlist's node
order, and scripts/routes.py turns them into spice/routes.spice (`make
routes`): each route's partial self inductance and its resistance at
24 GHz (11 mohm per square on TopMetal2, over the share of the section
within a skin depth of the surface), and every pair's coupling, from
Neumann's integral over 6 x 6 filaments a bar, so each sign follows the
drawn current directions. The common-node strips are 117.08 x 2 um
(102.0 pH, 0.86 ohm), the lane strips 94.97 um on lanes 1 and 2 and 96.23 um
on lanes 3 and 4 (78.8 and 80.1 pH, 0.70 ohm), the feed 53.17 x 2.2 um
(37.7 pH, 0.37 ohm); a quarter's two strips couple at -0.66, opposite
quarters' strips at -0.13 to +0.10, and the feed at -0.18 to +0.13. These
are free-space partial inductances: the ground plane under the centre and
the return currents in it are not in them. Routes at right angles (the
strips of neighbouring quarters) do not couple. The plot shows the four
inductors' footprints (86 um
across, about two turns for 460 and 510 pH by the modified Wheeler formula,
an estimate) and the driver's place as outlines, with a
50 um scale bar. The inductors stay lumped models; the driver, bias, mux and
comparator are not drawn yet. The core is above its 0.05 mm2 goal.

![drawn core](core.png)

The core's own sign-off (`signoff run signoff/core.toml`) runs the kit's DRC
and LVS, extracts its capacitance and judges its isolation with the
project's inductor model and the coupled routes outside it. In the CI run it ends SIGNOFF PASS: DRC clean,
LVS matched, the core's isolation with its coupled routes 23.1 dB at ff_cold to 23.5 dB at ss_hot, and
the project's own LU.b and wide-line spacing counts (scripts/kit_rules.py)
all 0.

The sequencer is a separate digital block, placed and routed from
rtl/selftest_seq.sv by the kit's stock OpenROAD flow (benches/flow.sh with
flow/config.mk, the flow bench in CI, `make flow` by hand) at 500 MHz with
the slow and fast Liberty corners and a 5 percent derate. Its figures from
the flow bench are listed below.

| Figure | Value |
|---|---|
| Cells | 139, 2,348 um2 |
| Die | 140.64 x 147.42 um, core 100.32 x 102.06 um |
| Worst setup slack | 0.206 ns (slow: 1.08 V, 125 C) |
| Worst hold slack | 0.125 ns (fast: 1.32 V, -40 C) |
| Routing DRC, antenna and KLayout DRC violations, density rules included | 0 |
| Metal density after fill, Metal1 to Metal5 | 47.6, 40.2, 41.9, 49.6, 49.5 percent |
| Metal density after fill, TopMetal1 and TopMetal2 | 33.5, 33.8 percent |

The flow fills metal in the core and in the band around it. The deck's two
global Activ density rules (AFil.g/g1, AFil.g2/g3) ask for 35 to 55 percent
of Activ, and the block's cells give 15.6 percent; a metal fill cannot meet
them, so they are printed apart and left to the chip's Activ fill.
