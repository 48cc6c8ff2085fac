"""Layout script of asdc_rcell_1 (ASD-CMOS R cell, the null injector: Y = A while RESET = 0,
null while RESET = 1): the hand-worked strip plan of docs/layout_plans.md, laid by
asdlib.layout.planned_strip. Device sizes come from sizing/asdc.csv; nets follow
cells/asdc_rcell_1/asdc_rcell_1.sch. Columns c0..c8, gates g0..g5 (plan order); the false half
mirrors the true half about the shared supply column c4, where the two RESET gates meet.
Writes build/gds/asdc_rcell_1.gds."""
from asdlib.layout.planned_strip import BREAK, Col, Gate, GatePad, PolyBar, Run, Stub

FAMILY = "planned_strip"
WIDTH_SITES = 10      # 6 gates and 2 PMOS-row breaks (the A inverter's VDD beside Y's drain)

X_Y = 1.14      # X's run over the NMOS diffusion, from its column to the NOR's gate contact
Y_Y = 1.80      # Y's jog from its NMOS contact across to its PMOS contact
A_Y = 2.00      # the A input's gate contact (above X's run)
R_Y = 1.60      # RESET: the poly bar joining the two RESET gates, its contact at c4
PIN_DX = 0.085  # a gate contact off its gate line (A's towards the supply column; X's
                # away from Y's NMOS contact)

STRIP = [
    Col("X_T", "X_T"),                           # c0
    Gate("A_T", "MNTA", "MPTA"),                 # g0
    Col("VSS", "VDD", nc="bottom"),              # c1
    BREAK,
    Col("VSS", "Y_T", nc=None),                  # c2  (NMOS: one diffusion with c1)
    Gate("X_T", "MNIT", "MPIT"),                 # g1
    Col("Y_T", "P1", pc=None),                   # c3
    Gate("RESET", "MNRT", "MPRT"),               # g2
    Col("VSS", "VDD"),                           # c4
    Gate("RESET", "MNRF", "MPRF"),               # g3
    Col("Y_F", "P2", pc=None),                   # c5
    Gate("X_F", "MNIF", "MPIF"),                 # g4
    Col("VSS", "Y_F", nc=None),                  # c6
    BREAK,
    Col("VSS", "VDD", nc="bottom"),              # c7
    Gate("A_F", "MNFA", "MPFA"),                 # g5
    Col("X_F", "X_F"),                           # c8
]


def _half(r, c_x, g_a, c_yp, g_x, c_yn, s):
    """Wiring of one rail's half; s = +1 for the true half (left), -1 for the false half."""
    x, y = f"X_{r}", f"Y_{r}"
    return [
        # X: its column joined through the channel, then over the NMOS diffusion to the
        # NOR's gate contact
        Stub(x, c_x, "n", X_Y), Stub(x, c_x, "p", X_Y),
        Run(x, ("c", c_x), ("g", g_x, -s * PIN_DX), X_Y),
        GatePad(x, g_x, X_Y, -s * PIN_DX),
        # Y: up from its NMOS contact, across, down to its PMOS contact
        Stub(y, c_yn, "n", Y_Y), Stub(y, c_yp, "p", Y_Y),
        Run(y, ("c", c_yp), ("c", c_yn), Y_Y),
        GatePad(f"A_{r}", g_a, A_Y, s * PIN_DX),
    ]


WIRING = (_half("T", 0, 0, 2, 1, 3, s=1) + _half("F", 8, 5, 6, 4, 5, s=-1)
          + [PolyBar("RESET", 2, 3, R_Y), GatePad("RESET", 2, R_Y, 0.255)])
