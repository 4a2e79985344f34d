* Board and load around the macro in every testbench

* off-chip Lg (Q 30) and the 200 fF pad
.subckt board_input in pad lg=19.72n
xlg in pad lumped_inductor l={lg} q=30
cpad pad 0 200f
.ends

* logic pin driven by the tester through its own resistance
.subckt pin_driver level pin
rdrive level pin 1k
cpin pin 0 2p
.ends
