# Lab 4: idle stress. The disabled-state (en = 0) operating point of the 4T
# ring, the conventional ring and the NMOS-header gated ring at 27 °C and
# 125 °C, |VGS| of every PMOS, every PMOS of the ring loop (found from the
# netlist, idle.tcl) held to the vgs_idle_v row, the rest reported; the
# NBTI shift of An ultra-low power, reconfigurable, aging resilient RO PUF for IoT applications, eq. (1)-(2), per device from its own idle stress; the
# Lab 3 population of the three pairs aged 1, 5 and 10 years, bit flips against
# the fresh responses.
#
#   tclsh labs/lab4/lab.tcl KIT=sky130A [FORM=short|full] [DESIGN=x.sch] [RUN=name]
#                           [AGING=1|0] [LIFE_T=125] [VARIABILITY=1|0] [RINGS=ring,..]
#
# DESIGN replaces one ring (ring4t.sch, ring_conv.sch, ring_gated.sch) or a leaf
# cell (stage4t.sch, inv.sch, header.sch, ... with its .sym beside it) in every
# ring and pair of the lab. AGING=0 runs part 1 only. LIFE_T is the temperature
# of the stress life (°C); VARIABILITY=0 gives every device its mean shift.
# RINGS=ring_gated (with AGING=0) reads the idle state of these rings only: a
# planted fault in one ring, whose idle row is all that is in question.
source [file join [file dirname [info script]] .. .. lib rp.tcl]
source [file join [file dirname [info script]] idle.tcl]
source [file join [file dirname [info script]] nbti.tcl]
source [file join [file dirname [info script]] aged.tcl]

namespace eval lab4 {
    variable temps {27 125}
    variable rings {ring4t ring_conv ring_gated}
    variable pair_of {ring4t puf_pair ring_conv pair_conv ring_gated pair_gated}
    variable label {ring4t "4T-XOR ring" ring_conv "conventional ring" ring_gated "NMOS-header gated ring"}
    # The PMOS the vgs_idle_v row holds are those of the ring loop, found from
    # the netlist (lab4::loop, idle.tcl); the rings it holds are the row's own
    # (spec/spec.tcl, 'held'). The conventional ring is read and classified
    # beside them, not held: a comparison bench.
    # Labels of the PMOS of each ring for the report, first match wins:
    # {regexp group text}. They name what a device does; they decide nothing.
    variable roles {
        ring4t {
            {^xs\[\d+\]\.xm1$}  stage  "stage M1 (inverter PMOS, source on C)"
            {^xs\[\d+\]\.xm3$}  stage  "stage M3 (pass PMOS, gate on C)"
            {^xdb\[\d+\]\.}     driver "C̄ driver NAND2(ch, en)"
            {^xdc\[\d+\]\.}     driver "C driver NOR2(C̄, /en)"
            {^xa\.}             enable "enable gate NAND2(en, n[25])"
            {^xen\.}            enable "/en inverter"
            {^xai\.}            enable "inverter after the enable gate (n[0] = en AND n[25])"
            {^xbuf\.}           output "output buffer"
        }
        ring_conv {
            {^xi\[\d+\]\.}      stage  "stage inverter"
            {^xa\.}             enable "enable gate NAND2(en, n[24])"
            {^xbuf\.}           output "output buffer"
        }
        ring_gated {
            {^xi\[\d+\]\.}      stage  "stage inverter (virtual rail)"
            {^xbuf\.}           output "output buffer (virtual rail)"
        }
    }
    # the aged population: Lab 3's chips (seeds) and challenges, the first ones
    variable form_size {short {chips 2 slots 1} full {chips 20 slots 8}}
    variable years {1 5 10}
}

# ---------------------------------------------------------------- designs
# DESIGN: a ring or a leaf cell, replacing it in every ring and pair; the
# override folder is first on the library path of every netlist of the lab.
proc lab4::designs {design} {
    variable rings
    set tops [concat $rings puf_pair pair_conv pair_gated]
    set out [dict create]
    set override ""
    set own ""
    if {$design ne "" && $design ne "reference"} {
        if {![file exists $design] || [file extension $design] ne ".sch"} {
            rp::fail BAD_INPUT "DESIGN '$design' is not an xschem .sch file"
        }
        set override [file dirname [file normalize $design]]
        set own [file rootname [file tail $design]]
        if {$own ni $rings && ![file exists [file join $override $own.sym]]} {
            rp::fail BAD_INPUT "DESIGN $design replaces cell '$own': put $own.sym beside it"
        }
        if {$own in $rings && ![file exists [file join $override $own.sym]]} {
            rp::fail BAD_INPUT "DESIGN $design replaces the ring '$own' inside its pair too: put $own.sym beside it"
        }
    }
    foreach top $tops {
        set sch [expr {$top eq $own ? [file normalize $design] : [netlist::reference_sch $top]}]
        dict set out $top [list $sch $override]
    }
    return $out
}

proc lab4::netlist_all {designs dir} {
    set out [dict create]
    dict for {top d} $designs {
        lassign $d sch override
        dict set out $top [netlist::xschem $sch $dir $override]
    }
    return $out
}

proc lab4::role {ring rel} {
    variable roles
    foreach {re group text} [dict get $roles $ring] {
        if {[regexp $re $rel]} { return [list $group $text] }
    }
    return [list other "other"]
}

# The rings the vgs_idle_v row holds: the row's own list (spec 'held' rings).
proc lab4::held_rings {} {
    if {![catch {spec::field vgs_idle_v held} h] && [dict exists $h rings]} { return [dict get $h rings] }
    return {ring4t ring_gated}
}

# Whether the row holds the PMOS at rel of ring (L its loop, lab4::loop): a
# PMOS of the loop of a held ring.
proc lab4::is_held {L ring rel} {
    expr {$ring in [lab4::held_rings] && [lindex [lab4::device_class $L $rel] 0] eq "loop"}
}

# The class of a PMOS in words: held, or reported and why.
proc lab4::class_text {L ring rel} {
    lassign [lab4::device_class $L $rel] kind class
    switch -- $kind {
        loop    { return [expr {$ring in [lab4::held_rings] ? "held: loop, [lab4::class_label $class]" : "loop, [lab4::class_label $class] (ring not held)"}] }
        after   { return "reported: after the loop" }
        static  { return "reported: static control" }
        default { return "reported: $kind" }
    }
}

proc lab4::class_label {class} {
    dict get {stages stages enable "enable gate" rest "rest of the loop" "" ""} $class
}

proc lab4::rel {path} { join [lrange [split $path .] 1 end] . }

# RINGS=a,b: the rings whose idle state is read (default all); the aged
# population needs every ring's pair, so a subset needs AGING=0.
proc lab4::only_rings {list aging} {
    variable rings
    if {$list eq ""} { return $rings }
    set out {}
    foreach r [split $list ,] {
        if {$r ni $rings} { rp::fail BAD_INPUT "RINGS: unknown ring '$r' (known: [join $rings ,])" }
        lappend out $r
    }
    if {$aging} { rp::fail BAD_INPUT "RINGS= reads part of the idle state only: it needs AGING=0" }
    return $out
}

# Wall time of a population over every run that simulated its chips (a resumed
# population took more than its last run): "T (N runs)".
proc lab4::pop_wall {pop} {
    set h [dict get $pop history]
    if {[llength $h] == 0} { return [format %.0f [dict get $pop wall_s]] }
    set t 0.0
    foreach r $h { set t [expr {$t + [dict get $r wall_s]}] }
    format "%.0f (%d run%s)" $t [llength $h] [expr {[llength $h] > 1 ? "s" : ""}]
}

# ---------------------------------------------------------------- run
proc lab4::run {opts} {
    variable temps
    variable rings
    variable pair_of
    variable label
    variable years
    set kit [kit::load [dict get $opts KIT]]
    spec::load
    verdict::reset
    set form [dict get $opts FORM]
    if {[dict exists $opts VIEW] && [dict get $opts VIEW] ni {"" schematic}} {
        rp::fail BAD_INPUT "Lab 4 runs the schematic view (VIEW=schematic)"
    }
    foreach {k ok} {AGING {0 1} VARIABILITY {0 1}} {
        if {[dict get $opts $k] ni $ok} { rp::fail BAD_INPUT "$k must be one of $ok" }
    }
    set life_t [dict get $opts LIFE_T]
    rp::number "LIFE_T (the life test's temperature, °C)" $life_t -min -40 -max 150
    set life_t [format %g $life_t]
    set run_rings [lab4::only_rings [dict get $opts RINGS] [dict get $opts AGING]]
    # a hand-in must replace a cell of a ring this run reads, or of its pair
    netlist::check_design [dict get $opts DESIGN] [concat $run_rings [lmap r $run_rings { dict get $pair_of $r }]]
    set out [rp::build_dir $kit lab4 [dict get $opts RUN]]
    set t0 [clock milliseconds]
    rp::say "Lab 4 on $kit ($form form), [rp::cores] parallel"

    # part 1 (and the PMOS threshold of part 2): one op deck per ring and pair
    set designs [lab4::designs [dict get $opts DESIGN]]
    set duts [lab4::netlist_all $designs [file join $out net]]
    # the loop of each ring, from its netlist: which PMOS the row holds
    set loops [dict create]
    foreach ring $run_rings {
        lassign [dict get $duts $ring] file cell pins
        try {
            dict set loops $ring [lab4::loop $file $cell]
        } trap {RP} {msg o} {
            dict set loops $ring [dict create error [list [dict get $o -errorcode] $msg]]
        }
    }
    set op_temps [lsort -unique -real [concat $temps $life_t]]
    set jobs {}
    foreach ring $run_rings {
        set duts2 [list xr [dict get $duts $ring] xp [dict get $duts [dict get $pair_of $ring]]]
        lappend jobs [dict create name $ring dir [file join $out op $ring] deck [lab4::idle_deck $duts2 $op_temps]]
        dict set benches $ring $duts2
    }
    lappend jobs [dict create name vt dir [file join $out op vt] deck [lab4::nbti::vt_deck $op_temps]]
    set res [spice::run_all $jobs "operating points"]

    # every PMOS of each ring (xr) and of its pair (xp), from the same op
    set tables [dict create]
    set pair_rows [dict create]
    set fallback {}
    foreach ring $run_rings {
        try {
            lassign [lab4::idle_bench [dict get $benches $ring]] - conns
            set ops [lab4::read_ops [dict get $res $ring] $op_temps]
            lassign [dict get $duts $ring] file cell pins
            set devs [lab4::pmos_of $file $cell [dict get $conns xr] xr]
            foreach t $temps { dict set tables $ring $t [lab4::pmos_table $devs [dict get $ops $t]] }
            lassign [dict get $duts [dict get $pair_of $ring]] file cell pins
            set devs [lab4::pmos_of $file $cell [dict get $conns xp] xp]
            dict set pair_rows $ring [lab4::pmos_table $devs [dict get $ops $life_t]]
        } trap {RP NON_CONVERGENCE} {msg o} {
            dict set tables $ring error [list [dict get $o -errorcode] $msg]
            lappend fallback $ring
        } trap {RP} {msg o} {
            dict set tables $ring error [list [dict get $o -errorcode] $msg]
        }
    }
    # no DC idle state: watch the ring with en = 0 instead (idle.tcl)
    if {[llength $fallback]} {
        set jobs {}
        foreach ring $fallback {
            lappend jobs [dict create name $ring dir [file join $out tran $ring] deck [lab4::idle_tran_deck [dict get $duts $ring] $temps]]
        }
        set tres [spice::run_all $jobs "idle transients"]
        foreach ring $fallback {
            try {
                lassign [dict get $duts $ring] file cell pins
                lassign [lab4::idle_bench [list xr [dict get $duts $ring]]] - conns
                set devs [lab4::pmos_of $file $cell [dict get $conns xr] xr]
                set samples [lab4::read_tran [dict get $tres $ring] $temps]
                set op_error [dict get $tables $ring error]
                dict set tables $ring [dict create mode tran op_error $op_error]
                foreach t $temps { dict set tables $ring $t [lab4::pmos_table_tran $devs [dict get $samples $t] [kit::vdd_v]] }
            } trap {RP} {msg o} {
                dict set tables $ring error [list [dict get $o -errorcode] "[lindex [dict get $tables $ring error] 1]; idle transient: $msg"]
            }
        }
    }
    lab4::grade_idle $kit $tables $loops
    lab4::write_tsv $tables $loops [file join $out idle_pmos.tsv]

    # part 2: the NBTI model on this kit
    set model [dict create]
    try {
        set vt [lab4::nbti::read_vt [dict get $res vt] $op_temps]
        dict set model vt $vt
        lab4::grade_model $kit $vt
    } trap {RP} {msg o} {
        verdict::failure lab4 $kit - "PMOS threshold (constant current)" "tt" [dict get $o -errorcode] $msg
        set vt ""
    }

    # part 3: the aged population
    set aged [dict create]
    if {[dict get $opts AGING] && $vt ne ""} {
        set aged [lab4::aged_run $kit $form $out $duts $pair_rows $vt $life_t [dict get $opts VARIABILITY]]
    }
    set wall [expr {([clock milliseconds] - $t0) / 1000.0}]
    verdict::print "Lab 4 verdicts, $kit ($form form)"
    verdict::write_tsv [file join $out verdicts.tsv]
    lab4::write_report $kit $form $opts $tables $loops $model $aged $life_t $wall [file join $out report.md]
    rp::say [format "Lab 4 %s %s form: %.0f s wall; report %s" $kit $form $wall [file join $out report.md]]
    return [verdict::exit_code]
}

# The vgs_idle_v row: the worst |VGS| over the PMOS of each held ring's loop
# (lab4::loop), one verdict per ring, class of loop element (the stages, the
# enable gate where en enters the loop, the rest of the loop) and temperature.
# The PMOS outside the loop are reported, not held.
namespace eval lab4 {
    # the likely cause of a failing verdict, per class; the worst device's
    # terminals are appended
    variable causes {
        stages,ring_gated "the gated ring's rail is not cut off in the idle state (header missing or on?)"
        stages "a ring stage is not in the Fig. 6(c) state (C, ring nodes not at 0 V)"
        enable "an enable gate whose PMOS gate is low while its source is at VDD: in the idle state (en = 0) it holds the loop node high through conducting PMOS, NBTI-stressed at |VGS| = VDD whenever the ring is idle"
        rest "a gate of the loop holds its output high in the idle state through a conducting PMOS (gate low, source at VDD)"
    }
}

proc lab4::cause {ring class r} {
    variable causes
    set c [expr {[dict exists $causes $class,$ring] ? [dict get $causes $class,$ring] : [dict get $causes $class]}]
    set g [expr {[dict exists $r gnet] ? "gate [lab4::local [dict get $r gnet]] at " : "gate at "}]
    set src [expr {[dict exists $r snet] ? "source [lab4::local [dict get $r snet]] at " : "source at "}]
    format "%s (%s: %s%s mV, %s%s mV)" $c [lab4::rel [dict get $r path]] $g [lab4::mv [dict get $r vg]] $src [lab4::mv [dict get $r vs]]
}

# A node of the flattened circuit as the ring names it: xr.n[25] -> n[25].
proc lab4::local {node} {
    if {[regexp {^x[rp]\.(.*)$} $node -> n]} { return $n }
    return $node
}

# The rows of a PMOS table (lab4::pmos_table) whose device is one of rels.
proc lab4::rows_of {rows rels} {
    lmap r $rows { expr {[lab4::rel [dict get $r path]] in $rels ? $r : [continue]} }
}

# The row of the greatest |VGS| (avgs), the first of equals; "" for none.
proc lab4::worst_vgs {rows} {
    set worst ""
    foreach r $rows {
        if {$worst eq "" || [dict get $r avgs] > [dict get $worst avgs]} { set worst $r }
    }
    return $worst
}

proc lab4::grade_idle {kit tables loops} {
    variable temps
    foreach ring [lab4::held_rings] {
        if {![dict exists $tables $ring]} continue
        set L [dict get $loops $ring]
        if {[dict exists $L error]} {
            lassign [dict get $L error] code msg
            foreach t $temps {
                verdict::failure lab4 $kit vgs_idle_v "worst |VGS|, $ring loop" "idle, tt, $t °C" $code $msg
            }
            continue
        }
        set classes [lab4::loop_classes $L]
        if {[llength $classes] == 0} {
            set why [expr {[llength [dict get $L nets]] ? "the loop ([llength [dict get $L nets]] nets) holds no PMOS" : \
                "no loop found: no cell's output returns to its input through the ring (pin directions: *.PININFO, or inferred from gates and drains)"}]
            foreach t $temps {
                verdict::failure lab4 $kit vgs_idle_v "worst |VGS|, $ring loop" "idle, tt, $t °C" {RP MEAS_FAILED} "MEAS_FAILED: $why"
            }
            continue
        }
        foreach {class rels} $classes {
            set what "worst |VGS|, $ring [lab4::class_label $class] ([llength $rels] PMOS)"
            foreach t $temps {
                if {[dict exists $tables $ring error]} {
                    lassign [dict get $tables $ring error] code msg
                    verdict::failure lab4 $kit vgs_idle_v $what "idle, tt, $t °C" $code $msg
                    continue
                }
                set mine [lab4::rows_of [dict get $tables $ring $t] $rels]
                set worst [lab4::worst_vgs $mine]
                set n [llength $mine]
                if {$n != [llength $rels]} {
                    verdict::failure lab4 $kit vgs_idle_v $what "idle, tt, $t °C" {RP MEAS_FAILED} \
                        "MEAS_FAILED: $n of [llength $rels] PMOS of the loop read in the idle state"
                    continue
                }
                set how [expr {[dict exists $tables $ring mode] ? "idle transient (no DC idle state: the ring does not stop)" : "idle"}]
                verdict::figure lab4 $kit vgs_idle_v $what "$how, tt, $t °C, at [lab4::rel [dict get $worst path]]" \
                    [dict get $worst avgs] [lab4::cause $ring $class $worst]
            }
        }
    }
    # a ring read but not held (the conventional ring): its op must still be read
    foreach ring [dict keys $tables] {
        if {$ring in [lab4::held_rings]} continue
        if {[dict exists $tables $ring error]} {
            lassign [dict get $tables $ring error] code msg
            verdict::failure lab4 $kit - "idle op, $ring" "idle, tt" $code $msg
        }
    }
}

# The constant A_NBTI reproduces its anchor on the anchor kit (the anchor is
# a stated figure, README); on the other kit the same constant is used as is.
proc lab4::grade_model {kit vt} {
    set a $lab4::nbti::anchor
    if {$kit ne [dict get $a kit]} return
    set t [dict get $a temp_c]
    set A [lab4::nbti::calibrate [dict get $vt $t]]
    set err [expr {abs($A / $lab4::nbti::A_nbti - 1.0)}]
    verdict::check lab4 $kit "A_NBTI reproduces its anchor" "DC stress, $t °C, [dict get $a years] y" \
        [format "A = %.4g (fit %.4g)" $lab4::nbti::A_nbti $A] "within 1 % of the anchor fit" [expr {$err < 0.01}] \
        "the kit's PMOS threshold moved: refit A_NBTI and restate it in the README"
}

proc lab4::aged_run {kit form out duts pair_rows vt life_t vary} {
    variable pair_of
    variable label
    variable form_size
    variable years
    variable aged_ctx
    lab4::load_lab3
    set size [dict get $form_size $form]
    set chips {}
    for {set k 0} {$k < [dict get $size chips]} {incr k} { lappend chips $k }
    set challenges [lrange [challenge::generate [dict get $lab3::full challenges]] 0 [expr {[dict get $size slots] - 1}]]
    set vt_life [dict get $vt $life_t]
    set result [dict create]
    foreach ring {ring4t ring_conv ring_gated} {
        set pair [dict get $pair_of $ring]
        try {
            # the Lab 3 population of this pair, its bench copy and aged conditions
            set spec [lab3::pair_spec $pair [file join $out lab3spec] "" $form]
            lassign [dict get $duts $pair] file cell pins
            set copy [lab4::bench_copy $file [file join $out bench [file tail $file]]]
            if {![dict exists $pair_rows $ring]} { rp::fail MEAS_FAILED "no idle operating point of $pair" }
            set rows [dict get $pair_rows $ring]
            dict set spec dut [list $copy $cell $pins]
            dict set spec name "$kit $pair aged"
            dict set spec dir [file join $out aged $pair]
            dict set spec chips $chips
            if {[dict get $spec mode] eq "challenge"} {
                dict set spec challenges $challenges
            } else {
                dict set spec copies [llength $challenges]
            }
            dict set spec probes {}
            # straight to gmin stepping (which every chip of the population needs anyway):
            # the plain first Newton attempt stops on a singular matrix at a gate-source
            # node on some chips, and the runner counts that warning as a failure
            dict lappend spec bench ".option noopiter"
            set devices [lab4::aged_devices $rows [population::instances $spec] $vt_life $life_t $years]
            dict set aged_ctx $pair [dict create devices $devices vary $vary]
            dict set spec conditions [lab4::aged_conditions $pair $years]
            dict set spec per_chip [list lab4::aged_per_chip $pair]
            set spec [population::spec $spec]
            rp::say "  $pair: [llength $devices] PMOS gate sources, [llength $chips] chips x [llength [population::slots $spec]] [expr {[dict get $spec mode] eq "challenge" ? "challenges" : "pairs"}]"
            set pop [population::run $spec]
            set entry [dict create spec $spec pop $pop rows $rows devices $devices]
            if {[llength [dict get $pop failures]] > 0} {
                lassign [lindex [dict get $pop failures] 0] chip code msg
                verdict::failure lab4 $kit - "aged flips, $pair" "27 °C read, life at $life_t °C" $code $msg \
                    "[llength [dict get $pop failures]] of [llength $chips] chips failed"
            } else {
                set F [lab4::flips [dict get $pop rows] [concat ref [lmap y $years { lab4::age_name $y }]]]
                dict set entry flips [dict create]
                foreach y $years { dict set entry flips $y [dict get $F [lab4::age_name $y]] }
                dict set entry repeat [dict get $F ref]
            }
            dict set result $ring $entry
        } trap {RP} {msg o} {
            verdict::failure lab4 $kit - "aged population, $pair" "life at $life_t °C" [dict get $o -errorcode] $msg
        }
    }
    # the gate sources reach the devices: the conventional pair, half of whose
    # stage PMOS sit at |VGS| = VDD in the idle state, must run slower aged
    if {[dict exists $result ring_conv flips]} {
        set y [lindex $years end]
        set df [dict get $result ring_conv flips $y df_pct]
        verdict::check lab4 $kit "aging reaches the devices: conventional pair" "$y y, life at $life_t °C" \
            [format "mean Δf/f %.4f %%" $df] "< -0.01 % (slower)" [expr {$df < -0.01}] \
            "the gate sources of the bench copy do not move the rings"
    }
    return $result
}

# Lab 3's definitions (chips, seeds, challenges, the pairs' population set-up),
# read from labs/lab3/lab.tcl without running it.
proc lab4::load_lab3 {} {
    if {[info exists ::lab3::pairs] && [info procs ::lab3::pair_spec] ne ""} return
    set f [file join $::rp::root labs lab3 lab.tcl]
    if {![file exists $f]} { rp::fail BAD_INPUT "Lab 3 ($f) is needed for the aged population" }
    # its definitions only: not the library again, not its main program
    set keep {}
    foreach line [split [rp::read_file $f] \n] {
        if {[regexp {^source .*rp\.tcl\]\s*$} $line]} continue
        if {[regexp {^(rp::main \{|if \{\[file normalize \[info script\]\])} $line]} break
        lappend keep $line
    }
    set was [info script]
    info script $f
    try { namespace eval :: [join $keep \n] } finally { info script $was }
    if {![info exists ::lab3::pairs] || [info procs ::lab3::pair_spec] eq ""} {
        rp::fail BAD_INPUT "labs/lab3/lab.tcl does not define lab3::pairs and lab3::pair_spec"
    }
}

# ---------------------------------------------------------------- outputs
proc lab4::write_tsv {tables loops path} {
    variable temps
    set t "ring\ttemp_c\tinstance\trole\tgate_net\tw_um\tl_um\tvg\tvs\tvd\tvb\tvgs\tabs_vgs\theld\tclass\telement\n"
    dict for {ring bt} $tables {
        if {[dict exists $bt error]} continue
        set L [dict get $loops $ring]
        foreach temp $temps {
            foreach r [dict get $bt $temp] {
                set rel [lab4::rel [dict get $r path]]
                set held [expr {[dict exists $L error] ? 0 : [lab4::is_held $L $ring $rel]}]
                set cls [expr {[dict exists $L error] ? "unclassified" : [lab4::class_text $L $ring $rel]}]
                set el [expr {[dict exists $L error] ? "" : [lindex [lab4::device_class $L $rel] 3]}]
                append t [format "%s\t%s\t%s\t%s\t%s\t%g\t%g\t%.6g\t%.6g\t%.6g\t%.6g\t%.6g\t%.6g\t%d\t%s\t%s\n" $ring $temp $rel \
                    [lindex [lab4::role $ring $rel] 1] [lab4::local [dict get $r gnet]] [dict get $r w] [dict get $r l] [dict get $r vg] [dict get $r vs] \
                    [dict get $r vd] [dict get $r vb] [dict get $r vgs] [dict get $r avgs] $held $cls $el]
            }
        }
    }
    rp::write_file $path $t
}

proc lab4::mv {v} { format %.4g [expr {$v * 1000.0}] }

proc lab4::write_report {kit form opts tables loops model aged life_t wall path} {
    variable temps
    variable label
    variable years
    variable pair_of
    set vdd [kit::vdd_v]
    set md "# Lab 4 results, $kit ($form form)\n\n"
    append md "Generated by `make lab4 KIT=$kit FORM=$form`"
    if {[dict get $opts DESIGN] ne ""} { append md " with DESIGN=[dict get $opts DESIGN]" }
    append md " (labs/lab4/lab.tcl). Idle state: en = 0, every challenge bit 0, VDD = $vdd V, typical models "
    append md "([kit::model_line tt]); one ngspice op per ring, every node printed and each PMOS's terminals read by name "
    append md "from the netlisted hierarchy. The source of a PMOS is its higher diffusion; VGS = vG - vS; "
    append md "mV throughout. Held to vgs_idle_v ([spec::limit_text vgs_idle_v $kit]): [spec::field vgs_idle_v applies].\n\n"

    # held and reported, per ring and class
    append md "## Held and reported PMOS\n\n"
    append md "Which PMOS the row holds is read from the netlist, not from a list of names: each instance of the ring cell "
    append md "carries signal from the nets on its input pins to those on its output pins (the directions the netlist declares, "
    append md "else inferred: a pin on a gate is an input, one on drains and sources only an output), and the "
    append md "instances on a directed cycle of that graph are the ring loop. Every PMOS of the loop of a held ring "
    append md "([join [lab4::held_rings] {, }]) is held to vgs_idle_v, one verdict per class: the stages (the cell most "
    append md "repeated on the loop), the enable gate (where the ring's input en enters the loop) and the rest of the loop. "
    append md "A PMOS outside the loop is reported with the reason: a static control (no input depends on the loop, its "
    append md "output holds still while the ring runs: the C/C̄ drivers, the /en inverter) or after the loop (it reads the "
    append md "loop and its output does not return: the output buffer).\n\n"
    append md "| ring | class | elements | PMOS | worst \\|VGS\\| 27 °C | at | worst \\|VGS\\| 125 °C | at | why |\n|---|---|---|---|---|---|---|---|---|\n"
    dict for {ring bt} $tables {
        if {[dict exists $bt error]} {
            append md "| $ring | [rp::failure_name [lindex [dict get $bt error] 0]]: [lindex [dict get $bt error] 1] ||||||||\n"
            continue
        }
        set L [dict get $loops $ring]
        if {[dict exists $L error]} {
            append md "| $ring | loop not classified, [rp::failure_name [lindex [dict get $L error] 0]]: [lindex [dict get $L error] 1] ||||||||\n"
            continue
        }
        set groups [dict create]
        foreach r [dict get $bt 27] {
            set rel [lab4::rel [dict get $r path]]
            lassign [lab4::device_class $L $rel] kind class why el cell
            set order [lsearch {stages enable rest} $class]
            set rank [expr {$kind eq "loop" ? $order : ($kind eq "after" ? 3 : 4)}]
            dict lappend groups [list $rank [lab4::class_text $L $ring $rel] $cell] $rel
        }
        foreach key [lsort -index 0 -integer [dict keys $groups]] {
            lassign $key - ctext cell
            set paths [dict get $groups $key]
            set els [lsort -unique [lmap p $paths { lindex [split $p .] 0 }]]
            set why [lindex [lab4::device_class $L [lindex $paths 0]] 2]
            if {[llength $els] > 1} {
                set why "[dict get $L elements [lindex [split [lindex $paths 0] .] 0] why] (and [expr {[llength $els] - 1}] alike)"
            }
            set elt [expr {[llength $els] == 1 ? "$cell [lindex $els 0]" : "$cell ×[llength $els]"}]
            set cells [list $ring $ctext $elt [llength $paths]]
            foreach t $temps {
                set wr [lab4::worst_vgs [lab4::rows_of [dict get $bt $t] $paths]]
                lappend cells [lab4::mv [expr {$wr eq "" ? -1 : [dict get $wr avgs]}]] \
                    [expr {$wr eq "" ? "" : [lab4::rel [dict get $wr path]]}]
            }
            lappend cells $why
            append md "| [join $cells { | }] |\n"
        }
    }
    append md "\n"
    dict for {ring bt} $tables {
        if {[dict exists $bt mode]} {
            append md "**$ring has no DC idle state**: its operating point failed ([lindex [dict get $bt op_error] 1]); its |VGS| are "
            append md "the largest over $lab4::tran_samples samples in the last [format %g [expr {$lab4::tran_window_s * 5e8}]] ns of an idle transient (en = 0 throughout, loop started in one wavefront): the ring does not stop.\n\n"
        }
    }
    append md [lab4::explain_text]

    # every PMOS
    append md "\n## Every PMOS in the idle state\n\nNode voltages in mV (vG gate, vS the higher diffusion, vD the lower); class: held to vgs_idle_v (a PMOS of a held ring's loop) or reported, and why (table above).\n\n"
    dict for {ring bt} $tables {
        if {[dict exists $bt error]} continue
        append md "### [dict get $label $ring] ($ring)\n\n| instance | role | W/L µm | vG 27 | vS 27 | vD 27 | \\|VGS\\| 27 | vG 125 | vS 125 | vD 125 | \\|VGS\\| 125 | class |\n|---|---|---|---|---|---|---|---|---|---|---|---|\n"
        set L [dict get $loops $ring]
        set hot [dict create]
        foreach r [dict get $bt 125] { dict set hot [dict get $r path] $r }
        foreach r [dict get $bt 27] {
            set rel [lab4::rel [dict get $r path]]
            set h [dict get $hot [dict get $r path]]
            append md "| $rel | [lindex [lab4::role $ring $rel] 1] | [format %g/%g [dict get $r w] [dict get $r l]] | "
            append md "[lab4::mv [dict get $r vg]] | [lab4::mv [dict get $r vs]] | [lab4::mv [dict get $r vd]] | **[lab4::mv [dict get $r avgs]]** | "
            append md "[lab4::mv [dict get $h vg]] | [lab4::mv [dict get $h vs]] | [lab4::mv [dict get $h vd]] | **[lab4::mv [dict get $h avgs]]** | "
            append md "[expr {[dict exists $L error] ? "unclassified" : [lab4::class_text $L $ring $rel]}] |\n"
        }
        append md "\n"
    }

    # the model
    append md "## NBTI model (labs/lab4/README.md)\n\n"
    set o [lab4::nbti::oxide]
    append md [format "- oxide: tox = %.4g nm, Cox = %.4g fF/µm² (%s)\n" [expr {[dict get $o tox_m] * 1e9}] [expr {[dict get $o cox] * 1e3}] [dict get $o source]]
    append md [format "- constants: A_NBTI = %.4g, E0 = %g V/nm, Ea = %g eV, η = %g, t^%g, n = %g; enabled %g %% of life (recovery), idle the rest\n" \
        $lab4::nbti::A_nbti $lab4::nbti::E0_v_per_nm $lab4::nbti::Ea_ev $lab4::nbti::eta $lab4::nbti::t_exp $lab4::nbti::slope_n [expr {100 * $lab4::nbti::active_frac}]]
    if {[dict exists $model vt]} {
        set vt [dict get $model vt]
        append md "- PMOS threshold (constant current, [format %g [expr {$lab4::nbti::vt_icrit_a * 1e9}]] nA·W/L at |VDS| = [format %g [expr {1000 * $lab4::nbti::vt_vds_v}]] mV, W/L = $lab4::nbti::vt_w_um/[kit::get lmin_um]): "
        append md [join [lmap t [dict keys $vt] { format "%s °C %.1f mV" $t [expr {1000 * [dict get $vt $t]}] }] ", "]
        append md "\n\nMean ΔVth (mV) of a PMOS stressed at |VGS| = VDD = $vdd V whenever idle (90 % of life; eq. (1) then eq. (2)), and without recovery (100 % DC stress, eq. (1) alone):\n\n"
        append md "| life temperature | 1 y | 5 y | 10 y | 10 y DC, no recovery | 10 y at \\|VGS\\| = 50 mV |\n|---|---|---|---|---|---|\n"
        foreach t $temps {
            if {![dict exists $vt $t]} continue
            set v [dict get $vt $t]
            set cells [lmap y $years { lab4::mv [lab4::nbti::shift $vdd $v $t $y] }]
            lappend cells [lab4::mv [lab4::nbti::shift $vdd $v $t 10 0.0]]
            lappend cells [format %.2g [expr {1000 * [lab4::nbti::shift 0.05 $v $t 10]}]]
            append md "| $t °C | [join $cells { | }] |\n"
        }
        set eta0 [lab4::nbti::trap_impact 0.84 [kit::get lmin_um]]
        set m10 [lab4::nbti::shift $vdd [dict get $vt 125] 125 10]
        append md [format "\nDevice-to-device variability: %s. One trap moves a 0.84/%g µm PMOS by η0 = q/(Cox·W·L) = %.3g mV on average; a fully stressed one at 10 y, 125 °C (%.3g mV) then has σ = √(2·η0·ΔVth) = %.3g mV.\n" \
            [expr {[dict get $opts VARIABILITY] ? "modelled (Poisson number of traps, exponential impact per trap, drawn per chip with a fixed seed)" : "off in this run (VARIABILITY=0: every device its mean)"}] \
            [kit::get lmin_um] [expr {1000 * $eta0}] [expr {1000 * $m10}] [expr {1000 * sqrt(2 * $eta0 * $m10)}]]
    }

    # aged population
    if {[dict size $aged] > 0} {
        set any [lindex [dict values $aged] 0]
        set spec [dict get $any spec]
        append md "\n## Aged population (life at $life_t °C, read at 27 °C, VDD)\n\n"
        append md "Lab 3's chips (seeds [dict get $spec seed_base]+k, k = 0..[expr {[llength [dict get $spec chips]] - 1}]) "
        append md "and challenges (the first [llength [population::slots $spec]] of the Lab 2 LFSR for the 4T pair; as many pairs per chip for the conventional and gated RO PUFs). "
        append md "Each device's shift comes from its own idle stress at $life_t °C (its pair's op, en = 0); the bench copy of each pair "
        append md "puts it on a series gate source (build/$kit/lab4/[dict get $opts RUN]/bench/). Flips: bits differing from the fresh response of the same chip and challenge.\n\n"
        append md "| pair | PMOS | stressed (\\|VGS\\| > 0.5 VDD) | bits | "
        foreach y $years { append md "flips $y y | " }
        foreach y $years { append md "mean Δf/f $y y % | " }
        append md "rms Δ(Δf/f) 10 y % | repeat: flips, rms Δ(Δf/f) % | wall s (every run that simulated chips) |\n|[string repeat ---| [expr {4 + 2 * [llength $years] + 3}]]\n"
        foreach ring {ring4t ring_conv ring_gated} {
            set pair [dict get $pair_of $ring]
            if {![dict exists $aged $ring]} { append md "| $pair | not run |\n"; continue }
            set A [dict get $aged $ring]
            set nstr 0
            foreach r [dict get $A rows] { if {[dict get $r stress] > 0.5 * $vdd} { incr nstr } }
            if {![dict exists $A flips]} {
                set f [lindex [dict get $A pop failures] 0]
                append md "| $pair | [llength [dict get $A rows]] | $nstr | [rp::failure_name [lindex $f 1]]: [lindex $f 2] |\n"
                continue
            }
            set F [dict get $A flips]
            set cells [list $pair [llength [dict get $A rows]] $nstr [dict get $F [lindex $years 0] bits]]
            foreach y $years { lappend cells [format "%d (%.2f %%)" [dict get $F $y flips] [dict get $F $y flips_pct]] }
            foreach y $years { lappend cells [format %.4f [dict get $F $y df_pct]] }
            set R [dict get $A repeat]
            lappend cells [format %.4f [dict get $F [lindex $years end] ddfrel_rms_pct]] \
                [format "%d, %.4f" [dict get $R flips] [dict get $R ddfrel_rms_pct]] [lab4::pop_wall [dict get $A pop]]
            append md "| [join $cells { | }] |\n"
        }
        append md "\nrepeat: the fresh circuit run twice by the same process (ref, the population's first condition, which sets its time window; fresh, run with the step bounds of the aged conditions): the bench's own repeatability, to hold the aged shifts against. Δ(Δf/f): shift of the pair's relative frequency difference (fA - fB)/mean against fresh.\n"
        append md "\nFlips vs years:\n\n```\n"
        foreach ring {ring4t ring_conv ring_gated} {
            if {![dict exists $aged $ring flips]} continue
            set F [dict get $aged $ring flips]
            foreach y $years {
                set p [dict get $F $y flips_pct]
                append md [format "%-11s %3s y | %-40s %.2f %%\n" [dict get $pair_of $ring] $y [string repeat # [expr {int(round($p * 2))}]] $p]
            }
        }
        append md "```\n(one # per 0.5 %)\n"
        append md "\nStressed PMOS of each pair in the idle state (mean ΔVth at 10 y, life at $life_t °C):\n\n| pair | device (ring A; ring B alike) | \\|VGS\\| mV | mean ΔVth 10 y mV |\n|---|---|---|---|\n"
        foreach ring {ring4t ring_conv ring_gated} {
            if {![dict exists $aged $ring]} continue
            set A [dict get $aged $ring]
            set shown 0
            foreach d [dict get $A devices] {
                if {![string match xdut.xa.* [dict get $d path]] && ![string match xdut0.xa.* [dict get $d path]]} continue
                if {[dict get $d stress] < 0.5 * $vdd} continue
                append md "| [dict get $pair_of $ring] | [lab4::rel [dict get $d path]] | [lab4::mv [dict get $d stress]] | [lab4::mv [lindex [dict get $d means] end]] |\n"
                incr shown
            }
            if {$shown == 0} { append md "| [dict get $pair_of $ring] | none | | |\n" }
        }
    }
    append md "\n## Verdicts\n\n| verdict | row | figure | condition | value | limit |\n|---|---|---|---|---|---|\n"
    foreach v [verdict::all] {
        append md [format "| %s | %s | %s | %s | %s | %s |\n" [verdict::word $v] [dict get $v row] \
            [dict get $v what] [dict get $v cond] [dict get $v value] [dict get $v limit]]
    }
    append md [format "\n%d passed, %d failed; wall time %.0f s with %d parallel processes\n" \
        [expr {[llength [verdict::all]] - [verdict::failed]}] [verdict::failed] $wall [rp::cores]]
    rp::write_file $path $md
}

proc lab4::explain_text {} {
    return {Why each PMOS is or is not stressed in the idle state:

- **4T stages M1/M3** (loop, held): Fig. 6(c): C = 0 and every loop node at 0 V, so gate and source of both sit at
  0 V (An ultra-low power, reconfigurable, aging resilient RO PUF for IoT applications, eq. 9, 11).
- **enable gate NAND2(en, n[25])** (loop, held): in the idle state en = 0 and n[25] = 0, so both its PMOS conduct
  with the gate at 0 V and the source at VDD (|VGS| = VDD): static CMOS holds its output na high through them. These
  are the held PMOS the design does not keep unstressed: the row fails here, and the unmet list holds it until the
  enable path is redrawn. Under eq. (1)-(2) it shifts like any fully stressed PMOS (ΔVth table below); the one on n[25] pulls na
  up once per period when the ring runs, so its ΔVth slows that edge, and the spread between the two rings' enable
  gates is what can flip a bit; the one on en is off when enabled and only loads na.
- **inverter after the enable gate** (loop, held): its input na sits at VDD, its PMOS off with the gate at its
  source: unstressed.
- **C driver NOR2(C̄, /en)** (static control, reported): both inputs are at VDD in the idle state (C̄ = VDD,
  /en = VDD), so both series PMOS have their gates at or above their sources: unstressed by construction (the inner
  one shows |VGS| of about 0.15 V / 0.05 V on SKY130 / SG13G2, but of the other sign: gate above source, no NBTI).
- **C̄ driver NAND2(ch, en)** (static control, reported): its output must hold C̄ = VDD, and in static CMOS a node
  held high is held by a conducting PMOS, whose gate is low: the PMOS on en (and the one on ch when ch = 0) sits at
  |VGS| = VDD. It cannot be avoided without giving up C̄ = VDD (which keeps M2/M4 off). It is outside the ring's
  timing: when enabled its en-PMOS is off and its ch-PMOS only holds C̄ at VDD statically, so its ΔVth moves no
  edge of the ring.
- **/en inverter** (static control, reported): en = 0 turns its PMOS fully on (|VGS| = VDD); outside the loop.
- **output buffer** (4T and conventional rings; after the loop, reported): input 0 V, output VDD: fully stressed,
  outside the loop.
- **gated ring**: every inverter (the loop, held; the output buffer after it, reported) runs from the virtual rail,
  which the cut-off header lets fall to where header and ring leakage balance (tens of mV): no PMOS sees more than
  that rail.
- **conventional ring** (classified, not held: a comparison bench): its loop holds alternating levels in the idle
  state, so every other stage PMOS and the enable gate's PMOS on en sit at |VGS| = VDD.

}
}

# run as a program (sourced by the unit tests, it only defines its procs)
if {[file normalize [info script]] ne [file normalize $::argv0]} return
rp::main {
    set opts [rp::options $argv {KIT sky130A FORM short DESIGN "" VIEW "" RUN reference AGING 1 LIFE_T 125 VARIABILITY 1 RINGS ""}]
    exit [lab4::run $opts]
}
