# The unmet list: every figure of the specification table not yet met, and every
# part, cell and planted fault of the lab-set specification not yet built, run or
# caught, in one list that `make unmet` and the end of `make test` print.
#
# It is computed, never typed: the figures come from the committed results (the
# machine-readable verdict table labs/labN/results/<name>.tsv beside each report
# <name>.md, regraded here against today's table), the rows from one declared file
# (spec/unmet.tcl) that names what is unmet and why, with the attempts made. It
# stays true by its checks (unmet::problems): a committed result that fails and is
# not declared, a declared figure that the committed results now meet (stale), a
# declared part whose result is now committed (stale), a part or row of the
# lab-set specification (spec/asked.tcl) with neither a committed result nor a
# declared row.
namespace eval unmet {
    variable declared {}
    variable asked {}
}
namespace eval unmet::declns {}

# ---------------------------------------------------------------- declarations
# spec/unmet.tcl, one entry each:
#   figure ID {lab L kits {K ..} row ROW [what GLOB] [cond GLOB] [view V] [form F]
#              why TEXT [attempts {{tried TEXT figure TEXT where FILE} ..}]}
#       failing verdicts of committed results that it covers (globs on what/cond)
#   part ID {lab L kits {K ..} what TEXT why TEXT}
#       a part of the specification not built or not run (ID as in spec/asked.tcl)
#   fault NAME {kits {K ..} why TEXT}
#       a planted fault of the specification that its grader does not catch yet
# An entry with several kits stands for one row per kit.
proc unmet::entry {kind id body} {
    variable declared
    if {$kind ni {figure part fault}} { rp::fail BAD_INPUT "unmet: unknown kind '$kind'" }
    set need [dict get {figure {lab kits row why} part {lab kits what why} fault {kits why}} $kind]
    foreach n $need {
        if {![dict exists $body $n]} { rp::fail BAD_INPUT "unmet: $kind $id lacks '$n'" }
    }
    foreach k [dict get $body kits] {
        if {$k ni [kit::known]} { rp::fail BAD_INPUT "unmet: $kind $id names kit '$k', not one of [kit::known]" }
    }
    if {$kind eq "figure" && [dict get $body row] ni [spec::ids]} {
        rp::fail BAD_INPUT "unmet: figure $id names row '[dict get $body row]', not a row of the specification table"
    }
    set e [dict merge [dict create lab - what "" cond * view schematic form * attempts {}] $body]
    foreach k [dict get $body kits] {
        lappend declared [dict merge $e [dict create kind $kind id $id kit $k]]
    }
}

proc unmet::load_declared {{file ""}} {
    variable declared
    set declared {}
    if {$file eq ""} { set file [file join $::rp::root spec unmet.tcl] }
    unmet::source_as $file {figure part fault} ::unmet::entry
    return $declared
}

# Source a declaration file in a namespace of its own where each word of kinds
# is a command {id body} that calls: adder KIND id body.
proc unmet::source_as {file kinds adder} {
    namespace delete ::unmet::declns
    namespace eval ::unmet::declns {}
    foreach k $kinds {
        proc ::unmet::declns::$k {id body} "$adder $k \$id \$body"
    }
    namespace eval ::unmet::declns [list source $file]
}

# spec/asked.tcl: what the specification asks for, each with the committed result that
# shows it is done:
#   part ID {what TEXT kits {K ..} evidence {lab L [form F] [view V] [what GLOB] [cond GLOB]}}
#   row ROW {kits {K ..}}          (every row of the table, both kits)
#   fault NAME {kits {K ..}}       (the lab-set specification's planted faults)
# kits: every kit unless named.
proc unmet::add_asked {kind id body} {
    variable asked
    switch -- $kind {
        part {
            foreach n {what evidence} {
                if {![dict exists $body $n]} { rp::fail BAD_INPUT "spec/asked.tcl: part $id lacks '$n'" }
            }
            if {![dict exists [dict get $body evidence] lab]} { rp::fail BAD_INPUT "spec/asked.tcl: part $id: its evidence names no lab" }
        }
        row {
            if {$id ni [spec::ids]} { rp::fail BAD_INPUT "spec/asked.tcl: row '$id' is not a row of the specification table" }
        }
    }
    lappend asked [dict merge [dict create kits [kit::known]] $body [dict create kind $kind id $id]]
}
proc unmet::load_asked {{file ""}} {
    variable asked
    set asked {}
    if {$file eq ""} { set file [file join $::rp::root spec asked.tcl] }
    unmet::source_as $file {part row fault} ::unmet::add_asked
    return $asked
}

# ---------------------------------------------------------------- committed results
# One verdicts.tsv (lib/verdict.tcl): {file .. meta {lab kit form view options} verdicts {..}}.
# Each verdict: pass row what value cond note x limit.
proc unmet::read_tsv {file} {
    set meta [dict create lab - kit - form short view schematic options "" source run]
    set vs {}
    foreach line [split [rp::read_file $file] \n] {
        if {$line eq ""} continue
        if {[string index $line 0] eq "#"} {
            set f [split [string range $line 2 end] \t]
            if {[llength $f] == 2} { dict set meta [lindex $f 0] [lindex $f 1] }
            continue
        }
        set f [split $line \t]
        if {[llength $f] < 8 || [lindex $f 0] ni {PASS FAIL REPORTED}} {
            rp::fail BAD_INPUT "$file: a verdict line without its eight columns: '$line'"
        }
        lassign $f pass row what value cond note x limit
        lappend vs [dict create pass [expr {$pass ne "FAIL"}] reported [expr {$pass eq "REPORTED"}] \
            row $row what $what value $value cond $cond note $note x $x limit $limit]
    }
    foreach k {lab kit} {
        if {[dict get $meta $k] eq "-"} { rp::fail BAD_INPUT "$file: the head names no $k" }
    }
    dict create file $file meta $meta verdicts $vs
}

# Every committed result: labs/*/results/*.tsv.
proc unmet::results {{root ""}} {
    if {$root eq ""} { set root $::rp::root }
    lmap f [lsort [glob -nocomplain [file join $root labs * results *.tsv]]] { unmet::read_tsv $f }
}

# A committed verdict graded against today's table: a figure of a row is held
# again (a limit or a reading of it may have changed since it was run); a check
# or a named failure keeps its verdict.
proc unmet::regrade {v kit} {
    set row [dict get $v row]
    set x [dict get $v x]
    if {[dict exists $v reported] && [dict get $v reported]} { return 1 }
    if {$row eq "-" || [spec::unmeasurable $x $row] ne ""} { return [dict get $v pass] }
    spec::passes $row $kit $x
}

# The failing verdicts of the committed results, each with where it stands.
proc unmet::failures {results} {
    set out {}
    foreach r $results {
        set m [dict get $r meta]
        foreach v [dict get $r verdicts] {
            if {[unmet::regrade $v [dict get $m kit]]} continue
            lappend out [dict merge $v [dict filter $m key lab kit form view] [dict create file [dict get $r file]]]
        }
    }
    return $out
}

# A declared figure covers a failing verdict of its lab, kit, row, view and form,
# what and condition by glob.
proc unmet::covers {e v} {
    if {[dict get $e kind] ne "figure"} { return 0 }
    foreach k {lab kit row view} {
        if {[dict get $e $k] ne [dict get $v $k]} { return 0 }
    }
    if {![string match [dict get $e form] [dict get $v form]]} { return 0 }
    set w [expr {[dict get $e what] eq "" ? "*" : [dict get $e what]}]
    expr {[string match $w [dict get $v what]] && [string match [dict get $e cond] [dict get $v cond]]}
}

# Does a committed result show a part of the specification for a kit? evidence: lab,
# and optionally form, view, and a verdict whose what and cond match globs.
proc unmet::evidence {results ev kit} {
    foreach r $results {
        set m [dict get $r meta]
        if {[dict get $m kit] ne $kit || [dict get $m lab] ne [dict get $ev lab]} continue
        set ok 1
        foreach k {form view} {
            if {[dict exists $ev $k] && [dict get $ev $k] ne [dict get $m $k]} { set ok 0 }
        }
        if {!$ok} continue
        if {![dict exists $ev what] && ![dict exists $ev cond]} { return [dict get $r file] }
        set w [expr {[dict exists $ev what] ? [dict get $ev what] : "*"}]
        set c [expr {[dict exists $ev cond] ? [dict get $ev cond] : "*"}]
        foreach v [dict get $r verdicts] {
            if {[string match $w [dict get $v what]] && [string match $c [dict get $v cond]]} {
                return [dict get $r file]
            }
        }
    }
    return ""
}

# ---------------------------------------------------------------- the list
# The rows: each declared entry with the failing verdicts it covers.
proc unmet::rows {declared results} {
    set fails [unmet::failures $results]
    lmap e $declared {
        dict set e verdicts [lmap v $fails { expr {[unmet::covers $e $v] ? $v : [continue]} }]
        set e
    }
}

# What keeps the list from being true; empty when it is. Each problem is one line.
#   unlisted: a committed result fails and no entry covers it
#   stale:    a figure entry that covers no failing verdict (met, or never measured),
#             a part entry whose evidence is committed, a fault entry whose fault
#             the lab-set specification does not plant
#   missing:  a part, row or fault of the specification with neither a result nor an entry
proc unmet::problems {declared results asked {faults {}}} {
    set out {}
    set fails [unmet::failures $results]
    foreach v $fails {
        set hit 0
        foreach e $declared { if {[unmet::covers $e $v]} { set hit 1; break } }
        if {!$hit} {
            lappend out [format "unlisted: %s %s %s (%s, %s): %s at %s = %s (limit %s) in %s fails and is not on the unmet list" \
                [dict get $v lab] [dict get $v kit] [dict get $v row] [dict get $v view] [dict get $v form] \
                [dict get $v what] [dict get $v cond] [dict get $v value] [dict get $v limit] [unmet::rel [dict get $v file]]]
        }
    }
    foreach e [unmet::rows $declared $results] {
        set id "[dict get $e kind] [dict get $e id] ([dict get $e kit])"
        switch -- [dict get $e kind] {
            figure {
                if {[llength [dict get $e verdicts]] == 0} {
                    lappend out "stale: $id: no committed result fails it (met, or never measured): take it off the list"
                }
            }
            part {
                set b [unmet::asked_part $asked [dict get $e id]]
                if {$b eq ""} {
                    lappend out "stale: $id: not a part of the lab-set specification (spec/asked.tcl)"
                } elseif {[set f [unmet::evidence $results [dict get $b evidence] [dict get $e kit]]] ne ""} {
                    lappend out "stale: $id: its result is committed ([unmet::rel $f]): take it off the list"
                }
            }
            fault {
                set hit 0
                foreach b $asked { if {[dict get $b kind] eq "fault" && [dict get $b id] eq [dict get $e id]} { set hit 1 } }
                if {!$hit} { lappend out "stale: $id: not a planted fault of the lab-set specification (spec/asked.tcl)" }
            }
        }
    }
    foreach b $asked {
        foreach kit [dict get $b kits] {
            set listed 0
            foreach e $declared {
                if {[dict get $e kit] ne $kit} continue
                switch -- [dict get $b kind] {
                    part  { if {[dict get $e kind] eq "part" && [dict get $e id] eq [dict get $b id]} { set listed 1 } }
                    row   { if {[dict get $e kind] in {figure part} && [dict exists $e row] && [dict get $e row] eq [dict get $b id]} { set listed 1 } }
                    fault { if {[dict get $e kind] eq "fault" && [dict get $e id] eq [dict get $b id]} { set listed 1 } }
                }
            }
            switch -- [dict get $b kind] {
                part {
                    if {!$listed && [unmet::evidence $results [dict get $b evidence] $kit] eq ""} {
                        lappend out "missing: part [dict get $b id] ($kit), [dict get $b what]: no committed result and not on the unmet list"
                    }
                }
                row {
                    if {!$listed && ![unmet::row_measured $results [dict get $b id] $kit]} {
                        lappend out "missing: row [dict get $b id] ($kit): no committed result holds it and it is not on the unmet list"
                    }
                }
                fault {
                    if {!$listed && [dict exists $faults [dict get $b id]] && $kit ni [dict get $faults [dict get $b id]]} {
                        lappend out "missing: fault [dict get $b id] ($kit): not planted on this kit and not on the unmet list"
                    }
                }
            }
        }
    }
    return $out
}

proc unmet::asked_part {asked id} {
    foreach b $asked { if {[dict get $b kind] eq "part" && [dict get $b id] eq $id} { return $b } }
    return ""
}

# A row of the table is held by some committed result for the kit (a verdict of it).
proc unmet::row_measured {results row kit} {
    foreach r $results {
        if {[dict get $r meta kit] ne $kit} continue
        foreach v [dict get $r verdicts] { if {[dict get $v row] eq $row} { return 1 } }
    }
    return 0
}

proc unmet::rel {file} {
    set root "$::rp::root/"
    expr {[string first $root $file] == 0 ? [string range $file [string length $root] end] : $file}
}

# How far a verdict's figure x lies outside its row's limit, relative to the
# bound it misses: (x - max)/|max| above, (min - x)/|min| below, 0 inside; in
# floating point, as a figure and its bound may both be written as integers
# (6 % against 5 %). A named failure (a failure's name, NaN, infinity, empty, a
# negative quantity: spec::unmeasurable) is no figure and is never compared to a
# bound: it ranks past every figure (Inf), as nothing was measured to say how
# far it lies.
proc unmet::outside {v} {
    set x [dict get $v x]
    if {[spec::unmeasurable $x [dict get $v row]] ne ""} { return Inf }
    set x [expr {double($x)}]
    lassign [spec::limit [dict get $v row] [dict get $v kit]] lo hi
    if {$hi ne "" && $x > $hi} { return [expr {($x - $hi) / max(abs($hi), 1e-30)}] }
    if {$lo ne "" && $x < $lo} { return [expr {($lo - $x) / max(abs($lo), 1e-30)}] }
    return 0.0
}

# The worst failing verdict of a row: the greatest unmet::outside, so a named
# failure before any figure; of equals, the first measured. "" for none.
proc unmet::worst {e} {
    set best ""; set bd -1
    foreach v [dict get $e verdicts] {
        set d [unmet::outside $v]
        if {$d > $bd} { set bd $d; set best $v }
    }
    return $best
}

# The worst verdict at each failing condition: {cond verdict ..}, the conditions
# in the order first measured.
proc unmet::worst_at_each {verdicts} {
    set bycond [dict create]
    foreach v $verdicts { dict lappend bycond [dict get $v cond] $v }
    dict map {c cv} $bycond { unmet::worst [dict create verdicts $cv] }
}

# The printed list, grouped by lab and kit. Returns the text.
proc unmet::text {rows} {
    set groups [dict create]
    foreach e $rows {
        set lab [dict get $e lab]
        if {[dict get $e kind] eq "fault"} {
            set lab "planted faults"
        } elseif {$lab eq "-"} {
            set lab "later terms"
        }
        dict lappend groups "$lab, [dict get $e kit]" $e
    }
    set n [dict create figure 0 part 0 fault 0]
    set out {}
    foreach g [lsort [dict keys $groups]] {
        lappend out "== $g"
        foreach e [dict get $groups $g] {
            dict incr n [dict get $e kind]
            lappend out {*}[unmet::row_text $e]
        }
    }
    set total [expr {[dict get $n figure] + [dict get $n part] + [dict get $n fault]}]
    set head "Unmet list: $total rows ([dict get $n figure] figures, [dict get $n part] parts not built or not run, [dict get $n fault] planted faults not caught)"
    join [linsert $out 0 $head] \n
}

proc unmet::row_text {e} {
    set lines {}
    switch -- [dict get $e kind] {
        figure {
            set row [dict get $e row]
            set kit [dict get $e kit]
            set w [unmet::worst $e]
            set vs [dict get $e verdicts]
            lappend lines [format "  FIGURE %s: %s, %s view, %s form: limit %s" [dict get $e id] [spec::field $row figure] \
                [dict get $e view] [expr {[dict get $e form] eq "*" ? "any" : [dict get $e form]}] [spec::limit_text $row $kit]]
            if {$w ne ""} {
                lappend lines [format "         worst %s at %s (%s), %s form, in %s" [dict get $w value] [dict get $w cond] \
                    [dict get $w what] [dict get $w form] [unmet::rel [dict get $w file]]]
                if {[llength $vs] > 1} {
                    set at [unmet::worst_at_each $vs]
                    set each [lmap {c cw} $at { string cat $c " " [dict get $cw value] }]
                    lappend lines "         fails [llength $vs] verdicts at [dict size $at] conditions (worst at each): [join $each {; }]"
                }
            }
        }
        part  { lappend lines [format "  PART   %s: %s" [dict get $e id] [dict get $e what]] }
        fault { lappend lines [format "  FAULT  %s: not caught" [dict get $e id]] }
    }
    set a [dict get $e attempts]
    if {[llength $a] == 0} {
        lappend lines "         attempts: none recorded"
    } else {
        lappend lines "         attempts: [llength $a] ([join [lsort -unique [lmap t $a { dict get $t where }]] {, }])"
        foreach t $a { lappend lines "           - [dict get $t tried]: [dict get $t figure]" }
    }
    lappend lines "         why: [dict get $e why]"
    return $lines
}

# Everything at once, from the committed tree: {rows problems}.
proc unmet::compute {} {
    spec::load
    set declared [unmet::load_declared]
    set asked [unmet::load_asked]
    set results [unmet::results]
    set faults [dict create]
    foreach f [fault::load_all] { dict set faults [dict get $f name] [dict get $f ci] }
    list [unmet::rows $declared $results] [unmet::problems $declared $results $asked $faults]
}
