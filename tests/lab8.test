# Lab 8: the behavioural Verilog model of the PUF pair under Icarus Verilog (fast, no
# kit needed), and `make lab8` on both kits (LEF and symbol checks, the model with the
# Lab 3 frequencies, the CACE datasheet of the physical checks).
#
# tests/cases/lab8_freqs_sky130A.tsv: nine instances (chips 0-2 of the Lab 3 population,
# seeds 7300-7302, its first three challenges, nominal condition) written by
# lib/population.tcl on sky130A (make lab8 KIT=sky130A, build/sky130A/lab8/freqs/pop/responses.tsv).
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. lib rp.tcl]
source [file join $::rp::root labs lab8 model.tcl]
set cases_file [file join $::rp::root tests cases lab8_freqs_sky130A.tsv]
set tmp [file join $::rp::root build test lab8]

test lab8-verilog-bits "the model reproduces every SPICE response bit at the stated window" -body {
    set cases [lab8model::read_cases $cases_file]
    set w [lab8model::window_ns $cases 4]
    set g [lab8model::grade $cases [lab8model::run [file join $tmp ok] $cases $w] $w]
    list [llength $cases] [dict get $g reproduced] [dict get $g resolved] [dict get $g mismatches] \
        [dict get $g missed] [dict get $g unreported] [dict get $g parity] [dict get $g disabled]
} -result {9 9 9 {} {} {} ok ok}

test lab8-verilog-short-window "a window too short to resolve the pairs is reported, never guessed" -body {
    set cases [lab8model::read_cases $cases_file]
    set maxdf 0
    foreach c $cases { set maxdf [expr {max($maxdf, abs([dict get $c fa] - [dict get $c fb]))}] }
    set w [expr {floor(0.5 / $maxdf * 1e9)}]
    set r [lab8model::run [file join $tmp short] $cases $w]
    set n 0
    foreach x [dict get $r cases] { if {[dict get $x unres] eq "1" && [dict get $x done] eq "1"} { incr n } }
    set g [lab8model::grade $cases $r $w]
    list $n [dict get $g resolved] [dict get $g mismatches]
} -result {9 0 {}}

test lab8-verilog-wrong-bit "a SPICE bit the model does not give is reported as a mismatch" -body {
    set cases [lab8model::read_cases $cases_file]
    set c0 [lindex $cases 0]
    dict set c0 bit [expr {1 - [dict get $c0 bit]}]
    lset cases 0 $c0
    set w [lab8model::window_ns $cases 4]
    set g [lab8model::grade $cases [lab8model::run [file join $tmp wrong] $cases $w] $w]
    list [dict get $g reproduced] [llength [dict get $g mismatches]]
} -result {8 1}

test lab8-bad-input "an even-parity challenge in the frequency file is refused by name" -body {
    set f [file join $tmp bad.tsv]
    file mkdir $tmp
    rp::write_file $f "chip\tchallenge\tcondition\tfA_hz\tfB_hz\tbit\n0\t1111111111111111111111110\tnominal\t2e8\t2.1e8\t0\n"
    catch {lab8model::read_cases $f} msg opts
    lindex [dict get $opts -errorcode] 1
} -result BAD_INPUT

foreach kit {sky130A ihp-sg13g2} {
    test lab8-make-$kit "make lab8 builds and checks every view on $kit" -body {
        set rc [catch {exec env RP_JOBS=2 make -s -C $::rp::root lab8 KIT=$kit RUN=test 2>@1} out]
        set tsv [rp::read_file [file join $::rp::root build $kit lab8 test verdicts.tsv]]
        list $rc [regexp {(\d+) passed, 0 failed} $out] \
            [regexp -all -line {^PASS\t-\t(symbol pins = layout ports|LEF pins = layout ports|LEF pins = symbol pins|LEF SIZE = layout box|LEF pin shapes cover labels|committed LEF is current)\t} $tsv] \
            [regexp -all -line {^PASS\t-\tVerilog } $tsv] \
            [regexp -all -line {^PASS\t-\tCACE (Magic DRC|KLayout DRC|netgen LVS)\t0 errors} $tsv] \
            [file exists [file join $::rp::root build $kit lab8 test datasheet.md]]
    } -result {0 1 6 4 3 1}

    test lab8-faults-$kit "every planted Lab 8 fault is caught on $kit" -body {
        set rc [catch {exec env RP_JOBS=2 tclsh [file join $::rp::root bin faults.tcl] KIT=$kit ONLY=lab8_* 2>@1} out]
        list $rc [regexp {(\d+) passed, 0 failed} [lindex [split [string trim $out] \n] end] -> n] $n
    } -result [list 0 1 [expr {$kit eq "sky130A" ? 4 : 3}]]
}

cleanupTests
