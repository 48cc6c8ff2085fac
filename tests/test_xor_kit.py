"""XOR against every kit cell: the real cell equals none; a kit cell posing as ours is caught.
Inputs that cannot be compared are errors: a stand-in kit GDS with a cell whose prBoundary is
removed, or with no cell at all, a GDS without our cell, our cell emptied to its boundary."""
import klayout.db as kdb
import pytest

from asdlib.signoff import kit_gds
from asdlib.signoff.xor_kit import format_result, xor_against_kit
from asdlib.template import DBU_UM, L_BOUNDARY
from cases.physical_damage import kit_as_ours, real_cell  # noqa: F401  (fixture)
from conftest import WORK_ROOT

WORK = WORK_ROOT / "test_xor_kit"


def test_xor_real_cell_not_a_kit_cell(real_cell):
    r = xor_against_kit(real_cell.gds, real_cell.name)
    print(format_result(r))
    assert r.n_kit > 80
    assert r.passed, format_result(r)


@pytest.mark.parametrize("mirrored", [False, True])
def test_xor_fails_on_kit_cell_as_ours(mirrored):
    gds, name = kit_as_ours("sg13g2_and2_1", mirrored)
    r = xor_against_kit(gds, name)
    print(format_result(r))
    assert not r.passed
    assert r.equal[0][0] == "sg13g2_and2_1", format_result(r)


def _edited(src, out, edit):
    """Copy of the GDS `src` with edit(layout) applied, written to WORK/out."""
    ly = kdb.Layout()
    ly.read(str(src))
    edit(ly)
    path = WORK / out
    path.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(path))
    return path


def test_xor_kit_cell_without_boundary_is_an_error(real_cell):
    """A stand-in kit GDS: the kit's cells, and2_1's prBoundary removed (before, such a cell
    was left out of the comparison)."""
    kit = _edited(kit_gds(), "kit_no_boundary.gds",
                  lambda ly: ly.cell("sg13g2_and2_1").shapes(ly.layer(*L_BOUNDARY)).clear())
    with pytest.raises(ValueError, match="kit cell sg13g2_and2_1 .* has no prBoundary"):
        xor_against_kit(real_cell.gds, real_cell.name, kit=kit)


def test_xor_kit_without_cells_is_an_error(real_cell):
    ly = kdb.Layout()
    ly.dbu = DBU_UM
    WORK.mkdir(parents=True, exist_ok=True)
    ly.write(str(WORK / "kit_empty.gds"))
    with pytest.raises(ValueError, match="holds no cell"):
        xor_against_kit(real_cell.gds, real_cell.name, kit=WORK / "kit_empty.gds")


def test_xor_gds_without_our_cell_is_an_error(real_cell):
    with pytest.raises(KeyError, match="asdc_nocell not in"):
        xor_against_kit(real_cell.gds, "asdc_nocell")


def test_xor_our_cell_emptied_is_an_error(real_cell):
    """Our cell with every shape but its prBoundary removed: nothing to compare."""
    def empty(ly):
        c = ly.cell(real_cell.name)
        for li in ly.layer_indexes():
            if ly.get_info(li).layer != L_BOUNDARY[0]:
                c.shapes(li).clear()
    gds = _edited(real_cell.gds, "emptied.gds", empty)
    with pytest.raises(ValueError, match="has no Activ, GatPoly, Metal1 shapes"):
        xor_against_kit(gds, real_cell.name)
