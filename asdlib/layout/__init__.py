"""klayout.db layout generators: frame, device placement, pins, one generator per cell family;
and `plan_of`, which loads a cell's layout plan (cells/<cell>/layout.py) for the generators,
the reports and the sweep that read it."""
import importlib.util

from asdlib import ROOT


def plan_of(cell: str):
    """The plan module cells/<cell>/layout.py."""
    spec = importlib.util.spec_from_file_location(f"{cell}_plan", ROOT / "cells" / cell / "layout.py")
    plan = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(plan)
    return plan
