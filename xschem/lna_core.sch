v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Cascode LNA core, inductive degeneration (Ls and Lload are lumped models above this cell)} 0 -500 0 0 0.3 0.3 {}
C {iopin.sym} -400 -360 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -330 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -300 0 0 {name=p3 lab=rf_in}
C {opin.sym} -400 -270 0 0 {name=p4 lab=rf_out}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=tank}
C {iopin.sym} -400 -210 0 0 {name=p6 lab=src}
C {ipin.sym} -400 -180 0 0 {name=p7 lab=vgate}
C {ipin.sym} -400 -150 0 0 {name=p8 lab=vcas}
T {input DC block} -60 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -340 0 0 {name=CB model=cap_mim_m3_1 W=38 L=38 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -370 0 0 {name=l1 lab=gin}
C {lab_pin.sym} 0 -310 0 0 {name=l2 lab=rf_in}
T {38x38 um, 2.9 pF: about 9x Cgs, so the block costs little of the gate swing} 40 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 360 -340 0 0 {name=RGS W=20 L=3.3 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 360 -370 0 0 {name=l3 lab=gin}
C {lab_pin.sym} 360 -310 0 0 {name=l4 lab=gate}
T {W 20 L 3.3, 8 ohm (about 13 with its contacts): keeps the input's real part positive up to 10 GHz, where M1's source turns capacitive} 400 -350 0 0 0.2 0.2 {}
T {gate feed} -60 -240 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 -160 0 0 {name=RB1 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -190 0 0 {name=l5 lab=vgate}
C {lab_pin.sym} 0 -130 0 0 {name=l6 lab=rb_mid}
C {lab_pin.sym} -20 -160 0 0 {name=l7 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 -60 0 0 {name=RB2 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -90 0 0 {name=l8 lab=rb_mid}
C {lab_pin.sym} 0 -30 0 0 {name=l9 lab=gate}
C {lab_pin.sym} -20 -60 0 0 {name=l10 lab=vss}
T {2 x 21 kohm: above 40 kohm for 0.1 dB of NF, RB (CB + Cgs) = 0.14 us for start-up} 40 -70 0 0 0.2 0.2 {}
T {input device M1} -60 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=M1 W=302 L=0.15 nf=151 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 90 0 1 {name=l11 lab=mid}
C {lab_pin.sym} -20 120 0 0 {name=l12 lab=gate}
C {lab_pin.sym} 20 150 0 1 {name=l13 lab=src}
C {lab_pin.sym} 20 120 0 1 {name=l14 lab=vss}
T {302 um in 151 fingers of 2 um at 2.3 mA (7.6 uA/um): the contour method's least NF at that current, where S11 keeps more margin than at the least current} 80 110 0 0 0.2 0.2 {}
T {cascode M2} -60 220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M2 W=172 L=0.15 nf=86 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 270 0 1 {name=l15 lab=tank}
C {lab_pin.sym} -20 300 0 0 {name=l16 lab=vcas}
C {lab_pin.sym} 20 330 0 1 {name=l17 lab=mid}
C {lab_pin.sym} 20 300 0 1 {name=l18 lab=vss}
T {172 um, 0.57 of M1 as in the textbook's worked example: 13 uA/um} 80 290 0 0 0.2 0.2 {}
T {cascode gate decoupling} 700 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 -340 0 0 {name=CC[3:0] model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 760 -370 0 0 {name=l19 lab=vcas}
C {lab_pin.sym} 760 -310 0 0 {name=l20 lab=vss}
T {4 x 30x30 um, 7.2 pF: 14 ohm at 1575.42 MHz, so the cascode gate costs little gain} 800 -350 0 0 0.2 0.2 {}
T {load RL} 700 -240 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 760 -160 0 0 {name=RL[2:0] W=1.41 L=4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 760 -190 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 760 -130 0 0 {name=l22 lab=tank}
C {lab_pin.sym} 740 -160 0 0 {name=l23 lab=vss}
T {3 units of 1.2 kohm in parallel with a string of 2, 343 ohm, all of the unit of RB1 in cgm_bias: the contour script's pick with the drawn gate wiring, Lload's loss and the 150 fF} 800 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1060 -160 0 0 {name=RS1 W=1.41 L=4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1060 -190 0 0 {name=l32 lab=vdd}
C {lab_pin.sym} 1060 -130 0 0 {name=l33 lab=rl_string}
C {lab_pin.sym} 1040 -160 0 0 {name=l34 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1060 -60 0 0 {name=RS2 W=1.41 L=4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1060 -90 0 0 {name=l35 lab=rl_string}
C {lab_pin.sym} 1060 -30 0 0 {name=l36 lab=tank}
C {lab_pin.sym} 1040 -60 0 0 {name=l37 lab=vss}
T {output tuning} 700 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 20 0 0 {name=CT model=cap_mim_m3_1 W=17.7 L=17.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 760 -10 0 0 {name=l24 lab=tank}
C {lab_pin.sym} 760 50 0 0 {name=l25 lab=vdd}
T {17.7x17.7 um, 0.65 pF: tunes Lload of 9.9 nH with the mixer load, detector, M2's drain and the drawn wiring. Returned to vdd, so the tank closes inside the cell and its current never crosses the supply bond wires} 800 10 0 0 0.2 0.2 {}
T {output isolation} 700 120 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_generic_po.sym} 760 200 0 0 {name=RISO W=10 L=2.1 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 760 170 0 0 {name=l26 lab=tank}
C {lab_pin.sym} 760 230 0 0 {name=l27 lab=rf_out}
T {W 10 L 2.1, 10 ohm: costs little into the mixer's 150 fF at 1575.42 MHz, but damps the output at 10 GHz, so mu stays above 1} 800 190 0 0 0.2 0.2 {}
T {supply decoupling} 1500 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -320 0 0 {name=MD[11:0] W=400 L=4 nf=40 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 -350 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 1540 -320 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 1580 -290 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 1580 -320 0 1 {name=l31 lab=vss}
T {12 x W 400 L 4 in 10 um fingers, 152 pF of gate oxide: with 1 nH on each supply bond wire the vdd ripple stays near -35 dB of the EMF at 1575.42 MHz. The channel of the 4 um fingers (about 0.2 ohm in all) and the bond wires damp the 290 MHz supply resonance, so mu stays above 1 there} 1640 -330 0 0 0.2 0.2 {}
