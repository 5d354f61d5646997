# Lab 7 tiling check: a bitcell's area is the pitch at which it tiles, so the cell
# is held to tile DRC-clean. The cells that labs/lab7/layout.tcl draws (sram6t_cell,
# sram6t_tap) are placed as arrays by abutment on their FIXED_BBOX boundaries: per
# row `cols` cells, the strap, `after` cells more (a strap sits between cells in an
# array), `rows` rows stacked on the boundary's height, in four arrangements:
#   plain  every cell as drawn
#   rows   odd rows mirrored about x (rows meet vdd edge to vdd edge, one n-well,
#          and vss edge to vss edge: ROWS=3 has both seams)
#   cols   odd columns mirrored about y (neighbours meet left to left, right to right)
#   both   both mirrors
# Each array is checked with Magic drc(full) and with the kit's KLayout deck as the
# lab runs it (layout::klayout_drc, one run per array top).
#
#   tclsh labs/lab7/tiling.tcl KIT=sky130A [RUN=tiling] [COLS=4] [AFTER=0] [ROWS=2]
#                              [ONLY=plain,rows,cols,both] [NUDGE=row,col,dx,dy] [KLAYOUT=1|0]
#
# NUDGE plants a seam fault: the instance at (row, col) of every array moved by
# (dx, dy) grid steps (5 nm) from its slot (col counts the strap). Prints one line
# per arrangement and exits 1 unless every array is clean in both tools. Lab 7
# sources this file: each of its runs with a layout draws its array (tiling::lab_start)
# and grades the area row on it (lab7::grade_tiling).
source [file join [file dirname [info script]] .. .. lib rp.tcl]
source [file join [file dirname [info script]] layout.tcl]

namespace eval tiling {
    # arrangement -> {odd rows mirrored about x, odd columns mirrored about y}
    variable arrangements {plain {0 0} rows {1 0} cols {0 1} both {1 1}}
    # the array Lab 7 grades the area on: rows mirrored (neighbouring rows share a
    # rail), 4 cells, the strap and one cell more, 3 rows: every kind of seam (a
    # mirrored row meets its neighbours at both its edges, the strap has a cell on
    # each side, straps meet straps)
    variable lab_array {name rows cols 4 after 1 rows 3}
}

# The Magic Tcl that tiles the drawn cells (appended after sramlay::draw_tcl):
# builds sram6t_array_<name> for each arrangement in `names`, prints its drc(full)
# count and rules (layout::magic_drc_tcl, key _<name>), and writes sram6t_arrays.gds, whose top
# sram6t_arrays holds every array side by side (each array is a top of its own for
# the KLayout deck). nudge: {} or {row col dx dy} (dx, dy in internal units).
proc tiling::magic_tcl {names cols after rows nudge} {
    variable arrangements
    set t "namespace eval tiling {}\n"
    append t [list set ::tiling::shape [list cols $cols after $after rows $rows nudge $nudge]] \n
    append t {
# a cell's boundary (FIXED_BBOX, internal units): the pitch it is placed at
proc tiling::boundary {cell} {
    load $cell
    set b [property FIXED_BBOX]
    if {[llength $b] != 4} { error "$cell has no FIXED_BBOX" }
    return $b
}
# Place cell (boundary b) into the loaded cell in orientation o (0, v: mirrored
# about x, h: about y, 180: both) with its boundary's lower-left corner at (sx, sy);
# the boundary placed is checked, so that an orientation Magic reads otherwise
# fails here, not as a clean array.
proc tiling::put {cell b o sx sy} {
    lassign $b x1 y1 x2 y2
    set px [expr {$o in {h 180} ? $sx + $x2 : $sx - $x1}]
    set py [expr {$o in {v 180} ? $sy + $y2 : $sy - $y1}]
    box values $px $py $px $py
    set i [getcell $cell $o child 0 0 parent $px $py]
    set want [list $sx $sy [expr {$sx + $x2 - $x1}] [expr {$sy + $y2 - $y1}]]
    select cell $i
    set got [instance list abutment]
    select clear
    if {$got ne $want} { error "tiling: $cell ($o) placed at $got, not on its slot $want" }
    return $i
}
# One array: per row the cells, the strap, the cells after it; odd rows mirrored
# about x when mrow, odd slots (the strap counts) about y when mcol.
proc tiling::tile {top mrow mcol} {
    variable shape
    set cb [boundary sram6t_cell]
    set tb [boundary sram6t_tap]
    set h [expr {[lindex $cb 3] - [lindex $cb 1]}]
    set slots [concat [lrepeat [dict get $shape cols] sram6t_cell] sram6t_tap [lrepeat [dict get $shape after] sram6t_cell]]
    cellname create $top
    for {set r 0} {$r < [dict get $shape rows]} {incr r} {
        set x 0
        set k 0
        foreach cell $slots {
            set b [expr {$cell eq "sram6t_tap" ? $tb : $cb}]
            set fx [expr {$mcol && $k % 2}]
            set fy [expr {$mrow && $r % 2}]
            set o [lindex {0 h v 180} [expr {$fx + 2 * $fy}]]
            set dx 0
            set dy 0
            lassign [dict get $shape nudge] nr nc ndx ndy
            if {[llength [dict get $shape nudge]] == 4 && $nr == $r && $nc == $k} { set dx $ndx; set dy $ndy }
            load $top
            put $cell $b $o [expr {$x + $dx}] [expr {$r * $h + $dy}]
            set x [expr {$x + [lindex $b 2] - [lindex $b 0]}]
            incr k
        }
    }
    load $top
    save $top
}
set placed {}
}
    # each array: tiled, its drc(full) (drc_count_<name>, drc_rules_<name>), its width
    foreach a [lmap n $names { list $n {*}[dict get $arrangements $n] }] {
        lassign $a name mrow mcol
        append t "tiling::tile sram6t_array_$name $mrow $mcol\n"
        append t [layout::magic_drc_tcl sram6t_array_$name _$name]
        append t "load sram6t_array_$name\nselect top cell\nlappend placed sram6t_array_$name \[lindex \[select bbox\] 2\]\n"
    }
    append t {
set gap 2000   ;# 10 um between the arrays in the GDS's common top
set x 0
cellname create sram6t_arrays
foreach {top w} $placed {
    load sram6t_arrays
    box values $x 0 $x 0
    getcell $top child 0 0 parent $x 0
    set x [expr {$x + $w + $gap}]
}
load sram6t_arrays
save sram6t_arrays
gds write sram6t_arrays.gds
puts "@RP gds sram6t_arrays.gds"
}
    return $t
}

# The arrays as a GDS assembler places the cells: Magic's GDS writer adds shapes of
# its own to a parent where its children's generated layers meet (SKY130 nsdm and
# npc filled across a seam), which an array assembled from the cell's GDS never has.
# Each array top keeps its instances only; the kit deck then sees the cells alone.
proc tiling::abutted_gds {gds out tops} {
    rp::need_tool klayout
    set py [file rootname $out].py
    rp::write_file $py [string map [list @GDS@ $gds @OUT@ $out @TOPS@ [join $tops " "]] {
import pya
ly = pya.Layout()
ly.read("@GDS@")
for name in "@TOPS@".split():
    ly.cell(name).clear_shapes()
ly.write("@OUT@")
}]
    set rc [catch {exec sh -c "timeout 300 klayout -b -zz -r '$py' >'$py.log' 2>&1"} msg]
    if {[layout::timed_out $rc]} { rp::fail SIM_ERROR "KLayout timed out after 300 s writing $out" }
    if {$rc || ![file exists $out]} { rp::fail SIM_ERROR "KLayout wrote no $out: [rp::read_file $py.log]" }
    return $out
}

# Draw the reference bitcell of the loaded kit into dir and tile it (Magic): a dict
# arrangement -> {magic {count rules}}, boundary {x1 y1 x2 y2}, gds (the arrays with
# their instances only, each array a top sram6t_array_<arrangement>).
proc tiling::draw {dir names cols after rows nudge} {
    file delete -force $dir
    file mkdir $dir
    set refnet [lindex [netlist::dut sram6t "" [file join $dir net]] 0]
    set body [sramlay::draw_tcl [sramlay::sizes $refnet]]
    append body [tiling::magic_tcl $names $cols $after $rows $nudge]
    set text [layout::magic $dir tile $body 600]
    set v [layout::values $text]
    set gds [file join $dir sram6t_arrays.gds]
    if {![file exists $gds]} { rp::fail SIM_ERROR "Magic wrote no $gds" }
    set out [dict create boundary [dict get $v boundary]]
    dict set out gds [tiling::abutted_gds $gds [file join $dir sram6t_arrays_abutted.gds] [lmap n $names { string cat sram6t_array_ $n }]]
    foreach name $names { dict set out $name magic [layout::drc_result $text _$name] }
    return $out
}

# tiling::draw, then the kit's KLayout deck on each array (klayout {} when not run).
proc tiling::run {dir names cols after rows nudge klayout} {
    set out [tiling::draw $dir $names $cols $after $rows $nudge]
    foreach name $names {
        dict set out $name klayout {}
        if {$klayout} {
            dict set out $name klayout [layout::klayout_drc [file join $dir klayout_$name] [dict get $out gds] sram6t_array_$name]
        }
    }
    return $out
}

# The lab's array (lab_array) drawn and checked in Magic, its KLayout run started in
# the background like the block's (sramlay::klayout_start). Returns a dict:
# name, shape (text), magic {count rules}, klayout_job.
proc tiling::lab_start {dir} {
    variable lab_array
    dict with lab_array {
        set t [tiling::draw $dir [list $name] $cols $after $rows {}]
        set shape "$rows rows of $cols cells, the strap and $after cell[expr {$after == 1 ? "" : "s"}], $name mirrored"
    }
    set top sram6t_array_[dict get $lab_array name]
    dict create name [dict get $lab_array name] shape $shape magic [dict get $t [dict get $lab_array name] magic] \
        klayout_job [sramlay::klayout_start [file join $dir klayout] [dict get $t gds] $top [file join $dir klayout_result.tcl]]
}

namespace eval lab7 {}

# The area row holds the pitch the cell tiles at: its boundary, where the array of
# this file (rows mirrored, the strap in the row) places it. The array is checked
# in Magic and in the kit's KLayout deck; an array that is not clean in both has no
# pitch to grade, and the area row fails by name (MEAS_FAILED) with the rules broken.
proc lab7::grade_tiling {kit lay w h area} {
    set t [dict get $lay tiling]
    set cond [format "%.3f x %.3f um pitch" $w $h]
    if {[lindex $t 0] eq "fail"} {
        verdict::failure lab7 $kit bitcell_area_um2 "bitcell area (tiling pitch)" $cond [list RP [lindex $t 1]] \
            "[lindex $t 1]: the array could not be drawn: [lindex $t 2]"
        return
    }
    set what "bitcell array ([dict get $t shape])"
    lassign [dict get $t magic] mn mrules
    verdict::check lab7 $kit "$what, Magic DRC" "drc(full)" "$mn errors" "0" [expr {$mn == 0}] [join [lrange $mrules 0 3] "; "]
    set kl [sramlay::klayout_wait $t]
    set clean [expr {$mn == 0}]
    if {[lindex $kl 0] eq "fail"} {
        verdict::failure lab7 $kit - "$what, KLayout DRC" "kit deck" [list RP [lindex $kl 1]] [lindex $kl 2]
        set clean 0
        set why "its KLayout DRC did not run"
    } else {
        lassign $kl kn krules
        verdict::check lab7 $kit "$what, KLayout DRC" "kit deck" "$kn errors" "0" [expr {$kn == 0}] [join [lrange $krules 0 3] "; "]
        if {$kn != 0} { set clean 0 }
        set why "$mn Magic and $kn KLayout errors in the array"
    }
    if {$clean} {
        verdict::figure lab7 $kit bitcell_area_um2 "bitcell area (tiling pitch)" $cond $area
    } else {
        verdict::failure lab7 $kit bitcell_area_um2 "bitcell area (tiling pitch)" $cond {RP MEAS_FAILED} \
            "MEAS_FAILED: the cell does not tile DRC-clean at its boundary ($why): its boundary is no pitch to grade"
    }
}

# ONLY's arrangement names, each a known one; NUDGE as {row col dx dy} grid steps.
proc tiling::names {only} {
    variable arrangements
    set names [split $only ,]
    foreach n $names {
        if {![dict exists $arrangements $n]} { rp::fail BAD_INPUT "ONLY: no arrangement '$n' (known: [dict keys $arrangements])" }
    }
    return $names
}
proc tiling::nudge {text} {
    if {$text eq "" || $text eq "none"} { return {} }
    set n [split $text ,]
    if {[llength $n] != 4} { rp::fail BAD_INPUT "NUDGE must be row,col,dx,dy (grid steps), got '$text'" }
    lmap x $n { rp::number NUDGE $x -integer 1 }
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
rp::main {
    set opts [rp::options $argv {KIT sky130A RUN tiling COLS 4 AFTER 0 ROWS 2 ONLY plain,rows,cols,both NUDGE none KLAYOUT 1}]
    set kit [kit::load [dict get $opts KIT]]
    set names [tiling::names [dict get $opts ONLY]]
    foreach k {COLS ROWS} { rp::number $k [dict get $opts $k] -integer 1 -min 1 -max 16 }
    rp::number AFTER [dict get $opts AFTER] -integer 1 -min 0 -max 16
    if {[dict get $opts KLAYOUT] ni {0 1}} { rp::fail BAD_INPUT "KLAYOUT must be 0 or 1" }
    set dir [rp::build_dir $kit lab7 [dict get $opts RUN] tiling]
    set r [tiling::run $dir $names [dict get $opts COLS] [dict get $opts AFTER] [dict get $opts ROWS] \
               [tiling::nudge [dict get $opts NUDGE]] [dict get $opts KLAYOUT]]
    lassign [dict get $r boundary] x1 y1 x2 y2
    set w [expr {$x2 - $x1}]
    set h [expr {$y2 - $y1}]
    rp::say [format "%s: cell boundary %.3f x %.3f um = %.3f um2; %d+strap+%d cells x %d rows (%s)" $kit $w $h [expr {$w * $h}] \
                 [dict get $opts COLS] [dict get $opts AFTER] [dict get $opts ROWS] $dir]
    set bad 0
    foreach name $names {
        lassign [dict get $r $name magic] mn mrules
        set kl [dict get $r $name klayout]
        set kn [expr {$kl eq "" ? "-" : [lindex $kl 0]}]
        rp::say [format "  %-6s Magic %3s  KLayout %3s" $name $mn $kn]
        foreach m $mrules { rp::say "         magic: $m" }
        if {$kl ne ""} { foreach k [lindex $kl 1] { rp::say "         klayout: $k" } }
        if {$mn != 0 || ($kl ne "" && $kn != 0)} { set bad 1 }
    }
    exit $bad
}
}
