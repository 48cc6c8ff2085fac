"""Kit DRC of the real cell (must be clean), of a Metal1-spacing damaged copy (must fail), of a
run whose runner stopped after its first deck (must not read as clean), and of stand-in runners
writing a merged report that is empty, cut, without its rules or with an item of no rule (each
an error, never zero violations) beside a well-formed clean one (clean) and one with a single
marker (one violation). The antenna deck (`antenna`, the routed blocks' DRC) on a deliberate
two-gate layout (tests/cases/antenna.py) marks the gate whose Metal1 plate is 1 % past the
kit's Ant.b ratio and not the one 1 % inside it, and a report of a run asked for the antenna
deck that holds none of its rules is an error."""
import pytest

from asdlib.signoff.drc import ReportError, format_result, run_drc
from cases.antenna import two_gates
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


RULE = "M1.b"
CLEAN = ("<?xml version='1.0' encoding='utf-8'?>\n<report-database>\n <categories>\n"
         f"  <category>\n   <name>{RULE}</name>\n  </category>\n </categories>\n"
         " <items>\n </items>\n</report-database>\n")
ONE_MARKER = CLEAN.replace(" <items>\n", f" <items>\n  <item>\n   <category>'{RULE}'</category>\n"
                                          "  </item>\n")


def _reporting_runner(tmp_path, monkeypatch, report: str, rc: int):
    """A stand-in for the kit's run_drc.py that writes `report` as its merged (full) report and
    exits with `rc`."""
    text = tmp_path / "report.lyrdb"
    text.write_text(report)
    fake = tmp_path / "run_drc.py"
    fake.write_text(
        "import shutil, sys\nfrom pathlib import Path\n"
        "a = dict(x.lstrip('-').split('=', 1) for x in sys.argv[1:] if '=' in x)\n"
        f"shutil.copy({str(text)!r}, Path(a['run_dir'], Path(a['path']).stem + '_' + a['topcell']"
        " + '_full.lyrdb'))\n"
        f"sys.exit({rc})\n")
    monkeypatch.setattr("asdlib.signoff.drc.run_drc_py", lambda: fake)


def test_drc_stand_in_clean_report_reads_clean(real_cell, tmp_path, monkeypatch):
    """Just inside: a well-formed report with its rules and no item, runner rc 0."""
    _reporting_runner(tmp_path, monkeypatch, CLEAN, rc=0)
    r = run_drc(real_cell.gds, top=real_cell.name, run_dir=tmp_path / "run")
    assert r.clean and r.counts == {}, format_result(r)


def test_drc_stand_in_one_marker_fails(real_cell, tmp_path, monkeypatch):
    """Just past: one marker of a declared rule, runner rc 1."""
    _reporting_runner(tmp_path, monkeypatch, ONE_MARKER, rc=1)
    r = run_drc(real_cell.gds, top=real_cell.name, run_dir=tmp_path / "run")
    assert not r.clean and r.counts == {RULE: 1}, format_result(r)


@pytest.mark.parametrize("report, what", [
    ("", "cannot be read"),                                        # empty file
    (CLEAN[:len(CLEAN) // 2], "cannot be read"),                   # cut off mid-file
    ("<report-database><items/></report-database>", "no rule categories"),
    (CLEAN.replace(" <items>\n </items>\n", ""), "no <items> list"),
    (ONE_MARKER.replace(f"'{RULE}'", "'M1.?'"), "not a rule the report declares"),
], ids=["empty", "cut", "no-rules", "no-items", "item-of-no-rule"])
def test_drc_unreadable_report_is_an_error(real_cell, tmp_path, monkeypatch, report, what):
    """A merged report that is empty, cut or garbled never reads as zero violations, whatever
    the runner's exit code."""
    _reporting_runner(tmp_path, monkeypatch, report, rc=0)
    with pytest.raises(ReportError, match=what):
        run_drc(real_cell.gds, top=real_cell.name, run_dir=tmp_path / "run")


def test_drc_antenna_marks_the_gate_past_its_ratio():
    gds = two_gates(WORK / "antenna" / "antenna_test.gds")
    r = run_drc(gds, top="antenna_test", run_dir=WORK / "antenna_run", antenna=True)
    print(format_result(r))
    ant = {k: n for k, n in r.counts.items() if k.startswith("Ant.")}
    # Ant.b is cumulative (Metal1, Metal1 + Metal2, ...): the one gate past it is marked once
    # at every level, the gate inside it at none
    assert "Ant.b_Metal1" in ant and all(k.startswith("Ant.b_") and n == 1
                                         for k, n in ant.items()), format_result(r)


def test_drc_antenna_asked_but_absent_is_an_error(real_cell, tmp_path, monkeypatch):
    """A runner whose report holds no antenna rule although the antenna deck was asked for."""
    _reporting_runner(tmp_path, monkeypatch, CLEAN, rc=0)
    with pytest.raises(ReportError, match="no antenna rule"):
        run_drc(real_cell.gds, top=real_cell.name, run_dir=tmp_path / "run", antenna=True)
