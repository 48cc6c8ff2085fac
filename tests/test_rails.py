"""The power-grid clearance of a cell's Metal2 (asdlib.signoff.rails): every built cell keeps
its Metal2 within asdlib.template.M2_BAND (M2.b from the flow's Via1 landing on each rail), and
the check fails 5 nm past either edge of the band and passes at it. A Metal2 line where the
first asdc_fasum_1 plan ran W_T (y 0.115 .. 0.315, shorted to VSS under a power stripe in the
routed allcells block) fails."""
import klayout.db as kdb
import pytest

from conftest import WORK_ROOT, makefile_cells, make_target
from asdlib import template as T
from asdlib.signoff import cell_gds
from asdlib.signoff.rails import outside_band
from asdlib.template import dbu

WORK = WORK_ROOT / "test_rails"
LO, HI = T.M2_BAND


def _gds(name: str, y0: float, y1: float):
    """A one-cell GDS with one Metal2 line 2 um long from y0 to y1."""
    ly = kdb.Layout()
    ly.dbu = T.DBU_UM
    c = ly.create_cell(name)
    c.shapes(ly.layer(*T.L_METAL2)).insert(kdb.Box(0, dbu(y0), dbu(2.0), dbu(y1)))
    WORK.mkdir(parents=True, exist_ok=True)
    out = WORK / f"{name}.gds"
    ly.write(str(out))
    return out


@pytest.mark.parametrize("cell", makefile_cells())
def test_built_cells_clear_the_rail_vias(cell):
    assert outside_band(make_target(cell_gds(cell)), cell) == []


def test_rail_clearance_just_past_bottom():
    bad = outside_band(_gds("past_bottom", LO - 0.005, LO + 0.195), "past_bottom")
    assert len(bad) == 1 and "below the band" in bad[0] and f"y = {LO - 0.005:.3f}" in bad[0], bad


def test_rail_clearance_just_inside_bottom():
    assert outside_band(_gds("inside_bottom", LO, LO + 0.2), "inside_bottom") == []


def test_rail_clearance_just_past_top():
    bad = outside_band(_gds("past_top", HI - 0.195, HI + 0.005), "past_top")
    assert len(bad) == 1 and "above the band" in bad[0] and f"y = {HI + 0.005:.3f}" in bad[0], bad


def test_rail_clearance_just_inside_top():
    assert outside_band(_gds("inside_top", HI - 0.2, HI), "inside_top") == []


def test_first_fasum_track_fails():
    assert outside_band(_gds("fasum_t0", 0.115, 0.315), "fasum_t0")
