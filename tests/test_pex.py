"""Magic extraction (asdlib.signoff.pex) -> ngspice DC operating points with the kit models.

The kit and2_1 (written alone into build/test/test_pex/dev/) is extracted here; our real cell's
netlist is the one `make pex` extracted (build/pex/<cell>.spice), read, not extracted again;
both netlists must compute the logic function at DC. A copy without contacts (tests/cases/
pex_damage.py) must fail the same check for the reason it names: ngspice gives an operating
point, and an output that must be high is not (a simulator crash fails the test). The
canonical form of Magic's netlist gives every element its own name, a floating node's too.
Missing inputs fail with an error naming what is missing: a GDS without the cell, our cell
with a pin label removed, and a netlist from Magic with a port left off its `.subckt` line.
"""
import pytest

from asdlib.cells import CELLS
from asdlib.signoff import extract_cell, kit_gds, pex
from asdlib.signoff.pex import PEX_DIR, canonical, extract, op_points, subckt_ports
from cases.pex_damage import drop_port, remove_contacts, remove_label
from cases.physical_damage import real_cell  # noqa: F401  (fixture)
from conftest import WORK_ROOT, make_target

VDD = 1.2
WORK = WORK_ROOT / "test_pex"     # extractions and benches (not make's build/pex)
DEV = WORK / "dev"


def logic_ok(v: float, bit: int) -> bool:
    return v > 0.9 * VDD if bit else v < 0.1 * VDD


def kit_and2_wrong(netlist, work) -> list[str]:
    """A,B -> X = A&B at DC for the kit and2_1 netlist: the vectors whose X is wrong. ngspice
    giving no operating point raises: a crash is not a verdict on the netlist."""
    vecs = [(a, b) for a in (0, 1) for b in (0, 1)]
    ops = op_points(netlist, "sg13g2_and2_1",
                    [dict(A=a * VDD, B=b * VDD, VDD=VDD, VSS=0) for a, b in vecs], work)
    return [f"A={a} B={b}: X = {op['X']:.3f} V, expected {a & b}"
            for (a, b), op in zip(vecs, ops) if not logic_ok(op["X"], a & b)]


def dual_rail_wrong(netlist, cell, work) -> list[str]:
    """Every valid dual-rail input vector at DC: the output rails that are wrong ("<vector>:
    <rail> = <V>, expected <bit>"). ngspice giving no operating point raises."""
    spec = CELLS[cell]
    cases, biases = [], []
    for ins, outs in spec.valid_vectors():
        bias = {"VDD": VDD, "VSS": 0.0}
        for n, v in ins.items():
            t, f = spec.rails(v)
            bias[f"{n}_T"], bias[f"{n}_F"] = t * VDD, f * VDD
        cases.append((ins, outs))
        biases.append(bias)
    ops = op_points(netlist, cell, biases, work)
    wrong = []
    for (ins, outs), op in zip(cases, ops):
        vec = " ".join(f"{n}={v}" for n, v in ins.items())
        for n, v in outs.items():
            for rail, bit in zip(("T", "F"), spec.rails(v)):
                if not logic_ok(op[f"{n}_{rail}"], bit):
                    wrong.append(f"{vec}: {n}_{rail} = {op[f'{n}_{rail}']:.3f} V, expected {bit}")
    return wrong


@pytest.fixture(scope="module")
def kit_and2():
    return extract_cell(kit_gds(), "sg13g2_and2_1", DEV / "sg13g2_and2_1.gds")


def test_kit_and2_extracts_and_works(kit_and2):
    """Independent of `make pex`: the kit's and2_1, which no stage extracts."""
    net = extract("sg13g2_and2_1", kit_and2, DEV / "pex")
    text = net.read_text()
    assert sorted(subckt_ports(text, "sg13g2_and2_1")) == ["A", "B", "VDD", "VSS", "X"]
    assert "extresist" in text.splitlines()[0]          # RC, not the C-only fallback
    assert kit_and2_wrong(net, DEV / "op") == []


def test_kit_and2_without_contacts_fails(kit_and2):
    bad = remove_contacts(kit_and2, DEV / "damaged" / "sg13g2_and2_1.gds")
    net = extract("sg13g2_and2_1", bad, DEV / "damaged" / "pex")
    wrong = kit_and2_wrong(net, DEV / "damaged" / "op")
    # no contact: nothing drives X, so it cannot rise for A = B = 1
    assert any(w.startswith("A=1 B=1: X =") and w.endswith("expected 1") for w in wrong), wrong


def stage_pex(cell: str):
    """The netlist `make pex` extracted from the cell's GDS (build/pex/<cell>.spice)."""
    return make_target(PEX_DIR / f"{cell}.spice")


def test_real_cell_extracts_and_works(real_cell):
    """The extraction is `make pex`'s, read, not run again. The DC check is independent of
    `make char`: operating points at every valid vector, where char runs transients."""
    net = stage_pex(real_cell.name)
    assert sorted(subckt_ports(net.read_text(), real_cell.name)) == \
        sorted(CELLS[real_cell.name].ports)
    assert dual_rail_wrong(net, real_cell.name, WORK / "real" / "op") == []


def test_real_cell_without_contacts_fails(real_cell):
    bad = remove_contacts(real_cell.gds, WORK / "damaged" / f"{real_cell.name}.gds")
    net = extract(real_cell.name, bad, WORK / "damaged")
    wrong = dual_rail_wrong(net, real_cell.name, WORK / "damaged" / "op")
    # no contact: no output rail is driven, so the rails that must rise stay low
    assert any(w.endswith("expected 1") for w in wrong), wrong


def test_canonical_renumbers_a_floating_capacitor():
    """Magic numbers a floating node's capacitor apart from the others (`$ **FLOATING`): the
    canonical netlist renumbers it with them (no repeated name, which ngspice refuses), its
    comment kept."""
    raw = (".subckt c a b\nC0 b a 1f\nC1 a 0 2f\nC1 n 0 3f $ **FLOATING\nR0 a b 10\n.ends\n")
    text = canonical(raw)
    names = [l.split()[0] for l in text.splitlines() if l[:1] in "CR"]
    assert sorted(names) == ["C0", "C1", "C2", "R0"], text
    assert "C1 0 n 3f $ **FLOATING" in text.splitlines(), text      # sorted by its nodes
    assert canonical(text) == text


def test_gds_without_the_cell_fails(real_cell):
    with pytest.raises(ValueError, match="no cell asdc_nocell"):
        extract("asdc_nocell", real_cell.gds, WORK / "nocell")


def test_cell_with_a_pin_label_removed_fails(real_cell):
    """Before: Magic made ports of the labels left and the netlist lacked the pin."""
    pin = CELLS[real_cell.name].input_pins[0]
    gds = remove_label(real_cell.gds, WORK / "nolabel" / f"{real_cell.name}.gds", real_cell.name, pin)
    with pytest.raises(ValueError, match=rf"labels of {real_cell.name} are not its ports: "
                                         rf"missing \['{pin}'\]"):
        extract(real_cell.name, gds, WORK / "nolabel")


def test_netlist_with_a_port_missing_fails(monkeypatch, real_cell):
    """Magic's netlist (a stand-in: `make pex`'s extraction with one port left off) must have
    every label as a port."""
    pin = CELLS[real_cell.name].output_pins[0]
    text = drop_port(stage_pex(real_cell.name).read_text(), real_cell.name, pin)

    def magic(cell, gds, labels, work, rc):
        spice = work / f"{cell}.spice"
        spice.write_text(text)
        return spice, "stand-in: no Magic run"
    monkeypatch.setattr(pex, "_run_magic", magic)
    with pytest.raises(RuntimeError, match=rf"ports .* != labels .*'{pin}'"):
        extract(real_cell.name, real_cell.gds, WORK / "noport")


def test_extraction_repeats_byte_for_byte(monkeypatch):
    """Three extractions of one GDS, into folders of different path lengths and under callers
    with different environments, write one file (pex.magic_command, magic_env: no address
    randomisation, the same arguments, environment and file names). Before, one capacitance of
    asdd_rcell_1 came out 0.5182f or 0.51821f by the run (with randomisation, and then by the
    run's folder), and a Liberty made from one differed from one made from the other past
    libcompare's tolerance."""
    cell = "asdd_rcell_1"
    gds = make_target(PEX_DIR.parent / "gds" / f"{cell}.gds")
    outs = []
    for n, name in enumerate(("a", "bb_longer", "c/with/more/levels")):
        monkeypatch.setenv("WHETRA_TEST_PADDING", "x" * (700 * n))     # the caller's environment
        outs.append(extract(cell, gds, WORK / "repeat" / name))
    texts = [p.read_text() for p in outs]
    assert texts[0] and all(t == texts[0] for t in texts[1:])
    assert pex.magic_command()[:3] == ["setarch", pex.platform.machine(), "-R"]
    assert pex.magic_command()[-1] == pex.SCRIPT and "/" not in pex.SCRIPT
    assert set(pex.magic_env()) == {"PATH", "PDK", "PDK_ROOT", "HOME"}
