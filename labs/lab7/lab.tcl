# Lab 7: the 6T SRAM neighbour. The bitcell (design/<kit>/xschem/sram6t.sch) is
# graded on its static margins (butterfly hold and read SNM by the largest-square
# method, write trip point, data-retention voltage) at the typical and the extreme
# corners and in a fixed-seed mismatch Monte Carlo, on its layout (Magic and
# KLayout DRC, LVS with properties, area) and after extraction, in a write-and-read
# pattern test of a transistor-level 8x8 array, and as a second entropy source (the
# power-up state of 40 chips x 64 cells) beside the RO PUF of Lab 3.
#
#   tclsh labs/lab7/lab.tcl KIT=sky130A [FORM=short|full] [DESIGN=x.sch] [RUN=name]
#                           [LAYOUT=1|0] [ENTROPY=1|0] [LAB3_RUN=run] [VIEW=schematic|pex]
#                           [PARTS=all|snm|pattern]
#
# DESIGN=path/sram6t.sch (with sram6t.sym beside it) replaces the bitcell in every
# bench, the array included; the reference layout is then held against it in LVS.
# LAYOUT=0 (or VIEW=schematic) skips the layout and post-layout checks, ENTROPY=0
# the power-up study (both are reported as skipped, never as passed). PARTS=snm runs
# only the read-SNM row's benches (the cell at every corner and the Monte Carlo at the
# worst corner), for a planted cell whose read SNM is all that is in question: no
# Monte Carlo at tt, no write-trip population, no pattern test (reported as skipped).
# PARTS=pattern runs only the 8x8 pattern test (the schematic array, and the array
# of the extracted cell where the layout runs), for a planted array fault whose
# write-and-read is all that is in question: none of the cell's benches; the cell is
# drawn and extracted with Magic's DRC and LVS, but its KLayout DRC, the tiling check
# and the area row are not run (reported as skipped).
source [file join [file dirname [info script]] .. .. lib rp.tcl]
foreach part {cell array entropy layout tiling grade report} { source [file join [file dirname [info script]] $part.tcl] }
source [file join [file dirname [info script]] .. lab8 lab.tcl]   ;# lab8::window_k, the RO counting window

namespace eval lab7 {
    variable corners {tt ss ff sf fs}
    # {temp vdd_scale} per corner and form: short = typical at tt, the four extreme
    # temperature/supply pairs at the skewed corners; full = every corner at
    # -40/27/125 C and VDD -10/0/+10 %
    variable tvs_short {tt {{27 1.0}} other {{125 0.9} {-40 0.9} {125 1.1} {-40 1.1}}}
    # Monte Carlo: cells per population, seeds (fixed)
    variable mc_n {short 40 full 200}
    variable seed_tt 7101
    variable seed_worst 7102
    # the population DRV (full form): cells and supply grid {lo hi step}
    variable mc_drv_n 40
    variable mc_drv_grid {0.10 0.50 0.02}
    # the read SNM the row holds from a population: mean - 3 sigma
    variable mc_k 3.0
    # lab checks (not rows of the table): write trip at least this fraction of VDD;
    # data retained down to this fraction of VDD; every bit of the pattern test
    variable wtp_min_frac 0.10
    variable drv_max_frac 0.50
}

proc lab7::tvs {form corner} {
    variable tvs_short
    if {$form eq "full"} {
        set out {}
        foreach t {-40 27 125} { foreach v {0.9 1.0 1.1} { lappend out [list $t $v] } }
        return $out
    }
    dict get $tvs_short [expr {$corner eq "tt" ? "tt" : "other"}]
}
proc lab7::cn {corner tv} {
    lassign $tv t vs
    format "%s/%sC/%.2fV" $corner $t [expr {$vs * [kit::vdd_v]}]
}

# The condition the read-SNM row's Monte Carlo runs at: of {corner tv snm ..}
# (each condition's nominal read SNM, in the order measured) the lowest SNM, the
# first of equals; "" for none.
proc lab7::worst_corner {snms} {
    set worst ""
    foreach s $snms {
        if {$worst eq "" || [lindex $s 2] < [lindex $worst 2]} { set worst $s }
    }
    return $worst
}

# beta = (W/L)PD / (W/L)PG, gamma = (W/L)PU / (W/L)PG, each side of the cell.
proc lab7::ratios {netfile} {
    set d [netlist::devices $netfile]
    if {![dict exists $d sram6t]} { rp::fail BAD_INPUT "the design has no cell sram6t" }
    foreach inst {XM1 XM2 XM3 XM4 XM5 XM6} {
        if {![dict exists $d sram6t $inst]} { rp::fail BAD_INPUT "sram6t must have devices M1..M6 (PU M1/M3, PD M2/M4, PG M5/M6); missing [string range $inst 1 end]" }
        lassign [dict get $d sram6t $inst] t w l
        set wl($inst) [expr {$w / $l}]
        set sz($inst) [list $t $w $l]
    }
    dict create beta_l [expr {$wl(XM2) / $wl(XM5)}] beta_r [expr {$wl(XM4) / $wl(XM6)}] \
        gamma_l [expr {$wl(XM1) / $wl(XM5)}] gamma_r [expr {$wl(XM3) / $wl(XM6)}] \
        sizes [array get sz]
}

proc lab7::run {opts} {
    variable corners
    set kit [kit::load [dict get $opts KIT]]
    spec::load
    verdict::reset
    set form [dict get $opts FORM]
    set run [dict get $opts RUN]
    foreach k {LAYOUT ENTROPY} {
        if {[dict get $opts $k] ni {0 1}} { rp::fail BAD_INPUT "$k must be 0 or 1" }
    }
    set do_layout [dict get $opts LAYOUT]
    set do_entropy [dict get $opts ENTROPY]
    set parts [dict get $opts PARTS]
    if {$parts ni {all snm pattern}} { rp::fail BAD_INPUT "PARTS must be all, snm or pattern, got '$parts'" }
    set do_rest [expr {$parts eq "all"}]
    set do_cells [expr {$parts ne "pattern"}]
    set do_array [expr {$parts ne "snm"}]
    # a hand-in must replace the bitcell or a cell of the 8x8 array, where the array is simulated
    netlist::check_design [dict get $opts DESIGN] [expr {$do_array || $do_entropy || $do_layout ? {sram6t sram8x8} : {sram6t}}]
    set out [rp::build_dir $kit lab7 $run]
    file delete -force {*}[glob -nocomplain -directory $out *]
    set vdd [kit::vdd_v]
    set t_start [clock seconds]
    set R [dict create kit $kit form $form parts $parts]

    rp::say "Lab 7 on $kit ($form form): netlisting"
    set design [dict get $opts DESIGN]
    set cdut [netlist::dut sram6t $design [file join $out net]]
    set adut [netlist::dut sram8x8 $design [file join $out net]]
    set refnet [lindex [netlist::dut sram6t "" [file join $out net ref]] 0]
    set rat [lab7::ratios [lindex $cdut 0]]
    dict set R ratios $rat

    # ---------------------------------------------------------------- layout
    set lay ""
    if {!$do_layout} { rp::say "Lab 7 on $kit: layout and post-layout skipped (LAYOUT=0)" }
    if {$do_layout} {
        rp::say "Lab 7 on $kit: layout (Magic draw, DRC, extraction; netgen LVS[expr {$parts eq "pattern" ? "" : "; KLayout DRC, tiling"}])"
        try {
            set lay [sramlay::run [file join $out layout] $cdut $refnet [expr {$parts ne "pattern"}]]
        } trap {RP} {msg o} {
            verdict::failure lab7 $kit bitcell_area_um2 "bitcell layout" "Magic" [dict get $o -errorcode] $msg
            set lay ""
        }
    }

    # ---------------------------------------------------------------- batch 1
    set n_mc [dict get $lab7::mc_n $form]
    set jobs {}
    foreach corner [expr {$do_cells ? $corners : {}}] {
        set drv [expr {$corner eq "tt" || $form eq "full" ? [list 27 {*}[dict get $cell::drv_grid $form]] : ""}]
        lappend jobs [dict create name cell/$corner dir [file join $out cell $corner] \
            deck [cell::corner_deck $cdut $corner [lab7::tvs $form $corner] 1 $drv]]
    }
    if {$parts eq "snm"} { rp::say "Lab 7 on $kit: PARTS=snm: the Monte Carlo at tt, the write-trip population and the pattern test skipped" }
    if {$parts eq "pattern"} { rp::say "Lab 7 on $kit: PARTS=pattern: only the 8x8 pattern test; the cell's benches skipped" }
    if {$do_rest} {
        lappend jobs [dict create name mc/tt dir [file join $out mc tt] \
            deck [cell::corner_deck $cdut tt {{27 1.0}} $n_mc "" 1 $lab7::seed_tt 0]]
    }
    # the population's DRV (a hold butterfly per grid supply and cell): full form only,
    # its own deck of mc_drv_n cells (seed 7101)
    if {$form eq "full" && $do_rest} {
        lappend jobs [dict create name mc/drv dir [file join $out mc drv] \
            deck [cell::corner_deck $cdut tt {} $lab7::mc_drv_n [list 27 {*}$lab7::mc_drv_grid] 1 $lab7::seed_tt 0]]
    }
    # the population's write trip: its own deck of n_mc cells (seed 7101)
    set ops [array8::sequence $form]
    set acond [dict create corner tt temp_c 27 vdd_scale 1.0]
    if {$do_rest} {
        lappend jobs [dict create name mc/wtp dir [file join $out mc wtp] \
            deck [cell::write_deck $cdut tt {27 1.0} $n_mc $lab7::seed_tt]]
    }
    if {$do_array} {
        lappend jobs [dict create name array/sch dir [file join $out array sch] deck [array8::deck $adut $ops $acond]]
    }
    set pcell ""
    if {$lay ne ""} {
        set pcell [sramlay::pex_dut [dict get $lay pex] [lindex $cdut 2] [file join $out layout]]
        if {$do_array} {
            set parr [sramlay::pex_array $adut $pcell [file join $out layout]]
            lappend jobs [dict create name array/pex dir [file join $out array pex] deck [array8::deck $parr $ops $acond]]
        }
    }
    set pu_decks {}
    if {!$do_entropy} { rp::say "Lab 7 on $kit: power-up study skipped (ENTROPY=0)" }
    if {$do_entropy} {
        foreach seed [powerup::seeds $form] {
            lappend pu_decks $seed
            # the long power-up decks first, so they overlap the short ones
            set jobs [linsert $jobs 0 [dict create name pu/$seed dir [file join $out powerup $seed] \
                deck [powerup::deck $adut $seed $form] timeout_s 3600]]
        }
    }
    set res [spice::run_all $jobs "lab7 $kit"]

    # ---------------------------------------------------------------- nominal cell
    set table {}
    set read_snms {}
    foreach corner [expr {$do_cells ? $corners : {}}] {
        set dir [file join $out cell $corner]
        set r [dict get $res cell/$corner]
        foreach tv [lab7::tvs $form $corner] {
            lassign $tv t vs
            set v [expr {$vs * $vdd}]
            set tag [cell::tag $t $v]
            set cn [lab7::cn $corner $tv]
            set row [dict create cond $cn]
            try {
                spice::value $r done
                lassign [lindex [cell::snms $dir read_$tag 1 $v] 0] rs rhi rlo
                lassign [lindex [cell::snms $dir hold_$tag 1 $v] 0] hs
                dict set row read $rs
                dict set row read_lobes [list $rhi $rlo]
                dict set row hold $hs
                verdict::figure lab7 $kit read_snm_v "read SNM" $cn $rs
                lappend read_snms [list $corner $tv $rs]
            } trap {RP} {msg o} {
                verdict::failure lab7 $kit read_snm_v "read SNM" $cn [dict get $o -errorcode] $msg
                dict set row read [rp::failure_name [dict get $o -errorcode]]
            }
            try {
                set w [cell::write_trip $r $tag $v]
                dict set row wtp $w
                verdict::check lab7 $kit "write trip point" $cn [spec::fmt $w V] \
                    "≥ [spec::fmt [expr {$lab7::wtp_min_frac * $v}] V] ($lab7::wtp_min_frac VDD)" \
                    [expr {$w >= $lab7::wtp_min_frac * $v}] \
                    [expr {$w >= $lab7::wtp_min_frac * $v ? "" : "bl must fall this low before the cell flips: the pass gate is weak against the pull-up (gamma too high)"}]
            } trap {RP} {msg o} {
                verdict::failure lab7 $kit - "write trip point" $cn [dict get $o -errorcode] $msg
                dict set row wtp [rp::failure_name [dict get $o -errorcode]]
            }
            lappend table $row
        }
        if {$corner eq "tt" || $form eq "full"} {
            try {
                lassign [dict get $cell::drv_grid $form] lo hi step
                set d [lindex [cell::drv $dir 27 $lo $hi $step 1] 0]
                dict set R drv $corner $d
                if {$corner eq "tt"} {
                    verdict::check lab7 $kit "data-retention voltage (hold, nominal cell)" "tt/27C" [spec::fmt $d V] \
                        "≤ [spec::fmt [expr {$lab7::drv_max_frac * $vdd}] V] (retains at half VDD)" [expr {$d <= $lab7::drv_max_frac * $vdd}]
                }
            } trap {RP} {msg o} {
                verdict::failure lab7 $kit - "data-retention voltage" "$corner/27C" [dict get $o -errorcode] $msg
            }
        }
    }
    dict set R table $table
    set worst [lab7::worst_corner $read_snms]

    # ---------------------------------------------------------------- batch 2
    set jobs {}
    if {$worst ne ""} {
        lassign $worst wc wtv
        dict set R worst [lab7::cn $wc $wtv]
        lappend jobs [dict create name mc/worst dir [file join $out mc worst] \
            deck [cell::corner_deck $cdut $wc [list $wtv] $n_mc "" 1 $lab7::seed_worst 0]]
        if {$pcell ne ""} {
            lappend jobs [dict create name pex/tt dir [file join $out pex tt] deck [cell::corner_deck $pcell tt {{27 1.0}} 1 "" 0 "" 1]]
            if {$wc ne "tt" || $wtv ne {27 1.0}} {
                lappend jobs [dict create name pex/worst dir [file join $out pex worst] deck [cell::corner_deck $pcell $wc [list $wtv] 1 "" 0 "" 1]]
            }
        }
    }
    set res2 [expr {[llength $jobs] ? [spice::run_all $jobs "lab7 $kit (worst corner)"] : {}}]

    # ---------------------------------------------------------------- Monte Carlo
    if {$do_rest} { try {
        set r [dict get $res mc/tt]
        spice::value $r done
        set s [cell::snms [file join $out mc tt] read_[cell::tag 27 $vdd] $n_mc $vdd]
        set h [cell::snms [file join $out mc tt] hold_[cell::tag 27 $vdd] $n_mc $vdd]
        set wt {}
        set rw [dict get $res mc/wtp]
        for {set i 0} {$i < $n_mc} {incr i} { lappend wt [cell::write_trip $rw [cell::tag 27 $vdd] $vdd $i] }
        dict set R mc_tt [dict create read [cell::stats [lmap x $s {lindex $x 0}]] hold [cell::stats [lmap x $h {lindex $x 0}]] wtp [cell::stats $wt]]
        set wmin [lindex [cell::stats $wt] 2]
        verdict::check lab7 $kit "write trip point, lowest of $n_mc MC cells" "tt/27C seed $lab7::seed_tt" [spec::fmt $wmin V] \
            "≥ [spec::fmt [expr {$lab7::wtp_min_frac * $vdd}] V] ($lab7::wtp_min_frac VDD)" [expr {$wmin >= $lab7::wtp_min_frac * $vdd}]
        if {$form eq "full"} {
            spice::value [dict get $res mc/drv] done
            lassign $lab7::mc_drv_grid lo hi step
            set drvs [cell::drv [file join $out mc drv] 27 $lo $hi $step $lab7::mc_drv_n]
            dict set R mc_tt drv [cell::stats $drvs]
            set dmax [lindex [cell::stats $drvs] 3]
            verdict::check lab7 $kit "data-retention voltage, worst of $lab7::mc_drv_n MC cells" "tt/27C seed $lab7::seed_tt" [spec::fmt $dmax V] \
                "≤ [spec::fmt [expr {$lab7::drv_max_frac * $vdd}] V]" [expr {$dmax <= $lab7::drv_max_frac * $vdd}]
        }
    } trap {RP} {msg o} {
        verdict::failure lab7 $kit - "Monte Carlo at tt" "tt/27C" [dict get $o -errorcode] $msg
    } }
    if {$worst ne ""} {
        set wcn [lab7::cn $wc $wtv]
        try {
            set r [dict get $res2 mc/worst]
            spice::value $r done
            set v [expr {[lindex $wtv 1] * $vdd}]
            set s [cell::snms [file join $out mc worst] read_[cell::tag [lindex $wtv 0] $v] $n_mc $v]
            set st [cell::stats [lmap x $s {lindex $x 0}]]
            lassign $st m sd mn mx
            set fig [expr {$m - $lab7::mc_k * $sd}]
            dict set R mc_worst [dict create read $st fig $fig]
            verdict::figure lab7 $kit read_snm_v "read SNM, MC mean - 3 sigma ($n_mc cells)" "$wcn seed $lab7::seed_worst" $fig
        } trap {RP} {msg o} {
            verdict::failure lab7 $kit read_snm_v "read SNM, MC mean - 3 sigma" $wcn [dict get $o -errorcode] $msg
        }
    }

    # ---------------------------------------------------------------- pattern tests
    lab7::grade_pattern $kit $res $ops $acond
    # ---------------------------------------------------------------- layout checks
    if {$lay ne ""} {
        lab7::grade_layout $kit $lay
        set pexruns [list pex/tt tt/27C/[format %.2f $vdd]V]
        if {$worst ne ""} { lappend pexruns pex/worst [lab7::cn $wc $wtv] }
        foreach {key cn} $pexruns {
            if {![dict exists $res2 $key]} continue
            set dir [file join $out {*}[split $key /]]
            set tv [expr {$key eq "pex/tt" ? {27 1.0} : $wtv}]
            set v [expr {[lindex $tv 1] * $vdd}]
            try {
                spice::value [dict get $res2 $key] done
                lassign [lindex [cell::snms $dir read_[cell::tag [lindex $tv 0] $v] 1 $v] 0] rs
                lassign [lindex [cell::snms $dir hold_[cell::tag [lindex $tv 0] $v] 1 $v] 0] hs
                set w [cell::write_trip [dict get $res2 $key] [cell::tag [lindex $tv 0] $v] $v]
                dict set R pex $cn [dict create read $rs hold $hs wtp $w]
                verdict::figure lab7 $kit read_snm_v "read SNM, extracted cell" $cn $rs
            } trap {RP} {msg o} {
                verdict::failure lab7 $kit read_snm_v "read SNM, extracted cell" $cn [dict get $o -errorcode] $msg
            }
        }
    } else {
        dict set R layout_skipped 1
    }

    # ---------------------------------------------------------------- entropy
    if {$do_entropy} {
        try {
            set refs {}
            set others [dict create]
            set q 0.0
            set nruns 0
            foreach seed $pu_decks {
                set r [dict get $res pu/$seed]
                set resp [powerup::responses $r [file join $out powerup $seed] $form]
                lappend refs {*}[lindex $resp 0]
                set j 0
                foreach c [dict get $powerup::conds $form] {
                    if {$j > 0} { dict lappend others [powerup::cond_name $c] {*}[lindex $resp $j] }
                    incr j
                }
                set q [expr {$q + [powerup::charge $r 0]}]
                incr nruns
            }
            set M [powerup::metrics $refs $others]
            set cells [expr {[dict get $M chips] * [dict get $M bits]}]
            dict set M energy_powerup_j [expr {$q * $vdd / $cells}]
            dict set R entropy $M
            powerup::verdicts $kit $M
        } trap {RP} {msg o} {
            verdict::failure lab7 $kit - "SRAM power-up entropy" "tt/27C" [dict get $o -errorcode] $msg
        }
    }
    set ro [lab7::ro_figures $kit [dict get $opts LAB3_RUN]]
    try {
        dict set ro energy [lab7::ro_energy $ro $out]
    } trap {RP} {msg o} {
        dict set ro energy [dict create missing "[rp::failure_name [dict get $o -errorcode]]: $msg"]
    }
    dict set R ro $ro
    dict set R lab3_run [dict get $opts LAB3_RUN]
    dict set R wall_s [expr {[clock seconds] - $t_start}]

    verdict::print "Lab 7 verdicts, $kit"
    verdict::write_tsv [file join $out verdicts.tsv]
    set md [lab7::report $R]
    rp::write_file [file join $out report.md] $md
    rp::say "\nreport: [file join $out report.md] ([dict get $R wall_s] s)"
    return [verdict::exit_code]
}

# run only as a script: a test that sources this file gets the procs, not a run
if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
rp::main {
    set opts [rp::options $argv {KIT sky130A FORM short DESIGN "" RUN reference LAYOUT 1 ENTROPY 1 LAB3_RUN "" VIEW "" PARTS all}]
    # the front door's VIEW: schematic = the benches without layout; pex (default) = both
    switch -- [dict get $opts VIEW] {
        "" - pex {}
        schematic { dict set opts LAYOUT 0 }
        default { rp::fail BAD_INPUT "VIEW must be schematic or pex" }
    }
    exit [lab7::run $opts]
}
}
