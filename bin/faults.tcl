# make faults: plant every declared fault (labs/*/faults.tcl) on each kit and
# hand the defective design or input to the lab's own grader. A fault is caught
# only if the grader fails AND the named check is among its failures.
source [file join [file dirname [info script]] .. lib rp.tcl]
rp::main {
    set opts [rp::options $argv {KIT "" ONLY ""}]
    set kits [expr {[dict get $opts KIT] eq "" ? {sky130A ihp-sg13g2} : [list [dict get $opts KIT]]}]
    set rows {}
    set missed 0
    foreach f [fault::load_all] {
        set name [dict get $f name]
        if {[dict get $opts ONLY] ne "" && ![string match [dict get $opts ONLY] $name]} continue
        foreach kit $kits {
            if {$kit ni [dict get $f kits]} continue
            kit::load $kit
            set lab [dict get $f lab]
            set run fault_$name
            set args [list KIT=$kit FORM=short RUN=$run {*}[dict get $f args]]
            if {[dict get $f design] ne ""} {
                set sch [fault::make_design [dict get $f design] [rp::build_dir $kit faults $name]]
                lappend args DESIGN=$sch
            }
            rp::say "\n##### fault $name on $kit: [dict get $f what]"
            set tsv [file join $::rp::root build $kit $lab $run verdicts.tsv]
            file delete -force $tsv
            set rc [catch {exec tclsh [file join $::rp::root labs $lab lab.tcl] {*}$args >@ stdout 2>@ stderr}]
            set expect [dict get $f expect]
            if {[lindex $expect 0] eq "holds"} {
                # the design withstands it: the grader passes with the row measured
                set ok [expr {$rc == 0 && [fault::caught $tsv $expect]}]
                set word [expr {$ok ? "HOLDS" : "NOT AS DOCUMENTED"}]
            } else {
                set ok [expr {$rc != 0 && [fault::caught $tsv $expect]}]
                set word [expr {$ok ? "CAUGHT" : "MISSED"}]
            }
            if {!$ok} { incr missed }
            lappend rows [list $name $kit $expect $word]
        }
    }
    if {[llength $rows] == 0} { rp::fail BAD_INPUT "no fault matched" }
    rp::say "\n== Planted faults =="
    foreach r $rows { rp::say [format "%-28s %-11s %-34s %s" {*}$r] }
    if {[llength [lsearch -all -index 3 $rows HOLDS]]} {
        rp::say "HOLDS: a fault the brief expects to break a row that this design withstands by its physics;\nthe grader measured the row and it passed (numbers and reason: the lab's results)."
    }
    rp::say [format "%d passed, %d failed" [expr {[llength $rows] - $missed}] $missed]
    exit [expr {$missed > 0}]
}
