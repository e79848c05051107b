# Grid study at fast_1p65V_m40C

Run: `alvos midpoints -corner fast_1p65V_m40C -cells {sg13g2_inv_1 sg13g2_buf_1 sg13g2_nand2_1 sg13g2_nor2_1 sg13g2_nand2_2 sg13g2_a21oi_1 sg13g2_nor3_1 sg13g2_xnor2_1 sg13g2_mux2_1 sg13g2_buf_8} -jobs 2`, run id "midpoints 2026-12-22 23:38 UTC", 61 min 36 s wall on this machine (decks found in the cache are not run again), with ngspice-45. Grids file: grids/fast_1p65V_m40C.tsv (merged by arc).

Method (architecture section 6): from the kit's grid of each arc, every interval midpoint of every table that write-lib writes (the default table, which holds the slowest side state point by point, and each `when` state's own) in slew, in load and in both is interpolated bilinearly and run directly in ngspice. The default table is judged against the greatest of the states' direct runs there. Where a midpoint misses half the arcs bar (5% and 2 ps, from signoff/alvos.limits.toml), the geometric mean of its interval's ends is inserted on the axis that shows it (both where only the centre misses); at most 4 insertion rounds and 4 insertions inside one kit interval. Each round runs only points not run before. The check round judges the final grid as the sweep runs it (one chain deck a cell, the deck write-lib uses) against the loop's direct runs at every midpoint; an arc whose check misses is not written.

## Arcs

| cell | arc | index_1 (ns) count, added | index_2 (pF) count, added | rounds | check |
|---|---|---|---|---:|---|
| sg13g2_inv_1 | A->Y | 14: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796 | 11: 0.0021994, 0.00326179, 0.00483736, 0.0106393 | 3 | pass |
| sg13g2_buf_1 | A->X | 8: 0.042388 | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_nand2_1 | A->Y | 16: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.4992, 1.7796, 2.1124 | 14: 0.00148304, 0.0021994, 0.00483736, 0.0106393, 0.0302093, 0.0502713, 0.0836564 | 3 | fail |
| sg13g2_nand2_1 | B->Y | 12: 0.042388, 0.06399, 0.45943, 0.89963, 1.7796 | 11: 0.0021994, 0.00483736, 0.00717398, 0.0106393 | 3 | pass |
| sg13g2_nor2_1 | A->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 11: 0.0021994, 0.00483736, 0.00717398, 0.0106393 | 3 | pass |
| sg13g2_nor2_1 | B->Y | 14: 0.042388, 0.06399, 0.45943, 0.89963, 1.4992, 1.7796, 2.1124 | 16: 0.0021994, 0.00326179, 0.00483736, 0.0106393, 0.0302093, 0.0502713, 0.0836564, 0.139427, 0.232379 | 3 | fail |
| sg13g2_nand2_2 | A->Y | 11: 0.042388, 0.45943, 0.89963, 1.7796 | 14: 0.00261554, 0.00423002, 0.00684105, 0.0178931, 0.0604185, 0.100542, 0.167313 | 3 | fail |
| sg13g2_nand2_2 | B->Y | 15: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796, 2.1124 | 11: 0.00261554, 0.00684105, 0.0110638, 0.0178931 | 3 | pass |
| sg13g2_a21oi_1 | A1->Y | 10: 0.042388, 0.89963, 1.7796 | 11: 0.0021994, 0.00483736, 0.00717398, 0.0106393 | 3 | pass |
| sg13g2_a21oi_1 | A2->Y | 9: 0.042388, 1.7796 | 10: 0.00483736, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_a21oi_1 | B1->Y | 14: 0.042388, 0.06399, 0.45943, 0.89963, 1.4992, 1.7796, 2.1124 | 11: 0.0021994, 0.00326179, 0.00483736, 0.0106393 | 4 | fail |
| sg13g2_nor3_1 | A->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 11: 0.0021994, 0.00483736, 0.00717398, 0.0106393 | 3 | pass |
| sg13g2_nor3_1 | B->Y | 11: 0.042388, 0.45943, 0.89963, 1.7796 | 11: 0.0021994, 0.00326179, 0.00483736, 0.0106393 | 3 | fail |
| sg13g2_nor3_1 | C->Y | 14: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.4992, 1.7796 | 15: 0.0021994, 0.00326179, 0.00483736, 0.0106393, 0.0302093, 0.0502713, 0.0836564, 0.139427 | 3 | fail |
| sg13g2_xnor2_1 | A->Y | 8: 0.042388 | 11: 0.0021994, 0.00483736, 0.00717398, 0.0106393 | 3 | fail |
| sg13g2_xnor2_1 | B->Y | 14: 0.042388, 0.06399, 0.078622, 0.45943, 0.89963, 1.7796, 2.1124 | 11: 0.0021994, 0.00326179, 0.00483736, 0.0106393 | 3 | fail |
| sg13g2_mux2_1 | A0->X | 11: 0.042388, 0.45943, 0.89963, 1.7796 | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_mux2_1 | A1->X | 11: 0.042388, 0.45943, 0.89963, 1.7796 | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_mux2_1 | S->X | 10: 0.042388, 0.89963, 1.7796 | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_buf_8 | A->X | 8: 0.042388 | 10: 0.0136821, 0.0506092, 0.0973347 | 3 | pass |

## Tables

Worst midpoint error of each table on the kit's grid (first round) and in the check round; the worst is the point furthest past the bar (the smaller of its two ratios to 5% and 2 ps). Errors are table minus ngspice.

| cell | arc | group | table | kit grid | check round |
|---|---|---|---|---|---|
| sg13g2_inv_1 | A->Y | default | cell_rise | -12.45% 4.97 ps at 0.0576 ns, 12.2 fF | -2.14% 1.15 ps at 0.080295 ns, 17.02 fF |
| sg13g2_inv_1 | A->Y | default | rise_transition | -9.41% 4.83 ps at 0.1353 ns, 12.2 fF | +2.18% 0.80 ps at 0.030494 ns, 17.02 fF |
| sg13g2_inv_1 | A->Y | default | cell_fall | -13.25% 17.67 ps at 1.8852 ns, 12.2 fF | -2.16% 3.69 ps at 2.1435 ns, 17.02 fF |
| sg13g2_inv_1 | A->Y | default | fall_transition | -9.51% 6.14 ps at 0.2517 ns, 12.2 fF | +2.60% 0.77 ps at 0.030494 ns, 17.02 fF |
| sg13g2_buf_1 | A->X | default | cell_rise | -5.16% 2.61 ps at 0.0576 ns, 12.2 fF | -2.01% 0.80 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_buf_1 | A->X | default | rise_transition | -3.45% 1.68 ps at 0.9519 ns, 12.2 fF | +1.08% 0.44 ps at 0.2517 ns, 17.02 fF |
| sg13g2_buf_1 | A->X | default | cell_fall | -6.24% 3.18 ps at 0.0576 ns, 12.2 fF | -2.00% 0.82 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_buf_1 | A->X | default | fall_transition | -3.36% 2.00 ps at 1.8852 ns, 12.2 fF | -1.08% 0.49 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_nand2_1 | A->Y | default | cell_rise | -17.48% 19.36 ps at 1.8852 ns, 12.2 fF | -2.59% 1.84 ps at 2.3099 ns, 7.7383 fF |
| sg13g2_nand2_1 | A->Y | default | rise_transition | -8.22% 6.12 ps at 0.2517 ns, 12.2 fF | +2.00% 0.77 ps at 0.030494 ns, 17.02 fF |
| sg13g2_nand2_1 | A->Y | default | cell_fall | -8.94% 10.85 ps at 0.4851 ns, 12.2 fF | -1.52% 1.19 ps at 0.11312 ns, 17.02 fF |
| sg13g2_nand2_1 | A->Y | default | fall_transition | -7.23% 8.26 ps at 0.4851 ns, 12.2 fF | +2.34% 0.69 ps at 0.030494 ns, 7.7383 fF |
| sg13g2_nand2_1 | B->Y | default | cell_rise | -9.47% 14.69 ps at 1.8852 ns, 12.2 fF | -2.42% 2.18 ps at 0.2517 ns, 17.02 fF |
| sg13g2_nand2_1 | B->Y | default | rise_transition | -7.62% 5.84 ps at 0.2517 ns, 12.2 fF | -1.86% 1.60 ps at 0.2517 ns, 17.02 fF |
| sg13g2_nand2_1 | B->Y | default | cell_fall | -9.94% 17.26 ps at 1.8852 ns, 12.2 fF | -1.92% 1.82 ps at 0.2517 ns, 17.02 fF |
| sg13g2_nand2_1 | B->Y | default | fall_transition | -5.67% 8.75 ps at 0.9519 ns, 12.2 fF | -1.18% 0.51 ps at 0.2517 ns, 1.5997 fF |
| sg13g2_nor2_1 | A->Y | default | cell_rise | -8.98% 17.74 ps at 1.8852 ns, 12.2 fF | -1.57% 3.84 ps at 2.1435 ns, 17.02 fF |
| sg13g2_nor2_1 | A->Y | default | rise_transition | -4.44% 7.26 ps at 0.9519 ns, 12.2 fF | +1.34% 0.51 ps at 0.030494 ns, 7.174 fF |
| sg13g2_nor2_1 | A->Y | default | cell_fall | -10.25% 13.91 ps at 1.8852 ns, 12.2 fF | -2.38% 1.58 ps at 0.1353 ns, 17.02 fF |
| sg13g2_nor2_1 | A->Y | default | fall_transition | -7.22% 5.09 ps at 0.2517 ns, 12.2 fF | +2.01% 0.67 ps at 0.030494 ns, 17.02 fF |
| sg13g2_nor2_1 | B->Y | default | cell_rise | -8.36% 6.81 ps at 0.1353 ns, 12.2 fF | -2.07% 2.53 ps at 0.2517 ns, 17.02 fF |
| sg13g2_nor2_1 | B->Y | default | rise_transition | -6.97% 6.58 ps at 0.2517 ns, 12.2 fF | +1.96% 0.78 ps at 0.030494 ns, 7.7383 fF |
| sg13g2_nor2_1 | B->Y | default | cell_fall | -25.46% 19.34 ps at 2.5074 ns, 12.2 fF | -4.65% 1.89 ps at 2.3099 ns, 7.7383 fF |
| sg13g2_nor2_1 | B->Y | default | fall_transition | -8.50% 8.66 ps at 0.4851 ns, 12.2 fF | +2.42% 0.73 ps at 0.030494 ns, 17.02 fF |
| sg13g2_nand2_2 | A->Y | default | cell_rise | -23.58% 22.34 ps at 2.5074 ns, 23.9 fF | -5.53% 2.53 ps at 2.1435 ns, 12.367 fF |
| sg13g2_nand2_2 | A->Y | default | rise_transition | -9.99% 7.28 ps at 0.2517 ns, 23.9 fF | +2.56% 0.91 ps at 0.030494 ns, 32.347 fF |
| sg13g2_nand2_2 | A->Y | default | cell_fall | -10.72% 12.88 ps at 0.4851 ns, 23.9 fF | -2.93% 1.18 ps at 0.069494 ns, 12.367 fF |
| sg13g2_nand2_2 | A->Y | default | fall_transition | -8.93% 10.05 ps at 0.4851 ns, 23.9 fF | +2.62% 1.46 ps at 0.069494 ns, 32.347 fF |
| sg13g2_nand2_2 | B->Y | default | cell_rise | -11.95% 17.08 ps at 1.8852 ns, 23.9 fF | -2.48% 3.94 ps at 1.5213 ns, 32.347 fF |
| sg13g2_nand2_2 | B->Y | default | rise_transition | -9.12% 6.80 ps at 0.2517 ns, 23.9 fF | +2.18% 0.83 ps at 0.030494 ns, 32.347 fF |
| sg13g2_nand2_2 | B->Y | default | cell_fall | -11.59% 15.43 ps at 0.9519 ns, 23.9 fF | -2.37% 4.43 ps at 1.5213 ns, 32.347 fF |
| sg13g2_nand2_2 | B->Y | default | fall_transition | -6.77% 10.28 ps at 0.9519 ns, 23.9 fF | -1.39% 3.11 ps at 1.5213 ns, 32.347 fF |
| sg13g2_a21oi_1 | A1->Y | default | cell_rise | -12.53% 19.95 ps at 1.8852 ns, 12.2 fF | -2.26% 2.94 ps at 0.4851 ns, 17.02 fF |
| sg13g2_a21oi_1 | A1->Y | default | rise_transition | -4.61% 8.01 ps at 0.9519 ns, 12.2 fF | +1.38% 0.58 ps at 0.069494 ns, 7.174 fF |
| sg13g2_a21oi_1 | A1->Y | default | cell_fall | -6.86% 8.91 ps at 0.4851 ns, 12.2 fF | -2.14% 3.20 ps at 0.4851 ns, 17.02 fF |
| sg13g2_a21oi_1 | A1->Y | default | fall_transition | -6.51% 12.20 ps at 0.9519 ns, 12.2 fF | +2.18% 1.38 ps at 0.069494 ns, 17.02 fF |
| sg13g2_a21oi_1 | A2->Y | default | cell_rise | -7.51% 15.18 ps at 1.8852 ns, 12.2 fF | -2.04% 1.98 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_a21oi_1 | A2->Y | default | rise_transition | -4.77% 12.53 ps at 1.8852 ns, 12.2 fF | -1.40% 1.78 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_a21oi_1 | A2->Y | default | cell_fall | -8.07% 14.15 ps at 1.8852 ns, 12.2 fF | -2.27% 1.95 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_a21oi_1 | A2->Y | default | fall_transition | -5.39% 9.10 ps at 0.9519 ns, 12.2 fF | -1.60% 2.05 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_a21oi_1 | B1->Y | default | cell_rise | -6.44% 5.63 ps at 0.1353 ns, 12.2 fF | -1.93% 2.50 ps at 0.2517 ns, 17.02 fF |
| sg13g2_a21oi_1 | B1->Y | default | rise_transition | -6.21% 6.16 ps at 0.2517 ns, 12.2 fF | +1.82% 0.63 ps at 0.030494 ns, 4.8374 fF |
| sg13g2_a21oi_1 | B1->Y | default | cell_fall | -16.30% 17.74 ps at 2.5074 ns, 12.2 fF | -2.98% 2.39 ps at 0.2517 ns, 17.02 fF |
| sg13g2_a21oi_1 | B1->Y | default | fall_transition | +5.58% 2.57 ps at 0.0576 ns, 23.4 fF | +2.17% 0.73 ps at 0.030494 ns, 17.02 fF |
| sg13g2_a21oi_1 | B1->Y | A1=0,A2=0 | cell_rise | -9.32% 6.51 ps at 0.1353 ns, 12.2 fF | -2.32% 1.92 ps at 0.1353 ns, 17.02 fF |
| sg13g2_a21oi_1 | B1->Y | A1=0,A2=0 | rise_transition | -7.64% 6.35 ps at 0.2517 ns, 12.2 fF | -1.80% 1.74 ps at 0.2517 ns, 17.02 fF |
| sg13g2_a21oi_1 | B1->Y | A1=0,A2=0 | cell_fall | -16.85% 18.38 ps at 1.8852 ns, 12.2 fF | -2.98% 2.37 ps at 0.2517 ns, 17.02 fF |
| sg13g2_a21oi_1 | B1->Y | A1=0,A2=0 | fall_transition | -8.41% 8.44 ps at 0.4851 ns, 12.2 fF | +2.43% 0.74 ps at 0.030494 ns, 17.02 fF |
| sg13g2_a21oi_1 | B1->Y | A1=0,A2=1 | cell_rise | -8.34% 6.77 ps at 0.1353 ns, 12.2 fF | -2.08% 2.54 ps at 0.2517 ns, 17.02 fF |
| sg13g2_a21oi_1 | B1->Y | A1=0,A2=1 | rise_transition | -6.94% 6.56 ps at 0.2517 ns, 12.2 fF | +1.89% 0.76 ps at 0.030494 ns, 7.7383 fF |
| sg13g2_a21oi_1 | B1->Y | A1=0,A2=1 | cell_fall | -25.45% 19.33 ps at 2.5074 ns, 12.2 fF | -4.64% 1.89 ps at 2.3099 ns, 7.7383 fF |
| sg13g2_a21oi_1 | B1->Y | A1=0,A2=1 | fall_transition | -8.50% 8.66 ps at 0.4851 ns, 12.2 fF | +2.41% 0.73 ps at 0.030494 ns, 17.02 fF |
| sg13g2_a21oi_1 | B1->Y | A1=1,A2=0 | cell_rise | -6.44% 5.63 ps at 0.1353 ns, 12.2 fF | -1.93% 2.50 ps at 0.2517 ns, 17.02 fF |
| sg13g2_a21oi_1 | B1->Y | A1=1,A2=0 | rise_transition | -6.21% 6.16 ps at 0.2517 ns, 12.2 fF | +1.82% 0.63 ps at 0.030494 ns, 4.8374 fF |
| sg13g2_a21oi_1 | B1->Y | A1=1,A2=0 | cell_fall | -14.98% 14.78 ps at 1.8852 ns, 12.2 fF | -2.98% 2.39 ps at 0.2517 ns, 17.02 fF |
| sg13g2_a21oi_1 | B1->Y | A1=1,A2=0 | fall_transition | +5.58% 2.57 ps at 0.0576 ns, 23.4 fF | +2.17% 0.73 ps at 0.030494 ns, 17.02 fF |
| sg13g2_nor3_1 | A->Y | default | cell_rise | -6.72% 16.01 ps at 1.8852 ns, 12.2 fF | -1.24% 3.60 ps at 2.1435 ns, 17.02 fF |
| sg13g2_nor3_1 | A->Y | default | rise_transition | +3.18% 0.95 ps at 0.0576 ns, 1 fF | +1.41% 0.38 ps at 0.030494 ns, 1 fF |
| sg13g2_nor3_1 | A->Y | default | cell_fall | -9.71% 11.85 ps at 1.8852 ns, 12.2 fF | -2.32% 1.59 ps at 0.1353 ns, 17.02 fF |
| sg13g2_nor3_1 | A->Y | default | fall_transition | +5.53% 2.60 ps at 0.0576 ns, 23.4 fF | +1.73% 0.61 ps at 0.030494 ns, 17.02 fF |
| sg13g2_nor3_1 | B->Y | default | cell_rise | -6.09% 13.50 ps at 0.9519 ns, 12.2 fF | -1.18% 0.67 ps at 0.069494 ns, 4.0496 fF |
| sg13g2_nor3_1 | B->Y | default | rise_transition | -3.67% 10.27 ps at 1.8852 ns, 12.2 fF | +2.83% 0.78 ps at 0.030494 ns, 1 fF |
| sg13g2_nor3_1 | B->Y | default | cell_fall | -20.41% 13.91 ps at 2.5074 ns, 12.2 fF | -4.14% 1.78 ps at 2.1435 ns, 7.7383 fF |
| sg13g2_nor3_1 | B->Y | default | fall_transition | -6.49% 11.18 ps at 0.9519 ns, 12.2 fF | +2.19% 1.24 ps at 0.069494 ns, 31.2 fF |
| sg13g2_nor3_1 | C->Y | default | cell_rise | -6.30% 8.36 ps at 0.2517 ns, 12.2 fF | -1.37% 1.17 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_nor3_1 | C->Y | default | rise_transition | -5.18% 15.15 ps at 1.8852 ns, 12.2 fF | -2.24% 0.92 ps at 0.080295 ns, 1.5997 fF |
| sg13g2_nor3_1 | C->Y | default | cell_fall | -119.32% 19.61 ps at 2.5074 ns, 12.2 fF | -6.66% 3.72 ps at 2.5074 ns, 17.02 fF |
| sg13g2_nor3_1 | C->Y | default | fall_transition | -7.77% 8.13 ps at 0.4851 ns, 12.2 fF | +2.33% 0.70 ps at 0.030494 ns, 17.02 fF |
| sg13g2_xnor2_1 | A->Y | default | cell_rise | -6.18% 12.65 ps at 1.8852 ns, 12.2 fF | -2.34% 5.53 ps at 1.8852 ns, 17.02 fF |
| sg13g2_xnor2_1 | A->Y | default | rise_transition | -4.91% 12.91 ps at 1.8852 ns, 12.2 fF | -1.54% 4.46 ps at 1.8852 ns, 17.02 fF |
| sg13g2_xnor2_1 | A->Y | default | cell_fall | -3.76% 1.79 ps at 0.0576 ns, 1 fF | +3.34% 6.10 ps at 1.263 ns, 17.02 fF |
| sg13g2_xnor2_1 | A->Y | default | fall_transition | -5.23% 8.83 ps at 0.9519 ns, 12.2 fF | -1.63% 4.69 ps at 1.8852 ns, 17.02 fF |
| sg13g2_xnor2_1 | A->Y | B=0 | cell_rise | -7.20% 14.76 ps at 1.8852 ns, 12.2 fF | -2.34% 5.53 ps at 1.8852 ns, 17.02 fF |
| sg13g2_xnor2_1 | A->Y | B=0 | rise_transition | -4.91% 12.91 ps at 1.8852 ns, 12.2 fF | -1.54% 4.46 ps at 1.8852 ns, 17.02 fF |
| sg13g2_xnor2_1 | A->Y | B=0 | cell_fall | -8.23% 14.32 ps at 1.8852 ns, 12.2 fF | -2.63% 5.38 ps at 1.8852 ns, 17.02 fF |
| sg13g2_xnor2_1 | A->Y | B=0 | fall_transition | -5.23% 8.83 ps at 0.9519 ns, 12.2 fF | -1.63% 4.69 ps at 1.8852 ns, 17.02 fF |
| sg13g2_xnor2_1 | A->Y | B=1 | cell_rise | -4.65% 6.76 ps at 1.8852 ns, 12.2 fF | -1.99% 3.10 ps at 1.8852 ns, 17.02 fF |
| sg13g2_xnor2_1 | A->Y | B=1 | rise_transition | -3.88% 1.99 ps at 0.9519 ns, 12.2 fF | +1.08% 0.48 ps at 0.2517 ns, 17.02 fF |
| sg13g2_xnor2_1 | A->Y | B=1 | cell_fall | -3.76% 1.79 ps at 0.0576 ns, 1 fF | -1.40% 0.73 ps at 0.069494 ns, 1.5997 fF |
| sg13g2_xnor2_1 | A->Y | B=1 | fall_transition | +2.64% 1.23 ps at 0.3294 ns, 12.2 fF | +1.04% 0.63 ps at 0.4851 ns, 17.02 fF |
| sg13g2_xnor2_1 | B->Y | default | cell_rise | +7.55% 4.14 ps at 0.0186 ns, 12.2 fF | +2.45% 1.39 ps at 0.06399 ns, 7.7383 fF |
| sg13g2_xnor2_1 | B->Y | default | rise_transition | -6.22% 17.78 ps at 1.8852 ns, 12.2 fF | +1.81% 0.66 ps at 0.030494 ns, 4.8374 fF |
| sg13g2_xnor2_1 | B->Y | default | cell_fall | +4.45% 6.22 ps at 1.263 ns, 12.2 fF | +6.45% 10.44 ps at 1.7796 ns, 17.02 fF |
| sg13g2_xnor2_1 | B->Y | default | fall_transition | -5.88% 9.59 ps at 0.9519 ns, 12.2 fF | +2.24% 2.26 ps at 0.1353 ns, 31.2 fF |
| sg13g2_xnor2_1 | B->Y | A=0 | cell_rise | -6.21% 12.34 ps at 0.9519 ns, 12.2 fF | -1.91% 2.48 ps at 0.2517 ns, 17.02 fF |
| sg13g2_xnor2_1 | B->Y | A=0 | rise_transition | -6.22% 17.78 ps at 1.8852 ns, 12.2 fF | +1.81% 0.66 ps at 0.030494 ns, 4.8374 fF |
| sg13g2_xnor2_1 | B->Y | A=0 | cell_fall | -16.06% 20.08 ps at 1.8852 ns, 12.2 fF | -2.41% 3.74 ps at 1.5213 ns, 17.02 fF |
| sg13g2_xnor2_1 | B->Y | A=0 | fall_transition | -5.88% 9.59 ps at 0.9519 ns, 12.2 fF | -1.16% 0.49 ps at 0.2517 ns, 1 fF |
| sg13g2_xnor2_1 | B->Y | A=1 | cell_rise | -4.71% 2.91 ps at 0.0576 ns, 12.2 fF | -1.13% 0.97 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_xnor2_1 | B->Y | A=1 | rise_transition | -3.06% 2.08 ps at 1.8852 ns, 12.2 fF | +1.37% 0.60 ps at 0.2517 ns, 17.02 fF |
| sg13g2_xnor2_1 | B->Y | A=1 | cell_fall | -4.07% 6.18 ps at 1.8852 ns, 12.2 fF | -1.06% 0.76 ps at 0.2517 ns, 1.5997 fF |
| sg13g2_xnor2_1 | B->Y | A=1 | fall_transition | +1.74% 0.83 ps at 0.2517 ns, 12.2 fF | +1.06% 0.68 ps at 0.6408 ns, 17.02 fF |
| sg13g2_mux2_1 | A0->X | default | cell_rise | -5.34% 8.63 ps at 1.8852 ns, 12.2 fF | -2.00% 1.13 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_mux2_1 | A0->X | default | rise_transition | -5.34% 3.69 ps at 1.8852 ns, 12.2 fF | -0.83% 0.67 ps at 2.1435 ns, 17.02 fF |
| sg13g2_mux2_1 | A0->X | default | cell_fall | -3.69% 2.87 ps at 0.0576 ns, 12.2 fF | -1.62% 1.08 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_mux2_1 | A0->X | default | fall_transition | -5.02% 3.35 ps at 1.8852 ns, 12.2 fF | +1.29% 0.37 ps at 0.069494 ns, 10.639 fF |
| sg13g2_mux2_1 | A1->X | default | cell_rise | -5.34% 8.62 ps at 1.8852 ns, 12.2 fF | -2.00% 1.13 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_mux2_1 | A1->X | default | rise_transition | -5.33% 3.68 ps at 1.8852 ns, 12.2 fF | -0.84% 0.68 ps at 2.1435 ns, 17.02 fF |
| sg13g2_mux2_1 | A1->X | default | cell_fall | -3.69% 2.87 ps at 0.0576 ns, 12.2 fF | -1.61% 1.07 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_mux2_1 | A1->X | default | fall_transition | -5.04% 3.36 ps at 1.8852 ns, 12.2 fF | +1.30% 0.37 ps at 0.069494 ns, 10.639 fF |
| sg13g2_mux2_1 | S->X | default | cell_rise | -4.19% 3.48 ps at 0.0576 ns, 12.2 fF | -1.21% 0.85 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_mux2_1 | S->X | default | rise_transition | -5.14% 3.13 ps at 1.8852 ns, 12.2 fF | -1.48% 0.34 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_mux2_1 | S->X | default | cell_fall | -4.41% 4.04 ps at 0.0576 ns, 12.2 fF | +1.15% 1.42 ps at 0.4851 ns, 7.7383 fF |
| sg13g2_mux2_1 | S->X | default | fall_transition | -5.02% 2.87 ps at 1.8852 ns, 12.2 fF | -1.39% 0.32 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_mux2_1 | S->X | A0=0,A1=1 | cell_rise | -5.03% 7.49 ps at 1.8852 ns, 12.2 fF | -1.69% 1.52 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_mux2_1 | S->X | A0=0,A1=1 | rise_transition | -5.14% 3.13 ps at 1.8852 ns, 12.2 fF | -1.48% 0.34 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_mux2_1 | S->X | A0=0,A1=1 | cell_fall | -3.83% 2.95 ps at 0.0576 ns, 12.2 fF | -1.32% 1.50 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_mux2_1 | S->X | A0=0,A1=1 | fall_transition | -5.02% 2.87 ps at 1.8852 ns, 12.2 fF | -1.39% 0.32 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_mux2_1 | S->X | A0=1,A1=0 | cell_rise | -4.19% 3.48 ps at 0.0576 ns, 12.2 fF | -1.21% 0.85 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_mux2_1 | S->X | A0=1,A1=0 | rise_transition | +1.03% 0.32 ps at 0.3294 ns, 12.2 fF | +0.54% 0.23 ps at 2.1435 ns, 17.02 fF |
| sg13g2_mux2_1 | S->X | A0=1,A1=0 | cell_fall | -4.41% 4.04 ps at 0.0576 ns, 12.2 fF | -1.08% 0.86 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_mux2_1 | S->X | A0=1,A1=0 | fall_transition | -1.69% 0.52 ps at 1.8852 ns, 12.2 fF | -0.78% 0.14 ps at 2.5074 ns, 2.9187 fF |
| sg13g2_buf_8 | A->X | default | cell_rise | -6.61% 3.61 ps at 0.0576 ns, 94.1 fF | -2.14% 0.99 ps at 0.069494 ns, 32.146 fF |
| sg13g2_buf_8 | A->X | default | rise_transition | -2.93% 1.49 ps at 0.9519 ns, 94.1 fF | +2.34% 0.78 ps at 0.9519 ns, 13.682 fF |
| sg13g2_buf_8 | A->X | default | cell_fall | -7.24% 4.11 ps at 0.0576 ns, 94.1 fF | -2.17% 1.07 ps at 0.069494 ns, 32.146 fF |
| sg13g2_buf_8 | A->X | default | fall_transition | -2.95% 1.20 ps at 0.6408 ns, 94.1 fF | +2.28% 0.76 ps at 0.9519 ns, 13.682 fF |

## Cost

Points are arc-state points (both output edges, a transient each). CPU seconds are GNU time's user plus system seconds of each ngspice deck, as the deck's cache entry recorded them when it ran (so a study read back from the cache states the cost of the runs behind it), summed; the study's decks and the final sweep's are counted apart. The plan's budget for the study is 3 times the final grid's points, but the check round alone runs (n1 - 1) n2 + n1 (n2 - 1) + (n1 - 1)(n2 - 1) midpoints on an n1 x n2 grid: 120 on 7 x 7 (2.45 times its 49 points), 573 on 14 x 15 (2.73 times 210), so with the grid's own points no study can stay under 3.45 times.

| cell | arc-states | final grid points | study points | study / grid | study decks | study CPU s | sweep CPU s |
|---|---:|---:|---:|---:|---:|---:|---:|
| sg13g2_inv_1 | 1 | 154 | 745 | 4.84 | 21 | 54.1 | 9.3 |
| sg13g2_buf_1 | 1 | 72 | 295 | 4.10 | 9 | 36.8 | 8.1 |
| sg13g2_nand2_1 | 2 | 356 | 1742 | 4.89 | 46 | 204.6 | 39.7 |
| sg13g2_nor2_1 | 2 | 367 | 1781 | 4.85 | 47 | 224.5 | 45.6 |
| sg13g2_nand2_2 | 2 | 319 | 1520 | 4.76 | 39 | 169.7 | 36.2 |
| sg13g2_a21oi_1 | 5 | 662 | 3143 | 4.75 | 82 | 543.2 | 115.5 |
| sg13g2_nor3_1 | 3 | 474 | 2265 | 4.78 | 60 | 434.5 | 89.5 |
| sg13g2_xnor2_1 | 4 | 484 | 2254 | 4.66 | 58 | 656.7 | 130.8 |
| sg13g2_mux2_1 | 6 | 576 | 2538 | 4.41 | 64 | 987.3 | 190.5 |
| sg13g2_buf_8 | 1 | 80 | 340 | 4.25 | 11 | 46.4 | 9.3 |
| all | | 3544 | 16623 | 4.69 | | 3357.9 | 674.3 |

This run ran 447 of the 447 decks (study and final sweep) and read the other 0 from the cache, where an earlier run of the same deck text left them with their CPU seconds.

## Second simulation

Every grid point was run twice: in the loop (its own deck and window) and in the final sweep (a chain deck). Greatest differences:
- 2.201%, 1.048 ps: fall_transition of sg13g2_buf_8 A X state - at slew 0.3294 ns, load 187.2 fF
- 2.201%, 1.048 ps: fall_transition of sg13g2_buf_8 A X state - at slew 0.3294 ns, load 187.2 fF

## Left out

Arcs whose check failed; their cells are not written at fast_1p65V_m40C:

- sg13g2_nand2_1 A Y: 2 midpoints miss half the bound and every interval they lie in has had 4 insertions (index_2 1e-15..2.34e-14); worst cell_rise default slew 2.3099 ns load 7.7383 fF: table 69.01 ps, ngspice 70.85 ps, -2.59% 1.84 ps
- sg13g2_nor2_1 B Y: 21 midpoints miss half the bound and every interval they lie in has had 4 insertions (index_2 1e-15..2.34e-14); worst cell_fall default slew 2.3099 ns load 7.7383 fF: table 38.76 ps, ngspice 40.65 ps, -4.65% 1.89 ps
- sg13g2_nand2_2 A Y: 32 midpoints miss half the bound and every interval they lie in has had 4 insertions (index_2 1e-15..4.68e-14); worst cell_rise default slew 2.1435 ns load 12.367 fF: table 43.21 ps, ngspice 45.74 ps, -5.53% 2.53 ps
- sg13g2_a21oi_1 B1 Y: 30 midpoints miss half the bound after 4 insertion rounds; worst cell_fall A1=0,A2=1 slew 2.3099 ns load 7.7383 fF: table 38.77 ps, ngspice 40.65 ps, -4.64% 1.89 ps
- sg13g2_nor3_1 B Y: 10 midpoints miss half the bound and every interval they lie in has had 4 insertions (index_2 1e-15..2.34e-14); worst cell_fall default slew 2.1435 ns load 7.7383 fF: table 41.21 ps, ngspice 42.98 ps, -4.14% 1.78 ps
- sg13g2_nor3_1 C Y: 24 midpoints miss half the bound and every interval they lie in has had 4 insertions (index_2 1e-15..2.34e-14); worst cell_fall default slew 2.5074 ns load 17.02 fF: table 52.20 ps, ngspice 55.92 ps, -6.66% 3.72 ps
- sg13g2_xnor2_1 A Y: 3 midpoints miss half the bound and every interval they lie in has had 4 insertions (index_2 1e-15..2.34e-14); worst cell_fall default slew 1.263 ns load 17.02 fF: table 188.91 ps, ngspice 182.81 ps, +3.34% 6.10 ps
- sg13g2_xnor2_1 B Y: 12 midpoints miss half the bound and every interval they lie in has had 4 insertions (index_2 1e-15..2.34e-14); worst cell_fall default slew 1.7796 ns load 17.02 fF: table 172.44 ps, ngspice 161.99 ps, +6.45% 10.44 ps
