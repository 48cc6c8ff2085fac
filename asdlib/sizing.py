"""Reads the committed sizing tables (sizing/*.csv) into per-cell device sizes.

Each row is one device of one cell: cell, device, type (nmos|pmos), w_um, l_um, nf, note.
A malformed row stops the build with SizingError naming the file, line and field.
The environment variable WHETRA_SIZING (a CSV path) replaces the committed tables: the sizing
sweep (asdlib.sweep) points the layout generator at a temporary table under build/sweep; when
it is unset (every normal build) the committed tables are read.
"""
import csv
import os
from dataclasses import dataclass
from pathlib import Path

from asdlib import ROOT
from asdlib.template import GATE_L_MIN, ACTIV_W_MIN

SIZING_DIR = ROOT / "sizing"
OVERRIDE_ENV = "WHETRA_SIZING"
FIELDS = ("cell", "device", "type", "w_um", "l_um", "nf")
TYPES = ("nmos", "pmos")


class SizingError(ValueError):
    """A bad row in a sizing table; the message names file, line and field."""


@dataclass(frozen=True)
class Device:
    cell: str
    name: str
    type: str
    w: float      # total width, um
    l: float      # length, um
    nf: int       # fingers

    @property
    def w_finger(self) -> float:
        return self.w / self.nf


def known_cells() -> set[str]:
    """Cells that exist in the project: one folder per cell under cells/."""
    return {p.name for p in (ROOT / "cells").iterdir() if p.is_dir()}


def _err(path, line, field, msg):
    return SizingError(f"{path}:{line}: field '{field}': {msg}")


def _number(path, line, field, text, kind=float):
    try:
        return kind(text)
    except (TypeError, ValueError):
        raise _err(path, line, field, f"not a number: {text!r}") from None


def read_table(path: Path, cells: set[str] | None = None) -> list[Device]:
    """Parse one sizing CSV; raise SizingError on the first bad row."""
    cells = known_cells() if cells is None else cells
    path = Path(path)
    devices, seen = [], set()
    with path.open(newline="") as fh:
        reader = csv.DictReader(fh)
        missing = [f for f in FIELDS if f not in (reader.fieldnames or [])]
        if missing:
            raise _err(path, 1, missing[0], "column missing from header")
        for row in reader:
            line = reader.line_num
            for f in FIELDS:
                if row.get(f) is None or not row[f].strip():
                    raise _err(path, line, f, "missing value")
            cell, name, typ = row["cell"].strip(), row["device"].strip(), row["type"].strip()
            if cell not in cells:
                raise _err(path, line, "cell", f"unknown cell {cell!r}")
            if typ not in TYPES:
                raise _err(path, line, "type", f"{typ!r} is not one of {TYPES}")
            w = _number(path, line, "w_um", row["w_um"])
            l = _number(path, line, "l_um", row["l_um"])
            nf = _number(path, line, "nf", row["nf"], int)
            if l < GATE_L_MIN - 1e-9:
                raise _err(path, line, "l_um", f"{l} is below the minimum {GATE_L_MIN} um")
            if nf < 1:
                raise _err(path, line, "nf", f"{nf} must be at least 1")
            if w / nf < ACTIV_W_MIN - 1e-9:
                raise _err(path, line, "w_um", f"finger width {w / nf} below {ACTIV_W_MIN} um")
            if (cell, name) in seen:
                raise _err(path, line, "device", f"{name} listed twice for {cell}")
            seen.add((cell, name))
            devices.append(Device(cell, name, typ, w, l, nf))
    return devices


def default_tables() -> list[Path]:
    """The table named by $WHETRA_SIZING if set, else every committed sizing/*.csv."""
    override = os.environ.get(OVERRIDE_ENV)
    return [Path(override)] if override else sorted(SIZING_DIR.glob("*.csv"))


def load(cell: str, tables: list[Path] | None = None) -> dict[str, Device]:
    """All devices of one cell, by device name, from every sizing table."""
    tables = tables if tables is not None else default_tables()
    out = {}
    for t in tables:
        for d in read_table(t):
            if d.cell == cell:
                out[d.name] = d
    if not out:
        raise SizingError(f"no sizing rows for cell {cell!r} in {[str(t) for t in tables]}")
    return out
