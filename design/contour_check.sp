Contour method's least-current point in ngspice, typical corner
* Sizes from design/contour.py with Cp,fixed 260 fF: M1 242 um at 1.45 mA, Ls 4.58 nH,
* Lg 19.94 nH, Lload 42.34 nH, RL of 6 res_high_po units. A one-finger replica fed from an ideal current
* source biases the gate; this deck checks the equations, not the product.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include ../spice/lumped.spice
.param lload=42.34n

.subckt core vdd vss rf_in rf_out src vgate
xcb rf_in gate sky130_fd_pr__cap_mim_m3_1 w=38 l=38
cbp rf_in vss 45f
xrb1 rb_mid vgate vss sky130_fd_pr__res_high_po w=0.35 l=20
xrb2 gate rb_mid vss sky130_fd_pr__res_high_po w=0.35 l=20
rg gate g1 0.4
cwg gate vss 20f
xm1 mid g1 src vss sky130_fd_pr__nfet_01v8 l=0.15 w=242 nf=121 ad=35.4 as=35.7 pd=275.6 ps=278.1
xm2 rf_out vcas mid vss sky130_fd_pr__nfet_01v8 l=0.15 w=182 nf=91 ad=26.7 as=27.0 pd=207.4 ps=209.7
cwm mid vss 20f
xrc vcas vdd vss sky130_fd_pr__res_high_po w=0.35 l=20
xcc vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrl1 rf_out vdd vss sky130_fd_pr__res_high_po w=1.41 l=4
xrl2 rf_out vdd vss sky130_fd_pr__res_high_po w=1.41 l=4
xrl3 rf_out vdd vss sky130_fd_pr__res_high_po w=1.41 l=4
xrl4 rf_out vdd vss sky130_fd_pr__res_high_po w=1.41 l=4
xrl5 rf_out vdd vss sky130_fd_pr__res_high_po w=1.41 l=4
xrl6 rf_out vdd vss sky130_fd_pr__res_high_po w=1.41 l=4
cwo rf_out vss 30f
.ends

vsupply vdd 0 1.8
ibias vdd vgate 11.98u
xreplica vgate vgate 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vemf emf 0 dc 0 ac 1
rsource emf board 50 noisy=0
xlg board rf_in lumped_inductor l=19.94n q=30
cpad rf_in 0 200f
xdut vdd 0 rf_in rf_out src vgate core
xls src 0 lumped_inductor l=4.58n q=8
xlload vdd rf_out lumped_inductor l={lload} q=8
cmixer rf_out 0 150f
cdetector rf_out 0 17f

.control
set num_threads=1
op
let i_ma = 1000 * i(v.xls.vprobe)
echo "i_ma = $&i_ma"

* gain and input match over the band
ac lin 41 1555meg 1595meg
let zin = v(board) / ((1 - v(board)) / 50)
let s11 = db((zin - 50) / (zin + 50))
meas ac gain_db find vdb(rf_out) at=1575.42meg
meas ac s11_worst_db max s11

noise v(rf_out) vemf lin 3 1570meg 1580meg
setplot noise1
let nf = 10 * log10(1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50))
let nf_db = nf[1]
echo "nf_db = $&nf_db"
.endc
.end
