"""The chain bench's results: build/chain/<corner>.json (measure) and the report rendered from
them, build/chain/chain.md (write), for the cells of the Makefile's CELLS that are chained
(asdlib.chain.chained_cells) and the kit's chains (asdlib.chain.KIT_CHAINS), at CI's corners.

    python -m asdlib.chain.report measure <CELLS> [--corners tt ss] [-j N]
    python -m asdlib.chain.report write <CELLS> [--out build/chain/chain.md]
    python -m asdlib.chain.report check <CELLS>

`make chain` (and so `make test`) writes only under build/: the committed report,
docs/reports/chain.md (REPORT), is a copy of build/chain/chain.md (BUILD_REPORT) made on purpose
by `make chain-report`. check (and tests/test_chain.py) compares the committed report with the
fresh results and the fresh report: check_committed.

measure runs every chain once per corner (asdlib.chain.bench), at most one ngspice run at a time
per core the process may use (max_parallel; each run one thread and independent of the others,
so the figures do not depend on how many run at once), and writes one JSON per corner:
    {"corner", "vdd", "temp_c", "made_by": {"target", "commit", "uncommitted_changes",
     "seconds", "parallel_runs"},
     "chains": {<cell>: {"kind": "ours", "compare": <kit cell>, "stages": {"eval": {"T": [ps
     per stage 1..7], "F": [...]}, "null": {"T": [...], "F": [...] or null}}, "null_holds":
     {rail: why}, "eval_ps": {"T", "F"}, "eval_worst_ps", "null_ps": {"T", "F"},
     "null_worst_ps", "ratio"},
                <kit cell>: {"kind": "kit", "compare": null, "stages": {"rise": [...], "fall":
     [...]}, "rise_ps", "fall_ps", "worst_ps"}}}
ratio = eval_worst_ps / the compared kit cell's worst_ps at the same corner. read_json checks a
file against this form and recomputes every figure from its stages (a file missing, not JSON,
short of a key, a stage or a chain, or with a figure that its stages do not give is a
ChainError). write renders the report from the JSON files; compare_report checks a report's
numbers against them within REPORT_TOL_REL (delays) and RATIO_TOL (ratios); check_committed
adds that every line of the committed report outside the corners' tables is the fresh report's
line (the commit, the uncommitted-changes note, the seconds and the ngspice runs at once of the
`Made by` line aside: they name the run, not the results).
"""
import argparse
import difflib
import json
import os
import re
import sys
import time
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from pathlib import Path

from asdlib import ROOT, checkout_state
from asdlib.chain import (CHAIN_DIR, KIT_CHAINS, MEAN_STAGES, NONCONTROLLING, STAGES, WIRE_FF,
                          ChainError, chained_cells)
from asdlib.chain import bench as B

REPORT = ROOT / "docs" / "reports" / "chain.md"     # committed: `make chain-report` copies it
BUILD_REPORT = CHAIN_DIR / "chain.md"               # `make chain` writes the fresh report here
REPORT_TOL_REL = 0.02     # a delay in the report against the JSON: within 2 % (Magic's
                          # extraction may differ in a last digit from one build to the next)
RATIO_TOL = 0.01          # a ratio in the report against the JSON (asdlib.unmet's precision)
FIG_TOL = 0.01            # a figure in the JSON against the one its stages give, ps (rounding)


def target() -> float:
    from asdlib.unmet import CHAIN_DELAY_MAX
    return CHAIN_DELAY_MAX


def json_path(corner: str, root: Path = CHAIN_DIR) -> Path:
    return Path(root) / f"{corner}.json"


# --- measure -------------------------------------------------------------------------------
def made_by(seconds: float, jobs: int) -> dict:
    commit, dirty = checkout_state()
    return {"target": "make chain", "commit": commit, "uncommitted_changes": dirty,
            "seconds": round(seconds, 1), "parallel_runs": jobs}


def max_parallel() -> int:
    """The most ngspice runs at once: one per core this process may use (its CPU affinity)."""
    return len(os.sched_getaffinity(0))


def measure(cells, corners, jobs: int | None = None, root: Path = CHAIN_DIR,
            runs: Path = B.RUNS) -> dict[str, dict]:
    """Run every chain at every corner (jobs ngspice runs at a time, default max_parallel) and
    write <root>/<corner>.json; returns {corner: data}."""
    from asdlib.corners import CORNERS
    jobs = max_parallel() if jobs is None else jobs
    if not 1 <= jobs <= max_parallel():
        raise ChainError(f"-j {jobs}: at least 1 and at most {max_parallel()} ngspice runs at "
                         "once (one per core this process may use)")
    bad = [c for c in corners if c not in CORNERS]
    if bad:
        raise ChainError(f"corners {bad} are not in spec.toml")
    ours, _ = chained_cells(cells)
    tasks = [(c, n, "ours") for c in corners for n in ours]
    tasks += [(c, k, "kit") for c in corners for k in KIT_CHAINS]
    t0 = time.time()
    got = {}
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        futs = {ex.submit(B.run_ours if kind == "ours" else B.run_kit, name, corner,
                          root=runs): (corner, name, kind) for corner, name, kind in tasks}
        done, _ = wait(futs, return_when=FIRST_EXCEPTION)
        failed = [f for f in done if f.exception()]
        if failed:
            for f in futs:
                f.cancel()
            corner, name, _ = futs[failed[0]]
            raise ChainError(f"chain {name} at {corner}: {failed[0].exception()}") \
                from failed[0].exception()
        for f, key in futs.items():
            got[key] = f.result()
    meta = made_by(time.time() - t0, jobs)
    out = {}
    for corner in corners:
        chains = {}
        for name, kit in ours.items():
            r = got[(corner, name, "ours")]
            chains[name] = {"kind": "ours", "compare": kit, **r, "ratio": None}
        for k in KIT_CHAINS:
            chains[k] = {"kind": "kit", "compare": None, **got[(corner, k, "kit")]}
        for name, kit in ours.items():
            chains[name]["ratio"] = round(chains[name]["eval_worst_ps"] / chains[kit]["worst_ps"], 4)
        c = CORNERS[corner]
        data = {"corner": corner, "vdd": c.vdd, "temp_c": c.temp, "made_by": meta, "chains": chains}
        validate(data, f"{corner} results")
        path = json_path(corner, root)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(data, indent=1) + "\n")
        out[corner] = data
    return out


# --- read and check ------------------------------------------------------------------------
def _num(x) -> bool:
    return isinstance(x, (int, float)) and not isinstance(x, bool)


def _close(a, b, tol) -> bool:
    return _num(a) and _num(b) and abs(a - b) <= tol + 1e-9


def validate(data, where: str) -> dict:
    """data after checking its form and that every figure is what its stages give."""
    try:
        if not isinstance(data, dict) or not isinstance(data["chains"], dict) or not data["chains"]:
            raise ChainError(f"{where}: no chains")
        if not isinstance(data["corner"], str) or not _num(data["vdd"]):
            raise ChainError(f"{where}: corner or vdd missing")
        chains = data["chains"]
        for name, ch in chains.items():
            w = f"{where}: {name}"
            if ch["kind"] == "ours":
                holds = ch["null_holds"]
                fig = B.our_figures(ch["stages"], holds)
                keys = ("eval_worst_ps", "null_worst_ps")
                for k in keys:
                    if not _close(ch[k], fig[k], FIG_TOL):
                        raise ChainError(f"{w}: {k} {ch[k]!r}, its stages give {fig[k]}")
                for k in ("eval_ps", "null_ps"):
                    for r in B.RAILS:
                        want, have = fig[k][r], ch[k][r]
                        if want is None and have is None:
                            continue
                        if not _close(have, want, FIG_TOL):
                            raise ChainError(f"{w}: {k} {r} {have!r}, its stages give {want}")
                kit = chains.get(ch["compare"])
                if not kit or kit["kind"] != "kit":
                    raise ChainError(f"{w}: compared with {ch['compare']!r}, no kit chain of it")
                ratio = fig["eval_worst_ps"] / kit["worst_ps"]
                if not _close(ch["ratio"], ratio, 1e-3):
                    raise ChainError(f"{w}: ratio {ch['ratio']!r}, its figures give {ratio:.4f}")
            elif ch["kind"] == "kit":
                fig = B.kit_figures(ch["stages"])
                for k, v in fig.items():
                    if not _close(ch[k], v, FIG_TOL):
                        raise ChainError(f"{w}: {k} {ch[k]!r}, its stages give {v}")
            else:
                raise ChainError(f"{w}: kind {ch['kind']!r}")
    except (KeyError, TypeError, AttributeError) as e:
        raise ChainError(f"{where}: malformed ({type(e).__name__}: {e})") from None
    return data


def read_json(path: Path) -> dict:
    """A corner's results, checked (validate); a ChainError if missing or malformed."""
    path = Path(path)
    if not path.is_file():
        raise ChainError(f"{path}: missing (make chain)")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as e:
        raise ChainError(f"{path}: not JSON ({e})") from None
    return validate(data, str(path))


def read_corners(cells, corners, root: Path = CHAIN_DIR) -> dict[str, dict]:
    """{corner: data} for the corners, each holding every chain `cells` and the kit need."""
    ours, _ = chained_cells(cells)
    out = {}
    for c in corners:
        data = read_json(json_path(c, root))
        if data["corner"] != c:
            raise ChainError(f"{json_path(c, root)}: corner {data['corner']!r}, not {c}")
        missing = [n for n in [*ours, *KIT_CHAINS] if n not in data["chains"]]
        if missing:
            raise ChainError(f"{json_path(c, root)}: no chain of {missing} (make chain)")
        for n, kit in ours.items():
            ch = data["chains"][n]
            if ch["kind"] != "ours" or ch["compare"] != kit:
                raise ChainError(f"{json_path(c, root)}: {n} is {ch['kind']} compared with "
                                 f"{ch['compare']}, not ours compared with {kit}")
        out[c] = data
    return out


# --- the report -----------------------------------------------------------------------------
OURS_COLS = ("cell", "eval T ps", "eval F ps", "null T ps", "null F ps", "kit cell",
             "kit rise ps", "kit fall ps", "ratio", "target")
KIT_COLS = ("kit cell", "rise ps", "fall ps", "worst ps", "inverting", "compared with")


def _ps(x) -> str:
    return f"{x:.1f}"


def _met(ratio: float) -> bool:
    from asdlib.unmet import _at_most
    return _at_most(ratio, target())


def _ours_rows(data: dict) -> list[tuple[str, ...]]:
    ch = data["chains"]
    rows = []
    for n, c in ch.items():
        if c["kind"] != "ours":
            continue
        k = ch[c["compare"]]
        nul = ["held (see below)" if c["null_ps"][r] is None else _ps(c["null_ps"][r])
               for r in B.RAILS]
        met = _met(c["eval_worst_ps"] / k["worst_ps"])
        rows.append((n, _ps(c["eval_ps"]["T"]), _ps(c["eval_ps"]["F"]), *nul, c["compare"],
                     _ps(k["rise_ps"]), _ps(k["fall_ps"]), f"{c['ratio']:.3f}",
                     f"<= {target():.2f}: {'met' if met else 'not met'}"))
    return rows


def _kit_rows(data: dict) -> list[tuple[str, ...]]:
    ch = data["chains"]
    rows = []
    for n, c in ch.items():
        if c["kind"] != "kit":
            continue
        by = [m for m, o in ch.items() if o["kind"] == "ours" and o["compare"] == n]
        rows.append((n, _ps(c["rise_ps"]), _ps(c["fall_ps"]), _ps(c["worst_ps"]),
                     "yes" if KIT_CHAINS[n].inverting else "no", ", ".join(by) or "-"))
    return rows


def _sides_text() -> str:
    """The side inputs' values, ours by function and the kit's by cell."""
    fmt = lambda d: ", ".join(f"{n} = {v}" for n, v in d.items())     # noqa: E731
    ours = "; ".join(f"{fn}: {fmt(d)}" for fn, d in NONCONTROLLING.items())
    kit = "; ".join(f"{k.removeprefix('sg13g2_')}: {fmt(c.sides)}" for k, c in KIT_CHAINS.items())
    return f"ours by function, {ours}; the kit's, {kit}"


def _table(cols, rows) -> list[str]:
    return (["| " + " | ".join(cols) + " |", "|" + "---|" * len(cols)]
            + ["| " + " | ".join(r) + " |" for r in rows])


def render(datas: dict[str, dict], left_out: dict[str, str]) -> str:
    """The report (build/chain/chain.md, committed as docs/reports/chain.md) from {corner: data}
    and {cell left out: why}."""
    first = next(iter(datas.values()))
    mb = first["made_by"]
    stages = f"{MEAN_STAGES[0]}..{MEAN_STAGES[-1]}"
    L = ["# The chain bench: one logic level, ours against the kit's", "",
         f"Made by `{mb['target']}` at commit {mb['commit']}"
         + (" (with uncommitted changes)" if mb["uncommitted_changes"] else "")
         + f" in {mb['seconds']:.0f} s (corners {', '.join(datas)}; one ngspice run per chain "
         f"and corner, {mb['parallel_runs']} at a time). Numbers: `build/chain/<corner>.json` "
         "(asdlib/chain/report.py), the per-stage delays included.", "",
         "## The chain", "",
         f"{STAGES} stages of one cell, each its Magic extraction with R and C "
         "(`asdlib.signoff.pex.extract`: ours from `build/gds`, the kit's from its "
         "`sg13g2_stdcell` GDS into `build/pex/kit`), simulated with ngspice with the same "
         "header and model settings as the characterisation (`asdlib.char.ngspice.header`). "
         "The path input is the cell's first input (A_T / A_F of ours, A or A1 of a kit cell). "
         "Stage k's output (Y_T and Y_F of ours, the kit cell's output) drives stage k+1's path "
         f"input, the path input of one side copy (the same cell, its other inputs held alike, "
         f"its outputs open) and {WIRE_FF:.0f} fF to ground per output net (per rail); stage "
         f"{STAGES} drives an 8th copy, a side copy and {WIRE_FF:.0f} fF, so every stage sees "
         "the same load. The other inputs are at their non-controlling values "
         f"({_sides_text()}): on our cells ideal sources valid from before "
         "each wave until the wave is back to null along the chain, then null (an ASDDL rail "
         "precharges only when its pair input is null), on kit cells DC.",
         "",
         "Ours: the path input goes null -> 1 (A_T rises) -> null -> 0 (A_F rises) -> null, "
         f"one run per chain and corner, each wave {B.WINDOW_NS:.0f} ns (the slowest chain "
         "settles well within it: every stage's output level is checked at each phase's end). "
         "Per stage the delay between the 50 % VDD crossings of its input rail and its output "
         "rail: evaluation (the rail rising) and null (it falling), T (value 1) and F (value "
         "0). Kit: the path input rises then falls; a stage's rise is the delay to its output "
         "rising (an inverting chain alternates edges along its stages). Each figure is the "
         f"mean over stages {stages}; the source edge is a {B.RAMP_NS * 1000:.0f} ps ramp. "
         "Ratio: our worst evaluation (the larger of T and F) / the kit cell's worst edge (the "
         "larger of rise and fall) at the same corner; the target (spec.toml [targets] "
         "chain_delay_max) applies at tt, where `docs/unmet.md` lists each cell that misses it.",
         ""]
    holds = {}
    for corner, data in datas.items():
        L += [f"## {corner} ({data['vdd']:.2f} V, {data['temp_c']:.0f} C)", "",
              f"Ours (per stage, mean of stages {stages}, ps):", ""]
        L += _table(OURS_COLS, _ours_rows(data))
        L += ["", f"The kit's chains (per stage, mean of stages {stages}, ps):", ""]
        L += _table(KIT_COLS, _kit_rows(data))
        L.append("")
        for n, c in data["chains"].items():
            for r, why in (c.get("null_holds") or {}).items():
                holds[(n, r)] = why
    if holds:
        L += ["## Null edges not on the chain", "",
              "An ASDDL rail whose precharge pair is a side input does not return to null when "
              "its path input rail does (the side inputs held valid): it holds, and it nulls "
              "when the side inputs go null, in every stage at once. It has no null delay per "
              "stage (`null` in the JSON, `held` above); the switch-level model names these "
              "rails and the run checks that they held:", ""]
        L += [f"- {n} {r}: {why}" for (n, r), why in holds.items()]
        L.append("")
    L += ["## Not chained", "",
          "Cells of the Makefile's CELLS left out, and why:", ""]
    L += _table(("cell", "why"), list(left_out.items()))
    return "\n".join(L) + "\n"


def write(cells, corners, root: Path = CHAIN_DIR, out: Path = BUILD_REPORT) -> Path:
    datas = read_corners(cells, corners, root)
    _, left = chained_cells(cells)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(render(datas, left))
    return Path(out)


def parse_report(text: str) -> dict[str, dict[str, dict[str, str]]]:
    """{corner: {cell or kit cell: {column: text}}} of a report's tables."""
    out, corner = {}, None
    cols = None
    for line in text.splitlines():
        if line.startswith("## "):
            word = line[3:].split()[0]
            corner = word if "(" in line else None
            if corner:
                out[corner] = {}
            cols = None
            continue
        if corner is None or not line.startswith("|"):
            continue
        cells = [x.strip() for x in line.strip().strip("|").split("|")]
        if tuple(cells) in (OURS_COLS, KIT_COLS):
            cols = cells
        elif cols and not set("".join(cells)) <= set("-: "):
            if len(cells) != len(cols):
                raise ChainError(f"report row of {len(cells)} columns, not {len(cols)}: {line}")
            out[corner][cells[0]] = dict(zip(cols, cells))
    return out


def compare_report(text: str, datas: dict[str, dict]) -> list[str]:
    """What differs between a report and the results: every chain's row present, every
    number within REPORT_TOL_REL (delays) or RATIO_TOL (ratios) of the JSON's, the kit cell
    and the met / not met verdict the same."""
    errs = []
    try:
        rep = parse_report(text)
    except ChainError as e:
        return [str(e)]
    if set(rep) != set(datas):
        errs.append(f"report corners {sorted(rep)}, results {sorted(datas)}")

    def delay(c, n, col, have, want):
        if want is None:
            if not have.startswith("held"):
                errs.append(f"{c} {n} {col}: {have!r}, the results hold it")
            return
        try:
            v = float(have)
        except ValueError:
            errs.append(f"{c} {n} {col}: {have!r} is not a number")
            return
        if abs(v - want) > REPORT_TOL_REL * want:
            errs.append(f"{c} {n} {col}: report {v}, results {want:.2f} (beyond {REPORT_TOL_REL:.0%})")

    for c, data in datas.items():
        rows = rep.get(c, {})
        for n, ch in data["chains"].items():
            r = rows.get(n)
            if r is None:
                errs.append(f"{c} {n}: no row in the report")
                continue
            if ch["kind"] == "ours":
                k = data["chains"][ch["compare"]]
                for col, want in (("eval T ps", ch["eval_ps"]["T"]), ("eval F ps", ch["eval_ps"]["F"]),
                                  ("null T ps", ch["null_ps"]["T"]), ("null F ps", ch["null_ps"]["F"]),
                                  ("kit rise ps", k["rise_ps"]), ("kit fall ps", k["fall_ps"])):
                    delay(c, n, col, r.get(col, ""), want)
                if r.get("kit cell") != ch["compare"]:
                    errs.append(f"{c} {n}: kit cell {r.get('kit cell')!r}, results {ch['compare']}")
                try:
                    ok = abs(float(r.get("ratio", "")) - ch["ratio"]) <= RATIO_TOL
                except ValueError:
                    ok = False
                if not ok:
                    errs.append(f"{c} {n}: ratio {r.get('ratio')!r}, results {ch['ratio']:.3f}")
                verdict = f"<= {target():.2f}: {'met' if _met(ch['ratio']) else 'not met'}"
                if r.get("target") != verdict:
                    errs.append(f"{c} {n}: {r.get('target')!r}, results {verdict!r}")
            else:
                for col, key in (("rise ps", "rise_ps"), ("fall ps", "fall_ps"), ("worst ps", "worst_ps")):
                    delay(c, n, col, r.get(col, ""), ch[key])
        extra = set(rows) - set(data["chains"])
        if extra:
            errs.append(f"{c}: rows of no chain in the results: {sorted(extra)}")
    return errs


# --- the committed report against the fresh one --------------------------------------------
# the part of the `Made by` line that names the run (commit, uncommitted changes, seconds)
# the run itself: its commit, seconds and ngspice runs at once (the cores it had) are not figures
MADE_BY_RUN = re.compile(r"at commit [0-9a-f]+(?: \(with uncommitted changes\))? in \d+ s"
                         r"(?P<mid>.*?), \d+ at a time\)")
MADE_BY_MASK = r"at commit <commit> in <seconds> s\g<mid>, <runs> at a time)"
PROSE_SHOWN = 6           # differing lines shown of the text outside the tables


def prose(text: str) -> list[str]:
    """A report's lines other than its corners' tables (every `|` line under a `## <corner> (`
    heading, compared by compare_report), the `Made by` line's run masked (MADE_BY_RUN)."""
    out, corner = [], False
    for line in text.splitlines():
        if line.startswith("## "):
            corner = "(" in line
        if corner and line.startswith("|"):
            continue
        out.append(MADE_BY_RUN.sub(MADE_BY_MASK, line))
    return out


def compare_committed(committed: str, fresh: str, datas: dict[str, dict]) -> list[str]:
    """What differs between the committed report and the fresh results: every figure of its
    tables within REPORT_TOL_REL / RATIO_TOL of the results (compare_report), and every other
    line the fresh report's (prose)."""
    errs = compare_report(committed, datas)
    diff = [d for d in difflib.unified_diff(prose(fresh), prose(committed), "fresh", "committed",
                                            n=0, lineterm="")
            if d[:1] in "+-" and d[:3] not in ("+++", "---")]
    if diff:
        errs.append(f"{len(diff)} lines outside the tables differ (- fresh, + committed):")
        errs += [f"  {d[:160]}" for d in diff[:PROSE_SHOWN]]
    return errs


def check_committed(datas: dict[str, dict], committed: Path = REPORT,
                    fresh: Path = BUILD_REPORT) -> list[str]:
    """compare_committed on the files; a file missing is a difference."""
    missing = [f"{p}: missing" + (" (make chain)" if p == Path(fresh) else "")
               for p in (Path(committed), Path(fresh)) if not p.is_file()]
    if missing:
        return missing
    return compare_committed(Path(committed).read_text(), Path(fresh).read_text(), datas)


def main(argv=None) -> int:
    from asdlib.corners import CI_CORNERS
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("action", choices=("measure", "write", "check"))
    ap.add_argument("cells", nargs="+", help="the Makefile's CELLS")
    ap.add_argument("--corners", nargs="+", default=list(CI_CORNERS))
    ap.add_argument("-j", type=int, help="ngspice runs at once (default: one per core the "
                    "process may use)")
    ap.add_argument("--out", default=str(BUILD_REPORT), help="the report write renders")
    a = ap.parse_args(argv)
    if a.action == "measure":
        t0 = time.time()
        datas = measure(a.cells, a.corners, a.j)
        for c, d in datas.items():
            print(f"{json_path(c)}: {len(d['chains'])} chains")
        print(f"chain bench: {time.time() - t0:.0f} s")
    elif a.action == "write":
        print(f"wrote {write(a.cells, a.corners, out=Path(a.out))}")
    else:
        errs = check_committed(read_corners(a.cells, a.corners))
        for e in errs:
            print(e)
        print(f"{REPORT.relative_to(ROOT)} against {BUILD_REPORT.relative_to(ROOT)} and the "
              f"results: {'FAIL' if errs else 'ok'}")
        return 1 if errs else 0
    return 0


if __name__ == "__main__":
    sys.exit(main())
