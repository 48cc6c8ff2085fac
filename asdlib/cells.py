"""The cell catalogue: each cell's logic function, ports and kit equivalents.

One entry per cell; the schematic, layout, characterisation, Verilog and datasheets read
their pin lists and truth tables from here.
"""
from dataclasses import dataclass, field
from itertools import product
from typing import Callable


@dataclass(frozen=True)
class CellSpec:
    name: str
    style: str                      # "asdc", "asdd" or "dcvs"
    inputs: tuple[str, ...]         # dual-rail logical inputs, e.g. ("A", "B")
    outputs: tuple[str, ...]        # dual-rail logical outputs, e.g. ("Y",)
    func: Callable[..., tuple]      # logical inputs (0/1) -> logical outputs (0/1)
    kit_equiv: tuple[str, ...]      # kit cells giving both rails
    description: str = ""
    extra_inputs: tuple[str, ...] = field(default=())   # single-rail inputs (RESET, CLK)
    drive: int = 1                  # output inverter fingers per rail (drive strength)
    bdd_order: tuple[str, ...] = field(default=())   # BDD variable order (default: inputs)
    reset: str = ""                 # "null": RESET = 1 forces every output null (R cell);
                                    # "hold": also, with RESET = 0 the output keeps its valid
                                    # value while the input returns to null (RREG)
    convert: str = ""               # a rail converter: "s2d" (its input on one single-rail
                                    # pin), "d2s" (its outputs on single-rail pins)
    stages: tuple = field(default=())   # ASD stages in series inside the cell, each
                                    # (catalogue cell whose networks it takes, its inputs, its
                                    # output); an inner stage's output (e.g. W) is a dual-rail
                                    # node pair W_T / W_F inside the cell

    @property
    def single(self) -> tuple[str, ...]:
        """Logical inputs / outputs on one single-rail pin of their own name (converters)."""
        return {"s2d": self.inputs, "d2s": self.outputs}.get(self.convert, ())

    def pins_of(self, name: str) -> list[str]:
        """The pins of a logical input or output: <name>_T, <name>_F, or <name> if single-rail."""
        return [name] if name in self.single else [f"{name}_{r}" for r in "TF"]

    @property
    def ports(self) -> list[str]:
        """Subcircuit port order: dual-rail inputs, extras, outputs, supplies."""
        return self.input_pins + self.output_pins + ["VDD", "VSS"]

    @property
    def input_pins(self) -> list[str]:
        return [p for n in self.inputs for p in self.pins_of(n)] + list(self.extra_inputs)

    @property
    def output_pins(self) -> list[str]:
        return [p for n in self.outputs for p in self.pins_of(n)]

    def valid_vectors(self):
        """Every valid logical input combination with its logical outputs."""
        for bits in product((0, 1), repeat=len(self.inputs)):
            yield dict(zip(self.inputs, bits)), dict(zip(self.outputs, self.func(*bits)))

    @staticmethod
    def rails(value: int) -> tuple[int, int]:
        """Logical value -> (T, F) rail levels: 0 -> (0,1), 1 -> (1,0)."""
        return (1, 0) if value else (0, 1)


CELLS = {
    "asdc_and2_1": CellSpec(
        "asdc_and2_1", "asdc", ("A", "B"), ("Y",), lambda a, b: (a & b,),
        ("sg13g2_and2_1", "sg13g2_or2_1"),
        "ASD-CMOS dual-rail AND2 (NAND2 with output rails swapped)"),
    "asdc_and2_2": CellSpec(
        "asdc_and2_2", "asdc", ("A", "B"), ("Y",), lambda a, b: (a & b,),
        ("sg13g2_and2_2", "sg13g2_or2_2"),
        "ASD-CMOS dual-rail AND2, drive 2, sized for the evaluation edge: asdc_and2_1's "
        "networks with network NMOS of two fingers (1.35 um) and output PMOS of three "
        "(2.7 um); the output NMOS (the null edge) stays 0.4 um"),
        # the drive is in the sizing table's fingers (nf), not in separate inverter devices:
        # `drive` (1 here) counts asdc_buf_2's parallel inverter devices only
    "asdc_or2_1": CellSpec(
        "asdc_or2_1", "asdc", ("A", "B"), ("Y",), lambda a, b: (a | b,),
        ("sg13g2_or2_1", "sg13g2_and2_1"),
        "ASD-CMOS dual-rail OR2 (NOR2 with output rails swapped)"),
    "asdc_buf_1": CellSpec(
        "asdc_buf_1", "asdc", ("A",), ("Y",), lambda a: (a,),
        ("sg13g2_buf_1", "sg13g2_buf_1"),
        "ASD-CMOS dual-rail buffer (inverter with output rails swapped)"),
    "asdc_buf_2": CellSpec(
        "asdc_buf_2", "asdc", ("A",), ("Y",), lambda a: (a,),
        ("sg13g2_buf_2", "sg13g2_buf_2"),
        "ASD-CMOS dual-rail buffer, drive 2 (output inverters of two fingers)", drive=2),
    "asdc_ao21_1": CellSpec(
        "asdc_ao21_1", "asdc", ("A", "B", "C"), ("Y",), lambda a, b, c: ((a & b) | c,),
        ("sg13g2_a21o_1", "sg13g2_a21oi_1"),
        "ASD-CMOS dual-rail AND-OR21, Y = (A & B) | C (AOI21 with output rails swapped)",
        bdd_order=("C", "A", "B")),
    "asdc_facarry_1": CellSpec(
        "asdc_facarry_1", "asdc", ("A", "B", "C"), ("Y",),
        lambda a, b, c: ((a & b) | (a & c) | (b & c),),
        # what synthesis maps a carry and its complement to (yosys + abc on the kit's typ
        # Liberty): carry = nand2, nand2, o21ai; !carry = a21o, o21ai
        ("sg13g2_nand2_1", "sg13g2_nand2_1", "sg13g2_o21ai_1", "sg13g2_a21o_1", "sg13g2_o21ai_1"),
        "ASD-CMOS dual-rail full-adder carry, Y = majority(A, B, C) (each rail uses only its "
        "own rail's inputs: majority is unate)"),
    "asdc_rcell_1": CellSpec(
        "asdc_rcell_1", "asdc", ("A",), ("Y",), lambda a: (a,),
        # both rails of Y = A & !RESET in kit cells: nor2b (Y = !A & B_N) per rail
        ("sg13g2_nor2b_1", "sg13g2_nor2b_1"),
        "ASD-CMOS R cell (null injector): Y = A while RESET = 0, Y = null while RESET = 1 "
        "(each rail's output inverter is a NOR2 with RESET)",
        extra_inputs=("RESET",), reset="null"),
    "asdc_rreg_1": CellSpec(
        "asdc_rreg_1", "asdc", ("A",), ("Y",), lambda a: (a,),
        # both rails held in kit cells: a latch with reset per rail
        ("sg13g2_dlhrq_1", "sg13g2_dlhrq_1"),
        "ASD-CMOS RREG: RESET = 1 gives null; with RESET = 0, Y takes A's valid value and holds "
        "it while A returns to null, until RESET rises (per rail an SR latch: X = NOR(A, Y), "
        "Y = NOR(X, RESET))",
        extra_inputs=("RESET",), reset="hold"),
    "asdc_xor2_1": CellSpec(
        "asdc_xor2_1", "asdc", ("A", "B"), ("Y",), lambda a, b: (a ^ b,),
        ("sg13g2_xor2_1", "sg13g2_xnor2_1"),
        "ASD-CMOS dual-rail XOR2, Y = A ^ B (each rail uses both rails of both inputs)"),
    "asdc_fasum_1": CellSpec(
        "asdc_fasum_1", "asdc", ("A", "B", "C"), ("Y",), lambda a, b, c: (a ^ b ^ c,),
        # what synthesis maps a sum and its complement to (yosys + abc on the kit's typ
        # Liberty, each alone as for the carry): sum = xnor2, xnor2; !sum = xor2, xnor2
        ("sg13g2_xnor2_1", "sg13g2_xnor2_1", "sg13g2_xor2_1", "sg13g2_xnor2_1"),
        "ASD-CMOS dual-rail full-adder sum, Y = A ^ B ^ C: two XOR2 stages in one cell "
        "(W = A ^ B inside, then Y = W ^ C), each asdc_xor2_1's networks and output inverters",
        # the single-stage BDD graph (8 + 8 devices per rail) did not close in the one-row
        # template (docs/layout_plans.md); the two stages do
        stages=(("asdc_xor2_1", ("A", "B"), "W"), ("asdc_xor2_1", ("W", "C"), "Y"))),
    "asdc_s2d_1": CellSpec(
        "asdc_s2d_1", "asdc", ("A",), ("Y",), lambda a: (a,),
        # Y_T = A & !RESET: nor2b (Y = !A & B_N); Y_F = !(A | RESET): nor2
        ("sg13g2_nor2b_1", "sg13g2_nor2_1"),
        "ASD-CMOS single-rail to dual-rail converter: RESET = 1 gives null, RESET = 0 gives "
        "Y = {A, !A} (an inverter and two NOR2 with RESET, as the R cell's output stage)",
        extra_inputs=("RESET",), reset="null", convert="s2d"),
    "asdc_d2s_1": CellSpec(
        "asdc_d2s_1", "asdc", ("A",), ("Y", "V"), lambda a: (a, 1),
        # Y = A_T: buf; V = A_T | A_F: or2
        ("sg13g2_buf_1", "sg13g2_or2_1"),
        "ASD-CMOS dual-rail to single-rail converter: Y = A_T (the value while V = 1), "
        "V = A_T | A_F (valid / completion; 0 at null)",
        convert="d2s"),
    "asdd_and2_1": CellSpec(
        "asdd_and2_1", "asdd", ("A", "B"), ("Y",), lambda a, b: (a & b,),
        ("sg13g2_and2_1", "sg13g2_or2_1"),
        "ASDDL dual-rail AND2: per rail a dynamic node precharged by a series PMOS pair on one "
        "input's two rails (Y_T's on A, Y_F's on B), the BDD NMOS network, an output inverter"),
    "asdd_rcell_1": CellSpec(
        "asdd_rcell_1", "asdd", ("A",), ("Y",), lambda a: (a,),
        # both rails of Y = A & !RESET in kit cells: nor2b (Y = !A & B_N) per rail
        ("sg13g2_nor2b_1", "sg13g2_nor2b_1"),
        "ASDDL R cell (null injector): Y = A while RESET = 0, Y = null while RESET = 1 (per "
        "rail a dynamic node precharged by a series PMOS pair on A's two rails, the A rail's "
        "NMOS, and the output NOR2 with RESET)",
        extra_inputs=("RESET",), reset="null"),
    "asdd_rreg_1": CellSpec(
        "asdd_rreg_1", "asdd", ("A",), ("Y",), lambda a: (a,),
        # both rails held in kit cells: a latch with reset per rail
        ("sg13g2_dlhrq_1", "sg13g2_dlhrq_1"),
        "ASDDL RREG: RESET = 1 gives null; with RESET = 0, Y takes A's valid value and holds "
        "it while A returns to null, until RESET rises (per rail a dynamic latch: X precharged "
        "by a series PMOS pair on A's rail and Y's, pulled down by A's rail, holding its low "
        "on charge; Y = NOR(X, RESET))",
        extra_inputs=("RESET",), reset="hold"),
    "asdd_ao21_1": CellSpec(
        "asdd_ao21_1", "asdd", ("A", "B", "C"), ("Y",), lambda a, b, c: ((a & b) | c,),
        ("sg13g2_a21o_1", "sg13g2_a21oi_1"),
        "ASDDL dual-rail AND-OR21, Y = (A & B) | C: per rail a dynamic node precharged by a "
        "series PMOS pair on one input's two rails (Y_T's on A, Y_F's on C; B carries none), "
        "the BDD NMOS network, an output inverter",
        # the pairs rotate over this order: A and C carry them. Of the choices, these (and B, C)
        # give the fewest NMOS (8) with the heaviest input rail at 2.1 um of gate (A_F, C_T),
        # as light as any choice; C first (as asdc_ao21_1) would put 3.0 um on C_F
        bdd_order=("A", "C", "B")),
    "asdd_facarry_1": CellSpec(
        "asdd_facarry_1", "asdd", ("A", "B", "C"), ("Y",),
        lambda a, b, c: ((a & b) | (a & c) | (b & c),),
        ("sg13g2_nand2_1", "sg13g2_nand2_1", "sg13g2_o21ai_1", "sg13g2_a21o_1", "sg13g2_o21ai_1"),
        "ASDDL dual-rail full-adder carry, Y = majority(A, B, C): per rail a dynamic node "
        "precharged by a series PMOS pair on one input's two rails (Y_T's on A, Y_F's on B; C "
        "carries none), the BDD NMOS network, an output inverter",
        # majority is symmetric: every choice of the two pair inputs (and every BDD order)
        # gives 12 NMOS and rails loaded 1.2 to 3.0 um of gate, the two 3.0 um rails on the
        # pair inputs (here A_F, B_T). The default rotation (A, B) leaves C without a pair,
        # 1.8 um on each rail: with asdd_fasum_1 (2.1 um on every input rail) the full adder
        # loads C_T and C_F alike (3.9 um), A and B 3.3 / 5.1 um. C is the carry-in of a ripple
        # or carry-save chain, the input on the chain's path: it carries no pair wiring and
        # the same load on both rails, as the paper's section 3 asks of the pair inputs' load
    ),
    "asdd_fasum_1": CellSpec(
        "asdd_fasum_1", "asdd", ("A", "B", "C"), ("Y",), lambda a, b, c: (a ^ b ^ c,),
        ("sg13g2_xnor2_1", "sg13g2_xnor2_1", "sg13g2_xor2_1", "sg13g2_xnor2_1"),
        "ASDDL dual-rail full-adder sum, Y = A ^ B ^ C: two XOR2 stages in one cell (W = A ^ B "
        "inside, then Y = W ^ C), each asdd_xor2_1's networks, precharge pairs and output "
        "inverters (W_T's pair on A, W_F's on B, Y_T's on W, Y_F's on C)",
        # two stages, not one (docs/reports/sum_forms.md): the one-stage BDD form is ~10 % faster
        # in its worst case, but the two stages are 22 % faster with C (the carry-in) arriving
        # last, droop a fifth as much and need 20 gate columns against 22
        stages=(("asdd_xor2_1", ("A", "B"), "W"), ("asdd_xor2_1", ("W", "C"), "Y"))),
    "asdd_or2_1": CellSpec(
        "asdd_or2_1", "asdd", ("A", "B"), ("Y",), lambda a, b: (a | b,),
        ("sg13g2_or2_1", "sg13g2_and2_1"),
        "ASDDL dual-rail OR2: per rail a dynamic node precharged by a series PMOS pair on one "
        "input's two rails (Y_T's on A, Y_F's on B), the BDD NMOS network, an output inverter"),
    "asdd_xor2_1": CellSpec(
        "asdd_xor2_1", "asdd", ("A", "B"), ("Y",), lambda a, b: (a ^ b,),
        ("sg13g2_xor2_1", "sg13g2_xnor2_1"),
        "ASDDL dual-rail XOR2, Y = A ^ B: per rail a dynamic node precharged by a series PMOS "
        "pair on one input's two rails (Y_T's on A, Y_F's on B), the BDD NMOS network (both "
        "rails of both inputs), an output inverter"),
    "dcvs_and2_1": CellSpec(
        "dcvs_and2_1", "dcvs", ("A", "B"), ("Y",), lambda a, b: (a & b,),
        ("sg13g2_and2_1", "sg13g2_or2_1"),
        "DCVS-domino dual-rail AND2, the comparison baseline: per rail the BDD NMOS network on "
        "a clocked NMOS foot, a clocked precharge PMOS, an output inverter (CLK low: precharge, "
        "outputs null; CLK high: evaluate)",
        extra_inputs=("CLK",)),
    "dcvs_xor2_1": CellSpec(
        "dcvs_xor2_1", "dcvs", ("A", "B"), ("Y",), lambda a, b: (a ^ b,),
        ("sg13g2_xor2_1", "sg13g2_xnor2_1"),
        "DCVS-domino dual-rail XOR2, the comparison baseline: per rail the BDD NMOS network of "
        "asdc_xor2_1 (each rail uses both rails of both inputs) on a clocked NMOS foot, a clocked "
        "precharge PMOS, an output inverter (CLK low: precharge, outputs null; CLK high: evaluate)",
        extra_inputs=("CLK",)),
}
