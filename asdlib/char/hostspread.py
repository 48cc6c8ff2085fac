"""How far our characterisation moves between two hosts: the same benches run twice on this
machine, once as it is and once with the C library's FMA / AVX2 / AVX-512 code paths turned
off (GLIBC_TUNABLES, the paths a host without those units runs), and the raw (unrounded)
results compared. This is the measurement behind asdlib.views.libcompare's tolerance.

From the cells' extracted netlists (build/pex) at one corner: with --leakage, the leakage bench
alone (seconds per cell); otherwise every Liberty bench (timing tables, pin capacitances,
leakage; minutes per cell). Runs under build/char/hostspread/<run>/.
CLI: python -m asdlib.char.hostspread <cells> --corner tt [--leakage] [--workers N]
"""
import argparse
import os
import sys
from concurrent.futures import ProcessPoolExecutor

from asdlib import BUILD
from asdlib.cells import CELLS
from asdlib.char import leakage, liberty
from asdlib.char.netlist import PEX_DIR

RUNS = BUILD / "char" / "hostspread"
OTHER_HOST = "glibc.cpu.hwcaps=-AVX512F,-AVX2,-FMA"


def _numbers(cell, corner, leakage_only, root):
    """{name: value} of one cell's raw results."""
    net = str(PEX_DIR / f"{cell}.spice")
    spec = CELLS[cell]
    out = {f"leakage {k}": v for k, v in
           enumerate(leakage.leakage(cell, net, corner, liberty.leak_states(spec), root=root))}
    if leakage_only:
        return out
    data = liberty.characterise([cell], corner, {cell: net}, workers=1, root=root)[cell]
    for a in data["arcs"]:
        for t, rows in a["tables"].items():
            for i, row in enumerate(rows):
                out.update({f"{t} {a['pin']}->{a['out']} [{i},{j}]": v for j, v in enumerate(row)})
    for p, (r, f) in data["caps"].items():
        out[f"capacitance {p} rise"], out[f"capacitance {p} fall"] = r, f
    return out


def _run(cell, corner, leakage_only, tunables):
    if tunables:
        os.environ["GLIBC_TUNABLES"] = tunables      # inherited by the ngspice runs
    else:
        os.environ.pop("GLIBC_TUNABLES", None)
    root = RUNS / ("other" if tunables else "this") / corner
    return _numbers(cell, corner, leakage_only, root)


def spread(cells, corner="tt", leakage_only=False, workers=2) -> dict[str, tuple[float, str]]:
    """{kind: (largest relative difference, where)} over the cells' raw results, kind being
    the first word of a result's name (leakage, cell_rise, ..., capacitance)."""
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futs = {(c, t): pool.submit(_run, c, corner, leakage_only, t)
                for c in cells for t in ("", OTHER_HOST)}
        res = {k: f.result() for k, f in futs.items()}
    worst: dict[str, tuple[float, str]] = {}
    for c in cells:
        a, b = res[(c, "")], res[(c, OTHER_HOST)]
        for name in a:
            x, y = a[name], b[name]
            r = abs(x - y) / max(abs(x), abs(y)) if (x or y) else 0.0
            kind = name.split()[0]
            if r >= worst.get(kind, (-1.0, ""))[0]:
                worst[kind] = (r, f"{c} {name}: {x:.9g} vs {y:.9g}")
    return worst


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cells", nargs="+", choices=sorted(CELLS))
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--leakage", action="store_true", help="the leakage bench only")
    ap.add_argument("--workers", type=int, default=2)
    a = ap.parse_args(argv)
    for kind, (r, where) in sorted(spread(a.cells, a.corner, a.leakage, a.workers).items()):
        print(f"{kind:16s} {r:.2e}  ({where})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
