"""The arcs of an ASDDL cell of stages in series (asdd_fasum_1: W = A ^ B inside, Y = W ^ C):
Y_T is paired on the inner W, so A or B returning to null nulls it only where W goes null
with it (asdlib.char.dualrail.null_sides); the characteriser measures a fall only in those
side states (asdlib.char.bench.point_tables) and takes each fall entry's worst over them alone
(worst_tables), each rise entry's over every side. Pure functions: no simulation here."""
import pytest

from asdlib.cells import CELLS
from asdlib.char import bench, ngspice
from asdlib.char.dualrail import arcs, null_sides, settled

SUM = CELLS["asdd_fasum_1"]


def _arc(cell, pin, out):
    return next(a for a in arcs(CELLS[cell]) if a["pin"] == pin and a["out"] == out)


@pytest.mark.parametrize("pin, out, nulls", [
    ("A_T", "Y_T", [{"B": 0, "C": 0}]),      # W = 1: W_T (paired on A) nulls with A
    ("A_F", "Y_T", [{"B": 1, "C": 0}]),
    ("B_T", "Y_T", [{"A": 1, "C": 1}]),      # W = 0: W_F (paired on B) nulls with B
    ("B_F", "Y_T", [{"A": 0, "C": 1}]),
])
def test_inner_pair_nulls_only_where_w_goes_null(pin, out, nulls):
    a = _arc("asdd_fasum_1", pin, out)
    assert a.get("kind", "combinational") == "combinational"
    assert len(a["sides"]) == 2 and a["null_sides"] == nulls


def test_plain_asdd_arcs_keep_every_side():
    """A one-stage ASDDL cell: its pair input nulls the rail in every side state (no
    null_sides key, the arcs as before); its other inputs' arcs only evaluate."""
    for cell, spec in CELLS.items():
        if spec.style == "asdd" and not spec.stages:
            for a in arcs(spec):
                assert "null_sides" not in a, (cell, a["pin"], a["out"])
    assert all(a.get("kind") == "combinational_rise" for a in arcs(SUM)
               if a["out"] == "Y_F" and a["pin"][0] in "AB")


def test_settled_holds_w_while_its_pair_input_is_valid():
    """W = 0 (A = B = 1), Y = 1 with C = 1: A leaving keeps W_F (paired on B), so Y_T holds;
    B leaving then nulls W and Y_T."""
    s1 = settled(SUM, {"A": 1, "B": 1, "C": 1})
    assert s1 == {"W": (0, 1), "Y": (1, 0)}
    s2 = settled(SUM, {"A": None, "B": 1, "C": 1}, s1)
    assert s2 == {"W": (0, 1), "Y": (1, 0)}
    s3 = settled(SUM, {"A": None, "B": None, "C": 1}, s2)
    assert s3 == {"W": (0, 0), "Y": (0, 0)}


def test_an_arc_whose_input_never_nulls_stops(monkeypatch):
    """C never nulls Y_T (Y_T is paired on W): its null_sides are empty; and an arc marked
    combinational with no nulling side is an error in arcs(), never an arc whose fall tables
    stay empty (here: null_sides made to find none)."""
    a = dict(_arc("asdd_fasum_1", "C_T", "Y_T"), kind="combinational")
    assert null_sides(SUM, a) == []
    from asdlib.char import dualrail
    monkeypatch.setattr(dualrail, "null_sides", lambda spec, arc: [])
    with pytest.raises(ValueError, match="no side state"):
        dualrail.arcs(SUM)


def test_point_tables_drop_the_fall_where_the_rail_holds():
    a = _arc("asdd_fasum_1", "A_T", "Y_T")
    assert bench.point_tables(a, {"B": 0, "C": 0}) == bench.ARC_TABLES["combinational"]
    assert bench.point_tables(a, {"B": 1, "C": 1}) == ("cell_rise", "rise_transition")


@pytest.mark.parametrize("order", [0, 1], ids=["null_side_first", "holding_side_first"])
def test_worst_tables_fall_from_null_sides_rise_from_all(order):
    """Unequal values in both orders: the rise entry is the larger over both sides; the fall
    entry is the nulling side's even where the holding side's (never measured) is given
    larger; min in max's place fails."""
    a = _arc("asdd_fasum_1", "A_T", "Y_T")
    null, hold = {"B": 0, "C": 0}, {"B": 1, "C": 1}
    pts = [(null, {"cell_rise": 0.10, "rise_transition": 0.05, "cell_fall": 0.20, "fall_transition": 0.07}),
           (hold, {"cell_rise": 0.30, "rise_transition": 0.04, "cell_fall": 9.0, "fall_transition": 9.0})]
    if order:
        pts = pts[::-1]
    sides = [s for s, _ in pts]
    got = [v for _, v in pts]
    tabs = bench.worst_tables(got, [(0, 0, 0), (1, 0, 0)], sides, "combinational", 1, 1, a, "t")
    assert tabs["cell_rise"] == [[0.30]] and tabs["rise_transition"] == [[0.05]]
    assert tabs["cell_fall"] == [[0.20]] and tabs["fall_transition"] == [[0.07]]


def test_checked_fails_a_nulling_point_without_its_fall():
    a = _arc("asdd_fasum_1", "A_T", "Y_T")
    pts = [({"B": 0, "C": 0}, 0.1, 0.01), ({"B": 1, "C": 1}, 0.1, 0.01)]
    rise = {"cell_rise": 0.1, "rise_transition": 0.05}
    assert bench.checked([dict(rise, cell_fall=0.2, fall_transition=0.1), rise], pts, a, "t")
    with pytest.raises(ngspice.SimError, match="cell_fall"):
        bench.checked([rise, rise], pts, a, "t")
