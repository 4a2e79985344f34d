Contour method's least-current point in ngspice, typical corner
* Sizes come from point.spice, which design/contour.py writes into the run folder. A one-finger
* replica fed from an ideal current source biases the gate, and an ideal source sets the cascode
* gate, so this deck checks the equations, not the product.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include ../spice/lumped.spice
.include point.spice

* lna_core as the product has it, sized by the script
.subckt core vdd vss rf_in rf_out tank src vgate vcas_bias
xcb rf_in gate sky130_fd_pr__cap_mim_m3_1 w={cb_side} l={cb_side}
cbp rf_in vss {c_bottom}
xrb1 rb_mid vgate vss sky130_fd_pr__res_high_po w=0.35 l=20
xrb2 gate rb_mid vss sky130_fd_pr__res_high_po w=0.35 l=20
rg gate g1 {rg}
cwg gate vss {c_gate}
cwg1 g1 vss {c_g1}
cwgs g1 src {c_g1_source}
cwgd g1 mid {c_g1_drain}
xm1 mid g1 src vss sky130_fd_pr__nfet_01v8 l=0.15 w={w1} nf={nf1}
+ ad={int((nf1+1)/2) * w1/nf1 * 0.29} as={int((nf1+2)/2) * w1/nf1 * 0.29}
+ pd={2*int((nf1+1)/2) * (w1/nf1 + 0.29)} ps={2*int((nf1+2)/2) * (w1/nf1 + 0.29)}
+ nrd={0.29/w1} nrs={0.29/w1} sa=0 sb=0 sd=0
cwm mid vss {c_mid}
xm2 tank vcas mid vss sky130_fd_pr__nfet_01v8 l=0.15 w={w2} nf={nf2}
+ ad={int((nf2+1)/2) * w2/nf2 * 0.29} as={int((nf2+2)/2) * w2/nf2 * 0.29}
+ pd={2*int((nf2+1)/2) * (w2/nf2 + 0.29)} ps={2*int((nf2+2)/2) * (w2/nf2 + 0.29)}
+ nrd={0.29/w2} nrs={0.29/w2} sa=0 sb=0 sd=0
xrc vcas vcas_bias vss sky130_fd_pr__res_high_po w=0.35 l=20
xcc vcas vss sky130_fd_pr__cap_mim_m3_1 w={cdec_side} l={cdec_side}
xrl tank vdd vss load_bank
xct tank vdd sky130_fd_pr__cap_mim_m3_1 w={tune_side} l={tune_side}
cwo tank vss {c_out}
riso tank rf_out 10
.ends

vsupply vdd 0 1.8
ibias vdd vgate {ids/100}
xreplica vgate vgate 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vcascode vcas_bias 0 1.3
vemf emf 0 dc 0 ac 1
rsource emf board 50 noisy=0
xlg board rf_in lumped_inductor l={lg} q=30
cpad rf_in 0 200f
cesd rf_in 0 {c_esd}
xdut vdd 0 rf_in rf_out tank src vgate vcas_bias core
xls src gnd_rf lumped_inductor l={ls} q=8
xreturn gnd_rf 0 lumped_inductor l={l_return} q=20
xlload vdd tank lumped_inductor l={lload} q=8
cmixer rf_out 0 150f
cdetector rf_out 0 17f

.control
set num_threads=1

* The replica's VDS is its VGS and M1's source sits on the loss of Ls, so the replica current is
* trimmed until M1 carries the script's IDS; the cascode gate is trimmed to the characterisation's VDS.
let ib = ids / 100
let vc = 1.3
let step = 0
while step < 8
  alter ibias dc = $&ib
  alter vcascode dc = $&vc
  op
  let i1 = i(v.xls.vprobe)
  let vds = v(xdut.mid) - v(src)
  let ib = ib * ids / i1
  let vc = vc + vds1 - vds
  let step = step + 1
end
let i_ma = 1000 * i1
let vgs = v(xdut.g1) - v(src)
set current = "$&i_ma"
set gate = "$&vgs"
set drain = "$&vds"
set cascode = "$&vc"

* gain and input match over the band; a failed measure leaves the sentinels, which fail below
set gain = 1000
set s11 = 1000
set nf = 1000
ac lin 41 1555meg 1595meg
let zin = v(board) / ((1 - v(board)) / 50)
let s11 = db((zin - 50) / (zin + 50))
meas ac gain_db find vdb(rf_out) at=1575.42meg
meas ac s11_worst_db max s11
set gain = "$&gain_db"
set s11 = "$&s11_worst_db"

* the spectrum is the plot before the integrated noise
noise v(rf_out) vemf lin 3 1570meg 1580meg
setplot previous
let nf = 10 * log10(1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50))
let nf_db = nf[1]
set nf = "$&nf_db"

let gain_error = $gain - gain_script
let nf_error = $nf - nf_script
echo "ngspice: IDS $current mA, VGS $gate V, VDS $drain V, cascode gate $cascode V"
echo "ngspice: gain $gain dB, NF $nf dB, worst S11 $s11 dB"
echo "script: gain $&gain_script dB, NF $&nf_script dB"
echo "difference: gain $&gain_error dB, NF $&nf_error dB"

if abs($current - 1000 * ids) > 0.01 * 1000 * ids
  echo "contour-check: FAIL, M1 current did not settle"
  quit 1
end
if abs(gain_error) > 0.5
  echo "contour-check: FAIL, gain differs from the script by more than 0.5 dB"
  quit 1
end
if abs(nf_error) > 0.5
  echo "contour-check: FAIL, noise figure differs from the script by more than 0.5 dB"
  quit 1
end
echo "contour-check: PASS"
.endc
.end
