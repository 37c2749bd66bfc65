v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {durac_cascode_bias: VCP = VDD - VSG of a low-W/L PMOS diode fed from a PGP copy} 0 -200 0 0 0.4 0.4 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 80 0 0 {name=p3 lab=PGP}
C {opin.sym} -300 120 0 0 {name=p4 lab=VCP}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MB w=1u l=4u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l7 lab=PGP}
C {lab_pin.sym} 20 30 0 1 {name=l8 lab=NG}
C {lab_pin.sym} 20 0 0 1 {name=l9 lab=VDD}
T {PGP copy, 4 units W1 L4 (m, no matching needed): about 250 nA at 27 C, PTAT} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MN1 w=1u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l12 lab=NG}
C {lab_pin.sym} -20 200 0 0 {name=l13 lab=NG}
C {lab_pin.sym} 20 230 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l15 lab=VSS}
T {NMOS diode of the copy, long L for matching to MN2} 60 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=MN2 w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l18 lab=VCP}
C {lab_pin.sym} 380 200 0 0 {name=l19 lab=NG}
C {lab_pin.sym} 420 230 0 1 {name=l20 lab=VSS}
C {lab_pin.sym} 420 200 0 1 {name=l21 lab=VSS}
T {sink 2x the copy out of the VCP diode} 460 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MD w=1u l=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l24 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l25 lab=VCP}
C {lab_pin.sym} 420 30 0 1 {name=l26 lab=VCP}
C {lab_pin.sym} 420 0 0 1 {name=l27 lab=VDD}
T {VCP diode, W0.3 L8: strong inversion near its zero-TC point, VSG about unit Vsd + cascode VSG} 460 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=CV model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} 800 30 0 0 {name=l31 lab=VCP}
T {MIM 26 x 26 um, about 1 pF: VCP follows VDD at high frequency} 860 -20 0 0 0.2 0.2 {}
