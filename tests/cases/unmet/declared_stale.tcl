# the two failures declared, and a row that the case results meet (f_osc passes)
figure idle {
    lab  lab2
    kits {sky130A}
    row  i_idle_a
    what "ring4t*"
    why  "case"
}
figure area {
    lab  lab7
    kits {ihp-sg13g2}
    row  bitcell_area_um2
    why  "case"
}
figure fosc {
    lab  lab2
    kits {sky130A}
    row  f_osc_hz
    why  "case: met by the results, so stale"
}
