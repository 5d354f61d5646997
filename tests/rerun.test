# A rerun held to the committed result it remakes (lib/rerun.tcl): every verdict's
# figure, not only its verdict. Each committed result stands in for its own rerun
# (a rerun repeats it: tests/reference.test and the lab tests hold the real reruns);
# the committed side is changed one figure at a time.
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. lib rp.tcl]
spec::load

proc committed {lab file} { unmet::read_tsv [file join $::rp::root labs $lab results $file] }

# The result r with the figure of its verdict i set to x (and, given, its printed value).
proc with_figure {r i x {value ""}} {
    set vs [dict get $r verdicts]
    set v [lindex $vs $i]
    dict set v x $x
    if {$value ne ""} { dict set v value $value }
    lset vs $i $v
    dict set r verdicts $vs
}

# The index of the verdict of result r whose what and condition match the patterns.
proc find {r what cond} {
    set i 0
    foreach v [dict get $r verdicts] {
        if {[string match $what [dict get $v what]] && [string match $cond [dict get $v cond]]} { return $i }
        incr i
    }
    error "no verdict $what at $cond"
}

test rerun-bounds {a figure 0.11 % from the committed one on either side is named; 0.09 % on either side is the same figure} -body {
    set r [committed lab1 sky130A.tsv]
    set i [find $r "ring4t f_osc_hz" tt/*]
    set x [dict get [lindex [dict get $r verdicts] $i] x]
    lmap k {1.0011 0.9989 1.0009 0.9991} {
        llength [unmet::figure_problems $r [with_figure $r $i [expr {$x * $k}]]]
    }
} -result {1 1 0 0}

test rerun-post-layout {the extracted ring's f_osc at ss rerun at 148 MHz against the committed 110 MHz (halved parasitic capacitance) is named, +35 %} -body {
    set run [committed lab6 pex_sky130A.tsv]
    set i [find $run "extracted ring4t f_osc" ss/*]
    set run [with_figure $run $i 148e6 "148 MHz"]
    set p [unmet::figure_problems $run [committed lab6 pex_sky130A.tsv]]
    list [llength $p] [regexp {extracted ring4t f_osc at ss/125C/1.62V: this run 148 MHz \(148e6\), committed 110 MHz \(\S+\), \+34.4 % from it} [lindex $p 0]]
} -result {1 1}

test rerun-no-number {a verdict printed without a number is held by its printed value; a figure that is a number on one side only (NaN) is named; a named failure on both sides is held by its printed value} -body {
    set r [committed lab1 sky130A.tsv]
    set i [find $r "ring4t f_osc_hz prediction" tt/*]
    set v [dict get [lindex [dict get $r verdicts] $i] value]
    set j [find $r "ring4t f_osc_hz" tt/*]
    list [llength [unmet::figure_problems $r [with_figure $r $i - "+9 %"]]] \
        [llength [unmet::figure_problems $r [with_figure $r $i - $v]]] \
        [regexp {a number on one side only} [lindex [unmet::figure_problems [with_figure $r $j NaN] $r] 0]] \
        [llength [unmet::figure_problems [with_figure $r $j NaN MEAS_FAILED] [with_figure $r $j NaN MEAS_FAILED]]] \
        [llength [unmet::figure_problems [with_figure $r $j NaN MEAS_FAILED] [with_figure $r $j NaN SIM_ERROR]]]
} -result {1 0 1 0 1}

# Every committed result CI reruns (the short forms, both kits, the post-layout
# re-run included): one figure moved 1 % (a figure of 0 to 0.01; a verdict with no
# number, its printed value changed) and every other left alone gives exactly one
# problem, naming that figure.
test rerun-every-result {in every committed short-form result of both kits, one figure moved is named alone} -body {
    set out {}
    set n 0
    foreach r [unmet::results] {
        if {[dict get $r meta form] ne "short"} continue
        set name [unmet::rel [dict get $r file]]
        foreach kind {number text} {
            set i -1
            set k 0
            foreach v [dict get $r verdicts] {
                if {($kind eq "number") == [unmet::finite [dict get $v x]]} { set i $k; break }
                incr k
            }
            if {$i < 0} continue
            set v [lindex [dict get $r verdicts] $i]
            set x [dict get $v x]
            set moved [expr {$kind eq "text" ? [with_figure $r $i $x "[dict get $v value] (moved)"] :
                [with_figure $r $i [expr {$x == 0 ? 0.01 : $x * 1.01}]]}]
            set p [unmet::figure_problems $r $moved]
            if {[llength $p] != 1 || [string first "[dict get $v what] at [dict get $v cond]:" [lindex $p 0]] < 0} { lappend out "$name $kind: $p" }
            incr n
        }
        if {[llength [unmet::figure_problems $r $r]]} { lappend out "$name: differs from itself" }
    }
    list [expr {$n >= 30}] [join $out \n]
} -result {1 {}}

# ---- the report beside the verdicts (unmet::report_problems): every number of every
# line, what describes the run left out.
proc report_with {name from map} {
    set text [rp::read_file [file join $::rp::root labs {*}$from]]
    set edited [string map $map $text]
    if {$map ne {} && $edited eq $text} { error "the edit did not apply to $from" }
    rp::write_file [file join [rp::build_dir test rerun] $name.md] $edited
}
proc report_check {name from map} {
    unmet::report_problems [report_with $name $from $map] [file join $::rp::root labs {*}$from]
}

test rerun-report-figure {a figure of a committed report's own tables (Lab 8's CACE table, SG13G2) moved is named with its line; the report as committed passes} -body {
    set from {lab8 results ihp-sg13g2.md}
    set p [report_check moved $from {{| tt/27C/1.20V | 321 MHz | 321 MHz | 119 µA} {| tt/27C/1.20V | 321 MHz | 321 MHz | 129 µA}}]
    list [llength [report_check same $from {}]] [llength $p] [regexp {^line \d+: 129 where the committed report has 119: '\| tt/27C/1.20V \| 321 MHz} [lindex $p 0]]
} -result {0 1 1}

test rerun-report-run-context {what describes the run is left out: a wall time, a date, a build folder, a column of seconds, the parallel processes, the chips kept from an earlier run} -body {
    list [llength [report_check ctx1 {lab3 results ihp-sg13g2.md} {{260 s} {4711 s} {2026-12-16} {2027-01-02} {0 simulated, 6 kept} {6 simulated, 0 kept} {on 2 processes} {on 8 processes}}]] \
        [llength [report_check ctx2 {lab4 results short_sky130A.md} {{| 24 (1 run) |} {| 99 (1 run) |} {build/sky130A/lab4/short/bench/} {build/sky130A/lab4/reference/bench/}}]]
} -result {0 0}

test rerun-report-digits {a printed number may round the other way in its last digit, never more; a count, exactly; a word changed is named; a line more or less is named} -body {
    set from {lab4 results short_sky130A.md}
    list [llength [report_check d1 $from {{| 0.0143 |} {| 0.0144 |}}]] \
        [llength [report_check d2 $from {{| 0.0143 |} {| 0.0146 |}}]] \
        [llength [report_check d3 $from {{| puf_pair | 318 | 108 |} {| puf_pair | 319 | 108 |}}]] \
        [llength [report_check d4 $from {{| puf_pair | 318 | 108 |} {| puf_pare | 318 | 108 |}}]] \
        [regexp {has \d+ lines, the committed \d+} [lindex [report_check d5 $from {{| puf_pair | 318 | 108 |} "| extra |\n| puf_pair | 318 | 108 |"}] 0]]
} -result {0 1 1 1 1}

# Every committed short-form report of both kits: the first number of its verdict
# table's value column moved by half is named.
test rerun-report-every-result {in every committed short-form report of both kits, a verdict table's figure moved by half is named} -body {
    set out {}
    set n 0
    foreach r [unmet::results] {
        if {[dict get $r meta form] ne "short"} continue
        set md [file rootname [dict get $r file]].md
        set text [rp::read_file $md]
        # a verdict line of the report, its first figure with a unit
        if {![regexp -line {^\|[^\n]*\m(?:PASS|FAIL|REPORTED)\M[^\n]*$} $text line] ||
            ![regexp {\| [-+]?([0-9]+\.?[0-9]*) (?:MHz|kHz|µA|nA|pA|%|mV|µV|V|µm²|fJ|errors)} $line -> x]} {
            set line ""
            foreach l [split $text \n] {
                if {[regexp {\m(?:PASS|FAIL|REPORTED)\M} $l] && [regexp {\| [-+]?([0-9]+\.?[0-9]*) (?:MHz|kHz|µA|nA|pA|%|mV|µV|V|µm²|fJ|errors)} $l -> x]} { set line $l; break }
            }
            if {$line eq ""} { lappend out "[unmet::rel $md]: no figure in a verdict table"; continue }
        }
        set y [expr {$x == 0 ? 5 : $x * 1.5}]
        set pat "\\| (\[-+\]?)[string map {. \\.} $x] "
        set moved [string map [list $line [regsub $pat $line "| \\1[format %g $y] "]] $text]
        set f [rp::write_file [file join [rp::build_dir test rerun] every.md] $moved]
        set p [unmet::report_problems $f $md]
        if {[llength $p] != 1} { lappend out "[unmet::rel $md]: [llength $p] problems: $p" }
        if {[llength [unmet::report_problems $md $md]]} { lappend out "[unmet::rel $md]: differs from itself" }
        incr n
    }
    list [expr {$n >= 18}] [join $out \n]
} -result {1 {}}

cleanupTests
