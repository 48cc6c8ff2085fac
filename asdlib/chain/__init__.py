"""The chain bench (`make chain`): a logic level of our cells against the kit cell of the same
function, each timed in a 7-stage chain of itself, both sides Magic-extracted from their GDS
(asdlib.signoff.pex.extract) and simulated alike with ngspice at CI's corners.

The chain: 7 stages of one cell. The path input is the cell's first input (A; pins A_T / A_F
of our dual-rail cells, A or A1 of a kit cell). Stage k's output (Y_T and Y_F for ours, the kit
cell's output) drives stage k+1's path input, the path input of one side copy (the same cell,
its other inputs held like the stages', its outputs open) and 3 fF to ground per output net
(per rail); stage 7 drives an 8th copy, a side copy and 3 fF, so every stage sees the same
load. The other inputs are held at their non-controlling values (NONCONTROLLING): on our cells
by ideal sources valid while a wave is valid and null between the waves (an ASDDL rail
precharges only when its pair input is null), on kit cells at DC. Per stage the delay between
the 50 % VDD crossings of its input and its output; each figure is the mean over stages
MEAN_STAGES (2..6).

Which cells are chained (chained_cells): every cell of the Makefile's CELLS whose function has
a kit cell to compare with (COMPARE, by function and drive); the others are left out for the
reason LEFT_OUT gives their kind. Kit chains: KIT_CHAINS, all shown; only the ones COMPARE names
enter ratios. Standard library only at import: the Makefile reads KIT_CHAINS with the system
Python.
"""
from dataclasses import dataclass
from typing import Callable

from asdlib import BUILD

CHAIN_DIR = BUILD / "chain"            # <corner>.json and the ngspice runs (runs/<corner>/<cell>)
KIT_PEX_DIR = BUILD / "pex" / "kit"    # the kit cells' Magic extractions
STAGES = 7                             # stages of a chain (an 8th copy loads the 7th)
MEAN_STAGES = (2, 3, 4, 5, 6)          # the stages each figure averages (1-based)
WIRE_FF = 3.0                          # wire capacitance per output net (per rail), fF
PATH_INPUT = "A"                       # our cells' path input (the first input)

# the non-controlling value of each side input, by our cells' function (the name's middle part)
NONCONTROLLING = {
    "and2": {"B": 1},
    "or2": {"B": 0},
    "xor2": {"B": 0},
    "ao21": {"B": 1, "C": 0},          # Y = (A & B) | C
    "facarry": {"B": 1, "C": 0},       # majority(A, B, C)
    "fasum": {"B": 0, "C": 0},         # A ^ B ^ C
}

# our cells' function and drive -> the kit cell of the same function compared with
COMPARE = {
    "and2": {1: "sg13g2_and2_1", 2: "sg13g2_and2_2"},
    "or2": {1: "sg13g2_or2_1"},
    "xor2": {1: "sg13g2_xor2_1"},
    "ao21": {1: "sg13g2_a21o_1"},
    "facarry": {1: "sg13g2_a21oi_1"},  # the carry's complement rail in one kit cell
    "fasum": {1: "sg13g2_xor2_1"},
}


@dataclass(frozen=True)
class KitCell:
    """A kit cell's chain: its path input and output pins, the other inputs' DC values, its
    function (inputs in `inputs` order -> output) and whether the chain inverts per stage."""
    path: str
    out: str
    sides: dict
    inputs: tuple
    func: Callable
    inverting: bool


KIT_CHAINS = {
    "sg13g2_nand2_1": KitCell("A", "Y", {"B": 1}, ("A", "B"), lambda a, b: 1 - (a & b), True),
    "sg13g2_and2_1": KitCell("A", "X", {"B": 1}, ("A", "B"), lambda a, b: a & b, False),
    "sg13g2_and2_2": KitCell("A", "X", {"B": 1}, ("A", "B"), lambda a, b: a & b, False),
    "sg13g2_or2_1": KitCell("A", "X", {"B": 0}, ("A", "B"), lambda a, b: a | b, False),
    "sg13g2_xor2_1": KitCell("A", "X", {"B": 0}, ("A", "B"), lambda a, b: a ^ b, False),
    "sg13g2_xnor2_1": KitCell("A", "Y", {"B": 1}, ("A", "B"), lambda a, b: 1 - (a ^ b), False),
    "sg13g2_a21o_1": KitCell("A1", "X", {"A2": 1, "B1": 0}, ("A1", "A2", "B1"),
                             lambda a1, a2, b1: (a1 & a2) | b1, False),
    "sg13g2_a21oi_1": KitCell("A1", "Y", {"A2": 1, "B1": 0}, ("A1", "A2", "B1"),
                              lambda a1, a2, b1: 1 - ((a1 & a2) | b1), True),
}

# why a cell of CELLS is not chained, by its kind (left_out_kind)
LEFT_OUT = {
    "dcvs": "the DCVS-domino baseline, not a library cell: clocked (CLK low precharges every "
            "rail), compared with the library in docs/reports/styles.md",
    "converter": "a rail converter: single-rail on one side, so its output cannot drive its "
                 "own input",
    "reset": "a RESET cell (R cell or RREG): a pipeline stage of the R / RREG architecture with "
             "the function of a buffer, its null edge set by RESET (the RREG holds its value "
             "while its input returns to null), not a logic level",
    "buffer": "a buffer: no logic function, so no kit logic cell of the same function to "
              "compare a logic level with",
}


class ChainError(RuntimeError):
    """A chain cannot be built or measured, or its results are missing or malformed."""


def function(cell: str) -> str:
    """The function part of a cell's name: asdc_and2_1 -> and2."""
    parts = cell.split("_")
    if len(parts) != 3:
        raise ChainError(f"{cell}: not a name <style>_<function>_<drive>")
    return parts[1]


def drive(cell: str) -> int:
    """The drive part of a cell's name: asdc_and2_2 -> 2."""
    try:
        return int(cell.rsplit("_", 1)[1])
    except (IndexError, ValueError):
        raise ChainError(f"{cell}: no drive number at the end of its name") from None


def left_out_kind(cell: str) -> str | None:
    """Why a cell of ours is not chained (a key of LEFT_OUT), or None if it is chained."""
    from asdlib.cells import CELLS
    if cell not in CELLS:
        raise ChainError(f"{cell}: not in the catalogue asdlib/cells.py")
    spec = CELLS[cell]
    if spec.style == "dcvs":
        return "dcvs"
    if spec.convert:
        return "converter"
    if spec.reset:
        return "reset"
    if function(cell) == "buf":
        return "buffer"
    return None


def chained_cells(cells) -> tuple[dict[str, str], dict[str, str]]:
    """({our chained cell: the kit cell it is compared with}, {cell left out: why}) over
    `cells` (the Makefile's CELLS), in their order. A logic cell whose function or drive has
    no kit cell in COMPARE is an error (a new function needs its comparison first)."""
    ours, out = {}, {}
    for c in cells:
        kind = left_out_kind(c)
        if kind:
            out[c] = LEFT_OUT[kind]
            continue
        fn, d = function(c), drive(c)
        if fn not in COMPARE or fn not in NONCONTROLLING:
            raise ChainError(f"{c}: function {fn} has no kit comparison in asdlib/chain (COMPARE)")
        if d not in COMPARE[fn]:
            raise ChainError(f"{c}: no kit {fn} of drive {d} in asdlib/chain (COMPARE)")
        ours[c] = COMPARE[fn][d]
    return ours, out


def check_sides(cell: str) -> dict:
    """Our cell's side values (NONCONTROLLING) after checking that with them the output
    follows the path input (Y = A for A = 0 and 1) and the path input is the first input."""
    from asdlib.cells import CELLS
    spec = CELLS[cell]
    sides = NONCONTROLLING[function(cell)]
    if spec.inputs[0] != PATH_INPUT or set(spec.inputs) != {PATH_INPUT, *sides}:
        raise ChainError(f"{cell}: inputs {spec.inputs}, the chain wants {PATH_INPUT} first and "
                         f"sides {sorted(sides)}")
    for a in (0, 1):
        v = dict(sides, **{PATH_INPUT: a})
        if spec.func(*(v[n] for n in spec.inputs)) != (a,):
            raise ChainError(f"{cell}: with {sides} the output does not follow {PATH_INPUT}")
    return sides


def check_kit_sides(kit: str) -> KitCell:
    """The kit cell's chain entry after checking that with its side values the output is the
    path input (or its complement, for an inverting chain)."""
    k = KIT_CHAINS[kit]
    if k.inputs[0] != k.path or set(k.inputs) != {k.path, *k.sides}:
        raise ChainError(f"{kit}: path {k.path} and sides {sorted(k.sides)} against {k.inputs}")
    for a in (0, 1):
        v = dict(k.sides, **{k.path: a})
        if k.func(*(v[n] for n in k.inputs)) != (1 - a if k.inverting else a):
            raise ChainError(f"{kit}: with {k.sides} the output is not "
                             f"{'!' if k.inverting else ''}{k.path}")
    return k

