# Grid study at typ_1p20V_25C

Run: `alvos midpoints -corner typ_1p20V_25C -cells {sg13g2_inv_1 sg13g2_buf_1 sg13g2_nand2_1 sg13g2_nor2_1 sg13g2_nand2_2 sg13g2_a21oi_1 sg13g2_nor3_1 sg13g2_xnor2_1 sg13g2_mux2_1 sg13g2_buf_8} -jobs 2`, run id "midpoints 2026-12-22 23:38 UTC", 70 min 18 s wall on this machine (decks found in the cache are not run again), with ngspice-45. Grids file: grids/typ_1p20V_25C.tsv (merged by arc).

Method (architecture section 6): from the kit's grid of each arc, every interval midpoint of every table that write-lib writes (the default table, which holds the slowest side state point by point, and each `when` state's own) in slew, in load and in both is interpolated bilinearly and run directly in ngspice. The default table is judged against the greatest of the states' direct runs there. Where a midpoint misses half the arcs bar (5% and 2 ps, from signoff/alvos.limits.toml), the geometric mean of its interval's ends is inserted on the axis that shows it (both where only the centre misses); at most 4 insertion rounds and 4 insertions inside one kit interval. Each round runs only points not run before. The check round judges the final grid as the sweep runs it (one chain deck a cell, the deck write-lib uses) against the loop's direct runs at every midpoint; an arc whose check misses is not written.

## Arcs

| cell | arc | index_1 (ns) count, added | index_2 (pF) count, added | rounds | check |
|---|---|---|---|---:|---|
| sg13g2_inv_1 | A->Y | 14: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796 | 15: 0.0021994, 0.00326179, 0.00483736, 0.0106393, 0.0302093, 0.0502713, 0.0836564, 0.139427 | 3 | pass |
| sg13g2_buf_1 | A->X | 7:  | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_nand2_1 | A->Y | 18: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.75926, 0.89963, 1.0659, 1.4992, 1.7796, 2.1124 | 14: 0.0021994, 0.00483736, 0.0106393, 0.0302093, 0.0502713, 0.0836564, 0.139427 | 2 | pass |
| sg13g2_nand2_1 | B->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 13: 0.0021994, 0.00483736, 0.0106393, 0.0502713, 0.0836564, 0.139427 | 2 | pass |
| sg13g2_nor2_1 | A->Y | 14: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796 | 11: 0.0021994, 0.00483736, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_nor2_1 | B->Y | 16: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.4992, 1.7796, 2.1124 | 13: 0.0021994, 0.00483736, 0.0106393, 0.0302093, 0.0502713, 0.0836564 | 2 | pass |
| sg13g2_nand2_2 | A->Y | 16: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.4992, 1.7796, 2.1124 | 13: 0.00261554, 0.00423002, 0.00684105, 0.0178931, 0.0604185, 0.100542 | 3 | fail |
| sg13g2_nand2_2 | B->Y | 20: 0.042388, 0.06399, 0.12965, 0.23941, 0.38902, 0.45943, 0.54259, 0.75926, 0.89963, 1.0659, 1.4992, 1.7796, 2.1124 | 15: 0.00261554, 0.00684105, 0.0178931, 0.0289378, 0.0604185, 0.100542, 0.167313, 0.278855 | 3 | pass |
| sg13g2_a21oi_1 | A1->Y | 12: 0.042388, 0.06399, 0.45943, 0.89963, 1.7796 | 10: 0.0021994, 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_a21oi_1 | A2->Y | 9: 0.042388, 1.7796 | 10: 0.00483736, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_a21oi_1 | B1->Y | 16: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.4992, 1.7796, 2.1124 | 13: 0.0021994, 0.00483736, 0.0106393, 0.0302093, 0.0502713, 0.0836564 | 2 | pass |
| sg13g2_nor3_1 | A->Y | 12: 0.042388, 0.06399, 0.45943, 0.89963, 1.7796 | 10: 0.00483736, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_nor3_1 | B->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 13: 0.0021994, 0.00483736, 0.0106393, 0.0157784, 0.0502713, 0.0836564 | 3 | pass |
| sg13g2_nor3_1 | C->Y | 15: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796, 2.1124 | 13: 0.0021994, 0.00483736, 0.0106393, 0.0302093, 0.0502713, 0.0836564 | 2 | pass |
| sg13g2_xnor2_1 | A->Y | 9: 0.042388, 1.7796 | 11: 0.00483736, 0.00717398, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_xnor2_1 | B->Y | 15: 0.042388, 0.06399, 0.12965, 0.1502, 0.23941, 0.45943, 0.89963, 1.7796 | 11: 0.0021994, 0.00483736, 0.00717398, 0.0106393 | 3 | pass |
| sg13g2_mux2_1 | A0->X | 11: 0.23941, 0.45943, 0.89963, 1.7796 | 10: 0.0021994, 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_mux2_1 | A1->X | 11: 0.23941, 0.45943, 0.89963, 1.7796 | 10: 0.0021994, 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_mux2_1 | S->X | 8: 1.7796 | 10: 0.0021994, 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_buf_8 | A->X | 7:  | 10: 0.0136821, 0.0506092, 0.0973347 | 3 | pass |

## Tables

Worst midpoint error of each table on the kit's grid (first round) and in the check round; the worst is the point furthest past the bar (the smaller of its two ratios to 5% and 2 ps). Errors are table minus ngspice.

| cell | arc | group | table | kit grid | check round |
|---|---|---|---|---|---|
| sg13g2_inv_1 | A->Y | default | cell_rise | -14.10% 25.78 ps at 0.4851 ns, 12.2 fF | -2.25% 5.92 ps at 0.77021 ns, 17.02 fF |
| sg13g2_inv_1 | A->Y | default | rise_transition | -11.82% 17.41 ps at 0.4851 ns, 12.2 fF | +1.91% 0.85 ps at 0.080295 ns, 7.7383 fF |
| sg13g2_inv_1 | A->Y | default | cell_fall | -13.56% 24.34 ps at 0.4851 ns, 12.2 fF | -2.15% 5.60 ps at 0.77021 ns, 17.02 fF |
| sg13g2_inv_1 | A->Y | default | fall_transition | -11.74% 15.18 ps at 0.4851 ns, 12.2 fF | +2.07% 1.28 ps at 0.11312 ns, 17.02 fF |
| sg13g2_buf_1 | A->X | default | cell_rise | -5.07% 16.91 ps at 1.8852 ns, 12.2 fF | -2.03% 4.39 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_buf_1 | A->X | default | rise_transition | +5.15% 3.20 ps at 0.3294 ns, 12.2 fF | -2.07% 1.05 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_buf_1 | A->X | default | cell_fall | -5.36% 15.92 ps at 1.8852 ns, 12.2 fF | -2.13% 5.44 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_buf_1 | A->X | default | fall_transition | -3.74% 3.79 ps at 2.5074 ns, 12.2 fF | -1.92% 0.92 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_nand2_1 | A->Y | default | cell_rise | -13.17% 42.24 ps at 1.8852 ns, 12.2 fF | -2.12% 4.90 ps at 0.55012 ns, 17.02 fF |
| sg13g2_nand2_1 | A->Y | default | rise_transition | -10.00% 15.13 ps at 0.4851 ns, 12.2 fF | +3.19% 0.78 ps at 0.030494 ns, 3.5184 fF |
| sg13g2_nand2_1 | A->Y | default | cell_fall | -10.83% 23.89 ps at 0.4851 ns, 12.2 fF | -1.85% 5.00 ps at 0.55012 ns, 17.02 fF |
| sg13g2_nand2_1 | A->Y | default | fall_transition | -9.51% 22.52 ps at 0.9519 ns, 12.2 fF | +4.12% 0.81 ps at 0.030494 ns, 1 fF |
| sg13g2_nand2_1 | B->Y | default | cell_rise | -10.18% 35.45 ps at 1.8852 ns, 12.2 fF | -2.00% 1.87 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_nand2_1 | B->Y | default | rise_transition | -9.57% 22.04 ps at 0.9519 ns, 12.2 fF | +2.28% 2.04 ps at 0.1353 ns, 17.02 fF |
| sg13g2_nand2_1 | B->Y | default | cell_fall | -10.28% 30.56 ps at 0.9519 ns, 12.2 fF | -1.77% 7.50 ps at 1.5213 ns, 17.02 fF |
| sg13g2_nand2_1 | B->Y | default | fall_transition | -7.43% 23.25 ps at 1.8852 ns, 12.2 fF | +1.43% 0.90 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_nor2_1 | A->Y | default | cell_rise | -10.65% 41.98 ps at 1.8852 ns, 12.2 fF | -1.43% 4.82 ps at 2.1435 ns, 7.7383 fF |
| sg13g2_nor2_1 | A->Y | default | rise_transition | -6.19% 21.56 ps at 1.8852 ns, 12.2 fF | +1.27% 0.37 ps at 0.053189 ns, 1 fF |
| sg13g2_nor2_1 | A->Y | default | cell_fall | -9.41% 25.53 ps at 0.9519 ns, 12.2 fF | -1.28% 3.11 ps at 1.0813 ns, 7.7383 fF |
| sg13g2_nor2_1 | A->Y | default | fall_transition | -9.36% 19.51 ps at 0.9519 ns, 12.2 fF | +1.64% 0.64 ps at 0.080295 ns, 7.7383 fF |
| sg13g2_nor2_1 | B->Y | default | cell_rise | -11.23% 27.32 ps at 0.4851 ns, 12.2 fF | -1.92% 6.62 ps at 0.77021 ns, 17.02 fF |
| sg13g2_nor2_1 | B->Y | default | rise_transition | -9.47% 26.28 ps at 0.9519 ns, 12.2 fF | +2.31% 0.67 ps at 0.030494 ns, 1 fF |
| sg13g2_nor2_1 | B->Y | default | cell_fall | -13.03% 43.70 ps at 1.8852 ns, 12.2 fF | -2.11% 6.54 ps at 1.0813 ns, 17.02 fF |
| sg13g2_nor2_1 | B->Y | default | fall_transition | -9.94% 13.09 ps at 0.4851 ns, 12.2 fF | +1.89% 1.20 ps at 0.11312 ns, 17.02 fF |
| sg13g2_nand2_2 | A->Y | default | cell_rise | -16.43% 50.23 ps at 1.8852 ns, 23.9 fF | -3.07% 9.04 ps at 1.0813 ns, 32.347 fF |
| sg13g2_nand2_2 | A->Y | default | rise_transition | -12.34% 18.25 ps at 0.4851 ns, 23.9 fF | +2.41% 1.88 ps at 0.11312 ns, 32.347 fF |
| sg13g2_nand2_2 | A->Y | default | cell_fall | -13.21% 28.58 ps at 0.4851 ns, 23.9 fF | -2.62% 6.89 ps at 0.55012 ns, 32.347 fF |
| sg13g2_nand2_2 | A->Y | default | fall_transition | -11.65% 27.18 ps at 0.9519 ns, 23.9 fF | -2.27% 6.38 ps at 1.0813 ns, 32.347 fF |
| sg13g2_nand2_2 | B->Y | default | cell_rise | -12.65% 41.79 ps at 1.8852 ns, 23.9 fF | -1.74% 2.05 ps at 0.2844 ns, 12.367 fF |
| sg13g2_nand2_2 | B->Y | default | rise_transition | -11.82% 17.72 ps at 0.4851 ns, 23.9 fF | +3.26% 0.69 ps at 0.030494 ns, 4.7283 fF |
| sg13g2_nand2_2 | B->Y | default | cell_fall | -12.58% 36.60 ps at 0.9519 ns, 23.9 fF | -1.59% 3.34 ps at 0.82945 ns, 12.367 fF |
| sg13g2_nand2_2 | B->Y | default | fall_transition | -9.02% 27.79 ps at 1.8852 ns, 23.9 fF | +1.26% 0.60 ps at 0.080295 ns, 12.367 fF |
| sg13g2_a21oi_1 | A1->Y | default | cell_rise | -10.98% 43.45 ps at 1.8852 ns, 12.2 fF | -1.84% 8.99 ps at 2.1435 ns, 17.02 fF |
| sg13g2_a21oi_1 | A1->Y | default | rise_transition | -5.65% 19.94 ps at 1.8852 ns, 12.2 fF | +1.57% 2.62 ps at 0.2517 ns, 17.02 fF |
| sg13g2_a21oi_1 | A1->Y | default | cell_fall | -8.13% 19.53 ps at 0.4851 ns, 12.2 fF | -2.00% 3.04 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_a21oi_1 | A1->Y | default | fall_transition | -8.60% 21.15 ps at 0.9519 ns, 12.2 fF | +1.98% 2.67 ps at 0.2517 ns, 17.02 fF |
| sg13g2_a21oi_1 | A2->Y | default | cell_rise | -8.50% 36.15 ps at 1.8852 ns, 12.2 fF | -2.24% 3.82 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_a21oi_1 | A2->Y | default | rise_transition | -6.25% 22.36 ps at 1.8852 ns, 12.2 fF | +2.50% 0.96 ps at 0.069494 ns, 1 fF |
| sg13g2_a21oi_1 | A2->Y | default | cell_fall | -7.76% 34.21 ps at 1.8852 ns, 12.2 fF | -2.21% 3.65 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_a21oi_1 | A2->Y | default | fall_transition | -7.27% 23.53 ps at 1.8852 ns, 12.2 fF | -2.19% 3.27 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_a21oi_1 | B1->Y | default | cell_rise | -8.93% 23.17 ps at 0.4851 ns, 12.2 fF | -1.68% 6.10 ps at 0.77021 ns, 17.02 fF |
| sg13g2_a21oi_1 | B1->Y | default | rise_transition | -8.81% 25.04 ps at 0.9519 ns, 12.2 fF | -1.54% 5.36 ps at 1.0813 ns, 17.02 fF |
| sg13g2_a21oi_1 | B1->Y | default | cell_fall | -12.42% 31.38 ps at 0.9519 ns, 12.2 fF | -2.07% 6.44 ps at 1.0813 ns, 17.02 fF |
| sg13g2_a21oi_1 | B1->Y | default | fall_transition | +6.77% 3.36 ps at 0.0576 ns, 12.2 fF | +1.74% 1.33 ps at 0.15182 ns, 17.02 fF |
| sg13g2_a21oi_1 | B1->Y | A1=0,A2=0 | cell_rise | -11.81% 25.58 ps at 0.4851 ns, 12.2 fF | -2.00% 6.19 ps at 0.77021 ns, 17.02 fF |
| sg13g2_a21oi_1 | B1->Y | A1=0,A2=0 | rise_transition | -9.86% 24.81 ps at 0.9519 ns, 12.2 fF | +3.63% 0.89 ps at 0.030494 ns, 1.5997 fF |
| sg13g2_a21oi_1 | B1->Y | A1=0,A2=0 | cell_fall | -12.45% 42.22 ps at 1.8852 ns, 12.2 fF | -2.08% 5.48 ps at 0.77021 ns, 17.02 fF |
| sg13g2_a21oi_1 | B1->Y | A1=0,A2=0 | fall_transition | -10.11% 13.31 ps at 0.4851 ns, 12.2 fF | +1.91% 1.21 ps at 0.11312 ns, 17.02 fF |
| sg13g2_a21oi_1 | B1->Y | A1=0,A2=1 | cell_rise | -11.24% 27.28 ps at 0.4851 ns, 12.2 fF | -1.92% 6.62 ps at 0.77021 ns, 17.02 fF |
| sg13g2_a21oi_1 | B1->Y | A1=0,A2=1 | rise_transition | -9.45% 26.22 ps at 0.9519 ns, 12.2 fF | +2.56% 0.75 ps at 0.030494 ns, 1 fF |
| sg13g2_a21oi_1 | B1->Y | A1=0,A2=1 | cell_fall | -13.03% 43.71 ps at 1.8852 ns, 12.2 fF | -2.11% 6.54 ps at 1.0813 ns, 17.02 fF |
| sg13g2_a21oi_1 | B1->Y | A1=0,A2=1 | fall_transition | -9.95% 13.10 ps at 0.4851 ns, 12.2 fF | +1.90% 1.20 ps at 0.11312 ns, 17.02 fF |
| sg13g2_a21oi_1 | B1->Y | A1=1,A2=0 | cell_rise | -8.93% 23.17 ps at 0.4851 ns, 12.2 fF | -1.68% 6.10 ps at 0.77021 ns, 17.02 fF |
| sg13g2_a21oi_1 | B1->Y | A1=1,A2=0 | rise_transition | -8.81% 25.04 ps at 0.9519 ns, 12.2 fF | -1.54% 5.36 ps at 1.0813 ns, 17.02 fF |
| sg13g2_a21oi_1 | B1->Y | A1=1,A2=0 | cell_fall | -12.42% 31.38 ps at 0.9519 ns, 12.2 fF | -2.07% 6.44 ps at 1.0813 ns, 17.02 fF |
| sg13g2_a21oi_1 | B1->Y | A1=1,A2=0 | fall_transition | +6.77% 3.36 ps at 0.0576 ns, 12.2 fF | +1.74% 1.33 ps at 0.15182 ns, 17.02 fF |
| sg13g2_nor3_1 | A->Y | default | cell_rise | -7.81% 35.05 ps at 1.8852 ns, 12.2 fF | -1.32% 2.09 ps at 0.2517 ns, 2.9187 fF |
| sg13g2_nor3_1 | A->Y | default | rise_transition | -3.01% 11.50 ps at 1.8852 ns, 12.2 fF | +1.06% 0.86 ps at 0.1353 ns, 2.9187 fF |
| sg13g2_nor3_1 | A->Y | default | cell_fall | -7.76% 22.01 ps at 0.9519 ns, 12.2 fF | -2.18% 2.30 ps at 0.2517 ns, 2.9187 fF |
| sg13g2_nor3_1 | A->Y | default | fall_transition | -7.54% 25.35 ps at 1.8852 ns, 12.2 fF | +2.00% 2.51 ps at 0.2517 ns, 31.2 fF |
| sg13g2_nor3_1 | B->Y | default | cell_rise | -8.17% 41.03 ps at 1.8852 ns, 12.2 fF | -1.20% 1.37 ps at 0.1353 ns, 1.5997 fF |
| sg13g2_nor3_1 | B->Y | default | rise_transition | -5.18% 21.95 ps at 1.8852 ns, 12.2 fF | +1.13% 0.72 ps at 0.1353 ns, 1 fF |
| sg13g2_nor3_1 | B->Y | default | cell_fall | -9.42% 33.83 ps at 1.8852 ns, 12.2 fF | -1.85% 1.66 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_nor3_1 | B->Y | default | fall_transition | -8.08% 17.05 ps at 0.9519 ns, 12.2 fF | +1.71% 1.06 ps at 0.1353 ns, 13.209 fF |
| sg13g2_nor3_1 | C->Y | default | cell_rise | -8.89% 34.83 ps at 0.9519 ns, 12.2 fF | -1.66% 6.99 ps at 0.77021 ns, 17.02 fF |
| sg13g2_nor3_1 | C->Y | default | rise_transition | -7.73% 25.90 ps at 0.9519 ns, 12.2 fF | -1.42% 6.81 ps at 1.5213 ns, 17.02 fF |
| sg13g2_nor3_1 | C->Y | default | cell_fall | -12.86% 42.04 ps at 1.8852 ns, 12.2 fF | -2.15% 7.60 ps at 1.5213 ns, 17.02 fF |
| sg13g2_nor3_1 | C->Y | default | fall_transition | -8.53% 17.76 ps at 0.9519 ns, 12.2 fF | +1.79% 1.12 ps at 0.11312 ns, 17.02 fF |
| sg13g2_xnor2_1 | A->Y | default | cell_rise | +5.91% 7.27 ps at 0.0186 ns, 12.2 fF | -1.67% 8.31 ps at 0.9519 ns, 31.2 fF |
| sg13g2_xnor2_1 | A->Y | default | rise_transition | -6.29% 22.72 ps at 1.8852 ns, 12.2 fF | +2.33% 0.99 ps at 0.069494 ns, 1 fF |
| sg13g2_xnor2_1 | A->Y | default | cell_fall | +3.39% 9.18 ps at 0.6408 ns, 12.2 fF | -1.84% 8.52 ps at 0.9519 ns, 31.2 fF |
| sg13g2_xnor2_1 | A->Y | default | fall_transition | -7.07% 22.79 ps at 1.8852 ns, 12.2 fF | -2.04% 3.00 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_xnor2_1 | A->Y | B=0 | cell_rise | -8.05% 34.60 ps at 1.8852 ns, 12.2 fF | -2.11% 3.59 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_xnor2_1 | A->Y | B=0 | rise_transition | -6.29% 22.72 ps at 1.8852 ns, 12.2 fF | +2.33% 0.99 ps at 0.069494 ns, 1 fF |
| sg13g2_xnor2_1 | A->Y | B=0 | cell_fall | -7.95% 34.89 ps at 1.8852 ns, 12.2 fF | -2.21% 3.71 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_xnor2_1 | A->Y | B=0 | fall_transition | -7.07% 22.79 ps at 1.8852 ns, 12.2 fF | -2.04% 3.00 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_xnor2_1 | A->Y | B=1 | cell_rise | -4.32% 16.10 ps at 1.8852 ns, 12.2 fF | -1.67% 3.24 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_xnor2_1 | A->Y | B=1 | rise_transition | -3.72% 4.20 ps at 2.5074 ns, 12.2 fF | -1.70% 0.89 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_xnor2_1 | A->Y | B=1 | cell_fall | -3.66% 14.19 ps at 1.8852 ns, 12.2 fF | -1.81% 4.78 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_xnor2_1 | A->Y | B=1 | fall_transition | +3.50% 3.17 ps at 0.6408 ns, 12.2 fF | -1.06% 0.50 ps at 0.9519 ns, 1 fF |
| sg13g2_xnor2_1 | B->Y | default | cell_rise | +7.06% 9.08 ps at 0.0576 ns, 12.2 fF | -1.61% 5.96 ps at 0.77021 ns, 17.02 fF |
| sg13g2_xnor2_1 | B->Y | default | rise_transition | -8.50% 24.62 ps at 0.9519 ns, 12.2 fF | -1.50% 6.32 ps at 1.5213 ns, 17.02 fF |
| sg13g2_xnor2_1 | B->Y | default | cell_fall | +4.41% 11.18 ps at 0.6408 ns, 12.2 fF | -1.86% 9.21 ps at 2.1435 ns, 17.02 fF |
| sg13g2_xnor2_1 | B->Y | default | fall_transition | -6.96% 22.13 ps at 1.8852 ns, 12.2 fF | +2.12% 2.48 ps at 0.2067 ns, 17.02 fF |
| sg13g2_xnor2_1 | B->Y | A=0 | cell_rise | -8.41% 22.28 ps at 0.4851 ns, 12.2 fF | -1.61% 5.96 ps at 0.77021 ns, 17.02 fF |
| sg13g2_xnor2_1 | B->Y | A=0 | rise_transition | -8.50% 24.62 ps at 0.9519 ns, 12.2 fF | -1.50% 6.32 ps at 1.5213 ns, 17.02 fF |
| sg13g2_xnor2_1 | B->Y | A=0 | cell_fall | -10.91% 44.15 ps at 1.8852 ns, 12.2 fF | -1.86% 9.21 ps at 2.1435 ns, 17.02 fF |
| sg13g2_xnor2_1 | B->Y | A=0 | fall_transition | -6.96% 22.13 ps at 1.8852 ns, 12.2 fF | -1.25% 4.80 ps at 2.1435 ns, 17.02 fF |
| sg13g2_xnor2_1 | B->Y | A=1 | cell_rise | -4.52% 16.53 ps at 1.8852 ns, 12.2 fF | -0.81% 3.26 ps at 2.1435 ns, 17.02 fF |
| sg13g2_xnor2_1 | B->Y | A=1 | rise_transition | +3.98% 2.72 ps at 0.3294 ns, 12.2 fF | +1.17% 1.16 ps at 1.0813 ns, 17.02 fF |
| sg13g2_xnor2_1 | B->Y | A=1 | cell_fall | -3.92% 13.92 ps at 1.8852 ns, 12.2 fF | -0.64% 2.49 ps at 2.1435 ns, 17.02 fF |
| sg13g2_xnor2_1 | B->Y | A=1 | fall_transition | +2.79% 2.62 ps at 0.6408 ns, 12.2 fF | +0.97% 1.24 ps at 1.5213 ns, 17.02 fF |
| sg13g2_mux2_1 | A0->X | default | cell_rise | -4.89% 19.55 ps at 1.8852 ns, 12.2 fF | -0.88% 1.08 ps at 0.1353 ns, 1.5997 fF |
| sg13g2_mux2_1 | A0->X | default | rise_transition | +3.65% 2.56 ps at 0.3294 ns, 12.2 fF | +1.44% 0.68 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_mux2_1 | A0->X | default | cell_fall | -3.60% 16.04 ps at 1.8852 ns, 12.2 fF | -0.88% 4.29 ps at 2.1435 ns, 17.02 fF |
| sg13g2_mux2_1 | A0->X | default | fall_transition | -3.90% 4.45 ps at 1.8852 ns, 12.2 fF | +2.83% 0.82 ps at 0.1353 ns, 1 fF |
| sg13g2_mux2_1 | A1->X | default | cell_rise | -4.89% 19.53 ps at 1.8852 ns, 12.2 fF | -0.89% 1.08 ps at 0.1353 ns, 1.5997 fF |
| sg13g2_mux2_1 | A1->X | default | rise_transition | +3.64% 2.55 ps at 0.3294 ns, 12.2 fF | +1.43% 0.68 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_mux2_1 | A1->X | default | cell_fall | -3.60% 16.06 ps at 1.8852 ns, 12.2 fF | -0.88% 4.29 ps at 2.1435 ns, 17.02 fF |
| sg13g2_mux2_1 | A1->X | default | fall_transition | -3.88% 4.43 ps at 1.8852 ns, 12.2 fF | +2.83% 0.82 ps at 0.1353 ns, 1 fF |
| sg13g2_mux2_1 | S->X | default | cell_rise | -4.42% 17.93 ps at 1.8852 ns, 12.2 fF | -1.03% 2.35 ps at 0.4851 ns, 3.5184 fF |
| sg13g2_mux2_1 | S->X | default | rise_transition | -4.72% 4.88 ps at 2.5074 ns, 12.2 fF | -1.40% 0.58 ps at 0.9519 ns, 1.5997 fF |
| sg13g2_mux2_1 | S->X | default | cell_fall | -3.27% 6.18 ps at 0.0576 ns, 12.2 fF | -1.02% 3.33 ps at 0.9519 ns, 7.7383 fF |
| sg13g2_mux2_1 | S->X | default | fall_transition | -5.25% 5.13 ps at 2.5074 ns, 12.2 fF | -1.18% 0.50 ps at 0.9519 ns, 1.5997 fF |
| sg13g2_mux2_1 | S->X | A0=0,A1=1 | cell_rise | -4.42% 17.93 ps at 1.8852 ns, 12.2 fF | -1.60% 4.75 ps at 0.9519 ns, 7.7383 fF |
| sg13g2_mux2_1 | S->X | A0=0,A1=1 | rise_transition | -4.72% 4.88 ps at 2.5074 ns, 12.2 fF | -1.40% 0.58 ps at 0.9519 ns, 1.5997 fF |
| sg13g2_mux2_1 | S->X | A0=0,A1=1 | cell_fall | -4.12% 17.49 ps at 1.8852 ns, 12.2 fF | -1.37% 4.36 ps at 0.9519 ns, 7.7383 fF |
| sg13g2_mux2_1 | S->X | A0=0,A1=1 | fall_transition | -5.25% 5.13 ps at 2.5074 ns, 12.2 fF | -1.18% 0.50 ps at 0.9519 ns, 1.5997 fF |
| sg13g2_mux2_1 | S->X | A0=1,A1=0 | cell_rise | -2.23% 3.69 ps at 0.0576 ns, 12.2 fF | -1.17% 3.23 ps at 0.9519 ns, 3.5184 fF |
| sg13g2_mux2_1 | S->X | A0=1,A1=0 | rise_transition | +2.18% 1.38 ps at 2.5074 ns, 12.2 fF | +0.45% 0.37 ps at 2.5074 ns, 17.02 fF |
| sg13g2_mux2_1 | S->X | A0=1,A1=0 | cell_fall | -3.27% 6.18 ps at 0.0576 ns, 12.2 fF | -1.02% 3.33 ps at 0.9519 ns, 7.7383 fF |
| sg13g2_mux2_1 | S->X | A0=1,A1=0 | fall_transition | -1.78% 0.99 ps at 0.174 ns, 12.2 fF | -0.33% 0.10 ps at 0.2517 ns, 3.5184 fF |
| sg13g2_buf_8 | A->X | default | cell_rise | -5.98% 22.07 ps at 1.8852 ns, 94.1 fF | -2.12% 5.25 ps at 0.9519 ns, 32.146 fF |
| sg13g2_buf_8 | A->X | default | rise_transition | +5.09% 3.00 ps at 0.2517 ns, 94.1 fF | +7.75% 0.89 ps at 0.0576 ns, 1 fF |
| sg13g2_buf_8 | A->X | default | cell_fall | -6.01% 20.98 ps at 1.8852 ns, 94.1 fF | -2.13% 5.23 ps at 0.9519 ns, 32.146 fF |
| sg13g2_buf_8 | A->X | default | fall_transition | -4.34% 4.83 ps at 2.5074 ns, 94.1 fF | -1.75% 1.40 ps at 1.8852 ns, 32.146 fF |

## Cost

Points are arc-state points (both output edges, a transient each). CPU seconds are GNU time's user plus system seconds of each ngspice deck, as the deck's cache entry recorded them when it ran (so a study read back from the cache states the cost of the runs behind it), summed; the study's decks and the final sweep's are counted apart. The plan's budget for the study is 3 times the final grid's points, but the check round alone runs (n1 - 1) n2 + n1 (n2 - 1) + (n1 - 1)(n2 - 1) midpoints on an n1 x n2 grid: 120 on 7 x 7 (2.45 times its 49 points), 573 on 14 x 15 (2.73 times 210), so with the grid's own points no study can stay under 3.45 times.

| cell | arc-states | final grid points | study points | study / grid | study decks | study CPU s | sweep CPU s |
|---|---:|---:|---:|---:|---:|---:|---:|
| sg13g2_inv_1 | 1 | 210 | 1033 | 4.92 | 29 | 70.2 | 13.4 |
| sg13g2_buf_1 | 1 | 63 | 247 | 3.92 | 8 | 32.5 | 8.2 |
| sg13g2_nand2_1 | 2 | 421 | 2045 | 4.86 | 54 | 278.6 | 55.4 |
| sg13g2_nor2_1 | 2 | 362 | 1742 | 4.81 | 45 | 270.7 | 61.6 |
| sg13g2_nand2_2 | 2 | 508 | 2567 | 5.05 | 67 | 324.3 | 71.5 |
| sg13g2_a21oi_1 | 5 | 834 | 3974 | 4.76 | 101 | 862.9 | 193.9 |
| sg13g2_nor3_1 | 3 | 484 | 2316 | 4.79 | 60 | 651.2 | 156.3 |
| sg13g2_xnor2_1 | 4 | 528 | 2464 | 4.67 | 63 | 817.6 | 172.8 |
| sg13g2_mux2_1 | 6 | 600 | 2634 | 4.39 | 67 | 914.1 | 214.7 |
| sg13g2_buf_8 | 1 | 70 | 286 | 4.09 | 10 | 53.2 | 9.2 |
| all | | 4080 | 19308 | 4.73 | | 4275.3 | 957.1 |

This run ran 510 of the 514 decks (study and final sweep) and read the other 4 from the cache, where an earlier run of the same deck text left them with their CPU seconds.

## Second simulation

Every grid point was run twice: in the loop (its own deck and window) and in the final sweep (a chain deck). Greatest differences:
- 0.764%, 0.425 ps: rise_transition of sg13g2_nand2_2 B Y state A=1 at slew 0.174 ns, load 6.8411 fF
- 0.591%, 0.487 ps: rise_transition of sg13g2_nand2_2 B Y state A=1 at slew 0.3294 ns, load 6.8411 fF

## Left out

Arcs whose check failed; their cells are not written at typ_1p20V_25C:

- sg13g2_nand2_2 A Y: 23 midpoints miss half the bound and every interval they lie in has had 4 insertions (index_2 1e-15..4.68e-14); worst cell_rise default slew 1.0813 ns load 32.347 fF: table 285.17 ps, ngspice 294.22 ps, -3.07% 9.04 ps
