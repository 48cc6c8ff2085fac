# asdc_facarry_1

ASD-CMOS dual-rail full-adder carry, Y = majority(A, B, C) (each rail uses only its own rail's inputs: majority is unate). Style `asdc` (paper: `../shared/seeds/000_9e0825e154f4d1fe.txt`).
Encoding: logic 0 = {T,F} = {0,1}, logic 1 = {1,0}, null = {0,0}; {1,1} is illegal.

## Function
| A | B | C | Y |
|---|---|---|---|
| 0 | 0 | 0 | 0 |
| 0 | 0 | 1 | 0 |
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
17 sites (8.16 x 3.78 um); kit cells giving both rails: sg13g2_nand2_1 (4) + sg13g2_nand2_1 (4) + sg13g2_o21ai_1 (5) + sg13g2_a21o_1 (7) + sg13g2_o21ai_1 (5) = 25 sites; ratio 0.68 (target <= 0.80).

## Timing and power (extracted layout; Liberty at input slew 0.12 ns, load 10 fF)
| corner | worst rise (evaluation) ns | worst fall (null) ns | rise/fall | kit pair worst ns | rise / kit | leakage pW (kit pair) | input cap fF (kit max) | functional worst rise / fall ns |
|---|---|---|---|---|---|---|---|---|
| tt 1.20 V 25 C | 0.1561 | 0.4969 | 0.31 | 0.1666 | 0.94 | 166.0 (574.1) | 6.12 (3.37) | 0.1582 / 0.2848 |
| ss 1.08 V 125 C | 0.2287 | 0.7902 | 0.29 | 0.2399 | 0.95 | 948.6 (2269.2) | 5.57 (3.14) | 0.2275 / 0.4482 |

Kit pair worst = the slowest edge of any arc of sg13g2_nand2_1 + sg13g2_nand2_1 + sg13g2_o21ai_1 + sg13g2_a21o_1 + sg13g2_o21ai_1 (single-rail cells evaluate on both edges). Functional = every valid vector from null, load 10 fF, slew 0.1 ns, 50 %-50 %. Liberty values (worst rise / fall, arcs): each the worst over the arc's sensitising states of the other inputs (valid, or still or already null). Input cap = Liberty's `capacitance`: the charge a pin draws over its own edge / VDD, the larger of its rise and fall, the largest over its arcs' states. Leakage = the mean over the input states of the VDD power in the DC state each transition reaches, storage nodes held at the rail they hold.

### Arcs (tt)
| from | to | rise ns | fall ns |
|---|---|---|---|
| A_T | Y_T | 0.1526 | 0.4803 |
| B_T | Y_T | 0.1558 | 0.4961 |
| C_T | Y_T | 0.1533 | 0.4654 |
| A_F | Y_F | 0.1529 | 0.4812 |
| B_F | Y_F | 0.1561 | 0.4969 |
| C_F | Y_F | 0.1536 | 0.4663 |

## Layout
`build/png/asdc_facarry_1.png` (made by `make datasheets`, not committed).
