"""The timing tables do not depend on how their points are batched into ngspice runs.

A few arcs (a static cell's two-state arc, a dynamic cell's arc, a holding cell's RESET arc)
are characterised at every table point twice, batched two ways through
asdlib.char.bench.arc_points: one deck per side state with the points in table order, and
decks of at most 4 points with the points in reverse order (so no deck of one batching holds
the same points as one of the other). Each value, printed as the Liberty prints it, must
equal the other batching's within the committed-equals-fresh tolerance of
asdlib.views.libcompare (allowed(): RTOL plus one printed unit). The comparison itself fails
a value moved just past that tolerance and passes one just inside, each way.
"""
import pytest

from asdlib import BUILD
from asdlib.cells import CELLS
from asdlib.char import bench
from asdlib.char import config as K
from asdlib.char.dualrail import arcs
from asdlib.char.liberty import _f
from asdlib.views import libcompare as C
from conftest import WORK_ROOT, make_target

WORK = WORK_ROOT / "test_char_batching"
ARCS = (("asdc_and2_1", "A_F", "Y_F"), ("asdd_and2_1", "A_T", "Y_T"),
        ("asdc_rreg_1", "RESET", "Y_T"))
SMALL_DECK = 4


def the_arc(cell, pin, out):
    return next(a for a in arcs(CELLS[cell]) if (a["pin"], a["out"]) == (pin, out))


def grid(arc):
    """Every table point of every sensitising state of the arc."""
    return [(side, s, c) for side in (arc.get("sides") or [arc["side"]])
            for s in K.SLEWS_NS for c in K.LOADS_PF]


def differences(a: list[dict], b: list[dict]) -> list[str]:
    """The entries of two batchings' results (per point {table: ns}) that differ, as the
    Liberty prints them, by more than libcompare allows."""
    if len(a) != len(b):
        return [f"{len(a)} points against {len(b)}"]
    out = []
    for k, (x, y) in enumerate(zip(a, b)):
        if set(x) != set(y):
            out.append(f"point {k}: tables {sorted(x)} against {sorted(y)}")
            continue
        for t in x:
            px, py = _f(x[t]), _f(y[t])
            if abs(float(px) - float(py)) > C.allowed(py):
                out.append(f"point {k} {t}: {px} against {py}")
    return out


@pytest.fixture(scope="module", params=ARCS, ids=["_".join(a) for a in ARCS])
def batched(request):
    cell, pin, out = request.param
    net = str(make_target(BUILD / "pex" / f"{cell}.spice"))
    arc = the_arc(cell, pin, out)
    pts = grid(arc)
    whole = bench.arc_points(cell, net, "tt", arc, pts, "whole", root=WORK / "whole")
    rev = bench.arc_points(cell, net, "tt", arc, pts[::-1], "small", root=WORK / "small",
                           per_deck=SMALL_DECK)[::-1]
    return cell, pts, whole, rev


def test_two_batchings_agree(batched):
    cell, pts, whole, rev = batched
    assert len(whole) == len(pts) and all(whole), cell
    d = differences(whole, rev)
    assert not d, f"{cell}: the batchings differ:\n" + "\n".join(d[:10])


def test_the_batchings_ran_as_described(batched):
    """One deck per state of every table point, against decks of at most SMALL_DECK points."""
    cell, pts, _, _ = batched
    per_state = len(K.SLEWS_NS) * len(K.LOADS_PF)
    states = len(pts) // per_state
    runs = lambda f: f.read_text().count("\ntran ")
    whole = sorted((WORK / "whole" / "tt" / cell / "whole").glob("whole_*.cir"))
    small = sorted((WORK / "small" / "tt" / cell / "small").glob("small_*.cir"))
    assert [runs(f) for f in whole] == [per_state] * states
    assert len(small) == states * -(-per_state // SMALL_DECK)
    assert max(runs(f) for f in small) == SMALL_DECK and sum(runs(f) for f in small) == len(pts)


def moved(results: list[dict], factor: float) -> list[dict]:
    """A copy with the first point's cell_rise moved by factor x its allowed difference."""
    out = [dict(r) for r in results]
    v = out[0]["cell_rise"]
    out[0]["cell_rise"] = v + factor * C.allowed(_f(v))
    return out


@pytest.mark.parametrize("factor, fails", [(1.5, True), (-1.5, True), (0.5, False), (-0.5, False)])
def test_the_comparison_at_its_tolerance(batched, factor, fails):
    """Just past the tolerance (1.5 x, either way: one printed unit of rounding lies
    between) fails, just inside (0.5 x) passes."""
    _, _, whole, _ = batched
    assert bool(differences(moved(whole, factor), whole)) == fails


def test_the_comparison_fails_a_missing_point_or_table(batched):
    _, _, whole, _ = batched
    assert differences(whole[:-1], whole)
    cut = [dict(r) for r in whole]
    del cut[3]["cell_rise"]
    assert differences(cut, whole)
