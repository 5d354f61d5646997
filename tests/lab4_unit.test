# Lab 4 without the simulator: the netlist walk that names every PMOS terminal,
# the op reader and the |VGS| table, the bench copy's gate sources, the NBTI
# model (anchor, duty, |VGS| ~ 0 ages ~ 0), the trap statistics of the aging
# variability, the flip count, the lab's refusal of bad input, and the planted
# fault's edit of the gated ring.
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. lib rp.tcl]
source [file join $::rp::root labs lab4 lab.tcl]
set cases [file join $::rp::root tests cases]
kit::load ihp-sg13g2

proc errname {script} {
    if {[catch {uplevel 1 $script} msg opts]} { return [rp::failure_name [dict get $opts -errorcode]] }
    return "no error"
}
proc near {a b tol} { expr {abs($a - $b) <= $tol * max(abs($b), 1e-30)} }

set tiny [file join $cases lab4_tiny.spice]
set conn {en en out out vdd vdd vss 0}

# ---- part 1: the walk and the op reader
test walk-names {every PMOS is found with its terminals named as in the flattened circuit} -body {
    lmap d [lab4::pmos_of $tiny tiny $conn] {
        list [dict get $d path] [dict get $d d] [dict get $d g] [dict get $d s] [dict get $d b] [dict get $d w]
    }
} -result {{{xdut.xi[1].xm1} xdut.m en vdd vdd 0.84} {{xdut.xi[0].xm1} out xdut.m vdd vdd 0.84} {xdut.xg.xm3 vdd 0 xdut.xg.x vdd 1.68}}

test walk-unknown-cell {an instance of a cell the netlist lacks is a NETLIST_ERROR} -body {
    set f [file join [rp::build_dir test lab4] bad.spice]
    rp::write_file $f ".subckt top a\nx1 a missing_cell\n.ends\n"
    errname { lab4::pmos_of $f top {a a} }
} -result NETLIST_ERROR

test op-table {the op is read per temperature; the source is the higher diffusion; the stress is -VGS, never negative} -body {
    set r [dict create status ok log [file join $cases lab4_op.out] values {} failure "" message ""]
    set ops [lab4::read_ops $r {27 125}]
    set rows [lab4::pmos_table [lab4::pmos_of $tiny tiny $conn] [dict get $ops 27]]
    lmap row $rows { format "%s %.4f %.4f %.4f" [lab4::rel [dict get $row path]] [dict get $row vs] [dict get $row avgs] [dict get $row stress] }
} -result {{xi[1].xm1 1.2000 1.2000 1.2000} {xi[0].xm1 1.2000 0.0010 0.0010} {xg.xm3 1.2000 1.2000 1.2000}}

test op-missing-node {a node the op did not print is MEAS_FAILED, never a zero} -body {
    errname { lab4::pmos_table [lab4::pmos_of $tiny tiny $conn] [dict create 0 0.0 en 0.0 vdd 1.2] }
} -result MEAS_FAILED

test op-missing-temp {a temperature the log does not hold is MEAS_FAILED} -body {
    set r [dict create status ok log [file join $cases lab4_op.out] values {} failure "" message ""]
    errname { lab4::read_ops $r {27 85} }
} -result MEAS_FAILED

test held-sets {the row holds 4T M1/M3 and every gated-ring inverter, nothing of the drivers or enable gate} -body {
    list [lab4::is_held ring4t {xs[3].xm1}] [lab4::is_held ring4t {xs[24].xm3}] [lab4::is_held ring4t {xdb[3].xm1}] \
        [lab4::is_held ring4t xa.xm2] [lab4::is_held ring_gated {xi[7].xm1}] [lab4::is_held ring_gated xbuf.xm1] \
        [lab4::is_held ring_conv {xi[7].xm1}]
} -result {1 1 0 0 1 1 0}

# ---- part 3: the bench copy
test bench-copy {every PMOS gets a gate source (1 ohm + set current), NMOS untouched, lines joined} -body {
    set out [lab4::bench_copy $tiny [file join [rp::build_dir test lab4] tiny_bench.spice]]
    set t [rp::read_file $out]
    list [regexp -line {^xm1 out nbg_xm1 vdd vdd sg13_lv_pmos} $t] [regexp -line {^rnb_xm1 nbg_xm1 in 1\.0$} $t] \
        [regexp -line {^inb_xm1 in nbg_xm1 0$} $t] [regexp -line {^XM2 out in vss vss sg13_lv_nmos} $t] \
        [regexp -line {^xm3 a nbg_xm3\s+x a sg13_lv_pmos} $t] [regexp -all -line {^inb_} $t] \
        [lab4::gate_source {xdut0.xa.xs[3].xm1}]
} -result {1 1 1 1 1 2 {i.xdut0.xa.xs[3].inb_xm1}}

# ---- part 2: the model
test nbti-anchor {A_NBTI gives 15 % of |Vt| for DC stress at VDD, 1 y, 125 °C on SG13G2 (Vt 368.2 mV)} -body {
    set vt 0.3682
    set dv [lab4::nbti::shift 1.2 $vt 125 1.0 0.0]
    near $dv [expr {0.15 * $vt}] 0.01
} -result 1

test nbti-duty {eq. (2): idle 90 % of life, the rest recovery: ΔVs(0.9 t) · (1 - sqrt(0.35 · 0.1))} -body {
    set vt 0.45
    set t [expr {10 * $lab4::nbti::year_s}]
    set a [lab4::nbti::shift 1.2 $vt 27 10]
    set b [expr {[lab4::nbti::stress 1.2 $vt 27 [expr {0.9 * $t}]] * (1 - sqrt(0.035))}]
    near $a $b 1e-9
} -result 1

test nbti-zero {a device at |VGS| ~ 0 ages ~ 0 (under 1 % of a fully stressed one); a stressed one more at 125 °C, more with years} -body {
    set full [lab4::nbti::shift 1.2 0.37 125 10]
    set zero [lab4::nbti::shift 0.0 0.37 125 10]
    list [expr {$zero < 0.01 * $full}] [expr {$full > [lab4::nbti::shift 1.2 0.45 27 10]}] \
        [expr {[lab4::nbti::shift 1.2 0.37 125 1] < [lab4::nbti::shift 1.2 0.37 125 5]}] \
        [expr {[lab4::nbti::shift 1.2 0.37 125 0] == 0}]
} -result {1 1 1 1}

test nbti-oxide {the oxide is the kit's (model file figures in kits/<kit>.tcl)} -body {
    set o [lab4::nbti::oxide]
    list [format %.4g [dict get $o tox_m]] [format %.3g [dict get $o cox]] [string match *sg13g2_moslv_parm.lib* [dict get $o source]]
} -result {1.97e-09 0.0175 1}

test nbti-draw-stats {trap statistics: mean <dV>, variance 2 eta0 <dV>, increasing over the ages, repeatable by seed} -body {
    expr {srand(11)}
    set n 3000
    set s 0.0; set s2 0.0; set mono 1
    for {set i 0} {$i < $n} {incr i} {
        lassign [lab4::nbti::draw {0.002 0.005 0.010} 0.0001] a b c
        if {$a > $b || $b > $c} { set mono 0 }
        set s [expr {$s + $c}]; set s2 [expr {$s2 + $c * $c}]
    }
    set mean [expr {$s / $n}]
    set var [expr {$s2 / $n - $mean * $mean}]
    expr {srand(5)}; set x [lab4::nbti::draw {0.001 0.01} 0.0001]
    expr {srand(5)}; set y [lab4::nbti::draw {0.001 0.01} 0.0001]
    list $mono [near $mean 0.010 0.02] [near $var [expr {2 * 0.0001 * 0.010}] 0.1] [expr {$x eq $y}] \
        [lab4::nbti::draw {0.0 0.0} 0.0001]
} -result {1 1 1 1 {0.0 0.0}}

test nbti-trap-impact {eta0 = q / (Cox W L)} -body {
    format %.3g [expr {1000 * [lab4::nbti::trap_impact 0.84 0.13]}]
} -result 0.0837

# ---- flips
test flips-count {bits differing from fresh are counted per age; ref is the repeatability} -body {
    set rows {
        {0 c1 fresh 100.0 99.0 1} {0 c1 ref 100.0 99.0 1} {0 c1 y1 99.0 99.5 0} {0 c1 y5 98.0 97.0 1}
        {1 c1 fresh 100.0 101.0 0} {1 c1 ref 100.0 101.0 0} {1 c1 y1 99.0 100.0 0} {1 c1 y5 99.0 100.0 0}
    }
    set F [lab4::flips $rows {ref y1 y5}]
    list [dict get $F ref flips] [dict get $F y1 flips] [dict get $F y1 flips_pct] [dict get $F y5 flips] \
        [dict get $F y1 chips_flipped] [format %.3f [dict get $F y1 df_pct]]
} -result {0 1 50.0 0 0 -0.621}

test flips-none {no response at an age is MEAS_FAILED} -body {
    errname { lab4::flips {{0 c1 fresh 1 2 0}} {y10} }
} -result MEAS_FAILED

# ---- bad input
test designs-bad {DESIGN must be an xschem file; a replaced cell needs its symbol beside it} -body {
    set d [rp::build_dir test lab4 des]
    rp::write_file [file join $d inv.sch] "v {}\n"
    list [errname { lab4::designs /nonexistent.sch }] [errname { lab4::designs [file join $d inv.sch] }] \
        [errname { lab4::designs $tiny }]
} -result {BAD_INPUT BAD_INPUT BAD_INPUT}

test options-bad {the lab refuses bad options before any simulation} -body {
    set lab [file join $::rp::root labs lab4 lab.tcl]
    set a [catch {exec tclsh $lab KIT=ihp-sg13g2 LIFE_T=hot 2>@1} m1]
    set b [catch {exec tclsh $lab KIT=ihp-sg13g2 AGING=2 2>@1} m2]
    list $a [string match *BAD_INPUT*LIFE_T* $m1] $b [string match *BAD_INPUT*AGING* $m2]
} -result {1 1 1 1}

test options-rings {RINGS= names rings of the lab, and reads a part of the idle state only without aging} -body {
    list [lab4::only_rings "" 1] [lab4::only_rings ring_gated,ring4t 0] \
        [errname { lab4::only_rings ring_gated 1 }] [errname { lab4::only_rings ring5 0 }]
} -result {{ring4t ring_conv ring_gated} {ring_gated ring4t} BAD_INPUT BAD_INPUT}

# ---- the planted fault's edit
test fault-header-removed {the faulty gated ring has no header and no virtual rail: every inverter on VDD} -body {
    fault::load_all
    set f [lsearch -inline -index 1 [lmap x $fault::list { list $x [dict get $x name] }] lab4_header_removed]
    set f [lindex $f 0]
    set sch [fault::make_design [dict get $f design] [rp::build_dir test lab4 fault]]
    set t [rp::read_file $sch]
    lassign [netlist::xschem $sch [rp::build_dir test lab4 fault net] [file dirname $sch]] file cell pins
    set n [rp::read_file $file]
    list [string match *header.sym* $t] [string match *vvdd* [regsub -all {T \{[^\n]*} $t ""]] \
        [regexp -line {^xi\[3\] \S+ \S+ vdd vss inv$} $n] [string match *header* [string tolower $n]] [dict get $f expect]
} -result {0 0 1 0 {row vgs_idle_v}}

cleanupTests
