"""Deliberate test damage: garbled copies of ngspice logs, and a stand-in `ngspice` printing one.

Each recipe takes the text of a real ngspice 45 log (a run the test made, or one `make` left)
and returns a damaged copy; the checks reading the log must fail on it:
- drop_measurement: a measurement's result removed (its value line, or the two lines of its
  no-crossing failure: together in a netlist .meas's log, apart in a .control block's, whose
  error line comes with stderr after the rest), as if ngspice had printed nothing for it;
- set_measurement: a measurement's result replaced by a value (a failure turned into a value
  too), e.g. a hold or a delay moved past its limit;
- fail_measurement: a measurement's value replaced by ngspice's no-crossing failure;
- add_lines: lines inserted before the measurement results (an error line ngspice could
  print);
- stand_in_ngspice: a folder holding an executable `ngspice` that prints a given log (and
  exits with a given code) in place of a simulation; put it first on PATH.
"""
import re
import stat
from pathlib import Path

RESULTS_HEAD = "Measurements for Transient Analysis"


def _value_line(name: str) -> re.Pattern:
    return re.compile(rf"^{re.escape(name)}\s*=.*$", re.M | re.I)


def _failure_lines(name: str) -> re.Pattern:
    return re.compile(rf"^Error: measure\s+{re.escape(name)}\s+.*\n\s*\.?meas\S*\s+\w+\s+"
                      rf"{re.escape(name)}\s.*failed!\s*$", re.M | re.I)


def _error_line(name: str) -> re.Pattern:
    return re.compile(rf"^Error: measure\s+{re.escape(name)}\s+.*$", re.M | re.I)


def _echo_line(name: str) -> re.Pattern:
    return re.compile(rf"^\s*\.?meas\S*\s+\w+\s+{re.escape(name)}\s.*failed!\s*$", re.M | re.I)


def drop_measurement(log: str, name: str) -> str:
    """The log without the result of measurement `name` (value or failure)."""
    new = _failure_lines(name).sub("", _value_line(name).sub("", log))
    if new == log:                  # a .control block's failure: its two lines apart
        new = _echo_line(name).sub("", _error_line(name).sub("", log))
    if new == log:
        raise ValueError(f"recipe found no result of {name} in the log")
    return new


def set_measurement(log: str, name: str, value: float) -> str:
    """The log with measurement `name` reporting `value` (its value line rewritten, or its
    failure replaced by a value line)."""
    line = f"{name.lower():<20}=  {value:.6e}"
    new, n = _value_line(name).subn(line, log, count=1)
    if not n:
        new, n = _failure_lines(name).subn(line, log, count=1)
    if not n and _error_line(name).search(log):     # a .control block's failure
        new, n = _echo_line(name).subn(line, _error_line(name).sub("", log, count=1), count=1)
    if not n:
        raise ValueError(f"recipe found no result of {name} in the log")
    return new


def fail_measurement(log: str, name: str) -> str:
    """The log with measurement `name` failing as ngspice 45 prints a WHEN finding no
    crossing."""
    lines = (f"Error: measure  {name.lower()}  when(WHEN) : out of interval\n"
             f" .meas tran {name.lower()} when v(x)=0 rise=1 failed!")
    new, n = _value_line(name).subn(lines, log, count=1)
    if not n:
        raise ValueError(f"recipe found no value of {name} in the log")
    return new


def add_lines(log: str, *lines: str) -> str:
    """The log with `lines` inserted just before the measurement results."""
    if RESULTS_HEAD not in log:
        raise ValueError("recipe found no measurement results in the log")
    return log.replace(RESULTS_HEAD, "\n".join(lines) + "\n\n  " + RESULTS_HEAD, 1)


def stand_in_ngspice(folder: Path, log: str, rc: int = 0) -> Path:
    """folder/ngspice: prints `log` (kept beside it) and exits with rc; returns the folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "stand_in.log").write_text(log)
    exe = folder / "ngspice"
    exe.write_text(f"#!/bin/sh\n# deliberate test stand-in: prints a stored log, simulates nothing\n"
                   f"cat '{folder / 'stand_in.log'}'\nexit {rc}\n")
    exe.chmod(exe.stat().st_mode | stat.S_IXUSR | stat.S_IXGRP | stat.S_IXOTH)
    return folder
