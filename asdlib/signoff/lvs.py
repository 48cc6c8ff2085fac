"""Kit LVS of a cell: runs the kit's run_lvs.py (deep mode) on its GDS against its CDL.

Makes build/lvs/<name>/ (the kit runner's run dir: .lvsdb report, log, and the netlist
extracted from the layout, <gds>_extracted.cir; and result.json: the verdict, the runner's exit
code and the sha256 of the GDS and CDL it compared) from build/gds/<cell>.gds and the LVS
reference cells/<cell>/<cell>.cdl. The kit wants the reference subckt named as the layout
top cell; if the CDL names it otherwise (or holds other subckts) a copy with only that
subckt, renamed, is written to the run dir; a CDL without the subckt asked for is an error
(no other subckt stands in). The verdict (`verdict`) is a match only with the log's match line
alone, exit 0 and the .lvsdb report; a run that decides nothing raises.
A test reads the result of the run `make lvs` made (`read_result`) instead of running the same
LVS on the same cell again; the result must be of that very GDS and CDL (their sha256), top
cell and reference subckt, and the verdict, taken again from its kept log, exit code and
report, must be the one it recorded.

    python -m asdlib.signoff.lvs <cell> [--gds GDS] [--cdl CDL] [--top TOP] [--name NAME]

prints MATCH / MISMATCH and exits nonzero on a mismatch.
"""
import argparse
import hashlib
import json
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
MODE = "--run_mode=deep"
# the run's result, written beside its report when the run decided (a run that raised leaves none)
RESULT = "result.json"


@dataclass
class LvsResult:
    cell: str
    match: bool
    run_dir: Path
    report: Path
    extracted: Path
    log: Path
    seconds: float


class ResultError(RuntimeError):
    """A kept LVS result that is missing, unreadable, or not of the layout and reference asked."""


def sha256(path: Path) -> str:
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def run_dir_of(gds, name: str | None = None, run_dir: Path | None = None) -> Path:
    """The run dir of an LVS of `gds`: `run_dir`, else build/lvs/<name or GDS stem>."""
    return Path(run_dir or BUILD / "lvs" / (name or Path(gds).stem)).resolve()


def _outputs(run_dir: Path, gds: Path) -> tuple[Path, Path, Path]:
    """(report, log, extracted netlist) as the kit runner names them."""
    stem = Path(gds).name.split(".")[0]
    return (run_dir / f"{stem}.lvsdb", run_dir / f"{stem}.log",
            run_dir / f"{stem}_extracted.cir")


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
    run_dir = run_dir_of(gds, name, run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    report, log, extracted = _outputs(run_dir, gds)
    for old in (report, log, extracted, run_dir / RESULT):
        old.unlink(missing_ok=True)
    ref = reference_for(Path(cdl), top, run_dir, subckt).resolve()
    inputs = dict(gds_sha256=sha256(gds), cdl_sha256=sha256(cdl), top=top,
                  subckt=subckt or top, mode=MODE)       # what the runner compares
    cmd = [kit_python(), str(run_lvs_py()), f"--layout={gds}", f"--netlist={ref}",
           f"--topcell={top}", f"--run_dir={run_dir}", MODE]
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
    (run_dir / RESULT).write_text(json.dumps(dict(
        gds=str(gds), cdl=str(Path(cdl).resolve()), **inputs, rc=proc.returncode, match=match,
        seconds=round(secs, 1)), indent=1) + "\n")
    return LvsResult(top, match, run_dir, report, extracted, log, secs)


def read_result(gds, cdl, top: str, name: str | None = None, subckt: str | None = None,
                run_dir: Path | None = None) -> LvsResult:
    """The LvsResult that run_lvs with these arguments gave when it last ran (build/lvs/<name>/
    result.json), read instead of running it again. A ResultError when the result is missing
    or unreadable, or is of another layout or reference (a sha256 now differs), top cell or
    subckt; the verdict is taken again (`verdict`) from the kept log, exit code and report,
    and must be the one recorded."""
    gds = Path(gds).resolve()
    run_dir = run_dir_of(gds, name, run_dir)
    path = run_dir / RESULT
    report, log, extracted = _outputs(run_dir, gds)
    try:
        rec = json.loads(path.read_text())
        want = dict(gds_sha256=sha256(gds), cdl_sha256=sha256(cdl), top=top,
                    subckt=subckt or top, mode=MODE)
        got = {k: rec[k] for k in want}
        rc, match, secs = int(rec["rc"]), rec["match"], float(rec["seconds"])
        again = verdict(log.read_text(), rc, report)
    except (OSError, ValueError, KeyError, TypeError, RuntimeError) as e:
        raise ResultError(f"no readable LVS result {path} ({type(e).__name__}: {e})") from e
    if got != want:
        diff = [k for k in want if got[k] != want[k]]
        raise ResultError(f"LVS result {path} is not of {gds.name} against {Path(cdl).name} "
                          f"top {top} (differs in {diff}): run the LVS again")
    if again is not match:
        raise ResultError(f"LVS result {path} says match={match}, its log {log} says {again}")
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
