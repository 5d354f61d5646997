# Markdown rows of the study table from the stored results: tclsh table.tcl KIT NAME..
set here [file dirname [file normalize [info script]]]
source [file join $here .. .. lib rp.tcl]
lassign $argv kit
kit::load $kit
spec::load
proc mv {v} { set m [expr {$v * 1e3}]; if {$m < 0.001} { return "< 0.001" }; if {$m >= 100} { return [format "%.0f" $m] }; return [format "%.3g" $m] }
proc fmtA {v} { spec::fmt $v A }
foreach name [lrange $argv 1 end] {
    set R [rp::read_file [file join $::rp::root build study res $kit $name.tcl]]
    # idle: worst over the three words at each condition
    set worst 0; set wc ""; set pass 0; set n 0
    dict for {cn per} [dict get $R idle] {
        set m 0
        dict for {id v} $per { if {[lindex $v 0] eq "fail"} { set m 1 } elseif {[lindex $v 0] > $m} { set m [lindex $v 0] } }
        incr n
        if {$m <= 2e-9} { incr pass }
        if {$m > $worst} { set worst $m; set wc $cn }
    }
    # |VGS| worst over ch = 0 and ch = 21a, per class and temperature
    set vg [dict create]
    dict for {k v} [dict get $R vgs] {
        lassign [split $k /] ch t grp
        if {![string match loop:* $grp]} continue
        set key $grp/$t
        if {![dict exists $vg $key] || [lindex $v 0] > [dict get $vg $key]} { dict set vg $key [lindex $v 0] }
    }
    set F [dict get $R fosc]
    set vdd [kit::vdd_v]
    set tt [format "tt/27C/%.2fV" $vdd]
    set ss [format "ss/125C/%.2fV" [expr {0.9 * $vdd}]]
    set ff [format "ff/-40C/%.2fV" [expr {1.1 * $vdd}]]
    set ftt [lmap id {17a 19a 21a} { lindex [dict get $F $tt $id] 0 }]
    set fss [lmap id {17a 19a 21a} { lindex [dict get $F $ss $id] 0 }]
    set iff [lmap id {17a 19a 21a} { lindex [dict get $F $ff $id] 1 }]
    # start: every run of every start set in one steady single-wavefront mode?
    set starts {}
    foreach tag {start startgrid startmm} {
        if {![dict exists $R $tag]} continue
        set bad 0; set tot 0
        dict for {cn per} [dict get $R $tag] {
            dict for {id v} $per {
                incr tot
                if {[lindex $v 0] eq "fail"} { incr bad; continue }
                set cn0 [join [lrange [split $cn /] 0 2] /]
                set f1 0
                foreach src {fosc foscgrid} { if {$f1 == 0 && [dict exists $R $src $cn0 $id]} { set f1 [lindex [dict get $R $src $cn0 $id] 0] } }
                if {![string is double -strict $f1]} { set f1 0 }
                if {[lindex $v 3] > 0.02 || ($f1 > 0 && abs([lindex $v 1] / $f1 - 1) > 0.10)} { incr bad }
            }
        }
        lappend starts "[dict get {start nominal startgrid grid startmm mismatch} $tag] [expr {$tot - $bad}]/$tot"
    }
    set a [dict get $R area]
    set label [dict get {ref reference c1 "1 (C = C̄ = 0, per-stage drivers)" c2 "2 (Fig. 6(c), long/stacked off paths)" c3 "3 (header-gated drivers)" c4 "**4 (3 + loop-node clamps)**"} $name]
    puts [format "| %s | %s at %s | %d/%d | %s / %s | %s / %s | %s (%s–%s) | %s | %s | %s | %d, %.1f µm² |" \
        $label [fmtA $worst] $wc $pass $n \
        [mv [dict get $vg loop:stages/27]] [mv [dict get $vg loop:stages/125]] \
        [mv [dict get $vg loop:enable/27]] [mv [dict get $vg loop:enable/125]] \
        [spec::fmt [lindex $ftt 1] Hz] [spec::fmt [lindex $ftt 0] Hz] [spec::fmt [lindex $ftt 2] Hz] \
        [spec::fmt [tcl::mathfunc::min {*}$fss] Hz] [fmtA [tcl::mathfunc::max {*}$iff]] [join $starts {; }] \
        [dict get $a devices] [dict get $a wl_um2]]
}
