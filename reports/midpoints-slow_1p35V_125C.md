# Grid study at slow_1p35V_125C

Run: `alvos midpoints -corner slow_1p35V_125C -cells {sg13g2_inv_1 sg13g2_buf_1 sg13g2_nand2_1 sg13g2_nor2_1 sg13g2_nand2_2 sg13g2_a21oi_1 sg13g2_nor3_1 sg13g2_xnor2_1 sg13g2_mux2_1 sg13g2_buf_8} -jobs 2`, run id "midpoints 2026-12-22 23:38 UTC", 64 min 13 s wall on this machine (decks found in the cache are not run again), with ngspice-45. Grids file: grids/slow_1p35V_125C.tsv (merged by arc).

Method (architecture section 6): from the kit's grid of each arc, every interval midpoint of every table that write-lib writes (the default table, which holds the slowest side state point by point, and each `when` state's own) in slew, in load and in both is interpolated bilinearly and run directly in ngspice. The default table is judged against the greatest of the states' direct runs there. Where a midpoint misses half the arcs bar (5% and 2 ps, from signoff/alvos.limits.toml), the geometric mean of its interval's ends is inserted on the axis that shows it (both where only the centre misses); at most 4 insertion rounds and 4 insertions inside one kit interval. Each round runs only points not run before. The check round judges the final grid as the sweep runs it (one chain deck a cell, the deck write-lib uses) against the loop's direct runs at every midpoint; an arc whose check misses is not written.

## Arcs

| cell | arc | index_1 (ns) count, added | index_2 (pF) count, added | rounds | check |
|---|---|---|---|---:|---|
| sg13g2_inv_1 | A->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 11: 0.0021994, 0.00326179, 0.00483736, 0.0106393 | 3 | pass |
| sg13g2_buf_1 | A->X | 7:  | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_nand2_1 | A->Y | 16: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.4992, 1.7796, 2.1124 | 12: 0.0021994, 0.00483736, 0.0106393, 0.0836564, 0.139427 | 2 | pass |
| sg13g2_nand2_1 | B->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 11: 0.0021994, 0.00483736, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_nor2_1 | A->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 11: 0.0021994, 0.00483736, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_nor2_1 | B->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 11: 0.0021994, 0.00326179, 0.00483736, 0.0106393 | 3 | pass |
| sg13g2_nand2_2 | A->Y | 15: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796, 2.1124 | 13: 0.00261554, 0.00423002, 0.00684105, 0.0178931, 0.167313, 0.278855 | 3 | fail |
| sg13g2_nand2_2 | B->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 11: 0.00261554, 0.00684105, 0.0178931, 0.278855 | 2 | pass |
| sg13g2_a21oi_1 | A1->Y | 10: 0.042388, 0.06399, 1.7796 | 10: 0.0021994, 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_a21oi_1 | A2->Y | 9: 0.042388, 1.7796 | 10: 0.00483736, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_a21oi_1 | B1->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 11: 0.0021994, 0.00326179, 0.00483736, 0.0106393 | 3 | pass |
| sg13g2_nor3_1 | A->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 11: 0.0021994, 0.00483736, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_nor3_1 | B->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 15: 0.0021994, 0.00483736, 0.0106393, 0.0157784, 0.0302093, 0.0502713, 0.0836564, 0.139427 | 3 | pass |
| sg13g2_nor3_1 | C->Y | 14: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796, 2.1124 | 11: 0.00148304, 0.0021994, 0.00483736, 0.0106393 | 3 | pass |
| sg13g2_xnor2_1 | A->Y | 8: 0.042388 | 10: 0.00483736, 0.00717398, 0.0106393 | 3 | pass |
| sg13g2_xnor2_1 | B->Y | 12: 0.042388, 0.06399, 0.12965, 0.1502, 0.23941 | 11: 0.0021994, 0.00483736, 0.00717398, 0.0106393 | 3 | fail |
| sg13g2_mux2_1 | A0->X | 7:  | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_mux2_1 | A1->X | 7:  | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_mux2_1 | S->X | 8: 1.7796 | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_buf_8 | A->X | 8: 0.042388 | 10: 0.0136821, 0.0506092, 0.0973347 | 3 | pass |

## Tables

Worst midpoint error of each table on the kit's grid (first round) and in the check round; the worst is the point furthest past the bar (the smaller of its two ratios to 5% and 2 ps). Errors are table minus ngspice.

| cell | arc | group | table | kit grid | check round |
|---|---|---|---|---|---|
| sg13g2_inv_1 | A->Y | default | cell_rise | -12.93% 16.74 ps at 0.2517 ns, 12.2 fF | -2.48% 2.00 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_inv_1 | A->Y | default | rise_transition | -10.72% 15.97 ps at 0.4851 ns, 12.2 fF | +2.28% 2.07 ps at 0.1353 ns, 17.02 fF |
| sg13g2_inv_1 | A->Y | default | cell_fall | -13.29% 36.60 ps at 1.8852 ns, 12.2 fF | -2.44% 1.85 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_inv_1 | A->Y | default | fall_transition | -10.62% 14.29 ps at 0.4851 ns, 12.2 fF | +2.28% 1.71 ps at 0.1353 ns, 17.02 fF |
| sg13g2_buf_1 | A->X | default | cell_rise | -5.13% 14.56 ps at 1.8852 ns, 12.2 fF | -1.94% 3.59 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_buf_1 | A->X | default | rise_transition | +4.91% 3.26 ps at 0.3294 ns, 12.2 fF | +5.68% 0.89 ps at 0.0576 ns, 1 fF |
| sg13g2_buf_1 | A->X | default | cell_fall | -4.94% 13.65 ps at 1.8852 ns, 12.2 fF | -1.91% 1.37 ps at 0.0576 ns, 2.9187 fF |
| sg13g2_buf_1 | A->X | default | fall_transition | +3.32% 1.90 ps at 0.3294 ns, 12.2 fF | +5.63% 0.85 ps at 0.0576 ns, 1 fF |
| sg13g2_nand2_1 | A->Y | default | cell_rise | -12.53% 36.41 ps at 1.8852 ns, 12.2 fF | -2.00% 5.68 ps at 1.0813 ns, 17.02 fF |
| sg13g2_nand2_1 | A->Y | default | rise_transition | -9.08% 14.00 ps at 0.4851 ns, 12.2 fF | +3.10% 0.82 ps at 0.030494 ns, 3.5184 fF |
| sg13g2_nand2_1 | A->Y | default | cell_fall | -10.01% 20.36 ps at 0.4851 ns, 12.2 fF | -1.75% 3.81 ps at 0.39442 ns, 17.02 fF |
| sg13g2_nand2_1 | A->Y | default | fall_transition | -8.44% 14.01 ps at 0.4851 ns, 12.2 fF | +3.62% 0.89 ps at 0.030494 ns, 1.5997 fF |
| sg13g2_nand2_1 | B->Y | default | cell_rise | -9.26% 29.71 ps at 1.8852 ns, 12.2 fF | -2.00% 1.82 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_nand2_1 | B->Y | default | rise_transition | -8.79% 13.87 ps at 0.4851 ns, 12.2 fF | +2.93% 0.68 ps at 0.030494 ns, 1.5997 fF |
| sg13g2_nand2_1 | B->Y | default | cell_fall | -10.07% 34.41 ps at 1.8852 ns, 12.2 fF | -1.36% 4.02 ps at 2.1435 ns, 7.7383 fF |
| sg13g2_nand2_1 | B->Y | default | fall_transition | -6.49% 20.58 ps at 1.8852 ns, 12.2 fF | +1.22% 0.82 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_nor2_1 | A->Y | default | cell_rise | -9.47% 34.55 ps at 1.8852 ns, 12.2 fF | -1.29% 4.05 ps at 2.1435 ns, 7.7383 fF |
| sg13g2_nor2_1 | A->Y | default | rise_transition | +7.04% 2.29 ps at 0.0576 ns, 1 fF | +1.21% 1.13 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_nor2_1 | A->Y | default | cell_fall | -9.47% 28.60 ps at 1.8852 ns, 12.2 fF | -2.00% 1.72 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_nor2_1 | A->Y | default | fall_transition | -8.26% 11.80 ps at 0.4851 ns, 12.2 fF | +2.96% 0.62 ps at 0.030494 ns, 2.1994 fF |
| sg13g2_nor2_1 | B->Y | default | cell_rise | -9.86% 23.24 ps at 0.4851 ns, 12.2 fF | -1.75% 4.45 ps at 0.39442 ns, 17.02 fF |
| sg13g2_nor2_1 | B->Y | default | rise_transition | -7.87% 21.69 ps at 0.9519 ns, 12.2 fF | -2.18% 1.44 ps at 0.1353 ns, 2.7306 fF |
| sg13g2_nor2_1 | B->Y | default | cell_fall | -14.33% 37.80 ps at 1.8852 ns, 12.2 fF | -2.35% 7.82 ps at 2.1435 ns, 17.02 fF |
| sg13g2_nor2_1 | B->Y | default | fall_transition | -9.14% 12.66 ps at 0.4851 ns, 12.2 fF | +2.43% 1.85 ps at 0.1353 ns, 17.02 fF |
| sg13g2_nand2_2 | A->Y | default | cell_rise | -15.84% 43.51 ps at 1.8852 ns, 23.9 fF | -2.97% 9.03 ps at 1.5213 ns, 32.347 fF |
| sg13g2_nand2_2 | A->Y | default | rise_transition | -11.22% 16.87 ps at 0.4851 ns, 23.9 fF | +2.18% 1.83 ps at 0.11312 ns, 32.347 fF |
| sg13g2_nand2_2 | A->Y | default | cell_fall | -12.27% 24.44 ps at 0.4851 ns, 23.9 fF | -2.48% 5.25 ps at 0.39442 ns, 32.347 fF |
| sg13g2_nand2_2 | A->Y | default | fall_transition | -10.46% 17.04 ps at 0.4851 ns, 23.9 fF | +2.05% 2.35 ps at 0.15182 ns, 32.347 fF |
| sg13g2_nand2_2 | B->Y | default | cell_rise | -11.64% 35.22 ps at 1.8852 ns, 23.9 fF | -2.47% 4.64 ps at 0.39442 ns, 32.347 fF |
| sg13g2_nand2_2 | B->Y | default | rise_transition | -10.87% 16.65 ps at 0.4851 ns, 23.9 fF | +2.47% 2.26 ps at 0.1353 ns, 32.347 fF |
| sg13g2_nand2_2 | B->Y | default | cell_fall | -12.26% 41.27 ps at 1.8852 ns, 23.9 fF | -2.43% 10.01 ps at 2.1435 ns, 32.347 fF |
| sg13g2_nand2_2 | B->Y | default | fall_transition | -7.91% 24.59 ps at 1.8852 ns, 23.9 fF | +1.82% 2.01 ps at 0.1353 ns, 32.347 fF |
| sg13g2_a21oi_1 | A1->Y | default | cell_rise | -10.21% 36.55 ps at 1.8852 ns, 12.2 fF | -2.28% 7.49 ps at 0.9519 ns, 17.02 fF |
| sg13g2_a21oi_1 | A1->Y | default | rise_transition | +6.89% 2.25 ps at 0.0576 ns, 1 fF | -1.69% 2.47 ps at 0.9519 ns, 1 fF |
| sg13g2_a21oi_1 | A1->Y | default | cell_fall | -7.72% 17.21 ps at 0.4851 ns, 12.2 fF | -2.49% 6.36 ps at 0.4851 ns, 17.02 fF |
| sg13g2_a21oi_1 | A1->Y | default | fall_transition | -7.45% 18.85 ps at 0.9519 ns, 12.2 fF | -2.06% 5.87 ps at 0.9519 ns, 17.02 fF |
| sg13g2_a21oi_1 | A2->Y | default | cell_rise | -7.59% 29.56 ps at 1.8852 ns, 12.2 fF | -1.74% 2.67 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_a21oi_1 | A2->Y | default | rise_transition | -5.21% 18.81 ps at 1.8852 ns, 12.2 fF | +2.33% 0.99 ps at 0.069494 ns, 1 fF |
| sg13g2_a21oi_1 | A2->Y | default | cell_fall | -7.72% 28.49 ps at 1.8852 ns, 12.2 fF | -2.03% 2.90 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_a21oi_1 | A2->Y | default | fall_transition | -6.33% 21.15 ps at 1.8852 ns, 12.2 fF | -2.07% 3.29 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_a21oi_1 | B1->Y | default | cell_rise | -7.90% 19.95 ps at 0.4851 ns, 12.2 fF | -1.52% 4.07 ps at 0.39442 ns, 17.02 fF |
| sg13g2_a21oi_1 | B1->Y | default | rise_transition | -7.34% 20.89 ps at 0.9519 ns, 12.2 fF | -2.16% 1.29 ps at 0.1353 ns, 1 fF |
| sg13g2_a21oi_1 | B1->Y | default | cell_fall | -12.69% 34.61 ps at 1.8852 ns, 12.2 fF | -2.30% 1.83 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_a21oi_1 | B1->Y | default | fall_transition | +6.48% 3.66 ps at 0.0576 ns, 12.2 fF | +2.40% 1.98 ps at 0.1353 ns, 17.02 fF |
| sg13g2_a21oi_1 | B1->Y | A1=0,A2=0 | cell_rise | -10.50% 21.76 ps at 0.4851 ns, 12.2 fF | -1.95% 1.96 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_a21oi_1 | B1->Y | A1=0,A2=0 | rise_transition | -8.92% 15.80 ps at 0.4851 ns, 12.2 fF | +3.45% 0.92 ps at 0.030494 ns, 1.5997 fF |
| sg13g2_a21oi_1 | B1->Y | A1=0,A2=0 | cell_fall | -13.17% 35.94 ps at 1.8852 ns, 12.2 fF | -2.31% 1.82 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_a21oi_1 | B1->Y | A1=0,A2=0 | fall_transition | -9.28% 12.82 ps at 0.4851 ns, 12.2 fF | +2.39% 1.82 ps at 0.1353 ns, 17.02 fF |
| sg13g2_a21oi_1 | B1->Y | A1=0,A2=1 | cell_rise | -9.86% 23.20 ps at 0.4851 ns, 12.2 fF | -1.75% 4.45 ps at 0.39442 ns, 17.02 fF |
| sg13g2_a21oi_1 | B1->Y | A1=0,A2=1 | rise_transition | -7.85% 21.63 ps at 0.9519 ns, 12.2 fF | +3.09% 0.97 ps at 0.030494 ns, 1 fF |
| sg13g2_a21oi_1 | B1->Y | A1=0,A2=1 | cell_fall | -14.33% 37.80 ps at 1.8852 ns, 12.2 fF | -2.35% 7.83 ps at 2.1435 ns, 17.02 fF |
| sg13g2_a21oi_1 | B1->Y | A1=0,A2=1 | fall_transition | -9.16% 12.68 ps at 0.4851 ns, 12.2 fF | +2.40% 1.82 ps at 0.1353 ns, 17.02 fF |
| sg13g2_a21oi_1 | B1->Y | A1=1,A2=0 | cell_rise | -7.90% 19.95 ps at 0.4851 ns, 12.2 fF | -1.52% 4.07 ps at 0.39442 ns, 17.02 fF |
| sg13g2_a21oi_1 | B1->Y | A1=1,A2=0 | rise_transition | -7.34% 20.89 ps at 0.9519 ns, 12.2 fF | -2.16% 1.29 ps at 0.1353 ns, 1 fF |
| sg13g2_a21oi_1 | B1->Y | A1=1,A2=0 | cell_fall | -12.51% 34.01 ps at 1.8852 ns, 12.2 fF | -2.30% 1.83 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_a21oi_1 | B1->Y | A1=1,A2=0 | fall_transition | +6.48% 3.66 ps at 0.0576 ns, 12.2 fF | +2.40% 1.98 ps at 0.1353 ns, 17.02 fF |
| sg13g2_nor3_1 | A->Y | default | cell_rise | -6.78% 28.28 ps at 1.8852 ns, 12.2 fF | -1.10% 1.22 ps at 0.1353 ns, 1 fF |
| sg13g2_nor3_1 | A->Y | default | rise_transition | -2.08% 8.15 ps at 1.8852 ns, 12.2 fF | +0.80% 0.52 ps at 0.1353 ns, 1 fF |
| sg13g2_nor3_1 | A->Y | default | cell_fall | -8.04% 24.91 ps at 1.8852 ns, 12.2 fF | -1.85% 1.68 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_nor3_1 | A->Y | default | fall_transition | -6.40% 9.48 ps at 0.4851 ns, 12.2 fF | +1.53% 1.12 ps at 0.1353 ns, 13.209 fF |
| sg13g2_nor3_1 | B->Y | default | cell_rise | -6.92% 33.87 ps at 1.8852 ns, 12.2 fF | -1.19% 1.32 ps at 0.1353 ns, 1.5997 fF |
| sg13g2_nor3_1 | B->Y | default | rise_transition | -3.73% 15.75 ps at 1.8852 ns, 12.2 fF | +1.10% 0.68 ps at 0.080295 ns, 1 fF |
| sg13g2_nor3_1 | B->Y | default | cell_fall | -10.45% 29.33 ps at 1.8852 ns, 12.2 fF | -1.94% 1.69 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_nor3_1 | B->Y | default | fall_transition | -7.14% 15.80 ps at 0.9519 ns, 12.2 fF | +3.19% 0.60 ps at 0.030494 ns, 1 fF |
| sg13g2_nor3_1 | C->Y | default | cell_rise | -7.54% 22.24 ps at 0.4851 ns, 12.2 fF | -1.46% 5.29 ps at 0.55012 ns, 17.02 fF |
| sg13g2_nor3_1 | C->Y | default | rise_transition | -6.32% 21.25 ps at 0.9519 ns, 12.2 fF | +1.26% 1.88 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_nor3_1 | C->Y | default | cell_fall | -15.15% 37.17 ps at 1.8852 ns, 12.2 fF | -2.40% 6.84 ps at 1.5213 ns, 17.02 fF |
| sg13g2_nor3_1 | C->Y | default | fall_transition | -7.82% 10.92 ps at 0.4851 ns, 12.2 fF | +2.35% 1.78 ps at 0.1353 ns, 17.02 fF |
| sg13g2_xnor2_1 | A->Y | default | cell_rise | +5.42% 6.92 ps at 0.0186 ns, 12.2 fF | -2.25% 10.21 ps at 1.8852 ns, 17.02 fF |
| sg13g2_xnor2_1 | A->Y | default | rise_transition | -5.28% 19.22 ps at 1.8852 ns, 12.2 fF | +2.09% 0.99 ps at 0.069494 ns, 1 fF |
| sg13g2_xnor2_1 | A->Y | default | cell_fall | +7.29% 29.88 ps at 2.5074 ns, 12.2 fF | -1.97% 11.01 ps at 1.8852 ns, 31.2 fF |
| sg13g2_xnor2_1 | A->Y | default | fall_transition | -6.14% 20.48 ps at 1.8852 ns, 12.2 fF | +2.52% 0.84 ps at 0.069494 ns, 1 fF |
| sg13g2_xnor2_1 | A->Y | B=0 | cell_rise | -7.21% 28.42 ps at 1.8852 ns, 12.2 fF | -2.25% 10.21 ps at 1.8852 ns, 17.02 fF |
| sg13g2_xnor2_1 | A->Y | B=0 | rise_transition | -5.28% 19.22 ps at 1.8852 ns, 12.2 fF | +2.09% 0.99 ps at 0.069494 ns, 1 fF |
| sg13g2_xnor2_1 | A->Y | B=0 | cell_fall | -7.87% 28.87 ps at 1.8852 ns, 12.2 fF | -2.49% 10.51 ps at 1.8852 ns, 17.02 fF |
| sg13g2_xnor2_1 | A->Y | B=0 | fall_transition | -6.14% 20.48 ps at 1.8852 ns, 12.2 fF | +2.52% 0.84 ps at 0.069494 ns, 1 fF |
| sg13g2_xnor2_1 | A->Y | B=1 | cell_rise | -4.58% 14.39 ps at 1.8852 ns, 12.2 fF | -1.81% 4.82 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_xnor2_1 | A->Y | B=1 | rise_transition | -3.61% 4.23 ps at 2.5074 ns, 12.2 fF | -1.64% 1.17 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_xnor2_1 | A->Y | B=1 | cell_fall | -3.32% 12.14 ps at 1.8852 ns, 12.2 fF | -1.59% 3.90 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_xnor2_1 | A->Y | B=1 | fall_transition | +3.18% 3.05 ps at 0.6408 ns, 12.2 fF | -1.27% 0.92 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_xnor2_1 | B->Y | default | cell_rise | +6.40% 7.66 ps at 0.0186 ns, 12.2 fF | +2.49% 4.77 ps at 0.6408 ns, 3.5184 fF |
| sg13g2_xnor2_1 | B->Y | default | rise_transition | -7.29% 21.32 ps at 0.9519 ns, 12.2 fF | -2.11% 7.07 ps at 0.9519 ns, 17.02 fF |
| sg13g2_xnor2_1 | B->Y | default | cell_fall | +10.33% 37.34 ps at 2.5074 ns, 12.2 fF | +2.58% 6.73 ps at 0.6408 ns, 17.02 fF |
| sg13g2_xnor2_1 | B->Y | default | fall_transition | -6.32% 20.81 ps at 1.8852 ns, 12.2 fF | +2.40% 3.00 ps at 0.2067 ns, 17.02 fF |
| sg13g2_xnor2_1 | B->Y | A=0 | cell_rise | -7.52% 19.37 ps at 0.4851 ns, 12.2 fF | -2.42% 7.18 ps at 0.4851 ns, 17.02 fF |
| sg13g2_xnor2_1 | B->Y | A=0 | rise_transition | -7.29% 21.32 ps at 0.9519 ns, 12.2 fF | -2.11% 7.07 ps at 0.9519 ns, 17.02 fF |
| sg13g2_xnor2_1 | B->Y | A=0 | cell_fall | -11.51% 37.81 ps at 1.8852 ns, 12.2 fF | -3.05% 11.86 ps at 1.8852 ns, 17.02 fF |
| sg13g2_xnor2_1 | B->Y | A=0 | fall_transition | -6.32% 20.81 ps at 1.8852 ns, 12.2 fF | -1.91% 6.96 ps at 1.8852 ns, 17.02 fF |
| sg13g2_xnor2_1 | B->Y | A=1 | cell_rise | -4.49% 14.47 ps at 1.8852 ns, 12.2 fF | -1.68% 5.72 ps at 1.8852 ns, 17.02 fF |
| sg13g2_xnor2_1 | B->Y | A=1 | rise_transition | +3.51% 2.56 ps at 0.3294 ns, 12.2 fF | +1.29% 1.33 ps at 0.9519 ns, 17.02 fF |
| sg13g2_xnor2_1 | B->Y | A=1 | cell_fall | -3.67% 12.14 ps at 1.8852 ns, 12.2 fF | -1.49% 4.20 ps at 1.8852 ns, 3.5184 fF |
| sg13g2_xnor2_1 | B->Y | A=1 | fall_transition | +2.46% 2.46 ps at 0.6408 ns, 12.2 fF | +1.03% 1.33 ps at 0.9519 ns, 17.02 fF |
| sg13g2_mux2_1 | A0->X | default | cell_rise | -5.21% 17.73 ps at 1.8852 ns, 12.2 fF | -2.16% 6.25 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_mux2_1 | A0->X | default | rise_transition | -3.76% 4.89 ps at 2.5074 ns, 12.2 fF | -2.15% 1.40 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_mux2_1 | A0->X | default | cell_fall | -3.53% 7.66 ps at 0.2517 ns, 12.2 fF | -1.55% 6.02 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_mux2_1 | A0->X | default | fall_transition | -3.77% 4.39 ps at 1.8852 ns, 12.2 fF | -2.26% 1.01 ps at 0.2517 ns, 2.9187 fF |
| sg13g2_mux2_1 | A1->X | default | cell_rise | -5.21% 17.70 ps at 1.8852 ns, 12.2 fF | -2.15% 6.22 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_mux2_1 | A1->X | default | rise_transition | -3.74% 4.88 ps at 2.5074 ns, 12.2 fF | -2.14% 1.38 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_mux2_1 | A1->X | default | cell_fall | -3.54% 7.70 ps at 0.2517 ns, 12.2 fF | -1.55% 6.03 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_mux2_1 | A1->X | default | fall_transition | -3.76% 4.38 ps at 1.8852 ns, 12.2 fF | -2.28% 1.02 ps at 0.2517 ns, 2.9187 fF |
| sg13g2_mux2_1 | S->X | default | cell_rise | -2.45% 4.12 ps at 0.0576 ns, 12.2 fF | -1.23% 3.13 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_mux2_1 | S->X | default | rise_transition | -4.78% 5.20 ps at 2.5074 ns, 12.2 fF | -2.16% 1.05 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_mux2_1 | S->X | default | cell_fall | -3.71% 14.81 ps at 1.8852 ns, 12.2 fF | -1.21% 1.93 ps at 0.0576 ns, 2.9187 fF |
| sg13g2_mux2_1 | S->X | default | fall_transition | -4.89% 4.60 ps at 1.8852 ns, 12.2 fF | -1.76% 0.87 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_mux2_1 | S->X | A0=0,A1=1 | cell_rise | -4.75% 16.11 ps at 1.8852 ns, 12.2 fF | -1.77% 4.12 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_mux2_1 | S->X | A0=0,A1=1 | rise_transition | -4.78% 5.20 ps at 2.5074 ns, 12.2 fF | -2.16% 1.05 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_mux2_1 | S->X | A0=0,A1=1 | cell_fall | -3.85% 15.37 ps at 1.8852 ns, 12.2 fF | -1.37% 3.71 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_mux2_1 | S->X | A0=0,A1=1 | fall_transition | -4.89% 4.60 ps at 1.8852 ns, 12.2 fF | -1.76% 0.87 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_mux2_1 | S->X | A0=1,A1=0 | cell_rise | -2.45% 4.12 ps at 0.0576 ns, 12.2 fF | -1.23% 3.13 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_mux2_1 | S->X | A0=1,A1=0 | rise_transition | +1.78% 1.19 ps at 1.263 ns, 12.2 fF | +0.48% 0.42 ps at 2.5074 ns, 17.02 fF |
| sg13g2_mux2_1 | S->X | A0=1,A1=0 | cell_fall | -3.38% 6.55 ps at 0.0576 ns, 12.2 fF | -1.21% 1.93 ps at 0.0576 ns, 2.9187 fF |
| sg13g2_mux2_1 | S->X | A0=1,A1=0 | fall_transition | -1.63% 1.05 ps at 2.5074 ns, 12.2 fF | -0.93% 0.32 ps at 2.5074 ns, 2.9187 fF |
| sg13g2_buf_8 | A->X | default | cell_rise | -5.93% 18.37 ps at 1.8852 ns, 94.1 fF | -2.03% 4.29 ps at 0.9519 ns, 32.146 fF |
| sg13g2_buf_8 | A->X | default | rise_transition | +4.94% 3.01 ps at 0.174 ns, 94.1 fF | +2.68% 0.75 ps at 0.2517 ns, 13.682 fF |
| sg13g2_buf_8 | A->X | default | cell_fall | -5.46% 13.89 ps at 0.9519 ns, 94.1 fF | -1.87% 4.18 ps at 0.9519 ns, 32.146 fF |
| sg13g2_buf_8 | A->X | default | fall_transition | -4.03% 4.01 ps at 1.8852 ns, 94.1 fF | +4.76% 0.64 ps at 0.069494 ns, 1 fF |

## Cost

Points are arc-state points (both output edges, a transient each). CPU seconds are GNU time's user plus system seconds of each ngspice deck, as the deck's cache entry recorded them when it ran (so a study read back from the cache states the cost of the runs behind it), summed; the study's decks and the final sweep's are counted apart. The plan's budget for the study is 3 times the final grid's points, but the check round alone runs (n1 - 1) n2 + n1 (n2 - 1) + (n1 - 1)(n2 - 1) midpoints on an n1 x n2 grid: 120 on 7 x 7 (2.45 times its 49 points), 573 on 14 x 15 (2.73 times 210), so with the grid's own points no study can stay under 3.45 times.

| cell | arc-states | final grid points | study points | study / grid | study decks | study CPU s | sweep CPU s |
|---|---:|---:|---:|---:|---:|---:|---:|
| sg13g2_inv_1 | 1 | 143 | 685 | 4.79 | 20 | 52.0 | 11.6 |
| sg13g2_buf_1 | 1 | 63 | 247 | 3.92 | 8 | 37.5 | 9.8 |
| sg13g2_nand2_1 | 2 | 335 | 1598 | 4.77 | 41 | 244.8 | 47.9 |
| sg13g2_nor2_1 | 2 | 286 | 1358 | 4.75 | 36 | 220.5 | 47.8 |
| sg13g2_nand2_2 | 2 | 338 | 1634 | 4.83 | 42 | 247.3 | 48.5 |
| sg13g2_a21oi_1 | 5 | 619 | 2882 | 4.66 | 74 | 682.4 | 151.6 |
| sg13g2_nor3_1 | 3 | 492 | 2376 | 4.83 | 62 | 675.9 | 152.8 |
| sg13g2_xnor2_1 | 4 | 424 | 1924 | 4.54 | 49 | 714.4 | 183.9 |
| sg13g2_mux2_1 | 6 | 396 | 1578 | 3.98 | 40 | 605.7 | 176.7 |
| sg13g2_buf_8 | 1 | 80 | 340 | 4.25 | 11 | 55.3 | 13.1 |
| all | | 3176 | 14622 | 4.60 | | 3535.8 | 843.8 |

This run ran 393 of the 393 decks (study and final sweep) and read the other 0 from the cache, where an earlier run of the same deck text left them with their CPU seconds.

## Second simulation

Every grid point was run twice: in the loop (its own deck and window) and in the final sweep (a chain deck). Greatest differences:
- 0.534%, 0.399 ps: fall_transition of sg13g2_nand2_2 B Y state A=1 at slew 0.3294 ns, load 6.8411 fF
- 0.440%, 0.424 ps: fall_transition of sg13g2_a21oi_1 B1 Y state A1=1,A2=0 at slew 0.3294 ns, load 4.8374 fF

## Left out

Arcs whose check failed; their cells are not written at slow_1p35V_125C:

- sg13g2_nand2_2 A Y: 13 midpoints miss half the bound and every interval they lie in has had 4 insertions (index_2 1e-15..4.68e-14); worst cell_rise default slew 1.5213 ns load 32.347 fF: table 295.50 ps, ngspice 304.54 ps, -2.97% 9.03 ps
- sg13g2_xnor2_1 B Y: 3 midpoints miss half the bound and every interval they lie in has had 4 insertions (index_2 1e-15..2.34e-14); worst cell_fall A=0 slew 1.8852 ns load 17.02 fF: table 377.07 ps, ngspice 388.92 ps, -3.05% 11.86 ps
