"""Kit LVS of the real cell against its CDL (must match) and of a copy missing contacts (must not);
the verdict gate of asdlib.signoff.lvs (a stand-in runner's log with the match line, exit 0 and
a report is a match, the mismatch line a mismatch, anything undecided raises; the real runner
on a layout that is not a GDS raises) and its reference (the named subckt or an error)."""
import pytest

from asdlib.signoff.lvs import format_result, run_lvs
from cases.physical_damage import input_contacts, real_cell  # noqa: F401  (fixture)
from conftest import WORK_ROOT

WORK = WORK_ROOT / "test_lvs"     # the runs' folders (not make's build/lvs/<cell>)


def test_lvs_real_cell_matches(real_cell):
    r = run_lvs(real_cell.gds, real_cell.cdl, real_cell.name, run_dir=WORK / real_cell.name)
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
    """asdc_buf_2 matches; with its finger bar cut the second finger's gate floats: mismatch."""
    from cases.physical_damage import FINGER_CELL, build_real_cell, finger_bar_cut
    cell = build_real_cell(FINGER_CELL)
    r = run_lvs(cell.gds, cell.cdl, cell.name, run_dir=WORK / cell.name)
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
