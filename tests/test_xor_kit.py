"""XOR against every kit cell: the real cell equals none; a kit cell posing as ours is caught."""
import pytest

from asdlib.signoff.xor_kit import format_result, xor_against_kit
from cases.physical_damage import kit_as_ours, real_cell  # noqa: F401  (fixture)


def test_xor_real_cell_not_a_kit_cell(real_cell):
    r = xor_against_kit(real_cell.gds, real_cell.name)
    print(format_result(r))
    assert r.n_kit > 80
    assert r.passed, format_result(r)


@pytest.mark.parametrize("mirrored", [False, True])
def test_xor_fails_on_kit_cell_as_ours(mirrored):
    gds, name = kit_as_ours("sg13g2_and2_1", mirrored)
    r = xor_against_kit(gds, name)
    print(format_result(r))
    assert not r.passed
    assert r.equal[0][0] == "sg13g2_and2_1", format_result(r)
