"""The sizing sweep's machinery on single points (the full sweep, `make sweep`, is too long
for the suite): the committed point, rebuilt under build/sweep from a temporary table,
reproduces the functional numbers `make` signed off within 2 %; points the template cannot
hold are reported as not drawable (by the width check and by the layout generator itself,
which proves the generator read the point's table); a sweep cell not built is named as not
swept when it is listed as not signed off (docs/unmet.md, read by asdlib/unmet_cells.py) and stops the sweep and its
report otherwise; a built cell without results stops the report."""
import json

import pytest

from asdlib import BUILD
from asdlib.sweep import COMMITTED, CORNERS, SWEEP_CELLS
from asdlib.sweep import report
from asdlib.sweep import run as sweep
from asdlib.sweep.points import Point, sizes
from asdlib import unmet_cells
from asdlib.unmet_cells import NOT_SIGNED_OFF, NotBuiltError
from conftest import WORK_ROOT, make_target

CELL = "asdc_and2_1"
ROOT = WORK_ROOT / "test_sweep"   # the points' folders (not make sweep's build/sweep)
TOL = 0.02
# a sweep cell planted as listed not signed off (every sweep cell is built now, so the real
# list names none): the tests that need one list it through monkeypatch
PLANTED = "asdd_fasum_1"


@pytest.fixture
def planted(monkeypatch):
    monkeypatch.setattr(unmet_cells, "NOT_SIGNED_OFF", (PLANTED,))
    return PLANTED


def test_committed_point_reproduces_signed_off_numbers():
    make_target(BUILD / "ok" / "func" / f"{CELL}.ok")
    signed = json.loads((BUILD / "char" / "func" / f"{CELL}.json").read_text())
    r = sweep.run_point(CELL, Point(COMMITTED), ROOT)
    assert r["drawable"], r["reason"]
    for c in CORNERS:
        assert r[c]["ok"], r[c]["errors"]
        for key, ref in (("rise_ns", signed[c]["worst_rise"]), ("fall_ns", signed[c]["worst_fall"])):
            assert r[c][key] == pytest.approx(ref * 1e9, rel=TOL), (c, key)
        assert r[c]["energy_fj"] > 0 and r[c]["leakage_pw"] > 0


def test_narrow_point_is_not_drawable():
    p = Point.of(0.90, 6.0)                 # network PMOS 0.15 um beside contacted columns
    assert min(sizes(CELL, p).values()) < 0.30
    r = sweep.run_point(CELL, p, ROOT)
    assert not r["drawable"] and "beside a contacted column" in r["reason"]
    assert sweep.verdict(r).startswith("not drawable:")


def test_generator_refusal_is_a_result():
    r = sweep.run_point(CELL, Point.of(1.00, 2.0), ROOT)     # W 1.00 > the template's 0.92
    assert not r["drawable"] and "layout generator" in r["reason"] and "0.92" in r["reason"]


def test_unsigned_cell_is_named_not_swept(capsys, planted):
    assert sweep.main(["--built", CELL, "--cells", planted]) == 0
    assert f"sweep: {planted} not swept: not signed off" in capsys.readouterr().out


def test_unbuilt_unlisted_cell_stops_the_sweep(capsys):
    missing = [c for c in SWEEP_CELLS if c != CELL and c not in NOT_SIGNED_OFF][0]
    assert sweep.main(["--built", CELL, "--cells", missing]) == 1
    err = capsys.readouterr().err
    assert f"the sizing sweep needs {missing}: not built" in err, err
    assert "not listed as not signed off" in err, err


def test_report_names_unsigned_cells_and_needs_every_built_one(tmp_path, planted):
    built = [c for c in SWEEP_CELLS if c != planted]
    for c in built:
        (tmp_path / c).mkdir()
        (tmp_path / c / "results.json").write_text(json.dumps([{"point": COMMITTED, "cell": c}]))
    results, absent = report.collect(built, tmp_path)
    assert absent == [planted]
    assert sorted(results) == sorted(built) and results[CELL][0]["cell"] == CELL
    # a built cell without its results.json
    (tmp_path / CELL / "results.json").unlink()
    with pytest.raises(report.MissingResults, match=f"{CELL} is built but not swept"):
        report.collect(built, tmp_path)
    # a sweep cell neither built nor listed as not signed off
    fewer = [c for c in built if c != "asdd_and2_1"]
    with pytest.raises(NotBuiltError, match="sizing-sweep report needs asdd_and2_1: not built"):
        report.collect(fewer, tmp_path)


def test_report_takes_a_built_unswept_cell_only_when_listed(tmp_path):
    """A built cell without results is named as not swept when docs/unmet.md lists it so
    (its sizing-sweep row), else the report stops naming it."""
    listed = sorted(report.not_swept_listed())
    assert listed, "no cell listed as not swept: pick another case"
    built = [c for c in SWEEP_CELLS if c not in NOT_SIGNED_OFF]
    for c in built:
        if c not in listed:
            (tmp_path / c).mkdir()
            (tmp_path / c / "results.json").write_text(json.dumps([{"point": COMMITTED, "cell": c}]))
    results, absent = report.collect(built, tmp_path)
    assert set(listed) <= set(absent) and not set(listed) & set(results)
    assert absent == sorted(absent, key=SWEEP_CELLS.index)
    (tmp_path / CELL / "results.json").unlink()            # CELL is swept and not listed
    assert CELL not in listed
    with pytest.raises(report.MissingResults, match="does not list it as not swept"):
        report.collect(built, tmp_path)
