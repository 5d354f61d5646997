# make test: every tests/*.test file in its own tclsh; one closing line
# "N passed, N failed" over all of them.
set here [file dirname [file normalize [info script]]]
set files [lsort [glob -directory $here *.test]]
if {[llength $argv] > 0} { set files [lmap a $argv {file normalize $a}] }
set passed 0; set failed 0; set broken {}
foreach f $files {
    puts "=== [file tail $f]"
    flush stdout
    set rc [catch {exec tclsh $f 2>@1} out]
    puts $out
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $out -> t p s fl]} {
        incr passed $p; incr failed $fl
        if {$fl > 0 || $rc} { lappend broken [file tail $f] }
    } else {
        incr failed; lappend broken [file tail $f]
    }
}
if {[llength $broken]} { puts "failing files: $broken" }
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
