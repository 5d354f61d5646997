# The reference supply plan of the PUF beside logic (Lab 5): the pair on its own
# metal rail pair from the pads, with on-chip decoupling of kit MOS capacitors
# (design/<kit>/xschem/decap.sch) at its pins. The aggressor's logic keeps its rail.
puf_rail separate
decap    1
text     "separate PUF rail from the pads + MOS decap at the pair"
