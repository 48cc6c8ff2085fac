"""The calibration's rows of docs/unmet.md (asdlib.unmet.check_calibration) on made-up results:
every table kind at every calibration corner gives a median item and a mean-deviation item;
one kind off at one corner makes exactly its item unmet, on either side of 1; a results file
missing, garbled or of another corner fails; a row's value is compared within
CALIBRATION_PRECISION."""
import json

import pytest

from asdlib import unmet as U
from asdlib.char import kitcal as KC
from cases.kitcal_results import result


def write(folder, ratios_at: dict):
    folder.mkdir(parents=True, exist_ok=True)
    for c in KC.CAL_CORNERS:
        (folder / f"{c}.json").write_text(json.dumps(result(ratios_at.get(c, {}), c)))
    return folder


def items(folder):
    return U.check_calibration({"calibration_dir": folder})


def test_all_met_gives_two_items_per_kind_and_corner(tmp_path):
    got = items(write(tmp_path, {}))
    assert len(got) == 2 * len(KC.TABLES) * len(KC.CAL_CORNERS)
    assert all(i.met for i in got)


@pytest.mark.parametrize("sign", (1, -1))
def test_one_kind_off_at_one_corner(tmp_path, sign):
    corner, kind = KC.CAL_CORNERS[-1], KC.TABLES[2]
    r = 1 + sign * KC.MEDIAN_MAX * 1.01      # median off; mean deviation within its limit
    got = items(write(tmp_path, {corner: {kind: r}}))
    bad = [i for i in got if not i.met]
    assert [(i.what, i.figure) for i in bad] == [(f"kit cells {corner} {kind}",
                                                  "our bench / the kit's Liberty: median")]
    assert bad[0].value == f"{r:.4f}"


def test_mean_deviation_off(tmp_path):
    corner, kind = KC.CAL_CORNERS[0], KC.TABLES[0]
    d = KC.MEAN_DEV_MAX * 1.5 * 1.01
    bad = [i for i in items(write(tmp_path, {corner: {kind: [1.0, 1 + d, 1 - d]}})) if not i.met]
    assert [i.figure for i in bad] == ["our bench / the kit's Liberty: mean deviation from 1"]
    assert bad[0].what == f"kit cells {corner} {kind}"


def test_a_results_file_missing_garbled_or_of_another_corner_fails(tmp_path):
    folder = write(tmp_path, {})
    path = folder / f"{KC.CAL_CORNERS[0]}.json"
    path.write_text("{not json")
    with pytest.raises(KC.CalError, match="make calibrate"):
        items(folder)
    path.write_text(json.dumps(result({}, "nokit_corner")))
    with pytest.raises(KC.CalError, match="of corner 'nokit_corner'"):
        items(folder)
    path.unlink()
    with pytest.raises(KC.CalError, match="make calibrate"):
        items(folder)


@pytest.mark.parametrize("listed, same", [("0.9660", True), ("0.9669", True), ("0.9672", False),
                                          ("0.9648", False)])
def test_row_value_precision(listed, same):
    item = U.Item("kit cells tt cell_rise", "our bench / the kit's Liberty: median",
                  "within 1 +- 0.02", "0.9660", False, U.CALIBRATION_CHECK,
                  (U.CALIBRATION_PRECISION,))
    assert U.same_value(listed, item) == same
