# `make reference`, the README's first command, as a newcomer runs it: from the
# repository's root, no option, the default kit. It must run every lab's short
# form (and Lab 6's post-layout re-run) to its verdicts and exit 0: every failure
# on the unmet list, every run's verdicts the committed ones. Each run is then held
# to what its short form must show (tests/short_forms.tcl, the same expectations
# the lab tests hold the second kit's runs to): this file is where the default
# kit's short forms of Labs 1 to 5, 7, 8 and 6b are run in `make test` (Lab 6a's
# run stays in tests/lab6.test, whose LVS tolerance test reads its layout).
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. lib rp.tcl]
source [file join $::rp::root bin reference.tcl]
source [file join $::rp::root tests short_forms.tcl]

# The flow's one run in this file: {exit-status output}.
proc flow {} {
    global flow_run
    if {![info exists flow_run]} {
        # as typed in a shell: no setting of a make that runs this test reaches it
        set rc [catch {exec env -u MAKEFLAGS -u MFLAGS -u MAKEOVERRIDES -u MAKELEVEL \
            make -s -C $::rp::root reference 2>@1} out]
        set flow_run [list $rc $out]
        # the flow's table, always; its whole output when it failed
        set i [string first "\n== Reference flow," $out]
        puts [expr {$rc == 0 && $i >= 0 ? [string range $out $i+1 end] : $out}]
    }
    return $flow_run
}

# A lab's own output within the flow's: from its "##### label on" line to the next.
proc section {out label} {
    set from [string first "\n##### $label on " $out]
    if {$from < 0} { return "" }
    set to [string first "\n#####" $out $from+1]
    if {$to < 0} { set to [string first "\n== Reference flow," $out $from] }
    string range $out $from [expr {$to < 0 ? "end" : $to - 1}]
}

# The default kit: the Makefile's (the README's first command names none).
regexp -line {^KIT\s*\?=\s*(\S+)} [rp::read_file [file join $::rp::root Makefile]] -> kit
set runs [reference::runs $kit short]

test reference-make {make reference exits 0 with every run in its table, each passing or failing only on the unmet list} -body {
    lassign [flow] rc out
    set bad {}
    foreach r $runs {
        set label [lindex $r 0]
        if {![regexp -line "^$label +\\d+ +\\d+ +\\d+ +\\S+  (PASS|FAIL, all on the unmet list)\$" $out]} {
            lappend bad "$label: [lindex [regexp -inline -line "^$label +.*\$" $out] 0]"
        }
    }
    list $rc [regexp "== Reference flow, $kit, short form ==" $out] \
        [regexp {(\d+) runs, \d+ s wall, \d+ s CPU; 0 failed outside the unmet list} $out -> n] \
        [expr {$n == [llength $runs]}] $bad
} -result {0 1 1 1 {}}

foreach {label check} {lab1 lab1 lab2 lab2 lab4 lab4_verdicts lab4 lab4_report lab5 lab5 lab6b lab6b lab6b lab6b_mismatch lab7 lab7 lab8 lab8} {
    test reference-$check-$kit "make reference: $label's short form on $kit shows what its reference must ($check)" -body {
        lassign [flow] rc out
        set dir [file dirname [lindex [lsearch -inline -index 0 $runs $label] 3]]
        short::$check $kit $dir [section $out $label]
    } -result [short::expected $check]
}

# The case c-committed-figure: one committed figure edited in a copy of the committed
# results (Lab 1, the default kit, ring4t f_osc at the typical condition, 318 MHz
# written 418 MHz, its verdict left PASS). This flow's rerun of Lab 1 held to the copy
# fails, naming the figure, the committed and the rerun value; held to the committed
# results as they stand, it passes.
test reference-committed-figure "c-committed-figure: Lab 1's rerun on $kit is held to each committed figure: an edited one (418 MHz for 318 MHz) is named" -body {
    lassign [flow] rc out
    set run [file join [file dirname [lindex [lsearch -inline -index 0 $runs lab1] 3]] verdicts.tsv]
    set copy [rp::build_dir test committed_figure]
    file delete -force $copy
    file mkdir [file join $copy labs]
    foreach d [glob -directory [file join $::rp::root labs] -type d lab*] {
        if {[file isdirectory [file join $d results]]} {
            file mkdir [file join $copy labs [file tail $d]]
            file copy [file join $d results] [file join $copy labs [file tail $d] results]
        }
    }
    set edited 0
    foreach ext {tsv md} {
        set f [file join $copy labs lab1 results $kit.$ext]
        set t [rp::read_file $f]
        set lines [split $t \n]
        set i [lsearch -regexp $lines "^PASS\tf_osc_hz\tring4t f_osc_hz\t\[^\t\]+\ttt/27C/"]
        if {$ext eq "tsv" && $i >= 0} {
            set fields [split [lindex $lines $i] \t]
            set x [lindex $fields 6]
            lset fields 6 [expr {$x + 1e8}]
            lset fields 3 [format "%.0f MHz" [expr {($x + 1e8) / 1e6}]]
            lset lines $i [join $fields \t]
            incr edited
        }
        if {$ext eq "md"} {
            set j [lsearch -regexp $lines {^\| PASS \| ring4t f_osc_hz \| tt/27C/}]
            if {$j >= 0} { lset lines $j [regsub {\| (\d+) MHz \|} [lindex $lines $j] "| [format %.0f [expr {$x / 1e6 + 100}]] MHz |"]; incr edited }
        }
        rp::write_file $f [join $lines \n]
    }
    set p [unmet::check_run $run 1 $copy]
    set as_is [unmet::check_run $run 1]
    list $edited [llength $p] \
        [regexp {figure moved from the committed result \S+lab1/results/\S+\.tsv: ring4t f_osc_hz at tt/27C/\S+: this run (\d+) MHz \(\S+\), committed (\d+) MHz \(\S+\), -\d+\.?\d* % from it} [lindex $p 0] -> now was] \
        [expr {[info exists was] && $was - $now == 100}] \
        [regexp {report figure moved from the committed report \S+lab1/results/\S+\.md: line \d+: (\d+) where the committed report has (\d+): '\| PASS \| ring4t f_osc_hz \| tt/27C/} [lindex $p 1] -> rnow rwas] \
        [expr {[info exists rwas] && $rwas - $rnow == 100}] $as_is
} -result {2 2 1 1 1 1 {}}

cleanupTests
