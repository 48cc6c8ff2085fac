# The chain bench: one logic level, ours against the kit's

Made by `make chain` at commit 458cbce in 433 s (corners tt, ss; one ngspice run per chain and corner, 2 at a time). Numbers: `build/chain/<corner>.json` (asdlib/chain/report.py), the per-stage delays included.

## The chain

7 stages of one cell, each its Magic extraction with R and C (`asdlib.signoff.pex.extract`: ours from `build/gds`, the kit's from its `sg13g2_stdcell` GDS into `build/pex/kit`), simulated with ngspice with the same header and model settings as the characterisation (`asdlib.char.ngspice.header`). The path input is the cell's first input (A_T / A_F of ours, A or A1 of a kit cell). Stage k's output (Y_T and Y_F of ours, the kit cell's output) drives stage k+1's path input, the path input of one side copy (the same cell, its other inputs held alike, its outputs open) and 3 fF to ground per output net (per rail); stage 7 drives an 8th copy, a side copy and 3 fF, so every stage sees the same load. The other inputs are at their non-controlling values (ours by function, and2: B = 1; or2: B = 0; xor2: B = 0; ao21: B = 1, C = 0; facarry: B = 1, C = 0; fasum: B = 0, C = 0; the kit's, nand2_1: B = 1; and2_1: B = 1; and2_2: B = 1; or2_1: B = 0; xor2_1: B = 0; xnor2_1: B = 1; a21o_1: A2 = 1, B1 = 0; a21oi_1: A2 = 1, B1 = 0): on our cells ideal sources valid from before each wave until the wave is back to null along the chain, then null (an ASDDL rail precharges only when its pair input is null), on kit cells DC.

Ours: the path input goes null -> 1 (A_T rises) -> null -> 0 (A_F rises) -> null, one run per chain and corner, each wave 15 ns (the slowest chain settles well within it: every stage's output level is checked at each phase's end). Per stage the delay between the 50 % VDD crossings of its input rail and its output rail: evaluation (the rail rising) and null (it falling), T (value 1) and F (value 0). Kit: the path input rises then falls; a stage's rise is the delay to its output rising (an inverting chain alternates edges along its stages). Each figure is the mean over stages 2..6; the source edge is a 50 ps ramp. Ratio: our worst evaluation (the larger of T and F) / the kit cell's worst edge (the larger of rise and fall) at the same corner; the target (spec.toml [targets] chain_delay_max) applies at tt, where `docs/unmet.md` lists each cell that misses it.

## tt (1.20 V, 25 C)

Ours (per stage, mean of stages 2..6, ps):

| cell | eval T ps | eval F ps | null T ps | null F ps | kit cell | kit rise ps | kit fall ps | ratio | target |
|---|---|---|---|---|---|---|---|---|---|
| asdc_and2_1 | 100.3 | 88.4 | 205.9 | 279.0 | sg13g2_and2_1 | 117.8 | 97.2 | 0.851 | <= 0.70: not met |
| asdc_and2_2 | 71.7 | 55.7 | 320.8 | 445.3 | sg13g2_and2_2 | 118.4 | 98.7 | 0.606 | <= 0.70: met |
| asdc_or2_1 | 87.1 | 100.8 | 280.1 | 204.3 | sg13g2_or2_1 | 103.5 | 137.9 | 0.731 | <= 0.70: not met |
| asdc_ao21_1 | 103.3 | 100.9 | 331.7 | 286.1 | sg13g2_a21o_1 | 138.9 | 142.8 | 0.723 | <= 0.70: not met |
| asdc_facarry_1 | 119.5 | 128.5 | 427.0 | 471.5 | sg13g2_a21oi_1 | 142.4 | 135.9 | 0.902 | <= 0.70: not met |
| asdc_xor2_1 | 145.2 | 130.1 | 357.6 | 312.8 | sg13g2_xor2_1 | 232.2 | 162.2 | 0.625 | <= 0.70: met |
| asdc_fasum_1 | 249.2 | 214.5 | 656.8 | 556.9 | sg13g2_xor2_1 | 232.2 | 162.2 | 1.073 | <= 0.70: not met |
| asdd_and2_1 | 101.6 | 102.1 | 317.8 | held (see below) | sg13g2_and2_1 | 117.8 | 97.2 | 0.866 | <= 0.70: not met |
| asdd_ao21_1 | 115.3 | 129.0 | 402.7 | held (see below) | sg13g2_a21o_1 | 138.9 | 142.8 | 0.903 | <= 0.70: not met |
| asdd_or2_1 | 85.3 | 113.8 | 273.7 | held (see below) | sg13g2_or2_1 | 103.5 | 137.9 | 0.825 | <= 0.70: not met |
| asdd_xor2_1 | 131.7 | 134.7 | 389.4 | held (see below) | sg13g2_xor2_1 | 232.2 | 162.2 | 0.580 | <= 0.70: met |
| asdd_facarry_1 | 116.5 | 230.5 | 402.9 | held (see below) | sg13g2_a21oi_1 | 142.4 | 135.9 | 1.619 | <= 0.70: not met |
| asdd_fasum_1 | 227.9 | 220.5 | 722.5 | held (see below) | sg13g2_xor2_1 | 232.2 | 162.2 | 0.982 | <= 0.70: not met |

The kit's chains (per stage, mean of stages 2..6, ps):

| kit cell | rise ps | fall ps | worst ps | inverting | compared with |
|---|---|---|---|---|---|
| sg13g2_nand2_1 | 93.0 | 103.5 | 103.5 | yes | - |
| sg13g2_and2_1 | 117.8 | 97.2 | 117.8 | no | asdc_and2_1, asdd_and2_1 |
| sg13g2_and2_2 | 118.4 | 98.7 | 118.4 | no | asdc_and2_2 |
| sg13g2_or2_1 | 103.5 | 137.9 | 137.9 | no | asdc_or2_1, asdd_or2_1 |
| sg13g2_xor2_1 | 232.2 | 162.2 | 232.2 | no | asdc_xor2_1, asdc_fasum_1, asdd_xor2_1, asdd_fasum_1 |
| sg13g2_xnor2_1 | 160.5 | 190.0 | 190.0 | no | - |
| sg13g2_a21o_1 | 138.9 | 142.8 | 142.8 | no | asdc_ao21_1, asdd_ao21_1 |
| sg13g2_a21oi_1 | 142.4 | 135.9 | 142.4 | yes | asdc_facarry_1, asdd_facarry_1 |

## ss (1.08 V, 125 C)

Ours (per stage, mean of stages 2..6, ps):

| cell | eval T ps | eval F ps | null T ps | null F ps | kit cell | kit rise ps | kit fall ps | ratio | target |
|---|---|---|---|---|---|---|---|---|---|
| asdc_and2_1 | 159.2 | 139.6 | 334.8 | 458.5 | sg13g2_and2_1 | 187.4 | 155.1 | 0.850 | <= 0.70: not met |
| asdc_and2_2 | 114.1 | 88.1 | 516.1 | 724.8 | sg13g2_and2_2 | 189.5 | 154.8 | 0.602 | <= 0.70: met |
| asdc_or2_1 | 137.6 | 160.2 | 460.5 | 332.3 | sg13g2_or2_1 | 164.4 | 218.9 | 0.732 | <= 0.70: not met |
| asdc_ao21_1 | 164.1 | 159.4 | 538.5 | 470.6 | sg13g2_a21o_1 | 221.2 | 227.3 | 0.722 | <= 0.70: not met |
| asdc_facarry_1 | 191.2 | 206.0 | 701.8 | 771.1 | sg13g2_a21oi_1 | 226.0 | 215.7 | 0.912 | <= 0.70: not met |
| asdc_xor2_1 | 229.6 | 205.9 | 583.7 | 507.1 | sg13g2_xor2_1 | 364.9 | 258.1 | 0.629 | <= 0.70: met |
| asdc_fasum_1 | 394.9 | 339.5 | 1071.2 | 900.5 | sg13g2_xor2_1 | 364.9 | 258.1 | 1.082 | <= 0.70: not met |
| asdd_and2_1 | 161.3 | 161.9 | 518.1 | held (see below) | sg13g2_and2_1 | 187.4 | 155.1 | 0.864 | <= 0.70: not met |
| asdd_ao21_1 | 183.9 | 202.9 | 661.6 | held (see below) | sg13g2_a21o_1 | 221.2 | 227.3 | 0.893 | <= 0.70: not met |
| asdd_or2_1 | 134.8 | 179.0 | 449.8 | held (see below) | sg13g2_or2_1 | 164.4 | 218.9 | 0.818 | <= 0.70: not met |
| asdd_xor2_1 | 209.8 | 212.4 | 637.3 | held (see below) | sg13g2_xor2_1 | 364.9 | 258.1 | 0.582 | <= 0.70: met |
| asdd_facarry_1 | 185.8 | 368.6 | 661.0 | held (see below) | sg13g2_a21oi_1 | 226.0 | 215.7 | 1.631 | <= 0.70: not met |
| asdd_fasum_1 | 363.5 | 347.7 | 1181.6 | held (see below) | sg13g2_xor2_1 | 364.9 | 258.1 | 0.996 | <= 0.70: not met |

The kit's chains (per stage, mean of stages 2..6, ps):

| kit cell | rise ps | fall ps | worst ps | inverting | compared with |
|---|---|---|---|---|---|
| sg13g2_nand2_1 | 149.4 | 164.7 | 164.7 | yes | - |
| sg13g2_and2_1 | 187.4 | 155.1 | 187.4 | no | asdc_and2_1, asdd_and2_1 |
| sg13g2_and2_2 | 189.5 | 154.8 | 189.5 | no | asdc_and2_2 |
| sg13g2_or2_1 | 164.4 | 218.9 | 218.9 | no | asdc_or2_1, asdd_or2_1 |
| sg13g2_xor2_1 | 364.9 | 258.1 | 364.9 | no | asdc_xor2_1, asdc_fasum_1, asdd_xor2_1, asdd_fasum_1 |
| sg13g2_xnor2_1 | 254.7 | 304.8 | 304.8 | no | - |
| sg13g2_a21o_1 | 221.2 | 227.3 | 227.3 | no | asdc_ao21_1, asdd_ao21_1 |
| sg13g2_a21oi_1 | 226.0 | 215.7 | 226.0 | yes | asdc_facarry_1, asdd_facarry_1 |

## Null edges not on the chain

An ASDDL rail whose precharge pair is a side input does not return to null when its path input rail does (the side inputs held valid): it holds, and it nulls when the side inputs go null, in every stage at once. It has no null delay per stage (`null` in the JSON, `held` above); the switch-level model names these rails and the run checks that they held:

- asdd_and2_1 F: Y_F precharges when B goes null (its precharge pair), a side input here: with A alone null it holds, and it nulls with the side inputs in every stage at once
- asdd_ao21_1 F: Y_F precharges when C goes null (its precharge pair), a side input here: with A alone null it holds, and it nulls with the side inputs in every stage at once
- asdd_or2_1 F: Y_F precharges when B goes null (its precharge pair), a side input here: with A alone null it holds, and it nulls with the side inputs in every stage at once
- asdd_xor2_1 F: Y_F precharges when B goes null (its precharge pair), a side input here: with A alone null it holds, and it nulls with the side inputs in every stage at once
- asdd_facarry_1 F: Y_F precharges when B goes null (its precharge pair), a side input here: with A alone null it holds, and it nulls with the side inputs in every stage at once
- asdd_fasum_1 F: Y_F precharges when C goes null (its precharge pair), a side input here: with A alone null it holds, and it nulls with the side inputs in every stage at once

## Not chained

Cells of the Makefile's CELLS left out, and why:

| cell | why |
|---|---|
| asdc_buf_1 | a buffer: no logic function, so no kit logic cell of the same function to compare a logic level with |
| asdc_buf_2 | a buffer: no logic function, so no kit logic cell of the same function to compare a logic level with |
| asdc_rcell_1 | a RESET cell (R cell or RREG): a pipeline stage of the R / RREG architecture with the function of a buffer, its null edge set by RESET (the RREG holds its value while its input returns to null), not a logic level |
| asdc_rreg_1 | a RESET cell (R cell or RREG): a pipeline stage of the R / RREG architecture with the function of a buffer, its null edge set by RESET (the RREG holds its value while its input returns to null), not a logic level |
| asdc_s2d_1 | a rail converter: single-rail on one side, so its output cannot drive its own input |
| asdc_d2s_1 | a rail converter: single-rail on one side, so its output cannot drive its own input |
| dcvs_and2_1 | the DCVS-domino baseline, not a library cell: clocked (CLK low precharges every rail), compared with the library in docs/reports/styles.md |
| dcvs_xor2_1 | the DCVS-domino baseline, not a library cell: clocked (CLK low precharges every rail), compared with the library in docs/reports/styles.md |
| asdd_rcell_1 | a RESET cell (R cell or RREG): a pipeline stage of the R / RREG architecture with the function of a buffer, its null edge set by RESET (the RREG holds its value while its input returns to null), not a logic level |
| asdd_rreg_1 | a RESET cell (R cell or RREG): a pipeline stage of the R / RREG architecture with the function of a buffer, its null edge set by RESET (the RREG holds its value while its input returns to null), not a logic level |
