"""Damaged copy for the extraction check: a cell GDS with every Cont (6/0) removed.

Made at test time from a real GDS: without contacts no device reaches Metal1, the outputs
float, and the extracted netlist must fail the DC operating-point check.
"""
from pathlib import Path

import klayout.db as db

from asdlib.template import L_CONT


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
