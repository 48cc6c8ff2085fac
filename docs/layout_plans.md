# Layout plans of the multi-input cells

Worked out by hand from each rail's BDD-derived network (`asdlib/networks.py`) and the row
template (`docs/template.md`). Columns read left to right; `|G|` is a gate on net G, the
names between gates are the diffusion nets. NMOS over PMOS, one row each. The XOR2 plan is
not built yet; the AO21 and full-adder carry plans are.

## What the built cells use
- `dualrail_static` (asdc_and2_1, asdc_or2_1, asdc_buf_1): one strip per rail, Activ break
  between the rails.
- `buffer_strip` (asdc_buf_2): both rails in ONE strip, the false rail mirrored so the two
  rails share the middle supply column; the output inverter's fingers are joined by a poly
  bar across the output column, between the device bands (no Activ there).

## asdc_xor2_1 (15 sites planned; kit xor2_1 + xnor2_1 = 16)
Euler paths (gate order A_T, B_F, B_T, A_F for the true rail):

    N  Y_T |X_T| VSS |A_T| n1 |B_F| X_T |B_T| n2 |A_F| VSS |A_F| m2 |B_F| X_F |B_T| m1 |A_T| VSS |X_F| Y_F
    P  Y_T |X_T| VDD  ||  P1 |A_T| VDD |B_F| P1 |B_T| X_T |A_F| P1 || P2 |A_F| X_F |B_F| P2 |B_T| VDD |A_T| P2 || VDD |X_F| Y_F

(`||`: an Activ break in the PMOS row only; the NMOS row stays one strip.) Every input
gates one device per rail, so all four inputs must cross from the true half to the false half:
with NMOS at 0.90 um the channel between the bands holds four Metal1 rows (1.62 ... 2.64 at
0.34 pitch), exactly the four crossings, with nothing left for X and P1/P2. Ways out, in
order of preference:
1. Join A_F's two gates (adjacent across the middle VSS column) by a poly bar, as buf_2
   joins its fingers: three crossings remain.
2. Run X_T's NMOS side along y = 1.10 over the NMOS diffusion (VSS contacts kept low,
   n1/n2 have no contact), reach the inverter gate there, and join X_T's PMOS contact by a
   Metal2 jumper (Via1 on the contact) instead of a Metal1 wall through the channel.
3. P1 / P2 on the top channel row (2.64), passing under the VDD stubs and over X_T's
   Metal2 jumper.
A_F's pin then needs room of its own between P1 and P2 on the top row: about 0.27 um more
break, i.e. 16 sites.

Row budget, worked again after the facarry, R cell and RREG (not built yet). With the
X-node pattern those cells use (X over the NMOS diffusion at y = 1.14, X's PMOS side under
the PMOS contacts at y = 2.76, both down the inverter's supply column), the channel holds
Metal1 from y = 1.40 to 2.50. Each rail's network is a 4-cycle, so the two rails can be
nested about the middle (true rail `x y B_F A_T`, false rail `A_T B_F y x`): the innermost
pair joins by a poly bar with its contact at the junction (y >= 1.60: Cnt.e to the 0.90 um
NMOS), the other three inputs need one Metal1 run each across the middle, each 0.39 um above
the last (a GatePad's Metal1 is 0.26 um tall), so the top run lands at 2.77, above 2.50.
Found so far: (a) a gate contact with its Metal1 end caps left / right (0.16 um tall, as
Metal1 runs are) brings the pitch to 0.34 and the rows to 1.60 / 1.94 / 2.28 / 2.62, which
fits only if X's PMOS side leaves the channel (a Metal2 jumper on X's column, which must not
cross an input's Metal2); (b) an input on Metal2 blocks pin access of the others within
M2.b of its line. A 13-site single strip exists (8 network gates with NMOS and PMOS of
different rails paired on one gate column, then one break and the two inverters) but puts
X_T's inverter at the far end of the strip; its wiring is harder still.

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
