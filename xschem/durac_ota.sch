v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 120 0 0 {name=p4 lab=INN}
C {opin.sym} -400 160 0 0 {name=p5 lab=OUT}
C {iopin.sym} -400 200 0 0 {name=p6 lab=CMP}
C {ipin.sym} -400 240 0 0 {name=p7 lab=VBP}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MT
l=4u
w=1u
ng=1
m=4
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 30 0 1 {name=l0D sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -20 0 0 0 {name=l0G sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 -30 0 1 {name=l0S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l0B sig_type=std_logic lab=VDD}
T {tail: 4 W1 L4 units on VBP (other loop line), 250 nA (PGP) or 375 nA (PGC); m: no matching needed} 60 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=M1A
l=10u
w=6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 30 0 1 {name=l1D sig_type=std_logic lab=FA}
C {lab_pin.sym} 380 0 0 0 {name=l1G sig_type=std_logic lab=INP}
C {lab_pin.sym} 420 -30 0 1 {name=l1S sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 420 0 0 1 {name=l1B sig_type=std_logic lab=VDD}
T {input INP: W6u L10u, 60 um2: pair sigma 0.82 mV, Cgg 0.16 pF (Cin ~0.1 pF, tail bootstrapped); gm/I ~12.6 keeps gm1 low (Cc small)} 460 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=M1B
l=10u
w=6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 30 0 1 {name=l2D sig_type=std_logic lab=FB}
C {lab_pin.sym} 780 0 0 0 {name=l2G sig_type=std_logic lab=INN}
C {lab_pin.sym} 820 -30 0 1 {name=l2S sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 820 0 0 1 {name=l2B sig_type=std_logic lab=VDD}
T {input INN: matched to M1A (separate draw)} 860 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MN3A0
l=10u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -30 0 1 {name=l3D sig_type=std_logic lab=FA}
C {lab_pin.sym} 1180 0 0 0 {name=l3G sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1220 30 0 1 {name=l3S sig_type=std_logic lab=MN3A_1}
C {lab_pin.sym} 1220 0 0 1 {name=l3B sig_type=std_logic lab=VSS}
T {fold sink A: W1u L80u as 8 in series, low gm/I: ~0.5 mV of offset sigma} 1260 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=MN3A1
l=10u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 -30 0 1 {name=l4D sig_type=std_logic lab=MN3A_1}
C {lab_pin.sym} 1580 0 0 0 {name=l4G sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1620 30 0 1 {name=l4S sig_type=std_logic lab=MN3A_2}
C {lab_pin.sym} 1620 0 0 1 {name=l4B sig_type=std_logic lab=VSS}
T {stack part 2 of 8} 1660 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 0 0 0 {name=MN3A2
l=10u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 -30 0 1 {name=l5D sig_type=std_logic lab=MN3A_2}
C {lab_pin.sym} 1980 0 0 0 {name=l5G sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2020 30 0 1 {name=l5S sig_type=std_logic lab=MN3A_3}
C {lab_pin.sym} 2020 0 0 1 {name=l5B sig_type=std_logic lab=VSS}
T {stack part 3 of 8} 2060 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=MN3A3
l=10u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 230 0 1 {name=l6D sig_type=std_logic lab=MN3A_3}
C {lab_pin.sym} -20 260 0 0 {name=l6G sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 290 0 1 {name=l6S sig_type=std_logic lab=MN3A_4}
C {lab_pin.sym} 20 260 0 1 {name=l6B sig_type=std_logic lab=VSS}
T {stack part 4 of 8} 60 300 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 260 0 0 {name=MN3A4
l=10u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 230 0 1 {name=l7D sig_type=std_logic lab=MN3A_4}
C {lab_pin.sym} 380 260 0 0 {name=l7G sig_type=std_logic lab=VBN}
C {lab_pin.sym} 420 290 0 1 {name=l7S sig_type=std_logic lab=MN3A_5}
C {lab_pin.sym} 420 260 0 1 {name=l7B sig_type=std_logic lab=VSS}
T {stack part 5 of 8} 460 300 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 260 0 0 {name=MN3A5
l=10u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 230 0 1 {name=l8D sig_type=std_logic lab=MN3A_5}
C {lab_pin.sym} 780 260 0 0 {name=l8G sig_type=std_logic lab=VBN}
C {lab_pin.sym} 820 290 0 1 {name=l8S sig_type=std_logic lab=MN3A_6}
C {lab_pin.sym} 820 260 0 1 {name=l8B sig_type=std_logic lab=VSS}
T {stack part 6 of 8} 860 300 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 260 0 0 {name=MN3A6
l=10u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 230 0 1 {name=l9D sig_type=std_logic lab=MN3A_6}
C {lab_pin.sym} 1180 260 0 0 {name=l9G sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1220 290 0 1 {name=l9S sig_type=std_logic lab=MN3A_7}
C {lab_pin.sym} 1220 260 0 1 {name=l9B sig_type=std_logic lab=VSS}
T {stack part 7 of 8} 1260 300 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 260 0 0 {name=MN3A7
l=10u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 230 0 1 {name=l10D sig_type=std_logic lab=MN3A_7}
C {lab_pin.sym} 1580 260 0 0 {name=l10G sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1620 290 0 1 {name=l10S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 260 0 1 {name=l10B sig_type=std_logic lab=VSS}
T {stack part 8 of 8} 1660 300 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 260 0 0 {name=MN3B0
l=10u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 230 0 1 {name=l11D sig_type=std_logic lab=FB}
C {lab_pin.sym} 1980 260 0 0 {name=l11G sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2020 290 0 1 {name=l11S sig_type=std_logic lab=MN3B_1}
C {lab_pin.sym} 2020 260 0 1 {name=l11B sig_type=std_logic lab=VSS}
T {fold sink B: matched to MN3A} 2060 300 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 520 0 0 {name=MN3B1
l=10u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 490 0 1 {name=l12D sig_type=std_logic lab=MN3B_1}
C {lab_pin.sym} -20 520 0 0 {name=l12G sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 550 0 1 {name=l12S sig_type=std_logic lab=MN3B_2}
C {lab_pin.sym} 20 520 0 1 {name=l12B sig_type=std_logic lab=VSS}
T {stack part 2 of 8} 60 560 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 520 0 0 {name=MN3B2
l=10u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 490 0 1 {name=l13D sig_type=std_logic lab=MN3B_2}
C {lab_pin.sym} 380 520 0 0 {name=l13G sig_type=std_logic lab=VBN}
C {lab_pin.sym} 420 550 0 1 {name=l13S sig_type=std_logic lab=MN3B_3}
C {lab_pin.sym} 420 520 0 1 {name=l13B sig_type=std_logic lab=VSS}
T {stack part 3 of 8} 460 560 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 520 0 0 {name=MN3B3
l=10u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 490 0 1 {name=l14D sig_type=std_logic lab=MN3B_3}
C {lab_pin.sym} 780 520 0 0 {name=l14G sig_type=std_logic lab=VBN}
C {lab_pin.sym} 820 550 0 1 {name=l14S sig_type=std_logic lab=MN3B_4}
C {lab_pin.sym} 820 520 0 1 {name=l14B sig_type=std_logic lab=VSS}
T {stack part 4 of 8} 860 560 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 520 0 0 {name=MN3B4
l=10u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 490 0 1 {name=l15D sig_type=std_logic lab=MN3B_4}
C {lab_pin.sym} 1180 520 0 0 {name=l15G sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1220 550 0 1 {name=l15S sig_type=std_logic lab=MN3B_5}
C {lab_pin.sym} 1220 520 0 1 {name=l15B sig_type=std_logic lab=VSS}
T {stack part 5 of 8} 1260 560 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 520 0 0 {name=MN3B5
l=10u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 490 0 1 {name=l16D sig_type=std_logic lab=MN3B_5}
C {lab_pin.sym} 1580 520 0 0 {name=l16G sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1620 550 0 1 {name=l16S sig_type=std_logic lab=MN3B_6}
C {lab_pin.sym} 1620 520 0 1 {name=l16B sig_type=std_logic lab=VSS}
T {stack part 6 of 8} 1660 560 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 520 0 0 {name=MN3B6
l=10u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 490 0 1 {name=l17D sig_type=std_logic lab=MN3B_6}
C {lab_pin.sym} 1980 520 0 0 {name=l17G sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2020 550 0 1 {name=l17S sig_type=std_logic lab=MN3B_7}
C {lab_pin.sym} 2020 520 0 1 {name=l17B sig_type=std_logic lab=VSS}
T {stack part 7 of 8} 2060 560 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 780 0 0 {name=MN3B7
l=10u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 750 0 1 {name=l18D sig_type=std_logic lab=MN3B_7}
C {lab_pin.sym} -20 780 0 0 {name=l18G sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 810 0 1 {name=l18S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 780 0 1 {name=l18B sig_type=std_logic lab=VSS}
T {stack part 8 of 8} 60 820 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 780 0 0 {name=MN4A
l=1u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 750 0 1 {name=l19D sig_type=std_logic lab=CMP}
C {lab_pin.sym} 380 780 0 0 {name=l19G sig_type=std_logic lab=VCN}
C {lab_pin.sym} 420 810 0 1 {name=l19S sig_type=std_logic lab=FA}
C {lab_pin.sym} 420 780 0 1 {name=l19B sig_type=std_logic lab=VSS}
T {cascode A: folds INP side to CMP (OUT rises with INP)} 460 820 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 780 0 0 {name=MN4B
l=1u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 750 0 1 {name=l20D sig_type=std_logic lab=DA}
C {lab_pin.sym} 780 780 0 0 {name=l20G sig_type=std_logic lab=VCN}
C {lab_pin.sym} 820 810 0 1 {name=l20S sig_type=std_logic lab=FB}
C {lab_pin.sym} 820 780 0 1 {name=l20B sig_type=std_logic lab=VSS}
T {cascode B: folds INN side to the load diode} 860 820 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 780 0 0 {name=MP5A0
l=10u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 810 0 1 {name=l21D sig_type=std_logic lab=CMP}
C {lab_pin.sym} 1180 780 0 0 {name=l21G sig_type=std_logic lab=DA}
C {lab_pin.sym} 1220 750 0 1 {name=l21S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 780 0 1 {name=l21B sig_type=std_logic lab=VDD}
T {load A: W1u L10u: small gate cap keeps the mirror pole ~1.4 MHz; ~0.7 mV of offset sigma; VDD-referenced CMP (R3)} 1260 820 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 780 0 0 {name=MP5B0
l=10u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 810 0 1 {name=l22D sig_type=std_logic lab=DA}
C {lab_pin.sym} 1580 780 0 0 {name=l22G sig_type=std_logic lab=DA}
C {lab_pin.sym} 1620 750 0 1 {name=l22S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 780 0 1 {name=l22B sig_type=std_logic lab=VDD}
T {load B (diode): matched to MP5A} 1660 820 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 780 0 0 {name=M6
l=0.5u
w=40u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2020 810 0 1 {name=l23D sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1980 780 0 0 {name=l23G sig_type=std_logic lab=CMP}
C {lab_pin.sym} 2020 750 0 1 {name=l23S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 780 0 1 {name=l23B sig_type=std_logic lab=VDD}
T {2nd stage PMOS CS from VDD: W40u L0.5u ng 4, gm/I ~17: gm6 ~90 uS sets p2 against the ~5 pF gate line} 2060 820 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1040 0 0 {name=MN7
l=10u
w=1u
ng=1
m=20
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1010 0 1 {name=l24D sig_type=std_logic lab=OUT}
C {lab_pin.sym} -20 1040 0 0 {name=l24G sig_type=std_logic lab=VB2}
C {lab_pin.sym} 20 1070 0 1 {name=l24S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1040 0 1 {name=l24B sig_type=std_logic lab=VSS}
T {2nd stage sink: 20x the VB2 diode (5-7.5 uA); m: no matching needed} 60 1080 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1040 0 0 {name=MB1
l=4u
w=1u
ng=1
m=3
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 1070 0 1 {name=l25D sig_type=std_logic lab=VBN}
C {lab_pin.sym} 380 1040 0 0 {name=l25G sig_type=std_logic lab=VBP}
C {lab_pin.sym} 420 1010 0 1 {name=l25S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 1040 0 1 {name=l25B sig_type=std_logic lab=VDD}
T {VBN branch: 3 units = sink current} 460 1080 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1040 0 0 {name=MNB0
l=10u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 1010 0 1 {name=l26D sig_type=std_logic lab=VBN}
C {lab_pin.sym} 780 1040 0 0 {name=l26G sig_type=std_logic lab=VBN}
C {lab_pin.sym} 820 1070 0 1 {name=l26S sig_type=std_logic lab=MNB_1}
C {lab_pin.sym} 820 1040 0 1 {name=l26B sig_type=std_logic lab=VSS}
T {VBN diode: copy of the sink stack (1:1)} 860 1080 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1040 0 0 {name=MNB1
l=10u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 1010 0 1 {name=l27D sig_type=std_logic lab=MNB_1}
C {lab_pin.sym} 1180 1040 0 0 {name=l27G sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1220 1070 0 1 {name=l27S sig_type=std_logic lab=MNB_2}
C {lab_pin.sym} 1220 1040 0 1 {name=l27B sig_type=std_logic lab=VSS}
T {stack part 2 of 8} 1260 1080 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1040 0 0 {name=MNB2
l=10u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 1010 0 1 {name=l28D sig_type=std_logic lab=MNB_2}
C {lab_pin.sym} 1580 1040 0 0 {name=l28G sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1620 1070 0 1 {name=l28S sig_type=std_logic lab=MNB_3}
C {lab_pin.sym} 1620 1040 0 1 {name=l28B sig_type=std_logic lab=VSS}
T {stack part 3 of 8} 1660 1080 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1040 0 0 {name=MNB3
l=10u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 1010 0 1 {name=l29D sig_type=std_logic lab=MNB_3}
C {lab_pin.sym} 1980 1040 0 0 {name=l29G sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2020 1070 0 1 {name=l29S sig_type=std_logic lab=MNB_4}
C {lab_pin.sym} 2020 1040 0 1 {name=l29B sig_type=std_logic lab=VSS}
T {stack part 4 of 8} 2060 1080 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1300 0 0 {name=MNB4
l=10u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1270 0 1 {name=l30D sig_type=std_logic lab=MNB_4}
C {lab_pin.sym} -20 1300 0 0 {name=l30G sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 1330 0 1 {name=l30S sig_type=std_logic lab=MNB_5}
C {lab_pin.sym} 20 1300 0 1 {name=l30B sig_type=std_logic lab=VSS}
T {stack part 5 of 8} 60 1340 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1300 0 0 {name=MNB5
l=10u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 1270 0 1 {name=l31D sig_type=std_logic lab=MNB_5}
C {lab_pin.sym} 380 1300 0 0 {name=l31G sig_type=std_logic lab=VBN}
C {lab_pin.sym} 420 1330 0 1 {name=l31S sig_type=std_logic lab=MNB_6}
C {lab_pin.sym} 420 1300 0 1 {name=l31B sig_type=std_logic lab=VSS}
T {stack part 6 of 8} 460 1340 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1300 0 0 {name=MNB6
l=10u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 1270 0 1 {name=l32D sig_type=std_logic lab=MNB_6}
C {lab_pin.sym} 780 1300 0 0 {name=l32G sig_type=std_logic lab=VBN}
C {lab_pin.sym} 820 1330 0 1 {name=l32S sig_type=std_logic lab=MNB_7}
C {lab_pin.sym} 820 1300 0 1 {name=l32B sig_type=std_logic lab=VSS}
T {stack part 7 of 8} 860 1340 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1300 0 0 {name=MNB7
l=10u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 1270 0 1 {name=l33D sig_type=std_logic lab=MNB_7}
C {lab_pin.sym} 1180 1300 0 0 {name=l33G sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1220 1330 0 1 {name=l33S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1300 0 1 {name=l33B sig_type=std_logic lab=VSS}
T {stack part 8 of 8} 1260 1340 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1300 0 0 {name=MB2
l=4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 1330 0 1 {name=l34D sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1580 1300 0 0 {name=l34G sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1620 1270 0 1 {name=l34S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 1300 0 1 {name=l34B sig_type=std_logic lab=VDD}
T {VCN branch: 1 unit} 1660 1340 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1300 0 0 {name=MNC
l=1u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 1270 0 1 {name=l35D sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1980 1300 0 0 {name=l35G sig_type=std_logic lab=VCN}
C {lab_pin.sym} 2020 1330 0 1 {name=l35S sig_type=std_logic lab=XC}
C {lab_pin.sym} 2020 1300 0 1 {name=l35B sig_type=std_logic lab=VSS}
T {VCN diode: copy of the cascode} 2060 1340 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1560 0 0 {name=MNX0
l=10u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1530 0 1 {name=l36D sig_type=std_logic lab=XC}
C {lab_pin.sym} -20 1560 0 0 {name=l36G sig_type=std_logic lab=XC}
C {lab_pin.sym} 20 1590 0 1 {name=l36S sig_type=std_logic lab=MNX_1}
C {lab_pin.sym} 20 1560 0 1 {name=l36B sig_type=std_logic lab=VSS}
T {sets the fold nodes ~0.93 V: sink stack at 1/3 its current} 60 1600 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1560 0 0 {name=MNX1
l=10u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 1530 0 1 {name=l37D sig_type=std_logic lab=MNX_1}
C {lab_pin.sym} 380 1560 0 0 {name=l37G sig_type=std_logic lab=XC}
C {lab_pin.sym} 420 1590 0 1 {name=l37S sig_type=std_logic lab=MNX_2}
C {lab_pin.sym} 420 1560 0 1 {name=l37B sig_type=std_logic lab=VSS}
T {stack part 2 of 8} 460 1600 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1560 0 0 {name=MNX2
l=10u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 1530 0 1 {name=l38D sig_type=std_logic lab=MNX_2}
C {lab_pin.sym} 780 1560 0 0 {name=l38G sig_type=std_logic lab=XC}
C {lab_pin.sym} 820 1590 0 1 {name=l38S sig_type=std_logic lab=MNX_3}
C {lab_pin.sym} 820 1560 0 1 {name=l38B sig_type=std_logic lab=VSS}
T {stack part 3 of 8} 860 1600 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1560 0 0 {name=MNX3
l=10u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 1530 0 1 {name=l39D sig_type=std_logic lab=MNX_3}
C {lab_pin.sym} 1180 1560 0 0 {name=l39G sig_type=std_logic lab=XC}
C {lab_pin.sym} 1220 1590 0 1 {name=l39S sig_type=std_logic lab=MNX_4}
C {lab_pin.sym} 1220 1560 0 1 {name=l39B sig_type=std_logic lab=VSS}
T {stack part 4 of 8} 1260 1600 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1560 0 0 {name=MNX4
l=10u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 1530 0 1 {name=l40D sig_type=std_logic lab=MNX_4}
C {lab_pin.sym} 1580 1560 0 0 {name=l40G sig_type=std_logic lab=XC}
C {lab_pin.sym} 1620 1590 0 1 {name=l40S sig_type=std_logic lab=MNX_5}
C {lab_pin.sym} 1620 1560 0 1 {name=l40B sig_type=std_logic lab=VSS}
T {stack part 5 of 8} 1660 1600 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1560 0 0 {name=MNX5
l=10u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 1530 0 1 {name=l41D sig_type=std_logic lab=MNX_5}
C {lab_pin.sym} 1980 1560 0 0 {name=l41G sig_type=std_logic lab=XC}
C {lab_pin.sym} 2020 1590 0 1 {name=l41S sig_type=std_logic lab=MNX_6}
C {lab_pin.sym} 2020 1560 0 1 {name=l41B sig_type=std_logic lab=VSS}
T {stack part 6 of 8} 2060 1600 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1820 0 0 {name=MNX6
l=10u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1790 0 1 {name=l42D sig_type=std_logic lab=MNX_6}
C {lab_pin.sym} -20 1820 0 0 {name=l42G sig_type=std_logic lab=XC}
C {lab_pin.sym} 20 1850 0 1 {name=l42S sig_type=std_logic lab=MNX_7}
C {lab_pin.sym} 20 1820 0 1 {name=l42B sig_type=std_logic lab=VSS}
T {stack part 7 of 8} 60 1860 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1820 0 0 {name=MNX7
l=10u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 1790 0 1 {name=l43D sig_type=std_logic lab=MNX_7}
C {lab_pin.sym} 380 1820 0 0 {name=l43G sig_type=std_logic lab=XC}
C {lab_pin.sym} 420 1850 0 1 {name=l43S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 1820 0 1 {name=l43B sig_type=std_logic lab=VSS}
T {stack part 8 of 8} 460 1860 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1820 0 0 {name=MB3
l=4u
w=1u
ng=1
m=4
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 1850 0 1 {name=l44D sig_type=std_logic lab=VB2}
C {lab_pin.sym} 780 1820 0 0 {name=l44G sig_type=std_logic lab=VBP}
C {lab_pin.sym} 820 1790 0 1 {name=l44S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 1820 0 1 {name=l44B sig_type=std_logic lab=VDD}
T {2nd stage bias: 4 units} 860 1860 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1820 0 0 {name=MN8
l=10u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 1790 0 1 {name=l45D sig_type=std_logic lab=VB2}
C {lab_pin.sym} 1180 1820 0 0 {name=l45G sig_type=std_logic lab=VB2}
C {lab_pin.sym} 1220 1850 0 1 {name=l45S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1820 0 1 {name=l45B sig_type=std_logic lab=VSS}
T {VB2 diode} 1260 1860 0 0 0.18 0.18 {}
T {durac_ota: two-stage Miller OTA, PMOS pair folded into a VDD-referenced PMOS mirror (CMP),} -400 -290 0 0 0.25 0.25 {}
T {PMOS common-source 2nd stage from VDD; Miller cap external (durac_miller) OUT->CMP, so OUT follows VDD (R3).} -400 -260 0 0 0.25 0.25 {}
T {OUT rises with INP (R1). All currents are copies of VBP (the other loop line, R7).} -400 -230 0 0 0.25 0.25 {}
