GPS L1 LNA gain from source EMF to rf_out
.include spice/lumped.spice
.include spice/gps_l1_lna.spice
.include benches/fixture.spice

vsupply vdd 0 {vdd}
vemf emf 0 dc 0 ac 1
rsource emf board 50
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
ac lin 1 1575.42meg 1575.42meg
let gain = db(v(rf_out))
echo "gain_db = $&gain"
.endc
.end
