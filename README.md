# Whetra: dual-rail ASD-CMOS / ASDDL standard cells for IHP SG13G2 (1.2 V)

Asymmetric-slope dual-rail cells (logic 0 = {T,F} = {0,1}, 1 = {1,0}, null = {0,0}) for the
IHP SG13G2 open kit, drawn from the kit's SG13_dev PCells, signed off with the kit's own DRC
and LVS decks, characterised with ngspice on Magic-extracted netlists.
Source paper: `../shared/seeds/000_9e0825e154f4d1fe.txt`. Template: `docs/template.md`.

## Two commands
```
make          # builds every cell (schematic export, layout, DRC, LVS, extraction, characterisation) and its views
make test     # the full sign-off suite (pytest), the one `.ci/run` calls
```
Both create `build/venv` (Python 3.11, pinned `klayout`, `pytest` and `pytest-xdist` from
`pyproject.toml`) on first use, and both run as many jobs as the process may use cores
(`nproc`, which reads the CPU affinity: `taskset -c 0,1 make test` runs two; `make -j1` on the
command line still wins). Needs the machine's EDA tools on PATH (klayout, magic, ngspice, xschem, sta, openroad,
iverilog), OpenROAD-flow-scripts in `FLOW_HOME` and `PDK_ROOT` with `ihp-sg13g2`; the Makefile
exports `PDK=ihp-sg13g2`.

Tool versions seen here: KLayout 0.30.8, Magic 8.3, ngspice 45, OpenSTA 3.1, Icarus 13,
xschem 3.4.7 (the project specifies xschem 3.4; 3.4.7 is what the machine serves), kit ihp-sg13g2 0.3.0.

## Environment
Set by the machine (the build and CI read them; none has a default):
- `PDK_ROOT`: the kit install holding `ihp-sg13g2/` (`asdlib/kit.py`; the Makefile's kit
  KLayout, CDL and cell paths; the block STA's kit Liberty; the tests' kit LEF and Verilog).
- `FLOW_HOME`: OpenROAD-flow-scripts' `flow/` folder (the Makefile runs `$(FLOW_HOME)/Makefile`
  for `block`, `mult4`, `mult8`).
- `PYTHON_EXE`: the interpreter that runs the kit's `run_drc.py` and `run_lvs.py`
  (`asdlib.signoff.kit_python`; DRC and LVS stop with an error when it is unset).
- `PATH`: klayout, magic, ngspice, xschem, sta, openroad, iverilog/vvp, make, git, setarch
  (util-linux: Magic runs under `setarch -R`, its address space not randomised, with the same
  arguments, environment and file names in every run, so that one GDS always extracts to one
  netlist: `asdlib.signoff.pex.magic_command`, `magic_env`).

Set by the project itself (nothing to do):
- `PDK=ihp-sg13g2`: the Makefile exports it, and `asdlib` passes it to every Magic, ngspice,
  xschem and kit run (`asdlib/template.py`).
- `TMPDIR`: `build/tmp` (`asdlib.TMP`), exported by the Makefile and set by `tests/conftest.py`;
  KLayout layout runs and kit DRC/LVS runs get a folder of their own under it. pytest's
  `tmp_path` lies under `build/pytest`.
- `KLAYOUT_PATH`: the kit's KLayout folder, for the layout generator and the kit runners.
- `WHETRA_SIZING`: a sizing table that replaces `sizing/*.csv` (`asdlib.sizing.OVERRIDE_ENV`);
  only the sizing sweep sets it, per point.
- For ORFS: `WHETRA_ROOT`, `BLOCK_DIR`, `MULT_W`, `NUM_CORES` (Makefile) and `OR_SEED`
  (`demo/common/seed.mk`, included by every `demo/**/config.mk`); for
  `demo/common/write_cdl.tcl`: `ODB`, `KIT_CDL`, `OUR_CDL`, `OUT` (Makefile).

`make` takes `JOBS` as a make variable (default `nproc`): make's own jobs, pytest's workers in
`make test` and the cells in parallel in `make sweep`.
The values Python defines for the Makefile (the corners beyond CI's and their Liberty suffixes,
the kit chains, the styles report's cells) are written once into `build/vars.mk`
(`asdlib/makevars.py`), which the Makefile includes and re-makes when their sources change: a
parse of the Makefile starts no Python process.

## Stages (each a make target that can run alone)
`cells` (GDS + CDL re-export check), `drc` (each cell and the abutment array), `lvs`, `xor` (no cell equals a kit cell), `pex`, `char` (functional sign-off and Liberty at tt/ss under
`build/lib`, printing cell i of n, arcs done, and at the end the core-seconds per table value),
`views` (LEF, Liberty tt/ss, Verilog, CDL under `lib/`), `block` (the cells placed and routed
by OpenROAD-flow-scripts in `demo/allcells`, kit DRC and LVS of the merged GDS), `energy` (the
energy per cycle the styles report and the list read, `build/char/energy/`), `datasheets`,
`reports`, `corners`, `sweep`, `mult4`, `mult8`, `chain`, `test`.

What the sign-off runs, and what it leaves out:
- Kit DRC (`asdlib/signoff/drc.py`) runs every rule deck the kit runs by default, on the cells
  and the routed blocks alike, except density (`--no_density`): the kit's density rules are
  coverage limits per layer over the whole chip and over every 800 um x 800 um window of it,
  met by the chip's fill shapes, and a cell or a routed block is not a chip and carries none.
  The routed blocks' DRC (allcells, mult<N>) adds the kit's antenna deck (`--antenna`). A
  report that does not parse, names no rule or has no item list is an error, never clean.
- Kit LVS (`asdlib/signoff/lvs.py`) decides MATCH only from the runner's match line with exit 0
  and its report; anything else is an error. The deck compares MOS W and L with KLayout's
  default relative tolerance of 1e-6 (it states a tolerance only for its custom devices),
  measured in `tests/cases/lvs_damage.py`; `tests/test_lvs_damage.py` shows, for every cell of
  `CELLS`, that LVS alone rejects the CDL with one device's W one 5 nm grid step larger and the
  cell's first two `.SUBCKT` ports swapped under a wrapper that instantiates it by position
  (the kit matches a top cell's pins by name), while the undamaged wrapper matches; the band
  (+/- 5e-7 match, +/- 2e-6 mismatch, W and L) runs on asdc_and2_1.
- ngspice (`asdlib/char/ngspice.py`): every measurement a deck names comes back as a value or
  as ngspice's own no-crossing failure; any other error line, a missing measurement or a window
  past the run's stop time is an error. Table entries no side state filled are errors.

`make mult4` builds the demonstrator (`docs/mult4.md`): the signed 4x4 multiplier of our cells
(`demo/mult4/gen_netlist.py`), placed and routed by ORFS with the kit's fill cells, kit DRC and
LVS of the merged GDS (`mult4block`, also part of `make test`), the same multiply from RTL in the
kit's cells by the same flow, STA of both at tt and ss, the cycle time in Icarus, ngspice on the
extracted cells with the routed parasitics, and `docs/reports/mult4.md`. The Icarus benches on
the generated and the routed netlists are in `make test` (`tests/test_mult4.py`).
The block STA gives both null figures of a dual-rail block: from a data input falling (the
wave ends at an output rail or, in the multipliers, at the RREGs' data pins, which hold) and
from RESET rising; a block without RESET says so. `make mult<N>` also runs the kit-cell twin's
routed netlist in Icarus with zero-delay copies of the kit's Verilog models (their specify
blocks removed, written under `build/`: `demo/mult4/kit_icarus.py`).
`make mult8` does the same for the signed 8x8 from the same generator and rules (width 8,
`docs/reports/mult8.md`), and runs the bench on its routed netlist (`routed_icarus.json`,
failing on a mismatch); it is not part of `make test` or CI: `tests/test_mult8.py` runs the
bench on its generated netlist there.

`make chain` (part of `make test`; JOBS ngspice runs at a time) times one logic level in
7-stage chains (`asdlib/chain`, per stage in `build/chain/<corner>.json`, the report in
`build/chain/chain.md`; `make chain` writes nothing outside `build/`: `tests/test_chain.py`
compares the committed `docs/reports/chain.md` with the fresh results within the report's
stated tolerances, and `make chain-report` copies the fresh report over it on purpose):
each logic cell of `CELLS` and the kit's nand2_1, and2_1, and2_2, or2_1, xor2_1, xnor2_1, a21o_1 and
a21oi_1, each stage driving the next cell, a side copy and 3 fF per output rail, the other inputs
non-controlling; both sides Magic-extracted by the same function (the kit's cells from its GDS into
`build/pex/kit`) and simulated under the characterisation's ngspice header at tt and ss. Ours:
evaluation and null per rail; the kit's: rise and fall; means of stages 2..6. An ASDDL rail whose
precharge pair is a side input holds when the path input nulls, so it has no null delay along the
chain (the report names these rails and why buffers, R cells, RREGs, converters and dcvs_ cells are
not chained). Our worst evaluation / the same function's kit cell's worst edge at tt is a target
(`chain_delay_max`), each cell over it a row of `docs/unmet.md`.

`make calibrate` (part of `make test`) runs the characteriser on the kit's own cells
(`asdlib/char/kitcal.py`): the kit cells of `spec.toml` `[calibration]` extracted from the kit's
GDS like the chain's, every unate single-state arc of the kit's Liberty (`asdlib/char/kitlib.py`:
its `when` states, or the function's one sensitising state) simulated by our timing-table bench at
the kit's own index points at tt and ss, each value divided by the kit's. Per table kind and per
cell the report gives the median, the mean |ours / kit - 1| and the worst
(`build/calibrate/kit_calibration.md`; `tests/test_kitcal.py` compares the committed
`docs/reports/kit_calibration.md` with it, and `make calibrate-report` copies it on purpose). The
median within 1 +- `calibration_median_max` and the mean deviation within
`calibration_mean_dev_max` per table kind and corner are targets: each miss is a row of
`docs/unmet.md`.

`make sweep` (long; not part of `make test` or CI) sweeps the sizing of the cells listed in
`asdlib/sweep/__init__.py` (`SWEEP_CELLS`; one not in the Makefile's `CELLS` must be listed as
not signed off in `docs/unmet.md` and is named as not swept, any other stops the sweep):
per point a temporary sizing table under `build/sweep/<cell>/<point>/` (read
through `$WHETRA_SIZING`, which replaces `sizing/*.csv` only when set), the real layout
generator, kit DRC and LVS, Magic extraction, the functional check, energy per cycle and
leakage at tt and ss; cells in parallel (`JOBS`). It writes `docs/reports/sizing_sweep.md`
(numbers and the chosen point per cell) and plots under `build/sweep/png/` (matplotlib, installed
into the venv as the `sweep` extra of `pyproject.toml`).

`make reports` writes `docs/reports/area.md` and `docs/reports/styles.md`: AND2 and XOR2 in
ASD-CMOS, ASDDL and DCVS-domino, and the full adder's carry and sum in ASD-CMOS and ASDDL (the
domino baseline has no full adder), beside the kit's single-rail cells (width, functional worst
rise / fall at tt and ss, leakage, input capacitance, energy per cycle at 100 MHz from the
sweep's bench, the kit pair's on the kit's CDL) and the ratios to the domino against the
source paper's; the compared cells are listed in `asdlib/views/styles_report.py` and join
as soon as they are in the Makefile's `CELLS`; until then each must be listed as not signed
off (a row of `docs/unmet.md`: a "not signed off" row, its missing ratios named), or the report
stops with an error naming it.

`make unmet` prints `docs/unmet.md`, the one list of figures not yet met (what, figure, target,
value measured now, the check measuring it); no release is cut while it holds a row. The
targets are the constants at the top of `asdlib/unmet.py`; `make unmet-check` (and
`tests/test_unmet.py` in `make test`) measures each on the built views and fails where an
unmet figure has no row, a row's value differs from the measured one beyond its precision, a
row's figure is met now, or a row has no check. `python -m asdlib.unmet write` regenerates
the list. The CI wall time is never a pass/fail condition (it depends on the host as much as on
the library): `.ci/run` prints it and writes it, as measured, into the list with `python -m
asdlib.unmet ci --ci-seconds N --cores C` (a row while it is over the target, none within it;
a run on other than the figure's cores leaves the row as it is). The
corners CI does not re-characterise are each a row (`check_corners`). The LEF check behind the
pin-access rows runs on every cell of the library's LEF; any other fault it finds there (SIZE
against the prBoundary, a label without a LEF pin, a pin off its Metal1, a macro missing) is an
error of `check`, not a row.
The multipliers' figures come from `docs/reports/mult<N>.json`, which `make mult<N>` writes
beside its report.

`make corners` signs off and characterises every cell at the corners CI does not run (ff
1.32 V -40 C, and tt/ss/ff at the 1.5 V nominal: 1.50/1.35/1.65 V, all from
`spec.toml` through `asdlib/corners.py`), writes their Liberty files under `lib/` with the kit's corner names and
`docs/reports/corners.md`. CI checks the committed corner Liberty files (STA-clean, stated
voltage and temperature) but does not re-characterise them.

Cells with RESET (`CellSpec.reset` in `asdlib/cells.py`): the R cell (`"null"`: RESET = 1 forces
null) and the RREG (`"hold"`: an SR latch per rail that the input sets and RESET clears).
Their sign-off adds RESET: switch-level states (and hold sequences), a functional RESET
check on the extracted layout (null within `RESET_NULL_MAX_NS` of `asdlib/char/config.py`, from `spec.toml`,
held), negative-unate RESET arcs in Liberty (both edges: RESET rising nulls, RESET falling
with the input valid re-evaluates), and Verilog models with RESET (the RREG's holds). Liberty
describes the RREG for timing as the stage it is while evaluating (input rail -> output rail,
rise only; no latch group), so plain OpenSTA and the flow's reports time paths through it.

Cells of stages in series (`CellSpec.stages`): the full-adder sum `asdc_fasum_1` is two
asdc_xor2_1 stages in one cell (W = A ^ B on a node pair W_T / W_F inside it, then Y = W ^ C),
its schematic derived from the XOR2's networks (`asdlib.networks.stage_devices`) and its layout
the XOR2's plan laid twice (`asdlib.layout.planned_strip.stage`, `docs/layout_plans.md`). The
multipliers build every full adder's sum from it. The ASDDL sum `asdd_fasum_1` is two
asdd_xor2_1 stages the same way (each stage's precharge pairs on its own inputs: W_T's on A,
W_F's on B, Y_T's on W, Y_F's on C); two stages rather than one BDD stage, as measured before
layout by `python -m asdlib.sweep.sum_forms` (`docs/reports/sum_forms.md`). Its Y_T, paired on
the inner W, returns to null when W does: with A leaving where W = 1, with B where W = 0
(`asdlib.networks.null_inputs`, `asdlib.char.dualrail.null_sides`), so Liberty's fall tables of
those arcs are over the side states in which it does, and its Verilog model keeps W as a
register of its own.

Rail converters (`CellSpec.convert`): `asdc_s2d_1` (single-rail input A, RESET = 1 gives null, RESET = 0 gives Y = {A, !A}) and `asdc_d2s_1` (dual-rail input, single-rail outputs Y = A_T and V = A_T | A_F). Their sign-off runs at pin level: switch level over every legal state, the same functional schedule (the s2d's input set around RESET's low window, its null edge RESET's and checked against `RESET_NULL_MAX_NS`), arcs and Liberty functions found from the pin levels.

ASDDL cells (`CellSpec.style == "asdd"`, prefix `asdd_`): per rail the same BDD network with
the rail's precharge-pair input at its root (kept whole), a series PMOS pair on that input's
two rails precharging the dynamic node while it is null, and the output inverter (the pairs
rotate over the inputs: `asdlib.networks.pair_input`). Their sign-off adds: switch-level
sequences over every ordered pair of valid vectors with the dynamic nodes keeping their charge
(`asdlib.switchlevel.check_dynamic`), a functional check holding each vector
`HOLD_WINDOW_NS` (the evaluated value must hold `HOLD_MIN_NS`, the charge-sharing glitch stay
below `FUNC_LOW` VDD; `asdlib/char/config.py`, from `spec.toml`), Liberty arcs from the non-pair inputs as
`combinational_rise` (the rail holds when they return to null), and a Verilog model that holds.
The functional schedule puts every ordered pair of valid vectors next to each other (n * n + 1
entries); one longer than `FUNC_PART_ENTRIES` (a 3-input cell's 65) is cut into decks of at most
that many entries, each deck's last entry the next one's first, run at once under
`build/char/functional/<cell>/<corner>/part<k>/` (`asdlib.char.functional.schedule_parts`).
Built: `asdd_and2_1`, `asdd_or2_1`, `asdd_xor2_1`, `asdd_ao21_1`, the full adder's
`asdd_facarry_1` and `asdd_fasum_1` (plans in `docs/layout_plans.md`).
No keeper: see the cell's datasheet for the hold measured.
The ASDDL R cell `asdd_rcell_1` is that one-input cell (the pair on A's rails) with the R
cell's output NOR2: its dynamic sequences also run with a one-step RESET pulse before every
step (outputs null during it). The ASDDL RREG `asdd_rreg_1` is not the pair on A's rails (it
would precharge the latch node whenever A returns to null, exactly when the RREG must hold):
it is asdc_rreg_1's SR latch without its hold NMOS, so X's pull-up is a series PMOS pair on
A's rail and Y's and X holds its low on charge while the latch holds (functional hold held
`HOLD_WINDOW_NS` with the input null; `docs/layout_plans.md`).

DCVS-domino baseline (`style == "dcvs"`, prefix `dcvs_`), only for comparison: per rail the
ASD-CMOS BDD network on a clocked NMOS foot, a clocked precharge PMOS and the output inverter
(CLK low: precharge, outputs null; CLK high: evaluate). CLK is a single-rail input like RESET;
Liberty makes it a clock pin with rising_edge (evaluation) and falling_edge (null) arcs.

New cells: `python -m asdlib.schematic write <cell>` draws the schematic from the cell's
BDD-derived network (`asdlib/networks.py`; a cell with `CellSpec.bdd_graph`, the full-adder
sum, takes the BDD's graph with its nodes shared and the complement's graph as PMOS) and the
sizing table; `python -m asdlib.netlist
export <cell>` exports its CDL with xschem.

Drive and fingers: a sizing row's `nf` is its device's finger count; the schematic carries it
as `ng` and the layout lays one gate column per finger (W / nf each, at most 0.92 um; a finger
narrower than a contact column gets a stepped Activ, `docs/layout_plans.md`). asdc_and2_2 is
asdc_and2_1's networks with two-finger network NMOS (1.35 um) and three-finger output PMOS
(2.7 um), for the evaluation edge (`docs/reports/chain.md`); asdc_buf_2 instead has parallel
inverter devices (`CellSpec.drive`).

## What the Liberty holds
Each timing entry is the worst over the arc's sensitising states: the other inputs valid, or
some still or already null, every arrival and null order the dual-rail protocol allows
(`asdlib.char.dualrail.arcs` lists them per arc; `asdlib.char.bench.arc_tables` screens them
at three table points and simulates the full table for each state that is the slowest there).
Pin capacitance is the charge a pin draws over its own edge (0-100 % of the ramp) / VDD, rise
and fall apart, the largest over the states of the pin's arcs, one definition for data, RESET
and CLK pins. Leakage of a state is the VDD power in the DC state the transition into it
reaches, each storage node (a floating net that gates a device: a precharged dynamic node)
held at the rail it holds (`asdlib.char.leakage`); a static cell's is its plain DC state, and
no state's is negative. The RREG is described as the stage it is while evaluating (above).
`asdlib.char.recheck` re-simulates entries on a bench of its own, in every side state, and
fails a value off the worst by more than the tolerance or nearer a faster state than the
worst (`tests/test_recheck.py`: the entries once written with the fast state, at tt and ss).

## Committed views and CI
`make test` checks that the committed `lib/` is what the sources make: LEF, Verilog and CDL
byte for byte; Liberty with `asdlib/views/libcompare.py` (names, groups, attributes, indexes,
areas and every stated number exactly; the simulated numbers, tables, pin capacitances and
leakage, within 1e-3 relative plus one printed unit). That tolerance was measured:
`python -m asdlib.char.hostspread <cells> --corner tt` runs the characterisation as this host
runs it and again with the C library's FMA / AVX paths off, as a host without them would, and
compares the raw numbers (whole library at tt with the per-point timing transients of
3f1cc05: tables 1.33e-5, capacitances 0, leakage 0; with the earlier shared decks tables
7.8e-7, leakage 1.4e-5). `.ci/run` checks each
tool it calls (installing from Debian's packages those Debian has, where missing) and the
settings above, builds the stages with their times (each `make -j<nproc>`: the cores the
process may use), runs `make test`, fails on any skipped or xfailed test, checks the targets
against `docs/unmet.md`, writes its own wall time into that list as measured (never failing on
it; the timing summary also goes to `build/ci_times.txt` with the commit and job count) and
prints the list last, also when a stage failed. It requires only the tools the project runs
(`asdlib.hygiene.uncalled_tools`, in `tests/test_hygiene.py`).

How `make test` runs pytest: every file a test reads from a stage (the Liberty, the LEF, the
extracted netlists, the functional and energy results, the routed blocks, the chain results)
is made by the stages before pytest starts; pytest then runs one worker per job
(pytest-xdist, `--dist loadgroup`), which share out the tests as they free up, except the
modules of `SHARED_FIXTURE_MODULES` (`tests/conftest.py`), whose module fixture runs one long
tool for all of their tests: one worker runs such a module (one group per corner where the
fixture has one). A functional deck of more than `FUNC_PART_ENTRIES` entries
(`asdlib/char/config.py`: the 3-input ASDDL cells') runs as parts at once, within a test too. A worker writes under `build/test/<worker>` and `build/pytest/<worker>`;
under xdist a test whose make target is not up to date fails, naming it (two workers never
make one file). pytest prints its 15 slowest tests; `docs/reports/ci_time.md`
(`python -m asdlib.ci_time`) holds the stage times and the slowest tests of clean-clone runs.

## The specification: `spec.toml`
`spec.toml` (repository root, read through `asdlib/spec.py`) holds the values the project
fixes, each once: the corners (model section, supply, temperature, Liberty name), the RC
corner paired with each (the ORFS platform ships one typical RC set; every Liberty corner uses
it), the block constraints (virtual clock, I/O delays, input transition, output load; no
derate), the Liberty header (limits, defaults, thresholds) and the sign-off limits (output
levels, hold, RESET to null, re-simulation tolerance). `asdlib/corners.py`,
`asdlib/char/config.py`, the Liberty writer and the recheck take their numbers from it; the
block STA reads the block's own SDC file, the one ORFS used. `tests/test_spec.py` compares
every other consumer with it (`asdlib/signoff/spec_check.py`, also
`python -m asdlib.signoff.spec_check`): the SDC files under `demo/`, the generated STA script,
the platform's RC rules, the committed Liberty files, the Makefile's corner and Liberty names.

## Layout of the repository
`asdlib/` the Python package (template, sizing, layout generators, sign-off, characterisation,
views, the chain bench `asdlib/chain`; layout families: `dualrail_static` one strip per rail,
`buffer_strip` both rails in one strip for multi-finger buffers, `planned_strip` a hand-worked strip plan per cell with
Metal1/Metal2 wiring pieces (`docs/layout_plans.md`)); `cells/<cell>/` schematic, symbol, exported CDL, layout plan; `sizing/` the sizing
table; `lib/` committed views; `docs/` template, datasheets, reports; `tests/` pytest.
