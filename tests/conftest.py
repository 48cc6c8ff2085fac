"""Shared pytest helpers: build a project file through the Makefile (so tests always run on
what `make` builds, never on a stand-in), and put tests/ on the import path for tests/cases."""
import subprocess
import sys
from pathlib import Path

import pytest

from asdlib import ROOT

sys.path.insert(0, str(Path(__file__).parent))


def make_target(target: Path) -> Path:
    """`make <target>` from the repository root; fail the test if it is not produced."""
    rel = Path(target).resolve().relative_to(ROOT)
    p = subprocess.run(["make", "-C", str(ROOT), str(rel)], capture_output=True, text=True)
    if p.returncode != 0 or not Path(target).exists():
        pytest.fail(f"`make {rel}` did not produce it:\n{p.stdout[-3000:]}{p.stderr[-3000:]}")
    return Path(target)
