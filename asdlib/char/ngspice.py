"""Runs one ngspice deck in batch mode under build/ and returns its measurements.

Writes the deck, a run-time copy of the kit's .spiceinit beside it, runs `ngspice -b` with
PDK=ihp-sg13g2, and parses `.meas` results and `print` lines (name = value) from the log
(parse_log). Every measurement the deck names must come back either as a value or as the one
failure ngspice 45 prints when a .meas finds no crossing (or no point) in its window:

    Error: measure  <name>  <kind>(<KIND>) : out of interval
     .meas tran <name> ... failed!

Such a measurement is recorded as failed (Measurements.failed; need() names it). Any other
error line, about a measurement or not, a measurement with neither a value nor that failure,
a measurement window (FROM, TO, AT, TD) past the transient's stop time (ngspice would clamp it
or give 0 without an error), a non-zero exit or an aborted run is a SimError.
"""
import os
import re
import subprocess
from pathlib import Path

from asdlib.corners import CORNERS
from asdlib.kit import libs_tech
from asdlib.template import PDK

SPICEINIT = libs_tech() / "ngspice" / ".spiceinit"
_VALUE = re.compile(r"^\s*([a-z_][\w]*)\s*=\s*([-+]?[0-9.]+(?:e[-+]?\d+)?)", re.I)
# the two lines of a measurement that found no crossing in its window (ngspice 45)
_NO_CROSSING = re.compile(r"^Error: measure\s+(\S+)\s+\w+\(\w+\)\s*:\s*out of interval\s*$", re.I)
_FAILED_ECHO = re.compile(r"^\s*\.?meas(?:ure)?\s+\w+\s+(\S+)\s.*\bfailed!\s*$", re.I)
_ERROR = re.compile(r"^\s*(error|fatal)", re.I)
# what the deck names: `.meas <analysis> <name> ...` in the netlist, `meas ...` and
# `print <name>` in a .control block; its transients: `.tran` in the netlist, `tran` commands
# in a .control block (a control `meas` reads the transient the last `tran` before it ran)
_DECK_MEAS = re.compile(r"^\s*(\.?)meas(?:ure)?\s+(\w+)\s+(\S+)(.*)$", re.I)
_DECK_PRINT = re.compile(r"^\s*print\s+([a-z_]\w*)\s*$", re.I)
_DECK_TRAN = re.compile(r"^\s*(\.?)tran\s+(\S+)\s+(\S+)", re.I)
_WINDOW = re.compile(r"\b(FROM|TO|AT|TD)\s*=\s*(\S+)", re.I)
_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class SimError(RuntimeError):
    """ngspice failed or a measurement is missing."""


class Measurements(dict):
    """{lowercase name: value} of a log, and `failed`: the names ngspice reported as finding
    no crossing in their window (no value)."""

    def __init__(self, vals=(), failed=()):
        super().__init__(vals)
        self.failed = set(failed)


def write_spiceinit(workdir: Path) -> None:
    """The kit's .spiceinit beside a deck, plus one thread per ngspice: our benches run as
    parallel processes, and ngspice's own OpenMP threads (it ignores OMP_NUM_THREADS) spin
    against each other when processes outnumber cores."""
    Path(workdir, ".spiceinit").write_text(SPICEINIT.read_text() + "\nset num_threads=1\n")


TRTOL = 1          # the truncation-error factor of every bench but the timing tables


def header(corner: str, netlist: Path, title: str, trtol: float = TRTOL) -> str:
    """Deck preamble: models of the corner, the cell netlist, temperature, options (the
    timing-table bench passes its own truncation-error factor, asdlib.char.config.ARC_TRTOL)."""
    c = CORNERS[corner]
    return (f"* {title}\n.lib cornerMOSlv.lib {c.lib_section}\n.include {Path(netlist).resolve()}\n"
            f".temp {c.temp}\n.option reltol=1e-4 trtol={trtol:g} method=gear\n")


def _seconds(text: str) -> float | None:
    """A SPICE time ('1.5n', '0', '2e-9') in seconds; None if it is not one."""
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)([fpnum]?)s?", text.strip(), re.I)
    return float(m.group(1)) * _SCALE[m.group(2).lower()] if m else None


def deck_names(deck: str) -> tuple[list[str], list[str]]:
    """(the lowercase names of the deck's measurements and printed vectors, errors): a
    measurement whose window (FROM, TO, AT, TD) lies past its transient's stop time is an
    error; a netlist `.meas` reads the deck's one `.tran`, a control `meas` the stop time of
    the last `tran` command before it (none: an error)."""
    names, errors = [], []
    lines = deck.splitlines()
    dot_stops = [_seconds(m.group(3)) for m in map(_DECK_TRAN.match, lines) if m and m.group(1)]
    dot_stop = dot_stops[0] if len(dot_stops) == 1 else None
    run_stop = None                       # the last control `tran` command's stop time
    for line in lines:
        m = _DECK_TRAN.match(line)
        if m and not m.group(1):
            run_stop = _seconds(m.group(3))
            if run_stop is None:
                errors.append(f"tran command {line.strip()!r}: its stop time is not a time")
            continue
        m = _DECK_MEAS.match(line)
        if m:
            dot, analysis, name, rest = m.groups()
            names.append(name.lower())
            if analysis.lower() != "tran":
                continue
            stop = dot_stop if dot else run_stop
            if stop is None:
                errors.append(f"measurement {name}: " + (
                    f"the deck has {len(dot_stops)} .tran lines" if dot
                    else "no tran command before it"))
                continue
            for key, val in _WINDOW.findall(rest):
                t = _seconds(val)
                if t is None or t > stop * (1 + 1e-9):
                    errors.append(f"measurement {name}: {key}={val} is not a time "
                                  f"within the run (stop {stop:g} s)")
            continue
        m = _DECK_PRINT.match(line)
        if m:
            names.append(m.group(1).lower())
    return names, errors


def parse_log(log: str, deck: str) -> Measurements:
    """The measurements of an ngspice log of `deck`: a value for each name the deck measures
    or prints, or its name in .failed (no crossing in its window). A SimError lists every
    other error line, a failure echo no no-crossing line announced, each name with neither a
    value nor a failure, and each window past the stop time. The no-crossing line may come
    before or after its echo (a .control block's measurements echo on stdout, their errors
    on stderr, which the log holds after it)."""
    want, bad = deck_names(deck)
    vals, failed = {}, set()
    announced = {m.group(1).lower() for m in map(_NO_CROSSING.match, log.splitlines()) if m}
    for line in log.splitlines():
        if _NO_CROSSING.match(line):
            continue
        m = _FAILED_ECHO.match(line)
        if m:
            name = m.group(1).lower()
            if name in announced:
                failed.add(name)
            else:
                bad.append(f"a measurement failed, not for want of a crossing: {line.strip()}")
            continue
        if _ERROR.match(line) or "aborted" in line.lower():
            bad.append(line.strip())
            continue
        m = _VALUE.match(line)
        if m:
            vals[m.group(1).lower()] = float(m.group(2))
    for name in sorted(announced - failed):
        bad.append(f"measurement {name}: no crossing announced but no failure echoed")
    for name in want:
        if name not in vals and name not in failed:
            bad.append(f"measurement {name}: neither a value nor a failure in the log")
        elif name in vals and name in failed:
            bad.append(f"measurement {name}: both a value and a failure in the log")
    if bad:
        raise SimError("; ".join(bad[:5]) + (f" (and {len(bad) - 5} more)" if len(bad) > 5 else ""))
    return Measurements(vals, failed)


def run(deck: str, workdir: Path, name: str) -> Measurements:
    """Run deck as workdir/name.cir; return its Measurements (parse_log): {lowercase name:
    value} of every result line, and the names that found no crossing.

    No clock bounds the run: a batch transient ends at its stop time, and ngspice gets no
    stdin to wait on."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    write_spiceinit(workdir)
    cir = workdir / f"{name}.cir"
    cir.write_text(deck)
    env = dict(os.environ, PDK=PDK)
    proc = subprocess.run(["ngspice", "-b", cir.name], cwd=workdir, env=env,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)
    log = proc.stdout + proc.stderr
    (workdir / f"{name}.log").write_text(log)
    if proc.returncode != 0:
        raise SimError(f"ngspice failed on {cir} (rc {proc.returncode}); see {name}.log")
    try:
        return parse_log(log, deck)
    except SimError as e:
        raise SimError(f"ngspice log of {cir} ({name}.log): {e}") from None


def need(vals: dict, key: str, where: str) -> float:
    """vals[key], or a SimError naming the measurement and why it has no value: it found no
    crossing in its window, or the log has no such measurement."""
    try:
        return vals[key.lower()]
    except KeyError:
        why = ("found no crossing in its window" if key.lower() in getattr(vals, "failed", ())
               else "is not in the log")
        raise SimError(f"{where}: measurement {key} failed: {why}") from None
