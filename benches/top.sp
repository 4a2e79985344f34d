GPS L1 LNA whole circuit from power-up, transient gain at 1575.42 MHz
.include spice/lumped.spice
.include spice/gps_l1_lna.spice
.include benches/fixture.spice

* supply ramp, then test mode with each selection in turn, then normal mode
vsupply vdd 0 pwl(0 0 10u {vdd})
vmode mode_level 0 pwl(0 0 14u 0 14.001u {vdd} 20u {vdd} 20.001u 0)
vsel sel_level 0 pwl(0 0 16u 0 16.001u {vdd} 18u {vdd} 18.001u 0)
xmode mode_level test_mode pin_driver
xsel sel_level test_sel pin_driver

* -40 dBm available (6.325 mV peak EMF) from 25 us, once the bias has settled.
* One period sampled 32 times and repeated, so the steps stay coarse before the tone.
vemf emf 0 pwl(
+ 0.0000p 0.0000m 19.8360p 1.2339m 39.6720p 2.4205m 59.5079p 3.5140m 79.3439p 4.4725m 99.1799p 5.2590m
+ 119.0159p 5.8435m 138.8519p 6.2035m 158.6878p 6.3250m 178.5238p 6.2035m 198.3598p 5.8435m 218.1958p 5.2590m
+ 238.0318p 4.4725m 257.8677p 3.5140m 277.7037p 2.4205m 297.5397p 1.2339m 317.3757p 0.0000m 337.2117p -1.2339m
+ 357.0476p -2.4205m 376.8836p -3.5140m 396.7196p -4.4725m 416.5556p -5.2590m 436.3916p -5.8435m 456.2275p -6.2035m
+ 476.0635p -6.3250m 495.8995p -6.2035m 515.7355p -5.8435m 535.5715p -5.2590m 555.4074p -4.4725m 575.2434p -3.5140m
+ 595.0794p -2.4205m 614.9154p -1.2339m 634.7514p -0.0000m
+ r=0 td=25u)
rsource emf board 50
xboard board rf_in board_input
xdut vdd 0 gnd_rf rf_in rf_out test_mode test_sel test_pin gps_l1_lna
xreturn gnd_rf rf_return

* mixer input and tester (meter with 10 pF)
cmixer rf_out 0 150f
ctester test_pin 0 10p
rtester test_pin 0 1meg

.control
save v(emf) v(rf_out) v(test_pin)
tran 50n 25.3u
let emf = v(emf)
let out = v(rf_out)
set wr_singlescale
set wr_vecnames
wrdata top.dat emf out
.endc
.end
