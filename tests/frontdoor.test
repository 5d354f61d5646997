# The front door: `make labN` hands every variable given on make's command line to
# the lab as KEY=VALUE, and the lab's own option list (rp::options) takes a known
# one and refuses any other by name (BAD_INPUT). None is dropped on the way, so
# none is silently ignored.
#
# Every case here is refused before any simulation, so the file is quick: a
# stand-in ngspice first on PATH writes a mark for any run it is asked for (and
# stops it at once), and no case may leave a mark. Lab runs go to RUN=test_frontdoor,
# never over the reference run's folder.
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. lib rp.tcl]
if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }

set dir [rp::build_dir test frontdoor]
set bin [file join $dir bin]
set mark [file join $dir simulated]
file mkdir $bin
# the version query of setup/install.sh goes to the real simulator; anything else is a run
set real [lindex [auto_execok ngspice] 0]
rp::write_file [file join $bin ngspice] [string map [list @REAL@ $real @MARK@ $mark] {#!/bin/sh
case "$1" in -v|--version) exec '@REAL@' "$@" ;; esac
echo "$PWD" >> '@MARK@'
exit 1
}]
file attributes [file join $bin ngspice] -permissions 0755

# Run make with the stand-in simulator first on PATH: {exit-status output simulated}.
proc front {args} {
    file delete -force $::mark
    set keep $::env(PATH)
    set ::env(PATH) $::bin:$keep
    try {
        set rc [catch {exec make -s -C $::rp::root {*}$args 2>@1} out]
    } finally {
        set ::env(PATH) $keep
    }
    list $rc $out [file exists $::mark]
}

# The command make would run for a target (make -n): nothing is run.
proc dry {target args} {
    exec make -n -s -C $::rp::root $target {*}$args
}

# A lab's option names, read from its own rp::options call(s) in labs/labN/lab.tcl.
proc lab_options {lab} {
    set t [rp::read_file [file join $::rp::root labs $lab lab.tcl]]
    set names {}
    foreach i [regexp -all -indices -inline {rp::options \$argv } $t] {
        set s [expr {[lindex $i 1] + 1}]
        # the option list: a braced or bracketed word, up to where it is complete
        for {set e $s} {$e < [string length $t]} {incr e} {
            set w [string range $t $s $e]
            if {[info complete $w] && [string index $t $e] in "\} \]"} break
        }
        set w [string range $t $s $e]
        if {[string match {\[list *} $w]} { set w [string range $w 6 end-1] } else { set w [string range $w 1 end-1] }
        foreach k [dict keys $w] { if {$k ni $names} { lappend names $k } }
    }
    return $names
}

set labs [lsort [lmap d [glob -directory [file join $::rp::root labs] -type d lab*] {
    expr {[file exists [file join $d lab.tcl]] ? [file tail $d] : [continue]}
}]]

test frontdoor-even-challenge {make lab2 CHALLENGE=<even word> is refused before any simulation (BAD_INPUT, even parity), exit non-zero} -body {
    lassign [front lab2 KIT=sky130A RUN=test_frontdoor CHALLENGE=1111111111111111111111110] rc out sim
    list $rc [regexp {BAD_INPUT} $out] [regexp {even parity} $out] $sim
} -result {1 1 1 0}

test frontdoor-unknown-option {an option the lab does not know is refused by name, exit non-zero} -body {
    lassign [front lab1 KIT=sky130A NOSUCH=1] rc out sim
    list $rc [regexp {BAD_INPUT: unknown option NOSUCH} $out] $sim
} -result {1 1 0}

test frontdoor-known-option {an option the lab knows reaches it: make lab3 CHIPS=1 is refused as fewer than 2 chips} -body {
    lassign [front lab3 KIT=sky130A RUN=test_frontdoor CHIPS=1] rc out sim
    list $rc [regexp {BAD_INPUT: CHIPS must be an integer of at least 2, got '1'} $out] $sim
} -result {1 1 0}

test frontdoor-value-whole {a value with a space and a quote reaches the lab whole} -body {
    lassign [front lab2 KIT=sky130A RUN=test_frontdoor "CHALLENGE=10 1'0"] rc out sim
    list $rc [regexp {challenge '10 1'0' has 6 bits} $out] $sim
} -result {1 1 0}

test frontdoor-every-lab {every lab is reached: an unknown option is refused by name, and so is the made-up kit nokit} -body {
    set bad {}
    foreach lab $labs {
        lassign [front $lab KIT=sky130A NOSUCH=1] rc out sim
        if {!$rc || ![regexp {unknown option NOSUCH} $out] || $sim} { lappend bad "$lab NOSUCH: $out" }
        lassign [front $lab KIT=nokit RUN=test_frontdoor] rc out sim
        if {!$rc || ![regexp {BAD_INPUT: unknown kit 'nokit'} $out] || $sim} { lappend bad "$lab nokit: $out" }
    }
    join $bad \n
} -result {}

# make -n: the command each lab target would run holds every option of the lab's
# own list, each with the value given, and KIT and FORM with their defaults when
# not given; the runner's RP_* settings are not options and stay out of it.
test frontdoor-every-option {make labN passes every option of lab N's list with its value (make -n, nothing run)} -body {
    set bad {}
    foreach lab $labs {
        set names [lab_options $lab]
        if {[llength $names] < 3} { lappend bad "$lab: option list not read ($names)"; continue }
        set args [lmap k $names { expr {$k eq "KIT" ? [continue] : "$k=v_$k"} }]
        set cmd [dry $lab {*}$args RP_JOBS=2]
        foreach k $names {
            set want [expr {$k eq "KIT" ? "'KIT=sky130A'" : "'$k=v_$k'"}]
            if {[string first $want $cmd] < 0} { lappend bad "$lab: $k not passed: $cmd" }
        }
        if {[string first RP_JOBS $cmd] >= 0} { lappend bad "$lab: RP_JOBS passed as an option: $cmd" }
        set plain [dry $lab]
        if {![string match "*labs/$lab/lab.tcl 'KIT=sky130A' 'FORM=short'" [string trim $plain]]} { lappend bad "$lab defaults: $plain" }
    }
    join $bad \n
} -result {}

test frontdoor-other-targets {the reference flow, the fault runner, the table and the unmet list refuse an unknown option by name too} -body {
    set out {}
    foreach target {reference faults spec unmet} {
        lassign [front $target NOSUCH=1] rc text sim
        lappend out [expr {$rc != 0 && [regexp {unknown option NOSUCH} $text] && !$sim}]
    }
    set out
} -result {1 1 1 1}

# ---- DESIGN=: a hand-in must replace a cell of what the run simulates. Named after
# no such cell it would only join the symbol search path, unused, and the reference
# would be graded as the hand-in: refused by name, before any simulation.

# A reference cell saved under another name, with its symbol beside it, as a student saves it.
proc handin {kit cell as} {
    set d [file join $::dir handins $kit]
    file mkdir $d
    foreach ext {sch sym} {
        set from [file join $::rp::root design $kit xschem $cell.$ext]
        if {![file exists $from]} { set from [file join $::rp::root design common xschem $cell.$ext] }
        file copy -force $from [file join $d $as.$ext]
    }
    file join $d $as.sch
}

# {exit-status refused-by-name simulated} of one lab run given a hand-in
proc refused {lab kit design args} {
    lassign [front $lab KIT=$kit RUN=test_frontdoor DESIGN=$design {*}$args] rc out sim
    list [expr {$rc != 0}] [regexp {BAD_INPUT: DESIGN \S+ replaces no cell of what this run simulates} $out] $sim
}

test frontdoor-design-case {c-misnamed-design: make lab1 given the SKY130 4T stage saved as my_stage is refused by name, before any simulation} -body {
    # the case's command as typed, from the project's root
    lassign [front lab1 KIT=sky130A DESIGN=tests/fixtures/c-misnamed-design/my_stage.sch] rc out sim
    list [expr {$rc != 0}] [regexp {BAD_INPUT: DESIGN tests/fixtures/c-misnamed-design/my_stage.sch replaces no cell} $out] \
        [regexp {passed} $out] $sim
} -result {1 1 0 0}

test frontdoor-design-every-lab {every lab that takes DESIGN=, on both kits, refuses a hand-in named after no cell it simulates (the 4T stage as my_stage; for Lab 7 the bitcell as my_cell)} -body {
    set bad {}
    foreach kit {sky130A ihp-sg13g2} {
        foreach lab $labs {
            if {"DESIGN" ni [lab_options $lab]} continue
            set h [expr {$lab eq "lab7" ? [handin $kit sram6t my_cell] : [handin $kit stage4t my_stage]}]
            set r [refused $lab $kit $h]
            if {$r ne {1 1 0}} { lappend bad "$lab $kit: $r" }
        }
    }
    join $bad \n
} -result {}

test frontdoor-design-this-run {a cell of the lab that this run does not simulate is refused: the comparison ring in Lab 2 at one word and in Lab 3, the 4T stage in Lab 4 reading the conventional ring only, the array's row in Lab 7 at PARTS=snm} -body {
    set kit sky130A
    list [refused lab2 $kit [handin $kit ring_conv ring_conv] CHALLENGE=1010110011111111111100111] \
        [refused lab3 $kit [handin $kit ring_conv ring_conv]] \
        [refused lab4 $kit [handin $kit stage4t stage4t] RINGS=ring_conv AGING=0] \
        [refused lab7 $kit [handin $kit sram_row8 sram_row8] PARTS=snm LAYOUT=0 ENTROPY=0]
} -result {{1 1 0} {1 1 0} {1 1 0} {1 1 0}}

test frontdoor-design-named-right {the same stage saved as stage4t.sch (its symbol beside it) passes the check and reaches the simulator} -body {
    lassign [front lab1 KIT=sky130A RUN=test_frontdoor CONDS=typical DESIGN=[handin sky130A stage4t stage4t]] rc out sim
    list [regexp {replaces no cell} $out] $sim
} -result {0 1}

# ---- numbers a user gives (a predictions file, a frequencies file, options) are read
# where they arrive and refused by name when not finite or out of range: NaN and Inf
# pass Tcl's `string is double` and would only fail later, deep in a run.

# The handout's predictions file, whole: every ring, every figure.
set whole {ring4t {f_osc_hz 2.4e8 i_enabled_a 5.0e-5 i_idle_a 8e-10} ring_conv {f_osc_hz 6.0e8 i_enabled_a 8.0e-5 i_idle_a 3e-9} ring_gated {f_osc_hz 1.5e8 i_enabled_a 1.2e-5 i_idle_a 5e-12}}
# the whole file with one figure changed (a copy: the whole file stays whole)
proc with {args} { set d $::whole; dict set d {*}$args; return $d }
proc predictions {name text} { rp::write_file [file join $::dir predictions $name.tcl] $text }
file mkdir [file join $dir predictions]

# {refused-by-BAD_INPUT text-found simulated} of make lab1 given a predictions file
proc predicted {file pattern} {
    lassign [front lab1 KIT=sky130A RUN=test_frontdoor CONDS=typical PREDICTIONS=$file] rc out sim
    list [expr {$rc != 0 && [regexp {BAD_INPUT: PREDICTIONS} $out]}] [regexp -- $pattern $out] $sim
}

test frontdoor-predictions-case {c-lab1-predictions: the partial file is refused with every missing ring and figure named, the NaN and Inf files with the figure named, before any simulation} -body {
    set d tests/fixtures/c-lab1-predictions
    list [predicted $d/partial.tcl {ring4t: no i_enabled_a, i_idle_a; ring_conv: no f_osc_hz, i_enabled_a, i_idle_a; ring_gated: no f_osc_hz, i_enabled_a, i_idle_a}] \
        [predicted $d/nan.tcl {ring4t f_osc_hz must be a finite number above 0, got 'NaN'}] \
        [predicted $d/inf.tcl {ring4t f_osc_hz must be a finite number above 0, got 'Inf'}]
} -result {{1 1 0} {1 1 0} {1 1 0}}

test frontdoor-predictions-each-fault {each kind of bad predictions file, planted one fault at a time in the handout's whole file, is refused by name before any simulation} -body {
    set bad {}
    set cases [list \
        no_ring     [dict remove $whole ring_gated]                         {ring_gated: no f_osc_hz, i_enabled_a, i_idle_a} \
        no_figure   [with ring_conv [dict remove [dict get $whole ring_conv] i_idle_a]] {ring_conv: no i_idle_a$|ring_conv: no i_idle_a \(} \
        nan_low     [with ring_gated i_idle_a nan]                {ring_gated i_idle_a must be a finite number above 0, got 'nan'} \
        inf_cur     [with ring_conv i_enabled_a Inf]              {ring_conv i_enabled_a must be a finite number above 0, got 'Inf'} \
        minus_inf   [with ring4t f_osc_hz -Inf]                   {ring4t f_osc_hz must be a finite number above 0, got '-Inf'} \
        overflow    [with ring4t f_osc_hz 1e400]                  {ring4t f_osc_hz must be a finite number above 0, got '1e400'} \
        zero        [with ring4t i_idle_a 0]                      {ring4t i_idle_a must be a finite number above 0, got '0'} \
        negative    [with ring4t i_idle_a -8e-10]                 {ring4t i_idle_a must be a finite number above 0, got '-8e-10'} \
        word        [with ring4t f_osc_hz fast]                   {ring4t f_osc_hz must be a finite number above 0, got 'fast'} \
        ring_name   [with ring5t {f_osc_hz 1e8}]                  {unknown ring 'ring5t'} \
        figure_name [with ring4t f_hz 1e8]                        {ring4t: unknown figure 'f_hz'} \
        not_dict    [with ring_conv {f_osc_hz}]                   {ring_conv: 'f_osc_hz' is not a dict} \
        ring_twice  "$whole ring4t {[dict get $whole ring4t]}"              {a ring is given twice} \
        fig_twice   [with ring4t "[dict get $whole ring4t] f_osc_hz 3e8"] {ring4t: a figure is given twice} \
        empty       ""                                                      {is not a Tcl dict}]
    foreach {name text pattern} $cases {
        set r [predicted [predictions $name $text] $pattern]
        if {$r ne {1 1 0}} { lappend bad "$name: $r" }
    }
    set r [predicted [file join $::dir predictions no_such_file.tcl] {not found}]
    if {$r ne {1 1 0}} { lappend bad "missing file: $r" }
    join $bad \n
} -result {}

test frontdoor-predictions-whole {the handout's whole file, and one whose figures are tiny but positive, pass the reader and reach the simulator} -body {
    set tiny [dict map {ring figs} $whole { dict map {k v} $figs { set v 1e-300 } }]
    list [lrange [predicted [predictions whole $whole] {BAD_INPUT}] 1 2] [lrange [predicted [predictions tiny $tiny] {BAD_INPUT}] 1 2]
} -result {{0 1} {0 1}}

# A stand-alone script run with the stand-in simulator first on PATH: {exit-status output simulated}.
proc script {path args} {
    file delete -force $::mark
    set keep $::env(PATH)
    set ::env(PATH) $::bin:$keep
    try {
        set rc [catch {exec tclsh [file join $::rp::root $path] {*}$args 2>@1} out]
    } finally {
        set ::env(PATH) $keep
    }
    list $rc $out [file exists $::mark]
}

test frontdoor-numbers-frequencies {Lab 8's frequencies file: one fA of nan, Inf, 1e400, 0 or a garbled word is refused by name (the row and column named) before any simulation; the file whole is read} -body {
    set good [file join $::rp::root tests cases lab8_freqs_sky130A.tsv]
    set lines [split [string trim [rp::read_file $good]] \n]
    set bad {}
    foreach v {nan Inf 1e400 0 3.1e8x} {
        set row [split [lindex $lines 1] \t]
        set f [rp::write_file [file join $::dir freqs_$v.tsv] [join [lreplace $lines 1 1 [join [lreplace $row 3 3 $v] \t]] \n]\n]
        lassign [front lab8 KIT=sky130A RUN=test_frontdoor FREQS=$f] rc out sim
        if {!$rc || ![regexp "BAD_INPUT: \\S+: chip 0 challenge [lindex $row 1]: fA_hz must be a finite number above 0, got '$v'" $out] || $sim} {
            lappend bad "$v: $rc $sim $out"
        }
    }
    source [file join $::rp::root labs lab8 model.tcl]
    lappend bad [llength [lab8model::read_cases $good nominal]]
    join $bad \n
} -result [expr {[llength [split [string trim [rp::read_file [file join $::rp::root tests cases lab8_freqs_sky130A.tsv]]] \n]] - 1}]

test frontdoor-numbers-options {a numeric option of NaN, Inf or past its bound is refused by name before any simulation, in the labs and the study scripts} -body {
    set bad {}
    foreach {target args pattern} {
        lab8 {WINDOW_K=NaN}            {WINDOW_K must be a finite number above 0, got 'NaN'}
        lab8 {WINDOW_K=Inf}            {WINDOW_K must be a finite number above 0, got 'Inf'}
        lab8 {WINDOW_K=0}              {WINDOW_K must be a finite number above 0, got '0'}
        lab4 {LIFE_T=NaN}              {LIFE_T [^\n]* must be a finite number of at least -40 and at most 150, got 'NaN'}
        lab4 {LIFE_T=Inf}              {LIFE_T [^\n]* must be a finite number of at least -40 and at most 150, got 'Inf'}
        lab4 {LIFE_T=150.1}            {LIFE_T [^\n]* must be a finite number of at least -40 and at most 150, got '150.1'}
        lab4 {LIFE_T=-40.1}            {LIFE_T [^\n]* must be a finite number of at least -40 and at most 150, got '-40.1'}
        lab3 {CHIPS=NaN}               {CHIPS must be an integer of at least 2, got 'NaN'}
        lab5 {CHIPS=Inf}               {CHIPS must be an integer of at least 1, got 'Inf'}
    } {
        lassign [front $target KIT=sky130A RUN=test_frontdoor {*}$args] rc out sim
        if {!$rc || ![regexp "BAD_INPUT: $pattern" $out] || $sim} { lappend bad "$target $args: $rc $sim $out" }
    }
    foreach {path args pattern} {
        labs/lab2/bisect.tcl      {TO=NaN}             {TO \(the widest factor\) must be a finite number above 1, got 'NaN'}
        labs/lab2/bisect.tcl      {STEP=Inf}           {STEP \(the grid's ratio\) must be a finite number above 1, got 'Inf'}
        labs/lab2/step_error.tcl  {STEPS=NaN}          {STEPS: a step bound \(s\) must be a finite number above 0, got 'NaN'}
        labs/lab2/step_error.tcl  {{SEEDS=1 inf}}      {SEEDS: a seed must be an integer of at least 1, got 'inf'}
        labs/lab3/precision.tcl   {CHIPS=NaN}          {CHIPS must be an integer of at least 1, got 'NaN'}
        labs/lab3/bench_speed.tcl {CHALLENGES=Inf}     {CHALLENGES must be an integer of at least 1, got 'Inf'}
    } {
        lassign [script $path KIT=sky130A {*}$args] rc out sim
        if {!$rc || ![regexp "BAD_INPUT: $pattern" $out] || $sim} { lappend bad "$path $args: $rc $sim $out" }
    }
    join $bad \n
} -result {}

test frontdoor-numbers-inside {a numeric option at its bound passes the check and the lab reaches the simulator: LIFE_T=150 in Lab 4} -body {
    lassign [front lab4 KIT=sky130A RUN=test_frontdoor AGING=0 RINGS=ring_gated LIFE_T=150] rc out sim
    list [regexp {BAD_INPUT} $out] $sim
} -result {0 1}

cleanupTests
