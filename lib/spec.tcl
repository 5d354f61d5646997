# The specification table (spec/spec.tcl): every row of the lab-set
# specification, per kit, with its figure beside the project's limit and the
# reason for it. spec/frozen.txt records the table and a test fails on any
# difference.
#
# Every reader of the table (spec::field, spec::ids, spec::signed and what calls
# them: limits, grading, the unmet list) loads the project's table on first use,
# so no caller depends on having called spec::load first; spec::load FILE loads
# another table (a test's planted one) in its place.
namespace eval spec {
    variable rows [dict create]
    variable order {}
    variable loaded 0
}

proc spec::row {id body} {
    variable rows
    variable order
    foreach need {figure stated unit applies held limits reason} {
        if {![dict exists $body $need]} { error "spec row $id lacks '$need'" }
    }
    dict set rows $id $body
    lappend order $id
}

proc spec::load {{file ""}} {
    variable rows
    variable order
    variable loaded
    set rows [dict create]
    set order {}
    set loaded 1
    if {$file eq ""} { set file [file join $::rp::root spec spec.tcl] }
    namespace eval ::spec [list source $file]
    return $order
}

# The project's table, loaded once where no caller has loaded one.
proc spec::ensure_loaded {} {
    variable loaded
    if {!$loaded} { spec::load }
}

proc spec::ids {} { variable order; spec::ensure_loaded; return $order }

# A field of a row. The row names come from the project's own code, declarations
# and verdict tables, never from a user's option: a row the table lacks is a
# fault of the flow (INTERNAL), not of its input.
proc spec::field {id f} {
    variable rows
    spec::ensure_loaded
    if {![dict exists $rows $id]} {
        rp::fail INTERNAL "no specification row '$id' (the table has [llength [spec::ids]] rows: [join [spec::ids] {, }])"
    }
    dict get $rows $id $f
}

# {min max} for a kit; an empty bound is open.
proc spec::limit {id kit} {
    set l [spec::field $id limits]
    if {![dict exists $l $kit]} { rp::fail BAD_INPUT "row $id has no limit for kit $kit" }
    set lim [dict get $l $kit]
    return [list [dict get $lim min] [dict get $lim max]]
}

# Why a value cannot be held to a row at all: "" for a finite number of the
# right sign, else the reason. The quantities of the table (a frequency, a
# current, a leakage, a |VGS|, a percentage of bits, an SNM, an area) are zero
# or positive: a negative one is a sign error, never a small figure that passes
# a max-only row. A row that is a difference says so (signed 1: the added flips,
# flips with the aggressor on minus flips with it off, are negative when the
# aggressor happens to flip fewer). NaN and infinity come from a failed
# measurement.
proc spec::unmeasurable {value {id ""}} {
    if {![string is double -strict $value]} {
        return [expr {$value eq "" ? "no value" : "not a number: '$value'"}]
    }
    if {$value != $value} { return "NaN" }
    if {abs($value) > 1e300} { return "infinite: $value" }
    if {$value < 0 && !($id ne "" && [spec::signed $id])} {
        return "negative: $value (a quantity that cannot be negative: a sign error)"
    }
    return ""
}

# A row whose figure is a difference and may be negative.
proc spec::signed {id} {
    variable rows
    spec::ensure_loaded
    expr {[dict exists $rows $id signed] && [dict get $rows $id signed]}
}

proc spec::passes {id kit value} {
    lassign [spec::limit $id $kit] lo hi
    if {[spec::unmeasurable $value $id] ne ""} { return 0 }
    if {$lo ne "" && $value < $lo} { return 0 }
    if {$hi ne "" && $value > $hi} { return 0 }
    return 1
}

# The conditions a row is held at, as one line: "process tt, ss, ff; temp_c 27; ..."
# Lists: process corners, temperatures (°C), VDD fractions, rings, views, and
# {temp_c vdd_scale} pairs; any other field is a phrase.
proc spec::held_text {id} {
    set parts {}
    dict for {k v} [spec::field $id held] {
        switch -- $k {
            process - temp_c - vdd_scale - rings - views { lappend parts "$k [join $v {, }]" }
            conditions { lappend parts "$k [join [lmap c $v { format "%s °C/%s VDD" {*}$c }] {, }]" }
            default { lappend parts "$k: $v" }
        }
    }
    join $parts "; "
}

# Engineering notation with the row's unit: 2.3e-9 A -> "2.30 nA".
proc spec::fmt {value unit {digits 3}} {
    if {![string is double -strict $value]} { return $value }
    if {$unit eq "%"} {
        return [expr {$digits > 3 ? [format "%.*g %%" $digits $value] : [format "%.1f %%" $value]}]
    }
    if {$value == 0} { return "0 $unit" }
    set prefixes {-15 f -12 p -9 n -6 µ -3 m 0 "" 3 k 6 M 9 G}
    set e [expr {int(floor(log10(abs($value)) / 3.0) * 3)}]
    set e [expr {max(-15, min(9, $e))}]
    format "%.*g %s%s" $digits [expr {$value / pow(10, $e)}] [dict get $prefixes $e] $unit
}

proc spec::limit_text {id kit} {
    lassign [spec::limit $id $kit] lo hi
    set u [spec::field $id unit]
    if {$lo ne "" && $hi ne ""} { return "[spec::fmt $lo $u] – [spec::fmt $hi $u]" }
    if {$lo ne ""} { return "≥ [spec::fmt $lo $u]" }
    return "≤ [spec::fmt $hi $u]"
}

# One line per row and kit, sorted: what the freeze test compares.
proc spec::canonical {} {
    set out {}
    foreach id [spec::ids] {
        foreach kit [lsort [dict keys [spec::field $id limits]]] {
            lassign [spec::limit $id $kit] lo hi
            lappend out [format "%s %s min=%s max=%s" $id $kit $lo $hi]
        }
        lappend out [format "%s held=%s" $id [list {*}[spec::field $id held]]]
        if {[spec::signed $id]} { lappend out "$id signed" }
    }
    join $out \n
}

proc spec::print {} {
    rp::say [format "%-44s %-36s %-20s %-20s %s" figure specification sky130A ihp-sg13g2 status]
    foreach id [spec::ids] {
        set st [lindex [split [spec::field $id reason] ".:"] 0]
        rp::say [format "%-44s %-36s %-20s %-20s %s" [spec::field $id figure] [spec::field $id stated] \
            [spec::limit_text $id sky130A] [spec::limit_text $id ihp-sg13g2] [string range $st 0 40]]
    }
    rp::say ""
    foreach id [spec::ids] {
        rp::say [format "%-22s %s" $id [spec::field $id figure]]
        rp::say [format "    stated:  %s" [spec::field $id stated]]
        foreach kit [lsort [dict keys [spec::field $id limits]]] {
            rp::say [format "    %-10s %s" $kit [spec::limit_text $id $kit]]
        }
        rp::say [format "    applies: %s" [spec::field $id applies]]
        rp::say [format "    held at: %s" [spec::held_text $id]]
        rp::say [format "    status:  %s" [spec::field $id reason]]
        rp::say ""
    }
}

proc spec::check_frozen {{frozen ""}} {
    if {$frozen eq ""} { set frozen [file join $::rp::root spec frozen.txt] }
    set want [string trim [rp::read_file $frozen]]
    set have [string trim [spec::canonical]]
    if {$want ne $have} {
        set diff {}
        set w [split $want \n]
        foreach line [split $have \n] { if {$line ni $w} { lappend diff "changed: $line" } }
        foreach line $w { if {$line ni [split $have \n]} { lappend diff "frozen:  $line" } }
        rp::fail LIMIT "the specification table differs from its frozen revision:\n[join $diff \n]"
    }
    return 1
}
