# Lab 2 with the simulator: the short form on both kits (Tcl benches, the idle
# leakage at 15 conditions, the CACE datasheet) gives the committed verdicts with
# every failure on the unmet list, and a CACE measurement that fails makes the
# datasheet fail.
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. lib rp.tcl]
source [file join $::rp::root labs lab2 lab.tcl]
set lab [file join $::rp::root labs lab2 lab.tcl]

proc run_lab {args} {
    set rc [catch {exec tclsh $::lab {*}$args 2>@1} out]
    return [list $rc $out]
}

foreach kit {sky130A ihp-sg13g2} {
    test lab2-short-$kit "Lab 2's short form on $kit, CACE included: every failure on the unmet list, the verdicts the committed ones" -body {
        lassign [run_lab KIT=$kit RUN=test] rc out
        set tsv [rp::read_file [file join $::rp::root build $kit lab2 test verdicts.tsv]]
        list [unmet::judge_run $rc [file join $::rp::root build $kit lab2 test verdicts.tsv]] \
            [regexp {PASS\tf_osc_hz\tring4t\[17a\] f_osc_hz} $tsv] \
            [regexp {PASS\tf_osc_hz\tring4t\[21a\] f_osc_hz\t\S+ MHz\tff/} $tsv] \
            [regexp {PASS\ti_idle_a\tring_gated i_idle_a} $tsv] \
            [regexp {PASS\t-\tCACE datasheet ring4t_\S+\.yaml\texit 0} $tsv] \
            [llength [regexp -all -inline {PASS\t-\tstage4t} $tsv]] \
            [llength [regexp -all -inline {\ti_idle_a\tring_gated i_idle_a\t} $tsv]] \
            [llength [regexp -all -inline {\ti_idle_a\tring4t\[\d+a\] i_idle_a\t} $tsv]]
    } -result {{as committed} 1 1 1 1 18 15 45}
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
