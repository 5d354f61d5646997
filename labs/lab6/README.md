# Lab 6a: layout of the 4T stage and of the whole RO PUF pair

The PUF pair is the central block of the chip: its two rings must be as alike as
the process lets them be, because the response bit is the sign of their frequency
difference. A systematic difference drawn into the layout (one ring longer wired,
nearer a well edge, at the hot end of a gradient) becomes a bias that every chip
shares, and it kills uniformity. This lab draws the whole block — both rings, their
enable gates and challenge drivers, dummies, guard rings and pins — in Magic Tcl,
and proves it clean with two DRC tools, LVS and a script for the block's own rules.

```
make lab6 KIT=sky130A                 # short form: draw, Magic + KLayout DRC, LVS, layout rules
make lab6 KIT=ihp-sg13g2 FORM=full    # adds the KLayout DRC of the stage cell alone
tclsh labs/lab6/lab.tcl KIT=sky130A DOCS=1        # also refresh the renders in docs/
tclsh labs/lab6/lab.tcl KIT=sky130A DESIGN=my_edit.tcl   # grade an edited layout
tclsh labs/lab6/lab.tcl KIT=sky130A DESIGN=stage4t.sch   # a resized stage: layout follows it
```

Options: `CHECKS=all|magic,klayout,lvs,rules` runs a subset (the planted faults use it
to run only the check they are aimed at; the DRC fault runs both DRC tools);
`RUN=name` names the run folder `build/<kit>/lab6/<name>/`. There you find the layout
(`layout/*.mag`, `*.gds`, the extracted `puf_pair.spice`), the DRC and LVS reports,
`verdicts.tsv`, `report.md` and the renders. Nothing generated is committed.

## Where the layout comes from

The layout has no hand-edited `.mag` or GDS: Magic runs the scripts and writes them.

| file | what it is |
|---|---|
| `design/common/mag/lay.tcl` | the generator: device placement from Magic's device generators (`magic::gencell`), taps, guard rings, vias, the row frame, the leaf-cell builder and the row router |
| `design/common/mag/cells.tcl` | the floorplans: `inv`, `nand2`, `cbdrv`, `nor2`, `dummy4t` (columns, strip nets, middle-channel tracks, pins), `stage4t` (its own short-loop floorplan), `ring4t` (the folded three-row ring), `puf_pair` (the block) |
| `kits/<kit>.tcl`, item `layout` | generator names and parameters, layer names, rule values the generator draws with, guard-ring layer names |
| `kits/<kit>.tcl`, item `layout_flow` | Magic extraction style, the KLayout DRC command, layer colours for renders |
| `lib/layout.tcl` | the flow shared with Labs 6b, 7 and 8: Magic in batch with a time limit, DRC count, extraction, netgen with its `Property errors` line, KLayout DRC count, renders |
| `labs/lab6/layout_rules.tcl` | the layout-rule script (Magic Tcl) |

Device sizes are not typed twice: the lab netlists the schematic `puf_pair` with
xschem and hands every leaf cell's W/L to the generator (`::lay::sizes`). A student's
`stage4t.sch` with other widths therefore gets a layout with those widths, and LVS
compares against the same schematic. No cell of the kits' libraries is used; every
transistor is drawn by the kit's own generator (`sky130::sky130_fd_pr__nfet_01v8`,
`sg13g2::sg13_lv_nmos`, ... with `guard 0`; on SG13G2 with `doports 0` and metal1 only
on the terminals), and the taps are drawn by the lab's own code.

## Floorplan

Every leaf cell is a column cell of one common height, like a standard cell:

```
 n-tap strip (vdd), n-well ......................................... top
 P gate contacts (each can carry a via stack to its pin)
 P devices            metal2 VDD rail over them
 middle channel       metal1 strip extensions, metal2 tracks (up to four)
 N devices            metal2 VSS rail over them
 N gate contacts
 p-tap strip (vss) ................................................. bottom
```

A column holds one PMOS above one NMOS; equal gate nets share a poly line across the
middle channel. Source/drain strips on the rail go to the rail by a via; the others
extend into the middle channel and meet on metal2 tracks. Each cell pin is a vertical
metal3 segment on an x grid (slot pitch 0.64 µm on SKY130, 0.54 µm on SG13G2), so pins
of abutted cells never collide. Every cell carries its own taps tied to its rails: a
cell is DRC- and LVS-clean on its own (the stage cell is checked so).

The 4T stage `stage4t` has a floorplan of its own (same frame, same taps and rails),
drawn for a short loop: its inverter column (M1/M2) contacts its gate at both ends, each
on the channel side of its device, and the poly between the two contacts is the only
conductor of `in` that crosses the middle channel (no poly run beyond the channel, each
half of the gate next to its contact). `out` is the inverter's right strips bridged to
the pass pair's left strips, carried through the channel on the pass pair's left strip
(metal1), the only conductor of `out` across it. The pass pair's right strips (`in`)
reach the outer tracks and join the inverter's gate pads there by two short metal2
stubs, the P side on the top track and the N side on the bottom one: `in` and `out`
never run side by side through the channel. C and /C arrive as vertical metal3 at the
P and N gate rows. The two middle tracks stay free for the ring's links.

The ring `ring4t` is folded so that its head and its tail meet, in three rows of the
common frame (stacked so that neighbouring rows share their n-well or their p-tap;
on SG13G2 the rows stand 0.24 µm apart and the tap strips are joined by diffusion
across the gap, because two abutted tap strips break M1.b/Cnt.b there):

```
 NAND row (flipped, mirrored) |        | xdb_0  xdb_24 xdb_1  xdb_23 ... xdb_13 xdb_12 |  /C = NAND(ch[k], en)
 NOR row                      |        | xdc_0  xdc_24 xdc_1  xdc_23 ... xdc_13 xdc_12 |  C  = NOR(/C, /en)
 stage row (flipped)          |  head  | xs_0   xs_24  xs_1   xs_23  ... xs_13  xs_12  |
                               xen xbuf xa xai
                              column c: 6 slots, one stage and its two drivers
```

The stages run out along the even columns (stage 0 .. 12) and back along the odd
ones (13 .. 24), so every loop node is a link over one neighbouring stage. The outward
links (n[1] .. n[12]) are metal2 on the channel's second track, from the out strap to
the driven stage's N gate pad, which rises to it in metal1. The return links
(n[14] .. n[24]) and the turn (n[13]) are metal4, alternating between two tracks over
the channel's outer tracks, away from the metal2 links: each leaves its stage by a via
stack at slot 4 (the out strap joins it on the third track) and lands on the driven
stage's N stub at slot 2. The loop closes next to the head (n[25] from stage 24 in
column 1 on the third track, n[0] to stage 0 in column 0). Within a column C (slot 5),
/C (slot 2) and ch[k] (slot 3) are straight metal3 lines; en and /en are one metal4
track each over their driver row, fed from the enable inverter at the head; the head
(enable inverter, output buffer, loop NAND and inverter) is routed on metal4 over its
own part of the stage row. The rows' rails are joined at the head's left end.

The previous floorplan (one row, drivers between the stages, metal4 tracks, the loop
closed by a track the length of the row) put about 6.4 fF of wiring on every loop node
and 66 fF on n[25], against 7 fF on n[25] for the folded ring (Lab 6b extractions before
the drivers were resized, not committed results). This one puts about 5 fF on a loop
node on SKY130 and about 4.7 fF on SG13G2 (C-only extraction:
[results/pex_sky130A.md](results/pex_sky130A.md),
[results/pex_ihp-sg13g2.md](results/pex_ihp-sg13g2.md)), of which about 3 fF (3.1 fF on
SKY130) is inside the stage cell itself. With the first device sizes (minimum stage,
C/C̄ drivers at twice a stage device) that wiring halved the ring's speed: 73 MHz
(SKY130) and 87 MHz (SG13G2) at ss/125 °C/−10 %, below the f_osc row. Because the
wiring, not the devices, is most of every node's load, and because an inverting stage
draws its current through its C and C̄ drivers' series stacks, the cure was in the schematic:
wider drivers (they sit on static lines, so they add no switched charge) and, on
SKY130, a 1.25x stage (design/README.md, Sizing). On SG13G2 the idle-leakage row
bounds the drivers too: there the C driver's PMOS stack has a 0.18 µm channel (less
leakage per unit of drive) and the C̄ driver's ch device, on in the idle state, is
6.3 µm wide (design/README.md, "The SG13G2 ring between two rows", with the sizing
study). The rows grew with the widest driver: `puf_pair` is now 123.2 × 93.0 µm
(SKY130, was 123.2 × 47.6) and 104.8 × 101.1 µm (SG13G2: 10599 µm², up from 6713 µm²
before the drivers' last resize, [results/ihp-sg13g2.md](results/ihp-sg13g2.md)).
Figures before and after: [results/pex_sky130A.md](results/pex_sky130A.md),
[results/pex_ihp-sg13g2.md](results/pex_ihp-sg13g2.md).

The block `puf_pair`:

```
 pins: vdd vss (straps) ... en, ch[24] ... ch[0], outa (metal3 lines to the top edge)
 ┌ guard ring A (p+, vss) ─────────────────────────────────────┐
 │         │ ring4t A: NAND row                      │         │
 │         │           NOR row                       │         │
 │ dummy4t │           head + stage row              │ dummy4t │
 └─────────────────────────────────────────────────────────────┘
   ─ ─ ─ ─ axis of symmetry ─ ─ ─ ─
 ┌ guard ring B ───────────────────────────────────────────────┐
 │ dummy4t │ ring4t B = ring A upside down           │ dummy4t │
 │         │           ...                           │         │
 └─────────────────────────────────────────────────────────────┘
                                                        outb (bottom edge)
```

The challenge lines ch[k] and en are metal3 lines running the full height of the
block through both rings, so both rings see the same wiring; outa leaves at the top,
outb at the bottom, each over its own ring only. Each stage row is closed by a dummy
at both ends, in the row's orientation. Power straps (metal3) at both ends join the
rails of all rows; the left ones carry the vdd and vss pins.

## Why mirrored, why dummies, why guard rings

**Mirroring.** A process gradient (oxide thickness, dopant, temperature, stress)
changes every device's threshold a little along the die. Ring B is ring A flipped
about the horizontal axis between them: stage k of both rings sits at the same x,
with the same neighbours and the same wiring. A gradient along the rows (x), the long
direction of the block (123 µm on SKY130, 105 µm on SG13G2), therefore moves both rings
alike and cancels in the frequency ratio. A gradient across the rows (y) is not
cancelled: the two rings' centres are one ring pitch apart, half the block's height
(46.5 µm on SKY130, 50.6 µm on SG13G2: a ring's 43.47 µm / 47.76 µm plus 3.0 µm / 2.8 µm
of guard rings and gap), and the stage rows, where the loop nodes are, face each other
across that gap, their centres 17.5 µm (SKY130) and 18.6 µm (SG13G2) apart (a row's
14.49 µm / 15.76 µm plus the gap; [results/sky130A.md](results/sky130A.md),
[results/ihp-sg13g2.md](results/ihp-sg13g2.md), Areas). A full common-centroid pair would
interleave half-rings (ABBA), at the price of a guard ring that can no longer close
around each ring and of longer, unequal loop wiring; this block keeps each ring
whole and in its own guard ring, and keeps the residual small by stacking the two
rings with only their guard rings between them. The mirror also cancels the well-edge
and tap-distance effects, which are identical for both rings by construction.

**Dummies.** The devices at the end of a row see different surroundings (no
neighbour poly, an STI edge, a well edge) than those in the middle, and their
threshold and mobility shift. A `dummy4t` cell — the stage's four devices, every
terminal on its rail, gates tied off — closes each end of each row, so that the
outermost active cells see the same neighbours as the inner ones. The dummies are
real devices, so they are in the schematic too: `design/<kit>/xschem/dummy4t.sch`,
four instances in `design/common/xschem/puf_pair.sch` (`xdum_al`, `xdum_ar`,
`xdum_bl`, `xdum_br`). Every terminal on a rail, they carry no current and change
nothing of the pair's function; LVS matches them device for device, none is waived.
A dummy with a terminal off its rail (a gate left floating, a drain on a signal net)
is no longer a quiet neighbour; the layout-rule script holds every terminal of every
dummy device on vdd or vss (rule `dummy ties`, below), so the layout's own checks say
so without waiting for LVS.

**Guard rings.** Each ring is enclosed by its own closed p+ ring on vss (diffusion,
contacts and metal1), which collects substrate current injected by the other ring or
by logic nearby (Lab 5's aggressor) before it reaches the ring's wells, and fixes the
substrate potential around the ring. The rows' own tap strips (p-tap under each
cell, n-tap in the n-well) tie the wells locally.

## What each check catches

| check | tool | catches | planted fault that proves it |
|---|---|---|---|
| Magic DRC | Magic, `drc(full)` on a flattened copy of `stage4t` and `puf_pair` | every rule of the kit's Magic deck, including taps and latch-up (nwell/LU rules) | `lab6_cut_spacing` (the vdd strap's edge moved to half the metal3 spacing from the vss strap) |
| KLayout DRC | SKY130: `sky130A_mr.drc` with `feol=1 beol=1 offgrid=1`; SG13G2: `run_drc.py` (full rule set, `--antenna`) with `--no_density` | the foundry decks as KLayout runs them; a block must pass both tools (they disagree on details) | `lab6_cut_spacing` (both DRC tools must fail it) |
| LVS | Magic extraction (`ext2spice lvs`; SG13G2 in the `ngspice()` style), netgen with the kit's set-up file, against xschem's netlist of `puf_pair` | missing/extra devices, shorts, opens, wrong W or L (the property lines, not only "match"), pins (netgen's pairing by name, and the block's pin order), an own cell left as a black box | `lab6_short_net` (ch[3] bridged to ch[4]), `lab6_open_net` (ch[5] cut between the rings) |
| layout rules | `labs/lab6/layout_rules.tcl` in Magic | a ring whose stage row lacks a dummy at either end (same height, same orientation as the row), a dummy that is not stage-shaped, a guard ring missing a side or with a gap (diffusion or metal1), rings that are not mirror images (device count, W, L, position, orientation), a dummy device with a terminal (gate, drain, source, body) off the rails, floating or on a signal net | `lab6_no_guard_ring` (ring A's guard ring erased), `lab6_no_dummy` (a dummy deleted), `lab6_dummy_floating_gate` (the dummy cell's M1 gate tie cut) |

The Magic DRC is run on a flattened copy: Magic checks each cell of a hierarchy on
its own, and a generator's device cell alone has errors that vanish in its context
(for instance "N-diff distance to P-tap" and the gate contact's metal1 area). The
flat copy is checked as the mask is made. Density and fill rules are a finished
tile's: the SG13G2 deck is run with `--no_density`, and `sky130A_mr.drc` has no
density rules (SKY130's density check is a separate script of the kit, for the
finished tile). A block cannot meet density alone. On SKY130 the deck's `feol`,
`beol` and `offgrid` groups run; its `seal` and `floating_met` groups are for a chip
top with a seal ring and pads. SG13G2 runs everything but density, antenna rules
included.

LVS is hierarchical: `puf_pair`, `ring4t`, `stage4t`, `nand2`, `cbdrv`, `nor2`, `inv` and
`dummy4t` exist in both netlists and are matched cell by cell; the generators' device
cells are flattened into them. The grader fails on any of: a cell that does not match,
a property error (any property the set-up compares: W or L beyond netgen's 1 %
tolerance, below), different pins, an own cell treated as a black box; the verdict
names the cause (`no match (ring4t, puf_pair)`, `1 prop. err. (l)`, `pins differ`, the
pins in its note). netgen pairs a top cell's pins by name: two ports swapped in a
leaf cell's `.subckt` line leave the cell itself matching (`stage4t LVS` passes) but
rewire every instance of it, so `puf_pair LVS` fails in `ring4t` and `puf_pair` and at
the block's pins. netgen never compares the order of the top cell's pins; the grader
holds the extracted block's pins to the schematic's, in its order (`en ch[24] ... ch[0]
outa outb vdd vss`), since a bench instantiates the block by position (Lab 6b writes
its own extraction's header in this order). `ring4t` matches "with port errors" on
both kits: in its own extraction the rails' vss is one pin and the `vss` label another
(on SKY130 the rails come out as Magic's substrate pin `VSUBS`), joined in the block;
netgen resolves this in `puf_pair`, whose comparison decides, and the grader reads a
subcell's port errors no further.

**netgen's tolerance on W and L.** Both kits' set-up files give the MOSFETs
`tolerance {w 0.01} {l 0.01}`: netgen reports a property error when two widths (or two
lengths) differ by more than 1 % of their mean, and still prints "Circuits match
uniquely" (the grader reads the property lines, each named by its property). Measured
with the lab's own LVS path (`layout::lvs`: the extracted `stage4t` of the reference
layout against its schematic with one device's W moved, a copy of `stage4t.sch` under
`build/` edited by `fault::resize`), on the 5 nm grid both kits draw on:

| kit | device | W | largest grid step that passes | next step: property error |
|---|---|---|---|---|
| SKY130 | `stage4t` M1 (P) | 1.05 µm | ±10 nm (0.95 %, 0.96 %) | ±15 nm (1.42 %, 1.44 %) |
| SKY130 | `stage4t` M2 (N) | 0.53 µm | ±5 nm (0.94 %, 0.95 %) | ±10 nm (1.87 %, 1.90 %) |
| SG13G2 | `stage4t` M1 (P) | 0.84 µm | ±5 nm (0.59 %, 0.60 %) | ±10 nm (1.18 %, 1.20 %) |
| SG13G2 | `stage4t` M2 (N) | 0.42 µm | none (+4 nm, off the grid, passes at 0.95 %) | ±5 nm (1.18 %, 1.20 %) |

Between grid steps the bound is the set-up's 1 % on both kits: SKY130 M1 +10.5 nm
(1.00 %) passes and +10.6 nm fails, −10.4 nm passes and −10.5 nm (1.01 %) fails;
SG13G2 M1 +8 nm (0.95 %) passes and +9 nm (1.07 %) fails. A width drawn one grid step
(5 nm) off its schematic therefore passes LVS on any device wider than about 0.5 µm,
two steps on one wider than about 1 µm (SKY130's M1); on SG13G2's 0.42 µm device no
step passes. A W error under 1 % is for the schematic and the simulation to catch,
not LVS. On L no grid step passes: 5 nm is 3.3 % of SKY130's 0.15 µm and 3.8 % of
SG13G2's 0.13 µm.

`tests/lab6.test` holds the bound on both kits through the lab's own LVS step
(`lab6::lvs`, both comparisons) on copies of its run's netlists, reading the tolerance
from the kit's set-up: M1's W one grid step inside (passes) and the next step (one
property error, `(w)`, beside "Circuits match uniquely": fails), as a resized
`stage4t.sch` arrives; M1's W and L in the extracted layout at 0.9 times the tolerance
(pass) and 1.1 times (fail, `(w)`, `(l)`): SKY130 L 0.151356 and 0.151659 µm against
0.15, SG13G2 L 0.131175 and 0.131438 µm against 0.13; and `in` and `out` swapped in
`stage4t`'s `.subckt` line, `outa` and `outb` in `puf_pair`'s, each in the schematic
netlist and in the extracted one (`puf_pair LVS` fails, named, and every other verdict
of the run passes). netgen takes under a second for each.

The layout-rule script reads the `.mag` files Magic wrote (uses, transforms,
the generators' parameters) and a flattened copy for the guard rings; a guard ring
is closed when each of its four sides is found next to the block and the union of
its shapes covers each side's centre line from corner to corner. For the dummy ties
it extracts that flattened copy with Magic (the kit's LVS extraction style). The copy
is flattened without the cells' own labels and given back only the block's pins, so
an extracted net is called vdd or vss only when it reaches the block's vdd or vss
pin: a dummy's own rail labels cannot name a rail it has lost. Each extracted device
inside a dummy's box is matched to the drawn device whose box holds it (as many as
drawn, no more), and each of its terminals must be on vdd or vss; one that is not is
named with its dummy, device and terminal, and called floating when its node reaches
no other device terminal and no pin (the reference: 64 terminals of 16 devices in
4 dummies, 32 on vdd and 32 on vss, on both kits).

## Planted faults

`make faults` (or `tclsh bin/faults.tcl ONLY=lab6_*`) applies each edit in
`labs/lab6/faults.tcl` to the drawn layout — a `layout` edit, a Magic Tcl snippet run
after the reference is drawn, using the generator's named rectangles (`lay::anchor`)
— and hands it to this grader. A fault counts as caught only if the lab exits
non-zero and the named check fails; `lab6_cut_spacing` must fail both DRC tools.
`lab6_dummy_floating_gate` is the project's own (the specification's list proves the
layout-rule grader on both kits with `lab6_no_dummy` and `lab6_no_guard_ring`): CI
plants it on SKY130, `make faults` on both kits. It cuts the metal1 line that ties
the gate of the dummy cell's M1 (P) to the n-tap strip, in `dummy4t` itself, so the
gate floats in each of the four dummies while their shape, place and devices stay
as drawn: only `layout rule: dummy ties` fails (LVS fails it too).

## Results

Areas, DRC/LVS outcomes and runtimes per kit: [results/sky130A.md](results/sky130A.md),
[results/ihp-sg13g2.md](results/ihp-sg13g2.md). Renders (KLayout):

| | SKY130 | SG13G2 |
|---|---|---|
| stage | ![](docs/sky130A_stage4t.png) | ![](docs/ihp-sg13g2_stage4t.png) |
| pair, left end | ![](docs/sky130A_puf_pair_end.png) | ![](docs/ihp-sg13g2_puf_pair_end.png) |
| pair | ![](docs/sky130A_puf_pair.png) | ![](docs/ihp-sg13g2_puf_pair.png) |

## Lab 6b: parasitic extraction and the post-layout re-run

```
make lab6 KIT=sky130A VIEW=pex                  # post-layout short form (CI)
make lab6 KIT=ihp-sg13g2 VIEW=pex FORM=full     # full form: R+C netlist, Lab 3 and Lab 5 full
tclsh labs/lab6/pex.tcl KIT=sky130A VIEW=pex_rc PARTS=lab5   # one part, R+C
```

`VIEW=pex` hands the run to `labs/lab6/pex.tcl`. It draws the reference layout as
Lab 6a does, flattens `puf_pair` (and `ring4t` for the ring bench) and extracts it with
Magic: `extract do resistance`, `extresist all`, `ext2spice extresist on`,
`ext2spice cthresh 0` (R+C), or capacitance only. Everything goes to
`build/<kit>/lab6/<run>/pex/`; nothing extracted is committed. With `VIEW=pex` the
short form uses the C-only netlist (its simulations are the slow part, not the
extraction: Magic takes under 10 s for R+C on both kits) and the full form the R+C
one; `VIEW=pex_c` and `VIEW=pex_rc` force one.

**The R + C netlist's double count.** Magic's `extresist` (8.3.629) adds every
coupling capacitor of a net to that net's capacitance to the substrate, and
`ext2spice` still writes the coupling capacitor: each net of the R + C netlist carried
its coupling twice (a loop node: 4.9 fF to the substrate against 1.1 fF in the C-only
netlist, the difference being exactly its 3.8 fF of coupling). `pex::undouble`
(lib/pex.tcl) takes the surplus off again: each net's substrate capacitors are scaled by
(G − Cc)/G, G being the net's substrate capacitance in the R + C netlist and Cc the sum of
its coupling capacitors, so the distribution along the net is kept; the netlist header
says how much was removed. The R + C and C-only netlists then agree on every net's
capacitance, and the R + C figure measures the resistance only.

**One switch.** `netlist::view top schematic|pex|pex_c outdir` (pex: R+C, pex_c: C only) (lib/netlist.tcl,
lib/pex.tcl) returns `{file cell pins}` like `netlist::dut`, so a bench takes either
view with a one-line change. The extracted `.subckt` has the schematic's name and
pins in the schematic's order, and the rings' nets carry the schematic's names:
each extracted net is found through the pins of the schematic instances it joins
(`xa.n[3]` is the net at `xa.xs_3.in`) and renamed whole, resistor nodes included
(`xa.n[3].t2`); no connection changes. A bench that starts the ring on `xa.n[3]`
(Lab 3, Lab 5) or sets `.ic v(xdut.n[3])` (Lab 2) therefore runs the extracted block
unchanged. Each extraction is checked: same pins, same transistor count as the
schematic, only kit devices, R and C, every PMOS body on vdd and every NMOS body on
vss (a vdd–vss short, as Magic makes on SG13G2 when the hierarchical cell is
extracted with `extract do resistance`, fails here; the flat extraction has none).

**Mismatch stays per device.** Magic writes every transistor as one line calling the
kit's device subcircuit (`X12 ... sky130_fd_pr__nfet_01v8 w=.. l=..`,
`... sg13_lv_nmos ...`), so the kit's mismatch corner draws each extracted device
separately. Proved by `tests/lab6_pex.test`: under the mismatch corner the two
rings of a chip differ, two chips differ and every device of ring A reads back a
delvto different from its mirrored twin in ring B; with the plain corner in the same
deck two chips are the same chip. The post-layout run checks the same on its
population ("mismatch per extracted device").

**What runs where.** Labs 3 and 5 keep their schematic benches (`VIEW=pex` is
refused there and sent here); `pex.tcl` calls their own code on the extracted
netlist: `lab3::pair_spec` + `population::run/stats` and `lab5::main_spec`,
`lab5::run_benches`, `lab5::compare`. Lab 2's figures come from `ringbench::deck`
on the extracted `ring4t` at the reference challenge; its window is sized for rings
down to 40 MHz so that a slowed extracted ring is measured (and fails the f_osc row)
rather than reported as too slow to time.

| form | extraction | Lab 2 ring | Lab 3 population | Lab 5 |
|---|---|---|---|---|
| short (CI) | C only | tt/27 °C/VDD, ss/125 °C/−10 %, ff/−40 °C/+10 % (idle held at tt/27 °C only, as the row says) | chips 0–2, 2 challenges, nominal + hot, extracted pair only | not run (PARTS=lab5 offline) |
| full | R + C | Lab 2's 45 conditions | Lab 3's full sample on tt (40 chips x 16 challenges x 9 conditions), both views | Lab 5's full form |

Every bench runs the schematic beside the extracted block, with one exception: the
short form's population runs on the extracted pair only. Its schematic twin (the same
chips, challenges and conditions) is a subset of Lab 3's short form (chips 0–5,
3 challenges, nominal, hot and VDD −10 %), which grades it (`tests/reference.test`,
`tests/lab3.test`); it was
not graded here and is not run a second time. The schematic figures of the short
form's population are therefore Lab 3's short form's; the report says so. Both forms grade the
point figures against the table, as Lab 3 does: the short form's 6 bits print their
95 % interval beside a failing figure, but never pass one outside its row. The ring
bench keeps both views in every form.

Results, schematic and extracted side by side (the shifts are explained below):
[results/pex_sky130A.md](results/pex_sky130A.md), [results/pex_ihp-sg13g2.md](results/pex_ihp-sg13g2.md).

## What the extraction shows

The committed reports ([SKY130](results/pex_sky130A.md), [SG13G2](results/pex_ihp-sg13g2.md))
hold the short form's figures, schematic and extracted side by side, and CI reruns them.
What follows explains their shifts and records two kinds of runs that no CI command
remakes, with their figures as those runs printed them: the sizing studies that led to the
present drivers (each variant drawn, extracted and run on the ring bench) and the R + C ring
run, `tclsh labs/lab6/pex.tcl KIT=<kit> VIEW=pex_rc PARTS=ring`.

### SKY130: the shifts, explained

- **f_osc −49 % (all three conditions).** Wiring. After extraction every loop node carries
  about 5 fF of wire and in-cell strap beside a few fF of device load (an earlier
  floorplan's extraction measured 4.6–5.4 fF per node, 3.1 fF of it inside the stage
  cell); the ring's delay is nearly proportional to the node charge, so the shift is
  the same at every corner. It is why the devices were resized (below): the schematic
  ring runs at 318 MHz at tt, the extracted one at 163 MHz.
- **Enabled current +8 to +12 %.** I = f·V·C plus short-circuit current: the extracted
  ring runs at half the frequency with about twice the switched capacitance, and its
  slower edges leave the stages' pull-up and pull-down on together longer.
- **Idle current 0 %.** Leakage is a property of the devices, which extraction does
  not change; the wiring carries no DC current.
- **Uniqueness and uniformity 66.7 %.** Six bits from three chips: one bit of six is
  17 %. Both fail their 40–60 % rows, with a 95 % sampling interval (30–90 %) that holds
  the row, so the sample cannot tell (the unmet list holds them); the full form
  (`FORM=full`, Lab 3's 640 bits on the R + C netlist) is where a real shift would show.

### SKY130: resizing the ring for the extracted load

The first sizing (minimum stage, C and C̄ drivers at twice a stage device) ran at
72.9 MHz at ss/125 °C/−10 % once extracted, against the 100 MHz floor. An inverting
stage draws its current through its C driver's two series PMOS and its C̄ driver's two
series NMOS, and the C and C̄ lines are static: widening the drivers speeds the ring
without adding switched charge, widening the stage adds charge as well as drive. The
enabled-current row (150 µA at ff/−40 °C/+10 %) bounds how far either can go. Measured
on the C-only extracted ring, reference challenge (each row a layout drawn and
extracted from the schematic with those sizes):

| stage (M1/M2, µm) | C̄ driver series NMOS | C driver series PMOS | f_osc ss/125 °C/1.62 V | I ff/−40 °C/1.98 V |
|---|---|---|---|---|
| 0.84/0.42 | 0.84 (nand2, shared with the loop gate) | 1.68 | 72.9 MHz | 86.5 µA |
| 1.26/0.63 | 1.68 (nand2) | 3.36 | 101 MHz | 141 µA |
| 0.84/0.42 | 2.52 (nand2) | 5.04 | 96.0 MHz | 115 µA |
| 0.84/0.42 | 4.2 (nand2) | 8.4 | 100 MHz | 125 µA |
| 1.05/0.53 | 3.36 (nand2) | 6.72 | 109 MHz | 139 µA |
| **1.05/0.53** | **3.36 (cbdrv, PMOS 0.42)** | **6.72** | **110 MHz** | **136 µA** |

The drivers saturate (×3 to ×5 gains 4 %), so the stage carries the rest: 1.25x. The
C̄ driver became a cell of its own (`cbdrv`): the loop gate `n[0] = en AND n[25]` keeps
the `nand2` it shared with the drivers, and the driver's PMOS, which only holds C̄ at
VDD, is minimum. The rows grew with the 6.72 µm PMOS: `puf_pair` is now 123.2 × 93.0 µm
(was 123.2 × 47.6 µm).

### SKY130: R + C (extresist), with the double count removed

The same ring extracted with resistance (`extract do resistance`, `extresist all`,
`ext2spice extresist on`, `cthresh 0`, then `pex::undouble`), `VIEW=pex_rc PARTS=ring`:

| condition | f_osc sch (MHz) | f_osc R + C (MHz) | shift | I sch (µA) | I R + C (µA) | idle R + C (nA) |
|---|---|---|---|---|---|---|
| tt/27C/1.80V | 318.0 | 146.1 | −54.0 % | 80.6 | 80.0 | 0.79 |
| ss/125C/1.62V | 213.8 | **101.5** | −52.5 % | 51.9 | 51.7 | 34.6 |
| ff/−40C/1.98V | 454.5 | 203.4 | −55.2 % | 121.4 | 120.0 | 0.5 |

Resistance costs another 8 % (li1 and the contacts); the ring holds the f_osc row at
ss with 1.5 % to spare and the current row at ff with 20 % (R + C), 9 % (C only). The
margin at ss is thin: a challenge with 17 inverting stages runs 10–14 % slower than
the reference challenge's 19 (Lab 2), so after extraction such a challenge would fall
below 100 MHz at ss/125 °C/−10 %. Lab 6b grades the reference challenge; the rest is
the next layout's work (shorter in-cell straps, folded driver devices so the rows
shrink back).

### SG13G2: the shifts, explained

- **f_osc −47 to −48 % (all three conditions).** Wiring: about 4.7 fF of wire and
  in-cell strap on every loop node (0.7 fF of it coupling to each neighbouring loop
  node, which an inverting stage doubles by Miller) beside a few fF of device load;
  the delay follows the node charge, so the shift is the same at every corner.
- **Enabled current within ±1 %; idle 0 %.** The extracted ring switches about twice
  the capacitance at half the frequency; leakage is the devices' own.
- **Lab 3 figures (uniqueness 67 %, uniformity 33 %, flips at 125 °C 1 of 6 bits).**
  Six bits from three chips: one bit is 17 %. They fail their rows with a 95 % sampling
  interval that holds the row (the unmet list holds them); the flipped bit is a close
  pair. Lab 3's full sample on the R + C netlist is where a real shift would show (not
  run).

### SG13G2: resizing the drivers for the extracted load

The first sizing ran at 86.8 MHz at ss/125 °C/−10 % once extracted; the drivers widened
in the previous round reached 98.1 MHz (C only) and 96.6 MHz (R + C) with the idle row
at 1.83 nA, and that round concluded that sizing alone could not meet both rows. The
idle operating point read device by device (ngspice `show`: PSP terminal currents)
showed where the 1.83 nA went: the C driver's off PMOS stack 0.58 nA, the C̄ driver's
en device 0.51 nA, the stages 0.43 nA, the rest 0.3 nA. Two changes that cost almost no
leakage close the gap: the C̄ driver's ch device (on in the idle state) 2.52 → 6.3 µm,
and the C driver's PMOS stack 2.4/0.13 → 4.8/0.18 µm, since a lone lv PMOS at 0.18 µm
leaks 2.7 times less for 1.4 times less current. The whole study, each variant drawn,
extracted and run on this bench, is in design/README.md ("The SG13G2 ring between two
rows"). Now: **104.5 MHz (C only), 102.8 MHz (R + C)** at ss/125 °C/−10 %, idle 1.94 nA
(1.96 nA with 21 inverting stages); both rows keep about 3 % of margin. The price is
area: the rows are as tall as the widest driver device, and the pair grew from 6713 to
10599 µm² ([Lab 6a report](results/ihp-sg13g2.md)).

The earlier table of that round (C only, reference challenge; stage M1/M2, C̄ driver
PMOS; series NMOS (ch, en), C driver series PMOS, f_osc at ss/125 °C/1.08 V, idle at
tt/27 °C), for the record:

| stage M1/M2 (µm) | C̄ driver: PMOS; series NMOS (ch, en) | C driver series PMOS | f_osc ss/125 °C/1.08 V | idle tt/27 °C |
|---|---|---|---|---|
| 0.84/0.42 | 0.84; 0.84, 0.84 (nand2, shared with the loop gate) | 1.68 | 86.8 MHz | 1.90 nA |
| 1.26/0.63 | 1.68; 1.68, 1.68 (nand2) | 3.36 | 111 MHz | 3.65 nA |
| 1.26/0.63 | 0.84; 1.68, 1.68 (nand2) | 3.36 | 111 MHz | 3.17 nA |
| 0.84/0.42 | 0.84; 2.52, 2.52 (nand2) | 5.04 | 113 MHz | 3.89 nA |
| 0.84/0.42 | 0.15; 1.68, 1.68 (nand2, the loop gate's PMOS too) | 3.36 | 99.9 MHz | 2.44 nA |
| 0.84/0.42 | 0.15; 1.26, 1.26 (cbdrv) | 2.52 | 96.9 MHz | 1.98 nA |
| 0.84/0.42 | 0.15; 2.52, 1.26 (cbdrv) | 2.52 | 100.0 MHz | 2.01 nA |
| 0.84/0.42 | 0.15; 3.36, 1.26 (cbdrv) | 2.52 | 101 MHz | 2.02 nA |
| PMOS 0.63 / 0.42 | 0.15; 2.52, 1.26 (cbdrv) | 2.4 | 98.5 MHz | 1.97 nA |
| PMOS 1.26 / 0.42 | same | 2.4 | 95.5 MHz | 1.97 nA |
| PMOS 1.68 / 0.42 | same | 2.4 | 89.5 MHz | 1.97 nA |
| 0.84/0.42, loop gate nand2 1.5x | same | 2.4 | 99.6 MHz | 1.98 nA |
| 0.84/0.42 | 0.15; 2.52, 1.05 (cbdrv) | 2.4 | 98.1 MHz | 1.83 nA |

### SG13G2: R + C (extresist), with the double count removed

`tclsh labs/lab6/pex.tcl KIT=ihp-sg13g2 VIEW=pex_rc PARTS=ring` (9 passed, 0 failed):

| condition | f_osc sch (MHz) | f_osc R + C (MHz) | shift | I sch (µA) | I R + C (µA) | idle R + C (nA) |
|---|---|---|---|---|---|---|
| tt/27C/1.20V | 327.0 | 167.8 | −48.7 % | 60.8 | 59.8 | 1.9 |
| ss/125C/1.08V | 199.7 | 102.8 | −48.5 % | 33.3 | 33.0 | 37.8 |
| ff/-40C/1.32V | 503.3 | 259.5 | −48.4 % | 105.0 | 102.9 | 2.1 |

## Exercises

1. Measure the y offset between the two rings' centres and estimate, from a
   threshold gradient of 1 mV per 100 µm, the systematic frequency difference it
   leaves; compare with the mismatch sigma of Lab 3.
2. Remove the dummies in a copy (`DESIGN=` an edit that deletes them) and read which
   checks fail and why only those.
3. Halve the slot pitch in the kit's `layout` item and read which rules fire first,
   in Magic and in KLayout.
