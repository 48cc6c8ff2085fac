"""Kit LVS of a cell: runs the kit's run_lvs.py (deep mode) on its GDS against its CDL.

Makes build/lvs/<name>/ (the kit runner's run dir: .lvsdb report, log, and the netlist
extracted from the layout, <gds>_extracted.cir) from build/gds/<cell>.gds and the LVS
reference cells/<cell>/<cell>.cdl. The kit wants the reference subckt named as the layout
top cell; if the CDL names it otherwise (or holds other subckts) a copy with only that
subckt, renamed, is written to the run dir; a CDL without the subckt asked for is an error
(no other subckt stands in). The verdict (`verdict`) is a match only with the log's match line
alone, exit 0 and the .lvsdb report; a run that decides nothing raises.

    python -m asdlib.signoff.lvs <cell> [--gds GDS] [--cdl CDL] [--top TOP] [--name NAME]

prints MATCH / MISMATCH and exits nonzero on a mismatch.
"""
import argparse
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from asdlib import BUILD
from asdlib.signoff import (cell_cdl, cell_gds, extract_subckt, kit_env, kit_python,
                            run_lvs_py)

MATCH_TEXT = "Congratulations! Netlists match."
MISMATCH_TEXT = "Netlists don't match"


@dataclass
class LvsResult:
    cell: str
    match: bool
    run_dir: Path
    report: Path
    extracted: Path
    log: Path
    seconds: float


def _subckts(cdl: Path) -> list[str]:
    return re.findall(r"^\.SUBCKT\s+(\S+)", Path(cdl).read_text(), re.M | re.I)


def reference_for(cdl: Path, top: str, run_dir: Path, subckt: str | None = None) -> Path:
    """The CDL to compare against: `cdl` itself if it defines `top` (with any subcircuits it
    instantiates, as a block's netlist does), else a copy of the subckt `subckt` renamed to
    `top`. A CDL that defines neither (`subckt` given but absent, or no `subckt` and no `top`)
    is an error naming the subckt looked for: no other subckt stands in for it."""
    names = _subckts(cdl)
    if top in names and subckt in (None, top):
        return Path(cdl)
    want = subckt or top
    if want not in names:
        raise ValueError(f"no .SUBCKT {want} in {cdl} (it defines {names or 'none'})")
    return extract_subckt(cdl, want, run_dir / f"{top}_ref.cdl", rename=top)


def run_lvs(gds, cdl, top: str, name: str | None = None, subckt: str | None = None,
            run_dir: Path | None = None) -> LvsResult:
    """Kit LVS (`--run_mode=deep`) of `top` in `gds` against `cdl`."""
    gds = Path(gds).resolve()
    name = name or gds.stem
    run_dir = Path(run_dir or BUILD / "lvs" / name).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    stem = gds.name.split(".")[0]          # the kit runner names its outputs so
    report = run_dir / f"{stem}.lvsdb"
    log = run_dir / f"{stem}.log"
    extracted = run_dir / f"{stem}_extracted.cir"
    for old in (report, log, extracted):
        old.unlink(missing_ok=True)
    ref = reference_for(Path(cdl), top, run_dir, subckt).resolve()
    cmd = [kit_python(), str(run_lvs_py()), f"--layout={gds}", f"--netlist={ref}",
           f"--topcell={top}", f"--run_dir={run_dir}", "--run_mode=deep"]
    t0 = time.monotonic()
    proc = subprocess.run(cmd, cwd=run_dir, env=kit_env(), capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    secs = time.monotonic() - t0
    (run_dir / "run_lvs.stdout").write_text(proc.stdout + proc.stderr)
    text = log.read_text() if log.exists() else ""
    try:
        match = verdict(text, proc.returncode, report)
    except RuntimeError as e:
        raise RuntimeError(f"{e}, see {run_dir}:\n" + (proc.stdout + proc.stderr)[-3000:])
    return LvsResult(top, match, run_dir, report, extracted, log, secs)


def verdict(log_text: str, returncode: int, report: Path) -> bool:
    """The kit LVS verdict of one run: True (match) only when its log holds the match line and
    not the mismatch line, the runner exited 0 and left its .lvsdb report; False when the log
    holds the mismatch line alone; anything else (no verdict, both lines, a match with a
    nonzero exit or without its report) raises: a run that did not decide is never a match."""
    says_match, says_mismatch = MATCH_TEXT in log_text, MISMATCH_TEXT in log_text
    if says_match and says_mismatch:
        raise RuntimeError("kit LVS log holds both the match and the mismatch line")
    if says_mismatch:
        return False
    if not says_match:
        raise RuntimeError(f"kit LVS gave no verdict (rc {returncode})")
    if returncode != 0:
        raise RuntimeError(f"kit LVS log says match but the runner exited {returncode}")
    if not Path(report).is_file():
        raise RuntimeError(f"kit LVS log says match but left no report {Path(report).name}")
    return True


def format_result(r: LvsResult) -> str:
    return (f"LVS {r.cell}: {'MATCH' if r.match else 'MISMATCH'} in {r.seconds:.1f} s; "
            f"report {r.report}, layout netlist {r.extracted}")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cell")
    ap.add_argument("--gds", help="layout (default build/gds/<cell>.gds)")
    ap.add_argument("--cdl", help="reference (default cells/<cell>/<cell>.cdl)")
    ap.add_argument("--top", help="layout top cell (default <cell>)")
    ap.add_argument("--name", help="run dir name under build/lvs/ (default GDS stem)")
    a = ap.parse_args(argv)
    r = run_lvs(a.gds or cell_gds(a.cell), a.cdl or cell_cdl(a.cell), a.top or a.cell, a.name,
                subckt=a.cell)
    print(format_result(r))
    return 0 if r.match else 1


if __name__ == "__main__":
    sys.exit(main())
