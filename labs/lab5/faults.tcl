# Lab 5 planted faults: defective supply plans handed to the Lab 5 grader.

# The aggressor's rail merged with the PUF rail (tests/cases/lab5_plan_merged.tcl):
# the pair's vdd/vss pins strapped to the standard-cell rail at its tap, 100 µm
# before the aggressor, its own rail removed, the decap kept. The brief expects it to
# break the added-flips row; the physics of this pair says it does not, and the bench
# is not tuned to make it: the pair has one supply tap, so the aggressor moves both
# rings together and their ratio only through the mismatch of their pushing
# (labs/lab5/README.md, "Planted fault"; numbers in labs/lab5/results/). The fault
# run must therefore measure the row and pass it ('holds'): should the bench ever
# show flips here, make faults fails and the README's claim must be revisited.
# PARTS=plan runs only the population configurations the row is computed from
# (enrolment, plan with the aggressor off and on): the shared rail and the rail bench
# do not depend on the plan and are measured by the reference run (tests/lab5.test).
# CHIPS=2: the first two of the short form's four chips; with two bits a single
# added flip already puts the row's whole range outside the figure's interval, so
# the fault still fails make faults on any flip, at half the simulation.
fault::declare lab5_merged_rail {
    lab    lab5
    what   "the aggressor's rail merged with the PUF rail (PLAN=tests/cases/lab5_plan_merged.tcl)"
    args   {PLAN=tests/cases/lab5_plan_merged.tcl PARTS=plan CHIPS=2}
    expect {holds flips_aggressor_pct}
}
