# Lab 5 CACE datasheet of the PUF pair beside a toggling aggressor, one per kit
# (labs/lab5/cace/):
#   puf_pair_supply_<kit>.yaml     the datasheet: per Monte Carlo iteration (chip) the
#                                  added flips of the reference plan (separate rail +
#                                  decap) and of the shared rail, and the ratio change of
#                                  the first challenge; the plan's added flips averaged over
#                                  the chips and held to the frozen table's
#                                  flips_aggressor_pct row
#   puf_pair_supply_tb_<kit>.sch   its xschem testbench: the pair symbol on the rail network
#                                  of labs/lab5/lab.tcl, the decap cell's netlist, the
#                                  aggressor chain and the population's control for one chip
# Both are generated from this file (tclsh labs/lab5/cace/generate.tcl); a test compares
# the committed files with what this file generates.
#
# Iteration k (1..N) draws with .option seed = 7300 + k - 1; the pair is the testbench's
# instance and the decap and the standard cells come after it (the code block follows
# the instances), the order of the lab's decks: the datasheet's
# chips are the lab's chips 0..N-1 and must reproduce the short form's figures exactly
# (the lab checks this when it runs the datasheet with CACE=1).
namespace eval lab5cace {
    variable here [file dirname [file normalize [info script]]]
    # a failed chip writes this: outside every limit, so it fails its spec
    variable unset 1e30
}

proc lab5cace::dir {} { variable here; file join $here cace }
proc lab5cace::yaml_name {} { return puf_pair_supply_[kit::key].yaml }
proc lab5cace::template_name {} { return puf_pair_supply_tb_[kit::key].sch }

# The population of the datasheet: the short form, the reference plan.
proc lab5cace::spec {} {
    set plan [lab5::read_plan $lab5::plan_file]
    # no mismatch probes: xschem would read their "@" as attribute references
    set s [lab5::main_spec /nonexistent {puf_pair.spice puf_pair {}} {decap.spice decap {vdd vss}} short $plan]
    dict set s probes {}
    return $s
}

proc lab5cace::iterations {} { llength [dict get [lab5cace::spec] chips] }

# Setup code block: models, DUT, the population's sources and starting-state
# switches, the rail network, the aggressor (the pair and the decap are symbols).
proc lab5cace::setup_text {} {
    set spec [lab5cace::spec]
    set t [cace::population_setup $spec "PUF pair beside a toggling aggressor (labs/lab5/lab.tcl)" $lab5::seed_base]
    # the decap cell (its netlist from design/<kit>/xschem/decap.sch, written here: CACE
    # netlists the testbench with the kit's symbol path only), then the aggressor and
    # its operating-point hint, in the lab's order after the pair
    set d [netlist::dut decap "" [rp::build_dir [kit::key] lab5 cace_sources]]
    foreach line [split [string trim [rp::read_file [lindex $d 0]]] \n] {
        if {![string match {\*\**} $line]} { lappend t $line }
    }
    foreach line [lab5::bench_after $d] {
        if {[string match "*.include*decap*" $line]} continue
        set line [string map [list [kit::path stdcell_spice] "[cace::ph PDK_ROOT]/[cace::ph PDK]/[kit::get stdcell_spice]"] $line]
        lappend t $line
    }
    lappend t [population::options $spec]
    join $t \n
}

# Control block: the population's control for one chip, then the chip's figures.
proc lab5cace::control_text {} {
    variable unset
    set spec [lab5cace::spec]
    set points [population::points $spec]
    set C [list .control "set cfail = 0"]
    lappend C {*}[population::control $spec 0 $points adaptive lab5cace::after_point]
    set conds [dict get $spec conditions]
    set k [dict create]
    set i 0
    foreach {name -} $conds { dict set k $name $i; incr i }
    set nch [llength [dict get $spec challenges]]
    lappend C "* the chip's figures as fractions (the datasheet's unit % scales its limits by 0.01):"
    lappend C "* added flips = flips(on) - flips(off) against the enrolment, plan and shared rail"
    foreach {fig off on} {added_flips_plan pl_off pl_on added_flips_shared sh_off sh_on} {
        set terms {}
        for {set ci 0} {$ci < $nch} {incr ci} {
            set e "\$cb_${ci}_[dict get $k enroll]"
            lappend terms "abs(\$cb_${ci}_[dict get $k $on] - $e) - abs(\$cb_${ci}_[dict get $k $off] - $e)"
        }
        lappend C "let $fig = ([join $terms { + }]) / $nch"
    }
    lappend C "let ratio_change_shared = \$cr_0_[dict get $k sh_on] / \$cr_0_[dict get $k sh_off] - 1"
    lappend C "if \$cfail > 0" "  let added_flips_plan = $unset" "  let added_flips_shared = $unset" "  let ratio_change_shared = $unset" "end"
    lappend C "echo \$&added_flips_plan \$&added_flips_shared \$&ratio_change_shared > [cace::ph simpath]/[cace::ph filename]_[cace::ph N].data"
    lappend C .endc
    join $C \n
}

# After each point: keep its bit (ring A faster) and fA/fB in shell variables, which
# outlive the point's plot; a failed point sets cfail.
proc lab5cace::after_point {ci ki} {
    set a ppf_c${ci}_k${ki}_s0_a
    set b ppf_c${ci}_k${ki}_s0_b
    list "if ($a < 0) | ($b < 0)" "  set cfail = 1" "end" \
        "set cb_${ci}_$ki = 0" "if $a > $b" "  set cb_${ci}_$ki = 1" "end" \
        "let pp_r = $a / $b" "set cr_${ci}_$ki = \"\$&pp_r\""
}

proc lab5cace::template {} {
    set s [list "v {xschem version=3.4.5 file_version=1.2}" "G {}" "K {}" "V {}" "S {}" "E {}"]
    lappend s "T {puf_pair beside a toggling aggressor, CACE bench ([kit::key]): one chip per iteration} -400 -340 0 0 0.4 0.4 {}"
    lappend s "T {generated by labs/lab5/cace.tcl: edit that, then tclsh labs/lab5/cace/generate.tcl} -400 -300 0 0 0.25 0.25 {}"
    lappend s "T {pins vp/gp: the pair's supply at the end of the rail network (code block SETUP)} -400 -270 0 0 0.25 0.25 {}"
    lappend s "C {puf_pair.sym} 0 0 0 0 {name=xdut}"
    lappend s "C {lab_pin.sym} -80 -30 0 0 {name=l1 sig_type=std_logic lab=en}"
    lappend s "C {lab_pin.sym} -80 -10 0 0 {name=l2 sig_type=std_logic lab=ch\[24:0\]}"
    lappend s "C {lab_pin.sym} 80 -30 0 1 {name=l3 sig_type=std_logic lab=oa0}"
    lappend s "C {lab_pin.sym} 80 -10 0 1 {name=l4 sig_type=std_logic lab=ob0}"
    lappend s "C {lab_pin.sym} 80 10 0 1 {name=l5 sig_type=std_logic lab=vp}"
    lappend s "C {lab_pin.sym} 80 30 0 1 {name=l6 sig_type=std_logic lab=gp}"
    lappend s "C {code.sym} -400 100 0 0 {name=SETUP only_toplevel=false value=\"[cace::attr [lab5cace::setup_text]]\"}"
    lappend s "C {code.sym} 0 100 0 0 {name=CONTROL only_toplevel=false value=\"[cace::attr [lab5cace::control_text]]\"}"
    return "[join $s \n]\n"
}


proc lab5cace::datasheet {} {
    set kit [kit::key]
    set spec [lab5cace::spec]
    lassign [spec::limit flips_aggressor_pct $kit] - fmax
    set n [lab5cace::iterations]
    set y "# CACE datasheet of the RO PUF pair beside a toggling standard-cell aggressor, $kit.\n"
    append y "# Generated by labs/lab5/cace.tcl from spec/spec.tcl (the frozen table), labs/lab5/lab.tcl and\n"
    append y "# lib/population.tcl; regenerate with: tclsh labs/lab5/cace/generate.tcl. Run by make lab5 CACE=1\n"
    append y "# (and the full form) in a project folder it prepares in build/<kit>/lab5/<run>/cace.\n"
    append y "name: puf_pair\n"
    append y "description: RO PUF pair on a resistive metal1 rail beside [dict get $lab5::aggressor stages] x [dict get [kit::get stdcell_aggressor] cell] toggling at [expr {[dict get $lab5::aggressor f_hz] / 1e6}] MHz; $n Monte Carlo chips (mismatch), challenges [join [dict get $spec challenges] {, }]\n"
    append y "PDK: $kit\ncace_format: 5.2\n\n"
    append y "authorship:\n  designer: ring-proctor\n  license: Apache 2.0\n\n"
    append y "paths:\n  root: ..\n  schematic: xschem\n  netlist: netlist\n  runs: runs\n  templates: cace\n  documentation: docs\n\n"
    append y "pins:\n"
    foreach {p d desc} {en input "enable, high = run" ch[24:0] input "challenge, 1 = inverting stage" outa output "ring A output" outb output "ring B output" vdd inout "supply" vss inout "ground"} {
        append y "  $p:\n    description: $desc\n    type: [expr {$p in {vdd vss} ? "power" : "signal"}]\n    direction: $d\n"
    }
    append y "\ndefault_conditions:\n"
    append y "  vdd:\n    description: supply voltage at the ideal source behind the package\n    display: VDD\n    unit: V\n    typical: [cace::num [kit::vdd_v]]\n"
    append y "  corner:\n    description: process corner (with per-device mismatch)\n    display: Corner\n    typical: tt\n"
    append y "  temperature:\n    description: temperature\n    display: Temp\n    unit: °C\n    typical: 27\n\n"
    append y "parameters:\n  supply_rejection:\n"
    append y "    display: PUF pair beside a toggling aggressor\n"
    append y "    description: per chip (iteration) the added flips (flips with the aggressor on minus off, against the enrolled response) of the reference plan (separate rail + MOS decap) and of the shared rail; averaged over the chips\n"
    append y "    spec:\n"
    append y "      added_flips_plan:\n        display: added flips, separate rail + decap (mean over chips)\n        unit: '%'\n"
    append y "        maximum:\n          value: [cace::num $fmax]\n          calculation: average\n"
    append y "      added_flips_shared:\n        display: added flips, shared rail (reported)\n        unit: '%'\n        typical:\n          value: any\n          calculation: average\n"
    append y "      ratio_change_shared:\n        display: change of fA/fB, shared rail, aggressor on vs off, challenge 1\n        unit: '%'\n        typical:\n          value: any\n"
    append y "    tool:\n      ngspice:\n        template: [lab5cace::template_name]\n"
    append y "        collate: mc_iter\n        format: ascii\n        suffix: .data\n        variables: \[added_flips_plan, added_flips_shared, ratio_change_shared\]\n"
    append y "    conditions:\n      mc_iter:\n        description: Monte Carlo iteration (chip = iteration - 1)\n"
    append y "        enumerate: \[[join [lmap c [dict get $spec chips] {expr {$c + 1}}] {, }]\]\n"
    return $y
}

proc lab5cace::sources {} {
    list [lab5cace::yaml_name] [lab5cace::datasheet] [lab5cace::template_name] [lab5cace::template]
}
proc lab5cace::write_sources {} { cace::write_sources [lab5cace::dir] [lab5cace::sources] }
proc lab5cace::check_sources {} { cace::check_sources [lab5cace::dir] [lab5cace::sources] labs/lab5/cace/generate.tcl }

# A CACE project folder for the pair (reference or DESIGN): returns the datasheet path.
# A DESIGN named decap.sch replaces the decap cell: its folder goes first on the path.
proc lab5cace::prepare {dir design} {
    lab5cace::check_sources
    set decap [expr {$design ne "" && [file rootname [file tail $design]] eq "decap"}]
    cace::prepare $dir puf_pair [expr {$decap ? "" : $design}] [lab5cace::dir] [lab5cace::yaml_name] \
        [lab5cace::template_name] [expr {$decap ? [file dirname [file normalize $design]] : ""}]
}

# Run the datasheet. Returns {rc .. log .. values {{added_flips_plan .. ..} ..}}, one
# dict per iteration in iteration order (fractions, not %).
proc lab5cace::run {yaml} {
    lassign [cace::run $yaml] rc log run
    dict create rc $rc log $log values [cace::values $run supply_rejection {added_flips_plan added_flips_shared ratio_change_shared}]
}
