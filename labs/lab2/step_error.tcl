# Lab 2: the ring bench's time-step error. The bench (lib/ringbench.tcl) bounds
# the transient's step at ringbench::tmax_s; integrated with a coarse step, each
# stage's delay comes out a little long, so the ring runs slow and f_osc reads
# low. This runs the bench's own deck of the 4T reference ring at the short
# form's three conditions, once as the bench writes it and once per finer step
# bound (a copy of the deck with only the bound on its tran line changed), and
# holds each f_osc and enabled current against the finest. A pair of rings (two
# mismatch draws of the same ring: the same deck with the kit's mismatch models
# and two seeds) gives the error of the pair's Δf/f = (fA - fB)/mean, which is
# what a PUF bit is read from.
#
#   tclsh labs/lab2/step_error.tcl KIT=sky130A [STEPS="25e-12 12e-12 10e-12 5e-12 2e-12"]
#                                  [CHALLENGE=<word>] [PAIR=1] [SEEDS="1 2"]
#
# STEPS: the step bounds, the reference last (default: the bench's own,
# ringbench::tmax_s, then 12, 10, 5 and 2 ps). CHALLENGE: Lab 1's reference word
# by default (19 ones). Prints the table, the coarsest step bound that holds f_osc
# within 0.5 % at every condition and its cost in timepoints, and writes
# build/<kit>/lab2/step_error/step_error.tsv. The transient's time per run is
# ngspice's own (rusage trantime: the transient alone, without the model load
# every run pays once).
source [file join [file dirname [info script]] .. .. lib rp.tcl]

namespace eval steperr {
    # the error of f_osc a step bound is recommended for
    variable tol_pct 0.5
}

# The bench's deck with its step bound replaced by tmax (and the transient's CPU
# time reported); the deck is otherwise the bench's, byte for byte.
proc steperr::deck {deck tmax} {
    set n [regsub -line {^(tran \S+ \S+ 0 )(\S+)$} $deck "\\1$tmax\nrusage trantime tranpoints" deck]
    if {$n != 1} { rp::fail BAD_INPUT "the bench deck has no 'tran TSTEP TSTOP 0 TMAX' line to change" }
    return $deck
}

proc steperr::trantime {result} {
    set t ""
    catch { regexp {Transient analysis time\s*=\s*([0-9.eE+-]+)} [rp::read_file [dict get $result log]] -> t }
    return $t
}

proc steperr::points {result} {
    set n ""
    catch { regexp {Transient timepoints\s*=\s*([0-9]+)} [rp::read_file [dict get $result log]] -> n }
    return $n
}

# f_osc and the enabled current as the bench reads them (ringbench::figures);
# where the bench refuses the run, the bench's own formulas (n_per whole periods
# over t_last - t_1, the supply current averaged over them) and a note.
proc steperr::figures {result cond name} {
    if {![catch {ringbench::figures $result $cond} figs]} { return [list [dict get $figs f_osc_hz] [dict get $figs i_enabled_a]] }
    set n [spice::value $result n_per]
    set f [expr {$n / ([spice::value $result t_last] - [spice::value $result t_1])}]
    rp::say "  $name: the bench refuses the run ($figs); f_osc = n_per / (t_last - t_1) = [spec::fmt $f Hz]"
    list $f [expr {-[spice::value $result i_avg_a]}]
}

proc steperr::run {opts} {
    set kit [kit::load [dict get $opts KIT]]
    spec::load
    set steps [dict get $opts STEPS]
    if {$steps eq ""} { set steps [list $ringbench::tmax_s 12e-12 10e-12 5e-12 2e-12] }
    foreach s $steps { rp::number "STEPS: a step bound (s)" $s -above 0 }
    set word [dict get $opts CHALLENGE]
    if {$word eq ""} { set word [ringbench::reference_challenge] }
    challenge::check $word
    set pair [dict get $opts PAIR]
    if {$pair ni {0 1}} { rp::fail BAD_INPUT "PAIR must be 0 or 1, got '$pair'" }
    set seeds [dict get $opts SEEDS]
    if {$pair && [llength $seeds] != 2} { rp::fail BAD_INPUT "SEEDS must name two seeds" }
    foreach s $seeds { rp::number "SEEDS: a seed" $s -integer 1 -min 1 }
    set out [rp::build_dir $kit lab2 step_error]
    set dut [netlist::dut ring4t "" [file join $out net]]
    # the rings: the nominal ring, and the pair's two mismatch draws
    set rings [list nom {}]
    if {$pair} {
        foreach s $seeds tag {A B} { lappend rings $tag [dict create mismatch 1 seed $s] }
    }
    set jobs {}
    foreach cond [ringbench::conditions short] {
        set cn [ringbench::cond_name $cond]
        foreach {ring extra} $rings {
            set c [dict merge $cond $extra]
            set deck [ringbench::deck $dut $c $word]
            foreach tmax $steps {
                lappend jobs [dict create name $cn/$ring/$tmax \
                    dir [file join $out [string map {/ _} $cn] $ring [format %gps [expr {$tmax * 1e12}]]] \
                    deck [steperr::deck $deck $tmax]]
            }
        }
    }
    rp::say "Step error on $kit: 4T ring, challenge $word, step bounds {$steps}, [llength $jobs] runs"
    set cpu0 [spice::children_cpu_s]
    set res [spice::run_all $jobs "step error $kit"]
    set cpu_all [expr {[spice::children_cpu_s] - $cpu0}]
    set ref [lindex $steps end]
    set lines [list "kit\tcond\tstep_s\tf_osc_hz\tf_err_pct\ti_enabled_a\ti_err_pct\tdfof_pct\tdfof_err_pct\ttran_cpu_s\ttimepoints"]
    rp::say [format "\n%-16s %7s %12s %8s %8s %10s %11s %8s %7s" condition step f_osc "f err %" "I err %" "Δf/f %" "Δf/f err %" "tran s" points]
    set worst [dict create]
    foreach cond [ringbench::conditions short] {
        set cn [ringbench::cond_name $cond]
        set f [dict create]
        foreach {ring extra} $rings {
            foreach tmax $steps {
                set r [dict get $res $cn/$ring/$tmax]
                dict set f $ring $tmax [steperr::figures $r $cond $cn/$ring/$tmax]
                dict set cpu $ring $tmax [steperr::trantime $r]
                dict set pts $ring $tmax [steperr::points $r]
            }
        }
        foreach tmax $steps {
            lassign [dict get $f nom $tmax] fo io
            lassign [dict get $f nom $ref] fr ir
            set err [expr {100.0 * ($fo - $fr) / $fr}]
            set ierr [expr {100.0 * ($io - $ir) / $ir}]
            set worst [steperr::worse $worst $tmax $err]
            set d - ; set de -
            if {$pair} {
                set d [steperr::dfof [lindex [dict get $f A $tmax] 0] [lindex [dict get $f B $tmax] 0]]
                set de [format %+.4f [expr {$d - [steperr::dfof [lindex [dict get $f A $ref] 0] [lindex [dict get $f B $ref] 0]]}]]
                set d [format %+.4f $d]
            }
            set c [dict get $cpu nom $tmax]
            rp::say [format "%-16s %5.3gps %12s %+8.3f %+8.3f %10s %11s %8s %7s" $cn [expr {$tmax * 1e12}] [spec::fmt $fo Hz] $err $ierr $d $de \
                [expr {$c eq "" ? "?" : [format %.2f $c]}] [dict get $pts nom $tmax]]
            lappend lines [join [list $kit $cn $tmax $fo [format %.4f $err] $io [format %.4f $ierr] $d $de $c [dict get $pts nom $tmax]] \t]
        }
    }
    # the coarsest step bound run that holds f_osc within tol_pct of the reference
    # at every condition, and its cost in timepoints against the bench's
    variable tol_pct
    set pick [steperr::coarsest $steps $ref $worst $tol_pct]
    rp::say ""
    foreach tmax $steps {
        if {$tmax == $ref} continue
        rp::say [format "step bound %5.3g ps: f_osc within %.3f %% of the %g ps run at every condition" [expr {$tmax * 1e12}] [dict get $worst $tmax] [expr {$ref * 1e12}]]
    }
    if {$pick ne ""} {
        set p0 [dict get $pts nom [lindex $steps 0]]
        set p1 [dict get $pts nom $pick]
        rp::say [format "coarsest step bound within %.1f %%: %g ps, %.2fx the timepoints of the %g ps run" $tol_pct [expr {$pick * 1e12}] \
            [expr {double($p1) / $p0}] [expr {[lindex $steps 0] * 1e12}]]
    }
    rp::say [format "all runs: %.0f CPU-s (model loads included)" $cpu_all]
    rp::write_file [file join $out step_error.tsv] [join $lines \n]\n
    return 0
}

proc steperr::dfof {fa fb} { expr {200.0 * ($fa - $fb) / ($fa + $fb)} }

# The worst |error of f_osc| (%) of each step bound over the conditions so far, a
# dict tmax -> %, with one more condition's error err at tmax.
proc steperr::worse {worst tmax err} {
    if {![dict exists $worst $tmax] || abs($err) > [dict get $worst $tmax]} { dict set worst $tmax [expr {abs($err)}] }
    return $worst
}

# The coarsest step bound, the reference ref left out, whose worst error (worst,
# as steperr::worse) is within tol %; "" for none.
proc steperr::coarsest {steps ref worst tol} {
    set pick ""
    foreach tmax $steps {
        if {$tmax == $ref} continue
        if {[dict get $worst $tmax] <= $tol && ($pick eq "" || $tmax > $pick)} { set pick $tmax }
    }
    return $pick
}

if {[file normalize [info script]] ne [file normalize $::argv0]} return
rp::main {
    set opts [rp::options $argv {KIT sky130A STEPS "" CHALLENGE "" PAIR 1 SEEDS "1 2"}]
    exit [steperr::run $opts]
}
