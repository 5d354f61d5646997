# Lab 8: hand-over views of the reference RO PUF pair (puf_pair) and their checks.
#
#   tclsh labs/lab8/lab.tcl KIT=sky130A [FORM=short|full] [RUN=name]
#         [FREQS=responses.tsv] [WINDOW_K=4] [LEF_EDIT=drop:PIN|rename:OLD:NEW]
#         [CACE=1|0|layout|schematic] [CACE_PARAMS=pair_typ,..] [XCHECK=1|0]
#         [DESIGN=edit.tcl (Magic layout edit) | cell.sch (schematic of puf_pair or a cell)]
#
# Views and their checks (build/<kit>/lab8/<run>/):
#   symbol   design/common/xschem/puf_pair.sym: its pins (buses expanded) = the layout's ports
#   LEF      written by Magic (lef write -hide) from the Lab 6a layout: pins = layout ports =
#            symbol pins, SIZE = the layout's bounding box, every pin's geometry covers its
#            label, obstructions present, and the committed labs/lab8/views/puf_pair_<kit>.lef
#            is what Magic writes (no drift)
#   Verilog  design/common/verilog/puf_pair_model.v driven by Icarus Verilog with the
#            SPICE-measured frequencies of Lab 3 chips: every response bit reproduced at the
#            stated window, an even challenge refused, a disabled pair silent, and a window
#            too short to resolve the pairs reported as unresolved
#   CACE     labs/lab8/cace/puf_pair_<kit>.yaml run by the cace CLI: with -s layout Magic DRC,
#            KLayout DRC, netgen LVS (0 errors each) and the drawn area; with -s schematic the
#            electrical parameters (f_osc of ring A and B, enabled current and idle leakage per
#            ring = half the pair's, at tt and the two graded extremes), graded here against
#            the specification rows and cross-checked against Lab 2's Tcl ring bench (XCHECK)
#   datasheet  the one-page Markdown datasheet (pins, figures with limits, area) written to
#            the run folder as datasheet.md (labs/lab8/results/<kit>.md is the committed copy)
#
# The layout is Lab 6a's, drawn by Lab 6a (CHECKS=lvs) into build/<kit>/lab6/lab8 and
# reused while it is newer than every source it is drawn from (design/, kits/, the
# layout library); runs side by side take turns drawing it.
source [file join [file dirname [info script]] .. .. lib rp.tcl]
source [file join [file dirname [info script]] model.tcl]
source [file join [file dirname [info script]] cace.tcl]

namespace eval lab8 {
    variable here [file dirname [file normalize [info script]]]
    # the Lab 3 chips and challenges the model is driven with when no Lab 3 run exists:
    # the first chips and challenges of Lab 3's population (same seeds), nominal condition
    variable own_chips {0 1 2}
    variable own_challenges 3
    # the stated counting window, in counts of the smallest |fA - fB| (WINDOW_K default;
    # Lab 7's energy per RO bit uses the same window)
    variable window_k 4
}

proc lab8::secs {t0} { format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}] }

# ---- the layout of Lab 6a
proc lab8::layout {kit run design} {
    set name lab8
    set args [list KIT=$kit CHECKS=lvs]
    if {$design ne ""} {
        # an edited layout (a Magic Tcl edit, as Lab 6a takes it): drawn in a Lab 6a run of its own
        set name lab8_$run
        lappend args DESIGN=[file normalize $design]
    }
    lappend args RUN=$name
    set b [file join $::rp::root build $kit lab6 $name]
    set need [list [file join $b layout puf_pair.mag] [file join $b layout puf_pair.gds] \
                  [file join $b layout puf_pair.spice] [file join $b net puf_pair.spice]]
    rp::with_lock [file join $::rp::root build $kit lab6 $name.lock] {
        if {$design ne "" || [lab8::stale $need]} {
            rp::say "Lab 8 on $kit: drawing the layout with Lab 6a ([join $args { }])"
            foreach f $need { file delete -force $f }
            catch {exec tclsh [file join $::rp::root labs lab6 lab.tcl] {*}$args >@stdout 2>@stderr}
            foreach f $need { if {![file exists $f]} { rp::fail SIM_ERROR "Lab 6a did not produce $f" } }
        }
    }
    return $b
}

# Is a drawn view missing, or older than a source it is drawn from?
proc lab8::stale {files} {
    set newest 0
    foreach f [concat [glob -nocomplain -directory [file join $::rp::root design] -types f */*/*] \
                      [glob -nocomplain -directory [file join $::rp::root kits] *.tcl] \
                      [glob -nocomplain -directory [file join $::rp::root lib] *.tcl] \
                      [glob -nocomplain -directory [file join $::rp::root labs lab6] *.tcl]] {
        set newest [expr {max($newest, [file mtime $f])}]
    }
    foreach f $files {
        if {![file exists $f] || [file mtime $f] < $newest} { return 1 }
    }
    return 0
}

# ---- the symbol's pins, buses expanded: {name dir ..} in symbol order
proc lab8::symbol_pins {sym} {
    set out {}
    foreach l [split [rp::read_file $sym] \n] {
        if {![regexp {^B 5 .*\{name=([^\s\x7d]+) dir=([^\s\x7d]+)} $l -> name dir]} continue
        if {[regexp {^(\w+)\[(\d+):(\d+)\]$} $name -> base hi lo]} {
            set step [expr {$hi >= $lo ? -1 : 1}]
            for {set k $hi} {1} {incr k $step} {
                lappend out "$base\[$k\]" $dir
                if {$k == $lo} break
            }
        } else {
            lappend out $name $dir
        }
    }
    return $out
}

# ---- Magic: bounding boxes, port labels, LEF. Directions and uses of the LEF pins are
# taken from the symbol (the layout's labels carry none).
proc lab8::magic_views {lay dir sympins} {
    set body "path search +$lay\nload puf_pair\n"
    append body {
select top cell
units microns
puts "@RP geom [box values]"
puts "@RP fixed [expr {[catch {property FIXED_BBOX} fb] ? {} : $fb}]"
set p [port first]
while {$p >= 0} {
    set n [port $p name]
    findlabel $n
    puts "@RP port_$n [box values]"
    set p [port $p next]
}
select top cell
}
    dict for {n d} $sympins {
        set class [dict get {in input out output inout bidirectional} $d]
        append body "catch {port [list $n] class $class}\n"
        if {$n eq "vdd"} { append body "catch {port vdd use power}\n" }
        if {$n eq "vss"} { append body "catch {port vss use ground}\n" }
    }
    append body "lef write [list [file join $dir puf_pair.lef]] -hide\n"
    set v [layout::values [layout::magic $dir lef $body]]
    set ports [dict create]
    dict for {k val} $v { if {[string match port_* $k]} { dict set ports [string range $k 5 end] $val } }
    set fixed [dict get $v fixed]
    dict create ports $ports geom [dict get $v geom] fixed $fixed
}

# ---- a planted defect in the LEF view: drop:PIN or rename:OLD:NEW
proc lab8::lef_edit {file edit} {
    set t [rp::read_file $file]
    set f [split $edit :]
    switch -- [lindex $f 0] {
        drop {
            set n [lindex $f 1]
            set re "  PIN [regsub -all {[][]} $n {\\&}]\n.*?  END [regsub -all {[][]} $n {\\&}]\n"
            if {![regsub $re $t "" t]} { rp::fail BAD_INPUT "LEF_EDIT: no pin $n in the LEF" }
        }
        rename {
            lassign [lrange $f 1 2] old new
            if {[string first "PIN $old\n" $t] < 0} { rp::fail BAD_INPUT "LEF_EDIT: no pin $old in the LEF" }
            set t [string map [list "PIN $old\n" "PIN $new\n" "END $old\n" "END $new\n"] $t]
        }
        default { rp::fail BAD_INPUT "LEF_EDIT must be drop:PIN or rename:OLD:NEW, got '$edit'" }
    }
    rp::write_file $file $t
}

# ---- read a LEF: SIZE, pins {name {rects}}, obstruction layers
proc lab8::read_lef {file} {
    set size {}; set pins [dict create]; set obs {}
    set pin ""; set inobs 0
    foreach l [split [rp::read_file $file] \n] {
        set l [string trim $l]
        if {[regexp {^SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $l -> w h]} { set size [list $w $h] }
        if {[regexp {^PIN\s+(\S+)} $l -> pin]} { dict set pins $pin {}; continue }
        if {$pin ne "" && [regexp {^END\s+(\S+)} $l -> e] && $e eq $pin} { set pin ""; continue }
        if {$l eq "OBS"} { set inobs 1; continue }
        if {$inobs && $l eq "END"} { set inobs 0; continue }
        if {[regexp {^RECT\s+([-0-9.]+)\s+([-0-9.]+)\s+([-0-9.]+)\s+([-0-9.]+)} $l -> a b c d]} {
            if {$pin ne ""} { dict lappend pins $pin [list $a $b $c $d] }
        }
        if {$inobs && [regexp {^LAYER\s+(\S+)} $l -> ly]} { lappend obs $ly }
    }
    dict create size $size pins $pins obs $obs
}

proc lab8::setcmp {a b} {
    set onlya {}; set onlyb {}
    foreach x $a { if {$x ni $b} { lappend onlya $x } }
    foreach x $b { if {$x ni $a} { lappend onlyb $x } }
    list $onlya $onlyb
}

proc lab8::diff_text {what a b} {
    lassign [lab8::setcmp $a $b] oa ob
    set t {}
    if {[llength $oa]} { lappend t "only in $what: [join $oa {, }]" }
    if {[llength $ob]} { lappend t "missing from $what: [join $ob {, }]" }
    join $t "; "
}

# ---- the frequencies: a Lab 3 run if there is one, else the first Lab 3 chips run here
proc lab8::frequencies {kit freqs} {
    variable own_chips
    variable own_challenges
    if {$freqs ne ""} { return [list $freqs "given (FREQS=$freqs)"] }
    # never another run's folder found in build/: the lab's figures and verdicts
    # must not depend on which labs ran before it (a committed result is rerun)
    # Lab 3's population engine with Lab 3's own spec (same seeds, same challenges)
    uplevel #0 [list source [file join $::rp::root labs lab3 lab.tcl]]
    kit::load $kit
    spec::load
    set dir [rp::build_dir $kit lab8 freqs]
    set spec [lab3::pair_spec puf_pair $dir "" short]
    dict set spec chips $own_chips
    dict set spec challenges [lrange [dict get $spec challenges] 0 $own_challenges-1]
    dict set spec conditions [lrange [dict get $spec conditions] 0 1]
    dict set spec dir [file join $dir pop]
    set spec [population::spec $spec]
    # one population serves every run of the kit (the engine keeps finished chips);
    # runs side by side take turns
    set r [rp::with_lock [file join $dir lock] { population::run $spec }]
    if {[llength [dict get $r failures]]} { rp::fail SIM_ERROR "population: [dict get $r failures]" }
    list [file join $dir pop responses.tsv] "Lab 3 population engine, chips $own_chips (seeds $lab3::seed_base+k), first $own_challenges challenges, nominal"
}

# The largest |fA - fB| of the pairs (Hz): a window of half a count of it resolves none.
proc lab8::max_df {cases} {
    set maxdf 0
    foreach c $cases { set maxdf [expr {max($maxdf, abs([dict get $c fa] - [dict get $c fb]))}] }
    return $maxdf
}

# The lowest and the highest frequency of any ring of the pairs: {fmin fmax} (Hz).
proc lab8::f_range {cases} {
    set fmin Inf; set fmax 0
    foreach c $cases { foreach f [list [dict get $c fa] [dict get $c fb]] { set fmin [expr {min($fmin, $f)}]; set fmax [expr {max($fmax, $f)}] } }
    list $fmin $fmax
}

proc lab8::run {opts} {
    variable here
    set kit [kit::load [dict get $opts KIT]]
    set form [dict get $opts FORM]
    if {$form ni {short full}} { rp::fail BAD_INPUT "FORM must be short or full" }
    set design [dict get $opts DESIGN]
    set sdesign ""
    if {$design ne "" && [file extension $design] eq ".sch" && [file exists $design]} {
        # an edited schematic (the block or one of its cells): the CACE datasheet's DUT
        # and LVS's schematic; the layout stays the reference
        set sdesign [file normalize $design]
        set design ""
        netlist::check_design $sdesign puf_pair
        netlist::resolve_design puf_pair $sdesign
    } elseif {$design ne "" && ([file extension $design] ne ".tcl" || ![file exists $design])} {
        rp::fail BAD_INPUT "DESIGN must be an existing Magic Tcl layout edit (.tcl), as Lab 6a takes it, or an xschem schematic (.sch) of puf_pair or one of its cells; got '$design'"
    }
    set k [dict get $opts WINDOW_K]
    rp::number WINDOW_K $k -above 0
    # a frequencies file given is read now: a bad number in it is refused before any simulation
    if {[dict get $opts FREQS] ne ""} { lab8model::read_cases [dict get $opts FREQS] nominal }
    set cace [dict get $opts CACE]
    if {[string is boolean -strict $cace]} { set cace [expr {$cace ? "all" : "none"}] }
    if {$cace ni {all none layout schematic}} { rp::fail BAD_INPUT "CACE must be 1, 0, layout or schematic" }
    set eparams [split [dict get $opts CACE_PARAMS] ,]
    foreach p $eparams {
        if {$p ni $lab8cace::eparams} { rp::fail BAD_INPUT "CACE_PARAMS: '$p' is not one of [join $lab8cace::eparams ,]" }
    }
    set xcheck [dict get $opts XCHECK]
    if {![string is boolean -strict $xcheck]} { rp::fail BAD_INPUT "XCHECK must be 0 or 1" }
    # the options are sound; the frequencies next: a run of Lab 3's engine sources Lab 3
    # and clears the verdicts (the library stays as loaded), so the table and the
    # verdicts are taken up after it
    set t0 [clock milliseconds]
    lassign [lab8::frequencies $kit [dict get $opts FREQS]] ffile fsrc
    set tfreq [lab8::secs $t0]
    spec::load
    verdict::reset
    set out [rp::build_dir $kit lab8 [dict get $opts RUN]]
    set L lab8
    set times [dict create]
    set info [dict create]

    # ---- layout
    set t0 [clock milliseconds]
    set b [lab8::layout $kit [dict get $opts RUN] $design]
    set lay [file join $b layout]
    dict set times layout [lab8::secs $t0]

    # ---- symbol and LEF
    set t0 [clock milliseconds]
    set sym [file join $::rp::root design common xschem puf_pair.sym]
    set sympins [lab8::symbol_pins $sym]
    set views [file join $out views]
    file delete -force $views
    file mkdir $views
    set m [lab8::magic_views $lay $views $sympins]
    set lef [file join $views puf_pair.lef]
    if {![file exists $lef]} { rp::fail SIM_ERROR "Magic wrote no LEF" }
    set committed [file join $here views puf_pair_$kit.lef]
    set drift [expr {[file exists $committed] && [rp::read_file $committed] eq [rp::read_file $lef]}]
    if {[dict get $opts LEF_EDIT] ne ""} { lab8::lef_edit $lef [dict get $opts LEF_EDIT] }
    dict set times lef [lab8::secs $t0]
    set L8 [lab8::read_lef $lef]
    set ports [dict keys [dict get $m ports]]
    set lefpins [dict keys [dict get $L8 pins]]
    set spins [dict keys $sympins]

    set d [lab8::diff_text symbol $spins $ports]
    verdict::check $L $kit "symbol pins = layout ports" "puf_pair.sym vs layout" \
        "[llength $spins] / [llength $ports]" "same names" [expr {$d eq ""}] $d
    set d [lab8::diff_text LEF $lefpins $ports]
    verdict::check $L $kit "LEF pins = layout ports" "lef write -hide" \
        "[llength $lefpins] / [llength $ports]" "same names" [expr {$d eq ""}] $d
    set d [lab8::diff_text LEF $lefpins $spins]
    verdict::check $L $kit "LEF pins = symbol pins" "lef write -hide" \
        "[llength $lefpins] / [llength $spins]" "same names" [expr {$d eq ""}] $d
    # size: the layout's frame (FIXED_BBOX) when it has one, else its geometry
    set bb [dict get $m fixed]
    if {[llength $bb] != 4} { set bb [dict get $m geom] }
    lassign $bb x1 y1 x2 y2
    set lw [expr {$x2 - $x1}]; set lh [expr {$y2 - $y1}]
    lassign [dict get $L8 size] sw sh
    set ok [expr {$sw ne "" && abs($sw - $lw) < 0.0015 && abs($sh - $lh) < 0.0015}]
    lassign [dict get $m geom] g1 g2 g3 g4
    set inside [expr {$g1 >= $x1 - 0.001 && $g2 >= $y1 - 0.001 && $g3 <= $x2 + 0.001 && $g4 <= $y2 + 0.001}]
    verdict::check $L $kit "LEF SIZE = layout box" "frame [format %.3f $lw] x [format %.3f $lh] um" \
        "$sw x $sh um" "equal within 1 nm, geometry inside" [expr {$ok && $inside}]
    # pin geometry covers the label (in LEF coordinates: origin at the frame's corner)
    set bad {}
    dict for {n rect} [dict get $m ports] {
        if {![dict exists $L8 pins $n]} continue
        lassign $rect a b2 c d2
        set a [expr {$a - $x1}]; set c [expr {$c - $x1}]; set b2 [expr {$b2 - $y1}]; set d2 [expr {$d2 - $y1}]
        set hit 0
        foreach r [dict get $L8 pins $n] {
            lassign $r r1 r2 r3 r4
            if {$r1 <= $a + 0.001 && $r2 <= $b2 + 0.001 && $r3 >= $c - 0.001 && $r4 >= $d2 - 0.001} { set hit 1 }
        }
        if {!$hit} { lappend bad $n }
    }
    verdict::check $L $kit "LEF pin shapes cover labels" "every pin" \
        "[expr {[llength $lefpins] - [llength $bad]}] of [llength $lefpins]" "all" [expr {![llength $bad]}] [join $bad {, }]
    set obs [lsort -unique [dict get $L8 obs]]
    verdict::check $L $kit "LEF obstructions" "OBS layers" [join $obs ,] "at least one layer" [expr {[llength $obs] > 0}]
    verdict::check $L $kit "committed LEF is current" "labs/lab8/views/puf_pair_$kit.lef" \
        [expr {$drift ? "same" : "differs"}] "same as Magic writes" $drift \
        [expr {$drift ? "" : "copy [file join $views puf_pair.lef] over it"}]
    dict set info size [list $sw $sh]
    dict set info pins $sympins

    # ---- Verilog model
    set t0 [clock milliseconds]
    set cases [lab8model::read_cases $ffile nominal]
    if {$form eq "short" && [llength $cases] > 24} { set cases [lrange $cases 0 23] }
    dict set times frequencies $tfreq
    set t0 [clock milliseconds]
    set w [lab8model::window_ns [lab8model::read_cases $ffile nominal] 4]
    set wk [lab8model::window_ns $cases $k]
    set r [lab8model::run [file join $out verilog] $cases $wk]
    set g [lab8model::grade $cases $r $wk]
    set n [llength $cases]
    set ok [expr {[dict get $g reproduced] == $n && ![llength [dict get $g mismatches]] && ![llength [dict get $g missed]] && ![llength [dict get $g unreported]]}]
    set note [join [concat [dict get $g mismatches] [dict get $g missed] [dict get $g unreported]] "; "]
    if {!$ok && $note eq ""} { set note "[expr {$n - [dict get $g resolved]}] unresolved at the stated window" }
    verdict::check $L $kit "Verilog bits = SPICE bits" "window [format %.0f $wk] ns ($k / min Δf)" \
        "[dict get $g reproduced] of $n" "all $n, none unresolved" $ok $note
    verdict::check $L $kit "Verilog even challenge refused" "24 ones" [dict get $g parity] ok [expr {[dict get $g parity] eq "ok"}]
    verdict::check $L $kit "Verilog disabled pair silent" "en = 0" [dict get $g disabled] ok [expr {[dict get $g disabled] eq "ok"}]
    # a window too short: half a count of the largest difference; every case must be reported
    set maxdf [lab8::max_df $cases]
    set ws [expr {max(1.0, floor(0.5 / $maxdf * 1e9))}]
    set rs [lab8model::run [file join $out verilog_short] $cases $ws]
    set nun 0
    foreach x [dict get $rs cases] { if {[dict get $x unres] eq "1"} { incr nun } }
    set gs [lab8model::grade $cases $rs $ws]
    verdict::check $L $kit "Verilog short window reported" "window [format %.0f $ws] ns (0.5 / max Δf)" \
        "$nun of $n unresolved" "all $n unresolved" [expr {$nun == $n && ![llength [dict get $gs mismatches]]}]
    dict set times verilog [lab8::secs $t0]
    # the rings' frequencies against the f_osc row
    lassign [lab8::f_range $cases] fmin fmax
    verdict::figure $L $kit f_osc_hz "f_osc, lowest ring" "tt 27C, $n instances" $fmin
    verdict::figure $L $kit f_osc_hz "f_osc, highest ring" "tt 27C, $n instances" $fmax
    set mindf [lab8model::min_df $cases]
    dict set info verilog [dict create n $n window $wk short $ws src $fsrc file $ffile fmin $fmin fmax $fmax mindf $mindf maxdf $maxdf g $g]

    # ---- CACE
    set y ""
    if {$cace ne "none"} {
        try {
            set y [lab8cace::prepare [file join $out cace] $lay [file join $b net puf_pair.spice] "" $sdesign]
        } trap {RP} {msg o} {
            verdict::failure $L $kit - "CACE datasheet" "cace" [dict get $o -errorcode] $msg
        }
    }
    if {$y ne "" && $cace in {all layout}} {
        set t0 [clock milliseconds]
        set c0 [lab8::cpu_children]
        try {
            set c [lab8cace::run $y]
            set v [dict get $c values]
            foreach {p what} {magic_drc "CACE Magic DRC" klayout_drc "CACE KLayout DRC" netgen_lvs "CACE netgen LVS"} {
                if {![dict exists $v $p]} {
                    verdict::check $L $kit $what "cace -s layout" "no result" "0 errors" 0 "see [dict get $c log]"
                    continue
                }
                set val [dict get $v $p value]
                set ok [expr {[dict get $v $p status] eq "pass" && $val eq "0"}]
                if {$p eq "klayout_drc" && [dict get $v klayout_items] ne "0"} { set ok 0 }
                if {$p eq "netgen_lvs" && ![dict get $v lvs_match]} { set ok 0 }
                verdict::check $L $kit $what "cace -s layout" "$val errors" "0 errors" $ok
            }
            if {[dict exists $v area]} {
                set a [dict get $v area]
                lassign [dict get $m geom] g1 g2 g3 g4
                set ok [expr {abs([dict get $a width] - ($g3 - $g1)) < 0.0015 && abs([dict get $a height] - ($g4 - $g2)) < 0.0015}]
                verdict::check $L $kit "CACE area = drawn extent" "magic_area" \
                    "[dict get $a width] x [dict get $a height] um, [dict get $a area] um^2" "Magic's geometry box" $ok
                dict set info area $a
            } else {
                verdict::check $L $kit "CACE area = drawn extent" "magic_area" "no result" "a figure" 0
            }
            verdict::check $L $kit "CACE exit status" "cace -s layout" "rc [dict get $c rc]" "rc 0" [expr {[dict get $c rc] == 0}]
            dict set info cace [dict get $v]
        } trap {RP} {msg o} {
            verdict::failure $L $kit - "CACE datasheet" "cace -s layout" [dict get $o -errorcode] $msg
        }
        dict set times cace [lab8::secs $t0]
        dict set times cace_cpu [format %.0f [expr {[lab8::cpu_children] - $c0}]]
    }
    if {$y ne "" && $cace in {all schematic}} {
        set t0 [clock milliseconds]
        set c0 [lab8::cpu_children]
        try {
            set e [lab8::electrical $kit $y $eparams]
            dict set info electrical $e
            dict set times cace_electrical [lab8::secs $t0]
            dict set times cace_electrical_cpu [format %.0f [expr {[lab8::cpu_children] - $c0}]]
            if {$xcheck} {
                set t0 [clock milliseconds]
                set c0 [lab8::cpu_children]
                lab8::cross_check $kit $out $sdesign $e [expr {$form eq "full" ? "all" : "typ"}]
                dict set times ring_bench [lab8::secs $t0]
                dict set times ring_bench_cpu [format %.0f [expr {[lab8::cpu_children] - $c0}]]
            }
        } trap {RP} {msg o} {
            verdict::failure $L $kit - "CACE electrical" "cace -s schematic" [dict get $o -errorcode] $msg
        }
    }

    verdict::print "Lab 8, $kit"
    verdict::write_tsv [file join $out verdicts.tsv]
    lab8::write_datasheet $kit $info $times [file join $out datasheet.md]
    # the lab's report is its datasheet, verdicts included (the committed copy is
    # labs/lab8/results/<kit>.md; a rerun's report is held to it)
    file copy -force [file join $out datasheet.md] [file join $out report.md]
    rp::say "times (s wall, *_cpu: s CPU of the tools): [join [lmap {k v} $times {string cat $k = $v}] {, }]"
    rp::say "datasheet: [file join $out datasheet.md]"
    verdict::exit_code
}

# CPU seconds of finished child processes (user + system), from /proc/self/stat.
proc lab8::cpu_children {} {
    if {[catch {rp::read_file /proc/self/stat} st] || ![regexp {\)\s+(.*)$} $st -> rest]} { return 0 }
    set f [split $rest " "]
    # fields 16 and 17 (cutime, cstime), counted from the state field (3)
    expr {([lindex $f 13] + [lindex $f 14]) / 100.0}
}

# ---- the electrical parameters of the datasheet (cace -s schematic), graded per condition.
# Returns {rc .. conds {param {cond .. values ..}}}.
proc lab8::electrical {kit yaml {params ""}} {
    set L lab8
    set c [lab8cace::run_electrical $yaml $params]
    set rc [dict get $c rc]
    set conds [dict create]
    foreach {p cond} [lab2cace::conditions [lab8cace::dut]] {
        if {[llength $params] && $p ni $params} continue
        set cn [ringbench::cond_name $cond]
        set typical [expr {[dict get $cond corner] eq "tt" && [dict get $cond temp_c] == 27 && [dict get $cond vdd_scale] == 1.0}]
        if {![dict exists $c values $p]} {
            verdict::failure $L $kit f_osc_hz "CACE $p" $cn {RP MEAS_FAILED} "no result file from CACE (see [dict get $c log])"
            continue
        }
        set v [dict get $c values $p]
        dict set conds $p [dict create cond $cond values $v]
        foreach {var row what} {
            fosc_a f_osc_hz "CACE f_osc, ring A"
            fosc_b f_osc_hz "CACE f_osc, ring B"
            ienab i_enabled_a "CACE I enabled per ring (pair / 2)"
            iidle i_idle_a "CACE I idle per ring (pair / 2)"
        } {
            set x [dict get $v $var]
            if {![string is double -strict $x] || $x >= $lab2cace::unset} {
                verdict::failure $L $kit $row $what $cn {RP MEAS_FAILED} "the CACE bench kept the preset failing value (no oscillation or a failed meas)"
            } elseif {$row eq "i_idle_a" && !$typical} {
                # the row holds 27 °C (every corner and VDD, Lab 2); the datasheet's
                # extremes are at -40 and 125 °C: reported here, never graded
                verdict::reported $L $kit $row $what $cn $x "27 °C (Lab 2: every corner and VDD)"
            } else {
                verdict::figure $L $kit $row $what $cn $x
            }
        }
    }
    set note [dict get {0 "" 1 "CACE error (see cace_electrical.log)" 2 "a datasheet spec failed in CACE" 3 "CACE: unknown result" 4 "CACE cancelled"} [expr {min($rc, 4)}]]
    verdict::check $L $kit "CACE exit status" "cace -s schematic" "rc $rc" "rc 0" [expr {$rc == 0}] $note
    dict create rc $rc conds $conds log [dict get $c log]
}

# ---- cross-check: Lab 2's Tcl ring bench (lib/ringbench.tcl) on one ring4t at the
# datasheet's challenge, against ring A of the pair and the per-ring current (pair / 2).
# which: typ (the typical condition) or all (the three).
proc lab8::cross_check {kit out sdesign e which} {
    set L lab8
    set design ""
    if {$sdesign ne "" && [file rootname [file tail $sdesign]] ne "puf_pair"} { set design $sdesign }
    set dut [netlist::dut ring4t $design [file join $out ringbench net]]
    set jobs {}
    set conds {}
    foreach {p cond} [lab2cace::conditions [lab8cace::dut]] {
        if {$which eq "typ" && $p ne "pair_typ"} continue
        if {![dict exists $e conds $p]} continue
        set cn [ringbench::cond_name $cond]
        lappend conds $p $cond
        lappend jobs [dict create name $p dir [file join $out ringbench [string map {/ _} $cn]] \
            deck [ringbench::deck $dut $cond [lab2cace::challenge]]]
    }
    if {![llength $jobs]} return
    set res [spice::run_all $jobs "lab8 $kit ring bench"]
    foreach {p cond} $conds {
        set cn [ringbench::cond_name $cond]
        if {[catch {ringbench::figures [dict get $res $p] $cond} sim o]} {
            verdict::failure $L $kit - "Tcl ring bench" $cn [dict get $o -errorcode] $sim
            continue
        }
        set v [dict get $e conds $p values]
        foreach {cv fig what} {fosc_a f_osc_hz "CACE f_osc A vs Tcl ring bench" ienab i_enabled_a "CACE I enabled/ring vs Tcl ring bench"
                               iidle i_idle_a "CACE I idle/ring vs Tcl ring bench"} {
            set x [dict get $v $cv]
            set t [dict get $sim $fig]
            if {![string is double -strict $x] || $x >= $lab2cace::unset} continue
            set err [expr {($x - $t) / $t}]
            set ok [expr {abs($err) <= $lab2cace::bench_tol}]
            verdict::check $L $kit $what $cn [format "%+.2f %%" [expr {100 * $err}]] \
                [format "±%.0f %%" [expr {100 * $lab2cace::bench_tol}]] $ok \
                [expr {$ok ? "" : "the pair's bench and Lab 2's ring bench disagree: check the template or the current attribution"}]
        }
    }
}

proc lab8::write_datasheet {kit info times path} {
    set md "# puf_pair — RO PUF pair block, $kit\n\n"
    append md "Generated by `make lab8 KIT=$kit` from measured results (Lab 6a layout, Lab 3 frequencies, "
    append md "the CACE datasheet `labs/lab8/cace/puf_pair_$kit.yaml`). Views: schematic and symbol "
    append md "`design/common/xschem/puf_pair.{sch,sym}`, layout (Lab 6a, Magic Tcl), LEF `labs/lab8/views/puf_pair_$kit.lef`, "
    append md "behavioural model `design/common/verilog/puf_pair_model.v`.\n\n"
    append md "## Pins\n\n| pin | direction | function |\n|---|---|---|\n"
    set fn [list en "enable, high = both rings run" ch "challenge bit, 1 = inverting stage (odd parity required)" \
        outa "ring A output (buffered)" outb "ring B output (buffered)" vdd "supply [kit::vdd_v] V" vss "ground"]
    set seen {}
    foreach {p dir} [dict get $info pins] {
        regsub {\[\d+\]$} $p "" base
        if {$base in $seen} continue
        lappend seen $base
        set name [expr {$base eq "ch" ? "ch\[24:0\]" : $p}]
        append md "| $name | $dir | [dict get $fn $base] |\n"
    }
    append md "\n## Figures\n\n| figure | condition | value | limit | verdict |\n|---|---|---|---|---|\n"
    foreach v [verdict::all] {
        append md [format "| %s | %s | %s | %s | %s |\n" [dict get $v what] [dict get $v cond] [dict get $v value] \
            [dict get $v limit] [verdict::word $v]]
    }
    append md "\n## Area\n\n"
    lassign [dict get $info size] sw sh
    if {$sw ne ""} { append md "- frame (LEF SIZE): $sw × $sh µm = [format %.1f [expr {$sw * $sh}]] µm²\n" }
    if {[dict exists $info area]} {
        set a [dict get $info area]
        append md "- drawn extent (CACE magic_area): [dict get $a width] × [dict get $a height] µm = [dict get $a area] µm²\n"
    }
    if {[dict exists $info electrical]} {
        set e [dict get $info electrical]
        append md "\n## Electrical (CACE, schematic)\n\n"
        append md "`cace puf_pair_$kit.yaml -s schematic` (DUT netlisted from `puf_pair.sch`), challenge "
        append md "[lab2cace::challenge], no mismatch: both rings are the same circuit. Exit status [dict get $e rc]. "
        append md "Both rings share the vdd pin: the per-ring currents held to the per-ring rows are half the pair's "
        append md "(the row-end dummies' leakage included).\n\n"
        append md "| condition | f_osc A | f_osc B | I enabled, pair | I enabled per ring | I idle, pair | I idle per ring |\n"
        append md "|---|---|---|---|---|---|---|\n"
        dict for {p c} [dict get $e conds] {
            set v [dict get $c values]
            set row [list [ringbench::cond_name [dict get $c cond]]]
            foreach {k u} {fosc_a Hz fosc_b Hz ienab_all A ienab A iidle_all A iidle A} {
                set x [dict get $v $k]
                lappend row [expr {[string is double -strict $x] && $x < $lab2cace::unset ? [spec::fmt $x $u] : "failed"}]
            }
            append md "| [join $row { | }] |\n"
        }
    }
    if {[dict exists $info verilog]} {
        set vv [dict get $info verilog]
        append md "\n## Behavioural model\n\n"
        append md "- frequencies: [dict get $vv src], [dict get $vv n] instances at nominal; ring frequencies "
        append md "[format %.1f [expr {[dict get $vv fmin] / 1e6}]]–[format %.1f [expr {[dict get $vv fmax] / 1e6}]] MHz, "
        append md "|fA − fB| from [format %.1f [expr {[dict get $vv mindf] / 1e3}]] kHz to [format %.1f [expr {[dict get $vv maxdf] / 1e3}]] kHz\n"
        append md "- stated window [format %.0f [dict get $vv window]] ns: [dict get $vv g reproduced] of [dict get $vv n] bits reproduced; "
        append md "a [format %.0f [dict get $vv short]] ns window is reported unresolved\n"
    }
    append md "\n[expr {[llength [verdict::all]] - [verdict::failed]}] checks passed, [verdict::failed] failed.\n"
    rp::write_file $path $md
}

# run as a program (sourced by the tests, it only defines its procs)
if {[file normalize [info script]] ne [file normalize $::argv0]} return
rp::main {
    set opts [rp::options $argv [list KIT sky130A FORM short DESIGN "" VIEW "" RUN reference FREQS "" WINDOW_K $lab8::window_k LEF_EDIT "" CACE 1 CACE_PARAMS "" XCHECK 1]]
    exit [lab8::run $opts]
}
