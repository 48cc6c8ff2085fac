"""Draws the row frame of a cell from asdlib.template: rails, well/substrate ties, NWell, pSD,
prBoundary, and the VDD/VSS pins. Input: a klayout.db Layout, a cell and its width in um."""
import klayout.db as db

from asdlib import template as T
from asdlib.template import dbu


def box(x0, y0, x1, y1) -> db.Box:
    """um coordinates -> database Box."""
    return db.Box(dbu(x0), dbu(y0), dbu(x1), dbu(y1))


def layer(ly: db.Layout, ld) -> int:
    return ly.layer(ld[0], ld[1])


def draw_frame(ly: db.Layout, cell: db.Cell, width: float) -> None:
    """Everything a cell of this width shares with every other cell of the row."""
    T.sites(width)                      # refuses a width that is not whole sites
    sh = lambda ld: cell.shapes(layer(ly, ld))
    sh(T.L_BOUNDARY).insert(box(0, 0, width, T.ROW_H))
    for y0, y1 in (T.VSS_Y, T.VDD_Y):
        sh(T.L_METAL1).insert(box(0, y0, width, y1))
        sh(T.L_METAL1_PIN).insert(box(0, y0, width, y1))
    for (y0, y1) in (T.TIE_ACTIV_VSS_Y, T.TIE_ACTIV_VDD_Y):
        sh(T.L_ACTIV).insert(box(0, y0, width, y1))
        yc = (y0 + y1) / 2
        for xc in T.tie_contact_xs(width):
            h = T.TIE_CONT / 2
            sh(T.L_CONT).insert(box(xc - h, yc - h, xc + h, yc + h))
    sh(T.L_PSD).insert(box(-T.TIE_PSD_X_EXT, T.TIE_PSD_Y[0], width + T.TIE_PSD_X_EXT, T.TIE_PSD_Y[1]))
    sh(T.L_PSD).insert(box(-T.PSD_X_EXT, T.PSD_PMOS_Y[0], width + T.PSD_X_EXT, T.PSD_PMOS_Y[1]))
    sh(T.L_NWELL).insert(box(-T.NWELL_X_EXT, T.NWELL_Y[0], width + T.NWELL_X_EXT, T.NWELL_Y[1]))
    txt = sh(T.L_METAL1_TEXT)
    txt.insert(db.Text("VSS", db.Trans(dbu(width / 2), 0)))
    txt.insert(db.Text("VDD", db.Trans(dbu(width / 2), dbu(T.ROW_H))))
