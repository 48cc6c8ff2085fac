"""Writes lib/whetra_asd.v: a behavioural dual-rail Verilog model of every cell.

From asdlib.cells (function, pins) and the tt Liberty file (specify delays: the table value at
the middle index, rise from cell_rise, fall from cell_fall). Model: null in -> null out,
any {1,1} or unknown input -> x on both output rails, valid in -> the right rails (with the
early evaluation of the monotone rail networks, see asdlib.char.dualrail); an RREG keeps its
valid value while its input is null, until RESET (Liberty times it as the stage it is while
evaluating: this model is where the hold is); a dynamic (ASDDL) cell's rail is null while
its precharge pair input is null, rises where the valid inputs decide it, and otherwise keeps
its value (the dynamic node holds its charge); a DCVS-domino cell likewise, its rails null
while CLK is low. A converter's single-rail pins carry plain levels (an s2d's input is never
null; a d2s's outputs are 0 while its input is null).
CLI: python -m asdlib.views.verilog [CELL ...] [--lib PATH] [--out PATH]   (CELLS: the Makefile's)
"""
import argparse
import sys
from pathlib import Path

from asdlib import ROOT
from asdlib.cells import CELLS
from asdlib.corners import CORNERS, LIB_NAME
from asdlib.char import config as K
from asdlib.char import libread
from asdlib.char.dualrail import all_states, forced, out_levels, rail_levels
from asdlib.networks import pair_input, stage_specs

DEFAULT_LIB = ROOT / "lib" / f"{CORNERS['tt'].liberty_name}.lib"
DEFAULT_OUT = ROOT / "lib" / f"{LIB_NAME}.v"


def specify_delays(lib, cell) -> list[tuple[str, str, float, float]]:
    """[(input pin, output pin, rise ns, fall ns)] from the Liberty arcs of the cell."""
    out = []
    c = lib.find("cell", cell)
    if not c:
        raise KeyError(f"Liberty has no cell {cell}")
    for pin in c[0].find("pin"):
        for t in pin.find("timing"):
            rel = t.attrs["related_pin"]
            kinds = [k for k in ("cell_rise", "cell_fall") if t.find(k)]
            # an arc that only evaluates (combinational_rise: a dynamic cell's, a domino's
            # inputs', an RREG's input rail's) has only a rise table: the missing edge takes
            # the one the arc has (an RREG's RESET arc has both: rising nulls, falling
            # re-evaluates with the input valid)
            r, f = (libread.table(lib, cell, pin.args[0], rel, kinds[0] if k not in kinds else k)
                    [2][K.MID][K.MID] for k in ("cell_rise", "cell_fall"))
            out.append((rel, pin.args[0], r, f))
    # a domino's CLK arcs are two groups (rising_edge: rise, falling_edge: fall): one path
    merged = {}
    for rel, o, r, f in out:
        merged[(rel, o)] = (merged[(rel, o)][0], f) if (rel, o) in merged else (r, f)
    return [(rel, o, r, f) for (rel, o), (r, f) in merged.items()]


def _head(cell: str, ins, outs) -> list[str]:
    """A model's opening lines: the module and its port directions."""
    return (["`celldefine", f"module {cell} ({', '.join(ins + outs)});"]
            + [f"  input {p};" for p in ins] + [f"  output {p};" for p in outs])


def _specify(delays) -> list[str]:
    """The specify block of the Liberty arcs, and the module's end."""
    return (["  specify"] + [f"    ({rel} => {out}) = ({r:.4f}, {f:.4f});" for rel, out, r, f in delays]
            + ["  endspecify", "endmodule", "`endcelldefine", ""])


def _tail(outs, delays) -> list[str]:
    """Each output pin assigned from the state vector y (first pin = top bit), then specify."""
    n = len(outs)
    return [f"  assign {p} = y[{n - 1 - k}];" for k, p in enumerate(outs)] + _specify(delays)


def hold_module(cell: str, delays) -> str:
    """A holding cell (RREG): RESET = 1 -> null; RESET = 0: a valid input sets the output
    rails, a null input keeps them; {1,1} or an unknown input or RESET -> x."""
    spec = CELLS[cell]
    a, y = spec.inputs[0], spec.outputs[0]
    ins, outs = spec.input_pins, spec.output_pins
    lines = _head(cell, ins, outs)
    lines += [f"  reg [1:0] y;   // {{{y}_T, {y}_F}}", "  initial y = 2'bxx;",
              f"  always @({a}_T or {a}_F or RESET) begin",
              "    if (RESET === 1'b1) y = 2'b00;                      // RESET: null",
              "    else if (RESET !== 1'b0) y = 2'bxx;",
              f"    else case ({{{a}_T, {a}_F}})",
              "      2'b10: y = 2'b10;                                  // set to 1",
              "      2'b01: y = 2'b01;                                  // set to 0",
              "      2'b00: y = y;                                      // null input: hold",
              "      default: y = 2'bxx;                                // {1,1} or unknown",
              "    endcase", "  end"]
    return "\n".join(lines + _tail(outs, delays))


def _dynamic_case(spec, reg: str, ins: list[str], outs: list[str]) -> list[str]:
    """The case statement of a dynamic stage: per input state each output rail 0 (its pair
    input null; a domino's CLK low; RESET high in an ASDDL R cell), 1 (the valid inputs decide
    it) or `reg`'s previous bit (the dynamic node holds). `ins`: the expressions of the
    stage's input pins in CellSpec order."""
    n = len(outs)
    lines = [f"    case ({{{', '.join(ins)}}})"]
    for st in all_states(spec):
        lv = rail_levels(spec, st)
        val = forced(spec, st)
        bits = []
        for k, pin in enumerate(outs):
            y, r = pin.rsplit("_", 1)
            if (st.get("CLK") == 0 if spec.style == "dcvs" else st[pair_input(spec, pin)] is None) \
                    or st.get("RESET"):                 # an ASDDL R cell: RESET forces null
                bits.append("1'b0")
            elif val[y]["TF".index(r)]:
                bits.append("1'b1")
            else:
                bits.append(f"{reg}[{n - 1 - k}]")      # holds
        ibits = "".join(str(lv[p]) for p in spec.input_pins)
        name = " ".join(f"{m}={'N' if v is None else v}" for m, v in st.items())
        lines.append(f"      {len(ins)}'b{ibits}: {reg} = {{{', '.join(bits)}}};   // {name}")
    return lines + [f"      default: {reg} = {{{n}{{1'bx}}}};   // a {{1,1}} or unknown input",
                    "    endcase"]


def dynamic_module(cell: str, delays) -> str:
    """A dynamic (ASDDL or DCVS-domino) cell: per state and output rail 0 (its pair input
    null; a domino's CLK low; RESET high in an ASDDL R cell), 1 (the valid inputs decide it)
    or its previous value (the dynamic node holds). An ASDDL cell of stages in series
    (asdd_fasum_1) is each stage in turn, an inner stage's rails a register of their own
    (W holds as its own dynamic nodes do, whatever the output does)."""
    spec = CELLS[cell]
    ins, outs = spec.input_pins, spec.output_pins
    n = len(outs)
    lines = _head(cell, ins, outs)
    stages = stage_specs(spec) if spec.stages else [spec]
    regs = {st.outputs[0]: ("y" if k == len(stages) - 1 else st.outputs[0].lower())
            for k, st in enumerate(stages)}
    for st in stages[:-1]:
        w = st.outputs[0]
        lines += [f"  reg [1:0] {regs[w]};   // {{{w}_T, {w}_F}}, inside the cell",
                  f"  initial {regs[w]} = 2'bxx;"]
    lines += [f"  reg [{n - 1}:0] y;   // {{{', '.join(outs)}}}", f"  initial y = {{{n}{{1'bx}}}};",
              f"  always @({' or '.join(ins)}) begin"]
    for st in stages:
        expr = [f"{regs[p[:-2]]}[{1 if p.endswith('_T') else 0}]"
                if p.endswith(("_T", "_F")) and p[:-2] in regs else p for p in st.input_pins]
        lines += _dynamic_case(st, regs[st.outputs[0]], expr, st.output_pins)
    lines += ["  end"]
    return "\n".join(lines + _tail(outs, delays))


def module(cell: str, delays) -> str:
    spec = CELLS[cell]
    if spec.reset == "hold":
        return hold_module(cell, delays)
    if spec.style in ("asdd", "dcvs"):
        return dynamic_module(cell, delays)
    ins, outs = spec.input_pins, spec.output_pins
    w_in = len(ins)
    lines = _head(cell, ins, outs)
    lines.append(f"  reg [{len(outs) - 1}:0] y;   // {{{', '.join(outs)}}}")
    lines += ["  always @* begin", f"    case ({{{', '.join(ins)}}})"]
    for st in all_states(spec):
        lv = rail_levels(spec, st)
        val = out_levels(spec, st)
        obits = "".join(str(val[p]) for p in outs)
        ibits = "".join(str(lv[p]) for p in ins)
        name = " ".join(f"{n}={'N' if v is None else v}" for n, v in st.items())
        lines.append(f"      {w_in}'b{ibits}: y = {len(outs)}'b{obits};   // {name}")
    lines += [f"      default: y = {{{len(outs)}{{1'bx}}}};   // a {{1,1}} or unknown input",
              "    endcase", "  end"]
    return "\n".join(lines + _tail(outs, delays))


def generate(lib_path: Path = DEFAULT_LIB, cells=None) -> str:
    lib_path = Path(lib_path)
    if not lib_path.is_file():
        raise FileNotFoundError(f"{lib_path}: write the tt Liberty first (asdlib.char.liberty)")
    lib = libread.read(lib_path)
    cells = sorted(cells or CELLS)      # the cells built (the Makefile's CELLS), else the catalogue
    head = ["// Whetra dual-rail ASD cells: behavioural models (asdlib.views.verilog).",
            f"// Specify delays: {lib.args[0]} tables at slew {K.SLEWS_NS[K.MID]} ns, "
            f"load {K.LOADS_PF[K.MID]} pF.",
            "// Rails: 0 = {T,F}={0,1}, 1 = {1,0}, null = {0,0}; {1,1} gives x.",
            "`timescale 1ns/1ps", ""]
    return "\n".join(head) + "\n".join(module(c, specify_delays(lib, c)) for c in cells)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cells", nargs="*", help="the cells to model (the Makefile's CELLS; "
                    "default every catalogue cell)")
    ap.add_argument("--lib", default=str(DEFAULT_LIB))
    ap.add_argument("--out", default=str(DEFAULT_OUT))
    a = ap.parse_args(argv)
    out = Path(a.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(generate(Path(a.lib), a.cells))
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
