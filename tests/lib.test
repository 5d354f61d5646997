# Unit tests of the shared library: parsing, named failures, kit layer, faults.
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. lib rp.tcl]
set cases [file join [file dirname [file normalize [info script]]] cases]

proc errname {script} {
    if {[catch {uplevel 1 $script} msg opts]} { return [rp::failure_name [dict get $opts -errorcode]] }
    return "no error"
}

test parse-ok {a complete run reads back its values} -body {
    set r [spice::parse "x\n@RP f 1.5e8\n@RP i 2e-5\n@RPEND\n" 0 log]
    list [dict get $r status] [spice::value $r f] [spice::value $r i]
} -result {ok 1.5e8 2e-5}

test parse-unset {a measurement left at the preset sentinel is MEAS_FAILED, not a number} -body {
    set r [spice::parse "@RP t_1 $spice::UNSET\n@RPEND\n" 0 log]
    errname {spice::value $r t_1}
} -result MEAS_FAILED

test parse-missing-key {a key never printed is MEAS_FAILED} -body {
    errname {spice::value [spice::parse "@RPEND\n" 0 log] f}
} -result MEAS_FAILED

test parse-nonnumber {a value that is not a number is MEAS_FAILED} -body {
    errname {spice::value [spice::parse "@RP f nan(x)\n@RPEND\n" 0 log] f}
} -result MEAS_FAILED

test parse-nonfinite {NaN, infinity and an overflowing value are MEAS_FAILED, never a number (NaN would make any arithmetic on it an error of the flow's own)} -body {
    lmap v {nan NaN inf -Inf 1e400} { errname {spice::value [spice::parse "@RP f $v\n@RPEND\n" 0 log] f} }
} -result {MEAS_FAILED MEAS_FAILED MEAS_FAILED MEAS_FAILED MEAS_FAILED}

test parse-nonconvergence {a convergence message is NON_CONVERGENCE whatever else was printed} -body {
    set r [spice::parse "Error: Timestep too small; time = 1e-9\n@RP f 1\n@RPEND\n" 0 log]
    list [dict get $r failure] [errname {spice::value $r f}]
} -result {NON_CONVERGENCE NON_CONVERGENCE}

test parse-noise-node {a singular matrix at a model's internal noise node is benign only in a run that completed} -body {
    set w "Warning: singular matrix:  check node n.xdut.xa.xs\[10\].xm3.nsg13_lv_pmos#NOI"
    set done [spice::parse "$w\n@RP f 1\n@RPEND\n" 0 log]
    set cut [spice::parse "$w\n@RP f 1\n" 1 log]
    set other [spice::parse "Warning: singular matrix:  check node xdut.n\[3\]\n@RP f 1\n@RPEND\n" 0 log]
    list [dict get $done status] [spice::value $done f] [dict get $cut failure] [dict get $other failure]
} -result {ok 1 NON_CONVERGENCE NON_CONVERGENCE}

test parse-solved-singular {a singular matrix that the operating point then solved by stepping is benign only in a run that completed} -body {
    set w "Warning: singular matrix:  check node xdut.xa.xdc\[0\].m\n\nNote: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed"
    set done [spice::parse "$w\n@RP f 1\n@RPEND\n" 0 log]
    set cut [spice::parse "$w\n@RP f 1\n" 1 log]
    set failed [spice::parse "Warning: singular matrix:  check node xdut.xa.xdc\[0\].m\nWarning: Dynamic gmin stepping failed\n@RP f 1\n@RPEND\n" 0 log]
    list [dict get $done status] [spice::value $done f] [dict get $cut failure] [dict get $failed failure]
} -result {ok 1 NON_CONVERGENCE NON_CONVERGENCE}

test parse-no-end {a run that stopped before its end marker is SIM_ERROR} -body {
    dict get [spice::parse "@RP f 1\n" 1 log] failure
} -result SIM_ERROR

test parse-timeout {a run killed by its time limit is SIM_ERROR} -body {
    dict get [spice::parse "@RP f 1\n" 124 log] failure
} -result SIM_ERROR

# ngspice's stdout reaches the runner through a pipe in blocks while its stderr
# notes ("Starting dynamic gmin stepping") are written at once: merged, a note
# lands inside a printed value. A stand-in simulator that writes a note between
# the two halves of a value line must read back whole, the note kept in the log.
test run-streams-apart {a simulator's stderr never tears a printed value} -body {
    kit::load sky130A
    set dir [rp::build_dir test run_streams]
    set bin [file join $dir bin]
    file mkdir $bin
    rp::write_file [file join $bin ngspice] "#!/bin/sh\nprintf '@RP f 1.5'\necho 'Note: on stderr' 1>&2\nprintf 'e8\\n@RPEND\\n'\n"
    file attributes [file join $bin ngspice] -permissions 0755
    set keep $::env(PATH)
    set ::env(PATH) $bin:$keep
    try {
        set r [dict get [spice::run_all [list [dict create name t dir [file join $dir run] deck "* streams\n.end\n"]] streams] t]
    } finally {
        set ::env(PATH) $keep
    }
    list [spice::value $r f] [regexp {(?n)^Note: on stderr$} [rp::read_file [dict get $r log]]]
} -result {1.5e8 1}

# The time limit of a run is CPU time: a run that computes past it is stopped and
# named (SIM_ERROR, timed out), never read; waiting for a core does not count. The
# deck can never finish (an endless control loop, no @RPEND), so the outcome is
# the same on any machine: on a fast one the 1 CPU-second limit stops it, on one
# so loaded that it gets less than a tenth of a core the wall-clock backstop (ten
# times the limit) does, and both are the same SIM_ERROR. No speed of the machine
# can make it end or pass.
test run-cpu-limit {a simulation that never ends is stopped by its CPU-time limit and named SIM_ERROR, timed out} -body {
    kit::load sky130A
    set deck "* endless\nR1 a 0 1k\nV1 a 0 1\n.control\nwhile 1\nend\necho \"@RPEND\"\n.endc\n.end\n"
    set r [dict get [spice::run_all [list [dict create name t dir [rp::build_dir test run_cpu] deck $deck timeout_s 1]] limit] t]
    list [dict get $r status] [dict get $r failure] [string match "*timed out*" [dict get $r message]]
} -result {fail SIM_ERROR 1}

# Every simulation evaluates its models on one thread (the run folder's .spiceinit):
# ngspice's default two OpenMP threads spin while they wait, and with more runs than
# cores a run then burns many times its CPU time. Both kits.
test run-one-thread {every simulator run uses one model-evaluation thread, on both kits} -body {
    set out {}
    foreach kit [kit::known] {
        kit::load $kit
        set deck "* threads\nR1 a 0 1k\nV1 a 0 1\n.control\nop\necho \"@RP threads \$num_threads\"\necho \"@RPEND\"\n.endc\n.end\n"
        set r [dict get [spice::run_all [list [dict create name t dir [rp::build_dir test run_threads $kit] deck $deck]] threads] t]
        lappend out [spice::value $r threads]
    }
    set out
} -result {1 1}

test population-netlist-sum {a chip kept from an earlier run is kept only for the same design: the deck carries the netlist's checksum, included files too} -body {
    set d [file join [tcltest::temporaryDirectory] rp_sum]
    file delete -force $d; file mkdir $d
    rp::write_file [file join $d sub.spice] ".subckt a x\nM1 x x 0 0 n W=1\n.ends\n"
    rp::write_file [file join $d top.spice] ".include \"sub.spice\"\n"
    set s1 [population::netlist_sum [file join $d top.spice]]
    set s1b [population::netlist_sum [file join $d top.spice]]
    rp::write_file [file join $d sub.spice] ".subckt a x\nM1 x x 0 0 n W=2\n.ends\n"
    set s2 [population::netlist_sum [file join $d top.spice]]
    file delete -force $d
    list [expr {$s1 eq $s1b}] [expr {$s1 ne $s2}]
} -result {1 1}

test kit-unknown {an unknown kit is BAD_INPUT} -body {
    errname {kit::load nokit}
} -result BAD_INPUT

test kit-missing-root {no PDK_ROOT is KIT_MISSING} -body {
    set keep $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
    set e [errname {kit::load sky130A}]
    set ::env(PDK_ROOT) $keep
    set e
} -result KIT_MISSING

test kit-missing-dir {a PDK_ROOT without the kit is KIT_MISSING} -body {
    set keep $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [file join $::cases no_such_pdk_root]
    set e [errname {kit::load ihp-sg13g2}]
    set ::env(PDK_ROOT) $keep
    set e
} -result KIT_MISSING

test kit-model-lines {each kit gives its own corner and mismatch sections} -body {
    kit::load sky130A
    set a [kit::model_line ss 1]
    kit::load ihp-sg13g2
    list [string match "*sky130.lib.spice\" ss_mm" $a] [kit::model_line ff 0] [errname {kit::model_line xx}]
} -result {1 {.lib cornerMOSlv.lib mos_ff} BAD_INPUT}

test kit-device-units {device lines follow each kit's unit style} -body {
    kit::load sky130A
    set a [kit::device n M1 d g s b 0.42 0.15]
    set pa [kit::parse_device $a]
    kit::load ihp-sg13g2
    set b [kit::device p M2 d g s b 0.84 0.13]
    list [lrange $pa 1 end] [lrange [kit::parse_device $b] 1 end] [string match "*w=0.84u l=0.13u*" $b]
} -result {{n 0.42 0.15} {p 0.84 0.13} 1}

test kit-spiceinit {a run folder gets the kit's spice init file as .spiceinit} -body {
    kit::load ihp-sg13g2
    set d [kit::prepare_run_dir [rp::build_dir test spiceinit]]
    list [file exists [file join $d .spiceinit]] [dict get [kit::spice_env] PDK]
} -result {1 ihp-sg13g2}

test options-digits {an option name may hold digits after its first letter} -body {
    dict get [rp::options {LAB3_RUN=full} {LAB3_RUN reference}] LAB3_RUN
} -result full

test options-bad {malformed front-door arguments are BAD_INPUT} -body {
    list [errname {rp::options {KIT} {KIT a}}] [errname {rp::options {FOO=1} {KIT a}}] \
         [errname {rp::options {FORM=long} {FORM short}}]
} -result {BAD_INPUT BAD_INPUT BAD_INPUT}

test seed-invalid {an invalid seed is refused before it reaches the simulator} -body {
    kit::load sky130A
    errname {spice::deck t {corner tt temp_c 27 seed -3} {} ""}
} -result BAD_INPUT

test fault-resize {a resize edit scales exactly one device width, in both kits' styles} -body {
    set out {}
    foreach k {sky130A ihp-sg13g2} {
        kit::load $k
        set t [rp::read_file [netlist::reference_sch stage4t]]
        regexp {name=M2\s[^\}]*?\m[Ww]=([0-9.]+)u?\s} $t -> w2
        regexp {name=M1\s[^\}]*?\m[Ww]=([0-9.]+)u?\s} $t -> w1
        set t2 [fault::resize $t M2 10]
        regexp {name=M2\s[^\}]*?\m[Ww]=([0-9.]+)u?\s} $t2 -> w2b
        regexp {name=M1\s[^\}]*?\m[Ww]=([0-9.]+)u?\s} $t2 -> w1b
        lappend out [expr {abs($w2b - 10 * $w2) < 1e-9}] [expr {$w1b == $w1}]
    }
    lappend out [errname {fault::resize $t M9 2}]
} -result {1 1 1 1 BAD_INPUT}

test netlist-missing-symbol {a schematic with a missing symbol is NETLIST_ERROR, not a silently empty cell} -body {
    kit::load sky130A
    errname {netlist::xschem [file join $cases missing_symbol.sch] [rp::build_dir test netlist]}
} -result NETLIST_ERROR

test netlist-empty-subckt {a subcircuit with no elements is NETLIST_ERROR} -body {
    errname {netlist::check_subckts ".subckt a x y\n.ends\n" test}
} -result NETLIST_ERROR

test netlist-pin-mismatch {a design lacking a pin the bench needs is BAD_INPUT} -body {
    errname {netlist::instance X1 ring {en out vdd} {en en out out vdd vdd vss 0}}
} -result BAD_INPUT

test initial-state {the 4T ring starts with exactly one wavefront: n[k+1] = n[k] xor ch[k]} -body {
    set nodes [ringbench::initial_nodes ring4t 0000000000000000000000111]
    list [dict get $nodes n\[0\]] [dict get $nodes n\[1\]] [dict get $nodes n\[2\]] [dict get $nodes n\[3\]] [dict get $nodes n\[25\]]
} -result {0 1 0 1 1}

# DESIGN=: the cells of each top are read from the reference schematics; a hand-in
# is taken only when it replaces one of the tops or a cell under one of them.
proc handin_copy {kit cell as {sym 1}} {
    set d [rp::build_dir test handin $kit [expr {$sym ? "with_sym" : "no_sym"}]]
    file mkdir $d
    set from [netlist::reference_sch $cell]
    file copy -force $from [file join $d $as.sch]
    file delete -force [file join $d $as.sym]
    if {$sym} { file copy -force [file rootname $from].sym [file join $d $as.sym] }
    file join $d $as.sch
}

test netlist-cells-under {the cells under each top, read from the reference schematics, on both kits: kit devices and pins are not cells} -body {
    set out {}
    foreach kit {sky130A ihp-sg13g2} {
        kit::load $kit
        lappend out [netlist::cells_under ring4t] [netlist::cells_under ring_gated] [netlist::cells_under sram8x8] [netlist::cells_under stage4t]
    }
    set out
} -result {{cbdrv inv nand2 nor2 stage4t} {header inv} {sram6t sram_row8} {} {cbdrv inv nand2 nor2 stage4t} {header inv} {sram6t sram_row8} {}}

test netlist-design-replaces {a hand-in named after a top or a cell under it is taken, and the tops it changes are named; one named after none is BAD_INPUT} -body {
    kit::load sky130A
    set rings {ring4t ring_conv ring_gated}
    list [netlist::check_design [handin_copy sky130A stage4t stage4t] $rings] \
        [netlist::check_design [handin_copy sky130A inv inv] $rings] \
        [netlist::check_design [handin_copy sky130A header header] $rings] \
        [netlist::check_design [handin_copy sky130A ring_conv ring_conv 0] $rings] \
        [netlist::check_design "" $rings] \
        [errname {netlist::check_design [handin_copy sky130A stage4t my_stage] $rings}] \
        [errname {netlist::check_design [handin_copy sky130A ring_conv ring_conv] ring4t}] \
        [errname {netlist::check_design [handin_copy sky130A sram6t sram6t] $rings}]
} -result {ring4t {ring4t ring_conv ring_gated} ring_gated ring_conv {} BAD_INPUT BAD_INPUT BAD_INPUT}

test netlist-design-symbol {a hand-in of a cell placed inside a top needs its symbol beside it; a top needs none; a missing file is BAD_INPUT} -body {
    kit::load ihp-sg13g2
    list [errname {netlist::check_design [handin_copy ihp-sg13g2 stage4t stage4t 0] ring4t}] \
        [netlist::check_design [handin_copy ihp-sg13g2 ring4t ring4t 0] ring4t] \
        [errname {netlist::check_design [handin_copy ihp-sg13g2 ring4t ring4t 0] {ring4t puf_pair}}] \
        [errname {netlist::check_design /nonexistent/stage4t.sch ring4t}]
} -result {BAD_INPUT ring4t BAD_INPUT BAD_INPUT}

cleanupTests
