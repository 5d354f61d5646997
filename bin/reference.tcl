# make reference: the labs' reference flow on one kit, each lab in turn,
# then one verdict table over all of them.
source [file join [file dirname [info script]] .. lib rp.tcl]
rp::main {
    set opts [rp::options $argv {KIT sky130A FORM short}]
    set rows {}
    set failed 0
    foreach dir [lsort [glob -directory [file join $::rp::root labs] lab*]] {
        set lab [file tail $dir]
        if {![file exists [file join $dir lab.tcl]]} continue
        rp::say "\n##### $lab on [dict get $opts KIT] ([dict get $opts FORM] form)"
        set rc [catch {exec tclsh [file join $dir lab.tcl] KIT=[dict get $opts KIT] FORM=[dict get $opts FORM] >@ stdout 2>@ stderr}]
        set tsv [file join $::rp::root build [dict get $opts KIT] $lab reference verdicts.tsv]
        set n 0; set f 0
        if {[file exists $tsv]} {
            foreach line [split [string trim [rp::read_file $tsv]] \n] {
                incr n
                if {[string match FAIL* $line]} { incr f }
            }
        }
        lappend rows [list $lab $n $f [expr {$rc == 0 ? "PASS" : "FAIL"}]]
        if {$rc != 0} { incr failed }
    }
    rp::say "\n== Reference flow, [dict get $opts KIT], [dict get $opts FORM] form =="
    rp::say [format "%-6s %8s %8s  %s" lab figures failed verdict]
    foreach r $rows { rp::say [format "%-6s %8d %8d  %s" {*}$r] }
    exit [expr {$failed > 0}]
}
