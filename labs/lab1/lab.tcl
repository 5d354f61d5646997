# Lab 1: hand analysis as code. Predict f_osc, enabled current and idle leakage
# of the three reference rings from single-device figures, simulate the rings,
# print prediction vs simulation, and grade: the predictions (the hand model's,
# or a student's PREDICTIONS file) within the stated tolerance, and the rings'
# figures against the specification table.
#
#   tclsh labs/lab1/lab.tcl KIT=sky130A [FORM=short|full] [DESIGN=x.sch]
#                           [PREDICTIONS=file] [RUN=name] [CONDS=typical]
source [file join [file dirname [info script]] .. .. lib rp.tcl]
source [file join [file dirname [info script]] hand.tcl]

namespace eval lab1 {
    variable rings {ring4t ring_conv ring_gated}
    # Tolerance of a prediction against simulation, stated in the handout:
    # delay and current from a current-source model are good to ~25-30 %,
    # leakage (exponential in Vt) to a factor of two.
    variable tolerance {f_osc_hz {rel 0.25} i_enabled_a {rel 0.30} i_idle_a {factor 2.0}}
    # Which rings each specification row holds (the others are reported): the PUF
    # ring is the 4T ring; the gated ring is held to the idle row it was built for.
    # The idle row is a 27 °C, typical-process, nominal-VDD figure (spec/spec.tcl).
    variable held {f_osc_hz {ring4t} i_enabled_a {ring4t} i_idle_a {ring4t ring_gated}}
    # the gated ring runs from VDD - Vtn and is not held to the f_osc row: measure down to 30 MHz
    variable f_floor_hz {ring4t "" ring_conv "" ring_gated 30e6}
}

proc lab1::graded_condition {cond} {
    foreach c [ringbench::conditions short] { if {$c eq $cond} { return 1 } }
    return 0
}

proc lab1::within {figure pred sim} {
    variable tolerance
    lassign [dict get $tolerance $figure] kind tol
    if {$kind eq "rel"} { return [expr {abs($pred - $sim) <= $tol * abs($sim)}] }
    expr {$pred > 0 && $sim > 0 && max($pred/$sim, $sim/$pred) <= $tol}
}
proc lab1::tol_text {figure} {
    variable tolerance
    lassign [dict get $tolerance $figure] kind tol
    expr {$kind eq "rel" ? "±[expr {round($tol*100)}] %" : "within ×$tol"}
}

# A student's predictions: a Tcl dict  ring -> {f_osc_hz .. i_enabled_a .. i_idle_a ..}
# for the typical condition (tt, 27 C, nominal VDD). The grader grades every ring's
# three figures there, so the file must give each, once, as a finite positive
# number: a figure it left out would otherwise be graded with nobody's number. All
# that is missing or bad is named in one refusal (BAD_INPUT), before any simulation.
proc lab1::read_predictions {file} {
    variable rings
    variable tolerance
    set figures [dict keys $tolerance]
    if {![file isfile $file]} { rp::fail BAD_INPUT "PREDICTIONS file $file not found" }
    if {[catch {string trim [rp::read_file $file]} d]} { rp::fail BAD_INPUT "PREDICTIONS file $file cannot be read: $d" }
    if {[catch {dict size $d} n] || $n == 0} { rp::fail BAD_INPUT "PREDICTIONS $file is not a Tcl dict ring -> figures" }
    set bad {}
    if {[llength $d] != 2 * $n} { lappend bad "a ring is given twice" }
    dict for {ring figs} $d {
        if {$ring ni $rings} { lappend bad "unknown ring '$ring' (rings: [join $rings {, }])"; continue }
        if {[catch {dict size $figs} m]} { lappend bad "$ring: '$figs' is not a dict figure -> value"; dict unset d $ring; continue }
        if {[llength $figs] != 2 * $m} { lappend bad "$ring: a figure is given twice" }
        dict for {k v} $figs {
            if {$k ni $figures} { lappend bad "$ring: unknown figure '$k' (figures: [join $figures {, }])"; continue }
            if {[catch {rp::number "$ring $k" $v -above 0} msg]} { lappend bad [regsub {^BAD_INPUT: } $msg ""] }
        }
    }
    foreach ring $rings {
        set missing [lmap k $figures { expr {[dict exists $d $ring] && [dict exists [dict get $d $ring] $k] ? [continue] : $k} }]
        if {[llength $missing]} { lappend bad "$ring: no [join $missing {, }]" }
    }
    if {[llength $bad]} {
        rp::fail BAD_INPUT "PREDICTIONS $file: [join $bad {; }] (the file gives each of [join $rings {, }]\
            its [join $figures {, }] at the typical condition)"
    }
    return $d
}

proc lab1::run {opts} {
    variable rings
    variable held
    set ctx [rp::lab_start lab1 $opts]
    set kit [dict get $ctx kit]
    set form [dict get $ctx form]
    set out [dict get $ctx out]
    # a hand-in must replace a ring or a cell of one (before any simulation)
    netlist::check_design [dict get $opts DESIGN] $rings
    set challenge [ringbench::reference_challenge]
    set student {}
    if {[dict get $opts PREDICTIONS] ne ""} { set student [lab1::read_predictions [dict get $opts PREDICTIONS]] }

    rp::say "Lab 1 on $kit ($form form): netlisting the rings"
    set duts [dict create]
    set sizes [dict create]
    foreach ring $rings {
        dict set duts $ring [netlist::dut $ring [dict get $opts DESIGN] [file join $out net]]
        set sizes [dict merge $sizes [hand::sizes [netlist::devices [lindex [dict get $duts $ring] 0]]]]
    }
    set conds [ringbench::conditions $form]
    # CONDS=typical: the typical condition only (a student's predictions are for it)
    if {[dict get $opts CONDS] eq "typical"} { set conds [lrange [ringbench::conditions short] 0 0] }
    set jobs {}
    foreach cond $conds {
        set cn [ringbench::cond_name $cond]
        set tag [string map {/ _} $cn]
        lappend jobs [dict create name char/$cn dir [file join $out char $tag] deck [hand::char_deck $sizes $cond]]
        foreach ring $rings {
            lappend jobs [dict create name $ring/$cn dir [file join $out $ring $tag] \
                deck [ringbench::deck [dict get $duts $ring] $cond $challenge [dict get $lab1::f_floor_hz $ring]]]
        }
    }
    set res [spice::run_all $jobs "lab1 $kit"]

    set table {}
    foreach cond $conds {
        set cn [ringbench::cond_name $cond]
        set typical [expr {[dict get $cond corner] eq "tt" && [dict get $cond temp_c] == 27 && [dict get $cond vdd_scale] == 1.0}]
        set pred {}
        try {
            set figs [hand::figures [dict get $res char/$cn] $sizes $cond]
        } trap {RP} {msg o} {
            verdict::failure lab1 $kit - "device characterisation" $cn [dict get $o -errorcode] $msg
            continue
        }
        foreach ring $rings {
            set p [hand::predict $ring $figs $sizes $cond $challenge]
            set who hand
            # a student's file gives every figure of every ring (read_predictions): the
            # numbers graded as the student's are the student's own, each of them
            if {$typical && [llength $student] > 0} {
                foreach fig [dict keys $lab1::tolerance] { dict set p $fig [dict get $student $ring $fig] }
                set who student
            }
            try {
                set sim [ringbench::figures [dict get $res $ring/$cn] $cond [dict get $lab1::f_floor_hz $ring]]
            } trap {RP} {msg o} {
                # a held ring that does not run fails; a comparison ring's failure is reported by name
                set name [rp::failure_name [dict get $o -errorcode]]
                lappend table [list $ring $cn f_osc_hz [dict get $p f_osc_hz] $name "" $who]
                if {$ring in [dict get $held f_osc_hz]} {
                    verdict::failure lab1 $kit f_osc_hz "$ring f_osc" $cn [dict get $o -errorcode] $msg \
                        "challenge [ringbench::reference_challenge]"
                }
                continue
            }
            foreach fig {f_osc_hz i_enabled_a i_idle_a} {
                set pv [dict get $p $fig]
                set sv [dict get $sim $fig]
                set err [expr {100.0 * ($pv - $sv) / $sv}]
                lappend table [list $ring $cn $fig $pv $sv $err $who]
                # predictions are graded where the lab asks for them: the typical and
                # the two extreme conditions (a student's at the typical one); the full
                # form prints the rest for study
                if {$who eq "hand" && [llength $student] > 0} continue
                if {![lab1::graded_condition $cond]} continue
                verdict::check lab1 $kit "$ring $fig prediction" $cn \
                    [format "%+.0f %%" $err] [lab1::tol_text $fig] [lab1::within $fig $pv $sv] $who
            }
            foreach fig {f_osc_hz i_enabled_a i_idle_a} {
                if {$ring ni [dict get $held $fig]} continue
                if {$fig eq "i_idle_a" && !$typical} continue
                verdict::figure lab1 $kit $fig "$ring $fig" $cn [dict get $sim $fig]
            }
        }
    }
    lab1::print_table $kit $table
    set tsv {}
    foreach row $table { lappend tsv [join $row \t] }
    rp::write_file [file join $out table.tsv] [join $tsv \n]\n
    return [rp::lab_finish lab1 $ctx [lab1::report_head $kit $form $table]]
}

proc lab1::print_table {kit table} {
    rp::say "\nPrediction vs simulation ($kit)"
    rp::say [format "%-11s %-18s %-12s %12s %12s %8s" ring condition figure predicted simulated error]
    foreach row $table {
        lassign $row ring cn fig pv sv err who
        set u [dict get {f_osc_hz Hz i_enabled_a A i_idle_a A} $fig]
        if {$err eq ""} {
            rp::say [format "%-11s %-18s %-12s %12s %12s %8s" $ring $cn $fig [spec::fmt $pv $u] $sv "-"]
        } else {
            rp::say [format "%-11s %-18s %-12s %12s %12s %+7.1f%%" $ring $cn $fig [spec::fmt $pv $u] [spec::fmt $sv $u] $err]
        }
    }
}

proc lab1::report_head {kit form table} {
    set md "# Lab 1 results, $kit ($form form)\n\nGenerated by `make lab1 KIT=$kit FORM=$form`. "
    append md "Predictions from the hand model (labs/lab1/hand.tcl) with single-device figures; "
    append md "simulation of the rings at the reference challenge [ringbench::reference_challenge].\n\n"
    append md "| ring | condition | figure | predicted | simulated | error |\n|---|---|---|---|---|---|\n"
    foreach row $table {
        lassign $row ring cn fig pv sv err
        set u [dict get {f_osc_hz Hz i_enabled_a A i_idle_a A} $fig]
        if {$err eq ""} {
            append md [format "| %s | %s | %s | %s | **%s** | - |\n" $ring $cn $fig [spec::fmt $pv $u] $sv]
        } else {
            append md [format "| %s | %s | %s | %s | %s | %+.1f %% |\n" $ring $cn $fig [spec::fmt $pv $u] [spec::fmt $sv $u] $err]
        }
    }
    return $md
}

if {[file normalize [info script]] ne [file normalize $::argv0]} return
rp::main {
    set opts [rp::options $argv {KIT sky130A FORM short DESIGN "" PREDICTIONS "" RUN reference CONDS ""}]
    exit [lab1::run $opts]
}
