# Lab 7 second entropy source: the power-up state of the cells. A "chip" is one
# 8x8 array (design/common/xschem/sram8x8) with mismatch; its 64-bit response is
# the value each cell settles to after the supply ramps from 0 with the word lines
# low and the bit lines held at the rising supply (precharge on). One deck per chip
# (its own mismatch seed, every device its own draw: one deck of many chips costs
# more than as many one-chip decks, as the cells resolve at different times). Each
# deck powers up its chip at every condition in turn (the temperature set and the
# supply scaled, nothing else changed, so the draws stay): the nominal condition
# gives the reference response, the others the flips.
namespace eval powerup {
    variable chips_per_deck 1
    variable chips {short 6 full 40}
    variable seed0 8101                        ;# chip k has seed seed0 + k
    variable ramp_s 20e-9
    variable settle_s 10e-9
    # reliability conditions (temperature, supply scale) beside the nominal
    # the first is the nominal power-up; the slow variant ramps ten times slower
    variable conds {short {{27 1.0} {125 0.9}}
                    full  {{27 1.0} {-40 1.0} {125 1.0} {27 0.9} {27 1.1} {27 1.0 slow}}}
}

proc powerup::seeds {form} {
    variable chips
    variable seed0
    set out {}
    for {set k 0} {$k < [dict get $chips $form]} {incr k} { lappend out [expr {$seed0 + $k}] }
    return $out
}

proc powerup::cond_name {c} {
    lassign $c t s slow
    format "%sC/%.2fV%s" $t [expr {$s * [kit::vdd_v]}] [expr {$slow eq "" ? "" : "/ramp x10"}]
}

# Deck of one group of chips. Run j (one per condition) writes pu<j>.txt (the q
# voltages over time, the last line is the settled state) and key e<j> (charge
# drawn from VDD in run j).
proc powerup::deck {dut seed form} {
    variable chips_per_deck
    variable ramp_s
    variable settle_s
    variable conds
    lassign $dut file cell pins
    set b [list "Vvdd vdd 0 pwl(0 0 $ramp_s 1)" "Vwl wl 0 0"]
    for {set k 0} {$k < $chips_per_deck} {incr k} {
        set conn [dict create vdd vdd vss 0]
        for {set r 0} {$r < 8} {incr r} { dict set conn wl\[$r\] wl }
        for {set c 0} {$c < 8} {incr c} { dict set conn bl\[$c\] vdd; dict set conn blb\[$c\] vdd }
        for {set i 0} {$i < 64} {incr i} { dict set conn q\[$i\] q${k}_$i; dict set conn qb\[$i\] qb${k}_$i }
        lappend b [netlist::instance Xchip$k $cell $pins $conn]
    }
    set keys {}
    set ctl ""
    set j 0
    foreach c [dict get $conds $form] {
        lassign $c t s slow
        set v [expr {$s * [kit::vdd_v]}]
        set rs [expr {$slow eq "" ? $ramp_s : 10 * $ramp_s}]
        set tend [expr {$rs + $settle_s}]
        append ctl "option temp=$t\nalter @vvdd\[pwl\] = \[ 0 0 $rs $v \]\n"
        append ctl "tran [expr {$tend / 100}] $tend\n"
        set vecs {}
        for {set k 0} {$k < $chips_per_deck} {incr k} {
            for {set i 0} {$i < 64} {incr i} { lappend vecs v(q${k}_$i) }
        }
        append ctl "wrdata pu$j.txt [join $vecs { }]\n"
        append ctl "meas tran e$j integ i(vvdd) from=0 to=$tend\n"
        lappend keys e$j
        incr j
    }
    lappend b ".control\n[spice::preset $keys]$ctl[spice::emit $keys][spice::end_marker].endc"
    spice::deck "lab7 power-up of $chips_per_deck chips, seed $seed" \
        [dict create corner tt temp_c 27 mismatch 1 seed $seed] [list $file] [join $b \n]
}

# Responses of one deck: list per condition of list per chip of 64-char bit strings.
# A cell that settles between 25 % and 75 % of VDD has not resolved: a named failure.
proc powerup::responses {result dir form} {
    variable chips_per_deck
    variable conds
    set out {}
    set j 0
    foreach c [dict get $conds $form] {
        lassign $c t s
        set v [expr {$s * [kit::vdd_v]}]
        spice::value $result e$j
        set f [file join $dir pu$j.txt]
        if {![file exists $f]} { rp::fail MEAS_FAILED "no power-up data [file tail $f] in $dir" }
        set last [lindex [split [string trim [rp::read_file $f]] \n] end]
        if {[llength $last] != 2 * 64 * $chips_per_deck} { rp::fail MEAS_FAILED "power-up data $f is incomplete" }
        set chips {}
        for {set k 0} {$k < $chips_per_deck} {incr k} {
            set bits ""
            for {set i 0} {$i < 64} {incr i} {
                set q [lindex $last [expr {2 * (64 * $k + $i) + 1}]]
                if {![string is double -strict $q]} { rp::fail MEAS_FAILED "power-up data $f: '$q' is not a number" }
                if {$q > 0.25 * $v && $q < 0.75 * $v} {
                    rp::fail MEAS_FAILED [format "cell %d of chip %d sits at %.2f V after power-up (%s): unresolved" $i $k $q [powerup::cond_name $c]]
                }
                append bits [expr {$q > 0.5 * $v ? 1 : 0}]
            }
            lappend chips $bits
        }
        lappend out $chips
        incr j
    }
    return $out
}

# Charge drawn in run j of a deck (C, positive).
proc powerup::charge {result j} { expr {abs([spice::value $result e$j])} }

proc powerup::hd {a b} {
    set n 0
    foreach x [split $a ""] y [split $b ""] { if {$x ne $y} { incr n } }
    return $n
}

# Metrics over all chips: ref = list of bit strings (nominal); others = dict cond -> list.
# uniqueness: mean pairwise inter-chip HD / bits (paper 000 eq. 13 form);
# uniformity: ones / bits; bit-aliasing spread: the per-cell ones fraction range;
# reliability: 100 - mean intra-chip HD against the reference, per condition.
proc powerup::metrics {ref others} {
    set n [llength $ref]
    set bits [string length [lindex $ref 0]]
    set sum 0; set pairs 0
    for {set i 0} {$i < $n} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            incr sum [powerup::hd [lindex $ref $i] [lindex $ref $j]]
            incr pairs
        }
    }
    set uniq [expr {100.0 * $sum / ($pairs * $bits)}]
    set ones 0
    foreach r $ref { incr ones [regexp -all 1 $r] }
    set unif [expr {100.0 * $ones / ($n * $bits)}]
    set flips [dict create]
    dict for {c list} $others {
        set f 0
        foreach a $ref b $list { incr f [powerup::hd $a $b] }
        dict set flips $c [expr {100.0 * $f / ($n * $bits)}]
    }
    dict create chips $n bits $bits uniqueness_pct $uniq uniformity_pct $unif flips_pct $flips
}

# The cells' power-up uniqueness and uniformity beside the RO PUF: checks of the
# lab (not rows of the table) held to the RO rows' range by the table's own test
# (spec::passes); the limit is printed as the rows' range.
proc powerup::verdicts {kit M} {
    foreach {key what} {uniqueness_pct "uniqueness" uniformity_pct "uniformity"} {
        set val [dict get $M $key]
        lassign [spec::limit $key $kit] lo hi
        verdict::check lab7 $kit "SRAM power-up $what ([dict get $M chips] chips x 64 cells)" "tt/27C" \
            [format "%.1f %%" $val] "$lo–$hi % (the RO rows' range)" [spec::passes $key $kit $val]
    }
}
