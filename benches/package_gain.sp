GPS L1 LNA in its package, gain from source EMF to rf_out and supply ripple
.include spice/lumped.spice
.include spice/gps_l1_lna.spice
.include benches/fixture.spice

* supply on the board, bond wires to the chip
vsupply supply 0 {vdd}
xpackage supply vdd vss gnd_rf package
xdut vdd vss gnd_rf rf_in rf_out test_mode test_sel test_pin gps_l1_lna

* source on the board, pad on the chip
vemf emf 0 dc 0 ac 1
rsource emf board 50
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
ac lin 1 1575.42meg 1575.42meg
let gain = db((v(rf_out) - v(vss)) / v(emf))
let ripple = db((v(vdd) - v(vss)) / v(emf))
echo "gain_db = $&gain"
echo "ripple_db = $&ripple"
.endc
.end
