v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Test mux: two transmission gates onto test_pin} 0 -520 0 0 0.3 0.3 {}
C {iopin.sym} -400 -440 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -410 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -380 0 0 {name=p3 lab=det_out}
C {ipin.sym} -400 -350 0 0 {name=p4 lab=icopy}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=test_pin}
C {ipin.sym} -400 -290 0 0 {name=p6 lab=en_det}
C {ipin.sym} -400 -260 0 0 {name=p7 lab=en_det_b}
C {ipin.sym} -400 -230 0 0 {name=p8 lab=en_copy}
C {ipin.sym} -400 -200 0 0 {name=p9 lab=en_copy_b}
T {detector output} -60 -460 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -360 0 0 {name=MND
W=2
L=0.15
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
C {lab_pin.sym} 20 -390 0 0 {name=l1 sig_type=std_logic lab=det_out}
C {lab_pin.sym} -20 -360 0 1 {name=l2 sig_type=std_logic lab=en_det}
C {lab_pin.sym} 20 -330 0 0 {name=l3 sig_type=std_logic lab=test_pin}
C {lab_pin.sym} 20 -360 0 0 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MPD
W=4
L=0.15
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
C {lab_pin.sym} 20 -230 0 0 {name=l5 sig_type=std_logic lab=det_out}
C {lab_pin.sym} -20 -200 0 1 {name=l6 sig_type=std_logic lab=en_det_b}
C {lab_pin.sym} 20 -170 0 0 {name=l7 sig_type=std_logic lab=test_pin}
C {lab_pin.sym} 20 -200 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {bias current copy} 340 -460 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -360 0 0 {name=MNC
W=2
L=0.15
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
C {lab_pin.sym} 420 -390 0 0 {name=l9 sig_type=std_logic lab=icopy}
C {lab_pin.sym} 380 -360 0 1 {name=l10 sig_type=std_logic lab=en_copy}
C {lab_pin.sym} 420 -330 0 0 {name=l11 sig_type=std_logic lab=test_pin}
C {lab_pin.sym} 420 -360 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=MPC
W=4
L=0.15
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
C {lab_pin.sym} 420 -230 0 0 {name=l13 sig_type=std_logic lab=icopy}
C {lab_pin.sym} 380 -200 0 1 {name=l14 sig_type=std_logic lab=en_copy_b}
C {lab_pin.sym} 420 -170 0 0 {name=l15 sig_type=std_logic lab=test_pin}
C {lab_pin.sym} 420 -200 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {nfet W 2, pfet W 4 (mobility ratio): about 1.5 kohm on, 15 ns into 10 pF, small beside the follower} 0 -120 0 0 0.2 0.2 {}
T {Estimated wire loads} 800 -460 0 0 0.25 0.25 {}
C {capa.sym} 860 -360 0 0 {name=CWP value=60f}
C {lab_pin.sym} 860 -390 0 0 {name=l17 sig_type=std_logic lab=test_pin}
C {lab_pin.sym} 860 -330 0 0 {name=l18 sig_type=std_logic lab=vss}
T {route to the pin pad} 820 -310 0 0 0.2 0.2 {}
C {capa.sym} 1020 -360 0 0 {name=CWD value=10f}
C {lab_pin.sym} 1020 -390 0 0 {name=l19 sig_type=std_logic lab=det_out}
C {lab_pin.sym} 1020 -330 0 0 {name=l20 sig_type=std_logic lab=vss}
T {from the detector} 980 -310 0 0 0.2 0.2 {}
C {capa.sym} 1180 -360 0 0 {name=CWC value=10f}
C {lab_pin.sym} 1180 -390 0 0 {name=l21 sig_type=std_logic lab=icopy}
C {lab_pin.sym} 1180 -330 0 0 {name=l22 sig_type=std_logic lab=vss}
T {from the mirror} 1140 -310 0 0 0.2 0.2 {}
