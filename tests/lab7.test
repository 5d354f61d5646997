# Lab 7: the SRAM bitcell. Unit tests of the largest-square SNM, the DRV rule, the
# pattern sequence and the entropy metrics; the butterfly method's key assumption
# (the two forced sweeps see the same mismatch draws); a malformed cell refused by
# name; the pattern test's read-back check on reads of known sign and size (each
# side of the sense margin, stuck and faint columns, the least and largest figures
# in either order); the stuck-column case; the reference passes the short form on
# the second kit (the default kit's: tests/reference.test).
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

# A pattern test's result as the simulator would give it: every read of the short
# sequence senses d = v(bl) - v(blb) = +dv for a 1 written and -dv for a 0, but where
# override {k c d} sets the read of cycle k, column c; skip {k c} leaves one unprinted.
proc fake_reads {ops vdd dv {override {}} {skip {}}} {
    set vals [dict create]
    set k 0
    foreach op $ops {
        lassign $op kind r word
        if {$kind eq "r"} {
            for {set c 0} {$c < 8} {incr c} {
                set d [expr {[string index $word $c] ? $dv : -$dv}]
                if {[dict exists $override "$k $c"]} { set d [dict get $override "$k $c"] }
                if {"$k $c" eq $skip} continue
                dict set vals rd${k}_bl$c [expr {$vdd / 2.0 + $d / 2.0}]
                dict set vals rd${k}_blb$c [expr {$vdd / 2.0 - $d / 2.0}]
            }
        }
        incr k
    }
    dict create status ok values $vals log fake
}
# {k c d} for every read of column c: d = f(bit wanted), f = {want} {expr ...}
proc column_reads {ops c f} {
    set o [dict create]
    set k 0
    foreach op $ops {
        lassign $op kind r word
        if {$kind eq "r"} { dict set o "$k $c" [apply $f [string index $word $c]] }
        incr k
    }
    return $o
}
proc pattern_summary {c} {
    set cols {}
    dict for {col x} [dict get $c columns] {
        lappend cols $col [dict get $x wrong1] [dict get $x wrong0] [dict get $x faint] [array8::span [dict get $x rows]]
    }
    list [dict get $c errors] [dict get $c total] $cols
}
set pcond [dict create corner tt temp_c 27 vdd_scale 1.0]

test lab7-pattern-good {every read of the right sign past the margin: no error, nothing named} -body {
    kit::load sky130A
    set ops [array8::sequence short]
    set c [array8::check [fake_reads $ops 1.8 1.2] $ops $pcond]
    list [pattern_summary $c] [array8::cause $c]
} -result {{0 128 {}} {}}

test lab7-pattern-stuck {a column stuck at 0 fails its ones, one stuck at 1 its zeros, each named with its rows} -body {
    kit::load sky130A
    set ops [array8::sequence short]
    set s0 [array8::check [fake_reads $ops 1.8 1.2 [column_reads $ops 3 {{w} { expr {-1.2} }}]] $ops $pcond]
    set s1 [array8::check [fake_reads $ops 1.8 1.2 [column_reads $ops 5 {{w} { expr {1.2} }}]] $ops $pcond]
    list [pattern_summary $s0] [pattern_summary $s1] [array8::cause $s0]
} -result {{8 128 {3 8 0 0 0-7}} {8 128 {5 0 8 0 0-7}} {column 3, rows 0-7: 8 of 16 reads bad: 8 ones read as 0}}

test lab7-pattern-margin {the sense margin (0.1 VDD = 180 mV on SKY130), each sign: 1e-4 V under it fails with the right sign, 1e-4 V over it passes; a faint read of the wrong sign is faint too, and counted apart} -body {
    kit::load sky130A
    set ops [array8::sequence short]
    set out {}
    foreach dv {0.1799 0.1801} {
        set c [array8::check [fake_reads $ops 1.8 1.2 [column_reads $ops 6 [list {w} "expr {\$w ? $dv : -$dv}"]]] $ops $pcond]
        lappend out [pattern_summary $c] [format %.4f [dict get $c min_diff]]
    }
    lappend out [array8::cause [array8::check [fake_reads $ops 1.8 1.2 [column_reads $ops 6 {{w} { expr {$w ? -0.05 : -0.1799} }}]] $ops $pcond]]
} -result {{16 128 {6 0 0 16 0-7}} 0.1799 {0 128 {}} 0.1801 {column 6, rows 0-7: 16 of 16 reads bad: 16 under the 180 mV sense margin (|d| at most 179.9 mV; 8 of the right sign)}}

test lab7-pattern-one-cell {one bad read: its column and row only; the wrong sign past the margin is wrong, not faint} -body {
    kit::load sky130A
    set ops [array8::sequence short]
    # cycle 8 reads row 0 (checkerboard: column 0 holds 0)
    set c [array8::check [fake_reads $ops 1.8 1.2 {{8 0} 0.5}] $ops $pcond]
    list [pattern_summary $c] [array8::cause $c] [dict get $c unreadable]
} -result {{1 128 {0 0 1 0 0}} {column 0, row 0: 1 of 16 reads bad: 1 zeros read as 1} 0}

test lab7-pattern-least {the smallest sensed difference of the right sign and the largest faint one, either order of unequal reads} -body {
    kit::load sky130A
    set ops [array8::sequence short]
    set out {}
    foreach pair {{0.3 0.9} {0.9 0.3}} {
        lassign $pair a b
        # cycles 8 and 9 read rows 0 and 1; column 1 holds 1 then 0
        set c [array8::check [fake_reads $ops 1.8 1.2 [list {8 1} $a {9 1} -$b]] $ops $pcond]
        lappend out [format %.2f [dict get $c min_diff]]
        set f [array8::check [fake_reads $ops 1.8 1.2 [list {8 1} [expr {$a / 10}] {9 1} [expr {-$b / 10}]]] $ops $pcond]
        lappend out [format %.2f [dict get $f columns 1 faint_max]] [format %.2f [dict get $f min_diff]]
    }
    set out
} -result {0.30 0.09 0.03 0.30 0.09 0.03}

test lab7-pattern-missing {a read the simulator did not print, or printed as NaN, is MEAS_FAILED: never a bit} -body {
    kit::load sky130A
    set ops [array8::sequence short]
    set r [fake_reads $ops 1.8 1.2 {} {8 2}]
    set n [fake_reads $ops 1.8 1.2]
    dict set n values rd9_bl4 NaN
    lmap res [list $r $n] {
        expr {[catch {array8::check $res $ops $pcond} m o] ? [rp::failure_name [dict get $o -errorcode]] : "read"}
    }
} -result {MEAS_FAILED MEAS_FAILED}

test lab7-pattern-span {rows named as runs} -body {
    list [array8::span {0 1 2 3 5}] [array8::span {7}] [array8::span {6 2 3}]
} -result {{0-3, 5} 7 {2-3, 6}}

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

# The case c-stuck-column (tests/fixtures/c-stuck-column: the row with cell 3's word
# line tied to vss), run as its README types it: only the pattern test may catch it,
# in both views, naming column 3 of every row; every other verdict is the committed
# short form's.
test lab7-stuck-column {a column whose word line is tied low: 112/128 bits in both views, column 3 rows 0-7 named, the lab fails, nothing else differs} -body {
    set rc [catch {exec make -s -C $::rp::root lab7 KIT=sky130A \
        DESIGN=[file join $::rp::root tests fixtures c-stuck-column sram_row8.sch] ENTROPY=0 RUN=test_stuck_column 2>@1} out]
    set got [unmet::read_tsv [file join $::rp::root build sky130A lab7 test_stuck_column verdicts.tsv]]
    set ref [unmet::read_tsv [file join $::rp::root labs lab7 results short_sky130A.tsv]]
    set want [dict create]
    foreach v [dict get $ref verdicts] { dict set want [list [dict get $v what] [dict get $v cond]] [dict get $v pass] }
    set pattern {}; set other {}
    foreach v [dict get $got verdicts] {
        set key [list [dict get $v what] [dict get $v cond]]
        if {[string match "8x8 pattern test*" [dict get $v what]]} {
            lappend pattern [dict get $v pass] [expr {[dict get $v value] eq "112/128 bits"}] [string match "column 3, rows 0-7: 16 of 16 reads bad*" [dict get $v note]]
        } elseif {![dict exists $want $key] || [dict get $want $key] != [dict get $v pass]} {
            lappend other $key
        }
    }
    list $rc $pattern $other
} -result {1 {0 1 1 0 1 1} {}}

# The beta = 1 fault and the array faults (stuck-at-0, stuck-at-1 and faint columns,
# labs/lab7/faults.tcl) are planted by tests/faults.test.

cleanupTests
