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
# pieces (MN7 into 3 x 20 + 4 fingers, M1A/M1B into 2 x 1 finger) is one device again after the
# parallel merge. PMOS rows P0 and P1 sit in the VDD well, P2 (the input pair, A B B A) in the
# TAIL well.
# P0 holds the two sources whose drains do not follow VDD (TAIL, VCN); P1 only nets that follow
# VDD, the loads beside M6 so that CMP and DA stay short.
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
set OTA_N {
    {{mn7a 1 10 20 N7 VBN VSS}}
    {{mn7b 1 10 20 N7 VBN VSS}}
    {{mn7c 1 10 20 N7 VBN VSS}}
    {{mnp0 1 10 2 VBP VBN mnp_1} {mnp1 1 10 2 mnp_1 VBN mnp_2} {mnp2 1 10 2 mnp_2 VBN mnp_3} {mnp3 1 10 2 mnp_3 VBN VSS} {mnx 1 10 8 XC XC VSS} {mn7d 1 10 4 N7 VBN VSS}}
    {{mn3a0 1 10 5 FA VBN mn3a_1} {mn3b0 1 10 5 FB VBN mn3b_1} {mn3a1 1 10 5 mn3a_1 VBN mn3a_2} {mn3b1 1 10 5 mn3b_1 VBN mn3b_2}}
    {{mn3b2 1 10 5 mn3b_2 VBN mn3b_3} {mn3a2 1 10 5 mn3a_2 VBN mn3a_3} {mn3b3 1 10 5 mn3b_3 VBN VSS} {mn3a3 1 10 5 mn3a_3 VBN VSS}}
    {{mn4a 4 1 1 CMP VCN FA} {mn4b 4 1 1 DA VCN FB} {mnc 4 1 1 VCN VCN XC} {mn7cas 2 1 1 OUT VCN N7}}
}
set OTA_CN_W 18.0 ;# XCN MIM side
set N_RZ 5 ;# nulling resistor segments per loop (durac_miller)
set CCP_W 30.0 ;# PTAT Miller cap side: one MIM
set CCC_W 95.0 ;# CTAT Miller cap side: drawn as N x N equal MIMs of the same area,
set CCC_N [expr {int(ceil($CCC_W / 30.0))}] ;# N the fewest that keep a MIM within the generator's 30 um
set MILLER_WELL 1.0 ;# the Miller cell's VDD well beyond its drawing

set PDK $::env(PDK_ROOT)
set OUT build/layout
file mkdir $OUT
drc off
random seed 1 ;# fixed names for the generated cells, so the GDS repeats
units microns
snap internal

# ---- drawing helpers (um, snapped to the 5 nm grid) ----
proc g {x} {return [format %.3f [expr {round($x * 200.0) / 200.0}]]}
proc rect {layer x1 y1 x2 y2} {
    box values [g [expr {min($x1,$x2)}]]um [g [expr {min($y1,$y2)}]]um [g [expr {max($x1,$x2)}]]um [g [expr {max($y1,$y2)}]]um
    paint $layer
}
# a square via of cut layer v between metals a and b, with pads on both
proc via {v a b x y {half 0.13} {pad 0.2} {pady ""}} {
    if {$pady eq ""} {set pady $pad}
    rect $a [expr {$x-$pad}] [expr {$y-$pady}] [expr {$x+$pad}] [expr {$y+$pady}]
    rect $b [expr {$x-$pad}] [expr {$y-$pady}] [expr {$x+$pad}] [expr {$y+$pady}]
    rect $v [expr {$x-$half}] [expr {$y-$half}] [expr {$x+$half}] [expr {$y+$half}]
}
set VIAS {{via1 metal1 metal2} {via2 metal2 metal3} {via3 metal3 metal4} {via4 metal4 metal5}}
# a stack of vias from metal$from up to metal$to at (x, y); pads long in x so that stacks
# 0.6 um apart on one bus keep their metal spacing
proc stack {from to x y} {
    for {set m $from} {$m < $to} {incr m} {
        lassign [lindex $::VIAS [expr {$m - 1}]] v a b
        via $v $a $b $x $y 0.13 0.3 0.15
    }
}

# ---- buses: each net that leaves a row has one vertical metal4 line at the left ----
# wellfrom, wellto: the buses from the one net to the other (or the last; VDD first among them:
# the lines that follow VDD) lie over one n-well on VDD (drawbuses draws it, tied at its foot),
# so that they see VDD under them, not the substrate; a VDD row well reaches left to it
# (::wellx2, its right edge). The other buses lie right of it, nearer the rows, so that their
# lines do not cross the well.
proc buses {nets x0 {wellfrom ""} {wellto ""}} {
    global busx busy
    array unset busx; array unset busy
    unset -nocomplain ::wellx1 ::wellx2
    set x $x0
    foreach n $nets {
        if {$n eq $wellfrom} {set ::wellx1 [expr {$x - 0.75}]}
        if {$n eq $wellto} {set ::wellx2 [expr {$x + 0.75}]}
        set busx($n) $x; set busy($n) {}; set x [expr {$x + 1.2}] ;# 0.5 wide, 1.2 pitch
    }
    if {$wellfrom ne "" && $wellto eq ""} {set ::wellx2 [expr {$x - 1.2 + 0.75}]}
    return $x
}
# a wire on metal$m at height y from x to the net's bus, with the stack down/up to metal4
proc tobus {net m y x {w 0.3}} {
    global busx busy
    set bx $busx($net)
    rect metal$m [expr {$bx - 0.18}] [expr {$y - $w/2}] $x [expr {$y + $w/2}]
    if {$m < 4} {stack $m 4 $bx $y} else {via via4 metal4 metal5 $bx $y}
    lappend busy($net) $y
}
# an n-well tie strip (n+ in the well, 0.6 high) from x1 to x2 at y, with its metal1
proc ntap {x1 y x2} {
    rect nsd $x1 $y $x2 [expr {$y + 0.6}]
    rect nsc [expr {$x1 + 0.12}] [expr {$y + 0.22}] [expr {$x2 - 0.12}] [expr {$y + 0.38}]
    rect metal1 [expr {$x1 + 0.05}] [expr {$y + 0.15}] [expr {$x2 - 0.05}] [expr {$y + 0.45}]
}
# A VDD well strip under an NMOS row's lowest tracks (those of the lines that follow VDD), tied
# by an n+ strip under them; the strip keeps 1.3 um from the tie of the row below.
proc row_shield {x1 y0 x2 ytop} {
    rect nwell $x1 [expr {$y0 - 1.7}] $x2 $ytop
    ntap [expr {$x1 + 0.7}] [expr {$y0 - 1.1}] [expr {$x2 - 0.7}]
    tobus VDD 1 [expr {$y0 - 0.8}] [expr {$x1 + 0.75}]
}
# draw the buses; label the ports on them in port order
proc drawbuses {ports} {
    global busx busy
    if {[info exists ::wellx2]} {
        set all {}
        foreach n [array names busy] {lappend all {*}$busy($n)}
        set y1 [expr {[tcl::mathfunc::min {*}$all] - 1.0}]
        set y2 [expr {[tcl::mathfunc::max {*}$all] + 1.0}]
        rect nwell $::wellx1 [expr {$y1 - 1.4}] $::wellx2 $y2
        ntap [expr {$::wellx1 + 0.65}] [expr {$y1 - 0.7}] [expr {$::wellx2 - 0.65}]
        tobus VDD 1 [expr {$y1 - 0.4}] [expr {$::wellx1 + 0.7}]
    }
    foreach n [array names busx] {
        if {[llength $busy($n)] == 0} continue
        set y1 [expr {[tcl::mathfunc::min {*}$busy($n)] - 0.4}]
        set y2 [expr {[tcl::mathfunc::max {*}$busy($n)] + 0.4}]
        rect metal4 [expr {$busx($n) - 0.25}] $y1 [expr {$busx($n) + 0.25}] $y2
    }
    set i 0
    foreach p $ports {
        set y [expr {[tcl::mathfunc::min {*}$busy($p)]}]
        box values [g [expr {$busx($p)-0.25}]]um [g [expr {$y-0.4}]]um [g [expr {$busx($p)+0.25}]]um [g [expr {$y-0.1}]]um
        label $p c metal4
        port make [incr i]
    }
}

# ---- MOS pieces from the kit generator: one row of nf fingers, gate contacts on top ----
# measured from the generator: diffusion offset in the cell and the first stripe's centre
array set DX0 {pmos 0.62 nmos 0.0}
array set DY0 {pmos 0.62 nmos 0.18}
proc piece {name kind w l nf x y} {
    set p [sg13g2::sg13_hv_${kind}_defaults]
    dict set p w $w; dict set p l $l; dict set p nf $nf; dict set p topc 1; dict set p botc 0
    dict set p conn_gates [expr {$nf > 1}]; dict set p viasrc 0; dict set p viadrn 0; dict set p viagate 0
    dict set p doports 0; dict set p guard 0
    box values [g $x]um [g $y]um [g $x]um [g $y]um
    magic::gencell sg13g2::sg13_hv_${kind} $name {*}$p
    return [place $name $x $y]
}
# move an instance so that its bounding box starts at (x, y); returns its upper-right corner
proc place {name x y} {
    select cell $name
    set b [box values]
    set dx [g [expr {$x - [lindex $b 0]}]]
    set dy [g [expr {$y - [lindex $b 1]}]]
    if {$dx > 0} {move e ${dx}um} elseif {$dx < 0} {move w [g [expr {-$dx}]]um}
    if {$dy > 0} {move n ${dy}um} elseif {$dy < 0} {move s [g [expr {-$dy}]]um}
    set b [box values]
    select clear
    return [lrange $b 2 3]
}

# One MOS row. pieces: {name finger-W L fingers drain gate source} left to right; even stripes
# are the drain, odd ones the source. Tracks: metal2, one a net, sources/drains below, gates
# above, then a tap strip (ntap in the row's well, tied to tapnet, or ptap to VSS).
# Returns the row's top.
# gap: between pieces (1.0 keeps ThickGateOx edges apart; NMOS rows pass 2.0, as their oxide
# overhangs the generated cell); rowgap: from the row's tie to the next row (2.0 where the next
# well is on another net, 1.0 between rows of one VDD well net or of NMOS).
# A line that must follow VDD (CMP, DA, VBP, OUT, the gate lines) should see VDD round it, not
# the substrate: a VDD well under it, and metal beside it on its own layer (an edge with no
# neighbour gives part of its fringe to the substrate, well or no well under it, in Magic's
# extraction); the lines that do not follow VDD (TAIL, the fold nodes) should not see VDD.
# order: the source/drain tracks bottom to top (the rest follow in piece order); a net of the
# order that no piece uses is a guard track on that net over the row's length (a supply between
# the two kinds of line); NET+tag is a guard on NET as long as the track under it (over it, for
# the lowest). gguard: VDD guard tracks below and above the gate tracks. shield: in a PMOS row,
# the track from which the row's well reaches down under the tracks ("*": all of them); in an
# NMOS row, the track up to which a VDD well strip lies under the tracks (row_shield; the row
# needs 2 um more room under it).
proc mosrow {kind x0 y0 pieces tapnet {gap 1.0} {rowgap 2.0} {order {}} {shield ""} {gguard 0}} {
    global DX0 DY0 busx
    set below {}; set above {}
    set guards {}
    foreach n $order {
        set used 0
        foreach pc $pieces {if {$n eq [lindex $pc 4] || $n eq [lindex $pc 6]} {set used 1}}
        if {!$used} {lappend guards $n} ;# a guard: a track on that net over the row's length
        lappend below $n
    }
    foreach pc $pieces {
        lassign $pc nm w l nf d gt s
        foreach n [list $d $s] {if {$n ni $below} {lappend below $n}}
        if {$gt ni $above} {lappend above $gt}
    }
    if {$gguard} {set above [concat VDD+g0 $above VDD+g1]; lappend guards VDD+g0 VDD+g1}
    foreach n $above {
        if {$n in $below && ![info exists busx($n)]} {error "$n is a gate and a source/drain in one row: give it a bus"}
    }
    set pitch 0.6 ;# metal2 tracks 0.3 wide, 0.3 apart (M2 space 0.21)
    set ydev [expr {$y0 + [llength $below] * $pitch + 0.6}]
    # place the pieces
    set x $x0; set hmax 0; set placed {}
    foreach pc $pieces {
        lassign $pc nm w l nf d gt s
        lassign [piece $nm $kind $w $l $nf $x $ydev] x2 y2
        lappend placed [list $x $nf $l $w $d $gt $s]
        set hmax [expr {max($hmax, $y2 - $ydev)}]
        set x [expr {$x2 + $gap}]
    }
    set xend [expr {$x - $gap}]
    # tracks: x span of each net's users
    foreach n [concat $below $above] {set lo($n) 1e9; set hi($n) -1e9}
    foreach n $guards {set lo($n) $x0; set hi($n) $xend}
    set ygate0 [expr {$ydev + $hmax + 0.55}]
    foreach pl $placed {
        lassign $pl xp nf l w d gt s
        set xs0 [expr {$xp + $DX0($kind) + 0.15}]
        set sp [expr {$l + 0.38}]
        set ysb [expr {$ydev + $DY0($kind) + 0.07}]
        for {set k 0} {$k <= $nf} {incr k} {
            set n [expr {$k % 2 ? $s : $d}]
            set xs [expr {$xs0 + $k * $sp}]
            set yt [expr {$y0 + 0.3 + [lsearch $below $n] * $pitch}]
            rect metal1 [expr {$xs - 0.13}] [expr {$yt - 0.2}] [expr {$xs + 0.13}] $ysb
            via via1 metal1 metal2 $xs $yt
            set lo($n) [expr {min($lo($n), $xs)}]; set hi($n) [expr {max($hi($n), $xs)}]
        }
        # gate riser from the gate bar, over the middle finger
        set xg [expr {$xs0 + (int($nf / 2) + 0.5) * $sp}]
        set ybar [expr {$ydev + $DY0($kind) + $w + 0.14}]
        set yg [expr {$ygate0 + [lsearch $above $gt] * $pitch}]
        rect metal1 [expr {$xg - 0.13}] $ybar [expr {$xg + 0.13}] [expr {$yg + 0.2}]
        via via1 metal1 metal2 $xg $yg
        set lo($gt) [expr {min($lo($gt), $xg)}]; set hi($gt) [expr {max($hi($gt), $xg)}]
    }
    # a track named NET+tag is a guard on NET, as long as the track it guards: the one under it,
    # or over it for the lowest
    foreach n $below {
        if {[string first + $n] < 0} continue
        set i [lsearch $below $n]
        set nb [lindex $below [expr {$i > 0 ? $i - 1 : 1}]]
        set lo($n) $lo($nb); set hi($n) $hi($nb)
    }
    foreach n $below {
        set yt [expr {$y0 + 0.3 + [lsearch $below $n] * $pitch}]
        set x2 [expr {$hi($n) + 0.2}]
        set bn [lindex [split $n +] 0]
        if {[info exists busx($bn)]} {tobus $bn 2 $yt $x2} else {rect metal2 [expr {$lo($n) - 0.2}] [expr {$yt - 0.15}] $x2 [expr {$yt + 0.15}]}
    }
    foreach n $above {
        set yt [expr {$ygate0 + [lsearch $above $n] * $pitch}]
        set x2 [expr {$hi($n) + 0.2}]
        set bn [lindex [split $n +] 0]
        if {[info exists busx($bn)]} {tobus $bn 2 $yt $x2} else {rect metal2 [expr {$lo($n) - 0.2}] [expr {$yt - 0.15}] $x2 [expr {$yt + 0.15}]}
    }
    # tap strip over the row's length
    set yt [expr {$ygate0 + [llength $above] * $pitch + 0.5}]
    if {$kind eq "pmos"} {set dt hvnsd; set ct hvnsc} else {set dt hvpsd; set ct hvpsc}
    rect $dt $x0 $yt $xend [expr {$yt + 0.5}]
    rect $ct [expr {$x0 + 0.1}] [expr {$yt + 0.17}] [expr {$xend - 0.1}] [expr {$yt + 0.33}]
    rect metal1 [expr {$x0 + 0.05}] [expr {$yt + 0.1}] [expr {$xend - 0.05}] [expr {$yt + 0.4}]
    tobus $tapnet 1 [expr {$yt + 0.25}] [expr {$x0 + 0.1}]
    set top [expr {$yt + 0.5}]
    # one well a row, 1 um round its tie (NW.e1 asks 0.62 in thick oxide); with a shield, down
    # under the tracks from the shield's track
    set ys $ydev
    if {$shield eq "*"} {set shield [lindex $below 0]}
    if {$shield ne ""} {set ys [expr {$y0 + 0.3 + [lsearch $below $shield] * $pitch - 0.45}]}
    set xw [expr {$x0 - 1.0}]
    if {$tapnet eq "VDD" && [info exists ::wellx2]} {set xw [expr {$::wellx2 - 0.1}]} ;# one well with the buses'
    if {$kind eq "pmos"} {rect nwell $xw $ys [expr {$xend + 1.0}] [expr {$top + 1.0}]}
    if {$kind eq "nmos" && $shield ne ""} {
        if {[info exists ::wellx2]} {set xw [expr {$::wellx2 - 0.1}]} ;# one well with the buses'
        row_shield $xw $y0 [expr {max($hi($shield), $x0) + 1.0}] [expr {$y0 + 0.3 + [lsearch $below $shield] * $pitch + 0.45}]
    }
    return [expr {$top + $rowgap}]
}

# ---- npn13G2 array: the kit's cell, 6.7 x 7.11 um, abutted ----
# grid: rows bottom to top, each a list of base-collector nets ("-" for a dummy, all pins on VSS).
# Each unit: a metal1 strap joins base and collector bars; the emitter's metal2 pad drops on a
# stub to the row's metal2 VSS track below it; the base-collector net rises on metal2 to a
# metal3 track above the emitter (one track a net).
set NPN_X 6.7
set NPN_Y 7.11
proc npnarray {x0 y0 grid bcnets} {
    global NPN_X NPN_Y
    set y $y0; set r 0
    foreach row $grid {
        set x $x0; set c 0
        foreach bc $row {
            set nm q${r}_$c
            box values [g $x]um [g $y]um [g $x]um [g $y]um
            getcell npn13G2
            identify $nm
            place $nm $x $y
            set cx [expr {$x + 3.35}]; set cy [expr {$y + 3.33}]
            rect metal1 [expr {$cx - 1.35}] [expr {$cy - 1.26}] [expr {$cx - 0.75}] [expr {$cy + 1.25}]
            rect metal2 [expr {$cx - 0.3}] [expr {$cy - 2.1}] [expr {$cx + 0.3}] [expr {$cy - 0.7}] ;# emitter to VSS
            if {$bc eq "-"} {
                rect metal1 [expr {$cx - 0.8}] [expr {$cy - 0.15}] [expr {$cx - 0.3}] [expr {$cy + 0.15}]
            } else {
                set yk [expr {$cy + 1.9 + [lsearch $bcnets $bc] * 0.6}]
                via via1 metal1 metal2 [expr {$cx - 1.05}] [expr {$cy + 1.2}]
                rect metal2 [expr {$cx - 1.2}] [expr {$cy + 1.2}] [expr {$cx - 0.9}] $yk
                via via2 metal2 metal3 [expr {$cx - 1.05}] $yk
                set hi($bc) [expr {$cx - 0.85}]
            }
            set x [expr {$x + $NPN_X}]
            incr c
        }
        tobus VSS 2 [expr {$y + 3.33 - 1.95}] [expr {$x - 3.0}]
        foreach bc [array names hi] {tobus $bc 3 [expr {$y + 3.33 + 1.9 + [lsearch $bcnets $bc] * 0.6}] $hi($bc)}
        array unset hi
        set y [expr {$y + $NPN_Y}]
        incr r
    }
    return [list $x $y]
}

# a substrate tie strip (p+ in the substrate) on VSS
proc ptapstrip {x1 x2 y} {
    rect psd $x1 $y $x2 [expr {$y + 0.6}]
    rect psc [expr {$x1 + 0.12}] [expr {$y + 0.22}] [expr {$x2 - 0.12}] [expr {$y + 0.38}]
    rect metal1 [expr {$x1 + 0.05}] [expr {$y + 0.15}] [expr {$x2 - 0.05}] [expr {$y + 0.45}]
    tobus VSS 1 [expr {$y + 0.3}] [expr {$x1 + 0.1}]
}

# ---- rppd segments in one row, from the kit generator (no guard ring, 'bar 0') ----
# Each segment is vertical; its end pads (metal2) rise or fall on metal2 stubs to metal3 lines,
# one line a connection, at a level above (top) or below (bottom) the row.
set RES_PITCH 2.2 ;# the 1.4 um generated cell and 0.8 um between SalBlock edges
proc resrow {x0 y0 n w l conns} {
    global RES_PITCH
    set xs {}
    for {set i 0} {$i < $n} {incr i} {
        set nm r[incr ::nr]
        set p [sg13g2::rppd_defaults]
        dict set p w $w; dict set p l $l; dict set p bar 0; dict set p guard 0; dict set p doports 0
        box values 0 0 0 0
        magic::gencell sg13g2::rppd $nm {*}$p
        lassign [place $nm [expr {$x0 + $i * $RES_PITCH}] $y0] x2 y2
        lappend xs [expr {$x0 + $i * $RES_PITCH + ($x2 - $x0 - $i * $RES_PITCH) / 2.0}]
    }
    set h [expr {$y2 - $y0}]
    set ytop [expr {$y2 - 0.37}]; set ybot [expr {$y0 + 0.37}]
    # conns: {side level net positions}; net "" is an inner junction
    foreach cn $conns {
        lassign $cn side lev net pos
        if {$side eq "top"} {set yl [expr {$y2 + 0.8 + $lev * 0.6}]; set yp $ytop} else {set yl [expr {$y0 - 0.8 - $lev * 0.6}]; set yp $ybot}
        set xa 1e9; set xb -1e9
        foreach k $pos {
            set x [lindex $xs $k]
            rect metal2 [expr {$x - 0.15}] $yp [expr {$x + 0.15}] $yl
            via via2 metal2 metal3 $x $yl
            set xa [expr {min($xa, $x)}]; set xb [expr {max($xb, $x)}]
        }
        if {$net ne ""} {tobus $net 3 $yl [expr {$xb + 0.2}]} else {rect metal3 [expr {$xa - 0.2}] [expr {$yl - 0.15}] [expr {$xb + 0.2}] [expr {$yl + 0.15}]}
    }
    return [list [expr {$x0 + $n * $RES_PITCH}] $y2]
}
# the connections of a series chain on the given positions: junctions alternate bottom, top
proc chain {pos lev start slev end elev} {
    set out {}
    set n [llength $pos]
    lappend out [list top $slev $start [lrange $pos 0 0]]
    for {set i 0} {$i < $n - 1} {incr i} {
        lappend out [list [expr {$i % 2 ? "top" : "bottom"}] $lev "" [lrange $pos $i [expr {$i + 1}]]]
    }
    lappend out [list [expr {($n - 2) % 2 ? "bottom" : "top"}] $elev $end [lrange $pos end end]]
    if {$n == 1} {set out [list [list top $slev $start $pos] [list bottom $elev $end $pos]]}
    return $out
}

# ---- MIM caps from the kit generator, nx x ny equal ones a net pair: one metal5 plate under
# them all (bottom), TopMetal1 bars between their top plates; the top leaves on TopMetal1 to a
# TopVia1 left of the plate, the bottom on metal5, each to its bus ----
# shield (top on VDD): a VDD well under the caps, tied under the top's TopVia1, and a metal4
# strip on VDD under the bottom's metal5 lead, from the buses' right edge, so that the bottom
# plate and its lead see VDD under them, not the substrate.
# guard (durac_miller): a VDD ring round the caps on metal5 (round the bottom plate, open where
# the bottom's lead leaves) and on TopMetal1 (round the top plates, open where the top's lead
# leaves), joined by TopVia1 along the bottom side and led to the VDD bus: the plates' edges
# then face VDD beside them, not the substrate far off (Magic gives each edge's far fringe to
# the substrate, which no well under it takes); VDD lines beside the top's metal5 lead.
proc mim {name w nx ny x y top bot {gap 3.0} {shield 0} {guard 0}} {
    set p [sg13g2::cap_cmim_defaults]
    dict set p w $w; dict set p l $w; dict set p doports 0
    for {set j 0} {$j < $ny} {incr j} {
        for {set i 0} {$i < $nx} {incr i} {
            box values 0 0 0 0
            magic::gencell sg13g2::cap_cmim $name$i$j {*}$p
            lassign [place $name$i$j 0 0] cw ch
            place $name$i$j [expr {$x + $i * ($cw + $gap)}] [expr {$y + $j * ($ch + $gap)}]
        }
    }
    set x2 [expr {$x + $nx * $cw + ($nx - 1) * $gap}]
    set y2 [expr {$y + $ny * $ch + ($ny - 1) * $gap}]
    rect metal5 $x $y $x2 $y2
    # TopMetal1 bars across the gaps, through the plates' middles; with a guard one TopMetal1
    # plate over them all (the gaps' plate edges would face only their own net)
    if {$guard} {rect metal6 [expr {$x + 0.8}] [expr {$y + 0.8}] [expr {$x2 - 0.8}] [expr {$y2 - 0.8}]}
    for {set j 0} {$j < $ny} {incr j} {
        set yc [expr {$y + $j * ($ch + $gap) + $ch / 2.0}]
        rect metal6 [expr {$x + 1.0}] [expr {$yc - 1.0}] [expr {$x2 - 1.0}] [expr {$yc + 1.0}]
    }
    for {set i 0} {$i < $nx} {incr i} {
        set xc [expr {$x + $i * ($cw + $gap) + $cw / 2.0}]
        rect metal6 [expr {$xc - 1.0}] [expr {$y + 1.0}] [expr {$xc + 1.0}] [expr {$y2 - 1.0}]
    }
    tobus $bot 5 [expr {$y + 1.5}] [expr {$x + 1.0}] 1.0
    set yt [expr {$y + $ch / 2.0}]
    set xv [expr {$x - ($guard ? 3.5 : 2.5)}]
    rect metal6 [expr {$xv - 0.9}] [expr {$yt - 1.0}] [expr {$x + 3.0}] [expr {$yt + 1.0}]
    rect via5 [expr {$xv - 0.31}] [expr {$yt - 0.31}] [expr {$xv + 0.31}] [expr {$yt + 0.31}]
    rect metal5 [expr {$xv - 0.5}] [expr {$yt - 0.5}] [expr {$xv + 0.5}] [expr {$yt + 0.5}]
    tobus $top 5 $yt $xv 1.0
    if {$shield} {
        global busx
        rect nwell [expr {$x - 4.0}] [expr {$y - 1.0}] [expr {$x2 + 1.0}] [expr {$y2 + 1.0}]
        rect nsd [expr {$xv - 0.5}] [expr {$yt - 0.5}] [expr {$xv + 0.5}] [expr {$yt + 0.5}]
        rect nsc [expr {$xv - 0.3}] [expr {$yt - 0.3}] [expr {$xv + 0.3}] [expr {$yt + 0.3}]
        rect metal1 [expr {$xv - 0.45}] [expr {$yt - 0.45}] [expr {$xv + 0.45}] [expr {$yt + 0.45}]
        stack 1 5 $xv $yt
        set yb [expr {$y + 1.5}]
        set xb [tcl::mathfunc::max {*}[lmap n [array names busx] {set busx($n)}]] ;# right of the buses
        rect metal4 [expr {$xb + 0.75}] [expr {$yb - 0.9}] [expr {$xv + 0.5}] [expr {$yb + 0.9}]
        rect metal4 [expr {$xv - 0.5}] [expr {$yb - 0.9}] [expr {$xv + 0.5}] [expr {$yt + 0.5}]
    }
    if {$guard} {
        set yb [expr {$y + 1.5}]
        ring metal5 [expr {$x - 2.0}] [expr {$y - 2.6}] [expr {$x2 + 2.0}] [expr {$y2 + 2.0}] 1.4 \
            [list [expr {$yb - 1.1}] [expr {$yb + 1.1}]]
        ring metal6 [expr {$x - 3.0}] [expr {$y - 3.0}] [expr {$x2 + 3.0}] [expr {$y2 + 3.0}] 2.0 \
            [list [expr {$yt - 2.7}] [expr {$yt + 2.7}]]
        for {set xx [expr {$x + 2.0}]} {$xx < $x2 - 1.0} {set xx [expr {$xx + 10.0}]} {
            rect via5 [expr {$xx - 0.31}] [expr {$y - 1.8 - 0.31}] [expr {$xx + 0.31}] [expr {$y - 1.8 + 0.31}]
        }
        tobus VDD 5 [expr {$y - 1.8}] [expr {$x - 1.5}] 0.8
        # VDD lines beside the top's metal5 lead, from its bus to the ring
        global busx
        foreach sg {-1 1} {
            set yg [expr {$yt + $sg * 1.3}]
            rect metal5 [expr {$busx($top) - 0.6}] [expr {$yg - 0.3}] [expr {$x - 1.9}] [expr {$yg + 0.3}]
        }
    }
    return [list $x2 $y2]
}

# Magic writes rppd without EXTBlock (111/0), which the kit's deck needs to know the device:
# add it over each resistor cell's pSD, in the GDS just written (KLayout's Python module).
proc extblock {path} {
    exec python3 -c {
import sys, klayout.db as db
ly = db.Layout(); ly.read(sys.argv[1])
ext, psd, res = ly.layer(111, 0), ly.layer(14, 0), ly.layer(128, 0)
for cell in ly.each_cell():
    if not cell.shapes(res).is_empty():
        cell.shapes(ext).insert(db.Region(cell.shapes(psd)).merged())
ly.write(sys.argv[1])
} $path
}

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
    global OTA_P0 OTA_P1 OTA_P2 OTA_N OTA_CN_W
    cellname create durac_ota; load durac_ota
    set ports {VDD VSS INP INN OUT CMP VBN}
    # buses: VDD and the lines that follow it (CMP between DA and OUT), over the buses' VDD
    # well, then the nets tied to VSS or the inputs
    set x0 [expr {[buses {VDD VBP DA CMP OUT VSS VBN INP INN TAIL FA FB VCN XC N7 mn3a_2 mn3b_2} 0.5 VDD OUT] + 3.0}]
    # NMOS rows; the two that carry a line that follows VDD (VBP in the bias row, DA CMP OUT in
    # the cascode row) have it on the lowest tracks, over a VDD well strip
    set y 0
    foreach row [lrange $OTA_N 0 2] {set y [mosrow nmos $x0 $y $row VSS 2.0 1.0]}
    set y [mosrow nmos $x0 [expr {$y + 2.0}] [lindex $OTA_N 3] VSS 2.0 1.0 {VDD+a VBP VDD+b} VDD+b]
    foreach row [lrange $OTA_N 4 end-1] {set y [mosrow nmos $x0 $y $row VSS 2.0 1.0]}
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
    drawbuses $ports
}

# ---- durac_miller ----
# The nulling resistors in one row over a VDD well (their body), dummies at the ends, Cc_P beside
# them; above, Cc_C as CCC_N x CCC_N equal MIMs of Cc_C's area.
# a ring of width wd on layer, outer box x1 y1 x2 y2, its left side open between gap's y's
proc ring {layer x1 y1 x2 y2 wd gap} {
    lassign $gap g1 g2
    rect $layer $x1 $y1 $x2 [expr {$y1 + $wd}]
    rect $layer $x1 [expr {$y2 - $wd}] $x2 $y2
    rect $layer [expr {$x2 - $wd}] $y1 $x2 $y2
    rect $layer $x1 $y1 [expr {$x1 + $wd}] $g1
    rect $layer $x1 $g2 [expr {$x1 + $wd}] $y2
}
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
