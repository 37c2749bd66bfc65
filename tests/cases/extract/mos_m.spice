* a MOS with m
.subckt cell A
X0 A G VDD VDD sg13_hv_pmos w=1u l=4u m=2
.ends
