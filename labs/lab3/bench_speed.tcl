# Lab 3 speed benchmark (not a test): the same sub-population of the 4T pair run
# two ways in one run, and the throughput ratio.
#
#   tclsh labs/lab3/bench_speed.tcl KIT=sky130A [CHIPS=4] [CHALLENGES=3] [FORM=short]
#
# naive:  one ngspice process per point (chip, challenge, condition): the models
#         are read for every point, the transient window is fixed (long enough for
#         the slowest ring the f_osc row accepts, 100 MHz: a one-shot bench cannot
#         know the frequency), the default solver, ngspice's default threads;
#         the same netlist, seed, starting state, step bound and measurement.
# engine: lib/population.tcl: one process per chip for all its points, predicted
#         windows, KLU, one thread per process.
# Both use RP_JOBS parallel processes (all cores by default). Each way is timed in
# wall seconds and in the simulators' CPU seconds (spice::children_cpu_s): on a
# machine busy with other work the CPU ratio is the one to trust. Writes
# build/<kit>/lab3/bench/summary.tsv, which the full-form report quotes.
source [file join [file dirname [info script]] .. .. lib rp.tcl]
source [file join [file dirname [info script]] lab.tcl]

namespace eval bench {}

proc bench::run {opts} {
    set kit [kit::load [dict get $opts KIT]]
    spec::load
    rp::number CHIPS [dict get $opts CHIPS] -integer 1 -min 1
    rp::number CHALLENGES [dict get $opts CHALLENGES] -integer 1 -min 1
    set out [rp::build_dir $kit lab3 bench]
    file delete -force [file join $out naive] [file join $out engine]
    set form [dict get $opts FORM]
    set chips {}
    for {set k 0} {$k < [dict get $opts CHIPS]} {incr k} { lappend chips $k }
    set base [lab3::pair_spec puf_pair $out "" $form]
    dict set base chips $chips
    dict set base challenges [lrange [dict get $base challenges] 0 [expr {[dict get $opts CHALLENGES] - 1}]]
    set spec [dict merge $base [dict create dir [file join $out engine] name "$kit engine"]]
    set points [population::points $spec]
    set npts [expr {[llength $chips] * [llength $points]}]
    lassign [spec::limit f_osc_hz $kit] fmin
    rp::say "Speed benchmark on $kit: [llength $chips] chips x [llength [dict get $spec challenges]] challenges x [llength $points]/[llength [dict get $spec challenges]] conditions = $npts points, [rp::cores] parallel"

    # naive: one process per point
    set nspec [dict merge $spec [dict create dir [file join $out naive] name "$kit naive" solver "" threads "" \
        window fixed f_floor_hz $fmin tmax_s [expr {1.0 / [dict get $base f_guess_hz] / [dict get $base steps_per_period]}]]]
    set jobs {}
    foreach chip $chips {
        foreach pt $points {
            lassign $pt ci ki
            lappend jobs [dict create name $chip/$ci/$ki dir [file join $out naive $chip-$ci-$ki] \
                deck [population::deck $nspec $chip [list $pt] fixed]]
        }
    }
    set t0 [clock milliseconds]
    set c0 [spice::children_cpu_s]
    set res [spice::run_all $jobs "naive (one process per point)"]
    set naive_s [expr {([clock milliseconds] - $t0) / 1000.0}]
    set naive_cpu [expr {[spice::children_cpu_s] - $c0}]
    set naive [dict create]
    dict for {name r} $res {
        lassign [split $name /] chip ci ki
        foreach row [population::parse_chip $nspec $chip $r [list [list $ci $ki]]] {
            lassign $row slot c fa fb
            dict set naive $chip/$slot/$c [list $fa $fb]
        }
    }

    # engine
    set t0 [clock milliseconds]
    set c0 [spice::children_cpu_s]
    set pop [population::run $spec]
    set engine_s [expr {([clock milliseconds] - $t0) / 1000.0}]
    set engine_cpu [expr {[spice::children_cpu_s] - $c0}]
    if {[llength [dict get $pop failures]]} { rp::fail SIM_ERROR [lindex [dict get $pop failures] 0 2] }

    set agree 0; set total 0; set ddf {}
    foreach row [dict get $pop rows] {
        lassign $row chip slot c fa fb bit
        lassign [dict get $naive $chip/$slot/$c] na nb
        incr total
        if {($na > $nb) == $bit} { incr agree }
        set d1 [expr {200.0 * ($fa - $fb) / ($fa + $fb)}]
        set d2 [expr {200.0 * ($na - $nb) / ($na + $nb)}]
        lappend ddf [expr {abs($d1 - $d2)}]
    }
    set maxd [bench::largest $ddf]
    set ratio [expr {$naive_s / $engine_s}]
    set cpu_ratio [expr {$engine_cpu > 0 ? $naive_cpu / $engine_cpu : 0}]
    rp::say [format "\nnaive : %7.1f s wall, %8.1f CPU s, %6.3f points/CPU s" $naive_s $naive_cpu [expr {$npts / max($naive_cpu, 1e-9)}]]
    rp::say [format "engine: %7.1f s wall, %8.1f CPU s, %6.3f points/CPU s" $engine_s $engine_cpu [expr {$npts / max($engine_cpu, 1e-9)}]]
    rp::say [format "throughput ratio %.2fx in CPU seconds, %.2fx in wall time (goal 5x); bits agree %d/%d; largest difference of Δf/f %.4f %%" \
        $cpu_ratio $ratio $agree $total $maxd]
    set S [list date [clock format [clock seconds] -format %Y-%m-%d] chips [llength $chips] \
        challenges [llength [dict get $spec challenges]] conditions [expr {[llength [dict get $spec conditions]] / 2}] \
        jobs [rp::cores] points $npts naive_s [format %.1f $naive_s] engine_s [format %.1f $engine_s] \
        naive_rate [format %.3f [expr {$npts / $naive_s}]] engine_rate [format %.3f [expr {$npts / $engine_s}]] \
        ratio [format %.2f $ratio] naive_cpu_s [format %.1f $naive_cpu] engine_cpu_s [format %.1f $engine_cpu] \
        cpu_ratio [format %.2f $cpu_ratio] bits_agree "$agree/$total" max_ddf_pct [format %.4f $maxd]]
    set t "metric\tvalue\n"
    foreach {k v} $S { append t "$k\t$v\n" }
    rp::write_file [file join $out summary.tsv] $t
    return 0
}

# The largest of a list of differences (0 for none).
proc bench::largest {xs} {
    set m 0
    foreach x $xs { set m [expr {max($m, $x)}] }
    return $m
}

if {[file normalize [info script]] ne [file normalize $::argv0]} return
rp::main {
    set opts [rp::options $argv {KIT sky130A CHIPS 4 CHALLENGES 3 FORM short}]
    exit [bench::run $opts]
}
