"""Compares the project's consumers of spec.toml with it, one small check per kind of file.

From spec.toml (asdlib.spec.SPEC, or a spec dict passed in) and the files that state its
values: the block SDC files under demo/ (clock, I/O delays, input transition, load, derate)
and the ORFS configs and Makefile variables naming SDC and Liberty files, the STA script asdlib/signoff/block_sta.py writes (it must read the block's SDC and set no
constraint of its own), the ORFS platform's RC rules (config.mk's RCX_RULES) and the ORFS
configs that might override them, the Liberty files' headers and pin limits, the corners of
asdlib/corners.py, and the characterisation config (asdlib/char/config.py, recheck tolerance).
Each check returns a list of errors (empty: matches). An SDC file holds only commands this check
reads (SDC_CMDS, and object queries in brackets, SDC_QUERIES), an STA script only those and the
ones it may run besides (STA_CMDS, STA_QUERIES); any other command, or a line that starts with
no known command (a garbled or cut line), is an error naming it. Numbers are parsed and compared with
the spec at a relative tolerance of REL_TOL: the stated values are exact, so any edit that
changes a number fails, while the same number in another notation (5 for 5.0) passes.
CLI: python -m asdlib.signoff.spec_check   (runs every check on the repository's files)
"""
import math
import os
import re
import sys
from pathlib import Path

from asdlib import ROOT
from asdlib.spec import SPEC, sdc, sdc_kinds

REL_TOL = 1e-9
PLATFORM = "ihp-sg13g2"
# SDC commands that constrain timing: an STA script must take all of them from the SDC file
CONSTRAINT_CMDS = ("create_clock", "create_generated_clock", "set_input_delay", "set_output_delay",
                   "set_input_transition", "set_load", "set_driving_cell", "set_timing_derate",
                   "set_max_delay", "set_min_delay", "set_false_path", "set_multicycle_path",
                   "set_clock_uncertainty", "set_max_transition", "set_max_capacitance")
# the commands an SDC file may hold: the constraint commands above, each of which parse_sdc
# reads with its value; and inside brackets (Tcl command substitution) the object queries
SDC_CMDS = CONSTRAINT_CMDS
SDC_QUERIES = ("all_inputs", "all_outputs", "all_clocks", "get_ports", "get_clocks", "get_pins",
               "get_cells", "get_nets")
# the commands a block STA script may run besides those: read the design, its parasitics and
# its SDC, and report (they set no constraint); inside brackets also list access and OpenSTA's
# path queries (asdlib/signoff/block_sta.py's script)
STA_CMDS = ("read_liberty", "read_db", "read_spef", "read_sdc", "puts", "report_checks",
            "report_power", "report_design_area", "exit", "sta::report_path_cmd")
STA_QUERIES = SDC_QUERIES + ("llength", "lindex", "sta::vertex_worst_arrival_path_rf",
                             "sta::Pin_vertices")


def same(a: float, b: float) -> bool:
    """Equal numbers (the spec's values are exact; REL_TOL absorbs only float round-off)."""
    return math.isclose(a, b, rel_tol=REL_TOL, abs_tol=0.0)


def _num(tok: str):
    try:
        return float(tok)
    except ValueError:
        return None


def _compare(what: str, got, want) -> list[str]:
    if got is None:
        return [f"{what}: not found (spec {want})"]
    if not isinstance(want, (int, float)) or isinstance(want, bool):
        return [] if got == want else [f"{what}: {got!r}, spec {want!r}"]
    if not isinstance(got, (int, float)):
        return [f"{what}: {got!r} is not a number (spec {want})"]
    return [] if same(float(got), float(want)) else [f"{what}: {got}, spec {want}"]


# --- SDC --------------------------------------------------------------------------------------
def _commands(text: str) -> list[list[str]]:
    """The Tcl commands of an SDC (one per line or ';'-separated; comments dropped), as tokens
    (brackets kept together: "[all_inputs]" is one token)."""
    cmds = []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        for part in line.split(";"):
            toks = re.findall(r"\[[^\]]*\]|\{[^}]*\}|\S+", part)
            if toks and not toks[0].startswith("#"):
                cmds.append(toks)
    return cmds


def _value(toks: list[str]):
    """The numeric argument of a set_* command: its first positional token (flags skipped,
    and the options that take an object or a name, -clock, -name, ..., with their argument)."""
    skip = False
    for t in toks[1:]:
        if skip:
            skip = False
            continue
        if t in ("-clock", "-name", "-reference_pin", "-lib_cell", "-library", "-pin"):
            skip = True
            continue
        if t.startswith("-") and _num(t) is None:
            continue
        return _num(t) if _num(t) is not None else t
    return None


def parse_sdc(text: str) -> dict:
    """{command: [(value, tokens), ...]} of every command in an SDC (or Tcl) text: a
    constraint command's value is its numeric argument (a create_clock's its -period, with its
    -name kept in the tokens), any other command's None (unknown_commands names those)."""
    out = {}
    for toks in _commands(text):
        cmd = toks[0]
        if cmd not in CONSTRAINT_CMDS:
            val = None
        elif cmd == "create_clock":
            opt = dict(zip(toks[1:], toks[2:]))
            val = _num(opt.get("-period", ""))
            val = opt.get("-period") if val is None else val
        else:
            val = _value(toks)
        out.setdefault(cmd, []).append((val, toks))
    return out


def unknown_commands(parsed: dict, where: str, known=SDC_CMDS) -> list[str]:
    """An error for each command of a parsed text that is not one of `known` (a command this
    check does not read, or the first word of a garbled line)."""
    return [f"{where}: {cmd!r} is not a command the spec check reads ({len(got)} line(s))"
            for cmd, got in parsed.items() if cmd not in known]


def unknown_queries(text: str, where: str, known=SDC_QUERIES) -> list[str]:
    """An error for each command inside brackets ([cmd ...], nested too, comments dropped)
    that is not one of `known` (a constraint set inside a substitution would escape
    parse_sdc)."""
    found = {}
    for line in text.splitlines():
        if not line.strip().startswith("#"):
            for cmd in re.findall(r"\[\s*([^\s\[\]]+)", line):
                found[cmd] = found.get(cmd, 0) + 1
    return [f"{where}: '[{cmd}' is not a query the spec check reads ({n} time(s))"
            for cmd, n in found.items() if cmd not in known]


def check_derate(parsed: dict, where: str, spec: dict = SPEC) -> list[str]:
    """No set_timing_derate other than the spec's derate (1.0: none applied)."""
    want = spec["derate"]["timing"]
    return [f"{where}: set_timing_derate {v}, spec {want}"
            for v, _ in parsed.get("set_timing_derate", [])
            if not isinstance(v, float) or not same(v, want)]


def check_sdc(path: Path, kind: str, spec: dict = SPEC) -> list[str]:
    """One block SDC against the spec's [sdc] and [sdc.<kind>]: one virtual clock of the stated
    name and period, every I/O delay, input transition and load at its value, no derate
    other than the spec's, nothing the spec does not state."""
    want = sdc(kind, spec)
    text = Path(path).read_text()
    p = parse_sdc(text)
    name = f"{Path(path).name} ({kind})"
    errs = []
    clocks = p.get("create_clock", [])
    if len(clocks) != 1:
        errs.append(f"{name}: {len(clocks)} create_clock, spec one")
    for val, toks in clocks:
        opt = dict(zip(toks[1:], toks[2:]))
        errs += _compare(f"{name}: clock name", opt.get("-name"), want["clock"])
        errs += _compare(f"{name}: clock period (ns)", val if isinstance(val, float) else None,
                         want["period_ns"])
    for cmd, key in (("set_input_delay", "input_delay_ns"), ("set_output_delay", "output_delay_ns"),
                     ("set_input_transition", "input_transition_ns"), ("set_load", "load_pf")):
        got = p.get(cmd, [])
        if not got:
            errs.append(f"{name}: no {cmd} (spec {want[key]})")
        for val, _ in got:
            errs += _compare(f"{name}: {cmd}", val if isinstance(val, float) else None, want[key])
        if cmd in ("set_input_delay", "set_output_delay"):
            for _, toks in got:
                clk = toks[toks.index("-clock") + 1] if "-clock" in toks else None
                errs += _compare(f"{name}: {cmd} clock", clk, want["clock"])
    errs += check_derate(p, name, spec)
    stated = {"create_clock", "set_input_delay", "set_output_delay", "set_input_transition",
              "set_load", "set_timing_derate"}
    errs += unknown_commands(p, name) + unknown_queries(text, name)
    errs += [f"{name}: {cmd} is not in the spec" for cmd in p
             if cmd in SDC_CMDS and cmd not in stated]
    return errs


def check_sdc_files(root: Path = ROOT, spec: dict = SPEC) -> list[str]:
    """Every SDC under demo/ is one of the spec's block SDCs, and each matches it."""
    files = {sdc(k, spec)["file"]: k for k in sdc_kinds(spec)}
    errs = []
    found = sorted(p.relative_to(root).as_posix() for p in (Path(root) / "demo").rglob("*.sdc"))
    for rel in found:
        if rel not in files:
            errs.append(f"{rel}: an SDC the spec does not name")
    for rel, kind in files.items():
        if rel not in found:
            errs.append(f"{rel}: the spec's {kind} SDC is missing")
        else:
            errs += check_sdc(Path(root) / rel, kind, spec)
    return errs


def check_block_configs(root: Path = ROOT, spec: dict = SPEC) -> list[str]:
    """Each ORFS config under demo/ names as SDC_FILE one of the spec's block SDC files."""
    files = {sdc(k, spec)["file"] for k in sdc_kinds(spec)}
    errs = []
    for mk in sorted((Path(root) / "demo").rglob("config.mk")):
        m = re.search(r"^\s*export\s+SDC_FILE\s*=\s*\$\(WHETRA_ROOT\)/(\S+)", mk.read_text(), re.M)
        rel = mk.relative_to(root).as_posix()
        if not m:
            errs.append(f"{rel}: no SDC_FILE under $(WHETRA_ROOT)")
        elif m.group(1) not in files:
            errs.append(f"{rel}: SDC_FILE {m.group(1)} is not one of the spec's {sorted(files)}")
    return errs


def check_makefile(makefile: Path, spec: dict = SPEC) -> list[str]:
    """The Makefile's CI corners (CORNERS), library name (LIBNAME) and CI Liberty files
    (LIBFILES) are the spec's."""
    text = Path(makefile).read_text()
    var = {k: v.split() for k, v in
           re.findall(r"^(CORNERS|LIBNAME|LIBFILES)\s*:=\s*(.*)$", text, re.M)}
    ci, name = list(spec["corners"]["ci"]), spec["library"]["name"]
    libs = [f"lib/$(LIBNAME)_{spec['corners'][c]['liberty_suffix']}.lib" for c in ci]
    return (_compare("Makefile CORNERS", var.get("CORNERS"), ci)
            + _compare("Makefile LIBNAME", var.get("LIBNAME"), [name])
            + _compare("Makefile LIBFILES", var.get("LIBFILES"), libs))


def check_block_libs(root: Path = ROOT, spec: dict = SPEC) -> list[str]:
    """Each ORFS config under demo/ that adds our Liberty files adds the spec's tt one as
    typical and its ss one as slow."""
    name = spec["library"]["name"]
    want = {"ADDITIONAL_TYP_LIBS": f"{name}_{spec['corners']['tt']['liberty_suffix']}.lib",
            "ADDITIONAL_SLOW_LIBS": f"{name}_{spec['corners']['ss']['liberty_suffix']}.lib"}
    errs = []
    for mk in sorted((Path(root) / "demo").rglob("config.mk")):
        for var, val in re.findall(r"^\s*export\s+(ADDITIONAL_\w+_LIBS)\s*=\s*(\S+)",
                                   mk.read_text(), re.M):
            errs += _compare(f"{mk.relative_to(root)} {var}", Path(val).name, want.get(var))
    return errs


# --- the block STA script ---------------------------------------------------------------------
def check_sta_script(text: str, kind: str, root: Path = ROOT, spec: dict = SPEC) -> list[str]:
    """A generated block STA script reads exactly the spec's SDC of its kind, sets no
    constraint (clock, delays, transition, load, derate, ...) of its own and runs no command
    but STA_CMDS."""
    want = (Path(root) / sdc(kind, spec)["file"]).resolve()
    errs = []
    reads = [toks for toks in _commands(text) if toks[0] == "read_sdc"]
    paths = [Path(toks[-1].strip("{}")).resolve() for toks in reads]
    if paths != [want]:
        errs.append(f"STA script ({kind}) reads SDC {[str(p) for p in paths]}, spec [{want}]")
    own = parse_sdc(text)
    errs += [f"STA script ({kind}): sets {cmd} itself" for cmd in own if cmd in CONSTRAINT_CMDS]
    errs += unknown_commands(own, f"STA script ({kind})", CONSTRAINT_CMDS + STA_CMDS)
    errs += unknown_queries(text, f"STA script ({kind})", STA_QUERIES)
    errs += check_derate(own, f"STA script ({kind})", spec)
    return errs


# --- RC ---------------------------------------------------------------------------------------
def platform_dir() -> Path:
    """ORFS's ihp-sg13g2 platform folder ($FLOW_HOME/platforms/ihp-sg13g2)."""
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise RuntimeError("FLOW_HOME is not set")
    return Path(home) / "platforms" / PLATFORM


def rcx_rules(config_mk: Path) -> str | None:
    """The basename of the RC rules file a platform config.mk sets as RCX_RULES."""
    m = re.search(r"^\s*(?:export\s+)?RCX_RULES\s*[:?]?=\s*(\S+)", Path(config_mk).read_text(), re.M)
    return Path(m.group(1)).name if m else None


def check_rc(config_mk: Path, spec: dict = SPEC) -> list[str]:
    """Every corner is paired with an RC set of the spec; the spec has the one typical set the
    platform ships, and the platform config's RCX_RULES is that set's rules file."""
    errs = []
    sets = spec["rc"]
    corners = {n: c for n, c in spec["corners"].items() if isinstance(c, dict)}
    for n, c in corners.items():
        if c.get("rc") not in sets:
            errs.append(f"corner {n}: RC {c.get('rc')!r} is not an RC set of the spec {sorted(sets)}")
    if len(sets) != 1:
        errs.append(f"the spec has RC sets {sorted(sets)}; the platform ships one")
    got = rcx_rules(config_mk)
    for name, rc in sets.items():
        errs += _compare(f"{Path(config_mk).name} RCX_RULES (RC set {name})", got, rc["rcx_rules"])
    return errs


def check_rc_files(platform: Path, spec: dict = SPEC) -> list[str]:
    """The spec's RC rules and estimate files are in the platform folder."""
    return [f"RC set {name}: {rc[key]} not in {platform}"
            for name, rc in spec["rc"].items() for key in ("rcx_rules", "estimate_tcl")
            if not (Path(platform) / rc[key]).is_file()]


def check_block_rc(root: Path = ROOT, spec: dict = SPEC) -> list[str]:
    """No ORFS config under demo/ replaces the platform's RC rules or estimates with others."""
    allowed = {v for rc in spec["rc"].values() for v in rc.values()}
    errs = []
    for mk in sorted((Path(root) / "demo").rglob("config.mk")):
        for var, val in re.findall(r"^\s*(?:export\s+)?(RCX_RULES|SET_RC_TCL)\s*[:?]?=\s*(\S+)",
                                   mk.read_text(), re.M):
            if Path(val).name not in allowed:
                errs.append(f"{mk.relative_to(root)}: {var} = {val}, not the spec's RC set")
    return errs


# --- Liberty ----------------------------------------------------------------------------------
def liberty_header(text: str) -> dict:
    """The library-level attributes (before the first cell): {name: value}, numbers as float;
    plus 'library', 'voltage_map VDD' and 'operating_conditions' (name, and its attributes)."""
    head = text.split("\n  cell (", 1)[0]
    out = {}
    m = re.search(r"^library\s*\(\s*(\S+?)\s*\)", head, re.M)
    out["library"] = m.group(1) if m else None
    oc = re.search(r"^\s*operating_conditions\s*\(\s*(\S+?)\s*\)\s*\{(.*?)\}", head, re.M | re.S)
    if oc:
        out["operating_conditions"] = oc.group(1)
        for k, v in re.findall(r"(\w+)\s*:\s*([^;]+);", oc.group(2)):
            out[f"operating_conditions.{k}"] = _num(v.strip())
        head = head.replace(oc.group(0), "")
    m = re.search(r"voltage_map\s*\(\s*VDD\s*,\s*([^)]+)\)", head)
    out["voltage_map VDD"] = _num(m.group(1)) if m else None
    for k, v in re.findall(r"^\s{2}(\w+)\s*:\s*([^;]+);", head, re.M):
        v = v.strip().strip('"')
        out[k] = _num(v) if _num(v) is not None else v
    return out


def pin_limits(text: str) -> dict[str, list[float]]:
    """Every pin-level max_transition and max_capacitance value (inside the cells)."""
    body = text.split("\n  cell (", 1)[1] if "\n  cell (" in text else ""
    return {k: [float(v) for v in re.findall(rf"^\s+{k}\s*:\s*([^;]+);", body, re.M)]
            for k in ("max_transition", "max_capacitance")}


def check_liberty(path: Path, corner: str, spec: dict = SPEC) -> list[str]:
    """A Liberty file at one corner against the spec: name, nominal and operating conditions
    (voltage, temperature, process), thresholds, defaults and limits in the header, and the
    max_transition / max_capacitance on every pin."""
    c = spec["corners"][corner]
    L = spec["liberty"]
    libname = f"{spec['library']['name']}_{c['liberty_suffix']}"
    text = Path(path).read_text()
    h = liberty_header(text)
    name = Path(path).name
    want = {
        "library": libname, "default_operating_conditions": libname,
        "operating_conditions": libname,
        "nom_voltage": c["vdd_v"], "voltage_map VDD": c["vdd_v"],
        "operating_conditions.voltage": c["vdd_v"],
        "nom_temperature": c["temp_c"], "operating_conditions.temperature": c["temp_c"],
        "nom_process": L["nom_process"], "operating_conditions.process": L["nom_process"],
        "default_max_transition": L["max_transition_ns"],
        "default_max_capacitance": L["max_capacitance_pf"],
        "default_cell_leakage_power": L["default_cell_leakage_power"],
        "default_fanout_load": L["default_fanout_load"],
        "default_inout_pin_cap": L["default_inout_pin_cap_pf"],
        "default_input_pin_cap": L["default_input_pin_cap_pf"],
        "default_output_pin_cap": L["default_output_pin_cap_pf"],
        "default_leakage_power_density": L["default_leakage_power_density"],
        "default_max_fanout": L["default_max_fanout"],
        "slew_derate_from_library": L["slew_derate_from_library"],
    }
    for io in ("input", "output"):
        for edge in ("rise", "fall"):
            want[f"{io}_threshold_pct_{edge}"] = 100 * L["delay_threshold"]
    for edge in ("rise", "fall"):
        want[f"slew_lower_threshold_pct_{edge}"] = 100 * L["slew_lower_threshold"]
        want[f"slew_upper_threshold_pct_{edge}"] = 100 * L["slew_upper_threshold"]
    errs = []
    for k, v in want.items():
        errs += _compare(f"{name}: {k}", h.get(k), v)
    pins = pin_limits(text)
    for k, lim in (("max_transition", L["max_transition_ns"]),
                   ("max_capacitance", L["max_capacitance_pf"])):
        if not pins[k]:
            errs.append(f"{name}: no pin states {k}")
        bad = sorted({v for v in pins[k] if not same(v, lim)})
        if bad:
            errs.append(f"{name}: pin {k} {bad}, spec {lim}")
    return errs


def check_liberty_files(lib_dir: Path = ROOT / "lib", spec: dict = SPEC) -> list[str]:
    """Every corner's committed Liberty file exists and matches; no other Liberty file is there."""
    names = {f"{spec['library']['name']}_{c['liberty_suffix']}.lib": n
             for n, c in spec["corners"].items() if isinstance(c, dict)}
    errs = [f"{p.name}: a Liberty file of no spec corner"
            for p in sorted(Path(lib_dir).glob("*.lib")) if p.name not in names]
    for fname, corner in names.items():
        p = Path(lib_dir) / fname
        errs += check_liberty(p, corner, spec) if p.is_file() else [f"{fname}: missing"]
    return errs


# --- corners and the characterisation config --------------------------------------------------
def check_corners(corners: dict, ci: tuple, spec: dict = SPEC) -> list[str]:
    """asdlib.corners' CORNERS / CI_CORNERS against the spec's [corners]."""
    want = {n: c for n, c in spec["corners"].items() if isinstance(c, dict)}
    errs = _compare("corner names", list(corners), list(want))
    errs += _compare("CI corners", list(ci), list(spec["corners"]["ci"]))
    for n, c in want.items():
        if n not in corners:
            continue
        got = corners[n]
        for attr, key in (("lib_section", "model_section"), ("vdd", "vdd_v"), ("temp", "temp_c"),
                          ("lib_suffix", "liberty_suffix"), ("rc", "rc")):
            errs += _compare(f"corner {n} {attr}", getattr(got, attr), c[key])
        errs += _compare(f"corner {n} liberty_name", got.liberty_name,
                         f"{spec['library']['name']}_{c['liberty_suffix']}")
    return errs


def check_char_config(cfg, tolerance: float, spec: dict = SPEC) -> list[str]:
    """The characterisation config (asdlib.char.config as cfg, and the recheck tolerance)
    against [liberty] and [signoff]; the NLDM table indexes reach the Liberty limits (no
    extrapolation up to them)."""
    L, S = spec["liberty"], spec["signoff"]
    errs = []
    for attr, want in (("DELAY_TH", L["delay_threshold"]), ("SLEW_LO", L["slew_lower_threshold"]),
                       ("SLEW_HI", L["slew_upper_threshold"]), ("FUNC_HIGH", S["func_high"]),
                       ("FUNC_LOW", S["func_low"]), ("HOLD_MIN_NS", S["hold_min_ns"]),
                       ("HOLD_WINDOW_NS", S["hold_window_ns"]),
                       ("RESET_NULL_MAX_NS", S["reset_null_max_ns"]),
                       ("RECHECK_TOLERANCE", S["recheck_tolerance"])):
        errs += _compare(f"config {attr}", getattr(cfg, attr, None), want)
    errs += _compare("recheck TOLERANCE", tolerance, S["recheck_tolerance"])
    if S["hold_min_ns"] > S["hold_window_ns"]:
        errs.append(f"hold_min_ns {S['hold_min_ns']} exceeds the window {S['hold_window_ns']}")
    for idx, key in (("SLEWS_NS", "max_transition_ns"), ("LOADS_PF", "max_capacitance_pf")):
        top = max(getattr(cfg, idx))
        if top < L[key] and not same(top, L[key]):
            errs.append(f"config {idx} ends at {top}, below the Liberty limit {L[key]}")
    return errs


def check_all(root: Path = ROOT, spec: dict = SPEC) -> list[str]:
    """Every check above on the repository's files (the STA scripts as block_sta writes them)."""
    from asdlib.char import config, recheck
    from asdlib.corners import CI_CORNERS, CORNERS
    from asdlib.signoff import block_sta
    errs = check_sdc_files(root, spec) + check_block_configs(root, spec)
    errs += check_makefile(Path(root) / "Makefile", spec) + check_block_libs(root, spec)
    errs += check_rc(platform_dir() / "config.mk", spec) + check_rc_files(platform_dir(), spec)
    errs += check_block_rc(root, spec)
    errs += check_liberty_files(Path(root) / "lib", spec)
    errs += check_corners(CORNERS, CI_CORNERS, spec)
    errs += check_char_config(config, recheck.TOLERANCE, spec)
    errs += _compare("block STA kinds", list(block_sta.KINDS), sdc_kinds(spec))
    for kind in block_sta.KINDS:
        errs += check_sta_script(block_sta.script(Path("6_final.odb"), Path("6_final.spef"),
                                                  [], kind), kind, root, spec)
    return errs


def main() -> int:
    errs = check_all()
    for e in errs:
        print(e)
    print("spec: every consumer matches" if not errs else f"spec: {len(errs)} mismatches")
    return 1 if errs else 0


if __name__ == "__main__":
    sys.exit(main())
