# Lab 2 with the simulator: the short form on the second kit (Tcl benches, the
# idle leakage at 15 conditions, the CACE datasheet; the default kit's is held by
# tests/reference.test) gives the committed verdicts with every failure on the
# unmet list, and a CACE measurement that fails makes the datasheet fail.
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. lib rp.tcl]
source [file join $::rp::root labs lab2 lab.tcl]
source [file join $::rp::root tests short_forms.tcl]
set lab [file join $::rp::root labs lab2 lab.tcl]

proc run_lab {args} {
    set rc [catch {exec tclsh $::lab {*}$args 2>@1} out]
    return [list $rc $out]
}

# The default kit's short form is run by `make reference` and held to the same
# expectations (tests/short_forms.tcl) by tests/reference.test.
foreach kit {ihp-sg13g2} {
    test lab2-short-$kit "Lab 2's short form on $kit, CACE included: every failure on the unmet list, the verdicts the committed ones" -body {
        lassign [run_lab KIT=$kit RUN=test] rc out
        set dir [file join $::rp::root build $kit lab2 test]
        list [unmet::judge_run $rc [file join $dir verdicts.tsv]] [short::lab2 $kit $dir $out]
    } -result [list {as committed} [short::expected lab2]]
}

# The 24-inverter challenge fed past the parity rule (labs/lab2/faults.tcl,
# lab2_24_inverters) is planted by tests/faults.test on both kits; the grader's
# cause text is checked in tests/lab2_unit.test.

# A failed measurement fails the datasheet: the CACE bench with an even challenge
# (the ring cannot oscillate) leaves f_osc and the enabled current at their preset,
# failing values, and cace exits 2.
foreach kit {sky130A ihp-sg13g2} {
    test lab2-cace-failed-measurement-$kit "on $kit a CACE measurement that fails fails its spec" -body {
        kit::load $kit
        spec::load
        set yaml [lab2cace::prepare [file join [rp::build_dir test lab2_cace_fail $kit] cace] "" 1111111111111111111111110]
        set r [lab2cace::run $yaml ring_typ]
        set v [dict get $r values ring_typ]
        list [dict get $r rc] [expr {[dict get $v fosc] == $lab2cace::unset}] [expr {[dict get $v ienab] == $lab2cace::unset}] \
            [regexp {Fail} [rp::read_file [dict get $r log]]]
    } -result {2 1 1 1}
}

cleanupTests
