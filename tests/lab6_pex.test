# Lab 6b: parasitic extraction of the PUF pair and the post-layout benches.
#   unit (no EDA tool): the checks of an extracted netlist (pins reordered to the
#     schematic, nets renamed with their resistor nodes, a body short, a non-kit
#     element, a missing device and a foreign pin each a named failure)
#   per kit (Magic): the extracted pair keeps the schematic's pins and order and its
#     loop nets;
#   the second kit (ngspice; the default kit's in tests/reference.test): the
#     post-layout short form runs, grades every row it reports, and the extracted
#     reference passes them all; its devices carry the kit's mismatch per device
#     (tests/short_forms.tcl).
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. lib rp.tcl]
source [file join $::rp::root labs lab3 lab.tcl]
source [file join $::rp::root tests short_forms.tcl]
set cases [file join [file dirname [file normalize [info script]]] cases]
set tmp [file join $::rp::root build test lab6_pex]
file mkdir $tmp

proc finish_case {name} {
    kit::load sky130A
    set out [file join $::tmp $name.out.spice]
    pex::finish [file join $::cases $name.spice] inv {in out vdd vss} [file join $::cases lab6_pex_sch.spice] $out c
    return $out
}

test lab6pex-finish-good {an extracted cell gets the schematic's name and pin order, resistor nodes kept} -body {
    set out [finish_case lab6_pex_good]
    set s [pex::subckts $out]
    list [dict keys $s] [dict get $s inv pins] [llength [lsearch -all -regexp [dict get $s inv lines] {^X}]] \
        [llength [lsearch -all -regexp [dict get $s inv lines] {^R}]]
} -result {inv {in out vdd vss} 2 4}

foreach {case err} {
    lab6_pex_body_short {NETLIST_ERROR*body on 'vss', not vdd*}
    lab6_pex_ideal      {NETLIST_ERROR*not kit devices, R or C: V9*}
    lab6_pex_pins       {NETLIST_ERROR*has pins*}
    lab6_pex_missing    {NETLIST_ERROR*1 transistors, the schematic 2*}
} {
    test lab6pex-finish-$case "a bad extracted netlist is a named failure ($case)" -body {
        set rc [catch {finish_case $case} msg o]
        list $rc [string match $err "[lindex [dict get $o -errorcode] 1]: $msg"]
    } -result {1 1}
}

test lab6pex-undouble {R + C: the coupling extresist also adds to the substrate is taken off again, spread over the net's nodes} -body {
    lassign [pex::undouble {{R1 a a.n1 10} {C1 a b 1f} {C2 a vss 2f} {C3 b vss 1.5f} {C4 a.n1 vss 1f}} vss] lines note ctot
    list [lrange $lines 1 end] [format %.2f [expr {$ctot * 1e15}]] [string match "*2.0 fF*2 nets*" $note]
} -result {{{C1 a b 1f} {C2 a vss 1.33333f} {C3 b vss 0.5f} {C4 a.n1 vss 0.666667f}} 3.50 1}

test lab6pex-view-bad {an unknown view is refused by name} -body {
    kit::load sky130A
    set rc [catch {netlist::view puf_pair layout $::tmp} msg o]
    list $rc [lindex [dict get $o -errorcode] 1]
} -result {1 BAD_INPUT}

foreach kit {sky130A ihp-sg13g2} {
    test lab6pex-extract-$kit "the extracted pair keeps the schematic's pins, order and loop nets ($kit)" -body {
        kit::load $kit
        set d [netlist::view puf_pair pex_c [file join $::tmp $kit]]
        set sch [netlist::view puf_pair schematic [file join $::tmp $kit net]]
        set text [rp::read_file [lindex $d 0]]
        set loops 0
        for {set k 0} {$k <= 25} {incr k} {
            foreach r {xa xb} { if {[regexp " [string map {[ \\[ ] \\]} $r.n\[$k\]] " $text]} { incr loops } }
        }
        set info [pex::info [lindex $d 0]]
        set want [regexp -all -inline {\S+} [lindex $sch 2]]
        list [expr {[regexp -all -inline {\S+} [lindex $d 2]] eq $want}] \
            [expr {[regexp -all -inline {\S+} [netlist::pins $text puf_pair]] eq $want}] $loops \
            [expr {[dict get $info devices] == [pex::device_count [pex::subckts [lindex $sch 0]] puf_pair]}] \
            [expr {[dict get $info capacitors] > 1000}]
    } -result {1 1 52 1 1}
}

# The default kit's post-layout short form is run by `make reference` and held to the
# same expectations (tests/short_forms.tcl) by tests/reference.test.
foreach kit {ihp-sg13g2} {
    test lab6pex-short-$kit "make lab6 VIEW=pex: the post-layout short form grades every row; every failure is on the unmet list and the verdicts are the committed ones ($kit)" -body {
        set rc [catch {exec make -s -C $::rp::root lab6 KIT=$kit VIEW=pex RUN=test_pex 2>@1} out]
        set dir [file join $::rp::root build $kit lab6 test_pex]
        list [unmet::judge_run $rc [file join $dir verdicts.tsv]] [short::lab6b $kit $dir $out]
    } -result [list {as committed} [short::expected lab6b]]

    test lab6pex-mismatch-$kit "extracted devices carry the mismatch per device (the short form's chips); the plain corner draws none ($kit)" -body {
        short::lab6b_mismatch $kit [file join $::rp::root build $kit lab6 test_pex] ""
    } -result [short::expected lab6b_mismatch]
}

cleanupTests
