v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Cascode LNA core, inductive degeneration (Ls and Lload are lumped models above this cell)} 0 -420 0 0 0.3 0.3 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=rf_in}
C {opin.sym} -400 -210 0 0 {name=p4 lab=rf_out}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=src}
C {ipin.sym} -400 -150 0 0 {name=p6 lab=vgate}

T {input DC block} -60 -360 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -300 0 0 {name=CB model=cap_mim_m3_1 W=38 L=38 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -330 0 0 {name=l1 lab=rf_in}
C {lab_pin.sym} 0 -270 0 0 {name=l2 lab=gate}
T {38x38 um, 2.9 pF: about 10x Cgs, so the block costs little of the gate swing} 40 -310 0 0 0.2 0.2 {}
C {capa.sym} 320 -300 0 0 {name=CBP value=45f}
C {lab_pin.sym} 320 -330 0 0 {name=l3 lab=rf_in}
C {lab_pin.sym} 320 -270 0 0 {name=l4 lab=vss}
T {estimate: MIM bottom plate, placed on the pad side} 360 -310 0 0 0.2 0.2 {}

T {gate feed, 42 kohm} -60 -200 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 -140 0 0 {name=RB1 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -170 0 0 {name=l5 lab=vgate}
C {lab_pin.sym} 0 -110 0 0 {name=l6 lab=rb_mid}
C {lab_pin.sym} -20 -140 0 0 {name=l7 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 -40 0 0 {name=RB2 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -70 0 0 {name=l8 lab=rb_mid}
C {lab_pin.sym} 0 -10 0 0 {name=l9 lab=gate}
C {lab_pin.sym} -20 -40 0 0 {name=l10 lab=vss}
T {2 x 21 kohm: above 40 kohm for 0.1 dB of NF, RB (CB + Cgs) = 0.15 us for start-up} 40 -100 0 0 0.2 0.2 {}

T {gate node} 320 -200 0 0 0.25 0.25 {}
C {res.sym} 320 -140 0 0 {name=RG value=0.2 footprint=1206 device=resistor m=1}
C {lab_pin.sym} 320 -170 0 0 {name=l11 lab=gate}
C {lab_pin.sym} 320 -110 0 0 {name=l12 lab=g1}
T {estimate: gate resistance, 256 fingers of 2 um contacted at both ends (48 ohm/sq poly)} 360 -150 0 0 0.2 0.2 {}
C {capa.sym} 320 -40 0 0 {name=CWG value=20f}
C {lab_pin.sym} 320 -70 0 0 {name=l13 lab=gate}
C {lab_pin.sym} 320 -10 0 0 {name=l14 lab=vss}
T {estimate: gate wiring and RB end} 360 -50 0 0 0.2 0.2 {}

T {input device M1} -60 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=M1 W=512 L=0.15 nf=256 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 130 0 1 {name=l15 lab=mid}
C {lab_pin.sym} -20 160 0 0 {name=l16 lab=g1}
C {lab_pin.sym} 20 190 0 1 {name=l17 lab=src}
C {lab_pin.sym} 20 160 0 1 {name=l18 lab=vss}
T {512 um in 2 um fingers: 4.2 mA; with the 245 fF pad node a smaller Cgs gives more gm per total input C} 80 150 0 0 0.2 0.2 {}

T {cascode M2} -60 260 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 360 0 0 {name=M2 W=384 L=0.15 nf=192 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 330 0 1 {name=l19 lab=rf_out}
C {lab_pin.sym} -20 360 0 0 {name=l20 lab=vcas}
C {lab_pin.sym} 20 390 0 1 {name=l21 lab=mid}
C {lab_pin.sym} 20 360 0 1 {name=l22 lab=vss}
T {384 um: three quarters of M1, less drain capacitance on rf_out, VDS of M1 near 0.9 V at tt} 80 350 0 0 0.2 0.2 {}
C {capa.sym} 320 360 0 0 {name=CWM value=20f}
C {lab_pin.sym} 320 330 0 0 {name=l23 lab=mid}
C {lab_pin.sym} 320 390 0 0 {name=l24 lab=vss}
T {estimate: M1 to M2 wiring} 360 350 0 0 0.2 0.2 {}

T {cascode gate, tied to vdd} 600 -200 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 660 -140 0 0 {name=RC W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 660 -170 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 660 -110 0 0 {name=l26 lab=vcas}
C {lab_pin.sym} 640 -140 0 0 {name=l27 lab=vss}
T {21 kohm with CC: 40 ns, isolates vcas from supply spikes} 700 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 -40 0 0 {name=CC model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 660 -70 0 0 {name=l28 lab=vcas}
C {lab_pin.sym} 660 -10 0 0 {name=l29 lab=vss}
T {30x30 um, 1.8 pF: 56 ohm at 1.575 GHz, an RF ground for the cascode gate} 700 -50 0 0 0.2 0.2 {}

T {load RL, 10 units in parallel} 600 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 660 160 0 0 {name=RL[9:0] W=1.41 L=4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 660 130 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 660 190 0 0 {name=l31 lab=rf_out}
C {lab_pin.sym} 640 160 0 0 {name=l32 lab=vss}
T {1.41 x 4 um unit, 1.2 kohm, the same unit as RB1 of the bias: 120 ohm sets the gain} 700 150 0 0 0.2 0.2 {}
C {capa.sym} 660 360 0 0 {name=CWO value=30f}
C {lab_pin.sym} 660 330 0 0 {name=l33 lab=rf_out}
C {lab_pin.sym} 660 390 0 0 {name=l34 lab=vss}
T {estimate: output wiring to Lload, detector and port} 700 350 0 0 0.2 0.2 {}
