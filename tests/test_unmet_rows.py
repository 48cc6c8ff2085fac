"""Two required items of the list of figures not yet met (asdlib/unmet.py, docs/unmet.md) that
are neither built nor run: the ASDDL buffer in two drives (REQUIRED_BEYOND_CATALOGUE: the ASDDL
release has the ASD-CMOS set's functions, whose buffer has two drives) and each multiplier's
ngspice run at the slow corner (SPICE_SS_FIGURE: demo/mult4/spice.py runs tt only). Each is a
row with its reason; the committed list without the row fails the check; a multiplier report
with an ss run that has no wrong vector meets the figure, one wrong vector or no run does not."""
import json

import pytest

from asdlib import unmet as U
from asdlib.cells import CELLS

BUFFERS = ("asdd_buf_1", "asdd_buf_2")


def _list_of(tmp_path, items, without=None):
    """The committed list's rows of these items' checks (a row of another check would be one
    these items do not produce), less the row `without`, written in tmp_path."""
    keys = {i.key for i in items}
    rows = [r for r in U.read_list(U.LIST)[1] if r[:2] in keys and r[:2] != without]
    out = tmp_path / "unmet.md"
    out.write_text(U.render([U.Item(*r[:4], None, r[4]) for r in rows]))
    return out


@pytest.fixture(scope="module")
def cell_items():
    return U.measure(checks=["cells"])


def test_asddl_buffers_are_required_and_not_signed_off(cell_items):
    assert set(BUFFERS) <= U.required_cells() and not set(BUFFERS) & set(CELLS)
    assert set(BUFFERS) <= U.not_signed_off()
    for c in BUFFERS:
        i = next(i for i in cell_items if i.what == c)
        assert i.figure == U.SIGNED_OFF_FIGURE and i.met is False
        assert i.value.startswith(f"not in asdlib/cells.py ({U.REQUIRED_BEYOND_CATALOGUE[c]})")
        assert "no schematic, no CDL, no sizing, no layout plan" in i.value


@pytest.mark.parametrize("cell", BUFFERS)
def test_asddl_buffer_row_dropped_fails(cell_items, tmp_path, cell):
    assert (cell, U.SIGNED_OFF_FIGURE) in {r[:2] for r in U.read_list(U.LIST)[1]}
    assert U.compare(cell_items, _list_of(tmp_path, cell_items)) == []
    errs = U.compare(cell_items, _list_of(tmp_path, cell_items, (cell, U.SIGNED_OFF_FIGURE)))
    assert len(errs) == 1 and errs[0].startswith(f"{cell}, {U.SIGNED_OFF_FIGURE}: unmet"), errs


def _mult(tmp_path, edit):
    """The multiplier checks on copies of the committed reports, mult4's edited."""
    for w in U.MULT_WIDTHS_REQUIRED:
        if U.mult_json(w).is_file():
            d = json.loads(U.mult_json(w).read_text())
            U.mult_json(w, tmp_path).write_text(json.dumps(edit(d) if w == 4 else d))
    return U.measure(checks=["multipliers"], reports=tmp_path)


def test_ss_spice_runs_are_rows(tmp_path):
    """Every built multiplier's ss run is not measured and listed; the list without mult4's
    row fails naming it, alone."""
    mult = _mult(tmp_path, lambda d: d)
    ss = [i for i in mult if i.figure == U.SPICE_SS_FIGURE]
    built = [int(w) for w in U.makefile_vars("MULT_WIDTHS")["MULT_WIDTHS"].split()]
    assert [i.what for i in ss] == [U.mult_what(w) for w in U.MULT_WIDTHS_REQUIRED
                                    if w in built and U.mult_json(w).is_file()]
    assert all(i.met is False and i.value == U.SPICE_SS_MISSING for i in ss)
    assert U.compare(mult, _list_of(tmp_path, mult)) == []
    key = (U.mult_what(4), U.SPICE_SS_FIGURE)
    errs = U.compare(mult, _list_of(tmp_path, mult, key))
    assert errs == [f"{key[0]}, {key[1]}: unmet ({U.SPICE_SS_MISSING}, target run, every vector "
                    "right) and not listed"], errs


@pytest.mark.parametrize("errors, met", [(0, True), (1, False)])
def test_ss_spice_run_judged_like_tt(tmp_path, errors, met):
    """A report with an ss run: no wrong vector meets the figure (its row must then go), one
    wrong vector does not (the value is then the run's, not 'not measured')."""
    mult = _mult(tmp_path, lambda d: dict(d, spice_ss=dict(d["spice_tt"], errors=errors)))
    i = next(i for i in mult if i.key == (U.mult_what(4), U.SPICE_SS_FIGURE))
    assert i.met is met
    assert i.value.startswith(f"{errors} wrong vectors, evaluation ")
    errs = U.compare(mult, _list_of(tmp_path, mult))
    assert [e for e in errs if e.startswith(f"{i.what}, {i.figure}: ")] == errs and len(errs) == 1, errs
