GPS L1 LNA S-parameters, input match with Lg into the real load and stability of rf_in to rf_out
.include spice/lumped.spice
.include spice/gps_l1_lna.spice
.include benches/fixture.spice

vsupply vdd 0 {vdd}

* Port 1 is DC-coupled, as the real source is, so rf_in and the ESD diodes sit at 0 V.
* Port 2 is DC-blocked to keep it off the tank's bias, and its block is 0 F (open) in the
* S11 run so that rf_out sees only its own load there.
.param port2_block=0
vport1 board 0 dc 0 ac 1 portnum 1 z0 50
xboard board rf_in board_input
vport2 port2 0 dc 0 ac 0 portnum 2 z0 50
cblock2 port2 rf_out {port2_block}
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
let rf_in_v = v(rf_in)
echo "rf_in_v = $&rf_in_v"

* S11 at the board side of Lg, port 1 being an EMF of 1 V behind 50 ohm
ac lin 41 1555meg 1595meg
let s11 = 2 * v(board) - 1
let s11_real = real(s11)
let s11_imag = imag(s11)
set wr_singlescale
set wr_vecnames
wrdata s11.dat s11_real s11_imag

* Lg shorted and port 2 connected for the core's own two-port
alterparam port2_block=10n
alterparam board_input lg=1f
reset
sp dec 40 100meg 10g
* wrs2p takes the file's reference impedance from Rbase in the current plot
let Rbase = 50
wrs2p core.s2p
.endc
.end
