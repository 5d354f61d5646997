# Lab 2 without the simulator (but for one short run of the idle bench): the LFSR
# challenge generator and the parity rule, the lab's refusal of bad words before
# any simulation, the grader's named causes, the ring bench's named failures
# just past their thresholds, the idle-leakage bench and its grading, and the
# CACE sources against the specification table.
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. lib rp.tcl]
source [file join $::rp::root labs lab2 lab.tcl]
set lab [file join $::rp::root labs lab2 lab.tcl]

proc errname {script} {
    if {[catch {uplevel 1 $script} msg opts]} { return [rp::failure_name [dict get $opts -errorcode]] }
    return "no error"
}

# ---- the parity rule
test lfsr-check-odd {an odd-parity 25-bit word is accepted unchanged} -body {
    challenge::check 1010110011111111111100111
} -result 1010110011111111111100111

test lfsr-check-even {an even-parity word is BAD_INPUT, with the reason} -body {
    set r [catch {challenge::check 1111111111111111111111110} msg opts]
    list $r [rp::failure_name [dict get $opts -errorcode]] [string match "*24 ones (even parity)*" $msg]
} -result {1 BAD_INPUT 1}

test lfsr-check-zero {the all-zero word (no inverting stage) is even and refused} -body {
    errname {challenge::check [string repeat 0 25]}
} -result BAD_INPUT

test lfsr-check-length {a word of the wrong length is BAD_INPUT, whatever its parity} -body {
    list [errname {challenge::check 111}] [errname {challenge::check [string repeat 1 27]}] \
         [errname {challenge::check ""}] [errname {challenge::check_form [string repeat 0 24]}]
} -result {BAD_INPUT BAD_INPUT BAD_INPUT BAD_INPUT}

test lfsr-check-binary {a non-binary word is BAD_INPUT} -body {
    list [errname {challenge::check 101011001111111111110011x}] [errname {challenge::check 1010110011111111111100112}] \
         [errname {challenge::check_form "10101100111111111111 0111"}]
} -result {BAD_INPUT BAD_INPUT BAD_INPUT}

test lfsr-check-form-even {the form check alone (the instructors' bypass) lets an even word through} -body {
    challenge::check_form 1111111111111111111111110
} -result 1111111111111111111111110

# ---- the generator
test lfsr-odd-only {every generated word is 25 binary digits with an odd number of ones} -body {
    set bad 0
    foreach w [challenge::generate 200] {
        if {![regexp {^[01]{25}$} $w] || [challenge::ones $w] % 2 == 0} { incr bad }
    }
    set bad
} -result 0

test lfsr-fixed-ones {with ones=K every word has exactly K ones (paper 000 Fig. 8(b))} -body {
    set out {}
    foreach k {3 17 19 21 23} {
        set n [lsort -unique [lmap w [challenge::generate 5 $k] {challenge::ones $w}]]
        lappend out $n
    }
    set out
} -result {3 17 19 21 23}

test lfsr-distinct {the words of a sequence are distinct} -body {
    set w [challenge::generate 300]
    expr {[llength [lsort -unique $w]] == 300}
} -result 1

test lfsr-deterministic {the same seed gives the same words; another seed others} -body {
    set a [challenge::generate 10 19]
    set b [challenge::generate 10 19 0x0ACE1F5]
    set c [challenge::generate 10 19 12345]
    list [expr {$a eq $b}] [expr {$a ne $c}] [lindex $a 0]
} -result {1 1 1010110011111111111100111}

test lfsr-bad-arguments {an even or out-of-range ones count, a bad seed or count is BAD_INPUT} -body {
    list [errname {challenge::generate 1 18}] [errname {challenge::generate 1 27}] [errname {challenge::generate 1 0}] \
         [errname {challenge::generate 1 x}] [errname {challenge::generate 1 "" 0}] \
         [errname {challenge::generate 1 "" [expr {1 << 25}]}] [errname {challenge::generate 0}] \
         [errname {challenge::generate abc}]
} -result {BAD_INPUT BAD_INPUT BAD_INPUT BAD_INPUT BAD_INPUT BAD_INPUT BAD_INPUT BAD_INPUT}

# The implementation is the stated polynomial: its output bits (the bit shifted
# out each step) obey o(n+25) = o(n) xor o(n+3), the recurrence of x^25 + x^22 + 1
# (Fibonacci form, taps 25 and 22).
test lfsr-recurrence {the LFSR's bit stream follows x^25 + x^22 + 1} -body {
    set s $challenge::default_seed
    set o {}
    for {set i 0} {$i < 2000} {incr i} { lappend o [expr {$s & 1}]; set s [challenge::lfsr_next $s] }
    set bad 0
    for {set n 0} {$n + 25 < 2000} {incr n} {
        if {[lindex $o [expr {$n + 25}]] != ([lindex $o $n] ^ [lindex $o [expr {$n + 3}]])} { incr bad }
    }
    list $challenge::taps $bad
} -result {{25 22} 0}

# Maximal length: x^25 + x^22 + 1 is primitive over GF(2), so the LFSR visits all
# 2^25 - 1 non-zero states: x^(2^25-1) = 1 modulo it, and x^((2^25-1)/q) != 1 for
# each prime factor q of 2^25 - 1 = 31 * 601 * 1801.
proc gf2_mulmod {a b p deg} {
    set r 0
    while {$b} {
        if {$b & 1} { set r [expr {$r ^ $a}] }
        set b [expr {$b >> 1}]
        set a [expr {$a << 1}]
        if {($a >> $deg) & 1} { set a [expr {$a ^ $p}] }
    }
    return $r
}
proc gf2_powmod {e p deg} {
    set r 1; set x 2
    while {$e} {
        if {$e & 1} { set r [gf2_mulmod $r $x $p $deg] }
        set x [gf2_mulmod $x $x $p $deg]
        set e [expr {$e >> 1}]
    }
    return $r
}
test lfsr-maximal-length {the stated polynomial is primitive: period 2^25 - 1} -body {
    set p [expr {(1 << 25) | (1 << 22) | 1}]
    set order [expr {(1 << 25) - 1}]
    set out [list [expr {31 * 601 * 1801 == $order}] [gf2_powmod $order $p 25]]
    foreach q {31 601 1801} { lappend out [expr {[gf2_powmod [expr {$order / $q}] $p 25] != 1}] }
    set out
} -result {1 1 1 1 1}

# ---- the lab refuses bad words before any simulation
proc lab_run {run args} {
    set rc [catch {exec tclsh $::lab KIT=sky130A RUN=$run {*}$args 2>@1} out]
    set dir [file join $::rp::root build sky130A lab2 $run]
    set sims [glob -nocomplain -directory $dir -type d *]
    set tsv [file join $dir verdicts.tsv]
    list $rc $out [llength $sims] [expr {[file exists $tsv] ? [rp::read_file $tsv] : ""}]
}

test lab2-refuses-even {an even word is refused with BAD_INPUT, nothing netlisted or simulated} -body {
    lassign [lab_run test_even CHALLENGE=1111111111111111111111110] rc out nsims tsv
    list $rc [regexp {BAD_INPUT.*even parity} $out] $nsims [regexp -line {^FAIL\t-\tchallenge \d+\tBAD_INPUT} $tsv]
} -result {1 1 0 1}

test lab2-refuses-malformed {a wrong-length or non-binary word is refused even with BYPASS_PARITY=1} -body {
    set out {}
    foreach w {101 10101100111111111111001121 101011001111111111110011a} {
        lassign [lab_run test_bad CHALLENGE=$w BYPASS_PARITY=1] rc o nsims
        lappend out $rc [regexp {BAD_INPUT} $o] $nsims
    }
    set out
} -result {1 1 0 1 1 0 1 1 0}

test lab2-bad-option {BYPASS_PARITY other than 0 or 1 is refused} -body {
    lassign [lab_run test_bad CHALLENGE=1111111111111111111111110 BYPASS_PARITY=yes] rc o nsims
    list $rc [regexp {BAD_INPUT} $o] $nsims
} -result {1 1 0}

# ---- the grader's named causes
test lab2-cause-even {no oscillation with an even word names the even number of inverting stages} -body {
    kit::load sky130A
    spec::load
    list [lab2::cause NO_OSCILLATION 0 sky130A 1111111111111111111111110] \
         [string match "*odd*" [lab2::cause NO_OSCILLATION 0 sky130A 1010110011111111111100111]]
} -result {{no oscillation: even number of inverting stages (24 ones)} 1}

test lab2-cause-limits {a figure outside its row names a likely cause} -body {
    kit::load sky130A
    spec::load
    list [string match "too slow*" [lab2::cause f_osc_hz 50e6 sky130A]] \
         [string match "too fast*" [lab2::cause f_osc_hz 900e6 sky130A]] \
         [string match "*oversized*" [lab2::cause i_enabled_a 200e-6 sky130A]] \
         [string match "*Fig. 6(c)*" [lab2::cause i_idle_a 5e-9 sky130A]]
} -result {1 1 1 1}

test lab2-stage-levels {the stage level check: inverter and buffer, pass and fail} -body {
    kit::load ihp-sg13g2
    list [lindex [stage::levels_ok inv {v0 1.2 v1 0.0}] 0] [lindex [stage::levels_ok inv {v0 0.0 v1 1.2}] 0] \
         [lindex [stage::levels_ok buf {v0 0.0 v1 1.2}] 0] [lindex [stage::levels_ok buf {v0 0.0 v1 0.9}] 0]
} -result {1 0 1 0}

test lab2-challenge-set {the results table's challenges: 17, 19 and 21 ones from the LFSR} -body {
    lmap c [lab2::challenges short] { list [lindex $c 0] [challenge::ones [lindex $c 1]] }
} -result {{17a 17} {19a 19} {21a 21}}

# ---- the idle bench (lib/ringbench.tcl): idle leakage at 27 °C over every
# process corner and VDD -10/0/+10 %
test idle-conditions {the idle row's fifteen conditions: every corner, VDD -10/0/+10 %, 27 °C} -body {
    kit::load sky130A
    lmap c [ringbench::idle_conditions] { ringbench::cond_name $c }
} -result {tt/27C/1.62V tt/27C/1.80V tt/27C/1.98V ss/27C/1.62V ss/27C/1.80V ss/27C/1.98V ff/27C/1.62V ff/27C/1.80V ff/27C/1.98V sf/27C/1.62V sf/27C/1.80V sf/27C/1.98V fs/27C/1.62V fs/27C/1.80V fs/27C/1.98V}

test idle-conditions-spec {the idle bench's conditions and the lab's held rings are the row's} -body {
    spec::load
    set h [spec::field i_idle_a held]
    set c [ringbench::idle_conditions]
    list [expr {[lsort -unique [lmap x $c {dict get $x corner}]] eq [lsort [dict get $h process]]}] \
         [expr {[lsort -unique [lmap x $c {dict get $x temp_c}]] eq [dict get $h temp_c]}] \
         [expr {[lsort -unique -real [lmap x $c {dict get $x vdd_scale}]] eq [lsort -real [dict get $h vdd_scale]]}] \
         [expr {[lsort $lab2::idle_held] eq [lsort [dict get $h rings]]}] [llength $c]
} -result {1 1 1 1 15}

# a deck needs only the design's pins: no netlisting
proc ring4t_dut {} {
    set pins en
    for {set k 24} {$k >= 0} {incr k -1} { lappend pins ch\[$k\] }
    list /nonexistent/ring4t.spice ring4t [concat $pins {out vdd vss}]
}

test idle-deck-steps {one deck per corner: en = 0, three VDD steps, each an operating point, the challenge scaled with VDD} -body {
    kit::load sky130A
    set d [ringbench::idle_deck {/nonexistent/ring_gated.spice ring_gated {en out vdd vss}} ff]
    set g [ringbench::idle_deck [ring4t_dut] tt {1000000000000000000000000 0000000000000000000000001}]
    list [regexp -all -line {^op$} $d] [regexp -all -line {^alter vvdd dc=} $d] \
         [regexp -line {^\.lib .* ff$} $d] [regexp -line {^\.temp 27$} $d] [regexp -line {^Ven en 0 0$} $d] \
         [regexp {alter vvdd dc=1\.62\n(.*\n)*op\nlet i_idle_0_0 = -i\(vvdd\)\nalter vvdd dc=1\.8\n(.*\n)*op\nlet i_idle_0_1 = -i\(vvdd\)\nalter vvdd dc=1\.98\n} $d] \
         [regexp -all -line {^op$} $g] [regexp -line {^\.nodeset v\(xdut\.n\[0\]\)=0 .*v\(xdut\.n\[25\]\)=0$} $g] \
         [regexp {alter vvdd dc=1\.98\nalter vch0 dc=0\n(alter vch\d+ dc=0\n)*alter vch24 dc=1\.98\nop\nlet i_idle_0_2 } $g] \
         [regexp {alter vvdd dc=1\.62\nalter vch0 dc=1\.62\n(alter vch\d+ dc=0\n)*op\nlet i_idle_1_0 } $g] \
         [llength [regexp -all -inline {@RP i_idle_\d_\d} $g]] [regexp {@RPEND} $g]
} -result {3 3 1 1 1 1 6 1 1 1 6 1}

test idle-deck-key {an idle key names the challenge and the VDD step; a step the bench does not run is refused} -body {
    kit::load sky130A
    list [ringbench::idle_key [ringbench::cond ss 27 1.1] 2] [errname {ringbench::idle_key [ringbench::cond tt 27 1.05]}]
} -result {i_idle_2_2 BAD_INPUT}

# A result as spice::parse returns it, without a simulator.
proc idle_result {values {status ok} {failure ""}} {
    dict create status $status values $values log /dev/null failure $failure message "a message"
}

test idle-missing-is-meas-failed {a missing, unset, negative or zero idle current is MEAS_FAILED, never a number; a failed run keeps its own name} -body {
    kit::load sky130A
    set typ [ringbench::cond tt 27 1.0]
    list [ringbench::idle_current [idle_result {i_idle_0_1 1.5e-9}] $typ] \
         [errname {ringbench::idle_current [idle_result {i_idle_0_0 1.5e-9}] $typ}] \
         [errname {ringbench::idle_current [idle_result [list i_idle_0_1 $spice::UNSET]] $typ}] \
         [errname {ringbench::idle_current [idle_result {i_idle_0_1 -3e-12}] $typ}] \
         [errname {ringbench::idle_current [idle_result {i_idle_0_1 0}] $typ}] \
         [errname {ringbench::idle_current [idle_result {i_idle_0_1 nan}] $typ}] \
         [errname {ringbench::idle_current [idle_result {} fail NON_CONVERGENCE] $typ}]
} -result {1.5e-9 MEAS_FAILED MEAS_FAILED MEAS_FAILED MEAS_FAILED MEAS_FAILED NON_CONVERGENCE}

test idle-grade-verdicts {the lab holds the gated ring at all fifteen conditions, one verdict each, a missing value as MEAS_FAILED; the conventional ring is reported only} -body {
    kit::load sky130A
    spec::load
    verdict::reset
    set res {}
    foreach c {tt ss ff sf fs} {
        set v {i_idle_0_0 1e-12 i_idle_0_1 2e-12 i_idle_0_2 3e-9}
        if {$c eq "sf"} { set v {i_idle_0_0 1e-12 i_idle_0_2 3e-12} }
        dict set res idle/ring_gated/$c [idle_result $v]
        dict set res idle/ring_conv/$c [idle_result {i_idle_0_0 1e-9 i_idle_0_1 2e-9 i_idle_0_2 3e-9}]
    }
    set rows [lab2::grade_idle sky130A $res {} {ring_gated ring_conv}]
    set vs [verdict::all]
    set out [list [llength $rows] [llength $vs] [lsort -unique [lmap v $vs {dict get $v what}]]]
    foreach v $vs { if {![dict get $v pass]} { lappend out [dict get $v cond] [dict get $v value] } }
    lappend out [lindex $rows 10] [lindex [lab2::idle_rows $rows] 3]
} -result {30 15 {{ring_gated i_idle_a}} tt/27C/1.98V {3 nA} ss/27C/1.98V {3 nA} ff/27C/1.98V {3 nA} sf/27C/1.80V MEAS_FAILED fs/27C/1.98V {3 nA} {ring_gated - sf/27C/1.80V MEAS_FAILED} {ring_gated sf {{{1 pA} 0} {MEAS_FAILED 1} {{3 pA} 0}}}}

# One real run: the gated ring's idle bench at tt on SKY130 (one ngspice, a few seconds).
test idle-bench-gated-sim {the gated ring's idle bench at tt: three positive currents below 1 nA, rising with VDD} -body {
    kit::load sky130A
    set dir [rp::build_dir test lab2_idle_unit sky130A]
    set dut [netlist::dut ring_gated "" [file join $dir net]]
    set res [spice::run_all [list [dict create name g dir [file join $dir tt] deck [ringbench::idle_deck $dut tt]]]]
    set i [lmap c [lrange [ringbench::idle_conditions] 0 2] { ringbench::idle_current [dict get $res g] $c }]
    list [llength $i] [expr {[lindex $i 0] > 0 && [lindex $i 2] < 1e-9}] \
         [expr {[lindex $i 0] < [lindex $i 1] && [lindex $i 1] < [lindex $i 2]}]
} -result {3 1 1}

# ---- CACE sources
test lab2-cace-sources-current {the committed datasheets and templates are what labs/lab2/cace.tcl generates} -body {
    spec::load
    set out {}
    foreach kit {sky130A ihp-sg13g2} {
        kit::load $kit
        lappend out [errname lab2cace::check_sources]
    }
    set out
} -result {{no error} {no error}}

test lab2-cace-limits {each datasheet holds the specification table's limits: f_osc, enabled current, idle at tt} -body {
    spec::load
    set out {}
    foreach kit {sky130A ihp-sg13g2} {
        set y [rp::read_file [file join $::rp::root labs lab2 cace ring4t_$kit.yaml]]
        lassign [spec::limit f_osc_hz $kit] fmin fmax
        lappend out [regexp -all "minimum:\n          value: [format %g [expr {$fmin/1e6}]]\n        maximum:\n          value: [format %g [expr {$fmax/1e6}]]\n" $y]
        lappend out [regexp -all {unit: uA\n        maximum:\n          value: 150\n} $y]
        lappend out [regexp -all {unit: nA\n        maximum:\n          value: 2\n} $y]
        lappend out [regexp -all {typical:\n          value: any} $y]
    }
    set out
} -result {3 3 1 2 3 3 1 2}

test lab2-cace-preset {the testbench presets every result to a failing value before measuring} -body {
    set out {}
    foreach kit {sky130A ihp-sg13g2} {
        set t [rp::read_file [file join $::rp::root labs lab2 cace ring4t_tb_$kit.sch]]
        set pre [string first "tran " $t]
        foreach v {fosc ienab iidle} { lappend out [expr {[string first "let $v = 1e30" $t] < $pre}] }
    }
    set out
} -result {1 1 1 1 1 1}

# ---- the ring bench's named failures, each just past its threshold (synthetic
# runs of the shape spice::run_all returns; ringbench::figures reads v_hi, v_lo,
# n_per, t_1 .. t_24, t_last, i_avg_a and i_idle_a)

# A run of a ring of frequency f_hz whose first rising edge after settling comes
# at t0 (s after the start): edges every period while they fit the window of
# f_floor_hz, the rest at the preset sentinel, as the bench's deck leaves them.
proc ring_result {f_hz t0 swing_v {f_floor_hz ""}} {
    set T [expr {1.0 / $f_hz}]
    set t_end [expr {$ringbench::settle_s + [ringbench::window_s $f_floor_hz]}]
    set v [dict create v_hi $swing_v v_lo 0.0 i_idle_a 1e-10 i_avg_a -5e-5 n_per $spice::UNSET t_last $spice::UNSET]
    for {set k 1} {$k <= $ringbench::max_rises} {incr k} {
        set t [expr {$t0 + ($k - 1) * $T}]
        if {$t <= $t_end} {
            dict set v t_$k $t
            dict set v t_last $t
            dict set v n_per [expr {$k - 1}]
        } else {
            dict set v t_$k $spice::UNSET
        }
    }
    dict create status ok values $v log synthetic failure "" message ""
}
proc ring_figure {r cond {f_floor_hz ""}} {
    if {[catch {ringbench::figures $r $cond $f_floor_hz} out o]} {
        return [list [rp::failure_name [dict get $o -errorcode]] $out]
    }
    list figure $out
}
# The window as figures names it, e.g. "the 25 ns window after settling".
proc window_words {f_floor_hz} {
    format "the %.3g ns window after settling" [expr {[ringbench::window_s $f_floor_hz] * 1e9}]
}

test ring-swing-threshold {a swing just under swing_frac x VDD is NO_OSCILLATION, just over is a figure (both kits, three VDD steps)} -body {
    spec::load
    set out {}
    foreach kit [kit::known] {
        kit::load $kit
        foreach s {0.9 1.0 1.1} {
            set c [ringbench::cond tt 27 $s]
            set lim [expr {$ringbench::swing_frac * $s * [kit::vdd_v]}]
            lassign [ring_figure [ring_result 300e6 2.5e-9 [expr {$lim * (1 - 1e-4)}]] $c] under msg
            lassign [ring_figure [ring_result 300e6 2.5e-9 [expr {$lim * (1 + 1e-4)}]] $c] over fig
            lappend out [list $under [string match "*below 30 % of VDD*" $msg] $over \
                [expr {abs([dict get $fig f_osc_hz] / 300e6 - 1) < 1e-9}]]
        }
    }
    lsort -unique $out
} -result {{NO_OSCILLATION 1 figure 1}}

test ring-periods-threshold {n_per just under min_periods is MEAS_FAILED naming the window and the cause; min_periods is a figure (min_periods 1, as the benches, and 3)} -body {
    kit::load sky130A
    spec::load
    set c [ringbench::cond tt 27 1.0]
    set keep $ringbench::min_periods
    set out {}
    try {
        foreach m [list $keep 3] {
            set ringbench::min_periods $m
            set w [ringbench::window_s]
            # a ring of m periods in the window and its first edge at the window's start:
            # its own run, then the same with one edge fewer (n_per = m - 1) and with a
            # count just under m
            set f [expr {($m + 0.5) / $w}]
            set base [ring_result $f [expr {$ringbench::settle_s + 1e-12}] 1.8]
            set n [dict get $base values n_per]
            set short $base
            dict set short values t_[expr {$n + 1}] $spice::UNSET
            dict set short values t_last [dict get $base values t_$n]
            dict set short values n_per [expr {$n - 1}]
            set frac $base
            dict set frac values n_per [expr {$m - 1e-4}]
            lassign [ring_figure $base $c] r0 fig
            lassign [ring_figure $short $c] r1 m1
            lassign [ring_figure $frac $c] r2 m2
            lappend out [list $m $n $r0 [expr {abs([dict get $fig f_osc_hz] / $f - 1) < 1e-9}] $r1 $r2 \
                [string match "MEAS_FAILED: the window is too short for this ring: $m rising edge* in [window_words {}] (*), [expr {$m + 1}] needed to time $m whole period*" $m1] \
                [string match "MEAS_FAILED: the window is too short for this ring: n_per = [expr {$m - 1e-4}] periods counted*[window_words {}]*" $m2] \
                [regexp {far below|below the row} "$m1 $m2"]]
        }
    } finally {
        set ringbench::min_periods $keep
    }
    set out
} -result {{1 1 figure 1 MEAS_FAILED MEAS_FAILED 1 1 0} {3 3 figure 1 MEAS_FAILED MEAS_FAILED 1 1 0}}

test ring-one-edge-window {a 318 MHz ring in a window of 1.07 of its periods: one rising edge is MEAS_FAILED naming the window (3.36 ns) as the cause, and Lab 2's verdict says so, not that f_osc is far below the row} -body {
    kit::load sky130A
    spec::load
    verdict::reset
    set c [ringbench::cond tt 27 1.0]
    set T [expr {1.0 / 318e6}]
    # the window (min_periods + 1.5)/f_floor is 1.07 periods of this ring
    set floor [expr {($ringbench::min_periods + 1.5) / (1.07 * $T)}]
    set r [ring_result 318e6 [expr {$ringbench::settle_s + 0.5 * $T}] 1.8 $floor]
    lassign [ring_figure $r $c $floor] name msg
    set word [ringbench::reference_challenge]
    verdict::failure lab2 sky130A f_osc_hz "ring4t\[r\] f_osc_hz" [ringbench::cond_name $c] [list RP $name] $msg \
        [lab2::cause $name 0 sky130A $word]
    set v [lindex [verdict::all] 0]
    list [lindex [ring_figure [ring_result 318e6 2.5e-9 1.8] $c] 0] $name [dict get $r values n_per] \
        [string match "MEAS_FAILED: the window is too short for this ring: 1 rising edge in the 3.36 ns window after settling (2–5.36 ns;*" $msg] \
        [dict get $v value] [dict get $v pass] \
        [string match "no f_osc timed: MEAS_FAILED: the window is too short for this ring: * 3.36 ns window*" [dict get $v note]] \
        [regexp {far below|below the row} [dict get $v note]]
} -result {figure MEAS_FAILED 0 1 MEAS_FAILED 0 1 0}

test ring-window-whole-period {a window of 1.07 periods that holds two rising edges times exactly one whole period (min_periods, by design): f = 1/T} -body {
    kit::load sky130A
    spec::load
    set c [ringbench::cond tt 27 1.0]
    set T [expr {1.0 / 318e6}]
    set floor [expr {($ringbench::min_periods + 1.5) / (1.07 * $T)}]
    set r [ring_result 318e6 [expr {$ringbench::settle_s + 0.03 * $T}] 1.8 $floor]
    lassign [ring_figure $r $c $floor] name fig
    list $name [dict get $fig periods] [expr {abs([dict get $fig f_osc_hz] * $T - 1) < 1e-9}]
} -result {figure 1 1}

test ring-span-not-whole-periods {edges that do not make n_per whole periods inside the window are MEAS_FAILED naming the window, never a figure} -body {
    kit::load sky130A
    spec::load
    set c [ringbench::cond tt 27 1.0]
    set good [ring_result 200e6 2.5e-9 1.8]
    set n [dict get $good values n_per]
    set last [dict get $good values t_last]
    set cases {}
    # t_last at t_1: a span of no period
    set r $good; dict set r values t_last [dict get $good values t_1]; lappend cases $r
    # t_last beyond the window's end, its edge too
    set r $good; dict set r values t_last 40e-9; dict set r values t_[expr {$n + 1}] 40e-9; lappend cases $r
    # an edge missing inside the span
    set r $good; dict set r values t_2 $spice::UNSET; lappend cases $r
    # one edge more than n_per counts
    set r $good; dict set r values n_per [expr {$n - 1}]; dict set r values t_last [dict get $good values t_$n]; lappend cases $r
    # edges out of order
    set r $good; dict set r values t_2 [dict get $good values t_1]; lappend cases $r
    # n_per not a whole number above min_periods
    set r $good; dict set r values n_per [expr {$n - 0.5}]; lappend cases $r
    set out [list [lindex [ring_figure $good $c] 0]]
    foreach r $cases {
        lassign [ring_figure $r $c] name msg
        lappend out [list $name [string match "*[window_words {}]*" $msg]]
    }
    set out
} -result {figure {MEAS_FAILED 1} {MEAS_FAILED 1} {MEAS_FAILED 1} {MEAS_FAILED 1} {MEAS_FAILED 1} {MEAS_FAILED 1}}

test ring-first-edge-before-settling {a first edge before the settling time (ngspice's meas ... td= can place it a time point early) is not timed: the span starts at the next edge while whole periods are left, else MEAS_FAILED naming the window} -body {
    kit::load sky130A
    spec::load
    set c [ringbench::cond tt 27 1.0]
    set good [ring_result 200e6 2.5e-9 1.8]
    set n [dict get $good values n_per]
    set r $good; dict set r values t_1 1.95e-9
    set f [lindex [ring_figure $r $c] 1]
    set want [expr {($n - 1) / ([dict get $good values t_last] - [dict get $good values t_2])}]
    set one $good
    dict set one values n_per 1
    dict set one values t_last [dict get $good values t_2]
    for {set k 3} {$k <= $n + 1} {incr k} { dict set one values t_$k $spice::UNSET }
    dict set one values t_1 1.95e-9
    list [expr {abs([dict get $f f_osc_hz] / $want - 1) < 1e-9}] [expr {[dict get $f periods] == $n - 1}] [lindex [ring_figure $one $c] 0]
} -result {1 1 MEAS_FAILED}

cleanupTests
