"""Entry point run by `klayout -zz -r asdlib/layout/run.py -rd cell=NAME -rd out=GDS`:
loads cells/<cell>/layout.py (the cell's plan) and calls its family generator (FAMILY,
default the two-stage strip generator dualrail_static). `-rd plan=FILE` lays another plan
module under the cell's name instead (a test's copy of a plan; the build never passes it)."""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

import importlib.util  # noqa: E402

from asdlib.layout import buffer_strip, dualrail_static, planned_strip, plan_of  # noqa: E402


def _plan_file(path: str):
    spec = importlib.util.spec_from_file_location("plan_copy", path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def main(cell_name: str, out: str, plan_path: str | None = None) -> None:
    plan = _plan_file(plan_path) if plan_path else plan_of(cell_name)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    family = getattr(plan, "FAMILY", "dualrail_static")
    if family == "dualrail_static":
        dualrail_static.build(cell_name, plan.STAGES, plan.WIDTH_SITES, out)
    elif family == "buffer_strip":
        buffer_strip.build(cell_name, plan.WIDTH_SITES, out)
    elif family == "planned_strip":
        planned_strip.build(cell_name, plan, out)
    else:
        raise ValueError(f"{cell_name}: unknown layout family {family!r}")
    print(f"layout {cell_name}: {plan.WIDTH_SITES} sites -> {out}")


main(cell, out, globals().get("plan"))  # noqa: F821  (cell, out, plan come from klayout's -rd)
