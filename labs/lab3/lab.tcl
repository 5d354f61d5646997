# Lab 3: Monte Carlo statistics of the RO PUF pair. A fixed-seed mismatch
# population of the pair (full form: 40 chips x 16 challenges x 9 conditions on
# each of the tt, ss and ff processes) through lib/population.tcl; uniqueness,
# uniformity, bit aliasing and reliability over temperature, supply and process
# with numpy (stats.py); every figure graded as measured (its point figure)
# against the specification table.
#
#   tclsh labs/lab3/lab.tcl KIT=sky130A [FORM=short|full] [DESIGN=x.sch] [RUN=name]
#                           [COMPARE=0|1] [CACE=0|1] [CONDITIONS=nominal,..] [CHIPS=n]
#                           [PROCESSES=tt,ss,ff]
#
# DESIGN replaces the pair (puf_pair.sch) or one of its cells (e.g. stage4t.sch with
# its .sym beside it). COMPARE runs the conventional and the NMOS-header pairs too,
# CACE the CACE datasheet of the pair's statistics (both default: on in the full
# form, off in the short form, which CI runs). CHIPS=n keeps the form's first n chips
# (a planted fault whose row fails on any sample). PROCESSES=tt,.. cuts the form's
# processes (tt must be among them: it carries uniqueness and uniformity).
source [file join [file dirname [info script]] .. .. lib rp.tcl]
source [file join [file dirname [info script]] cace.tcl]

namespace eval lab3 {
    # chip k draws its mismatch with .option seed=[expr {seed_base + k}]: fixed.
    variable seed_base 7300
    # the full population; the short form is the first chips and challenges of it
    variable full  {chips 40 challenges 16}
    variable short {chips 6 challenges 3}
    # operating conditions: temperature and supply, source values of one parsed
    # circuit, so one chip is the same chip at every condition. The first is the
    # reference response; the others are the reliability conditions of the
    # flips_corners_pct row: the four single extremes and the four combined
    # temperature x supply corners. The short form runs the reference and two
    # extremes.
    variable conditions {
        nominal    {temp_c 27  vdd_scale 1.0 text "27 °C, VDD"}
        cold       {temp_c -40 vdd_scale 1.0 text "-40 °C, VDD"}
        hot        {temp_c 125 vdd_scale 1.0 text "125 °C, VDD"}
        vlow       {temp_c 27  vdd_scale 0.9 text "27 °C, VDD -10 %"}
        vhigh      {temp_c 27  vdd_scale 1.1 text "27 °C, VDD +10 %"}
        cold_vlow  {temp_c -40 vdd_scale 0.9 text "-40 °C, VDD -10 %"}
        cold_vhigh {temp_c -40 vdd_scale 1.1 text "-40 °C, VDD +10 %"}
        hot_vlow   {temp_c 125 vdd_scale 0.9 text "125 °C, VDD -10 %"}
        hot_vhigh  {temp_c 125 vdd_scale 1.1 text "125 °C, VDD +10 %"}
    }
    variable short_conditions {nominal hot vlow}
    # processes: a process corner is a model section (the kit's mismatch section of
    # that corner, kit::model_line <corner> 1), read when the netlist is parsed, so
    # each process is a population of its own: the same chips (same seeds, the same
    # netlist, mismatch drawn per device), each chip's reference response at the
    # nominal condition on that process and its flips at that process's conditions
    # (a chip's process is fixed). The tt population carries uniqueness and
    # uniformity; the short form runs tt only.
    variable processes {full {tt ss ff} short {tt}}
    # periods measured per ring and point, and the step bound (1/350 of a period):
    # labs/lab3/precision.tcl puts the error of Δf/f at 0.006 % (SG13G2) and 0.010 %
    # (SKY130) at most against a 1/1200-period, three-period reference; two periods
    # halve it on SG13G2 for 1.6 times the time. Both forms use the same settings, so
    # the short form is exactly the first chips and challenges of the full one.
    variable nper {full 1 short 1}
    # timing precision of the bench (labs/lab3/precision.tcl, README): the relative
    # frequency difference of a pair is resolved to about this, in %. A pair whose
    # rings differ by no more than ten times this is not two independent rings.
    variable noise_floor_pct 0.01
    # the pairs: the graded 4T pair and the two comparison pairs (each bit of a
    # conventional RO PUF comes from its own pair: 16 pairs per chip)
    variable pairs {
        puf_pair   {label "4T-XOR pair" mode challenge ring_kind ring4t rise0 1 cross_frac 0.5
                    probes {xa.xen.xm1 p xb.xen.xm1 p xa.xs[3].xm1 p xb.xs[3].xm1 p xa.xs[3].xm2 n xb.xs[3].xm2 n}}
        pair_conv  {label "conventional pair" mode copies ring_kind ring rise0 2 cross_frac 0.5
                    probes {xa.xi[3].xm1 p xb.xi[3].xm1 p xa.xi[3].xm2 n xb.xi[3].xm2 n}}
        pair_gated {label "NMOS-header pair" mode copies ring_kind ring rise0 2 cross_frac 0.35
                    probes {xa.xi[3].xm1 p xb.xi[3].xm1 p xa.xh.xm1 n xb.xh.xm1 n}}
    }
}

# CONDITIONS=nominal,hot (a planted fault that only needs some rows): the form's
# conditions cut to these; nominal (the enrolment every flip is counted against)
# must be among them.
proc lab3::only_conditions {list} {
    variable only
    set only {}
    if {$list eq ""} return
    variable conditions
    foreach c [split $list ,] {
        if {![dict exists $conditions $c]} { rp::fail BAD_INPUT "CONDITIONS: unknown condition '$c' (known: [dict keys $conditions])" }
        lappend only $c
    }
    if {"nominal" ni $only} { rp::fail BAD_INPUT "CONDITIONS must include nominal" }
}

proc lab3::conditions {form} {
    variable conditions
    variable short_conditions
    variable only
    set out {}
    dict for {name c} $conditions {
        if {$form eq "short" && $name ni $short_conditions} continue
        if {[info exists only] && [llength $only] && $name ni $only} continue
        lappend out $name $c
    }
    return $out
}

# PROCESSES=tt,ss (a part of the full form, e.g. one process at a time): the
# form's processes cut to these; tt must be among them.
proc lab3::only_processes {list} {
    variable only_proc
    set only_proc {}
    if {$list eq ""} return
    foreach p [split $list ,] {
        if {$p ni [dict get $lab3::processes full]} {
            rp::fail BAD_INPUT "PROCESSES: unknown process '$p' (known: [dict get $lab3::processes full])"
        }
        lappend only_proc $p
    }
    if {"tt" ni $only_proc} { rp::fail BAD_INPUT "PROCESSES must include tt" }
}

# The processes of a form, tt first.
proc lab3::processes {form} {
    variable processes
    variable only_proc
    set out {}
    foreach p [dict get $processes $form] {
        if {[info exists only_proc] && [llength $only_proc] && $p ni $only_proc} continue
        lappend out $p
    }
    return $out
}

# CHIPS=n (a planted fault that fails its row on any sample): the form's first n chips.
proc lab3::only_chips {n} {
    variable nchips [population::chips_option $n 2]
}

proc lab3::sample {form} {
    variable full
    variable short
    variable nchips
    set s [expr {$form eq "full" ? $full : $short}]
    if {[info exists nchips] && $nchips ne "" && $nchips < [dict get $s chips]} { dict set s chips $nchips }
    set chips {}
    for {set k 0} {$k < [dict get $s chips]} {incr k} { lappend chips $k }
    # the challenges: the Lab 2 LFSR with its default seed (odd parity only)
    set ch [lrange [challenge::generate [dict get $full challenges]] 0 [expr {[dict get $s challenges] - 1}]]
    list $chips $ch
}

# A condition's text, naming the process, the temperature and the supply.
proc lab3::cond_text {name {process tt}} {
    variable conditions
    return "$process, [dict get $conditions $name text]"
}

# The population of one pair type on one process. tt is the typical population,
# whose folder and name stay the pair's; ss and ff are <pair>_<process>. Only the
# model section differs between processes: same chips, seeds, netlist, challenges
# and conditions.
proc lab3::pair_spec {pair out design form {process tt}} {
    variable pairs
    variable seed_base
    set p [dict get $pairs $pair]
    lassign [lab3::sample $form] chips challenges
    set dut [netlist::dut $pair [expr {$pair eq "puf_pair" ? $design : ""}] [file join $out net]]
    set sfx [expr {$process eq "tt" ? "" : "_$process"}]
    set spec [dict create name "[kit::key] $pair[expr {$process eq "tt" ? "" : " $process"}]" \
        dir [file join $out $pair$sfx] dut $dut chips $chips corner $process \
        seed_base $seed_base conditions [lab3::conditions $form] mode [dict get $p mode] \
        nper [dict get $lab3::nper $form] \
        ring_kind [dict get $p ring_kind] rise0 [dict get $p rise0] cross_frac [dict get $p cross_frac] \
        probes [dict get $p probes]]
    if {[dict get $p mode] eq "challenge"} {
        dict set spec challenges $challenges
    } else {
        dict set spec copies [llength $challenges]
        # slow rings (the header pair) start from a slower guess
        if {$pair eq "pair_gated"} { dict set spec f_guess_hz 100e6 } else { dict set spec f_guess_hz 500e6 }
    }
    population::spec $spec
}

# Drawn mismatch: the two rings of a chip differ device by device, chips differ
# (on each process's population).
proc lab3::mismatch_checks {kit probes spec {process tt}} {
    set pairs 0; set same 0
    dict for {chip ps} $probes {
        dict for {label pv} $ps {
            if {![string match xa.* $label]} continue
            set other xb.[string range $label 3 end]
            if {![dict exists $ps $other]} continue
            dict for {p v} $pv {
                incr pairs
                if {$v == [dict get $ps $other $p]} { incr same }
            }
        }
    }
    verdict::check lab3 $kit "mismatch: ring A vs ring B of a chip" "$process, drawn per device" \
        "$same of $pairs equal" "every device pair differs" [expr {$pairs > 0 && $same == 0}] \
        "delvto read back from each chip's simulator"
    set vals [dict create]
    dict for {chip ps} $probes { dict for {label pv} $ps { dict for {p v} $pv { dict lappend vals $label.$p $v } } }
    set dup 0; set n 0
    dict for {k vs} $vals { incr n [llength $vs]; incr dup [expr {[llength $vs] - [llength [lsort -unique -real $vs]]}] }
    verdict::check lab3 $kit "mismatch: chips differ" "$process, [dict size $probes] chips" \
        "$dup repeated of $n" "no value repeated" [expr {[dict size $probes] > 1 && $n > 0 && $dup == 0}]
}

proc lab3::run {opts} {
    variable noise_floor_pct
    set kit [kit::load [dict get $opts KIT]]
    spec::load
    verdict::reset
    set form [dict get $opts FORM]
    set run [dict get $opts RUN]
    set view [dict get $opts VIEW]
    if {$view ni {"" schematic}} {
        rp::fail BAD_INPUT "Lab 3 runs the schematic view; the extracted pair (VIEW=pex) is run through the same population by Lab 6"
    }
    # a hand-in replaces the 4T pair or a cell of it (the comparison pairs stay the reference's)
    netlist::check_design [dict get $opts DESIGN] puf_pair
    set compare [dict get $opts COMPARE]
    if {$compare eq ""} { set compare [expr {$form eq "full"}] }
    set cace [dict get $opts CACE]
    if {$cace eq ""} { set cace [expr {$form eq "full"}] }
    if {$cace && [info exists lab3::nchips] && $lab3::nchips ne ""} {
        rp::fail BAD_INPUT "the CACE datasheet is compared with the form's chips: CACE=1 with CHIPS= is not allowed"
    }
    if {$cace} { lab3cace::check_sources }
    set out [rp::build_dir $kit lab3 $run]
    set t0 [clock milliseconds]
    lassign [lab3::sample $form] chips challenges
    set procs [lab3::processes $form]
    rp::say "Lab 3 on $kit ($form form): [llength $chips] chips x [llength $challenges] challenges x [expr {[llength [lab3::conditions $form]]/2}] conditions x [llength $procs] process(es) ([join $procs {, }]), [rp::cores] parallel"

    # the 4T pair, one population per process (tt first: the typical population)
    set byproc [dict create]
    foreach pr $procs {
        set s [lab3::pair_spec puf_pair $out [dict get $opts DESIGN] $form $pr]
        set p [population::run $s]
        dict set byproc $pr [dict create spec $s pop $p]
        if {[llength [dict get $p failures]] == 0} { dict set byproc $pr summary [population::stats $s] }
    }
    set spec [dict get $byproc tt spec]
    set pop [dict get $byproc tt pop]
    set results [dict create puf_pair [dict get $byproc tt]]
    set failed [dict get $pop failures]
    if {$compare} {
        foreach pair {pair_conv pair_gated} {
            set s [lab3::pair_spec $pair $out "" $form]
            set p [population::run $s]
            dict set results $pair [dict create spec $s pop $p]
            if {[llength [dict get $p failures]] == 0} { dict set results $pair summary [population::stats $s] }
        }
    }
    set cres {}
    if {$cace && [llength $failed] == 0} {
        set cres [lab3::run_cace $kit $out [dict get $opts DESIGN] $spec $pop]
    }
    set wall [expr {([clock milliseconds] - $t0) / 1000.0}]

    # grading: the 4T pair's point figures against the specification table (the
    # sample's bit count and 95 % interval are printed beside a failing figure and
    # in the report; they never turn a figure outside the row into a pass)
    set nom "nominal ([lab3::cond_text nominal tt])"
    if {[llength $failed] > 0} {
        lassign [lindex $failed 0] chip code msg
        set cause "[llength $failed] of [llength $chips] chips failed"
        foreach row {uniqueness_pct uniformity_pct} {
            verdict::failure lab3 $kit $row [string map {_pct ""} $row] $nom $code $msg $cause
        }
    } else {
        set S [dict get $results puf_pair summary]
        verdict::figure lab3 $kit uniqueness_pct "uniqueness (eq. 13)" $nom [dict get $S uniqueness_pct] \
            [lab3::sampled_cause $S uniqueness_pct "chips too alike: rings not independent or mismatch not drawn per chip"]
        verdict::figure lab3 $kit uniformity_pct "uniformity (eq. 10)" $nom [dict get $S uniformity_pct] \
            [lab3::sampled_cause $S uniformity_pct "one ring systematically faster: the pair is not matched"]
    }
    # flips: every condition of every process against that process's own nominal
    # response (a chip's process is fixed)
    foreach pr $procs {
        set E [dict get $byproc $pr]
        set pf [dict get $E pop failures]
        foreach {c -} [lrange [lab3::conditions $form] 2 end] {
            set what "flips vs $pr nominal ($c)"
            if {[llength $pf] > 0} {
                lassign [lindex $pf 0] chip code msg
                verdict::failure lab3 $kit flips_corners_pct $what [lab3::cond_text $c $pr] $code $msg \
                    "[llength $pf] of [llength $chips] chips failed"
            } else {
                verdict::figure lab3 $kit flips_corners_pct $what [lab3::cond_text $c $pr] \
                    [dict get $E summary flips_pct.$c] \
                    [lab3::sampled_cause [dict get $E summary] flips_pct.$c "the environment reorders pairs closer than its shift"]
            }
        }
        if {[llength $pf] == 0} {
            lab3::mismatch_checks $kit [dict get $E pop probes] [dict get $E spec] $pr
        }
    }
    if {[llength $failed] == 0} {
        set med [dict get $S dfrel_abs_median_pct]
        verdict::check lab3 $kit "ring independence: median |Δf/f|" $nom [format "%.4f %%" $med] \
            [format "≥ %.3f %% (10x timing floor)" [expr {10 * $noise_floor_pct}]] \
            [expr {$med >= 10 * $noise_floor_pct}] "the two outputs must come from two rings"
    }
    if {[llength $cres]} { lab3::cace_verdicts $kit $cres }
    verdict::print "Lab 3 verdicts, $kit ($form form)"
    verdict::write_tsv [file join $out verdicts.tsv]
    lab3::write_report $kit $form $opts $results $byproc $wall $cres [file join $out report.md]
    rp::say [format "Lab 3 %s %s form: %.0f s wall; report %s" $kit $form $wall [file join $out report.md]]
    return [verdict::exit_code]
}

# A figure's sample beside its likely cause: the bits it is measured on and its
# 95 % Wilson interval (stats.py), e.g. "..., 18 bits, 95 % interval 19–60 %".
# A short sample whose interval still holds the row says so first: its point
# figure fails, and the likely cause is the sample's size until the full form
# shows the same; the physical cause follows.
proc lab3::sampled_cause {S key cause} {
    set n [dict get $S bits]
    if {![dict exists $S ci95_lo.$key]} { return "$cause ($n bits)" }
    set lo [dict get $S ci95_lo.$key]
    set hi [dict get $S ci95_hi.$key]
    set row [expr {[string match flips_pct.* $key] ? "flips_corners_pct" : $key}]
    lassign [spec::limit $row [kit::key]] min max
    if {($min eq "" || $hi >= $min) && ($max eq "" || $lo <= $max)} {
        return [format "%d bits, 95 %% interval %.0f–%.0f %%, which holds the row: likely the sample's size (the full form decides); if the full form fails too: %s" $n $lo $hi $cause]
    }
    format "%s (%d bits, 95 %% interval %.0f–%.0f %%)" $cause $n $lo $hi
}

# The same figure as report text: "5.56 % (95 % 1–26 %)".
proc lab3::sampled_text {S key} {
    if {![dict exists $S $key]} { return "-" }
    set t "[lab3::num $S $key] %"
    if {[dict exists $S ci95_lo.$key]} {
        append t [format " (95 %% %.0f–%.0f %%)" [dict get $S ci95_lo.$key] [dict get $S ci95_hi.$key]]
    }
    return $t
}

# ---------------------------------------------------------------- report
proc lab3::hist {out kind cond} {
    set f [file join $out hist.tsv]
    set rows {}
    if {![file exists $f]} { return {} }
    foreach line [lrange [split [string trim [rp::read_file $f]] \n] 1 end] {
        lassign [split $line \t] k c b n
        if {$k eq $kind && $c eq $cond} { lappend rows $b $n }
    }
    return $rows
}

proc lab3::bars {rows unit} {
    set max 1
    foreach {b n} $rows { if {$n > $max} { set max $n } }
    set t "```\n"
    foreach {b n} $rows {
        append t [format "%9s %s | %-40s %d\n" $b $unit [string repeat # [expr {int(round(40.0 * $n / $max))}]] $n]
    }
    append t "```\n"
}

proc lab3::num {S key {fmt "%.2f"}} {
    if {![dict exists $S $key]} { return "-" }
    set v [dict get $S $key]
    if {![string is double -strict $v]} { return $v }
    format $fmt $v
}

# The CACE datasheet (labs/lab3/cace): its chips are the population's first chips
# over the short form's challenges and conditions, so its per-chip figures must be
# those of the population's responses; the same subset goes through stats.py.
proc lab3::run_cace {kit out design spec pop} {
    rp::say "Lab 3 on $kit: CACE datasheet [lab3cace::yaml_name]"
    set t0 [clock milliseconds]
    set yaml [lab3cace::prepare [file join $out cace] $design]
    set r [lab3cace::run $yaml]
    dict set r wall_s [expr {([clock milliseconds] - $t0) / 1000.0}]
    set cs [lab3cace::spec]
    set keep [dict create]
    foreach c [dict get $cs chips] { dict set keep c$c 1 }
    foreach w [dict get $cs challenges] { dict set keep w$w 1 }
    foreach {n -} [dict get $cs conditions] { dict set keep k$n 1 }
    set sub {}
    foreach row [dict get $pop rows] {
        lassign $row chip slot cname
        if {[dict exists $keep c$chip] && [dict exists $keep w$slot] && [dict exists $keep k$cname]} { lappend sub $row }
    }
    set sdir [file join $out cace_subset]
    file mkdir $sdir
    set sspec [dict merge $spec [dict create dir $sdir conditions [dict get $cs conditions]]]
    population::write_tables $sspec $sub {}
    dict set r population [population::stats $sspec]
    dict set r chips [llength [dict get $cs chips]]
    return $r
}

proc lab3::cace_verdicts {kit r} {
    set rc [dict get $r rc]
    verdict::check lab3 $kit "CACE datasheet [lab3cace::yaml_name]" "[dict get $r chips] MC iterations" "exit $rc" "exit 0" \
        [expr {$rc == 0}] [dict get {0 "" 1 "CACE error (see cace.log)" 2 "a datasheet spec failed in CACE" 3 "CACE: unknown result" 4 "CACE cancelled"} [expr {min($rc,4)}]]
    set vals [dict get $r values]
    set P [dict get $r population]
    set ok [expr {[llength $vals] == [dict get $r chips]}]
    set diffs {}
    if {$ok} {
        foreach {k pk} [list uniformity uniformity_pct {*}[concat {*}[lmap c [lrange [dict keys [dict filter $P key flips_pct.*]] 0 end] {list flips_[lindex [split $c .] 1] $c}]]] {
            set sum 0
            foreach v $vals { set sum [expr {$sum + [dict get $v $k]}] }
            set cace_pct [expr {100.0 * $sum / [llength $vals]}]
            lappend diffs [format "%s %.2f/%.2f" $k $cace_pct [dict get $P $pk]]
            if {abs($cace_pct - [dict get $P $pk]) > 1e-6 * 100} { set ok 0 }
        }
    }
    verdict::check lab3 $kit "CACE reproduces the population" "chips 0-[expr {[dict get $r chips] - 1}], short sample" \
        [expr {$ok ? "equal" : "differs"}] "same per-chip figures" $ok [join $diffs {; }]
}

proc lab3::write_report {kit form opts results byproc wall cres path} {
    variable seed_base
    variable noise_floor_pct
    set P [dict get $results puf_pair]
    set spec [dict get $P spec]
    set pop [dict get $P pop]
    lassign [lab3::sample $form] chips challenges
    set conds [lab3::conditions $form]
    set procs [dict keys $byproc]
    set md "# Lab 3 results, $kit ($form form)\n\n"
    append md "Generated by `make lab3 KIT=$kit FORM=$form`"
    set given {}
    foreach k {DESIGN COMPARE CACE CONDITIONS CHIPS PROCESSES} { if {[dict exists $opts $k] && [dict get $opts $k] ne ""} { lappend given "$k=[dict get $opts $k]" } }
    if {[llength $given]} { append md " with [join $given { }]" }
    append md ". Monte Carlo of the RO PUF pair (design/common/xschem/puf_pair.sch) with per-device mismatch, "
    append md "one population per process: [join [lmap pr $procs {format "%s (model section %s)" $pr [kit::model_line $pr 1]}] {; }].\n\n"
    append md "- chips: [llength $chips] (chip k draws with `.option seed=[expr {$seed_base}]+k`, seeds $seed_base–[expr {$seed_base + [llength $chips] - 1}])\n"
    append md "- challenges: [llength $challenges] from the Lab 2 LFSR (x^25+x^22+1, seed $challenge::default_seed), MSB = ch\[24\]: [join $challenges {, }]\n"
    append md "- conditions: "
    set ct {}
    foreach {c d} $conds { lappend ct "$c ([dict get $d text])" }
    append md "[join $ct {; }]; the first is the reference response, on each process its own\n"
    append md "- processes: [join $procs {, }]; the same chips (seeds, netlist) on each, a chip's process fixed: flips are counted against the chip's nominal response on its own process\n"
    set npts [expr {[llength $challenges] * [llength $conds] / 2}]
    set sim 0; set reused 0; set pwall 0
    foreach pr $procs {
        incr sim [dict get $byproc $pr pop simulated]
        incr reused [dict get $byproc $pr pop reused]
        set pwall [expr {$pwall + [dict get $byproc $pr pop wall_s]}]
    }
    append md [format "- simulation: %d chips x %d process(es): %d simulated, %d kept from an earlier run; %d transients per chip and process (both rings in each), %d in all; %d parallel processes\n" \
        [llength $chips] [llength $procs] $sim $reused $npts [expr {$npts * [llength $chips] * [llength $procs]}] [rp::cores]]
    append md [format "- wall time of this run: 4T pair populations %.0f s; whole run (all pairs, CACE) %.0f s\n" $pwall $wall]
    foreach pr $procs {
        set runs [dict get $byproc $pr pop history]
        if {![llength $runs]} continue
        set tot 0
        foreach h $runs { set tot [expr {$tot + [dict get $h wall_s]}] }
        append md [format "- the 4T pair's %s chips were simulated in %d run(s), %.0f s of wall time in all: %s\n" $pr [llength $runs] $tot \
            [join [lmap h $runs {format "%s, %d chips in %.0f s on %d processes" [dict get $h date] [dict get $h simulated] [dict get $h wall_s] [dict get $h jobs]}] {; }]]
    }
    append md "\n"
    if {[dict exists $P summary]} {
        set S [dict get $P summary]
        append md "## Figures of the 4T pair\n\n"
        append md "Typical process (tt), nominal condition; [dict get $S bits] response bits. Each figure is graded as measured "
        append md "(the point figure against the row); the 95 % Wilson interval over the bits says how far a sample this size can be from the population's figure.\n\n"
        append md "| figure | value | equation |\n|---|---|---|\n"
        append md "| uniqueness (mean inter-chip HD) | [lab3::sampled_text $S uniqueness_pct]; sd [lab3::num $S uniqueness_sd_pct] %, range [lab3::num $S inter_hd_min_pct]–[lab3::num $S inter_hd_max_pct] % | An ultra-low power, reconfigurable, aging resilient RO PUF for IoT applications, eq. 13; A Novel Aging Tolerant RO-PUF for Low Power Application, eq. 9 |\n"
        append md "| uniformity (mean over chips) | [lab3::sampled_text $S uniformity_pct]; chips [lab3::num $S uniformity_chip_min_pct]–[lab3::num $S uniformity_chip_max_pct] % | A Novel Aging Tolerant RO-PUF for Low Power Application, eq. 10 |\n"
        append md "| bit aliasing (per challenge, over chips) | mean [lab3::num $S bit_aliasing_mean_pct] %, range [lab3::num $S bit_aliasing_min_pct]–[lab3::num $S bit_aliasing_max_pct] % | |\n"
        if {[dict exists $S flips_worst_pct]} {
            append md "| worst flips vs nominal (tt) | [lab3::num $S flips_worst_pct] % at [dict get $S flips_worst_condition] (reliability [lab3::num $S reliability_worst_pct] %) | A Novel Aging Tolerant RO-PUF for Low Power Application, eq. 6, 8; An ultra-low power, reconfigurable, aging resilient RO PUF for IoT applications, eq. 14 |\n"
        }
        append md "| pair frequency difference Δf/f = (fA-fB)/mean | mean [lab3::num $S dfrel_mean_pct %.3f] %, sd [lab3::num $S dfrel_sd_pct %.3f] %, median \\|Δf/f\\| [lab3::num $S dfrel_abs_median_pct %.3f] %, smallest [lab3::num $S dfrel_abs_min_pct %.4f] % | |\n"
        append md "| single-ring f_osc | mean [spec::fmt [dict get $S f_mean_hz] Hz], range [spec::fmt [dict get $S f_min_hz] Hz]–[spec::fmt [dict get $S f_max_hz] Hz]; mismatch sigma [lab3::num $S f_sigma_rel_pct %.3f] % | |\n"
        if {[dict exists $S close_bits]} {
            append md "| close bits (\\|Δf/f\\| at nominal below the largest environmental shift of that bit) | [dict get $S close_bits] of [dict get $S bits] ([lab3::num $S close_bits_pct] %); flipped at some condition: [dict get $S flipped_any_bits] (every one of them close: [expr {[dict get $S flips_not_close] == 0 ? "yes" : "no"}]) | |\n"
        }
        append md "\nTiming precision of the bench: Δf/f is resolved to about $noise_floor_pct % (labs/lab3/precision.tcl), "
        append md "[format %.0f [expr {[dict get $S dfrel_abs_median_pct] / $noise_floor_pct}]] times below the median |Δf/f|.\n\n"
        append md "## Reliability per condition and process\n\n"
        append md "Each process's flips are counted against the chip's nominal response (27 °C, nominal VDD) on that process. "
        append md "flips: the point figure, graded against the row, with its 95 % interval over [dict get $S bits] bits.\n\n"
        append md "| process | condition | flips (eq. 6) | reliability % (eq. 8) | worst chip flips % | flipped bits | rms shift of Δf/f % | mean f / f(nominal) |\n|---|---|---|---|---|---|---|---|\n"
        foreach pr $procs {
            if {![dict exists $byproc $pr summary]} {
                set f [lindex [dict get $byproc $pr pop failures] 0]
                append md "| $pr | [rp::failure_name [lindex $f 1]]: [lindex $f 2] |\n"
                continue
            }
            set Q [dict get $byproc $pr summary]
            foreach {c d} [lrange $conds 2 end] {
                append md "| $pr | $c ([dict get $d text]) | [lab3::sampled_text $Q flips_pct.$c] | [lab3::num $Q reliability_pct.$c] | [lab3::num $Q flips_chip_max_pct.$c] | [dict get $Q flipped_bits.$c] of [dict get $Q bits] | [lab3::num $Q shift_rms_pct.$c %.4f] | [lab3::num $Q f_ratio_mean.$c %.4f] |\n"
            }
        }
        if {[llength $procs] > 1} {
            append md "\nThe processes at their own nominal condition (reported; the table's uniqueness and uniformity rows are graded on tt):\n\n"
            append md "| process | uniqueness % | uniformity % | sd Δf/f % | median \\|Δf/f\\| % | mean f_osc | worst flips % | close bits % |\n|---|---|---|---|---|---|---|---|\n"
            foreach pr $procs {
                if {![dict exists $byproc $pr summary]} continue
                set Q [dict get $byproc $pr summary]
                append md "| $pr | [lab3::num $Q uniqueness_pct] | [lab3::num $Q uniformity_pct] | [lab3::num $Q dfrel_sd_pct %.3f] | [lab3::num $Q dfrel_abs_median_pct %.3f] | [spec::fmt [dict get $Q f_mean_hz] Hz] | [lab3::num $Q flips_worst_pct] ([lab3::num $Q flips_worst_condition %s]) | [lab3::num $Q close_bits_pct] |\n"
            }
        }
        set out [dict get $spec dir]
        append md "\n## Histograms (tt)\n\nInter-chip Hamming distance at the reference condition (pairs of chips; bits differing of [llength $challenges]):\n\n"
        append md [lab3::bars [lab3::hist $out inter_hd nominal] bits]
        foreach {c d} [lrange $conds 2 end] {
            append md "\nIntra-chip Hamming distance, $c vs nominal (chips; flipped bits of [llength $challenges]):\n\n"
            append md [lab3::bars [lab3::hist $out intra_hd $c] bits]
        }
        append md "\nRelative frequency difference of the pair at the reference condition (all chips and challenges; bin start):\n\n"
        append md [lab3::bars [lab3::hist $out dfrel_pct nominal] %]
        append md "\nThe data: `responses.tsv` (chip, challenge, condition, fA, fB, bit), `summary.tsv`, `hist.tsv`, `mismatch.tsv` in build/$kit/lab3/[dict get $opts RUN]/puf_pair/"
        append md "[join [lmap pr [lrange $procs 1 end] {format " (%s: puf_pair_%s/)" $pr $pr}] {}].\n"
    }
    # drawn mismatch of chip 0 and 1 (the same chip at every condition: tests/lab3.test)
    set probes [dict get $pop probes]
    if {[dict size $probes] > 0} {
        append md "\n## Drawn mismatch (read back from the simulator)\n\n| chip | device | parameter | value |\n|---|---|---|---|\n"
        foreach chip [lrange [lsort -integer [dict keys $probes]] 0 1] {
            dict for {label pv} [dict get $probes $chip] { dict for {p v} $pv { append md "| $chip | $label | $p | $v |\n" } }
        }
    }
    # comparison
    if {[dict size $results] > 1} {
        append md "\n## Comparison of the three pairs\n\nThe 4T pair gives its 16 bits from one pair under 16 challenges; the conventional and the "
        append md "NMOS-header RO PUFs have no challenge, so each of their 16 bits comes from its own pair (16 pairs per chip). Same chips (seeds), same conditions, typical process (tt).\n\n"
        set cols {{uniqueness_pct "uniqueness %"} {uniformity_pct "uniformity %"} {bit_aliasing_min_pct "bit aliasing min %"} {bit_aliasing_max_pct "bit aliasing max %"}}
        foreach {c -} [lrange $conds 2 end] { lappend cols [list flips_pct.$c "flips $c %"] }
        lappend cols {flips_worst_pct "worst flips %"} {dfrel_sd_pct "sd Δf/f %"} {close_bits_pct "close bits %"} {f_mean_hz "mean f_osc"} {f_sigma_rel_pct "f mismatch sigma %"}
        append md "| pair | [join [lmap c $cols {lindex $c 1}] { | }] | wall s |\n|[string repeat ---| [expr {[llength $cols] + 2}]]\n"
        foreach pair {puf_pair pair_conv pair_gated} {
            if {![dict exists $results $pair]} continue
            set R [dict get $results $pair]
            set label [dict get $lab3::pairs $pair label]
            if {![dict exists $R summary]} {
                set f [lindex [dict get $R pop failures] 0]
                append md "| $label | [rp::failure_name [lindex $f 1]]: [lindex $f 2] |\n"
                continue
            }
            set S [dict get $R summary]
            set cells {}
            foreach c $cols {
                set k [lindex $c 0]
                if {$k eq "f_mean_hz"} { lappend cells [spec::fmt [dict get $S $k] Hz] } else { lappend cells [lab3::num $S $k] }
            }
            append md "| $label | [join $cells { | }] | [format %.0f [dict get $R pop wall_s]] |\n"
        }
    }
    if {[llength $cres]} {
        append md "\n## CACE datasheet\n\n`cace cace/[lab3cace::yaml_name] -s schematic` (labs/lab3/cace/), [dict get $cres chips] Monte Carlo iterations "
        append md "(chips 0–[expr {[dict get $cres chips] - 1}], the short form's challenges and conditions), exit status [dict get $cres rc], [format %.0f [dict get $cres wall_s]] s. "
        append md "Per iteration: the chip's uniformity and flips (fractions; CACE averages them and holds the averages to the table).\n\n"
        set names [dict keys [lindex [dict get $cres values] 0]]
        append md "| iteration | [join $names { | }] |\n|[string repeat ---| [expr {[llength $names] + 1}]]\n"
        set i 0
        foreach v [dict get $cres values] {
            incr i
            append md "| $i | [join [lmap n $names {format %.4g [dict get $v $n]}] { | }] |\n"
        }
    }
    # what this run left out, by name (never silently)
    set skipped {}
    if {![dict exists $results pair_conv]} { lappend skipped "the comparison pairs (conventional, NMOS-header; COMPARE=1)" }
    if {![llength $cres]} { lappend skipped "the CACE datasheet (CACE=1)" }
    set cmiss {}
    foreach {c d} $lab3::conditions { if {![dict exists $conds $c]} { lappend cmiss "$c ([dict get $d text])" } }
    if {[llength $cmiss]} { lappend skipped "the conditions [join $cmiss {, }] (FORM=full)" }
    set pmiss {}
    foreach pr [dict get $lab3::processes full] { if {$pr ni $procs} { lappend pmiss $pr } }
    if {[llength $pmiss]} { lappend skipped "the process populations [join $pmiss {, }] (FORM=full)" }
    if {[llength $skipped]} { append md "\nNot run in this run: [join $skipped {; }].\n" }
    # the speed benchmark, if it was run on this kit
    set bench [file join $::rp::root build $kit lab3 bench summary.tsv]
    if {[file exists $bench]} {
        set B [population::read_summary $bench]
        append md "\n## Speed (labs/lab3/bench_speed.tcl, run [dict get $B date])\n\n"
        append md "Same sub-population ([dict get $B chips] chips x [dict get $B challenges] challenges x [dict get $B conditions] conditions, both rings) both ways, [dict get $B jobs] parallel processes:\n\n"
        set cpu [dict exists $B cpu_ratio]
        append md "| way | wall s | transients/s (wall) |[expr {$cpu ? { CPU s |} : {}}]\n|---|---|---|[expr {$cpu ? {---|} : {}}]\n"
        append md "| one ngspice process per point (fixed window, default solver) | [dict get $B naive_s] | [dict get $B naive_rate] |[expr {$cpu ? " [dict get $B naive_cpu_s] |" : {}}]\n"
        append md "| population engine (one process per chip) | [dict get $B engine_s] | [dict get $B engine_rate] |[expr {$cpu ? " [dict get $B engine_cpu_s] |" : {}}]\n"
        append md "\nThroughput ratio: **[expr {$cpu ? "[dict get $B cpu_ratio]x in CPU seconds, " : {}}][dict get $B ratio]x in wall time** (goal 5x; on a machine shared with other work the CPU figure is the fair one). Bits agree: [dict get $B bits_agree]; largest difference of Δf/f between the two ways: [dict get $B max_ddf_pct] %.\n"
    }
    append md "
## Verdicts

[verdict::markdown]"
    rp::write_file $path $md
}

# run as a script (not when sourced by the benchmark or the precision study)
if {[file normalize [info script]] eq [file normalize $::argv0]} {
    rp::main {
        set opts [rp::options $argv {KIT sky130A FORM short DESIGN "" VIEW "" RUN reference COMPARE "" CACE "" CONDITIONS "" CHIPS "" PROCESSES ""}]
        lab3::only_conditions [dict get $opts CONDITIONS]
        lab3::only_processes [dict get $opts PROCESSES]
        lab3::only_chips [dict get $opts CHIPS]
        exit [lab3::run $opts]
    }
}
