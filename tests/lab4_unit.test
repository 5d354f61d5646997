# Lab 4 without the simulator: the netlist walk that names every PMOS terminal,
# the op reader and the |VGS| table, the ring loop found from the netlist (which
# PMOS the idle |VGS| row holds) and its verdicts, the bench copy's gate sources, the NBTI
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

# ---- the ring loop: which PMOS the row holds, from the netlist
set small [file join $cases lab4_ring4t_small.spice]

# held (loop) PMOS, sorted; the kind of named reported ones; the loop's classes
proc loop_summary {L} {
    set held {}
    dict for {rel el} [dict get $L pmos] {
        if {[lindex [lab4::device_class $L $rel] 0] eq "loop"} { lappend held $rel }
    }
    set kinds {}
    foreach rel {{xdb[1].xm1} {xdb[1].xm2} {xdc[0].xm1} {xdc[0].xm2} xen.xm1 xbuf.xm1} {
        lappend kinds [lindex [lab4::device_class $L $rel] 0]
    }
    list [lsort -dictionary $held] $kinds [lmap {c rels} [lab4::loop_classes $L] { list $c [llength $rels] }]
}

test loop-classify {the loop is found from the pin directions: the enable gate's PMOS are held, the C/C-bar drivers', the /en inverter's and the output buffer's reported} -body {
    set L [lab4::loop $small ring4t3]
    list {*}[loop_summary $L] [dict get $L nets] [lab4::device_class $L xa.xm1]
} -result {{xa.xm1 xa.xm2 xai.xm1 {xs[0].xm1} {xs[0].xm3} {xs[1].xm1} {xs[1].xm3} {xs[2].xm1} {xs[2].xm3}} {static static static static static after} {{stages 6} {enable 2} {rest 1}} {{n[0]} {n[1]} {n[2]} {n[3]} na} {loop enable {on the loop: n[3] → na; the ring's input en enters the loop here} xa nand2}}

test loop-inferred {without *.PININFO the pin directions are inferred from gates and drains: the same loop} -body {
    set f [file join [rp::build_dir test lab4] ring4t_small_nopininfo.spice]
    rp::write_file $f [regsub -all -line {^\*\.PININFO.*\n} [rp::read_file $small] ""]
    set cells [lab4::cells $f]
    list [dict get $cells stage4t dirs] [lab4::pin_dirs $cells stage4t] [lab4::pin_dirs $cells nor2] \
        [expr {[loop_summary [lab4::loop $f ring4t3]] eq [loop_summary [lab4::loop $small ring4t3]]}]
} -result {{} {in I c I cb I out O vdd B vss B} {a I b I y O vdd O vss O} 1}

test loop-pininfo-bus {a declared bus pin is expanded} -body {
    set cells [lab4::cells $small]
    list [lab4::expand_bus {ch[2:0]}] [lab4::expand_bus {b[0:1]}] [lab4::expand_bus en] [dict get [lab4::pin_dirs $cells ring4t3] {ch[1]}]
} -result {{{ch[2]} {ch[1]} {ch[0]}} {{b[0]} {b[1]}} en I}

test loop-reference {the reference rings as xschem netlists them: the 4T ring's enable gate held, its drivers reported; the gated ring's inverters held, its buffer reported} -body {
    set dir [rp::build_dir test lab4 refnet]
    set out {}
    foreach ring {ring4t ring_gated ring_conv} {
        lassign [netlist::xschem [netlist::reference_sch $ring] $dir] file cell
        set L [lab4::loop $file $cell]
        set kinds [dict create]
        dict for {rel el} [dict get $L pmos] {
            set k [lindex [lab4::device_class $L $rel] 0]
            if {[regexp {^(x[a-z]+)} $rel -> g]} { dict set kinds $g $k }
        }
        lappend out [lmap {c rels} [lab4::loop_classes $L] { list $c [llength $rels] }] [lsort -stride 2 $kinds]
    }
    set out
} -result {{{stages 50} {enable 2} {rest 1}} {xa loop xai loop xbuf after xdb static xdc static xen static xs loop} {{stages 25}} {xbuf after xi loop} {{stages 24} {enable 2}} {xa loop xbuf after xi loop}}

test grade-loop {one verdict per class and temperature: the stages pass, the enable gate fails at |VGS| = VDD naming the cause; reported PMOS give no verdict} -body {
    spec::load
    verdict::reset
    set L [lab4::loop $small ring4t3]
    set rows {}
    foreach rel [dict keys [dict get $L pmos]] {
        lassign [lab4::device_class $L $rel] kind class
        set v [expr {$kind eq "loop" && $class ne "enable" ? 1e-6 : 1.2}]
        lappend rows [dict create path xr.$rel w 0.84 l 0.13 vg [expr {1.2 - $v}] vs 1.2 vd 1.2 vb 1.2 \
            vgs [expr {-$v}] avgs $v stress $v gnet [expr {$rel eq "xa.xm1" ? "en" : "xr.n\[3\]"}] snet vdd]
    }
    lab4::grade_idle ihp-sg13g2 [dict create ring4t [dict create 27 $rows 125 $rows]] [dict create ring4t $L]
    lmap v [verdict::all] {
        list [expr {[dict get $v pass] ? "PASS" : "FAIL"}] [dict get $v row] [dict get $v what] [dict get $v value] \
            [string match "*enable gate whose PMOS gate is low while its source is at VDD*(xa.xm1: gate en at 0 mV, source vdd at 1200 mV)" [dict get $v note]]
    }
} -result {{PASS vgs_idle_v {worst |VGS|, ring4t stages (6 PMOS)} {1 µV} 0} {PASS vgs_idle_v {worst |VGS|, ring4t stages (6 PMOS)} {1 µV} 0} {FAIL vgs_idle_v {worst |VGS|, ring4t enable gate (2 PMOS)} {1.2 V} 1} {FAIL vgs_idle_v {worst |VGS|, ring4t enable gate (2 PMOS)} {1.2 V} 1} {PASS vgs_idle_v {worst |VGS|, ring4t rest of the loop (1 PMOS)} {1 µV} 0} {PASS vgs_idle_v {worst |VGS|, ring4t rest of the loop (1 PMOS)} {1 µV} 0}}

test grade-no-loop {a ring with no loop (no output returns to an input) is a named failure, never a pass} -body {
    spec::load
    verdict::reset
    set L [lab4::loop $tiny tiny]
    lab4::grade_idle ihp-sg13g2 [dict create ring_gated [dict create 27 {} 125 {}]] [dict create ring_gated $L]
    lmap v [verdict::all] { list [dict get $v pass] [dict get $v value] [string match "*no loop found*" [dict get $v note]] }
} -result {{0 MEAS_FAILED 1} {0 MEAS_FAILED 1}}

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
