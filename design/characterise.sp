nfet_01v8 one-finger characterisation for the contour method
* Prints `name = value` scalars and one `row` line a gate voltage, read by design/contour.py.
* Run it with ngbehavior=hsa, as the kit's spinit sets, from a folder whose .spiceinit says so.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

* One finger of 2 um, drain at a typical cascode node voltage. Its junctions are one finger's
* share of a many-finger device (0.29 um^2 and 2.29 um), since M1 and M2 share their diffusions.
xm1 d g s b sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
vd d 0 dc 0.6 ac 0
vg g 0 dc 0.5 ac 0
vs s 0 dc 0 ac 0
vb b 0 dc 0 ac 0
hsense nout 0 vd 1

* one RL unit and one gate-feed unit
xr ra 0 0 sky130_fd_pr__res_high_po w=1.41 l=4
vr ra 0 dc 0.1
xrf rfa 0 0 sky130_fd_pr__res_high_po w=0.35 l=20
vrf rfa 0 dc 0.1

* MIM capacitance per area and edge, from two sizes
xc10 c10 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
vc10 c10 0 dc 0 ac 0
xc40 c40 0 sky130_fd_pr__cap_mim_m3_1 w=40 l=40
vc40 c40 0 dc 0 ac 0

.control
set num_threads=1
set vds = 0.6
set w0 = 9.898741e9

* the bin follows from the finger's w and l
let toxe = @xm1:nshort_model.32[toxe]
let epsrox = @xm1:nshort_model.32[epsrox]
let cox = epsrox*8.8541878e-12/toxe
set cox = "$&cox"
set toxe = "$&toxe"

op
let x = 0.1/abs(i(vr))
set r_unit = "$&x"
let x = 0.1/abs(i(vrf))
set r_feed = "$&x"

alter @vc10[acmag] = 1
alter @vc40[acmag] = 1
ac lin 1 1575.42e6 1575.42e6
let x = abs(imag(i(vc10)))/$w0
set mim_10 = "$&x"
let x = abs(imag(i(vc40)))/$w0
set mim_40 = "$&x"
alter @vc10[acmag] = 0
alter @vc40[acmag] = 0

echo "f0 = 1575.42e6"
echo "temp = 27"
echo "vds = $vds"
echo "width = 2e-6"
echo "l = 0.15e-6"
echo "toxe = $toxe"
echo "cox = $cox"
echo "r_unit = $r_unit"
echo "r_feed = $r_feed"
echo "mim_10 = $mim_10"
echo "mim_40 = $mim_40"
echo "columns = vgs vth id gm gmb gds gd0 cgg cgs cgd csb cdb sid"

* shell variables carry values across analyses, since each run opens a new plot
set vgs = 0.40
while $vgs < 1.3001
  alter vg dc = $vgs
  alter vd dc = 0
  op
  let x = @m.xm1.msky130_fd_pr__nfet_01v8[gds]
  set gd0 = "$&x"

  alter vd dc = $vds
  op
  let x = i(vd)
  set id = "$&x"
  let x = @m.xm1.msky130_fd_pr__nfet_01v8[vth]
  set vth = "$&x"
  let x = @m.xm1.msky130_fd_pr__nfet_01v8[gm]
  set gm = "$&x"
  let x = @m.xm1.msky130_fd_pr__nfet_01v8[gmbs]
  set gmb = "$&x"
  let x = @m.xm1.msky130_fd_pr__nfet_01v8[gds]
  set gds = "$&x"

  * gate drive: total gate capacitance
  alter @vg[acmag] = 1
  ac lin 1 1575.42e6 1575.42e6
  let x = -imag(i(vg))/$w0
  set cgg = "$&x"
  alter @vg[acmag] = 0

  * drain drive: Cgd and the drain junction
  alter @vd[acmag] = 1
  ac lin 1 1575.42e6 1575.42e6
  let x = imag(i(vg))/$w0
  set cgd = "$&x"
  let x = imag(i(vb))/$w0
  set cdb = "$&x"
  alter @vd[acmag] = 0

  * source drive: Cgs as the gate current sees it, and the source junction
  alter @vs[acmag] = 1
  ac lin 1 1575.42e6 1575.42e6
  let x = imag(i(vg))/$w0
  set cgs = "$&x"
  let x = imag(i(vb))/$w0
  set csb = "$&x"
  alter @vs[acmag] = 0

  * drain current noise with the gate held by an ideal source
  noise v(nout) vg lin 1 1575.42e6 1575.42e6
  let x = onoise_spectrum*onoise_spectrum
  set sid = "$&x"

  echo "row $vgs $vth $id $gm $gmb $gds $gd0 $cgg $cgs $cgd $csb $cdb $sid"
  let x = $vgs + 0.01
  set vgs = "$&x"
end
echo "end = 1"
.endc
.end
