"""The full-adder sum asdc_fasum_1: its damaged copies (tests/cases/fasum_damage.py) are each
caught by LVS, and those that change the function by simulation of their extracted netlist;
the real cell passes both (LVS here, the functional sign-off as `make char` ran it)."""
import pytest
from cases.fasum_damage import CELL, inner_cut, inputs_swapped, rail_swapped
from cases.physical_damage import build_real_cell

from conftest import WORK_ROOT, signed_off
from asdlib.char.functional import check_corner
from asdlib.signoff.lvs import format_result, run_lvs
from asdlib.signoff.pex import extract

WORK = WORK_ROOT / "test_fasum"


def test_real_sum_passes_lvs_and_simulation():
    cell = build_real_cell(CELL)
    assert run_lvs(cell.gds, cell.cdl, CELL, run_dir=WORK / "lvs_real").match
    res = signed_off(CELL)
    assert all(res[c]["ok"] for c in ("tt", "ss")), res


@pytest.mark.parametrize("recipe", [rail_swapped, inner_cut], ids=["rail_swapped", "inner_cut"])
def test_damaged_sum_fails_lvs_and_simulation(recipe):
    cell = build_real_cell(CELL)
    gds, what = recipe(cell.gds)
    r = run_lvs(gds, cell.cdl, CELL, run_dir=WORK / f"lvs_{recipe.__name__}")
    print(what, "\n", format_result(r))
    assert not r.match, format_result(r)
    bad = check_corner(CELL, str(extract(CELL, gds, WORK / f"pex_{recipe.__name__}")), "tt",
                       WORK / f"func_{recipe.__name__}")
    print(bad["errors"][:3])
    assert not bad["ok"], f"{what}: the copy still evaluates as A ^ B ^ C"
    assert any("does not rise above" in e or "does not stay below" in e for e in bad["errors"]), bad["errors"]


def test_whole_inputs_swapped_fail_lvs():
    """A and C swapped on both rails keep A ^ B ^ C (the sum is symmetric): LVS must see it."""
    cell = build_real_cell(CELL)
    gds, what = inputs_swapped(cell.gds)
    r = run_lvs(gds, cell.cdl, CELL, run_dir=WORK / "lvs_inputs_swapped")
    print(what, "\n", format_result(r))
    assert not r.match, format_result(r)
