# make test: every tests/*.test file in its own tclsh; one closing line
# "N passed, N failed" over all of them. Each file's wall and CPU seconds
# (children included) are printed after it: CI's budget is CPU time on a
# machine of as few as 2 cores.
#
# Files run side by side (RP_TEST_JOBS, default: one per four cores, at least
# two): a lab's run has serial stretches (netlisting, Magic, KLayout, CACE's
# start-up) that leave cores idle, which a second file fills. Each file's
# output is printed whole when it ends; the slowest files start first.
set here [file dirname [file normalize [info script]]]
source [file join $here .. lib rp.tcl]
set files [lsort [glob -directory $here *.test]]
if {[llength $argv] > 0} { set files [lmap a $argv {file normalize $a}] }

# long files first (measured order of cost), the rest after in name order
set first {reference.test faults.test lab3.test lab2.test lab5.test lab6_pex.test lab7.test lab4.test lab6.test lab7_tiling.test lab8.test lab1.test}
set order {}
foreach f $first { foreach g $files { if {[file tail $g] eq $f} { lappend order $g } } }
foreach g $files { if {$g ni $order} { lappend order $g } }

set jobs [rp::side_by_side 4 RP_TEST_JOBS]
set timer [rp::timer_prefix]
puts "tests: [llength $order] files, $jobs side by side, [rp::cores] cores"
flush stdout

set passed 0; set failed 0; set broken {}
set cpu_all 0.0
set t_all [clock milliseconds]
set queue $order
set running 0
array set buf {}
array set t0 {}

proc start_next {} {
    global queue running timer buf t0
    if {[llength $queue] == 0} return
    set f [lindex $queue 0]
    set queue [lrange $queue 1 end]
    set ch [open |[list {*}$timer tclsh $f 2>@1] r]
    fconfigure $ch -blocking 0
    set buf($ch) ""
    set t0($ch) [list $f [clock milliseconds]]
    fileevent $ch readable [list collect $ch]
    incr running
}

proc collect {ch} {
    global buf
    append buf($ch) [read $ch]
    if {[eof $ch]} { finish $ch }
}

proc finish {ch} {
    global buf t0 running passed failed broken cpu_all done
    fconfigure $ch -blocking 1
    set rc [catch {close $ch}]
    lassign $t0($ch) f tstart
    set out $buf($ch)
    unset buf($ch) t0($ch)
    set wall [expr {([clock milliseconds] - $tstart) / 1000.0}]
    lassign [rp::split_time $out] out cpu
    if {$cpu ne ""} { set cpu_all [expr {$cpu_all + $cpu}] }
    puts "=== [file tail $f]"
    puts [string trimright $out]
    puts [format "--- %s: %.0f s wall%s" [file tail $f] $wall [expr {$cpu eq "" ? "" : [format ", %.0f s CPU" $cpu]}]]
    flush stdout
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $out -> t p s fl]} {
        # a test skipped (a tool or module its constraint asks for is missing) is a
        # test not run: it fails, never passes by default
        if {$s > 0} { puts "--- [file tail $f]: $s tests skipped, counted as failed" }
        incr passed $p; incr failed [expr {$fl + $s}]
        if {$fl > 0 || $s > 0 || $rc} { lappend broken [file tail $f] }
    } else {
        incr failed; lappend broken [file tail $f]
    }
    incr running -1
    start_next
    if {$running == 0} { set done 1 }
}

for {set i 0} {$i < $jobs} {incr i} { start_next }
if {$running > 0} { vwait done }

puts [format "all files: %.0f s wall, %.0f s CPU" [expr {([clock milliseconds] - $t_all) / 1000.0}] $cpu_all]
if {[llength $broken]} { puts "failing files: [lsort $broken]" }
# the unmet list closes every run (tests/unmet.test holds it true)
catch {exec tclsh [file join $::rp::root bin unmet.tcl] 2>@1} unmet
puts "\n[string trimright $unmet]\n"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
