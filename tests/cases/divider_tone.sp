Half-voltage divider driven by a 1575.42 MHz tone on an offset and a slow drift
* gain is exactly 20 log10(0.5)

vtone tone 0 sin(0.3 0.1 1575.42meg)
vdrift emf tone pwl(0 0 300n 50m)
rtop emf out 1k
rbottom out 0 1k
rside emf side 1k
cside side 0 0.2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 300n 90n 20p
wrdata top.dat emf out
.endc
.end
