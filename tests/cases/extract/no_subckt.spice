* no subckt
X0 A G VDD VDD sg13_hv_pmos w=1u l=4u
