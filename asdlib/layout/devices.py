"""Places the kit's SG13_dev nmos/pmos PCells for sized devices and reduces them to what a
standard cell keeps: the channel's Activ and the GatPoly. Contacts, Metal1 and the PCells'
extra layers (pin, text, HeatTrans, Substrate, their own NWell/pSD) are removed; the cell
generator draws its own contacts and wiring. Runs inside `klayout -zz` (PCells need the
kit's KLAYOUT_PATH). Input: a Device from asdlib.sizing and a target gate/Activ position."""
import klayout.db as db

from asdlib import template as T
from asdlib.template import dbu
from asdlib.sizing import Device


def _um(v: float) -> str:
    return f"{v:.3f}u"


def pcell(ly: db.Layout, dev: Device) -> db.Cell:
    """The kit PCell variant for this device (one finger per device in this template)."""
    if dev.nf != 1:
        raise ValueError(f"{dev.cell}/{dev.name}: nf={dev.nf}; this generator places nf=1 devices")
    params = {"w": _um(dev.w), "l": _um(dev.l), "ng": "1", "m": "1",
              "model": T.NMOS_MODEL if dev.type == "nmos" else T.PMOS_MODEL}
    c = ly.create_cell(dev.type, T.PCELL_LIB, params)
    if c is None:
        raise RuntimeError(f"PCell {T.PCELL_LIB}.{dev.type} not available: is KLAYOUT_PATH set "
                           "to the kit's libs.tech/klayout?")
    return c


def place(ly: db.Layout, top: db.Cell, dev: Device, gate_xc: float, activ_y0: float) -> None:
    """Insert the PCell so its gate is centred at gate_xc and its Activ starts at activ_y0."""
    c = pcell(ly, dev)
    gp = db.Region(c.begin_shapes_rec(ly.layer(*T.L_GATPOLY)))
    act = db.Region(c.begin_shapes_rec(ly.layer(*T.L_ACTIV)))
    # the channel: Activ under the gate
    ch = (act & gp).bbox()
    if abs(ch.width() - dbu(dev.l)) > 1 or abs(ch.height() - dbu(dev.w)) > 1:
        raise RuntimeError(f"{dev.name}: PCell channel {ch} is not W={dev.w} L={dev.l}")
    dx = dbu(gate_xc) - ch.center().x
    dy = dbu(activ_y0) - ch.bottom
    top.insert(db.CellInstArray(c.cell_index(), db.Trans(dx, dy)))


def reduce_to_channels(ly: db.Layout, top: db.Cell) -> None:
    """Flatten the placed PCells and keep only Activ and GatPoly from them."""
    top.flatten(True)
    keep = {ly.layer(*T.L_ACTIV), ly.layer(*T.L_GATPOLY)}
    for li in ly.layer_indices():
        if li not in keep:
            top.shapes(li).clear()
    ly.cleanup()          # drop the now unused PCell variants
