# Lab 2 planted faults: defective inputs and designs handed to the Lab 2 grader.

# A challenge with 24 inverting stages fed straight to the bench (the instructors'
# bypass of the parity rule): the ring cannot oscillate, and the simulation
# itself, not the parity check, must say so by name.
fault::declare lab2_24_inverters {
    lab    lab2
    what   "24-inverter challenge fed directly to the bench (BYPASS_PARITY=1)"
    args   {CHALLENGE=1111111111111111111111110 BYPASS_PARITY=1}
    expect {failure NO_OSCILLATION}
}

# The same even word without the bypass: refused by the parity rule before any
# simulation.
fault::declare lab2_even_parity_refused {
    lab    lab2
    what   "even-parity challenge (24 ones) given to the lab"
    args   {CHALLENGE=1111111111111111111111110}
    expect {failure BAD_INPUT}
}

# Key device mis-sized: the 4T stage's pass NMOS M4 (gate C̄) made 20x wider. Every
# ring node then carries 20x M4's diffusion and every C̄ line 20x its gate, so the
# ring slows to under a third: 89.5 MHz (SKY130) and 91.8 MHz (SG13G2) at tt against
# about 310 and 300 MHz, under the f_osc row's 100 MHz (on SG13G2 its gate tunnelling, held on in idle by
# C̄ = VDD, also breaks the idle row). Graded at the datasheet's challenge (the
# LFSR's first 19-ones word) in the lab's one-challenge form to keep CI short.
fault::declare lab2_missized_pass_nmos {
    lab    lab2
    ci     {ihp-sg13g2}
    what   "key device mis-sized: the 4T stage's pass NMOS M4 made 20x wider"
    args   {CHALLENGE=1010110011111111111100111}
    design {cell stage4t edit {resize M4 20}}
    expect {row f_osc_hz}
}

# The edge of the same faults: the smallest widening of the stage device that the
# grader catches, found by bisection (labs/lab2/bisect.tcl: factors on a geometric
# grid of 2 %, each step a fault handed to this grader; table in README.md
# section 6). A fault here sits one grid step past the edge, and the factor one
# step inside it passes every row the fault breaks: the reference's margin on
# that row. Each is graded at the one word that bounds its row in the short
# form: the pass NMOS M4 first pulls f_osc under 100 MHz at ss/125 °C/-10 % with
# the slowest word (17a); the inverter PMOS M1 first lifts the enabled current
# over 150 µA at ff/-40 °C/+10 % with the most-current word (21a), long before
# the ring slows out of the f_osc row. The short form gives the same verdicts at
# both factors. The edge differs per kit, so each kit has its own fault.

# M4 x8.239 on SKY130: 99.2 MHz at ss/125 °C/-10 % (17a). x8.078 passes: 100.3 MHz.
fault::declare lab2_edge_pass_nmos_sky130A {
    lab    lab2
    kits   {sky130A}
    what   "key device at the edge: the 4T stage's pass NMOS M4 made 8.239x wider (x8.078 passes)"
    args   {CHALLENGE=1011110111111111110000010}
    design {cell stage4t edit {resize M4 8.239}}
    expect {row f_osc_hz}
}

# M4 x8.74 on SG13G2: 99.3 MHz at ss/125 °C/-10 % (17a). x8.57 passes: 100.4 MHz.
fault::declare lab2_edge_pass_nmos_sg13g2 {
    lab    lab2
    kits   {ihp-sg13g2}
    what   "key device at the edge: the 4T stage's pass NMOS M4 made 8.74x wider (x8.57 passes)"
    args   {CHALLENGE=1011110111111111110000010}
    design {cell stage4t edit {resize M4 8.74}}
    expect {row f_osc_hz}
}

# M1 x1.637 on SKY130: 150.8 µA at ff/-40 °C/+10 % (21a). x1.605 passes: 149.9 µA.
# The reference draws 124.3 µA there: a margin of 60 % in M1's width.
fault::declare lab2_edge_inv_pmos_sky130A {
    lab    lab2
    kits   {sky130A}
    what   "key device at the edge: the 4T stage's inverter PMOS M1 made 1.637x wider (x1.605 passes)"
    args   {CHALLENGE=1011111011111111011110111}
    design {cell stage4t edit {resize M1 1.637}}
    expect {row i_enabled_a}
}

# M1 x4.133 on SG13G2: 150.4 µA at ff/-40 °C/+10 % (21a). x4.052 passes: 149.8 µA.
fault::declare lab2_edge_inv_pmos_sg13g2 {
    lab    lab2
    kits   {ihp-sg13g2}
    what   "key device at the edge: the 4T stage's inverter PMOS M1 made 4.133x wider (x4.052 passes)"
    args   {CHALLENGE=1011111011111111011110111}
    design {cell stage4t edit {resize M1 4.133}}
    expect {row i_enabled_a}
}
