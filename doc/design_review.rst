Design review
=============

The architecture was reviewed before any design work by reviewers who had only the specification and the plan. Each finding below came with a worked failing case, and the plan was changed as the fix column says. Findings whose part is not built yet say so.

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
     - sparam bench, s11 row at every corner and both ends of temperature (worst -11.1 dB); tests/test_contour.py with and without the pad (test_match_without_pad_is_centred_at_the_gate, test_match_with_pad_is_centred_at_the_pad)
   * - R2
     - The gain relation ignores the pad, so an RL sized from it gives 13.8 dB at tt, and a tank Q of 3 would give about 37 dB.
     - high
     - RL from RS,eq and the voltage gain by equation 8-193, with a loaded output Q below 0.5.
     - gain bench, gain rows; contour.py prints its predicted gain, and `make contour-check` prints the simulated one beside it (design notes)
   * - R3
     - RL as one short res_high_po has a 59 ohm head with no temperature coefficient that does not track RB1.
     - medium
     - RL (10 units in parallel) and RB1 (2 units in series) are built of the same res_high_po unit, W 1.41 L 4 um.
     - gain and gain_high rows at both ends of temperature; the spread goal (1.05 dB)
   * - R4
     - ngspice gives an instance temp to a resistor's noise as temp plus tnom, so a source at 16.85 C is noisy at 317 K and a true NF of 5.0 dB reads 4.74 dB.
     - high
     - The source resistor is noiseless (noisy=0) and F = 1 + inoise^2 / (4 k 290 K 50 ohm) from the same .noise run.
     - noise bench; tests/test_measure_ngspice.py runs a matched 3 dB T-pad at 27 and 85 C through the same measurement (3.086 and 3.493 dB against 3.086 and 3.493 dB exact)
   * - R5
     - S-parameter ports load DC, so port 2 pulls rf_out to 0.94 V at ss_cold, M2 enters triode and mu passes falsely.
     - high
     - Both ports are DC-blocked by 10 nF bench capacitors, and the sparam run prints the LNA drain current.
     - sparam bench, mu row; its i_lna_ma equals the gain run's at each corner and temperature (3.81 and 3.81 mA at tt, -20 C)
   * - R6
     - Capacitance-only extraction and rgatemod = 0 leave no gate resistance in any judged netlist. Fingers of 10 um contacted at one end would add 1.5 dB that no run sees.
     - medium
     - Fingers of 2 um contacted at both ends. The schematic carries a 0.2 ohm estimate (RG in lna_core), stated beside the NF in the README.
     - lna_core schematic and noise bench now; the layout script of lna_core is not drawn yet (signoff/pending)
   * - R7
     - The startup bench read only the bias copy, while M1's gate settles through RB (Cblock + Cgs), and the 10 pF pin gave the copy no DC path.
     - medium
     - RB is 42 kohm, so RB (CB + Cgs) is 0.14 us. The bench reads the LNA branch current (through Ls) and the copy into a tester voltage source.
     - startup bench at every corner: both currents settle by 10.0 us
   * - R8
     - A top bench with a -40 dBm tone through a 22 us power-up needs about a million steps.
     - high
     - The tone starts at 25 us and the gain is read over the last 200 ns. The tone is one sampled period repeated, so the steps stay coarse before it.
     - top bench, 25 s for the three corners in CI
   * - R9
     - Extracted netlists keep one device a finger, so schematic run times are two to six times short of the extracted ones.
     - high
     - Faults aim at short benches and the analog configurations are judged on short benches.
     - CI wall time in the README (67 to 77 s on the schematic); the extracted runs come with the layouts (signoff/pending)
   * - R10
     - The decoder has no register, so with no clock OpenSTA times no path and the slack rows are empty or infinite.
     - medium
     - A virtual clock with input and output delays on every port, and a flow script that fails when no path is constrained.
     - not built yet: the flow script and the slack rows are in signoff/pending
