v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ESD diodes at the antenna pad, about 100 fF drawn at 1575.42 MHz and tt (56 fF of junction, 44 fF of wiring), as the input match assumes} 0 -500 0 0 0.3 0.3 {}
T {Plain kit diodes: Magic extracts no _esd variant, so LVS could not match one} 0 -460 0 0 0.2 0.2 {}
C {iopin.sym} -400 -360 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -330 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -300 0 0 {name=p3 lab=rf_in}
T {diode to vss} -60 -290 0 0 0.25 0.25 {}
C {sky130_fd_pr/diode.sym} 0 -200 0 0 {name=DN model=diode_pw2nd_05v5 area=22.5 perim=103.6 spiceprefix=X}
C {lab_pin.sym} 0 -230 0 0 {name=l1 lab=rf_in}
C {lab_pin.sym} 0 -170 0 0 {name=l2 lab=vss}
T {4 stripes of 0.45 x 12.5 um, each in its own p+ ring: 104 um of edge, about 13 mA/um at the 1.33 A HBM peak (the kit gives no rating). Narrow stripes give the most edge for the capacitance, and own rings double the p+ tap contacts (312 at 600 ohm)} 40 -210 0 0 0.2 0.2 {}
T {diode to vdd} -60 -90 0 0 0.25 0.25 {}
C {sky130_fd_pr/diode.sym} 0 0 0 0 {name=DP model=diode_pd2nw_05v5 area=31.5 perim=105.04 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l4 lab=rf_in}
T {4 stripes of 0.63 x 12.5 um on shared n+ ring bars: 105 um of edge, as DN. Reverse biased at the supply, its junction costs about a third of DN's per unit area, so the stripes are wide enough for two rows of p+ contacts (288 at 600 ohm)} 40 -10 0 0 0.2 0.2 {}
