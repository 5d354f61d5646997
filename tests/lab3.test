# Lab 3: the population engine (lib/population.tcl), the statistics (stats.py),
# the same chip at every condition, the full form's conditions and processes,
# resume after an interruption, the CACE sources, and the short form of the lab
# on the second kit (the default kit's: tests/reference.test).
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. lib rp.tcl]
source [file join $::rp::root labs lab3 lab.tcl]
set cases [file join [file dirname [file normalize [info script]]] cases]
if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }
spec::load

proc errname {script} {
    if {[catch {uplevel 1 $script} msg opts]} { return [rp::failure_name [dict get $opts -errorcode]] }
    return "no error"
}

# A small population of the reference pair on a kit: chips, challenges, conditions.
proc small_spec {kit dir chips nch conds} {
    kit::load $kit
    set dut [netlist::dut puf_pair "" [file join $dir net]]
    set all [lab3::conditions full]
    set c {}
    foreach n $conds { lappend c $n [dict get $all $n] }
    population::spec [dict create name "test $kit" dir $dir dut $dut chips $chips seed_base $lab3::seed_base \
        challenges [lrange [challenge::generate 16] 0 [expr {$nch - 1}]] conditions $c \
        probes [dict get $lab3::pairs puf_pair probes]]
}

proc summary {file} { population::read_summary $file }

# ------------------------------------------------------------------ no simulation
test lab3-spec-even-parity {an even-parity challenge is refused before any simulation} -body {
    kit::load sky130A
    errname {population::spec dir /tmp/x dut {f c {}} chips {0} challenges {0000000000000000000000011} \
        conditions {nominal {temp_c 27 vdd_scale 1}}}
} -result BAD_INPUT

test lab3-spec-duplicate-chip {a chip listed twice is refused} -body {
    errname {population::spec dir /tmp/x dut {f c {}} chips {0 0} challenges {0000000000000000000000001} \
        conditions {nominal {temp_c 27 vdd_scale 1}}}
} -result BAD_INPUT

test lab3-spec-condition {a condition without a temperature is refused} -body {
    errname {population::spec dir /tmp/x dut {f c {}} chips {0} challenges {0000000000000000000000001} \
        conditions {nominal {vdd_scale 1}}}
} -result BAD_INPUT

test lab3-chips {CHIPS=n keeps the form's first n chips and every challenge; fewer than 2 is refused} -body {
    lab3::only_chips 3
    lassign [lab3::sample short] chips ch
    set r [list $chips [llength $ch] [errname {lab3::only_chips 1}]]
    lab3::only_chips ""
    lappend r [llength [lindex [lab3::sample short] 0]]
} -result {{0 1 2} 3 BAD_INPUT 6}

test lab3-stats-equations {stats.py: uniqueness, uniformity, bit aliasing, flips and close bits of a hand-made population} -body {
    set out [rp::build_dir test lab3_stats]
    exec [file join $::rp::root .venv bin python] [file join $::rp::root labs lab3 stats.py] \
        [file join $::cases lab3_responses.tsv] nominal $out
    set S [summary [file join $out summary.tsv]]
    lmap k {uniqueness_pct uniformity_pct bit_aliasing_min_pct bit_aliasing_max_pct flips_pct.hot flipped_bits.hot close_bits flips_not_close} {dict get $S $k}
} -result {62.5 56.25 50 75 12.5 2 2 0}

test lab3-stats-interval {stats.py: the 95 % Wilson interval over the sample's bits beside uniqueness, uniformity and flips} -body {
    set out [rp::build_dir test lab3_stats]
    exec [file join $::rp::root .venv bin python] [file join $::rp::root labs lab3 stats.py] \
        [file join $::cases lab3_responses.tsv] nominal $out
    set S [summary [file join $out summary.tsv]]
    lmap k {uniqueness_pct uniformity_pct flips_pct.hot} {
        format "%.1f-%.1f" [dict get $S ci95_lo.$k] [dict get $S ci95_hi.$k]
    }
} -result {38.6-81.5 33.2-76.9 3.5-36.0}

# The full form: the typical population at the nominal condition, the four single
# extremes and the four combined temperature x supply corners; the ss and ff
# populations over the same conditions, each chip's reference its nominal response
# on its own process. A process is a model section: the decks of a chip on tt, ss
# and ff differ in the .lib line (and the title) only, with the same seed.
test lab3-full-conditions {the full form holds 8 T/VDD conditions against nominal, on tt, ss and ff, each process against its own nominal} -body {
    set r {}
    set conds [lab3::conditions full]
    lassign [lrange $conds 0 1] n0 c0
    lappend r $n0 [format "%g/%g" [dict get $c0 temp_c] [dict get $c0 vdd_scale]]
    set tv {}
    foreach {n c} [lrange $conds 2 end] { lappend tv [format "%g/%g" [dict get $c temp_c] [dict get $c vdd_scale]] }
    lappend r [lsort $tv]
    lappend r [dict keys [lab3::conditions short]] [lab3::processes full] [lab3::processes short]
    foreach kit {sky130A ihp-sg13g2} {
        kit::load $kit
        set dir [rp::build_dir test lab3_full_conditions $kit]
        set decks {}
        set ok 1
        foreach pr [lab3::processes full] {
            set spec [lab3::pair_spec puf_pair $dir "" full $pr]
            # its own reference: the first condition of each process's population is nominal
            if {[dict get $spec corner] ne $pr || [dict get $spec conditions] ne $conds} { set ok 0 }
            if {[llength [dict get $spec chips]] != 40 || [llength [dict get $spec challenges]] != 16} { set ok 0 }
            set d [population::deck $spec 5]
            set lines [split $d \n]
            if {[lindex $lines 3] ne [kit::model_line $pr 1]} { set ok 0 }
            if {![regexp {\.option seed=7305\n} $d]} { set ok 0 }
            # the deck without its title and model line: the same on every process
            lappend decks [join [lreplace [lreplace $lines 3 3] 0 0] \n]
            lappend dirs [file tail [dict get $spec dir]]
        }
        lappend r $ok [llength [lsort -unique $decks]] $dirs
        unset dirs
    }
    set r
} -result {nominal 27/1 {-40/0.9 -40/1 -40/1.1 125/0.9 125/1 125/1.1 27/0.9 27/1.1} {nominal hot vlow} {tt ss ff} tt 1 1 {puf_pair puf_pair_ss puf_pair_ff} 1 1 {puf_pair puf_pair_ss puf_pair_ff}}

test lab3-processes-option {PROCESSES= cuts the full form's processes; tt must stay, an unknown process is refused} -body {
    lab3::only_processes ff,tt
    set r [list [lab3::processes full] [lab3::processes short]]
    lappend r [errname {lab3::only_processes ss}] [errname {lab3::only_processes tt,sf}]
    lab3::only_processes ""
    lappend r [lab3::processes full]
} -result {{tt ff} tt BAD_INPUT BAD_INPUT {tt ss ff}}

test lab3-stats-bit-check {a bit that disagrees with its frequencies is refused} -body {
    set out [rp::build_dir test lab3_stats_bad]
    set t [rp::read_file [file join $::cases lab3_responses.tsv]]
    set lines [split [string trim $t] \n]
    set f [split [lindex $lines 1] \t]
    lset f 5 [expr {1 - [lindex $f 5]}]
    lset lines 1 [join $f \t]
    rp::write_file [file join $out bad.tsv] [join $lines \n]\n
    catch {exec [file join $::rp::root .venv bin python] [file join $::rp::root labs lab3 stats.py] \
        [file join $out bad.tsv] nominal $out} msg
    string match "*disagrees*" $msg
} -result 1

test lab3-deck-same-netlist {a chip's netlist is the same for every subset of points; only the control differs} -body {
    set spec [small_spec sky130A [rp::build_dir test lab3_decks] {3} 2 {nominal hot vlow}]
    set pts [population::points $spec]
    set nets {}
    foreach sub [list $pts [list [lindex $pts 1]] [list [lindex $pts 5] [lindex $pts 0]]] {
        set d [population::deck $spec 3 $sub]
        lappend nets [string range $d 0 [string first .control $d]]
    }
    list [llength [lsort -unique $nets]] [regexp {\.option seed=7303\n} [lindex $nets 0]]
} -result {1 1}

test lab3-deck-seeds {every chip draws with its own fixed seed} -body {
    set spec [small_spec sky130A [rp::build_dir test lab3_decks] {0 1 39} 1 {nominal}]
    lmap c {0 1 39} { lindex [regexp -inline {\.option seed=\d+} [population::deck $spec $c]] 0 }
} -result {{.option seed=7300} {.option seed=7301} {.option seed=7339}}

test lab3-cache-stale {a finished chip is kept only while its deck is unchanged} -body {
    set spec [small_spec sky130A [rp::build_dir test lab3_cache] {0} 1 {nominal}]
    set d [population::chip_dir $spec 0]
    file delete -force $d
    file mkdir $d
    set deck [population::deck $spec 0]
    rp::write_file [file join $d deck.spice] $deck
    population::write_chip $spec 0 {{w nominal 2e8 1.9e8}} {}
    set kept [expr {[population::cached $spec 0 $deck] ne ""}]
    set stale [expr {[population::cached $spec 0 "$deck*"] ne ""}]
    list $kept $stale
} -result {1 0}

test lab3-cace-sources {the committed CACE datasheets and testbenches are what lab3/cace.tcl generates, limits from the table} -body {
    set out {}
    foreach kit {sky130A ihp-sg13g2} {
        kit::load $kit
        lab3cace::check_sources
        set y [rp::read_file [file join [lab3cace::dir] [lab3cace::yaml_name]]]
        lassign [spec::limit uniformity_pct $kit] lo hi
        lassign [spec::limit flips_corners_pct $kit] - fmax
        lappend out [regexp "minimum:\\s+value: [format %g $lo]\\s+calculation: average" $y] \
            [regexp "maximum:\\s+value: [format %g $hi]\\s+calculation: average" $y] \
            [regexp -all "maximum:\\s+value: [format %g $fmax]\\s+calculation: average" $y]
    }
    set out
} -result {1 1 2 1 1 2}

# ------------------------------------------------------------------ simulation
# The same chip at every condition: chip 2 run over two conditions in one process,
# and its second condition alone in a process of its own (fresh parse, fresh
# draws, no transient before it), gives the same drawn mismatch device by device
# and the same frequencies; the other ring differs. (The first condition alone
# would be the same process as the first half of the pair, so it proves nothing.) (That chips differ, chip 2 from chip 5 among them, device by device, is the
# short form's own check "mismatch: chips differ", held by lab3-short-<kit> below.)
foreach kit {sky130A ihp-sg13g2} {
    test lab3-same-chip-$kit "one chip is the same chip at every condition ($kit)" -body {
        set dir [rp::build_dir test lab3_same_chip $kit]
        file delete -force $dir
        set spec [small_spec $kit $dir {2} 1 {nominal vlow}]
        # fixed windows and step bound: every run integrates alike
        dict set spec window fixed
        dict set spec f_floor_hz 150e6
        set pts [population::points $spec]
        set jobs {}
        foreach {name chip sub} [list both 2 $pts low 2 [list [lindex $pts 1]]] {
            lappend jobs [dict create name $name dir [file join $dir $name] deck [population::deck $spec $chip $sub fixed]]
            dict set subs $name $sub
            dict set chipof $name $chip
        }
        set res [spice::run_all $jobs "same chip"]
        foreach name {both low} {
            set r [dict get $res $name]
            dict set rows $name [population::parse_chip $spec [dict get $chipof $name] $r [dict get $subs $name]]
            dict set mm $name [population::parse_probes $spec $r]
        }
        set f [lmap row [dict get $rows low] {lrange $row 2 3}]
        set fboth [lmap row [lrange [dict get $rows both] 1 1] {lrange $row 2 3}]
        set m [dict get $mm both]
        set ringdiff [expr {[dict get $m xa.xs\[3\].xm1 delvto] != [dict get $m xb.xs\[3\].xm1 delvto]}]
        list [expr {[dict size $m] > 0 && $m eq [dict get $mm low]}] \
            [expr {[llength $f] == 1 && $f eq $fboth}] $ringdiff
    } -result {1 1 1}
}

# Resume: a run stopped after its first chip keeps that chip; the rerun simulates
# only the rest and ends with all the responses. The interruption is planted, not
# timed: the first run, one simulation at a time, sees a stand-in ngspice first on
# PATH that hands chip 0's deck to ngspice and, given the next chip's, kills the
# run at once (kill -9), in the middle of that chip. Chip 0's result is on disk
# before the next chip starts (lib/spice.tcl keeps each result as its run ends), so
# the run always stops with exactly chip 0 done, however fast or slow the machine:
# nothing here waits for a time or polls.
test lab3-resume "an interrupted population resumes without losing a finished chip" -body {
    set dir [rp::build_dir test lab3_resume]
    file delete -force $dir
    set script [file join $dir run.tcl]
    rp::write_file $script [string map [list @ROOT@ $::rp::root @DIR@ $dir] {
        source @ROOT@/lib/rp.tcl
        source @ROOT@/labs/lab3/lab.tcl
        kit::load sky130A
        set ::env(RESUME_RUN_PID) [pid]
        set c [dict create nominal [dict get $lab3::conditions nominal]]
        set spec [population::spec [dict create name resume dir @DIR@/pop chips {0 1 2} seed_base $lab3::seed_base \
            dut [netlist::dut puf_pair "" @DIR@/net] challenges [challenge::generate 1] conditions $c]]
        set r [population::run $spec]
        puts "RESULT [dict get $r simulated] [dict get $r reused] [llength [dict get $r rows]]"
    }]
    set bin [file join $dir bin]
    file mkdir $bin
    rp::write_file [file join $bin ngspice] [string map [list @REAL@ [lindex [auto_execok ngspice] 0] \
        @SEED@ [expr {$lab3::seed_base + 0}]] {#!/bin/sh
if grep -q '^\.option seed=@SEED@$' deck.spice; then exec '@REAL@' "$@"; fi
kill -9 "$RESUME_RUN_PID"
exit 1
}]
    file attributes [file join $bin ngspice] -permissions 0755
    set keep_path $::env(PATH)
    set keep_jobs [expr {[info exists ::env(RP_JOBS)] ? $::env(RP_JOBS) : ""}]
    set ::env(PATH) $bin:$keep_path
    set ::env(RP_JOBS) 1
    try {
        set stopped [catch {exec tclsh $script > [file join $dir first.log] 2>@1}]
    } finally {
        set ::env(PATH) $keep_path
        if {$keep_jobs eq ""} { unset ::env(RP_JOBS) } else { set ::env(RP_JOBS) $keep_jobs }
    }
    set chip [lmap k {000 001 002} { file exists [file join $dir pop chips $k result.tsv] }]
    if {!$stopped || $chip ne {1 0 0}} {
        error "the first run was not stopped after chip 0 (stopped $stopped, chips done $chip): [rp::read_file [file join $dir first.log]]"
    }
    set first [file join $dir pop chips 000 result.tsv]
    set before [rp::read_file $first]
    set out [exec tclsh $script 2>@1]
    regexp {RESULT (\d+) (\d+) (\d+)} $out -> sim reused nrows
    list $chip $reused $sim $nrows [expr {[rp::read_file $first] eq $before}]
} -result {{1 0 0} 1 2 3 1}

# The lab's short form. Its figures are point figures over 18 bits: on ihp-sg13g2
# today uniqueness (37.8 %), uniformity (61.1 %) and the flips at vlow (5.6 %)
# fall outside their rows and the short form exits 1; those rows stand on the
# unmet list (make unmet) until a full form meets them.
# The default kit's short form is run by `make reference` and held to the same
# expectations (tests/short_forms.tcl) by tests/reference.test.
foreach kit {ihp-sg13g2} {
    test lab3-short-$kit "make lab3 KIT=$kit (short form): every failing point figure is on the unmet list, the verdicts are the committed ones" -body {
        set rc [catch {exec tclsh [file join $::rp::root labs lab3 lab.tcl] KIT=$kit RUN=test_short 2>@1} out]
        set j [unmet::judge_run $rc [file join $::rp::root build $kit lab3 test_short verdicts.tsv]]
        if {$j ne "as committed"} { puts $out }
        set j
    } -result {as committed}
}

cleanupTests
