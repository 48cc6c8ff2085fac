"""The full-adder cells (the sums asdc_fasum_1, asdd_fasum_1 and the ASDDL carry asdd_facarry_1):
their damaged copies (tests/cases/fasum_damage.py) are each caught by LVS, and those that change
the function by simulation of their extracted netlist; the real cell passes both, as `make lvs`
and `make char` judged it: their kept results are read (build/lvs/<cell>/result.json through
lvs.read_result, build/char/func/<cell>.json through signed_off), not run again; only the
damaged copies run through kit LVS, Magic and ngspice here. The ASDDL cells' precharge pair cut
is in tests/test_asdd.py (every ASDDL cell)."""
import pytest
from cases.fasum_damage import CELLS_DAMAGED, inner_cut, inputs_swapped, rail_swapped
from cases.physical_damage import build_real_cell

from conftest import WORK_ROOT, lvs_signed_off, signed_off
from asdlib.char.functional import check_corner
from asdlib.signoff.lvs import format_result, run_lvs
from asdlib.signoff.pex import extract

WORK = WORK_ROOT / "test_fasum"
cells = pytest.mark.parametrize("cell", CELLS_DAMAGED)


@cells
def test_real_cell_passes_lvs_and_simulation(cell):
    real = build_real_cell(cell)
    lvs = lvs_signed_off(cell, real.gds, real.cdl)      # `make lvs`'s run of the cell
    print(format_result(lvs))
    assert lvs.match
    res = signed_off(cell)
    assert all(res[c]["ok"] for c in ("tt", "ss")), res


@cells
@pytest.mark.parametrize("recipe", [rail_swapped, inner_cut], ids=["rail_swapped", "inner_cut"])
def test_damaged_cell_fails_lvs_and_simulation(cell, recipe):
    real = build_real_cell(cell)
    gds, what = recipe(real.gds, cell)
    r = run_lvs(gds, real.cdl, cell, run_dir=WORK / cell / f"lvs_{recipe.__name__}")
    print(what, "\n", format_result(r))
    assert not r.match, format_result(r)
    bad = check_corner(cell, str(extract(cell, gds, WORK / cell / f"pex_{recipe.__name__}")), "tt",
                       WORK / cell / f"func_{recipe.__name__}")
    print(bad["errors"][:3])
    assert not bad["ok"], f"{what}: the copy still evaluates as {cell}"
    assert any("does not rise above" in e or "does not stay below" in e for e in bad["errors"]), bad["errors"]


@cells
def test_whole_inputs_swapped_fail_lvs(cell):
    """A and C swapped on both rails keep the function (the sum and the carry are symmetric):
    LVS must see it."""
    real = build_real_cell(cell)
    gds, what = inputs_swapped(real.gds, cell)
    r = run_lvs(gds, real.cdl, cell, run_dir=WORK / cell / "lvs_inputs_swapped")
    print(what, "\n", format_result(r))
    assert not r.match, format_result(r)
