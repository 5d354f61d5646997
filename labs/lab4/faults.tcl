# Lab 4 planted faults: defective designs handed to the Lab 4 grader.

# The header removed from the gated ring: its instance deleted and the virtual
# rail tied to VDD (every vvdd label renamed vdd). The ring then has no way to
# stop: en = 0 leaves it powered, its operating point sits at the inverters'
# switching point and every stage PMOS sees about VDD/2, far above the idle
# |VGS| row's 50 mV. Part 1 of the grader is what must catch it (AGING=0 keeps
# the CI run short; the aged population does not take part in that verdict; and
# RINGS=ring_gated reads the idle state of the ring the fault is in, nothing else).
# (Built with list: the schematic text to replace holds unbalanced braces.)
fault::declare lab4_header_removed [dict create \
    lab    lab4 \
    what   "the header removed from the gated ring (rail tied to VDD)" \
    args   {AGING=0 RINGS=ring_gated} \
    design [dict create cell ring_gated edit [list subst [list \
        "C {header.sym} 0 0 0 0 {name=xh}" \
        "T {header removed: the rail is tied to VDD (planted fault)} 0 -60 0 0 0.2 0.2 {}" \
        "lab=vvdd\}" "lab=vdd\}"]]] \
    expect {row vgs_idle_v}]
