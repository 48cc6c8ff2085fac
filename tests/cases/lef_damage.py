"""Damaged copy for the LEF-vs-GDS check: one pin's RECTs moved 0.5 um off its Metal1.

Made at test time from a real LEF text: every RECT in the PORT of `pin` inside MACRO `cell`
is shifted by +0.5 um in x, so that pin no longer lies on its labelled Metal1 shape.
"""
import re
from pathlib import Path

SHIFT_UM = 0.5


def shift_pin(lef_text: str, cell: str, pin: str, dx: float = SHIFT_UM) -> str:
    macro = re.search(rf"^MACRO {re.escape(cell)}\n.*?^END {re.escape(cell)}\n", lef_text,
                      re.M | re.S)
    block = re.search(rf"^  PIN {re.escape(pin)}\n.*?^  END {re.escape(pin)}\n",
                      macro.group(0), re.M | re.S)
    if not block or "RECT" not in block.group(0):
        raise ValueError(f"no RECTs for pin {pin} of {cell}")

    def move(m):
        x1, y1, x2, y2 = (float(v) for v in m.group(1).split())
        return f"RECT {x1 + dx:.3f} {y1:.3f} {x2 + dx:.3f} {y2:.3f} ;"

    new_block = re.sub(r"RECT ([-0-9.eE ]+?) ;", move, block.group(0))
    new_macro = macro.group(0).replace(block.group(0), new_block)
    return lef_text.replace(macro.group(0), new_macro)


def damaged_lef(src: Path, dst: Path, cell: str, pin: str) -> Path:
    dst.parent.mkdir(parents=True, exist_ok=True)
    dst.write_text(shift_pin(src.read_text(), cell, pin))
    return dst
