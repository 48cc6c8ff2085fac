"""Damaged copies of the rail converters (asdc_s2d_1, asdc_d2s_1), made at test time from
the real views:
- drop_devices_gated_by: a netlist (CDL or extracted) without the devices of one type gated
  by one net (the d2s without A_F's pull-down of XV: V never rises for a valid 0);
- model_ignoring: a Verilog library whose converter model reads one of its input pins as
  constant 0 (the model testbench must fail).
"""
from pathlib import Path

S2D, D2S = "asdc_s2d_1", "asdc_d2s_1"


def drop_devices_gated_by(netlist: Path, out: Path, gate: str, typ: str) -> Path:
    """Copy of the netlist without the M/X device lines of type `typ` (nmos / pmos) whose gate
    (second node; extracted names carry a `.tN` suffix) is `gate`."""
    kept, dropped = [], 0
    for line in Path(netlist).read_text().splitlines():
        tok = line.split()
        if tok and tok[0][0] in "MmXx" and len(tok) > 5 and tok[2].split(".")[0] == gate \
                and typ in line:
            dropped += 1
            continue
        kept.append(line)
    if not dropped:
        raise ValueError(f"recipe found no {typ} gated by {gate} in {netlist}")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(kept) + "\n")
    return out


def model_ignoring(verilog: Path, out: Path, cell: str, pin: str) -> Path:
    """Copy of the Verilog library whose `cell` model has `pin` replaced by 1'b0 in its case
    selector."""
    text = Path(verilog).read_text()
    head = text.index(f"module {cell} (")
    end = text.index("endmodule", head)
    body = text[head:end]
    sel = body[body.index("case ({"):body.index("})", body.index("case ({")) + 2]
    pins = sel[len("case ({"):-2].split(", ")
    if pin not in pins:
        raise ValueError(f"recipe did not find {pin} in {cell}'s case selector")
    new = "case ({" + ", ".join("1'b0" if p == pin else p for p in pins) + "})"
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text[:head] + body.replace(sel, new) + text[end:])
    return out
