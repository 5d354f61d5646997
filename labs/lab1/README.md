# Lab 1 — Hand analysis as code

**Goal.** Predict, before any ring simulation, the oscillation frequency, the enabled
supply current and the idle leakage of three 25-stage rings on both kits, then hold your
predictions against simulation. The predictions fix the project's specification table
(`make spec`).

| ring | schematic | what it is |
|---|---|---|
| `ring4t` | `design/common/xschem/ring4t.sch` | the PUF ring: 25 configurable 4T-XOR stages (*An ultra-low power, reconfigurable, aging resilient RO PUF for IoT applications*), enable AND, C/C̄ drivers |
| `ring_conv` | `design/common/xschem/ring_conv.sch` | conventional ring: NAND enable + 24 inverters |
| `ring_gated` | `design/common/xschem/ring_gated.sch` | 25 inverters behind an NMOS header (*A Novel Aging Tolerant RO-PUF for Low Power Application*) |

## The model (labs/lab1/hand.tcl)

    f_osc = 1 / (2 · Σ tp_i)          (= 1 / (2 n tp) for n equal stages)
    tp    = (tpHL + tpLH) / 2,  tpXX = C_L · V / (2 · I_eff,X)
    I_eff = (I_H + I_L) / 2,  I_H = Id(Vgs=V, Vds=V/2),  I_L = Id(Vgs=V/2, Vds=V)

* **C_L** is summed per node from single-device capacitances: gate (average of off and on
  bias), drain junction plus overlap, and the gate-drain overlap once more wherever the
  two ends swing in opposite directions (Miller). In a 4T buffer stage input and output
  swing together, so M1/M2's overlap counts zero there; an on pass pair adds half its
  channel to each side.
* **4T ring.** The drivers are the AND gate and every inverting stage. Each drives a run
  of nodes joined by the pass gates of the buffer stages after it: `tp` of the whole run's
  capacitance plus the Elmore delay `0.69 · Σ_j R_tg · C_downstream(j)` with
  `R_tg = R_n ∥ R_p`, `R = 0.75 V / I_on`. An inverting stage's rails are the C and C̄
  lines: the share `C_line/(C_line + C_node)` of its charge comes from the line alone, the
  rest through the driver's two series devices too (series resistances add).
* **Gated ring.** The ring runs from the header's source: bisect on the rail voltage v
  where the header's source-follower current equals the ring's `f(v) · C · v`.
* **Current.** `I_enabled = f_osc · V_swing · C_switched` (every node charges once a period;
  short-circuit current neglected).
* **Idle leakage.** Count, in the idle state, every off device with V across it (`I_off`),
  every pair of stacked off devices (`I_stack`), and gate tunnelling of on devices fed from
  VDD (`I_gate`). On SG13G2 gate tunnelling is the largest term of the 4T ring.

Every figure comes from one characterisation deck per condition (`hand::char_deck`):
single devices of the design's own sizes (read from its netlist) at fixed DC biases, an
`I_eff` table over reduced supplies, a source-follower table for the header, and 10 MHz
AC probes for the capacitances. No ring is simulated to make a prediction.

## Run it

    make lab1 KIT=sky130A                 # short form: tt/27 °C, ss/125 °C/-10 %, ff/-40 °C/+10 %
    make lab1 KIT=ihp-sg13g2 FORM=full    # 5 corners x 3 temperatures x 3 supplies
    make lab1 KIT=sky130A PREDICTIONS=my_predictions.tcl   # grade your own numbers
    make lab1 KIT=sky130A DESIGN=my/stage4t.sch             # your stage inside the reference ring

The file's name says which cell it replaces (a ring, or a cell of one: `stage4t`, `inv`,
`nand2`, `nor2`, `cbdrv`, `header`), with its `.sym` beside it. A name that is no such cell
(`my_stage.sch`) is refused before anything is simulated: it would replace nothing.

Your predictions file is a Tcl dict for the typical condition (tt, 27 °C, nominal VDD):

    ring4t     {f_osc_hz 2.4e8 i_enabled_a 5.0e-5 i_idle_a 8e-10}
    ring_conv  {f_osc_hz 6.0e8 i_enabled_a 8.0e-5 i_idle_a 3e-9}
    ring_gated {f_osc_hz 1.5e8 i_enabled_a 1.2e-5 i_idle_a 5e-12}

Every ring and every figure is graded, so the file gives all nine, each once, as a finite
positive number in SI units. A file that leaves one out, names a ring or figure the lab does
not know, or gives `NaN`, `Inf`, zero or a word is refused before anything is simulated, with
all that is missing or bad named (`BAD_INPUT`): no figure is ever graded as yours that you did
not give.

## What the grader checks

* **Predictions** within the stated tolerance of simulation: f_osc ±25 %, enabled current
  ±30 % (a current-source delay model is good to that), idle leakage within a factor of two
  (exponential in Vt). The hand model is graded at the typical and the two extreme
  conditions; the full form prints the rest for study. Yours at the typical condition.
* **The specification rows** (`spec/spec.tcl`): f_osc and enabled current of the 4T ring at
  every condition; idle leakage of the 4T and gated rings at 27 °C, tt, nominal VDD. The
  conventional and gated rings are comparisons otherwise: their figures are printed, and a
  comparison ring that stops oscillating is reported by name, not hidden.
* A ring that does not oscillate, a measurement that finds nothing, a simulation that does
  not converge: each is printed by name (`NO_OSCILLATION`, `MEAS_FAILED`,
  `NON_CONVERGENCE`, ...) in place of a number, and the lab fails.

**Planted fault** (`faults.tcl`, `make faults`): the 4T stage's PMOS M1 made 20x wider. Its
gate and drain capacitance load every node while the C-line driver still limits its
current: the ring slows below 100 MHz and the f_osc row catches it.

That is a gross fault. Lab 2 finds the edge of the same fault by bisection
(`labs/lab2/bisect.tcl`, Lab 2 handout section 6). The smallest widening of M1 that
its grader catches breaks the enabled-current row, not f_osc: at ff/−40 °C/+10 % with
21 inverting stages, 1.637× on SKY130 (1.605× passes: 149.9 µA of 150 µA) and 4.133×
on SG13G2 (4.052× passes). The extra charge M1 adds is switched every period at a
nearly unchanged frequency, so the current climbs first (I = f·C·VDD), while the ring
stays well inside the f_osc row. Compare this with your hand model: how much margin
does the reference's 124 µA at that condition leave on SKY130? The edge faults are
planted through Lab 2's grader (`labs/lab2/faults.tcl`).

CACE is not used in this lab: a datasheet holds a circuit to limits, while this lab holds
a prediction to a simulation; the Tcl bench does both. Results: `results/<kit>.md`.
