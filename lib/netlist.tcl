# xschem netlisting of a design under test. The library search path is
#   [design override folder] design/<kit>/xschem design/common/xschem <kit's xschem libs>
# so a student's (or a planted fault's) cell of the same name replaces the
# reference cell, and kit-neutral compositions (the rings) pick the leaf
# cells of the loaded kit.
namespace eval netlist {}

proc netlist::search_path {{override ""}} {
    set dirs {}
    if {$override ne ""} { lappend dirs [file normalize $override] }
    lappend dirs [file join $::rp::root design [kit::key] xschem] [file join $::rp::root design common xschem]
    return $dirs
}

# Path of the reference schematic of a cell (kit leaf cells first).
proc netlist::reference_sch {cell} {
    foreach d [netlist::search_path] {
        set f [file join $d $cell.sch]
        if {[file exists $f]} { return $f }
    }
    rp::fail NETLIST_ERROR "no reference schematic for cell '$cell' in kit [kit::key]"
}

# The cells a reference top instantiates, at every depth: each symbol placed in
# a schematic whose schematic is drawn in design/ (the kit's devices and the pin
# symbols are no cells a design can replace). A symbol placed by a path
# (sky130_fd_pr/nfet_01v8.sym) is the kit's, never a cell of ours.
proc netlist::cells_under {top} {
    set seen {}
    set todo [list $top]
    while {[llength $todo]} {
        set todo [lassign $todo cell]
        set text [rp::read_file [netlist::reference_sch $cell]]
        foreach {- sub} [regexp -all -line -inline {^C \{([^/{}]+)\.sym\}} $text] {
            if {$sub in $seen || ![netlist::is_reference_cell $sub]} continue
            lappend seen $sub
            lappend todo $sub
        }
    }
    lsort $seen
}

proc netlist::is_reference_cell {cell} {
    foreach d [netlist::search_path] {
        if {[file exists [file join $d $cell.sch]]} { return 1 }
    }
    return 0
}

# DESIGN= must replace something the lab simulates: the schematic's name is one
# of the lab's tops (those it simulates in this run) or a cell under one of them.
# A hand-in named otherwise would only join the symbol search path, unused, and
# the reference would be graded as the student's: refused by name, before any
# simulation. Returns the tops the design changes ("" for the reference).
proc netlist::check_design {design tops} {
    if {$design eq "" || $design eq "reference" || [file extension $design] ne ".sch"} { return {} }
    if {![file isfile $design]} { rp::fail BAD_INPUT "DESIGN $design: no such schematic" }
    set cell [file rootname [file tail $design]]
    set changed {}
    set placed 0
    set known $tops
    foreach top $tops {
        set under [netlist::cells_under $top]
        if {$cell eq $top || $cell in $under} { lappend changed $top }
        if {$cell in $under} { set placed 1 }
        foreach c $under { if {$c ni $known} { lappend known $c } }
    }
    if {[llength $changed] == 0} {
        rp::fail BAD_INPUT "DESIGN $design replaces no cell of what this run simulates: '$cell' is none of\
            [join $tops {, }] nor a cell inside them ([join [lsort [lrange $known [llength $tops] end]] {, }]).\
            Name the schematic, and its .sym beside it, after the cell it replaces"
    }
    # a cell placed inside another is found by its symbol, from the design's folder
    if {$placed && ![file exists [file join [file dirname $design] $cell.sym]]} {
        rp::fail BAD_INPUT "DESIGN $design replaces cell '$cell' inside [join $changed {, }]: put $cell.sym beside it"
    }
    return $changed
}

# Resolve DESIGN= for a lab whose top cell is $top: returns {sch override_dir}.
# DESIGN named like the top cell replaces it; any other cell name replaces that
# sub-cell of the reference top (its .sym must sit beside it).
proc netlist::resolve_design {top design} {
    if {$design eq "" || $design eq "reference"} { return [list [netlist::reference_sch $top] ""] }
    if {![file exists $design] || [file extension $design] ne ".sch"} {
        rp::fail BAD_INPUT "DESIGN '$design' is not an xschem .sch file"
    }
    set dir [file dirname [file normalize $design]]
    set cell [file rootname [file tail $design]]
    if {$cell eq $top} { return [list [file normalize $design] $dir] }
    if {![file exists [file join $dir $cell.sym]]} {
        rp::fail BAD_INPUT "DESIGN $design replaces sub-cell '$cell' of $top: put $cell.sym beside it"
    }
    return [list [netlist::reference_sch $top] $dir]
}

# Netlist one schematic as a .subckt into outdir; returns {file cell pins}.
proc netlist::xschem {sch outdir {override ""}} {
    rp::need_tool xschem
    file mkdir $outdir
    set cell [file rootname [file tail $sch]]
    set out [file join $outdir $cell.spice]
    file delete -force $out
    set libs [join [netlist::search_path $override] :]
    set tcl "set XSCHEM_LIBRARY_PATH \"$libs:\$XSCHEM_LIBRARY_PATH\"; set top_is_subckt 1"
    # one xschem at a time: parallel runs fight over ~/.xschem (two first runs in an
    # empty HOME both create it, and one exits with an error and no netlist)
    rp::with_lock [file join $::rp::root build .xschem.lock] {
        set rc [catch {exec xschem -n -s -q -x --rcfile [kit::path xschemrc] --tcl $tcl \
                           -o $outdir -N $cell.spice $sch 2>@1} msg]
    } 600
    if {![file exists $out]} { rp::fail NETLIST_ERROR "xschem wrote no netlist for $sch: $msg" }
    set text [rp::read_file $out]
    if {[regexp -line {^\*.*IS MISSING.*$} $text miss]} {
        rp::fail NETLIST_ERROR "$sch: a symbol is missing ($miss)"
    }
    netlist::check_subckts $text $sch
    set pins [netlist::pins $text $cell]
    return [list $out $cell $pins]
}

# Every .subckt must hold at least one element: an empty one means a schematic
# was not found beside its symbol and the devices were silently dropped.
proc netlist::check_subckts {text what} {
    set cell ""
    set count 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> c]} { set cell $c; set count 0; continue }
        if {[regexp -nocase {^\.ends} $line]} {
            if {$count == 0} { rp::fail NETLIST_ERROR "$what: cell '$cell' is empty (schematic missing beside its symbol?)" }
            set cell ""
            continue
        }
        if {$cell ne "" && [regexp {^[A-Za-z]} $line]} { incr count }
    }
}

proc netlist::pins {text cell} {
    # join SPICE continuation lines first
    regsub -all {\n\+} $text " " text
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\.subckt\\s+[string map {[ \\[ ] \\]} $cell]\\s+(.*)\$" $line -> pins]} {
            return [string trim $pins]
        }
    }
    rp::fail NETLIST_ERROR "no .subckt $cell in netlist"
}

# Netlist the design under test of a lab: returns {file cell pins}.
proc netlist::dut {top design outdir} {
    lassign [netlist::resolve_design $top $design] sch override
    netlist::xschem $sch $outdir $override
}

# Instance line connecting a subckt by pin name: conn is a dict pin -> net.
# A pin the bench needs but the design lacks is a BAD_INPUT, named.
proc netlist::instance {name cell pins conn} {
    set nets {}
    foreach p $pins {
        if {![dict exists $conn $p]} { rp::fail BAD_INPUT "bench does not know pin '$p' of $cell" }
        lappend nets [dict get $conn $p]
    }
    dict for {p n} $conn {
        if {$p ni $pins} { rp::fail BAD_INPUT "design $cell has no pin '$p' (has: $pins)" }
    }
    return "$name $nets $cell"
}

# Devices of each subckt of a netlist: dict cell -> {inst {type w_um l_um} ...}.
proc netlist::devices {file} {
    set text [rp::read_file $file]
    regsub -all {\n\+} $text " " text
    set cells [dict create]
    set cell ""
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> cell]} { dict set cells $cell {}; continue }
        if {[regexp -nocase {^\.ends} $line]} { set cell ""; continue }
        if {$cell eq ""} continue
        set d [kit::parse_device $line]
        if {$d ne ""} { dict set cells $cell [lindex $d 0] [lrange $d 1 end] }
    }
    return $cells
}

# {type w_um l_um} of instance inst in cell, or a named failure.
proc netlist::device {devices cell inst} {
    if {![dict exists $devices $cell $inst]} {
        rp::fail BAD_INPUT "design has no device $inst in cell $cell (the hand model needs it)"
    }
    dict get $devices $cell $inst
}

# The design under test in a view: schematic (xschem netlist) or pex (the block
# extracted from its layout with R and C, lib/pex.tcl; pex_c: C only). Returns
# {file cell pins}; the extracted netlist keeps the schematic's pins and net names,
# so a bench takes either view unchanged.
proc netlist::view {top view outdir {design ""}} {
    switch -- $view {
        "" - schematic { netlist::dut $top $design $outdir }
        pex   { pex::extract $top $outdir rc $design }
        pex_c { pex::extract $top $outdir c $design }
        default { rp::fail BAD_INPUT "VIEW must be schematic, pex or pex_c, got '$view'" }
    }
}
