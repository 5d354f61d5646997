# Lab 7 tiling check (labs/lab7/tiling.tcl): the reference bitcell and its strap,
# placed by abutment on their boundaries (4 cells, the strap, 1 cell; 3 rows, so
# that mirrored rows meet at both their vss and their vdd edges), are clean in
# Magic drc(full) and in the kit's KLayout deck: SKY130 here in all four
# arrangements; the array Lab 7 grades the area on (rows mirrored) is held by every
# run of the lab with its layout, on both kits (tests/lab7.test, tests/reference.test).
# A cell moved one grid step (5 nm) into its neighbour is caught by both tools.
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. labs lab7 tiling.tcl]

# {arrangement {magic count} {klayout count}} of a tiling run
proc tiled {kit run names {nudge {}}} {
    kit::load $kit
    set r [tiling::run [rp::build_dir $kit lab7 $run tiling] $names 4 1 3 $nudge 1]
    lmap n $names { list $n [lindex [dict get $r $n magic] 0] [lindex [dict get $r $n klayout] 0] }
}

test lab7-tiling-sky130A {the SKY130 bitcell tiles clean in every arrangement, strap in the row} -body {
    tiled sky130A test_tiling {plain rows cols both}
} -result {{plain 0 0} {rows 0 0} {cols 0 0} {both 0 0}}

# the second cell of the first row 5 nm to the left: diffusion spacing at one seam,
# a 5 nm slot in the rails and the n-well at the next
# The area row as Lab 7 grades it (lab7::grade_tiling), on a layout whose array gave
# these counts: a clean array grades the pitch; an array unclean in either tool, or
# not drawn, or whose KLayout run did not finish, fails the row by name, never grades it.
source [file join $::rp::root labs lab7 lab.tcl]
proc graded {kit magic klayout {area 7.6908}} {
    spec::load
    verdict::reset
    set res [file join [rp::build_dir test lab7_tiling] kl_[incr ::klrun].tcl]
    rp::write_file $res $klayout
    set t [dict create name rows shape "3 rows, rows mirrored" magic $magic klayout_job [list [pid] $res]]
    if {[lindex $magic 0] eq "fail"} { set t $magic }
    lab7::grade_tiling $kit [dict create tiling $t] 2.32 3.315 $area
    lmap v [verdict::all] { list [verdict::word $v] [dict get $v value] }
}

test lab7-tiling-area-graded {the area is graded only on a clean array: one item unclean (Magic, KLayout), KLayout not run or the array not drawn fails the row by name (MEAS_FAILED); a clean array grades the figure, which may fail its row as a figure} -body {
    list [graded sky130A {0 {}} {ok 0 {}}] \
        [graded sky130A {1 {{1x poly.2 at}}} {ok 0 {}}] \
        [graded sky130A {0 {}} {ok 2 {m1.2 2}}] \
        [graded sky130A {0 {}} {fail SIM_ERROR "KLayout DRC timed out"}] \
        [lindex [graded sky130A {fail SIM_ERROR "magic stopped"} {}] 0] \
        [lindex [graded ihp-sg13g2 {0 {}} {ok 0 {}} 7.3935] end]
} -result {{{PASS {0 errors}} {PASS {0 errors}} {PASS {7.69 µm²}}} {{FAIL {1 errors}} {PASS {0 errors}} {FAIL MEAS_FAILED}} {{PASS {0 errors}} {FAIL {2 errors}} {FAIL MEAS_FAILED}} {{PASS {0 errors}} {FAIL SIM_ERROR} {FAIL MEAS_FAILED}} {FAIL SIM_ERROR} {FAIL {7.39 µm²}}}

foreach kit {sky130A ihp-sg13g2} {
    test lab7-tiling-seam-fault-$kit "a cell one grid step into its neighbour fails both checks on $kit" -body {
        lassign [lindex [tiled $kit test_tiling_fault {rows} {0 1 -1 0}] 0] name magic klayout
        list [expr {$magic > 0}] [expr {$klayout > 0}]
    } -result {1 1}
}

cleanupTests
