v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -1000 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 -960 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} 40 -920 0 0 {name=p3 lab=pbias}
T {cgm_bias: constant-gm beta multiplier, K = 4} 40 -1180 0 0 0.5 0.5 {}
T {PMOS mirror, one unit each: W=8 L=1 nf=2} 200 -1000 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 -880 0 0 {name=MPD1
W=8
L=1
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 260 -910 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 -880 0 1 {name=l2 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 260 -850 0 0 {name=l3 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 260 -880 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 960 -880 0 0 {name=MPM1
W=8
L=1
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 980 -910 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 940 -880 0 1 {name=l6 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 980 -850 0 0 {name=l7 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 980 -880 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 -880 0 0 {name=MPD2
W=8
L=1
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -910 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 -880 0 1 {name=l10 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 420 -850 0 0 {name=l11 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 420 -880 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1120 -880 0 0 {name=MPM2
W=8
L=1
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 -910 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 -880 0 1 {name=l14 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1140 -850 0 0 {name=l15 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 1140 -880 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 560 -880 0 0 {name=MPD3
W=8
L=1
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -910 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 -880 0 1 {name=l18 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 580 -850 0 0 {name=l19 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 580 -880 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -880 0 0 {name=MPM3
W=8
L=1
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1300 -910 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1260 -880 0 1 {name=l22 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1300 -850 0 0 {name=l23 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 1300 -880 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 720 -880 0 0 {name=MPD4
W=8
L=1
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 -910 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 700 -880 0 1 {name=l26 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 740 -850 0 0 {name=l27 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 740 -880 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1440 -880 0 0 {name=MPM4
W=8
L=1
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 -910 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 -880 0 1 {name=l30 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1460 -850 0 0 {name=l31 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 1460 -880 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {cascodes, same unit as the reference} 200 -760 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 -660 0 0 {name=MCK1
W=5.25
L=0.15
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 260 -690 0 0 {name=l33 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 220 -660 0 1 {name=l34 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 260 -630 0 0 {name=l35 sig_type=std_logic lab=xk}
C {devices/lab_pin.sym} 260 -660 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -660 0 0 {name=MCK2
W=5.25
L=0.15
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -690 0 0 {name=l37 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 380 -660 0 1 {name=l38 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 420 -630 0 0 {name=l39 sig_type=std_logic lab=xk}
C {devices/lab_pin.sym} 420 -660 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 560 -660 0 0 {name=MCK3
W=5.25
L=0.15
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -690 0 0 {name=l41 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 540 -660 0 1 {name=l42 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 580 -630 0 0 {name=l43 sig_type=std_logic lab=xk}
C {devices/lab_pin.sym} 580 -660 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 -660 0 0 {name=MCK4
W=5.25
L=0.15
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 -690 0 0 {name=l45 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 700 -660 0 1 {name=l46 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 740 -630 0 0 {name=l47 sig_type=std_logic lab=xk}
C {devices/lab_pin.sym} 740 -660 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 -660 0 0 {name=MCR
W=5.25
L=0.15
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 980 -690 0 0 {name=l49 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 940 -660 0 1 {name=l50 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 980 -630 0 0 {name=l51 sig_type=std_logic lab=xref}
C {devices/lab_pin.sym} 980 -660 0 0 {name=l52 sig_type=std_logic lab=vss}
T {reference W=5.25 L=0.15 nf=3, and K = 4 copies} 200 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 -460 0 0 {name=MK1
W=5.25
L=0.15
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 260 -490 0 0 {name=l53 sig_type=std_logic lab=xk}
C {devices/lab_pin.sym} 220 -460 0 1 {name=l54 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 260 -430 0 0 {name=l55 sig_type=std_logic lab=nsrc}
C {devices/lab_pin.sym} 260 -460 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -460 0 0 {name=MK2
W=5.25
L=0.15
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -490 0 0 {name=l57 sig_type=std_logic lab=xk}
C {devices/lab_pin.sym} 380 -460 0 1 {name=l58 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 420 -430 0 0 {name=l59 sig_type=std_logic lab=nsrc}
C {devices/lab_pin.sym} 420 -460 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 560 -460 0 0 {name=MK3
W=5.25
L=0.15
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -490 0 0 {name=l61 sig_type=std_logic lab=xk}
C {devices/lab_pin.sym} 540 -460 0 1 {name=l62 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 580 -430 0 0 {name=l63 sig_type=std_logic lab=nsrc}
C {devices/lab_pin.sym} 580 -460 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 -460 0 0 {name=MK4
W=5.25
L=0.15
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 -490 0 0 {name=l65 sig_type=std_logic lab=xk}
C {devices/lab_pin.sym} 700 -460 0 1 {name=l66 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 740 -430 0 0 {name=l67 sig_type=std_logic lab=nsrc}
C {devices/lab_pin.sym} 740 -460 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 -460 0 0 {name=MREF
W=5.25
L=0.15
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 980 -490 0 0 {name=l69 sig_type=std_logic lab=xref}
C {devices/lab_pin.sym} 940 -460 0 1 {name=l70 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 980 -430 0 0 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 -460 0 0 {name=l72 sig_type=std_logic lab=vss}
T {RB1, res_high_po units 1.41 x 4 in series} 200 -360 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 260 -260 0 0 {name=RB1
W=1.41
L=4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 260 -290 0 0 {name=l73 sig_type=std_logic lab=nsrc}
C {devices/lab_pin.sym} 260 -230 0 0 {name=l74 sig_type=std_logic lab=rb1}
C {devices/lab_pin.sym} 240 -260 0 1 {name=l75 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 380 -260 0 0 {name=RB2
W=1.41
L=4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 380 -290 0 0 {name=l76 sig_type=std_logic lab=rb1}
C {devices/lab_pin.sym} 380 -230 0 0 {name=l77 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 360 -260 0 1 {name=l78 sig_type=std_logic lab=vss}
T {cascode bias, same unit in series} 560 -360 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 600 -260 0 0 {name=RC1
W=1.41
L=4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 -290 0 0 {name=l79 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 600 -230 0 0 {name=l80 sig_type=std_logic lab=rc1}
C {devices/lab_pin.sym} 580 -260 0 1 {name=l81 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 -260 0 0 {name=RC2
W=1.41
L=4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 700 -290 0 0 {name=l82 sig_type=std_logic lab=rc1}
C {devices/lab_pin.sym} 700 -230 0 0 {name=l83 sig_type=std_logic lab=rc2}
C {devices/lab_pin.sym} 680 -260 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 -260 0 0 {name=RC3
W=1.41
L=4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 -290 0 0 {name=l85 sig_type=std_logic lab=rc2}
C {devices/lab_pin.sym} 800 -230 0 0 {name=l86 sig_type=std_logic lab=rc3}
C {devices/lab_pin.sym} 780 -260 0 1 {name=l87 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 -260 0 0 {name=RC4
W=1.41
L=4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 -290 0 0 {name=l88 sig_type=std_logic lab=rc3}
C {devices/lab_pin.sym} 900 -230 0 0 {name=l89 sig_type=std_logic lab=rc4}
C {devices/lab_pin.sym} 880 -260 0 1 {name=l90 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 -260 0 0 {name=RC5
W=1.41
L=4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1000 -290 0 0 {name=l91 sig_type=std_logic lab=rc4}
C {devices/lab_pin.sym} 1000 -230 0 0 {name=l92 sig_type=std_logic lab=rc5}
C {devices/lab_pin.sym} 980 -260 0 1 {name=l93 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1100 -260 0 0 {name=RC6
W=1.41
L=4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1100 -290 0 0 {name=l94 sig_type=std_logic lab=rc5}
C {devices/lab_pin.sym} 1100 -230 0 0 {name=l95 sig_type=std_logic lab=rc6}
C {devices/lab_pin.sym} 1080 -260 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 -260 0 0 {name=RC7
W=1.41
L=4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 -290 0 0 {name=l97 sig_type=std_logic lab=rc6}
C {devices/lab_pin.sym} 1200 -230 0 0 {name=l98 sig_type=std_logic lab=rc7}
C {devices/lab_pin.sym} 1180 -260 0 1 {name=l99 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1300 -260 0 0 {name=RC8
W=1.41
L=4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1300 -290 0 0 {name=l100 sig_type=std_logic lab=rc7}
C {devices/lab_pin.sym} 1300 -230 0 0 {name=l101 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1280 -260 0 1 {name=l102 sig_type=std_logic lab=vss}
T {start-up} 1560 -1000 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 -880 0 0 {name=MSP
W=0.42
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1660 -910 0 0 {name=l103 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 -880 0 1 {name=l104 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 1660 -850 0 0 {name=l105 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 1660 -880 0 0 {name=l106 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1640 -660 0 0 {name=MSN
W=0.42
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1660 -690 0 0 {name=l107 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 1620 -660 0 1 {name=l108 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 1660 -630 0 0 {name=l109 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1660 -660 0 0 {name=l110 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1840 -660 0 0 {name=MINJ
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1860 -690 0 0 {name=l111 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1820 -660 0 1 {name=l112 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 1860 -630 0 0 {name=l113 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1860 -660 0 0 {name=l114 sig_type=std_logic lab=vss}
T {kick follows vdd on a ramp} 1800 -920 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1840 -880 0 0 {name=CK model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1840 -910 0 0 {name=l115 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 1840 -850 0 0 {name=l116 sig_type=std_logic lab=vdd}
T {estimated wire loads} 1560 -360 0 0 0.4 0.4 {}
C {devices/capa.sym} 1600 -260 0 0 {name=CW1 m=1 value=10f}
C {devices/lab_pin.sym} 1600 -290 0 0 {name=l117 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1600 -230 0 0 {name=l118 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1680 -260 0 0 {name=CW2 m=1 value=20f}
C {devices/lab_pin.sym} 1680 -290 0 0 {name=l119 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1680 -230 0 0 {name=l120 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1760 -260 0 0 {name=CW3 m=1 value=10f}
C {devices/lab_pin.sym} 1760 -290 0 0 {name=l121 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 1760 -230 0 0 {name=l122 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1840 -260 0 0 {name=CW4 m=1 value=5f}
C {devices/lab_pin.sym} 1840 -290 0 0 {name=l123 sig_type=std_logic lab=nsrc}
C {devices/lab_pin.sym} 1840 -230 0 0 {name=l124 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1920 -260 0 0 {name=CW5 m=1 value=5f}
C {devices/lab_pin.sym} 1920 -290 0 0 {name=l125 sig_type=std_logic lab=xref}
C {devices/lab_pin.sym} 1920 -230 0 0 {name=l126 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2000 -260 0 0 {name=CW6 m=1 value=10f}
C {devices/lab_pin.sym} 2000 -290 0 0 {name=l127 sig_type=std_logic lab=xk}
C {devices/lab_pin.sym} 2000 -230 0 0 {name=l128 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2080 -260 0 0 {name=CW7 m=1 value=5f}
C {devices/lab_pin.sym} 2080 -290 0 0 {name=l129 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 2080 -230 0 0 {name=l130 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2160 -260 0 0 {name=CW8 m=1 value=5f}
C {devices/lab_pin.sym} 2160 -290 0 0 {name=l131 sig_type=std_logic lab=rb1}
C {devices/lab_pin.sym} 2160 -230 0 0 {name=l132 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1600 -140 0 0 {name=CW9 m=1 value=2f}
C {devices/lab_pin.sym} 1600 -170 0 0 {name=l133 sig_type=std_logic lab=rc1}
C {devices/lab_pin.sym} 1600 -110 0 0 {name=l134 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1680 -140 0 0 {name=CW10 m=1 value=2f}
C {devices/lab_pin.sym} 1680 -170 0 0 {name=l135 sig_type=std_logic lab=rc2}
C {devices/lab_pin.sym} 1680 -110 0 0 {name=l136 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1760 -140 0 0 {name=CW11 m=1 value=2f}
C {devices/lab_pin.sym} 1760 -170 0 0 {name=l137 sig_type=std_logic lab=rc3}
C {devices/lab_pin.sym} 1760 -110 0 0 {name=l138 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1840 -140 0 0 {name=CW12 m=1 value=2f}
C {devices/lab_pin.sym} 1840 -170 0 0 {name=l139 sig_type=std_logic lab=rc4}
C {devices/lab_pin.sym} 1840 -110 0 0 {name=l140 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1920 -140 0 0 {name=CW13 m=1 value=2f}
C {devices/lab_pin.sym} 1920 -170 0 0 {name=l141 sig_type=std_logic lab=rc5}
C {devices/lab_pin.sym} 1920 -110 0 0 {name=l142 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2000 -140 0 0 {name=CW14 m=1 value=2f}
C {devices/lab_pin.sym} 2000 -170 0 0 {name=l143 sig_type=std_logic lab=rc6}
C {devices/lab_pin.sym} 2000 -110 0 0 {name=l144 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2080 -140 0 0 {name=CW15 m=1 value=2f}
C {devices/lab_pin.sym} 2080 -170 0 0 {name=l145 sig_type=std_logic lab=rc7}
C {devices/lab_pin.sym} 2080 -110 0 0 {name=l146 sig_type=std_logic lab=vss}
T {L 1: long enough that the mirror ratio holds over the supply, 6.85 uA a unit at tt} 200 -975 0 0 0.25 0.25 {}
T {fingers under 2 um like M1, so the reference tracks the LNA device} 200 -535 0 0 0.25 0.25 {}
T {K = 4 as separate instances: one mismatch draw each, and common centroid later} 200 -515 0 0 0.25 0.25 {}
T {cascodes hold the reference pair at equal VDS: without them DIBL at L 0.15 moves gm RB1 from 0.75 to 1.15} 200 -740 0 0 0.25 0.25 {}
T {2 units, 2.4 kohm: gm RB1 = 2 (1 - 1/sqrt K) = 1 at 27 uA, the same unit as RL of lna_core} 200 -340 0 0 0.25 0.25 {}
T {8 units carry the reference's own current to set ncas, so no extra branch is needed for headroom} 560 -340 0 0 0.25 0.25 {}
T {MSP W 0.42 L 4, MSN W 0.42 L 8: weak inverter on ncas, its switch point below a settled ncas at ss_cold} 1560 -975 0 0 0.25 0.25 {}
T {MINJ W 0.42 L 1: injector weak enough to let go once the loop holds; CK 5x5 um pulls it on during a fast ramp} 1560 -955 0 0 0.25 0.25 {}
