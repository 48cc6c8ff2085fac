# ASDDL full-adder sum: one stage or two (schematic netlists, no parasitics)

Sizes (both forms, from asdd_xor2_1's rows): network NMOS 0.90, pair PMOS 0.30, inverter NMOS 0.40 / PMOS 0.90 um, L 0.13 um. Load 0.01 pF per output rail, input slew 0.12 ns (20-80 %); 24 cases per form and corner (8 vectors x the input arriving last, the other two valid, from all null).

| corner | form | worst evaluation delay (ns) | its case | worst droop of an X that stays high (VDD) | its case, node | highest rise of the output rail that stays low (VDD) |
|---|---|---|---|---|---|---|
| tt | one-stage | 0.1662 | A=0 B=1 C=1, B last | 0.1096 | A=0 B=0 C=0, B last, X_T | 0.0012 |
| tt | two-stage | 0.1841 | A=1 B=0 C=0, A last | 0.0224 | A=0 B=0 C=1, C last, X_WT | 0.0032 |
| ss | one-stage | 0.2495 | A=0 B=1 C=1, B last | 0.1097 | A=0 B=0 C=0, B last, X_T | 0.0017 |
| ss | two-stage | 0.2754 | A=1 B=0 C=0, A last | 0.0241 | A=0 B=0 C=1, C last, X_WT | 0.0032 |

Worst evaluation delay (ns) by the input that arrives last (the other two already valid):

| corner | form | A last | B last | C last |
|---|---|---|---|---|
| tt | one-stage | 0.1662 | 0.1662 | 0.1547 |
| tt | two-stage | 0.1841 | 0.1824 | 0.1207 |
| ss | one-stage | 0.2495 | 0.2495 | 0.2257 |
| ss | two-stage | 0.2754 | 0.2727 | 0.1746 |

- tt: the one-stage form is faster by 0.0179 ns (9.7 % of the two-stage form's 0.1841 ns)
- ss: the one-stage form is faster by 0.0259 ns (9.4 % of the two-stage form's 0.2754 ns)
- one-stage: switch-level check (asdlib.switchlevel) passes
- two-stage: switch-level check (asdlib.switchlevel) passes

| form | network NMOS | pair PMOS | inverter NMOS / PMOS | transistors | gate columns (one row, at least) |
|---|---|---|---|---|---|
| one-stage | 20 | 4 | 2 / 2 | 28 | 22 |
| two-stage | 16 | 8 | 4 / 4 | 32 | 20 |
