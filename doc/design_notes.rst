Design notes
============

The LNA is a cascode of nfet_01v8 (M1 302 um in 151 fingers of 2 um, M2 172 um in 86 fingers) with Ls 3.275 nH and Lload 9.9 nH as lumped models of Q 8, and an off-chip Lg of 14.58 nH with Q 30. Ls returns to its own pin gnd_rf, whose down-bond (0.5 nH, Q 20) is part of every bench. esd_rf (a diode to vdd and a grounded-gate NMOS to vss) protects rf_in. M1 runs at 2.3 mA at tt. Its gate is biased from a 24-finger replica of M1, cascoded at the same vcas as M2, through a 21 kohm and 0.82 pF filter and the 42 kohm RB of lna_core. RL is three res_high_po units of W 1.41 L 4 um in parallel with a string of two more (343 ohm), the unit of which RB1 of the beta multiplier is built, so the gain follows RL/RB1 rather than the sheet resistance. Lload resonates with a 17.7 x 17.7 um MIM on the tank node, returned to vdd, and a 10 ohm resistor (RISO) isolates the tank from rf_out. A 8 ohm poly resistor (RGS) sits between the DC block and the gates. A 152 pF MOS decoupling between vdd and vss sits in lna_core. Unless a figure says otherwise, it comes from the run of ``make signoff`` on the extracted lna_core, esd_rf, bias_mirror and env_detector, with cgm_bias, test_mux and mode_logic on their schematics.

Sizing and the contour method
-----------------------------

design/contour.py writes the power-constrained noise-optimisation contour method (CMOS radio-frequency integrated circuit design, sections 8.4.5 and 8.5.6 to 8.5.8) with parameters from a one-finger characterisation deck, design/characterise.sp. The finger gets one finger's share of a multi-finger device's diffusions, because M1 and M2 share theirs. Gate capacitance per um is the same for 1 and 121 fingers (Cgs 0.711, Cgd 0.246 and Cgb 0.221 fF/um near threshold), but a finger with diffusions of its own has about 40% more Csb and 60% more Cdb.

The gain model carries the loss of Lg, the pad and the DC block, RB, the gate resistance (RGS with its contacts, 13 ohm, plus 0.86 ohm of fingers contacted at both ends), Csb, gmb and gds of M1, and the cascode with its gate MIM and load. Its Miller factor is complex and comes from a three-node solution of the cascode, so the formula agrees with the script's nodal model of the whole core within 0.01 dB.

Cp,fixed of equations 8-190 to 8-192 holds the pad (200 fF), esd_rf (100 fF) and CB's bottom plate with the rf_in wiring (27 fF, from the drawn core's extraction). Those 327 fF on the pad side limit the real part that M1 can present at the pad, so the match is a partial one (section 8.5.9) centred where the real part peaks. The script's S11 target is -15 dB for that reason, where a full match would have reached -20 dB. Ls is counted in series with gnd_rf's bond wire, 0.5 nH with its own loss at Q 20, so the built Ls is 0.5 nH shorter than the script's source inductance.

The drawn core's gate feed, with strips along both of M1's gate bars, adds 67 fF to ground, 43 fF to src and 30 fF to mid on M1's gate (its extraction). The script adds them to M1's Cgb, Cgs and Cgd, and takes gin's 12 fF, mid's 21 fF and the output wiring's 90 fF from the same extraction. With them the gain at a given RL is about 1 dB lower than the first drawn core's, so the gain target is now 16.0 dB, 0.5 dB above the 15.5 dB centre for M1's VDS, the corners, the supply ends and the mismatch centre, and RL may be whole units in parallel or such units beside one series string.

M1 stays at its drawn 151 fingers and 2.3 mA (``make contour-check`` runs the script with ``--ids 2.3e-3 --fingers 151``), and the script sizes the rest around it: Ls 3.275 nH, Lg 14.58 nH, RL of three units beside a string of two (343 ohm) and the same 17.7 x 17.7 um tuning MIM. The gain of 16.0 dB then raises the output Q to 2.25, which the script allows up to 0.3 dB of gain at the MIM's 11.5% spread (2.39). At 2.3 mA the least NF would fall at 278 um, 0.06 dB lower, and the least current that meets every target is 2.15 mA at 230 um. Neither is worth redrawing M1 and the replica for, and 2.3 mA keeps more S11 margin over the corners.

``make contour-check`` simulates the point in ngspice at tt with a one-finger replica whose current is trimmed to the script's IDS and a cascode gate trimmed to the characterisation's VDS (1.464 V), esd_rf as its 100 fF, the drawn wiring as capacitors and gnd_rf's bond wire (a check of the equations, not the product). The run on 2026-12-23 gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - contour.py
     - ngspice (contour_check.sp)
   * - Drain current
     - 2.30 mA
     - 2.30 mA
   * - Gain from the EMF
     - 15.92 dB
     - 15.72 dB
   * - Noise figure
     - 2.31 dB
     - 2.10 dB
   * - Worst S11, 1555 to 1595 MHz
     - -15.3 dB
     - -14.7 dB

Against the first cut (M1 512 um at 4.2 mA, 7.91 mW, NF 1.19 dB and gain 15.5 dB at tt, all on the schematic), the macro now takes 5.27 mW at 1.8 V and 27 C, with NF 1.95 dB and a whole-circuit gain of 15.75 dB at tt on the extracted cells.

The earlier 1.8 dB shortfall of the script came from its gain model, not from the device capacitances. It left out Lg's loss (0.61 dB), the DC block (0.09 dB) and the cascode gate's impedance (0.23 dB), and its formula missed Csb, gds and Cdb of M1 (0.53 dB). That point also sat at RS,max, where small model errors move RS,eq, and so the gain, a long way.

tests/test_contour_textbook.py runs the worked example of section 8.5.8 with the figures of its tables 8-1 and 8-2. kappa (5), the cascode width (0.57 W) and the default width (Q of equation 8-123) follow the book. Ten cases stay as listed misses: the script's Q runs about 20% below the table at points (b) to (d) (how "PVC 20 dB" is read is the likeliest cause), point (a) has no match under equation 8-192 with Cp,fixed of 300 fF, and the least currents under the Q and Lg bounds differ. The test states the process figures it assumes (Cox, Theta, Lambda and the device law).

Bias
----

The beta multiplier runs at K = 8 with MREF of 42 um in 2 um fingers at 1.7 uA/um, in weak inversion, and 85 mV across RB1 (one RL unit). Its pair has eight times the first cut's area, which brings the current's mismatch from 9% to 2.6% in a 40-sample scratch run. Cascodes of the same device hold both halves at equal VDS, and the cascode bias is three units in the reference branch.

vcas is a diode copy of M2 at M2's current density over a 17 kohm res_high_po drop, fed by four PMOS units from pbias. M2's VGS then cancels, and M1's VDS equals the drop, 0.30 to 0.49 V over the corners. The replica of M1 carries a cascode of its own at vcas, so its VDS equals M1's at every supply, and M1's current moves by 4% between 1.62 and 1.98 V at tt, 2.23 to 2.32 mA (20 to 28% in the first cut). The drop is PTAT, because the reference current is nVt ln K / RB1, so M1's VDS grows with temperature while VGS1 falls. It stays under VGS1 - Vdsat2, where the replica's cascode is still saturated, with 0.15 V to spare at ff_hot and 1.98 V. vcas sits between 1.167 and 1.318 V over every corner and both supply and temperature ends, and its PMOS feed keeps at least 0.3 V at 1.62 V.

The mismatch sigma of M1's current is 3.2 to 4.4% over the corners and that of the test copy 2.1 to 3.0% (the lna_current_spread and copy_current_spread rows, 20 samples each). The replica (48 um) is the largest share of it.

vcas is fed from pbias through four PMOS units and carries 7.2 pF of decoupling in lna_core, so it rises far more slowly than the replica's feed of 36 double units. Until vcas is up, the replica's cascode MRC is off, and the feed would pull vrep, and through RF and RB M1's gate, towards the rail. M1 then peaked at 3.4 to 4.1 times its final current in a 100 ns ramp (11.0 mA at ff_hot) and at 1.8 and 2.6 times in a 10 us ramp (tt, ss_cold). MCL, a diode-connected nfet_01v8 of W 6 L 0.3 from vrep to the replica's drain, hands the feed to MREP while MRC is off, so vrep starts near its final value. In operation it sees about 0.35 V and stays off (the final currents are the same to four digits with and without it). M1's peak over its final value is now at most 1.22 at tt, 1.51 at ss_cold and 1.03 at ff_hot over both ramps, on the extracted cells (the startup_peak row, at most 2).

Each current is judged by the startup bench only inside a stated band (M1 1.2 to 3.6 mA, copy 6.5 to 21 uA), so a dead bias reads 30 us. With the start-up injector disconnected, the bias stays dead at tt and ss_cold and starts on its own at ff_hot, which the planted fault injector_disconnected shows in every run.

Stability of the extracted core
-------------------------------

Above the resonance of Ls with the source node's capacitance (Csb and the src wiring, near 5 GHz), M1's source looks capacitive and the gate sees a negative resistance of about -gm / (omega^2 Cgs Cs). On the schematic mu_min was only 1.03 at 10 GHz, and on the first extracted core the input's real part went negative from 7.9 GHz (mu -1.0). Two resistors mend it. RGS, 8 ohm of res_generic_po W 20 L 3.3 between the DC block and the gates, keeps the input's real part positive up to 10 GHz (3 ohm was not enough in a scratch sweep, 5 ohm was). RISO, 10 ohm between the tank and rf_out, costs about 0.05 dB into the mixer's 150 fF but damps the output's reflection at 10 GHz, where the tank is nearly lossless. mu_min is now 1.27 to 1.36. In a scratch sweep on the extracted core, 5 ohm of RGS cost 0.14 dB of gain and 0.13 dB of NF. Its poly contacts add about 5 ohm that the capacitance-only extraction does not see, and the script counts them.

Silicon integration
-------------------

Returns and wire resistance
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Capacitance-only extraction sees no wire resistance. The first drawn lna_core returned CT and the cascode decoupling through the 0.23 um metal1 of the device guard rings to one small vss pin, 33 ohm away, and fed M1's 151 gates from one end of a bar (18.8 ohm), and with Magic's resistive extraction it lost 4.4 dB of gain. The redrawn cell returns CT to vdd and CC to vss on metal3 areas that merge into 7 um edge straps with four vss and five vdd pins, and RL's upper heads reach the vdd strap through a 14 x 9 um metal3 area. M1's gate bars carry via1 and via2 between the mid and src straps up to metal3 strips along their whole length, which RGS feeds from the left. src leaves M1 on 18 metal2 straps into a 74 x 22 um metal3 and metal4 strap, and the tank runs on a 4.5 um strap.

``make rc-check`` (by hand, never in CI) extracts lna_core and esd_rf with Magic's wire resistance into build/rc, prints the resistance of each RF path of lna_core, and runs the gain and noise benches on that netlist and on the capacitance-only one.

The run of 2026-12-23 on commit 373a18d read these resistances in lna_core, each from a port to the device terminals it feeds taken together:

.. list-table::
   :header-rows: 1

   * - Path
     - ohm
     - Path
     - ohm
   * - rf_in pin to CB's bottom plate
     - 0.030
     - tank pin to CT's top plate
     - 0.077
   * - CB's top plate to RGS
     - 2.818
     - tank pin to RL
     - 4.058
   * - RGS to M1's gates
     - 4.747
     - tank pin to RISO
     - 5.424
   * - src pin to M1's sources
     - 0.771
     - tank pin to M2's drains
     - 2.543
   * - M1's drains to M2's sources
     - 2.161
     - rf_out pin to RISO
     - 5.330
   * - vcas pin to CC's top plates
     - 0.023
     - vdd pin to CT's bottom plate
     - 0.036
   * - CC's top plates to M2's gates
     - 3.182
     - vdd pin to RL
     - 3.701
   * - vss pin to CC's bottom plates
     - 0.035
     - vdd pin to MD's gates, vss pin to MD's sources and drains
     - 0.671, 0.172

The returns now read 0.04 ohm (CT to vdd, CC to vss) and the tank 0.08 ohm to CT. The larger figures are mostly the devices' own heads and contacts, which Magic's resistive extraction includes: RGS's heads, M1's and M2's diffusion contacts (about 53 ohm a strip on mid), RISO's heads and RL's heads (which the kit's res_high_po model already carries, so Magic counts them twice).

Magic's resistive extraction ties a port with several labels to the label written last, so the pins beside CT and CC are written last. Without that, vdd to CT read 1.36 ohm and vss to CC 0.48 ohm although pins sat right beside them.

The same run gave the gain and NF with wire resistance in lna_core and esd_rf beside the capacitance-only figures:

.. list-table::
   :header-rows: 1

   * - Point
     - Gain, resistive
     - Gain, capacitance only
     - NF, resistive
     - NF, capacitance only
   * - tt
     - 15.33 dB
     - 15.78 dB
     - 2.23 dB
     - 1.96 dB
   * - ff_hot, -20 C, 1.62 V
     - 14.74 dB
     - 15.17 dB
     - 1.80 dB
     - 1.56 dB

The aims were 0.3 dB of gain and 0.2 dB of NF, and the run misses them by 0.15 and 0.07 dB, so the gap stands in signoff/pending. Wiring is no longer the cause. In a run that shorted groups of resistors in the extracted netlist at tt (before the final RL and esd_rf), all the wiring together cost 0.02 dB of gain, RGS's heads 0.16 dB of gain and 0.14 dB of NF, the diffusion contacts of M1's source strips 0.12 dB, those on mid 0.11 dB and M1's gate heads 0.03 dB, and with every terminal of M1, M2, RGS, RISO and RL made ideal the two extractions agreed within 0.03 dB. RGS is already contacted 0.2 um from its body, the closest the rules allow, and fuller metal1 on M1's and M2's strips would win about 0.05 dB at the cost of the drain-to-source coupling that the first drawing had. The gain with every resistance in still meets the 14 dB row at ff_hot, -20 C, 1.62 V with 0.74 dB to spare. An earlier drawing, with the gate plate over M1 and four RL units, missed by about the same amount (0.42 dB and 0.24 dB).

The earlier figures of the first drawn core were mostly device heads, not bars or rings: 15.7 of its 18.8 ohm gate path was RGS's own head. RGS is now drawn in five pieces of W 4 with two extra contact rows on each head, which takes a head from 14.6 to 2.6 ohm. The 5.3 ohm of RGS's two heads is what the contour script has always counted beside its 8 ohm body (13 ohm in all). The gate resistance that the README gives is now the extracted 4.75 ohm from RGS's gate end to M1's 151 gates (one RGS head, the strap and the fingers' contacts), in place of the 0.86 ohm that was estimated for the fingers alone.

Package
~~~~~~~

A package puts bond wires in vdd and vss. With 1 nH on each, shared by the input loop and the output, mu fell below 1 at ff, -20 C, and with CT returned to vss the tank's current crossed the supply bond wires. Ls therefore returns to its own pin gnd_rf, whose 0.5 nH down-bond (Q 20) every bench carries (``rf_return`` in benches/fixture.spice), and CT returns to vdd, so the tank closes inside lna_core.

MD, twelve nfet_01v8 of W 400 L 4 in 10 um fingers between vdd and vss, gives 152 pF of gate oxide in lna_core. It is sized by the supply ripple it leaves at 1575.42 MHz, at most -30 dB relative to the EMF: in a scratch sweep 100 pF left -32 dB but let the supply resonance with the bond wires (about 290 MHz for 150 pF) take mu to 0.99 at ff_hot near 355 MHz. With MD's 152 pF the dip sits near 0.28 GHz, within the simulator's numerical error of 1 (below). The 4 um channel gives the bank about 0.2 ohm of series resistance (an estimate, since the kit's model charges the gate through no channel resistance), which with the bond wires' own loss damps that resonance. A 4 um channel also keeps the bank's gate resistance near 0.08 ohm.

The package fixture (``package`` and ``package_input`` in benches/fixture.spice) puts 1 nH of Q 20 on vdd and on vss, with gnd_rf on its own 0.5 nH. The supply, the source with its Lg and the tester are on the board's ground, and rf_out, the mixer's 150 fF and the pad's 200 fF are on the chip's vss. With the package, at every corner and both ends of temperature, the gain is 15.05 to 15.90 dB (against 15.17 to 15.97 dB on ideal supplies), the NF 1.54 to 2.56 dB, S11 -9.3 to -8.5 dB, mu at least 1.14 in the run and the supply ripple -37.8 to -36.7 dB of the EMF, all on the extracted cells. The package's least mu shows no margin, though. It falls at the resonance of the vdd and vss bond wires with MD, near 0.28 GHz, where |S11| is about 0.99 and mu rests on S11's fourth decimal, which ngspice does not resolve: at ff_hot, -20 C, 1.98 V package_sparam.sp reads 1.144 with the default solver and 0.990 with ``.options klu``, on operating points that agree to six digits (M1 at 2.56408 mA in both). The dip is within the simulator's numerical error of 1. S11's margin is thin too, because the pad, CB's bottom plate and DN return through the vss bond wire while the source returns to the board. A smaller Lg helps the package's S11 and hurts the bare macro's (13.8 nH gave -9.0 and -11.4 dB at ff_hot, -20 C), and Lg stays at the contour script's 14.58 nH.

S11 is judged with rf_out into its own load (the mixer's 150 fF and the detector), not into a 50 ohm port. ngspice's .sp needs two ports and keeps a port's 50 ohm in every analysis, so the sparam benches take S11 from an .ac run with port 1 as a 1 V EMF behind 50 ohm (S11 = 2 v(board) - 1, written to s11.dat) and port 2's DC block set to 0 F. The block is set back to 10 nF for the two-port mu run.

ESD at the antenna pin
~~~~~~~~~~~~~~~~~~~~~~

esd_rf puts two devices at the pad: DN, a grounded-gate nfet_01v8 from rf_in to vss (drains on rf_in, gate, sources and body on vss), and DP, a diode_pd2nw_05v5 from rf_in to vdd. A 2 kV HBM zap drives about 1.3 A through 1.5 kohm. A negative zap flows through DN's drain junction and channel, a positive one through DP into vdd and the chip's rail clamp. DN's own snapback would help the positive zap too, but BSIM4 does not model it, so the figures below leave it out.

Current handling goes with a junction's edge and capacitance with its area and edge, and the pair must stay near the 100 fF that the input match takes into Cp,fixed. DP is four stripes of 0.63 x 12.5 um on shared n+ ring bars (31.5 um2, 105 um of edge). DN is W 52.8 L 0.25 in twelve fingers of 4.4 um, drawn as six units of two fingers with the drain in the middle of each ring (56 um of drain edge). At tt the pair reads 100 fF in its own configuration, 37 fF of DN, 22 fF of DP and 41 fF of wiring, and 103 and 98 fF at ss_cold and ff_hot. rf_in runs on metal3 fingers and the rails on metal4, since a first drawing with metal2 fingers read 171 fF.

DN was first a diode_pw2nd_05v5, but the kit's model of that diode (a sidewall built-in potential of 0.2 V) stops ngspice's transient with "Timestep too small" as soon as the junction is forward-biased by about 0.1 V, at any tolerance. It broke the model bench's -18 dBm tone on the transistors, and a copy of the model with 0.6 V runs. The NMOS's drain junction is modelled by BSIM4 and runs. L is 0.25 um rather than 0.5 um because the kit's drain capacitance steps at VDS = 0 (19 fF over DN at ff_hot with L 0.5, 9 fF with L 0.25), which made the model bench's single tones and its AC gain differ by 0.06 dB at ff_hot. The block bench reads the pair 1 mV either side of vss for the same reason. The kit's _esd diode variants are not used, because Magic's sky130 extraction knows only the plain diode types.

The kit charges 182 ohm for a contact on n+ and 600 ohm on p+, and the device models carry none of it, so the contacts are in no netlist. Counted in the GDS they come to about 5.0 ohm for DN (78 drain and 228 tap contacts) and 3.0 ohm for DP. The metal alone, from a resistive extraction with diffusion, well and contact resistance set near zero in a scratch copy of Magic's technology file, was under 0.5 ohm for each diode of the first drawing. Magic's full resistive extraction reads far more from a diode to its rail, because it reaches each well terminal through the well sheet from one point, which is no physical current path.

benches/esd.sp zaps rf_in with 100 pF at 2 kV through 1.5 kohm and 7.5 uH of tester inductance, with the chip unpowered and its rail clamp as a bench model (off below 2.5 V, then 2 ohm, with its body diode). The esd_gate row holds M1's peak gate-source voltage to 6 V, which stands for the transient breakdown of the thin gate oxide, since the kit gives no figure. The positive zap gives 4.48 to 4.89 V over the corners and the negative one 4.23 to 4.50 V (rf_in reaches -5.5 V, mostly across the body resistance that BSIM4 gives each of DN's fingers). Every figure of the bench is an estimate: the models carry no high-current data, the oxide model no breakdown, and the clamp is a bench part. With the kit's contact resistance added by hand to the first esd_rf at tt, the positive zap read about 8.3 V (4.5 V for the negative one), since the 1.2 A peak drops about 3.7 V across DP's contacts on top of the diode and the bench's clamp. M1's gate is therefore not shown to survive 2 kV once the contacts are counted, and a lower-resistance discharge path or a secondary clamp at the gate is still to be designed. signoff/pending says so.

Layout
------

The four drawn cells are short Magic scripts in layout/ that place the kit's own device generators and wire them with plain paint. The pictures below come from ``make layout-figures`` on the GDS that those scripts write, not from any simulation.

.. figure:: figures/lna_core_layout.png

   lna_core, 189 x 265 um. M1 (151 fingers) lies under M2 (86 fingers), each with its gate bars fed along their length. CB and RGS (five pieces) are at the left, and src runs on a wide strap to the lower edge. The four CC sit in a row above, their bottom plates returning to the vss strap on the left edge. RL, RISO and CT are on the right, with CT's bottom plate merged into the vdd strap on the right edge. The twelve rows of MD fill the top between vdd and vss straps.

.. figure:: figures/bias_mirror_layout.png

   bias_mirror. The PMOS units sit in six rows symmetric about both axes, with MR's double units around MV and MC and a dummy at each end. MREP and MRC are interdigitated in one row with dummies, and the start-up clamp MCL sits at the lower right.

.. figure:: figures/env_detector_layout.png

   env_detector, 31 x 35 um. The four sinks sit side by side with dummies, and the follower has its own guard ring.

.. figure:: figures/esd_rf_layout.png

   esd_rf. DN (six units of two NMOS fingers) at the left and DP (four diode stripes) at the right, with rf_in on metal3 fingers between them and the rails on metal4 fingers to the vss and vdd edges.

doc/figures/contour.png is drawn by ``make contour-figure`` from the contour script's equations on the characterisation, not from a circuit simulation.

Mode logic
----------

mode_logic decodes test_mode and test_sel into the two transmission-gate enables and their complements. It maps to four strength-2 gates (and2, nand2, and2b, nand2b). logic/tb/mode_logic_tb.sv drives every ordered pair of the four input states on the RTL and on the gate-level netlist with the kit's functional cell models, and checks each output against its own table and that both gates are never on together. logic/tb/mode_logic_reset_tb.sv starts the gate-level netlist with unknown inputs, applies test_mode low with test_sel still unknown, and counts the outputs left X or Z. It also fails if no output is unknown before the reset, since then the cell models would be hiding X.

The decoder has no register, so logic/flow/constraint.sdc times it against a virtual clock of 10 ns with 2 ns of input and output delay on every port, 20 fF on each enable and a 5% derate. The stock flow places and routes the netlist that the benches read (ORFS's own synthesis is skipped) on a 46 x 46 um die, just large enough for one strap of each supply on metal4 and metal5. Port buffering is off, so the enables come straight from the synthesised gates. logic/flow/run.py reads the detailed router's violation count, then times the routed design at each corner with that Liberty file alone. It fails if an input starts or an output ends no constrained path, or if a slack is not finite. The slow corner is ss at 1.60 V and -40 C, which was slower than ss at 1.60 V and 100 C, and the fast one ff at 1.95 V and -40 C.

Yosys's own write_spice is not used for the logic's SPICE netlist. It orders each instance's pins as the cell's Verilog or Liberty view declares them (Y A_N B VPWR VGND VPB VNB) rather than as the kit's subcircuits do (A_N B VGND VNB VPB VPWR Y), and leaves the supply pins unconnected, so logic/to_spice.py stays.

Behavioural model
-----------------

model/gps_l1_lna.va is the macro's RF path from rf_in to rf_out for OpenVAF. The input is a series R, L and C (gm Ls / Cgs and the losses in r_in), the voltage on the C drives a transconductance i = gm v + gm3 v^3 into a parallel R, L and C tank, and a series resistor leads to rf_out. One white noise voltage in series with rf_in sets the noise figure.

The model bench (``python3 -m gpslna.model bench``) fits every parameter at the corner in hand from its own block quantity on the transistors, never by tuning the model's gain. The input impedance comes from .ac with the output loaded by the mixer's 150 fF, fitted over 40 MHz either side of the carrier. The output impedance comes from a copy with the source and board at the input, fitted over 100 MHz either side. gm comes from a third copy with rf_out shorted for RF, and the noise voltage from the transistors' input-referred noise less the board's own. gm3 comes from four single tones at -32, -26, -22 and -18 dBm on the transistors (8 ns of settling and 16 periods each), whose gain against level is fitted with a cubic and a fifth-order term. The compiled model is then run with the same source, board and load, and the gain error is the worst of the AC gain and the four single-tone gains at the carrier. Its IIP3 comes from a two-tone transient on the model (1575 and 1580 MHz at -30 dBm each, a 200 ns window after 20 ns of settling).

.. list-table:: Fitted parameters, extracted cells, whole sign-off run on commit 373a18d
   :header-rows: 1

   * - Corner
     - r_in (ohm)
     - c_in (fF)
     - gm (mS)
     - gm3 (A/V^3)
     - r_tank (ohm)
     - l_tank (nH)
     - c_tank (fF)
     - r_out (ohm)
     - noise (nV/sqrt(Hz))
   * - tt
     - 54.9
     - 524
     - 18.9
     - -0.032
     - 198
     - 8.03
     - 1045
     - 39.5
     - 0.848
   * - ss_cold
     - 56.2
     - 539
     - 19.4
     - -0.050
     - 194
     - 6.67
     - 1397
     - 61.0
     - 0.829
   * - ff_hot
     - 53.4
     - 511
     - 19.4
     - -0.017
     - 188
     - 8.73
     - 859
     - 29.5
     - 0.866

l_in fits to zero at every corner, because the macro's reactance rises more slowly than a capacitor's over the band. The split of the output between r_out and the tank is only loosely set by the data (the circuit's RISO is 10 ohm), but the gain depends only on the output impedance and the short-circuit current, which the data fix.

In the whole sign-off run on commit 373a18d the gain error was 0.17 dB at tt, 0.20 dB at ss_cold and 0.12 dB at ff_hot, with the model's IIP3 at -1.5, -3.0 and +1.1 dBm. The model's noise figure equals the transistors' by construction, since its noise source is taken from their input-referred noise. ``make model-two-tone`` runs two tones on the extracted transistors at tt (1575 and 1580 MHz, 220 ns of tone, reltol 1e-6, vntol 1e-8, 5 ps steps, resampled to 0.5 ps) beside the model, at -25 and -20 dBm a tone. On the design before the ESD devices, the redrawn core and the new RL, the transistors gave an IIP3 of -2.72 and -2.70 dBm against -2.54 and -2.70 dBm from the model, so the model was up to 0.2 dB optimistic. That was 2 dB below the -0.8 dBm that an earlier two-tone estimate of the plan gave, and 9 dB above the -12 dBm stretch row. The target has not been run again on this design.

``make model-sweeps`` fits the model at each corner and sweeps it for the datasheet: single tones from -40 to -8 dBm give the input 1 dB compression point, and two tones from -40 to -12 dBm a tone give the IIP3 read at -40 dBm after a check of the 3:1 slope. In the clean clone of commit 373a18d they gave -11.2 dBm and -1.5 dBm at tt, -12.6 and -3.0 dBm at ss_cold and -8.5 and +1.2 dBm at ff_hot. The sweeps stop there because the model's cubic folds back past its peak output, where the transistors do not.

Failures met
------------

LNA core
~~~~~~~~

- **M1 of 768 um resonated at 1.3 GHz with 9 to 13 dB of gain** (scratch AC bench, ideal gate bias). The model's Cgs (0.35 pF) is smaller than estimated, so omega_T Ls was far above the needed real part, and the pad took most of the gate current. With a 245 fF pad node the transconductance seen from the source is roughly gm / (100 omega (Cgs + Cp)), so a narrower M1 gives more gain for each mA. Fixed then by 512 um with Ls 1.2 nH.
- **Gain of 17.0 to 17.7 dB with RL of 8 units** (first cut). The gain_high stretch ceiling of 17 dB was missed at tt 85 C and in 14 of 20 mismatch samples. RL was raised to 10 units then.
- **Gate voltage of 0.73 V gave 2.9 mA, not 4.2 mA**, once Ls carried its lumped loss. The replica bias removes the need for an absolute gate voltage.
- **The first contour point (294 um, 2.05 mA) gave 15.26 dB at tt against 15.47 dB predicted**, and its corners centred at 15.1 dB. M1 at 0.4 V of VDS has more gds than the characterisation at 0.6 V, and the corners and supply ends sit below tt. The script's target was raised to absorb these losses.
- **The replica feed gave 1.71 mA in M1, not 1.95 mA.** The lumped Ls carries its 5 ohm loss at DC too, which degenerates M1 by about 10 mV while the replica has no such resistor. The feed was raised by the same 14%, now 36 double units for 2.3 mA.
- **The extracted core's input turned negative between 7.9 and 10 GHz** and mu read -1.0 at every corner (see Stability of the extracted core). Fixed by RGS and RISO.
- **The extracted core gave 0.4 dB less gain than its schematic.** Its output wiring (93 fF) detuned the tank, and every 2 um finger of M1 is simulated as its own device. The script now takes the drawn output wiring and aims higher.
- **mid coupled 69 fF to src** in the first drawing, from the generator's full-length metal1 on every drain and source strip and from the src metal3 strap running along mid. mid stays on metal2 and the strips carry metal1 only on the half towards their bar, which gives 36 fF.
- **Metal1 notches and ring corners** failed spacing in the first lna_core drawing (466 KLayout and 2330 Magic errors). One metal1 pad now covers both vias of a strip, and CT ties to the top side of M2's ring only.

- **The redrawn gate feed cost about 1 dB of gain.** The strips and pads along both of M1's gate bars couple 43 fF to src, 30 fF to mid and 67 fF to ground (18, 20 and 52 fF in the first drawing), and the extracted gain at ff, -20 C, 1.62 V fell to 14.27 dB. The contour script now takes that wiring into M1's capacitances, and RL became three units beside a string of two (343 ohm) with Lg at 14.58 nH, which gives 15.16 dB there.
- **Several vdd and vss pins did not lower the returns' resistance at first.** Magic's resistive extraction ties a port with several labels to the label written last, so the pins beside CT and CC are written last.
- **MD's guard rings gave 93,000 resistors on vss** when contacted along every side, which slowed every resistive run. Contacting only the short sides failed LU.2 (396 errors), so the long sides carry contact islands every 12 um.
- **CC's bottom plates sat 0.6 um from CB's (capm.2b and capm.11), and metal3 wider than 3 um needs 0.4 um of spacing (m3.3cd)** in the redrawn cell. The CC row moved up and MD's vss plates away from the vdd straps.

Silicon integration
~~~~~~~~~~~~~~~~~~~

- **With esd_rf's 100 fF at the pad, the contour script found no point** at its -20 dB S11 target, because the real part at the pad peaks near 36 ohm with that much on the pad side. The target is -15 dB.
- **With the drawn wiring in the model, the least NF at 2.3 mA moved to 278 um and the output Q bound failed.** M1 is held at its drawn 151 fingers (``--fingers 151``), and the bound allows 0.3 dB at the MIM's spread instead of 0.25 dB.
- **A 100 pF decoupling let mu fall to 0.99 near 355 MHz** at ff_hot in the package, at the supply's resonance with the bond wires. MD is 152 pF, and with it the dip, near 0.28 GHz, is within the simulator's numerical error of 1.
- **The sparam bench found a false operating point with rf_in at 2.5 V** once the ESD diodes were at rf_in, since port 1 was DC-blocked and rf_in returned to ground only through 10 Mohm, which the diodes' leakage overcame. Port 1 now feeds the board side of Lg without a block, as the source does, and the bench prints v(rf_in).
- **ngspice refused a lone port 2** ("incorrect port ordering") and keeps a port's 50 ohm in .ac runs, so the one-port S11 run sets port 2's block to 0 F instead of removing the port.
- **The first esd_rf drawing read 171 fF against 93 fF of junction**, with metal2 fingers. rf_in now runs on metal3 fingers, the rails on metal4, and the stripes are shorter.
- **Vias on the top and bottom bars of abutting diode rings collided at the corners** (mcon.2, met1.1, met1.2). Those bars stay on li.
- **The kit's diode_pw2nd_05v5 stopped every transient that forward-biased it by about 0.1 V**, at any tolerance, and broke the model bench's -18 dBm tone. DN became a grounded-gate nfet_01v8 (see ESD at the antenna pin).
- **With DN at L 0.5 the model bench failed at ff_hot**: its single tones and its AC gain differed by 0.06 dB, outside its own 0.05 dB slack, because the kit's drain capacitance steps at VDS = 0 and a tone averages both sides. L 0.25 halves the step.
- **The diode generator set a fixed bounding box far off its arrays**, which made the GDS cell 26.7 um tall. The property is deleted after each device.
- **The HBM bench's unpowered operating point failed** gmin and source stepping. The run starts from 0 V everywhere (uic), which is the unpowered chip.
- **ngspice's reset clears the save list**, so the bench's probes read only the last point until the save followed the reset.

Bias
~~~~

- **M1 peaked at 3.4 to 4.1 times its final current in a 100 ns supply ramp** (11.0 mA at ff_hot), because the replica's feed pulled vrep to the rail while vcas was still low. MCL holds vrep (see Bias).
- **The first MCL drawing failed metal1 spacing and area** where the generator's ring contacts met the bottom gate pads. The ring is contacted by hand through one mcon, and the bottom gate pads are joined by a bar.
- **The plain beta multiplier was not constant-gm at L 0.15 um.** DIBL moved gm RB1 from 0.75 to 1.15 over the corners. Cascodes of the same unit hold the reference pair at equal VDS.
- **A separate cascode bias branch had no headroom at 1.62 V.** The cascode gate of the reference is taken from a res_high_po string in the reference's own branch.
- **Start-up fired late when the inverter sensed nbias.** It senses ncas, and a 5x5 um MIM kick capacitor to vdd turns the injector on during a fast ramp.
- **The first injector was too strong** to let go of the loop once it held. It was narrowed to W 0.42 L 1.
- **The vgb and nsink PMOS sized by width ratio alone gave 3.84 and 2.71 uA.** Their drain voltages differ from the reference diode's, and channel-length modulation is strong at L 1. The widths are set in simulation.
- **M1 ran 12% low at ss_cold in the first cut**, because the cascode gate was tied to vdd and M1's VDS (0.71 V) sat below its replica's (0.80 V). Mended by vcas from the reference and the cascoded replica.
- **With the replica drawn, the LNA current's sigma went from 2.9 to 5.9%.** The kit's model scales a device's VT shift, mismatch included, by its own width, and an extracted 2 um finger gets a factor of 1.29 where one 24 um instance gets 0.99. The replica was doubled to 48 um with its feed, which gives 3.2 to 4.4%. A drawn and an undrawn side of a mirror also differ by about 9% at ss_cold and ff_hot for the same reason, so the block bench of bias_mirror writes its M1 load finger by finger.
- **PMOS dummies with their gate on pbias were not dropped by LVS.** Only a dummy with every terminal on one net is dropped, so the dummies' gates go to vdd.
- **Mixed ring widths in the PMOS array failed licon.2 (215 errors).** Every single-width unit now sits in the middle column, so each column keeps one ring width from row to row.

Detector and test path
~~~~~~~~~~~~~~~~~~~~~~

- **A replica stack for the follower's gate bias reached 1.77 to 1.90 V**, above the ss_cold supply. One long-channel diode (W 0.42 L 4) replaced it.
- **nfet_01v8 of W 4 nf 2 L 1 aborted ngspice** with "Dsub is negative" (model bin 21). The sink uses W 1 L 2 devices instead.
- **A 20 uA sink rectified less (66 mV) than 10 uA (76 mV)**, because the follower then sits further above threshold. The sink is 10 uA.
- **The detector's sink guard rings abutted at a 3.6 um pitch** and Magic's full rules reported 100 errors. The sinks sit at a 4.0 um pitch.
- **The follower's unused top gate contact broke the metal1 area rule.** Its pad is enlarged in the top cell.

Logic
~~~~~

- **ABC picked lpflow_isobufsrc_1 and and2_0** when mapping for least area. The synthesis script excludes the low-power isolation cells and the 0 and 1 sizes, so each enable is driven by a strength-2 gate.
- **Icarus 13 gave $isunknown of a concatenation as 1** with every bit known, which made 64 false failures. The benches compare each output with 0 and 1 on its own.
- **vvp could not open its image** when the bench driver gave it a relative work folder. The driver makes the folder absolute.
- **ORFS's port buffering inserted clkdlybuf4s15_1 delay cells** on the enables. Port buffering is off (DONT_BUFFER_PORTS).
- **drt::check_drc on the final ODB found nothing** even with a metal slab planted across the die. The violation figure comes from the detailed router's own count, checked against its report.
- **A planted fault that dropped the inversion of en_det_b did not build**, because Yosys then writes a plain assign, which logic/to_spice.py refuses. The planted logic fault drops the test_mode term of en_det_b instead.

Model
~~~~~

- **A shunt capacitance at rf_in beside the series R, L and C** fitted the input impedance within 0.1% but gave a 0.46 dB gain error, because the gate voltage became the small difference of two large currents. The plain series R, L and C gives under 0.11 dB.
- **A series R, L and C fitted over 200 MHz wanted a negative L** and missed by 2%. L is bounded at zero and the input is fitted over 80 MHz.
- **The compression at ss_cold was not cubic at -15 dBm** (the fit missed a level by 0.17%) because of the fifth-order term. The tones moved down to -32 to -18 dBm and the fit carries a fifth-order term beside the cubic.
- **The model's products at -40 dBm read 0.1 dB high** at reltol 1e-6 and 5 ps steps. The model's own decks run at reltol 1e-7, vntol 1e-10 and 2 ps steps.
- **pre_osdi in a .spiceinit is no command** in ngspice 45. The .spiceinit of the model's runs loads it with the plain ``osdi`` command.
- **ngspice refused amplitudes written as np.float64(...)**. Every number is converted with float() before it is written into a deck.
- **signoff sim empties its run folder**, so a second corner's run removed the first corner's fitted parameters. make model-sweeps sweeps each corner right after its own bench.

Testbenches and tools
~~~~~~~~~~~~~~~~~~~~~

- **The sparam bench's operating point failed to converge** because the DC-blocked input left rf_in with no DC path. A 10 Mohm return at the board side of Lg fixed it.
- **wrs2p wrote no file** without ``let Rbase = 50`` in the S-parameter plot.
- **A scalar index on vdb(rf_out) failed** in an echo. The gain is taken as db(v(rf_out)) of a one-point sweep.
- **Decks run without ngbehavior=hsa picked the wrong model bins.** nfet_01v8 of W 5.25 nf 3 stopped with "u0 at current temperature is not positive" (bin 16), and a four-finger device binned on its total width and gave 30% more current per um. Every deck of the project runs from a folder whose .spiceinit sets hsa, as the kit's spinit and signoff do.
- **The contour check passed on missing values**, because vectors of the operating-point plot are out of scope in the noise plot. Values are carried in shell variables with failing sentinels.
- **A plain diode could not bias the lna_core block bench**: at L 0.15 its current follows its VDS, and M1 got 1.35 mA. The bench uses seven M1 fingers under a cascode fed by a PTAT current.
- **The start-up figure passed a dead bias** (10.6 us with the injector disconnected). Each current is now judged inside its expected band.
- **A deck run by hand without ngbehavior=hsa read the ss_cold current 10% high.** Every make target and script that runs ngspice itself copies the project's .spiceinit into its run folder, and ``make rerun`` runs a signoff run folder again with it. On the gain run at ss_cold, -20 C, 1.62 V of the whole sign-off run, ``make rerun`` gives 1.78116 mA and 15.5877 dB, the figures signoff logged to the last digit (and at tt, -20 C, 1.62 V 2.03834 mA and 15.5621 dB, again equal). The same deck without hsa reads 1.96915 mA and 15.8791 dB.
- **``signoff sim`` exits 1 when a row is missed**, so make rc-check reads values.csv instead of the exit status.
- **The crossings' 1 ms ramp can never meet the 20 us row**, which counts from the ramp's start. That ramp is judged by the project's own row of design/crossings.toml (10 us past the ramp's end).

Known limits of the extraction
------------------------------

The kit's Magic extraction counts the metal4 over metal3 inside a cap_mim_m3_1 as a wire capacitance on top of the MIM device (a lone 30 x 30 um MIM gives the device and 79 fF more, and plain metal4 over metal3 of the same overlap gives 78.6 fF). Every MIM therefore reads about 4.2% high: 127 fF on CB, 27 fF on CT and 316 fF on CC. The extra on the tank detunes the output by about 1.3%. The rows are met with it, and we have not worked round it.

Capacitance-only extraction, which every row is judged on, leaves out the resistance of the wiring and of the devices' own contacts. ``make rc-check`` shows what that costs in gain and NF (see Returns and wire resistance). The replica's vss strap in bias_mirror adds about 0.4 mV of offset (an estimate from the sheet resistance), and esd_rf's contacts are in no netlist (see ESD at the antenna pin).
