"""Damaged copies of the rail converters (asdc_s2d_1, asdc_d2s_1), made at test time from
the real views:
- the d2s without A_F's pull-down of XV (V never rises for a valid 0):
  cases.netlist_damage.drop_devices_gated_by;
- model_ignoring: a Verilog library whose converter model reads one of its input pins as
  constant 0 (the model testbench must fail).
"""
from pathlib import Path

S2D, D2S = "asdc_s2d_1", "asdc_d2s_1"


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
