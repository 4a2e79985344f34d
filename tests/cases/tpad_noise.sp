Matched 3 dB resistive T-pad between a noiseless source and a noiseless load
* the pad alone makes noise, so F = 1 + (L - 1) T / 290 K with L = 2

vemf emf 0 dc 0 ac 1
rsource emf in 50 noisy=0
rseries1 in mid 8.578643763
rshunt mid 0 141.4213562
rseries2 mid out 8.578643763
rload out 0 50 noisy=0

.temp 27

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(out) vemf dec 20 1g 2g
setplot noise1
wrdata noise.dat inoise_spectrum onoise_spectrum
.endc
.end
