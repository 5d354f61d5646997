# the two failures of the case results declared
figure idle {
    lab  lab2
    kits {sky130A}
    row  i_idle_a
    what "ring4t*"
    why  "case"
    attempts {{tried "a longer driver channel" figure "3.9 nA at ff" where labs/lab2/README.md}}
}
figure area {
    lab  lab7
    kits {ihp-sg13g2}
    row  bitcell_area_um2
    why  "case"
}
