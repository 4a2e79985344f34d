Bias mirror cascode gate and M1 current, fed from the real reference

vsupply vdd 0 {vdd}
xreference vdd 0 pbias cgm_bias
xdut vdd 0 pbias vgate vcas vgb nsink icopy bias_mirror
.include build/xschem/cgm_bias.spice

* M1 behind RB with its source at ground, and the cascode M2 with the decoupling of vcas.
* M1 is written as 151 fingers of 2 um, as lna_core extracts, because the kit scales its
* VT shifts by the instance's width and one W 302 nf 151 instance reads 10% high at ss_cold.
rb vgate gate 42k
xm1 drain gate src 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 m=151
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
vm1 src 0 0
xm2 out vcas drain 0 sky130_fd_pr__nfet_01v8 w=172 l=0.15 nf=86
+ ad=24.94 as=25.52 pd=196.94 ps=201.52
cvcas vcas 0 7p
rload vdd out 300

* test copy into the tester at half the supply, vgb and nsink left to their own diodes
vcopy icopy 0 0.9

.control
set num_threads=1
op
let vcas_v = v(vcas)
let i_m1_ma = 1000 * i(vm1)
let vds_m1_v = v(drain)
echo "vcas_v = $&vcas_v"
if i_m1_ma > 0.1
  echo "i_m1_ma = $&i_m1_ma"
  echo "vds_m1_v = $&vds_m1_v"
else
  echo "error: M1 carries no current, the reference has not started"
end
.endc
.end
