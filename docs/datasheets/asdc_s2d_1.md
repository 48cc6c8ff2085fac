# asdc_s2d_1

ASD-CMOS single-rail to dual-rail converter: RESET = 1 gives null, RESET = 0 gives Y = {A, !A} (an inverter and two NOR2 with RESET, as the R cell's output stage). Style `asdc` (paper: `../shared/seeds/000_9e0825e154f4d1fe.txt`).
Encoding: logic 0 = {T,F} = {0,1}, logic 1 = {1,0}, null = {0,0}; {1,1} is illegal.

## Function
| A | Y |
|---|---|
| 0 | 0 |
| 1 | 1 |

A is single-rail (never null): set it while RESET = 1 and hold it while RESET = 0. RESET falling evaluates (the output rail the table gives rises), RESET rising returns the output to null: both of its edges are RESET's.
RESET = 1 gives every output null whatever the inputs hold; RESET = 0 passes the function. RESET rising (inputs valid) -> output null, measured on the extracted layout (stated limit 0.5 ns): tt 0.1699 ns, ss 0.2551 ns.

## Pins
inputs A, RESET; outputs Y_T, Y_F; supplies VDD, VSS.

## Size
11 sites (5.28 x 3.78 um); kit cells giving both rails: sg13g2_nor2b_1 (5) + sg13g2_nor2_1 (4) = 9 sites; ratio 1.22 (target <= 0.80).

## Timing and power (extracted layout; Liberty at input slew 0.12 ns, load 10 fF)
| corner | worst rise (evaluation) ns | worst fall (null) ns | rise/fall | kit pair worst ns | rise / kit | leakage pW (kit pair) | input cap fF (kit max) | functional worst rise / fall ns |
|---|---|---|---|---|---|---|---|---|
| tt 1.20 V 25 C | 0.1508 | 0.1812 | 0.83 | 0.1648 | 0.91 | 148.5 (213.2) | 10.05 (3.04) | 0.1165 / 0.1699 |
| ss 1.08 V 125 C | 0.2168 | 0.2679 | 0.81 | 0.2415 | 0.90 | 916.0 (1043.1) | 9.39 (2.84) | 0.1691 / 0.2551 |

Kit pair worst = the slowest edge of any arc of sg13g2_nor2b_1 + sg13g2_nor2_1 (single-rail cells evaluate on both edges). Functional = every valid vector from null, load 10 fF, slew 0.1 ns, 50 %-50 %. Liberty values (worst rise / fall, arcs): each the worst over the arc's sensitising states of the other inputs (valid, or still or already null). Input cap = Liberty's `capacitance`: the charge a pin draws over its own edge / VDD, the larger of its rise and fall, the largest over its arcs' states. Leakage = the mean over the input states of the VDD power in the DC state each transition reaches, storage nodes held at the rail they hold.

### Arcs (tt)
| from | to | rise ns | fall ns |
|---|---|---|---|
| A | Y_T | 0.1508 | 0.1493 |
| RESET | Y_T | 0.1217 | 0.1812 |
| A | Y_F | 0.1214 | 0.1145 |
| RESET | Y_F | 0.1195 | 0.1805 |

## Layout
`build/png/asdc_s2d_1.png` (made by `make datasheets`, not committed).
