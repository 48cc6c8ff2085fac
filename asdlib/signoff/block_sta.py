"""Static timing, leakage and area of a routed block at one corner, by OpenROAD's OpenSTA.

From the routed database and parasitics ORFS wrote (results/.../6_final.odb, 6_final.spef), the
Liberty files of the corner (ours from build/lib and the kit's, or the kit's alone for a
kit-cell block) and the block's kind:
- a dual-rail block ("dualrail"): the evaluation path (a data input rising to an output rail
  rising, the longest), the null path (a data input falling, or RESET rising, to an output
  rail falling, the longest);
- a single-rail block ("single"): the longest input -> output path, either edge;
and for both: leakage (report_power, W), cell area and core area (report_design_area).
The constraints are the block's own SDC file, the one ORFS placed and routed it with (spec.toml
[sdc]: virtual clock, I/O delays, input transition, output load; no derate): the script reads it
and sets none of its own. The parasitics are ORFS's 6_final.spef, extracted with the platform's
one typical RC set (spec.toml [rc]) at every Liberty corner. The Liberty files are read as
they are, as any user reads them: the RREG is described there as the stage it is while
evaluating (input rail -> output rail, rise; RESET -> output rail, negative unate: rising
clears, falling re-evaluates; no latch group), so an evaluation path runs from the block's
inputs to its outputs through an RREG cut, and RESET's paths through it for both its edges.
CLI: python -m asdlib.signoff.block_sta ODB SPEF --corner tt|ss --kind dualrail|single [--json OUT]
"""
import argparse
import json
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from asdlib import BUILD, ROOT
from asdlib.corners import CORNERS
from asdlib.spec import SPEC, sdc

KIT_LIB_DIR = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
KINDS = ("dualrail", "single")


def sdc_file(kind: str, spec: dict = SPEC) -> Path:
    """The block SDC of a kind (spec.toml [sdc.<kind>] file): what ORFS and this STA read."""
    return ROOT / sdc(kind, spec)["file"]


def liberty_files(corner: str, ours: bool) -> list[Path]:
    import os
    c = CORNERS[corner]
    kit = Path(os.environ["PDK_ROOT"]) / KIT_LIB_DIR / c.kit_liberty
    libs = [kit]
    if ours:
        libs.append(ROOT / "build" / "lib" / f"{c.liberty_name}.lib")
    return libs


def script(odb: Path, spef: Path, libs, kind: str) -> str:
    L = [f"read_liberty {{{p}}}" for p in libs]
    L += [f"read_db {{{odb}}}", f"read_spef {{{spef}}}", f"read_sdc {{{sdc_file(kind)}}}"]
    if kind == "dualrail":
        data = "[get_ports -quiet {A_* B_*}]"
        L += [f"puts \"PATH eval\"; report_checks -path_delay max -rise_from {data} -rise_to [all_outputs] -digits 4",
              f"puts \"PATH null_data\"; report_checks -path_delay max -fall_from {data} -fall_to [all_outputs] -digits 4",
              "puts \"PATH null_reset\"; report_checks -path_delay max -rise_from [get_ports RESET] -fall_to [all_outputs] -digits 4"]
    else:
        L += ["puts \"PATH max\"; report_checks -path_delay max -from [all_inputs] -to [all_outputs] -digits 4"]
    L += ["puts \"POWER\"; report_power -digits 6", "puts \"AREA\"; report_design_area", "exit"]
    return "\n".join(L) + "\n"


def parse(out: str) -> dict:
    res = {}
    for block in out.split("PATH ")[1:]:
        name = block.split()[0]
        m = re.search(r"^\s*([-0-9.]+)\s+data arrival time", block, re.M)
        res[name] = float(m.group(1)) if m else None
        sp = re.search(r"Startpoint: (\S+)", block)
        ep = re.search(r"Endpoint: (\S+)", block)
        res[name + "_path"] = f"{sp.group(1)} -> {ep.group(1)}" if sp and ep else None
    m = re.search(r"^Total\s+([-0-9.eE+]+)\s+([-0-9.eE+]+)\s+([-0-9.eE+]+)\s+([-0-9.eE+]+)", out, re.M)
    res["leakage_w"] = float(m.group(3)) if m else None
    m = re.search(r"Design area ([0-9.]+) um\^2 ([0-9.]+)% utilization", out)
    if m:
        res["cell_area_um2"] = float(m.group(1))
        res["core_area_um2"] = float(m.group(1)) / (float(m.group(2)) / 100)
    return res


def run(odb, spef, corner: str, kind: str) -> dict:
    libs = liberty_files(corner, ours=(kind == "dualrail"))
    BUILD.mkdir(exist_ok=True)
    with tempfile.TemporaryDirectory(dir=BUILD) as d:
        tcl = Path(d) / "sta.tcl"
        tcl.write_text(script(Path(odb).resolve(), Path(spef).resolve(), libs, kind))
        p = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(tcl)],
                           capture_output=True, text=True, stdin=subprocess.DEVNULL)
    out = p.stdout + p.stderr
    if p.returncode != 0:
        raise RuntimeError(f"openroad STA failed (rc {p.returncode}):\n{out[-3000:]}")
    res = parse(out)
    res.update(corner=corner, kind=kind)
    return res


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("odb")
    ap.add_argument("spef")
    ap.add_argument("--corner", required=True, choices=sorted(CORNERS))
    ap.add_argument("--kind", required=True, choices=KINDS)
    ap.add_argument("--json")
    a = ap.parse_args(argv)
    res = run(a.odb, a.spef, a.corner, a.kind)
    print(json.dumps(res, indent=1))
    if a.json:
        Path(a.json).parent.mkdir(parents=True, exist_ok=True)
        Path(a.json).write_text(json.dumps(res, indent=1))
    if a.kind == "dualrail":             # the null path: from a data input or from RESET
        missing = res.get("eval") is None or (res.get("null_data") is None and res.get("null_reset") is None)
    else:
        missing = res.get("max") is None
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
