# Leaf cells and their floorplans (kit-neutral). Device sizes come from the
# schematics (design/<kit>/xschem) through ::lay::sizes; nets follow the
# schematics' pin names. See lay.tcl for the cell architecture.
namespace eval cells {}

# inv: M1 (P) out in vdd, M2 (N) out in vss
proc cells::inv {} {
    lay::leaf inv {
        width 4
        cols {
            {slot 2 p {m M1 g in l vdd r out} n {m M2 g in l vss r out}}
        }
        tracks {out}
        pins {in {slot 2 pad {{0 p}}} out {slot 3}}
    }
}

# nand2: M1, M2 (P, parallel) y-vdd; M3 (N, gate a) y-m, M4 (N, gate b) m-vss.
# One floorplan for both NAND cells: the loop gate (nand2) and the C̄ driver (cbdrv)
# differ only in their device sizes, which come from each cell's schematic.
proc cells::nand2_plan {name} {
    lay::leaf $name {
        width 6
        cols {
            {slot 2 p {m M1 g a l vdd r y} n {m M3 g a l m r y}}
            {slot 4 p {m M2 g b l y r vdd} n {m M4 g b l vss r m}}
        }
        tracks {y m}
        pins {a {slot 2 pad {{0 p}}} b {slot 4 pad {{1 p}}} y {slot 3}}
    }
}
proc cells::nand2 {} { cells::nand2_plan nand2 }
proc cells::cbdrv {} { cells::nand2_plan cbdrv }

# nor2: M1 (P, gate a) vdd-m, M2 (P, gate b) m-y; M3, M4 (N, parallel) y-vss
proc cells::nor2 {} {
    lay::leaf nor2 {
        width 6
        cols {
            {slot 2 p {m M1 g a l vdd r m} n {m M3 g a l vss r y}}
            {slot 4 p {m M2 g b l m r y} n {m M4 g b l vss r y}}
        }
        tracks {m y}
        pins {a {slot 2 pad {{0 p}}} b {slot 4 pad {{1 p}}} y {slot 5}}
    }
}

# stage4t: the 4T stage drawn for a short loop (its own floorplan, not lay::leaf):
#   column A (slot 2): M1 (P, gate in) c-out, M2 (N, gate in) cb-out: the inverter on
#     rails C, /C; its gate is contacted at both ends, on the channel side of each
#     device, and the poly between the two contacts is the only conductor of 'in'
#     that crosses the middle channel;
#   column B (slot 4): M3 (P, gate c) out-in, M4 (N, gate cb) out-in: the pass pair.
# 'out' = A's right strips bridged to B's left strips, B's left strip carried through
# the channel (metal1, the only conductor of 'out' across it). 'in' = B's right
# strips, each joined on its own side to A's gate contact by a short metal2 stub (the
# P side on the top track, the N side on the bottom track): in and out never run
# side by side. The two middle tracks stay free for the ring's links. C and /C
# arrive as vertical metal3 (slot 5 at the P gate row, slot 2 at the N gate row).
proc cells::stage4t {} {
    set F [lay::frame]
    set g [lay::r g]
    set H [dict get $F H]
    set W [expr {6 * $g}]
    set yNt [dict get $F yNt]; set yPb [dict get $F yPb]
    set tys [dict get $F tracks]
    set tw [lay::track_w]
    set sm [lay::stack_m1]
    lay::edit stage4t
    lay::leaf_frame $W
    set xA [expr {2.5 * $g}]; set xB [expr {4.5 * $g}]
    set devlist {}
    set geo [dict create]
    foreach {col m type side x} [list A M1 p bot $xA A M2 n top $xA B M3 p top $xB B M4 n bot $xB] {
        lassign [lay::size stage4t $m] st w l
        if {$st ne $type} { error "lay: stage4t/$m is type $st, placed as $type" }
        set G [lay::devdef $type $w $l $side]
        lassign [dict get $G diff] dx1 dy1 dx2 dy2
        set oy [expr {$type eq "p" ? $yPb - $dy1 : $yNt - $dy2}]
        lay::place [dict get $G def] $m $x $oy
        lappend devlist [list $m $type $w $l $x $oy]
        foreach s {l r} {
            lassign [dict get $G strip_$s] a b c d
            dict set geo $col$type$s [list [expr {$x + $a}] [expr {$oy + $b}] [expr {$x + $c}] [expr {$oy + $d}]]
        }
        dict set geo $col$type [list $G $oy $x]
    }
    set t0 [lindex $tys 0]; set t3 [lindex $tys end]
    # column A's poly: between its two gate contacts, across the channel
    lassign [dict get $geo An] GnA oyn
    lassign [dict get $geo Ap] GpA oyp
    lassign [dict get $GnA gate] gx1 - gx2 -
    lassign [dict get $GnA gpoly] - - - pt
    lassign [dict get $GpA gpoly] - pb - -
    lay::rect poly [expr {$xA + $gx1}] [expr {$oyn + $pt}] [expr {$xA + $gx2}] [expr {$oyp + $pb}]
    # A's gate pads reach the outer tracks (N: bottom track, P: top track)
    # (each grown to metal1's minimum area away from the diffusion)
    lassign [dict get $GnA gpad] a b c d
    set amin [expr {ceil(200.0 * [lay::r area_m1] / ($c - $a)) / 200.0}]
    lay::rect m1 [expr {$xA + $a}] [expr {$oyn + $b}] [expr {$xA + $c}] [expr {max($oyn + $d, $t0, $oyn + $b + $amin)}]
    lassign [dict get $GpA gpad] a b c d
    lay::rect m1 [expr {$xA + $a}] [expr {min($oyp + $b, $t3, $oyp + $d - $amin)}] [expr {$xA + $c}] [expr {$oyp + $d}]
    # out: A's right strips bridged to B's left strips; B's left strip through the channel
    foreach t {p n} {
        lassign [dict get $geo A${t}r] ax1 ay1 ax2 ay2
        lassign [dict get $geo B${t}l] bx1 by1 bx2 by2
        lay::rect m1 $ax1 [expr {max($ay1, $by1)}] $bx2 [expr {min($ay2, $by2)}]
    }
    lassign [dict get $geo Bnl] ox1 - ox2 oyb
    lassign [dict get $geo Bpl] - oyt - -
    lay::rect m1 $ox1 $oyb $ox2 $oyt
    set xOut [expr {($ox1 + $ox2) / 2.0}]
    # in: B's right strips reach the outer tracks; a metal2 stub on each side joins
    # them to A's gate pad
    lassign [dict get $geo Bnr] ix1 - ix2 iyb
    lassign [dict get $geo Bpr] - iyt - -
    set xIn [expr {($ix1 + $ix2) / 2.0}]
    lay::rect m1 $ix1 $iyb $ix2 $t0
    lay::rect m1 $ix1 $t3 $ix2 $iyt
    lassign [lay::r v1] v1s v1a v1d v1b v1e
    set e [expr {$v1s/2.0 + $v1b + $v1e}]
    foreach y [list $t0 $t3] {
        lay::via v1 $xA $y
        lay::via v1 $xIn $y
        lay::rect m2 [expr {$xA - $e}] [expr {$y - $tw/2}] [expr {$xIn + $e}] [expr {$y + $tw/2}]
    }
    # C: A's P left strip and B's P gate, joined above the P devices; stack at slot 5
    # /C: A's N left strip and B's N gate, joined below the N devices; stack at slot 2
    set x5 [expr {5.5 * $g}]
    set pins [dict create]
    foreach {net t strip stackx grow} [list c p Apl $x5 up cb n Anl $xA down] {
        lassign [dict get $geo B$t] G oy
        lassign [lay::gate_reach $G $t] ys b1 b2
        set ys [expr {$oy + $ys}]
        lassign [dict get $G gpad] gx1 gy1 gx2 gy2
        lay::rect m1 [expr {$xB + $gx1}] [expr {$oy + $b1}] [expr {$xB + $gx2}] [expr {$oy + $b2}]
        lassign [dict get $geo $strip] sx1 sy1 sx2 sy2
        if {$t eq "p"} { lay::rect m1 $sx1 $sy2 $sx2 [expr {$ys + $sm}] } else { lay::rect m1 $sx1 [expr {$ys - $sm}] $sx2 $sy1 }
        lay::rect m1 $sx1 [expr {$ys - $sm}] [expr {max($stackx, $xB)}] [expr {$ys + $sm}]
        lay::stack $stackx $ys $grow
        lassign [lay::r v2] v2s v2a v2d v2b v2e
        set lv [expr {$v2s/2.0 + $v2b + $v2e}]
        set m3w [lay::r m3_w]
        set minl [expr {ceil(200.0 * [lay::r area_m3] / $m3w) / 200.0 + 0.01}]
        if {$grow eq "up"} { set y1 [expr {$ys - $lv}]; set y2 [expr {$y1 + max(2*$lv, $minl)}] } else { set y2 [expr {$ys + $lv}]; set y1 [expr {$y2 - max(2*$lv, $minl)}] }
        set y1 [lay::snap $y1]; set y2 [lay::snap $y2]
        lay::rect m3 [expr {$stackx - $m3w/2}] $y1 [expr {$stackx + $m3w/2}] $y2
        dict set pins $net [list $stackx $y1 $y2]
        dict set geo y_$net $ys
    }
    set rw [lay::r rail_w]
    lay::label in m2 [expr {$xA - $e}] [expr {$t0 - $tw/2}] [expr {$xIn + $e}] [expr {$t0 + $tw/2}] 1
    lassign [dict get $pins c] px y1 y2
    lay::label c m3 [expr {$px - [lay::r m3_w]/2}] $y1 [expr {$px + [lay::r m3_w]/2}] $y2 2
    lassign [dict get $pins cb] px y1 y2
    lay::label cb m3 [expr {$px - [lay::r m3_w]/2}] $y1 [expr {$px + [lay::r m3_w]/2}] $y2 3
    lay::label out m1 $ox1 $oyb $ox2 $oyt 4
    lay::label vdd m2 0 [expr {[dict get $F yVDD] - $rw/2}] $W [expr {[dict get $F yVDD] + $rw/2}] 5
    lay::label vss m2 0 [expr {[dict get $F yVSS] - $rw/2}] $W [expr {[dict get $F yVSS] + $rw/2}] 6
    property FIXED_BBOX "0 0 [lay::iu $W] [lay::iu $H]"
    dict set geo xA $xA; dict set geo xB $xB; dict set geo xOut $xOut; dict set geo xIn $xIn
    lassign [dict get $GnA gpad] a b c d
    dict set geo gpadN [list [expr {$xA + $a}] [expr {$xA + $c}]]
    dict set lay::cells stage4t [dict create w $W h $H pins $pins devices $devlist geo $geo]
    return stage4t
}

# dummy4t: the stage's four devices, every terminal on its rail (gates tied off)
proc cells::dummy4t {} {
    lay::leaf dummy4t {
        width 6
        cols {
            {slot 2 p {m M1 g vdd l vdd r vdd} n {m M3 g vss l vss r vss}}
            {slot 4 p {m M2 g vdd l vdd r vdd} n {m M4 g vss l vss r vss}}
        }
        tracks {}
        pins {}
    }
}

# ring4t: the 25-stage ring of the schematic design/common/xschem/ring4t.sch, folded so
# that its head and tail meet. Three rows of the common frame, stacked so that the
# wells and taps of neighbours merge:
#   top     (flipped, mirrored) the /C drivers: NAND2 of ch[k] and en
#   middle  the C drivers: NOR2 of /C and /en
#   bottom  (flipped) the head (enable inverter, output buffer, loop NAND and its
#           inverter) and the 25 stages, in the order 0, 24, 1, 23, ... 13, 12
# Column c (6 slots) holds one stage and its two drivers. The stages run out along
# the even columns (0 .. 12) and back along the odd ones (13 .. 24), so each loop
# node n[k] is a metal2 link over one neighbouring stage, drawn in the stage row's
# middle channel (stage 0 -> 12 on one track, 13 -> 24 alternating on the other two),
# and the loop closes next to the head. C, /C and ch[k] are straight metal3 lines
# within the column (slots 5, 2, 3); en and /en are one metal4 track over their
# driver rows; the head is routed on metal4 over its own part of the stage row.
proc cells::ring4t {{n 25}} {
    set F [lay::frame]
    set H [dict get $F H]
    set g [lay::r g]
    set S [dict get $lay::cells stage4t]
    set Wc [dict get $S w]
    set geo [dict get $S geo]
    set tw [lay::track_w]
    set m3w [lay::r m3_w]
    lassign [lay::r v3] v3s v3a v3d v3b v3e
    set e4 [expr {$v3s/2.0 + $v3b + $v3e}]
    set lv3 [expr {$v3s/2.0 + $v3a + $v3d}]
    set m4w [lay::r m4_w]
    # rows: stage row [0, H] flipped, NOR row from yR, NAND row (flipped) up to yD;
    # where the kit's tap strips may not simply abut, the rows stand row_gap apart
    # and the taps are joined by diffusion (and n-well) across the gap
    set rg [lay::r row_gap]
    set yR [expr {$H + $rg}]
    set yD [expr {3 * $H + 2 * $rg}]
    set Rh $yD
    lay::edit ring4t
    # ---- placement: pins in ring coordinates {net {x y1 y2} ...} per instance
    set pins [dict create]
    # orient: n (as drawn), v (flipped: y -> Y - y), 180 (x -> X - x, y -> Y - y)
    proc ::cells::xfpin {orient X Y p} {
        lassign $p px y1 y2
        set r [switch -- $orient {
            n   { list [expr {$X + $px}] [expr {$Y + $y1}] [expr {$Y + $y2}] }
            v   { list [expr {$X + $px}] [expr {$Y - $y2}] [expr {$Y - $y1}] }
            180 { list [expr {$X - $px}] [expr {$Y - $y2}] [expr {$Y - $y1}] }
        }]
        lmap v $r {lay::snap $v}
    }
    set head {
        {inv xen {in en out enb}}
        {inv xbuf {in n[25] out out}}
        {nand2 xa {a en b n[25] y na}}
        {inv xai {in na out n[0]}}
    }
    set x 0.0
    set hpins {}
    foreach it $head {
        lassign $it cell inst map
        set c [dict get $lay::cells $cell]
        lay::place $cell $inst $x $H v
        dict for {pin p} [dict get $c pins] {
            lappend hpins [list [dict get $map $pin] {*}[::cells::xfpin v $x $H $p] $inst]
        }
        set x [expr {$x + [dict get $c w]}]
    }
    set x0 $x
    set order {}
    for {set j 0} {$j < ($n + 1) / 2} {incr j} {
        lappend order $j
        if {$n - 1 - $j > $j} { lappend order [expr {$n - 1 - $j}] }
    }
    set col [dict create]
    set i 0
    foreach k $order {
        set xc [expr {$x0 + $i * $Wc}]
        dict set col $k $xc
        lay::place stage4t xs_$k $xc $H v
        lay::place nor2 xdc_$k $xc $yR
        lay::place cbdrv xdb_$k [expr {$xc + $Wc}] $yD 180
        set nd [dict get $lay::cells cbdrv pins]; set nr [dict get $lay::cells nor2 pins]
        set sp [dict get $S pins]
        dict set pins ch\[$k\] [::cells::xfpin 180 [expr {$xc + $Wc}] $yD [dict get $nd a]]
        set ny [::cells::xfpin 180 [expr {$xc + $Wc}] $yD [dict get $nd y]]
        set nb [::cells::xfpin 180 [expr {$xc + $Wc}] $yD [dict get $nd b]]
        set ra [::cells::xfpin n $xc $yR [dict get $nr a]]
        set ry [::cells::xfpin n $xc $yR [dict get $nr y]]
        set rb [::cells::xfpin n $xc $yR [dict get $nr b]]
        set sc [::cells::xfpin v $xc $H [dict get $sp c]]
        set scb [::cells::xfpin v $xc $H [dict get $sp cb]]
        # /C: NAND y, NOR a, stage /C on one vertical; C: NOR y and stage C
        foreach {net a b c2} [list cb\[$k\] $ny $ra $scb c\[$k\] $ry $ry $sc] {
            set xs [lsort -unique -real [lmap q [list $a $b $c2] {lay::snap [lindex $q 0]}]]
            if {[llength $xs] != 1} { error "lay: ring4t $net pins not aligned: $xs" }
            set ys [list {*}[lrange $a 1 2] {*}[lrange $b 1 2] {*}[lrange $c2 1 2]]
            lay::rect m3 [expr {$xs - $m3w/2}] [tcl::mathfunc::min {*}$ys] [expr {$xs + $m3w/2}] [tcl::mathfunc::max {*}$ys]
        }
        dict lappend pins en_b $nb
        dict lappend pins enb_b $rb
        incr i
    }
    set Wr [expr {$x0 + $i * $Wc}]
    # ---- en over the NAND row, /en over the NOR row (metal4), fed from the head
    set hp [dict create]
    foreach h $hpins { lassign $h net px y1 y2 inst; dict lappend hp $net [list $px $y1 $y2 $inst] }
    foreach {net key src} [list en en_b xen enb enb_b xen] {
        set bl [dict get $pins $key]
        lassign [lindex $bl 0] - by1 by2
        set ty [lay::snap [expr {($by1 + $by2) / 2.0}]]
        set xs [lmap b $bl {lindex $b 0}]
        foreach b $bl { lay::via v3 [lindex $b 0] $ty }
        # the head's pin of this net on the enable inverter rises to the track
        set hx ""
        foreach p [dict get $hp $net] { if {[lindex $p 3] eq $src} { lassign $p hx hy1 hy2 } }
        lay::rect m3 [expr {$hx - $m3w/2}] $hy1 [expr {$hx + $m3w/2}] [expr {$ty + $lv3}]
        lay::via v3 $hx $ty
        lay::rect m4 [expr {$hx - $e4}] [expr {$ty - $m4w/2}] [expr {[tcl::mathfunc::max {*}$xs] + $e4}] [expr {$ty + $m4w/2}]
    }
    # ---- loop links (the stage row is flipped: ty are the cell's tracks in ring y).
    # Outward links (n[1] .. n[12], stage k in column 2k to stage k+1 in column
    # 2k+2): metal2 on the channel's second track, from the out strap to A's N gate
    # pad, which rises to it in metal1. Return links (n[14] .. n[24]) and the turn
    # n[13]: metal4, alternating between two tracks over the channel's outer tracks,
    # from a via stack at slot 4 (the out strap joins it on the third track) to a
    # stack on the N stub at slot 2: away from the metal2 links. n[25]: the third
    # track, left to the head.
    set tys [dict get $F tracks]
    set ty [lmap t $tys {expr {$H - $t}}]
    set xA [dict get $geo xA]; set xB [dict get $geo xB]; set xO [dict get $geo xOut]
    lassign [dict get $geo gpadN] gpa gpb
    set yn [lindex $ty 0]; set yf [lindex $ty 1]; set yr [lindex $ty 2]
    set m4y [list [lindex $ty 0] [lindex $ty end]]
    set ends [dict create]
    proc ::cells::arrive_m2 {x yn y} {
        # A's N gate pad (on the first track, yn) carried to the track y in metal1
        upvar 1 gpa gpa gpb gpb
        lay::rect m1 [expr {$x - ($gpb - $gpa)/2}] [expr {min($yn, $y)}] [expr {$x + ($gpb - $gpa)/2}] [expr {max($yn, $y)}]
        lay::via v1 $x $y
    }
    proc ::cells::m3up {x ya yb} {
        # a metal3 piece between two via stacks, grown to the minimum area
        set m3w [lay::r m3_w]
        lassign [lay::r v2] s a d
        set h [expr {abs($yb - $ya) + $s + 2*$d}]
        set minl [expr {ceil(200.0 * [lay::r area_m3] / $m3w) / 200.0 + 0.01}]
        set h [expr {max($h, $minl)}]
        set c [expr {($ya + $yb) / 2.0}]
        lay::rect m3 [expr {$x - $m3w/2}] [lay::snap [expr {$c - $h/2}]] [expr {$x + $m3w/2}] [lay::snap [expr {$c + $h/2}]]
    }
    lassign [lay::r v3] v3s v3a v3d v3b v3e
    lassign [lay::r v1] v1s v1a v1d v1b v1e
    set e2 [expr {$v1s/2.0 + $v1b + $v1e}]
    set m4w [lay::r m4_w]
    set tb 0
    for {set j 1} {$j <= $n} {incr j} {
        set cf [dict get $col [expr {$j - 1}]]
        if {$j == $n} {
            # n[25]: out strap -> third track -> slot 0 of column 0 (the head's end)
            set to [expr {$x0 + 0.5 * $g}]
            lay::via v1 [expr {$cf + $xO}] $yr
            lay::rect m2 $to [expr {$yr - $tw/2}] [expr {$cf + $xO}] [expr {$yr + $tw/2}]
            lay::via v2 $to $yr
            dict set ends n\[$n\] [list $to $yr]
            continue
        }
        set ct [dict get $col $j]
        if {$j <= ($n + 1) / 2 - 1} {
            lay::via v1 [expr {$cf + $xO}] $yf
            ::cells::arrive_m2 [expr {$ct + $xA}] $yn $yf
            lay::rect m2 [expr {$cf + $xO}] [expr {$yf - $tw/2}] [expr {$ct + $xA}] [expr {$yf + $tw/2}]
            continue
        }
        set ym [lindex $m4y $tb]; set tb [expr {1 - $tb}]
        # departure: out strap -> third track -> slot 4 -> metal4
        set xd [expr {$cf + $xB}]
        lay::via v1 [expr {$cf + $xO}] $yr
        lay::pad m2 [expr {$cf + $xO/2 + $xd/2 - $cf/2}] $yr [expr {$xd - $cf - $xO + 2*$e2}] $tw h
        lay::via v2 $xd $yr
        ::cells::m3up $xd $yr $ym
        lay::via v3 $xd $ym
        # arrival: N stub at slot 2 -> metal4
        set xa [expr {$ct + $xA}]
        lay::via v2 $xa $yn
        ::cells::m3up $xa $yn $ym
        lay::via v3 $xa $ym
        lay::rect m4 [expr {min($xa, $xd) - $v3s/2 - $v3b}] [expr {$ym - $m4w/2}] [expr {max($xa, $xd) + $v3s/2 + $v3b}] [expr {$ym + $m4w/2}]
    }
    # n[0]: from the head (slot 1 of column 0) to stage 0's gate pad
    set xf [expr {$x0 + 1.5 * $g}]
    lay::via v2 $xf $yf
    ::cells::arrive_m2 [expr {$x0 + $xA}] $yn $yf
    lay::rect m2 $xf [expr {$yf - $tw/2}] [expr {$x0 + $xA}] [expr {$yf + $tw/2}]
    dict set ends n\[0\] [list $xf $yf]
    # ---- the head: metal4 tracks over its part of the stage row
    set nets [dict create]
    foreach h $hpins {
        lassign $h net px y1 y2
        if {$net in {enb out}} continue
        dict lappend nets $net [list $px $y1 $y2]
    }
    dict for {net e} $ends {
        lassign $e ex ey
        lassign [lay::r v2] v2s v2a v2d v2b v2e
        set lv [expr {$v2s/2.0 + $v2b + $v2e}]
        dict lappend nets $net [list $ex [expr {$ey - $lv}] [expr {$ey + $lv}]]
    }
    set p4 [lay::r m4_p]
    set ntr [expr {int(floor(($H - 2*[lay::r m4_edge] - $m4w) / $p4)) + 1}]
    set ty0 [expr {[lay::r m4_edge] + $m4w/2.0}]
    set spans {}
    dict for {net pl} $nets {
        set xs [lmap p $pl {lindex $p 0}]
        lappend spans [list $net [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    set free [lrepeat $ntr -1e9]
    foreach sp [lsort -real -index 1 $spans] {
        lassign $sp net xa xb
        set t -1
        for {set k 0} {$k < $ntr} {incr k} { if {[lindex $free $k] + $p4 < $xa - $e4} { set t $k; break } }
        if {$t < 0} { error "lay: ring4t head: no free metal4 track for $net" }
        lset free $t [expr {$xb + $e4}]
        set yt [lay::snap [expr {$ty0 + $t * $p4}]]
        lay::rect m4 [expr {$xa - $e4}] [expr {$yt - $m4w/2}] [expr {$xb + $e4}] [expr {$yt + $m4w/2}]
        foreach p [dict get $nets $net] {
            lassign $p px y1 y2
            lay::rect m3 [expr {$px - $m3w/2}] [expr {min($y1, $yt - $lv3)}] [expr {$px + $m3w/2}] [expr {max($y2, $yt + $lv3)}]
            lay::via v3 $px $yt
        }
    }
    # ---- rails: the driver rows' rails cross the head's columns; every rail is listed
    set rw [lay::r rail_w]
    set rails {}
    foreach {net yl} [list vdd [dict get $F yVDD] vss [dict get $F yVSS]] {
        lappend rails $net [expr {$H - $yl}] $net [expr {$yR + $yl}] $net [expr {$yD - $yl}]
        foreach y [list [expr {$yR + $yl}] [expr {$yD - $yl}]] {
            lay::rect m2 0 [expr {$y - $rw/2}] $x0 [expr {$y + $rw/2}]
        }
    }
    if {$rg > 0} {
        set th [lay::r tap_h]
        set F0 [lay::frame]
        set te [lay::r tap_e]
        lay::rect ptap [expr {$x0 + $te}] [expr {$H - $th}] [expr {$Wr - $te}] [expr {$yR + $th}]
        lay::rect ntap [expr {$x0 + $te}] [expr {2 * $H + $rg - $th}] [expr {$Wr - $te}] [expr {2 * $H + 2 * $rg + $th}]
        lay::rect nwell $x0 [expr {$yR + [dict get $F0 nw_y1]}] $Wr [expr {$yD - [dict get $F0 nw_y1]}]
    }
    # the rows' rails joined at the head's left end (metal3, slots 0 and 1)
    foreach {net sx} [list vdd [expr {0.5 * $g}] vss [expr {1.5 * $g}]] {
        set ys [lmap {nn y} $rails {expr {$nn eq $net ? $y : [continue]}}]
        foreach y $ys { lay::via v2 $sx $y }
        lay::rect m3 [expr {$sx - $m3w/2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] [expr {$sx + $m3w/2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    }
    # ---- ports: a metal3 copy of a pin segment carries the label
    set idx 1
    set portinfo [dict create]
    set ports {en}
    for {set k [expr {$n - 1}]} {$k >= 0} {incr k -1} { lappend ports ch\[$k\] }
    lappend ports out
    foreach net $ports {
        if {[dict exists $pins $net]} {
            lassign [dict get $pins $net] px y1 y2
        } else {
            lassign [lindex [dict get $hp $net] 0] px y1 y2
        }
        lay::rect m3 [expr {$px - $m3w/2}] $y1 [expr {$px + $m3w/2}] $y2
        lay::label $net m3 [expr {$px - $m3w/2}] $y1 [expr {$px + $m3w/2}] $y2 $idx
        dict set portinfo $net [list $px $y1 $y2]
        incr idx
    }
    foreach {net y} [list vdd [expr {$H - [dict get $F yVDD]}] vss [expr {$H - [dict get $F yVSS]}]] {
        lay::label $net m2 0 [expr {$y - $rw/2}] $g [expr {$y + $rw/2}] $idx
        incr idx
    }
    property FIXED_BBOX "0 0 [lay::iu $Wr] [lay::iu $Rh]"
    dict set lay::cells ring4t [dict create w $Wr h $Rh pins $portinfo rails $rails \
        stage_row [list 0 $H] stage_orient v]
    return ring4t
}

# puf_pair: two ring4t blocks mirrored about the horizontal axis between them (ring B
# is ring A upside down: stage k of both rings at the same x), each ring's stage row
# closed by a dummy4t at both ends (in the row's orientation) and each ring enclosed
# by its own p+ guard ring tied to vss. The
# challenge lines ch[k] and en run vertically (metal3) through both rows, so both
# rings see the same wiring; outa leaves at the top, outb at the bottom.
proc cells::puf_pair {{n 25}} {
    set F [lay::frame]
    set H [dict get $F H]
    set R [dict get $lay::cells ring4t]
    set Rh [dict get $R h]
    lassign [dict get $R stage_row] sr0 -
    set D [dict get $lay::cells dummy4t]
    set Rw [dict get $R w]; set Dw [dict get $D w]
    set th [lay::r tap_h]; set gg [lay::r gr_gap]; set ig [lay::r gr_between]
    set m3w [lay::r m3_w]; set g [lay::r g]; set rw [lay::r rail_w]
    set sw [lay::r strap_w]
    set margin [lay::r pair_margin]
    # x: straps | guard | dummy ring dummy | guard | straps
    set sx_vdd [expr {$margin + $sw/2}]
    set sx_vss [expr {$sx_vdd + $sw + [lay::r m3_s] + 0.1}]
    set gx1 [expr {$sx_vss + $sw/2 + 0.5}]
    set bx0 [expr {$gx1 + $th + $gg}]
    set bx1 [expr {$bx0 + 2*$Dw + $Rw}]
    set gx2 [expr {$bx1 + $gg}]
    set rx_vss [expr {$gx2 + $th + 0.5 + $sw/2}]
    set rx_vdd [expr {$rx_vss + $sw + [lay::r m3_s] + 0.1}]
    set Wp [expr {$rx_vdd + $sw/2 + $margin}]
    # y: guard B, ring B (flipped), guard B, gap, guard A, ring A, guard A
    set yB [expr {$margin + $th + $gg}]
    set yA [expr {$yB + $Rh + $gg + $th + $ig + $th + $gg}]
    set Yt [expr {$yA + $Rh + $gg + $th + $margin}]
    lay::edit puf_pair
    set xr [expr {$bx0 + $Dw}]
    # the stage row is flipped in the ring: A's dummies flipped, B's (ring flipped) upright
    set ysa [expr {$yA + $sr0 + $H}]
    set ysb [expr {$yB + $Rh - $sr0 - $H}]
    lay::place dummy4t xdum_al $bx0 $ysa v
    lay::place ring4t xa $xr $yA
    lay::place dummy4t xdum_ar [expr {$xr + $Rw}] $ysa v
    lay::place dummy4t xdum_bl $bx0 $ysb
    lay::place ring4t xb $xr [expr {$yB + $Rh}] v
    lay::place dummy4t xdum_br [expr {$xr + $Rw}] $ysb
    # guard rings (inner edge gg away from the row block)
    foreach {ring y0} [list A $yA B $yB] {
        set box [list [expr {$bx0 - $gg}] [expr {$y0 - $gg}] [expr {$bx1 + $gg}] [expr {$y0 + $Rh + $gg}]]
        lay::guard_ring ptap {*}$box
        lay::anchor guard_$ring {*}$box
    }
    # rails: extend to the straps, tie the guard ring at both sides, strap A to B
    set rails [dict create]
    foreach {ring y0 flip} [list A $yA 0 B $yB 1] {
        foreach {net yl} [dict get $R rails] {
            set y [expr {$flip ? $y0 + $Rh - $yl : $y0 + $yl}]
            dict lappend rails $ring $net $y
            set xl [expr {$net eq "vdd" ? $sx_vdd : $sx_vss}]
            set xh [expr {$net eq "vdd" ? $rx_vdd : $rx_vss}]
            lay::rect m2 [expr {$xl - $sw/2}] [expr {$y - $rw/2}] $xr [expr {$y + $rw/2}]
            lay::rect m2 [expr {$xr + $Rw}] [expr {$y - $rw/2}] [expr {$xh + $sw/2}] [expr {$y + $rw/2}]
            lay::via v2 $xl $y
            lay::via v2 $xh $y
            if {$net eq "vss"} {
                lay::via v1 [expr {$bx0 - $gg - $th/2}] $y
                lay::via v1 [expr {$bx1 + $gg + $th/2}] $y
            }
        }
    }
    set idx 1
    set lmin [expr {ceil(200.0 * [lay::r area_m3] / $m3w) / 200.0 + 0.05}]
    # the pins' metal3 lines
    set ports {en}
    for {set k [expr {$n - 1}]} {$k >= 0} {incr k -1} { lappend ports ch\[$k\] }
    set rp [dict get $R pins]
    foreach net $ports {
        set x [expr {$xr + [lindex [dict get $rp $net] 0]}]
        lay::rect m3 [expr {$x - $m3w/2}] 0 [expr {$x + $m3w/2}] $Yt
        lay::anchor line_$net [expr {$x - $m3w/2}] 0 [expr {$x + $m3w/2}] $Yt
        lay::label $net m3 [expr {$x - $m3w/2}] [expr {$Yt - $lmin}] [expr {$x + $m3w/2}] $Yt $idx
        incr idx
    }
    lassign [dict get $rp out] ox oy1 oy2
    set x [expr {$xr + $ox}]
    lay::rect m3 [expr {$x - $m3w/2}] [expr {$yA + $oy1}] [expr {$x + $m3w/2}] $Yt
    lay::label outa m3 [expr {$x - $m3w/2}] [expr {$Yt - $lmin}] [expr {$x + $m3w/2}] $Yt $idx; incr idx
    lay::rect m3 [expr {$x - $m3w/2}] 0 [expr {$x + $m3w/2}] [expr {$yB + $Rh - $oy1}]
    lay::label outb m3 [expr {$x - $m3w/2}] 0 [expr {$x + $m3w/2}] $lmin $idx; incr idx
    # power straps: left ones carry the pins up to the top edge
    foreach {net xl xh} [list vdd $sx_vdd $rx_vdd vss $sx_vss $rx_vss] {
        set yb [tcl::mathfunc::min {*}[lmap {n y} [dict get $rails B] {expr {$n eq $net ? $y : 1e9}}]]
        set ya [tcl::mathfunc::max {*}[lmap {n y} [dict get $rails A] {expr {$n eq $net ? $y : -1e9}}]]
        lay::rect m3 [expr {$xl - $sw/2}] [expr {$yb - 0.3}] [expr {$xl + $sw/2}] $Yt
        lay::rect m3 [expr {$xh - $sw/2}] [expr {$yb - 0.3}] [expr {$xh + $sw/2}] [expr {$ya + 0.3}]
        lay::anchor strap_$net [expr {$xl - $sw/2}] [expr {$yb - 0.3}] [expr {$xl + $sw/2}] $Yt
        lay::label $net m3 [expr {$xl - $sw/2}] [expr {$Yt - $lmin}] [expr {$xl + $sw/2}] $Yt $idx
        incr idx
    }
    lay::anchor pair 0 0 $Wp $Yt
    lay::anchor gap $bx0 [expr {$yB + $Rh + $gg + $th}] $bx1 [expr {$yA - $gg - $th}]
    lay::anchor row_A $bx0 $yA $bx1 [expr {$yA + $Rh}]
    lay::anchor row_B $bx0 $yB $bx1 [expr {$yB + $Rh}]
    property FIXED_BBOX "0 0 [lay::iu $Wp] [lay::iu $Yt]"
    dict set lay::cells puf_pair [dict create w $Wp h $Yt]
    return puf_pair
}
