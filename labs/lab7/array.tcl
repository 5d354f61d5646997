# Lab 7 array bench: the transistor-level 8x8 array (design/common/xschem/sram8x8)
# with bench periphery in the kit's devices: a PMOS precharge and equaliser per
# column (gate pchb), an NMOS write driver on each bit line (bl low writes 0, blb
# low writes 1), ideal word-line and control sources. A read senses the bit-line
# difference v(bl) - v(blb) at a strobe just before the word line falls: its sign
# is the bit, and a difference smaller than sense_frac * VDD is an unreadable bit.
# Words are rows: one cycle writes or reads all eight columns of a row.
namespace eval array8 {
    variable rows 8
    variable cols 8
    # one cycle, in ns: precharge until t_pre; drivers on t_drv..t_drv_off; word
    # line t_wl..t_wl_off; strobe at t_strobe (reads); edges t_edge
    variable timing {period 3.0 t_pre 0.8 t_drv 0.85 t_wl 1.0 t_strobe 2.3 t_wl_off 2.4 t_drv_off 2.6 t_edge 0.05}
    variable sense_frac 0.10
    # periphery sizes in units of the kit's minimum width (bench devices, not the cell)
    variable pre_w 3.0
    variable drv_w 4.0
    # bit-line load of the bench: the rest of a longer column (a 64-row column of
    # this cell is ~20 fF of junction and wire); without it the eight-row bit line
    # is so light that the precharge gates kick it above VDD
    variable c_bl 20e-15
}

# Patterns: name -> bit of cell (r, c).
proc array8::bit {pattern r c} {
    switch -- $pattern {
        all0    { return 0 }
        all1    { return 1 }
        checker { return [expr {($r + $c) % 2}] }
        checkerb { return [expr {1 - ($r + $c) % 2}] }
        default { rp::fail BAD_INPUT "unknown pattern $pattern" }
    }
}

# The operation list of a form: each op {w|r row word pattern_label}, word = 8 bits (c = 0..7).
# Short: checkerboard and its inverse (every cell holds both values, every neighbour
# differs). Full: all-0, all-1, checkerboard, inverse, then March C- on row words
# (up(w0); up(r0,w1); up(r1,w0); down(r0,w1); down(r1,w0); up(r0)).
proc array8::sequence {form} {
    variable rows
    variable cols
    set pats [expr {$form eq "short" ? {checker checkerb} : {all0 all1 checker checkerb}}]
    set ops {}
    foreach p $pats {
        for {set r 0} {$r < $rows} {incr r} { lappend ops [list w $r [array8::word $p $r] $p] }
        for {set r 0} {$r < $rows} {incr r} { lappend ops [list r $r [array8::word $p $r] $p] }
    }
    if {$form eq "full"} {
        set z [string repeat 0 $cols]
        set o [string repeat 1 $cols]
        set up {}; for {set r 0} {$r < $rows} {incr r} { lappend up $r }
        set down [lreverse $up]
        foreach r $up { lappend ops [list w $r $z march] }
        foreach {order rd wr} [list $up $z $o $up $o $z $down $z $o $down $o $z] {
            foreach r $order { lappend ops [list r $r $rd march] [list w $r $wr march] }
        }
        foreach r $up { lappend ops [list r $r $z march] }
    }
    return $ops
}

proc array8::word {pattern r} {
    variable cols
    set w ""
    for {set c 0} {$c < $cols} {incr c} { append w [array8::bit $pattern $r $c] }
    return $w
}

# PWL text from a list of {t v} breakpoints (ns, V).
proc array8::pwl {pts} {
    set s {}
    foreach {t v} $pts { lappend s [format "%.4fn %.4g" $t $v] }
    return "pwl([join $s { }])"
}

# A pulse train: the source is high (v) in [t_on, t_off) of each listed cycle.
proc array8::pulses {cycles t_on t_off v {invert 0}} {
    variable timing
    set T [dict get $timing period]
    set e [dict get $timing t_edge]
    set lo [expr {$invert ? $v : 0}]
    set hi [expr {$invert ? 0 : $v}]
    set pts [list 0 $lo]
    foreach k $cycles {
        set a [expr {$k * $T + $t_on}]
        set b [expr {$k * $T + $t_off}]
        lappend pts $a $lo [expr {$a + $e}] $hi $b $hi [expr {$b + $e}] $lo
    }
    array8::pwl $pts
}

# The deck: dut = {file cell pins} of sram8x8 (or an extracted wrapper); ops from
# array8::sequence. Keys: rd<k>_bl<c>, rd<k>_blb<c> at each read's strobe; q_read
# (charge from VDD over the last read cycle) for the energy per read.
proc array8::deck {dut ops cond} {
    variable rows
    variable cols
    variable timing
    variable pre_w
    variable drv_w
    lassign $dut file cell pins
    set v [expr {[dict get $cond vdd_scale] * [kit::vdd_v]}]
    set T [dict get $timing period]
    set lmin [kit::get lmin_um]
    set wmin [kit::get wmin_um]
    set wpre [expr {max(0.42, $pre_w * $wmin)}]
    set wdrv [expr {max(0.42, $drv_w * $wmin)}]
    set conn [dict create vdd vdd vss 0]
    for {set r 0} {$r < $rows} {incr r} { dict set conn wl\[$r\] wl$r }
    for {set c 0} {$c < $cols} {incr c} { dict set conn bl\[$c\] bl$c; dict set conn blb\[$c\] blb$c }
    for {set i 0} {$i < $rows * $cols} {incr i} { dict set conn q\[$i\] q$i; dict set conn qb\[$i\] qb$i }
    set b [list "Vvdd vdd 0 $v" [netlist::instance Xarr $cell $pins $conn]]
    # every cycle precharges first: pchb low in [0, t_pre)
    set all {}
    for {set k 0} {$k < [llength $ops]} {incr k} { lappend all $k }
    lappend b "Vpchb pchb 0 [array8::pulses $all 0 [dict get $timing t_pre] $v 1]"
    for {set c 0} {$c < $cols} {incr c} {
        lappend b [kit::device p pre$c bl$c pchb vdd vdd $wpre $lmin]
        lappend b [kit::device p preb$c blb$c pchb vdd vdd $wpre $lmin]
        lappend b [kit::device p eq$c bl$c pchb blb$c vdd $wpre $lmin]
        lappend b [kit::device n drv0_$c bl$c d0_$c 0 0 $wdrv $lmin]
        lappend b [kit::device n drv1_$c blb$c d1_$c 0 0 $wdrv $lmin]
        lappend b "Cbl$c bl$c 0 $array8::c_bl" "Cblb$c blb$c 0 $array8::c_bl"
    }
    # word lines and drivers
    for {set r 0} {$r < $rows} {incr r} {
        set cyc {}
        set k 0
        foreach op $ops { if {[lindex $op 1] == $r} { lappend cyc $k }; incr k }
        lappend b "Vwl$r wl$r 0 [array8::pulses $cyc [dict get $timing t_wl] [dict get $timing t_wl_off] $v]"
    }
    for {set c 0} {$c < $cols} {incr c} {
        set c0 {}; set c1 {}
        set k 0
        foreach op $ops {
            lassign $op kind r word
            if {$kind eq "w"} {
                if {[string index $word $c] eq "1"} { lappend c1 $k } else { lappend c0 $k }
            }
            incr k
        }
        lappend b "Vd0_$c d0_$c 0 [array8::pulses $c0 [dict get $timing t_drv] [dict get $timing t_drv_off] $v]"
        lappend b "Vd1_$c d1_$c 0 [array8::pulses $c1 [dict get $timing t_drv] [dict get $timing t_drv_off] $v]"
    }
    set keys {}
    set meas ""
    set k 0
    set last_read -1
    foreach op $ops {
        if {[lindex $op 0] eq "r"} {
            set ts [format %.4fn [expr {$k * $T + [dict get $timing t_strobe]}]]
            for {set c 0} {$c < $cols} {incr c} {
                lappend keys rd${k}_bl$c rd${k}_blb$c
                append meas "meas tran rd${k}_bl$c find v(bl$c) at=$ts\nmeas tran rd${k}_blb$c find v(blb$c) at=$ts\n"
            }
            set last_read $k
        }
        incr k
    }
    if {$last_read >= 0} {
        lappend keys q_read
        append meas [format "meas tran q_read integ i(vvdd) from=%.4fn to=%.4fn\n" \
            [expr {$last_read * $T}] [expr {($last_read + 1) * $T}]]
    }
    set tstop [expr {[llength $ops] * $T}]
    set ctl ".control\n[spice::preset $keys]tran 100p ${tstop}n\n$meas[spice::emit $keys][spice::end_marker].endc"
    lappend b $ctl
    spice::deck "lab7 8x8 array pattern test: $cell" $cond [list $file] [join $b \n]
}

# Read back every bit. A read is good when the sensed difference d = v(bl) - v(blb)
# has the written bit's sign (d > 0 reads 1) and |d| >= sense_frac * VDD; a read
# under that margin is faint (unreadable, whatever its sign); one past the margin
# with the other sign is wrong. Returns {errors total unreadable per_pattern
# {label {ok n} ...} min_diff energy_per_bit_j columns margin}: min_diff the
# smallest |d| of the reads of the right sign; columns, for each column with a bad
# read, {reads wrong1 wrong0 faint faint_right faint_max rows} (faint_right: the
# faint reads of the right sign). A missing measurement is a named failure.
proc array8::check {result ops cond} {
    variable cols
    variable sense_frac
    set v [expr {[dict get $cond vdd_scale] * [kit::vdd_v]}]
    set margin [expr {$sense_frac * $v}]
    set errors 0
    set total 0
    set unread 0
    set per [dict create]
    set min_diff ""
    set bycol [dict create]
    set bad [dict create]
    set k 0
    foreach op $ops {
        lassign $op kind r word label
        if {$kind eq "r"} {
            for {set c 0} {$c < $cols} {incr c} {
                set d [expr {[spice::value $result rd${k}_bl$c] - [spice::value $result rd${k}_blb$c]}]
                set want [string index $word $c]
                set got [expr {$d > 0 ? 1 : 0}]
                set ad [expr {abs($d)}]
                set faint [expr {$ad < $margin}]
                set good [expr {$got == $want && !$faint}]
                if {$faint} { incr unread }
                dict incr bycol $c 0
                if {!$good} {
                    incr errors
                    dict lappend bad $c [list $r $want $faint $ad [expr {$got == $want}]]
                }
                if {$got == $want && ($min_diff eq "" || $ad < $min_diff)} { set min_diff $ad }
                incr total
                dict incr per $label 0
                if {$good} { dict incr per $label }
                dict incr per ${label}_n
                dict incr bycol $c
            }
        }
        incr k
    }
    set columns [dict create]
    foreach c [lsort -integer [dict keys $bycol]] {
        if {![dict exists $bad $c]} continue
        set w1 0; set w0 0; set nf 0; set nfr 0; set fmax 0.0; set rows {}
        foreach b [dict get $bad $c] {
            lassign $b r want faint ad right
            if {$r ni $rows} { lappend rows $r }
            if {$faint} {
                incr nf
                incr nfr $right
                set fmax [expr {max($fmax, $ad)}]
            } elseif {$want} { incr w1 } else { incr w0 }
        }
        dict set columns $c [dict create reads [dict get $bycol $c] wrong1 $w1 wrong0 $w0 faint $nf faint_right $nfr \
            faint_max $fmax rows [lsort -integer $rows]]
    }
    set e_bit ""
    if {[dict exists [dict get $result values] q_read]} {
        set e_bit [expr {abs([spice::value $result q_read]) * $v / $cols}]
    }
    dict create errors $errors total $total unreadable $unread per $per min_diff $min_diff \
        energy_per_bit_j $e_bit columns $columns margin $margin
}

# The cause of a failed pattern test, column by column: which rows, how many reads
# of the column failed, and how (a one read as 0, a zero read as 1, or under the
# sense margin: the largest |d| among those, and how many had the right sign: all
# of them for a weak cell, about half for one that is never read), e.g.
#   column 3, rows 0-7: 8 of 16 reads bad: 8 ones read as 0
proc array8::cause {c} {
    set out {}
    dict for {col x} [dict get $c columns] {
        set how {}
        if {[dict get $x wrong1]} { lappend how "[dict get $x wrong1] ones read as 0" }
        if {[dict get $x wrong0]} { lappend how "[dict get $x wrong0] zeros read as 1" }
        if {[dict get $x faint]} {
            lappend how [format "%d under the %.0f mV sense margin (|d| at most %.1f mV; %d of the right sign)" [dict get $x faint] \
                [expr {[dict get $c margin] * 1e3}] [expr {[dict get $x faint_max] * 1e3}] [dict get $x faint_right]]
        }
        set bad [expr {[dict get $x wrong1] + [dict get $x wrong0] + [dict get $x faint]}]
        lappend out [format "column %d, %s %s: %d of %d reads bad: %s" $col \
            [expr {[llength [dict get $x rows]] == 1 ? "row" : "rows"}] [array8::span [dict get $x rows]] \
            $bad [dict get $x reads] [join $how ", "]]
    }
    join $out "; "
}

# Row numbers as runs: {0 1 2 3 5} -> "0-3, 5".
proc array8::span {rows} {
    set out {}
    set a ""
    foreach r [lsort -integer $rows] {
        if {$a eq ""} { set a $r; set b $r; continue }
        if {$r == $b + 1} { set b $r; continue }
        lappend out [expr {$a == $b ? $a : "$a-$b"}]
        set a $r; set b $r
    }
    if {$a ne ""} { lappend out [expr {$a == $b ? $a : "$a-$b"}] }
    join $out ", "
}
