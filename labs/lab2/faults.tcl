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
