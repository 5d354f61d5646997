# The ring bench shared by the labs: one ring, one condition, one ngspice run.
# Measures f_osc, enabled supply current (over whole periods) and idle leakage
# (operating point with en=0), and the output swing that proves oscillation.
#
# Ring convention (documented in design/README.md): loop nodes n[0], n[1], ...;
# a configurable ring has challenge pins ch[24:0] and stage k drives n[k+1]
# from n[k], inverting when ch[k]=1; the conventional and gated rings alternate.
namespace eval ringbench {
    variable max_rises 24
    variable tmax_s 25e-12     ;# step bound: f_osc reads 0.3-0.9 % low at ss/tt and up to 2 % at ff against a 2 ps run (labs/lab2/README.md); common to both rings of a pair
    # the ring starts in one wavefront at its steady levels (.ic on every loop node):
    # its edges are periodic after the wavefront's first few stages, so edges are
    # timed from 2 ns on, and one whole period already gives f_osc (Lab 3 times a
    # pair from one period to 0.01 %)
    variable settle_s 2e-9
    variable min_periods 1
    # edges are timed where the output crosses this fraction of VDD: low enough
    # for the gated ring, whose output swings only to its virtual rail (~VDD - Vtn)
    variable cross_frac 0.35
    # an output that swings less than this fraction of VDD does not oscillate
    variable swing_frac 0.3
}

# Condition helpers: {corner tt temp_c 27 vdd_scale 1.0}
proc ringbench::cond {corner temp_c vdd_scale} {
    dict create corner $corner temp_c $temp_c vdd_scale $vdd_scale
}
proc ringbench::cond_name {c} {
    format "%s/%sC/%.2fV" [dict get $c corner] [dict get $c temp_c] [expr {[dict get $c vdd_scale] * [kit::vdd_v]}]
}

# Window after settling: min_periods whole periods of the slowest ring the f_osc
# row accepts (or of a stated floor for a ring the row does not hold, the gated
# ring), plus up to a period before its first timed edge and a half for margin.
proc ringbench::window_s {{f_floor_hz ""}} {
    variable min_periods
    if {$f_floor_hz eq ""} { lassign [spec::limit f_osc_hz [kit::key]] f_floor_hz }
    expr {($min_periods + 1.5) / $f_floor_hz}
}

# Initial state with a single wavefront: walk the loop from n[0]=0.
proc ringbench::initial_nodes {kind challenge} {
    set v 0
    set nodes {}
    switch -- $kind {
        ring4t {
            lappend nodes n\[0\] 0
            for {set k 0} {$k < 25} {incr k} {
                set v [expr {$v ^ [string index $challenge [expr {24 - $k}]]}]
                lappend nodes n\[[expr {$k + 1}]\] $v
            }
        }
        default {
            for {set k 0} {$k < 25} {incr k} { lappend nodes n\[$k\] [expr {$k % 2}] }
        }
    }
    return $nodes
}

# Challenge words are written MSB first: bit 24 ... bit 0, "1" = inverting stage.
# extra (optional): {keys {k ..} control {..}}: more measurements made in the idle
# operating point (en=0), preset and reported like the bench's own.
proc ringbench::deck {dut cond challenge {f_floor_hz ""} {extra {}}} {
    lassign $dut file cell pins
    set vdd [expr {[dict get $cond vdd_scale] * [kit::vdd_v]}]
    set kind [expr {"ch\[0\]" in $pins ? "ring4t" : "ring"}]
    set conn [dict create en en out out vdd vdd vss 0]
    set src [list "Vvdd vdd 0 $vdd" "Ven en 0 $vdd"]
    if {$kind eq "ring4t"} {
        for {set k 0} {$k < 25} {incr k} {
            dict set conn ch\[$k\] ch$k
            lappend src "Vch$k ch$k 0 [expr {[string index $challenge [expr {24 - $k}]] * $vdd}]"
        }
    }
    set ic {}
    foreach {n v} [ringbench::initial_nodes $kind $challenge] {
        lappend ic "v(xdut.$n)=[expr {$v * $vdd}]"
    }
    variable max_rises
    variable tmax_s
    variable settle_s
    set tstop [expr {$settle_s + [ringbench::window_s $f_floor_hz]}]
    set keys {v_hi v_lo i_idle_a}
    for {set k 1} {$k <= $max_rises} {incr k} { lappend keys t_$k }
    set xkeys [expr {[dict exists $extra keys] ? [dict get $extra keys] : {}}]
    set keys [concat $keys $xkeys]
    set c ".control\n[spice::preset [concat $keys i_avg_a t_last n_per]]"
    append c "tran 5p $tstop 0 $tmax_s\n"
    for {set k 1} {$k <= $max_rises} {incr k} {
        append c "meas tran t_$k when v(out)=[expr {$ringbench::cross_frac * $vdd}] rise=$k td=$settle_s\n"
        append c "if t_$k > 0\n  let t_last = t_$k\n  let n_per = [expr {$k - 1}]\nend\n"
    }
    append c "meas tran v_hi max v(out) from=$settle_s\nmeas tran v_lo min v(out) from=$settle_s\n"
    append c "if n_per > 0\n  meas tran i_avg_a avg i(vvdd) from=\$&t_1 to=\$&t_last\nend\n"
    append c "alter ven dc=0\nop\nlet i_idle_a = -i(vvdd)\n"
    if {[dict exists $extra control]} { append c [dict get $extra control] }
    append c [spice::emit [concat $keys i_avg_a t_last n_per]] [spice::end_marker] ".endc"
    set body [join [list {*}$src [netlist::instance Xdut $cell $pins $conn] ".ic [join $ic { }]" $c] \n]
    spice::deck "ring bench: $cell [ringbench::cond_name $cond]" $cond [list $file] $body
}

# Figures from one run: {f_osc_hz .. i_enabled_a .. i_idle_a .. swing_v .. periods ..}.
# A swing below swing_frac of VDD after settling is NO_OSCILLATION. f_osc is timed
# between rising edges only, from t_1 to t_last = t_(n_per+1) over n_per whole
# periods, and only when the window holds at least min_periods of them. Otherwise
# the figure is MEAS_FAILED and the message names the window (its length after
# settling and the slowest ring it times), the edges it holds and what they bound:
# a moving output with fewer than min_periods + 1 rising edges is a ring the window
# is too short for, not a measured f_osc; edges that do not make n_per whole
# periods inside the window (missing, out of order, outside it) time nothing.
proc ringbench::figures {result cond {f_floor_hz ""}} {
    variable min_periods
    variable swing_frac
    variable settle_s
    variable max_rises
    set vdd [expr {[dict get $cond vdd_scale] * [kit::vdd_v]}]
    set hi [spice::value $result v_hi]
    set lo [spice::value $result v_lo]
    set swing [expr {$hi - $lo}]
    if {$swing < $swing_frac * $vdd} {
        rp::fail NO_OSCILLATION [format "output swing %.3f V after settling (below %.0f %% of VDD)" $swing [expr {100 * $swing_frac}]]
    }
    set values [dict get $result values]
    set w [ringbench::window_s $f_floor_hz]
    set t_end [expr {$settle_s + $w}]
    set win [format "the %.3g ns window after settling (%.3g–%.3g ns; it times rings down to %s)" \
        [expr {$w * 1e9}] [expr {$settle_s * 1e9}] [expr {$t_end * 1e9}] \
        [spec::fmt [expr {($min_periods + 1.5) / $w}] Hz]]
    # the rising edges measured: t_1, t_2, .. while each is a time after 0 (the
    # preset sentinel is negative)
    set edges {}
    for {set k 1} {$k <= $max_rises} {incr k} {
        if {![dict exists $values t_$k]} break
        set t [dict get $values t_$k]
        if {![string is double -strict $t] || !($t > 0 && $t < 1e300)} break
        lappend edges $t
    }
    set n [expr {[dict exists $values n_per] ? [dict get $values n_per] : ""}]
    set counted [expr {[string is double -strict $n] && $n >= 0 && $n < 1e6}]
    if {!$counted || $n < $min_periods} {
        if {$counted && $n == floor($n)} {
            set e [expr {int($n) + 1}]
            set seen [format "%d rising edge%s" $e [expr {$e == 1 ? "" : "s"}]]
        } else {
            set e [llength $edges]
            set seen [format "n_per = %s periods counted (%d rising edges measured)" [expr {$n eq "" ? "none" : $n}] $e]
        }
        # e rising edges in a window w bound the ring: one of frequency f shows at
        # least floor(f·w) of them, so f < (e + 1)/w
        rp::fail MEAS_FAILED [format "the window is too short for this ring: %s in %s, %d needed to time %d whole period%s; the output moves (%.2f V swing): the ring runs below %s or stops" \
            $seen $win [expr {$min_periods + 1}] $min_periods [expr {$min_periods == 1 ? "" : "s"}] \
            $swing [spec::fmt [expr {($e + 1) / $w}] Hz]]
    }
    if {$n != floor($n)} {
        rp::fail MEAS_FAILED "the window's edges time no whole period: n_per = $n is no whole number of periods, in $win"
    }
    set n [expr {int($n)}]
    set t1 [spice::value $result t_1]
    set tl [spice::value $result t_last]
    # ngspice's `meas .. when .. rise=1 td=` can place the first crossing up to one
    # time point before td (seen: 1.948 ns for a crossing at 2.005 ns, td 2 ns): an
    # edge before the settling time is not timed; the next one starts the span when
    # whole periods are left after it
    set eps [expr {1e-6 * ($settle_s + [ringbench::window_s $f_floor_hz])}]
    if {[llength $edges] == $n + 1 && [lindex $edges 0] < $settle_s - $eps && $n - 1 >= $min_periods} {
        set edges [lrange $edges 1 end]
        set n [expr {$n - 1}]
        set t1 [lindex $edges 0]
    }
    # the timed span is n whole periods: edges t_1 .. t_(n+1) measured, in order,
    # inside the window, t_last the last of them and no edge after it
    set eps [expr {1e-6 * $t_end}]
    set bad ""
    if {[llength $edges] != $n + 1} {
        set bad [format "%d rising edges measured where n_per = %d gives %d" [llength $edges] $n [expr {$n + 1}]]
    } elseif {abs($tl - [lindex $edges end]) > $eps} {
        set bad [format "t_last %.4g ns is not the last rising edge t_%d %.4g ns" [expr {$tl * 1e9}] [expr {$n + 1}] [expr {[lindex $edges end] * 1e9}]]
    } elseif {[lindex $edges 0] < $settle_s - $eps || [lindex $edges end] > $t_end + $eps} {
        set bad [format "rising edges at %.4g–%.4g ns lie outside it" [expr {[lindex $edges 0] * 1e9}] [expr {[lindex $edges end] * 1e9}]]
    } else {
        for {set k 1} {$k <= $n} {incr k} {
            if {[lindex $edges $k] <= [lindex $edges [expr {$k - 1}]]} {
                set bad [format "rising edge t_%d is not after t_%d" [expr {$k + 1}] $k]
                break
            }
        }
    }
    if {$bad ne ""} {
        rp::fail MEAS_FAILED "the window's edges time no whole period: $bad, in $win"
    }
    set f [expr {$n / ($tl - $t1)}]
    set i [expr {-[spice::value $result i_avg_a]}]
    dict create f_osc_hz $f i_enabled_a $i i_idle_a [spice::value $result i_idle_a] \
        swing_v $swing periods $n energy_per_cycle_j [expr {$i * $vdd / $f}]
}

# Lab 1's reference challenge: 19 inverting stages of 25 (paper 000 uses 17-21),
# buffers spread out: 1101 repeated, MSB = ch[24].
proc ringbench::reference_challenge {} { return 1101110111011101110111011 }

# Condition sets: short = typical + the two extremes; full = corners x T x VDD.
proc ringbench::conditions {form} {
    if {$form eq "short"} {
        return [list [ringbench::cond tt 27 1.0] [ringbench::cond ss 125 0.9] [ringbench::cond ff -40 1.1]]
    }
    set out {}
    foreach c {tt ss ff sf fs} {
        foreach t {-40 27 125} {
            foreach v {0.9 1.0 1.1} { lappend out [ringbench::cond $c $t $v] }
        }
    }
    return $out
}

# ---- Idle leakage over process and supply at 27 °C
#
# The row "idle leakage per ring at 27 °C" is held at every process corner and at
# VDD -10/0/+10 %. Only the operating point with en = 0 is needed (the idle state of
# paper 000 Fig. 6(c), as in the ring bench after its transient), so one ngspice
# process per ring and process corner solves it at each supply step and, for the
# 4T ring, at each challenge: a corner is a model section and needs a deck of its
# own, VDD and the challenge are source values changed with `alter` between `op`s,
# each started from the idle state (ringbench::idle_nodes).
namespace eval ringbench {
    variable idle_corners {tt ss ff sf fs}
    variable idle_temp_c 27
    variable idle_vdd_scales {0.9 1.0 1.1}
}

# The conditions of the idle row: corner-major, VDD -10/0/+10 % within a corner.
proc ringbench::idle_conditions {} {
    variable idle_corners
    variable idle_temp_c
    variable idle_vdd_scales
    set out {}
    foreach c $idle_corners {
        foreach v $idle_vdd_scales { lappend out [ringbench::cond $c $idle_temp_c $v] }
    }
    return $out
}

# Measurement key of challenge j (0 for a ring without challenge pins) at the
# supply step of cond.
proc ringbench::idle_key {cond {j 0}} {
    variable idle_vdd_scales
    set k [lsearch -exact -real $idle_vdd_scales [dict get $cond vdd_scale]]
    if {$k < 0} { rp::fail BAD_INPUT "VDD scale [dict get $cond vdd_scale] is not a step of the idle bench ($idle_vdd_scales)" }
    return i_idle_${j}_$k
}

# The idle state as a first guess for the operating point ({node fraction-of-VDD ..}):
# the 4T ring's loop nodes all at 0 (Fig. 6(c)); the conventional ring's enable
# NAND drives n[0] high and the inverters alternate from it. The gated ring's rail
# collapses to where header and ring leakage balance: no guess. Without a guess,
# the SG13G2 operating point of the 4T ring needs gmin stepping and ends within
# the Newton tolerances with a supply current off by up to 40 % (1.44 or 3.32 nA
# where a settled transient gives 2.43 nA: a microvolt across an on device is a
# nanoampere); from the guess it converges directly, to the same current at any
# tolerance and after a settled transient. SKY130 converges either way.
# A node the design lacks is ignored by ngspice: the guess never changes the circuit.
proc ringbench::idle_nodes {cell pins} {
    set out {}
    if {"ch\[0\]" in $pins} {
        for {set k 0} {$k <= 25} {incr k} { lappend out n\[$k\] 0 }
    } elseif {$cell eq "ring_conv"} {
        for {set k 0} {$k < 25} {incr k} { lappend out n\[$k\] [expr {($k + 1) % 2}] }
    }
    return $out
}

# One deck per ring and process corner: en = 0 throughout; for each challenge
# (MSB first, as ringbench::deck; ignored by a ring without challenge pins) and
# each VDD step the supply and challenge sources are set, the operating point
# solved and the supply current read. Keys: ringbench::idle_key.
proc ringbench::idle_deck {dut corner {challenges {}}} {
    variable idle_temp_c
    variable idle_vdd_scales
    lassign $dut file cell pins
    set cond [ringbench::cond $corner $idle_temp_c 1.0]
    set ring4t [expr {"ch\[0\]" in $pins}]
    if {!$ring4t} { set challenges {-} }
    if {[llength $challenges] == 0} { rp::fail BAD_INPUT "the idle bench of $cell needs at least one challenge" }
    set vnom [kit::vdd_v]
    set conn [dict create en en out out vdd vdd vss 0]
    set src [list "Vvdd vdd 0 $vnom" "Ven en 0 0"]
    if {$ring4t} {
        for {set k 0} {$k < 25} {incr k} {
            dict set conn ch\[$k\] ch$k
            lappend src "Vch$k ch$k 0 0"
        }
    }
    set nodeset {}
    foreach {n v} [ringbench::idle_nodes $cell $pins] { lappend nodeset "v(xdut.$n)=[format %.6g [expr {$v * $vnom}]]" }
    set keys {}
    set steps {}
    set j 0
    foreach word $challenges {
        foreach s $idle_vdd_scales {
            set key [ringbench::idle_key [ringbench::cond $corner $idle_temp_c $s] $j]
            lappend keys $key
            set vdd [format %.6g [expr {$s * $vnom}]]
            append steps "alter vvdd dc=$vdd\n"
            if {$ring4t} {
                for {set k 0} {$k < 25} {incr k} {
                    append steps "alter vch$k dc=[format %.6g [expr {[string index $word [expr {24 - $k}]] * $vdd}]]\n"
                }
            }
            append steps "op\nlet $key = -i(vvdd)\n"
        }
        incr j
    }
    set c ".control\n[spice::preset $keys]$steps[spice::emit $keys][spice::end_marker].endc"
    set lines [list {*}$src [netlist::instance Xdut $cell $pins $conn]]
    if {[llength $nodeset]} { lappend lines ".nodeset [join $nodeset { }]" }
    set body [join [list {*}$lines $c] \n]
    spice::deck "idle bench: $cell $corner/${idle_temp_c}C, en = 0, VDD x {$idle_vdd_scales}" $cond [list $file] $body
}

# The idle current of challenge j at cond from an idle-bench run: a number, or a
# named failure (the run's own, or MEAS_FAILED for a missing, unset, non-positive
# or non-finite current: a ring draws current from its supply, so anything else
# is no figure).
proc ringbench::idle_current {result cond {j 0}} {
    set key [ringbench::idle_key $cond $j]
    set i [spice::value $result $key]
    if {!($i > 0 && $i < 1e300)} {
        rp::fail MEAS_FAILED [format "idle supply current at %s is %s A, not a positive finite current (log: %s)" \
            [ringbench::cond_name $cond] $i [dict get $result log]]
    }
    return $i
}
