# What a lab's short form must show on either kit beyond "as committed" (its
# verdicts the committed ones, every failure on the unmet list): the verdicts and
# printed lines that say the reference passes for the right reason. Procs only,
# sourced by the lab tests, which run the short form on the second kit, and by
# tests/reference.test, which holds the default kit's runs that `make reference`
# makes: each short form is run once per kit in `make test`, and both are held to
# the same expectations.
#
# Each check takes the kit, the run's folder (where verdicts.tsv is) and the lab's
# printed output, and returns a list; short::expected gives what it must be.
# Lab 6b's mismatch check runs Lab 3's population engine on the extracted pair
# (lab3::pair_spec, lab3::sample): Lab 3's procs, sourced (it runs nothing then).
source [file join $::rp::root labs lab3 lab.tcl]

namespace eval short {
    variable expected {
        lab1         {1}
        lab2         {1 1 1 1 18 15 45}
        lab4_verdicts {{{PASS 125} {PASS 27}} {{PASS 125} {PASS 27}} {{PASS 125} {PASS 27}} {{FAIL 125} {FAIL 27}} {1 1} {1 1} 8 {{PASS 125}} {{PASS 125}}}
        lab4_report  {3 1 1 1 1 1 1}
        lab5         {1 1 1}
        lab7         {1 1 1 1}
        lab8         {6 4 3 6 3 1 2 3 1}
        lab6b        {1 1 1 1}
        lab6b_mismatch {1 1 1 1 1 1 1 1}
    }
}

proc short::expected {check} {
    variable expected
    dict get $expected $check
}

proc short::tsv {dir} { rp::read_file [file join $dir verdicts.tsv] }

# Lab 1: the 4T ring's frequency printed at the typical condition.
proc short::lab1 {kit dir out} {
    list [regexp {ring4t\s+tt/27C\S+\s+f_osc_hz} $out]
}

# Lab 2: the 17- and 21-inverter words and the ff corner pass the f_osc row, the
# gated ring's idle leakage passes, the CACE datasheet ran; 18 stage checks, the
# gated ring at 15 idle conditions, three 4T words at 15 each.
proc short::lab2 {kit dir out} {
    set tsv [short::tsv $dir]
    list [regexp {PASS\tf_osc_hz\tring4t\[17a\] f_osc_hz} $tsv] \
        [regexp {PASS\tf_osc_hz\tring4t\[21a\] f_osc_hz\t\S+ MHz\tff/} $tsv] \
        [regexp {PASS\ti_idle_a\tring_gated i_idle_a} $tsv] \
        [regexp {PASS\t-\tCACE datasheet ring4t_\S+\.yaml\texit 0} $tsv] \
        [llength [regexp -all -inline {PASS\t-\tstage4t} $tsv]] \
        [llength [regexp -all -inline {\ti_idle_a\tring_gated i_idle_a\t} $tsv]] \
        [llength [regexp -all -inline {\ti_idle_a\tring4t\[\d+a\] i_idle_a\t} $tsv]]
}

# ---- Lab 4
# The verdict lines of a verdicts.tsv: {verdict row what value cond note} each
# (a "#" line is the head; columns after the sixth are left out).
proc short::verdict_lines {file} {
    set out {}
    foreach line [split [rp::read_file $file] \n] {
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lappend out [lrange [split $line \t] 0 5]
    }
    return $out
}

# The lines whose verdict, row and what are these, as "verdict temperature"
# (the temperature read from the condition), sorted.
proc short::lines_of {lines row what} {
    set out {}
    foreach l $lines {
        lassign $l v r w value cond
        if {$r ne $row || $w ne $what} continue
        lappend out "$v [expr {[regexp {(-?\d+) \S*C\y} $cond -> t] ? $t : "?"}]"
    }
    lsort $out
}

# A printed voltage ("1.8 V", "4.84 µV") in volts.
proc short::volts {text} {
    if {![regexp {^(\S+) (f|p|n|µ|m|)V$} $text -> x p]} { return -1 }
    expr {$x * [dict get {f 1e-15 p 1e-12 n 1e-9 µ 1e-6 m 1e-3 "" 1.0} $p]}
}

# Every PMOS of the ring loop held, per ring, class and temperature: the 4T ring's
# stages and the inverter after its enable gate pass, its enable gate fails with
# |VGS| near VDD (and says why), the gated ring's inverters pass, nothing else is
# held to the row; the aging reaches the devices; the NBTI anchor on SG13G2.
proc short::lab4_verdicts {kit dir out} {
    set L [short::verdict_lines [file join $dir verdicts.tsv]]
    kit::load $kit
    set vdd [kit::vdd_v]
    set row vgs_idle_v
    set gate [lmap l $L { expr {[lindex $l 2] eq "worst |VGS|, ring4t enable gate (2 PMOS)" ? $l : [continue]} }]
    list [short::lines_of $L $row "worst |VGS|, ring4t stages (50 PMOS)"] \
        [short::lines_of $L $row "worst |VGS|, ring4t rest of the loop (1 PMOS)"] \
        [short::lines_of $L $row "worst |VGS|, ring_gated stages (25 PMOS)"] \
        [short::lines_of $L $row "worst |VGS|, ring4t enable gate (2 PMOS)"] \
        [lmap l $gate { expr {abs([short::volts [lindex $l 3]] - $vdd) < 0.05 * $vdd} }] \
        [lmap l $gate { string match "*enable gate whose PMOS gate is low while its source is at VDD*" [lindex $l 5] }] \
        [llength [lmap l $L { expr {[lindex $l 1] eq $row ? $l : [continue]} }]] \
        [short::lines_of $L - "aging reaches the devices: conventional pair"] \
        [expr {$kit eq "ihp-sg13g2" ? [short::lines_of $L - "A_NBTI reproduces its anchor"] : [list "PASS 125"]}]
}

# The report: the aged population of the three pairs, which PMOS are held and
# which reported, with the reason.
proc short::lab4_report {kit dir out} {
    set md [rp::read_file [file join $dir report.md]]
    list [llength [regexp -all -line -inline {^\| (?:puf_pair|pair_conv|pair_gated) \| \d+ \| \d+ \| \d+ \| \d+ \(} $md]] \
        [regexp {\| xs\[3\]\.xm1 \| stage M1[^\n]*\| held: loop, stages \|} $md] \
        [regexp {\| xa\.xm2 \| enable gate[^\n]*\| held: loop, enable gate \|} $md] \
        [regexp {\| xdb\[3\]\.xm1 \| [^|\n]*NAND2\(ch, en\)[^\n]*\| reported: static control \|} $md] \
        [regexp {\| xdc\[3\]\.xm1 \| C driver NOR2[^\n]*\| reported: static control \|} $md] \
        [regexp {\| ring4t \| reported: after the loop \| inv xbuf \| 1 \|[^\n]*outside the loop: reads n\[25\]} $md] \
        [regexp {\| ring4t \| held: loop, enable gate \| nand2 xa \| 2 \|} $md]
}

# Lab 5: the reference plan's added flips pass, the aggressor couples on the
# shared rail and toggles.
proc short::lab5 {kit dir out} {
    set tsv [short::tsv $dir]
    list [regexp {PASS\tflips_aggressor_pct\tadded flips \(plan\)\t[0-9.]+ %} $tsv] \
        [regexp {PASS\t-\taggressor couples on the shared rail} $tsv] \
        [regexp {PASS\t-\taggressor toggles} $tsv]
}

# Lab 7: the read SNM by Monte Carlo, LVS with no property error, the pattern test
# on the extracted cell, the power-up entropy beside the RO PUF.
proc short::lab7 {kit dir out} {
    list [regexp {read SNM, MC mean - 3 sigma} $out] \
        [regexp {LVS \(devices, nets, pins, W/L\)\s+netgen\s+match, 0 property errors} $out] \
        [regexp {8x8 pattern test \(extracted cell\)\s+\S+\s+128/128 bits} $out] \
        [regexp {SRAM power-up uniqueness} $out]
}

# Lab 8: every view checked (symbol, LEF), the Verilog model, the physical CACE
# datasheet clean, the electrical CACE figures of both rings, both CACE runs
# exiting 0, the cross-checks against the Tcl ring bench, the datasheet written.
proc short::lab8 {kit dir out} {
    set tsv [short::tsv $dir]
    list [regexp -all -line {^PASS\t-\t(symbol pins = layout ports|LEF pins = layout ports|LEF pins = symbol pins|LEF SIZE = layout box|LEF pin shapes cover labels|committed LEF is current)\t} $tsv] \
        [regexp -all -line {^PASS\t-\tVerilog } $tsv] \
        [regexp -all -line {^PASS\t-\tCACE (Magic DRC|KLayout DRC|netgen LVS)\t0 errors} $tsv] \
        [regexp -all -line {^PASS\tf_osc_hz\tCACE f_osc, ring [AB]\t} $tsv] \
        [regexp -all -line {^PASS\ti_enabled_a\tCACE I enabled per ring \(pair / 2\)\t} $tsv] \
        [regexp -all -line {^PASS\ti_idle_a\tCACE I idle per ring \(pair / 2\)\t[^\t]+\ttt/27C/} $tsv] \
        [regexp -all -line {^PASS\t-\tCACE exit status\trc 0\tcace -s (layout|schematic)\t} $tsv] \
        [regexp -all -line {^PASS\t-\tCACE (f_osc A|I enabled/ring|I idle/ring) vs Tcl ring bench\t} $tsv] \
        [regexp {## Electrical \(CACE, schematic\)} [rp::read_file [file join $dir datasheet.md]]]
}

# ---- Lab 6b (make lab6 VIEW=pex)
# The extracted pair's devices, pins and bodies; its f_osc and the flips at the hot
# corner graded; the mismatch drawn per extracted device.
proc short::lab6b {kit dir out} {
    set tsv [short::tsv $dir]
    list [regexp -all {\tpuf_pair extracted: kit devices, pins, bodies\t} $tsv] \
        [regexp {\tf_osc_hz\textracted ring4t f_osc\t} $tsv] [regexp {\tflips_corners_pct\textracted pair flips \(hot\)\t} $tsv] \
        [regexp {PASS\t-\tmismatch per extracted device} $tsv]
}

# One chip's fA, fB at the nominal condition, first challenge; corner mismatch or plain.
# Each: {fA fB {delvto of each twin: ring A's device, ring B's ..}}.
proc short::pex_pair_freqs {kit dut chips plain tmp} {
    set dir [file join $tmp $kit [expr {$plain ? "plain" : "mm"}]]
    set spec [lab3::pair_spec puf_pair $dir "" short]
    set tw [pex::twin_probes [lindex $dut 0] puf_pair]
    set probes {}
    foreach t $tw { lassign $t a b type; lappend probes $a $type $b $type }
    dict set spec dut $dut
    dict set spec dir $dir
    dict set spec chips $chips
    dict set spec challenges [lrange [dict get $spec challenges] 0 0]
    dict set spec conditions [lrange [dict get $spec conditions] 0 1]
    dict set spec probes $probes
    set spec [population::spec $spec]
    set jobs {}
    foreach chip $chips {
        set deck [population::deck $spec $chip]
        if {$plain} {
            set mm [kit::model_line tt 1]
            if {[string first $mm $deck] < 0} { error "mismatch model line not in the deck" }
            set deck [string map [list $mm [kit::model_line tt 0]] $deck]
        }
        # 1800 CPU-seconds is a runaway guard only (lib/spice.tcl): the deck ends by
        # its own stop time and step bound, and a run the guard stops is SIM_ERROR,
        # which parse_chip raises; it never gives a frequency this test would compare
        lappend jobs [dict create name $chip dir [file join $dir $chip] deck $deck timeout_s 1800]
    }
    set res [spice::run_all $jobs "pex pair [expr {$plain ? "plain" : "mismatch"}] $kit"]
    set out {}
    foreach chip $chips {
        set rows [population::parse_chip $spec $chip [dict get $res $chip]]
        set pr [population::parse_probes $spec [dict get $res $chip]]
        lassign [lindex $rows 0] slot c fa fb
        set dv {}
        foreach t $tw { lassign $t a b; lappend dv [dict get $pr $a delvto] [dict get $pr $b delvto] }
        lappend out [list $fa $fb $dv]
    }
    return $out
}

# The same figures of the mismatch chips from the post-layout short form's extracted
# population (the run in folder run, make lab6 VIEW=pex): its first challenge at the
# nominal condition, the delvto of every twin read back by that run's simulator.
proc short::pex_run_freqs {kit dut chips run} {
    set dir [file join $run lab3_pex puf_pair]
    set word [lindex [lab3::sample short] 1 0]
    set f [dict create]
    foreach line [lrange [split [string trim [rp::read_file [file join $dir responses.tsv]]] \n] 1 end] {
        lassign [split $line \t] chip ch cond fa fb
        if {$ch eq $word && $cond eq "nominal"} { dict set f $chip [list $fa $fb] }
    }
    set m [dict create]
    foreach line [lrange [split [string trim [rp::read_file [file join $dir mismatch.tsv]]] \n] 1 end] {
        lassign [split $line \t] chip dev p v
        if {$p eq "delvto"} { dict set m $chip $dev $v }
    }
    set tw [pex::twin_probes [lindex $dut 0] puf_pair]
    set out {}
    foreach chip $chips {
        set dv {}
        foreach t $tw { lassign $t a b; lappend dv [dict get $m $chip $a] [dict get $m $chip $b] }
        lappend out [list {*}[dict get $f $chip] $dv]
    }
    return $out
}


# Extracted devices carry the mismatch per device: under the mismatch corner (chips 0
# and 1 of the short form's population, read from its run) the two rings of a chip
# differ, two chips differ and every twin's delvto differs; under the plain corner
# (simulated here, in a folder of this check's own) two chips are the same chip,
# and the plain pair's rings differ less than the drawn ones.
proc short::lab6b_mismatch {kit dir out} {
    kit::load $kit
    set tmp [rp::build_dir test short_lab6b]
    set d [netlist::view puf_pair pex_c [file join $tmp $kit]]
    lassign [short::pex_run_freqs $kit $d {0 1} $dir] m0 m1
    lassign [short::pex_pair_freqs $kit $d {0 1} 1 $tmp] p0 p1
    lassign $m0 fa0 fb0 dv0; lassign $m1 fa1 fb1 dv1
    lassign $p0 pa0 pb0 pv0; lassign $p1 pa1 pb1 pv1
    set twins_differ 1
    foreach {a b} $dv0 { if {$a == $b} { set twins_differ 0 } }
    list [expr {$fa0 != $fb0 && $fa1 != $fb1}] [expr {$fa0 != $fa1}] [expr {[llength $dv0] >= 4}] $twins_differ \
        [expr {$dv0 ne $dv1}] \
        [expr {$pa0 == $pa1 && $pb0 == $pb1}] [expr {abs($pa0 - $pb0) / $pa0 < abs($fa0 - $fb0) / $fa0 + 0.01}] \
        [expr {[lsort -unique -real $pv0] eq [lsort -unique -real $pv1]}]
}
