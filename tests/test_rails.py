"""The power-grid clearance of a cell's Metal2 (asdlib.signoff.rails): every built cell keeps
its Metal2 within asdlib.template.M2_BAND (M2.b from the flow's Via1 landing on each rail), and
the check fails 5 nm past either edge of the band and passes at it. A Metal2 line where the
first asdc_fasum_1 plan ran W_T (y 0.115 .. 0.315, shorted to VSS under a power stripe in the
routed allcells block) fails. A GDS without the cell, an empty cell (no prBoundary) and a cell
whose boundary is not on the rows' rails cannot be measured: each is an error."""
import klayout.db as kdb
import pytest

from conftest import WORK_ROOT, makefile_cells, make_target
from asdlib import template as T
from asdlib.signoff import cell_gds
from asdlib.signoff.rails import outside_band
from asdlib.template import dbu

WORK = WORK_ROOT / "test_rails"
LO, HI = T.M2_BAND


def _gds(name: str, y0: float, y1: float, boundary=(0.0, T.ROW_H)):
    """A one-cell GDS with one Metal2 line 2 um long from y0 to y1, in a prBoundary 2 um wide
    from y = boundary[0] to boundary[1] (None: no boundary)."""
    ly = kdb.Layout()
    ly.dbu = T.DBU_UM
    c = ly.create_cell(name)
    c.shapes(ly.layer(*T.L_METAL2)).insert(kdb.Box(0, dbu(y0), dbu(2.0), dbu(y1)))
    if boundary:
        c.shapes(ly.layer(*T.L_BOUNDARY)).insert(
            kdb.Box(0, dbu(boundary[0]), dbu(2.0), dbu(boundary[1])))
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


def test_gds_without_the_cell_is_an_error():
    with pytest.raises(KeyError, match="other not in"):
        outside_band(_gds("present", LO, HI), "other")


def test_empty_cell_is_an_error():
    """A cell with nothing drawn: no rails to measure from, never clean."""
    ly = kdb.Layout()
    ly.dbu = T.DBU_UM
    ly.create_cell("empty")
    WORK.mkdir(parents=True, exist_ok=True)
    ly.write(str(WORK / "empty.gds"))
    with pytest.raises(ValueError, match="empty in .*: no prBoundary"):
        outside_band(WORK / "empty.gds", "empty")


def test_cell_without_boundary_is_an_error():
    with pytest.raises(ValueError, match="no prBoundary"):
        outside_band(_gds("no_boundary", LO, HI, boundary=None), "no_boundary")


def test_boundary_off_the_rails_is_an_error():
    """The same Metal2 in a boundary moved up by one grid step: the rails are not at 0."""
    with pytest.raises(ValueError, match="not 0..3.78"):
        outside_band(_gds("moved", LO, HI, boundary=(0.005, T.ROW_H + 0.005)), "moved")
