"""Abutment array of the real cell with kit cells and itself (DRC clean), and a damaged copy
whose Metal1 reaches 0.05 um from its edge: clean alone, but the array DRC must fail. An array
of no cell of ours, a layout without the cell and an empty cell (no prBoundary) are errors."""
import klayout.db as kdb
import pytest

from asdlib.signoff.abut import build_array, check_array
from asdlib.template import DBU_UM
from asdlib.signoff.drc import format_result, run_drc
from cases.physical_damage import edge_stub, real_cell  # noqa: F401  (fixture)
from conftest import WORK_ROOT

WORK = WORK_ROOT / "test_abut"    # arrays and DRC runs (not make's build/abut, build/drc)


def test_abut_array_clean(real_cell):
    """The undamaged twin of the damaged array below: clean.
    Independent of `make drc`'s abutment array (abut.ok): a one-cell array, whose second row
    puts the cell across the shared VDD rail from its own copies, where the array of every
    cell puts other cells."""
    r = check_array([real_cell.name], name="abut_test", gds={real_cell.name: real_cell.gds},
                    run_dir=WORK / "real")
    print(format_result(r))
    assert r.clean, format_result(r)


def test_abut_fails_on_metal1_at_cell_edge(real_cell):
    gds, what = edge_stub(real_cell)
    alone = run_drc(gds, top=real_cell.name, run_dir=WORK / "damaged_cell")
    assert alone.clean, "recipe must stay clean alone:\n" + format_result(alone)
    r = check_array([real_cell.name], name="abut_damaged", gds={real_cell.name: gds},
                    run_dir=WORK / "damaged")
    print(what, "\n", format_result(r))
    assert r.counts.get("M1.b", 0) >= 1, format_result(r)


def _layout(name: str, cell: str):
    """A GDS holding one empty cell `cell`."""
    ly = kdb.Layout()
    ly.dbu = DBU_UM
    ly.create_cell(cell)
    out = WORK / "inputs" / f"{name}.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return out


def test_abut_array_of_no_cell_is_an_error():
    with pytest.raises(ValueError, match="no cell of ours"):
        build_array([], name="abut_none", out=WORK / "none" / "abut_none.gds")


def test_abut_layout_without_the_cell_is_an_error(real_cell):
    gds = _layout("other_cell", "other")
    with pytest.raises(KeyError, match=f"top cell {real_cell.name} not in"):
        build_array([real_cell.name], name="abut_missing", gds={real_cell.name: gds},
                    out=WORK / "missing" / "abut_missing.gds")


def test_abut_empty_cell_is_an_error(real_cell):
    gds = _layout("empty", real_cell.name)
    with pytest.raises(ValueError, match=f"{real_cell.name} has no prBoundary"):
        build_array([real_cell.name], name="abut_empty", gds={real_cell.name: gds},
                    out=WORK / "empty" / "abut_empty.gds")
