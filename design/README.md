# Reference design library

xschem schematics of every reference block, drawn from kit devices only.

```
design/common/xschem/   kit-neutral compositions: ring4t, ring_conv, ring_gated (and later the PUF pair)
design/<kit>/xschem/    leaf cells in the kit's devices: inv, nand2, cbdrv, nor2, stage4t, header, dummy4t
design/common/mag/      layout (Magic Tcl): lay.tcl the generator, cells.tcl the floorplans of
                        the leaf cells, ring4t and puf_pair (Lab 6); the scripts are the source,
                        the .mag/GDS they write go to build/
```

The 6T SRAM of Lab 7: `design/<kit>/xschem/sram6t.sch` (the bitcell; pins wl, bl, blb, q,
qb, vdd, vss), `design/common/xschem/sram_row8.sch` and `sram8x8.sch` (eight cells on a
word line, eight word lines: the 8x8 array of the pattern test), and the bitcell layout
`design/<kit>/mag/sram6t.tcl` on the floorplan `design/common/mag/sram6t_floorplan.tcl`
(sizes, beta and gamma: labs/lab7/README.md).

A composition names its leaf cells by symbol (`stage4t.sym`); the netlister's library
path puts `design/<kit>/xschem` first, so one ring schematic serves both kits. A design
handed to a grader with `DESIGN=path/cell.sch` goes in front of that path: a cell of the
same name replaces the reference cell (a sub-cell needs its `.sym` beside it).

## Conventions every ring design follows (the benches rely on them)

| item | convention |
|---|---|
| pins | `en`, `out`, `vdd`, `vss`; the configurable ring also `ch[24:0]` |
| loop nodes | `n[0]`, `n[1]`, ...: the bench starts the ring with one wavefront by setting them |
| 4T ring | stage k drives `n[k+1]` from `n[k]`; `ch[k]=1` makes it invert; `n[0] = en AND n[25]` |
| challenge words | written MSB first: the leftmost character is `ch[24]` |
| idle | `en=0`; the 4T ring then forces every stage to a buffer (paper 000, Fig. 6(c)) |

## Sizing, with reasons (W/L in µm)

| cell | device | SKY130 | SG13G2 | reason |
|---|---|---|---|---|
| stage4t | M1 (PMOS, source = C) | 1.05/0.15 | 0.84/0.13 | short length and small width: Pelgrom mismatch σ(ΔVt) ∝ 1/√(WL) is the PUF's entropy, so the ring devices are small; PMOS twice the NMOS width balances rise and fall. SKY130 is 1.25x the first sizing: after extraction each loop node carries about 5 fF of wiring, several times the devices' own load, so a wider stage is nearly free in speed per charge (Lab 6b) |
| stage4t | M2 (NMOS, source = C̄) | 0.53/0.15 | 0.42/0.13 | as above |
| stage4t | M3 (PMOS pass, gate C), M4 (NMOS pass, gate C̄) | 1.05, 0.53 | 0.84, 0.42 | the pass pair of a buffer stage matches the inverter's devices, so both modes load a node alike |
| nor2 (C driver) | M1, M2 series PMOS | 6.72/0.15 | 4.8/0.18 | an inverting stage's pull-up current flows through this stack: its resistance adds to M1's. Lab 6b: at the first sizing (1.68) the extracted ring ran at 73 MHz (SKY130) and 87 MHz (SG13G2) at ss/125 °C/−10 %; the stack is 3.2x (SKY130) M1's width. The C line is static, so a wider driver adds no switched charge. On SG13G2 both devices are off in the idle state and the stack's leakage counts against the 2 nA row (0.58 nA of the ring's 1.83 nA at 2.4/0.13, read device by device from the idle operating point), so its length is 0.18: a lone lv PMOS then leaks 2.7 times less for 1.4 times less current (tt, 27 °C), and twice the width buys a 1.4 times stronger stack for about the same leakage. 0.26 µm does not pay: at 9.6/0.26 the ring drew 2.18 nA |
| nor2 | M3, M4 NMOS | 0.42 | 0.15 | only hold C low. On SG13G2 their gates sit at VDD in the idle state and gate tunnelling through the thin oxide dominates idle leakage, so they are minimum |
| cbdrv (C̄ driver) | M3 (gate ch, at C̄), M4 (gate en, at vss): series NMOS | 3.36, 3.36 | 6.3, 1.05 | the pull-down current of an inverting stage flows through this stack (as the C driver's, for C̄). On SG13G2 idle leakage bounds it: with ch = 1 the en device is the one off device of the stack and sets the leakage (0.51 nA of the ring's idle current), the ch device is on and costs almost none, so the ch device is wide (2.52 → 6.3 µm: +1.6 % f_osc at ss for +0.05 nA) and the en device narrow (at 1.26 µm the ring drew 2.01 nA idle with 21 inverting stages). The lv NMOS leaks more, not less, at a longer channel (26 pA/µm at 0.13, 58 pA/µm at 0.18, VDS = 1.2 V), so the NMOS stay at 0.13 |
| cbdrv | M1, M2 PMOS | 0.42 | 0.15 | only hold C̄ at VDD, statically: minimum, because an on PMOS whose gate sits at 0 tunnels in proportion to its area (on SG13G2 the first sizing's 0.84 µm pair cost 0.7 nA of the ring's idle current) |
| nand2 (enable gate) | M1 (gate en), M2 (gate n[25]) PMOS; M3, M4 series NMOS | 0.84, 0.84; 0.84 | 0.15, 0.84; 0.84 | the loop's AND (n[0] = en AND n[25], with inv xai) and the conventional ring's enable: series NMOS at twice the inverter's pull down like one inverter. M1 only holds the output high while disabled; on SG13G2 it is minimum because it is on, and tunnels, in the idle state |
| inv | M1 PMOS, M2 NMOS | 0.84, 0.42 | 0.84, 0.42 | conventional ring, gated ring and logic: the same minimum inverter as the 4T stage |
| header | M1 NMOS | 4.2/0.15 | 4.2/0.13 | paper 001 header: ten unit widths keep the source follower's drop close to Vtn at the ring's current |
| dummy4t | M1, M2 PMOS; M3, M4 NMOS | 1.05; 0.53 | 0.84; 0.42 | the stage's four devices as row-end dummies of the layout (Lab 6), every terminal on its rail: real devices in layout and schematic, no current, no function |

The C/C̄ drivers are `C̄ = NAND(ch, en)` (cell `cbdrv`) and `C = NOR(C̄, /en)` (cell `nor2`): `en=0` forces every stage
to a buffer whatever the challenge register holds, so the idle state of Fig. 6(c) never
depends on clearing the challenge, and each driver's idle leakage path is a stacked pair.

## The SG13G2 ring between two rows: speed after extraction and idle leakage

On SG13G2 the extracted ring must still run at 100 MHz at ss/125 °C/−10 % (the f_osc row,
Lab 6b) while the schematic draws at most 2 nA idle at tt/27 °C (the leakage row), and the
thin oxide makes every on or off device leak. The idle operating point read device by
device (ngspice `show`, the PSP terminal currents) split the first sizing's 1.83 nA as:
C driver PMOS stack 0.58 nA, C̄ driver en device 0.51 nA, the stages (M2 off, M4's gate
tunnelling) 0.43 nA, the rest (enable gate, loop and output inverters) 0.3 nA. Each
variant below was drawn, extracted and run through Lab 6b's ring bench (reference
challenge); f_osc is the extracted ring's at ss/125 °C/−10 %, leakage the ring's at
tt/27 °C:

| variant (W/L in µm, change from the first sizing) | f_osc ss, C only | f_osc ss, R + C | idle |
|---|---|---|---|
| first sizing | 98.1 MHz | — | 1.83 nA |
| stage PMOS 0.84 → 1.26 | 94.2 MHz | — | 1.83 nA |
| stage PMOS 0.84 → 0.63 | 97.3 MHz | — | 1.83 nA |
| whole stage × 1.25 | 101 MHz | — | 2.00 nA (fails) |
| enable gate NMOS 0.84 → 1.26 | 98.2 MHz | — | 1.84 nA |
| stage NMOS 0.46, C̄ driver ch device 6.3 | 101.6 MHz | 99.9 MHz | 1.94 nA |
| the same, C driver PMOS 3.6/0.13 | 107 MHz | — | 2.21 nA (fails) |
| **C̄ driver ch device 6.3, C driver PMOS 4.8/0.18 (the reference)** | — | **102.8 MHz** | **1.94 nA** |
| the same, C driver PMOS 7.2/0.26 | — | 103 MHz | 1.95 nA |
| the same, C driver PMOS 9.6/0.26 | — | 105 MHz | 2.18 nA (fails) |

What it teaches: the stage itself is at its optimum (a wider PMOS adds more load than
drive, a wider NMOS adds leakage through M2); the pull-up and pull-down paths run through
the C/C̄ drivers, whose lines are static, so the drivers are the lever; and the leakage
row is met by spending width where the device is on in the idle state (the ch device) or
by a longer channel where it is off (the C driver's PMOS). Both rows keep about 3 % of
margin: the layout's wiring (about 4.7 fF per loop node against a few fF of device
charge) costs the ring half its speed, and the next layout revision should cut it.

## The PUF pair and its dummies

`puf_pair` is two `ring4t` under one challenge, plus four `dummy4t` (`xdum_al`, `xdum_ar`,
`xdum_bl`, `xdum_br`): the layout closes each ring's row with a stage-shaped dummy at
both ends (Lab 6), and a dummy is a real device in both views, so the schematic has them
too. Their gates, drains, sources and bulks sit on the rails (PMOS on vdd, NMOS on
vss): they carry no current and the pair's function is unchanged; LVS matches them
device for device. The layout generator takes every W/L from these schematics.

## Idle state: study of alternatives

Two rows of the unmet list (`make unmet`) come from the idle state of paper 000 Fig. 6(c)
(en = 0, C = 0, C̄ = VDD, every stage a buffer, every loop node at 0):

- **lab2.idle_leakage**, idle leakage per ring at 27 °C ≤ 2 nA at every process corner and
  VDD −10/0/+10 % (15 conditions). The reference ring4t fails at ff and fs on SKY130 (worst
  5.47 nA) and at ff, sf, fs and tt +10 % on SG13G2 (worst 13.3 nA).
- **lab4.enable_gate**, idle |VGS| ≤ 50 mV for every PMOS of the ring loop, at 27 and
  125 °C. The stages stay below 1 mV, but the loop's enable gate NAND2(en, n[25]) holds
  na high through its PMOS with their gates at 0: |VGS| = VDD.

This section records what was tried for both rows, on both kits, before the design is
changed. The reference circuits above are unchanged: a new idle state makes every result
of Labs 2–6 stale and lands as a change of its own. The study's scripts are in
`design/study/` (`tclsh design/study/study.tcl KIT NAME` measures one candidate with the
project's own benches, about an hour of simulation per candidate and kit; results go to
`build/study/res/`, and `tclsh design/study/table.tcl KIT ref c1 c2 c3 c4` prints the
tables below from them).

### How the candidates were measured

Each candidate is a ring4t netlist in the kit's devices only (nfet_01v8/pfet_01v8,
sg13_lv_nmos/sg13_lv_pmos, the diffusion areas of the xschem symbols), with the reference's
pins, loop nodes n[0..25] and instance names, so the project's own benches take it
unchanged (lib/ringbench.tcl, labs/lab4/idle.tcl). The netlists are written by a Tcl
script (kept out of the tree, in build/); four 0-V ammeters split the supply current
between the stages' n-wells, the C drivers, the C̄ drivers and the /en line with the enable
gates.

| figure | bench | conditions |
|---|---|---|
| idle leakage | `ringbench::idle_deck` (en = 0, operating point) | 27 °C, tt/ss/ff/sf/fs × VDD −10/0/+10 %; the LFSR words of Lab 2 with 17, 19 and 21 ones held on ch; the worst of the three per condition |
| idle \|VGS\| | `lab4::idle_deck`, `lab4::pmos_table`; loop by `lab4::loop` | tt, 27 and 125 °C; every challenge bit 0 (as Lab 4) and the 21-ones word held; the worst per class: the stages, the rest of the loop (the enable gates) |
| f_osc, enabled current | `ringbench::deck` (single wavefront from .ic) | tt/27 °C, ss/125 °C/−10 %, ff/−40 °C/+10 %; the three words |
| start | transient from the idle operating point, en rising at 1 ns; rising edges of out timed to 40 ns | the three conditions above × three words; for the recommended candidate also the 45 conditions of Lab 2's full grid and six mismatch seeds (tt_mm/ss_mm/ff_mm, mos_*_mismatch) at the three conditions |

A start counts as the single-wavefront state when the periods of the second half of the
window agree within 2 % and the frequency is within 10 % of the ring bench's
single-wavefront f_osc at the same condition (three wavefronts run at three times it).
The reference's figures from these netlists reproduce the committed Lab 2 tables
(5.47 nA, 13.3 nA).

### Where the reference's idle current goes

| kit, condition | total | split |
|---|---|---|
| SKY130, ff/27 °C/1.98 V | 5.47 nA | enable path 3.09 nA (mostly xai's PMOS: off, gate and source at VDD, drain at 0), C-driver PMOS stacks 1.82 nA, C̄ drivers 0.37 nA, stage n-wells 0.20 nA |
| SG13G2, ff/27 °C/1.32 V | 13.3 nA | C̄ lines at VDD 7.97 nA, C drivers 3.86 nA, enable path and /en 1.49 nA |

The 25 stages alone, with C = 0 and C̄ = VDD from ideal sources and n[0] = 0, draw from C̄
0.05 nA on SKY130 and, on SG13G2 at ff, 1.96, 2.52 and 3.43 nA at 1.08, 1.20 and 1.32 V
(M2 off with VDS = VDD, M4's gate held on at VDD): on SG13G2 the Fig. 6(c) state is past
the row at ff with any drivers at all.

Device facts behind the choices (27 °C, |VGS| = 0, |VDS| = 1.1 VDD, per µm of width):

| kit, corner | PMOS off current at L = | NMOS off current |
|---|---|---|
| SKY130 ff | 0.15: 4.4 nA, 0.18: 0.10 nA, 0.25 and longer: at the 2 pA floor of the drain junction | 4 pA at 0.15 |
| SG13G2 ff | 0.13: 500 pA, 0.18: 122 pA, 0.35: 38 pA, 0.5: 27 pA (beyond 0.35 µm the on current falls as fast as the off current) | 188 pA at 0.13, more at a longer L (384 pA at 0.18) |

So on SKY130 every PMOS that is off at full VDS in idle must be 0.25 µm long, after which
its leakage is gone; on SG13G2 no length makes a wide off PMOS cheap, lv NMOS are stacked
rather than lengthened, and every on NMOS with its channel at 0 tunnels through its gate.

### The candidates

All four replace the enable gate: n[0] = en AND n[25] becomes two NOR2 driven by /en,
x = NOR(/en, n[25]) and n[0] = NOR(/en, x), and the output buffer out = NOR(/en, n[25])
(its function unchanged: NOT n[25] when enabled). In idle every input of these gates is 0
or /en = VDD: the /en PMOS has its gate at its source, the other PMOS its gate at 0 and
its source on an idle-0 node, which candidates 1 and 2 tie to 0 with an NMOS clamp
(gate /en) on the inner node of the series pair (without it the node floats to 0.23 V on
SKY130 at 27 °C).

1. **Idle C = C̄ = 0 from per-stage drivers** (every 4T device at zero gate drive). C̄ must
   now be 0 in idle: a = NAND(ch, en) (minimum devices), C = NOR(a, /en) as today, its /en
   PMOS 11.6/0.25 µm (SKY130) or 8.8/0.35 µm (SG13G2), and C̄ = NOR(/en, C) with a single
   C-gated pull-down (1.68 / 1.05 µm) that is off with VDS = 0 in idle, a minimum /en
   pull-down and a minimum-width /en PMOS 0.5 (SKY130) or 0.35 µm (SG13G2) long. The enable
   NOR's /en PMOS is 2.9/0.25 (SKY130) and 4.6/0.35 µm (SG13G2).
2. **Fig. 6(c) kept, the drivers' off paths longer or stacked.** The C driver's /en PMOS
   11.6/0.25 µm (SKY130) or 8.8/0.35 µm (SG13G2); on SG13G2 the C̄ NAND's en NMOS stacked,
   2 × 2.1 µm; enable gates as in 1.
3. **One PMOS header gating every driver.** A single header (gate /en; 11.6/0.25 µm on
   SKY130, 8.8/0.35 µm on SG13G2) feeds a rail vh that an NMOS (gate /en) ties to 0 in idle.
   On vh: chb = INV(ch), C = NOR(/en, chb) and C̄ = NOR(/en, C) without their /en PMOS (the
   header is it), each line held at 0 in idle by its /en NMOS; the C pull-up is 6.72/0.15
   (SKY130) or 3.2/0.13 µm (SG13G2) and the C̄ pull-down 1.68 or 1.05 µm, both off with
   VDS = 0 in idle and so free of leakage. The enable gates sit on vh too, so the loop holds no /en PMOS of its own. Idle C = C̄ = 0;
   25 per-stage /en PMOS become one device.
4. **Candidate 3 with every loop node clamped** (the recommendation). An NMOS (gate /en,
   minimum) on each of n[1] .. n[25] holds the node at 0 in idle; n[0] is held by the enable
   gate. The C̄ pull-down is widened to 3.36 (SKY130) and 2.1 µm (SG13G2), and on SKY130 the
   C pull-up to 8.4 µm and the header to 14.5/0.25 µm, to give back the speed the clamps'
   drains take: in idle all three are off with VDS = 0 (the header is one device), so the
   widening costs no idle current.

An intermediate form of 3, with the driver lines left undriven on the cut rail, was also
run: on SG13G2 it drew 0.41 nA at worst but its C lines floated to 86 mV at 125 °C; on
SKY130 its operating point did not converge at tt and sf without a pseudo-transient. Driven
lines (3) fix both.

### Figures

Idle leakage: the worst of the three words at each of the 15 conditions. |VGS| in mV, 27 °C /
125 °C, the worst over both challenge settings; "enable gates" is the loop outside the
stages (NAND and inverter in the reference, the two NOR2 in 1–4). f_osc at tt/27 °C for the
19-ones word (17–21 ones in brackets), at ss/125 °C/−10 % the slowest word; current at
ff/−40 °C/+10 % the largest. Start: runs in the single-wavefront state / runs (the three
conditions; then Lab 2's full grid and the mismatch seeds; the reference's grid runs are
judged by their periods alone). Devices and ΣW·L: the whole ring4t.

SKY130 (limits: 2 nA; 50 mV; f_osc 100–600 MHz; 150 µA)

| candidate | idle leakage, worst | conditions ≤ 2 nA | \|VGS\| stages, mV | \|VGS\| enable gates, mV | f_osc tt/27 °C | f_osc ss/125 °C/−10 % | current ff/−40 °C/+10 % | starts in one wavefront | devices, ΣW·L |
|---|---|---|---|---|---|---|---|---|---|
| reference | 5.47 nA at ff/27C/1.98V | 9/15 | 0.00484 / 0.121 | 1800 / 1800 | 310 MHz (278 MHz–324 MHz) | 184 MHz | 124 µA | nominal 9/9; grid 135/135; mismatch 50/54 | 310, 94.8 µm² |
| 1 (C = C̄ = 0, per-stage drivers) | 539 pA at ff/27C/1.98V | 15/15 | 225 / 91.7 | 199 / 82.7 | 310 MHz (277 MHz–325 MHz) | 182 MHz | 128 µA | nominal 8/9 | 417, 137.4 µm² |
| 2 (Fig. 6(c), long/stacked off paths) | 646 pA at ff/27C/1.98V | 15/15 | 0.00418 / 0.0551 | 0.00417 / 0.0552 | 310 MHz (278 MHz–325 MHz) | 183 MHz | 128 µA | nominal 9/9 | 317, 144.7 µm² |
| 3 (header-gated drivers) | 781 pA at ss/27C/1.98V | 15/15 | 225 / 91.7 | 199 / 82.7 | 312 MHz (278 MHz–327 MHz) | 185 MHz | 120 µA | nominal 9/9 | 313, 56.7 µm² |
| **4 (3 + loop-node clamps)** | 799 pA at ss/27C/1.98V | 15/15 | < 0.001 / < 0.001 | < 0.001 / 0.00808 | 308 MHz (273 MHz–324 MHz) | 181 MHz | 125 µA | nominal 9/9; grid 135/135; mismatch 54/54 | 338, 71.6 µm² |

SG13G2

| candidate | idle leakage, worst | conditions ≤ 2 nA | \|VGS\| stages, mV | \|VGS\| enable gates, mV | f_osc tt/27 °C | f_osc ss/125 °C/−10 % | current ff/−40 °C/+10 % | starts in one wavefront | devices, ΣW·L |
|---|---|---|---|---|---|---|---|---|---|
| reference | 13.3 nA at ff/27C/1.32V | 5/15 | 0.0122 / 0.645 | 1200 / 1200 | 321 MHz (300 MHz–328 MHz) | 182 MHz | 108 µA | nominal 9/9; grid 135/135; mismatch 50/54 | 310, 78.1 µm² |
| 1 (C = C̄ = 0, per-stage drivers) | 6.27 nA at ff/27C/1.32V | 11/15 | 0.729 / 42 | 0.569 / 30 | 317 MHz (296 MHz–326 MHz) | 178 MHz | 111 µA | nominal 9/9 | 417, 121.3 µm² |
| 2 (Fig. 6(c), long/stacked off paths) | 10.5 nA at ff/27C/1.32V | 6/15 | 0.0114 / 0.669 | 0.0114 / 0.664 | 321 MHz (300 MHz–329 MHz) | 181 MHz | 112 µA | nominal 9/9 | 342, 148.8 µm² |
| 3 (header-gated drivers) | 716 pA at ff/27C/1.32V | 15/15 | 0.729 / 42 | 0.574 / 29.9 | 320 MHz (299 MHz–327 MHz) | 182 MHz | 102 µA | nominal 8/9 | 313, 28.7 µm² |
| **4 (3 + loop-node clamps)** | 871 pA at ff/27C/1.32V | 15/15 | < 0.001 / 0.00104 | < 0.001 / 0.0565 | 326 MHz (302 MHz–334 MHz) | 183 MHz | 106 µA | nominal 9/9; grid 135/135; mismatch 54/54 | 338, 32.6 µm² |

### What the figures say

- **Candidate 1** meets the leakage row on SKY130 (0.54 nA) but not on SG13G2 (6.27 nA at
  ff/1.32 V: 2.9 nA through the 25 C-driver PMOS stacks, which a longer /en PMOS does not
  stop on lv devices, 1.7 nA in the a and C̄ drivers, 1.7 nA through the /en inverter and the
  enable gates). It fails the |VGS| row on SKY130: with C = C̄ = 0 nothing drives the loop
  nodes, which float to where leakage leaves them, 225 mV
  at 27 °C on SKY130 (42 mV at 125 °C on SG13G2, 8 mV from the limit). One start of nine
  (ff/−40 °C/+10 %, 19 ones, SKY130) ran in a mixed mode at 1.7 times f_osc at 40 ns (in one
  wavefront again by 160 ns).
- **Candidate 2** meets both rows on SKY130 (0.65 nA; |VGS| 55 µV) at the reference's
  speed, for 53 % more ΣW·L (25 long /en PMOS of 11.6 µm). On SG13G2 it cannot meet the
  leakage row (10.5 nA at ff/1.32 V): the stages themselves draw 3.4 nA from C̄ = VDD.
- **Candidate 3** meets the leakage row on both kits (0.78 and 0.72 nA) with the smallest
  area, but the loop nodes are still undriven: 225 mV on SKY130 at 27 °C, 42 mV on SG13G2 at
  125 °C, and one SG13G2 start (ss/125 °C/−10 %, 21 ones) ran at 2.6 times f_osc, still
  irregular (periods 1.3–5.0 ns) from 160 to 200 ns.
- **Candidate 4** meets both rows on both kits at every condition measured: idle leakage
  0.80 nA worst on SKY130 (ss/1.98 V; margin 2.5×, of which 0.2 nA are the stages' n-well
  junctions as in the reference) and 0.87 nA on SG13G2 (ff/1.32 V; margin 2.3×, 0.65 nA of it
  drawn through the /en inverter: the gate current of the 79 /en NMOS and the inverter's own
  leakage; 0.21 nA the header); loop |VGS| below 0.06 mV at 125 °C (limit 50 mV). Every start was in the single-wavefront
  state: the 9 nominal runs, the 135 runs of the full grid (each against the ring bench's
  f_osc at its own condition) and the 54 mismatch runs on each kit. Over that grid f_osc
  stays within 164–460 MHz (SKY130) and 179–513 MHz (SG13G2), the enabled current at most
  141 µA (SKY130, ff/125 °C/+10 %) and 106 µA (SG13G2).
- **The reference's own start**: with mismatch, 4 of its 54 runs on each kit were not in one
  wavefront at 40 ns (SKY130 up to 1.5 times f_osc, SG13G2 three times it at tt and ss,
  seed 13, 21 ones); run to 200 ns, each was back in one wavefront by 160 ns. When en rises
  every inverting stage has its output equal to its input and switches at once, in the
  reference as in every candidate; how many extra edges survive depends on the order in
  which C, C̄ and n[0] are released. Lab 3 starts its rings from .ic and does not see it; a
  counter that gates the ring for a fixed time after en should wait out the start.

### Recommendation: candidate 4

It meets both rows on both kits with one topology (per-kit leaf sizes, as today), and it
costs, against the reference:

| | SKY130 | SG13G2 |
|---|---|---|
| f_osc tt/27 °C, 19 ones | 308 MHz (−0.5 %) | 326 MHz (+1.6 %) |
| f_osc ss/125 °C/−10 %, 17 ones | 181 MHz (−1.7 %) | 183 MHz (+0.5 %) |
| enabled current ff/−40 °C/+10 %, 21 ones | 125 µA (+1.0 %) | 106 µA (−1.7 %) |
| idle leakage, worst of 15 | 0.80 nA (was 5.47) | 0.87 nA (was 13.3) |
| devices | 338 (+28) | 338 (+28) |
| ΣW·L | 71.6 µm² (−24 %, was 94.8) | 32.6 µm² (−58 %, was 78.1) |

Per stage the drivers have 8 devices as before (chb inverter 2, C driver 3, C̄ driver 3)
plus the node clamp; the shared part is the header and the rail's NMOS, the /en inverter,
and three NOR2 of three devices in place of the NAND, its inverter and the output
inverter. The extracted SG13G2 ring kept only 3 % of f_osc margin at ss/125 °C/−10 %
(Lab 6b, above); candidate 4 is 0.5 % faster than the reference in the schematic, but the
clamps' drains and the new driver cells change the layout, so Lab 6b must be run again on
it before it lands.

How it differs from paper 000 Fig. 6(c):

- In Fig. 6(c) every stage is a buffer (C = 0, C̄ = VDD) and the 0 of n[0] is passed down the
  chain by M4; M2 holds VDD across it and M4's gate is at VDD. In candidate 4 C = C̄ = 0:
  every stage device has VGS = VDS = 0, the stage is neither inverter nor buffer, and each
  loop node is held at 0 by its own clamp, not through the chain. The stages draw nothing
  from the supply but their n-well junctions.
- The C/C̄ drivers are cut from VDD by one header instead of each holding its line at VDD
  or 0 from the supply: the only per-stage devices on VDD are the n-wells.
- The loop's enable gate is a NOR on /en whose PMOS is the header: no loop PMOS sees its
  gate below its source (paper 000's claim that the idle ring has no NBTI stress holds for
  the whole loop, not only the stages). Outside the loop the /en inverter's PMOS stays
  stressed (as today); the chb inverters of ch = 1 bits have their gate above their source,
  and on SKY130 the chb lines of ch = 0 bits, not held, float to 0.21 V at 27 °C (their
  inverter's PMOS at VGS = −0.21 V; 0.04 V at 125 °C). None of them times an edge.
- As in the reference (and unlike the paper, which clears the challenge), the idle state
  does not depend on the challenge register.

Landing it takes, besides the leaf cells and ring4t.sch: Lab 2's idle probe (it checks
every C̄ line near VDD), Lab 4's class of the enable gate (found today where the pin en
enters the loop; in candidate 4 /en enters it), the layout generator's cells for the new
drivers and clamps, and a new run of every lab.
