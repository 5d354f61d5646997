# Lab 4: idle stress — |VGS| of every PMOS in the disabled state, NBTI as a gate offset, aged bit flips

Builds on Labs 2 and 3. A PUF is enabled only when a key is needed, about 10 % of its
life (*An ultra-low power, reconfigurable, aging resilient RO PUF for IoT applications*, Sect. 2.1); the rest of the time it sits in its disabled state, and
whatever PMOS that state leaves with its gate below its source ages by NBTI. In this
lab you read that state device by device, turn each device's stress into a threshold
shift with the equations of *An ultra-low power, reconfigurable, aging resilient RO PUF for IoT applications*, and age the Lab 3 population of the three RO pairs
to count how many response bits flip after 1, 5 and 10 years.

    make lab4 KIT=sky130A|ihp-sg13g2 [FORM=short|full] [DESIGN=x.sch] [RUN=name]
    tclsh labs/lab4/lab.tcl KIT=.. [AGING=1|0] [LIFE_T=125] [VARIABILITY=1|0] [RINGS=ring,..]

| option | meaning |
|---|---|
| `DESIGN=ring_gated.sch` (or `ring4t.sch`, `ring_conv.sch`) | replaces that ring everywhere in the lab, inside its pair too (its `.sym` beside it) |
| `DESIGN=stage4t.sch` (any leaf cell, `.sym` beside it) | replaces that cell in every ring and pair |
| `AGING=0` | part 1 and the model only (no population) |
| `RINGS=ring_gated` (a comma list, with `AGING=0`) | reads the idle state of these rings only (the planted fault's run) |
| `LIFE_T=125` | temperature of the stress life, °C (the idle op used for the stress is taken at it) |
| `VARIABILITY=0` | every device gets its mean shift (no trap statistics) |

Driver: plain ngspice control scripts run from Tcl (lib/spice.tcl, lib/population.tcl),
the project's fallback to CACE. CACE cannot express these benches: part 1 reads every
node of one operating point and walks the netlisted hierarchy to name each device's
terminals, and part 3 changes some 300 per-device sources per chip and per age inside one
simulator process, with the draws of the chip kept by its seed.

Files: `lab.tcl` (benches, grader, report), `idle.tcl` (part 1), `nbti.tcl` (part 2),
`aged.tcl` (part 3), `faults.tcl` (planted fault), `results/short_<kit>.md` (the short
form, which CI reruns and holds), `results/<kit>.md` (the full form, as run; see section 5).

## 1. The disabled-state operating point

Idle state: `en = 0`, every challenge bit 0 (the drivers force Fig. 6(c) whatever the bits
hold, design/README.md), VDD nominal, typical models, at 27 °C and 125 °C.

* **Reading every PMOS.** The design is netlisted by xschem; `idle.tcl` parses the netlist
  into its cells and walks the hierarchy from the bench instance down to every kit
  device, mapping each pin to its parent's net, so every device terminal gets the name the
  simulator gives the node in the flattened circuit (`xr.xs[3].c` is the C line of stage 3;
  a pin of the ring is the net it connects to). One ngspice process per ring type runs the
  op (`op`, then `print all`, at each temperature) for the ring and its pair side by side,
  and every PMOS's gate, drain, source and bulk voltages are read back by those names.
  A PMOS's source is the higher of its two diffusions; `VGS = vG - vS`; its NBTI stress is
  `max(0, -VGS)`. Instances are named by their hierarchical path (`xs[3].xm1` = M1 of stage 3).
* **What the row holds.** The specification row `vgs_idle_v` (≤ 50 mV, both kits) applies to
  *every PMOS of the ring loop in the idle operating point at 27 °C and 125 °C*, in the 4T
  ring and the gated ring: the 4T stages' M1/M3, the loop's enable gate and the inverter
  after it; the gated ring's 25 inverters. The C/C̄ drivers, the /en inverter and the
  output buffer sit outside the loop and are reported with their |VGS|, not held. The
  conventional ring is read and classified beside them, not held (a comparison bench).
* **Which PMOS are in the loop** is read from the netlist, not from a list of instance
  names (`lab4::loop`, `idle.tcl`). Each instance of the ring cell carries signal from the
  nets on its input pins to the nets on its output pins: the directions xschem writes into
  the netlist from the schematic's `ipin`/`opin`/`iopin` (`*.PININFO`), or, for a cell that
  declares none, inferred from its devices (a pin on a gate is an input, a pin on drains
  and sources only an output). Supply nets carry no signal. An instance on a directed cycle
  of that net graph is in the loop, and so is every PMOS below it. Off the cycle, an
  instance either reads the loop without its output coming back (*after the loop*: the
  output buffer) or has no input that depends on the loop (*a static control*: the C̄
  driver NAND2(ch, en), the C driver NOR2(C̄, /en), the /en inverter), whose output holds
  still while the ring runs, so its threshold shift moves no edge of the ring. The grader
  gives one verdict per ring, class and temperature, the worst |VGS| over the class: the
  *stages* (the cell most repeated on the loop: 50 PMOS in the 4T ring, 25 in the gated
  ring), the *enable gate* (where the ring's input en enters the loop: the 4T ring's
  NAND2(en, n[25]), 2 PMOS) and the *rest of the loop* (the 4T ring's inverter after the
  enable gate, 1 PMOS). The report lists every PMOS as held or reported, with the reason.
* **Why the enable gate is held.** It sits in the loop: its output na becomes n[0] through
  the inverter after it, and its PMOS on n[25] pulls na up once per period while the ring
  runs. In the Fig. 6(c) idle state en = 0 and n[25] = 0, so both its PMOS conduct with the
  gate at 0 V and the source at VDD: |VGS| = VDD, the full NBTI stress of *An ultra-low power, reconfigurable, aging resilient RO PUF for IoT applications*'s
  eq. (1), with eq. (2)'s recovery only in the 10 % of life the PUF runs — the same
  ΔVth as any fully stressed PMOS (section 2: 97.5 mV on SKY130 and 77.8 mV on SG13G2
  at 10 y, 125 °C) and, for its 0.84 µm PMOS on n[25], a spread between devices of about
  5.5 mV and 3.6 mV. That
  shift slows the edge the NAND drives in each ring of a pair, and the difference between
  the two rings' enable gates is what reorders a pair and flips a bit; avoiding exactly
  this stress is why the 4T ring exists. The reference design does not avoid it: the
  enable-gate verdicts fail on both kits (|VGS| = VDD) and stand on the unmet list until the
  idle state's enable path is redrawn.
* **A ring that cannot stop.** If the op does not converge, the design may have no DC idle
  state at all (an odd loop left powered, e.g. a gated ring without its header, whose only DC
  solution is every stage at its switching point, which Newton does not reach; ngspice's last
  resort returns a snapshot of the oscillation). The grader then watches the idle state
  instead: `en = 0` from the start, the loop started in one wavefront, 20 ns, every PMOS node
  sampled 40 times over the last 10 ns; a device's |VGS| is its largest over the samples.
  The verdict says so.

Why each PMOS is or is not stressed (the report repeats this with the measured values):

| PMOS | idle |VGS| | why |
|---|---|---|
| 4T stage M1 (source on C), M3 (gate on C) (in the loop, held) | µV | Fig. 6(c): C = 0 and every ring node = 0 (*An ultra-low power, reconfigurable, aging resilient RO PUF for IoT applications*, eq. 9, 11) |
| C driver NOR2(C̄, /en), both series PMOS (static control, reported) | gate at or above source | both inputs at VDD in the idle state: unstressed by construction |
| C̄ driver NAND2(ch, en): PMOS on en (and on ch when ch = 0) (static control, reported) | VDD | C̄ must be held at VDD, and in static CMOS a node held high is held by a conducting PMOS with its gate low. Cannot be avoided while C̄ = VDD; outside the ring's timing (off, or a static hold, when enabled) |
| enable gate NAND2(en, n[25]) (in the loop, held), both PMOS | VDD | en = 0 and n[25] = 0: the NAND holds na high through both PMOS. The stressed devices inside the 4T loop: the row fails here |
| inverter after the enable gate (in the loop, held) | µV | its input na sits at VDD: gate at its source |
| /en inverter | VDD | en = 0 turns its PMOS fully on; outside the loop (a static control) |
| output buffer (4T, conventional; after the loop, reported) | VDD or 0 | input at 0 V (4T): stressed, outside the loop |
| conventional ring: every other stage inverter (loop, not held: a comparison bench) | VDD | the idle loop holds alternating levels: half the PMOS have their gate at 0 |
| gated ring: every inverter (the loop held, the output buffer reported) | mV or less | the cut-off header lets the virtual rail fall to where header and ring leakage balance |

## 2. The NBTI model (*An ultra-low power, reconfigurable, aging resilient RO PUF for IoT applications*, eq. (1)–(2); `nbti.tcl`)

    ΔVth,stress = A_NBTI · tox · √(Cox · Vov) · exp( Vov / (tox · E0) − Ea / (k T) ) · t_stress^0.25     (1)
    ΔVth        = ΔVth,stress · ( 1 − √( η · t_rec / (t_stress + t_rec) ) )                            (2)

Eq. (1) is written for a PMOS with its gate at −VDD, `Vov = VDD − Vt`. Here each device is
stressed at its own idle |VGS|, which is often near 0, far below Vt, where the inversion
charge `Cox · Vov` is exponentially small, not negative. `Vov` is therefore the smooth
inversion-charge interpolation (as in the EKV model)

    Vov = n φt · ln(1 + exp((|VGS| − Vt) / (n φt))),   n = 1.5,  φt = kT/q

equal to `|VGS| − Vt` in strong inversion and practically 0 at |VGS| ≈ 0: a device with
|VGS| ≈ 0 ages ≈ 0. At 10 y with the life at 125 °C, |VGS| = 0 gives 0.045 mV on SKY130 and
0.15 mV on SG13G2 (0.05 % and 0.2 % of a device at |VGS| = VDD), |VGS| = 50 mV (the row's limit)
0.07 mV and 0.25 mV; with the life at 27 °C, 0.00025 mV and 0.0085 mV (about 300 and 30
times less; the full-form reports, [SKY130](results/sky130A.md) and
[SG13G2](results/ihp-sg13g2.md)).

**Duty.** The PUF is enabled 10 % of its life. The idle state holds the other 90 %:
`t_stress = 0.9 t` at the device's idle |VGS|, `t_rec = 0.1 t`, the enabled time counted as
recovery in eq. (2). The AC stress while the ring runs (a toggling PMOS sees VDD about half
of the 10 %) is **not** modelled: it is common to every ring type (each stage PMOS toggles
alike) and this lab isolates what the idle state adds; with eq. (1) it would add about
(0.05/0.9)^0.25 ≈ half of a fully idle-stressed device's shift to every toggling PMOS of all
three rings.

**Constants** (one place, `labs/lab4/nbti.tcl`, both kits):

| constant | value | source / reason |
|---|---|---|
| E0 | 0.335 V/nm | field constant of the reaction–diffusion NBTI model of Bhardwaj, Wang, Vattikonda, Cao, Vrudhula, "Predictive modeling of the NBTI effect for reliable design", CICC 2006 — the model eq. (1) comes from (ref. [23] of *An ultra-low power, reconfigurable, aging resilient RO PUF for IoT applications*, Facelift, uses it). There `K_v ∝ exp(2 Eox / E0)` and ΔVth ∝ K_v^(2n) with n = 1/4 (the t^0.25 law), i.e. exactly `exp(Eox / E0)` as in eq. (1) |
| Ea | 0.1225 eV | the same model's 0.49 eV enters K_v as `exp(−Ea/2kT)`, so ΔVth ∝ exp(−0.49/4kT): eq. (1)'s Ea is 0.49/4. It gives a factor of about 3 between 27 °C and 125 °C at equal overdrive, the usual size of NBTI's temperature dependence |
| t exponent | 0.25 | eq. (1) |
| η | 0.35 | *An ultra-low power, reconfigurable, aging resilient RO PUF for IoT applications*, eq. (2) |
| A_NBTI | 3.122·10⁷ V/(m·(F/m²·V)^½·s^¼) | fixed by one stated figure: *An ultra-low power, reconfigurable, aging resilient RO PUF for IoT applications*, Sect. 1 (its ref. [18]): "the transistor threshold voltage can increase up to 15 % due to BTI during one year of operation". Anchor: an SG13G2 lv PMOS (the kit nearer the paper's node) at \|VGS\| = VDD = 1.2 V, DC stress without recovery, one year at 125 °C, shifts by 15 % of its \|Vt\| at 125 °C (368 mV → 55.2 mV). The same constant is used for SKY130, whose figures then follow from its own oxide, supply and Vt. The grader re-fits A on SG13G2 at every run and fails if the constant no longer reproduces its anchor within 1 %. Being the upper bound the paper quotes, the aging it gives is pessimistic |
| n (Vov) | 1.5 | subthreshold slope factor of the interpolation; matters only below Vt |
| active fraction | 0.10 | *An ultra-low power, reconfigurable, aging resilient RO PUF for IoT applications*, Sect. 2.1 |

**Kit figures** (kits/<kit>.tcl, item `nbti_oxide`, read from the kit's model files):

| kit | tox | εr | Cox | file and parameter | Vt (27 / 125 °C) |
|---|---|---|---|---|---|
| SKY130 | 4.23 nm | 3.9 | 8.16 fF/µm² | libs.tech/combined/continuous/models_fet.spice, `sky130_fd_pr__pfet_01v8` → every `pshort_model.N`: `toxe = 4.23E-9`, `epsrox = 3.9` | 753 / 534 mV |
| SG13G2 | 1.9704 nm | 3.9 | 17.5 fF/µm² | libs.tech/ngspice/models/sg13g2_moslv_parm.lib, `sg13g2_lv_pmos_psp`: `toxo = 1.9704e-09*sg13g2_lv_pmos_toxo`, `epsroxo = 3.9`; cornerMOSlv.lib `mos_tt`: `sg13g2_lv_pmos_toxo = 1.0` | 450 / 368 mV |

Vt is measured by the lab on the kit's model (constant current 100 nA·W/L at |VDS| = 50 mV,
W/L = 0.84/Lmin, typical), at each temperature used.

**Resulting ΔVth of a fully stressed PMOS** (|VGS| = VDD whenever idle; eq. (1) then (2); in
brackets DC stress without recovery):

| kit | 1 y, 125 °C | 10 y, 125 °C | 10 y, 27 °C |
|---|---|---|---|
| SKY130 (1.8 V) | 54.8 mV | 97.5 mV (123 mV) | 23.7 mV (29.9 mV) |
| SG13G2 (1.2 V) | 43.7 mV | 77.8 mV (98.2 mV) | 20.3 mV (25.7 mV) |

**Device-to-device variability: modelled.** A shift is a number of charged interface traps,
each moving Vt by a random amount; the number is Poisson with mean ΔVth/η0 and each trap's
impact exponential with mean `η0 = q / (Cox · W · L)` (a sheet charge q over the gate), so
`σ²(ΔVth) = 2 η0 ⟨ΔVth⟩`. For a 0.84 µm × Lmin PMOS η0 = 0.156 mV (SKY130) and 0.084 mV
(SG13G2): a fully stressed device at 10 y, 125 °C spreads by σ ≈ 5.5 mV and 3.6 mV. Traps
arrive along the mean count, so a device's 5-year shift contains its 1-year traps. The
draws are per chip with a fixed seed (Tcl `srand`, from the chip's Lab 3 seed): the same
chip ages the same way on every run. This spread, not the mean, is what reorders two
rings that age alike. `VARIABILITY=0` gives every device its mean.

Not modelled: NBTI during the enabled time (above), PBTI of the NMOS (the gated ring's
header sits at VGS = 0 when off), hot-carrier aging, mobility loss (eq. (1) moves Vt only),
and mismatch in the stress itself (each device's stress is read from the typical op).

## 3. The aged population (`aged.tcl`)

The Lab 3 population through `lib/population.tcl`, unchanged: the same chips (seeds 7300+k),
challenges (the Lab 2 LFSR), pairs (`puf_pair`, `pair_conv`, `pair_gated`, one pair per bit for
the two comparison PUFs) and bench. Lab 4 only hands it a different netlist and conditions:

* **Bench copy.** Each pair's netlist is copied into `build/<kit>/lab4/<run>/bench/` with a
  gate-offset source in series with the gate of every PMOS: the device's gate node sits at
  its net + ΔVth, which raises its |Vt| by ΔVth. The source is written in its Norton form, a
  1 Ω resistor carrying a set current ΔVth / 1 Ω: with a plain series V source (one branch
  equation per PMOS, some 300 per pair) the SG13G2 4T pair's operating point failed gmin and
  source stepping under KLU, while the Norton form converges like the original netlist. The
  1 Ω against a gate of a few fF moves the fresh frequency by a few ppm; the fresh response of
  a chip matches Lab 3's (e.g. SKY130 chip 0, first challenge, ring A 285.09 MHz in both). The
  signed-off schematics are never touched.
* **Stress per device** from its own idle |VGS| in the pair's op at LIFE_T (125 °C by default,
  the pessimistic life), duty as in section 2; each chip's shifts drawn as in section 2.
* **Conditions** (all read at 27 °C, nominal VDD): `ref`, `fresh`, `y1`, `y5`, `y10`. `ref` and
  `fresh` are the same circuit (all sources 0): the population engine learns its time window on
  its first condition, so `fresh` is run with the same step bounds as the aged ones and the
  flips are counted against it; `ref` vs `fresh` is the bench's own repeatability, reported
  beside the aged shifts. The per-chip shifts are ngspice variables set by the `per_chip` hook;
  each age's `alters` set every gate source to them.
* `.option noopiter`: straight to gmin stepping, which every chip needs anyway; the plain
  first Newton attempt stops on a singular matrix at a gate-source node on some chips (and the
  runner rightly counts that warning as a failure).

A bit flips when its aged response differs from the fresh one of the same chip and challenge.
Short form: 2 chips × 1 challenge (1 pair per chip for the comparison PUFs); full form: the
first 20 chips × 8 challenges (8 pairs per chip) of the Lab 3 population.

## 4. Grader and planted fault

Verdicts: `vgs_idle_v` for every PMOS of the ring loop at 27 °C and 125 °C, one verdict per
ring and class (`worst |VGS|, ring4t stages (50 PMOS)`, `ring4t enable gate (2 PMOS)`,
`ring4t rest of the loop (1 PMOS)`, `ring_gated stages (25 PMOS)`), each naming the worst
device and, when it fails, the likely cause with that device's gate and source voltages (a
named failure in place of a figure that cannot be read, or when no loop is found). The
enable-gate verdicts fail on the reference design (|VGS| = VDD, section 1); on SG13G2, A_NBTI
reproduces its anchor; the gate sources reach the devices (the conventional pair, with half its
stage PMOS at |VGS| = VDD, must run slower at 10 y than fresh, by more than 0.01 %); any
failed chip of the aged population is a named failure. The flip counts are reported, not held
(the table has no aging row).

Planted fault (`faults.tcl`): **the header removed from the gated ring** — its instance deleted
and the virtual rail tied to VDD, a copy of `ring_gated.sch` handed to the grader with
`DESIGN=`. The ring then cannot stop: its op has no DC solution, and the idle transient shows
its PMOS at |VGS| ≈ VDD (1.85 V on SKY130, 1.25 V on SG13G2 against 50 mV): `vgs_idle_v`
fails, the lab exits 1. `make faults` (tests/faults.test) fails unless it is caught.

## 5. Results

`results/<kit>.md` (full form): every PMOS with its node voltages and |VGS| at both
temperatures, the worst per ring and group, the model's figures, and the aged flips and
frequency shifts per ring type vs years. The full forms were run before the grader held
the whole ring loop: their verdicts cover the stages only (and count the gated ring's
output-buffer PMOS among them, 26), and no CI command remakes them. The verdicts of
section 4, the enable gate's failure included, are those of the short-form reports,
`results/short_<kit>.md`, which CI reruns and holds figure for figure.
