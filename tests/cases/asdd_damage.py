"""Damaged copies of the ASDDL cells (ASDD_CELLS) and the DCVS-domino baseline (dcvs_and2_1),
made at test time from the real views:
- cut_pair_drain: a netlist (CDL or extracted) in which the precharge pair of one output rail
  no longer reaches its dynamic node: the drain of the pair's device on the node side (the
  PMOS gated by the pair input's false rail, whose other diffusion terminal is the node X,
  a net that also gates the output inverter) moves to a net of its own. X then never
  precharges: once evaluated the rail never returns to null (for the domino: the first
  clocked precharge PMOS, gated by CLK);
- reduced_root_network: the ASD-CMOS reduction applied at the root of the one rail where it
  changes the network (asdd_and2_1's false rail A_F | B_F under its pair on B, asdd_or2_1's
  true rail A_T | B_T under its pair on A): with the pair input null and the other input
  deciding the rail, the network fights the precharge (switch level must see the conflict).
"""
from pathlib import Path

from asdlib.cells import CELLS
from asdlib.networks import _devices, bdd_network, pair_input

CELL = "asdd_and2_1"
ASDD_CELLS = ("asdd_and2_1", "asdd_or2_1", "asdd_xor2_1")   # every ASDDL cell the asdd tests cover
# the cells whose root reduction changes one rail (XOR is unate in no input: its whole root
# is already the reduced one, nothing to damage)
ROOT_REDUCIBLE = ("asdd_and2_1", "asdd_or2_1")
DOMINO = "dcvs_and2_1"


def _base(node: str) -> str:
    return node.split(".")[0]


def cut_pair_drain(netlist: Path, out: Path, pair_false_rail: str = "A_F", first: bool = False) -> Path:
    """Copy of the netlist with the node-side drain of the pair gated by `pair_false_rail`
    cut (device lines M... / X...: drain gate source bulk model); first: the first such
    device only (the domino's CLK gates one precharge PMOS per rail)."""
    lines = Path(netlist).read_text().splitlines()
    devs = [l.split() for l in lines if l.split() and l.split()[0][0] in "MmXx" and len(l.split()) > 5]
    gates = {_base(t[2]) for t in devs}
    cut = 0
    for k, line in enumerate(lines):
        tok = line.split()
        if not (tok and tok[0][0] in "MmXx" and len(tok) > 5 and "pmos" in line):
            continue
        if _base(tok[2]) != pair_false_rail:
            continue
        for j in (1, 3):                       # the terminal on the node (a net gating devices)
            if _base(tok[j]) in gates and _base(tok[j]) not in ("VDD", "VSS"):
                tok[j] = "pair_drain_cut"
                lines[k] = " ".join(tok)
                cut += 1
                break
        if first and cut:
            break
    if cut != 1:
        raise ValueError(f"recipe found {cut} pair devices gated by {pair_false_rail} on a node in {netlist}")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return out


def root_reductions(cell: str) -> list[tuple]:
    """[(output rail, pair input, reduced network)] for every rail whose ASD-CMOS reduction at
    the root (same variable order) differs from the whole root the cell is built with."""
    spec = CELLS[cell]
    changed = []
    for pin in spec.output_pins:
        p = pair_input(spec, pin)
        want = int(pin.endswith("_T"))
        order = (p,) + tuple(x for x in spec.inputs if x != p)
        g = (lambda *b, want=want, order=order:
             int(spec.func(*(b[order.index(x)] for x in spec.inputs))[0] == want))
        reduced = bdd_network(g, order)
        if reduced != bdd_network(g, order, whole_root=True):
            changed.append((pin, p, reduced))
    return changed


def reduced_root_network(cell: str, devices):
    """(devices, pair input): the derived devices with the one rail whose root reduction
    changes its network rebuilt from the ASD-CMOS (reduced) BDD network of the same order,
    its precharge pair unchanged; the pair input of that rail."""
    changed = root_reductions(cell)
    if len(changed) != 1:
        raise ValueError(f"{cell}: root reduction changes {len(changed)} rails, the recipe wants one")
    pin, p, reduced = changed[0]
    r = pin[-1]
    kept = [d for d in devices if not (d.type == "nmos" and d.name[2] == r
                                        and not d.name.startswith("MNI"))]
    new = _devices(reduced, "nmos", r, "VSS", f"X_{r}", {}, {"nmos": 90, "pmos": 90})
    return kept + new, p
