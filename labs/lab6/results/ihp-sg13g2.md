# Lab 6a results, ihp-sg13g2

`make lab6 KIT=ihp-sg13g2` (short form) and `FORM=full`, reference layout drawn by
`design/common/mag` with the kit's Magic device generators (`guard 0`, `doports 0`,
metal1 only on the terminals), extracted in the `ngspice()` style; measured December
2026 on an 8-core machine shared with other jobs (load average about 12 during the
runs: the times below are upper bounds; `run_drc.py` ran with `--mp=2`).

## Areas

Re-measured after the SG13G2 drivers were sized for the extracted ring's f_osc row (design/README.md, "The SG13G2 ring between two rows": C̄ driver ch device 6.3 µm, C driver PMOS 4.8/0.18): the rows are as tall as the widest driver device, so every row grew (the pair from 6713 to 10599 µm²); the checks below were re-run on this layout (`tclsh labs/lab6/lab.tcl KIT=ihp-sg13g2 DOCS=1`, 16 December 2026) and all pass.

| cell | width (µm) | height (µm) | area (µm²) |
|---|---|---|---|
| stage4t (4T stage, with its own taps) | 3.24 | 15.76 | 51.1 |
| ring4t (25 stages, drivers, enable, buffer; folded, three rows) | 90.72 | 47.76 | 4332.8 |
| puf_pair (two rings, 4 dummies, 2 guard rings, straps, pins) | 104.82 | 101.12 | 10599.4 |

No specification row holds these areas (the bitcell row is Lab 7's).

## Checks

| verdict | check | condition | value |
|---|---|---|---|
| PASS | stage4t Magic DRC | drc(full), flattened | 0 errors |
| PASS | stage4t KLayout DRC (full form) | run_drc.py full rule set + antenna, no density | 0 errors |
| PASS | stage4t LVS | netgen, W/L, pins | match, 0 property errors |
| PASS | puf_pair Magic DRC | drc(full), flattened | 0 errors |
| PASS | puf_pair KLayout DRC | run_drc.py full rule set + antenna, no density | 0 errors |
| PASS | puf_pair LVS | netgen, W/L, pins | match, 0 property errors (hierarchical: puf_pair, ring4t, stage4t, nand2, nor2, inv, dummy4t) |
| PASS | layout rule: dummies | | each ring's stage row has a stage-shaped dummy at both ends |
| PASS | layout rule: guard | | a closed guard ring (diffusion and metal1) around each ring |
| PASS | layout rule: mirror | | 318 devices per ring (310 + 8 in the dummies), mirrored about y = 50.56 µm |
| PASS | layout rule: dummy ties | Magic extraction of the flattened block, nets named by its pins only | 64 terminals (gate, drain, source, body) of 16 devices in 4 dummies, all on a rail (32 on vdd, 32 on vss) |

Nothing waived. Density is the only rule group left out (`--no_density`): density
and fill are checked on a finished tile with its fill, not on a block.

## Planted faults (`tclsh bin/faults.tcl KIT=ihp-sg13g2 ONLY=lab6_*`)

| fault | must fail | result |
|---|---|---|
| lab6_short_net (ch[3] bridged to ch[4]) | puf_pair LVS | caught |
| lab6_open_net (ch[5] cut between the rings) | puf_pair LVS | caught |
| lab6_cut_spacing (vdd strap to half the metal3 spacing from the vss strap) | Magic DRC and KLayout DRC | caught (Magic M3.b/M3.e, KLayout M3.b) |
| lab6_no_guard_ring (ring A's guard ring erased) | layout rule: guard | caught |
| lab6_no_dummy (ring A's right dummy deleted) | layout rule: dummies | caught (mirror fails too) |
| lab6_dummy_floating_gate (the tie of the dummy cell's M1 gate to the n-tap cut: that gate floats in each of the four dummies) | layout rule: dummy ties | caught, only that rule fails (xdum_al/M1 gate floating, and the same in xdum_ar, xdum_bl, xdum_br); added with the rule, planted by `make faults` on both kits, by CI on SKY130 |

## Runtimes (s)

| step | short form | full form |
|---|---|---|
| netlist (xschem) | 0.1 | 0.2 |
| draw (Magic) | 1.1 | 1.3 |
| Magic DRC, stage + pair, flat | 6.2 | 6.6 |
| KLayout DRC, stage | — | 106.5 |
| KLayout DRC, pair | 114.5 | 116.5 |
| extraction | 4.7 | 3.9 |
| LVS stage + pair | 0.1 | 0.1 |
| layout rules | 1.4 | 1.2 |
| renders | 7.3 | 7.0 |
| **wall time, `make lab6`** | **136.5** | **243.4** |
| planted faults (5 runs) | 141.3 | |

The KLayout deck dominates: most of its time is the fixed cost of its rule tables
(the 22.5 µm² stage alone takes about as long as the 5200 µm² pair), which is why the
short form checks the stage with KLayout only inside the pair.

After the fold of `ring4t` (short form, `make lab6 KIT=ihp-sg13g2`, machine shared): netlist 0.1, draw 1.2, magic_drc 12.8, klayout_puf_pair 172.5, extract 5.8, lvs_stage4t 0.1, lvs_puf_pair 0.1, rules 1.3, render 10.0. The full-form column and the fault timings above are from the previous floorplan; the five planted faults were re-run on the folded layout and are all caught.

After the short-loop stage was reworked (inverter gate contacted at both ends, `in` and `out` apart in the channel, return links on metal4; short form, `tclsh labs/lab6/lab.tcl KIT=ihp-sg13g2 DOCS=1`, machine shared): netlist 0.1, draw 1.4, magic_drc 10.9, klayout_puf_pair 95.8, extract 6.6, lvs_stage4t 0.1, lvs_puf_pair 0.1, rules 1.5, render 9.9. Areas unchanged. All eight checks pass; the five planted faults (`tclsh bin/faults.tcl ONLY=lab6* KIT=ihp-sg13g2`) are all caught.

After the drivers were resized for the extracted ring (C̄ driver ch device 6.3 µm, C driver PMOS 4.8/0.18; the shared P/N poly line of a column is now as wide as the narrower gate, which the 0.18 µm PMOS over a 0.13 µm NMOS needs for Gat.d): netlist 0.1, draw 0.9, magic_drc 5.7, klayout_puf_pair 71.6, extract 4.5, lvs 0.1, rules 1.1, render 6.6 (machine shared). All eight checks pass.

With the dummy-tie rule (`layout rule: dummy ties`, short form rerun, `tclsh labs/lab6/lab.tcl KIT=ihp-sg13g2`, machine shared): netlist 0.1, draw 0.7, magic_drc 4.9, klayout_puf_pair 83.1, extract 2.9, lvs_stage4t 0.0, lvs_puf_pair 0.0, rules 1.0 (the rule script now also extracts its flattened copy), render 4.4. Areas unchanged; all nine checks pass. The six planted faults (`tclsh bin/faults.tcl ONLY=lab6_*`, both kits) are all caught; `lab6_dummy_floating_gate` takes 2 s wall.
