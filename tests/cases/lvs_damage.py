"""Deliberate test bugs: damaged copies of a cell's LVS reference (CDL) that the kit LVS must
reject, written under build/test/ at test time; the cell's GDS and CDL are never touched.

Makes, from cells/<cell>/<cell>.cdl and build/gds/<cell>.gds:
  w_past_grid   - the first MOS line's W one drawing-grid step larger (W + ng x grid)
                                                               -> LVS mismatch
  scaled        - any MOS parameter (w or l) of that device x (1 + rel), for the band
                  around the tolerance                         -> match inside, mismatch past
  wrapper       - a GDS with a top cell wrap_<cell> holding one instance of the cell and
                  copies of the cell's pin labels (same names, same text layer, same places),
                  and its reference: .SUBCKT wrap_<cell> <ports> / X1 <ports in the cell's port
                  order> <cell> / .ENDS plus the cell's subckt -> LVS match
  wrapper(swap) - the same, with the first two ports of the cell's own .SUBCKT line swapped
                                                               -> LVS mismatch
  wrappers_gds  - one GDS holding the wrappers side by side, for one kit DRC run

The tolerance (measured, documented here): the kit deck (sg13g2.lvs and its rule decks)
states a parameter tolerance only for its custom devices (custom_devices.lvs: 5 % on w, s, d,
1 % on A, P), none for the MOS4 class of sg13_lv_nmos / sg13_lv_pmos, whose W and L the
comparer then compares with KLayout's default relative tolerance. Kit LVS runs
(asdlib.signoff.lvs.run_lvs) of build/gds/asdc_and2_1.gds against copies of its CDL with one
value changed put that tolerance at 1e-6 relative: W 0.40u -> 0.4000004u match, 0.4000005u
mismatch; W 0.90u -> 0.9000008u match, 0.9000011u mismatch; L 0.13u -> 0.1300001u match,
0.130001u mismatch; 0.405u and 0.39999u mismatch. tests/test_lvs_damage.py runs the band on
asdc_and2_1's first device (W 0.30u, L 0.13u) at +/- INSIDE_REL (match) and +/- OUTSIDE_REL
(mismatch) for W and L, and on every cell one grid step past (mismatch; a step of 0.005 um is
0.005 / W relative: 1.7 % at W 0.30u, 0.8 % at 0.60u, the first devices' range). No drawable change lies inside the band: a grid step stays within 1e-6 of a W
or L only above 5 mm.

Why the wrapper: the kit LVS matches a top cell's pins by name, so two ports swapped on the
cell's own .SUBCKT line, compared against the cell alone, change nothing it checks. Under a
wrapper that instantiates the cell by position the swap rewires the wrapper's pins: the
comparer pairs the wrapper's nets by topology (the layout's A_T with the reference's A_F), and
the kit's strict port mode (flag_missing_ports; run_lvs never passes
--ignore_top_ports_mismatch) reports the top-level pins whose names then differ. The swapped
pair is a fixed rule: the first two ports of the CellSpec order (A_T / A_F, or A / RESET for the
s2d); the test asserts that crosswise pairing in the report, so the mismatch is the swap's.
"""
import re
from pathlib import Path

from asdlib.cells import CELLS
from asdlib.netlist import parse, read
from asdlib.signoff import cell_cdl, cell_gds, extract_subckt, klayout_tech

INSIDE_REL = 5e-7           # relative change inside the deck's MOS W / L tolerance (1e-6)
OUTSIDE_REL = 2e-6          # relative change past it
SWAP = (0, 1)               # the ports swapped on the cell's .SUBCKT line (CellSpec order)
WRAP_GAP_UM = 5.0           # space between two wrappers in wrappers_gds (far past any rule)
OFFGRID_DECK = Path("drc") / "rule_decks" / "geometry" / "3_1_offgrid.drc"


def grid_um() -> float:
    """The kit's drawing grid in um, as its DRC's offgrid rule (3.1) states it."""
    deck = klayout_tech() / OFFGRID_DECK
    m = re.search(r"^\s*GRID\s*=\s*([\d.]+)\.nm\b", deck.read_text(), re.M)
    if not m:
        raise ValueError(f"no `GRID = <n>.nm` line in the kit's {OFFGRID_DECK}")
    return float(m.group(1)) / 1000.0


def _mos_lines(text: str) -> list[int]:
    """Indices of the M device lines of the first .subckt (the cell's), in file order."""
    out, inside = [], False
    for i, line in enumerate(text.splitlines()):
        key = line.split()[0].lower() if line.split() else ""
        if key == ".subckt":
            inside = True
        elif key == ".ends" and inside:
            break
        elif inside and key.startswith("m"):
            out.append(i)
    if not out:
        raise ValueError("recipe found no MOS line")
    return out


def first_mos(cell: str) -> str:
    """The cell's first MOS line in its committed CDL (the device every W / L recipe changes)."""
    text = cell_cdl(cell).read_text()
    return text.splitlines()[_mos_lines(text)[0]]


def _with_param(cell: str, out: Path, name: str, value_um: float) -> Path:
    """Copy of the cell's CDL with parameter `name` of its first MOS line set to value_um."""
    lines = cell_cdl(cell).read_text().splitlines()
    i = _mos_lines("\n".join(lines))[0]
    new, n = re.subn(rf"\b({name}=)\S+", rf"\g<1>{value_um:.10g}u", lines[i], count=1,
                     flags=re.I)
    if n != 1:
        raise ValueError(f"recipe found no {name}= on: {lines[i]}")
    lines[i] = new
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return out


def read_line(line: str):
    """One device line read by asdlib.netlist's parser (a one-line subckt around it)."""
    return parse(f".subckt one\n{line}\n.ends\n").devices[0]


def w_past_grid(cell: str, out_dir: Path) -> tuple[Path, str]:
    """The first MOS line's W plus one grid step per finger (the next drawable W)."""
    dev = read_line(first_mos(cell))
    w = dev.w + dev.nf * grid_um()
    out = _with_param(cell, Path(out_dir) / f"{cell}_w_past_grid.cdl", "w", w)
    return out, f"{dev.card}: W {dev.w:g} -> {w:.10g} um (+{dev.nf} x {grid_um():g} um grid)"


def scaled(cell: str, out_dir: Path, name: str, rel: float) -> tuple[Path, str]:
    """The first MOS line's parameter `name` (w or l) times (1 + rel)."""
    dev = read_line(first_mos(cell))
    old = {"w": dev.w, "l": dev.l}[name]
    new = old * (1.0 + rel)
    tag = f"{name}_{'p' if rel >= 0 else 'm'}{abs(rel):g}"
    out = _with_param(cell, Path(out_dir) / f"{cell}_{tag}.cdl", name, new)
    return out, f"{dev.card}: {name.upper()} {old:g} -> {new:.10g} um (x (1 {rel:+g}))"


def swapped_ports(cell: str) -> tuple[str, str]:
    ports = CELLS[cell].ports
    return ports[SWAP[0]], ports[SWAP[1]]


def wrapper_cdl(cell: str, out: Path, swap: bool) -> Path:
    """.SUBCKT wrap_<cell> <ports> / X1 <ports in CellSpec order> <cell> / .ENDS, then the
    cell's subckt from its committed CDL (its .SUBCKT line's SWAP ports exchanged if `swap`)."""
    ports = list(CELLS[cell].ports)
    cell_sub = read(cell_cdl(cell), cell)
    if cell_sub.ports != ports:
        raise ValueError(f"{cell}: CDL ports {cell_sub.ports} != CellSpec {ports}")
    out = Path(out)
    block = extract_subckt(cell_cdl(cell), cell, out).read_text()      # overwritten below
    if swap:
        head = block.splitlines()[0].split()
        if head[2:] != ports:
            raise ValueError(f"{cell}: .SUBCKT line {head} not on one line in CellSpec order")
        i, j = (2 + k for k in SWAP)
        head[i], head[j] = head[j], head[i]
        block = "\n".join([" ".join(head)] + block.splitlines()[1:]) + "\n"
    text = (f"* LVS wrapper of {cell}: one instance by position"
            + (f"; deliberate test bug: {'/'.join(swapped_ports(cell))} swapped on the "
               f"cell's .SUBCKT line" if swap else "") + "\n"
            f".SUBCKT wrap_{cell} {' '.join(ports)}\n"
            f"X1 {' '.join(ports)} {cell}\n"
            f".ENDS\n" + block)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


def _texts(cell_obj, layout) -> list[tuple[int, object]]:
    """(layer index, text) of every text shape in the cell itself."""
    out = []
    for li in layout.layer_indexes():
        for s in cell_obj.shapes(li).each():
            if s.is_text():
                out.append((li, s.text))
    return out


def wrapper_gds(cell: str, out: Path) -> Path:
    """build/gds/<cell>.gds with a new top cell wrap_<cell>: one instance of the cell at the
    origin and a copy of each of the cell's text labels (same layer, string and place)."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(cell_gds(cell)))
    c = ly.cell(cell)
    if c is None:
        raise KeyError(f"{cell} not in {cell_gds(cell)}")
    top = ly.create_cell(f"wrap_{cell}")
    top.insert(kdb.CellInstArray(c.cell_index(), kdb.Trans()))
    texts = _texts(c, ly)
    missing = set(CELLS[cell].ports) - {t.string for _, t in texts}
    if missing:
        raise ValueError(f"{cell}: no pin label for {sorted(missing)}")
    for li, t in texts:
        top.shapes(li).insert(t)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return out


def wrapper(cell: str, out_dir: Path, swap: bool = False) -> tuple[Path, Path, str, str]:
    """(gds, cdl, top, what) of the wrapper, the reference's cell ports swapped if `swap`."""
    out_dir = Path(out_dir)
    gds = wrapper_gds(cell, out_dir / f"wrap_{cell}.gds")
    tag = "swap" if swap else "wrap"
    cdl = wrapper_cdl(cell, out_dir / f"{tag}_{cell}.cdl", swap)
    what = (f"wrap_{cell}: X1 by position, the cell's .SUBCKT "
            + ("with " + " / ".join(swapped_ports(cell)) + " swapped" if swap else "as committed"))
    return gds, cdl, f"wrap_{cell}", what


def wrappers_gds(wrappers: list[Path], out: Path) -> Path:
    """One GDS (top cell lvs_wrappers) holding the wrapper GDS files given (as `wrapper` wrote
    them), in a row WRAP_GAP_UM apart."""
    import klayout.db as kdb
    ly = kdb.Layout()
    tops = []
    for gds in wrappers:
        before = {c.cell_index() for c in ly.top_cells()}
        ly.read(str(gds))
        new = [c for c in ly.top_cells() if c.cell_index() not in before]
        if len(new) != 1 or not new[0].name.startswith("wrap_"):
            raise ValueError(f"{gds}: not one wrap_ top cell ({[c.name for c in new]})")
        tops.append(new[0])
    top = ly.create_cell("lvs_wrappers")
    x = 0.0
    for w in tops:
        box = w.dbbox()
        top.insert(kdb.DCellInstArray(w.cell_index(), kdb.DTrans(x - box.left, 0.0)))
        x += box.width() + WRAP_GAP_UM
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return out
