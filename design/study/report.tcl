namespace eval study {}
proc study::summary {kit name R} {
    set s "== $kit $name: [dict get $R area]\n"
    if {[dict exists $R idle]} {
        set worst 0; set wc ""; set pass 0; set wsp {}
        dict for {cn per} [dict get $R idle] {
            set m 0; set sp {}
            dict for {id v} $per {
                if {[lindex $v 0] eq "fail"} { set m 1e9; continue }
                if {[lindex $v 0] > $m} { set m [lindex $v 0]; set sp [lindex $v 1] }
            }
            if {$m <= 2e-9} { incr pass }
            if {$m > $worst} { set worst $m; set wc $cn; set wsp $sp }
            append s [format "  idle %-18s %s  split %s\n" $cn [spec::fmt $m A] [join [lmap {a b} $sp {format "%s=%s" $a [spec::fmt $b A]}] { }]]
        }
        append s [format "  idle worst %s at %s, %d/15 pass\n" [spec::fmt $worst A] $wc $pass]
    }
    if {[dict exists $R vgs]} {
        foreach k [lsort [dict keys [dict get $R vgs]]] {
            lassign [dict get $R vgs $k] v rel vgs
            append s [format "  vgs %-28s %8.2f mV at %s (VGS %.1f mV)\n" $k [expr {$v * 1e3}] $rel [expr {$vgs * 1e3}]]
        }
    }
    if {[dict exists $R fosc]} {
        dict for {cn per} [dict get $R fosc] {
            dict for {id v} $per {
                if {[lindex $v 0] eq "fail"} { append s "  fosc $cn $id FAIL [lindex $v 1]\n"; continue }
                append s [format "  fosc %-18s %s %s  I %s\n" $cn $id [spec::fmt [lindex $v 0] Hz] [spec::fmt [lindex $v 1] A]]
            }
        }
    }
    foreach tag {start startgrid startmm} {
    if {![dict exists $R $tag]} continue
    set bad 0; set tot 0; set nof 0
        dict for {cn per} [dict get $R $tag] {
            dict for {id v} $per {
                incr tot
                if {[lindex $v 0] eq "fail"} { incr bad; append s "  $tag $cn $id FAIL [lindex $v 1]\n"; continue }
                set f1 [expr {[dict exists $R fosc $cn $id] ? [lindex [dict get $R fosc $cn $id] 0] : 0}]
                set cn0 [lindex [split $cn /] 0]/[lindex [split $cn /] 1]/[lindex [split $cn /] 2]
                if {$f1 == 0 && [dict exists $R fosc $cn0 $id]} { set f1 [lindex [dict get $R fosc $cn0 $id] 0] }
                if {$f1 == 0 && [dict exists $R foscgrid $cn0 $id]} { set f1 [lindex [dict get $R foscgrid $cn0 $id] 0] }
                if {![string is double -strict $f1]} { set f1 0 }
                if {$f1 == 0} { incr nof }
                if {[lindex $v 3] > 0.02 || ($f1 > 0 && abs([lindex $v 1] / $f1 - 1) > 0.10)} { incr bad; set mark " <<<" } else { set mark "" }
                if {$tag eq "start" || $mark ne ""} {
                append s [format "  %s %-18s %s first edge %.2f ns, late f %s (%.3f of single wavefront), %d edges, period spread %.3f%s\n" \
                    $tag $cn $id [lindex $v 0] [spec::fmt [lindex $v 1] Hz] [expr {$f1 > 0 ? [lindex $v 1] / $f1 : 0}] [lindex $v 2] [lindex $v 3] $mark]
                }
            }
        }
    append s "  $tag: $bad of $tot runs not in one steady mode (period spread > 2 %, or f off the single-wavefront f by > 10 %; $nof runs without a single-wavefront f)\n"
    }
    return $s
}
