# Lab 2 stage bench: the 4T-XOR stage (paper 000, Fig. 5) as an inverter (C=1)
# and as a buffer (C=0). One ngspice run per process corner; inside it, each
# temperature and each mode:
#   DC   an unloaded stage, input swept 0..VDD: output at in=0 and at in=VDD
#        (the output levels) and the input where the output crosses VDD/2
#   tran a chain of four stages in the same mode driven by a pulse: the delay of
#        the second stage (driven by a stage, loaded by a stage, as in the ring),
#        output rising (tp_r) and falling (tp_f), at VDD/2
# C and C̄ are ideal bench sources here; in the ring they come from the drivers.
namespace eval stage {
    variable temps {-40 27 125}
    variable corners {tt ss ff}
    variable modes {inv buf}
    # a logic level is restored if it is within this fraction of VDD of its rail
    variable level_frac 0.10
}

proc stage::conditions {} {
    set out {}
    foreach c $stage::corners { foreach t $stage::temps { lappend out [list $c $t] } }
    return $out
}

proc stage::key {mode ti fig} { return ${mode}${ti}_$fig }

proc stage::deck {dut corner} {
    lassign $dut file cell pins
    set vdd [kit::vdd_v]
    set h [expr {$vdd / 2.0}]
    set lines [list "Vvdd vdd 0 $vdd" "Vc c 0 $vdd" "Vcb cb 0 0" "Vdc ind 0 0" \
        "Vin in 0 pulse(0 $vdd 0.3n 40p 40p 1.5n 3n)"]
    lappend lines [netlist::instance Xdc $cell $pins [dict create in ind c c cb cb out outd vdd vdd vss 0]]
    set prev in
    foreach x {X1 X2 X3 X4} node {a b d e} {
        lappend lines [netlist::instance $x $cell $pins [dict create in $prev c c cb cb out $node vdd vdd vss 0]]
        set prev $node
    }
    set keys {}
    foreach m $stage::modes {
        for {set ti 0} {$ti < [llength $stage::temps]} {incr ti} {
            foreach f {v0 v1 vm tpr tpf} { lappend keys [stage::key $m $ti $f] }
        }
    }
    set c ".control\n[spice::preset $keys]"
    foreach m $stage::modes {
        if {$m eq "inv"} {
            append c "alter vc dc=$vdd\nalter vcb dc=0\n"
        } else {
            append c "alter vc dc=0\nalter vcb dc=$vdd\n"
        }
        set ti 0
        foreach t $stage::temps {
            set k [list stage::key $m $ti]
            append c "option temp=$t\n"
            append c "tran 2p 3n\n"
            append c "meas tran [{*}$k tpr] trig v(a) val=$h cross=1 targ v(b) val=$h rise=1\n"
            append c "meas tran [{*}$k tpf] trig v(a) val=$h cross=2 targ v(b) val=$h fall=1\n"
            append c "dc vdc 0 $vdd [expr {$vdd / 200.0}]\n"
            append c "let [{*}$k v0] = v(outd)\[0\]\n"
            append c "let [{*}$k v1] = v(outd)\[length(v(outd)) - 1\]\n"
            append c "meas dc [{*}$k vm] when v(outd)=$h\n"
            incr ti
        }
    }
    append c [spice::emit $keys] [spice::end_marker] ".endc"
    lappend lines $c
    spice::deck "stage bench: $cell $corner" [dict create corner $corner temp_c 27] [list $file] [join $lines \n]
}

# Figures of one mode at one temperature from a corner's run:
# {v0 .. v1 .. vm .. tpr .. tpf ..}; a missing value is a named failure.
proc stage::figures {result mode temp} {
    set ti [lsearch $stage::temps $temp]
    set out {}
    foreach f {v0 v1 vm} { dict set out $f [spice::value $result [stage::key $mode $ti $f]] }
    foreach f {tpr tpf} {
        set v [spice::value $result [stage::key $mode $ti $f]]
        if {$v <= 0} { rp::fail MEAS_FAILED "$f = $v: the output edge came before the input edge" }
        dict set out $f $v
    }
    return $out
}

# Does the stage restore the logic levels of its mode? {ok text}
proc stage::levels_ok {mode figs} {
    set vdd [kit::vdd_v]
    set tol [expr {$stage::level_frac * $vdd}]
    set v0 [dict get $figs v0]
    set v1 [dict get $figs v1]
    if {$mode eq "inv"} {
        set ok [expr {$v0 >= $vdd - $tol && $v1 <= $tol}]
    } else {
        set ok [expr {$v0 <= $tol && $v1 >= $vdd - $tol}]
    }
    list $ok [format "%.3f / %.3f V" $v0 $v1]
}

proc stage::limit_text {mode} {
    set vdd [kit::vdd_v]
    set tol [expr {$stage::level_frac * $vdd}]
    if {$mode eq "inv"} { return [format "≥ %.2f / ≤ %.2f V" [expr {$vdd - $tol}] $tol] }
    format "≤ %.2f / ≥ %.2f V" $tol [expr {$vdd - $tol}]
}
