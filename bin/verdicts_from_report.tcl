# The verdict table of a committed report, as the machine-readable verdicts.tsv
# that lab runs write (lib/verdict.tcl), for a report whose run folder is gone
# (a full form run before verdict tables were committed beside the reports):
#
#   tclsh bin/verdicts_from_report.tcl labs/lab4/results/sky130A.md [OPTIONS="COMPARE=0 CACE=0"]
#
# writes labs/lab4/results/sky130A.tsv. Nothing is measured here and nothing is
# typed: each figure is read from the report's own table, its number from the
# printed value and unit ("12.2 µV" -> 1.22e-05), its table row from the report's
# row column or, where the report has none, from the one row of the table whose
# limit the report prints and whose figure names it (uniqueness, uniformity).
# The head says where the verdicts came from.
source [file join [file dirname [info script]] .. lib rp.tcl]

namespace eval fromreport {}

# A printed value back to the row's unit: "645 µV" -> 6.45e-4, "50.7 %" -> 50.7.
proc fromreport::number {text unit} {
    set prefixes {f 1e-15 p 1e-12 n 1e-9 µ 1e-6 u 1e-6 m 1e-3 "" 1 k 1e3 M 1e6 G 1e9}
    if {$unit eq "%"} {
        if {[regexp {^(-?[0-9.]+(?:e[-+]?[0-9]+)?) %} $text -> v]} { return $v }
        return ""
    }
    if {![regexp {^(-?[0-9.]+(?:e[-+]?[0-9]+)?) (\S*)$} $text -> v pu]} { return "" }
    foreach {p f} $prefixes {
        if {$pu eq "$p$unit"} { return [format %.6g [expr {$v * $f}]] }
    }
    return ""
}

# The table row a verdict line holds: the report's own column, else the one row
# whose printed limit matches and whose figure's first word the line names.
proc fromreport::row_of {kit what limit given} {
    if {$given ne ""} { return $given }
    set hits {}
    foreach id [spec::ids] {
        if {[spec::limit_text $id $kit] ne $limit} continue
        set word [string tolower [lindex [spec::field $id figure] 0]]
        if {[string match "*$word*" [string tolower $what]] || [string match "flips*" [string tolower $what]] && $id eq "flips_corners_pct"} {
            lappend hits $id
        }
    }
    if {[llength $hits] == 1} { return [lindex $hits 0] }
    return -
}

rp::main {
    set file [lindex $argv 0]
    set opts [rp::options [lrange $argv 1 end] {OPTIONS ""}]
    if {![file exists $file]} { rp::fail BAD_INPUT "no report $file" }
    set text [rp::read_file $file]
    set lab [file tail [file dirname [file dirname [file normalize $file]]]]
    set kit [file rootname [file tail $file]]
    kit::load $kit
    spec::load
    if {![regexp -line {^# .*\((short|full) form\)} $text -> form]} { rp::fail BAD_INPUT "$file: no form in its title" }
    set lines [split $text \n]
    set head [lsearch -regexp $lines {^\| verdict \|}]
    if {$head < 0} { rp::fail BAD_INPUT "$file: no verdict table" }
    set cols [lmap c [lrange [split [lindex $lines $head] |] 1 end-1] { string trim $c }]
    set ncol [llength $cols]
    set fig [lsearch $cols figure]
    set out [list "# ring-proctor verdicts" "# lab\t$lab" "# kit\t$kit" "# form\t$form" "# view\tschematic" \
        "# options\t[dict get $opts OPTIONS]" "# source\tthe verdict table of [file tail $file], as committed (its run folder is not kept)" \
        "# verdict\trow\twhat\tvalue\tcond\tnote\tx\tlimit"]
    set n 0
    foreach line [lrange $lines [expr {$head + 2}] end] {
        if {![string match "| *" $line]} break
        set f [lmap c [lrange [split $line |] 1 end-1] { string trim $c }]
        # a figure may hold '|' itself (|VGS|, |Δf/f|): the surplus cells are its own
        set extra [expr {[llength $f] - $ncol}]
        if {$extra > 0} {
            set f [lreplace $f $fig [expr {$fig + $extra}] [join [lrange [split $line |] [expr {$fig + 1}] [expr {$fig + 1 + $extra}]] |]]
            set f [lmap c $f { string trim $c }]
        }
        foreach c $cols v $f { set cell($c) $v }
        set given [expr {[info exists cell(row)] ? $cell(row) : ""}]
        set row [fromreport::row_of $kit $cell(figure) $cell(limit) [expr {$given eq "-" ? "-" : $given}]]
        set x -
        if {$row ne "-"} {
            set x [fromreport::number $cell(value) [spec::field $row unit]]
            if {$x eq ""} { rp::fail BAD_INPUT "$file: '$cell(value)' is no value of $row" }
        }
        set note [expr {[info exists cell(note)] ? $cell(note) : ""}]
        lappend out [join [list $cell(verdict) $row $cell(figure) $cell(value) $cell(condition) $note $x $cell(limit)] \t]
        incr n
        array unset cell
    }
    set tsv [file rootname $file].tsv
    rp::write_file $tsv [join $out \n]\n
    rp::say "$tsv: $n verdicts"
}
