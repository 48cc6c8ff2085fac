"""BDD-derived networks (asdlib/networks.py): every committed ASD-CMOS schematic is exactly
the derived network (names, gates, drains, sources); the derived networks of the functions
the library needs next evaluate correctly at switch level; a damaged derivation is caught."""
import re
from types import SimpleNamespace

import pytest

from asdlib import netlist, schematic, switchlevel
from asdlib.cells import CELLS, CellSpec
from asdlib.networks import Device, cell_devices, null_inputs

COMBINATIONAL = list(CELLS)   # R cell, RREG, ASDDL and the DCVS-domino baseline too
# functions the ASD-CMOS set needs next (the full cell set), checked before their cells exist
NEXT = {
    "xor2": CellSpec("xor2", "asdc", ("A", "B"), ("Y",), lambda a, b: (a ^ b,), ()),
    "ao21": CellSpec("ao21", "asdc", ("A", "B", "C"), ("Y",), lambda a, b, c: ((a & b) | c,), ()),
    "fasum": CellSpec("fasum", "asdc", ("A", "B", "C"), ("Y",), lambda a, b, c: (a ^ b ^ c,), ()),
    "facarry": CellSpec("facarry", "asdc", ("A", "B", "C"), ("Y",),
                        lambda a, b, c: ((a & b) | (a & c) | (b & c),), ()),
}


def topology(devs):
    return sorted((d.name, d.type, d.g, d.d, d.s) for d in devs)


@pytest.mark.parametrize("cell", COMBINATIONAL)
def test_committed_schematic_is_the_derived_network(cell):
    sub = netlist.read(netlist.committed_cdl(cell))
    assert topology(sub.devices) == topology(cell_devices(cell))


@pytest.mark.parametrize("name", sorted(NEXT))
def test_derived_network_evaluates(name, monkeypatch):
    spec = NEXT[name]
    monkeypatch.setitem(CELLS, name, spec)
    devs = cell_devices(name)
    assert switchlevel.check(SimpleNamespace(devices=devs), spec) == []


def test_damaged_network_is_caught(monkeypatch):
    """The xor2 network with one transistor's gate moved to the other rail must fail."""
    spec = NEXT["xor2"]
    monkeypatch.setitem(CELLS, "xor2", spec)
    devs = cell_devices("xor2")
    d0 = next(d for d in devs if d.g == "A_T" and d.type == "nmos")
    bad = [Device(d.name, d.type, "A_F", d.drain, d.source) if d is d0 else d for d in devs]
    errs = switchlevel.check(SimpleNamespace(devices=bad), spec)
    # a valid input state evaluates wrong (not only a null-propagation rule)
    assert any(e.startswith("switch-level A=") and "null" not in e.split(":")[0] for e in errs), errs


@pytest.mark.parametrize("cell", COMBINATIONAL)
def test_committed_schematic_is_what_the_writer_makes(cell):
    assert schematic.stale(cell) == []


def test_writer_check_catches_an_edited_schematic(tmp_path):
    """A schematic with one device width edited by hand is reported stale."""
    cell = COMBINATIONAL[0]
    sch, sym = schematic.paths(cell)
    bad = tmp_path / sch.name
    bad.write_text(sch.read_text().replace("w=0.90u", "w=0.80u", 1))
    assert schematic.stale(cell, sch=bad, sym=sym) == [str(bad)]


def _rails_used(devs, rail):
    """Input rails gating the logic network of output rail `rail` (T or F)."""
    return {d.g.split("_")[1] for d in devs
            if d.name[2] == rail and not d.name.startswith(("MNI", "MPI"))}


def test_unate_rails_use_only_their_own_inputs(monkeypatch):
    """Majority is unate in every input: each rail of the carry is gated only by inputs of its
    own rail (no input crosses between the rails); XOR is not unate, and its rails use both."""
    for name, own in (("facarry", True), ("xor2", False)):
        monkeypatch.setitem(CELLS, name, NEXT[name])
        devs = cell_devices(name)
        for rail in "TF":
            assert (_rails_used(devs, rail) == {rail}) is own, (name, rail)


def test_fasum_is_two_xor2_stages():
    """The full-adder sum (CellSpec.stages): stage W is asdc_xor2_1's network on A, B making the
    node pair W_T / W_F, stage Y the same network on W, C; every device of the XOR2 appears once
    per stage under its stage's name, and the cell evaluates at switch level under every valid
    and partly null input state."""
    spec = CELLS["asdc_fasum_1"]
    devs = cell_devices("asdc_fasum_1")
    xor = cell_devices("asdc_xor2_1")
    assert len(devs) == 2 * len(xor) == 40
    assert len({d.name for d in devs}) == 40
    inner = [d for d in devs if d.name[2:4] in ("WT", "WF", "IW")]      # stage W
    assert {d.drain for d in inner if d.name.startswith(("MNI", "MPI"))} == {"W_T", "W_F"}
    # stage Y reads W exactly where the XOR2 reads A, and C where it reads B
    rename = {"A_T": "W_T", "A_F": "W_F", "B_T": "C_T", "B_F": "C_F"}
    last = sorted((d.type, rename.get(d.g, d.g)) for d in xor)
    assert sorted((d.type, d.g) for d in devs if d not in inner) == last
    assert switchlevel.check(SimpleNamespace(devices=devs), spec) == []


def test_asdd_fasum_is_two_asdd_xor2_stages():
    """The ASDDL sum: stage W is asdd_xor2_1's networks and precharge pairs on A, B (W_T's pair
    on A, W_F's on B), stage Y the same on W, C (Y_T's pair on W, Y_F's on C); every device of
    the XOR2 appears once per stage, and Y_T is nulled by A or B (through W), Y_F by C."""
    devs = cell_devices("asdd_fasum_1")
    xor = cell_devices("asdd_xor2_1")
    assert len(devs) == 2 * len(xor) == 32
    assert len({d.name for d in devs}) == 32
    inner = [d for d in devs if d.name[2:4] in ("WT", "WF", "IW")]      # stage W
    xw = {"X_T": "X_WT", "X_F": "X_WF"}
    assert sorted((d.type, d.g) for d in inner) == sorted((d.type, xw.get(d.g, d.g)) for d in xor)
    rename = {"A_T": "W_T", "A_F": "W_F", "B_T": "C_T", "B_F": "C_F"}
    assert sorted((d.type, d.g) for d in devs if d not in inner) == \
        sorted((d.type, rename.get(d.g, d.g)) for d in xor)
    pairs = {t: sorted(d.g for d in inner if d.type == "pmos" and d.name[2:4] == t)
             for t in ("WT", "WF")}
    assert pairs == {"WT": ["A_F", "A_T"], "WF": ["B_F", "B_T"]}
    last = {d.name: d.g for d in devs if d.type == "pmos" and d not in inner and not d.name.startswith("MPI")}
    assert last == {"MPTW": "W_T", "MPTW2": "W_F", "MPFC": "C_T", "MPFC2": "C_F"}
    spec = CELLS["asdd_fasum_1"]
    assert [null_inputs(spec, p) for p in spec.output_pins] == [("A", "B"), ("C",)]


def test_fasum_with_the_stages_joined_wrong_is_caught():
    """Damaged copy: stage Y reading W's rails swapped (W_T where W_F belongs): the switch-level
    check must find a valid state evaluating wrong."""
    spec = CELLS["asdc_fasum_1"]
    devs = cell_devices("asdc_fasum_1")
    swap = {"W_T": "W_F", "W_F": "W_T"}
    bad = [Device(d.name, d.type, swap.get(d.g, d.g), d.drain, d.source) for d in devs]
    errs = switchlevel.check(SimpleNamespace(devices=bad), spec)
    assert any(e.startswith("switch-level A=") and "expected" in e for e in errs), errs


@pytest.mark.parametrize("stages, why", [
    ((("asdc_xor2_1", ("A", "B"), "W"), ("asdc_xor2_1", ("W", "C"), "Z")), "must make the cell's output Y"),
    ((("asdc_xor2_1", ("A", "V"), "W"), ("asdc_xor2_1", ("W", "C"), "Y")), "reads ['V']"),
    ((("asdc_rreg_1", ("A",), "W"), ("asdc_xor2_1", ("W", "C"), "Y")), "not a plain ASD-CMOS cell"),
])
def test_bad_stages_stop_with_a_reason(stages, why, monkeypatch):
    from dataclasses import replace
    monkeypatch.setitem(CELLS, "bad", replace(CELLS["asdc_fasum_1"], name="bad", stages=stages))
    with pytest.raises(ValueError, match=re.escape(why)):
        cell_devices("bad")
