# Every planted fault, on both kits, is caught by its named check (make faults).
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. lib rp.tcl]

test faults-all-caught {bin/faults.tcl plants every declared fault and each is caught} -body {
    set rc [catch {exec tclsh [file join $::rp::root bin faults.tcl] 2>@1} out]
    puts $out
    set n [llength [fault::load_all]]
    # the closing line of the fault table (each lab run prints its own count before it)
    set last [lindex [regexp -all -inline -line {^\d+ passed, \d+ failed$} $out] end]
    list $rc [regexp {^(\d+) passed, 0 failed$} $last -> k] [expr {$k >= $n}] [regexp {MISSED|NOT AS DOCUMENTED} $out]
} -result {0 1 1 0}

cleanupTests
