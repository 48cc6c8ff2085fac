"""Abutment array: our cells placed against kit cells and themselves, then kit DRC.

Makes build/abut/<name>.gds from our cells' GDS (build/gds/<cell>.gds) and kit cells read from
the kit's GDS at run time (never copied into the repository). Top cell `<name>`:
  row 1 (R0 at y=0): kit cell | ours | kit cell | ours mirrored (MY, flipped left-right) | ours
      | kit cell ..., each of our cells next to itself in both orientations and next to each
      other of our cells;
  row 2 (MX at y=2*ROW_H): the same cells in reverse order, mirrored about x, so the row
      shares the VDD rail with row 1, as placed rows do.
Cells are placed by their prBoundary (189/4), with widths from it; no gaps.
Then the kit DRC (asdlib.signoff.drc, no density) runs on it: the array must be clean.

    python -m asdlib.signoff.abut [CELL ...]      (default: every cell of asdlib.cells.CELLS)
"""
import argparse
import sys
import time
from pathlib import Path

import klayout.db as kdb

from asdlib import BUILD
from asdlib.signoff import cell_gds, kit_gds
from asdlib.signoff.drc import format_result, run_drc
from asdlib.template import KIT_PREFIX, L_BOUNDARY, ROW_H, SITE_W, dbu

# kit neighbours, cycled between our cells (fill and logic; no decaps, see KIT_FACTS)
KIT_NEIGHBOURS = ["inv_1", "and2_1", "nand2_1", "nor2_1", "or2_1", "xor2_1", "a21oi_1",
                  "buf_1", "mux2_1", "fill_1", "dfrbp_1"]

R0, MY = "R0", "MY"     # MY: mirrored about the y axis (flipped left-right, LEF "FN")


def row_sequence(ours: list[str]) -> list[tuple[str, str]]:
    """(cell, orientation) left to right for one row."""
    kit = [KIT_PREFIX + k for k in KIT_NEIGHBOURS]
    ki = iter(kit * (len(ours) + 2))
    seq: list[tuple[str, str]] = []
    for c in ours:
        seq += [(next(ki), R0), (c, R0), (next(ki), R0), (c, MY), (c, R0), (next(ki), MY),
                (c, R0), (c, MY), (c, MY), (c, R0), (c, R0), (next(ki), R0), (c, MY),
                (next(ki), MY)]
    for a, b in zip(ours, ours[1:]):          # our cells against each other
        seq += [(a, R0), (b, R0), (a, MY), (b, MY), (b, R0), (a, R0)]
    seq.append((next(ki), R0))
    return seq


def boundary(cell: kdb.Cell, ly: kdb.Layout) -> kdb.Box:
    b = kdb.Region(cell.begin_shapes_rec(ly.layer(*L_BOUNDARY))).bbox()
    if b.empty():
        raise ValueError(f"{cell.name} has no prBoundary {L_BOUNDARY}")
    return b


def build_array(ours: list[str], name: str = "abut_array",
                gds: dict[str, Path] | None = None, out: Path | None = None) -> Path:
    """Write the abutment array of our cells `ours` to build/abut/<name>.gds.

    `gds` maps a cell to its layout (default build/gds/<cell>.gds); each file's top cell must
    be named as the cell. No cell of ours, a layout without its cell, a cell (ours or a kit
    neighbour) missing or without a prBoundary of a whole row: an error.
    """
    if not ours:
        raise ValueError("no cell of ours to place: an array of kit cells alone checks nothing")
    gds = gds or {}
    ly = kdb.Layout()
    ly.read(str(kit_gds()))
    for c in ours:
        if ly.cell(c) is not None:
            raise ValueError(f"our cell {c} clashes with a kit cell name")
        src = kdb.Layout()
        src.read(str(gds.get(c, cell_gds(c))))
        sc = src.cell(c)
        if sc is None:
            raise KeyError(f"top cell {c} not in {gds.get(c, cell_gds(c))}")
        ly.create_cell(c).copy_tree(sc)
    top = ly.create_cell(name)
    seq = row_sequence(ours)
    row_h = dbu(ROW_H)
    site = dbu(SITE_W)
    for row, (order, mirror_x, y0) in enumerate([(seq, False, 0),
                                                 (seq[::-1], True, 2 * row_h)]):
        x = 0
        for cname, orient in order:
            cell = ly.cell(cname)
            if cell is None:
                raise KeyError(f"kit neighbour {cname} not in {kit_gds()}")
            b = boundary(cell, ly)
            if b.height() != row_h or b.width() % site:
                raise ValueError(f"{cname}: prBoundary {b} is not {ROW_H} high x whole sites")
            # bring the boundary to (0,0)-(w,h), then orient, then place at x
            t = kdb.Trans(-b.left, -b.bottom)
            if orient == MY:
                t = kdb.Trans(kdb.Trans.M90, b.width(), 0) * t
            if mirror_x:
                t = kdb.Trans(kdb.Trans.M0, 0, y0) * t
            t = kdb.Trans(x, 0) * t
            top.insert(kdb.CellInstArray(cell.cell_index(), t))
            x += b.width()
    # drop kit cells the array does not use
    for c in [c for c in ly.top_cells() if c.cell_index() != top.cell_index()]:
        c.prune_cell()
    out = Path(out or BUILD / "abut" / f"{name}.gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return out


def check_array(ours: list[str], name: str = "abut_array", gds: dict | None = None, mp: int = 1,
                run_dir: Path | None = None):
    """Build the array and run the kit DRC on it; returns the DrcResult. With run_dir, the
    array's GDS and the DRC run go there (else build/abut/<name>.gds, build/drc/abut_<name>/)."""
    out = Path(run_dir) / f"{name}.gds" if run_dir else None
    path = build_array(ours, name, gds, out)
    return run_drc(path, top=name, name=f"abut_{name}", mp=mp,
                   run_dir=Path(run_dir) / "drc" if run_dir else None)


def main(argv=None) -> int:
    from asdlib.cells import CELLS
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cells", nargs="*", help="our cells (default: all of asdlib.cells)")
    ap.add_argument("--name", default="abut_array")
    ap.add_argument("--mp", type=int, default=1)
    a = ap.parse_args(argv)
    t0 = time.monotonic()
    r = check_array(a.cells or list(CELLS), a.name, mp=a.mp)
    print(format_result(r))
    print(f"array + DRC {time.monotonic() - t0:.1f} s")
    return 0 if r.clean else 1


if __name__ == "__main__":
    sys.exit(main())
