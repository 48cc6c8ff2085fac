"""Layout script of asdc_facarry_1 (ASD-CMOS dual-rail full-adder carry, Y = majority(A, B,
C)): the hand-worked strip plan of docs/layout_plans.md, laid by asdlib.layout.planned_strip.
Device sizes come from sizing/asdc.csv; nets follow cells/asdc_facarry_1/asdc_facarry_1.sch.
Columns c0..c14, gates g0..g11 (plan order); the false half mirrors the true half about the
shared supply column c7. Writes build/gds/asdc_facarry_1.gds."""
from asdlib.layout.planned_strip import BREAK, Col, Gate, GatePad, PolyBar, Run, Stub, Strap, VRun

FAMILY = "planned_strip"
WIDTH_SITES = 17      # 12 gates and 2 Activ breaks fit 16; the output pins reach both routing grids only in 17

XPAD_Y = 1.60   # X's inverter gate contact: above the next gate's NMOS Activ (Cnt.e, Gat.d)
X_Y = 1.14      # X's NMOS-side run over the NMOS diffusion (N contacts of X kept at the top)
XP_Y = 2.76     # X's PMOS-side run, M1.b under the PMOS contacts, from the inverter to its contact
N_Y = 0.63      # N1 / N3 run under X's NMOS contacts
B_Y = 2.37      # the B input's run joining its two gates (channel, M1.b under X's PMOS run)
C_Y = 1.66      # the C input's poly bar and pad (channel, low: Gat.d / Cnt.e to the NMOS Activ)
C_DX = 0.51     # C's pad on the bar, midway between its gates (clear of X's NMOS contact)
A_Y = 2.10      # the A input's gate contact
PC_Y = 3.15     # centre of the PMOS contacts (0.30 um devices at the row's PMOS top)
INV_DX = 0.085  # X's gate contact on the inverter, off the output strip
PIN_DX = 0.085  # the outer B gate contact off its gate line, away from X's run on c_s

STRIP = [
    Col("Y_T", "Y_T"),                           # c0
    Gate("X_T", "MNIT", "MPIT"),                 # g0
    Col("VSS", "VDD", nc="bottom", pc="top"),    # c1
    Gate("B_T", "MNTB2", "MPTB"),                # g1
    Col("N2", "P2", nc=None, pc=None),           # c2
    Gate("C_T", "MNTC2", "MPTC"),                # g2
    Col("X_T", "P1", nc="top", pc="top"),        # c3
    Gate("C_T", "MNTC", "MPTC2"),                # g3
    Col("N1", "X_T", nc="bottom", pc=None),      # c4
    BREAK,
    Col("X_T", "X_T", nc="top", pc="top"),       # c5
    Gate("B_T", "MNTB", "MPTB2"),                # g4
    Col("N1", "P1", nc="bottom", pc="top"),      # c6
    Gate("A_T", "MNTA", "MPTA"),                 # g5
    Col("VSS", "VDD"),                           # c7
    Gate("A_F", "MNFA", "MPFA"),                 # g6
    Col("N3", "P3", nc="bottom", pc="top"),      # c8
    Gate("B_F", "MNFB", "MPFB2"),                # g7
    Col("X_F", "X_F", nc="top", pc="top"),       # c9
    BREAK,
    Col("N3", "X_F", nc="bottom", pc=None),      # c10
    Gate("C_F", "MNFC", "MPFC2"),                # g8
    Col("X_F", "P3", nc="top", pc="top"),        # c11
    Gate("C_F", "MNFC2", "MPFC"),                # g9
    Col("N4", "P4", nc=None, pc=None),           # c12
    Gate("B_F", "MNFB2", "MPFB"),                # g10
    Col("VSS", "VDD", nc="bottom", pc="top"),    # c13
    Gate("X_F", "MNIF", "MPIF"),                 # g11
    Col("Y_F", "Y_F"),                           # c14
]


def _half(r, n, p, g_inv, c_s, g_b, g_c, g_c2, g_b2, g_a, c_x, c_n, c_xx, c_n2, c_p, c_p2, s):
    """Wiring of one rail's half; s = +1 for the true half (inverter on the left), -1 for
    the mirrored false half."""
    x = f"X_{r}"
    return [
        # X: over the NMOS diffusion from the inverter to both NMOS contacts, up the channel
        # on the supply column c_s (whose contacts stay at the row ends: the output strip
        # keeps room to grow its pin access), under the PMOS contacts to its PMOS contact
        GatePad(x, g_inv, XPAD_Y, s * INV_DX),
        Run(x, ("g", g_inv, s * INV_DX), ("c", c_s), XPAD_Y - 0.05),     # pad-high (no notch)
        Run(x, ("g", g_inv, s * INV_DX), ("c", c_s), XPAD_Y + 0.05),
        VRun(x, ("c", c_s), X_Y, XP_Y),
        Run(x, ("c", c_s), ("c", c_xx), X_Y),
        Run(x, ("c", c_s), ("c", c_xx), XP_Y),
        Stub(x, c_x, "n", X_Y), Stub(x, c_xx, "n", X_Y), Stub(x, c_xx, "p", XP_Y),
        # N: low, under X's NMOS contact; P: Metal2 over X's PMOS contact
        Run(n, ("c", c_n), ("c", c_n2), N_Y),
        Strap(p, c_p, c_p2, PC_Y),
        # B: its two gates joined in Metal1; C: its two gates joined by a poly bar
        GatePad(f"B_{r}", g_b, B_Y, s * PIN_DX), GatePad(f"B_{r}", g_b2, B_Y),
        Run(f"B_{r}", ("g", g_b, s * PIN_DX), ("g", g_b2), B_Y),
        PolyBar(f"C_{r}", g_c, g_c2, C_Y),
        GatePad(f"C_{r}", g_c, C_Y, s * C_DX),
        GatePad(f"A_{r}", g_a, A_Y),
    ]


WIRING = (_half("T", "N1", "P1", 0, 1, 1, 2, 3, 4, 5, c_x=3, c_n=4, c_xx=5, c_n2=6, c_p=3, c_p2=6, s=1)
          + _half("F", "N3", "P3", 11, 13, 10, 9, 8, 7, 6, c_x=11, c_n=10, c_xx=9, c_n2=8, c_p=11, c_p2=8, s=-1))
