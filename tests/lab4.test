# Lab 4 with the simulator: the short form passes on both kits, with every
# verdict it must hold present and passing (the idle |VGS| row for the 4T ring's
# stages and the gated ring's inverters at 27 °C and 125 °C, the aging reaching
# the devices, the NBTI anchor on SG13G2), the aged population complete for the
# three pairs, and the report written.
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. lib rp.tcl]
set lab [file join $::rp::root labs lab4 lab.tcl]

foreach kit {sky130A ihp-sg13g2} {
    test lab4-short-$kit "the reference passes Lab 4's short form on $kit" -body {
        set rc [catch {exec tclsh $lab KIT=$kit RUN=test 2>@1} out]
        set dir [file join $::rp::root build $kit lab4 test]
        set tsv [rp::read_file [file join $dir verdicts.tsv]]
        set md [rp::read_file [file join $dir report.md]]
        list $rc [regexp {(\d+) passed, 0 failed} $out] \
            [llength [regexp -all -inline -line {^PASS\tvgs_idle_v\tworst \|VGS\|, ring4t stages \(50 PMOS\)\t} $tsv]] \
            [llength [regexp -all -line -inline {^PASS\tvgs_idle_v\tworst \|VGS\|, ring_gated stages \(26 PMOS\)\t} $tsv]] \
            [regexp -line {^PASS\t-\taging reaches the devices: conventional pair\t} $tsv] \
            [expr {$kit eq "ihp-sg13g2" ? [regexp -line {^PASS\t-\tA_NBTI reproduces its anchor\t} $tsv] : 1}] \
            [llength [regexp -all -line -inline {^\| (?:puf_pair|pair_conv|pair_gated) \| \d+ \| \d+ \| \d+ \| \d+ \(} $md]] \
            [regexp {\| xs\[3\]\.xm1 \| stage M1} $md]
    } -result {0 1 2 2 1 1 3 1}
}

cleanupTests
