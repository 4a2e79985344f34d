v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ESD pair at the antenna pad, about 100 fF drawn at 1575.42 MHz and tt (37 fF in DN, 22 fF in DP, 41 fF of wiring), as the input match assumes} 0 -500 0 0 0.3 0.3 {}
T {Plain kit devices: Magic extracts no _esd variant of either, so LVS could not match one} 0 -460 0 0 0.2 0.2 {}
C {iopin.sym} -400 -360 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -330 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -300 0 0 {name=p3 lab=rf_in}
T {grounded-gate NMOS to vss} -60 -290 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=DN W=52.8 L=0.25 nf=12 mult=1 model=nfet_01v8 spiceprefix=X
ad=7.656 pd=56.28 as=15.312 ps=112.56 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=rf_in}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 20 -170 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 20 -200 0 1 {name=l6 lab=vss}
T {6 units of 2 fingers of 4.4 um, each unit in a p+ ring of its own, drain in the middle: 56 um of drain edge, the most that the 100 fF leaves.
The kit's diode_pw2nd_05v5 is not used, because its sidewall (php 0.2 V) stops ngspice's transient once it is forward biased by 0.1 V.
The drain-body junction takes the negative zap, with the channel, and DP the positive one (the model has no snapback).
L 0.25: the model's drain charge steps at VDS = 0 by an amount that grows with L (at ff_hot 9 fF here, 19 fF at L 0.5),
and the channel's leakage from rf_in stays under the junction's own (0.3 nA at 1.98 V and ff_hot).
Junctions as drawn (0.29 um strips, a source at each end of each unit).
78 n+ drain contacts (182 ohm) and 228 p+ tap contacts (600 ohm): 5 ohm in series with the junction} 40 -250 0 0 0.2 0.2 {}
T {diode to vdd} -60 -90 0 0 0.25 0.25 {}
C {sky130_fd_pr/diode.sym} 0 0 0 0 {name=DP model=diode_pd2nw_05v5 area=31.5 perim=105.04 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l4 lab=rf_in}
T {4 stripes of 0.63 x 12.5 um on shared n+ ring bars: 105 um of edge. Reverse biased at the supply, its junction costs about a third of an n+ junction's at 0 V per unit area, so the stripes are wide enough for two rows of p+ contacts (288 at 600 ohm)} 40 -10 0 0 0.2 0.2 {}
