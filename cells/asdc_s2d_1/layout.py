"""Layout script of asdc_s2d_1 (ASD-CMOS single-rail to dual-rail converter: RESET = 1 gives
null, RESET = 0 gives Y = {A, !A}): the hand-worked strip plan of docs/layout_plans.md, laid by
asdlib.layout.planned_strip. Device sizes come from sizing/asdc.csv; nets follow
cells/asdc_s2d_1/asdc_s2d_1.sch. Columns c0..c9, gates g0..g6 (plan order): the input
inverter, then the two rails' output stages (the RREG's) with their four RESET gates side by
side in the middle, joined by one poly bar. A's two gates lie at the two ends of the cell:
its Metal1 run crosses the channel, and Y_T's PMOS contact reaches its jog over that run on a
Metal2 jumper. Writes build/gds/asdc_s2d_1.gds."""
from asdlib.layout.planned_strip import BREAK, Col, Gate, GatePad, Jumper, PolyBar, Run, Stub

FAMILY = "planned_strip"
WIDTH_SITES = 11      # 7 gates and 2 breaks need 5.10 um

X_Y = 1.14      # XA's run and Y_F's return over the NMOS diffusion
Y_Y = 1.75      # Y_T's jog from its NMOS contact across to the jumper's foot
YP_Y = 2.85     # the jumper's head, on Y_T's PMOS contact
P_Y = 2.76      # each RESET pull-up node's run joining its two PMOS contacts, under the
                # VDD contact between them (above A's run)
A_Y = 2.14      # A's run from gate g0 to gate g6 across the channel (its gate contacts clear
                # the 0.90 um PMOS by Gat.d / Cnt.e)
R_Y = 1.60      # RESET: the poly bar over the four RESET gates, its contact mid-break
PIN_DX = 0.085  # a gate contact off its gate line, away from the column beside it that
                # carries Metal1 at its height

STRIP = [
    Col("XA", "XA"),                             # c0
    Gate("A", "MNA", "MPA"),                     # g0
    Col("VSS", "VDD", nc="bottom"),              # c1
    BREAK,
    Col("VSS", "Y_T", nc=None),                  # c2  (NMOS: one diffusion with c1)
    Gate("XA", "MNIT", "MPIT"),                  # g1
    Col("Y_T", "P1"),                            # c3
    Gate("RESET", "MNRT", "MPRT"),               # g2
    Col("N1", "VDD", nc=None, pc="top"),         # c4
    Gate("RESET", "MNRT2", "MPRT2"),             # g3
    Col("VSS", "P1"),                            # c5
    BREAK,
    Col("Y_F", "P2"),                            # c6
    Gate("RESET", "MNRF", "MPRF2"),              # g4
    Col("N2", "VDD", nc=None, pc="top"),         # c7
    Gate("RESET", "MNRF2", "MPRF"),              # g5
    Col("VSS", "P2", nc="bottom"),               # c8
    Gate("A", "MNIF", "MPIF"),                   # g6
    Col("Y_F", "Y_F"),                           # c9
]

WIRING = [
    # XA: the inverter's column joined through the channel, over the NMOS diffusion to g1
    Stub("XA", 0, "n", X_Y), Stub("XA", 0, "p", X_Y),
    Run("XA", ("c", 0), ("g", 1, -PIN_DX), X_Y),
    GatePad("XA", 1, X_Y, -PIN_DX),
    # Y_T: up from its NMOS contact, across g1, and on Metal2 over A's run to its PMOS contact
    Stub("Y_T", 3, "n", Y_Y),
    Run("Y_T", ("c", 2), ("c", 3), Y_Y),
    Jumper("Y_T", 2, Y_Y, YP_Y),
    # Y_F: its NMOS contact on c6 back over the NMOS diffusion to its output strip c9
    Stub("Y_F", 6, "n", X_Y),
    Run("Y_F", ("c", 6), ("c", 9), X_Y),
    # the RESET pull-up nodes: two PMOS contacts each, joined under the VDD contact between
    Run("P1", ("c", 3), ("c", 5), P_Y), Run("P2", ("c", 6), ("c", 8), P_Y),
    # RESET: one poly bar, its contact mid-break
    PolyBar("RESET", 2, 5, R_Y), GatePad("RESET", 3, R_Y, 0.51),
    # A: the inverter's gate and the false rail's gate, joined across the channel
    GatePad("A", 0, A_Y, PIN_DX), GatePad("A", 6, A_Y, -PIN_DX),
    Run("A", ("g", 0, PIN_DX), ("g", 6, -PIN_DX), A_Y),
]
