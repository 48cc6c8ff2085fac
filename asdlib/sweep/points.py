"""Sweep points of one cell: the sizing rows a point gives (from the committed rows and the
device roles in the cell's CDL) and why a point cannot be drawn before any layout runs.

Roles: a device with its drain or source on an output pin belongs to the output stage, every
other device to the logic network. A device beside a contacted diffusion column (read from
the cell's layout plan) must be at least T.CONT_COL_ACTIV_MIN wide; wider-than-template
devices are left to the layout generator, which refuses them itself.
"""
import csv
import re
from dataclasses import dataclass
from pathlib import Path

from asdlib import ROOT
from asdlib import template as T
from asdlib.cells import CELLS
from asdlib.layout import plan_of
from asdlib.sizing import load as load_sizing
from asdlib.sweep import COMMITTED, RATIOS, W_GRID_UM, WN_UM


@dataclass(frozen=True)
class Point:
    name: str
    wn: float | None = None      # network NMOS width (None: the committed rows)
    k: float | None = None       # NMOS:PMOS ratio

    @staticmethod
    def of(wn: float, k: float) -> "Point":
        return Point(f"wn{wn:.2f}_k{k:g}".replace(".", "p"), wn, k)


def grid() -> list[Point]:
    """The committed point first, then every (Wn, k) of the grid."""
    return [Point(COMMITTED)] + [Point.of(wn, k) for wn in WN_UM for k in RATIOS]


def cell_cdl(cell: str) -> Path:
    return ROOT / "cells" / cell / f"{cell}.cdl"


def _devices_in_cdl(cdl_text: str, cell: str) -> dict[str, list[str]]:
    """{device name: [d, g, s, b]} of the kit MOSFETs in `.subckt cell` (CDL names carry an
    extra leading M: MMNTA is device MNTA)."""
    out, inside = {}, False
    for line in cdl_text.splitlines():
        tok = line.split()
        if not tok:
            continue
        if tok[0].lower() == ".subckt":
            inside = len(tok) > 1 and tok[1] == cell
        elif tok[0].lower() == ".ends":
            inside = False
        elif inside and tok[0][:1] in "mM" and len(tok) > 5:
            out[tok[0][1:]] = tok[1:5]
    return out


def roles(cell: str) -> dict[str, str]:
    """{device: "out" | "net"}: output stage (drain or source on an output pin) or network."""
    outs = set(CELLS[cell].output_pins)
    devs = _devices_in_cdl(cell_cdl(cell).read_text(), cell)
    return {n: ("out" if {t[0], t[2]} & outs else "net") for n, t in devs.items()}


def _snap(w: float) -> float:
    return round(round(w / W_GRID_UM) * W_GRID_UM, 3)


def sizes(cell: str, point: Point) -> dict[str, float]:
    """{device: W um} of the point (the committed widths for the committed point)."""
    committed = load_sizing(cell)
    if point.wn is None:
        return {n: d.w for n, d in committed.items()}
    rl = roles(cell)
    if set(rl) != set(committed):
        raise ValueError(f"{cell}: CDL devices {sorted(rl)} != sizing rows {sorted(committed)}")
    out = {}
    for n, d in committed.items():
        wide = (d.type == "nmos") == (rl[n] == "net")      # network NMOS, output PMOS
        out[n] = _snap(point.wn if wide else point.wn / point.k)
    return out


def write_table(cell: str, point: Point, path: Path) -> Path:
    """A sizing CSV holding the cell's committed rows with the point's widths (asdlib.sizing
    reads it when $WHETRA_SIZING names it)."""
    w = sizes(cell, point)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as fh:
        wr = csv.writer(fh)
        wr.writerow(["cell", "device", "type", "w_um", "l_um", "nf", "note"])
        for n, d in load_sizing(cell).items():
            wr.writerow([cell, n, d.type, f"{w[n]:.3f}", f"{d.l:.2f}", d.nf, f"sweep point {point.name}"])
    return path


def write_cdl(cell: str, point: Point, path: Path) -> Path:
    """The LVS reference of the point: the committed CDL with each device's w= replaced."""
    w = sizes(cell, point)
    seen = set()

    def sub(line):
        tok = line.split()
        if tok and tok[0][:1] in "mM" and tok[0][1:] in w:
            seen.add(tok[0][1:])
            return re.sub(r"\bw=[0-9.]+u", f"w={w[tok[0][1:]]:.3f}u", line)
        return line

    text = "\n".join(sub(l) for l in cell_cdl(cell).read_text().splitlines()) + "\n"
    if seen != set(w):
        raise ValueError(f"{cell}: CDL lacks devices {sorted(set(w) - seen)}")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def beside_contact(cell: str) -> set[str]:
    """Devices the cell's plan puts beside a contacted diffusion column (every device, for a
    family whose plan this does not read)."""
    plan = plan_of(cell)
    family = getattr(plan, "FAMILY", "dualrail_static")
    out = set()
    if family == "planned_strip":
        from asdlib.layout.planned_strip import BREAK, Col, Gate
        strip = plan.STRIP
        for i, it in enumerate(strip):
            if not isinstance(it, Gate):
                continue
            for j in (i - 1, i + 1):
                c = strip[j] if 0 <= j < len(strip) else None
                if isinstance(c, Col):
                    if c.nc is not None:
                        out.add(it.nmos)
                    if c.pc is not None:
                        out.add(it.pmos)
        return out
    if family == "dualrail_static":
        for st in plan.STAGES:
            gates = [st.inv] + list(st.gates)
            for j, g in enumerate(gates):
                for k in (j, j + 1):
                    if st.ncols[k] in (st.out, st.x, "VDD", "VSS"):
                        out.add(g.nmos)
                    if st.pcols[k] in (st.out, st.x, "VDD", "VSS"):
                        out.add(g.pmos)
        return out
    return set(load_sizing(cell))


def undrawable(cell: str, point: Point) -> str | None:
    """Why the point cannot be laid in this template (None if nothing is known against it)."""
    w = sizes(cell, point)
    small = sorted(n for n in beside_contact(cell) if w[n] < T.CONT_COL_ACTIV_MIN - 1e-9)
    if small:
        return (f"{', '.join(small)} W {min(w[n] for n in small):.3f} um < "
                f"{T.CONT_COL_ACTIV_MIN:.2f} um beside a contacted column")
    return None
