# Lab 7 cell benches: butterfly curves (hold and read), the largest-square static
# noise margin, the write trip point and the data-retention voltage of the 6T cell.
#
# Butterfly method. The cell's q and qb are pins. One sweep forces q = x through a
# 1 mOhm resistor from a swept source and reads qb = f2(x) (the right inverter's
# transfer curve, with its pass gate loading it); a second sweep forces qb and reads
# q = f1(y). Between the sweeps the two resistors swap values (1 mOhm <-> 1 POhm)
# with `alter`, which keeps every mismatch draw: the two curves are the same cell.
# Largest square (Seevinck, rotated coordinates): on each line x - y = u the two
# curves are cut at x+y = v1(u) (curve 1) and v2(u) (curve 2); the largest square
# with its diagonal on that line has side |v2 - v1| / 2. The lobe with q high is
# u > 0 (side (v2 - v1)/2), the lobe with q low is u < 0 (side (v1 - v2)/2); each
# lobe's margin is the largest side in it (0 when the lobe is gone), the SNM the
# smaller lobe. Hold: wl = 0; read: wl = VDD with both bit lines clamped at VDD.
namespace eval cell {
    variable r_on 1e-3
    variable r_off 1e15
    variable points 200        ;# DC sweep points over 0..VDD
    variable grid 400          ;# u grid points over -VDD..VDD
    # DRV: the lowest supply at which the hold butterfly keeps both lobes at least
    # this wide (a lobe thinner than this is lost to noise in a real cell)
    variable drv_lobe_v 0.010
    variable drv_grid {short {0.05 0.50 0.05} full {0.03 0.60 0.01}}
    # write trip: bl ramp time
    variable ramp_s 200e-9
}

proc cell::fmt {v} { format %.6g $v }

# Bench of n cells (n > 1: a mismatch population) with forcing resistors, and
# with_write write-trip cells. Returns the netlist body (sources + instances).
# Nets: vdd, wl (shared by the butterfly cells), bl/blb clamps, x (the forcing source).
proc cell::bench {dut n {with_write 1}} {
    variable r_on
    variable r_off
    lassign $dut file name pins
    set b [list "Vvdd vdd 0 1" "Vwl wl 0 0" "Vbl bl 0 1" "Vblb blb 0 1" "Vx x 0 0"]
    for {set i 0} {$i < $n} {incr i} {
        lappend b "Rq$i x q$i $r_on" "Rqb$i x qb$i $r_off"
        lappend b [netlist::instance Xc$i $name $pins [dict create wl wl bl bl blb blb q q$i qb qb$i vdd vdd vss 0]]
    }
    if {$with_write > 0} {
        # write trip cells: first written to q = 1 through blb = 0 (20 ns), then blb back
        # to VDD (in 5 ns) and bl ramped from VDD to 0 in ramp_s (quasi-static: the
        # cell settles in tens of ps) with wl high
        lappend b "Bblw blw 0 V = v(vdd) * max(0, min(1, 1 - (time - 40e-9) / $cell::ramp_s))"
        lappend b "Bblbw blbw 0 V = v(vdd) * max(0, min(1, (time - 20e-9) / 5e-9))"
        for {set i 0} {$i < $with_write} {incr i} {
            lappend b [netlist::instance Xw$i $name $pins [dict create wl vdd bl blw blb blbw q qw$i qb qbw$i vdd vdd vss 0]]
        }
    }
    join $b \n
}

# Control text for one butterfly pair at supply v and wl (0|1): writes two files
# <tag>_a.txt (q forced: columns x, v(qb_i)...) and <tag>_b.txt (qb forced).
proc cell::butterfly_ctl {n v wl tag} {
    variable r_on
    variable r_off
    variable points
    set step [cell::fmt [expr {$v / $points}]]
    set c ""
    append c "alter vvdd dc = [cell::fmt $v]\nalter vbl dc = [cell::fmt $v]\nalter vblb dc = [cell::fmt $v]\n"
    append c "alter vwl dc = [cell::fmt [expr {$wl * $v}]]\n"
    set qs {}; set qbs {}
    for {set i 0} {$i < $n} {incr i} { lappend qs v(q$i); lappend qbs v(qb$i) }
    append c "dc vx 0 [cell::fmt $v] $step\nwrdata ${tag}_a.txt [join $qbs { }]\n"
    for {set i 0} {$i < $n} {incr i} { append c "alter rq$i $r_off\nalter rqb$i $r_on\n" }
    append c "dc vx 0 [cell::fmt $v] $step\nwrdata ${tag}_b.txt [join $qs { }]\n"
    for {set i 0} {$i < $n} {incr i} { append c "alter rq$i $r_on\nalter rqb$i $r_off\n" }
    return $c
}

# Control text of the write trip at supply v: key wtp_<tag>_<i> per write cell
# (bl voltage when q = qb).
proc cell::write_ctl {v tag nw} {
    set c "alter vvdd dc = [cell::fmt $v]\nalter vwl dc = 0\n"
    set tend [expr {40e-9 + $cell::ramp_s}]
    append c "tran [cell::fmt [expr {$tend / 500}]] [cell::fmt $tend]\n"
    for {set i 0} {$i < $nw} {incr i} {
        append c "meas tran wtp_${tag}_$i find v(blw) when v(qw$i)=v(qbw$i) td=40n\n"
    }
    return $c
}

# Condition tag usable in file and vector names: 125C_1.62V -> t125_v1p62
proc cell::tag {temp v} {
    string map {- m . p} "t${temp}_v[format %.3f $v]"
}

# A deck at one process corner: for each {temp vdd_scale} butterflies (read, hold)
# and the write trip; optionally the DRV sweep at the corner's first temperature.
# n cells (n > 1 with mismatch and a seed make a population); write = number of
# write-trip cells (0, 1, or n for a population).
proc cell::corner_deck {dut corner tvs n {drv ""} {mismatch 0} {seed ""} {write 1}} {
    set keys {}
    set ctl ""
    foreach tv $tvs {
        lassign $tv temp vs
        set v [expr {$vs * [kit::vdd_v]}]
        set tag [cell::tag $temp $v]
        append ctl "option temp=$temp\n"
        append ctl [cell::butterfly_ctl $n $v 1 read_$tag]
        append ctl [cell::butterfly_ctl $n $v 0 hold_$tag]
        if {$write > 0} {
            append ctl [cell::write_ctl $v $tag $write]
            for {set i 0} {$i < $write} {incr i} { lappend keys wtp_${tag}_$i }
        }
    }
    if {$drv ne ""} {
        lassign $drv temp lo hi step
        append ctl "option temp=$temp\n"
        for {set v $lo} {$v <= $hi + 1e-9} {set v [expr {$v + $step}]} {
            append ctl [cell::butterfly_ctl $n $v 0 drv_[cell::tag $temp $v]]
        }
    }
    set body [cell::bench $dut $n $write]
    append body "\n.control\n[spice::preset [concat $keys done]]$ctl"
    append body "let done = 1\n[spice::emit [concat $keys done]][spice::end_marker].endc"
    set t0 [expr {[llength $tvs] ? [lindex $tvs 0 0] : [lindex $drv 0]}]
    set cond [dict create corner $corner temp_c $t0 mismatch $mismatch]
    if {$seed ne ""} { dict set cond seed $seed }
    spice::deck "lab7 cell bench: [lindex $dut 1] at $corner" $cond [list [lindex $dut 0]] $body
}

# ------------------------------------------------------------------ reading
# wrdata file -> list of n curves, each a flat list {x y x y ...}.
proc cell::read_curves {file n} {
    if {![file exists $file]} { rp::fail MEAS_FAILED "no butterfly data [file tail $file] (log beside it)" }
    set curves [lrepeat $n {}]
    foreach line [split [string trim [rp::read_file $file]] \n] {
        if {[llength $line] < 2 * $n} { rp::fail MEAS_FAILED "short line in [file tail $file]" }
        for {set i 0} {$i < $n} {incr i} {
            set x [lindex $line [expr {2 * $i}]]
            set y [lindex $line [expr {2 * $i + 1}]]
            if {![string is double -strict $y]} { rp::fail MEAS_FAILED "non-numeric value '$y' in [file tail $file]" }
            lset curves $i end+1 $x
            lset curves $i end+1 $y
        }
    }
    return $curves
}

# Sample the curve {u v u v ...} (any order in u) at the grid us; outside its range: "".
proc cell::resample {pairs us} {
    set pts [lsort -real -index 0 $pairs]
    set out {}
    set k 0
    set n [llength $pts]
    foreach u $us {
        while {$k < $n - 2 && [lindex $pts $k+1 0] < $u} { incr k }
        lassign [lindex $pts $k] u0 v0
        lassign [lindex $pts $k+1] u1 v1
        if {$u < $u0 - 1e-12 || $u > $u1 + 1e-12 || $u1 == $u0} { lappend out ""; continue }
        lappend out [expr {$v0 + ($v1 - $v0) * ($u - $u0) / ($u1 - $u0)}]
    }
    return $out
}

# Largest-square SNM of one butterfly: curve a = {x f2(x) ...} (q forced),
# curve b = {y f1(y) ...} (qb forced). Returns {snm lobe_q_high lobe_q_low}.
proc cell::snm {a b vdd} {
    variable grid
    set p1 {}
    foreach {x y} $a { lappend p1 [list [expr {$x - $y}] [expr {$x + $y}]] }
    set p2 {}
    foreach {y x} $b { lappend p2 [list [expr {$x - $y}] [expr {$x + $y}]] }
    set us {}
    for {set i 0} {$i <= $grid} {incr i} { lappend us [expr {-$vdd + 2.0 * $vdd * $i / $grid}] }
    set v1 [cell::resample $p1 $us]
    set v2 [cell::resample $p2 $us]
    set hi 0.0
    set lo 0.0
    foreach u $us a1 $v1 a2 $v2 {
        if {$a1 eq "" || $a2 eq ""} continue
        set d [expr {($a2 - $a1) / 2.0}]
        if {$u > 0} { set hi [expr {max($hi, $d)}] } elseif {$u < 0} { set lo [expr {max($lo, -$d)}] }
    }
    list [expr {min($hi, $lo)}] $hi $lo
}

# SNMs of the n cells of a butterfly pair written under tag in dir: list of {snm hi lo}.
proc cell::snms {dir tag n vdd} {
    set A [cell::read_curves [file join $dir ${tag}_a.txt] $n]
    set B [cell::read_curves [file join $dir ${tag}_b.txt] $n]
    set out {}
    foreach a $A b $B { lappend out [cell::snm $a $b $vdd] }
    return $out
}

# DRV of each of n cells from the drv_* files: the lowest supply of the grid at
# which both hold lobes are at least drv_lobe_v, with every higher supply of the
# grid passing too. A cell that fails at the top of the grid is a named failure.
proc cell::drv {dir temp lo hi step n} {
    variable drv_lobe_v
    set vs {}
    for {set v $lo} {$v <= $hi + 1e-9} {set v [expr {$v + $step}]} { lappend vs $v }
    set ok [lrepeat $n {}]
    foreach v $vs {
        set i 0
        foreach s [cell::snms $dir drv_[cell::tag $temp $v] $n $v] {
            lset ok $i end+1 [expr {[lindex $s 0] >= $drv_lobe_v}]
            incr i
        }
    }
    set out {}
    foreach flags $ok {
        set drv [cell::lowest_held $vs $flags]
        if {$drv eq ""} {
            rp::fail MEAS_FAILED [format "hold butterfly has a lobe below %.0f mV even at %.2f V: no retention in the DRV grid" \
                [expr {$drv_lobe_v * 1e3}] $hi]
        }
        lappend out $drv
    }
    return $out
}

# A cell's DRV on the grid: of the supplies vs (ascending) and flags (1 where both
# hold lobes are at least drv_lobe_v) the lowest supply with every supply from it
# up held; "" when the top of the grid is not held. A held supply below one that
# is not is no retention voltage: the cell lost its data on the way down.
proc cell::lowest_held {vs flags} {
    set drv ""
    for {set k [expr {[llength $vs] - 1}]} {$k >= 0} {incr k -1} {
        if {![lindex $flags $k]} break
        set drv [lindex $vs $k]
    }
    return $drv
}

# Write trip point of a condition (write cell i), or a named failure when the cell
# never flips.
proc cell::write_trip {result tag vdd {i 0}} {
    try {
        set v [spice::value $result wtp_${tag}_$i]
    } trap {RP MEAS_FAILED} {msg} {
        rp::fail MEAS_FAILED "the cell did not flip with bl driven to 0 V: not writable"
    }
    return $v
}

# Mean, standard deviation (n-1), minimum and maximum of a list: {m sd min max}.
proc cell::stats {xs} {
    set n [llength $xs]
    set m [expr {[tcl::mathop::+ {*}$xs] / double($n)}]
    set s 0.0
    foreach x $xs { set s [expr {$s + ($x - $m) ** 2}] }
    set sd [expr {$n > 1 ? sqrt($s / ($n - 1)) : 0.0}]
    list $m $sd [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}

# A deck of n write-trip cells only (a mismatch population when n > 1 with a seed):
# keys wtp_<tag>_<i>.
proc cell::write_deck {dut corner tv n seed} {
    lassign $tv temp vs
    set v [expr {$vs * [kit::vdd_v]}]
    set tag [cell::tag $temp $v]
    set keys {}
    for {set i 0} {$i < $n} {incr i} { lappend keys wtp_${tag}_$i }
    set body [cell::bench $dut 0 $n]
    append body "\n.control\n[spice::preset $keys]option temp=$temp\n[cell::write_ctl $v $tag $n]"
    append body "[spice::emit $keys][spice::end_marker].endc"
    set cond [dict create corner $corner temp_c $temp mismatch 1 seed $seed]
    spice::deck "lab7 write trip population: [lindex $dut 1] at $corner" $cond [list [lindex $dut 0]] $body
}
