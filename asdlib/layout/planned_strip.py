"""Layout generator for cells laid from a hand-worked strip plan (cells/<cell>/layout.py):
one NMOS and one PMOS diffusion row, a sequence of contact columns and gates left to right,
and the cell's wiring written as anchored pieces (docs/layout_plans.md gives the plans).

Plan vocabulary (asdlib.layout.planned_strip):
  Col(n, p, nc, pc)   a contact column: NMOS net n, PMOS net p; contacts "full" (fill the
                      Activ), "top" / "bottom" (one contact at that end) or None (no contact)
  Gate(net, nmos, pmos)   a poly column gating the two sized devices (pmos None: an NMOS
                      alone, the poly over the NMOS row only; the PMOS diffusion of the columns
                      either side ends at their own edge, Act.b apart; nmos None: a PMOS
                      alone, likewise)
  BREAK               the next column stands one contacted pitch further on (an Activ break in
                      each row whose nets differ; a row whose nets agree stays one diffusion)
Wiring, in um and column / gate indices (counted in plan order, from 0):
  Run(net, x0, x1, y)      Metal1 0.16 wide along y from anchor x0 to anchor x1
  VRun(net, x, y0, y1)     Metal1 0.16 wide at anchor x from y0 to y1
  Stub(net, col, row, y)   extends a contact column's Metal1 in row "n" / "p" to y
  GatePad(net, gate, y, dx, flat)  poly contact on a gate (dx off the gate line), Metal1 end
                           caps along the gate (vertical), or across it if flat; an input's
                           is its pin
  Jumper(net, col, y0, y1, narrow)  Via1 at (col, y0) and (col, y1) joined by Metal2
                           (narrow: upright Metal1 landings, as a narrow Strap's)
  Strap(net, col0, col1, y, narrow)  Via1 at (col0, y) and (col1, y) joined by horizontal
                           Metal2 (narrow: upright Metal1 landings)
  PolyBar(net, gate0, gate1, y)  a horizontal poly bar joining two gates of one input
                           between the device bands (a GatePad on it makes its contact); the
                           line of an end gate that stops short of the bar (an NMOS or PMOS
                           alone) is drawn on to it
  Bridge(net, x0, x1, y, y_m2, narrow, y1)  Via1 at anchors x0 and x1 at height y (x1's at
                           y1 when given; on the net's Metal1 there; narrow: upright landings),
                           joined by Metal2 legs down (or up) to y_m2 and a Metal2 run along
                           y_m2 (an input carried under the Metal1 of the others)
Anchors: ("c", i) contact column i, ("g", i, dx) gate i shifted by dx.
A cell of stages in series may lay another cell's plan as one of its stages: `stage` returns
that plan's strip and wiring with its nets and devices renamed and its column / gate indices
shifted (`asdlib.layout.plan_of` loads a cell's plan).
Supplies reach their rails; a column whose two nets are the same output becomes its pin strip.
Input: the plan and sizing table; output: build/gds/<cell>.gds (inside `klayout -zz`)."""
from dataclasses import dataclass, fields, replace

import klayout.db as db

from asdlib import template as T
from asdlib.cells import CELLS
from asdlib.sizing import load as load_sizing
from asdlib.layout.frame import box
from asdlib.layout.pins import grow_access
from asdlib.layout.placement import accessible_start
from asdlib.layout.dualrail_static import COL_HALF, GATE_TO_COL, HALF_GATE, _contacts, device_range, draw, gate_devices

PAD_ENC = T.CONT_POLY_ENC
VIA1 = 0.19
VIA1_M1 = (VIA1 / 2 + 0.05, VIA1 / 2 + 0.01)       # Metal1 landing half sizes (x, y): V1.c1 / V1.c
VIA1_M2 = (VIA1 / 2 + 0.005, VIA1 / 2 + 0.05)      # Metal2 landing half sizes: M2.c / M2.c1
M2_W = 0.20
JUMPER_M1_HALF = 0.20       # a jumper's Metal1 landing half width: with the contact it meets M1.d
# a contact column beside a gate narrower than its Activ: the contact's Activ edge
# (Cnt.c from the contact) stands ACTIV_JOG_GATE_SPACE from that gate's poly
STEP_EXTRA = round(T.ACTIV_JOG_GATE_SPACE + T.CONT_ACTIV_ENC + T.CONT / 2 - (GATE_TO_COL - HALF_GATE), 3)   # 0.11


@dataclass(frozen=True)
class Col:
    n: str
    p: str
    nc: str | None = "full"
    pc: str | None = "full"


@dataclass(frozen=True)
class Gate:
    net: str
    nmos: str
    pmos: str | None


BREAK = "break"


@dataclass(frozen=True)
class Run:
    net: str
    x0: tuple
    x1: tuple
    y: float


@dataclass(frozen=True)
class VRun:
    net: str
    x: tuple
    y0: float
    y1: float


@dataclass(frozen=True)
class Stub:
    net: str
    col: int
    row: str
    y: float


@dataclass(frozen=True)
class GatePad:
    net: str
    gate: int
    y: float
    dx: float = 0.0
    flat: bool = False      # Metal1 end caps left / right (0.16 tall, as a run) instead of up / down


@dataclass(frozen=True)
class Strap:
    """Via1 on columns col0 and col1 at height y, joined by a horizontal Metal2 strap. A
    narrow strap lands its vias on upright Metal1 (0.21 wide, the via's 0.05 end caps up and
    down): it fits between two contact columns one break apart."""
    net: str
    col0: int
    col1: int
    y: float
    narrow: bool = False


@dataclass(frozen=True)
class PolyBar:
    """Gates gate0 and gate1 joined by a poly bar, pad-high (Cnt.d around a contact), at y."""
    net: str
    gate0: int
    gate1: int
    y: float


@dataclass(frozen=True)
class Bridge:
    """Via1 at (x0, y) and (x1, y1) (y1 = y unless given) joined by Metal2 through y_m2 (a
    U-shaped Metal2 path). narrow: the vias land on upright Metal1 (0.21 wide), as a narrow
    Strap's."""
    net: str
    x0: tuple
    x1: tuple
    y: float
    y_m2: float
    narrow: bool = False
    y1: float | None = None


@dataclass(frozen=True)
class Jumper:
    """Via1 at (col, y0) and (col, y1) joined by vertical Metal2. A narrow jumper lands its
    vias on upright Metal1 (0.21 wide): two jumpers one break apart keep M1.b. side0: the
    Metal2 at y0 encloses its via sideways (the 0.05 end caps left and right, 0.005 beyond it
    along the jumper), so the jumper ends 0.045 nearer its via than an end cap would."""
    net: str
    col: int
    y0: float
    y1: float
    narrow: bool = False
    side0: bool = False


def stage(plan, nets: dict, devices, dc: int, dg: int, drop=lambda w: False):
    """(strip, wiring) of `plan` laid as a stage of another cell: nets renamed by `nets`
    (others kept), devices by the function `devices`, columns shifted by dc and gates by dg;
    wiring pieces for which `drop` holds are left out (the caller lays its own there)."""
    def anchor(a):
        return (("c", a[1] + dc) if a[0] == "c" else ("g", a[1] + dg) + tuple(a[2:]))
    shift = {"col": dc, "col0": dc, "col1": dc, "gate": dg, "gate0": dg, "gate1": dg}
    strip = []
    for it in plan.STRIP:
        if isinstance(it, Col):
            it = replace(it, n=nets.get(it.n, it.n), p=nets.get(it.p, it.p))
        elif isinstance(it, Gate):
            it = Gate(nets.get(it.net, it.net), devices(it.nmos) if it.nmos else None,
                      devices(it.pmos) if it.pmos else None)
        strip.append(it)
    wiring = []
    for w in plan.WIRING:
        if drop(w):
            continue
        ch = {"net": nets.get(w.net, w.net)}
        for f in fields(w):
            v = getattr(w, f.name)
            if f.name in shift:
                ch[f.name] = v + shift[f.name]
            elif f.name in ("x", "x0", "x1"):
                ch[f.name] = anchor(v)
        wiring.append(replace(w, **ch))
    return strip, wiring


def step_gap(gate, col, sizing) -> float:
    """Extra room between a gate and a contacted column beside it where the gate's device in
    a row the column contacts is narrower than a contact column's Activ (CONT_COL_ACTIV_MIN):
    the column's Activ widens to take its contact, stepping ACTIV_JOG_GATE_SPACE from the
    narrow gate, as the kit's cells step; 0 elsewhere."""
    if sizing is None or not isinstance(gate, Gate) or not isinstance(col, Col):
        return 0.0
    for dev, how in ((gate.nmos, col.nc), (gate.pmos, col.pc)):
        if dev and how is not None and sizing[dev].w_finger < T.CONT_COL_ACTIV_MIN - 1e-9:
            return STEP_EXTRA
    return 0.0


def positions(strip, x_act, sizing=None):
    """x of every contact column and gate (plan order), and the Activ span. With the sizing
    table, a gate of a device narrower than a contact column stands STEP_EXTRA further from
    each contacted column beside it (step_gap)."""
    cols, gates, x, pending_break = [], [], x_act + COL_HALF, False
    last, prev = None, None
    for item in strip:
        if item == BREAK:
            pending_break = True
            prev = BREAK
            continue
        if isinstance(item, Col):
            if last == "c" and not pending_break:
                raise ValueError("two columns in a row need a BREAK between them")
            if pending_break:
                x += 2 * GATE_TO_COL
            x += step_gap(prev, item, sizing)
            cols.append(round(x, 3))
            last, pending_break = "c", False
        else:
            x += GATE_TO_COL + step_gap(item, prev, sizing)
            gates.append(round(x, 3))
            x += GATE_TO_COL
            last = "g"
        prev = item
    return cols, gates, cols[-1] + COL_HALF - x_act


def geometry(cell_name, plan, sizing, width, x_act):
    strip, wiring = plan.STRIP, plan.WIRING
    spec = CELLS[cell_name]
    xs_c, xs_g, span = positions(strip, x_act, sizing)
    activ, keepout, poly, conts, m2, via1 = (db.Region() for _ in range(6))
    nets, placements = {}, []

    def m1(net, b):
        nets.setdefault(net, db.Region())
        nets[net] += db.Region(b)

    def rng(name):
        return device_range(cell_name, sizing, name)

    def ax(a):
        return xs_c[a[1]] if a[0] == "c" else xs_g[a[1]] + (a[2] if len(a) > 2 else 0.0)

    # neighbours of each column: the gates on either side (None across a break)
    seq, gi, ci = [], 0, 0
    for item in strip:
        if item == BREAK:
            seq.append(BREAK)
        elif isinstance(item, Col):
            seq.append(("c", ci, item))
            ci += 1
        else:
            seq.append(("g", gi, item))
            gi += 1
    gate_top, gate_bot = {}, {}
    for k, it in enumerate(seq):
        if it == BREAK or it[0] != "g":
            continue
        _, i, g = it
        gx = xs_g[i]
        placements += gate_devices(gx, tuple(d for d in (g.nmos, g.pmos) if d), rng, sizing, keepout)
        top = rng(g.pmos or g.nmos)[1] + T.POLY_ENDCAP
        gate_top[i], gate_bot[i] = top, rng(g.nmos or g.pmos)[0] - T.POLY_ENDCAP
        poly += db.Region(box(gx - HALF_GATE, gate_bot[i], gx + HALF_GATE, top))
    stub = {}
    for k, it in enumerate(seq):
        if it == BREAK or it[0] != "c":
            continue
        _, i, c = it
        xc = xs_c[i]
        left = seq[k - 1] if k > 0 and seq[k - 1] != BREAK and seq[k - 1][0] == "g" else None
        right = seq[k + 1] if k + 1 < len(seq) and seq[k + 1] != BREAK and seq[k + 1][0] == "g" else None
        for row, net, how in (("n", c.n, c.nc), ("p", c.p, c.pc)):
            dev = lambda g: None if g is None else (g[2].nmos if row == "n" else g[2].pmos)
            adj = [dev(g) for g in (left, right) if dev(g)]
            if not adj:
                if how is not None:
                    raise ValueError(f"{cell_name}: column c{i} has a {row} contact but no device beside it")
                continue
            y0, y1 = max(rng(a)[0] for a in adj), min(rng(a)[1] for a in adj)
            if how is not None and y1 - y0 < T.CONT_COL_ACTIV_MIN - 1e-9:
                # narrower than its contact: widened from the band edge (the keepout of the
                # narrow gate steps it back ACTIV_JOG_GATE_SPACE from that gate)
                y0, y1 = ((y0, y0 + T.CONT_COL_ACTIV_MIN) if row == "n" else (y1 - T.CONT_COL_ACTIV_MIN, y1))
            xl = xc - COL_HALF if not dev(left) else xs_g[left[1]] + HALF_GATE
            xr = xc + COL_HALF if not dev(right) else xs_g[right[1]] - HALF_GATE
            activ += db.Region(box(xl, y0, xr, y1))
            if how is None:
                continue
            e = T.CONT_ACTIV_ENC
            cs = (_contacts(y0, y1) if how == "full" else
                  [(round(y1 - e - T.CONT, 3), round(y1 - e, 3))] if how == "top" else
                  [(round(y0 + e, 3), round(y0 + e + T.CONT, 3))])
            for c0, c1 in cs:
                conts += db.Region(box(xc - T.CONT / 2, c0, xc + T.CONT / 2, c1))
            lo, hi = cs[0][0] - T.M1_CONT_ENDCAP, cs[-1][1] + T.M1_CONT_ENDCAP
            lo = 0.0 if net == "VSS" else lo
            hi = T.ROW_H if net == "VDD" else hi
            stub[(i, row)] = (lo, hi)
            m1(net, box(xc - T.CONT / 2, lo, xc + T.CONT / 2, hi))
        # a break column pair whose row nets agree: one diffusion across the break
    for k in range(len(seq) - 2):
        if seq[k] != BREAK and seq[k][0] == "c" and seq[k + 1] == BREAK:
            a, b = seq[k], seq[k + 2]
            for row in ("n", "p"):
                na = a[2].n if row == "n" else a[2].p
                nb = b[2].n if row == "n" else b[2].p
                if na == nb:
                    ga = seq[k - 1][2] if seq[k - 1] != BREAK and seq[k - 1][0] == "g" else None
                    gb = seq[k + 3][2] if k + 3 < len(seq) and seq[k + 3] != BREAK and seq[k + 3][0] == "g" else None
                    devs = [g.nmos if row == "n" else g.pmos for g in (ga, gb) if g is not None]
                    devs = [d for d in devs if d]
                    if not devs:          # no device of this row on either side: no diffusion
                        continue
                    y0, y1 = max(rng(d)[0] for d in devs), min(rng(d)[1] for d in devs)
                    activ += db.Region(box(xs_c[a[1]], y0, xs_c[b[1]], y1))
    # output strips: a column carrying the same output in both rows
    outs = set(spec.output_pins)
    for k, it in enumerate(seq):
        if it != BREAK and it[0] == "c" and it[2].n == it[2].p and it[2].n in outs:
            i = it[1]
            m1(it[2].n, box(xs_c[i] - T.CONT / 2, stub[(i, "n")][0], xs_c[i] + T.CONT / 2, stub[(i, "p")][1]))
    def line_to(g, y):
        """Gate g's line drawn on to height y where it stops short of it: an NMOS-alone gate's
        up, a PMOS-alone gate's down (to a pad or a poly bar)."""
        if y > gate_top[g]:
            return db.Region(box(xs_g[g] - HALF_GATE, gate_top[g] - HALF_GATE, xs_g[g] + HALF_GATE, y))
        if y < gate_bot[g]:
            return db.Region(box(xs_g[g] - HALF_GATE, y, xs_g[g] + HALF_GATE, gate_bot[g] + HALF_GATE))
        return db.Region()

    hw = T.M1_W / 2
    for w in wiring:
        if isinstance(w, Run):
            x0, x1 = sorted((ax(w.x0), ax(w.x1)))
            m1(w.net, box(x0 - hw, w.y - hw, x1 + hw, w.y + hw))
        elif isinstance(w, VRun):
            x = ax(w.x)
            y0, y1 = sorted((w.y0, w.y1))
            m1(w.net, box(x - hw, y0 - hw, x + hw, y1 + hw))
        elif isinstance(w, Stub):
            lo, hi = stub[(w.col, w.row)]
            x = xs_c[w.col]
            m1(w.net, box(x - hw, min(lo, w.y - hw), x + hw, max(hi, w.y + hw)))
        elif isinstance(w, GatePad):
            x = xs_g[w.gate] + w.dx
            c = T.CONT / 2
            conts += db.Region(box(x - c, w.y - c, x + c, w.y + c))
            poly += db.Region(box(x - c - PAD_ENC, w.y - c - PAD_ENC, x + c + PAD_ENC, w.y + c + PAD_ENC))
            poly += line_to(w.gate, w.y)
            if w.dx:      # join the pad to the gate line
                poly += db.Region(box(min(x, xs_g[w.gate]) - HALF_GATE, w.y - c - PAD_ENC,
                                      max(x, xs_g[w.gate]) + HALF_GATE, w.y + c + PAD_ENC))
            if w.flat:
                m1(w.net, box(x - c - T.M1_CONT_ENDCAP, w.y - c, x + c + T.M1_CONT_ENDCAP, w.y + c))
            else:
                m1(w.net, box(x - c, w.y - c - T.M1_CONT_ENDCAP, x + c, w.y + c + T.M1_CONT_ENDCAP))
        elif isinstance(w, Jumper):
            x = xs_c[w.col]
            hx, hy = (VIA1_M1[1], VIA1_M1[0]) if w.narrow else (JUMPER_M1_HALF, VIA1_M1[1])
            for y in (w.y0, w.y1):
                via1 += db.Region(box(x - VIA1 / 2, y - VIA1 / 2, x + VIA1 / 2, y + VIA1 / 2))
                m1(w.net, box(x - hx, y - hy, x + hx, y + hy))
            ends = {y: VIA1_M2[1] for y in (w.y0, w.y1)}
            if w.side0:       # 0.005 along the jumper, the 0.05 end caps across it
                ends[w.y0] = VIA1_M2[0]
                m2 += db.Region(box(x - VIA1_M2[1], w.y0 - VIA1_M2[0], x + VIA1_M2[1], w.y0 + VIA1_M2[0]))
            (y0, e0), (y1, e1) = sorted(ends.items())
            m2 += db.Region(box(x - M2_W / 2, y0 - e0, x + M2_W / 2, y1 + e1))
        elif isinstance(w, Strap):
            x0, x1 = sorted((xs_c[w.col0], xs_c[w.col1]))
            hx, hy = (VIA1_M1[1], VIA1_M1[0]) if w.narrow else (JUMPER_M1_HALF, VIA1_M1[1])
            for x in (x0, x1):
                via1 += db.Region(box(x - VIA1 / 2, w.y - VIA1 / 2, x + VIA1 / 2, w.y + VIA1 / 2))
                m1(w.net, box(x - hx, w.y - hy, x + hx, w.y + hy))
            m2 += db.Region(box(x0 - VIA1_M2[1], w.y - M2_W / 2, x1 + VIA1_M2[1], w.y + M2_W / 2))
        elif isinstance(w, Bridge):
            ends = sorted({(ax(w.x0), w.y), (ax(w.x1), w.y if w.y1 is None else w.y1)})
            hx, hy = (VIA1_M1[1], VIA1_M1[0]) if w.narrow else VIA1_M1
            for x, y in ends:
                via1 += db.Region(box(x - VIA1 / 2, y - VIA1 / 2, x + VIA1 / 2, y + VIA1 / 2))
                m1(w.net, box(x - hx, y - hy, x + hx, y + hy))
                m2 += db.Region(box(x - VIA1_M2[0], min(y - VIA1_M2[1], w.y_m2 - M2_W / 2),
                                    x + VIA1_M2[0], max(y + VIA1_M2[1], w.y_m2 + M2_W / 2)))
            x0, x1 = ends[0][0], ends[-1][0]
            m2 += db.Region(box(x0 - VIA1_M2[0], w.y_m2 - M2_W / 2, x1 + VIA1_M2[0], w.y_m2 + M2_W / 2))
        elif isinstance(w, PolyBar):
            x0, x1 = sorted((xs_g[w.gate0], xs_g[w.gate1]))
            h = T.CONT / 2 + PAD_ENC
            poly += db.Region(box(x0 - HALF_GATE, w.y - h, x1 + HALF_GATE, w.y + h))
            poly += line_to(w.gate0, w.y) + line_to(w.gate1, w.y)
        else:
            raise TypeError(f"{cell_name}: unknown wiring piece {w}")
    m1("VSS", box(0, T.VSS_Y[0], width, T.VSS_Y[1]))
    m1("VDD", box(0, T.VDD_Y[0], width, T.VDD_Y[1]))
    nets = {k: v.merged() for k, v in nets.items()}
    pins = list(spec.input_pins) + list(spec.output_pins)
    return activ, keepout, poly, conts, nets, pins, placements, m2, via1, span


def build(cell_name: str, plan, out_gds: str) -> None:
    """Lay the plan centred, then shifted in 5 nm steps, until every pin has router access."""
    sizing = load_sizing(cell_name)
    width = plan.WIDTH_SITES * T.SITE_W
    span = positions(plan.STRIP, 0.0, sizing)[2]
    x_act, laid, nets = accessible_start(cell_name, span, plan.WIDTH_SITES,
                                         lambda x: geometry(cell_name, plan, sizing, width, x),
                                         lambda g: grow_access(g[4], g[5], width, m2=g[7]))
    activ, keepout, poly, conts, _, pins, placements, m2, via1, _ = laid
    draw(cell_name, sizing, width, activ, keepout, poly, conts, nets, pins, placements, out_gds,
         extra={T.L_METAL2: m2, T.L_VIA1: via1})
    print(f"{cell_name}: strip at x = {x_act}")
