# Lab 6a with the tools: `make lab6` passes on both kits (layout drawn, Magic and
# KLayout DRC clean, LVS clean with no property errors, the four layout rules met),
# and LVS fails one W step past netgen's tolerance and passes one step inside it. The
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
            [regexp -all {PASS\t-\tlayout rule: (dummies|guard|mirror|dummy ties)\t} $tsv]
    } -result {{as committed} 1 1 1 1 4}
    # the planted Lab 6 layout faults (labs/lab6/faults.tcl), each caught by the check
    # it is aimed at, are planted by tests/faults.test
}

# netgen's tolerance on W, measured with the lab's own LVS path: the extracted stage4t
# of the run above against its schematic with the P device M1's W moved by one 5 nm
# grid step just inside the kit set-up's 1 % (relative to the mean of the two widths)
# and by the next step, just past it. Past it, netgen still prints "Circuits match
# uniquely": the property error alone must fail LVS.
foreach {kit w0 inside past} {sky130A 1.05 0.010 0.015 ihp-sg13g2 0.84 0.005 0.010} {
    test lab6-lvs-w-step-$kit "LVS on $kit: W of stage4t/M1 +[format %g [expr {$inside * 1000}]] nm passes, +[format %g [expr {$past * 1000}]] nm is a property error" -body {
        kit::load $kit
        set lay [file join $::rp::root build $kit lab6 test layout puf_pair.spice]
        set src [netlist::reference_sch stage4t]
        set text [rp::read_file $src]
        regexp -start [string first "name=M1\n" $text] {\m[Ww]=([0-9.]+)} $text -> w
        set out [list $w]
        foreach step [list $inside $past] {
            set d [rp::build_dir $kit lab6 test_lvs_w $step]
            rp::write_file [file join $d stage4t.sch] [fault::resize $text M1 [expr {($w + $step) / $w}]]
            file copy -force [file rootname $src].sym [file join $d stage4t.sym]
            set sch [lindex [netlist::dut stage4t [file join $d stage4t.sch] [file join $d net]] 0]
            set r [layout::lvs $d $lay stage4t $sch stage4t {stage4t}]
            set ok [expr {[dict get $r match] && [dict get $r property_errors] == 0 && [dict get $r pins_ok]}]
            lappend out [list [dict get $r summary] [dict get $r property_errors] [expr {$ok ? "PASS" : "FAIL"}]]
        }
        set out
    } -result [list $w0 {{Final result: Circuits match uniquely.} 0 PASS} {{Final result: Circuits match uniquely.} 1 FAIL}]
}

cleanupTests
