GPS L1 LNA in its package, noise figure against the 50 ohm source at 290 K
.include spice/lumped.spice
.include spice/gps_l1_lna.spice
.include benches/fixture.spice

* supply on the board, bond wires to the chip
vsupply supply 0 {vdd}
xpackage supply vdd vss gnd_rf package
xdut vdd vss gnd_rf rf_in rf_out test_mode test_sel test_pin gps_l1_lna

* source on the board, pad on the chip; the source's 290 K noise is added back by the measurement
vemf emf 0 dc 0 ac 1
rsource emf board 50 noisy=0
xboard board rf_in vss package_input

* mixer input on the chip, tester on the board
cmixer rf_out vss 150f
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
noise v(rf_out, vss) vemf lin 161 1175.42meg 1975.42meg
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.dat inoise_spectrum onoise_spectrum
.endc
.end
