# asdc_and2_2

ASD-CMOS dual-rail AND2, drive 2, sized for the evaluation edge: asdc_and2_1's networks with network NMOS of two fingers (1.35 um) and output PMOS of three (2.7 um); the output NMOS (the null edge) stays 0.4 um. Style `asdc` (paper: `../shared/seeds/000_9e0825e154f4d1fe.txt`).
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
17 sites (8.16 x 3.78 um); kit cells giving both rails: sg13g2_and2_2 (6) + sg13g2_or2_2 (6) = 12 sites; ratio 1.42 (target <= 0.80).

## Timing and power (extracted layout; Liberty at input slew 0.12 ns, load 10 fF)
| corner | worst rise (evaluation) ns | worst fall (null) ns | rise/fall | kit pair worst ns | rise / kit | leakage pW (kit pair) | input cap fF (kit max) | functional worst rise / fall ns |
|---|---|---|---|---|---|---|---|---|
| tt 1.20 V 25 C | 0.0997 | 0.4317 | 0.23 | 0.1740 | 0.57 | 292.6 (378.4) | 4.58 (2.55) | 0.1011 / 0.4454 |
| ss 1.08 V 125 C | 0.1397 | 0.6806 | 0.21 | 0.2518 | 0.55 | 1816.6 (1770.8) | 4.30 (2.39) | 0.1364 / 0.6998 |

Kit pair worst = the slowest edge of any arc of sg13g2_and2_2 + sg13g2_or2_2 (single-rail cells evaluate on both edges). Functional = every valid vector from null, load 10 fF, slew 0.1 ns, 50 %-50 %. Liberty values (worst rise / fall, arcs): each the worst over the arc's sensitising states of the other inputs (valid, or still or already null). Input cap = Liberty's `capacitance`: the charge a pin draws over its own edge / VDD, the larger of its rise and fall, the largest over its arcs' states. Leakage = the mean over the input states of the VDD power in the DC state each transition reaches, storage nodes held at the rail they hold.

### Arcs (tt)
| from | to | rise ns | fall ns |
|---|---|---|---|
| A_T | Y_T | 0.0997 | 0.3080 |
| B_T | Y_T | 0.0936 | 0.2704 |
| A_F | Y_F | 0.0848 | 0.4317 |
| B_F | Y_F | 0.0837 | 0.4280 |

## Layout
`build/png/asdc_and2_2.png` (made by `make datasheets`, not committed).
