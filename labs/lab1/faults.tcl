# Lab 1 planted faults: defective designs handed to the Lab 1 grader.
fault::declare lab1_missized_stage {
    lab    lab1
    ci     {sky130A}
    what   "key device mis-sized: the 4T stage's inverter PMOS M1 made 20x wider"
    design {cell stage4t edit {resize M1 20}}
    args   {CONDS=typical}
    expect {row f_osc_hz}
}
