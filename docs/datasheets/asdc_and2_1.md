# asdc_and2_1

ASD-CMOS dual-rail AND2 (NAND2 with output rails swapped). Style `asdc` (paper: `../shared/seeds/000_9e0825e154f4d1fe.txt`).
Encoding: logic 0 = {T,F} = {0,1}, logic 1 = {1,0}, null = {0,0}; {1,1} is illegal.

## Function
| A | B | Y |
|---|---|---|
| 0 | 0 | 0 |
| 0 | 1 | 0 |
| 1 | 0 | 0 |
| 1 | 1 | 1 |

All of A, B null gives every output null. The output rails rise only on evaluation.

## Pins
inputs A_T, A_F, B_T, B_F; outputs Y_T, Y_F; supplies VDD, VSS.

## Size
9 sites (4.32 x 3.78 um); kit cells giving both rails: sg13g2_and2_1 (5) + sg13g2_or2_1 (5) = 10 sites; ratio 0.90 (target <= 0.80).

## Timing and power (extracted layout; Liberty at input slew 0.12 ns, load 10 fF)
| corner | worst rise (evaluation) ns | worst fall (null) ns | rise/fall | kit pair worst ns | rise / kit | leakage pW (kit pair) | input cap fF (kit max) | functional worst rise / fall ns |
|---|---|---|---|---|---|---|---|---|
| tt 1.20 V 25 C | 0.1221 | 0.2890 | 0.42 | 0.1548 | 0.79 | 142.4 (252.5) | 3.57 (2.54) | 0.1244 / 0.2975 |
| ss 1.08 V 125 C | 0.1752 | 0.4516 | 0.39 | 0.2264 | 0.77 | 823.2 (1158.1) | 3.42 (2.38) | 0.1731 / 0.4613 |

Kit pair worst = the slowest edge of any arc of sg13g2_and2_1 + sg13g2_or2_1 (single-rail cells evaluate on both edges). Functional = every valid vector from null, load 10 fF, slew 0.1 ns, 50 %-50 %. Liberty values (worst rise / fall, arcs): each the worst over the arc's sensitising states of the other inputs (valid, or still or already null). Input cap = Liberty's `capacitance`: the charge a pin draws over its own edge / VDD, the larger of its rise and fall, the largest over its arcs' states. Leakage = the mean over the input states of the VDD power in the DC state each transition reaches, storage nodes held at the rail they hold.

### Arcs (tt)
| from | to | rise ns | fall ns |
|---|---|---|---|
| A_T | Y_T | 0.1221 | 0.2232 |
| B_T | Y_T | 0.1165 | 0.1992 |
| A_F | Y_F | 0.1075 | 0.2890 |
| B_F | Y_F | 0.1058 | 0.2856 |

## Layout
`build/png/asdc_and2_1.png` (made by `make datasheets`, not committed).
