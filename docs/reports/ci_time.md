# CI wall time

Written by `python -m asdlib.ci_time` from the output of clean-clone `.ci/run` runs (a fresh clone with an empty HOME and `CI=true`, as CI runs it). The seconds are wall times of those runs on this machine; they are host-dependent and no check passes or fails on them (the list's CI row holds the total of the last run on the figure's cores).

- **10c5da7, 2 cores**: commit 10c5da7, 2 jobs; taskset -c 2,3, run at the same time as the 4b55314 run (cores 0,1), the other four cores running ngspice characterisation work for most of it; its test stage holds make chain and the energy runs, which had no stages of their own then; pytest: 905 passed.
- **4b55314, 2 cores**: commit 4b55314, 2 jobs; taskset -c 0,1, at the same time as the 10c5da7 run and under the same load; pytest: 1012 passed.
- **b9b67fe, 8 cores**: commit b9b67fe, 8 jobs; all 8 cores, the machine otherwise idle; b9b67fe differs from 4b55314 only in how the list's CI row is written (asdlib/unmet.py), in no build or test step; pytest: 1002 passed.

| stage | 10c5da7, 2 cores | 4b55314, 2 cores | b9b67fe, 8 cores |
|---|---:|---:|---:|
| venv | 9 s (0.1 min) | 8 s (0.1 min) | 8 s (0.1 min) |
| cells | 92 s (1.5 min) | 92 s (1.5 min) | 64 s (1.1 min) |
| drc | 180 s (3.0 min) | 176 s (2.9 min) | 84 s (1.4 min) |
| lvs | 40 s (0.7 min) | 38 s (0.6 min) | 10 s (0.2 min) |
| xor | 5 s (0.1 min) | 3 s (0.1 min) | 2 s (0.0 min) |
| pex | 7 s (0.1 min) | 6 s (0.1 min) | 1 s (0.0 min) |
| char | 442 s (7.4 min) | 466 s (7.8 min) | 123 s (2.0 min) |
| buildviews | 1831 s (30.5 min) | 1821 s (30.4 min) | 475 s (7.9 min) |
| block | 178 s (3.0 min) | 179 s (3.0 min) | 127 s (2.1 min) |
| mult4block | 153 s (2.5 min) | 147 s (2.5 min) | 96 s (1.6 min) |
| test | 2621 s (43.7 min) | 997 s (16.6 min) | 233 s (3.9 min) |
| netlists | - | 0 s (0.0 min) | 0 s (0.0 min) |
| energy | - | 17 s (0.3 min) | 6 s (0.1 min) |
| chain | - | 391 s (6.5 min) | 90 s (1.5 min) |
| total | 5559 s (92.7 min) | 4342 s (72.4 min) | 1320 s (22.0 min) |

## Slowest tests: 10c5da7, 2 cores (commit 10c5da7)

Not printed: pytest ran without --durations at this commit.

## The 15 slowest tests: 4b55314, 2 cores (commit 4b55314)

| s | phase | test |
|---:|---|---|
| 210.5 | call | `tests/test_fasum.py::test_damaged_cell_fails_lvs_and_simulation[inner_cut-asdd_fasum_1]` |
| 201.2 | call | `tests/test_fasum.py::test_damaged_cell_fails_lvs_and_simulation[rail_swapped-asdd_fasum_1]` |
| 155.8 | call | `tests/test_asdd.py::test_functional_hold_glitch_and_return_to_null[asdd_fasum_1]` |
| 122.6 | call | `tests/test_fasum.py::test_damaged_cell_fails_lvs_and_simulation[rail_swapped-asdd_facarry_1]` |
| 117.7 | call | `tests/test_fasum.py::test_damaged_cell_fails_lvs_and_simulation[inner_cut-asdd_facarry_1]` |
| 115.0 | call | `tests/test_asdd.py::test_functional_hold_glitch_and_return_to_null[asdd_facarry_1]` |
| 84.0 | call | `tests/test_asdd.py::test_functional_hold_glitch_and_return_to_null[asdd_ao21_1]` |
| 43.5 | setup | `tests/test_recheck.py::test_entries_hold_the_worst_case[tt]@test_recheck-tt` |
| 42.4 | setup | `tests/test_recheck.py::test_entries_hold_the_worst_case[ss]@test_recheck-ss` |
| 38.1 | setup | `tests/test_sum_forms.py::test_each_worst_delay_is_positive_and_the_worst_of_its_cases@test_sum_forms` |
| 37.5 | call | `tests/test_fingers.py::test_narrow_pmos_stepped_is_drc_and_lvs_clean@test_fingers` |
| 36.9 | call | `tests/test_asdd.py::test_switch_level_sequences[asdd_fasum_1]` |
| 35.4 | call | `tests/test_asdd.py::test_functional_hold_glitch_and_return_to_null[asdd_xor2_1]` |
| 28.2 | call | `tests/test_sum_forms.py::test_both_forms_pass_the_switch_level_check@test_sum_forms` |
| 27.1 | call | `tests/test_sweep.py::test_committed_point_reproduces_signed_off_numbers` |

## The 15 slowest tests: b9b67fe, 8 cores (commit b9b67fe)

| s | phase | test |
|---:|---|---|
| 101.2 | call | `tests/test_fasum.py::test_damaged_cell_fails_lvs_and_simulation[inner_cut-asdd_fasum_1]` |
| 98.7 | call | `tests/test_fasum.py::test_damaged_cell_fails_lvs_and_simulation[rail_swapped-asdd_fasum_1]` |
| 90.8 | call | `tests/test_asdd.py::test_functional_hold_glitch_and_return_to_null[asdd_fasum_1]` |
| 56.2 | call | `tests/test_asdd.py::test_switch_level_sequences[asdd_fasum_1]` |
| 48.5 | call | `tests/test_asdd.py::test_functional_hold_glitch_and_return_to_null[asdd_facarry_1]` |
| 41.4 | call | `tests/test_abut.py::test_abut_fails_on_metal1_at_cell_edge` |
| 39.6 | call | `tests/test_asdd.py::test_functional_hold_glitch_and_return_to_null[asdd_ao21_1]` |
| 39.6 | call | `tests/test_sweep.py::test_committed_point_reproduces_signed_off_numbers` |
| 38.5 | call | `tests/test_fasum.py::test_damaged_cell_fails_lvs_and_simulation[rail_swapped-asdd_facarry_1]` |
| 37.9 | call | `tests/test_fasum.py::test_damaged_cell_fails_lvs_and_simulation[inner_cut-asdd_facarry_1]` |
| 34.7 | call | `tests/test_sum_forms.py::test_committed_report_equals_a_fresh_run@test_sum_forms` |
| 32.6 | call | `tests/test_asdd.py::test_functional_hold_glitch_and_return_to_null[asdd_or2_1]` |
| 32.1 | setup | `tests/test_recheck.py::test_entries_hold_the_worst_case[tt]@test_recheck-tt` |
| 29.8 | call | `tests/test_asdd.py::test_functional_hold_glitch_and_return_to_null[asdd_xor2_1]` |
| 29.4 | call | `tests/test_sum_forms.py::test_both_forms_pass_the_switch_level_check@test_sum_forms` |
