"""Writes a cell's xschem schematic and symbol (cells/<cell>/<cell>.sch, .sym) from its
BDD-derived transistor network (asdlib.networks) and the committed sizing table: the kit's
sg13_lv_nmos / sg13_lv_pmos symbols, each terminal on a net label, pins in CellSpec order.
The committed schematic is the source of truth for LVS; `check` tells whether it is still
exactly what this writer makes (`python -m asdlib.schematic write|check <cell> ...`)."""
import argparse
import sys

from asdlib import ROOT
from asdlib.cells import CELLS
from asdlib.networks import cell_devices
from asdlib.sizing import load as load_sizing

XSCHEM_HEADER = "v {xschem version=3.4.7 file_version=1.2}"
PITCH_X = 240


def schematic(cell: str) -> str:
    spec, sizes = CELLS[cell], load_sizing(cell)
    devs = cell_devices(cell)
    missing = sorted({d.name for d in devs} ^ set(sizes))
    if missing:
        raise ValueError(f"{cell}: sizing table and derived network differ in {missing}")
    order = sorted(devs, key=lambda d: (d.type != "pmos", devs.index(d)))
    per_row = max(sum(d.type == "pmos" for d in devs), sum(d.type == "nmos" for d in devs))
    L = [XSCHEM_HEADER, "G {}", "K {}", "V {}", "S {}", "E {}"]
    lab = 0

    def pinlab(x, y, rot, net):
        nonlocal lab
        lab += 1
        return f"C {{devices/lab_pin.sym}} {x} {y} {rot} 0 {{name=l{lab} sig_type=std_logic lab={net}}}"

    col = {"pmos": 0, "nmos": 0}
    for d in order:
        z = sizes[d.name]
        x = (col[d.type] % per_row) * PITCH_X
        col[d.type] += 1
        y = -200 if d.type == "pmos" else 200
        top, bot = (d.drain, d.source) if d.type == "nmos" else (d.source, d.drain)  # nmos D top
        L.append(f"C {{sg13g2_pr/sg13_lv_{d.type}.sym}} {x} {y} 0 0 {{name={d.name}\n"
                 f"l={z.l:.2f}u\nw={z.w:.2f}u\nng={z.nf}\nm=1\nmodel=sg13_lv_{d.type}\nspiceprefix=X\n}}")
        for px, py, qx, rot, net in ((x + 20, y - 30, x + 70, 2, top), (x + 20, y + 30, x + 70, 2, bot),
                                     (x + 20, y, x + 70, 2, d.bulk), (x - 20, y, x - 60, 0, d.gate)):
            L.append(f"N {px} {py} {qx} {py} {{lab={net}}}")
            L.append(pinlab(qx, py, rot, net))
    for k, p in enumerate(spec.ports):
        kind = "ipin" if p in spec.input_pins else "opin" if p in spec.output_pins else "iopin"
        L.append(f"C {{devices/{kind}.sym}} -300 {-300 + 40 * k} 0 0 {{name=p{k + 1} lab={p} sim_pinnumber={k + 1}}}")
    return "\n".join(L) + "\n"


def symbol(cell: str) -> str:
    """Inputs left, outputs right, supplies top and bottom; pin numbers in port order."""
    spec = CELLS[cell]
    h = max(80, 20 * len(spec.input_pins))
    S = [XSCHEM_HEADER, "G {}",
         'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}', "V {}", "S {}", "E {}",
         f"B 4 -60 -{h} 60 {h} {{}}", "T {@symname} -45 -10 0 0 0.25 0.25 {}", f"T {{@name}} -60 -{h + 20} 0 0 0.2 0.2 {{}}"]
    li = lo = 0
    for k, p in enumerate(spec.ports):
        if p in spec.input_pins:
            y = -h + 20 + 40 * li
            li += 1
            S += [f"L 4 -80 {y} -60 {y} {{}}", f"B 5 -82.5 {y - 2.5} -77.5 {y + 2.5} {{name={p} dir=in sim_pinnumber={k + 1}}}",
                  f"T {{{p}}} -55 {y - 6} 0 0 0.15 0.15 {{}}"]
        elif p in spec.output_pins:
            y = -20 + 40 * lo
            lo += 1
            S += [f"L 4 60 {y} 80 {y} {{}}", f"B 5 77.5 {y - 2.5} 82.5 {y + 2.5} {{name={p} dir=out sim_pinnumber={k + 1}}}",
                  f"T {{{p}}} 55 {y - 6} 0 1 0.15 0.15 {{}}"]
        else:
            y, y0 = (-h - 20, -h) if p == "VDD" else (h + 20, h)
            S += [f"L 4 0 {y} 0 {y0} {{}}", f"B 5 -2.5 {y - 2.5} 2.5 {y + 2.5} {{name={p} dir=inout sim_pinnumber={k + 1}}}",
                  f"T {{{p}}} 5 {y0 + (2 if p == 'VDD' else -14)} 0 0 0.15 0.15 {{}}"]
    return "\n".join(S) + "\n"


def paths(cell: str):
    d = ROOT / "cells" / cell
    return d / f"{cell}.sch", d / f"{cell}.sym"


def stale(cell: str, sch=None, sym=None) -> list[str]:
    """Files (default: the committed ones) that differ from what the writer makes now."""
    d_sch, d_sym = paths(cell)
    out = []
    for p, text in ((sch or d_sch, schematic(cell)), (sym or d_sym, symbol(cell))):
        if not p.exists() or p.read_text() != text:
            out.append(str(p))
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("action", choices=("write", "check"))
    ap.add_argument("cells", nargs="+", choices=sorted(CELLS))
    a = ap.parse_args(argv)
    bad = 0
    for cell in a.cells:
        if a.action == "write":
            sch, sym = paths(cell)
            for p, text in ((sch, schematic(cell)), (sym, symbol(cell))):
                p.parent.mkdir(parents=True, exist_ok=True)
                p.write_text(text)
                print(f"wrote {p.relative_to(ROOT)}")
            continue
        for p in stale(cell):
            print(f"{p} is not what the network writer makes")
            bad += 1
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
