"""A damaged copy of the library's Verilog models, made at test time: the RREG with its RESET
device removed. Each rail's latch can then only be set, never cleared: RESET no longer nulls
it, and a new valid value of the other polarity sets the second rail too ({1,1}), as the
transistor netlist without its RESET pull-downs does (tests/cases/reset_damage.py)."""
from pathlib import Path

RREG = "asdc_rreg_1"


def rreg_without_reset(verilog: Path, out: Path) -> Path:
    text = Path(verilog).read_text()
    head = text.index(f"module {RREG} (")
    end = text.index("endmodule", head)
    body = text[head:end]
    edits = [("    if (RESET === 1'b1) y = 2'b00;", "    if (1'b0) y = 2'b00;"),
             ("    else if (RESET !== 1'b0) y = 2'bxx;", "    else if (1'b0) y = 2'bxx;"),
             ("2'b10: y = 2'b10;", "2'b10: y = y | 2'b10;"),
             ("2'b01: y = 2'b01;", "2'b01: y = y | 2'b01;")]
    for old, new in edits:
        if body.count(old) != 1:
            raise ValueError(f"recipe did not find {old!r} once in the {RREG} model")
        body = body.replace(old, new)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text[:head] + body + text[end:])
    return out
