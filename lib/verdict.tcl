# Verdicts: each measured figure against its specification row, or a named
# failure in its place. A lab's exit status is non-zero if any verdict fails.
namespace eval verdict {
    variable list {}
    # the run's options (rp::options): form and view are written into verdicts.tsv
    variable opts {}
}

proc verdict::reset {} { variable list; set list {} }

# A measured figure held against a specification row: the point figure, at
# every form (a short sample's figure too). An optional cause names the likely
# reason, printed only when the figure fails. A value that is no finite number
# of the right sign (NaN, infinity, empty, a negative current) is never graded:
# it becomes the named failure MEAS_FAILED.
proc verdict::figure {lab kit row what cond value {cause ""}} {
    variable list
    set bad [spec::unmeasurable $value $row]
    if {$bad ne ""} {
        return [verdict::failure $lab $kit $row $what $cond {RP MEAS_FAILED} "MEAS_FAILED: $bad" $cause]
    }
    set ok [spec::passes $row $kit $value]
    lappend list [dict create lab $lab kit $kit row $row what $what cond $cond \
        value [verdict::value_text $row $kit $value] limit [spec::limit_text $row $kit] \
        pass $ok note [expr {$ok ? "" : $cause}] x $value]
    return $ok
}

# A figure as printed: three digits, more where three would print a failing
# figure as its own limit (600.06 MHz against 600 MHz).
proc verdict::value_text {row kit value} {
    set u [spec::field $row unit]
    set t [spec::fmt $value $u]
    if {[spec::passes $row $kit $value]} { return $t }
    foreach b [spec::limit $row $kit] {
        if {$b ne "" && [spec::fmt $b $u] eq $t} {
            return [spec::fmt $value $u 7]
        }
    }
    return $t
}

# A figure held against a lab's own tolerance (not a table row), e.g. Lab 1's
# prediction error: limit_text says what it was held to.
proc verdict::check {lab kit what cond value_text limit_text ok {note ""}} {
    variable list
    lappend list [dict create lab $lab kit $kit row - what $what cond $cond \
        value $value_text limit $limit_text pass [expr {$ok ? 1 : 0}] note $note]
    return $ok
}

# A named failure where a figure should be: never a number.
proc verdict::failure {lab kit row what cond errorcode msg {cause ""}} {
    variable list
    set name [rp::failure_name $errorcode]
    set lim [expr {$row eq "-" ? "-" : [spec::limit_text $row $kit]}]
    lappend list [dict create lab $lab kit $kit row $row what $what cond $cond \
        value $name limit $lim pass 0 note [string trim "$cause [lindex [split $msg \n] 0]"] x $name]
    return 0
}

# A figure of a row measured where the row does not hold it (e.g. idle leakage at
# 125 °C: the row holds 27 °C): printed as REPORTED, never as PASS, and never a
# failure. The limit column says where the row holds.
proc verdict::reported {lab kit row what cond value where} {
    variable list
    set bad [spec::unmeasurable $value $row]
    set text [expr {$bad eq "" ? [spec::fmt $value [spec::field $row unit]] : "not measured ($bad)"}]
    lappend list [dict create lab $lab kit $kit row $row what $what cond $cond value $text \
        limit "held at $where" pass 1 reported 1 note "" x [expr {$bad eq "" ? $value : "-"}]]
    return 1
}

# The word a verdict prints: PASS, FAIL or REPORTED.
proc verdict::word {v} {
    if {[dict exists $v reported] && [dict get $v reported]} { return REPORTED }
    expr {[dict get $v pass] ? "PASS" : "FAIL"}
}

# Evaluate body (which returns a value) and hold it to a row; a named failure
# inside body becomes a failing verdict carrying its name.
proc verdict::measure {lab kit row what cond body {cause ""}} {
    try {
        set v [uplevel 1 $body]
    } trap {RP} {msg opts} {
        return [verdict::failure $lab $kit $row $what $cond [dict get $opts -errorcode] $msg $cause]
    }
    verdict::figure $lab $kit $row $what $cond $v
}

proc verdict::all {} { variable list; return $list }

proc verdict::failed {} {
    set n 0
    foreach v [verdict::all] { if {![dict get $v pass]} { incr n } }
    return $n
}

proc verdict::print {{title ""}} {
    if {$title ne ""} { rp::say "\n== $title ==" }
    rp::say [format "%-5s %-10s %-34s %-18s %-14s %-22s %s" lab kit figure condition value limit verdict]
    foreach v [verdict::all] {
        set mark [verdict::word $v]
        rp::say [format "%-5s %-10s %-34s %-18s %-14s %-22s %s%s" [dict get $v lab] [dict get $v kit] \
            [dict get $v what] [dict get $v cond] [dict get $v value] [dict get $v limit] $mark \
            [expr {[dict get $v note] ne "" ? "  ([dict get $v note])" : ""}]]
    }
    rp::say [verdict::count_text]
}

# "N passed, N failed", and ", N reported" where figures were reported only.
proc verdict::count_text {} {
    set r 0
    foreach v [verdict::all] { if {[verdict::word $v] eq "REPORTED"} { incr r } }
    set f [verdict::failed]
    set t [format "%d passed, %d failed" [expr {[llength [verdict::all]] - $f - $r}] $f]
    expr {$r ? "$t, $r reported" : $t}
}

proc verdict::exit_code {} {
    if {[llength [verdict::all]] == 0} { return 1 }
    expr {[verdict::failed] > 0 ? 1 : 0}
}

# The run's form and view, from its options: a run of the extracted view names it.
proc verdict::form {} {
    variable opts
    expr {[dict exists $opts FORM] && [dict get $opts FORM] ne "" ? [dict get $opts FORM] : "short"}
}
proc verdict::view {} {
    variable opts
    expr {[dict exists $opts VIEW] && [dict get $opts VIEW] ni {"" schematic} ? [dict get $opts VIEW] : "schematic"}
}

# Machine-readable verdicts (the fault runner, the unmet list, committed results):
# a head of "# key<TAB>value" lines (lab, kit, form, view, options), then one line
# per verdict: verdict row what value cond note x limit, where value is the
# printed figure and x the number graded (SI units, the row's unit) or the
# failure's name ("-" for a check that is not a table row).
proc verdict::write_tsv {path} {
    variable opts
    set vs [verdict::all]
    set lab [expr {[llength $vs] ? [dict get [lindex $vs 0] lab] : "-"}]
    set kit [expr {[llength $vs] ? [dict get [lindex $vs 0] kit] : "-"}]
    set o {}
    dict for {k v} $opts { if {$k ni {RUN} && $v ne ""} { lappend o $k=$v } }
    set lines [list "# ring-proctor verdicts" "# lab\t$lab" "# kit\t$kit" "# form\t[verdict::form]" \
        "# view\t[verdict::view]" "# options\t[join $o { }]" \
        "# verdict\trow\twhat\tvalue\tcond\tnote\tx\tlimit"]
    foreach v $vs {
        set x [expr {[dict exists $v x] ? [dict get $v x] : "-"}]
        lappend lines [join [list [verdict::word $v] [dict get $v row] \
            [dict get $v what] [dict get $v value] [dict get $v cond] [dict get $v note] $x [dict get $v limit]] \t]
    }
    rp::write_file $path [join $lines \n]\n
}

# The verdicts as a Markdown table with the closing count, for a lab's report.
# A full form's report says that no CI command remakes it (the reader of a committed
# report must know which figures a rerun holds): CI reruns each lab's short form.
proc verdict::full_form_note {} {
    return "**A full form: no CI command remakes it.** `make test` reruns each lab's short form on both kits and holds its figures to the committed short-form results; the figures of this report stand as its run gave them and are remade only by running the full form again (`FORM=full`)."
}

proc verdict::markdown {} {
    set md ""
    if {[verdict::form] eq "full"} { append md "[verdict::full_form_note]\n\n" }
    append md "| verdict | figure | condition | value | limit | note |\n|---|---|---|---|---|---|\n"
    foreach v [verdict::all] {
        append md [format "| %s | %s | %s | %s | %s | %s |\n" [verdict::word $v] \
            [dict get $v what] [dict get $v cond] [dict get $v value] [dict get $v limit] [dict get $v note]]
    }
    append md "\n[verdict::count_text]\n"
}
