"""docs/reports/ci_time.md from the output of `.ci/run`: per run its commit, the cores it had, the
wall seconds of each stage and of the whole run, the test count and pytest's slowest tests.

`.ci/run` prints a timing summary at its end (`=== timing summary (wall seconds)`, then
`commit <hash>`, `jobs <n>`, one `  <stage> <seconds>` line per stage and `  total <seconds>`)
and `make test` prints pytest's `slowest N durations` block (pytest --durations) and its
closing line. A log that lacks one of these, or has a line in the summary that is none of
them, is an error naming it: no figure of the report is guessed. A run of `.ci/run` from
before the summary named its commit and jobs is read with them given (`--commit`, `--jobs`);
one whose pytest printed no durations is read when given as such (`--no-durations LABEL`).

    python -m asdlib.ci_time --run "2 cores=LOG" [--run "8 cores=LOG" ...] [--commit LABEL=HASH]
        [--jobs LABEL=N] [--note LABEL=TEXT] [--no-durations LABEL] --out docs/reports/ci_time.md
"""
import argparse
import re
import sys
from pathlib import Path

SUMMARY = "=== timing summary (wall seconds)"
_STAGE = re.compile(r"^\s+([\w-]+)\s+(\d+)\s*$")
_DURATION = re.compile(r"^\s*(\d+(?:\.\d+)?)s\s+(setup|call|teardown)\s+(\S.*?)\s*$")
_SLOWEST = re.compile(r"^=+ slowest (\d+) durations =+$")
_CLOSING = re.compile(r"^=*\s*(\d+ (?:passed|failed)\b.*?) in ([\d.]+)s(?: \([\d:]+\))?\s*=*$")
SLOWEST_SHOWN = 15


class LogError(ValueError):
    """A .ci/run log that does not hold what the report needs."""


def parse(text: str, where: str = "log", slowest_block: bool = True) -> dict:
    """{commit, jobs, stages: [(name, s)], total, slowest: [(s, phase, test)], closing, pytest_s}
    of one .ci/run log (commit and jobs None where the summary does not name them)."""
    lines = text.splitlines()
    starts = [i for i, l in enumerate(lines) if l.strip() == SUMMARY]
    if len(starts) != 1:
        raise LogError(f"{where}: {len(starts)} timing summaries ('{SUMMARY}'), not one")
    run = dict(commit=None, jobs=None, stages=[], total=None)
    for line in lines[starts[0] + 1:]:
        if line.startswith("==="):
            break
        if line.startswith("commit "):
            run["commit"] = line.split()[1]
        elif line.startswith("jobs "):
            run["jobs"] = int(line.split()[1])
        elif (m := _STAGE.match(line)):
            if m.group(1) == "total":
                run["total"] = int(m.group(2))
            else:
                run["stages"].append((m.group(1), int(m.group(2))))
        else:
            raise LogError(f"{where}: a line of the timing summary not read: {line!r}")
    if run["total"] is None or not run["stages"]:
        raise LogError(f"{where}: the timing summary has no stage or no total line")
    slowest = _slowest(lines, where, slowest_block)
    closing = [m for l in lines if (m := _CLOSING.match(l.strip()))]
    if not closing:
        raise LogError(f"{where}: no closing line of pytest ('N passed ... in S s')")
    run.update(slowest=slowest, closing=closing[-1].group(1), pytest_s=float(closing[-1].group(2)))
    return run


def _slowest(lines: list[str], where: str, printed: bool) -> list[tuple[float, str, str]]:
    """pytest's slowest durations [(s, phase, test)]: the one block's rows where the run
    printed it; [] for a run given as printing none (an error if it did print one)."""
    heads = [i for i, l in enumerate(lines) if _SLOWEST.match(l.strip())]
    if not printed:
        if heads:
            raise LogError(f"{where}: given as printing no slowest durations, but it does")
        return []
    if len(heads) != 1:
        raise LogError(f"{where}: {len(heads)} 'slowest N durations' blocks of pytest, not one")
    slowest = []
    for line in lines[heads[0] + 1:]:
        m = _DURATION.match(line)
        if not m:
            break             # a blank line or pytest's note on hidden short durations ends it
        slowest.append((float(m.group(1)), m.group(2), m.group(3)))
    if not slowest:
        raise LogError(f"{where}: the slowest-durations block lists no test")
    return slowest


def render(runs: list[tuple[str, dict, str]]) -> str:
    """The report: a table of stage seconds (one column per run), then per run its slowest
    tests. runs: [(label, parsed run, note)]."""
    out = ["# CI wall time", "",
           "Written by `python -m asdlib.ci_time` from the output of clean-clone `.ci/run` runs "
           "(a fresh clone with an empty HOME and `CI=true`, as CI runs it). The seconds are "
           "wall times of those runs on this machine; they are host-dependent and no check "
           "passes or fails on them (the list's CI row holds the total of the last run on the "
           "figure's cores).", ""]
    for label, run, note in runs:
        out.append(f"- **{label}**: commit {run['commit']}, {run['jobs']} jobs"
                   + (f"; {note}" if note else "") + f"; pytest: {run['closing']}.")
    names = []
    for _, run, _ in runs:
        names += [n for n, _ in run["stages"] if n not in names]
    out += ["", "| stage | " + " | ".join(label for label, _, _ in runs) + " |",
            "|---|" + "---:|" * len(runs)]
    for n in names + ["total"]:
        cells = []
        for _, run, _ in runs:
            s = run["total"] if n == "total" else dict(run["stages"]).get(n)
            cells.append("-" if s is None else f"{s} s ({s / 60:.1f} min)")
        out.append(f"| {n} | " + " | ".join(cells) + " |")
    for label, run, _ in runs:
        if not run["slowest"]:
            out += ["", f"## Slowest tests: {label} (commit {run['commit']})", "",
                    "Not printed: pytest ran without --durations at this commit."]
            continue
        out += ["", f"## The {SLOWEST_SHOWN} slowest tests: {label} (commit {run['commit']})", "",
                "| s | phase | test |", "|---:|---|---|"]
        out += [f"| {s:.1f} | {ph} | `{t}` |" for s, ph, t in run["slowest"][:SLOWEST_SHOWN]]
    return "\n".join(out) + "\n"


def _pairs(values, what):
    out = {}
    for v in values or ():
        if "=" not in v:
            raise SystemExit(f"--{what} takes LABEL=VALUE, not {v!r}")
        k, x = v.split("=", 1)
        out[k] = x
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--run", action="append", required=True, help="LABEL=LOG (.ci/run's output)")
    ap.add_argument("--commit", action="append", help="LABEL=HASH, for a log that does not name it")
    ap.add_argument("--jobs", action="append", help="LABEL=N, for a log that does not name it")
    ap.add_argument("--note", action="append", help="LABEL=TEXT: how the run was made")
    ap.add_argument("--no-durations", action="append", default=[],
                    help="LABEL of a run whose pytest printed no slowest durations")
    ap.add_argument("--out", required=True)
    a = ap.parse_args(argv)
    commits, jobs, notes = _pairs(a.commit, "commit"), _pairs(a.jobs, "jobs"), _pairs(a.note, "note")
    logs = _pairs(a.run, "run")
    unknown = set(a.no_durations) - set(logs)
    if unknown:
        raise SystemExit(f"--no-durations names no run: {sorted(unknown)}")
    runs = []
    for label, log in logs.items():
        run = parse(Path(log).read_text(errors="replace"), log,
                    slowest_block=label not in a.no_durations)
        run["commit"] = run["commit"] or commits.get(label)
        run["jobs"] = run["jobs"] or (int(jobs[label]) if label in jobs else None)
        if run["commit"] is None or run["jobs"] is None:
            raise LogError(f"{log}: the log names no commit or jobs: give --commit / --jobs {label}=")
        runs.append((label, run, notes.get(label, "")))
    Path(a.out).write_text(render(runs))
    print(f"wrote {a.out}: {len(runs)} runs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
