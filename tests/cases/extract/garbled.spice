* a garbled width
.subckt cell A
X0 A G VDD VDD sg13_hv_pmos w=1uu l=4u
.ends
