"""Shared pytest helpers: build a project file through the Makefile (so tests always run on
what `make` builds, never on a stand-in), and put tests/ on the import path for tests/cases.

Where tests write: a test never writes into a folder `make` writes (build/pex, build/char,
build/lib, build/drc, build/lvs, build/ok, ...); each test module has its own folder under
WORK_ROOT (build/test/<module>), tmp_path lies under build/pytest, and TMPDIR is build/tmp
(asdlib.TMP), as under `make`.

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

WORK_ROOT = BUILD / "test"        # each test module's own folder: WORK_ROOT / <module name>
BASETEMP = BUILD / "pytest"       # pytest's tmp_path root (unless --basetemp is given)


@pytest.hookimpl(tryfirst=True)
def pytest_configure(config):
    """Before pytest's tmp_path factory reads it: tmp_path and TMPDIR under build/."""
    if config.option.basetemp is None:
        config.option.basetemp = str(BASETEMP)
    TMP.mkdir(parents=True, exist_ok=True)
    os.environ["TMPDIR"] = str(TMP)
    tempfile.tempdir = None           # re-read TMPDIR


def make_targets(*targets: Path) -> list[Path]:
    """`make <targets>` from the repository root in one make run (the Makefile takes ~2 s to
    read); fail the test if any is not produced."""
    rel = [str(Path(t).resolve().relative_to(ROOT)) for t in targets]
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


def makefile_cells() -> list[str]:
    """The Makefile's CELLS (the cells `make` builds and signs off), as make reads them."""
    from asdlib.unmet import makefile_vars
    return makefile_vars("CELLS")["CELLS"].split()
