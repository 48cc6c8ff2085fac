"""Static timing, leakage and area of a routed block at one corner, by OpenROAD's OpenSTA.

From the routed database and parasitics ORFS wrote (results/.../6_final.odb, 6_final.spef), the
routed netlist beside them (6_final.v: the block's ports and its RREG instances), the Liberty
files of the corner (ours from build/lib and the kit's, or the kit's alone for a kit-cell
block) and the block's kind:
- a dual-rail block ("dualrail"), three figures, each required:
  - eval: a data input rising to an output rail rising, the longest;
  - null_data: a data input falling to where its null wave ends, the longest: an output rail
    falling, or the data pin of a holding cell (the RREG: `CellSpec.reset == "hold"`) falling.
    The RREG keeps its value while its input returns to null, until RESET clears it; its
    Liberty has the input -> output arc for the rise only. So in a block with an RREG cut on
    every path (the multipliers) no data input's fall reaches an output, and the data's null
    wave ends at the cut, which must be null before RESET falls and the RREGs take the next
    value. OpenSTA ends a path only at a checked pin, which an RREG's data pin is not: each
    cut pin's worst falling arrival is reported with sta::report_path_cmd on
    sta::vertex_worst_arrival_path_rf. That path may start at RESET (through an R cell) rather
    than at a data input; where such a path is later than every data input's, the data
    figure is undecided and that is an error;
  - null_reset: RESET rising to an output rail falling, the longest. A block without a RESET
    port says so (reset_port false, null_reset None), never by a missing figure;
- a single-rail block ("single"): max, the longest input -> output path, either edge;
and for both: leakage (report_power, W), cell area and core area (report_design_area).
Every figure, path and section is required: a section missing from OpenSTA's output, a path
without its arrival line or with a garbled one, a cut pin's path that does not end at it, a
count of ports or RREGs that differs from the routed netlist's: each is a StaError naming it.
The constraints are the block's own SDC file, the one ORFS placed and routed it with (spec.toml
[sdc]: virtual clock, I/O delays, input transition, output load; no derate): the script reads it
and sets none of its own. The parasitics are ORFS's 6_final.spef, extracted with the platform's
one typical RC set (spec.toml [rc]) at every Liberty corner. The Liberty files are read as
they are, as any user reads them: the RREG is described there as the stage it is while
evaluating (input rail -> output rail, rise; RESET -> output rail, negative unate: rising
clears, falling re-evaluates; no latch group), so an evaluation path runs from the block's
inputs to its outputs through an RREG cut, and RESET's paths through it for both its edges.
CLI: python -m asdlib.signoff.block_sta ODB SPEF --corner tt|ss --kind dualrail|single
     [--netlist 6_final.v (default: beside ODB)] [--json OUT]
"""
import argparse
import json
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from asdlib import BUILD, ROOT
from asdlib.cells import CELLS
from asdlib.corners import CORNERS
from asdlib.spec import SPEC, sdc

KIT_LIB_DIR = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
KINDS = ("dualrail", "single")
RESET = "RESET"                       # a dual-rail block's RESET port (the cells' RESET pin)
# the holding cells (RREGs) and their data pins: where a data input's null wave ends
HOLD_PINS = {c: [p for n in s.inputs for p in s.pins_of(n)]
             for c, s in CELLS.items() if s.reset == "hold"}
DIGITS = 4


class StaError(RuntimeError):
    """A figure the block STA must give is missing, or its output cannot be read."""


def sdc_file(kind: str, spec: dict = SPEC) -> Path:
    """The block SDC of a kind (spec.toml [sdc.<kind>] file): what ORFS and this STA read."""
    return ROOT / sdc(kind, spec)["file"]


def liberty_files(corner: str, ours: bool) -> list[Path]:
    import os
    c = CORNERS[corner]
    kit = Path(os.environ["PDK_ROOT"]) / KIT_LIB_DIR / c.kit_liberty
    libs = [kit]
    if ours:
        libs.append(ROOT / "build" / "lib" / f"{c.liberty_name}.lib")
    return libs


# --- the routed netlist: ports and holding cells ---------------------------------------------
def _bits(decl: str) -> list[str]:
    """Port bit names of one Verilog declaration body: "[3:0] A_T, A_F" -> A_T[3] .. A_F[0]."""
    m = re.match(r"\s*(?:wire\s+)?(?:\[\s*(\d+)\s*:\s*(\d+)\s*\])?\s*(.*)$", decl, re.S)
    hi, lo, names = m.groups()
    out = []
    for name in (x.strip().lstrip("\\") for x in names.split(",") if x.strip()):
        if hi is None:
            out.append(name)
        else:
            step = 1 if int(lo) <= int(hi) else -1
            out += [f"{name}[{i}]" for i in range(int(hi), int(lo) - step, -step)]
    return out


def netlist_facts(netlist: Path) -> dict:
    """{inputs, outputs: port bits; hold: [(instance, cell)]} of a routed structural netlist;
    a netlist without a module, an input or an output is a StaError."""
    path = Path(netlist)
    if not path.is_file():
        raise StaError(f"{path}: routed netlist missing (the block STA reads its ports and RREGs)")
    text = re.sub(r"//.*", "", path.read_text())
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    if not re.search(r"^\s*module\s+\S+", text, re.M):
        raise StaError(f"{path}: no module")
    facts = {"inputs": [], "outputs": []}
    for kind, body in re.findall(r"^\s*(input|output)\b([^;]*);", text, re.M):
        facts[kind + "s"] += _bits(body)
    facts["hold"] = [(inst.lstrip("\\"), cell) for cell, inst in
                     re.findall(r"^\s*(\w+)\s+(\\?\S+)\s*\(", text, re.M) if cell in HOLD_PINS]
    for k in ("inputs", "outputs"):
        if not facts[k]:
            raise StaError(f"{path}: no {k[:-1]} port declared")
    return facts


# --- the script ----------------------------------------------------------------------------
def _ports(names) -> str:
    return "[get_ports {" + " ".join(names) + "}]"


# the facts of a script only looked at (spec_check), never run: every kind of line a dual-rail
# block's script holds (data ports, RESET, one RREG)
EXAMPLE_FACTS = {"inputs": ["A_*", "B_*", RESET], "outputs": ["P_*"],
                 "hold": [("u0", sorted(HOLD_PINS)[0])]}


def script(odb: Path, spef: Path, libs, kind: str, facts: dict | None = None) -> str:
    """The OpenSTA script of a block. `facts` (netlist_facts) names the data and RESET ports
    and the RREG data pins (default EXAMPLE_FACTS)."""
    facts = facts or EXAMPLE_FACTS
    L = [f"read_liberty {{{p}}}" for p in libs]
    L += [f"read_db {{{odb}}}", f"read_spef {{{spef}}}", f"read_sdc {{{sdc_file(kind)}}}"]
    d = f"-digits {DIGITS}"
    if kind == "dualrail":
        data = [p for p in facts["inputs"] if p != RESET]
        if not data:
            raise StaError("the block has no data input port")
        L += ['puts "COUNT [llength [all_inputs]] [llength [all_outputs]] '
              + " ".join(f"[llength [get_cells -quiet -filter {{ref_name == {c}}}]]"
                         for c in sorted(HOLD_PINS)) + '"',
              'puts "PATH eval"',
              f"report_checks -path_delay max -rise_from {_ports(data)} -rise_to [all_outputs] {d}"]
        if RESET in facts["inputs"]:
            L += ['puts "PATH null_reset"',
                  f"report_checks -path_delay max -rise_from {_ports([RESET])} -fall_to [all_outputs] {d}"]
        else:
            L += ['puts "NO_RESET_PORT"']
        L += ['puts "PATH null_data"',
              f"report_checks -path_delay max -fall_from {_ports(data)} -fall_to [all_outputs] {d}"]
        for inst, cell in facts["hold"]:
            for pin in HOLD_PINS[cell]:
                L += [f'puts "CUT {inst}/{pin}"',
                      "sta::report_path_cmd [sta::vertex_worst_arrival_path_rf [lindex "
                      f"[sta::Pin_vertices [get_pins {{{inst}/{pin}}}]] 0] fall max]"]
    else:
        L += ['puts "PATH max"', f"report_checks -path_delay max -from [all_inputs] -to [all_outputs] {d}"]
    L += ['puts "POWER"', "report_power -digits 6", 'puts "AREA"', "report_design_area", "exit"]
    return "\n".join(L) + "\n"


# --- reading OpenSTA's output ------------------------------------------------------------------
_MARK = re.compile(r"^(PATH \w+|CUT \S+|POWER|AREA|NO_RESET_PORT|COUNT [\d ]+)$", re.M)
_ROW = re.compile(r"^\s*(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+([v^])\s+(\S+)\s+\(([^)]*)\)\s*$", re.M)


def sections(out: str) -> dict[str, str]:
    """{marker line: the text up to the next marker} of the script's output."""
    marks = list(_MARK.finditer(out))
    return {m.group(1): out[m.end():marks[i + 1].start() if i + 1 < len(marks) else len(out)]
            for i, m in enumerate(marks)}


def paths(name: str, text: str) -> list[tuple[float, str]]:
    """[(arrival ns, "start -> end")] of a report_checks section; [] for "No paths found.".
    Each path must hold its Startpoint and Endpoint lines, its table ending at the endpoint
    with the arrival time, and the arrival line twice (the arrival, then its negative in the
    slack sum); anything else is a StaError."""
    if text.strip() == "No paths found.":
        return []
    blocks = text.split("Startpoint:")[1:]
    if not blocks:
        raise StaError(f"STA section {name}: neither a path nor 'No paths found.':\n{text[:500]}")
    res = []
    for b in blocks:
        sp = re.match(r"\s*(\S+)", b)
        ep = re.search(r"^Endpoint: (\S+)", b, re.M)
        if not (sp and ep):
            raise StaError(f"STA section {name}: a path without its "
                           f"{'Endpoint' if sp else 'Startpoint'} line:\n{b[:800]}")
        arr = re.findall(r"^\s*(\S+)\s+data arrival time\s*$", b, re.M)
        if len(arr) != 2:
            raise StaError(f"STA section {name}: {len(arr)} 'data arrival time' lines in a path "
                           f"(2 expected):\n{b[:800]}")
        try:
            t, neg = float(arr[0]), float(arr[1])
        except ValueError:
            raise StaError(f"STA section {name}: arrival {arr} is not a number") from None
        table = b[:b.index("data arrival time")]
        rows = _ROW.findall(table)
        if neg != -t or not rows or rows[-1][3] != ep.group(1) or float(rows[-1][1]) != t:
            raise StaError(f"STA section {name}: the path's table, arrival and slack lines "
                           f"disagree (arrival {arr}, last row {rows[-1] if rows else None}, "
                           f"endpoint {ep.group(1)})")
        res.append((t, f"{sp.group(1)} -> {ep.group(1)}"))
    return res


def cut_path(pin: str, text: str) -> tuple[float, str]:
    """(arrival ns, start port) of a cut pin's worst falling path (sta::report_path_cmd): one
    path from an input port ending falling at the pin; anything else is a StaError."""
    rows = _ROW.findall(text)
    starts = [r for r in rows if r[4] == "in"]
    if len(rows) < 2 or rows[0][4] != "in" or len(starts) != 1:
        raise StaError(f"STA cut pin {pin}: not one path from an input port "
                       f"({len(starts)} start rows):\n{text[:800]}")
    _, t, edge, end, _ = rows[-1]
    if end != pin or edge != "v":
        raise StaError(f"STA cut pin {pin}: the path ends at {end} ({edge}), not falling at it")
    return float(t), rows[0][3]


def parse(out: str, kind: str, facts: dict | None = None) -> dict:
    """The figures of a run of script(...) from its output (see the module doc)."""
    sec = sections(out)
    res = {}

    def need(marker):
        if marker not in sec:
            raise StaError(f"STA output: section {marker!r} missing")
        return sec[marker]

    def longest(name, required=True):
        ps = paths(name, need(f"PATH {name}"))
        if not ps and required:
            raise StaError(f"STA: no {name} path found")
        t, p = max(ps) if ps else (None, None)
        res[name], res[name + "_path"] = t, p
        return ps

    if kind == "dualrail":
        if facts is None:
            raise StaError("a dual-rail block's STA output is read with its netlist's facts")
        for marker in (["PATH eval", "PATH null_data"]
                       + (["PATH null_reset"] if RESET in facts["inputs"] else ["NO_RESET_PORT"])
                       + [f"CUT {i}/{p}" for i, c in facts["hold"] for p in HOLD_PINS[c]]):
            need(marker)
        count = [k for k in sec if k.startswith("COUNT ")]
        if len(count) != 1:
            raise StaError("STA output: section 'COUNT' missing")
        n = [int(x) for x in count[0].split()[1:]]
        want = (len(facts["inputs"]), len(facts["outputs"]), len(facts["hold"]))
        if len(n) != 2 + len(HOLD_PINS) or (n[0], n[1], sum(n[2:])) != want:
            raise StaError(f"STA: the database's inputs, outputs and RREGs {n} are not the "
                           f"routed netlist's {list(want)}")
        longest("eval")
        res["reset_port"] = RESET in facts["inputs"]
        if res["reset_port"]:
            longest("null_reset")
        else:                               # its NO_RESET_PORT line is required above
            res["null_reset"], res["null_reset_path"] = None, f"no {RESET} port"
        data = set(p for p in facts["inputs"] if p != RESET)
        ends = [(t, p, "output") for t, p in longest("null_data", required=False)]
        res["null_data_to_output"] = res.pop("null_data")       # None: no fall reaches an output
        res["null_data_to_output_path"] = res.pop("null_data_path")
        late_reset = []
        for inst, cell in facts["hold"]:
            for pin in HOLD_PINS[cell]:
                name = f"{inst}/{pin}"
                t, start = cut_path(name, need(f"CUT {name}"))
                (ends.append((t, f"{start} -> {name}", "cut")) if start in data
                 else late_reset.append((t, f"{start} -> {name}")))
        if not ends:
            raise StaError("STA: no null_data path found (no data input's fall reaches an "
                           "output or an RREG data pin)")
        t, p, where = max(ends)
        res.update(null_data=t, null_data_path=p, null_data_end=where)
        undecided = [x for x in late_reset if x[0] > t]
        if undecided:
            raise StaError(f"STA: null_data undecided: the latest fall at cut pin(s) {undecided[:3]} "
                           f"starts at {RESET} and is later than the data's {t} ns ({p})")
    else:
        longest("max")
    m = re.search(r"^Total\s+([-0-9.eE+]+)\s+([-0-9.eE+]+)\s+([-0-9.eE+]+)\s+([-0-9.eE+]+)",
                  need("POWER"), re.M)
    if not m:
        raise StaError("STA section POWER: no Total line")
    res["leakage_w"] = float(m.group(3))
    m = re.search(r"Design area ([0-9.]+) um\^2 ([0-9.]+)% utilization", need("AREA"))
    if not m:
        raise StaError("STA section AREA: no 'Design area' line")
    res["cell_area_um2"] = float(m.group(1))
    res["core_area_um2"] = float(m.group(1)) / (float(m.group(2)) / 100)
    return res


def raw(odb, spef, corner: str, kind: str, netlist=None) -> tuple[str, dict | None]:
    """(OpenSTA's output, the netlist's facts) of the block's script; openroad failing is a
    StaError."""
    odb = Path(odb).resolve()
    facts = netlist_facts(Path(netlist) if netlist else odb.with_suffix(".v")) \
        if kind == "dualrail" else None
    libs = liberty_files(corner, ours=(kind == "dualrail"))
    BUILD.mkdir(exist_ok=True)
    with tempfile.TemporaryDirectory(dir=BUILD) as d:
        tcl = Path(d) / "sta.tcl"
        tcl.write_text(script(odb, Path(spef).resolve(), libs, kind, facts))
        p = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(tcl)],
                           capture_output=True, text=True, stdin=subprocess.DEVNULL)
    out = p.stdout + p.stderr
    if p.returncode != 0:
        raise StaError(f"openroad STA failed (rc {p.returncode}):\n{out[-3000:]}")
    return out, facts


def run(odb, spef, corner: str, kind: str, netlist=None) -> dict:
    out, facts = raw(odb, spef, corner, kind, netlist)
    res = parse(out, kind, facts)
    res.update(corner=corner, kind=kind)
    return res


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("odb")
    ap.add_argument("spef")
    ap.add_argument("--corner", required=True, choices=sorted(CORNERS))
    ap.add_argument("--kind", required=True, choices=KINDS)
    ap.add_argument("--netlist", help="the routed netlist (default: the ODB's name with .v)")
    ap.add_argument("--json")
    a = ap.parse_args(argv)
    res = run(a.odb, a.spef, a.corner, a.kind, a.netlist)
    print(json.dumps(res, indent=1))
    if a.json:
        Path(a.json).parent.mkdir(parents=True, exist_ok=True)
        Path(a.json).write_text(json.dumps(res, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
