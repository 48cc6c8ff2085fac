"""asdlib.char.speed, the study behind docs/reports/char_speed.md, on made-up inputs (its
simulations are the benches the other tests run): the largest difference from the reference
is the largest, whichever order the entries or the arcs come in; a table missing from the
compared side fails; the report refuses two cost runs of different corners, cells or
workers, and a timing file it cannot read; the sample arcs each have one sensitising state.
The sensitivity study: every capacitor of a netlist scaled (a negative one too) and no other
line; a netlist without capacitors or with one it cannot read fails; every timing table of a
Liberty read; the largest move per table kind in either order; a table missing fails; the
report's rows.
"""
import pytest

from asdlib.char import speed as S

REF = {"cell_rise": [[1.0, 2.0], [4.0, 5.0]]}


def test_worst_difference_is_the_largest_in_either_order():
    small = {"cell_rise": [[1.01, 2.0], [4.0, 5.0]]}          # 1 % at [0][0]
    large = {"cell_rise": [[1.0, 2.0], [4.0, 5.5]]}           # 10 % at [1][1]
    both = {"cell_rise": [[1.01, 2.0], [4.0, 5.5]]}
    d, where = S.worst_difference(both, REF, "x")["cell_rise"]
    assert d == pytest.approx(0.1) and where == "x [1][1]"
    both_rev = {"cell_rise": [[1.1, 2.0], [4.0, 5.05]]}        # the large one first
    d, where = S.worst_difference(both_rev, REF, "x")["cell_rise"]
    assert d == pytest.approx(0.1) and where == "x [0][0]"
    for first, second in ((small, large), (large, small)):
        acc = S.merge_worst({}, S.worst_difference(first, REF, "first"))
        acc = S.merge_worst(acc, S.worst_difference(second, REF, "second"))
        assert acc["cell_rise"][0] == pytest.approx(0.1)
        assert acc["cell_rise"][1].startswith("first" if first is large else "second")


def test_a_table_missing_fails():
    with pytest.raises(S.SpeedError, match="no cell_rise table"):
        S.worst_difference({}, REF, "x")


def cost(**kw):
    base = dict(tag="t", corner="tt", cells=["a"], workers=2, values=100, core_s=50.0,
                core_s_per_value=0.5, wall_s=30.0)
    return dict(base, **kw)


@pytest.mark.parametrize("field, value", [("corner", "ss"), ("cells", ["b"]), ("workers", 3)])
def test_the_report_compares_like_with_like(field, value):
    with pytest.raises(S.SpeedError, match="differ in corner, cells or workers"):
        S.report([(cost(), cost(**{field: value}))], [], [], "test")
    with pytest.raises(S.SpeedError, match="no cost runs"):
        S.report([], [], [], "test")


def test_the_report_ratio_and_a_bad_timing_file(tmp_path):
    text = S.report([(cost(core_s_per_value=1.0), cost(core_s_per_value=0.4))], [], [], "test")
    assert "Ratio at tt, before / after, core-seconds per table value: 2.50." in text
    bad = tmp_path / "ci_times.txt"
    bad.write_text("commit abc\njobs 2\n  venv 9\n")                 # no total line
    with pytest.raises(S.SpeedError, match="no commit, jobs or total"):
        S.report([(cost(), cost())], [], [("x", bad)], "test")
    bad.write_text("commit abc\njobs 2\n  venv 9 extra\n  total 9\n")
    with pytest.raises(S.SpeedError, match="a line not read"):
        S.report([(cost(), cost())], [], [("x", bad)], "test")


def test_the_sample_arcs_have_one_state_each():
    for cell, pin, out in S.SAMPLE:
        assert S.sample_arc(cell, pin, out)["pin"] == pin
    with pytest.raises(S.SpeedError, match="sensitising states, not one"):
        S.sample_arc("asdc_and2_1", "A_F", "Y_F")


NETLIST = """.subckt c A Y VSS
X0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u

C0 A VSS 0.5182f
C1 A Y -0.11892f
R0 A A.t0 12.5
.ends
"""


def test_scale_capacitors_scales_every_capacitor_and_nothing_else():
    new = S.scale_capacitors(NETLIST, 1 + 1e-3).splitlines()
    old = NETLIST.splitlines()
    assert new[3] == "C0 A VSS 0.5187182f" and new[4] == "C1 A Y -0.11903892f"
    assert [l for i, l in enumerate(new) if i not in (3, 4)] == \
           [l for i, l in enumerate(old) if i not in (3, 4)]


@pytest.mark.parametrize("text, what", [
    (NETLIST.replace("C0 A VSS 0.5182f\nC1 A Y -0.11892f\n", ""), "0 capacitor lines"),
    (NETLIST.replace("C1 A Y -0.11892f", "C1 A Y cval"), "2 capacitor lines, 1 of the form"),
])
def test_scale_capacitors_fails_on_a_line_it_cannot_scale(text, what):
    with pytest.raises(S.SpeedError, match=what):
        S.scale_capacitors(text, 1.0)


LIB = """library (x) {
  cell (c) {
    pin (Y) {
      timing () { related_pin : "A";
        cell_rise (t) { values ("1.0, 2.0", "3.0, 4.0"); }
        rise_transition (t) { values ("1.0, 1.0", "1.0, 1.0"); } }
    }
  }
}
"""


def tables(rise_row0=(1.0, 2.0), tran_row1=(1.0, 1.0)):
    from asdlib.char import libread
    text = LIB.replace('"1.0, 2.0"', '"%g, %g"' % rise_row0).replace(
        '("1.0, 1.0", "1.0, 1.0")', '("1.0, 1.0", "%g, %g")' % tran_row1)
    return S.lib_tables(libread.parse(text), ["c"])


def test_lib_tables_reads_every_table_of_the_cells():
    t = tables()
    assert t == {"c A->Y cell_rise #0": [[1.0, 2.0], [3.0, 4.0]],
                 "c A->Y rise_transition #0": [[1.0, 1.0], [1.0, 1.0]]}
    from asdlib.char import libread
    with pytest.raises(S.SpeedError, match="no cell d"):
        S.lib_tables(libread.parse(LIB), ["d"])


def test_table_moves_keep_the_largest_per_kind_in_either_order():
    base = tables()
    small, large = tables(rise_row0=(1.01, 2.0)), tables(rise_row0=(1.0, 2.2))   # 1 %, 10 %
    for first, second in ((small, large), (large, small)):
        moves = S.merge_worst(S.table_moves(base, first, "first"), S.table_moves(base, second, "second"))
        assert moves["cell_rise"][0] == pytest.approx(0.1)
        assert moves["cell_rise"][1] == f"c A->Y cell_rise #0 {'first' if first is large else 'second'} [0][1]"
        assert moves["rise_transition"][0] == 0.0
    # two entries of one table: the larger, whichever comes first in the table
    moves = S.table_moves(base, tables(tran_row1=(1.02, 1.05)), "x")
    assert moves["rise_transition"] == (pytest.approx(0.05), "c A->Y rise_transition #0 x [1][1]")
    moves = S.table_moves(base, tables(tran_row1=(1.05, 1.02)), "x")
    assert moves["rise_transition"] == (pytest.approx(0.05), "c A->Y rise_transition #0 x [1][0]")
    with pytest.raises(S.SpeedError, match="no table c A->Y cell_rise #0"):
        S.table_moves(base, {k: v for k, v in base.items() if "cell_rise" not in k}, "x")


def test_the_report_shows_the_sensitivity_per_table():
    sens = dict(corner="tt", cells=["c"], rel=2e-5, workers=2, values=8,
                moves={"cell_rise": (1e-5, "c A->Y cell_rise #0 +2e-05 [0][0]"),
                       "rise_transition": (2.4e-3, "c A->Y rise_transition #0 -2e-05 [1][1]")})
    text = S.report([(cost(), cost())], [], [], "test", [sens])
    assert "## Sensitivity to the extracted netlist (tt)" in text
    assert "| cell_rise | 1.00e-05 (0.5x the scaling) | c A->Y cell_rise #0 +2e-05 [0][0] |" in text
    assert "| rise_transition | 2.40e-03 (120.0x the scaling) | c A->Y rise_transition #0 -2e-05 [1][1] |" in text


def test_the_ci_table_ends_with_the_total(tmp_path):
    a, b = tmp_path / "a.txt", tmp_path / "b.txt"
    a.write_text("commit a\njobs 2\n  venv 9\n  total 9\n")
    b.write_text("commit b\njobs 2\n  venv 8\n  calibrate 5\n  total 13\n")
    text = S.report([(cost(), cost())], [], [("before", a), ("after", b)], "test")
    rows = [l for l in text.splitlines() if l.startswith("| ") and "jobs" not in l][-3:]
    assert rows == ["| venv | 9 | 8 |", "| calibrate | - | 5 |", "| total | 9 | 13 |"]
