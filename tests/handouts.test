# Handouts quote the committed results, never a figure of their own: a table a
# handout marks `<!-- quoted from labs/labN/results/FILE.md -->` (the line before
# it) holds, row for row, lines that stand verbatim in that committed report, its
# head and separator rows included. A report rerun and committed with other figures
# makes the quote stale, and this file says which row of which handout.
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. lib rp.tcl]

# The problems of one handout's quotes, one a line; "" when every quoted row stands
# in its report. text: the handout's text; name: how to call it in a problem.
proc quote_problems {text name} {
    set lines [split $text \n]
    set out {}
    for {set i 0} {$i < [llength $lines]} {incr i} {
        if {![regexp {^<!-- quoted from (\S+) -->\s*$} [lindex $lines $i] -> src]} continue
        set at "$name:[expr {$i + 1}]"
        if {![string match labs/*/results/*.md $src]} { lappend out "$at: $src is no committed report"; continue }
        set f [file join $::rp::root $src]
        if {![file exists $f]} { lappend out "$at: $src does not exist"; continue }
        set have [split [rp::read_file $f] \n]
        set rows 0
        for {set j [expr {$i + 1}]} {$j < [llength $lines] && [string index [lindex $lines $j] 0] eq "|"} {incr j} {
            incr rows
            set row [lindex $lines $j]
            if {$row ni $have} { lappend out "$name:[expr {$j + 1}]: not in $src: $row" }
        }
        if {$rows < 3} { lappend out "$at: the quote holds no table rows below its head" }
    }
    join $out \n
}

proc handouts {} {
    concat [list [file join $::rp::root README.md]] [lsort [glob [file join $::rp::root labs * README.md]]]
}

test handouts-quotes-stand {every table a handout quotes from a committed report stands in it, row for row} -body {
    set out {}
    set n 0
    foreach h [handouts] {
        set text [rp::read_file $h]
        incr n [regexp -all -line {^<!-- quoted from } $text]
        set p [quote_problems $text [string range $h [string length $::rp::root]+1 end]]
        if {$p ne ""} { lappend out $p }
    }
    list [expr {$n >= 2}] [join $out \n]
} -result {1 {}}

# Lab 8's handout with one figure of a quoted row changed (the SG13G2 typical
# frequency, 321 MHz as committed, written 297 MHz as it once stood): that row is
# named, and no other.
test handouts-quote-stale {a quoted row whose figure is not the committed one is named, by handout line and report; the rows left alone pass} -body {
    set h [file join $::rp::root labs lab8 README.md]
    set text [rp::read_file $h]
    set row "| tt/27C/1.20V | 321 MHz | 321 MHz | 119 µA | 59.6 µA | 3.87 nA | 1.94 nA |"
    set i [string first $row $text]
    set bad [string replace $text $i [expr {$i + [string length $row] - 1}] [string map {{321 MHz | 321} {297 MHz | 297}} $row]]
    set p [split [quote_problems $bad lab8] \n]
    list [expr {$i >= 0}] [llength $p] [regexp {^lab8:\d+: not in labs/lab8/results/ihp-sg13g2.md: \| tt/27C/1.20V \| 297 MHz} [lindex $p 0]]
} -result {1 1 1}

test handouts-quote-source {a quote naming a file that is no committed report, or none, or holding no rows, is named} -body {
    set rows "| a | b |\n|---|---|\n| 1 | 2 |\n"
    list [regexp {is no committed report} [quote_problems "<!-- quoted from README.md -->\n$rows" h]] \
        [regexp {does not exist} [quote_problems "<!-- quoted from labs/lab8/results/nokit.md -->\n$rows" h]] \
        [regexp {holds no table rows} [quote_problems "<!-- quoted from labs/lab8/results/sky130A.md -->\n\ntext\n" h]]
} -result {1 1 1}

# A committed report says whether CI remakes it: each full form says no CI command
# does (CI reruns the short forms and holds their figures); a short form never says so.
test reports-full-form-note {every committed full-form report says that no CI command remakes it, and no short form says so} -body {
    set note [verdict::full_form_note]
    set out {}
    set full 0
    foreach r [unmet::results] {
        set md [file rootname [dict get $r file]].md
        set says [expr {[string first $note [rp::read_file $md]] >= 0}]
        set is_full [expr {[dict get $r meta form] eq "full"}]
        incr full $is_full
        if {$says != $is_full} { lappend out "[file tail [file dirname [file dirname $md]]]/[file tail $md]: form [dict get $r meta form], note [expr {$says ? "present" : "absent"}]" }
    }
    list [expr {$full >= 5}] [join $out \n]
} -result {1 {}}

cleanupTests
