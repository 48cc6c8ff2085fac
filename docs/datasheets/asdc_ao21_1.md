# asdc_ao21_1

ASD-CMOS dual-rail AND-OR21, Y = (A & B) | C (AOI21 with output rails swapped). Style `asdc` (paper: `../shared/seeds/000_9e0825e154f4d1fe.txt`).
Encoding: logic 0 = {T,F} = {0,1}, logic 1 = {1,0}, null = {0,0}; {1,1} is illegal.

## Function
| A | B | C | Y |
|---|---|---|---|
| 0 | 0 | 0 | 0 |
| 0 | 0 | 1 | 1 |
| 0 | 1 | 0 | 0 |
| 0 | 1 | 1 | 1 |
| 1 | 0 | 0 | 0 |
| 1 | 0 | 1 | 1 |
| 1 | 1 | 0 | 1 |
| 1 | 1 | 1 | 1 |

All of A, B, C null gives every output null. The output rails rise only on evaluation.

## Pins
inputs A_T, A_F, B_T, B_F, C_T, C_F; outputs Y_T, Y_F; supplies VDD, VSS.

## Size
13 sites (6.24 x 3.78 um); kit cells giving both rails: sg13g2_a21o_1 (7) + sg13g2_a21oi_1 (5) = 12 sites; ratio 1.08 (target <= 0.80).

## Timing and power (extracted layout; Liberty at input slew 0.12 ns, load 10 fF)
| corner | worst rise (evaluation) ns | worst fall (null) ns | rise/fall | kit pair worst ns | rise / kit | leakage pW (kit pair) | input cap fF (kit max) | functional worst rise / fall ns |
|---|---|---|---|---|---|---|---|---|
| tt 1.20 V 25 C | 0.1335 | 0.3587 | 0.37 | 0.1647 | 0.81 | 147.5 (272.8) | 3.35 (3.05) | 0.1345 / 0.2813 |
| ss 1.08 V 125 C | 0.1913 | 0.5605 | 0.34 | 0.2399 | 0.80 | 865.4 (1089.2) | 3.00 (2.83) | 0.1883 / 0.4387 |

Kit pair worst = the slowest edge of any arc of sg13g2_a21o_1 + sg13g2_a21oi_1 (single-rail cells evaluate on both edges). Functional = every valid vector from null, load 10 fF, slew 0.1 ns, 50 %-50 %. Liberty values (worst rise / fall, arcs): each the worst over the arc's sensitising states of the other inputs (valid, or still or already null). Input cap = Liberty's `capacitance`: the charge a pin draws over its own edge / VDD, the larger of its rise and fall, the largest over its arcs' states. Leakage = the mean over the input states of the VDD power in the DC state each transition reaches, storage nodes held at the rail they hold.

### Arcs (tt)
| from | to | rise ns | fall ns |
|---|---|---|---|
| A_T | Y_T | 0.1263 | 0.3445 |
| B_T | Y_T | 0.1215 | 0.2944 |
| C_T | Y_T | 0.1168 | 0.3587 |
| A_F | Y_F | 0.1245 | 0.2999 |
| B_F | Y_F | 0.1215 | 0.2964 |
| C_F | Y_F | 0.1335 | 0.2546 |

## Layout
`build/png/asdc_ao21_1.png` (made by `make datasheets`, not committed).
