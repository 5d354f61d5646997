# make reference: the labs' reference flow on one kit, each lab in turn,
# then one verdict table over all of them. A lab whose every failing figure is on
# the unmet list (make unmet) is shown as such; a failure the list does not hold,
# or a result that differs from the committed one, fails the flow.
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
        set n 0; set f 0; set problems {}
        if {[file exists $tsv]} {
            set r [unmet::read_tsv $tsv]
            set n [llength [dict get $r verdicts]]
            set f [llength [unmet::failures [list $r]]]
            set problems [unmet::check_run $tsv [expr {[dict get $opts FORM] eq "short"}]]
        } else {
            set problems [list "no verdicts written"]
        }
        set word [expr {$rc == 0 ? "PASS" : ([llength $problems] == 0 ? "FAIL, all on the unmet list" : "FAIL")}]
        lappend rows [list $lab $n $f $word]
        foreach p $problems { rp::say "  $lab: $p" }
        if {[llength $problems]} { incr failed }
    }
    rp::say "\n== Reference flow, [dict get $opts KIT], [dict get $opts FORM] form =="
    rp::say [format "%-6s %8s %8s  %s" lab figures failed verdict]
    foreach r $rows { rp::say [format "%-6s %8d %8d  %s" {*}$r] }
    rp::say "The unmet list: make unmet."
    exit [expr {$failed > 0}]
}
