GPS L1 LNA bias start-up after a 10 us supply ramp
.include spice/lumped.spice
.include spice/gps_l1_lna.spice
.include benches/fixture.spice

* supply and pins ramp together; test mode with the bias copy on the pin
vsupply vdd 0 pwl(0 0 10u {vdd})
xmode vdd test_mode pin_driver
xsel vdd test_sel pin_driver

vemf emf 0 dc 0
rsource emf board 50
xboard board rf_in board_input
xdut vdd 0 rf_in rf_out test_mode test_sel test_pin gps_l1_lna
cmixer rf_out 0 150f

* tester forcing half the supply through its own resistance
etester_level force 0 vdd 0 0.5
vtester force sense 0
rtester sense test_pin 1k
ctester test_pin 0 10p

.control
tran 20n 30u
let i_lna = i(v.xdut.xls.vprobe)
let i_copy = -i(vtester)
set wr_singlescale
set wr_vecnames
wrdata startup.dat i_lna i_copy
.endc
.end
