Envelope detector rise for the LNA output of a -25 dBm tone at the least gain

vsupply vdd 0 {vdd}

* LNA output at 14 dB for -25 dBm: 178 mV peak behind 150 ohm from 10 ns on, mixer input on in
vtone tone 0 dc {vdd} sin({vdd} 178m 1575.42meg 10n)
rsource tone in 150
cmixer in 0 150f

* bias as bias_mirror sets it: 4.0 uA into the gate diode, 2.5 uA into the sink diode
igate vdd vgb 4u
xgate vgb vgb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
isink vdd nsink 2.5u
xsink nsink nsink 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

xdut vdd 0 in out vgb nsink env_detector

* test mux and tester (meter with 10 pF)
rmux out pin 1.5k
ctester pin 0 10p
rtester pin 0 1meg

.control
set num_threads=1
save v(out)
tran 20p 310n 0 20p

* Averages over whole RF periods remove the ripple on out: 8 periods before the tone,
* and the 8 that end 300 ns after it starts. A failed meas keeps the value set here.
let out_quiet = -1
let out_tone = -1
meas tran out_quiet avg v(out) from=4.922n to=10n
meas tran out_tone avg v(out) from=304.922n to=310n
if out_quiet > 0
  if out_tone > 0
    let quiet_mv = 1000 * out_quiet
    let rise = 1000 * (out_tone - out_quiet)
    echo "quiet_mv = $&quiet_mv"
    echo "rise_mv = $&rise"
  else
    echo "error: no level of out with the tone"
  end
else
  echo "error: no level of out before the tone"
end
.endc
.end
