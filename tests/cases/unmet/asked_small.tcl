# a specification of two parts: one with a committed result in the case tree, one without
part ring {
    what "the ring"
    kits {sky130A}
    evidence {lab lab2 what "ring4t* f_osc_hz"}
}
part masking {
    what "a later term"
    kits {sky130A}
    evidence {lab masking}
}
