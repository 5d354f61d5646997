# Lab 5 planted faults: defective supply plans handed to the Lab 5 grader.

# The aggressor's rail merged with the PUF rail (tests/cases/lab5_plan_merged.tcl):
# the pair's vdd/vss pins strapped to the standard-cell rail at its tap, 100 µm
# before the aggressor, its own rail removed, the decap kept. The brief expects it to
# break the added-flips row. This grader does not catch it yet, and the bench is not
# tuned to make it: the pair has one supply tap, so the aggressor moves both rings
# together and their ratio only through the mismatch of their pushing
# (labs/lab5/README.md, "Planted fault"; numbers in labs/lab5/results/). The fault
# stands on the unmet list (spec/unmet.tcl) until a bench or a design shows the
# flips the brief expects; make faults plants it all the same and fails the day it
# is caught while still listed.
# PARTS=plan runs only the population configurations the row is computed from
# (enrolment, plan with the aggressor off and on): the shared rail and the rail bench
# do not depend on the plan and are measured by the reference run (tests/lab5.test).
# CHIPS=2: the first two of the short form's four chips (one added flip of two bits
# already breaks the row).
fault::declare lab5_merged_rail {
    lab    lab5
    what   "the aggressor's rail merged with the PUF rail (PLAN=tests/cases/lab5_plan_merged.tcl)"
    args   {PLAN=tests/cases/lab5_plan_merged.tcl PARTS=plan CHIPS=2}
    expect {row flips_aggressor_pct}
}
