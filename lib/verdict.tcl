# Verdicts: each measured figure against its specification row, or a named
# failure in its place. A lab's exit status is non-zero if any verdict fails.
namespace eval verdict {
    variable list {}
}

proc verdict::reset {} { variable list; set list {} }

# A measured figure held against a specification row.
# An optional cause names the likely reason, printed only when the figure fails.
proc verdict::figure {lab kit row what cond value {cause ""}} {
    variable list
    set ok [spec::passes $row $kit $value]
    lappend list [dict create lab $lab kit $kit row $row what $what cond $cond \
        value [spec::fmt $value [spec::field $row unit]] limit [spec::limit_text $row $kit] \
        pass $ok note [expr {$ok ? "" : $cause}]]
    return $ok
}

# 95 % Wilson score interval, in %, of a proportion measured as pct % of n bits.
proc verdict::wilson_pct {pct n} {
    set z 1.96
    set p [expr {$pct / 100.0}]
    set d [expr {1.0 + $z*$z/$n}]
    set c [expr {($p + $z*$z/(2.0*$n)) / $d}]
    set h [expr {$z * sqrt($p*(1.0-$p)/$n + $z*$z/(4.0*$n*$n)) / $d}]
    list [expr {100.0 * max(0.0, $c - $h)}] [expr {100.0 * min(1.0, $c + $h)}]
}

# A percentage of bits (uniqueness, uniformity, flips) measured on a sample of n
# bits, held to its row. With full = 1 the point figure is held to the row as
# verdict::figure does. A short sample (full = 0) cannot resolve a row to better
# than its sampling error (one bit of 18 is 5.6 %): it passes if the point figure
# meets the row, or if the row's range lies within the figure's 95 % Wilson
# interval; it fails when the whole interval is outside the row. n is the number
# of response bits, which overstates the independent information of correlated
# bits: the interval is, if anything, too narrow, so the test errs towards failing.
proc verdict::figure_sampled {lab kit row what cond value n full {cause ""}} {
    variable list
    if {$full || ![string is double -strict $value] || $n < 1} {
        return [verdict::figure $lab $kit $row $what $cond $value $cause]
    }
    lassign [verdict::wilson_pct $value $n] lo hi
    lassign [spec::limit $row $kit] min max
    set point [spec::passes $row $kit $value]
    set reach [expr {($min eq "" || $hi >= $min) && ($max eq "" || $lo <= $max)}]
    set ok [expr {$point || $reach}]
    set vtext [format "%.1f %% (95 %% %.0f–%.0f %%, %d bits)" $value $lo $hi $n]
    set note [expr {$ok ? ($point ? "" : "short sample: the row lies within the sampling error") : $cause}]
    lappend list [dict create lab $lab kit $kit row $row what $what cond $cond \
        value $vtext limit [spec::limit_text $row $kit] pass $ok note $note]
    return $ok
}

# A figure held against a lab's own tolerance (not a table row), e.g. Lab 1's
# prediction error: limit_text says what it was held to.
proc verdict::check {lab kit what cond value_text limit_text ok {note ""}} {
    variable list
    lappend list [dict create lab $lab kit $kit row - what $what cond $cond \
        value $value_text limit $limit_text pass [expr {$ok ? 1 : 0}] note $note]
    return $ok
}

# A named failure where a figure should be: never a number.
proc verdict::failure {lab kit row what cond errorcode msg {cause ""}} {
    variable list
    set name [rp::failure_name $errorcode]
    set lim [expr {$row eq "-" ? "-" : [spec::limit_text $row $kit]}]
    lappend list [dict create lab $lab kit $kit row $row what $what cond $cond \
        value $name limit $lim pass 0 note [string trim "$cause [lindex [split $msg \n] 0]"]]
    return 0
}

# Evaluate body (which returns a value) and hold it to a row; a named failure
# inside body becomes a failing verdict carrying its name.
proc verdict::measure {lab kit row what cond body {cause ""}} {
    try {
        set v [uplevel 1 $body]
    } trap {RP} {msg opts} {
        return [verdict::failure $lab $kit $row $what $cond [dict get $opts -errorcode] $msg $cause]
    }
    verdict::figure $lab $kit $row $what $cond $v
}

proc verdict::all {} { variable list; return $list }

proc verdict::failed {} {
    set n 0
    foreach v [verdict::all] { if {![dict get $v pass]} { incr n } }
    return $n
}

proc verdict::print {{title ""}} {
    if {$title ne ""} { rp::say "\n== $title ==" }
    rp::say [format "%-5s %-10s %-34s %-18s %-14s %-22s %s" lab kit figure condition value limit verdict]
    foreach v [verdict::all] {
        set mark [expr {[dict get $v pass] ? "PASS" : "FAIL"}]
        rp::say [format "%-5s %-10s %-34s %-18s %-14s %-22s %s%s" [dict get $v lab] [dict get $v kit] \
            [dict get $v what] [dict get $v cond] [dict get $v value] [dict get $v limit] $mark \
            [expr {[dict get $v note] ne "" ? "  ([dict get $v note])" : ""}]]
    }
    set n [llength [verdict::all]]
    set f [verdict::failed]
    rp::say [format "%d passed, %d failed" [expr {$n - $f}] $f]
}

proc verdict::exit_code {} {
    if {[llength [verdict::all]] == 0} { return 1 }
    expr {[verdict::failed] > 0 ? 1 : 0}
}

# Machine-readable verdicts for the fault runner: pass row what value note.
proc verdict::write_tsv {path} {
    set lines {}
    foreach v [verdict::all] {
        lappend lines [join [list [expr {[dict get $v pass] ? "PASS" : "FAIL"}] [dict get $v row] \
            [dict get $v what] [dict get $v value] [dict get $v cond] [dict get $v note]] \t]
    }
    rp::write_file $path [join $lines \n]\n
}

# The verdicts as a Markdown table with the closing count, for a lab's report.
proc verdict::markdown {} {
    set md "| verdict | figure | condition | value | limit | note |\n|---|---|---|---|---|---|\n"
    foreach v [verdict::all] {
        append md [format "| %s | %s | %s | %s | %s | %s |\n" [expr {[dict get $v pass] ? "PASS" : "FAIL"}] \
            [dict get $v what] [dict get $v cond] [dict get $v value] [dict get $v limit] [dict get $v note]]
    }
    append md "\n[expr {[llength [verdict::all]] - [verdict::failed]}] passed, [verdict::failed] failed\n"
}
