# Lab 6b: parasitic extraction of the RO PUF pair and the post-layout re-run of
# Lab 2's ring figures, Lab 3's statistics and Lab 5's supply rejection, schematic
# and extracted side by side, graded against the specification table.
#
#   tclsh labs/lab6/pex.tcl KIT=sky130A [FORM=short|full] [VIEW=pex|pex_c] [RUN=name]
#                           [PARTS=all|ring,lab3,lab5]
# VIEW=pex extracts C only in the short form and R + C in the full form; VIEW=pex_c
# and VIEW=pex_rc force one.
#   make lab6 KIT=sky130A VIEW=pex          (the same: lab.tcl hands VIEW=pex here)
#
# The extracted netlists (puf_pair and ring4t, R by extresist and C, cthresh 0;
# VIEW=pex_c: C only) are written by netlist::view into build/<kit>/lab6/<run>/;
# each bench takes them in place of the schematic netlist with no other change:
#   ring  Lab 2's ring bench (lib/ringbench.tcl): f_osc, enabled current, idle
#         current, the reference challenge, at Lab 2's conditions of the form
#   lab3  Lab 3's population (labs/lab3 pair_spec, lib/population.tcl): uniqueness,
#         uniformity, flips over the conditions; Lab 3's short or full sample on
#         the typical process (Lab 3's ss and ff populations are not re-run here);
#         point figures against the table in both forms
#   lab5  Lab 5's population and rail bench (labs/lab5 main_spec, run_benches):
#         added flips with the aggressor, pushing (supply rejection)
# The schematic is run through the same benches in the same run (same seeds, same
# chips), so every figure has its schematic twin; report.md sets them side by side.
# The short form's population is the exception: its schematic twin is a subset of
# Lab 3's short form, which grades it, and is not run again here.
source [file join [file dirname [info script]] .. .. lib rp.tcl]
source [file join [file dirname [info script]] .. lab3 lab.tcl]
source [file join [file dirname [info script]] .. lab5 lab.tcl]

namespace eval pexlab {
    variable parts {ring lab3 lab5}
    # the ring bench's window is sized for rings down to this frequency: the
    # extracted ring may fall below the f_osc row's floor, and is then measured
    # (and fails the row) rather than reported as too slow to time
    variable f_floor_hz 40e6
    # the post-layout short form (CI): Lab 3's first chips, challenges and its
    # nominal and hot conditions, Lab 2's short conditions (typical and the two
    # extremes ss/125 °C/-10 % and ff/-40 °C/+10 %), C-only extraction by default;
    # the full form is Lab 3's and Lab 5's full forms on the R+C netlist.
    # lab3_views: the short form runs the population on the extracted pair only; its
    # schematic twin (these chips, challenges and conditions, a subset of Lab 3's own
    # short form, which grades it) is not graded here and is not run again; the ring
    # bench keeps both views
    variable short {chips {0 1 2} challenges 2 conditions {nominal hot} ring_conds 3 parts {ring lab3} lab3_views {pex}}
}

# the typical condition: tt, 27 °C, nominal VDD
proc pexlab::typical {cond} {
    expr {[dict get $cond corner] eq "tt" && [dict get $cond temp_c] == 27 && [dict get $cond vdd_scale] == 1.0}
}

proc pexlab::secs {t0} { format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}] }

proc pexlab::run {opts} {
    variable parts
    set kit [kit::load [dict get $opts KIT]]
    spec::load
    verdict::reset
    set form [dict get $opts FORM]
    variable short
    set view [dict get $opts VIEW]
    # VIEW=pex: the short form (CI) extracts C only, the full form R + C;
    # pex_c and pex_rc force one
    if {$view ni {"" pex pex_c pex_rc}} { rp::fail BAD_INPUT "VIEW must be pex, pex_c or pex_rc here, got '$view'" }
    if {$view in {"" pex}} { set view [expr {$form eq "short" ? "pex_c" : "pex_rc"}] }
    set xview [expr {$view eq "pex_rc" ? "pex" : $view}]
    set P [dict get $opts PARTS]
    if {$P eq ""} { set P [expr {$form eq "short" ? [dict get $short parts] : "all"}] }
    set P [expr {$P eq "all" ? $parts : [split [string map {" " ,} $P] ,]}]
    foreach p $P { if {$p ni $parts} { rp::fail BAD_INPUT "PARTS: unknown part '$p' (known: all $parts)" } }
    set run [dict get $opts RUN]
    set out [rp::build_dir $kit lab6 $run]
    set times [dict create]
    set R [dict create kit $kit form $form view $view]

    # ---- extraction (and the schematic netlists beside it)
    rp::say "Lab 6b on $kit ($form form, VIEW=$view): extracting puf_pair and ring4t"
    set t0 [clock milliseconds]
    set duts [dict create]
    foreach cell {puf_pair ring4t} {
        dict set duts schematic $cell [netlist::view $cell schematic [file join $out net]]
        try {
            set d [netlist::view $cell $xview [file join $out pex]]
            dict set duts pex $cell $d
            set info [pex::info [lindex $d 0]]
            dict set R extract $cell $info
            verdict::check lab6 $kit "$cell extracted: kit devices, pins, bodies" "Magic, [expr {$xview eq "pex" ? "extresist + C" : "C"}], cthresh 0" \
                "[dict get $info devices] transistors, [dict get $info resistors] R, [dict get $info capacitors] C" \
                "= schematic devices, only kit devices + R/C" 1 \
                [format "%.1f fF in all; %d nets named as in the schematic" [expr {[dict get $info c_total_f] * 1e15}] [dict get $info nets_named]]
        } trap {RP} {msg o} {
            verdict::failure lab6 $kit - "$cell extraction" "Magic" [dict get $o -errorcode] $msg
        }
    }
    dict set times extract [pexlab::secs $t0]
    if {![dict exists $duts pex puf_pair] || ![dict exists $duts pex ring4t]} {
        return [pexlab::finish $out $R $times]
    }

    # ---- Lab 2: ring figures, both views
    if {"ring" in $P} {
        set t0 [clock milliseconds]
        set conds [ringbench::conditions $form]
        if {$form eq "short"} { set conds [lrange $conds 0 [dict get $short ring_conds]-1] }
        set word [ringbench::reference_challenge]
        set jobs {}
        foreach v {schematic pex} {
            foreach c $conds {
                set cn [ringbench::cond_name $c]
                lappend jobs [dict create name ring/$v/$cn dir [file join $out ring $v [string map {/ _} $cn]] \
                    deck [ringbench::deck [dict get $duts $v ring4t] $c $word $pexlab::f_floor_hz]]
            }
        }
        rp::say "Lab 2 ring bench: ring4t, schematic and extracted, [llength $conds] conditions"
        set res [spice::run_all $jobs "lab6b ring $kit"]
        foreach c $conds {
            set cn [ringbench::cond_name $c]
            foreach v {schematic pex} {
                try {
                    dict set R ring $cn $v [ringbench::figures [dict get $res ring/$v/$cn] $c $pexlab::f_floor_hz]
                } trap {RP} {msg o} {
                    dict set R ring $cn $v [dict create fail "[rp::failure_name [dict get $o -errorcode]]: $msg"]
                }
            }
            set f [dict get $R ring $cn pex]
            if {[dict exists $f fail]} {
                verdict::failure lab6 $kit f_osc_hz "extracted ring4t f_osc" $cn {RP MEAS_FAILED} [dict get $f fail]
                continue
            }
            verdict::figure lab6 $kit f_osc_hz "extracted ring4t f_osc" $cn [dict get $f f_osc_hz] "the wiring load slows the ring out of range"
            verdict::figure lab6 $kit i_enabled_a "extracted ring4t current" $cn [dict get $f i_enabled_a] "the wiring load raises the switching current"
            # idle leakage is held at 27 °C, tt, nominal VDD (the row's condition, as in
            # Lab 2); at the extremes it is reported in the table only
            if {[pexlab::typical $c]} {
                verdict::figure lab6 $kit i_idle_a "extracted ring4t idle current" $cn [dict get $f i_idle_a] "leakage of the extracted block"
            }
        }
        dict set times ring [pexlab::secs $t0]
    }

    # ---- Lab 3: the population, both views (same chips, same seeds)
    if {"lab3" in $P} {
        set t0 [clock milliseconds]
        set views [expr {$form eq "short" ? [dict get $short lab3_views] : {schematic pex}}]
        dict set R lab3_views $views
        foreach v $views {
            set spec [lab3::pair_spec puf_pair [file join $out lab3_$v] "" $form]
            dict set spec dut [dict get $duts $v puf_pair]
            dict set spec name "$kit puf_pair $v"
            if {$form eq "short"} {
                dict set spec chips [dict get $short chips]
                dict set spec challenges [lrange [dict get $spec challenges] 0 [dict get $short challenges]-1]
                set cs {}
                foreach c [dict get $short conditions] { lappend cs $c [dict get $spec conditions $c] }
                dict set spec conditions $cs
            }
            if {$v eq "pex"} {
                set tw [pex::twin_probes [lindex [dict get $duts pex puf_pair] 0] puf_pair]
                set probes {}
                foreach t $tw { lassign $t a b type; lappend probes $a $type $b $type }
                dict set spec probes $probes
                dict set R twins $tw
                # the extracted pair's operating point: the plain first Newton attempt
                # meets a singular matrix at a device's internal (noise) node on some
                # SG13G2 chips before gmin stepping finds it; noopiter goes to gmin
                # stepping at once, as Lab 5's bench does (same operating point)
                set b [expr {[dict exists $spec bench] ? [dict get $spec bench] : {}}]
                dict set spec bench [concat $b [list ".option noopiter"]]
            }
            set spec [population::spec $spec]
            set pop [population::run $spec]
            dict set R lab3 $v pop $pop
            if {[llength [dict get $pop failures]] == 0} {
                dict set R lab3 $v S [population::stats $spec]
            }
        }
        set nom "nominal ([lab3::cond_text nominal])"
        set pop [dict get $R lab3 pex pop]
        if {![dict exists $R lab3 pex S]} {
            lassign [lindex [dict get $pop failures] 0] chip code msg
            verdict::failure lab6 $kit uniqueness_pct "extracted pair uniqueness" $nom $code $msg
        } else {
            set S [dict get $R lab3 pex S]
            # graded as Lab 3 grades them: the point figure against the row, in the
            # short form (3 chips x 2 challenges) as in the full form (Lab 3's typical
            # population); a failing figure names its bit count and 95 % interval
            verdict::figure lab6 $kit uniqueness_pct "extracted pair uniqueness" $nom [dict get $S uniqueness_pct] \
                [lab3::sampled_cause $S uniqueness_pct "extracted chips too alike: mismatch not drawn per extracted device"]
            verdict::figure lab6 $kit uniformity_pct "extracted pair uniformity" $nom [dict get $S uniformity_pct] \
                [lab3::sampled_cause $S uniformity_pct "the layout makes one ring systematically faster"]
            foreach {c -} [lrange [dict get $spec conditions] 2 end] {
                verdict::figure lab6 $kit flips_corners_pct "extracted pair flips ($c)" [lab3::cond_text $c] \
                    [dict get $S flips_pct.$c] \
                    [lab3::sampled_cause $S flips_pct.$c "the environment reorders extracted pairs closer than its shift"]
            }
            pexlab::mismatch_check $kit [dict get $pop probes] [dict get $R twins]
        }
        dict set times lab3 [pexlab::secs $t0]
    }

    # ---- Lab 5: the aggressor and the supply, both views
    if {"lab5" in $P} {
        set t0 [clock milliseconds]
        set plan [lab5::read_plan $lab5::plan_file]
        foreach v {schematic pex} {
            try {
                set o5 [file join $out lab5_$v]
                set decap [netlist::dut decap "" [file join $o5 net]]
                set mspec [lab5::main_spec $o5 [dict get $duts $v puf_pair] $decap $form $plan]
                dict set mspec name "$kit lab5 $v"
                lassign [lab5::run_benches $o5 $mspec $decap $plan $form] rail dcap
                set pop [population::run $mspec]
                if {[llength [dict get $pop failures]]} {
                    lassign [lindex [dict get $pop failures] 0] chip code msg
                    rp::fail [rp::failure_name $code] $msg
                }
                set t [lab5::table [dict get $pop rows]]
                dict set R lab5 $v cmp [lab5::compare $t pl_off pl_on]
                dict set R lab5 $v shift [lab5::shift $t sh_off sh_on]
                if {[dict exists $rail 0]} { dict set R lab5 $v push [lab5::rail_figures [dict get $rail 0]] }
            } trap {RP} {msg o} {
                dict set R lab5 $v fail "[rp::failure_name [dict get $o -errorcode]]: $msg"
            }
        }
        set cond_pl "aggressor on vs off, [lab5::plan_text $plan], 27 °C, VDD"
        if {[dict exists $R lab5 pex fail]} {
            verdict::failure lab6 $kit flips_aggressor_pct "extracted pair added flips" $cond_pl {RP SIM_ERROR} [dict get $R lab5 pex fail]
        } else {
            verdict::figure lab6 $kit flips_aggressor_pct "extracted pair added flips" $cond_pl \
                [dict get $R lab5 pex cmp added_pct] "the aggressor reorders extracted pairs through the supply"
        }
        dict set times lab5 [pexlab::secs $t0]
    }
    return [pexlab::finish $out $R $times]
}

# Per-device mismatch after extraction: each ring-A device and its ring-B twin
# (same nets, mirrored) read back different delvto; chips differ.
proc pexlab::mismatch_check {kit probes twins} {
    set n 0; set same 0; set vals {}
    dict for {chip ps} $probes {
        foreach t $twins {
            lassign $t a b
            if {![dict exists $ps $a] || ![dict exists $ps $b]} continue
            dict for {p v} [dict get $ps $a] {
                incr n
                if {$v == [dict get $ps $b $p]} { incr same }
                if {$p eq "delvto"} { lappend vals $v }
            }
        }
    }
    set uniq [llength [lsort -unique -real $vals]]
    verdict::check lab6 $kit "mismatch per extracted device" "[dict size $probes] chips, [llength $twins] twin pairs" \
        "$same of $n twins equal; $uniq distinct of [llength $vals]" "every twin differs, chips differ" \
        [expr {$n > 0 && $same == 0 && $uniq == [llength $vals]}] "delvto of the extracted devices read back from the simulator"
}

proc pexlab::finish {out R times} {
    set kit [dict get $R kit]
    verdict::print "Lab 6b verdicts, $kit ([dict get $R form] form, VIEW=[dict get $R view])"
    rp::say "Runtimes (s): [join [lmap {k v} $times {string cat $k " " $v}] {, }]"
    verdict::write_tsv [file join $out verdicts.tsv]
    dict set R times $times
    rp::write_file [file join $out report.md] [pexlab::report $R]
    rp::write_file [file join $out results.dict] $R
    rp::say "report: [file join $out report.md]"
    return [verdict::exit_code]
}

proc pexlab::pct {a b} {
    if {![string is double -strict $a] || ![string is double -strict $b] || $a == 0} { return "-" }
    format "%+.1f %%" [expr {100.0 * ($b - $a) / abs($a)}]
}
proc pexlab::get {d args} { expr {[dict exists $d {*}$args] ? [dict get $d {*}$args] : "-"} }
proc pexlab::f {fmt v} { expr {[string is double -strict $v] ? [format $fmt $v] : $v} }

proc pexlab::report {R} {
    set kit [dict get $R kit]
    set md "# Lab 6b results, $kit ([dict get $R form] form, VIEW=[dict get $R view])\n\n"
    append md "Generated by `tclsh labs/lab6/pex.tcl KIT=$kit FORM=[dict get $R form] VIEW=[dict get $R view]`.\n\n"
    if {[dict exists $R extract]} {
        append md "## Extraction\n\n| cell | transistors | resistors | capacitors | total C (fF) | seconds |\n|---|---|---|---|---|---|\n"
        dict for {c i} [dict get $R extract] {
            append md [format "| %s | %d | %d | %d | %.1f | %s |\n" $c [dict get $i devices] [dict get $i resistors] \
                [dict get $i capacitors] [expr {[dict get $i c_total_f] * 1e15}] [dict get $i seconds]]
        }
    }
    if {[dict exists $R ring]} {
        append md "\n## Lab 2: ring4t, reference challenge\n\n| condition | f_osc sch (MHz) | f_osc pex (MHz) | shift | I sch (µA) | I pex (µA) | shift | idle sch (nA) | idle pex (nA) | shift |\n|---|---|---|---|---|---|---|---|---|---|\n"
        dict for {cn d} [dict get $R ring] {
            set row "| $cn"
            foreach {k sc} {f_osc_hz 1e-6 i_enabled_a 1e6 i_idle_a 1e9} {
                set a [pexlab::get $d schematic $k]; set b [pexlab::get $d pex $k]
                append row [format " | %s | %s | %s" [pexlab::f %.1f [expr {[string is double -strict $a] ? $a * $sc : $a}]] \
                    [pexlab::f %.1f [expr {[string is double -strict $b] ? $b * $sc : $b}]] [pexlab::pct $a $b]]
            }
            append md "$row |\n"
        }
    }
    if {[dict exists $R lab3]} {
        append md "\n## Lab 3: population of the pair\n\n| metric | schematic | extracted | shift |\n|---|---|---|---|\n"
        set keys {uniqueness_pct uniformity_pct dfrel_abs_median_pct}
        foreach v {schematic pex} {
            if {[dict exists $R lab3 $v S]} {
                foreach k [dict keys [dict get $R lab3 $v S]] { if {[string match flips_pct.* $k] && $k ni $keys} { lappend keys $k } }
                break
            }
        }
        foreach k $keys {
            set a [pexlab::get $R lab3 schematic S $k]; set b [pexlab::get $R lab3 pex S $k]
            append md "| $k | [pexlab::f %.3f $a] | [pexlab::f %.3f $b] | [pexlab::pct $a $b] |\n"
        }
        foreach v {schematic pex} {
            set rows [pexlab::get $R lab3 $v pop rows]
            if {$rows eq "-"} continue
            set fa {}; set fb {}
            foreach r $rows { if {[lindex $r 2] eq "nominal"} { lappend fa [lindex $r 3]; lappend fb [lindex $r 4] } }
            dict set R lab3 $v fmean [expr {([tcl::mathop::+ {*}$fa] + [tcl::mathop::+ {*}$fb]) / (2.0 * [llength $fa])}]
            dict set R lab3 $v fA [expr {[tcl::mathop::+ {*}$fa] / double([llength $fa])}]
            dict set R lab3 $v fB [expr {[tcl::mathop::+ {*}$fb] / double([llength $fb])}]
        }
        foreach k {fmean fA fB} {
            set a [pexlab::get $R lab3 schematic $k]; set b [pexlab::get $R lab3 pex $k]
            append md "| mean f ($k), nominal (MHz) | [pexlab::f %.2f [expr {[string is double -strict $a] ? $a/1e6 : $a}]] | [pexlab::f %.2f [expr {[string is double -strict $b] ? $b/1e6 : $b}]] | [pexlab::pct $a $b] |\n"
        }
        if {[dict exists $R lab3_views] && "schematic" ni [dict get $R lab3_views]} {
            append md "\nwall: extracted [pexlab::f %.0f [pexlab::get $R lab3 pex pop wall_s]] s\n"
            append md "\nShort form: the population runs on the extracted pair only. The schematic figures of these chips, challenges and conditions "
            append md "(a subset of Lab 3's short form: chips 0–5, 3 challenges, nominal, hot and VDD −10 %) are Lab 3's short form's "
            append md "(`make lab3 KIT=$kit`, graded there); `FORM=full` runs both views here side by side.\n"
        } else {
            append md "\nwall: schematic [pexlab::f %.0f [pexlab::get $R lab3 schematic pop wall_s]] s, extracted [pexlab::f %.0f [pexlab::get $R lab3 pex pop wall_s]] s\n"
        }
    }
    if {[dict exists $R lab5]} {
        append md "\n## Lab 5: aggressor and supply\n\n| figure | schematic | extracted |\n|---|---|---|\n"
        foreach {label path fmt} {
            "added flips, plan (%)" {cmp added_pct} %.2f
            "added flips base / on (%)" {cmp flips_pct} %.2f
            "ratio change plan, rms (%)" {cmp dr_rms_pct} %.4f
            "shared rail: Δf/f A, B (%)" {shift} %s
            "pushing A, aggressor off (%/V)" {push push_off_a} %.2f
            "pushing B, aggressor off (%/V)" {push push_off_b} %.2f
            "pushing A-B, aggressor off (%/V)" {push push_off_diff} %.3f
            "pushing A-B, aggressor on (%/V)" {push push_on_diff} %.3f
        } {
            set a [pexlab::get $R lab5 schematic {*}$path]; set b [pexlab::get $R lab5 pex {*}$path]
            if {$fmt eq "%s"} {
                set a [join [lmap x $a {pexlab::f %.3f $x}] ", "]; set b [join [lmap x $b {pexlab::f %.3f $x}] ", "]
            }
            append md "| $label | [pexlab::f $fmt $a] | [pexlab::f $fmt $b] |\n"
        }
        foreach v {schematic pex} { if {[dict exists $R lab5 $v fail]} { append md "\n$v: [dict get $R lab5 $v fail]\n" } }
    }
    append md "
## Verdicts

[verdict::markdown]"
    if {[dict exists $R times]} {
        append md "\n| step | seconds |\n|---|---|\n"
        dict for {k v} [dict get $R times] { append md "| $k | $v |\n" }
    }
    return $md
}

if {[file normalize [info script]] ne [file normalize $::argv0]} return
rp::main {
    set opts [rp::options $argv {KIT sky130A FORM short VIEW "" RUN pex PARTS ""}]
    exit [pexlab::run $opts]
}
