# Corners

Extracted layout of every cell, simulated by ngspice at each corner of `asdlib/corners.py`. Functional: every valid vector from null and back, 10 fF load, 50 %-50 % delays; PASS means every rail evaluated and returned to null and the worst rise is shorter than the worst fall. Liberty: worst arc at input slew 0.12 ns, load 10 fF; the kit pair is read from the kit's Liberty of the same corner (its slowest edge of any arc).

| cell | corner | VDD V | T C | functional rise / fall ns | result | Liberty rise / fall ns | kit pair worst ns | rise / kit |
|---|---|---|---|---|---|---|---|---|
| asdc_and2_1 | tt (typ_1p20V_25C) | 1.20 | 25 | 0.1244 / 0.2975 | PASS | 0.1223 / 0.2890 | 0.1548 | 0.79 |
| asdc_and2_1 | ss (slow_1p08V_125C) | 1.08 | 125 | 0.1731 / 0.4613 | PASS | 0.1753 / 0.4512 | 0.2264 | 0.77 |
| asdc_and2_1 | ff (fast_1p32V_m40C) | 1.32 | -40 | 0.0918 / 0.2010 | PASS | 0.0855 / 0.1945 | 0.1063 | 0.80 |
| asdc_and2_1 | tt15 (typ_1p50V_25C) | 1.50 | 25 | 0.0884 / 0.2067 | PASS | 0.0808 / 0.2006 | 0.1070 | 0.76 |
| asdc_and2_1 | ss15 (slow_1p35V_125C) | 1.35 | 125 | 0.1220 / 0.2991 | PASS | 0.1177 / 0.2897 | 0.1502 | 0.78 |
| asdc_and2_1 | ff15 (fast_1p65V_m40C) | 1.65 | -40 | 0.0652 / 0.1514 | PASS | 0.0548 / 0.1477 | 0.0778 | 0.70 |
| asdc_or2_1 | tt (typ_1p20V_25C) | 1.20 | 25 | 0.1258 / 0.2997 | PASS | 0.1220 / 0.2913 | 0.1548 | 0.79 |
| asdc_or2_1 | ss (slow_1p08V_125C) | 1.08 | 125 | 0.1751 / 0.4654 | PASS | 0.1750 / 0.4554 | 0.2264 | 0.77 |
| asdc_or2_1 | ff (fast_1p32V_m40C) | 1.32 | -40 | 0.0926 / 0.2022 | PASS | 0.0852 / 0.1957 | 0.1063 | 0.80 |
| asdc_or2_1 | tt15 (typ_1p50V_25C) | 1.50 | 25 | 0.0891 / 0.2080 | PASS | 0.0806 / 0.2018 | 0.1070 | 0.75 |
| asdc_or2_1 | ss15 (slow_1p35V_125C) | 1.35 | 125 | 0.1233 / 0.3012 | PASS | 0.1174 / 0.2918 | 0.1502 | 0.78 |
| asdc_or2_1 | ff15 (fast_1p65V_m40C) | 1.65 | -40 | 0.0654 / 0.1523 | PASS | 0.0546 / 0.1484 | 0.0778 | 0.70 |
| asdc_buf_1 | tt (typ_1p20V_25C) | 1.20 | 25 | 0.0958 / 0.1836 | PASS | 0.1008 / 0.1937 | 0.1160 | 0.87 |
| asdc_buf_1 | ss (slow_1p08V_125C) | 1.08 | 125 | 0.1375 / 0.2737 | PASS | 0.1448 / 0.2843 | 0.1654 | 0.88 |
| asdc_buf_1 | ff (fast_1p32V_m40C) | 1.32 | -40 | 0.0659 / 0.1312 | PASS | 0.0688 / 0.1397 | 0.0822 | 0.84 |
| asdc_buf_1 | tt15 (typ_1p50V_25C) | 1.50 | 25 | 0.0634 / 0.1353 | PASS | 0.0651 / 0.1434 | 0.0799 | 0.82 |
| asdc_buf_1 | ss15 (slow_1p35V_125C) | 1.35 | 125 | 0.0926 / 0.1890 | PASS | 0.0962 / 0.1984 | 0.1124 | 0.86 |
| asdc_buf_1 | ff15 (fast_1p65V_m40C) | 1.65 | -40 | 0.0424 / 0.1018 | PASS | 0.0428 / 0.1084 | 0.0574 | 0.75 |
| asdc_buf_2 | tt (typ_1p20V_25C) | 1.20 | 25 | 0.0871 / 0.1926 | PASS | 0.0936 / 0.2031 | 0.1170 | 0.80 |
| asdc_buf_2 | ss (slow_1p08V_125C) | 1.08 | 125 | 0.1199 / 0.2861 | PASS | 0.1288 / 0.2965 | 0.1615 | 0.80 |
| asdc_buf_2 | ff (fast_1p32V_m40C) | 1.32 | -40 | 0.0631 / 0.1366 | PASS | 0.0672 / 0.1460 | 0.0842 | 0.80 |
| asdc_buf_2 | tt15 (typ_1p50V_25C) | 1.50 | 25 | 0.0591 / 0.1396 | PASS | 0.0620 / 0.1485 | 0.0826 | 0.75 |
| asdc_buf_2 | ss15 (slow_1p35V_125C) | 1.35 | 125 | 0.0836 / 0.1932 | PASS | 0.0886 / 0.2030 | 0.1126 | 0.79 |
| asdc_buf_2 | ff15 (fast_1p65V_m40C) | 1.65 | -40 | 0.0414 / 0.1056 | PASS | 0.0426 / 0.1134 | 0.0603 | 0.71 |
| asdc_ao21_1 | tt (typ_1p20V_25C) | 1.20 | 25 | 0.1345 / 0.2813 | PASS | 0.1310 / 0.3439 | 0.1647 | 0.80 |
| asdc_ao21_1 | ss (slow_1p08V_125C) | 1.08 | 125 | 0.1883 / 0.4387 | PASS | 0.1880 / 0.5330 | 0.2399 | 0.78 |
| asdc_ao21_1 | ff (fast_1p32V_m40C) | 1.32 | -40 | 0.1004 / 0.1879 | PASS | 0.0924 / 0.2317 | 0.1128 | 0.82 |
| asdc_ao21_1 | tt15 (typ_1p50V_25C) | 1.50 | 25 | 0.0973 / 0.1932 | PASS | 0.0877 / 0.2407 | 0.1120 | 0.78 |
| asdc_ao21_1 | ss15 (slow_1p35V_125C) | 1.35 | 125 | 0.1333 / 0.2835 | PASS | 0.1271 / 0.3486 | 0.1613 | 0.79 |
| asdc_ao21_1 | ff15 (fast_1p65V_m40C) | 1.65 | -40 | 0.0721 / 0.1414 | PASS | 0.0601 / 0.1743 | 0.0814 | 0.74 |
| asdc_facarry_1 | tt (typ_1p20V_25C) | 1.20 | 25 | 0.1582 / 0.2848 | PASS | 0.1563 / 0.4958 | 0.1666 | 0.94 |
| asdc_facarry_1 | ss (slow_1p08V_125C) | 1.08 | 125 | 0.2275 / 0.4482 | PASS | 0.2289 / 0.7890 | 0.2399 | 0.95 |
| asdc_facarry_1 | ff (fast_1p32V_m40C) | 1.32 | -40 | 0.1180 / 0.1924 | PASS | 0.1119 / 0.3229 | 0.1162 | 0.96 |
| asdc_facarry_1 | tt15 (typ_1p50V_25C) | 1.50 | 25 | 0.1145 / 0.1980 | PASS | 0.1069 / 0.3381 | 0.1194 | 0.89 |
| asdc_facarry_1 | ss15 (slow_1p35V_125C) | 1.35 | 125 | 0.1581 / 0.2883 | PASS | 0.1528 / 0.5046 | 0.1629 | 0.94 |
| asdc_facarry_1 | ff15 (fast_1p65V_m40C) | 1.65 | -40 | 0.0857 / 0.1442 | PASS | 0.0771 / 0.2364 | 0.0894 | 0.86 |
| asdc_rcell_1 | tt (typ_1p20V_25C) | 1.20 | 25 | 0.1442 / 0.1836 | PASS | 0.1484 / 0.1936 | 0.1648 | 0.90 |
| asdc_rcell_1 | ss (slow_1p08V_125C) | 1.08 | 125 | 0.2156 / 0.2733 | PASS | 0.2225 / 0.2840 | 0.2415 | 0.92 |
| asdc_rcell_1 | ff (fast_1p32V_m40C) | 1.32 | -40 | 0.0949 / 0.1313 | PASS | 0.1019 / 0.1397 | 0.1133 | 0.90 |
| asdc_rcell_1 | tt15 (typ_1p50V_25C) | 1.50 | 25 | 0.0952 / 0.1355 | PASS | 0.1040 / 0.1435 | 0.1113 | 0.93 |
| asdc_rcell_1 | ss15 (slow_1p35V_125C) | 1.35 | 125 | 0.1418 / 0.1896 | PASS | 0.1450 / 0.1989 | 0.1614 | 0.90 |
| asdc_rcell_1 | ff15 (fast_1p65V_m40C) | 1.65 | -40 | 0.0625 / 0.1020 | PASS | 0.0728 / 0.1085 | 0.0786 | 0.93 |
