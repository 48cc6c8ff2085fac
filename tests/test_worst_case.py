"""The worst-case machinery of the characterisation, without simulation: the sensitising side
states each arc lists (asdlib.char.dualrail.arcs: every arrival and null order the protocol
allows) and the screening's choice of the states whose full table is simulated
(asdlib.char.bench.slowest_states), each with a case just past and just inside its tie limit.
The simulated side (the tables hold the worst state's value) is tests/test_recheck.py.
"""
from itertools import product

from asdlib.cells import CELLS
from asdlib.char import bench
from asdlib.char.dualrail import NULL, arcs, forced


def _arc(cell, pin, out):
    return next(a for a in arcs(CELLS[cell]) if a["pin"] == pin and a["out"] == out)


def test_and2_false_rail_arcs_list_the_early_evaluation_state():
    # Y_F rises on A_F with B = 1 (B arrived first) or B null (A decides alone)
    assert _arc("asdc_and2_1", "A_F", "Y_F")["sides"] == [{"B": 1}, {"B": NULL}]
    assert _arc("asdc_and2_1", "A_T", "Y_T")["sides"] == [{"B": 1}]


def test_every_listed_state_sensitises_and_no_other_does():
    for cell in ("asdc_ao21_1", "asdc_facarry_1", "asdd_and2_1", "asdc_fasum_1"):
        spec = CELLS[cell]
        for a in arcs(spec):
            n = a["pin"].rsplit("_", 1)[0]
            v = 1 if a["pin"].endswith("_T") else 0
            y, r = a["out"].rsplit("_", 1)
            k = "TF".index(r)
            others = [m for m in spec.inputs if m != n]
            want = []
            for vals in product((1, 0, NULL), repeat=len(others)):
                side = dict(zip(others, vals))
                if forced(spec, dict(side, **{n: NULL}))[y] == (0, 0) and \
                        forced(spec, dict(side, **{n: v}))[y][k]:
                    want.append(side)
            assert sorted(map(str, a["sides"])) == sorted(map(str, want)), (cell, a["pin"], a["out"])
            assert a["side"] == a["sides"][0] and NULL not in a["side"].values()


def test_reset_and_clk_arcs_list_every_state_that_raises_the_rail():
    a = _arc("dcvs_and2_1", "CLK", "Y_F")
    assert {"A": 0, "B": NULL} in a["sides"] and {"A": 1, "B": 1} not in a["sides"]
    assert len(_arc("asdc_rcell_1", "RESET", "Y_T")["sides"]) == 1


def test_slowest_state_is_kept_per_point_and_table():
    screen = {("p0", "cell_rise"): {0: 0.100, 1: 0.120},
              ("p0", "cell_fall"): {0: 0.300, 1: 0.250},
              ("p1", "cell_rise"): {0: 0.200, 1: 0.210}}
    assert bench.slowest_states(screen) == [0, 1]


def test_tie_just_inside_keeps_one_state():
    # state 1 is slower than the kept state 0 by 0.99 of the tie limit: one table run
    d = 0.1 * (1 + 0.99 * bench.SCREEN_TIE)
    assert bench.slowest_states({("p", "cell_rise"): {0: 0.1, 1: 0.1},
                                 ("q", "cell_rise"): {0: 0.1, 1: d}}) == [0]


def test_tie_just_past_keeps_both_states():
    d = 0.1 / (1 - 1.01 * bench.SCREEN_TIE)
    assert bench.slowest_states({("p", "cell_rise"): {0: 0.1, 1: 0.1},
                                 ("q", "cell_rise"): {0: 0.1, 1: d}}) == [0, 1]


def test_pin_states_are_the_sides_of_the_pins_arcs():
    st = bench.pin_states(arcs(CELLS["asdc_and2_1"]))
    assert st["A_F"] == [{"B": 1}, {"B": NULL}] and st["A_T"] == [{"B": 1}]
    assert set(st) == set(CELLS["asdc_and2_1"].input_pins)


# --- the re-simulation's verdict (asdlib.char.recheck.judge), on synthetic numbers ----------
def test_judge_value_nearer_the_worst_passes_just_inside():
    from asdlib.char.recheck import judge
    sims = [("slow", 1.0), ("fast", 0.9)]
    assert judge(0.951, sims)["ok"]           # 0.049 from the worst, 0.051 from the faster


def test_judge_value_nearer_a_faster_state_fails_just_past():
    from asdlib.char.recheck import judge
    v = judge(0.949, [("slow", 1.0), ("fast", 0.9)])
    assert not v["is_worst"] and not v["ok"] and v["rel_error"] < 0.1


def test_judge_states_just_inside_the_gap_count_as_one():
    from asdlib.char.recheck import WORST_GAP, judge
    fast = 1.0 * (1 - 0.99 * WORST_GAP)
    assert judge(fast, [("slow", 1.0), ("fast", fast)])["ok"]


def test_judge_states_just_past_the_gap_are_told_apart():
    from asdlib.char.recheck import WORST_GAP, judge
    fast = 1.0 * (1 - 1.01 * WORST_GAP)
    assert not judge(fast, [("slow", 1.0), ("fast", fast)])["ok"]
