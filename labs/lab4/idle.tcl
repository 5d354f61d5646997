# Lab 4, part 1: the disabled-state operating point. The netlisted hierarchy is
# walked in Tcl down to every kit device, each terminal net named as the
# simulator names it in the flattened circuit (xdut.xa.xs[3].m); one ngspice
# process runs the op (en = 0) at each temperature and prints every node
# voltage ("print all"), and each PMOS's gate, drain, source and bulk voltages
# are read back by name. Nothing is read from a device model's internals.
namespace eval lab4 {}

# The cells of a netlist: dict cell -> {pins {..} lines {..} dirs {..}} (lower
# case; continuation lines joined, comments dropped). dirs holds the pin
# directions the netlist declares (xschem's "*.PININFO in:I out:O vdd:B" line,
# written from the schematic's ipin/opin/iopin), a bus "ch[24:0]" expanded.
proc lab4::cells {file} {
    set text [rp::read_file $file]
    regsub -all {\n\+} $text " " text
    set cells [dict create]
    set cell ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$cell ne "" && [regexp -nocase {^\*\.pininfo\s+(.*)$} $line -> info]} {
            foreach t [regexp -all -inline {\S+} $info] {
                if {![regexp {^(.+):([IOBiob])$} $t -> p dir]} continue
                foreach q [lab4::expand_bus [string tolower $p]] { dict set cells $cell dirs $q [string toupper $dir] }
            }
            continue
        }
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $line -> c rest]} {
            set cell [string tolower $c]
            set pins {}
            foreach t [regexp -all -inline {\S+} $rest] {
                if {[string first = $t] < 0} { lappend pins [string tolower $t] }
            }
            dict set cells $cell [dict create pins $pins lines {} dirs {}]
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} { set cell ""; continue }
        if {$cell ne ""} { dict with cells $cell { lappend lines $line } }
    }
    return $cells
}

# "ch[24:0]" -> ch[24] ch[23] .. ch[0]; any other name as it is.
proc lab4::expand_bus {name} {
    if {![regexp {^(.*)\[(\d+):(\d+)\]$} $name -> base a b]} { return [list $name] }
    set step [expr {$a <= $b ? 1 : -1}]
    set out {}
    for {set k $a} {$k != $b + $step} {incr k $step} { lappend out "$base\[$k\]" }
    return $out
}

# Global node name of a local net: a pin maps to its parent's net, node 0 is
# ground, any other net is prefix.net.
proc lab4::node {prefix map n} {
    set n [string tolower $n]
    if {[dict exists $map $n]} { return [dict get $map $n] }
    if {$n in {0 gnd}} { return 0 }
    return $prefix.$n
}

# Every kit device under cell, instance prefix and pin map: a list of dicts
# {path type w l d g s b} with node names of the flattened circuit.
proc lab4::walk {cells cell prefix map} {
    set out {}
    foreach line [dict get $cells $cell lines] {
        set tok [regexp -all -inline {\S+} $line]
        set name [string tolower [lindex $tok 0]]
        if {![string match x* $name]} continue
        set d [kit::parse_device $line]
        if {$d ne ""} {
            lassign $d - type w l
            set nets [lmap n [lrange $tok 1 4] { lab4::node $prefix $map $n }]
            lassign $nets nd ng ns nb
            lappend out [dict create path $prefix.$name type $type w $w l $l d $nd g $ng s $ns b $nb]
            continue
        }
        set plain [lsearch -all -inline -not $tok *=*]
        set sub [string tolower [lindex $plain end]]
        if {![dict exists $cells $sub]} {
            rp::fail NETLIST_ERROR "instance $prefix.$name: '$sub' is neither a cell of the netlist nor a kit device"
        }
        set nets [lrange $plain 1 end-1]
        set pins [dict get $cells $sub pins]
        if {[llength $nets] != [llength $pins]} {
            rp::fail NETLIST_ERROR "instance $prefix.$name of $sub: [llength $nets] nets for [llength $pins] pins"
        }
        set cmap [dict create]
        foreach p $pins n $nets { dict set cmap $p [lab4::node $prefix $map $n] }
        lappend out {*}[lab4::walk $cells $sub $prefix.$name $cmap]
    }
    return $out
}

# PMOS devices of a design instance xdut whose pins are connected by conn
# (pin -> bench net).
proc lab4::pmos_of {file cell conn {inst xdut}} {
    set cells [lab4::cells $file]
    set cell [string tolower $cell]
    if {![dict exists $cells $cell]} { rp::fail NETLIST_ERROR "no .subckt $cell in $file" }
    set map [dict create]
    dict for {p n} $conn { dict set map [string tolower $p] [string tolower $n] }
    set out {}
    foreach d [lab4::walk $cells $cell $inst $map] {
        if {[dict get $d type] eq "p"} { lappend out $d }
    }
    if {[llength $out] == 0} { rp::fail NETLIST_ERROR "$cell has no PMOS of the kit ([kit::get pmos])" }
    return $out
}

# Bench of the idle state: en = 0, every challenge bit 0 (An ultra-low power,
# reconfigurable, aging resilient RO PUF for IoT applications, §4, Fig. 6(c);
# the drivers force it whatever the bits), VDD nominal. Several designs may sit
# side by side, each under its own instance name: duts is {inst {file cell pins} ..}.
# Returns {lines {inst conn ..}}.
proc lab4::idle_bench {duts} {
    set L [list "Vvdd vdd 0 [kit::vdd_v]" "Ven en 0 0"]
    set chs {}
    set conns [dict create]
    foreach {inst dut} $duts {
        lassign $dut file cell pins
        set conn [dict create en en vdd vdd vss 0]
        foreach p $pins {
            if {[regexp {^ch\[(\d+)\]$} $p -> k]} {
                dict set conn $p ch$k
                if {$k ni $chs} { lappend chs $k; lappend L "Vch$k ch$k 0 0" }
            } elseif {![dict exists $conn $p]} {
                dict set conn $p ${inst}_$p
            }
        }
        lappend L [netlist::instance $inst $cell $pins $conn]
        dict set conns $inst $conn
    }
    list $L $conns
}

# One deck: the idle op of the designs at each temperature, every node printed.
# Every internal node starts from VDD/2 (.nodeset: a starting guess, released
# before the op is solved). A ring that cannot stop (an odd loop with its supply
# on, e.g. a gated ring without its header) has one DC solution, every stage at
# its switching point, which Newton does not find from 0 V; a proper idle state
# is reached from VDD/2 as from anywhere.
proc lab4::idle_deck {duts temps} {
    lassign [lab4::idle_bench $duts] L conns
    set nodes {}
    foreach {inst dut} $duts {
        lassign $dut file cell pins
        set cells [lab4::cells $file]
        foreach d [lab4::walk $cells [string tolower $cell] $inst [dict get $conns $inst]] {
            foreach t {d g s b} {
                set n [dict get $d $t]
                if {[string first . $n] > 0} { dict set nodes $n 1 }
            }
        }
    }
    set half [expr {[kit::vdd_v] / 2.0}]
    foreach n [dict keys $nodes] { lappend L ".nodeset v($n)=$half" }
    set C [list .control "set numdgt=10"]
    foreach t $temps {
        lappend C "option temp=$t" "op" "echo \"@OP $t\"" "print all" "echo \"@OPEND $t\"" "destroy all"
    }
    lappend C [string trimright [spice::end_marker] \n] .endc
    lappend L [join $C \n]
    set files [lsort -unique [lmap {i d} $duts { lindex $d 0 }]]
    spice::deck "idle operating point, en = 0: [join [lmap {i d} $duts { lindex $d 1 }] {, }]" \
        [dict create corner tt temp_c [lindex $temps 0]] $files [join $L \n]
}

# Node voltages per temperature from the log: dict temp -> {node value}.
proc lab4::read_ops {result temps} {
    if {[dict get $result status] ne "ok"} {
        rp::fail [dict get $result failure] "[dict get $result message] (log: [dict get $result log])"
    }
    set text [rp::read_file [dict get $result log]]
    set out [dict create]
    foreach t $temps {
        set a [string first "@OP $t\n" $text]
        set b [string first "@OPEND $t" $text]
        if {$a < 0 || $b < $a} { rp::fail MEAS_FAILED "no operating point printed at $t °C (log: [dict get $result log])" }
        set v [dict create 0 0.0]
        foreach {- n x} [regexp -all -inline -line {^(\S+) = (\S+)$} [string range $text $a $b]] {
            if {[string match *#* $n] || [string match m.* $n] || ![string is double -strict $x]} continue
            dict set v [string tolower $n] $x
        }
        dict set out $t $v
    }
    return $out
}

# Terminal voltages of every PMOS: rows {path w l vg vd vs vb vgs avgs stress
# gnet snet}. The source of a PMOS is whichever diffusion sits higher (snet its
# node, gnet the gate's); vgs = vg - vs; the NBTI stress is max(0, -vgs), the
# gate below its source.
proc lab4::pmos_table {devs volts} {
    set rows {}
    foreach d $devs {
        set vals {}
        foreach t {g d s b} {
            set n [dict get $d $t]
            if {![dict exists $volts $n]} {
                rp::fail MEAS_FAILED "node $n ([dict get $d path] terminal $t) not in the printed operating point"
            }
            lappend vals [dict get $volts $n]
        }
        lassign $vals vg vd vs vb
        set vsrc [expr {max($vd, $vs)}]
        set vgs [expr {$vg - $vsrc}]
        lappend rows [dict create path [dict get $d path] w [dict get $d w] l [dict get $d l] \
            vg $vg vd [expr {min($vd, $vs)}] vs $vsrc vb $vb vgs $vgs avgs [expr {abs($vgs)}] stress [expr {max(0.0, -$vgs)}] \
            gnet [dict get $d g] snet [expr {$vd > $vs ? [dict get $d d] : [dict get $d s]}]]
    }
    return $rows
}

# The idle state of a design whose operating point does not converge: a ring
# that keeps running with en = 0 has no DC idle state (ngspice's last resort, a
# pseudo-transient op, returns a snapshot of the oscillation). Then the idle
# state is watched instead: en = 0 from t = 0, the loop nodes started in a
# single wavefront (.ic, uic), and every PMOS terminal node sampled over the
# second half of the window; a device's |VGS| is its largest over the samples.
namespace eval lab4 {
    variable tran_window_s 20e-9
    variable tran_samples  40
}

proc lab4::idle_tran_deck {dut temps} {
    variable tran_window_s
    variable tran_samples
    lassign [lab4::idle_bench [list xr $dut]] L conns
    lassign $dut file cell pins
    set devs [lab4::pmos_of $file $cell [dict get $conns xr] xr]
    set nodes {}
    foreach d $devs { foreach t {d g s b} { dict set nodes [dict get $d $t] 1 } }
    set vdd [kit::vdd_v]
    set ic {}
    foreach n [dict keys $nodes] {
        if {[regexp {^xr\.n\[(\d+)\]$} $n -> k]} { lappend ic "v($n)=[expr {($k % 2) * $vdd}]" }
    }
    if {[llength $ic]} { lappend L ".ic [join $ic { }]" }
    set C [list .control]
    set t0 [expr {$tran_window_s / 2.0}]
    set dt [expr {$t0 / $tran_samples}]
    foreach temp $temps {
        lappend C "option temp=$temp" "tran 10p $tran_window_s 0 20p uic" "echo \"@TRAN $temp\""
        set i 0
        foreach n [dict keys $nodes] {
            if {$n eq "0"} continue
            lappend C "echo \"@NODE $n\""
            for {set k 0} {$k < $tran_samples} {incr k} {
                lappend C "meas tran s${i}_$k find v($n) at=[expr {$t0 + $k * $dt}]"
            }
            incr i
        }
        lappend C "echo \"@TRANEND $temp\"" "destroy all"
    }
    lappend C [string trimright [spice::end_marker] \n] .endc
    lappend L [join $C \n]
    spice::deck "idle transient (no DC idle state): $cell, en = 0" [dict create corner tt temp_c [lindex $temps 0]] \
        [list $file] [join $L \n]
}

# Samples per node per temperature: dict temp -> node -> {v ..}.
proc lab4::read_tran {result temps} {
    if {[dict get $result status] ne "ok"} {
        rp::fail [dict get $result failure] "[dict get $result message] (log: [dict get $result log])"
    }
    set text [rp::read_file [dict get $result log]]
    set out [dict create]
    foreach t $temps {
        set a [string first "@TRAN $t\n" $text]
        set b [string first "@TRANEND $t" $text]
        if {$a < 0 || $b < $a} { rp::fail MEAS_FAILED "idle transient at $t °C printed nothing (log: [dict get $result log])" }
        set node ""
        set per [dict create]
        foreach line [split [string range $text $a $b] \n] {
            if {[regexp {^@NODE (\S+)} $line -> node]} { dict set per $node [dict create]; continue }
            if {$node ne "" && [regexp {^s\d+_(\d+)\s+=\s+(\S+)} $line -> k v] && [string is double -strict $v]} {
                dict set per $node $k $v
            }
        }
        dict set out $t [dict create]
        dict for {node vals} $per {
            if {[dict size $vals] != $lab4::tran_samples} {
                rp::fail MEAS_FAILED "idle transient at $t °C: [dict size $vals] of $lab4::tran_samples samples of $node (log: [dict get $result log])"
            }
            dict set out $t $node [lmap k [lsort -integer [dict keys $vals]] { dict get $vals $k }]
        }
    }
    return $out
}

# Rows like lab4::pmos_table, each device at the sample of its largest stress;
# avgs is the largest |VGS| over the samples.
proc lab4::pmos_table_tran {devs samples vdd} {
    set rows {}
    foreach d $devs {
        set best ""
        set worst_abs -1
        set worst_stress -1
        set nsamp -1
        foreach t {g d s b} {
            set n [dict get $d $t]
            if {$n eq "0"} continue
            if {![dict exists $samples $n] || [llength [dict get $samples $n]] == 0} {
                rp::fail MEAS_FAILED "node $n ([dict get $d path]) not sampled in the idle transient"
            }
            set nsamp [llength [dict get $samples $n]]
        }
        if {$nsamp < 0} { set nsamp 1 }
        for {set k 0} {$k < $nsamp} {incr k} {
            set v {}
            foreach t {g d s b} {
                set n [dict get $d $t]
                lappend v [expr {$n eq "0" ? 0.0 : [lindex [dict get $samples $n] $k]}]
            }
            lassign $v vg vd vs vb
            set vsrc [expr {max($vd, $vs)}]
            set vgs [expr {$vg - $vsrc}]
            if {abs($vgs) > $worst_abs} { set worst_abs [expr {abs($vgs)}] }
            if {-$vgs > $worst_stress} {
                set worst_stress [expr {-$vgs}]
                set best [dict create vg $vg vd [expr {min($vd, $vs)}] vs $vsrc vb $vb vgs $vgs \
                    snet [expr {$vd > $vs ? [dict get $d d] : [dict get $d s]}]]
            }
        }
        lappend rows [dict merge [dict create path [dict get $d path] w [dict get $d w] l [dict get $d l] gnet [dict get $d g]] $best \
            [dict create avgs $worst_abs stress [expr {max(0.0, $worst_stress)}]]]
    }
    return $rows
}

# ---------------------------------------------------------------- the ring loop
# Which PMOS sit in the ring's loop is read from the netlist, not from a list of
# instance names. Each element of the ring cell (an instance of a cell, or a kit
# device drawn in the ring itself) carries signal from its input nets to its
# output nets; the loop is every element on a directed cycle of that net graph
# (an output of it comes back to one of its inputs). Supply nets (the ring's B
# pins, vdd, vss, ground) carry no signal. An element off the cycle either
# reads the loop without driving it (after the loop: the output buffer) or has
# no input that depends on the loop (a static control: the C/C̄ drivers, the
# /en inverter), whose output holds still while the ring runs.

# Pin directions of a cell: dict pin -> I, O or B. A pin the netlist declares
# (*.PININFO) keeps its direction; any other is inferred from what it reaches
# below it: on a device gate it is an input, on drains or sources only an
# output, on neither (a bulk) a B pin.
proc lab4::pin_dirs {cells cell} {
    if {![dict exists $cells $cell]} { rp::fail NETLIST_ERROR "no .subckt $cell in the netlist" }
    set declared [dict get $cells $cell dirs]
    set out [dict create]
    set use ""
    foreach p [dict get $cells $cell pins] {
        if {[dict exists $declared $p]} { dict set out $p [dict get $declared $p]; continue }
        if {$use eq ""} {
            set use [dict create]
            foreach e [lab4::elements $cells $cell] {
                foreach n [dict get $e in] { dict set use $n g 1 }
                foreach n [dict get $e out] { dict set use $n c 1 }
            }
        }
        dict set out $p [expr {[dict exists $use $p g] ? "I" : ([dict exists $use $p c] ? "O" : "B")}]
    }
    return $out
}

# The elements of a cell: a list of dicts {name cell in out} with the cell's
# own net names (lower case). An instance's in and out are the nets on its
# cell's I and O pins; a kit device is an element of its own (cell pmos or
# nmos): its gate in, its drain and source out.
proc lab4::elements {cells cell} {
    set out {}
    set dirs_of [dict create]
    foreach line [dict get $cells $cell lines] {
        set tok [regexp -all -inline {\S+} $line]
        set name [string tolower [lindex $tok 0]]
        if {![string match x* $name]} continue
        set d [kit::parse_device $line]
        if {$d ne ""} {
            lassign [lmap n [lrange $tok 1 4] { string tolower $n }] nd ng ns nb
            lappend out [dict create name $name cell [lindex $d 1]mos in [list $ng] out [lsort -unique [list $nd $ns]]]
            continue
        }
        set plain [lsearch -all -inline -not $tok *=*]
        set sub [string tolower [lindex $plain end]]
        if {![dict exists $cells $sub]} {
            rp::fail NETLIST_ERROR "instance $name in $cell: '$sub' is neither a cell of the netlist nor a kit device"
        }
        if {![dict exists $dirs_of $sub]} { dict set dirs_of $sub [lab4::pin_dirs $cells $sub] }
        set dirs [dict get $dirs_of $sub]
        set nets [lrange $plain 1 end-1]
        set pins [dict get $cells $sub pins]
        if {[llength $nets] != [llength $pins]} {
            rp::fail NETLIST_ERROR "instance $name of $sub in $cell: [llength $nets] nets for [llength $pins] pins"
        }
        set ins {}
        set outs {}
        foreach p $pins n $nets {
            set n [string tolower $n]
            switch -- [dict get $dirs $p] {
                I { if {$n ni $ins} { lappend ins $n } }
                O { if {$n ni $outs} { lappend outs $n } }
            }
        }
        lappend out [dict create name $name cell $sub in $ins out $outs]
    }
    return $out
}

# Nets reachable from net n (n included) over the edges succ (net -> nets).
proc lab4::reach {succ n} {
    set seen [dict create $n 1]
    set todo [list $n]
    while {[llength $todo]} {
        set todo [lassign $todo m]
        if {![dict exists $succ $m]} continue
        foreach s [dict get $succ $m] {
            if {![dict exists $seen $s]} { dict set seen $s 1; lappend todo $s }
        }
    }
    dict keys $seen
}

# The stage cell of a loop: of {cell instances-on-the-loop ..} the cell most
# repeated, the first of equals; "" when no cell is on the loop twice.
proc lab4::most_repeated {count} {
    set stage ""
    set most 1
    dict for {c k} $count { if {$k > $most} { set stage $c; set most $k } }
    return $stage
}

# The loop of a ring cell: a dict
#   elements  name -> {cell in out kind class why}: kind loop, after or static;
#             class (loop elements) stages (the cell most repeated on the loop),
#             enable (where an input pin of the ring, en, enters the loop) or
#             rest; why: the reason in words, from the nets
#   nets      the nets on the loop
#   pmos      rel path (xs[3].xm1) -> the ring element it belongs to, every PMOS
#   rails     the supply nets left out of the graph
proc lab4::loop {file cell} {
    set cells [lab4::cells $file]
    set cell [string tolower $cell]
    if {![dict exists $cells $cell]} { rp::fail NETLIST_ERROR "no .subckt $cell in $file" }
    set pins [dict get $cells $cell pins]
    set rdirs [lab4::pin_dirs $cells $cell]
    set rails {0 gnd}
    foreach p $pins {
        if {[dict get $rdirs $p] eq "B" || $p in {vdd vss}} { lappend rails $p }
    }
    set inputs [lmap p $pins { expr {[dict get $rdirs $p] eq "I" && $p ni $rails ? $p : [continue]} }]
    set els [dict create]
    set succ [dict create]
    foreach e [lab4::elements $cells $cell] {
        set in [lmap n [dict get $e in] { expr {$n in $rails ? [continue] : $n} }]
        set out [lmap n [dict get $e out] { expr {$n in $rails ? [continue] : $n} }]
        dict set els [dict get $e name] [dict create cell [dict get $e cell] in $in out $out]
        foreach i $in { foreach o $out { dict lappend succ $i $o } }
    }
    dict for {k v} $succ { dict set succ $k [lsort -unique $v] }
    set R [dict create]
    foreach n [dict keys $succ] { dict set R $n [lab4::reach $succ $n] }
    # nets on a cycle: reached again from one of their successors
    set cyc [dict create]
    dict for {n ss} $succ {
        foreach s $ss {
            set r [expr {[dict exists $R $s] ? [dict get $R $s] : [list $s]}]
            if {$n in $r} { dict set cyc $n 1; break }
        }
    }
    # downstream of the loop: everything a loop net reaches
    set down [dict create]
    foreach n [dict keys $cyc] { foreach m [dict get $R $n] { dict set down $m 1 } }
    # elements on the loop: an output reaches one of the inputs again
    set count [dict create]
    dict for {name e} $els {
        set on 0
        foreach o [dict get $e out] {
            set r [expr {[dict exists $R $o] ? [dict get $R $o] : [list $o]}]
            foreach i [dict get $e in] { if {$i in $r} { set on 1; break } }
            if {$on} break
        }
        if {$on} {
            dict set els $name kind loop
            dict incr count [dict get $e cell]
        } elseif {[llength [lmap i [dict get $e in] { expr {[dict exists $down $i] ? $i : [continue]} }]]} {
            dict set els $name kind after
        } else {
            dict set els $name kind static
        }
    }
    set stage [lab4::most_repeated $count]
    dict for {name e} $els {
        set in [dict get $e in]
        set out [dict get $e out]
        set lin [lmap n $in { expr {[dict exists $cyc $n] ? $n : [continue]} }]
        set lout [lmap n $out { expr {[dict exists $cyc $n] ? $n : [continue]} }]
        switch -- [dict get $e kind] {
            loop {
                set pin_in [lmap n $in { expr {$n in $inputs ? $n : [continue]} }]
                set why "on the loop: [join $lin {, }] → [join $lout {, }]"
                if {[dict get $e cell] eq $stage} {
                    set class stages
                } elseif {[llength $pin_in]} {
                    set class enable
                    append why "; the ring's input [join $pin_in {, }] enters the loop here"
                } else {
                    set class rest
                }
            }
            after {
                set class ""
                set rd [lmap n $in { expr {[dict exists $down $n] ? $n : [continue]} }]
                set why "outside the loop: reads [join $rd {, }] and drives [join $out {, }], which does not return to the loop"
            }
            static {
                set class ""
                set why "outside the loop: no input depends on the loop ([join $in {, }]), so [expr {[llength $out] ? [join $out {, }] : {its output}}] holds still while the ring runs"
            }
        }
        dict set els $name class $class
        dict set els $name why $why
    }
    # every PMOS under the ring, by its path below the ring
    set map [dict create]
    foreach p $pins { dict set map $p $p }
    set pmos [dict create]
    foreach d [lab4::walk $cells $cell r $map] {
        if {[dict get $d type] ne "p"} continue
        set rel [join [lrange [split [dict get $d path] .] 1 end] .]
        dict set pmos $rel [lindex [split $rel .] 0]
    }
    dict create elements $els nets [lsort -dictionary [dict keys $cyc]] pmos $pmos rails $rails
}

# {kind class why element cell} of the PMOS at rel path below the ring.
proc lab4::device_class {L rel} {
    if {![dict exists $L pmos $rel]} { return [list unknown "" "not found in the netlist walk" "" ""] }
    set el [dict get $L pmos $rel]
    set e [dict get $L elements $el]
    list [dict get $e kind] [dict get $e class] [dict get $e why] $el [dict get $e cell]
}

# The PMOS of the loop per class, in order: {class {rel ..} ..}.
proc lab4::loop_classes {L} {
    set out {}
    foreach class {stages enable rest} {
        set rels {}
        dict for {rel el} [dict get $L pmos] {
            set e [dict get $L elements $el]
            if {[dict get $e kind] eq "loop" && [dict get $e class] eq $class} { lappend rels $rel }
        }
        if {[llength $rels]} { lappend out $class $rels }
    }
    return $out
}
