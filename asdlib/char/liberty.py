"""Writes the NLDM Liberty view of Whetra cells at one corner from ngspice characterisation.

Inputs: each cell's netlist (build/pex/<cell>.spice, or --netlist-dir), its layout for the area
(build/gds/<cell>.gds prBoundary, or --gds-dir), the corner from asdlib.corners and the table
indexes from asdlib.char.config. Timing arcs, pin capacitances and leakage are simulated in
parallel (per arc a screening run of its side states and a table run, each table point its
own transient, asdlib.char.bench.arc_points; per cell one pin capacitance run and the two
leakage runs of asdlib.char.leakage); the header's defaults, limits and thresholds come from
spec.toml ([liberty]); the output is deterministic (fixed formatting, no dates). The CLI
prints each cell as it is finished (cell i of n, arcs done) and at its end the table values,
the core-seconds of its runs per table value and the wall time.
CLI: python -m asdlib.char.liberty <cells> --corner tt|ss --out lib/<name>.lib
"""
import argparse
import os
import resource
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

from asdlib import ROOT
from asdlib.cells import CELLS
from asdlib.corners import CORNERS
from asdlib.spec import SPEC
from asdlib.char import bench
from asdlib.char import leakage
from asdlib.char import config as K
from asdlib.char.area import GDS_DIR, AreaError, cell_area
from asdlib.char.dualrail import arcs, output_function, rail_levels
from asdlib.char.netlist import PEX_DIR, NetlistError, subckt_ports
from asdlib.char.sta import sta_reads_clean

TEMPLATE = f"delay_template_{len(K.SLEWS_NS)}x{len(K.LOADS_PF)}"
# the Liberty limits (spec.toml [liberty]): library defaults and on every pin
MAX_TRAN_NS = SPEC["liberty"]["max_transition_ns"]
MAX_CAP_PF = SPEC["liberty"]["max_capacitance_pf"]
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


def leak_states(spec):
    """Leakage states: every valid vector, then all-null (RESET low), then, where RESET
    exists, every valid vector with RESET high."""
    states = [ins for ins, _ in spec.valid_vectors()]
    # all-null: RESET high for a holding cell (with RESET low it keeps whatever it held)
    states += [dict({n: None for n in spec.inputs}, **({"RESET": 1} if spec.reset == "hold" else {}))]
    if spec.style == "dcvs":          # a domino cell idles precharging: all-null with CLK low
        states[-1]["CLK"] = 0
    if spec.reset:
        states += [dict(ins, RESET=1) for ins, _ in spec.valid_vectors()]
    # one group per input condition (a single-rail input has no null: its all-null state is
    # a valid vector's)
    seen, out = set(), []
    for st in states:
        if when(spec, st) not in seen:
            seen.add(when(spec, st))
            out.append(st)
    return out


def when(spec, state) -> str:
    return "&".join(p if v else f"!{p}" for p, v in rail_levels(spec, state).items())


def characterise(cells: list[str], corner: str, netlists: dict[str, Path],
                 gds_dir: Path = GDS_DIR, workers: int | None = None,
                 root: Path = bench.RUNS, progress=None) -> dict:
    """{cell: data} with area, arcs (tables), caps, leakage, from parallel ngspice runs.
    progress(line), when given, hears of each cell finished: "<corner>: cell i of n (<cell>)
    done, arcs a of m"."""
    data = {}
    for cell in cells:                     # fail early and clearly on missing inputs
        subckt_ports(netlists[cell], cell)
        sites, area = cell_area(cell, gds_dir)
        data[cell] = dict(sites=sites, area=area, arcs=arcs(CELLS[cell]))
    workers = workers or min(8, len(os.sched_getaffinity(0)))
    n_arcs = sum(len(d["arcs"]) for d in data.values())
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futs = {}
        for cell in cells:
            spec, net = CELLS[cell], str(netlists[cell])
            for k, arc in enumerate(data[cell]["arcs"]):
                futs[pool.submit(bench.arc_tables, cell, net, corner, arc, root=root)] = (cell, "arc", k)
            futs[pool.submit(bench.pin_caps, cell, net, corner,
                             bench.pin_states(data[cell]["arcs"]), root=root)] = (cell, "caps")
            futs[pool.submit(leakage.leakage, cell, net, corner,
                             leak_states(spec), root=root)] = (cell, "leak")
        left = {c: sum(1 for key in futs.values() if key[0] == c) for c in cells}
        cells_done = arcs_done = 0
        try:
            for f in as_completed(futs):
                key = futs[f]
                cell = key[0]
                if key[1] == "arc":
                    data[cell]["arcs"][key[2]] = dict(data[cell]["arcs"][key[2]], tables=f.result())
                    arcs_done += 1
                else:
                    data[cell][key[1]] = f.result()
                left[cell] -= 1
                if not left[cell]:
                    cells_done += 1
                    if progress:
                        progress(f"{corner}: cell {cells_done} of {len(cells)} ({cell}) done, "
                                 f"arcs {arcs_done} of {n_arcs}")
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise
    return data


def table_values(data: dict) -> int:
    """The number of NLDM table entries the data holds (every table of every arc)."""
    return sum(len(rows) * len(rows[0]) for d in data.values() for a in d["arcs"]
               for rows in a["tables"].values())


def children_cpu_seconds() -> float:
    """User + system seconds of this process's finished children and theirs (the pool's
    workers and the ngspice runs they waited for)."""
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


# --- writer ---------------------------------------------------------------------------
def _f(x, nd=5):
    s = f"{x:.{nd}f}"
    return "0" + s[2:] if s.startswith("-0") and float(s) == 0 else s


def _idx(vals, nd=5):
    return '"' + ", ".join(_f(v, nd) for v in vals) + '"'


def _header(corner) -> list[str]:
    c, L = CORNERS[corner], SPEC["liberty"]
    v = f"{c.vdd:g}"
    t = f"{c.temp:g}"
    return [
        f"library ({c.liberty_name}) {{",
        '  comment : "Whetra dual-rail ASD standard cells, IHP SG13G2; ngspice NLDM '
        'characterisation (asdlib.char) on the extracted cells. Each timing entry is the worst '
        'over the sensitising states of the other inputs (valid, or still or already null: every '
        'arrival and null order of the dual-rail protocol). Pin capacitance: the charge the pin '
        'draws over its own edge (0-100 %) / VDD, rise and fall apart (capacitance: the larger), the largest over the '
        'states of its arcs, the same for data, RESET and CLK pins. Leakage of a state: VDD power in '
        'the DC state the transition into it reaches, each storage node (a floating net that gates '
        'a device) held at the rail it holds; cell_leakage_power is the mean over the states.";',
        "  delay_model : table_lookup;",
        "  capacitive_load_unit (1,pf);",
        '  current_unit : "1mA";',
        '  leakage_power_unit : "1pW";',
        '  pulling_resistance_unit : "1kohm";',
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        f"  default_cell_leakage_power : {L['default_cell_leakage_power']:g};",
        f"  default_fanout_load : {L['default_fanout_load']:g};",
        f"  default_inout_pin_cap : {L['default_inout_pin_cap_pf']:g};",
        f"  default_input_pin_cap : {L['default_input_pin_cap_pf']:g};",
        f"  default_output_pin_cap : {L['default_output_pin_cap_pf']:g};",
        f"  default_leakage_power_density : {L['default_leakage_power_density']:g};",
        f"  default_max_capacitance : {_f(MAX_CAP_PF)};",
        f"  default_max_transition : {_f(MAX_TRAN_NS)};",
        f"  default_max_fanout : {L['default_max_fanout']:g};",
        f"  input_threshold_pct_fall : {K.DELAY_TH * 100:g};",
        f"  input_threshold_pct_rise : {K.DELAY_TH * 100:g};",
        f"  output_threshold_pct_fall : {K.DELAY_TH * 100:g};",
        f"  output_threshold_pct_rise : {K.DELAY_TH * 100:g};",
        f"  slew_lower_threshold_pct_fall : {K.SLEW_LO * 100:g};",
        f"  slew_lower_threshold_pct_rise : {K.SLEW_LO * 100:g};",
        f"  slew_upper_threshold_pct_fall : {K.SLEW_HI * 100:g};",
        f"  slew_upper_threshold_pct_rise : {K.SLEW_HI * 100:g};",
        f"  slew_derate_from_library : {L['slew_derate_from_library']:g};",
        f"  nom_process : {L['nom_process']:g};",
        f"  nom_temperature : {t};",
        f"  nom_voltage : {v};",
        f"  voltage_map (VDD, {v});",
        "  voltage_map (VSS, 0);",
        f"  operating_conditions ({c.liberty_name}) {{",
        f"    process : {L['nom_process']:g};",
        f"    temperature : {t};",
        f"    voltage : {v};",
        "  }",
        f"  default_operating_conditions : {c.liberty_name};",
        f"  lu_table_template ({TEMPLATE}) {{",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 ({_idx(K.SLEWS_NS)});",
        f"    index_2 ({_idx(K.LOADS_PF)});",
        "  }",
    ]


def _table(kind, rows) -> list[str]:
    out = [f"        {kind} ({TEMPLATE}) {{",
           f"          index_1 ({_idx(K.SLEWS_NS)});",
           f"          index_2 ({_idx(K.LOADS_PF)});",
           "          values ( \\"]
    for i, r in enumerate(rows):
        out.append(f"            {_idx(r)}" + (", \\" if i < len(rows) - 1 else " \\"))
    out += ["          );", "        }"]
    return out


def _cell(cell, d) -> list[str]:
    spec = CELLS[cell]
    leaks = d["leak"]
    out = [f"  cell ({cell}) {{",
           f"    area : {_f(d['area'], 4)};",
           f"    cell_leakage_power : {_f(sum(leaks) / len(leaks), 3)};"]
    for st, lk in zip(leak_states(spec), leaks):
        out += ["    leakage_power () {", f"      value : {_f(lk, 3)};",
                f'      when : "{when(spec, st)}";', '      related_pg_pin : "VDD";', "    }"]
    if spec.reset == "hold":          # no latch group: plain STA times paths through it
        out += ["    /* RREG: described for timing as the stage it is while evaluating (input",
                "       rail -> output rail, rise only; RESET -> output rail, negative unate: its",
                "       rise clears, its fall with the input valid re-evaluates). It holds its",
                "       value while its input is null (its Verilog model does); that hold is no",
                "       timing arc. */"]
    out += ["    pg_pin (VDD) {", "      voltage_name : VDD;", "      pg_type : primary_power;",
            "    }", "    pg_pin (VSS) {", "      voltage_name : VSS;",
            "      pg_type : primary_ground;", "    }"]
    for pin in spec.input_pins:
        cr, cf = d["caps"][pin]
        out += [f"    pin ({pin}) {{", "      direction : input;",
                '      related_power_pin : "VDD";', '      related_ground_pin : "VSS";',
                f"      capacitance : {_f(max(cr, cf), 6)};",     # the worst edge's
                f"      rise_capacitance : {_f(cr, 6)};",
                f"      fall_capacitance : {_f(cf, 6)};",
                f"      max_transition : {_f(MAX_TRAN_NS)};"]
        if pin == "CLK":
            out.insert(-6, "      clock : true;")       # after direction
        out.append("    }")
    for pin in spec.output_pins:
        func = output_function(spec, pin)
        out += [f"    pin ({pin}) {{", "      direction : output;",
                '      related_power_pin : "VDD";', '      related_ground_pin : "VSS";',
                f'      function : "{func}";',
                f"      max_capacitance : {_f(MAX_CAP_PF)};",
                f"      max_transition : {_f(MAX_TRAN_NS)};"]
        for arc in d["arcs"]:
            if arc["out"] != pin:
                continue
            # a domino's CLK arc: evaluation on CLK rising, precharge (null) on CLK falling
            groups = ([("rising_edge", TABLES[:2]), ("falling_edge", TABLES[2:])]
                      if arc.get("kind") == "clock" else [(arc.get("kind", "combinational"), TABLES)])
            for ttype, tabs in groups:
                out += ["      timing () {", f'        related_pin : "{arc["pin"]}";',
                        f"        timing_sense : {arc.get('sense', 'positive_unate')};",
                        f"        timing_type : {ttype};"]
                for kind in tabs:
                    if kind in arc["tables"]:
                        out += _table(kind, arc["tables"][kind])
                out.append("      }")
        out.append("    }")
    out.append("  }")
    return out


def write_library(data: dict, corner: str) -> str:
    lines = _header(corner)
    for cell in sorted(data):
        lines += _cell(cell, data[cell])
    return "\n".join(lines + ["}", ""])


def default_out(corner: str) -> Path:
    return ROOT / "lib" / f"{CORNERS[corner].liberty_name}.lib"


def build(cells, corner, out: Path, netlist_dir: Path = PEX_DIR, gds_dir: Path = GDS_DIR,
          workers=None, progress=None) -> dict:
    """Characterise and write one library; returns the output, its wall seconds, the core
    seconds its runs took (children_cpu_seconds), its table values and the data."""
    t0, cpu0 = time.time(), children_cpu_seconds()
    netlists = {c: Path(netlist_dir) / f"{c}.spice" for c in cells}
    out = Path(out)
    # runs beside their output, so two libraries can be characterised at once
    data = characterise(cells, corner, netlists, gds_dir, workers, root=bench.RUNS / out.stem,
                        progress=progress)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(write_library(data, corner))
    return dict(out=out, seconds=time.time() - t0, cpu_seconds=children_cpu_seconds() - cpu0,
                values=table_values(data), data=data)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cells", nargs="+", choices=sorted(CELLS))
    ap.add_argument("--corner", required=True, choices=sorted(CORNERS))
    ap.add_argument("--out", help="default lib/whetra_asd_<suffix>.lib")
    ap.add_argument("--netlist-dir", default=str(PEX_DIR))
    ap.add_argument("--gds-dir", default=str(GDS_DIR))
    ap.add_argument("--workers", type=int)
    a = ap.parse_args(argv)
    try:
        r = build(a.cells, a.corner, Path(a.out) if a.out else default_out(a.corner),
                  Path(a.netlist_dir), Path(a.gds_dir), a.workers,
                  progress=lambda line: print(line, flush=True))
    except (NetlistError, AreaError) as e:
        print(f"ERROR: {e}", file=sys.stderr)
        return 2
    ok, log = sta_reads_clean(r["out"])
    print(f"wrote {r['out']} in {r['seconds']:.1f} s wall; sta read: "
          + ("clean" if ok else "NOT clean"))
    print(f"{a.corner}: {len(a.cells)} cells, {r['values']} table values, "
          f"{r['cpu_seconds']:.0f} core-seconds ({r['cpu_seconds'] / r['values']:.4f} per table "
          f"value), {r['seconds']:.0f} s wall", flush=True)
    if not ok:
        print(log)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
