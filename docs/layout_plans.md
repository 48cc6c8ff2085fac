# Layout plans of the multi-input cells

Worked out by hand from each rail's BDD-derived network (`asdlib/networks.py`) and the row
template (`docs/template.md`). Columns read left to right; `|G|` is a gate on net G, the
names between gates are the diffusion nets. NMOS over PMOS, one row each.

## What the built cells use
- `dualrail_static` (asdc_and2_1, asdc_or2_1, asdc_buf_1): one strip per rail, Activ break
  between the rails.
- `buffer_strip` (asdc_buf_2): both rails in ONE strip, the false rail mirrored so the two
  rails share the middle supply column; the output inverter's fingers are joined by a poly
  bar across the output column, between the device bands (no Activ there).

## asdc_xor2_1 (15 sites built; kit xor2_1 + xnor2_1 = 16)
Each rail's networks are 4-cycles (NMOS VSS -A_T- N1 -B_F- X_T -B_T- N2 -A_F- VSS, PMOS
VDD -{A_T, B_F}- P1 -{A_F, B_T}- X_T; the false rail alike), so each rail lies in one strip
with no break: gate order A_T, B_F, B_T, A_F for the true rail, A_F, B_F, B_T, A_T mirrored
for the false rail, the inverters at the ends:

    N  Y_T |X_T| VSS   VSS |A_T| N1 |B_F| X_T |B_T| N2 |A_F| VSS   VSS |A_F| N4 |B_F| X_F |B_T| N3 |A_T| VSS   VSS |X_F| Y_F
    P  Y_T |X_T| VDD ! P1  |A_T| VDD|B_F| P1  |B_T| X_T|A_F| P1  ! P2  |A_F| X_F|B_F| P2  |B_T| VDD|A_T| P2  ! VDD |X_F| Y_F

(`!`: an Activ break in the PMOS row only; the NMOS row is one diffusion, so N1..N4 need no
wiring.) 10 gates and 3 breaks are 7.14 um of Activ and edge margins: 15 sites, and every
pin reaches both routing grids there (strip at x = 0.135 of 0.06 um slack). Every input gates
one device of each rail, so all four cross the middle; the nesting makes A_F's two gates meet
there and puts A_T outermost. Wiring (`cells/asdc_xor2_1/layout.py`):
- A_F: its two gates joined by a poly bar over the middle break (y = 2.45), the pin's contact
  midway, above B_T's run (it reaches the 0.48 grid row at 2.40 with M1.b to that run).
- B_F, B_T: Metal1 runs at y = 1.67 / 2.01 with flat gate contacts (Metal1 end caps left /
  right, `GatePad(flat=True)`): 0.34 um pitch, where the upright 0.26 um pads need 0.39.
- A_T: a Metal2 bridge (`Bridge`): Via1 on each gate contact (y = 1.62), Metal2 down and along
  y = 0.65 under the NMOS row, where no pin's Via1 landing comes within M2.b.
- X: over the NMOS diffusion at y = 1.14 from the inverter's gate contact through its top
  NMOS contact to the next column (no NMOS contact there), up a Metal2 jumper to its PMOS
  stub at y = 2.74 (X_T on c5, X_F on c8): X never enters the channel in Metal1.
- P1 / P2 (three PMOS contacts each): Metal2 straps at y = 3.20, above X's jumpers by M2.b;
  the two middle columns, one break apart, take upright Via1 landings (`Strap(narrow=True)`,
  0.21 um wide) with their stubs reaching down to 2.95 for Metal1 area (M1.d).
What limits it: the gate pitch and the three PMOS breaks (each rail's PMOS row ends on P1 /
P2, not VDD, so both inverters and the middle need one). Tried first: the single-strip orders
with one break (64, all with the two inverters side by side) put one X behind the other
output's strip, and the ones worked through stack all four input spans over one point (four
Metal1 rows, nothing left for X and P1 / P2); with the inverters at the ends, a strip with
every input on a poly bar needs five breaks (17 sites) and leaves N1..N4 to wire, and the
two-break strips (14 sites) leave at least three input spans over one point and no input
pair adjacent. At 16 sites the same plan also closes (DRC, LVS).

## asdc_ao21_1 (13 sites built; kit a21o_1 + a21oi_1 = 12)
With the BDD variable order C, A, B (not A, B, C) each rail uses only its own rail's inputs:
X_T = NOT(C_T + A_T B_T), X_F = NOT(C_F (A_F + B_F)), so no input crosses between the
rails. Gate order C, B, A:

    N  Y_T |X_T| VSS |C_T| X_T |B_T| n1 |A_T| VSS |C_F| m1 |B_F| X_F |A_F| m1 || VSS |X_F| Y_F
    P  Y_T |X_T| VDD |C_T| P1  |B_T| X_T |A_T| P1 || VDD |C_F| X_F |B_F| p2 |A_F| VDD |X_F| Y_F

(A break in either row costs both rows the same 0.51 um in x: 8 gates + 2 breaks = 5.61 um.)
Built (`cells/asdc_ao21_1/layout.py`, generator `asdlib/layout/planned_strip.py`): X runs at
y = 1.14 over the NMOS diffusion to its inverter and crosses the channel in Metal1 on the one
column where it has a PMOS contact (no input track crosses there: no input is shared); P1
passes over that column on a Metal2 strap at the PMOS contacts; the false rail's N2 runs
low (y = 0.63) under X_F's NMOS contact. The strip fits 12 sites; the input contacts
(staggered heights, off their gate lines away from X) reach both routing grids only in 13.

## asdc_facarry_1 (17 sites built; kit carry + its complement = 25)
Majority is unate in every input, so the BDD reduction of `asdlib/networks.py` keeps each
rail on its own rail's inputs: X_T = NOT(A_T (B_T + C_T) + B_T C_T), five NMOS, and the
dual (A_T + B_T C_T)(B_T + C_T), five PMOS (the false rail alike on A_F, B_F, C_F). The
NMOS graph of one rail has two odd nodes (N1, X), the whole cell six, so one strip needs at
least two breaks; the plan has exactly two, each in the NMOS row only (the PMOS row runs on
through X or P). The rails mirror about the shared supply column c7:

    N  Y_T |X_T| VSS |B_T| n2 |C_T| X_T |C_T| N1 ! X_T |B_T| N1 |A_T| VSS |A_F| N3 |B_F| X_F ! N3 |C_F| X_F |C_F| n4 |B_F| VSS |X_F| Y_F
    P  Y_T |X_T| VDD |B_T| p2 |C_T| P1  |C_T| X_T   X_T |B_T| P1 |A_T| VDD |A_F| P3 |B_F| X_F   X_F |C_F| P3  |C_F| p4 |B_F| VDD |X_F| Y_F

(`!`: an Activ break in the NMOS row; n2 / p2 / n4 / p4 carry no contact.) Wiring, all
Metal1 but P1 / P3: X runs over the NMOS diffusion at y = 1.14 (its NMOS contacts at the
row top, N1 / N3 at the bottom, joined low at y = 0.63), climbs the channel on the
inverter's supply column (whose contacts stay at the row ends) and runs at y = 2.76 under the
PMOS contacts to its PMOS contact; P1 / P3 pass over that on a Metal2 strap. B's two gates
are joined by a Metal1 run at y = 2.37; C's two gates, adjacent across the break, by a poly
bar at y = 1.66 with its contact midway. The strip fits 16 sites; in 16 the output strips,
pressed between the cell edge and X's climb, reach no Via1 point on both routing grids, so
the cell takes 17.

## asdc_rcell_1 (10 sites built; kit nor2b_1 x 2 = 10)
The paper's R cell: each rail's output inverter becomes a NOR2 with RESET (two NMOS in
parallel to VSS, two PMOS in series from VDD, RESET's at the supply end). Each rail's strip is
`X |A| VSS/VDD |RESET| Y/p |X| VSS/Y`; the rails mirror so that their two RESET gates meet at
one shared supply column and are joined there by a poly bar (the RESET pin's contact sits on
it, on the column, where no Metal1 crosses the channel). The A inverters sit at the cell ends,
each after a break in the PMOS row only (VDD beside Y's PMOS drain; the NMOS diffusion runs on
through VSS):

    N  X_T |A_T| VSS   VSS |X_T| Y_T |RST| VSS |RST| Y_F |X_F| VSS   VSS |A_F| X_F
    P  X_T |A_T| VDD ! Y_T |X_T| p1  |RST| VDD |RST| p2  |X_F| Y_F ! VDD |A_F| X_F

X joins its column through the channel and runs over the NMOS diffusion (y = 1.14) to the
NOR's gate contact; Y jogs from its NMOS contact across its gate to its PMOS contact at
y = 1.80. All Metal1, no Metal2. A 9-site form (one break) exists but needs RESET on Metal2
across both Y jogs.

## asdc_rreg_1 (15 sites built; kit dlhrq_1 x 2 = 30)
Per rail an SR latch: X = NOR(A, Y) (A sets it; the input's PMOS at the supply end, so no
charge from between the PMOS reaches X while the latch holds and A returns to null), and
Y = NOR(X, RESET) with RESET's pull-down as two NMOS in series and its pull-up as two PMOS
in parallel. The series pair makes the RESET-driven null edge slower than the evaluation
rise (with one RESET NMOS the null edge was the faster one); the parallel PMOS pair gives
the four RESET gates of the two rails, side by side in the middle, joined by one poly bar:

    N  VSS |Y_T| X_T |A_T| VSS   VSS |X_T| Y_T |RST| n1 |RST| VSS   VSS |RST| n2 |RST| Y_F |X_F| VSS   VSS |A_F| X_F |Y_F| VSS
    P  X_T |Y_T| p1  |A_T| VDD ! Y_T |X_T| P2  |RST| VDD|RST| P2  ! P4  |RST| VDD|RST| P4  |X_F| Y_F ! VDD |A_F| p3  |Y_F| X_F

X runs over the NMOS diffusion (y = 1.14) from its PMOS contact (down its column) through its
NMOS contact to the output gate; Y jogs at y = 1.80 and returns at y = 2.30 to the hold gate;
P2 / P4 join their two contacts at y = 2.30 under the VDD contact between them (one contact
at the row top). RESET's contact sits on the bar in the middle break. All Metal1.

## asdc_s2d_1 (11 sites built; kit nor2b_1 + nor2_1 = 9)
The single-rail to dual-rail converter: an inverter XA = !A, and per rail the RREG's output
stage (Y_T = NOR(XA, RESET), Y_F = NOR(A, RESET); RESET's pull-down two NMOS in series, its
pull-up two PMOS in parallel at the supply end). Both of a rail's edges are RESET's (A is set
while RESET is high), so the series pull-down is what keeps the null edge the slower one:
with a single RESET NMOS (0.40 or 0.30 um) the fall was faster than the rise.

    N  XA |A| VSS   VSS |XA| Y_T |RST| N1  |RST| VSS ! Y_F |RST| N2  |RST| VSS |A| Y_F
    P  XA |A| VDD ! Y_T |XA| P1  |RST| VDD |RST| P1  ! P2  |RST| VDD |RST| P2  |A| Y_F

The inverter (XA), the two RESET pairs (one poly bar, its contact mid-break) and A's two
gates make a cycle of adjacencies no single row closes: one net must cross the others.
A crosses, in Metal1 at y = 2.14 from the inverter's gate to the false rail's A gate, with
every PMOS contact it passes kept above it (the RESET pull-up nodes join at y = 2.76 under
the VDD contacts) and Y_T's PMOS contact reaching its jog (y = 1.75) on a Metal2 jumper over
A's run. 7 gates and 2 breaks need 5.10 um: 11 sites.

## asdc_d2s_1 (9 sites built; kit buf_1 + or2_1 = 9)
Y = A_T through two inverters (XY = !A_T: wide NMOS; Y's inverter: wide PMOS), V = A_T | A_F
as a NOR2 (parallel 0.90 um NMOS, series 0.30 um PMOS) and an inverter:

    N  V |XV| VSS   VSS |A_F| XV |A_T| VSS |A_T| XY ! VSS |XY| Y
    P  V |XV| VDD ! XV  |A_F| P1 |A_T| VDD |A_T| XY ! VDD |XY| Y

A_T's two gates meet across the supply column c4 and are joined by a poly bar, its contact on
the column (the VSS contact there kept at the row bottom). XV jogs at y = 1.80 from its NMOS
contact across A_F's gate to its PMOS contact and on to V's inverter; A_F's contact sits above
the jog. All Metal1. 5 gates and 2 breaks need 4.08 um: 9 sites.

## asdd_and2_1 (12 sites built; kit and2_1 + or2_1 = 10)
ASDDL AND2 (`asdlib/networks.py`): per rail the BDD network with the rail's precharge-pair
input at the root, unreduced, and the pair in series from VDD. Y_T's pair is on A, Y_F's on B
(no input carries both pairs): X_T = NOT(A_T B_T), pair A_T, A_F; X_F = NOT(B_F + B_T A_F),
pair B_T, B_F. Five NMOS and four PMOS in the networks, so one gate (the false rail's root
B_T) has an NMOS alone: `Gate(net, nmos, None)`, its poly over the NMOS row only, the PMOS
diffusion of the columns either side ending at their own edges (0.21 apart, Act.b). The
series pairs' middle nodes P1 / P2 and the NMOS stacks' N1 / N2 need no contact; P1 and P2
each run on through a break in the NMOS row:

    N  Y_F |X_F| VSS   VSS |B_F| X_F ! X_T |B_T| N1  |A_T| VSS ! X_F |A_F| N2  |B_T| VSS |X_T| Y_T
    P  Y_F |X_F| VDD ! X_F |B_F| P2    P2  |B_T| VDD |A_T| P1    P1  |A_F| X_T  | - |  VDD |X_T| Y_T

(`!` a break in that row only; `| - |` the NMOS-alone gate.) Wiring: X_F from its inverter
contact (y = 1.75) through the channel to its PMOS contact and its first NMOS contact; its
second NMOS contact (after the A_T break) on a Metal2 strap low over the NMOS diffusion
(y = 0.63, both contacts at the row bottom). X_T from its NMOS contact over the NMOS diffusion
(y = 1.14) to its inverter (contact at 1.60, above B_T's 0.90 um device); its PMOS contact
comes down a Metal2 jumper, so the channel is free for B_T's run (y = 2.50) joining the two
B_T gates; the NMOS-alone gate's line is extended to its contact at 2.00, below the inverter's
PMOS diffusion (Gat.d). A_T / A_F contacts at 1.80, B_F's at 2.30. 7 gates and 3 breaks:
5.40 um of Activ, 12 sites; the whole root (three NMOS on the false rail where ASD-CMOS
needs two) and the pairs make it larger than asdc_and2_1 (9).

## asdd_or2_1 (12 sites built; kit or2_1 + and2_1 = 10; asdd_and2_1 12)
ASDDL OR2 (`asdlib/networks.py`), pairs rotated as in the AND2 (Y_T's on A, Y_F's on B):
X_T = NOT(A_T + A_F B_T) with the pair A_T (VDD side), A_F (X side); X_F = NOT(B_F A_F) with
the pair B_T, B_F. A dual-rail OR2 is an AND2 with every rail swapped, but the rotation does
not follow the swap: here the three-NMOS root sits on the pair-A rail (the AND2's on pair B)
and each series pair runs VDD - p_T - p_F - X, so the AND2's strip with its rails renamed
puts both pairs the wrong way round. Five NMOS and four PMOS again: one A_F gate (the false
rail's MNFA) has an NMOS alone. Worked out by enumerating gate orders and orientations with
the inverters at the ends: with this NMOS-alone choice no order needs fewer than 3 breaks
(the search with the other A_F gate alone was not finished); of the 3-break orders this one
leaves only N1 (two NMOS contacts) to wire among the internal nodes (P1 one column, P2 and
N2 one diffusion each), with at most three spans (X_T, X_F, A_F) over any point:

    N  Y_T |X_T| VSS ! N1  |A_F| VSS |A_T| X_T |B_T| N1 ! VSS |B_F| N2  |A_F| X_F ! VSS |X_F| Y_F
    P  Y_T |X_T| VDD ! X_T |A_F| P1  |A_T| VDD |B_T| P2   P2  |B_F| X_F | - |     ! VDD |X_F| Y_F

(`!` a break; where a row's nets agree across it (P2) that row stays one diffusion; `| - |`
the NMOS-alone gate, c8 with no PMOS diffusion.) Wiring (`cells/asdd_or2_1/layout.py`): each
X runs over the NMOS diffusion at y = 1.14 from its inverter's gate contact (offset 0.085 away
from the output strip) to its NMOS contact, and its PMOS contact comes down a Metal2 jumper
(X_T at c2, X_F at c7, neither with an NMOS contact under the run); the other NMOS contacts
under the runs sit at the row bottom. N1 (c2, c5) on a Metal2 strap at y = 0.63 under X_T's
run. A_F's two gates joined by a Metal1 run at y = 2.50 (the NMOS-alone gate's line extended
up to its contact); A_T / B_T / B_F contacts at 1.80. All pins reach both routing grids with
the strip centred (x = 0.18). 7 gates and 3 breaks: 5.40 um of Activ, 12 sites, as the AND2.

## asdd_xor2_1 (13 sites built; kit xor2_1 + xnor2_1 = 16; asdc_xor2_1 15)
ASDDL XOR2 (`asdlib/networks.py`): XOR is unate in no input, so the whole root is the ASD-CMOS
network itself: X_T = NOT(A_T B_F + A_F B_T) with the pair A_T (VDD side), A_F (X side),
X_F = NOT(B_T A_T + B_F A_F) with the pair B_T, B_F. Eight NMOS and four PMOS in the
networks: each rail's NMOS is a 4-cycle through VSS, laid in one diffusion with its pair gates
at the two supply ends (the roots), so the four inner gates gate an NMOS alone and leave no
PMOS diffusion under them. The true rail's PMOS pair then runs VDD (shared with its inverter)
- A_T - P1 ... P1 - A_F - X_T; the false rail's, mirrored, X_F - B_F - P2 ... P2 - B_T - VDD:

    N  Y_T |X_T| VSS |A_T| N1 |B_F| X_T |B_T| N2 |A_F| VSS   VSS |B_F| N4 |A_F| X_F |A_T| N3 |B_T| VSS |X_F| Y_F
    P  Y_T |X_T| VDD |A_T| P1 | - |     | - | P1 |A_F| X_T ! X_F |B_F| P2 | - |     | - | P2 |B_T| VDD |X_F| Y_F

(`!` a break in the PMOS row only: the NMOS row is one diffusion through the middle VSS.)
10 gates and 1 break: 5.91 um of Activ, 13 sites. Wiring (`cells/asdd_xor2_1/layout.py`):
- X: from its inverter's gate contact (y = 1.60, above the 0.90 um NMOS the pair gate brings
  to the shared supply column: Cnt.e, Act.c) down to y = 1.14, over the NMOS diffusion through
  its NMOS contact (c3 / c8) to the middle column (c5 / c6, VSS contacts at the row bottom),
  up a Metal2 jumper to its PMOS contact. The two jumpers stand one break apart: their Via1
  landings are upright (`Jumper(narrow=True)`, 0.21 um wide, M1.b 0.30), the PMOS stubs
  reaching down to 2.80 for Metal1 area.
- P1 / P2: Metal1 at y = 3.15 over the two NMOS-alone columns (no PMOS contact between).
- Inputs, each gating one device of each rail, all cross the middle: A_T (g1 .. g7, the
  widest) on a Metal2 bridge under the NMOS row (y = 0.65; vias at 1.62 on each contact's
  Metal1); B_F (1.67), A_F (2.01), B_T (2.35) on Metal1 runs with flat gate contacts
  (0.34 um pitch as in asdc_xor2_1). A_T's g1 poly contact sits at 2.14 (the inverter's and
  B_F's poly contacts either side are too near at 1.60 / 1.67: Gat.b) with its Metal1 down to
  the bridge via and up to 2.52 (its pin access, M2.b above the bridge's leg); B_F's g5 and
  A_T's g7 contacts stand 0.085 off their gates away from g6, where A_F's pin finds its access
  (B_F below and B_T above leave it nowhere else); B_T's g8 contact 0.085 off towards g7
  (the inverter's PMOS diffusion).
What limits it: the 10 gates at the contacted pitch and the one PMOS break (the true rail's
PMOS row ends on X_T, the false rail's starts on X_F); at 13 sites all pins reach both routing
grids (strip centred, x = 0.18). Smaller than asdc_xor2_1 (15): the precharge pairs replace
the four-PMOS networks, so the PMOS rows no longer end on P1 / P2 beside the inverters.

## dcvs_and2_1 (11 sites built; kit and2_1 + or2_1 = 10; asdc_and2_1 9, asdd_and2_1 12)
DCVS-domino AND2, the baseline the paper compares with (`asdlib/networks.py`): per rail the
ASD-CMOS BDD network (X_T = NOT(A_T B_T), X_F = NOT(A_F + B_F)) on its own clocked NMOS foot
(K_T / K_F to VSS), a clocked precharge PMOS and the output inverter. The network NMOS have
no PMOS partner (four NMOS-alone gates); each CLK gate pairs a foot with a precharge PMOS.
The rails mirror about one break; the inverters sit at the cell ends:

    N  Y_T |X_T| VSS |CLK| K_T |A_T| N1 |B_T| X_T ! K_F |B_F| X_F |A_F| K_F |CLK| VSS |X_F| Y_F
    P  Y_T |X_T| VDD |CLK| X_T | - |    | - |     !     | - |     | - | X_F |CLK| VDD |X_F| Y_F

X runs over the NMOS diffusion (y = 1.14) from its NMOS contact to its inverter (contact at
1.60, above the foot's 0.90 um diffusion); X's PMOS contact comes down a Metal2 jumper, so the
channel is free for CLK's run (y = 2.55) joining the two CLK gates; K_F's two contacts are
joined low (0.63) under X_F's contact at the row top. 8 gates and 1 break: 4.89 um of Activ,
11 sites. The clocked devices (two per rail) make it wider than the ASD-CMOS AND2 in the
NMOS row, as the paper found for its DCVS-domino cells.
