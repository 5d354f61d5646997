# Parasitic extraction of a drawn block (Lab 6b) and the extracted netlist as a
# drop-in design under test for the benches of Labs 2, 3 and 5.
#
#   pex::extract top outdir ?mode? ?design?   -> {file cell pins}
#       draws the layout from design/common/mag (sizes from the schematic, as
#       Lab 6a does), flattens `top`, extracts it with Magic (mode rc: resistance
#       by extresist and every capacitance, ext2spice cthresh 0; mode c: every
#       capacitance, no resistance) and writes <outdir>/<top>_pex_<mode>.spice.
#   netlist::view top view outdir ?design?    (lib/netlist.tcl) picks the view.
#
# The extracted netlist keeps the schematic's interface: the top .subckt has the
# schematic's name and its pins in the schematic's order, and the rings' internal
# nets carry the schematic's names (n[k], ...), so a bench written for the
# schematic (starting state on xa.n[3], .ic on n[3]) runs it unchanged. Renaming a
# net changes no connection: each extracted net is found through the pins of the
# schematic instances it joins (xs[3].in -> the extracted node xa.xs_3.in) and the
# whole net (every resistor node of it) is renamed; two schematic nets landing on
# one extracted net is a named failure. Devices stay the kit's device subcircuits
# (one line per transistor, X... sky130_fd_pr__nfet_01v8 / sg13_lv_nmos), so the
# kit's mismatch sections draw per extracted device. Checked on every run: pins,
# device count against the schematic, only kit devices, R and C elements, every
# PMOS body on vdd and every NMOS body on vss (a vdd-vss short fails here).
namespace eval pex {
    variable leaves {inv nand2 cbdrv nor2 stage4t dummy4t}
    variable drawn  {inv nand2 cbdrv nor2 stage4t dummy4t ring4t puf_pair}
}

proc pex::extract {top outdir {mode rc} {design ""}} {
    variable leaves
    variable drawn
    if {$mode ni {rc c}} { rp::fail BAD_INPUT "extraction mode must be rc or c, got '$mode'" }
    if {$top ni $drawn} { rp::fail BAD_INPUT "no layout is drawn for cell '$top' (drawn: $drawn)" }
    file mkdir $outdir
    # schematic: the sizes of the layout and the reference interface
    lassign [netlist::dut puf_pair $design [file join $outdir net]] pair_sch
    set sizes [layout::sizes $pair_sch $leaves]
    set sch_pins [netlist::pins [rp::read_file $pair_sch] $top]
    set lay [file join $outdir layout_$top]
    file delete -force $lay
    file mkdir $lay
    set body [layout::preamble $sizes]
    append body "foreach c {$drawn} { cells::\$c }\n"
    append body [string map [list @TOP@ $top @STYLE@ [dict get [kit::get layout_flow] extract_style] \
        @RES@ [expr {$mode eq "rc"}]] {
lay::edit puf_pair
writeall force
load @TOP@
flatten @TOP@_flat
load @TOP@_flat
select top cell
@STYLE@
if {@RES@} { extract do resistance }
extract all
if {@RES@} {
    extresist tolerance 10
    extresist all
}
ext2spice lvs
ext2spice cthresh 0
if {@RES@} { ext2spice extresist on }
ext2spice -o @TOP@_flat.spice
puts "@RP extracted @TOP@_flat.spice"
}]
    set t0 [clock milliseconds]
    layout::magic $lay pex $body
    set raw [file join $lay ${top}_flat.spice]
    if {![file exists $raw]} { rp::fail SIM_ERROR "Magic wrote no extracted netlist $raw" }
    set out [file join $outdir ${top}_pex_$mode.spice]
    set info [pex::finish $raw $top $sch_pins $pair_sch $out $mode]
    dict set info seconds [expr {([clock milliseconds] - $t0) / 1000.0}]
    rp::write_file [file join $outdir ${top}_pex_$mode.info] $info
    return [list $out $top $sch_pins]
}

# Elements of a SPICE text (continuations joined, comments dropped).
proc pex::lines {text} {
    regsub -all {\n\+} $text " " text
    set out {}
    foreach l [split $text \n] {
        set l [string trim $l]
        if {$l eq "" || [string index $l 0] eq "*"} continue
        lappend out $l
    }
    return $out
}

# Subcircuits of a netlist: cell -> {pins {..} lines {..}}.
proc pex::subckts {file} {
    set d [dict create]
    set cell ""
    foreach l [pex::lines [rp::read_file $file]] {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $l -> c pins]} {
            set cell $c
            dict set d $cell pins [regsub -all {\s+} [string trim $pins] " "]
            dict set d $cell lines {}
            continue
        }
        if {[regexp -nocase {^\.ends} $l]} { set cell ""; continue }
        if {$cell ne ""} { dict with d $cell { lappend lines $l } }
    }
    return $d
}

# Number of transistors of a cell of a schematic netlist, hierarchy flattened.
proc pex::device_count {subckts cell} {
    set n 0
    foreach l [dict get $subckts $cell lines] {
        if {![string match -nocase x* $l]} continue
        set words [regexp -all -inline {\S+} $l]
        set sub ""
        foreach w [lrange $words 1 end] { if {[string first = $w] < 0} { set sub $w } }
        if {[dict exists $subckts $sub]} {
            incr n [pex::device_count $subckts $sub]
        } elseif {[kit::parse_device $l] ne ""} {
            incr n
        }
    }
    return $n
}

# Instance nets of a schematic cell: list of {inst subcell {pin net ...}}.
proc pex::instances {subckts cell} {
    set out {}
    foreach l [dict get $subckts $cell lines] {
        if {![string match -nocase x* $l]} continue
        set words [regexp -all -inline {\S+} $l]
        set nets {}
        foreach w [lrange $words 1 end] { if {[string first = $w] < 0} { lappend nets $w } }
        set sub [lindex $nets end]
        set nets [lrange $nets 0 end-1]
        if {![dict exists $subckts $sub]} continue
        set conn {}
        foreach p [dict get $subckts $sub pins] n $nets { lappend conn $p $n }
        lappend out [list [lindex $words 0] $sub $conn]
    }
    return $out
}

# Magic's name of a schematic instance: xs[3] -> xs_3.
proc pex::use_name {inst} { regsub -all {\[(\d+)\]} $inst {_\1} }

# The schematic's internal nets of top and of the cells one level below it, each
# with the extracted node names that may carry it: {schnet {cand ..} ..}.
proc pex::net_candidates {subckts top} {
    set out [dict create]
    set scopes [list "" $top]
    foreach i [pex::instances $subckts $top] {
        lassign $i inst sub
        lappend scopes "[pex::use_name $inst]." $sub
    }
    foreach {prefix cell} $scopes {
        set ports [dict get $subckts $cell pins]
        foreach i [pex::instances $subckts $cell] {
            lassign $i inst sub conn
            foreach {p n} $conn {
                if {$n in $ports} continue
                dict lappend out $prefix$n $prefix[pex::use_name $inst].$p
            }
        }
        foreach i [pex::instances $subckts $cell] {
            lassign $i inst sub conn
            foreach {p n} $conn { if {$n ni $ports} { dict lappend out $prefix$n $prefix$n } }
        }
    }
    return $out
}

# Base net of an extracted node (extresist splits a net into name.tN / name.nN).
proc pex::base {node} {
    while {[regexp {^(.*)\.[tn]\d+$} $node -> b]} { set node $b }
    return $node
}

proc pex::finish {raw top sch_pins sch_file out mode} {
    set text [rp::read_file $raw]
    set ls [pex::lines $text]
    set ext_pins ""
    set body {}
    foreach l $ls {
        if {[regexp -nocase "^\\.subckt\\s+\\S+\\s+(.*)\$" $l -> p]} { set ext_pins [regexp -all -inline {\S+} $p]; continue }
        if {[regexp -nocase {^\.(ends|end)\M} $l]} continue
        lappend body $l
    }
    if {[lsort $ext_pins] ne [lsort $sch_pins]} {
        rp::fail NETLIST_ERROR "extracted $top has pins {$ext_pins}, the schematic {$sch_pins}"
    }
    # elements: kit transistors, resistors, capacitors; nothing else
    set nmos [kit::get nmos]; set pmos [kit::get pmos]
    set nodes [dict create]
    set ndev 0; set nr 0; set nc 0; set ctot 0.0; set bad {}
    foreach l $body {
        set w [regexp -all -inline {\S+} $l]
        switch -glob -- [string tolower [string index $l 0]] {
            x {
                set model [lindex $w 5]
                if {![string match *$nmos $model] && ![string match *$pmos $model]} { lappend bad $l; continue }
                set bulk [pex::base [lindex $w 4]]
                set want [expr {[string match *$pmos $model] ? "vdd" : "vss"}]
                if {$bulk ne $want} {
                    rp::fail NETLIST_ERROR "extracted device [lindex $w 0] ($model) has its body on '$bulk', not $want: a short or a missing tap"
                }
                incr ndev
                foreach n [lrange $w 1 4] { dict set nodes $n 1 }
            }
            r { incr nr; foreach n [lrange $w 1 2] { dict set nodes $n 1 } }
            c {
                incr nc
                foreach n [lrange $w 1 2] { dict set nodes $n 1 }
                # every value, whatever its unit: Magic writes the largest (a rail's
                # capacitance to the other rail) in pF, the rest in fF or 0
                set ctot [expr {$ctot + [pex::value [lindex $w 3] $l]}]
            }
            default { lappend bad $l }
        }
    }
    if {[llength $bad]} { rp::fail NETLIST_ERROR "extracted $top holds elements that are not kit devices, R or C: [lindex $bad 0]" }
    set sub [pex::subckts $sch_file]
    set nsch [pex::device_count $sub $top]
    if {$ndev != $nsch} { rp::fail NETLIST_ERROR "extracted $top has $ndev transistors, the schematic $nsch" }
    # schematic names for the internal nets
    set rename [dict create]
    set taken [dict create]
    set bases [dict create]
    dict for {n -} $nodes { dict lappend bases [pex::base $n] $n }
    set cands [pex::net_candidates $sub $top]
    dict for {schnet cl} $cands {
        set hit ""
        foreach c $cl { if {[dict exists $bases $c]} { set hit $c; break } }
        if {$hit eq "" || $hit eq $schnet} { continue }
        if {[dict exists $taken $hit]} {
            rp::fail NETLIST_ERROR "schematic nets [dict get $taken $hit] and $schnet are one extracted net ($hit): a short"
        }
        dict set taken $hit $schnet
        set members [lsort [dict get $bases $hit]]
        set rep [expr {$hit in $members ? $hit : [lindex $members 0]}]
        foreach m $members {
            if {$m eq $rep} { dict set rename $m $schnet } else { dict set rename $m $schnet.[string range $m [string length $hit]+1 end] }
        }
    }
    set outl {}
    foreach l $body {
        set w [regexp -all -inline {\S+} $l]
        set k [expr {[string tolower [string index $l 0]] eq "x" ? 4 : 2}]
        for {set i 1} {$i <= $k} {incr i} {
            set n [lindex $w $i]
            if {[dict exists $rename $n]} { lset w $i [dict get $rename $n] }
        }
        lappend outl [join $w " "]
    }
    set named [llength [dict keys $taken]]
    set fix ""
    if {$mode eq "rc"} {
        lassign [pex::undouble $outl vss] outl fix ctot
    }
    set outl [pex::canonical_caps $outl]
    set t "* $top, extracted from its layout by Magic ([expr {$mode eq "rc" ? "R by extresist + C" : "C only"}], cthresh 0), [kit::key]\n"
    append t "* $ndev transistors (kit device subcircuits), $nr resistors, $nc capacitors ([format %.1f [expr {$ctot * 1e15}]] fF)\n"
    append t "* pins in the schematic's order; $named internal nets renamed to the schematic's names\n"
    if {$fix ne ""} { append t "* $fix\n" }
    append t ".subckt $top $sch_pins\n[join $outl \n]\n.ends $top\n"
    rp::write_file $out $t
    pex::check_written $raw $out $mode vss
    dict create devices $ndev resistors $nr capacitors $nc c_total_f $ctot nets_named $named mode $mode
}

# Magic writes the capacitors of a netlist in an order (and with their two nodes in
# an orientation) that changes from run to run; the same circuit in another order is
# solved with another pivoting, and a sensitive figure (an extracted bitcell's write
# trip) moved by 2 mV between two runs of the same layout. So every netlist a bench
# takes has its capacitors in one order: the lines other than C as written, then the
# capacitors, each with its nodes in name order, sorted by nodes and value and named
# C1, C2, ... in that order. Nothing else changes.
proc pex::canonical_caps {lines} {
    set other {}
    set caps {}
    foreach l $lines {
        if {[string tolower [string index $l 0]] ne "c"} { lappend other $l; continue }
        set w [regexp -all -inline {\S+} $l]
        lassign $w - a b v
        if {[string compare $a $b] > 0} { lassign [list $b $a] a b }
        lappend caps [list $a $b $v {*}[lrange $w 4 end]]
    }
    set n 0
    foreach c [lsort $caps] { lappend other "C[incr n] [join $c { }]" }
    return $other
}

# Magic's extresist (8.3.629, resis/ResReadExt.c, ResReadCapacitor) adds every
# coupling capacitor of a net to that net's capacitance to the substrate, and
# ext2spice keeps the coupling capacitor as well: in the R + C netlist each net
# carries its coupling twice, once to the other net and once more to the substrate
# (measured: a loop node's substrate capacitance is exactly its C-only substrate
# capacitance plus the sum of its coupling capacitors). The coupling capacitors are
# right; the surplus is removed from the substrate capacitors of each net, which
# are scaled by (G - Cc) / G (G: the net's capacitance to the substrate in the
# R + C netlist, all its resistor nodes; Cc: the sum of its coupling capacitors),
# so the distribution along the net is kept. sub is the substrate node (vss).
# Returns {lines note c_total_farad}.
proc pex::undouble {lines sub} {
    set g [dict create]; set cc [dict create]
    set val {}
    foreach l $lines {
        if {[string tolower [string index $l 0]] ne "c"} continue
        lassign [regexp -all -inline {\S+} $l] - a b v
        set x [expr {[pex::value $v $l] * 1e15}]
        set ba [pex::base $a]; set bb [pex::base $b]
        if {$ba eq $sub && $bb eq $sub} continue
        if {$bb eq $sub} { pex::add g $ba $x; continue }
        if {$ba eq $sub} { pex::add g $bb $x; continue }
        if {$ba eq $bb} continue
        foreach n [list $ba $bb] { pex::add cc $n $x }
    }
    set scale [dict create]
    set nets 0
    dict for {n gv} $g {
        set c [expr {[dict exists $cc $n] ? [dict get $cc $n] : 0.0}]
        if {$gv <= 0 || $c <= 0} continue
        if {$c > $gv * 1.001} { rp::fail NETLIST_ERROR "R + C extraction: net $n has $c fF coupling but only $gv fF to the substrate: not the known extresist double count" }
        dict set scale $n [expr {max(0.0, ($gv - $c) / $gv)}]
        incr nets
    }
    set out {}
    set ctot 0.0
    set removed 0.0
    foreach l $lines {
        if {[string tolower [string index $l 0]] eq "c"} {
            set w [regexp -all -inline {\S+} $l]
            lassign $w - a b v
            set x [expr {[pex::value $v $l] * 1e15}]
            set ba [pex::base $a]; set bb [pex::base $b]
            set n [expr {$bb eq $sub ? $ba : ($ba eq $sub ? $bb : "")}]
            if {$n ne "" && $n ne $sub && [dict exists $scale $n]} {
                set y [expr {$x * [dict get $scale $n]}]
                set removed [expr {$removed + $x - $y}]
                set x $y
                lset w 3 [format %.6gf $x]
                set l [join $w " "]
            }
            set ctot [expr {$ctot + $x * 1e-15}]
        }
        lappend out $l
    }
    list $out [format "extresist's double count of coupling removed: %.1f fF taken off the substrate capacitance of %d nets (lib/pex.tcl, pex::undouble)" $removed $nets] $ctot
}

proc pex::add {dv key x} {
    upvar 1 $dv d
    dict set d $key [expr {([dict exists $d $key] ? [dict get $d $key] : 0.0) + $x}]
}

# Info of an extraction (pex::extract): {devices .. resistors .. capacitors .. c_total_f .. seconds ..}
proc pex::info {file} {
    set f [file rootname $file].info
    if {![file exists $f]} { return {} }
    rp::read_file $f
}

# Mismatch probes of an extracted pair: ring A's and ring B's transistors whose
# gate is n[k], twins by their nets (xa. <-> xb.). Returns {{pathA pathB type} ..},
# paths of the extracted device lines below the pair instance.
proc pex::twin_probes {file cell {k 3}} {
    set nmos [kit::get nmos]
    set sub [pex::subckts $file]
    set sides [dict create]
    foreach l [dict get $sub $cell lines] {
        if {![string match -nocase x* $l]} continue
        set w [regexp -all -inline {\S+} $l]
        set g [pex::base [lindex $w 2]]
        foreach r {xa xb} {
            if {$g ne "$r.n\[$k\]"} continue
            set type [expr {[string match *$nmos [lindex $w 5]] ? "n" : "p"}]
            set key [list $type]
            foreach n [list [lindex $w 1] [lindex $w 3]] { lappend key [string map [list $r. R.] [pex::base $n]] }
            set key [list $type {*}[lsort [lrange $key 1 end]]]
            dict set sides $r $key [list [string tolower [lindex $w 0]] $type]
        }
    }
    set out {}
    if {![dict exists $sides xa] || ![dict exists $sides xb]} { return {} }
    dict for {key d} [dict get $sides xa] {
        if {![dict exists $sides xb $key]} continue
        lappend out [list [lindex $d 0] [lindex [dict get $sides xb $key] 0] [lindex $d 1]]
    }
    return $out
}
