# Loch-Heron: GPS L1 LNA hard macro on SKY130

Loch-Heron is a low-noise amplifier for the GPS L1 carrier (1575.42 MHz) on sky130A, for the receiver of a wearable tracker. It is a cascode common-source LNA of nfet_01v8 with inductive source degeneration, biased by a constant-gm beta multiplier with its own start-up circuit. An envelope detector and a transmission-gate mux let a production tester screen the part from one DC pin. The antenna pin is protected against ESD, Ls returns on a ground pin of its own, and the macro carries its own supply decoupling, so it holds its figures behind a package's bond wires.

```
 off-chip            gps_l1_lna
 50 ohm source --Lg (Q 30)--> rf_in --+-- esd_rf (diode to vdd, grounded-gate NMOS to vss)
                          pad 200 fF  +-- lna_core ------------------------------------+--> rf_out (mixer, 150 fF)
                                      |   CB, RGS, RB, M1, M2, RL, CT, RISO, MD         |
                                      |      | src        | tank  vcas                  +--> env_detector --> det_out --+
                                      |    Ls (Q 8)   Lload (Q 8) to vdd                                               |
                                      |    to gnd_rf (own bond wire)                                                   |
 cgm_bias (beta multiplier, start-up) --> bias_mirror --> vgate, vcas (lna_core), vgb, nsink (detector)               |
                                                      --> icopy -----------------------------------------------------+ |
 test_mode, test_sel --> mode_logic --> enables --> test_mux (two transmission gates) <----------------------------+--+
                                                        +--> test_pin (tester, 10 pF)
```

M1 (302 um in 151 fingers of 2 um) runs at 2.3 mA. Its cascode M2 takes its gate from vcas, a diode copy of M2 over a fixed drop in bias_mirror, and M1's gate comes from a replica of 24 of its fingers that is cascoded at the same vcas, so the current does not follow the supply. A clamp in bias_mirror holds the replica's gate while vcas rises at power-up, so M1 peaks at about 1.5 times its final current at most. Lload (9.9 nH) resonates with the MIM CT, which returns to vdd so that the tank closes inside the cell, and RISO (10 ohm) isolates the tank from rf_out. RGS (8 ohm) between the DC block and the gates keeps the input's real part positive up to 10 GHz. Ls (3.275 nH) returns through gnd_rf, whose own 0.5 nH down-bond the match counts, and a 152 pF MOS decoupling sits between vdd and vss. The contour method sizes Ls, Lg (14.58 nH), RL (343 ohm, three res_high_po units beside a string of two) and CT around M1 with esd_rf's 100 fF and the drawn gate wiring (doc/design_notes.rst). lna_core, esd_rf, bias_mirror and env_detector are drawn in Magic with the kit's own device generators (doc/figures/*_layout.png, from `make layout-figures`).

The gain of every row is rf_out's voltage over the source's EMF at 1575.42 MHz, with the 50 ohm source, the board's Lg (Q 30) and the 200 fF pad at the input and rf_out loaded by the mixer's 150 fF and the detector alone. It is not the S21 of the Touchstone files that `make touchstone` writes (the bare macro between two 50 ohm ports), and each file's header says so.

## Results

From the run of `signoff run` on every configuration that CI made in a clean clone on commit 373a18d (2026-12-23, its spec/table.md and report.json). Every configuration ended SIGNOFF PASS: the models configuration signoff/gps_l1_lna.toml with every row met and its four planted faults caught, and the analog configurations of the four drawn cells. lna_core, esd_rf, bias_mirror and env_detector were simulated from their extracted layouts (capacitance only), cgm_bias, test_mux and mode_logic from their schematics. signoff's own table words every transistor row "met on the schematic", but its notes list only those three cells as schematic. Each row is the worst over the corners tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, passives high) and ff_hot (ff, 1.98 V, 85 C, passives low), and over both ends of temperature, and of supply where the row asks. The rows marked "package" are the project's own and repeat the bench behind 1 nH (Q 20) of bond wire on vdd and on vss, with the source and tester on the board's ground and rf_out read against the chip's vss. doc/datasheet.rst gives min, typical and max for each row, with its figures.

| Row | Limit | Worst | Where | Range | Source | Status |
|---|---|---|---|---|---|---|
| Gain at 1575.42 MHz | at least 14 dB | 15.17 dB | ff_hot, -20 C, 1.62 V | 15.17 to 15.97 dB | extracted | met |
| Gain, package (project row) | at least 14 dB | 15.05 dB | ff_hot, -20 C, 1.62 V | 15.05 to 15.90 dB | extracted | met |
| Gain, 20-sample mismatch run at every corner | at least 14 dB | 14.99 dB | ff_hot, -20 C, 1.62 V, sample 15 | 14.99 to 16.13 dB | extracted | met |
| Gain spread (goal) | at most 3 dB | 1.14 dB | | | extracted | met |
| Highest gain (stretch) | at most 17 dB | 16.13 dB | tt, 85 C, 1.98 V, sample 1 | | extracted | met |
| Noise figure | at most 5 dB | 2.54 dB | ss_cold, 85 C | 1.51 to 2.54 dB | extracted | met |
| Noise figure, package (project row) | at most 5 dB | 2.56 dB | ss_cold, 85 C | 1.54 to 2.56 dB | extracted | met |
| Noise figure, typical (stretch) | at most 4 dB | 1.95 dB | tt | | extracted | met |
| S11, 1555 to 1595 MHz, rf_out into its load | at most -8 dB | -12.8 dB | ff_hot, -20 C | -13.7 to -12.8 dB | extracted | met |
| S11, package (project row) | at most -8 dB | -8.5 dB | ff_hot, -20 C | -9.3 to -8.5 dB | extracted | met |
| Stability factor mu, 0.1 to 10 GHz | at least 1 | 1.27 | ff_hot, -20 C | 1.27 to 1.34 | extracted | met |
| mu, package (project row) | at least 1 | 1.14 | ff_hot, -20 C | 1.14 to 1.33 | extracted | met in the run, but its dip near 0.28 GHz, at the supply's resonance with the bond wires, is within the simulator's numerical error of 1, so the package shows no stability margin there |
| vdd ripple over the EMF at 1575.42 MHz, package (project row) | at most -30 dB | -36.7 dB | ff_hot, 85 C, 1.98 V | -37.8 to -36.7 dB | extracted | met |
| Supply power, 1.8 V and 27 C | at most 10 mW | 5.27 mW | tt | | extracted | met |
| Test pin rise, -25 dBm tone, 300 ns | at least 15 mV | 77.4 mV | ff_hot | 77.4 to 87.3 mV | extracted | met |
| Bias settling after a 10 us ramp | at most 20 us | 8.71 us | ss_cold | 7.85 to 8.71 us | extracted | met |
| M1's peak current over its final value, 100 ns and 10 us ramps (project row) | at most 2 | 1.51 | ss_cold, 10 us | 1.00 to 1.51 | extracted | met |
| Whole circuit, transient gain, typical | at least 14 dB | 15.75 dB | tt | | extracted | met |
| Whole circuit, transient gain, every corner | at least 14 dB | 15.55 dB | ss_cold | 15.55 to 15.75 dB | extracted | met |
| M1's peak gate-source voltage, 2 kV HBM into rf_in, unpowered (project row, an estimate) | at most 6 V | 4.89 V | ss_cold | 4.48 to 4.89 V | extracted | met |
| Model gain against the transistors | at most 1 dB | 0.20 dB | ss_cold | 0.12 to 0.20 dB | model against extracted | met |
| IIP3 (stretch) | at least -12 dBm | -3.0 dBm | ss_cold | -3.0 to 1.1 dBm | model | met |
| Model's own gain (project row) | at least 14 dB | 15.41 dB | ss_cold | 15.41 to 15.63 dB | model | met |
| Model's own noise figure (project row) | at most 5 dB | 2.06 dB | ff_hot | 1.85 to 2.06 dB | model | met |
| Logic bench failures, RTL and gates | 0 | 0 | | | RTL and gate-level, Icarus | met |
| Unknown outputs after reset | 0 | 0 | | | gate-level, Icarus | met |
| Routing violations of the stock flow | 0 | 0 | | | routed layout | met |
| Worst setup slack, slow Liberty (ss, 1.60 V, -40 C), 5% derate | at least 0 ns | 5.25 ns | | | routed layout | met |
| Worst setup slack, fast Liberty (ff, 1.95 V, -40 C), 5% derate | at least 0 ns | 5.78 ns | | | routed layout | met |
| M1 current, mismatch sigma over mean (project row) | at most 5% | 3.5% | ss_cold | 2.6 to 3.5% | extracted | met |
| Test copy, mismatch sigma over mean (project row) | at most 5% | 3.5% | ss_cold | 2.5 to 3.5% | extracted | met |
| vcas window (project row) | 1.10 to 1.45 V | 1.167 V | ff_hot, -20 C, 1.62 V | 1.167 to 1.318 V | extracted | met |

The package changes little: the worst gain falls from 15.17 to 15.05 dB, the worst NF rises from 2.54 to 2.56 dB, and the worst S11 moves from -12.8 to -8.5 dB, because the pad's capacitance and the ESD devices return through the vss bond wire. The package's mu has the thinnest margin of the table, none that the simulation resolves: near 0.28 GHz |S11| is about 0.99, mu rests on S11's fourth decimal, and ngspice's linear solvers disagree there by more than the 0.14 above 1 (doc/design_notes.rst). The supply power (5.27 mW) is a DC figure and the package leaves it alone.

The five planted faults are each caught in that run: the start-up injector disconnected (startup row, 30 us at tt), a metal2 slab shorting RGS in the lna_core layout (mu row, -1.39), Lload entered as 99 nH (the model's own gain, 7.8 dB at ss_cold), en_det_b decoded without test_mode (logic bench, 96 failures), and esd_rf's diode to vdd drawn as a second device to vss (LVS of esd_rf's configuration). The four drawn blocks each end SIGNOFF PASS in their own configuration (DRC in the kit's KLayout deck and Magic's full rules, LVS, extraction and rows on the block alone).

signoff/pending, which CI prints, holds three items of the project's own, with no signoff row under them. The single-balanced mixer that the specification puts after the LNA is not built yet. The esd_gate row leaves out the contacts' resistance, which no model carries, and counted by hand it takes M1's gate to about 8.3 V at tt in a positive zap, above the row's 6 V, so the antenna pin is not yet shown to survive 2 kV. And the gain and NF with wire and contact resistance miss their aims against capacitance only (below).

The Verilog-A model (model/gps_l1_lna.va) is fitted at each corner from separate block runs on the extracted transistors and run beside them by the model bench. Its own noise figure equals the transistors' by construction, since its noise source is taken from their input-referred noise, so the model's NF row checks the fit, not the circuit. `make model-sweeps` in the same clone gave the model's input 1 dB compression point as -11.2 dBm at tt (-12.6 dBm at ss_cold, -8.5 dBm at ff_hot). The two-tone run on the transistors (`make model-two-tone`) has not been repeated on this design; on the one before the ESD devices and the redrawn core it read -2.7 dBm at tt against -2.5 dBm from the model.

Capacitance-only extraction sees neither wire nor contact resistance. `make rc-check` extracts lna_core and esd_rf with Magic's wire resistance and runs the gain and noise benches on them: run by hand on the circuits of commit 373a18d, the gain was 0.45 dB lower and the NF 0.27 dB higher at tt (15.33 dB and 2.23 dB), and 0.43 dB and 0.25 dB at ff_hot, -20 C, 1.62 V, where the gain of 14.74 dB still meets its row. That misses the aims of 0.3 and 0.2 dB, and signoff/pending says so. The wiring costs about 0.02 dB of it, the rest is in the devices' own heads and contacts. The gate path from RGS's gate end to M1's 151 gates reads 4.75 ohm in that netlist (one head of RGS, the strap and the fingers' contacts), in place of the 0.86 ohm that was estimated for the fingers alone.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, one domain |
| gnd_rf | ground | return of Ls, on its own bond wire (0.5 nH, counted in the match) |
| rf_in | input | RF input at the pad, after the off-chip Lg (14.58 nH, Q 30), with ESD devices to vdd and vss |
| rf_out | output | to the mixer input (150 fF) |
| test_mode | input | 1 connects test_pin, 0 leaves it open |
| test_sel | input | 0 selects the detector output, 1 the bias current copy (11.6 uA at tt) |
| test_pin | analog | DC test pin, 10 pF on the tester side |

## Getting started

The project needs `signoff` (the sign-off command), installed on the machine with ngspice 45, xschem, Magic, Netgen, KLayout, Yosys with read_slang, OpenVAF, Icarus Verilog, the stock OpenROAD flow under $FLOW_HOME and the sky130A PDK under $PDK_ROOT, which must both be set. Python packages (numpy, scipy, scikit-rf, matplotlib, pytest) are installed by make into build/venv.

```
make test      # builds the netlists, the logic, the layouts and the Python package, then runs the tests
make signoff   # builds, then signoff run on every configuration in signoff/
```

Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending. CI (.ci/run) installs the system packages, runs both commands and prints signoff/pending. Its wall time in a clean clone with an empty HOME on this 8-core machine was 852 s on commit 373a18d: the tests took 26 s, the models configuration's rows 606 s and its four faults 161 s, with the four drawn cells extracted. A second run on 772035b took 816 s and gave the same spec/table.md.

While working on one bench, `make sim BENCH=gain CORNER=tt` runs that bench alone in the project's environment (`SIMFLAGS=--schematic` and `CONFIG=signoff/lna_core.toml` are optional), and `make rerun RUN=build/signoff/gps_l1_lna.sim.gain/spec/gain/tt_temp_-20_vdd_1.62` runs one of its run folders again by plain ngspice with the project's .spiceinit (the settings signoff uses, ngbehavior=hsa and one thread) and prints both sets of figures. Every make target and script that runs ngspice itself reads that .spiceinit.

By-hand targets, never run in CI:

| Target | Does | Rewrites |
|---|---|---|
| `make contour-check` | the contour method's point at M1's 151 fingers and 2.3 mA, and the same point simulated in ngspice | nothing tracked |
| `make contour-figure` | redraws the contour plot from the script's equations | doc/figures/contour.png |
| `make rc-check` | lna_core and esd_rf with wire resistance: each RF path's resistance, gain and NF beside capacitance only (10 to 30 minutes) | nothing tracked |
| `make crossings` | each block's shortest benches at the crossings of the specification's ranges | doc/crossings.rst |
| `make model-sweeps` | fits the model at each corner and sweeps its compression and two tones (single tones to -8 dBm, two tones to -12 dBm a tone) | nothing tracked |
| `make model-two-tone` | two tones on the extracted transistors at tt beside the model, at -25 and -20 dBm a tone (about 10 minutes) | nothing tracked |
| `make datasheet` | the datasheet's figures and table from a whole sign-off run, the model's sweeps (run `make model-sweeps` first) and a detector sweep | doc/datasheet_table.rst, doc/figures/*.png |
| `make touchstone` | the macro's two-port at each corner into build/touchstone | nothing tracked |
| `make layout-figures` | the pictures of the drawn cells | doc/figures/*_layout.png |
| `make flow`, `make logic-bench`, `make logic-reset` | the logic's flow and benches as signoff runs them | nothing tracked |

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem | leaf cells: lna_core, esd_rf, cgm_bias, bias_mirror, env_detector, test_mux |
| layout | Magic scripts of the drawn cells (lna_core, esd_rf, bias_mirror, env_detector) and the KLayout picture script |
| spice | the top level gps_l1_lna and the lumped inductor model |
| rtl, logic | mode_logic in SystemVerilog, its Yosys script, the SPICE writer, its Icarus benches (logic/tb) and its stock-flow configuration and script (logic/flow) |
| model | the Verilog-A model of the RF path, compiled by OpenVAF |
| benches | ngspice testbenches, one a row group, the block benches of the drawn cells, and the board and package fixture |
| src/gpslna | measurements that the benches' post scripts run, and the model's fitting bench and sweeps (src/gpslna/model) |
| design | contour-method sizing script, its characterisation and check decks, the wire-resistance check and the crossings configuration |
| signoff | the models configuration of the macro, the locked limits, one analog configuration a drawn cell, and the pending list |
| tests | measurement and script tests, planted faults (tests/faults) and test inputs (tests/cases) |
| doc | datasheet with its generator, design notes, review table, crossings and figures |

The project is licensed under the Apache License 2.0 (LICENSE).
