"""Damaged-copy recipes for the full-adder sum asdc_fasum_1 (Y = A ^ B ^ C), made at test
time from the real GDS under build/test/damaged/:
  rail_swapped    - A_T and C_T swapped (A_F, C_F in place), as a mis-wired instance: the
                    copy reads A from {C_T, A_F} and C from {A_T, C_F}           -> LVS mismatch,
                    simulation fails (a valid vector gives one input null and the other {1,1})
  inputs_swapped  - A and C swapped, both rails: the sum is symmetric in its inputs, so the
                    function is unchanged and only LVS can see it (stage W reads C) -> LVS mismatch
  inner_cut       - the first uncontacted series node between two gates cut (an Activ slit)
                                                                                  -> LVS mismatch,
                    simulation fails (a rail that must rise does not)"""
from pathlib import Path

from asdlib.signoff import damage
from cases.physical_damage import DAMAGED

CELL = "asdc_fasum_1"


def rail_swapped(gds: Path) -> tuple[Path, str]:
    out = DAMAGED / "lvs" / f"{CELL}_railswap.gds"
    return out, damage.swap_labels(gds, out, [("A_T", "C_T")], top=CELL)


def inputs_swapped(gds: Path) -> tuple[Path, str]:
    out = DAMAGED / "lvs" / f"{CELL}_swapped.gds"
    return out, damage.swap_labels(gds, out, [("A_T", "C_T"), ("A_F", "C_F")], top=CELL)


def inner_cut(gds: Path) -> tuple[Path, str]:
    out = DAMAGED / "lvs" / f"{CELL}_innercut.gds"
    return out, damage.cut_inner_node(gds, out, top=CELL)
