"""The timing-table bench's accuracy and cost, for docs/reports/char_speed.md.

accuracy: for a sample of arcs with one sensitising state each (SAMPLE: static, dynamic,
holding, RESET, converter cells) at one corner, every table entry as the bench makes it
(asdlib.char.bench.arc_points at asdlib.char.config's step) and as a given Liberty holds it
(--lib: one written by another method), each against a reference: the same per-point
transients with a step REF_STEP finer (REF_STEP, checked against one twice as fine:
REF_CHECK). Written: per table kind the largest relative difference of each, and where.

cost: `python -m asdlib.char.liberty` of a source tree (this one, or an earlier commit's
checkout: its method) on the given cells at one corner, on this build's netlists and layouts,
its wall seconds and the user + system seconds of all its processes (their rusage, so the
same measure for any tree), divided by the table values the written Liberty holds.

    python -m asdlib.char.speed accuracy --corner tt [--lib OLD.lib] --out A.json
    python -m asdlib.char.speed cost --tree DIR --tag old --corner tt --workers N --out C.json CELLS...
    python -m asdlib.char.speed report --cost OLD.json NEW.json [--cost ...] --accuracy CORNER=A.json ...
        --ci LABEL=TIMES ... --made-by TEXT --out docs/reports/char_speed.md
sensitivity: the same characterisation of the given cells on their extracted netlists and on
two copies with every capacitance scaled by 1 + REL and 1 - REL (REL 2e-5: the last printed
digit of a Magic capacitance), each timing table value's largest relative move, per table kind,
and where. A value that moves much more than REL is set by where the simulator's steps fall, not
by the circuit: it shows why a Liberty equals a fresh build only when the extraction repeats
byte for byte (asdlib.signoff.pex: magic_command, magic_env).

    python -m asdlib.char.speed sensitivity --corner tt --workers N --out S.json CELLS...
report renders the JSON files (and .ci/run timing files, build/ci_times.txt) as markdown.
Runs under build/char/speed/.
"""
import argparse
import json
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

from asdlib import BUILD, ROOT
from asdlib.cells import CELLS
from asdlib.char import bench, libread
from asdlib.char import config as K
from asdlib.char.dualrail import arcs
from asdlib.char.netlist import PEX_DIR
from asdlib.char.area import GDS_DIR

RUNS = BUILD / "char" / "speed"
# the reference: per-point transients, the truncation-error control as the older benches
# (trtol 1), the largest step 0.5 ps; REF_CHECK halves it on a few points to show the
# reference itself has settled
REF_STEP = (1.0, 0.0005)
REF_CHECK = (1.0, 0.00025)
# (cell, input pin, output pin): arcs of one sensitising state, one of each kind of cell
SAMPLE = (("asdc_and2_1", "A_T", "Y_T"), ("asdc_xor2_1", "A_T", "Y_F"),
          ("asdc_buf_2", "A_F", "Y_F"), ("asdc_rcell_1", "RESET", "Y_F"),
          ("asdc_rreg_1", "RESET", "Y_T"), ("asdc_s2d_1", "A", "Y_T"),
          ("asdc_d2s_1", "A_T", "Y"), ("asdd_and2_1", "A_T", "Y_T"),
          ("asdd_xor2_1", "B_T", "Y_T"), ("asdd_rreg_1", "RESET", "Y_F"))


class SpeedError(RuntimeError):
    """A comparison that cannot be made (an arc not in the sample's form, a run that failed)."""


def sample_arc(cell: str, pin: str, out: str) -> dict:
    """The arc pin -> out of the cell; it must have one sensitising state."""
    found = [a for a in arcs(CELLS[cell]) if (a["pin"], a["out"]) == (pin, out)]
    if len(found) != 1:
        raise SpeedError(f"{cell}: {len(found)} arcs {pin} -> {out}, not one")
    sides = found[0].get("sides") or [found[0]["side"]]
    if len(sides) != 1:
        raise SpeedError(f"{cell} {pin} -> {out}: {len(sides)} sensitising states, not one")
    return found[0]


def grid_tables(cell: str, corner: str, arc: dict, step, name: str) -> dict[str, list[list[float]]]:
    """{table: rows} of the arc's one state over the full table grid at the given step."""
    side = (arc.get("sides") or [arc["side"]])[0]
    pts = [(side, s, c) for s in K.SLEWS_NS for c in K.LOADS_PF]
    got = bench.arc_points(cell, str(PEX_DIR / f"{cell}.spice"), corner, arc, pts, name,
                           root=RUNS / "accuracy", step=step)
    n = len(K.LOADS_PF)
    return {t: [[got[i * n + j][t] for j in range(n)] for i in range(len(K.SLEWS_NS))]
            for t in got[0]}


def worst_difference(tabs: dict, ref: dict, where: str) -> dict[str, tuple[float, str]]:
    """{table: (largest |value - ref| / |ref|, where)} over the entries both hold."""
    out = {}
    for t, rows in ref.items():
        if t not in tabs:
            raise SpeedError(f"{where}: no {t} table to compare")
        for i, row in enumerate(rows):
            for j, r in enumerate(row):
                d = abs(tabs[t][i][j] - r) / abs(r)
                if t not in out or d > out[t][0]:
                    out[t] = (d, f"{where} [{i}][{j}]")
    return out


def merge_worst(into: dict, new: dict) -> dict:
    for t, (d, w) in new.items():
        if t not in into or d > into[t][0]:
            into[t] = (d, w)
    return into


def accuracy(corner: str, lib: Path | None, sample=SAMPLE) -> dict:
    """{"bench": {table: (worst, where)}, "lib": ... (with --lib), "reference_check": ...}."""
    old = libread.read(lib) if lib else None
    res = {"bench": {}, "lib": {}, "reference_check": {}}
    for cell, pin, out in sample:
        arc = sample_arc(cell, pin, out)
        where = f"{cell} {pin}->{out}"
        name = f"{pin}_{out}"
        ref = grid_tables(cell, corner, arc, REF_STEP, f"ref_{name}")
        merge_worst(res["bench"], worst_difference(
            grid_tables(cell, corner, arc, (K.ARC_TRTOL, K.ARC_TMAX_NS), f"bench_{name}"),
            ref, where))
        if old is not None:
            tabs = {t: libread.table(old, cell, out, pin, t)[2] for t in ref}
            merge_worst(res["lib"], worst_difference(tabs, ref, where))
    # the reference against one with half its step, on the first arc of the sample
    cell, pin, out = sample[0]
    arc = sample_arc(cell, pin, out)
    merge_worst(res["reference_check"], worst_difference(
        grid_tables(cell, corner, arc, REF_STEP, f"ref_{pin}_{out}"),
        grid_tables(cell, corner, arc, REF_CHECK, f"refcheck_{pin}_{out}"),
        f"{cell} {pin}->{out}"))
    return res


def characterise(cells: list[str], corner: str, workers: int, out: Path, label: str,
                 netlist_dir: Path = PEX_DIR, tree: Path = ROOT) -> None:
    """`python -m asdlib.char.liberty` of the source tree `tree` (its asdlib) on the cells'
    netlists in netlist_dir and this build's layouts, writing out; a failed run is an error
    naming label."""
    out.parent.mkdir(parents=True, exist_ok=True)
    cmd = [sys.executable, "-m", "asdlib.char.liberty", *cells, "--corner", corner,
           "--out", str(out), "--workers", str(workers),
           "--netlist-dir", str(netlist_dir), "--gds-dir", str(GDS_DIR)]
    env = dict(os.environ, PYTHONPATH=str(Path(tree).resolve()))
    p = subprocess.run(cmd, cwd=tree, env=env, capture_output=True, text=True,
                       stdin=subprocess.DEVNULL)
    if p.returncode != 0:
        raise SpeedError(f"{label}: the characterisation failed (rc {p.returncode}):\n"
                         + (p.stdout + p.stderr)[-3000:])


def cost(tree: Path, cells: list[str], corner: str, workers: int, tag: str) -> dict:
    """Wall and core seconds of the Liberty characterisation of `cells` by the source tree
    `tree` (its asdlib), on this build's netlists and layouts; the table values of the
    Liberty it wrote."""
    out = RUNS / "cost" / f"{tag}_{corner}.lib"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    t0 = time.time()
    characterise(cells, corner, workers, out, tag, tree=tree)
    wall = time.time() - t0
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    lib = libread.read(out)
    values = 0
    for cell in cells:
        for pin in lib.find("cell", cell)[0].find("pin"):
            for t in pin.find("timing"):
                for g in t.groups:
                    if "values" in g.attrs:
                        values += sum(len(libread.numbers(r)) for r in g.attrs["values"][0])
    if not values:
        raise SpeedError(f"{tag}: {out} holds no table value")
    core = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return dict(tree=str(tree), tag=tag, corner=corner, cells=cells, workers=workers,
                wall_s=wall, core_s=core, values=values, core_s_per_value=core / values,
                lib=str(out))


TABLE_ORDER = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
SENSITIVITY_REL = 2e-5
_CAP = re.compile(r"^(C\S*\s+\S+\s+\S+\s+)(-?[0-9.]+(?:[eE][-+]?\d+)?)([a-zA-Z]*)\s*$", re.M)


def scale_capacitors(text: str, factor: float) -> str:
    """The netlist with every capacitor's value (`C<name> <a> <b> <value><unit>`) times factor;
    a netlist with no capacitor, or with a capacitor line of another form, fails."""
    new, n = _CAP.subn(lambda m: f"{m.group(1)}{float(m.group(2)) * factor:.9g}{m.group(3)}", text)
    lines = sum(1 for line in text.splitlines() if line[:1] in ("C", "c"))
    if not n or n != lines:
        raise SpeedError(f"{lines} capacitor lines, {n} of the form C<name> <a> <b> <value>")
    return new


def lib_tables(lib, cells: list[str]) -> dict[str, list[list[float]]]:
    """{"<cell> <related>-><out> <kind> #<k>": rows} of every timing table of the cells
    (k counts the arc's timing groups, so two groups of one arc stay apart)."""
    out = {}
    for cell in cells:
        found = lib.find("cell", cell)
        if not found:
            raise SpeedError(f"no cell {cell} in the Liberty")
        for pin in found[0].find("pin"):
            for k, t in enumerate(pin.find("timing")):
                for g in t.groups:
                    if "values" in g.attrs:
                        key = f"{cell} {t.attrs.get('related_pin')}->{pin.args[0]} {g.kind} #{k}"
                        out[key] = [libread.numbers(r) for r in g.attrs["values"][0]]
    if not out:
        raise SpeedError("no timing table in the Liberty")
    return out


def table_moves(base: dict, other: dict, label: str) -> dict[str, tuple[float, str]]:
    """{table kind: (largest relative move from base, where)} over every table of base; a
    table missing from other fails (worst_difference)."""
    out = {}
    for key, rows in base.items():
        if key not in other:
            raise SpeedError(f"{label}: no table {key}")
        d, where = worst_difference({"v": other[key]}, {"v": rows}, f"{key} {label}")["v"]
        merge_worst(out, {key.split()[2]: (d, where)})
    return out


def sensitivity(cells: list[str], corner: str, workers: int, rel: float = SENSITIVITY_REL) -> dict:
    """The cells characterised on their netlists and on copies with every capacitance scaled
    by 1 + rel and 1 - rel: per table kind the largest relative move of a value, and where."""
    libs = {}
    for name, label, factor in (("base", "base", 1.0), ("up", f"+{rel:g}", 1 + rel),
                                ("down", f"-{rel:g}", 1 - rel)):
        folder = RUNS / "sensitivity" / name
        folder.mkdir(parents=True, exist_ok=True)
        for cell in cells:
            text = (PEX_DIR / f"{cell}.spice").read_text()
            (folder / f"{cell}.spice").write_text(text if factor == 1.0 else scale_capacitors(text, factor))
        out = folder / f"{corner}.lib"
        characterise(cells, corner, workers, out, f"sensitivity {label}", netlist_dir=folder)
        libs[label] = lib_tables(libread.read(out), cells)
    moves = {}
    for label in list(libs)[1:]:
        merge_worst(moves, table_moves(libs["base"], libs[label], label))
    return dict(corner=corner, cells=cells, rel=rel, workers=workers,
                values=sum(len(r) for rows in libs["base"].values() for r in rows), moves=moves)


def _ci_times(path: Path) -> tuple[str, int, list[tuple[str, int]]]:
    """(commit, jobs, [(stage, s)... ("total", s)]) of a .ci/run timing file."""
    commit, jobs, stages = None, None, []
    for line in Path(path).read_text().splitlines():
        tok = line.split()
        if len(tok) != 2:
            raise SpeedError(f"{path}: a line not read: {line!r}")
        if tok[0] == "commit":
            commit = tok[1]
        elif tok[0] == "jobs":
            jobs = int(tok[1])
        else:
            stages.append((tok[0], int(tok[1])))
    if commit is None or jobs is None or not stages or stages[-1][0] != "total":
        raise SpeedError(f"{path}: no commit, jobs or total line")
    return commit, jobs, stages


def report(costs: list[tuple[dict, dict]], accs: list[tuple[str, dict]],
           cis: list[tuple[str, Path]], made_by: str, sens: list[dict] = ()) -> str:
    """docs/reports/char_speed.md from cost runs ((before, after) per corner), accuracy runs
    ((corner, result)), sensitivity runs and .ci/run timing files ((label, path))."""
    if not costs:
        raise SpeedError("no cost runs: the report compares a before and an after run")
    for old, new in costs:
        if (old["corner"], old["cells"], old["workers"]) != (new["corner"], new["cells"], new["workers"]):
            raise SpeedError("two cost runs of a pair differ in corner, cells or workers")
    L = ["# Characterisation speed and accuracy", "",
         f"Made by: {made_by}", "",
         "## Core-seconds per table value", "",
         f"`python -m asdlib.char.speed cost`: the Liberty characterisation (`asdlib.char.liberty`) "
         f"of the library's {len(costs[0][1]['cells'])} cells, {costs[0][1]['workers']} workers, "
         "by the earlier method's source tree (before) and this one (after), on the same extracted "
         "netlists, one run after the other on the same host; core-seconds are the user + system "
         "seconds of every process of the run.", "",
         "| corner | method | source tree | table values | core-seconds | per table value | wall s |",
         "|---|---|---|---:|---:|---:|---:|"]
    for old, new in costs:
        for label, c in (("before", old), ("after", new)):
            L.append(f"| {c['corner']} | {label} | {c['tag']} | {c['values']} | {c['core_s']:.0f} | "
                     f"{c['core_s_per_value']:.4f} | {c['wall_s']:.0f} |")
    L.append("")
    for old, new in costs:
        L.append(f"Ratio at {new['corner']}, before / after, core-seconds per table value: "
                 f"{old['core_s_per_value'] / new['core_s_per_value']:.2f}.")
    L.append("")
    L += ["## Accuracy against a reference", "",
          f"`python -m asdlib.char.speed accuracy`: the sample arcs ({len(SAMPLE)}, one "
          "sensitising state each: " + ", ".join(f"{c} {p}->{o}" for c, p, o in SAMPLE) +
          f") at every table point; the reference runs the same per-point transients with "
          f"trtol {REF_STEP[0]:g} and a largest step of {REF_STEP[1] * 1e3:g} ps; 'bench' is "
          f"the bench at its settings (trtol {K.ARC_TRTOL:g}, largest step "
          f"{K.ARC_TMAX_NS * 1e3:g} ps), 'Liberty before' the committed Liberty made by the "
          "earlier method; the reference against one with half its step shows how far it has "
          "itself settled. Largest relative difference from the reference, per table:", "",
          "| corner | table | bench | Liberty before | reference vs half step |",
          "|---|---|---:|---:|---:|"]
    for corner, a in accs:
        for t in TABLE_ORDER:
            if t not in a["bench"]:
                continue
            cells = [f"{a[k][t][0] * 100:.3f} % ({a[k][t][1]})" if t in a.get(k, {}) else "-"
                     for k in ("bench", "lib", "reference_check")]
            L.append(f"| {corner} | {t} | " + " | ".join(cells) + " |")
    for s in sens:
        L += ["", f"## Sensitivity to the extracted netlist ({s['corner']})", "",
              f"`python -m asdlib.char.speed sensitivity`: {len(s['cells'])} cells ("
              + ", ".join(s["cells"]) + f"; {s['values']} table values) characterised on their "
              f"extracted netlists and on two copies with every capacitance scaled by "
              f"1 + {s['rel']:g} and 1 - {s['rel']:g} (the last digit Magic prints), "
              f"{s['workers']} workers. Largest relative move of a value as the Liberty prints it, "
              "per table kind:", "",
              "| table | largest move | where |", "|---|---:|---|"]
        for t in TABLE_ORDER:
            if t in s["moves"]:
                d, where = s["moves"][t]
                L.append(f"| {t} | {d:.2e} ({d / s['rel']:.1f}x the scaling) | {where} |")
        L += ["", "A move far beyond the scaling is where the simulator's steps fall, not the "
              "circuit: a Liberty equals a fresh build only when the extraction repeats byte for "
              "byte, which Magic does with no address randomisation and the same arguments, "
              "environment and file names in every run (`asdlib.signoff.pex`; tests/test_pex.py)."]
    if cis:
        L += ["", "## CI stage times on 2 cores", "",
              "Wall seconds of each stage of clean-clone `.ci/run` runs (their timing files):", ""]
        runs = [(label, *_ci_times(p)) for label, p in cis]
        names = []
        for _, _, _, stages in runs:
            names += [n for n, _ in stages if n not in names and n != "total"]
        names.append("total")                 # the stages of every run, then their total
        L.append("| stage | " + " | ".join(f"{l} ({c}, {j} jobs)" for l, c, j, _ in runs) + " |")
        L.append("|---|" + "---:|" * len(runs))
        for n in names:
            L.append(f"| {n} | " + " | ".join(str(dict(st).get(n, "-")) for *_, st in runs) + " |")
    return "\n".join(L) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = ap.add_subparsers(dest="what", required=True)
    a1 = sub.add_parser("accuracy")
    a1.add_argument("--corner", required=True)
    a1.add_argument("--lib", help="a Liberty whose tables are compared as well")
    a1.add_argument("--out", required=True)
    a2 = sub.add_parser("cost")
    a2.add_argument("cells", nargs="+", choices=sorted(CELLS))
    a2.add_argument("--tree", default=str(ROOT))
    a2.add_argument("--tag", required=True)
    a2.add_argument("--corner", required=True)
    a2.add_argument("--workers", type=int, required=True)
    a2.add_argument("--out", required=True)
    a4 = sub.add_parser("sensitivity")
    a4.add_argument("cells", nargs="+", choices=sorted(CELLS))
    a4.add_argument("--corner", required=True)
    a4.add_argument("--workers", type=int, required=True)
    a4.add_argument("--out", required=True)
    a3 = sub.add_parser("report")
    a3.add_argument("--cost", nargs=2, action="append", required=True,
                    help="before.json after.json (once per corner)")
    a3.add_argument("--accuracy", nargs="+", required=True, help="CORNER=accuracy.json")
    a3.add_argument("--ci", action="append", default=[], help="LABEL=ci_times.txt")
    a3.add_argument("--sensitivity", action="append", default=[], help="sensitivity.json")
    a3.add_argument("--made-by", required=True)
    a3.add_argument("--out", required=True)
    a = ap.parse_args(argv)
    try:
        if a.what == "report":
            pairs = lambda items: [tuple(x.split("=", 1)) for x in items]
            if any(len(p) != 2 for p in pairs(a.accuracy) + pairs(a.ci)):
                raise SpeedError("--accuracy and --ci take LABEL=FILE")
            text = report([tuple(json.loads(Path(f).read_text()) for f in pair) for pair in a.cost],
                          [(c, json.loads(Path(f).read_text())) for c, f in pairs(a.accuracy)],
                          [(l, Path(f)) for l, f in pairs(a.ci)], a.made_by,
                          [json.loads(Path(f).read_text()) for f in a.sensitivity])
            Path(a.out).write_text(text)
            print(f"wrote {a.out}")
            return 0
        if a.what == "accuracy":
            res = accuracy(a.corner, Path(a.lib) if a.lib else None)
        elif a.what == "sensitivity":
            res = sensitivity(a.cells, a.corner, a.workers)
        else:
            res = cost(Path(a.tree), a.cells, a.corner, a.workers, a.tag)
    except (SpeedError, OSError, ValueError) as e:
        print(f"ERROR: {e}", file=sys.stderr)
        return 1
    Path(a.out).parent.mkdir(parents=True, exist_ok=True)
    Path(a.out).write_text(json.dumps(res, indent=1) + "\n")
    print(json.dumps(res, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
