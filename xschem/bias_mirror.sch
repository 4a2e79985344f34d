v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias mirror: M1 replica with its own cascode, vcas, detector bias and test copy, all from the cgm_bias PMOS unit} 0 -500 0 0 0.3 0.3 {}
C {iopin.sym} -400 -360 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -330 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -300 0 0 {name=p3 lab=pbias}
C {opin.sym} -400 -270 0 0 {name=p4 lab=vgate}
C {opin.sym} -400 -240 0 0 {name=p5 lab=vcas}
C {opin.sym} -400 -210 0 0 {name=p6 lab=vgb}
C {opin.sym} -400 -180 0 0 {name=p7 lab=nsink}
C {opin.sym} -400 -150 0 0 {name=p8 lab=icopy}
T {M1 replica feed} -60 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -320 0 0 {name=MR[35:0] W=16 L=1 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -350 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -320 0 0 {name=l2 lab=pbias}
C {lab_pin.sym} 20 -290 0 1 {name=l3 lab=vrep}
C {lab_pin.sym} 20 -320 0 1 {name=l4 lab=vdd}
T {36 separate double units (two of the W 8 nf 2 unit), 420 uA: the replica at M1's density plus the drop across Ls's loss, common centroid in layout} 80 -330 0 0 0.2 0.2 {}
T {M1 replica and its cascode} -60 -200 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -120 0 0 {name=MRC W=32 L=0.15 nf=16 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -150 0 1 {name=l5 lab=vrep}
C {lab_pin.sym} -20 -120 0 0 {name=l6 lab=vcas}
C {lab_pin.sym} 20 -90 0 1 {name=l7 lab=xrep}
C {lab_pin.sym} 20 -120 0 1 {name=l8 lab=vss}
T {copy of M2 at its density (32 um for 420 uA): sits at vcas, so the replica's VDS equals M1's} 80 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MREP W=48 L=0.15 nf=24 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 30 0 1 {name=l9 lab=xrep}
C {lab_pin.sym} -20 60 0 0 {name=l10 lab=vrep}
C {lab_pin.sym} 20 90 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 60 0 1 {name=l12 lab=vss}
T {24 of M1's 2 um fingers (1:6.3), so M1 carries 2.3 mA; 48 um holds the current's sigma under 5% with each finger drawn and simulated alone} 80 50 0 0 0.2 0.2 {}
T {gate filter} 700 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 760 -320 0 0 {name=RF W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 760 -350 0 0 {name=l13 lab=vrep}
C {lab_pin.sym} 760 -290 0 0 {name=l14 lab=vgate}
C {lab_pin.sym} 740 -320 0 0 {name=l15 lab=vss}
T {21 kohm, the unit of RB in lna_core: no DC current, so no offset} 800 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 -160 0 0 {name=CF model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 760 -190 0 0 {name=l16 lab=vgate}
C {lab_pin.sym} 760 -130 0 0 {name=l17 lab=vss}
T {0.82 pF: 17 ns with RF, and 120 ohm at 1575.42 MHz, an RF ground for the far end of RB} 800 -170 0 0 0.2 0.2 {}
T {cascode gate vcas} 700 -40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 60 0 0 {name=MV[3:0] W=8 L=1 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 780 30 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 740 60 0 0 {name=l19 lab=pbias}
C {lab_pin.sym} 780 90 0 1 {name=l20 lab=vcas}
C {lab_pin.sym} 780 60 0 1 {name=l21 lab=vdd}
T {4 units, 23 uA: rises with pbias at start-up, 0.34 V left at ff_hot and 1.62 V} 840 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 240 0 0 {name=MCD W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 780 210 0 1 {name=l22 lab=vcas}
C {lab_pin.sym} 740 240 0 0 {name=l23 lab=vcas}
C {lab_pin.sym} 780 270 0 1 {name=l24 lab=ndrop}
C {lab_pin.sym} 780 240 0 1 {name=l25 lab=vss}
T {one finger of M2 at M2's density: vcas tracks VGS2 with the same body effect} 840 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 760 400 0 0 {name=RD W=0.35 L=16 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 760 370 0 0 {name=l26 lab=ndrop}
C {lab_pin.sym} 760 430 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 740 400 0 0 {name=l28 lab=vss}
T {W 0.35 L 16, 17 kohm: VDS of M1 0.30 to 0.49 V over the corners, under VGS1 - Vdsat2 so the replica's cascode stays saturated} 800 390 0 0 0.2 0.2 {}
T {detector gate bias} 1500 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 -320 0 0 {name=MPG W=5.74 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 -350 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1540 -320 0 0 {name=l30 lab=pbias}
C {lab_pin.sym} 1580 -290 0 1 {name=l31 lab=vgb}
C {lab_pin.sym} 1580 -320 0 1 {name=l32 lab=vdd}
T {W 5.74 at the unit's L: 4.0 uA at tt, the current the follower bias was sized for} 1640 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -160 0 0 {name=MNG W=0.42 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 -190 0 1 {name=l33 lab=vgb}
C {lab_pin.sym} 1540 -160 0 0 {name=l34 lab=vgb}
C {lab_pin.sym} 1580 -130 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1580 -160 0 1 {name=l36 lab=vss}
T {W 0.42 L 4, the diode env_detector was designed with: 1.18 V at tt} 1640 -170 0 0 0.2 0.2 {}
T {detector sink bias} 1500 -40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 60 0 0 {name=MPS W=3.1 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 30 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1540 60 0 0 {name=l38 lab=pbias}
C {lab_pin.sym} 1580 90 0 1 {name=l39 lab=nsink}
C {lab_pin.sym} 1580 60 0 1 {name=l40 lab=vdd}
T {W 3.1 at the unit's L: 2.5 uA at tt} 1640 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 220 0 0 {name=MNS W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 190 0 1 {name=l41 lab=nsink}
C {lab_pin.sym} 1540 220 0 0 {name=l42 lab=nsink}
C {lab_pin.sym} 1580 250 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1580 220 0 1 {name=l44 lab=vss}
T {W 1 L 2, the same device as the four sinks in env_detector: 10 uA there} 1640 210 0 0 0.2 0.2 {}
T {test copy} 1500 340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 440 0 0 {name=MC[1:0] W=8 L=1 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 410 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1540 440 0 0 {name=l46 lab=pbias}
C {lab_pin.sym} 1580 470 0 1 {name=l47 lab=icopy}
C {lab_pin.sym} 1580 440 0 1 {name=l48 lab=vdd}
T {2 reference units, 11.7 uA at tt into the test pin} 1640 430 0 0 0.2 0.2 {}
T {start-up clamp} -60 240 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=MCL W=6 L=0.3 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 290 0 1 {name=l40 lab=vrep}
C {lab_pin.sym} -20 320 0 0 {name=l41 lab=vrep}
C {lab_pin.sym} 20 350 0 1 {name=l42 lab=xrep}
C {lab_pin.sym} 20 320 0 1 {name=l43 lab=vss}
T {Diode across MRC. While vcas is still low at power-up, MRC is off and the PMOS feed would pull vrep, and M1's gate, to the rail (M1 peaked at 3.4 to 4.1 times its current in a 100 ns ramp). MCL hands the feed to MREP instead, so vrep starts near its final value and M1 peaks at 1.5 times at most. In operation it sees about 0.35 V and stays off} 80 310 0 0 0.2 0.2 {}
