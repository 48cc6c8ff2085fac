"""Layout script of asdd_rreg_1 (ASDDL RREG: per rail a dynamic latch, X precharged by a series
PMOS pair on A's rail and Y's and pulled down by A's rail, holding its low on charge while A is
null; RESET clears Y through a series NMOS pair): asdc_rreg_1's hand-worked strip plan
(docs/layout_plans.md) without the latch's hold NMOS, laid by asdlib.layout.planned_strip.
Device sizes come from sizing/asdc.csv; nets follow cells/asdd_rreg_1/asdd_rreg_1.sch.
Columns c0..c13, gates g0..g9 (plan order); g0 and g9 (Y's feedback) gate a PMOS alone; the
false half mirrors the true half; the four RESET gates lie side by side in the middle, joined
by one poly bar. Writes build/gds/asdd_rreg_1.gds."""
from asdlib.layout.planned_strip import BREAK, Col, Gate, GatePad, PolyBar, Run, Stub

FAMILY = "planned_strip"
WIDTH_SITES = 15      # 10 gates (two of them PMOS alone) and 3 PMOS-row breaks

X_Y = 1.14      # X's run over the NMOS diffusion, from its columns to the output gate
Y_Y = 1.80      # Y's jog from its NMOS contact across to its PMOS contact
FB_Y = 2.30     # Y's feedback run to the feedback gate, and the RESET pull-up node's run
A_Y = 1.75      # the A input's gate contact (between X's run and Y's feedback run)
R_Y = 1.60      # RESET: the poly bar over the four RESET gates, its contact mid-break
PIN_DX = 0.085  # a gate contact off its gate line (the feedback gate's away from X's column, A's
                # towards the supply column; X's away from Y's PMOS column)

STRIP = [
    Col("X_T", "X_T", nc=None),                  # c0  (X_T's PMOS contact)
    Gate("Y_T", None, "MPTH"),                   # g0  (feedback: PMOS alone)
    Col("X_T", "P1", pc=None),                   # c1
    Gate("A_T", "MNTA", "MPTA"),                 # g1
    Col("VSS", "VDD", nc="bottom"),              # c2
    BREAK,
    Col("VSS", "Y_T", nc=None),                  # c3  (NMOS: one diffusion with c2)
    Gate("X_T", "MNIT", "MPIT"),                 # g2
    Col("Y_T", "P2"),                            # c4
    Gate("RESET", "MNRT", "MPRT"),               # g3
    Col("N1", "VDD", nc=None, pc="top"),         # c5
    Gate("RESET", "MNRT2", "MPRT2"),             # g4
    Col("VSS", "P2"),                            # c6
    BREAK,
    Col("VSS", "P4", nc=None),                   # c7  (NMOS: one diffusion with c6)
    Gate("RESET", "MNRF2", "MPRF2"),             # g5
    Col("N2", "VDD", nc=None, pc="top"),         # c8
    Gate("RESET", "MNRF", "MPRF"),               # g6
    Col("Y_F", "P4"),                            # c9
    Gate("X_F", "MNIF", "MPIF"),                 # g7
    Col("VSS", "Y_F", nc=None),                  # c10
    BREAK,
    Col("VSS", "VDD", nc="bottom"),              # c11
    Gate("A_F", "MNFA", "MPFA"),                 # g8
    Col("X_F", "P3", pc=None),                   # c12
    Gate("Y_F", None, "MPFH"),                   # g9  (feedback: PMOS alone)
    Col("X_F", "X_F", nc=None),                  # c13 (X_F's PMOS contact)
]


def _half(r, q, c_xp, g_h, c_xn, g_a, c_yp, g_x, c_yn, c_q, s):
    """Wiring of one rail's half; s = +1 for the true half (left), -1 for the false half."""
    x, y = f"X_{r}", f"Y_{r}"
    return [
        # X: down from its PMOS contact, over the NMOS diffusion through its NMOS contact to
        # the output stage's gate contact
        Stub(x, c_xp, "p", X_Y), Stub(x, c_xn, "n", X_Y),
        Run(x, ("c", c_xp), ("g", g_x, -s * PIN_DX), X_Y),
        GatePad(x, g_x, X_Y, -s * PIN_DX),
        # Y: up from its NMOS contact, across, down to its PMOS contact; back to the feedback gate
        Stub(y, c_yn, "n", Y_Y), Stub(y, c_yp, "p", Y_Y),
        Run(y, ("c", c_yp), ("c", c_yn), Y_Y),
        Stub(y, c_yp, "p", FB_Y),
        Run(y, ("g", g_h, s * PIN_DX), ("c", c_yp), FB_Y),
        GatePad(y, g_h, FB_Y, s * PIN_DX),
        GatePad(f"A_{r}", g_a, A_Y, s * PIN_DX),
        # the RESET pull-up node: its two PMOS contacts joined under the VDD contact between
        Stub(q, c_yn, "p", FB_Y), Stub(q, c_q, "p", FB_Y),
        Run(q, ("c", c_yn), ("c", c_q), FB_Y),
    ]


WIRING = (_half("T", "P2", 0, 0, 1, 1, 3, 2, 4, 6, s=1)
          + _half("F", "P4", 13, 9, 12, 8, 10, 7, 9, 7, s=-1)
          + [PolyBar("RESET", 3, 6, R_Y), GatePad("RESET", 4, R_Y, 0.51)])
