# Lab 5 planted faults: defective supply plans handed to the Lab 5 grader.

# The aggressor's rail merged with the PUF rail (tests/cases/lab5_plan_merged.tcl):
# the pair's vdd/vss pins strapped to the standard-cell rail at its tap, 100 µm
# before the aggressor, its own rail removed, the decap kept. It must break the
# added-flips row. The measured figures (labs/lab5/results/) show what the physics
# gives: the pair has one supply tap, so the aggressor moves both rings together and
# the pair's ratio only through the mismatch of their pushing.
fault::declare lab5_merged_rail {
    lab    lab5
    what   "the aggressor's rail merged with the PUF rail (PLAN=tests/cases/lab5_plan_merged.tcl)"
    args   {PLAN=tests/cases/lab5_plan_merged.tcl}
    expect {row flips_aggressor_pct}
}
