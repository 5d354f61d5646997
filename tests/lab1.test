# Lab 1: the reference passes on the second kit (the default kit's: tests/reference.test);
# a student's predictions are accepted
# within tolerance and rejected outside it; real simulations that fail give named
# failures; reruns give the same figures.
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. lib rp.tcl]
source [file join $::rp::root tests short_forms.tcl]
set lab [file join $::rp::root labs lab1 lab.tcl]

proc run_lab {args} {
    set rc [catch {exec tclsh $::lab {*}$args 2>@1} out]
    return [list $rc $out]
}

# The default kit's short form is run by `make reference` and held to the same
# expectations (tests/short_forms.tcl) by tests/reference.test.
foreach kit {ihp-sg13g2} {
    test lab1-reference-$kit "the reference rings pass Lab 1 on $kit (short form)" -body {
        lassign [run_lab KIT=$kit RUN=test] rc out
        set dir [file join $::rp::root build $kit lab1 test]
        list [unmet::judge_run $rc [file join $dir verdicts.tsv]] [short::lab1 $kit $dir $out]
    } -result [list {as committed} [short::expected lab1]]
}

# Student predictions, written from the second kit's run above at the typical condition.
proc predictions_from {kit factors file} {
    set tsv [file join $::rp::root build $kit lab1 test table.tsv]
    set d [dict create]
    foreach line [split [string trim [rp::read_file $tsv]] \n] {
        lassign [split $line \t] ring cn fig pv sv
        if {![string match tt/27C/* $cn] || ![string is double -strict $sv]} continue
        dict set d $ring $fig [expr {$sv * [dict get $factors $fig]}]
    }
    rp::write_file $file $d
}

test lab1-predictions-accepted {predictions within tolerance are accepted} -body {
    set f [file join [rp::build_dir test lab1] good.tcl]
    predictions_from ihp-sg13g2 {f_osc_hz 1.15 i_enabled_a 0.8 i_idle_a 1.6} $f
    lassign [run_lab KIT=ihp-sg13g2 RUN=test_good CONDS=typical PREDICTIONS=$f] rc out
    list $rc [llength [regexp -all -inline -line {prediction\s+tt/27C\S+\s+\S+ %\s+.*PASS\s+\(student\)} $out]]
} -result {0 9}

test lab1-predictions-rejected {predictions outside tolerance are rejected, each by name} -body {
    set f [file join [rp::build_dir test lab1] bad.tcl]
    predictions_from ihp-sg13g2 {f_osc_hz 1.40 i_enabled_a 0.6 i_idle_a 2.5} $f
    lassign [run_lab KIT=ihp-sg13g2 RUN=test_bad CONDS=typical PREDICTIONS=$f] rc out
    list $rc [llength [regexp -all -inline -line {prediction\s+tt/27C\S+\s+\S+ %\s+.*FAIL\s+\(student\)} $out]]
} -result {1 9}

test lab1-predictions-malformed {a malformed predictions file is BAD_INPUT} -body {
    set f [rp::write_file [file join [rp::build_dir test lab1] malformed.tcl] "ring4t {f_osc_hz fast}"]
    lassign [run_lab KIT=sky130A RUN=test_bad CONDS=typical PREDICTIONS=$f] rc out
    list $rc [string match "*BAD_INPUT*" $out]
} -result {1 1}

# Real simulations that must fail by name.
proc ring_sim {kit challenge name} {
    kit::load $kit
    spec::load
    set dut [netlist::dut ring4t "" [rp::build_dir test lab1 $name net]]
    set cond [ringbench::cond tt 27 1.0]
    set res [spice::run_all [list [dict create name r dir [rp::build_dir test lab1 $name run] \
        deck [ringbench::deck $dut $cond $challenge]]]]
    ringbench::figures [dict get $res r] $cond
}

test lab1-even-ring-named {an even number of inverting stages is NO_OSCILLATION, not 0 Hz} -body {
    set r [catch {ring_sim sky130A 0111111111111111111111111 even} msg opts]
    list $r [rp::failure_name [dict get $opts -errorcode]]
} -result {1 NO_OSCILLATION}

test lab1-nonconvergence-named {a deck the simulator cannot solve is NON_CONVERGENCE} -body {
    kit::load sky130A
    set deck [spice::deck "singular" [ringbench::cond tt 27 1.0] {} \
        "V1 a 0 1\nV2 a 0 2\n.control\n[spice::preset x]op\nlet x = v(a)\n[spice::emit x][spice::end_marker].endc"]
    set res [spice::run_all [list [dict create name s dir [rp::build_dir test lab1 singular] deck $deck]]]
    set r [catch {spice::value [dict get $res s] x} msg opts]
    list $r [rp::failure_name [dict get $opts -errorcode]]
} -result {1 NON_CONVERGENCE}

test lab1-deterministic {the same ring simulated twice gives the same figures} -body {
    set a [ring_sim ihp-sg13g2 [ringbench::reference_challenge] det_a]
    set b [ring_sim ihp-sg13g2 [ringbench::reference_challenge] det_b]
    expr {$a eq $b ? "same" : "$a\n$b"}
} -result same

cleanupTests
