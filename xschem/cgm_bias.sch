v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Constant-gm beta multiplier, K = 8, with start-up} 0 -500 0 0 0.3 0.3 {}
C {iopin.sym} -400 -360 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -330 0 0 {name=p2 lab=vss}
C {opin.sym} -400 -300 0 0 {name=p3 lab=pbias}
T {PMOS mirror} -60 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -320 0 0 {name=MPD[11:0] W=8 L=1 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -350 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -320 0 0 {name=l2 lab=pbias}
C {lab_pin.sym} 20 -290 0 1 {name=l3 lab=pbias}
C {lab_pin.sym} 20 -320 0 1 {name=l4 lab=vdd}
T {12 units of W 8 L 1, 5.9 uA each at tt: the unit that bias_mirror counts its copies in} 80 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -320 0 0 {name=MPM[11:0] W=8 L=1 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -350 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 580 -320 0 0 {name=l6 lab=pbias}
C {lab_pin.sym} 620 -290 0 1 {name=l7 lab=ncas}
C {lab_pin.sym} 620 -320 0 1 {name=l8 lab=vdd}
T {L 1, so the 1:1 ratio holds over the supply} 680 -330 0 0 0.2 0.2 {}
T {cascodes} -60 -200 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -120 0 0 {name=MCK[7:0] W=42 L=0.15 nf=21 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -150 0 1 {name=l9 lab=pbias}
C {lab_pin.sym} -20 -120 0 0 {name=l10 lab=ncas}
C {lab_pin.sym} 20 -90 0 1 {name=l11 lab=xk}
C {lab_pin.sym} 20 -120 0 1 {name=l12 lab=vss}
T {same device as the pair: holds both halves at equal VDS, since DIBL at L 0.15 would move gm RB1} 80 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -120 0 0 {name=MCR W=42 L=0.15 nf=21 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -150 0 1 {name=l13 lab=nbias}
C {lab_pin.sym} 580 -120 0 0 {name=l14 lab=ncas}
C {lab_pin.sym} 620 -90 0 1 {name=l15 lab=xref}
C {lab_pin.sym} 620 -120 0 1 {name=l16 lab=vss}
T {reference pair} -60 0 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MK[7:0] W=42 L=0.15 nf=21 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 70 0 1 {name=l17 lab=xk}
C {lab_pin.sym} -20 100 0 0 {name=l18 lab=nbias}
C {lab_pin.sym} 20 130 0 1 {name=l19 lab=nsrc}
C {lab_pin.sym} 20 100 0 1 {name=l20 lab=vss}
T {K = 8 separate instances, one mismatch draw each} 80 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=MREF W=42 L=0.15 nf=21 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 70 0 1 {name=l21 lab=xref}
C {lab_pin.sym} 580 100 0 0 {name=l22 lab=nbias}
C {lab_pin.sym} 620 130 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 620 100 0 1 {name=l24 lab=vss}
T {W 42 in 2 um fingers like M1, 1.7 uA/um: eight times the first cut's area for 2.6% current sigma} 680 90 0 0 0.2 0.2 {}
T {RB1} -60 220 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 300 0 0 {name=RB1 W=1.41 L=4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 270 0 0 {name=l25 lab=nsrc}
C {lab_pin.sym} 0 330 0 0 {name=l26 lab=vss}
C {lab_pin.sym} -20 300 0 0 {name=l27 lab=vss}
T {one RL unit of lna_core, 1.2 kohm: 85 mV at 70 uA, so gm of MREF follows 1 / RB1 as RL does} 40 290 0 0 0.2 0.2 {}
T {cascode bias, in the reference branch} 600 220 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 600 300 0 0 {name=RC1 W=1.41 L=4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 270 0 0 {name=l28 lab=ncas}
C {lab_pin.sym} 600 330 0 0 {name=l29 lab=rc1}
C {lab_pin.sym} 580 300 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 380 0 0 {name=RC2 W=1.41 L=4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 350 0 0 {name=l31 lab=rc1}
C {lab_pin.sym} 600 410 0 0 {name=l32 lab=rc2}
C {lab_pin.sym} 580 380 0 0 {name=l33 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 460 0 0 {name=RC3 W=1.41 L=4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 430 0 0 {name=l34 lab=rc2}
C {lab_pin.sym} 600 490 0 0 {name=l35 lab=nbias}
C {lab_pin.sym} 580 460 0 0 {name=l36 lab=vss}
T {3 units: ncas 0.25 V above nbias keeps MREF and MK saturated without a branch of its own} 640 450 0 0 0.2 0.2 {}
T {start-up} 1300 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 -320 0 0 {name=MSP W=0.42 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1380 -350 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1340 -320 0 0 {name=l38 lab=ncas}
C {lab_pin.sym} 1380 -290 0 1 {name=l39 lab=kick}
C {lab_pin.sym} 1380 -320 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1360 -120 0 0 {name=MSN W=0.42 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1380 -150 0 1 {name=l41 lab=kick}
C {lab_pin.sym} 1340 -120 0 0 {name=l42 lab=ncas}
C {lab_pin.sym} 1380 -90 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1380 -120 0 1 {name=l44 lab=vss}
T {weak inverter on ncas, its switch point below a settled ncas at ss_cold} 1440 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -120 0 0 {name=MINJ W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1720 -150 0 1 {name=l45 lab=pbias}
C {lab_pin.sym} 1680 -120 0 0 {name=l46 lab=kick}
C {lab_pin.sym} 1720 -90 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1720 -120 0 1 {name=l48 lab=vss}
T {injector weak enough to let go once the loop holds} 1780 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 -320 0 0 {name=CK model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1700 -350 0 0 {name=l49 lab=kick}
C {lab_pin.sym} 1700 -290 0 0 {name=l50 lab=vdd}
T {5x5 um: kick follows vdd on a fast ramp} 1740 -330 0 0 0.2 0.2 {}
T {estimated wire loads} 1300 220 0 0 0.25 0.25 {}
C {capa.sym} 1360 320 0 0 {name=CW1 value=20f}
C {lab_pin.sym} 1360 290 0 0 {name=l51 lab=nbias}
C {lab_pin.sym} 1360 350 0 0 {name=l52 lab=vss}
C {capa.sym} 1460 320 0 0 {name=CW2 value=40f}
C {lab_pin.sym} 1460 290 0 0 {name=l53 lab=pbias}
C {lab_pin.sym} 1460 350 0 0 {name=l54 lab=vss}
C {capa.sym} 1560 320 0 0 {name=CW3 value=20f}
C {lab_pin.sym} 1560 290 0 0 {name=l55 lab=ncas}
C {lab_pin.sym} 1560 350 0 0 {name=l56 lab=vss}
C {capa.sym} 1660 320 0 0 {name=CW4 value=10f}
C {lab_pin.sym} 1660 290 0 0 {name=l57 lab=nsrc}
C {lab_pin.sym} 1660 350 0 0 {name=l58 lab=vss}
C {capa.sym} 1760 320 0 0 {name=CW5 value=5f}
C {lab_pin.sym} 1760 290 0 0 {name=l59 lab=xref}
C {lab_pin.sym} 1760 350 0 0 {name=l60 lab=vss}
C {capa.sym} 1860 320 0 0 {name=CW6 value=20f}
C {lab_pin.sym} 1860 290 0 0 {name=l61 lab=xk}
C {lab_pin.sym} 1860 350 0 0 {name=l62 lab=vss}
C {capa.sym} 1960 320 0 0 {name=CW7 value=5f}
C {lab_pin.sym} 1960 290 0 0 {name=l63 lab=kick}
C {lab_pin.sym} 1960 350 0 0 {name=l64 lab=vss}
C {capa.sym} 2060 320 0 0 {name=CW8 value=2f}
C {lab_pin.sym} 2060 290 0 0 {name=l65 lab=rc1}
C {lab_pin.sym} 2060 350 0 0 {name=l66 lab=vss}
C {capa.sym} 2160 320 0 0 {name=CW9 value=2f}
C {lab_pin.sym} 2160 290 0 0 {name=l67 lab=rc2}
C {lab_pin.sym} 2160 350 0 0 {name=l68 lab=vss}
T {pbias along 24 PMOS units and out to bias_mirror, nbias and ncas along the 42 um devices} 1300 380 0 0 0.2 0.2 {}
