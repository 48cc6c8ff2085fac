"""Places the kit's SG13_dev nmos/pmos PCells for sized devices and reduces them to what a
standard cell keeps: the channel's Activ and the GatPoly. Contacts, Metal1 and the PCells'
extra layers (pin, text, HeatTrans, Substrate, their own NWell/pSD) are removed; the cell
generator draws its own contacts and wiring. Runs inside `klayout -zz` (PCells need the
kit's KLAYOUT_PATH). Input: a Device from asdlib.sizing and a target gate/Activ position.

A device of nf fingers is placed once per finger (a PCell of one gate, W / nf wide), on nf
gate columns of the cell's strip, so that its fingers share diffusion with their neighbours
as the kit's cells draw them; `check_fingers` holds every device to exactly nf placements."""
from collections import Counter

import klayout.db as db

from asdlib import template as T
from asdlib.template import dbu
from asdlib.sizing import Device


def _um(v: float) -> str:
    return f"{v:.3f}u"


def pcell(ly: db.Layout, dev: Device) -> db.Cell:
    """The kit PCell variant for one finger of this device (W / nf wide, one gate)."""
    params = {"w": _um(dev.w_finger), "l": _um(dev.l), "ng": "1", "m": "1",
              "model": T.NMOS_MODEL if dev.type == "nmos" else T.PMOS_MODEL}
    c = ly.create_cell(dev.type, T.PCELL_LIB, params)
    if c is None:
        raise RuntimeError(f"PCell {T.PCELL_LIB}.{dev.type} not available: is KLAYOUT_PATH set "
                           "to the kit's libs.tech/klayout?")
    return c


def place(ly: db.Layout, top: db.Cell, dev: Device, gate_xc: float, activ_y0: float) -> db.Region:
    """Insert the PCell so its gate is centred at gate_xc and its Activ starts at activ_y0;
    returns its Activ beyond the channel's height (the heads of a narrow finger)."""
    c = pcell(ly, dev)
    gp = db.Region(c.begin_shapes_rec(ly.layer(*T.L_GATPOLY)))
    act = db.Region(c.begin_shapes_rec(ly.layer(*T.L_ACTIV)))
    # the channel: Activ under the gate
    ch = (act & gp).bbox()
    if abs(ch.width() - dbu(dev.l)) > 1 or abs(ch.height() - dbu(dev.w_finger)) > 1:
        raise RuntimeError(f"{dev.name}: PCell channel {ch} is not one finger W={dev.w_finger} L={dev.l}")
    dx = dbu(gate_xc) - ch.center().x
    dy = dbu(activ_y0) - ch.bottom
    top.insert(db.CellInstArray(c.cell_index(), db.Trans(dx, dy)))
    # a finger narrower than a contact column comes with wider contact heads (a dogbone):
    # its Activ above and below the channel's height, which the generator's stepped column
    # Activ replaces (empty for a finger of a contact column's width or more)
    band = db.Box(-10 ** 9, dbu(activ_y0), 10 ** 9, dbu(activ_y0) + ch.height())
    return act.moved(dx, dy) - db.Region(band)


def reduce_to_channels(ly: db.Layout, top: db.Cell) -> None:
    """Flatten the placed PCells and keep only Activ and GatPoly from them."""
    top.flatten(True)
    keep = {ly.layer(*T.L_ACTIV), ly.layer(*T.L_GATPOLY)}
    for li in ly.layer_indices():
        if li not in keep:
            top.shapes(li).clear()
    ly.cleanup()          # drop the now unused PCell variants


def check_fingers(cell_name: str, sizing: dict, names) -> None:
    """Every device of the sizing table placed exactly nf times (`names`: the device of each
    placed finger) and nothing placed that the table does not list; else ValueError naming
    the cell, the device and both counts."""
    got = Counter(names)
    for name in sorted(set(got) | set(sizing)):
        if name not in sizing:
            raise ValueError(f"{cell_name}/{name}: placed {got[name]} time(s) but not in the sizing table")
        if got[name] != sizing[name].nf:
            raise ValueError(f"{cell_name}/{name}: nf = {sizing[name].nf} in the sizing table, "
                             f"placed on {got[name]} gate column(s)")
