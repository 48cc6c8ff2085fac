# dcvs_xor2_1

DCVS-domino dual-rail XOR2, the comparison baseline: per rail the BDD NMOS network of asdc_xor2_1 (each rail uses both rails of both inputs) on a clocked NMOS foot, a clocked precharge PMOS, an output inverter (CLK low: precharge, outputs null; CLK high: evaluate). Style `dcvs` (paper: `../shared/seeds/000_9e0825e154f4d1fe.txt`).
Encoding: logic 0 = {T,F} = {0,1}, logic 1 = {1,0}, null = {0,0}; {1,1} is illegal.

## Function
| A | B | Y |
|---|---|---|
| 0 | 0 | 0 |
| 0 | 1 | 1 |
| 1 | 0 | 1 |
| 1 | 1 | 0 |

DCVS-domino, the baseline the paper compares ASDDL / ASD-CMOS with (not meant for ASD designs): CLK low precharges each rail's node X through a clocked PMOS (every output null whatever the inputs hold); CLK high evaluates, the BDD NMOS network standing on a clocked NMOS foot. With CLK high a rail that evaluated holds when its inputs return to null; only CLK falling nulls it. Liberty: CLK is a clock pin, its arcs rising_edge (evaluation) and falling_edge (null); the input arcs evaluate only (combinational_rise). Functional: CLK rises with the inputs null, they go valid (rise measured from them), CLK falls (fall measured from CLK), they return to null.

## Pins
inputs A_T, A_F, B_T, B_F, CLK; outputs Y_T, Y_F; supplies VDD, VSS.

## Size
15 sites (7.20 x 3.78 um); kit cells giving both rails: sg13g2_xor2_1 (8) + sg13g2_xnor2_1 (8) = 16 sites; ratio 0.94 (target <= 0.80).

## Timing and power (extracted layout; Liberty at input slew 0.12 ns, load 10 fF)
| corner | worst rise (evaluation) ns | worst fall (null) ns | rise/fall | kit pair worst ns | rise / kit | leakage pW (kit pair) | input cap fF (kit max) | functional worst rise / fall ns |
|---|---|---|---|---|---|---|---|---|
| tt 1.20 V 25 C | 0.1532 | 0.2636 | 0.58 | 0.1696 | 0.90 | 96.1 (379.6) | 7.94 (5.75) | 0.1466 / 0.2534 |
| ss 1.08 V 125 C | 0.2242 | 0.3950 | 0.57 | 0.2470 | 0.91 | 602.0 (1718.9) | 7.60 (5.31) | 0.2091 / 0.3849 |

Kit pair worst = the slowest edge of any arc of sg13g2_xor2_1 + sg13g2_xnor2_1 (single-rail cells evaluate on both edges). Functional = every valid vector from null, load 10 fF, slew 0.1 ns, 50 %-50 %. Liberty values (worst rise / fall, arcs): each the worst over the arc's sensitising states of the other inputs (valid, or still or already null). Input cap = Liberty's `capacitance`: the charge a pin draws over its own edge / VDD, the larger of its rise and fall, the largest over its arcs' states. Leakage = the mean over the input states of the VDD power in the DC state each transition reaches, storage nodes held at the rail they hold.

### Arcs (tt)
| from | to | rise ns | fall ns |
|---|---|---|---|
| A_T | Y_T | 0.1443 | - |
| A_F | Y_T | 0.1451 | - |
| B_T | Y_T | 0.1357 | - |
| B_F | Y_T | 0.1351 | - |
| CLK | Y_T | 0.1532 | - |
| CLK | Y_T | - | 0.2636 |
| A_T | Y_F | 0.1437 | - |
| A_F | Y_F | 0.1445 | - |
| B_T | Y_F | 0.1344 | - |
| B_F | Y_F | 0.1350 | - |
| CLK | Y_F | 0.1527 | - |
| CLK | Y_F | - | 0.2623 |

## Layout
`build/png/dcvs_xor2_1.png` (made by `make datasheets`, not committed).
