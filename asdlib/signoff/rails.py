"""A cell's Metal2 against the flow's power grid: the grid drops a via stack on the Metal1
rails under each TopMetal1 stripe, at any x, its Via1 with a Metal2 landing centred on the rail
(asdlib.template.GRID_VIA_M2_HALF). A cell whose own Metal2 comes within M2.b of that landing
is shorted to a supply wherever a stripe crosses it in a block, which the kit DRC of the cell
alone cannot see. Input: a cell GDS; output: each piece of Metal2 outside the band
asdlib.template.M2_BAND (empty: clean). The band is measured from the rails, so the cell must
have its prBoundary from y = 0 to the row height (asdlib.template.ROW_H): a GDS without the
cell, or a cell without that boundary (an empty layout), is an error, never clean.

    python -m asdlib.signoff.rails <gds> [--top CELL]"""
import argparse
import sys
from pathlib import Path

import klayout.db as kdb

from asdlib import template as T
from asdlib.template import dbu


def outside_band(gds, top: str | None = None) -> list[str]:
    """The cell's Metal2 below M2_BAND[0] or above M2_BAND[1], one line per piece."""
    ly = kdb.Layout()
    ly.read(str(gds))
    cell = ly.cell(top) if top else ly.top_cell()
    if cell is None:
        raise KeyError(f"{top} not in {gds}")
    bnd = kdb.Region(cell.begin_shapes_rec(ly.layer(*T.L_BOUNDARY))).bbox()
    if bnd.empty():
        raise ValueError(f"{cell.name} in {gds}: no prBoundary {T.L_BOUNDARY}: no rails to "
                         f"measure the band from")
    if (bnd.bottom, bnd.top) != (0, dbu(T.ROW_H)):
        raise ValueError(f"{cell.name} in {gds}: prBoundary spans y {bnd.bottom * ly.dbu:.3f}.."
                         f"{bnd.top * ly.dbu:.3f}, not 0..{T.ROW_H} (the rails the band is "
                         f"measured from)")
    m2 = kdb.Region(cell.begin_shapes_rec(ly.layer(*T.L_METAL2))).merged()
    lo, hi = (dbu(v) for v in T.M2_BAND)
    big = dbu(1000.0)
    out = []
    for where, keep in (("below", kdb.Box(-big, -big, big, lo)), ("above", kdb.Box(-big, hi, big, big))):
        for p in (m2 & kdb.Region(keep)).each():
            b = p.bbox().to_dtype(ly.dbu)
            edge = b.bottom if where == "below" else b.top
            out.append(f"Metal2 at x {b.left:.3f}..{b.right:.3f} reaches y = {edge:.3f}, {where} "
                       f"the band {T.M2_BAND[0]:.3f}..{T.M2_BAND[1]:.3f} (M2.b to the power "
                       f"grid's Via1 landing on the rail)")
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m asdlib.signoff.rails", description=__doc__.split("\n")[0])
    ap.add_argument("gds")
    ap.add_argument("--top", help="top cell (default: the GDS's only top cell)")
    a = ap.parse_args(argv)
    bad = outside_band(Path(a.gds), a.top)
    name = a.top or Path(a.gds).stem
    for line in bad:
        print(f"{name}: {line}")
    print(f"rails {name}: {'CLEAN' if not bad else f'{len(bad)} violations'}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
