GPS L1 LNA supply power in normal and test modes
.include spice/lumped.spice
.include spice/gps_l1_lna.spice
.include benches/fixture.spice

* supply ramp, then the modes in turn: normal, detector to the pin, bias copy to the pin
vsupply vdd 0 pwl(0 0 10u {vdd})
vmode mode_level 0 pwl(0 0 20u 0 20.001u {vdd})
vsel sel_level 0 pwl(0 0 25u 0 25.001u {vdd})
xmode mode_level test_mode pin_driver
xsel sel_level test_sel pin_driver

vemf emf 0 dc 0
rsource emf board 50
xboard board rf_in board_input
xdut vdd 0 gnd_rf rf_in rf_out test_mode test_sel test_pin gps_l1_lna
xreturn gnd_rf rf_return

* mixer input and tester (meter with 10 pF)
cmixer rf_out 0 150f
ctester test_pin 0 10p
rtester test_pin 0 1meg

.control
tran 20n 29u
let isupply = -i(vsupply)
meas tran i_normal avg isupply from=17u to=19u
meas tran i_detector avg isupply from=22u to=24u
meas tran i_copy avg isupply from=27u to=29u
let supply = v(vdd)
meas tran v_normal avg supply from=17u to=19u
let p_normal = 1000 * i_normal * v_normal
let p_detector = 1000 * i_detector * v_normal
let p_copy = 1000 * i_copy * v_normal
compose p_modes values $&p_normal $&p_detector $&p_copy
let p_worst = vecmax(p_modes)
echo "power_normal_mw = $&p_normal"
echo "power_detector_mw = $&p_detector"
echo "power_copy_mw = $&p_copy"
echo "power_mw = $&p_worst"
.endc
.end
