"""The chain bench (asdlib/chain, `make chain`, a prerequisite of `make test`).

Real, at CI's corners (build/chain/<corner>.json made through the Makefile): every chained cell
of the Makefile's CELLS and every kit chain has every stage measured; each figure is the mean
of its stages 2..6 and every stage (the 7th too) lies near it, as a chain loaded alike at every
stage gives; `make chain` (so `make test`) writes its report under build/ (build/chain/chain.md,
exactly what the results render) and no target of `make test` is a committed file; the
committed docs/reports/chain.md, copied from it only by `make chain-report`, agrees with the
fresh results within asdlib.chain.report's tolerance (delays REPORT_TOL_REL, ratios RATIO_TOL;
Magic may differ in a last digit, so no byte compare) and with the fresh report line by line
outside its tables, names `make chain` and its commit, and names every cell left out with its
reason; the unmet list's chain rows come from the same results. On copies of the committed
report: one delay (ours, the kit's) or one ratio moved just past its tolerance fails, just
inside passes, each alone and both ways; a row removed, a number garbled, a line of text
changed or the file missing fails. A Makefile copy whose `chain` remakes the committed report
is caught.

Planted, on small synthetic inputs: a ratio just over the target is an unmet row and just under
is met; a results file missing, not JSON, or short of a chain, a stage or a key, or with a
figure its stages do not give, is an error; so is a crossing missing from a run's measurements
(found or not) and an ngspice failure (a kit netlist with a model name damaged); the worst of
two rails is their maximum, tested on unequal T / F in both orders; the kit's inverting chains
assign each stage's delay to its output's edge (planted rise 50 ps / fall 80 ps; the chain
taken as non-inverting mixes them), and a real nand2 chain run as non-inverting fails; a
report off the results beyond the tolerance fails, one within it passes.
"""
import copy
import json
import os
import re
import subprocess
from statistics import fmean

import pytest

from asdlib import ROOT
from asdlib import unmet as U
from asdlib.cells import CELLS
from asdlib.chain import (CHAIN_DIR, KIT_CHAINS, KIT_PEX_DIR, LEFT_OUT, MEAN_STAGES, STAGES,
                          ChainError, chained_cells, left_out_kind)
from asdlib.chain import bench as B
from asdlib.chain import report as R
from asdlib.char import ngspice
from asdlib.corners import CI_CORNERS
from conftest import WORK_ROOT, make_target, make_targets, makefile_cells

WORK = WORK_ROOT / "test_chain"


# --- the real results -----------------------------------------------------------------------
@pytest.fixture(scope="module")
def cells():
    return makefile_cells()


@pytest.fixture(scope="module")
def results(cells):
    """{corner: results} and the fresh report (build/chain/chain.md) made through the Makefile;
    the committed report is never remade here: it is checked against them."""
    make_targets(*[R.json_path(c) for c in CI_CORNERS], R.BUILD_REPORT)
    return R.read_corners(cells, CI_CORNERS)


def test_every_chain_is_measured(results, cells):
    ours, left = chained_cells(cells)
    assert len(ours) >= 12 and set(left) | set(ours) == set(cells)
    for corner, data in results.items():
        assert data["corner"] == corner and list(data["chains"]) == [*ours, *KIT_CHAINS]
        for name, kit in ours.items():
            ch = data["chains"][name]
            assert ch["compare"] == kit and ch["null_holds"] == B.null_holds(name)
            for kind in ("eval", "null"):
                for r in B.RAILS:
                    st = ch["stages"][kind][r]
                    if kind == "null" and r in ch["null_holds"]:
                        assert st is None and ch["null_ps"][r] is None
                        continue
                    assert len(st) == STAGES and all(d > 0 for d in st), (name, kind, r, st)
        for k in KIT_CHAINS:
            st = data["chains"][k]["stages"]
            assert all(len(st[e]) == STAGES and all(d > 0 for d in st[e]) for e in ("rise", "fall"))


def _terms(data):
    for name, ch in data["chains"].items():
        if ch["kind"] == "ours":
            for kind, fig in (("eval", "eval_ps"), ("null", "null_ps")):
                for r in B.RAILS:
                    if ch["stages"][kind][r] is not None:
                        yield name, f"{kind} {r}", ch["stages"][kind][r], ch[fig][r]
        else:
            for e in ("rise", "fall"):
                yield name, e, ch["stages"][e], ch[f"{e}_ps"]


STAGE_SPREAD = 0.05     # each stage 2..7 within 5 % of the figure: every stage loaded alike


def test_figures_are_the_mean_of_stages_2_to_6_and_stages_agree(results):
    for corner, data in results.items():
        for name, term, st, fig in _terms(data):
            assert fig == pytest.approx(fmean(st[k - 1] for k in MEAN_STAGES), abs=0.01)
            off = [k for k in range(2, STAGES + 1) if abs(st[k - 1] - fig) > STAGE_SPREAD * fig]
            assert not off, f"{corner} {name} {term}: stages {off} off the mean {fig}: {st}"


def test_fresh_report_is_the_results_rendered(results, cells):
    assert R.BUILD_REPORT.is_relative_to(ROOT / "build")
    fresh = R.BUILD_REPORT.read_text()
    assert fresh == R.render(results, chained_cells(cells)[1])
    assert R.compare_report(fresh, results) == []


def test_report_matches_the_results(results):
    text = R.REPORT.read_text()
    errs = R.check_committed(results)
    assert not errs, "the committed report is off the fresh results (make chain-report):\n" \
        + "\n".join(errs)
    meta = next(iter(results.values()))["made_by"]
    # the results may come from a `make chain` given more cores than this test process (its
    # affinity): bounded by the machine's cores, not by max_parallel() here
    assert meta["target"] == "make chain" and 1 <= meta["parallel_runs"] <= os.cpu_count()
    assert re.search(r"Made by `make chain` at commit [0-9a-f]{7,}", text)


def test_report_names_the_cells_left_out(cells):
    text = R.REPORT.read_text()
    _, left = chained_cells(cells)
    assert left and {left_out_kind(c) for c in left} == set(LEFT_OUT)
    for c, why in left.items():
        assert f"| {c} | {why} |" in text, c


def test_unmet_chain_rows_from_the_results(results, cells):
    items = U.check_chain(dict(cells=cells))
    ours, _ = chained_cells(cells)
    assert [i.what for i in items] == list(ours)
    tt = results["tt"]["chains"]
    for i in items:
        assert i.met is (tt[i.what]["ratio"] <= U.CHAIN_DELAY_MAX)
        assert float(i.value.rsplit("= ", 1)[1]) == pytest.approx(tt[i.what]["ratio"], abs=0.0006)


def remade(goal: str = "test", makefile=None) -> set[str]:
    """Every target `make -n -B <goal>` would make (make's `Must remake target` lines), run from
    the root with the Makefile or a copy of it; a make that fails fails the test."""
    p = subprocess.run(["make", "-n", "-B", "--debug=b", "-C", str(ROOT), goal]
                       + (["-f", str(makefile)] if makefile else []),
                       capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert p.returncode == 0, p.stderr[-3000:]
    return set(re.findall(r"^\s*Must remake target '([^']+)'", p.stdout, re.M))


def committed(paths) -> set[str]:
    """The paths among `paths` (relative to the root) that git tracks."""
    p = subprocess.run(["git", "-C", str(ROOT), "ls-files", "-z"], capture_output=True,
                       text=True, check=True, stdin=subprocess.DEVNULL)
    return set(paths) & set(p.stdout.split("\0"))


def _rel(p) -> str:
    return str(p.relative_to(ROOT))


def test_make_test_runs_the_chain_bench_and_rewrites_no_committed_file():
    targets = remade("test")
    # the results' grouped rule (`&:`) shows as its first target
    assert _rel(R.BUILD_REPORT) in targets and {_rel(R.json_path(c)) for c in CI_CORNERS} & targets
    assert committed(targets) == set(), "make test remakes committed files"
    assert _rel(R.REPORT) not in targets
    p = subprocess.run(["make", "-n", "-C", str(ROOT), "chain-report"], capture_output=True,
                       text=True, stdin=subprocess.DEVNULL)
    assert p.returncode == 0, p.stderr
    assert f"cp {_rel(R.BUILD_REPORT)} {_rel(R.REPORT)}" in p.stdout.splitlines()


OLD_CHAIN_RULE = "$(CHAIN_MD): $(CHAIN_JSON)"


@pytest.mark.parametrize("how", ["the committed report a target", "garbled"])
def test_makefile_rewriting_a_committed_file_is_caught(how):
    """A Makefile copy whose fresh chain report is the committed one (the rule before
    BUILD_REPORT) is caught; a Makefile make cannot read fails."""
    text = (ROOT / "Makefile").read_text()
    assert text.count(OLD_CHAIN_RULE) == 1
    copy = WORK / f"Makefile.{how.split()[0]}"
    copy.parent.mkdir(parents=True, exist_ok=True)
    if how == "garbled":
        copy.write_text(text.replace(OLD_CHAIN_RULE, "$(CHAIN_MD) $(CHAIN_JSON)"))
        with pytest.raises(AssertionError):
            remade("test", copy)
        return
    copy.write_text(text.replace("CHAIN_MD   := $(B)/chain/chain.md", f"CHAIN_MD   := {_rel(R.REPORT)}"))
    assert committed(remade("test", copy)) == {_rel(R.REPORT)}


# --- the committed report against the fresh results, on copies of it -------------------------
def _set_figure(text: str, corner: str, row: str, col: str, value: str) -> str:
    """text with one table cell (corner's table holding column col, row row) set to value."""
    out, cur, cols, done = [], None, None, False
    for line in text.splitlines(keepends=True):
        if line.startswith("## "):
            cur, cols = (line[3:].split()[0] if "(" in line else None), None
        elif cur == corner and line.startswith("|"):
            cells = [x.strip() for x in line.strip().strip("|").split("|")]
            if tuple(cells) in (R.OURS_COLS, R.KIT_COLS):
                cols = cells
            elif cols and col in cols and cells[0] == row and not done:
                cells[cols.index(col)] = value
                line, done = "| " + " | ".join(cells) + " |\n", True
        out.append(line)
    assert done, (corner, row, col)
    return "".join(out)


def _figure(results, which: str):
    """(corner, row, column, value in the results, tolerance, decimals in the report) of one
    figure: the first chain of ours' eval T or ratio, or the first kit chain's worst edge."""
    data = results["tt"]["chains"]
    ours = next(n for n, c in data.items() if c["kind"] == "ours")
    kit = next(n for n, c in data.items() if c["kind"] == "kit")
    want = {"delay": (ours, "eval T ps", data[ours]["eval_ps"]["T"]),
            "kit delay": (kit, "worst ps", data[kit]["worst_ps"]),
            "ratio": (ours, "ratio", data[ours]["ratio"])}[which]
    tol, dec = (R.RATIO_TOL, 3) if which == "ratio" else (R.REPORT_TOL_REL * want[2], 1)
    return ("tt", *want, tol, dec)


def _moved(value: float, tol: float, dec: int, sign: int, past: bool) -> str:
    """The figure the report can print (dec decimals) nearest the edge value + sign * tol:
    one step beyond it (past) or at or one step inside it."""
    import math
    step, edge = 10.0 ** -dec, (value + sign * tol) / 10.0 ** -dec
    if sign > 0:
        k = math.floor(edge + 1e-6) + 1 if past else math.floor(edge - 1e-6)
    else:
        k = math.ceil(edge - 1e-6) - 1 if past else math.ceil(edge + 1e-6)
    return f"{k * step:.{dec}f}"


@pytest.mark.parametrize("which", ["delay", "kit delay", "ratio"])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("past", [True, False])
def test_committed_copy_with_a_figure_moved(results, which, sign, past):
    """One figure of a copy of the committed report moved just past its tolerance from the
    results fails (naming it); moved just inside, the copy passes."""
    corner, row, col, want, tol, dec = _figure(results, which)
    text, fresh = R.REPORT.read_text(), R.BUILD_REPORT.read_text()
    new = _moved(want, tol, dec, sign, past)
    assert (abs(float(new) - want) > tol) is past
    assert abs(abs(float(new) - want) - tol) <= 1.5 * 10.0 ** -dec      # one printed step
    copy = WORK / f"chain_{which.replace(' ', '_')}_{sign}_{past}.md"
    copy.parent.mkdir(parents=True, exist_ok=True)
    copy.write_text(_set_figure(text, corner, row, col, new))
    errs = R.check_committed(results, copy)
    if past:
        assert errs and all(e.startswith(f"{corner} {row}") for e in errs), errs
        assert col.split()[0] in errs[0], errs
    else:
        assert errs == [], errs
    assert R.compare_committed(copy.read_text(), fresh, results) == errs


DAMAGE_COMMITTED = {
    "a row removed": lambda t, r: t.replace(next(l for l in t.splitlines(keepends=True)
                                                 if l.startswith(f"| {r} |")), "", 1),
    "a number garbled": lambda t, r: _set_figure(t, "ss", r, "eval F ps", "12O.4"),
    "a ratio garbled": lambda t, r: _set_figure(t, "tt", r, "ratio", "0.6.1"),
    "a line of text changed": lambda t, r: t.replace(" stages of one cell,", " stages of a cell,", 1),
    "a left-out cell removed": lambda t, r: "".join(l for l in t.splitlines(keepends=True)
                                                    if not l.startswith("| asdc_buf_1 |")),
    "empty": lambda t, r: "",
}


@pytest.mark.parametrize("damage", [*DAMAGE_COMMITTED, "missing"])
def test_damaged_committed_copy_fails(results, damage):
    row = next(n for n, c in results["tt"]["chains"].items() if c["kind"] == "ours")
    copy = WORK / f"chain_damaged_{damage.replace(' ', '_')}.md"
    copy.parent.mkdir(parents=True, exist_ok=True)
    copy.unlink(missing_ok=True)
    if damage != "missing":
        text = R.REPORT.read_text()
        copy.write_text(DAMAGE_COMMITTED[damage](text, row))
        assert copy.read_text() != text
    assert R.check_committed(results, copy), damage


# --- synthetic results ----------------------------------------------------------------------
def _our_entry(cell, kit, ev, nu):
    holds = B.null_holds(cell)
    stages = {"eval": {r: [ev[r]] * STAGES for r in B.RAILS},
              "null": {r: None if r in holds else [nu[r]] * STAGES for r in B.RAILS}}
    return {"kind": "ours", "compare": kit, "stages": stages, "null_holds": holds,
            **B.our_figures(stages, holds), "ratio": None}


def synth(cell="asdc_and2_1", ev=None, nu=None, kit_rise=100.0, kit_fall=90.0, corner="tt"):
    """A results dict for one chained cell of ours and every kit chain (all stages equal)."""
    ours, _ = chained_cells([cell])
    kit = ours[cell]
    chains = {cell: _our_entry(cell, kit, ev or {"T": 60.0, "F": 50.0}, nu or {"T": 200.0, "F": 250.0})}
    for k in KIT_CHAINS:
        st = {"rise": [kit_rise] * STAGES, "fall": [kit_fall] * STAGES}
        chains[k] = {"kind": "kit", "compare": None, "stages": st, **B.kit_figures(st)}
    chains[cell]["ratio"] = round(chains[cell]["eval_worst_ps"] / chains[kit]["worst_ps"], 4)
    return R.validate({"corner": corner, "vdd": 1.2, "temp_c": 25.0,
                       "made_by": {"target": "make chain", "commit": "0000000",
                                   "uncommitted_changes": False, "seconds": 1.0,
                                   "parallel_runs": 2},
                       "chains": chains}, "synthetic")


def _write(tmp_path, data, corner="tt"):
    R.json_path(corner, tmp_path).write_text(json.dumps(data))
    return tmp_path


@pytest.mark.parametrize("ratio, met", [(U.CHAIN_DELAY_MAX + 0.001, False),
                                        (U.CHAIN_DELAY_MAX - 0.001, True)])
def test_ratio_at_the_target_edge(tmp_path, ratio, met):
    d = synth(ev={"T": ratio * 100.0, "F": 10.0}, kit_rise=100.0, kit_fall=90.0)
    items = U.check_chain(dict(cells=["asdc_and2_1"], chain_dir=_write(tmp_path, d)))
    assert [(i.what, i.met) for i in items] == [("asdc_and2_1", met)]
    rows = U.rows_to_write(items, tmp_path / "absent.md")
    assert [r.what for r in rows] == ([] if met else ["asdc_and2_1"])
    if not met:
        assert rows[0].value == f"{ratio * 100:.1f} / 100.0 ps = {ratio:.3f}"


def _drop(d, *path):
    x = d
    for k in path[:-1]:
        x = x[k]
    del x[path[-1]]


DAMAGE = {
    "chains missing": lambda d: _drop(d, "chains"),
    "a chain missing": lambda d: _drop(d, "chains", "sg13g2_and2_1"),
    "a stage missing": lambda d: d["chains"]["asdc_and2_1"]["stages"]["eval"]["T"].pop(3),
    "a stage null": lambda d: d["chains"]["asdc_and2_1"]["stages"]["eval"]["F"].__setitem__(2, None),
    "a stage zero": lambda d: d["chains"]["sg13g2_and2_1"]["stages"]["rise"].__setitem__(4, 0.0),
    "stage 7 null": lambda d: d["chains"]["asdc_and2_1"]["stages"]["null"]["T"].__setitem__(6, None),
    "a stage text": lambda d: d["chains"]["sg13g2_and2_1"]["stages"]["fall"].__setitem__(1, "90"),
    "a figure not its stages": lambda d: d["chains"]["asdc_and2_1"]["eval_ps"].__setitem__("T", 30.0),
    "worst not the max": lambda d: d["chains"]["asdc_and2_1"].__setitem__("eval_worst_ps", 50.0),
    "kit worst not the max": lambda d: d["chains"]["sg13g2_and2_1"].__setitem__("worst_ps", 90.0),
    "the ratio off": lambda d: d["chains"]["asdc_and2_1"].__setitem__("ratio", 0.3),
    "a kit figure missing": lambda d: _drop(d, "chains", "sg13g2_and2_1", "rise_ps"),
    "null stages missing": lambda d: _drop(d, "chains", "asdc_and2_1", "stages", "null"),
    "another corner": lambda d: d.__setitem__("corner", "ss"),
}


@pytest.mark.parametrize("damage", list(DAMAGE))
def test_damaged_results_are_errors(tmp_path, damage):
    d = synth()
    DAMAGE[damage](d)
    _write(tmp_path, d)
    with pytest.raises(ChainError):
        R.read_corners(["asdc_and2_1"], ["tt"], tmp_path)
    with pytest.raises(ChainError):
        U.check_chain(dict(cells=["asdc_and2_1"], chain_dir=tmp_path))


@pytest.mark.parametrize("text", ["", "{not json", "[]", '{"corner": "tt", "vdd": 1.2, "chains": {}}'])
def test_garbled_or_missing_file_is_an_error(tmp_path, text):
    with pytest.raises(ChainError, match="missing"):
        R.read_corners(["asdc_and2_1"], ["tt"], tmp_path)
    R.json_path("tt", tmp_path).write_text(text)
    with pytest.raises(ChainError):
        U.check_chain(dict(cells=["asdc_and2_1"], chain_dir=tmp_path))


@pytest.mark.parametrize("t, f", [(100.0, 120.0), (120.0, 100.0)])
def test_worst_of_rails_is_the_larger(t, f):
    st = {"eval": {"T": [t] * STAGES, "F": [f] * STAGES},
          "null": {"T": [2 * t] * STAGES, "F": [2 * f] * STAGES}}
    fig = B.our_figures(st)
    assert fig["eval_ps"] == {"T": t, "F": f}
    assert fig["eval_worst_ps"] == 120.0 and fig["null_worst_ps"] == 240.0
    kit = B.kit_figures({"rise": [t] * STAGES, "fall": [f] * STAGES})
    assert (kit["rise_ps"], kit["fall_ps"], kit["worst_ps"]) == (t, f, 120.0)


def test_holding_rail_rules():
    st = {"eval": {"T": [1.0] * STAGES, "F": [1.0] * STAGES},
          "null": {"T": [2.0] * STAGES, "F": None}}
    assert B.our_figures(st, {"F": "holds"})["null_ps"] == {"T": 2.0, "F": None}
    with pytest.raises(ChainError):
        B.our_figures(st)                                  # F not held: its delays missing
    st["null"]["F"] = [3.0] * STAGES
    with pytest.raises(ChainError):
        B.our_figures(st, {"F": "holds"})                  # delays for a rail that holds
    assert B.null_holds("asdc_and2_1") == {} and set(B.null_holds("asdd_and2_1")) == {"F"}


RISE, FALL = 50.0, 80.0


def _inverting_windows():
    """Per-stage delays of an inverting chain by window (the path input rising, then falling),
    the output rising in RISE ps and falling in FALL ps."""
    return [[RISE if B.edge(k, v, True) == "rise" else FALL for k in range(1, STAGES + 1)]
            for v in (1, 0)]


def test_kit_inverting_chain_assigns_edges_by_the_output():
    w = _inverting_windows()
    assert w[0][:3] == [FALL, RISE, FALL]          # stage 1 falls while the input rises
    st = B.kit_stages(w, inverting=True)
    assert st == {"rise": [RISE] * STAGES, "fall": [FALL] * STAGES}
    assert (B.kit_figures(st)["rise_ps"], B.kit_figures(st)["fall_ps"]) == (RISE, FALL)
    swapped = B.kit_figures(B.kit_stages(w, inverting=False))     # edges taken by the window
    assert (swapped["rise_ps"], swapped["fall_ps"]) != (RISE, FALL)
    assert B.kit_stages([[RISE] * STAGES, [FALL] * STAGES], inverting=False) == \
        {"rise": [RISE] * STAGES, "fall": [FALL] * STAGES}


@pytest.fixture(scope="module")
def nand2():
    return make_target(KIT_PEX_DIR / "sg13g2_nand2_1.spice")


def test_kit_deck_measures_each_stage_on_its_edge(nand2, tmp_path):
    deck, plan = B.kit_deck("sg13g2_nand2_1", nand2, "tt", tmp_path)
    for (p, k), name in plan["cross"].items():
        way = "RISE" if B.edge(k, (1, 0)[p], True) == "rise" else "FALL"
        assert re.search(rf"^\.meas tran {name} WHEN v\(n{k}\)=\S+ {way}=1 ", deck, re.M), name
    assert plan["inverting"] is True


def test_nand2_run_as_non_inverting_fails(nand2, tmp_path, monkeypatch):
    """The real nand2 chain with its edges taken as a non-inverting chain's: stage 1's output
    does not rise while the input rises, so the run fails instead of giving numbers."""
    k = KIT_CHAINS["sg13g2_nand2_1"]
    bad = dict(KIT_CHAINS, sg13g2_nand2_1=type(k)(k.path, k.out, k.sides, k.inputs,
                                                  lambda a, b: a, False))
    monkeypatch.setattr(B, "check_kit_sides", lambda kit: bad[kit])
    with pytest.raises((ngspice.SimError, ChainError)):
        B.run_kit("sg13g2_nand2_1", "tt", netlist=nand2, root=tmp_path)


def test_ngspice_failure_is_an_error(nand2, tmp_path):
    text = nand2.read_text()
    assert "sg13_lv_nmos" in text
    bad = tmp_path / "sg13g2_nand2_1.spice"
    bad.write_text(text.replace("sg13_lv_nmos", "sg13_lv_nmoz"))
    with pytest.raises(ngspice.SimError):
        B.run_kit("sg13g2_nand2_1", "tt", netlist=bad, root=tmp_path / "runs")


@pytest.fixture(scope="module")
def and2_plan(tmp_path_factory):
    net = make_target(ROOT / "build" / "pex" / "asdc_and2_1.spice")
    work = tmp_path_factory.mktemp("and2_plan")
    return B.our_deck("asdc_and2_1", net, "tt", work)


def _measurements(plan, p):
    """Crossing times 100 ps apart from phase p's start for each node."""
    t0 = plan["phases"][p]["t"] * 1e-9
    return ngspice.Measurements({plan["cross"][(p, k)]: t0 + (k + 1) * 1e-10
                                 for k in range(STAGES + 1)})


def test_crossings_give_stage_delays(and2_plan):
    _, plan = and2_plan
    waves = [p for p, ph in enumerate(plan["phases"]) if ph["wave"]]
    assert [plan["phases"][p]["wave"] for p in waves] == [("eval", "T"), ("null", "T"),
                                                          ("eval", "F"), ("null", "F")]
    assert B.stage_delays(B.crossings(_measurements(plan, waves[0]), plan, waves[0], "x")) == \
        [100.0] * STAGES


@pytest.mark.parametrize("how", ["missing", "no crossing", "outside the window", "out of order"])
def test_missing_stage_measurement_is_an_error(and2_plan, how):
    _, plan = and2_plan
    p = next(p for p, ph in enumerate(plan["phases"]) if ph["wave"])
    vals = _measurements(plan, p)
    name = plan["cross"][(p, 4)]
    if how == "missing":
        del vals[name]
    elif how == "no crossing":
        del vals[name]
        vals.failed.add(name)
    elif how == "outside the window":
        vals[name] = B.phase_end(plan["phases"], p, True) * 1e-9 + 1e-12
    else:
        vals[name] = vals[plan["cross"][(p, 2)]]
    with pytest.raises((ngspice.SimError, ChainError)):
        B.stage_delays(B.crossings(vals, plan, p, "planted"))


# --- the report against its results ---------------------------------------------------------
def _report(datas):
    return R.render(datas, {"asdc_buf_1": LEFT_OUT["buffer"]})


def _scaled(d, cell, key, rail, factor):
    """d with one figure's stages (and so the figure and worst) scaled."""
    d = copy.deepcopy(d)
    ch = d["chains"][cell]
    if ch["kind"] == "ours":
        ch["stages"][key][rail] = [x * factor for x in ch["stages"][key][rail]]
        ch.update(B.our_figures(ch["stages"], ch["null_holds"]))
    else:
        ch["stages"][key] = [x * factor for x in ch["stages"][key]]
        ch.update(B.kit_figures(ch["stages"]))
    for n, c in d["chains"].items():
        if c["kind"] == "ours":
            c["ratio"] = round(c["eval_worst_ps"] / d["chains"][c["compare"]]["worst_ps"], 4)
    return R.validate(d, "scaled")


@pytest.mark.parametrize("cell, key, rail", [("asdc_and2_1", "eval", "T"), ("asdc_and2_1", "null", "F"),
                                             ("sg13g2_xor2_1", "fall", None)])
@pytest.mark.parametrize("factor, ok", [(1.01, True), (0.99, True), (1.03, False), (0.97, False)])
def test_report_tolerance(cell, key, rail, factor, ok):
    base = {c: synth(corner=c, ev={"T": 60.0, "F": 50.0}) for c in CI_CORNERS}
    text = _report(base)
    assert R.compare_report(text, base) == []
    moved = dict(base, tt=_scaled(base["tt"], cell, key, rail, factor))
    errs = R.compare_report(text, moved)
    assert (errs == []) is ok, errs


@pytest.mark.parametrize("edit", ["row removed", "verdict flipped", "kit cell changed", "ratio off",
                                  "corner removed"])
def test_damaged_report_fails(edit):
    datas = {c: synth(corner=c, ev={"T": 75.0, "F": 50.0}, kit_rise=100.0) for c in CI_CORNERS}
    text = _report(datas)
    assert R.compare_report(text, datas) == [] and "0.750 | <= 0.70: not met" in text
    bad = {"row removed": lambda t: "\n".join(l for l in t.splitlines()
                                             if not l.startswith("| sg13g2_or2_1 |")),
           "verdict flipped": lambda t: t.replace("<= 0.70: not met", "<= 0.70: met", 1),
           "kit cell changed": lambda t: t.replace("| sg13g2_and2_1 | 100.0", "| sg13g2_and2_2 | 100.0", 1),
           "ratio off": lambda t: t.replace("| 0.750 |", "| 0.765 |", 1),
           "corner removed": lambda t: t.split("## ss")[0]}[edit](text)
    assert bad != text
    assert R.compare_report(bad, datas), edit


def test_chained_cells_refuses_an_uncompared_cell(monkeypatch):
    import asdlib.cells
    spec = CELLS["asdc_and2_1"]
    fake = dict(CELLS, asdc_and2_4=type(spec)(**{**spec.__dict__, "name": "asdc_and2_4"}),
                asdc_nand3_1=type(spec)(**{**spec.__dict__, "name": "asdc_nand3_1"}))
    monkeypatch.setattr(asdlib.cells, "CELLS", fake)
    for c in ("asdc_and2_4", "asdc_nand3_1"):
        with pytest.raises(ChainError, match="COMPARE"):
            chained_cells(["asdc_and2_1", c])
    assert chained_cells(["asdc_and2_1", "asdc_buf_1"]) == (
        {"asdc_and2_1": "sg13g2_and2_1"}, {"asdc_buf_1": LEFT_OUT["buffer"]})


@pytest.mark.parametrize("jobs", [0, "cores + 1"])
def test_parallel_runs_are_capped(jobs):
    """Just past each side: no run at once, or one more than the cores this process may use."""
    jobs = R.max_parallel() + 1 if jobs == "cores + 1" else jobs
    with pytest.raises(ChainError, match="at least 1 and at most"):
        R.measure(["asdc_and2_1"], ["tt"], jobs=jobs, root=CHAIN_DIR / "never")


def test_made_by_masks_the_run_not_the_corners(results):
    """The committed report's `Made by` line with another commit, seconds and runs at once (the
    run, not the results) still agrees; with other corners named it does not."""
    text = R.REPORT.read_text()
    line = next(l for l in text.splitlines() if l.startswith("Made by"))
    assert R.MADE_BY_RUN.search(line), line
    other = R.MADE_BY_RUN.sub("at commit abcdef1 in 9999 s\\g<mid>, 97 at a time)", line)
    assert other != line
    fresh = R.BUILD_REPORT.read_text()
    assert R.compare_committed(text.replace(line, other), fresh, results) == \
        R.compare_committed(text, fresh, results) == []
    corners = line.replace("(corners tt, ss;", "(corners tt;")
    assert corners != line
    assert R.compare_committed(text.replace(line, corners), fresh, results) != []
