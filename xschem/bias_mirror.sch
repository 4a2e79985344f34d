v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias mirror: M1 replica, detector bias and test copy, all from the cgm_bias PMOS unit (W 8 L 1 nf 2, 6.85 uA at tt)} 0 -500 0 0 0.3 0.3 {}
C {iopin.sym} -400 -360 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -330 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -300 0 0 {name=p3 lab=pbias}
C {opin.sym} -400 -270 0 0 {name=p4 lab=vgate}
C {opin.sym} -400 -240 0 0 {name=p5 lab=vgb}
C {opin.sym} -400 -210 0 0 {name=p6 lab=nsink}
C {opin.sym} -400 -180 0 0 {name=p7 lab=icopy}

T {M1 replica feed} -60 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -320 0 0 {name=MR[11:0] W=8 L=1 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -350 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -320 0 0 {name=l2 lab=pbias}
C {lab_pin.sym} 20 -290 0 1 {name=l3 lab=vrep}
C {lab_pin.sym} 20 -320 0 1 {name=l4 lab=vdd}
T {12 separate reference units, 82 uA: one mismatch draw each, laid out in common centroid} 80 -330 0 0 0.2 0.2 {}

T {M1 replica} -60 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -120 0 0 {name=MREP W=10 L=0.15 nf=5 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -150 0 1 {name=l5 lab=vrep}
C {lab_pin.sym} -20 -120 0 0 {name=l6 lab=vrep}
C {lab_pin.sym} 20 -90 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -120 0 1 {name=l8 lab=vss}
T {5 of M1's 2 um fingers at 16.4 uA each (1:51.2), so M1 carries 4.2 mA} 80 -130 0 0 0.2 0.2 {}
T {five fingers rather than one hold the replica's share of M1's spread near 5%} 80 -105 0 0 0.2 0.2 {}

T {gate filter} 700 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 760 -320 0 0 {name=RF W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 760 -350 0 0 {name=l9 lab=vrep}
C {lab_pin.sym} 760 -290 0 0 {name=l10 lab=vgate}
C {lab_pin.sym} 740 -320 0 0 {name=l11 lab=vss}
T {21 kohm, the unit of RB in lna_core: no DC current, so no offset} 800 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 -120 0 0 {name=CF model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 760 -150 0 0 {name=l12 lab=vgate}
C {lab_pin.sym} 760 -90 0 0 {name=l13 lab=vss}
T {0.82 pF: 17 ns with RF, far below the 8 us of cgm_bias, and 120 ohm at 1575.42 MHz, an RF ground for the far end of RB} 800 -130 0 0 0.2 0.2 {}

T {detector gate bias} -60 0 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=MPG W=4.9 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 70 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} -20 100 0 0 {name=l15 lab=pbias}
C {lab_pin.sym} 20 130 0 1 {name=l16 lab=vgb}
C {lab_pin.sym} 20 100 0 1 {name=l17 lab=vdd}
T {W 4.9 at the unit's L: 4.0 uA at tt, the current the follower bias was sized for} 80 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MNG W=0.42 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 230 0 1 {name=l18 lab=vgb}
C {lab_pin.sym} -20 260 0 0 {name=l19 lab=vgb}
C {lab_pin.sym} 20 290 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 20 260 0 1 {name=l21 lab=vss}
T {W 0.42 L 4, the diode env_detector was designed with: 1.18 V at tt} 80 250 0 0 0.2 0.2 {}

T {detector sink bias} 700 0 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 100 0 0 {name=MPS W=2.65 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 780 70 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 740 100 0 0 {name=l23 lab=pbias}
C {lab_pin.sym} 780 130 0 1 {name=l24 lab=nsink}
C {lab_pin.sym} 780 100 0 1 {name=l25 lab=vdd}
T {W 2.65 at the unit's L: 2.5 uA at tt} 840 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 260 0 0 {name=MNS W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 780 230 0 1 {name=l26 lab=nsink}
C {lab_pin.sym} 740 260 0 0 {name=l27 lab=nsink}
C {lab_pin.sym} 780 290 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 780 260 0 1 {name=l29 lab=vss}
T {W 1 L 2, the same device as the four sinks in env_detector: 10 uA there} 840 250 0 0 0.2 0.2 {}

T {test copy} -60 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=MC[1:0] W=8 L=1 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 450 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} -20 480 0 0 {name=l31 lab=pbias}
C {lab_pin.sym} 20 510 0 1 {name=l32 lab=icopy}
C {lab_pin.sym} 20 480 0 1 {name=l33 lab=vdd}
T {2 reference units, 13.7 uA at tt. With the pin held at 0.9 V the drain keeps 0.72 V against a VDSAT of 0.13 V at ss_cold} 80 470 0 0 0.2 0.2 {}

T {estimated wire loads} 700 380 0 0 0.25 0.25 {}
C {capa.sym} 760 480 0 0 {name=CWP value=30f}
C {lab_pin.sym} 760 450 0 0 {name=l34 lab=pbias}
C {lab_pin.sym} 760 510 0 0 {name=l35 lab=vss}
C {capa.sym} 860 480 0 0 {name=CWR value=5f}
C {lab_pin.sym} 860 450 0 0 {name=l36 lab=vrep}
C {lab_pin.sym} 860 510 0 0 {name=l37 lab=vss}
C {capa.sym} 960 480 0 0 {name=CWG value=20f}
C {lab_pin.sym} 960 450 0 0 {name=l38 lab=vgate}
C {lab_pin.sym} 960 510 0 0 {name=l39 lab=vss}
C {capa.sym} 1060 480 0 0 {name=CWB value=10f}
C {lab_pin.sym} 1060 450 0 0 {name=l40 lab=vgb}
C {lab_pin.sym} 1060 510 0 0 {name=l41 lab=vss}
C {capa.sym} 1160 480 0 0 {name=CWS value=10f}
C {lab_pin.sym} 1160 450 0 0 {name=l42 lab=nsink}
C {lab_pin.sym} 1160 510 0 0 {name=l43 lab=vss}
C {capa.sym} 1260 480 0 0 {name=CWC value=20f}
C {lab_pin.sym} 1260 450 0 0 {name=l44 lab=icopy}
C {lab_pin.sym} 1260 510 0 0 {name=l45 lab=vss}
T {pbias along the unit array, vgate to RB, vgb and nsink to the detector, icopy to the mux} 700 540 0 0 0.2 0.2 {}
