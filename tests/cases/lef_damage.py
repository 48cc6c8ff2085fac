"""Damaged copies for the LEF writer and the LEF-vs-GDS check, made at test time.

From a real LEF text:
- shift_pin / damaged_lef: every RECT in the PORT of `pin` inside MACRO `cell` shifted by
  +0.5 um in x, so that pin no longer lies on its labelled Metal1 shape;
- cut_lef: the file cut off just before a given line (as a write that stopped there).
From the real antenna extraction (the C-only Magic netlist the writer reads):
- drop_device_param: one parameter (w, l, ad, as) removed from the first device line on a
  net;
- cut_device_line: the first device line gated by a net cut after its gate;
- ungate: every gate on a net moved to a net of its own (the pin then gates nothing: by
  connectivity it has no gate area, which is no error).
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


def cut_lef(lef_text: str, before: str) -> str:
    """The LEF text up to (not including) the last line equal to `before` (stripped)."""
    lines = lef_text.splitlines(keepends=True)
    at = [k for k, l in enumerate(lines) if l.strip() == before]
    if not at:
        raise ValueError(f"no line {before!r} in the LEF")
    return "".join(lines[:at[-1]])


def _device_lines(net_text: str):
    """(index, tokens) of the device lines (X...) of a Magic netlist text."""
    return [(k, l.split()) for k, l in enumerate(net_text.splitlines()) if l.startswith(("X", "x"))]


def drop_device_param(net_text: str, net: str, key: str) -> str:
    """The netlist with `key=...` removed from the first device line with `net` as drain,
    gate or source."""
    lines = net_text.splitlines()
    for k, tok in _device_lines(net_text):
        if net in tok[1:4]:
            new = re.sub(rf"\s{key}=\S+", "", lines[k])
            if new == lines[k]:
                raise ValueError(f"no {key}= on {lines[k]}")
            lines[k] = new
            return "\n".join(lines) + "\n"
    raise ValueError(f"no device on {net}")


def cut_device_line(net_text: str, net: str) -> str:
    """The netlist with the first device line gated by `net` cut just after its gate."""
    lines = net_text.splitlines()
    for k, tok in _device_lines(net_text):
        if tok[2] == net:
            lines[k] = " ".join(tok[:3])
            return "\n".join(lines) + "\n"
    raise ValueError(f"no device gated by {net}")


def ungate(net_text: str, net: str) -> str:
    """The netlist with every device gate on `net` moved to the net `ungated_<net>`."""
    lines = net_text.splitlines()
    moved = 0
    for k, tok in _device_lines(net_text):
        if tok[2] == net:
            tok[2] = f"ungated_{net}"
            lines[k] = " ".join(tok)
            moved += 1
    if not moved:
        raise ValueError(f"no device gated by {net}")
    return "\n".join(lines) + "\n"
