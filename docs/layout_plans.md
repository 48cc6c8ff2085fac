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
- A device of nf fingers (the sizing table's `nf`) is laid on nf gate columns of a plan, each
  finger W / nf wide (at most 0.92 um), its fingers sharing diffusion with their neighbours;
  `asdlib.layout.devices.check_fingers` stops the build when a device is not placed exactly nf
  times. A finger narrower than a contact column (0.30 um) beside a contacted column moves 0.11
  um further from it (`planned_strip.step_gap`): the column's Activ widens to 0.30 for its
  contact and steps 0.15 um from the narrow gate, as the kit's cells step; the PCell's own
  contact heads of such a finger are dropped (`tests/test_fingers.py` lays asdc_and2_2 with
  0.22 um network PMOS in 18 sites, kit DRC clean and LVS matched).

## asdc_and2_2 (17 sites built; kit and2_2 + or2_2 = 12)
asdc_and2_1's networks sized for the evaluation edge: network NMOS of two fingers (1.35 um),
output PMOS of three (2.7 um), output NMOS 0.40 and network PMOS 0.30 of one. One strip, no
break (the NMOS-alone and PMOS-alone gates let the rails meet on a shared VSS column):

    N  Y_T|X_T|VSS  .  .  .   VSS|A_T|N1 |B_T|X_T|B_T|N1|A_T|VSS|B_F|X_F|B_F|VSS|A_F|X_F|A_F|VSS  .   .  .   VSS|X_F|Y_F
    P  Y_T|X_T|VDD|X_T|Y_T|X_T|VDD|A_T|X_T|B_T|VDD  .   .   .   .   .  X_F|B_F|P1 |A_F|VDD  .   VDD|X_F|Y_F|X_F|VDD|X_F|Y_F

The series stack folds about X_T: its two N1 columns (contacts at the row bottom) are joined
by Metal1 at y = 0.52 under X_T's top contact (M1.e from the VSS rail). A_T's two gates lie
either side of B_T's: a Metal1 run at 1.50 joins their contacts, and X_T crosses it in Metal2
(a jumper from its NMOS contact at 1.00 to 2.10). Each inverter's three gates share a poly bar
and contact at 2.10, the X run's height; the two Y columns of a rail are strapped in Metal2 at
3.20. The false rail's inputs each have their two fingers side by side (poly bars; B_F's
contact off its gate towards the VSS column, A_F's above X_F's run at 2.55), B_F outside, so
X_F's PMOS drain shares column c8 with an NMOS drain. 14 gates, 7.44 um of Activ: 16 sites;
A_F's access on the ORFS grid (x pitch 0.42) needs 17. The sizes were chosen among chains of
schematic netlists (network NMOS 0.9, 1.35, 1.6 and 1.8 um; output PMOS of two or three
fingers; output NMOS 0.3 or 0.4 um; network PMOS 0.22 or 0.30 um): the last 0.45 um of network
NMOS and the narrower PMOS each gained under 5 % of evaluation for 10-15 % more null delay. The
extracted chain figure of the cell as built is in `docs/reports/chain.md`.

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

## asdd_rcell_1 (12 sites built; kit nor2b_1 x 2 = 10; asdc_rcell_1 10)
ASDDL R cell: the paper's R cell (its Fig. 4(a): the logic cell's output inverter with RESET
devices added) on the ASDDL one-input cell. Per rail what `asdlib/networks.py` derives for
style "asdd" with reset "null", unchanged: X_T = the A_T NMOS under the precharge pair on A's
two rails (A_T at VDD, A_F at X), X_F the same with A_F's NMOS, and the R cell's output NOR2
with RESET. With one input both pairs are on A: X precharges exactly when A is null, and
with A valid but the rail's NMOS off (A = 0 on the true rail) X floats high and keeps its
charge (no keeper: held the whole 150 ns window at every corner, see the datasheet). For one
input the pair is one PMOS more per rail than ASD-CMOS's single A PMOS: the ASDDL form is
strictly larger here, as its AND2 is.

    N  -   | - | X_T |A_T| VSS   VSS |X_T| Y_T |RST| VSS |RST| Y_F |X_F| VSS   -   | - | VSS |A_F| X_F
    P  X_T |A_F| p1  |A_T| VDD ! Y_T |X_T| p2  |RST| VDD |RST| p4  |X_F| Y_F ! VDD |A_T| p3  |A_F| X_F

The middle (VSS/VDD .. VSS/Y_F) is asdc_rcell_1's output stages with its RESET poly bar.
Each rail's pair needs one PMOS whose gate is not its NMOS's: on the true rail MPTA2 (A_F), on
the false rail MPFA (A_T); each stands on a PMOS-alone gate (`Gate(net, None, pmos)`, its
poly over the PMOS row only, extended down to its contact at 2.00). X_T: PMOS contact at the
left end, NMOS contact on the next column, joined over the NMOS diffusion (y = 1.14) to its
NOR gate; X_F: both contacts on the right end column. The two A_T gates (g1, g6) and the two
A_F gates (g0, g7) stand on either side of the output stages, whose Y stubs and the RESET
contact leave no Metal1 track across: A_F is joined by a Metal2 bridge under the NMOS row
(y = 0.65, upright Via1 landings on its contacts, which sit 0.115 off their lines: M1.b to
X_T's stub, Gat.b to A_T's line); A_T by one over the PMOS row (y = 3.25), its vias on the
supply columns c2 / c8 at 2.55, reached from flat contacts at 2.00. A_F's pin arm (up from
its left contact to 2.52 and across over c1) gives it router access above its via (M2.b).
8 gates and 2 breaks: 5.40 um of Activ, 12 sites. What limits it: the two extra PMOS-alone
gates (the pairs) over asdc_rcell_1's 6 gates and 2 breaks. An 11-site order with the PMOS
row unbroken within each rail (`X |A_F| p1 |A_T| VDD |RST| p2 |X| Y`, 8 gates and one break
between the rails: 4.89 um) exists on paper, but it puts the two RESET gates in the two halves,
to be joined across both X gates and both Y columns by a third Metal2 bridge beside the two A
bridges, and X's run to its NOR gate then crosses the column where Y rises from its NMOS
contact to its PMOS contact (Y's jog would need Metal2 too): not built.

## asdd_rreg_1 (15 sites built; kit dlhrq_1 x 2 = 30; asdc_rreg_1 15)
ASDDL RREG. The ASDDL rule (per rail a series PMOS pair on ONE input's two rails, so the node
precharges exactly when that input is null) does not make a sensible latch: on the RREG's
latch node X the pair on A_T / A_F would precharge X whenever A returns to null, which is
exactly when the RREG must hold. Either it fights the latch's hold NMOS (Y high keeps X low:
a ratioed fight between the pair and the hold NMOS, static current while holding) or, without
that NMOS, it clears the latch (no hold at all). What is built instead keeps the ASDDL idea
(a dynamic node precharged by a series PMOS pair, holding its evaluated value on charge, no
keeper) on asdc_rreg_1's SR latch: `asdlib/networks.py` drops the latch's hold NMOS for style
"asdd" with reset "hold". Per rail X's pull-up is then the pair MPTA (A_T, at VDD) and MPTH
(Y_T, at X): it precharges X exactly when the rail's input and its output are both low
(after RESET cleared Y, with A null); A_T's NMOS pulls X low (sets); while the latch holds
(Y_T high, A back to null) MPTH is off and X floats low, keeping its charge until RESET
clears Y and the pair recharges it. The hold still goes through the latch loop (Y high is
what blocks the precharge). Measured on the extraction: held the whole 150 ns window at
every corner (required 100 ns at ss), the other rail's glitch 0.02 VDD.

    N  -   | - | X_T |A_T| VSS   VSS |X_T| Y_T |RST| N1  |RST| VSS   VSS |RST| N2  |RST| Y_F |X_F| VSS   VSS |A_F| X_F | - | -
    P  X_T |Y_T| p1  |A_T| VDD ! Y_T |X_T| p2  |RST| VDD |RST| p2  ! p4  |RST| VDD |RST| p4  |X_F| Y_F ! VDD |A_F| p3  |Y_F| X_F

asdc_rreg_1's plan with the two hold gates now PMOS alone (`Gate(Y, None, pmos)`) and the
end columns X's PMOS contacts only; all wiring as there. 10 gates and 3 breaks: 15 sites, the
same as asdc_rreg_1. What limits it: the NMOS row has a hole under each feedback gate, but
each feedback PMOS still needs its own gate column between X's PMOS contact and the pair's
middle node, so dropping the NMOS saves no width in this one-strip template.
## asdd_ao21_1 (14 sites built; kit a21o_1 + a21oi_1 = 12; asdc_ao21_1 13)
ASDDL AND-OR21 (`asdlib/networks.py`). Two output rails and three inputs: two inputs carry a
precharge pair, one carries none. The pairs rotate over `bdd_order` = (A, C, B): Y_T's on A,
Y_F's on C, B none. Of the six choices this one (and its mirror B, C) gives the fewest NMOS
(8; the pairs on A, B give 10) with the heaviest input rail at 2.1 um of gate (A_F: two NMOS
and a pair PMOS; C_T likewise), as light as any choice: C first, as `asdc_ao21_1` orders it,
puts 3.0 um on C_F. The paper (`000_9e0825e154f4d1fe.txt`, section 3) found the pair inputs'
extra load limits the gain and asks for even loads: here B_T / B_F (0.9 um each) are the
lightest and A_T / C_F (1.2) in between. X_T = NOT(A_T (C_T + B_T) + A_F C_T), pair A_T, A_F;
X_F = NOT(C_F (A_F + B_F)), pair C_T, C_F (the root's C_T side is the 0 terminal).
The NMOS graph has six odd nodes (VSS, N1, X_T, Y_T, Y_F, N3), so the NMOS row needs two
breaks; four network gates have no PMOS partner (NMOS-alone gates: the PMOS diffusion ends
at their neighbours' edges, a free PMOS break). Found by a search over every gate order and
orientation with the inverters at the cell ends: two breaks is the least.

    N  Y_T |X_T| VSS ! X_T |B_T| N1 |C_T| X_T |C_T| N2 |A_F| VSS |C_F| N3 |B_F| X_F |A_F| N3 ! N1 |A_T| VSS |X_F| Y_F
    P  Y_T |X_T| VDD !     | - |    | - |  VDD |C_T| P2 | - |  P2 |C_F| X_F | - |  X_T |A_F| P1   P1 |A_T| VDD |X_F| Y_F

(`| - |` an NMOS-alone gate; P1 runs on through the second break in the PMOS row.) Wiring
(`cells/asdd_ao21_1/layout.py`): X_T from its inverter contact over the NMOS diffusion
(y = 1.14) through its NMOS contacts (c2, c4), up column c2 (no PMOS there) and along a
Metal2 strap at the PMOS contacts (y = 3.15) to its PMOS contact (c8); X_F down from its
PMOS contact (c7) to y = 1.14 and over the NMOS diffusion through its NMOS contact (c8, at
the row top) to its inverter (contact at 1.60, above A_T's diffusion); N3 low (0.63) under
X_F's contact; N1 (c3, c10) on a Metal2 strap at 0.63 under both X runs; P2 (c5, c6) by
Metal1 over the NMOS-alone gate between them; C_T's two gates by a poly bar across c4 with
the contact on the column; A_F's two gates (g4, g7) by a Metal2 bridge at 2.65 over X_F's
climb, M2.b below X_T's strap. 10 gates and 2 breaks: 6.42 um of Activ, 14 sites (the strip
at x = 0.145 gives every pin both routing grids). Dynamic nodes: the worst droop of a
non-evaluating X in the functional schedule is 0.24 VDD at tt and 0.25 VDD at ss (X_T
sharing with N1 after A = B = C = 1, null, A = 0 B = 1 C = 0; asdd_and2_1: 0.09 VDD at ss);
the output it drives stays at 0.005 VDD (limit 0.1) and every evaluated value held the whole
150 ns window: no keeper (one would fight the evaluating NMOS on the fast edge and add a
PMOS-only gate per rail).

## asdd_facarry_1 (19 sites built; kit carry + its complement = 25; asdc_facarry_1 17)
X_T = NOT(A_T (B_T + C_T) + A_F B_T C_T), pair A_T, A_F; X_F = NOT(B_T A_F C_F + B_F (A_F +
C_F)), pair B_T, B_F: 12 network NMOS, 4 pair PMOS. The NMOS graph has six odd nodes (N1, X_T,
Y_T, N6, X_F, Y_F), so the strip needs two breaks. The two output inverters stand back to back
in the middle on one supply column, each rail's network beside its own inverter (false rail
left, true rail right), its X column next to the break by the output column:

    N  N6  |B_F| VSS |B_T| N4  |A_F| N5 |C_F| X_F |C_F| N6 |A_F| X_F ! Y_F |X_F| VSS |X_T| Y_T ! X_T |B_T| N1 |C_T| X_T |C_T| N3 |B_T| N2  |A_F| VSS |A_T| N1
    P  X_F |B_F| P2  |B_T| VDD | - |    | - |     | - |    | - |     ! Y_F |X_F| VDD |X_T| Y_T !     | - |    | - |     | - |    | - | X_T |A_F| P1  |A_T| VDD

(`| - |` an NMOS-alone gate; columns c0..c16, gates g0..g13.) In each half the pair's two gates
share the VSS column, so P1 and P2 are one diffusion each and need no wiring; each C input's
two gates are neighbours. 14 gates and 2 breaks: 8.46 um of Activ, 19 sites. Wiring
(`cells/asdd_facarry_1/layout.py`):
- X: its two NMOS contacts (c4, c6 / c10, c12) at the row bottom, joined at y = 0.63 under the
  top contact of N6 (c5) / N1 (c11); X climbs its break-side column (c6 / c10) in Metal1 to
  the PMOS contacts' height (3.15). Its inverter's gate contact sits at 1.60, 0.14 off that
  column towards the break, the inverter's poly crossing the output column to it (Gat.b from
  the network's first gate). X_T runs on at 3.15 over the NMOS-alone gates to its PMOS
  contact (c14); X_F the same way to c3, then a Metal2 hop (c3 to c1, at 3.15) over the VDD
  contact c2, and Metal1 on to its PMOS contact (c0).
- N6 (c0, c5) / N1 (c11, c16): Metal1 at y = 1.14 over the NMOS diffusion between their top
  contacts, over X's and VSS's bottom contacts.
- C_F / C_T: a poly bar at 1.60 over the X column between their two gates (c4 / c12), the
  contact on that column.
- A_F and B_T gate both rails and must cross the middle, where the output strips stop Metal1
  and the inverter gates stop poly: both cross on Metal2. B_T: a Via1 on each of its three gate
  contacts (1.70; g8's 0.11 off its gate, away from X_T's climb) and Metal2 at 0.65 under the
  NMOS row. A_F: its false gates (g2, g5) joined by Metal1 at 2.35, Via1 on that run at c5
  (g5's own contact is too near X_F's climb for a via) and on g12's contact, Metal2 at 3.20
  over the PMOS row.
- B_F (g0), A_T (g13): one gate contact each at 2.10.
What limits the width: the 14 gates at the contacted pitch and the two breaks (8.46 um of
Activ, 8.67 um with the edge margins, over the 8.64 um of 18 sites). Pin access does not: in
19 sites every strip position of the 0.45 um slack gives every pin a Via1 point on both routing
grids (the generator takes the centred one, x = 0.33). Orders: a search over the two-break gate
orders with the inverters at the cell ends (the order this section first gave, wired once:
B_F's contact lost its access under B_T's Metal2) always leaves at least six nets spanning
some point between two columns (their contacts or gates on both sides; VDD, VSS, Y not
counted); this order has at most five, and only A_F and B_T cross the middle. Checked: kit
DRC, rails (M2_BAND), LVS, the abutment array, the kit-cell XOR and the LEF pin-access check
clean. On the extraction (functional check, tt / ss): worst rise 0.2039 / 0.3022 ns, worst
fall 0.4125 / 0.6685 ns; every evaluated value held the whole 150 ns window; the worst low-rail
level is 0.0125 / 0.0161 VDD (limit 0.1). The worst droop of a non-evaluating X in that
schedule (a copy of the functional deck with the X nodes probed, run once while the layout was
made, not part of the sign-off) is X_T to 0.86 V at tt (0.28 VDD) and 0.76 V at ss (0.30 VDD), after A = B = C = 1,
null, A = B = 0, C = 1 (C_T joins X_T to the discharged N1 and N3); no keeper, as asdd_ao21_1.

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

## dcvs_xor2_1 (15 sites built; kit xor2_1 + xnor2_1 = 16; asdc_xor2_1 15)
DCVS-domino XOR2 (`asdlib/networks.py`): per rail asdc_xor2_1's NMOS network (the 4-cycle
K -A_T- N1 -B_F- X_T -B_T- N2 -A_F- K for the true rail, K -A_T- N3 -B_T- X_F -B_F- N4 -A_F- K
for the false), standing on its clocked foot (K_T / K_F to VSS), a clocked precharge PMOS and
the output inverter. The eight network NMOS have no PMOS partner (NMOS-alone gates); each CLK
gate pairs a foot with a precharge PMOS, as in dcvs_and2_1. The rails mirror about one break,
the networks nested as in asdc_xor2_1 (A_F's two gates meet in the middle):

    N  Y_T |X_T| VSS |CLK| K_T |A_T| N1 |B_F| X_T |B_T| N2 |A_F| K_T ! K_F |A_F| N4 |B_F| X_F |B_T| N3 |A_T| K_F |CLK| VSS |X_F| Y_F
    P  Y_T |X_T| VDD |CLK| X_T | - |    | - |     | - |    | - |           | - |    | - |     | - |    | - | X_F |CLK| VDD |X_F| Y_F

(`!` the one break; `| - |` an NMOS-alone gate, its line running up into the empty PMOS row to
its contact.) Each foot node has three diffusion edges (the foot and two network branches), so
it stands on two columns joined low (y = 0.63, c2-c6 and c7-c11) under X's top NMOS contact;
X runs over the NMOS diffusion (y = 1.14) to its inverter's contact (1.60) and reaches its
precharge PMOS up a Metal2 jumper on the foot's column, as in dcvs_and2_1. Every input and
CLK cross the middle; with no PMOS network the height of the PMOS row is free over the eight
network gates, so they stack there (`cells/dcvs_xor2_1/layout.py`):
- B_F: gate contacts at y = 1.68 with a Via1 each, joined by a Metal2 bridge along y = 0.65
  under the NMOS row (`Bridge`, as asdc_xor2_1's A_T; its gates are the ones far enough from
  the X jumpers for M2.b). A Metal1 stub from each contact towards the middle gives its pin
  a Via1 landing clear of its own bridge legs (and the second one M1.d's area).
- A_F: its two gates joined by a poly bar at y = 1.68 across the middle break, its contact
  midway (flat), beside B_F's stubs.
- A_T, CLK, B_T: Metal1 runs at y = 2.10, 2.50 and 2.94 (the 0.42 routing rows, CLK 0.02
  lower so B_T's access on the 0.48 row at 2.88 keeps M1.b to it); CLK's contacts sit
  0.03 off their lines towards the network (Cnt.e / Gat.d to the inverters' 0.90 um PMOS),
  between the X jumpers' Metal1 landings (1.14, 3.15).
What limits it: the gate pitch and the one NMOS break: 12 gates and 1 break are 6.93 um of
Activ, 7.14 with the edge margins, 15 sites (0.06 um slack; strip at x = 0.125). The NMOS graph
has four odd nodes (Y_T, Y_F, K_T, K_F), so no single strip exists; the PMOS row needs no
break (nothing between the precharge devices). The stack of five crossings over the middle
(three runs, the bar's contact, B_F) fills the four routing rows 1.68 .. 2.94 between the
NMOS contacts and VDD, which is why B_F goes on Metal2; the clocked devices (two per rail)
make it the width of the ASD-CMOS XOR2, whose PMOS network costs three breaks instead.
## asdc_fasum_1 (31 sites built; kit xnor2_1 x 3 + xor2_1 = 32; two asdc_xor2_1 = 30)
Two XOR2 stages in one cell (`CellSpec.stages`): stage W is asdc_xor2_1's networks and output
inverters on A, B, its outputs W_T / W_F a node pair inside the cell; stage Y the same on W
(in A's place) and C (in B's place). The strip is asdc_xor2_1's plan twice, side by side, one
break between (`cells/asdc_fasum_1/layout.py` lays it with `planned_strip.stage`, which renames
the XOR2 plan's nets and devices and shifts its columns):

    N  W_T |X_WT| ... stage W as asdc_xor2_1 (A, B) ... |X_WF| W_F ! Y_T |X_T| ... stage Y as asdc_xor2_1 (W, C) ... |X_F| Y_F

Stage W's wiring is the XOR2's (B_F / B_T runs, A_F's poly bar and pin contact) but for A_T's
bridge and the X jumpers, raised to make room for W_T under them. W is the new wiring, with no
Metal1 crossing of the channel:
- W_T: Via1 on stage W's left output column (c0, y = 0.70, above its NMOS contact), Metal2
  along y = 0.47 under both stages, up to stage Y's outer gates (g11, g18: the A_T bridge's
  place, vias on their gate contacts at 1.62). Under the NMOS row two Metal2 lines fit only
  between the flow's power-grid Via1 landing on the VSS rail (0.29 tall, centred on the rail,
  at any x under a TopMetal1 stripe: M2.b puts the lowest Metal2 at 0.355, `asdlib.signoff.rails`)
  and the X jumpers' lower vias: stage W's A_T bridge runs at 0.88 and its X jumpers start at
  1.305 on a Metal1 stub up from X's run (1.14), their Metal2 turned sideways at the via (0.005
  below it, the 0.05 end caps left and right; M1.b under B_F's run at 1.67). A first plan with
  W_T at 0.215 under the XOR2's bridge (0.65) was DRC and LVS clean alone and shorted W_T to VSS
  under a power stripe in the routed allcells block (M2.e there, an LVS mismatch in the 4x4).
- W_F: stage W's right output column (c13) is beside stage Y's Y_T column (c14): a Metal2 hop
  at y = 2.35 over c14 to c15 (stage Y's inverter supply column, free between its contacts),
  then Metal1 at 2.35 to the poly bar joining stage Y's middle gates (A_F's place), its contact
  flat at 2.35 (M1.b 0.18 over C_T's run at 2.01; the X jumpers' landings at 2.74 above).
- The inner output columns W_T / W_F are strips as an output's (NMOS contact joined to the
  PMOS contacts); stage Y's pins (C_T, C_F, Y_T, Y_F) and stage W's (A, B) sit as in the XOR2.
What limits it: two XOR2 strips (20 gates, 7 breaks) fit 30 sites, where B_F's pin has no
Via1 point on the tech-LEF grid: the raised A_T bridge takes its 1.26 row, and its 1.68 row is
free only near its left gate (g2), which falls on the 0.48 x pitch with the strip at x = 0.405;
31 sites give every pin both grids. Measured on the extraction: worst rise 0.230 ns / fall
0.273 ns at tt, 0.340 / 0.425 ns at ss.

### What did not close: the single stage (the BDD's graph)
Per rail 8 NMOS (A at VSS, the two C-level nodes "C must be 1 / 0" each reached by two of the
four B edges, C next to X) and, since that graph with the supply edge is K3,3 and has no dual,
the complement's BDD graph as the PMOS network (8 PMOS). Functional check on its schematic
netlist (no parasitics): tt rise 0.159 ns / fall 0.234 ns, ss 0.227 / 0.367 ns. Its layout
did not close in the one-row template: with the paired gate columns the cell has ten odd
nodes, so at least five trails (18 gates and 4 breaks, 25 sites); every degree-3 node takes two
columns; an exhaustive search of the gate orders whose node wires fit the band tracks (Metal1
at the NMOS contacts' bottom 0.63 / top 1.14 and Metal2 on Via1 there; Metal1 2.76 and Metal2
2.76 / 3.22 over the PMOS contacts) gave at best 27 sites, and there at least ten runs cross the
boundary between the B and A gates (five inputs cross the middle, each node wire once per row)
against nine usable tracks; Metal2 in the channel removes the router's Via1 points of every
pin it passes (M2.b to the landing). A wider cell does not change the count; what could is a
second Metal1-free crossing level (a taller template). The two-stage cell costs the second
inverter on the evaluation path: on the schematic netlists (no parasitics, the same functional
check) its worst rise / fall are 0.202 / 0.242 ns at tt and 0.297 / 0.378 ns at ss against the
graph's 0.159 / 0.234 and 0.227 / 0.367 (evaluation 27 % slower at tt); extracted, 0.230 /
0.273 ns at tt. It is 4 sites wider than the graph's 27-site plan.

## asdd_fasum_1 (25 sites built; kit xnor2_1 x 3 + xor2_1 = 32; two asdd_xor2_1 = 26; asdc_fasum_1 31)
Two XOR2 stages in one cell, as asdc_fasum_1: stage W is asdd_xor2_1's networks, precharge
pairs and inverters on A, B (W_T's pair on A, W_F's on B), its outputs W_T / W_F a node pair
inside the cell; stage Y the same on W (in A's place) and C (in B's place), Y_T's pair on W and
Y_F's on C. Stage W is asdd_xor2_1's plan (`planned_strip.stage`); stage Y is a strip of its own
with no break; one break between the stages (`cells/asdd_fasum_1/layout.py`).

Two stages, not one, measured before layout (`docs/reports/sum_forms.md`, written by
`python -m asdlib.sweep.sum_forms`, re-run and compared by `tests/test_sum_forms.py`: both forms
on schematic netlists with asdd_xor2_1's sizes, every vector with each input arriving last,
10 fF per output rail). The one-stage form (per rail the BDD network with the pair input at the
root: 10 NMOS in stacks of three) is 9.7 % faster in its worst case at tt (0.1662 against
0.1841 ns; ss 0.2495 / 0.2754), but with C arriving last, the carry-in of a ripple or carry-save
chain, the two-stage form is the faster by 22 % (0.1207 against 0.1547 ns at tt; ss 0.1746 /
0.2257): only its second stage switches. Its floating X nodes droop 0.11 VDD where the two
stages' droop 0.02-0.03 VDD (a floating X shares its charge with up to three internal nodes),
every input rail gates 3-4 network NMOS where the stages' gate 2 and at most one pair PMOS, and
it needs 22 gate columns against 20.

    N  W_T |X_WT| ... stage W as asdd_xor2_1 (A, B) ... |X_WF| W_F ! Y_T |X_T| VSS |W_F| N6 |C_T| X_T |C_F| N5 |W_T| VSS |C_F| N8 |W_F| X_F |W_T| N7 |C_T| VSS |X_F| Y_F
    P  W_T |X_WT| ...                                    |X_WF| W_F ! Y_T |X_T| VDD | - | VDD |C_T| P4  |C_F| X_F | - |     | - | X_T |W_F| P3  |W_T| VDD | - | VDD |X_F| Y_F

Stage Y (c12..c22, g10..g19): each rail's NMOS 4-cycle as in the XOR2, but each precharge PMOS
stands on the gate of its input where its pair partner is the neighbour: W's pair (MPTW2, MPTW)
on the false rail's W gates g16, g17 (P3 one column), C's pair (MPFC, MPFC2) on the true rail's
C gates g12, g13 (P4 one column). The four NMOS-alone gates (g11, g14, g15, g18) leave c17 with
no PMOS, so the PMOS row needs no break: 10 gates in 5.40 um, 0.51 um less than the XOR2's
strip. With Y_T's inverter at the left end, the gate orders and pair placements that need no
break give eight strips; in six of them X_T's PMOS contact lies beyond X_F's NMOS contact, so
X_T's run over the NMOS row would pass it. Of the other two, this one puts a W_F gate first
(g11, next to the break), so W_F reaches it on Metal2 under the break without crossing W_T's
Metal2 (W_T's gates g14, g17 lie beyond it). Each rail's pair sits in the other rail's half,
so X_T and X_F cross: one over the NMOS row and a jumper, the other over the PMOS row on Metal2.
Wiring:
- Stage W is asdd_xor2_1's wiring except A_T: the space under the NMOS row is W_T's, so A_T
  runs on Metal1 at y = 2.69 (M1.b over B_T's run at 2.35) from g1's contact (2.14) to a flat
  contact on g7 (0.085 off towards g6: Gat.b to B_T's contact on g8). The X stubs down from
  the PMOS contacts give way to that run; the contacts' Metal1 widens up and sideways instead
  (M1.d).
- W_T: Via1 on c0 (0.70), Metal2 along y = 0.46 under both stages (above the flow's power-grid
  landing on VSS, M2_BAND from 0.355; below X's jumpers, from 0.995), up to stage Y's W_T
  gates: g14 (NMOS alone; its contact and Via1 at 2.72, above C_F's run) and g17 (contact at
  1.62, the Via1 0.16 to its right: M2.b to X_F's Metal2 at c19).
- W_F: Via1 on c11 at 2.05 (M1.b over X_WF's inverter contact), Metal2 down to y = 0.88 (M2.b
  over W_T's) under the break and up to g11's contact (2.12: Gat.b over X_T's inverter
  contact), then Metal1 at 1.67 to g16. No Metal2 passes over Y_T's column or stage Y's runs.
- X_T: over the NMOS row at 1.14 through its NMOS contact (c15) to c18, up a narrow jumper to
  2.78, on a stub down from its PMOS contact. X_F: over the NMOS row to its NMOS contact (c19),
  then Metal2 up and over the PMOS contacts at 3.24 to its PMOS contact (c16), M2.b over X_T's
  jumper and W_T's Via1 on g14.
- C_T on Metal1 at 2.01 (g12 to g18; g18's contact at 2.04, Gat.b over X_F's inverter
  contact), C_F at 2.35 (g13 to g15). Each has a Metal1 flag up to 2.625 that holds a Via1
  landing on both grid rows 2.40 and 2.52: C_F's over g12 (between W_F's contact on g11 and
  W_T's on g14), C_T's between g17 and g18, where c21's VDD is one contact at the row top (with
  the inverter's 0.90 um PMOS a full column would bring VDD's Metal1 down to 2.42).
What limits the width: 20 gates and 2 breaks (stage W's PMOS break and the one between the
stages) are 11.52 um of Activ, 11.73 um with the edge margins: 25 sites, 0.27 um slack. The
break between the stages stays: the NMOS graph has four odd nodes (W_T, W_F, Y_T, Y_F). Every
pin has a Via1 point on both grids for strip positions x = 0.105 .. 0.175 (the generator takes
0.175). Stage W without its break (24 sites) was not laid: with W_T's Metal2 under its NMOS
row, its four input pins need four Metal1 runs across its middle, and the fourth (at 2.69)
meets X_T's stub at the jumper column. A first version, asdd_xor2_1's plan twice and a break
(26 sites, W_F on a Metal2 hop at 2.69 over Y_T's column), was DRC and LVS clean; with stage Y
in one strip that hop took the room above C_F's and C_T's runs their pin access needs, hence
W_F under the break. Checked: kit DRC, rails (M2_BAND), LVS, the kit-cell XOR, the abutment
array (this cell beside the kit neighbours and itself) and the LEF pin-access check (C_T 3 / 2
points, every other pin 1 / 1) clean. On the extraction (functional check, tt / ss): worst rise
0.2249 / 0.3330 ns, worst fall 0.5883 / 0.9540 ns; every evaluated value held the whole 150 ns
window; the worst low-rail level is 0.0026 / 0.0034 VDD (limit 0.1).
