# The specification table is frozen after the first milestone: any change to a
# limit fails here. Also proves the check can fail: an edited copy is refused.
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. lib rp.tcl]

test spec-all-rows {every row of the brief is in the table, for both kits} -body {
    spec::load
    set out {}
    foreach id [spec::ids] {
        lappend out [lsort [dict keys [spec::field $id limits]]]
    }
    list [llength [spec::ids]] [lsort -unique $out]
} -result {10 {{ihp-sg13g2 sky130A}}}

test spec-brief-figures {the brief's figure is kept beside each limit, with a reason} -body {
    spec::load
    set bad {}
    foreach id [spec::ids] {
        if {[spec::field $id brief] eq "" || [string length [spec::field $id reason]] < 40} { lappend bad $id }
    }
    set bad
} -result {}

test spec-frozen {the table equals its frozen revision} -body {
    spec::load
    spec::check_frozen
} -result 1

test spec-frozen-catches-edit {a widened limit is caught by the freeze check} -body {
    set text [rp::read_file [file join $::rp::root spec spec.tcl]]
    set edited [string map {{max 150e-6} {max 300e-6}} $text]
    if {$edited eq $text} { error "edit did not apply" }
    set f [rp::write_file [file join [rp::build_dir test spec] spec_edited.tcl] $edited]
    spec::load $f
    set r [catch {spec::check_frozen} msg opts]
    spec::load
    list $r [rp::failure_name [dict get $opts -errorcode]] [string match "*i_enabled_a*" $msg]
} -result {1 LIMIT 1}

cleanupTests
