GPS L1 LNA bias point: M1's current, the test copy and the cascode gate
.include spice/lumped.spice
.include spice/gps_l1_lna.spice
.include benches/fixture.spice

vsupply vdd 0 {vdd}

* test mode with the bias copy on the pin, held at half the supply by the tester
xmode vdd test_mode pin_driver
xsel vdd test_sel pin_driver
vemf emf 0 dc 0
rsource emf board 50
xboard board rf_in board_input
xdut vdd 0 gnd_rf rf_in rf_out test_mode test_sel dut_pin gps_l1_lna
xreturn gnd_rf rf_return
cmixer rf_out 0 150f
vcopy dut_pin test_pin 0
etester force 0 vdd 0 0.5
rtester force test_pin 1k
ctester test_pin 0 10p

.control
op
let i_lna = 1000 * i(v.xdut.xls.vprobe)
let i_copy = 1e6 * i(vcopy)
let vcas = v(xdut.vcas)
* a dead bias is printed as it is, so the rows fail on it
echo "i_lna_ma = $&i_lna"
echo "i_copy_ua = $&i_copy"
echo "vcas_v = $&vcas"
.endc
.end
