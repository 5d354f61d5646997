# Lab 3 CACE datasheet of the RO PUF pair's Monte Carlo statistics, one per kit
# (labs/lab3/cace/):
#   puf_pair_mc_<kit>.yaml      the datasheet: per Monte Carlo iteration (chip) the
#                               uniformity of its response and its flips at the two
#                               extreme conditions, averaged over the iterations and
#                               held to the frozen table; Δf/f of the first challenge
#                               as a histogram plot
#   puf_pair_mc_tb_<kit>.sch    its xschem testbench template: the population bench
#                               of lib/population.tcl for one chip (the short form's
#                               challenges and conditions), seed from the iteration
# Both are generated from this file (tclsh labs/lab3/cace/generate.tcl); a test
# compares the committed files with what this file generates.
#
# What CACE can express here: a statistic that is an average over iterations of a
# per-chip figure: uniformity (eq. 10, mean over chips) and flips (eq. 6, mean over
# chips). Uniqueness (eq. 13) is a mean over pairs of chips, which CACE's per-run
# results cannot form: the Tcl grader holds it (labs/lab3/lab.tcl).
#
# Iteration k (1..N) draws with .option seed = seed_base + k - 1: the datasheet's
# chips are the population's chips 0..N-1, so CACE must reproduce the lab's
# short-form figures exactly (the lab checks this when it runs the datasheet).
namespace eval lab3cace {
    variable here [file dirname [file normalize [info script]]]
    # a failed chip writes this: outside every limit, so it fails its spec
    variable unset 1e30
}

proc lab3cace::dir {} { variable here; file join $here cace }
proc lab3cace::yaml_name {} { return puf_pair_mc_[kit::key].yaml }
proc lab3cace::template_name {} { return puf_pair_mc_tb_[kit::key].sch }

# The population of the datasheet: the short form's challenges and conditions.
proc lab3cace::spec {} {
    lassign [lab3::sample short] chips challenges
    population::spec [dict create name cace dir /nonexistent dut {puf_pair.spice puf_pair {}} chips $chips \
        challenges $challenges conditions [lab3::conditions short] nper [dict get $lab3::nper short] \
        probes {} seed_base $lab3::seed_base]
}

proc lab3cace::iterations {} { llength [dict get [lab3cace::spec] chips] }

# Setup code block: models, DUT, bench sources and the starting-state switches of
# lib/population.tcl (the pair itself is the symbol in the schematic).
proc lab3cace::setup_text {} {
    set spec [lab3cace::spec]
    set mm [kit::model_line tt 1]
    set lib [kit::get model_lib]
    if {[file pathtype $lib] ne "absolute" && [string first / $lib] >= 0} {
        set mm [format [kit::get model_fmt] "[cace::ph PDK_ROOT]/[cace::ph PDK]/$lib" [dict get [kit::get mm_corners] tt]]
    }
    set t [list "* RO pair Monte Carlo bench (lib/population.tcl): chip = iteration - 1" $mm \
        ".include [cace::ph DUT_path]" ".temp 27" \
        ".option seed=CACE\[CACE\\{mc_iter\\} + [expr {$lab3::seed_base - 1}]\]"]
    # the population's bench lines, without its pair instance (the symbol here);
    # challenge sources drive the bus nets of the symbol
    foreach line [population::bench_sources $spec] {
        if {[regexp {^Vch(\d+) ch\d+ (.*)$} $line -> k rest]} { set line "Vch$k ch\[$k\] $rest" }
        lappend t $line
    }
    lappend t [population::options $spec]
    join $t \n
}

# Control block: the population's control for one chip, then the chip's figures.
proc lab3cace::control_text {} {
    variable unset
    set spec [lab3cace::spec]
    set points [population::points $spec]
    set C [list .control]
    lappend C {*}[population::control $spec 0 $points adaptive lab3cace::after_point]
    set conds [dict get $spec conditions]
    set nch [llength [dict get $spec challenges]]
    set bits [lmap ci [lsort -integer -unique [lmap p $points {lindex $p 0}]] {format "\$cb_${ci}_0"}]
    lappend C "* the chip's figures as fractions (the datasheet's unit % scales its limits by 0.01):"
    lappend C "* uniformity (eq. 10) and flips vs nominal (eq. 6)"
    lappend C "let uniformity = ([join $bits { + }]) / $nch"
    set names {}
    for {set k 1} {$k < [llength $conds] / 2} {incr k} {
        set c [lindex $conds [expr {2*$k}]]
        set terms {}
        for {set ci 0} {$ci < $nch} {incr ci} { lappend terms "abs(\$cb_${ci}_$k - \$cb_${ci}_0)" }
        lappend C "let flips_$c = ([join $terms { + }]) / $nch"
        lappend names flips_$c
    }
    lappend C "let dfrel = \$cd_0_0"
    lappend C "* a failed point: every figure fails"
    lappend C "if \$cfail > 0" "  let uniformity = $unset"
    foreach n $names { lappend C "  let $n = $unset" }
    lappend C "  let dfrel = $unset" "end"
    lappend C "echo \$&uniformity [join [lmap n $names {format "\$&%s" $n}] { }] \$&dfrel > [cace::ph simpath]/[cace::ph filename]_[cace::ph N].data"
    lappend C .endc
    set C [linsert $C 1 "set cfail = 0"]
    join $C \n
}

# After each point: keep its bit (ring A faster) and Δf/f in shell variables, which
# outlive the point's plot; a failed point sets cfail.
proc lab3cace::after_point {ci ki} {
    set a ppf_c${ci}_k${ki}_s0_a
    set b ppf_c${ci}_k${ki}_s0_b
    list "if ($a < 0) | ($b < 0)" "  set cfail = 1" "end" \
        "set cb_${ci}_$ki = 0" "if $a > $b" "  set cb_${ci}_$ki = 1" "end" \
        "let pp_d = 2 * ($a - $b) / ($a + $b)" "set cd_${ci}_$ki = \"\$&pp_d\""
}

proc lab3cace::template {} {
    set s [list "v {xschem version=3.4.5 file_version=1.2}" "G {}" "K {}" "V {}" "S {}" "E {}"]
    lappend s "T {puf_pair Monte Carlo CACE bench ([kit::key]): one chip per iteration} -400 -340 0 0 0.4 0.4 {}"
    lappend s "T {generated by labs/lab3/cace.tcl: edit that, then tclsh labs/lab3/cace/generate.tcl} -400 -300 0 0 0.25 0.25 {}"
    lappend s "C {puf_pair.sym} 0 0 0 0 {name=xdut}"
    lappend s "C {lab_pin.sym} -80 -30 0 0 {name=l1 sig_type=std_logic lab=en}"
    lappend s "C {lab_pin.sym} -80 -10 0 0 {name=l2 sig_type=std_logic lab=ch\[24:0\]}"
    lappend s "C {lab_pin.sym} 80 -30 0 1 {name=l3 sig_type=std_logic lab=oa0}"
    lappend s "C {lab_pin.sym} 80 -10 0 1 {name=l4 sig_type=std_logic lab=ob0}"
    lappend s "C {lab_pin.sym} 80 10 0 1 {name=l5 sig_type=std_logic lab=vdd}"
    lappend s "C {lab_pin.sym} 80 30 0 1 {name=l6 sig_type=std_logic lab=GND}"
    lappend s "C {code.sym} -400 100 0 0 {name=SETUP only_toplevel=false value=\"[cace::attr [lab3cace::setup_text]]\"}"
    lappend s "C {code.sym} 0 100 0 0 {name=CONTROL only_toplevel=false value=\"[cace::attr [lab3cace::control_text]]\"}"
    return "[join $s \n]\n"
}


proc lab3cace::datasheet {} {
    set kit [kit::key]
    set spec [lab3cace::spec]
    lassign [spec::limit uniformity_pct $kit] umin umax
    lassign [spec::limit flips_corners_pct $kit] - fmax
    set conds [dict get $spec conditions]
    set n [lab3cace::iterations]
    set y "# CACE datasheet of the RO PUF pair's Monte Carlo statistics, $kit.\n"
    append y "# Generated by labs/lab3/cace.tcl from spec/spec.tcl (the frozen table) and lib/population.tcl;\n"
    append y "# regenerate with: tclsh labs/lab3/cace/generate.tcl. Run by make lab3 CACE=1 (and the full form)\n"
    append y "# in a project folder it prepares in build/<kit>/lab3/<run>/cace (xschem/puf_pair.sch + .sym beside cace/).\n"
    append y "name: puf_pair\n"
    append y "description: RO PUF pair of two 4T-XOR rings, $n Monte Carlo chips (mismatch), challenges [join [dict get $spec challenges] {, }]\n"
    append y "PDK: $kit\ncace_format: 5.2\n\n"
    append y "authorship:\n  designer: ring-proctor\n  license: Apache 2.0\n\n"
    append y "paths:\n  root: ..\n  schematic: xschem\n  netlist: netlist\n  runs: runs\n  templates: cace\n  documentation: docs\n\n"
    append y "pins:\n"
    foreach {p d desc} {en input "enable, high = run" ch[24:0] input "challenge, 1 = inverting stage" outa output "ring A output" outb output "ring B output" vdd inout "supply" vss inout "ground"} {
        append y "  $p:\n    description: $desc\n    type: [expr {$p in {vdd vss} ? "power" : "signal"}]\n    direction: $d\n"
    }
    append y "\ndefault_conditions:\n"
    append y "  vdd:\n    description: supply voltage\n    display: VDD\n    unit: V\n    typical: [cace::num [kit::vdd_v]]\n"
    append y "  corner:\n    description: process corner (with per-device mismatch)\n    display: Corner\n    typical: tt\n"
    append y "  temperature:\n    description: reference temperature (the bench sets each condition itself)\n    display: Temp\n    unit: °C\n    typical: 27\n\n"
    append y "parameters:\n  pair_population:\n"
    append y "    display: RO pair Monte Carlo\n"
    append y "    description: per chip (iteration) the uniformity of its response over the challenges and its flips against 27 °C nominal; averaged over the chips\n"
    append y "    spec:\n"
    append y "      uniformity:\n        display: uniformity (paper 001 eq. 10, mean over chips)\n        unit: '%'\n"
    append y "        minimum:\n          value: [cace::num $umin]\n          calculation: average\n"
    append y "        maximum:\n          value: [cace::num $umax]\n          calculation: average\n"
    set vars {uniformity}
    for {set k 1} {$k < [llength $conds] / 2} {incr k} {
        set c [lindex $conds [expr {2*$k}]]
        append y "      flips_$c:\n        display: flips vs nominal at [dict get [lindex $conds [expr {2*$k+1}]] text] (paper 001 eq. 6, mean over chips)\n        unit: '%'\n"
        append y "        maximum:\n          value: [cace::num $fmax]\n          calculation: average\n"
        lappend vars flips_$c
    }
    append y "      dfrel:\n        display: Δf/f of the pair, challenge 1, nominal\n        unit: '%'\n        typical:\n          value: any\n"
    lappend vars dfrel
    append y "    tool:\n      ngspice:\n        template: [lab3cace::template_name]\n"
    append y "        collate: mc_iter\n        format: ascii\n        suffix: .data\n        variables: \[[join $vars {, }]\]\n"
    append y "    plot:\n      dfrel_histogram:\n        type: histogram\n        xaxis: dfrel\n"
    append y "    conditions:\n      mc_iter:\n        description: Monte Carlo iteration (chip = iteration - 1)\n"
    append y "        enumerate: \[[join [lmap c [dict get $spec chips] {expr {$c + 1}}] {, }]\]\n"
    return $y
}

proc lab3cace::sources {} {
    list [lab3cace::yaml_name] [lab3cace::datasheet] [lab3cace::template_name] [lab3cace::template]
}
proc lab3cace::write_sources {} { cace::write_sources [lab3cace::dir] [lab3cace::sources] }
proc lab3cace::check_sources {} { cace::check_sources [lab3cace::dir] [lab3cace::sources] labs/lab3/cace/generate.tcl }

# A CACE project folder for the pair (reference or DESIGN): returns the datasheet path.
proc lab3cace::prepare {dir design} {
    lab3cace::check_sources
    cace::prepare $dir puf_pair $design [lab3cace::dir] [lab3cace::yaml_name] [lab3cace::template_name]
}

# Run the datasheet. Returns {rc .. log .. values {{uniformity .. flips_hot .. ..} ..}}
# one dict per iteration, in iteration order (fractions, not %).
proc lab3cace::run {yaml} {
    lassign [cace::run $yaml] rc log run
    set names {uniformity}
    foreach {c -} [lrange [dict get [lab3cace::spec] conditions] 2 end] { lappend names flips_$c }
    lappend names dfrel
    dict create rc $rc log $log values [cace::values $run pair_population $names]
}
