# Lab 5: supply rejection beside logic. The RO PUF pair (design/common/xschem/puf_pair.sch)
# sits on a resistive metal rail beside a toggling chain of kit standard cells. The
# lab measures the rail (IR drop, ripple), the rings' frequency pushing, the change of
# the pair's frequency ratio, and bit flips over the Lab 3 population with the
# aggressor off and on, for the shared rail and for the supply plan under test
# (the reference plan: the PUF on its own rail with on-chip MOS decoupling). The plan
# under test is held to the flips_aggressor_pct row.
#
#   tclsh labs/lab5/lab.tcl KIT=sky130A [FORM=short|full] [DESIGN=x.sch] [PLAN=file] [RUN=name] [CACE=0|1]
#                           [PARTS=all|plan] [CHIPS=n]
#
# DESIGN replaces the pair (puf_pair.sch), one of its cells, or the decap cell
# (decap.sch with its .sym). PLAN is the supply plan handed to the grader (a Tcl dict
# file, labs/lab5/plan_reference.tcl by default): puf_rail separate|merged, decap 0|1.
# CACE runs the datasheet labs/lab5/cace/ (short-form chips, reference plan) and checks
# that it reproduces the lab's figures of the same chips (default: on in the full form).
# PARTS=plan runs only what the plan's row needs: the population at the enrolment and
# the plan with the aggressor off and on (no shared-rail configurations, no rail
# bench), for a planted plan whose row is all that is in question; the shared rail
# does not depend on the plan, and the reference run measures it (default: all).
# CHIPS=n keeps the form's first n chips (a planted plan: fewer bits, each one
# still graded, the row within the smaller sample's own interval).
source [file join [file dirname [info script]] .. .. lib rp.tcl]
source [file join [file dirname [info script]] cace.tcl]

namespace eval lab5 {
    # Lab 3's chips: chip k draws its mismatch with .option seed=[expr {seed_base + k}].
    # The pair is written before every other device that draws (population
    # bench_after), so chip k here is chip k of Lab 3.
    variable seed_base 7300
    # The supply network (README, "The bench"). Lengths along the rail from the pads.
    #   rail: metal1 (the standard-cell row rail), width w_um; the pair's vdd/vss pins
    #   tap the logic rail at puf_um, the aggressor row at agg_um (the chain's row is
    #   lumped at its centre). A separate PUF rail is its own metal1 pair, the same
    #   width, from the pads to the pair (puf_um long).
    variable rail {w_um 1.0 puf_um 200 agg_um 300}
    # Bond wire and pad of each supply pad, shared by both domains (the ground and
    # package path every plan keeps): 1 mm of 25 um gold wire.
    variable package {l_h 1e-9 r_ohm 0.1}
    # The aggressor: a chain of the kit's x4 inverters, every cell toggling on both
    # clock edges, clocked at f_hz by a square wave (the clock tree's output, a bench source).
    variable aggressor {stages 32 f_hz 100e6 edge_s 50e-12 delay_s 1e-9}
    # A bench strap that is "in" or "out" of the network (element values, never a
    # change of topology: one chip is the same chip in every configuration).
    variable short_ohm 0.01
    variable open_ohm 1e9
    # Forms. main: chips x challenges (Lab 3's chips, the first challenges of the Lab 2
    # LFSR) over the five conditions; the rail bench runs on chip 0; pushing on
    # push_chips chips (challenge 0). The full form takes Lab 3's 40 chips and the
    # first 4 of its 16 challenges (160 bits; about 1000 transients per kit).
    variable forms {
        short {chips 4 challenges 1 push_chips 0}
        full  {chips 40 challenges 4 push_chips 40}
    }
    # pushing: pad VDD stepped by +-push_step (relative)
    variable push_step 0.02
    # rail bench: one transient of two aggressor periods after a settling time
    variable rail_settle_s 2e-9
    variable rail_periods 2
    variable rail_tmax_s 20e-12
    # timing precision of Delta f/f in the population (Lab 3, labs/lab3/precision.tcl), in %
    variable noise_floor_pct 0.003
    # the shared rail (the bench of part 1) and the reference plan's file
    variable shared_plan {puf_rail merged decap 0}
    variable plan_file [file join [file dirname [info script]] plan_reference.tcl]
}

# ---------------------------------------------------------------- the supply plan
# A plan file is a Tcl dict: puf_rail separate|merged, decap 0|1, and a text.
proc lab5::read_plan {file} {
    if {![file exists $file]} { rp::fail BAD_INPUT "PLAN file '$file' not found" }
    set text ""
    foreach line [split [rp::read_file $file] \n] {
        if {![string match "#*" [string trim $line]]} { append text $line \n }
    }
    if {[catch {dict size $text}]} { rp::fail BAD_INPUT "PLAN $file is not a Tcl dict" }
    foreach {k ok} {puf_rail {separate merged} decap {0 1}} {
        if {![dict exists $text $k] || [dict get $text $k] ni $ok} {
            rp::fail BAD_INPUT "PLAN $file: '$k' must be one of: $ok"
        }
    }
    dict for {k v} $text {
        if {$k ni {puf_rail decap text}} { rp::fail BAD_INPUT "PLAN $file: unknown key '$k'" }
    }
    if {![dict exists $text text]} { dict set text text "" }
    return $text
}

proc lab5::plan_text {plan} {
    set r [expr {[dict get $plan puf_rail] eq "separate" ? "separate PUF rail" : "PUF on the logic rail"}]
    append r [expr {[dict get $plan decap] ? " + decap" : ", no decap"}]
}

# ---------------------------------------------------------------- the bench
# Resistances of the stated geometry: {R_puf R_agg}: pad -> PUF tap, PUF tap ->
# aggressor tap (the same for a separate PUF rail of length puf_um).
proc lab5::rail_ohms {} {
    variable rail
    set rs [dict get [kit::get rail_metal] rsheet_ohm]
    set w [dict get $rail w_um]
    list [expr {$rs * [dict get $rail puf_um] / $w}] \
         [expr {$rs * ([dict get $rail agg_um] - [dict get $rail puf_um]) / $w}]
}

# Netlist lines before the pair: package, rails, straps, clock. Nets:
#   vdd/0 ideal supply (beyond the package); vpad/gpad the pads; vt/gt the logic rail
#   at the PUF's tap; va/ga the aggressor's tap; vp/gp the pair's pins; vdc the decap plate.
proc lab5::bench_before {} {
    variable package
    variable aggressor
    variable short_ohm
    variable open_ohm
    lassign [lab5::rail_ohms] r1 r2
    set L [list "* Lab 5 supply network ([dict get [kit::get rail_metal] layer], [dict get [kit::get rail_metal] rsheet_ohm] Ohm/sq)"]
    # The operating point through the rail network: the direct Newton start meets a
    # singular matrix on SG13G2 (PSP's internal nodes); gmin stepping, which every
    # point needs anyway, finds it. noopiter goes to gmin stepping at once; a 1 TOhm
    # shunt from every node to ground (pA, far below the rings' uA) keeps the steps
    # regular. The same operating point, to 1e-7 in f.
    lappend L ".option rshunt=1e12 noopiter"
    lappend L "* package: bond wire + pad of each supply, shared by both domains" \
        "Lpkd vdd vpk [dict get $package l_h]" "Rpkd vpk vpad [dict get $package r_ohm]" \
        "Lpks 0 gpk [dict get $package l_h]" "Rpks gpk gpad [dict get $package r_ohm]"
    lappend L "* logic rail: pad -> PUF tap (vt/gt) -> aggressor tap (va/ga)" \
        "Rld1 vpad vt $r1" "Rld2 vt va $r2" "Rls1 gpad gt $r1" "Rls2 gt ga $r2"
    lappend L "* PUF's own rail (in: R_puf; out: open) and strap to the logic rail (in: short; out: open)" \
        "Rpd vpad vp $r1" "Rps gpad gp $r1" "Rmd vp vt $open_ohm" "Rms gp gt $open_ohm"
    lappend L "* decap: in (plate on vp) or out (plates shorted)" "Rdd vp vdc $open_ohm" "Rdx vdc gp $short_ohm"
    lappend L "* aggressor clock (the clock tree's output)" "Vclk clk 0 [lab5::clock_pulse 1 1.0]"
    return $L
}

proc lab5::clock_pulse {on vdd_scale} {
    variable aggressor
    set v [expr {$on ? $vdd_scale * [kit::vdd_v] : 0}]
    set per [expr {1.0 / [dict get $aggressor f_hz]}]
    set e [dict get $aggressor edge_s]
    format "PULSE(0 %g %g %g %g %g %g)" $v [dict get $aggressor delay_s] $e $e [expr {$per/2 - $e}] $per
}

# Netlist lines after the pair (they draw mismatch): the decap and the aggressor chain.
proc lab5::bench_after {decap_dut} {
    variable aggressor
    set V [kit::vdd_v]
    set ag [kit::get stdcell_aggressor]
    set cell [dict get $ag cell]
    set L [list "* decap cell (kit MOS capacitors)" ".include \"[lindex $decap_dut 0]\"" \
        [netlist::instance Xdec [lindex $decap_dut 1] [lindex $decap_dut 2] {vdd vdc vss gp}]]
    lappend L "* aggressor: [dict get $aggressor stages] x $cell (kit standard cells, instantiated)" \
        ".include \"[kit::path stdcell_spice]\""
    set prev clk
    set ns {}
    for {set i 1} {$i <= [dict get $aggressor stages]} {incr i} {
        set role [dict create in $prev out ag$i vdd va vss ga]
        set nets {}
        foreach {pin r} [dict get $ag pins] { lappend nets [dict get $role $r] }
        lappend L "Xag$i $nets $cell"
        # the chain's operating point with the clock low: alternating levels
        lappend ns "v(ag$i)=[expr {$i % 2 ? $V : 0}]"
        set prev ag$i
    }
    lappend L ".nodeset [join $ns { }]"
    return $L
}

# Alters of one configuration: plan {puf_rail decap}, or "enroll" (the pair at the
# pads, as in Lab 3), aggressor on/off, VDD scale.
proc lab5::cond {plan on {vdd_scale 1.0}} {
    variable short_ohm
    variable open_ohm
    lassign [lab5::rail_ohms] r1 r2
    if {$plan eq "enroll"} {
        set own $short_ohm; set strap $open_ohm; set dec 0
    } else {
        set sep [expr {[dict get $plan puf_rail] eq "separate"}]
        set own [expr {$sep ? $r1 : $open_ohm}]
        set strap [expr {$sep ? $open_ohm : $short_ohm}]
        set dec [dict get $plan decap]
    }
    set A {}
    foreach x {d s} { lappend A "alter rp$x = $own" "alter rm$x = $strap" }
    lappend A "alter rdd = [expr {$dec ? $short_ohm : $open_ohm}]" "alter rdx = [expr {$dec ? $open_ohm : $short_ohm}]"
    set p [lab5::clock_pulse $on $vdd_scale]
    regexp {PULSE\((.*)\)} $p -> args
    lappend A "alter @vclk\[pulse\] = \[ $args \]"
    dict create temp_c 27 vdd_scale $vdd_scale alters $A
}

# CHIPS=n: the form's first n chips (every other part of the sample unchanged).
proc lab5::only_chips {n} {
    variable nchips [population::chips_option $n 1]
}

proc lab5::sample {form} {
    variable forms
    variable nchips
    set s [dict get $forms $form]
    if {[info exists nchips] && $nchips ne ""} {
        foreach k {chips push_chips} { if {$nchips < [dict get $s $k]} { dict set s $k $nchips } }
    }
    set chips {}
    for {set k 0} {$k < [dict get $s chips]} {incr k} { lappend chips $k }
    set ch [lrange [challenge::generate 16] 0 [expr {[dict get $s challenges] - 1}]]
    set rc {}
    for {set k 0} {$k < [dict get $s push_chips]} {incr k} { lappend rc $k }
    list $chips $ch $rc
}

# The main population: enrolment, shared rail off/on, plan off/on (parts plan: the
# enrolment and the plan only).
proc lab5::main_spec {out dut decap form plan {parts all}} {
    variable seed_base
    variable shared_plan
    lassign [lab5::sample $form] chips challenges
    set conds [list enroll [lab5::cond enroll 0]]
    if {$parts eq "all"} { lappend conds sh_off [lab5::cond $shared_plan 0] sh_on [lab5::cond $shared_plan 1] }
    lappend conds pl_off [lab5::cond $plan 0] pl_on [lab5::cond $plan 1]
    population::spec [dict create name "[kit::key] lab5" dir [file join $out pop] dut $dut chips $chips \
        seed_base $seed_base conditions $conds challenges $challenges conn {vdd vp vss gp} \
        bench [lab5::bench_before] bench_after [lab5::bench_after $decap] \
        probes {xa.xen.xm1 p xb.xen.xm1 p}]
}

# ---------------------------------------------------------------- rail and pushing bench
# One chip, challenge 0, one ngspice process per chip and set: every configuration
# is a transient of the same circuit (alters). Per transient: both rings' frequency
# over whole periods inside the window, the pair's pin voltage v(vp)-v(gp) (mean,
# min, max), the aggressor's current (mean, peak) and the pair's current.
proc lab5::rail_sets {plan form} {
    variable shared_plan
    variable push_step
    set lo [expr {1.0 - $push_step}]
    set hi [expr {1.0 + $push_step}]
    set sets [list sh [list sh_off [list $shared_plan 0 1.0] sh_on [list $shared_plan 1 1.0]] \
        pl [list pl_off [list $plan 0 1.0] pl_on [list $plan 1 1.0]]]
    if {$form eq "full"} {
        # the two halves of the mitigation, each alone
        lappend sets mit [list sep_nodecap_on [list {puf_rail separate decap 0} 1 1.0] \
            merged_decap_on [list {puf_rail merged decap 1} 1 1.0]]
    }
    set push [list push [list sh_off_lo [list $shared_plan 0 $lo] sh_off_hi [list $shared_plan 0 $hi] \
        sh_on_lo [list $shared_plan 1 $lo] sh_on_hi [list $shared_plan 1 $hi]]]
    list $sets $push
}

proc lab5::rail_deck {mspec chip set cfgs} {
    variable rail_settle_s
    variable rail_periods
    variable rail_tmax_s
    variable aggressor
    lassign [lab5::rail_ohms] r1 r2
    # a spec whose conditions are this set's configurations (for the source values)
    set conds {}
    foreach {name cfg} $cfgs { lappend conds $name [lab5::cond {*}$cfg] }
    set spec [dict merge $mspec [dict create conditions $conds challenges [lrange [dict get $mspec challenges] 0 0]]]
    set seed [population::seed $spec $chip]
    set body [population::bench_lines $spec $chip]
    set t0 $rail_settle_s
    set t1 [expr {$t0 + $rail_periods / [dict get $aggressor f_hz]}]
    # frequency over three ring periods from the first rising edge after t0 (the
    # transient runs on long enough for a ring at 150 MHz)
    set tend [expr {$t0 + 4.0 / 150e6}]
    if {$tend < $t1} { set tend $t1 }
    lappend body ".option noinit klu"
    set C [list .control "set num_threads=1" "set numdgt=12" "save v(oa0) v(ob0) v(vp) v(gp) v(vt) v(va) v(vpad)"]
    set keys {}
    set ki 0
    foreach {name cfg} $cfgs {
        set c [lab5::cond {*}$cfg]
        lappend C "* ---- $name" {*}[population::alters $spec 0 $ki]
        lappend C "tran $rail_tmax_s $tend 0 $rail_tmax_s"
        set vx [expr {0.5 * [population::vdd $spec $c]}]
        lappend C "let vpin = v(vp) - v(gp)" "let iagg = (v(vt) - v(va)) / $r2"
        if {[dict get [lindex $cfg 0] puf_rail] eq "separate"} {
            lappend C "let ipuf = (v(vpad) - v(vp)) / $r1"
        } else {
            lappend C "let ipuf = (v(vpad) - v(vt)) / $r1 - iagg"
        }
        set k {}
        foreach m {vavg vmin vmax iavg ipk ipuf fa fb} { lappend k ${name}_$m }
        lappend C {*}[split [string trim [spice::preset $k]] \n]
        lappend C "meas tran ${name}_vavg avg vpin from=$t0 to=$t1" \
            "meas tran ${name}_vmin min vpin from=$t0 to=$t1" \
            "meas tran ${name}_vmax max vpin from=$t0 to=$t1" \
            "meas tran ${name}_iavg avg iagg from=$t0 to=$t1" \
            "meas tran ${name}_ipk max iagg from=$t0 to=$t1" \
            "meas tran ${name}_ipuf avg ipuf from=$t0 to=$t1"
        foreach s {a b} {
            lappend C "let e1_$s = -1" "let e4_$s = -1"
            lappend C "meas tran e1_$s when v(o${s}0)=$vx rise=1 td=$t0" "meas tran e4_$s when v(o${s}0)=$vx rise=4 td=$t0"
            lappend C "if e1_$s > 0" "  if e4_$s > e1_$s" "    let ${name}_f$s = 3 / (e4_$s - e1_$s)" "  end" "end"
        }
        lappend C {*}[split [string trim [spice::emit $k]] \n]
        lappend keys {*}$k
        lappend C "destroy all"
        incr ki
    }
    lappend C [string trim [spice::end_marker]] .endc
    lappend body [join $C \n]
    set cond [dict create corner [dict get $spec corner] temp_c 27 mismatch 1 seed $seed]
    list [spice::deck "lab5 rail bench: chip $chip (seed $seed), $set" $cond [list [lindex [dict get $spec dut] 0]] [join $body \n]] $keys
}

# The decap cell alone: capacitance (AC, 1 MHz) and leakage (DC) at VDD.
proc lab5::decap_deck {decap} {
    set V [kit::vdd_v]
    set body [list ".include \"[lindex $decap 0]\"" "Vdm dm 0 DC $V AC 1" \
        [netlist::instance Xdm [lindex $decap 1] [lindex $decap 2] {vdd dm vss 0}]]
    set C [list .control "set num_threads=1" "set numdgt=12"]
    lappend C {*}[split [string trim [spice::preset {dcap_c dcap_ileak}]] \n]
    lappend C "op" "let dcap_ileak = -i(vdm)" "ac lin 1 1meg 1meg" "let dcap_c = imag(-i(vdm)) / (2 * pi * 1e6)"
    lappend C "let dcap_c = real(dcap_c)"
    lappend C {*}[split [string trim [spice::emit {dcap_c dcap_ileak}]] \n]
    lappend C [string trim [spice::end_marker]] .endc
    lappend body [join $C \n]
    spice::deck "lab5 decap cell" [dict create corner tt temp_c 27] {} [join $body \n]
}

proc lab5::run_benches {out mspec decap plan form {parts all}} {
    lassign [lab5::sample $form] - - rchips
    set jobs {}
    set keys [dict create]
    lassign [lab5::rail_sets $plan $form] sets push
    # parts plan: no rail bench (its figures are reported, the plan's row comes
    # from the population), the decap cell only
    if {$parts ne "all"} { set sets {}; set rchips {} }
    set work {}
    foreach {set cfgs} $sets { lappend work 0 $set $cfgs }
    foreach chip $rchips { foreach {set cfgs} $push { lappend work $chip $set $cfgs } }
    foreach {chip set cfgs} $work {
        lassign [lab5::rail_deck $mspec $chip $set $cfgs] deck k
        set name rail/$chip/$set
        dict set keys $name $k
        lappend jobs [dict create name $name dir [file join $out rail [format %03d $chip] $set] deck $deck timeout_s 3600]
    }
    lappend jobs [dict create name decap dir [file join $out decap] deck [lab5::decap_deck $decap] timeout_s 600]
    # a deck already run unchanged to its end is kept (like the population's chips)
    set res [dict create]
    set todo {}
    foreach j $jobs {
        set dk [file join [dict get $j dir] deck.spice]
        set lg [file join [dict get $j dir] ngspice.out]
        if {[file exists $dk] && [file exists $lg] && [rp::read_file $dk] eq [dict get $j deck]} {
            set r [spice::parse [rp::read_file $lg] 0 $lg]
            if {[dict get $r status] eq "ok"} { dict set res [dict get $j name] $r; continue }
        }
        lappend todo $j
    }
    if {$parts ne "all"} { rp::say "  [kit::key] lab5 rail bench: not run (PARTS=$parts)" }
    rp::say "  [kit::key] lab5 rail bench: [expr {[llength $jobs] - 1}] decks (chip 0; pushing on [llength $rchips] chips), [expr {[llength $jobs] - [llength $todo]}] kept; [rp::cores] parallel"
    if {[llength $todo] > 0} { set res [dict merge $res [spice::run_all $todo "[kit::key] lab5 rail"]] }
    set rail [dict create]
    dict for {name r} $res {
        if {$name eq "decap"} continue
        lassign [split $name /] - chip set
        foreach k [dict get $keys $name] {
            try {
                dict set rail $chip $k [spice::value $r $k]
            } trap {RP} {msg o} {
                dict set rail $chip $k [list FAIL [rp::failure_name [dict get $o -errorcode]] $msg]
            }
        }
    }
    set dc [dict get $res decap]
    set d [dict create]
    foreach k {dcap_c dcap_ileak} {
        if {[catch {spice::value $dc $k} v]} { set v [list FAIL MEAS_FAILED $v] }
        dict set d $k $v
    }
    list $rail $d
}

# ---------------------------------------------------------------- figures
proc lab5::num {v} { expr {[llength $v] == 1 && [string is double -strict $v]} }

# Response table of the main population: chip -> slot -> cond -> {fa fb bit}
proc lab5::table {rows} {
    set t [dict create]
    foreach r $rows {
        lassign $r chip slot c fa fb bit
        dict set t $chip $slot $c [list $fa $fb $bit]
    }
    return $t
}

# Flips of condition c against the enrolment, in % of bits; ratio change of c
# against base (relative, %): mean, rms, max |.|; bits changed between base and c.
proc lab5::compare {t base c} {
    set n 0; set fl_c 0; set fl_b 0; set changed 0; set s 0; set s2 0; set mx 0
    set dfs {}; set xy {}; set sgn {}
    dict for {chip slots} $t {
        dict for {slot cs} $slots {
            if {![dict exists $cs enroll] || ![dict exists $cs $c] || ![dict exists $cs $base]} continue
            lassign [dict get $cs enroll] fa0 fb0 b0
            lassign [dict get $cs $base] fa1 fb1 b1
            lassign [dict get $cs $c] fa2 fb2 b2
            incr n
            if {$b2 != $b0} { incr fl_c }
            if {$b1 != $b0} { incr fl_b }
            if {$b2 != $b1} { incr changed }
            set d [expr {100.0 * ((double($fa2) / $fb2) / (double($fa1) / $fb1) - 1.0)}]
            set s [expr {$s + $d}]; set s2 [expr {$s2 + $d*$d}]
            lappend xy [expr {200.0 * ($fa1 - $fb1) / ($fa1 + $fb1)}] $d
            if {abs($d) > $mx} { set mx [expr {abs($d)}] }
            lappend dfs [expr {abs(200.0 * ($fa0 - $fb0) / ($fa0 + $fb0))}]
            lappend sgn [expr {200.0 * ($fa0 - $fb0) / ($fa0 + $fb0)}]
        }
    }
    if {$n == 0} { return {} }
    set dfs [lsort -real $dfs]
    lassign [lab5::fit $xy] a b res
    dict create fit_a_pct $a fit_b $b fit_res_pct $res dfrel_sd_pct [lab5::sd $sgn] bits $n flips_pct [expr {100.0 * $fl_c / $n}] flips_base_pct [expr {100.0 * $fl_b / $n}] \
        added_pct [expr {100.0 * ($fl_c - $fl_b) / $n}] changed $changed \
        dr_mean_pct [expr {$s / $n}] dr_rms_pct [expr {sqrt($s2 / $n)}] dr_max_pct $mx \
        dfrel_min_pct [lindex $dfs 0] dfrel_median_pct [lindex $dfs [expr {$n / 2}]]
}

# Least squares y = a + b x over {x y ..}: {a b rms-residual}. The ratio change of a
# bit splits into a part common to every bit (a: the rings' differential response
# to the supply) and a part proportional to the pair's own Delta f/f (b: the bench
# times each ring over its own whole periods, so two rings that differ by Delta f/f
# end their windows Delta f/f apart and see the rail ripple there differently; a
# part that vanishes for the close bits that could flip).
proc lab5::fit {xy} {
    set n [expr {[llength $xy] / 2}]
    if {$n < 3} { return {"" "" ""} }
    set sx 0; set sy 0; set sxx 0; set sxy 0
    foreach {x y} $xy { set sx [expr {$sx+$x}]; set sy [expr {$sy+$y}]; set sxx [expr {$sxx+$x*$x}]; set sxy [expr {$sxy+$x*$y}] }
    set den [expr {$n*$sxx - $sx*$sx}]
    if {$den == 0} { return {"" "" ""} }
    set b [expr {($n*$sxy - $sx*$sy) / $den}]
    set a [expr {($sy - $b*$sx) / $n}]
    set r 0
    foreach {x y} $xy { set r [expr {$r + ($y - $a - $b*$x)**2}] }
    list $a $b [expr {sqrt($r / $n)}]
}

# Mean relative frequency shift of each ring, c against base, in %.
proc lab5::shift {t base c} {
    set n 0; set sa 0; set sb 0
    dict for {chip slots} $t {
        dict for {slot cs} $slots {
            if {![dict exists $cs $c] || ![dict exists $cs $base]} continue
            lassign [dict get $cs $base] fa1 fb1
            lassign [dict get $cs $c] fa2 fb2
            set sa [expr {$sa + 100.0 * (double($fa2) / $fa1 - 1)}]
            set sb [expr {$sb + 100.0 * (double($fb2) / $fb1 - 1)}]
            incr n
        }
    }
    if {$n == 0} { return {} }
    list [expr {$sa / $n}] [expr {$sb / $n}]
}

# Rail figures of one chip: pushing of each ring (%/V, at the pad), aggressor off and
# on; pin voltage drop, ripple; aggressor current.
proc lab5::rail_figures {r} {
    variable push_step
    set V [kit::vdd_v]
    set f [dict create]
    if {![dict exists $r sh_off_lo_fa]} { return $f }
    foreach agg {off on} {
        foreach s {a b} {
            set lo [dict get $r sh_${agg}_lo_f$s]; set hi [dict get $r sh_${agg}_hi_f$s]
            if {[lab5::num $lo] && [lab5::num $hi]} {
                dict set f push_${agg}_$s [expr {100.0 * ($hi - $lo) / (0.5 * ($hi + $lo)) / (2 * $push_step * $V)}]
            }
        }
        if {[dict exists $f push_${agg}_a] && [dict exists $f push_${agg}_b]} {
            dict set f push_${agg}_diff [expr {[dict get $f push_${agg}_a] - [dict get $f push_${agg}_b]}]
        }
    }
    return $f
}

proc lab5::mean {xs} {
    if {[llength $xs] == 0} { return "" }
    expr {[tcl::mathop::+ {*}$xs] / double([llength $xs])}
}
proc lab5::sd {xs} {
    set n [llength $xs]
    if {$n < 2} { return "" }
    set m [lab5::mean $xs]
    set s 0
    foreach x $xs { set s [expr {$s + ($x - $m)**2}] }
    expr {sqrt($s / ($n - 1))}
}

# ---------------------------------------------------------------- the lab
proc lab5::run {opts} {
    variable noise_floor_pct
    variable plan_file
    set kit [kit::load [dict get $opts KIT]]
    spec::load
    verdict::reset
    set form [dict get $opts FORM]
    set run [dict get $opts RUN]
    if {[dict get $opts VIEW] ni {"" schematic}} {
        rp::fail BAD_INPUT "Lab 5 runs the schematic view here; the extracted pair is run through the same benches by Lab 6"
    }
    # a hand-in replaces the pair, a cell of it, or the decap cell
    netlist::check_design [dict get $opts DESIGN] {puf_pair decap}
    set pfile [dict get $opts PLAN]
    if {$pfile eq ""} { set pfile $plan_file }
    if {[file pathtype $pfile] eq "relative" && ![file exists $pfile]} { set pfile [file join $::rp::root $pfile] }
    set plan [lab5::read_plan $pfile]
    set cace [dict get $opts CACE]
    if {$cace eq ""} { set cace [expr {$form eq "full"}] }
    if {$cace && $pfile ne $plan_file} { rp::fail BAD_INPUT "the CACE datasheet holds the reference plan: CACE=1 with PLAN= is not allowed" }
    set parts [dict get $opts PARTS]
    if {$parts eq ""} { set parts all }
    if {$parts ni {all plan}} { rp::fail BAD_INPUT "PARTS must be all or plan, got '$parts'" }
    if {$cace && $parts ne "all"} { rp::fail BAD_INPUT "the CACE datasheet compares the shared rail too: CACE=1 needs PARTS=all" }
    lab5::only_chips [dict get $opts CHIPS]
    if {$cace && $lab5::nchips ne ""} { rp::fail BAD_INPUT "the CACE datasheet holds the form's chips: CACE=1 with CHIPS= is not allowed" }
    if {$cace} { lab5cace::check_sources }
    set out [rp::build_dir $kit lab5 $run]
    set t0 [clock milliseconds]
    lassign [lab5::sample $form] chips challenges rchips
    rp::say "Lab 5 on $kit ($form form): plan [lab5::plan_text $plan] ([file tail $pfile]); [llength $chips] chips x [llength $challenges] challenges x 5 conditions; rail bench on chip 0, pushing on [llength $rchips] chips; [rp::cores] parallel"

    # the pair (DESIGN may replace it or a cell) and the decap cell
    set design [dict get $opts DESIGN]
    set dut [netlist::dut puf_pair [expr {[file rootname [file tail $design]] eq "decap" ? "" : $design}] [file join $out net]]
    set decap [netlist::dut decap [expr {[file rootname [file tail $design]] eq "decap" ? $design : ""}] [file join $out net]]
    set n_dec [dict size [dict get [netlist::devices [lindex $decap 0]] decap]]
    set mspec [lab5::main_spec $out $dut $decap $form $plan $parts]

    lassign [lab5::run_benches $out $mspec $decap $plan $form $parts] rail dcap
    set pop [population::run $mspec]
    set cres {}
    if {$cace && [llength [dict get $pop failures]] == 0} {
        set cres [lab5::run_cace $kit $out $design $pop]
    }
    set wall [expr {([clock milliseconds] - $t0) / 1000.0}]

    set R [dict create plan $plan pfile $pfile rail $rail dcap $dcap pop $pop wall $wall spec $mspec n_dec $n_dec]
    set cond_pl "aggressor on vs off, [lab5::plan_text $plan], 27 °C, VDD"
    set failed [dict get $pop failures]
    if {[llength $failed] > 0} {
        lassign [lindex $failed 0] chip code msg
        verdict::failure lab5 $kit flips_aggressor_pct "added flips (plan)" $cond_pl $code $msg \
            "[llength $failed] of [llength $chips] chips failed"
    } else {
        set t [lab5::table [dict get $pop rows]]
        set C [dict create pl [lab5::compare $t pl_off pl_on]]
        set S [dict create pl [lab5::shift $t pl_off pl_on] pl_static [lab5::shift $t enroll pl_off]]
        if {$parts eq "all"} {
            dict set C sh [lab5::compare $t sh_off sh_on]
            dict set S sh [lab5::shift $t sh_off sh_on]
            dict set S sh_static [lab5::shift $t enroll sh_off]
        }
        dict set R cmp $C
        dict set R shift $S
        set P [dict get $C pl]
        verdict::figure lab5 $kit flips_aggressor_pct "added flips (plan)" $cond_pl [dict get $P added_pct] \
            "the aggressor reorders pairs through the PUF's supply"
        # the bench must show the aggressor at work: on the shared rail both rings slow
        # by more than ten times the timing floor
        if {$parts eq "all"} {
            lassign [dict get $R shift sh] sa sb
            set ok [expr {$sa < -10 * $noise_floor_pct && $sb < -10 * $noise_floor_pct}]
            verdict::check lab5 $kit "aggressor couples on the shared rail" "shared rail, on vs off" \
                [format "Δf/f A %.3f %%, B %.3f %%" $sa $sb] [format "both < -%.2f %%" [expr {10 * $noise_floor_pct}]] $ok \
                [expr {$ok ? "" : "the aggressor does not toggle or the rail does not carry its current"}]
        }
        lab5::mismatch_check $kit [dict get $pop probes]
    }
    # rail bench: the aggressor's current and the pins' supply
    dict for {chip r} $rail {
        if {$chip != 0} continue
        set bad [lsearch -inline -glob [dict values $r] FAIL*]
        if {$bad ne ""} {
            verdict::check lab5 $kit "rail bench (chip 0)" "all configurations" [lindex $bad 1] "measured" 0 [lindex $bad 2]
            continue
        }
        set ia [dict get $r sh_on_iavg]
        verdict::check lab5 $kit "aggressor toggles (rail bench)" "shared rail, on" \
            [format "%.1f µA mean, %.0f µA peak" [expr {$ia * 1e6}] [expr {[dict get $r sh_on_ipk] * 1e6}]] \
            "mean > 10x its off value" [expr {$ia > 10 * abs([dict get $r sh_off_iavg]) && $ia > 0}]
    }
    if {[llength [lsearch -all -inline -glob [dict values $dcap] FAIL*]] > 0 || ![lab5::num [dict get $dcap dcap_c]]} {
        verdict::check lab5 $kit "decap cell" "AC 1 MHz, DC at VDD" "MEAS_FAILED" "measured" 0
    } else {
        verdict::check lab5 $kit "decap cell is kit devices only" "netlist of decap" "$n_dec MOS device line(s)" \
            "> 0, no ideal capacitor" [expr {$n_dec > 0 && ![lab5::has_ideal_cap [lindex $decap 0]]}]
    }
    if {[llength $cres]} { lab5::cace_verdicts $kit $cres }
    dict set R cace $cres
    verdict::print "Lab 5 verdicts, $kit ($form form)"
    verdict::write_tsv [file join $out verdicts.tsv]
    lab5::write_report $kit $form $opts $R [file join $out report.md]
    rp::say [format "Lab 5 %s %s form: %.0f s wall; report %s" $kit $form $wall [file join $out report.md]]
    return [verdict::exit_code]
}

# The CACE datasheet (labs/lab5/cace): its chips are the short form's; the lab's
# population holds the same chips at the same challenge 0, so CACE must give the same
# per-chip figures.
proc lab5::run_cace {kit out design pop} {
    rp::say "Lab 5 on $kit: CACE datasheet [lab5cace::yaml_name]"
    set yaml [lab5cace::prepare [file join $out cace] $design]
    set r [lab5cace::run $yaml]
    set cs [lab5cace::spec]
    set t [lab5::table [dict get $pop rows]]
    set ch [lindex [dict get $cs challenges] 0]
    set lab {}
    foreach chip [dict get $cs chips] {
        set row {}
        if {[dict exists $t $chip $ch]} {
            set c [dict get $t $chip $ch]
            set e [lindex [dict get $c enroll] 2]
            foreach {fig off on} {added_flips_plan pl_off pl_on added_flips_shared sh_off sh_on} {
                dict set row $fig [expr {abs([lindex [dict get $c $on] 2] - $e) - abs([lindex [dict get $c $off] 2] - $e)}]
            }
            lassign [dict get $c sh_on] a1 b1
            lassign [dict get $c sh_off] a0 b0
            dict set row ratio_change_shared [expr {(double($a1) / $b1) / (double($a0) / $b0) - 1}]
        }
        lappend lab $row
    }
    dict create rc [dict get $r rc] log [dict get $r log] values [dict get $r values] lab $lab chips [llength [dict get $cs chips]]
}

proc lab5::cace_verdicts {kit r} {
    variable noise_floor_pct
    set rc [dict get $r rc]
    verdict::check lab5 $kit "CACE datasheet [lab5cace::yaml_name]" "[dict get $r chips] MC iterations" "exit $rc" "exit 0" \
        [expr {$rc == 0}] [dict get {0 "" 1 "CACE error (see cace.log)" 2 "a datasheet spec failed in CACE" 3 "CACE: unknown result" 4 "CACE cancelled"} [expr {min($rc,4)}]]
    set ok [expr {[llength [dict get $r values]] == [dict get $r chips]}]
    set diffs {}
    foreach v [dict get $r values] l [dict get $r lab] {
        if {$v eq "" || $l eq ""} { set ok 0; continue }
        # the bits exactly; the ratio to the bench's timing precision (the testbench
        # orders the same elements differently, so the time steps differ in round-off)
        foreach k {added_flips_plan added_flips_shared ratio_change_shared} tol [list 1e-9 1e-9 [expr {$noise_floor_pct / 100.0}]] {
            set a [dict get $v $k]; set b [dict get $l $k]
            if {![string is double -strict $a] || abs($a - $b) > $tol} { set ok 0; lappend diffs "$k $a/$b" }
        }
    }
    verdict::check lab5 $kit "CACE reproduces the population" "chips 0-[expr {[dict get $r chips] - 1}], challenge 0" \
        [expr {$ok ? "same per-chip figures" : "differs: [join [lrange $diffs 0 2] {; }]"}] \
        "flips equal, ratio change within $noise_floor_pct %" $ok
}

# An ideal capacitor (C element) in a netlist, outside comments.
proc lab5::has_ideal_cap {file} {
    foreach line [split [rp::read_file $file] \n] {
        if {[regexp -nocase {^\s*c\S*\s} $line]} { return 1 }
    }
    return 0
}

# The chips are Lab 3's: ring A and ring B of a chip draw different offsets, chips differ.
proc lab5::mismatch_check {kit probes} {
    set n 0; set same 0; set vals {}
    dict for {chip ps} $probes {
        if {[dict exists $ps xa.xen.xm1] && [dict exists $ps xb.xen.xm1]} {
            incr n
            set a [dict get $ps xa.xen.xm1 delvto]
            if {$a == [dict get $ps xb.xen.xm1 delvto]} { incr same }
            lappend vals $a
        }
    }
    set uniq [llength [lsort -unique -real $vals]]
    verdict::check lab5 $kit "mismatch drawn per chip and ring" "enable PMOS delvto" \
        "$n chips, $same with A = B, $uniq distinct" "every chip and ring differs" \
        [expr {$n > 0 && $same == 0 && $uniq == $n}]
}

# ---------------------------------------------------------------- report
proc lab5::leak_text {v} {
    if {![lab5::num $v]} { return "-" }
    if {abs($v) < 1e-15} { return "0 (the kit's model has no gate current)" }
    format "%.3g nA" [expr {$v * 1e9}]
}
proc lab5::f {fmt v} { expr {[lab5::num $v] ? [format $fmt $v] : "-"} }

proc lab5::write_report {kit form opts R path} {
    variable rail
    variable package
    variable aggressor
    variable seed_base
    variable push_step
    variable noise_floor_pct
    variable rail_settle_s
    variable rail_periods
    set plan [dict get $R plan]
    lassign [lab5::sample $form] chips challenges rchips
    lassign [lab5::rail_ohms] r1 r2
    set rm [kit::get rail_metal]
    set ag [kit::get stdcell_aggressor]
    set V [kit::vdd_v]
    set md "# Lab 5 results, $kit ($form form)\n\n"
    append md "Generated by `make lab5 KIT=$kit FORM=$form`"
    if {[dict get $opts DESIGN] ne ""} { append md " with DESIGN=[dict get $opts DESIGN]" }
    if {[dict get $opts PLAN] ne ""} { append md " with PLAN=[dict get $opts PLAN]" }
    append md " (labs/lab5/lab.tcl; ngspice control scripts driven from Tcl, lib/population.tcl). "
    append md "Typical process with per-device mismatch ([kit::model_line tt 1]), 27 °C, VDD = $V V at the ideal supply behind the package.\n\n"
    append md "## The bench\n\n"
    append md "| item | value |\n|---|---|\n"
    append md "| rail | [dict get $rm layer], [dict get $rail w_um] µm wide, R□ = [dict get $rm rsheet_ohm] Ω ([dict get $rm source]) |\n"
    append md [format "| pad → PUF tap | %g µm: %.1f Ω on VDD and on VSS |\n" [dict get $rail puf_um] $r1]
    append md [format "| PUF tap → aggressor tap | %g µm: %.1f Ω on VDD and on VSS |\n" [expr {[dict get $rail agg_um] - [dict get $rail puf_um]}] $r2]
    append md [format "| separate PUF rail | its own %s pair, %g µm from the pads: %.1f Ω each |\n" [dict get $rm layer] [dict get $rail puf_um] $r1]
    append md "| taps | the pair's single vdd/vss pin pair (top edge of puf_pair; ring A and ring B hang from it by the pair's own straps, which carry only the pair's current) at [dict get $rail puf_um] µm; the aggressor's row lumped at [dict get $rail agg_um] µm |\n"
    append md [format "| package (shared by both domains) | %g nH + %g Ω per supply pad |\n" [expr {[dict get $package l_h] * 1e9}] [dict get $package r_ohm]]
    append md [format "| aggressor | %d x %s in a chain, every cell toggling on both edges of a %g MHz clock (%g ps edges) |\n" \
        [dict get $aggressor stages] [dict get $ag cell] [expr {[dict get $aggressor f_hz] / 1e6}] [expr {[dict get $aggressor edge_s] * 1e12}]]
    set dc [dict get $R dcap]
    set d [kit::get decap]
    append md [format "| decap | design/%s/xschem/decap.sch: %s W/L %g/%g µm x %d = %g µm² of kit MOS capacitor; measured %s pF (AC, 1 MHz), leakage %s at VDD |\n" \
        $kit [dict get $d device] [dict get $d w_um] [dict get $d l_um] [dict get $d mult] [dict get $d area_um2] \
        [lab5::f %.2f [expr {[lab5::num [dict get $dc dcap_c]] ? [dict get $dc dcap_c] * 1e12 : "-"}]] \
        [lab5::leak_text [dict get $dc dcap_ileak]]]
    append md "| plan under test | [lab5::plan_text $plan] ([file tail [dict get $R pfile]]) |\n"
    append md "| population | [llength $chips] chips (Lab 3's: seeds $seed_base–[expr {$seed_base + [llength $chips] - 1}]) x [llength $challenges] challenges (Lab 2 LFSR) = [expr {[llength $chips] * [llength $challenges]}] bits |\n\n"
    append md "The rail resistors, straps and package are the bench's model of the wiring, outside the block; inside it (pair and decap) there are kit devices only.\n\n"

    # rail bench
    set rail [dict get $R rail]
    if {[dict exists $rail 0]} {
        set r [dict get $rail 0]
        append md "## The rail (chip 0, challenge [lindex $challenges 0]; mean over [expr {$rail_periods}] aggressor periods after [expr {$rail_settle_s * 1e9}] ns)\n\n"
        append md "| configuration | aggressor | pin supply mean (V) | drop vs VDD (mV) | ripple min–max (mV) | aggressor current mean / peak (µA) | f_A (MHz) | f_B (MHz) |\n|---|---|---|---|---|---|---|---|\n"
        set rows {sh_off {shared rail} off sh_on {shared rail} on pl_off plan off pl_on plan on sep_nodecap_on {separate rail, no decap} on merged_decap_on {merged rail + decap} on}
        foreach {k label agg} $rows {
            if {![dict exists $r ${k}_vavg]} continue
            if {$label eq "plan"} { set label "plan: [lab5::plan_text $plan]" }
            set va [dict get $r ${k}_vavg]
            append md [format "| %s | %s | %s | %s | %s | %s / %s | %s | %s |\n" $label $agg [lab5::f %.4f $va] \
                [lab5::f %.1f [expr {[lab5::num $va] ? 1000 * ($V - $va) : "-"}]] \
                "[lab5::f %.1f [expr {[lab5::num [dict get $r ${k}_vmin]] ? 1000 * ($V - [dict get $r ${k}_vmin]) : "-"}]] / [lab5::f %.1f [expr {[lab5::num [dict get $r ${k}_vmax]] ? 1000 * ($V - [dict get $r ${k}_vmax]) : "-"}]] below VDD" \
                [lab5::f %.1f [expr {[lab5::num [dict get $r ${k}_iavg]] ? 1e6 * [dict get $r ${k}_iavg] : "-"}]] \
                [lab5::f %.0f [expr {[lab5::num [dict get $r ${k}_ipk]] ? 1e6 * [dict get $r ${k}_ipk] : "-"}]] \
                [lab5::f %.3f [expr {[lab5::num [dict get $r ${k}_fa]] ? [dict get $r ${k}_fa] / 1e6 : "-"}]] \
                [lab5::f %.3f [expr {[lab5::num [dict get $r ${k}_fb]] ? [dict get $r ${k}_fb] / 1e6 : "-"}]]]
        }
        if {[dict exists $r sh_off_ipuf] && [lab5::num [dict get $r sh_off_ipuf]]} {
            append md [format "\nThe pair's own current (both rings, enabled): %.1f µA; by hand its drop on the shared rail is 2 x %.1f Ω x I = %.2f mV, " \
                [expr {1e6 * [dict get $r sh_off_ipuf]}] $r1 [expr {2e3 * $r1 * [dict get $r sh_off_ipuf]}]]
            if {[lab5::num [dict get $r sh_on_iavg]]} {
                append md [format "and the aggressor's mean current adds 2 x %.1f Ω x %.1f µA = %.2f mV.\n" $r1 [expr {1e6 * [dict get $r sh_on_iavg]}] \
                    [expr {2e3 * $r1 * [dict get $r sh_on_iavg]}]]
            } else { append md "\n" }
        }
    }
    # pushing
    set P {}
    dict for {chip r} $rail {
        set pf [lab5::rail_figures $r]
        if {[dict size $pf] > 0} { lappend P $pf }
    }
    if {[llength $P] > 0} {
        append md "\n## Frequency pushing (1/f · df/dVDD at the pad, VDD ±[expr {100 * $push_step}] %, shared rail; challenge [lindex $challenges 0])\n\n"
        append md "| aggressor | ring A (%/V) | ring B (%/V) | A − B (%/V): mean, sd over chips | chips |\n|---|---|---|---|---|\n"
        foreach agg {off on} {
            set a {}; set b {}; set dd {}
            foreach p $P {
                if {[dict exists $p push_${agg}_diff]} {
                    lappend a [dict get $p push_${agg}_a]; lappend b [dict get $p push_${agg}_b]; lappend dd [dict get $p push_${agg}_diff]
                }
            }
            append md [format "| %s | %s | %s | %s, %s | %d |\n" $agg [lab5::f %.2f [lab5::mean $a]] [lab5::f %.2f [lab5::mean $b]] \
                [lab5::f %.3f [lab5::mean $dd]] [lab5::f %.3f [lab5::sd $dd]] [llength $dd]]
        }
    }
    # population
    if {[dict exists $R cmp]} {
        set C [dict get $R cmp]
        set S [dict get $R shift]
        append md "\n## Ratio change and bit flips ([dict get [dict get $C pl] bits] bits)\n\n"
        append md "Flips are counted against the enrolled response (the pair at the pads, aggressor off: Lab 3's nominal bench); "
        append md "added flips = flips(aggressor on) − flips(aggressor off), both at 27 °C and VDD. The ratio change is that of fA/fB, aggressor on against off, per bit.\n\n"
        append md "| configuration | mean Δf/f ring A / B, rail (aggressor off vs enrolled) | mean Δf/f ring A / B, aggressor on vs off | ratio change: common part a | ratio change: part ∝ Δf/f (b) | residual rms | flips off | flips on | added flips | bits changed by the aggressor |\n|---|---|---|---|---|---|---|---|---|---|\n"
        foreach {k st label} [list sh sh_static "shared rail, no decap" pl pl_static "plan: [lab5::plan_text $plan]"] {
            if {![dict exists $C $k]} continue
            set c [dict get $C $k]
            lassign [dict get $S $st] ra rb
            lassign [dict get $S $k] sa sb
            append md [format "| %s | %.3f %% / %.3f %% | %.4f %% / %.4f %% | %s %% | %s x Δf/f | %s %% | %.2f %% | %.2f %% | %.2f %% | %d of %d |\n" \
                $label $ra $rb $sa $sb [lab5::f %.5f [dict get $c fit_a_pct]] [lab5::f %.4f [dict get $c fit_b]] [lab5::f %.5f [dict get $c fit_res_pct]] \
                [dict get $c flips_base_pct] [dict get $c flips_pct] [dict get $c added_pct] [dict get $c changed] [dict get $c bits]]
        }
        set c [dict get $C [expr {[dict exists $C sh] ? "sh" : "pl"}]]
        set rail_name [expr {[dict exists $C sh] ? "the shared rail" : "the plan's rail"}]
        append md "\nThe ratio change of a bit, aggressor on against off, is fitted as a + b·(Δf/f): a is common to every bit, the rings' differential response to the supply "
        append md "(mismatch of their pushing times the aggressor's drop: ring A and ring B share one tap); b·(Δf/f) comes from the bench timing each ring over its own two periods, "
        append md "so two rings Δf/f apart end their windows Δf/f apart and see the rail ripple there differently (a counter over a common window of many clock periods does not see it). "
        append md "The b part vanishes for the close pairs, the only ones that can flip; |b| is far below 1, so it cannot flip a bit.\n\n"
        append md [format "The closest pair of the population differs by |Δf/f| = %.4f %% at enrolment (median %.3f %%, sd of Δf/f %.3f %%); the timing precision of the bench is about %s %%.\n" \
            [dict get $c dfrel_min_pct] [dict get $c dfrel_median_pct] [dict get $c dfrel_sd_pct] $noise_floor_pct]
        if {[lab5::num [dict get $c fit_a_pct]] && [lab5::num [dict get $c dfrel_sd_pct]] && [dict get $c dfrel_sd_pct] > 0} {
            set sd [dict get $c dfrel_sd_pct]
            set need [expr {0.02 * $sd * sqrt(2 * acos(-1))}]
            set pred [expr {100.0 * abs([dict get $c fit_a_pct]) / ($sd * sqrt(2 * acos(-1)))}]
            append md [format "A common shift a moves the bits whose Δf/f lies between 0 and a: with Δf/f spread normally (sd %.3f %%) that is |a|/(sd·√(2π)) of the bits. " $sd]
            append md [format "On $rail_name |a| = %.5f %% predicts %.3f %% added flips; 2 %% would need |a| = %.4f %%, %.0f times more.\n" \
                [expr {abs([dict get $c fit_a_pct])}] $pred $need [expr {$need / max(abs([dict get $c fit_a_pct]), 1e-12)}]]
        }
    }
    if {[dict exists $R cace] && [llength [dict get $R cace]]} {
        set cr [dict get $R cace]
        append md "\n## CACE datasheet\n\n`cace cace/[lab5cace::yaml_name] -s schematic` (labs/lab5/cace/), [dict get $cr chips] Monte Carlo iterations "
        append md "(the short form's chips, challenge 0, reference plan), exit [dict get $cr rc]. Per iteration (fractions; CACE averages the plan's added flips and holds it to the table):\n\n"
        append md "| chip | added flips, plan (CACE / lab) | added flips, shared (CACE / lab) | ratio change, shared (CACE / lab) |\n|---|---|---|---|\n"
        set i 0
        foreach v [dict get $cr values] l [dict get $cr lab] {
            if {$v eq "" || $l eq ""} { incr i; continue }
            append md [format "| %d | %s / %s | %s / %s | %.3g / %.3g |\n" $i [dict get $v added_flips_plan] [dict get $l added_flips_plan] \
                [dict get $v added_flips_shared] [dict get $l added_flips_shared] [dict get $v ratio_change_shared] [dict get $l ratio_change_shared]]
            incr i
        }
    }
    set pop [dict get $R pop]
    append md [format "\nSimulation: %d chips simulated, %d kept from an earlier run; wall time of this run %.0f s on %d parallel processes.\n" \
        [dict get $pop simulated] [dict get $pop reused] [dict get $R wall] [rp::cores]]
    append md "Data: build/$kit/lab5/[dict get $opts RUN]/pop/responses.tsv (chip, challenge, condition, fA, fB, bit); conditions enroll, [expr {[dict exists $R cmp sh] || ![dict exists $R cmp] ? "sh_off, sh_on (shared rail), " : ""}]pl_off, pl_on (plan).\n"
    if {[dict get $opts PARTS] eq "plan"} {
        append md "\nPARTS=plan: only the enrolment and the plan were run (no shared-rail configurations, no rail bench); the shared rail does not depend on the plan and is measured by the reference run.\n"
    }
    append md "
## Verdicts

[verdict::markdown]"
    rp::write_file $path $md
}

# run as a program (sourced by the tests, it only defines its procs)
if {[file normalize [info script]] ne [file normalize $::argv0]} return
rp::main {
    set opts [rp::options $argv {KIT sky130A FORM short DESIGN "" VIEW "" PLAN "" RUN reference CACE "" PARTS "" CHIPS ""}]
    exit [lab5::run $opts]
}
