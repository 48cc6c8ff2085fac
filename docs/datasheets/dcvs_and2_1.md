# dcvs_and2_1

DCVS-domino dual-rail AND2, the comparison baseline: per rail the BDD NMOS network on a clocked NMOS foot, a clocked precharge PMOS, an output inverter (CLK low: precharge, outputs null; CLK high: evaluate). Style `dcvs` (paper: `../shared/seeds/000_9e0825e154f4d1fe.txt`).
Encoding: logic 0 = {T,F} = {0,1}, logic 1 = {1,0}, null = {0,0}; {1,1} is illegal.

## Function
| A | B | Y |
|---|---|---|
| 0 | 0 | 0 |
| 0 | 1 | 0 |
| 1 | 0 | 0 |
| 1 | 1 | 1 |

DCVS-domino, the baseline the paper compares ASDDL / ASD-CMOS with (not meant for ASD designs): CLK low precharges each rail's node X through a clocked PMOS (every output null whatever the inputs hold); CLK high evaluates, the BDD NMOS network standing on a clocked NMOS foot. With CLK high a rail that evaluated holds when its inputs return to null; only CLK falling nulls it. Liberty: CLK is a clock pin, its arcs rising_edge (evaluation) and falling_edge (null); the input arcs evaluate only (combinational_rise). Functional: CLK rises with the inputs null, they go valid (rise measured from them), CLK falls (fall measured from CLK), they return to null.

## Pins
inputs A_T, A_F, B_T, B_F, CLK; outputs Y_T, Y_F; supplies VDD, VSS.

## Size
11 sites (5.28 x 3.78 um); kit cells giving both rails: sg13g2_and2_1 (5) + sg13g2_or2_1 (5) = 10 sites; ratio 1.10 (target <= 0.80).

## Timing and power (extracted layout; Liberty at input slew 0.12 ns, load 10 fF)
| corner | worst rise (evaluation) ns | worst fall (null) ns | rise/fall | kit pair worst ns | rise / kit | leakage pW (kit pair) | input cap fF (kit max) | functional worst rise / fall ns |
|---|---|---|---|---|---|---|---|---|
| tt 1.20 V 25 C | 0.1413 | 0.2500 | 0.57 | 0.1548 | 0.91 | 96.0 (252.5) | 6.34 (2.54) | 0.1373 / 0.2399 |
| ss 1.08 V 125 C | 0.2063 | 0.3727 | 0.55 | 0.2264 | 0.91 | 602.9 (1158.1) | 5.88 (2.38) | 0.1938 / 0.3626 |

Kit pair worst = the slowest edge of any arc of sg13g2_and2_1 + sg13g2_or2_1 (single-rail cells evaluate on both edges). Functional = every valid vector from null, load 10 fF, slew 0.1 ns, 50 %-50 %. Liberty values (worst rise / fall, arcs): each the worst over the arc's sensitising states of the other inputs (valid, or still or already null). Input cap = Liberty's `capacitance`: the charge a pin draws over its own edge / VDD, the larger of its rise and fall, the largest over its arcs' states. Leakage = the mean over the input states of the VDD power in the DC state each transition reaches, storage nodes held at the rail they hold.

### Arcs (tt)
| from | to | rise ns | fall ns |
|---|---|---|---|
| A_T | Y_T | 0.1382 | - |
| B_T | Y_T | 0.1284 | - |
| CLK | Y_T | 0.1413 | - |
| CLK | Y_T | - | 0.2409 |
| A_F | Y_F | 0.1204 | - |
| B_F | Y_F | 0.1210 | - |
| CLK | Y_F | 0.1298 | - |
| CLK | Y_F | - | 0.2500 |

## Layout
`build/png/dcvs_and2_1.png` (made by `make datasheets`, not committed).
