# asdc_fasum_1

ASD-CMOS dual-rail full-adder sum, Y = A ^ B ^ C: two XOR2 stages in one cell (W = A ^ B inside, then Y = W ^ C), each asdc_xor2_1's networks and output inverters. Style `asdc` (paper: `../shared/seeds/000_9e0825e154f4d1fe.txt`).
Encoding: logic 0 = {T,F} = {0,1}, logic 1 = {1,0}, null = {0,0}; {1,1} is illegal.

## Function
| A | B | C | Y |
|---|---|---|---|
| 0 | 0 | 0 | 0 |
| 0 | 0 | 1 | 1 |
| 0 | 1 | 0 | 1 |
| 0 | 1 | 1 | 0 |
| 1 | 0 | 0 | 1 |
| 1 | 0 | 1 | 0 |
| 1 | 1 | 0 | 0 |
| 1 | 1 | 1 | 1 |

All of A, B, C null gives every output null. The output rails rise only on evaluation.

## Pins
inputs A_T, A_F, B_T, B_F, C_T, C_F; outputs Y_T, Y_F; supplies VDD, VSS.

## Size
31 sites (14.88 x 3.78 um); kit cells giving both rails: sg13g2_xnor2_1 (8) + sg13g2_xnor2_1 (8) + sg13g2_xor2_1 (8) + sg13g2_xnor2_1 (8) = 32 sites; ratio 0.97 (target <= 0.80).

## Timing and power (extracted layout; Liberty at input slew 0.12 ns, load 10 fF)
| corner | worst rise (evaluation) ns | worst fall (null) ns | rise/fall | kit pair worst ns | rise / kit | leakage pW (kit pair) | input cap fF (kit max) | functional worst rise / fall ns |
|---|---|---|---|---|---|---|---|---|
| tt 1.20 V 25 C | 0.2297 | 0.6019 | 0.38 | 0.1696 | 1.35 | 397.1 (769.1) | 7.25 (5.75) | 0.2304 / 0.2725 |
| ss 1.08 V 125 C | 0.3433 | 0.9514 | 0.36 | 0.2470 | 1.39 | 2012.5 (3433.3) | 6.92 (5.31) | 0.3401 / 0.4249 |

Kit pair worst = the slowest edge of any arc of sg13g2_xnor2_1 + sg13g2_xnor2_1 + sg13g2_xor2_1 + sg13g2_xnor2_1 (single-rail cells evaluate on both edges). Functional = every valid vector from null, load 10 fF, slew 0.1 ns, 50 %-50 %. Liberty values (worst rise / fall, arcs): each the worst over the arc's sensitising states of the other inputs (valid, or still or already null). Input cap = Liberty's `capacitance`: the charge a pin draws over its own edge / VDD, the larger of its rise and fall, the largest over its arcs' states. Leakage = the mean over the input states of the VDD power in the DC state each transition reaches, storage nodes held at the rail they hold.

### Arcs (tt)
| from | to | rise ns | fall ns |
|---|---|---|---|
| A_T | Y_T | 0.2297 | 0.6019 |
| A_F | Y_T | 0.2230 | 0.5725 |
| B_T | Y_T | 0.2180 | 0.5354 |
| B_F | Y_T | 0.2261 | 0.5631 |
| C_T | Y_T | 0.1230 | 0.2552 |
| C_F | Y_T | 0.1311 | 0.2836 |
| A_T | Y_F | 0.2277 | 0.5960 |
| A_F | Y_F | 0.2210 | 0.5666 |
| B_T | Y_F | 0.2161 | 0.5295 |
| B_F | Y_F | 0.2241 | 0.5573 |
| C_T | Y_F | 0.1289 | 0.2777 |
| C_F | Y_F | 0.1208 | 0.2500 |

## Layout
`build/png/asdc_fasum_1.png` (made by `make datasheets`, not committed).
