# Lab 5: the supply plan is read or refused by name; the rail is computed from the
# kit's sheet resistance; the aggressor is the kit's standard cell, instantiated with
# its own pin order, after the pair (the chips are Lab 3's); the configurations differ
# only in element values; the flip and ratio arithmetic; the short form passes on
# the second kit with the simulator (the default kit's: tests/reference.test).
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. lib rp.tcl]
source [file join $::rp::root labs lab5 lab.tcl]
source [file join $::rp::root tests short_forms.tcl]
set lab [file join $::rp::root labs lab5 lab.tcl]
set cases [file join $::rp::root tests cases]

test lab5-plan-reference {the reference plan: separate rail with decap} -body {
    set p [lab5::read_plan $lab5::plan_file]
    list [dict get $p puf_rail] [dict get $p decap]
} -result {separate 1}

test lab5-plan-merged {the planted fault's plan: merged rail, decap kept} -body {
    set p [lab5::read_plan [file join $cases lab5_plan_merged.tcl]]
    list [dict get $p puf_rail] [dict get $p decap]
} -result {merged 1}

test lab5-plan-bad {a malformed plan is refused by name} -body {
    list [catch {lab5::read_plan [file join $cases lab5_plan_bad.tcl]} msg opts] [dict get $opts -errorcode]
} -result {1 {RP BAD_INPUT}}

test lab5-plan-missing {a missing plan file is refused by name} -body {
    list [catch {lab5::read_plan [file join $cases no_such_plan.tcl]} msg opts] [dict get $opts -errorcode]
} -result {1 {RP BAD_INPUT}}

test lab5-plan-cli {the grader refuses a malformed plan before any simulation} -body {
    set rc [catch {exec tclsh $lab KIT=sky130A RUN=test_badplan PLAN=[file join $cases lab5_plan_bad.tcl] 2>@1} out]
    list $rc [regexp {BAD_INPUT} $out]
} -result {1 1}

# the rail from the stated geometry and the kit's sheet resistance
foreach {kit r1 r2} {sky130A 25.0 12.5 ihp-sg13g2 22.0 11.0} {
    test lab5-rail-$kit "rail resistances on $kit: R_sheet x length / width" -body {
        kit::load $kit
        lmap r [lab5::rail_ohms] { format %.2f $r }
    } -result [list [format %.2f $r1] [format %.2f $r2]]
}

test lab5-aggressor-pins {the kit's inverter is instantiated in its own pin order, from the kit netlist} -body {
    set out {}
    kit::load sky130A
    set L [lab5::bench_after {/x/decap.spice decap {vdd vss}}]
    lappend out [lsearch -inline $L "Xag1 *"] [lsearch -inline $L "Xag2 *"]
    lappend out [expr {[lsearch -glob $L "*sky130_fd_sc_hd.spice*"] >= 0}]
    kit::load ihp-sg13g2
    set L [lab5::bench_after {/x/decap.spice decap {vdd vss}}]
    lappend out [lsearch -inline $L "Xag1 *"] [expr {[lsearch -glob $L "*sg13g2_stdcell.spice*"] >= 0}]
} -result {{Xag1 clk ga ga va va ag1 sky130_fd_sc_hd__inv_4} {Xag2 ag1 ga ga va va ag2 sky130_fd_sc_hd__inv_4} 1 {Xag1 ag1 clk va ga sg13g2_inv_4} 1}

# the configurations are element values of one circuit: same elements, other values
test lab5-configurations {shared, separate and enrolment differ only in alters of the same elements} -body {
    kit::load sky130A
    set names {}
    foreach p [list enroll {puf_rail merged decap 0} {puf_rail separate decap 1}] {
        set a [dict get [lab5::cond $p 1] alters]
        lappend names [lmap x $a { lindex $x 1 }]
    }
    set sep [dict get [lab5::cond {puf_rail separate decap 1} 0] alters]
    set mer [dict get [lab5::cond {puf_rail merged decap 0} 1] alters]
    list [llength [lsort -unique $names]] [lindex $sep 0] [lindex $sep 1] [lindex $mer 0] [lindex $mer 1] \
        [string match "*\\\[ 0 0 *" [lindex $sep end]] [string match "*\\\[ 0 1.8 *" [lindex $mer end]]
} -result {1 {alter rpd = 25.0} {alter rmd = 1000000000.0} {alter rpd = 1000000000.0} {alter rmd = 0.01} 1 1}

# the pair is written before every device that draws mismatch: chip k is Lab 3's chip k
test lab5-pair-draws-first {in the deck the pair comes before the decap and the standard cells} -body {
    kit::load sky130A
    set out [rp::build_dir test lab5_unit]
    set dut [netlist::dut puf_pair "" $out]
    set spec [lab5::main_spec $out $dut {/x/decap.spice decap {vdd vss}} short {puf_rail separate decap 1}]
    set deck [population::deck $spec 0]
    set ip [string first "\nxdut " $deck]
    set id [string first "\nXdec " $deck]
    set ia [string first "\nXag1 " $deck]
    list [expr {$ip > 0}] [expr {$ip < $id}] [expr {$ip < $ia}] [regexp {\.option seed=7300} $deck]
} -result {1 1 1 1}

# PARTS=plan (the merged-rail fault's run): the population holds the enrolment and the
# plan only, in the same order and with the same element values as the whole run
test lab5-parts-plan {PARTS=plan keeps the enrolment and the plan's configurations, unchanged} -body {
    kit::load sky130A
    set plan {puf_rail merged decap 1}
    set all [dict get [lab5::main_spec /x {p.spice puf_pair {}} {/x/decap.spice decap {vdd vss}} short $plan] conditions]
    set pl [dict get [lab5::main_spec /x {p.spice puf_pair {}} {/x/decap.spice decap {vdd vss}} short $plan plan] conditions]
    list [dict keys $all] [dict keys $pl] [expr {[dict get $all pl_on] eq [dict get $pl pl_on] && [dict get $all enroll] eq [dict get $pl enroll]}]
} -result {{enroll sh_off sh_on pl_off pl_on} {enroll pl_off pl_on} 1}

test lab5-parts-cli {the grader refuses an unknown PARTS, PARTS=plan with CACE, and a bad CHIPS, before any simulation} -body {
    set a [catch {exec tclsh $lab KIT=sky130A RUN=test_badparts PARTS=rail 2>@1} out1]
    set b [catch {exec tclsh $lab KIT=sky130A RUN=test_badparts PARTS=plan CACE=1 2>@1} out2]
    set c [catch {exec tclsh $lab KIT=sky130A RUN=test_badparts CHIPS=0 2>@1} out3]
    list $a [regexp {BAD_INPUT} $out1] $b [regexp {BAD_INPUT} $out2] $c [regexp {BAD_INPUT: CHIPS} $out3]
} -result {1 1 1 1 1 1}

test lab5-chips {CHIPS=n keeps the form's first n chips, pushing chips too; the rest of the sample unchanged} -body {
    lab5::only_chips 2
    set r [list [lab5::sample short] [lab5::sample full]]
    lab5::only_chips ""
    set r [lmap x $r {lmap y $x {llength $y}}]
    lappend r [lindex [lab5::sample short] 0]
} -result {{2 1 0} {2 4 2} {0 1 2 3}}

# flips and ratio change on a hand-made table (chip slot cond fA fB bit)
test lab5-compare {flips against the enrolment, added flips, bits changed, ratio change} -body {
    set rows {}
    # bit 1 flips only with the aggressor on; bit 2 flips already off and stays; bit 3 never
    foreach {c s e off on} {0 w1 {101 100} {101 100} {99.9 100} 0 w2 {100 101} {102 101} {102 101} 1 w1 {110 100} {110 100} {110 100}} {
        foreach {cn f} [list enroll $e x_off $off x_on $on] {
            lassign $f fa fb
            lappend rows [list $c $s $cn $fa $fb [expr {$fa > $fb}]]
        }
    }
    set r [lab5::compare [lab5::table $rows] x_off x_on]
    list [dict get $r bits] [format %.2f [dict get $r flips_pct]] [format %.2f [dict get $r flips_base_pct]] \
        [format %.2f [dict get $r added_pct]] [dict get $r changed] [format %.4f [dict get $r dr_max_pct]]
} -result {3 66.67 33.33 33.33 1 1.0891}

test lab5-fit {the ratio change splits into a common part and a part proportional to Δf/f} -body {
    set xy {}
    foreach x {-2 -1 0.5 1 3} { lappend xy $x [expr {0.01 + 0.03 * $x}] }
    lmap v [lab5::fit $xy] { format %.4f $v }
} -result {0.0100 0.0300 0.0000}

test lab5-decap-no-ideal-cap {the decap cells of both kits are kit MOS devices, no C element} -body {
    set out {}
    foreach kit {sky130A ihp-sg13g2} {
        kit::load $kit
        set d [netlist::dut decap "" [rp::build_dir test lab5_unit $kit]]
        lappend out [dict size [dict get [netlist::devices [lindex $d 0]] decap]] [lab5::has_ideal_cap [lindex $d 0]]
    }
    set out
} -result {1 0 1 0}

test lab5-cace-sources {the committed CACE datasheets and testbenches are what labs/lab5/cace.tcl generates} -body {
    spec::load
    set out {}
    foreach kit {sky130A ihp-sg13g2} {
        kit::load $kit
        lappend out [catch {lab5cace::check_sources} msg]
        set y [rp::read_file [file join [lab5cace::dir] [lab5cace::yaml_name]]]
        lappend out [regexp {added_flips_plan:.*?maximum:\s+value: 2\s} $y]
    }
    set out
} -result {0 1 0 1}

# with the simulator: the short form
# The default kit's short form is run by `make reference` and held to the same
# expectations (tests/short_forms.tcl) by tests/reference.test.
foreach kit {ihp-sg13g2} {
    test lab5-short-$kit "the reference plan passes Lab 5's short form on $kit" -body {
        set rc [catch {exec tclsh $lab KIT=$kit RUN=test 2>@1} out]
        set dir [file join $::rp::root build $kit lab5 test]
        list [unmet::judge_run $rc [file join $dir verdicts.tsv]] [short::lab5 $kit $dir $out]
    } -result [list {as committed} [short::expected lab5]]
}

cleanupTests
