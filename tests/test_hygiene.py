"""Source hygiene (asdlib.hygiene) of the files git lists: no run bounded by a clock, no
subprocess call with stdin open, every ORFS config exporting a fixed OR_SEED, no committed
text pointing at a task text outside the project, no committed file the ignore rules hide;
each check also run on a damaged copy (written to tmp_path from a real project file) that it
must catch, naming the file and the line. And where runs write: tmp_path, TMPDIR and make's TMPDIR under
build/, a run folder of its own per run."""
import subprocess
import tempfile
from pathlib import Path

import pytest

from asdlib import BUILD, ROOT, TMP, run_folder
from asdlib import hygiene as H

# a real source with a subprocess call (the damaged copies start from it)
STA_PY = ROOT / "asdlib" / "char" / "sta.py"
CALL_END = "capture_output=True, text=True, stdin=subprocess.DEVNULL)"
# the keyword and the commands the checks look for, spelled in pieces so that this file
# does not hold them itself
KW = "time" "out"


@pytest.fixture(scope="module")
def sources():
    src = [p for p in H.project_files() if H.is_source(p)]
    rel = {str(p.relative_to(ROOT)) for p in src}
    # the scan reaches every kind of source it is for
    for known in ("Makefile", ".ci/run", "asdlib/char/ngspice.py", "demo/mult4/spice.py",
                  "demo/common/keep_netlist.tcl", "demo/allcells/config.mk", "tests/conftest.py"):
        assert known in rel, known
    return src


def test_no_run_is_bounded_by_a_clock(sources):
    found = [f for p in sources for f in H.wall_clock_bounds(p)]
    assert found == [], H.fmt(found)


def _damaged(tmp_path, name, text):
    p = tmp_path / name
    p.write_text(text)
    return p


@pytest.mark.parametrize("name, edit", [
    ("sta.py", lambda t: t.replace(CALL_END, CALL_END[:-1] + f", {KW}=5)")),
    ("sta.py", lambda t: t.replace('["sta", ', f'["{KW}", "60", "sta", ')),
    ("sta.py", lambda t: t.replace("    BUILD.mkdir(exist_ok=True)\n",
                                   "    BUILD.mkdir(exist_ok=True)\n    signal." + "alarm(60)\n")),
    ("Makefile", lambda t: t.replace("\t$(PY) -m asdlib.signoff.pex $*",
                                     f"\t{KW} 600 $(PY) -m asdlib.signoff.pex $*")),
    ("write_cdl.tcl", lambda t: "after" + " 60000 exit\n" + t),
])
def test_clock_check_catches_a_damaged_copy(tmp_path, name, edit):
    src = {"sta.py": STA_PY, "Makefile": ROOT / "Makefile",
           "write_cdl.tcl": ROOT / "demo" / "common" / "write_cdl.tcl"}[name]
    good = src.read_text()
    assert H.wall_clock_bounds(src) == []
    bad_text = edit(good)
    assert bad_text != good
    bad = _damaged(tmp_path, name, bad_text)
    found = H.wall_clock_bounds(bad)
    lines = [n for n, line in enumerate(bad_text.splitlines(), 1)
             if line not in good.splitlines()]
    assert [(f, n) for f, n, _ in found] == [(H.rel(bad), lines[0])], H.fmt(found)


def test_every_subprocess_call_closes_stdin(sources):
    found = [f for p in sources if p.suffix == ".py" for f in H.open_stdin(p)]
    assert found == [], H.fmt(found)


def test_stdin_check_catches_a_damaged_copy(tmp_path):
    good = STA_PY.read_text()
    assert H.open_stdin(STA_PY) == []
    bad = _damaged(tmp_path, "sta.py", good.replace(CALL_END, "capture_output=True, text=True)"))
    found = H.open_stdin(bad)
    assert len(found) == 1 and found[0][0] == H.rel(bad), H.fmt(found)
    assert "subprocess.run" in found[0][2]


# --- a fixed router seed in every ORFS config ----------------------------------------------
ORFS_CONFIGS = ("demo/allcells/config.mk", "demo/mult4/config.mk", "demo/mult4/kit/config.mk")
SEED_INCLUDE = "include $(WHETRA_ROOT)/demo/common/seed.mk\n"


def test_every_orfs_config_fixes_the_router_seed():
    configs = H.orfs_configs(H.project_files())
    assert set(ORFS_CONFIGS) <= {H.rel(c) for c in configs}
    found = [f for c in configs for f in H.orfs_seed(c)]
    assert found == [], H.fmt(found)
    assert len({H.seed_of(c) for c in configs}) == 1      # one seed, from one place


@pytest.mark.parametrize("config", ORFS_CONFIGS)
@pytest.mark.parametrize("replacement", ["", "OR_SEED = 1\n", "export OR_SEED = $(shell date +%s)\n"],
                         ids=["removed", "not_exported", "not_fixed"])
def test_seed_check_catches_a_damaged_copy(tmp_path, config, replacement):
    good = (ROOT / config).read_text()
    assert good.count(SEED_INCLUDE) == 1
    bad = tmp_path / "config.mk"
    bad.write_text(good.replace(SEED_INCLUDE, replacement))
    found = H.orfs_seed(bad)
    assert len(found) == 1 and found[0][0] == H.rel(bad), found


# --- committed text speaks of the project --------------------------------------------------
# the words, spelled in pieces (this file is committed text too)
OUTSIDE = ["the " + "br" + "ief", "iss" + "ue 7", "the " + "iss" + "ue's", "the " + "gu" + "ide's",
           "(" + "iss" + "ue: full cell set)", "The " + "Gu" + "ides"]


def test_committed_text_speaks_of_the_project():
    files = H.project_files()
    assert {"README.md", "docs/reports/mult4.md", "demo/mult4/report.py"} <= {H.rel(p) for p in files}
    found = [f for p in files for f in H.outside_words(p)]
    assert found == [], H.fmt(found)


@pytest.mark.parametrize("words", OUTSIDE)
def test_words_check_catches_a_damaged_copy(tmp_path, words):
    good = (ROOT / "docs" / "reports" / "mult4.md").read_text()
    assert H.outside_words(ROOT / "docs" / "reports" / "mult4.md") == []
    line = f"The kit-cell figure: see {words} for it."
    bad = tmp_path / "mult4.md"
    bad.write_text(good + line + "\n")
    assert H.outside_words(bad) == [(H.rel(bad), len(good.splitlines()) + 1, line)]


def test_words_check_leaves_longer_words_alone(tmp_path):
    ok = tmp_path / "notes.md"
    ok.write_text("Briefly: the " + "gu" + "idelines and " + "iss" + "uer names are other words.\n")
    assert H.outside_words(ok) == []


# --- the ignore rules ----------------------------------------------------------------------
TOOL_OUTPUTS = ("*.gds", "*.raw", "*.vcd", "*.spef", "*.def", "*.log", "*.odb", "*.ext", "*.oas", "*.fst")


def test_ignore_rules_hide_tool_outputs_and_no_committed_file():
    rules = (ROOT / ".gitignore").read_text().split()
    assert set(TOOL_OUTPUTS) <= set(rules)
    assert H.ignored_but_tracked() == []


def test_ignore_check_catches_a_committed_log(tmp_path):
    git = lambda *a: subprocess.run(["git", "-C", str(tmp_path), *a], check=True, capture_output=True,
                                    text=True, stdin=subprocess.DEVNULL)
    git("init", "-q")
    (tmp_path / ".gitignore").write_text((ROOT / ".gitignore").read_text())
    (tmp_path / "run.log").write_text("a tool's log\n")
    (tmp_path / "notes.md").write_text("text\n")
    git("add", "-f", ".gitignore", "run.log", "notes.md")
    assert H.ignored_but_tracked(tmp_path) == [("run.log", 0, "committed, but .gitignore hides it")]


# --- where runs write ----------------------------------------------------------------------
def test_tmp_path_and_tmpdir_lie_under_build(tmp_path):
    assert tmp_path.resolve().is_relative_to(BUILD.resolve())
    assert Path(tempfile.gettempdir()).resolve() == TMP.resolve()


def test_make_gives_its_runs_a_tmpdir_under_build():
    p = subprocess.run(["make", "-s", "-C", str(ROOT), "--eval", "hygiene-tmpdir: ; @echo $$TMPDIR",
                        "hygiene-tmpdir"], capture_output=True, text=True, check=True,
                       stdin=subprocess.DEVNULL)
    tmpdir = Path(p.stdout.strip())
    assert tmpdir.resolve() == TMP.resolve() and tmpdir.is_dir(), p.stdout


def test_two_runs_of_one_name_get_two_folders(tmp_path):
    a, b = run_folder(tmp_path, "A_T_Y_T_cell_rise"), run_folder(tmp_path, "A_T_Y_T_cell_rise")
    assert a != b and a.is_dir() and b.is_dir()
    assert a.parent == b.parent == tmp_path and a.name.startswith("A_T_Y_T_cell_rise.")


# --- .ci/run requires only tools the project runs ---------------------------------------------
def test_ci_run_requires_only_tools_the_project_runs():
    assert H.uncalled_tools() == []
    assert "netgen" not in H.ci_tools(H.CI_RUN.read_text())


def test_ci_run_requiring_an_uncalled_tool_fails(tmp_path):
    """A copy of .ci/run whose DEB table also names netgen (nothing runs it): one finding."""
    text = H.CI_RUN.read_text()
    bad = tmp_path / "run"
    bad.write_text(text.replace("[make]=make ", "[make]=make [netgen]=netgen-lvs ", 1))
    found = H.uncalled_tools(bad)
    assert [f[2] for f in found] == ["requires netgen, which no project file runs"], found


def test_a_tool_whose_only_caller_is_gone_fails():
    """The project's files without asdlib/netlist.py (the one file that runs xschem): xschem
    alone is found."""
    files = [p for p in H.project_files() if p != ROOT / "asdlib" / "netlist.py"]
    found = H.uncalled_tools(H.CI_RUN, files)
    assert [f[2] for f in found] == ["requires xschem, which no project file runs"], found


def test_ci_run_without_its_tool_table_fails(tmp_path):
    bad = tmp_path / "run"
    bad.write_text(H.CI_RUN.read_text().replace("declare -A DEB=(", "declare -A TOOLS=("))
    with pytest.raises(ValueError, match="no DEB table"):
        H.uncalled_tools(bad)
