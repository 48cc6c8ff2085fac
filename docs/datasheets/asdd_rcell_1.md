# asdd_rcell_1

ASDDL R cell (null injector): Y = A while RESET = 0, Y = null while RESET = 1 (per rail a dynamic node precharged by a series PMOS pair on A's two rails, the A rail's NMOS, and the output NOR2 with RESET). Style `asdd` (paper: `../shared/seeds/000_9e0825e154f4d1fe.txt`).
Encoding: logic 0 = {T,F} = {0,1}, logic 1 = {1,0}, null = {0,0}; {1,1} is illegal.

## Function
| A | Y |
|---|---|
| 0 | 0 |
| 1 | 1 |

Dynamic (ASDDL): each output rail's node X is precharged by a series PMOS pair on one input's two rails (Y_T: A, Y_F: A; one input: it carries both pairs). A rail returns to null when its pair input does; while that input is valid and the NMOS network is off, X floats and keeps its charge, so the rail whose NMOS is off stays at its precharge. The BDD root of each rail is its pair input, kept unreduced, so the network is off whenever the pair input is null and never fights the precharge.
No keeper. Evaluated value held (every valid vector, after every other vector, extracted layout; window 150 ns, required 100 ns): tt 150.0 ns, ss 150.0 ns (the window's length: no loss within it). Worst low-rail level (charge sharing, limit 0.1 VDD): tt 0.0018 VDD, ss 0.0024 VDD.
RESET = 1 gives every output null whatever the inputs hold; RESET = 0 passes the function. RESET rising (inputs valid) -> output null, measured on the extracted layout (stated limit 0.5 ns): tt 0.1103 ns, ss 0.1562 ns.

## Pins
inputs A_T, A_F, RESET; outputs Y_T, Y_F; supplies VDD, VSS.

## Size
12 sites (5.76 x 3.78 um); kit cells giving both rails: sg13g2_nor2b_1 (5) + sg13g2_nor2b_1 (5) = 10 sites; ratio 1.20 (target <= 0.80).

## Timing and power (extracted layout; Liberty at input slew 0.12 ns, load 10 fF)
| corner | worst rise (evaluation) ns | worst fall (null) ns | rise/fall | kit pair worst ns | rise / kit | leakage pW (kit pair) | input cap fF (kit max) | functional worst rise / fall ns |
|---|---|---|---|---|---|---|---|---|
| tt 1.20 V 25 C | 0.1523 | 0.2707 | 0.56 | 0.1648 | 0.92 | 122.9 (260.5) | 5.68 (2.92) | 0.1474 / 0.2648 |
| ss 1.08 V 125 C | 0.2266 | 0.4212 | 0.54 | 0.2415 | 0.94 | 801.7 (1268.3) | 5.53 (2.76) | 0.2191 / 0.4151 |

Kit pair worst = the slowest edge of any arc of sg13g2_nor2b_1 + sg13g2_nor2b_1 (single-rail cells evaluate on both edges). Functional = every valid vector from null, load 10 fF, slew 0.1 ns, 50 %-50 %. Liberty values (worst rise / fall, arcs): each the worst over the arc's sensitising states of the other inputs (valid, or still or already null). Input cap = Liberty's `capacitance`: the charge a pin draws over its own edge / VDD, the larger of its rise and fall, the largest over its arcs' states. Leakage = the mean over the input states of the VDD power in the DC state each transition reaches, storage nodes held at the rail they hold.

### Arcs (tt)
| from | to | rise ns | fall ns |
|---|---|---|---|
| A_T | Y_T | 0.1523 | 0.2707 |
| RESET | Y_T | 0.1464 | 0.1198 |
| A_F | Y_F | 0.1505 | 0.2673 |
| RESET | Y_F | 0.1458 | 0.1194 |

## Layout
`build/png/asdd_rcell_1.png` (made by `make datasheets`, not committed).
