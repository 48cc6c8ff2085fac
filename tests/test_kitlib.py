"""asdlib.char.kitlib: the kit's Liberty read into single-state arcs (no simulator).

On small made-up Liberty text: the sensitising states of and/nand/xor/a21oi/mux-style functions
(in the kit's and the other Liberty spellings), `when` conditions and each of their errors, and
kit_arcs' rules (a `when` group whose sense contradicts the function, a state without a `when`
group, a missing table or differing indices fail; a non_unate default group is skipped; a `when`
leaving out a pin that sensitisation fixes, and a unate default group with no `when` groups, are
read as the kit writes them). Then on the kit's own Liberty at tt and ss: every cell the single-
rail bench re-simulates gives one arc with 7x7 tables for each (input, sensitising state)."""
import pytest

from asdlib.char import libread
from asdlib.char.kitlib import (KitLibError, kit_arcs, kit_liberty, pin_capacitances,
                                sensitising_states, when_state)

I1 = "0.01, 0.1, 1.0"
I2 = "0.001, 0.01, 0.1"


# --- functions -----------------------------------------------------------------------------------
@pytest.mark.parametrize("function", ["(A*B)", "A&B", "A B", "(A&B)"])
def test_and_states(function):
    assert sensitising_states(function, ["A", "B"], "A") == [{"B": 1}]
    assert sensitising_states(function, ["A", "B"], "B") == [{"A": 1}]


@pytest.mark.parametrize("function", ["!(A*B)", "(A*B)'", "!A|!B", "A'+B'"])
def test_nand_states(function):
    assert sensitising_states(function, ["A", "B"], "A") == [{"B": 1}]


@pytest.mark.parametrize("function", ["(A^B)", "!(A^B)", "A^B^0", "(A*!B)+(!A*B)"])
def test_xor_states(function):
    assert sensitising_states(function, ["A", "B"], "A") == [{"B": 0}, {"B": 1}]
    assert sensitising_states(function, ["A", "B"], "B") == [{"A": 0}, {"A": 1}]


def test_a21oi_states():
    f, pins = "!((A1*A2)+B1)", ["A1", "A2", "B1"]
    assert sensitising_states(f, pins, "A1") == [{"A2": 1, "B1": 0}]
    assert sensitising_states(f, pins, "A2") == [{"A1": 1, "B1": 0}]
    # side pins in pins order, binary counting (the first pin the most significant)
    assert sensitising_states(f, pins, "B1") == [{"A1": 0, "A2": 0}, {"A1": 0, "A2": 1},
                                                 {"A1": 1, "A2": 0}]


def test_mux_states():
    f, pins = "(!S*A0)+(S*A1)", ["A0", "A1", "S"]
    assert sensitising_states(f, pins, "A0") == [{"A1": 0, "S": 0}, {"A1": 1, "S": 0}]
    assert sensitising_states(f, pins, "S") == [{"A0": 0, "A1": 1}, {"A0": 1, "A1": 0}]


def test_precedence():
    # Liberty: inversion, then ^, then AND, then OR: A+B*C is A+(B*C); A*B^C is A*(B^C)
    assert sensitising_states("A+B*C", ["A", "B", "C"], "A") == [
        {"B": 0, "C": 0}, {"B": 0, "C": 1}, {"B": 1, "C": 0}]
    assert sensitising_states("A*B^C", ["A", "B", "C"], "A") == [
        {"B": 0, "C": 1}, {"B": 1, "C": 0}]
    assert sensitising_states("!A*B", ["A", "B"], "A") == [{"B": 1}]


def test_constant_and_unused_pin():
    assert sensitising_states("1", ["A"], "A") == []
    assert sensitising_states("A", ["A", "B"], "B") == []


@pytest.mark.parametrize("function", ["(A*B", "A*", "A**B", "A # B", "", "__import__('os')"])
def test_bad_function(function):
    with pytest.raises(KitLibError):
        sensitising_states(function, ["A", "B"], "A")


def test_function_unknown_pin():
    with pytest.raises(KitLibError, match="IQ"):
        sensitising_states("IQ", ["D", "GATE"], "D")
    with pytest.raises(KitLibError, match="not one of the pins"):
        sensitising_states("A", ["A"], "B")


# --- when ----------------------------------------------------------------------------------------
@pytest.mark.parametrize("when, side, state", [
    ("!B", ["B"], {"B": 0}),
    ("B", ["B"], {"B": 1}),
    ("A1&!A2", ["A1", "A2"], {"A1": 1, "A2": 0}),
    ("(A1 * !A2)", ["A1", "A2"], {"A1": 1, "A2": 0}),
    ("!A2&A1", ["A1", "A2"], {"A1": 1, "A2": 0}),
    ("(A2 * B1 * !B2 * !C1)", ["A2", "B1", "B2", "C1"], {"A2": 1, "B1": 1, "B2": 0, "C1": 0}),
    ("A & A & !!B", ["A", "B"], {"A": 1, "B": 1}),
])
def test_when_state(when, side, state):
    got = when_state(when, side)
    assert got == state and list(got) == side


@pytest.mark.parametrize("when, side, message", [
    ("!C", ["B"], "names C"),                      # unknown pin
    ("A1", ["A1", "A2"], r"leaves \['A2'\]"),      # a side pin unassigned
    ("A|B", ["A", "B"], "not a conjunction"),
    ("!(A&B)", ["A", "B"], "not a conjunction"),
    ("A^B", ["A", "B"], "not a conjunction"),
    ("A&1", ["A"], "not a conjunction"),
    ("A&!A", ["A"], "both values"),
    ("(A&", ["A"], "cannot read"),
])
def test_when_state_errors(when, side, message):
    with pytest.raises(KitLibError, match=message):
        when_state(when, side)


def test_kitliberror_is_valueerror():
    assert issubclass(KitLibError, ValueError)


# --- made-up Liberty ----------------------------------------------------------------------------
def _table(kind, base, i1=I1, i2=I2):
    rows = ", ".join(f'"{base + r:g}, {base + r + 0.1:g}, {base + r + 0.2:g}"' for r in range(3))
    return f'{kind} (T3) {{ index_1 ("{i1}"); index_2 ("{i2}"); values ({rows}); }}'


def _timing(related, sense, base, when=None, drop=(), **indices):
    tables = " ".join(_table(k, base + n / 10, **indices.get(k, {}))
                      for n, k in enumerate(("cell_rise", "rise_transition", "cell_fall",
                                             "fall_transition")) if k not in drop)
    w = f'when : "{when}";' if when else ""
    return (f'timing () {{ related_pin : "{related}"; timing_sense : {sense}; '
            f'timing_type : combinational; {w} {tables} }}')


def _lib(function, inputs, timings, out="X"):
    pins = " ".join(f'pin ({p}) {{ direction : input; capacitance : 0.00{n + 1}; }}'
                    for n, p in enumerate(inputs))
    text = f"""library (made_up) {{
      cell ("made_up_1") {{
        pg_pin (VDD) {{ pg_type : primary_power; }}
        {pins}
        pin ({out}) {{ direction : output; function : "{function}"; {" ".join(timings)} }}
      }}
    }}"""
    return libread.parse(text)


def _xor(sense_b="negative_unate", default=True, when_b=True):
    t = [_timing("A", "positive_unate", 10, "!B"), _timing("A", "negative_unate", 20, "B"),
         _timing("B", "positive_unate", 30, "!A"),
         _timing("B", sense_b, 40, "A") if when_b else ""]
    if default:
        t += [_timing("A", "non_unate", 50), _timing("B", "non_unate", 60)]
    return _lib("(A^B)", ["A", "B"], t)


def test_xor_cell_arcs_default_skipped():
    arcs = kit_arcs(_xor(), "made_up_1")
    assert [(a["pin"], a["side"], a["sense"], a["when"]) for a in arcs] == [
        ("A", {"B": 0}, "positive_unate", "!B"), ("A", {"B": 1}, "negative_unate", "B"),
        ("B", {"A": 0}, "positive_unate", "!A"), ("B", {"A": 1}, "negative_unate", "A")]
    # each arc has its own group's tables, none the non_unate default's (bases 50, 60)
    assert [a["tables"]["cell_rise"][0][0] for a in arcs] == [10, 20, 30, 40]
    a = arcs[0]
    assert a["cell"] == "made_up_1" and a["out"] == "X"
    assert a["index_1"] == [0.01, 0.1, 1.0] and a["index_2"] == [0.001, 0.01, 0.1]
    assert a["tables"]["fall_transition"] == [[10.3, 10.4, 10.5], [11.3, 11.4, 11.5],
                                              [12.3, 12.4, 12.5]]
    assert set(a["tables"]) == {"cell_rise", "rise_transition", "cell_fall", "fall_transition"}


def test_when_sense_contradicting_function_fails():
    with pytest.raises(KitLibError, match=r"made_up_1 B -> X: when 'A' is positive_unate"):
        kit_arcs(_xor(sense_b="positive_unate"), "made_up_1")


def test_missing_when_state_fails():
    # B's default group is non_unate (skipped) and no group gives B's state A = 1
    with pytest.raises(KitLibError, match=r"made_up_1 B -> X: no when group .*'A': 1"):
        kit_arcs(_xor(when_b=False), "made_up_1")


def test_when_not_sensitising_fails():
    lib = _lib("(A*B)", ["A", "B"], [_timing("A", "positive_unate", 1, "!B")])
    with pytest.raises(KitLibError, match="not a sensitising state"):
        kit_arcs(lib, "made_up_1")


def test_when_unknown_pin_fails_with_cell_and_pin():
    lib = _lib("(A*B)", ["A", "B"], [_timing("A", "positive_unate", 1, "C")])
    with pytest.raises(KitLibError, match="made_up_1 A -> X: when 'C' names C"):
        kit_arcs(lib, "made_up_1")


def test_single_state_default_used_and_sense_checked():
    lib = _lib("!((A1*A2)+B1)", ["A1", "A2", "B1"], [
        _timing("A1", "negative_unate", 1), _timing("A2", "negative_unate", 2),
        _timing("B1", "negative_unate", 3, "(!A1 * !A2)"),
        _timing("B1", "negative_unate", 4, "(!A1 * A2)"),
        _timing("B1", "negative_unate", 5, "(A1 * !A2)"), _timing("B1", "negative_unate", 6)])
    arcs = kit_arcs(lib, "made_up_1")
    assert [(a["pin"], a["side"], a["when"], a["tables"]["cell_rise"][0][0]) for a in arcs] == [
        ("A1", {"A2": 1, "B1": 0}, "", 1), ("A2", {"A1": 1, "B1": 0}, "", 2),
        ("B1", {"A1": 0, "A2": 0}, "(!A1 * !A2)", 3), ("B1", {"A1": 0, "A2": 1}, "(!A1 * A2)", 4),
        ("B1", {"A1": 1, "A2": 0}, "(A1 * !A2)", 5)]
    bad = _lib("(A*B)", ["A", "B"], [_timing("A", "negative_unate", 1),
                                     _timing("B", "positive_unate", 2)])
    with pytest.raises(KitLibError, match="A -> X: is negative_unate"):
        kit_arcs(bad, "made_up_1")


def test_partial_when_completed_by_sensitisation():
    # the kit's a21o: A1 `when : "!B1"` (A2 = 1 follows) beside a default group; the when wins
    lib = _lib("((A1*A2)+B1)", ["A1", "A2", "B1"], [
        _timing("A1", "positive_unate", 1, "!B1"), _timing("A1", "positive_unate", 9),
        _timing("A2", "positive_unate", 2, "!B1"), _timing("A2", "positive_unate", 8),
        _timing("B1", "positive_unate", 3, "(A1 * !A2)"),
        _timing("B1", "positive_unate", 4, "(!A1 * A2)"),
        _timing("B1", "positive_unate", 5, "(!A1 * !A2)")])
    arcs = kit_arcs(lib, "made_up_1")
    assert [(a["pin"], a["side"], a["when"], a["tables"]["cell_rise"][0][0]) for a in arcs][:2] \
        == [("A1", {"A2": 1, "B1": 0}, "!B1", 1), ("A2", {"A1": 1, "B1": 0}, "!B1", 2)]
    assert [a["side"] for a in arcs[2:]] == [{"A1": 0, "A2": 0}, {"A1": 0, "A2": 1},
                                             {"A1": 1, "A2": 0}]


def test_partial_when_fitting_several_states_fails():
    lib = _lib("(!S*A0)+(S*A1)", ["A0", "A1", "S"], [_timing("A0", "positive_unate", 1, "!S")])
    with pytest.raises(KitLibError, match="fits 2 sensitising states"):
        kit_arcs(lib, "made_up_1")


def test_unate_default_without_when_groups_gives_every_state():
    lib = _lib("(!S*A0)+(S*A1)", ["A0", "A1", "S"], [
        _timing("A0", "positive_unate", 1), _timing("A1", "positive_unate", 2),
        _timing("S", "positive_unate", 3, "(!A0 * A1)"),
        _timing("S", "non_unate", 4),
        _timing("S", "negative_unate", 5, "(A0 * !A1)")])
    arcs = kit_arcs(lib, "made_up_1")
    assert [(a["pin"], a["side"], a["sense"], a["when"], a["tables"]["cell_rise"][0][0])
            for a in arcs] == [
        ("A0", {"A1": 0, "S": 0}, "positive_unate", "", 1),
        ("A0", {"A1": 1, "S": 0}, "positive_unate", "", 1),
        ("A1", {"A0": 0, "S": 1}, "positive_unate", "", 2),
        ("A1", {"A0": 1, "S": 1}, "positive_unate", "", 2),
        ("S", {"A0": 0, "A1": 1}, "positive_unate", "(!A0 * A1)", 3),
        ("S", {"A0": 1, "A1": 0}, "negative_unate", "(A0 * !A1)", 5)]


def test_non_unate_default_without_when_groups_fails():
    lib = _lib("(A^B)", ["A", "B"], [_timing("A", "non_unate", 1), _timing("B", "non_unate", 2)])
    with pytest.raises(KitLibError, match="no when group"):
        kit_arcs(lib, "made_up_1")


@pytest.mark.parametrize("kind", ["cell_rise", "rise_transition", "cell_fall",
                                  "fall_transition"])
def test_table_missing_fails(kind):
    lib = _lib("(A*B)", ["A", "B"], [_timing("A", "positive_unate", 1, drop=(kind,)),
                                     _timing("B", "positive_unate", 2)])
    with pytest.raises(KitLibError, match=f"made_up_1 A -> X: no {kind} table"):
        kit_arcs(lib, "made_up_1")


def test_differing_indices_fail():
    lib = _lib("(A*B)", ["A", "B"], [
        _timing("A", "positive_unate", 1),
        _timing("B", "positive_unate", 2, cell_fall={"i2": "0.002, 0.01, 0.1"})])
    with pytest.raises(KitLibError, match="B -> X: cell_fall indices differ"):
        kit_arcs(lib, "made_up_1")


def test_cell_without_arc_fails():
    with pytest.raises(KitLibError, match="no combinational unate arc"):
        kit_arcs(_lib("(A*B)", ["A", "B"], []), "made_up_1")
    with pytest.raises(KitLibError, match="no such cell"):
        kit_arcs(_xor(), "nokit_and2_1")


def test_pin_capacitances():
    assert pin_capacitances(_xor(), "made_up_1") == {"A": 0.001, "B": 0.002}


# --- the kit's Liberty ---------------------------------------------------------------------------
KIT_CELLS = ["inv_1", "nand2_1", "and2_1", "or2_1", "xor2_1", "xnor2_1", "a21oi_1", "a21o_1",
             "buf_1", "buf_2", "mux2_1"]
_LIBS = {}


def _kit(corner):
    if corner not in _LIBS:
        _LIBS[corner] = libread.read(kit_liberty(corner))
    return _LIBS[corner]


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_kit_liberty_thresholds(corner):
    path = kit_liberty(corner)
    assert path.name.startswith("sg13g2_stdcell_") and path.is_file()
    a = _kit(corner).attrs
    for edge in ("rise", "fall"):
        assert float(a[f"input_threshold_pct_{edge}"]) == 50
        assert float(a[f"output_threshold_pct_{edge}"]) == 50
        assert float(a[f"slew_lower_threshold_pct_{edge}"]) == 20
        assert float(a[f"slew_upper_threshold_pct_{edge}"]) == 80
    assert float(a["slew_derate_from_library"]) == 1


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("cell", [f"sg13g2_{c}" for c in KIT_CELLS])
def test_kit_cell_arcs(corner, cell):
    lib = _kit(corner)
    arcs = kit_arcs(lib, cell)
    c = lib.find("cell", cell)[0]
    inputs = [p.args[0] for p in c.find("pin") if p.attrs.get("direction") == "input"]
    (out,) = [p for p in c.find("pin") if p.attrs.get("direction") == "output"]
    assert set(pin_capacitances(lib, cell)) == set(inputs)
    assert all(0 < v < 0.02 for v in pin_capacitances(lib, cell).values())
    assert {a["pin"] for a in arcs} == set(inputs)
    expected = [(p, s) for p in inputs
                for s in sensitising_states(out.attrs["function"], inputs, p)]
    assert [(a["pin"], a["side"]) for a in arcs] == expected
    for a in arcs:
        assert a["cell"] == cell and a["out"] == out.args[0]
        assert a["sense"] in ("positive_unate", "negative_unate")
        assert len(a["index_1"]) == 7 and len(a["index_2"]) == 7
        for rows in a["tables"].values():
            assert len(rows) == 7 and all(len(r) == 7 for r in rows)
            assert all(v > 0 for r in rows for v in r)
