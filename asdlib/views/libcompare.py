"""Compares two Liberty files written by asdlib.char.liberty: the committed view and a fresh build.

Everything but the simulated numbers must be equal: the line structure, every name, group,
attribute, string and stated number (header, table indexes, limits, areas) exactly. The numbers
that come out of an ngspice run (timing table values, pin capacitances, leakage) are compared
within RTOL of the larger of the two, plus one unit in the last digit the writer prints (two
runs of the same bench on two hosts differ by floating-point noise; a value that lies on a
rounding boundary then prints one unit apart).

RTOL is measured, not guessed: the whole library characterised at tt on this host and again
with the C library's FMA / AVX2 / AVX-512 code paths turned off (GLIBC_TUNABLES
glibc.cpu.hwcaps=-AVX512F,-AVX2,-FMA: what a host without them runs) differs, before rounding,
by at most 1.33e-5 relative in a timing table value (a transition; with the timing tables'
per-point transients, asdlib.char.bench.arc_points, at 3f1cc05; 7.8e-7 with the earlier
shared decks), not at all in a pin capacitance, and by at most SPREAD_SEEN in a leakage
(after the dynamic cells' leakage read was made well-conditioned, asdlib.char.leakage;
before, 7.8e-5; 0 in the 3f1cc05 run). RTOL is well over ten times
SPREAD_SEEN and ten times below a 1 % change. Every simulated number the writer prints
resolves finer than that (`resolution_problems`), so a 1 % change is always caught.
CLI: python -m asdlib.views.libcompare FRESH COMMITTED
"""
import re
import sys
from pathlib import Path

SPREAD_SEEN = 1.5e-5     # largest relative difference seen across the two hosts' runs (any number)
RTOL = 1e-3              # >= 10 x SPREAD_SEEN, <= 1 % / 10

# attributes whose numbers are simulation results (and the rows of a `values` table)
SIMULATED = ("cell_leakage_power", "value", "capacitance", "rise_capacitance",
             "fall_capacitance", "values")
_NUM = re.compile(r"(?<![\w.])-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?(?![\w.])")
_ATTR = re.compile(r"^\s*(\w+)\s*[:(]")


def _numbers(line: str) -> tuple[str, list[str]]:
    """(the line with every number replaced by '#', the numbers as printed)."""
    return _NUM.sub("#", line), _NUM.findall(line)


def _unit(printed: str) -> float:
    """One unit in the last printed digit."""
    mant = printed.lower().split("e")[0]
    exp = int(printed.lower().split("e")[1]) if "e" in printed.lower() else 0
    dec = len(mant.split(".")[1]) if "." in mant else 0
    return 10.0 ** (exp - dec)


def allowed(printed: str, rtol: float = RTOL) -> float:
    """The largest difference a simulated number printed as `printed` may show."""
    return rtol * abs(float(printed)) + _unit(printed)


def lines_with_kind(text: str):
    """[(line number, line, attribute, simulated?)]: a `values (` block's rows are simulated."""
    out, in_values = [], False
    for n, line in enumerate(text.splitlines(), 1):
        m = _ATTR.match(line)
        attr = m.group(1) if m else ("values" if in_values else None)
        if m:
            in_values = attr == "values" and not line.rstrip().endswith(");")
        elif in_values and line.strip().startswith(");"):
            in_values, attr = False, None
        out.append((n, line, attr, attr in SIMULATED))
    return out


def differences(fresh: str, committed: str, rtol: float = RTOL) -> list[str]:
    """Every difference beyond what the comparison allows, as readable lines (empty: same)."""
    a, b = lines_with_kind(fresh), lines_with_kind(committed)
    if len(a) != len(b):
        return [f"line count differs: {len(a)} fresh, {len(b)} committed"]
    diffs = []
    for (n, la, attr, sim), (_, lb, _, _) in zip(a, b):
        sa, na = _numbers(la)
        sb, nb = _numbers(lb)
        if sa != sb or len(na) != len(nb):
            diffs.append(f"line {n}: text differs: {la.strip()!r} vs {lb.strip()!r}")
            continue
        for x, y in zip(na, nb):
            if x == y:
                continue
            if not sim:
                diffs.append(f"line {n} ({attr}): stated number {x} vs {y} (must be equal)")
            elif abs(float(x) - float(y)) > max(allowed(x, rtol), allowed(y, rtol)):
                diffs.append(f"line {n} ({attr}): {x} vs {y}: differs by "
                             f"{abs(float(x) - float(y)) / max(abs(float(x)), abs(float(y))):.2e} "
                             f"relative (tolerance {rtol:g} + one printed unit)")
    return diffs


def resolution_problems(text: str, rtol: float = RTOL) -> list[str]:
    """Simulated numbers whose printed resolution is too coarse for a 1 % change to exceed the
    tolerance (the comparison would then be blind to it)."""
    bad = []
    for n, line, attr, sim in lines_with_kind(text):
        if not sim:
            continue
        for x in _numbers(line)[1]:
            v = abs(float(x))
            if v and allowed(x, rtol) >= 0.01 * v / 2:
                bad.append(f"line {n} ({attr}): {x} prints too coarsely for the tolerance")
    return bad


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python -m asdlib.views.libcompare FRESH COMMITTED", file=sys.stderr)
        return 2
    d = differences(Path(argv[0]).read_text(), Path(argv[1]).read_text())
    for line in d[:40]:
        print(line)
    print(f"{len(d)} difference(s) beyond the tolerance" if d else "same within the tolerance")
    return 1 if d else 0


if __name__ == "__main__":
    sys.exit(main())
