"""Kit DRC of the real cell (must be clean: the result `make drc` kept, read, not run again), of
a Metal1-spacing damaged copy (must fail), of a run whose runner stopped after its first deck
(must not read as clean), and of stand-in runners writing a merged report that is empty, cut,
without its rules or with an item of no rule (each an error, never zero violations) beside a
well-formed clean one (clean) and one with a single marker (one violation). A kept result
(`read_result`) reads back as the run gave it, and is an error when it is missing or garbled,
of a GDS one byte different, of other options or top cell, or when its report changed. The
antenna deck (`antenna`, the routed blocks' DRC) on a deliberate two-gate layout
(tests/cases/antenna.py) marks the gate whose Metal1 plate is 1 % past the kit's Ant.b ratio
and not the one 1 % inside it, and a report of a run asked for the antenna deck that holds
none of its rules is an error."""
import shutil

import pytest

from asdlib import BUILD
from asdlib.signoff.drc import (RESULT, ReportError, ResultError, format_result, read_result,
                                run_drc)
from cases.antenna import two_gates
from cases.physical_damage import metal1_spacing, real_cell  # noqa: F401  (fixture)
from cases.result_damage import cut_in_half, flip_last_byte
from conftest import WORK_ROOT, make_target

WORK = WORK_ROOT / "test_drc"     # the runs' folders (not make's build/drc/<cell>)


def test_drc_real_cell_clean(real_cell):
    """The kit DRC `make drc` ran on this very GDS (build/ok/drc/<cell>.ok, its result
    build/drc/<cell>/result.json), read instead of run again: clean."""
    make_target(BUILD / "ok" / "drc" / f"{real_cell.name}.ok")
    r = read_result(real_cell.gds, top=real_cell.name)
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


# --- the kept result: read back only when it is of this GDS, top cell and options ------------
@pytest.fixture
def kept(real_cell, tmp_path, monkeypatch):
    """A stand-in run's kept result on a copy of the real GDS: (gds, run dir, DrcResult)."""
    gds = tmp_path / "gds" / f"{real_cell.name}.gds"
    gds.parent.mkdir()
    shutil.copy(real_cell.gds, gds)
    _reporting_runner(tmp_path, monkeypatch, CLEAN, rc=0)
    run = tmp_path / "run"
    return gds, run, run_drc(gds, top=real_cell.name, run_dir=run)


def test_drc_kept_result_reads_back(kept, real_cell):
    """Just inside: the result of the same GDS, top cell and options reads as the run gave it."""
    gds, run, r = kept
    back = read_result(gds, top=real_cell.name, run_dir=run)
    assert (back.clean, back.counts, back.report, back.top) == (r.clean, r.counts, r.report, r.top)


def test_drc_kept_result_with_a_marker_reads_back(real_cell, tmp_path, monkeypatch):
    """A run with one violation keeps it: the result reads back not clean, one marker."""
    _reporting_runner(tmp_path, monkeypatch, ONE_MARKER, rc=1)
    run_drc(real_cell.gds, top=real_cell.name, run_dir=tmp_path / "run")
    back = read_result(real_cell.gds, top=real_cell.name, run_dir=tmp_path / "run")
    assert not back.clean and back.counts == {RULE: 1}, format_result(back)


@pytest.mark.parametrize("damage, what", [
    ("gds_byte", "differs in \\['gds_sha256'\\]"),      # the layout one byte different
    ("top", "differs in \\['top'\\]"),
    ("antenna", "differs in \\['options'\\]"),
    ("report_marker", "its report"),                        # the report changed after the run
    ("missing", "no readable DRC result"),
    ("garbled", "no readable DRC result"),
    ("no_report", "cannot be read"),
], ids=["gds-byte", "top", "antenna", "report-marker", "missing", "garbled", "no-report"])
def test_drc_kept_result_not_of_this_run_is_an_error(kept, real_cell, damage, what):
    """Just past (a GDS one byte different, another top cell, the antenna option) and with the
    result removed, cut or its report gone or changed: an error, never a clean cell."""
    gds, run, r = kept
    top, antenna = real_cell.name, False
    if damage == "gds_byte":
        flip_last_byte(gds)
    elif damage == "top":
        top = "asdc_or2_1"
    elif damage == "antenna":
        antenna = True
    elif damage == "report_marker":
        r.report.write_text(ONE_MARKER)
    elif damage == "missing":
        (run / RESULT).unlink()
    elif damage == "garbled":
        cut_in_half(run / RESULT)
    elif damage == "no_report":
        r.report.unlink()
    with pytest.raises((ResultError, ReportError), match=what):
        read_result(gds, top=top, run_dir=run, antenna=antenna)


def test_drc_run_that_raised_keeps_no_result(kept, real_cell, tmp_path, monkeypatch):
    """A run that stops before its verdict removes the result an earlier run left."""
    gds, run, _ = kept
    assert (run / RESULT).is_file()
    _stopping_runner(tmp_path, monkeypatch, rc=1)
    with pytest.raises(RuntimeError, match="did not finish every deck"):
        run_drc(gds, top=real_cell.name, run_dir=run)
    assert not (run / RESULT).exists()
    with pytest.raises(ResultError, match="no readable DRC result"):
        read_result(gds, top=real_cell.name, run_dir=run)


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
