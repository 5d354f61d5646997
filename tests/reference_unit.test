# The reference flow (make reference, bin/reference.tcl) without the simulator:
# each lab's verdicts are checked in an interpreter that has not loaded the table
# (the flow as started from make); a failure the unmet list does not hold, a
# result unlike the committed one, an exit status unlike the verdicts, a missing
# or unreadable verdict table and a lab stopped by a named failure, by an error of
# its own code, by a signal or by an exit status no lab gives each fail the flow
# with its cause named; a lab that stops never stops the runs after it. The whole
# flow on the default kit is run by tests/reference.test.
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. lib rp.tcl]
source [file join $::rp::root bin reference.tcl]
set cases [file join [file dirname [file normalize [info script]]] cases reference]
set tmp [rp::build_dir test reference_unit]

proc committed {lab kit} { file join $::rp::root labs $lab results $kit.tsv }
# A copy of a committed verdict table with one substitution applied (must apply).
proc planted {name from map} {
    set text [rp::read_file $from]
    set edited [string map $map $text]
    if {$map ne {} && $edited eq $text} { error "the planted edit did not apply to $from" }
    # the committed report beside it, as a run writes its report beside its verdicts
    file copy -force [file rootname $from].md [file join $::tmp $name.md]
    rp::write_file [file join $::tmp $name.tsv] $edited
}
# {result printed} of a body whose rp::say lines are kept, not printed
proc capture {body} {
    set ::captured ""
    rename rp::say rp_say_printed
    proc rp::say {msg} { append ::captured $msg\n }
    try {
        set r [uplevel 1 $body]
    } finally {
        rename rp::say {}
        rename rp_say_printed rp::say
    }
    list $r $::captured
}
# {figures failed word problems} of the judge run in a fresh interpreter
proc fresh_judge {tsv rc} { exec tclsh [file join $::cases fresh_judge.tcl] $tsv $rc 2>@1 }

# ------------------------------------------------------------------ the table is read where it is needed
test reference-fresh-judge-pass {a lab's committed verdicts, judged where no table was loaded (the issue's case): PASS, nothing to report} -body {
    lassign [fresh_judge [committed lab1 sky130A] 0] n f word problems
    list [expr {$n > 10}] $f $word $problems
} -result {1 0 PASS {}}

test reference-fresh-judge-listed {failures all on the unmet list, judged where no table was loaded: shown as such, not a problem} -body {
    lassign [fresh_judge [committed lab2 sky130A] 1] n f word problems
    list [expr {$f > 0}] $word $problems
} -result {1 {FAIL, all on the unmet list} {}}

test reference-spec-loads-itself {a reader of the table in a fresh interpreter gets the project's table without calling spec::load} -body {
    exec tclsh << "source [file join $::rp::root lib rp.tcl]\nputs \[spec::limit f_osc_hz sky130A\]\nputs \[spec::passes i_idle_a ihp-sg13g2 2.1e-9\]"
} -result "100e6 600e6\n0"

test reference-spec-unknown-row {a row the table lacks is the flow's own fault (INTERNAL), never the user's input} -body {
    set r [catch {spec::field no_such_row figure} msg opts]
    list $r [rp::failure_name [dict get $opts -errorcode]] [string match "*no specification row 'no_such_row'*f_osc_hz*" $msg]
} -result {1 INTERNAL 1}

test reference-library-once {sourcing the library again (a lab that runs another lab's code) keeps the run's options and table} -body {
    set before $::verdict::opts
    rp::options {KIT=ihp-sg13g2 FORM=short} {KIT sky130A FORM short CACE 1}
    spec::load
    source [file join $::rp::root lib rp.tcl]
    set after $::verdict::opts
    set ::verdict::opts $before
    list $after [llength [spec::ids]]
} -result {{KIT ihp-sg13g2 FORM short CACE 1} 10}

# ------------------------------------------------------------------ each way a lab's verdicts fail the flow
# Lab 1's ring4t f_osc at tt, against its row's bounds (100 MHz to 600 MHz on
# SKY130): each bound just past (fails, unlisted) and just inside (passes).
foreach {side past inside} {upper 600.1e6 599.9e6 lower 99.9e6 100.1e6} {
    test reference-unlisted-failure-$side "one figure of a committed PASS planted just past its $side limit ($past): an unlisted failure and a result unlike the committed one" -body {
        set text [rp::read_file [committed lab1 sky130A]]
        regexp -line {^PASS\tf_osc_hz\tring4t f_osc_hz\t[^\t]*\t(tt/27C/[^\t]*)\t[^\t]*\t([^\t]*)\t.*$} $text line cond x
        set bad [string map [list "PASS\tf_osc_hz" "FAIL\tf_osc_hz" "\t$x\t" "\t$past\t"] $line]
        set tsv [planted unlisted_$side [committed lab1 sky130A] [list $line $bad]]
        lassign [reference::judge $tsv 1 "" 1] n f word problems
        list $f $word [llength [lsearch -all -glob $problems "unlisted: ring4t f_osc_hz at $cond = *"]] \
            [llength [lsearch -all -glob $problems "stale committed result *"]] \
            [llength [lsearch -all -glob $problems "figure moved from the committed result *: ring4t f_osc_hz at $cond: *"]] [llength $problems]
    } -result {1 FAIL 1 2 1 4}

    test reference-just-inside-$side "the same figure planted just inside its $side limit ($inside) passes its row (the regrade decides, not the printed word): no failure, no verdict unlike the committed; only the figure's move from the committed one is named" -body {
        set text [rp::read_file [committed lab1 sky130A]]
        regexp -line {^PASS\tf_osc_hz\tring4t f_osc_hz\t[^\t]*\t(tt/27C/[^\t]*)\t[^\t]*\t([^\t]*)\t.*$} $text line cond x
        set tsv [planted inside_$side [committed lab1 sky130A] [list $line [string map [list "\t$x\t" "\t$inside\t"] $line]]]
        lassign [reference::judge $tsv 0 "" 1] n f word problems
        list $f $word [llength $problems] [string match "figure moved from the committed result *: ring4t f_osc_hz at $cond: this run * ($inside), committed *" [lindex $problems 0]]
    } -result {0 {PASS, NOT AS COMMITTED} 1 1}
}

test reference-exit-unlike-verdicts {a lab whose exit status says otherwise than its verdicts fails the flow, on each side} -body {
    lassign [reference::judge [committed lab2 sky130A] 0 "" 1] n f w1 p1
    lassign [reference::judge [committed lab1 sky130A] 1 "" 1] n f w2 p2
    list $w1 [string match "INTERNAL: the lab exited 0 with * failing verdicts" [lindex $p1 0]] \
        $w2 [string match "INTERNAL: the lab exited 1 with 0 failing verdicts" [lindex $p2 0]]
} -result {FAIL 1 {PASS, NOT AS COMMITTED} 1}

test reference-no-twin {a short form with no committed result to compare with fails the flow; a full form is not held to one} -body {
    set tsv [planted no_twin [committed lab1 sky130A] [list "# options\tKIT=sky130A FORM=short" "# options\tKIT=sky130A FORM=short CONDS=typical"]]
    lassign [reference::judge $tsv 0 "" 1] n f w1 p1
    lassign [reference::judge $tsv 0 "" 0] n f w2 p2
    list $w1 [string match "no committed result of lab1 sky130A *CONDS=typical* to compare with" [lindex $p1 0]] $w2 $p2
} -result {{PASS, NOT AS COMMITTED} 1 PASS {}}

test reference-no-verdicts {a lab that ends without a verdict table is STOPPED, INTERNAL} -body {
    lassign [reference::judge [file join $::tmp none verdicts.tsv] 0 "" 1] n f word problems
    list $word [string match "INTERNAL: the lab exited 0 and wrote no verdicts*" [lindex $problems 0]]
} -result {{STOPPED, INTERNAL} 1}

test reference-unreadable-verdicts {a verdict table that does not read is NOT CHECKED, with the reader's cause} -body {
    set tsv [rp::write_file [file join $::tmp torn.tsv] "# lab\tlab1\n# kit\tsky130A\nPASS\tf_osc_hz\ttorn line\n"]
    lassign [reference::judge $tsv 0 "" 1] n f word problems
    list $word [string match "INTERNAL: its verdicts could not be checked: BAD_INPUT: *without its eight columns*" [lindex $problems 0]]
} -result {{NOT CHECKED} 1}

# ------------------------------------------------------------------ each way a lab stops
test reference-stop-named {a lab stopped by a named failure: exit 2, the failure's name and cause} -body {
    lassign [reference::run_lab [file join $::cases stops_named.tcl]] rc stop cpu
    lassign [reference::judge [file join $::tmp none verdicts.tsv] $rc $stop 1] n f word problems
    list $rc $stop $word [lindex $problems 0]
} -result {2 {SIM_ERROR: the simulator stopped with an error in a stand-in deck} {STOPPED, SIM_ERROR} {stopped before its verdicts: SIM_ERROR: the simulator stopped with an error in a stand-in deck}}

test reference-stop-internal {a lab's own Tcl error is INTERNAL, never blamed on the input or a tool} -body {
    lassign [reference::run_lab [file join $::cases stops_tcl_error.tcl]] rc stop cpu
    list $rc [string match {INTERNAL: key "no_such_key" not known in dictionary*} $stop]
} -result {2 1}

test reference-stop-exit-3 {an exit status no lab gives is INTERNAL} -body {
    lrange [reference::run_lab [file join $::cases exits_3.tcl]] 0 1
} -result {3 {INTERNAL: the lab exited 3}}

test reference-stop-killed {a lab killed by a signal is INTERNAL, named by the signal} -body {
    lassign [reference::run_lab [file join $::cases killed.tcl]] rc stop cpu
    list [string match "INTERNAL: the lab was killed by *" $stop] [string match "*9*" $stop]
} -result {1 1}

test reference-ends-normally {a lab that exits 0 is not stopped, whatever it printed; its CPU seconds are measured} -body {
    lassign [reference::run_lab [file join $::cases passes.tcl]] rc stop cpu
    list $rc $stop [expr {[rp::timer_prefix] eq {} || ([string is double -strict $cpu] && $cpu >= 0)}]
} -result {0 {} 1}

# ------------------------------------------------------------------ the flow goes on
test reference-flow-goes-on {a stopped lab never stops the runs after it: every run is in the table, the flow counts each failure} -body {
    set ok [planted ok [committed lab1 sky130A] {}]
    set second [file join $::tmp second verdicts.tsv]
    set runs [list \
        [list first  [file join $::cases stops_named.tcl] {} [file join $::tmp first verdicts.tsv]] \
        [list second [file join $::cases writes_verdicts.tcl] [list $ok $second 0] $second] \
        [list third  [file join $::cases exits_3.tcl] {} [file join $::tmp third verdicts.tsv]]]
    lassign [capture { reference::flow sky130A short $runs }] failed text
    list $failed [regexp -line {^first\s+0\s+0\s+\d+\s+\S+\s+STOPPED, SIM_ERROR$} $text] \
        [regexp -line {^second\s+\d+\s+0\s+\d+\s+\S+\s+PASS$} $text] \
        [regexp -line {^third\s+0\s+0\s+\d+\s+\S+\s+STOPPED, INTERNAL$} $text] \
        [regexp {3 runs, \d+ s wall, \d+ s CPU; 2 failed outside the unmet list} $text]
} -result {2 1 1 1 1}

test reference-flow-old-table {a verdict table left by an earlier run is never read as this run's: deleted before the lab runs} -body {
    set old [planted old [committed lab1 sky130A] {}]
    lassign [capture { reference::flow sky130A short [list [list gone [file join $::cases exits_3.tcl] {} $old]] }] failed text
    list $failed [file exists $old] [regexp -line {^gone\s+0\s+0\s+\d+\s+\S+\s+STOPPED, INTERNAL$} $text]
} -result {1 0 1}

test reference-runs {the flow runs every lab of the tree in order, Lab 6's post-layout re-run after Lab 6, each with the kit and form given} -body {
    set labs [lsort -dictionary [lmap d [glob -directory [file join $::rp::root labs] lab*] { expr {[file exists [file join $d lab.tcl]] ? [file tail $d] : [continue]} }]]
    set runs [reference::runs ihp-sg13g2 short]
    set want {}
    foreach l $labs { lappend want $l; if {$l eq "lab6"} { lappend want lab6b } }
    list [expr {[lmap r $runs { lindex $r 0 }] eq $want}] [lsort -unique [lmap r $runs { lrange [lindex $r 2] 0 1 }]] \
        [lindex [lsearch -inline -index 0 $runs lab6b] 2] [file tail [file dirname [lindex [lsearch -inline -index 0 $runs lab6b] 3]]]
} -result {1 {{KIT=ihp-sg13g2 FORM=short}} {KIT=ihp-sg13g2 FORM=short VIEW=pex} pex}

test reference-refuses-before-running {an unknown kit or option is refused by name before any lab runs} -body {
    set out {}
    foreach a {KIT=nokit NOSUCH=1 FORM=long} {
        set rc [catch {exec tclsh [file join $::rp::root bin reference.tcl] $a 2>@1} text]
        lappend out [expr {$rc != 0 && [regexp {^FAIL BAD_INPUT: } $text] && ![regexp {#####} $text]}]
    }
    set out
} -result {1 1 1}

cleanupTests
