# Lab 3 planted faults: defective RO pairs handed to the Lab 3 grader (short form).
#
# 1. The two rings are not matched: ring B is supplied through the PMOS of an
#    inverter (its input tied low) instead of straight from the rail, a mis-sized
#    supply device in series with one ring only. Ring B runs slower on every chip
#    and challenge, so ring A always wins: uniformity far from 50 %. Every bit is 1
#    on any sample: chips 0-2 (CHIPS=3) x the short form's 3 challenges give 9 bits,
#    uniformity 100 %, far outside the 40-60 % row.
fault::declare lab3_ring_b_weak_supply {
    lab    lab3
    ci     {ihp-sg13g2}
    what   "pair not matched: ring B supplied through an inverter's PMOS (mis-sized supply device)"
    args   {CONDITIONS=nominal CHIPS=3}
    design {cell puf_pair edit {subst {
        "{name=l9 lab=vdd}" "{name=l9 lab=vddb}"
        "E {}\n" "E {}\nC {inv.sym} 400 -500 0 0 {name=xsup}\nC {lab_pin.sym} 320 -520 0 0 {name=ls1 lab=vss}\nC {lab_pin.sym} 480 -520 0 1 {name=ls2 lab=vddb}\nC {lab_pin.sym} 480 -500 0 1 {name=ls3 lab=vdd}\nC {lab_pin.sym} 480 -480 0 1 {name=ls4 lab=vss}\n"
    }}}
    expect {row uniformity_pct}
}

# 2. The rings are not independent: outb is ring A's output through an inverter
#    and ring B's output is left unconnected. Both outputs carry one ring's
#    frequency; the response bits are then the sign of numerical noise, which can
#    look random (uniqueness and uniformity near 50 %): the grader's independence
#    check (median |Δf/f| far above the bench's timing floor) must catch it. With
#    one ring timed twice every bit's |Δf/f| is about zero: chips 0-2 (CHIPS=3) show it.
fault::declare lab3_one_ring_twice {
    lab    lab3
    what   "rings not independent: outb taken from ring A through an inverter"
    args   {CONDITIONS=nominal CHIPS=3}
    kits   {sky130A}
    design {cell puf_pair edit {subst {
        "{name=l8 lab=outb}" "{name=l8 lab=outb_nc}"
        "E {}\n" "E {}\nC {inv.sym} 400 -500 0 0 {name=xdup}\nC {lab_pin.sym} 320 -520 0 0 {name=lx1 lab=outa}\nC {lab_pin.sym} 480 -520 0 1 {name=lx2 lab=outb}\nC {lab_pin.sym} 480 -500 0 1 {name=lx3 lab=vdd}\nC {lab_pin.sym} 480 -480 0 1 {name=lx4 lab=vss}\n"
    }}}
    expect {what "ring independence*"}
}
