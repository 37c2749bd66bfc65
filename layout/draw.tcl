# Durac layout: the drawing primitives that the Magic scripts of the drawn leaves share
# (layout/durac_core.tcl, layout/durac_mirrors.tcl source it). Each script is run from the
# project's root and writes build/layout/CELL.gds. Devices come from the kit's Magic generators
# (MOS, rppd, cap_cmim) and the kit's npn13G2 cell; Magic writes rppd without EXTBlock (111/0):
# proc extblock adds it to each GDS after it is written.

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


# a ring of width wd on layer, outer box x1 y1 x2 y2, its left side open between gap's y's
proc ring {layer x1 y1 x2 y2 wd gap} {
    lassign $gap g1 g2
    rect $layer $x1 $y1 $x2 [expr {$y1 + $wd}]
    rect $layer $x1 [expr {$y2 - $wd}] $x2 $y2
    rect $layer [expr {$x2 - $wd}] $y1 $x2 $y2
    rect $layer $x1 $y1 [expr {$x1 + $wd}] $g1
    rect $layer $x1 $g2 [expr {$x1 + $wd}] $y2
}
