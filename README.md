# Loch-Heron: GPS L1 LNA hard macro on SKY130

Loch-Heron is a low-noise amplifier for the GPS L1 carrier (1575.42 MHz) on sky130A, for the receiver of a wearable tracker. It is a cascode common-source LNA of nfet_01v8 with inductive source degeneration, biased by a constant-gm beta multiplier with its own start-up circuit. An envelope detector and a transmission-gate mux let a production tester screen the part from one DC pin.

```
 off-chip            gps_l1_lna
 50 ohm source --Lg (Q 30)--> rf_in --+-- lna_core ---------------+--> rf_out (mixer, 150 fF)
                          pad 200 fF  |   CB, RB, M1, M2, RL      |
                                      |      |  src      | out    +--> env_detector --> det_out --+
                                      |    Ls (Q 8)   Lload (Q 8) to vdd                          |
 cgm_bias (beta multiplier, start-up) --> bias_mirror --> vgate (lna_core), vgb, nsink (detector) |
                                                      --> icopy -------------------------------+  |
 test_mode, test_sel --> mode_logic --> enables --> test_mux (two transmission gates) <--------+--+
                                                        +--> test_pin (tester, 10 pF)
```

## Results

Schematic figures (no block is drawn yet), from the CI run of `signoff run signoff/gps_l1_lna.toml` on 2026-12-22, which ended SIGNOFF OPEN. Each row is the worst over the corners tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, passives high) and ff_hot (ff, 1.98 V, 85 C, passives low), and over -20 and 85 C at each corner where the row asks for both ends.

| Row | Limit | Worst | Where | Range | Status |
|---|---|---|---|---|---|
| Gain at 1575.42 MHz | at least 14 dB | 15.19 dB | ss_cold, -20 C | 15.19 to 15.69 dB | met |
| Gain, 20-sample mismatch run | at least 14 dB | 15.10 dB | tt, sample 14 | 15.10 to 16.16 dB | met |
| Gain spread (goal) | at most 3 dB | 1.05 dB | | | met |
| Noise figure | at most 5 dB | 1.61 dB | ss_cold, 85 C | 0.89 to 1.61 dB | met |
| Noise figure, typical (stretch) | at most 4 dB | 1.19 dB | tt | | met |
| S11, 1555 to 1595 MHz | at most -8 dB | -11.1 dB | ss_cold, -20 C | -12.2 to -11.1 dB | met |
| Stability factor mu, 0.1 to 10 GHz | at least 1 | 1.46 | ss_cold, 85 C | 1.46 to 1.57 | met |
| Supply power, 1.8 V and 27 C | at most 10 mW | 7.91 mW | tt | | met |
| Test pin rise, -25 dBm tone, 300 ns | at least 15 mV | 62.7 mV | ff_hot | 62.7 to 70.6 mV | met |
| Bias settling after a 10 us ramp | at most 20 us | 10.0 us | ss_cold | | met |
| Whole circuit, transient gain, typical | at least 14 dB | 15.53 dB | tt | | met |
| Whole circuit, transient gain, every corner | at least 14 dB | 15.17 dB | ss_cold | 15.17 to 15.53 dB | met |
| Model gain error, IIP3 (stretch) | | | | | not built |
| Logic bench, reset test, flow and slack | | | | | not built |

The rows still open are listed with their reasons in signoff/pending, which CI prints. The noise figure leaves out the gate resistance of M1, which the kit's model does not carry. The schematic holds an estimate of 0.2 ohm (256 fingers of 2 um contacted at both ends), which adds under 0.05 dB.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, one domain |
| rf_in | input | RF input at the pad, after the off-chip Lg (12.5 nH) |
| rf_out | output | to the mixer input (150 fF) |
| test_mode | input | 1 connects test_pin, 0 leaves it open |
| test_sel | input | 0 selects the detector output, 1 the bias current copy (13.7 uA at tt) |
| test_pin | analog | DC test pin, 10 pF on the tester side |

## Getting started

The project needs `signoff` (the sign-off command, installed on the machine with ngspice 45, xschem, Yosys with read_slang and the sky130A PDK under $PDK_ROOT). Python packages (numpy, scipy, scikit-rf, matplotlib, pytest) are installed by make into build/venv.

```
make test      # builds the netlists, the logic and the Python package, then runs the tests
make signoff   # builds, then signoff run signoff/gps_l1_lna.toml
```

Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending. CI (.ci/run) installs the system packages, runs both commands and prints signoff/pending. Its wall time in a clean clone on this 8-core machine was 67 s and 77 s in two runs, of which the tests took 10 to 12 s and the sign-off simulations about 28 s.

While working on one bench, `signoff sim signoff/gps_l1_lna.toml BENCH --corner tt` runs that bench alone. `make contour-check` prints the contour method's design point and the same point simulated in ngspice.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem | leaf cells: lna_core, cgm_bias, bias_mirror, env_detector, test_mux |
| spice | the top level gps_l1_lna and the lumped inductor model |
| rtl, logic | mode_logic in SystemVerilog, its Yosys script and the SPICE writer |
| benches | ngspice testbenches, one a row group, and the board fixture |
| src/gpslna | measurements that the benches' post scripts run |
| design | contour-method sizing script and its characterisation deck |
| doc | design notes, review table and figures |
