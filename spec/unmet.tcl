# The unmet list, declared: what of the lab-set specification is not met, built, run or caught
# yet, and why. No figure is written here: `make unmet` (lib/unmet.tcl) takes
# each figure from the committed results (labs/*/results/*.tsv) and fails when
# this file and those results disagree (a failure not declared, a declared row
# met, a part whose result is committed). A row leaves this file only when a
# committed result meets it.
#
#   figure ID {lab L kits {..} row ROW [what GLOB] [cond GLOB] [view V] [form F] why TEXT
#              [attempts {{tried TEXT figure TEXT where FILE} ..}]}
#   part ID   {lab L kits {..} what TEXT why TEXT}          (ID as in spec/asked.tcl)
#   fault ID  {kits {..} why TEXT}                          (a planted fault not caught yet)

# ---------------------------------------------------------------- figures
figure lab2.idle_leakage {
    lab  lab2
    kits {sky130A ihp-sg13g2}
    row  i_idle_a
    what "ring4t*"
    why  "the Fig. 6(c) idle state of An ultra-low power, reconfigurable, aging resilient RO PUF for IoT applications (§4) (en = 0, C = 0, C̄ = VDD) leaves the C/C̄ drivers' off paths leaking (NOR PMOS stack, C̄ NAND NMOS) and, on SG13G2, gate tunnelling through the pass NMOS held on by C̄: past 2 nA at ff and fs on SKY130, and at ff, sf, fs and tt +10 % on SG13G2 (the gated ring meets the row everywhere). Needs a new idle state and enable path (C = C̄ = 0 in idle)."
    attempts {
        {tried "candidate 1: idle C = C̄ = 0 from per-stage drivers (a = NAND(ch, en), C = NOR(a, /en) with a long /en PMOS, C̄ = NOR(/en, C)), enable gate two NOR2 on /en" figure "SKY130 0.54 nA worst (ff, 1.98 V), 15 of 15 conditions; SG13G2 6.27 nA (ff, 1.32 V), 11 of 15: the 25 C-driver PMOS stacks, off at full VDS" where design/README.md}
        {tried "candidate 2: Fig. 6(c) kept, the drivers' off paths longer (C driver /en PMOS 11.6/0.25 and 8.8/0.35 µm) or stacked (SG13G2 C̄ NAND en NMOS, 2 x 2.1 µm)" figure "SKY130 0.65 nA (ff, 1.98 V), 15 of 15; SG13G2 10.5 nA (ff, 1.32 V), 6 of 15: the stages alone draw 3.4 nA there from C̄ = VDD" where design/README.md}
        {tried "candidate 3: one PMOS header (gate /en) feeding every C/C̄ driver and the enable gates, C and C̄ held at 0 by /en NMOS" figure "SKY130 0.78 nA (ss, 1.98 V), 15 of 15; SG13G2 0.72 nA (ff, 1.32 V), 15 of 15; fails the |VGS| row on SKY130 (loop nodes undriven)" where design/README.md}
        {tried "candidate 4: candidate 3 with an /en NMOS clamp on each loop node n[1..25], drivers resized to the reference's speed" figure "SKY130 0.80 nA (ss, 1.98 V), 15 of 15; SG13G2 0.87 nA (ff, 1.32 V), 15 of 15: meets the row in the schematic study; the reference design is not changed yet" where design/README.md}
    }
}

figure lab4.enable_gate {
    lab  lab4
    kits {sky130A ihp-sg13g2}
    row  vgs_idle_v
    what "*enable*"
    why  "the loop's enable gate is a NAND: in idle its input en sits at 0 V and its PMOS at |VGS| = VDD, the NBTI stress the 4T ring exists to avoid. Needs an enable gate whose PMOS gates sit at their source in idle (a NOR driven by en̄)."
    attempts {
        {tried "candidate 1: C = C̄ = 0 from per-stage drivers; enable gate x = NOR(/en, n[25]), n[0] = NOR(/en, x), inner nodes clamped" figure "enable gates / stages: SKY130 199 / 225 mV at 27 °C (the loop nodes undriven, floating); SG13G2 30 / 42 mV at 125 °C" where design/README.md}
        {tried "candidate 2: Fig. 6(c) kept, the same NOR2 enable gates" figure "SKY130 0.055 / 0.055 mV, SG13G2 0.66 / 0.67 mV at 125 °C: meets the row, but not the leakage row on SG13G2" where design/README.md}
        {tried "candidate 3: header-gated drivers, the NOR2 enable gates on the header's rail" figure "SKY130 199 / 225 mV at 27 °C, SG13G2 30 / 42 mV at 125 °C: the loop nodes undriven" where design/README.md}
        {tried "candidate 4: candidate 3 with every loop node clamped at 0 by an /en NMOS" figure "SKY130 0.008 / 0.0002 mV, SG13G2 0.057 / 0.001 mV at 125 °C: meets the row on both kits in the schematic study; the reference design is not changed yet" where design/README.md}
    }
}

figure lab3.short_uniqueness {
    lab  lab3
    kits {ihp-sg13g2}
    row  uniqueness_pct
    form short
    why  "the short form's 18 bits (6 chips x 3 challenges) give a point figure that scatters far more than the row's width; SG13G2's mismatch sigma of f_osc is only about 0.13 %, so a few chips decide the sign. The full form (40 x 16) is not run on SG13G2 yet."
}

figure lab3.short_uniformity {
    lab  lab3
    kits {ihp-sg13g2}
    row  uniformity_pct
    form short
    why  "as for uniqueness: a point figure of 18 bits; the SG13G2 full form is not run yet."
}

figure lab3.short_flips {
    lab  lab3
    kits {ihp-sg13g2}
    row  flips_corners_pct
    form short
    why  "one flipped bit of 18 is 5.6 %, over the 5 % row: a short sample cannot show a flip rate under 5 % unless it has none; the SG13G2 full form is not run yet."
}

figure lab6.pex_short_uniqueness {
    lab  lab6
    kits {sky130A ihp-sg13g2}
    row  uniqueness_pct
    view pex
    form short
    why  "the post-layout short form re-runs Lab 3 on 3 chips x 2 challenges: 6 bits, whose point figure moves in steps of 17 %; its 95 % interval holds the row. Lab 3's full form on the extracted pair is not run yet."
}

figure lab6.pex_short_uniformity {
    lab  lab6
    kits {sky130A ihp-sg13g2}
    row  uniformity_pct
    view pex
    form short
    why  "6 bits, as for uniqueness: one bit moves the figure by 17 %; the extracted pair's full form is not run yet."
}

figure lab6.pex_short_flips {
    lab  lab6
    kits {ihp-sg13g2}
    row  flips_corners_pct
    view pex
    form short
    why  "one flipped bit of 6 at 125 °C is 16.7 %: a 6-bit sample cannot show a rate under 5 % unless it has no flip; the extracted pair's full form is not run yet."
}

figure lab7.area {
    lab  lab7
    kits {ihp-sg13g2}
    row  bitcell_area_um2
    why  "the drawn cell is 2.79 x 2.65 µm, a wide cell with both inverters stacked; the lab-set specification's 4 µm² needs a thin cell (poly one way, n and p active side by side, about 3.1 x 1.07 µm by SG13G2's logic rules)."
}

# ---------------------------------------------------------------- parts not built or not run
part lab3.full {
    lab  lab3
    kits {ihp-sg13g2}
    what "Lab 3 full form on SG13G2 (40 chips x 16 challenges x its conditions) not run"
    why  "about 15 CPU-hours at ~17 CPU-s per pair transient"
}
part lab3.full_combined {
    lab  lab3
    kits {sky130A ihp-sg13g2}
    what "Lab 3 full form at the four combined T x VDD corners not run"
    why  "the committed SKY130 full form predates the combined corners; a population on today's design is run after the idle-state redesign"
}
part lab3.full_process {
    lab  lab3
    kits {sky130A ihp-sg13g2}
    what "Lab 3 ss and ff process populations not run"
    why  "two more populations per kit (compute); run after the idle-state redesign"
}
part lab3.compare_full {
    lab  lab3
    kits {sky130A ihp-sg13g2}
    what "Lab 3 comparison pairs (conventional, gated) in the full form not run"
    why  "the conventional pair costs about 900 CPU-s per chip: about 10 CPU-hours per pair type and kit"
}
part lab3.cace_full {
    lab  lab3
    kits {sky130A ihp-sg13g2}
    what "Lab 3 CACE statistics datasheet on the full sample not run"
    why  "CACE runs one process per point, about 7x the population engine's cost"
}
part lab5.full {
    lab  lab5
    kits {sky130A ihp-sg13g2}
    what "Lab 5 full form (40 chips x 4 challenges) not run"
    why  "about 40 CPU-s per transient with the aggressor chain: about 10 CPU-hours per kit"
}
part lab6.pex_lab3_full {
    lab  lab6
    kits {sky130A ihp-sg13g2}
    what "Lab 3 full form on the extracted pair not run"
    why  "an extracted pair transient costs several times a schematic one; run after the idle-state redesign"
}
part lab6.pex_lab5 {
    lab  lab6
    kits {sky130A ihp-sg13g2}
    what "Lab 5 on the extracted pair (make lab6 VIEW=pex FORM=full, its lab5 part) not run"
    why  "the extracted pair's population with the aggressor chain: about 40 CPU-s per transient and more for the extracted netlist; not run in the short form"
}
part later.masking {
    lab  -
    kits {sky130A ihp-sg13g2}
    what "1-out-of-N pair masking (a later term) not built"
    why  "a later term of the lab-set specification"
}
part later.helper_sram {
    lab  -
    kits {sky130A ihp-sg13g2}
    what "16x16 helper-data SRAM with its periphery (a later term) not built"
    why  "a later term of the lab-set specification"
}
part later.tile {
    lab  -
    kits {sky130A ihp-sg13g2}
    what "top-level tile with density and fill checks (a later term) not built"
    why  "a later term of the lab-set specification"
}

# ---------------------------------------------------------------- planted faults not caught
fault lab5_merged_rail {
    kits {sky130A ihp-sg13g2}
    why  "the pair has one supply tap: the aggressor moves both rings together and their ratio only through the mismatch of their pushing (a common ratio change of 0.004 % on SKY130 and 0.002 % on SG13G2 against a Δf/f spread of 2.2 % and 0.56 %, the committed short forms), so the merged rail adds no flips; the row the lab-set specification expects it to break holds (labs/lab5/README.md)"
}
