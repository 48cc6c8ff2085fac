"""The characteriser on the kit's own cells (`make calibrate`): the kit cells of spec.toml
[calibration] extracted from the kit's GDS by the project's extraction (asdlib.chain.kit,
build/pex/kit/<cell>.spice), every unate single-state arc of the kit's Liberty
(asdlib.char.kitlib.kit_arcs) simulated by the timing-table bench (asdlib.char.bench: the same
deck header, per-point transients, input ramp, thresholds and measurements as our cells' tables)
at the kit's own index points, and every table value set beside the kit's.

    python -m asdlib.char.kitcal measure --corner tt -j N --out build/calibrate/tt.json [CELLS]
    python -m asdlib.char.kitcal report build/calibrate/tt.json ... --out FILE
    python -m asdlib.char.kitcal check [--committed FILE] [--fresh FILE]

measure writes per arc both tables (ours and the kit's); report renders, per corner, the ratio
ours / kit of every value: per table kind and per cell its median, its mean deviation (the mean
of |ratio - 1|) and its worst (the largest |ratio - 1|, and where), and the verdict of the
specification's targets (spec.toml [targets] calibration_median_max on |median - 1|,
calibration_mean_dev_max on the mean deviation, each per table kind at each corner: a miss is a
row of docs/unmet.md, asdlib.unmet). check compares the committed report
(docs/reports/kit_calibration.md) with the fresh one (committed_differences). Runs under
build/calibrate/runs/<corner>/<cell>/.
"""
import argparse
import json
import re
import statistics
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from asdlib import BUILD, ROOT, GitError, checkout_state
from asdlib.chain import KIT_PEX_DIR
from asdlib.char import bench, kitlib, libread, ngspice
from asdlib.char import config as K
from asdlib.char.netlist import instance, sim_copy, subckt_ports
from asdlib.corners import CORNERS
from asdlib.spec import SPEC
from asdlib.views import libcompare as C

CAL_DIR = BUILD / "calibrate"
RUNS = CAL_DIR / "runs"
KIT_CELLS = tuple(SPEC["calibration"]["kit_cells"])
CAL_CORNERS = tuple(SPEC["calibration"]["corners"])
MEDIAN_MAX = SPEC["targets"]["calibration_median_max"]
MEAN_DEV_MAX = SPEC["targets"]["calibration_mean_dev_max"]
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
REPORT = ROOT / "docs" / "reports" / "kit_calibration.md"
BUILD_REPORT = CAL_DIR / "kit_calibration.md"


class CalError(RuntimeError):
    """A calibration that cannot be made or read (no arc, a result missing, a table short)."""


@dataclass(frozen=True)
class KitBenchCell:
    """What the timing-table bench reads of a cell, for a kit cell: static CMOS, no RESET,
    its output pins loaded."""
    name: str
    output_pins: tuple[str, ...]
    style: str = "kit"
    reset: str = ""


def kit_netlist(cell: str) -> Path:
    p = KIT_PEX_DIR / f"{cell}.spice"
    if not p.is_file():
        raise CalError(f"{p} does not exist: run `make {p.relative_to(BUILD.parent)}` first")
    return p


def kit_points(arc: dict) -> list[tuple[dict, float, float]]:
    """(side state, input slew ns, load pF) of every table point, index_1 outer."""
    return [(arc["side"], s, c) for s in arc["index_1"] for c in arc["index_2"]]


def kit_deck(cell: KitBenchCell, corner: str, arc: dict, local: Path, ports: list[str],
             points: list, title: str) -> str:
    """One instance of the kit cell, its side inputs at DC (vhi or 0) as the arc's state
    says, the arc's input on vin, its output pins on capacitors; a .control loop runs each
    point (bench.arc_control) with KIT_SETTLE_NS after each input edge. A pin the netlist
    lacks, or a port left unwired, is an error."""
    vdd = CORNERS[corner].vdd
    nodes = {p: ("vhi" if v else "0") for p, v in arc["side"].items()}
    nodes[arc["pin"]] = "in0"
    nodes.update({p: f"o0_{p}" for p in cell.output_pins}, VDD="vdd", VSS="0")
    unknown = sorted(set(nodes) - set(ports))
    if unknown:
        raise CalError(f"{title}: pins {unknown} are not ports of the extracted netlist {ports}")
    unwired = sorted(set(ports) - set(nodes))
    if unwired:
        raise CalError(f"{title}: ports {unwired} of the extracted netlist are not wired")
    barc = bench_arc(arc)
    _, t1, _, _ = bench.point_times(cell, barc, points[0][1], K.KIT_SETTLE_NS)
    lines = [ngspice.header(corner, local, title, trtol=K.ARC_TRTOL),
             f"vdd vdd 0 {vdd}", f"vhi vhi 0 {vdd}",
             instance("X0", cell.name, ports, nodes),
             f"vin in0 0 PWL(0 0 {t1}n 0 {t1 + 0.1}n {vdd})"]      # altered per point
    lines += [f"c_{p} {nodes[p]} 0 {points[0][2]}p" for p in cell.output_pins]
    lines.append(".control")
    for k, point in enumerate(points):
        lines += bench.arc_control(cell, corner, barc, point, k, nodes[arc["out"]],
                                   K.ARC_TMAX_NS, K.KIT_SETTLE_NS)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def bench_arc(arc: dict) -> dict:
    """The arc as the bench reads it."""
    return {"pin": arc["pin"], "out": arc["out"], "sense": arc["sense"], "kind": "combinational"}


def measure_arc(cell: str, corner: str, arc: dict, netlist: Path, root: Path = RUNS) -> dict:
    """{table: rows} of the arc at every point of the kit's index, as the bench measures it."""
    ports = subckt_ports(netlist, cell)
    outs = tuple(p for p in ports if p not in arc["side"] and p != arc["pin"]
                 and p not in ("VDD", "VSS"))
    spec = KitBenchCell(cell, outs)
    name = f"{arc['pin']}_{arc['out']}_" + ("".join(f"{p}{v}" for p, v in arc["side"].items())
                                              or "only")
    work = Path(root) / corner / cell / name
    local = sim_copy(netlist, work / f"{cell}.spice")
    points = kit_points(arc)
    deck = kit_deck(spec, corner, arc, local, ports, points, f"{cell} {corner} {name}")
    vals = ngspice.run(deck, work, name)
    barc = bench_arc(arc)
    got = [bench.point_result(spec, corner, barc, p, k, vals,
                              f"{cell} {corner} {name} slew {p[1]} load {p[2]}",
                              K.KIT_SETTLE_NS)
           for k, p in enumerate(points)]
    n = len(arc["index_2"])
    return {t: [[got[i * n + j][t] for j in range(n)] for i in range(len(arc["index_1"]))]
            for t in TABLES}


def _measure_one(job):
    cell, corner, arc = job
    return measure_arc(cell, corner, arc, kit_netlist(cell))


def measure(cells: list[str], corner: str, jobs: int) -> dict:
    """Every arc of every cell: the kit's tables and ours, at the kit's index points."""
    lib = libread.read(kitlib.kit_liberty(corner))
    arcs = [(c, a) for c in cells for a in kitlib.kit_arcs(lib, c)]
    if not arcs:
        raise CalError(f"{corner}: no arc to measure")
    with ProcessPoolExecutor(max_workers=jobs) as ex:
        ours = list(ex.map(_measure_one, [(c, corner, a) for c, a in arcs]))
    out = []
    for (c, a), o in zip(arcs, ours):
        out.append({k: a[k] for k in ("cell", "pin", "out", "sense", "side", "when",
                                      "index_1", "index_2")} | {"kit": a["tables"], "ours": o})
        print(f"{corner}: {c} {a['pin']}->{a['out']} {a['when'] or '(one state)'} done", flush=True)
    return {"corner": corner, "cells": list(cells), "arcs": out}


# --- the comparison -------------------------------------------------------------------------
def ratios(result: dict, kind: str | None = None, cell: str | None = None) -> list[tuple[float, str]]:
    """(ours / kit, where) of every value of the result's arcs, of one table kind and / or one
    cell (None: all); a table missing, of another shape or with a kit value <= 0 fails."""
    out = []
    for a in result["arcs"]:
        if cell is not None and a["cell"] != cell:
            continue
        for t in (TABLES if kind is None else (kind,)):
            if t not in a["kit"] or t not in a["ours"]:
                raise CalError(f"{a['cell']} {a['pin']}->{a['out']}: no {t} table")
            kit, ours = a["kit"][t], a["ours"][t]
            if [len(r) for r in kit] != [len(r) for r in ours] or not kit:
                raise CalError(f"{a['cell']} {a['pin']}->{a['out']} {t}: tables of other shapes")
            for i, (rk, ro) in enumerate(zip(kit, ours)):
                for j, (k, o) in enumerate(zip(rk, ro)):
                    if not k > 0:
                        raise CalError(f"{a['cell']} {t}: kit value {k} at [{i}][{j}]")
                    when = a["when"] or "-"
                    out.append((o / k, f"{a['cell']} {a['pin']}->{a['out']} ({when}) {t} [{i}][{j}]"))
    if not out:
        raise CalError(f"no value of {kind or 'any table'}{' of ' + cell if cell else ''}")
    return out


def stats(values: list[tuple[float, str]]) -> dict:
    """median of the ratios, their mean deviation (mean |r - 1|) and the worst |r - 1| with
    where it lies (the first of equal ones)."""
    if not values:
        raise CalError("no values")
    rs = [r for r, _ in values]
    worst = max(values, key=lambda v: abs(v[0] - 1))
    return {"n": len(rs), "median": statistics.median(rs),
            "mean_dev": sum(abs(r - 1) for r in rs) / len(rs),
            "worst": abs(worst[0] - 1), "worst_ratio": worst[0], "worst_at": worst[1]}


def verdicts(result: dict) -> list[tuple[str, dict, bool, bool]]:
    """Per table kind of a corner's result: (kind, its stats, |median - 1| within
    calibration_median_max, mean deviation within calibration_mean_dev_max). The one place
    the targets are judged (misses, the report, asdlib.unmet.check_calibration)."""
    out = []
    for t in TABLES:
        s = stats(ratios(result, t))
        out.append((t, s, abs(s["median"] - 1) <= MEDIAN_MAX, s["mean_dev"] <= MEAN_DEV_MAX))
    return out


def misses(result: dict) -> list[str]:
    """The targets a corner's result misses: per table kind |median - 1| over
    calibration_median_max, mean deviation over calibration_mean_dev_max."""
    out = []
    for t, s, median_ok, mean_ok in verdicts(result):
        if not median_ok:
            out.append(f"{result['corner']} {t}: median {s['median']:.4f} "
                       f"(|median - 1| > {MEDIAN_MAX})")
        if not mean_ok:
            out.append(f"{result['corner']} {t}: mean deviation {s['mean_dev']:.4f} "
                       f"(> {MEAN_DEV_MAX})")
    return out


def report(results: list[dict], made_by: str) -> str:
    L = ["# The characteriser on the kit's own cells", "",
         f"Made by: {made_by}", "",
         "`python -m asdlib.char.kitcal`: the kit cells " + ", ".join(results[0]["cells"]) +
         " extracted from the kit's GDS by the project's Magic extraction, every unate "
         "single-state arc of the kit's Liberty simulated by the project's timing-table bench "
         "(linear input ramp of the table's 20-80 % slew, delays at 50 %, each point its own "
         "transient, the models' default `pre_layout`) at the kit's own index points, and every "
         "value divided by the kit's. Mean deviation: the mean of |ours / kit - 1|; worst: the "
         "largest |ours / kit - 1|. An arc the kit gives without `when` whose input has "
         "several sensitising states (mux2_1's A0 and A1) is run in each of them against the "
         "kit's one table. Targets (spec.toml): |median - 1| <= "
         f"{MEDIAN_MAX:g} and mean deviation <= {MEAN_DEV_MAX:g} per table kind at each corner.",
         ""]
    for res in results:
        c = res["corner"]
        L += [f"## {c}", "", f"{len(res['arcs'])} arcs, {len(ratios(res))} values.", "",
              "| table | values | median | mean deviation | worst | where | verdict |",
              "|---|---:|---:|---:|---:|---|---|"]
        for t, s, median_ok, mean_ok in verdicts(res):
            L.append(f"| {t} | {s['n']} | {s['median']:.4f} | {s['mean_dev'] * 100:.2f} % | "
                     f"{s['worst'] * 100:.1f} % ({s['worst_ratio']:.3f}) | {s['worst_at']} | "
                     f"{'met' if median_ok and mean_ok else 'miss'} |")
        L += ["", "| cell | values | median | mean deviation | worst | where |",
              "|---|---:|---:|---:|---:|---|"]
        for cell in res["cells"]:
            s = stats(ratios(res, cell=cell))
            L.append(f"| {cell} | {s['n']} | {s['median']:.4f} | {s['mean_dev'] * 100:.2f} % | "
                     f"{s['worst'] * 100:.1f} % ({s['worst_ratio']:.3f}) | {s['worst_at']} |")
        L.append("")
    return "\n".join(L)


# --- the committed report against the fresh one --------------------------------------------
MADE_BY_RUN = re.compile(r"at commit [0-9a-f]+(?: \(with uncommitted changes\))?")
REPORT_RTOL = 1e-3        # a number of the committed report against the fresh one (plus one
                          # unit of its last printed digit: asdlib.views.libcompare.allowed)


def made_by() -> str:
    """The report's `Made by`: the checkout's commit (asdlib.checkout_state); a folder that is
    not a checkout is an error."""
    try:
        commit, dirty = checkout_state(ROOT)
    except GitError as e:
        raise CalError(f"{e} (the report names the commit that made it)") from None
    return f"`make calibrate` at commit {commit}" + (" (with uncommitted changes)" if dirty else "")


def committed_differences(committed: str, fresh: str) -> list[str]:
    """Lines of the committed report that differ from the fresh one: the same words, every
    number within REPORT_RTOL (and one printed unit), the run's commit in `Made by` aside; a
    line more or less is a difference."""
    a = [MADE_BY_RUN.sub("at commit <commit>", l) for l in committed.splitlines()]
    b = [MADE_BY_RUN.sub("at commit <commit>", l) for l in fresh.splitlines()]
    if len(a) != len(b):
        return [f"{len(a)} lines committed, {len(b)} fresh"]
    errs = []
    for n, (x, y) in enumerate(zip(a, b), 1):
        (sx, nx), (sy, ny) = C._numbers(x), C._numbers(y)
        if sx != sy or len(nx) != len(ny):
            errs.append(f"line {n}: {x!r} against fresh {y!r}")
            continue
        for u, v in zip(nx, ny):
            if abs(float(u) - float(v)) > C.allowed(v, REPORT_RTOL):
                errs.append(f"line {n}: {u} against fresh {v}")
    return errs


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = ap.add_subparsers(dest="what", required=True)
    m = sub.add_parser("measure")
    m.add_argument("cells", nargs="*", help=f"kit cells (default: {' '.join(KIT_CELLS)})")
    m.add_argument("--corner", required=True, choices=sorted(CORNERS))
    m.add_argument("-j", "--jobs", type=int, required=True)
    m.add_argument("--out", required=True)
    r = sub.add_parser("report")
    r.add_argument("results", nargs="+")
    r.add_argument("--out", required=True)
    c = sub.add_parser("check", help="the committed report against the fresh one")
    c.add_argument("--committed", default=str(REPORT))
    c.add_argument("--fresh", default=str(BUILD_REPORT))
    a = ap.parse_args(argv)
    try:
        if a.what == "measure":
            if a.jobs < 1:
                raise CalError(f"-j {a.jobs}: at least one job")
            res = measure(a.cells or list(KIT_CELLS), a.corner, a.jobs)
            text = json.dumps(res, indent=1) + "\n"
        elif a.what == "report":
            res = [json.loads(Path(p).read_text()) for p in a.results]
            text = report(res, made_by())
        else:
            errs = committed_differences(Path(a.committed).read_text(), Path(a.fresh).read_text())
            for e in errs:
                print(e)
            print(f"{a.committed} against {a.fresh}: {'FAIL' if errs else 'ok'}")
            return 1 if errs else 0
    except (CalError, kitlib.KitLibError, ngspice.SimError, OSError, KeyError) as e:
        print(f"ERROR: {e}", file=sys.stderr)
        return 1
    Path(a.out).parent.mkdir(parents=True, exist_ok=True)
    Path(a.out).write_text(text)
    print(f"wrote {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
