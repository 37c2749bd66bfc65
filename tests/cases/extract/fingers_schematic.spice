* the schematic of the made-up cell in fingers.spice: the 2-finger L4 device drawn source-first
* (VDD..A) as MPA, the L2 device as MPB, and a device the layout does not hold (MPX)
.subckt cell VDD VSS A B
XMPA VDD G A VDD sg13_hv_pmos w=2u l=4u ng=2 m=1
XMPB A G VDD VDD sg13_hv_pmos w=1u l=2u ng=1 m=1
XMPX A G B VDD sg13_hv_pmos w=3u l=4u ng=3 m=1
XR1 A B VSS rppd w=1u l=17u m=1 b=0
XQ1 B B VSS VSS npn13G2 nx=1 selft=0
.ends
