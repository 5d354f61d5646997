# Every gate of the specification table just past its limit on both sides,
# generated from spec/spec.tcl: for each row, each kit and each bound the row has
# (min, max), a value 1e-4 (relative) beyond the limit fails and one 1e-4 inside
# passes, through spec::passes and through verdict::figure, the path every lab
# grades by (its pass field, its printed value and limit). A value that is no
# finite number of the right sign is MEAS_FAILED on every row. The percentages a
# lab computes from a sample (Lab 3's statistics, Lab 5's added flips, Lab 7's
# power-up cells) reach the same test at the sample's own resolution, one bit
# past the limit; and no lab holds a figure to a limit of the table by itself.
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. lib rp.tcl]
source [file join $::rp::root labs lab3 lab.tcl]
source [file join $::rp::root labs lab5 lab.tcl]
source [file join $::rp::root labs lab7 entropy.tcl]
spec::load

set rel 1e-4
set kits [kit::known]

# The bounds of the table: {row kit side limit}, one per row, kit and bound it has.
set bounds {}
foreach id [spec::ids] {
    foreach kit $kits {
        lassign [spec::limit $id $kit] lo hi
        if {$lo ne ""} { lappend bounds [list $id $kit min $lo] }
        if {$hi ne ""} { lappend bounds [list $id $kit max $hi] }
    }
}
puts [format "boundary: %d rows x %d kits: %d bounds, %d cases (each through spec::passes and verdict::figure)" \
    [llength [spec::ids]] [llength $kits] [llength $bounds] [expr {2 * [llength $bounds]}]]

# A value rel beyond the limit (where it fails) or rel inside it (where it passes).
proc beyond {side lim} {
    set d [expr {$lim != 0 ? $::rel * abs($lim) : $::rel}]
    expr {$side eq "min" ? $lim - $d : $lim + $d}
}
proc inside {side lim} {
    set d [expr {$lim != 0 ? $::rel * abs($lim) : $::rel}]
    expr {$side eq "min" ? $lim + $d : $lim - $d}
}

# What verdict::figure makes of a value: the differences from what it must make,
# "" when none. want: 1 pass, 0 fail, MEAS_FAILED a named failure.
proc graded {row kit value want} {
    verdict::reset
    set cause "cause of $row"
    set ret [verdict::figure boundary $kit $row "$row figure" cond $value $cause]
    set vs [verdict::all]
    if {[llength $vs] != 1} { return "[llength $vs] verdicts" }
    set v [lindex $vs 0]
    set bad {}
    if {[dict get $v limit] ne [spec::limit_text $row $kit]} { lappend bad "limit '[dict get $v limit]'" }
    if {[dict get $v row] ne $row || [dict get $v kit] ne $kit} { lappend bad "row/kit [dict get $v row]/[dict get $v kit]" }
    if {$want eq "MEAS_FAILED"} {
        if {$ret != 0 || [dict get $v pass] != 0} { lappend bad "graded (pass [dict get $v pass])" }
        if {[dict get $v value] ne "MEAS_FAILED" || [dict get $v x] ne "MEAS_FAILED"} { lappend bad "value '[dict get $v value]' x '[dict get $v x]'" }
        if {![string match "$cause MEAS_FAILED: *" [dict get $v note]]} { lappend bad "note '[dict get $v note]'" }
    } else {
        if {$ret != $want || [dict get $v pass] != $want} { lappend bad "pass [dict get $v pass], returned $ret" }
        # printed to three digits, or more where three would print a failing figure as its limit
        if {[dict get $v value] ne [verdict::value_text $row $kit $value]} { lappend bad "value '[dict get $v value]'" }
        if {!$want} {
            foreach l [spec::limit $row $kit] {
                if {$l ne "" && [dict get $v value] eq [spec::fmt $l [spec::field $row unit]]} { lappend bad "a failing figure printed as its limit '[dict get $v value]'" }
            }
        }
        if {[dict get $v x] != $value} { lappend bad "x [dict get $v x]" }
        if {[dict get $v note] ne [expr {$want ? "" : $cause}]} { lappend bad "note '[dict get $v note]'" }
    }
    join $bad "; "
}

# ---- the table itself

test boundary-every-row-both-kits {every row has a limit for every kit and at least one bound; every limit is a positive number} -body {
    set bad {}
    foreach id [spec::ids] {
        if {[lsort [dict keys [spec::field $id limits]]] ne [lsort $kits]} { lappend bad "$id: kits [dict keys [spec::field $id limits]]" }
        foreach kit $kits {
            lassign [spec::limit $id $kit] lo hi
            if {$lo eq "" && $hi eq ""} { lappend bad "$id $kit: no bound" }
            foreach l [list $lo $hi] {
                if {$l ne "" && !([string is double -strict $l] && $l > 0)} { lappend bad "$id $kit: limit '$l'" }
            }
        }
    }
    list [expr {[llength [spec::ids]] > 0}] [llength $kits] $bad
} -result {1 2 {}}

# ---- just past and just inside every bound

test boundary-passes {spec::passes: 1e-4 beyond each bound fails, 1e-4 inside passes, the limit itself passes (bounds are inclusive)} -body {
    set bad {}
    foreach b $bounds {
        lassign $b row kit side lim
        if {[spec::passes $row $kit [beyond $side $lim]] != 0} { lappend bad "$row $kit $side: [beyond $side $lim] passes" }
        if {[spec::passes $row $kit [inside $side $lim]] != 1} { lappend bad "$row $kit $side: [inside $side $lim] fails" }
        if {[spec::passes $row $kit $lim] != 1} { lappend bad "$row $kit $side: the limit $lim fails" }
    }
    set bad
} -result {}

test boundary-verdict {verdict::figure: 1e-4 beyond each bound is a FAIL with the cause, 1e-4 inside a PASS; each prints the value and the limit as spec::limit_text} -body {
    set bad {}
    set n 0
    foreach b $bounds {
        lassign $b row kit side lim
        foreach {value want} [list [beyond $side $lim] 0 [inside $side $lim] 1 $lim 1] {
            set d [graded $row $kit $value $want]
            if {$d ne ""} { lappend bad "$row $kit $side $value: $d" }
            incr n
        }
    }
    list $n $bad
} -result [list [expr {3 * [llength $bounds]}] {}]

test boundary-printed-precision {a value 1e-4 beyond a bound still fails once printed to six significant digits (stats.py's summary, spice's echo)} -body {
    set bad {}
    foreach b $bounds {
        lassign $b row kit side lim
        set v [format %.6g [beyond $side $lim]]
        if {[spec::passes $row $kit $v]} { lappend bad "$row $kit $side: $v passes" }
    }
    set bad
} -result {}

# ---- values that are no figure

test boundary-unmeasurable {NaN, infinities, empty, a failure's name and a negative value are MEAS_FAILED on every row and kit, never graded (a negative difference of a signed row excepted: it is a figure)} -body {
    set bad {}
    set n 0
    foreach id [spec::ids] {
        foreach kit $kits {
            lassign [spec::limit $id $kit] lo hi
            # a negative value whose size passes the row: a sign error, not a small figure
            set ok [expr {$hi ne "" ? [inside max $hi] : [inside min $lo]}]
            foreach value [list NaN nan Inf -Inf "" NO_OSCILLATION [expr {-$ok}] -1e-15] {
                # a row that is a difference (spec::signed: added flips) grades a negative figure
                if {[spec::signed $id] && [string is double -strict $value] && $value < 0 && $value > -1e300} {
                    set d [graded $id $kit $value [spec::passes $id $kit $value]]
                    if {$d ne "" || ![spec::passes $id $kit $value]} { lappend bad "$id $kit '$value': a signed row's negative figure: $d" }
                    incr n
                    continue
                }
                if {[spec::passes $id $kit $value]} { lappend bad "$id $kit '$value': spec::passes" }
                set d [graded $id $kit $value MEAS_FAILED]
                if {$d ne ""} { lappend bad "$id $kit '$value': $d" }
                incr n
            }
        }
    }
    list $n $bad
} -result [list [expr {8 * [llength [spec::ids]] * [llength $kits]}] {}]

test boundary-zero {zero is a figure, not a failure: it passes a max-only row and fails a row with a minimum} -body {
    set bad {}
    foreach id [spec::ids] {
        foreach kit $kits {
            lassign [spec::limit $id $kit] lo hi
            set want [expr {$lo eq "" ? 1 : 0}]
            set d [graded $id $kit 0 $want]
            if {$d ne ""} { lappend bad "$id $kit: $d" }
        }
    }
    set bad
} -result {}

# ---- percentages computed from a sample, graded at its resolution (one bit)

# Lab 3: responses of m chips x n challenges at the nominal condition and one
# more: `ones` response bits 1 at nominal, `flips` of them flipped at the other;
# statistics by stats.py (population::stats, as the lab), graded as the lab does.
proc lab3_summary {dir m n ones flips} {
    file mkdir $dir
    set t "chip\tchallenge\tcondition\tfA_hz\tfB_hz\tbit\n"
    set k 0
    for {set c 0} {$c < $m} {incr c} {
        for {set j 0} {$j < $n} {incr j} {
            set b [expr {$k < $ones ? 1 : 0}]
            set f [expr {$k < $flips ? 1 - $b : $b}]
            set d [expr {1e5 * (1 + $k)}]
            foreach {cond bit} [list nom $b hot $f] {
                set fa [expr {$bit ? 2e8 + $d : 2e8 - $d}]
                append t "$c\tw$j\t$cond\t$fa\t2e8\t$bit\n"
            }
            incr k
        }
    }
    rp::write_file [file join $dir responses.tsv] $t
    population::stats [dict create dir $dir conditions {nom hot}]
}

test boundary-lab3-sampled {Lab 3: uniformity at 40 % and 60 % and flips at 5 % of 2000 bits pass; one bit beyond fails, through stats.py and verdict::figure with the sample's cause} -body {
    kit::load sky130A
    set dir [rp::build_dir test boundary lab3]
    set m 40; set n 50
    set bits [expr {$m * $n}]
    lassign [spec::limit uniformity_pct sky130A] ulo uhi
    lassign [spec::limit flips_corners_pct sky130A] - fhi
    set out {}
    set k 0
    foreach {ones flips} [list [expr {$bits * $uhi / 100}] [expr {$bits * $fhi / 100}] \
                              [expr {$bits * $uhi / 100 + 1}] [expr {$bits * $fhi / 100 + 1}] \
                              [expr {$bits * $ulo / 100}] 0 \
                              [expr {$bits * $ulo / 100 - 1}] 0] {
        set S [lab3_summary [file join $dir s[incr k]] $m $n $ones $flips]
        verdict::reset
        verdict::figure lab3 sky130A uniformity_pct "uniformity (eq. 10)" nom [dict get $S uniformity_pct] \
            [lab3::sampled_cause $S uniformity_pct "one ring systematically faster"]
        verdict::figure lab3 sky130A flips_corners_pct "flips vs tt nominal (hot)" hot [dict get $S flips_pct.hot] \
            [lab3::sampled_cause $S flips_pct.hot "the environment reorders pairs"]
        lappend out [lmap v [verdict::all] { list [dict get $v x] [dict get $v pass] }]
    }
    set out
} -result {{{60 1} {5 1}} {{60.05 0} {5.05 0}} {{40 1} {0 1}} {{39.95 0} {0 1}}}

# Lab 5: `bits` bits of a pair enrolled, `off` of them flipped with the aggressor
# off, `on` (those and more) with it on: added flips through lab5::compare.
proc lab5_added {bits off on} {
    set rows {}
    for {set k 0} {$k < $bits} {incr k} {
        set d [expr {1e5 * (1 + $k)}]
        lappend rows [list [expr {$k / 4}] [expr {$k % 4}] enroll [expr {2e8 + $d}] 2e8 1]
        foreach {c f} [list pl_off [expr {$k < $off}] pl_on [expr {$k < $on}]] {
            lappend rows [list [expr {$k / 4}] [expr {$k % 4}] $c [expr {$f ? 2e8 - $d : 2e8 + $d}] 2e8 [expr {!$f}]]
        }
    }
    dict get [lab5::compare [lab5::table $rows] pl_off pl_on] added_pct
}

test boundary-lab5-sampled {Lab 5: added flips of exactly 2 % of 200 bits pass, one bit more fails, through lab5::compare and verdict::figure} -body {
    lassign [spec::limit flips_aggressor_pct sky130A] - hi
    set at [expr {int(200 * $hi / 100)}]
    set out {}
    foreach on [list [expr {2 + $at}] [expr {3 + $at}]] {
        set a [lab5_added 200 2 $on]
        verdict::reset
        verdict::figure lab5 sky130A flips_aggressor_pct "added flips (plan)" plan $a "the aggressor reorders pairs"
        set v [lindex [verdict::all] 0]
        lappend out $a [dict get $v value] [dict get $v pass]
    }
    set out
} -result {2.0 {2.0 %} 1 2.5 {2.5 %} 0}

test boundary-lab7-powerup {Lab 7: the power-up cells' uniformity at 60 % of 640 cells passes its check, one cell more fails; the check is spec::passes on the RO rows} -body {
    set out {}
    lassign [spec::limit uniformity_pct sky130A] - hi
    set at [expr {int(640 * $hi / 100)}]
    foreach ones [list $at [expr {$at + 1}]] {
        # 10 chips x 64 cells, the ones spread over the chips; alternate chips
        # complementary for a uniqueness inside the row
        set all [string repeat 0 640]
        for {set k 0} {$k < $ones} {incr k} { set all [string replace $all $k $k 1] }
        set ref {}
        for {set c 0} {$c < 10} {incr c} { lappend ref [string range $all [expr {64 * $c}] [expr {64 * $c + 63}]] }
        set M [powerup::metrics $ref {}]
        verdict::reset
        powerup::verdicts sky130A $M
        set v [lindex [verdict::all] 1]
        lappend out [dict get $M uniformity_pct] [dict get $v pass]
    }
    set out
} -result {60.0 1 60.15625 0}

# ---- no lab holds a figure to a limit of the table by itself

# Every use of spec::limit (a row's raw bounds) in labs/, by file and proc, with
# what it is for and the variables it may compare with: a figure is held to the
# table by verdict::figure (spec::passes) only. datasheet: the limits written
# into a CACE datasheet; window: a bench window sized for the row's slowest ring;
# cause: the likely cause printed beside a failed figure; print: a limit printed.
set allowed {
    labs/lab2/cace.tcl        lab2cace::electrical_params {datasheet {}}
    labs/lab2/lab.tcl         lab2::cause                 {cause {lo}}
    labs/lab3/bench_speed.tcl bench::run                  {window {}}
    labs/lab3/cace.tcl        lab3cace::datasheet         {datasheet {}}
    labs/lab3/lab.tcl         lab3::sampled_cause         {cause {min max}}
    labs/lab5/cace.tcl        lab5cace::datasheet         {datasheet {}}
    labs/lab7/entropy.tcl     powerup::verdicts           {print {}}
}

# The variables of vars that body compares (<, >, <=, >=, ==, !=) with anything.
proc compared {vars body} {
    set out {}
    foreach v $vars {
        if {[regexp "\\\$$v\\M\\s*(<|>|==|!=)|(<|>|==|!=)=?\\s*\\\$$v\\M" $body]} { lappend out $v }
    }
    return $out
}

test boundary-detector {the comparison finder sees a bound compared either way round, and not a bound only printed or scaled} -body {
    list [compared {lo hi} {if {$v < $lo || $v > $hi} { return 0 }}] \
         [compared {lo hi} {expr {$hi >= $v}}] \
         [compared {lo hi} {set ok [expr {$x<=$lo}]}] \
         [compared {lo hi} {format "%s–%s" $lo $hi; expr {$hi / 1e6}}] \
         [compared {fmin} {set fminor 1; if {$fminor > 0} {}}]
} -result {{lo hi} hi lo {} {}}

# {file proc vars compared} for every use of spec::limit in labs/ (not results/).
proc limit_uses {} {
    set out {}
    set files [exec find [file join $::rp::root labs] -path */results -prune -o -type f ( -name *.tcl -o -name *.py ) -print]
    foreach f [lsort $files] {
        set lines [split [rp::read_file $f] \n]
        set rel [string range $f [string length $::rp::root/] end]
        for {set i 0} {$i < [llength $lines]} {incr i} {
            set line [lindex $lines $i]
            if {![regexp {spec::limit\M} $line]} continue
            # the enclosing proc and its body (to the next closing brace in column 1)
            set name -; set from 0
            for {set j $i} {$j >= 0} {incr j -1} {
                if {[regexp {^proc\s+(\S+)} [lindex $lines $j] -> name]} { set from $j; break }
            }
            set to [expr {[llength $lines] - 1}]
            for {set j $i} {$j < [llength $lines]} {incr j} { if {[lindex $lines $j] eq "\}"} { set to $j; break } }
            set body [join [lrange $lines $from $to] \n]
            set vars {}
            if {[regexp {lassign\s+\[spec::limit\s.*\]\s+([^\]]*)$} $line -> names]} {
                foreach v [regexp -inline -all {[A-Za-z_]\w*} $names] { lappend vars $v }
            } elseif {[regexp {set\s+(\w+)\s+\[spec::limit\s} $line -> v]} {
                lappend vars $v
            }
            lappend out [list $rel $name [compared $vars $body]]
        }
    }
    return $out
}

test boundary-no-lab-compares {every use of spec::limit in labs/ is one of the listed uses (datasheet, bench window, printed cause or limit), and compares only the listed variables} -body {
    set uses [limit_uses]
    set bad {}
    foreach u $uses {
        lassign $u file name compared
        set hit 0
        foreach {f p what} $::allowed {
            if {$f eq $file && $p eq $name} {
                set hit 1
                if {[lsort $compared] ne [lsort [lindex $what 1]]} { lappend bad "$file $name compares {$compared}, listed {[lindex $what 1]}" }
            }
        }
        if {!$hit} { lappend bad "$file $name: a use of spec::limit not listed (a figure is held by verdict::figure)" }
    }
    foreach {f p what} $::allowed {
        if {[lsearch -exact -index 1 [lsearch -all -inline -exact -index 0 $uses $f] $p] < 0} { lappend bad "$f $p: listed, no longer used" }
    }
    list [expr {[llength $uses] >= [llength $::allowed] / 3}] $bad
} -result {1 {}}

test boundary-no-other-route {no lab reads the table's limits another way: no spec::field .. limits, no spec/frozen.txt} -body {
    set files [exec find [file join $::rp::root labs] -path */results -prune -o -type f ( -name *.tcl -o -name *.py ) -print]
    set bad {}
    foreach f [lsort $files] {
        set n 0
        foreach line [split [rp::read_file $f] \n] {
            incr n
            if {[regexp {spec::field\s+\S+\s+limits|frozen\.txt|spec::variable|spec::rows} $line]} { lappend bad "[file tail $f]:$n" }
        }
    }
    set bad
} -result {}

cleanupTests
