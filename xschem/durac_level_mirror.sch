v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 20 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 40 0 0 {name=p3 lab=ISUM}
C {ipin.sym} -400 60 0 0 {name=p4 lab=LEVEL0}
C {ipin.sym} -400 80 0 0 {name=p5 lab=LEVEL1}
C {ipin.sym} -400 100 0 0 {name=p6 lab=LEVEL2}
C {ipin.sym} -400 120 0 0 {name=p7 lab=LEVEL3}
C {ipin.sym} -400 140 0 0 {name=p8 lab=LEVEL4}
C {ipin.sym} -400 160 0 0 {name=p9 lab=LEVEL5}
C {ipin.sym} -400 180 0 0 {name=p10 lab=LEVEL6}
C {ipin.sym} -400 200 0 0 {name=p11 lab=LEVEL7}
C {ipin.sym} -400 220 0 0 {name=p12 lab=TEST_EN}
C {ipin.sym} -400 240 0 0 {name=p13 lab=TEST_SEL1}
C {opin.sym} -400 260 0 0 {name=p14 lab=IOUT}
C {opin.sym} -400 280 0 0 {name=p15 lab=ITEST}
T {durac_level_mirror: IOUT = ISUM x (128+LEVEL)/256; TEST_EN=TEST_SEL1=1 steers the whole output array to ITEST (R6).} -400 -230 0 0 0.3 0.3 {}
T {ISUM (6..16 uA, into this port) -> wide-swing cascoded NMOS diode -> matched copy 1:1 -> cascoded PMOS diode line of 256 units -> output array 128 fixed + LEVEL units -> common-gate steering pair.} -400 -190 0 0 0.22 0.22 {}
T {Level unit: PMOS W 1u L 8u at ISUM/256 (~39 nA): ~1.7 % current sigma (W1 L4 would give ~3.4 %), which halves the sigma of the 127->128 carry step.} -400 -165 0 0 0.22 0.22 {}
T {Unit groups are ONE instance of N fingers (w=N u, ng=N): the kit's mismatch draw scales with 1/sqrt(m w l), so an N-finger device draws as N averaged units;} -400 -140 0 0 0.22 0.22 {}
T {the diode line, the fixed 128 and each LEVEL bit stay separate instances, each with its own draw (about 60 devices instead of ~1300).} -400 -115 0 0 0.22 0.22 {}
T {Ripple (R4): the array sums on AR, the source of the steering pair MSI/MST, whose ON gate level is the VDD-referenced VBL: AR follows VDD,} -400 -90 0 0 0.22 0.22 {}
T {so the array's drains carry no 1 MHz ripple; only MSI's drain sits on the VSS-held IOUT node. The copy cascode MN4 is small (W 16u L 2u ng 2) to keep VCL-to-VSS capacitance low.} -400 -65 0 0 0.22 0.22 {}
T {NMOS input: wide-swing cascoded diode. MN1 = MN3 = W 48u L 10u (480 um2, > 270 um2 of R11): pair sigma < 0.3 %. Their gates sit on ISUM itself (ISUM = VGS1, 0.6..0.93 V).} 0 235 0 0 0.2 0.2 {}
T {Cascode gates on VB from the bias diode MNB: VDS(MN1) = VB - VGS(MN2) and VDS(MN3) = VB - VGS(MN4), equal by construction over temperature and ISUM;} 0 260 0 0 0.2 0.2 {}
T {MNB in strong inversion (k = 16 level units into W 0.3u L 10u) puts VB - VGS2 at ~0.35..0.55 V, inside VGS1 - VDSsat2 at every corner (ff/105 C the tightest).} 0 285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MN2
l=2u
w=16u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 400 0 0 {name=l16 sig_type=std_logic lab=VB}
C {lab_pin.sym} 20 370 0 1 {name=l17 sig_type=std_logic lab=ISUM}
C {lab_pin.sym} 20 430 0 1 {name=l18 sig_type=std_logic lab=nx}
C {lab_pin.sym} 20 400 0 1 {name=l19 sig_type=std_logic lab=VSS}
T {MN2 = MN4 W 16u L 2u ng 2: cascode; L 2u keeps MN4's DIBL (drain at VCL, 1.5..2.4 V) off MN3's VDS} 110 380 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 550 0 0 {name=MN1
l=10u
w=48u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 550 0 0 {name=l20 sig_type=std_logic lab=ISUM}
C {lab_pin.sym} 20 520 0 1 {name=l21 sig_type=std_logic lab=nx}
C {lab_pin.sym} 20 580 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 550 0 1 {name=l23 sig_type=std_logic lab=VSS}
T {MN1 W 48u L 10u ng 4: input diode (gate on ISUM)} 110 530 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 400 0 0 {name=MN4
l=2u
w=16u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 880 400 0 0 {name=l24 sig_type=std_logic lab=VB}
C {lab_pin.sym} 920 370 0 1 {name=l25 sig_type=std_logic lab=VCL}
C {lab_pin.sym} 920 430 0 1 {name=l26 sig_type=std_logic lab=ny}
C {lab_pin.sym} 920 400 0 1 {name=l27 sig_type=std_logic lab=VSS}
T {MN4 = MN2: copy cascode, shared drain (ng 2), a few fF on the diode line} 1010 380 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 550 0 0 {name=MN3
l=10u
w=48u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 880 550 0 0 {name=l28 sig_type=std_logic lab=ISUM}
C {lab_pin.sym} 920 520 0 1 {name=l29 sig_type=std_logic lab=ny}
C {lab_pin.sym} 920 580 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 550 0 1 {name=l31 sig_type=std_logic lab=VSS}
T {MN3 = MN1: matched 1:1 copy, own draw} 1010 530 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 250 0 0 {name=MPB
l=8u
w=16u
ng=16
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1780 250 0 0 {name=l32 sig_type=std_logic lab=PGL}
C {lab_pin.sym} 1820 280 0 1 {name=l33 sig_type=std_logic lab=VB}
C {lab_pin.sym} 1820 220 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 250 0 1 {name=l35 sig_type=std_logic lab=VDD}
T {MPB 16 level units on PGL: ISUM x 16/256 (0.63 uA at 10 uA), bias only, no cascode needed} 1910 230 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 400 0 0 {name=MNB
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1780 400 0 0 {name=l36 sig_type=std_logic lab=VB}
C {lab_pin.sym} 1820 370 0 1 {name=l37 sig_type=std_logic lab=VB}
C {lab_pin.sym} 1820 430 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 400 0 1 {name=l39 sig_type=std_logic lab=VSS}
T {MNB W 0.3u L 10u diode: strong inversion, VB ~ VGS2 + 0.4 V; its density tracks ISUM through MPB} 1910 380 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 400 0 0 {name=MS
l=4u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2280 400 0 0 {name=l40 sig_type=std_logic lab=ISUM}
C {lab_pin.sym} 2320 370 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2320 430 0 1 {name=l42 sig_type=std_logic lab=VB}
C {lab_pin.sym} 2320 400 0 1 {name=l43 sig_type=std_logic lab=VSS}
T {MS W 0.5u L 4u start-up: lifts VB while ISUM is high and the line is off (else a zero-current state); VGS ~ -0.4 V in use, fA} 2410 380 0 0 0.16 0.16 {}
T {PMOS diode line (256 units): unit gates on PGL (the cascodes' drain), cascode gates on VCL = PGL - ISUM x RL (the copy's drain).} 0 965 0 0 0.2 0.2 {}
T {Unit VSD = VSG(unit) - VSG(cascode) + ISUM x RL ~0.18..0.55 V over corners and ISUM 6..16 uA; cascode VSD = VSG(cascode) - ISUM x RL >= 0.15 V.} 0 990 0 0 0.2 0.2 {}
T {Output units and cascodes copy these VSDs exactly because AR is held at ~PGL (VBL stack), so the ratio is exact with a low drop.} 0 1015 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1100 0 0 {name=MPL
l=8u
w=256u
ng=256
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 1100 0 0 {name=l44 sig_type=std_logic lab=PGL}
C {lab_pin.sym} 20 1130 0 1 {name=l45 sig_type=std_logic lab=xl}
C {lab_pin.sym} 20 1070 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1100 0 1 {name=l47 sig_type=std_logic lab=VDD}
T {w 256u ng 256: 256 level units W 1u L 8u, ISUM/256 each} 110 1080 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1220 0 0 {name=MPLC
l=2u
w=256u
ng=256
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 1220 0 0 {name=l48 sig_type=std_logic lab=VCL}
C {lab_pin.sym} 20 1250 0 1 {name=l49 sig_type=std_logic lab=PGL}
C {lab_pin.sym} 20 1190 0 1 {name=l50 sig_type=std_logic lab=xl}
C {lab_pin.sym} 20 1220 0 1 {name=l51 sig_type=std_logic lab=VDD}
T {256 unit cascodes W 1u L 2u: an off bit's cascode (gate VDD) leaks < 4 pA a unit at ff/105 C (W 2u L 0.5u: 48 pA)} 110 1200 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 500 1160 0 0 {name=RL
w=0.5e-6
l=72e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 500 1130 0 1 {name=l52 sig_type=std_logic lab=PGL}
C {lab_pin.sym} 500 1190 0 1 {name=l53 sig_type=std_logic lab=VCL}
T {RL rppd W 0.5u L 72u ~37 kOhm: 0.37 V at 10 uA, the W1 L2 cascodes' extra VSG} 610 1140 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 900 1160 0 0 {name=CW_DIODE
model=cap_cmim
w=2.8u
l=2.8u
m=1
spiceprefix=X}
C {lab_pin.sym} 900 1130 0 1 {name=l54 sig_type=std_logic lab=VCL}
C {lab_pin.sym} 900 1190 0 1 {name=l55 sig_type=std_logic lab=VSS}
T {CW_DIODE ~12 fF diode line (VCL, the copy's drain) to VSS: wire load, estimate, until drawn} 1010 1140 0 0 0.16 0.16 {}
T {Output array: 128 fixed units + bit k = 2^k units (LEVELk = 1 on), each unit with its own cascode; bits switched at the cascode gates (R4).} 0 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1600 0 0 {name=MPF
l=8u
w=128u
ng=128
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 1600 0 0 {name=l56 sig_type=std_logic lab=PGL}
C {lab_pin.sym} 20 1630 0 1 {name=l57 sig_type=std_logic lab=nf}
C {lab_pin.sym} 20 1570 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1600 0 1 {name=l59 sig_type=std_logic lab=VDD}
T {fixed half: 128 units, one instance, own draw} 110 1580 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1720 0 0 {name=MPFC
l=2u
w=128u
ng=128
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 1720 0 0 {name=l60 sig_type=std_logic lab=VCL}
C {lab_pin.sym} 20 1750 0 1 {name=l61 sig_type=std_logic lab=AR}
C {lab_pin.sym} 20 1690 0 1 {name=l62 sig_type=std_logic lab=nf}
C {lab_pin.sym} 20 1720 0 1 {name=l63 sig_type=std_logic lab=VDD}
T {128 unit cascodes W 1u L 2u (= the line's)} 110 1700 0 0 0.16 0.16 {}
T {LEVEL bit 0: 1 unit} 900 1520 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1600 0 0 {name=MO0
l=8u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 880 1600 0 0 {name=l64 sig_type=std_logic lab=PGL}
C {lab_pin.sym} 920 1630 0 1 {name=l65 sig_type=std_logic lab=no0}
C {lab_pin.sym} 920 1570 0 1 {name=l66 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 1600 0 1 {name=l67 sig_type=std_logic lab=VDD}
T {w 1u ng 1: 1 level unit, own draw} 1010 1580 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1720 0 0 {name=MOC0
l=2u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 880 1720 0 0 {name=l68 sig_type=std_logic lab=cg0}
C {lab_pin.sym} 920 1750 0 1 {name=l69 sig_type=std_logic lab=AR}
C {lab_pin.sym} 920 1690 0 1 {name=l70 sig_type=std_logic lab=no0}
C {lab_pin.sym} 920 1720 0 1 {name=l71 sig_type=std_logic lab=VDD}
T {bit 0 cascodes, 1 fingers of the unit cascode} 1010 1700 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1900 0 0 {name=MIP0
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 880 1900 0 0 {name=l72 sig_type=std_logic lab=LEVEL0}
C {lab_pin.sym} 920 1930 0 1 {name=l73 sig_type=std_logic lab=cg0}
C {lab_pin.sym} 920 1870 0 1 {name=l74 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 1900 0 1 {name=l75 sig_type=std_logic lab=VDD}
T {bit 0 driver, sized as bit 7's} 1010 1880 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 2020 0 0 {name=MIN0
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 880 2020 0 0 {name=l76 sig_type=std_logic lab=LEVEL0}
C {lab_pin.sym} 920 1990 0 1 {name=l77 sig_type=std_logic lab=cg0}
C {lab_pin.sym} 920 2050 0 1 {name=l78 sig_type=std_logic lab=VCL}
C {lab_pin.sym} 920 2020 0 1 {name=l79 sig_type=std_logic lab=VSS}
T {bit 0 driver, sized as bit 7's} 1010 2000 0 0 0.16 0.16 {}
T {LEVEL bit 1: 2 units} 1800 1520 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1600 0 0 {name=MO1
l=8u
w=2u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1780 1600 0 0 {name=l80 sig_type=std_logic lab=PGL}
C {lab_pin.sym} 1820 1630 0 1 {name=l81 sig_type=std_logic lab=no1}
C {lab_pin.sym} 1820 1570 0 1 {name=l82 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 1600 0 1 {name=l83 sig_type=std_logic lab=VDD}
T {bit 1: 2 level units, own draw} 1910 1580 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1720 0 0 {name=MOC1
l=2u
w=2u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1780 1720 0 0 {name=l84 sig_type=std_logic lab=cg1}
C {lab_pin.sym} 1820 1750 0 1 {name=l85 sig_type=std_logic lab=AR}
C {lab_pin.sym} 1820 1690 0 1 {name=l86 sig_type=std_logic lab=no1}
C {lab_pin.sym} 1820 1720 0 1 {name=l87 sig_type=std_logic lab=VDD}
T {bit 1 cascodes, 2 fingers of the unit cascode} 1910 1700 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1900 0 0 {name=MIP1
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1780 1900 0 0 {name=l88 sig_type=std_logic lab=LEVEL1}
C {lab_pin.sym} 1820 1930 0 1 {name=l89 sig_type=std_logic lab=cg1}
C {lab_pin.sym} 1820 1870 0 1 {name=l90 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 1900 0 1 {name=l91 sig_type=std_logic lab=VDD}
T {bit 1 driver, sized as bit 7's} 1910 1880 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 2020 0 0 {name=MIN1
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1780 2020 0 0 {name=l92 sig_type=std_logic lab=LEVEL1}
C {lab_pin.sym} 1820 1990 0 1 {name=l93 sig_type=std_logic lab=cg1}
C {lab_pin.sym} 1820 2050 0 1 {name=l94 sig_type=std_logic lab=VCL}
C {lab_pin.sym} 1820 2020 0 1 {name=l95 sig_type=std_logic lab=VSS}
T {bit 1 driver, sized as bit 7's} 1910 2000 0 0 0.16 0.16 {}
T {LEVEL bit 2: 4 units} 2700 1520 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 1600 0 0 {name=MO2
l=8u
w=4u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2680 1600 0 0 {name=l96 sig_type=std_logic lab=PGL}
C {lab_pin.sym} 2720 1630 0 1 {name=l97 sig_type=std_logic lab=no2}
C {lab_pin.sym} 2720 1570 0 1 {name=l98 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2720 1600 0 1 {name=l99 sig_type=std_logic lab=VDD}
T {bit 2: 4 level units, own draw} 2810 1580 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 1720 0 0 {name=MOC2
l=2u
w=4u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2680 1720 0 0 {name=l100 sig_type=std_logic lab=cg2}
C {lab_pin.sym} 2720 1750 0 1 {name=l101 sig_type=std_logic lab=AR}
C {lab_pin.sym} 2720 1690 0 1 {name=l102 sig_type=std_logic lab=no2}
C {lab_pin.sym} 2720 1720 0 1 {name=l103 sig_type=std_logic lab=VDD}
T {bit 2 cascodes, 4 fingers of the unit cascode} 2810 1700 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 1900 0 0 {name=MIP2
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2680 1900 0 0 {name=l104 sig_type=std_logic lab=LEVEL2}
C {lab_pin.sym} 2720 1930 0 1 {name=l105 sig_type=std_logic lab=cg2}
C {lab_pin.sym} 2720 1870 0 1 {name=l106 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2720 1900 0 1 {name=l107 sig_type=std_logic lab=VDD}
T {bit 2 driver, sized as bit 7's} 2810 1880 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 2020 0 0 {name=MIN2
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2680 2020 0 0 {name=l108 sig_type=std_logic lab=LEVEL2}
C {lab_pin.sym} 2720 1990 0 1 {name=l109 sig_type=std_logic lab=cg2}
C {lab_pin.sym} 2720 2050 0 1 {name=l110 sig_type=std_logic lab=VCL}
C {lab_pin.sym} 2720 2020 0 1 {name=l111 sig_type=std_logic lab=VSS}
T {bit 2 driver, sized as bit 7's} 2810 2000 0 0 0.16 0.16 {}
T {LEVEL bit 3: 8 units} 3600 1520 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 1600 0 0 {name=MO3
l=8u
w=8u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3580 1600 0 0 {name=l112 sig_type=std_logic lab=PGL}
C {lab_pin.sym} 3620 1630 0 1 {name=l113 sig_type=std_logic lab=no3}
C {lab_pin.sym} 3620 1570 0 1 {name=l114 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3620 1600 0 1 {name=l115 sig_type=std_logic lab=VDD}
T {bit 3: 8 level units, own draw} 3710 1580 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 1720 0 0 {name=MOC3
l=2u
w=8u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3580 1720 0 0 {name=l116 sig_type=std_logic lab=cg3}
C {lab_pin.sym} 3620 1750 0 1 {name=l117 sig_type=std_logic lab=AR}
C {lab_pin.sym} 3620 1690 0 1 {name=l118 sig_type=std_logic lab=no3}
C {lab_pin.sym} 3620 1720 0 1 {name=l119 sig_type=std_logic lab=VDD}
T {bit 3 cascodes, 8 fingers of the unit cascode} 3710 1700 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 1900 0 0 {name=MIP3
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3580 1900 0 0 {name=l120 sig_type=std_logic lab=LEVEL3}
C {lab_pin.sym} 3620 1930 0 1 {name=l121 sig_type=std_logic lab=cg3}
C {lab_pin.sym} 3620 1870 0 1 {name=l122 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3620 1900 0 1 {name=l123 sig_type=std_logic lab=VDD}
T {bit 3 driver, sized as bit 7's} 3710 1880 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 2020 0 0 {name=MIN3
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3580 2020 0 0 {name=l124 sig_type=std_logic lab=LEVEL3}
C {lab_pin.sym} 3620 1990 0 1 {name=l125 sig_type=std_logic lab=cg3}
C {lab_pin.sym} 3620 2050 0 1 {name=l126 sig_type=std_logic lab=VCL}
C {lab_pin.sym} 3620 2020 0 1 {name=l127 sig_type=std_logic lab=VSS}
T {bit 3 driver, sized as bit 7's} 3710 2000 0 0 0.16 0.16 {}
T {LEVEL bit 4: 16 units} 900 2220 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 2300 0 0 {name=MO4
l=8u
w=16u
ng=16
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 880 2300 0 0 {name=l128 sig_type=std_logic lab=PGL}
C {lab_pin.sym} 920 2330 0 1 {name=l129 sig_type=std_logic lab=no4}
C {lab_pin.sym} 920 2270 0 1 {name=l130 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 2300 0 1 {name=l131 sig_type=std_logic lab=VDD}
T {bit 4: 16 level units, own draw} 1010 2280 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 2420 0 0 {name=MOC4
l=2u
w=16u
ng=16
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 880 2420 0 0 {name=l132 sig_type=std_logic lab=cg4}
C {lab_pin.sym} 920 2450 0 1 {name=l133 sig_type=std_logic lab=AR}
C {lab_pin.sym} 920 2390 0 1 {name=l134 sig_type=std_logic lab=no4}
C {lab_pin.sym} 920 2420 0 1 {name=l135 sig_type=std_logic lab=VDD}
T {bit 4 cascodes, 16 fingers of the unit cascode} 1010 2400 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 2600 0 0 {name=MIP4
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 880 2600 0 0 {name=l136 sig_type=std_logic lab=LEVEL4}
C {lab_pin.sym} 920 2630 0 1 {name=l137 sig_type=std_logic lab=cg4}
C {lab_pin.sym} 920 2570 0 1 {name=l138 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 2600 0 1 {name=l139 sig_type=std_logic lab=VDD}
T {bit 4 driver, sized as bit 7's} 1010 2580 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 2720 0 0 {name=MIN4
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 880 2720 0 0 {name=l140 sig_type=std_logic lab=LEVEL4}
C {lab_pin.sym} 920 2690 0 1 {name=l141 sig_type=std_logic lab=cg4}
C {lab_pin.sym} 920 2750 0 1 {name=l142 sig_type=std_logic lab=VCL}
C {lab_pin.sym} 920 2720 0 1 {name=l143 sig_type=std_logic lab=VSS}
T {bit 4 driver, sized as bit 7's} 1010 2700 0 0 0.16 0.16 {}
T {LEVEL bit 5: 32 units} 1800 2220 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 2300 0 0 {name=MO5
l=8u
w=32u
ng=32
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1780 2300 0 0 {name=l144 sig_type=std_logic lab=PGL}
C {lab_pin.sym} 1820 2330 0 1 {name=l145 sig_type=std_logic lab=no5}
C {lab_pin.sym} 1820 2270 0 1 {name=l146 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 2300 0 1 {name=l147 sig_type=std_logic lab=VDD}
T {bit 5: 32 level units, own draw} 1910 2280 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 2420 0 0 {name=MOC5
l=2u
w=32u
ng=32
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1780 2420 0 0 {name=l148 sig_type=std_logic lab=cg5}
C {lab_pin.sym} 1820 2450 0 1 {name=l149 sig_type=std_logic lab=AR}
C {lab_pin.sym} 1820 2390 0 1 {name=l150 sig_type=std_logic lab=no5}
C {lab_pin.sym} 1820 2420 0 1 {name=l151 sig_type=std_logic lab=VDD}
T {bit 5 cascodes, 32 fingers of the unit cascode} 1910 2400 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 2600 0 0 {name=MIP5
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1780 2600 0 0 {name=l152 sig_type=std_logic lab=LEVEL5}
C {lab_pin.sym} 1820 2630 0 1 {name=l153 sig_type=std_logic lab=cg5}
C {lab_pin.sym} 1820 2570 0 1 {name=l154 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 2600 0 1 {name=l155 sig_type=std_logic lab=VDD}
T {bit 5 driver, sized as bit 7's} 1910 2580 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 2720 0 0 {name=MIN5
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1780 2720 0 0 {name=l156 sig_type=std_logic lab=LEVEL5}
C {lab_pin.sym} 1820 2690 0 1 {name=l157 sig_type=std_logic lab=cg5}
C {lab_pin.sym} 1820 2750 0 1 {name=l158 sig_type=std_logic lab=VCL}
C {lab_pin.sym} 1820 2720 0 1 {name=l159 sig_type=std_logic lab=VSS}
T {bit 5 driver, sized as bit 7's} 1910 2700 0 0 0.16 0.16 {}
T {LEVEL bit 6: 64 units} 2700 2220 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 2300 0 0 {name=MO6
l=8u
w=64u
ng=64
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2680 2300 0 0 {name=l160 sig_type=std_logic lab=PGL}
C {lab_pin.sym} 2720 2330 0 1 {name=l161 sig_type=std_logic lab=no6}
C {lab_pin.sym} 2720 2270 0 1 {name=l162 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2720 2300 0 1 {name=l163 sig_type=std_logic lab=VDD}
T {bit 6: 64 level units, own draw} 2810 2280 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 2420 0 0 {name=MOC6
l=2u
w=64u
ng=64
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2680 2420 0 0 {name=l164 sig_type=std_logic lab=cg6}
C {lab_pin.sym} 2720 2450 0 1 {name=l165 sig_type=std_logic lab=AR}
C {lab_pin.sym} 2720 2390 0 1 {name=l166 sig_type=std_logic lab=no6}
C {lab_pin.sym} 2720 2420 0 1 {name=l167 sig_type=std_logic lab=VDD}
T {bit 6 cascodes, 64 fingers of the unit cascode} 2810 2400 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 2600 0 0 {name=MIP6
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2680 2600 0 0 {name=l168 sig_type=std_logic lab=LEVEL6}
C {lab_pin.sym} 2720 2630 0 1 {name=l169 sig_type=std_logic lab=cg6}
C {lab_pin.sym} 2720 2570 0 1 {name=l170 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2720 2600 0 1 {name=l171 sig_type=std_logic lab=VDD}
T {bit 6 driver, sized as bit 7's} 2810 2580 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 2720 0 0 {name=MIN6
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2680 2720 0 0 {name=l172 sig_type=std_logic lab=LEVEL6}
C {lab_pin.sym} 2720 2690 0 1 {name=l173 sig_type=std_logic lab=cg6}
C {lab_pin.sym} 2720 2750 0 1 {name=l174 sig_type=std_logic lab=VCL}
C {lab_pin.sym} 2720 2720 0 1 {name=l175 sig_type=std_logic lab=VSS}
T {bit 6 driver, sized as bit 7's} 2810 2700 0 0 0.16 0.16 {}
T {LEVEL bit 7: 128 units} 3600 2220 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 2300 0 0 {name=MO7
l=8u
w=128u
ng=128
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3580 2300 0 0 {name=l176 sig_type=std_logic lab=PGL}
C {lab_pin.sym} 3620 2330 0 1 {name=l177 sig_type=std_logic lab=no7}
C {lab_pin.sym} 3620 2270 0 1 {name=l178 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3620 2300 0 1 {name=l179 sig_type=std_logic lab=VDD}
T {w 128u ng 128: 128 level units, own draw} 3710 2280 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 2420 0 0 {name=MOC7
l=2u
w=128u
ng=128
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3580 2420 0 0 {name=l180 sig_type=std_logic lab=cg7}
C {lab_pin.sym} 3620 2450 0 1 {name=l181 sig_type=std_logic lab=AR}
C {lab_pin.sym} 3620 2390 0 1 {name=l182 sig_type=std_logic lab=no7}
C {lab_pin.sym} 3620 2420 0 1 {name=l183 sig_type=std_logic lab=VDD}
T {unit cascodes W 1u L 2u, gate cg: VCL on, VDD off (off leak < 1 nA for all 255 units at ff/105 C)} 3710 2400 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 2600 0 0 {name=MIP7
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3580 2600 0 0 {name=l184 sig_type=std_logic lab=LEVEL7}
C {lab_pin.sym} 3620 2630 0 1 {name=l185 sig_type=std_logic lab=cg7}
C {lab_pin.sym} 3620 2570 0 1 {name=l186 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3620 2600 0 1 {name=l187 sig_type=std_logic lab=VDD}
T {inverter P W 1u L 1u: off-state pull-up; long L keeps its leakage low} 3710 2580 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 2720 0 0 {name=MIN7
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3580 2720 0 0 {name=l188 sig_type=std_logic lab=LEVEL7}
C {lab_pin.sym} 3620 2690 0 1 {name=l189 sig_type=std_logic lab=cg7}
C {lab_pin.sym} 3620 2750 0 1 {name=l190 sig_type=std_logic lab=VCL}
C {lab_pin.sym} 3620 2720 0 1 {name=l191 sig_type=std_logic lab=VSS}
T {inverter N W 0.5u L 0.5u, source on VCL (gate-only load); narrow: its source junction is VCL-to-VSS capacitance} 3710 2700 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 600 1900 0 0 {name=CW_IOUT
model=cap_cmim
w=2.25u
l=2.25u
m=1
spiceprefix=X}
C {lab_pin.sym} 600 1870 0 1 {name=l192 sig_type=std_logic lab=AR}
C {lab_pin.sym} 600 1930 0 1 {name=l193 sig_type=std_logic lab=VDD}
T {CW_IOUT ~8 fF output array drain node AR to VDD: wire load, estimate, until drawn} 710 1880 0 0 0.16 0.16 {}
T {Steering (R6) and common gate (R4): break-before-make PMOS pair on AR; gate VBL = on, VDD = off. gI = NAND(nsel, gT), gT = NAND(sel, gI), N stacks on VBL.} 0 3090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3200 0 0 {name=MSI
l=1u
w=8u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 3200 0 0 {name=l194 sig_type=std_logic lab=gI}
C {lab_pin.sym} 20 3230 0 1 {name=l195 sig_type=std_logic lab=IOUT}
C {lab_pin.sym} 20 3170 0 1 {name=l196 sig_type=std_logic lab=AR}
C {lab_pin.sym} 20 3200 0 1 {name=l197 sig_type=std_logic lab=VDD}
T {W 8u L 1u ng 4: VSDsat ~0.15-0.2 V at 24 uA; small drain on the VSS-held IOUT node} 110 3180 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 3200 0 0 {name=MST
l=1u
w=8u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 3200 0 0 {name=l198 sig_type=std_logic lab=gT}
C {lab_pin.sym} 420 3230 0 1 {name=l199 sig_type=std_logic lab=ITEST}
C {lab_pin.sym} 420 3170 0 1 {name=l200 sig_type=std_logic lab=AR}
C {lab_pin.sym} 420 3200 0 1 {name=l201 sig_type=std_logic lab=VDD}
T {same as MSI, so both paths see the same AR (ITEST = IOUT)} 510 3180 0 0 0.16 0.16 {}
T {VBL = VDD - VSG(MBD1) - VSG(MBD2): MBD1 = 6 level units at the line's density (ISUM x 6/256 from MBN, gate on ISUM like MN1), MBD2 = MSI scaled to that current,} 0 3440 0 0 0.2 0.2 {}
T {so AR = VBL + VSG(MSI) ~ PGL at code 128 and tracks the line over corners and ISUM; the PMOS stack keeps VBL on VDD at 1 MHz.} 0 3465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3750 0 0 {name=MBN
l=10u
w=1.125u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 3750 0 0 {name=l202 sig_type=std_logic lab=ISUM}
C {lab_pin.sym} 20 3720 0 1 {name=l203 sig_type=std_logic lab=VBL}
C {lab_pin.sym} 20 3780 0 1 {name=l204 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 3750 0 1 {name=l205 sig_type=std_logic lab=VSS}
T {W 1.125u L 10u: MN1 / 42.7 = ISUM x 6/256 (~0.23 uA at 10 uA)} 110 3730 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 3550 0 0 {name=MBD1
l=8u
w=6u
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 3550 0 0 {name=l206 sig_type=std_logic lab=nb}
C {lab_pin.sym} 620 3580 0 1 {name=l207 sig_type=std_logic lab=nb}
C {lab_pin.sym} 620 3520 0 1 {name=l208 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 3550 0 1 {name=l209 sig_type=std_logic lab=VDD}
T {6 level units, diode} 710 3530 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 1200 3650 0 0 {name=CBL
model=cap_cmim
w=12u
l=12u
m=1
spiceprefix=X}
C {lab_pin.sym} 1200 3620 0 1 {name=l210 sig_type=std_logic lab=VBL}
C {lab_pin.sym} 1200 3680 0 1 {name=l211 sig_type=std_logic lab=VDD}
T {CBL ~216 fF MIM VBL to VDD: holds VBL (and so AR) on VDD at 1 MHz against the driver and gate loads} 1310 3630 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 3750 0 0 {name=MBD2
l=2u
w=0.4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 3750 0 0 {name=l212 sig_type=std_logic lab=VBL}
C {lab_pin.sym} 620 3780 0 1 {name=l213 sig_type=std_logic lab=VBL}
C {lab_pin.sym} 620 3720 0 1 {name=l214 sig_type=std_logic lab=nb}
C {lab_pin.sym} 620 3750 0 1 {name=l215 sig_type=std_logic lab=VDD}
T {W 0.4u L 2u: MSI (W/L 8 at ISUM) scaled to ISUM x 6/256} 710 3730 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3900 0 0 {name=MD1PA
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 3900 0 0 {name=l216 sig_type=std_logic lab=TEST_EN}
C {lab_pin.sym} 20 3930 0 1 {name=l217 sig_type=std_logic lab=nsel}
C {lab_pin.sym} 20 3870 0 1 {name=l218 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 3900 0 1 {name=l219 sig_type=std_logic lab=VDD}
T {decode: 3.3 V gates, W 1u L 0.5u (static; gate loads only)} 110 3880 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 3900 0 0 {name=MD1PB
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 3900 0 0 {name=l220 sig_type=std_logic lab=TEST_SEL1}
C {lab_pin.sym} 320 3930 0 1 {name=l221 sig_type=std_logic lab=nsel}
C {lab_pin.sym} 320 3870 0 1 {name=l222 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 3900 0 1 {name=l223 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 4050 0 0 {name=MD1NA
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 4050 0 0 {name=l224 sig_type=std_logic lab=TEST_EN}
C {lab_pin.sym} 20 4020 0 1 {name=l225 sig_type=std_logic lab=nsel}
C {lab_pin.sym} 20 4080 0 1 {name=l226 sig_type=std_logic lab=md1m}
C {lab_pin.sym} 20 4050 0 1 {name=l227 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 4170 0 0 {name=MD1NB
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 4170 0 0 {name=l228 sig_type=std_logic lab=TEST_SEL1}
C {lab_pin.sym} 20 4140 0 1 {name=l229 sig_type=std_logic lab=md1m}
C {lab_pin.sym} 20 4200 0 1 {name=l230 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 4170 0 1 {name=l231 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 3900 0 0 {name=MD2P
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 680 3900 0 0 {name=l232 sig_type=std_logic lab=nsel}
C {lab_pin.sym} 720 3930 0 1 {name=l233 sig_type=std_logic lab=sel}
C {lab_pin.sym} 720 3870 0 1 {name=l234 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 3900 0 1 {name=l235 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 4050 0 0 {name=MD2N
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 680 4050 0 0 {name=l236 sig_type=std_logic lab=nsel}
C {lab_pin.sym} 720 4020 0 1 {name=l237 sig_type=std_logic lab=sel}
C {lab_pin.sym} 720 4080 0 1 {name=l238 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 4050 0 1 {name=l239 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 3900 0 0 {name=MD3PA
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1080 3900 0 0 {name=l240 sig_type=std_logic lab=sel}
C {lab_pin.sym} 1120 3930 0 1 {name=l241 sig_type=std_logic lab=gT}
C {lab_pin.sym} 1120 3870 0 1 {name=l242 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 3900 0 1 {name=l243 sig_type=std_logic lab=VDD}
T {low rail VBL: gT is VBL (on) or VDD (off)} 1210 3880 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 3900 0 0 {name=MD3PB
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1380 3900 0 0 {name=l244 sig_type=std_logic lab=gI}
C {lab_pin.sym} 1420 3930 0 1 {name=l245 sig_type=std_logic lab=gT}
C {lab_pin.sym} 1420 3870 0 1 {name=l246 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 3900 0 1 {name=l247 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 4050 0 0 {name=MD3NA
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1080 4050 0 0 {name=l248 sig_type=std_logic lab=sel}
C {lab_pin.sym} 1120 4020 0 1 {name=l249 sig_type=std_logic lab=gT}
C {lab_pin.sym} 1120 4080 0 1 {name=l250 sig_type=std_logic lab=md3m}
C {lab_pin.sym} 1120 4050 0 1 {name=l251 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 4170 0 0 {name=MD3NB
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1080 4170 0 0 {name=l252 sig_type=std_logic lab=gI}
C {lab_pin.sym} 1120 4140 0 1 {name=l253 sig_type=std_logic lab=md3m}
C {lab_pin.sym} 1120 4200 0 1 {name=l254 sig_type=std_logic lab=VBL}
C {lab_pin.sym} 1120 4170 0 1 {name=l255 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 3900 0 0 {name=MD4PA
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1780 3900 0 0 {name=l256 sig_type=std_logic lab=nsel}
C {lab_pin.sym} 1820 3930 0 1 {name=l257 sig_type=std_logic lab=gI}
C {lab_pin.sym} 1820 3870 0 1 {name=l258 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 3900 0 1 {name=l259 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 3900 0 0 {name=MD4PB
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2080 3900 0 0 {name=l260 sig_type=std_logic lab=gT}
C {lab_pin.sym} 2120 3930 0 1 {name=l261 sig_type=std_logic lab=gI}
C {lab_pin.sym} 2120 3870 0 1 {name=l262 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 3900 0 1 {name=l263 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 4050 0 0 {name=MD4NA
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1780 4050 0 0 {name=l264 sig_type=std_logic lab=nsel}
C {lab_pin.sym} 1820 4020 0 1 {name=l265 sig_type=std_logic lab=gI}
C {lab_pin.sym} 1820 4080 0 1 {name=l266 sig_type=std_logic lab=md4m}
C {lab_pin.sym} 1820 4050 0 1 {name=l267 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 4170 0 0 {name=MD4NB
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1780 4170 0 0 {name=l268 sig_type=std_logic lab=gT}
C {lab_pin.sym} 1820 4140 0 1 {name=l269 sig_type=std_logic lab=md4m}
C {lab_pin.sym} 1820 4200 0 1 {name=l270 sig_type=std_logic lab=VBL}
C {lab_pin.sym} 1820 4170 0 1 {name=l271 sig_type=std_logic lab=VSS}
