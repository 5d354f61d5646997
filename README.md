# ring-proctor

A graded lab set, driven by Tcl, that takes a student from hand analysis to an
extracted, LVS-clean ring-oscillator PUF, and the 6T SRAM beside it, on two open
process kits: SKY130 (1.8 V, `nfet_01v8`/`pfet_01v8`) and IHP SG13G2 (1.2 V,
`sg13_lv_nmos`/`sg13_lv_pmos`). Each lab has a handout, reference circuits for both
kits, a bench, a grader that passes the reference and fails planted faults, and a
committed results report per kit.

## Set-up on a fresh machine

Run the labs' reference flow on the default kit (SKY130, short form), with a verdict table:

    make reference

It runs every lab's short form on its reference design in turn, Lab 1 to Lab 8 with
Lab 6's post-layout re-run (6b, `VIEW=pex`) after Lab 6, each printing its own
verdicts, then one table over all of them: per run its verdicts, how many fail, its wall
and CPU seconds and its verdict, and under the table the cause of every problem. A
verdict is `PASS`; `FAIL, all on the unmet list` (every failing figure is a row of
[the unmet list](#the-unmet-list) and the verdicts are the committed ones); `FAIL` (a
failure the list does not hold, or verdicts unlike the committed ones); `PASS, NOT AS
COMMITTED`; `STOPPED, <name>` (a named failure, or `INTERNAL`, ended the lab before its
verdicts); or `NOT CHECKED` (its verdict table could not be read). A lab that stops
never stops the labs after it. The flow exits 0 when every run is `PASS` or `FAIL, all
on the unmet list`, as it is today on both kits (`make reference KIT=ihp-sg13g2` runs
the other kit; `FORM=full` the full forms, which take hours), and 1 otherwise. Last
measured from clean clones on the machine of [Running time](#running-time): with 4
simulations at a time on a busy machine, 19 minutes on SKY130 (1,141 s wall, 3,068
CPU-seconds) and 21 minutes on SG13G2 (1,271 s, 3,282 CPU-seconds); on 2 cores, beside
another test file of `make test`, SKY130 took 62 minutes (3,694 s, 3,174 CPU-seconds).
The same flow had taken 37 minutes and 1,960 CPU-seconds on 2 cores a day earlier: see
[Running time](#running-time) for why. Each lab's share is in the table's `wall_s` and
`cpu_s` columns.

Run the tests (what CI runs):

    make test

Both install what they need first (`setup/install.sh`: the EDA tools from Debian's
packages where the machine image lacks them, and a Python venv `.venv` with `cace` and
`numpy` from `setup/requirements.txt`). Set-up says `setup: ok` only once the `cace`
command itself starts: its command line needs `tkinter` (matplotlib's Tk backend),
which Debian's own `python3` has only with `python3-tk`, so set-up installs that
package where the `python3` first on PATH lacks it, and makes a venv again whose
`cace` does not start. It stops with the cause named (and never says `ok`) where a
package cannot be installed, where that `python3` still has no `tkinter` (a `python3`
that is not Debian's own: put one with `tkinter` first on PATH), or where the new
venv's `cace` still does not start (its last words are printed). They need the kits under `$PDK_ROOT`
(default `/opt/pdk`: `sky130A`, `ihp-sg13g2`) and Magic 8.3, which Debian does not
package. Every package the lab-set specification names is used as named; none is
substituted.

## The front door

| command | what it does |
|---|---|
| `make labN KIT=sky130A\|ihp-sg13g2 [FORM=short\|full] [OPTION=value ...]` | runs lab N's benches and grader on a design (the reference by default); exits non-zero on any failed figure. Every option of the lab passes through make as given (`DESIGN=`, `VIEW=`, `RUN=`, `CHALLENGE=`, `CHIPS=` ..., the head of each `labs/labN/lab.tcl` lists its own): the lab takes an option it knows and refuses any other by name (`BAD_INPUT`), before any simulation |
| `make reference [KIT=..] [FORM=short\|full]` | the reference flow (above): every lab in turn on its reference design, one verdict table over all of them; exits 0 when every failure is on the unmet list and every run gives its committed verdicts and figures |
| `make spec` | prints the specification table: the lab-set specification's figure, the limit per kit, the conditions each row is held at, and the reason |
| `make unmet` | prints the unmet list: every figure of the table not met yet, every part of the lab-set specification not built or run, every planted fault not caught, with its figure, where it was measured and the attempts made |
| `make faults [KIT=..] [SET=ci] [ONLY=name]` | plants every fault on every kit (`SET=ci`: each on its CI kits, what `make test` runs) and fails unless each is caught by its named check; a planted fault of the lab-set specification on the unmet list is planted all the same and shown as `MISSED (unmet list)` |
| `make test` | unit tests, the frozen table, `make reference` (the default kit's short forms, `tests/reference.test`), every lab's short form on the second kit, the faults; ends with the unmet list |

Every variable given on make's command line reaches the script as `KEY=VALUE`, for
`make reference`, `faults`, `spec` and `unmet` as well, and each refuses one it does not
know by name: a mistyped or unknown option is never silently dropped. `RP_JOBS` and the
other `RP_*` settings are not options: they reach the script's environment.
`tests/frontdoor.test` holds this.

`DESIGN=` hands a student's schematic to the same benches and limits: a schematic named
like the lab's top cell replaces it, one named like a leaf cell (e.g. `stage4t.sch`,
with its `.sym` beside it) replaces that cell inside the reference. A schematic named
after no cell of what the run simulates (`my_stage.sch`; the comparison ring in Lab 3,
whose hand-in is the 4T pair) would replace nothing: it is refused by name (`BAD_INPUT`)
before any simulation, never graded as the reference (`tests/frontdoor.test`). A planted
fault is exactly that: a declared edit of a copy of a reference, handed to the grader.

Generated files (netlists, decks, waveforms, layouts, extraction) go to `build/`, which
is not committed. Each run's verdicts are in `build/<kit>/<lab>/<run>/verdicts.tsv` and
its report in `report.md` beside them; the committed reports are in `labs/labN/results/`,
each with its verdict table: `<kit>.md` and `<kit>.tsv` (the lab's main report, the full
form where one is run), `short_<kit>` (the short form CI re-runs, where the main report
is the full form), `pex_<kit>` (Lab 6b). A run's `report.md` and `verdicts.tsv` are
committed together; two full forms run before verdict tables were kept (Lab 3 SKY130,
Lab 4) have theirs read from the report's own table (`bin/verdicts_from_report.tcl`,
which says so in the table's head).

## The unmet list

The specification table is the lab-set specification's, held at typical process and at the extreme
corners (`make spec` prints the conditions each row is held at; `spec/frozen.txt`
freezes limits and conditions). What does not meet it yet is not eased, skipped or
tolerated anywhere: it stands in one list, printed by `make unmet` and at the end of
every `make test`. The list is computed, not typed:

- **figures** come from the committed results: beside each report
  `labs/labN/results/<name>.md` its verdict table `<name>.tsv` (what the run wrote to
  `verdicts.tsv`: verdict, row, figure, condition, printed value, the number graded,
  the limit), held again against today's table;
- **rows** are declared in `spec/unmet.tcl` (what is unmet and why, with the attempts
  made); **the specification's parts** are listed in `spec/asked.tcl`, each with the
  committed result that shows it built and run.

`tests/unmet.test` keeps the list true: a committed figure that fails and is not on
the list fails CI, a listed row that the committed results meet fails CI (stale), and
so does a part, row or fault of the specification with neither a result nor a row. Each
lab's short form in CI (both kits, Lab 6b's post-layout re-run included) must give the
committed verdicts and the committed figures, with every failure on the list: each
figure's number within 0.1 % of the committed one, a verdict printed without a number by
its printed value, and the report beside it line for line, every number of its tables
and text held the same way (one unit of a printed last digit allowed; times, dates,
build folders and process counts describe the run and are left out). `lib/rerun.tcl`;
a rerun is the same deck, seeds and tools and repeats its figures to the digits printed. A committed result that a rerun contradicts is
stale, and the failure names the figure, the committed and the rerun value. The full
forms are not rerun by CI: each full-form report says so at its head. A handout's table
of measured figures is quoted row for row from a committed report and held to it
(`tests/handouts.test`); a figure in a handout's prose is the committed report's it names,
and one from a study script (step error, bisection, precision, timing) or a planted fault's
run says so where it is quoted: neither is rerun by CI. A row leaves the list only when a committed result meets it.

## What the tests hold

A test that is skipped (a tool or module its constraint asks for is missing) counts as
failed: `make test` passes only when every test ran and passed. Beside every lab's
short form on both kits and the planted faults:

- `tests/reference.test`: `make reference`, the README's first command, run as a
  newcomer runs it (the repository's root, no option): it must exit 0 with every run
  in its table passing or failing only on the unmet list, and each run must show what
  its short form must (`tests/short_forms.tcl`, the expectations the lab tests hold the
  second kit's runs to). In `make test` the default kit's short forms of Labs 1 to 5, 7,
  8 and 6b are these runs and are not run a second time; Lab 6a's is run again by
  `tests/lab6.test`, whose LVS cases damage copies of its netlists (about 30 CPU-s).
- `tests/reference_unit.test`: the flow without the simulator: each lab's verdicts are
  checked where no table was loaded (as the flow starts from make); a failure the list
  does not hold, verdicts unlike the committed ones, an exit status unlike the verdicts,
  a missing or unreadable verdict table, and a lab stopped by a named failure, by an
  error of its own code (`INTERNAL`), by a signal or by an exit status no lab gives each
  fail the flow with the cause named; a lab that stops never stops the runs after it.

- `tests/boundary.test`: every row of the table, both kits, each bound: a figure 1e-4
  past the limit fails and 1e-4 inside passes, through `spec::passes` and the
  `verdict::figure` every lab grades by (26 bounds, 52 cases); NaN, infinity, empty, a
  failure's name and a negative figure are `MEAS_FAILED` on every row; no lab compares a
  figure to a limit by itself; the ring bench's named failures just past their
  thresholds (swing, edges in the window).
- `tests/config.test`: every CACE datasheet's limits, conditions, seeds and views, and
  every bench's conditions, read back and held against the table's limits and `held`
  conditions and the kits' supplies and model sections.
- `tests/crosscheck.test`: figures measured a second way: the statistics in Tcl from
  the papers' equations against `stats.py`, the bitcell area by KLayout against
  Magic, idle |VGS| by an own operating-point deck, write trip and retention voltage
  by transient against the DC methods, extracted against schematic read SNM.
- `tests/frontdoor.test`: every option reaches its lab through make; an unknown one is
  refused by name before any simulation, and so are a `DESIGN=` that replaces no cell of
  what the run simulates, a predictions file that leaves a figure out, and a number a
  user gives that is `NaN`, `Inf` or past its bound.
- `tests/setup.test`: set-up on a fresh machine, with stand-ins for `python3` and
  `apt-get`: a `python3` without `tkinter` gets `python3-tk` and a venv whose `cace`
  command starts; a package that cannot be installed, a `python3` that still lacks
  `tkinter`, and a venv whose `cace` command dies each stop set-up by name, never `ok`;
  an old venv whose module imports but whose command dies is made again.
- `tests/handouts.test`: every table a handout quotes stands row for row in its committed
  report; every full-form report says that no CI command remakes it.
- `tests/lab7.test`: besides Lab 7's short form on the second kit, the pattern test's
  read-back check on reads of known sign and size: every read good; a column stuck at
  0 and one stuck at 1, named with their rows; the sense margin (0.1 VDD) 1e-4 V under
  (fails, right sign) and over (passes) on each sign; one bad read in one cell; the
  smallest sensed difference and the largest faint one in either order of unequal
  reads; a read not printed or printed as NaN (`MEAS_FAILED`). The case
  `c-stuck-column` (`tests/fixtures/c-stuck-column`, a row whose cell 3 has its word
  line tied to vss) run as its README types it: 112/128 bits in both views, column 3
  of rows 0-7 named, and every other verdict the committed short form's. The planted
  array faults (stuck-at-0, stuck-at-1, faint: `labs/lab7/faults.tcl`) each fail the
  pattern test in both views on both kits (`tests/faults.test`).
- `tests/lab7_tiling.test`: the bitcell and its strap placed as an array places them
  (4 cells, the strap, 1 cell; 3 rows) are clean in Magic and the kit's KLayout deck in
  all four arrangements (SKY130); one cell moved a grid step into its neighbour fails
  both tools on both kits; the area row is graded only on a clean array, and fails by
  name on one unclean in either tool (every Lab 7 run holds its own array, rows
  mirrored, on both kits).
- `tests/lab6.test`: besides Lab 6a's short form on both kits, the lab's own LVS step
  (`lab6::lvs`: netgen with the kit's set-up, the lab's reader and verdicts) on copies
  of those runs' netlists, each damaged one way, on both kits: two ports swapped in a
  `.subckt` line, the stage cell's (`in`, `out`: the cell still matches, the block fails
  in `ring4t` and `puf_pair` and at its pins) and the block's (`outa`, `outb`: netgen
  matches by name, the block's pin order fails), each in the schematic netlist and in
  the extracted one; W and L of the stage's P device in the extracted netlist at 0.9
  times (passes) and 1.1 times (fails) the tolerance the kit's netgen set-up gives it
  (read from the set-up: 1 % on both kits); W in a resized `stage4t.sch` one 5 nm grid
  step inside that tolerance (passes) and the next step (fails). Each damage fails LVS
  alone with its cause named (the cells that do not match, the pins, `(w)`, `(l)`), and
  every other verdict of the run passes.
- `tests/lab6_pex.test`: besides the post-layout short form, the finished extracted
  netlist read back against Magic's own (`lib/pex_check.tcl`): element counts, coupling,
  substrate and same-net capacitance, resistance and the head's total; a finishing step
  that halves every capacitor is `NETLIST_ERROR`.
- `tests/rerun.test`: a rerun's figures held to the committed ones (0.1 %), and its report
  to the committed report, on every committed short-form result of both kits, each side
  of the bound.
- `tests/unmet.test`: the unmet list is true (above), and each figure it prints is the
  worst. A row's worst is the failing verdict furthest outside its limit, relative to
  the bound it misses (a figure and bound written as integers too); the worst at each
  condition likewise. Both are held on unequal figures in every order of measurement
  for an upper-limit row (idle leakage), a lower-limit row (read SNM) and a two-sided
  row (uniformity: failing low by more against high by less and the reverse; 37 % is
  further out of 40–60 % than 64 %). A named failure (a failure's name, NaN, infinity,
  empty, a negative quantity) is no figure and is never compared to a bound: it is the
  worst before any figure, overall and at its condition, the first measured of two.
  The case `c-unmet-worst` (`tests/fixtures`), printed by the list's own code from two
  results trees holding the same verdicts in opposite orders, gives 9.1 nA at
  ff/27C/1.98V, 90 mV at sf/125C/1.62V and 30.0 % at cold in both, with the worst at
  each condition in the order measured. Each of these fails when the least-bad verdict
  stands in for the worst.
- `tests/worst.test`: every other worst, least or greatest figure a lab reports or
  judges, or uses to choose what it grades, on unequal inputs in every order (or both).
  Lab 7: the worst corner (lowest read SNM, where the Monte Carlo runs), the SNM as the
  smaller lobe either way round, the Monte Carlo minimum and maximum (lowest write
  trip, worst DRV), a cell's DRV on the grid, the power-up study's worst condition, and
  the pattern test's smallest sensed difference and largest faint one
  (`tests/lab7.test`). Lab 4: a class's worst |VGS| (the graded verdict and the
  report's table), a device's over an idle transient's samples, the stage class as the
  cell most repeated, a PMOS's source as its higher diffusion. Lab 8: the lowest and
  highest ring, and the largest and smallest pair difference behind the counting
  windows. Lab 1's factor-of-two tolerance either way; the population bench's
  one-wavefront ratio. Lab 2: the fewest- and most-ones words at the extremes, the
  bisection's lowest f_osc and highest current, the step-error study's worst error and
  coarsest step. Lab 3: the studies' largest and least figures, and the statistics'
  least, greatest and worst-condition figures with the rows in either order. Lab 5: the
  closest pair, the median and the largest ratio change.

## Layout of the project

```
kits/<kit>.tcl         the kit layer: supply, devices and unit style, model sections per corner,
                       .spiceinit, xschemrc, Magic rc, netgen set-up, DRC decks, standard cells
lib/                   the shared Tcl library: simulation runner and measurement reader (spice),
                       xschem netlisting (netlist), the ring bench (ringbench), the layout
                       flow: Magic, DRC, extraction, LVS, KLayout (layout), extraction of a
                       block and its read-back (pex, pex_check), specification table (spec),
                       verdicts (verdict), planted faults (fault), Monte Carlo populations of
                       the RO pair (population), the unmet list (unmet) and a rerun held to
                       the committed results (rerun)
spec/spec.tcl          the specification table; spec/frozen.txt its frozen revision (limits and conditions)
spec/unmet.tcl         the unmet list's declared rows; spec/asked.tcl the specification's parts, rows and faults
design/                reference schematics: design/common (rings), design/<kit> (leaf cells)
labs/labN/             one folder per lab: README.md (handout), lab.tcl (benches + grader),
                       faults.tcl (planted faults), results/ (committed reports per kit)
tests/                 *.test (tcltest), cases/ (inputs the project writes), fixtures/ (taken from elsewhere)
bin/                   reference flow, spec printer, unmet list, fault runner
```

## Running time

`make test` runs the test files side by side (one per four cores, at least two),
`make faults` its fault runs likewise (one per three cores, at least two): a lab's
serial stretches (netlisting, Magic, KLayout, CACE's start-up) leave a core idle that
the other fills. Every lab spreads its simulations over all cores, each simulator on
one model-evaluation thread: ngspice's two OpenMP threads spin while they wait for
each other, and with more simulators than cores one run burned twenty times its CPU
time (every run folder's `.spiceinit` and every CACE template set `num_threads=1`). A
simulator's time limit is CPU time, so a run that only waits for a core is never
stopped. Every time limit (simulator, Magic, netgen, KLayout, CACE) only guards against
a tool that hangs, set many times what a run takes: a run it stops is `SIM_ERROR`,
never a figure, so how fast the machine is can at worst name a run `SIM_ERROR`, never
pass or fail a figure or a test's assertion. Each test file and each fault run prints
its wall and CPU seconds, and each run ends with the totals. `RP_JOBS` (simulations at
once), `RP_TEST_JOBS` and `RP_FAULT_JOBS` set the parallelism.

CI plants each fault on its CI kits (`make faults SET=ci`, `tests/faults.test`): the
lab-set specification's planted faults on both kits, and so Lab 7's array faults (a
stuck-at-0, a stuck-at-1 and a faint column, which only the pattern test can catch and
no fault of the specification proves); the other faults the project adds (whose
graders the specification's list already proves on both kits) on one; `make faults`
plants every fault on every kit.

Last measured from a clean clone with an empty HOME (`bash .ci/run`) on a machine of
8 cores (AMD EPYC, one thread a core), the test run confined by `taskset`:

| date | cores (`taskset`) | the other cores | tests failed | wall | CPU-seconds |
|---|---|---|---|---|---|
| 2026-12-16 | 2 (`-c 0,1`) | idle | 0 of 314 | 49 min (2,939 s) | 5,830 |
| 2026-12-16 | 2 (`-c 0,1`) | busy with a second clone's run | 0 of 312 | 72.5 min (4,349 s) | 8,580 |
| 2026-12-16 | 6 (`-c 2-7`) | busy with the run above | 0 of 312 | 31.5 min (1,891 s) | 9,160 |
| 2026-12-17 | 2 (`-c 0,1`) | mostly idle | 0 of 349 | 83.5 min (5,010 s) | 9,960 |
| 2026-12-17 | 2 (`-c 2,3`) | idle but for the run above's last 6 minutes | 0 of 349 | 67 min (4,035 s) | 8,000 |
| 2026-12-18 | 2 (`-c 0,1`) | idle | 0 of 406 | 84.5 min (5,064 s) | 10,030 |

Per test file on 2 cores, in CPU-seconds, on 2026-12-18 (and on 2026-12-17): `make
reference` on the default kit (`tests/reference.test`) 3,027 (3,257), the planted
faults 2,726 (2,252; the six array faults of Lab 7 add about 480), Lab 3 969 (1,083),
Lab 5 697 (786), Lab 7 586 (513; it now also runs the stuck-column case, about 230),
Lab 6b 482 (475), Lab 6 288 (225), the tiling check 248 (193), Lab 4 223 (216), Lab 2
219 + 46 unit (255 + 30), Lab 8 157 (228), the front door 153 (123), Lab 1 134 (195),
cross-checks 62 (89), the rest under 5 each. The largest parts are the planted faults
and the short forms of Labs 3 and 5 (6 chips x 3 challenges x 3 conditions, 4 chips x
5 configurations, on both kits).

**What holds and what does not: `.ci/run` on 2 cores does not end within the hour on
this machine as it ran on 2026-12-17 and 2026-12-18 (83.5, 67 and 84.5 min); it did on
2026-12-16 with the other cores idle (49 min), and not with them busy (72.5 min).** On
2026-12-18 the checks added that day (the array faults, the stuck-column case, the
set-up, LVS and worst-figure cases) cost about 800 CPU-seconds. Two things add up. The
checks added since (the bitcell array in every Lab 7 run and the tiling test, the
front-door cases, the report comparison) cost about 600 CPU-seconds at the earlier
speed, about 5 minutes on 2 cores. And the same test files, running the same
simulations, took from 1.0 to 1.7 times the CPU-seconds they took the day before, from
run to run (Lab 1 and Lab 3 alike in the second run, Lab 4 1.7 times in both, the
faults 1.3 and 1.6 times): the machine's speed varies, as it did the day before beside
six busy cores, which share its caches and memory. The suite, the
runs it makes and its verdicts are the same on any number of cores and any load; only
the times change.

## Named failures

A figure that cannot be measured is never read as a number. The grader prints one of
`BAD_INPUT`, `KIT_MISSING`, `TOOL_MISSING`, `NETLIST_ERROR`, `SIM_ERROR`,
`NON_CONVERGENCE`, `NO_OSCILLATION`, `MEAS_FAILED` in its place, and the lab fails.
`INTERNAL` names a fault of the flow itself (an error of ring-proctor's own code, a
lab killed by a signal, a row the table lacks), never blamed on the input, the design
or a tool: `BAD_INPUT` is only for what a user gave. A number a user gives (an option
such as `LIFE_T=` or `WINDOW_K=`, a predictions or a frequencies file) is read where it
arrives: `NaN`, `Inf`, a word, or a value past the option's bound is refused by name as
`BAD_INPUT` before any simulation (`rp::number`; `tests/frontdoor.test`).
A value that is no finite number of the right sign (NaN, infinity, empty, a negative
current, leakage, |VGS|, percentage, SNM or area) is `MEAS_FAILED`, never graded.

## Labs

| lab | topic | state |
|---|---|---|
| [lab1](labs/lab1/README.md) | hand analysis as code: f_osc, current, leakage of three rings | graded, both kits |
| [lab2](labs/lab2/README.md) | the 4T-XOR stage, the 25-stage ring, LFSR challenges, comparison rings, idle leakage at every process corner and VDD at 27 °C, CACE datasheet | graded, both kits; the 4T ring's idle leakage fails at ff and fs (SKY130, worst 5.47 nA) and at ff, sf, fs and tt +10 % (SG13G2, worst 13.3 nA): on the unmet list; the gated ring meets it everywhere |
| [lab3](labs/lab3/README.md) | Monte Carlo statistics of the RO PUF pair: 40 fixed-seed mismatch chips x 16 challenges (lib/population.tcl); full form: 8 T/VDD conditions and the tt, ss, ff process populations; uniqueness, uniformity, bit aliasing, flips, comparison pairs, CACE datasheet | graded, both kits, point figures; the SKY130 full form committed predates the combined corners and process populations ([results](labs/lab3/results/sky130A.md): uniqueness 50.7 %, uniformity 52.2 %, worst flips 3.4 % at 125 °C); SG13G2 short form fails its point figures (18 bits): on the unmet list with the SG13G2 full form |
| [lab4](labs/lab4/README.md) | idle stress: \|VGS\| of every PMOS in the disabled state, NBTI (An ultra-low power, reconfigurable, aging resilient RO PUF for IoT applications, §2, eq. 1–2) as a per-device gate offset, aged bit flips of the Lab 3 population | graded, both kits; every PMOS of the ring loop held: the enable NAND's PMOS sit at \|VGS\| = VDD (on the unmet list); full forms committed for both kits (20 chips x 8 challenges, 160 bits per ring type) |
| [lab5](labs/lab5/README.md) | supply rejection beside logic: the pair on a resistive metal1 rail beside a toggling chain of kit standard cells; pushing, ratio change, added flips; separate rail + MOS decap held to the added-flips row | graded, both kits (short form committed; the full form, 40 chips x 4 challenges, not yet run); the merged-rail fault is not caught: on the unmet list |
| [lab6](labs/lab6/README.md) | layout of the 4T stage and the whole PUF pair in Magic Tcl: folded mirrored rings, dummies, guard rings; Magic + KLayout DRC, netgen LVS, layout-rule script; 6b: Magic extraction (C, R + C) and the post-layout re-run (`VIEW=pex`) | 6a graded, both kits; 6b graded, both kits: the extracted ring meets the f_osc row at ss/125 °C/−10 % (C only: SKY130 110 MHz, SG13G2 104.5 MHz; R + C, a ring run no CI command remakes: 101.5 and 102.8 MHz); the short form's 6-bit Lab 3 re-run fails its point figures, and Lab 3's and Lab 5's full forms on the extracted pair are not run: on the unmet list; results [SKY130](labs/lab6/results/pex_sky130A.md), [SG13G2](labs/lab6/results/pex_ihp-sg13g2.md) |
| [lab7](labs/lab7/README.md) | the 6T SRAM bitcell under logic rules: butterfly hold/read SNM (largest square), write trip, DRV over corners and mismatch MC; Magic layout, DRC, LVS, area; 8x8 array pattern test before and after extraction; power-up entropy beside the RO PUF | graded, both kits; the pattern test fails planted stuck-at-0, stuck-at-1 and faint columns in both views on both kits, naming the column, its rows and how each read failed; the area graded on the pitch the cell tiles at (its array, rows mirrored with the strap, clean in Magic and KLayout on both kits); full-form reports committed (40 chips x 64 cells power-up beside the RO PUF; run before the array check); the SG13G2 cell, 7.39 µm², fails the specification's 4 µm²: on the unmet list |
| [lab8](labs/lab8/README.md) | hand-over views of the PUF pair: xschem symbol, Magic LEF, behavioural Verilog counter-compare model (Icarus), CACE datasheet, one-page datasheet | graded, both kits |
