# ring-proctor shared Tcl library: kit layer, simulation runner, measurement
# reader, specification table and verdicts. Every lab sources this file only.
package require Tcl 8.6

# The library is loaded once per interpreter. A lab that runs another lab's code
# sources that lab's file, which sources this one again (Lab 8 runs Lab 3's
# population engine): loading it anew would reset the run's state (its options,
# which verdicts.tsv records, its verdicts, its kit and table).
if {[info exists ::rp::root]} return

namespace eval rp {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    # Named failures: a failure is never read as a number.
    variable failure_names {
        BAD_INPUT       "the input is malformed or not allowed"
        KIT_MISSING     "the process kit is not installed"
        TOOL_MISSING    "a required tool is not on PATH"
        NETLIST_ERROR   "the schematic did not netlist cleanly"
        SIM_ERROR       "the simulator stopped with an error"
        NON_CONVERGENCE "the simulation did not converge"
        NO_OSCILLATION  "the ring does not oscillate"
        MEAS_FAILED     "a measurement found no value"
        INTERNAL        "the flow itself failed: a fault of ring-proctor, not of the input or the design"
        LIMIT           "a figure is outside its limit"
    }
}

# Raise a named failure. Callers catch with: try {...} trap {RP NAME} {msg} {...}
proc rp::fail {name msg} {
    variable failure_names
    if {![dict exists $failure_names $name]} { set name SIM_ERROR }
    return -code error -errorcode [list RP $name] "$name: $msg"
}

proc rp::failure_name {errorcode} {
    if {[lindex $errorcode 0] eq "RP"} { return [lindex $errorcode 1] }
    return SIM_ERROR
}

proc rp::build_dir {args} {
    set d [file join $::rp::root build {*}$args]
    file mkdir $d
    return $d
}

proc rp::need_tool {name} {
    if {[auto_execok $name] eq ""} { rp::fail TOOL_MISSING "'$name' is not on PATH (run setup/install.sh)" }
}

proc rp::say {msg} { puts stdout $msg; flush stdout }

proc rp::write_file {path text} {
    file mkdir [file dirname $path]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    return $path
}

proc rp::read_file {path} {
    set f [open $path r]
    set t [read $f]
    close $f
    return $t
}

# Run body while holding a lock file (created exclusively, holding the owner's
# process id): two processes that share a cached result in build/ (two test files
# side by side), or two xschem runs, take turns rather than write at once. A lock
# whose owner has exited (a killed run) is taken as left behind; a lock held by a
# live owner is never taken, however long it is held, so a slow machine only
# waits longer. stale_s applies only to a lock with no owner written in it (its
# writer stopped between creating and writing it). The wait is said once a minute.
proc rp::with_lock {path body {stale_s 3600}} {
    file mkdir [file dirname $path]
    set waited_ms 0
    while {[catch {open $path {WRONLY CREAT EXCL}} ch]} {
        if {[rp::lock_left $path $stale_s]} { file delete -force $path; continue }
        if {$waited_ms > 0 && $waited_ms % 60000 == 0} { rp::say "  waiting for $path" }
        after 50
        incr waited_ms 50
    }
    puts -nonewline $ch [pid]
    close $ch
    try {
        uplevel 1 $body
    } finally {
        file delete -force $path
    }
}

# A lock left behind: its owner process is gone (or its process id now belongs to
# another program), or it names no owner and is older than stale_s.
proc rp::lock_left {path stale_s} {
    if {[catch {file mtime $path} t]} { return 0 }
    if {[catch {string trim [rp::read_file $path]} owner]} { return 0 }
    if {![string is integer -strict $owner]} {
        # an empty file is a lock being written this instant; one left empty for
        # stale_s had a writer that stopped before writing its id
        return [expr {[clock seconds] - $t > $stale_s}]
    }
    if {![file exists /proc/$owner]} { return 1 }
    # the owner's id taken by a program other than a Tcl interpreter: left behind
    if {[catch {string trim [rp::read_file /proc/$owner/comm]} c]} { return 0 }
    set me [expr {[catch {string trim [rp::read_file /proc/[pid]/comm]} m] ? "tclsh" : $m}]
    expr {$c ne $me && ![string match tclsh* $c]}
}

proc rp::cores {} {
    if {[info exists ::env(RP_JOBS)] && [string is integer -strict $::env(RP_JOBS)]} { return $::env(RP_JOBS) }
    if {![catch {exec nproc} n] && [string is integer -strict $n]} { return $n }
    return 2
}

# Child processes timed whole (the runners of tests and faults): the command
# prefix, and the split of a finished child's output into {output cpu_s}, cpu_s
# "" where /usr/bin/time is not installed. CI's budget is CPU time on as few as
# 2 cores, so every runner prints what each child cost.
proc rp::timer_prefix {} {
    expr {[file executable /usr/bin/time] ? {/usr/bin/time -f "@time %e %U %S"} : {}}
}
proc rp::split_time {out} {
    if {![regexp {@time \S+ (\S+) (\S+)\s*$} $out -> u s]} { return [list $out ""] }
    regsub {@time [^\n]*\s*$} $out "" out
    regsub {Command exited with non-zero status \d+\s*$} $out "" out
    list $out [expr {$u + $s}]
}

# Children run side by side by a runner: one per `per` cores, at least two (a
# lab's serial stretches, netlisting, Magic, KLayout, CACE's start-up, leave a
# core idle that a second child fills, also on 2 cores); env_name overrides.
proc rp::side_by_side {per env_name} {
    if {[info exists ::env($env_name)] && [string is integer -strict $::env($env_name)] && $::env($env_name) > 0} {
        return $::env($env_name)
    }
    expr {max(2, [rp::cores] / $per)}
}

# Options of the front door: KIT=.. FORM=.. DESIGN=.. VIEW=.. arrive as argv words.
proc rp::options {argv defaults} {
    set opts $defaults
    foreach a $argv {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(.*)$} $a -> k v]} { rp::fail BAD_INPUT "argument '$a' is not KEY=VALUE" }
        if {$v eq ""} continue
        if {![dict exists $defaults $k]} { rp::fail BAD_INPUT "unknown option $k (known: [dict keys $defaults])" }
        dict set opts $k $v
    }
    if {[dict exists $opts FORM] && [dict get $opts FORM] ni {short full}} {
        rp::fail BAD_INPUT "FORM must be short or full"
    }
    set ::verdict::opts $opts
    return $opts
}

# A number a user gives (an option, a predictions or a frequencies file), checked
# where it is read, before any simulation: a finite real number (an integer with
# -integer 1), within the bounds given (-above x: > x; -min x: >= x; -max x: <= x).
# Tcl's `string is double` takes NaN and Inf (and 1e400, read as Inf): they pass a
# comparison and fail only later, as an arithmetic error deep in a run. Returns v.
proc rp::number {what v args} {
    set b [dict merge {-above "" -min "" -max "" -integer 0} $args]
    if {[dict size $b] != 4} { error "rp::number: unknown bound in '$args'" }
    set int [dict get $b -integer]
    set want [expr {$int ? "an integer" : "a finite number"}]
    set ok [expr {$int ? [string is entier -strict $v] : [string is double -strict $v]}]
    if {$ok && !$int} {
        # NaN makes abs() an error; Inf and overflow exceed the largest double
        set ok [expr {![catch {expr {abs(double($v))}} a] && $a <= 1.7976931348623157e308}]
    }
    set bounds {}
    foreach {k op text} {-above > above -min >= "of at least" -max <= "at most"} {
        set x [dict get $b $k]
        if {$x eq ""} continue
        lappend bounds "$text $x"
        if {$ok} { set ok [expr "\$v $op \$x"] }
    }
    if {[llength $bounds]} { append want " [join $bounds { and }]" }
    if {!$ok} { rp::fail BAD_INPUT "$what must be $want, got '$v'" }
    return $v
}

# Run a lab main body; a named failure outside the verdict table exits 2 with its
# name. An error that no part of the flow named (a Tcl error of the flow's own
# code) is INTERNAL, with its stack: never blamed on the input, the design or a tool.
proc rp::main {body} {
    try {
        uplevel #0 $body
    } on error {msg opts} {
        set code [dict get $opts -errorcode]
        if {[lindex $code 0] eq "RP"} {
            puts stderr "FAIL $msg"
        } else {
            puts stderr "FAIL INTERNAL: $msg\n[dict get $opts -errorinfo]"
        }
        exit 2
    }
}

# Every other lib/*.tcl is a part of the library (procs only, any order).
foreach part [lsort [glob -directory [file join $::rp::root lib] *.tcl]] {
    if {[file tail $part] ne "rp.tcl"} { source $part }
}

# Start a lab run: load the kit and the table, clear the verdicts. Returns the
# options with kit, form, run and out (the run's build folder) filled in.
proc rp::lab_start {lab opts} {
    set kit [kit::load [dict get $opts KIT]]
    spec::load
    verdict::reset
    set run [expr {[dict exists $opts RUN] && [dict get $opts RUN] ne "" ? [dict get $opts RUN] : "reference"}]
    dict merge $opts [dict create kit $kit form [dict get $opts FORM] run $run out [rp::build_dir $kit $lab $run]]
}

# Finish a lab run: print the verdicts, write verdicts.tsv and report.md (the
# lab's own Markdown head followed by the verdict table). Returns the exit code.
proc rp::lab_finish {lab ctx report_head} {
    set kit [dict get $ctx kit]
    verdict::print "[string totitle $lab] verdicts, $kit"
    verdict::write_tsv [file join [dict get $ctx out] verdicts.tsv]
    rp::write_file [file join [dict get $ctx out] report.md] "$report_head\n[verdict::markdown]"
    verdict::exit_code
}
