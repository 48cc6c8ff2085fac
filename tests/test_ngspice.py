"""How asdlib.char.ngspice reads an ngspice log: a tiny RC deck is run by ngspice itself (a
crossing found, one not found, a maximum), then garbled copies of its log are printed by a
stand-in ngspice (tests/cases/log_damage.py) and must each fail: a measurement's result
removed, an error line about a measurement that is not the no-crossing failure, any other
error line, a failure echo without its error line, an aborted run, a non-zero exit. A window
past the stop time (ngspice would give 0 for it without an error) fails before reading; one
ending at the stop time passes. A .control block's measurements (one transient per point, as
the timing-table bench runs them) are read the same way: each against the stop time of the
last `tran` command before it, its no-crossing error line found wherever the log holds it
(after the rest, with stderr)."""
import os

import pytest

from asdlib.char import ngspice
from cases.log_damage import add_lines, drop_measurement, stand_in_ngspice
from conftest import WORK_ROOT

WORK = WORK_ROOT / "test_ngspice"
STOP_NS = 5


def deck(*extra: str) -> str:
    """1 V ramp into 1 kOhm / 1 pF: b reaches about 0.77 V at 2 ns, never 2 V."""
    return "\n".join(["* tiny RC", "v1 a 0 PWL(0 0 1n 1)", "r1 a b 1k", "c1 b 0 1p",
                      ".meas tran found WHEN v(b)=0.5 RISE=1",
                      ".meas tran nocross WHEN v(b)=2 RISE=1",
                      ".meas tran top MAX v(b) FROM=1n TO=2n", *extra,
                      f".tran 10p {STOP_NS}n", ".end", ""])


@pytest.fixture(scope="module")
def real_log():
    """The log ngspice itself writes for deck()."""
    ngspice.run(deck(), WORK / "real", "rc")
    return (WORK / "real" / "rc.log").read_text()


def test_no_crossing_is_a_failed_measurement(real_log):
    vals = ngspice.parse_log(real_log, deck())
    assert 0.5e-9 < vals["found"] < 2e-9 and 0.5 < vals["top"] < 1.0, vals
    assert vals.failed == {"nocross"} and "nocross" not in vals
    assert ngspice.need(vals, "found", "rc") == vals["found"]
    with pytest.raises(ngspice.SimError, match="nocross failed: found no crossing"):
        ngspice.need(vals, "nocross", "rc")
    with pytest.raises(ngspice.SimError, match="other failed: is not in the log"):
        ngspice.need(vals, "other", "rc")


def run_stand_in(monkeypatch, tag: str, log: str, rc: int = 0):
    """ngspice.run on deck() with a stand-in ngspice printing `log`."""
    folder = stand_in_ngspice(WORK / tag / "bin", log, rc)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    return ngspice.run(deck(), WORK / tag, "rc")


def test_the_log_unchanged_passes_through_the_stand_in(monkeypatch, real_log):
    assert run_stand_in(monkeypatch, "same", real_log).failed == {"nocross"}


@pytest.mark.parametrize("name", ["found", "top", "nocross"])
def test_a_result_removed_fails(monkeypatch, real_log, name):
    with pytest.raises(ngspice.SimError, match=f"{name}: neither a value nor a failure"):
        run_stand_in(monkeypatch, f"drop_{name}", drop_measurement(real_log, name))


@pytest.mark.parametrize("lines", [
    ["Error: measure  top  max(MAX) : bad syntax", " .meas tran top max v(b) failed!"],
    ["Error: no such vector as v(zz)."],
    ["Fatal error: out of memory"],
    [" .meas tran found when v(b)=0.5 rise=1 failed!"],
    ["doAnalyses: TRAN:  Timestep too small", "run simulation(s) aborted"],
], ids=["measure_syntax", "no_vector", "fatal", "echo_alone", "aborted"])
def test_another_error_line_fails(monkeypatch, real_log, lines):
    with pytest.raises(ngspice.SimError, match="rc.log"):
        run_stand_in(monkeypatch, "error_line", add_lines(real_log, *lines))


def test_a_non_zero_exit_fails(monkeypatch, real_log):
    with pytest.raises(ngspice.SimError, match="rc 1"):
        run_stand_in(monkeypatch, "exit", real_log, rc=1)


def test_a_window_past_the_stop_fails():
    """ngspice prints `late = 0` for a maximum over a window it never simulated."""
    with pytest.raises(ngspice.SimError, match="late: FROM=6n is not a time within the run"):
        ngspice.run(deck(".meas tran late MAX v(b) FROM=6n TO=7n"), WORK / "late", "rc")


def test_a_window_ending_at_the_stop_passes():
    vals = ngspice.run(deck(f".meas tran last MAX v(b) FROM=4n TO={STOP_NS}n"), WORK / "last", "rc")
    assert vals["last"] > 0.9


# --- measurements in a .control block ----------------------------------------------------------
def control_deck(*extra: str, first_stop: str = f"{STOP_NS}n", second_stop: str = "3n") -> str:
    """Two transients of the RC (the second with 2 pF), each measured after its tran."""
    return "\n".join(["* tiny RC, two runs", "v1 a 0 PWL(0 0 1n 1)", "r1 a b 1k", "c1 b 0 1p",
                      ".control", f"tran 10p {first_stop}",
                      "meas tran found0 WHEN v(b)=0.5 RISE=1",
                      "meas tran nocross0 WHEN v(b)=2 RISE=1", "destroy all",
                      "alter c1 = 2p", f"tran 10p {second_stop}",
                      "meas tran found1 WHEN v(b)=0.5 RISE=1",
                      "meas tran top1 MAX v(b) FROM=1n TO=3n", *extra, "destroy all",
                      ".endc", ".end", ""])


@pytest.fixture(scope="module")
def control_log():
    ngspice.run(control_deck(), WORK / "control", "rc2")
    return (WORK / "control" / "rc2.log").read_text()


def test_control_block_measurements(control_log):
    """Each run's own values (the 2 pF run crosses 0.5 V later); the no-crossing error line
    comes after its echo in the log and still marks the measurement failed."""
    vals = ngspice.parse_log(control_log, control_deck())
    assert 0.5e-9 < vals["found0"] < vals["found1"] < 3e-9, vals
    assert vals.failed == {"nocross0"}
    assert control_log.index("nocross0 when") < control_log.index("Error: measure  nocross0")


def run_control_stand_in(monkeypatch, tag: str, log: str):
    folder = stand_in_ngspice(WORK / tag / "bin", log)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    return ngspice.run(control_deck(), WORK / tag, "rc2")


@pytest.mark.parametrize("name", ["found0", "top1", "nocross0"])
def test_control_block_result_removed_fails(monkeypatch, control_log, name):
    with pytest.raises(ngspice.SimError, match=f"{name}: neither a value nor a failure"):
        run_control_stand_in(monkeypatch, f"cdrop_{name}", drop_measurement(control_log, name))


def test_control_block_echo_without_its_error_line_fails(monkeypatch, control_log):
    log = "\n".join(l for l in control_log.splitlines() if not l.startswith("Error: measure"))
    with pytest.raises(ngspice.SimError, match="not for want of a crossing"):
        run_control_stand_in(monkeypatch, "cecho", log)


def test_control_block_error_line_without_its_echo_fails(monkeypatch, control_log):
    log = "\n".join(l for l in control_log.splitlines() if "nocross0 when" not in l)
    with pytest.raises(ngspice.SimError, match="no crossing announced but no failure echoed"):
        run_control_stand_in(monkeypatch, "cnoecho", log)


@pytest.mark.parametrize("second_stop, ok", [("3n", True), ("2.99n", False)])
def test_control_window_against_its_own_run(second_stop, ok):
    """top1's window ends at 3 ns: within a second run of 3 ns, past one of 2.99 ns (the
    first run's 5 ns does not count for it)."""
    d = control_deck(second_stop=second_stop)
    names, errors = ngspice.deck_names(d)
    assert "top1" in names
    assert (errors == []) == ok, errors
    if not ok:
        assert any("top1: TO=3n is not a time within the run (stop 2.99e-09 s)" in e
                   for e in errors), errors


def test_control_measurement_before_any_run_fails():
    d = control_deck().replace(".control\n", ".control\nmeas tran early MAX v(b) FROM=0 TO=1n\n")
    names, errors = ngspice.deck_names(d)
    assert "early" in names and errors == ["measurement early: no tran command before it"]


def test_control_tran_with_no_stop_time_fails():
    d = control_deck(second_stop="later")
    _, errors = ngspice.deck_names(d)
    assert any("its stop time is not a time" in e for e in errors), errors
