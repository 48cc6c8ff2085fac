# asdd_ao21_1

ASDDL dual-rail AND-OR21, Y = (A & B) | C: per rail a dynamic node precharged by a series PMOS pair on one input's two rails (Y_T's on A, Y_F's on C; B carries none), the BDD NMOS network, an output inverter. Style `asdd` (paper: `../shared/seeds/000_9e0825e154f4d1fe.txt`).
Encoding: logic 0 = {T,F} = {0,1}, logic 1 = {1,0}, null = {0,0}; {1,1} is illegal.

## Function
| A | B | C | Y |
|---|---|---|---|
| 0 | 0 | 0 | 0 |
| 0 | 0 | 1 | 1 |
| 0 | 1 | 0 | 0 |
| 0 | 1 | 1 | 1 |
| 1 | 0 | 0 | 0 |
| 1 | 0 | 1 | 1 |
| 1 | 1 | 0 | 1 |
| 1 | 1 | 1 | 1 |

Dynamic (ASDDL): each output rail's node X is precharged by a series PMOS pair on one input's two rails (Y_T: A, Y_F: C; the pairs rotate over the inputs so that no input carries both: the paper notes the wiring load the pair inputs carry). A rail returns to null when its pair input does; while that input is valid and the NMOS network is off, X floats and keeps its charge, so a rail that evaluated holds when the other inputs return to null first. The BDD root of each rail is its pair input, kept unreduced, so the network is off whenever the pair input is null and never fights the precharge.
No keeper. Evaluated value held (every valid vector, after every other vector, extracted layout; window 150 ns, required 100 ns): tt 150.0 ns, ss 150.0 ns. Worst low-rail level (charge sharing, limit 0.1 VDD): tt 0.0041 VDD, ss 0.0051 VDD.

## Pins
inputs A_T, A_F, B_T, B_F, C_T, C_F; outputs Y_T, Y_F; supplies VDD, VSS.

## Size
14 sites (6.72 x 3.78 um); kit cells giving both rails: sg13g2_a21o_1 (7) + sg13g2_a21oi_1 (5) = 12 sites; ratio 1.17 (target <= 0.80).

## Timing and power (extracted layout; Liberty at input slew 0.12 ns, load 10 fF)
| corner | worst rise (evaluation) ns | worst fall (null) ns | rise/fall | kit pair worst ns | rise / kit | leakage pW (kit pair) | input cap fF (kit max) | functional worst rise / fall ns |
|---|---|---|---|---|---|---|---|---|
| tt 1.20 V 25 C | 0.1458 | 0.4855 | 0.30 | 0.1647 | 0.89 | 96.8 (272.8) | 5.77 (3.05) | 0.1571 / 0.3821 |
| ss 1.08 V 125 C | 0.2092 | 0.7658 | 0.27 | 0.2399 | 0.87 | 598.7 (1089.2) | 5.32 (2.83) | 0.2253 / 0.6204 |

Kit pair worst = the slowest edge of any arc of sg13g2_a21o_1 + sg13g2_a21oi_1 (single-rail cells evaluate on both edges). Functional = every valid vector from null, load 10 fF, slew 0.1 ns, 50 %-50 %. Liberty values (worst rise / fall, arcs): each the worst over the arc's sensitising states of the other inputs (valid, or still or already null). Input cap = Liberty's `capacitance`: the charge a pin draws over its own edge / VDD, the larger of its rise and fall, the largest over its arcs' states. Leakage = the mean over the input states of the VDD power in the DC state each transition reaches, storage nodes held at the rail they hold.

### Arcs (tt)
| from | to | rise ns | fall ns |
|---|---|---|---|
| A_T | Y_T | 0.1451 | 0.4855 |
| A_F | Y_T | 0.1441 | 0.4784 |
| B_T | Y_T | 0.1342 | - |
| C_T | Y_T | 0.1458 | - |
| A_F | Y_F | 0.1244 | - |
| B_F | Y_F | 0.1237 | - |
| C_F | Y_F | 0.1293 | 0.3927 |

## Layout
`build/png/asdd_ao21_1.png` (made by `make datasheets`, not committed).
