# Lab 8: the behavioural Verilog view of the pair (design/common/verilog/puf_pair_model.v)
# driven by Icarus Verilog with SPICE-measured frequencies.
#
#   lab8model::read_cases file       rows of a responses.tsv (chip challenge condition fA_hz fB_hz bit)
#   lab8model::window_ns cases k     the stated window: k / min|fA - fB| (ns), k >= 3 resolves all
#   lab8model::run dir cases window  one Icarus run of every case side by side, plus a
#                                    parity case (even challenge) and a disabled case;
#                                    returns {cases {{resp unres cnt_a cnt_b} ..} parity {..} disabled {..}}
#   lab8model::grade cases result window   -> {reproduced N resolved N required N mismatches {..}
#                                    missed {..} parity ok|.. disabled ok|..}
namespace eval lab8model {
    variable model [file join $::rp::root design common verilog puf_pair_model.v]
    variable margin 2
}

proc lab8model::read_cases {file {condition nominal}} {
    if {![file exists $file]} { rp::fail BAD_INPUT "frequency file $file not found" }
    set rows {}
    set lines [split [string trim [rp::read_file $file]] \n]
    set head [split [lindex $lines 0] \t]
    if {[lrange $head 0 5] ne {chip challenge condition fA_hz fB_hz bit}} {
        rp::fail BAD_INPUT "$file: header is not 'chip challenge condition fA_hz fB_hz bit'"
    }
    foreach l [lrange $lines 1 end] {
        lassign [split $l \t] chip ch cond fa fb bit
        if {$condition ne "" && $cond ne $condition} continue
        rp::number "$file: chip $chip challenge $ch: fA_hz" $fa -above 0
        rp::number "$file: chip $chip challenge $ch: fB_hz" $fb -above 0
        if {$bit ni {0 1}} { rp::fail BAD_INPUT "$file: chip $chip: bit '$bit' is not 0 or 1" }
        challenge::check $ch
        lappend rows [dict create chip $chip challenge $ch condition $cond fa $fa fb $fb bit $bit]
    }
    if {![llength $rows]} { rp::fail BAD_INPUT "$file: no rows at condition $condition" }
    return $rows
}

proc lab8model::min_df {cases} {
    set m Inf
    foreach c $cases {
        set d [expr {abs([dict get $c fa] - [dict get $c fb])}]
        if {$d < $m} { set m $d }
    }
    if {$m == 0} { rp::fail BAD_INPUT "a case has fA = fB exactly: no window resolves it" }
    return $m
}

# The stated window: k counts of the smallest difference (ns, rounded up to 1 ns).
proc lab8model::window_ns {cases {k 4}} {
    expr {ceil($k / [lab8model::min_df $cases] * 1e9)}
}

proc lab8model::vnum {x} { format %.6e $x }

proc lab8model::testbench {cases window_ns} {
    variable margin
    set t "`timescale 1ps/1fs\nmodule tb;\n"
    set n [llength $cases]
    append t "  wire \[$n+1:0\] done, resp, unres, bad;\n  wire \[31:0\] ca \[0:$n+1\];\n  wire \[31:0\] cb \[0:$n+1\];\n"
    append t "  reg start = 0;\n  reg en_on = 1, en_off = 0;\n"
    set k 0
    # phase: a fixed, case-dependent start phase (deterministic), so the counts are not
    # all aligned at zero phase
    foreach c $cases {
        set pa [format %.3f [expr {fmod(0.137 * ($k + 1), 1.0)}]]
        set pb [format %.3f [expr {fmod(0.611 * ($k + 1), 1.0)}]]
        append t "  puf_pair_model #(.FA_HZ([lab8model::vnum [dict get $c fa]]), .FB_HZ([lab8model::vnum [dict get $c fb]]),\
 .WINDOW_NS($window_ns), .PHASE_A($pa), .PHASE_B($pb), .MARGIN($margin))\n"
        append t "    u$k (.en(en_on), .ch(25'b[dict get $c challenge]), .start(start), .outa(), .outb(), .bad_ch(bad\[$k\]),\
 .busy(), .done(done\[$k\]), .resp(resp\[$k\]), .unresolved(unres\[$k\]), .cnt_a(ca\[$k\]), .cnt_b(cb\[$k\]));\n"
        incr k
    }
    # parity case: the first case's frequencies with an even-parity word (24 ones)
    set c0 [lindex $cases 0]
    foreach {name en word} [list parity en_on 1111111111111111111111110 disabled en_off [dict get $c0 challenge]] {
        append t "  puf_pair_model #(.FA_HZ([lab8model::vnum [dict get $c0 fa]]), .FB_HZ([lab8model::vnum [dict get $c0 fb]]), .WINDOW_NS($window_ns))\n"
        append t "    u_$name (.en($en), .ch(25'b$word), .start(start), .outa(), .outb(), .bad_ch(bad\[$k\]),\
 .busy(), .done(done\[$k\]), .resp(resp\[$k\]), .unresolved(unres\[$k\]), .cnt_a(ca\[$k\]), .cnt_b(cb\[$k\]));\n"
        incr k
    }
    append t "  integer i;\n  initial begin\n    #1000 start = 1;\n    #1000 start = 0;\n"
    append t "    #([expr {$window_ns * 1000.0}] + 10000);\n"
    append t "    for (i = 0; i < $k; i = i + 1)\n"
    append t "      \$display(\"@RP8 %0d %b %b %b %b %0d %0d\", i, done\[i\], resp\[i\], unres\[i\], bad\[i\], ca\[i\], cb\[i\]);\n"
    append t "    \$display(\"@RP8END\");\n    \$finish;\n  end\nendmodule\n"
    return $t
}

proc lab8model::run {dir cases window_ns} {
    variable model
    rp::need_tool iverilog
    rp::need_tool vvp
    file mkdir $dir
    set tb [file join $dir tb.v]
    rp::write_file $tb [lab8model::testbench $cases $window_ns]
    set vvp [file join $dir tb.vvp]
    if {[catch {exec iverilog -g2012 -o $vvp $model $tb 2>@1} msg]} { rp::fail SIM_ERROR "iverilog: $msg" }
    if {[catch {exec timeout 600 vvp -n $vvp 2>@1} out]} { rp::fail SIM_ERROR "vvp: $out" }
    rp::write_file [file join $dir vvp.log] $out
    if {[string first @RP8END $out] < 0} { rp::fail SIM_ERROR "vvp ended without @RP8END" }
    set rows {}
    foreach l [split $out \n] {
        if {[lindex $l 0] eq "@RP8"} {
            lassign [lrange $l 1 end] i done resp unres bad ca cb
            lappend rows [dict create done $done resp $resp unres $unres bad $bad ca $ca cb $cb]
        }
    }
    set n [llength $cases]
    if {[llength $rows] != $n + 2} { rp::fail SIM_ERROR "vvp printed [llength $rows] rows, expected [expr {$n + 2}]" }
    dict create cases [lrange $rows 0 $n-1] parity [lindex $rows $n] disabled [lindex $rows $n+1]
}

# Grade: every case whose difference the window must resolve (|dF| T >= MARGIN + 1) is
# resolved and equal to its SPICE bit; every case it cannot resolve (|dF| T < MARGIN - 1)
# is reported unresolved; a resolved bit is never wrong.
proc lab8model::grade {cases result window_ns} {
    variable margin
    set T [expr {$window_ns * 1e-9}]
    set out [dict create reproduced 0 resolved 0 required 0 mismatches {} missed {} unreported {}]
    foreach c $cases r [dict get $result cases] {
        set dft [expr {abs([dict get $c fa] - [dict get $c fb]) * $T}]
        set id "chip [dict get $c chip] [dict get $c challenge]"
        if {[dict get $r done] ne "1"} { dict lappend out mismatches "$id: no response"; continue }
        if {$dft >= $margin + 1} { dict incr out required }
        if {[dict get $r unres] eq "1"} {
            if {$dft >= $margin + 1} { dict lappend out missed "$id: unresolved, |dF|T = [format %.2f $dft]" }
            continue
        }
        if {$dft < $margin - 1} { dict lappend out unreported "$id: resolved with |dF|T = [format %.2f $dft]" }
        dict incr out resolved
        if {[dict get $r resp] eq [dict get $c bit]} {
            dict incr out reproduced
        } else {
            dict lappend out mismatches "$id: model [dict get $r resp], SPICE [dict get $c bit]"
        }
    }
    set p [dict get $result parity]
    dict set out parity [expr {[dict get $p bad] eq "1" && [dict get $p done] eq "0" && [dict get $p ca] == 0 ? "ok" : "even word not refused: $p"}]
    set d [dict get $result disabled]
    dict set out disabled [expr {[dict get $d done] eq "0" && [dict get $d ca] == 0 && [dict get $d cb] == 0 ? "ok" : "disabled pair answered: $d"}]
    return $out
}
