# Lab 2 CACE datasheet of the 4T ring, one per kit (labs/lab2/cace/):
#   ring4t_<kit>.yaml      the datasheet: f_osc, enabled current and idle leakage at
#                          the typical and the two extreme graded conditions, limits
#                          from the frozen specification table
#   ring4t_tb_<kit>.sch    its xschem testbench template (the ring bench of
#                          lib/ringbench.tcl written for CACE)
# Both are generated from this file (tclsh labs/lab2/cace/generate.tcl) so that the
# limits and the bench cannot drift from spec/spec.tcl and lib/ringbench.tcl; a test
# compares the committed files with what this file generates.
#
# CACE wants a project folder: xschem/<dut>.sch + .sym beside cace/. The lab makes
# one in build/ at run time (lab2cace::prepare): it copies the reference ring4t
# schematic and symbol from design/ and writes an xschemrc that puts the design
# folders (and a DESIGN override) on xschem's library path. Nothing of the kits is
# copied: the testbench names the kit's model library through CACE{PDK_ROOT}.
namespace eval lab2cace {
    variable here [file dirname [file normalize [info script]]]
    # a measured variable starts at this value: a failed measurement stays there,
    # outside every limit (f_osc above its maximum, currents above theirs), so a
    # failed measurement fails its spec. Zero would not do: CACE skips the limit
    # check of a result that is exactly 0.
    variable unset 1e30
    variable params {ring_typ ring_slow ring_fast}
    # a datasheet bench and the Tcl ring bench (lib/ringbench.tcl) at the same challenge
    # and condition agree within this fraction (f_osc, enabled current)
    variable bench_tol 0.02
}

# The device under test of a ring datasheet. The bench, the datasheet's electrical
# parameters and the reading of CACE's results are written for a DUT described by:
#   cell       the xschem cell (xschem/<cell>.sch + .sym in the CACE project)
#   source     the lab folder whose cace.tcl generates the files (named in the template)
#   rings      {suffix path out} per ring: the suffix of its result names (fosc<suffix>),
#              the instance path of its loop nodes inside the DUT (xdut.<path>n[k]) and
#              its output net
#   params     the parameter names of the three graded conditions (typ, slow, fast)
#   variables  the results the bench writes, in order
#   specs      {name display description unit limit} per result; limit is the
#              specification row that holds it (fosc, ienab, iidle) or "" (reported)
#   what       the display of the parameters ("<what> at <condition>")
#   pdesc      the description of the parameters
# A DUT with more than one ring on one supply pin holds its currents per ring as the
# pair's VDD current divided by the number of rings (ienab, iidle), and reports the
# whole (ienab_all, iidle_all).
proc lab2cace::ring4t_dut {} {
    variable params
    dict create cell ring4t source labs/lab2 rings {{"" "" out}} params $params \
        variables {fosc ienab iidle} \
        specs {
            {fosc "f_osc" "oscillation frequency" MHz fosc}
            {ienab "I enabled" "average VDD current while running" uA ienab}
            {iidle "I idle" "VDD current with en=0" nA iidle}
        } \
        what ring4t pdesc "f_osc, enabled current (whole periods) and idle leakage (en=0)"
}

# The challenge the datasheet runs: the LFSR's first 19-ones word (Lab 2 also runs
# it in its own bench, so the two can be compared).
proc lab2cace::challenge {} { lindex [challenge::generate 1 19] 0 }

# {param cond} for the three graded conditions of the short form.
proc lab2cace::conditions {{dut ""}} {
    if {$dut eq ""} { set dut [lab2cace::ring4t_dut] }
    set out {}
    foreach p [dict get $dut params] c [ringbench::conditions short] { lappend out $p $c }
    return $out
}

proc lab2cace::dir {} { variable here; file join $here cace }
proc lab2cace::yaml_name {} { return ring4t_[kit::key].yaml }
proc lab2cace::template_name {} { return ring4t_tb_[kit::key].sch }

# The .lib line of the kit with the corner left to CACE.
proc lab2cace::model_line {} {
    set sec [dict get [kit::get corners] tt]
    regsub {tt$} $sec [cace::ph corner] sec
    set lib [kit::get model_lib]
    if {[file pathtype $lib] ne "absolute" && [string first / $lib] >= 0} {
        set lib "[cace::ph PDK_ROOT]/[cace::ph PDK]/$lib"
    }
    format [kit::get model_fmt] $lib $sec
}

# Text of the code block: models, DUT, challenge sources and initial state.
proc lab2cace::setup_text {challenge {dut ""}} {
    if {$dut eq ""} { set dut [lab2cace::ring4t_dut] }
    set vdd [cace::ph vdd]
    set t [list [lab2cace::model_line] ".include [cace::ph DUT_path]" ".temp [cace::ph temperature]"]
    lappend t "* challenge $challenge ([challenge::ones $challenge] inverting stages), MSB = ch\[24\]"
    for {set k 24} {$k >= 0} {incr k -1} {
        set b [string index $challenge [expr {24 - $k}]]
        lappend t "Vch$k ch\[$k\] 0 [expr {$b ? $vdd : 0}]"
    }
    set ic {}
    foreach r [dict get $dut rings] {
        foreach {n v} [ringbench::initial_nodes ring4t $challenge] {
            lappend ic "v(xdut.[lindex $r 1]$n)=[expr {$v ? $vdd : 0}]"
        }
    }
    lappend t "* one wavefront[expr {[llength [dict get $dut rings]] > 1 ? " per ring" : ""}]: every loop node set, walking the loop from n\[0\]=0"
    lappend t ".ic [join $ic { }]"
    join $t \n
}

# The control block: the measurement of lib/ringbench.tcl (edges after settling,
# whole periods, swing check) with every result preset to the failing value.
proc lab2cace::control_text {{dut ""}} {
    variable unset
    if {$dut eq ""} { set dut [lab2cace::ring4t_dut] }
    set rings [dict get $dut rings]
    set nr [llength $rings]
    set vdd [cace::ph vdd]
    set settle $ringbench::settle_s
    set tstop [expr {$settle + [ringbench::window_s]}]
    set cross "CACE\[$ringbench::cross_frac*$vdd\]"
    set t [list ".control" [kit::one_thread_line]]
    foreach v [dict get $dut variables] { lappend t "let $v = $unset" }
    foreach r $rings {
        set s [lindex $r 0]
        lappend t "let n_per$s = 0" "let t_last$s = 0"
        for {set k 1} {$k <= $ringbench::max_rises} {incr k} { lappend t "let t${s}_$k = -1" }
    }
    lappend t "tran 5p $tstop 0 $ringbench::tmax_s"
    set first 1
    foreach r $rings {
        lassign $r s path out
        for {set k 1} {$k <= $ringbench::max_rises} {incr k} {
            lappend t "meas tran t${s}_$k when v($out)=$cross rise=$k td=$settle"
            lappend t "if t${s}_$k > 0" "  let t_last$s = t${s}_$k" "  let n_per$s = [expr {$k - 1}]" "end"
        }
        lappend t "meas tran v_hi$s max v($out) from=$settle" "meas tran v_lo$s min v($out) from=$settle"
        lappend t "let swing$s = v_hi$s - v_lo$s"
        lappend t "* no oscillation (swing below [expr {int($ringbench::swing_frac*100)}] % of VDD or fewer than $ringbench::min_periods whole period(s)): results stay failing"
        lappend t "if swing$s > CACE\[$ringbench::swing_frac*$vdd\]" "  if n_per$s > [expr {$ringbench::min_periods - 1}]"
        if {$first} {
            # the supply current over whole periods of the first ring (identical rings
            # without mismatch run in step: whole periods of every ring)
            lappend t "    meas tran i_avg avg i(vvdd) from=\$&t${s}_1 to=\$&t_last$s"
        }
        lappend t "    let fosc$s = n_per$s / (t_last$s - t${s}_1)"
        if {$first && $nr == 1} {
            lappend t "    let ienab = -i_avg"
        } elseif {$first} {
            lappend t "    let ienab_all = -i_avg" "    let ienab = ienab_all / $nr"
        }
        lappend t "  end" "end"
        set first 0
    }
    lappend t "* idle: en low, every stage a buffer (paper 000 Fig. 6(c))"
    lappend t "alter ven dc=0" "op"
    if {$nr == 1} {
        lappend t "let iidle = -i(vvdd)"
    } else {
        lappend t "let iidle_all = -i(vvdd)" "let iidle = iidle_all / $nr"
    }
    set echo [lmap v [dict get $dut variables] { string cat "\$&" $v }]
    lappend t "echo [join $echo { }] > [cace::ph simpath]/[cace::ph filename]_[cace::ph N].data"
    lappend t ".endc"
    join $t \n
}

# The DUT's pins from its symbol, in symbol order: {name x y}.
proc lab2cace::symbol_pins {sym} {
    set out {}
    foreach l [split [rp::read_file $sym] \n] {
        if {[regexp {^B 5 (\S+) (\S+) (\S+) (\S+) \{name=([^\s\x7d]+)} $l -> x1 y1 x2 y2 name]} {
            lappend out [list $name [expr {round(($x1 + $x2) / 2.0)}] [expr {round(($y1 + $y2) / 2.0)}]]
        }
    }
    return $out
}

proc lab2cace::template {challenge {dut ""}} {
    if {$dut eq ""} { set dut [lab2cace::ring4t_dut] }
    set cell [dict get $dut cell]
    set src [dict get $dut source]
    set s [list "v {xschem version=3.4.5 file_version=1.2}" "G {}" "K {}" "V {}" "S {}" "E {}"]
    lappend s "T {$cell CACE bench ([kit::key]): f_osc, enabled current, idle leakage} -400 -340 0 0 0.4 0.4 {}"
    lappend s "T {generated by $src/cace.tcl: edit that, then tclsh $src/cace/generate.tcl} -400 -300 0 0 0.25 0.25 {}"
    # supply and enable: ideal bench sources outside the ring
    lappend s "C {vsource.sym} -400 0 0 0 {name=Vvdd value=[cace::ph vdd] savecurrent=false}"
    lappend s "C {lab_pin.sym} -400 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}"
    lappend s "C {gnd.sym} -400 30 0 0 {name=l2 lab=GND}"
    lappend s "C {vsource.sym} -280 0 0 0 {name=Ven value=[cace::ph vdd] savecurrent=false}"
    lappend s "C {lab_pin.sym} -280 -30 0 0 {name=l3 sig_type=std_logic lab=en}"
    lappend s "C {gnd.sym} -280 30 0 0 {name=l4 lab=GND}"
    # the block under test, a label on every pin of its symbol (vss on ground)
    lappend s "C {$cell.sym} 0 0 0 0 {name=xdut}"
    set n 5
    foreach p [lab2cace::symbol_pins [file rootname [netlist::reference_sch $cell]].sym] {
        lassign $p name x y
        set lab [expr {$name eq "vss" ? "GND" : $name}]
        lappend s "C {lab_pin.sym} $x $y 0 [expr {$x > 0}] {name=l$n sig_type=std_logic lab=$lab}"
        incr n
    }
    lappend s "C {code.sym} -400 100 0 0 {name=SETUP only_toplevel=false value=\"[cace::attr [lab2cace::setup_text $challenge $dut]]\"}"
    lappend s "C {code.sym} 0 100 0 0 {name=CONTROL only_toplevel=false value=\"[cace::attr [lab2cace::control_text $dut]]\"}"
    return "[join $s \n]\n"
}


# The datasheet's default conditions (vdd, corner, temperature).
proc lab2cace::default_conditions {} {
    set y "default_conditions:\n"
    append y "  vdd:\n    description: supply voltage\n    display: VDD\n    unit: V\n    typical: [cace::num [kit::vdd_v]]\n"
    append y "  corner:\n    description: process corner\n    display: Corner\n    typical: tt\n"
    append y "  temperature:\n    description: ambient temperature\n    display: Temp\n    unit: °C\n    typical: 27\n"
    return $y
}

# The electrical parameters of a DUT at the three graded conditions (entries of the
# datasheet's parameters:); limits from the specification table.
proc lab2cace::electrical_params {dut template} {
    set kit [kit::key]
    set vnom [kit::vdd_v]
    lassign [spec::limit f_osc_hz $kit] fmin fmax
    lassign [spec::limit i_enabled_a $kit] - imax
    lassign [spec::limit i_idle_a $kit] - lmax
    set y ""
    foreach {p c} [lab2cace::conditions $dut] {
        set corner [dict get $c corner]
        set vdd [cace::num [expr {$vnom * [dict get $c vdd_scale]}]]
        set typical [expr {$corner eq "tt" && [dict get $c temp_c] == 27 && [dict get $c vdd_scale] == 1.0}]
        append y "  $p:\n    display: [dict get $dut what] at [ringbench::cond_name $c]\n"
        append y "    description: [dict get $dut pdesc]\n"
        append y "    spec:\n"
        foreach sp [dict get $dut specs] {
            lassign $sp name display desc unit limit
            append y "      $name:\n        display: $display\n        description: $desc\n        unit: $unit\n"
            switch -- $limit {
                fosc {
                    append y "        minimum:\n          value: [cace::num [expr {$fmin / 1e6}]]\n"
                    append y "        maximum:\n          value: [cace::num [expr {$fmax / 1e6}]]\n"
                }
                ienab { append y "        maximum:\n          value: [cace::num [expr {$imax / 1e-6}]]\n" }
                iidle {
                    if {$typical} {
                        append y "        maximum:\n          value: [cace::num [expr {$lmax / 1e-9}]]\n"
                    } else {
                        append y "        # the row holds 27 °C only (every corner and VDD, spec/spec.tcl i_idle_a, Lab 2): reported here\n"
                        append y "        typical:\n          value: any\n"
                    }
                }
                default { append y "        typical:\n          value: any\n" }
            }
        }
        append y "    tool:\n      ngspice:\n        template: $template\n"
        append y "        format: ascii\n        suffix: .data\n        variables: \[[join [dict get $dut variables] {, }]\]\n"
        append y "    conditions:\n"
        append y "      vdd:\n        typical: $vdd\n      corner:\n        typical: $corner\n"
        append y "      temperature:\n        typical: [dict get $c temp_c]\n"
    }
    return $y
}

# The datasheet; limits from the specification table.
proc lab2cace::datasheet {} {
    set kit [kit::key]
    set y "# CACE datasheet of the 25-stage 4T-XOR ring (ring4t), $kit.\n"
    append y "# Generated by labs/lab2/cace.tcl from spec/spec.tcl (the frozen table) and lib/ringbench.tcl;\n"
    append y "# regenerate with: tclsh labs/lab2/cace/generate.tcl. Run by make lab2 in a project folder it\n"
    append y "# prepares in build/<kit>/lab2/<run>/cace (xschem/ring4t.sch + .sym beside cace/).\n"
    append y "name: ring4t\n"
    append y "description: 25-stage configurable 4T-XOR ring oscillator (paper 000), challenge [lab2cace::challenge]\n"
    append y "PDK: $kit\ncace_format: 5.2\n\n"
    append y "authorship:\n  designer: ring-proctor\n  license: Apache 2.0\n\n"
    append y "paths:\n  root: ..\n  schematic: xschem\n  netlist: netlist\n  runs: runs\n  templates: cace\n  documentation: docs\n\n"
    append y "pins:\n"
    foreach {p d desc} {en input "enable, high = run" ch[24:0] input "challenge, 1 = inverting stage" out output "ring output (buffered)" vdd inout "supply" vss inout "ground"} {
        append y "  $p:\n    description: $desc\n    type: [expr {$p in {vdd vss} ? "power" : "signal"}]\n    direction: $d\n"
    }
    append y "\n[lab2cace::default_conditions]\n"
    append y "parameters:\n"
    append y [lab2cace::electrical_params [lab2cace::ring4t_dut] [lab2cace::template_name]]
    return $y
}

# The committed files {name text ..}; written by generate.tcl, checked before a run.
proc lab2cace::sources {} {
    list [lab2cace::yaml_name] [lab2cace::datasheet] [lab2cace::template_name] [lab2cace::template [lab2cace::challenge]]
}
proc lab2cace::write_sources {} { cace::write_sources [lab2cace::dir] [lab2cace::sources] }
proc lab2cace::check_sources {} { cace::check_sources [lab2cace::dir] [lab2cace::sources] labs/lab2/cace/generate.tcl }

# Prepare a CACE project folder in dir for the ring (reference, or DESIGN); a
# challenge other than the datasheet's rewrites the testbench's stimulus (used to
# prove that a failed measurement fails). Returns the datasheet path.
proc lab2cace::prepare {dir design {challenge ""}} {
    lab2cace::check_sources
    set tb ""
    if {$challenge ne ""} {
        challenge::check_form $challenge
        set tb [lab2cace::template $challenge]
    }
    cace::prepare $dir ring4t $design [lab2cace::dir] [lab2cace::yaml_name] [lab2cace::template_name] "" $tb
}

# Run cace on a prepared datasheet. Returns {rc .. log .. run .. values {param {var value ..}}}
# (run: the run folder this call made). params: which parameters (default all); dut: whose
# results to read (default the ring); source: the netlist source; log: the log file name.
proc lab2cace::run {yaml {params ""} {dut ""} {source schematic} {logname cace.log}} {
    if {$dut eq ""} { set dut [lab2cace::ring4t_dut] }
    lassign [cace::run $yaml [dict create source $source params $params log $logname plot 0]] rc log run
    set values [dict create]
    foreach p [dict get $dut params] {
        set v [cace::values $run $p [dict get $dut variables]]
        if {[llength $v] == 1} { dict set values $p [lindex $v 0] }
    }
    dict create rc $rc log $log run $run values $values
}

# The row of CACE's summary for a named result of a parameter: "Pass"/"Fail", or "".
proc lab2cace::summary_status {log} {
    set text [rp::read_file $log]
    list [regexp -all {\mPass\M} $text] [regexp -all {\mFail\M} $text]
}
