# Lab 6 layout-rule script (Magic Tcl): the PUF pair's own design rules, which no
# DRC deck knows. Run inside Magic in the folder holding the layout's .mag files;
# the caller sets ::rules::cfg (dict: top ring dummy stage guard_diff guard_metal
# max_gap) before sourcing this file. Prints one line per rule:
#   @RULE <name> PASS|FAIL <detail>        (a name may hold a space: dummy ties)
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
#   dummy ties  every terminal (gate, drain, source, body) of every device of every
#            dummy cell is on a rail (vdd or vss): read from Magic's extraction of the
#            flattened block, whose nets carry only the block's own pin names, so a
#            dummy's own rail labels name nothing; a terminal on a floating node or on
#            a signal net fails, named with its dummy and device
# Optional cfg keys: rails (default {vdd vss}), extract_style (a Magic command that
# selects the kit's extraction style, e.g. {extract style ngspice()}).
namespace eval rules {
    variable mags [dict create]
}

# ------------------------------------------------------------ reading .mag files
# A cell's uses ({def inst transform box}), rectangles per layer, labels ({layer x1
# y1 x2 y2 text}) and properties (coordinates in 5 nm units).
proc rules::mag {cell} {
    variable mags
    if {[dict exists $mags $cell]} { return [dict get $mags $cell] }
    set f [open $cell.mag r]
    set text [read $f]
    close $f
    set d [dict create uses {} rects {} props {} labels {}]
    set rects [dict create]
    set layer ""
    set use ""
    set boxed 0
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^use (\S+)\s+(\S+)} $line -> def inst]} { set use [list $def $inst]; set boxed 0; continue }
        # a use: {def inst transform ?box?}, its box (the line after the transform)
        # in the child's coordinates
        if {$use ne "" && [regexp {^transform (.*)$} $line -> t]} {
            dict lappend d uses [list {*}$use $t]
            set use ""
            set boxed 1
            continue
        }
        if {$boxed && [regexp {^box (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c e]} {
            set us [dict get $d uses]
            lset us end [list {*}[lindex $us end] [list $a $b $c $e]]
            dict set d uses $us
            set boxed 0
            continue
        }
        set boxed 0
        if {$layer eq "labels" && [regexp {^[rf]label (\S+) (?:s )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) (.*)$} $line -> ly a b c e rest]} {
            dict lappend d labels [list $ly $a $b $c $e [lindex [split [string trim $rest]] end]]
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
        rules::dummy_ties $top $dums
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
    set flat [mag [flat_copy $top]]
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
    # ---- dummy ties, on the extraction of the flattened layout
    rules::dummy_ties $top $dums
}

# The flattened copy of the top cell (made once): no labels but the top cell's own,
# so that an extracted net is named only by a pin of the block. Returns its name.
proc rules::flat_copy {top} {
    variable flat_done
    if {[info exists flat_done]} { return rules_flat }
    flatten -nolabels rules_flat
    load rules_flat
    foreach lb [dict get [mag $top] labels] {
        lassign $lb layer a b c e text
        # .mag coordinates are internal units ('i'); box values alone would read lambda
        box values ${a}i ${b}i ${c}i ${e}i
        magic::label $text c $layer
    }
    save rules_flat
    set flat_done 1
    return rules_flat
}

# ------------------------------------------------------------ dummy ties
proc rules::dummy_ties {top dums} {
    variable cfg
    set rails [expr {[dict exists $cfg rails] ? [dict get $cfg rails] : {vdd vss}}]
    if {[llength $dums] == 0} {
        rules::say "dummy ties" 0 "no [dict get $cfg dummy] cell in $top to check"
        return
    }
    set flat [flat_copy $top]
    load $flat
    if {[dict exists $cfg extract_style]} { eval [dict get $cfg extract_style] }
    extract no all
    extract all
    set ext [ext_read [read_text $flat.ext]]
    # every drawn device of each dummy, by its box in the top cell's coordinates
    set dummies {}
    foreach d $dums {
        lassign $d inst t box
        lappend dummies [list $inst $box [device_boxes [dict get $cfg dummy] $t]]
    }
    lassign [ties $ext $dummies $rails] ok detail
    rules::say "dummy ties" $ok $detail
}

proc rules::read_text {path} {
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

# The device cells (generator cells) under a cell: {{path box} ...}, path the
# instance names from the cell down (M1, or xa/M1 deeper), box in the
# coordinates of transform t.
proc rules::device_boxes {cell t {path ""}} {
    set out {}
    foreach u [dict get [mag $cell] uses] {
        lassign $u def inst ut box
        set ct [compose $t $ut]
        set p [expr {$path eq "" ? $inst : "$path/$inst"}]
        if {[dict exists [dict get [mag $def] props] gencell]} {
            if {$box eq ""} { error "use $inst of $def in $cell has no box" }
            lappend out [list $p [tbox $ct $box]]
        } else {
            lappend out {*}[device_boxes $def $ct $p]
        }
    }
    return $out
}

# Magic's .ext text of a flat cell: {devices {{model x y {body gate t1 t2 ..}} ..}
# names {node {name ..} ..}} (a node's names: its own and its equiv names).
proc rules::ext_read {text} {
    set devices {}
    set names [dict create]
    foreach line [split $text \n] {
        if {[regexp {^device\s} $line]} {
            # device <class> <model> x1 y1 x2 y2 [param=value ..] "body" "gate" perim attrs "t1" perim attrs ..
            set f [split [regsub -all {\s+} [string trim $line] " "] " "]
            set model [lindex $f 2]
            lassign [lrange $f 3 6] x1 y1
            set i 7
            while {$i < [llength $f] && [regexp {^[A-Za-z_]\w*=} [lindex $f $i]]} { incr i }
            set terms [list [string trim [lindex $f $i] \"]]
            for {incr i} {$i < [llength $f]} {incr i 3} { lappend terms [string trim [lindex $f $i] \"] }
            lappend devices [list $model $x1 $y1 $terms]
        } elseif {[regexp {^node "([^"]*)"} $line -> n]} {
            dict lappend names $n $n
        } elseif {[regexp {^equiv "([^"]*)" "([^"]*)"} $line -> a b]} {
            dict lappend names $a $b
            dict lappend names $b $a
        }
    }
    dict create devices $devices names $names
}

# The dummy-tie rule on an extraction: dummies {{inst box {{dev box} ..}} ..}.
# Every extracted device inside a dummy's box must be one of its drawn devices (as
# many as drawn), and each of its terminals on a node named by a rail. Returns
# {ok detail}.
proc rules::ties {ext dummies rails} {
    set names [dict get $ext names]
    set devs [dict get $ext devices]
    # terminals of each node over the whole block, to tell floating from signal nodes
    set uses [dict create]
    foreach d $devs {
        foreach n [lindex $d 3] { dict incr uses $n }
    }
    set notes {}; set nterm 0; set ndev 0; set per [dict create]
    foreach dm $dummies {
        lassign $dm inst box dboxes
        set found {}
        foreach d $devs {
            lassign $d model x y terms
            if {![inside $x $y $box]} continue
            set who ""
            foreach db $dboxes {
                if {[inside $x $y [lindex $db 1]]} { set who [lindex $db 0]; break }
            }
            if {$who eq ""} { lappend notes "$inst: an extracted $model at ($x, $y) is none of its drawn devices"; continue }
            lappend found $who
            set role [list body gate source drain]
            set k 0
            foreach n $terms {
                set r [expr {$k < 4 ? [lindex $role $k] : "terminal [expr {$k + 1}]"}]
                incr k; incr nterm
                set rail ""
                foreach a [expr {[dict exists $names $n] ? [dict get $names $n] : [list $n]}] {
                    if {$a in $rails} { set rail $a; break }
                }
                if {$rail ne ""} { dict incr per $rail; continue }
                set named [lsearch -inline -not -regexp [expr {[dict exists $names $n] ? [dict get $names $n] : [list $n]}] {#$}]
                set others [expr {[dict get $uses $n] - 1}]
                if {$named ne ""} {
                    lappend notes "$inst/$who $r on the signal net $named, not a rail"
                } elseif {$others == 0} {
                    lappend notes "$inst/$who $r floating (node $n reaches no other terminal and no pin)"
                } else {
                    lappend notes "$inst/$who $r on the unnamed net $n (with $others other device terminals), not a rail"
                }
            }
        }
        incr ndev [llength $found]
        foreach db $dboxes {
            set c [llength [lsearch -all -exact $found [lindex $db 0]]]
            if {$c != 1} { lappend notes "$inst/[lindex $db 0]: $c extracted devices, 1 drawn" }
        }
    }
    if {[llength $notes]} {
        set t [join [lrange $notes 0 5] "; "]
        if {[llength $notes] > 6} { append t "; ... ([llength $notes] in all)" }
        return [list 0 $t]
    }
    set split [join [lmap r $rails {string cat [expr {[dict exists $per $r] ? [dict get $per $r] : 0}] " on " $r}] ", "]
    set nd [llength $dummies]
    list 1 "$nterm terminals (gate, drain, source, body) of $ndev devices in $nd [expr {$nd == 1 ? {dummy} : {dummies}}], all on a rail ($split)"
}

proc rules::inside {x y box} {
    lassign $box x1 y1 x2 y2
    expr {$x >= $x1 && $x <= $x2 && $y >= $y1 && $y <= $y2}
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
