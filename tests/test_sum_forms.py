"""The one-stage / two-stage comparison of the ASDDL full-adder sum (asdlib.sweep.sum_forms):
both forms measured at tt and ss on their schematic netlists give a positive worst evaluation
delay that is the largest of their 24 cases; the worst-picking function returns the largest
value whatever the order; a deck whose output measurement is removed, or points at the rail
that never rises, raises instead of giving a number, and the CLI then exits 1 naming it and
prints no table; both forms pass the project's switch-level check."""
import math

import pytest

from asdlib.char.ngspice import SimError
from asdlib.sweep import sum_forms as S
from conftest import WORK_ROOT

WORK = WORK_ROOT / "test_sum_forms"
CORNERS = ("tt", "ss")


@pytest.fixture(scope="module")
def results():
    return S.run_all(CORNERS, WORK / "runs")


def test_worst_is_the_largest_in_either_order():
    pairs = [("slow", 0.31), ("fast", 0.12)]
    assert S.worst(pairs) == ("slow", 0.31)
    assert S.worst(list(reversed(pairs))) == ("slow", 0.31)
    assert S.worst([("a", -0.2), ("b", -0.05), ("c", -0.4)]) == ("b", -0.05)
    with pytest.raises(S.SumFormsError):
        S.worst([])
    with pytest.raises(S.SumFormsError, match="not a number"):
        S.worst([("a", 0.1), ("b", math.nan)])


def test_each_worst_delay_is_positive_and_the_worst_of_its_cases(results):
    assert sorted(results) == sorted((c, f) for c in CORNERS for f in S.FORMS)
    for (corner, form), r in results.items():
        cases = r["cases"]
        assert len(cases) == 24 and len({c["case"] for c in cases}) == 24
        case, ns = r["worst_delay"]
        assert ns > 0, (corner, form)
        assert ns == max(c["delay_ns"] for c in cases)
        assert next(c for c in cases if c["case"] == case)["delay_ns"] == ns
        assert all(c["delay_ns"] > 0 for c in cases)
        (dcase, node), droop = r["worst_droop"]
        assert 0 <= droop < 1
        assert droop == max(v for c in cases for v in c["droops"].values())
        assert next(c for c in cases if c["case"] == dcase)["droops"][node] == droop
    for form in S.FORMS:              # the slow corner is slower
        assert results[("ss", form)]["worst_delay"][1] > results[("tt", form)]["worst_delay"][1]
    text = S.table(results)
    for r in results.values():
        assert f"{r['worst_delay'][1]:.4f}" in text


def test_counts():
    one, two = (S.counts(S.devices(f)) for f in S.FORMS)
    for n in (one, two):
        assert n["transistors"] == sum(n[r] for r in S.ROLES)
        assert n["gate_columns"] == n["network_nmos"] + n["inverter_nmos"]
    assert (one["pair_pmos"], one["inverter_nmos"]) == (4, 2)       # one stage: two rails
    assert (two["pair_pmos"], two["inverter_nmos"]) == (8, 4)       # two stages: four rails


def _drop_delay(deck: str) -> str:
    lines = deck.splitlines()
    kept = [l for l in lines if not l.startswith(".meas tran d0 ")]
    assert len(kept) == len(lines) - 1
    return "\n".join(kept) + "\n"


def _wrong_rail(deck: str) -> str:
    """The delay measured on the output rail that stays low (it never crosses)."""
    out = []
    for l in deck.splitlines():
        if l.startswith(".meas tran d0 "):
            l = l.replace("v(o0_t)", "v(o0_X)").replace("v(o0_f)", "v(o0_t)").replace("v(o0_X)", "v(o0_f)")
        out.append(l)
    assert out != deck.splitlines()
    return "\n".join(out) + "\n"


ONE_CASE = [S.Case((1, 0, 1), "C")]


def test_deck_without_its_output_measurement_raises():
    with pytest.raises(SimError, match=r"measurement d0 failed: is not in the log"):
        S.measure("one_stage", "tt", WORK / "garbled", ONE_CASE, garble=_drop_delay)


def test_delay_on_a_rail_that_never_rises_raises():
    with pytest.raises(SimError, match=r"measurement d0 failed: found no crossing"):
        S.measure("two_stage", "tt", WORK / "wrong_rail", ONE_CASE, garble=_wrong_rail)


def test_cli_fails_naming_the_missing_measurement(monkeypatch, capsys):
    real = S.build_deck
    monkeypatch.setattr(S, "cases", lambda: list(ONE_CASE))
    monkeypatch.setattr(S, "build_deck", lambda *a, **k: (lambda d, c: (_drop_delay(d), c))(*real(*a, **k)))
    out = WORK / "cli" / "table.md"
    out.unlink(missing_ok=True)
    rc = S.main(["--corners", "tt", "--root", str(WORK / "cli"), "--out", str(out)])
    cap = capsys.readouterr()
    assert rc == 1
    assert "FAILED" in cap.err and "measurement d0" in cap.err, cap.err
    assert "|" not in cap.out and not out.exists()


def test_both_forms_pass_the_switch_level_check():
    for form in S.FORMS:
        assert S.switch_level(form) == [], form


def test_committed_report_equals_a_fresh_run(results):
    """docs/reports/sum_forms.md (cited by docs/layout_plans.md and asdlib/cells.py for the
    choice of two stages) is what this run measures, byte for byte."""
    from asdlib import ROOT
    fresh = S.table(results, {f: S.switch_level(f) for f in S.FORMS})
    assert fresh == (ROOT / "docs" / "reports" / "sum_forms.md").read_text(), \
        "docs/reports/sum_forms.md differs from a fresh run: python -m asdlib.sweep.sum_forms --out it"
