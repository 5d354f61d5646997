# Lab 6 unit tests (no EDA tools): report parsers of the layout flow, the layout
# fault edit kind, and the guard-ring loop check and the dummy-tie check (on an
# extraction excerpt) of the layout-rule script.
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

# netgen's report of the SKY130 block with in and out swapped in the stage cell's
# .subckt line of the schematic netlist (excerpt: ring4t's and the block's
# comparisons): every stage in the ring is rewired, ring4t and puf_pair do not match
test lab6-lvs-swap {a port swap in a subcell's line: the cells that do not match and the pins, named} -body {
    set r [layout::lvs_parse [rp::read_file [file join $cases lab6_lvs_swap.out]] "" {puf_pair ring4t stage4t}]
    list [dict get $r match] [dict get $r unmatched] [dict get $r pins_ok] [lrange [dict get $r pin_errors] 0 1] \
        [lindex [dict get $r pin_errors] end] [dict get $r summary]
} -result {0 {ring4t puf_pair} 0 {vdd/vss vss/vdd} {top cell failed pin matching} {Final result: Top level cell failed pin matching.}}

test lab6-lvs-cause {the cause a verdict's note names: nothing for a clean report; the properties in error by name; the cells and pins of a swap} -body {
    list [layout::lvs_cause [layout::lvs_parse [rp::read_file [file join $cases lab6_lvs_clean.out]] "" {puf_pair ring4t}]] \
        [layout::lvs_cause [layout::lvs_parse [rp::read_file [file join $cases lab6_lvs_property.out]] "" {stage4t}]] \
        [string match "cells that do not match: ring4t, puf_pair; pins: vdd/vss; vss/vdd; *" \
            [layout::lvs_cause [layout::lvs_parse [rp::read_file [file join $cases lab6_lvs_swap.out]] "" {puf_pair ring4t stage4t}]]]
} -result {{} {2 property errors (w)} 1}

# the clean SKY130 block (excerpt): ring4t matches 'with port errors' (Magic's
# substrate pin VSUBS against the schematic's vss), which the block resolves
test lab6-lvs-subcell-port-errors {a subcell's port errors resolved in the parent are no pin failure} -body {
    set r [layout::lvs_parse [rp::read_file [file join $cases lab6_lvs_port_errors.out]] "" {puf_pair ring4t}]
    list [dict get $r match] [dict get $r pins_ok] [dict get $r pin_errors] [dict get $r unmatched]
} -result {1 1 {} {}}

test lab6-lvs-top-port-errors {the top cell matching with port errors, or with a pin left unpaired, fails on its pins} -body {
    set text [rp::read_file [file join $cases lab6_lvs_port_errors.out]]
    set errs [string map {"Final result: Circuits match uniquely." "Final result: Circuits match uniquely with port errors."} $text]
    # a pin of the layout's top cell that pairs with none of the schematic's
    set at [string last "\n------" $text]
    set extra [string replace $text $at $at "\n[format %-43s VSUBS]|(no matching pin)\n"]
    lmap t [list $errs $extra] {
        set r [layout::lvs_parse $t "" {puf_pair}]
        list [dict get $r match] [dict get $r pins_ok] [dict get $r pin_errors]
    }
} -result {{1 0 {{top cell port errors}}} {1 0 {{VSUBS unpaired}}}}

# netgen prints one line per property in error, " <name> circuit1: .. circuit2: .."
# with the reason: a number (delta, cutoff), an integer, a string; and a sentence for
# a property one side lacks
test lab6-lvs-property-names {every property error counts and is named: l, w, an integer, a string, a missing one} -body {
    set base [rp::read_file [file join $cases lab6_lvs_property.out]]
    set l [string map {" w circuit1: 1.2   circuit2: 0.84   (delta=35.3%, cutoff=1%)" " l circuit1: 1.32e-07   circuit2: 1.3e-07   (delta=1.53%, cutoff=1%)"} $base]
    set mixed [string map [list " w circuit1: 1.2   circuit2: 0.84   (delta=35.3%, cutoff=1%)\n" \
        " nf circuit1: 2   circuit2: 1   (delta=1, cutoff=0)\n model circuit1: \"a\"   circuit2: \"b\"   (exact match req'd)\nProperty mult in circuit2 has no matching property in circuit1\n"] $base]
    set words [string map {" w circuit1: 1.2   circuit2: 0.84   (delta=35.3%, cutoff=1%)\n" ""} $base]
    lmap t [list $l $mixed $words] {
        set r [layout::lvs_parse $t "" {stage4t}]
        list [dict get $r match] [dict get $r property_errors] [dict get $r properties]
    }
} -result {{1 2 l} {1 6 {nf model mult}} {1 1 unnamed}}

test lab6-lvs-pin-order {two pin lists compared in order: the positions that differ, named} -body {
    list [layout::pin_order_diff {en ch[0] outa outb vdd vss} {en ch[0] outa outb vdd vss}] \
         [layout::pin_order_diff {en ch[0] outb outa vdd vss} {en ch[0] outa outb vdd vss}] \
         [layout::pin_order_diff {en ch[0] outa outb vdd vss VSUBS} {en ch[0] outa outb vdd vss}] \
         [layout::pin_order_diff {vss vdd outb outa ch[0] en} {en ch[0] outa outb vdd vss}]
} -result {{} {#3 outb/outa, #4 outa/outb} {#7 VSUBS/-} {#1 vss/en, #2 vdd/ch[0], #3 outb/outa, ...}}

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

# the dummy-tie rule on an extraction: the dummy xdum_al of the SKY130 block as the
# rule script sees it (its box and its drawn devices' boxes, 5 nm units), and lines in
# Magic's .ext format as its extraction of the flattened block writes them with the
# planted floating gate (lab6_dummy_floating_gate): the four devices of xdum_al, M1's
# gate on a node of its own, and two devices of ring B whose gates are on en
set xdum_al {{xdum_al {802 9600 1570 12498} {{M1 {1013 10900 1231 11272}} {M2 {1269 10900 1487 11272}}
    {M3 {1049 11580 1195 11800}} {M4 {1305 11580 1451 11800}}}}}
set ties_ext {tech sky130A
style ngspice()
scale 1000 1 500000
parameters sky130_fd_pr__nfet_01v8 l=l w=w a1=as p1=ps a2=ad p2=pd
parameters sky130_fd_pr__pfet_01v8 l=l w=w a1=as p1=ps a2=ad p2=pd
substrate "vss" 0 0 600 100
node "a_1089_10903#" 0 0 1089 10903 p 0
node "en" 0 0 1857 6818 p 0
node "vdd" 0 0 802 7324 nw 0
device msubckt sky130_fd_pr__pfet_01v8 1363 11000 1364 11001 l=30 w=210 "vdd" "vdd" 60 0 "vdd" 0 0 "vdd" 420 12180,536
device msubckt sky130_fd_pr__pfet_01v8 1107 11000 1108 11001 l=30 w=210 "vdd" "a_1089_10903#" 60 0 "vdd" 0 0 "vdd" 420 12180,536
device msubckt sky130_fd_pr__nfet_01v8 1363 11606 1364 11607 l=30 w=106 "vss" "vss" 60 0 "vss" 0 0 "vss" 212 6148,328
device msubckt sky130_fd_pr__nfet_01v8 1107 11606 1108 11607 l=30 w=106 "vss" "vss" 60 0 "vss" 0 0 "vss" 212 6148,328
device msubckt sky130_fd_pr__nfet_01v8 22483 522 22484 523 l=30 w=672 "vss" "en" 60 0 "a_22425_522#" 672 38976,1460 "vss" 672 38976,1460
device msubckt sky130_fd_pr__nfet_01v8 21715 522 21716 523 l=30 w=672 "vss" "en" 60 0 "a_21657_522#" 672 38976,1460 "vss" 672 38976,1460
}

test lab6-ext-read {Magic's .ext: device terminals (body, gate, source, drain) and node names} -body {
    set e [rules::ext_read $ties_ext]
    list [llength [dict get $e devices]] [lindex [dict get $e devices] 1] [lsort [dict keys [dict get $e names]]]
} -result {6 {sky130_fd_pr__pfet_01v8 1107 11000 {vdd a_1089_10903# vdd vdd}} {a_1089_10903# en vdd}}

test lab6-ties-floating {a dummy's gate on a floating node fails the dummy-tie rule, named} -body {
    rules::ties [rules::ext_read $ties_ext] $xdum_al {vdd vss}
} -result {0 {xdum_al/M1 gate floating (node a_1089_10903# reaches no other terminal and no pin)}}

test lab6-ties-rails {every terminal on vdd or vss passes, counted} -body {
    rules::ties [rules::ext_read [string map {{"a_1089_10903#" 60} {"vdd" 60}} $ties_ext]] $xdum_al {vdd vss}
} -result {1 {16 terminals (gate, drain, source, body) of 4 devices in 1 dummy, all on a rail (8 on vdd, 8 on vss)}}

test lab6-ties-equiv {a node named by a rail through an equiv line is on the rail} -body {
    rules::ties [rules::ext_read "$ties_ext\nequiv \"a_1089_10903#\" \"vdd\"\n"] $xdum_al {vdd vss}
} -result {1 {16 terminals (gate, drain, source, body) of 4 devices in 1 dummy, all on a rail (8 on vdd, 8 on vss)}}

test lab6-ties-signal {a dummy terminal on a pin's net or on an unnamed signal net fails} -body {
    list [rules::ties [rules::ext_read [string map {{"a_1089_10903#" 60} {"en" 60}} $ties_ext]] $xdum_al {vdd vss}] \
         [rules::ties [rules::ext_read [string map {{"a_1089_10903#" 60} {"a_22425_522#" 60}} $ties_ext]] $xdum_al {vdd vss}]
} -result {{0 {xdum_al/M1 gate on the signal net en, not a rail}} {0 {xdum_al/M1 gate on the unnamed net a_22425_522# (with 1 other device terminals), not a rail}}}

test lab6-ties-missing {a drawn dummy device missing from the extraction fails} -body {
    set text [join [lsearch -all -inline -not [split $ties_ext \n] {device * 1363 11606 *}] \n]
    rules::ties [rules::ext_read [string map {{"a_1089_10903#" 60} {"vdd" 60}} $text]] $xdum_al {vdd vss}
} -result {0 {xdum_al/M4: 0 extracted devices, 1 drawn}}

file delete -force [file join [tcltest::temporaryDirectory] lab6_fault] [file join [tcltest::temporaryDirectory] lab6_v.tsv]
cleanupTests
