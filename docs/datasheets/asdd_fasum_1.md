# asdd_fasum_1

ASDDL dual-rail full-adder sum, Y = A ^ B ^ C: two XOR2 stages in one cell (W = A ^ B inside, then Y = W ^ C), each asdd_xor2_1's networks, precharge pairs and output inverters (W_T's pair on A, W_F's on B, Y_T's on W, Y_F's on C). Style `asdd` (paper: `../shared/seeds/000_9e0825e154f4d1fe.txt`).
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

Dynamic (ASDDL), 2 stages in series inside the cell, each an asdd_xor2_1 (its precharge pairs rotating over the stage's own inputs: stage W = A ^ B: W_T: A, W_F: B; stage Y = W ^ C: Y_T: W, Y_F: C). An inner stage's output is a rail pair inside the cell. A rail returns to null when its pair input does; paired on the inner stage's output, it does when that output does, which depends on its value (Y_T by A or B, Y_F by C: the Liberty fall tables are over the side states in which it does). While a rail's pair input is valid and its NMOS network is off, its node X floats and keeps its charge.
No keeper. Evaluated value held (every valid vector, after every other vector, extracted layout; window 150 ns, required 100 ns): tt 150.0 ns, ss 150.0 ns. Worst low-rail level (charge sharing, limit 0.1 VDD): tt 0.0026 VDD, ss 0.0034 VDD.

## Pins
inputs A_T, A_F, B_T, B_F, C_T, C_F; outputs Y_T, Y_F; supplies VDD, VSS.

## Size
25 sites (12.00 x 3.78 um); kit cells giving both rails: sg13g2_xnor2_1 (8) + sg13g2_xnor2_1 (8) + sg13g2_xor2_1 (8) + sg13g2_xnor2_1 (8) = 32 sites; ratio 0.78 (target <= 0.80).

## Timing and power (extracted layout; Liberty at input slew 0.12 ns, load 10 fF)
| corner | worst rise (evaluation) ns | worst fall (null) ns | rise/fall | kit pair worst ns | rise / kit | leakage pW (kit pair) | input cap fF (kit max) | functional worst rise / fall ns |
|---|---|---|---|---|---|---|---|---|
| tt 1.20 V 25 C | 0.2158 | 0.6832 | 0.32 | 0.1696 | 1.27 | 235.2 (769.1) | 7.30 (5.75) | 0.2249 / 0.5883 |
| ss 1.08 V 125 C | 0.3228 | 1.0902 | 0.30 | 0.2470 | 1.31 | 1219.1 (3433.3) | 6.83 (5.31) | 0.3330 / 0.9540 |

Kit pair worst = the slowest edge of any arc of sg13g2_xnor2_1 + sg13g2_xnor2_1 + sg13g2_xor2_1 + sg13g2_xnor2_1 (single-rail cells evaluate on both edges). Functional = every valid vector from null, load 10 fF, slew 0.1 ns, 50 %-50 %. Liberty values (worst rise / fall, arcs): each the worst over the arc's sensitising states of the other inputs (valid, or still or already null). Input cap = Liberty's `capacitance`: the charge a pin draws over its own edge / VDD, the larger of its rise and fall, the largest over its arcs' states. Leakage = the mean over the input states of the VDD power in the DC state each transition reaches, storage nodes held at the rail they hold.

### Arcs (tt)
| from | to | rise ns | fall ns |
|---|---|---|---|
| A_T | Y_T | 0.2157 | 0.6832 |
| A_F | Y_T | 0.2121 | 0.6714 |
| B_T | Y_T | 0.2152 | 0.6806 |
| B_F | Y_T | 0.2144 | 0.6690 |
| C_T | Y_T | 0.1275 | - |
| C_F | Y_T | 0.1298 | - |
| A_T | Y_F | 0.2158 | - |
| A_F | Y_F | 0.2122 | - |
| B_T | Y_F | 0.2153 | - |
| B_F | Y_F | 0.2145 | - |
| C_T | Y_F | 0.1311 | 0.3649 |
| C_F | Y_F | 0.1294 | 0.3612 |

## Layout
`build/png/asdd_fasum_1.png` (made by `make datasheets`, not committed).
