# Lab 6 unit tests (no EDA tools): report parsers of the layout flow, the layout
# fault edit kind, and the guard-ring loop check of the layout-rule script.
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. lib rp.tcl]
source [file join $::rp::root labs lab6 layout_rules.tcl]
set cases [file join [file dirname [file normalize [info script]]] cases]

test lab6-lyrdb-count {KLayout report items are counted per rule} -body {
    layout::lyrdb_count [rp::read_file [file join $cases lab6_klayout_report.xml]]
} -result {3 {m3.2 2 m1.1 1}}

test lab6-lyrdb-clean {categories alone are not violations} -body {
    layout::lyrdb_count [rp::read_file [file join $cases lab6_klayout_clean_report.xml]]
} -result {0 {}}

test lab6-lvs-clean {a clean netgen report matches with no property errors} -body {
    set r [layout::lvs_parse [rp::read_file [file join $cases lab6_lvs_clean.out]] "" {puf_pair ring4t}]
    list [dict get $r match] [dict get $r property_errors] [dict get $r pins_ok] [dict get $r black_boxes]
} -result {1 0 1 {}}

test lab6-lvs-property {'Circuits match uniquely' with W mismatches is not clean} -body {
    set r [layout::lvs_parse [rp::read_file [file join $cases lab6_lvs_property.out]] "" {stage4t}]
    list [dict get $r match] [dict get $r property_errors]
} -result {1 2}

test lab6-lvs-short {a short at the top level fails pin matching} -body {
    set r [layout::lvs_parse [rp::read_file [file join $cases lab6_lvs_short.out]] "" {puf_pair}]
    list [dict get $r match] [dict get $r pins_ok]
} -result {0 0}

test lab6-lvs-blackbox {an own cell treated as a black box is reported} -body {
    set rep "Warning: Equate pins:  cell stage4t is a placeholder, treated as a black box.\nFinal result: Circuits match uniquely.\nCell pin lists are equivalent.\n"
    dict get [layout::lvs_parse $rep "" {stage4t puf_pair}] black_boxes
} -result {stage4t}

test lab6-fault-layout-edit {a layout fault edit becomes a Magic Tcl file handed to DESIGN=} -body {
    set dir [file join [tcltest::temporaryDirectory] lab6_fault]
    set f [fault::make_design {cell puf_pair edit {layout {lay::rect m3 0 0 1 1}}} $dir]
    list [file tail $f] [string match "*lay::rect m3 0 0 1 1*" [rp::read_file $f]]
} -result {puf_pair_edit.tcl 1}

test lab6-fault-all {an 'all' expectation needs every named check failed} -body {
    set tsv [file join [tcltest::temporaryDirectory] lab6_v.tsv]
    set head "# lab\tlab6\n# kit\tsky130A\n"
    rp::write_file $tsv "${head}FAIL\t-\tpuf_pair Magic DRC\t2 errors\tc\tn\t-\t0 errors\nPASS\t-\tpuf_pair KLayout DRC\t0 errors\tc\tn\t-\t0 errors\n"
    set e {all {{what "puf_pair Magic DRC"} {what "puf_pair KLayout DRC"}}}
    set one [fault::caught $tsv $e]
    rp::write_file $tsv "${head}FAIL\t-\tpuf_pair Magic DRC\t2 errors\tc\tn\t-\t0 errors\nFAIL\t-\tpuf_pair KLayout DRC\t1 errors\tc\tn\t-\t0 errors\n"
    list $one [fault::caught $tsv $e] [fault::caught $tsv {all {}}]
} -result {0 1 0}

# a guard ring of 10-unit-wide bars around the block 100..900 x 100..500
proc ring_rects {} {
    list {80 80 920 90} {80 510 920 520} {80 90 90 510} {910 90 920 510}
}
test lab6-guard-closed {a closed ring passes} -body {
    rules::guard_loop [ring_rects] {100 100 900 500} 50
} -result {}

test lab6-guard-gap {a gap in one side is found} -body {
    set rs [lreplace [ring_rects] 0 0 {80 80 400 90} {420 80 920 90}]
    rules::guard_loop $rs {100 100 900 500} 50
} -result {bottom side open at 2.0 um}

test lab6-guard-missing {a missing side is found} -body {
    rules::guard_loop [lrange [ring_rects] 0 2] {100 100 900 500} 50
} -result {no right side}

test lab6-guard-far {a ring beyond reach does not count} -body {
    rules::guard_loop [ring_rects] {100 100 900 500} 5
} -result {no bottom side}

file delete -force [file join [tcltest::temporaryDirectory] lab6_fault] [file join [tcltest::temporaryDirectory] lab6_v.tsv]
cleanupTests
