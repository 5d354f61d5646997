# Lab 2: the configurable 4T-XOR stage, the 25-stage ring, LFSR challenges and
# the comparison rings. Benches the stage as an inverter and as a buffer, runs
# the 4T ring at LFSR challenges with 17, 19 and 21 inverting stages beside the
# conventional and the NMOS-header gated ring, reads each ring's idle leakage at
# 27 °C over every process corner and VDD -10/0/+10 % (the idle bench,
# lib/ringbench.tcl), runs the ring's CACE datasheet, and grades the figures
# against the specification table. Parts: stage.tcl (the stage bench), idle.tcl
# (the idle leakage table), cace.tcl (the datasheet), report.tcl (tables, report).
#
#   tclsh labs/lab2/lab.tcl KIT=sky130A [FORM=short|full] [DESIGN=x.sch] [RUN=name]
#                           [CHALLENGE=<25-bit word> [BYPASS_PARITY=1]] [CACE=0|1]
#
# CHALLENGE=w grades the 4T ring at the one word w, its idle leakage included
# (stage bench, comparison rings and CACE are skipped). The word is checked
# first: wrong length, a character other than 0/1 or an even number of ones is
# refused (BAD_INPUT) before any simulation. BYPASS_PARITY=1 (for instructors)
# skips the parity rule only, so an even word reaches the bench and the
# simulation itself must show that the ring does not oscillate.
source [file join [file dirname [info script]] .. .. lib rp.tcl]
source [file join [file dirname [info script]] stage.tcl]
source [file join [file dirname [info script]] cace.tcl]

namespace eval lab2 {
    # challenges of the results table: LFSR words with these numbers of ones
    # (An ultra-low power, reconfigurable, aging resilient RO PUF for IoT applications, Fig. 8(b)); short form one word each, full form three each
    variable ones_set {17 19 21}
    variable per_ones {short 1 full 3}
    # the gated ring runs from VDD - Vtn and is not held to the f_osc row: its window
    # reaches down to 30 MHz; a comparison ring slower than its window (the gated
    # ring at the cold, low-VDD corners of the full grid: 5 MHz at ss/-40 °C/-10 % on
    # SKY130) is run once more with a window ten times longer
    variable f_floor_hz {ring4t "" ring_conv "" ring_gated 30e6}
    variable retry_factor 10.0
    # the Fig. 6(c) idle state: every ring node and C line within this fraction of
    # VDD of 0 V, every C̄ line within it of VDD
    variable idle_frac 0.05
    # CACE and the Tcl bench run the same ring, challenge and condition: they must agree
    variable cace_tol $lab2cace::bench_tol
    # idle leakage (row i_idle_a): held for these rings at every condition of the
    # idle bench (ringbench::idle_conditions); the conventional ring is reported
    variable idle_held {ring4t ring_gated}
    # the ring bench's idle current (operating point after its transient) and the
    # idle bench's fresh operating point at the same condition must agree
    variable idle_xcheck_tol 0.02
}

# Challenges: a list of {id word}. Ids name the number of ones: 19a, 19b, ...
proc lab2::challenges {form} {
    set out {}
    foreach k $lab2::ones_set {
        set i 0
        foreach w [challenge::generate [dict get $lab2::per_ones $form] $k] {
            lappend out [list $k[string index abc $i] $w]
            incr i
        }
    }
    return $out
}

# Which challenge runs at which condition. Short form: every challenge at the
# typical condition; at each extreme the two that bound the ring's figures, the
# fewest ones (slowest ring, lowest current) and the most ones (fastest, highest
# current). Full form: every challenge at the three graded conditions of the
# short form, the first of each ones-count over the whole grid. A given
# CHALLENGE runs everywhere.
proc lab2::runs_at {form id cond} {
    if {$id eq "given"} { return 1 }
    set short [expr {$cond in [ringbench::conditions short]}]
    if {$form eq "full"} { return [expr {$short || [string match *a $id]}] }
    if {[lab2::typical $cond]} { return 1 }
    lassign [lab2::bounding_ones $lab2::ones_set] lo hi
    expr {$id eq "${lo}a" || $id eq "${hi}a"}
}

# The ones-counts that bound the ring's figures at an extreme: {fewest most}.
proc lab2::bounding_ones {ones} {
    list [tcl::mathfunc::min {*}$ones] [tcl::mathfunc::max {*}$ones]
}

proc lab2::typical {cond} {
    expr {[dict get $cond corner] eq "tt" && [dict get $cond temp_c] == 27 && [dict get $cond vdd_scale] == 1.0}
}

# Control text probing the idle operating point of the 4T ring (after en=0).
proc lab2::idle_probe {} {
    # quoted: unquoted brackets in a vector name read as an index
    set c "let idle_vn_max = v(\"xdut.n\[0\]\")\nlet idle_vc_max = v(\"xdut.c\[0\]\")\nlet idle_vcb_min = v(\"xdut.cb\[0\]\")\n"
    for {set k 1} {$k <= 25} {incr k} {
        append c "if v(\"xdut.n\[$k\]\") > idle_vn_max\n  let idle_vn_max = v(\"xdut.n\[$k\]\")\nend\n"
    }
    for {set k 1} {$k < 25} {incr k} {
        append c "if v(\"xdut.c\[$k\]\") > idle_vc_max\n  let idle_vc_max = v(\"xdut.c\[$k\]\")\nend\n"
        append c "if v(\"xdut.cb\[$k\]\") < idle_vcb_min\n  let idle_vcb_min = v(\"xdut.cb\[$k\]\")\nend\n"
    }
    dict create keys {idle_vn_max idle_vc_max idle_vcb_min} control $c
}

# The likely cause of a failed ring figure, for the grader's verdict line.
proc lab2::cause {fig value kit {word ""}} {
    switch -- $fig {
        NO_OSCILLATION {
            set n [challenge::ones $word]
            if {$n % 2 == 0} { return "no oscillation: even number of inverting stages ($n ones)" }
            return "no oscillation with $n (odd) inverting stages: a stage neither inverts nor buffers (C/C̄ swapped, a pass device missing?)"
        }
        MEAS_FAILED { return "no f_osc timed:" }
        f_osc_hz {
            lassign [spec::limit f_osc_hz $kit] lo hi
            if {$value < $lo} { return "too slow: a stage device loads every node (oversized?) or the stage drives too weakly" }
            return "too fast: stage devices or node loads smaller than the reference?"
        }
        i_enabled_a { return "too much supply current: oversized stage or C/C̄ driver devices (I = f·C·VDD)" }
        i_idle_a { return "idle leakage: en=0 must leave every stage a buffer with every node at 0 (Fig. 6(c)), a device held on in idle is oversized or mis-connected; the off paths holding C̄ = VDD and C = 0 (stage M2, C NOR PMOS pair, C̄ NAND en device; on SG13G2 also the gates held on) leak most at a fast corner and high VDD" }
    }
    return ""
}

# Read and check the options' challenge: {id word} or a refusal (BAD_INPUT).
proc lab2::given_challenge {opts} {
    set w [dict get $opts CHALLENGE]
    set bypass [dict get $opts BYPASS_PARITY]
    if {$bypass ni {0 1}} { rp::fail BAD_INPUT "BYPASS_PARITY must be 0 or 1, got '$bypass'" }
    if {$bypass} { challenge::check_form $w } else { challenge::check $w }
    list given $w
}

proc lab2::run {opts} {
    set kit [kit::load [dict get $opts KIT]]
    spec::load
    verdict::reset
    set form [dict get $opts FORM]
    set run [dict get $opts RUN]
    if {[dict get $opts CACE] ni {0 1}} { rp::fail BAD_INPUT "CACE must be 0 or 1" }
    set single [expr {[dict get $opts CHALLENGE] ne ""}]
    # a hand-in must replace a cell of what this run simulates (one word: the 4T ring only)
    netlist::check_design [dict get $opts DESIGN] [expr {$single ? {ring4t} : {ring4t ring_conv ring_gated stage4t}}]
    set out [rp::build_dir $kit lab2 $run]
    file delete -force {*}[glob -nocomplain -directory $out *]

    # 1. challenges: refused words never reach a simulator
    if {$single} {
        try {
            set challenges [list [lab2::given_challenge $opts]]
        } trap {RP BAD_INPUT} {msg o} {
            verdict::failure lab2 $kit - "challenge [dict get $opts CHALLENGE]" input [dict get $o -errorcode] $msg \
                "refused before any simulation"
            verdict::print "Lab 2 verdicts, $kit"
            verdict::write_tsv [file join $out verdicts.tsv]
            return [verdict::exit_code]
        }
    } else {
        set challenges [lab2::challenges $form]
    }
    set conds [ringbench::conditions $form]

    rp::say "Lab 2 on $kit ($form form): netlisting"
    set design [dict get $opts DESIGN]
    set duts [dict create ring4t [netlist::dut ring4t $design [file join $out net]]]
    if {!$single} {
        foreach ring {ring_conv ring_gated} { dict set duts $ring [netlist::dut $ring $design [file join $out net]] }
        set sdut [netlist::dut stage4t $design [file join $out net stage]]
    }

    # 2. jobs: the 4T ring at each challenge (full form: every challenge at the
    # graded extremes, the first of each ones-count over the whole grid), the
    # comparison rings, the stage per corner
    set jobs {}
    set ringruns {}
    foreach cond $conds {
        set cn [ringbench::cond_name $cond]
        set tag [string map {/ _} $cn]
        foreach ch $challenges {
            lassign $ch id word
            if {![lab2::runs_at $form $id $cond]} continue
            lappend ringruns [list ring4t $id $word $cond]
            lappend jobs [dict create name ring4t/$id/$cn dir [file join $out ring4t_$id $tag] \
                deck [ringbench::deck [dict get $duts ring4t] $cond $word "" [lab2::idle_probe]]]
        }
        if {$single} continue
        foreach ring {ring_conv ring_gated} {
            lappend ringruns [list $ring - - $cond]
            lappend jobs [dict create name $ring/-/$cn dir [file join $out $ring $tag] \
                deck [ringbench::deck [dict get $duts $ring] $cond [ringbench::reference_challenge] [dict get $lab2::f_floor_hz $ring]]]
        }
    }
    if {!$single} {
        foreach corner $stage::corners {
            lappend jobs [dict create name stage/$corner dir [file join $out stage $corner] deck [stage::deck $sdut $corner]]
        }
    }
    # the idle bench: one run per ring and process corner holds every VDD step and,
    # for the 4T ring, every challenge of the form (an operating point each). The
    # idle current rises with the number of ones (about 1 % per two ones at tt, the
    # C̄ NAND's en device alone off where ch = 1), so the words with most ones bound
    # the row; the extra operating points cost little beside the model load.
    set idle_rings [expr {$single ? {ring4t} : {ring4t ring_gated ring_conv}}]
    set words [lmap c $challenges {lindex $c 1}]
    foreach ring $idle_rings {
        foreach corner [lab2::idle_corners] {
            lappend jobs [dict create name idle/$ring/$corner dir [file join $out idle $ring $corner] timeout_s 300 \
                deck [ringbench::idle_deck [dict get $duts $ring] $corner $words]]
        }
    }
    set res [spice::run_all $jobs "lab2 $kit"]
    set floors [lab2::retry_slow res $ringruns $duts $out $kit]

    # 3. the stage
    set stable {}
    if {!$single} {
        foreach corner $stage::corners {
            foreach temp $stage::temps {
                set cn "$corner/${temp}C/[format %.2f [kit::vdd_v]]V"
                foreach mode $stage::modes {
                    set what "stage4t [expr {$mode eq "inv" ? "inverter (C=1)" : "buffer (C=0)"}]"
                    try {
                        set f [stage::figures [dict get $res stage/$corner] $mode $temp]
                    } trap {RP} {msg o} {
                        verdict::failure lab2 $kit - "$what levels" $cn [dict get $o -errorcode] $msg \
                            "the stage output does not follow its input in this mode"
                        lappend stable [list $corner $temp $mode [rp::failure_name [dict get $o -errorcode]]]
                        continue
                    }
                    lassign [stage::levels_ok $mode $f] ok text
                    verdict::check lab2 $kit "$what levels" $cn $text [stage::limit_text $mode] $ok \
                        [expr {$ok ? "" : ($mode eq "inv" ? "the inverter pair does not reach the rails: M1/M2 sources must be C and C̄" : "the pass pair does not pass the level: M3 gate C, M4 gate C̄")}]
                    lappend stable [list $corner $temp $mode $f]
                }
            }
        }
    }

    # 4. the rings
    set rtable {}
    foreach rr $ringruns {
        lassign $rr ring id word cond
        set cn [ringbench::cond_name $cond]
        set r [dict get $res $ring/$id/$cn]
        set label [expr {$ring eq "ring4t" ? "ring4t\[$id\]" : $ring}]
        try {
            set sim [ringbench::figures $r $cond [dict get $floors $ring/$id/$cn]]
        } trap {RP} {msg o} {
            set name [rp::failure_name [dict get $o -errorcode]]
            lappend rtable [list $ring $id $word $cn $name]
            if {$ring eq "ring4t"} {
                verdict::failure lab2 $kit f_osc_hz "$label f_osc_hz" $cn [dict get $o -errorcode] $msg \
                    [lab2::cause $name 0 $kit $word]
            } elseif {$ring eq "ring_gated"} {
                verdict::failure lab2 $kit i_enabled_a "$label i_enabled_a" $cn [dict get $o -errorcode] $msg
            }
            if {$ring eq "ring4t"} { lab2::grade_idle_state $kit $label $cn $r $cond }
            continue
        }
        lappend rtable [list $ring $id $word $cn $sim]
        set held {}
        if {$ring eq "ring4t"} { set held {f_osc_hz i_enabled_a} }
        if {$ring eq "ring_gated"} { set held {i_enabled_a} }
        foreach fig $held {
            set v [dict get $sim $fig]
            verdict::figure lab2 $kit $fig "$label $fig" $cn $v [lab2::cause $fig $v $kit]
        }
        if {$ring eq "ring4t"} { lab2::grade_idle_state $kit $label $cn $r $cond }
    }

    # 5. idle leakage at 27 °C, every process corner and VDD step, and the ring
    # bench's own idle current at the typical condition against it
    set itable [lab2::grade_idle $kit $res $challenges $idle_rings]
    lab2::idle_crosscheck $kit $res $ringruns $itable

    # 6. CACE: the same ring and challenge through the datasheet
    set cace {}
    if {!$single && [dict get $opts CACE]} {
        set cace [lab2::run_cace $kit $out $design $rtable]
    }

    lab2::print_tables $kit $challenges $stable $rtable $itable $cace
    verdict::print "Lab 2 verdicts, $kit"
    verdict::write_tsv [file join $out verdicts.tsv]
    if {!$single} {
        lab2::write_report $kit $form $challenges $stable $rtable $itable $cace [file join $out report.md]
    }
    return [verdict::exit_code]
}

proc lab2::label {ring id} { expr {$ring eq "ring4t" ? "ring4t\[$id\]" : $ring} }

# A comparison ring whose run ended MEAS_FAILED (it moves, but its window is too
# short for it) runs once more with a window retry_factor longer. Updates
# the results in resvar; returns the floor each run was measured with.
proc lab2::retry_slow {resvar ringruns duts out kit} {
    upvar 1 $resvar res
    set floors [dict create]
    set jobs {}
    foreach rr $ringruns {
        lassign $rr ring id word cond
        set cn [ringbench::cond_name $cond]
        set floor [dict get $lab2::f_floor_hz $ring]
        dict set floors $ring/$id/$cn $floor
        if {$ring eq "ring4t" || $floor eq ""} continue
        if {[catch {ringbench::figures [dict get $res $ring/-/$cn] $cond $floor} msg o] == 0} continue
        if {[rp::failure_name [dict get $o -errorcode]] ne "MEAS_FAILED"} continue
        set floor [expr {$floor / $lab2::retry_factor}]
        dict set floors $ring/$id/$cn $floor
        lappend jobs [dict create name $ring/-/$cn dir [file join $out $ring [string map {/ _} $cn]_long] \
            deck [ringbench::deck [dict get $duts $ring] $cond [ringbench::reference_challenge] $floor]]
    }
    if {[llength $jobs]} {
        rp::say "Lab 2 on $kit: [llength $jobs] slow comparison run(s) again with a longer window"
        set res [dict merge $res [spice::run_all $jobs "lab2 $kit slow rings"]]
    }
    return $floors
}

# Fig. 6(c): in idle every ring node and C line sits at 0, every C̄ at VDD.
proc lab2::grade_idle_state {kit label cn r cond} {
    set vdd [expr {[dict get $cond vdd_scale] * [kit::vdd_v]}]
    set tol [expr {$lab2::idle_frac * $vdd}]
    try {
        set vn [spice::value $r idle_vn_max]
        set vc [spice::value $r idle_vc_max]
        set vcb [spice::value $r idle_vcb_min]
    } trap {RP} {msg o} {
        verdict::failure lab2 $kit - "$label idle state" $cn [dict get $o -errorcode] $msg
        return
    }
    set ok [expr {$vn <= $tol && $vc <= $tol && $vcb >= $vdd - $tol}]
    verdict::check lab2 $kit "$label idle state (Fig. 6(c))" $cn \
        [format "n %.0f mV, C %.0f mV, C̄ %.3f V" [expr {$vn*1e3}] [expr {$vc*1e3}] $vcb] \
        [format "n, C ≤ %.0f mV; C̄ ≥ %.2f V" [expr {$tol*1e3}] [expr {$vdd - $tol}]] $ok \
        [expr {$ok ? "" : "the idle state is not all-buffer with every node at 0: check the C/C̄ drivers' enable gating"}]
}

# Run the datasheet; the Tcl grader records CACE's exit status and compares its
# figures with its own bench at the same challenge and condition.
proc lab2::run_cace {kit out design rtable} {
    rp::say "Lab 2 on $kit: CACE datasheet [lab2cace::yaml_name]"
    set yaml [lab2cace::prepare [file join $out cace] $design]
    set r [lab2cace::run $yaml]
    set rc [dict get $r rc]
    verdict::check lab2 $kit "CACE datasheet [lab2cace::yaml_name]" "tt + 2 extremes" "exit $rc" "exit 0" [expr {$rc == 0}] \
        [dict get {0 "" 1 "CACE error (see cace.log)" 2 "a datasheet spec failed in CACE" 3 "CACE: unknown result" 4 "CACE cancelled"} [expr {min($rc,4)}]]
    set cid ""
    foreach row $rtable {
        lassign $row ring id word
        if {$ring eq "ring4t" && $word eq [lab2cace::challenge]} { set cid $id; break }
    }
    foreach {p cond} [lab2cace::conditions] {
        set cn [ringbench::cond_name $cond]
        if {![dict exists $r values $p]} {
            verdict::failure lab2 $kit - "CACE $p" $cn {RP MEAS_FAILED} "no result file from CACE (see [dict get $r log])"
            continue
        }
        set sim ""
        foreach row $rtable {
            lassign $row ring id word rcn figs
            if {$ring eq "ring4t" && $id eq $cid && $rcn eq $cn && [llength $figs] > 1} { set sim $figs }
        }
        if {$sim eq ""} continue
        foreach {cv fig} {fosc f_osc_hz ienab i_enabled_a} {
            set c [dict get $r values $p $cv]
            set t [dict get $sim $fig]
            set err [expr {($c - $t) / $t}]
            set ok [expr {abs($err) <= $lab2::cace_tol}]
            verdict::check lab2 $kit "CACE vs Tcl bench $fig ($cid)" $cn [format "%+.2f %%" [expr {100*$err}]] \
                [format "±%.0f %%" [expr {100*$lab2::cace_tol}]] $ok \
                [expr {$ok ? "" : "the datasheet bench and the Tcl bench disagree: check the template against lib/ringbench.tcl"}]
        }
    }
    return $r
}

# the idle leakage bench's grading and tables; the printed tables and the report
source [file join [file dirname [info script]] idle.tcl]
source [file join [file dirname [info script]] report.tcl]

# run as a program (sourced by the unit tests, it only defines its procs)
if {[file normalize [info script]] ne [file normalize $::argv0]} return
rp::main {
    set opts [rp::options $argv {KIT sky130A FORM short DESIGN "" RUN reference CHALLENGE "" BYPASS_PARITY 0 CACE 1}]
    exit [lab2::run $opts]
}

