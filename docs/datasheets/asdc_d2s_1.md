# asdc_d2s_1

ASD-CMOS dual-rail to single-rail converter: Y = A_T (the value while V = 1), V = A_T | A_F (valid / completion; 0 at null). Style `asdc` (paper: `../shared/seeds/000_9e0825e154f4d1fe.txt`).
Encoding: logic 0 = {T,F} = {0,1}, logic 1 = {1,0}, null = {0,0}; {1,1} is illegal.

## Function
| A | Y | V |
|---|---|---|
| 0 | 0 | 1 |
| 1 | 1 | 1 |

Y, V are single-rail: A null gives Y = V = 0; V = 1 marks a valid input (completion), and Y is the value while V = 1. They rise only on evaluation.

## Pins
inputs A_T, A_F; outputs Y, V; supplies VDD, VSS.

## Size
9 sites (4.32 x 3.78 um); kit cells giving both rails: sg13g2_buf_1 (4) + sg13g2_or2_1 (5) = 9 sites; ratio 1.00 (target <= 0.80).

## Timing and power (extracted layout; Liberty at input slew 0.12 ns, load 10 fF)
| corner | worst rise (evaluation) ns | worst fall (null) ns | rise/fall | kit pair worst ns | rise / kit | leakage pW (kit pair) | input cap fF (kit max) | functional worst rise / fall ns |
|---|---|---|---|---|---|---|---|---|
| tt 1.20 V 25 C | 0.1066 | 0.2861 | 0.37 | 0.1548 | 0.69 | 137.4 (225.2) | 5.88 (2.47) | 0.1010 / 0.2790 |
| ss 1.08 V 125 C | 0.1513 | 0.4466 | 0.34 | 0.2264 | 0.67 | 782.4 (1054.4) | 5.56 (2.31) | 0.1433 / 0.4384 |

Kit pair worst = the slowest edge of any arc of sg13g2_buf_1 + sg13g2_or2_1 (single-rail cells evaluate on both edges). Functional = every valid vector from null, load 10 fF, slew 0.1 ns, 50 %-50 %. Liberty values (worst rise / fall, arcs): each the worst over the arc's sensitising states of the other inputs (valid, or still or already null). Input cap = Liberty's `capacitance`: the charge a pin draws over its own edge / VDD, the larger of its rise and fall, the largest over its arcs' states. Leakage = the mean over the input states of the VDD power in the DC state each transition reaches, storage nodes held at the rail they hold.

### Arcs (tt)
| from | to | rise ns | fall ns |
|---|---|---|---|
| A_T | Y | 0.0999 | 0.1908 |
| A_T | V | 0.1066 | 0.2861 |
| A_F | V | 0.1042 | 0.2824 |

## Layout
`build/png/asdc_d2s_1.png` (made by `make datasheets`, not committed).
