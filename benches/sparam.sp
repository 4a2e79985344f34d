GPS L1 LNA S-parameters, input match with Lg and stability of rf_in to rf_out
.include spice/lumped.spice
.include spice/gps_l1_lna.spice
.include benches/fixture.spice

vsupply vdd 0 {vdd}

* ports, DC-blocked so they load no bias point
vport1 port1 0 dc 0 ac 1 portnum 1 z0 50
cblock1 port1 board 10n
xboard board rf_in board_input
* DC return for the blocked input, which the RF source gives in the other testbenches
rbleed board 0 10meg
vport2 port2 0 dc 0 ac 1 portnum 2 z0 50
cblock2 port2 rf_out 10n
xdut vdd 0 rf_in rf_out test_mode test_sel test_pin gps_l1_lna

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
sp lin 41 1555meg 1595meg
* wrs2p takes the file's reference impedance from Rbase in the current plot
let Rbase = 50
wrs2p band.s2p

* Lg shorted for the core's own two-port
alterparam board_input lg=1f
reset
sp dec 40 100meg 10g
let Rbase = 50
wrs2p core.s2p
.endc
.end
