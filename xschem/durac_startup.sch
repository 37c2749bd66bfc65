v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {durac_startup: current-injection start-up; senses each gate line with a copy, injects into a line whose current is below about 20 %, pulls VCP down meanwhile} 0 -200 0 0 0.4 0.4 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 80 0 0 {name=p3 lab=PGP}
C {iopin.sym} -300 120 0 0 {name=p4 lab=PGC}
C {iopin.sym} -300 160 0 0 {name=p5 lab=VCP}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MW1 w=0.3u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l8 lab=NB}
C {lab_pin.sym} 20 30 0 1 {name=l9 lab=w1}
C {lab_pin.sym} 20 0 0 1 {name=l10 lab=VDD}
T {weak reference: 10 x W0.3 L10 PMOS in series as one long diode (L 100 um): about 180 nA at 27 C, 130-210 nA over corners} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 0 0 0 {name=MW2 w=0.3u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 140 -30 0 1 {name=l13 lab=w1}
C {lab_pin.sym} 100 0 0 0 {name=l14 lab=NB}
C {lab_pin.sym} 140 30 0 1 {name=l15 lab=w2}
C {lab_pin.sym} 140 0 0 1 {name=l16 lab=VDD}
T {part 2 of 10 of the long diode} 180 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 0 0 0 {name=MW3 w=0.3u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -30 0 1 {name=l19 lab=w2}
C {lab_pin.sym} 220 0 0 0 {name=l20 lab=NB}
C {lab_pin.sym} 260 30 0 1 {name=l21 lab=w3}
C {lab_pin.sym} 260 0 0 1 {name=l22 lab=VDD}
T {part 3 of 10 of the long diode} 300 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 0 0 0 {name=MW4 w=0.3u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 1 {name=l25 lab=w3}
C {lab_pin.sym} 340 0 0 0 {name=l26 lab=NB}
C {lab_pin.sym} 380 30 0 1 {name=l27 lab=w4}
C {lab_pin.sym} 380 0 0 1 {name=l28 lab=VDD}
T {part 4 of 10 of the long diode} 420 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 0 0 0 {name=MW5 w=0.3u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l31 lab=w4}
C {lab_pin.sym} 460 0 0 0 {name=l32 lab=NB}
C {lab_pin.sym} 500 30 0 1 {name=l33 lab=w5}
C {lab_pin.sym} 500 0 0 1 {name=l34 lab=VDD}
T {part 5 of 10 of the long diode} 540 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MW6 w=0.3u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l37 lab=w5}
C {lab_pin.sym} 580 0 0 0 {name=l38 lab=NB}
C {lab_pin.sym} 620 30 0 1 {name=l39 lab=w6}
C {lab_pin.sym} 620 0 0 1 {name=l40 lab=VDD}
T {part 6 of 10 of the long diode} 660 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 0 0 0 {name=MW7 w=0.3u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l43 lab=w6}
C {lab_pin.sym} 700 0 0 0 {name=l44 lab=NB}
C {lab_pin.sym} 740 30 0 1 {name=l45 lab=w7}
C {lab_pin.sym} 740 0 0 1 {name=l46 lab=VDD}
T {part 7 of 10 of the long diode} 780 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 0 0 0 {name=MW8 w=0.3u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l49 lab=w7}
C {lab_pin.sym} 820 0 0 0 {name=l50 lab=NB}
C {lab_pin.sym} 860 30 0 1 {name=l51 lab=w8}
C {lab_pin.sym} 860 0 0 1 {name=l52 lab=VDD}
T {part 8 of 10 of the long diode} 900 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 0 0 0 {name=MW9 w=0.3u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l55 lab=w8}
C {lab_pin.sym} 940 0 0 0 {name=l56 lab=NB}
C {lab_pin.sym} 980 30 0 1 {name=l57 lab=w9}
C {lab_pin.sym} 980 0 0 1 {name=l58 lab=VDD}
T {part 9 of 10 of the long diode} 1020 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 0 0 0 {name=MW10 w=0.3u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=l61 lab=w9}
C {lab_pin.sym} 1060 0 0 0 {name=l62 lab=NB}
C {lab_pin.sym} 1100 30 0 1 {name=l63 lab=NB}
C {lab_pin.sym} 1100 0 0 1 {name=l64 lab=VDD}
T {part 10 of 10 of the long diode} 1140 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MWN w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l67 lab=NB}
C {lab_pin.sym} -20 200 0 0 {name=l68 lab=NB}
C {lab_pin.sym} 20 230 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l70 lab=VSS}
T {NMOS diode of the reference, W2 L4: the sinks are W1 L4, half its current} 60 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 500 0 0 {name=MSP w=1u l=4u ng=1 m=8 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} -20 500 0 0 {name=l74 lab=PGP}
C {lab_pin.sym} 20 530 0 1 {name=l75 lab=SP}
C {lab_pin.sym} 20 500 0 1 {name=l76 lab=VDD}
T {sense copy on PGP, 8 units W1 L4 (m): trips at about 20 % of nominal against the reference sink; in triode once running, so it draws only the sink} 60 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 650 0 0 {name=MRP w=1u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 620 0 1 {name=l79 lab=SP}
C {lab_pin.sym} -20 650 0 0 {name=l80 lab=NB}
C {lab_pin.sym} 20 680 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 20 650 0 1 {name=l82 lab=VSS}
T {reference sink W1 L4: about 90 nA} 60 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 500 0 0 {name=MIPP w=1u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 470 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 280 500 0 0 {name=l86 lab=SP}
C {lab_pin.sym} 320 530 0 1 {name=l87 lab=KP}
C {lab_pin.sym} 320 500 0 1 {name=l88 lab=VDD}
T {inverter, W1 L1: K high while the line carries too little current} 360 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 650 0 0 {name=MIPN w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 620 0 1 {name=l91 lab=KP}
C {lab_pin.sym} 280 650 0 0 {name=l92 lab=SP}
C {lab_pin.sym} 320 680 0 1 {name=l93 lab=VSS}
C {lab_pin.sym} 320 650 0 1 {name=l94 lab=VSS}
T {inverter N W1 L1: pulls K low once the line carries its current} 360 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 500 0 0 {name=MKP w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=l97 lab=PGP}
C {lab_pin.sym} 580 500 0 0 {name=l98 lab=KP}
C {lab_pin.sym} 620 530 0 1 {name=l99 lab=XP}
C {lab_pin.sym} 620 500 0 1 {name=l100 lab=VSS}
T {injection switch on PGP: off once running (gate at VSS)} 660 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 650 0 0 {name=MLP w=8u l=1u ng=1 m=16 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 620 0 1 {name=l103 lab=XP}
C {lab_pin.sym} 580 650 0 0 {name=l104 lab=NB}
C {lab_pin.sym} 620 680 0 1 {name=l105 lab=VSS}
C {lab_pin.sym} 620 650 0 1 {name=l106 lab=VSS}
T {injection limit 16 x W8 L1: about 30 uA from the reference, more than a starved OTA output stage sources, so no starved DC state remains} 660 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 500 0 0 {name=MSC w=1u l=4u ng=1 m=6 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 470 0 1 {name=l109 lab=VDD}
C {lab_pin.sym} 880 500 0 0 {name=l110 lab=PGC}
C {lab_pin.sym} 920 530 0 1 {name=l111 lab=SC}
C {lab_pin.sym} 920 500 0 1 {name=l112 lab=VDD}
T {sense copy on PGC, 6 units W1 L4 (m): trips at about 20 % of nominal against the reference sink; in triode once running, so it draws only the sink} 960 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 650 0 0 {name=MRC w=1u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 620 0 1 {name=l115 lab=SC}
C {lab_pin.sym} 880 650 0 0 {name=l116 lab=NB}
C {lab_pin.sym} 920 680 0 1 {name=l117 lab=VSS}
C {lab_pin.sym} 920 650 0 1 {name=l118 lab=VSS}
T {reference sink W1 L4: about 90 nA} 960 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 500 0 0 {name=MICP w=1u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 470 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} 1180 500 0 0 {name=l122 lab=SC}
C {lab_pin.sym} 1220 530 0 1 {name=l123 lab=KC}
C {lab_pin.sym} 1220 500 0 1 {name=l124 lab=VDD}
T {inverter, W1 L1: K high while the line carries too little current} 1260 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 650 0 0 {name=MICN w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 620 0 1 {name=l127 lab=KC}
C {lab_pin.sym} 1180 650 0 0 {name=l128 lab=SC}
C {lab_pin.sym} 1220 680 0 1 {name=l129 lab=VSS}
C {lab_pin.sym} 1220 650 0 1 {name=l130 lab=VSS}
T {inverter N W1 L1: pulls K low once the line carries its current} 1260 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 500 0 0 {name=MKC w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 470 0 1 {name=l133 lab=PGC}
C {lab_pin.sym} 1480 500 0 0 {name=l134 lab=KC}
C {lab_pin.sym} 1520 530 0 1 {name=l135 lab=XC}
C {lab_pin.sym} 1520 500 0 1 {name=l136 lab=VSS}
T {injection switch on PGC: off once running (gate at VSS)} 1560 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 650 0 0 {name=MLC w=8u l=1u ng=1 m=16 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 620 0 1 {name=l139 lab=XC}
C {lab_pin.sym} 1480 650 0 0 {name=l140 lab=NB}
C {lab_pin.sym} 1520 680 0 1 {name=l141 lab=VSS}
C {lab_pin.sym} 1520 650 0 1 {name=l142 lab=VSS}
T {injection limit 16 x W8 L1: about 30 uA from the reference, more than a starved OTA output stage sources, so no starved DC state remains} 1560 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=MKVP w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l145 lab=VCP}
C {lab_pin.sym} -20 1000 0 0 {name=l146 lab=KP}
C {lab_pin.sym} 20 1030 0 1 {name=l147 lab=XV}
C {lab_pin.sym} 20 1000 0 1 {name=l148 lab=VSS}
T {VCP pull-down while either line is starting} 60 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1000 0 0 {name=MKVC w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 970 0 1 {name=l151 lab=VCP}
C {lab_pin.sym} 280 1000 0 0 {name=l152 lab=KC}
C {lab_pin.sym} 320 1030 0 1 {name=l153 lab=XV}
C {lab_pin.sym} 320 1000 0 1 {name=l154 lab=VSS}
T {VCP pull-down while the CTAT line starts, W1 L1 switch} 360 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1150 0 0 {name=MLV w=4u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1120 0 1 {name=l157 lab=XV}
C {lab_pin.sym} 280 1150 0 0 {name=l158 lab=NB}
C {lab_pin.sym} 320 1180 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 320 1150 0 1 {name=l160 lab=VSS}
T {VCP pull-down limit W4 L1} 360 1130 0 0 0.2 0.2 {}
