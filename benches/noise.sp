GPS L1 LNA noise figure against the 50 ohm source at 290 K
.include spice/lumped.spice
.include spice/gps_l1_lna.spice
.include benches/fixture.spice

vsupply vdd 0 {vdd}
vemf emf 0 dc 0 ac 1
* noiseless source: its 290 K noise is added back by the measurement, since an
* instance temp on a resistor is read as temp plus tnom in ngspice's noise
rsource emf board 50 noisy=0
xboard board rf_in board_input
xdut vdd 0 gnd_rf rf_in rf_out test_mode test_sel test_pin gps_l1_lna
xreturn gnd_rf rf_return

* mixer input and tester
cmixer rf_out 0 150f
ctester test_pin 0 10p

* normal mode
vlow low 0 0
xmode low test_mode pin_driver
xsel low test_sel pin_driver

.control
op
let i_lna_ma = 1000 * i(v.xdut.xls.vprobe)
echo "i_lna_ma = $&i_lna_ma"
* 5 MHz steps from 1175.42 MHz put the carrier exactly on a point
noise v(rf_out) vemf lin 161 1175.42meg 1975.42meg
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.dat inoise_spectrum onoise_spectrum
.endc
.end
