"""The characteriser on the kit's own cells (asdlib.char.kitcal, `make calibrate`).

On made-up results: the median, mean deviation and worst of the ratios ours / kit, in both
orders and with the worst below 1 as well as above; the targets' verdict just past and just
inside each limit, on each side, with one table kind off and the others on; a table missing,
of another shape or with a kit value that is not positive fails. The committed report against
the fresh one: a number moved just past the tolerance fails, just inside passes, a line
removed or a word changed fails, the run's commit is not compared. On the real run (`make
calibrate`, a stage of `make test`): every kit cell of spec.toml [calibration] has arcs at each
corner with the kit's 7 x 7 index, the fresh report renders from the results, the committed
report equals it; one table point of the inverter re-simulated by a plain deck (its own
.tran and .meas, not the bench's control loop) agrees with the bench.
"""
import json

import pytest

from asdlib.char import kitcal as KC
from asdlib.char import ngspice
from asdlib.char import config as K
from asdlib.corners import CORNERS
from cases.kitcal_results import result
from conftest import WORK_ROOT, make_target

WORK = WORK_ROOT / "test_kitcal"


def test_stats_in_both_orders_and_either_side_of_one():
    vals = [(1.10, "a"), (0.95, "b"), (1.00, "c")]
    for order in (vals, vals[::-1]):
        s = KC.stats(order)
        assert s["median"] == pytest.approx(1.0)
        assert s["mean_dev"] == pytest.approx(0.05)
        assert (s["worst"], s["worst_at"]) == (pytest.approx(0.10), "a")
    low = [(1.10, "a"), (0.85, "b"), (1.00, "c")]     # the worst below 1
    for order in (low, low[::-1]):
        s = KC.stats(order)
        assert (s["worst"], s["worst_ratio"], s["worst_at"]) == (pytest.approx(0.15), 0.85, "b")
    assert KC.stats([(0.9, "a"), (1.3, "b")])["median"] == pytest.approx(1.1)
    with pytest.raises(KC.CalError):
        KC.stats([])


@pytest.mark.parametrize("kind", KC.TABLES)
@pytest.mark.parametrize("sign", (1, -1))
def test_median_just_past_and_just_inside(kind, sign):
    past = 1 + sign * KC.MEDIAN_MAX * 1.01
    inside = 1 + sign * KC.MEDIAN_MAX * 0.99
    miss = KC.misses(result({kind: past}))
    assert len(miss) == 1 and miss[0].startswith(f"tt {kind}: median"), miss
    assert KC.misses(result({kind: inside})) == []


@pytest.mark.parametrize("kind", KC.TABLES)
def test_mean_deviation_just_past_and_just_inside(kind):
    """Median 1 in both: only the mean deviation (2d / 3) decides."""
    d_past = KC.MEAN_DEV_MAX * 1.5 * 1.01
    d_in = KC.MEAN_DEV_MAX * 1.5 * 0.99
    miss = KC.misses(result({kind: [1.0, 1 + d_past, 1 - d_past]}))
    assert len(miss) == 1 and miss[0].startswith(f"tt {kind}: mean deviation"), miss
    assert KC.misses(result({kind: [1.0, 1 + d_in, 1 - d_in]})) == []


def test_ratios_refuse_a_table_missing_short_or_not_positive():
    r = result({})
    del r["arcs"][0]["ours"]["cell_fall"]
    with pytest.raises(KC.CalError, match="no cell_fall table"):
        KC.ratios(r)
    r = result({})
    r["arcs"][0]["ours"]["cell_rise"] = [[0.1, 0.1]]
    with pytest.raises(KC.CalError, match="other shapes"):
        KC.ratios(r)
    r = result({})
    r["arcs"][0]["kit"]["rise_transition"] = [[0.0]]
    with pytest.raises(KC.CalError, match="kit value 0.0"):
        KC.ratios(r)
    with pytest.raises(KC.CalError, match="no value"):
        KC.ratios(result({}), cell="d")


REPORT_TEXT = """# t

Made by: `make calibrate` at commit abc1234

| table | values | median | mean deviation |
|---|---:|---:|---:|
| cell_rise | 49 | 0.9660 | 5.60 % |
"""


@pytest.mark.parametrize("new, differs", [
    ("0.9660", False), ("0.9669", False), ("0.9671", True), ("0.9651", False), ("0.9649", True)])
def test_committed_report_numbers_at_the_tolerance(new, differs):
    """0.966 allows 1e-3 x 0.966 + 1e-4 = 0.00107 either way."""
    committed = REPORT_TEXT.replace("0.9660", new)
    assert bool(KC.committed_differences(committed, REPORT_TEXT)) == differs


def test_committed_report_words_lines_and_commit():
    assert KC.committed_differences(REPORT_TEXT.replace("abc1234", "def5678 (with uncommitted "
                                                        "changes)"), REPORT_TEXT) == []
    assert KC.committed_differences(REPORT_TEXT.replace("median |", "mean |", 1), REPORT_TEXT)
    cut = "\n".join(REPORT_TEXT.splitlines()[:-1]) + "\n"
    assert KC.committed_differences(cut, REPORT_TEXT) == ["6 lines committed, 7 fresh"]
    assert KC.committed_differences(REPORT_TEXT.replace("49", "4 9"), REPORT_TEXT)


def test_a_side_pin_the_netlist_lacks_fails(tmp_path):
    arc = {"pin": "A", "out": "Y", "sense": "negative_unate", "side": {"B": 1}}
    cell = KC.KitBenchCell("sg13g2_inv_1", ("Y",))
    with pytest.raises(KC.CalError, match=r"pins \['B'\] are not ports"):
        KC.kit_deck(cell, "tt", arc, tmp_path / "x.spice", ["A", "Y", "VDD", "VSS"],
                    [({"B": 1}, 0.1, 0.01)], "t")


# --- the real run ------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def results():
    return {c: json.loads(make_target(KC.CAL_DIR / f"{c}.json").read_text())
            for c in KC.CAL_CORNERS}


def test_every_kit_cell_has_arcs_on_the_kits_index(results):
    assert set(results) == set(KC.CAL_CORNERS) and KC.CAL_CORNERS
    for corner, res in results.items():
        assert res["corner"] == corner and res["cells"] == list(KC.KIT_CELLS)
        assert {a["cell"] for a in res["arcs"]} == set(KC.KIT_CELLS)
        for a in res["arcs"]:
            for side in ("kit", "ours"):
                assert set(a[side]) == set(KC.TABLES)
                assert all(len(rows) == 7 and all(len(r) == 7 for r in rows)
                           for rows in a[side].values()), (a["cell"], a["pin"])


def test_the_committed_report_is_the_fresh_one(results):
    fresh = make_target(KC.BUILD_REPORT).read_text()
    assert KC.committed_differences(fresh, KC.report([results[c] for c in KC.CAL_CORNERS],
                                                     KC.made_by())) == []
    assert KC.committed_differences(KC.REPORT.read_text(), fresh) == []


def test_one_point_against_a_plain_deck(results):
    """sg13g2_inv_1 A -> Y at tt, table point [2][3]: a deck of its own (the input a linear
    ramp of the table's slew at 20-80 %, one .tran with the header's own step control, .meas
    at 50 %) against the bench's cell_fall and cell_rise, within 2 %."""
    arc = next(a for a in results["tt"]["arcs"] if a["cell"] == "sg13g2_inv_1")
    i, j = 2, 3
    slew, load = arc["index_1"][i], arc["index_2"][j]
    vdd = CORNERS["tt"].vdd
    ramp = K.full_ramp(slew)
    t1, t2 = 1.0, 1.0 + ramp + K.KIT_SETTLE_NS
    net = make_target(KC.KIT_PEX_DIR / "sg13g2_inv_1.spice")
    ports = KC.subckt_ports(net, "sg13g2_inv_1")
    nodes = {"A": "a", "Y": "y", "VDD": "vdd", "VSS": "0"}
    deck = "\n".join([
        ngspice.header("tt", net, "plain inverter deck"),
        f"vdd vdd 0 {vdd}",
        f"va a 0 PWL(0 0 {t1}n 0 {t1 + ramp}n {vdd} {t2}n {vdd} {t2 + ramp}n 0)",
        "X0 " + " ".join(nodes[p] for p in ports) + " sg13g2_inv_1",
        f"cl y 0 {load}p",
        f".tran 1p {t2 + ramp + K.KIT_SETTLE_NS}n",
        f".meas tran fall TRIG v(a) VAL={vdd / 2} RISE=1 TARG v(y) VAL={vdd / 2} FALL=1",
        f".meas tran rise TRIG v(a) VAL={vdd / 2} FALL=1 TARG v(y) VAL={vdd / 2} RISE=1",
        ".end", ""])
    vals = ngspice.run(deck, WORK / "plain", "inv")
    assert vals["fall"] * 1e9 == pytest.approx(arc["ours"]["cell_fall"][i][j], rel=0.02)
    assert vals["rise"] * 1e9 == pytest.approx(arc["ours"]["cell_rise"][i][j], rel=0.02)


def test_made_by_outside_a_checkout_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(KC, "ROOT", tmp_path)
    monkeypatch.setenv("GIT_CEILING_DIRECTORIES", str(tmp_path.parent))   # not the project's
    with pytest.raises(KC.CalError, match="names the commit"):
        KC.made_by()


def test_a_port_left_unwired_fails(tmp_path):
    arc = {"pin": "A", "out": "Y", "sense": "negative_unate", "side": {}}
    cell = KC.KitBenchCell("sg13g2_inv_1", ())          # its output Y not given
    with pytest.raises(KC.CalError, match=r"ports \['Y'\] of the extracted netlist are not wired"):
        KC.kit_deck(cell, "tt", arc, tmp_path / "x.spice", ["A", "Y", "VDD", "VSS"],
                    [({}, 0.1, 0.01)], "t")
