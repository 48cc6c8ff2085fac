# asdd_xor2_1

ASDDL dual-rail XOR2, Y = A ^ B: per rail a dynamic node precharged by a series PMOS pair on one input's two rails (Y_T's on A, Y_F's on B), the BDD NMOS network (both rails of both inputs), an output inverter. Style `asdd` (paper: `../shared/seeds/000_9e0825e154f4d1fe.txt`).
Encoding: logic 0 = {T,F} = {0,1}, logic 1 = {1,0}, null = {0,0}; {1,1} is illegal.

## Function
| A | B | Y |
|---|---|---|
| 0 | 0 | 0 |
| 0 | 1 | 1 |
| 1 | 0 | 1 |
| 1 | 1 | 0 |

Dynamic (ASDDL): each output rail's node X is precharged by a series PMOS pair on one input's two rails (Y_T: A, Y_F: B; the pairs rotate over the inputs so that no input carries both: the paper notes the wiring load the pair inputs carry). A rail returns to null when its pair input does; while that input is valid and the NMOS network is off, X floats and keeps its charge, so a rail that evaluated holds when the other inputs return to null first. The BDD root of each rail is its pair input, kept unreduced, so the network is off whenever the pair input is null and never fights the precharge.
No keeper. Evaluated value held (every valid vector, after every other vector, extracted layout; window 150 ns, required 100 ns): tt 150.0 ns, ss 150.0 ns. Worst low-rail level (charge sharing, limit 0.1 VDD): tt 0.0018 VDD, ss 0.0026 VDD.

## Pins
inputs A_T, A_F, B_T, B_F; outputs Y_T, Y_F; supplies VDD, VSS.

## Size
13 sites (6.24 x 3.78 um); kit cells giving both rails: sg13g2_xor2_1 (8) + sg13g2_xnor2_1 (8) = 16 sites; ratio 0.81 (target <= 0.80).

## Timing and power (extracted layout; Liberty at input slew 0.12 ns, load 10 fF)
| corner | worst rise (evaluation) ns | worst fall (null) ns | rise/fall | kit pair worst ns | rise / kit | leakage pW (kit pair) | input cap fF (kit max) | functional worst rise / fall ns |
|---|---|---|---|---|---|---|---|---|
| tt 1.20 V 25 C | 0.1299 | 0.3656 | 0.36 | 0.1696 | 0.77 | 102.6 (379.6) | 6.35 (5.75) | 0.1370 / 0.3205 |
| ss 1.08 V 125 C | 0.1863 | 0.5730 | 0.33 | 0.2470 | 0.75 | 638.3 (1718.9) | 5.90 (5.31) | 0.1920 / 0.5102 |

Kit pair worst = the slowest edge of any arc of sg13g2_xor2_1 + sg13g2_xnor2_1 (single-rail cells evaluate on both edges). Functional = every valid vector from null, load 10 fF, slew 0.1 ns, 50 %-50 %. Liberty values (worst rise / fall, arcs): each the worst over the arc's sensitising states of the other inputs (valid, or still or already null). Input cap = Liberty's `capacitance`: the charge a pin draws over its own edge / VDD, the larger of its rise and fall, the largest over its arcs' states. Leakage = the mean over the input states of the VDD power in the DC state each transition reaches, storage nodes held at the rail they hold.

### Arcs (tt)
| from | to | rise ns | fall ns |
|---|---|---|---|
| A_T | Y_T | 0.1299 | 0.3656 |
| A_F | Y_T | 0.1268 | 0.3555 |
| B_T | Y_T | 0.1251 | - |
| B_F | Y_T | 0.1288 | - |
| A_T | Y_F | 0.1283 | - |
| A_F | Y_F | 0.1245 | - |
| B_T | Y_F | 0.1295 | 0.3636 |
| B_F | Y_F | 0.1262 | 0.3533 |

## Layout
`build/png/asdd_xor2_1.png` (made by `make datasheets`, not committed).
