"""XOR against the kit: proves a cell's layout is not a kit cell's layout.

Reads our cell's GDS (build/gds/<cell>.gds) and every cell of the kit's sg13g2_stdcell GDS
(at run time), flattens Activ 1/0, GatPoly 5/0 and Metal1 8/0, aligns each at its prBoundary
lower-left corner, and XORs ours (as drawn, mirrored left-right, mirrored about x, and
rotated 180 degrees, each re-aligned to its boundary) against every kit cell. A kit cell is
"equal" if all three XORs are empty in some orientation; the check passes if no kit cell is
equal. Writes build/xor/<cell>.txt (the nearest kit cells by XOR area). A kit GDS without
cells, a kit cell without a prBoundary (it could not be aligned, so not compared), a GDS
without our cell, and our cell without a prBoundary or without shapes on one of the three
layers (nothing to compare) are errors, never a pass.

    python -m asdlib.signoff.xor_kit <cell> [--gds GDS]
"""
import argparse
import sys
import time
from dataclasses import dataclass, field
import klayout.db as kdb

from asdlib import BUILD
from asdlib.signoff import cell_gds, kit_gds
from asdlib.template import L_ACTIV, L_BOUNDARY, L_GATPOLY, L_METAL1

LAYERS = {"Activ": L_ACTIV, "GatPoly": L_GATPOLY, "Metal1": L_METAL1}
ORIENTS = {"R0": kdb.Trans.R0, "MY": kdb.Trans.M90, "MX": kdb.Trans.M0, "R180": kdb.Trans.R180}


@dataclass
class XorResult:
    cell: str
    equal: list = field(default_factory=list)      # (kit cell, orientation) with empty XORs
    nearest: list = field(default_factory=list)    # (area um2, kit cell, orientation), best first
    n_kit: int = 0
    seconds: float = 0.0

    @property
    def passed(self) -> bool:
        return not self.equal


def _cell_regions(ly: kdb.Layout, cell: kdb.Cell) -> dict[str, kdb.Region] | None:
    """Flattened, merged layer regions of `cell`, moved so its prBoundary starts at (0,0)."""
    bnd = kdb.Region(cell.begin_shapes_rec(ly.layer(*L_BOUNDARY))).bbox()
    if bnd.empty():
        return None
    move = kdb.Trans(-bnd.left, -bnd.bottom)
    out = {}
    for name, (l, d) in LAYERS.items():
        li = ly.find_layer(l, d)
        r = kdb.Region() if li is None else kdb.Region(cell.begin_shapes_rec(li))
        out[name] = r.merged().transformed(move)
    out["_box"] = bnd.transformed(move)
    return out


def _oriented(regs: dict, orient: str) -> dict:
    """`regs` turned by `orient` and re-aligned to its boundary's lower-left corner."""
    t = kdb.Trans(ORIENTS[orient], 0, 0)
    box = regs["_box"].transformed(t)
    t = kdb.Trans(-box.left, -box.bottom) * t
    out = {k: v.transformed(t) for k, v in regs.items() if k != "_box"}
    out["_box"] = regs["_box"].transformed(t)
    return out


def kit_regions(kit=None) -> dict[str, dict]:
    """{kit cell: (its regions, dbu)} of every cell of the kit GDS (default the kit's
    sg13g2_stdcell GDS); a cell without a prBoundary, or no cell at all, is an error."""
    kit = kit or kit_gds()
    ly = kdb.Layout()
    ly.read(str(kit))
    regs = {}
    for c in ly.each_cell():
        r = _cell_regions(ly, c)
        if r is None:
            raise ValueError(f"kit cell {c.name} in {kit} has no prBoundary {L_BOUNDARY}: "
                             f"it cannot be aligned and compared")
        regs[c.name] = (r, ly.dbu)
    if not regs:
        raise ValueError(f"{kit} holds no cell: nothing to compare against")
    return regs


def xor_against_kit(gds, cell: str | None = None, keep: int = 5, kit=None) -> XorResult:
    """XOR `cell` of `gds` against every cell of the kit GDS `kit` (default the kit's; see
    module doc)."""
    t0 = time.monotonic()
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(cell) if cell else ly.top_cell()
    if top is None:
        raise KeyError(f"{cell} not in {gds}")
    ours = _cell_regions(ly, top)
    if ours is None:
        raise ValueError(f"{top.name} has no prBoundary {L_BOUNDARY}")
    empty = [name for name in LAYERS if ours[name].is_empty()]
    if empty:
        raise ValueError(f"{top.name} in {gds} has no {', '.join(empty)} shapes: nothing to compare")
    kit = kit_regions(kit)
    res = XorResult(top.name, n_kit=len(kit))
    scores = []
    for orient in ORIENTS:
        o = _oriented(ours, orient)
        for kname, (k, kdbu) in kit.items():
            if abs(kdbu - ly.dbu) > 1e-12:
                raise ValueError("database units differ")
            area = 0
            for lname in LAYERS:
                area += (o[lname] ^ k[lname]).area()
            if area == 0:
                res.equal.append((kname, orient))
            scores.append((area * ly.dbu ** 2, kname, orient))
    scores.sort()
    res.nearest = scores[:keep]
    res.seconds = time.monotonic() - t0
    return res


def format_result(r: XorResult) -> str:
    head = (f"XOR {r.cell} vs {r.n_kit} kit cells x {len(ORIENTS)} orientations: "
            + ("PASS (no kit cell equal)" if r.passed else f"FAIL: equal to {r.equal}")
            + f" in {r.seconds:.2f} s")
    near = [f"  nearest: {k} {o} XOR area {a:.3f} um2" for a, k, o in r.nearest]
    return "\n".join([head] + near)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cell")
    ap.add_argument("--gds", help="layout (default build/gds/<cell>.gds)")
    a = ap.parse_args(argv)
    r = xor_against_kit(a.gds or cell_gds(a.cell), a.cell)
    text = format_result(r)
    out = BUILD / "xor" / f"{a.cell}.txt"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text + "\n")
    print(text)
    return 0 if r.passed else 1


if __name__ == "__main__":
    sys.exit(main())
