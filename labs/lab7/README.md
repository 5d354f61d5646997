# Lab 7: the 6T SRAM neighbour

Our test chips carry a small SRAM beside the RO PUF. In this lab you design its
bitcell under the kit's **logic** rules (no SRAM special rules, no kit bitcell),
measure its static margins, draw and extract it, run a write-and-read pattern test
on a transistor-level 8x8 array, and look at the cells' power-up state as a second
entropy source beside the RO PUF of Lab 3.

    make lab7 KIT=sky130A            # short form (CI)
    make lab7 KIT=ihp-sg13g2 FORM=full
    make lab7 KIT=sky130A DESIGN=my/sram6t.sch      # your cell (sram6t.sym beside it)

Options (after `make lab7` or `tclsh labs/lab7/lab.tcl`): `KIT`, `FORM=short|full`,
`DESIGN=path/sram6t.sch`, `RUN=name` (build folder), `LAYOUT=0` or `VIEW=schematic` (skip layout and
post-layout), `ENTROPY=0` (skip the power-up study), `LAB3_RUN=run` (the run of
`make lab3` the comparison with the RO PUF reads, e.g. `reference`; none by default, so
that a report never depends on which runs are in `build/`), `PARTS=snm` (only the read-SNM row's benches: the cell at
every corner and the Monte Carlo at the worst one; no Monte Carlo at tt, no write-trip
population, no pattern test), `PARTS=pattern` (only the 8x8 pattern test, in both views
where the layout runs; none of the cell's benches, and of the layout only what the
extracted cell needs: Magic's DRC and LVS, no KLayout DRC, tiling check or area).
Skipped parts are reported as skipped, never as passed.
Everything lands in `build/<kit>/lab7/<run>/` (verdicts.tsv, report.md, decks,
butterfly data, layout, extraction); the committed reports are `results/<kit>.md`.

## 1. The cell and its ratios

```
        vdd                 vdd
         |                   |
   qb -|[ M1 PU         M3 PU ]|- q
         |                   |
 bl -[M5 PG]- q ---------- qb -[M6 PG]- blb      (M5, M6 gates: wl)
         |                   |
   qb -|[ M2 PD         M4 PD ]|- q
         |                   |
        vss                 vss
```

Two ratios set the cell (W/L of each device):

* **beta** = (W/L)PD / (W/L)PG, the *cell ratio*. During a read the pass gate and
  the pull-down of the side holding 0 form a divider: the 0 node rises by roughly
  VDD / (1 + beta). If it rises near the other inverter's switching point the read
  flips the cell. Larger beta = larger read SNM.
* **gamma** = (W/L)PU / (W/L)PG, the *pull-up ratio*. A write pulls the 1 node
  down through the pass gate against the pull-up. The pass gate must win: small
  gamma = easier write (higher write trip point).

Reference sizes (`design/<kit>/xschem/sram6t.sch`):

| kit | PU M1/M3 | PD M2/M4 | PG M5/M6 | beta | gamma |
|---|---|---|---|---|---|
| SKY130 | 0.42/0.15 | 0.84/0.15 | 0.42/0.15 | 2 | 1 |
| SG13G2 | 0.15/0.13 | 0.30/0.13 | 0.15/0.13 | 2 | 1 |

Every device is at the kit's minimum width except the pull-down, which is doubled
(beta = 2); one length everywhere. The PMOS is weaker than the NMOS of the same W/L
(hole mobility), so gamma = 1 still writes with a wide margin. Why not smaller? The
area limit. Why not beta = 1.5? Then a beta = 1 cell (the planted fault) and the
reference would lie too close together for the read-SNM limit to tell them apart on
SG13G2, whose read SNM falls slowly with beta.

The cell's `q` and `qb` are pins so that the benches can force and observe the
storage nodes; in the array they stay local.

## 2. Static margins

**Butterfly and SNM (largest-square method).** The loop is not cut in the cell: one
DC sweep forces `q = x` through a 1 mΩ resistor and reads `qb = f2(x)`, a second
sweep forces `qb` and reads `q = f1(y)`. Between the sweeps the resistors swap
values (1 mΩ ↔ 1 PΩ) with `alter`, which keeps every mismatch draw, so both curves
belong to the same cell even in a Monte Carlo population (a hundred cells in one
deck). **Rotated coordinates** (Seevinck): along each line x − y = u the two curves
are cut at x + y = v1(u) and v2(u); the largest square with its diagonal on that
line has side |v2 − v1| / 2. Each lobe's margin is the largest side in it (0 when
the lobe is gone, i.e. the cell has one stable state), and the **SNM is the smaller
lobe**. Hold: wl = 0. Read: wl = VDD, both bit lines clamped at VDD (the precharged
state). Computed in Tcl (`labs/lab7/cell.tcl`, `cell::snm`) on a 400-point u grid
from 200-point sweeps.

**Write trip point.** A cell written to q = 1 (blb low, then released), wl high,
blb at VDD, bl ramped from VDD to 0 V in 200 ns (quasi-static: the cell settles in
tens of picoseconds): the write trip point
is the bl voltage at which q = qb. Higher is easier to write; a cell that does not
flip by 0 V is *not writable* (a named failure). The lab holds it at ≥ 0.1 VDD.

**Data-retention voltage (DRV).** Hold butterflies on a supply grid (short form:
0.05..0.50 V in 50 mV steps; full form 0.03..0.60 V in 10 mV steps): the DRV is the
lowest grid supply from which upwards both hold lobes stay at least 10 mV wide (a
thinner lobe is lost in the noise of a real cell). The lab holds it at ≤ VDD/2.

**Conditions.** Process corners tt, ss, ff, sf, fs; short form: tt at 27 °C and
nominal VDD, each skewed corner at the four extremes (−40/125 °C × VDD ±10 %); full
form: every corner at −40/27/125 °C × VDD −10/0/+10 %.

**Monte Carlo.** Per-device mismatch sections of the kit (`tt_mm`, `mos_*_mismatch`),
fixed seeds: at tt 27 °C (seed 7101) read/hold SNM and the write trip of every cell,
and at the corner where the nominal cell's read SNM is lowest (seed 7102) the read SNM:
40 cells in the short form, 200 in the full. The full form adds each cell's DRV, on a
deck of its own of 40 cells (the same seed).

**What the read-SNM row holds.** The table's `read_snm_v` row (≥ 150 mV SKY130,
≥ 100 mV SG13G2) is held by the nominal cell at every condition, by the extracted
cell at tt and at the worst condition, and by the population at the worst
condition as **mean − 3 sigma**: an array's read stability is that of its weakest
cells, not of the nominal one.

## 3. Layout

`design/<kit>/mag/sram6t.tcl` draws the cell with the kit's Magic device generators
(`magic::gencell`) on the kit-neutral floorplan `design/common/mag/sram6t_floorplan.tcl`;
the kit's generator names, layers of each routing role and rule values are the item
`sram_layout` of `kits/<kit>.tcl`. The device sizes come from the schematic netlist.

```
  vdd rail (metal, top)                     g1 contact, joined to qb
  P strip:          q |M1 qb| vdd |M3 q| qb
                         g2 contact, joined to q
  N2 strip:         q |M2b  | vss |M4b | qb        (second pull-down fingers)
  N1 strip:  bl |M5| q |M2a  | vss |M4a | qb |M6| blb
  wl (local interconnect under the two pass-gate contacts), vss rail (bottom)
  bl, blb: vertical on the next metal over the strip ends
```

All devices have the pass-gate width, so neighbouring devices share identical
source/drain contacts (contacted gate pitch 0.44 µm on SKY130, 0.57 µm on SG13G2);
the pull-down is two parallel fingers, which LVS merges and compares by summed width.
Like every SRAM cell the bitcell has no taps of its own: its strap (`sram6t_tap`:
substrate and well taps on the rails) sits beside a row of cells. The graded block
`sram6t` is one cell with its strap and the pins; DRC and LVS run on it.

Checks: Magic DRC (`drc(full)`) and KLayout DRC (the kit's deck; SKY130 with
`feol beol offgrid`, SG13G2 `run_drc.py` without density) both 0; netgen LVS against
the schematic under grade: match, pins, **0 property errors**; the area is the pitch
the cell tiles at, its boundary (every drawn shape must lie inside it) held clean as an
array (below), against the `bitcell_area_um2` row
(≤ 8 µm² SKY130, ≤ 4 µm² SG13G2, the lab-set specification's figures; the SG13G2 cell drawn here,
7.39 µm², does not meet its row and stands on the unmet list, `make unmet`). The strap is not in that area; one strap per
row of cells adds its width divided by the cells per row.

**Tiling.** A bitcell's area is the pitch at which it tiles, so the boundary must
also be where neighbours can stand. `tclsh labs/lab7/tiling.tcl KIT=<kit>
[COLS=4] [AFTER=0] [ROWS=2] [ONLY=plain,rows,cols,both] [NUDGE=row,col,dx,dy]` draws
the cells as the lab does, places them by abutment on their `FIXED_BBOX` (per row
`COLS` cells, the strap, `AFTER` cells; `ROWS` rows) as arrays `sram6t_array_<name>`:
`plain`, `rows` (odd rows mirrored about x, so that rows share their vdd and vss
edges), `cols` (odd columns mirrored about y), `both`; and runs Magic `drc(full)` on
each and the kit's KLayout deck on each array top of the GDS with only the instances
in it (the shapes Magic's writer adds where children meet are dropped: an array
assembled from the cell's GDS has none). Each shape stays half its spacing rule inside
the boundary or meets its neighbour's mirror image at it; the implants and SKY130's
poly-contact cut, which the kits generate from the drawing, are extended to a seam by
Magic mask hints. `COLS=4 AFTER=1 ROWS=3` (every seam kind: mirrored rows meet at
both their edges, the strap between cells) is clean in all four arrangements on both
kits (`tests/lab7_tiling.test`); `NUDGE=0,1,-1,0` moves one cell a grid step into its
neighbour and fails both tools. Every run of the lab with its layout draws the array
the area is graded on, rows mirrored with `COLS=4 AFTER=1 ROWS=3`, and holds it to 0
errors in both tools: an array that is not clean leaves the boundary no pitch, and the
area row then fails by name (`MEAS_FAILED`, with the rules broken) instead of grading it.

**Post-layout.** The flat extraction with every parasitic capacitance (`ext2spice
cthresh 0`) replaces the cell: the read/hold SNM and the write trip are re-run at tt
and at the worst condition (read SNM held to the row), and the 8x8 pattern test is
re-run with the extracted cell in every position.

**What LVS cannot see.** The schematic's pull-down is one device of width 2W; the
layout draws it as two fingers of width W. LVS merges parallel devices and compares
the summed width, so the two match. Electrically they do not quite: the drain current
of a narrow device is not proportional to its width. On SG13G2 two 0.15 µm fingers
carry about 40 % more current than one 0.30 µm device (a narrow-width effect of the
kit's models), so the extracted cell's read SNM is about 40 mV *higher* than the
schematic's at tt; on SKY130 two 0.42 µm fingers carry about 6–12 % less than one
0.84 µm device and the extracted read SNM is a few mV lower. This is one reason the
post-layout benches exist, and why the read-SNM row is held on the extracted cell too.
The split alone explains the SG13G2 shift: the schematic with its pull-downs drawn as
`ng=2` (two 0.15 µm fingers, the same total width) gives a read SNM of 267 mV at tt and
188 mV at fs/125 °C/−10 %, the extracted cell's figures to the millivolt
(`tclsh labs/lab7/lab.tcl KIT=ihp-sg13g2 DESIGN=<that sram6t.sch> LAYOUT=0 ENTROPY=0
PARTS=snm`); the wiring's capacitance does not enter a DC margin. Try it: which way
does the SKY130 cell move?

## 4. The 8x8 pattern test

`design/common/xschem/sram8x8.sch`: eight rows (`sram_row8`, word lines `wl[7:0]`) of
eight cells on columns `bl[k]`, `blb[k]`. The bench periphery is drawn from kit devices
(a PMOS precharge on each bit line and an equaliser, gate `pchb`; an NMOS write driver
on each bit line: bl low writes 0, blb low writes 1) plus ideal word-line and control
sources and 20 fF per bit line (the rest of a longer column). A cycle is 3 ns:
precharge for 0.8 ns, the write drivers from 0.85 to 2.6 ns, the word line from 1.0 to
2.4 ns; a **read senses the bit-line difference** v(bl) − v(blb) at a strobe at 2.3 ns,
just before the word line falls: its sign is the bit, and a difference below 0.1 VDD
(180 mV on SKY130, 120 mV on SG13G2) is an unreadable bit (a sense amplifier's offset
budget). Every bit read back is checked against what was written: a read is good only
with the written bit's sign *and* at least the margin. A failed test names its cause
column by column, e.g. `column 3, rows 0-7: 8 of 16 reads bad: 8 ones read as 0` (a
column stuck at 0), `... 16 under the 180 mV sense margin (|d| at most 150.2 mV)` (a
column read with the right sign but too faintly to sense).

* short form: checkerboard, then its inverse (write all rows, read all rows): every
  cell holds both values, every neighbour differs;
* full form: all-0, all-1, checkerboard, inverse, then March C− on row words
  (⇕w0; ⇑r0,w1; ⇑r1,w0; ⇓r0,w1; ⇓r1,w0; ⇕r0).

The bench also reports the read energy per bit (the supply charge of a read cycle,
precharge included, over eight bits).

## 5. The second entropy source: power-up state

A chip is one 8x8 array with mismatch (the kit's per-device mismatch at tt, one
fixed seed per chip: 8101, 8102, ...). The supply ramps from 0 to VDD in 20 ns with
the word lines low and the bit lines on the rising supply; after 10 ns more each
cell's settled q is its response bit (a cell still between 25 % and 75 % of VDD is an
unresolved cell, a named failure). The same chip is then powered up again at other
conditions (same deck, so the same draws): short form 125 °C with VDD −10 %; full
form −40 °C, 125 °C, VDD ±10 % and a ten times slower ramp. Short form 6 chips, full
form 40 chips × 64 cells.

* **uniqueness**: mean pairwise inter-chip Hamming distance over the 64 bits (An
  ultra-low power, reconfigurable, aging resilient RO PUF for IoT applications, §5.1,
  eq. 13), ideal 50 %;
* **uniformity**: fraction of ones, ideal 50 %;
* **reliability**: bit flips against the nominal power-up, per condition;
* **bits per area**: one bit per cell (the strap not counted);
* **energy per bit**: the supply energy of the power-up per cell plus the read energy
  per bit of the pattern test.

The report sets these beside the RO PUF, given `LAB3_RUN=`: Lab 3's population summary
(`build/<kit>/lab3/<LAB3_RUN>/puf_pair/summary.tsv`) and Lab 6's pair area
(`labs/lab6/results/<kit>.md`). A figure whose source is missing is named as missing,
never filled in. The RO PUF's bits per area is counted as one bit per challenge of a
pair (Lab 3's challenge count over Lab 6's pair area). The RO PUF's energy per bit
is the energy of both rings running for the counting window that resolves the
pair: Lab 8's stated window is T = K / |fA − fB| with K = 4 counts, taken here for
the population's median pair, |fA − fB| = median |Δf/f| × mean f (Lab 3's summary),
so E = 2 × I_ring × VDD × T, with I_ring one ring's enabled current at tt/27 °C and
the reference challenge, simulated by Lab 2's ring bench in this run. Half the
pairs need a longer window than this, and a close pair a much longer one: the
figure is a typical cost, not a bound.

## What the grader checks

| check | held to | where |
|---|---|---|
| read SNM, nominal cell, every condition | `read_snm_v` row | cell/corner decks |
| read SNM, mismatch population at the worst condition, mean − 3σ | `read_snm_v` row | mc/worst |
| read SNM, extracted cell, tt and worst condition | `read_snm_v` row | pex |
| bitcell area (tiling pitch: the boundary, its array clean) | `bitcell_area_um2` row | layout, tiling |
| the array the area is graded on, Magic DRC and KLayout DRC | 0 errors | tiling |
| write trip point, every condition and the lowest of the tt population | ≥ 0.1 VDD | lab check |
| DRV, nominal cell at tt (full form: every corner, and the worst of the population) | ≤ VDD / 2 | lab check |
| 8x8 pattern test, schematic and extracted | every bit | lab check |
| Magic DRC, KLayout DRC | 0 errors | layout |
| LVS | match, pins, 0 property errors | layout |
| every drawn shape inside the cell boundary | — | layout |
| power-up uniqueness and uniformity | 40–60 % (the RO rows' range) | lab check |

A figure that cannot be measured (no butterfly data, no crossing, an unresolved
power-up, a Magic or netgen failure) is a named failure in its place
(`MEAS_FAILED`, `SIM_ERROR`, `NETLIST_ERROR`, ...), never a number.

## Planted faults (`labs/lab7/faults.tcl`, `make faults`)

`lab7_beta1`: the pull-down M2 resized by 0.5 in a copy of the reference
`sram6t.sch` (W 0.84 → 0.42 µm on SKY130, 0.30 → 0.15 µm on SG13G2): beta = 1
exactly on the q side. Handed to this grader (`ENTROPY=0 LAYOUT=0 PARTS=snm`: the
power-up study, the layout and the benches the row is not computed from are not needed
to catch it), it must fail the `read_snm_v` row: the nominal cell keeps some read SNM,
but the mismatch population at the worst corner falls far below the limit
(SKY130: mean − 3σ about 30 mV against ≥ 150 mV; SG13G2 about 90 mV against ≥ 100 mV).

**Array faults** (`lab7_stuck0`, `lab7_stuck1`, `lab7_weak_read`): a defect in cell 3
of a copy of `sram_row8.sch`, drawn as resistors wired into the row, so that column 3
of every row carries it while the cell and its layout stay the reference: only the
pattern test can see them, and it must fail in both views (`ENTROPY=0
PARTS=pattern`). Measured at tt/27 °C in the planted faults' runs (`make faults`; CI plants them on both kits and holds the verdicts, not these figures):

| fault | defect | SKY130, schematic / extracted | SG13G2, schematic / extracted |
|---|---|---|---|
| `lab7_stuck0` | q bridged to vss (10 Ω) | 120/128 bits: 8 ones read as 0 / the same | 120/128: 8 ones read as 0 / the same |
| `lab7_stuck1` | q bridged to vdd (10 Ω) | 120/128: 8 zeros read as 1 / the same | 120/128: 8 zeros read as 1 / the same |
| `lab7_weak_read` | ground contact open: the node floats (50 MΩ to vdd, 100 MΩ to vss) | 112/128: 16 under 180 mV, \|d\| ≤ 104 mV / ≤ 153 mV, all of the right sign | 112/128: 16 under 120 mV, \|d\| ≤ 28 mV / ≤ 89 mV, all of the right sign |

The faint column is the one a check of the sign alone would pass: every bit reads
back as written, but no sense amplifier with a 0.1 VDD offset budget could tell. Why
does an open ground contact spare the write but not the read? (Which transistors
carry current in each?) The case `c-stuck-column` (its word line tied to vss: the
cell is never written nor read) gives 112/128 in both views, its reads at about 0 mV
of either sign.

## Bench driver: ngspice control scripts, not CACE

CACE is the preferred driver of the lab set; this lab uses ngspice control scripts
driven from Tcl (the fallback the lab-set specification allows) because none of its benches fits a
CACE datasheet: the SNM needs two coupled sweeps of the same cell with an `alter`
between them and a geometric post-processing (the largest square), the pattern test
checks every bit of a 32- to 144-cycle sequence, and the power-up study compares
bit strings across chips and conditions.

## Files

| file | what |
|---|---|
| `lab.tcl` | the grader: benches, checks, report |
| `cell.tcl` | butterfly decks, largest-square SNM, write trip, DRV |
| `array.tcl` | 8x8 array bench and the bit-by-bit check, with the cause of a failure column by column |
| `grade.tcl` | the verdicts on the pattern test and on the layout |
| `entropy.tcl` | power-up decks and the uniqueness/uniformity/reliability metrics |
| `layout.tcl` | the bitcell's Magic script, flat extraction, LVS/KLayout via `lib/layout.tcl`, the extracted cell for the benches |
| `tiling.tcl` | the tiling check: the cell and its strap as arrays, Magic and KLayout DRC on each |
| `faults.tcl` | the planted faults |
| `results/<kit>.md` | committed reports |
