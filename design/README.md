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
