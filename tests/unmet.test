# The unmet list (lib/unmet.tcl, spec/unmet.tcl, spec/asked.tcl): the committed
# tree's list is true, and each way it can go untrue is caught: a failing
# committed figure not on the list, a listed row that the results meet, a part
# of the lab-set specification with neither a result nor a row, a committed result that a rerun
# contradicts. Also: a figure that is no number is a named failure, and a
# listed failure never catches a planted fault.
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. lib rp.tcl]
set cases [file join [file dirname [file normalize [info script]]] cases unmet]
spec::load

proc case_results {} { unmet::results $::cases }
proc declared {name} { unmet::load_declared [file join $::cases $name.tcl] }
proc asked_small {} { unmet::load_asked [file join $::cases asked_small.tcl] }
proc kinds {problems} { lsort [lmap p $problems { lindex [split $p :] 0 }] }

# ------------------------------------------------------------------ the committed tree
test unmet-true {the committed results and the declared list agree: no unlisted failure, no stale row, nothing of the lab-set specification missing} -body {
    lassign [unmet::compute] rows problems
    join $problems \n
} -result {}

test unmet-printed {make unmet prints the list with its head; every declared row appears} -body {
    set out [exec tclsh [file join $::rp::root bin unmet.tcl]]
    set n [llength [unmet::load_declared]]
    list [regexp {^Unmet list: (\d+) rows} $out -> k] [expr {$k == $n}] [regexp {The list is true} $out]
} -result {1 1 1}

test unmet-committed-results-read {every committed report has its verdict table beside it, and each reads} -body {
    set missing {}
    foreach md [glob [file join $::rp::root labs * results *.md]] {
        set tsv [file rootname $md].tsv
        if {![file exists $tsv]} { lappend missing [unmet::rel $md]; continue }
        unmet::read_tsv $tsv
    }
    set missing
} -result {}

# ------------------------------------------------------------------ planted disagreements
test unmet-unlisted-fails {a failing committed figure that the list does not declare is a problem} -body {
    set p [unmet::problems [declared declared_none] [case_results] {}]
    list [kinds $p] [string match "*i_idle_a*ff/27C/1.80V*" [lindex $p 0]] [string match "*bitcell_area_um2*" [lindex $p 1]]
} -result {{unlisted unlisted} 1 1}

test unmet-declared-passes {declaring both failures makes the case list true} -body {
    unmet::problems [declared declared_both] [case_results] {}
} -result {}

test unmet-stale-row {a listed row that the committed results meet is a problem (stale)} -body {
    set p [unmet::problems [declared declared_stale] [case_results] {}]
    list [kinds $p] [string match "*figure fosc (sky130A)*" [lindex $p 0]]
} -result {stale 1}

test unmet-regrade {a committed PASS held again to today's table: SG13G2's 7.39 µm² cell against 4 µm² fails} -body {
    set r [lindex [case_results] 1]
    set v [lindex [dict get $r verdicts] 0]
    list [dict get $v pass] [unmet::regrade $v ihp-sg13g2] [unmet::regrade [dict replace $v x 3.99] ihp-sg13g2] \
        [unmet::regrade [dict replace $v x 4.0004] ihp-sg13g2]
} -result {1 0 1 0}

test unmet-part-missing {a part of the lab-set specification with no committed result and no row is missing; listing it mends that} -body {
    set p1 [unmet::problems {} [case_results] [asked_small]]
    set e [unmet::load_declared [rp::write_file [file join [rp::build_dir test unmet] masking.tcl] \
        {part masking {lab - kits {sky130A} what "a later term" why "case"}}]]
    set p2 [unmet::problems $e [case_results] [asked_small]]
    list [kinds $p1] [string match "missing: part masking (sky130A)*" [lindex $p1 2]] [kinds $p2]
} -result {{missing unlisted unlisted} 1 {unlisted unlisted}}

test unmet-part-stale {a listed part whose result is committed is stale} -body {
    set e [unmet::load_declared [rp::write_file [file join [rp::build_dir test unmet] ring.tcl] \
        {part ring {lab lab2 kits {sky130A} what "the ring" why "case"}
         part masking {lab - kits {sky130A} what "later" why "case"}}]]
    set p [unmet::problems [concat $e [declared declared_both]] [case_results] [asked_small]]
    list [kinds $p] [string match "*part ring (sky130A)*committed*" [lindex $p 0]]
} -result {stale 1}

test unmet-bad-declaration {a declared row of an unknown kit or without a reason is refused by name} -body {
    set f1 [rp::write_file [file join [rp::build_dir test unmet] bad1.tcl] {figure x {lab lab2 kits {nokit} row i_idle_a why "case"}}]
    set f2 [rp::write_file [file join [rp::build_dir test unmet] bad2.tcl] {figure x {lab lab2 kits {sky130A} row i_idle_a}}]
    set f3 [rp::write_file [file join [rp::build_dir test unmet] bad3.tcl] {figure x {lab lab2 kits {sky130A} row no_such_row why "case"}}]
    lmap f [list $f1 $f2 $f3] {
        catch {unmet::load_declared $f} msg opts
        rp::failure_name [dict get $opts -errorcode]
    }
} -result {BAD_INPUT BAD_INPUT BAD_INPUT}

test unmet-text {a printed figure row names the row, the limit, the worst figure, where it stands and the attempts} -body {
    set rows [unmet::rows [declared declared_both] [case_results]]
    set t [unmet::text $rows]
    list [regexp {Unmet list: 2 rows \(2 figures} $t] [regexp {worst 4.05 nA at ff/27C/1.80V \(ring4t\[19a\] i_idle_a\), short form, in \S*labs/lab2/results/sky130A.tsv} $t] \
        [regexp {limit ≤ 2 nA} $t] [regexp {attempts: 1 \(labs/lab2/README.md\)} $t] [regexp {worst 7.39 µm²} $t]
} -result {1 1 1 1 1}

# ------------------------------------------------------------------ the worst figure
# A row's worst failing verdict is the one furthest outside its limit, whatever
# order the verdicts were measured in; the least-bad one standing in for it must
# fail here. Each case holds unequal figures in every order.
set worst_case [file join [file dirname [file normalize [info script]]] fixtures c-unmet-worst]

# The worst and worst-at-each lines the list prints for a declared row of the
# c-unmet-worst case over one of its trees (fwd, rev), run as the case's README says.
proc worst_case_lines {tree id} {
    set d [unmet::load_declared [file join $::worst_case declared.tcl]]
    set lines [split [unmet::text [unmet::rows $d [unmet::results [file join $::worst_case $tree]]]] \n]
    set i [lsearch -glob $lines "  FIGURE $id:*"]
    lmap l [lrange $lines $i+1 $i+2] { string trim $l }
}

# A failing verdict of a SKY130 row as unmet::failures gives it; x the number
# graded or a failure's name, printed as it is.
proc fv {row x cond {what ring}} {
    dict create row $row kit sky130A what $what cond $cond value $x x $x
}

# Every order of a list.
proc orders {l} {
    if {[llength $l] <= 1} { return [list $l] }
    set out {}
    for {set i 0} {$i < [llength $l]} {incr i} {
        foreach rest [orders [lreplace $l $i $i]] { lappend out [linsert $rest 0 [lindex $l $i]] }
    }
    return $out
}

# What the list takes as worst from verdicts vs in every order: the distinct
# {{worst cond} {cond worst-at-each ..}} (conditions sorted), one when no order
# changes it.
proc worst_every_order {vs} {
    lsort -unique [lmap o [orders $vs] {
        set w [unmet::worst [dict create verdicts $o]]
        set each [dict map {c v} [unmet::worst_at_each $o] { dict get $v value }]
        list [list [dict get $w value] [dict get $w cond]] [lsort -stride 2 $each]
    }]
}

test unmet-worst-case {the c-unmet-worst case: an upper-limit, a lower-limit and a two-sided row failing with the same verdicts in opposite orders print the same worst and where it was measured (9.1 nA, 90 mV, 30.0 %), and the worst at each condition in the order measured} -body {
    set out {}
    foreach tree {fwd rev} {
        foreach id {idle snm unif} { lappend out $tree $id [worst_case_lines $tree $id] }
    }
    join $out \n
} -result {fwd
idle
{worst 9.1 nA at ff/27C/1.98V (ring4t[19a] i_idle_a), short form, in tests/fixtures/c-unmet-worst/fwd/labs/lab2/results/sky130A.tsv} {fails 3 verdicts at 3 conditions (worst at each): fs/27C/1.62V 2.5 nA; ff/27C/1.98V 9.1 nA; ff/27C/1.80V 4.2 nA}
fwd
snm
{worst 90 mV at sf/125C/1.62V (read SNM), short form, in tests/fixtures/c-unmet-worst/fwd/labs/lab7/results/sky130A.tsv} {fails 3 verdicts at 3 conditions (worst at each): ss/125C/1.62V 140 mV; sf/125C/1.62V 90 mV; fs/-40C/1.62V 120 mV}
fwd
unif
{worst 30.0 % at cold (tt, -40 °C, VDD) (uniformity (eq. 10)), short form, in tests/fixtures/c-unmet-worst/fwd/labs/lab3/results/sky130A.tsv} {fails 3 verdicts at 3 conditions (worst at each): nominal (tt, 27 °C, VDD) 38.0 %; hot (tt, 125 °C, VDD) 65.0 %; cold (tt, -40 °C, VDD) 30.0 %}
rev
idle
{worst 9.1 nA at ff/27C/1.98V (ring4t[19a] i_idle_a), short form, in tests/fixtures/c-unmet-worst/rev/labs/lab2/results/sky130A.tsv} {fails 3 verdicts at 3 conditions (worst at each): ff/27C/1.80V 4.2 nA; ff/27C/1.98V 9.1 nA; fs/27C/1.62V 2.5 nA}
rev
snm
{worst 90 mV at sf/125C/1.62V (read SNM), short form, in tests/fixtures/c-unmet-worst/rev/labs/lab7/results/sky130A.tsv} {fails 3 verdicts at 3 conditions (worst at each): fs/-40C/1.62V 120 mV; sf/125C/1.62V 90 mV; ss/125C/1.62V 140 mV}
rev
unif
{worst 30.0 % at cold (tt, -40 °C, VDD) (uniformity (eq. 10)), short form, in tests/fixtures/c-unmet-worst/rev/labs/lab3/results/sky130A.tsv} {fails 3 verdicts at 3 conditions (worst at each): cold (tt, -40 °C, VDD) 30.0 %; hot (tt, 125 °C, VDD) 65.0 %; nominal (tt, 27 °C, VDD) 38.0 %}}

test unmet-outside {how far a figure lies outside its limit, relative to the bound it misses: above a maximum, below a minimum, either side of a range (37 % is further out of 40-60 % than 64 %), a figure written as an integer too; a named failure on any row is no figure, never compared to a bound, and ranks past all (Inf)} -body {
    set d [lmap {row x} {i_idle_a 9.1e-9 i_idle_a 2.5e-9 i_idle_a 1.5e-9 read_snm_v 0.090 read_snm_v 0.140 read_snm_v 0.2
                         uniformity_pct 36 uniformity_pct 66 uniformity_pct 37 uniformity_pct 64 uniformity_pct 50
                         flips_corners_pct 6 flips_corners_pct 5} {
        format %.4g [unmet::outside [fv $row $x tt]]
    }]
    set named [lmap row {i_idle_a read_snm_v uniformity_pct} {
        lmap x {MEAS_FAILED NO_OSCILLATION NaN Inf {} -1e-9} { unmet::outside [fv $row $x tt] }
    }]
    list $d [lsort -unique [concat {*}$named]]
} -result {{3.55 0.25 0 0.4 0.06667 0 0.1 0.1 0.075 0.06667 0 0.2 0} Inf}

test unmet-worst-upper {an upper-limit row (idle leakage ≤ 2 nA): the greatest failing figure is the worst, and the greatest at each condition, in every order measured} -body {
    worst_every_order [list [fv i_idle_a 2.5e-9 fs/27C/1.62V a] [fv i_idle_a 3.0e-9 fs/27C/1.62V b] \
                            [fv i_idle_a 9.1e-9 ff/27C/1.98V a] [fv i_idle_a 5.0e-9 ff/27C/1.98V b]]
} -result {{{9.1e-9 ff/27C/1.98V} {ff/27C/1.98V 9.1e-9 fs/27C/1.62V 3.0e-9}}}

test unmet-worst-lower {a lower-limit row (read SNM ≥ 150 mV): the least failing figure is the worst, and the least at each condition, in every order measured} -body {
    worst_every_order [list [fv read_snm_v 0.140 ss/125C/1.62V a] [fv read_snm_v 0.120 ss/125C/1.62V b] \
                            [fv read_snm_v 0.090 sf/125C/1.62V a] [fv read_snm_v 0.130 sf/125C/1.62V b]]
} -result {{{0.090 sf/125C/1.62V} {sf/125C/1.62V 0.090 ss/125C/1.62V 0.120}}}

test unmet-worst-two-sided {a two-sided row (uniformity 40-60 %): a figure failing low by more is worse than one failing high by less, and one failing high by more worse than one failing low by less, at each condition and overall, relative to the bound missed, in every order measured} -body {
    # nominal: 36 % (0.10 low) over 62 % (0.033 high); hot: 69 % (0.15 high) over 39 % (0.025 low);
    # cold: 37 % (0.075 low) over 64 % (0.067 high), though 64 % is further in percent
    set high [worst_every_order [list [fv uniformity_pct 36 nominal] [fv uniformity_pct 62 nominal] \
        [fv uniformity_pct 39 hot] [fv uniformity_pct 69 hot] [fv uniformity_pct 37 cold] [fv uniformity_pct 64 cold]]]
    # the reverse overall: 32 % (0.20 low) over 66 % (0.10 high)
    set low [worst_every_order [list [fv uniformity_pct 32 nominal] [fv uniformity_pct 62 nominal] \
        [fv uniformity_pct 39 hot] [fv uniformity_pct 66 hot]]]
    list $high $low
} -result {{{{69 hot} {cold 37 hot 69 nominal 36}}} {{{32 nominal} {hot 66 nominal 32}}}}

test unmet-worst-named {a named failure is no figure: it is worse than every failing figure on an upper-, a lower-limit and a two-sided row, overall and at its condition, in every order; of two named failures the first measured is printed} -body {
    set upper [worst_every_order [list [fv i_idle_a 2.5e-9 fs/27C/1.62V] [fv i_idle_a 9.1e-9 ff/27C/1.98V a] \
        [fv i_idle_a MEAS_FAILED ff/27C/1.98V b]]]
    set lower [worst_every_order [list [fv read_snm_v 0.140 ss/125C/1.62V] [fv read_snm_v 0.090 sf/125C/1.62V a] \
        [fv read_snm_v NO_OSCILLATION sf/125C/1.62V b]]]
    set two [worst_every_order [list [fv uniformity_pct 38 nominal] [fv uniformity_pct 65 hot] [fv uniformity_pct MEAS_FAILED cold]]]
    set vs [list [fv i_idle_a MEAS_FAILED ff/27C/1.98V] [fv i_idle_a 9.1e-9 tt/27C/1.80V] [fv i_idle_a SIM_ERROR fs/27C/1.62V]]
    set first [lmap o [list $vs [lreverse $vs]] { dict get [unmet::worst [dict create verdicts $o]] value }]
    join [list $upper $lower $two $first] \n
} -result {{{MEAS_FAILED ff/27C/1.98V} {ff/27C/1.98V MEAS_FAILED fs/27C/1.62V 2.5e-9}}
{{NO_OSCILLATION sf/125C/1.62V} {sf/125C/1.62V NO_OSCILLATION ss/125C/1.62V 0.140}}
{{MEAS_FAILED cold} {cold MEAS_FAILED hot 65 nominal 38}}
MEAS_FAILED SIM_ERROR}

# ------------------------------------------------------------------ a run against the list
test unmet-run-as-committed {a lab run whose every failure is listed and whose verdicts and figures are the committed ones passes; a changed verdict is a stale committed result, its figure a moved one} -body {
    # the real committed Lab 2 SKY130 result stands in for a fresh run of it
    set tsv [file join $::rp::root labs lab2 results sky130A.tsv]
    set same [unmet::check_run $tsv]
    set text [rp::read_file $tsv]
    # the same run with one passing f_osc measured at 700 MHz instead, past the row's
    # 600 MHz: a failure not on the list, and a verdict the committed result lacks
    set lines [split $text \n]
    set i [lsearch -regexp $lines {^PASS\tf_osc_hz\t}]
    set f [split [lindex $lines $i] \t]
    lset f 0 FAIL
    lset f 6 7e8
    lset lines $i [join $f \t]
    set t2 [rp::write_file [file join [rp::build_dir test unmet] run.tsv] [join $lines \n]]
    file copy -force [file rootname $tsv].md [file join [rp::build_dir test unmet] run.md]
    set p [unmet::check_run $t2]
    list $same [lsort -unique [kinds $p]]
} -result {{} {{figure moved from the committed result labs/lab2/results/sky130A.tsv} {stale committed result labs/lab2/results/sky130A.tsv} unlisted}}

# ------------------------------------------------------------------ named failures, faults
test unmet-nan-named {NaN, infinity, empty and a negative current are named failures, never graded numbers} -body {
    verdict::reset
    foreach v {NaN Inf {} -2e-3 1e-6} { verdict::figure labx sky130A i_enabled_a "current" tt $v }
    lmap v [verdict::all] { list [dict get $v pass] [dict get $v value] }
} -result {{0 MEAS_FAILED} {0 MEAS_FAILED} {0 MEAS_FAILED} {0 MEAS_FAILED} {1 {1 µA}}}

test unmet-reported {a figure measured where its row does not hold it prints REPORTED, never PASS, is read back as such and never regraded} -body {
    verdict::reset
    verdict::reported labx sky130A i_idle_a "idle current" ss/125C/1.62V 40e-9 "27 °C"
    verdict::figure labx sky130A i_idle_a "idle current" tt/27C/1.80V 1e-9
    set tsv [file join [rp::build_dir test unmet] reported.tsv]
    verdict::write_tsv $tsv
    set r [unmet::read_tsv $tsv]
    set v [lindex [dict get $r verdicts] 0]
    list [verdict::word [lindex [verdict::all] 0]] [verdict::count_text] [regexp -line {^REPORTED\ti_idle_a\t} [rp::read_file $tsv]] \
        [unmet::regrade $v sky130A] [llength [unmet::failures [list $r]]] [string match "held at 27*" [dict get $v limit]]
} -result {REPORTED {1 passed, 0 failed, 1 reported} 1 1 0 1}

test unmet-fault-not-caught-by-listed {a listed failure the reference gives too never catches a planted fault; the same row failing with another figure, or not listed, does} -body {
    set tsv [file join $::cases labs lab2 results sky130A.tsv]
    set d [declared declared_both]
    set ref [case_results]
    # the planted run: the same failure at ff with a figure the reference does not give
    set other [rp::write_file [file join [rp::build_dir test unmet] fault_run.tsv] \
        [string map {"4.05 nA\tff" "8.10 nA\tff" "\t4.05e-09\t" "\t8.1e-09\t"} [rp::read_file $tsv]]]
    list [fault::caught $tsv {row i_idle_a} $d $ref] [fault::caught $tsv {row i_idle_a} {} $ref] \
        [fault::caught $other {row i_idle_a} $d $ref]
} -result {0 1 1}

cleanupTests
