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
                 vdd                      lumped Wilkinson (wpd4_rc + 4 x 663 pH)
                  |                       4C at com, C and 50 ohm at each lane
                 Lck + Rfeed              +--L1--lane1--+--[peakdet 1]--+
                  |                       |             |               |
 rf_in--Cdc1--Lin-+-B  Q1  C--+--Cdc2--com+--L2--lane2--+--[peakdet 2]--+
      |           |    E      |           |             |               |   [tgmux 5:1]--+
     Cm          Rb    |     Rbt          +--L3--lane3--+--[peakdet 3]--+        |       |
      |           |    Le    Cbt          |             |               |     sel[4:0] [comp]--comp
     gnd   [bias: npn mirror, ith mirror] +--L4--lane4--+--[peakdet 4]--+   [dummy]--+   |
            ^ibias   ^ith                 lanes 1-4 to a star node via R    [replica]----+

 tclk, test_rst_n, test_start --> [selftest_seq] --> test_en, sel[4:0]; comp --> test_pass[3:0], test_done
```

## Results

The table below lists the main figures. Every figure comes from the
schematics with estimated wire loads, from the sign-off run of CI
(`signoff run signoff/quadsplit.toml`, report in build/signoff/quadsplit), at
the corners of the locked limits. Nothing is drawn or extracted yet.

| Row | Limit | Worst figure | Corner | Bench | Status |
|---|---|---|---|---|---|
| gain, 22 to 26 GHz | at least 0 dB | 1.68 dB | ss_hot | sparam | met |
| isolation, 22 to 26 GHz | at least 15 dB (stretch 20 dB) | 21.8 dB | ff_cold | sparam | met |
| input S11 at 24 GHz | at most -8 dB | -15.5 dB | ff_cold | sparam | met |
| stability mu, 0.1 to 100 GHz | at least 1 | 1.36 | ss_cold | sparam | met |
| output S22 (stretch) | at most -15 dB | -21.9 dB | ss_cold | sparam | met |
| imbalance at 24 GHz, 40 samples | 0.5 dB in 95 % | 0.013 dB, all within | ss_hot | imbalance | met |
| collector peak at -6 dBm | at most 1.5 V | 1.450 V | ff_cold | overdrive | met |
| mission power at -10 dBm | at most 24 mW | 20.4 mW | tt | power | met |
| whole circuit, lanes passed at -10 dBm | 4 | 4 (lowest lane gain 2.3 dB) | all four | whole | met |
| self-test decision, 40 samples at 1.14 V | 95 % | 32.5 % | ff_cold | selftest | missed, pending |
| open branch caught at -14 dBm | lane 4 fails | fails | ff_cold | open_branch | met |
| good part passes at -14 dBm | 4 lanes | 3 lanes | ss_hot | whole | missed, pending |
| sequencer bench and reset test | 0 | 0 and 0 | | logic | met |
| model gain against transistors | within 1 dB | | | | not built, pending |
| sequencer flow slack and violations | 0 | | | | not built, pending |

The lanes' figures come from the schematics, so each also waits for the drawn
and extracted core. Only `SIGNOFF PASS` is signed off; the sign-off run ends
`SIGNOFF OPEN` while the items in signoff/pending stand, each with its reason,
and no release is cut while one does.

## Use

Two commands cover normal work. The first builds everything from source and
runs the whole circuit (driver, divider, test path and the sequencer in
Icarus) at the typical corner. The second runs the tests and the sign-off.

```
make whole
make test
```

`make test` runs pytest on the scripts, then `signoff run
signoff/quadsplit.toml`. CI (`.ci/run`) installs the Python packages in a
venv under build/, builds from source and calls `make test`.

The project needs these tools on the path: xschem, ngspice 45 with d_cosim
and the Icarus bridge, Icarus Verilog, Yosys and `signoff`, the sign-off
command that judges every row of the specification. The PDK is read from
$PDK_ROOT (IHP SG13G2 with its standard cells). Python packages come from
PyPI: scikit-rf, numpy and pytest (matplotlib only for `make plots`).

Longer design runs are make targets outside CI: `make compression` (lane gain
from -15 to -6 dBm at every corner), `make y22` (the driver's output
admittance for the absorption), `make pin-faults` (the self-test with ith or
ibias absent), `make offset`, `make comp-cm` and `make testpath`.

## Documents

- doc/datasheet.md: pins, ratings, characteristics, curves and the tester
  procedure.
- doc/design_review.rst: review findings and the runs that cover them.
- doc/failures.md: design failures met, with cause and fix.
