# Lab 2: the edge of a planted resize fault. The gross faults make a stage
# device 20x wider (labs/lab1/faults.tcl, labs/lab2/faults.tcl); this finds, by
# bisection, the smallest widening of the same device that the grader catches:
# a row of the ring (f_osc_hz, i_enabled_a) fails at a graded condition of the
# short form. Each step is a fault of its own (fault::make_design with
# {resize DEVICE FACTOR} on a copy of the reference stage) handed to the lab's
# own grader, exactly as `make faults` hands it.
#
#   tclsh labs/lab2/bisect.tcl KIT=sky130A DEVICE=M4 [TO=20] [STEP=1.02]
#                              [CHALLENGE=<word>] [CONFIRM=0|1]
#
# Factors lie on a geometric grid from 1 (the reference) to TO, TO^(k/N) with N
# the fewest steps of at most STEP each, rounded to 4 significant digits (the
# number written into the schematic is the number printed). The bracket starts
# at {1, TO}: both ends are run and must pass and fail. It ends when its two
# factors are neighbours on the grid (within STEP).
#
# CHALLENGE (a word, or its id in the lab's set: 17a, 21a, ...): the word that
# bounds the row the device breaks first. By default the short form's slowest
# word (17a, the LFSR's first with the fewest ones), which the short form grades
# at ss/125 °C/-10 %, where a widened device pulls f_osc under the row (the pass
# NMOS M4); a device that raises the enabled current first (the inverter PMOS M1)
# is bound by the short form's most-current word, 21a at ff/-40 °C/+10 %. One word
# is the lab's one-challenge form (the 4T ring at the three graded conditions and
# its idle bench), far cheaper than the short form. CONFIRM=1 then runs the whole
# short form (every word, CACE skipped) at both ends of the final bracket: the
# inside factor must pass the rows and the outside one fail, as in the one-word
# form; if not, the word was not the bound and the script exits 1.
#
# Prints each step (factor, width, f_osc and I_enabled at each condition, the
# verdict, CPU seconds) and writes build/<kit>/lab2/bisect_<device>/bisect_<N>ones.tsv
# (N: the word's number of ones).
source [file join [file dirname [info script]] .. .. lib rp.tcl]
source [file join [file dirname [info script]] lab.tcl]

namespace eval bisect {
    # the rows a widened stage device can break
    variable rows {f_osc_hz i_enabled_a}
}

# The grid: factors TO^(k/N), k = 0..N, 4 significant digits.
proc bisect::grid {to step} {
    set n [expr {int(ceil(log($to) / log($step) - 1e-9))}]
    set out {}
    for {set k 0} {$k <= $n} {incr k} {
        lappend out [format %.4g [expr {pow($to, double($k) / $n)}]]
    }
    return $out
}

# Width of DEVICE in the reference stage, as written in the schematic.
proc bisect::width {device} {
    set text [rp::read_file [netlist::reference_sch stage4t]]
    set at [string first "name=$device\n" $text]
    if {$at < 0} { set at [string first "name=$device " $text] }
    if {$at < 0 || ![regexp -start $at {\m[Ww]=([0-9.]+)} $text -> w]} {
        rp::fail BAD_INPUT "no device $device with a width in stage4t"
    }
    return $w
}

# One step: plant the resize, run the grader, read its verdicts. Returns a dict
# {factor rc caught {row ..} figs {cond {f_osc_hz .. i_enabled_a ..}} cpu ..}:
# caught lists the rows of bisect::rows that the fault machinery counts as
# failed (failures of the reference itself, on the unmet list, excluded).
proc bisect::step {kit device factor form args} {
    variable rows
    set tag [string map {. p} $factor]
    set run bisect_${device}_${tag}_$form
    set design [dict create cell stage4t edit [list resize $device $factor]]
    set sch [fault::make_design $design [rp::build_dir $kit lab2 bisect_$device design_$tag]]
    set tsv [file join $::rp::root build $kit lab2 $run verdicts.tsv]
    file delete -force $tsv
    set cmd [list {*}[rp::timer_prefix] [info nameofexecutable] [file join $::rp::root labs lab2 lab.tcl] \
        KIT=$kit RUN=$run DESIGN=$sch {*}$args]
    set log [file join $::rp::root build $kit lab2 $run.log]
    set rc [catch {exec {*}$cmd >& $log}]
    lassign [rp::split_time [rp::read_file $log]] text cpu
    if {![file exists $tsv]} { rp::fail SIM_ERROR "factor $factor: the grader wrote no verdicts (see $log)" }
    set declared [unmet::load_declared]
    set committed [unmet::results]
    set caught {}
    foreach row $rows {
        if {$rc != 0 && [fault::caught $tsv [list row $row] $declared $committed]} { lappend caught $row }
    }
    # the figures of the 4T ring: per condition the lowest f_osc and the highest
    # current over the words run (a named failure in place of a number)
    set figs [dict create]
    foreach v [dict get [unmet::read_tsv $tsv] verdicts] {
        if {[dict get $v row] ni $rows || ![string match ring4t* [dict get $v what]]} continue
        set c [dict get $v cond]
        set r [dict get $v row]
        set x [dict get $v x]
        if {![string is double -strict $x]} { set x [dict get $v value] }
        if {[dict exists $figs $c $r]} { set x [bisect::bound $r [dict get $figs $c $r] $x] }
        dict set figs $c $r $x
    }
    dict create factor $factor rc $rc caught $caught figs $figs cpu $cpu run $run
}

# The 4T ring's figure of a row at a condition over the words run: of the figure
# so far (old) and one more word's (x), the lowest f_osc, the highest current; a
# named failure in place of a number stands, the first one kept.
proc bisect::bound {row old x} {
    if {![string is double -strict $old]} { return $old }
    if {![string is double -strict $x]} { return $x }
    expr {$row eq "f_osc_hz" ? min($old, $x) : max($old, $x)}
}

# A figure to 4 digits (an edge step moves it by well under 1 %), or its failure name.
proc bisect::fig {x unit} {
    if {![string is double -strict $x]} { return $x }
    foreach {e p} {1e6 M 1 "" 1e-3 m 1e-6 µ 1e-9 n} {
        if {abs($x) >= $e} break
    }
    format "%.4g %s%s" [expr {$x / $e}] $p $unit
}

# One printed line per step.
proc bisect::line {dev w s} {
    set parts {}
    dict for {c f} [dict get $s figs] {
        set fo [expr {[dict exists $f f_osc_hz] ? [bisect::fig [dict get $f f_osc_hz] Hz] : "-"}]
        set ie [expr {[dict exists $f i_enabled_a] ? [bisect::fig [dict get $f i_enabled_a] A] : "-"}]
        lappend parts "$c $fo $ie"
    }
    set verdict [expr {[llength [dict get $s caught]] ? "FAIL [join [dict get $s caught] ,]" : "PASS"}]
    set cpu [dict get $s cpu]
    format "%-6s x%-7s W=%-8s %-8s %s  (%s CPU-s)" $dev [dict get $s factor] \
        [format %g [expr {$w * [dict get $s factor]}]] $verdict [join $parts {; }] \
        [expr {$cpu eq "" ? "?" : [format %.0f $cpu]}]
}

# Print a step and add its rows to the table in linesvar (form: "one" or "short").
proc bisect::record {linesvar kit dev w s {form one}} {
    upvar 1 $linesvar lines
    rp::say [expr {$form eq "one" ? "" : "  "}][bisect::line $dev $w $s]
    set verdict [expr {[llength [dict get $s caught]] ? "FAIL" : "PASS"}]
    dict for {c f} [dict get $s figs] {
        set row [list $kit $dev $form [dict get $s factor] [format %g [expr {$w * [dict get $s factor]}]] $verdict $c]
        foreach r {f_osc_hz i_enabled_a} { lappend row [expr {[dict exists $f $r] ? [dict get $f $r] : "-"}] }
        lappend lines [join [lappend row [dict get $s cpu]] \t]
    }
}

proc bisect::run {opts} {
    set kit [kit::load [dict get $opts KIT]]
    spec::load
    set dev [dict get $opts DEVICE]
    set to [dict get $opts TO]
    set stepr [dict get $opts STEP]
    rp::number "TO (the widest factor)" $to -above 1
    rp::number "STEP (the grid's ratio)" $stepr -above 1
    set word [dict get $opts CHALLENGE]
    if {$word eq ""} { set word [lindex [lab2::challenges short] 0 1] }
    # a word of the lab's set by its id (17a, 21a, ...)
    foreach c [lab2::challenges full] { if {[lindex $c 0] eq $word} { set word [lindex $c 1] } }
    challenge::check $word
    set w [bisect::width $dev]
    set g [bisect::grid $to $stepr]
    set out [rp::build_dir $kit lab2 bisect_$dev]
    rp::say "Bisection on $kit: stage4t $dev (W = $w), factors 1 .. $to on [expr {[llength $g] - 1}] geometric steps\
of [format %.4f [expr {pow($to, 1.0 / ([llength $g] - 1))}]], challenge $word ([challenge::ones $word] ones)"
    set lines [list "kit\tdevice\tform\tfactor\twidth\tverdict\tcond\tf_osc_hz\ti_enabled_a\tcpu_s"]
    # the ends of the grid first: the reference must pass, TO must be caught
    set lo 0
    set hi [expr {[llength $g] - 1}]
    foreach k [list $lo $hi] {
        set s [bisect::step $kit $dev [lindex $g $k] one CHALLENGE=$word]
        dict set steps $k $s
        bisect::record lines $kit $dev $w $s
    }
    if {[llength [dict get $steps $lo caught]]} { rp::fail BAD_INPUT "the reference (factor 1) already fails a ring row: no edge to find" }
    if {![llength [dict get $steps $hi caught]]} { rp::fail BAD_INPUT "factor $to is not caught: widen TO" }
    # halve the bracket on the grid (geometric bisection) until its ends are neighbours
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        set s [bisect::step $kit $dev [lindex $g $mid] one CHALLENGE=$word]
        dict set steps $mid $s
        bisect::record lines $kit $dev $w $s
        if {[llength [dict get $s caught]]} { set hi $mid } else { set lo $mid }
    }
    set fin [lindex $g $lo]
    set fout [lindex $g $hi]
    rp::say "Edge on $kit, $dev: x$fin passes (W = [format %g [expr {$w * $fin}]]), x$fout is caught (W = [format %g [expr {$w * $fout}]]): [join [dict get $steps $hi caught] ,]"
    set rc 0
    if {[dict get $opts CONFIRM]} {
        rp::say "Short form (every word, CACE skipped) at both ends of the bracket:"
        foreach f [list $fin $fout] want {0 1} {
            set s [bisect::step $kit $dev $f short FORM=short CACE=0]
            bisect::record lines $kit $dev $w $s short
            if {([llength [dict get $s caught]] > 0) != $want} {
                rp::say "  the short form disagrees with the one-word form at x$f: another word bounds the row"
                set rc 1
            }
        }
    }
    rp::write_file [file join $out bisect_[challenge::ones $word]ones.tsv] [join $lines \n]\n
    return $rc
}

if {[file normalize [info script]] ne [file normalize $::argv0]} return
rp::main {
    set opts [rp::options $argv {KIT sky130A DEVICE M4 TO 20 STEP 1.02 CHALLENGE "" CONFIRM 0}]
    exit [bisect::run $opts]
}
