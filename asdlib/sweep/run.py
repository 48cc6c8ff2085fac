"""Runs the sizing sweep: for each point of a cell (asdlib.sweep.points) a temporary sizing
table, the real layout generator on it, kit DRC and kit LVS (against the committed CDL with
the point's widths), Magic extraction, the functional check (worst rise / fall per corner),
the energy-per-cycle bench and the leakage bench, all under build/sweep/<cell>/<point>/.
Never touches build/gds, build/pex or the committed sizing. A point that cannot be laid (the
template's width limits, the generator's refusal, DRC or LVS) is a result, "not drawable:
<reason>". Writes build/sweep/<cell>/results.json and prints a summary table. A sweep cell
not in --built must be listed as not signed off (docs/unmet.md, printed as not swept);
any other unbuilt cell stops the sweep with exit status 1.

    python -m asdlib.sweep.run --built <the Makefile's CELLS> [--cells ...] [--points ...] [-j 2]
"""
import argparse
import json
import os
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path
from statistics import mean

from asdlib import BUILD, ROOT
from asdlib.cells import CELLS
from asdlib.char import bench, functional, leakage
from asdlib.char.area import cell_area
from asdlib.char.liberty import leak_states
from asdlib.kit import libs_tech
from asdlib.signoff.drc import run_drc
from asdlib.signoff.lvs import run_lvs
from asdlib.signoff.pex import extract
from asdlib.sizing import OVERRIDE_ENV
from asdlib.sweep import CORNERS, SWEEP_CELLS
from asdlib.sweep.points import Point, grid, sizes, undrawable, write_cdl, write_table
from asdlib.unmet_cells import NotBuiltError, unbuilt

SWEEP_DIR = BUILD / "sweep"


def layout(cell: str, table: Path, gds: Path, tmp: Path) -> str | None:
    """The real layout generator (klayout -zz, as the Makefile runs it) on `table`; None if it
    wrote the GDS, else the generator's last error line."""
    tmp.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, KLAYOUT_PATH=str(libs_tech() / "klayout"), TMPDIR=str(tmp),
               **{OVERRIDE_ENV: str(table.resolve())})
    gds.unlink(missing_ok=True)
    p = subprocess.run(["klayout", "-zz", "-r", str(ROOT / "asdlib" / "layout" / "run.py"),
                        "-rd", f"cell={cell}", "-rd", f"out={gds.resolve()}"],
                       cwd=ROOT, env=env, capture_output=True, text=True,
                       stdin=subprocess.DEVNULL)
    (gds.parent / "layout.log").write_text(p.stdout + p.stderr)
    if p.returncode == 0 and gds.is_file():
        return None
    errs = [l.strip() for l in (p.stdout + p.stderr).splitlines()
            if "Error" in l or "error" in l.split(":")[0]]
    return "layout generator: " + (errs[-1] if errs else f"rc {p.returncode}, no GDS")


def _net_count(netlist: Path) -> int:
    """Distinct nets on the MOSFET terminals of a SPICE / CDL netlist."""
    text = Path(netlist).read_text().replace("\n+", " ")
    nets = set()
    for line in text.splitlines():
        tok = line.split()
        if tok and tok[0][:1] in "mM" and len(tok) > 5:
            nets.update(tok[1:5])
    return len(nets)


def run_point(cell: str, point: Point, root: Path = SWEEP_DIR, signoff: bool = True) -> dict:
    """One point: {point, wn, k, widths, drawable, reason, sites, and per corner: ok, errors,
    rise_ns, fall_ns, ratio, energy_fj, leakage_pw}."""
    d = Path(root) / cell / point.name
    d.mkdir(parents=True, exist_ok=True)
    res = dict(cell=cell, point=point.name, wn=point.wn, k=point.k, widths=sizes(cell, point),
               drawable=False, reason=None)
    why = undrawable(cell, point)
    if why is None:
        table = write_table(cell, point, d / "sizing.csv")
        gds = d / f"{cell}.gds"
        why = layout(cell, table, gds, d / "tmp")
    if why is None and signoff:
        r = run_drc(gds, cell, run_dir=d / "drc")
        if not r.clean:
            why = "kit DRC: " + ", ".join(f"{k} x{n}" for k, n in r.counts.items())
    if why is None and signoff:
        r = run_lvs(gds, write_cdl(cell, point, d / f"{cell}.cdl"), cell, subckt=cell,
                    run_dir=d / "lvs")
        if not r.match:
            nl, nr = _net_count(r.extracted), _net_count(d / f"{cell}.cdl")
            why = (f"kit LVS mismatch, {nl} nets in the layout vs {nr} in the reference"
                   + (" (nets shorted)" if nl < nr else "") + f"; report {r.report.relative_to(ROOT)}")
    if why is not None:
        res["reason"] = why
        return res
    res["drawable"] = True
    res["sites"] = cell_area(cell, d)[0]
    net = extract(cell, gds, d / "pex")
    func = functional.check(cell, net, CORNERS, root=d / "func")
    states = leak_states(CELLS[cell])
    for c in CORNERS:
        f = func[c]
        rise, fall = f["worst_rise"], f["worst_fall"]
        res[c] = dict(ok=f["ok"], errors=f["errors"][:5],
                      rise_ns=rise * 1e9 if rise else None, fall_ns=fall * 1e9 if fall else None,
                      ratio=rise / fall if rise and fall else None,
                      energy_fj=bench.energy_per_cycle(cell, str(net), c, root=d / "bench"),
                      leakage_pw=mean(leakage.leakage(cell, str(net), c, states, root=d / "bench")))
    return res


def verdict(r: dict) -> str:
    if not r["drawable"]:
        return f"not drawable: {r['reason']}"
    bad = [c for c in CORNERS if not r[c]["ok"]]
    return "ok" if not bad else f"fails functional at {', '.join(bad)}: {r[bad[0]]['errors'][0]}"


def sweep_cell(cell: str, names: list[str] | None = None, root: Path = SWEEP_DIR) -> list[dict]:
    """Every point of the cell's grid (or the named ones), in order; writes results.json."""
    pts = [p for p in grid() if names is None or p.name in names]
    out = []
    for i, p in enumerate(pts, 1):
        t0 = time.monotonic()
        r = run_point(cell, p, root)
        out.append(r)
        print(f"{cell}: point {i} of {len(pts)} ({p.name}) {time.monotonic() - t0:.0f} s: "
              f"{verdict(r)}", flush=True)
    (Path(root) / cell / "results.json").write_text(json.dumps(out, indent=1))
    return out


def _f(v, fmt):
    return "-" if v is None else format(v, fmt)


def summary(results: dict[str, list[dict]]) -> str:
    head = (f"{'cell':16s} {'point':14s} {'sites':>5s} " + " ".join(
        f"{c + ' rise':>8s} {c + ' fall':>8s} {'r/f':>5s} {'E fJ':>6s} {'leak pW':>8s}" for c in CORNERS)
        + "  verdict")
    lines = [head]
    for cell, rows in results.items():
        for r in rows:
            s = f"{cell:16s} {r['point']:14s} {_f(r.get('sites'), 'd'):>5s} "
            if r["drawable"]:
                s += " ".join(f"{_f(r[c]['rise_ns'], '8.4f')} {_f(r[c]['fall_ns'], '8.4f')} "
                              f"{_f(r[c]['ratio'], '5.2f')} {_f(r[c]['energy_fj'], '6.2f')} "
                              f"{_f(r[c]['leakage_pw'], '8.1f')}" for c in CORNERS)
                s += "  " + verdict(r)
            else:
                s += f"{'':>{len(head) - len(s) - 9}s}  " + verdict(r)
            lines.append(s)
    return "\n".join(lines)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--built", nargs="+", required=True, help="the Makefile's CELLS")
    ap.add_argument("--cells", nargs="+", help="a subset of the sweep's cells")
    ap.add_argument("--points", nargs="+", help="only these points (names)")
    ap.add_argument("-j", type=int, default=2, help="cells in parallel")
    a = ap.parse_args(argv)
    wanted = a.cells or list(SWEEP_CELLS)
    for c in wanted:
        if c not in SWEEP_CELLS:
            ap.error(f"{c} is not in the sweep's cell list")
    try:
        absent = unbuilt(wanted, [c for c in a.built if c in CELLS], "the sizing sweep")
    except NotBuiltError as e:
        print(f"sweep: {e}", file=sys.stderr)
        return 1
    for c in absent:
        print(f"sweep: {c} not swept: not signed off (docs/unmet.md)")
    cells = [c for c in wanted if c not in absent]
    with ProcessPoolExecutor(max_workers=max(1, a.j)) as pool:
        futs = {c: pool.submit(sweep_cell, c, a.points) for c in cells}
        results = {c: f.result() for c, f in futs.items()}
    print(summary(results))
    return 0


if __name__ == "__main__":
    sys.exit(main())
