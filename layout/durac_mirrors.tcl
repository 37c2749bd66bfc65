# Durac drawn leaves around the generator pair: durac_cascode_bias, durac_test_sense,
# durac_startup, durac_slope_mirror and durac_level_mirror on IHP SG13G2, placed by hand with the
# primitives of layout/draw.tcl, beside the core's script (layout/durac_core.tcl).
# Run from the project's root (writes build/layout/CELL.gds):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/durac_mirrors.tcl
# The wiring plan is the core's: one row of pieces a device group, metal2 tracks a net under each
# row (gates above), metal4 buses at the left edge where the ports are labelled, MIM caps on
# metal5/TopMetal1. Shields (design review R35; docs/failures.md items 36, 39, 40): the lines and
# nodes that follow VDD (PGP, PGC, VCP, VBC, AS, PGL, VCL, VBL, AR, the unit and cascode-gate
# nodes, the cascode bias's VM, the test sense's CGP, CGC, the start-up's UP, UC, G2) lie over VDD
# wells with VDD guard tracks beside them; each unit-to-cascode track of the mirror arrays lies
# between guard tracks on its cascode gate line (SM_array); the nodes held from VSS (ISUM, IOUT,
# VB, VB2, the level mirror's input pair, VBN, VBR and the start-up's filter, the sinks' gates) and
# ITEST lie over the substrate with VSS guard tracks beside them. Each unit array is
# common-centroid: its slots (two fingers each) are point-symmetric about the array's centre,
# every group spread over the half by its share, the two smallest bits and one dummy finger in the
# centre pair; dummy fingers at both ends of each row and a dummy row at the bottom and top, every
# terminal on VDD. Global names carry SB_ (cascode bias), TS_ (test sense), ST_ (start-up), SM_
# (slope mirror) or LM_ (level mirror).

source layout/draw.tcl


# ---- durac_cascode_bias ----
# VCP = VDD - VSG(unit) - VSG(cascode): the stack MD1 (64 unit fingers W1 L4) over MD2 (64
# cascode fingers W1 L1), sunk by MN2 (4 x W1 L10) mirrored from MN1, which a 4-finger PGP copy
# (MB) feeds. A piece: name finger-W L fingers drain gate source (build/xschem/durac_cascode_bias.spice).
set SB_MD1 {{sb_md1 1 4 16 VM VM VDD}} ;# one of four rows
set SB_MD2 {{sb_md2 1 1 32 VCP VCP VM}} ;# one of two rows
set SB_MB {{sb_mb 1 4 4 NG PGP VDD}}
set SB_MN {{sb_mn2a 1 10 2 VCP NG VSS} {sb_mn1 1 10 1 NG NG VSS} {sb_mn2b 1 10 2 VCP NG VSS}} ;# MN1 between MN2's halves
set SB_CV_W 18.0 ;# CV, the VCP bypass MIM to VDD

proc durac_cascode_bias {} {
    global SB_MD1 SB_MD2 SB_MB SB_MN SB_CV_W
    cellname create durac_cascode_bias; load durac_cascode_bias
    # buses: VDD and the lines that follow it over the buses' VDD well, then the VSS side
    set x0 [expr {[buses {VDD VCP VM PGP VSS NG} 0.5 VDD PGP] + 3.0}]
    # the sink row: VCP on the lowest track over a VDD well strip between VDD guards, then a VSS
    # guard beside the sinks' gate NG and VSS
    set y [mosrow nmos $x0 2.0 $SB_MN VSS 2.0 2.0 {VDD+a VCP VDD+b VSS+g NG VSS} VDD+b]
    # the PGP copy: its drain NG on the substrate side under it, PGP over the well between guards
    set y [mosrow pmos $x0 [expr {$y + 1.0}] $SB_MB VDD 1.0 2.0 {NG VSS+g VDD} VDD 1]
    set ycv $y
    # the stack: two cascode rows (VCP, VM), four unit rows (VM), every track over the VDD well
    for {set r 0} {$r < 2} {incr r} {
        set pcs [lmap pc $SB_MD2 {lreplace $pc 0 0 [lindex $pc 0]$r}]
        set y [mosrow pmos $x0 $y $pcs VDD 1.0 1.0 {VDD+a VCP VM VDD+b} * 1]
    }
    for {set r 0} {$r < 4} {incr r} {
        set pcs [lmap pc $SB_MD1 {lreplace $pc 0 0 [lindex $pc 0]$r}]
        set y [mosrow pmos $x0 $y $pcs VDD 1.0 1.0 {VDD+a VM VDD+b} * 1]
    }
    # CV beside the cascode rows (shorter than the unit rows), over a VDD well, its VCP plate's
    # lead over a VDD metal4 strip
    mim sb_cv $SB_CV_W 1 1 [expr {$x0 + 52.0}] [expr {$ycv + 1.0}] VDD VCP 3.0 1
    drawbuses {VDD VSS PGP VCP}
}

# ---- durac_test_sense ----
# The I_P and I_C copies (MTP, MTC: 64 unit fingers W1 L4 each; cascodes MTPC, MTCC: 64 W1 L1) as
# the slope mirror's unit cell, in rows P C C P / C P P C about one centre, a dummy finger at each
# row end; the pin inverters, the decode and the skewed drivers in one NMOS and one PMOS row;
# the cascode gates' passes and pull-ups and their floors; the series switch MTS and the
# pull-downs of the test pins (R30). A piece: name finger-W L fingers drain gate source
# (build/xschem/durac_test_sense.spice).
set TS_CORE_NF 4 ;# fingers a piece in the copy rows: 8 rows x (2 P + 2 C) x 4 = 64 each
set TS_CORE_ROWS 8
set TS_CASC_NF 8 ;# fingers a piece in the cascode rows: 4 rows x (2 + 2) x 8 = 64 each
set TS_CASC_ROWS 4
set TS_NSW {
    {ts_mts 2 0.5 1 TS TSON ITEST}
    {ts_mpde 1 10 3 TEST_EN NPD VSS} {ts_mpd1 1 10 3 TEST_SEL1 NPD VSS}
    {ts_mpdn 1 10 1 NPD NPD VSS} {ts_mpd0 1 10 3 TEST_SEL0 NPD VSS}
}
# the logic's NMOS and PMOS, in the schematic's order: pin inverter pairs, decode, skewed inverters
set TS_NLOG {
    {ts_n_ien 1 0.5 1 TEST_EN_B TEST_EN VSS} {ts_n_ten 1 0.5 1 TEST_EN_T TEST_EN_B VSS}
    {ts_n_is0 1 0.5 1 TEST_SEL0_B TEST_SEL0 VSS} {ts_n_ts0 1 0.5 1 TEST_SEL0_T TEST_SEL0_B VSS}
    {ts_n_is1 1 0.5 1 TEST_SEL1_B TEST_SEL1 VSS} {ts_n_ts1 1 0.5 1 TEST_SEL1_T TEST_SEL1_B VSS}
    {ts_n_selpa 1.5 0.5 1 SELP_N TEST_EN_T NSELP_N1} {ts_n_selpb 1.5 0.5 1 NSELP_N1 TEST_SEL1_B NSELP_N2}
    {ts_n_selpc 1.5 0.5 1 NSELP_N2 TEST_SEL0_B VSS}
    {ts_n_selca 1.5 0.5 1 SELC_N TEST_EN_T NSELC_N1} {ts_n_selcb 1.5 0.5 1 NSELC_N1 TEST_SEL1_B NSELC_N2}
    {ts_n_selcc 1.5 0.5 1 NSELC_N2 TEST_SEL0_T VSS}
    {ts_n_tsona 1 0.5 1 TSON_B TEST_EN_T NTSON} {ts_n_tsonb 1 0.5 1 NTSON TEST_SEL1_B VSS}
    {ts_n_selp 1 0.5 1 SELP SELP_N VSS} {ts_n_selpl 1 0.5 1 SELP_L SELP_N VSS} {ts_n_selpb2 1 0.5 1 SELP_B SELP_L VSS}
    {ts_n_selc 1 0.5 1 SELC SELC_N VSS} {ts_n_selcl 1 0.5 1 SELC_L SELC_N VSS} {ts_n_selcb2 1 0.5 1 SELC_B SELC_L VSS}
    {ts_n_tson 1 0.5 1 TSON TSON_B VSS} {ts_n_tsou 1 0.5 1 TSON_U TSON_B VSS}
}
set TS_PLOG1 {
    {ts_p_ien 3 0.5 1 TEST_EN_B TEST_EN VDD} {ts_p_ten 3 0.5 1 TEST_EN_T TEST_EN_B VDD}
    {ts_p_is0 3 0.5 1 TEST_SEL0_B TEST_SEL0 VDD} {ts_p_ts0 3 0.5 1 TEST_SEL0_T TEST_SEL0_B VDD}
    {ts_p_is1 3 0.5 1 TEST_SEL1_B TEST_SEL1 VDD} {ts_p_ts1 3 0.5 1 TEST_SEL1_T TEST_SEL1_B VDD}
    {ts_p_selpa 1 0.5 1 SELP_N TEST_EN_T VDD} {ts_p_selpb 1 0.5 1 SELP_N TEST_SEL1_B VDD}
    {ts_p_selpc 1 0.5 1 SELP_N TEST_SEL0_B VDD}
    {ts_p_selca 1 0.5 1 SELC_N TEST_EN_T VDD} {ts_p_selcb 1 0.5 1 SELC_N TEST_SEL1_B VDD}
    {ts_p_selcc 1 0.5 1 SELC_N TEST_SEL0_T VDD}
    {ts_p_tsona 1 0.5 1 TSON_B TEST_EN_T VDD} {ts_p_tsonb 1 0.5 1 TSON_B TEST_SEL1_B VDD}
}
set TS_PLOG2 {
    {ts_p_selp 10 0.5 1 SELP SELP_N VDD} {ts_p_selpl 1 0.5 1 SELP_L SELP_N VDD} {ts_p_selpb2 1 0.5 1 SELP_B SELP_L VDD}
    {ts_p_selc 10 0.5 1 SELC SELC_N VDD} {ts_p_selcl 1 0.5 1 SELC_L SELC_N VDD} {ts_p_selcb2 1 0.5 1 SELC_B SELC_L VDD}
    {ts_p_tson 1 0.5 1 TSON TSON_B VDD} {ts_p_tsou 10 0.5 1 TSON_U TSON_B VDD}
    {ts_mtsu 0.5 2 1 TS TSON_U VDD} {ts_mpdr 1 4 1 NPD PGP VDD}
}
# the cascode gates: pull-up, pass (CGP), pass, pull-up (CGC); their floors (NMOS)
set TS_PASS {
    {ts_mucgp 1 2 1 CGP SELP VDD} {ts_mpcgp 1 1 1 CGP SELP_B VCP}
    {ts_mpcgc 1 1 1 CGC SELC_B VCP} {ts_mucgc 1 2 1 CGC SELC VDD}
}
set TS_FLOOR {{ts_mfcgp 1 2 1 VDD VCP CGP} {ts_mfcgc 1 2 1 VDD VCP CGC}}

proc durac_test_sense {} {
    global TS_CORE_NF TS_CORE_ROWS TS_CASC_NF TS_CASC_ROWS TS_NSW TS_NLOG TS_PLOG1 TS_PLOG2 TS_PASS TS_FLOOR
    cellname create durac_test_sense; load durac_test_sense
    set ports {VDD VSS PGP PGC VCP TEST_EN TEST_SEL0 TEST_SEL1 ITEST}
    # buses: VDD and the lines that follow it over the buses' VDD well; then ITEST and TS between
    # VSS buses, the pull-downs' gate, the pins and the logic's nets
    set x0 [expr {[buses {VDD PGP PGC VCP CGP CGC NTP NTC VSS ITEST TS NPD TEST_EN TEST_SEL0 TEST_SEL1
        TEST_EN_B TEST_EN_T TEST_SEL0_B TEST_SEL0_T TEST_SEL1_B TEST_SEL1_T SELP_N SELP SELP_L SELP_B
        SELC_N SELC SELC_L SELC_B TSON_B TSON TSON_U} 0.5 VDD NTC] + 3.0}]
    # the switch and the pull-downs: ITEST lowest between VSS guards, TS above it
    set y [mosrow nmos $x0 2.0 $TS_NSW VSS 2.0 1.0 {VSS+a ITEST VSS+b TS VSS NPD TEST_EN TEST_SEL1 TEST_SEL0}]
    set y [mosrow nmos $x0 $y $TS_NLOG VSS 2.0 1.0]
    # the floors: CGP and CGC over a VDD well strip between VDD tracks; VCP their gate above
    set y [mosrow nmos $x0 [expr {$y + 2.0}] $TS_FLOOR VSS 2.0 2.0 {VDD+a CGP CGC VDD} VDD 1]
    # the logic's PMOS in two rows, so that no P+ lies over 20 um from its row's well tie (LU.a)
    set y [mosrow pmos $x0 $y $TS_PLOG1 VDD 1.0 1.0]
    set y [mosrow pmos $x0 $y $TS_PLOG2 VDD 1.0 2.0]
    # the passes and pull-ups, every track over the well
    set y [mosrow pmos $x0 $y $TS_PASS VDD 1.0 1.0 {VDD+a CGP VCP CGC VDD} * 1]
    # the copies: cascode rows (TS lowest, over the substrate beside a VSS guard; the unit nodes
    # over the well between VDD), then the unit rows; P C C P and C P P C in turn, a dummy at each end
    set pat {{P C C P} {C P P C}}
    array set cas {P {TS CGP NTP} C {TS CGC NTC}}
    array set core {P {NTP PGP VDD} C {NTC PGC VDD}}
    for {set r 0} {$r < $TS_CASC_ROWS} {incr r} {
        set pcs [list [list ts_dc${r}a 1 1 1 VDD VDD VDD]]
        foreach b [lindex $pat [expr {$r % 2}]] {lappend pcs [concat ts_c[incr ::TS_n] 1 1 $TS_CASC_NF $cas($b)]}
        lappend pcs [list ts_dc${r}b 1 1 1 VDD VDD VDD]
        set y [mosrow pmos $x0 $y $pcs VDD 1.0 1.0 {TS VSS+g VDD+h NTP NTC VDD} VDD+h 1]
    }
    for {set r 0} {$r < $TS_CORE_ROWS} {incr r} {
        set pcs [list [list ts_dm${r}a 1 4 1 VDD VDD VDD]]
        foreach b [lindex $pat [expr {$r % 2}]] {lappend pcs [concat ts_m[incr ::TS_n] 1 4 $TS_CORE_NF $core($b)]}
        lappend pcs [list ts_dm${r}b 1 4 1 VDD VDD VDD]
        set y [mosrow pmos $x0 $y $pcs VDD 1.0 1.0 {NTP NTC VDD} * 1]
    }
    drawbuses $ports
}
set ::TS_n 0

# ---- durac_startup ----
# Bottom to top: the VBN filter (16 rppd segments W0.5 L96 in one row, over the substrate) with
# CF (2 x 2 MIMs of CF's area, VSS plate under) beside it; NMOS rows (the reference diode, the
# trip and hysteresis sinks, then the switches and limiters); PMOS rows (the reference chain, each
# line's sense with its inverter and injection switch); the small MIMs beside the rows. The device
# list is at the top of the proc (build/xschem/durac_startup.spice): the circuit may still change.
set ST_RF_W 0.5 ;# VBN filter segment W, L and count
set ST_RF_L 96.0
set ST_RF_N 16
set ST_CF_W 50.0 ;# CF side, drawn as 2 x 2 MIMs of half the side (the generator stops at 30 um)
set ST_CS_W 5.0 ;# CSP, CSC side
set ST_CK_W 12.0 ;# CK side

proc durac_startup {} {
    global ST_RF_W ST_RF_L ST_RF_N ST_CF_W ST_CS_W ST_CK_W
    # ---- devices, row by row: name finger-W L fingers drain gate source ----
    # NMOS: the reference diode (4 stacked units of 4 fingers), in two rows
    set nref1 {{st_mrd0 1 10 4 VBR VBR mrd_1} {st_mrd1 1 10 4 mrd_1 VBR mrd_2}}
    set nref2 {{st_mrd2 1 10 4 mrd_2 VBR mrd_3} {st_mrd3 1 10 4 mrd_3 VBR VSS}}
    # NMOS: trip sinks (4 stacked units each), hysteresis sinks (4 stacked units of 2 fingers)
    set ntrip {
        {st_mqp0 1 10 1 SP VBN mqp_1} {st_mqp1 1 10 1 mqp_1 VBN mqp_2} {st_mqp2 1 10 1 mqp_2 VBN mqp_3} {st_mqp3 1 10 1 mqp_3 VBN VSS}
        {st_mqc0 1 10 1 SC VBN mqc_1} {st_mqc1 1 10 1 mqc_1 VBN mqc_2} {st_mqc2 1 10 1 mqc_2 VBN mqc_3} {st_mqc3 1 10 1 mqc_3 VBN VSS}
    }
    set nhyp {{st_mjp0 1 10 2 HP VBN mjp_1} {st_mjp1 1 10 2 mjp_1 VBN mjp_2} {st_mjp2 1 10 2 mjp_2 VBN mjp_3} {st_mjp3 1 10 2 mjp_3 VBN VSS}}
    set nhyc {{st_mjc0 1 10 2 HC VBN mjc_1} {st_mjc1 1 10 2 mjc_1 VBN mjc_2} {st_mjc2 1 10 2 mjc_2 VBN mjc_3} {st_mjc3 1 10 2 mjc_3 VBN VSS}}
    # NMOS: the switches, limiters, inverters' N, the filter bypass and the kick
    set nsw {
        {st_mkp 1 1 1 PGP KP XP} {st_mlp 1 2 2 XP VBN VSS} {st_mkc 1 1 1 PGC KC XC} {st_mlc 1 2 2 XC VBN VSS}
        {st_mkv1 1 1 1 VCP KP XV} {st_mkv2 1 1 1 VCP KC XV} {st_mlv 1 2 4 XV VBN VSS}
        {st_mkb 2 1 1 VDD G2 VBN}
        {st_mhp 1 1 1 SP KP HP} {st_mhc 1 1 1 SC KC HC} {st_mipn 1 1 1 KP SP VSS} {st_micn 1 1 1 KC SC VSS}
        {st_mby1 1 1 1 VBR KP VBN} {st_mby2 1 1 1 VBR KC VBN} {st_mkd 0.3 10 1 G2 VBN VSS}
    }
    # PMOS: the reference chain (12 x W0.3 L10, gates on VSS), in two rows
    set pref1 {{st_mr1 0.3 10 1 r1 VSS VDD} {st_mr2 0.3 10 1 r2 VSS r1} {st_mr3 0.3 10 1 r3 VSS r2}
        {st_mr4 0.3 10 1 r4 VSS r3} {st_mr5 0.3 10 1 r5 VSS r4} {st_mr6 0.3 10 1 r6 VSS r5}}
    set pref2 {{st_mr7 0.3 10 1 r7 VSS r6} {st_mr8 0.3 10 1 r8 VSS r7} {st_mr9 0.3 10 1 r9 VSS r8}
        {st_mr10 0.3 10 1 r10 VSS r9} {st_mr11 0.3 10 1 r11 VSS r10} {st_mr12 0.3 10 1 VBR VSS r11}}
    # PMOS: each line's sense (16 unit fingers), the inverter's P, the injection switch and limit
    set psp {{st_msp 1 4 16 SP PGP VDD} {st_mipp 1 1 1 KP SP VDD} {st_mup 1 1 1 UP SP VDD} {st_mwp 0.3 10 1 VA VSS UP}}
    set psc {{st_msc 1 4 16 SC PGC VDD} {st_micp 1 1 1 KC SC VDD} {st_muc 1 1 1 UC SC VDD} {st_mwc 0.3 10 1 VD VSS UC}}

    cellname create durac_startup; load durac_startup
    set ports {VDD VSS PGP PGC VCP VA VD VBN}
    # buses: VDD and the lines that follow it over the buses' VDD well; then the VSS side
    set x0 [expr {[buses {VDD PGP PGC VCP VSS VBN VBR G2 VA VD SP SC KP KC HP HC mrd_2 r6} 0.5 VDD VCP] + 3.0}]
    # the VBN filter: one chain VBR -> VBN over the substrate; CF beside it
    set pos {}
    for {set k 0} {$k < $ST_RF_N} {incr k} {lappend pos $k}
    lassign [resrow [expr {$x0 + 1.0}] 4.0 $ST_RF_N $ST_RF_W $ST_RF_L [chain $pos 0 VBR 1 VBN 2]] xr yr
    set wc [expr {$ST_CF_W / 2.0}]
    lassign [mim st_cf $wc 2 2 [expr {$xr + 8.0}] 4.0 VBN VSS] xc yc
    set y [expr {max($yr + 3.0, $yc) + 3.0}]
    # NMOS rows (VSS side); the switch row carries the lines PGP, PGC, VCP and VDD on its lowest
    # tracks over a VDD well strip, a VSS guard between them and the rest
    foreach row [list $nref1 $nref2 $ntrip $nhyp $nhyc] {set y [mosrow nmos $x0 $y $row VSS 2.0 1.0]}
    set y [mosrow nmos $x0 [expr {$y + 2.0}] $nsw VSS 2.0 2.0 {VDD+a PGP PGC VCP VDD VSS+g} VDD]
    set xmax [expr {$x0 + 88.0}] ;# right of the widest row (the sense rows)
    # PMOS rows: the chain, then each sense row (UP, UC over the well beside VDD)
    set y [mosrow pmos $x0 $y $pref1 VDD 1.0 1.0 {} *]
    set y [mosrow pmos $x0 $y $pref2 VDD 1.0 1.0 {} *]
    set y [mosrow pmos $x0 $y $psp VDD 1.0 1.0 {VA KP SP VSS+g VDD+h UP VDD} VDD+h 1]
    set y [mosrow pmos $x0 $y $psc VDD 1.0 1.0 {VD KC SC VSS+g VDD+h UC VDD} VDD+h 1]
    # the sense-node caps and the kick cap in a column right of the rows, above CF: each lead
    # at a height of its own (leads on metal5 cross only the rows)
    set xm [expr {$xmax + 6.0}]
    set ym [expr {$yc + 8.0}]
    foreach {nm w top bot} [list st_csp $ST_CS_W SP VSS st_csc $ST_CS_W SC VSS st_ck $ST_CK_W VDD G2] {
        lassign [mim $nm $w 1 1 $xm $ym $top $bot] x1 y1
        set ym [expr {$y1 + 8.0}]
    }
    drawbuses $ports
}

# ==== the slope and level mirrors ====

# ---- sizes: one place to follow the leaf netlists (build/xschem/CELL.spice) ----
set SM_UNIT_L 4.0 ;# slope units: the core's W1 L4 (PTAT copy MPP, CTAT bits MC0..MC6)
set SM_CASC_L 1.0 ;# their cascodes W1 L1
set SM_U_RC {8 12} ;# unit array: rows, slots a row (192 fingers: 191 units and one dummy)
set SM_C_RC {4 24} ;# cascode array: rows, slots a row
set SM_CBC_W 18.0 ;# CBC MIM side (VBC to VDD)
set SM_C_GUARD 1 ;# guard tracks on VCP between the unit-to-cascode tracks of the cascode array
set SM_U_GUARD 1 ;# and of the unit array
set LM_UNIT_L 8.0 ;# level units W1 L8 (diode MPL, fixed half MPF, bits MO0..MO7)
set LM_CASC_L 2.0 ;# their cascodes W1 L2
set LM_U_RC {16 20} ;# unit array: rows, slots a row (640 fingers: 639 units and one dummy)
set LM_C_RC {8 40} ;# cascode array
set LM_CF_W 26.0 ;# CF (ISUM to VSS) as 4 MIMs of this side in a row (52 um square in the schematic;
                  ;# a metal5 plate wider than 30 um both ways needs slits, Slt.c.M5)
set LM_CVL_W 16.0 ;# CVL MIM side (VCL to VDD)
set LM_CPB_W 26.0 ;# CPB (PGL to VDD) as 3 x 3 MIMs of this side, right of the drivers' rows
set LM_CPB_XY {160.0 100.0} ;# its lower left corner: the rows below y 290 end left of x 143
set LM_CBL_W 26.0 ;# CBL as 2 MIMs of this side (VBL to VDD)
set LM_C_GUARD 1 ;# guard tracks on VCL between the unit-to-cascode tracks of the cascode array
set LM_U_GUARD 1 ;# and of the unit array


# a unique generated-cell name
proc SM_nm {p} {return ${p}[incr ::SM_count]}
set SM_count 0

# ---- common-centroid map: R x C slots; pairs {{group npairs} ...} fill all pairs but the
# centre one; returns an array list (r,c) -> group, or centre_a / centre_b for the centre pair
proc SM_ccmap {R C pairs} {
    set n [expr {$R * $C / 2 - 1}]
    set seq {}
    foreach pd $pairs {
        lassign $pd grp np
        for {set k 0} {$k < $np} {incr k} {lappend seq [list [expr {($k + 0.5) * $n / double($np)}] $grp]}
    }
    if {[llength $seq] != $n} {error "centroid map: $n pairs to fill, [llength $seq] given"}
    set seq [lsort -real -stride 2 -index 0 [join $seq]]
    set ra [expr {$R / 2 - 1}]; set ca [expr {$C / 2 - 1}]
    set i 0
    for {set r 0} {$r < $R / 2} {incr r} {
        for {set c 0} {$c < $C} {incr c} {
            set rm [expr {$R - 1 - $r}]; set cm [expr {$C - 1 - $c}]
            if {$r == $ra && $c == $ca} {set m($r,$c) centre_a; set m($rm,$cm) centre_b; continue}
            set g [lindex $seq [expr {2 * $i + 1}]]; incr i
            set m($r,$c) $g; set m($rm,$cm) $g
        }
    }
    return [array get m]
}

# ---- one common-centroid array of unit fingers (W1, length L), rows from y up; nets: array
# group -> {drain gate source}; centre: {group1 group0}, the two smallest bits: the centre pair
# is [group1 group0] and, mirrored, [dummy group1], single fingers. A dummy finger at both ends
# of every row, a dummy row below and above. Returns the top.
# xnets: the unit-to-cascode nodes; line: the cascode gate line they follow. In each row the
# tracks are VDD, then each unit-to-cascode track with a guard track on the line above it (the
# longest track lowest, so that each guard covers the track over it), then the others (the
# array's output node, the diode's drain) each with a guard on the line above it. The node of a
# bit that is on follows the line; one that is off sits at VDD: beside each other they coupled
# the line's ripple into the output (0.6-1.2 pF between bits of the level mirror), beside VDD
# guards they did so more, beside the line they do not (the off bit's side only loads the line,
# as a bypass to VDD would). 1 MHz ripple at tt, extracted: 6.41 %/V with the tracks side by side,
# 3.29 with the guards and the lines' tracks away from VSS and logic. The guards put about 20 pF on
# VCL (3.6 pF on VCP), which its ISUM/16 sink slews at 0.03 V/us: MCLP pulls it down at power-up.
proc SM_array {pfx x0 y R C L pairs netsl centre xnets line {flags 0} {gap 1.0}} {
    array set nets $netsl
    array set m [SM_ccmap $R $C $pairs]
    lassign $centre g1 g0
    set dmy {VDD VDD VDD}
    set rows {}
    lappend rows [lrepeat $C dummy]
    for {set r 0} {$r < $R} {incr r} {
        set row {}
        for {set c 0} {$c < $C} {incr c} {lappend row $m($r,$c)}
        lappend rows $row
    }
    lappend rows [lrepeat $C dummy]
    foreach row $rows {
        set pcs [list [concat [SM_nm $pfx] 1 $L 1 $dmy]]
        foreach g $row {
            switch $g {
                dummy {lappend pcs [concat [SM_nm $pfx] 1 $L 2 $dmy]}
                centre_a {lappend pcs [concat [SM_nm $pfx] 1 $L 1 $nets($g1)] [concat [SM_nm $pfx] 1 $L 1 $nets($g0)]}
                centre_b {lappend pcs [concat [SM_nm $pfx] 1 $L 1 $dmy] [concat [SM_nm $pfx] 1 $L 1 $nets($g1)]}
                default {lappend pcs [concat [SM_nm $pfx] 1 $L 2 $nets($g)]}
            }
        }
        lappend pcs [concat [SM_nm $pfx] 1 $L 1 $dmy]
        set y [mosrow pmos $x0 $y $pcs VDD $gap 1.0 [SM_order $pcs $xnets $line] * 1]
        if {$flags} {foreach pc $pcs {SM_flags [lindex $pc 0] $L [lindex $pc 3]}}
    }
    return $y
}

# Metal1 flags on a piece's source/drain risers under its gates' lower ends, each half a gate
# wide to either side of its riser, 0.2 um apart: the gate line's fringe from the poly ends,
# which the extraction gives to the substrate whatever well lies under it (a W1 L8 gate 0.08 fF,
# so PGL about 50 fF over the level mirror's 640 units: 2 %/V of 1 MHz ripple at tt), then ends
# on the unit's own drain and VDD (a test row of 20 fingers: 1.57 -> 0.88 fF; PGL 52 -> 30 fF,
# 1 MHz ripple at tt 3.29 -> 2.44 %/V)
proc SM_flags {name L nf} {
    global DX0
    select cell $name
    lassign [box values] bx1 by1
    select clear
    set sp [expr {$L + 0.38}]
    set xs0 [expr {$bx1 + $DX0(pmos) + 0.15}]
    for {set k 0} {$k <= $nf} {incr k} {
        set xs [expr {$xs0 + $k * $sp}]
        set xa [expr {$k == 0 ? $xs - 0.13 : $xs - $sp / 2 + 0.1}]
        set xb [expr {$k == $nf ? $xs + 0.13 : $xs + $sp / 2 - 0.1}]
        rect metal1 $xa $by1 $xb [expr {$by1 + 0.45}]
    }
}

# the track order of an array row (see SM_array): VDD, a guard, the unit-to-cascode tracks by
# their right end, longest first, each with a guard on the line over it, then the other
# source/drain nets, each with a guard over it
proc SM_order {pcs xnets line} {
    if {$line eq ""} {
        set order {VDD}
        foreach pc $pcs {foreach n [list [lindex $pc 4] [lindex $pc 6]] {if {$n ni $order} {lappend order $n}}}
        return $order
    }
    set last {}
    set i 0
    foreach pc $pcs {
        foreach n [list [lindex $pc 4] [lindex $pc 6]] {dict set last $n $i}
        incr i
    }
    set xs {}; set others {}
    dict for {n i} $last {
        if {$n eq "VDD"} continue
        if {$n in $xnets} {lappend xs [list $n $i]} else {lappend others [list $n $i]}
    }
    set order [list VDD $line+g0]
    set k 1
    foreach e [concat [lsort -integer -decreasing -index 1 $xs] [lsort -integer -decreasing -index 1 $others]] {
        lappend order [lindex $e 0] $line+g$k
        incr k
    }
    return $order
}

# the track order of a bit drivers' PMOS row: the pins' logic nodes lowest, then VDD, the
# cascode gates and the line with a VDD guard over it. In piece order the line lay between a
# cascode gate and the next bit's pass gate (SLOPE1_B, SLOPE3_B: 9 fF each to VCP, LEVEL3_B
# 10 fF to VCL, held from VSS while the bit is on: 55-62 nA of 1 MHz ripple at tt)
proc SM_drvorder {pin bits line} {
    set order {}
    foreach k $bits {lappend order ${pin}${k}_B ${pin}${k}_U ${pin}${k}_T}
    lappend order VDD
    foreach k $bits {lappend order CG$k}
    return [concat $order $line VDD+t]
}

# the right edge of what is drawn so far in the edit cell
proc SM_right {} {
    select top cell
    set b [box values]
    select clear
    return [lindex $b 2]
}

# ---- durac_slope_mirror ----
# Bottom to top: the bias NMOS row (VBC's sink) with the CBC MIM to its right, the bias PMOS row
# (the common gate MCG on ISUM, the VBC stack), the bit drivers (NMOS row, PMOS row), the cascode
# array, the unit array.
proc durac_slope_mirror {} {
    global SM_UNIT_L SM_CASC_L SM_U_RC SM_C_RC SM_CBC_W
    cellname create durac_slope_mirror; load durac_slope_mirror
    set ports {VDD VSS PGP PGC VCP SLOPE0 SLOPE1 SLOPE2 SLOPE3 SLOPE4 SLOPE5 SLOPE6 ISUM}
    # buses: ISUM, the nets held from VSS and the pins' logic at the left, then VDD and the lines
    # that follow it over the buses' VDD well (the cascode gates CGk follow VCP), nearest the rows:
    # the many long tracks of the lines then cross no bus held from VSS, and the rows' wells,
    # which reach left to the buses' well, lie under no bus held from VSS
    set wl {VDD VCP PGC PGP VBC NBM AS NP}
    for {set k 0} {$k < 7} {incr k} {lappend wl NC$k}
    for {set k 0} {$k < 7} {incr k} {lappend wl CG$k}
    set nl {VSS ISUM NB1}
    for {set k 0} {$k < 7} {incr k} {lappend nl SLOPE$k SLOPE${k}_B SLOPE${k}_U SLOPE${k}_T}
    set x0 [expr {[buses [concat $nl $wl] 0.5 VDD CG6] + 3.0}]
    # bias NMOS: the VBC sink's drain (follows VDD) lowest over a VDD well strip, a VDD guard and
    # a VSS guard (VBC beside the VSS guard alone: 10 fF), then NB1 (an NMOS diode, held from VSS)
    set y 2.0
    set y [mosrow nmos $x0 $y {{smbn1 1 4 1 NB1 NB1 VSS} {smbn2 1 4 1 VBC NB1 VSS}} VSS 2.0 2.0 \
        {VDD+a VBC VDD+g VSS+g NB1 VSS} VDD+g]
    # bias PMOS: ISUM (the common gate's source stripe, the inner one: the least junction) and
    # NB1 lowest over the substrate between VSS guards, then the lines over the well
    set pcs {{smbu 1 4 4 NB1 PGP VDD} {smbd1 1 4 1 NBM NBM VDD} {smbd2 0.4 4 1 VBC VBC NBM} {smcg 2 1 2 AS VBC ISUM}}
    set y [mosrow pmos $x0 $y $pcs VDD 1.0 2.0 {VSS+a ISUM VSS+b NB1 VSS+c VDD+d AS VBC NBM VDD} VDD+d 1]
    # CBC (top VDD, bottom VBC, over a VDD well) right of both bias rows, its VDD tie stack clear
    # of their tracks
    set xc [expr {[SM_right] + 12.0}]
    lassign [mim smcbc $SM_CBC_W 1 1 $xc 0.0 VDD VBC 3.0 1] xcr ycr
    set y [expr {max($y, $ycr + 3.0)}]
    # bit drivers: per bit the pass-side and pull-up-side inverters and the second inverter (NMOS
    # row), the NMOS floor (a row of floors), the pass and the pull-up (PMOS rows)
    set npcs {}; set ppcs {}; set fpcs {}; set ord {}
    for {set k 0} {$k < 7} {incr k} {
        set s SLOPE$k
        lappend npcs [list smin$k 1 0.5 1 ${s}_B $s VSS] [list smun$k 1 0.5 1 ${s}_U $s VSS] \
            [list smtn$k 1 0.5 1 ${s}_T ${s}_U VSS]
        lappend fpcs [list smfc$k 1 2 1 VDD VCP CG$k]
        lappend ppcs [list smip$k 10 0.5 1 ${s}_B $s VDD] [list smup$k 1 0.5 1 ${s}_U $s VDD] \
            [list smtp$k 3 0.5 1 ${s}_T ${s}_U VDD] [list smpc$k 1 1 1 CG$k ${s}_B VCP] [list smuc$k 1 2 1 CG$k ${s}_T VDD]
        lappend ord CG$k
    }
    set y [mosrow nmos $x0 [expr {$y + 2.0}] $npcs VSS 1.0 2.0]
    # the floors in a row of their own: the cascode gates CGk and VDD over a VDD well strip, the
    # gate line VCP between VDD guard tracks (beside logic tracks it kept 11 fF to VSS)
    set y [mosrow nmos $x0 [expr {$y + 2.0}] $fpcs VSS 1.0 2.0 [concat $ord VDD] VDD 1]
    # the PMOS two bits a row: the W10 inverter's far edge within 20 um of the row's well tie
    # over its gate tracks (LU.a)
    for {set k 0} {$k < 7} {incr k 2} {
        set bits [expr {$k < 6 ? [list $k [expr {$k + 1}]] : [list $k]}]
        set y [mosrow pmos $x0 $y [lrange $ppcs [expr {5 * $k}] [expr {5 * $k + 9}]] VDD 1.0 1.0 \
            [SM_drvorder SLOPE $bits VCP] * 1]
    }
    # cascode array (AS, the unit nodes, the cascode gates), then the unit array; groups: the
    # PTAT copy P (64 units) among the CTAT bits 6..2; bits 1 and 0 in the centre pair
    set pairs {{P 16} {6 16} {5 8} {4 4} {3 2} {2 1}}
    set cn [list P {AS VCP NP}]
    set un [list P {NP PGP VDD}]
    for {set k 0} {$k < 7} {incr k} {lappend cn $k [list AS CG$k NC$k]; lappend un $k [list NC$k PGC VDD]}
    set xn {NP}
    for {set k 0} {$k < 7} {incr k} {lappend xn NC$k}
    lassign $SM_C_RC r c
    set y [SM_array smc $x0 $y $r $c $SM_CASC_L $pairs $cn {1 0} $xn [expr {$::SM_C_GUARD ? "VCP" : ""}]]
    lassign $SM_U_RC r c
    set y [SM_array smu $x0 $y $r $c $SM_UNIT_L $pairs $un {1 0} $xn [expr {$::SM_U_GUARD ? "VCP" : ""}] 1]
    drawbuses $ports
}

# ---- durac_level_mirror ----
# Bottom to top: the input pair (MN1, MN3 interleaved A B B A over two rows), the cascodes and
# VSS-side diodes, the sinks of the VDD-side lines; the bit drivers' and the test decode's NMOS
# rows (MIOFF with them), the MIMs (CF, CVL, CBL) to the right of the NMOS rows; the common gates
# MSI and MST, the decode's and the drivers' PMOS rows, the bias PMOS, the cascode array, the
# unit array.
proc durac_level_mirror {} {
    global LM_UNIT_L LM_CASC_L LM_U_RC LM_C_RC LM_CF_W LM_CVL_W LM_CBL_W LM_CPB_W LM_CPB_XY
    cellname create durac_level_mirror; load durac_level_mirror
    set ports {VDD VSS ISUM LEVEL0 LEVEL1 LEVEL2 LEVEL3 LEVEL4 LEVEL5 LEVEL6 LEVEL7 TEST_EN TEST_SEL1 IOUT ITEST}
    set wl {VDD VCL VBL PGL AR NB NCT XL NF GI GT}
    for {set k 0} {$k < 8} {incr k} {lappend wl NO$k}
    for {set k 0} {$k < 8} {incr k} {lappend wl CG$k}
    set nl {VSS IOUT ISUM VB VB2 NV2 NX NX2 NY NY2 NW ITEST}
    for {set k 0} {$k < 8} {incr k} {lappend nl LEVEL$k LEVEL${k}_B LEVEL${k}_U LEVEL${k}_T}
    lappend nl TEST_EN TEST_SEL1 TEST_EN_B TEST_EN_T TEST_SEL1_B TEST_SEL1_T SEL_B NSL SEL ET_B ET EI EI_B
    set x0 [expr {[buses [concat $nl $wl] 0.5 VDD CG7] + 3.0}]
    set y 0.0
    # input diode MN1 and copy MN3 (W24 L10 ng4 each half, fingers W6): A B B A, then B A A B
    set y [mosrow nmos $x0 $y {{lmn1a0 6 10 2 NX ISUM NX2} {lmn3a0 6 10 2 NY ISUM NY2} {lmn3a1 6 10 2 NY ISUM NY2} {lmn1a1 6 10 2 NX ISUM NX2}} \
        VSS 2.0 1.0 {VSS+a NX VSS+b NY VSS+c NX2 NY2}]
    set y [mosrow nmos $x0 $y {{lmn3b0 6 10 2 NY2 ISUM VSS} {lmn1b0 6 10 2 NX2 ISUM VSS} {lmn1b1 6 10 2 NX2 ISUM VSS} {lmn3b1 6 10 2 NY2 ISUM VSS}} \
        VSS 2.0 1.0]
    # cascodes and the VSS-side diodes: every net here is held from VSS
    set y [mosrow nmos $x0 $y {{lmn2 4 2 1 ISUM VB NX} {lmn4 4 2 1 NW VB NY} {lmnb 0.4 10 1 VB VB VSS} {lmnv2a 0.5 10 1 VB2 VB2 NV2} {lmnv2b 0.5 10 1 NV2 NV2 VSS}} \
        VSS 2.0 2.0 {VSS+a ISUM VSS+b NX NY NW VB VB2 NV2 VSS}]
    # the sinks of PGL (the second copy cascode), VCL, NB and VBL: those drains follow VDD, lowest
    # over a VDD well strip, then a VSS guard, then NW (held from VSS)
    set y [mosrow nmos $x0 [expr {$y + 2.0}] {{lmn5 2 2 1 PGL VB2 NW} {lmnk 0.75 10 1 VCL ISUM VSS} {lmbn 0.4 10 1 NB ISUM VSS} {lmbs 0.4 10 1 VBL ISUM VSS}} \
        VSS 2.0 2.0 {VDD+a PGL VCL NB VBL VDD+g VSS+g NW VSS} VDD+g]
    # bit drivers' inverters, four bits a row
    foreach bits {{0 1 2 3} {4 5 6 7}} {
        set pcs {}; set ord {}
        foreach k $bits {
            set s LEVEL$k
            lappend pcs [list lmin$k 1 0.5 1 ${s}_B $s VSS] [list lmun$k 1 0.5 1 ${s}_U $s VSS] \
                [list lmtn$k 1 0.5 1 ${s}_T ${s}_U VSS]
        }
        set y [mosrow nmos $x0 [expr {$y + 2.0}] $pcs VSS 1.0 2.0]
    }
    # the floors of the cascode gates and of GI, GT in a row of their own: CGk, GI, GT and VDD over
    # a VDD well strip, the gate lines VCL and VBL between VDD guard tracks (among the drivers'
    # logic tracks they kept 33 and 38 fF to VSS: 28 and 48 mV/V of 1 MHz ripple at tt)
    set pcs {}; set ord {}
    for {set k 0} {$k < 8} {incr k} {lappend pcs [list lmfc$k 1 2 1 VDD VCL CG$k]; lappend ord CG$k}
    lappend pcs {lmfgi 1 2 1 VDD VBL GI} {lmfgt 1 2 1 VDD VBL GT}
    set y [mosrow nmos $x0 [expr {$y + 2.0}] $pcs VSS 1.0 2.0 [concat $ord GI GT VDD] VDD 1]
    # test decode NMOS with MIOFF: GI, GT and VBL (follow VDD) lowest over a VDD well strip, then
    # IOUT between VSS guards
    set pcs {{lmten 1 0.5 1 TEST_EN_B TEST_EN VSS} {lmttn 1 0.5 1 TEST_EN_T TEST_EN_B VSS}
        {lmtsn 1 0.5 1 TEST_SEL1_B TEST_SEL1 VSS} {lmtst 1 0.5 1 TEST_SEL1_T TEST_SEL1_B VSS}
        {lmslna 1 0.5 1 SEL_B TEST_EN_T NSL} {lmslnb 1 0.5 1 NSL TEST_SEL1_T VSS} {lmslin 1 0.5 1 SEL SEL_B VSS}
        {lmietb 1 0.5 1 ET_B SEL VSS} {lmiet 1 0.5 1 ET ET_B VSS} {lmiei 1 0.5 1 EI SEL VSS} {lmieib 1 0.5 1 EI_B EI VSS}
        {lmngi 1 0.5 1 GI EI VBL} {lmngt 1 0.5 1 GT ET VBL} {lmioff 0.5 1 1 IOUT ET VSS}}
    set y [mosrow nmos $x0 [expr {$y + 2.0}] $pcs VSS 1.0 2.0 {VDD+a VBL GI GT VDD VSS+g IOUT VSS+h} VDD]
    # the MIMs right of the NMOS rows: CF (top ISUM, bottom VSS: over the substrate), CVL and CBL
    # (top VDD, bottom the line, over a VDD well)
    set xc [expr {[SM_right] + 8.0}]
    lassign [mim lmcf $LM_CF_W 4 1 $xc 0.0 ISUM VSS 3.0 0] x1 yc
    lassign [mim lmcvl $LM_CVL_W 1 1 [expr {$xc + 4.0}] [expr {$yc + 8.0}] VDD VCL 3.0 1] x1 yc
    lassign [mim lmcbl $LM_CBL_W 2 1 [expr {$xc + 4.0}] [expr {$yc + 8.0}] VDD VBL 3.0 1] x1 yc
    set y [expr {max($y, $yc + 3.0)}]
    # the PGL bypass CPB in the free space right of the drivers' and decode's rows, above CBL:
    # PGL the top plate, inside VDD rings on metal5 and TopMetal1, its metal5 lead between VDD
    # lines (the guard, as the Miller caps'), so the VDD bottom plate lies between PGL and the
    # substrate; as the bottom plate over a well PGL took 11 fF more to VSS from the plate's edge
    # fringe (Magic takes it out to 8 um, well or no well under it), now 2 fF
    lassign $LM_CPB_XY xp yp
    mim lmcpb $LM_CPB_W 3 3 $xp $yp PGL VDD 3.0 0 1
    # the common gates: IOUT and ITEST (the inner stripes) lowest over the substrate between VSS
    # guards, then AR over the well; their gates GI, GT between VDD guards
    set y [mosrow pmos $x0 $y {{lmsi 2 0.5 2 AR GI IOUT} {lmst 2 0.5 2 AR GT ITEST}} VDD 1.0 2.0 \
        {VSS+a IOUT VSS+b ITEST VSS+c VDD+d AR VDD+e} VDD+d 1]
    # test decode PMOS, two rows (LU.a)
    set pcs {{lmtep 3 0.5 1 TEST_EN_B TEST_EN VDD} {lmttp 3 0.5 1 TEST_EN_T TEST_EN_B VDD}
        {lmtsp 3 0.5 1 TEST_SEL1_B TEST_SEL1 VDD} {lmtstp 3 0.5 1 TEST_SEL1_T TEST_SEL1_B VDD}
        {lmslpa 1 0.5 1 SEL_B TEST_EN_T VDD} {lmslpb 1 0.5 1 SEL_B TEST_SEL1_T VDD} {lmslip 1 0.5 1 SEL SEL_B VDD}}
    set y [mosrow pmos $x0 $y $pcs VDD 1.0 1.0 {} * 1]
    set pcs {{lmietbp 10 0.5 1 ET_B SEL VDD} {lmietp 1 0.5 1 ET ET_B VDD} {lmieip 1 0.5 1 EI SEL VDD} {lmieibp 1 0.5 1 EI_B EI VDD}
        {lmpgi 1 0.5 1 GI EI_B VBL} {lmugi 1 2 1 GI ET_B VDD} {lmpgt 1 0.5 1 GT ET_B VBL} {lmugt 1 2 1 GT EI_B VDD}}
    # the decode's logic lowest, then VDD, and the common gates' gates and their line with a VDD
    # guard (GI beside EI_B: 7 fF)
    set y [mosrow pmos $x0 $y $pcs VDD 1.0 1.0 {ET_B ET EI EI_B VDD GI VBL GT VDD+t} * 1]
    # bit drivers' PMOS, two bits a row (LU.a, as the slope mirror's)
    foreach bits {{0 1} {2 3} {4 5} {6 7}} {
        set pcs {}
        foreach k $bits {
            set s LEVEL$k
            lappend pcs [list lmip$k 10 0.5 1 ${s}_B $s VDD] [list lmup$k 1 0.5 1 ${s}_U $s VDD] \
                [list lmtp$k 3 0.5 1 ${s}_T ${s}_U VDD] [list lmpc$k 1 1 1 CG$k ${s}_B VCL] [list lmuc$k 1 2 1 CG$k ${s}_T VDD]
        }
        set y [mosrow pmos $x0 $y $pcs VDD 1.0 1.0 [SM_drvorder LEVEL $bits VCL] * 1]
    }
    # bias PMOS: VB and VB2 (held from VSS) lowest over the substrate between VSS guards, the rest
    # over the well
    set pcs {{lmpvb0 1 8 16 VB NB VDD} {lmbd1 1 8 8 NB NB VDD} {lmpvb1 1 8 16 VB NB VDD} {lmpv2 1 8 8 VB2 NB VDD}
        {lmct 1 8 2 NCT VCL VDD} {lmcb 1 2 16 VCL VCL NCT} {lmbd2 0.5 2 1 VBL VBL NB} {lmclp 1 2 1 PGL PGL VCL} {lmclb 1 2 1 PGL PGL VBL}}
    set y [mosrow pmos $x0 $y $pcs VDD 1.0 1.0 {VSS+a VB VSS+b VB2 VSS+c VDD+d NB NCT VCL PGL VDD+e VBL VDD} VDD+d 1]
    # cascode array (AR and PGL drains, the unit nodes, VCL and the cascode gates), then the unit
    # array; groups: the diode line D (256 units), the fixed half F (128) among bits 7..2; bits
    # 1 and 0 in the centre pair
    set pairs {{D 64} {F 32} {7 32} {6 16} {5 8} {4 4} {3 2} {2 1}}
    set cn [list D {PGL VCL XL} F {AR VCL NF}]
    set un [list D {XL PGL VDD} F {NF PGL VDD}]
    for {set k 0} {$k < 8} {incr k} {lappend cn $k [list AR CG$k NO$k]; lappend un $k [list NO$k PGL VDD]}
    set xn {XL NF}
    for {set k 0} {$k < 8} {incr k} {lappend xn NO$k}
    lassign $LM_C_RC r c
    set y [SM_array lmc $x0 $y $r $c $LM_CASC_L $pairs $cn {1 0} $xn [expr {$::LM_C_GUARD ? "VCL" : ""}]]
    lassign $LM_U_RC r c
    set y [SM_array lmu $x0 $y $r $c $LM_UNIT_L $pairs $un {1 0} $xn [expr {$::LM_U_GUARD ? "VCL" : ""}] 1]
    drawbuses $ports
}

gds readonly true
foreach cell {durac_cascode_bias durac_test_sense durac_startup durac_slope_mirror durac_level_mirror} {
    $cell
    select top cell
    gds write $OUT/$cell.gds
    extblock $OUT/$cell.gds
}
quit -noprompt
