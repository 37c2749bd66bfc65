v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {durac_cores: PTAT (Q1 : 8 x Q2, R_PTAT) and CTAT (Q3 on a PTAT copy, R_CTAT) cores, cascoded unit cells} 0 -200 0 0 0.4 0.4 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 80 0 0 {name=p3 lab=VCP}
C {ipin.sym} -300 120 0 0 {name=p4 lab=PGP}
C {ipin.sym} -300 160 0 0 {name=p5 lab=PGC}
C {opin.sym} -300 200 0 0 {name=p6 lab=VA}
C {opin.sym} -300 240 0 0 {name=p7 lab=VB}
C {opin.sym} -300 280 0 0 {name=p8 lab=VD}
C {opin.sym} -300 320 0 0 {name=p9 lab=VR}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 w=64u l=4u ng=64 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l12 lab=PGP}
C {lab_pin.sym} 20 30 0 1 {name=l13 lab=n1}
C {lab_pin.sym} 20 0 0 1 {name=l14 lab=VDD}
T {M1: I_P into Q1; 64 fingers of the unit W1 L4 (w=64u ng=64): the unit cell of every copy; the kit draws its mismatch with 1/sqrt(w l), as 64 averaged units} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 100 0 0 {name=M1C w=64u l=1u ng=64 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l17 lab=n1}
C {lab_pin.sym} -20 100 0 0 {name=l18 lab=VCP}
C {lab_pin.sym} 20 130 0 1 {name=l19 lab=VA}
C {lab_pin.sym} 20 100 0 1 {name=l20 lab=VDD}
T {cascode, 64 fingers W1 L1 on VCP, as in the copies (R5): same unit Vsd} 60 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 0 0 0 {name=M2 w=64u l=4u ng=64 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 480 0 0 0 {name=l24 lab=PGP}
C {lab_pin.sym} 520 30 0 1 {name=l25 lab=n2}
C {lab_pin.sym} 520 0 0 1 {name=l26 lab=VDD}
T {M2: I_P into R_PTAT + Q2; 64 fingers of the unit W1 L4 (w=64u ng=64): the unit cell of every copy; the kit draws its mismatch with 1/sqrt(w l), as 64 averaged units} 560 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 100 0 0 {name=M2C w=64u l=1u ng=64 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 70 0 1 {name=l29 lab=n2}
C {lab_pin.sym} 480 100 0 0 {name=l30 lab=VCP}
C {lab_pin.sym} 520 130 0 1 {name=l31 lab=VB}
C {lab_pin.sym} 520 100 0 1 {name=l32 lab=VDD}
T {cascode, 64 fingers W1 L1 on VCP, as in the copies (R5): same unit Vsd} 560 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 0 0 0 {name=M3 w=64u l=4u ng=64 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 980 0 0 0 {name=l36 lab=PGP}
C {lab_pin.sym} 1020 30 0 1 {name=l37 lab=n3}
C {lab_pin.sym} 1020 0 0 1 {name=l38 lab=VDD}
T {M3: PTAT copy biases Q3 (R12); 64 fingers of the unit W1 L4 (w=64u ng=64): the unit cell of every copy; the kit draws its mismatch with 1/sqrt(w l), as 64 averaged units} 1060 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 100 0 0 {name=M3C w=64u l=1u ng=64 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 1 {name=l41 lab=n3}
C {lab_pin.sym} 980 100 0 0 {name=l42 lab=VCP}
C {lab_pin.sym} 1020 130 0 1 {name=l43 lab=VD}
C {lab_pin.sym} 1020 100 0 1 {name=l44 lab=VDD}
T {cascode, 64 fingers W1 L1 on VCP, as in the copies (R5): same unit Vsd} 1060 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=M4 w=64u l=4u ng=64 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 1480 0 0 0 {name=l48 lab=PGC}
C {lab_pin.sym} 1520 30 0 1 {name=l49 lab=n4}
C {lab_pin.sym} 1520 0 0 1 {name=l50 lab=VDD}
T {M4: I_C into R_CTAT; 64 fingers of the unit W1 L4 (w=64u ng=64): the unit cell of every copy; the kit draws its mismatch with 1/sqrt(w l), as 64 averaged units} 1560 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 100 0 0 {name=M4C w=64u l=1u ng=64 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 70 0 1 {name=l53 lab=n4}
C {lab_pin.sym} 1480 100 0 0 {name=l54 lab=VCP}
C {lab_pin.sym} 1520 130 0 1 {name=l55 lab=VR}
C {lab_pin.sym} 1520 100 0 1 {name=l56 lab=VDD}
T {cascode, 64 fingers W1 L1 on VCP, as in the copies (R5): same unit Vsd} 1560 80 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 300 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 20 270 0 1 {name=l59 lab=VA}
C {lab_pin.sym} -20 300 0 0 {name=l60 lab=VA}
C {lab_pin.sym} 20 330 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l62 lab=VSS}
T {Q1: one npn13G2 unit, diode; centre of the 3 x 3 array} 60 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 300 0 0 {name=RP1 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 270 0 0 {name=l65 lab=VB}
C {lab_pin.sym} 500 330 0 0 {name=l66 lab=rp_1}
T {R_PTAT: 3 unit segments in series, about 13.3 kOhm: I_P = VT ln8 / R_PTAT, about 4 uA} 560 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 620 300 0 0 {name=RP2 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 270 0 0 {name=l69 lab=rp_1}
C {lab_pin.sym} 620 330 0 0 {name=l70 lab=rp_2}
T {RP segment 2 of 3: the same unit segment} 680 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 740 300 0 0 {name=RP3 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 740 270 0 0 {name=l73 lab=rp_2}
C {lab_pin.sym} 740 330 0 0 {name=l74 lab=VQ2}
T {RP segment 3 of 3: the same unit segment} 800 280 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 500 500 0 0 {name=Q2[7:0] model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 520 470 0 1 {name=l77 lab=VQ2}
C {lab_pin.sym} 480 500 0 0 {name=l78 lab=VQ2}
C {lab_pin.sym} 520 530 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 520 500 0 1 {name=l80 lab=VSS}
T {Q2: 8 separate npn13G2 units (ratio 8, each with its own IS draw)} 560 480 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1000 300 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 1020 270 0 1 {name=l83 lab=VD}
C {lab_pin.sym} 980 300 0 0 {name=l84 lab=VD}
C {lab_pin.sym} 1020 330 0 1 {name=l85 lab=VSS}
C {lab_pin.sym} 1020 300 0 1 {name=l86 lab=VSS}
T {Q3: one npn13G2 unit on the PTAT copy: VD = VBE(I_P)} 1060 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 300 0 0 {name=RC1 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 270 0 0 {name=l89 lab=VR}
C {lab_pin.sym} 1500 330 0 0 {name=l90 lab=rc_1}
T {R_CTAT: 26 unit segments in series, about 115 kOhm: I_C = VBE3 / R_CTAT, about 6 uA; same segment as R_PTAT so they track} 1560 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1580 300 0 0 {name=RC2 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1580 270 0 0 {name=l93 lab=rc_1}
C {lab_pin.sym} 1580 330 0 0 {name=l94 lab=rc_2}
T {RC segment 2 of 26: the same unit segment} 1640 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1660 300 0 0 {name=RC3 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1660 270 0 0 {name=l97 lab=rc_2}
C {lab_pin.sym} 1660 330 0 0 {name=l98 lab=rc_3}
T {RC segment 3 of 26: the same unit segment} 1720 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1740 300 0 0 {name=RC4 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1740 270 0 0 {name=l101 lab=rc_3}
C {lab_pin.sym} 1740 330 0 0 {name=l102 lab=rc_4}
T {RC segment 4 of 26: the same unit segment} 1800 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1820 300 0 0 {name=RC5 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 270 0 0 {name=l105 lab=rc_4}
C {lab_pin.sym} 1820 330 0 0 {name=l106 lab=rc_5}
T {RC segment 5 of 26: the same unit segment} 1880 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1900 300 0 0 {name=RC6 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 270 0 0 {name=l109 lab=rc_5}
C {lab_pin.sym} 1900 330 0 0 {name=l110 lab=rc_6}
T {RC segment 6 of 26: the same unit segment} 1960 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1980 300 0 0 {name=RC7 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1980 270 0 0 {name=l113 lab=rc_6}
C {lab_pin.sym} 1980 330 0 0 {name=l114 lab=rc_7}
T {RC segment 7 of 26: the same unit segment} 2040 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2060 300 0 0 {name=RC8 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2060 270 0 0 {name=l117 lab=rc_7}
C {lab_pin.sym} 2060 330 0 0 {name=l118 lab=rc_8}
T {RC segment 8 of 26: the same unit segment} 2120 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2140 300 0 0 {name=RC9 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2140 270 0 0 {name=l121 lab=rc_8}
C {lab_pin.sym} 2140 330 0 0 {name=l122 lab=rc_9}
T {RC segment 9 of 26: the same unit segment} 2200 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2220 300 0 0 {name=RC10 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2220 270 0 0 {name=l125 lab=rc_9}
C {lab_pin.sym} 2220 330 0 0 {name=l126 lab=rc_10}
T {RC segment 10 of 26: the same unit segment} 2280 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2300 300 0 0 {name=RC11 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 270 0 0 {name=l129 lab=rc_10}
C {lab_pin.sym} 2300 330 0 0 {name=l130 lab=rc_11}
T {RC segment 11 of 26: the same unit segment} 2360 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2380 300 0 0 {name=RC12 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2380 270 0 0 {name=l133 lab=rc_11}
C {lab_pin.sym} 2380 330 0 0 {name=l134 lab=rc_12}
T {RC segment 12 of 26: the same unit segment} 2440 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2460 300 0 0 {name=RC13 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2460 270 0 0 {name=l137 lab=rc_12}
C {lab_pin.sym} 2460 330 0 0 {name=l138 lab=rc_13}
T {RC segment 13 of 26: the same unit segment} 2520 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2540 300 0 0 {name=RC14 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2540 270 0 0 {name=l141 lab=rc_13}
C {lab_pin.sym} 2540 330 0 0 {name=l142 lab=rc_14}
T {RC segment 14 of 26: the same unit segment} 2600 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2620 300 0 0 {name=RC15 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2620 270 0 0 {name=l145 lab=rc_14}
C {lab_pin.sym} 2620 330 0 0 {name=l146 lab=rc_15}
T {RC segment 15 of 26: the same unit segment} 2680 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2700 300 0 0 {name=RC16 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 270 0 0 {name=l149 lab=rc_15}
C {lab_pin.sym} 2700 330 0 0 {name=l150 lab=rc_16}
T {RC segment 16 of 26: the same unit segment} 2760 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2780 300 0 0 {name=RC17 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2780 270 0 0 {name=l153 lab=rc_16}
C {lab_pin.sym} 2780 330 0 0 {name=l154 lab=rc_17}
T {RC segment 17 of 26: the same unit segment} 2840 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2860 300 0 0 {name=RC18 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2860 270 0 0 {name=l157 lab=rc_17}
C {lab_pin.sym} 2860 330 0 0 {name=l158 lab=rc_18}
T {RC segment 18 of 26: the same unit segment} 2920 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2940 300 0 0 {name=RC19 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2940 270 0 0 {name=l161 lab=rc_18}
C {lab_pin.sym} 2940 330 0 0 {name=l162 lab=rc_19}
T {RC segment 19 of 26: the same unit segment} 3000 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3020 300 0 0 {name=RC20 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3020 270 0 0 {name=l165 lab=rc_19}
C {lab_pin.sym} 3020 330 0 0 {name=l166 lab=rc_20}
T {RC segment 20 of 26: the same unit segment} 3080 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3100 300 0 0 {name=RC21 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3100 270 0 0 {name=l169 lab=rc_20}
C {lab_pin.sym} 3100 330 0 0 {name=l170 lab=rc_21}
T {RC segment 21 of 26: the same unit segment} 3160 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3180 300 0 0 {name=RC22 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3180 270 0 0 {name=l173 lab=rc_21}
C {lab_pin.sym} 3180 330 0 0 {name=l174 lab=rc_22}
T {RC segment 22 of 26: the same unit segment} 3240 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3260 300 0 0 {name=RC23 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3260 270 0 0 {name=l177 lab=rc_22}
C {lab_pin.sym} 3260 330 0 0 {name=l178 lab=rc_23}
T {RC segment 23 of 26: the same unit segment} 3320 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3340 300 0 0 {name=RC24 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3340 270 0 0 {name=l181 lab=rc_23}
C {lab_pin.sym} 3340 330 0 0 {name=l182 lab=rc_24}
T {RC segment 24 of 26: the same unit segment} 3400 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3420 300 0 0 {name=RC25 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3420 270 0 0 {name=l185 lab=rc_24}
C {lab_pin.sym} 3420 330 0 0 {name=l186 lab=rc_25}
T {RC segment 25 of 26: the same unit segment} 3480 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3500 300 0 0 {name=RC26 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3500 270 0 0 {name=l189 lab=rc_25}
C {lab_pin.sym} 3500 330 0 0 {name=l190 lab=VSS}
T {RC segment 26 of 26: the same unit segment} 3560 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 700 0 0 {name=CBP model=cap_cmim w=26u l=26u m=2 spiceprefix=X}
C {lab_pin.sym} 0 670 0 0 {name=l193 lab=VDD}
C {lab_pin.sym} 0 730 0 0 {name=l194 lab=PGP}
T {MIM 2 x 26 x 26 um, about 2 pF: PGP follows VDD at high frequency} 60 680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 700 0 0 {name=CBC model=cap_cmim w=26u l=26u m=2 spiceprefix=X}
C {lab_pin.sym} 300 670 0 0 {name=l197 lab=VDD}
C {lab_pin.sym} 300 730 0 0 {name=l198 lab=PGC}
T {MIM 2 x 26 x 26 um, about 2 pF: PGC follows VDD at high frequency} 360 680 0 0 0.2 0.2 {}
