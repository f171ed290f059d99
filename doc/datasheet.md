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

Each divider branch is the lumped pi of a 100 ohm quarter-wave line: 663 pH,
66.3 fF at each end and 4C (265 fF) at the common node, with 50 ohm from
each lane to a floating star node. The driver's output capacitance at 24 GHz
(105 fF, Miller part included) and the inductors' ends are taken out of the
common node's capacitor, and each detector's 36 fF is taken out of its
lane's capacitor, so the test path and the driver cost the divider no
bandwidth. The inductors are lumped models with a Q of 14.

Every lane carries an emitter-follower peak detector of eight separate
npn13G2 devices. A dummy detector (lane bias, no RF) and a replica (replica
bias, no RF) complete the six. The lane bias sits ith times 1 kohm below the
replica bias, so a lane passes when its rectified rise exceeds that
threshold (25 mV at 25 uA). The detectors stay biased in both modes; the
comparator output is clamped low while test_en is low.

## 3 Pins

The macro has one supply. Its pins are listed below.

| Pin | Direction | Level | Function |
|---|---|---|---|
| rf_in | input | 50 ohm, AC-coupled inside | 24 GHz clock, -15 to -6 dBm, nominal -10 dBm |
| lane1 to lane4 | output | 50 ohm, DC at the lane load | lane clocks |
| vdd | supply | 1.14 to 1.26 V | driver and test path |
| gnd | ground | | |
| ibias | input | current into a diode-connected npn, about 0.9 V | bias reference, 1.4 mA nominal, 2 mA at most |
| ith | input | current into an on-chip NMOS mirror, about 0.5 V | self-test threshold, 1 uA per mV, 25 uA nominal |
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
| collector peak of the driver | 1.5 V, reached at -6 dBm input (vce_max of the model is 1.6 V) |
| rf_in | -6 dBm |
| ibias | 2 mA |
| ith | 60 uA |

## 5 Electrical characteristics

The table below gives the characteristics over the four sign-off corners
(tt 1.20 V 27 C, ss 1.14 V 85 C, ss 1.14 V -5 C, ff 1.26 V -5 C) at
ibias 1.4 mA, from the schematics with estimated wire loads. Each figure
names the bench that made it: a bench of the CI sign-off run (`signoff run
signoff/quadsplit.toml`) or one of the design-run make targets.

| Parameter | Conditions | Min | Typ | Max | Unit | Bench |
|---|---|---|---|---|---|---|
| Lane gain S21 | 22 to 26 GHz | 1.68 | 2.99 | | dB | sparam (typ: tt band minimum) |
| Lane gain at -10 dBm | 24 GHz, large signal | 2.30 | 3.57 | 4.45 | dB | whole |
| Lane gain at -6 dBm | lane 1, 24 GHz | 1.11 | 2.25 | 3.14 | dB | make compression |
| Port-to-port isolation | 22 to 26 GHz | 21.8 | 22.7 | | dB | sparam |
| Input S11 | 24 GHz | | -17.1 | -15.5 | dB | sparam |
| Lane S22 | 22 to 26 GHz | | -25.8 | -21.9 | dB | sparam |
| Stability mu | 0.1 to 100 GHz | 1.36 | 1.39 | | | sparam |
| Lane imbalance | 24 GHz, 40 samples | | | 0.013 | dB | imbalance |
| Collector peak | -6 dBm | | 1.365 | 1.450 | V | overdrive |
| Mission supply power | tt, -10 dBm, bias currents counted at vdd | | 20.4 | | mW | power |
| Driver output capacitance | 24 GHz, absorbed in 4C | 103.7 | 105.0 | 108.6 | fF | make y22 |
| Self-test threshold | ith = 25 uA | | 25 | | mV | (ith x 1 kohm) |
| Self-test decisions right | 1.14 V, 40 samples, -12 and -18 dBm ports | 32.5 | | 80 | % | selftest (below the specification's 95 %) |

## 6 Curves

The S-parameters at three corners are shown below (sparam bench, schematic).

![S-parameters](sparam.png)

Lane 1 gain against input level is listed below (`make compression`, power
bench, gain from the lane's peak-to-peak swing, schematic). The run prints
the mission_power row as missed away from tt and -10 dBm, where that row does
not apply.

| Input | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| -15 dBm | 3.72 dB | 2.48 dB | 3.30 dB | 4.59 dB |
| -12 dBm | 3.63 dB | 2.36 dB | 3.22 dB | 4.50 dB |
| -9 dBm | 3.37 dB | 2.09 dB | 2.95 dB | 4.26 dB |
| -6 dBm | 2.25 dB | 1.11 dB | 1.62 dB | 3.14 dB |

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

1. Apply vdd, ibias (1.4 mA) and ith (25 uA). Keep ith applied through the
   test; its mirror needs about 1 us with 20 pF of channel capacitance on
   the pin before a run.
2. Measure the ith pin's compliance voltage. A voltage near 0.5 V shows that
   the current enters the mirror; an open pin cannot be caught by the dummy
   check alone.
3. Apply the 24 GHz clock at rf_in at -14 dBm.
4. Run tclk at 500 MHz, hold test_rst_n low for at least one cycle and
   release it.
5. Raise test_start for at least 2 cycles, then wait 16 cycles (32 ns) or
   more.
6. Read test_done, which must be 1, and test_pass, which must be 1111.

The input level is set low enough that a lane whose divider branch is open,
and which is then fed only through the star resistors (about 7.3 dB below a
good lane), reads fail at ff_cold (own row open_branch). At -12 dBm such a
lane still passes (open_branch.sh at ff_cold and -12 dBm gave lane 4 at
-2.8 dB of gain and a pass). At -14 dBm a good part at ss_hot still fails
lane 1, the first lane after the dummy, because the comparator does not
recover from the dummy's fail within the 4 ns slot (own row tester_level,
pending).

## 9 Layout

The core is not drawn yet.
