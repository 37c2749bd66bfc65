v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 20 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 40 0 0 {name=p3 lab=PGP}
C {ipin.sym} -400 60 0 0 {name=p4 lab=PGC}
C {ipin.sym} -400 80 0 0 {name=p5 lab=VCP}
C {ipin.sym} -400 100 0 0 {name=p6 lab=SLOPE0}
C {ipin.sym} -400 120 0 0 {name=p7 lab=SLOPE1}
C {ipin.sym} -400 140 0 0 {name=p8 lab=SLOPE2}
C {ipin.sym} -400 160 0 0 {name=p9 lab=SLOPE3}
C {ipin.sym} -400 180 0 0 {name=p10 lab=SLOPE4}
C {ipin.sym} -400 200 0 0 {name=p11 lab=SLOPE5}
C {ipin.sym} -400 220 0 0 {name=p12 lab=SLOPE6}
C {opin.sym} -400 240 0 0 {name=p13 lab=ISUM}
T {durac_slope_mirror: ISUM = I_P + SLOPE/64 x I_C (about 10 uA at SLOPE 64), sourced out of ISUM.} -400 -200 0 0 0.3 0.3 {}
T {Every unit: PMOS W 1u L 4u on the gate line (the cores' unit, so a copy tracks its core) with its own cascode W 1u L 1u on VCP.} -400 -160 0 0 0.22 0.22 {}
T {Bits switch at the cascode gates only (R4): no switch in series with ISUM. SLOPEk = 1 turns bit k on.} -400 -135 0 0 0.22 0.22 {}
T {Unit groups are ONE instance of N fingers (w=N u, ng=N): the kit's mismatch draw scales with 1/sqrt(m w l), so an N-finger device draws as N averaged units,} -400 -110 0 0 0.22 0.22 {}
T {while each group (PTAT copy, each CTAT bit) stays a separate instance with its own draw. ~40 devices instead of ~400 keeps an operating point fast.} -400 -85 0 0 0.22 0.22 {}
T {Ripple (R4): the arrays sum on AS, held by the common-gate MCG from the VDD-referenced bias VBC, so AS follows VDD and the array's drain capacitance} -400 -60 0 0 0.22 0.22 {}
T {carries no 1 MHz ripple; only MCG's drain and the wire (CW_ISUM) sit on the VSS-held ISUM node.} -400 -35 0 0 0.22 0.22 {}
T {PTAT copy, always on: 64 units on PGP, 4 uA} 0 320 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MPP
l=4u
w=64u
ng=64
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 400 0 0 {name=l14 sig_type=std_logic lab=PGP}
C {lab_pin.sym} 20 430 0 1 {name=l15 sig_type=std_logic lab=np}
C {lab_pin.sym} 20 370 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 400 0 1 {name=l17 sig_type=std_logic lab=VDD}
T {w 64u ng 64: 64 core units (W 1u L 4u, 62.5 nA each) in one instance, one averaged mismatch draw} 110 380 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 520 0 0 {name=MPPC
l=1u
w=64u
ng=64
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 520 0 0 {name=l18 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 20 550 0 1 {name=l19 sig_type=std_logic lab=AS}
C {lab_pin.sym} 20 490 0 1 {name=l20 sig_type=std_logic lab=np}
C {lab_pin.sym} 20 520 0 1 {name=l21 sig_type=std_logic lab=VDD}
T {64 unit cascodes W 1u L 1u on VCP: unit VSD ~0.3-0.4 V as in the core (R5)} 110 500 0 0 0.16 0.16 {}
T {CTAT bit 0: 1 unit on PGC, 1 x I_C/64} 900 320 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 400 0 0 {name=MC0
l=4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 880 400 0 0 {name=l22 sig_type=std_logic lab=PGC}
C {lab_pin.sym} 920 430 0 1 {name=l23 sig_type=std_logic lab=nc0}
C {lab_pin.sym} 920 370 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 400 0 1 {name=l25 sig_type=std_logic lab=VDD}
T {w 1u ng 1: 1 core unit (93.75 nA each), own mismatch draw per bit} 1010 380 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 520 0 0 {name=MCC0
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 880 520 0 0 {name=l26 sig_type=std_logic lab=cg0}
C {lab_pin.sym} 920 550 0 1 {name=l27 sig_type=std_logic lab=AS}
C {lab_pin.sym} 920 490 0 1 {name=l28 sig_type=std_logic lab=nc0}
C {lab_pin.sym} 920 520 0 1 {name=l29 sig_type=std_logic lab=VDD}
T {bit 0 cascodes, 1 fingers of the unit cascode} 1010 500 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 700 0 0 {name=MIP0
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 880 700 0 0 {name=l30 sig_type=std_logic lab=SLOPE0}
C {lab_pin.sym} 920 730 0 1 {name=l31 sig_type=std_logic lab=cg0}
C {lab_pin.sym} 920 670 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 700 0 1 {name=l33 sig_type=std_logic lab=VDD}
T {bit 0 driver, sized as bit 6's} 1010 680 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 820 0 0 {name=MIN0
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 880 820 0 0 {name=l34 sig_type=std_logic lab=SLOPE0}
C {lab_pin.sym} 920 790 0 1 {name=l35 sig_type=std_logic lab=cg0}
C {lab_pin.sym} 920 850 0 1 {name=l36 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 920 820 0 1 {name=l37 sig_type=std_logic lab=VSS}
T {bit 0 driver, sized as bit 6's} 1010 800 0 0 0.16 0.16 {}
T {CTAT bit 1: 2 units on PGC, 2 x I_C/64} 1800 320 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 400 0 0 {name=MC1
l=4u
w=2u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1780 400 0 0 {name=l38 sig_type=std_logic lab=PGC}
C {lab_pin.sym} 1820 430 0 1 {name=l39 sig_type=std_logic lab=nc1}
C {lab_pin.sym} 1820 370 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 400 0 1 {name=l41 sig_type=std_logic lab=VDD}
T {w 2u ng 2: 2 core units (93.75 nA each), own mismatch draw per bit} 1910 380 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 520 0 0 {name=MCC1
l=1u
w=2u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1780 520 0 0 {name=l42 sig_type=std_logic lab=cg1}
C {lab_pin.sym} 1820 550 0 1 {name=l43 sig_type=std_logic lab=AS}
C {lab_pin.sym} 1820 490 0 1 {name=l44 sig_type=std_logic lab=nc1}
C {lab_pin.sym} 1820 520 0 1 {name=l45 sig_type=std_logic lab=VDD}
T {bit 1 cascodes, 2 fingers of the unit cascode} 1910 500 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 700 0 0 {name=MIP1
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1780 700 0 0 {name=l46 sig_type=std_logic lab=SLOPE1}
C {lab_pin.sym} 1820 730 0 1 {name=l47 sig_type=std_logic lab=cg1}
C {lab_pin.sym} 1820 670 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 700 0 1 {name=l49 sig_type=std_logic lab=VDD}
T {bit 1 driver, sized as bit 6's} 1910 680 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 820 0 0 {name=MIN1
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1780 820 0 0 {name=l50 sig_type=std_logic lab=SLOPE1}
C {lab_pin.sym} 1820 790 0 1 {name=l51 sig_type=std_logic lab=cg1}
C {lab_pin.sym} 1820 850 0 1 {name=l52 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1820 820 0 1 {name=l53 sig_type=std_logic lab=VSS}
T {bit 1 driver, sized as bit 6's} 1910 800 0 0 0.16 0.16 {}
T {CTAT bit 2: 4 units on PGC, 4 x I_C/64} 2700 320 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 400 0 0 {name=MC2
l=4u
w=4u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2680 400 0 0 {name=l54 sig_type=std_logic lab=PGC}
C {lab_pin.sym} 2720 430 0 1 {name=l55 sig_type=std_logic lab=nc2}
C {lab_pin.sym} 2720 370 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2720 400 0 1 {name=l57 sig_type=std_logic lab=VDD}
T {w 4u ng 4: 4 core units (93.75 nA each), own mismatch draw per bit} 2810 380 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 520 0 0 {name=MCC2
l=1u
w=4u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2680 520 0 0 {name=l58 sig_type=std_logic lab=cg2}
C {lab_pin.sym} 2720 550 0 1 {name=l59 sig_type=std_logic lab=AS}
C {lab_pin.sym} 2720 490 0 1 {name=l60 sig_type=std_logic lab=nc2}
C {lab_pin.sym} 2720 520 0 1 {name=l61 sig_type=std_logic lab=VDD}
T {bit 2 cascodes, 4 fingers of the unit cascode} 2810 500 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 700 0 0 {name=MIP2
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2680 700 0 0 {name=l62 sig_type=std_logic lab=SLOPE2}
C {lab_pin.sym} 2720 730 0 1 {name=l63 sig_type=std_logic lab=cg2}
C {lab_pin.sym} 2720 670 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2720 700 0 1 {name=l65 sig_type=std_logic lab=VDD}
T {bit 2 driver, sized as bit 6's} 2810 680 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 820 0 0 {name=MIN2
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2680 820 0 0 {name=l66 sig_type=std_logic lab=SLOPE2}
C {lab_pin.sym} 2720 790 0 1 {name=l67 sig_type=std_logic lab=cg2}
C {lab_pin.sym} 2720 850 0 1 {name=l68 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 2720 820 0 1 {name=l69 sig_type=std_logic lab=VSS}
T {bit 2 driver, sized as bit 6's} 2810 800 0 0 0.16 0.16 {}
T {CTAT bit 3: 8 units on PGC, 8 x I_C/64} 3600 320 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 400 0 0 {name=MC3
l=4u
w=8u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3580 400 0 0 {name=l70 sig_type=std_logic lab=PGC}
C {lab_pin.sym} 3620 430 0 1 {name=l71 sig_type=std_logic lab=nc3}
C {lab_pin.sym} 3620 370 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3620 400 0 1 {name=l73 sig_type=std_logic lab=VDD}
T {w 8u ng 8: 8 core units (93.75 nA each), own mismatch draw per bit} 3710 380 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 520 0 0 {name=MCC3
l=1u
w=8u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3580 520 0 0 {name=l74 sig_type=std_logic lab=cg3}
C {lab_pin.sym} 3620 550 0 1 {name=l75 sig_type=std_logic lab=AS}
C {lab_pin.sym} 3620 490 0 1 {name=l76 sig_type=std_logic lab=nc3}
C {lab_pin.sym} 3620 520 0 1 {name=l77 sig_type=std_logic lab=VDD}
T {bit 3 cascodes, 8 fingers of the unit cascode} 3710 500 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 700 0 0 {name=MIP3
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3580 700 0 0 {name=l78 sig_type=std_logic lab=SLOPE3}
C {lab_pin.sym} 3620 730 0 1 {name=l79 sig_type=std_logic lab=cg3}
C {lab_pin.sym} 3620 670 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3620 700 0 1 {name=l81 sig_type=std_logic lab=VDD}
T {bit 3 driver, sized as bit 6's} 3710 680 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 820 0 0 {name=MIN3
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3580 820 0 0 {name=l82 sig_type=std_logic lab=SLOPE3}
C {lab_pin.sym} 3620 790 0 1 {name=l83 sig_type=std_logic lab=cg3}
C {lab_pin.sym} 3620 850 0 1 {name=l84 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 3620 820 0 1 {name=l85 sig_type=std_logic lab=VSS}
T {bit 3 driver, sized as bit 6's} 3710 800 0 0 0.16 0.16 {}
T {CTAT bit 4: 16 units on PGC, 16 x I_C/64} 900 1020 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1100 0 0 {name=MC4
l=4u
w=16u
ng=16
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 880 1100 0 0 {name=l86 sig_type=std_logic lab=PGC}
C {lab_pin.sym} 920 1130 0 1 {name=l87 sig_type=std_logic lab=nc4}
C {lab_pin.sym} 920 1070 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 1100 0 1 {name=l89 sig_type=std_logic lab=VDD}
T {w 16u ng 16: 16 core units (93.75 nA each), own mismatch draw per bit} 1010 1080 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1220 0 0 {name=MCC4
l=1u
w=16u
ng=16
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 880 1220 0 0 {name=l90 sig_type=std_logic lab=cg4}
C {lab_pin.sym} 920 1250 0 1 {name=l91 sig_type=std_logic lab=AS}
C {lab_pin.sym} 920 1190 0 1 {name=l92 sig_type=std_logic lab=nc4}
C {lab_pin.sym} 920 1220 0 1 {name=l93 sig_type=std_logic lab=VDD}
T {bit 4 cascodes, 16 fingers of the unit cascode} 1010 1200 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1400 0 0 {name=MIP4
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 880 1400 0 0 {name=l94 sig_type=std_logic lab=SLOPE4}
C {lab_pin.sym} 920 1430 0 1 {name=l95 sig_type=std_logic lab=cg4}
C {lab_pin.sym} 920 1370 0 1 {name=l96 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 1400 0 1 {name=l97 sig_type=std_logic lab=VDD}
T {bit 4 driver, sized as bit 6's} 1010 1380 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1520 0 0 {name=MIN4
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 880 1520 0 0 {name=l98 sig_type=std_logic lab=SLOPE4}
C {lab_pin.sym} 920 1490 0 1 {name=l99 sig_type=std_logic lab=cg4}
C {lab_pin.sym} 920 1550 0 1 {name=l100 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 920 1520 0 1 {name=l101 sig_type=std_logic lab=VSS}
T {bit 4 driver, sized as bit 6's} 1010 1500 0 0 0.16 0.16 {}
T {CTAT bit 5: 32 units on PGC, 32 x I_C/64} 1800 1020 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1100 0 0 {name=MC5
l=4u
w=32u
ng=32
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1780 1100 0 0 {name=l102 sig_type=std_logic lab=PGC}
C {lab_pin.sym} 1820 1130 0 1 {name=l103 sig_type=std_logic lab=nc5}
C {lab_pin.sym} 1820 1070 0 1 {name=l104 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 1100 0 1 {name=l105 sig_type=std_logic lab=VDD}
T {w 32u ng 32: 32 core units (93.75 nA each), own mismatch draw per bit} 1910 1080 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1220 0 0 {name=MCC5
l=1u
w=32u
ng=32
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1780 1220 0 0 {name=l106 sig_type=std_logic lab=cg5}
C {lab_pin.sym} 1820 1250 0 1 {name=l107 sig_type=std_logic lab=AS}
C {lab_pin.sym} 1820 1190 0 1 {name=l108 sig_type=std_logic lab=nc5}
C {lab_pin.sym} 1820 1220 0 1 {name=l109 sig_type=std_logic lab=VDD}
T {bit 5 cascodes, 32 fingers of the unit cascode} 1910 1200 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1400 0 0 {name=MIP5
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1780 1400 0 0 {name=l110 sig_type=std_logic lab=SLOPE5}
C {lab_pin.sym} 1820 1430 0 1 {name=l111 sig_type=std_logic lab=cg5}
C {lab_pin.sym} 1820 1370 0 1 {name=l112 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 1400 0 1 {name=l113 sig_type=std_logic lab=VDD}
T {bit 5 driver, sized as bit 6's} 1910 1380 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1520 0 0 {name=MIN5
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1780 1520 0 0 {name=l114 sig_type=std_logic lab=SLOPE5}
C {lab_pin.sym} 1820 1490 0 1 {name=l115 sig_type=std_logic lab=cg5}
C {lab_pin.sym} 1820 1550 0 1 {name=l116 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1820 1520 0 1 {name=l117 sig_type=std_logic lab=VSS}
T {bit 5 driver, sized as bit 6's} 1910 1500 0 0 0.16 0.16 {}
T {CTAT bit 6: 64 units on PGC, 64 x I_C/64} 2700 1020 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 1100 0 0 {name=MC6
l=4u
w=64u
ng=64
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2680 1100 0 0 {name=l118 sig_type=std_logic lab=PGC}
C {lab_pin.sym} 2720 1130 0 1 {name=l119 sig_type=std_logic lab=nc6}
C {lab_pin.sym} 2720 1070 0 1 {name=l120 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2720 1100 0 1 {name=l121 sig_type=std_logic lab=VDD}
T {w 64u ng 64: 64 core units (93.75 nA each), own mismatch draw per bit} 2810 1080 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 1220 0 0 {name=MCC6
l=1u
w=64u
ng=64
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2680 1220 0 0 {name=l122 sig_type=std_logic lab=cg6}
C {lab_pin.sym} 2720 1250 0 1 {name=l123 sig_type=std_logic lab=AS}
C {lab_pin.sym} 2720 1190 0 1 {name=l124 sig_type=std_logic lab=nc6}
C {lab_pin.sym} 2720 1220 0 1 {name=l125 sig_type=std_logic lab=VDD}
T {unit cascodes W 1u L 1u, gate cg: VCP on, VDD off} 2810 1200 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 1400 0 0 {name=MIP6
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2680 1400 0 0 {name=l126 sig_type=std_logic lab=SLOPE6}
C {lab_pin.sym} 2720 1430 0 1 {name=l127 sig_type=std_logic lab=cg6}
C {lab_pin.sym} 2720 1370 0 1 {name=l128 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2720 1400 0 1 {name=l129 sig_type=std_logic lab=VDD}
T {inverter P W 1u L 1u: off-state pull-up to VDD; long L keeps its leakage below the N side's} 2810 1380 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 1520 0 0 {name=MIN6
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2680 1520 0 0 {name=l130 sig_type=std_logic lab=SLOPE6}
C {lab_pin.sym} 2720 1490 0 1 {name=l131 sig_type=std_logic lab=cg6}
C {lab_pin.sym} 2720 1550 0 1 {name=l132 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 2720 1520 0 1 {name=l133 sig_type=std_logic lab=VSS}
T {inverter N W 2u L 0.5u, source on VCP: gate-only load, pulls cg to VCP} 2810 1500 0 0 0.16 0.16 {}
T {Common-gate PMOS between the array node AS and ISUM (ripple fix, R4)} 0 1810 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1900 0 0 {name=MCG
l=1u
w=8u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 1900 0 0 {name=l134 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 20 1930 0 1 {name=l135 sig_type=std_logic lab=ISUM}
C {lab_pin.sym} 20 1870 0 1 {name=l136 sig_type=std_logic lab=AS}
C {lab_pin.sym} 20 1900 0 1 {name=l137 sig_type=std_logic lab=VDD}
T {W 8u L 1u ng 4: VSDsat ~0.15 V at 16 uA; small, so its drain adds only ~2 fF to the VSS-held ISUM node} 110 1880 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 600 1900 0 0 {name=CW_ISUM
model=cap_cmim
w=2.8u
l=2.8u
m=1
spiceprefix=X}
C {lab_pin.sym} 600 1870 0 1 {name=l138 sig_type=std_logic lab=ISUM}
C {lab_pin.sym} 600 1930 0 1 {name=l139 sig_type=std_logic lab=VDD}
T {CW_ISUM ~12 fF ISUM to VDD: wire load, estimate, until drawn} 710 1880 0 0 0.16 0.16 {}
T {VBC = VDD - VSG(MBD1) - VSG(MBD2), about VDD-2.1 V: AS = VBC + VSG(MCG) ~ VDD - VSG(MBD1) ~ VDD-1.0 V, since MBD2 is MCG scaled to the same current density.} 0 2190 0 0 0.2 0.2 {}
T {Bias current 250 nA = 4 PTAT units copied (MBU) and turned round by MBN1/MBN2; the PMOS stack keeps VBC on VDD at 1 MHz (pole ~100 MHz).} 0 2215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2300 0 0 {name=MBU
l=4u
w=4u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 2300 0 0 {name=l140 sig_type=std_logic lab=PGP}
C {lab_pin.sym} 20 2330 0 1 {name=l141 sig_type=std_logic lab=nb1}
C {lab_pin.sym} 20 2270 0 1 {name=l142 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 2300 0 1 {name=l143 sig_type=std_logic lab=VDD}
T {4 core units, 250 nA (bias only: no cascode needed)} 110 2280 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2500 0 0 {name=MBN1
l=4u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 2500 0 0 {name=l144 sig_type=std_logic lab=nb1}
C {lab_pin.sym} 20 2470 0 1 {name=l145 sig_type=std_logic lab=nb1}
C {lab_pin.sym} 20 2530 0 1 {name=l146 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2500 0 1 {name=l147 sig_type=std_logic lab=VSS}
T {NMOS diode W 1u L 4u} 110 2480 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 2500 0 0 {name=MBN2
l=4u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 480 2500 0 0 {name=l148 sig_type=std_logic lab=nb1}
C {lab_pin.sym} 520 2470 0 1 {name=l149 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 520 2530 0 1 {name=l150 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 2500 0 1 {name=l151 sig_type=std_logic lab=VSS}
T {sink W 1u L 4u: small drain on VBC} 610 2480 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 2300 0 0 {name=MBD1
l=4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 980 2300 0 0 {name=l152 sig_type=std_logic lab=nbm}
C {lab_pin.sym} 1020 2330 0 1 {name=l153 sig_type=std_logic lab=nbm}
C {lab_pin.sym} 1020 2270 0 1 {name=l154 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 2300 0 1 {name=l155 sig_type=std_logic lab=VDD}
T {diode W 1u L 4u at 250 nA: VSG ~1.0-1.2 V sets AS below the cascode sources at every corner} 1110 2280 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 1600 2400 0 0 {name=CBC
model=cap_cmim
w=12u
l=12u
m=1
spiceprefix=X}
C {lab_pin.sym} 1600 2370 0 1 {name=l156 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 1600 2430 0 1 {name=l157 sig_type=std_logic lab=VDD}
T {CBC ~216 fF MIM VBC to VDD: holds VBC (and so AS) on VDD at 1 MHz} 1710 2380 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 2500 0 0 {name=MBD2
l=1.5u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 980 2500 0 0 {name=l158 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 1020 2530 0 1 {name=l159 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 1020 2470 0 1 {name=l160 sig_type=std_logic lab=nbm}
C {lab_pin.sym} 1020 2500 0 1 {name=l161 sig_type=std_logic lab=VDD}
T {W 0.3u L 1.5u: MCG (W/L 8) scaled to 250 nA at ISUM 10 uA, so VSG(MCG) cancels} 1110 2480 0 0 0.16 0.16 {}
