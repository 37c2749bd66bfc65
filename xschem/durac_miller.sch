v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=CMPP}
C {iopin.sym} -400 40 0 0 {name=p2 lab=OUTP}
C {iopin.sym} -400 80 0 0 {name=p3 lab=CMPC}
C {iopin.sym} -400 120 0 0 {name=p4 lab=OUTC}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CCP
model=cap_cmim
w=40.8u
l=40.8u
m=1
spiceprefix=X
}
C {lab_pin.sym} 0 -30 0 0 {name=l0P sig_type=std_logic lab=CMPP}
C {lab_pin.sym} 0 30 0 0 {name=l0M sig_type=std_logic lab=OUTP}
T {Cc_P 2.50 pF: PTAT crossover >= 60 kHz at -40 C; top plate on CMP, bottom on OUT} 60 40 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=CCC
model=cap_cmim
w=73u
l=73u
m=1
spiceprefix=X
}
C {lab_pin.sym} 400 -30 0 0 {name=l1P sig_type=std_logic lab=CMPC}
C {lab_pin.sym} 400 30 0 0 {name=l1M sig_type=std_logic lab=OUTC}
T {Cc_C 7.99 pF (3.2x Cc_P, R2): CTAT crossover below p2/2.5 and p_R/4} 460 40 0 0 0.18 0.18 {}
T {durac_miller: one Miller MIM cap a loop (R2), OUT -> CMP of each durac_ota (R3).} -400 -230 0 0 0.25 0.25 {}
