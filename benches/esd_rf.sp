ESD diode pair at the antenna pin: capacitance at 1575.42 MHz and forward drops

* pair as the LNA sees it, rf_in at 0 V and the supply on
vsupply vdd 0 {vdd}
vprobe rf_in 0 dc 0 ac 1
xpair vdd 0 rf_in esd_rf

* 1 mA drawn out of rf_in through DN from vss, then pushed through DP into an unpowered vdd.
* 10 V behind 9.2 kohm holds the current within 2% over the drops, and a missing
* diode leaves its pin at the 10 V, short of the other diode's reverse breakdown.
vforce_n force_n 0 -10
rforce_n force_n n_in 9.2k
xforward_n vdd 0 n_in esd_rf
vforce_p force_p 0 10
rforce_p force_p p_in 9.2k
vrail p_vdd 0 0
xforward_p p_vdd 0 p_in esd_rf

.control
set num_threads=1
save i(vprobe) v(n_in) v(p_in)
ac lin 1 1575.42meg 1575.42meg
let pair_ff = -imag(i(vprobe)) / (2 * pi * 1575.42e6) * 1e15
echo "pair_ff = $&pair_ff"

op
let dn_forward_v = -v(n_in)
let dp_forward_v = v(p_in)
echo "dn_forward_v = $&dn_forward_v"
echo "dp_forward_v = $&dp_forward_v"
.endc
.end
