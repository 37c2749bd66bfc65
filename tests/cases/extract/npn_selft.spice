* npn already with selft
.subckt cell A
X4 A A VSS VSS npn13g2 nx=1 selft=1
.ends
