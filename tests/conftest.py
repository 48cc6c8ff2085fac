"""Shared pytest helpers: build a project file through the Makefile (so tests always run on
what `make` builds, never on a stand-in), and put tests/ on the import path for tests/cases.

Where tests write: a test never writes into a folder `make` writes (build/pex, build/char,
build/lib, build/drc, build/lvs, build/ok, ...); each test module has its own folder under
WORK_ROOT (build/test/<module>), tmp_path lies under build/pytest, and TMPDIR is build/tmp
(asdlib.TMP), as under `make`. Under pytest-xdist (`make test` runs one worker per core) each
worker has its own WORK_ROOT, build/test/<worker id>, and its own tmp_path root
(build/pytest/<worker id>, xdist's own): two workers never write one folder.

The hooks of tests/noskip.py are registered here: a skipped, xfailed or xpassed test fails the
session (a target not met yet is a row of docs/unmet.md, never a skip)."""
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import pytest

from asdlib import BUILD, ROOT, TMP

sys.path.insert(0, str(Path(__file__).parent))

from noskip import (pytest_collectreport, pytest_runtest_logreport,  # noqa: E402,F401  (hooks)
                    pytest_sessionfinish, pytest_sessionstart, pytest_terminal_summary)

# each test module's own folder: WORK_ROOT / <module name>; a pytest-xdist worker's under its id
# (xdist sets PYTEST_XDIST_WORKER before this file is imported)
WORKER = os.environ.get("PYTEST_XDIST_WORKER")
WORK_ROOT = BUILD / "test" / WORKER if WORKER else BUILD / "test"
BASETEMP = BUILD / "pytest"       # pytest's tmp_path root (unless --basetemp is given)


def module_folder(module_name: str) -> Path:
    """A test module's own folder under WORK_ROOT (read at call time: a test may stand in a
    worker)."""
    return WORK_ROOT / module_name


@pytest.fixture(autouse=True, scope="module")
def module_work_folder(request):
    """The module's folder exists before its first test: under xdist a module's tests run on
    several workers, each with its own WORK_ROOT, so the test that writes a file into it may be
    the first of that module on its worker (the clean-clone CI of cf9ea73 failed
    test_recheck_fails_on_halved_delay so)."""
    folder = module_folder(request.module.__name__)
    folder.mkdir(parents=True, exist_ok=True)
    return folder


@pytest.hookimpl(tryfirst=True)
def pytest_configure(config):
    """Before pytest's tmp_path factory reads it: tmp_path and TMPDIR under build/."""
    if config.option.basetemp is None:
        config.option.basetemp = str(BASETEMP)
    TMP.mkdir(parents=True, exist_ok=True)
    os.environ["TMPDIR"] = str(TMP)
    tempfile.tempdir = None           # re-read TMPDIR


# modules whose module-scoped fixture runs a long tool once for all of their tests: under
# pytest-xdist (`make test`: --dist loadgroup) each is one group that one worker runs, so the
# fixture runs once, as in a serial session; a module-scoped fixture with params (test_recheck's
# corners) makes one group per param. Every other test is handed to whichever worker is free.
SHARED_FIXTURE_MODULES = ("test_chain", "test_chain_sta", "test_char_batching", "test_fingers",
                          "test_lvs_damage",
                          "test_mult_gates", "test_pex", "test_recheck", "test_sum_forms",
                          "test_unmet")


def xdist_group(item) -> str | None:
    """The group of a test (None: not grouped): its module's name, and the values of the
    module-scoped fixtures' params it runs with."""
    module = item.module.__name__ if getattr(item, "module", None) else None
    if module not in SHARED_FIXTURE_MODULES:
        return None
    callspec = getattr(item, "callspec", None)
    params = []
    if callspec is not None:
        for name, defs in sorted(item._fixtureinfo.name2fixturedefs.items()):
            if name in callspec.params and defs and defs[-1].scope == "module":
                params.append(str(callspec.params[name]))
    return "-".join([module, *sorted(set(params))])


@pytest.hookimpl(tryfirst=True)
def pytest_collection_modifyitems(config, items):
    """Before pytest-xdist reads the marks: each test of a SHARED_FIXTURE_MODULES module gets
    its xdist_group."""
    for item in items:
        group = xdist_group(item)
        if group:
            item.add_marker(pytest.mark.xdist_group(group))


def make_targets(*targets: Path) -> list[Path]:
    """`make <targets>` from the repository root in one make run; fail the test if any is not
    produced. Under pytest-xdist the targets must be up to date already (`make -q`): what a
    test reads from a stage is made by `make test`'s stages before the workers start, so two
    workers never make one file at once; a target that is not fails the test, naming it."""
    rel = [str(Path(t).resolve().relative_to(ROOT)) for t in targets]
    if WORKER:
        q = subprocess.run(["make", "-q", "-C", str(ROOT), *rel], capture_output=True,
                           text=True, stdin=subprocess.DEVNULL)
        if q.returncode != 0:
            pytest.fail(f"`make {' '.join(rel)}`: not made before pytest started (make -q: "
                        f"exit {q.returncode}); under pytest-xdist a test reads what `make "
                        f"test`'s stages made (add it to a stage):\n{q.stderr[-2000:]}")
        p = q                   # up to date: nothing for make to run
    else:
        p = subprocess.run(["make", "-C", str(ROOT), *rel], capture_output=True, text=True,
                           stdin=subprocess.DEVNULL)
    missing = [r for r, t in zip(rel, targets) if not Path(t).exists()]
    if p.returncode != 0 or missing:
        pytest.fail(f"`make {' '.join(rel)}` did not produce {' '.join(missing) or 'them'}:\n"
                    f"{p.stdout[-3000:]}{p.stderr[-3000:]}")
    return [Path(t) for t in targets]


def make_target(target: Path) -> Path:
    """`make <target>` from the repository root; fail the test if it is not produced."""
    return make_targets(target)[0]


def signed_off(cell: str) -> dict:
    """{corner: result} of the cell's functional sign-off at CI's corners, as `make char` ran
    it on the extracted layout (build/ok/func/<cell>.ok, results in build/char/func/<cell>.json):
    the tests read it instead of simulating the same netlist again, and simulate only their
    damaged copies."""
    import json
    from asdlib import BUILD
    from asdlib.char.functional import RESULTS_DIR
    make_target(BUILD / "ok" / "func" / f"{cell}.ok")
    return json.loads((RESULTS_DIR / f"{cell}.json").read_text())


def lvs_signed_off(cell: str, gds: Path, cdl: Path):
    """The kit LVS `make lvs` ran on the cell (build/ok/lvs/<cell>.ok; its result
    build/lvs/<cell>/result.json, asdlib.signoff.lvs.read_result), read instead of run again:
    an error unless it is of this very GDS and CDL."""
    from asdlib.signoff.lvs import read_result
    make_target(BUILD / "ok" / "lvs" / f"{cell}.ok")
    return read_result(gds, cdl, cell)


def makefile_cells() -> list[str]:
    """The Makefile's CELLS (the cells `make` builds and signs off), as make reads them."""
    from asdlib.unmet import makefile_vars
    return makefile_vars("CELLS")["CELLS"].split()
