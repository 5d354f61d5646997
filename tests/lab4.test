# Lab 4 with the simulator, the short form on both kits: every verdict the
# idle |VGS| row gives is present in verdicts.tsv with its expected outcome
# (every PMOS of the ring loop held, per ring, class and temperature: the 4T
# ring's stages and the inverter after its enable gate pass, its enable gate
# fails with |VGS| near VDD, the gated ring's inverters pass; nothing else is
# held to the row), the aging reaching the devices, the NBTI anchor on SG13G2,
# the aged population complete for the three pairs, and the report listing
# which PMOS are held and which reported.
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. lib rp.tcl]
set lab [file join $::rp::root labs lab4 lab.tcl]

# One run per kit, shared by the tests: {rc output dir}.
proc lab4_run {kit} {
    global lab4_runs lab
    if {![info exists lab4_runs($kit)]} {
        set rc [catch {exec tclsh $lab KIT=$kit RUN=test 2>@1} out]
        set lab4_runs($kit) [list $rc $out [file join $::rp::root build $kit lab4 test]]
    }
    return $lab4_runs($kit)
}

# The verdict lines of a verdicts.tsv: {verdict row what value cond note} each
# (a "#" line is the head; columns after the sixth are left out).
proc verdict_lines {file} {
    set out {}
    foreach line [split [rp::read_file $file] \n] {
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lappend out [lrange [split $line \t] 0 5]
    }
    return $out
}

# The lines whose verdict, row and what are these, as "verdict temperature"
# (the temperature read from the condition), sorted.
proc lines_of {lines row what} {
    set out {}
    foreach l $lines {
        lassign $l v r w value cond
        if {$r ne $row || $w ne $what} continue
        lappend out "$v [expr {[regexp {(-?\d+) \S*C\y} $cond -> t] ? $t : "?"}]"
    }
    lsort $out
}

# A printed voltage ("1.8 V", "4.84 µV") in volts.
proc volts {text} {
    if {![regexp {^(\S+) (f|p|n|µ|m|)V$} $text -> x p]} { return -1 }
    expr {$x * [dict get {f 1e-15 p 1e-12 n 1e-9 µ 1e-6 m 1e-3 "" 1.0} $p]}
}

foreach kit {sky130A ihp-sg13g2} {
    test lab4-short-$kit-exit "Lab 4's short form on $kit: every failure on the unmet list, the verdicts the committed ones" -body {
        lassign [lab4_run $kit] rc out dir
        unmet::judge_run $rc [file join $dir verdicts.tsv]
    } -result {as committed}

    test lab4-short-$kit-verdicts "Lab 4's short form on $kit: every PMOS of the ring loop held, the enable gate failing at |VGS| near VDD" -body {
        lassign [lab4_run $kit] rc out dir
        set L [verdict_lines [file join $dir verdicts.tsv]]
        kit::load $kit
        set vdd [kit::vdd_v]
        set row vgs_idle_v
        set gate [lmap l $L { expr {[lindex $l 2] eq "worst |VGS|, ring4t enable gate (2 PMOS)" ? $l : [continue]} }]
        list [lines_of $L $row "worst |VGS|, ring4t stages (50 PMOS)"] \
            [lines_of $L $row "worst |VGS|, ring4t rest of the loop (1 PMOS)"] \
            [lines_of $L $row "worst |VGS|, ring_gated stages (25 PMOS)"] \
            [lines_of $L $row "worst |VGS|, ring4t enable gate (2 PMOS)"] \
            [lmap l $gate { expr {abs([volts [lindex $l 3]] - $vdd) < 0.05 * $vdd} }] \
            [lmap l $gate { string match "*enable gate whose PMOS gate is low while its source is at VDD*" [lindex $l 5] }] \
            [llength [lmap l $L { expr {[lindex $l 1] eq $row ? $l : [continue]} }]] \
            [lines_of $L - "aging reaches the devices: conventional pair"] \
            [expr {$kit eq "ihp-sg13g2" ? [lines_of $L - "A_NBTI reproduces its anchor"] : [list "PASS 125"]}]
    } -result {{{PASS 125} {PASS 27}} {{PASS 125} {PASS 27}} {{PASS 125} {PASS 27}} {{FAIL 125} {FAIL 27}} {1 1} {1 1} 8 {{PASS 125}} {{PASS 125}}}

    test lab4-short-$kit-report "Lab 4's short-form report on $kit: held and reported PMOS with the reason, the aged pairs" -body {
        lassign [lab4_run $kit] rc out dir
        set md [rp::read_file [file join $dir report.md]]
        list [llength [regexp -all -line -inline {^\| (?:puf_pair|pair_conv|pair_gated) \| \d+ \| \d+ \| \d+ \| \d+ \(} $md]] \
            [regexp {\| xs\[3\]\.xm1 \| stage M1[^\n]*\| held: loop, stages \|} $md] \
            [regexp {\| xa\.xm2 \| enable gate[^\n]*\| held: loop, enable gate \|} $md] \
            [regexp {\| xdb\[3\]\.xm1 \| [^|\n]*NAND2\(ch, en\)[^\n]*\| reported: static control \|} $md] \
            [regexp {\| xdc\[3\]\.xm1 \| C driver NOR2[^\n]*\| reported: static control \|} $md] \
            [regexp {\| ring4t \| reported: after the loop \| inv xbuf \| 1 \|[^\n]*outside the loop: reads n\[25\]} $md] \
            [regexp {\| ring4t \| held: loop, enable gate \| nand2 xa \| 2 \|} $md]
    } -result {3 1 1 1 1 1 1}
}

cleanupTests
