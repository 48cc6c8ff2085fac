"""The Liberty's per-state leakage (asdlib.char.leakage): the VDD power of the DC state reached
by the transition into the state, each storage node (a net that gates a device and floats in
the state) held at the rail it holds after the transition.

Numbers: the tt Liberty `make buildviews` characterised (build/lib, per-state leakage_power
values in pW to 3 decimals, and its runs' DC decks under build/char/runs), read, not simulated
again; netlists: the extracted build/pex/<cell>.spice; both built through the Makefile. The
test's own runs (the plain .op bench, the finder's transients, the damaged clamps) write under
build/test/test_leakage. Checked here: no state of any cell in the Makefile's CELLS is
negative (tt); a static cell's number is its plain DC operating point; the dynamic cells whose
old numbers were wrong (a node drifting over tens of ns: asdd_ao21_1 at 1.5-2.1 nW,
asdd_rcell_1 negative) now give what their off devices leak; the storage-node finder finds
the precharged node of a dynamic cell and nothing in a static one; and a clamp at a wrong
level gives another number (the clamp level matters).
"""
import re
from pathlib import Path

import pytest

from asdlib import BUILD
from asdlib.cells import CELLS
from asdlib.char import bench, libread, ngspice
from asdlib.char import leakage as L
from asdlib.char.dualrail import forced, rail_levels
from asdlib.char.liberty import leak_states, when
from asdlib.char.netlist import PEX_DIR, instance, sim_copy, subckt_ports
from asdlib.corners import CORNERS
from conftest import WORK_ROOT, make_target, makefile_cells

WORK = WORK_ROOT / "test_leakage"
CORNER = "tt"
VDD = CORNERS[CORNER].vdd


def pex(cell: str) -> str:
    return str(make_target(PEX_DIR / f"{cell}.spice"))


def states_of(cell: str) -> list[dict]:
    return leak_states(CELLS[cell])


def by_when(cell: str, values) -> dict:
    spec = CELLS[cell]
    return {when(spec, s): v for s, v in zip(states_of(cell), values)}


def tt_lib() -> Path:
    """The tt Liberty `make buildviews` characterised from the extracted netlists: its
    leakage_power values are asdlib.char.leakage's numbers for every cell at tt."""
    return make_target(BUILD / "lib" / f"{CORNERS[CORNER].liberty_name}.lib")


@pytest.fixture(scope="module")
def lib_leak() -> dict:
    """{cell: [(when, pW) of each leakage_power group]} of every cell in the tt Liberty."""
    lib = libread.read(tt_lib())
    return {c.args[0]: [(g.attrs["when"], float(g.attrs["value"]))
                        for g in c.find("leakage_power")] for c in lib.find("cell")}


def leak_of(lib_leak: dict, cell: str) -> list[float]:
    """The cell's leakage per state (pW) in the Liberty, in leak_states order; the Liberty must
    hold exactly the cell's states, each once."""
    assert cell in lib_leak, f"{cell} not in {tt_lib()}"
    want = [when(CELLS[cell], s) for s in states_of(cell)]
    have = [w for w, _ in lib_leak[cell]]
    assert sorted(have) == sorted(want), \
        f"{cell}: the Liberty's leakage states {sorted(have)} are not {sorted(want)}"
    return [dict(lib_leak[cell])[w] for w in want]


def plain_op(cell: str, netlist: str, root) -> list[float]:
    """VDD power (pW) of each leakage state as a plain DC operating point: the cell's
    .subckt called once per state, inputs on DC sources, no clamp (a holding cell's latch
    steered to the outputs the state forces by .nodeset, as its Liberty state says)."""
    spec = CELLS[cell]
    work = root / CORNER / cell / "plain_op"
    local = sim_copy(netlist, work / f"{cell}.spice")
    ports = subckt_ports(local, cell)
    lines = [ngspice.header(CORNER, local, f"{cell} plain op"), f"vhi vhi 0 {VDD}"]
    ctl = [".control", "set numdgt=10", "op"]
    for k, st in enumerate(states_of(cell)):
        nodes = {p: f"o{k}_{p}" for p in spec.output_pins}
        nodes.update({p: ("vhi" if lv else "0") for p, lv in rail_levels(spec, st).items()})
        nodes.update(VDD=f"vdd{k}", VSS="0")
        lines += [f"vdd{k} vdd{k} 0 {VDD}", instance(f"X{k}", cell, ports, nodes)]
        if spec.reset == "hold":
            f = forced(spec, st)
            lines.append(".nodeset " + " ".join(f"v(o{k}_{y}_{r})={VDD * f[y]['TF'.index(r)]:g}"
                                                for y in spec.outputs for r in "TF"))
        ctl += [f"let p{k} = -i(vdd{k}) * {VDD} * 1e12", f"print p{k}"]
    vals = ngspice.run("\n".join(lines + ctl + [".endc", ".end", ""]), work, "plain_op")
    return [ngspice.need(vals, f"p{k}", f"{cell} plain op") for k in range(len(states_of(cell)))]


@pytest.fixture(scope="module")
def tt_all(lib_leak):
    """{cell: [pW per state]} at tt for every cell the Makefile builds, from the Liberty."""
    return {c: leak_of(lib_leak, c) for c in makefile_cells()}


def test_every_state_of_every_cell_is_not_negative(tt_all):
    bad = [f"{c} {w}: {v:.3f} pW" for c, vals in tt_all.items()
           for w, v in by_when(c, vals).items() if not v >= 0.0]
    assert not bad, "negative (or NaN) leakage:\n" + "\n".join(bad)
    assert len(tt_all) >= 20 and all(len(v) == len(states_of(c)) for c, v in tt_all.items())


@pytest.mark.parametrize("cell", ["asdc_and2_1", "asdc_rreg_1"])
def test_static_cell_equals_plain_operating_point(cell, lib_leak):
    """A static cell has no storage node: the number is its plain DC operating point (a
    latch's steered by .nodeset), state by state within 0.1 %.
    Independent of `make buildviews`: a plain .op bench (no transition, no clamp, one .subckt
    call per state) against the Liberty's numbers."""
    net = pex(cell)
    new = leak_of(lib_leak, cell)
    ref = plain_op(cell, net, WORK / "static")
    assert all(r > 0 for r in ref)
    bad = [f"{w}: {n:.4f} pW vs plain .op {r:.4f} pW"
           for w, n, r in zip(by_when(cell, new), new, ref) if abs(n - r) > 1e-3 * r]
    assert not bad, f"{cell}:\n" + "\n".join(bad)


def test_rcell_reset_state_is_positive(lib_leak):
    """asdd_rcell_1 with A = 0 and RESET = 1: its T node (precharged, then A_F rising lifts it
    by coupling) floats; the old bench let it discharge into the well over 50-100 ns and read
    a negative supply current (-60 pW). Held at VDD it gives the leakage of the devices
    between VDD and VSS, a positive number (the Liberty's)."""
    cell = "asdd_rcell_1"
    vals = by_when(cell, leak_of(lib_leak, cell))
    v = vals["!A_T&A_F&RESET"]
    assert v > 0, f"{cell} !A_T&A_F&RESET: {v:.3f} pW"


# The old bench's asdd_ao21_1 states (pW, tt), as the Liberty had them before this module:
# three states at 1.5-2.1 nW where a floating dynamic node had drifted towards mid-rail.
OLD_AO21 = [56.157, 237.100, 2053.397, 1528.764, 74.223, 1651.980, 173.762, 182.589, 151.689]
AO21_MAX_PW = 300.0


def ao21_violations(values: list[float]) -> list[str]:
    """The bound of test_asdd_ao21_every_state_is_device_leakage, as a list of violations."""
    null = values[-1]                # leak_states: the valid vectors, then all-null
    out = [f"state {k}: {v:.1f} pW >= {AO21_MAX_PW:g}" for k, v in enumerate(values)
           if not v < AO21_MAX_PW]
    out += [f"valid state {k}: {v:.1f} pW above the precharge state's {null:.1f}"
            for k, v in enumerate(values[:-1]) if v > null]
    return out


def test_asdd_ao21_every_state_is_device_leakage(lib_leak):
    """asdd_ao21_1: every state below 300 pW, and no valid state above the all-null one.

    Why (physics): with every node at a rail, the VDD current of a state is the sum of the
    subthreshold (and junction) currents of the off devices that separate VDD from VSS. The
    all-null (precharge) state has the most: both dynamic nodes driven high from VDD, so both
    evaluate networks and both output-inverter PMOS leak (~150 pW here). A valid state has at
    most one rail evaluated: the other rail's node is held at VDD (its off precharge pair has
    no voltage across it, its network's leak comes from the held charge, not from VDD), so it
    leaks less than the precharge state: one precharge pair, one inverter NMOS and one
    inverter PMOS (~85-95 pW). 300 pW is twice the largest sum any state can form. A node
    left to drift towards VDD/2 turns an output inverter half on, a crowbar current an order
    above (the old bench's 1.5-2.1 nW), which this bound rejects. Numbers: the Liberty's."""
    assert ao21_violations(OLD_AO21), "the bound would not have caught the old numbers"
    cell = "asdd_ao21_1"
    vals = leak_of(lib_leak, cell)
    bad = ao21_violations(vals)
    assert not bad, f"{cell}: " + "; ".join(bad) + f" (all: {[round(v, 1) for v in vals]})"


def output_node(cn: L.CellNet, pin: str) -> str:
    """The net gating the output inverter that drives `pin` (a dynamic cell's node)."""
    gates = {cn.net_of[d.g] for d in cn.devices if pin in (cn.net_of[d.d], cn.net_of[d.s])}
    assert len(gates) == 1, f"{pin} is driven by devices gated by {sorted(gates)}"
    return gates.pop()


def test_storage_node_finder():
    """asdd_and2_1: Y_T's dynamic node is precharged while A and B are null; in a valid state
    with A & B = 0 its precharge pair and its NMOS network are both off, so the node floats
    high: it must be found and clamped at VDD (and appear as a clamp source in the DC deck).
    Where A & B = 1 it is driven low (not clamped), and in the all-null state nothing floats.
    asdc_and2_1 (static): no node is clamped in any state. The finder's levels and clamps are
    the test's own transients (the build keeps neither); the DC deck is the one the tt
    Liberty's run wrote (`make buildviews`), read, not run again."""
    cell = "asdd_and2_1"
    net = pex(cell)
    cn = L.read_cell(net, cell)
    node = output_node(cn, "Y_T")
    sts = states_of(cell)
    root = WORK / "finder"
    levels, clamps = L.state_clamps(cell, net, CORNER, sts, root=root)
    for st, lv, cl in zip(sts, levels, clamps):
        w = when(CELLS[cell], st)
        if all(v is not None for v in st.values()) and not (st["A"] and st["B"]):
            assert lv[node] > 0.9 * VDD, f"{w}: {node} at {lv[node]:.3f} V, not precharged"
            assert cl.get(node) == VDD, f"{w}: {node} not clamped at VDD: {cl}"
        elif all(v is not None for v in st.values()):
            assert node not in cl and lv[node] < 0.1 * VDD, f"{w}: {node} {lv[node]:.3f} V {cl}"
        else:
            assert cl == {}, f"{w} (precharge): clamped {cl}"
    # the DC deck with the clamps, as the Liberty's run (asdlib.char.liberty.build: its runs
    # under bench.RUNS / <library stem>) wrote it
    dc = bench.RUNS / tt_lib().stem / CORNER / cell / "leakage" / "dc.cir"
    assert dc.is_file(), f"the tt Liberty's run left no DC deck {dc}"
    deck = dc.read_text().splitlines()
    k = next(i for i, st in enumerate(sts) if st == {"A": 0, "B": 0})
    flat = f"s{k}_" + re.sub(r"[^A-Za-z0-9_]", "_", cn.node_of(node))
    sources = [l.split() for l in deck if l.startswith(f"vc{k}_")]
    assert [flat, "0", f"{VDD:g}"] in [t[1:4] for t in sources], \
        f"no clamp source at VDD on {flat} in the DC deck: {sources}"

    static = "asdc_and2_1"
    _, clamps = L.state_clamps(static, pex(static), CORNER, states_of(static), root=root)
    assert all(c == {} for c in clamps), f"{static}: clamped {clamps}"


def test_clamp_level_matters():
    """Damaged: the storage node held at the opposite rail. asdd_rcell_1 with A = 0, RESET = 1:
    its T node held at 0 instead of VDD puts the full supply across its off precharge pair,
    a larger number (by >20 %); asdd_and2_1: every clamped state's number moves (>2 %) when
    its node is put on the other rail. Either way the clamp level is what the number says."""
    root = WORK / "damaged"
    for cell, rule in (("asdd_rcell_1", "larger"), ("asdd_and2_1", "different")):
        net, sts = pex(cell), states_of(cell)
        _, clamps = L.state_clamps(cell, net, CORNER, sts, root=root)
        good, _ = L.dc_power(cell, net, CORNER, sts, clamps, root=root, name="dc_good")
        wrong = [{n: VDD - v for n, v in c.items()} for c in clamps]
        bad, _ = L.dc_power(cell, net, CORNER, sts, wrong, root=root, name="dc_wrong_rail")
        rows = [(when(CELLS[cell], s), g, b) for s, g, b, c in zip(sts, good, bad, clamps) if c]
        assert rows, f"{cell}: no state has a storage node"
        if rule == "larger":
            g, b = next((g, b) for w, g, b in rows if w == "!A_T&A_F&RESET")
            assert b > 1.2 * g, f"{cell} !A_T&A_F&RESET: wrong rail {b:.2f} pW vs {g:.2f} pW"
        else:
            same = [f"{w}: {g:.2f} vs {b:.2f}" for w, g, b in rows if abs(b - g) <= 0.02 * g]
            assert not same, f"{cell}: the clamp's rail did not change the number: {same}"


def test_negative_value_is_an_error(monkeypatch):
    """A negative DC supply power is never returned: SimError naming cell, corner, state."""
    cell = "asdc_buf_1"
    real = L.dc_power

    def negative_first(*a, **k):
        power, levels = real(*a, **k)
        return [-abs(power[0])] + power[1:], levels

    monkeypatch.setattr(L, "dc_power", negative_first)
    with pytest.raises(ngspice.SimError, match=rf"{cell} {CORNER} .*!A_T&A_F.*negative"):
        L.leakage(cell, pex(cell), CORNER, states_of(cell), root=WORK / "negative")
