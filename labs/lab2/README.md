# Lab 2: the configurable 4T-XOR stage and the 25-stage ring

In this lab you meet the circuit at the heart of the PUF: a ring oscillator whose
25 stages can each be set, by one bit of a challenge, to invert or to pass its
input. You bench the stage in both modes, run the ring at challenges drawn from
an LFSR, and compare it with a conventional ring and with a ring gated by an NMOS
header, on both kits. The grader holds the ring to the specification table
(`make spec`) and tells you the likely cause of any failure.

## 1. The stage (*An ultra-low power, reconfigurable, aging resilient RO PUF for IoT applications*, Fig. 5)

```
            C                        in ──┬── M3 (PMOS, gate C)  ──┬── out
            │                             └── M4 (NMOS, gate C̄) ──┘
   in ──┬── M1 (PMOS) ──┐
        │               ├── out      M1/M2: an inverter whose "supply" terminals
        └── M2 (NMOS) ──┘                   are the control lines C and C̄
            │
            C̄
```

Schematics: `design/<kit>/xschem/stage4t.sch` (kit devices only, W/L and reasons in
`design/README.md`).

| mode | C | C̄ | what conducts | out |
|---|---|---|---|---|
| inverter (challenge bit 1) | VDD | 0 | M1/M2 form an inverter between C = VDD and C̄ = 0; M3 (gate at VDD) and M4 (gate at 0) are off | NOT in |
| buffer (challenge bit 0) | 0 | VDD | M3 and M4 form a transmission gate from in to out; the inverter pair's sources sit at C = 0 and C̄ = VDD, so M1 (on when in = 0) pulls out to 0 and M2 (on when in = 1) pulls out towards VDD: it helps the pass gate | in |

So out = in XOR C: a 4-transistor XOR whose second input is the control pair.
Two things to notice in your results:

* **Levels.** Both modes give full logic levels (out reaches both rails, DC, unloaded)
  at every corner and temperature: the pass gate restores what a single pass device
  would lose by a threshold.
* **Delay.** The buffer is not free. On SKY130 it is slower than the inverter
  (about 65/52 ps against 45/45 ps, rising/falling, at tt and 27 °C); on SG13G2 the
  two modes are nearly equal (about 37/40 ps against 38/43 ps). The ring's
  frequency therefore depends on how many stages invert (see section 2).

## 2. The ring (*An ultra-low power, reconfigurable, aging resilient RO PUF for IoT applications*, Fig. 6)

`design/common/xschem/ring4t.sch`: 25 stages in a loop; stage k drives `n[k+1]` from
`n[k]`; the loop closes through an enable gate, `n[0] = en AND n[25]`. Each stage's
control pair comes from a driver pair, `C̄[k] = NAND(ch[k], en)` and
`C[k] = NOR(C̄[k], /en)`. Challenge bit `ch[k] = 1` makes stage k an inverter.

* **Odd parity.** The ring oscillates only if the loop inverts, i.e. an odd number
  of inverting stages: the challenge must have an odd number of ones (the enable
  AND gate does not invert).
* **Idle state (Fig. 6(c)).** With `en = 0` every C̄ goes high and every C low
  whatever the challenge register holds, so every stage is a buffer; the AND gate
  drives `n[0] = 0` and the buffers carry that 0 round the ring: every node, and
  every C line, sits at 0 V. No PMOS then has a gate-source voltage (no NBTI stress,
  Lab 4) and the ring leaks through off devices only.

Comparison rings, same bench and same measurements: `ring_conv.sch` (25 plain
inverters with the same enable gate) and `ring_gated.sch` (the same ring behind an
NMOS header, *A Novel Aging Tolerant RO-PUF for Low Power Application*).

**The ring bench** (`lib/ringbench.tcl`, shared with Labs 1, 6 and 8): every loop node
starts at the single-wavefront pattern of the challenge (`.ic`), so the ring is in its
steady state from the start and its edges are timed from 2 ns on; f_osc is the number
of whole periods between the first and the last rising edge at `out` (timed where it
crosses 0.35 VDD, low enough for the gated ring's short swing) divided by their time; the window holds 2.5 periods of the
slowest ring the f_osc row accepts (25 ns at 100 MHz), so a ring at the row's floor
still shows one whole period, a faster one several. The enabled current is the average
VDD current over those whole periods; the idle current comes from the operating point
with `en = 0` after the transient (reported; the idle bench below holds the row).

### What your f_osc carries: the bench's time step

The bench lets ngspice choose its time step but bounds it at 25 ps
(`ringbench::tmax_s`). With a coarse step each stage's delay is integrated a little
long, so the ring runs slow. Your f_osc and enabled current therefore read low, by
the same amount for every design that runs at the same speed. `labs/lab2/step_error.tcl`
measures this. It runs the bench's own deck of the 4T ring (Lab 1's reference word,
19 ones) at the three graded conditions, with the step bound on its `tran` line set to
25 ps (the bench's own), 12, 10, 5 and 2 ps, and holds each figure against the 2 ps
run. Two mismatch draws of the same ring (the kit's mismatch models, seeds 1 and 2)
form a pair, to show what the error does to Δf/f = (fA − fB)/mean, the quantity a
PUF bit is read from.

| kit | condition | f_osc at 2 ps | f_osc error at 25 ps | 12 ps | 10 ps | 5 ps | I enabled error at 25 ps | pair's Δf/f at 2 ps | Δf/f error at 25 ps |
|---|---|---|---|---|---|---|---|---|---|
| SKY130 | tt/27 °C/1.80 V | 320.8 MHz | −0.87 % | −0.20 % | −0.14 % | −0.03 % | −0.62 % | +2.193 % | +0.004 |
| SKY130 | ss/125 °C/1.62 V | 214.6 MHz | −0.37 % | −0.09 % | −0.06 % | −0.01 % | −0.32 % | +2.525 % | +0.007 |
| SKY130 | ff/−40 °C/1.98 V | 462.6 MHz | **−1.75 %** | −0.43 % | −0.29 % | −0.07 % | −1.01 % | +1.915 % | −0.035 |
| SG13G2 | tt/27 °C/1.20 V | 329.5 MHz | −0.75 % | −0.17 % | −0.12 % | −0.03 % | −0.61 % | −0.399 % | +0.015 |
| SG13G2 | ss/125 °C/1.08 V | 200.2 MHz | −0.28 % | −0.06 % | −0.04 % | −0.01 % | −0.31 % | −0.572 % | +0.011 |
| SG13G2 | ff/−40 °C/1.32 V | 513.4 MHz | **−1.99 %** | −0.45 % | −0.31 % | −0.07 % | −1.29 % | −0.269 % | +0.010 |

(The Δf/f error is in points of Δf/f: +2.197 % read where 2 ps gives +2.193 % is +0.004.)

* **How large.** The error falls as the square of the step bound: 25 → 10 ps cuts it
  by 6 (6.25 for a square law), 10 → 5 ps by 4.5 (4.6 for a square law measured against
  2 ps). The 2 ps run is therefore within about 0.01 % of a converged figure. In
  units of the stage delay tp = 1/(2·25·f_osc) (39–100 ps here), the error is about
  **5 % × (step bound / tp)²** on both kits. It is largest for the fastest ring, at
  ff/−40 °C/+10 %, where a 25 ps step is more than half a stage delay. The enabled
  current reads low with it, because it is averaged over the same slow periods: by
  0.6–0.8 times the f_osc error at tt and ff, and about as much at ss.
* **What it means for a grade.** The f_osc row's floor (100 MHz) binds at
  ss/125 °C/−10 %, where the error is smallest (0.3–0.4 % low). A ring graded at
  99.7 MHz there may run at 100.0 MHz. The current row binds at ff, where the
  current reads 1.0–1.3 % low, so a ring graded at 148.5 µA may draw 150 µA. The
  bench's figures are biased towards the slow side and the low-current side. Report
  a figure that close to a limit together with that bias.
* **Why a pair does not care.** Both rings of a pair are the same circuit at the same
  condition, with frequencies a percent or two apart, so both read low by almost the
  same fraction. fA/fB, and Δf/f with it, keeps most of its value: at ff on SKY130 each
  ring is 1.75 % slow, but Δf/f moves by only 0.035 points, fifty times less. What
  remains does not fall smoothly with the step (on SKY130 at ff: 0.035 points at 25 ps,
  0.037 at 12 ps, 0.006 at 10 ps). It most likely comes from where the time points
  fall on the two edges that bound each ring's count: ngspice interpolates each
  crossing linearly between points a step apart, and the two rings meet their points
  at different phases. Against the mismatch spread of a pair's Δf/f (a standard
  deviation of 1.55 % on SKY130 and 1.15 % on SG13G2, from a mismatch σ of f_osc of
  1.13 % and 0.73 %: the Lab 3 reports, [SKY130](../lab3/results/sky130A.md) and
  [SG13G2](../lab3/results/ihp-sg13g2.md)), the step
  matters only for a bit that sits within a few hundredths of a point of zero. Such a
  bit flips with temperature or supply anyway (Lab 3's flips over corners). Lab 3 times
  its pairs on a bench of its own, with a step bound of 1/350 of the period, and
  `labs/lab3/precision.tcl` measures that bench's Δf/f error.
* **A finer bound.** Within 0.5 % at every graded condition of the reference rings
  takes a 12 ps bound (worst −0.43 % on SKY130 and −0.45 % on SG13G2, both at ff). The
  transient then takes 2.07× the time points and about twice the CPU time: a whole
  ring run, model load included, costs 11.7–12.9 CPU-s on SKY130 against 7.3–8.6 at
  25 ps, and 16.9–17.0 CPU-s on SG13G2 against 8.6–10.1. By the square law, a ring at
  the row's ceiling of 600 MHz (tp = 33 ps) needs about 10 ps to stay within 0.5 %
  (the reference rings read −0.29 % and −0.31 % at ff with 10 ps). That costs 2.49×
  the time points: 12.4–12.6 CPU-s on SKY130 and 19.4–20.3 CPU-s on SG13G2 per run.

### Idle leakage over process and supply

The row "idle leakage per ring at 27 °C" (≤ 2 nA) is held at **every** process corner
and supply at 27 °C: tt, ss, ff, sf and fs, each at VDD −10 %, nominal and +10 %, 15
conditions per kit (1.62/1.80/1.98 V on SKY130, 1.08/1.20/1.32 V on SG13G2). It is held
for the 4T ring at every challenge the form runs and for the gated ring; the
conventional ring is reported beside them (it is the reason for gating). The lab-set specification
names only the temperature: a part from a fast lot, or on a high supply, ships all
the same.

The **idle bench** (`ringbench::idle_deck`) needs no transient. One ngspice run per
ring and corner sets `en = 0`, solves the operating point, changes VDD (and, for the
4T ring, the challenge) with `alter` and solves again, reading the VDD current each
time. Each operating point starts from the idle state (`.nodeset`: every loop node at
0 for the 4T ring). On SG13G2 that matters: started cold, the solver needs gmin
stepping and can end with the current off by up to 40 %. As a check, the ring
bench's own idle current at tt/27 °C/nominal VDD (read after its transient) must
agree with the idle bench within 2 %.

Why the corners matter. In the Fig. 6(c) state every ring node sits at 0 V, but
C̄ = VDD and C = 0 are held across off devices with the full supply on them: each
stage's M2 (from C̄ to its output, gate at 0), the C NOR's series PMOS pair (VDD to
C) and the C̄ NAND's en NMOS (C̄ to ground; where ch = 1 it is the only off device
of its stack, so at tt the current rises by about 1 % per two more ones).
Subthreshold leakage is exponential in the threshold voltage, so a fast corner
multiplies it, and DIBL makes it rise with VDD: on SKY130 the 4T ring draws 0.79 nA
at tt, 4.2 nA at ff and 2.7 nA at fs. On SG13G2 the thin gate oxide adds gate tunnelling through every device held
on in idle (the pass NMOS M4 under C̄ = VDD, the NOR's NMOS, the enable gate's PMOS),
which rises steeply with VDD: 1.94 nA at tt, 2.43 nA at tt +10 %, 11.3 nA at ff. The
gated ring's header cuts both: 2–6 pA on SKY130 and at most 0.5 nA (ff) on SG13G2
over all 15 conditions.

So the reference 4T ring does not meet the row everywhere: on SKY130 it fails at ff
and fs (2.3–5.5 nA), on SG13G2 at tt +10 %, ff, sf and fs (2.1–13 nA). The grader
fails those conditions and exits non-zero; `make unmet` lists them. The printed
output and `report.md` carry the table: one row per ring (per challenge for the 4T
ring) and corner, one column per VDD, a held value outside the row marked.

## 3. Challenges

`lib/challenge.tcl`: a 25-bit Fibonacci LFSR, polynomial **x^25 + x^22 + 1**
(primitive: period 2^25 − 1), seed **0x0ACE1F5**. Each candidate word is the state
after 25 shifts (25 fresh bits); words with an even number of ones are skipped,
and with a requested count of ones (*An ultra-low power, reconfigurable, aging resilient RO PUF for IoT applications*, Fig. 8(b)) so is every word without
that count. Words are written MSB first: the leftmost character is `ch[24]`.

```tcl
challenge::generate 3 19     ;# three 19-ones challenges from the default seed
challenge::check $word       ;# BAD_INPUT on wrong length, non-binary or even parity
```

The lab uses the first LFSR word with 17, 19 and 21 ones (three of each in the full
form). Any word the lab is given is checked before anything is netlisted or
simulated; an even, short, long or non-binary word is refused with `BAD_INPUT`.

## 4. Running the lab

```
make lab2 KIT=sky130A            # short form (CI): ~2 min on 2 cores
make lab2 KIT=ihp-sg13g2
make lab2 KIT=sky130A FORM=full  # every challenge at the graded extremes, the whole corner grid
make lab2 KIT=sky130A DESIGN=my/stage4t.sch   # your stage (its .sym beside it) inside the reference ring
tclsh labs/lab2/lab.tcl KIT=sky130A CHALLENGE=0110100101111111101100111   # one challenge of your own
tclsh labs/lab2/lab.tcl KIT=sky130A CACE=0     # skip the CACE datasheet
tclsh labs/lab2/bisect.tcl KIT=sky130A DEVICE=M4 CONFIRM=1   # smallest widening of a stage device that is caught (section 6)
tclsh labs/lab2/step_error.tcl KIT=sky130A     # the bench's time-step error (section 2)
```

Use `RP_JOBS=2` to limit parallel simulations. Results go to
`build/<kit>/lab2/<run>/` (`verdicts.tsv`, `report.md`, the CACE project in `cace/`);
the committed short-form reports are `results/sky130A.md` and `results/ihp-sg13g2.md`.

What runs:

| form | stage bench | 4T ring | comparison rings | idle bench | CACE |
|---|---|---|---|---|---|
| short | tt/ss/ff × −40/27/125 °C, both modes | 17a, 19a, 21a at tt/27 °C/VDD; 17a (slowest, least current) and 21a (fastest, most current) at ss/125 °C/−10 % and ff/−40 °C/+10 % | conventional and gated at the same three conditions | 4T ring at 17a, 19a, 21a, gated and conventional ring: tt/ss/ff/sf/fs × VDD −10/0/+10 % at 27 °C | the datasheet, three conditions |
| full | as short | all nine challenges at the three conditions above; 17a, 19a, 21a over the whole grid (tt/ss/ff/sf/fs × −40/27/125 °C × VDD ±10 %) | the whole grid | as short, the 4T ring at all nine challenges | as short |

A comparison ring too slow for its measuring window (the gated ring reaches down to
30 MHz; at −40 °C and VDD −10 % on SKY130 it runs at 5–19 MHz) is run once more with a
window ten times longer, so its figures are measured rather than missing.

**For instructors**: `CHALLENGE=<word> BYPASS_PARITY=1` feeds a word straight to the
bench and skips only the parity rule (length and alphabet are still checked). An
even word then reaches the simulator, and the simulation itself must report that
the ring does not oscillate. `CHALLENGE=` alone grades only the 4T ring at that
word, its idle leakage at the 15 conditions included (no stage bench, comparison
rings or CACE).

## 5. What the grader checks

The Tcl grader (`labs/lab2/lab.tcl`) is the verdict authority. It prints each figure
with its limit, condition and verdict, names the likely cause of a failure, and
exits non-zero if any check fails.

| check | held where | limit |
|---|---|---|
| `f_osc_hz` (spec row) | 4T ring, every challenge run, every graded condition | 100–600 MHz |
| `i_enabled_a` (spec row) | 4T ring and gated ring, every graded condition | ≤ 150 µA |
| `i_idle_a` (spec row) | 4T ring (every challenge run) and gated ring at 27 °C, every corner (tt/ss/ff/sf/fs) × VDD −10/0/+10 %: 15 conditions (the idle bench; conventional ring reported) | ≤ 2 nA |
| idle current, ring bench vs idle bench | each ring at tt/27 °C/nominal VDD | within ±2 % |
| stage levels | stage, each mode, 9 corner/temperature points | out within 10 % of VDD of the right rail at in = 0 and in = VDD |
| idle state (Fig. 6(c)) | 4T ring, every run | every node and C line ≤ 5 % VDD, every C̄ ≥ 95 % VDD with en = 0 |
| CACE datasheet | `cace` exit status | 0 |
| CACE vs Tcl bench | f_osc and enabled current of the datasheet's challenge at tt | within ±2 % |

The conventional ring is reported, never held (on both kits it runs faster than 600
MHz: the f_osc row is for the PUF ring). The gated ring's f_osc is reported.

Named failures instead of numbers: a ring that does not oscillate is
`NO_OSCILLATION` (never 0 Hz), a ring too slow for the measuring window is
`MEAS_FAILED`, and both fail the f_osc row. f_osc is timed between rising edges only,
over whole periods (at least `ringbench::min_periods`); a window that holds fewer is
named with its length, the edges it holds and the frequency they bound, never turned
into a figure. Likely causes printed with a failure:

| failure | cause printed |
|---|---|
| `NO_OSCILLATION`, even word | no oscillation: even number of inverting stages (N ones) |
| `NO_OSCILLATION`, odd word | a stage neither inverts nor buffers (C/C̄ swapped, a pass device missing?) |
| `MEAS_FAILED`, too few edges | no f_osc timed: the window is too short for this ring: 1 rising edge in the 25 ns window after settling (2–27 ns; it times rings down to 100 MHz), 2 needed to time 1 whole period; the output moves: the ring runs below 80 MHz or stops |
| f_osc below 100 MHz | too slow: a stage device loads every node (oversized?) or the stage drives too weakly |
| enabled current above 150 µA | oversized stage or C/C̄ driver devices (I = f·C·VDD) |
| idle leakage above 2 nA | the idle state must be all-buffer with every node at 0, a device held on in idle is oversized or mis-connected; the off paths holding C̄ = VDD and C = 0 (stage M2, C NOR PMOS pair, C̄ NAND en device; on SG13G2 also the gates held on) leak most at a fast corner and high VDD |

## 6. Planted faults (CI, `make faults`)

Declared in `labs/lab2/faults.tcl`, each handed to this grader on every kit it is
declared for:

| fault | caught by |
|---|---|
| a 24-inverter challenge fed straight to the bench (`BYPASS_PARITY=1`) | `NO_OSCILLATION` on the f_osc row, cause "even number of inverting stages" |
| the same even word without the bypass | `BAD_INPUT` before any simulation |
| the stage's pass NMOS M4 made 20× wider | f_osc row: 89.5 MHz (SKY130), 91.8 MHz (SG13G2) at tt; on SG13G2 also the idle row (9.2 nA: M4's gate, held on at C̄ = VDD in idle, tunnels) |
| M4 at the edge: 8.239× wider (SKY130), 8.74× (SG13G2); word 17a | f_osc row at ss/125 °C/−10 %: 99.2 MHz (SKY130), 99.3 MHz (SG13G2) |
| the inverter PMOS M1 at the edge: 1.637× wider (SKY130), 4.133× (SG13G2); word 21a | enabled-current row at ff/−40 °C/+10 %: 150.8 µA (SKY130), 150.4 µA (SG13G2) |

### The edge of a resize fault

A 20× device is a gross fault: any grader catches it. How much can a stage device
grow before this grader notices? `labs/lab2/bisect.tcl` bisects for the smallest
widening of one device that fails a row of the ring (f_osc or enabled current) at a
graded condition of the short form. Each step is a planted fault of its own
(`{resize DEVICE FACTOR}` on a copy of the reference stage), handed to this grader
exactly as `make faults` hands it. The factors lie on a geometric grid of 152 steps
from 1 to 20 (1.99 % a step), and the bisection stops when the factor that passes
and the factor that is caught are neighbours on that grid. The factor that passes is
the reference design's margin on that row.

```
tclsh labs/lab2/bisect.tcl KIT=sky130A DEVICE=M4 CONFIRM=1               # word 17a (default)
tclsh labs/lab2/bisect.tcl KIT=sky130A DEVICE=M1 CHALLENGE=21a CONFIRM=1
```

**Which word, which condition.** A wider M4 (the pass NMOS, gate C̄) loads every ring
node with its diffusion and every C̄ line with its gate. The ring slows while its
current hardly moves, so the f_osc row fails first at ss/125 °C/−10 %, with the slowest
word the short form runs there (17a). A wider M1 (the inverter PMOS) adds charge that is
switched each period at an almost unchanged frequency, so the enabled current fails
first at ff/−40 °C/+10 %, with the most-current word (21a). At the M1 edge the
slowest ring still runs at 178 MHz at ss on SKY130. One word in the lab's
one-challenge form costs about a third of the short form without CACE (25–40 CPU-s
against 75–140), and the bisection runs that form. `CONFIRM=1` then runs the whole short form (every word, CACE skipped) at
both ends of the bracket, and it must give the same verdicts. A wrong word shows up
there: bisected with 17a, M1 on SKY130 gives an edge at 3.53×/3.60×, and the short form
already fails at 3.53× (21a draws 188 µA at ff).

| kit | device (reference W) | row, condition, word | passes | caught | one-word runs |
|---|---|---|---|---|---|
| SKY130 | M4 (0.53 µm) | f_osc, ss/125 °C/−10 %, 17a | 8.078× (4.281 µm): 100.35 MHz | 8.239× (4.367 µm): 99.22 MHz | 9 (≈ 330 CPU-s) |
| SKY130 | M1 (1.05 µm) | I enabled, ff/−40 °C/+10 %, 21a | 1.605× (1.685 µm): 149.86 µA | 1.637× (1.719 µm): 150.85 µA | 9 (≈ 380 CPU-s) |
| SG13G2 | M4 (0.42 µm) | f_osc, ss/125 °C/−10 %, 17a | 8.570× (3.599 µm): 100.39 MHz | 8.740× (3.671 µm): 99.32 MHz | 9 (≈ 240 CPU-s) |
| SG13G2 | M1 (0.84 µm) | I enabled, ff/−40 °C/+10 %, 21a | 4.052× (3.404 µm): 149.85 µA | 4.133× (3.472 µm): 150.38 µA | 9 (≈ 260 CPU-s) |

The short form gives the same verdicts at each pair of factors (same figures on the
bounding word). The margins differ a lot. M4 may grow eightfold on both kits, since
the ring has 84 % (SKY130) and 82 % (SG13G2) of f_osc in hand at ss. M1 on SKY130 may
grow only 60 %: the reference already draws 124.3 µA of its 150 µA at ff with 21
inverting stages. Both edge factors are declared as faults, one per kit
(`lab2_edge_pass_nmos_<kit>`, `lab2_edge_inv_pmos_<kit>`; CI plants each on its kit).
Each is graded at its bounding word in the one-challenge form, and the factor that
passes is noted beside it. An edge fault misses its limit by less than 1 %. It
holds the grader to its limits, but it moves if the bench moves: a change to the
ring bench (its time step or its window) calls for a new bisection. At the bench's
25 ps step, f_osc at ss reads 0.3–0.4 % low and the enabled current at ff 1.0–1.3 %
low (section 2, "What your f_osc carries"). With a 2 ps step the caught M4 factors
would still read under 100 MHz (about 99.6 MHz), but the passing M1 factors would
draw about 151 µA and be caught as well. The M1 edges would then move down by a grid
step or two.

## 7. CACE, and what stays in Tcl

`labs/lab2/cace/ring4t_<kit>.yaml` is the ring's CACE datasheet: f_osc, enabled current
and idle leakage at tt/27 °C/nominal VDD, ss/125 °C/−10 % and ff/−40 °C/+10 %, limits
from the frozen table (idle held at tt only, reported at the extremes; the Tcl grader
holds it at every corner and VDD, section 2). Its xschem
testbench is `ring4t_tb_<kit>.sch`. Both are generated by `labs/lab2/cace.tcl`
(`tclsh labs/lab2/cace/generate.tcl`) from `spec/spec.tcl` and `lib/ringbench.tcl`,
and a test fails if the committed files differ from what it generates.
`make lab2` prepares a CACE project in `build/<kit>/lab2/<run>/cace/` (the reference
`ring4t.sch`/`.sym` copied from `design/`, an xschemrc putting the design folders on
xschem's path; nothing of the kits is copied) and runs the stock CLI:

```
cd build/sky130A/lab2/reference/cace
PDK_ROOT=/opt/pdk PDK=sky130A ../../../../../.venv/bin/cace cace/ring4t_sky130A.yaml -s schematic
```

Every measured variable is preset to 1e30 before the simulation, outside every
limit, so a measurement that fails (a ring that does not oscillate) fails its spec
and `cace` exits 2; a test proves this with an even challenge. (Zero would not do:
CACE skips the limit check of a result that is exactly 0.)

What the Tcl/ngspice fallback does, and why not CACE:

* **The challenge sweep.** A challenge is 25 source values plus a 26-node initial
  state; CACE conditions are scalars substituted into one template, so each
  challenge would need its own template. The datasheet holds one LFSR word (the
  first with 19 ones); the Tcl bench runs the 17/19/21-ones set from the same bench
  code, and the grader checks that CACE and Tcl agree on the shared word.
* **Refusing a bad challenge before simulation.** CACE has no input check ahead of
  a run; the parity rule is Tcl (`challenge::check`).
* **Named failures and causes.** CACE can only show the preset failing value; the
  Tcl grader names `NO_OSCILLATION` and says why.
* **The idle table over corners.** Fifteen operating points per ring (45 for the 4T
  ring's three words) cost five ngspice runs per ring on the Tcl bench, VDD and the
  challenge changed with `alter` between them; as CACE conditions each would be a
  simulation of its own, loading the models again.
* **The stage bench, the idle-state node probe and the comparison rings** are not
  rows of the specification table (or, for the comparison rings, not held): they
  run on the Tcl bench beside the ring, with the same measurement code.

## 8. Results (short form, `results/`)

| kit | 4T ring f_osc (tt; 17/19/21 ones) | 4T enabled current (tt) | 4T idle (tt) | conventional f / I / idle | gated f / I / idle |
|---|---|---|---|---|---|
| SKY130 | 278 / 310 / 324 MHz (184 MHz at ss/125 °C, 460 MHz at ff/−40 °C) | 69.7–83.2 µA | 0.79 nA | 622 MHz / 84.1 µA / 3.17 nA | 140 MHz / 9.4 µA / 3.0 pA |
| SG13G2 | 300 / 321 / 328 MHz (182 MHz at ss/125 °C, 466 MHz at ff/−40 °C) | 54.3–62.8 µA | 1.94 nA (1.91 / 1.96 nA with 17 / 21 ones) | 672 MHz / 87.1 µA / 0.95 nA | 134 MHz / 9.7 µA / 70 pA |

Things to discuss in your write-up: f_osc rises with the number of ones on both
kits, although on SG13G2 the isolated stage is no faster as an inverter than as a
buffer (what differs between the stage bench, with ideal C and C̄, and the ring,
where C and C̄ come from NOR/NAND drivers?); the 4T ring draws less current than the conventional ring but
spends more energy per cycle (457 fJ against 243 fJ on SKY130, 223 fJ against 156 fJ
on SG13G2: the C/C̄ lines and the pass pair add switched capacitance); its idle
leakage is a quarter of the conventional ring's on SKY130 but twice it on SG13G2,
where the NMOS held on by C̄ = VDD in the idle state leaks through its thin gate
oxide. The header-gated ring of *A Novel Aging Tolerant RO-PUF for Low Power Application* leaks least of the three.
