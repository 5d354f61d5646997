# Lab 6 layout-rule script (Magic Tcl): the PUF pair's own design rules, which no
# DRC deck knows. Run inside Magic in the folder holding the layout's .mag files;
# the caller sets ::rules::cfg (dict: top ring dummy stage guard_diff guard_metal
# max_gap) before sourcing this file. Prints one line per rule:
#   @RULE <name> PASS|FAIL <detail>
# Rules:
#   dummies  every ring instance has a dummy cell abutting each end of its stage row
#            (the row of its stage cells: same height, flush with the ring's ends), in
#            the same orientation as that row, holding the stage's devices (same
#            count, W, L)
#   guard    a closed guard ring (tap diffusion and its metal1) surrounds each ring
#            with its dummies: all four sides present, no gap along any side
#   mirror   the two rings (with their dummies) are mirror images about the
#            horizontal axis between them: every device of one has a device of the
#            same type, W and L at the mirrored position with the mirrored orientation
namespace eval rules {
    variable mags [dict create]
}

# ------------------------------------------------------------ reading .mag files
# A cell's uses, rectangles per layer and properties (coordinates in 5 nm units).
proc rules::mag {cell} {
    variable mags
    if {[dict exists $mags $cell]} { return [dict get $mags $cell] }
    set f [open $cell.mag r]
    set text [read $f]
    close $f
    set d [dict create uses {} rects {} props {}]
    set rects [dict create]
    set layer ""
    set use ""
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^use (\S+)\s+(\S+)} $line -> def inst]} { set use [list $def $inst]; continue }
        if {$use ne "" && [regexp {^transform (.*)$} $line -> t]} {
            dict lappend d uses [list {*}$use $t]
            set use ""
            continue
        }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c e] && $layer ni {checkpaint properties labels}} {
            dict lappend rects $layer [list $a $b $c $e]
            continue
        }
        if {$layer eq "properties" && [regexp {^string (\S+) (.*)$} $line -> k v]} {
            dict set d props $k $v
        }
    }
    dict set d rects $rects
    dict set mags $cell $d
    return $d
}

# compose transforms {a b c d e f}: x' = a x + b y + c, y' = d x + e y + f
proc rules::compose {outer inner} {
    lassign $outer a b c d e f
    lassign $inner A B C D E F
    list [expr {$a*$A + $b*$D}] [expr {$a*$B + $b*$E}] [expr {$a*$C + $b*$F + $c}] \
         [expr {$d*$A + $e*$D}] [expr {$d*$B + $e*$E}] [expr {$d*$C + $e*$F + $f}]
}
proc rules::xf {t x y} {
    lassign $t a b c d e f
    list [expr {$a*$x + $b*$y + $c}] [expr {$d*$x + $e*$y + $f}]
}
proc rules::tbox {t box} {
    lassign $box x1 y1 x2 y2
    lassign [xf $t $x1 $y1] p q
    lassign [xf $t $x2 $y2] r s
    list [expr {min($p,$r)}] [expr {min($q,$s)}] [expr {max($p,$r)}] [expr {max($q,$s)}]
}
proc rules::bbox {cell} {
    set p [dict get [mag $cell] props]
    if {![dict exists $p FIXED_BBOX]} { error "cell $cell has no FIXED_BBOX" }
    dict get $p FIXED_BBOX
}

# Devices under a transform: {{type w l x y a b d e} ...} (origin and orientation).
proc rules::devices {cell t} {
    set p [dict get [mag $cell] props]
    if {[dict exists $p gencell]} {
        set par [dict get $p parameters]
        set type [expr {[regexp {nfet|nmos} [dict get $p gencell]] ? "n" : "p"}]
        lassign [xf $t 0 0] x y
        lassign $t a b c d e f
        return [list [list $type [dict get $par w] [dict get $par l] $x $y $a $b $d $e]]
    }
    set out {}
    foreach u [dict get [mag $cell] uses] {
        lassign $u def inst ut
        lappend out {*}[rules::devices $def [compose $t $ut]]
    }
    return $out
}

proc rules::say {name ok detail} {
    puts "@RULE $name [expr {$ok ? {PASS} : {FAIL}}] $detail"
}

# ------------------------------------------------------------ the rules
proc rules::run {} {
    variable cfg
    set top [dict get $cfg top]
    set ring [dict get $cfg ring]; set dummy [dict get $cfg dummy]; set stage [dict get $cfg stage]
    set I {1 0 0 0 1 0}
    load $top
    set uses [dict get [mag $top] uses]
    set rings {}; set dums {}
    foreach u $uses {
        lassign $u def inst t
        if {$def eq $ring} { lappend rings [list $inst $t [tbox $t [bbox $ring]]] }
        if {$def eq $dummy} { lappend dums [list $inst $t [tbox $t [bbox $dummy]]] }
    }
    if {[llength $rings] != 2} {
        rules::say dummies 0 "expected 2 ring instances of $ring in $top, found [llength $rings]"
        rules::say guard 0 "no ring pair to check"
        rules::say mirror 0 "no ring pair to check"
        return
    }
    # ---- dummies
    set stagedev [lsort [lmap d [devices $stage $I] {lrange $d 0 2}]]
    set ok 1; set notes {}
    set blocks {}
    set dw [expr {[lindex [bbox $dummy] 2] - [lindex [bbox $dummy] 0]}]
    foreach r $rings {
        lassign $r inst t box
        lassign $box x1 y1 x2 y2
        # the stage row: the band of the ring's stage cells, and their orientation
        set sy1 ""; set sy2 ""; set st ""
        foreach u [dict get [mag $ring] uses] {
            lassign $u def sinst ut
            if {$def ne $stage} continue
            set ct [compose $t $ut]
            lassign [tbox $ct [bbox $stage]] - b - e
            if {$sy1 eq "" || $b < $sy1} { set sy1 $b }
            if {$sy2 eq "" || $e > $sy2} { set sy2 $e }
            set st $ct
        }
        if {$st eq ""} { set ok 0; lappend notes "$inst: no $stage cells"; continue }
        # the block a guard ring must enclose: the ring and the places of its dummies
        set blk [list [expr {$x1 - $dw}] $y1 [expr {$x2 + $dw}] $y2]
        set members [list $inst]
        foreach side {left right} {
            set found ""
            foreach d $dums {
                lassign $d dinst dt dbox
                lassign $dbox a b c e
                if {$b != $sy1 || $e != $sy2} continue
                if {($side eq "left" && $c == $x1) || ($side eq "right" && $a == $x2)} { set found $d }
            }
            if {$found eq ""} {
                set ok 0; lappend notes "$inst: no dummy at the $side end"
                continue
            }
            lassign $found dinst dt dbox
            # same orientation as the stage row (mirrored row -> mirrored dummy)
            if {[lindex $dt 4] != [lindex $st 4] || [lindex $dt 0] != [lindex $st 0]} {
                set ok 0; lappend notes "$dinst: orientation differs from $inst"
            }
            set dd [lsort [lmap x [devices $dummy $I] {lrange $x 0 2}]]
            if {$dd ne $stagedev} { set ok 0; lappend notes "$dinst: devices {$dd} are not the stage's {$stagedev}" }
            lappend members $dinst
        }
        lappend blocks [list $inst $blk $members]
    }
    rules::say dummies $ok [expr {$ok ? "each ring has a stage-shaped dummy at both ends ([llength $dums] dummies)" : [join $notes "; "]}]
    # ---- guard rings, on the flattened layout
    flatten rules_flat
    load rules_flat
    save rules_flat
    set flat [mag rules_flat]
    set ok 1; set notes {}
    foreach b $blocks {
        lassign $b inst blk
        foreach {what types} [list diffusion [dict get $cfg guard_diff] metal1 [dict get $cfg guard_metal]] {
            set rs {}
            foreach ty $types {
                if {[dict exists $flat rects $ty]} { lappend rs {*}[dict get $flat rects $ty] }
            }
            set res [guard_loop $rs $blk [dict get $cfg max_gap]]
            if {$res ne ""} { set ok 0; lappend notes "$inst guard $what: $res" }
        }
    }
    rules::say guard $ok [expr {$ok ? "a closed guard ring (diffusion and metal1) around each ring" : [join $notes "; "]}]
    # ---- mirror images
    lassign $blocks ba bb
    lassign $ba ia blka ma
    lassign $bb ib blkb mb
    set da {}; set db {}
    foreach u $uses {
        lassign $u def inst t
        if {$inst in $ma} { lappend da {*}[devices $def $t] }
        if {$inst in $mb} { lappend db {*}[devices $def $t] }
    }
    # axis halfway between the two blocks' centres
    set ym2 [expr {([lindex $blka 1] + [lindex $blka 3] + [lindex $blkb 1] + [lindex $blkb 3]) / 2}]
    set want {}
    foreach d $da {
        lassign $d type w l x y a b c e
        lappend want [list $type $w $l $x [expr {$ym2 - $y}] $a $b [expr {-$c}] [expr {-$e}]]
    }
    set want [lsort $want]; set have [lsort $db]
    if {[llength $da] == 0} {
        rules::say mirror 0 "no devices in $ia"
    } elseif {$want eq $have} {
        rules::say mirror 1 "$ia and $ib: [llength $da] devices each, sizes and orientations mirror about y = [expr {$ym2 / 400.0}] um"
    } else {
        set miss 0; set extra 0
        foreach w $want { if {[lsearch -exact $have $w] < 0} { incr miss } }
        foreach h $have { if {[lsearch -exact $want $h] < 0} { incr extra } }
        rules::say mirror 0 "$ia has [llength $da] devices, $ib [llength $db]: $miss of $ia's without a mirrored twin in $ib, $extra of $ib's without one in $ia"
    }
}

# A closed rectangular loop of rects around blk: the nearest rect outside each side
# (within 'reach' units), its centre line, and full coverage of each side's centre line
# between the other two sides. Returns "" when closed, else what is wrong.
proc rules::guard_loop {rs blk reach} {
    lassign $blk x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2}]; set cy [expr {($y1 + $y2) / 2}]
    # nearest rect below/above crossing x = cx; left/right crossing y = cy
    set side [dict create]
    foreach r $rs {
        lassign $r a b c d
        if {$a <= $cx && $c >= $cx} {
            if {$d <= $y1 && $d >= $y1 - $reach} {
                if {![dict exists $side bottom] || $d > [lindex [dict get $side bottom] 3]} { dict set side bottom $r }
            }
            if {$b >= $y2 && $b <= $y2 + $reach} {
                if {![dict exists $side top] || $b < [lindex [dict get $side top] 1]} { dict set side top $r }
            }
        }
        if {$b <= $cy && $d >= $cy} {
            if {$c <= $x1 && $c >= $x1 - $reach} {
                if {![dict exists $side left] || $c > [lindex [dict get $side left] 2]} { dict set side left $r }
            }
            if {$a >= $x2 && $a <= $x2 + $reach} {
                if {![dict exists $side right] || $a < [lindex [dict get $side right] 0]} { dict set side right $r }
            }
        }
    }
    foreach s {bottom top left right} {
        if {![dict exists $side $s]} { return "no $s side" }
    }
    # centre lines (x2 of a tile is exclusive in Magic's tiling: use the mid line)
    set yb [expr {([lindex [dict get $side bottom] 1] + [lindex [dict get $side bottom] 3]) / 2.0}]
    set yt [expr {([lindex [dict get $side top] 1] + [lindex [dict get $side top] 3]) / 2.0}]
    set xl [expr {([lindex [dict get $side left] 0] + [lindex [dict get $side left] 2]) / 2.0}]
    set xr [expr {([lindex [dict get $side right] 0] + [lindex [dict get $side right] 2]) / 2.0}]
    foreach {s dir pos lo hi} [list bottom h $yb $xl $xr top h $yt $xl $xr left v $xl $yb $yt right v $xr $yb $yt] {
        set iv {}
        foreach r $rs {
            lassign $r a b c d
            if {$dir eq "h" && $b <= $pos && $d >= $pos} { lappend iv [list $a $c] }
            if {$dir eq "v" && $a <= $pos && $c >= $pos} { lappend iv [list $b $d] }
        }
        set gap [rules::first_gap [lsort -real -index 0 $iv] $lo $hi]
        if {$gap ne ""} { return "$s side open at [expr {$gap / 200.0}] um" }
    }
    return ""
}

# First uncovered point of [lo, hi] by the sorted intervals, or "".
proc rules::first_gap {iv lo hi} {
    set at $lo
    foreach i $iv {
        lassign $i a b
        if {$a > $at} { return $at }
        if {$b > $at} { set at $b }
        if {$at >= $hi} { return "" }
    }
    expr {$at >= $hi ? "" : $at}
}
