# Lab 4, part 3: the aged population. A bench copy of each pair's netlist puts a
# gate-offset source in series with the gate of every PMOS: the device's gate
# node sits at its net + dV, which raises its |Vt| by dV. The source is written
# in its Norton form, a 1 ohm resistor Rnb_<dev> carrying a set current
# Inb_<dev> = dV / 1 ohm: a plain series V source adds a branch equation per
# PMOS, and with 300 of them the operating point of the SG13G2 4T pair failed
# gmin and source stepping under KLU; the Norton form converges like the
# original netlist. The 1 ohm (with the gate's fF, a time constant of fs) moves
# the fresh f_osc by a few ppm, and fresh and aged run through the same copy. The pairs are then run through lib/population.tcl exactly as in Lab 3
# (same chips, seeds, challenges), once fresh and once per age: each age is a
# condition whose alters set every gate source to that chip's shift for that
# age (per_chip sets the values as ngspice variables). The signed-off schematics
# are never touched; the sources exist only in build/.../bench copies.
namespace eval lab4 {
    variable aged_ctx [dict create]
    variable gate_r 1.0
}

# Bench copy of a netlist: every PMOS of the kit gets its gate source.
proc lab4::bench_copy {file out} {
    variable gate_r
    set text [rp::read_file $file]
    regsub -all {\n\+} $text " " text
    set lines {}
    set n 0
    set cell ""
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> cell]} { lappend lines $line; continue }
        if {[regexp -nocase {^\.ends} $line]} { set cell ""; lappend lines $line; continue }
        set d [expr {$cell eq "" ? "" : [kit::parse_device $line]}]
        if {$d ne "" && [lindex $d 1] eq "p"} {
            if {![regexp {^(\S+)(\s+\S+\s+)(\S+)(\s.*)$} $line -> name pre gate post]} {
                rp::fail NETLIST_ERROR "cannot split device line: $line"
            }
            set name [string tolower $name]
            lappend lines "$name${pre}nbg_$name$post" "rnb_$name nbg_$name $gate $gate_r" "inb_$name $gate nbg_$name 0"
            incr n
            continue
        }
        lappend lines $line
    }
    if {$n == 0} { rp::fail NETLIST_ERROR "bench copy of $file: no PMOS found" }
    rp::write_file $out "* bench copy for NBTI aging (Lab 4): a gate source per PMOS; never a signed-off design\n[join $lines \n]\n"
    return $out
}

# The simulator's name of the gate source (its current) of a device path (xdut.xa.xs[3].xm1).
proc lab4::gate_source {path} {
    set parts [split $path .]
    set leaf [lindex $parts end]
    return "i.[join [lrange $parts 0 end-1] .].inb_$leaf"
}

# The aged devices of a pair: from its idle op at the stress temperature, every
# PMOS with its stress, its mean shift per age and its trap impact, for every
# instance of the pair in the bench (xdut or xdut0..). Returns a list of dicts
# {vsrc path stress means eta0}.
proc lab4::aged_devices {rows instances vt temp_c years} {
    set out {}
    foreach inst $instances {
        foreach r $rows {
            set path [dict get $r path]
            set rel [join [lrange [split $path .] 1 end] .]
            set means [lmap y $years { lab4::nbti::shift [dict get $r stress] $vt $temp_c $y }]
            lappend out [dict create vsrc [lab4::gate_source $inst.$rel] path $inst.$rel stress [dict get $r stress] \
                means $means eta0 [lab4::nbti::trap_impact [dict get $r w] [dict get $r l]]]
        }
    }
    return $out
}

# Shifts of one chip: {device_index {dV per age}} in device order; seeded by the chip.
proc lab4::chip_shifts {key chip seed} {
    variable aged_ctx
    set devs [dict get $aged_ctx $key devices]
    set vary [dict get $aged_ctx $key vary]
    expr {srand($seed * 7919 + 17)}
    set out {}
    foreach d $devs {
        if {$vary} {
            lappend out [lab4::nbti::draw [dict get $d means] [dict get $d eta0]]
        } else {
            lappend out [dict get $d means]
        }
    }
    return $out
}

# population per_chip hook: the chip's shifts as ngspice variables nb<i>y<k>.
proc lab4::aged_per_chip {key spec chip} {
    variable aged_ctx
    set seed [population::seed $spec $chip]
    set shifts [lab4::chip_shifts $key $chip $seed]
    set C {}
    set i 0
    foreach s $shifts {
        set k 0
        foreach v $s { lappend C [format "set nb%dy%d = %.6e" $i $k [expr {$v / $lab4::gate_r}]]; incr k }
        incr i
    }
    dict set aged_ctx $key shifts $chip $shifts
    return [dict create control $C]
}

# Conditions of the aged population, all read at the reference condition (27 °C,
# nominal VDD): ref, fresh, then one per age. ref and fresh are the same circuit:
# the population engine learns its time window on its first condition, so the
# first is run with other step bounds than the rest; fresh is run with the same
# ones as the aged conditions, and the flips are counted against it. ref vs fresh
# is the bench's own repeatability (reported).
proc lab4::aged_conditions {key years} {
    variable aged_ctx
    set devs [dict get $aged_ctx $key devices]
    set zero {}
    foreach d $devs { lappend zero "alter [dict get $d vsrc] dc=0" }
    set out [list ref [dict create temp_c 27 vdd_scale 1.0 alters $zero] fresh [dict create temp_c 27 vdd_scale 1.0 alters $zero]]
    set k 0
    foreach y $years {
        set A {}
        set i 0
        foreach d $devs { lappend A "alter [dict get $d vsrc] dc=\$nb${i}y$k"; incr i }
        lappend out [lab4::age_name $y] [dict create temp_c 27 vdd_scale 1.0 alters $A]
        incr k
    }
    return $out
}

proc lab4::age_name {y} { format y%g $y }

# Flips and frequency shifts of a finished population against the fresh responses.
# names: the conditions compared (y1 .., ref). Returns dict name -> {bits .. flips ..
# flips_pct .. df_pct (mean relative shift of f) ddfrel_rms_pct (rms shift of the
# pair's relative difference) chips_flipped ..}.
proc lab4::flips {rows names} {
    set fresh [dict create]
    foreach r $rows {
        lassign $r chip slot cname fa fb bit
        if {$cname eq "fresh"} { dict set fresh $chip,$slot [list $fa $fb $bit] }
    }
    set out [dict create]
    foreach name $names {
        set n 0; set f 0; set sdf 0.0; set sd2 0.0; set chips_flipped {}
        foreach r $rows {
            lassign $r chip slot cname fa fb bit
            if {$cname ne $name || ![dict exists $fresh $chip,$slot]} continue
            lassign [dict get $fresh $chip,$slot] fa0 fb0 bit0
            incr n
            if {$bit != $bit0} { incr f; lappend chips_flipped $chip }
            set sdf [expr {$sdf + ($fa / $fa0 - 1.0) + ($fb / $fb0 - 1.0)}]
            set r0 [expr {($fa0 - $fb0) / (($fa0 + $fb0) / 2.0)}]
            set r1 [expr {($fa - $fb) / (($fa + $fb) / 2.0)}]
            set sd2 [expr {$sd2 + ($r1 - $r0) ** 2}]
        }
        if {$n == 0} { rp::fail MEAS_FAILED "no responses at $name" }
        dict set out $name [dict create bits $n flips $f flips_pct [expr {100.0 * $f / $n}] \
            df_pct [expr {100.0 * $sdf / (2 * $n)}] ddfrel_rms_pct [expr {100.0 * sqrt($sd2 / $n)}] \
            chips_flipped [lsort -unique -integer $chips_flipped]]
    }
    return $out
}
