"""Layout generator for two-stage dual-rail cells (ASD-CMOS family): per output rail one
"stage" = a logic gate of one or two inputs (wide NMOS network, small PMOS network) driving an
output inverter (small NMOS, wide PMOS), laid as one diffusion strip per row:

    columns   c0    g0    c1     g1    c2    g2    c3
    NMOS      Y  | inv |  VSS | in1 |  n  | in2 |  n        (one-input stages stop at c2)
    PMOS      Y  | inv |  VDD | in1 |  p  | in2 |  p

Stages sit side by side, separated by one Activ break. The internal node X (logic output)
runs on one Metal1 track between the device bands to the inverter's gate contact; input pins
are vertical Metal1 strips on poly contacts beside their gate. Input: a cell name, its
stage plan (cells/<cell>/layout.py) and the sizing table; output: build/gds/<cell>.gds.
Runs inside `klayout -zz` (the kit PCells)."""
import math
from dataclasses import dataclass

import klayout.db as db

from asdlib import template as T
from asdlib.template import dbu
from asdlib.sizing import load as load_sizing
from asdlib.layout.frame import box, draw_frame
from asdlib.layout.devices import check_fingers, place, reduce_to_channels
from asdlib.layout.pins import draw_pins, grow_access

# --- family geometry, derived from the template rules ------------------------------------
HALF_GATE = T.GATE_L_MIN / 2                          # 0.065
COL_HALF = T.CONT / 2 + T.CONT_ACTIV_ENC              # contact column Activ half width 0.15
GATE_TO_COL = HALF_GATE + T.CONT_GATE_SPACE + T.CONT / 2   # gate centre to contact centre 0.255
PAD = T.CONT + 2 * T.CONT_POLY_ENC                    # poly landing pad 0.30
N_BOTTOM = T.NMOS_Y_MIN                               # all NMOS Activ start here
P_TOP = T.PMOS_Y_MAX                                  # all PMOS Activ end here
# the X track: one Metal1 track between the bands, its contact on the inverter gate's pad
X_TRACK = (1.58, 1.74)                                # contact y range; pad 0.07 around it
# input pads: poly pad diagonal to the inverter pad by Gat.b, Metal1 pin clears X by M1.b
IN_CONT_Y = (2.06, 2.22)
PIN_Y = (IN_CONT_Y[0] - T.M1_CONT_ENDCAP, IN_CONT_Y[1] + T.M1_CONT_ENDCAP)   # pad; access bars grow from it
N_W_MAX = 0.92          # NMOS top 1.40: the inverter pad clears it by Gat.d / Cnt.e
P_W_MAX = 0.92          # PMOS bottom 2.38: the input pads clear it by Gat.d / Cnt.e
CONT_PITCH = T.CONT + T.CONT_SPACE                    # 0.34


@dataclass(frozen=True)
class Gate:
    net: str        # input pin on this poly column
    nmos: str       # device names in the sizing table
    pmos: str


@dataclass(frozen=True)
class Stage:
    out: str                    # output pin, e.g. Y_T
    x: str                      # internal node (logic output / inverter input)
    inv: Gate                   # the output inverter (net = x)
    gates: tuple[Gate, ...]     # one or two logic inputs
    ncols: tuple[str, ...]      # nets of NMOS diffusion columns c0..c(n), n = 1 + len(gates)
    pcols: tuple[str, ...]

    @property
    def n_gates(self) -> int:
        return 1 + len(self.gates)

    @property
    def span(self) -> float:
        """Activ length of this stage."""
        return 2 * COL_HALF + self.n_gates * 2 * GATE_TO_COL


def device_range(cell_name, sizing, name):
    """(y0, y1) of one finger's channel: NMOS up from N_BOTTOM, PMOS down from P_TOP."""
    d = sizing[name]
    lim = N_W_MAX if d.type == "nmos" else P_W_MAX
    w = d.w_finger
    if w > lim + 1e-9:
        raise ValueError(f"{cell_name}/{name}: W per finger {w:g} um (W {d.w:g} / nf {d.nf}) "
                         f"exceeds this template's {lim} um: more fingers are needed")
    return (N_BOTTOM, N_BOTTOM + w) if d.type == "nmos" else (P_TOP - w, P_TOP)


def gate_devices(gx, names, dev_range, sizing, keepout):
    """PCell placements of the devices on the gate at gx; adds to `keepout` the Activ this
    gate's poly must not cross outside its own channels (kept ACTIV_JOG_GATE_SPACE away)."""
    out = []
    for name in names:
        y0, y1 = dev_range(name)
        out.append((name, gx, y0))
        band = (0.0, 1.60) if sizing[name].type == "nmos" else (1.90, T.ROW_H)
        kx0, kx1 = gx - HALF_GATE - T.ACTIV_JOG_GATE_SPACE, gx + HALF_GATE + T.ACTIV_JOG_GATE_SPACE
        keepout += db.Region(box(kx0, band[0], kx1, y0)) + db.Region(box(kx0, y1, kx1, band[1]))
    return out


def _contacts(y0, y1):
    """Contact y ranges filling an Activ span with the kit's enclosure and spacing, centred
    on it to the 5 nm grid the kit's DRC holds contacts to (rounded down)."""
    h = y1 - y0 - 2 * T.CONT_ACTIV_ENC
    n = max(1, int((h - T.CONT) / CONT_PITCH + 1e-9) + 1)
    span = T.CONT + (n - 1) * CONT_PITCH
    start = y0 + (y1 - y0 - span) / 2
    start = math.floor(round(start / T.DRC_GRID, 6)) * T.DRC_GRID
    return [(round(start + k * CONT_PITCH, 3), round(start + k * CONT_PITCH + T.CONT, 3)) for k in range(n)]


def _geometry(cell_name, stages, sizing, width, x_starts):
    """Every shape of the cell except the PCells, for stages whose Activ starts at x_starts.
    Returns (activ, keepout, poly, conts, nets, pins, placements)."""
    activ, keepout, poly, conts = db.Region(), db.Region(), db.Region(), db.Region()
    nets: dict[str, db.Region] = {}
    pins, placements = [], []

    def m1(net, b):
        nets.setdefault(net, db.Region())
        nets[net] += db.Region(b)

    def dev_range(name):
        return device_range(cell_name, sizing, name)

    for st, x_act in zip(stages, x_starts):
        cc0 = x_act + COL_HALF
        ng = st.n_gates
        if len(st.ncols) != ng + 1 or len(st.pcols) != ng + 1:
            raise ValueError(f"{cell_name}: stage {st.out} needs {ng + 1} diffusion columns per row")
        xs_c = [cc0 + 2 * GATE_TO_COL * k for k in range(ng + 1)]        # contact columns
        xs_g = [cc0 + GATE_TO_COL + 2 * GATE_TO_COL * k for k in range(ng)]   # gates
        gcols = [st.inv] + list(st.gates)
        # devices
        for g, gx in zip(gcols, xs_g):
            placements += gate_devices(gx, (g.nmos, g.pmos), dev_range, sizing, keepout)
            ny0 = dev_range(g.nmos)[0]
            py1 = dev_range(g.pmos)[1]
            poly += db.Region(box(gx - HALF_GATE, ny0 - T.POLY_ENDCAP, gx + HALF_GATE, py1 + T.POLY_ENDCAP))
        # diffusion columns, contacts and their Metal1
        for row, cols in (("n", st.ncols), ("p", st.pcols)):
            for k, net in enumerate(cols):
                xc = xs_c[k]
                adj = [gcols[j] for j in (k - 1, k) if 0 <= j < ng]
                rngs = [dev_range(g.nmos if row == "n" else g.pmos) for g in adj]
                y0, y1 = max(r[0] for r in rngs), min(r[1] for r in rngs)
                xl = xc - COL_HALF if k == 0 else xs_g[k - 1] + HALF_GATE
                xr = xc + COL_HALF if k == ng else xs_g[k] - HALF_GATE
                activ += db.Region(box(xl, y0, xr, y1))
                if net not in (st.out, st.x, "VDD", "VSS"):
                    continue                      # series-internal node: no contact needed
                cs = _contacts(y0, y1)
                for c0, c1 in cs:
                    conts += db.Region(box(xc - T.CONT / 2, c0, xc + T.CONT / 2, c1))
                lo, hi = cs[0][0] - T.M1_CONT_ENDCAP, cs[-1][1] + T.M1_CONT_ENDCAP
                if net == "VSS":
                    lo = 0.0
                elif net == "VDD":
                    hi = T.ROW_H
                elif net == st.x:
                    lo, hi = (lo, X_TRACK[1]) if row == "n" else (X_TRACK[0], hi)
                m1(net, box(xc - T.CONT / 2, lo, xc + T.CONT / 2, hi))
        # output strip joins its NMOS and PMOS contacts
        yo = nets[st.out].bbox()
        m1(st.out, db.Box(dbu(xs_c[0] - T.CONT / 2), yo.bottom, dbu(xs_c[0] + T.CONT / 2), yo.top))
        # inverter gate contact on a pad right of its gate, and the X track to it
        gi = xs_g[0]
        poly += db.Region(box(gi - HALF_GATE, X_TRACK[0] - T.CONT_POLY_ENC, gi - HALF_GATE + PAD, X_TRACK[1] + T.CONT_POLY_ENC))
        conts += db.Region(box(gi + HALF_GATE - 0.06, X_TRACK[0], gi + HALF_GATE + 0.10, X_TRACK[1]))
        x_cols = [xs_c[k] for k in range(ng + 1) if st.x in (st.ncols[k], st.pcols[k])]
        m1(st.x, box(gi + HALF_GATE - 0.06, X_TRACK[0], max(x_cols) + T.CONT / 2, X_TRACK[1]))
        # the contact sits at the track's end: M1.c1 endcap above and below it instead
        m1(st.x, box(gi + HALF_GATE - 0.06, X_TRACK[0] - T.M1_CONT_ENDCAP, gi + HALF_GATE + 0.10, X_TRACK[1] + T.M1_CONT_ENDCAP))
        # input pads: first gate's pad on its left (over c1); a later gate's on the side whose
        # column carries no PMOS X strip through the pin band
        for j, (g, gx) in enumerate(zip(st.gates, xs_g[1:])):
            left = j == 0 or st.pcols[j + 1] != st.x
            if not left and st.pcols[j + 2] == st.x:
                raise ValueError(f"{cell_name}: no free side for the pad of {g.net}")
            s = -1 if left else 1
            pad_x = sorted((gx - s * HALF_GATE, gx - s * HALF_GATE + s * PAD))
            poly += db.Region(box(pad_x[0], IN_CONT_Y[0] - T.CONT_POLY_ENC, pad_x[1], IN_CONT_Y[1] + T.CONT_POLY_ENC))
            cx = sorted((gx + s * (HALF_GATE - 0.06), gx + s * (HALF_GATE + 0.10)))
            conts += db.Region(box(cx[0], IN_CONT_Y[0], cx[1], IN_CONT_Y[1]))
            px = sorted((gx + s * (HALF_GATE - 0.06), gx + s * (HALF_GATE + 0.185)))
            m1(g.net, box(px[0], PIN_Y[0], px[1], PIN_Y[1]))
            pins.append(g.net)
        pins.append(st.out)
    nets["VSS"] = nets.get("VSS", db.Region()) + db.Region(box(0, T.VSS_Y[0], width, T.VSS_Y[1]))
    nets["VDD"] = nets.get("VDD", db.Region()) + db.Region(box(0, T.VDD_Y[0], width, T.VDD_Y[1]))
    nets = {k: v.merged() for k, v in nets.items()}
    return activ, keepout, poly, conts, nets, pins, placements


def _placements_to_try(spans, width):
    """Stage start positions, centred first, then shifted in 5 nm steps: the first whose pins
    all reach both routing grids is used."""
    n_stages = len(spans)
    free = width - sum(spans) - (n_stages - 1) * T.ACTIV_SPACE - 2 * T.EDGE_ACTIV_MIN
    if free < -1e-9:
        raise ValueError(f"{n_stages} stages need {width - free:.3f} um")
    steps = int(round(free / 0.005))
    tried = set()
    # (left margin extra, per-break extras) on a 5 nm grid, centred first
    order = sorted(range(steps + 1), key=lambda k: abs(k - steps / 2))
    for a in order:
        for b in order:
            if a + b > steps or (a, b) in tried:
                continue
            tried.add((a, b))
            xs, x = [], T.EDGE_ACTIV_MIN + a * 0.005
            for i in range(n_stages):
                xs.append(round(x, 3))
                x += spans[i] + T.ACTIV_SPACE + (b * 0.005 if i == 0 else 0)
            yield xs


def build(cell_name: str, stages: list[Stage], width_sites: int, out_gds: str) -> None:
    sizing = load_sizing(cell_name)
    width = width_sites * T.SITE_W
    last = None
    for xs in _placements_to_try([st.span for st in stages], width):
        activ, keepout, poly, conts, nets, pins, placements = _geometry(cell_name, stages, sizing, width, xs)
        try:
            nets = grow_access(nets, pins, width)
            break
        except RuntimeError as e:
            last = e
    else:
        raise RuntimeError(f"{cell_name}: no placement in {width_sites} sites gives every pin "
                           f"router access: {last}")
    draw(cell_name, sizing, width, activ, keepout, poly, conts, nets, pins, placements, out_gds)
    print(f"{cell_name}: stages at x = {xs}")


def draw(cell_name, sizing, width, activ, keepout, poly, conts, nets, pins, placements, out_gds,
         extra=None):
    """Write the cell: the kit PCells reduced to their channels, the generator's Activ,
    poly, contacts and Metal1, any extra {layer: Region} (Via1, Metal2), the row frame and
    the pins."""
    ly = db.Layout()
    ly.dbu = T.DBU_UM
    ly.technology_name = T.TECH_NAME
    top = ly.create_cell(cell_name)
    L = lambda ld: ly.layer(*ld)
    check_fingers(cell_name, sizing, [name for name, _, _ in placements])
    heads = db.Region()
    for name, gx, y0 in placements:
        heads += place(ly, top, sizing[name], gx, y0)
    reduce_to_channels(ly, top)
    act_all = ((db.Region(top.begin_shapes_rec(L(T.L_ACTIV))) - heads) + activ).merged() - keepout
    top.shapes(L(T.L_ACTIV)).clear()
    top.shapes(L(T.L_ACTIV)).insert(act_all)
    top.shapes(L(T.L_GATPOLY)).insert(poly.merged())
    top.shapes(L(T.L_CONT)).insert(conts)
    for r in nets.values():
        top.shapes(L(T.L_METAL1)).insert(r)
    for ld, r in (extra or {}).items():
        top.shapes(L(ld)).insert(r.merged())
    draw_frame(ly, top, width)
    draw_pins(ly, top, nets, pins)
    ly.write(out_gds)
