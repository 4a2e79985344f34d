Design notes
============

The LNA is a cascode of nfet_01v8 (M1 512 um in 256 fingers of 2 um, M2 384 um) with Ls 1.2 nH and Lload 27 nH as lumped models of Q 8, and an off-chip Lg of 12.5 nH with Q 30. M1 runs at 4.2 mA at tt. Its gate is biased from a five-finger replica fed by twelve PMOS units of the constant-gm reference, through a 21 kohm and 0.82 pF filter and the 42 kohm RB of lna_core. RL is ten res_high_po units of W 1.41 L 4 um in parallel (120 ohm), the same unit of which RB1 of the beta multiplier is built in series, so the gain follows RL/RB1 rather than the sheet resistance. Every figure below is from the schematic.

Sizing and the contour method
-----------------------------

design/contour.py writes the power-constrained noise-optimisation contour method (CMOS radio-frequency integrated circuit design, sections 8.4.5 and 8.5.6 to 8.5.8) with parameters from a one-finger characterisation deck, design/characterise.sp. With Cp,fixed of 260 fF (the 200 fF pad and an estimated 60 fF of gate-node capacitance) it picks the least current that meets the NF, gain and IIP3 goals with Lg at most 20 nH: M1 242 um at 1.45 mA, Ls 4.58 nH, Lg 19.94 nH and RL of 6 units. doc/figures/contour.png is drawn by the same script from the characterisation, not from a circuit simulation.

`make contour-check` simulates that point in ngspice at tt (design/contour_check.sp, gate biased by a one-finger replica from an ideal current source). The run on 2026-12-22 gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - contour.py
     - ngspice, schematic
   * - Drain current
     - 1.45 mA
     - 1.44 mA
   * - Gain from the EMF
     - 15.68 dB
     - 13.87 dB
   * - Noise figure
     - 1.83 dB
     - 1.71 dB
   * - Worst S11, 1555 to 1595 MHz
     - match centred at 50 ohm
     - -16.9 dB

The noise figure agrees within 0.12 dB, but the gain is 1.8 dB short and falls below the 14 dB limit even at tt. The script also puts RS,max at 51 ohm, so it finds widths above about 350 um impossible to match, while ngspice matches 512 um to -11.1 dB or better at every corner. Both point to the script's device capacitances (taken from one finger, with its junction areas) being larger than those of the wide device. We therefore keep the contour point as the lower bound and built the architecture's width (540 um from W = 1/(3 omega L Cox RS), rounded to 256 fingers) at 4.2 mA, which leaves 1.1 dB of gain margin at the worst corner and the mismatch run for 7.9 mW. The capacitance difference is not resolved yet.

Other notes on the script: equation 8-169 with alpha above 1 inflates the Miller factor of Cgd, so the cascode's source conductance is used instead. The Theta fit needs VT as a free parameter. ngspice's reported cgs and cgd leave out the overlap capacitance, so the characterisation takes capacitances from AC currents.

Failures met
------------

LNA core
~~~~~~~~

- **M1 of 768 um resonated at 1.3 GHz with 9 to 13 dB of gain** (scratch AC bench, ideal gate bias). The model's Cgs (0.35 pF) is smaller than estimated, so omega_T Ls was far above the needed real part, and the pad took most of the gate current. With a 245 fF pad node the transconductance seen from the source is roughly gm / (100 omega (Cgs + Cp)), so a narrower M1 gives more gain for each mA. Fixed by 512 um with Ls 1.2 nH.
- **Gain of 17.0 to 17.7 dB with RL of 8 units** (gain bench with the real bias, every corner and the mismatch run). The gain_high stretch ceiling of 17 dB was missed at tt 85 C and in 14 of 20 mismatch samples. RL was raised to 10 units (120 ohm), which gives 15.1 to 16.2 dB.
- **Gate voltage of 0.73 V gave 2.9 mA, not 4.2 mA**, once Ls carried its lumped loss. The replica bias removes the need for an absolute gate voltage, and 4.2 mA needs 0.759 V at tt.

Bias
~~~~

- **The plain beta multiplier was not constant-gm at L 0.15 um.** DIBL moved gm RB1 from 0.75 to 1.15 over the corners. Cascodes of the same unit now hold the reference pair at equal VDS, and gm RB1 stays within 0.98 to 1.09.
- **A separate cascode bias branch had no headroom at 1.62 V.** The cascode gate is now taken from an 8-unit res_high_po string in the reference's own branch.
- **Start-up fired late when the inverter sensed nbias.** It now senses ncas, and a 5x5 um MIM kick capacitor to vdd turns the injector on during a fast ramp.
- **The first injector was too strong** to let go of the loop once it held. It was narrowed to W 0.42 L 1.
- **Five PMOS units into a two-finger replica gave 4.38 mA in M1.** Whole units are too coarse for two fingers, which need 4.8 units. Twelve units now feed a five-finger replica (1:51.2).
- **The vgb and nsink PMOS sized by width ratio alone gave 3.84 and 2.71 uA.** Their drain voltages differ from the reference diode's, and channel-length modulation is strong at L 1. The widths were trimmed in simulation to 4.9 and 2.65 um.
- **M1 runs low at ss_cold** (2.87 mA against 3.26 mA scaled from tt), because its VDS (0.71 V) is below the replica's (0.80 V). The gain still holds 15.2 dB there. This is not mended yet.

Detector and test path
~~~~~~~~~~~~~~~~~~~~~~

- **A replica stack for the follower's gate bias reached 1.77 to 1.90 V**, above the ss_cold supply. One long-channel diode (W 0.42 L 4) replaced it.
- **nfet_01v8 of W 4 nf 2 L 1 aborted ngspice** with "Dsub is negative" (model bin 21). The sink uses W 1 L 2 devices instead.
- **A 20 uA sink rectified less (66 mV) than 10 uA (76 mV)**, because the follower then sits further above threshold. The sink is 10 uA.

Logic
~~~~~

- **ABC picked lpflow_isobufsrc_1 and and2_0** when mapping for least area. The synthesis script excludes the low-power isolation cells and the 0 and 1 sizes, so each enable is driven by a strength-2 gate.

Testbenches
~~~~~~~~~~~

- **The sparam bench's operating point failed to converge** and fell back to a transient operating point, because the DC-blocked input left rf_in with no DC path. A 10 Mohm return at the board side of Lg fixed it. The other benches get that path from the 50 ohm source.
- **wrs2p wrote no file** and printed "No Rbase vector given". It needs `let Rbase = 50` in the S-parameter plot.
- **A scalar index on vdb(rf_out) failed** in an echo. The gain is taken as db(v(rf_out)) of a one-point sweep.
