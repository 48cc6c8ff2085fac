"""How asdlib.char.ngspice reads an ngspice log: a tiny RC deck is run by ngspice itself (a
crossing found, one not found, a maximum), then garbled copies of its log are printed by a
stand-in ngspice (tests/cases/log_damage.py) and must each fail: a measurement's result
removed, an error line about a measurement that is not the no-crossing failure, any other
error line, a failure echo without its error line, an aborted run, a non-zero exit. A window
past the stop time (ngspice would give 0 for it without an error) fails before reading; one
ending at the stop time passes."""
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
