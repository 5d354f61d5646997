# Lab 6a with the tools: `make lab6` passes on both kits (layout drawn, Magic and
# KLayout DRC clean, LVS clean with no property errors, the layout rules met). The
# planted layout faults are planted by tests/faults.test, with every other fault.
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. lib rp.tcl]
set lab [file join $::rp::root labs lab6 lab.tcl]

foreach kit {sky130A ihp-sg13g2} {
    test lab6-short-$kit "the PUF pair layout passes Lab 6's short form on $kit" -body {
        set rc [catch {exec make -s -C $::rp::root lab6 KIT=$kit RUN=test 2>@1} out]
        set tsv [rp::read_file [file join $::rp::root build $kit lab6 test verdicts.tsv]]
        list [unmet::judge_run $rc [file join $::rp::root build $kit lab6 test verdicts.tsv]] \
            [regexp {PASS\t-\tpuf_pair Magic DRC\t0 errors} $tsv] \
            [regexp {PASS\t-\tpuf_pair KLayout DRC\t0 errors} $tsv] \
            [regexp {PASS\t-\tpuf_pair LVS\tmatch, 0 prop. err.} $tsv] \
            [regexp {PASS\t-\tstage4t LVS\tmatch, 0 prop. err.} $tsv] \
            [regexp -all {PASS\t-\tlayout rule: (dummies|guard|mirror)} $tsv]
    } -result {{as committed} 1 1 1 1 3}
    # the planted Lab 6 layout faults (labs/lab6/faults.tcl), each caught by the check
    # it is aimed at, are planted on both kits by tests/faults.test
}

cleanupTests
