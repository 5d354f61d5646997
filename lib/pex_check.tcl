# The extracted netlist read back (lib/pex.tcl writes it): a second look at the
# finishing step, from the files alone.
#
#   pex::check_written raw out mode sub    NETLIST_ERROR unless out is raw renamed
#   pex::sums lines sub                    element counts and R, C sums of a netlist
#   pex::value v line                      a SPICE element value as a number

# The finished netlist read back against Magic's own: finishing renames nets and
# (R + C) takes extresist's double count off the substrate capacitors, nothing else.
# So, from the two files alone: the same number of transistors, resistors and
# capacitors; the same coupling capacitance between distinct nets and the same
# resistance; the substrate capacitance the same (C only) or less by each net's
# coupling (R + C: extresist counted each coupling capacitor once more on each of
# its two nets, pex::undouble), never by more than the net's own substrate
# capacitance; the header's total the file's. Within 0.1 %: a value the finishing
# step scaled is written to six digits. Anything else is NETLIST_ERROR, naming the
# sum that moved.
proc pex::check_written {raw out mode sub} {
    set a [pex::sums [pex::lines [rp::read_file $raw]] $sub]
    set text [rp::read_file $out]
    set b [pex::sums [pex::lines $text] $sub]
    set bad {}
    foreach k {x r c} {
        if {[dict get $a n$k] != [dict get $b n$k]} { lappend bad "[dict get $b n$k] $k elements, Magic wrote [dict get $a n$k]" }
    }
    set want_sub [dict get $a sub]
    if {$mode eq "rc"} {
        dict for {n c} [dict get $a net_cc] {
            set g [expr {[dict exists $a net_sub $n] ? [dict get $a net_sub $n] : 0.0}]
            set want_sub [expr {$want_sub - min($c, $g)}]
        }
    }
    foreach {what got want} [list "coupling capacitance" [dict get $b cc] [dict get $a cc] \
                                   "same-net capacitance" [dict get $b cn] [dict get $a cn] \
                                   "resistance" [dict get $b ohm] [dict get $a ohm] \
                                   "substrate capacitance" [dict get $b sub] $want_sub] {
        if {abs($got - $want) > 1e-3 * max(abs($want), abs($got))} {
            lappend bad [format "%s %.6g, Magic's netlist gives %.6g" $what $got $want]
        }
    }
    set total [expr {[dict get $b cc] + [dict get $b cn] + [dict get $b sub]}]
    if {![regexp {capacitors \(([0-9.]+) fF\)} $text -> head] || abs($head - $total * 1e15) > 0.05 + 1e-3 * $total * 1e15} {
        lappend bad [format "its head says %s, its capacitors sum to %.1f fF" [expr {[::info exists head] ? "$head fF" : "no total"}] [expr {$total * 1e15}]]
    }
    if {[llength $bad]} { rp::fail NETLIST_ERROR "the finished netlist [file tail $out] is not Magic's extraction renamed ($mode): [join $bad {; }]" }
}

# Counts and sums of a netlist's elements: nx nr nc, ohm (resistance), and the
# capacitance in farads between distinct nets (cc), within one net (cn) and to
# the substrate node sub.
proc pex::sums {lines sub} {
    set s [dict create nx 0 nr 0 nc 0 ohm 0.0 cc 0.0 cn 0.0 sub 0.0 net_sub {} net_cc {}]
    foreach l $lines {
        set w [regexp -all -inline {\S+} $l]
        switch -- [string tolower [string index $l 0]] {
            x { dict incr s nx }
            r { dict incr s nr; dict set s ohm [expr {[dict get $s ohm] + [pex::value [lindex $w 3] $l]}] }
            c {
                dict incr s nc
                set x [pex::value [lindex $w 3] $l]
                set na [pex::base [lindex $w 1]]
                set nb [pex::base [lindex $w 2]]
                set k [expr {$na eq $sub || $nb eq $sub ? "sub" : ($na eq $nb ? "cn" : "cc")}]
                dict set s $k [expr {[dict get $s $k] + $x}]
                # per net: its substrate capacitance, and the coupling it has to other nets
                if {$k eq "sub"} {
                    set n [expr {$na eq $sub ? $nb : $na}]
                    if {$n ne $sub} { dict set s net_sub $n [expr {[pex::dget $s net_sub $n] + $x}] }
                } elseif {$k eq "cc"} {
                    foreach n [list $na $nb] { dict set s net_cc $n [expr {[pex::dget $s net_cc $n] + $x}] }
                }
            }
        }
    }
    return $s
}

proc pex::dget {d k n} { expr {[dict exists $d $k $n] ? [dict get $d $k $n] : 0.0} }

# A SPICE element value (2.5f, 1.2e-15, 3.1k) as a number, or NETLIST_ERROR.
proc pex::value {v line} {
    set mult {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 "" 1.0}
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg]?)[a-z]*$} $v -> x s] || [catch {expr {double($x)}}]} {
        rp::fail NETLIST_ERROR "an element value '$v' that is no SPICE number: $line"
    }
    expr {$x * [dict get $mult [string tolower $s]]}
}
