Unilateral two-port of known S-parameters for the S11 and Touchstone readers
* S11 = 1/3 (100 ohm shunt), S22 = -3/7 (20 ohm shunt) and S12 = 0, so mu = 1 / |S22| = 7/3

vport1 port1 0 dc 0 ac 1 portnum 1 z0 50
vport2 port2 0 dc 0 ac 0 portnum 2 z0 50
rin port1 0 100
rout port2 0 20
gforward port2 0 port1 0 30m

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 41 1555meg 1595meg
let s11 = 2 * v(port1) - 1
let s11_real = real(s11)
let s11_imag = imag(s11)
wrdata s11.dat s11_real s11_imag
sp dec 40 100meg 10g
let Rbase = 50
wrs2p core.s2p
.endc
.end
