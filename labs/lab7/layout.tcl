# Lab 7 layout flow: draw the bitcell with the kit's layout script
# (design/<kit>/mag/sram6t.tcl), Magic DRC of the block (cell + strap), flat
# extraction for LVS and with parasitic capacitance for the post-layout benches,
# netgen LVS against the schematic under grade (with its 'Property errors' line),
# KLayout DRC with the kit's deck. The shared procs of lib/layout.tcl run Magic,
# read the DRC count, run netgen and KLayout; this file only adds the bitcell's
# own Magic script and the flat extraction.
namespace eval sramlay {
    variable top sram6t
    variable cell sram6t_cell
}

# Schematic sizes for the layout script: inst -> {type t w .. l ..} (M1 .. M6).
proc sramlay::sizes {netfile} {
    set devs [netlist::devices $netfile]
    if {![dict exists $devs sram6t]} { rp::fail NETLIST_ERROR "no sram6t cell in $netfile" }
    set out [dict create]
    dict for {inst d} [dict get $devs sram6t] {
        regsub {^[Xx]} $inst {} name
        lassign $d t w l
        dict set out $name [dict create type $t w $w l $l]
    }
    return $out
}

# The Magic text that draws the three cells and reports the boundary (shared with
# the tiling check, labs/lab7/tiling.tcl, which tiles what this draws).
proc sramlay::draw_tcl {sizes} {
    set script [file join $::rp::root design [kit::key] mag sram6t.tcl]
    if {![file exists $script]} { rp::fail KIT_MISSING "no layout script $script for kit [kit::key]" }
    set t "namespace eval sram {}\n"
    append t [list set ::sram::K [kit::get sram_layout]] \n
    append t [list set ::sram::sizes $sizes] \n
    append t "units internal\nsnap internal\n"
    append t [list source $script] \n
    append t {
set wh [sram::build]
puts "@RP cell_w_um [lindex $wh 0]"
puts "@RP cell_h_um [lindex $wh 1]"
puts "@RP boundary [list [dict get $::sram::geom xl] [dict get $::sram::geom ybot] [dict get $::sram::geom xr] [dict get $::sram::geom ytop]]"
puts "@RP drawn [list [dict get $::sram::geom drawn]]"
}
    return $t
}

# The Magic body: draw, report the boundary, DRC, extract (LVS and parasitic), GDS.
proc sramlay::magic_body {sizes} {
    set style [dict get [kit::get layout_flow] extract_style]
    set t [sramlay::draw_tcl $sizes]
    append t [layout::magic_drc_tcl sram6t]
    append t [string map [list @STYLE@ $style] {
load sram6t
select top cell
@STYLE@
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice -o sram6t_lvs.spice
ext2spice cthresh 0
ext2spice -o sram6t_pex.spice
gds write sram6t.gds
puts "@RP extracted 1"
}]
    return $t
}

# Run the whole layout flow into dir; sch = {file cell pins} of the schematic under
# grade. Returns a dict of results; each failure is a named failure of its own key
# (value {fail NAME message}) so that the other checks still run. checks 0 stops
# after Magic's DRC and LVS: no KLayout DRC, no tiling check.
proc sramlay::run {dir sch refnet {checks 1}} {
    file mkdir $dir
    set r [dict create dir $dir]
    set text [layout::magic $dir draw [sramlay::magic_body [sramlay::sizes $refnet]] 300]
    set v [layout::values $text]
    dict set r cell_w_um [dict get $v cell_w_um]
    dict set r cell_h_um [dict get $v cell_h_um]
    dict set r boundary [dict get $v boundary]
    dict set r drawn [lindex [dict get $v drawn] 0]
    dict set r magic_drc [layout::drc_result $text]
    foreach f {sram6t_lvs.spice sram6t_pex.spice sram6t.gds} {
        if {![file exists [file join $dir $f]]} { rp::fail SIM_ERROR "Magic wrote no $f in $dir" }
    }
    dict set r pex [file join $dir sram6t_pex.spice]
    dict set r gds [file join $dir sram6t.gds]
    try {
        dict set r lvs [layout::lvs $dir [file join $dir sram6t_lvs.spice] sram6t [lindex $sch 0] [lindex $sch 1]]
    } trap {RP} {msg o} {
        dict set r lvs [list fail [rp::failure_name [dict get $o -errorcode]] $msg]
    }
    # checks 0: drawn and extracted only (the pattern test's extracted cell)
    if {!$checks} { return $r }
    # KLayout runs beside the simulations: started here, collected by sramlay::klayout_wait
    dict set r klayout_job [sramlay::klayout_start [file join $dir klayout] [file join $dir sram6t.gds] sram6t \
        [file join $dir klayout_result.tcl]]
    # the cell as an array places it: its area is the pitch it tiles at (tiling.tcl)
    try {
        dict set r tiling [tiling::lab_start [file join $dir tiling]]
    } trap {RP} {msg o} {
        dict set r tiling [list fail [rp::failure_name [dict get $o -errorcode]] $msg]
    }
    return $r
}

# Start the kit's KLayout deck on top of gds in the background, its result to res:
# {pid res} for sramlay::klayout_wait.
proc sramlay::klayout_start {dir gds top res} {
    file delete -force $res
    file mkdir [file dirname $res]
    set job [file join $::rp::root labs lab7 klayout_job.tcl]
    set pid [exec tclsh $job [kit::key] $dir $gds $top $res > [file rootname $res].log 2>@1 &]
    list $pid $res
}

# The KLayout result of a job started by sramlay::klayout_start (the dict holds it
# as klayout_job): {count rules} or {fail NAME msg}.
proc sramlay::klayout_wait {lay {timeout_s 1500}} {
    lassign [dict get $lay klayout_job] pid res
    set t0 [clock seconds]
    while {![file exists $res]} {
        if {[clock seconds] - $t0 > $timeout_s} {
            catch {exec kill $pid}
            return [list fail SIM_ERROR "KLayout DRC did not finish in $timeout_s s"]
        }
        if {[catch {exec kill -0 $pid}] && ![file exists $res]} {
            return [list fail SIM_ERROR "the KLayout DRC job ended without a result (log: [file rootname $res].log)"]
        }
        after 500
    }
    # the file is written in one piece when the job ends
    after 200
    set r [rp::read_file $res]
    if {[lindex $r 0] eq "ok"} { return [lrange $r 1 end] }
    return $r
}

# Is every drawn shape of the cell inside its boundary?
proc sramlay::inside {boundary drawn} {
    lassign $boundary x1 y1 x2 y2
    lassign $drawn a1 b1 a2 b2
    expr {$a1 >= $x1 - 1e-6 && $b1 >= $y1 - 1e-6 && $a2 <= $x2 + 1e-6 && $b2 <= $y2 + 1e-6}
}

# A post-layout cell for the benches: the extracted subcircuit renamed sram6t_pex,
# wrapped as sram6t with the schematic's pin order (pins matched by name).
# Returns {file sram6t pins}.
proc sramlay::pex_dut {pexfile sch_pins outdir} {
    set text [rp::read_file $pexfile]
    regsub -all {\n\+} $text " " text
    if {![regexp -line -nocase {^\.subckt\s+sram6t\s+(.*)$} $text -> ppins]} {
        rp::fail NETLIST_ERROR "no .subckt sram6t in the extracted netlist $pexfile"
    }
    set ppins [string trim $ppins]
    foreach p $sch_pins {
        if {$p ni $ppins} { rp::fail NETLIST_ERROR "the extracted cell has no pin '$p' (has: $ppins)" }
    }
    regsub -line -nocase {^\.subckt\s+sram6t\s} $text ".subckt sram6t_pex " text
    # the capacitors in one order, whatever order Magic wrote them in (pex::canonical_caps)
    set lines [split $text \n]
    set s [lsearch -regexp -nocase $lines {^\.subckt\s}]
    set e [lsearch -regexp -nocase $lines {^\.ends}]
    set text [join [concat [lrange $lines 0 $s] [pex::canonical_caps [lrange $lines $s+1 $e-1]] [lrange $lines $e end]] \n]
    set mapped {}
    foreach p $ppins { lappend mapped $p }
    append text "\n* the extracted cell with the schematic's pin order\n.subckt sram6t [join $sch_pins { }]\n"
    append text "Xpex [join $mapped { }] sram6t_pex\n.ends\n"
    set f [rp::write_file [file join $outdir sram6t_pex_wrapped.spice] $text]
    list $f sram6t $sch_pins
}

# The 8x8 array with the extracted cell: the schematic array netlist with its own
# sram6t definition removed and the extracted (wrapped) cell included instead.
proc sramlay::pex_array {array_dut pex_cell outdir} {
    lassign $array_dut file cell pins
    set text [rp::read_file $file]
    set out {}
    set skip 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+sram6t\s} $line]} { set skip 1; continue }
        if {$skip} {
            if {[regexp -nocase {^\.ends} $line]} { set skip 0 }
            continue
        }
        lappend out $line
    }
    lappend out ".include \"[lindex $pex_cell 0]\""
    set f [rp::write_file [file join $outdir sram8x8_pex.spice] [join $out \n]\n]
    list $f $cell $pins
}
