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

## 2 Design

A common-emitter npn13G2 stage with ten emitters at 14 mA drives the
divider's common node. Its input is an L-match (a 100 fF shunt capacitor at
rf_in and a 450 pH series inductor to the base) with 35 pH of emitter
degeneration, which sets the gain and the base's real part. The collector is
fed through a 1 nH choke and an 8 ohm resistor and carries a 50 ohm back
termination through 2 pF.

The driver's output is about 36 ohm in parallel with 105 fF at 24 GHz
(`make y22`, driver schematic, tt), so each divider branch is the lumped pi
of a quarter-wave line of Zb = sqrt(N Z0 Rs) = 85 ohm: 580 pH between the
common node and each lane, with 26 fF at each lane and 179 fF at the common
node once the driver's output capacitance, the inductors' ends and each
detector's 34 fF are taken out. Each lane reaches a floating star node
through 58 ohm, raised from 50 ohm for the inductors' loss and the
detectors' loading. The inductors are lumped models with a Q of 14 outside
the drawn core.

Every lane carries an emitter-follower peak detector: eight separate npn13G2
devices with a 0.3 pF coupling capacitor to their common base, a 1.35 pF
hold capacitor and an 80 uA sink, which recovers from the mux's charge
sharing with a time constant of about 0.45 ns.
A dummy detector and a replica, both without RF, complete the six. The
replica's base bias hangs from the supply through Rrep and a current mirrored
from ibias; the lanes' base bias sits below it by a fraction of the voltage
across an on-chip divider, RT (1 kohm) and Rth (22.6 kohm) from that node to
the ith pin, so the threshold is 4.4 percent of (vr0 - v(ith)), where vr0 is
about 0.98 V at 1.14 V. Being a ratio of like resistors, it does not follow
the resistors' process spread. The dummy's base hangs from a tap 10 to
12.5 mV above vr0 through its own equal divider, so with ith applied it sits
below the replica by the threshold less that tap and fails, and with ith
open or at vdd it sits above and passes, which the sequencer reads as a
broken run. A 5:1 transmission-gate mux rests on the dummy and steps through
the lanes; a PMOS-input comparator (30/0.5 um pair, 4/1 um load) holds the
selected detector against the replica. The detectors, their bias and the
comparator tail stay on in both modes; the comparator output is clamped low
while test_en is low.

## 3 Pins

The macro has one supply. Its pins are listed below.

| Pin | Direction | Level | Function |
|---|---|---|---|
| rf_in | input | 50 ohm, AC-coupled inside | 24 GHz clock, -15 to -6 dBm, nominal -10 dBm |
| lane1 to lane4 | output | 50 ohm, DC at the lane load | lane clocks |
| vdd | supply | 1.14 to 1.26 V | driver and test path |
| gnd | ground | | |
| ibias | input | current into a diode-connected npn, about 0.9 V | bias reference, 1.4 mA nominal, 2 mA at most |
| ith | input | voltage across an on-chip 23.6 kohm divider, about 0.41 V | self-test threshold: 4.4 percent of (vr0 - v(ith)); 0.41 V sets 25 mV at 1.14 V; about 48 uA flows out of the pin |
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
| test_start rising to test_done falling | 2 | | 3.02 |
| test_start rising to test_done rising | | 14.4 | |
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

The table below gives the characteristics over the four sign-off corners
(tt 1.20 V 27 C, ss 1.14 V 85 C, ss 1.14 V -5 C, ff 1.26 V -5 C) at
ibias 1.4 mA. Unless a row says otherwise, each figure comes from the CI
sign-off run (`signoff run signoff/quadsplit.toml`), whose netlist holds the
drawn core extracted with its capacitance and the schematics of the driver,
bias, mux and comparator; Typ is tt. Rows from design runs name their make
target.

| Parameter | Conditions | Min | Typ | Max | Unit | Bench |
|---|---|---|---|---|---|---|
| Lane gain S21 | 22 to 26 GHz, band minimum | 1.73 | 3.07 | | dB | sparam |
| Lane gain at -10 dBm | 24 GHz, large signal | 2.32 | 3.60 | 4.50 | dB | whole |
| Lane gain at -6 dBm | lane 1, 24 GHz | 1.26 | 2.46 | 3.39 | dB | make compression |
| Port-to-port isolation | 22 to 26 GHz | 26.5 | 27.5 | | dB | sparam |
| Input S11 | 24 GHz | | -15.3 | -14.0 | dB | sparam |
| Lane S22 | 22 to 26 GHz, worst lane | | -18.3 | -16.2 | dB | sparam |
| Stability mu | 0.1 to 100 GHz | 1.177 | 1.192 | | | sparam |
| Lane imbalance | 24 GHz, 40 samples a corner | | | 0.019 | dB | imbalance |
| Collector peak | -6 dBm | | 1.303 | 1.380 | V | overdrive |
| Mission supply power | tt, -10 dBm, bias currents counted at vdd | | 20.7 | | mW | power |
| Driver output capacitance | 24 GHz, absorbed at com | 103.7 | 105.0 | 108.6 | fF | make y22 (driver schematic) |
| Self-test threshold | v(ith) = 0.41 V, 1.14 V, ss_hot | 23.9 | | 25.5 | mV | make offset, 40 seeds |
| Self-test threshold | v(ith) = 0.41 V, 1.26 V, ff_cold | 30.9 | | 32.4 | mV | make offset, 40 seeds |
| Decision-path offset, sigma | RF off, 40 seeds | 2.63 (ff_cold) | | 3.0 (ss_hot) | mV | make offset |
| ith pin current | v(ith) = 0.41 V, 1.14 V | | 48 | | uA | calculated from the dividers |
| Self-test decisions right | 1.14 V, 40 samples, -12 and -18 dBm ports | 70 (ss_hot) | | 100 (ff_cold) | % | selftest (97.5 % at ss_cold; the specification asks 95 %) |

## 6 Curves

The S-parameters at tt, ss_hot and ff_cold are shown below (`make plots`,
sparam bench, extracted core): lane gain S21 and isolation S32 on the left,
input match S11 and lane match S22 on the right, with the 22 to 26 GHz band
shaded.

![S-parameters](sparam.png)

Lane 1 gain against input level is listed below (`make compression`, power
bench, gain from the lane's peak-to-peak swing, extracted core). The run
prints the mission_power row as missed away from tt and -10 dBm, where that
row does not apply.

| Input | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| -15 dBm | 3.77 dB | 2.49 dB | 3.31 dB | 4.66 dB |
| -12 dBm | 3.67 dB | 2.40 dB | 3.24 dB | 4.57 dB |
| -9 dBm | 3.44 dB | 2.14 dB | 2.98 dB | 4.34 dB |
| -6 dBm | 2.46 dB | 1.26 dB | 1.80 dB | 3.39 dB |

## 7 Modes

In mission mode test_en is low, the comparator output is clamped low and the
sequencer is idle. The detectors and their bias stay on, so the lanes load
the divider alike in both modes. A rising test_start passes a two-flop
synchronizer, sets test_en with the mux on the dummy and waits out a 4-cycle
wake. The comparator is then latched as the dummy check, which must read
fail. Each lane is selected for 2 cycles and latched at the end of its slot,
and after the last lane test_en falls and test_done rises. If the dummy read
pass, test_pass reports 0000. test_rst_n clears test_pass and test_done at
once, and a test_start during a run is ignored.

## 8 Tester procedure

The procedure below screens the four ports with DC signals.

1. Apply vdd (1.14 V for the decision as specified), ibias (1.4 mA into the
   pin) and a voltage on ith: 0.41 V for a 25 mV threshold at 1.14 V (in
   general v(ith) = 0.98 V - 22.7 x threshold at 1.14 V; the threshold is
   4.4 percent of the voltage between the replica's bias, about 0.16 V
   below vdd, and ith, so it rises by 4.4 percent of any rise of vdd).
   Keep ith applied through the test; with 20 pF of channel capacitance
   behind 50 ohm it settles within a microsecond.
2. Measure the current out of the ith pin: about 48 uA at 0.41 V and
   1.14 V. An open pin or a broken divider shows here, and the dummy check
   fails the run as well.
3. Apply the 24 GHz clock at rf_in at -14 dBm.
4. Run tclk at 500 MHz, hold test_rst_n low for at least one cycle and
   release it.
5. Raise test_start for at least 2 cycles, then wait 16 cycles (32 ns) or
   more.
6. Read test_done, which must be 1, and test_pass, which must be 1111.

The input level balances two cases (own rows tester_level and open_branch):
a lane whose divider branch is open, fed only through the star resistors,
must read fail at ff_cold, the highest-gain corner, and every lane of a good
part must pass at ss_hot, the lowest. At -14 dBm lane 4 with its branch open
reads fail at ff_cold in all eight mismatch samples, at -3.9 to -3.6 dB of
gain, while a good part at ss_hot passes all
four lanes in the nominal sample and in seven of eight mismatch samples; the
eighth reads 0000 (`make tester-level`, extracted core). That sample's
replica and comparator offsets also fail its self-test at ss_hot: the
threshold sits closer to the -12 dBm rise than to the -18 dBm rise when hot
(signoff/pending, tester_level_mismatch).

## 9 Layout

The core (the divider's capacitors and star resistors and the six
detectors) is drawn by layout/core.py, a KLayout script run by `make layout`,
with the kit's own npn13G2, rppd and cap_cmim cells. It is 227.88 x
287.67 um (65,554 um2), mirror-symmetric about the common node: the four lane
branches on the four sides, each with its capacitor, star resistor and
detector; the star resistors under the common node; the replica and dummy
detectors side by side on the axis; each detector's eight npn13G2 in a row.
The inductors attach at the core's edge and stay lumped models. The driver,
bias, mux, comparator and sequencer are not drawn yet.

![drawn core](core.png)

The core's own sign-off (`signoff run signoff/core.toml`) runs the kit's DRC
and LVS, extracts its capacitance and judges its isolation with the kit's
inductor model outside it. In the CI run it ends SIGNOFF PASS: DRC clean,
LVS matched, the core's isolation 26.8 dB at ff_cold to 28.4 dB at tt, and
the project's own LU.b and wide-line spacing counts (scripts/kit_rules.py)
all 0.
