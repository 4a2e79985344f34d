LNA core gain at 1575.42 MHz from the board source, with bench bias

.include spice/lumped.spice
.include benches/fixture.spice

vsupply vdd 0 {vdd}

* Gate bias from seven M1 fingers under four M2 fingers (M2's density). A plain
* diode left M1 a third short of its current, because at L 0.15 the current
* follows the drain voltage, so the cascode holds the replica's drain near M1's.
* The feed stands in for the constant-gm reference and rises with absolute
* temperature. 126 uA at 27 C puts 2.35 mA in M1 at tt, since the replica's drain
* still sits about 50 mV low and Ls's loss lifts M1's source.
bbias vdd bias i = 126u * (temper + 273.15) / 300.15
xcas1 bias vcas replica 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcas2 bias vcas replica 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcas3 bias vcas replica 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcas4 bias vcas replica 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrep1 replica bias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrep2 replica bias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrep3 replica bias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrep4 replica bias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrep5 replica bias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrep6 replica bias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrep7 replica bias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
vcascode cascode 0 1.25
rcascode cascode vcas 10k

* 50 ohm source, Lg and the pad, with the ESD diodes' capacitance at the pad
vemf emf 0 dc 0 ac 1
rsource emf board 50
xboard board rf_in board_input
cesd rf_in 0 100f

xdut vdd 0 rf_in rf_out tank src bias vcas lna_core
xls src gnd_rf lumped_inductor l=3.275n q=8
xreturn gnd_rf rf_return
xlload vdd tank lumped_inductor l=9.9n q=8

* mixer and detector inputs
cmixer rf_out 0 150f
cdetector rf_out 0 17f

.control
set num_threads=1
save v(rf_out) v.xls.vprobe#branch
op
let i_m1_ma = 1000 * i(v.xls.vprobe)
echo "i_m1_ma = $&i_m1_ma"

* A dead core prints no gain, so the row fails instead of reading a small number.
if i_m1_ma > 0.5
  ac lin 1 1575.42meg 1575.42meg
  let gain = db(v(rf_out))
  echo "gain_db = $&gain"
else
  echo "error: M1 carries $&i_m1_ma mA, no gain measured"
end
.endc
.end
