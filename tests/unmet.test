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
