"""Layout script of asdc_fasum_1 (ASD-CMOS dual-rail full-adder sum, Y = A ^ B ^ C): two
asdc_xor2_1 strip plans side by side (docs/layout_plans.md), laid by asdlib.layout.planned_strip.
Stage W (c0..c13, g0..g9) is asdc_xor2_1's plan on A, B with its outputs W_T / W_F inside the
cell; stage Y (c14..c27, g10..g19) is the same plan on W (A's place) and C (B's place). Device
sizes come from sizing/asdc.csv; nets follow cells/asdc_fasum_1/asdc_fasum_1.sch.
What the second stage changes of the XOR2's wiring, so that W reaches it:
- W_T leaves stage W's left output column (c0) by Via1 down to Metal2 along y = 0.47, under
  stage W's A_T bridge (raised to 0.88, its X jumpers starting at 1.305), and runs the whole
  cell to stage Y's outer gates (g11, g18), the bridge of A_T's place.
- W_F leaves stage W's right output column (c13) by a Metal2 hop at y = 2.35 over stage Y's
  Y_T column (c14) to c15, then on Metal1 at 2.35 to the poly bar joining stage Y's middle
  gates (A_F's place), its contact flat at 2.35 (M1.b over C_T's run at 2.01).
Writes build/gds/asdc_fasum_1.gds."""
import re

from asdlib.layout import plan_of
from asdlib.layout.planned_strip import BREAK, Bridge, GatePad, Jumper, PolyBar, Run, Strap, Stub, stage

FAMILY = "planned_strip"
WIDTH_SITES = 31      # two XOR2 plans (10 gates and 3 PMOS breaks each) and one break between
                      # fit 30; B_F's Via1 point on the tech-LEF grid needs the strip at x = 0.405

XOR = plan_of("asdc_xor2_1")
T0_Y = 0.47           # W_T's Metal2 under the NMOS row: M2.b (0.225) over the Metal2 landing the
                      # flow's power grid puts on the VSS rail (0.29 tall, centred on it)
T1_Y = 0.88           # stage W's A_T bridge (the XOR2's at 0.65), M2.b over W_T's
XJ0_Y = 1.305         # stage W's X jumpers start here, not on X's run (1.14): M2.b over the A_T
                      # bridge with their Metal2 turned sideways at the via; M1.b under B_F's run
WT_VIA_Y = 0.70       # W_T's Via1 on its output column (Metal1 landing above the NMOS contact)
WF_Y = 2.35           # W_F's hop, run and poly-bar contact: M1.b over C_T's run (2.01), under
                      # the X jumpers' landings (2.74)
STRIP_TOP = 2.60      # an inner output column: its NMOS stub joined up to its PMOS contacts


def _dev_w(name):
    """Stage W's devices: the XOR2's with the rail tag W (MNTA -> MNWTA, MNIT -> MNIWT)."""
    return re.sub(r"^M([NP])(I?)([TF])", r"M\1\2W\3", name)


def _dev_y(name):
    """Stage Y's devices: the XOR2's with W in A's place and C in B's (MNTA -> MNTW)."""
    return re.sub(r"^(M[NP][TF])([AB])", lambda m: m[1] + {"A": "W", "B": "C"}[m[2]], name)


def _a_wiring(w):
    """The XOR2's A_T bridge and A_F's poly bar and pin contact: stage Y lays its own."""
    return isinstance(w, Bridge) or (isinstance(w, (GatePad, PolyBar)) and w.net == "A_F")


S_W, W_W = stage(XOR, {"Y_T": "W_T", "Y_F": "W_F", "X_T": "X_WT", "X_F": "X_WF"}, _dev_w, 0, 0,
                 drop=lambda w: isinstance(w, (Bridge, Jumper)))
S_Y, W_Y = stage(XOR, {"A_T": "W_T", "A_F": "W_F", "B_T": "C_T", "B_F": "C_F",
                       "N1": "N5", "N2": "N6", "N3": "N7", "N4": "N8", "P1": "P3", "P2": "P4"},
                 _dev_y, 14, 10, drop=_a_wiring)

STRIP = S_W + [BREAK] + S_Y

WIRING = W_W + W_Y + [
    # stage W's A_T bridge and X jumpers, raised for W_T's Metal2 under them
    Bridge("A_T", ("g", 1), ("g", 8), XOR.A_Y, T1_Y),
    Jumper("X_WT", 5, XJ0_Y, XOR.XJ_Y, side0=True), Jumper("X_WF", 8, XJ0_Y, XOR.XJ_Y, side0=True),
    # W_T, W_F: the inner output columns, NMOS contact joined to the PMOS contacts
    Stub("W_T", 0, "n", STRIP_TOP), Stub("W_F", 13, "n", STRIP_TOP),
    # W_T: down to Metal2 under both stages, up to stage Y's outer gates (A_T's place)
    Bridge("W_T", ("c", 0), ("g", 18), WT_VIA_Y, T0_Y, y1=XOR.A_Y),
    Bridge("W_T", ("g", 11), ("g", 11), XOR.A_Y, T0_Y),
    # W_F: Metal2 hop over Y_T's column, Metal1 to stage Y's middle poly bar (A_F's place)
    Strap("W_F", 13, 15, WF_Y),
    Run("W_F", ("c", 15), ("g", 14, XOR.AF_DX), WF_Y),
    PolyBar("W_F", 14, 15, WF_Y), GatePad("W_F", 14, WF_Y, XOR.AF_DX, flat=True),
]
