# Every worst, least or greatest figure a lab reports or judges, or uses to choose
# what it grades, held on unequal inputs in every order (or both orders): each
# test fails when the least and the greatest change places. The unmet list's
# worst figures are held in tests/unmet.test.
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. lib rp.tcl]
foreach f {
    {lab1 lab.tcl} {lab2 lab.tcl} {lab2 bisect.tcl} {lab2 step_error.tcl} {lab3 precision.tcl}
    {lab3 bench_speed.tcl} {lab4 lab.tcl} {lab5 lab.tcl} {lab7 lab.tcl} {lab8 lab.tcl}
} { source [file join $::rp::root labs {*}$f] }
set cases [file join [file dirname [file normalize [info script]]] cases]
set venv_py [file join $::rp::root .venv bin python]
testConstraint numpy [file executable $venv_py]
spec::load

# Every order of a list.
proc orders {l} {
    if {[llength $l] <= 1} { return [list $l] }
    set out {}
    for {set i 0} {$i < [llength $l]} {incr i} {
        foreach rest [orders [lreplace $l $i $i]] { lappend out [linsert $rest 0 [lindex $l $i]] }
    }
    return $out
}

# The distinct results of script (a lambda of one argument) over every order of l:
# one when no order changes it.
proc every_order {l script} {
    lsort -unique [lmap o [orders $l] { apply $script $o }]
}

# ------------------------------------------------------------------ Lab 7
test worst-lab7-corner {the read-SNM row's Monte Carlo runs at the condition of the lowest nominal read SNM, in every order measured} -body {
    list [every_order {{tt {27 1.0} 0.201} {ss {125 0.9} 0.118} {ff {-40 1.1} 0.254} {sf {125 0.9} 0.150}} {{o} { lab7::worst_corner $o }}] \
        [lab7::worst_corner {}]
} -result {{{ss {125 0.9} 0.118}} {}}

# Butterfly curves of two inverters switching at the given fractions of VDD (as
# tests/lab7.test draws them): curve a = {x f2(x)}, curve b = {y f1(y)}.
proc butterfly {sw1 sw2 {n 1000}} {
    set a {}; set b {}
    for {set i 0} {$i <= $n} {incr i} {
        set x [expr {$i / double($n)}]
        lappend a $x [expr {1.0 / (1.0 + exp(($x - $sw2) / 0.001))}]
        lappend b $x [expr {1.0 / (1.0 + exp(($x - $sw1) / 0.001))}]
    }
    list $a $b
}

test worst-lab7-snm-lobes {the SNM is the smaller lobe, whichever lobe it is: inverters switching at 0.3 and 0.7 VDD, and the pair mirrored} -body {
    lmap sw {{0.3 0.7} {0.7 0.3}} {
        lassign [butterfly {*}$sw] a b
        lmap x [cell::snm $a $b 1.0] { format %.1f $x }
    }
} -result {{0.3 0.3 0.7} {0.3 0.7 0.3}}

test worst-lab7-stats {the Monte Carlo tables' minimum and maximum (the write trip's lowest cell, the worst DRV) are the least and the greatest in every order} -body {
    every_order {0.31 0.12 0.45 0.27} {{o} { lmap x [cell::stats $o] { format %.4f $x } }}
} -result {{0.2875 0.1357 0.1200 0.4500}}

test worst-lab7-drv {a cell's DRV is the lowest supply of the grid from which every supply up holds, never a held supply below a lost one, never the highest held} -body {
    set vs {0.30 0.35 0.40 0.45 0.50}
    lmap flags {{0 0 1 1 1} {1 0 1 1 1} {1 1 1 1 1} {1 1 1 1 0}} { cell::lowest_held $vs $flags }
} -result {0.40 0.40 0.30 {}}

test worst-lab7-powerup-flips {the power-up report's worst condition is the most flips, in every order; of equals the last} -body {
    list [every_order {{cold 3.1} {hot 9.4} {vlow 5.0}} {{o} { lab7::worst_flips [concat {*}$o] }}] \
        [lab7::worst_flips {a 5.0 b 5.0}] [lab7::worst_flips {}]
} -result {{{9.4 hot}} {5.0 b} {0.0 {}}}

# ------------------------------------------------------------------ Lab 4
# A PMOS row of lab4::pmos_table: path and |VGS|.
proc vgs_row {path avgs} {
    dict create path $path w 1 l 0.13 vg [expr {1.2 - $avgs}] vs 1.2 vd 1.2 vb 1.2 vgs [expr {-$avgs}] avgs $avgs stress $avgs gnet g snet vdd
}

test worst-lab4-device {the vgs_idle_v figure of a class is its greatest |VGS| and names that device, in every order; the class's devices only} -body {
    set rows [list [vgs_row xr.xs\[1\].xm1 0.001] [vgs_row xr.xs\[2\].xm1 0.050] [vgs_row xr.xa.xm1 1.2] [vgs_row xr.xs\[3\].xm1 0.020]]
    set stages {xs[1].xm1 xs[2].xm1 xs[3].xm1}
    every_order $rows [list {o} [format {
        set w [lab4::worst_vgs [lab4::rows_of $o {%s}]]
        list [dict get $w path] [dict get $w avgs]
    } $stages]]
} -result {{{xr.xs[2].xm1} 0.050}}

test worst-lab4-graded {the graded verdict of a class: its greatest |VGS|, at that device, whatever order the table lists the devices in} -body {
    kit::load ihp-sg13g2
    set L [lab4::loop [file join $::cases lab4_ring4t_small.spice] ring4t3]
    # the stages' |VGS| all differ, the greatest (3 mV) on the third listed; the enable gate at VDD
    set sv {1e-6 2e-6 3e-3 4e-6 5e-6 6e-6}
    set rows {}
    set i 0
    foreach rel [dict keys [dict get $L pmos]] {
        lassign [lab4::device_class $L $rel] kind class
        set v [expr {$class eq "enable" ? 1.2 : ($class eq "stages" ? [lindex $sv [incr i]-1] : 1e-6)}]
        lappend rows [vgs_row xr.$rel $v]
    }
    lsort -unique [lmap o [list $rows [lreverse $rows]] {
        verdict::reset
        lab4::grade_idle ihp-sg13g2 [dict create ring4t [dict create 27 $o 125 $o]] [dict create ring4t $L]
        lmap v [verdict::all] { expr {[string match "*stages*" [dict get $v what]] ? [list [dict get $v value] [dict get $v cond]] : [continue]} }
    }]
} -result {{{{3 mV} {idle, tt, 27 °C, at xs[1].xm1}} {{3 mV} {idle, tt, 125 °C, at xs[1].xm1}}}}

test worst-lab4-stage-cell {the stage class is the cell most repeated on the loop, in every order; none when no cell repeats} -body {
    list [every_order {{nand 2} {stage4t 25} {nor 1}} {{o} { lab4::most_repeated [concat {*}$o] }}] [lab4::most_repeated {a 1 b 1}]
} -result {stage4t {}}

test worst-lab4-source {a PMOS's source is its higher diffusion and its drain the lower, whichever terminal is which} -body {
    set devs [list [dict create path xr.xm1 w 1 l 0.13 g ng d n1 s n2 b vdd] [dict create path xr.xm2 w 1 l 0.13 g ng d n2 s n1 b vdd]]
    lmap r [lab4::pmos_table $devs {ng 0.2 n1 0.9 n2 1.2 vdd 1.2}] { list [dict get $r vs] [dict get $r vd] [dict get $r snet] [format %.2f [dict get $r avgs]] }
} -result {{1.2 0.9 n2 1.00} {1.2 0.9 n2 1.00}}

test worst-lab4-transient {no DC idle state: a device's |VGS| is its greatest over the samples and its stress the greatest gate-below-source, each in either order of the samples} -body {
    set dev [dict create path xr.xm1 w 1 l 0.13 g ng d nd s ns b vdd]
    # vgs per sample: -0.1, -0.9, +1.3, -0.4: |VGS| 1.3 (gate above), stress 0.9 (vg 0.3)
    set vg {1.1 0.3 2.5 0.8}
    lsort -unique [lmap o [list $vg [lreverse $vg]] {
        set r [lindex [lab4::pmos_table_tran [list $dev] [dict create ng $o nd {0 0 0 0} ns {1.2 1.2 1.2 1.2} vdd {1.2 1.2 1.2 1.2}] 1.2] 0]
        list [format %.2f [dict get $r avgs]] [format %.2f [dict get $r stress]] [dict get $r vg]
    }]
} -result {{1.30 0.90 0.3}}

# ------------------------------------------------------------------ Lab 8
test worst-lab8-frequencies {the lowest and the highest ring (f_osc verdicts), the largest and the smallest pair difference (the short and the stated counting windows), in every order} -body {
    set cs [list {fa 2.10e8 fb 2.00e8} {fa 1.90e8 fb 1.95e8} {fa 2.05e8 fb 2.049e8}]
    every_order $cs {{o} { lmap x [list {*}[lab8::f_range $o] [lab8::max_df $o] [lab8model::min_df $o] [lab8model::window_ns $o 4]] { format %g $x } }}
} -result {{1.9e+08 2.1e+08 1e+07 100000 40000}}

# ------------------------------------------------------------------ Lab 1, the population bench
test worst-lab1-factor {a leakage prediction within a factor of two: the larger of prediction/simulation and its inverse, above and below} -body {
    lmap p {1.9e-9 0.5263e-9 2.1e-9 0.4762e-9} { lab1::within i_idle_a $p 1e-9 }
} -result {1 1 0 0}

test worst-population-ratio {one wavefront per ring: the faster ring over the slower, whichever ring is faster, integers too} -body {
    list [population::pair_ratio 3e8 1e8] [population::pair_ratio 1e8 3e8] [population::pair_ratio 199 100] [population::pair_ratio 100 199]
} -result {3.0 3.0 1.99 1.99}

# ------------------------------------------------------------------ Lab 2
test worst-lab2-bounding-words {at an extreme condition the short form runs the fewest-ones and the most-ones words, whatever order the ones-counts are listed in} -body {
    set keep $lab2::ones_set
    set r {}
    foreach set [orders {17 19 21}] {
        set lab2::ones_set $set
        lappend r [list [lab2::bounding_ones $set] [lmap id {17a 19a 21a} {
            expr {[lab2::runs_at short $id {corner ss temp_c 125 vdd_scale 0.9}] ? $id : [continue]}
        }]]
    }
    set lab2::ones_set $keep
    lsort -unique $r
} -result {{{17 21} {17a 21a}}}

test worst-lab2-bisect-bound {a bisection step's figure at a condition over the words: the lowest f_osc, the highest current, in every order; a named failure stands before any number, the first of two} -body {
    set fold {{row xs} {
        set b [lindex $xs 0]
        foreach x [lrange $xs 1 end] { set b [bisect::bound $row $b $x] }
        if {[string is double -strict $b]} { return [format %g $b] }
        return $b
    }}
    list [every_order {3.1e8 2.2e8 2.9e8} [list {o} "apply [list $fold] f_osc_hz \$o"]] \
         [every_order {1.0e-4 1.4e-4 0.9e-4} [list {o} "apply [list $fold] i_enabled_a \$o"]] \
         [every_order {3.1e8 NO_OSCILLATION 2.2e8} [list {o} "apply [list $fold] f_osc_hz \$o"]] \
         [apply $fold f_osc_hz {MEAS_FAILED 2.2e8 NO_OSCILLATION}] [apply $fold f_osc_hz {NO_OSCILLATION 2.2e8 MEAS_FAILED}]
} -result {2.2e+08 0.00014 NO_OSCILLATION MEAS_FAILED NO_OSCILLATION}

test worst-lab2-step-error {a step bound's error is its worst |error| over the conditions, in every order; the bound recommended is the coarsest within 0.5 %, in either order of the bounds} -body {
    set w [every_order {-0.3 0.8 -0.5} {{o} {
        set worst [dict create]
        foreach e $o { set worst [steperr::worse $worst 25e-12 $e] }
        dict get $worst 25e-12
    }}]
    set worst {25e-12 0.8 12e-12 0.45 10e-12 0.3 5e-12 0.1}
    set steps {25e-12 12e-12 10e-12 5e-12 2e-12}
    list $w [steperr::coarsest $steps 2e-12 $worst 0.5] [steperr::coarsest [lreverse $steps] 2e-12 $worst 0.5]
} -result {0.8 12e-12 12e-12}

# ------------------------------------------------------------------ Lab 3 studies
test worst-lab3-precision {the timing study: the largest |error| and the range of |Δf/f|, in every order} -body {
    list [every_order {-0.02 0.05 -0.07 0.01} {{o} { lab3prec::largest_abs $o }}] \
         [every_order {0.3 -1.2 0.05 -0.6} {{o} { lab3prec::abs_range $o }}] \
         [every_order {0.001 0.004 0.002} {{o} { bench::largest $o }}]
} -result {0.07 {{0.05 1.2}} 0.004}

# ------------------------------------------------------------------ Lab 5
test worst-lab5-closest-pair {the closest pair of the enrolment (least |Δf/f|), the median and the largest ratio change, in either order of the table} -body {
    set rows {}
    # chip slot: enrolment fA fB, aggressor off, on; |Δf/f| at enrolment 0.995 %, 0.300 %, 9.52 %
    foreach {c s e off on} {0 w1 {101 100} {101 100} {99.9 100} 0 w2 {100 100.3} {100 100.3} {100 100.28} 1 w1 {110 100} {110 100} {110.5 100}} {
        foreach {cn f} [list enroll $e x_off $off x_on $on] {
            lassign $f fa fb
            lappend rows [list $c $s $cn $fa $fb [expr {$fa > $fb}]]
        }
    }
    lsort -unique [lmap o [list $rows [lreverse $rows]] {
        set r [lab5::compare [lab5::table $o] x_off x_on]
        lmap k {dfrel_min_pct dfrel_median_pct dr_max_pct} { format %.4f [dict get $r $k] }
    }]
} -result {{0.2996 0.9950 1.0891}}

# ------------------------------------------------------------------ Lab 3 statistics
# A population of 3 chips x 2 challenges at nominal and three conditions with
# known extremes: single rings 190 to 210 MHz, the closest pair 0.2497 %; chips'
# uniformity 100, 50 and 0 %; challenges' bit aliasing 66.7 and 33.3 %; inter-chip
# distance 50 to 100 %; flips cold 1, hot 3 (2 on chip 0), vlow 2 of 6 bits.
proc stats_rows {} {
    set nominal {0 c0 {210e6 200e6} 0 c1 {203e6 200e6} 1 c0 {205e6 201e6} 1 c1 {199e6 201e6} 2 c0 {190e6 202e6} 2 c1 {200e6 200.5e6}}
    set flips {nominal {} cold {2/c1} hot {0/c0 0/c1 1/c0} vlow {1/c0 2/c0}}
    set scale {nominal 1.0 cold 1.1 hot 0.8 vlow 0.9}
    set rows {}
    dict for {cond fl} $flips {
        foreach {chip ch f} $nominal {
            lassign $f fa fb
            if {"$chip/$ch" in $fl} { lassign [list $fb $fa] fa fb }
            set k [dict get $scale $cond]
            set fa [expr {round($fa * $k)}]; set fb [expr {round($fb * $k)}]
            lappend rows [join [list $chip $ch $cond $fa $fb [expr {$fa > $fb}]] \t]
        }
    }
    return $rows
}

test worst-lab3-stats {stats.py's least and greatest figures and its worst condition, the rows in either order (conditions, chips and challenges reversed)} -constraints numpy -body {
    lsort -unique [lmap o [list [stats_rows] [lreverse [stats_rows]]] {
        set dir [rp::build_dir test worst stats [expr {$o eq [stats_rows] ? "fwd" : "rev"}]]
        set f [rp::write_file [file join $dir responses.tsv] "chip\tchallenge\tcondition\tfA_hz\tfB_hz\tbit\n[join $o \n]\n"]
        exec $::venv_py [file join $::rp::root labs lab3 stats.py] $f nominal $dir
        set S [population::read_summary [file join $dir summary.tsv]]
        lmap k {f_min_hz f_max_hz dfrel_abs_min_pct uniformity_chip_min_pct uniformity_chip_max_pct bit_aliasing_min_pct bit_aliasing_max_pct
                inter_hd_min_pct inter_hd_max_pct flips_worst_pct flips_worst_condition reliability_worst_pct flips_chip_max_pct.hot} { dict get $S $k }
    }]
} -result {{1.9e+08 2.1e+08 0.249688 0 100 33.3333 66.6667 50 100 50 hot 50 100}}

cleanupTests
