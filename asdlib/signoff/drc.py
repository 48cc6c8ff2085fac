"""Kit DRC of a GDS: runs the kit's run_drc.py on it and counts violations per rule.

Makes build/drc/<name>/ (the kit runner's run dir, its merged <gds>_<top>_full.lyrdb report)
from a GDS file. Every rule set the kit runs by default is kept (main tables, offgrid/angle,
the sg13g2_maximal extra rules); only density is left out (`--no_density`, reason at DENSITY).
With `antenna` (`--antenna`: the routed blocks) the kit's antenna deck runs too, and its rules
(ANTENNA_RULES) must be among the report's categories.
The report is read strictly: a file that does not parse, or that lacks the rule categories the
decks ran or the items list, is an error naming the file, never zero violations.

    python -m asdlib.signoff.drc <gds> [--top CELL] [--name NAME] [--mp N] [--antenna]

prints the violation count per rule and exits nonzero if there is any violation.
"""
import argparse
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
    run_dir = Path(run_dir or BUILD / "drc" / name).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    for old in run_dir.glob("*.lyrdb"):
        old.unlink()
    cmd = [kit_python(), str(run_drc_py()), f"--path={gds}", f"--topcell={top}",
           f"--run_dir={run_dir}", "--run_mode=deep", DENSITY, f"--mp={mp}",
           f"--density_thr={THREADS}"] + (["--antenna"] if antenna else [])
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
    return DrcResult(gds, top, run_dir, report, counts, secs)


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
