# Lab 8 planted faults: defective views and inputs handed to the Lab 8 grader. Each
# names the check that must fail.

# The LEF loses a pin (outb): the hand-over abstract no longer matches the layout or
# the symbol. Only the LEF checks run against it (CACE=0 keeps the run short).
fault::declare lab8_lef_missing_pin {
    lab    lab8
    ci     {ihp-sg13g2}
    what   "LEF view without the outb pin"
    args   {LEF_EDIT=drop:outb CACE=0}
    expect {what "LEF pins = symbol pins"}
}

# A LEF pin renamed (outa -> out_a): a symbol/LEF pin mismatch.
fault::declare lab8_lef_renamed_pin {
    lab    lab8
    what   "LEF pin outa renamed out_a (symbol/LEF mismatch)"
    kits   {sky130A}
    args   {LEF_EDIT=rename:outa:out_a CACE=0}
    expect {what "LEF pins = layout ports"}
}

# A counting window too short to resolve the pairs: half a count of the smallest
# frequency difference. The model must report the unresolved bits, and the lab's
# check that every Lab 3 bit is reproduced at the stated window must fail.
fault::declare lab8_window_too_short {
    lab    lab8
    ci     {sky130A}
    what   "stated counting window of 0.5/min|fA - fB| (too short to resolve the closest pair)"
    args   {WINDOW_K=0.5 CACE=0}
    expect {what "Verilog bits = SPICE bits"}
}

# The layout handed over with a short (Lab 6a's shorted-net edit: ch[3] and ch[4]
# bridged in metal3): the CACE datasheet's netgen LVS must fail.
fault::declare lab8_cace_lvs_short {
    lab    lab8
    ci     {ihp-sg13g2}
    what   "layout with ch[3] and ch[4] shorted, checked by the CACE datasheet"
    args   {CACE=layout}
    design {cell puf_pair edit {layout {
        lassign [lay::anchor line_ch\[3\]] a1 b1 a2 b2
        lassign [lay::anchor line_ch\[4\]] c1 d1 c2 d2
        set y [expr {$b2 - [lay::r pair_margin] / 2.0}]
        set w [lay::r m3_w]
        lay::rect m3 [expr {min($a1, $c1)}] [expr {$y - $w/2}] [expr {max($a2, $c2)}] [expr {$y + $w/2}]
    }}}
    expect {what "CACE netgen LVS"}
}

# Key device mis-sized in the block's schematic (Lab 2's fault, handed to Lab 8): the
# 4T stage's pass NMOS M4 made 20x wider in both rings of the pair. The rings slow to
# about a third, under the f_osc row's 100 MHz: the CACE datasheet's electrical
# parameters (DUT netlisted from the edited schematic) must fail f_osc. Only the
# typical electrical parameter runs (CACE=schematic CACE_PARAMS=pair_typ, no cross-check)
# to keep the run short.
fault::declare lab8_cace_slow_pair {
    lab    lab8
    ci     {sky130A}
    what   "pass NMOS M4 of the 4T stage 20x wider in the pair's schematic, checked by the CACE datasheet"
    args   {CACE=schematic CACE_PARAMS=pair_typ XCHECK=0}
    design {cell stage4t edit {resize M4 20}}
    expect {what "CACE f_osc, ring A"}
}
