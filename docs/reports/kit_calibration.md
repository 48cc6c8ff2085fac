# The characteriser on the kit's own cells

Made by: `make calibrate` at commit a315c9a (with uncommitted changes)

`python -m asdlib.char.kitcal`: the kit cells sg13g2_inv_1, sg13g2_buf_1, sg13g2_buf_2, sg13g2_nand2_1, sg13g2_and2_1, sg13g2_or2_1, sg13g2_xor2_1, sg13g2_xnor2_1, sg13g2_a21oi_1, sg13g2_a21o_1, sg13g2_mux2_1 extracted from the kit's GDS by the project's Magic extraction, every unate single-state arc of the kit's Liberty simulated by the project's timing-table bench (linear input ramp of the table's 20-80 % slew, delays at 50 %, each point its own transient, the models' default `pre_layout`) at the kit's own index points, and every value divided by the kit's. Mean deviation: the mean of |ours / kit - 1|; worst: the largest |ours / kit - 1|. An arc the kit gives without `when` whose input has several sensitising states (mux2_1's A0 and A1) is run in each of them against the kit's one table. Targets (spec.toml): |median - 1| <= 0.02 and mean deviation <= 0.03 per table kind at each corner.

## tt

33 arcs, 6468 values.

| table | values | median | mean deviation | worst | where | verdict |
|---|---:|---:|---:|---:|---|---|
| cell_rise | 1617 | 1.0182 | 4.23 % | 40.7 % (1.407) | sg13g2_nand2_1 A->Y (-) cell_rise [6][0] | miss |
| cell_fall | 1617 | 1.0250 | 4.75 % | 28.9 % (1.289) | sg13g2_nand2_1 A->Y (-) cell_fall [6][0] | miss |
| rise_transition | 1617 | 1.0068 | 3.13 % | 34.2 % (1.342) | sg13g2_mux2_1 A0->X (-) rise_transition [0][0] | miss |
| fall_transition | 1617 | 1.0051 | 3.52 % | 39.9 % (1.399) | sg13g2_nand2_1 B->Y (-) fall_transition [0][0] | miss |

| cell | values | median | mean deviation | worst | where |
|---|---:|---:|---:|---:|---|
| sg13g2_inv_1 | 196 | 0.9749 | 6.30 % | 22.9 % (1.229) | sg13g2_inv_1 A->Y (-) cell_rise [6][0] |
| sg13g2_buf_1 | 196 | 1.0141 | 2.56 % | 17.9 % (1.179) | sg13g2_buf_1 A->X (-) rise_transition [0][0] |
| sg13g2_buf_2 | 196 | 1.0057 | 2.14 % | 13.6 % (1.136) | sg13g2_buf_2 A->X (-) rise_transition [0][0] |
| sg13g2_nand2_1 | 392 | 0.9865 | 6.15 % | 40.7 % (1.407) | sg13g2_nand2_1 A->Y (-) cell_rise [6][0] |
| sg13g2_and2_1 | 392 | 1.0136 | 2.57 % | 16.4 % (1.164) | sg13g2_and2_1 B->X (-) rise_transition [0][0] |
| sg13g2_or2_1 | 392 | 1.0129 | 2.25 % | 20.8 % (1.208) | sg13g2_or2_1 B->X (-) rise_transition [0][0] |
| sg13g2_xor2_1 | 784 | 1.0078 | 3.65 % | 20.3 % (1.203) | sg13g2_xor2_1 A->X (!B) rise_transition [0][0] |
| sg13g2_xnor2_1 | 784 | 1.0106 | 4.00 % | 25.7 % (1.257) | sg13g2_xnor2_1 A->Y (B) fall_transition [0][0] |
| sg13g2_a21oi_1 | 980 | 0.9912 | 5.06 % | 27.8 % (1.278) | sg13g2_a21oi_1 A1->Y (-) rise_transition [0][0] |
| sg13g2_a21o_1 | 980 | 1.0162 | 2.78 % | 19.3 % (1.193) | sg13g2_a21o_1 B1->X ((!A1 * !A2)) rise_transition [0][0] |
| sg13g2_mux2_1 | 1176 | 1.0215 | 4.38 % | 34.2 % (1.342) | sg13g2_mux2_1 A0->X (-) rise_transition [0][0] |

## ss

33 arcs, 6468 values.

| table | values | median | mean deviation | worst | where | verdict |
|---|---:|---:|---:|---:|---|---|
| cell_rise | 1617 | 1.0125 | 3.49 % | 32.5 % (1.325) | sg13g2_nand2_1 A->Y (-) cell_rise [6][0] | miss |
| cell_fall | 1617 | 1.0186 | 4.28 % | 24.3 % (1.243) | sg13g2_nand2_1 A->Y (-) cell_fall [6][0] | miss |
| rise_transition | 1617 | 1.0079 | 3.22 % | 47.2 % (1.472) | sg13g2_mux2_1 A1->X (-) rise_transition [6][0] | miss |
| fall_transition | 1617 | 1.0063 | 3.55 % | 41.9 % (1.419) | sg13g2_nand2_1 B->Y (-) fall_transition [0][0] | miss |

| cell | values | median | mean deviation | worst | where |
|---|---:|---:|---:|---:|---|
| sg13g2_inv_1 | 196 | 0.9804 | 5.73 % | 19.8 % (1.198) | sg13g2_inv_1 A->Y (-) rise_transition [0][0] |
| sg13g2_buf_1 | 196 | 1.0123 | 2.26 % | 17.9 % (1.179) | sg13g2_buf_1 A->X (-) rise_transition [0][0] |
| sg13g2_buf_2 | 196 | 1.0052 | 1.89 % | 13.5 % (1.135) | sg13g2_buf_2 A->X (-) rise_transition [0][0] |
| sg13g2_nand2_1 | 392 | 0.9974 | 5.59 % | 41.9 % (1.419) | sg13g2_nand2_1 B->Y (-) fall_transition [0][0] |
| sg13g2_and2_1 | 392 | 1.0117 | 2.28 % | 16.1 % (1.161) | sg13g2_and2_1 A->X (-) rise_transition [0][0] |
| sg13g2_or2_1 | 392 | 1.0118 | 2.16 % | 20.8 % (1.208) | sg13g2_or2_1 B->X (-) rise_transition [0][0] |
| sg13g2_xor2_1 | 784 | 1.0069 | 3.36 % | 20.3 % (1.203) | sg13g2_xor2_1 A->X (!B) rise_transition [0][0] |
| sg13g2_xnor2_1 | 784 | 1.0100 | 3.73 % | 25.5 % (1.255) | sg13g2_xnor2_1 A->Y (B) fall_transition [0][0] |
| sg13g2_a21oi_1 | 980 | 0.9979 | 4.65 % | 27.8 % (1.278) | sg13g2_a21oi_1 A1->Y (-) rise_transition [0][0] |
| sg13g2_a21o_1 | 980 | 1.0150 | 2.61 % | 19.3 % (1.193) | sg13g2_a21o_1 B1->X ((!A1 * !A2)) rise_transition [0][0] |
| sg13g2_mux2_1 | 1176 | 1.0210 | 4.22 % | 47.2 % (1.472) | sg13g2_mux2_1 A1->X (-) rise_transition [6][0] |
