# What the lab-set specification asks for, part by part, with the
# committed result that shows each is built and run (lib/unmet.tcl reads this).
# A part, row or fault here with no such result must stand on the unmet list
# (spec/unmet.tcl); tests/unmet.test holds the two together.
#
#   part ID  {what TEXT [kits {..}] evidence {lab L [form F] [view V] [what GLOB] [cond GLOB]}}
#            evidence: a committed verdict table (labs/L/results/*.tsv) of that lab,
#            kit, form and view, with a verdict whose figure and condition match
#   row ROW  {[kits {..}]}   a row of the specification table, held on each kit
#   fault ID {[kits {..}]}   a planted fault of the lab-set specification (labs/*/faults.tcl), caught on each kit


# ---------------------------------------------------------------- the labs
part lab1.analysis {
    what "Lab 1: f_osc = 1/(2·n·tp); frequency, current and idle leakage of the reference rings predicted by hand and held to the simulation"
    evidence {lab lab1 what "* prediction"}
}
part lab2.stage {
    what "Lab 2: the 4T XOR stage with C and C̄ as its rails, benched as inverter and buffer"
    evidence {lab lab2 what "stage4t * levels"}
}
part lab2.ring {
    what "Lab 2: the 25-stage ring at odd-parity LFSR challenges"
    evidence {lab lab2 what "ring4t\\\[*\\\] f_osc_hz"}
}
part lab2.comparison {
    what "Lab 2: the conventional ring and the ring gated by an NMOS header as comparison benches"
    evidence {lab lab2 what "ring_gated *"}
}
part lab2.cace {
    what "Lab 2: the ring's CACE datasheet with limits"
    evidence {lab lab2 what "CACE datasheet *"}
}
part lab3.short {
    what "Lab 3, short form (CI): a fixed-seed Monte Carlo of the RO pair graded against the table"
    evidence {lab lab3 form short what "uniqueness*"}
}
part lab3.full {
    what "Lab 3, full form: 40 fixed-seed Monte Carlo chips x 16 challenges; uniqueness, uniformity, flips at -40/125 °C and VDD ±10 %"
    evidence {lab lab3 form full what "uniqueness*"}
}
part lab3.full_combined {
    what "Lab 3, full form: flips at the four combined T x VDD corners (-40/125 °C with VDD -10/+10 %)"
    evidence {lab lab3 form full cond "*125 °C*VDD +10 %*"}
}
part lab3.full_process {
    what "Lab 3, full form: ss and ff process populations, each chip against its own nominal response"
    evidence {lab lab3 form full cond "ss*"}
}
part lab3.compare_full {
    what "Lab 3, full form: the comparison pairs (conventional and gated rings) over the same population"
    evidence {lab lab3 form full what "*ring_conv*"}
}
part lab3.cace_full {
    what "Lab 3: the CACE statistics datasheet on the full sample"
    evidence {lab lab3 form full what "CACE*"}
}
part lab4.idle {
    what "Lab 4: the disabled-state operating point, |VGS| of every PMOS"
    evidence {lab lab4 what "worst |VGS|*"}
}
part lab4.aged {
    what "Lab 4: NBTI as a gate offset from the stress equation, aged bit flips of the population"
    evidence {lab lab4 form full what "aging reaches the devices*"}
}
part lab5.shared {
    what "Lab 5: the pair on a resistive rail shared with a toggling standard-cell chain: pushing, ratio change, flips"
    evidence {lab lab5 what "aggressor couples on the shared rail"}
}
part lab5.separate {
    what "Lab 5: the pair on a separate rail with decoupling, held to the added-flips row"
    evidence {lab lab5 what "added flips*"}
}
part lab5.full {
    what "Lab 5, full form: 40 chips x 4 challenges, aggressor off and on"
    evidence {lab lab5 form full what "added flips*"}
}
part lab6.layout {
    what "Lab 6: the stage and the RO pair in Magic Tcl, mirrored, with dummies and guard rings; Magic and KLayout DRC, netgen LVS, layout-rule script"
    evidence {lab lab6 view schematic what "puf_pair LVS"}
}
part lab6.extracted {
    what "Lab 6: extraction and the post-layout re-run of the ring and the pair (short form)"
    evidence {lab lab6 view pex what "extracted ring4t f_osc"}
}
part lab6.pex_lab3_full {
    what "Lab 6: Lab 3's full form re-run on the extracted pair"
    evidence {lab lab6 view pex form full what "extracted pair uniqueness"}
}
part lab6.pex_lab5 {
    what "Lab 6: Lab 5 re-run on the extracted pair (shared and separate rail)"
    evidence {lab lab6 view pex what "extracted pair added flips"}
}
part lab7.cell {
    what "Lab 7: the 6T bitcell under logic rules: butterfly read SNM, write trip, retention voltage over corners and mismatch"
    evidence {lab lab7 what "read SNM, MC *"}
}
part lab7.layout {
    what "Lab 7: the bitcell's layout, DRC and LVS"
    evidence {lab lab7 what "LVS *"}
}
part lab7.array {
    what "Lab 7: a write-and-read pattern test on an 8x8 array, schematic and extracted"
    evidence {lab lab7 what "8x8 pattern test (extracted cell)"}
}
part lab7.powerup {
    what "Lab 7: the cells' Monte Carlo power-up state as a second entropy source beside the RO PUF"
    evidence {lab lab7 form full what "SRAM power-up uniqueness*"}
}
part lab8.handover {
    what "Lab 8: symbol, LEF, behavioural Verilog counter-compare model and CACE datasheet of the reference pair"
    evidence {lab lab8 what "*LEF*"}
}

# ---------------------------------------------------------------- later terms
part later.masking {
    what "later term: 1-out-of-N pair masking"
    evidence {lab masking}
}
part later.helper_sram {
    what "later term: a 16x16 helper-data SRAM with its periphery"
    evidence {lab helper_sram}
}
part later.tile {
    what "later term: a top-level tile, with density and fill checks on the finished tile"
    evidence {lab tile}
}

# ---------------------------------------------------------------- the table
foreach r {f_osc_hz i_enabled_a i_idle_a vgs_idle_v uniqueness_pct uniformity_pct flips_corners_pct
           flips_aggressor_pct read_snm_v bitcell_area_um2} {
    row $r {}
}

# ---------------------------------------------------------------- planted faults
foreach f {lab2_24_inverters lab4_header_removed lab7_beta1 lab5_merged_rail lab6_short_net
           lab6_open_net lab6_cut_spacing lab6_no_guard_ring lab6_no_dummy} {
    fault $f {}
}
