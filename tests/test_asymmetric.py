"""An asymmetric cell (asdc_ao21_1) with two inputs swapped is caught by LVS and by simulation
of its extracted netlist; the real cell passes both, as `make lvs` and `make char` judged it:
their kept results are read (build/lvs/<cell>/result.json through lvs.read_result,
build/char/func/<cell>.json through signed_off), not run again. Only the damaged copy runs
through kit LVS, Magic and ngspice here."""
from cases.asymmetric_damage import CELL, inputs_swapped
from cases.physical_damage import build_real_cell

from conftest import WORK_ROOT, lvs_signed_off, signed_off
from asdlib.char.functional import check_corner
from asdlib.signoff.lvs import format_result, run_lvs
from asdlib.signoff.pex import extract

WORK = WORK_ROOT / "test_asymmetric"


def test_swapped_inputs_fail_lvs_and_simulation():
    cell = build_real_cell(CELL)
    real = lvs_signed_off(CELL, cell.gds, cell.cdl)      # `make lvs`'s run of the cell
    print(format_result(real))
    assert real.match
    gds, what = inputs_swapped(cell.gds)
    r = run_lvs(gds, cell.cdl, CELL, run_dir=WORK / "lvs_damaged")
    print(what, "\n", format_result(r))
    assert not r.match, format_result(r)

    good = signed_off(CELL)["tt"]     # make char: build/pex/<cell>.spice simulated at tt (and ss)
    assert good["ok"], good["errors"]
    bad = check_corner(CELL, str(extract(CELL, gds, WORK / "pex_damaged")), "tt", WORK / "func_damaged")
    print(bad["errors"][:3])
    assert not bad["ok"], "the swapped copy still evaluates as (A & B) | C"
    # a wrong function: some vector's rail that must rise does not, or the other one rises
    assert any("does not rise above" in e or "does not stay below" in e for e in bad["errors"]), bad["errors"]
