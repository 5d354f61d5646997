# Lab 7's verdicts on the 8x8 pattern test and on the bitcell's layout. Each adds
# its figures to the run's record R in the caller (lab7::run).
namespace eval lab7 {}

# The pattern test in each view that ran (res: the simulations by name, array/sch
# and array/pex): every bit read back, else the cause column by column.
proc lab7::grade_pattern {kit res ops acond} {
    upvar 1 R R
    set cn "tt/27C/[format %.2f [expr {[dict get $acond vdd_scale] * [kit::vdd_v]}]]V"
    foreach {view name} {sch "8x8 pattern test (schematic)" pex "8x8 pattern test (extracted cell)"} {
        if {![dict exists $res array/$view]} continue
        try {
            set c [array8::check [dict get $res array/$view] $ops $acond]
            dict set R pattern $view $c
            set ok [expr {[dict get $c errors] == 0}]
            verdict::check lab7 $kit $name $cn \
                "[expr {[dict get $c total] - [dict get $c errors]}]/[dict get $c total] bits" "every bit read back" $ok \
                [array8::cause $c]
        } trap {RP} {msg o} {
            verdict::failure lab7 $kit - $name "tt/27C" [dict get $o -errorcode] $msg
        }
    }
}

# The drawn cell (lay: sramlay::run): inside its boundary, Magic DRC, LVS (a failure
# names its cause: layout::lvs_cause); where the
# layout's checks ran (not PARTS=pattern, which draws the cell only to extract it),
# its KLayout DRC and the tiling check with the area row graded on it.
proc lab7::grade_layout {kit lay} {
    upvar 1 R R
    set w [dict get $lay cell_w_um]
    set h [dict get $lay cell_h_um]
    set area [expr {$w * $h}]
    set inside [sramlay::inside [dict get $lay boundary] [dict get $lay drawn]]
    verdict::check lab7 $kit "bitcell drawn inside its boundary" "sram6t_cell" \
        [format "%.3f x %.3f um" $w $h] "all shapes inside" $inside
    set checked [dict exists $lay tiling]
    if {$checked} {
        dict set R area [dict create w $w h $h area $area]
        lab7::grade_tiling $kit $lay $w $h $area
    } else {
        rp::say "Lab 7 on $kit: PARTS=pattern: the KLayout DRC, the tiling check and the area row not run"
    }
    lassign [dict get $lay magic_drc] n rules
    verdict::check lab7 $kit "Magic DRC, cell + strap" "drc(full)" "$n errors" "0" [expr {$n == 0}] [join [lrange $rules 0 3] "; "]
    if {$checked} {
        set kl [sramlay::klayout_wait $lay]
        if {[lindex $kl 0] eq "fail"} {
            verdict::failure lab7 $kit - "KLayout DRC, cell + strap" "kit deck" [list RP [lindex $kl 1]] [lindex $kl 2]
        } else {
            lassign $kl n rules
            verdict::check lab7 $kit "KLayout DRC, cell + strap" "kit deck" "$n errors" "0" [expr {$n == 0}] [join [lrange $rules 0 3] "; "]
        }
    }
    set lv [dict get $lay lvs]
    if {[lindex $lv 0] eq "fail"} {
        verdict::failure lab7 $kit - "LVS" "netgen" [list RP [lindex $lv 1]] [lindex $lv 2]
    } else {
        set ok [expr {[dict get $lv match] && [dict get $lv property_errors] == 0 && [dict get $lv pins_ok]}]
        set note [dict get $lv summary]
        if {!$ok} { append note " [layout::lvs_cause $lv]" }
        verdict::check lab7 $kit "LVS (devices, nets, pins, W/L)" "netgen" \
            [expr {[dict get $lv match] ? "match, [dict get $lv property_errors] property errors" : "no match"}] \
            "match, 0 property errors" $ok $note
    }
}
