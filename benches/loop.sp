Durac loop bench: both generator loops broken at the OTA outputs (Tian double injection)
* Models, temperature, the leaf cells and .param vdd come from the sign-off header.
* Wiring (R1): PTAT INP=VB INN=VA OUT=PGP; CTAT INP=VR INN=VD OUT=PGC.
* Cross bias (R7): PTAT OTA VBP=PGC, CTAT OTA VBP=PGP.
* T = (Tv*Ti - 1)/(Tv + Ti + 2), Tv = -v(ota side)/v(line side) under voltage injection,
* Ti = -i(into ota side)/i(into line) under current injection; T > 0 at DC is negative feedback.

VDD VDD 0 {vdd}

XCORE VDD 0 VCP PGP PGC VA VB VD VR durac_cores
XSU   VDD 0 PGP PGC VCP durac_startup
XOTAP VDD 0 VB VA OUTP CMPP PGC durac_ota
XOTAC VDD 0 VR VD OUTC CMPC PGP durac_ota
XCC   CMPP OUTP CMPC OUTC durac_miller

* probes: Miller caps stay on the OTA side (OUTP, OUTC), lines on the far side
VPRP OUTP PGP dc 0 ac 0
IPRP 0 PGP dc 0 ac 0
VPRC OUTC PGC dc 0 ac 0
IPRC 0 PGC dc 0 ac 0

* the rest of durac_top loads the lines as on the chip: cascode bias, slope mirror (code 64),
* level mirror (code 128) into the IOUT load, test sense off; code pins through 1 kOhm
XCB   VDD 0 PGP VCP durac_cascode_bias
XSM   VDD 0 PGP PGC VCP S0 S0 S0 S0 S0 S0 S1 ISUM durac_slope_mirror
XLM   VDD 0 ISUM S0 S0 S0 S0 S0 S0 S0 S1 S0 S0 IOUT ITEST durac_level_mirror
XTS   VDD 0 PGP PGC VCP S0 S0 S0 ITEST durac_test_sense
RS1   S1 VDD 1k
RS0   S0 0 1k
VLOAD IOUT NLOAD 0
XMLOAD NLOAD NLOAD 0 0 sg13_hv_nmos w=4u l=1u ng=1 m=1
CLOAD IOUT 0 2p
RTEST ITEST NTEST 1k
VTEST NTEST 0 1.0
* wire loads of the gate lines, as in durac_top (estimates, until drawn)
CW_PGP PGP 0 20f
CW_PGC PGC 0 20f

.nodeset v(PGP)={vdd-0.76} v(PGC)={vdd-0.79}
+ v(CMPP)={vdd-0.64} v(CMPC)={vdd-0.62}

.control
op
* operating point (R1): inputs balanced, currents from the load copies (64 units a core branch)
let vb_va_mv = 1000*(v(vb)-v(va))
let vr_vd_mv = 1000*(v(vr)-v(vd))
echo "vb_va_mv = $&vb_va_mv"
echo "vr_vd_mv = $&vr_vd_mv"
let iout_ua = 1e6*i(vload)
echo "iout_ua = $&iout_ua"
* the operating point for benches/loop_post.py, which refuses a state that is not the live one
print vb_va_mv vr_vd_mv iout_ua > loop_op.txt
echo "v_pgp = $&v(pgp)"
echo "v_pgc = $&v(pgc)"

* 1: PTAT, voltage injection
alter @vprp[acmag] = 1
ac dec 20 1e-4 1e10
let tv = -v(outp)/v(pgp)
set p1 = $curplot
* 2: PTAT, current injection
alter @vprp[acmag] = 0
alter @iprp[acmag] = 1
ac dec 20 1e-4 1e10
let ti = -i(vprp)/(i(vprp)+1)
set p2 = $curplot
* 3: CTAT, voltage injection
alter @iprp[acmag] = 0
alter @vprc[acmag] = 1
ac dec 20 1e-4 1e10
let tv = -v(outc)/v(pgc)
set p3 = $curplot
* 4: CTAT, current injection
alter @vprc[acmag] = 0
alter @iprc[acmag] = 1
ac dec 20 1e-4 1e10
let ti = -i(vprc)/(i(vprc)+1)
alter @iprc[acmag] = 0

let tvp = {$p1}.tv
let tip = {$p2}.ti
let tvc = {$p3}.tv
let tic = ti
let tp = (tvp*tip - 1)/(tvp + tip + 2)
let tc = (tvc*tic - 1)/(tvc + tic + 2)

* the return ratios go to the run folder; benches/loop_post.py finds the margins
let tp_re = real(tp)
let tp_im = imag(tp)
let tc_re = real(tc)
let tc_im = imag(tc)
wrdata loop_ptat.txt tp_re tp_im
wrdata loop_ctat.txt tc_re tc_im
.endc

.end
