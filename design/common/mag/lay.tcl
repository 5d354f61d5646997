# Kit-neutral layout generator (Magic Tcl). Sourced inside Magic after the kit's
# magicrc; the kit's layout items arrive as the dict ::lay::K (kits/<kit>.tcl item
# 'layout'). Every device is drawn by the kit's Magic device generator
# (magic::gencell); nothing of the kit's cell libraries is used.
#
# Cell architecture (a row cell, drawn bottom to top):
#   p-tap strip (vss) | N gate contacts | N devices (VSS rail, metal2, over them) |
#   middle channel (metal2 tracks joining metal1 strip extensions) |
#   P devices (VDD rail over them) | P gate contacts | n-tap strip (vdd), in n-well
# Devices stand in columns; a column's P and N gates share a poly line when they
# carry the same net. Each cell pin is a vertical metal3 segment on an x grid of
# pitch 'g' (slots): a row router joins pins with metal4 tracks over the row.
# Coordinates are in micrometres; Magic internal units are 5 nm.
namespace eval lay {
    variable K
    variable devs [dict create]     ;# device key -> {def geom}
    variable cells [dict create]    ;# built cell -> {w h pins {...} rails {...}}
    variable F [dict create]        ;# row frame (y levels), computed once
    variable anchors [dict create]  ;# named rectangles for checks and planted faults
    variable cur ""                 ;# cell being edited
    variable lab_n 0
}

proc lay::k {args} { variable K; dict get $K {*}$args }
proc lay::r {name} { variable K; dict get $K rules $name }
proc lay::ly {name} { variable K; dict get $K layers $name }
proc lay::iu {v} { expr {int(round($v * 200.0))} }
proc lay::um {i} { expr {$i / 200.0} }
proc lay::snap {v} { expr {round($v * 200.0) / 200.0} }

proc lay::setbox {x1 y1 x2 y2} {
    box values [iu [expr {min($x1,$x2)}]] [iu [expr {min($y1,$y2)}]] \
               [iu [expr {max($x1,$x2)}]] [iu [expr {max($y1,$y2)}]]
}
proc lay::rect {layer x1 y1 x2 y2} {
    if {abs($x2 - $x1) < 1e-6 || abs($y2 - $y1) < 1e-6} return
    setbox $x1 $y1 $x2 $y2
    paint [ly $layer]
}
proc lay::erase_rect {layer x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    erase [ly $layer]
}
proc lay::anchor {name args} {
    variable anchors
    if {[llength $args] == 0} { return [dict get $anchors $name] }
    dict set anchors $name $args
}

# Start (or restart) drawing a cell.
proc lay::edit {name} {
    variable cur
    if {[lsearch -exact [cellname list allcells] $name] < 0} { cellname create $name }
    load $name
    set cur $name
}

# A metal rectangle grown to the layer's minimum area along its long axis.
proc lay::pad {layer cx cy w h {dir v}} {
    set a [r area_$layer]
    if {$w * $h < $a} {
        if {$dir eq "v"} { set h [expr {ceil(200.0 * $a / $w) / 200.0}] } else { set w [expr {ceil(200.0 * $a / $h) / 200.0}] }
    }
    rect $layer [expr {$cx - $w/2}] [expr {$cy - $h/2}] [expr {$cx + $w/2}] [expr {$cy + $h/2}]
}

# A via centred on (x, y). v1: m1 (vertical) - m2 (horizontal); v2: m2 (h) - m3 (v);
# v3: m3 (v) - m4 (h). Each metal pad gets the kit's enclosure: 'all' on every side
# plus 'dir' along its layer's routing direction.
proc lay::via {v x y} {
    lassign [r $v] size lo_all lo_dir hi_all hi_dir
    set lo [dict get {v1 m1 v2 m2 v3 m3} $v]
    set hi [dict get {v1 m2 v2 m3 v3 m4} $v]
    set h [expr {$size / 2.0}]
    foreach {layer all dir} [list $lo $lo_all $lo_dir $hi $hi_all $hi_dir] {
        if {$layer in {m1 m3}} {
            set w [expr {$size + 2*$all}]; set t [expr {$size + 2*($all + $dir)}]
            rect $layer [expr {$x - $w/2}] [expr {$y - $t/2}] [expr {$x + $w/2}] [expr {$y + $t/2}]
        } else {
            set w [expr {$size + 2*($all + $dir)}]; set t [expr {$size + 2*$all}]
            rect $layer [expr {$x - $w/2}] [expr {$y - $t/2}] [expr {$x + $w/2}] [expr {$y + $t/2}]
        }
    }
    rect $v [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Label a rectangle (a port when index > 0).
proc lay::label {text layer x1 y1 x2 y2 {index 0}} {
    setbox $x1 $y1 $x2 $y2
    magic::label $text c [ly $layer]
    if {$index > 0} {
        port make $index
    }
}

# ---------------------------------------------------------------- devices
# A device definition from the kit's generator (type n|p, W, L, gate contact on the
# top or bottom side) and its geometry relative to the device origin: diffusion,
# gate-contact metal1 pad, its poly, the far gate end, metal1 strips (left, right).
proc lay::devdef {type w l side} {
    variable devs
    variable cur
    set key [list $type $w $l $side]
    if {[dict exists $devs $key]} { return [dict get $devs $key] }
    set gen [k gen $type]
    set args [dict merge [k gen_args] [list w $w l $l] \
        [dict get {top {topc 1 botc 0} bot {topc 0 botc 1} none {topc 0 botc 0}} $side]]
    set back $cur
    edit lay_scratch
    box values 0 0 0 0
    magic::gencell $gen lay_tmp {*}$args
    set def [instance list celldef lay_tmp]
    select cell lay_tmp
    delete
    load $def
    set g [dict create def $def w $w l $l]
    set dt [expr {$type eq "n" ? "nfet" : "pfet"}]
    set gate [lay::bbox_of $dt -20 -20 20 20]
    lassign $gate gx1 gy1 gx2 gy2
    dict set g gate $gate
    set dt [expr {$type eq "n" ? "ndiff,ndiffc,nfet" : "pdiff,pdiffc,pfet"}]
    dict set g diff [lay::bbox_of $dt -20 -20 20 20]
    dict set g strip_l [lay::bbox_of [ly m1all] -20 $gy1 $gx1 $gy2]
    dict set g strip_r [lay::bbox_of [ly m1all] $gx2 $gy1 20 $gy2]
    if {$side eq "none"} {
        # no gate contact: the gate is reached through its poly (both ends bare)
        dict set g gend_top [lay::bbox_of poly -20 $gy2 20 20]
        dict set g gend_bot [lay::bbox_of poly -20 -20 20 $gy1]
    } elseif {$side eq "top"} {
        dict set g gpad [lay::bbox_of [ly m1all] $gx1 $gy2 $gx2 20]
        dict set g gpoly [lay::bbox_of poly,pc -20 $gy2 20 20]
        dict set g gend [lay::bbox_of poly -20 -20 20 $gy1]
    } else {
        dict set g gpad [lay::bbox_of [ly m1all] $gx1 -20 $gx2 $gy1]
        dict set g gpoly [lay::bbox_of poly,pc -20 -20 20 $gy1]
        dict set g gend [lay::bbox_of poly -20 $gy2 20 20]
    }
    if {$type eq "p"} { dict set g well [lay::bbox_of nwell -20 -20 20 20] }
    # the gate pad's full metal1 extent (the window above clipped it to the gate width)
    if {$side ne "none"} {
        lassign [dict get $g gpad] a b c d
        dict set g gpad [lay::bbox_of [ly m1all] -20 $b 20 $d]
    }
    edit $back
    dict set devs $key $g
    return $g
}

# Bounding box (um) of the given layers within a window of the loaded cell.
proc lay::bbox_of {layers x1 y1 x2 y2} {
    select clear
    setbox $x1 $y1 $x2 $y2
    select area $layers
    set bb [select bbox]
    select clear
    if {[llength $bb] != 4} { error "lay: no $layers in window" }
    lassign $bb a b c d
    list [um $a] [um $b] [um $c] [um $d]
}

proc lay::place {def inst x y {orient ""}} {
    box values [iu $x] [iu $y] [iu $x] [iu $y]
    if {$orient eq ""} {
        set i [getcell $def child 0 0 parent [iu $x] [iu $y]]
    } else {
        set i [getcell $def $orient child 0 0 parent [iu $x] [iu $y]]
    }
    select cell $i
    identify $inst
    select clear
    return $inst
}

# Size of a schematic device: {type w l}. ::lay::sizes is cell -> inst -> {type w l},
# read from the schematic netlist by the lab, so layout and schematic share one source.
proc lay::size {cell inst} {
    if {![dict exists $::lay::sizes $cell $inst]} { error "lay: no size for $cell/$inst (schematic has: [dict keys [dict get $::lay::sizes $cell]])" }
    dict get $::lay::sizes $cell $inst
}

# ---------------------------------------------------------------- via stacks
# A pin's via stack at a gate contact: via1 + via2, the metal2 pad grown to the
# minimum area away from the rail (grow: up|down).
proc lay::stack {x y grow} {
    via v1 $x $y
    via v2 $x $y
    lassign [stack_m2 $grow] y1 y2
    lassign [r v2] s a d
    set w [expr {$s + 2*($a + $d)}]
    rect m2 [expr {$x - $w/2}] [expr {$y + $y1}] [expr {$x + $w/2}] [expr {$y + $y2}]
}
# metal2 extent of a stack relative to its centre: {below above}
proc lay::stack_m2 {grow} {
    lassign [r v1] s1 a1 d1 b1 e1
    lassign [r v2] s2 a2 d2 b2 e2
    set w [expr {$s2 + 2*($a2 + $d2)}]
    set h0 [expr {max($s1 + 2*$b1, $s2 + 2*$a2)}]
    set h [expr {max($h0, ceil(200.0 * [r area_m2] / $w) / 200.0)}]
    if {$grow eq "up"} { return [list [expr {-$h0/2}] [expr {$h - $h0/2}]] }
    return [list [expr {$h0/2 - $h}] [expr {$h0/2}]]
}
# Where a gate contact carries its via stack: {stack_y y_near y_far} relative to the
# device origin. The stack sits far enough from the diffusion that its metal1 clears
# the strips' ends; the contact's metal1 runs from its own near edge to the stack.
proc lay::gate_reach {G type} {
    lassign [dict get $G gpad] gx1 gy1 gx2 gy2
    lassign [dict get $G strip_l] s1 sy1 s2 sy2
    set sm [stack_m1]
    set w [expr {$gx2 - $gx1}]
    set amin [expr {[r area_m1] / $w}]
    if {$type eq "p"} {
        set ys [expr {max(($gy1 + $gy2)/2.0, $sy2 + [r m1_s] + $sm)}]
        set far [expr {max($gy2, $ys + $sm, $gy1 + $amin)}]
        return [list $ys $gy1 [snap [expr {ceil($far * 200) / 200.0}]]]
    }
    set ys [expr {min(($gy1 + $gy2)/2.0, $sy1 - [r m1_s] - $sm)}]
    set far [expr {min($gy1, $ys - $sm, $gy2 - $amin)}]
    return [list $ys [snap [expr {floor($far * 200) / 200.0}]] $gy2]
}
# metal1 pad of a rail via on a strip: {width height}
proc lay::rail_pad {} {
    set w [expr {[lindex [r v1] 0] + 2*[lindex [r v1] 1]}]
    set h [expr {max(2*[stack_m1], ceil(200.0 * [r area_m1] / $w) / 200.0)}]
    list $w $h
}
proc lay::stack_m1 {} { lassign [r v1] s a d; expr {$s/2.0 + $a + $d} }
proc lay::track_w {} { lassign [r v2] s a d; expr {max([r m2_w], $s + 2*$a, [lindex [r v1] 0] + 2*[lindex [r v1] 3])} }

# ---------------------------------------------------------------- row frame
# y levels shared by every row cell, from the kit's rules and the devices of all cells.
proc lay::frame {} {
    variable F
    if {[dict size $F]} { return $F }
    set th [r tap_h]
    set tm [r tap_m1]
    set ypt [expr {$th / 2.0}]
    set rw [r rail_w]
    set tw [track_w]
    set wpmin 1e9; set wnmin 1e9
    set nwe [r nw_pdiff_e]
    set ncons {}; set pcons {}
    dict for {cell insts} $::lay::sizes {
        dict for {inst sz} $insts {
            lassign $sz type w l
            if {$type eq "n"} { set wnmin [expr {min($wnmin, $w)}] } else { set wpmin [expr {min($wpmin, $w)}] }
            set G [devdef $type $w $l [expr {$type eq "p" ? "top" : "bot"}]]
            lassign [dict get $G diff] dx1 dy1 dx2 dy2
            lassign [dict get $G gpoly] px1 py1 px2 py2
            lassign [gate_reach $G $type] gc b1 b2
            if {$type eq "n"} {
                # depths below the diffusion top
                lassign [stack_m2 down] m2lo m2hi
                set m1b [expr {min($b1, $gc - [stack_m1])}]
                lappend ncons [list [expr {$dy2 - $m1b}] [expr {$dy2 - $py1}] [expr {$dy2 - $dy1}] [expr {$dy2 - ($gc + $m2lo)}]]
            } else {
                lassign [stack_m2 up] m2lo m2hi
                set nwe [expr {max($nwe, $dy1 - [lindex [dict get $G well] 1])}]
                set m1t [expr {max($b2, $gc + [stack_m1])}]
                lappend pcons [list [expr {$m1t - $dy1}] [expr {$py2 - $dy1}] [expr {$dy2 - $dy1}] [expr {$gc + $m2hi - $dy1}]]
            }
        }
    }
    set yNt 0
    foreach c $ncons {
        lassign $c m1d pd dd m2d
        set yNt [expr {max($yNt, $ypt + $tm/2 + [r m1_s] + $m1d, $th + [r poly_tap_s] + $pd, \
                           $th + [r diff_tap_s] + $dd, [r m2_edge] + $m2d)}]
    }
    set yNt [snap [expr {ceil($yNt * 100) / 100.0}]]
    set yVSS [expr {$yNt - $wnmin / 2.0}]
    # middle channel: the lowest track clears the VSS rail, the highest the VDD rail
    set nt [k tracks]
    set tp [r track_p]
    lassign [rail_pad] - rph
    set hv [stack_m1]
    set t0 [expr {max($yVSS + $rw/2 + [r m2_s] + $tw/2, $yNt + [r ext_min], $yVSS - $hv + $rph + [r m1_s] + $hv)}]
    set tracks {}
    for {set i 0} {$i < $nt} {incr i} { lappend tracks [snap [expr {$t0 + $i * $tp}]] }
    set ttop [lindex $tracks end]
    set yPb [expr {max($ttop + [r ext_min], $ttop + $tw/2 + [r m2_s] + $rw/2 - $wpmin/2.0, \
                       $ttop + $hv + [r m1_s] + $rph - $hv - $wpmin/2.0, \
                       $yNt + [r ndiff_nw_s] + $nwe)}]
    set yPb [snap [expr {ceil($yPb * 100) / 100.0}]]
    set yVDD [expr {$yPb + $wpmin / 2.0}]
    # n-tap above the P devices' gate contacts
    set tlo 0
    foreach c $pcons {
        lassign $c m1u pu du m2u
        set tlo [expr {max($tlo, $yPb + $m1u + [r m1_s] + $tm/2 - $th/2, $yPb + $pu + [r poly_tap_s], \
                           $yPb + $du + [r diff_tap_s])}]
    }
    set yNtap [expr {$tlo + $th / 2.0}]
    set H [expr {$tlo + $th + [r nw_ntap_e]}]
    foreach c $pcons { set H [expr {max($H, $yPb + [lindex $c 3] + [r m2_edge])}] }
    set H [expr {ceil($H * 100.0) / 100.0}]
    set F [dict create H $H ypt $ypt yNt $yNt yPb $yPb yVSS $yVSS yVDD $yVDD yNtap $yNtap tracks $tracks \
               nw_y1 [expr {$yPb - $nwe}]]
    return $F
}

# ---------------------------------------------------------------- taps
# A tap strip (kind ptap|ntap) from x1 to x2 centred on y: diffusion, contact,
# (local interconnect and its contact) and metal1. Contacts are painted last.
proc lay::tap {kind x1 x2 y {dinset 0}} {
    lay::tapbox $kind h $x1 $x2 $y [r tap_c_inset] $dinset
}
proc lay::vtap {kind x y1 y2} {
    lay::tapbox $kind v $y1 $y2 $x [r tap_c_inset]
}
# dir h: along x from a1 to a2 at y = c;  dir v: along y from a1 to a2 at x = c.
proc lay::tapbox {kind dir a1 a2 c inset {dinset 0}} {
    set th [r tap_h]; set cw [r tap_c]; set mw [r tap_m1]
    set b1 [expr {$a1 + $dinset + $inset}]; set b2 [expr {$a2 - $dinset - $inset}]
    set shapes [list \
        $kind [expr {$a1 + $dinset}] [expr {$c - $th/2}] [expr {$a2 - $dinset}] [expr {$c + $th/2}] \
        m1 $a1 [expr {$c - $mw/2}] $a2 [expr {$c + $mw/2}]]
    if {[k has_li]} {
        set lw [r tap_li]; set e [r li_e]
        lappend shapes li [expr {$b1 - $e}] [expr {$c - $lw/2}] [expr {$b2 + $e}] [expr {$c + $lw/2}]
    }
    lappend shapes ${kind}c $b1 [expr {$c - $cw/2}] $b2 [expr {$c + $cw/2}]
    if {[k has_li]} {
        lappend shapes lic $b1 [expr {$c - $cw/2}] $b2 [expr {$c + $cw/2}]
    }
    foreach {l x1 y1 x2 y2} $shapes {
        if {$dir eq "h"} { rect $l $x1 $y1 $x2 $y2 } else { rect $l $y1 $x1 $y2 $x2 }
    }
}

# A closed tap ring (guard ring) whose inner edge is the given box.
proc lay::guard_ring {kind x1 y1 x2 y2} {
    set th [r tap_h]
    set h [expr {$th / 2.0}]
    set inset [r tap_c_inset]
    lay::tap $kind [expr {$x1 - $th}] [expr {$x2 + $th}] [expr {$y1 - $h}]
    lay::tap $kind [expr {$x1 - $th}] [expr {$x2 + $th}] [expr {$y2 + $h}]
    lay::vtap $kind [expr {$x1 - $h}] [expr {$y1 - $th}] [expr {$y2 + $th}]
    lay::vtap $kind [expr {$x2 + $h}] [expr {$y1 - $th}] [expr {$y2 + $th}]
}

# ---------------------------------------------------------------- leaf cells
# The row frame of a leaf cell W wide: taps, rails, n-well, the taps' ties to the
# rails at slot 0.
proc lay::leaf_frame {W} {
    set F [frame]
    set g [r g]
    set H [dict get $F H]
    set yVSS [dict get $F yVSS]; set yVDD [dict get $F yVDD]
    set ypt [dict get $F ypt]; set yNtap [dict get $F yNtap]
    set rw [r rail_w]
    tap ptap 0 $W $ypt [r tap_e]

    tap ntap 0 $W $yNtap [r tap_e]
    rect nwell 0 [dict get $F nw_y1] $W $H
    rect m2 0 [expr {$yVSS - $rw/2}] $W [expr {$yVSS + $rw/2}]
    rect m2 0 [expr {$yVDD - $rw/2}] $W [expr {$yVDD + $rw/2}]
    set x0 [expr {0.5 * $g}]
    set tw1 [r tie_w]
    rect m1 [expr {$x0 - $tw1/2}] $ypt [expr {$x0 + $tw1/2}] $yVSS
    via v1 $x0 $yVSS
    rect m1 [expr {$x0 - $tw1/2}] $yVDD [expr {$x0 + $tw1/2}] $yNtap
    via v1 $x0 $yVDD
}

# spec:  width SLOTS
#        cols {{slot S p {m INST g NET l NET r NET} n {m INST g NET l NET r NET}} ...}
#        tracks {NET ...}              middle-channel nets, top to bottom
#        pins {NAME {slot S ?pad {{COL p|n} ...}?} ...}   in port order
# m names the schematic device (its W/L come from ::lay::sizes); l/r are the nets of
# the left/right strips. vdd on a P strip or vss on an N strip goes to the rail; a gate
# on vdd (P) or vss (N) is tied to its tap (dummies). Equal P and N gate nets share a
# poly line through the middle channel.
proc lay::leaf {name spec} {
    variable cells
    set F [frame]
    set g [r g]
    set H [dict get $F H]
    set W [expr {[dict get $spec width] * $g}]
    edit $name
    set yNt [dict get $F yNt]; set yPb [dict get $F yPb]
    set yVSS [dict get $F yVSS]; set yVDD [dict get $F yVDD]
    set ypt [dict get $F ypt]; set yNtap [dict get $F yNtap]
    set rw [r rail_w]
    set tw [track_w]
    leaf_frame $W
    # ---- devices
    set terms [dict create]   ;# net -> {{x type width} ...} strip terminals off the rails
    set gates [dict create]   ;# {col type} -> {x ycentre net y1 y2}
    set devlist {}
    set i 0
    foreach col [dict get $spec cols] {
        set x [expr {([dict get $col slot] + 0.5) * $g}]
        set pg ""; set ng ""
        foreach type {p n} {
            if {![dict exists $col $type]} continue
            set d [dict get $col $type]
            lassign [size $name [dict get $d m]] st w l
            if {$st ne $type} { error "lay: $name/[dict get $d m] is type $st, placed as $type" }
            set side [expr {$type eq "p" ? "top" : "bot"}]
            set G [devdef $type $w $l $side]
            lassign [dict get $G diff] dx1 dy1 dx2 dy2
            set oy [expr {$type eq "p" ? $yPb - $dy1 : $yNt - $dy2}]
            place [dict get $G def] [dict get $d m] $x $oy
            lappend devlist [list [dict get $d m] $type $w $l $x $oy]
            dict set col $type geom $G
            dict set col $type oy $oy
            lassign [dict get $G gpad] gx1 gy1 gx2 gy2
            # the gate contact, lengthened away from the diffusion to carry a via stack
            # clear of the strips (and to metal1's minimum area)
            lassign [gate_reach $G $type] gy b1 b2
            set gy [expr {$oy + $gy}]
            rect m1 [expr {$x + $gx1}] [expr {$oy + $b1}] [expr {$x + $gx2}] [expr {$oy + $b2}]
            set sm [stack_m1]
            dict set gates [list $i $type] [list $x $gy [dict get $d g] [expr {$gy - $sm}] [expr {$gy + $sm}]]
            if {$type eq "p"} { set pg [dict get $d g] } else { set ng [dict get $d g] }
            foreach s {l r} {
                lassign [dict get $G strip_$s] sx1 sy1 sx2 sy2
                set sx [expr {$x + ($sx1 + $sx2)/2.0}]
                set net [dict get $d $s]
                set rail [expr {$type eq "p" ? "vdd" : "vss"}]
                if {$net eq $rail} {
                    set yr [expr {$type eq "p" ? $yVDD : $yVSS}]
                    via v1 $sx $yr
                    # metal1 to its minimum area, grown away from the gate contact
                    lassign [rail_pad] pw ph
                    set hv [stack_m1]
                    if {$type eq "n"} {
                        rect m1 [expr {$sx - $pw/2}] [expr {$yr - $hv}] [expr {$sx + $pw/2}] [expr {$yr - $hv + $ph}]
                    } else {
                        rect m1 [expr {$sx - $pw/2}] [expr {$yr + $hv - $ph}] [expr {$sx + $pw/2}] [expr {$yr + $hv}]
                    }
                } else {
                    dict lappend terms $net [list $sx $type [expr {$sx2 - $sx1}] [expr {$oy + ($sy1 + $sy2)/2.0}]]
                }
            }
            if {$type eq "p" && [dict get $d g] eq "vdd"} {
                rect m1 [expr {$x + $gx1}] [expr {$oy + $gy1}] [expr {$x + $gx2}] $yNtap
            }
            if {$type eq "n" && [dict get $d g] eq "vss"} {
                rect m1 [expr {$x + $gx1}] $ypt [expr {$x + $gx2}] [expr {$oy + $gy2}]
            }
        }
        if {$pg ne "" && $pg eq $ng} {
            lassign [dict get $col p geom gend] a1 b1 a2 b2
            lassign [dict get $col n geom gend] c1 d1 c2 d2
            # the shared line is as wide as the narrower gate: where the P and N
            # lengths differ, a line of the longer gate's width would pass beside the
            # shorter device's diffusion closer than poly-to-diffusion spacing
            rect poly [expr {$x + max($a1, $c1)}] [expr {[dict get $col n oy] + $d1}] [expr {$x + min($a2, $c2)}] [expr {[dict get $col p oy] + $b2}]
        }
        incr i
    }
    # ---- middle channel: metal1 strip extensions, metal2 tracks (filled from the top)
    set order [dict get $spec tracks]
    set tys [dict get $F tracks]
    if {[llength $order] > [llength $tys]} { error "lay: cell $name needs [llength $order] tracks, the frame has [llength $tys]" }
    set pins [dict get $spec pins]
    set trk [dict create]
    set j 0
    foreach net $order { dict set trk $net [lindex $tys end-$j]; incr j }
    lassign [r v2] v2s v2a v2d v2b v2e
    lassign [r v1] v1s v1a v1d v1b v1e
    set e [expr {max($v2s/2.0 + $v2a + $v2d, $v1s/2.0 + $v1b + $v1e)}]
    dict for {net tl} $terms {
        if {![dict exists $trk $net]} { error "lay: cell $name: net $net has strip terminals but no track" }
        set ty [dict get $trk $net]
        set xs {}
        foreach t $tl {
            lassign $t sx type sw sy
            lappend xs $sx
            rect m1 [expr {$sx - $sw/2}] $ty [expr {$sx + $sw/2}] $sy
            via v1 $sx $ty
        }
        if {[dict exists $pins $net]} { lappend xs [expr {([dict get $pins $net slot] + 0.5) * $g}] }
        set xa [expr {[tcl::mathfunc::min {*}$xs] - $e}]
        set xb [expr {[tcl::mathfunc::max {*}$xs] + $e}]
        set minl [expr {ceil(200.0 * [r area_m2] / $tw) / 200.0}]
        if {$xb - $xa < $minl} { set c [expr {($xa + $xb)/2.0}]; set xa [expr {$c - $minl/2}]; set xb [expr {$c + $minl/2}] }
        rect m2 $xa [expr {$ty - $tw/2}] $xb [expr {$ty + $tw/2}]
    }
    # ---- pins: a metal3 segment at the pin's slot joining its track and gate contacts
    set pininfo [dict create]
    set idx 1
    set m3w [r m3_w]
    set lv [expr {$v2s/2.0 + $v2b + $v2e}]
    dict for {pin pd} $pins {
        set px [expr {([dict get $pd slot] + 0.5) * $g}]
        set ys {}
        if {[dict exists $trk $pin]} {
            set ty [dict get $trk $pin]
            via v2 $px $ty
            lappend ys $ty
        }
        if {[dict exists $pd pad]} {
            foreach pad [dict get $pd pad] {
                lassign [dict get $gates $pad] gx gy gnet g1 g2
                if {$gnet ne $pin} { error "lay: $name pin $pin reaches gate of net $gnet" }
                if {abs($gx - $px) > 1e-6} { rect m1 $gx $g1 $px $g2 }
                stack $px $gy [expr {[lindex $pad 1] eq "p" ? "up" : "down"}]
                lappend ys $gy
            }
        }
        if {[llength $ys] == 0} { error "lay: pin $pin of $name reaches nothing" }
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - $lv}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + $lv}]
        set minl [expr {[r area_m3] / $m3w + 0.01}]
        if {$y2 - $y1 < $minl} {
            set c [expr {($y1 + $y2)/2.0}]
            set y1 [expr {$c - $minl/2.0}]; set y2 [expr {$c + $minl/2.0}]
        }
        set y1 [snap $y1]; set y2 [snap $y2]
        rect m3 [expr {$px - $m3w/2}] $y1 [expr {$px + $m3w/2}] $y2
        label $pin m3 [expr {$px - $m3w/2}] $y1 [expr {$px + $m3w/2}] $y2 $idx
        incr idx
        dict set pininfo $pin [list $px $y1 $y2]
    }
    label vdd m2 0 [expr {$yVDD - $rw/2}] $W [expr {$yVDD + $rw/2}] $idx; incr idx
    label vss m2 0 [expr {$yVSS - $rw/2}] $W [expr {$yVSS + $rw/2}] $idx
    property FIXED_BBOX "0 0 [iu $W] [iu $H]"
    dict set cells $name [dict create w $W h $H pins $pininfo devices $devlist]
    return $name
}

# ---------------------------------------------------------------- rows
# A row of leaf cells abutted left to right, joined by metal4 tracks over the row.
#   items: {{CELL INST {PIN NET ...}} ...}
#   ports: {NET ...} in port order: nets to expose (vdd/vss are the rails)
# Each pin is a metal3 segment at a unique x; a net with two or more pins gets a
# metal4 track (greedy left-edge assignment); its pins' segments reach it by metal3.
proc lay::row {name items ports} {
    variable cells
    set F [frame]
    set H [dict get $F H]
    edit $name
    set x 0.0
    set pins [dict create]   ;# net -> {{x y1 y2 inst pin} ...}
    set insts {}
    foreach it $items {
        lassign $it cell inst map
        set c [dict get $cells $cell]
        place $cell $inst $x 0
        lappend insts [list $inst $cell $x]
        dict for {pin p} [dict get $c pins] {
            if {![dict exists $map $pin]} { error "lay: $inst ($cell) pin $pin not connected" }
            lassign $p px y1 y2
            dict lappend pins [dict get $map $pin] [list [expr {$x + $px}] $y1 $y2 $inst $pin]
        }
        set x [expr {$x + [dict get $c w]}]
    }
    set W $x
    # metal4 tracks
    set p4 [r m4_p]
    set m4w [r m4_w]
    lassign [r v3] v3s v3a v3d v3b v3e
    set e4 [expr {$v3s/2.0 + $v3b + $v3e}]
    set lv3 [expr {$v3s/2.0 + $v3a + $v3d}]
    set ntr [expr {int(floor(($H - 2*[r m4_edge] - $m4w) / $p4)) + 1}]
    set ty0 [expr {[r m4_edge] + $m4w/2.0}]
    set nets {}
    dict for {net pl} $pins {
        if {[llength $pl] < 2} continue
        set xs [lmap p $pl {lindex $p 0}]
        lappend nets [list $net [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    set nets [lsort -real -index 1 $nets]
    set free [lrepeat $ntr -1e9]
    set routes [dict create]
    foreach n $nets {
        lassign $n net xa xb
        set t -1
        for {set i 0} {$i < $ntr} {incr i} {
            if {[lindex $free $i] + $p4 < $xa - $e4} { set t $i; break }
        }
        if {$t < 0} { error "lay: row $name: no free metal4 track for $net" }
        lset free $t [expr {$xb + $e4}]
        set ty [snap [expr {$ty0 + $t * $p4}]]
        dict set routes $net $ty
        rect m4 [expr {$xa - $e4}] [expr {$ty - $m4w/2}] [expr {$xb + $e4}] [expr {$ty + $m4w/2}]
        foreach p [dict get $pins $net] {
            lassign $p px y1 y2
            set m3w [r m3_w]
            rect m3 [expr {$px - $m3w/2}] [expr {min($y1, $ty - $lv3)}] [expr {$px + $m3w/2}] [expr {max($y2, $ty + $lv3)}]
            via v3 $px $ty
        }
    }
    # ports: a metal3 copy of a pin segment carries the label; rails at the left end
    set idx 1
    set portinfo [dict create]
    foreach net $ports {
        if {$net in {vdd vss}} continue
        if {![dict exists $pins $net]} { error "lay: row $name has no pin on net $net" }
        lassign [lindex [dict get $pins $net] 0] px y1 y2
        set m3w [r m3_w]
        rect m3 [expr {$px - $m3w/2}] $y1 [expr {$px + $m3w/2}] $y2
        label $net m3 [expr {$px - $m3w/2}] $y1 [expr {$px + $m3w/2}] $y2 $idx
        dict set portinfo $net [list $px $y1 $y2]
        incr idx
    }
    set rw [r rail_w]
    foreach net {vdd vss} {
        if {$net ni $ports} continue
        set y [dict get $F [expr {$net eq "vdd" ? "yVDD" : "yVSS"}]]
        rect m2 0 [expr {$y - $rw/2}] [r g] [expr {$y + $rw/2}]
        label $net m2 0 [expr {$y - $rw/2}] [r g] [expr {$y + $rw/2}] $idx
        incr idx
    }
    property FIXED_BBOX "0 0 [iu $W] [iu $H]"
    dict set cells $name [dict create w $W h $H pins $portinfo insts $insts routes $routes]
    return $name
}
