"""The list of figures not yet met (docs/unmet.md, asdlib/unmet.py): on this build (its sources
made through the Makefile) the committed list agrees with every target check, from the CLI
too; damaged copies of the list fail the check (a met figure listed, an unmet row removed, a
value just past its precision, an unknown row, a changed target), one just inside the
precision passes; a damaged measurement (a tighter target, a faster multiplier) fails against
the committed list; the CI time is never judged, only written as measured; a fault of the
LEF check in any one cell of the library's LEF is an error.

The check is measured once for the module: the CLI's `check` (asdlib.unmet.main) runs in this
process on the build, and its measured items are the ones every other test compares; the tests
of a damaged list compare those items with it, and a damaged measurement (a tighter target, a
faster multiplier, a report with a section removed) measures only its own check again."""
import contextlib
import io
import json
import subprocess
import sys

import pytest

from asdlib import ROOT
from asdlib import unmet as U


@pytest.fixture(scope="module")
def checked():
    """`python -m asdlib.unmet check` on this build, its sources made by `make unmet-sources`:
    asdlib.unmet.main(["check"]) run once, in this process, with U.measure recorded. Returns
    its exit code, its printed lines and the items its one measure gave."""
    p = subprocess.run(["make", "-C", str(ROOT), "unmet-sources"], capture_output=True, text=True,
                       stdin=subprocess.DEVNULL)
    if p.returncode:
        pytest.fail(f"`make unmet-sources` failed:\n{p.stdout[-3000:]}{p.stderr[-3000:]}")
    runs, measure = [], U.measure

    def recorded(*a, **k):
        runs.append(measure(*a, **k))
        return runs[-1]
    out = io.StringIO()
    with pytest.MonkeyPatch.context() as m, contextlib.redirect_stdout(out):
        m.setattr(U, "measure", recorded)
        rc = U.main(["check"])
    assert len(runs) == 1, f"the check measured {len(runs)} times"
    return rc, out.getvalue().splitlines(), runs[0]


@pytest.fixture(scope="module")
def items(checked):
    """Every check's items on this build: those the CLI's check measured."""
    return checked[2]


def _list(tmp_path, rows):
    """A list of these rows (tuples of the columns) under the list's own text, in tmp_path."""
    out = tmp_path / "unmet.md"
    out.write_text("\n".join(U.HEADER + ["| " + " | ".join(U.COLUMNS) + " |", "|" + "---|" * len(U.COLUMNS)]
                              + ["| " + " | ".join(r) + " |" for r in rows]) + "\n")
    return out


def _copy(tmp_path, edit=lambda rows: rows):
    """The committed list with its rows passed through edit, written in tmp_path."""
    return _list(tmp_path, edit(U.read_list(U.LIST)[1]))


def _replace(items, new):
    """items with those of the same what and figure as new's replaced by new's."""
    keys = {i.key for i in new}
    return [i for i in items if i.key not in keys] + list(new)


def _item(items, what, figure_start) -> U.Item:
    return next(i for i in items if i.what == what and i.figure.startswith(figure_start))


def test_committed_list_agrees(items):
    errs = U.compare(items)
    assert not errs, "\n".join(errs)
    assert U.read_list(U.LIST)[1], "the list has no row: every target met?"


def test_cli_check_passes_and_print_reads_the_file(checked, tmp_path):
    """The check is the module's one run of it (`checked`); `print` runs as `python -m`."""
    rc, lines, _ = checked
    assert rc == 0, "\n".join(lines)
    assert lines[-1].startswith("ok:")
    copy = _copy(tmp_path)
    p = subprocess.run([sys.executable, "-m", "asdlib.unmet", "print", "--list", str(copy)],
                       cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert p.returncode == 0, p.stderr
    rows = U.read_list(U.LIST)[1]
    assert p.stdout.splitlines()[-1] == f"({len(rows)} rows)"
    for r in rows:
        assert any(line.startswith(r[0]) and r[3] in line for line in p.stdout.splitlines()), r


def test_write_reproduces_the_committed_list(items, tmp_path):
    out = tmp_path / "unmet.md"
    out.write_text(U.LIST.read_text())        # the CI time row, not measured here, is kept
    out.write_text(U.render(U.rows_to_write(items, out)))
    assert U.compare(items, out) == []
    assert U.read_list(out)[1] == U.read_list(U.LIST)[1]


def test_every_library_cell_is_covered(items):
    cells = U.makefile_vars("CELLS")["CELLS"].split()
    lib = [c for c in cells if not c.startswith("dcvs_")]
    assert lib and len(lib) < len(cells)
    for check in ("asdlib.views.area_report.rows", "asdlib.views.datasheet.summary"):
        covered = [i.what for i in items if i.check == check]
        assert set(covered) == set(lib), check
    assert len([i for i in items if i.check == "asdlib.views.datasheet.summary"]) == 2 * len(lib)
    assert {i.what for i in items if i.check == "asdlib.views.lef.check_lef"} == set(cells)


def test_met_figure_listed_fails(items, tmp_path):
    buf = _item(items, "asdc_buf_2", "width")
    assert buf.met is True, buf
    bad = _copy(tmp_path, lambda rows: rows + [buf.row()])
    assert any(e.startswith("asdc_buf_2, width") and "met now" in e for e in U.compare(items, bad))


def test_unmet_row_removed_fails(items, tmp_path):
    gone = U.read_list(U.LIST)[1][0]
    assert _item(items, gone[0], gone[1]).met is False
    bad = _copy(tmp_path, lambda rows: rows[1:])
    assert U.compare(items, bad) == [f"{gone[0]}, {gone[1]}: unmet ({gone[3]}, target {gone[2]}) "
                                     "and not listed"]


def _shift_ratio(row, by: float):
    what, figure, target, value, check = row
    head, ratio = value.rsplit("= ", 1)
    return what, figure, target, f"{head}= {float(ratio) + by:.3f}", check


@pytest.mark.parametrize("by, fails", [(U.RATIO_PRECISION + 0.001, True),
                                       (-U.RATIO_PRECISION - 0.001, True),
                                       (U.RATIO_PRECISION - 0.001, False),
                                       (-U.RATIO_PRECISION + 0.001, False)])
def test_delay_ratio_precision(items, tmp_path, by, fails):
    key = ("asdc_and2_1", _item(items, "asdc_and2_1", "evaluation delay tt").figure)
    bad = _copy(tmp_path, lambda rows: [_shift_ratio(r, by) if r[:2] == key else r for r in rows])
    errs = U.compare(items, bad)
    assert bool(errs) == fails, errs
    if fails:
        assert errs[0].startswith(f"{key[0]}, {key[1]}: listed value")


def test_width_is_exact(items, tmp_path):
    key = ("asdc_and2_1", _item(items, "asdc_and2_1", "width").figure)
    bad = _copy(tmp_path, lambda rows: [(*r[:3], r[3].replace("9 / 10", "10 / 10", 1), r[4])
                                        if r[:2] == key else r for r in rows])
    assert U.read_list(bad)[1] != U.read_list(U.LIST)[1]
    assert any(e.startswith(f"{key[0]}, {key[1]}: listed value") for e in U.compare(items, bad))


def test_unknown_row_fails(items, tmp_path):
    bad = _copy(tmp_path, lambda rows: rows + [("asdc_nand3_1", "width (sites)", "<= 0.80",
                                                "9 / 10 sites = 0.900", "asdlib.views.area_report.rows")])
    assert U.compare(items, bad) == ["asdc_nand3_1, width (sites): a row no check produces"]


def test_changed_target_fails(items, tmp_path):
    row = U.read_list(U.LIST)[1][0]
    bad = _copy(tmp_path, lambda rows: [(*r[:2], r[2] + "0", *r[3:]) if r == row else r for r in rows])
    assert any("listed target" in e for e in U.compare(items, bad))


def test_tighter_target_fails(items, monkeypatch):
    """A damaged measurement: with the width target at 0.79, asdc_buf_2 (8 / 10 sites, met at
    0.80) is unmet and has no row."""
    monkeypatch.setattr(U, "WIDTH_MAX", 0.79)
    width = U.measure(checks=["width"])
    buf = _item(width, "asdc_buf_2", "width")
    assert buf.met is False
    errs = U.compare(_replace(items, width))
    assert any(e.startswith("asdc_buf_2, width") and "not listed" in e for e in errs), errs


@pytest.mark.parametrize("delta", [-0.001, 0.001])
def test_delay_target_edge(items, monkeypatch, delta):
    """asdc_and2_1's tt evaluation ratio is met with the target just above it, unmet just below."""
    ours = _item(items, "asdc_and2_1", "evaluation delay tt")
    ratio = float(ours.value.rsplit("= ", 1)[1])
    monkeypatch.setattr(U, "DELAY_MAX", ratio + delta)
    delay = U.measure(checks=["delay"])
    assert _item(delay, "asdc_and2_1", "evaluation delay tt").met is (delta > 0)


@pytest.mark.parametrize("ratio, met", [(0.45, True), (U.MULT_DELAY_MAX - 0.001, True),
                                        (U.MULT_DELAY_MAX + 0.001, False)])
def test_faster_multiplier_fails(items, tmp_path, ratio, met):
    """A damaged measurement: mult4's evaluation at ratio x the kit block's: met (its listed row
    then stale) or unmet at a value other than the listed one; the list fails either way."""
    d = json.loads(U.mult_json(4).read_text())
    d["corners"]["tt"]["evaluation_ns"] = ratio * d["corners"]["tt"]["kit_ns"]
    U.mult_json(4, tmp_path).write_text(json.dumps(d))
    for w in U.MULT_WIDTHS_REQUIRED[1:]:
        if U.mult_json(w).is_file():
            U.mult_json(w, tmp_path).write_text(U.mult_json(w).read_text())
    mult = U.measure(checks=["multipliers"], reports=tmp_path)
    assert _item(mult, "mult4 (4x4 multiplier)", "evaluation delay tt (STA), ours").met is met
    errs = U.compare(_replace(items, mult))
    why = "met now" if met else "listed value"
    assert any(e.startswith("mult4 (4x4 multiplier)") and why in e for e in errs), errs


@pytest.mark.parametrize("seconds, listed", [
    (None, "not measured here (measured by .ci/run)"), (None, None), (None, "45 min"),
    (U.CI_MINUTES_MAX * 60, None), (U.CI_MINUTES_MAX * 60, "80 min"),
    (U.CI_MINUTES_MAX * 60 + 1, None), (80 * 60, "45 min"), (80 * 60, "80 min"),
])
def test_ci_time_is_never_judged(tmp_path, seconds, listed):
    """The CI wall time passes or fails nothing (it depends on the host): the check finds no
    difference whatever its row holds, met or not, listed or not."""
    ci = U.check_ci(dict(ci_seconds=seconds, ci_times=tmp_path / "absent.txt"))
    assert [i.met for i in ci] == [None]
    rows = [] if listed is None else [(*ci[0].row()[:3], listed, ci[0].check)]
    assert U.compare(ci, _list(tmp_path, rows)) == []


@pytest.mark.parametrize("seconds, row", [(U.CI_MINUTES_MAX * 60, False),       # at the target
                                          (U.CI_MINUTES_MAX * 60 + 1, True),    # a second past
                                          (U.CI_MINUTES_MAX * 60 - 1, False)])
def test_ci_row_written_as_measured(tmp_path, seconds, row):
    """`unmet ci --ci-seconds N` writes the measured time into the list: a row when over the
    target (holding the minutes and seconds), none within it (an old row is removed); every
    other row is kept as it was; the CLI exits 0 either way."""
    old = U.ci_item(80 * 60).row()
    path = _copy(tmp_path, lambda rows: rows + [old])
    before = [r for r in U.read_list(path)[1] if r[0] != U.CI_WHAT]
    p = subprocess.run([sys.executable, "-m", "asdlib.unmet", "ci", "--ci-seconds", str(seconds),
                        "--cores", str(U.CI_CORES), "--list", str(path)], cwd=ROOT,
                       capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert p.returncode == 0, p.stderr
    rows = U.read_list(path)[1]
    assert [r for r in rows if r[0] != U.CI_WHAT] == before
    ci = [r for r in rows if r[0] == U.CI_WHAT]
    assert ci == ([U.ci_item(seconds).row()] if row else [])
    if row:
        assert f"({seconds} s," in ci[0][3]
    assert ("over" if row else "within") in p.stdout


@pytest.mark.parametrize("cores", [U.CI_CORES - 1, U.CI_CORES + 1, 8])
@pytest.mark.parametrize("seconds", [U.CI_MINUTES_MAX * 60 - 1, U.CI_MINUTES_MAX * 60 + 1])
def test_ci_row_left_by_a_run_on_other_cores(tmp_path, cores, seconds):
    """A run on fewer or more cores than the figure's does not measure it: the list is left
    byte for byte (an old row stays, none is written), and the line printed names the cores."""
    path = _copy(tmp_path, lambda rows: rows + [U.ci_item(80 * 60).row()])
    before = path.read_text()
    p = subprocess.run([sys.executable, "-m", "asdlib.unmet", "ci", "--ci-seconds", str(seconds),
                        "--cores", str(cores), "--list", str(path)], cwd=ROOT,
                       capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert p.returncode == 0, p.stderr
    assert path.read_text() == before
    assert f"on {cores} cores" in p.stdout and "left as it is" in p.stdout


@pytest.mark.parametrize("args, missing", [((), "--ci-seconds"), (("--ci-seconds", "100"), "--cores"),
                                           (("--cores", "2"), "--ci-seconds"),
                                           (("--ci-seconds", "100", "--cores", "0"), "--cores 0"),
                                           (("--ci-seconds", "100", "--cores", "two"), "--cores")])
def test_ci_row_needs_the_seconds_and_cores(tmp_path, args, missing):
    """`unmet ci` without its seconds or its cores, or with cores that are no count, fails
    naming the argument and leaves the list as it was."""
    path = _copy(tmp_path)
    before = path.read_text()
    p = subprocess.run([sys.executable, "-m", "asdlib.unmet", "ci", *args, "--list", str(path)],
                       cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert p.returncode != 0 and missing in p.stderr
    assert path.read_text() == before


def test_ci_time_from_the_timing_file(tmp_path):
    """The timing file's total counts only when its jobs line is the figure's cores."""
    f = tmp_path / "ci_times.txt"
    body = "commit abc1234\njobs {}\n  cells            120\n  total           3700\n"
    f.write_text(body.format(U.CI_CORES))
    assert U.ci_seconds_measured(None, f) == 3700
    assert U.ci_seconds_measured(3000, f) == 3000
    for cores in (U.CI_CORES - 1, U.CI_CORES + 1):
        f.write_text(body.format(cores))
        assert U.ci_seconds_measured(None, f) is None
    f.write_text(body.format(U.CI_CORES).replace("jobs", "cores"))     # no jobs line
    assert U.ci_seconds_measured(None, f) is None
    assert U.ci_seconds_measured(None, tmp_path / "absent.txt") is None


def test_not_signed_off():
    cells = U.makefile_vars("CELLS")["CELLS"].split()
    missing = U.not_signed_off()
    assert missing == U.required_cells() - set(cells)
    assert "asdc_fasum_1" not in missing and "asdd_fasum_1" not in missing
    assert "asdc_fasum_1" in U.not_signed_off([c for c in cells if c != "asdc_fasum_1"])
    assert {"asdd_facarry_1", "asdd_fasum_1"} <= U.not_signed_off(
        [c for c in cells if not c.startswith("asdd_fa")])


def test_unswept_built_cell_must_be_listed(items, tmp_path):
    """A built cell the sweep covers whose section is missing from the sweep report is unmet:
    with its row dropped from the list the check fails; the committed report's sections are
    each a met figure."""
    sweep = U.measure(checks=["sweep"])
    assert any(i.met for i in sweep) and all(i.met is not None for i in sweep)
    text = U.SWEEP_REPORT.read_text()
    swept = next(i for i in sweep if i.met)
    damaged = tmp_path / "sizing_sweep.md"
    damaged.write_text(text.replace(f"\n## {swept.what}\n", "\n## (removed)\n"))
    after = U.measure(checks=["sweep"], sweep_report=damaged)
    assert not _item(after, swept.what, "sizing sweep").met
    errs = U.compare(_replace(items, after))
    assert any(e.startswith(f"{swept.what}, sizing sweep") and "not listed" in e for e in errs), errs


@pytest.mark.parametrize("errors, met", [(0, True), (1, False), (None, False)])
def test_multiplier_spice_figure(items, tmp_path, errors, met):
    """mult<N>.json's ngspice figure: run with no wrong vector is met, a wrong vector or no run
    (None) is not; mult4's committed run is met and its row absent, so a damaged one fails."""
    d = json.loads(U.mult_json(4).read_text())
    assert d["spice_tt"] is not None and d["spice_tt"]["errors"] == 0
    d["spice_tt"] = None if errors is None else dict(d["spice_tt"], errors=errors)
    U.mult_json(4, tmp_path).write_text(json.dumps(d))
    for w in U.MULT_WIDTHS_REQUIRED[1:]:
        if U.mult_json(w).is_file():
            U.mult_json(w, tmp_path).write_text(U.mult_json(w).read_text())
    mult = U.measure(checks=["multipliers"], reports=tmp_path)
    assert _item(mult, "mult4 (4x4 multiplier)", U.SPICE_FIGURE).met is met
    assert bool(U.compare(_replace(items, mult))) is (not met)


def test_report_refuses_an_unlisted_absent_spice_run(tmp_path):
    """demo/mult4/report.py: no spice.json for a width the list does not name fails naming the
    file; for a width it names, the section says it was not run."""
    sys.path.insert(0, str(ROOT / "demo" / "mult4"))
    import report
    with pytest.raises(report.MissingInput, match="spice.json: missing"):
        report.spice(4, tmp_path)
    listed = U.listed(U.SPICE_FIGURE)
    for w in U.MULT_WIDTHS_REQUIRED:
        if U.mult_what(w) in listed:
            assert report.spice(w, tmp_path) is None


def test_every_corner_outside_ci_is_a_row(items, tmp_path):
    """Each corner of spec.toml that CI does not re-characterise is an unmet row; the list with
    one of them dropped fails naming it, the others still agree."""
    from asdlib.corners import CI_CORNERS, EXTRA_CORNERS
    corners = [i for i in items if i.check == "asdlib.unmet.check_corners"]
    assert EXTRA_CORNERS and [i.what.split()[1] for i in corners] == list(EXTRA_CORNERS)
    assert not set(CI_CORNERS) & set(EXTRA_CORNERS) and all(i.met is False for i in corners)
    gone = corners[-1]
    bad = _copy(tmp_path, lambda rows: [r for r in rows if r[:2] != gone.key])
    assert U.compare(items, bad) == [f"{gone.what}, {gone.figure}: unmet ({gone.value}, target "
                                     f"{gone.target}) and not listed"]
