GPS L1 LNA macro datasheet
==========================

gps_l1_lna is a low-noise amplifier hard macro on sky130A for the GPS L1 carrier at 1575.42 MHz, made for the receiver of a wearable tracker. It is a cascode common-source stage of nfet_01v8 with inductive source degeneration, biased by a constant-gm beta multiplier with its own start-up circuit. The antenna line reaches rf_in through an off-chip series inductor Lg, and rf_out drives the input of an on-chip mixer. For production test, an envelope detector and a transmission-gate mux bring either the RF level or a copy of the bias current out on one DC pin, test_pin, so the part can be screened without RF equipment at its output.

The macro runs from one 1.8 V domain. M1's gate is biased from a cascoded replica of M1, so its current does not follow the supply, and the load resistor is built of the same unit as the beta multiplier's resistor, so the gain follows their ratio rather than the sheet resistance. A diode to vdd and a grounded-gate NMOS to vss protect rf_in, Ls returns through a ground pin of its own (gnd_rf), and the macro carries 152 pF of supply decoupling, so it keeps its figures behind a package's bond wires.

Block diagram
-------------

::

   off-chip                      gps_l1_lna
   50 ohm --Lg 14.58 nH--> rf_in --+-- esd_rf (diode to vdd, NMOS to vss)
            Q 30         pad 200 fF +-- lna_core (CB, RGS, M1, M2, RL, CT, RISO, MD) --+--> rf_out
                                    |        |src          |tank                     |    (mixer, 150 fF)
                                    |      Ls 3.275 nH   Lload 9.9 nH to vdd         |
                                    |      to gnd_rf                                 +--> env_detector --+
   cgm_bias --> bias_mirror --> vgate, vcas (lna_core), vgb, nsink (env_detector)                        |
                            --> icopy ------------------------------------------------------------+      |
   test_mode, test_sel --> mode_logic --> enables --> test_mux (two transmission gates) <---------+------+
                                                          +--> test_pin (tester)

Ls and Lload are part of the macro's netlist as lumped inductors of Q 8 (Ls from M1's source to gnd_rf, Lload from vdd to the tank node). Every figure in this datasheet assumes inductors of those values and that Q, and gnd_rf's own down-bond of 0.5 nH (Q 20) to the board's ground, which the match counts in series with Ls.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 12 30 44

   * - Port
     - Direction
     - Range
     - Description
   * - vdd
     - supply
     - 1.62 to 1.98 V
     - The only supply. Every block, the mode logic included, runs from it.
   * - vss
     - ground
     - 0 V
     - Ground and substrate.
   * - gnd_rf
     - ground
     - 0 V
     - Return of Ls, on a bond wire of its own (0.5 nH), so that no ground inductance is shared between the input loop and the output.
   * - rf_in
     - RF input
     - DC-blocked on chip
     - Gate of M1 through the on-chip DC block CB and RGS (8 ohm), with ESD devices to vdd and vss (100 fF). Drive it from the 50 ohm line through Lg (14.58 nH, Q 30). The pad adds 200 fF.
   * - rf_out
     - RF output
     - DC level 20 to 40 mV below vdd
     - Tank node through RISO (10 ohm), loaded by the mixer input (150 fF). It sits at the tank's DC level, where M1's current drops the series resistance of Lload, so the mixer input must be AC-coupled or biased from vdd.
   * - test_mode
     - logic input
     - 0 at most 0.3 vdd, 1 at least 0.7 vdd
     - 1 connects test_pin, 0 leaves it open.
   * - test_sel
     - logic input
     - as test_mode
     - 0 selects the detector output, 1 the bias current copy.
   * - test_pin
     - analog
     - vss to vdd
     - DC test pin. The tester side is taken as 10 pF.

test_mode and test_sel go to gates of the kit's 1.8 V standard cells (sky130_fd_sc_hd, strength 2) on vdd. The kit's timing library gives no input voltage levels, so we checked them in a DC sweep of mode_logic's netlist. Every enable switches at 0.43 to 0.44 of vdd at the three corners (0.70 V at ss_cold, 1.62 V), so the levels in the table leave more than 0.2 V of margin. Drive them rail to rail from the vdd domain, and tie test_mode low in the product.

Test modes
----------

.. list-table::
   :header-rows: 1

   * - test_mode
     - test_sel
     - test_pin
   * - 0
     - 0 or 1
     - open, normal operation
   * - 1
     - 0
     - detector output, a DC level that rises with the RF level at rf_out
   * - 1
     - 1
     - copy of the bias current, flowing out of the pin

In detector mode the tester reads the pin's voltage with a high-impedance meter (1 Mohm and 10 pF in the testbench). With no tone the pin sits at a few hundred mV, and a tone at rf_in raises it within 300 ns. The production screen applies a -25 dBm tone at 1575.42 MHz and checks that the pin rises by at least 15 mV.

In copy mode the tester holds the pin at half of vdd through its own 1 kohm and reads the current. The copy follows the reference current of the beta multiplier, so a dead or stuck bias reads far outside its expected range. The copy and the detector are characterised only with the pin at these loads.

The mux leaves the pin open in normal operation, so a load on test_pin does not reach the macro. The power row takes the highest supply power of the normal, detector and copy modes.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply vdd
     - 1.62 to 1.98 V
   * - Ambient temperature
     - -20 to 85 C
   * - Source
     - 50 ohm through Lg, 14.58 nH with Q 30, to the rf_in pad (200 fF)
   * - Load at rf_out
     - mixer input, 150 fF
   * - Load at test_pin
     - tester, 10 pF

The corners below pair slow transistors with the cold end and the low supply, and fast transistors with the hot end and the high supply. Rows that ask for it are also run at the other end of temperature at each corner, and the gain rows at both ends of the supply as well.

Electrical characteristics
--------------------------

.. include:: datasheet_table.rst

Typical performance
-------------------

Every figure is drawn by ``make datasheet`` and names its source and its run under the plot. Transistor figures come from the extracted layouts of lna_core, esd_rf, bias_mirror and env_detector with cgm_bias, test_mux and mode_logic on their schematics, and the output-power figure comes from the Verilog-A model. The figures are taken with ideal vdd and vss; the rows that carry "in the package" in the table repeat gain, NF, S11 and mu behind 1 nH of bond wire on vdd and on vss. The package mu row is met in the run, but its least value, near 0.28 GHz at the supply's resonance with the bond wires, is within the simulator's numerical error of 1.

.. figure:: figures/gain_noise.png

   Gain from the source EMF to rf_out and noise figure from 1175.42 to 1975.42 MHz, each corner at its own supply and temperature. The band from 1555 to 1595 MHz is shaded and the carrier is dotted. Both come from the noise testbench, where the gain is the output noise density over the input-referred one.

.. figure:: figures/s11.png

   Input reflection with the board's Lg from 1555 to 1595 MHz with rf_out into its own load (the mixer's 150 fF and the detector), each corner at both ends of temperature (-20 C dashed, 85 C solid).

.. figure:: figures/mu.png

   Stability factor mu of the macro with its pad and no Lg from 0.1 to 10 GHz, each corner at both ends of temperature. mu above 1 means the two-port is unconditionally stable.

.. figure:: figures/gain_temperature.png

   Gain at 1575.42 MHz against temperature, each corner at 1.62 V (dashed) and 1.98 V (solid). The gain rows are run at the ends of the range only, so the lines join two points.

.. figure:: figures/gain_mismatch.png

   Gain at 1575.42 MHz over the fixed-seed mismatch run, 20 samples at each corner and at both ends of temperature and supply, stacked by corner.

.. figure:: figures/startup.png

   M1's current and the test copy after a 10 us supply ramp from 0 V, each corner at its own supply and temperature. The grey bands are the final values each current is expected to reach, and the dashed line is the 20 us limit. M1's current peaks at 1.5 times its final value at most (at ss_cold), because a clamp in bias_mirror holds its gate while the cascode bias rises.

.. figure:: figures/detector_levels.png

   Test pin rise 300 ns after a tone at 1575.42 MHz, against the tone's available power, at tt in test mode with the detector selected. Each point is a run of the detector testbench with its tone_dbm parameter set. The triangle marks the 15 mV the screen asks for at -25 dBm.

.. figure:: figures/output_power.png

   Fundamental and larger third-order product at rf_out against the available power of each of two tones, from the Verilog-A model at tt. rf_out drives 150 fF rather than 50 ohm, so each output is given as the power its peak voltage would deliver into 50 ohm. The dotted lines extrapolate the small-signal gain and the third-order slope to the input intercept point, and the dashed line marks the input 1 dB compression point of a single tone. The model's transconductance is a cubic, which folds back past its peak output where the transistors do not, so the sweep stops at -12 dBm a tone, near that peak.

Layout
------

lna_core, esd_rf, bias_mirror and env_detector are drawn in Magic with the kit's own device generators. The pictures are drawn by ``make datasheet`` (through ``make layout-figures``) from the GDS that the layout scripts write, not from a simulation. cgm_bias, test_mux and mode_logic are simulated on their schematics.

.. figure:: figures/lna_core_layout.png

   lna_core, 189 x 265 um. M1 (151 fingers of 2 um, contacted at both ends) lies under its cascode M2, with the DC block CB at the left, the four cascode-gate MIMs in a row above, RL, RISO and the tank MIM at the right and the supply decoupling across the top. Every RF return runs on wide straps to the vss edge at the left and the vdd edge at the right.

.. figure:: figures/bias_mirror_layout.png

   bias_mirror. The PMOS units sit in six rows, symmetric about both axes, with dummies at each end, and the replica of M1 and its cascode are interdigitated in one row.

.. figure:: figures/esd_rf_layout.png

   esd_rf, a grounded-gate NMOS from rf_in to vss (left) and a diode from rf_in to vdd (right), with rf_in between them.

.. figure:: figures/env_detector_layout.png

   env_detector, 31 x 35 um. The four sinks sit side by side with dummies, and the follower has its own guard ring.

Two-port S-parameters
---------------------

``make touchstone`` writes build/touchstone/gps_l1_lna_tt.s2p, gps_l1_lna_ss_cold.s2p and gps_l1_lna_ff_hot.s2p for system simulation. Each is the macro with its pad and without Lg, from 0.1 to 10 GHz at 40 points a decade, referred to 50 ohm, in normal mode and at its corner's own supply and temperature. The target runs the sparam testbench afresh at each corner with ``signoff sim`` on the extracted cells, because the whole sign-off run holds tt at the ends of temperature only. Port 1 is the rf_in pad, DC-coupled as the antenna's source is, and port 2 is rf_out with the mixer's 150 fF across it, fed through a 10 nF DC block. gnd_rf returns through its 0.5 nH down-bond, and vdd and vss are ideal. Each file's header repeats these conditions and names its run. Add Lg and the board's own parasitics outside the file. Note that S21 in these files is the transfer between two 50 ohm ports, a different figure from the gain of the table, which is rf_out over the source EMF with Lg on the board and rf_out loaded by the mixer's 150 fF and the detector alone.

Sources of the figures
----------------------

``make datasheet`` reads the whole sign-off run (``make signoff``), the model's sweep files at tt and a sweep of its own, and names the run in every caption and in the table. The name is given as ``make datasheet RUN="..."``, or is taken from ``git describe`` of the checked-out commit when RUN is not given. The whole run must then have been made in that checkout. The target fails, and draws nothing, if any input is missing or does not parse, or if the whole run was made with a noise testbench that does not write the output noise.

Extracted
   lna_core, esd_rf, bias_mirror and env_detector are simulated from their extracted layouts (capacitance only), and cgm_bias, test_mux and mode_logic from their schematics, in every transistor figure and row. Capacitance-only extraction leaves out the resistance of wiring and contacts, and the kit's model carries no gate resistance. ``make rc-check`` repeats the gain and noise rows with Magic's wire and contact resistance in lna_core and esd_rf (see the design notes for its figures). The kit's extraction also reads every MIM about 4% high, which detunes the output by about 1.3%. The rows are met with it.

Model
   The output-power figure and the IIP3 and P1dB rows come from the Verilog-A model of the macro at tt. The rows that compare the model with the transistors are in the table, or among the rows not measured if the run has not measured them.

Detector sweep
   The test pin's rise at levels other than -25 dBm comes from ``signoff sim`` of the detector testbench at tt, run by ``make datasheet`` itself. The generator checks that its -25 dBm point agrees with the whole run's within 1%, so a sweep and a run of different circuits cannot be mixed.
