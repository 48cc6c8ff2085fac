"""Kit DRC of the real cell (must be clean), of a Metal1-spacing damaged copy (must fail), and
of a run whose runner stopped after its first deck (must not read as clean)."""
import pytest

from asdlib.signoff.drc import format_result, run_drc
from cases.physical_damage import metal1_spacing, real_cell  # noqa: F401  (fixture)
from conftest import WORK_ROOT

WORK = WORK_ROOT / "test_drc"     # the runs' folders (not make's build/drc/<cell>)


def test_drc_real_cell_clean(real_cell):
    r = run_drc(real_cell.gds, top=real_cell.name, run_dir=WORK / "real")
    print(format_result(r))
    assert r.clean, format_result(r)


def test_drc_fails_on_metal1_spacing_cut(real_cell):
    gds, what = metal1_spacing(real_cell)
    r = run_drc(gds, top=real_cell.name, run_dir=WORK / f"damaged_{gds.stem}")
    print(what, "\n", format_result(r))
    assert not r.clean
    assert r.counts.get("M1.b", 0) >= 1, format_result(r)


def _stopping_runner(tmp_path, monkeypatch, rc: int):
    """A stand-in for the kit's run_drc.py that writes a clean report of its first deck only
    and exits with `rc`, as the runner does when a later deck's KLayout dies."""
    fake = tmp_path / "run_drc.py"
    fake.write_text(
        "import sys\nfrom pathlib import Path\n"
        "a = dict(x.lstrip('-').split('=', 1) for x in sys.argv[1:] if '=' in x)\n"
        "Path(a['run_dir'], Path(a['path']).stem + '_' + a['topcell'] + '_main.lyrdb')"
        ".write_text('<report-database><items/></report-database>')\n"
        f"sys.exit({rc})\n")
    monkeypatch.setattr("asdlib.signoff.drc.run_drc_py", lambda: fake)


def test_drc_fails_when_a_deck_stops_after_a_clean_first_deck(real_cell, tmp_path, monkeypatch):
    _stopping_runner(tmp_path, monkeypatch, rc=1)
    with pytest.raises(RuntimeError, match="did not finish every deck"):
        run_drc(real_cell.gds, top=real_cell.name, run_dir=tmp_path / "run")


def test_drc_fails_when_a_deck_is_missing_even_with_rc_0(real_cell, tmp_path, monkeypatch):
    _stopping_runner(tmp_path, monkeypatch, rc=0)
    with pytest.raises(RuntimeError, match="did not finish every deck"):
        run_drc(real_cell.gds, top=real_cell.name, run_dir=tmp_path / "run")
