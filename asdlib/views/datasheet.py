"""One-page datasheet per cell, docs/datasheets/<cell>.md, made from: the cell's GDS (width),
our Liberty files at tt and ss (build/lib, as freshly characterised) (delays, transitions, leakage, pin capacitance), the
functional sign-off results (build/char/func/<cell>.json: worst rise/fall over every valid
vector), and the kit's own Liberty files for the nearest kit cells giving both rails
(asdlib.cells CellSpec.kit_equiv). Kit and ours are read at the same (slew, load) point.
The layout picture is build/png/<cell>.png, made at build time and not committed. A figure a
section prints (RESET to null, hold, glitch) missing at a corner stops the datasheet with an
error naming the cell, the figure and the corner: no section is printed with corners left out."""
import argparse
import json
import sys
from pathlib import Path

from asdlib import BUILD, ROOT
from asdlib import template as T
from asdlib.kit import stdcell_ref
from asdlib.cells import CELLS
from asdlib.corners import CI_CORNERS, CORNERS
from asdlib.char import config as K
from asdlib.char import functional
from asdlib.char import libread
from asdlib.char.area import cell_area
from asdlib.networks import null_inputs, pair_input, stage_specs
from asdlib.unmet import WIDTH_MAX

KIT_LIB_DIR = stdcell_ref() / "lib"
FUNC_DIR = functional.RESULTS_DIR
OUT_DIR = ROOT / "docs" / "datasheets"
SLEW, LOAD = K.SLEWS_NS[K.MID], K.LOADS_PF[K.MID]      # the comparison point

_lib_cache: dict[Path, libread.Group] = {}


def _lib(path: Path) -> libread.Group:
    if path not in _lib_cache:
        _lib_cache[path] = libread.read(path)
    return _lib_cache[path]


def _interp(xs, v):
    """Index pair and weight for linear interpolation (clamped to the table)."""
    if v <= xs[0]:
        return 0, 0, 0.0
    for i in range(len(xs) - 1):
        if v <= xs[i + 1]:
            return i, i + 1, (v - xs[i]) / (xs[i + 1] - xs[i])
    return len(xs) - 1, len(xs) - 1, 0.0


def lookup(tab, slew: float, load: float) -> float:
    """Bilinear value of a Liberty table (index_1 slew, index_2 load) at (slew, load)."""
    i1, i2, rows = tab
    a0, a1, wa = _interp(i1, slew)
    b0, b1, wb = _interp(i2, load)
    top = rows[a0][b0] * (1 - wb) + rows[a0][b1] * wb
    bot = rows[a1][b0] * (1 - wb) + rows[a1][b1] * wb
    return top * (1 - wa) + bot * wa


def cell_arcs(lib, cell: str, slew: float = SLEW, load: float = LOAD):
    """[(related, out, rise ns, fall ns)] of every timing arc of a cell at (slew ns, load pF),
    by default the comparison point."""
    c = lib.find("cell", cell)[0]
    arcs = []
    for p in c.find("pin"):
        for t in p.find("timing"):
            rel = t.attrs["related_pin"]
            # an arc that only evaluates (combinational_rise: a dynamic cell's, a domino's
            # inputs', an RREG's input rail's) has a rise only (None for the fall); an RREG's
            # RESET arc has both (rising nulls, falling re-evaluates); timing checks (setup,
            # hold: no cell_rise / cell_fall) are not delay arcs
            r, f = (lookup(libread.table(lib, cell, p.args[0], rel, k), slew, load)
                    if t.find(k) else None for k in ("cell_rise", "cell_fall"))
            if r is not None or f is not None:
                arcs.append((rel, p.args[0], r, f))
    return arcs


def _worst(vals):
    vals = [v for v in vals if v is not None]
    return max(vals) if vals else None


def cell_scalars(lib, cell: str):
    """(area um2, leakage pW, {input pin: capacitance pF})."""
    c = lib.find("cell", cell)[0]
    area = float(c.attrs["area"])
    leak = float(c.attrs["cell_leakage_power"])
    caps = {p.args[0]: float(p.attrs["capacitance"]) for p in c.find("pin")
            if p.attrs.get("direction") == "input"}
    return area, leak, caps


def ours_lib(corner: str) -> Path:
    return BUILD / "lib" / f"{CORNERS[corner].liberty_name}.lib"


def _width_sites(cell: str) -> int:
    return cell_area(cell)[0]


def summary(cell: str, corners=CI_CORNERS, func_dirs=(FUNC_DIR,)) -> dict:
    """Every number the datasheet prints, per corner, ours and kit. Functional results are
    read from the first of func_dirs holding <cell>.json with the corner."""
    spec = CELLS[cell]
    func = {}
    for d in reversed(func_dirs):
        f = Path(d) / f"{cell}.json"
        if f.exists():
            func.update(json.loads(f.read_text()))
    kit_tt = _lib(KIT_LIB_DIR / CORNERS["tt"].kit_liberty)
    kit_lef_sites = [(k, round(cell_scalars(kit_tt, k)[0] / (T.SITE_W * T.ROW_H))) for k in spec.kit_equiv]
    out = {"cell": cell, "sites": _width_sites(cell), "kit_sites": kit_lef_sites, "corners": {}}
    for c in corners:
        if c not in func:
            raise FileNotFoundError(f"{cell}: no functional result at corner {c} in {func_dirs}")
        lib = _lib(ours_lib(c))
        arcs = cell_arcs(lib, cell)
        area, leak, caps = cell_scalars(lib, cell)
        kit = {"arcs": [], "leak": 0.0, "caps": {}}
        for k in spec.kit_equiv:
            klib = _lib(KIT_LIB_DIR / CORNERS[c].kit_liberty)
            kit["arcs"] += [(k, *a) for a in cell_arcs(klib, k)]
            _, kl, kc = cell_scalars(klib, k)
            kit["leak"] += kl
            kit["caps"].update({f"{k}/{p}": v for p, v in kc.items()})
        out["corners"][c] = {
            "func_worst_rise": func[c]["worst_rise"], "func_worst_fall": func[c]["worst_fall"],
            "func_ok": func[c]["ok"], "reset_to_null": func[c].get("reset_to_null"),
            "hold_ns": func[c].get("hold_ns"), "glitch": func[c].get("glitch"),
            "rise": _worst(a[2] for a in arcs), "fall": _worst(a[3] for a in arcs),
            "arcs": arcs, "leak": leak, "caps": caps, "area": area,
            "kit_worst": _worst(v for a in kit["arcs"] for v in (a[3], a[4])), "kit": kit}
    return out


class MissingResult(KeyError):
    """A figure the datasheet prints is absent from the cell's functional results."""


def _per_corner(s: dict, key: str) -> dict:
    """{corner: s's functional figure `key`} at every corner; MissingResult naming the cell,
    the figure and the corners without it (a section is never printed with corners left out)."""
    absent = [c for c, d in s["corners"].items() if d.get(key) is None]
    if absent:
        raise MissingResult(f"{s['cell']}: no {key} at {', '.join(absent)} in its functional "
                            f"results ({FUNC_DIR}): `make char` writes them")
    return {c: d[key] for c, d in s["corners"].items()}


def _hold_text(s: dict) -> str:
    """The hold and glitch numbers of a dynamic cell, per corner."""
    hold, glitch = _per_corner(s, "hold_ns"), _per_corner(s, "glitch")
    return (f"window {K.HOLD_WINDOW_NS:g} ns, required {K.HOLD_MIN_NS:g} ns): "
            + ", ".join(f"{c} {h:.1f} ns" for c, h in hold.items())
            + (" (the window's length: no loss within it)" if all(
                h >= K.HOLD_WINDOW_NS for h in hold.values()) else "")
            + ". Worst low-rail level (charge "
            f"sharing, limit {K.FUNC_LOW} VDD): "
            + ", ".join(f"{c} {g:.4f} VDD" for c, g in glitch.items()) + ".")


def render(s: dict) -> str:
    spec = CELLS[s["cell"]]
    kit_total = sum(n for _, n in s["kit_sites"])
    L = [f"# {s['cell']}", "",
         f"{spec.description}. Style `{spec.style}` (paper: `../shared/seeds/000_9e0825e154f4d1fe.txt`).",
         "Encoding: logic 0 = {T,F} = {0,1}, logic 1 = {1,0}, null = {0,0}; {1,1} is illegal.", "",
         "## Function"]
    ins = ", ".join(spec.inputs)
    L += ["| " + " | ".join(spec.inputs) + " | " + " | ".join(spec.outputs) + " |",
          "|" + "---|" * (len(spec.inputs) + len(spec.outputs))]
    for vin, vout in spec.valid_vectors():
        L.append("| " + " | ".join(str(vin[i]) for i in spec.inputs) + " | "
                 + " | ".join(str(vout[o]) for o in spec.outputs) + " |")
    if spec.reset == "hold":
        L += ["", f"The table is the value Y takes when {ins} turns valid with RESET = 0; Y then "
              f"holds it while {ins} returns to null, until RESET rises. RESET = 1 gives null. "
              "RESET rising -> output null, measured on the extracted layout (stated limit "
              f"{K.RESET_NULL_MAX_NS} ns): "
              + ", ".join(f"{c} {v * 1e9:.4f} ns" for c, v in _per_corner(s, "reset_to_null").items())
              + ". Worst fall = that RESET-driven null edge. RESET falling while "
              f"{ins} is still valid re-evaluates: the output rail the table gives rises again "
              "(the RESET row's rise in the arcs table below). Liberty times the RREG as the "
              f"stage it is while evaluating ({ins} -> Y: rise only; RESET -> Y: negative unate, "
              "both edges; no latch group), so plain STA runs paths through it; its hold while "
              f"{ins} is null is in the Verilog model."]
        if spec.style == "asdd":
            L += ["Dynamic latch (ASDDL): per rail the latch node X is precharged by a series "
                  "PMOS pair on the input's rail and the output's (it charges only once both are "
                  "low, after RESET cleared the output), pulled down by the input's rail; there "
                  "is no hold NMOS: while the output holds and the input is null, X floats low "
                  "and keeps its charge. The ASDDL pair on the input's two rails is not used: it "
                  "would precharge X whenever the input returns to null, exactly when the RREG "
                  "must hold. No keeper. Value held while the input is null (extracted "
                  "layout; " + _hold_text(s)]
    elif spec.convert == "s2d":
        L += ["", f"{ins} is single-rail (never null): set it while RESET = 1 and hold it while "
              "RESET = 0. RESET falling evaluates (the output rail the table gives rises), "
              "RESET rising returns the output to null: both of its edges are RESET's."]
    elif spec.convert == "d2s":
        L += ["", f"{', '.join(spec.output_pins)} are single-rail: {ins} null gives "
              + " = ".join(spec.output_pins) + " = 0; V = 1 marks a valid input (completion), "
              "and Y is the value while V = 1. They rise only on evaluation."]
    elif spec.style == "asdd" and spec.stages:
        st = stage_specs(spec)
        pairs = "; ".join(f"stage {s.outputs[0]} = {' ^ '.join(s.inputs)}: "
                          + ", ".join(f"{p}: {pair_input(s, p)}" for p in s.output_pins) for s in st)
        nul = ", ".join(f"{p} by {' or '.join(null_inputs(spec, p))}" for p in spec.output_pins)
        L += ["", f"Dynamic (ASDDL), {len(st)} stages in series inside the cell, each an "
              f"{spec.stages[0][0]} (its precharge pairs rotating over the stage's own inputs: "
              f"{pairs}). An inner stage's output is a rail pair inside the cell. A rail returns "
              f"to null when its pair input does; paired on the inner stage's output, it does "
              f"when that output does, which depends on its value ({nul}: the Liberty fall "
              "tables are over the side states in which it does). While a rail's pair input is "
              "valid and its NMOS network is off, its node X floats and keeps its charge.",
              "No keeper. Evaluated value held (every valid vector, after every other vector, "
              "extracted layout; " + _hold_text(s)]
    elif spec.style == "asdd":
        pairs = ", ".join(f"{p}: {pair_input(spec, p)}" for p in spec.output_pins)
        rotate = ("the pairs rotate over the inputs so that no input carries both: the paper "
                  "notes the wiring load the pair inputs carry" if len(spec.inputs) > 1 else
                  "one input: it carries both pairs")
        L += ["", "Dynamic (ASDDL): each output rail's node X is precharged by a series PMOS pair "
              f"on one input's two rails ({pairs}; {rotate}). A rail "
              "returns to null when its pair input does; while that input is valid and the NMOS "
              "network is off, X floats and keeps its charge, so "
              + ("a rail that evaluated holds when the other inputs return to null first"
                 if len(spec.inputs) > 1 else "the rail whose NMOS is off stays at its precharge")
              + ". The BDD root of each rail is its pair "
              "input, kept unreduced, so the network is off whenever the pair input is null and "
              "never fights the precharge.",
              "No keeper. Evaluated value held (every valid vector, after every other vector, "
              "extracted layout; " + _hold_text(s)]
    elif spec.style == "dcvs":
        L += ["", "DCVS-domino, the baseline the paper compares ASDDL / ASD-CMOS with (not meant "
              "for ASD designs): CLK low precharges each rail's node X through a clocked PMOS "
              "(every output null whatever the inputs hold); CLK high evaluates, the BDD NMOS "
              "network standing on a clocked NMOS foot. With CLK high a rail that evaluated "
              "holds when its inputs return to null; only CLK falling nulls it. Liberty: CLK is "
              "a clock pin, its arcs rising_edge (evaluation) and falling_edge (null); the "
              "input arcs evaluate only (combinational_rise). Functional: CLK rises with the "
              "inputs null, they go valid (rise measured from them), CLK falls (fall measured "
              "from CLK), they return to null."]
    else:
        L += ["", f"All of {ins} null gives every output null. The output rails rise only on evaluation."]
    if spec.reset == "null":
        L += ["RESET = 1 gives every output null whatever the inputs hold; RESET = 0 passes the "
              "function. RESET rising (inputs valid) -> output null, measured on the extracted "
              "layout (stated limit " f"{K.RESET_NULL_MAX_NS} ns): "
              + ", ".join(f"{c} {v * 1e9:.4f} ns" for c, v in _per_corner(s, "reset_to_null").items())
              + "."]
    L += ["",
          "## Pins",
          f"inputs {', '.join(spec.input_pins)}; outputs {', '.join(spec.output_pins)}; supplies VDD, VSS.", "",
          "## Size",
          f"{s['sites']} sites ({s['sites'] * T.SITE_W:.2f} x {T.ROW_H} um); kit cells giving both rails: "
          + " + ".join(f"{k} ({n})" for k, n in s["kit_sites"])
          + f" = {kit_total} sites; ratio {s['sites'] / kit_total:.2f} (target <= {WIDTH_MAX:.2f}).", "",
          f"## Timing and power (extracted layout; Liberty at input slew {SLEW} ns, load {LOAD * 1000:g} fF)",
          "| corner | worst rise (evaluation) ns | worst fall (null) ns | rise/fall | kit pair worst ns | rise / kit | "
          "leakage pW (kit pair) | input cap fF (kit max) | functional worst rise / fall ns |",
          "|---|---|---|---|---|---|---|---|---|"]
    for c, d in s["corners"].items():
        cn = CORNERS[c]
        L.append(f"| {c} {cn.vdd:.2f} V {cn.temp:g} C | {d['rise']:.4f} | {d['fall']:.4f} | "
                 f"{d['rise'] / d['fall']:.2f} | {d['kit_worst']:.4f} | {d['rise'] / d['kit_worst']:.2f} | "
                 f"{d['leak']:.1f} ({d['kit']['leak']:.1f}) | {max(d['caps'].values()) * 1000:.2f} "
                 f"({max(d['kit']['caps'].values()) * 1000:.2f}) | "
                 f"{d['func_worst_rise'] * 1e9:.4f} / {d['func_worst_fall'] * 1e9:.4f} |")
    L += ["", "Kit pair worst = the slowest edge of any arc of " + " + ".join(spec.kit_equiv)
          + " (single-rail cells evaluate on both edges). "
          "Functional = every valid vector from null, load 10 fF, slew 0.1 ns, 50 %-50 %. "
          "Liberty values (worst rise / fall, arcs): each the worst over the arc's sensitising "
          "states of the other inputs (valid, or still or already null). Input cap = Liberty's "
          "`capacitance`: the charge a pin draws over its own edge / VDD, the larger of its "
          "rise and fall, the largest over its arcs' states. Leakage = the mean "
          "over the input states of the VDD power in the DC state each transition reaches, "
          "storage nodes held at the rail they hold.",
          "", "### Arcs (tt)", "| from | to | rise ns | fall ns |", "|---|---|---|---|"]
    for rel, out, r, f in s["corners"]["tt"]["arcs"]:
        L.append(f"| {rel} | {out} | " + " | ".join("-" if v is None else f"{v:.4f}" for v in (r, f)) + " |")
    L += ["", "## Layout", f"`build/png/{s['cell']}.png` (made by `make datasheets`, not committed).", ""]
    return "\n".join(L)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cells", nargs="+", choices=sorted(CELLS))
    a = ap.parse_args(argv)
    for cell in a.cells:
        out = OUT_DIR / f"{cell}.md"
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(render(summary(cell)))
        print(f"datasheet {cell} -> {out.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
