"""Layout generator for dual-rail buffers whose output inverters have several fingers
(asdc_buf_2): both rails in ONE diffusion strip per row, the true rail left and the false
rail mirrored right, sharing the supply column in the middle:

    NMOS   X_T |A_T| VSS |X| Y_T |X| VSS |X| Y_F |X| VSS |A_F| X_F      (drive 2 shown)
    PMOS   X_T |A_T| VDD |X| Y_T |X| VDD |X| Y_F |X| VDD |A_F| X_F

The input stage's drain X sits at the strip end, joined N to P by a Metal1 strip; a Metal1
track between the device bands takes X over the supply column to a poly contact on the first
finger, and a poly bar joins the fingers across the output column. Input pins are poly
contacts beside their gate, on the side away from X. Each output is a Metal1 strip joining
its NMOS and PMOS contacts. Input: a cell name, its plan (cells/<cell>/layout.py) and the
sizing table; output: build/gds/<cell>.gds. Runs inside `klayout -zz` (the kit PCells)."""
import klayout.db as db

from asdlib import template as T
from asdlib.cells import CELLS
from asdlib.sizing import load as load_sizing
from asdlib.layout.frame import box
from asdlib.layout.pins import grow_access
from asdlib.layout.placement import accessible_start
from asdlib.layout.dualrail_static import (COL_HALF, GATE_TO_COL, HALF_GATE, IN_CONT_Y, PIN_Y,
                                          X_TRACK, _contacts, device_range, draw, gate_devices)

PAD_ENC = T.CONT_POLY_ENC


def columns(cell_name: str):
    """(gates, ncols, pcols): per gate (input net, nmos name, pmos name), left to right."""
    spec = CELLS[cell_name]
    if len(spec.inputs) != 1 or len(spec.outputs) != 1:
        raise ValueError(f"{cell_name}: this generator lays one-input one-output buffers")
    a, y, k = spec.inputs[0], spec.outputs[0], spec.drive
    sfx = lambda i: "" if i == 1 else str(i)
    gates, ncols, pcols = [], [], []
    for rail in "TF":
        inp, x, out = f"{a}_{rail}", f"X_{rail}", f"{y}_{rail}"
        g = [(inp, f"MN{rail}{a}", f"MP{rail}{a}")] + \
            [(x, f"MNI{rail}{sfx(i)}", f"MPI{rail}{sfx(i)}") for i in range(1, k + 1)]
        nc = [x, "VSS"] + [out if i % 2 == 0 else "VSS" for i in range(k)]
        if rail == "F":                 # mirrored
            g, nc = g[::-1], nc[::-1]
        gates += g
        ncols += nc if rail == "T" else nc[1:]      # the middle supply column is shared
    if k % 2:
        raise ValueError(f"{cell_name}: drive {k}: an odd finger count ends a rail on its "
                         "output; this strip shares the supply column between the rails")
    pcols = ["VDD" if n == "VSS" else n for n in ncols]
    return gates, ncols, pcols


def geometry(cell_name, sizing, width, x_act):
    gates, ncols, pcols = columns(cell_name)
    spec = CELLS[cell_name]
    activ, keepout, poly, conts = db.Region(), db.Region(), db.Region(), db.Region()
    nets, placements, pins = {}, [], []

    def m1(net, b):
        nets.setdefault(net, db.Region())
        nets[net] += db.Region(b)

    def rng(name):
        return device_range(cell_name, sizing, name)

    cc0 = x_act + COL_HALF
    ng = len(gates)
    xs_c = [round(cc0 + 2 * GATE_TO_COL * k, 3) for k in range(ng + 1)]
    xs_g = [round(cc0 + GATE_TO_COL + 2 * GATE_TO_COL * k, 3) for k in range(ng)]
    for (net, nn, pn), gx in zip(gates, xs_g):
        placements += gate_devices(gx, (nn, pn), rng, sizing, keepout)
        poly += db.Region(box(gx - HALF_GATE, rng(nn)[0] - T.POLY_ENDCAP, gx + HALF_GATE, rng(pn)[1] + T.POLY_ENDCAP))
    stubs = {}
    for row, cols in (("n", ncols), ("p", pcols)):
        for k, net in enumerate(cols):
            xc = xs_c[k]
            adj = [gates[j][1 if row == "n" else 2] for j in (k - 1, k) if 0 <= j < ng]
            y0 = max(rng(a)[0] for a in adj)
            y1 = min(rng(a)[1] for a in adj)
            xl = xc - COL_HALF if k == 0 else xs_g[k - 1] + HALF_GATE
            xr = xc + COL_HALF if k == ng else xs_g[k] - HALF_GATE
            activ += db.Region(box(xl, y0, xr, y1))
            cs = _contacts(y0, y1)
            for c0, c1 in cs:
                conts += db.Region(box(xc - T.CONT / 2, c0, xc + T.CONT / 2, c1))
            lo, hi = cs[0][0] - T.M1_CONT_ENDCAP, cs[-1][1] + T.M1_CONT_ENDCAP
            if net == "VSS":
                lo = 0.0
            elif net == "VDD":
                hi = T.ROW_H
            stubs[(row, k)] = (lo, hi)
            m1(net, box(xc - T.CONT / 2, lo, xc + T.CONT / 2, hi))
    # signal columns (X at the ends, the outputs): one strip from NMOS to PMOS contacts
    for k, net in enumerate(ncols):
        if net != "VSS":
            m1(net, box(xs_c[k] - T.CONT / 2, stubs[("n", k)][0], xs_c[k] + T.CONT / 2, stubs[("p", k)][1]))
    # X of each rail: track to a contact beside the first finger, poly bar over the fingers
    for rail, side in (("T", -1), ("F", 1)):
        x = f"X_{rail}"
        fingers = [k for k, g in enumerate(gates) if g[0] == x]
        first = min(fingers) if rail == "T" else max(fingers)
        xcol = ncols.index(x)
        gf = xs_g[first]
        # contact on the X side of the first finger, its pad and the bar to the last finger
        cx0, cx1 = sorted((gf + side * (HALF_GATE - 0.06), gf + side * (HALF_GATE + 0.10)))
        conts += db.Region(box(cx0, X_TRACK[0], cx1, X_TRACK[1]))
        far = xs_g[max(fingers)] + HALF_GATE if rail == "T" else xs_g[min(fingers)] - HALF_GATE
        bx0, bx1 = sorted((cx0 - PAD_ENC if rail == "T" else cx1 + PAD_ENC, far))
        poly += db.Region(box(bx0, X_TRACK[0] - PAD_ENC, bx1, X_TRACK[1] + PAD_ENC))
        tx0, tx1 = sorted((xs_c[xcol] - side * T.CONT / 2, cx1 if rail == "T" else cx0))
        m1(x, box(tx0, X_TRACK[0], tx1, X_TRACK[1]))
        m1(x, box(cx0, X_TRACK[0] - T.M1_CONT_ENDCAP, cx1, X_TRACK[1] + T.M1_CONT_ENDCAP))
    # input pins: pad beside the input gate, away from the X strip
    for rail, s in (("T", 1), ("F", -1)):
        k = next(i for i, g in enumerate(gates) if g[0] == f"{spec.inputs[0]}_{rail}")
        gx, net = xs_g[k], gates[k][0]
        pad_x = sorted((gx - s * HALF_GATE, gx - s * HALF_GATE + s * (T.CONT + 2 * PAD_ENC)))
        poly += db.Region(box(pad_x[0], IN_CONT_Y[0] - PAD_ENC, pad_x[1], IN_CONT_Y[1] + PAD_ENC))
        cx = sorted((gx + s * (HALF_GATE - 0.06), gx + s * (HALF_GATE + 0.10)))
        conts += db.Region(box(cx[0], IN_CONT_Y[0], cx[1], IN_CONT_Y[1]))
        px = sorted((gx + s * (HALF_GATE - 0.06), gx + s * (HALF_GATE + 0.185)))
        m1(net, box(px[0], PIN_Y[0], px[1], PIN_Y[1]))
        pins.append(net)
    pins += [n for n in ncols if n.startswith(spec.outputs[0] + "_")]
    m1("VSS", box(0, T.VSS_Y[0], width, T.VSS_Y[1]))
    m1("VDD", box(0, T.VDD_Y[0], width, T.VDD_Y[1]))
    nets = {k: v.merged() for k, v in nets.items()}
    span = xs_c[-1] + COL_HALF - x_act
    return activ, keepout, poly, conts, nets, pins, placements, span


def build(cell_name: str, width_sites: int, out_gds: str) -> None:
    """Lay the strip centred, then shifted in 5 nm steps, until every pin has router access."""
    sizing = load_sizing(cell_name)
    width = width_sites * T.SITE_W
    span = geometry(cell_name, sizing, width, 0.0)[-1]
    x_act, laid, nets = accessible_start(cell_name, span, width_sites,
                                         lambda x: geometry(cell_name, sizing, width, x),
                                         lambda g: grow_access(g[4], g[5], width))
    activ, keepout, poly, conts, _, pins, placements, _ = laid
    draw(cell_name, sizing, width, activ, keepout, poly, conts, nets, pins, placements, out_gds)
    print(f"{cell_name}: strip at x = {x_act}")
