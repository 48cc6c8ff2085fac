"""The independent re-simulation (asdlib.char.recheck) of the Liberty entries that depend on
the state or order of the other inputs, at tt and ss, two table points each (a corner and the
middle): each must hold the worst case over the arc's sensitising states.

The entries are those an outside re-simulation found holding the fast case (asdd_and2_1
B_F->Y_F fall, asdc_ao21_1 C_T->Y_T fall, asdc_facarry_1 A_T / B_T->Y_T, asdd_ao21_1,
dcvs_and2_1 CLK->Y_F), the RREGs' RESET-falling arcs (Y rising when A is valid: a table the
library lacked) and one single-state entry as a control. Each fix is held by a copy of the
Liberty with the fast state's value written in (what the characteriser wrote before): the
recheck must fail on it. Pin capacitances (one pin of each kind) are re-simulated as the
charge over the pin's own edge / VDD, largest over its arcs' states; a copy holding the charge
drawn until the outputs settled (the old definition) fails. Libraries: build/lib,
characterised by `make` from the extracted netlists.
"""
import pytest

from asdlib.char import config as K
from asdlib.char import libread, recheck
from asdlib.char.netlist import PEX_DIR
from asdlib.corners import CORNERS
from asdlib import BUILD
from conftest import WORK_ROOT, make_target
from cases.char_damage import set_entry, set_pin_attr

WORK = WORK_ROOT / "test_recheck"
POINTS = ((0, 0), (K.MID, K.MID))
NAMED = [("asdd_and2_1", "B_F:Y_F", "cell_fall"),
         ("asdc_ao21_1", "C_T:Y_T", "cell_fall"),
         ("asdc_facarry_1", "A_T:Y_T", "cell_rise"), ("asdc_facarry_1", "A_T:Y_T", "cell_fall"),
         ("asdc_facarry_1", "B_T:Y_T", "cell_rise"), ("asdc_facarry_1", "B_T:Y_T", "cell_fall"),
         ("asdd_ao21_1", "A_T:Y_T", "cell_rise"), ("asdd_ao21_1", "C_F:Y_F", "cell_fall"),
         ("dcvs_and2_1", "CLK:Y_F", "cell_rise")]
RESET_FALL = [("asdc_rreg_1", "RESET:Y_T", "cell_rise"), ("asdd_rreg_1", "RESET:Y_F", "cell_rise")]
CONTROL = [("asdc_and2_1", "A_T:Y_T", "cell_rise")]
ENTRIES = NAMED + RESET_FALL + CONTROL
# pin capacitances, one of each pin kind (data rail, RESET, CLK): the charge over the pin's own
# edge / VDD; the first three drew 10-20 % more charge once the outputs had settled (the
# window the characteriser integrated before)
CAPS = [("asdc_and2_1", "B_F", "fall"), ("asdc_rreg_1", "RESET", "rise"),
        ("asdd_ao21_1", "C_T", "rise"), ("dcvs_xor2_1", "CLK", "rise")]
SETTLED_CAUGHT = CAPS[:3]


@pytest.fixture(scope="module", params=["tt", "ss"])
def checked(request):
    corner = request.param
    lib = make_target(BUILD / "lib" / f"{CORNERS[corner].liberty_name}.lib")
    nets = {c: make_target(PEX_DIR / f"{c}.spice") for c, _, _ in ENTRIES}
    res = recheck.recheck_all(ENTRIES, lib, corner, POINTS, nets, WORK / "runs")
    for r in res:
        print(f"{corner} {r['cell']} {r['arc']} {r['kind']} {r['point']}: lib {r['lib']:.5f} "
              f"worst {r['sim']:.5f} ({r['side']}) states {[round(v, 5) for _, v in r['sims']]}")
    return corner, lib, res


def _verdict_on_copy(lib, r, value, name):
    """The recheck's verdict on a Liberty copy whose entry r is `value` (read back)."""
    pin, out = r["arc"].split(":")
    bad = set_entry(lib, WORK / name, r["cell"], out, pin, r["kind"], *r["point"], value)
    _, _, rows = libread.table(libread.read(bad), r["cell"], out, pin, r["kind"])
    i, j = r["point"]
    assert rows[i][j] == pytest.approx(value, abs=1e-5)
    return recheck.judge(rows[i][j], r["sims"])


def test_entries_hold_the_worst_case(checked):
    corner, _, res = checked
    bad = [(r["cell"], r["arc"], r["kind"], r["point"], r["lib"], r["sim"]) for r in res if not r["ok"]]
    assert not bad, f"{corner}: entries off the worst case: {bad}"


def test_each_named_entry_fails_with_its_fast_state(checked):
    """Every named entry has a point where its states differ by more than the recheck can
    tell apart, and there a copy holding the fastest state's delay fails."""
    corner, lib, res = checked
    for cell, arc, kind in NAMED:
        rs = [r for r in res if (r["cell"], r["arc"], r["kind"]) == (cell, arc, kind)]
        caught = 0
        for r in rs:
            fast = min(v for _, v in r["sims"])
            if fast < r["sim"] * (1 - recheck.WORST_GAP):
                v = _verdict_on_copy(lib, r, fast, f"fast_{corner}_{cell}_{arc}_{kind}_{r['point'][0]}.lib"
                                     .replace(":", "-"))
                assert not v["ok"], (cell, arc, kind, r["point"], v)
                caught += 1
        assert caught, f"{corner} {cell} {arc} {kind}: no point where the states differ"


def test_reset_falling_arcs_exist_and_rise(checked):
    """The RREG's RESET-falling arc: a cell_rise table on RESET -> Y, the output rising as
    RESET falls with A valid (the re-simulation measured it: a positive delay)."""
    corner, _, res = checked
    for cell, arc, kind in RESET_FALL:
        rs = [r for r in res if (r["cell"], r["arc"]) == (cell, arc)]
        assert rs and all(r["ok"] and r["sim"] > 0 for r in rs), rs


@pytest.mark.parametrize("side", ["above", "below"])
def test_recheck_tolerance_just_past_fails_and_just_inside_passes(checked, side):
    corner, lib, res = checked
    r = next(r for r in res if (r["cell"], r["arc"]) == CONTROL[0][:2] and r["point"] == POINTS[1])
    sign = 1 if side == "above" else -1
    past = r["sim"] * (1 + sign * (recheck.TOLERANCE * 1.01))
    inside = r["sim"] * (1 + sign * (recheck.TOLERANCE * 0.99))
    assert not _verdict_on_copy(lib, r, past, f"past_{side}_{corner}.lib")["ok"]
    assert _verdict_on_copy(lib, r, inside, f"inside_{side}_{corner}.lib")["ok"]


@pytest.fixture(scope="module", params=["tt", "ss"])
def caps(request):
    corner = request.param
    lib = make_target(BUILD / "lib" / f"{CORNERS[corner].liberty_name}.lib")
    out = []
    for cell, pin, edge in CAPS:
        net = make_target(PEX_DIR / f"{cell}.spice")
        r = recheck.recheck_cap(cell, lib, corner, pin, edge, net, WORK / "runs")
        print(f"{corner} {cell} {pin} {edge}: lib {r['lib'] * 1e3:.3f} fF, re-simulated "
              f"{r['sim'] * 1e3:.3f} fF ({r['side']})")
        out.append((r, net))
    return corner, lib, out


def test_pin_caps_are_the_charge_over_the_edge(caps):
    corner, _, res = caps
    bad = [(r["cell"], r["pin"], r["edge"], r["lib"], r["sim"]) for r, _ in res if not r["ok"]]
    assert not bad, f"{corner}: {bad}"


def test_pin_cap_of_the_settled_charge_fails(caps):
    corner, lib, res = caps
    for r, net in res:
        if (r["cell"], r["pin"], r["edge"]) not in SETTLED_CAUGHT:
            continue
        settled = max(recheck.pin_cap(r["cell"], net, corner, r["pin"], st, r["edge"],
                                      window="settled", root=WORK / "runs") for st, _ in r["sims"])
        bad = set_pin_attr(lib, WORK / f"settled_{corner}_{r['cell']}_{r['pin']}.lib", r["cell"],
                           r["pin"], f"{r['edge']}_capacitance", settled)
        v = recheck.judge(recheck.lib_cap(bad, r["cell"], r["pin"], r["edge"]), r["sims"])
        assert not v["ok"], (r["cell"], r["pin"], settled, v)
