* ngspice settings of every project run outside signoff, the same as signoff's own
set num_threads=1
set ngbehavior=hsa
set ng_nomodcheck
