"""Generic GDS damage helpers: make a deliberately broken copy of a cell's GDS.

Each helper reads a cell GDS, changes it in one known way, writes the copy to a new GDS
(under build/) and returns a short description of what it did. The test recipes in
tests/cases/physical_damage.py use them to prove that DRC and LVS can fail.
"""
from pathlib import Path

import klayout.db as kdb

from asdlib.template import L_CONT, L_GATPOLY, L_METAL1, L_METAL1_TEXT, L_VIA1, M1_SPACE, M1_W, dbu


def _load(gds: Path, top: str | None):
    ly = kdb.Layout()
    ly.read(str(gds))
    cell = ly.cell(top) if top else ly.top_cell()
    if cell is None:
        raise KeyError(f"{top} not in {gds}")
    return ly, cell


def _flat_region(ly, cell, layer) -> kdb.Region:
    return kdb.Region(cell.begin_shapes_rec(ly.layer(*layer))).merged()


def _write(ly, out: Path) -> Path:
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return out


def metal1_spacing_cut(gds, out, gap_um: float = 0.10, top: str | None = None) -> str:
    """Grow one Metal1 shape towards a Metal1 shape of another net, leaving `gap_um`.

    Looks at every pair of separate Metal1 islands facing each other (clean spacing, facing
    run >= min width), picks the first where a rectangle drawn from one island's edge stops
    `gap_um` short of the other without touching any third shape, and adds it to the top cell.
    """
    ly, cell = _load(gds, top)
    m1 = _flat_region(ly, cell, L_METAL1)
    gap = dbu(gap_um)
    width = dbu(M1_W)
    # pairs of edges of different islands facing each other up to 1 um apart
    pairs = m1.isolated_check(dbu(1.0), False, kdb.Metrics.Projection)
    for ep in pairs.each():
        e1, e2 = ep.first, ep.second
        if ep.distance() < dbu(M1_SPACE) + dbu(0.02):
            continue
        b1, b2 = e1.bbox(), e2.bbox()
        if e1.dx() == 0 and e2.dx() == 0:          # vertical edges face in x
            lo, hi = max(b1.bottom, b2.bottom), min(b1.top, b2.top)
            if hi - lo < width:
                continue
            x1, x2 = b1.left, b2.left
            xe = x2 - gap if x2 > x1 else x2 + gap
            rect = kdb.Box(min(x1, xe), lo, max(x1, xe), lo + width)
        elif e1.dy() == 0 and e2.dy() == 0:        # horizontal edges face in y
            lo, hi = max(b1.left, b2.left), min(b1.right, b2.right)
            if hi - lo < width:
                continue
            y1, y2 = b1.bottom, b2.bottom
            ye = y2 - gap if y2 > y1 else y2 + gap
            rect = kdb.Box(lo, min(y1, ye), lo + width, max(y1, ye))
        else:
            continue
        if rect.width() < 1 or rect.height() < 1:
            continue
        r = kdb.Region(rect)
        touched = m1.interacting(r.sized(gap + 1))   # islands within gap of the new rect
        if touched.count() != 2:                     # exactly its own island and the victim
            continue
        new = (m1 + r).merged()
        if new.isolated_check(gap + 1, False, kdb.Metrics.Projection).count() == 0:
            continue
        cell.shapes(ly.layer(*L_METAL1)).insert(rect)
        _write(ly, out)
        return (f"Metal1 rectangle {rect.to_dtype(ly.dbu)} leaves {gap_um} um to another "
                f"Metal1 island (rule M1.b min {M1_SPACE} um)")
    raise RuntimeError(f"no place for a Metal1 spacing cut in {gds}")


def _label_region(ly, cell, label: str) -> kdb.Region:
    """Metal1 island carrying text `label` on Metal1.text."""
    m1 = _flat_region(ly, cell, L_METAL1)
    it = cell.begin_shapes_rec(ly.layer(*L_METAL1_TEXT))
    pts = kdb.Region()
    while not it.at_end():
        s = it.shape()
        if s.is_text() and s.text_string == label:
            p = it.trans() * s.text.trans.disp
            pts.insert(kdb.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1))
        it.next()
    if pts.is_empty():
        raise KeyError(f"no Metal1 label {label}")
    return m1.interacting(pts)


def remove_node_contacts(gds, out, label: str, top: str | None = None,
                         layer_under=L_GATPOLY) -> str:
    """Remove every contact joining the Metal1 island of pin `label` to `layer_under`.

    With GatPoly (default) the input pin no longer reaches its gates: the node splits.
    Contacts are removed wherever they sit in the hierarchy (flattened into the top cell first).
    """
    ly, cell = _load(gds, top)
    cell.flatten(True)
    island = _label_region(ly, cell, label)
    under = _flat_region(ly, cell, layer_under)
    lc = ly.layer(*L_CONT)
    doomed = []
    for s in cell.shapes(lc).each():
        r = kdb.Region(s.polygon)
        if not r.interacting(island).is_empty() and not r.interacting(under).is_empty():
            doomed.append(s)
    if not doomed:
        raise RuntimeError(f"no contacts from {label} to layer {layer_under} in {gds}")
    for s in doomed:
        cell.shapes(lc).erase(s)
    _write(ly, out)
    return f"removed {len(doomed)} Cont from pin {label}'s Metal1 to layer {layer_under}"


def remove_node_vias(gds, out, label: str, top: str | None = None) -> str:
    """Remove every Via1 on the Metal1 island of pin `label`: a net that the cell joins
    through Metal2 (a bridge to its other gate contact) splits."""
    ly, cell = _load(gds, top)
    cell.flatten(True)
    island = _label_region(ly, cell, label)
    lv = ly.layer(*L_VIA1)
    doomed = [s for s in cell.shapes(lv).each() if not kdb.Region(s.polygon).interacting(island).is_empty()]
    if not doomed:
        raise RuntimeError(f"no Via1 on pin {label}'s Metal1 in {gds}")
    for s in doomed:
        cell.shapes(lv).erase(s)
    _write(ly, out)
    return f"removed {len(doomed)} Via1 from pin {label}'s Metal1"


def metal1_edge_stub(gds, out, inset_um: float = 0.05, top: str | None = None) -> str:
    """Stretch a Metal1 shape out to `inset_um` inside the cell's left or right prBoundary edge.

    A horizontal min-width bar is drawn from the edge line inwards until it joins exactly one
    Metal1 island, keeping the M1.b space to every other island and adding no new spacing or
    notch error, so the cell alone stays DRC-clean; but next to its own left-right mirror
    image two such ends face each other 2*inset_um apart: only an abutment check sees it.
    """
    from asdlib.template import L_BOUNDARY
    ly, cell = _load(gds, top)
    m1 = _flat_region(ly, cell, L_METAL1)
    bnd = kdb.Region(cell.begin_shapes_rec(ly.layer(*L_BOUNDARY))).bbox()
    space = dbu(M1_SPACE)
    base_err = m1.space_check(space).count()
    w = dbu(M1_W)
    for side in ("left", "right"):
        xe = bnd.left + dbu(inset_um) if side == "left" else bnd.right - dbu(inset_um)
        for y in range(bnd.bottom, bnd.top - w, dbu(0.01)):
            for length in range(dbu(0.02), dbu(1.5), dbu(0.01)):
                rect = (kdb.Box(xe, y, xe + length, y + w) if side == "left"
                        else kdb.Box(xe - length, y, xe, y + w))
                r = kdb.Region(rect)
                near = m1.interacting(r.sized(space - 1))
                if near.is_empty():
                    continue
                if near.count() > 1:
                    break      # a second island is too close on this line: next y
                hit = m1.interacting(r)
                if hit.is_empty():
                    continue
                inside = (hit.bbox().left > xe if side == "left" else hit.bbox().right < xe)
                if near.count() == 1 and hit.count() == 1 and inside:
                    new = (m1 + r).merged()
                    if (new.space_check(space).count() == base_err
                            and new.width_check(w).is_empty()):
                        cell.shapes(ly.layer(*L_METAL1)).insert(rect)
                        _write(ly, out)
                        return (f"Metal1 bar {rect.to_dtype(ly.dbu)} stretches a shape to "
                                f"{inset_um} um inside the {side} cell edge")
                break
    raise RuntimeError(f"no Metal1 shape can be stretched to the cell edges of {gds}")


def mirror_left_right(gds, out, top: str | None = None) -> str:
    """Copy of the cell flipped left-right inside its prBoundary (same name, flattened)."""
    from asdlib.template import L_BOUNDARY
    ly, cell = _load(gds, top)
    cell.flatten(True)
    bnd = kdb.Region(cell.begin_shapes_rec(ly.layer(*L_BOUNDARY))).bbox()
    cell.transform(kdb.Trans(kdb.Trans.M90, bnd.left + bnd.right, 0))
    _write(ly, out)
    return "mirrored left-right"


def cut_inner_node(gds, out, slit_um: float = 0.06, top: str | None = None) -> str:
    """Cut a series-internal node: a slit across the first Activ column that lies between two
    gates and carries no contact (the node of a series stack), splitting it in two."""
    from asdlib.template import L_ACTIV
    ly, cell = _load(gds, top)
    act = _flat_region(ly, cell, L_ACTIV)
    poly = _flat_region(ly, cell, L_GATPOLY)
    cont = _flat_region(ly, cell, L_CONT)
    sd = act - poly                       # source/drain diffusion pieces
    for piece in sd.each():
        r = kdb.Region(piece)
        gates = poly.interacting(r.sized(1))
        if gates.count() < 2 or not r.interacting(cont).is_empty():
            continue
        b = piece.bbox()
        xc = b.center().x
        slit = kdb.Box(xc - dbu(slit_um) // 2, b.bottom - dbu(0.05), xc + dbu(slit_um) // 2, b.top + dbu(0.05))
        new = act - kdb.Region(slit)
        li = ly.layer(*L_ACTIV)
        cell.flatten(True)
        cell.shapes(li).clear()
        cell.shapes(li).insert(new)
        _write(ly, out)
        return f"Activ slit {slit.to_dtype(ly.dbu)} cuts the uncontacted node between two gates"
    raise ValueError(f"{gds}: no uncontacted diffusion between two gates to cut")


def cut_poly_under(gds, out, label: str, top: str | None = None) -> str:
    """Remove the GatPoly that runs under pin `label`'s Metal1 outside any Activ (a poly bar
    joining gate fingers across that net's column), splitting the fingers' gate node."""
    from asdlib.template import L_ACTIV
    ly, cell = _load(gds, top)
    cell.flatten(True)
    island = _label_region(ly, cell, label)
    act = _flat_region(ly, cell, L_ACTIV)
    poly = _flat_region(ly, cell, L_GATPOLY)
    doomed = (poly & island) - act
    if doomed.is_empty():
        raise ValueError(f"{gds}: no GatPoly under {label}'s Metal1 outside Activ")
    li = ly.layer(*L_GATPOLY)
    cell.shapes(li).clear()
    cell.shapes(li).insert(poly - doomed.sized(dbu(0.02)))
    _write(ly, out)
    return f"GatPoly under {label} cut at {doomed.bbox().to_dtype(ly.dbu)}"


def swap_labels(gds, out, pairs, top: str | None = None) -> str:
    """Exchange pin labels (Metal1.text) pairwise, e.g. [("C_T", "A_T")]: the copy connects
    each of those inputs where the other belongs, as a mis-wired instance would."""
    ly, cell = _load(gds, top)
    cell.flatten(True)
    swap = {}
    for a, b in pairs:
        swap[a], swap[b] = b, a
    li = ly.layer(*L_METAL1_TEXT)
    done = 0
    for s in cell.shapes(li).each():
        if s.is_text() and s.text_string in swap:
            t = s.text
            t.string = swap[s.text_string]
            s.text = t
            done += 1
    if done < 2 * len(pairs):
        raise ValueError(f"{gds}: found {done} of the {2 * len(pairs)} labels to swap")
    _write(ly, out)
    return "swapped labels " + ", ".join(f"{a}<->{b}" for a, b in pairs)
