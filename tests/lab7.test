# Lab 7: the SRAM bitcell. Unit tests of the largest-square SNM, the DRV rule, the
# pattern sequence and the entropy metrics; the butterfly method's key assumption
# (the two forced sweeps see the same mismatch draws); a malformed cell refused by
# name; the reference passes the short form on the second kit (the default kit's:
# tests/reference.test); the beta = 1 cell fails the read-SNM row on both kits.
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. lib rp.tcl]
foreach part {cell array entropy layout report} { source [file join $::rp::root labs lab7 $part.tcl] }
source [file join $::rp::root tests short_forms.tcl]
set lab [file join $::rp::root labs lab7 lab.tcl]
set cases [file join [file dirname [file normalize [info script]]] cases]

# {exit status, output} of a grader run
proc run_lab {args} {
    set rc 0
    if {[catch {exec tclsh $::lab {*}$args 2>@1} out opts]} {
        set ec [dict get $opts -errorcode]
        set rc [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 1}]
    }
    return [list $rc $out]
}
proc near {a b tol} { expr {abs($a - $b) <= $tol} }

# Butterfly curves of two inverters with the given transfer functions, sampled like
# the bench does: curve a = {x f2(x)}, curve b = {y f1(y)}.
proc curves {f1 f2 vdd {n 1000}} {
    set a {}; set b {}
    for {set i 0} {$i <= $n} {incr i} {
        set x [expr {$vdd * $i / double($n)}]
        lappend a $x [apply $f2 $x]
        lappend b $x [apply $f1 $x]
    }
    list $a $b
}
set steep {{x} { expr {1.0 / (1.0 + exp(($x - 0.5) / 0.001))} }}

test lab7-snm-ideal {an ideal inverter pair (switching at VDD/2) has an SNM of VDD/2} -body {
    lassign [curves $steep $steep 1.0] a b
    lassign [cell::snm $a $b 1.0] s hi lo
    list [near $s 0.5 0.02] [near $hi $lo 1e-9]
} -result {1 1}

test lab7-snm-skewed {a pair whose inverters switch at 0.3 and 0.7 VDD: lobes 0.3 (q high) and 0.7 (q low), SNM 0.3} -body {
    set f1 {{x} { expr {1.0 / (1.0 + exp(($x - 0.3) / 0.001))} }}
    set f2 {{x} { expr {1.0 / (1.0 + exp(($x - 0.7) / 0.001))} }}
    lassign [curves $f1 $f2 1.0] a b
    lassign [cell::snm $a $b 1.0] s hi lo
    list [near $s 0.3 0.02] [near $hi 0.3 0.02] [near $lo 0.7 0.02]
} -result {1 1 1}

test lab7-snm-monostable {inverters without gain (one crossing): no lobe, SNM 0, never negative} -body {
    set lin {{x} { expr {0.8 - 0.5 * $x} }}
    lassign [curves $lin $lin 1.0] a b
    cell::snm $a $b 1.0
} -result {0.0 0.0 0.0}

test lab7-snm-one-lobe {a read-disturbed cell keeping one stable state: the SNM is the lost lobe (0)} -body {
    # f2 switches at 0.5; f1 never falls below 0.6: only the q-high state survives
    set f1 {{x} { expr {0.6 + 0.4 / (1.0 + exp(($x - 0.5) / 0.001))} }}
    lassign [curves $f1 $steep 1.0] a b
    lassign [cell::snm $a $b 1.0] s hi lo
    list [expr {$s == 0.0}] [expr {$hi > 0.1}]
} -result {1 1}

test lab7-butterfly-missing {butterfly data that was never written is MEAS_FAILED, not a number} -body {
    set r [catch {cell::snms [rp::build_dir test lab7 empty] read_x 1 1.8} msg opts]
    list $r [rp::failure_name [dict get $opts -errorcode]]
} -result {1 MEAS_FAILED}

test lab7-write-unset {a write trip left at the preset sentinel is a named failure (not writable)} -body {
    set r [spice::parse "@RP wtp_t27_v1p800_0 $spice::UNSET\n@RPEND\n" 0 log]
    set rc [catch {cell::write_trip $r t27_v1p800 1.8} msg opts]
    list $rc [rp::failure_name [dict get $opts -errorcode]] [string match "*not writable*" $msg]
} -result {1 MEAS_FAILED 1}

test lab7-sequence {short form: checkerboard and inverse, 32 cycles; full form adds all-0/1 and March C-} -body {
    set s [array8::sequence short]
    set f [array8::sequence full]
    set reads [llength [lsearch -all -index 0 $s r]]
    list [llength $s] $reads [llength $f] [lindex $s 0 2] [lindex $s 24 2] [llength [lsearch -all -index 3 $f march]]
} -result {32 16 144 01010101 10101010 80}

test lab7-sequence-reads-what-was-written {every read of the short form expects the word last written to its row} -body {
    set last [dict create]
    set bad 0
    foreach op [array8::sequence full] {
        lassign $op kind r word
        if {$kind eq "w"} { dict set last $r $word } elseif {[dict get $last $r] ne $word} { incr bad }
    }
    set bad
} -result 0

test lab7-entropy-metrics {uniqueness, uniformity and flips of a known population} -body {
    set m [powerup::metrics {0000 1111 0011} [dict create hot {0001 1111 0011}]]
    list [format %.1f [dict get $m uniqueness_pct]] [format %.1f [dict get $m uniformity_pct]] \
        [format %.1f [dict get $m flips_pct hot]]
} -result {66.7 50.0 8.3}

test lab7-inside {a drawn shape beyond the boundary is caught} -body {
    list [sramlay::inside {0 0 2 3} {0 0 2 3}] [sramlay::inside {0 0 2 3} {-0.01 0 2 3}]
} -result {1 0}

test lab7-bad-design {a cell without its pass gate M6 is refused by name before any simulation} -body {
    lassign [run_lab KIT=sky130A RUN=test_bad DESIGN=[file join $cases lab7_no_m6 sram6t.sch] LAYOUT=0 ENTROPY=0] rc out
    list $rc [string match "*BAD_INPUT*M6*" $out]
} -result {2 1}

test lab7-parts-bad {an unknown PARTS is refused by name before any simulation} -body {
    lassign [run_lab KIT=sky130A RUN=test_bad PARTS=array LAYOUT=0 ENTROPY=0] rc out
    list [expr {$rc != 0}] [string match "*BAD_INPUT*PARTS*" $out]
} -result {1 1}

test lab7-ro-missing {a missing Lab 3 run is named in the comparison, never filled in} -body {
    kit::load sky130A
    set d [lab7::ro_figures sky130A no_such_run]
    list [dict exists $d missing_lab3] [dict exists $d uniqueness_pct]
} -result {1 0}

test lab7-ro-unnamed {no Lab 3 run named: the comparison reads none, whatever runs build/ holds (a summary planted where the default run once was)} -body {
    kit::load sky130A
    set planted [file join $::rp::root build sky130A lab3 reference puf_pair summary.tsv]
    set had [file exists $planted]
    if {!$had} { file mkdir [file dirname $planted]; rp::write_file $planted "metric\tvalue\nuniqueness_pct\t50.0\n" }
    set d [lab7::ro_figures sky130A ""]
    set found [lab7::ro_figures sky130A reference]
    if {!$had} { file delete $planted }
    list [string match "no Lab 3 run named*" [dict get $d missing_lab3]] [dict exists $d uniqueness_pct] [dict exists $found uniqueness_pct]
} -result {1 0 1}

test lab7-mc-same-draws {the two forced sweeps of a population see the same cells (alter keeps the draws)} -body {
    kit::load ihp-sg13g2
    set dir [rp::build_dir test lab7 same]
    set dut [netlist::dut sram6t "" [file join $dir net]]
    set body [cell::bench $dut 3 0]
    append body "\n.control\n[spice::preset done][cell::butterfly_ctl 3 1.2 1 a][cell::butterfly_ctl 3 1.2 1 b]let done = 1\n"
    append body "[spice::emit done][spice::end_marker].endc"
    set deck [spice::deck same [dict create corner tt temp_c 27 mismatch 1 seed 7101] [list [lindex $dut 0]] $body]
    set res [spice::run_all [list [dict create name s dir [file join $dir run] deck $deck]]]
    spice::value [dict get $res s] done
    set A [cell::snms [file join $dir run] a 3 1.2]
    set B [cell::snms [file join $dir run] b 3 1.2]
    # same draws on a repeat; different cells differ (mismatch is drawn per device)
    list [expr {$A eq $B}] [expr {[lindex $A 0 0] != [lindex $A 1 0]}]
} -result {1 1}

# The default kit's short form is run by `make reference` and held to the same
# expectations (tests/short_forms.tcl) by tests/reference.test.
foreach kit {ihp-sg13g2} {
    test lab7-reference-$kit "the reference bitcell passes Lab 7 on $kit (short form)" -body {
        lassign [run_lab KIT=$kit RUN=test] rc out
        set dir [file join $::rp::root build $kit lab7 test]
        list [unmet::judge_run $rc [file join $dir verdicts.tsv]] [short::lab7 $kit $dir $out]
    } -result [list {as committed} [short::expected lab7]]
}

# The beta = 1 fault (labs/lab7/faults.tcl) is planted by tests/faults.test.

cleanupTests
