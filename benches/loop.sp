Durac loop bench: both generator loops broken at the OTA outputs (Tian double injection)
* Models, temperature, the leaf cells and .param vdd come from the sign-off header.
* Wiring (R1): PTAT INP=VB INN=VA OUT=PGP; CTAT INP=VR INN=VD OUT=PGC.
* Cross bias (R7): PTAT OTA VBP=PGC, CTAT OTA VBP=PGP.
* T = (Tv*Ti - 1)/(Tv + Ti + 2), Tv = -v(ota side)/v(line side) under voltage injection,
* Ti = -i(into ota side)/i(into line) under current injection; T > 0 at DC is negative feedback.

VDD VDD 0 {vdd}

XCORE VDD 0 VCP PGP PGC VA VB VD VR durac_cores
XCB   VDD 0 PGP VCP durac_cascode_bias
XSU   VDD 0 PGP PGC VCP durac_startup
XOTAP VDD 0 VB VA OUTP CMPP PGC durac_ota
XOTAC VDD 0 VR VD OUTC CMPC PGP durac_ota
XCC   CMPP OUTP CMPC OUTC durac_miller

* probes: Miller caps stay on the OTA side (OUTP, OUTC), lines on the far side
VPRP OUTP PGP dc 0 ac 0
IPRP 0 PGP dc 0 ac 0
VPRC OUTC PGC dc 0 ac 0
IPRC 0 PGC dc 0 ac 0

* gate-line load of the rest of durac_top: slope mirror, level path, test sense and
* cascode bias copies, as m>1 units W1 L4 + W1 L1 cascodes into a ~1.5 V node
XLPU NLP PGP VDD VDD sg13_hv_pmos w=1u l=4u ng=1 m=130
XLPC LDP VCP NLP VDD sg13_hv_pmos w=1u l=1u ng=1 m=130
XLCU NLC PGC VDD VDD sg13_hv_pmos w=1u l=4u ng=1 m=190
XLCC LDC VCP NLC VDD sg13_hv_pmos w=1u l=1u ng=1 m=190
VLDP LDP 0 1.5
VLDC LDC 0 1.5

.nodeset v(PGP)={vdd-0.76} v(PGC)={vdd-0.79}
+ v(CMPP)={vdd-0.64} v(CMPC)={vdd-0.62}

.control
op
* operating point (R1): inputs balanced, currents from the load copies (64 units a core branch)
let vb_va_mv = 1000*(v(vb)-v(va))
let vr_vd_mv = 1000*(v(vr)-v(vd))
let i_ptat_ua = 1e6*i(vldp)*64/130
let i_ctat_ua = 1e6*i(vldc)*64/190
echo "vb_va_mv = $&vb_va_mv"
echo "vr_vd_mv = $&vr_vd_mv"
echo "i_ptat_ua = $&i_ptat_ua"
echo "i_ctat_ua = $&i_ctat_ua"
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
let magp = db(tp)
let magc = db(tc)
let php = 180/pi*cph(tp)
let phc = 180/pi*cph(tc)
let rep = real(tp)
let rec = real(tc)

* DC: loop gain and its sign at the lowest frequency (+1: negative feedback)
let dc_gain_ptat_db = magp[0]
let dc_gain_ctat_db = magc[0]
let dc_sign_ptat = rep[0]/abs(rep[0])
let dc_sign_ctat = rec[0]/abs(rec[0])
* unity crossing: a failed meas leaves these undefined, so the figures below print empty
meas ac ugf_p when magp=0 fall=1
meas ac ugf_c when magc=0 fall=1
meas ac phu_p find php at=ugf_p
meas ac phu_c find phc at=ugf_c
let pm_ptat_deg = 180 + phu_p
let pm_ctat_deg = 180 + phu_c
* gain margin: -|T| where the phase first reaches -180 degrees
meas ac f180_p when php=-180 fall=1
meas ac f180_c when phc=-180 fall=1
meas ac m180_p find magp at=f180_p
meas ac m180_c find magc at=f180_c
let gm_ptat_db = -m180_p
let gm_ctat_db = -m180_c

echo "pm_ptat_deg = $&pm_ptat_deg"
echo "pm_ctat_deg = $&pm_ctat_deg"
echo "ugf_ptat_hz = $&ugf_p"
echo "ugf_ctat_hz = $&ugf_c"
echo "dc_gain_ptat_db = $&dc_gain_ptat_db"
echo "dc_gain_ctat_db = $&dc_gain_ctat_db"
echo "dc_sign_ptat = $&dc_sign_ptat"
echo "dc_sign_ctat = $&dc_sign_ctat"
echo "gm_ptat_db = $&gm_ptat_db"
echo "gm_ctat_db = $&gm_ctat_db"
.endc

.end
