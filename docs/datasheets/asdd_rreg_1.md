# asdd_rreg_1

ASDDL RREG: RESET = 1 gives null; with RESET = 0, Y takes A's valid value and holds it while A returns to null, until RESET rises (per rail a dynamic latch: X precharged by a series PMOS pair on A's rail and Y's, pulled down by A's rail, holding its low on charge; Y = NOR(X, RESET)). Style `asdd` (paper: `../shared/seeds/000_9e0825e154f4d1fe.txt`).
Encoding: logic 0 = {T,F} = {0,1}, logic 1 = {1,0}, null = {0,0}; {1,1} is illegal.

## Function
| A | Y |
|---|---|
| 0 | 0 |
| 1 | 1 |

The table is the value Y takes when A turns valid with RESET = 0; Y then holds it while A returns to null, until RESET rises. RESET = 1 gives null. RESET rising -> output null, measured on the extracted layout (stated limit 0.5 ns): tt 0.1409 ns, ss 0.2053 ns. Worst fall = that RESET-driven null edge. RESET falling while A is still valid re-evaluates: the output rail the table gives rises again (the RESET row's rise in the arcs table below). Liberty times the RREG as the stage it is while evaluating (A -> Y: rise only; RESET -> Y: negative unate, both edges; no latch group), so plain STA runs paths through it; its hold while A is null is in the Verilog model.
Dynamic latch (ASDDL): per rail the latch node X is precharged by a series PMOS pair on the input's rail and the output's (it charges only once both are low, after RESET cleared the output), pulled down by the input's rail; there is no hold NMOS: while the output holds and the input is null, X floats low and keeps its charge. The ASDDL pair on the input's two rails is not used: it would precharge X whenever the input returns to null, exactly when the RREG must hold. No keeper. Value held while the input is null (extracted layout; window 150 ns, required 100 ns): tt 150.0 ns, ss 150.0 ns (the window's length: no loss within it). Worst low-rail level (charge sharing, limit 0.1 VDD): tt 0.0156 VDD, ss 0.0210 VDD.

## Pins
inputs A_T, A_F, RESET; outputs Y_T, Y_F; supplies VDD, VSS.

## Size
15 sites (7.20 x 3.78 um); kit cells giving both rails: sg13g2_dlhrq_1 (15) + sg13g2_dlhrq_1 (15) = 30 sites; ratio 0.50 (target <= 0.80).

## Timing and power (extracted layout; Liberty at input slew 0.12 ns, load 10 fF)
| corner | worst rise (evaluation) ns | worst fall (null) ns | rise/fall | kit pair worst ns | rise / kit | leakage pW (kit pair) | input cap fF (kit max) | functional worst rise / fall ns |
|---|---|---|---|---|---|---|---|---|
| tt 1.20 V 25 C | 0.1315 | 0.1529 | 0.86 | 0.2560 | 0.51 | 156.4 (794.4) | 10.47 (2.95) | 0.1268 / 0.1409 |
| ss 1.08 V 125 C | 0.1939 | 0.2187 | 0.89 | 0.3845 | 0.50 | 984.9 (3674.4) | 10.19 (2.72) | 0.1867 / 0.2053 |

Kit pair worst = the slowest edge of any arc of sg13g2_dlhrq_1 + sg13g2_dlhrq_1 (single-rail cells evaluate on both edges). Functional = every valid vector from null, load 10 fF, slew 0.1 ns, 50 %-50 %. Liberty values (worst rise / fall, arcs): each the worst over the arc's sensitising states of the other inputs (valid, or still or already null). Input cap = Liberty's `capacitance`: the charge a pin draws over its own edge / VDD, the larger of its rise and fall, the largest over its arcs' states. Leakage = the mean over the input states of the VDD power in the DC state each transition reaches, storage nodes held at the rail they hold.

### Arcs (tt)
| from | to | rise ns | fall ns |
|---|---|---|---|
| A_T | Y_T | 0.1314 | - |
| RESET | Y_T | 0.1244 | 0.1526 |
| A_F | Y_F | 0.1315 | - |
| RESET | Y_F | 0.1247 | 0.1529 |

## Layout
`build/png/asdd_rreg_1.png` (made by `make datasheets`, not committed).
