# asdc_xor2_1

ASD-CMOS dual-rail XOR2, Y = A ^ B (each rail uses both rails of both inputs). Style `asdc` (paper: `../shared/seeds/000_9e0825e154f4d1fe.txt`).
Encoding: logic 0 = {T,F} = {0,1}, logic 1 = {1,0}, null = {0,0}; {1,1} is illegal.

## Function
| A | B | Y |
|---|---|---|
| 0 | 0 | 0 |
| 0 | 1 | 1 |
| 1 | 0 | 1 |
| 1 | 1 | 0 |

All of A, B null gives every output null. The output rails rise only on evaluation.

## Pins
inputs A_T, A_F, B_T, B_F; outputs Y_T, Y_F; supplies VDD, VSS.

## Size
15 sites (7.20 x 3.78 um); kit cells giving both rails: sg13g2_xor2_1 (8) + sg13g2_xnor2_1 (8) = 16 sites; ratio 0.94 (target <= 0.80).

## Timing and power (extracted layout; Liberty at input slew 0.12 ns, load 10 fF)
| corner | worst rise (evaluation) ns | worst fall (null) ns | rise/fall | kit pair worst ns | rise / kit | leakage pW (kit pair) | input cap fF (kit max) | functional worst rise / fall ns |
|---|---|---|---|---|---|---|---|---|
| tt 1.20 V 25 C | 0.1332 | 0.3183 | 0.42 | 0.1696 | 0.79 | 170.9 (379.6) | 6.44 (5.75) | 0.1382 / 0.2150 |
| ss 1.08 V 125 C | 0.1908 | 0.4912 | 0.39 | 0.2470 | 0.77 | 994.7 (1718.9) | 6.12 (5.31) | 0.1936 / 0.3339 |

Kit pair worst = the slowest edge of any arc of sg13g2_xor2_1 + sg13g2_xnor2_1 (single-rail cells evaluate on both edges). Functional = every valid vector from null, load 10 fF, slew 0.1 ns, 50 %-50 %. Liberty values (worst rise / fall, arcs): each the worst over the arc's sensitising states of the other inputs (valid, or still or already null). Input cap = Liberty's `capacitance`: the charge a pin draws over its own edge / VDD, the larger of its rise and fall, the largest over its arcs' states. Leakage = the mean over the input states of the VDD power in the DC state each transition reaches, storage nodes held at the rail they hold.

### Arcs (tt)
| from | to | rise ns | fall ns |
|---|---|---|---|
| A_T | Y_T | 0.1332 | 0.3183 |
| A_F | Y_T | 0.1265 | 0.2891 |
| B_T | Y_T | 0.1215 | 0.2521 |
| B_F | Y_T | 0.1295 | 0.2796 |
| A_T | Y_F | 0.1331 | 0.3182 |
| A_F | Y_F | 0.1264 | 0.2885 |
| B_T | Y_F | 0.1296 | 0.2795 |
| B_F | Y_F | 0.1214 | 0.2515 |

## Layout
`build/png/asdc_xor2_1.png` (made by `make datasheets`, not committed).
