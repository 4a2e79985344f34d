# Loch-Heron: GPS L1 LNA hard macro on SKY130

Loch-Heron is a low-noise amplifier for the GPS L1 carrier (1575.42 MHz) on sky130A, for the receiver of a wearable tracker. It is a cascode common-source LNA of nfet_01v8 with inductive source degeneration, biased by a constant-gm beta multiplier with its own start-up circuit. An envelope detector and a transmission-gate mux let a production tester screen the part from one DC pin.

```
 off-chip            gps_l1_lna
 50 ohm source --Lg (Q 30)--> rf_in --+-- lna_core --------------------------------+--> rf_out (mixer, 150 fF)
                          pad 200 fF  |   CB, RGS, RB, M1, M2, RL, CT, RISO         |
                                      |      | src        | tank  vcas              +--> env_detector --> det_out --+
                                      |    Ls (Q 8)   Lload (Q 8) to vdd                                           |
 cgm_bias (beta multiplier, start-up) --> bias_mirror --> vgate, vcas (lna_core), vgb, nsink (detector)           |
                                                      --> icopy -------------------------------------------------+ |
 test_mode, test_sel --> mode_logic --> enables --> test_mux (two transmission gates) <------------------------+--+
                                                        +--> test_pin (tester, 10 pF)
```

M1 (302 um in 151 fingers of 2 um) runs at 2.3 mA, sized by the contour method at its least current. Its cascode M2 takes its gate from vcas, a diode copy of M2 over a fixed drop in bias_mirror, and M1's gate comes from a replica of 24 of its fingers that is cascoded at the same vcas, so the current does not follow the supply. Lload (9.9 nH) resonates with the MIM CT on the tank node, and RISO (10 ohm) isolates the tank from rf_out. RGS (8 ohm) between the DC block and the gates keeps the input's real part positive up to 10 GHz. lna_core, bias_mirror and env_detector are drawn in Magic with the kit's own device generators (doc/figures/*_layout.png, from `make layout-figures`).

## Results

From the run of `signoff run` on every configuration that CI made in a clean clone on commit 18f9f37 (2026-12-23, its spec/table.md and report.json). The models configuration, signoff/gps_l1_lna.toml, ended SIGNOFF PASS with every row met and all four planted faults caught, and each of the three analog configurations ended SIGNOFF PASS. lna_core, bias_mirror and env_detector were simulated from their extracted layouts (capacitance only), cgm_bias, test_mux and mode_logic from their schematics. signoff's own table words every transistor row "met on the schematic", but its notes list only those three cells as schematic. Each row is the worst over the corners tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, passives high) and ff_hot (ff, 1.98 V, 85 C, passives low), and over both ends of temperature, and of supply for the gain rows, where the row asks. doc/datasheet.rst gives min, typical and max for each row, with its figures.

| Row | Limit | Worst | Where | Range | Source | Status |
|---|---|---|---|---|---|---|
| Gain at 1575.42 MHz | at least 14 dB | 14.70 dB | ff_hot, -20 C, 1.62 V | 14.70 to 15.73 dB | extracted | met |
| Gain, 20-sample mismatch run at every corner | at least 14 dB | 14.42 dB | ff_hot, -20 C, 1.62 V, sample 10 | 14.42 to 15.98 dB | extracted | met |
| Gain spread (goal) | at most 3 dB | 1.55 dB | | | extracted | met |
| Highest gain (stretch) | at most 17 dB | 15.98 dB | ss_cold, 85 C, 1.98 V, sample 7 | | extracted | met |
| Noise figure | at most 5 dB | 2.65 dB | ss_cold, 85 C | 1.64 to 2.65 dB | extracted | met |
| Noise figure, typical (stretch) | at most 4 dB | 2.08 dB | tt | | extracted | met |
| S11, 1555 to 1595 MHz | at most -8 dB | -11.7 dB | ss_cold, -20 C | -14.3 to -11.7 dB | extracted | met |
| Stability factor mu, 0.1 to 10 GHz | at least 1 | 1.27 | ff_hot, -20 C | 1.27 to 1.36 | extracted | met |
| Supply power, 1.8 V and 27 C | at most 10 mW | 5.19 mW | tt | | extracted | met |
| Test pin rise, -25 dBm tone, 300 ns | at least 15 mV | 71.0 mV | ff_hot | 71.0 to 81.6 mV | extracted | met |
| Bias settling after a 10 us ramp | at most 20 us | 8.81 us | ss_cold | 7.85 to 8.81 us | extracted | met |
| Whole circuit, transient gain, typical | at least 14 dB | 15.34 dB | tt | | extracted | met |
| Whole circuit, transient gain, every corner | at least 14 dB | 15.14 dB | ff_hot | 15.14 to 15.34 dB | extracted | met |
| Model gain against the transistors | at most 1 dB | 0.11 dB | ss_cold | 0.07 to 0.11 dB | model against extracted | met |
| IIP3 (stretch) | at least -12 dBm | -3.69 dBm | ss_cold | -3.69 to -0.67 dBm | model | met |
| Model's own gain (project row) | at least 14 dB | 15.11 dB | ff_hot | 15.11 to 15.29 dB | model | met |
| Model's own noise figure (project row) | at most 5 dB | 2.20 dB | ff_hot | 1.97 to 2.20 dB | model | met |
| Logic bench failures, RTL and gates | 0 | 0 | | | RTL and gate-level, Icarus | met |
| Unknown outputs after reset | 0 | 0 | | | gate-level, Icarus | met |
| Routing violations of the stock flow | 0 | 0 | | | routed layout | met |
| Worst setup slack, slow Liberty (ss, 1.60 V, -40 C), 5% derate | at least 0 ns | 5.25 ns | | | routed layout | met |
| Worst setup slack, fast Liberty (ff, 1.95 V, -40 C), 5% derate | at least 0 ns | 5.78 ns | | | routed layout | met |
| M1 current, mismatch sigma over mean (project row) | at most 5% | 4.4% | ss_cold | 3.2 to 4.4% | extracted | met |
| Test copy, mismatch sigma over mean (project row) | at most 5% | 3.0% | ss_cold | 2.1 to 3.0% | extracted | met |
| vcas window (project row) | 1.10 to 1.45 V | 1.167 V | ff_hot, -20 C, 1.62 V | 1.167 to 1.318 V | extracted | met |

The four planted faults are each caught in that run: the start-up injector disconnected (startup row, 30 us at tt), a metal2 slab shorting RGS in the lna_core layout (mu row, -1.39), Lload entered as 99 nH (the model's own gain, 8.3 dB at ss_cold) and en_det_b decoded without test_mode (logic bench, 96 failures). The three drawn blocks each end SIGNOFF PASS in their own configuration (DRC in the kit's KLayout deck and Magic's full rules, LVS, extraction and one row on the block alone). signoff/pending, which CI prints, is empty.

The Verilog-A model (model/gps_l1_lna.va) is fitted at each corner from separate block runs on the extracted transistors and run beside them by the model bench. Its input 1 dB compression point is -12.1 dBm at tt (`make model-sweeps`), and a two-tone transient on the extracted transistors at tt gives an IIP3 of -2.7 dBm against -2.5 dBm from the model (`make model-two-tone`).

The noise figure leaves out M1's own gate resistance, which the kit's model does not carry and capacitance-only extraction does not see. With every finger contacted at both ends it is estimated at 0.86 ohm (one 152 ohm poly contact at each end of each finger), under 0.01 dB of NF. The poly contacts of RGS (about 5 ohm) are not in the extracted netlist either, but the contour script counts them.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, one domain |
| rf_in | input | RF input at the pad, after the off-chip Lg (19.72 nH, Q 30) |
| rf_out | output | to the mixer input (150 fF) |
| tank | analog | to the on-chip Lload (9.9 nH) from vdd; no other load |
| test_mode | input | 1 connects test_pin, 0 leaves it open |
| test_sel | input | 0 selects the detector output, 1 the bias current copy (11.6 uA at tt) |
| test_pin | analog | DC test pin, 10 pF on the tester side |

## Getting started

The project needs `signoff` (the sign-off command), installed on the machine with ngspice 45, xschem, Magic, Netgen, KLayout, Yosys with read_slang, OpenVAF, Icarus Verilog, the stock OpenROAD flow under $FLOW_HOME and the sky130A PDK under $PDK_ROOT, which must both be set. Python packages (numpy, scipy, scikit-rf, matplotlib, pytest) are installed by make into build/venv.

```
make test      # builds the netlists, the logic, the layouts and the Python package, then runs the tests
make signoff   # builds, then signoff run on every configuration in signoff/
```

Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending. CI (.ci/run) installs the system packages, runs both commands and prints signoff/pending. Its wall time in a clean clone with an empty HOME on this 8-core machine was 450 s on commit 18f9f37 and 440 s on 4bbbdb5, which gave the same spec/table.md. On 18f9f37 the tests took 24 s, the models configuration's rows 296 s and its four faults 82 s, with the three drawn cells extracted.

While working on one bench, `signoff sim signoff/gps_l1_lna.toml BENCH --corner tt` runs that bench alone. `make contour-check` prints the contour method's design point and the same point simulated in ngspice, and `make contour-figure` redraws doc/figures/contour.png. `make crossings` runs each block's shortest bench at the crossings of the specification's ranges and writes doc/crossings.rst. `make model-sweeps` fits the Verilog-A model at each corner and sweeps its compression and two-tone products, and `make model-two-tone` runs one two-tone transient on the extracted transistors at tt beside the model. `make datasheet` draws the datasheet's figures and table from a whole sign-off run and those sweeps, and `make touchstone` writes the macro's two-port at each corner into build/touchstone. `make flow`, `make logic-bench` and `make logic-reset` run the logic's flow and benches as signoff does. These targets are run by hand, never in CI.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem | leaf cells: lna_core, cgm_bias, bias_mirror, env_detector, test_mux |
| layout | Magic scripts of the drawn cells (lna_core, bias_mirror, env_detector) and the KLayout picture script |
| spice | the top level gps_l1_lna and the lumped inductor model |
| rtl, logic | mode_logic in SystemVerilog, its Yosys script, the SPICE writer, its Icarus benches (logic/tb) and its stock-flow configuration and script (logic/flow) |
| model | the Verilog-A model of the RF path, compiled by OpenVAF |
| benches | ngspice testbenches, one a row group, the block benches of the drawn cells, and the board fixture |
| src/gpslna | measurements that the benches' post scripts run, and the model's fitting bench and sweeps (src/gpslna/model) |
| design | contour-method sizing script, its characterisation and check decks, and the crossings configuration |
| signoff | the models configuration of the macro, the locked limits, one analog configuration a drawn cell, and the pending list |
| tests | measurement and script tests, planted faults (tests/faults) and test inputs (tests/cases) |
| doc | datasheet with its generator, design notes, review table, crossings and figures |

The project is licensed under the Apache License 2.0 (LICENSE).
