# asdc_buf_1

ASD-CMOS dual-rail buffer (inverter with output rails swapped). Style `asdc` (paper: `../shared/seeds/000_9e0825e154f4d1fe.txt`).
Encoding: logic 0 = {T,F} = {0,1}, logic 1 = {1,0}, null = {0,0}; {1,1} is illegal.

## Function
| A | Y |
|---|---|
| 0 | 0 |
| 1 | 1 |

All of A null gives every output null. The output rails rise only on evaluation.

## Pins
inputs A_T, A_F; outputs Y_T, Y_F; supplies VDD, VSS.

## Size
7 sites (3.36 x 3.78 um); kit cells giving both rails: sg13g2_buf_1 (4) + sg13g2_buf_1 (4) = 8 sites; ratio 0.88 (target <= 0.80).

## Timing and power (extracted layout; Liberty at input slew 0.12 ns, load 10 fF)
| corner | worst rise (evaluation) ns | worst fall (null) ns | rise/fall | kit pair worst ns | rise / kit | leakage pW (kit pair) | input cap fF (kit max) | functional worst rise / fall ns |
|---|---|---|---|---|---|---|---|---|
| tt 1.20 V 25 C | 0.1007 | 0.1935 | 0.52 | 0.1160 | 0.87 | 141.9 (220.6) | 3.33 (2.26) | 0.0958 / 0.1836 |
| ss 1.08 V 125 C | 0.1446 | 0.2843 | 0.51 | 0.1654 | 0.87 | 840.8 (1063.4) | 3.24 (2.12) | 0.1375 / 0.2737 |

Kit pair worst = the slowest edge of any arc of sg13g2_buf_1 + sg13g2_buf_1 (single-rail cells evaluate on both edges). Functional = every valid vector from null, load 10 fF, slew 0.1 ns, 50 %-50 %. Liberty values (worst rise / fall, arcs): each the worst over the arc's sensitising states of the other inputs (valid, or still or already null). Input cap = Liberty's `capacitance`: the charge a pin draws over its own edge / VDD, the larger of its rise and fall, the largest over its arcs' states. Leakage = the mean over the input states of the VDD power in the DC state each transition reaches, storage nodes held at the rail they hold.

### Arcs (tt)
| from | to | rise ns | fall ns |
|---|---|---|---|
| A_T | Y_T | 0.1007 | 0.1935 |
| A_F | Y_F | 0.1002 | 0.1915 |

## Layout
`build/png/asdc_buf_1.png` (made by `make datasheets`, not committed).
