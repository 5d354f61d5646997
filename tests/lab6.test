# Lab 6a with the tools: `make lab6` passes on both kits (layout drawn, Magic and
# KLayout DRC clean, LVS clean with no property errors, the four layout rules met),
# and the lab's LVS fails each damage of a copy of those runs' netlists by name and
# fails nothing else: two ports swapped in the stage cell's or the block's .subckt
# line (schematic side and layout side), W and L just past the kit set-up's
# tolerance (each passing just inside it), W one 5 nm grid step past it. The
# planted layout faults are planted by tests/faults.test, with every other fault.
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. lib rp.tcl]
set lab [file join $::rp::root labs lab6 lab.tcl]
source $lab
# the run folder of the short forms below, whose netlists the LVS cases damage
set run test

foreach kit {sky130A ihp-sg13g2} {
    test lab6-short-$kit "the PUF pair layout passes Lab 6's short form on $kit" -body {
        set rc [catch {exec make -s -C $::rp::root lab6 KIT=$kit RUN=$::run 2>@1} out]
        set tsv [rp::read_file [file join $::rp::root build $kit lab6 $::run verdicts.tsv]]
        list [unmet::judge_run $rc [file join $::rp::root build $kit lab6 $::run verdicts.tsv]] \
            [regexp {PASS\t-\tpuf_pair Magic DRC\t0 errors} $tsv] \
            [regexp {PASS\t-\tpuf_pair KLayout DRC\t0 errors} $tsv] \
            [regexp {PASS\t-\tpuf_pair LVS\tmatch, 0 prop. err.} $tsv] \
            [regexp {PASS\t-\tstage4t LVS\tmatch, 0 prop. err.} $tsv] \
            [regexp -all {PASS\t-\tlayout rule: (dummies|guard|mirror|dummy ties)\t} $tsv]
    } -result {{as committed} 1 1 1 1 4}
    # the planted Lab 6 layout faults (labs/lab6/faults.tcl), each caught by the check
    # it is aimed at, are planted by tests/faults.test
}

# ---- LVS on damaged copies, through the lab's own LVS step (lab6::lvs: netgen
# with the kit's set-up, the lab's reader and verdicts) on the netlists of the runs
# above: the extracted layout (layout/puf_pair.spice) and the schematic netlist
# (net/puf_pair.spice). Each copy is damaged one way; the step runs netgen on the
# stage cell and on the block as the lab does. Nothing but LVS reads these
# netlists (DRC and the layout rules read the drawn layout), so a damaged run's
# verdict table is the run's own with its two LVS verdicts replaced: each damage
# must fail exactly LVS, with its cause named, and the run's other verdicts pass.

# The run's netlists: {extracted schematic}.
proc run_netlists {kit} {
    set d [file join $::rp::root build $kit lab6 $::run]
    list [file join $d layout puf_pair.spice] [file join $d net puf_pair.spice]
}

# The lab's LVS step on a pair of netlists in dir: {stage4t-verdict puf_pair-verdict
# failing}, a verdict being {PASS|FAIL value note} and failing the checks that fail
# in the run's verdict table once its LVS verdicts are these.
proc lvs_verdicts {kit dir lay sch} {
    verdict::reset
    lab6::lvs $kit $dir $lay $sch
    set got [lmap v [verdict::all] {list [dict get $v what] [verdict::word $v] [dict get $v value] [dict get $v note]}]
    if {[lsort [lmap g $got {lindex $g 0}]] ne {{puf_pair LVS} {stage4t LVS}}} {
        error "the LVS step recorded other verdicts than the two LVS ones: $got"
    }
    set failing [lmap g $got {expr {[lindex $g 1] eq "FAIL" ? [lindex $g 0] : [continue]}}]
    set tsv [rp::read_file [file join $::rp::root build $kit lab6 $::run verdicts.tsv]]
    foreach line [split $tsv \n] {
        lassign [split $line \t] word - what
        if {[string match "#*" $line] || $line eq "" || [string match "* LVS" $what]} continue
        if {$word ne "PASS"} { lappend failing $what }
    }
    list {*}[lmap g $got {lrange $g 1 3}] $failing
}

# A netlist with the ports a and b of a cell's .subckt line swapped (continuation
# lines included), the cell's body and every instance line untouched.
proc swap_ports {text cell a b} {
    set lines [split $text \n]
    set i [lsearch -regexp $lines "^\\.subckt [string map {[ \\[ ] \\]} $cell]\\s"]
    if {$i < 0} { error "no .subckt $cell" }
    set seen 0
    for {set j $i} {$j == $i || [string match "+*" [lindex $lines $j]]} {incr j} {
        set toks [lmap t [split [lindex $lines $j] " "] {
            expr {$t eq $a ? [incr seen; set b] : $t eq $b ? [incr seen; set a] : $t}
        }]
        lset lines $j [join $toks " "]
    }
    if {$seen != 2} { error "ports $a and $b of $cell: found $seen of 2" }
    join $lines \n
}

# The text of a cell in a netlist, from its .subckt line to its .ends.
proc cell_text {text cell} {
    set at [string first ".subckt $cell " $text]
    if {$at < 0} { error "no .subckt $cell" }
    string range $text $at [expr {[string first ".ends" $text $at] + 4}]
}

# Stage4t's instance inst in the extracted netlist: the generator's device cell it
# is an instance of and the kit model that cell's device line calls, {devcell model}.
proc stage_device {text inst} {
    if {![regexp -line "^X$inst \[^\\n\]* (\\S+)$" [cell_text $text stage4t] -> devcell]} {
        error "no $inst in the extracted stage4t"
    }
    set line [lsearch -inline -regexp [split [cell_text $text $devcell] \n] {^X}]
    list $devcell [lindex [lsearch -all -inline -not [lrange $line 1 end] *=*] end]
}

# The extracted netlist with one property of stage4t's device inst set to factor
# times its value, in the device line of its device cell, which must serve inst
# alone. Returns {text old new}.
proc scale_device {text inst prop factor} {
    set devcell [lindex [stage_device $text $inst] 0]
    set uses [regexp -all -line "^X\\S+ .* $devcell$" [regsub -all {\n\+} $text " "]]
    if {$uses != 1} { error "$devcell serves $uses instances, not $inst alone" }
    set at [string first ".subckt $devcell " $text]
    set cell [cell_text $text $devcell]
    if {![regexp -indices "\\s$prop=(\[0-9.eE+-\]+)" $cell -> num]} { error "no $prop in $devcell" }
    set old [string range $cell {*}$num]
    set new [format %.6g [expr {$old * $factor}]]
    list [string replace $text [expr {$at + [lindex $num 0]}] [expr {$at + [lindex $num 1]}] $new] $old $new
}

# The tolerance the kit's netgen set-up gives a device model on a property, read
# from the set-up itself: its device lists ('set devices', 'lappend devices') and
# the 'property ... tolerance {w 0.01} {l 0.01}' line of the block serving them.
proc setup_tolerance {model prop} {
    set devices {}
    foreach line [split [rp::read_file [kit::path netgen_setup]] \n] {
        if {[regexp {^\s*set devices \{(.*)\}} $line -> l]} { set devices $l }
        if {[regexp {^\s*lappend devices (.*)$} $line -> l]} { lappend devices {*}$l }
        if {$model in $devices && [regexp {\stolerance (.*)$} $line -> t]} {
            set tol [concat {*}$t]
            if {[dict exists $tol $prop]} { return [dict get $tol $prop] }
        }
    }
    error "[kit::path netgen_setup] gives $model no tolerance on $prop"
}

# netgen's measure of two values' difference: relative to their mean.
proc netgen_delta {a b} { expr {2.0 * abs($a - $b) / ($a + $b)} }

# The factor that moves a value by f times the tolerance tol in netgen's measure
# (v' = v (1 + x), 2x / (2 + x) = f tol).
proc tolerance_factor {f tol} { expr {1.0 + 2.0 * $f * $tol / (2.0 - $f * $tol)} }

set ::lvs_pass {PASS {match, 0 prop. err.} {Final result: Circuits match uniquely.}}

foreach kit {sky130A ihp-sg13g2} {
    # two ports swapped in the stage cell's .subckt line: the cell alone still
    # matches (netgen pairs a top cell's pins by name), every instance of it in the
    # ring is rewired (in <-> out), so the block's comparison fails in ring4t and in
    # puf_pair, at its pins too
    foreach side {schematic layout} {
        test lab6-lvs-swap-stage-$side-$kit "LVS on $kit: in and out swapped in the stage cell's .subckt line of the $side netlist fail the block's LVS, named, and nothing else" -body {
            kit::load $kit
            lassign [run_netlists $kit] lay sch
            set d [rp::build_dir $kit lab6 ${::run}_lvs swap_stage_$side]
            if {$side eq "schematic"} {
                set sch [rp::write_file [file join $d sch.spice] [swap_ports [rp::read_file $sch] stage4t in out]]
            } else {
                set lay [rp::write_file [file join $d lay.spice] [swap_ports [rp::read_file $lay] stage4t in out]]
            }
            lassign [lvs_verdicts $kit $d $lay $sch] stage pair failing
            list [lrange $stage 0 1] [lrange $pair 0 1] [regexp {^Final result: Top level cell failed pin matching\. Pins: } [lindex $pair 2]] $failing
        } -result {{PASS {match, 0 prop. err.}} {FAIL {no match (ring4t, puf_pair), 0 prop. err., pins differ}} 1 {{puf_pair LVS}}}
    }

    # two ports swapped in the top cell's .subckt line: netgen pairs the pins by name
    # and matches; the block's pins must stand in the schematic's order (a bench
    # instantiates it by position), which the lab's step holds
    foreach side {schematic layout} {
        test lab6-lvs-swap-top-$side-$kit "LVS on $kit: outa and outb swapped in the block's .subckt line of the $side netlist fail the block's LVS on its pin order, and nothing else" -body {
            kit::load $kit
            lassign [run_netlists $kit] lay sch
            set d [rp::build_dir $kit lab6 ${::run}_lvs swap_top_$side]
            if {$side eq "schematic"} {
                set sch [rp::write_file [file join $d sch.spice] [swap_ports [rp::read_file $sch] puf_pair outa outb]]
            } else {
                set lay [rp::write_file [file join $d lay.spice] [swap_ports [rp::read_file $lay] puf_pair outa outb]]
            }
            lvs_verdicts $kit $d $lay $sch
        } -result [list $::lvs_pass \
                       [list FAIL {match, 0 prop. err., pins differ} "Final result: Circuits match uniquely. Pins: puf_pair pin order: [dict get {
                           schematic {#27 outa/outb, #28 outb/outa} layout {#27 outb/outa, #28 outa/outb}} $side]"] \
                       {{puf_pair LVS}}]
    }

    # W and L of the stage's P device M1 in the extracted layout, moved to 0.9 and
    # 1.1 times the tolerance the kit's set-up gives the device (netgen's measure,
    # relative to the mean of the two values): inside passes, past it is one
    # property error, named, in the stage cell's comparison and in the block's
    foreach prop {w l} {
        test lab6-lvs-$prop-tolerance-$kit "LVS on $kit: [string toupper $prop] of stage4t/M1 at 0.9 times the set-up's tolerance passes, at 1.1 times fails, named, and nothing else" -body {
            kit::load $kit
            lassign [run_netlists $kit] lay sch
            set text [rp::read_file $lay]
            set tol [setup_tolerance [lindex [stage_device $text M1] 1] $prop]
            set out [list $tol]
            foreach f {0.9 1.1} {
                lassign [scale_device $text M1 $prop [tolerance_factor $f $tol]] damaged old new
                set d [rp::build_dir $kit lab6 ${::run}_lvs ${prop}_$f]
                set copy [rp::write_file [file join $d lay.spice] $damaged]
                lappend out [format %.2f [expr {[netgen_delta $old $new] / $tol}]] [lvs_verdicts $kit $d $copy $sch]
            }
            set out
        } -result [list 0.01 0.90 [list $::lvs_pass $::lvs_pass {}] \
                       1.10 [list [list FAIL "match, 1 prop. err. ($prop)" {Final result: Circuits match uniquely.}] \
                                 [list FAIL "match, 1 prop. err. ($prop)" {Final result: Circuits match uniquely.}] \
                                 {{stage4t LVS} {puf_pair LVS}}]]
    }

    # W on the schematic side, as a student's resized stage arrives (DESIGN=
    # stage4t.sch, netlisted with the block by xschem) against the layout drawn at
    # the reference width: the last step of the 5 nm grid both kits draw on that
    # stays inside the set-up's tolerance passes, the next one is a property error
    test lab6-lvs-w-grid-step-$kit "LVS on $kit: W of stage4t/M1 one 5 nm grid step inside the set-up's tolerance passes, the next step fails, named" -body {
        kit::load $kit
        lassign [run_netlists $kit] lay
        set src [netlist::reference_sch stage4t]
        set text [rp::read_file $src]
        regexp -start [string first "name=M1\n" $text] {\m[Ww]=([0-9.]+)} $text -> w
        set tol [setup_tolerance [lindex [stage_device [rp::read_file $lay] M1] 1] w]
        set k 0
        while {[netgen_delta $w [expr {$w + ($k + 1) * 0.005}]] <= $tol} { incr k }
        if {$k == 0} { error "no 5 nm step of W = $w um stays inside the tolerance $tol" }
        set out [list $w]
        foreach step [list [expr {$k * 0.005}] [expr {($k + 1) * 0.005}]] {
            set d [rp::build_dir $kit lab6 ${::run}_lvs w_grid_$step]
            rp::write_file [file join $d stage4t.sch] [fault::resize $text M1 [expr {($w + $step) / $w}]]
            file copy -force [file rootname $src].sym [file join $d stage4t.sym]
            set sch [lindex [netlist::dut puf_pair [file join $d stage4t.sch] [file join $d net]] 0]
            lappend out [format %g [expr {$step * 1000}]] [format %.2f [expr {100 * [netgen_delta $w [expr {$w + $step}]]}]] \
                [lmap v [lrange [lvs_verdicts $kit $d $lay $sch] 0 1] {lrange $v 0 1}]
        }
        set out
    } -result [list {*}[dict get {
        sky130A {1.05 10 0.95 {{PASS {match, 0 prop. err.}} {PASS {match, 0 prop. err.}}}
                 15 1.42 {{FAIL {match, 1 prop. err. (w)}} {FAIL {match, 1 prop. err. (w)}}}}
        ihp-sg13g2 {0.84 5 0.59 {{PASS {match, 0 prop. err.}} {PASS {match, 0 prop. err.}}}
                    10 1.18 {{FAIL {match, 1 prop. err. (w)}} {FAIL {match, 1 prop. err. (w)}}}}
    } $kit]]
}

cleanupTests
