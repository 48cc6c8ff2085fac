"""Damaged copies of the ASDDL cells (ASDD_CELLS) and the DCVS-domino baselines (DOMINOS),
made at test time from the real views:
- cut_pair_drain: a netlist (CDL or extracted) in which the precharge pair of one output rail
  no longer reaches its dynamic node: the drain of the pair's device on the node side (the
  PMOS gated by the pair input's false rail, whose other diffusion terminal is the node X,
  a net that also gates the output inverter) moves to a net of its own. X then never
  precharges: once evaluated the rail never returns to null (for the domino: the first
  clocked precharge PMOS, gated by CLK);
- reduced_root_network: the ASD-CMOS reduction applied at the root (the derivation without
  whole_root) under the same precharge pairs: the AND2's false rail A_F | B_F under its pair
  on B (with B null and A = 0 it fights the precharge), the AO21's true rail
  A_T (C_T + B_T) + C_T under its pair on A (with A null and C = 1), the OR2's true rail
  A_T | B_T under its pair on A (with A null and B = 1), the carry's true rail
  A_T (B_T + C_T) + B_T C_T under its pair on A (with A null and B = C = 1); switch level
  must see the conflict. XOR is unate in no input: its whole root is already the reduced one
  (the XOR2 and the sum's two XOR2 stages), nothing to damage.
"""
from pathlib import Path

from asdlib import networks

ASDD_CELLS = ("asdd_and2_1", "asdd_ao21_1", "asdd_or2_1", "asdd_xor2_1", "asdd_facarry_1",
              "asdd_fasum_1")     # every ASDDL cell the tests cover
DOMINO = "dcvs_and2_1"
DOMINOS = ("dcvs_and2_1", "dcvs_xor2_1")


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


def reduced_root_network(cell: str):
    """The cell's derived devices with every rail's root reduced as ASD-CMOS reduces it (the
    BDD order and the precharge pairs unchanged)."""
    derive = networks.bdd_network
    networks.bdd_network = lambda g, names, whole_root=False: derive(g, names)
    try:
        return networks.cell_devices(cell)
    finally:
        networks.bdd_network = derive
