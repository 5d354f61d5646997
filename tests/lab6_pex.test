# Lab 6b: parasitic extraction of the PUF pair and the post-layout benches.
#   unit (no EDA tool): the checks of an extracted netlist (pins reordered to the
#     schematic, nets renamed with their resistor nodes, a body short, a non-kit
#     element, a missing device and a foreign pin each a named failure)
#   per kit (Magic, ngspice): the extracted pair keeps the schematic's pins and order
#     and its loop nets; the post-layout short form runs, grades every row it
#     reports, and the extracted reference passes them all; its devices carry the
#     kit's mismatch per device: under the mismatch corner (chips 0 and 1 of that
#     short form's population, read from its output) the two rings of a chip
#     differ and two chips differ, under the plain corner (simulated here) two
#     chips are the same chip.
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. lib rp.tcl]
source [file join $::rp::root labs lab3 lab.tcl]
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

# One chip's fA, fB at the nominal condition, first challenge; corner mismatch or plain.
# Each: {fA fB {delvto of each twin: ring A's device, ring B's ..}}.
proc pair_freqs {kit dut chips plain} {
    set dir [file join $::tmp $kit [expr {$plain ? "plain" : "mm"}]]
    set spec [lab3::pair_spec puf_pair $dir "" short]
    set tw [pex::twin_probes [lindex $dut 0] puf_pair]
    set probes {}
    foreach t $tw { lassign $t a b type; lappend probes $a $type $b $type }
    dict set spec dut $dut
    dict set spec dir $dir
    dict set spec chips $chips
    dict set spec challenges [lrange [dict get $spec challenges] 0 0]
    dict set spec conditions [lrange [dict get $spec conditions] 0 1]
    dict set spec probes $probes
    set spec [population::spec $spec]
    set jobs {}
    foreach chip $chips {
        set deck [population::deck $spec $chip]
        if {$plain} {
            set mm [kit::model_line tt 1]
            if {[string first $mm $deck] < 0} { error "mismatch model line not in the deck" }
            set deck [string map [list $mm [kit::model_line tt 0]] $deck]
        }
        # 1800 CPU-seconds is a runaway guard only (lib/spice.tcl): the deck ends by
        # its own stop time and step bound, and a run the guard stops is SIM_ERROR,
        # which parse_chip raises; it never gives a frequency this test would compare
        lappend jobs [dict create name $chip dir [file join $dir $chip] deck $deck timeout_s 1800]
    }
    set res [spice::run_all $jobs "pex pair [expr {$plain ? "plain" : "mismatch"}] $kit"]
    set out {}
    foreach chip $chips {
        set rows [population::parse_chip $spec $chip [dict get $res $chip]]
        set pr [population::parse_probes $spec [dict get $res $chip]]
        lassign [lindex $rows 0] slot c fa fb
        set dv {}
        foreach t $tw { lassign $t a b; lappend dv [dict get $pr $a delvto] [dict get $pr $b delvto] }
        lappend out [list $fa $fb $dv]
    }
    return $out
}

# The same figures of the mismatch chips from the post-layout short form's extracted
# population (make lab6 VIEW=pex RUN=test_pex): its first challenge at the nominal
# condition, the delvto of every twin read back by that run's simulator.
proc short_freqs {kit dut chips} {
    set dir [file join $::rp::root build $kit lab6 test_pex lab3_pex puf_pair]
    set word [lindex [lab3::sample short] 1 0]
    set f [dict create]
    foreach line [lrange [split [string trim [rp::read_file [file join $dir responses.tsv]]] \n] 1 end] {
        lassign [split $line \t] chip ch cond fa fb
        if {$ch eq $word && $cond eq "nominal"} { dict set f $chip [list $fa $fb] }
    }
    set m [dict create]
    foreach line [lrange [split [string trim [rp::read_file [file join $dir mismatch.tsv]]] \n] 1 end] {
        lassign [split $line \t] chip dev p v
        if {$p eq "delvto"} { dict set m $chip $dev $v }
    }
    set tw [pex::twin_probes [lindex $dut 0] puf_pair]
    set out {}
    foreach chip $chips {
        set dv {}
        foreach t $tw { lassign $t a b; lappend dv [dict get $m $chip $a] [dict get $m $chip $b] }
        lappend out [list {*}[dict get $f $chip] $dv]
    }
    return $out
}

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

    test lab6pex-short-$kit "make lab6 VIEW=pex: the post-layout short form grades every row; every failure is on the unmet list and the verdicts are the committed ones ($kit)" -body {
        set rc [catch {exec make -s -C $::rp::root lab6 KIT=$kit VIEW=pex RUN=test_pex 2>@1} out]
        set tsv [rp::read_file [file join $::rp::root build $kit lab6 test_pex verdicts.tsv]]
        list [unmet::judge_run $rc [file join $::rp::root build $kit lab6 test_pex verdicts.tsv]] \
            [regexp -all {\tpuf_pair extracted: kit devices, pins, bodies\t} $tsv] \
            [regexp {\tf_osc_hz\textracted ring4t f_osc\t} $tsv] [regexp {\tflips_corners_pct\textracted pair flips \(hot\)\t} $tsv] \
            [regexp {PASS\t-\tmismatch per extracted device} $tsv]
    } -result {{as committed} 1 1 1 1}

    test lab6pex-mismatch-$kit "extracted devices carry the mismatch per device (the short form's chips); the plain corner draws none ($kit)" -body {
        kit::load $kit
        set d [netlist::view puf_pair pex_c [file join $::tmp $kit]]
        lassign [short_freqs $kit $d {0 1}] m0 m1
        lassign [pair_freqs $kit $d {0 1} 1] p0 p1
        lassign $m0 fa0 fb0 dv0; lassign $m1 fa1 fb1 dv1
        lassign $p0 pa0 pb0 pv0; lassign $p1 pa1 pb1 pv1
        # mismatch: ring A != ring B in each chip, chip 0 != chip 1, every twin's delvto differs
        set twins_differ 1
        foreach {a b} $dv0 { if {$a == $b} { set twins_differ 0 } }
        list [expr {$fa0 != $fb0 && $fa1 != $fb1}] [expr {$fa0 != $fa1}] [expr {[llength $dv0] >= 4}] $twins_differ \
            [expr {$dv0 ne $dv1}] \
            [expr {$pa0 == $pa1 && $pb0 == $pb1}] [expr {abs($pa0 - $pb0) / $pa0 < abs($fa0 - $fb0) / $fa0 + 0.01}] \
            [expr {[lsort -unique -real $pv0] eq [lsort -unique -real $pv1]}]
    } -result {1 1 1 1 1 1 1 1}
}

cleanupTests
