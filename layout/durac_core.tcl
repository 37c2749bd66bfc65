# Durac drawn core: durac_cores, durac_ota and durac_miller on IHP SG13G2, placed by hand.
# Run from the project's root (writes build/layout/CELL.gds):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/durac_core.tcl
# Devices come from the kit's Magic generators (MOS, rppd, cap_cmim) and the kit's npn13G2 cell
# (sg13g2_pr.gds, read-only: Magic's own npn gives GDS the deck refuses). Magic writes rppd
# without EXTBlock (111/0): proc extblock adds it to each GDS after it is written.
# Wiring plan, the same in every cell: metal1 device stripes run down to metal2 tracks under
# each row (one track a net, a via1 where a stripe meets its net); gates rise to metal2 tracks
# above the row; nets that leave a row climb to vertical metal4 buses at the cell's left edge,
# where the ports are labelled. Metal5/TopMetal1 belong to the MIM caps. The lines that must
# follow VDD at 1 MHz (the first-stage node CMP, the loads' DA, the bias VBP, the outputs and the
# Miller plates) lie over VDD wells with VDD metal beside them, apart from the nets that follow
# VSS or the inputs (docs/failures.md, item 36).

# ---- sizes: one place to follow the leaf netlists (build/xschem/CELL.spice) ----
# unit fingers: width, length, and how a branch of 64 is cut into pieces for the centroid rows
set CORE_W 1.0 ;# core and cascode finger W (unit cell, R5)
set CORE_L 4.0 ;# core mirror L (M1..M4)
set CASC_L 1.0 ;# cascode L (M1C..M4C)
set CORE_NF 64 ;# fingers a branch
set CORE_ROWS 8 ;# core rows, each A B C D D C B A: 64 / (2 x 8) = 4 fingers a piece
set CASC_ROWS 4 ;# cascode rows, 64 / (2 x 4) = 8 fingers a piece
set RSEG_W 1.0 ;# rppd unit segment W (R_PTAT, R_CTAT, nulling resistors)
set RSEG_L 17.0 ;# rppd unit segment L
set N_RPTAT 3 ;# R_PTAT segments
set N_RCTAT 26 ;# R_CTAT segments
set CBYP_W 26.0 ;# bypass MIM, each of XCBP and XCBC is 2 of these (m=2)
set CBYP_M 2
# durac_ota, row by row; a piece: name finger-W L fingers drain gate source. A device cut into
# pieces (MN7 into 22 + 21 + 21 fingers, M1A/M1B into 2 x 1 finger) is one device again after the
# parallel merge. PMOS rows P0 and P1 sit in the VDD well, P2 (the input pair, A B B A) in the
# TAIL well, P3 (the bias copy of the other line and the start branch, R28) in the VDD well from
# its VDD-referred tracks up.
# P0 holds the two sources whose drains do not follow VDD (TAIL, VCN); P1 only nets that follow
# VDD, the loads beside M6 so that CMP and DA stay short; P3 the copy (MBX, its cascode MBXC),
# the live sense MCX and the start mirror (MS2, MS3) with its switch MSW into NB.
set OTA_P0 {
    {mt    1 10 4 TAIL VBP VDD}
    {mpc   1 10 4 VCN VBP VDD}
}
set OTA_P1 {
    {m6    10 0.5 40 OUT CMP VDD}
    {mp5a  1 10 1 CMP DA VDD}
    {mp5b  1 10 1 DA DA VDD}
    {mpb   1 10 2 VBP VBP VDD}
}
set OTA_P2 {
    {m1a0 10 5 1 FA INP TAIL}
    {m1b0 10 5 1 FB INN TAIL}
    {m1b1 10 5 1 FB INN TAIL}
    {m1a1 10 5 1 FA INP TAIL}
}
set OTA_P3 {
    {mbx   1 4 3 NCP PGX VDD}
    {mbxc  1 1 3 NB VCP NCP}
    {mcx   1 4 4 X PGX VDD}
    {ms2   1 4 1 SD SD VDD}
    {ms3   1 4 8 S3 SD VDD}
    {msw   1 1 1 NB X S3}
}
set OTA_N {
    {{mn7a 1 10 22 N7 NB VSS}}
    {{mn7b 1 10 21 N7 NB VSS}}
    {{mn7c 1 10 21 N7 NB VSS}}
    {{mbd0 1 10 4 NB NB mbd_1} {mbd1 1 10 4 mbd_1 NB mbd_2} {mbd2 1 10 4 mbd_2 NB mbd_3} {mbd3 1 10 4 mbd_3 NB VSS} {mcn0 1 10 1 X VBN mcn_1} {mcn1 1 10 1 mcn_1 VBN mcn_2} {mcn2 1 10 1 mcn_2 VBN mcn_3} {mcn3 1 10 1 mcn_3 VBN VSS}}
    {{mnp0 1 10 2 VBP NB mnp_1} {mnp1 1 10 2 mnp_1 NB mnp_2} {mnp2 1 10 2 mnp_2 NB mnp_3} {mnp3 1 10 2 mnp_3 NB VSS} {mnx 1 10 8 XC XC VSS} {ms10 1 10 1 SD VBN ms1_1} {ms11 1 10 1 ms1_1 VBN ms1_2} {ms12 1 10 1 ms1_2 VBN ms1_3} {ms13 1 10 1 ms1_3 VBN VSS}}
    {{mn3a0 1 10 5 FA NB mn3a_1} {mn3b0 1 10 5 FB NB mn3b_1} {mn3a1 1 10 5 mn3a_1 NB mn3a_2} {mn3b1 1 10 5 mn3b_1 NB mn3b_2}}
    {{mn3b2 1 10 5 mn3b_2 NB mn3b_3} {mn3a2 1 10 5 mn3a_2 NB mn3a_3} {mn3b3 1 10 5 mn3b_3 NB VSS} {mn3a3 1 10 5 mn3a_3 NB VSS}}
    {{mn4a 4 1 1 CMP VCN FA} {mn4b 4 1 1 DA VCN FB} {mnc 4 1 1 VCN VCN XC} {mn7cas 2 1 1 OUT VCN N7}}
}
set OTA_CN_W 18.0 ;# XCN MIM side
set N_RZ 5 ;# nulling resistor segments per loop (durac_miller)
set CCP_W 30.0 ;# PTAT Miller cap side: one MIM
set CCC_W 77.6 ;# CTAT Miller cap side (9.0 pF): drawn as N x N equal MIMs of the same area,
set CCC_N [expr {int(ceil($CCC_W / 30.0))}] ;# N the fewest that keep a MIM within the generator's 30 um
set MILLER_WELL 1.0 ;# the Miller cell's VDD well beyond its drawing

source layout/draw.tcl

# ---- durac_cores ----
# Bottom to top: the npn13G2 array (Q1 in the middle of 3 x 3, Q3 beside it, a ring of dummies),
# a substrate tie, R_PTAT and R_CTAT interdigitated (the bypass MIMs to their right), the cascode
# rows, the core rows.
proc durac_cores {} {
    global CORE_W CORE_L CASC_L CORE_NF CORE_ROWS CASC_ROWS RSEG_W RSEG_L N_RPTAT N_RCTAT CBYP_W CBYP_M
    cellname create durac_cores; load durac_cores
    set ports {VDD VSS VCP PGP PGC VA VB VD VR}
    # buses: VDD and the lines that follow it, over the buses' VDD well, then the nets of the
    # npn side
    set x0 [expr {[buses {VDD VCP N1 N2 N3 N4 PGC PGP VSS VQ2 VA VB VD VR} 0.5 VDD PGP] + 3.0}]
    # npn array: Q1 (VA) in the centre, the eight Q2 units (VQ2) round it, Q3 (VD) two columns off
    set grid {
        {- -   -   -   - -  -}
        {- VQ2 VQ2 VQ2 - -  -}
        {- VQ2 VA  VQ2 - VD -}
        {- VQ2 VQ2 VQ2 - -  -}
        {- -   -   -   - -  -}
    }
    ptapstrip $x0 [expr {$x0 + 7 * 6.7}] 0
    lassign [npnarray $x0 2.0 $grid {VQ2 VA VD}] x y
    ptapstrip $x0 $x [expr {$y + 0.5}]
    # resistors: one dummy, then R_PTAT's segments spread evenly among R_CTAT's, one dummy
    set nt [expr {$N_RPTAT + $N_RCTAT}]
    set pp {}; set pc {}
    for {set k 0} {$k < $N_RPTAT} {incr k} {lappend pp [expr {1 + int(($k + 0.5) * $nt / $N_RPTAT)}]}
    for {set k 1} {$k <= $nt} {incr k} {if {$k ni $pp} {lappend pc $k}}
    set conns [concat [chain $pc 0 VR 2 VSS 3] [chain $pp 1 VB 4 VQ2 2] \
        [list [list top 3 VSS [list 0 [expr {$nt + 1}]]] [list bottom 3 VSS [list 0 [expr {$nt + 1}]]]]]
    lassign [resrow [expr {$x0 + 1.0}] [expr {$y + 6.0}] [expr {$nt + 2}] $RSEG_W $RSEG_L $conns] xr y
    set y [expr {$y + 5.0}]
    # bypass MIMs beside the npn array and the resistors: PGP-VDD and PGC-VDD, CBYP_M units each
    set xc [expr {max($x, $xr) + 8.0}]
    lassign [mim cbp $CBYP_W $CBYP_M 1 $xc 2.0 VDD PGP 3.0 1] x yc
    lassign [mim cbc $CBYP_W $CBYP_M 1 $xc [expr {$yc + 4.0}] VDD PGC 3.0 1] x yc
    set y [expr {max($y, $yc + 3.0)}]
    # cascode rows then core rows: four branches A..D (M1..M4), each row A B C D D C B A in
    # turn rotated, so every branch has the same centroid in x and y. A cascode row's tracks:
    # the drains (the OTA inputs, VR the highest impedance next to the guard, away from the well
    # of the row under it), a VSS guard, then the sources over the row's VDD well.
    set pat {{A B C D D C B A} {C D A B B A D C} {B A D C C D A B} {D C B A A B C D}}
    array set cas {A {VA VCP N1} B {VB VCP N2} C {VD VCP N3} D {VR VCP N4}}
    array set core {A {N1 PGP VDD} B {N2 PGP VDD} C {N3 PGP VDD} D {N4 PGC VDD}}
    if {$CORE_NF % (2 * $CASC_ROWS) || $CORE_NF % (2 * $CORE_ROWS)} {error "CORE_NF must split into two pieces a row"}
    set nf [expr {$CORE_NF / (2 * $CASC_ROWS)}]
    for {set r 0} {$r < $CASC_ROWS} {incr r} {
        set pcs {}
        foreach b [lindex $pat [expr {$r % 4}]] {lappend pcs [concat mc[incr ::nm] $CORE_W $CASC_L $nf $cas($b)]}
        set y [mosrow pmos $x0 $y $pcs VDD 1.0 2.0 {VA VB VD VR VSS N1 N2 N3 N4} N1]
    }
    set nf [expr {$CORE_NF / (2 * $CORE_ROWS)}]
    for {set r 0} {$r < $CORE_ROWS} {incr r} {
        set pcs {}
        foreach b [lindex $pat [expr {$r % 4}]] {lappend pcs [concat mm[incr ::nm] $CORE_W $CORE_L $nf $core($b)]}
        set y [mosrow pmos $x0 $y $pcs VDD 1.0 1.0 {} * 1]
    }
    drawbuses $ports
}

# ---- durac_ota ----
# PMOS rows (the second stage and the loads in the VDD well; the input pair A B B A in its own
# well on TAIL, the VCN MIM beside it), then NMOS rows (the 2nd-stage sink, bias stacks, fold
# sinks interleaved A B, cascodes).
proc durac_ota {} {
    global OTA_P0 OTA_P1 OTA_P2 OTA_P3 OTA_N OTA_CN_W
    cellname create durac_ota; load durac_ota
    set ports {VDD VSS INP INN OUT CMP VBN PGX VCP}
    # buses: VDD and the lines that follow it (the other loop's line PGX, VCP, the start mirror's
    # SD and the live sense X, then CMP between DA and OUT), over the buses' VDD well, then the
    # nets tied to VSS or the inputs (the bias diode NB among them)
    set x0 [expr {[buses {VDD PGX VCP SD X VBP DA CMP OUT VSS VBN NB INP INN TAIL FA FB VCN XC N7 mn3a_2 mn3b_2} 0.5 VDD OUT] + 3.0}]
    # NMOS rows; those that carry a line that follows VDD (the live sense X beside the bias diode,
    # VBP and the start mirror's SD in the second bias row, DA CMP OUT in the cascode row) have it
    # on the lowest tracks, over a VDD well strip; the bias diode NB above a VSS guard, away from X
    set y 0
    foreach row [lrange $OTA_N 0 2] {set y [mosrow nmos $x0 $y $row VSS 2.0 1.0]}
    set y [mosrow nmos $x0 [expr {$y + 2.0}] [lindex $OTA_N 3] VSS 2.0 1.0 {VDD+a X VDD+b VSS+c NB} VDD+b]
    set y [mosrow nmos $x0 [expr {$y + 2.0}] [lindex $OTA_N 4] VSS 2.0 1.0 {VDD+a VBP SD VDD+b} VDD+b]
    foreach row [lrange $OTA_N 5 end-1] {set y [mosrow nmos $x0 $y $row VSS 2.0 1.0]}
    set y [mosrow nmos $x0 [expr {$y + 2.0}] [lindex $OTA_N end] VSS 2.0 1.0 {VDD+a DA CMP OUT VSS+g} OUT]
    set y2 [mosrow pmos $x0 [expr {$y + 1.0}] $OTA_P2 TAIL]
    # the VCN MIM beside the input pair
    lassign [mim cn $OTA_CN_W 1 1 [expr {$x0 + 48.0}] [expr {$y + 2.0}] VCN VSS] xc yc
    # P0: TAIL lowest, away from VDD (a current into TAIL reaches CMP: TAIL is as sensitive to
    # VDD as the lines are to VSS), then VCN (bypassed to VSS: VDD beside it moved the lines at
    # 105 C), VSS guards between them and VDD; then P1 wholly over the VDD well (its tracks over
    # P0's well and tie), CMP between DA and a VDD guard, the gates between guards
    set y [mosrow pmos $x0 [expr {max($y2, $yc + 2.0) + 1.0}] $OTA_P0 VDD 1.0 1.0 {TAIL VSS+a VCN VSS+b VDD} VDD 1]
    set y [mosrow pmos $x0 $y $OTA_P1 VDD 1.0 2.0 {VDD OUT VBP DA CMP VDD+t} * 1]
    # P3: the VSS-referred drain NB lowest, between VSS guards, off the well; the well from the
    # VDD-referred tracks (NCP, S3, SD, X) up, the gate lines (PGX, VCP) between VDD guards
    mosrow pmos $x0 $y $OTA_P3 VDD 1.0 1.0 {VSS+g NB VSS+a NCP S3 SD X VDD} NCP 1
    drawbuses $ports
}

# ---- durac_miller ----
# The nulling resistors in one row over a VDD well (their body), dummies at the ends, Cc_P beside
# them; above, Cc_C as CCC_N x CCC_N equal MIMs of Cc_C's area.
proc durac_miller {} {
    global RSEG_W RSEG_L N_RZ CCP_W CCC_W CCC_N
    cellname create durac_miller; load durac_miller
    set ports {CMPP OUTP CMPC OUTC VDD}
    set x0 [expr {[buses {VDD CMPP OUTP CMPC OUTC ZP ZC} 0.5 VDD] + 2.0}]
    set zp {}; set zc {}
    for {set k 1} {$k <= $N_RZ} {incr k} {lappend zp $k; lappend zc [expr {$N_RZ + $k}]}
    set nt [expr {2 * $N_RZ + 2}]
    set conns [concat [chain $zp 0 ZP 2 OUTP 2] [chain $zc 0 ZC 3 OUTC 3] \
        [list [list top 4 VDD [list 0 [expr {$nt - 1}]]] [list bottom 4 VDD [list 0 [expr {$nt - 1}]]]]]
    set yr 6.0
    lassign [resrow [expr {$x0 + 1.0}] $yr $nt $RSEG_W $RSEG_L $conns] x y
    rect nwell [expr {$x0 - 0.5}] [expr {$yr - 1.0}] [expr {$x + 1.0}] [expr {$y + 2.5}]
    # the well's tie, above the resistors' pads
    set yt [expr {$y + 1.0}]
    rect nsd [expr {$x0 + 0.5}] $yt [expr {$x - 0.5}] [expr {$yt + 0.6}]
    rect nsc [expr {$x0 + 0.62}] [expr {$yt + 0.22}] [expr {$x - 0.62}] [expr {$yt + 0.38}]
    rect metal1 [expr {$x0 + 0.55}] [expr {$yt + 0.15}] [expr {$x - 0.55}] [expr {$yt + 0.45}]
    tobus VDD 1 [expr {$yt + 0.3}] [expr {$x0 + 0.6}]
    set wc [expr {$CCC_W / $CCC_N}]
    lassign [mim ccp $CCP_W 1 1 [expr {$x + 7.0}] $yr CMPP ZP 3.0 0 1] xc yc
    set y [expr {max($y + 2.5 + 3.0, $yc) + 8.0}]
    lassign [mim ccc $wc $CCC_N $CCC_N [expr {$x0 + 5.0}] $y CMPC ZC 3.0 0 1] x y
    drawbuses $ports
    # every net of this cell follows VDD: one VDD well under the whole cell (the buses' well,
    # the resistors' and the caps'), so that the caps' bottom plates, the resistors and the
    # buses see VDD under them, not the substrate
    select top cell
    lassign [box values] bx1 by1 bx2 by2
    select clear
    box values ${bx1}um ${by1}um ${bx2}um ${by2}um
    box grow c ${::MILLER_WELL}um
    paint nwell
}

gds readonly true
gds read $PDK/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
foreach cell {durac_cores durac_ota durac_miller} {
    $cell
    select top cell
    gds write $OUT/$cell.gds
    extblock $OUT/$cell.gds
}
quit -noprompt
