# Durac drawn leaves beside the generator: durac_cascode_bias, durac_test_sense and durac_startup
# on IHP SG13G2, placed by hand with the primitives of layout/draw.tcl (one row of unit pieces,
# metal2 tracks a net, metal4 buses at the left edge with the ports labelled on them).
# Run from the project's root (writes build/layout/CELL.gds):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/mirrors_small.tcl
# To be merged into layout/durac_mirrors.tcl: procs named after their cells, globals prefixed
# SB_ (cascode bias), TS_ (test sense), ST_ (start-up), generated pieces prefixed sb_, ts_, st_.
# Shields (design review R35; docs/failures.md items 36, 39, 40): the lines that follow VDD (PGP,
# PGC, VCP and the VDD-referred nodes VM, CGP, CGC, the start-up's UP, UC, G2) lie over VDD wells
# with VDD guard tracks beside them; the nodes held from VSS (VBN, VBR and the filter, the sinks'
# gates NG, NPD, the sense nodes' sinks) and ITEST lie over the substrate with VSS beside them.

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

if {![info exists ::MIRRORS_SMALL_NO_RUN]} {
    foreach cell {durac_cascode_bias durac_test_sense durac_startup} {
        $cell
        select top cell
        gds write $OUT/$cell.gds
        extblock $OUT/$cell.gds
    }
    quit -noprompt
}
