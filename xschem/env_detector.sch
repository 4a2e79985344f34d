v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -80 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -60 0 0 {name=p3 lab=in}
C {opin.sym} -400 -40 0 0 {name=p4 lab=out}
C {ipin.sym} -400 -20 0 0 {name=p5 lab=vgb}
C {ipin.sym} -400 0 0 0 {name=p6 lab=nsink}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=gate}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=in}
T {W 6 L 6: 76 fF, so 0.92 of the swing reaches the gate as drawn. Bottom plate on in} 20 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=R1 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -30 0 0 {name=l3 lab=vgb}
C {lab_pin.sym} 200 30 0 0 {name=l4 lab=bias1}
C {lab_pin.sym} 180 0 0 0 {name=l5 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 350 0 0 0 {name=R2 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 350 -30 0 0 {name=l6 lab=bias1}
C {lab_pin.sym} 350 30 0 0 {name=l7 lab=bias2}
C {lab_pin.sym} 330 0 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 500 0 0 0 {name=R3 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 -30 0 0 {name=l9 lab=bias2}
C {lab_pin.sym} 500 30 0 0 {name=l10 lab=bias3}
C {lab_pin.sym} 480 0 0 0 {name=l11 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 650 0 0 0 {name=R4 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 650 -30 0 0 {name=l12 lab=bias3}
C {lab_pin.sym} 650 30 0 0 {name=l13 lab=gate}
C {lab_pin.sym} 630 0 0 0 {name=l14 lab=vss}
T {4 units W 0.35 L 20: 83 kohm, 7 ns with the gate node} 200 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M1 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 270 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} -20 300 0 0 {name=l16 lab=gate}
C {lab_pin.sym} 20 330 0 1 {name=l17 lab=out}
C {lab_pin.sym} 20 300 0 1 {name=l18 lab=vss}
T {W 2 L 0.15: 5 uA/um, just below threshold so the peaks rectify, small gate load} 40 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 250 300 0 0 {name=C2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 250 270 0 0 {name=l19 lab=out}
C {lab_pin.sym} 250 330 0 0 {name=l20 lab=vss}
T {W 20 L 20: 0.82 pF, 4 mV ripple at 10 uA} 270 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 550 300 0 0 {name=M2 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 570 270 0 1 {name=l21 lab=out}
C {lab_pin.sym} 530 300 0 0 {name=l22 lab=nsink}
C {lab_pin.sym} 570 330 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 570 300 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 300 0 0 {name=M3 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 270 0 1 {name=l25 lab=out}
C {lab_pin.sym} 680 300 0 0 {name=l26 lab=nsink}
C {lab_pin.sym} 720 330 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 720 300 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 850 300 0 0 {name=M4 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 870 270 0 1 {name=l29 lab=out}
C {lab_pin.sym} 830 300 0 0 {name=l30 lab=nsink}
C {lab_pin.sym} 870 330 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 870 300 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=M5 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 270 0 1 {name=l33 lab=out}
C {lab_pin.sym} 980 300 0 0 {name=l34 lab=nsink}
C {lab_pin.sym} 1020 330 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1020 300 0 1 {name=l36 lab=vss}
T {4 separate copies of the nsink diode (W 1 L 2, 2.5 uA): 10 uA} 530 420 0 0 0.2 0.2 {}
