"""Kit LVS of the real cell against its CDL (must match: the result `make lvs` kept, read, not
run again) and of a copy missing contacts (must not); the verdict gate of asdlib.signoff.lvs (a
stand-in runner's log with the match line, exit 0 and a report is a match, the mismatch line a
mismatch, anything undecided raises; the real runner on a layout that is not a GDS raises) and
its reference (the named subckt or an error). A kept result (`read_result`) reads back as the
run gave it, and is an error when it is missing or garbled, of a GDS or CDL one byte
different, of another top cell, or when its log or report changed or went."""
import shutil
from pathlib import Path

import pytest

from asdlib.signoff.lvs import RESULT, ResultError, format_result, read_result, run_lvs
from cases.physical_damage import input_contacts, real_cell  # noqa: F401  (fixture)
from cases.result_damage import cut_in_half, flip_last_byte
from conftest import WORK_ROOT, lvs_signed_off

WORK = WORK_ROOT / "test_lvs"     # the runs' folders (not make's build/lvs/<cell>)


def test_lvs_real_cell_matches(real_cell):
    r = lvs_signed_off(real_cell.name, real_cell.gds, real_cell.cdl)
    print(format_result(r))
    assert r.match, format_result(r)
    assert r.extracted.exists()


def test_lvs_fails_without_input_contacts(real_cell):
    gds, what = input_contacts(real_cell)
    r = run_lvs(gds, real_cell.cdl, real_cell.name, run_dir=WORK / f"damaged_{gds.stem}")
    print(what, "\n", format_result(r))
    assert not r.match, format_result(r)


def test_lvs_fails_with_inner_node_cut(real_cell):
    from cases.physical_damage import inner_node_cut
    gds, what = inner_node_cut(real_cell)
    r = run_lvs(gds, real_cell.cdl, real_cell.name, run_dir=WORK / f"damaged_{gds.stem}")
    print(what, "\n", format_result(r))
    assert not r.match, format_result(r)


def test_lvs_multi_finger_cell_and_its_bar_cut():
    """asdc_buf_2 matches (`make lvs`'s result, read); with its finger bar cut the second
    finger's gate floats: mismatch."""
    from cases.physical_damage import FINGER_CELL, build_real_cell, finger_bar_cut
    cell = build_real_cell(FINGER_CELL)
    r = lvs_signed_off(cell.name, cell.gds, cell.cdl)
    assert r.match, format_result(r)
    gds, what = finger_bar_cut(cell)
    r = run_lvs(gds, cell.cdl, cell.name, run_dir=WORK / f"damaged_{gds.stem}")
    print(what, "\n", format_result(r))
    assert not r.match, format_result(r)


# --- the verdict gate: a run that did not decide never reads as a match ---------------------
def _standin_runner(tmp_path, monkeypatch, log_lines: list[str], rc: int, report: bool):
    """A stand-in for the kit's run_lvs.py: writes <layout stem>.log holding `log_lines` (and an
    empty <stem>.lvsdb if `report`) in the run dir, and exits with `rc`."""
    from asdlib.signoff.lvs import MATCH_TEXT, MISMATCH_TEXT
    text = "\n".join({"match": f"INFO : {MATCH_TEXT}",
                      "mismatch": f"ERROR : {MISMATCH_TEXT}"}.get(x, x) for x in log_lines)
    fake = tmp_path / "run_lvs.py"
    fake.write_text(
        "import sys\nfrom pathlib import Path\n"
        "a = dict(x.lstrip('-').split('=', 1) for x in sys.argv[1:] if '=' in x)\n"
        "stem = Path(a['layout']).name.split('.')[0]\n"
        f"Path(a['run_dir'], stem + '.log').write_text({text!r})\n"
        + ("Path(a['run_dir'], stem + '.lvsdb').write_text('')\n" if report else "")
        + f"sys.exit({rc})\n")
    monkeypatch.setattr("asdlib.signoff.lvs.run_lvs_py", lambda: fake)


def _run(real_cell, tmp_path):
    return run_lvs(real_cell.gds, real_cell.cdl, real_cell.name, run_dir=tmp_path / "run")


def test_verdict_match_line_exit_0_and_report_is_a_match(real_cell, tmp_path, monkeypatch):
    _standin_runner(tmp_path, monkeypatch, ["match"], rc=0, report=True)
    assert _run(real_cell, tmp_path).match


def test_verdict_mismatch_line_is_a_mismatch(real_cell, tmp_path, monkeypatch):
    _standin_runner(tmp_path, monkeypatch, ["mismatch"], rc=0, report=True)
    assert not _run(real_cell, tmp_path).match


@pytest.mark.parametrize("lines,rc,report,msg", [
    (["LVS Total Run time 1.0 seconds"], 0, True, "gave no verdict"),
    ([], 1, False, "gave no verdict"),
    (["mismatch", "match"], 0, True, "both the match and the mismatch line"),
    (["match"], 1, True, "says match but the runner exited 1"),
    (["match"], 0, False, "says match but left no report"),
], ids=["no_verdict", "empty_log_rc1", "both_lines", "match_rc1", "match_no_report"])
def test_verdict_undecided_run_raises(real_cell, tmp_path, monkeypatch, lines, rc, report, msg):
    _standin_runner(tmp_path, monkeypatch, lines, rc=rc, report=report)
    with pytest.raises(RuntimeError, match=msg):
        _run(real_cell, tmp_path)


def test_lvs_raises_on_a_layout_that_is_not_a_gds(real_cell, tmp_path):
    """The real kit runner on a text file named .gds: no verdict, so run_lvs raises."""
    bad = tmp_path / f"{real_cell.name}.gds"
    bad.write_text("this is not a GDS stream\n")
    with pytest.raises(RuntimeError, match="gave no verdict"):
        run_lvs(bad, real_cell.cdl, real_cell.name, run_dir=tmp_path / "run")


def test_lvs_raises_on_a_truncated_gds(real_cell, tmp_path):
    """The real kit runner on the cell's GDS cut to half its bytes: no verdict, run_lvs raises."""
    data = real_cell.gds.read_bytes()
    bad = tmp_path / f"{real_cell.name}.gds"
    bad.write_bytes(data[:len(data) // 2])
    with pytest.raises(RuntimeError, match="gave no verdict"):
        run_lvs(bad, real_cell.cdl, real_cell.name, run_dir=tmp_path / "run")


# --- the kept result: read back only when it is of this GDS, CDL and top cell ---------------
@pytest.fixture
def kept(real_cell, tmp_path, monkeypatch):
    """A stand-in run's kept result (match) on copies of the real GDS and CDL:
    (gds, cdl, run dir, LvsResult)."""
    src = tmp_path / "src"
    src.mkdir()
    gds, cdl = (Path(shutil.copy(f, src / f.name)) for f in (real_cell.gds, real_cell.cdl))
    _standin_runner(tmp_path, monkeypatch, ["match"], rc=0, report=True)
    run = tmp_path / "run"
    return gds, cdl, run, run_lvs(gds, cdl, real_cell.name, run_dir=run)


def test_lvs_kept_result_reads_back(kept, real_cell):
    """Just inside: the result of the same GDS, CDL and top cell reads as the run gave it."""
    gds, cdl, run, r = kept
    back = read_result(gds, cdl, real_cell.name, run_dir=run)
    assert (back.match, back.report, back.log, back.extracted) == \
        (r.match, r.report, r.log, r.extracted)
    assert back.match


def test_lvs_kept_mismatch_reads_back(real_cell, tmp_path, monkeypatch):
    """A run that gave a mismatch keeps it: the result reads back a mismatch."""
    _standin_runner(tmp_path, monkeypatch, ["mismatch"], rc=1, report=True)
    run_lvs(real_cell.gds, real_cell.cdl, real_cell.name, run_dir=tmp_path / "run")
    assert not read_result(real_cell.gds, real_cell.cdl, real_cell.name,
                           run_dir=tmp_path / "run").match


@pytest.mark.parametrize("damage, what", [
    ("gds_byte", "differs in \\['gds_sha256'\\]"),      # the layout one byte different
    ("cdl_byte", "differs in \\['cdl_sha256'\\]"),      # the reference one byte different
    ("top", "differs in \\['top', 'subckt'\\]"),
    ("log_mismatch", "its log .* says False"),             # the log changed after the run
    ("no_report", "left no report"),
    ("missing", "no readable LVS result"),
    ("garbled", "no readable LVS result"),
], ids=["gds-byte", "cdl-byte", "top", "log-mismatch", "no-report", "missing", "garbled"])
def test_lvs_kept_result_not_of_this_run_is_an_error(kept, real_cell, damage, what):
    """Just past (a GDS or CDL one byte different, another top cell) and with the result
    removed or cut, its log changed or its report gone: an error, never a match."""
    from asdlib.signoff.lvs import MISMATCH_TEXT
    gds, cdl, run, r = kept
    top = real_cell.name
    if damage == "gds_byte":
        flip_last_byte(gds)
    elif damage == "cdl_byte":
        flip_last_byte(cdl)
    elif damage == "top":
        top = "asdc_or2_1"
    elif damage == "log_mismatch":
        r.log.write_text(f"ERROR : {MISMATCH_TEXT}\n")
    elif damage == "no_report":
        r.report.unlink()
    elif damage == "missing":
        (run / RESULT).unlink()
    elif damage == "garbled":
        cut_in_half(run / RESULT)
    with pytest.raises(ResultError, match=what):
        read_result(gds, cdl, top, run_dir=run)


def test_lvs_run_that_raised_keeps_no_result(kept, real_cell, tmp_path, monkeypatch):
    """A run that decides nothing removes the result an earlier run left."""
    gds, cdl, run, _ = kept
    assert (run / RESULT).is_file()
    _standin_runner(tmp_path, monkeypatch, [], rc=1, report=False)
    with pytest.raises(RuntimeError, match="gave no verdict"):
        run_lvs(gds, cdl, real_cell.name, run_dir=run)
    assert not (run / RESULT).exists()
    with pytest.raises(ResultError, match="no readable LVS result"):
        read_result(gds, cdl, real_cell.name, run_dir=run)


# --- the reference: the named subckt or an error, never another one -------------------------
def test_reference_named_subckt_missing_is_an_error(real_cell, tmp_path):
    from asdlib.signoff.lvs import reference_for
    with pytest.raises(ValueError, match="no .SUBCKT no_such_cell in"):
        reference_for(real_cell.cdl, real_cell.name, tmp_path, subckt="no_such_cell")


def test_reference_without_top_does_not_fall_back_to_another_subckt(real_cell, tmp_path):
    """A CDL defining only another subckt (the cell's, renamed) is no reference for the cell:
    run_lvs stops naming the subckt it looked for, and starts no kit run."""
    from asdlib.signoff.lvs import reference_for
    other = tmp_path / "other.cdl"
    other.write_text(real_cell.cdl.read_text().replace(f".subckt {real_cell.name} ",
                                                       ".subckt other_cell ", 1))
    assert ".subckt other_cell " in other.read_text()
    with pytest.raises(ValueError, match=f"no .SUBCKT {real_cell.name} in"):
        reference_for(other, real_cell.name, tmp_path)
    with pytest.raises(ValueError, match=f"no .SUBCKT {real_cell.name} in"):
        run_lvs(real_cell.gds, other, real_cell.name, run_dir=tmp_path / "run")
    assert not (tmp_path / "run" / f"{real_cell.gds.stem}.log").exists()


def test_reference_named_subckt_present_is_extracted_and_renamed(real_cell, tmp_path):
    from asdlib.signoff.lvs import reference_for
    ref = reference_for(real_cell.cdl, "renamed_top", tmp_path, subckt=real_cell.name)
    assert ref.read_text().lower().startswith(".subckt renamed_top ")
