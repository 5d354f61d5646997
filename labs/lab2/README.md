# Lab 2: the configurable 4T-XOR stage and the 25-stage ring

In this lab you meet the circuit at the heart of the PUF: a ring oscillator whose
25 stages can each be set, by one bit of a challenge, to invert or to pass its
input. You bench the stage in both modes, run the ring at challenges drawn from
an LFSR, and compare it with a conventional ring and with a ring gated by an NMOS
header, on both kits. The grader holds the ring to the specification table
(`make spec`) and tells you the likely cause of any failure.

## 1. The stage (paper 000, Fig. 5)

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
  (about 66/53 ps against 45/45 ps, rising/falling, at tt and 27 °C); on SG13G2 the
  two modes are nearly equal (about 37/40 ps against 38/43 ps). The ring's
  frequency therefore depends on how many stages invert (see section 2).

## 2. The ring (paper 000, Fig. 6)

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
NMOS header, paper 001).

**The ring bench** (`lib/ringbench.tcl`, shared with Labs 1, 6 and 8): every loop node
starts at the single-wavefront pattern of the challenge (`.ic`), so the ring is in its
steady state from the start and its edges are timed from 2 ns on; f_osc is the number
of whole periods between the first and the last rising edge at `out` (timed where it
crosses 0.35 VDD, low enough for the gated ring's short swing) divided by their time; the window holds 2.5 periods of the
slowest ring the f_osc row accepts (25 ns at 100 MHz), so a ring at the row's floor
still shows one whole period, a faster one several. The enabled current is the average
VDD current over those whole periods; the idle current comes from the operating point
with `en = 0` after the transient (reported; the idle bench below holds the row).

### Idle leakage over process and supply

The row "idle leakage per ring at 27 °C" (≤ 2 nA) is held at **every** process corner
and supply at 27 °C: tt, ss, ff, sf and fs, each at VDD −10 %, nominal and +10 %, 15
conditions per kit (1.62/1.80/1.98 V on SKY130, 1.08/1.20/1.32 V on SG13G2). It is held
for the 4T ring at every challenge the form runs and for the gated ring; the
conventional ring is reported beside them (it is the reason for gating). The brief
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
and with a requested count of ones (paper 000 Fig. 8(b)) so is every word without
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
`MEAS_FAILED`, and both fail the f_osc row. Likely causes printed with a failure:

| failure | cause printed |
|---|---|
| `NO_OSCILLATION`, even word | no oscillation: even number of inverting stages (N ones) |
| `NO_OSCILLATION`, odd word | a stage neither inverts nor buffers (C/C̄ swapped, a pass device missing?) |
| f_osc below 100 MHz | too slow: a stage device loads every node (oversized?) or the stage drives too weakly |
| enabled current above 150 µA | oversized stage or C/C̄ driver devices (I = f·C·VDD) |
| idle leakage above 2 nA | the idle state must be all-buffer with every node at 0, a device held on in idle is oversized or mis-connected; the off paths holding C̄ = VDD and C = 0 (stage M2, C NOR PMOS pair, C̄ NAND en device; on SG13G2 also the gates held on) leak most at a fast corner and high VDD |

## 6. Planted faults (CI, `make faults`)

Declared in `labs/lab2/faults.tcl`, each handed to this grader on both kits:

| fault | caught by |
|---|---|
| a 24-inverter challenge fed straight to the bench (`BYPASS_PARITY=1`) | `NO_OSCILLATION` on the f_osc row, cause "even number of inverting stages" |
| the same even word without the bypass | `BAD_INPUT` before any simulation |
| the stage's pass NMOS M4 made 20× wider | f_osc row: 89.5 MHz (SKY130), 91.8 MHz (SG13G2) at tt; on SG13G2 also the idle row (9.2 nA: M4's gate, held on at C̄ = VDD in idle, tunnels) |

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
| SKY130 | 278 / 310 / 324 MHz (184 MHz at ss/125 °C, 460 MHz at ff/−40 °C) | 69.7–83.2 µA | 0.79 nA | 622 MHz / 84.2 µA / 3.17 nA | 140 MHz / 9.4 µA / 3.0 pA |
| SG13G2 | 300 / 321 / 328 MHz (182 MHz at ss/125 °C, 466 MHz at ff/−40 °C) | 54.3–62.8 µA | 1.94 nA (1.91 / 1.96 nA with 17 / 21 ones) | 672 MHz / 87.1 µA / 0.95 nA | 134 MHz / 9.7 µA / 70 pA |

Things to discuss in your write-up: f_osc rises with the number of ones on both
kits, although on SG13G2 the isolated stage is no faster as an inverter than as a
buffer (what differs between the stage bench, with ideal C and C̄, and the ring,
where C and C̄ come from NOR/NAND drivers?); the 4T ring draws less current than the conventional ring but
spends more energy per cycle (378 fJ against 244 fJ on SKY130, 223 fJ against 156 fJ
on SG13G2: the C/C̄ lines and the pass pair add switched capacitance); its idle
leakage is a quarter of the conventional ring's on SKY130 but twice it on SG13G2,
where the NMOS held on by C̄ = VDD in the idle state leaks through its thin gate
oxide. The header-gated ring of paper 001 leaks least of the three.
