# Characterisation speed and accuracy

Made by: python -m asdlib.char.speed cost and accuracy at 3f1cc05 (the before runs from a checkout of 4b55314), one host, 3 workers on 3 cores while other runs used the rest of the machine; the Liberty before is the committed one of 4b55314

## Core-seconds per table value

`python -m asdlib.char.speed cost`: the Liberty characterisation (`asdlib.char.liberty`) of the library's 23 cells, 3 workers, by the earlier method's source tree (before) and this one (after), on the same extracted netlists, one run after the other on the same host; core-seconds are the user + system seconds of every process of the run.

| corner | method | source tree | table values | core-seconds | per table value | wall s |
|---|---|---|---:|---:|---:|---:|
| tt | before | 4b55314 | 11300 | 1740 | 0.1539 | 583 |
| tt | after | 3f1cc05 | 11300 | 700 | 0.0620 | 236 |
| ss | before | 4b55314 | 11300 | 1877 | 0.1661 | 629 |
| ss | after | 3f1cc05 | 11300 | 768 | 0.0679 | 263 |

Ratio at tt, before / after, core-seconds per table value: 2.48.
Ratio at ss, before / after, core-seconds per table value: 2.44.

## Accuracy against a reference

`python -m asdlib.char.speed accuracy`: the sample arcs (10, one sensitising state each: asdc_and2_1 A_T->Y_T, asdc_xor2_1 A_T->Y_F, asdc_buf_2 A_F->Y_F, asdc_rcell_1 RESET->Y_F, asdc_rreg_1 RESET->Y_T, asdc_s2d_1 A->Y_T, asdc_d2s_1 A_T->Y, asdd_and2_1 A_T->Y_T, asdd_xor2_1 B_T->Y_T, asdd_rreg_1 RESET->Y_F) at every table point; the reference runs the same per-point transients with trtol 1 and a largest step of 0.5 ps; 'bench' is the bench at its settings (trtol 0.05, largest step 100 ps), 'Liberty before' the committed Liberty made by the earlier method; the reference against one with half its step shows how far it has itself settled. Largest relative difference from the reference, per table:

| corner | table | bench | Liberty before | reference vs half step |
|---|---|---:|---:|---:|
| tt | cell_rise | 0.274 % (asdd_xor2_1 B_T->Y_T [4][0]) | 0.562 % (asdc_buf_2 A_F->Y_F [0][0]) | 0.006 % (asdc_and2_1 A_T->Y_T [1][0]) |
| tt | rise_transition | 1.296 % (asdc_xor2_1 A_T->Y_F [4][0]) | 6.045 % (asdd_and2_1 A_T->Y_T [3][0]) | 0.044 % (asdc_and2_1 A_T->Y_T [2][0]) |
| tt | cell_fall | 0.183 % (asdc_rcell_1 RESET->Y_F [0][0]) | 0.912 % (asdc_rcell_1 RESET->Y_F [0][0]) | 0.003 % (asdc_and2_1 A_T->Y_T [0][0]) |
| tt | fall_transition | 0.942 % (asdc_d2s_1 A_T->Y [4][0]) | 4.582 % (asdc_xor2_1 A_T->Y_F [4][0]) | 0.013 % (asdc_and2_1 A_T->Y_T [0][0]) |
| ss | cell_rise | 0.216 % (asdc_buf_2 A_F->Y_F [4][0]) | 0.607 % (asdc_buf_2 A_F->Y_F [0][1]) | 0.002 % (asdc_and2_1 A_T->Y_T [1][1]) |
| ss | rise_transition | 1.459 % (asdd_xor2_1 B_T->Y_T [4][0]) | 6.356 % (asdd_and2_1 A_T->Y_T [3][0]) | 0.017 % (asdc_and2_1 A_T->Y_T [3][0]) |
| ss | cell_fall | 0.226 % (asdc_rcell_1 RESET->Y_F [0][0]) | 0.811 % (asdc_rcell_1 RESET->Y_F [1][0]) | 0.004 % (asdc_and2_1 A_T->Y_T [0][0]) |
| ss | fall_transition | 1.257 % (asdc_and2_1 A_T->Y_T [4][0]) | 5.110 % (asdc_and2_1 A_T->Y_T [4][0]) | 0.005 % (asdc_and2_1 A_T->Y_T [3][0]) |

## CI stage times on 2 cores

Wall seconds of each stage of clean-clone `.ci/run` runs (their timing files):

| stage | before: the Liberty runs in buildviews (4b55314, 2 jobs) |
|---|---:|
| venv | 8 |
| cells | 92 |
| drc | 176 |
| lvs | 38 |
| xor | 3 |
| pex | 6 |
| char | 466 |
| buildviews | 1821 |
| block | 179 |
| mult4block | 147 |
| netlists | 0 |
| energy | 17 |
| chain | 391 |
| test | 997 |
| total | 4342 |
