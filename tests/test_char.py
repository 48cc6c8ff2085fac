"""Characterisation sign-off of asdc_and2_1: functional check, Liberty (sta-clean,
deterministic) and the independent re-simulation, each also run on a damaged copy that must fail.

Netlist: the extracted build/pex/<cell>.spice and layout build/gds/<cell>.gds, both built
through the project Makefile. The freshly characterised Liberty must equal the committed one.
The real cell's functional sign-off is read from `make char` (build/char/func/<cell>.json, through
signed_off: its CLI run exits 0 only when every corner passes); only the damaged copies are
simulated here.
The characterisation benches read their results and fail on a garbled one: an arc bench's log
from `make`'s run, printed again by a stand-in ngspice (tests/cases/log_damage.py) with a
measurement removed or failing, and the table assembly given stand-in points whose entry at
one table point is negative in every state (the table keeps the worst, not 0), not a number,
or missing a table.
"""
import json
import math
import os

import pytest

from asdlib import BUILD
from asdlib.cells import CELLS
from asdlib.char import bench, functional, ngspice, recheck
from asdlib.char import config as K
from asdlib.char.dualrail import arcs
from asdlib.char.area import AreaError, cell_area
from asdlib.char.netlist import PEX_DIR
from asdlib.corners import CI_CORNERS, CORNERS
from asdlib.char.sta import sta_reads_clean
from conftest import WORK_ROOT, make_target, signed_off
from cases.char_damage import drop_table_values, halve_delay, swap_input_rails
from cases.log_damage import drop_measurement, fail_measurement, stand_in_ngspice
from cases.physical_damage import real_cell  # noqa: F401  (fixture)

CELL = "asdc_and2_1"
WORK = WORK_ROOT / "test_char"    # decks, logs and damaged copies (not make's build/char)


@pytest.fixture(scope="module")
def netlist():
    return make_target(PEX_DIR / f"{CELL}.spice")


def fresh_lib(corner: str):
    """The library `make` characterises from the extracted netlists (build/lib)."""
    return make_target(BUILD / "lib" / f"{CORNERS[corner].liberty_name}.lib")


@pytest.fixture(scope="module")
def tt_lib():
    return fresh_lib("tt")


def test_functional_passes():
    """`make char`'s result of the extracted cell at every CI corner."""
    res = signed_off(CELL)
    print(json.dumps(res, indent=1))
    assert set(res) == set(CI_CORNERS), res
    assert all(r["ok"] for r in res.values())


def test_functional_fails_with_swapped_rails(netlist):
    bad = swap_input_rails(netlist, CELL, "A", WORK / "swapped" / f"{CELL}.spice")
    res = functional.check(CELL, bad, root=WORK / "runs_swapped")
    print(functional.report(CELL, res))
    for r in res.values():          # A read inverted: the wrong rail evaluates
        assert not r["ok"]
        assert any("does not rise above" in e for e in r["errors"]), r["errors"]
        assert any("does not stay below" in e for e in r["errors"]), r["errors"]


def test_functional_cli_exit_code(netlist):
    """The CLI on the real netlist is `make char`'s run (`python -m asdlib.char.functional
    <cell> --netlist build/pex/<cell>.spice`): its .ok is touched only on exit 0, and the result
    it wrote says tt passes. The damaged copy runs the CLI here and must exit 1."""
    bad = swap_input_rails(netlist, CELL, "A", WORK / "swapped_cli" / f"{CELL}.spice")
    # not build/char/func and build/char/functional: make's own results and runs
    js = ["--json", str(WORK / "cli.json"), "--runs", str(WORK / "runs_cli")]
    assert signed_off(CELL)["tt"]["ok"]           # make's CLI run exited 0
    assert functional.main([CELL, "--netlist", str(bad), "--corner", "tt"] + js) == 1
    tt = json.loads((WORK / "cli.json").read_text())["tt"]     # the verdict it wrote
    assert not tt["ok"] and any("does not rise above" in e for e in tt["errors"]), tt


def test_liberty_reads_clean_in_sta(tt_lib):
    """Independent of `make buildviews`: OpenSTA reads the Liberty the stage wrote (the stage
    runs no STA)."""
    ok, log = sta_reads_clean(tt_lib)
    assert ok, log
    text = tt_lib.read_text()
    for pin, rel in (("Y_T", "A_T"), ("Y_T", "B_T"), ("Y_F", "A_F"), ("Y_F", "B_F")):
        assert f'related_pin : "{rel}"' in text.split(f"pin ({pin})")[1].split("pin (")[0]


def test_sta_check_fails_on_broken_liberty(tt_lib):
    ok, log = sta_reads_clean(drop_table_values(tt_lib, WORK / "broken.lib"))
    assert not ok, log
    # sta read the file to the end and complained about it: not a crash
    assert "READ_DONE" in log and "Error: rc" not in log, log
    assert any(w in l.lower() for l in log.splitlines() for w in ("warning", "error")), log


def test_area_needs_a_layout(tmp_path):
    with pytest.raises(AreaError, match="no layout"):
        cell_area(CELL, tmp_path)


def test_recheck_passes(tt_lib, netlist):
    """Independent of `make buildviews`: asdlib.char.recheck re-simulates arcs with its own
    bench and compares them with the Liberty's tables (no stage runs it)."""
    r = recheck.recheck(CELL, tt_lib, "tt", netlist, root=WORK / "recheck")
    print(r)
    assert r["ok"]


def test_recheck_fails_on_halved_delay(tt_lib, netlist):
    bad = halve_delay(tt_lib, WORK / "halved.lib", CELL, "Y_T", "A_T")
    r = recheck.recheck(CELL, bad, "tt", netlist, root=WORK / "recheck")
    print(r)
    assert not r["ok"]
    # the halved table, against the unchanged simulation: about half the simulated delay
    assert 0.5 - recheck.TOLERANCE <= r["rel_error"] <= 0.5 + recheck.TOLERANCE, r


def test_functional_fails_with_inner_node_cut(real_cell):
    """Extraction of the layout with the series node N1 cut: Y_T never evaluates."""
    from asdlib.signoff.pex import extract
    from cases.physical_damage import inner_node_cut
    gds, what = inner_node_cut(real_cell)
    bad = extract(CELL, gds, WORK / "n1cut")
    res = functional.check(CELL, bad, root=WORK / "runs_n1cut")
    print(what, "\n", functional.report(CELL, res))
    for r in res.values():
        assert not r["ok"]
        assert any(e.startswith("A=1 B=1: Y_T does not rise above") for e in r["errors"]), r["errors"]


# --- the benches' results ------------------------------------------------------------------------
ARC = next(a for a in arcs(CELLS[CELL]) if (a["pin"], a["out"]) == ("A_T", "Y_T"))
ARC_RUN = f"arc_{ARC['pin']}_{ARC['out']}"


def make_bench_log(tt_lib) -> str:
    """The log of make's tt bench of ARC (run beside the Liberty it made, bench.RUNS/<lib>):
    its one state's deck, <run>_0."""
    return (bench.RUNS / tt_lib.stem / "tt" / CELL / ARC_RUN / f"{ARC_RUN}_0.log").read_text()


def stand_in_point(monkeypatch, netlist, log: str, tag: str) -> list[dict]:
    """arc_points of ARC at its first table point, ngspice replaced by a stand-in printing
    `log` (make's results of that point are its point 0)."""
    folder = stand_in_ngspice(WORK / "bench_stand_in" / tag / "bin", log)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    return bench.arc_points(CELL, str(netlist), "tt", dict(ARC),
                            [(ARC["sides"][0], K.SLEWS_NS[0], K.LOADS_PF[0])], ARC_RUN,
                            WORK / "bench_stand_in" / tag)


def test_bench_log_as_make_ran_it(monkeypatch, tt_lib, netlist):
    got = stand_in_point(monkeypatch, netlist, make_bench_log(tt_lib), "same")
    assert len(got) == 1 and set(got[0]) == set(bench.ARC_TABLES["combinational"])
    assert all(0 < v < K.SETTLE_NS for v in got[0].values()), got


@pytest.mark.parametrize("name", ["cr0", "ft0", "ve0"])
def test_bench_result_removed_fails(monkeypatch, tt_lib, netlist, name):
    with pytest.raises(ngspice.SimError, match=f"{name}: neither a value nor a failure"):
        stand_in_point(monkeypatch, netlist, drop_measurement(make_bench_log(tt_lib), name),
                       f"drop_{name}")


def test_bench_crossing_not_found_is_named(monkeypatch, tt_lib, netlist):
    with pytest.raises(ngspice.SimError, match="measurement cr0 failed: found no crossing"):
        stand_in_point(monkeypatch, netlist, fail_measurement(make_bench_log(tt_lib), "cr0"),
                       "no_crossing")


SIDES = [{"B": 1}, {"B": None}]
CORNER_POINT = (len(K.SLEWS_NS) - 1, 0)      # slowest input, lightest load


def stand_in_points(bad=None):
    """A stand-in arc_points: the second state slower everywhere; at CORNER_POINT both
    states' delays negative (-0.02, -0.01 ns), as a slow input's can be; bad(point, values)
    may garble a point's values."""
    def points(cell, netlist, corner, arc, pts, name, root=None):
        out = []
        for side, s, c in pts:
            k = SIDES.index(side)
            if (K.SLEWS_NS.index(s), K.LOADS_PF.index(c)) == CORNER_POINT:
                v = -0.02 + 0.01 * k
            else:
                v = s + 10 * c + 0.001 * k
            vals = {t: v for t in bench.ARC_TABLES["combinational"]}
            out.append(bad((s, c), vals) if bad else vals)
        return out
    return points


def test_table_entry_negative_in_every_state_is_the_worst(monkeypatch):
    """Before: every entry started at 0.0 and only a larger value replaced it."""
    monkeypatch.setattr(bench, "arc_points", stand_in_points())
    tabs = bench.arc_tables(CELL, "unused", "tt", dict(ARC, sides=SIDES))
    i, j = CORNER_POINT
    assert all(tabs[t][i][j] == pytest.approx(-0.01) for t in tabs), tabs
    assert tabs["cell_rise"][0][0] == pytest.approx(K.SLEWS_NS[0] + 10 * K.LOADS_PF[0] + 0.001)


@pytest.mark.parametrize("garble,why", [
    (lambda v: dict(v, cell_rise=math.nan), "cell_rise .* is nan, not a number"),
    (lambda v: {t: x for t, x in v.items() if t != "fall_transition"},
     "fall_transition .* is None, not a number"),
], ids=["nan", "table_missing"])
def test_table_point_garbled_fails(monkeypatch, garble, why):
    first = (K.SLEWS_NS[0], K.LOADS_PF[0])
    monkeypatch.setattr(bench, "arc_points",
                        stand_in_points(lambda p, v: garble(v) if p == first else v))
    with pytest.raises(ngspice.SimError, match=why):
        bench.arc_tables(CELL, "unused", "tt", dict(ARC, sides=SIDES))


def test_table_with_points_missing_fails(monkeypatch):
    full = stand_in_points()
    monkeypatch.setattr(bench, "arc_points", lambda *a, **k: full(*a, **k)[:-1])
    with pytest.raises(ngspice.SimError, match="simulated points for"):
        bench.arc_tables(CELL, "unused", "tt", dict(ARC, sides=SIDES))
