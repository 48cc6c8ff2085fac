# The Whetra row template (IHP SG13G2, 1.2 V core)

Chosen once; held in `asdlib/template.py`, which every generator and check imports. The frame
is the kit's own (`sg13g2_stdcell`, measured in `../shared/KIT_FACTS.md`) so that our cells abut
the kit's cells in one row, in both orientations, and rows flip in Y on shared rails.

## Frame
| item | value (um) | why |
|---|---|---|
| site | `CoreSite`, 0.48 wide, SYMMETRY Y (the kit's; our LEF never redefines it) | kit |
| row height | 3.78 | kit |
| boundary | prBoundary 189/4, (0, 0) - (W, 3.78), W a whole number of sites | kit |
| VSS rail | Metal1 8/0 + 8/2, y -0.22 .. 0.22, x 0 .. W | kit |
| VDD rail | Metal1 8/0 + 8/2, y 3.56 .. 4.00, x 0 .. W | kit |
| substrate tie | Activ y -0.15 .. 0.15, x 0 .. W, in pSD y -0.18 .. 0.18, x -0.07 .. W+0.07 | kit (no tap cells exist) |
| well tie | Activ y 3.63 .. 3.93, x 0 .. W, in NWell (n+: outside pSD) | kit |
| tie contacts | 0.16 square, centres x = 0.24 + 0.48 k, y 0 and 3.78 | kit |
| NWell | y 1.75 .. 4.17, x -0.24 .. W+0.24 | kit |
| pSD (PMOS) | y 1.76 .. 3.60, x -0.07 .. W+0.07 | kit |
| nSD | not drawn (n+ = Activ outside pSD) | kit |

## Device bands (ours)
| item | value (um) | limiting rule |
|---|---|---|
| NMOS channel bottom | 0.48 | pSD.j: 0.30 from the tie's pSD at 0.18 |
| NMOS channel top (logic stages) | <= 1.40 | the inverter's poly contact (y 1.51..1.81) clears it by Gat.d / Cnt.e |
| PMOS channel top | 3.30 | pSD.i: 0.30 inside pSD (3.60) |
| PMOS channel bottom (inverters) | >= 2.38 | the input poly contacts (y 1.99..2.29) clear it by Gat.d / Cnt.e |
| max W per finger in this family | 0.92 NMOS, 0.92 PMOS | from the two rows above; a device of nf fingers (the sizing table's `nf`) is laid on nf gates |
| device Activ from the cell edge | >= 0.105 | half of Act.b, so any two cells abut |
| contacted gate pitch | 0.51 | Gat.a 0.13 + 2 x Cnt.f 0.11 + Cnt.a 0.16 |
| Activ step beside a narrower neighbour's gate | 0.15 from its poly | as the kit's cells step |
| contacted column beside a finger narrower than 0.30 | 0.11 further from that gate | its Activ widens to 0.30 for the contact, stepped 0.15 from the narrow gate (planned-strip cells) |

## Wiring and pins
- Metal1 only inside cells (width >= 0.16, M1.b 0.18, M1.c1 endcap 0.05 over contacts).
- Inputs: Metal1 pads on poly contacts beside their gate; outputs: vertical Metal1 strips on
  the output column. Labels on Metal1.text 8/25, pin shapes on 8/2, as the kit does.
- Router access: every signal pin encloses a Via1 landing (Via1 0.19, Metal1 enclosure
  0.01 / 0.05, from the tech LEF) centred on a point of **both** grids:
  - tech LEF: Metal2 vertical pitch 0.48 (x), Metal1 horizontal pitch 0.42 (y), offsets 0;
  - ORFS `platforms/ihp-sg13g2/make_tracks.tcl`: Metal2 x pitch 0.42, Metal1 y pitch 0.48.
  The generator grows Metal1 access bars (`asdlib/layout/pins.py`) until both hold, keeping
  M1.b to every other net; the LEF check verifies it on the written LEF.

## The two-stage dual-rail family (`asdlib/layout/dualrail_static.py`)
Per output rail one diffusion strip per row, columns `Y | inv | rail | in1 | n | in2 | n`;
stages side by side, one Activ break (Act.b) between them. The logic node X runs on one
Metal1 track (y 1.58 .. 1.74) to the inverter's gate contact. The stage start positions are
chosen on a 5 nm grid, centred first, as the first that gives every pin access on both grids.

| cell | sites | width um | limited by |
|---|---|---|---|
| asdc_and2_1 | 9 | 4.32 | 6 gates at the contacted pitch (every diffusion column between gates is a contact column in one of the rows) plus the one Activ break both rows need (NMOS and PMOS graphs each have four odd-degree nodes, so no single Euler strip exists); 4.08 um of Activ + edge margins |
| asdc_or2_1 | 9 | 4.32 | as asdc_and2_1 (the same strips with the rails' roles swapped) |
| asdc_buf_1 | 7 | 3.36 | 4 gates at the contacted pitch and one break: 3.06 um |

## The planned-strip family (`asdlib/layout/planned_strip.py`, plans in `docs/layout_plans.md`)
One NMOS and one PMOS row for the whole cell, columns and gates in a hand-worked order,
wiring as anchored Metal1 / Metal2 / poly pieces. Template numbers these cells found:
a contacted column needs its Activ at least 0.30 um tall (Cnt.a + 2 Cnt.c), so a device
beside a contacted column is at least 0.30 wide (the RREG's RESET pull-downs); X runs over
the NMOS diffusion at y = 1.14 with the other NMOS contacts kept at the row bottom; the
channel between the 0.90 um NMOS and the PMOS contacts holds Metal1 from y 1.40 to 2.84.
From the XOR2: gate contacts with flat Metal1 (end caps left / right, 0.16 um tall) stack
input runs at 0.34 um pitch from y 1.67 (M1.b over a top NMOS contact); Metal2 along
y = 0.65 under the NMOS row keeps M2.b from every pin's Via1 landing, so an input can cross
there; Metal2 straps over the PMOS contacts at y = 3.20 clear a Metal2 jumper ending at 2.74.
A cell's Metal2 stays within y 0.355 .. 3.425 (`M2_BAND`, checked by `asdlib.signoff.rails` in
`make drc`): the flow's power grid lands Via1 on the rails under every TopMetal1 stripe with
Metal2 0.29 tall centred on the rail, at any x, so Metal2 nearer than M2.b shorts to a supply
in a block while the cell alone is DRC clean.

| cell | sites | width um | limited by |
|---|---|---|---|
| asdc_and2_2 | 17 | 8.16 | 14 gates (fingers of 2 and 3), no break: 7.44 um of Activ fit 16 sites; A_F's access on the ORFS grid needs 17 |
| asdc_ao21_1 | 13 | 6.24 | 8 gates and 2 breaks fit 12; pin access on both routing grids needs 13 |
| asdc_facarry_1 | 17 | 8.16 | 12 gates and 2 NMOS breaks (six odd nodes in the NMOS graph) fit 16; the output strips' pin access needs 17 |
| asdc_rcell_1 | 10 | 4.80 | 6 gates and 2 PMOS breaks (the A inverter's VDD beside Y's PMOS drain) |
| asdc_rreg_1 | 15 | 7.20 | 10 gates and 3 PMOS breaks (the series RESET pull-down adds a gate per rail) |
| asdc_xor2_1 | 15 | 7.20 | 10 gates and 3 PMOS breaks (each rail's PMOS row ends on P1 / P2, not VDD); every input crosses between the rails: one poly bar, two Metal1 runs, one Metal2 bridge under the NMOS row |
| asdc_fasum_1 | 31 | 14.88 | two asdc_xor2_1 plans side by side (20 gates, 7 breaks) fit 30; B_F's access on the tech-LEF grid needs 31. W_T crosses stage W on Metal2 at y = 0.47 under its raised A_T bridge (0.88), W_F hops stage Y's Y_T column on Metal2 at 2.35 |
| asdc_s2d_1 | 11 | 5.28 | 7 gates and 2 breaks: 5.10 um (the series RESET pull-down; A crosses the cell) |
| asdc_d2s_1 | 9 | 4.32 | 5 gates and 2 breaks: 4.08 um |
| dcvs_and2_1 | 11 | 5.28 | 8 gates (four NMOS-alone network gates, two CLK gates each pairing a foot with a precharge PMOS) and 1 break: 4.89 um |
| dcvs_xor2_1 | 15 | 7.20 | 12 gates (eight NMOS-alone network gates, two CLK gates) and 1 NMOS break (four odd nodes: Y_T, Y_F, K_T, K_F): 7.14 um; the five crossings of the middle fill the routing rows 1.68 .. 2.94, B_F on a Metal2 bridge under the NMOS row |
| asdd_and2_1 | 12 | 5.76 | 7 gates and 3 breaks (5.40 um): one NMOS-alone gate, its neighbours' PMOS diffusion ending at their own edges (Act.b 0.21 = pitch 0.51 - 2 x 0.15) |
| asdd_rcell_1 | 12 | 5.76 | 8 gates and 2 breaks (5.40 um): asdc_rcell_1's 6 gates plus one PMOS-alone gate per rail (the precharge pair's device whose gate is not its NMOS's); both inputs cross the output stages on Metal2 (A_F under the NMOS row, A_T over the PMOS row) |
| asdd_rreg_1 | 15 | 7.20 | asdc_rreg_1's 10 gates and 3 PMOS breaks: the dropped hold NMOS leaves a hole in the NMOS row, its PMOS still needs the gate column |
| asdd_ao21_1 | 14 | 6.72 | 10 gates (four NMOS-alone) and 2 breaks (six odd nodes in the NMOS graph): 6.42 um of Activ |
| asdd_facarry_1 | 19 | 9.12 | 14 gates (eight NMOS-alone) and 2 breaks (six odd nodes in the NMOS graph): 8.46 um of Activ; the inverters back to back in the middle, A_F and B_T cross on Metal2 (B_T under the NMOS row, A_F over the PMOS row) |
| asdd_or2_1 | 12 | 5.76 | 7 gates and 3 breaks (5.40 um): the gate orders searched with the inverters at the ends all need 3 (the rails' PMOS rows end on X or P, the NMOS-alone A_F gate leaves c8 without PMOS); the chosen order wires only N1 among the internal nodes |
| asdd_xor2_1 | 13 | 6.24 | 10 gates and 1 PMOS break (5.91 um): each rail's NMOS 4-cycle in one diffusion with its pair gates at the supply ends, the four inner gates NMOS alone; the true rail's PMOS row ends on X_T, the false rail's starts on X_F |
| asdd_fasum_1 | 25 | 12.00 | 20 gates and 2 breaks (11.52 um): stage W asdd_xor2_1's plan, stage Y one strip with no break (each precharge pair on neighbouring gates); W_T on Metal2 under both NMOS rows (0.46), W_F under the break (0.88) |

Every cell's width against the kit's: `docs/reports/area.md` (generated by `make reports`).
