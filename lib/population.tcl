# Monte Carlo population of an RO pair: many fixed-seed mismatch "chips", each
# run over many challenges and operating conditions, fast.
#
#   population::spec {key value ...}   fill in defaults, check
#   population::run $spec              simulate every chip not already done, write
#                                      <dir>/responses.tsv (chip challenge condition fA fB bit)
#                                      and <dir>/mismatch.tsv; returns a summary dict
#   population::stats $spec            numpy statistics (labs/lab3/stats.py) ->
#                                      <dir>/summary.tsv (metric value) + <dir>/hist.tsv
#
# How it is fast (the reasons are measured, labs/lab3/README.md):
#   - one ngspice process per chip: the model library is parsed once and the chip's
#     every challenge and condition is a transient of the same circuit, changed only
#     by source values (alter) and the temperature option: no re-parse, no re-draw;
#   - all cores: chips run side by side (spice::run_all, RP_JOBS), one thread each;
#   - short windows: the ring is started in its steady single-wavefront state, so
#     periods are measured from the first rising edge; each transient stops just
#     after the last edge it needs (the window is predicted from the periods already
#     measured in the same process and retried longer if an edge is missing);
#   - KLU sparse solver.
# Every finished chip is written at once (<dir>/chips/NNN/result.tsv); a rerun keeps
# every chip whose deck is unchanged, so an interrupted run resumes without loss.
#
# One chip is the same chip at every condition: its seed (.option seed) and its
# netlist are the same whatever the condition, challenge or subset run; the draws
# are made once, when the netlist is read. The challenge bits, the supply, the
# condition's extra sources and the starting state are source values, never a
# change of topology.
#
# Starting state: every loop node of both rings is held by a bench switch to a
# source (the single-wavefront pattern of the challenge, ringbench::initial_nodes)
# through the operating point and released 10 ps into the transient. Unlike .ic,
# the pattern is a source value, so one parsed circuit serves every challenge.
#
# Parameters (population::spec) that other labs change:
#   dut          {file cell pins} of the pair (an extracted netlist for VIEW=pex)
#   conn         pin -> net overrides (e.g. vdd -> vpuf for a resistive rail)
#   bench        extra netlist lines (supply network, aggressor, decoupling)
#   bench_after  extra netlist lines written after the pair instance(s): devices
#                that draw mismatch (standard cells, a decap) go here, so the
#                pair draws first and a chip is the same chip as in Lab 3
#   per_chip     command prefix called with (spec chip) -> {lines {..} control {..}}:
#                netlist lines and control lines added for that chip only
#                (per-device offset sources sized per chip)
#   conditions   {name {temp_c T vdd_scale S alters {"alter vagg dc=0" ..}} ..};
#                the first is the reference (nominal) condition
#   supply_sources  sources set to the condition's VDD (default vvdd ven)
#   init         command prefix called with (spec challenge) -> {node bit ..} with
#                node paths below the pair instance (default: rings' n[k])
#   probes       devices whose drawn mismatch is read: {path type ..}, path below
#                the pair instance (e.g. xa.xen.xm1 p)
namespace eval population {
    variable defaults {
        name        pair
        mode        challenge
        challenges  {}
        copies      16
        chips       {}
        seed_base   7300
        corner      tt
        conditions  {}
        conn        {}
        rings       {xa xb}
        outs        {outa outb}
        ring_kind   ring4t
        init        ""
        bench       {}
        bench_after {}
        per_chip    ""
        supply_sources {vvdd ven}
        probes      {}
        tmax_s      12e-12
        steps_per_period 350
        release_s   10e-12
        rise0       1
        nper        2
        cross_frac  0.5
        swing_frac  0.3
        f_guess_hz  200e6
        solver      klu
        threads     1
        retries     3
        timeout_s   3600
        window      adaptive
        f_floor_hz  100e6
    }
    variable UNSET -1e30
}

proc population::spec {args} {
    variable defaults
    if {[llength $args] == 1} { set args [lindex $args 0] }
    set s [dict merge $defaults $args]
    foreach need {dir dut chips conditions} {
        if {![dict exists $s $need] || [dict get $s $need] eq ""} { rp::fail BAD_INPUT "population: '$need' is not given" }
    }
    if {[dict get $s mode] ni {challenge copies}} { rp::fail BAD_INPUT "population: mode must be challenge or copies" }
    if {[dict get $s mode] eq "challenge"} {
        if {[llength [dict get $s challenges]] == 0} { rp::fail BAD_INPUT "population: no challenges" }
        foreach w [dict get $s challenges] { challenge::check $w }
    } elseif {![string is integer -strict [dict get $s copies]] || [dict get $s copies] < 1} {
        rp::fail BAD_INPUT "population: copies must be a positive integer"
    }
    foreach c [dict get $s chips] {
        if {![string is integer -strict $c] || $c < 0} { rp::fail BAD_INPUT "population: chip '$c' is not a non-negative integer" }
    }
    if {[llength [lsort -unique [dict get $s chips]]] != [llength [dict get $s chips]]} {
        rp::fail BAD_INPUT "population: a chip is listed twice"
    }
    foreach {name c} [dict get $s conditions] {
        foreach k {temp_c vdd_scale} {
            if {![dict exists $c $k] || ![string is double -strict [dict get $c $k]]} {
                rp::fail BAD_INPUT "population: condition $name lacks a numeric $k"
            }
        }
        if {![regexp {^[A-Za-z0-9_.+-]+$} $name]} { rp::fail BAD_INPUT "population: condition name '$name' must be one word" }
    }
    return $s
}

# CHIPS=n of a lab (a planted fault's smaller sample): n, validated, at least
# min; "" keeps the form's chips.
proc population::chips_option {n min} {
    if {$n eq ""} { return "" }
    rp::number CHIPS $n -integer 1 -min $min
}

# The seed of a chip: fixed, one per chip; the same for every condition and challenge.
proc population::seed {spec chip} { expr {[dict get $spec seed_base] + $chip} }

# Response slots: challenge words (mode challenge) or pair copies (mode copies).
proc population::slots {spec} {
    if {[dict get $spec mode] eq "challenge"} { return [dict get $spec challenges] }
    set out {}
    for {set j 0} {$j < [dict get $spec copies]} {incr j} { lappend out [format pair%02d $j] }
    return $out
}

proc population::instances {spec} {
    if {[dict get $spec mode] eq "challenge"} { return {xdut} }
    set out {}
    for {set j 0} {$j < [dict get $spec copies]} {incr j} { lappend out xdut$j }
    return $out
}

# Default starting state: each ring's loop nodes n[k], single wavefront.
proc population::default_init {spec challenge} {
    set out {}
    foreach r [dict get $spec rings] {
        foreach {n v} [ringbench::initial_nodes [dict get $spec ring_kind] $challenge] {
            lappend out $r.$n $v
        }
    }
    return $out
}

proc population::init_nodes {spec challenge} {
    set cmd [dict get $spec init]
    if {$cmd eq ""} { return [population::default_init $spec $challenge] }
    {*}$cmd $spec $challenge
}

proc population::vdd {spec cond} { expr {[dict get $cond vdd_scale] * [kit::vdd_v]} }

# Netlist lines of the bench: supply, challenge sources, starting-state switches,
# extra bench lines, the chip's own lines, the pair instance(s).
proc population::bench_lines {spec chip} {
    lassign [dict get $spec dut] file cell pins
    set L [population::bench_sources $spec]
    set pc [population::per_chip $spec $chip]
    foreach line [dict get $pc lines] { lappend L $line }
    set j 0
    foreach inst [population::instances $spec] {
        set conn [dict create en en vdd vdd vss 0]
        foreach o [dict get $spec outs] s {a b} { dict set conn $o o$s$j }
        if {[dict get $spec mode] eq "challenge"} { for {set k 0} {$k < 25} {incr k} { dict set conn ch\[$k\] ch$k } }
        set conn [dict merge $conn [dict get $spec conn]]
        lappend L [netlist::instance $inst $cell $pins $conn]
        incr j
    }
    foreach line [dict get $spec bench_after] { lappend L $line }
    return $L
}

# The bench without the pair and without a chip's own lines: sources, the
# starting-state switches and the extra bench lines.
proc population::bench_sources {spec} {
    set vdd [kit::vdd_v]
    set L [list "Vvdd vdd 0 $vdd" "Ven en 0 $vdd"]
    set mode [dict get $spec mode]
    set first_ch ""
    if {$mode eq "challenge"} {
        set first_ch [lindex [dict get $spec challenges] 0]
        for {set k 0} {$k < 25} {incr k} { lappend L "Vch$k ch$k 0 0" }
    }
    lappend L "* starting state: loop nodes held through the operating point, released at [dict get $spec release_s] s"
    lappend L "Vpprel pprel 0 PWL(0 1 [dict get $spec release_s] 0)" \
        ".model ppswi sw vt=0.5 vh=0.1 ron=100 roff=1e15"
    set i 0
    foreach inst [population::instances $spec] {
        foreach {node bit} [population::init_nodes $spec $first_ch] {
            lappend L "Spp$i $inst.$node ppn$i pprel 0 ppswi" "Vppn$i ppn$i 0 0"
            incr i
        }
    }
    foreach line [dict get $spec bench] { lappend L $line }
    return $L
}

proc population::per_chip {spec chip} {
    set cmd [dict get $spec per_chip]
    set r [dict create lines {} control {}]
    if {$cmd ne ""} { set r [dict merge $r [{*}$cmd $spec $chip]] }
    return $r
}

# Output nodes measured per transient: {slot_index ring node}.
proc population::outputs {spec} {
    set out {}
    set n [expr {[dict get $spec mode] eq "challenge" ? 1 : [dict get $spec copies]}]
    for {set j 0} {$j < $n} {incr j} { foreach s {a b} { lappend out [list $j $s o$s$j] } }
    return $out
}

# The points of one chip, in process order: challenge outer, condition inner.
proc population::points {spec} {
    set pts {}
    set nc [expr {[dict get $spec mode] eq "challenge" ? [llength [dict get $spec challenges]] : 1}]
    set nk [expr {[llength [dict get $spec conditions]] / 2}]
    for {set ci 0} {$ci < $nc} {incr ci} { for {set ki 0} {$ki < $nk} {incr ki} { lappend pts [list $ci $ki] } }
    return $pts
}

# Source values of one point: supply, enable, challenge, starting pattern, extras.
proc population::alters {spec ci ki} {
    set conds [dict get $spec conditions]
    set cond [lindex $conds [expr {2*$ki + 1}]]
    set vdd [population::vdd $spec $cond]
    set A [list "option temp=[dict get $cond temp_c]"]
    foreach src [dict get $spec supply_sources] { lappend A "alter $src dc=$vdd" }
    set word ""
    if {[dict get $spec mode] eq "challenge"} {
        set word [lindex [dict get $spec challenges] $ci]
        for {set k 0} {$k < 25} {incr k} {
            lappend A "alter vch$k dc=[expr {[string index $word [expr {24 - $k}]] * $vdd}]"
        }
    }
    set i 0
    foreach inst [population::instances $spec] {
        foreach {node bit} [population::init_nodes $spec $word] {
            lappend A "alter vppn$i dc=[expr {$bit * $vdd}]"
            incr i
        }
    }
    if {[dict exists $cond alters]} { foreach a [dict get $cond alters] { lappend A $a } }
    return $A
}

# Device instance path of a probe in the kit's model naming; "" if the kit has none.
proc population::probe_paths {spec} {
    set out {}
    if {[catch {kit::get mm_probe} fmt]} { return {} }
    set inst [lindex [population::instances $spec] 0]
    foreach {path type} [dict get $spec probes] {
        lappend out $path [format [dict get $fmt $type] [string tolower $inst.$path]] [dict get $fmt params]
    }
    return $out
}

# The deck of one chip over the given points. window: adaptive (the project's way)
# or fixed (a one-shot bench: a window long enough for f_floor_hz, no prediction).
proc population::deck {spec chip {points ""} {window ""}} {
    if {$points eq ""} { set points [population::points $spec] }
    set seed [population::seed $spec $chip]
    # the netlist is the same whatever points are run: .temp is the reference
    # condition's; each point sets its own temperature in the control section
    set c0 [lindex [dict get $spec conditions] 1]
    set cond [dict create corner [dict get $spec corner] temp_c [dict get $c0 temp_c] mismatch 1 seed $seed]
    set body [population::bench_lines $spec $chip]
    lappend body [population::options $spec]
    set C [list .control {*}[population::control $spec $chip $points $window] \
        [string trimright [spice::end_marker] \n] .endc]
    lappend body [join $C \n]
    set dut [lindex [dict get $spec dut] 0]
    spice::deck "population [dict get $spec name]: chip $chip (seed $seed)\n* design netlist [population::netlist_sum $dut]" \
        $cond [list $dut] [join $body \n]
}

# A checksum of the design netlist and of the files it includes: the deck names the
# netlist by path only, so the checksum in the deck is what makes a changed design
# invalidate the chips kept from an earlier run.
proc population::netlist_sum {file} {
    set text [rp::read_file $file]
    foreach {- inc} [regexp -all -inline -line {^\s*\.include\s+"?([^"\s]+)"?} $text] {
        if {[file pathtype $inc] ne "absolute"} { set inc [file join [file dirname $file] $inc] }
        if {[file exists $inc]} { append text [rp::read_file $inc] }
    }
    format "crc32 %08x, %d bytes" [expr {[zlib crc32 $text] & 0xffffffff}] [string length $text]
}

proc population::options {spec} {
    set opts {.option noinit}
    if {[dict get $spec solver] eq "klu"} { append opts " klu" }
    return $opts
}

# The control lines of one chip over the given points (without .control/.endc).
# after_point: a command prefix called with (ci ki), whose lines are run after
# each point's results are printed and before its data are dropped.
proc population::control {spec chip points {window ""} {after_point ""}} {
    if {$window eq ""} { set window [dict get $spec window] }
    set conds [dict get $spec conditions]
    set r0 [dict get $spec rise0]
    set np [dict get $spec nper]
    set outs [population::outputs $spec]
    set C {}
    if {[dict get $spec threads] ne ""} { lappend C "set num_threads=[dict get $spec threads]" }
    lappend C "set numdgt=12"
    lappend C "save [join [lmap o $outs {format v(%s) [lindex $o 2]}] { }]"
    foreach line [dict get [population::per_chip $spec $chip] control] { lappend C $line }
    # window prediction, in periods: the rise0+nper-th rising edge comes about
    # (rise0+nper-0.5) periods after the start (the ring starts in steady state)
    set span [expr {$r0 + $np - 0.4}]
    set guess [expr {1.0 / [dict get $spec f_guess_hz]}]
    set floor_t [expr {1.0 / [dict get $spec f_floor_hz]}]
    lappend C "set pp_nom = $guess"
    set nk [expr {[llength $conds] / 2}]
    for {set k 1} {$k < $nk} {incr k} { lappend C "set pp_r$k = 1" }
    set first 1
    foreach pt $points {
        lassign $pt ci ki
        set cname [lindex $conds [expr {2*$ki}]]
        set slot [lindex [population::slots $spec] $ci]
        lappend C "* ---- point c$ci k$ki: [expr {[dict get $spec mode] eq "challenge" ? "challenge $slot" : "all copies"}], condition $cname"
        lappend C {*}[population::alters $spec $ci $ki]
        set rel [dict get $spec release_s]
        if {$window eq "fixed"} {
            lappend C "let pp_tstop = [expr {$span * $floor_t * 1.1 + $rel}]" "let pp_tmax = [dict get $spec tmax_s]"
        } else {
            if {$ki == 0} {
                # a new challenge at the reference condition: the last one's period, with
                # room for the spread between challenges
                lappend C "let pp_base = \$pp_nom" "let pp_est = pp_base * [expr {$ci == 0 ? 1.0 : 1.2}]"
            } elseif {$ci == 0} {
                # the first challenge at another condition: the condition's effect is not
                # known yet; the step bound stays that of the reference period
                lappend C "let pp_base = \$pp_cnom" "let pp_est = pp_base * 1.35"
            } else {
                # the same challenge at another condition: its reference period times the
                # condition's ratio learned on the first challenge
                lappend C "let pp_base = \$pp_cnom * \$pp_r$ki" "let pp_est = pp_base * 1.05"
            }
            # the step bound follows the period: the same relative timing accuracy
            # for a fast and a slow ring
            lappend C "let pp_tstop = $span * pp_est + $rel" "let pp_tmax = pp_base / [dict get $spec steps_per_period]"
        }
        lappend C "set pp_ok = 0" "set pp_try = 0"
        lappend C "while \$pp_ok = 0"
        lappend C "  tran \$&pp_tmax \$&pp_tstop 0 \$&pp_tmax"
        lappend C "  set pp_ok = 1"
        set vx [expr {[dict get $spec cross_frac] * [population::vdd $spec [lindex $conds [expr {2*$ki+1}]]]}]
        foreach o $outs {
            set n [lindex $o 2]
            lappend C "  let pp_s_$n = $population::UNSET" "  let pp_e_$n = $population::UNSET"
            lappend C "  meas tran pp_s_$n when v($n)=$vx rise=$r0"
            lappend C "  meas tran pp_e_$n when v($n)=$vx rise=[expr {$r0 + $np}]"
            lappend C "  if pp_e_$n < 0" "    set pp_ok = 0" "  end"
        }
        lappend C "  if \$pp_ok = 0"
        lappend C "    let pp_n = \$pp_try + 1" "    set pp_try = \"\$&pp_n\""
        if {$window eq "fixed"} {
            lappend C "    set pp_ok = 2"
        } else {
            lappend C "    if pp_n > [expr {[dict get $spec retries] - 1}]" "      set pp_ok = 2" "    else"
            lappend C "      let pp_tstop = pp_tstop * 1.8" "      destroy" "    end"
        }
        lappend C "  end"
        lappend C "end"
        # results: frequency of every output, or the swing of a failed one
        lappend C "let pp_pmax = 0"
        foreach o $outs {
            lassign $o j s n
            set key "ppf_c${ci}_k${ki}_s${j}_$s"
            lappend C "let $key = $population::UNSET"
            lappend C "if pp_e_$n > 0"
            lappend C "  let $key = $np / (pp_e_$n - pp_s_$n)"
            lappend C "  if 1/$key > pp_pmax" "    let pp_pmax = 1/$key" "  end"
            lappend C "else"
            lappend C "  meas tran pp_hi_$n max v($n)" "  meas tran pp_lo_$n min v($n)"
            lappend C "  let ppw_c${ci}_k${ki}_s${j}_$s = pp_hi_$n - pp_lo_$n"
            lappend C "  print ppw_c${ci}_k${ki}_s${j}_$s"
            lappend C "end"
            lappend C "print $key"
        }
        if {$window ne "fixed"} {
            lappend C "if pp_pmax > 0"
            if {$ki == 0} {
                lappend C "  set pp_nom = \"\$&pp_pmax\"" "  set pp_cnom = \"\$&pp_pmax\""
            } elseif {$ci == 0} {
                lappend C "  let pp_ratio = pp_pmax / \$pp_cnom" "  set pp_r$ki = \"\$&pp_ratio\""
            }
            lappend C "end"
        }
        if {$after_point ne ""} { lappend C {*}[{*}$after_point $ci $ki] }
        if {$first} {
            foreach {label dev params} [population::probe_paths $spec] {
                lappend C "echo \"@MM $label\"" "show $dev : [join $params { }]"
            }
            set first 0
        }
        lappend C "destroy all"
    }
    return $C
}

# The faster ring of a pair over the slower: 1 for equal rings, about 3 when one
# runs in a three-wavefront mode (in floating point: frequencies written as
# integers divide exactly too).
proc population::pair_ratio {fa fb} { expr {max($fa, $fb) / double(min($fa, $fb))} }

# Parse one chip's ngspice output: rows {slot condition fA fB} or a named failure.
proc population::parse_chip {spec chip result {points ""}} {
    variable UNSET
    if {$points eq ""} { set points [population::points $spec] }
    if {[dict get $result status] ne "ok"} {
        rp::fail [dict get $result failure] "chip $chip: [dict get $result message] (log: [dict get $result log])"
    }
    set text [rp::read_file [dict get $result log]]
    set vals [dict create]
    foreach {- key v} [regexp -all -inline -line {^(pp[fw]_\S+)\s+=\s+(\S+)} $text] { dict set vals $key $v }
    set conds [dict get $spec conditions]
    set slots [population::slots $spec]
    set vdd_nom [kit::vdd_v]
    set rows {}
    foreach pt $points {
        lassign $pt ci ki
        set cname [lindex $conds [expr {2*$ki}]]
        set cond [lindex $conds [expr {2*$ki+1}]]
        set vdd [population::vdd $spec $cond]
        set nj [expr {[dict get $spec mode] eq "challenge" ? 1 : [dict get $spec copies]}]
        for {set j 0} {$j < $nj} {incr j} {
            set slot [lindex $slots [expr {[dict get $spec mode] eq "challenge" ? $ci : $j}]]
            set f {}
            foreach s {a b} {
                set key "ppf_c${ci}_k${ki}_s${j}_$s"
                if {![dict exists $vals $key] || ![string is double -strict [dict get $vals $key]]} {
                    rp::fail MEAS_FAILED "chip $chip $slot $cname ring $s: no frequency printed (log: [dict get $result log])"
                }
                set v [dict get $vals $key]
                if {$v == $UNSET} {
                    set w [expr {[dict exists $vals ppw_c${ci}_k${ki}_s${j}_$s] ? [dict get $vals ppw_c${ci}_k${ki}_s${j}_$s] : 0}]
                    if {$w < [dict get $spec swing_frac] * $vdd} {
                        rp::fail NO_OSCILLATION [format "chip %d %s %s ring %s: output swing %.3f V" $chip $slot $cname $s $w]
                    }
                    rp::fail MEAS_FAILED "chip $chip $slot $cname ring $s: rising edges missing in the window (log: [dict get $result log])"
                }
                lappend f $v
            }
            lassign $f fa fb
            # both rings of a pair run in the same mode: a ring in a multi-wavefront
            # mode would run at about three times the frequency
            if {[population::pair_ratio $fa $fb] > 1.5} {
                rp::fail MEAS_FAILED [format "chip %d %s %s: rings at %.4g and %.4g Hz, not one wavefront each" $chip $slot $cname $fa $fb]
            }
            lappend rows [list $slot $cname $fa $fb]
        }
    }
    return $rows
}

# Drawn mismatch read in the chip's process: {label {param value ..} ..}.
proc population::parse_probes {spec result} {
    set text [rp::read_file [dict get $result log]]
    set out [dict create]
    set label ""
    foreach line [split $text \n] {
        if {$line eq "@STDERR"} break
        if {[regexp {^@MM (\S+)} $line -> label]} { continue }
        if {$label ne "" && [regexp {^\s+([a-z0-9_]+)\s+(\S+)\s*$} $line -> p v] && [string is double -strict $v]} {
            dict set out $label $p $v
        }
    }
    return $out
}

proc population::chip_dir {spec chip} { file join [dict get $spec dir] chips [format %03d $chip] }

# A chip's finished result, if its deck is unchanged: rows + probes, or "".
proc population::cached {spec chip deck} {
    set d [population::chip_dir $spec $chip]
    set res [file join $d result.tsv]
    set dk [file join $d deck.spice]
    if {![file exists $res] || ![file exists $dk]} { return "" }
    if {[rp::read_file $dk] ne $deck} { return "" }
    set rows {}
    set probes [dict create]
    foreach line [split [string trim [rp::read_file $res]] \n] {
        set f [split $line \t]
        switch -- [lindex $f 0] {
            R { lappend rows [lrange $f 1 4] }
            M { dict set probes [lindex $f 1] [lindex $f 2] [lindex $f 3] }
        }
    }
    if {[llength $rows] == 0} { return "" }
    return [dict create rows $rows probes $probes]
}

proc population::write_chip {spec chip rows probes} {
    set lines {}
    foreach r $rows { lappend lines [join [list R {*}$r] \t] }
    dict for {label ps} $probes { dict for {p v} $ps { lappend lines [join [list M $label $p $v] \t] } }
    set f [file join [population::chip_dir $spec $chip] result.tsv]
    rp::write_file $f.tmp [join $lines \n]\n
    file rename -force $f.tmp $f
}

# Called as each chip's process ends: keep its result on disk at once.
proc population::chip_done {spec name result} {
    variable progress
    set chip [scan [lindex [split $name /] end] %d]
    dict incr progress done
    try {
        set rows [population::parse_chip $spec $chip $result]
        population::write_chip $spec $chip $rows [population::parse_probes $spec $result]
        set state ok
    } trap {RP} {msg} {
        set state "failed ([lindex [split $msg :] 0])"
    }
    set el [expr {([clock milliseconds] - [dict get $progress t0]) / 1000.0}]
    set d [dict get $progress done]
    set n [dict get $progress total]
    set eta [expr {$d > 0 ? $el / $d * ($n - $d) : 0}]
    rp::say [format "  %s: chip %d %s (%d/%d), %.0f s elapsed, about %.0f s left" \
        [dict get $spec name] $chip $state $d $n $el $eta]
}

# Simulate every chip not yet done; write responses.tsv and mismatch.tsv.
# Returns {rows {{chip slot cond fA fB bit} ..} failures {{chip errorcode msg} ..}
#          probes {chip {label {p v}}} simulated N reused N wall_s T}
proc population::run {spec} {
    variable progress
    set dir [dict get $spec dir]
    file mkdir $dir
    set jobs {}
    set have [dict create]
    foreach chip [dict get $spec chips] {
        set deck [population::deck $spec $chip]
        set c [population::cached $spec $chip $deck]
        if {$c ne ""} { dict set have $chip $c; continue }
        file delete -force [file join [population::chip_dir $spec $chip] result.tsv]
        lappend jobs [dict create name [dict get $spec name]/$chip dir [population::chip_dir $spec $chip] \
            deck $deck timeout_s [dict get $spec timeout_s]]
    }
    set t0 [clock milliseconds]
    set progress [dict create done 0 total [llength $jobs] t0 $t0]
    set npts [llength [population::points $spec]]
    rp::say [format "  %s: %d chips x %d transients (%d already done, kept); %d parallel" \
        [dict get $spec name] [llength [dict get $spec chips]] $npts [dict size $have] [expr {min([rp::cores], max(1,[llength $jobs]))}]]
    set res {}
    if {[llength $jobs] > 0} {
        set res [spice::run_all $jobs [dict get $spec name] [list population::chip_done $spec]]
    }
    set wall [expr {([clock milliseconds] - $t0) / 1000.0}]
    set rows {}
    set failures {}
    set probes [dict create]
    foreach chip [dict get $spec chips] {
        if {[dict exists $have $chip]} {
            set c [dict get $have $chip]
        } else {
            set r [dict get $res [dict get $spec name]/$chip]
            try {
                set c [dict create rows [population::parse_chip $spec $chip $r] probes [population::parse_probes $spec $r]]
            } trap {RP} {msg o} {
                lappend failures [list $chip [dict get $o -errorcode] $msg]
                continue
            }
        }
        dict set probes $chip [dict get $c probes]
        foreach r [dict get $c rows] {
            lassign $r slot cname fa fb
            lappend rows [list $chip $slot $cname $fa $fb [expr {$fa > $fb ? 1 : 0}]]
        }
    }
    population::write_tables $spec $rows $probes
    # every run that simulated chips is recorded, so a resumed population still
    # reports the wall time it took in all
    set hist [file join $dir runs.tsv]
    if {[llength $jobs] > 0} {
        if {![file exists $hist]} { rp::write_file $hist "date\tsimulated\treused\twall_s\tjobs\n" }
        set f [open $hist a]
        puts $f [join [list [clock format [clock seconds] -format {%Y-%m-%d %H:%M}] [llength $jobs] \
            [dict size $have] [format %.1f $wall] [rp::cores]] \t]
        close $f
    }
    set history {}
    if {[file exists $hist]} {
        foreach line [lrange [split [string trim [rp::read_file $hist]] \n] 1 end] {
            lassign [split $line \t] d n r w j
            lappend history [dict create date $d simulated $n reused $r wall_s $w jobs $j]
        }
    }
    dict create rows $rows failures $failures probes $probes simulated [llength $jobs] \
        reused [dict size $have] wall_s $wall history $history
}

proc population::write_tables {spec rows probes} {
    set dir [dict get $spec dir]
    set t "chip\tchallenge\tcondition\tfA_hz\tfB_hz\tbit\n"
    foreach r $rows {
        lassign $r chip slot cname fa fb bit
        append t [format "%d\t%s\t%s\t%.12g\t%.12g\t%d\n" $chip $slot $cname $fa $fb $bit]
    }
    rp::write_file [file join $dir responses.tsv] $t
    set t "chip\tdevice\tparam\tvalue\n"
    dict for {chip ps} $probes { dict for {label pv} $ps { dict for {p v} $pv { append t "$chip\t$label\t$p\t$v\n" } } }
    rp::write_file [file join $dir mismatch.tsv] $t
}

# Statistics of a finished population with numpy (labs/lab3/stats.py): summary.tsv
# (metric value) and hist.tsv beside responses.tsv. Returns the summary as a dict.
proc population::stats {spec} {
    set dir [dict get $spec dir]
    set py [file join $::rp::root .venv bin python]
    if {![file executable $py]} { rp::fail TOOL_MISSING "$py not found (run setup/install.sh)" }
    set nominal [lindex [dict get $spec conditions] 0]
    if {[catch {exec $py [file join $::rp::root labs lab3 stats.py] [file join $dir responses.tsv] $nominal $dir 2>@1} msg]} {
        rp::fail SIM_ERROR "statistics failed: $msg"
    }
    population::read_summary [file join $dir summary.tsv]
}

proc population::read_summary {file} {
    set d [dict create]
    foreach line [lrange [split [string trim [rp::read_file $file]] \n] 1 end] {
        lassign [split $line \t] k v
        dict set d $k $v
    }
    return $d
}
