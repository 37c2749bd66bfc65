* a made-up extraction: two fingers of one device (the second drawn with drain and source swapped),
* a third finger of another length, a resistor, an npn13G2 and a shorted dummy npn13G2
.subckt cell VDD VSS A B
X0 A G VDD VDD sg13_hv_pmos ad=0.3p pd=2u as=0.1p ps=1u w=1u l=4u pre_layout=0
X1 VDD G A VDD sg13_hv_pmos ad=0.2p pd=1.5u as=0.4p ps=3u w=1u l=4u pre_layout=0
X2 A G VDD VDD sg13_hv_pmos ad=0.3p pd=2u as=0.1p ps=1u w=1u l=2u pre_layout=0
X3 A B VSS rppd l=17u w=1u
X4 B B VSS VSS npn13g2 nx=1
X5 VSS VSS VSS VSS npn13g2 nx=1
C0 A VSS 1.5f
.ends
