"""The CDL port gate (asdlib.netlist.check_ports, run by `python -m asdlib.netlist check`): the
committed CDL of every cell of the Makefile's CELLS has the CellSpec's subckt name and port
order, and its damaged copies (tests/cases/cdl_port_damage.py) fail: the first two ports of the
.subckt line swapped, the last port dropped, the subckt renamed, the .subckt line removed. The
copies are written under build/test/test_cdl_ports/; the committed files are only read."""
import pytest

from asdlib import netlist
from asdlib.cells import CELLS as SPECS
from cases import cdl_port_damage as D
from conftest import WORK_ROOT, makefile_cells

WORK = WORK_ROOT / "test_cdl_ports"
CELLS = makefile_cells()


def _copy(cell: str, name: str, text: str):
    p = WORK / f"{cell}_{name}.cdl"
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(text)
    return p


@pytest.mark.parametrize("cell", CELLS)
def test_committed_cdl_ports_pass(cell):
    sub = netlist.read(netlist.committed_cdl(cell), cell)
    assert netlist.check_ports(sub, cell) == []
    assert sub.ports == SPECS[cell].ports


@pytest.mark.parametrize("cell", CELLS)
def test_damaged_cdl_ports_fail(cell):
    text = netlist.committed_cdl(cell).read_text()
    ports, want = D.ports_of(text, cell), SPECS[cell].ports

    p = _copy(cell, "swap", D.swap_first_two(text, cell))
    swapped = [ports[1], ports[0]] + ports[2:]
    errs = netlist.check_ports(netlist.read(p, cell), cell)
    assert errs == [f"ports {swapped} != CellSpec order {want}"], errs

    p = _copy(cell, "dropped", D.drop_last(text, cell))
    errs = netlist.check_ports(netlist.read(p, cell), cell)
    assert errs == [f"ports {ports[:-1]} != CellSpec order {want}"], errs

    p = _copy(cell, "renamed", D.rename(text, cell))
    errs = netlist.check_ports(netlist.read(p), cell)
    assert errs == [f"subckt named 'other_cell', expected {cell!r}"], errs
    with pytest.raises(ValueError, match="no complete .subckt"):
        netlist.read(p, cell)

    p = _copy(cell, "no_subckt", D.no_subckt(text, cell))
    assert ".subckt" not in p.read_text().lower()
    with pytest.raises(ValueError, match="no complete .subckt"):
        netlist.read(p, cell)
    with pytest.raises(ValueError, match="no complete .subckt"):
        netlist.read(p)
