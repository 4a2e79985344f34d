GPS L1 LNA bias start-up after a supply ramp from 0 V
.include spice/lumped.spice
.include spice/gps_l1_lna.spice
.include benches/fixture.spice

* Ramp length, and a record of three ramps and at least 30 us. A current that ends
* outside its band reads the record's end, which must lie past the 20 us row.
.param ramp=10u
.param record={max(3*ramp, 30u)}

* supply and pins ramp together; test mode with the bias copy on the pin
vsupply vdd 0 pwl(0 0 {ramp} {vdd})
xmode vdd test_mode pin_driver
xsel vdd test_sel pin_driver

vemf emf 0 dc 0
rsource emf board 50
xboard board rf_in board_input
xdut vdd 0 gnd_rf rf_in rf_out test_mode test_sel dut_pin gps_l1_lna
xreturn gnd_rf rf_return
cmixer rf_out 0 150f

* The copy is read where it leaves the macro. The tester source's own current
* would also carry the charging current of the 10 pF while the pin ramps.
vcopy dut_pin test_pin 0

* tester forcing half the supply through its own resistance
etester_level force 0 vdd 0 0.5
vtester force sense 0
rtester sense test_pin 1k
ctester test_pin 0 10p

.tran {record/1500} {record}

.control
run
let i_lna = i(v.xdut.xls.vprobe)
let i_copy = i(vcopy)
set wr_singlescale
set wr_vecnames
wrdata startup.dat i_lna i_copy
.endc
.end
