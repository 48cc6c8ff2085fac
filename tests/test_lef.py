"""LEF view (asdlib.views.lef): writer and the LEF-vs-GDS / pin-access check.

The real cell's LEF must pass check_lef; a copy with one pin's RECTs moved 0.5 um
(tests/cases/lef_damage.py) must fail it, and so must the file cut off before its END LIBRARY,
before its MACRO's END or inside a PIN. The writer must reproduce the kit's own pin and
OBS geometry and antenna areas for the kit and2_1, and write again the text `make buildviews`
wrote; given the real antenna extraction with a device parameter (w, l, ad, as) removed or a
device line cut, it must fail naming it, and with an input pin that gates no device it writes
that pin without an antenna area.

The real cell's LEF and antenna extraction are `make buildviews`'s: its MACRO of
build/lib/whetra_asd.lef (as a one-macro library) and the C-only Magic netlist the stage's
writer read (build/lef/antenna/<cell>.spice); the writer runs here once, to be compared with it.
"""
import os
import re
from pathlib import Path

import pytest

from asdlib import BUILD
from asdlib.cells import CELLS
from asdlib.signoff import extract_cell, kit_gds, pex
from asdlib.views.lef import LEF_WORK, check_lef, macro, parse_lef, write_library
from cases.lef_damage import (cut_device_line, cut_lef, damaged_lef, drop_device_param,
                              ungate)
from cases.physical_damage import real_cell  # noqa: F401  (fixture)
from conftest import WORK_ROOT, make_target

OUT = WORK_ROOT / "test_lef"      # LEF files and antenna extractions (not make's build/lef)
MADE_LEF = BUILD / "lib" / "whetra_asd.lef"   # `make buildviews`'s library LEF
KIT_ROLES = {"A": ("INPUT", "SIGNAL"), "B": ("INPUT", "SIGNAL"), "X": ("OUTPUT", "SIGNAL"),
             "VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND")}


def one_macro_library(text: str, cell: str) -> str:
    """A library LEF's text with every MACRO but `cell`'s removed (each with the blank line
    after it): what write_library([cell]) writes. A text without that MACRO is an error."""
    blocks = list(re.finditer(r"^MACRO (\S+)\n.*?^END \1\n\n?", text, re.M | re.S))
    if cell not in [b.group(1) for b in blocks]:
        raise ValueError(f"no MACRO {cell} in the LEF")
    for b in reversed(blocks):
        if b.group(1) != cell:
            text = text[:b.start()] + text[b.end():]
    return text


@pytest.fixture(scope="module")
def real_lef(real_cell):
    """The real cell's MACRO of `make buildviews`'s library LEF, as a one-macro library."""
    made = make_target(MADE_LEF)
    out = OUT / "whetra_asd.lef"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(one_macro_library(made.read_text(), real_cell.name))
    return out


def test_real_lef_passes(real_cell, real_lef):
    r = check_lef(real_lef, real_cell.gds, real_cell.name)
    print(r.access)
    assert r.ok, r.errors
    m = parse_lef(real_lef.read_text())[real_cell.name]
    assert set(m.pins) == set(CELLS[real_cell.name].ports)


def test_shifted_pin_fails(real_cell, real_lef):
    pin = CELLS[real_cell.name].input_pins[0]
    bad = damaged_lef(real_lef, OUT / "damaged" / "whetra_asd.lef", real_cell.name, pin)
    r = check_lef(bad, real_cell.gds, real_cell.name)
    print(r.errors)
    assert not r.ok
    assert any(e.startswith(f"LEF pin {pin}:") for e in r.errors)


@pytest.mark.parametrize("garble", ["macro removed", "macro cut off"])
def test_one_macro_library_of_a_garbled_lef_fails(real_cell, real_lef, garble):
    """The stage's LEF with the cell's MACRO removed, or cut off before its END: no library of
    that MACRO is made from it."""
    text = MADE_LEF.read_text()
    name = real_cell.name
    if garble == "macro removed":
        block = re.search(rf"^MACRO {name}\n.*?^END {name}\n", text, re.M | re.S).group(0)
        bad = text.replace(block, "")
    else:
        bad = cut_lef(text, f"END {name}")
    assert bad != text and f"\nEND {name}\n" not in bad
    with pytest.raises(ValueError, match=f"no MACRO {name} in the LEF"):
        one_macro_library(bad, name)


def test_lef_is_deterministic(real_cell, real_lef):
    """The writer run again on the cell (its own antenna extraction) writes the text the
    stage wrote for it."""
    again = write_library([real_cell.name], OUT / "again.lef", real_cell.gds.parent, work=OUT / "work_again")
    assert again.read_text() == real_lef.read_text()


def test_writer_reproduces_kit_and2():
    """Independent of `make buildviews`: the writer on the kit's and2_1 against the kit's own
    LEF."""
    gds = extract_cell(kit_gds(), "sg13g2_and2_1", OUT / "dev" / "sg13g2_and2_1.gds")
    ours = OUT / "dev" / "sg13g2_and2_1.lef"
    ours.parent.mkdir(parents=True, exist_ok=True)
    ours.write_text(macro(gds, "sg13g2_and2_1", roles=KIT_ROLES, work=OUT / "dev")
                    + "END LIBRARY\n")
    kit_lef = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
    kit = parse_lef(kit_lef.read_text())["sg13g2_and2_1"]
    mine = parse_lef(ours.read_text())["sg13g2_and2_1"]
    assert mine.size == kit.size
    for p in KIT_ROLES:
        assert (mine.pins[p] ^ kit.pins[p]).is_empty(), p
    assert "ANTENNAGATEAREA 0.1924" in ours.read_text()
    assert "ANTENNADIFFAREA 0.6324" in ours.read_text()
    # the kit's pins are drawn for off-grid pin access: only the geometry checks must pass
    errs = check_lef(ours, gds, "sg13g2_and2_1").errors
    assert [e for e in errs if "access point" not in e] == [], errs



@pytest.mark.parametrize("before", ["END LIBRARY", "END {cell}", "END {pin}"])
def test_lef_cut_off_fails(real_cell, real_lef, before):
    """Cut before END LIBRARY or before the MACRO's END: every pin is whole (before, such a
    file passed); cut inside the last signal pin."""
    pin = CELLS[real_cell.name].output_pins[-1]
    line = before.format(cell=real_cell.name, pin=pin)
    bad = OUT / "cut" / f"{line.replace(' ', '_')}.lef"
    bad.parent.mkdir(parents=True, exist_ok=True)
    bad.write_text(cut_lef(real_lef.read_text(), line))
    r = check_lef(bad, real_cell.gds, real_cell.name)
    assert any("cut off" in e for e in r.errors), r.errors


def _antenna_netlist(real_cell, real_lef) -> str:
    """The C-only extraction the stage's writer read for the real_lef fixture's MACRO."""
    return (LEF_WORK / "antenna" / f"{real_cell.name}.spice").read_text()


def _macro_on(monkeypatch, real_cell, net_text: str, tag: str) -> str:
    """macro() of the real cell, its antenna extraction replaced by `net_text`."""
    net = OUT / "garbled" / tag / f"{real_cell.name}.spice"
    net.parent.mkdir(parents=True, exist_ok=True)
    net.write_text(net_text)
    monkeypatch.setattr(pex, "extract", lambda *a, **k: net)
    return macro(real_cell.gds, real_cell.name, work=OUT / "garbled" / tag)


@pytest.mark.parametrize("key,pin", [("w", "in"), ("l", "in"), ("ad", "out"), ("as", "out")])
def test_antenna_device_parameter_missing_fails(monkeypatch, real_cell, real_lef, key, pin):
    """Before: a missing parameter counted as 0 and the pin's ANTENNA line was dropped."""
    spec = CELLS[real_cell.name]
    net = spec.input_pins[0] if pin == "in" else spec.output_pins[0]
    text = drop_device_param(_antenna_netlist(real_cell, real_lef), net, key)
    with pytest.raises(ValueError, match=f"device line without {key}="):
        _macro_on(monkeypatch, real_cell, text, f"no_{key}")


def test_antenna_device_line_cut_fails(monkeypatch, real_cell, real_lef):
    """Before: a line the device pattern did not match was skipped."""
    net = CELLS[real_cell.name].input_pins[0]
    text = cut_device_line(_antenna_netlist(real_cell, real_lef), net)
    with pytest.raises(ValueError, match="device line that does not parse"):
        _macro_on(monkeypatch, real_cell, text, "cut_line")


def test_antenna_pin_gating_nothing_has_no_gate_area(monkeypatch, real_cell, real_lef):
    """By connectivity an input that gates no device has no ANTENNAGATEAREA: no error, and
    the other inputs keep theirs."""
    spec = CELLS[real_cell.name]
    net = spec.input_pins[0]
    text = _macro_on(monkeypatch, real_cell, ungate(_antenna_netlist(real_cell, real_lef), net),
                     "ungated")
    pins = {p: text.split(f"  PIN {p}\n")[1].split(f"  END {p}\n")[0] for p in spec.input_pins}
    assert "ANTENNAGATEAREA" not in pins[net]
    assert all("ANTENNAGATEAREA" in pins[p] for p in spec.input_pins if p != net), text
