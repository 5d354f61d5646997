# Lab 2, the idle leakage over process and supply: each ring (the 4T ring at each
# challenge) at the 15 conditions of ringbench::idle_conditions (27 °C, tt ss ff sf
# fs, VDD -10/0/+10 %), held to the i_idle_a row for the rings it holds, reported
# for the conventional ring; the cross-check against the ring bench's own idle
# current; the tables of the printout and the report. Sourced by lab.tcl.

# Process corners of the idle bench, in the order of its conditions.
proc lab2::idle_corners {} {
    set out {}
    foreach c [ringbench::idle_conditions] {
        if {[dict get $c corner] ni $out} { lappend out [dict get $c corner] }
    }
    return $out
}

# Idle leakage from the idle bench: each ring (4T ring: each challenge) at each
# condition of ringbench::idle_conditions, held to row i_idle_a for the rings of
# idle_held, reported for the others. Returns rows {ring id cond_name value}, the
# value a current or the name of the failure in its place.
proc lab2::grade_idle {kit res challenges rings} {
    set rows {}
    foreach ring $rings {
        set ids [expr {$ring eq "ring4t" ? [lmap c $challenges {lindex $c 0}] : {-}}]
        set held [expr {$ring in $lab2::idle_held}]
        set j 0
        foreach id $ids {
            set what "[lab2::label $ring $id] i_idle_a"
            foreach cond [ringbench::idle_conditions] {
                set cn [ringbench::cond_name $cond]
                try {
                    set v [ringbench::idle_current [dict get $res idle/$ring/[dict get $cond corner]] $cond $j]
                } trap {RP} {msg o} {
                    lappend rows [list $ring $id $cn [rp::failure_name [dict get $o -errorcode]]]
                    if {$held} { verdict::failure lab2 $kit i_idle_a $what $cn [dict get $o -errorcode] $msg }
                    continue
                }
                lappend rows [list $ring $id $cn $v]
                if {$held} { verdict::figure lab2 $kit i_idle_a $what $cn $v [lab2::cause i_idle_a $v $kit] }
            }
            incr j
        }
    }
    return $rows
}

# Two paths to one figure: the ring bench reads the idle current from the
# operating point after its transient (alter en = 0, op), the idle bench from a
# fresh operating point started from the idle state. At the typical condition,
# which both run, they must agree within idle_xcheck_tol.
proc lab2::idle_crosscheck {kit res ringruns itable} {
    foreach rr $ringruns {
        lassign $rr ring id word cond
        if {![lab2::typical $cond]} continue
        set cn [ringbench::cond_name $cond]
        set idle ""
        foreach row $itable {
            lassign $row iring iid icn v
            if {$iring eq $ring && $iid eq $id && $icn eq $cn} { set idle $v }
        }
        if {$idle eq ""} continue
        set what "[lab2::label $ring $id] i_idle_a vs idle bench"
        if {![string is double -strict $idle]} {
            verdict::failure lab2 $kit - $what $cn [list RP $idle] "the idle bench has no figure here"
            continue
        }
        try {
            set rb [spice::value [dict get $res $ring/$id/$cn] i_idle_a]
        } trap {RP} {msg o} {
            verdict::failure lab2 $kit - $what $cn [dict get $o -errorcode] $msg
            continue
        }
        set err [expr {($rb - $idle) / $idle}]
        set ok [expr {abs($err) <= $lab2::idle_xcheck_tol}]
        verdict::check lab2 $kit $what $cn [format "%+.2f %%" [expr {100 * $err}]] \
            [format "±%.0f %%" [expr {100 * $lab2::idle_xcheck_tol}]] $ok \
            [expr {$ok ? "" : [format "ring bench %s, idle bench %s: the idle state depends on how it is reached (check the enable gating), or an operating point is not resolved" [spec::fmt $rb A] [spec::fmt $idle A]]}]
    }
}

# The idle table: one row per ring (4T ring: per challenge) and corner, one
# column per VDD step; {label corner {cell ..}} with each cell {text fails}.
proc lab2::idle_rows {itable} {
    set rows {}
    set labels {}
    foreach row $itable {
        lassign $row ring id cn v
        set label [lab2::label $ring $id]
        if {$label ni $labels} { lappend labels $label }
        set corner [lindex [split $cn /] 0]
        set held [expr {$ring in $lab2::idle_held}]
        set fails [expr {$held && (![string is double -strict $v] || ![spec::passes i_idle_a [kit::key] $v])}]
        set text [expr {[string is double -strict $v] ? [spec::fmt $v A] : $v}]
        dict lappend cells $label/$corner [list $text $fails]
    }
    foreach label $labels {
        foreach corner [lab2::idle_corners] {
            if {[dict exists $cells $label/$corner]} { lappend rows [list $label $corner [dict get $cells $label/$corner]] }
        }
    }
    return $rows
}

proc lab2::idle_vdd_heads {} {
    lmap s $ringbench::idle_vdd_scales { format "%.2f V" [expr {$s * [kit::vdd_v]}] }
}

# The idle table for the report.
proc lab2::idle_md {kit itable} {
    if {![llength $itable]} { return "" }
    set md "\n## Idle leakage over process and supply at $ringbench::idle_temp_c °C\n\n"
    append md "The idle bench (lib/ringbench.tcl): en = 0, the idle state of paper 000 Fig. 6(c) for the 4T ring, "
    append md "one operating point per ring, challenge, process corner and VDD step (nominal ±10 %). The row "
    append md "\"[spec::field i_idle_a figure]\" ([spec::limit_text i_idle_a $kit]) is held at every one of these "
    append md "conditions for [join $lab2::idle_held { and }]; the conventional ring is reported. A held value "
    append md "outside the row is in **bold**.\n\n"
    set heads [lab2::idle_vdd_heads]
    append md "| ring | corner | [join $heads { | }] |\n|---|---|[string repeat ---| [llength $heads]]\n"
    foreach r [lab2::idle_rows $itable] {
        lassign $r label corner cells
        append md "| $label | $corner | [join [lmap c $cells {expr {[lindex $c 1] ? "**[lindex $c 0]**" : [lindex $c 0]}}] { | }] |\n"
    }
    return $md
}
