# Lab 1 planted faults: defective designs handed to the Lab 1 grader.
# The edge of this fault, the smallest widening of M1 a grader catches (it breaks
# the enabled-current row at ff/-40 °C/+10 % first, not f_osc), is found by
# labs/lab2/bisect.tcl and planted through Lab 2's grader (labs/lab2/faults.tcl,
# lab2_edge_inv_pmos_<kit>).
fault::declare lab1_missized_stage {
    lab    lab1
    ci     {sky130A}
    what   "key device mis-sized: the 4T stage's inverter PMOS M1 made 20x wider"
    design {cell stage4t edit {resize M1 20}}
    args   {CONDS=typical}
    expect {row f_osc_hz}
}
