# make faults: plant every declared fault (labs/*/faults.tcl) on each kit and
# hand the defective design or input to the lab's own grader. A fault is caught
# only if the grader fails AND the named check is among its failures, beyond the
# reference's own (a failure the unmet list covers catches nothing). A planted
# fault of the lab-set specification that is not caught yet stands on the unmet
# list (spec/unmet.tcl): it is planted all the same, shown as MISSED (unmet list),
# and make faults fails the day it is caught until its row leaves the list. SET=ci
# plants each fault on its CI kits only (the specification's on both; lib/fault.tcl).
#
# Fault runs go side by side (RP_FAULT_JOBS, default one per three cores, at
# least two): each is a lab run of its own folder; a lab's serial stretches
# (netlisting, Magic, KLayout, CACE start-up) leave cores that another fills.
# Each run's output is printed whole when it ends, and the table gives each
# run's wall and CPU seconds (CI's budget).
source [file join [file dirname [info script]] .. lib rp.tcl]

namespace eval faults {
    variable queue {}
    variable running 0
    variable rows {}
    variable missed 0
    variable buf
    variable job
    variable cpu_all 0.0
}

# The verdict of one finished run: {word ok}.
proc faults::judge {f kit rc tsv} {
    set declared [unmet::load_declared]
    set caught [expr {$rc != 0 && [fault::caught $tsv [dict get $f expect] $declared [unmet::results]]}]
    if {[fault::listed $declared [dict get $f name] $kit]} {
        if {$caught} { return {{CAUGHT, but on the unmet list: take it off} 0} }
        return {{MISSED (unmet list)} 1}
    }
    list [expr {$caught ? "CAUGHT" : "MISSED"}] $caught
}

proc faults::start_next {} {
    variable queue
    variable running
    variable buf
    variable job
    if {[llength $queue] == 0} return
    lassign [lindex $queue 0] f kit args tsv
    set queue [lrange $queue 1 end]
    set lab [dict get $f lab]
    set ch [open |[list {*}[rp::timer_prefix] tclsh [file join $::rp::root labs $lab lab.tcl] {*}$args 2>@1] r]
    fconfigure $ch -blocking 0
    set buf($ch) "\n##### fault [dict get $f name] on $kit: [dict get $f what]\n"
    set job($ch) [list $f $kit $tsv [clock milliseconds]]
    fileevent $ch readable [list faults::collect $ch]
    incr running
}

proc faults::collect {ch} {
    variable buf
    append buf($ch) [read $ch]
    if {[eof $ch]} { faults::finish $ch }
}

proc faults::finish {ch} {
    variable buf
    variable job
    variable running
    variable rows
    variable missed
    fconfigure $ch -blocking 1
    set rc [catch {close $ch}]
    variable cpu_all
    lassign $job($ch) f kit tsv t0
    lassign [rp::split_time $buf($ch)] text cpu
    set wall [expr {([clock milliseconds] - $t0) / 1000.0}]
    if {$cpu ne ""} { set cpu_all [expr {$cpu_all + $cpu}] }
    set cost [format "%.0f s wall%s" $wall [expr {$cpu eq "" ? "" : [format ", %.0f s CPU" $cpu]}]]
    rp::say [string trimright $text]
    unset buf($ch) job($ch)
    # a judge that cannot read the verdicts is a failed fault run, never a stalled runner
    if {[catch {faults::judge $f $kit $rc $tsv} judged]} { set judged [list "NOT JUDGED: $judged" 0] }
    lassign $judged word ok
    if {!$ok} { incr missed }
    lappend rows [list [dict get $f name] $kit [dict get $f expect] $word $cost]
    rp::say "##### fault [dict get $f name] on $kit: $word ($cost)"
    incr running -1
    faults::start_next
    if {$running == 0} { set ::faults::done 1 }
}

rp::main {
    set opts [rp::options $argv {KIT "" ONLY "" SET all}]
    spec::load
    set kits [expr {[dict get $opts KIT] eq "" ? [kit::known] : [list [dict get $opts KIT]]}]
    # SET=ci: each fault on its CI kits (lib/fault.tcl, 'ci'); all: on every kit it has
    if {[dict get $opts SET] ni {all ci}} { rp::fail BAD_INPUT "SET must be all or ci" }
    set field [expr {[dict get $opts SET] eq "ci" ? "ci" : "kits"}]
    foreach f [fault::load_all] {
        set name [dict get $f name]
        if {[dict get $opts ONLY] ne "" && ![string match [dict get $opts ONLY] $name]} continue
        foreach kit $kits {
            if {$kit ni [dict get $f $field]} continue
            kit::load $kit
            set lab [dict get $f lab]
            set run fault_$name
            set args [list KIT=$kit FORM=short RUN=$run {*}[dict get $f args]]
            if {[dict get $f design] ne ""} {
                set sch [fault::make_design [dict get $f design] [rp::build_dir $kit faults $name]]
                lappend args DESIGN=$sch
            }
            set tsv [file join $::rp::root build $kit $lab $run verdicts.tsv]
            file delete -force $tsv
            lappend faults::queue [list $f $kit $args $tsv]
        }
    }
    if {[llength $faults::queue] == 0} { rp::fail BAD_INPUT "no fault matched" }
    set jobs [rp::side_by_side 3 RP_FAULT_JOBS]
    set t_all [clock milliseconds]
    rp::say "make faults: [llength $faults::queue] runs, $jobs side by side"
    for {set i 0} {$i < $jobs} {incr i} { faults::start_next }
    vwait ::faults::done

    set rows [lsort -index 0 [lsort -index 1 -decreasing $faults::rows]]
    rp::say "\n== Planted faults =="
    foreach r $rows { rp::say [format "%-28s %-11s %-34s %-18s %s" {*}$r] }
    rp::say [format "all fault runs: %.0f s wall, %.0f s CPU" [expr {([clock milliseconds] - $t_all) / 1000.0}] $faults::cpu_all]
    if {[llength [lsearch -all -index 3 $rows "MISSED (unmet list)"]]} {
        rp::say "MISSED (unmet list): a fault of the lab-set specification that its grader does not catch yet; it stands on the unmet list (make unmet)."
    }
    rp::say [format "%d passed, %d failed" [expr {[llength $rows] - $faults::missed}] $faults::missed]
    exit [expr {$faults::missed > 0}]
}
