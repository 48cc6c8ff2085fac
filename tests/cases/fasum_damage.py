"""Damaged-copy recipes for the full-adder cells (Y = A ^ B ^ C, or majority(A, B, C)): the
sums asdc_fasum_1, asdd_fasum_1 and the ASDDL carry asdd_facarry_1, made at test time from the
real GDS under build/test/damaged/:
  rail_swapped    - A_T and C_T swapped (A_F, C_F in place), as a mis-wired instance: the
                    copy reads A from {C_T, A_F} and C from {A_T, C_F}           -> LVS mismatch,
                    simulation fails (a valid vector gives one input null and the other {1,1})
  inputs_swapped  - A and C swapped, both rails: the sum and the carry are symmetric in their
                    inputs, so the function is unchanged and only LVS can see it -> LVS mismatch
  inner_cut       - the first uncontacted series node between two gates cut (an Activ slit)
                                                                                  -> LVS mismatch,
                    simulation fails (a rail that must rise does not)"""
from pathlib import Path

from asdlib.signoff import damage
from cases.physical_damage import DAMAGED

CELL = "asdc_fasum_1"
CELLS_DAMAGED = ("asdc_fasum_1", "asdd_fasum_1", "asdd_facarry_1")


def rail_swapped(gds: Path, cell: str = CELL) -> tuple[Path, str]:
    out = DAMAGED / "lvs" / f"{cell}_railswap.gds"
    return out, damage.swap_labels(gds, out, [("A_T", "C_T")], top=cell)


def inputs_swapped(gds: Path, cell: str = CELL) -> tuple[Path, str]:
    out = DAMAGED / "lvs" / f"{cell}_swapped.gds"
    return out, damage.swap_labels(gds, out, [("A_T", "C_T"), ("A_F", "C_F")], top=cell)


def inner_cut(gds: Path, cell: str = CELL) -> tuple[Path, str]:
    out = DAMAGED / "lvs" / f"{cell}_innercut.gds"
    return out, damage.cut_inner_node(gds, out, top=cell)
