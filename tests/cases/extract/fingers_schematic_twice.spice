* a schematic with two devices that both match the layout's 2-finger L4 device: neither name is taken
.subckt cell VDD VSS A B
XMPA VDD G A VDD sg13_hv_pmos w=2u l=4u ng=2 m=1
XMPC A G VDD VDD sg13_hv_pmos w=2u l=4u ng=2 m=1
XMPB A G VDD VDD sg13_hv_pmos w=1u l=2u ng=1 m=1
.ends
