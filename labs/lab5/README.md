# Lab 5 — supply rejection beside logic

**Goal.** A PUF never sits alone: its counters, its controller and the rest of the chip's
logic switch beside it and share its supply. Put the RO pair of Labs 2 and 3 on a
resistive metal rail next to a toggling chain of the kit's standard cells, and measure
what the aggressor does to it: the rail's IR drop and ripple, each ring's **frequency
pushing** (df/dVDD), the change of the pair's **frequency ratio**, and the **bit flips**
over the Lab 3 population with the aggressor off and on. Then repeat with the PUF on a
**separate rail with on-chip decoupling** made of kit devices, and hold that plan to the
table's row *added flips with aggressor on, separate rail* (`flips_aggressor_pct`, ≤ 2 %).

Builds on Lab 2 (the 4T ring, challenges) and Lab 3 (the pair, its Monte Carlo chips and
the population engine).

| what | where |
|---|---|
| the pair under test | `design/common/xschem/puf_pair.sch` (pins `en ch[24:0] outa outb vdd vss`) |
| the decap cell | `design/<kit>/xschem/decap.sch`: kit MOS capacitors, pins `vdd vss` |
| the aggressor | kit standard cell `stdcell_aggressor` in `kits/<kit>.tcl` (`sky130_fd_sc_hd__inv_4`, `sg13g2_inv_4`), instantiated from the kit's netlist `stdcell_spice`, never copied |
| sheet resistance of the rail | `rail_metal` in `kits/<kit>.tcl`, with the kit file it is read from |
| bench and grader | `labs/lab5/lab.tcl` (ngspice control scripts driven from Tcl, through `lib/population.tcl`) |
| supply plan under test | `labs/lab5/plan_reference.tcl` (or `PLAN=file`) |
| planted fault | `labs/lab5/faults.tcl`, plan `tests/cases/lab5_plan_merged.tcl` |
| committed reports | `labs/lab5/results/<kit>.md` (short form: 4 chips x 1 challenge, rail bench; the full form is not committed) |

## The bench

```
 ideal supply ──1 nH──0.1 Ω── VDD pad ──┬── 25 Ω ──┬── 12.5 Ω ── aggressor row (32 x inv_4)
 (bench)        (bond wire, shared)     │  met1    │  met1          clock 100 MHz
                                        │  200 µm  │  100 µm
                                        │          └─ strap ─┐  (merged plans: the pair's pins on the logic rail)
                                        │                    │
                                        └── 25 Ω own rail ───┴── pair pins vdd ─┬─ puf_pair
                                            (separate plans)         decap ─────┤  (one vdd/vss pin pair)
                  (the same network on VSS, from the VSS pad)                    └─ vss
```

(SKY130 values; SG13G2's Metal1 gives 22 Ω and 11 Ω.)

Everything is stated, nothing is tuned:

| item | value | why |
|---|---|---|
| rail | metal1 (the standard-cell row rail), 1.0 µm wide | the rail logic rows are built on |
| sheet resistance | SKY130 met1 0.125 Ω/□ (`libs.tech/magic/sky130A.tech`, `resist (allm1)/metal1 125` mΩ/□); SG13G2 Metal1 0.110 Ω/□ (`libs.tech/parasitics/itf/sg13g2_typ.itf`, `RPSQ=0.110`) | the kits' own extraction values |
| taps | pads at 0 µm; the pair's vdd/vss pins on the logic rail at 200 µm; the aggressor row lumped at its centre, 300 µm | R = R□ · L / W: pad → pair 25.0 Ω (SG13G2 22.0 Ω), pair → aggressor 12.5 Ω (11.0 Ω), on VDD and on VSS |
| ring A and ring B on the rail | both hang from the pair's **single** supply pin pair (top edge of `puf_pair`; the pair's own straps join the two rows and carry only the pair's current) | the tap positions of ring A and ring B are the same point of the rail: the aggressor's current never flows between them |
| separate PUF rail | its own metal1 pair, 1.0 µm wide, 200 µm from the pads (25.0 Ω / 22.0 Ω each) | the same length as the shared path, so the only difference is who else draws current |
| package | 1 nH + 0.1 Ω on each pad (1 mm of 25 µm bond wire), shared by both domains | the ground and package path no plan removes |
| aggressor | a chain of 32 x4 inverters (`sky130_fd_sc_hd__inv_4`, `sg13g2_inv_4`), each cell toggling on both edges of a 100 MHz square clock with 50 ps edges; measured on the shared rail 67.3 µA mean, 528 µA peak (SKY130), 71.3 µA and 579 µA (SG13G2) (rail table of [results/sky130A.md](results/sky130A.md), [results/ihp-sg13g2.md](results/ihp-sg13g2.md); on the plan's rail 67.7 / 488 µA and 71.4 / 542 µA) | about the switched charge of a ~500-gate PUF controller (two counters, LFSR, compare) at 10 % activity and 100 MHz: small logic, typical beside a PUF |
| decap | 24 x (W/L = 5/2 µm) NMOS capacitor, gate on vdd, channel on vss: 240 µm²; measured 1.92 pF (SKY130, 8 fF/µm²), 3.07 pF (SG13G2, 12.8 fF/µm²) | about seven (SKY130) and eleven (SG13G2) times the capacitance the pair switches per cycle, I/(f·VDD), from the reports' pair current and the rail table's f: 135.9 µA / (280 MHz · 1.8 V) = 0.27 pF and 103.3 µA / (307 MHz · 1.2 V) = 0.28 pF; L = 2 µm keeps the channel RC near 10 ps |

The decap's price: SKY130's model has no gate current (0 nA); SG13G2's thin oxide leaks
107 nA at 1.2 V (0.45 nA/µm², gate tunnelling), on the PUF's rail whether the rings run or
not — fifty times a ring's idle budget. A MIM capacitor (no leakage, about 1.5 fF/µm², some
2000 µm² for the same 3 pF) or a decap switched off with the PUF is the remedy where the
idle current matters; this lab keeps the MOS decap and reports its leakage.

The rail resistors, the straps, the bond wires and the clock source are the bench's model
of the wiring, outside the block; the block (pair and decap) holds kit devices only —
no ideal capacitor. The straps that put a plan together (own rail in or out, pins strapped
to the logic rail or not, decap in or plates shorted) are resistors of 0.01 Ω or 1 GΩ set by
`alter`: element values, never a change of topology.

### One chip is Lab 3's chip

The pair is written into the netlist **before** every other device that draws mismatch
(the decap and the standard cells go after it: `bench_after` of `lib/population.tcl`), so
chip k, seed 7300+k, is chip k of Lab 3: its enrolment frequencies are Lab 3's nominal ones
(within 40 ppm: the bond wire and 0.01 Ω straps). Every configuration of a chip runs in the
same ngspice process on the same parsed circuit (alters only), so the same draws serve all
of them.

## Configurations and measurements

Per chip and challenge (main population):

| condition | the pair on | aggressor |
|---|---|---|
| `enroll` | the pads (Lab 3's nominal bench) | off |
| `sh_off`, `sh_on` | the logic rail (shared, no decap) | off, on |
| `pl_off`, `pl_on` | the plan under test (reference: separate rail + decap) | off, on |

All at 27 °C, typical process with per-device mismatch, nominal VDD at the ideal supply.

* **Rail bench** (chip 0): the pair's pin supply v(vp) − v(gp), mean, lowest and highest over
  two aggressor periods; the aggressor's current (mean, peak); the pair's own current.
* **Frequency pushing** 1/f · df/dVDD of each ring, in %/V, by stepping the supply ±2 % at
  the ideal source, on the shared rail with the aggressor off and on (full form: 40 chips,
  which gives the spread of ring A − ring B; the short form leaves it out).
* **Ratio change** of fA/fB, aggressor on against off, per bit.
* **Flips** against the enrolled response: flips(off), flips(on), and
  **added flips = flips(on) − flips(off)**, both at the same condition.

Frequencies come from the Lab 3 population engine: each ring timed over its own two whole
periods, started in its steady single-wavefront state.

## The physics, by hand

1. **IR drop.** The pair draws I_P = 135.9 µA on SKY130 (both rings enabled; 103.3 µA on
   SG13G2; the rail sections of [results/sky130A.md](results/sky130A.md) and
   [results/ihp-sg13g2.md](results/ihp-sg13g2.md)). On the shared rail it sees
   2 · 25 Ω · I_P ≈ 6.8 mV of its own drop (VDD and VSS rails) and, with the aggressor's
   mean current I_A = 67.3 µA flowing through the same 200 µm, another
   2 · 25 Ω · I_A ≈ 3.37 mV, plus a ripple at the toggle rate (tens of mV peak at
   each clock edge, through the rail and the bond wire's L·di/dt). On the separate rail the
   aggressor's current flows only through the shared bond wires (0.1 Ω: µV), and the decap
   (RC with the 25 Ω rail ≈ 50 ps) smooths the rest.
2. **Pushing.** A ring's frequency follows its supply: k = (1/f) df/dVDD ≈ 110 %/V (SKY130;
   from the full form's pushing runs, not a committed result). So the shared rail's
   aggressor slows both rings by k · 3.37 mV ≈ 0.37 %; the short form's report measures
   0.33 % (below).
3. **The ratio.** Both rings hang from the same tap, so they see the same supply; the ratio
   fA/fB moves only through the difference of their pushing: Δ(fA/fB)/(fA/fB) ≈ (k_A − k_B)·ΔV.
   k_A − k_B comes from mismatch (a few %/V at most), so a few mV move the ratio by a few
   0.001 %. (Had ring A and ring B tapped the rail at different points with the aggressor's
   current flowing between them, ΔV_AB = I_A · R_AB would add k · I_A · R_AB to the ratio
   change: 50 µm of this rail between them would give 0.1 %.)
4. **Flips.** A bit flips only if the ratio change crosses the pair's own margin Δf/f. A
   common shift a moves the bits whose Δf/f lies between 0 and a: with Δf/f spread
   normally (sd σ) that is |a| / (σ √(2π)) of the bits. 2 % added flips needs
   |a| = 0.02 · √(2π) · σ ≈ 0.05 σ: 0.110 % on SKY130 (σ = 2.195 %), 0.0279 % on SG13G2
   (σ = 0.556 %: its rings are better matched), with σ the sd of Δf/f of the short
   form's 4 bits ([results/sky130A.md](results/sky130A.md),
   [results/ihp-sg13g2.md](results/ihp-sg13g2.md)).

A second part of the measured ratio change is an artefact of the bench, and the report
separates it: each ring is timed over its own two periods, so two rings that differ by Δf/f
end their windows Δf/f apart and see the ripple there differently. It is proportional to
the pair's own Δf/f (fitted as b · Δf/f, |b| ≪ 1), so it vanishes for exactly the close
pairs that could flip; a counter over a common window of many clock periods does not see it.

## Grading

| verdict | held to |
|---|---|
| added flips of the plan under test (`flips_aggressor_pct`) | ≤ 2 % (frozen table) |
| the aggressor couples on the shared rail: both rings slow by more than 10x the timing floor | proves the bench can see an aggressor (a dead aggressor or an open rail fails it) |
| the aggressor toggles (rail bench): mean current > 10x its off value | |
| mismatch drawn per chip and ring | Lab 3's chips |
| the decap cell holds kit MOS devices only, no ideal capacitor | the lab-set specification's rule |

A chip that fails to simulate is a named failure in place of the figure, never a zero.

## Planted fault: the aggressor's rail merged with the PUF rail

`tests/cases/lab5_plan_merged.tcl` hands the grader a plan in which the pair's pins are
strapped to the logic rail at its tap (its own rail gone, decap kept). The lab-set
specification expects the flip row to catch it. **The physics says it does not**, and the bench is not tuned to
make it: see the results (`results/<kit>.md`, "Ratio change and bit flips", shared rail).
With one supply tap for both rings, merging the rails moves both rings together by
k · ΔV and their ratio only by (k_A − k_B) · ΔV (ΔV = 2 · R · I_A: 3.37 mV on SKY130,
3.14 mV on SG13G2); the added flips stay near
zero on both kits, far below 2 %. A pair whose rings tap the rail at different points
would be caught; this pair, by design, is not exposed that way.

In numbers (short form, 4 chips; [results/sky130A.md](results/sky130A.md),
[results/ihp-sg13g2.md](results/ihp-sg13g2.md)): on the shared rail the aggressor slows
both rings by 0.33 % (SKY130) and 0.58–0.59 % (SG13G2), but their ratio moves by a common
part a of only 0.00411 % (SKY130) and −0.00167 % (SG13G2); with the spread of Δf/f (sd
2.195 % and 0.556 %) the expected added flips |a| / (σ √(2π)) are 0.075 % and 0.120 %,
27 and 17 times below the 2 % row (2 % / 0.075 %, 2 % / 0.120 %).

The lab-set specification says the graders must fail this fault, and this grader does
not: the fault
stands on the project's **unmet list** (`make unmet`, declared in `spec/unmet.tcl`) on
both kits until a bench or a design shows the flips the specification expects. `make faults`
plants it all the same with the expectation that the added-flips row fails; the fault
table prints `MISSED (unmet list)`, and the day it is caught while still listed,
`make faults` fails until the row leaves the list. The fault's run is `PARTS=plan
CHIPS=2`: the population at the enrolment and at the planted plan with the aggressor
off and on, the first two of the short form's chips and its challenge, nothing else.
With two bits one added flip (50 %) already fails the row. The shared-rail
configurations and the rail bench do not depend on the plan (the same chips, the same
elements and values), and the reference run (`make reference`, `tests/reference.test`
and `tests/lab5.test`) measures them, the
aggressor's coupling on the shared rail included. That the
flips row itself can fail is shown by the same comparison code on a population with
flips (`tests/lab5.test`, lab5-compare).

## Running it

    make lab5 KIT=sky130A                 # short form: 4 chips x 1 challenge, rail bench
    make lab5 KIT=ihp-sg13g2 FORM=full    # full form: Lab 3's 40 chips x the first 4 challenges (160 bits), pushing on 40 chips
    tclsh labs/lab5/lab.tcl KIT=sky130A PLAN=tests/cases/lab5_plan_merged.tcl RUN=merged
    tclsh labs/lab5/lab.tcl KIT=sky130A PLAN=tests/cases/lab5_plan_merged.tcl PARTS=plan CHIPS=2   # the plan's row only, 2 chips (the fault run)
    make faults KIT=sky130A               # plants the merged-rail fault among the others

`DESIGN=x.sch` replaces the pair, one of its cells, or the decap cell (`decap.sch` with its
`.sym`). The report is `build/<kit>/lab5/<run>/report.md`, the data `pop/responses.tsv`.

**CACE.** `labs/lab5/cace/puf_pair_supply_<kit>.yaml` holds the same bench as a datasheet:
per Monte Carlo iteration (chip) the added flips of the reference plan and of the shared
rail and the shared rail's ratio change; CACE averages the plan's added flips over the
chips and holds them to the frozen row. Its testbench (`puf_pair_supply_tb_<kit>.sch`:
the pair symbol, the rail network, the decap cell's netlist, the aggressor, the
population's control) is generated by `labs/lab5/cace.tcl`
(`tclsh labs/lab5/cace/generate.tcl`; a test checks the committed files are current).
`CACE=1` (default in the full form) runs it on the short form's chips and checks that it
reproduces the lab's figures for them (bits exactly, ratio change within the timing
precision: the testbench orders the same elements differently). The lab's own grader and
the larger populations use the same engine through plain ngspice control scripts driven
from Tcl.

## Questions

1. From the rail table, compute the aggressor's IR drop by hand (I · R) and compare it with
   the frequency shift divided by the pushing. Which part of the ripple does the ring average?
2. Why does the separate rail remove the mean drop, and what does the decap add to it?
   (The full form, `FORM=full`, adds a rail table with each half alone; it is not among
   the committed reports.)
3. Move ring B's supply tap 50 µm further along the rail in your head: what ratio change,
   and how many flips on each kit? Why are SG13G2's rings more exposed than SKY130's?
4. The bench times each ring over its own two periods. Show that the resulting error in the
   ratio is proportional to the pair's Δf/f, and why it cannot flip a bit.
