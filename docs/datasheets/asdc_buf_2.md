# asdc_buf_2

ASD-CMOS dual-rail buffer, drive 2 (output inverters of two fingers). Style `asdc` (paper: `../shared/seeds/000_9e0825e154f4d1fe.txt`).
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
8 sites (3.84 x 3.78 um); kit cells giving both rails: sg13g2_buf_2 (5) + sg13g2_buf_2 (5) = 10 sites; ratio 0.80 (target <= 0.80).

## Timing and power (extracted layout; Liberty at input slew 0.12 ns, load 10 fF)
| corner | worst rise (evaluation) ns | worst fall (null) ns | rise/fall | kit pair worst ns | rise / kit | leakage pW (kit pair) | input cap fF (kit max) | functional worst rise / fall ns |
|---|---|---|---|---|---|---|---|---|
| tt 1.20 V 25 C | 0.0934 | 0.2030 | 0.46 | 0.1170 | 0.80 | 234.4 (363.1) | 3.19 (2.62) | 0.0871 / 0.1926 |
| ss 1.08 V 125 C | 0.1286 | 0.2967 | 0.43 | 0.1615 | 0.80 | 1388.6 (1764.7) | 3.04 (2.45) | 0.1199 / 0.2861 |

Kit pair worst = the slowest edge of any arc of sg13g2_buf_2 + sg13g2_buf_2 (single-rail cells evaluate on both edges). Functional = every valid vector from null, load 10 fF, slew 0.1 ns, 50 %-50 %. Liberty values (worst rise / fall, arcs): each the worst over the arc's sensitising states of the other inputs (valid, or still or already null). Input cap = Liberty's `capacitance`: the charge a pin draws over its own edge / VDD, the larger of its rise and fall, the largest over its arcs' states. Leakage = the mean over the input states of the VDD power in the DC state each transition reaches, storage nodes held at the rail they hold.

### Arcs (tt)
| from | to | rise ns | fall ns |
|---|---|---|---|
| A_T | Y_T | 0.0934 | 0.2030 |
| A_F | Y_F | 0.0934 | 0.2028 |

## Layout
`build/png/asdc_buf_2.png` (made by `make datasheets`, not committed).
