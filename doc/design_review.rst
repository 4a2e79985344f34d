Design review
=============

The architecture was reviewed before any design work by reviewers who had only the specification and the plan. Each finding below came with a worked failing case, and the plan was changed as the fix column says. R11 onward come from the review of the first landing, below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Match centred with gm Ls/Cgs = 50 ohm at the gate. The 200 fF pad and the gate-node wiring pull the real part to 20 to 26 ohm at the pad, and S11 to -7.8 to -6.8 dB.
     - high
     - contour.py puts Cp,fixed (pad plus estimated gate-node capacitance) into the match equations and centres the real part at the pad.
     - sparam bench, s11 row at every corner and both ends of temperature (worst -11.7 dB, extracted); tests/test_contour.py with and without the pad (test_match_without_pad_is_centred_at_the_gate, test_match_with_pad_is_centred_at_the_pad)
   * - R2
     - The gain relation ignores the pad, so an RL sized from it gives 13.8 dB at tt, and a tank Q of 3 would give about 37 dB.
     - high
     - RL from RS,eq and the voltage gain by equation 8-193, with a loaded output Q below 0.5.
     - gain bench, gain rows; contour.py prints its predicted gain, and `make contour-check` prints the simulated one beside it (design notes)
   * - R3
     - RL as one short res_high_po has a 59 ohm head with no temperature coefficient that does not track RB1.
     - medium
     - RL and RB1 are built of the same res_high_po unit, W 1.41 L 4 um (now four in parallel and one).
     - gain and gain_high rows at both ends of temperature and supply; the spread goal (1.55 dB)
   * - R4
     - ngspice gives an instance temp to a resistor's noise as temp plus tnom, so a source at 16.85 C is noisy at 317 K and a true NF of 5.0 dB reads 4.74 dB.
     - high
     - The source resistor is noiseless (noisy=0) and F = 1 + inoise^2 / (4 k 290 K 50 ohm) from the same .noise run.
     - noise bench; tests/test_measure_ngspice.py runs a matched 3 dB T-pad at 27 and 85 C through the same measurement (3.086 and 3.493 dB against 3.086 and 3.493 dB exact)
   * - R5
     - S-parameter ports load DC, so port 2 pulls rf_out to 0.94 V at ss_cold, M2 enters triode and mu passes falsely.
     - high
     - Port 2 is DC-blocked by a 10 nF bench capacitor, and the sparam run prints the LNA drain current. Port 1 was blocked too until the ESD devices came in (R33); it is now DC-coupled, as the source is.
     - sparam bench, mu row; its i_lna_ma equals the noise run's at each corner and temperature (2.051 and 2.051 mA at tt, -20 C)
   * - R6
     - Capacitance-only extraction and rgatemod = 0 leave no gate resistance in any judged netlist. Fingers of 10 um contacted at one end would add 1.5 dB that no run sees.
     - medium
     - Fingers of 2 um contacted at both ends, under 0.9 ohm with the poly contacts. The drawn lna_core carries no estimate resistor, which LVS refuses, so the README states the estimate beside the NF.
     - layout/lna_core.tcl (151 fingers with gate contacts at both ends, LVS match in signoff/lna_core.toml); README note
   * - R7
     - The startup bench read only the bias copy, while M1's gate settles through RB (Cblock + Cgs), and the 10 pF pin gave the copy no DC path.
     - medium
     - RB is 42 kohm, so RB (CB + Cgs) is 0.14 us. The bench reads the LNA branch current (through Ls) and the copy into a tester voltage source.
     - startup bench at every corner: both currents settle by 8.8 us, each inside its expected band
   * - R8
     - A top bench with a -40 dBm tone through a 22 us power-up needs about a million steps.
     - high
     - The tone starts at 25 us and the gain is read over the last 200 ns. The tone is one sampled period repeated, so the steps stay coarse before it.
     - top bench, 25 s for the three corners in CI
   * - R9
     - Extracted netlists keep one device a finger, so schematic run times are two to six times short of the extracted ones.
     - high
     - Faults aim at short benches and the analog configurations are judged on short benches.
     - CI wall time in the README (353 s and 377 s in two clean-clone runs, with the three drawn cells extracted); the planted faults aim at the startup and sparam benches
   * - R10
     - The decoder has no register, so with no clock OpenSTA times no path and the slack rows are empty or infinite.
     - medium
     - A virtual clock with input and output delays on every port, and a flow script that fails when no path is constrained.
     - flow bench (logic/flow/run.py) with the slack_slow and slack_fast rows: 10 ns virtual clock, 2 ns of input and output delay on every port, 5% derate; it fails when an input or output has no constrained path or a slack is not finite

Review of the first landing
---------------------------

The first whole circuit was simulated and read again against the plan, and the plan was changed with the fixes below. Findings R18 to R21 come from the review of that change, R22 from the kit's inductor library.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R11
     - The cascode gate was tied to vdd, so M1's VDS followed the supply while its diode replica sat at VGS, and the LNA current moved by 20 to 28% between 1.62 and 1.98 V. Fast, cold and 1.62 V gave 13.93 dB in the mismatch run, and the spread read 3.05 dB.
     - high
     - vcas comes from the reference (bias_mirror: a diode copy of M2 at its current density over a res_high_po drop, fed from pbias). The replica has a cascode of its own at vcas, so its VDS equals M1's. M1's current now moves by 4% (2.23 to 2.32 mA at 27 C) over the supply range at tt.
     - locked gain rows at both supply ends and temperature ends, mismatch at every corner, and the spread goal (gain 14.70 to 15.73 dB, mismatch run 14.42 to 15.98 dB, spread 1.55 dB, on the extracted cells); vcas_window row
   * - R12
     - The LNA current's mismatch sigma was 11%, 8.3% of it from the beta multiplier's pair (MREF 5.25 x 0.15 um against about 50 mV across RB1).
     - high
     - The pair runs at K = 8 with MREF of 42 um in 2 um fingers, eight times the area, and about 85 mV across RB1. The replica is 48 um (24 fingers of M1's) fed by 36 double PMOS units, in common centroid with its cascode and feed in the drawn bias_mirror.
     - lna_current_spread and copy_current_spread rows (sigma over mean at most 5% over the 20-sample run at each corner: 3.2 to 4.4% for M1's current and 2.1 to 3.0% for the copy, on the extracted cells)
   * - R13
     - The start-up figure was the ramp's end at every corner, and with the injector disabled the LNA column still read settled at 10.6 us. The tester's 10 pF took 0.9 uA of the copy reading during the ramp.
     - high
     - Each current counts as settled only inside a stated expected band (in the startup bench entry of signoff/gps_l1_lna.toml). A current outside its band reads the record's end (30 us). M1's current is read at the Ls probe, and the copy where it leaves the macro, before the tester's 10 pF.
     - startup row; tests/test_measure_startup.py (dead and stuck records fail); planted fault injector_disconnected, caught by the startup row
   * - R14
     - The contour script's point simulated 13.87 dB against 15.68 dB predicted. Its gain model lacked Lg's loss, the DC block and the cascode gate, and its formula and nodal model differed by 0.53 dB.
     - medium
     - The gain model carries those terms and Csb, gds and Cdb of M1, and the formula agrees with the nodal model within 0.01 dB. The product is built at the script's pick.
     - ``make contour-check`` (script 16.26 dB and 2.14 dB, ngspice 16.06 dB and 1.92 dB at its point); tests/test_contour.py
   * - R15
     - Against the textbook's worked example the script's NF ran 13 to 16% low, and its Q-limited least-current points were far off.
     - medium
     - kappa, the cascode width and the default width follow the example. The remaining differences stay as listed misses with their causes.
     - tests/test_contour_textbook.py (the worked example of section 8.5.8, ten listed misses)
   * - R16
     - The cascode gate's 1.8 pF was 56 ohm at 1575.42 MHz and cost 0.23 dB.
     - medium
     - Four 30 x 30 um MIMs, 7.2 pF, 14 ohm.
     - gain rows
   * - R17
     - The gate-resistance estimate left out the poly contacts; two design decks named the kit by absolute path; contour.png had no make target.
     - low
     - The estimate counts one contact at each end of each finger (0.86 ohm for 151 fingers). The decks and the Makefile take the kit from PDK_ROOT only. ``make contour-figure`` redraws the figure.
     - README note beside the NF; clean-clone CI
   * - R18
     - Near 3 mA, RL of 115 ohm could not reach the gain at fast, cold and 1.62 V.
     - high
     - RL is sized by the script's nodal model at the chosen current: four units in parallel, 300 ohm, with Lload's loss.
     - gain rows
   * - R19
     - vcas must sit between about 1.1 and 1.45 V, track VGS2, and rise with pbias at start-up, since a lagging vcas drives M1 fully on.
     - medium
     - vcas is a diode copy of M2 over a 17 kohm drop fed by four PMOS units from pbias, so it rises with pbias and keeps at least 0.3 V on its feed at 1.62 V.
     - vcas_window row at both supply and temperature ends (1.167 to 1.318 V; in doc/crossings.rst the 100 ns and 1 ms ramps settle by 1.3 us and 874 us); startup bench; crossings with 100 ns and 1 ms ramps
   * - R20
     - Lload carries only 75 to 80% of M1's current, so a band read there is wrong by a corner-dependent share.
     - medium
     - M1's current is read at the Ls probe.
     - startup and bias benches
   * - R21
     - A gain centred at 16 dB with plus or minus 1.2 dB breaks the 17 dB stretch row.
     - low
     - The gain is centred near 15.5 dB.
     - gain_high and gain_mismatch_high stretch rows (15.98 dB at most)
   * - R22
     - Lload of 27 nH is 2.7 times the largest spiral in the kit's library.
     - medium
     - Lload is 9.9 nH, tuned by a 17.7 x 17.7 um MIM in lna_core.
     - gain rows at every corner

The second round also found an IIP3 of -0.8 dBm at tt from a transistor two-tone and judged it sound. On the extracted cells of the design before the ESD devices and the redrawn core, ``make model-two-tone`` read -2.7 dBm (1575 and 1580 MHz at -25 and -20 dBm a tone, reltol 1e-6), 9 dB above the -12 dBm stretch row, and the Verilog-A model, which the iip3 row reads, gave -2.5 dBm there.

Review of the drawn core, and of the plan for silicon integration
-----------------------------------------------------------------

The drawn core was then read as a design review and simulated with what the benches had left out: the wire resistance of the layout, a package, ESD devices and fast supply ramps. R23 to R27 come from the drawn core, R28 to R32 from the plan's mixer and power-down, R33 to R35 from running the README as a new user. R28 and R30 to R32 concern the mixer and power-down, which are not built yet; the mixer stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R23
     - Magic's wire-resistance extraction of the first drawn lna_core put 33 ohm between CT's and the cascode decoupling's bottom plates and the one small vss pin (through the 0.23 um metal1 of the guard rings) and 18.8 ohm between RGS and M1's 151 gates along a bar fed from one end. Simulated on that netlist the gain was 11.01 dB at tt (15.38 dB capacitance only) and NF 3.31 dB (2.08 dB).
     - high
     - lna_core was redrawn: CT, CC, RL's vdd end and the decoupling return on straps of 5 um or more to several vdd and vss pins, M1's gate is fed by a strap over both gate bars with vias along them, and tank, src and rf_in are wide. CT returns to vdd (R29).
     - ``make rc-check`` (by hand: lna_core and esd_rf extracted with wire resistance, gain and noise benches at tt and at ff_hot, -20 C, 1.62 V against the capacitance-only figures: 0.45 and 0.43 dB of gain and 0.27 and 0.25 dB of NF, so the aims of 0.3 and 0.2 dB are missed and stand in signoff/pending, while the resistive gain of 14.74 dB at ff_hot, -20 C, 1.62 V still meets its row); the return-resistance table in doc/design_notes.rst (returns 0.04 ohm)
   * - R24
     - With 1 nH on vdd and on vss, shared by the input loop and the output, mu fell to 0.876 at 3.16 GHz (ff, -20 C).
     - high
     - Ls returns to its own pin gnd_rf, whose 0.5 nH down-bond every bench models and the contour script counts in series with Ls (the built Ls is 3.16 nH). A 152 pF MOS decoupling sits between vdd and vss in lna_core.
     - package_mu row (benches/package_sparam.sp with the package fixture of benches/fixture.spice) at every corner and both ends of temperature: 1.14 at least in the run, extracted, but the dip near 0.28 GHz (the supply's resonance with the bond wires) is within the simulator's numerical error of 1, so no margin is shown there
   * - R25
     - rf_in had no protection, so an HBM zap landed across CB and M1's gate oxide. Diodes of about 110 fF with the old Lg took S11 to -4.68 dB at ss, -20 C.
     - high
     - esd_rf, drawn: a kit diode from rf_in to vdd and a grounded-gate nfet_01v8 to vss (the kit's N+/pwell diode model stops ngspice's transients once forward-biased), about 100 fF with its wiring, in the contour script's Cp,fixed, with Lg re-tuned by the script to 14.58 nH.
     - s11, nf and gain rows with esd_rf in the extracted netlist; signoff/esd_rf.toml (DRC, LVS, its capacitance and conduction rows and the planted fault); the esd_gate row (an estimate, at most 6 V; the contacts' share is in signoff/pending)
   * - R26
     - In a 100 ns supply ramp M1 peaked at 11.0 mA at ff_hot (3.4 times its final current) and at 4.1 times at ss_cold, because the replica's PMOS feed rises before vcas.
     - medium
     - MCL, a diode across the replica's cascode in bias_mirror, hands the feed to the replica while vcas is low, so vrep starts near its final value.
     - startup_peak row (M1's peak over its final value at most 2, 100 ns and 10 us ramps, every corner: 1.00 to 1.51 on the extracted cells); tests/test_measure_startup.py
   * - R27
     - A deck run by hand without ngbehavior=hsa read the ss_cold current 10% high (1.93 against 1.75 mA).
     - medium
     - One .spiceinit at the project's root (hsa, one thread), copied into every folder where a make target or a script runs ngspice.
     - ``make rerun`` runs a signoff run folder again by plain ngspice with that .spiceinit and prints both figures: 2.03834 mA and 15.5621 dB at tt, -20 C, 1.62 V, equal to signoff's (design notes)
   * - R28
     - M3 of the mixer as budgeted has a gate-referred IIP3 of 0.47 to 0.86 V, so the cascade reaches only -14.5 to -16 dBm.
     - high
     - The mixer's linearity is set first when it is built.
     - not built yet (the mixer is in signoff/pending)
   * - R29
     - With CT returned to vss while Lload and RL return to vdd, the tank's current crosses the supply bond wires, and the package took the schematic gain to 13.92 dB at ss, 85 C, 1.98 V.
     - high
     - CT returns to vdd, and the decoupling is sized for a vdd ripple of at most -30 dB of the EMF.
     - package_gain, package_nf, package_s11, package_mu and package_ripple rows at every corner and both ends of temperature (and of supply for gain and ripple): gain 15.05 dB, NF 2.56 dB, S11 -8.5 dB, mu 1.14 (met in the run, but within the simulator's numerical error of 1 near 0.28 GHz) and ripple -36.7 dB at worst, extracted
   * - R30
     - Power-down as planned would hold the start-up injector off against a fully-on PMOS and draw up to 4.8 uA.
     - high
     - To be designed with power-down.
     - not built yet (power-down is the project's own addition, not a row of the specification)
   * - R31
     - A plain gate-voltage mirror would give the mixer's M3 0.71 mA held and 1.07 mA running.
     - medium
     - A cascode under the switch pair when the mixer is built.
     - not built yet (the mixer is in signoff/pending)
   * - R32
     - The plan's CPU table was not rebuilt from a measured run.
     - low
     - The README records the measured CI wall time of each landing.
     - README
   * - R33
     - The S11 band run terminated rf_out in a 50 ohm port instead of its next stage.
     - medium
     - S11 comes from an .ac run with rf_out into the mixer's 150 fF and the detector, written to s11.dat. mu keeps its two 50 ohm ports. Port 1 is DC-coupled, as the source is, since the ESD devices' leakage needs a DC path.
     - s11 and package_s11 rows; tests/test_measure_sparam.py
   * - R34
     - The Makefile's signoff recipe took tee's status, so a failed run was caught only by its last line.
     - low
     - The recipe sets pipefail.
     - make signoff in CI
   * - R35
     - The README's command for one bench failed in a plain shell for every bench with a post script (No module named 'gpslna').
     - low
     - ``make sim BENCH=... CORNER=...`` runs one bench in the project's environment.
     - the README's command

