* Lumped inductor: L with the series loss of its Q at 1575.42 MHz

.subckt lumped_inductor a b l=1n q=8
* zero-volt probe, so benches can read the branch current as i(v.<instance>.vprobe)
Vprobe a in 0
L1 in loss {l}
R1 loss b {2*3.14159265*1575.42e6*l/q}
.ends
