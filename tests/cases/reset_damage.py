"""Damaged copies of the R cells (asdc_rcell_1, asdd_rcell_1) and the RREGs (asdc_rreg_1,
asdd_rreg_1), made at test time from the real views:
- drop_reset_pulldowns: a netlist (CDL or extracted) without the NMOS devices gated by RESET,
  so RESET can no longer pull the outputs null (switch-level and the functional RESET check
  must fail; for the RREG: null never appears at its output);
- ignore_reset_in_model: a Verilog library whose R-cell model reads RESET as constant 0
  (the model testbench must fail);
- forget_hold_in_model: a Verilog library whose RREG model follows a null input instead of
  holding (the model testbench must fail);
- pair_on_input: the ASDDL RREG with each latch node's feedback PMOS gated by the input's
  other rail, i.e. the ASDDL pair on the input's two rails, which precharges the node
  whenever the input returns to null (the hold checks must fail).
"""
from pathlib import Path

from cases.netlist_damage import drop_devices_gated_by, regate_devices

CELL = "asdc_rcell_1"
RREG = "asdc_rreg_1"
R_CELLS = [CELL, "asdd_rcell_1"]      # every R cell (ASD-CMOS, ASDDL)
RREGS = [RREG, "asdd_rreg_1"]         # every RREG


def drop_reset_pulldowns(netlist: Path, out: Path) -> Path:
    """Copy of the netlist without the NMOS transistors gated by RESET."""
    return drop_devices_gated_by(netlist, out, "RESET", "nmos")


def pair_on_input(netlist: Path, out: Path) -> Path:
    """Copy of the ASDDL RREG netlist whose feedback PMOS (gated by Y_T / Y_F) is gated by
    A_F / A_T: each rail's pull-up becomes the pair on A's two rails."""
    mid = Path(out).with_suffix(".half" + Path(out).suffix)
    return regate_devices(regate_devices(netlist, mid, "Y_T", "pmos", "A_F"), out, "Y_F", "pmos", "A_T")


def _replace_once(verilog: Path, out: Path, old: str, new: str, what: str) -> Path:
    text = Path(verilog).read_text()
    if old not in text:
        raise ValueError(f"recipe did not find {what}")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text.replace(old, new))
    return out


def ignore_reset_in_model(verilog: Path, out: Path) -> Path:
    """Copy of the Verilog library whose R-cell case statement sees RESET as 1'b0."""
    return _replace_once(verilog, out, "case ({A_T, A_F, RESET})", "case ({A_T, A_F, 1'b0})",
                         "the R cell's case statement")


def forget_hold_in_model(verilog: Path, out: Path) -> Path:
    """Copy of the Verilog library whose RREG model outputs null on a null input."""
    return _replace_once(verilog, out, "2'b00: y = y;", "2'b00: y = 2'b00;", "the RREG's hold")
