"""Reads a cell's SPICE netlist (extracted or development) into a form the benches include.

From any netlist path: the `.subckt` name and port order (ports are always mapped by name),
and a simulation copy in which kit MOSFETs written as M lines become X subcircuit calls
(the kit's sg13_lv_nmos/pmos are subcircuits). Also writes the development netlist of a cell
from the contract's transistor list and the sizing table, for use until build/pex exists.
"""
from pathlib import Path

from asdlib import BUILD
from asdlib.cells import CELLS
from asdlib.template import NMOS_MODEL, PMOS_MODEL

PEX_DIR = BUILD / "pex"


class NetlistError(ValueError):
    """The netlist lacks the cell or a port the cell needs."""


def _logical_lines(text: str) -> list[str]:
    """Join '+' continuation lines; drop comments."""
    out = []
    for raw in text.splitlines():
        s = raw.rstrip()
        if not s.strip() or s.lstrip().startswith("*"):
            continue
        if s.lstrip().startswith("+") and out:
            out[-1] += " " + s.lstrip()[1:]
        else:
            out.append(s)
    return out


def subckt_ports(path: Path, cell: str) -> list[str]:
    """Port order of `.subckt cell` in the netlist; NetlistError if missing or incomplete."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"netlist {path} does not exist")
    for line in _logical_lines(path.read_text()):
        tok = line.split()
        if tok[0].lower() == ".subckt" and len(tok) > 1 and tok[1] == cell:
            ports = [t for t in tok[2:] if "=" not in t]
            missing = [p for p in CELLS[cell].ports if p not in ports] if cell in CELLS else []
            if missing:
                raise NetlistError(f"{path}: .subckt {cell} lacks ports {missing}")
            return ports
    raise NetlistError(f"{path}: no .subckt {cell}")


def sim_copy(path: Path, dest: Path) -> Path:
    """Copy the netlist to dest, turning 'M... sg13_lv_*mos' lines into X calls."""
    models = (NMOS_MODEL, PMOS_MODEL)
    lines = []
    for line in _logical_lines(Path(path).read_text()):
        tok = line.split()
        if tok[0][0] in "mM" and any(t in models for t in tok[1:6]):
            line = "X" + line.lstrip()
        lines.append(line)
    dest.parent.mkdir(parents=True, exist_ok=True)
    dest.write_text("\n".join(lines) + "\n")
    return dest


def instance(name: str, cell: str, ports: list[str], nodes: dict[str, str]) -> str:
    """An X line connecting each port (by name) to nodes[port]."""
    return f"{name} " + " ".join(nodes[p] for p in ports) + f" {cell}"


def default_netlist(cell: str) -> Path:
    """The extracted netlist build/pex/<cell>.spice; characterisation never runs without it."""
    p = PEX_DIR / f"{cell}.spice"
    if not p.is_file():
        raise NetlistError(f"{p} does not exist: run `make build/pex/{cell}.spice` first")
    return p
