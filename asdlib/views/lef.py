"""LEF abstract view: build/gds/<cell>.gds -> MACROs, one library file lib/whetra_asd.lef.

Per cell: CLASS CORE, ORIGIN 0 0, SIZE from the prBoundary (189/4), SYMMETRY X Y, SITE CoreSite
(the site itself is the kit's, not redefined here). Each PIN's PORT is the Metal1 (8/0) polygon
touched by the pin's Metal1.text (8/25) label, cut into RECTs; all other Metal1 is OBS, and so
is every Metal2 (10/0) shape (a cell's internal jumpers).
Directions/uses come from asdlib.cells (input_pins, output_pins; VDD power, VSS ground).
ANTENNAGATEAREA (inputs) and ANTENNADIFFAREA (outputs) come from a capacitance-only Magic
extraction of the same GDS (sum of W*L on the gate net, of AS/AD on the output net). Every
device line of the extracted subcircuit must parse and carry w, l, ad and as (else an error
naming the line and the parameter); a pin without the line is one the netlist connects to no
gate (input) or no diffusion (output), never one whose numbers are missing.
Output is deterministic (shapes sorted, fixed number format).

    python -m asdlib.views.lef asdc_and2_1 [...] [--out lib/whetra_asd.lef] [--no-antenna]
"""
import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from asdlib import BUILD, ROOT
from asdlib.kit import stdcell_ref
from asdlib.template import DBU_UM, L_BOUNDARY, L_METAL1, L_METAL1_TEXT, L_METAL2, SITE_NAME, dbu

DEFAULT_OUT = ROOT / "lib" / "whetra_asd.lef"
LEF_WORK = BUILD / "lef"
M1_LEF = "Metal1"
M2_LEF = "Metal2"
POWER = {"VDD": "POWER", "VSS": "GROUND"}


def fmt(v_dbu: int) -> str:
    """dbu -> um text as the kit writes it: no trailing zeros ('0', '0.105', '4')."""
    s = f"{v_dbu * DBU_UM:.3f}".rstrip("0").rstrip(".")
    return "0" if s in ("-0", "") else s


# --- geometry from the GDS ---------------------------------------------------------------
@dataclass
class CellGeom:
    name: str
    size: tuple[int, int]                      # (W, H) in dbu, boundary at origin
    origin: tuple[int, int]                    # boundary lower-left (must be 0,0)
    metal1: db.Region
    pins: dict[str, db.Region] = field(default_factory=dict)   # label -> touched Metal1
    metal2: db.Region = field(default_factory=db.Region)       # internal jumpers: all OBS


def read_geom(gds: Path, cell: str) -> CellGeom:
    ly = db.Layout()
    ly.read(str(gds))
    if abs(ly.dbu - DBU_UM) > 1e-12:
        raise ValueError(f"{gds}: dbu {ly.dbu} != {DBU_UM}")
    top = ly.cell(cell)
    if top is None:
        raise ValueError(f"{gds}: no cell {cell}")

    def region(lay):
        li = ly.find_layer(*lay)
        return db.Region() if li is None else db.Region(top.begin_shapes_rec(li))

    bnd = region(L_BOUNDARY).bbox()
    if bnd.empty():
        raise ValueError(f"{gds}: no prBoundary {L_BOUNDARY}")
    m1 = region(L_METAL1).merged()
    g = CellGeom(cell, (bnd.width(), bnd.height()), (bnd.left, bnd.bottom), m1)
    # copied polygon by polygon: a region still tied to `ly` would be empty once ly is gone
    g.metal2 = db.Region(list(region(L_METAL2).merged().each()))
    li = ly.find_layer(*L_METAL1_TEXT)
    if li is not None:
        for it in top.begin_shapes_rec(li):
            s = it.shape()
            if not s.is_text():
                continue
            p = it.trans() * s.text.trans.disp
            probe = db.Region(db.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1))
            hit = m1.interacting(probe)
            name = s.text_string
            g.pins[name] = (g.pins.get(name, db.Region()) + hit).merged()
    return g


def rects(region: db.Region) -> list[db.Box]:
    """Manhattan region -> horizontal-slab rectangles, sorted."""
    out = []
    for poly in region.merged().each():
        for t in poly.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            if not t.is_box():
                raise ValueError(f"non-Manhattan Metal1 shape {poly}")
            out.append(t.bbox())
    return sorted(out, key=lambda b: (b.bottom, b.left, b.top, b.right))


# --- antenna areas from a C-only Magic extraction ----------------------------------------
_DEV = re.compile(r"^X\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+sg13_\S+\s+(.*)$")
_SCALE = {"": 1, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def _val(params: str, key: str, line: str = "") -> float:
    """The SI value of `key=` in a device line's parameters; missing, not a number or of an
    unknown scale: a ValueError naming the parameter and the line."""
    m = re.search(rf"(?:^|\s){key}=(\S+)", params)
    if not m:
        raise ValueError(f"device line without {key}=: {line or params}")
    n = re.fullmatch(r"([0-9.]+(?:[eE][-+]?\d+)?)([a-zA-Z]?)", m.group(1))
    if not n or n.group(2).lower() not in _SCALE:
        raise ValueError(f"device line with {key}={m.group(1)}, not a number: {line or params}")
    return float(n.group(1)) * _SCALE[n.group(2).lower()]


def device_areas(net: str, cell: str) -> tuple[dict[str, float], dict[str, float]]:
    """(gate area per net, diffusion area per net) in um^2 of the MOS devices of `.subckt
    cell` in an extracted netlist text: a net is a key only if it gates a device (drains or
    sources one). Every line but parasitics (C..., R...) and comments must be a device `X d g s
    b sg13_<model> ...` with w, l, ad and as (w and l above zero); a netlist without the
    subcircuit, without devices, or with a line that does not parse is a ValueError naming it."""
    body, inside, found = [], False, False
    for line in net.splitlines():
        tok = line.split()
        if tok and tok[0].lower() == ".subckt":
            inside = len(tok) > 1 and tok[1] == cell
            found = found or inside
        elif tok and tok[0].lower() == ".ends":
            inside = False
        elif inside and tok:
            body.append(line)
    if not found:
        raise ValueError(f"extracted netlist has no .subckt {cell}")
    gate, diff = {}, {}
    for line in body:
        if line.startswith("+"):
            raise ValueError(f"{cell}: continuation line in the extracted netlist: {line}")
        if line[0] in "CcRr*":                      # parasitics and comments
            continue
        m = _DEV.match(line)
        if not m:
            raise ValueError(f"{cell}: device line that does not parse: {line}")
        d, g, s, params = m.groups()
        w, l, ad, as_ = (_val(params, k, line) for k in ("w", "l", "ad", "as"))
        if w * l <= 0:
            raise ValueError(f"{cell}: device line with no gate area: {line}")
        gate[g] = gate.get(g, 0.0) + w * l * 1e12
        diff[d] = diff.get(d, 0.0) + ad * 1e12
        diff[s] = diff.get(s, 0.0) + as_ * 1e12
    if not gate:
        raise ValueError(f"{cell}: no device in the extracted netlist")
    return gate, diff


def antenna_areas(gds: Path, cell: str, work: Path = LEF_WORK) -> tuple[dict[str, float], dict[str, float]]:
    """(gate area per net, diffusion area per net) in um^2, from Magic devices (extracted
    under work/antenna/; device_areas)."""
    from asdlib.signoff.pex import extract
    return device_areas(extract(cell, gds, Path(work) / "antenna", rc=False).read_text(), cell)


# --- writer --------------------------------------------------------------------------------
def pin_roles(cell: str, names) -> dict[str, tuple[str, str]]:
    """pin -> (DIRECTION, USE) from asdlib.cells."""
    from asdlib.cells import CELLS
    spec = CELLS[cell]
    roles = {p: ("INPUT", "SIGNAL") for p in spec.input_pins}
    roles.update({p: ("OUTPUT", "SIGNAL") for p in spec.output_pins})
    roles.update({p: ("INOUT", u) for p, u in POWER.items()})
    missing = set(names) ^ set(roles)
    if missing:
        raise ValueError(f"{cell}: labels and CellSpec pins differ: {sorted(missing)}")
    return roles


def pin_order(cell: str, roles) -> list[str]:
    try:
        from asdlib.cells import CELLS
        return [p for p in CELLS[cell].ports if p in roles]
    except KeyError:
        return sorted(roles)


def macro(gds: Path, cell: str, roles: dict | None = None, antenna: bool = True,
          work: Path = LEF_WORK) -> str:
    g = read_geom(gds, cell)
    if g.origin != (0, 0):
        raise ValueError(f"{cell}: prBoundary does not start at 0,0 ({g.origin})")
    roles = roles or pin_roles(cell, g.pins)
    gate, diff = antenna_areas(gds, cell, work) if antenna else ({}, {})
    W, H = g.size
    L = [f"MACRO {cell}", "  CLASS CORE ;", "  ORIGIN 0 0 ;", f"  FOREIGN {cell} 0 0 ;",
         f"  SIZE {fmt(W)} BY {fmt(H)} ;", "  SYMMETRY X Y ;", f"  SITE {SITE_NAME} ;"]
    for p in pin_order(cell, roles):
        direction, use = roles[p]
        if p not in g.pins or g.pins[p].is_empty():
            raise ValueError(f"{cell}: pin {p} has no label on Metal1")
        L += [f"  PIN {p}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if use in ("POWER", "GROUND"):
            L += ["    SHAPE ABUTMENT ;"]
        elif direction == "INPUT" and p in gate:        # a pin gating no device has none
            L += ["    ANTENNAMODEL OXIDE1 ;",
                  f"      ANTENNAGATEAREA {gate[p]:.4f} LAYER {M1_LEF} ;"]
        elif direction == "OUTPUT" and p in diff:       # a pin on no diffusion has none
            L += [f"    ANTENNADIFFAREA {diff[p]:.4f} LAYER {M1_LEF} ;"]
        L += ["    PORT", f"      LAYER {M1_LEF} ;"]
        L += [f"        RECT {fmt(b.left)} {fmt(b.bottom)} {fmt(b.right)} {fmt(b.top)} ;"
              for b in rects(g.pins[p])]
        L += ["    END", f"  END {p}"]
    pin_m1 = db.Region()
    for r in g.pins.values():
        pin_m1 += r
    obs = g.metal1.not_interacting(pin_m1)
    if not obs.is_empty() or not g.metal2.is_empty():
        L += ["  OBS"]
        for lef_layer, reg in ((M1_LEF, obs), (M2_LEF, g.metal2)):
            if reg.is_empty():
                continue
            L += [f"    LAYER {lef_layer} ;"]
            L += [f"      RECT {fmt(b.left)} {fmt(b.bottom)} {fmt(b.right)} {fmt(b.top)} ;"
                  for b in rects(reg)]
        L += ["  END"]
    L += [f"END {cell}", ""]
    return "\n".join(L)


def write_library(cells: list[str], out: Path = DEFAULT_OUT, gds_dir: Path | None = None,
                  antenna: bool = True, work: Path = LEF_WORK) -> Path:
    """One LEF file holding a MACRO per cell (GDS from build/gds/<cell>.gds; the antenna
    extraction's files under work/)."""
    gds_dir = Path(gds_dir) if gds_dir else BUILD / "gds"
    parts = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', ""]
    parts += [macro(gds_dir / f"{c}.gds", c, antenna=antenna, work=work) for c in cells]
    parts += ["END LIBRARY", ""]
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(parts))
    return out


# --- LEF vs GDS check and pin access -------------------------------------------------------
@dataclass
class LefMacro:
    name: str
    size: tuple[int, int] = (0, 0)
    pins: dict[str, db.Region] = field(default_factory=dict)
    uses: dict[str, str] = field(default_factory=dict)
    ended: bool = False                   # its `END <name>` was read


def _um(t: str) -> int:
    return dbu(float(t))


def parse_lef(text: str) -> dict[str, LefMacro]:
    """MACROs of a LEF file: SIZE and each PIN's Metal1 RECT/POLYGON shapes (in dbu)."""
    toks = re.sub(r"#[^\n]*", "", text).replace(";", " ; ").split()
    macros, i, m, pin, layer, in_port = {}, 0, None, None, None, False
    while i < len(toks):
        t = toks[i]
        if t == "PROPERTYDEFINITIONS":                  # may name MACRO properties: skip
            while i < len(toks) and not (toks[i] == "END" and i + 1 < len(toks)
                                         and toks[i + 1] == "PROPERTYDEFINITIONS"):
                i += 1
            i += 2; continue
        if t == "MACRO":
            m = macros[toks[i + 1]] = LefMacro(toks[i + 1]); i += 2; continue
        if m is None:
            i += 1; continue
        if t == "SIZE" and pin is None:
            m.size = (_um(toks[i + 1]), _um(toks[i + 3])); i += 4; continue
        if t == "PIN":
            pin = toks[i + 1]; m.pins[pin] = db.Region(); i += 2; continue
        if pin and t == "USE":
            m.uses[pin] = toks[i + 1]; i += 2; continue
        if pin and t == "PORT":
            in_port = True; i += 1; continue
        if t == "LAYER" and in_port:
            layer = toks[i + 1]; i += 2; continue
        if in_port and t == "RECT":
            x1, y1, x2, y2 = (_um(v) for v in toks[i + 1:i + 5])
            if layer == M1_LEF:
                m.pins[pin].insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))
            i += 5; continue
        if in_port and t == "POLYGON":
            j = toks.index(";", i)
            v = [_um(x) for x in toks[i + 1:j]]
            if layer == M1_LEF:
                m.pins[pin].insert(db.Polygon([db.Point(v[k], v[k + 1])
                                               for k in range(0, len(v), 2)]))
            i = j + 1; continue
        if t == "END":
            name = toks[i + 1] if i + 1 < len(toks) else ""
            if in_port and name not in (pin,):
                in_port = False; i += 1; continue        # END of PORT
            if pin and name == pin:
                m.pins[pin] = m.pins[pin].merged(); pin = None; i += 2; continue
            if name == m.name:
                m.ended = True; m = None; i += 2; continue
        i += 1
    return macros


def tech_lef() -> Path:
    return stdcell_ref() / "lef" / "sg13g2_tech.lef"


def via1_m1_enclosures(tech: Path | None = None) -> list[tuple[int, int]]:
    """(w, h) in dbu of the Metal1 shape of every Via1 defined in the tech LEF."""
    text = (tech or tech_lef()).read_text()
    out = set()
    for body in re.findall(r"^VIA\s+Via1\S*\s.*?^\s*END\s+Via1\S*", text, re.M | re.S | re.I):
        m = re.search(r"LAYER\s+Metal1\s*;\s*RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", body)
        if m:
            x1, y1, x2, y2 = (_um(v) for v in m.groups())
            out.add((x2 - x1, y2 - y1))
    if not out:
        raise ValueError("no Via1 with a Metal1 shape in the tech LEF")
    return sorted(out)


def access_points(pin: db.Region, m1_pitch: int, m2_pitch: int, encl) -> list[tuple[int, int]]:
    """Grid points (x on Metal2 tracks, y on Metal1 tracks, offset 0) where a Via1's Metal1
    (any of the `encl` sizes, either orientation) centred there lies inside `pin`."""
    pts = []
    bb = pin.bbox()
    if bb.empty():
        return pts
    sizes = set(encl) | {(h, w) for w, h in encl}
    for x in range(-(-bb.left // m2_pitch) * m2_pitch, bb.right + 1, m2_pitch):
        for y in range(-(-bb.bottom // m1_pitch) * m1_pitch, bb.top + 1, m1_pitch):
            for w, h in sorted(sizes):
                via = db.Region(db.Box(x - w // 2, y - h // 2, x + (w - w // 2), y + (h - h // 2)))
                if (via - pin).is_empty():
                    pts.append((x, y)); break
    return pts


@dataclass
class LefCheck:
    errors: list[str]
    access: dict[str, list[int]]          # signal pin -> number of access points per grid

    @property
    def ok(self) -> bool:
        return not self.errors


def check_lef(lef: Path, gds: Path, cell: str | None = None) -> LefCheck:
    """LEF vs GDS: a whole file (END LIBRARY, the MACRO's END), SIZE = prBoundary, pins =
    labels, each LEF pin shape covered by its label's
    Metal1, and each signal pin reachable on both routing grids (template M1/M2 pitches) by a
    Via1 whose Metal2 landing keeps M2.b from the cell's own Metal2."""
    from asdlib.template import M1_TRACK_PITCHES, M2_TRACK_PITCHES
    text = Path(lef).read_text()
    macros = parse_lef(text)
    cell = cell or Path(gds).stem
    errors, access = [], {}
    if not re.search(r"^\s*END\s+LIBRARY\b", text, re.M):
        errors.append("LEF has no END LIBRARY (a file cut off?)")
    if cell not in macros:
        return LefCheck(errors + [f"LEF has no MACRO {cell}"], access)
    m = macros[cell]
    if not m.ended:
        errors.append(f"MACRO {cell} has no END {cell} (a file cut off?)")
    g = read_geom(Path(gds), cell)
    if g.origin != (0, 0):
        errors.append(f"prBoundary starts at {g.origin}, not 0,0")
    if m.size != g.size:
        errors.append(f"SIZE {fmt(m.size[0])} BY {fmt(m.size[1])} != prBoundary "
                      f"{fmt(g.size[0])} BY {fmt(g.size[1])}")
    for p in sorted(set(g.pins) - set(m.pins)):
        errors.append(f"label {p} has no LEF pin")
    for p in sorted(set(m.pins) - set(g.pins)):
        errors.append(f"LEF pin {p} has no label in the GDS")
    encl = via1_m1_enclosures()
    for p in sorted(set(m.pins) & set(g.pins)):
        shapes = m.pins[p]
        if shapes.is_empty():
            errors.append(f"LEF pin {p} has no Metal1 shape")
            continue
        outside = shapes - g.pins[p]
        if not outside.is_empty():
            errors.append(f"LEF pin {p}: {outside.area() * DBU_UM ** 2:.4f} um2 not on the "
                          f"Metal1 under label {p} (bbox {outside.bbox()})")
        if m.uses.get(p, "SIGNAL") == "SIGNAL":
            from asdlib.layout.pins import m2_clear
            # a Via1 whose Metal2 landing would touch the cell's own Metal2 is no access
            n = [sum(1 for x, y in access_points(shapes, dbu(p1), dbu(p2), encl)
                     if m2_clear(x * DBU_UM, y * DBU_UM, g.metal2))
                 for p1, p2 in zip(M1_TRACK_PITCHES, M2_TRACK_PITCHES)]
            access[p] = n
            for k, cnt in enumerate(n):
                if cnt == 0:
                    errors.append(f"pin {p}: no Via1 access point on grid M1 pitch "
                                  f"{M1_TRACK_PITCHES[k]} / M2 pitch {M2_TRACK_PITCHES[k]}")
    return LefCheck(errors, access)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cells", nargs="+")
    ap.add_argument("--out", default=str(DEFAULT_OUT))
    ap.add_argument("--gds-dir", default=None)
    ap.add_argument("--no-antenna", action="store_true")
    a = ap.parse_args(argv)
    print(write_library(a.cells, Path(a.out), a.gds_dir, antenna=not a.no_antenna))
    return 0


if __name__ == "__main__":
    sys.exit(main())
