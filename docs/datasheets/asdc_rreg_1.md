# asdc_rreg_1

ASD-CMOS RREG: RESET = 1 gives null; with RESET = 0, Y takes A's valid value and holds it while A returns to null, until RESET rises (per rail an SR latch: X = NOR(A, Y), Y = NOR(X, RESET)). Style `asdc` (paper: `../shared/seeds/000_9e0825e154f4d1fe.txt`).
Encoding: logic 0 = {T,F} = {0,1}, logic 1 = {1,0}, null = {0,0}; {1,1} is illegal.

## Function
| A | Y |
|---|---|
| 0 | 0 |
| 1 | 1 |

The table is the value Y takes when A turns valid with RESET = 0; Y then holds it while A returns to null, until RESET rises. RESET = 1 gives null. RESET rising -> output null, measured on the extracted layout (stated limit 0.5 ns): tt 0.1459 ns, ss 0.2121 ns. Worst fall = that RESET-driven null edge. RESET falling while A is still valid re-evaluates: the output rail the table gives rises again (the RESET row's rise in the arcs table below). Liberty times the RREG as the stage it is while evaluating (A -> Y: rise only; RESET -> Y: negative unate, both edges; no latch group), so plain STA runs paths through it; its hold while A is null is in the Verilog model.

## Pins
inputs A_T, A_F, RESET; outputs Y_T, Y_F; supplies VDD, VSS.

## Size
15 sites (7.20 x 3.78 um); kit cells giving both rails: sg13g2_dlhrq_1 (15) + sg13g2_dlhrq_1 (15) = 30 sites; ratio 0.50 (target <= 0.80).

## Timing and power (extracted layout; Liberty at input slew 0.12 ns, load 10 fF)
| corner | worst rise (evaluation) ns | worst fall (null) ns | rise/fall | kit pair worst ns | rise / kit | leakage pW (kit pair) | input cap fF (kit max) | functional worst rise / fall ns |
|---|---|---|---|---|---|---|---|---|
| tt 1.20 V 25 C | 0.1376 | 0.1578 | 0.87 | 0.2560 | 0.54 | 166.3 (794.4) | 10.60 (2.95) | 0.1328 / 0.1459 |
| ss 1.08 V 125 C | 0.2027 | 0.2256 | 0.90 | 0.3845 | 0.53 | 1029.9 (3674.4) | 9.91 (2.72) | 0.1953 / 0.2121 |

Kit pair worst = the slowest edge of any arc of sg13g2_dlhrq_1 + sg13g2_dlhrq_1 (single-rail cells evaluate on both edges). Functional = every valid vector from null, load 10 fF, slew 0.1 ns, 50 %-50 %. Liberty values (worst rise / fall, arcs): each the worst over the arc's sensitising states of the other inputs (valid, or still or already null). Input cap = Liberty's `capacitance`: the charge a pin draws over its own edge / VDD, the larger of its rise and fall, the largest over its arcs' states. Leakage = the mean over the input states of the VDD power in the DC state each transition reaches, storage nodes held at the rail they hold.

### Arcs (tt)
| from | to | rise ns | fall ns |
|---|---|---|---|
| A_T | Y_T | 0.1375 | - |
| RESET | Y_T | 0.1282 | 0.1576 |
| A_F | Y_F | 0.1376 | - |
| RESET | Y_F | 0.1284 | 0.1578 |

## Layout
`build/png/asdc_rreg_1.png` (made by `make datasheets`, not committed).
