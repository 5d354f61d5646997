# Idle-state study: measure a candidate ring with the project's benches.
#   tclsh design/study/study.tcl KIT NAME [what ..]   (what: idle vgs fosc start; default all)
# The candidates are defined in candidates.tcl (NAME -> study::cfg arguments).
# Results: build/study/res/KIT/NAME.tcl (a dict), printed as a summary.
set here [file dirname [file normalize [info script]]]
source [file join $here .. .. lib rp.tcl]
source [file join $::rp::root labs lab4 idle.tcl]
source [file join $here gen.tcl]
proc lab4::rel {path} { join [lrange [split $path .] 1 end] . }
source [file join $here candidates.tcl]

namespace eval study {
    variable words {}
}

proc study::words {} {
    list 17a [lindex [challenge::generate 1 17] 0] 19a [lindex [challenge::generate 1 19] 0] 21a [lindex [challenge::generate 1 21] 0]
}

# ---- idle leakage: ringbench::idle_deck per corner, three challenges, plus the
# supply split (ammeters of the study netlist) at every point
proc study::idle_jobs {dut dir} {
    set jobs {}
    set W [study::words]
    set words [dict values $W]
    foreach corner $ringbench::idle_corners {
        set deck [ringbench::idle_deck $dut $corner $words]
        # the supply split: preset, read after each op, emit
        set keys {}
        set out {}
        foreach line [split $deck \n] {
            lappend out $line
            if {[regexp {^let (i_idle_\d+_\d+) = -i\(vvdd\)$} $line -> k]} {
                foreach a {s c cb e} {
                    lappend out "let ${k}_$a = i(v.xdut.vam_$a)"
                    lappend keys ${k}_$a
                }
            }
        }
        set deck [join $out \n]
        set deck [string map [list ".control\n" ".control\n[spice::preset $keys]" "echo \"@RPEND\"" "[spice::emit $keys]echo \"@RPEND\""] $deck]
        lappend jobs [dict create name idle/$corner dir [file join $dir idle $corner] deck $deck]
    }
    return $jobs
}

proc study::idle_read {res} {
    set W [study::words]
    set out [dict create]
    foreach cond [ringbench::idle_conditions] {
        set corner [dict get $cond corner]
        set r [dict get $res idle/$corner]
        set j 0
        foreach {id w} $W {
            set key [ringbench::idle_key $cond $j]
            if {[catch {ringbench::idle_current $r $cond $j} i]} {
                dict set out [ringbench::cond_name $cond] $id [list fail $i]
            } else {
                set split {}
                foreach a {s c cb e} { lappend split $a [spice::value $r ${key}_$a] }
                dict set out [ringbench::cond_name $cond] $id [list $i $split]
            }
            incr j
        }
    }
    return $out
}

# ---- idle |VGS| of every PMOS: lab4's idle bench (en = 0, every challenge bit
# 0, tt, 27 and 125 °C), and the same with the 21a word held on ch
proc study::vgs_jobs {dut dir} {
    set jobs {}
    set deck [lab4::idle_deck [list xr $dut] {27 125}]
    lappend jobs [dict create name vgs/zero dir [file join $dir vgs zero] deck $deck]
    set w [dict get [study::words] 21a]
    set vdd [kit::vdd_v]
    set m {}
    for {set k 0} {$k < 25} {incr k} {
        lappend m "Vch$k ch$k 0 0\n" "Vch$k ch$k 0 [expr {[string index $w [expr {24 - $k}]] * $vdd}]\n"
    }
    lappend jobs [dict create name vgs/21a dir [file join $dir vgs 21a] deck [string map $m $deck]]
    return $jobs
}

proc study::vgs_read {res dut} {
    lassign $dut file cell pins
    lassign [lab4::idle_bench [list xr $dut]] L conns
    set devs [lab4::pmos_of $file $cell [dict get $conns xr] xr]
    set loop [lab4::loop $file $cell]
    set out [dict create]
    foreach ch {zero 21a} {
        set ops [lab4::read_ops [dict get $res vgs/$ch] {27 125}]
        foreach t {27 125} {
            set rows [lab4::pmos_table $devs [dict get $ops $t]]
            foreach r $rows {
                set rel [lab4::rel [dict get $r path]]
                lassign [lab4::device_class $loop $rel] kind class why el ecell
                set grp [study::group $kind $class $el $ecell]
                set v [dict get $r avgs]
                if {![dict exists $out $ch/$t/$grp] || $v > [lindex [dict get $out $ch/$t/$grp] 0]} {
                    dict set out $ch/$t/$grp [list $v $rel [dict get $r vgs]]
                }
            }
        }
    }
    return $out
}

# Report groups: held (loop) stages / enable path (the loop gates that are not
# stages) and reported (outside the loop) by cell.
proc study::group {kind class el ecell} {
    if {$kind eq "loop"} {
        return [expr {$class eq "stages" ? "loop:stages" : "loop:enable"}]
    }
    return "out:$ecell"
}

# ---- f_osc and enabled current: ringbench::deck (single wavefront from .ic)
proc study::conds {} {
    list [ringbench::cond tt 27 1.0] [ringbench::cond ss 125 0.9] [ringbench::cond ff -40 1.1]
}

proc study::fosc_jobs {dut dir {conds ""} {tag fosc}} {
    if {$conds eq ""} { set conds [study::conds] }
    set jobs {}
    foreach cond $conds {
        foreach {id w} [study::words] {
            set cn [string map {/ _} [ringbench::cond_name $cond]]
            lappend jobs [dict create name $tag/$cn/$id dir [file join $dir $tag $cn $id] deck [ringbench::deck $dut $cond $w]]
        }
    }
    return $jobs
}

proc study::fosc_read {res {conds ""} {tag fosc}} {
    if {$conds eq ""} { set conds [study::conds] }
    set out [dict create]
    foreach cond $conds {
        foreach {id w} [study::words] {
            set cn [string map {/ _} [ringbench::cond_name $cond]]
            if {[catch {ringbench::figures [dict get $res $tag/$cn/$id] $cond} f]} {
                dict set out [ringbench::cond_name $cond] $id [list fail $f]
            } else {
                dict set out [ringbench::cond_name $cond] $id [list [dict get $f f_osc_hz] [dict get $f i_enabled_a] [dict get $f i_idle_a]]
            }
        }
    }
    return $out
}

# ---- start from the idle state: no .ic; the transient starts from the idle
# operating point (en = 0 at t = 0), en rises at 1 ns; the rising edges of out
# are timed until 40 ns and the late period compared with the single-wavefront one
namespace eval study { variable start_edges 40 ; variable start_tstop 40e-9 }
proc study::start_jobs {dut dir {conds ""} {tag start}} {
    variable start_edges
    variable start_tstop
    if {$conds eq ""} { set conds [study::conds] }
    set jobs {}
    lassign $dut file cell pins
    foreach cond $conds {
        set vdd [expr {[dict get $cond vdd_scale] * [kit::vdd_v]}]
        foreach {id w} [study::words] {
            set conn [dict create en en out out vdd vdd vss 0]
            set src [list "Vvdd vdd 0 $vdd" "Ven en 0 PWL(0 0 1n 0 1.05n $vdd)"]
            for {set k 0} {$k < 25} {incr k} {
                dict set conn ch\[$k\] ch$k
                lappend src "Vch$k ch$k 0 [expr {[string index $w [expr {24 - $k}]] * $vdd}]"
            }
            set keys {}
            for {set k 1} {$k <= $start_edges} {incr k} { lappend keys t_$k }
            set c ".control\n[spice::preset $keys]tran 5p $start_tstop 0 $ringbench::tmax_s\n"
            for {set k 1} {$k <= $start_edges} {incr k} {
                append c "meas tran t_$k when v(out)=[expr {0.5 * $vdd}] rise=$k td=1n\n"
            }
            append c [spice::emit $keys] [spice::end_marker] ".endc"
            set nodeset {}
            foreach {n v} [ringbench::idle_nodes $cell $pins] { lappend nodeset "v(xdut.$n)=0" }
            set body [join [list {*}$src [netlist::instance Xdut $cell $pins $conn] ".nodeset [join $nodeset { }]" $c] \n]
            set cn [string map {/ _} [study::cname $cond]]
            lappend jobs [dict create name $tag/$cn/$id dir [file join $dir $tag $cn $id] \
                deck [spice::deck "start from idle: $cell" $cond [list $file] $body]]
        }
    }
    return $jobs
}

# {first_edge_ns late_f_hz n_edges}: late f from the last half of the edges
proc study::start_read {res {conds ""} {tag start}} {
    variable start_edges
    if {$conds eq ""} { set conds [study::conds] }
    set out [dict create]
    foreach cond $conds {
        foreach {id w} [study::words] {
            set cn [string map {/ _} [study::cname $cond]]
            set r [dict get $res $tag/$cn/$id]
            set t {}
            if {[dict get $r status] eq "ok"} {
                for {set k 1} {$k <= $start_edges} {incr k} {
                    if {[catch {spice::value $r t_$k} v]} break
                    lappend t $v
                }
            }
            set n [llength $t]
            if {$n < 4} { dict set out [study::cname $cond] $id [list fail "$n edges"]; continue }
            set a [expr {$n / 2}]
            set f [expr {($n - 1 - $a) / ([lindex $t end] - [lindex $t $a])}]
            # periods spread over the late half: a ring in one mode has equal periods
            set ps {}
            for {set k [expr {$a + 1}]} {$k < $n} {incr k} { lappend ps [expr {[lindex $t $k] - [lindex $t [expr {$k - 1}]]}] }
            set pmin [tcl::mathfunc::min {*}$ps]
            set pmax [tcl::mathfunc::max {*}$ps]
            dict set out [study::cname $cond] $id [list [expr {[lindex $t 0] * 1e9}] $f $n [expr {($pmax - $pmin) / $pmax}]]
        }
    }
    return $out
}

proc study::cname {cond} {
    set n [ringbench::cond_name $cond]
    if {[dict exists $cond seed]} { append n /mm[dict get $cond seed] }
    return $n
}

proc study::foscgrid_jobs {dut dir} { study::fosc_jobs $dut $dir [ringbench::conditions full] foscgrid }
proc study::foscgrid_read {res} { study::fosc_read $res [ringbench::conditions full] foscgrid }
# the start over the whole grid of Lab 2's full form (5 corners x 3 T x 3 VDD)
proc study::startgrid_jobs {dut dir} { study::start_jobs $dut $dir [ringbench::conditions full] startgrid }
proc study::startgrid_read {res} { study::start_read $res [ringbench::conditions full] startgrid }
# the start with per-device mismatch (fixed seeds), tt 27 °C and the two extremes
proc study::mm_conds {} {
    set out {}
    foreach c [study::conds] {
        foreach seed {11 12 13 14 15 16} { lappend out [dict merge $c [dict create mismatch 1 seed $seed]] }
    }
    return $out
}
proc study::startmm_jobs {dut dir} { study::start_jobs $dut $dir [study::mm_conds] startmm }
proc study::startmm_read {res} { study::start_read $res [study::mm_conds] startmm }

# ---- one candidate
proc study::run {kit name what} {
    kit::load $kit
    spec::load
    set dir [file join $::rp::root build study run $kit $name]
    file mkdir $dir
    set c [study::candidate $kit $name]
    set dut [study::netlist $c [file join $dir ring4t.spice]]
    set jobs {}
    foreach w $what { lappend jobs {*}[study::${w}_jobs $dut $dir] }
    set res [spice::run_all $jobs "$kit $name"]
    set resfile [file join $::rp::root build study res $kit $name.tcl]
    set R [expr {[file exists $resfile] ? [rp::read_file $resfile] : [dict create]}]
    dict set R cfg [dict remove $c S]
    dict set R area [study::area [lindex $dut 0]]
    foreach w $what {
        if {$w eq "vgs"} {
            dict set R $w [study::vgs_read $res $dut]
        } else {
            dict set R $w [study::${w}_read $res]
        }
    }
    rp::write_file $resfile $R
    return $R
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv kit name
    set what [lrange $argv 2 end]
    if {![llength $what]} { set what {idle vgs fosc start} }
    set R [study::run $kit $name $what]
    source [file join $here report.tcl]
    puts [study::summary $kit $name $R]
}
