"""Kit DRC of a GDS: runs the kit's run_drc.py on it and counts violations per rule.

Makes build/drc/<name>/ (the kit runner's run dir, its merged <gds>_<top>_full.lyrdb report,
and result.json: the run's counts, options and the sha256 of the GDS it ran on) from a GDS
file. Every rule set the kit runs by default is kept (main tables, offgrid/angle, the
sg13g2_maximal extra rules); only density is left out (`--no_density`, reason at DENSITY).
With `antenna` (`--antenna`: the routed blocks) the kit's antenna deck runs too, and its rules
(ANTENNA_RULES) must be among the report's categories.
The report is read strictly: a file that does not parse, or that lacks the rule categories the
decks ran or the items list, is an error naming the file, never zero violations.
A test reads the result of the run `make drc` made (`read_result`) instead of running the same
DRC on the same layout again; the result must be of that very GDS (its sha256), top cell and
options, and its report, read again, must give the counts it recorded.

    python -m asdlib.signoff.drc <gds> [--top CELL] [--name NAME] [--mp N] [--antenna]

prints the violation count per rule and exits nonzero if there is any violation.
"""
import argparse
import hashlib
import json
import subprocess
import sys
import time
import xml.etree.ElementTree as ET
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from asdlib import BUILD
from asdlib.signoff import kit_env, kit_python, run_drc_py


# Density (`--no_density`, on cells and on the routed blocks alike): the kit's density rules
# are coverage minimums and maximums per layer over the whole chip (e.g. M1.j / M1.k) and over
# every 800 um x 800 um window of it (AFil.g2 / g3, MFil.h, ...), met by the filler shapes the
# chip's fill step adds. A cell, or a routed block that a chip places, is not a chip and
# carries no filler shapes, so density is left to the chip that places it.
DENSITY = "--no_density"
# the antenna deck's rules all start so (Ant.a, Ant.b_Metal1, ...): a report of a run with the
# antenna deck that declares none of them did not run it
ANTENNA_RULES = "Ant."

# KLayout threads per deck. The runner passes its --density_thr to every deck as `threads`
# (default: every core); the maximal deck in deep mode with several threads dies now and then
# on a thread collision (KLayout bug report 1907; one CI run lost its block DRC so), and a run is
# one process on one core here anyway (the build runs the DRCs in parallel)
THREADS = 1
# the run's result, written beside its report when the run decided (a run that raised leaves none)
RESULT = "result.json"


@dataclass
class DrcResult:
    gds: Path
    top: str
    run_dir: Path
    report: Path
    counts: dict = field(default_factory=dict)   # rule -> violation count
    seconds: float = 0.0

    @property
    def clean(self) -> bool:
        return not self.counts

    @property
    def total(self) -> int:
        return sum(self.counts.values())


def top_cell_of(gds: Path) -> str:
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    tops = [c.name for c in ly.top_cells()]
    if len(tops) != 1:
        raise ValueError(f"{gds} has {len(tops)} top cells {tops}; give --top")
    return tops[0]


class ReportError(RuntimeError):
    """A DRC report that cannot be read as the kit's decks write it."""


class ResultError(RuntimeError):
    """A kept DRC result that is missing, unreadable, or not of the layout and options asked."""


def sha256(path: Path) -> str:
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def run_dir_of(gds, name: str | None = None, run_dir: Path | None = None) -> Path:
    """The run dir of a DRC of `gds`: `run_dir`, else build/drc/<name or GDS stem>."""
    return Path(run_dir or BUILD / "drc" / (name or Path(gds).stem)).resolve()


def options(mp: int = 1, antenna: bool = False) -> list[str]:
    """The runner's options besides the layout, top cell and run dir."""
    return (["--run_mode=deep", DENSITY, f"--mp={mp}", f"--density_thr={THREADS}"]
            + (["--antenna"] if antenna else []))


def parse_lyrdb(report: Path) -> dict:
    """Violation count per rule (category) in a KLayout report database. The report must be
    one: a <report-database> with the rule categories the decks ran (at least one) and an
    <items> list (empty when clean), every item naming one of those categories; an empty,
    unparsable or cut file, or an item of no declared rule, is a ReportError naming the file."""
    return _parse(Path(report))[0]


def _parse(report: Path) -> tuple[dict, set]:
    """(violation count per rule, the rules the report declares): see parse_lyrdb."""
    try:
        root = ET.parse(report).getroot()
    except (ET.ParseError, OSError) as e:
        raise ReportError(f"DRC report {report} cannot be read ({e}): not zero violations") from e
    if root.tag != "report-database":
        raise ReportError(f"DRC report {report}: root <{root.tag}>, not <report-database>")
    cats = root.find("categories")
    rules = {(c.findtext("name") or "").strip().strip("'") for c in
             (cats.iter("category") if cats is not None else [])} - {""}
    if not rules:
        raise ReportError(f"DRC report {report}: no rule categories (the decks ran no rule)")
    items = root.find("items")
    if items is None:
        raise ReportError(f"DRC report {report}: no <items> list")
    counts = Counter()
    for item in items:
        cat = (item.findtext("category") or "").strip().strip("'")
        if cat not in rules:
            raise ReportError(f"DRC report {report}: an item of category {cat!r}, not a rule "
                              "the report declares")
        counts[cat] += 1
    return dict(sorted(counts.items())), rules


def run_drc(gds, top: str | None = None, name: str | None = None, mp: int = 1,
            run_dir: Path | None = None, antenna: bool = False) -> DrcResult:
    """Run the kit DRC (all default rule sets, no density; with `antenna` the antenna deck too)
    on `gds`; return counts per rule."""
    gds = Path(gds).resolve()
    top = top or top_cell_of(gds)
    name = name or gds.stem
    run_dir = run_dir_of(gds, name, run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    for old in [*run_dir.glob("*.lyrdb"), run_dir / RESULT]:
        old.unlink(missing_ok=True)
    digest = sha256(gds)          # of the layout the runner reads
    cmd = [kit_python(), str(run_drc_py()), f"--path={gds}", f"--topcell={top}",
           f"--run_dir={run_dir}"] + options(mp, antenna)
    t0 = time.monotonic()
    proc = subprocess.run(cmd, cwd=run_dir, env=kit_env(), capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    secs = time.monotonic() - t0
    (run_dir / "run_drc.stdout").write_text(proc.stdout + proc.stderr)
    # the runner merges its decks' reports into one <gds>_<top>_full.lyrdb; a deck that
    # stops (a crash, a kill) leaves only the reports of the decks before it, which must not
    # read as a clean run
    report = run_dir / f"{gds.stem}_{top}_full.lyrdb"
    tail = (proc.stdout + proc.stderr)[-3000:]
    if not report.exists():
        raise RuntimeError(f"kit DRC of {gds.name} did not finish every deck (rc {proc.returncode}, "
                           f"no merged report in {run_dir}); the runner's last output:\n{tail}")
    counts, rules = _parse(report)
    if antenna and not any(r.startswith(ANTENNA_RULES) for r in rules):
        raise ReportError(f"DRC report {report}: no antenna rule ({ANTENNA_RULES}*) although the "
                          "antenna deck was asked for")
    # the runner's own verdict must agree with ours (guards the parser)
    if (proc.returncode != 0) != bool(counts):
        raise RuntimeError(f"kit DRC rc {proc.returncode} disagrees with report {report}: "
                           f"{counts}; the runner's last output:\n{tail}")
    (run_dir / RESULT).write_text(json.dumps(dict(
        gds=str(gds), gds_sha256=digest, top=top, options=options(mp, antenna),
        rc=proc.returncode, report=report.name, counts=counts, seconds=round(secs, 1)),
        indent=1) + "\n")
    return DrcResult(gds, top, run_dir, report, counts, secs)


def read_result(gds, top: str, name: str | None = None, mp: int = 1,
                run_dir: Path | None = None, antenna: bool = False) -> DrcResult:
    """The DrcResult that run_drc with these arguments gave when it last ran (build/drc/<name>/
    result.json), read instead of running it again. A ResultError when the result is missing
    or unreadable, when it is of another layout (the GDS's sha256 now differs), top cell or
    options, or when its report, read again by the strict parser, gives other counts."""
    gds = Path(gds).resolve()
    path = run_dir_of(gds, name, run_dir) / RESULT
    try:
        rec = json.loads(path.read_text())
        want = dict(gds_sha256=sha256(gds), top=top, options=options(mp, antenna))
        got = {k: rec[k] for k in want}
        report, counts, secs = path.parent / rec["report"], rec["counts"], float(rec["seconds"])
    except (OSError, ValueError, KeyError, TypeError) as e:
        raise ResultError(f"no readable DRC result {path} ({type(e).__name__}: {e})") from e
    if got != want:
        diff = [k for k in want if got[k] != want[k]]
        raise ResultError(f"DRC result {path} is not of {gds.name} top {top} with these "
                          f"options (differs in {diff}): run the DRC again")
    again = parse_lyrdb(report)
    if again != counts:
        raise ResultError(f"DRC result {path} says {counts}, its report {report} {again}")
    return DrcResult(gds, top, path.parent, report, counts, secs)


def format_result(r: DrcResult) -> str:
    lines = [f"DRC {r.top} ({r.gds.name}): " + ("CLEAN" if r.clean else f"{r.total} violations")
             + f" in {r.seconds:.1f} s, report {r.report}"]
    lines += [f"  {rule}: {n}" for rule, n in r.counts.items()]
    return "\n".join(lines)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds")
    ap.add_argument("--top", help="top cell (default: the GDS's only top cell)")
    ap.add_argument("--name", help="run dir name under build/drc/ (default: GDS stem)")
    ap.add_argument("--mp", type=int, default=1, help="kit runner parallel parts")
    ap.add_argument("--antenna", action="store_true", help="also the kit's antenna deck")
    a = ap.parse_args(argv)
    r = run_drc(a.gds, a.top, a.name, a.mp, antenna=a.antenna)
    print(format_result(r))
    return 0 if r.clean else 1


if __name__ == "__main__":
    sys.exit(main())
