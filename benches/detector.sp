GPS L1 LNA test pin rise for a -25 dBm tone in test mode
.include spice/lumped.spice
.include spice/gps_l1_lna.spice
.include benches/fixture.spice

vsupply vdd 0 {vdd}

* test mode, detector selected
vhigh high 0 {vdd}
vlow low 0 0
xmode high test_mode pin_driver
xsel low test_sel pin_driver

* tone from 10 ns on, given as the power available from 50 ohm (-25 dBm is 35.57 mV peak EMF)
.param tone_dbm=-25
vemf emf 0 dc 0 sin(0 {sqrt(8 * 50 * 1m * pow(10, tone_dbm / 10))} 1575.42meg 10n)
rsource emf board 50
xboard board rf_in board_input
xdut vdd 0 gnd_rf rf_in rf_out test_mode test_sel test_pin gps_l1_lna
xreturn gnd_rf rf_return

* mixer input and tester (meter with 10 pF)
cmixer rf_out 0 150f
ctester test_pin 0 10p
rtester test_pin 0 1meg

.control
tran 20p 310n 0 20p
meas tran pin_quiet find v(test_pin) at=10n
meas tran pin_tone find v(test_pin) at=310n
let quiet_mv = 1000 * pin_quiet
let rise = 1000 * (pin_tone - pin_quiet)
echo "quiet_mv = $&quiet_mv"
echo "rise_mv = $&rise"
.endc
.end
