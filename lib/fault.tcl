# Planted faults. A fault is a small declared edit of a copy of a reference
# (a device resized in a schematic, a bench input such as a challenge, later a
# layout-script edit), handed to the same grader as any student design. It is
# caught only if the grader exits non-zero AND the named check fails.
namespace eval fault {
    variable list {}
}

# fault::declare name {lab .. what .. kits .. ci .. args {..} design {cell .. edit {..}} expect {..}}
#   kits:   where it can be planted (default: every kit); make faults plants it on each
#   ci:     the kits CI's run (make faults SET=ci, tests/faults.test) plants it on
#           (default: all of kits). The brief's planted faults keep both kits; a fault
#           the project adds to prove a grader that the brief's list already proves
#           on both kits is planted in CI on one kit, make faults plants it on all.
#   edit:   {resize INST FACTOR} scales the width of device INST in a copy of cell
#           {subst {OLD NEW ..}} replaces text in a copy of cell's schematic
#           {layout SCRIPT} a Magic Tcl edit applied to the drawn layout of cell before
#           it is saved and checked (the lab sources it with the cell open for editing;
#           the generator's procs and named rectangles, lay::anchor, are at hand)
#   expect: {row ROW}, {failure NAME} or {what GLOB}: what must show as FAIL in the
#           verdicts; {all {EXPECT ...}}: every one of them must;
#           {holds ROW}: a fault the brief expected to fail that the physics of this
#           design withstands: the grader must exit 0 with ROW measured and PASS (the
#           numbers and the reason are in the lab's results); shown as HOLDS, never
#           as caught
proc fault::declare {name body} {
    variable list
    foreach need {lab what expect} {
        if {![dict exists $body $need]} { error "fault $name lacks '$need'" }
    }
    set f [dict merge [dict create name $name kits [kit::known] args {} design {}] $body]
    if {![dict exists $f ci]} { dict set f ci [dict get $f kits] }
    foreach k [dict get $f ci] {
        if {$k ni [dict get $f kits]} { error "fault $name: ci kit $k is not among its kits" }
    }
    lappend list $f
}

proc fault::load_all {} {
    variable list
    set list {}
    foreach f [lsort [glob -nocomplain [file join $::rp::root labs * faults.tcl]]] {
        namespace eval ::fault [list source $f]
    }
    return $list
}

# Scale the width of one device instance in xschem schematic text; both kits'
# attribute styles (W=0.84 and w=0.84u). An edit that changes nothing is an error.
proc fault::resize {text inst factor} {
    set at [string first "name=$inst\n" $text]
    if {$at < 0} { set at [string first "name=$inst " $text] }
    if {$at < 0 || ![regexp -start $at -indices {\m[Ww]=([0-9.]+)} $text -> num]} {
        rp::fail BAD_INPUT "fault edit: no device $inst with a width in the schematic"
    }
    set old [string range $text {*}$num]
    set new [format %g [expr {$old * $factor}]]
    string replace $text {*}$num $new
}

# Replace text in a schematic: pairs {OLD NEW ..}, every OLD must be there (an
# edit that changes nothing is an error). Adds or rewires instances, e.g. an
# extra cell inserted after the header line "E {}".
proc fault::subst {text pairs cell} {
    foreach {old new} $pairs {
        if {[string first $old $text] < 0} { rp::fail BAD_INPUT "fault edit: '$old' is not in $cell" }
        set text [string map [list $old $new] $text]
    }
    return $text
}

# Write the faulty copy of a reference cell (and its symbol) into dir.
proc fault::make_design {design dir} {
    set cell [dict get $design cell]
    set edit [dict get $design edit]
    if {[lindex $edit 0] eq "layout"} {
        # a layout edit: the lab's DESIGN= takes the Magic Tcl file itself
        file mkdir $dir
        return [rp::write_file [file join $dir ${cell}_edit.tcl] \
            "# planted layout fault: edit of $cell after it is drawn\n[lindex $edit 1]\n"]
    }
    set src [netlist::reference_sch $cell]
    set text [rp::read_file $src]
    set edit [dict get $design edit]
    switch -- [lindex $edit 0] {
        resize { set text [fault::resize $text [lindex $edit 1] [lindex $edit 2]] }
        subst  { set text [fault::subst $text [lindex $edit 1] $cell] }
        default { rp::fail BAD_INPUT "unknown fault edit '[lindex $edit 0]'" }
    }
    file mkdir $dir
    rp::write_file [file join $dir $cell.sch] $text
    file copy -force [file rootname $src].sym [file join $dir $cell.sym]
    return [file join $dir $cell.sch]
}

# Read a lab's verdicts.tsv: lines  pass<TAB>row<TAB>what<TAB>value<TAB>note
proc fault::caught {tsv expect} {
    if {![file exists $tsv]} { return 0 }
    lassign $expect kind want
    if {$kind eq "holds"} { return [fault::row_passes $tsv $want] }
    if {$kind eq "all"} {
        if {[llength $want] == 0} { return 0 }
        foreach e $want { if {![fault::caught $tsv $e]} { return 0 } }
        return 1
    }
    foreach line [split [rp::read_file $tsv] \n] {
        set f [split $line \t]
        if {[llength $f] < 5 || [lindex $f 0] ne "FAIL"} continue
        switch -- $kind {
            row     { if {[lindex $f 1] eq $want} { return 1 } }
            failure { if {[lindex $f 3] eq $want} { return 1 } }
            what    { if {[string match $want [lindex $f 2]]} { return 1 } }
        }
    }
    return 0
}

# A row measured and PASS in a verdicts file (and no FAIL of it).
proc fault::row_passes {tsv row} {
    set pass 0
    foreach line [split [rp::read_file $tsv] \n] {
        set f [split $line \t]
        if {[llength $f] < 5 || [lindex $f 1] ne $row} continue
        if {[lindex $f 0] eq "FAIL"} { return 0 }
        if {[lindex $f 0] eq "PASS"} { set pass 1 }
    }
    return $pass
}
