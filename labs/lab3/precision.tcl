# Lab 3 timing precision: how well does the population bench resolve the pair's
# relative frequency difference Δf/f = (fA - fB)/mean? The same chips and
# challenges are run with the bench's settings and with a reference of a much
# finer step bound and more periods; the difference is the bench's numerical
# error, to be compared with the mismatch spread of Δf/f and with its
# environmental shifts.
#
#   tclsh labs/lab3/precision.tcl KIT=ihp-sg13g2 [CHIPS=4] [CHALLENGES=3] [CONDITION=nominal]
#
# Settings compared (steps per period of the step bound, periods measured):
# the reference {1200 3}, the bench's {350 2} (lib/population.tcl defaults), and
# cheaper ones. Also runs a pair without mismatch (the same netlist at the typical
# corner): its Δf/f is pure numerical error.
source [file join [file dirname [info script]] .. .. lib rp.tcl]
source [file join [file dirname [info script]] lab.tcl]

namespace eval lab3prec {
    variable settings {ref {1200 3} bench {350 2} p250n2 {250 2} p350n1 {350 1} p250n1 {250 1}}
}

proc lab3prec::run {opts} {
    variable settings
    set kit [kit::load [dict get $opts KIT]]
    set out [rp::build_dir $kit lab3 precision]
    set nchips [rp::number CHIPS [dict get $opts CHIPS] -integer 1 -min 1]
    set nch [rp::number CHALLENGES [dict get $opts CHALLENGES] -integer 1 -min 1]
    set cname [dict get $opts CONDITION]
    if {![dict exists $lab3::conditions $cname]} {
        rp::fail BAD_INPUT "CONDITION must be one of [join [dict keys $lab3::conditions] {, }], got '$cname'"
    }
    set cond [dict get $lab3::conditions $cname]
    set chips {}
    for {set k 0} {$k < $nchips} {incr k} { lappend chips $k }
    set base [lab3::pair_spec puf_pair $out "" full]
    dict set base chips $chips
    dict set base challenges [lrange [dict get $base challenges] 0 [expr {$nch - 1}]]
    dict set base conditions [list $cname $cond]
    set res [dict create]
    dict for {name s} $settings {
        lassign $s spp np
        set spec [dict merge $base [dict create name "$kit precision $name" dir [file join $out $name] \
            steps_per_period $spp nper $np]]
        set pop [population::run $spec]
        if {[llength [dict get $pop failures]]} { rp::fail SIM_ERROR "setting $name: [lindex [dict get $pop failures] 0 2]" }
        set d {}
        foreach r [dict get $pop rows] {
            lassign $r chip slot c fa fb
            lappend d [list $chip $slot] [expr {200.0 * ($fa - $fb) / ($fa + $fb)}]
        }
        dict set res $name [dict create d $d wall [dict get $pop wall_s]]
    }
    # the nominal pair: no mismatch, same netlist
    # ring B starts with its wavefront at stage 12, half a ring away from ring A's,
    # so the two identical rings meet the time steps at different phases
    set spec [dict merge $base [dict create name "$kit precision nomm" dir [file join $out nomm] chips {0} \
        init lab3prec::shifted_init]]
    set deck [population::deck $spec 0]
    regsub {(\.lib\s+\S+\s+)(\S+)} $deck "\\1[dict get [kit::get corners] tt]" deck
    set r [spice::run_all [list [dict create name nomm dir [file join $out nomm chip] deck $deck]] nomm]
    set rows [population::parse_chip $spec 0 [dict get $r nomm]]
    set nomm {}
    foreach row $rows { lassign $row slot c fa fb; lappend nomm [expr {200.0 * ($fa - $fb) / ($fa + $fb)}] }

    set ref [dict get $res ref d]
    set lines [list "setting\tsteps_per_period\tperiods\tmax_err_pct\trms_err_pct\twall_s"]
    rp::say "\nTiming precision on $kit at $cname, [llength $chips] chips x $nch challenges (error of Δf/f against the reference):"
    rp::say [format "%-8s %6s %7s %12s %12s %8s" setting steps periods "max err %" "rms err %" "wall s"]
    dict for {name s} $settings {
        lassign $s spp np
        set e {}
        foreach {k v} [dict get $res $name d] { lappend e [expr {$v - [dict get $ref $k]}] }
        set mx [lab3prec::largest_abs $e]
        set sq 0
        foreach x $e { set sq [expr {$sq + $x*$x}] }
        set rms [expr {sqrt($sq / [llength $e])}]
        rp::say [format "%-8s %6d %7d %12.5f %12.5f %8.0f" $name $spp $np $mx $rms [dict get $res $name wall]]
        lappend lines [join [list $name $spp $np [format %.6f $mx] [format %.6f $rms] [format %.0f [dict get $res $name wall]]] \t]
    }
    set mxn [lab3prec::largest_abs $nomm]
    rp::say [format "pair without mismatch: largest |Δf/f| %.5f %% (pure numerical error, bench settings)" $mxn]
    rp::say [format "mismatch: |Δf/f| of the reference runs from %.4f %% to %.4f %%" {*}[lab3prec::abs_range [lmap {k v} $ref { set v }]]]
    lappend lines "nomismatch\t350\t2\t[format %.6f $mxn]\t-\t-"
    rp::write_file [file join $out precision.tsv] [join $lines \n]\n
    return 0
}

# Single-wavefront states: ring A with its wavefront at the enable gate (the
# bench's), ring B with it at stage 12.
proc lab3prec::shifted_init {spec challenge} {
    set out [population::default_init [dict merge $spec {rings xa}] $challenge]
    set v 0
    lappend out xb.n\[0\] 0
    for {set k 0} {$k < 25} {incr k} {
        set v [expr {$v ^ [string index $challenge [expr {24 - $k}]] ^ ($k == 12)}]
        lappend out xb.n\[[expr {$k + 1}]\] $v
    }
    return $out
}

# The largest |x| of a list (0 for none).
proc lab3prec::largest_abs {xs} {
    set m 0
    foreach x $xs { set m [expr {max($m, abs($x))}] }
    return $m
}

# The least and the largest |x| of a list: {min max}.
proc lab3prec::abs_range {xs} {
    set a [lmap x $xs { expr {abs($x)} }]
    list [tcl::mathfunc::min {*}$a] [tcl::mathfunc::max {*}$a]
}

if {[file normalize [info script]] ne [file normalize $::argv0]} return
rp::main {
    set opts [rp::options $argv {KIT sky130A CHIPS 4 CHALLENGES 3 CONDITION nominal}]
    exit [lab3prec::run $opts]
}
