* Board and load around the macro in every testbench

* off-chip Lg, one value for both input subcircuits below
.param lg_board=14.58n

* off-chip Lg (Q 30) and the 200 fF pad
.subckt board_input in pad lg={lg_board}
xlg in pad lumped_inductor l={lg} q=30
cpad pad 0 200f
.ends

* gnd_rf's own bond wire, a down-bond of 0.5 nH (Q 20) to the board's ground
.subckt rf_return chip
xbond chip 0 lumped_inductor l=0.5n q=20
.ends

* logic pin driven by the tester through its own resistance
.subckt pin_driver level pin
rdrive level pin 1k
cpin pin 0 2p
.ends

* package: bond wires of 1 nH (Q 20) from the board's supply and ground (0) to the
* chip's vdd and vss, and gnd_rf's down-bond
.subckt package supply vdd vss gnd_rf
xvdd supply vdd lumped_inductor l=1n q=20
xvss vss 0 lumped_inductor l=1n q=20
xreturn gnd_rf rf_return
.ends

* off-chip Lg as in board_input, with the pad's 200 fF on the chip's own vss
.subckt package_input in pad vss lg={lg_board}
xlg in pad lumped_inductor l={lg} q=30
cpad pad vss 200f
.ends
