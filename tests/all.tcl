# make test: every tests/*.test file in its own tclsh; one closing line
# "N passed, N failed" over all of them. Each file's wall and CPU seconds
# (children included) are printed after it: the budget of CI is CPU time on a
# machine of 2 cores.
set here [file dirname [file normalize [info script]]]
set files [lsort [glob -directory $here *.test]]
if {[llength $argv] > 0} { set files [lmap a $argv {file normalize $a}] }
set passed 0; set failed 0; set broken {}
set timer [expr {[file executable /usr/bin/time] ? {/usr/bin/time -f "@time %e %U %S"} : {}}]
set t_all [clock milliseconds]
set cpu_all 0.0
foreach f $files {
    puts "=== [file tail $f]"
    flush stdout
    set t0 [clock milliseconds]
    set rc [catch {exec {*}$timer tclsh $f 2>@1} out]
    set wall [expr {([clock milliseconds] - $t0) / 1000.0}]
    set cpu ""
    if {[regexp {@time \S+ (\S+) (\S+)\s*$} $out -> u s]} {
        set cpu [expr {$u + $s}]
        set cpu_all [expr {$cpu_all + $cpu}]
        regsub {@time [^\n]*\s*$} $out "" out
        # /usr/bin/time reports a non-zero exit on its own line
        regsub {Command exited with non-zero status \d+\s*$} $out "" out
    }
    puts $out
    puts [format "--- %s: %.0f s wall%s" [file tail $f] $wall [expr {$cpu eq "" ? "" : [format ", %.0f s CPU" $cpu]}]]
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $out -> t p s fl]} {
        incr passed $p; incr failed $fl
        if {$fl > 0 || $rc} { lappend broken [file tail $f] }
    } else {
        incr failed; lappend broken [file tail $f]
    }
}
puts [format "all files: %.0f s wall, %.0f s CPU" [expr {([clock milliseconds] - $t_all) / 1000.0}] $cpu_all]
if {[llength $broken]} { puts "failing files: $broken" }
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
