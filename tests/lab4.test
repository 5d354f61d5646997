# Lab 4 with the simulator, the short form on the second kit (the default kit's
# in tests/reference.test): every verdict the
# idle |VGS| row gives is present in verdicts.tsv with its expected outcome
# (every PMOS of the ring loop held, per ring, class and temperature: the 4T
# ring's stages and the inverter after its enable gate pass, its enable gate
# fails with |VGS| near VDD, the gated ring's inverters pass; nothing else is
# held to the row), the aging reaching the devices, the NBTI anchor on SG13G2,
# the aged population complete for the three pairs, and the report listing
# which PMOS are held and which reported.
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. lib rp.tcl]
source [file join $::rp::root tests short_forms.tcl]
set lab [file join $::rp::root labs lab4 lab.tcl]

# One run per kit, shared by the tests: {rc output dir}.
proc lab4_run {kit} {
    global lab4_runs lab
    if {![info exists lab4_runs($kit)]} {
        set rc [catch {exec tclsh $lab KIT=$kit RUN=test 2>@1} out]
        set lab4_runs($kit) [list $rc $out [file join $::rp::root build $kit lab4 test]]
    }
    return $lab4_runs($kit)
}

# The default kit's short form is run by `make reference` and held to the same
# expectations (tests/short_forms.tcl) by tests/reference.test.
foreach kit {ihp-sg13g2} {
    test lab4-short-$kit-exit "Lab 4's short form on $kit: every failure on the unmet list, the verdicts the committed ones" -body {
        lassign [lab4_run $kit] rc out dir
        unmet::judge_run $rc [file join $dir verdicts.tsv]
    } -result {as committed}

    test lab4-short-$kit-verdicts "Lab 4's short form on $kit: every PMOS of the ring loop held, the enable gate failing at |VGS| near VDD" -body {
        lassign [lab4_run $kit] rc out dir
        short::lab4_verdicts $kit $dir $out
    } -result [short::expected lab4_verdicts]

    test lab4-short-$kit-report "Lab 4's short-form report on $kit: held and reported PMOS with the reason, the aged pairs" -body {
        lassign [lab4_run $kit] rc out dir
        short::lab4_report $kit $dir $out
    } -result [short::expected lab4_report]
}

cleanupTests
