"""Damage recipes for the schematic-netlist checks: make broken copies of a cell's CDL text.

Each recipe takes the committed CDL text and returns a damaged copy; tests write it under
build/ and assert the matching check fails on it.
"""
import re


def swap_rails(cdl: str, inp: str = "A") -> str:
    """Swap input <inp>'s true and false rails on every device terminal (port line kept)."""
    t, f = f"{inp}_T", f"{inp}_F"
    out = []
    for line in cdl.splitlines(keepends=True):
        if line[:1].upper() in "MX":
            toks = line.split(" ")
            toks = [f if x == t else t if x == f else x for x in toks]
            line = " ".join(toks)
        out.append(line)
    damaged = "".join(out)
    assert damaged != cdl, f"no device uses {t}/{f}"
    return damaged


def change_w(cdl: str, device: str = "MNTA", new_w: str = "1.10u") -> str:
    """Change the W of one device (element name = letter + instance name)."""
    pat = re.compile(rf"^([MX]{device}\b.*?\bw=)\S+", re.M)
    damaged, n = pat.subn(rf"\g<1>{new_w}", cdl)
    assert n == 1, f"device {device} not found once"
    return damaged
