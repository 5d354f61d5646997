# Lab 6a: layout of the 4T stage and of the whole RO PUF pair in Magic Tcl.
# Draws the layout from its scripts (design/common/mag, the kit's items in
# kits/<kit>.tcl, device sizes from the schematics), then grades it:
#   Magic DRC, drc(full) on the flattened cell ......... stage4t, puf_pair
#   KLayout DRC, the kit's deck ......................... puf_pair (stage4t too in the full form)
#   netgen LVS against the xschem netlist ............... stage4t, puf_pair
#   layout rules (labs/lab6/layout_rules.tcl) ........... dummies, guard rings, mirror,
#                                                         dummy ties (extracted)
# and reports areas and runtimes.
#
#   tclsh labs/lab6/lab.tcl KIT=sky130A [FORM=short|full] [DESIGN=x.sch|edit.tcl]
#                           [RUN=name] [CHECKS=all|magic,klayout,lvs,rules] [DOCS=0|1]
#   tclsh labs/lab6/lab.tcl KIT=sky130A VIEW=pex [FORM=..] [PARTS=..]   Lab 6b (pex.tcl)
# DESIGN=cell.sch replaces a schematic cell (the layout follows its sizes, LVS
# compares against it); DESIGN=edit.tcl is a Magic Tcl edit applied to the drawn
# puf_pair before it is saved and checked (how planted layout faults arrive).
# DOCS=1 also writes the PNG renders into labs/lab6/docs.
source [file join [file dirname [info script]] .. .. lib rp.tcl]

namespace eval lab6 {
    variable here [file dirname [file normalize [info script]]]
    variable leaves {inv nand2 cbdrv nor2 stage4t dummy4t}
    variable own {inv nand2 cbdrv nor2 stage4t dummy4t ring4t puf_pair}
    variable all_checks {magic klayout lvs rules}
}

proc lab6::checks {text} {
    variable all_checks
    if {$text eq "all"} { return $all_checks }
    set c [split $text ,]
    foreach x $c { if {$x ni $all_checks} { rp::fail BAD_INPUT "CHECKS: unknown check '$x' (known: all $all_checks)" } }
    return $c
}

proc lab6::run {opts} {
    variable leaves
    variable here
    set kit [kit::load [dict get $opts KIT]]
    spec::load
    verdict::reset
    set form [dict get $opts FORM]
    set run [dict get $opts RUN]
    set checks [lab6::checks [dict get $opts CHECKS]]
    if {![string is boolean -strict [dict get $opts DOCS]]} { rp::fail BAD_INPUT "DOCS must be 0 or 1" }
    set design [dict get $opts DESIGN]
    set edit ""
    set sch_design ""
    if {$design ne ""} {
        switch -- [file extension $design] {
            .tcl {
                if {![file exists $design]} { rp::fail BAD_INPUT "DESIGN $design not found" }
                set edit [file normalize $design]
            }
            .sch {
                # a hand-in replaces the pair or a cell of it
                netlist::check_design $design puf_pair
                set sch_design $design
            }
            default { rp::fail BAD_INPUT "DESIGN must be a schematic (.sch) or a layout edit (.tcl), got $design" }
        }
    }

    # the options are sound: the run's folder is cleared only now
    set out [rp::build_dir $kit lab6 $run]
    set lay [file join $out layout]
    file delete -force $lay
    file mkdir $lay
    set times [dict create]

    # ---- schematic netlist: the LVS reference and the device sizes of the layout
    rp::say "Lab 6 on $kit ($form form): netlisting puf_pair"
    set t0 [clock milliseconds]
    lassign [netlist::dut puf_pair $sch_design [file join $out net]] sch cell pins
    set sizes [layout::sizes $sch $leaves]
    dict set times netlist [lab6::secs $t0]

    # ---- draw
    rp::say "drawing the layout (Magic, device generators of $kit)"
    set t0 [clock milliseconds]
    set body [layout::preamble $sizes]
    append body "foreach c {$leaves ring4t puf_pair} { cells::\$c }\n"
    if {$edit ne ""} {
        append body "lay::edit puf_pair\n[list source $edit]\n"
    }
    append body {
        lay::edit puf_pair
        writeall force
        foreach c {stage4t puf_pair} { load $c; gds write $c.gds }
        foreach c {stage4t ring4t puf_pair} {
            set d [dict get $lay::cells $c]
            puts "@RP area_$c [dict get $d w] [dict get $d h]"
        }
        puts "@RP devices_stage4t [llength [dict get $lay::cells stage4t devices]]"
    }
    set text [layout::magic $lay draw $body]
    set v [layout::values $text]
    dict set times draw [lab6::secs $t0]
    set areas [dict create]
    foreach c {stage4t ring4t puf_pair} {
        lassign [dict get $v area_$c] w h
        dict set areas $c [list $w $h [expr {$w * $h}]]
    }

    # ---- Magic DRC, full style, on flattened copies
    if {"magic" in $checks} {
        rp::say "Magic DRC, drc(full), flattened"
        set t0 [clock milliseconds]
        foreach c {stage4t puf_pair} {
            set body "load $c\nflatten ${c}_flat\n[layout::magic_drc_tcl ${c}_flat]"
            try {
                lassign [layout::drc_result [layout::magic $lay drc_$c $body]] n rules
                verdict::check lab6 $kit "$c Magic DRC" "drc(full), flat" "$n errors" "0 errors" [expr {$n == 0}] \
                    [lab6::first_rules $rules]
            } trap {RP} {msg o} {
                verdict::failure lab6 $kit - "$c Magic DRC" "drc(full), flat" [dict get $o -errorcode] $msg
            }
        }
        dict set times magic_drc [lab6::secs $t0]
    }

    # ---- KLayout DRC, the kit's deck
    if {"klayout" in $checks} {
        set cells [expr {$form eq "full" ? {stage4t puf_pair} : {puf_pair}}]
        foreach c $cells {
            rp::say "KLayout DRC ($kit deck) on $c"
            set t0 [clock milliseconds]
            set cond [lab6::klayout_cond]
            try {
                lassign [layout::klayout_drc [file join $out klayout_$c] [file join $lay $c.gds] $c] n rules
                verdict::check lab6 $kit "$c KLayout DRC" $cond "$n errors" "0 errors" [expr {$n == 0}] \
                    [lab6::first_rules $rules]
            } trap {RP} {msg o} {
                verdict::failure lab6 $kit - "$c KLayout DRC" $cond [dict get $o -errorcode] $msg
            }
            dict set times klayout_$c [lab6::secs $t0]
        }
    }

    # ---- extraction and LVS
    if {"lvs" in $checks} {
        rp::say "extracting puf_pair, netgen LVS against the schematic"
        set t0 [clock milliseconds]
        try {
            layout::magic $lay extract [layout::magic_extract_tcl puf_pair]
            dict set times extract [lab6::secs $t0]
            set times [dict merge $times [lab6::lvs $kit $out [file join $lay puf_pair.spice] $sch]]
        } trap {RP} {msg o} {
            verdict::failure lab6 $kit - "puf_pair LVS" "netgen" [dict get $o -errorcode] $msg
        }
    }

    # ---- layout rules
    if {"rules" in $checks} {
        rp::say "layout rules (Magic Tcl): dummies, guard rings, mirror, dummy ties"
        set t0 [clock milliseconds]
        set g [kit::get layout]
        set cfg [dict create top puf_pair ring ring4t dummy dummy4t stage stage4t \
                     guard_diff [dict get $g guard diff] guard_metal [dict get $g guard metal] \
                     max_gap [expr {int(round(200 * (2 * [dict get $g rules gr_gap] + [dict get $g rules tap_h])))}] \
                     rails {vdd vss} extract_style [dict get [kit::get layout_flow] extract_style]]
        set body "[list source [file join $here layout_rules.tcl]]\n[list set ::rules::cfg $cfg]\nrules::run\n"
        try {
            set text [layout::magic $lay rules $body]
            set seen {}
            foreach line [split $text \n] {
                if {[regexp {^@RULE (.+?) (PASS|FAIL) (.*)$} $line -> name res detail]} {
                    lappend seen $name
                    verdict::check lab6 $kit "layout rule: $name" "puf_pair" $res "PASS" [expr {$res eq "PASS"}] $detail
                }
            }
            foreach name {dummies guard mirror {dummy ties}} {
                if {$name ni $seen} {
                    verdict::failure lab6 $kit - "layout rule: $name" "puf_pair" {RP MEAS_FAILED} "the rule script printed no verdict"
                }
            }
        } trap {RP} {msg o} {
            verdict::failure lab6 $kit - "layout rule: script" "puf_pair" [dict get $o -errorcode] $msg
        }
        dict set times rules [lab6::secs $t0]
    }

    # ---- views (a run restricted to some checks, e.g. a planted fault's, draws none)
    set t0 [clock milliseconds]
    set pngs {}
    if {[llength $checks] == [llength $lab6::all_checks] || [dict get $opts DOCS]} {
        try {
            set h [lindex [dict get $areas puf_pair] 1]
            lappend pngs [layout::render [file join $lay stage4t.gds] stage4t [file join $out stage4t.png] 500]
            lappend pngs [layout::render [file join $lay puf_pair.gds] puf_pair [file join $out puf_pair.png] 1800]
            lappend pngs [layout::render [file join $lay puf_pair.gds] puf_pair [file join $out puf_pair_end.png] 1200 \
                              [list 0 0 [expr {$h * 2.2}] $h]]
            if {[dict get $opts DOCS]} {
                set docs [file join $here docs]
                file mkdir $docs
                foreach p $pngs { file copy -force $p [file join $docs ${kit}_[file tail $p]] }
            }
        } trap {RP} {msg o} {
            rp::say "note: no render ($msg)"
        }
    }
    dict set times render [lab6::secs $t0]

    verdict::print "Lab 6 verdicts, $kit"
    lab6::print_areas $areas $times
    verdict::write_tsv [file join $out verdicts.tsv]
    lab6::write_report $kit $form $areas $times [file join $out report.md]
    return [verdict::exit_code]
}

proc lab6::secs {t0} { format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}] }

proc lab6::first_rules {rules} {
    if {[llength $rules] == 0} { return "" }
    set t [join [lrange $rules 0 2] "; "]
    if {[llength $rules] > 3} { append t "; ..." }
    return $t
}

proc lab6::klayout_cond {} {
    set deck [file tail [kit::get klayout_drc]]
    if {[kit::key] eq "sky130A"} { return "$deck feol beol offgrid" }
    return "$deck full + antenna, no density"
}

# netgen LVS of the extracted layout (lay_spice) against the schematic netlist, in
# folders under dir: the stage cell alone, then the block. One verdict each; returns
# their times. The block's pins must also stand in the schematic's order (a bench
# instantiates the extracted block by position); a leaf cell's pin order is each
# netlist's own, and a swap in it shows in its parent's connections.
proc lab6::lvs {kit dir lay_spice sch_spice} {
    variable own
    set times [dict create]
    foreach c {stage4t puf_pair} {
        set t1 [clock milliseconds]
        set d [file join $dir lvs_$c]
        file mkdir $d
        set r [layout::lvs $d $lay_spice $c $sch_spice $c $own [expr {$c eq "puf_pair"}]]
        lab6::lvs_verdict $kit $c $r
        dict set times lvs_$c [lab6::secs $t1]
    }
    return $times
}

# One LVS verdict; a failure names its cause: the cells that do not match, the
# properties in error (w, l, ...), the pins that differ, an own cell left a black box.
proc lab6::lvs_verdict {kit c r} {
    set m [dict get $r match]; set pe [dict get $r property_errors]
    set pins [dict get $r pins_ok]; set bb [dict get $r black_boxes]
    set ok [expr {$m && $pe == 0 && $pins && [llength $bb] == 0}]
    set val [expr {$m ? "match" : "no match"}]
    if {[llength [dict get $r unmatched]]} { append val " ([join [dict get $r unmatched] {, }])" }
    append val ", $pe prop. err."
    if {$pe} { append val " ([join [dict get $r properties] {, }])" }
    if {!$pins} { append val ", pins differ" }
    if {[llength $bb]} { append val ", black boxes: $bb" }
    set note [dict get $r summary]
    if {!$pins} { append note " Pins: [join [lrange [dict get $r pin_errors] 0 3] {; }]" }
    verdict::check lab6 $kit "$c LVS" "netgen, W/L, pins" $val "match, 0 prop. err." $ok $note
}

proc lab6::print_areas {areas times} {
    rp::say "\nAreas"
    dict for {c a} $areas {
        lassign $a w h s
        rp::say [format "  %-9s %8.2f um x %6.2f um = %9.1f um^2" $c $w $h $s]
    }
    rp::say "Runtimes (s): [join [lmap {k v} $times {string cat $k " " $v}] {, }]"
}

proc lab6::write_report {kit form areas times path} {
    set md "# Lab 6a results, $kit ($form form)\n\n"
    append md "Generated by `make lab6 KIT=$kit FORM=$form`. Layout drawn by Magic from "
    append md "design/common/mag (device generators of the kit), checked as below.\n\n"
    append md "| cell | width (um) | height (um) | area (um^2) |\n|---|---|---|---|\n"
    dict for {c a} $areas {
        lassign $a w h s
        append md [format "| %s | %.2f | %.2f | %.1f |\n" $c $w $h $s]
    }
    append md "\n| verdict | check | condition | value | limit | note |\n|---|---|---|---|---|---|\n"
    foreach v [verdict::all] {
        append md [format "| %s | %s | %s | %s | %s | %s |\n" [expr {[dict get $v pass] ? "PASS" : "FAIL"}] \
            [dict get $v what] [dict get $v cond] [dict get $v value] [dict get $v limit] [dict get $v note]]
    }
    append md "\n[expr {[llength [verdict::all]] - [verdict::failed]}] passed, [verdict::failed] failed\n"
    append md "\n| step | seconds |\n|---|---|\n"
    dict for {k v} $times { append md "| $k | $v |\n" }
    rp::write_file $path $md
}

# sourced by another script (a test reading the lab's procs): no run
if {![info exists ::argv0] || [file normalize [info script]] ne [file normalize $::argv0]} return

rp::main {
    # VIEW=pex (or pex_c): Lab 6b, the post-layout re-run (labs/lab6/pex.tcl)
    set view ""
    regexp {(?:^| )VIEW=(\S+)} $argv -> view
    if {$view ni {"" schematic}} {
        source [file join $lab6::here pex.tcl]
        set opts [rp::options $argv {KIT sky130A FORM short DESIGN "" VIEW "" RUN pex PARTS ""}]
        if {[dict get $opts DESIGN] ne ""} { rp::fail BAD_INPUT "VIEW=$view extracts the reference layout; DESIGN is not taken here" }
        exit [pexlab::run $opts]
    }
    set opts [rp::options $argv {KIT sky130A FORM short DESIGN "" VIEW "" RUN reference CHECKS all DOCS 0}]
    exit [lab6::run $opts]
}
