# The specification table is frozen after the first milestone: any change to a
# limit fails here. Also proves the check can fail: an edited copy is refused.
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. lib rp.tcl]

test spec-all-rows {every row of the lab-set specification is in the table, for both kits} -body {
    spec::load
    set out {}
    foreach id [spec::ids] {
        lappend out [lsort [dict keys [spec::field $id limits]]]
    }
    list [llength [spec::ids]] [lsort -unique $out]
} -result {10 {{ihp-sg13g2 sky130A}}}

test spec-stated-figures {the lab-set specification's figure is kept beside each limit, with a reason} -body {
    spec::load
    set bad {}
    foreach id [spec::ids] {
        if {[spec::field $id stated] eq "" || [string length [spec::field $id reason]] < 40} { lappend bad $id }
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

test spec-frozen-catches-condition {a row held at fewer conditions is caught by the freeze check} -body {
    set text [rp::read_file [file join $::rp::root spec spec.tcl]]
    set edited [string map {{temp_c 27 vdd_scale {0.9 1.0 1.1}} {temp_c 27 vdd_scale 1.0}} $text]
    if {$edited eq $text} { error "edit did not apply" }
    set f [rp::write_file [file join [rp::build_dir test spec] spec_held.tcl] $edited]
    spec::load $f
    set r [catch {spec::check_frozen} msg opts]
    spec::load
    list $r [rp::failure_name [dict get $opts -errorcode]] [string match "*i_idle_a held=*" $msg]
} -result {1 LIMIT 1}

test spec-stated-limits {every limit is the lab-set specification's figure: SG13G2 bitcell 4 µm², SKY130 8 µm²} -body {
    spec::load
    list [spec::limit bitcell_area_um2 ihp-sg13g2] [spec::limit bitcell_area_um2 sky130A] \
        [spec::limit i_idle_a ihp-sg13g2] [spec::limit read_snm_v ihp-sg13g2]
} -result {{{} 4} {{} 8} {{} 2e-9} {0.100 {}}}

test spec-held-every-row {every row names the conditions it is held at} -body {
    spec::load
    lmap id [spec::ids] { expr {[string length [spec::held_text $id]] > 10} }
} -result {1 1 1 1 1 1 1 1 1 1}

cleanupTests
