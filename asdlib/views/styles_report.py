"""docs/reports/styles.md: AND2 and XOR2 in each logic style (ASD-CMOS, ASDDL, DCVS-domino)
and the full adder's carry and sum (ASD-CMOS, ASDDL: the domino baseline has no full adder)
beside the kit's single-rail cells giving both rails, and the ratios to the domino set against
the source paper's 0.18 um multiplier result. Made from: the built GDS (width in sites), the
functional sign-off results build/char/func/<cell>.json (worst rise / fall on the extracted
layout at tt and ss), our Liberty build/lib (leakage, input capacitance), the kit's Liberty
(the kit pair's sites, worst arcs, leakage, input capacitance) and the energy-per-cycle bench
of asdlib.char.bench (build/char/energy/<cell>.json for our cells, kit_<function>.json for the
kit pair on the kit's CDL). A style's cell that is not in the Makefile's CELLS must be listed
as not signed off (docs/unmet.md): it is then a "not signed off" row with no ratio, and
the paragraph names the missing ratios; any other missing cell stops the report (NotBuiltError).

    python -m asdlib.views.styles_report <the Makefile's CELLS>      # writes the report
    python -m asdlib.views.styles_report --cells                     # the cells it compares
    python -m asdlib.views.styles_report --energy <cell> --out F     # one energy result
    python -m asdlib.views.styles_report --kit-energy <function> --out F
"""
import argparse
import json
import sys
from pathlib import Path

from asdlib import BUILD, ROOT
from asdlib import template as T
from asdlib.cells import CELLS
from asdlib.char import bench
from asdlib.char import config as K
from asdlib.char.netlist import default_netlist
from asdlib.corners import CI_CORNERS, CORNERS
from asdlib.unmet_cells import unbuilt
from asdlib.unmet import PAPER_RATIOS
from asdlib.views.datasheet import (FUNC_DIR, KIT_LIB_DIR, _lib, _width_sites, _worst, cell_arcs,
                                    cell_scalars, ours_lib)

OUT = ROOT / "docs" / "reports" / "styles.md"
ENERGY_DIR = BUILD / "char" / "energy"
PAPER = "../shared/seeds/000_9e0825e154f4d1fe.txt"
DOMINO = "DCVS-domino"
STYLES = ("ASD-CMOS", "ASDDL", DOMINO)
# per function: our cell in each style (the full adder has no DCVS-domino cell), the cell
# whose inputs and outputs the kit pair's energy bench takes (its dual-rail input waves), and
# the kit pair: each kit cell's pins on our rails or on a net between two kit cells (n1, n2;
# the pair's names are that cell's CellSpec.kit_equiv, the circuit synthesis maps the carry,
# the sum and their complements to)
FUNCTIONS = {
    "AND2": dict(cells=dict(zip(STYLES, ("asdc_and2_1", "asdd_and2_1", "dcvs_and2_1"))),
                 ref="asdc_and2_1",
                 kit=(("sg13g2_and2_1", {"A": "A_T", "B": "B_T", "X": "Y_T"}),
                      ("sg13g2_or2_1", {"A": "A_F", "B": "B_F", "X": "Y_F"}))),
    "XOR2": dict(cells=dict(zip(STYLES, ("asdc_xor2_1", "asdd_xor2_1", "dcvs_xor2_1"))),
                 ref="asdc_xor2_1",
                 kit=(("sg13g2_xor2_1", {"A": "A_T", "B": "B_T", "X": "Y_T"}),
                      ("sg13g2_xnor2_1", {"A": "A_T", "B": "B_T", "Y": "Y_F"}))),
    # carry = nand2(o21ai(A, B, C), nand2(A, B)); !carry = o21ai(A, B, a21o(A, B, C))
    "FACARRY": dict(cells={"ASD-CMOS": "asdc_facarry_1", "ASDDL": "asdd_facarry_1"},
                    ref="asdc_facarry_1",
                    kit=(("sg13g2_nand2_1", {"A": "A_T", "B": "B_T", "Y": "n1"}),
                         ("sg13g2_nand2_1", {"A": "n1", "B": "n2", "Y": "Y_T"}),
                         ("sg13g2_o21ai_1", {"A1": "A_T", "A2": "B_T", "B1": "C_T", "Y": "n2"}),
                         ("sg13g2_a21o_1", {"A1": "A_T", "A2": "B_T", "B1": "C_T", "X": "n3"}),
                         ("sg13g2_o21ai_1", {"A1": "A_T", "A2": "B_T", "B1": "n3", "Y": "Y_F"}))),
    # sum = xnor2(xnor2(A, B), C); !sum = xnor2(xor2(A, B), C)
    "FASUM": dict(cells={"ASD-CMOS": "asdc_fasum_1", "ASDDL": "asdd_fasum_1"},
                  ref="asdc_fasum_1",
                  kit=(("sg13g2_xnor2_1", {"A": "A_T", "B": "B_T", "Y": "n1"}),
                       ("sg13g2_xnor2_1", {"A": "n1", "B": "C_T", "Y": "Y_T"}),
                       ("sg13g2_xor2_1", {"A": "A_T", "B": "B_T", "X": "n2"}),
                       ("sg13g2_xnor2_1", {"A": "n2", "B": "C_T", "Y": "Y_F"}))),
}


class SourceError(ValueError):
    """A result the report reads is missing, inconsistent or failing."""


def style_cells() -> list[str]:
    return [c for f in FUNCTIONS.values() for c in f["cells"].values()]


def kit_pair(fn: str) -> tuple[str, ...]:
    return tuple(k for k, _ in FUNCTIONS[fn]["kit"])


# --- energy results (the bench of asdlib.char.bench, one ngspice run per corner) -----------
def energy(cell: str, corners=CI_CORNERS) -> dict:
    net = str(default_netlist(cell))
    return {c: bench.energy_per_cycle(cell, net, c) for c in corners}


def kit_energy(fn: str, corners=CI_CORNERS) -> dict:
    f = FUNCTIONS[fn]
    return {c: bench.kit_energy_per_cycle(f["ref"], f["kit"], c) for c in corners}


def _read_json(path: Path, corners, what: str) -> dict:
    if not path.is_file():
        raise SourceError(f"{path}: missing ({what})")
    d = json.loads(path.read_text())
    miss = [c for c in corners if c not in d]
    if miss:
        raise SourceError(f"{path}: no {what} at {', '.join(miss)}")
    return d


def _energy_of(path: Path, corners) -> dict:
    d = _read_json(path, corners, "energy per cycle")
    for c in corners:
        if not isinstance(d[c], (int, float)) or not d[c] > 0:
            raise SourceError(f"{path}: energy at {c} is {d[c]!r}, not a positive number")
    return d


# --- rows ---------------------------------------------------------------------------------
FUNC_KEYS = ("ok", "errors", "worst_rise", "worst_fall")      # read from each functional result
def our_row(cell: str, corners=CI_CORNERS, func_dir=FUNC_DIR, energy_dir=ENERGY_DIR) -> dict:
    spec = CELLS[cell]
    func = _read_json(Path(func_dir) / f"{cell}.json", corners, "functional result")
    row = dict(cell=cell, sites=_width_sites(cell), timing="functional", corners={})
    en = _energy_of(Path(energy_dir) / f"{cell}.json", corners)
    for c in corners:
        f = func[c]
        absent = [k for k in FUNC_KEYS if k not in f]
        if absent:
            raise SourceError(f"{Path(func_dir) / f'{cell}.json'}: no {', '.join(absent)} at {c}")
        if not f["ok"] or f["errors"]:
            raise SourceError(f"{cell}: functional check fails at {c}: {f['errors'][:1]}")
        if not 0 < f["worst_rise"] < f["worst_fall"]:
            raise SourceError(f"{cell}: worst rise {f['worst_rise']} not below worst fall "
                              f"{f['worst_fall']} at {c}, yet marked PASS")
        _, leak, caps = cell_scalars(_lib(ours_lib(c)), cell)
        data = [p for p in caps if p not in spec.extra_inputs]
        row["corners"][c] = dict(rise=f["worst_rise"] * 1e9, fall=f["worst_fall"] * 1e9, leak=leak,
                                 cap=max(caps[p] for p in data) * 1e3,
                                 clk_cap=caps["CLK"] * 1e3 if "CLK" in caps else None,
                                 energy=en[c])
    return row


def kit_row(fn: str, corners=CI_CORNERS, energy_dir=ENERGY_DIR) -> dict:
    kits = kit_pair(fn)
    en = _energy_of(Path(energy_dir) / f"kit_{fn.lower()}.json", corners)
    tt = _lib(KIT_LIB_DIR / CORNERS["tt"].kit_liberty)
    row = dict(cell=" + ".join(kits), timing="kit Liberty", corners={},
               sites=sum(round(cell_scalars(tt, k)[0] / (T.SITE_W * T.ROW_H)) for k in kits))
    for c in corners:
        lib = _lib(KIT_LIB_DIR / CORNERS[c].kit_liberty)
        arcs = [a for k in kits for a in cell_arcs(lib, k, K.FUNC_SLEW_NS, K.FUNC_LOAD_PF)]
        scal = [cell_scalars(lib, k) for k in kits]
        row["corners"][c] = dict(rise=_worst(a[2] for a in arcs), fall=_worst(a[3] for a in arcs),
                                 leak=sum(s[1] for s in scal),
                                 cap=max(v for s in scal for v in s[2].values()) * 1e3,
                                 clk_cap=None, energy=en[c])
    return row


NOT_SIGNED_OFF_ROW = "not signed off"
NO_CELL = "none"            # a style with no cell of the function (the domino full adder)
NO_CELL_ROW = "no cell of this function in this style (the baseline covers AND2 and XOR2)"


def domino_functions() -> list[str]:
    """The functions with a DCVS-domino cell: the ones the ratios to the domino cover."""
    return [fn for fn, f in FUNCTIONS.items() if DOMINO in f["cells"]]


def table(built, corners=CI_CORNERS, func_dir=FUNC_DIR, energy_dir=ENERGY_DIR,
          not_signed_off=None) -> dict:
    """{function: {style or "kit": row, or None for a cell listed as not signed off
    (not_signed_off, default asdlib.unmet_cells)}}; any other cell not built is an error."""
    have = [c for c in built if c in CELLS]
    out = {}
    for fn, f in FUNCTIONS.items():
        absent = unbuilt(f["cells"].values(), have, f"the styles report ({fn})", not_signed_off)
        rows = {s: (None if c in absent else our_row(c, corners, func_dir, energy_dir))
                for s, c in f["cells"].items()}
        rows.update({s: NO_CELL for s in STYLES if s not in f["cells"]})
        rows["kit"] = kit_row(fn, corners, energy_dir)
        out[fn] = rows
    return out


def ratios(rows: dict, style: str) -> dict | None:
    """style / DCVS-domino of sites, worst rise per corner and energy at tt; None when either
    cell is not signed off."""
    a, d = rows[style], rows[DOMINO]
    if a is None or d is None:
        return None
    r = dict(area=a["sites"] / d["sites"])
    for c in a["corners"]:
        r[f"rise_{c}"] = a["corners"][c]["rise"] / d["corners"][c]["rise"]
        r[f"fall_{c}"] = a["corners"][c]["fall"] / d["corners"][c]["fall"]
    r["energy"] = a["corners"]["tt"]["energy"] / d["corners"]["tt"]["energy"]
    # the domino's clock pin charged and discharged once per cycle: C_CLK VDD^2 (fF V^2 = fJ)
    clk = d["corners"]["tt"]["clk_cap"] * CORNERS["tt"].vdd ** 2
    r["energy_clk"] = a["corners"]["tt"]["energy"] / (d["corners"]["tt"]["energy"] + clk)
    return r


def _side(x: float, ref: float) -> str:
    return "below" if round(x, 2) < ref else "at" if round(x, 2) == ref else "above"


# --- report -------------------------------------------------------------------------------
def _pct(x):
    return f"{x * 100:.0f}%"


def render(tab: dict, corners=CI_CORNERS) -> str:
    L = ["# Logic styles: AND2, XOR2 and the full adder", "",
         "Generated by `asdlib/views/styles_report.py` (`make reports`): do not edit by hand.", "",
         "Our cells: width from the GDS; rise (evaluation) / fall (null) = the worst over every valid "
         "vector of the functional sign-off on the Magic-extracted layout (`build/char/func`, input "
         f"slew {K.FUNC_SLEW_NS} ns, {K.FUNC_LOAD_PF * 1000:g} fF per output rail, 50 %-50 %; a "
         "domino's rise is measured from its inputs with CLK already high, its fall from CLK "
         "falling); leakage and input capacitance from our Liberty of the corner (`lib/`, as `make views` writes it: "
         "cell_leakage_power; the largest data-pin capacitance, a domino's CLK pin given apart).",
         "Kit pair: the kit's single-rail cells giving both rails, sites from the kit's cell areas; "
         "rise / fall = the slowest cell_rise / cell_fall of any arc of either cell in the kit's "
         f"Liberty of the corner, interpolated at {K.FUNC_SLEW_NS} ns, {K.FUNC_LOAD_PF * 1000:g} fF "
         "(the kit's timing, not an ngspice bench; both edges of a single-rail cell are "
         "evaluations). The kit's carry and sum are two cells deep (the nets n1, n2, n3 below): "
         "their row gives the slowest arc of one of those cells, not the two-cell path, which "
         "this report does not time. Leakage = the kit cells' Liberty leakage summed; input "
         "capacitance = the largest pin capacitance in the kit's Liberty.",
         f"Energy per cycle (`asdlib.char.bench`, the sizing sweep's bench): one evaluate + null "
         f"cycle per valid vector at {K.ENERGY_FREQ_MHZ:g} MHz (inputs valid for the first half, "
         f"null for the second; a domino's CLK rises at the cycle start and falls at its half, its "
         f"inputs following CLK by the functional check's lead), {K.FUNC_LOAD_PF * 1000:g} fF per "
         "output rail, the charge from VDD times VDD averaged over the vectors; the input "
         "sources' charge (and so a domino's clock load) is not counted. In each cycle exactly "
         "one of our output rails rises and falls. The kit pair runs on the kit's CDL (schematic "
         "netlist, no layout parasitics) under the same input rail waveforms and loads: "
         + "; ".join(f"{fn}: " + ", ".join(f"{k}(" + ", ".join(f"{kp}={p}" for kp, p in pins.items())
                                            + ")" for k, pins in f["kit"])
                     for fn, f in FUNCTIONS.items())
         + ". With null = all rails low the and2 / or2 pair behaves as a dual-rail gate (one output "
         "rises and falls per cycle); the xnor2 output is high at null, so the xor2 / xnor2 pair "
         "makes two output rises and two falls in the cycles where A xor B = 1 and none in the "
         "others: one rise and one fall per cycle on average. The kit's full-adder circuits "
         "(single-rail: each rail's net computed from the true input rails alone) switch their "
         "inner nets too, and the sum's outputs are not null at null.", "",
         "| function | style | cell | sites | " + " | ".join(
             f"{c} rise / fall ns" for c in corners) + " | timing from | " + " | ".join(
             f"{c} leakage pW" for c in corners) + " | input cap fF (CLK) | " + " | ".join(
             f"{c} energy fJ" for c in corners) + " |",
         "|---|---|---|---|" + "---|" * (3 * len(corners) + 2)]
    for fn, rows in tab.items():
        for style in (*STYLES, "kit"):
            r = rows[style]
            name = "kit pair" if style == "kit" else style
            if r is NO_CELL:
                L.append(f"| {fn} | {name} | - | {NO_CELL_ROW} | "
                         + " | ".join("-" for _ in range(3 * len(corners) + 2)) + " |")
                continue
            if r is None:
                L.append(f"| {fn} | {name} | {FUNCTIONS[fn]['cells'][style]} | {NOT_SIGNED_OFF_ROW} | "
                         + " | ".join("-" for _ in range(3 * len(corners) + 2)) + " |")
                continue
            d = r["corners"]
            clk = d[corners[0]]["clk_cap"]
            L.append(f"| {fn} | {name} | {r['cell']} | {r['sites']} | "
                     + " | ".join(f"{d[c]['rise']:.4f} / {d[c]['fall']:.4f}" for c in corners)
                     + f" | {r['timing']} | " + " | ".join(f"{d[c]['leak']:.1f}" for c in corners)
                     + f" | {d[corners[0]]['cap']:.2f}" + (f" ({clk:.2f})" if clk is not None else "")
                     + " | " + " | ".join(f"{d[c]['energy']:.2f}" for c in corners) + " |")
    L += ["", f"Input capacitance at {corners[0]}.", "", "## Against DCVS-domino", "",
          "Ratios to the domino cell of the same function (sites; worst rise and fall; energy "
          "per cycle at tt, and with the domino's CLK load C_CLK x VDD^2 added to its energy), "
          "for the functions the baseline has (" + ", ".join(domino_functions()) + ").", "",
          "| function | style | area | " + " | ".join(f"{c} rise | {c} fall" for c in corners)
          + " | tt energy | tt energy, CLK counted |",
          "|---|---|---|" + "---|---|" * len(corners) + "---|---|"]
    got, no_ratio = {}, []
    for fn, rows in tab.items():
        if fn not in domino_functions():
            continue
        for style in STYLES[:2]:
            r = ratios(rows, style)
            if r is None:
                missing = [FUNCTIONS[fn]["cells"][s] for s in (style, DOMINO) if rows[s] is None]
                no_ratio.append((fn, style, missing))
                L.append(f"| {fn} | {style} | {NOT_SIGNED_OFF_ROW}: {', '.join(missing)} |"
                         + " - |" * (2 * len(corners) + 2))
                continue
            got.setdefault(style, []).append((fn, r))
            L.append(f"| {fn} | {style} | {_pct(r['area'])} | " + " | ".join(
                f"{_pct(r[f'rise_{c}'])} | {_pct(r[f'fall_{c}'])}" for c in corners)
                + f" | {_pct(r['energy'])} | {_pct(r['energy_clk'])} |")
    L += ["", paper_paragraph(got, corners, no_ratio), ""]
    return "\n".join(L)


def paper_paragraph(got: dict, corners, no_ratio=()) -> str:
    """The comparison with the paper's 0.18 um multiplier, from the measured ratios; no_ratio:
    (function, style, [cells not signed off]) of each ratio that could not be measured."""
    s = (f"The paper (`{PAPER}`) reports, for a signed 16-bit multiplier in 0.18 um, ASDDL at "
         f"{_pct(PAPER_RATIOS['ASDDL']['area'])} and ASD-CMOS at {_pct(PAPER_RATIOS['ASD-CMOS']['area'])} "
         f"of DCVS-domino's area, {_pct(PAPER_RATIOS['ASDDL']['delay'])} / "
         f"{_pct(PAPER_RATIOS['ASD-CMOS']['delay'])} of its delay and "
         f"{_pct(PAPER_RATIOS['ASDDL']['power'])} / {_pct(PAPER_RATIOS['ASD-CMOS']['power'])} of its "
         "power; those are whole-block numbers (wiring, and the domino's clock tree, included), "
         "ours are single cells. ")
    parts = []
    for style in STYLES[:2]:
        for fn, r in got.get(style, []):
            p = PAPER_RATIOS[style]
            parts.append(
                f"{style} {fn}: area {_pct(r['area'])} ({_side(r['area'], p['area'])} the paper's "
                f"{_pct(p['area'])}), evaluation delay " + ", ".join(
                    f"{_pct(r[f'rise_{c}'])} at {c}" for c in corners)
                + f" ({_side(r[f'rise_{corners[0]}'], p['delay'])} the paper's {_pct(p['delay'])} at "
                f"{corners[0]}), energy per cycle {_pct(r['energy'])} at tt, "
                f"{_pct(r['energy_clk'])} with the domino's CLK load counted (paper's power "
                f"{_pct(p['power'])})")
    missing = ("" if not no_ratio else " No ratio for " + "; ".join(
        f"{style} {fn} ({', '.join(cells)} not signed off)" for fn, style, cells in no_ratio)
        + ": listed in docs/unmet.md.")
    if not parts:
        return s + "No ratio is measured: both cells of each pair are needed." + missing
    return s + "Measured here: " + "; ".join(parts) + ". The CLK load is C_CLK x VDD^2 per " \
        "cycle from the domino's Liberty CLK capacitance (the clock driver's energy, which the " \
        "bench's ideal sources do not count)." + missing


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("built", nargs="*", help="the Makefile's CELLS")
    ap.add_argument("--cells", action="store_true", help="print the cells the report compares")
    ap.add_argument("--energy", help="write one cell's energy per cycle (tt, ss) to --out")
    ap.add_argument("--kit-energy", choices=sorted(FUNCTIONS), help="the kit pair's, to --out")
    ap.add_argument("--out", help="result file (with --energy / --kit-energy) or report")
    a = ap.parse_args(argv)
    if a.cells:
        print(" ".join(style_cells()))
        return 0
    if a.energy or a.kit_energy:
        res = energy(a.energy) if a.energy else kit_energy(a.kit_energy)
        Path(a.out).parent.mkdir(parents=True, exist_ok=True)
        Path(a.out).write_text(json.dumps(res, indent=1) + "\n")
        print(f"{a.energy or a.kit_energy}: " + ", ".join(f"{c} {e:.2f} fJ" for c, e in res.items()))
        return 0
    out = Path(a.out) if a.out else OUT
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(render(table(a.built)))
    print(f"wrote {out.relative_to(ROOT) if out.is_relative_to(ROOT) else out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
