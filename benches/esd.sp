GPS L1 LNA, 2 kV human-body-model zap into rf_in with the chip unpowered (an estimate)
.include spice/lumped.spice
.include spice/gps_l1_lna.spice
.include benches/fixture.spice

* The tester's 100 pF starts at 0 V behind a step of the zap voltage, which is the same
* circuit as the charged capacitor switched onto the pin. 7.5 uH is the series inductance
* of a standard tester, which sets a current rise of about 10 ns.
.param zap=2000
vzap charge 0 pwl(0 0 0.2n {zap})
chbm charge tester 100p
lhbm tester arm 7.5u
rhbm arm probe 1.5k
vhbm probe rf_in 0

* Rail clamp of the chip, a bench model: off below 2.5 V, then 2 ohm, and its
* body diode from vss to vdd. vdd has no supply, only the chip's own load.
.param knee=0.05
bclamp vdd 0 i = 0.5 * knee * ln(1 + exp(min((v(vdd) - 2.5) / knee, 200)))
+ - 0.5 * knee * ln(1 + exp(min((-v(vdd) - 0.7) / knee, 200)))

* Open pins, each with a path to ground for the matrix. The run starts from 0 V
* everywhere (uic), which is the unpowered chip.
xdut vdd 0 gnd_rf rf_in rf_out test_mode test_sel test_pin gps_l1_lna
xreturn gnd_rf rf_return
ropen_mode test_mode 0 1g
ropen_sel test_sel 0 1g
ropen_pin test_pin 0 1g
ropen_out rf_out 0 1g

.control
set num_threads=1

* positive zap, through DP and the clamp, then the negative one through DN.
* The peaks come within 20 ns of the zap. The save list goes after reset, which clears it.
* Nearly all of the zap current flows in the diode of its polarity, and the extracted diodes
* are renumbered, so the zap current is printed in place of each diode's own.
let vgs_worst = -1
foreach polarity 1 -1
  let level = $polarity * 2000
  alterparam zap = $&level
  reset
  save v(xdut.xcore.gate) v(xdut.src) i(vhbm)
  tran 0.1n 60n 0 0.1n uic
  let vgs = $polarity * (v(xdut.xcore.gate) - v(xdut.src))
  let zap_peak = vecmax(i(vhbm) * $polarity)
  let vgs_peak = vecmax(vgs)
  if zap_peak > 1
    if $polarity > 0
      echo "vgs_positive_v = $&vgs_peak"
      echo "zap_positive_a = $&zap_peak"
    else
      echo "vgs_negative_v = $&vgs_peak"
      echo "zap_negative_a = $&zap_peak"
    end
    if vgs_peak > vgs_worst
      let vgs_worst = vgs_peak
    end
  else
    echo "error: the zap reached only $&zap_peak A"
  end
end
if vgs_worst > 0
  echo "vgs_peak_v = $&vgs_worst"
end
.endc
.end
