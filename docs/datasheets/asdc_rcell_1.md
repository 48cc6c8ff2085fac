# asdc_rcell_1

ASD-CMOS R cell (null injector): Y = A while RESET = 0, Y = null while RESET = 1 (each rail's output inverter is a NOR2 with RESET). Style `asdc` (paper: `../shared/seeds/000_9e0825e154f4d1fe.txt`).
Encoding: logic 0 = {T,F} = {0,1}, logic 1 = {1,0}, null = {0,0}; {1,1} is illegal.

## Function
| A | Y |
|---|---|
| 0 | 0 |
| 1 | 1 |

All of A null gives every output null. The output rails rise only on evaluation.
RESET = 1 gives every output null whatever the inputs hold; RESET = 0 passes the function. RESET rising (inputs valid) -> output null, measured on the extracted layout (stated limit 0.5 ns): tt 0.1101 ns, ss 0.1561 ns.

## Pins
inputs A_T, A_F, RESET; outputs Y_T, Y_F; supplies VDD, VSS.

## Size
10 sites (4.80 x 3.78 um); kit cells giving both rails: sg13g2_nor2b_1 (5) + sg13g2_nor2b_1 (5) = 10 sites; ratio 1.00 (target <= 0.80).

## Timing and power (extracted layout; Liberty at input slew 0.12 ns, load 10 fF)
| corner | worst rise (evaluation) ns | worst fall (null) ns | rise/fall | kit pair worst ns | rise / kit | leakage pW (kit pair) | input cap fF (kit max) | functional worst rise / fall ns |
|---|---|---|---|---|---|---|---|---|
| tt 1.20 V 25 C | 0.1485 | 0.1934 | 0.77 | 0.1648 | 0.90 | 151.1 (260.5) | 5.07 (2.92) | 0.1442 / 0.1836 |
| ss 1.08 V 125 C | 0.2223 | 0.2840 | 0.78 | 0.2415 | 0.92 | 919.4 (1268.3) | 4.75 (2.76) | 0.2156 / 0.2733 |

Kit pair worst = the slowest edge of any arc of sg13g2_nor2b_1 + sg13g2_nor2b_1 (single-rail cells evaluate on both edges). Functional = every valid vector from null, load 10 fF, slew 0.1 ns, 50 %-50 %. Liberty values (worst rise / fall, arcs): each the worst over the arc's sensitising states of the other inputs (valid, or still or already null). Input cap = Liberty's `capacitance`: the charge a pin draws over its own edge / VDD, the larger of its rise and fall, the largest over its arcs' states. Leakage = the mean over the input states of the VDD power in the DC state each transition reaches, storage nodes held at the rail they hold.

### Arcs (tt)
| from | to | rise ns | fall ns |
|---|---|---|---|
| A_T | Y_T | 0.1479 | 0.1930 |
| RESET | Y_T | 0.1450 | 0.1189 |
| A_F | Y_F | 0.1485 | 0.1934 |
| RESET | Y_F | 0.1462 | 0.1197 |

## Layout
`build/png/asdc_rcell_1.png` (made by `make datasheets`, not committed).
