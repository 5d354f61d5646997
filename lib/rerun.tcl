# A lab run against the committed results and the unmet list: the verdicts and the
# figures a rerun must reproduce (procs of the unmet namespace; lib/unmet.tcl holds
# the list itself).
#
#   unmet::check_run tsv ?need_twin? ?root?   the problems of a run, one a line
#   unmet::judge_run rc tsv            "as committed", or the problems
#   unmet::figure_problems run twin    figures of a run that moved from the committed
namespace eval unmet {
    # A rerun of a committed result is the same deck, seeds and tools: it repeats its
    # figures to the digits printed. A figure held to the committed one within 0.1 %
    # leaves room for a last-digit difference of another machine's floating point and
    # catches any real change: the coarsest bench of the set (the 25 ps ring bench,
    # within 2 % of converged, Lab 2 handout) moves no figure of its own rerun at all.
    variable rerun_rel 1e-3
}

# ---------------------------------------------------------------- a run against the list
# A lab run (its verdicts.tsv) checked against the list and the committed
# results: every failing verdict must be declared, and where a committed result
# of the same lab, kit, form, view and options exists, the run must give the same
# verdict and the same figure, each (the committed result is today's design's). Returns
# the problems, one line each; empty when the run is as committed. need_twin: a
# run with no committed result to compare with is a problem (CI's short forms).
# root: the tree whose committed results are compared with (the project's own).
proc unmet::check_run {tsv {need_twin 1} {root ""}} {
    spec::load
    set declared [unmet::load_declared]
    set run [unmet::read_tsv $tsv]
    set m [dict get $run meta]
    set out {}
    foreach v [unmet::failures [list $run]] {
        set hit 0
        foreach e $declared { if {[unmet::covers $e $v]} { set hit 1; break } }
        if {!$hit} {
            lappend out [format "unlisted: %s at %s = %s (limit %s) fails: %s" [dict get $v what] [dict get $v cond] \
                [dict get $v value] [dict get $v limit] [dict get $v note]]
        }
    }
    set twin ""
    foreach r [unmet::results $root] {
        set c [dict get $r meta]
        set same 1
        foreach k {lab kit form view options} { if {[dict get $c $k] ne [dict get $m $k]} { set same 0 } }
        if {$same} { set twin $r; break }
    }
    if {$twin eq ""} {
        if {$need_twin} { lappend out "no committed result of [dict get $m lab] [dict get $m kit] ([dict get $m form], [dict get $m view], [dict get $m options]) to compare with" }
        return $out
    }
    set a [unmet::verdict_keys $run [dict get $m kit]]
    set b [unmet::verdict_keys $twin [dict get $m kit]]
    if {$a ne $b} {
        set ia [lsort $a]; set ib [lsort $b]
        foreach k $ia { if {$k ni $ib} { lappend out "stale committed result [unmet::rel [dict get $twin file]]: this run has '$k'" } }
        foreach k $ib { if {$k ni $ia} { lappend out "stale committed result [unmet::rel [dict get $twin file]]: it has '$k', this run does not" } }
    }
    lappend out {*}[unmet::figure_problems $run $twin]
    # the report beside the verdicts (a lab's report.md, or the .md of the same name
    # of a committed result): its figures too
    set run_md [file join [file dirname $tsv] report.md]
    if {![file exists $run_md]} { set run_md [file rootname $tsv].md }
    set twin_md [file rootname [dict get $twin file]].md
    if {![file exists $run_md]} {
        lappend out "no report beside [unmet::rel $tsv] to hold to the committed report [unmet::rel $twin_md]"
    } else {
        foreach p [unmet::report_problems $run_md $twin_md] {
            lappend out "report figure moved from the committed report [unmet::rel $twin_md]: $p"
        }
    }
    return $out
}

# ---------------------------------------------------------------- the report
# The report a rerun writes (report.md beside its verdicts) against the committed
# one, line for line: the same words, and each number held like a figure (within
# rerun_rel, or one unit of its last printed digit where it has decimals: a rerun
# on another machine may round the other way). Left out is what describes the run
# rather than the design: times (a number with the unit s, CPU-s, min or h; a table
# column headed seconds, wall or CPU), dates, build folders, the count of parallel
# processes or RP_JOBS, and how many chips a run simulated or kept from an earlier
# one. Returns the problems, one a line.
proc unmet::report_problems {run_md committed_md} {
    if {![file exists $committed_md]} { return [list "no committed report [unmet::rel $committed_md]"] }
    set a [unmet::report_lines [rp::read_file $run_md]]
    set b [unmet::report_lines [rp::read_file $committed_md]]
    set out {}
    if {[llength $a] != [llength $b]} {
        lappend out "this run's report has [llength $a] lines, the committed [llength $b]"
    }
    set n [expr {min([llength $a], [llength $b])}]
    for {set i 0} {$i < $n} {incr i} {
        set p [unmet::line_moved [lindex $a $i] [lindex $b $i]]
        if {$p ne ""} { lappend out "line [expr {$i + 1}]: $p" }
        if {[llength $out] >= 5} { lappend out "(and perhaps more)"; return $out }
    }
    return $out
}

# A report's lines with what describes the run masked (see report_problems).
proc unmet::report_lines {text} {
    set out {}
    set masked {}
    foreach line [split [string trimright $text \n] \n] {
        # a table's head names the columns of time that its rows carry (a cell's
        # own bar is written \|)
        set line [string map [list "\\|" "\u2016"] $line]
        if {[regexp {^\|.*\|\s*$} $line]} {
            set cells [lrange [split $line |] 1 end-1]
            if {[string match {*---*} $line]} {
            } elseif {![regexp {^\|\s*[-0-9.]} $line] && [regexp -nocase {seconds|wall|cpu|\(s\)} $line]} {
                set masked {}
                set k 0
                foreach c $cells { if {[regexp -nocase {seconds|wall|cpu|\(s\)} $c]} { lappend masked $k }; incr k }
            } elseif {[llength $masked]} {
                foreach k $masked { if {$k < [llength $cells]} { lset cells $k " T " } }
                set line "|[join $cells |]|"
            }
        } else {
            set masked {}
        }
        regsub -all {build/[^ )`|,;]*} $line {build/…} line
        regsub -all {\d{4}-\d\d-\d\d( \d\d:\d\d(:\d\d)?)?} $line DATE line
        regsub -all {[0-9][0-9.,]*\s?(s|CPU-s|CPU s|min|h)\M} $line T line
        regsub -all {\d+ (parallel|processes)} $line {P \1} line
        regsub -all {on \d+ process} $line {on P process} line
        regsub -all {RP_JOBS=\d+} $line RP_JOBS=P line
        regsub -all {\d+ simulated, \d+ kept from an earlier run} $line {N simulated, N kept} line
        regsub -all {in \d+ run\(s\)} $line {in N run(s)} line
        lappend out $line
    }
    return $out
}

# "" when a line of a rerun's report gives the committed line's words and numbers.
proc unmet::line_moved {a b} {
    variable rerun_rel
    set num {[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?}
    set wa [regsub -all $num $a #]
    set wb [regsub -all $num $b #]
    if {$wa ne $wb} { return "this run '$a', committed '$b'" }
    foreach x [regexp -all -inline $num $a] y [regexp -all -inline $num $b] {
        if {$x eq $y} continue
        set tol [expr {$rerun_rel * max(abs(double($x)), abs(double($y)))}]
        if {[regexp {\.(\d*)(?:[eE]([-+]?\d+))?$} $y -> dec ex]} {
            set tol [expr {max($tol, pow(10, ($ex eq "" ? 0 : $ex) - [string length $dec]))}]
        }
        if {abs(double($x) - double($y)) > $tol * (1 + 1e-9)} {
            return "$x where the committed report has $y: '$b'"
        }
    }
    return ""
}

# The figures of a run that moved from its committed twin: each verdict of the run
# is paired with the committed one of the same row, figure and condition (in order,
# where several share them); its number (the x column) is held to the committed one
# within rerun_rel; a verdict with no number, its printed value, exactly. A figure
# that is a number on one side only (NaN, missing) is never the same.
proc unmet::figure_problems {run twin} {
    set left [dict create]
    foreach v [dict get $twin verdicts] { dict lappend left [unmet::figure_key $v] $v }
    set out {}
    foreach v [dict get $run verdicts] {
        set k [unmet::figure_key $v]
        # a verdict the committed result lacks is named by check_run (stale)
        if {![dict exists $left $k] || [llength [dict get $left $k]] == 0} continue
        set c [lindex [dict get $left $k] 0]
        dict set left $k [lrange [dict get $left $k] 1 end]
        set p [unmet::figure_moved $v $c]
        if {$p ne ""} {
            lappend out "figure moved from the committed result [unmet::rel [dict get $twin file]]: [dict get $v what] at [dict get $v cond]: $p"
        }
    }
    return $out
}

proc unmet::figure_key {v} { format "%s | %s | %s" [dict get $v row] [dict get $v what] [dict get $v cond] }
proc unmet::finite {x} { expr {![catch {rp::number figure $x}]} }

# "" when a rerun's verdict v gives the committed verdict c's figure, else how the two differ.
proc unmet::figure_moved {v c} {
    variable rerun_rel
    set xv [dict get $v x]
    set xc [dict get $c x]
    set nv [unmet::finite $xv]
    set nc [unmet::finite $xc]
    if {$nv && $nc} {
        set d [expr {abs($xv - $xc)}]
        if {$d <= $rerun_rel * max(abs($xv), abs($xc))} { return "" }
        set by [expr {$xc != 0 ? [format "%+.3g %% from it" [expr {100.0 * ($xv - $xc) / abs($xc)}]] : "committed 0"}]
        return [format "this run %s (%s), committed %s (%s), %s; a rerun repeats within %g %%" \
            [dict get $v value] $xv [dict get $c value] $xc $by [expr {100 * $rerun_rel}]]
    }
    if {$nv != $nc} {
        return "this run '[dict get $v value]' ($xv), committed '[dict get $c value]' ($xc): a number on one side only"
    }
    if {[dict get $v value] eq [dict get $c value]} { return "" }
    return "this run '[dict get $v value]', committed '[dict get $c value]'"
}

# PASS/FAIL per figure (row, what, cond), regraded: what a rerun must reproduce.
proc unmet::verdict_keys {r kit} {
    lsort [lmap v [dict get $r verdicts] {
        set w [expr {[dict get $v reported] ? "REPORTED" : ([unmet::regrade $v $kit] ? "PASS" : "FAIL")}]
        format "%s %s | %s | %s" $w [dict get $v row] [dict get $v what] [dict get $v cond]
    }]
}

# A CI run of a lab as a test sees it: "as committed" when the lab ran to its
# verdicts (exit 0 with no failure, or 1 with failures), every failure is on the
# unmet list and every verdict is the committed one; else the problems, one a line.
proc unmet::judge_run {rc tsv} {
    if {![file exists $tsv]} { return "no verdicts written (exit $rc)" }
    set out [unmet::check_run $tsv]
    set n [llength [unmet::failures [list [unmet::read_tsv $tsv]]]]
    set e [unmet::exit_problem $rc $n]
    if {$e ne ""} { lappend out $e }
    expr {[llength $out] ? [join $out \n] : "as committed"}
}

# A lab that ran to its verdicts exits 0 with no failing verdict and 1 with one
# or more (rp::lab_finish, verdict::exit_code): "" when rc says so, else the problem.
proc unmet::exit_problem {rc failing} {
    if {($rc == 0 && $failing == 0) || ($rc == 1 && $failing > 0)} { return "" }
    return "the lab exited $rc with $failing failing verdicts"
}
