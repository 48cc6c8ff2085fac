"""Damaged copies for the extraction check, made at test time from a real GDS or netlist:
- remove_contacts: a cell GDS with every Cont (6/0) removed: without contacts no device reaches
  Metal1, the outputs float, and the extracted netlist must fail the DC operating-point check;
- remove_label: a cell GDS with one pin's Metal1.text label removed (the extraction must
  refuse a cell of ours whose labels are not its ports);
- drop_port: an extracted netlist with one port left off its `.subckt` line (as if Magic had
  lost it).
"""
from pathlib import Path

import klayout.db as db

from asdlib.template import L_CONT, L_METAL1_TEXT


def remove_contacts(src: Path, dst: Path) -> Path:
    ly = db.Layout()
    ly.read(str(src))
    li = ly.find_layer(*L_CONT)
    if li is not None:
        for c in ly.each_cell():
            c.shapes(li).clear()
    dst.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(dst))
    return dst


def remove_label(src: Path, dst: Path, cell: str, label: str) -> Path:
    """Copy of the GDS with every Metal1.text `label` of `cell` removed."""
    ly = db.Layout()
    ly.read(str(src))
    li = ly.find_layer(*L_METAL1_TEXT)
    gone = [s for s in ly.cell(cell).shapes(li).each() if s.is_text() and s.text_string == label]
    if not gone:
        raise ValueError(f"no label {label} in {cell}")
    for s in gone:
        ly.cell(cell).shapes(li).erase(s)
    dst.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(dst))
    return dst


def drop_port(net_text: str, cell: str, port: str) -> str:
    """The netlist text with `port` left off the `.subckt cell` line."""
    lines = net_text.splitlines()
    for k, line in enumerate(lines):
        tok = line.split()
        if tok[:2] == [".subckt", cell] and port in tok[2:]:
            tok.remove(port)
            lines[k] = " ".join(tok)
            return "\n".join(lines) + "\n"
    raise ValueError(f"no .subckt {cell} with port {port}")
