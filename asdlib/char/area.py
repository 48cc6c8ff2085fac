"""Cell area from the layout: prBoundary width of build/gds/<cell>.gds in whole sites times
the row height (kit convention: sites * SITE_W * ROW_H)."""
from pathlib import Path

from asdlib import BUILD
from asdlib.template import L_BOUNDARY, ROW_H, SITE_W, sites

GDS_DIR = BUILD / "gds"


class AreaError(RuntimeError):
    """No layout or no boundary to take the area from."""


def boundary_width(cell: str, gds: Path) -> float:
    """Width (um) of the prBoundary of top cell `cell` in gds."""
    import klayout.db as db
    gds = Path(gds)
    if not gds.is_file():
        raise AreaError(f"no layout {gds} for {cell}: cannot take the cell area "
                        f"(build the GDS first or pass --gds-dir)")
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    if top is None:
        raise AreaError(f"{gds} has no cell {cell}")
    li = ly.find_layer(*L_BOUNDARY)
    box = top.bbox_per_layer(li) if li is not None else db.Box()
    if li is None or box.empty():
        raise AreaError(f"{gds}: cell {cell} has no prBoundary {L_BOUNDARY}")
    return box.width() * ly.dbu


def cell_area(cell: str, gds_dir: Path = GDS_DIR) -> tuple[int, float]:
    """(sites, area um2) of the cell."""
    n = sites(boundary_width(cell, Path(gds_dir) / f"{cell}.gds"))
    return n, round(n * SITE_W * ROW_H, 6)
