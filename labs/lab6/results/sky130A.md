# Lab 6a results, sky130A

`make lab6 KIT=sky130A` (short form) and `FORM=full`, reference layout drawn by
`design/common/mag` with the kit's Magic device generators; measured December 2026 on
an 8-core machine shared with other jobs (KLayout with 2 threads, Magic and netgen
single-threaded).

## Areas

Re-measured after the C/C̄ drivers were widened for the extracted ring (design/README.md, Sizing; Lab 6b): the rows are as tall as the widest driver device, so every row grew; the checks below were re-run on this layout and are unchanged.

| cell | width (µm) | height (µm) | area (µm²) |
|---|---|---|---|
| stage4t (4T stage, with its own taps) | 3.84 | 14.49 | 55.6 |
| ring4t (25 stages, drivers, enable, buffer; folded, three rows) | 107.52 | 43.47 | 4673.9 |
| puf_pair (two rings, 4 dummies, 2 guard rings, straps, pins) | 123.22 | 92.98 | 11457.0 |

No specification row holds these areas (the bitcell row is Lab 7's).

## Checks

| verdict | check | condition | value |
|---|---|---|---|
| PASS | stage4t Magic DRC | drc(full), flattened | 0 errors |
| PASS | stage4t KLayout DRC (full form) | sky130A_mr.drc feol beol offgrid | 0 errors |
| PASS | stage4t LVS | netgen, W/L, pins | match, 0 property errors |
| PASS | puf_pair Magic DRC | drc(full), flattened | 0 errors |
| PASS | puf_pair KLayout DRC | sky130A_mr.drc feol beol offgrid | 0 errors |
| PASS | puf_pair LVS | netgen, W/L, pins | match, 0 property errors (hierarchical: puf_pair, ring4t, stage4t, nand2, nor2, inv, dummy4t) |
| PASS | layout rule: dummies | | each ring's stage row has a stage-shaped dummy at both ends |
| PASS | layout rule: guard | | a closed guard ring (diffusion and metal1) around each ring |
| PASS | layout rule: mirror | | 318 devices per ring (310 + 8 in the dummies), mirrored about y = 23.81 µm |
| PASS | layout rule: dummy ties | Magic extraction of the flattened block, nets named by its pins only | 64 terminals (gate, drain, source, body) of 16 devices in 4 dummies, all on a rail (32 on vdd, 32 on vss) |

Nothing waived; no check of either deck is switched off except what is not a
block's (the deck has no density rules; its seal-ring and floating-metal groups are
for a chip top).

## Planted faults (`tclsh bin/faults.tcl KIT=sky130A ONLY=lab6_*`)

| fault | must fail | result |
|---|---|---|
| lab6_short_net (ch[3] bridged to ch[4]) | puf_pair LVS | caught (top level fails pin matching) |
| lab6_open_net (ch[5] cut between the rings) | puf_pair LVS | caught (netlists do not match) |
| lab6_cut_spacing (vdd strap to half the metal3 spacing from the vss strap) | Magic DRC and KLayout DRC | caught (met3.2 in both) |
| lab6_no_guard_ring (ring A's guard ring erased) | layout rule: guard | caught |
| lab6_no_dummy (ring A's right dummy deleted) | layout rule: dummies | caught (mirror fails too) |
| lab6_dummy_floating_gate (the tie of the dummy cell's M1 gate to the n-tap cut: that gate floats in each of the four dummies) | layout rule: dummy ties | caught, only that rule fails (xdum_al/M1 gate floating, and the same in xdum_ar, xdum_bl, xdum_br); added with the rule, planted by `make faults` on both kits, by CI on SKY130 |

## Runtimes (s)

| step | short form | full form |
|---|---|---|
| netlist (xschem) | 0.1 | 0.2 |
| draw (Magic) | 1.0 | 1.0 |
| Magic DRC, stage + pair, flat | 3.9 | 4.1 |
| KLayout DRC, stage | — | 5.9 |
| KLayout DRC, pair | 13.1 | 12.3 |
| extraction | 6.8 | 6.5 |
| LVS stage + pair | 0.1 | 0.1 |
| layout rules | 1.6 | 1.6 |
| renders | 7.7 | 7.3 |
| **wall time, `make lab6`** | **35.0** | **39.2** |
| planted faults (5 runs) | 41.3 | |

After the fold of `ring4t` (short form, `make lab6 KIT=sky130A`, machine shared): netlist 0.1, draw 1.1, magic_drc 3.3, klayout_puf_pair 6.7, extract 7.9, lvs_stage4t 0.0, lvs_puf_pair 0.0, rules 2.0, render 8.5. The full-form column and the fault timings above are from the previous floorplan; the five planted faults were re-run on the folded layout and are all caught.

After the short-loop stage was reworked (inverter gate contacted at both ends, `in` and `out` apart in the channel, return links on metal4; short form, `tclsh labs/lab6/lab.tcl KIT=sky130A DOCS=1`, machine shared): netlist 0.1, draw 1.2, magic_drc 4.4, klayout_puf_pair 8.9, extract 7.1, lvs_stage4t 0.1, lvs_puf_pair 0.1, rules 1.5, render 8.5. Areas unchanged. All eight checks pass; the five planted faults (`tclsh bin/faults.tcl ONLY=lab6* KIT=sky130A`) are all caught.

With the dummy-tie rule (`layout rule: dummy ties`, short form rerun, `tclsh labs/lab6/lab.tcl KIT=sky130A`, machine shared): netlist 0.1, draw 0.8, magic_drc 2.2, klayout_puf_pair 6.1, extract 8.2, lvs_stage4t 0.1, lvs_puf_pair 0.2, rules 2.7 (the rule script now also extracts its flattened copy), render 17.5. Areas unchanged; all nine checks pass. The six planted faults (`tclsh bin/faults.tcl ONLY=lab6_*`, both kits) are all caught; `lab6_dummy_floating_gate` takes 3 s wall.
