"""The cells listed as not signed off (docs/unmet.md, read by asdlib/unmet_cells.py): each is a cell the library plans
(asdlib.cells knows it, the sweep lists it, or asdlib.unmet requires it beyond the catalogue:
REQUIRED_BEYOND_CATALOGUE) and none is in the Makefile's CELLS, which `make`
signs off; the helper the generators use returns a listed unbuilt cell and refuses an unlisted
one, naming it."""
import pytest

from asdlib import unmet_cells
from asdlib.cells import CELLS
from asdlib.sweep import SWEEP_CELLS
from asdlib.unmet import REQUIRED_BEYOND_CATALOGUE
from asdlib.unmet_cells import NOT_SIGNED_OFF, NotBuiltError, not_signed_off, unbuilt
from conftest import makefile_cells


def test_listed_cells_are_planned_and_not_built():
    built = makefile_cells()
    assert len(built) > 10, built
    for c in NOT_SIGNED_OFF:
        assert c in CELLS or c in SWEEP_CELLS or c in REQUIRED_BEYOND_CATALOGUE, c
        assert c not in built, f"{c} is in the Makefile's CELLS: take it off the not-signed-off list"
    assert not_signed_off() == set(NOT_SIGNED_OFF)


def test_unbuilt_returns_listed_and_refuses_others(monkeypatch):
    """With a cell listed (planted: every planned cell is built now, so the real list is
    empty) unbuilt returns it; an unlisted unbuilt cell is refused by name."""
    listed = "asdd_fasum_1"
    monkeypatch.setattr(unmet_cells, "NOT_SIGNED_OFF", (listed,))
    assert unbuilt(["asdc_and2_1", listed], ["asdc_and2_1"], "a report") == [listed]
    assert unbuilt(["asdc_and2_1"], ["asdc_and2_1"], "a report") == []
    with pytest.raises(NotBuiltError, match="a report needs asdc_xor2_1: not built"):
        unbuilt(["asdc_and2_1", "asdc_xor2_1", listed], ["asdc_and2_1"], "a report")
    with pytest.raises(NotBuiltError, match=f"needs {listed}"):
        unbuilt([listed], [], "a report", listed=())
