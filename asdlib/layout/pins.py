"""Pin shapes and router access for a cell: Metal1 pin rectangles on 8/0 + 8/2, labels on
8/25, and `grow_access`, which adds Metal1 bars so each signal pin encloses a Via1 landing at
a point of both routing grids (tech LEF and ORFS make_tracks, from asdlib.template).
Input: the cell's Metal1 per net (klayout.db Regions); output: shapes in the cell."""
import klayout.db as db

from asdlib import template as T
from asdlib.template import dbu

# Via1 as the tech LEF defines it: 0.19 cut, Metal1 enclosure 0.01 / 0.05 (ENCLOSURE BELOW)
VIA1 = 0.19
VIA1_M1_ENC = (0.01, 0.05)
VIA1_M2_ENC = (0.005, 0.05)   # Metal2 enclosure of Via1 (M2.c / M2.c1), landing 0.20 x 0.29
M2_SPACE = T.M2_SPACE         # M2.b
M1_WIDE_LINE = 0.30        # M1.e applies beside Metal1 wider than this ...
M1_WIDE_RUN = 1.0          # ... over a parallel run longer than this


def via_footprints(x: float, y: float) -> list[db.Box]:
    """Metal1 a Via1 centred at (x, y) needs, in both orientations."""
    out = []
    for ex, ey in (VIA1_M1_ENC, VIA1_M1_ENC[::-1]):
        hx, hy = VIA1 / 2 + ex, VIA1 / 2 + ey
        out.append(db.Box(dbu(x - hx), dbu(y - hy), dbu(x + hx), dbu(y + hy)))
    return out


def grids() -> list[tuple[float, float]]:
    """(x pitch of the vertical Metal2 tracks, y pitch of the horizontal Metal1 tracks)."""
    return list(zip(T.M2_TRACK_PITCHES, T.M1_TRACK_PITCHES))


def m2_clear(x: float, y: float, m2: db.Region | None) -> bool:
    """A Via1 at (x, y) with its Metal2 landing keeps M2.b from the cell's own Metal2."""
    if m2 is None or m2.is_empty():
        return True
    hx, hy = VIA1 / 2 + VIA1_M2_ENC[0], VIA1 / 2 + VIA1_M2_ENC[1]
    land = db.Region(db.Box(dbu(x - hx), dbu(y - hy), dbu(x + hx), dbu(y + hy)))
    return (land & m2.sized(dbu(M2_SPACE) - 1)).is_empty()


def access_points(pin: db.Region, xp: float, yp: float, m2: db.Region | None = None) -> list[tuple[float, float]]:
    """Grid points (x = k*xp, y = j*yp) where a Via1 fits inside the pin's Metal1 (and its
    Metal2 landing clear of the cell's own Metal2)."""
    bb = pin.bbox()
    pts = []
    kx0, kx1 = int(bb.left * T.DBU_UM / xp) - 1, int(bb.right * T.DBU_UM / xp) + 2
    ky0, ky1 = int(bb.bottom * T.DBU_UM / yp) - 1, int(bb.top * T.DBU_UM / yp) + 2
    for kx in range(kx0, kx1):
        for ky in range(ky0, ky1):
            x, y = round(kx * xp, 3), round(ky * yp, 3)
            if any((db.Region(f) - pin).is_empty() for f in via_footprints(x, y)) and m2_clear(x, y, m2):
                pts.append((x, y))
    return pts


class AccessError(RuntimeError):
    def __init__(self, pin: str, msg: str):
        super().__init__(msg)
        self.pin = pin


def grow_access(nets: dict[str, db.Region], pins: list[str], width: float,
                reach: float = 0.6, m2: db.Region | None = None) -> dict[str, db.Region]:
    """For each pin lacking an access point on a grid, add the nearest Metal1 bar that gives
    one and keeps M1.b spacing to every other net. Pins are served in their given order; a
    pin that finds no bar (a bar taken earlier can crowd it) is served first next time.
    Returns the grown regions (all nets)."""
    order, first = list(pins), None
    for _ in range(3 * len(pins) + 1):
        try:
            return _grow_access(dict(nets), order, width, reach, m2)
        except AccessError as e:
            first = first or e
            order = [e.pin] + [q for q in order if q != e.pin]     # the crowded pin first
    raise first


def _grow_access(nets: dict[str, db.Region], pins: list[str], width: float,
                 reach: float, m2: db.Region | None) -> dict[str, db.Region]:
    lo, hi = dbu(T.M1_SPACE / 2), dbu(width - T.M1_SPACE / 2)
    for name in pins:
        for xp, yp in grids():
            pin = nets[name]
            if access_points(pin, xp, yp, m2):
                continue
            others = db.Region()
            for n, r in nets.items():
                if n != name:
                    others += r
            keepout = others.sized(dbu(T.M1_SPACE) - 1)
            keepout_wide = others.sized(dbu(T.M1_SPACE_WIDE) - 1)
            bb = pin.bbox()
            cands = []
            for kx in range(int((bb.left * T.DBU_UM - reach) / xp), int((bb.right * T.DBU_UM + reach) / xp) + 2):
                for ky in range(int((bb.bottom * T.DBU_UM - reach) / yp), int((bb.top * T.DBU_UM + reach) / yp) + 2):
                    x, y = round(kx * xp, 3), round(ky * yp, 3)
                    if not m2_clear(x, y, m2):
                        continue
                    for f in via_footprints(x, y):
                        bars = []
                        for band in (pin & db.Region(db.Box(bb.left - dbu(reach), f.bottom, bb.right + dbu(reach), f.top)),
                                     pin & db.Region(db.Box(f.left, bb.bottom - dbu(reach), f.right, bb.top + dbu(reach)))):
                            if not band.is_empty():
                                bars.append(db.Region((db.Region(f) + band).bbox()))
                        # an L: a vertical arm on the pin's own x range up/down to the via row,
                        # then a horizontal arm over to the via
                        arm_v = db.Box(bb.left, min(bb.bottom, f.bottom), bb.right, max(bb.top, f.top))
                        arm_h = db.Box(min(f.left, bb.left), f.bottom, max(f.right, bb.right), f.top)
                        bars.append(db.Region(arm_v) + db.Region(arm_h))
                        for bar in bars:
                            if bar.bbox().left < lo or bar.bbox().right > hi:
                                continue
                            if not (bar & keepout).is_empty():
                                continue
                            grown = (pin + bar).merged()
                            # where the pin becomes wider than 0.30 um, keep M1.e's 0.22 space
                            half = dbu(M1_WIDE_LINE / 2)
                            wide = grown.sized(-half).sized(half)
                            run = dbu(M1_WIDE_RUN)
                            if any(max(w.bbox().width(), w.bbox().height()) > run and
                                   not (db.Region(w) & keepout_wide).is_empty() for w in wide.each()):
                                continue
                            if not grown.notch_check(dbu(T.M1_SPACE)).is_empty():
                                continue      # a same-net notch below M1.b
                            cands.append(((bar - pin).area(), abs(x - bb.center().x * T.DBU_UM), bar.merged()))
            if not cands:
                raise AccessError(name, f"pin {name}: no Metal1 bar gives a Via1 access on the "
                                   f"{xp}/{yp} grid within {reach} um")
            cands.sort(key=lambda c: (c[0], c[1]))
            nets[name] = (pin + cands[0][2]).merged()
    return nets


def draw_pins(ly: db.Layout, cell: db.Cell, nets: dict[str, db.Region], pins: list[str]) -> None:
    """Pin Metal1 also on the pin purpose 8/2, and a label on 8/25 inside the pin."""
    lp = ly.layer(*T.L_METAL1_PIN)
    lt = ly.layer(*T.L_METAL1_TEXT)
    for name in pins:
        reg = nets[name].merged()
        cell.shapes(lp).insert(reg)
        # label on the largest rectangle of the pin
        rects = sorted(reg.decompose_trapezoids_to_region().each(), key=lambda p: -p.area())
        c = rects[0].bbox().center()
        cell.shapes(lt).insert(db.Text(name, db.Trans(c.x, c.y)))
