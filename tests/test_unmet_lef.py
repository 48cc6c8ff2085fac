"""The LEF check over the library's whole LEF (asdlib.unmet.check_pins, part of `make
unmet-check` and tests/test_unmet.py): on the built LEF (equal to the committed lib/ LEF,
tests/test_views_committed.py) every cell passes; a copy with ONE macro damaged
(tests/cases/lef_library_damage.py: SIZE off the prBoundary, a pin removed, a pin moved off its
Metal1, the text cut inside the macro) fails naming that cell and no other; a missing LEF fails.
The damaged cell is the first and, in a second case, the last of the Makefile's CELLS (the cut:
the last only, as it loses every macro after it; a file cut off fails every cell's check)."""
import pytest

from asdlib import BUILD
from asdlib import unmet as U
from cases import lef_library_damage as D
from conftest import WORK_ROOT, make_targets

LEF = BUILD / "lib" / "whetra_asd.lef"
WORK = WORK_ROOT / "test_unmet_lef"
CELLS = U.makefile_vars("CELLS")["CELLS"].split()


@pytest.fixture(scope="module")
def lef_text():
    """The built LEF and every cell's GDS, made by one make run."""
    make_targets(LEF, *(BUILD / "gds" / f"{c}.gds" for c in CELLS))
    return LEF.read_text()


def test_built_lef_passes_every_cell(lef_text):
    items = U.check_pins(dict(cells=CELLS, lef=LEF))
    assert [i.what for i in items] == CELLS


DAMAGES = {
    "size": (lambda t, c, p: D.size(t, c), "SIZE"),
    "pin_gone": (D.pin_gone, "has no LEF pin"),
    "off_metal": (D.off_metal, "not on the Metal1"),
    "cut": (lambda t, c, p: D.cut(t, c), "END LIBRARY"),
}
# the cut loses every macro after the damaged one and the file's end: it is planted in the last
# cell only, and every cell's check reports the file cut off
CASES = [(d, w) for d in sorted(DAMAGES) for w in ((-1,) if d == "cut" else (0, -1))]


@pytest.mark.parametrize("damage, where", CASES)
def test_one_damaged_macro_fails_alone(lef_text, damage, where):
    from asdlib.cells import CELLS as SPECS
    cell = CELLS[where]
    pin = SPECS[cell].input_pins[0]
    fn, says = DAMAGES[damage]
    bad = WORK / f"{damage}_{cell}" / "whetra_asd.lef"
    bad.parent.mkdir(parents=True, exist_ok=True)
    bad.write_text(fn(lef_text, cell, pin))
    assert bad.read_text() != lef_text
    with pytest.raises(U.LefError) as e:
        U.check_pins(dict(cells=CELLS, lef=bad))
    faults = [l.strip() for l in str(e.value).splitlines()[1:]]
    if damage == "cut":
        assert {f.split(":")[0] for f in faults} == set(CELLS), faults
    else:
        assert faults and all(f.startswith(f"{cell}: ") for f in faults), faults
    assert any(f.startswith(f"{cell}: ") and says in f for f in faults), faults


def test_missing_lef_fails(lef_text):
    with pytest.raises(U.LefError, match="no LEF"):
        U.check_pins(dict(cells=CELLS, lef=WORK / "absent.lef"))
