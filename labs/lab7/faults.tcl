# Lab 7 planted faults: defective bitcells handed to the Lab 7 grader.
#
# The brief's fault: the 6T pull-down shrunk to a beta ratio of 1. The reference
# cell has beta = (W/L)PD / (W/L)PG = 2 on both kits (PD 0.84 um over PG 0.42 um on
# SKY130, 0.30 um over 0.15 um on SG13G2, one L), so halving the width of the
# pull-down M2 gives beta = 1 exactly on the q side. The read SNM row must fail
# (the mismatch population at the worst corner falls below the limit).
# The power-up study and the layout are not needed to catch it and are skipped, and
# so are the benches the row is not computed from (PARTS=snm: the Monte Carlo at tt,
# the write-trip population and the pattern test); the cell at every corner, which
# names the worst corner, and the Monte Carlo there run as in the short form.
fault::declare lab7_beta1 {
    lab    lab7
    what   "6T pull-down M2 shrunk to beta = 1 (W x 0.5)"
    args   {ENTROPY=0 LAYOUT=0 PARTS=snm}
    design {cell sram6t edit {resize M2 0.5}}
    expect {row read_snm_v}
}
