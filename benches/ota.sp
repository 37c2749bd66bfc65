Durac OTA bench: durac_ota alone, biased as in durac_gen, input common mode 0.7 V
* Models, .param vdd, .temp and the leaf netlists come from the sign-off header.
* Bias as in durac_gen: VBN from durac_startup, whose sense lines are held live by stand-ins
* (PMOS unit diodes at the core currents), so the start-up is released and injects nothing; each
* OTA copies the other loop's stand-in line (PGX) through its cascode on the stand-in VCP (R28), so
* its start branch is off as in the live macro.
* XOTA: the PTAT OTA as wired (bias from the CTAT stand-in line), its line load (about 330 unit
*   gates) and its Miller network;
*   a DC-only servo (1 MOhm into 1 GF, a pole far below the first ac point) moves INP until OUT
*   sits at a live gate-line level (VDD - 0.76 V): INP - INN is then the systematic offset, and
*   the ac run at 1e-4 Hz sees the open loop (A0 as wired).
* XOTB: the second OTA of durac_gen (bias from the PTAT stand-in line), open loop, for the
*   +-200 mV input sweep (R17): the smallest fold-branch current (the fold cascodes' drain currents) over the sweep.
* Prints: ota_a0_db, ota_offset_mv, ota_fold_min_na, ota_cin_ff, ota_idd_ua, and for each OTA the
* second stage's current (ota_i6_ua, otb_i6_ua) and the start branch's current in the live state
* (ota_start_na, otb_start_na: the VBN branch switched off, R28).

VDD VDD 0 {vdd}

* --- bias: the start-up's reference, lines held live by stand-ins ---
XSU VDD 0 SPGP SPGC SVCP SVA SVD VBN durac_startup
XSP SPGP SPGP VDD VDD sg13_hv_pmos w=64u l=4u ng=64 m=1
XSC SPGC SPGC VDD VDD sg13_hv_pmos w=64u l=4u ng=64 m=1
ISP SPGP 0 4u
ISC SPGC 0 6u
VSVCP SVCP 0 {vdd-1.55}
RSVA SVA 0 100k
RSVD SVD 0 100k

* --- XOTA: servo to the live output level; INN at the common mode, ac on INN ---
VINN INN 0 dc 0.7 ac 1
VSI INPS INP dc 0 ac 0
BSERVO INPS 0 V = 0.7 - (V(OUTF) - ({vdd} - 0.76))
RSERVO OUT OUTF 1e6
CSERVO OUTF 0 1e9
VIDD VDD VDDO 0
XOTA VDDO 0 INP INN OUT CMP VBN SPGC SVCP durac_ota
XCC CMP OUT VDD VDD VDD durac_miller
* the line: about 330 unit gates (cores 3 x 64, slope 64, test 64, bias copies), wire 20 fF
XLINE LD OUT VDD VDD sg13_hv_pmos w=330u l=4u ng=330 m=1
VLINE LD 0 0
CW OUT 0 20f

* --- XOTB: open-loop sweep of the input difference about 0.7 V ---
VCMB INNB 0 0.7
VDB INPB INNB 0
XOTB VDD 0 INPB INNB OUTB CMPB VBN SPGP SVCP durac_ota

.option rshunt=1e10
* the live state, for Newton: OUT at the line level, CMP one VSG of M6 below VDD
.nodeset v(out)={vdd-0.76} v(outf)={vdd-0.76} v(cmp)={vdd-0.57} v(inp)=0.7 v(inps)=0.7

.control
save all @n.xotb.xmn4a.nsg13_hv_nmos[ids] @n.xotb.xmn4b.nsg13_hv_nmos[ids] @n.xota.xm6.nsg13_hv_pmos[ids]
save @n.xotb.xm6.nsg13_hv_pmos[ids] @n.xota.xmsw.nsg13_hv_pmos[ids] @n.xotb.xmsw.nsg13_hv_pmos[ids]
op
let vos = (v(inp) - v(inn)) * 1000
echo "ota_offset_mv = $&vos"
let idd = i(vidd) * 1e6
echo "ota_idd_ua = $&idd"
let vout = v(out)
echo "ota_out_v = $&vout"
let i6a = 1e6 * abs(@n.xota.xm6.nsg13_hv_pmos[ids])
let i6b = 1e6 * abs(@n.xotb.xm6.nsg13_hv_pmos[ids])
echo "ota_i6_ua = $&i6a"
echo "otb_i6_ua = $&i6b"
let isa = 1e9 * abs(@n.xota.xmsw.nsg13_hv_pmos[ids])
let isb = 1e9 * abs(@n.xotb.xmsw.nsg13_hv_pmos[ids])
echo "ota_start_na = $&isa"
echo "otb_start_na = $&isb"
* A0 as wired: the servo is frozen at 1e-4 Hz, ac on INN
ac lin 1 1e-4 1e-4
let a0db = 20 * log10(abs(v(out) / (v(inp) - v(inn))))
echo "ota_a0_db = $&a0db"
* input capacitance of INP (INN held): current of the series source at 100 kHz
alter vinn acmag = 0
alter vsi acmag = 1
ac lin 1 1e5 1e5
let cin = abs(i(vsi)) / (2 * pi * 1e5) * 1e15
echo "ota_cin_ff = $&cin"
* +-200 mV input sweep of the open-loop OTA: the smallest fold-branch current (R17)
dc vdb -0.2 0.2 0.005
let ifa = @n.xotb.xmn4a.nsg13_hv_nmos[ids]
let ifb = @n.xotb.xmn4b.nsg13_hv_nmos[ids]
let fmin = 1e9 * min(vecmin(ifa), vecmin(ifb))
echo "ota_fold_min_na = $&fmin"
.endc

.end
