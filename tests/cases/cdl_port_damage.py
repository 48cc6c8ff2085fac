"""Deliberate test bugs: damaged copies of a cell's committed CDL text for the CDL port gate
(asdlib.netlist.check_ports), each returned as text for a test to write under build/test/.

  swap_first_two - the first two ports of the cell's .subckt line exchanged
  drop_last      - the last port of that line left out
  rename         - the subckt named `other_cell`
  no_subckt      - the .subckt line removed (the device lines and .ends kept)
"""
import re


def _header(text: str, cell: str) -> re.Match:
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", text, re.M | re.I)
    if not m:
        raise ValueError(f"recipe found no one-line .subckt {cell}")
    return m


def ports_of(text: str, cell: str) -> list[str]:
    return _header(text, cell).group(1).split()


def _with_ports(text: str, cell: str, ports: list[str]) -> str:
    m = _header(text, cell)
    return text[:m.start(1)] + " ".join(ports) + text[m.end(1):]


def swap_first_two(text: str, cell: str) -> str:
    p = ports_of(text, cell)
    return _with_ports(text, cell, [p[1], p[0]] + p[2:])


def drop_last(text: str, cell: str) -> str:
    return _with_ports(text, cell, ports_of(text, cell)[:-1])


def rename(text: str, cell: str, new: str = "other_cell") -> str:
    m = _header(text, cell)
    return text[:m.start()] + f".subckt {new} {m.group(1)}" + text[m.end():]


def no_subckt(text: str, cell: str) -> str:
    m = _header(text, cell)
    return text[:m.start()] + text[m.end() + 1:]
