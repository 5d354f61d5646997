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

Run the tests (what CI runs):

    make test

Both install what they need first (`setup/install.sh`: the EDA tools from Debian's
packages where the machine image lacks them, and a Python venv `.venv` with `cace` and
`numpy` from `setup/requirements.txt`). They need the kits under `$PDK_ROOT`
(default `/opt/pdk`: `sky130A`, `ihp-sg13g2`) and Magic 8.3, which Debian does not
package. Every package the brief names is used as named; none is substituted.

## The front door

| command | what it does |
|---|---|
| `make labN KIT=sky130A\|ihp-sg13g2 [FORM=short\|full] [DESIGN=x.sch] [VIEW=schematic\|pex]` | runs lab N's benches and grader on a design (the reference by default); exits non-zero on any failed figure |
| `make spec` | prints the specification table: the brief's figure, the limit per kit, and the reason |
| `make faults [KIT=..]` | plants every fault and fails unless each is caught by its named check (one declared exception, `HOLDS`: see Lab 5) |
| `make test` | unit tests, the frozen table, every lab's short form on both kits, the faults |

`DESIGN=` hands a student's schematic to the same benches and limits: a schematic named
like the lab's top cell replaces it, one named like a leaf cell (e.g. `stage4t.sch`,
with its `.sym` beside it) replaces that cell inside the reference. A planted fault is
exactly that: a declared edit of a copy of a reference, handed to the grader.

Generated files (netlists, decks, waveforms, layouts, extraction) go to `build/`, which
is not committed. Each run's verdicts are in `build/<kit>/<lab>/<run>/verdicts.tsv` and
its report in `report.md` beside them; the committed reports are in `labs/labN/results/`.

## Layout of the project

```
kits/<kit>.tcl         the kit layer: supply, devices and unit style, model sections per corner,
                       .spiceinit, xschemrc, Magic rc, netgen set-up, DRC decks, standard cells
lib/                   the shared Tcl library: simulation runner and measurement reader (spice),
                       xschem netlisting (netlist), the ring bench (ringbench), the layout
                       flow: Magic, DRC, extraction, LVS, KLayout (layout), specification
                       table (spec), verdicts (verdict), planted faults (fault), Monte Carlo
                       populations of the RO pair (population)
spec/spec.tcl          the specification table; spec/frozen.txt its frozen revision
design/                reference schematics: design/common (rings), design/<kit> (leaf cells)
labs/labN/             one folder per lab: README.md (handout), lab.tcl (benches + grader),
                       faults.tcl (planted faults), results/ (committed reports per kit)
tests/                 *.test (tcltest), cases/ (inputs the project writes), fixtures/ (taken from elsewhere)
bin/                   reference flow, spec printer, fault runner
```

## Running time

`make test` runs the test files two side by side on 8 cores (one per four cores), and
`make faults` two or three fault runs side by side; every lab spreads its simulations
over all cores. Each test file prints its wall and CPU seconds, and the run ends with
the totals. `RP_JOBS` (simulations at once), `RP_TEST_JOBS` and `RP_FAULT_JOBS` set the
parallelism.

Last measured from a clean clone (`bash .ci/run`) on 8 cores (one other simulation running for its first ten minutes):
171 tests passed, 29 minutes wall, 11,050 CPU-seconds (faults 3139, Lab 3 1643,
Lab 6b 1485, Lab 2 1334, Lab 5 1163, Lab 7 691, Lab 1 600, Lab 8 421, Lab 4 382,
Lab 6 177). On 2 cores that is about an hour and a half: the suite is not
yet within CI's hour there. The faults already run only the benches their checks
read (Lab 3 on chips 0–2, Lab 5 `PARTS=plan`, Lab 7 `PARTS=snm`, each Lab 6 layout
fault planted once); what is left is the short forms themselves, and a smaller short
form is a smaller graded sample: that choice is open.

## Named failures

A figure that cannot be measured is never read as a number. The grader prints one of
`BAD_INPUT`, `KIT_MISSING`, `TOOL_MISSING`, `NETLIST_ERROR`, `SIM_ERROR`,
`NON_CONVERGENCE`, `NO_OSCILLATION`, `MEAS_FAILED` in its place, and the lab fails.

## Labs

| lab | topic | state |
|---|---|---|
| [lab1](labs/lab1/README.md) | hand analysis as code: f_osc, current, leakage of three rings | graded, both kits |
| [lab2](labs/lab2/README.md) | the 4T-XOR stage, the 25-stage ring, LFSR challenges, comparison rings, CACE datasheet | graded, both kits |
| [lab3](labs/lab3/README.md) | Monte Carlo statistics of the RO PUF pair: 40 fixed-seed mismatch chips x 16 challenges x 5 conditions (lib/population.tcl), uniqueness, uniformity, bit aliasing, flips over temperature and supply, comparison pairs, CACE datasheet | graded, both kits |
| [lab4](labs/lab4/README.md) | idle stress: \|VGS\| of every PMOS in the disabled state, NBTI (paper 000 eq. 1–2) as a per-device gate offset, aged bit flips of the Lab 3 population | graded, both kits |
| [lab5](labs/lab5/README.md) | supply rejection beside logic: the pair on a resistive metal1 rail beside a toggling chain of kit standard cells; pushing, ratio change, added flips; separate rail + MOS decap held to the added-flips row | graded, both kits |
| [lab6](labs/lab6/README.md) | layout of the 4T stage and the whole PUF pair in Magic Tcl: folded mirrored rings, dummies, guard rings; Magic + KLayout DRC, netgen LVS, layout-rule script; 6b: Magic extraction (C, R + C) and the post-layout re-run (`VIEW=pex`) | 6a graded, both kits; 6b graded, both kits: the extracted ring meets the f_osc row at ss/125 °C/−10 % (SKY130 110 MHz, SG13G2 104.5 MHz C only, 102.8 MHz R + C); Lab 3's full sample on the extracted pair not yet run; results [SKY130](labs/lab6/results/pex_sky130A.md), [SG13G2](labs/lab6/results/pex_ihp-sg13g2.md) |
| [lab7](labs/lab7/README.md) | the 6T SRAM bitcell under logic rules: butterfly hold/read SNM (largest square), write trip, DRV over corners and mismatch MC; Magic layout, DRC, LVS, area; 8x8 array pattern test before and after extraction; power-up entropy beside the RO PUF | graded, both kits |
| [lab8](labs/lab8/README.md) | hand-over views of the PUF pair: xschem symbol, Magic LEF, behavioural Verilog counter-compare model (Icarus), CACE datasheet, one-page datasheet | graded, both kits |
