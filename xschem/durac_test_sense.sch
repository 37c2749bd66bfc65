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
C {ipin.sym} -400 100 0 0 {name=p6 lab=TEST_EN}
C {ipin.sym} -400 120 0 0 {name=p7 lab=TEST_SEL0}
C {ipin.sym} -400 140 0 0 {name=p8 lab=TEST_SEL1}
C {opin.sym} -400 160 0 0 {name=p9 lab=ITEST}
T {durac_test_sense: TEST_EN=1, SEL1=0: SEL0=0 a copy of I_P, SEL0=1 a copy of I_C to ITEST; otherwise both off (ITEST open).} -400 -200 0 0 0.3 0.3 {}
T {Copies are the slope mirror's unit cell (PMOS W 1u L 4u + cascode W 1u L 1u), switched at the cascode gates (VCP on, VDD off), summed on ts, then MTS to ITEST.} -400 -160 0 0 0.22 0.22 {}
T {Each copy is ONE instance of 64 fingers (w=64u, ng=64): the kit's mismatch draw scales with 1/sqrt(m w l), so it draws as 64 averaged units,} -400 -135 0 0 0.22 0.22 {}
T {and the two copies stay separate instances with their own draws.} -400 -110 0 0 0.22 0.22 {}
T {I_P copy: 64 units on PGP} 0 320 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MTP
l=4u
w=64u
ng=64
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 400 0 0 {name=l10 sig_type=std_logic lab=PGP}
C {lab_pin.sym} 20 430 0 1 {name=l11 sig_type=std_logic lab=ntp}
C {lab_pin.sym} 20 370 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 400 0 1 {name=l13 sig_type=std_logic lab=VDD}
T {w 64u ng 64: 64 core units W 1u L 4u} 110 380 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 520 0 0 {name=MTPC
l=1u
w=64u
ng=64
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 520 0 0 {name=l14 sig_type=std_logic lab=cgp}
C {lab_pin.sym} 20 550 0 1 {name=l15 sig_type=std_logic lab=ts}
C {lab_pin.sym} 20 490 0 1 {name=l16 sig_type=std_logic lab=ntp}
C {lab_pin.sym} 20 520 0 1 {name=l17 sig_type=std_logic lab=VDD}
T {64 unit cascodes W 1u L 1u, gate cgp: the slope mirror's unit exactly, so the reading tracks the copy in ISUM} 110 500 0 0 0.16 0.16 {}
T {I_C copy: 64 units on PGC} 900 320 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 400 0 0 {name=MTC
l=4u
w=64u
ng=64
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 880 400 0 0 {name=l18 sig_type=std_logic lab=PGC}
C {lab_pin.sym} 920 430 0 1 {name=l19 sig_type=std_logic lab=ntc}
C {lab_pin.sym} 920 370 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 400 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 520 0 0 {name=MTCC
l=1u
w=64u
ng=64
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 880 520 0 0 {name=l22 sig_type=std_logic lab=cgc}
C {lab_pin.sym} 920 550 0 1 {name=l23 sig_type=std_logic lab=ts}
C {lab_pin.sym} 920 490 0 1 {name=l24 sig_type=std_logic lab=ntc}
C {lab_pin.sym} 920 520 0 1 {name=l25 sig_type=std_logic lab=VDD}
T {64 unit cascodes, gate cgc} 1010 500 0 0 0.16 0.16 {}
T {Series switch MTS between the copies' common drain ts and ITEST, on only while TEST_EN & !SEL1: with test off the 128 off cascodes} 0 700 0 0 0.2 0.2 {}
T {(VSG 0) only lift ts toward VDD, and MTS, with its gate on VDD and its source below it, blocks them (stack effect): ITEST leak 1.65 nA -> pA at ff/105 C.} 0 725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 850 0 0 {name=MTS
l=1u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 850 0 0 {name=l26 sig_type=std_logic lab=gs}
C {lab_pin.sym} 20 880 0 1 {name=l27 sig_type=std_logic lab=ITEST}
C {lab_pin.sym} 20 820 0 1 {name=l28 sig_type=std_logic lab=ts}
C {lab_pin.sym} 20 850 0 1 {name=l29 sig_type=std_logic lab=VDD}
T {MTS W 4u L 1u: its drop sits across the cascodes, not the units, so the readings do not move} 110 830 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 850 0 0 {name=MGSA
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 880 850 0 0 {name=l30 sig_type=std_logic lab=TEST_EN}
C {lab_pin.sym} 920 880 0 1 {name=l31 sig_type=std_logic lab=gs}
C {lab_pin.sym} 920 820 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 850 0 1 {name=l33 sig_type=std_logic lab=VDD}
T {gs = NAND(TEST_EN, nsel1): VSS (on) / VDD (off); W 1u L 0.5u static} 1010 830 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 850 0 0 {name=MGSB
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1180 850 0 0 {name=l34 sig_type=std_logic lab=nsel1}
C {lab_pin.sym} 1220 880 0 1 {name=l35 sig_type=std_logic lab=gs}
C {lab_pin.sym} 1220 820 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 850 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1000 0 0 {name=MGNA
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 880 1000 0 0 {name=l38 sig_type=std_logic lab=TEST_EN}
C {lab_pin.sym} 920 970 0 1 {name=l39 sig_type=std_logic lab=gs}
C {lab_pin.sym} 920 1030 0 1 {name=l40 sig_type=std_logic lab=gm}
C {lab_pin.sym} 920 1000 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1120 0 0 {name=MGNB
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 880 1120 0 0 {name=l42 sig_type=std_logic lab=nsel1}
C {lab_pin.sym} 920 1090 0 1 {name=l43 sig_type=std_logic lab=gm}
C {lab_pin.sym} 920 1150 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 1120 0 1 {name=l45 sig_type=std_logic lab=VSS}
T {Decode: cgp = VCP iff TEST_EN & !SEL1 & !SEL0, cgc = VCP iff TEST_EN & !SEL1 & SEL0, else VDD. N tree to VCP (gate loads only), P pull-ups L 1u (low leakage).} 0 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1400 0 0 {name=MD1P
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 1400 0 0 {name=l46 sig_type=std_logic lab=TEST_SEL1}
C {lab_pin.sym} 20 1430 0 1 {name=l47 sig_type=std_logic lab=nsel1}
C {lab_pin.sym} 20 1370 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1400 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1550 0 0 {name=MD1N
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 1550 0 0 {name=l50 sig_type=std_logic lab=TEST_SEL1}
C {lab_pin.sym} 20 1520 0 1 {name=l51 sig_type=std_logic lab=nsel1}
C {lab_pin.sym} 20 1580 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1550 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1400 0 0 {name=MD2P
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 1400 0 0 {name=l54 sig_type=std_logic lab=TEST_SEL0}
C {lab_pin.sym} 420 1430 0 1 {name=l55 sig_type=std_logic lab=nsel0}
C {lab_pin.sym} 420 1370 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 1400 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1550 0 0 {name=MD2N
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 1550 0 0 {name=l58 sig_type=std_logic lab=TEST_SEL0}
C {lab_pin.sym} 420 1520 0 1 {name=l59 sig_type=std_logic lab=nsel0}
C {lab_pin.sym} 420 1580 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 1550 0 1 {name=l61 sig_type=std_logic lab=VSS}
T {inverters W 1u L 0.5u (static)} 0 1650 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2260 0 0 {name=MNE
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 2260 0 0 {name=l62 sig_type=std_logic lab=TEST_EN}
C {lab_pin.sym} 20 2230 0 1 {name=l63 sig_type=std_logic lab=m1}
C {lab_pin.sym} 20 2290 0 1 {name=l64 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 20 2260 0 1 {name=l65 sig_type=std_logic lab=VSS}
T {N tree W 2u L 0.5u, source on VCP} 110 2240 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2140 0 0 {name=MNS
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 2140 0 0 {name=l66 sig_type=std_logic lab=nsel1}
C {lab_pin.sym} 20 2110 0 1 {name=l67 sig_type=std_logic lab=m2}
C {lab_pin.sym} 20 2170 0 1 {name=l68 sig_type=std_logic lab=m1}
C {lab_pin.sym} 20 2140 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2020 0 0 {name=MNP
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 2020 0 0 {name=l70 sig_type=std_logic lab=nsel0}
C {lab_pin.sym} 20 1990 0 1 {name=l71 sig_type=std_logic lab=cgp}
C {lab_pin.sym} 20 2050 0 1 {name=l72 sig_type=std_logic lab=m2}
C {lab_pin.sym} 20 2020 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 2020 0 0 {name=MNC
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 2020 0 0 {name=l74 sig_type=std_logic lab=TEST_SEL0}
C {lab_pin.sym} 420 1990 0 1 {name=l75 sig_type=std_logic lab=cgc}
C {lab_pin.sym} 420 2050 0 1 {name=l76 sig_type=std_logic lab=m2}
C {lab_pin.sym} 420 2020 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1900 0 0 {name=MUP0
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 880 1900 0 0 {name=l78 sig_type=std_logic lab=TEST_EN}
C {lab_pin.sym} 920 1930 0 1 {name=l79 sig_type=std_logic lab=cgp}
C {lab_pin.sym} 920 1870 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 1900 0 1 {name=l81 sig_type=std_logic lab=VDD}
T {pull-ups W 1u L 1u} 1010 1880 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1900 0 0 {name=MUP1
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1180 1900 0 0 {name=l82 sig_type=std_logic lab=nsel1}
C {lab_pin.sym} 1220 1930 0 1 {name=l83 sig_type=std_logic lab=cgp}
C {lab_pin.sym} 1220 1870 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 1900 0 1 {name=l85 sig_type=std_logic lab=VDD}
T {pull-up, as the first} 1310 1880 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1900 0 0 {name=MUP2
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1480 1900 0 0 {name=l86 sig_type=std_logic lab=nsel0}
C {lab_pin.sym} 1520 1930 0 1 {name=l87 sig_type=std_logic lab=cgp}
C {lab_pin.sym} 1520 1870 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 1900 0 1 {name=l89 sig_type=std_logic lab=VDD}
T {pull-up, as the first} 1610 1880 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 2200 0 0 {name=MUC0
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 880 2200 0 0 {name=l90 sig_type=std_logic lab=TEST_EN}
C {lab_pin.sym} 920 2230 0 1 {name=l91 sig_type=std_logic lab=cgc}
C {lab_pin.sym} 920 2170 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 2200 0 1 {name=l93 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 2200 0 0 {name=MUC1
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1180 2200 0 0 {name=l94 sig_type=std_logic lab=nsel1}
C {lab_pin.sym} 1220 2230 0 1 {name=l95 sig_type=std_logic lab=cgc}
C {lab_pin.sym} 1220 2170 0 1 {name=l96 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 2200 0 1 {name=l97 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 2200 0 0 {name=MUC2
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1480 2200 0 0 {name=l98 sig_type=std_logic lab=TEST_SEL0}
C {lab_pin.sym} 1520 2230 0 1 {name=l99 sig_type=std_logic lab=cgc}
C {lab_pin.sym} 1520 2170 0 1 {name=l100 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 2200 0 1 {name=l101 sig_type=std_logic lab=VDD}
