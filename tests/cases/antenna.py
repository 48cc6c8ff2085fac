"""Deliberate test layout with a planted antenna violation (not a cell of the library): two
gates, each a GatPoly strip across an Activ strip with a Metal1 plate joined to the strip's
poly end by one Cont and nothing else (no diode), for the kit's antenna rule Ant.b (Metal1
area over the connected gate area at most the kit's Ant_b, read from the kit's DRC values).
One plate is 1 % past that ratio, the other 1 % inside it: the kit's antenna deck must mark
the first gate and not the second. Written under the caller's folder at test time; the layout
breaks other kit rules (no implant, no well), which the antenna test does not read.
"""
import json
from pathlib import Path

from asdlib.signoff import klayout_tech

GATE_W, GATE_L = 1.0, 0.5        # um: the Activ strip's height, the GatPoly strip's width
PAST, INSIDE = 1.01, 0.99        # the plates' ratio / Ant_b
PITCH = 60.0                     # um between the two structures


def ant_b() -> float:
    """The kit's Ant.b ratio (the JSON the antenna deck reads)."""
    f = klayout_tech().parent / "python" / "sg13g2_pycell_lib" / "sg13g2_tech_mod.json"
    return float(json.loads(f.read_text())["drc_rules"]["Ant_b"])


def two_gates(out: Path, top: str = "antenna_test") -> Path:
    """Write the two-gate layout to `out`; return it."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.dbu = 0.001
    cell = ly.create_cell(top)
    L = {n: ly.layer(ln, 0) for n, ln in (("activ", 1), ("gatpoly", 5), ("cont", 6), ("metal1", 8))}
    gate_area = GATE_W * GATE_L
    for k, factor in enumerate((PAST, INSIDE)):
        x0 = k * PITCH
        box = lambda x1, y1, x2, y2, lay: cell.shapes(L[lay]).insert(
            kdb.DBox(x0 + x1, y1, x0 + x2, y2))
        box(0.0, 0.0, 2.0, GATE_W, "activ")
        box(0.75, -0.5, 0.75 + GATE_L, GATE_W + 1.0, "gatpoly")          # poly ends on field
        box(0.92, GATE_W + 0.6, 1.08, GATE_W + 0.76, "cont")             # on the upper end
        side = (factor * ant_b() * gate_area) ** 0.5                      # square plate
        box(1.0 - side / 2, GATE_W + 0.5, 1.0 + side / 2, GATE_W + 0.5 + side, "metal1")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return out
