# Grid study at slow_1p08V_125C

Run: `alvos midpoints -corner slow_1p08V_125C -cells {sg13g2_inv_1 sg13g2_buf_1 sg13g2_nand2_1 sg13g2_nor2_1 sg13g2_nand2_2 sg13g2_a21oi_1 sg13g2_nor3_1 sg13g2_xnor2_1 sg13g2_mux2_1 sg13g2_buf_8} -jobs 2`, run id "midpoints 2026-12-22 23:38 UTC", 75 min 29 s wall on this machine (decks found in the cache are not run again), with ngspice-45. Grids file: grids/slow_1p08V_125C.tsv (merged by arc).

Method (architecture section 6): from the kit's grid of each arc, every interval midpoint of every table that write-lib writes (the default table, which holds the slowest side state point by point, and each `when` state's own) in slew, in load and in both is interpolated bilinearly and run directly in ngspice. The default table is judged against the greatest of the states' direct runs there. Where a midpoint misses half the arcs bar (5% and 2 ps, from signoff/alvos.limits.toml), the geometric mean of its interval's ends is inserted on the axis that shows it (both where only the centre misses); at most 4 insertion rounds and 4 insertions inside one kit interval. Each round runs only points not run before. The check round judges the final grid as the sweep runs it (one chain deck a cell, the deck write-lib uses) against the loop's direct runs at every midpoint; an arc whose check misses is not written.

## Arcs

| cell | arc | index_1 (ns) count, added | index_2 (pF) count, added | rounds | check |
|---|---|---|---|---:|---|
| sg13g2_inv_1 | A->Y | 14: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796 | 14: 0.0021994, 0.00326179, 0.00483736, 0.0106393, 0.0302093, 0.0502713, 0.0836564 | 3 | pass |
| sg13g2_buf_1 | A->X | 7:  | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_nand2_1 | A->Y | 16: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.4992, 1.7796, 2.1124 | 12: 0.0021994, 0.00483736, 0.0106393, 0.0302093, 0.0502713 | 2 | pass |
| sg13g2_nand2_1 | B->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 12: 0.0021994, 0.00483736, 0.0106393, 0.0302093, 0.0502713 | 2 | pass |
| sg13g2_nor2_1 | A->Y | 14: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796 | 12: 0.0021994, 0.00483736, 0.00717398, 0.0106393, 0.0836564 | 3 | pass |
| sg13g2_nor2_1 | B->Y | 15: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796, 2.1124 | 12: 0.0021994, 0.00483736, 0.0106393, 0.0302093, 0.0836564 | 2 | pass |
| sg13g2_nand2_2 | A->Y | 15: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796, 2.1124 | 14: 0.00261554, 0.00423002, 0.00684105, 0.0178931, 0.0604185, 0.100542, 0.167313 | 3 | fail |
| sg13g2_nand2_2 | B->Y | 18: 0.042388, 0.06399, 0.23941, 0.45943, 0.54259, 0.75926, 0.89963, 1.0659, 1.4992, 1.7796, 2.1124 | 13: 0.00261554, 0.00684105, 0.0178931, 0.0289378, 0.0604185, 0.100542 | 3 | pass |
| sg13g2_a21oi_1 | A1->Y | 12: 0.042388, 0.06399, 0.45943, 0.89963, 1.7796 | 10: 0.0021994, 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_a21oi_1 | A2->Y | 9: 0.89963, 1.7796 | 11: 0.0021994, 0.00483736, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_a21oi_1 | B1->Y | 14: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796 | 13: 0.0021994, 0.00483736, 0.00717398, 0.0106393, 0.0302093, 0.0836564 | 3 | pass |
| sg13g2_nor3_1 | A->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 11: 0.00483736, 0.0106393, 0.0157784, 0.0836564 | 3 | pass |
| sg13g2_nor3_1 | B->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 12: 0.0021994, 0.00483736, 0.0106393, 0.0157784, 0.0836564 | 3 | pass |
| sg13g2_nor3_1 | C->Y | 14: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796 | 13: 0.0021994, 0.00483736, 0.00717398, 0.0106393, 0.0302093, 0.0836564 | 3 | pass |
| sg13g2_xnor2_1 | A->Y | 8: 1.7796 | 11: 0.00483736, 0.00717398, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_xnor2_1 | B->Y | 12: 0.23941, 0.28082, 0.45943, 0.89963, 1.7796 | 11: 0.0021994, 0.00483736, 0.00717398, 0.0106393 | 4 | pass |
| sg13g2_mux2_1 | A0->X | 10: 0.23941, 0.89963, 1.7796 | 10: 0.0021994, 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_mux2_1 | A1->X | 10: 0.23941, 0.89963, 1.7796 | 10: 0.0021994, 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_mux2_1 | S->X | 7:  | 8: 0.00483736 | 1 | pass |
| sg13g2_buf_8 | A->X | 7:  | 10: 0.0136821, 0.0506092, 0.0973347 | 3 | pass |

## Tables

Worst midpoint error of each table on the kit's grid (first round) and in the check round; the worst is the point furthest past the bar (the smaller of its two ratios to 5% and 2 ps). Errors are table minus ngspice.

| cell | arc | group | table | kit grid | check round |
|---|---|---|---|---|---|
| sg13g2_inv_1 | A->Y | default | cell_rise | -14.58% 50.01 ps at 0.9519 ns, 12.2 fF | -2.33% 11.58 ps at 1.5213 ns, 17.02 fF |
| sg13g2_inv_1 | A->Y | default | rise_transition | -11.82% 31.75 ps at 0.9519 ns, 12.2 fF | +5.03% 0.86 ps at 0.030494 ns, 1 fF |
| sg13g2_inv_1 | A->Y | default | cell_fall | -13.83% 47.09 ps at 0.9519 ns, 12.2 fF | -2.20% 10.91 ps at 1.5213 ns, 17.02 fF |
| sg13g2_inv_1 | A->Y | default | fall_transition | -11.71% 28.75 ps at 0.9519 ns, 12.2 fF | +2.30% 2.43 ps at 0.2067 ns, 17.02 fF |
| sg13g2_buf_1 | A->X | default | cell_rise | -4.82% 23.04 ps at 1.8852 ns, 12.2 fF | -2.12% 6.54 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_buf_1 | A->X | default | rise_transition | +5.92% 5.86 ps at 0.6408 ns, 12.2 fF | -2.22% 2.08 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_buf_1 | A->X | default | cell_fall | -4.97% 21.75 ps at 1.8852 ns, 12.2 fF | -2.24% 8.47 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_buf_1 | A->X | default | fall_transition | +3.96% 3.46 ps at 0.6408 ns, 12.2 fF | -2.00% 1.79 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_nand2_1 | A->Y | default | cell_rise | -13.06% 62.01 ps at 1.8852 ns, 12.2 fF | -2.16% 9.36 ps at 1.0813 ns, 17.02 fF |
| sg13g2_nand2_1 | A->Y | default | rise_transition | -9.90% 27.27 ps at 0.9519 ns, 12.2 fF | +1.87% 2.46 ps at 0.2067 ns, 17.02 fF |
| sg13g2_nand2_1 | A->Y | default | cell_fall | -11.05% 45.22 ps at 0.9519 ns, 12.2 fF | -1.88% 9.40 ps at 1.0813 ns, 17.02 fF |
| sg13g2_nand2_1 | A->Y | default | fall_transition | -9.65% 43.47 ps at 1.8852 ns, 12.2 fF | +1.72% 3.24 ps at 0.2844 ns, 17.02 fF |
| sg13g2_nand2_1 | B->Y | default | cell_rise | -10.46% 53.09 ps at 1.8852 ns, 12.2 fF | -1.93% 11.94 ps at 2.1435 ns, 17.02 fF |
| sg13g2_nand2_1 | B->Y | default | rise_transition | -9.80% 42.06 ps at 1.8852 ns, 12.2 fF | +2.22% 1.71 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_nand2_1 | B->Y | default | cell_fall | -10.50% 60.92 ps at 1.8852 ns, 12.2 fF | -1.81% 12.77 ps at 2.1435 ns, 17.02 fF |
| sg13g2_nand2_1 | B->Y | default | fall_transition | -7.55% 29.46 ps at 1.8852 ns, 12.2 fF | +1.69% 0.83 ps at 0.1353 ns, 2.1994 fF |
| sg13g2_nor2_1 | A->Y | default | cell_rise | -10.95% 62.59 ps at 1.8852 ns, 12.2 fF | -1.86% 13.01 ps at 2.1435 ns, 17.02 fF |
| sg13g2_nor2_1 | A->Y | default | rise_transition | -6.20% 27.06 ps at 1.8852 ns, 12.2 fF | -1.06% 5.68 ps at 2.1435 ns, 17.02 fF |
| sg13g2_nor2_1 | A->Y | default | cell_fall | -9.56% 49.73 ps at 1.8852 ns, 12.2 fF | -1.78% 11.21 ps at 2.1435 ns, 17.02 fF |
| sg13g2_nor2_1 | A->Y | default | fall_transition | -9.61% 38.64 ps at 1.8852 ns, 12.2 fF | +1.74% 1.96 ps at 0.2067 ns, 17.02 fF |
| sg13g2_nor2_1 | B->Y | default | cell_rise | -11.67% 51.40 ps at 0.9519 ns, 12.2 fF | -1.99% 12.54 ps at 1.5213 ns, 17.02 fF |
| sg13g2_nor2_1 | B->Y | default | rise_transition | -9.65% 48.85 ps at 1.8852 ns, 12.2 fF | -1.61% 8.22 ps at 1.5213 ns, 17.02 fF |
| sg13g2_nor2_1 | B->Y | default | cell_fall | -12.82% 61.73 ps at 1.8852 ns, 12.2 fF | -2.12% 10.69 ps at 1.5213 ns, 17.02 fF |
| sg13g2_nor2_1 | B->Y | default | fall_transition | -9.91% 24.80 ps at 0.9519 ns, 12.2 fF | +2.16% 2.33 ps at 0.2067 ns, 17.02 fF |
| sg13g2_nand2_2 | A->Y | default | cell_rise | -16.32% 74.22 ps at 1.8852 ns, 23.9 fF | -3.16% 15.29 ps at 1.5213 ns, 32.347 fF |
| sg13g2_nand2_2 | A->Y | default | rise_transition | -12.41% 33.44 ps at 0.9519 ns, 23.9 fF | +2.69% 3.35 ps at 0.2067 ns, 32.347 fF |
| sg13g2_nand2_2 | A->Y | default | cell_fall | -13.62% 54.68 ps at 0.9519 ns, 23.9 fF | -2.68% 15.38 ps at 1.5213 ns, 32.347 fF |
| sg13g2_nand2_2 | A->Y | default | fall_transition | -11.92% 52.86 ps at 1.8852 ns, 23.9 fF | +2.47% 4.48 ps at 0.2844 ns, 32.347 fF |
| sg13g2_nand2_2 | B->Y | default | cell_rise | -13.05% 63.09 ps at 1.8852 ns, 23.9 fF | -1.78% 3.30 ps at 0.39442 ns, 12.367 fF |
| sg13g2_nand2_2 | B->Y | default | rise_transition | -12.20% 51.18 ps at 1.8852 ns, 23.9 fF | +2.27% 1.50 ps at 0.1353 ns, 12.367 fF |
| sg13g2_nand2_2 | B->Y | default | cell_fall | -12.95% 73.45 ps at 1.8852 ns, 23.9 fF | -1.62% 6.17 ps at 1.3811 ns, 12.367 fF |
| sg13g2_nand2_2 | B->Y | default | fall_transition | -9.48% 36.62 ps at 1.8852 ns, 23.9 fF | +1.91% 1.48 ps at 0.1353 ns, 12.367 fF |
| sg13g2_a21oi_1 | A1->Y | default | cell_rise | -10.87% 63.41 ps at 1.8852 ns, 12.2 fF | -1.86% 13.20 ps at 2.1435 ns, 17.02 fF |
| sg13g2_a21oi_1 | A1->Y | default | rise_transition | -5.64% 24.52 ps at 1.8852 ns, 12.2 fF | +1.67% 2.30 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_a21oi_1 | A1->Y | default | cell_fall | -8.26% 36.75 ps at 0.9519 ns, 12.2 fF | -1.58% 2.64 ps at 0.2517 ns, 3.5184 fF |
| sg13g2_a21oi_1 | A1->Y | default | fall_transition | -8.93% 41.34 ps at 1.8852 ns, 12.2 fF | +2.07% 4.07 ps at 0.2517 ns, 17.02 fF |
| sg13g2_a21oi_1 | A2->Y | default | cell_rise | -8.66% 53.63 ps at 1.8852 ns, 12.2 fF | -1.63% 4.98 ps at 0.4851 ns, 7.7383 fF |
| sg13g2_a21oi_1 | A2->Y | default | rise_transition | -5.86% 25.85 ps at 1.8852 ns, 12.2 fF | +1.46% 0.88 ps at 0.1353 ns, 1 fF |
| sg13g2_a21oi_1 | A2->Y | default | cell_fall | -7.87% 49.49 ps at 1.8852 ns, 12.2 fF | -1.70% 4.82 ps at 0.4851 ns, 7.7383 fF |
| sg13g2_a21oi_1 | A2->Y | default | fall_transition | -6.94% 27.70 ps at 1.8852 ns, 12.2 fF | +1.66% 1.96 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_a21oi_1 | B1->Y | default | cell_rise | -9.32% 43.67 ps at 0.9519 ns, 12.2 fF | -1.74% 11.51 ps at 1.5213 ns, 17.02 fF |
| sg13g2_a21oi_1 | B1->Y | default | rise_transition | -9.13% 47.00 ps at 1.8852 ns, 12.2 fF | -1.58% 9.91 ps at 2.1435 ns, 17.02 fF |
| sg13g2_a21oi_1 | B1->Y | default | cell_fall | -12.53% 60.69 ps at 1.8852 ns, 12.2 fF | -2.11% 12.57 ps at 2.1435 ns, 17.02 fF |
| sg13g2_a21oi_1 | B1->Y | default | fall_transition | +14.78% 3.62 ps at 0.0576 ns, 1 fF | +1.74% 0.69 ps at 0.080295 ns, 3.5184 fF |
| sg13g2_a21oi_1 | B1->Y | A1=0,A2=0 | cell_rise | -12.23% 48.66 ps at 0.9519 ns, 12.2 fF | -2.08% 11.85 ps at 1.5213 ns, 17.02 fF |
| sg13g2_a21oi_1 | B1->Y | A1=0,A2=0 | rise_transition | -10.04% 31.20 ps at 0.9519 ns, 12.2 fF | -1.70% 9.61 ps at 2.1435 ns, 17.02 fF |
| sg13g2_a21oi_1 | B1->Y | A1=0,A2=0 | cell_fall | -12.55% 60.60 ps at 1.8852 ns, 12.2 fF | -2.10% 12.50 ps at 2.1435 ns, 17.02 fF |
| sg13g2_a21oi_1 | B1->Y | A1=0,A2=0 | fall_transition | -10.04% 25.12 ps at 0.9519 ns, 12.2 fF | +2.15% 2.32 ps at 0.2067 ns, 17.02 fF |
| sg13g2_a21oi_1 | B1->Y | A1=0,A2=1 | cell_rise | -11.68% 51.35 ps at 0.9519 ns, 12.2 fF | -1.99% 12.54 ps at 1.5213 ns, 17.02 fF |
| sg13g2_a21oi_1 | B1->Y | A1=0,A2=1 | rise_transition | -9.64% 48.78 ps at 1.8852 ns, 12.2 fF | -1.66% 10.24 ps at 2.1435 ns, 17.02 fF |
| sg13g2_a21oi_1 | B1->Y | A1=0,A2=1 | cell_fall | -12.83% 61.74 ps at 1.8852 ns, 12.2 fF | -2.14% 12.68 ps at 2.1435 ns, 17.02 fF |
| sg13g2_a21oi_1 | B1->Y | A1=0,A2=1 | fall_transition | -9.91% 24.80 ps at 0.9519 ns, 12.2 fF | +2.13% 2.29 ps at 0.2067 ns, 17.02 fF |
| sg13g2_a21oi_1 | B1->Y | A1=1,A2=0 | cell_rise | -9.32% 43.67 ps at 0.9519 ns, 12.2 fF | -1.74% 11.51 ps at 1.5213 ns, 17.02 fF |
| sg13g2_a21oi_1 | B1->Y | A1=1,A2=0 | rise_transition | -9.13% 47.00 ps at 1.8852 ns, 12.2 fF | -1.58% 9.91 ps at 2.1435 ns, 17.02 fF |
| sg13g2_a21oi_1 | B1->Y | A1=1,A2=0 | cell_fall | -12.53% 60.69 ps at 1.8852 ns, 12.2 fF | -2.11% 12.57 ps at 2.1435 ns, 17.02 fF |
| sg13g2_a21oi_1 | B1->Y | A1=1,A2=0 | fall_transition | +14.78% 3.62 ps at 0.0576 ns, 1 fF | +1.74% 0.69 ps at 0.080295 ns, 3.5184 fF |
| sg13g2_nor3_1 | A->Y | default | cell_rise | -7.51% 49.78 ps at 1.8852 ns, 12.2 fF | -1.33% 5.87 ps at 2.1435 ns, 2.9187 fF |
| sg13g2_nor3_1 | A->Y | default | rise_transition | -2.62% 12.66 ps at 1.8852 ns, 12.2 fF | +0.66% 0.86 ps at 0.2844 ns, 2.9187 fF |
| sg13g2_nor3_1 | A->Y | default | cell_fall | -7.80% 42.42 ps at 1.8852 ns, 12.2 fF | -1.70% 1.69 ps at 0.1353 ns, 2.9187 fF |
| sg13g2_nor3_1 | A->Y | default | fall_transition | -7.85% 32.20 ps at 1.8852 ns, 12.2 fF | +2.20% 1.52 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_nor3_1 | B->Y | default | cell_rise | -8.73% 61.60 ps at 1.8852 ns, 12.2 fF | -1.17% 6.37 ps at 1.5213 ns, 7.7383 fF |
| sg13g2_nor3_1 | B->Y | default | rise_transition | -5.11% 27.70 ps at 1.8852 ns, 12.2 fF | +1.73% 1.53 ps at 0.1353 ns, 1 fF |
| sg13g2_nor3_1 | B->Y | default | cell_fall | -9.19% 47.36 ps at 1.8852 ns, 12.2 fF | -1.43% 1.41 ps at 0.1353 ns, 3.5184 fF |
| sg13g2_nor3_1 | B->Y | default | fall_transition | -8.33% 33.94 ps at 1.8852 ns, 12.2 fF | +2.33% 1.52 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_nor3_1 | C->Y | default | cell_rise | -9.39% 49.96 ps at 0.9519 ns, 12.2 fF | -1.73% 13.02 ps at 1.5213 ns, 17.02 fF |
| sg13g2_nor3_1 | C->Y | default | rise_transition | -8.05% 48.07 ps at 1.8852 ns, 12.2 fF | -1.42% 10.39 ps at 2.1435 ns, 17.02 fF |
| sg13g2_nor3_1 | C->Y | default | cell_fall | -12.08% 57.68 ps at 1.8852 ns, 12.2 fF | -2.10% 12.30 ps at 2.1435 ns, 17.02 fF |
| sg13g2_nor3_1 | C->Y | default | fall_transition | -8.54% 34.57 ps at 1.8852 ns, 12.2 fF | +1.96% 2.11 ps at 0.2067 ns, 17.02 fF |
| sg13g2_xnor2_1 | A->Y | default | cell_rise | +7.18% 13.60 ps at 0.0186 ns, 12.2 fF | -1.80% 6.60 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_xnor2_1 | A->Y | default | rise_transition | -5.82% 26.20 ps at 1.8852 ns, 12.2 fF | -1.43% 2.87 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_xnor2_1 | A->Y | default | cell_fall | -1.96% 17.45 ps at 1.8852 ns, 31.2 fF | -1.78% 6.72 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_xnor2_1 | A->Y | default | fall_transition | -6.76% 26.76 ps at 1.8852 ns, 12.2 fF | +1.87% 1.77 ps at 0.2517 ns, 4.8374 fF |
| sg13g2_xnor2_1 | A->Y | B=0 | cell_rise | -8.22% 51.08 ps at 1.8852 ns, 12.2 fF | -2.38% 7.59 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_xnor2_1 | A->Y | B=0 | rise_transition | -5.82% 26.20 ps at 1.8852 ns, 12.2 fF | -1.43% 2.87 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_xnor2_1 | A->Y | B=0 | cell_fall | -8.03% 50.51 ps at 1.8852 ns, 12.2 fF | -2.33% 7.55 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_xnor2_1 | A->Y | B=0 | fall_transition | -6.76% 26.76 ps at 1.8852 ns, 12.2 fF | +1.87% 1.77 ps at 0.2517 ns, 4.8374 fF |
| sg13g2_xnor2_1 | A->Y | B=1 | cell_rise | -3.87% 21.15 ps at 1.8852 ns, 12.2 fF | -1.80% 6.60 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_xnor2_1 | A->Y | B=1 | rise_transition | +2.84% 3.06 ps at 0.6408 ns, 12.2 fF | -1.01% 1.02 ps at 2.1435 ns, 2.9187 fF |
| sg13g2_xnor2_1 | A->Y | B=1 | cell_fall | -3.12% 17.66 ps at 1.8852 ns, 12.2 fF | -1.78% 6.72 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_xnor2_1 | A->Y | B=1 | fall_transition | +4.32% 6.54 ps at 1.263 ns, 12.2 fF | -0.65% 0.42 ps at 0.9519 ns, 1 fF |
| sg13g2_xnor2_1 | B->Y | default | cell_rise | +8.15% 14.55 ps at 0.0186 ns, 12.2 fF | +2.31% 3.73 ps at 0.0576 ns, 8.9066 fF |
| sg13g2_xnor2_1 | B->Y | default | rise_transition | -8.87% 46.39 ps at 1.8852 ns, 12.2 fF | +1.57% 1.56 ps at 0.1353 ns, 3.5184 fF |
| sg13g2_xnor2_1 | B->Y | default | cell_fall | +2.17% 10.61 ps at 1.263 ns, 12.2 fF | -1.83% 13.05 ps at 2.1435 ns, 17.02 fF |
| sg13g2_xnor2_1 | B->Y | default | fall_transition | -6.96% 27.08 ps at 1.8852 ns, 12.2 fF | +2.06% 4.06 ps at 0.39442 ns, 17.02 fF |
| sg13g2_xnor2_1 | B->Y | A=0 | cell_rise | -8.77% 56.21 ps at 1.8852 ns, 12.2 fF | -1.67% 11.24 ps at 1.5213 ns, 17.02 fF |
| sg13g2_xnor2_1 | B->Y | A=0 | rise_transition | -8.87% 46.39 ps at 1.8852 ns, 12.2 fF | +1.57% 1.56 ps at 0.1353 ns, 3.5184 fF |
| sg13g2_xnor2_1 | B->Y | A=0 | cell_fall | -10.62% 62.42 ps at 1.8852 ns, 12.2 fF | -1.83% 13.05 ps at 2.1435 ns, 17.02 fF |
| sg13g2_xnor2_1 | B->Y | A=0 | fall_transition | -6.96% 27.08 ps at 1.8852 ns, 12.2 fF | +1.94% 0.80 ps at 0.1353 ns, 1 fF |
| sg13g2_xnor2_1 | B->Y | A=1 | cell_rise | -4.28% 22.34 ps at 1.8852 ns, 12.2 fF | -0.70% 4.00 ps at 2.1435 ns, 17.02 fF |
| sg13g2_xnor2_1 | B->Y | A=1 | rise_transition | +4.46% 4.85 ps at 0.6408 ns, 12.2 fF | +1.21% 1.86 ps at 1.5213 ns, 17.02 fF |
| sg13g2_xnor2_1 | B->Y | A=1 | cell_fall | -3.14% 16.46 ps at 1.8852 ns, 12.2 fF | -0.53% 2.54 ps at 2.1435 ns, 3.5184 fF |
| sg13g2_xnor2_1 | B->Y | A=1 | fall_transition | +3.49% 5.48 ps at 1.263 ns, 12.2 fF | +1.07% 2.21 ps at 2.1435 ns, 17.02 fF |
| sg13g2_mux2_1 | A0->X | default | cell_rise | -4.55% 26.14 ps at 1.8852 ns, 12.2 fF | -1.40% 3.95 ps at 0.4851 ns, 1.5997 fF |
| sg13g2_mux2_1 | A0->X | default | rise_transition | +4.53% 5.10 ps at 0.6408 ns, 12.2 fF | +1.51% 2.25 ps at 1.0813 ns, 17.02 fF |
| sg13g2_mux2_1 | A0->X | default | cell_fall | -3.51% 22.00 ps at 1.8852 ns, 12.2 fF | -1.42% 5.76 ps at 0.4851 ns, 17.02 fF |
| sg13g2_mux2_1 | A0->X | default | fall_transition | -3.42% 6.07 ps at 2.5074 ns, 12.2 fF | -1.02% 1.23 ps at 1.5213 ns, 3.5184 fF |
| sg13g2_mux2_1 | A1->X | default | cell_rise | -4.55% 26.12 ps at 1.8852 ns, 12.2 fF | -1.41% 4.16 ps at 0.4851 ns, 3.5184 fF |
| sg13g2_mux2_1 | A1->X | default | rise_transition | +4.51% 5.09 ps at 0.6408 ns, 12.2 fF | +1.51% 2.25 ps at 1.0813 ns, 17.02 fF |
| sg13g2_mux2_1 | A1->X | default | cell_fall | -3.52% 22.04 ps at 1.8852 ns, 12.2 fF | -1.42% 5.75 ps at 0.4851 ns, 17.02 fF |
| sg13g2_mux2_1 | A1->X | default | fall_transition | -3.41% 6.06 ps at 2.5074 ns, 12.2 fF | -1.04% 1.26 ps at 1.5213 ns, 3.5184 fF |
| sg13g2_mux2_1 | S->X | default | cell_rise | -4.06% 24.17 ps at 1.8852 ns, 12.2 fF | -2.43% 14.73 ps at 1.8852 ns, 14.119 fF |
| sg13g2_mux2_1 | S->X | default | rise_transition | +2.38% 2.42 ps at 0.6408 ns, 12.2 fF | -2.35% 1.94 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_mux2_1 | S->X | default | cell_fall | -2.93% 7.92 ps at 0.0186 ns, 12.2 fF | -1.46% 7.42 ps at 0.9519 ns, 14.119 fF |
| sg13g2_mux2_1 | S->X | default | fall_transition | -3.55% 4.85 ps at 2.5074 ns, 12.2 fF | -2.18% 1.84 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_mux2_1 | S->X | A0=0,A1=1 | cell_rise | -4.06% 24.17 ps at 1.8852 ns, 12.2 fF | -2.43% 14.73 ps at 1.8852 ns, 14.119 fF |
| sg13g2_mux2_1 | S->X | A0=0,A1=1 | rise_transition | +2.38% 2.42 ps at 0.6408 ns, 12.2 fF | -2.35% 1.94 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_mux2_1 | S->X | A0=0,A1=1 | cell_fall | -3.95% 24.33 ps at 1.8852 ns, 12.2 fF | -2.39% 14.97 ps at 1.8852 ns, 14.119 fF |
| sg13g2_mux2_1 | S->X | A0=0,A1=1 | fall_transition | -3.55% 4.85 ps at 2.5074 ns, 12.2 fF | -2.18% 1.84 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_mux2_1 | S->X | A0=1,A1=0 | cell_rise | -2.07% 6.71 ps at 0.2517 ns, 12.2 fF | -1.45% 7.20 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_mux2_1 | S->X | A0=1,A1=0 | rise_transition | +1.78% 1.73 ps at 2.5074 ns, 12.2 fF | +1.29% 1.39 ps at 2.5074 ns, 14.119 fF |
| sg13g2_mux2_1 | S->X | A0=1,A1=0 | cell_fall | -2.93% 7.92 ps at 0.0186 ns, 12.2 fF | -1.47% 9.17 ps at 1.8852 ns, 14.119 fF |
| sg13g2_mux2_1 | S->X | A0=1,A1=0 | fall_transition | -1.27% 1.14 ps at 0.6408 ns, 12.2 fF | -0.90% 0.42 ps at 0.0576 ns, 2.9187 fF |
| sg13g2_buf_8 | A->X | default | cell_rise | -6.27% 32.33 ps at 1.8852 ns, 94.1 fF | -2.23% 7.65 ps at 0.9519 ns, 32.146 fF |
| sg13g2_buf_8 | A->X | default | rise_transition | +6.03% 5.63 ps at 0.4851 ns, 94.1 fF | +3.63% 0.99 ps at 0.1353 ns, 13.682 fF |
| sg13g2_buf_8 | A->X | default | cell_fall | -6.05% 30.26 ps at 1.8852 ns, 94.1 fF | -2.24% 10.07 ps at 1.8852 ns, 32.146 fF |
| sg13g2_buf_8 | A->X | default | fall_transition | +2.90% 2.61 ps at 0.6408 ns, 94.1 fF | -2.04% 1.26 ps at 0.9519 ns, 7.3411 fF |

## Cost

Points are arc-state points (both output edges, a transient each). CPU seconds are GNU time's user plus system seconds of each ngspice deck, as the deck's cache entry recorded them when it ran (so a study read back from the cache states the cost of the runs behind it), summed; the study's decks and the final sweep's are counted apart. The plan's budget for the study is 3 times the final grid's points, but the check round alone runs (n1 - 1) n2 + n1 (n2 - 1) + (n1 - 1)(n2 - 1) midpoints on an n1 x n2 grid: 120 on 7 x 7 (2.45 times its 49 points), 573 on 14 x 15 (2.73 times 210), so with the grid's own points no study can stay under 3.45 times.

| cell | arc-states | final grid points | study points | study / grid | study decks | study CPU s | sweep CPU s |
|---|---:|---:|---:|---:|---:|---:|---:|
| sg13g2_inv_1 | 1 | 196 | 958 | 4.89 | 27 | 85.3 | 17.0 |
| sg13g2_buf_1 | 1 | 63 | 247 | 3.92 | 8 | 37.8 | 11.7 |
| sg13g2_nand2_1 | 2 | 348 | 1661 | 4.77 | 44 | 289.4 | 59.8 |
| sg13g2_nor2_1 | 2 | 348 | 1670 | 4.80 | 45 | 350.9 | 77.3 |
| sg13g2_nand2_2 | 2 | 444 | 2216 | 4.99 | 58 | 358.9 | 68.8 |
| sg13g2_a21oi_1 | 5 | 765 | 3644 | 4.76 | 94 | 966.7 | 232.3 |
| sg13g2_nor3_1 | 3 | 481 | 2307 | 4.80 | 61 | 894.0 | 221.5 |
| sg13g2_xnor2_1 | 4 | 440 | 2008 | 4.56 | 53 | 737.0 | 207.9 |
| sg13g2_mux2_1 | 6 | 512 | 2184 | 4.27 | 55 | 846.9 | 231.5 |
| sg13g2_buf_8 | 1 | 70 | 286 | 4.09 | 10 | 59.9 | 11.2 |
| all | | 3667 | 17181 | 4.69 | | 4626.7 | 1138.9 |

This run ran 466 of the 466 decks (study and final sweep) and read the other 0 from the cache, where an earlier run of the same deck text left them with their CPU seconds.

## Second simulation

Every grid point was run twice: in the loop (its own deck and window) and in the final sweep (a chain deck). Greatest differences:
- 0.635%, 0.518 ps: fall_transition of sg13g2_nor3_1 A Y state B=0,C=0 at slew 0.23941 ns, load 4.8374 fF
- 0.635%, 0.518 ps: fall_transition of sg13g2_nor3_1 A Y state B=0,C=0 at slew 0.23941 ns, load 4.8374 fF

## Left out

Arcs whose check failed; their cells are not written at slow_1p08V_125C:

- sg13g2_nand2_2 A Y: 19 midpoints miss half the bound and every interval they lie in has had 4 insertions (index_2 1e-15..4.68e-14); worst cell_rise default slew 1.5213 ns load 32.347 fF: table 468.03 ps, ngspice 483.33 ps, -3.16% 15.29 ps
