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
}

# The challenge the datasheet runs: the LFSR's first 19-ones word (Lab 2 also runs
# it in its own bench, so the two can be compared).
proc lab2cace::challenge {} { lindex [challenge::generate 1 19] 0 }

# {param cond} for the three graded conditions of the short form.
proc lab2cace::conditions {} {
    variable params
    set out {}
    foreach p $params c [ringbench::conditions short] { lappend out $p $c }
    return $out
}

proc lab2cace::dir {} { variable here; file join $here cace }
proc lab2cace::yaml_name {} { return ring4t_[kit::key].yaml }
proc lab2cace::template_name {} { return ring4t_tb_[kit::key].sch }

# xschem escapes braces inside attribute values.
proc lab2cace::ph {name} { return "CACE\\{$name\\}" }

# The .lib line of the kit with the corner left to CACE.
proc lab2cace::model_line {} {
    set sec [dict get [kit::get corners] tt]
    regsub {tt$} $sec [lab2cace::ph corner] sec
    set lib [kit::get model_lib]
    if {[file pathtype $lib] ne "absolute" && [string first / $lib] >= 0} {
        set lib "[lab2cace::ph PDK_ROOT]/[lab2cace::ph PDK]/$lib"
    }
    format [kit::get model_fmt] $lib $sec
}

# Text of the code block: models, DUT, challenge sources and initial state.
proc lab2cace::setup_text {challenge} {
    set vdd [lab2cace::ph vdd]
    set t [list [lab2cace::model_line] ".include [lab2cace::ph DUT_path]" ".temp [lab2cace::ph temperature]"]
    lappend t "* challenge $challenge ([challenge::ones $challenge] inverting stages), MSB = ch\[24\]"
    for {set k 24} {$k >= 0} {incr k -1} {
        set b [string index $challenge [expr {24 - $k}]]
        lappend t "Vch$k ch\[$k\] 0 [expr {$b ? $vdd : 0}]"
    }
    set ic {}
    foreach {n v} [ringbench::initial_nodes ring4t $challenge] {
        lappend ic "v(xdut.$n)=[expr {$v ? $vdd : 0}]"
    }
    lappend t "* one wavefront: every loop node set, walking the loop from n\[0\]=0"
    lappend t ".ic [join $ic { }]"
    join $t \n
}

# The control block: the measurement of lib/ringbench.tcl (edges after settling,
# whole periods, swing check) with every result preset to the failing value.
proc lab2cace::control_text {} {
    variable unset
    set vdd [lab2cace::ph vdd]
    set settle $ringbench::settle_s
    set tstop [expr {$settle + [ringbench::window_s]}]
    set cross "CACE\[$ringbench::cross_frac*$vdd\]"
    set t [list ".control" "let fosc = $unset" "let ienab = $unset" "let iidle = $unset" \
        "let n_per = 0" "let t_last = 0"]
    for {set k 1} {$k <= $ringbench::max_rises} {incr k} { lappend t "let t_$k = -1" }
    lappend t "tran 5p $tstop 0 $ringbench::tmax_s"
    for {set k 1} {$k <= $ringbench::max_rises} {incr k} {
        lappend t "meas tran t_$k when v(out)=$cross rise=$k td=$settle"
        lappend t "if t_$k > 0" "  let t_last = t_$k" "  let n_per = [expr {$k - 1}]" "end"
    }
    lappend t "meas tran v_hi max v(out) from=$settle" "meas tran v_lo min v(out) from=$settle"
    lappend t "let swing = v_hi - v_lo"
    lappend t "* no oscillation (swing below [expr {int($ringbench::swing_frac*100)}] % of VDD or fewer than two periods): results stay failing"
    lappend t "if swing > CACE\[$ringbench::swing_frac*$vdd\]" "  if n_per > 1" \
        "    meas tran i_avg avg i(vvdd) from=\$&t_1 to=\$&t_last" \
        "    let fosc = n_per / (t_last - t_1)" "    let ienab = -i_avg" "  end" "end"
    lappend t "* idle: en low, every stage a buffer (paper 000 Fig. 6(c))"
    lappend t "alter ven dc=0" "op" "let iidle = -i(vvdd)"
    lappend t "echo \$&fosc \$&ienab \$&iidle > [lab2cace::ph simpath]/[lab2cace::ph filename]_[lab2cace::ph N].data"
    lappend t ".endc"
    join $t \n
}

# Escape a code block for an xschem attribute value.
proc lab2cace::attr {text} { string map {\" \\\"} $text }

proc lab2cace::template {challenge} {
    set s [list "v {xschem version=3.4.5 file_version=1.2}" "G {}" "K {}" "V {}" "S {}" "E {}"]
    lappend s "T {ring4t CACE bench ([kit::key]): f_osc, enabled current, idle leakage} -400 -340 0 0 0.4 0.4 {}"
    lappend s "T {generated by labs/lab2/cace.tcl: edit that, then tclsh labs/lab2/cace/generate.tcl} -400 -300 0 0 0.25 0.25 {}"
    # supply and enable: ideal bench sources outside the ring
    lappend s "C {vsource.sym} -400 0 0 0 {name=Vvdd value=[lab2cace::ph vdd] savecurrent=false}"
    lappend s "C {lab_pin.sym} -400 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}"
    lappend s "C {gnd.sym} -400 30 0 0 {name=l2 lab=GND}"
    lappend s "C {vsource.sym} -280 0 0 0 {name=Ven value=[lab2cace::ph vdd] savecurrent=false}"
    lappend s "C {lab_pin.sym} -280 -30 0 0 {name=l3 sig_type=std_logic lab=en}"
    lappend s "C {gnd.sym} -280 30 0 0 {name=l4 lab=GND}"
    # the ring under test
    lappend s "C {ring4t.sym} 0 0 0 0 {name=xdut}"
    lappend s "C {lab_pin.sym} -80 -20 0 0 {name=l5 sig_type=std_logic lab=en}"
    lappend s "C {lab_pin.sym} -80 0 0 0 {name=l6 sig_type=std_logic lab=ch\[24:0\]}"
    lappend s "C {lab_pin.sym} 80 -20 0 1 {name=l7 sig_type=std_logic lab=out}"
    lappend s "C {lab_pin.sym} 80 0 0 1 {name=l8 sig_type=std_logic lab=vdd}"
    lappend s "C {lab_pin.sym} 80 20 0 1 {name=l9 sig_type=std_logic lab=GND}"
    lappend s "C {code.sym} -400 100 0 0 {name=SETUP only_toplevel=false value=\"[lab2cace::attr [lab2cace::setup_text $challenge]]\"}"
    lappend s "C {code.sym} 0 100 0 0 {name=CONTROL only_toplevel=false value=\"[lab2cace::attr [lab2cace::control_text]]\"}"
    return "[join $s \n]\n"
}

proc lab2cace::num {v} { return [format %g $v] }

# The datasheet; limits from the specification table.
proc lab2cace::datasheet {} {
    set kit [kit::key]
    set vnom [kit::vdd_v]
    lassign [spec::limit f_osc_hz $kit] fmin fmax
    lassign [spec::limit i_enabled_a $kit] - imax
    lassign [spec::limit i_idle_a $kit] - lmax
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
    append y "\ndefault_conditions:\n"
    append y "  vdd:\n    description: supply voltage\n    display: VDD\n    unit: V\n    typical: [lab2cace::num $vnom]\n"
    append y "  corner:\n    description: process corner\n    display: Corner\n    typical: tt\n"
    append y "  temperature:\n    description: ambient temperature\n    display: Temp\n    unit: °C\n    typical: 27\n\n"
    append y "parameters:\n"
    foreach {p c} [lab2cace::conditions] {
        set corner [dict get $c corner]
        set vdd [lab2cace::num [expr {$vnom * [dict get $c vdd_scale]}]]
        set typical [expr {$corner eq "tt" && [dict get $c temp_c] == 27 && [dict get $c vdd_scale] == 1.0}]
        append y "  $p:\n    display: ring4t at [ringbench::cond_name $c]\n"
        append y "    description: f_osc, enabled current (whole periods) and idle leakage (en=0)\n"
        append y "    spec:\n"
        append y "      fosc:\n        display: f_osc\n        description: oscillation frequency\n        unit: MHz\n"
        append y "        minimum:\n          value: [lab2cace::num [expr {$fmin / 1e6}]]\n"
        append y "        maximum:\n          value: [lab2cace::num [expr {$fmax / 1e6}]]\n"
        append y "      ienab:\n        display: I enabled\n        description: average VDD current while running\n        unit: uA\n"
        append y "        maximum:\n          value: [lab2cace::num [expr {$imax / 1e-6}]]\n"
        append y "      iidle:\n        display: I idle\n        description: VDD current with en=0\n        unit: nA\n"
        if {$typical} {
            append y "        maximum:\n          value: [lab2cace::num [expr {$lmax / 1e-9}]]\n"
        } else {
            append y "        # held at 27 °C, tt, nominal VDD only (spec/spec.tcl i_idle_a): reported here\n"
            append y "        typical:\n          value: any\n"
        }
        append y "    tool:\n      ngspice:\n        template: [lab2cace::template_name]\n"
        append y "        format: ascii\n        suffix: .data\n        variables: \[fosc, ienab, iidle\]\n"
        append y "    conditions:\n"
        append y "      vdd:\n        typical: $vdd\n      corner:\n        typical: $corner\n"
        append y "      temperature:\n        typical: [dict get $c temp_c]\n"
    }
    return $y
}

# Write the committed files (generate.tcl).
proc lab2cace::write_sources {} {
    rp::write_file [file join [lab2cace::dir] [lab2cace::yaml_name]] [lab2cace::datasheet]
    rp::write_file [file join [lab2cace::dir] [lab2cace::template_name]] [lab2cace::template [lab2cace::challenge]]
}

# Are the committed files what this file generates? A stale one is BAD_INPUT.
proc lab2cace::check_sources {} {
    foreach {name text} [list [lab2cace::yaml_name] [lab2cace::datasheet] \
                             [lab2cace::template_name] [lab2cace::template [lab2cace::challenge]]] {
        set f [file join [lab2cace::dir] $name]
        if {![file exists $f]} { rp::fail BAD_INPUT "CACE source $f is missing (tclsh labs/lab2/cace/generate.tcl)" }
        if {[rp::read_file $f] ne $text} {
            rp::fail BAD_INPUT "CACE source $f is stale: regenerate with tclsh labs/lab2/cace/generate.tcl"
        }
    }
}

# Prepare a CACE project folder in dir for the ring (reference, or DESIGN); a
# challenge other than the datasheet's rewrites the testbench's stimulus (used to
# prove that a failed measurement fails). Returns the datasheet path.
proc lab2cace::prepare {dir design {challenge ""}} {
    lab2cace::check_sources
    file delete -force $dir
    file mkdir [file join $dir xschem] [file join $dir cace]
    lassign [netlist::resolve_design ring4t $design] sch override
    file copy [netlist::reference_sch ring4t] [file join $dir xschem ring4t.sch]
    if {$override ne "" && [file normalize $sch] ne [file normalize [netlist::reference_sch ring4t]]} {
        file copy -force $sch [file join $dir xschem ring4t.sch]
    }
    set sym [file rootname $sch].sym
    if {![file exists $sym]} { set sym [file rootname [netlist::reference_sch ring4t]].sym }
    file copy $sym [file join $dir xschem ring4t.sym]
    # the project xschemrc: the kit's, then the design folders (override first)
    set libs [join [netlist::search_path $override] :]
    rp::write_file [file join $dir xschem xschemrc] \
        "source [kit::path xschemrc]\nset XSCHEM_LIBRARY_PATH \"$libs:\$XSCHEM_LIBRARY_PATH\"\n"
    file copy [file join [lab2cace::dir] [lab2cace::yaml_name]] [file join $dir cace]
    set tb [file join $dir cace [lab2cace::template_name]]
    if {$challenge eq ""} {
        file copy [file join [lab2cace::dir] [lab2cace::template_name]] $tb
    } else {
        challenge::check_form $challenge
        rp::write_file $tb [lab2cace::template $challenge]
    }
    return [file join $dir cace [lab2cace::yaml_name]]
}

proc lab2cace::exe {} {
    set c [file join $::rp::root .venv bin cace]
    if {![file executable $c]} { rp::fail TOOL_MISSING "cace is not in .venv (run bash setup/install.sh)" }
    return $c
}

# Run cace on a prepared datasheet. Returns {rc .. log .. values {param {fosc .. ienab .. iidle ..}}}.
# params: which parameters (default all).
proc lab2cace::run {yaml {params ""}} {
    set dir [file dirname [file dirname $yaml]]
    set log [file join $dir cace.log]
    set envs [list PDK_ROOT=$::env(PDK_ROOT) PDK=[kit::key]]
    set args [list $yaml -s schematic -j [rp::cores] --no-plot --no-progress-bar --max-runs 1]
    if {$params ne ""} { lappend args -p {*}$params }
    set rc [catch {exec env {*}$envs [lab2cace::exe] {*}$args >& $log} msg opts]
    if {$rc} {
        set ec [dict get $opts -errorcode]
        set rc [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 1}]
    }
    set values [dict create]
    set runs [lsort [glob -nocomplain -directory [file join $dir runs] -type d *]]
    if {[llength $runs]} {
        foreach p $lab2cace::params {
            set data [glob -nocomplain [file join [lindex $runs end] parameters $p run_0 *.data]]
            if {[llength $data] != 1} continue
            set w [regexp -all -inline {\S+} [rp::read_file [lindex $data 0]]]
            if {[llength $w] == 3} { dict set values $p [dict create fosc [lindex $w 0] ienab [lindex $w 1] iidle [lindex $w 2]] }
        }
    }
    dict create rc $rc log $log values $values
}

# The row of CACE's summary for a named result of a parameter: "Pass"/"Fail", or "".
proc lab2cace::summary_status {log} {
    set text [rp::read_file $log]
    list [regexp -all {\mPass\M} $text] [regexp -all {\mFail\M} $text]
}
