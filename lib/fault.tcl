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
#           (default: all of kits). The lab-set specification's planted faults keep both kits; a fault
#           the project adds to prove a grader that the lab-set specification's list already proves
#           on both kits is planted in CI on one kit, make faults plants it on all.
#   edit:   {resize INST FACTOR} scales the width of device INST in a copy of cell
#           {subst {OLD NEW ..}} replaces text in a copy of cell's schematic
#           {layout SCRIPT} a Magic Tcl edit applied to the drawn layout of cell before
#           it is saved and checked (the lab sources it with the cell open for editing;
#           the generator's procs and named rectangles, lay::anchor, are at hand)
#   expect: {row ROW}, {failure NAME} or {what GLOB}: what must show as FAIL in the
#           verdicts, beyond what the reference itself fails (a failure the unmet list
#           covers, spec/unmet.tcl, does not catch a fault); {all {EXPECT ...}}: every
#           one of them must. A fault of the lab-set specification that its grader does not catch yet
#           stands on the unmet list; it is planted all the same.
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

# Does a lab's verdicts.tsv show the expected failure? The reference's own
# failures never catch a fault: a failure the unmet list covers (declared:
# unmet::load_declared) counts only where the planted run's figure differs from
# every committed figure of that verdict (committed: unmet::results), e.g. a
# uniformity the fault drives to 100 % where the reference's short sample already
# fails at 61 %.
proc fault::caught {tsv expect {declared {}} {committed {}}} {
    if {![file exists $tsv]} { return 0 }
    lassign $expect kind want
    if {$kind eq "all"} {
        if {[llength $want] == 0} { return 0 }
        foreach e $want { if {![fault::caught $tsv $e $declared $committed]} { return 0 } }
        return 1
    }
    if {$kind ni {row failure what}} { rp::fail BAD_INPUT "fault expectation '$kind' is not row, failure, what or all" }
    set ref [unmet::failures $committed]
    foreach v [unmet::failures [list [unmet::read_tsv $tsv]]] {
        set listed 0
        foreach e $declared { if {[unmet::covers $e $v]} { set listed 1; break } }
        if {$listed && [fault::as_reference $v $ref]} continue
        switch -- $kind {
            row     { if {[dict get $v row] eq $want} { return 1 } }
            failure { if {[dict get $v value] eq $want} { return 1 } }
            what    { if {[string match $want [dict get $v what]]} { return 1 } }
        }
    }
    return 0
}

# A failing verdict that the reference itself gives: the same figure, condition
# and printed value among the committed failures.
proc fault::as_reference {v ref} {
    foreach r $ref {
        set same 1
        foreach k {lab kit view row what cond value} { if {[dict get $r $k] ne [dict get $v $k]} { set same 0; break } }
        if {$same} { return 1 }
    }
    return 0
}

# Is a fault on the unmet list (not caught yet) for a kit?
proc fault::listed {declared name kit} {
    foreach e $declared {
        if {[dict get $e kind] eq "fault" && [dict get $e id] eq $name && [dict get $e kit] eq $kit} { return 1 }
    }
    return 0
}
