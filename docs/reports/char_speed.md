# Characterisation speed and accuracy

Made by: python -m asdlib.char.speed cost and accuracy at 3f1cc05 (the before runs from a checkout of 4b55314), one host, 3 workers on 3 cores while other runs used the rest of the machine; the Liberty before is the committed one of 4b55314. sensitivity at a315c9a (its speed.py and netlists; bench.py then also held 1dc9391's settle parameter, default unchanged), 2 workers on 2 cores while a clean-clone .ci/run used 2 others. CI stage times: the clean-clone .ci/run runs on 2 cores of 4b55314 (taskset 0,1, with a run of 10c5da7 on 2 other cores) and of c7e747c (taskset 0,1, with a 6-core run of the same commit on the other cores); c7e747c's char stage also makes both Liberty files (buildviews did before) and it has the new calibrate stage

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

## Sensitivity to the extracted netlist (tt)

`python -m asdlib.char.speed sensitivity`: 23 cells (asdc_and2_1, asdc_and2_2, asdc_or2_1, asdc_buf_1, asdc_buf_2, asdc_ao21_1, asdc_facarry_1, asdc_rcell_1, asdc_rreg_1, asdc_xor2_1, asdc_fasum_1, asdc_s2d_1, asdc_d2s_1, asdd_and2_1, dcvs_and2_1, dcvs_xor2_1, asdd_rcell_1, asdd_rreg_1, asdd_ao21_1, asdd_or2_1, asdd_xor2_1, asdd_facarry_1, asdd_fasum_1; 11300 table values) characterised on their extracted netlists and on two copies with every capacitance scaled by 1 + 2e-05 and 1 - 2e-05 (the last digit Magic prints), 2 workers. Largest relative move of a value as the Liberty prints it, per table kind:

| table | largest move | where |
|---|---:|---|
| cell_rise | 2.69e-04 (13.5x the scaling) | asdd_rreg_1 RESET->Y_T cell_rise #1 +2e-05 [1][1] |
| rise_transition | 2.64e-03 (131.8x the scaling) | asdd_fasum_1 C_T->Y_F rise_transition #4 -2e-05 [3][0] |
| cell_fall | 1.73e-04 (8.7x the scaling) | asdc_ao21_1 B_T->Y_T cell_fall #1 -2e-05 [2][0] |
| fall_transition | 5.51e-03 (275.3x the scaling) | asdd_or2_1 B_F->Y_F fall_transition #1 -2e-05 [4][0] |

A move far beyond the scaling is where the simulator's steps fall, not the circuit: a Liberty equals a fresh build only when the extraction repeats byte for byte, which Magic does with no address randomisation and the same arguments, environment and file names in every run (`asdlib.signoff.pex`; tests/test_pex.py).

## CI stage times on 2 cores

Wall seconds of each stage of clean-clone `.ci/run` runs (their timing files):

| stage | before: the Liberty runs in buildviews (4b55314, 2 jobs) | after: both Liberty files in char (c7e747c, 2 jobs) |
|---|---:|---:|
| venv | 8 | 9 |
| cells | 92 | 97 |
| drc | 176 | 200 |
| lvs | 38 | 46 |
| xor | 3 | 5 |
| pex | 6 | 6 |
| char | 466 | 1295 |
| buildviews | 1821 | 6 |
| block | 179 | 164 |
| mult4block | 147 | 150 |
| netlists | 0 | 0 |
| energy | 17 | 20 |
| chain | 391 | 343 |
| test | 997 | 1080 |
| calibrate | - | 128 |
| total | 4342 | 3550 |
