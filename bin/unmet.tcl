# make unmet: the unmet list (lib/unmet.tcl), computed from the committed results
# (labs/*/results/*.tsv) and the declared rows (spec/unmet.tcl), and what keeps it
# from being true (an unlisted failure, a stale row, a part of the lab-set specification with
# neither). Exits 1 on any such problem; the rows themselves are not an error.
source [file join [file dirname [info script]] .. lib rp.tcl]
rp::main {
    rp::options $argv {}
    lassign [unmet::compute] rows problems
    rp::say [unmet::text $rows]
    if {[llength $problems]} {
        rp::say "\nThe unmet list is not true ([llength $problems] problems):"
        foreach p $problems { rp::say "  $p" }
        exit 1
    }
    rp::say "The list is true: every failing committed figure is on it, no row on it is met, every part of the lab-set specification is committed or listed."
}
