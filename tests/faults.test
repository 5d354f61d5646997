# Every planted fault is caught by its named check (make faults): CI plants each
# on its CI kits (SET=ci: the brief's faults on both kits, a fault the project
# adds on one; lib/fault.tcl), make faults plants every fault on every kit.
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. lib rp.tcl]
spec::load

test faults-ci-kits {every fault is planted in CI at least once; the brief's faults on both kits} -body {
    set once {}; set both {}
    foreach f [fault::load_all] {
        if {[llength [dict get $f ci]] == 0} { lappend once [dict get $f name] }
        if {[llength [dict get $f ci]] == [llength [kit::known]]} { lappend both [dict get $f name] }
    }
    set brief {lab2_24_inverters lab4_header_removed lab7_beta1 lab5_merged_rail lab6_short_net lab6_open_net lab6_cut_spacing lab6_no_guard_ring lab6_no_dummy}
    list $once [lmap b $brief { expr {$b in $both} }]
} -result {{} {1 1 1 1 1 1 1 1 1}}

test faults-all-caught {bin/faults.tcl SET=ci plants every fault on its CI kits and each is caught, but the faults on the unmet list} -body {
    set rc [catch {exec tclsh [file join $::rp::root bin faults.tcl] SET=ci 2>@1} out]
    puts $out
    set n 0
    foreach f [fault::load_all] { incr n [llength [dict get $f ci]] }
    # the closing line of the fault table (each lab run prints its own count before it)
    set last [lindex [regexp -all -inline -line {^\d+ passed, \d+ failed$} $out] end]
    # a fault not caught is MISSED, unless it stands on the unmet list (make unmet),
    # and then every listed fault is planted and shown as such
    set listed [llength [lmap e [unmet::load_declared] { expr {[dict get $e kind] eq "fault" ? 1 : [continue]} }]]
    list $rc [regexp {^(\d+) passed, 0 failed$} $last -> k] [expr {$k == $n}] \
        [regexp -all -line {MISSED$|MISSED [^(]|NOT JUDGED|CAUGHT, but} $out] \
        [expr {[regexp -all -line {MISSED \(unmet list\)\s+\d+ s wall} $out] == $listed}]
} -result {0 1 1 0 1}

cleanupTests
