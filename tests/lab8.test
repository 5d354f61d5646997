# Lab 8: the behavioural Verilog model of the PUF pair under Icarus Verilog (fast, no
# kit needed), and `make lab8` on the second kit (LEF and symbol checks, the model with
# the Lab 3 frequencies, the CACE datasheet of the physical checks; the default kit's
# run is held by tests/reference.test).
#
# tests/cases/lab8_freqs_sky130A.tsv: nine instances (chips 0-2 of the Lab 3 population,
# seeds 7300-7302, its first three challenges, nominal condition) written by
# lib/population.tcl on sky130A (make lab8 KIT=sky130A, build/sky130A/lab8/freqs/pop/responses.tsv).
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. lib rp.tcl]
source [file join $::rp::root labs lab8 model.tcl]
source [file join $::rp::root tests short_forms.tcl]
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

# ---- the CACE sources
source [file join $::rp::root labs lab8 cace.tcl]
source [file join $::rp::root labs lab8 lab.tcl]
test lab8-cace-sources-current "the committed datasheets and templates are what labs/lab8/cace.tcl generates" -body {
    spec::load
    set out {}
    foreach kit {sky130A ihp-sg13g2} {
        kit::load $kit
        lappend out [catch {lab8cace::check_sources} msg]
    }
    set out
} -result {0 0}

test lab8-cace-electrical-limits "the electrical parameters hold the specification table's limits at the three conditions" -body {
    spec::load
    set out {}
    foreach kit {sky130A ihp-sg13g2} {
        kit::load $kit
        set y [rp::read_file [file join $::rp::root labs lab8 cace puf_pair_$kit.yaml]]
        lassign [spec::limit f_osc_hz $kit] fmin fmax
        lassign [spec::limit i_enabled_a $kit] - imax
        lassign [spec::limit i_idle_a $kit] - lmax
        # f_osc of ring A and ring B at each condition, the per-ring current at each, idle at tt only
        lappend out [regexp -all "minimum:\n          value: [format %g [expr {$fmin/1e6}]]\n        maximum:\n          value: [format %g [expr {$fmax/1e6}]]\n" $y]
        lappend out [regexp -all "unit: uA\n        maximum:\n          value: [format %g [expr {$imax/1e-6}]]\n" $y]
        lappend out [regexp -all "unit: nA\n        maximum:\n          value: [format %g [expr {$lmax/1e-9}]]\n" $y]
        lappend out [regexp -all {template: puf_pair_tb_[-\w]+\.sch} $y]
        lappend out [llength [lab2cace::conditions [lab8cace::dut]]]
    }
    set out
} -result {6 3 1 3 6 6 3 1 3 6}

test lab8-cace-bench-shared "the pair's bench is Lab 2's: both rings measured, every result preset to fail" -body {
    kit::load sky130A
    spec::load
    set c [lab2cace::control_text [lab8cace::dut]]
    list [regexp -all {let (fosc_a|fosc_b|ienab|ienab_all|iidle|iidle_all) = 1e30} $c] \
        [regexp -all {meas tran t_a_\d+ when v\(outa\)} $c] [regexp -all {meas tran t_b_\d+ when v\(outb\)} $c] \
        [regexp {let ienab = ienab_all / 2} $c] [regexp {let iidle = iidle_all / 2} $c] \
        [regexp -all {v\(xdut\.x[ab]\.n\[\d+\]\)} [lab2cace::setup_text [lab2cace::challenge] [lab8cace::dut]]]
} -result {6 24 24 1 1 52}

# A failed measurement fails the datasheet: an even challenge (neither ring can
# oscillate) leaves both f_osc and the enabled current at their preset failing values.
foreach kit {sky130A ihp-sg13g2} {
    test lab8-cace-failed-measurement-$kit "on $kit a failed measurement of the pair fails its spec" -body {
        kit::load $kit
        spec::load
        set b [lab8::layout $kit test ""]
        set y [lab8cace::prepare [file join [rp::build_dir test lab8_cace_fail $kit] cace] [file join $b layout] \
            [file join $b net puf_pair.spice] 1111111111111111111111110]
        set r [lab8cace::run_electrical $y pair_typ]
        set v [dict get $r values pair_typ]
        list [dict get $r rc] [expr {[dict get $v fosc_a] == $lab2cace::unset}] [expr {[dict get $v fosc_b] == $lab2cace::unset}] \
            [expr {[dict get $v ienab] == $lab2cace::unset}] [regexp {Fail} [rp::read_file [dict get $r log]]]
    } -result {2 1 1 1 1}
}

# The default kit's short form is run by `make reference` and held to the same
# expectations (tests/short_forms.tcl) by tests/reference.test.
foreach kit {ihp-sg13g2} {
    test lab8-make-$kit "make lab8 builds and checks every view on $kit" -body {
        set rc [catch {exec env RP_JOBS=2 make -s -C $::rp::root lab8 KIT=$kit RUN=test 2>@1} out]
        set dir [file join $::rp::root build $kit lab8 test]
        list [unmet::judge_run $rc [file join $dir verdicts.tsv]] [short::lab8 $kit $dir $out]
    } -result [list {as committed} [short::expected lab8]]
    # the planted Lab 8 faults (labs/lab8/faults.tcl) are planted by tests/faults.test
}

cleanupTests
