# HELM-QUADSPLIT

HELM-QUADSPLIT is a 24 GHz four-way clock distribution macro for a four-lane
optical-link transmitter in IHP SG13G2. A common-emitter npn13G2 driver feeds
a lumped four-way Wilkinson divider, so each lane receives the clock with at
least 0 dB of gain from the input and with the other lanes' load pulling
isolated. A peak detector sits on every lane. In test mode a SystemVerilog
sequencer steps a transmission-gate mux through the detectors and latches a
comparator that holds each one against a replica, so a production tester
screens all four ports with DC signals while the clock runs.

```
                 vdd--Rdec--Cdec--vss     lumped Wilkinson (wpd4_rc + 4 branches: a 117 um
                  |                       strip from com, a 460 or 510 pH spiral)
                 Lck + Rfeed              C at com; C and 58 ohm behind each 95 um lane strip
                  |                       +-Lc1-L1-lane1-Ls1-+--[peakdet 1]--+
 rf_in--Cdc1--Lin-+-B  Q1  C--+Cdc2-Lf-com+-Lc2-L2-lane2-Ls2-+--[peakdet 2]--+
      |           |    E      |           |                  |               |   [tgmux 5:1]--+
     Cm          Rb    |     Rbt          +-Lc3-L3-lane3-Ls3-+--[peakdet 3]--+        |       |
      |           |    Le    Cbt          |                  |               |     sel[4:0] [comp]--comp
     vss   [bias: npn mirror, threshold]  +-Lc4-L4-lane4-Ls4-+--[peakdet 4]--+   [dummy]--+   |
            ^ibias   ^ith                 lane capacitors 1-4 to a star node via R  [replica]----+

 tclk, test_rst_n, test_start --> [selftest_seq] --> test_en, sel[4:0]; comp --> test_pass[3:0], test_done
 Lf, Lc and Ls are the core's drawn feed, common-node and lane strips, every pair coupled (spice/routes.spice).
 vss returns to the chip's ground through 10 pH and 20 mohm in every bench; vdd comes through a 1 nH lead.
```

## Results

The table below lists the main figures from the sign-off run
(`signoff run signoff/quadsplit.toml`, report in build/signoff/quadsplit),
at the corners of the locked limits, from a clean-clone CI run. In that run
the divider's capacitors and star resistors and the six detectors are the
drawn core, extracted with its capacitance (build/layout/core.gds from `make
layout`); the driver, bias, mux, comparator and the lumped inductors are
schematics or models. Every bench returns the macro's vss to node 0 through
10 pH and 20 mohm, feeds vdd through a 1 nH lead and carries the drawn
core's nine RF routes with every pair coupled, and each lane port is the
drawn lane pin. The Source column says which view made each figure.

| Row | Limit | Worst figure | Corner | Bench | Source | Status |
|---|---|---|---|---|---|---|
| gain, 22 to 26 GHz | at least 0 dB | 1.52 dB | ss_hot | sparam | extracted core | met |
| isolation, 22 to 26 GHz | at least 15 dB (stretch 20 dB) | 22.1 dB | ff_cold | sparam | extracted core | met |
| input S11 at 24 GHz | at most -8 dB | -10.1 dB | ff_cold | sparam | extracted core | met |
| stability mu, 0.1 to 100 GHz | at least 1 | 1.133 | ss_cold | sparam | extracted core | met |
| output S22 (stretch) | at most -15 dB | -20.8 dB | ss_hot | sparam | extracted core | met |
| load pull at VSWR 2, 22 to 26 GHz (own row) | at most 0.3 dB and 2 degrees | 0.23 dB, 1.54 degrees | ff_cold | sparam | extracted core | met |
| imbalance at 24 GHz, 40 samples | 0.5 dB in 95 % | 0.035 dB, all within | ff_cold | imbalance | extracted core | met |
| lane-to-lane phase at 24 GHz, 40 samples (own row) | at most 2 degrees | 1.88 degrees | ss_cold | imbalance | extracted core | met |
| collector peak at -6 dBm | at most 1.5 V | 1.362 V | ff_cold | overdrive | extracted core | met |
| mission power at -10 dBm | at most 24 mW | 21.6 mW | tt | power | extracted core | met |
| whole circuit, lanes passed at -10 dBm | 4 | 4 (lowest lane gain 2.35 dB) | all four | whole | extracted core | met |
| self-test decision, 40 samples at 1.14 V | 95 % | 100 % (least margins 7.6 mV to pass, 7.5 mV to fail) | ss_hot | selftest | extracted core | met |
| self-test after a pass, after a fail, and with a mux gate stuck off (own row) | right bits | right, 11.7 mV least margin | ss_hot | test_order | extracted core | met |
| self-test with rf_in off (own row) | 0000 | 0000 | all four | rf_off | extracted core | met |
| open branch caught at -14 dBm | lane 4 fails | fails, -3.12 dB | ff_cold | open_branch | extracted core | met |
| good part passes at -14 dBm | 4 lanes | 4 lanes | ss_hot | whole | extracted core | met |
| sequencer bench and reset test | 0 | 0 and 0 | | logic | RTL | met |
| core isolation, kit inductors and routes outside | at least 20 dB | 23.1 dB | ff_cold | core_iso (core.toml) | extracted core | met |
| core DRC, LVS, LU.b and wide-line spacing | clean | 0, match, 0 | | core.toml | drawn core | met |
| model gain at 24 GHz against transistors | within 1 dB | 0.043 dB | ss_hot | model | Verilog-A model and extracted core | met |
| sequencer worst setup or hold slack, 500 MHz | at least 0 ns | 0.125 ns (hold) | fast Liberty corner | flow | routed sequencer | met |
| sequencer routing and DRC violations | 0 | 0 | | flow | routed sequencer | met |

"Extracted core" means the sign-off run's netlist: the drawn core, extracted
with its capacitance, and the schematics of the other blocks. The model row
compares the Verilog-A model (models/quadsplit.va), fitted in the same run
to the driver and the drawn core simulated alone, with the transistor macro.
The flow rows count every density rule of the flow's KLayout deck after its
metal fill except the two global Activ rules, which a metal fill cannot meet
and which stand in signoff/pending. Over mismatch, outside CI, a good part
at ss_hot and -14 dBm passes all four lanes in eight samples, and the open
branch fails in all eight (`make tester-level`). Isolation stays under the
25 dB that the retune aimed at (22.1 to 23.6 dB); signoff/pending lists it.

Only `SIGNOFF PASS` is signed off. In that run both configurations end
`SIGNOFF PASS`; signoff/pending still lists the project's own open items,
each with its reason, and no release is cut while one stands.

The drawn core (`make layout`, KLayout script layout/core.py) is
245.60 x 245.60 um, 60,319 um2, four-fold symmetric about the common node:
Ccom at the centre over the star, one quarter cell per lane (its capacitor,
star resistor, detector and the TopMetal2 leads out to its inductor) turned
four times, the driver's feed on the north-east diagonal, the replica and
dummy in the free corners. The plot outlines the four inductors and the
driver's place. Its own configuration, signoff/core.toml, runs the kit's DRC
and LVS, the extraction and the core's isolation bench with the coupled
routes, and ends SIGNOFF PASS (DRC 0, LVS match, core isolation 23.1 to
23.5 dB, all own rule counts 0).

![drawn core](doc/core.png)

## Use

Two commands cover normal work. The first builds everything from source (the
netlists, the sequencer, the drawn core and a Python venv under build/) and
runs the whole circuit (driver, drawn core, test path and the sequencer in
Icarus) at the typical corner. It works in a fresh clone with HOME unset,
since the Makefile then gives itself a HOME under build/. The second runs
the tests and the sign-off.

```
make whole
make test
```

`make test` runs pytest on the scripts, then `signoff run signoff/core.toml`
and `signoff run signoff/quadsplit.toml`. CI (`.ci/run`) makes the venv,
builds from source, calls `make test` and prints signoff/pending, its wall
time and its CPU time.

The project needs these tools on the path: xschem, ngspice 45 with d_cosim
and the Icarus bridge, OpenVAF, Icarus Verilog, Yosys, OpenROAD with the
OpenROAD flow scripts at $FLOW_HOME, KLayout, Magic, Netgen and `signoff`,
the sign-off command that judges every row of the specification and the
drawn core. The PDK is read from $PDK_ROOT (IHP SG13G2 with its
standard cells). Python packages come from PyPI at pinned versions, in the
venv that the Makefile makes: scikit-rf, numpy, pytest, matplotlib and
klayout.

Longer design runs are make targets outside CI, each recorded in
doc/design_review.rst with its figures: `make compression` (lane gain from
-15 to -6 dBm at every corner), `make y22` (the driver's output admittance
for the absorption), `make threshold` (the threshold generator and the
dummy's margin from -5 to 85 C), `make offset` (the decision path's offset and its parts
over 40 seeds), `make comp-cm` (the comparator's window and the sinks' and
tail's headroom), `make pin-faults` (the self-test with ith open, reversed or
at vdd, or ibias absent, over mismatch samples), `make tester-level` (a good
part at ss_hot and an open branch at ff_cold at the tester's level, over
mismatch samples), `make crossings` (each block's shortest bench and the
self-test bench at the crossings of the ranges, every line kept, misses too), `make model-band`
(the model against the transistors from 20 to 28 GHz at every corner),
`make star-faults` (lane 1's star resistor shorted and open), `make ground-return` (S11, gain, isolation, mu and S22 with the ground return from 0 to 25 pH, and against an ideal supply, at tt and ff_cold), `make choke-dc` (the -6 dBm collector peak at ff_cold with the choke's DC resistance from 0.5 to 3 ohm, and the S-parameters with the branch spirals 5 percent off at tt and ff_cold), `make floorplan` (the lane capacitor behind the lane strip, as drawn, against the capacitor at the pin, at tt and ff_cold), `make flow`
(the sequencer through the OpenROAD flow by hand), `make sheets-check`
(each leaf sheet's netlist against its reference in tests/cases), `make testpath`,
`make plots`, `make gain-plot`, `make margins-plot` and `make core-plot`.
`make touchstone` writes the last sign-off run's five-port sweeps as
Touchstone files under build/touchstone. `make routes` rewrites
spice/routes.spice, the core's nine coupled RF routes, from the route list
that `make layout` prints; pytest fails while the committed file differs
from the drawing.

## Documents

- doc/datasheet.md: pins, ratings, characteristics at each corner, curves,
  the RF model, the tester procedure and what the self-test cannot see.
- doc/design_review.rst: review findings and the runs that cover them.
- doc/failures.md: design failures met, with cause and fix.
