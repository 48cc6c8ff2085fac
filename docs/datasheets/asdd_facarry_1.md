# asdd_facarry_1

ASDDL dual-rail full-adder carry, Y = majority(A, B, C): per rail a dynamic node precharged by a series PMOS pair on one input's two rails (Y_T's on A, Y_F's on B; C carries none), the BDD NMOS network, an output inverter. Style `asdd` (paper: `../shared/seeds/000_9e0825e154f4d1fe.txt`).
Encoding: logic 0 = {T,F} = {0,1}, logic 1 = {1,0}, null = {0,0}; {1,1} is illegal.

## Function
| A | B | C | Y |
|---|---|---|---|
| 0 | 0 | 0 | 0 |
| 0 | 0 | 1 | 0 |
| 0 | 1 | 0 | 0 |
| 0 | 1 | 1 | 1 |
| 1 | 0 | 0 | 0 |
| 1 | 0 | 1 | 1 |
| 1 | 1 | 0 | 1 |
| 1 | 1 | 1 | 1 |

Dynamic (ASDDL): each output rail's node X is precharged by a series PMOS pair on one input's two rails (Y_T: A, Y_F: B; the pairs rotate over the inputs so that no input carries both: the paper notes the wiring load the pair inputs carry). A rail returns to null when its pair input does; while that input is valid and the NMOS network is off, X floats and keeps its charge, so a rail that evaluated holds when the other inputs return to null first. The BDD root of each rail is its pair input, kept unreduced, so the network is off whenever the pair input is null and never fights the precharge.
No keeper. Evaluated value held (every valid vector, after every other vector, extracted layout; window 150 ns, required 100 ns): tt 150.0 ns, ss 150.0 ns. Worst low-rail level (charge sharing, limit 0.1 VDD): tt 0.0125 VDD, ss 0.0161 VDD.

## Pins
inputs A_T, A_F, B_T, B_F, C_T, C_F; outputs Y_T, Y_F; supplies VDD, VSS.

## Size
19 sites (9.12 x 3.78 um); kit cells giving both rails: sg13g2_nand2_1 (4) + sg13g2_nand2_1 (4) + sg13g2_o21ai_1 (5) + sg13g2_a21o_1 (7) + sg13g2_o21ai_1 (5) = 25 sites; ratio 0.76 (target <= 0.80).

## Timing and power (extracted layout; Liberty at input slew 0.12 ns, load 10 fF)
| corner | worst rise (evaluation) ns | worst fall (null) ns | rise/fall | kit pair worst ns | rise / kit | leakage pW (kit pair) | input cap fF (kit max) | functional worst rise / fall ns |
|---|---|---|---|---|---|---|---|---|
| tt 1.20 V 25 C | 0.1793 | 0.5364 | 0.33 | 0.1666 | 1.08 | 96.8 (574.1) | 7.80 (3.37) | 0.2039 / 0.4125 |
| ss 1.08 V 125 C | 0.2665 | 0.8444 | 0.32 | 0.2399 | 1.11 | 603.8 (2269.2) | 7.31 (3.14) | 0.3022 / 0.6685 |

Kit pair worst = the slowest edge of any arc of sg13g2_nand2_1 + sg13g2_nand2_1 + sg13g2_o21ai_1 + sg13g2_a21o_1 + sg13g2_o21ai_1 (single-rail cells evaluate on both edges). Functional = every valid vector from null, load 10 fF, slew 0.1 ns, 50 %-50 %. Liberty values (worst rise / fall, arcs): each the worst over the arc's sensitising states of the other inputs (valid, or still or already null). Input cap = Liberty's `capacitance`: the charge a pin draws over its own edge / VDD, the larger of its rise and fall, the largest over its arcs' states. Leakage = the mean over the input states of the VDD power in the DC state each transition reaches, storage nodes held at the rail they hold.

### Arcs (tt)
| from | to | rise ns | fall ns |
|---|---|---|---|
| A_T | Y_T | 0.1456 | 0.5310 |
| A_F | Y_T | 0.1699 | 0.5265 |
| B_T | Y_T | 0.1746 | - |
| C_T | Y_T | 0.1679 | - |
| A_F | Y_F | 0.1793 | - |
| B_T | Y_F | 0.1741 | 0.5364 |
| B_F | Y_F | 0.1449 | 0.5330 |
| C_F | Y_F | 0.1725 | - |

## Layout
`build/png/asdd_facarry_1.png` (made by `make datasheets`, not committed).
