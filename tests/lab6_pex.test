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

# The finished netlist read back against Magic's (pex::check_written): the planted
# fault of a finishing step that writes each capacitor at half its value, one
# coupling capacitor 0.2 % off (past the 0.1 % of a six-digit rewrite; 0.05 % is
# inside), a substrate capacitor 1 % off, a head whose total is not the file's, a
# dropped resistor: each NETLIST_ERROR, naming what moved. C only and R + C.
proc finished_with {out map} {
    set f [file join $::tmp planted.spice]
    rp::write_file $f [string map $map [rp::read_file $out]]
}
proc check_case {raw out mode map} {
    if {[catch {pex::check_written $raw [finished_with $out $map] $mode vss} msg o]} {
        return [expr {[lindex [dict get $o -errorcode] 1] eq "NETLIST_ERROR" ? $msg : "not NETLIST_ERROR: $msg"}]
    }
    return ok
}

test lab6pex-readback-c {C only: the finished netlist is Magic's renamed; each planted change is named, a change within a six-digit rewrite is not} -body {
    set raw [file join $::cases lab6_pex_good.spice]
    set out [finish_case lab6_pex_good]
    set halved {1.25f 0.625f 0.31f 0.155f 2.0f 1.0f}
    list [check_case $raw $out c {}] \
        [string match "NETLIST_ERROR*coupling capacitance 1.55e-16, Magic's netlist gives 3.1e-16*substrate capacitance*" [check_case $raw $out c $halved]] \
        [string match "NETLIST_ERROR*coupling capacitance*" [check_case $raw $out c {0.31f 0.31062f}]] \
        [check_case $raw $out c {0.31f 0.310155f}] \
        [string match "NETLIST_ERROR*substrate capacitance*" [check_case $raw $out c {1.25f 1.2625f}]] \
        [string match "NETLIST_ERROR*its head says 3.7 fF*3.6 fF*" [check_case $raw $out c {{(3.6 fF)} {(3.7 fF)}}]] \
        [string match "NETLIST_ERROR*3 r elements, Magic wrote 4*" [check_case $raw $out c {"R2 in in.t0 80\n" ""}]]
} -result {ok 1 1 ok 1 1 1}

test lab6pex-total-units {the head's and the report's total counts every capacitor whatever its unit (Magic writes a rail-to-rail capacitance in pF, a zero without one)} -body {
    kit::load sky130A
    set out [file join $::tmp units.out.spice]
    set info [pex::finish [file join $::cases lab6_pex_units.spice] inv {in out vdd vss} [file join $::cases lab6_pex_sch.spice] $out c]
    list [format %.2f [expr {[dict get $info c_total_f] * 1e15}]] [regexp {4 capacitors \(3.7 fF\)} [rp::read_file $out]]
} -result {3.71 1}

test lab6pex-readback-rc {R + C: the substrate capacitance less each net's coupling is the finished one; halving every capacitor is named} -body {
    kit::load sky130A
    set raw [file join $::cases lab6_pex_rc.spice]
    set out [file join $::tmp rc.out.spice]
    pex::finish $raw inv {in out vdd vss} [file join $::cases lab6_pex_sch.spice] $out rc
    set t [rp::read_file $out]
    set halved [lmap {- v} [regexp -all -inline -line {^C\S* \S+ \S+ ([0-9.]+)f$} $t] { list ${v}f [expr {$v / 2.0}]f }]
    list [check_case $raw $out rc {}] [check_case $raw $out c {}] \
        [string match "NETLIST_ERROR*coupling capacitance*" [check_case $raw $out rc [join $halved]]]
} -result {ok {NETLIST_ERROR: the finished netlist planted.spice is not Magic's extraction renamed (c): substrate capacitance 3.44e-15, Magic's netlist gives 4.06e-15} 1}

test lab6pex-canonical-caps {the capacitors of an extracted netlist in one order whatever order and orientation Magic wrote them in; the other lines as written, nothing else changed} -body {
    set a {{X0 d g s b nfet} {C0 out vss 1.25f} {R0 out out.t0 12.5} {C1 in out 0.31f} {C2 vdd vss 2.0f}}
    set b {{X0 d g s b nfet} {C7 vss vdd 2.0f} {R0 out out.t0 12.5} {C3 out in 0.31f} {C9 vss out 1.25f}}
    list [expr {[pex::canonical_caps $a] eq [pex::canonical_caps $b]}] [pex::canonical_caps $b]
} -result {1 {{X0 d g s b nfet} {R0 out out.t0 12.5} {C1 in out 0.31f} {C2 out vss 1.25f} {C3 vdd vss 2.0f}}}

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
