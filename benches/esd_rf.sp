ESD pair at the antenna pin: capacitance at 1575.42 MHz and the drops of DN and DP at 1 mA

* pair as the LNA sees it, rf_in at 0 V and the supply on
vsupply vdd 0 {vdd}
vprobe rf_in 0 dc 0 ac 1
xpair vdd 0 rf_in esd_rf

* 1 mA drawn out of rf_in through DN from vss, then pushed through DP into an unpowered vdd.
* 10 V behind 9.2 kohm holds the current within 2% over the drops, and a missing
* device leaves its pin at the 10 V, short of the other one's reverse breakdown.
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

* BSIM4's charge model is not symmetric about VDS = 0, so DN's capacitance steps there (by
* 3 fF at tt and 9 fF at ff_hot). The pair is read with rf_in 1 mV below and above vss, and
* the mean is taken.
alter vprobe dc = -1m
ac lin 1 1575.42meg 1575.42meg
let below_ff = -imag(i(vprobe)) / (2 * pi * 1575.42e6) * 1e15
set below = "$&below_ff"
alter vprobe dc = 1m
ac lin 1 1575.42meg 1575.42meg
let above_ff = -imag(i(vprobe)) / (2 * pi * 1575.42e6) * 1e15
let pair_ff = ($below + above_ff) / 2
echo "pair_below_ff = $below"
echo "pair_above_ff = $&above_ff"
echo "pair_ff = $&pair_ff"

* DN conducts through its channel as well as its drain-body junction, since its gate
* (on vss) is about 0.7 V above the drain that carries the current.
op
let dn_clamp_v = -v(n_in)
let dp_forward_v = v(p_in)
echo "dn_clamp_v = $&dn_clamp_v"
echo "dp_forward_v = $&dp_forward_v"
.endc
.end
