# make reference: the labs' reference flow on one kit. Every lab in turn (Lab 6
# twice: its layout part, then its post-layout re-run, VIEW=pex), each on its
# reference design in the form asked (short by default), then one verdict table
# over all of them.
#
# A lab whose every failing figure is on the unmet list (make unmet) and whose
# verdicts are the committed ones is shown as such and does not fail the flow. The
# flow fails (exit 1) for a failure the list does not hold, a short-form result
# that differs from the committed one, a lab stopped by a named failure before its
# verdicts, or a lab whose verdicts cannot be read; each is printed under the
# table with its cause. A lab that stops never stops the flow: the labs after it
# run all the same, in the labs' order (Lab 7's report reads Lab 3's reference run).
source [file join [file dirname [info script]] .. lib rp.tcl]

namespace eval reference {}

# The runs of the flow, in the labs' order: {label script arguments verdicts.tsv}.
# Lab 6's post-layout re-run (Lab 6b) follows Lab 6; it writes to its own folder.
proc reference::runs {kit form} {
    set runs {}
    foreach dir [lsort -dictionary [glob -directory [file join $::rp::root labs] lab*]] {
        set lab [file tail $dir]
        set script [file join $dir lab.tcl]
        if {![file exists $script]} continue
        lappend runs [list $lab $script [list KIT=$kit FORM=$form] \
            [file join $::rp::root build $kit $lab reference verdicts.tsv]]
        if {$lab eq "lab6"} {
            lappend runs [list lab6b $script [list KIT=$kit FORM=$form VIEW=pex] \
                [file join $::rp::root build $kit $lab pex verdicts.tsv]]
        }
    }
    return $runs
}

# Run one lab with its output printed as it comes. Returns {exit-code stop cpu_s}:
# stop is the named failure that ended the lab before its verdict table ("" if
# none), cpu_s the CPU seconds of the lab and its tools ("" without /usr/bin/time).
proc reference::run_lab {script args} {
    set ch [open |[list {*}[rp::timer_prefix] tclsh $script {*}$args 2>@1] r]
    set named ""
    set killed ""
    set cpu ""
    while {[gets $ch line] >= 0} {
        # the timer's own lines (rp::timer_prefix): the lab's CPU seconds, children included
        if {[regexp {^@time \S+ (\S+) (\S+)$} $line -> u s]} { set cpu [expr {$u + $s}]; continue }
        if {[regexp {^Command exited with non-zero status} $line]} continue
        if {[regexp {^Command terminated by signal (\d+)} $line -> sig]} { set killed "signal $sig"; continue }
        rp::say $line
        # rp::main's last word on a named failure outside the verdict table
        if {[regexp {^FAIL ([A-Z_]+: .*)$} $line -> m]} { set named $m }
    }
    set rc 0
    if {[catch {close $ch} msg opts]} {
        set code [dict get $opts -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS { set rc [lindex $code 2] }
            CHILDKILLED { set rc -1; set killed [lindex $code 2] }
            default     { return [list -1 "INTERNAL: the lab could not be run: $msg" $cpu] }
        }
    }
    # a lab exits 0 (every verdict passes), 1 (a verdict fails) or 2 (a named
    # failure stopped it before its verdicts: rp::main)
    set stop ""
    if {$killed ne ""} {
        set stop "INTERNAL: the lab was killed by $killed"
    } elseif {$rc == 2} {
        set stop [expr {$named ne "" ? $named : "INTERNAL: the lab exited 2 without naming a failure"}]
    } elseif {$rc ni {0 1}} {
        set stop "INTERNAL: the lab exited $rc"
    }
    list $rc $stop $cpu
}

# One run held against the unmet list and the committed results: {verdicts failed
# word problems}. Reading a lab's verdicts is the flow's own work: an error in it
# is INTERNAL, named, and never stops the runs after it.
proc reference::judge {tsv rc stop short} {
    set n 0; set f 0
    if {$stop ne ""} {
        return [list 0 0 "STOPPED, [lindex [split $stop :] 0]" [list "stopped before its verdicts: $stop"]]
    }
    if {![file exists $tsv]} {
        return [list 0 0 "STOPPED, INTERNAL" [list "INTERNAL: the lab exited $rc and wrote no verdicts ([unmet::rel $tsv])"]]
    }
    # no user input is read here: whatever the reader raises is the flow's own fault
    if {[catch {
        set r [unmet::read_tsv $tsv]
        set n [llength [dict get $r verdicts]]
        set f [llength [unmet::failures [list $r]]]
        set problems [unmet::check_run $tsv $short]
    } msg]} {
        return [list $n $f "NOT CHECKED" [list "INTERNAL: its verdicts could not be checked: $msg"]]
    }
    set e [unmet::exit_problem $rc $f]
    if {$e ne ""} { lappend problems "INTERNAL: $e" }
    if {[llength $problems]} {
        set word [expr {$f == 0 ? "PASS, NOT AS COMMITTED" : "FAIL"}]
    } else {
        set word [expr {$f == 0 ? "PASS" : "FAIL, all on the unmet list"}]
    }
    list $n $f $word $problems
}

# Every run in turn, then the table over all of them and the problems under it.
# A run that stops or fails never stops the runs after it. Returns how many runs
# failed outside the unmet list.
proc reference::flow {kit form runs} {
    set rows {}
    set failed 0
    set i 0
    set t_all [clock seconds]
    set cpu_all 0.0
    foreach run $runs {
        lassign $run label script args tsv
        incr i
        rp::say "\n##### $label on $kit ($form form): run $i of [llength $runs]"
        set t0 [clock seconds]
        # a verdict table left by an earlier run is never read as this run's
        file delete -force $tsv
        lassign [reference::run_lab $script {*}$args] rc stop cpu
        if {$cpu ne ""} { set cpu_all [expr {$cpu_all + $cpu}] }
        lassign [reference::judge $tsv $rc $stop [expr {$form eq "short"}]] n f word problems
        lappend rows [list $label $n $f [expr {[clock seconds] - $t0}] [expr {$cpu eq "" ? "-" : round($cpu)}] $word $problems]
        if {[llength $problems]} { incr failed }
    }
    rp::say "\n== Reference flow, $kit, $form form =="
    rp::say [format "%-6s %8s %8s %7s %7s  %s" lab verdicts failed wall_s cpu_s verdict]
    foreach r $rows { rp::say [format "%-6s %8d %8d %7d %7s  %s" {*}[lrange $r 0 5]] }
    foreach r $rows {
        foreach p [lindex $r 6] { rp::say "  [lindex $r 0]: $p" }
    }
    rp::say [format "%d runs, %d s wall, %.0f s CPU; %d failed outside the unmet list. The unmet list: make unmet." \
        [llength $rows] [expr {[clock seconds] - $t_all}] $cpu_all $failed]
    return $failed
}

# run as a program (sourced by the tests, it only defines its procs)
if {[file normalize [info script]] ne [file normalize $::argv0]} return
rp::main {
    set opts [rp::options $argv {KIT sky130A FORM short}]
    set kit [kit::load [dict get $opts KIT]]
    set form [dict get $opts FORM]
    spec::load
    exit [expr {[reference::flow $kit $form [reference::runs $kit $form]] > 0}]
}
