"""The functional check's schedule cut into decks that run at once (asdlib.char.functional:
schedule_parts, deck_parts, build_deck, merge_parts, check_corner), from made-up inputs.

- For 1..8 vectors the parts of the pair-covering order keep every ordered pair of the whole
  schedule as neighbours, every neighbouring entries of the whole, and every vector.
- The part size K.FUNC_PART_ENTRIES: a schedule of exactly that many entries is one deck, one
  entry more is two; a size that cannot share an entry and advance, or an empty schedule, is
  an error. The cut never depends on the host's cores.
- The merge of two made-up part results, in both orders: worst rise and fall the largest, the
  hold the shortest, the glitch the highest, the RESET edge the slowest; a part's error is
  the corner's, named with its part.
- check_corner on asdd_fasum_1 and asdd_and2_1 with ngspice.run replaced by a stand-in that
  returns a passing value (or no-crossing failure) for every measurement a deck names: one
  deck per part, each in its own folder (a single deck keeps the corner's folder), at most one
  run per core at once; a part whose results lack a measurement, or hold a value past its
  limit, fails the corner; a part whose run fails raises, and the runs not started are dropped.

Netlists here are stand-ins holding only the cell's ports; the last test lays the real decks
of asdd_fasum_1 from its extracted netlist (build/pex, made by `make`)."""
import os
import re
import threading
import time

import pytest

from asdlib.cells import CELLS
from asdlib.char import config as K
from asdlib.char import functional as F
from asdlib.char import ngspice
from asdlib.char.netlist import PEX_DIR
from asdlib.corners import CORNERS
from conftest import WORK_ROOT, make_target

WORK = WORK_ROOT / "test_functional_parts"
SIZE = K.FUNC_PART_ENTRIES
SPLIT, WHOLE = "asdd_fasum_1", "asdd_and2_1"      # 65 entries (4 decks), 17 entries (1 deck)
VDD = CORNERS["tt"].vdd


# --- the cut ---------------------------------------------------------------------------------
@pytest.mark.parametrize("n", range(1, 9))
def test_parts_keep_every_pair_and_every_vector(n):
    order = F.pair_order(n)
    parts = F.schedule_parts(len(order))
    assert len(order) == n * n + 1
    assert len(parts) == (1 if len(order) <= SIZE else -(-(len(order) - 1) // (SIZE - 1)))
    assert all(1 <= len(p) <= SIZE for p in parts)
    assert [p[0] for p in parts[1:]] == [p[-1] for p in parts[:-1]]     # one entry shared
    assert parts[0][0] == 0 and parts[-1][-1] == len(order) - 1
    steps = {(i, i + 1) for p in parts for i in p[:-1]}
    assert steps == {(i, i + 1) for i in range(len(order) - 1)}      # every neighbouring entries
    pairs = {(order[i], order[i + 1]) for p in parts for i in p[:-1]}
    assert pairs == {(a, b) for a in range(n) for b in range(n)}     # every ordered pair
    assert {order[i] for p in parts for i in p} == set(range(n))     # every vector


def test_part_size_edges():
    assert F.schedule_parts(SIZE) == [range(SIZE)]
    assert F.schedule_parts(SIZE + 1) == [range(0, SIZE), range(SIZE - 1, SIZE + 1)]
    assert F.schedule_parts(SIZE, size=SIZE - 1) == [range(0, SIZE - 1), range(SIZE - 2, SIZE)]
    assert F.schedule_parts(65) == [range(0, 17), range(16, 33), range(32, 49), range(48, 65)]
    for n, size in ((0, SIZE), (5, 1), (5, 0)):
        with pytest.raises(ValueError):
            F.schedule_parts(n, size)


def test_cells_split_as_stated(monkeypatch):
    """The 2-input ASDDL cells stay one deck, the 3-input ones become 4, every other cell one;
    the parts, joined on their shared entries, are the whole schedule, whatever the cores."""
    for cores in ({0}, set(range(64))):
        monkeypatch.setattr(os, "sched_getaffinity", lambda pid, c=cores: c)
        for cell, spec in CELLS.items():
            whole, _ = F.vector_schedule(spec)
            parts = F.deck_parts(spec)
            assert len(parts) == (4 if len(whole) == 65 else 1), cell
            assert parts[0] + [e for p in parts[1:] for e in p[1:]] == whole, cell
    assert len(F.deck_parts(CELLS[SPLIT])) == 4 and len(F.deck_parts(CELLS[WHOLE])) == 1


# --- the merge -------------------------------------------------------------------------------
def _row(rise, fall, vlo, hold):
    return dict(vector="A=1", rail="Y_T", vhi=VDD, vlo=vlo, rise=rise, fall=fall, hold=hold)


PART_A = dict(rows=[_row(10e-12, 40e-12, 0.02, 120.0), _row(12e-12, 35e-12, 0.01, 150.0)],
              errors=[], reset_to_null=2e-10)
PART_B = dict(rows=[_row(20e-12, 30e-12, 0.05, 140.0)], errors=[], reset_to_null=1e-10)


@pytest.mark.parametrize("parts", [[PART_A, PART_B], [PART_B, PART_A]], ids=["AB", "BA"])
def test_merge_takes_the_worst_of_every_part(parts):
    r = F.merge_parts("tt", parts)
    assert r["ok"] and r["errors"] == [] and len(r["rows"]) == 3
    assert r["worst_rise"] == 20e-12          # B's: the largest, not A's or the smallest
    assert r["worst_fall"] == 40e-12          # A's
    assert r["hold_ns"] == 120.0              # A's: the shortest
    assert r["glitch"] == pytest.approx(0.05 / VDD)   # B's: the highest low-rail level
    assert r["reset_to_null"] == 2e-10
    assert set(r) == {"corner", "rows", "worst_rise", "worst_fall", "errors", "reset_to_null",
                      "ok", "hold_ns", "glitch"}


def test_merge_keeps_every_part_s_errors():
    bad = dict(PART_B, errors=["A=1: Y_T does not rise above 0.9 VDD (0.5)"])
    r = F.merge_parts("tt", [PART_A, bad])
    assert not r["ok"]
    assert r["errors"] == ["part 2 of 2: A=1: Y_T does not rise above 0.9 VDD (0.5)"]
    assert F.merge_parts("tt", [bad])["errors"] == bad["errors"]      # one deck: no prefix
    r = F.merge_parts("tt", [PART_A, dict(PART_B, rows=[_row(20e-12, 30e-12, 0.05, None)])])
    assert r["hold_ns"] is None                                       # a part without a hold
    with pytest.raises(ValueError):
        F.merge_parts("tt", [])


# --- check_corner with a stand-in for ngspice.run --------------------------------------------
def stand_in_netlist(cell: str) -> str:
    """A netlist holding only the cell's ports (the decks are never simulated here)."""
    p = WORK / "netlists" / f"{cell}.spice"
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(f".subckt {cell} {' '.join(CELLS[cell].ports)}\n.ends\n")
    return str(p)


def passing(deck: str) -> ngspice.Measurements:
    """A passing result for every measurement the deck names: the rising rail (it has a
    delay) at VDD, the low one at 0, delays 20 / 40 ps, no loss of the held value."""
    names, errs = ngspice.deck_names(deck)
    assert not errs, errs
    hi = {n.split("_", 1)[1] for n in names if n.startswith("dr_")}
    vals, failed = {}, set()
    for n in names:
        kind, at = n.split("_", 1)
        if kind == "lost":
            failed.add(n)
        else:
            vals[n] = {"dr": 20e-12, "df": 40e-12, "hmin": VDD, "lmax": 0.0, "vend": 0.0,
                       "vmax": VDD if at in hi else 0.0}[kind]
    return ngspice.Measurements(vals, failed)


class StandIn:
    """ngspice.run's stand-in: records each run (folder, deck) and the most runs at once;
    `damage(part, vals)` may change a part's result (part = 1, 2, ... by folder)."""

    def __init__(self, damage=None, fail=None):
        self.runs, self.now, self.peak, self.lock = [], 0, 0, threading.Lock()
        self.damage, self.fail = damage, fail

    def __call__(self, deck, workdir, name):
        assert name == "functional"
        with self.lock:
            self.runs.append((workdir, deck))
            self.now += 1
            self.peak = max(self.peak, self.now)
        try:
            time.sleep(0.2)
            m = re.fullmatch(r"part(\d+)", workdir.name)
            part = int(m.group(1)) if m else 1
            if self.fail == part:
                raise ngspice.SimError(f"stand-in: ngspice failed on {workdir}")
            vals = passing(deck)
            if self.damage:
                self.damage(part, vals)
            return vals
        finally:
            with self.lock:
                self.now -= 1


def stand_in_check(monkeypatch, cell, tag, cores=4, fake=None):
    """check_corner at tt with `fake` for ngspice.run and `cores` cores to use."""
    fake = fake or StandIn()
    monkeypatch.setattr(ngspice, "run", fake)
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: set(range(cores)))
    root = WORK / "runs" / tag
    return F.check_corner(cell, stand_in_netlist(cell), "tt", root), fake, root / cell / "tt"


def test_split_cell_runs_each_part_at_once(monkeypatch):
    r, fake, work = stand_in_check(monkeypatch, SPLIT, "split")
    assert r["ok"], r["errors"]
    assert sorted(w for w, _ in fake.runs) == [work / f"part{k}" for k in (1, 2, 3, 4)]
    assert fake.peak == 4
    period = K.HOLD_WINDOW_NS + K.SETTLE_NS
    for _, deck in fake.runs:                          # each deck as long as its 17 entries
        tran, = [l for l in deck.splitlines() if l.startswith(".tran")]
        assert tran.split()[2] == f"{SIZE * period}n", tran
    assert len(r["rows"]) == 4 * SIZE                  # each entry's row per occurrence
    assert r["worst_rise"] == 20e-12 and r["worst_fall"] == 40e-12
    assert r["hold_ns"] == pytest.approx(K.HOLD_WINDOW_NS) and r["glitch"] == 0.0


def test_runs_at_once_at_most_one_per_core(monkeypatch):
    r, fake, work = stand_in_check(monkeypatch, SPLIT, "two_cores", cores=2)
    assert r["ok"] and len(fake.runs) == 4 and fake.peak == 2


def test_whole_deck_keeps_its_folder(monkeypatch):
    r, fake, work = stand_in_check(monkeypatch, WHOLE, "whole")
    assert r["ok"], r["errors"]
    assert [w for w, _ in fake.runs] == [work] and len(r["rows"]) == SIZE
    split, _, _ = stand_in_check(monkeypatch, SPLIT, "keys")
    assert set(split) == set(r)


@pytest.mark.parametrize("part", [1, 3, 4])
def test_a_part_missing_a_measurement_fails_the_corner(monkeypatch, part):
    def drop(k, vals):
        if k == part:
            del vals[next(n for n in vals if n.startswith("hmin_5_"))]
    r, _, _ = stand_in_check(monkeypatch, SPLIT, f"drop{part}", fake=StandIn(damage=drop))
    assert not r["ok"] and r["hold_ns"] is None
    assert r["errors"], r["errors"]
    assert all(e.startswith(f"part {part} of 4: ") for e in r["errors"]), r["errors"]
    assert any("is missing from the results" in e for e in r["errors"]), r["errors"]


@pytest.mark.parametrize("level,ok", [(K.FUNC_HIGH * VDD + 0.001, True),
                                      (K.FUNC_HIGH * VDD - 0.001, False)])
def test_a_part_s_value_past_its_limit_fails_the_corner(monkeypatch, level, ok):
    """The last part's last entry's rising rail just above / just below K.FUNC_HIGH VDD."""
    def lower(k, vals):
        if k == 4:
            key = next(n for n in vals if n.startswith(f"vmax_{SIZE - 1}_") and
                       vals[n] == VDD)
            vals[key] = level
    r, _, _ = stand_in_check(monkeypatch, SPLIT, f"level{ok}", fake=StandIn(damage=lower))
    assert r["ok"] == ok, r["errors"]
    assert ok or any(e.startswith("part 4 of 4: ") and "does not rise above" in e
                     for e in r["errors"]), r["errors"]


def test_a_part_whose_run_fails_raises(monkeypatch):
    """One run at a time: part 2 fails, the corner raises and part 4 never starts (part 3
    may have started before part 2's failure was read)."""
    fake = StandIn(fail=2)
    with pytest.raises(ngspice.SimError, match="part2"):
        stand_in_check(monkeypatch, SPLIT, "fails", cores=1, fake=fake)
    started = [w.name for w, _ in fake.runs]
    assert started[:2] == ["part1", "part2"] and "part4" not in started, started


# --- the real decks of asdd_fasum_1 (its extracted netlist, built by make) -------------------
_TIME = re.compile(r"(?<=[= ])([-+]?[0-9.]+(?:e[-+]?\d+)?)n\b")


def _shifted(line: str, by_ns: float):
    """(the line with its times taken out, its times less by_ns)."""
    return _TIME.sub("T", line), [float(t) - by_ns for t in _TIME.findall(line)]


def test_real_fasum_decks():
    """Each part's deck laid from build/pex/asdd_fasum_1.spice is the whole deck's stretch of
    its entries moved to start at t = 0: the same measurements on the same rails of the same
    entries (indexes and times moved by the part's start), its .tran as long as its entries."""
    pex = make_target(PEX_DIR / f"{SPLIT}.spice")
    work = WORK / "real" / SPLIT
    whole, (sched, _) = F.build_deck(SPLIT, pex, "tt", work / "whole")
    assert len(sched) == 65
    period = K.HOLD_WINDOW_NS + K.SETTLE_NS
    by_entry = {}
    for line in whole.splitlines():
        if line.startswith(".meas"):
            kind, k, pin = re.fullmatch(r"(\w+?)_(\d+)_(\w+)", line.split()[2]).groups()
            by_entry.setdefault(int(k), []).append((kind, pin, line))
    for r, vectors in zip(F.schedule_parts(len(sched)), F.deck_parts(CELLS[SPLIT])):
        deck, (s, _) = F.build_deck(SPLIT, pex, "tt", work / f"part{r[0]}", vectors)
        assert ngspice.deck_names(deck)[1] == [] and len(s) == len(r)
        tran, = [l for l in deck.splitlines() if l.startswith(".tran")]
        assert tran.split()[2] == f"{len(r) * period}n", tran
        meas = [l for l in deck.splitlines() if l.startswith(".meas")]
        want = [(kind, pin, line) for k in r for kind, pin, line in by_entry[k]]
        assert len(meas) == len(want)
        for got, (kind, pin, line) in zip(meas, want):
            g_text, g_times = _shifted(got, 0.0)
            w_text, w_times = _shifted(line, r[0] * period)
            name = lambda text: re.sub(r"^(\.meas tran \w+?)_\d+_", r"\1_", text)
            assert name(g_text) == name(w_text), (got, line)
            assert g_times == pytest.approx(w_times, abs=1e-6), (got, line)
