# Cross-checks: every figure the labs report, held to a second, independent
# implementation or tool, tightly enough to catch a factor of 2, a swapped edge
# or sense, and a minimum reported where the maximum is wanted.
#
#  1. statistics (Lab 3): uniqueness (paper 000 eq. 13), uniformity (paper 001
#     eq. 10) and flips / reliability (paper 001 eq. 6-8, paper 000 eq. 14)
#     written again here in plain Tcl loops from the papers' equations, on the
#     same responses as stats.py, to 1e-9; planted faults in copies of stats.py
#     (uniformity on inverted bits, flips against the wrong reference condition,
#     a minimum for a maximum, a factor of 2) must all be caught; the committed
#     reports' figures recomputed from their own Hamming-distance histograms;
#  2. bitcell area (Lab 7): the cell's boundary in the GDS the lab's layout
#     procedure writes, measured by KLayout, against the committed Magic figure
#     (1 %);
#  3. idle |VGS| (Lab 4): an own operating point of the 4T ring (en = 0,
#     challenge 0), every terminal found by name in the netlist here, against
#     the committed short-form figures, sense included;
#  4. write trip and DRV (Lab 7): a DC sweep of the bit line against the lab's
#     ramped-bit-line transient, and a retention transient with the DRV's noise
#     margin as series noise sources against the lab's hold butterflies (10 %);
#  5. extracted against schematic read SNM (Lab 7): the committed difference
#     stays in the band labs/lab7/README.md explains (no simulation).
#
# Every check prints its row of the cross-check table at the end of the file.
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. lib rp.tcl]
source [file join $::rp::root labs lab7 cell.tcl]
source [file join $::rp::root labs lab7 layout.tcl]
set cases [file join [file dirname [file normalize [info script]]] cases]
if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }
set t_file [clock milliseconds]

set venv_py [file join $::rp::root .venv bin python]
set kl_py [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : [auto_execok python3]}]
testConstraint numpy [file executable $venv_py]
testConstraint ngspice [expr {[auto_execok ngspice] ne ""}]
testConstraint magic [expr {[auto_execok magic] ne ""}]
testConstraint xschem [expr {[auto_execok xschem] ne ""}]
testConstraint klayout [expr {$kl_py ne "" && ![catch {exec $kl_py -c "import klayout.db"}]}]

namespace eval xc {
    variable table {}
}

# ------------------------------------------------------------------ common procs
# A row of the cross-check table: figure, kit, project value, independent value.
proc xc::row {figure kit project independent {unit ""}} {
    variable table
    set num [expr {[string is double -strict $project] && [string is double -strict $independent]}]
    set d [expr {$num && $project != 0 ? [format "%+.2f %%" [expr {100.0 * ($independent - $project) / $project}]] : "-"}]
    if {$num} { set project [format %.6g $project]; set independent [format %.6g $independent] }
    lappend table [list $figure $kit "$project$unit" "$independent$unit" $d]
}

proc xc::rel {a b} { expr {abs($a - $b) / max(abs($b), 1e-300)} }

# Rows of a committed verdict table: list of dicts {verdict row what value cond note x limit}.
proc xc::verdicts {file} {
    set out {}
    foreach line [split [rp::read_file $file] \n] {
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lassign [split $line \t] v r w val c n x l
        lappend out [dict create verdict $v row $r what $w value $val cond $c note $n x $x limit $l]
    }
    return $out
}

# The one committed row whose 'what' is one of whats and whose condition matches
# the glob pattern cond.
proc xc::committed {file whats {cond *}} {
    set hits {}
    foreach d [xc::verdicts $file] {
        if {[dict get $d what] in $whats && [string match $cond [dict get $d cond]]} { lappend hits $d }
    }
    if {[llength $hits] != 1} { error "[llength $hits] rows '$what' at '$cond' in [file tail $file]" }
    lindex $hits 0
}

# A printed figure ("641 mV", "4.84 µV", "7.69 µm²") in base units.
proc xc::printed {text} {
    if {![regexp {^(-?[0-9.eE+-]+) (p|n|µ|m|)(V|µm²)$} $text -> x p]} { error "not a printed figure: '$text'" }
    expr {$x * [dict get {p 1e-12 n 1e-9 µ 1e-6 m 1e-3 "" 1.0} $p]}
}

proc xc::results {lab name} { file join $::rp::root labs $lab results $name.tsv }

# ================================================================== 1. statistics
# The second implementation, written from the equations of the papers (not from
# stats.py): responses R[c][i][t] (condition c, chip i, challenge t), m chips, n
# challenges.
#   HD(Ra, Rb)      = sum_t Ra,t xor Rb,t                         paper 001 eq. 7
#   uniqueness      = 2/(m(m-1)) sum_{a<b} HD(Ra, Rb)/n x 100 %   paper 000 eq. 13
#   uniformity_i    = 1/n sum_t Ri,t x 100 %                      paper 001 eq. 10
#   flips(c)        = 1/m sum_i HD(Ri,nom, Ri,c)/n x 100 %        paper 001 eq. 6
#   reliability(c)  = 100 % - flips(c)                            paper 001 eq. 8, 000 eq. 14
# Beside them: the spread of the pairwise HD (population sd, smallest, largest),
# the chips' smallest and largest uniformity, bit aliasing (per challenge, over
# chips), per condition the largest flips of one chip and the flipped bits, and
# the worst condition (the largest flips; a tie goes to the first in file order).
proc xc::read_responses {file} {
    set f [open $file r]
    gets $f head
    set chips {}; set chals {}; set conds {}
    array set R {}
    while {[gets $f line] >= 0} {
        if {$line eq ""} continue
        lassign [split $line \t] chip ch cond fa fb bit
        if {$chip ni $chips} { lappend chips $chip }
        if {$ch ni $chals} { lappend chals $ch }
        if {$cond ni $conds} { lappend conds $cond }
        set R($cond,$chip,$ch) $bit
    }
    close $f
    list [lsort -integer $chips] $chals $conds [array get R]
}

proc xc::hd {Rname c1 i1 c2 i2 chals} {
    upvar 1 $Rname R
    set h 0
    foreach t $chals {
        if {$R($c1,$i1,$t) != $R($c2,$i2,$t)} { incr h }
    }
    return $h
}

proc xc::stats {file nominal} {
    lassign [xc::read_responses $file] chips chals conds rlist
    array set R $rlist
    set m [llength $chips]
    set n [llength $chals]
    set S [dict create chips $m challenges $n conditions [llength $conds] bits [expr {$m * $n}]]
    # eq. 13: every unordered pair of chips once
    set sum 0.0
    set hds {}
    for {set a 0} {$a < $m - 1} {incr a} {
        for {set b [expr {$a + 1}]} {$b < $m} {incr b} {
            set h [xc::hd R $nominal [lindex $chips $a] $nominal [lindex $chips $b] $chals]
            set sum [expr {$sum + double($h) / $n}]
            lappend hds [expr {100.0 * $h / $n}]
        }
    }
    set u [expr {2.0 / ($m * ($m - 1)) * $sum * 100.0}]
    set ss 0.0
    foreach x $hds { set ss [expr {$ss + ($x - $u) ** 2}] }
    dict set S uniqueness_pct $u
    dict set S uniqueness_sd_pct [expr {sqrt($ss / [llength $hds])}]
    dict set S inter_hd_min_pct [tcl::mathfunc::min {*}$hds]
    dict set S inter_hd_max_pct [tcl::mathfunc::max {*}$hds]
    # eq. 10 per chip, the mean over chips
    set us {}
    foreach i $chips {
        set ones 0
        foreach t $chals { incr ones $R($nominal,$i,$t) }
        lappend us [expr {100.0 * $ones / $n}]
    }
    dict set S uniformity_pct [expr {[tcl::mathop::+ {*}$us] / $m}]
    dict set S uniformity_chip_min_pct [tcl::mathfunc::min {*}$us]
    dict set S uniformity_chip_max_pct [tcl::mathfunc::max {*}$us]
    # bit aliasing per challenge
    set ba {}
    foreach t $chals {
        set ones 0
        foreach i $chips { incr ones $R($nominal,$i,$t) }
        lappend ba [expr {100.0 * $ones / $m}]
    }
    dict set S bit_aliasing_mean_pct [expr {[tcl::mathop::+ {*}$ba] / $n}]
    dict set S bit_aliasing_min_pct [tcl::mathfunc::min {*}$ba]
    dict set S bit_aliasing_max_pct [tcl::mathfunc::max {*}$ba]
    # eq. 6 / 8 / 14 per condition against the reference condition
    set worst ""
    foreach c $conds {
        if {$c eq $nominal} continue
        set tot 0
        set per {}
        foreach i $chips {
            set h [xc::hd R $nominal $i $c $i $chals]
            incr tot $h
            lappend per $h
        }
        set fl [expr {100.0 * $tot / ($m * $n)}]
        dict set S flips_pct.$c $fl
        dict set S reliability_pct.$c [expr {100.0 - $fl}]
        dict set S flips_chip_max_pct.$c [expr {100.0 * [tcl::mathfunc::max {*}$per] / $n}]
        dict set S flipped_bits.$c $tot
        if {$worst eq "" || $fl > [lindex $worst 1]} { set worst [list $c $fl] }
    }
    if {$worst ne ""} {
        dict set S flips_worst_pct [lindex $worst 1]
        dict set S flips_worst_condition [lindex $worst 0]
        dict set S reliability_worst_pct [expr {100.0 - [lindex $worst 1]}]
    }
    return $S
}

# stats.py (or a planted copy of it) on a response file, every figure at full
# precision (17 significant digits): its summary as a dict.
proc xc::stats_py {file nominal out {script ""}} {
    if {$script eq ""} { set script [file join $::rp::root labs lab3 stats.py] }
    file mkdir $out
    exec $::venv_py $script $file $nominal $out 17
    population::read_summary [file join $out summary.tsv]
}

# The figures of T that stats.py's summary S does not give to 1e-9 (names only).
proc xc::disagree {S T {tol 1e-9}} {
    set bad {}
    dict for {k v} $T {
        if {![dict exists $S $k]} { lappend bad $k; continue }
        set w [dict get $S $k]
        if {[string is double -strict $v]} {
            if {![string is double -strict $w] || abs($w - $v) > $tol} { lappend bad $k }
        } elseif {$w ne $v} { lappend bad $k }
    }
    return $bad
}

# The larger fixture: 40 chips x 16 challenges under four conditions, from a fixed
# seed (a 31-bit linear congruential generator), with known structure:
#   - the nominal response of each bit: a relative pair difference d drawn
#     uniformly from -0.88 % to +1.12 %, so 56 % of the bits are 1 on average;
#   - chip 39 is a clone of chip 0 (inter-chip HD 0 %), chip 38 the complement of
#     chip 1 (HD 100 %);
#   - flips, exactly: cold at every bit with (16 i + t) mod 32 = 5 (20 bits,
#     3.125 %, at most one per chip), hot at challenges t < i mod 4 of chip i
#     (60 bits, 9.375 %, 0 to 3 per chip: the worst condition), vlow at
#     (16 i + t) mod 20 = 7 (32 bits, 5 %);
#   - the conditions in the file in the order cold, nominal, hot, vlow: the
#     reference is not the first condition.
proc xc::fixture_text {} {
    set state 20261216
    set lcg {{s} { expr {(1103515245 * $s + 12345) % 2147483648} }}
    set m 40; set n 16
    for {set i 0} {$i < $m} {incr i} {
        set state [apply $lcg $state]
        set fbase($i) [expr {200e6 * (1.0 + 0.05 * ($state / 2147483648.0 - 0.5))}]
        for {set t 0} {$t < $n} {incr t} {
            set state [apply $lcg $state]
            set d($i,$t) [expr {0.02 * ($state / 2147483648.0 - 0.44)}]
        }
    }
    for {set t 0} {$t < $n} {incr t} {
        set d(39,$t) $d(0,$t)
        set d(38,$t) [expr {-$d(1,$t)}]
    }
    set scale {cold 1.15 nominal 1.0 hot 0.80 vlow 0.90}
    set text "chip\tchallenge\tcondition\tfA_hz\tfB_hz\tbit\n"
    foreach c {cold nominal hot vlow} {
        for {set i 0} {$i < $m} {incr i} {
            for {set t 0} {$t < $n} {incr t} {
                set k [expr {16 * $i + $t}]
                set flip [switch -- $c {
                    cold    { expr {$k % 32 == 5} }
                    hot     { expr {$t < $i % 4} }
                    vlow    { expr {$k % 20 == 7} }
                    default { expr 0 }
                }]
                set dd [expr {$flip ? -0.5 * $d($i,$t) : 0.9 * $d($i,$t)}]
                set fb [expr {round($fbase($i) * [dict get $scale $c])}]
                set fa [expr {round($fb * (1.0 + $dd))}]
                if {$fa == $fb} { set fa [expr {$dd > 0 ? $fb + 1 : $fb - 1}] }
                append text "$i\tc$t\t$c\t$fa\t$fb\t[expr {$fa > $fb}]\n"
            }
        }
    }
    return $text
}

# A copy of stats.py with one planted fault: every 'from' must be found.
proc xc::planted_stats {name edits} {
    set src [rp::read_file [file join $::rp::root labs lab3 stats.py]]
    foreach {from to} $edits {
        if {[string first $from $src] < 0} { error "planted fault $name: '$from' not in stats.py" }
        set src [string map [list $from $to] $src]
    }
    rp::write_file [file join [rp::build_dir test crosscheck planted $name] stats.py] $src
}

set xc::planted {
    uniformity_inverted {
        "u = 100.0 * R.mean(axis=1)" "u = 100.0 * (1 - R).mean(axis=1)"
    }
    flips_wrong_reference {
        "hd = np.sum(bit\[k\] != R, axis=1)" "hd = np.sum(bit\[k\] != bit\[0\], axis=1)"
    }
    worst_condition_min {
        "if fl > worst:" "if worst < 0 or fl < worst:"
    }
    chip_flips_min {
        "put(f\"flips_chip_max_pct.{cname}\", 100.0 * hd.max() / n)" "put(f\"flips_chip_max_pct.{cname}\", 100.0 * hd.min() / n)"
    }
    uniqueness_doubled {
        "put(\"uniqueness_pct\", 100.0 * hd_inter.mean() / n)" "put(\"uniqueness_pct\", 200.0 * hd_inter.mean() / n)"
    }
}

test crosscheck-stats-fixture {the 40 x 16 fixture is what its generator writes, with its known structure} -constraints numpy -body {
    set file [file join $::cases crosscheck_responses_40x16.tsv]
    set same [expr {[rp::read_file $file] eq [xc::fixture_text]}]
    set T [xc::stats $file nominal]
    list $same [lmap k {inter_hd_min_pct inter_hd_max_pct flips_pct.cold flips_pct.hot flips_pct.vlow flipped_bits.cold flipped_bits.hot flipped_bits.vlow
        flips_chip_max_pct.cold flips_chip_max_pct.hot flips_chip_max_pct.vlow flips_worst_condition} {dict get $T $k}]
} -result {1 {0.0 100.0 3.125 9.375 5.0 20 60 32 6.25 18.75 6.25 hot}}

foreach {case nominal} {lab3_responses.tsv nominal crosscheck_responses_40x16.tsv nominal} {
    test crosscheck-stats-$case "stats.py and the Tcl implementation agree to 1e-9 on $case" -constraints numpy -body {
        set file [file join $::cases $case]
        set S [xc::stats_py $file $nominal [rp::build_dir test crosscheck stats [file rootname $case]]]
        set T [xc::stats $file $nominal]
        foreach {k what} {uniqueness_pct "uniqueness (eq. 13), %" uniformity_pct "uniformity (eq. 10), %" flips_worst_pct "worst flips (eq. 6), %"} {
            xc::row "$what, $case" - [dict get $S $k] [dict get $T $k]
        }
        list [dict size $T] [xc::disagree $S $T]
    } -result [expr {$case eq "lab3_responses.tsv" ? {21 {}} : {29 {}}}]
}

# Each planted fault in a copy of stats.py, run on the 40 x 16 fixture and on the
# hand-made case: the figures the cross-check flags. Flips counted against the
# first condition of the file instead of the named reference are caught on the
# fixture (cold first); in the hand-made case the reference is the first
# condition, where that fault changes nothing, and its one other condition is
# both the best and the worst (a minimum for the maximum shows on the fixture).
foreach {name expect} {
    uniformity_inverted   {{uniformity_pct uniformity_chip_min_pct uniformity_chip_max_pct} {uniformity_pct uniformity_chip_min_pct uniformity_chip_max_pct}}
    flips_wrong_reference {{flips_pct.cold reliability_pct.cold flips_chip_max_pct.cold flipped_bits.cold flips_pct.hot reliability_pct.hot flipped_bits.hot flips_pct.vlow reliability_pct.vlow flips_chip_max_pct.vlow flipped_bits.vlow flips_worst_pct reliability_worst_pct} {}}
    worst_condition_min   {{flips_worst_pct flips_worst_condition reliability_worst_pct} {}}
    chip_flips_min        {{flips_chip_max_pct.cold flips_chip_max_pct.hot flips_chip_max_pct.vlow} flips_chip_max_pct.hot}
    uniqueness_doubled    {uniqueness_pct uniqueness_pct}
} {
    test crosscheck-stats-planted-$name "a planted fault in stats.py ($name) is caught by the cross-check" -constraints numpy -body {
        set script [xc::planted_stats $name [dict get $xc::planted $name]]
        set r {}
        foreach {case nominal} {crosscheck_responses_40x16.tsv nominal lab3_responses.tsv nominal} {
            set file [file join $::cases $case]
            set S [xc::stats_py $file $nominal [rp::build_dir test crosscheck planted $name [file rootname $case]] $script]
            lappend r [xc::disagree $S [xc::stats $file $nominal]]
        }
        set r
    } -result $expect
}

# The committed Lab 3 reports: each figure recomputed from the report's own
# Hamming-distance histograms (inter-chip at the reference condition; intra-chip
# per condition) with eq. 13 and eq. 6: the mean of the distribution over n bits,
# the flipped bits (its sum) and the worst chip (its largest non-empty bin).
proc xc::histograms {md} {
    set text [rp::read_file $md]
    set H [dict create]
    set re {(Inter-chip Hamming distance at the reference condition|Intra-chip Hamming distance, (\S+) vs nominal) \([^;]*; [^)]* of (\d+)\):\s*```\n([^`]*)```}
    foreach {- head cond n body} [regexp -all -inline $re $text] {
        set key [expr {$cond eq "" ? "inter" : $cond}]
        set bins {}
        foreach {- b c} [regexp -all -inline -line {^\s*(\d+) bits \|[# ]*\s(\d+)$} $body] { lappend bins $b $c }
        dict set H $key [dict create n $n bins $bins]
    }
    return $H
}

proc xc::hist_figures {h} {
    set n [dict get $h n]
    set cnt 0; set sum 0; set top 0
    foreach {b c} [dict get $h bins] {
        incr cnt $c
        incr sum [expr {$b * $c}]
        if {$c > 0} { set top $b }
    }
    list [expr {100.0 * $sum / ($cnt * $n)}] $sum [expr {100.0 * $top / $n}] $cnt
}

# A committed x to its printed precision: the reports read back from a report's
# table (a '# source' line) carry one decimal, the others six significant digits.
proc xc::agrees_printed {mine x file} {
    set one_decimal [regexp {\n# source\t} [rp::read_file $file]]
    set tol [expr {$one_decimal ? 0.05 + 1e-9 : max(1e-9, 5e-6 * abs($x))}]
    expr {abs($mine - $x) <= $tol}
}

foreach {report kit} {sky130A sky130A short_sky130A sky130A ihp-sg13g2 ihp-sg13g2} {
    test crosscheck-stats-committed-$report "Lab 3 $report: uniqueness and flips recomputed from the report's histograms" -body {
        set md [file join $::rp::root labs lab3 results $report.md]
        set tsv [xc::results lab3 $report]
        set H [xc::histograms $md]
        set r {}
        lassign [xc::hist_figures [dict get $H inter]] u - - pairs
        set row [xc::committed $tsv [list "uniqueness (eq. 13)"]]
        xc::row "uniqueness from the inter-chip HD histogram, %" $report [dict get $row x] [format %.6g $u]
        lappend r [list uniqueness [xc::agrees_printed $u [dict get $row x] $tsv] pairs $pairs]
        # the report's reliability table: the typical process's rows
        set text [rp::read_file $md]
        dict for {cond h} $H {
            if {$cond eq "inter"} continue
            lassign [xc::hist_figures $h] fl bits worst chips
            set row [xc::committed $tsv [list "flips vs nominal ($cond)" "flips vs tt nominal ($cond)"]]
            xc::row "flips ($cond) from the intra-chip HD histogram, %" $report [dict get $row x] [format %.6g $fl]
            # the table row: "| [tt |] cond (...) | flips | reliability | worst chip | flipped of N |"
            if {![regexp -line "^\\|(?: tt \\|)? $cond \\(\[^)\]*\\) \\| (\[0-9.\]+)\[^|\]* \\| (\[0-9.\]+) \\| (\[0-9.\]+) \\| (\\d+) of (\\d+) \\|" $text -> tfl trel tworst tbits tall]} {
                lappend r [list $cond "no table row"]
                continue
            }
            lappend r [list $cond [xc::agrees_printed $fl [dict get $row x] $tsv] \
                [expr {abs($tworst - $worst) < 0.005 && $tbits == $bits && abs($trel - (100.0 - $fl)) < 0.005}]]
        }
        set r
    } -result [dict get {
        sky130A       {{uniqueness 1 pairs 780} {cold 1 1} {hot 1 1} {vlow 1 1} {vhigh 1 1}}
        short_sky130A {{uniqueness 1 pairs 15} {hot 1 1} {vlow 1 1}}
        ihp-sg13g2    {{uniqueness 1 pairs 15} {hot 1 1} {vlow 1 1}}
    } $report]
}

# ================================================================== 2. bitcell area
# The GDS of the Lab 7 cell, written by the lab's own layout procedure
# (sramlay::magic_body: the kit's layout script in batch Magic, the same call the
# lab makes), measured by KLayout: the area of the cell's boundary shape (Magic
# writes the FIXED_BBOX as the kit's boundary layer), the box of every other shape
# of the cell, and the block (cell + strap). The committed figure is Magic's
# boundary (labs/lab7/results/<kit>.tsv, 'bitcell area (boundary)', column x).
set xc::boundary_layer {sky130A {235 4} ihp-sg13g2 {189 4}}

proc xc::klayout_cell {gds kit} {
    lassign [dict get $xc::boundary_layer $kit] bl bd
    set py [rp::write_file [file join [file dirname $gds] measure.py] [string map [list @BL@ $bl @BD@ $bd] {
import sys
import klayout.db as db
ly = db.Layout()
ly.read(sys.argv[1])
u = ly.dbu
def box(b):
    return "%.6f %.6f %.6f %.6f" % (b.left * u, b.bottom * u, b.right * u, b.top * u)
for name in ("sram6t_cell", "sram6t"):
    c = ly.cell(name)
    bnd = db.Region()
    other = db.Region()
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        r = db.Region(c.begin_shapes_rec(li))
        if info.layer == @BL@ and info.datatype == @BD@:
            bnd += r
        elif info.datatype not in (5, 16, 25, 2) or name == "sram6t_cell":
            other += r
    print("%s boundary_area %.6f" % (name, bnd.merged().area() * u * u))
    print("%s boundary_box %s" % (name, box(bnd.bbox())))
    print("%s drawn_box %s" % (name, box(other.bbox())))
}]]
    set d [dict create]
    foreach line [split [exec $::kl_py $py $gds] \n] {
        if {[llength $line] >= 2} { dict set d [lindex $line 0] [lindex $line 1] [lrange $line 2 end] }
    }
    return $d
}

proc xc::boxarea {b} { lassign $b x1 y1 x2 y2; expr {($x2 - $x1) * ($y2 - $y1)} }

foreach kit {sky130A ihp-sg13g2} {
    test crosscheck-area-$kit "bitcell area on $kit: KLayout on the lab's GDS against the committed Magic figure, within 1 %" -constraints {xschem magic klayout} -body {
        kit::load $kit
        set dir [rp::build_dir test crosscheck $kit area]
        set net [lindex [netlist::dut sram6t "" [file join $dir net]] 0]
        layout::magic [file join $dir layout] draw [sramlay::magic_body [sramlay::sizes $net]] 300
        set K [xc::klayout_cell [file join $dir layout sram6t.gds] $kit]
        set magic [dict get [xc::committed [xc::results lab7 $kit] {{bitcell area (boundary)}}] x]
        set a_bnd [dict get $K sram6t_cell boundary_area]
        set a_drawn [xc::boxarea [dict get $K sram6t_cell drawn_box]]
        set a_block [xc::boxarea [dict get $K sram6t drawn_box]]
        xc::row "bitcell area (boundary), µm²" $kit [format %.4f $magic] [format %.4f $a_bnd]
        xc::row "bitcell area (extent of the drawn shapes), µm²" $kit [format %.4f $magic] [format %.4f $a_drawn]
        # the boundary and the drawn extent agree with Magic; the block with its
        # strap (a swapped cell) and half or twice the area do not
        list [expr {[xc::rel $a_bnd $magic] <= 0.01}] [expr {[xc::rel $a_drawn $magic] <= 0.01}] \
            [expr {[xc::rel $a_block $magic] <= 0.01}] [expr {[xc::rel [expr {$a_bnd / 2}] $magic] <= 0.01}] \
            [expr {[xc::rel [expr {$a_bnd * 2}] $magic] <= 0.01}]
    } -result {1 1 0 0 0}
}

# ================================================================== 3. idle |VGS|
# An own operating point of the 4T ring (en = 0, every challenge bit 0, typical
# models, 27 °C, one ngspice op, every node printed). Each PMOS's terminals are
# found here by name, by following the instance lines of the netlist down to the
# device line (not through Lab 4's graph of the loop): the enable gate is the
# ring's NAND2 with en on a pin, the stages its stage4t instances. The sense: the
# source of a PMOS is its higher diffusion, VGS = vG - vS; a PMOS under NBTI
# stress has its gate below its source (VGS < 0). Held to the committed short form
# (labs/lab4/results/short_<kit>.tsv, 27 °C): the worst device of each class by
# name, its |VGS| (enable gate 1 %, stages 20 %), the sign.

# Cells of a netlist: dict cell -> {pins {..} lines {{tok ..} ..}} (lower case).
proc xc::cells {file} {
    set text [string tolower [rp::read_file $file]]
    regsub -all {\n\+} $text " " text
    set cells [dict create]
    set cell ""
    foreach line [split $text \n] {
        set tok [regexp -all -inline {\S+} $line]
        if {![llength $tok] || [string index [lindex $tok 0] 0] eq "*"} continue
        if {[lindex $tok 0] eq ".subckt"} {
            set cell [lindex $tok 1]
            dict set cells $cell [dict create pins [lsearch -all -inline -not [lrange $tok 2 end] *=*] lines {}]
        } elseif {[lindex $tok 0] eq ".ends"} {
            set cell ""
        } elseif {$cell ne ""} {
            dict with cells $cell { lappend lines [lsearch -all -inline -not $tok *=*] }
        }
    }
    return $cells
}

# Global node of a local net: a pin of the cell maps through the parent, 0 is
# ground, anything else is <instance path>.<net>.
proc xc::node {prefix map net} {
    if {[dict exists $map $net]} { return [dict get $map $net] }
    if {$net in {0 gnd}} { return 0 }
    return $prefix.$net
}

# The device at path (e.g. xs[24].xm3) below instance prefix of cell:
# {d g s b model} as global node names.
proc xc::terminals {cells cell prefix map path} {
    set names [split $path .]
    foreach name [lrange $names 0 end-1] {
        set line [lsearch -exact -inline -index 0 [dict get $cells $cell lines] $name]
        if {$line eq ""} { error "no instance $name in $cell" }
        set sub [lindex $line end]
        set sub_map [dict create]
        foreach p [dict get $cells $sub pins] n [lrange $line 1 end-1] { dict set sub_map $p [xc::node $prefix $map $n] }
        set prefix $prefix.$name
        set cell $sub
        set map $sub_map
    }
    set line [lsearch -exact -inline -index 0 [dict get $cells $cell lines] [lindex $names end]]
    if {$line eq ""} { error "no device [lindex $names end] in $cell" }
    list {*}[lmap n [lrange $line 1 4] { xc::node $prefix $map $n }] [lindex $line 5]
}

# The PMOS device paths below each instance of the ring cell whose cell is sub
# (and, if given, which has net on one of its pins).
proc xc::pmos_paths {cells ring sub {net ""}} {
    set out {}
    foreach line [dict get $cells $ring lines] {
        if {[lindex $line end] ne $sub || ($net ne "" && $net ni [lrange $line 1 end-1])} continue
        foreach dev [dict get $cells $sub lines] {
            if {[string match *[kit::get pmos] [lindex $dev 5]]} { lappend out [lindex $line 0].[lindex $dev 0] }
        }
    }
    return $out
}

# One op of the ring: dict node -> volts.
proc xc::idle_op {kit dir} {
    lassign [netlist::dut ring4t "" [file join $dir net]] file cell pins
    set conn {}
    foreach p $pins {
        lappend conn [switch -glob -- $p { en { expr {"en"} } ch* { expr {"ch"} } vdd { expr {"vdd"} } vss { expr 0 } default { expr {"x_$p"} } }]
    }
    set deck [join [list "* cross-check: idle operating point of the 4T ring, en = 0, challenge 0" \
        [kit::model_line tt] ".include \"$file\"" ".temp 27" \
        "Vvdd vdd 0 [kit::vdd_v]" "Ven en 0 0" "Vch ch 0 0" "Xdut [join $conn { }] $cell" \
        ".control" "set numdgt=10" "op" "echo \"@OP\"" "print all" "echo \"@OPEND\"" [string trim [spice::end_marker]] ".endc" ".end"] \n]
    set res [dict get [spice::run_all [list [dict create name op dir [file join $dir op] deck $deck]]] op]
    if {[dict get $res status] ne "ok"} { error "idle op failed: [dict get $res message]" }
    set text [rp::read_file [dict get $res log]]
    set text [string range $text [string first "@OP\n" $text] [string first "@OPEND" $text]]
    set v [dict create 0 0.0]
    foreach {- n x} [regexp -all -inline -line {^(\S+) = (\S+)$} $text] { dict set v [string tolower $n] $x }
    list $v [xc::cells $file] [string tolower $cell] [lmap p $pins c $conn { list [string tolower $p] $c }]
}

# {path vgs} of each device, vgs = vG - vS with S the higher diffusion; sense -1
# reads vS - vG (a planted sign swap).
proc xc::vgs_of {V cells ring pmap paths {sense 1}} {
    set map [dict create]
    foreach pc $pmap { dict set map {*}$pc }
    set out {}
    foreach p $paths {
        lassign [xc::terminals $cells $ring xdut $map $p] d g s b
        set vg [dict get $V $g]
        set vsrc [expr {max([dict get $V $d], [dict get $V $s])}]
        lappend out [list $p [expr {$sense * ($vg - $vsrc)}]]
    }
    return $out
}

# The device of the largest (pick max) or smallest (min) |VGS|: {path vgs}.
proc xc::pick {rows {which max}} {
    set best ""
    foreach r $rows {
        set a [expr {abs([lindex $r 1])}]
        if {$best eq "" || ($which eq "max" ? $a > abs([lindex $best 1]) : $a < abs([lindex $best 1]))} { set best $r }
    }
    return $best
}

foreach kit {sky130A ihp-sg13g2} {
    test crosscheck-idle-vgs-$kit "idle |VGS| on $kit: an own op of the 4T ring against the committed Lab 4 short form, sense included" -constraints {xschem ngspice} -body {
        kit::load $kit
        lassign [xc::idle_op $kit [rp::build_dir test crosscheck $kit idle]] V cells ring pmap
        set tsv [xc::results lab4 short_$kit]
        set r {}
        foreach {class sub net tol} {"enable gate" nand2 en 0.01 stages stage4t "" 0.20} {
            set paths [xc::pmos_paths $cells $ring $sub $net]
            set rows [xc::vgs_of $V $cells $ring $pmap $paths]
            lassign [xc::pick $rows] dev vgs
            set c [xc::committed $tsv [list "worst |VGS|, ring4t $class ([llength $paths] PMOS)"] "idle, tt, 27 °C, at *"]
            set cdev [lindex [dict get $c cond] end]
            set x [dict get $c x]
            xc::row "idle |VGS|, ring4t $class (worst, $dev), V" $kit $x [format %.6g [expr {abs($vgs)}]]
            # planted: the sign read the other way round; the smallest device for the
            # worst (the enable gate's two PMOS both sit at VDD: there the two agree)
            lassign [xc::pick [xc::vgs_of $V $cells $ring $pmap $paths -1]] - swapped
            lassign [xc::pick $rows min] - smallest
            lappend r $class [llength $paths] [expr {$dev eq $cdev}] [expr {[xc::rel [expr {abs($vgs)}] $x] <= $tol}] \
                [expr {$class eq "stages" ? abs($vgs) < 1e-3 : $vgs < -0.99 * [kit::vdd_v]}] \
                [list sense_swapped_caught [expr {$class eq "stages" ? "-" : $swapped > 0}] \
                      min_for_max_caught [expr {[xc::rel [expr {abs($smallest)}] $x] > $tol}]]
        }
        set r
    } -result {{enable gate} 2 1 1 1 {sense_swapped_caught 1 min_for_max_caught 0} stages 50 1 1 1 {sense_swapped_caught - min_for_max_caught 1}}
}

# ================================================================== 4. write trip and DRV
# Lab 7 measures the write trip in a transient (bl ramped from VDD to 0 V in
# 200 ns, wl high, the cell holding q = 1; the bl voltage where q = qb) and the DRV
# from hold butterflies on a supply grid (the lowest supply from which upwards both
# lobes are at least cell::drv_lobe_v = 10 mV wide). The second methods:
#  - write trip: a DC sweep of bl from VDD down to 0 V in 1 mV steps, the cell
#    started in q = 1 (.nodeset) and carried along the sweep (each point starts
#    from the last): the bl voltage where q = qb; the same sweep of the other bit
#    line (a swapped edge) must not write the cell;
#  - DRV: a retention transient. Copies of the cell, each on its own supply, each
#    with DC noise sources of the margin in series with both inverters' inputs
#    (Seevinck: the largest square of a lobe is the largest such noise the state
#    survives), in the sense that attacks the state it holds; written at nominal
#    VDD, the supply lowered in 100 ns to a grid value from 2.5 mV steps and held
#    for 20 ms; a cell retains when its stored difference keeps its sign with at
#    least a tenth of the supply. The DRV is the lowest grid supply from which
#    upwards every cell retains. The same cells without noise give the supply
#    where the hold lobes close (the margin read as 0), which must lie below.
# Typical models, 27 °C, both kits; against the committed full form
# (labs/lab7/results/<kit>.tsv), within 10 %.
set xc::drv_grid {sky130A {0.120 0.300} ihp-sg13g2 {0.040 0.200}}
set xc::drv_step 0.0025
set xc::drv_hold_s 20e-3

# The cell with noise sources: sram6t_n (pins of sram6t, parameter vn): the
# inputs of the inverter driving q (gate net qb) see qb + vn, those of the one
# driving qb (gate net q) see q - vn; vn > 0 attacks q = 1, vn < 0 attacks q = 0.
proc xc::noisy_cell {netfile} {
    set text [rp::read_file $netfile]
    regsub -all {\n\+} $text " " text
    set out {}
    set in 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+sram6t\s+(.*)$} $line -> pins]} {
            set in 1
            lappend out ".subckt sram6t_n [string trim $pins] vn=0"
            continue
        }
        if {!$in} continue
        if {[regexp -nocase {^\.ends} $line]} {
            lappend out "Vn1 gqb qb dc {vn}" "Vn2 q gq dc {vn}" ".ends"
            break
        }
        if {[regexp -nocase {^x} $line]} {
            set tok [regexp -all -inline {\S+} $line]
            switch -- [string tolower [lindex $tok 2]] { qb { lset tok 2 gqb } q { lset tok 2 gq } }
            lappend out [join $tok " "]
        }
    }
    if {[llength [lsearch -all -regexp $out {^[Xx]\S* \S+ g(q|qb) }]] != 4} { error "sram6t: expected four devices with a gate on q or qb" }
    join $out \n
}

proc xc::wtp_deck {file cell vdd} {
    set V [format %g $vdd]
    join [list "* cross-check: write trip by a DC sweep of the bit line" [kit::model_line tt] ".include \"$file\"" ".temp 27" \
        "Vvdd vdd 0 $V" "Vwl wl 0 $V" "Vbl bl 0 $V" "Vblb blb 0 $V" "X1 wl bl blb q qb vdd 0 $cell" \
        ".nodeset v(q)=$V v(qb)=0" ".control" [string trim [spice::preset {wt wt_other qs}]] \
        "dc vbl $V 0 -1m" "meas dc wt find v(bl) when v(q)=v(qb)" "meas dc qs find v(q) at=$V" \
        "dc vblb $V 0 -1m" "meas dc wt_other find v(blb) when v(q)=v(qb)" \
        [string trim [spice::emit {wt wt_other qs}]] [string trim [spice::end_marker]] ".endc" ".end"] \n
}

proc xc::drv_deck {netfile vdd lo hi step vn hold} {
    set L [list "* cross-check: retention transient with series noise sources" [kit::model_line tt] ".temp 27" [xc::noisy_cell $netfile]]
    set ic {}
    set cells {}
    set k 0
    for {set i 0} {$lo + $i * $step <= $hi + 1e-9} {incr i} {
        set v [format %.4f [expr {$lo + $i * $step}]]
        foreach {s noise} [list 1 $vn 0 [expr {-$vn}] 1 0 0 0] {
            lappend L "Vd$k d$k 0 PWL(0 $vdd 2n $vdd 102n $v)" "X$k 0 d$k d$k q$k qb$k d$k 0 sram6t_n vn=$noise"
            lappend ic "v(q$k)=[expr {$s * $vdd}] v(qb$k)=[expr {(1 - $s) * $vdd}]"
            lappend cells [list $k $v $s $noise]
            incr k
        }
    }
    lappend L ".ic [join $ic { }]" ".control" "tran 10n $hold 0 [expr {$hold / 200.0}] uic"
    set keys {}
    foreach c $cells {
        set k [lindex $c 0]
        lappend L "meas tran a$k find v(q$k) at=$hold" "meas tran b$k find v(qb$k) at=$hold"
        lappend keys a$k b$k
    }
    lappend L [string trim [spice::emit $keys]] [string trim [spice::end_marker]] ".endc" ".end"
    list [join $L \n] $cells
}

# The DRV of one kind of cell (with noise or without) from the transient: the
# lowest grid supply from which upwards every such cell retains (its stored
# difference still of its sign and at least a tenth of the supply; the other sign
# with as much is a lost state, anything between undecided). Returns {drv
# undecided}: the cells at the grid supply just below the DRV, the one that
# decides it, that the hold left undecided (counted as lost).
proc xc::drv_from {res cells noisy} {
    set state [dict create]
    foreach c $cells {
        lassign $c k v s noise
        if {($noise != 0) != $noisy} continue
        set d [expr {[spice::value $res a$k] - [spice::value $res b$k]}]
        set signed [expr {$s ? $d : -$d}]
        dict lappend state $v [expr {$signed >= 0.1 * $v ? "kept" : ($signed <= -0.1 * $v ? "lost" : "undecided")}]
    }
    set drv ""
    set below ""
    foreach v [lsort -real -decreasing [dict keys $state]] {
        if {[lsearch -exact -all -not [dict get $state $v] kept] ne ""} { set below $v; break }
        set drv $v
    }
    set undecided [expr {$below eq "" ? 0 : [llength [lsearch -exact -all [dict get $state $below] undecided]]}]
    list $drv $undecided
}

foreach kit {sky130A ihp-sg13g2} {
    test crosscheck-write-trip-$kit "write trip on $kit, tt/27 °C: a DC sweep of the bit line against the lab's transient, within 10 %" -constraints {xschem ngspice} -body {
        kit::load $kit
        set dir [rp::build_dir test crosscheck $kit wtp]
        lassign [netlist::dut sram6t "" [file join $dir net]] file cell
        set vdd [kit::vdd_v]
        set res [dict get [spice::run_all [list [dict create name wtp dir [file join $dir run] deck [xc::wtp_deck $file $cell $vdd]]]] wtp]
        set wt [spice::value $res wt]
        set c [xc::committed [xc::results lab7 $kit] {{write trip point}} [format "tt/27C/%.2fV" $vdd]]
        set x [xc::printed [dict get $c value]]
        xc::row "write trip point, tt/27 °C, V" $kit $x [format %.4f $wt]
        set other [expr {[catch {spice::value $res wt_other}] ? "not written" : "written"}]
        # planted: bl read as its drop from VDD, half the figure; the other bit line
        list [expr {[spice::value $res qs] > 0.9 * $vdd}] [expr {[xc::rel $wt $x] <= 0.10}] \
            [expr {[xc::rel [expr {$vdd - $wt}] $x] > 0.10}] [expr {[xc::rel [expr {$wt / 2}] $x] > 0.10}] $other
    } -result {1 1 1 1 {not written}}

    test crosscheck-drv-$kit "DRV on $kit, tt/27 °C: a retention transient with the lobe criterion as noise sources against the lab's butterflies, within 10 %" -constraints {xschem ngspice} -body {
        kit::load $kit
        set dir [rp::build_dir test crosscheck $kit drv]
        set file [lindex [netlist::dut sram6t "" [file join $dir net]] 0]
        lassign [dict get $xc::drv_grid $kit] lo hi
        lassign [xc::drv_deck $file [kit::vdd_v] $lo $hi $xc::drv_step $cell::drv_lobe_v $xc::drv_hold_s] deck cells
        set res [dict get [spice::run_all [list [dict create name drv dir [file join $dir run] deck $deck]]] drv]
        lassign [xc::drv_from $res $cells 1] drv undecided
        lassign [xc::drv_from $res $cells 0] v0
        set x [xc::printed [dict get [xc::committed [xc::results lab7 $kit] {{data-retention voltage (hold, nominal cell)}} tt/27C] value]]
        xc::row "DRV (lobes >= [expr {round($cell::drv_lobe_v * 1e3)}] mV), tt/27 °C, V" $kit $x $drv
        xc::row "supply where the hold lobes close (no margin; reported beside the DRV), V" $kit $x $v0
        # the grid brackets it, every noisy cell decided; without the margin the
        # lobes close lower down
        list [expr {$drv > $lo && $drv < $hi}] [expr {[xc::rel $drv $x] <= 0.10}] $undecided [expr {$v0 < $drv}]
    } -result {1 1 0 1}
}

# ================================================================== 5. extracted vs schematic read SNM
# Lab 7 holds the read SNM of the schematic cell at every condition and of the
# extracted cell at tt and at the worst condition. They differ, and
# labs/lab7/README.md ("What LVS cannot see") explains why: the schematic's
# pull-down of width 2W is drawn as two fingers of width W, and a narrow device's
# current is not proportional to its width. On SG13G2 two 0.15 µm fingers carry
# about 40 % more than one 0.30 µm device: the extracted read SNM is about 40 mV
# higher at tt, and the schematic redrawn with ng=2 gives the extracted figures
# (267 mV at tt, 188 mV at fs/125 °C/-10 %) to the millivolt. On SKY130 two
# 0.42 µm fingers carry 6-12 % less than one 0.84 µm device: the extracted read
# SNM is a few mV lower. The band held here, on every committed Lab 7 table
# (the full and the short form): extracted minus schematic at the same condition
# within 15 mV of the README's stated shift on SG13G2, and lower by less than
# 15 mV on SKY130; the extracted figures the README quotes, to 1 mV. No simulation.
set xc::snm_band {sky130A {-0.015 0.0} ihp-sg13g2 {-0.015 0.015}}

foreach kit {sky130A ihp-sg13g2} {
    test crosscheck-snm-pex-$kit "extracted vs schematic read SNM on $kit: the committed difference stays in the band the README explains" -body {
        set readme [rp::read_file [file join $::rp::root labs lab7 README.md]]
        regsub -all {\s+} $readme " " readme
        if {![regexp {the extracted cell's read SNM is about (\d+) mV \*higher\*} $readme -> shift_mv]} { error "README: no stated SG13G2 shift" }
        if {![regexp {gives a read SNM of (\d+) mV at tt and (\d+) mV at fs/125} $readme -> ng2_tt ng2_worst]} { error "README: no ng=2 figures" }
        if {![regexp {the extracted read SNM is a few mV lower} $readme]} { error "README: no stated SKY130 shift" }
        lassign [dict get $xc::snm_band $kit] lo hi
        set centre [expr {$kit eq "ihp-sg13g2" ? $shift_mv * 1e-3 : 0.0}]
        set r {}
        foreach name [list $kit short_$kit] {
            set tsv [xc::results lab7 $name]
            foreach d [xc::verdicts $tsv] {
                if {[dict get $d what] ne "read SNM, extracted cell"} continue
                set cond [dict get $d cond]
                set pex [dict get $d x]
                set sch [dict get [xc::committed $tsv {{read SNM}} $cond] x]
                set delta [expr {$pex - $sch}]
                xc::row "read SNM, schematic (project) vs extracted (independent), $cond, $name, mV" $kit [format %.1f [expr {1e3 * $sch}]] [format %.1f [expr {1e3 * $pex}]]
                set in [expr {$delta >= $centre + $lo && $delta <= $centre + $hi && ($kit ne "sky130A" || $delta < 0)}]
                # planted: the two columns swapped
                set swapped [expr {-$delta >= $centre + $lo && -$delta <= $centre + $hi && ($kit ne "sky130A" || -$delta < 0)}]
                set quoted "-"
                if {$kit eq "ihp-sg13g2"} {
                    set q [expr {[string match tt/* $cond] ? $ng2_tt : $ng2_worst}]
                    set quoted [expr {abs(1e3 * $pex - $q) <= 1.0}]
                }
                lappend r [list $name [lindex [split $cond /] 0] $in $quoted swapped_caught [expr {!$swapped}]]
            }
        }
        set r
    } -result [dict get {
        sky130A    {{sky130A tt 1 - swapped_caught 1} {sky130A sf 1 - swapped_caught 1} {short_sky130A tt 1 - swapped_caught 1} {short_sky130A sf 1 - swapped_caught 1}}
        ihp-sg13g2 {{ihp-sg13g2 tt 1 1 swapped_caught 1} {ihp-sg13g2 fs 1 1 swapped_caught 1} {short_ihp-sg13g2 tt 1 1 swapped_caught 1} {short_ihp-sg13g2 fs 1 1 swapped_caught 1}}
    } $kit]
}

# ------------------------------------------------------------------ the table
puts "\nCross-check table (figure | kit | project | independent | delta)"
foreach r $xc::table { puts "  [join $r { | }]" }
puts [format "crosscheck.test: %.1f s wall" [expr {([clock milliseconds] - $t_file) / 1000.0}]]

cleanupTests
