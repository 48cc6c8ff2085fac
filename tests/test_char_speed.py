"""asdlib.char.speed, the study behind docs/reports/char_speed.md, on made-up inputs (its
simulations are the benches the other tests run): the largest difference from the reference
is the largest, whichever order the entries or the arcs come in; a table missing from the
compared side fails; the report refuses two cost runs of different corners, cells or
workers, and a timing file it cannot read; the sample arcs each have one sensitising state.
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
