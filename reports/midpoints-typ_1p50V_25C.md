# Grid study at typ_1p50V_25C

Run: `alvos midpoints -corner typ_1p50V_25C -cells {sg13g2_inv_1 sg13g2_buf_1 sg13g2_nand2_1 sg13g2_nor2_1 sg13g2_nand2_2 sg13g2_a21oi_1 sg13g2_nor3_1 sg13g2_xnor2_1 sg13g2_mux2_1 sg13g2_buf_8} -jobs 2`, run id "midpoints 2026-12-22 23:38 UTC", 58 min 29 s wall on this machine (decks found in the cache are not run again), with ngspice-45. Grids file: grids/typ_1p50V_25C.tsv (merged by arc).

Method (architecture section 6): from the kit's grid of each arc, every interval midpoint of every table that write-lib writes (the default table, which holds the slowest side state point by point, and each `when` state's own) in slew, in load and in both is interpolated bilinearly and run directly in ngspice. The default table is judged against the greatest of the states' direct runs there. Where a midpoint misses half the arcs bar (5% and 2 ps, from signoff/alvos.limits.toml), the geometric mean of its interval's ends is inserted on the axis that shows it (both where only the centre misses); at most 4 insertion rounds and 4 insertions inside one kit interval. Each round runs only points not run before. The check round judges the final grid as the sweep runs it (one chain deck a cell, the deck write-lib uses) against the loop's direct runs at every midpoint; an arc whose check misses is not written.

## Arcs

| cell | arc | index_1 (ns) count, added | index_2 (pF) count, added | rounds | check |
|---|---|---|---|---:|---|
| sg13g2_inv_1 | A->Y | 14: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796 | 11: 0.0021994, 0.00326179, 0.00483736, 0.0106393 | 3 | pass |
| sg13g2_buf_1 | A->X | 8: 0.042388 | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_nand2_1 | A->Y | 14: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796 | 11: 0.0021994, 0.00326179, 0.00483736, 0.0106393 | 3 | pass |
| sg13g2_nand2_1 | B->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 11: 0.0021994, 0.00483736, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_nor2_1 | A->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 11: 0.0021994, 0.00483736, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_nor2_1 | B->Y | 16: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.4992, 1.7796, 2.1124 | 11: 0.0021994, 0.00326179, 0.00483736, 0.0106393 | 3 | pass |
| sg13g2_nand2_2 | A->Y | 11: 0.042388, 0.45943, 0.89963, 1.7796 | 11: 0.00161726, 0.00261554, 0.00684105, 0.0178931 | 3 | fail |
| sg13g2_nand2_2 | B->Y | 14: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796 | 11: 0.00261554, 0.00684105, 0.0110638, 0.0178931 | 3 | pass |
| sg13g2_a21oi_1 | A1->Y | 11: 0.042388, 0.06399, 0.89963, 1.7796 | 11: 0.0021994, 0.00483736, 0.00717398, 0.0106393 | 3 | pass |
| sg13g2_a21oi_1 | A2->Y | 9: 0.042388, 1.7796 | 10: 0.00483736, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_a21oi_1 | B1->Y | 16: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.4992, 1.7796, 2.1124 | 11: 0.0021994, 0.00326179, 0.00483736, 0.0106393 | 3 | pass |
| sg13g2_nor3_1 | A->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 13: 0.0021994, 0.00483736, 0.0106393, 0.0157784, 0.0836564, 0.139427 | 3 | pass |
| sg13g2_nor3_1 | B->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 11: 0.0021994, 0.00326179, 0.00483736, 0.0106393 | 3 | pass |
| sg13g2_nor3_1 | C->Y | 13: 0.028079, 0.042388, 0.12965, 0.45943, 0.89963, 1.7796 | 11: 0.0021994, 0.00326179, 0.00483736, 0.0106393 | 3 | fail |
| sg13g2_xnor2_1 | A->Y | 8: 0.042388 | 11: 0.0021994, 0.00483736, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_xnor2_1 | B->Y | 9: 0.042388, 1.7796 | 11: 0.0021994, 0.00483736, 0.00717398, 0.0106393 | 3 | fail |
| sg13g2_mux2_1 | A0->X | 7:  | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_mux2_1 | A1->X | 7:  | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_mux2_1 | S->X | 10: 0.042388, 0.89963, 1.7796 | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_buf_8 | A->X | 8: 0.042388 | 10: 0.0136821, 0.0506092, 0.0973347 | 3 | pass |

## Tables

Worst midpoint error of each table on the kit's grid (first round) and in the check round; the worst is the point furthest past the bar (the smaller of its two ratios to 5% and 2 ps). Errors are table minus ngspice.

| cell | arc | group | table | kit grid | check round |
|---|---|---|---|---|---|
| sg13g2_inv_1 | A->Y | default | cell_rise | -12.28% 26.10 ps at 1.8852 ns, 12.2 fF | -1.97% 2.09 ps at 0.2067 ns, 17.02 fF |
| sg13g2_inv_1 | A->Y | default | rise_transition | -10.49% 9.03 ps at 0.2517 ns, 12.2 fF | +2.79% 0.79 ps at 0.030494 ns, 7.7383 fF |
| sg13g2_inv_1 | A->Y | default | cell_fall | -13.66% 25.64 ps at 1.8852 ns, 12.2 fF | -2.19% 5.21 ps at 2.1435 ns, 17.02 fF |
| sg13g2_inv_1 | A->Y | default | fall_transition | -10.29% 7.66 ps at 0.2517 ns, 12.2 fF | +3.50% 0.74 ps at 0.030494 ns, 7.7383 fF |
| sg13g2_buf_1 | A->X | default | cell_rise | -4.96% 9.71 ps at 1.8852 ns, 12.2 fF | -2.02% 1.07 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_buf_1 | A->X | default | rise_transition | +4.76% 2.09 ps at 0.174 ns, 12.2 fF | -1.49% 0.59 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_buf_1 | A->X | default | cell_fall | -5.02% 3.49 ps at 0.0576 ns, 12.2 fF | -2.25% 1.25 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_buf_1 | A->X | default | fall_transition | -3.71% 2.63 ps at 1.8852 ns, 12.2 fF | -1.27% 0.67 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_nand2_1 | A->Y | default | cell_rise | -13.39% 26.41 ps at 1.8852 ns, 12.2 fF | -2.22% 5.55 ps at 2.1435 ns, 17.02 fF |
| sg13g2_nand2_1 | A->Y | default | rise_transition | -9.02% 8.06 ps at 0.2517 ns, 12.2 fF | +2.58% 0.78 ps at 0.030494 ns, 7.7383 fF |
| sg13g2_nand2_1 | A->Y | default | cell_fall | -9.71% 19.33 ps at 0.9519 ns, 12.2 fF | -1.67% 2.08 ps at 0.2067 ns, 17.02 fF |
| sg13g2_nand2_1 | A->Y | default | fall_transition | -7.88% 10.41 ps at 0.4851 ns, 12.2 fF | +2.67% 0.67 ps at 0.030494 ns, 4.0496 fF |
| sg13g2_nand2_1 | B->Y | default | cell_rise | -9.10% 20.88 ps at 1.8852 ns, 12.2 fF | -1.96% 1.36 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_nand2_1 | B->Y | default | rise_transition | -8.18% 7.51 ps at 0.2517 ns, 12.2 fF | +2.01% 0.68 ps at 0.030494 ns, 7.7383 fF |
| sg13g2_nand2_1 | B->Y | default | cell_fall | -10.39% 24.53 ps at 1.8852 ns, 12.2 fF | -1.48% 1.07 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_nand2_1 | B->Y | default | fall_transition | -6.06% 10.46 ps at 0.9519 ns, 12.2 fF | +2.43% 0.55 ps at 0.030494 ns, 3.5184 fF |
| sg13g2_nor2_1 | A->Y | default | cell_rise | -9.20% 24.85 ps at 1.8852 ns, 12.2 fF | -1.24% 2.90 ps at 2.1435 ns, 7.7383 fF |
| sg13g2_nor2_1 | A->Y | default | rise_transition | -4.74% 13.38 ps at 1.8852 ns, 12.2 fF | +3.03% 0.64 ps at 0.030494 ns, 1 fF |
| sg13g2_nor2_1 | A->Y | default | cell_fall | -9.98% 20.09 ps at 1.8852 ns, 12.2 fF | -2.01% 1.27 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_nor2_1 | A->Y | default | fall_transition | -7.88% 6.29 ps at 0.2517 ns, 12.2 fF | +1.60% 1.36 ps at 0.1353 ns, 31.2 fF |
| sg13g2_nor2_1 | B->Y | default | cell_rise | -9.23% 12.73 ps at 0.2517 ns, 12.2 fF | -1.61% 2.76 ps at 0.2844 ns, 17.02 fF |
| sg13g2_nor2_1 | B->Y | default | rise_transition | -7.57% 12.05 ps at 0.4851 ns, 12.2 fF | +2.36% 0.81 ps at 0.030494 ns, 3.2618 fF |
| sg13g2_nor2_1 | B->Y | default | cell_fall | -17.19% 27.62 ps at 1.8852 ns, 12.2 fF | -2.41% 4.29 ps at 1.0813 ns, 17.02 fF |
| sg13g2_nor2_1 | B->Y | default | fall_transition | -8.82% 6.74 ps at 0.2517 ns, 12.2 fF | +1.82% 0.86 ps at 0.080295 ns, 17.02 fF |
| sg13g2_nand2_2 | A->Y | default | cell_rise | -16.95% 31.26 ps at 1.8852 ns, 23.9 fF | -3.81% 1.62 ps at 0.069494 ns, 12.367 fF |
| sg13g2_nand2_2 | A->Y | default | rise_transition | -10.76% 9.34 ps at 0.2517 ns, 23.9 fF | +3.44% 1.94 ps at 0.069494 ns, 32.347 fF |
| sg13g2_nand2_2 | A->Y | default | cell_fall | -11.71% 13.22 ps at 0.2517 ns, 23.9 fF | -3.20% 4.19 ps at 0.2517 ns, 32.347 fF |
| sg13g2_nand2_2 | A->Y | default | fall_transition | -9.70% 12.60 ps at 0.4851 ns, 23.9 fF | +2.76% 1.94 ps at 0.069494 ns, 32.347 fF |
| sg13g2_nand2_2 | B->Y | default | cell_rise | -11.42% 24.59 ps at 1.8852 ns, 23.9 fF | -2.41% 6.36 ps at 2.1435 ns, 32.347 fF |
| sg13g2_nand2_2 | B->Y | default | rise_transition | -10.31% 9.20 ps at 0.2517 ns, 23.9 fF | -1.95% 2.08 ps at 0.2844 ns, 32.347 fF |
| sg13g2_nand2_2 | B->Y | default | cell_fall | -12.39% 29.05 ps at 1.8852 ns, 23.9 fF | -2.48% 7.15 ps at 2.1435 ns, 32.347 fF |
| sg13g2_nand2_2 | B->Y | default | fall_transition | -7.38% 12.53 ps at 0.9519 ns, 23.9 fF | -1.58% 4.87 ps at 2.1435 ns, 32.347 fF |
| sg13g2_a21oi_1 | A1->Y | default | cell_rise | -10.69% 27.00 ps at 1.8852 ns, 12.2 fF | -1.94% 3.61 ps at 0.4851 ns, 17.02 fF |
| sg13g2_a21oi_1 | A1->Y | default | rise_transition | -4.72% 13.94 ps at 1.8852 ns, 12.2 fF | -1.53% 1.23 ps at 0.4851 ns, 1 fF |
| sg13g2_a21oi_1 | A1->Y | default | cell_fall | -7.51% 9.48 ps at 0.2517 ns, 12.2 fF | -2.35% 4.45 ps at 0.4851 ns, 17.02 fF |
| sg13g2_a21oi_1 | A1->Y | default | fall_transition | -6.97% 14.47 ps at 0.9519 ns, 12.2 fF | -1.77% 2.83 ps at 0.4851 ns, 17.02 fF |
| sg13g2_a21oi_1 | A2->Y | default | cell_rise | -7.49% 21.30 ps at 1.8852 ns, 12.2 fF | -1.95% 2.69 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_a21oi_1 | A2->Y | default | rise_transition | -5.09% 15.00 ps at 1.8852 ns, 12.2 fF | +1.74% 0.74 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_a21oi_1 | A2->Y | default | cell_fall | -8.08% 20.18 ps at 1.8852 ns, 12.2 fF | -2.22% 2.72 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_a21oi_1 | A2->Y | default | fall_transition | -6.05% 17.04 ps at 1.8852 ns, 12.2 fF | +1.95% 0.74 ps at 0.069494 ns, 4.8374 fF |
| sg13g2_a21oi_1 | B1->Y | default | cell_rise | -7.25% 10.72 ps at 0.2517 ns, 12.2 fF | -1.41% 2.53 ps at 0.2844 ns, 17.02 fF |
| sg13g2_a21oi_1 | B1->Y | default | rise_transition | -6.94% 11.50 ps at 0.4851 ns, 12.2 fF | +2.52% 0.81 ps at 0.030494 ns, 1.5997 fF |
| sg13g2_a21oi_1 | B1->Y | default | cell_fall | -13.55% 23.80 ps at 1.8852 ns, 12.2 fF | -2.14% 3.93 ps at 1.0813 ns, 17.02 fF |
| sg13g2_a21oi_1 | B1->Y | default | fall_transition | +6.85% 2.67 ps at 0.0576 ns, 12.2 fF | +1.70% 0.87 ps at 0.080295 ns, 17.02 fF |
| sg13g2_a21oi_1 | B1->Y | A1=0,A2=0 | cell_rise | -9.93% 11.88 ps at 0.2517 ns, 12.2 fF | -1.76% 2.28 ps at 0.2067 ns, 17.02 fF |
| sg13g2_a21oi_1 | B1->Y | A1=0,A2=0 | rise_transition | -8.22% 8.61 ps at 0.2517 ns, 12.2 fF | +2.42% 0.70 ps at 0.030494 ns, 4.0496 fF |
| sg13g2_a21oi_1 | B1->Y | A1=0,A2=0 | cell_fall | -14.76% 25.91 ps at 1.8852 ns, 12.2 fF | -2.20% 4.04 ps at 1.0813 ns, 17.02 fF |
| sg13g2_a21oi_1 | B1->Y | A1=0,A2=0 | fall_transition | -8.97% 6.84 ps at 0.2517 ns, 12.2 fF | +1.86% 0.88 ps at 0.080295 ns, 17.02 fF |
| sg13g2_a21oi_1 | B1->Y | A1=0,A2=1 | cell_rise | -9.22% 12.69 ps at 0.2517 ns, 12.2 fF | -1.61% 2.75 ps at 0.2844 ns, 17.02 fF |
| sg13g2_a21oi_1 | B1->Y | A1=0,A2=1 | rise_transition | -7.53% 12.00 ps at 0.4851 ns, 12.2 fF | +2.05% 0.80 ps at 0.030494 ns, 4.0496 fF |
| sg13g2_a21oi_1 | B1->Y | A1=0,A2=1 | cell_fall | -17.19% 27.62 ps at 1.8852 ns, 12.2 fF | -2.41% 4.28 ps at 1.0813 ns, 17.02 fF |
| sg13g2_a21oi_1 | B1->Y | A1=0,A2=1 | fall_transition | -8.85% 6.76 ps at 0.2517 ns, 12.2 fF | +1.81% 0.86 ps at 0.080295 ns, 17.02 fF |
| sg13g2_a21oi_1 | B1->Y | A1=1,A2=0 | cell_rise | -7.25% 10.72 ps at 0.2517 ns, 12.2 fF | -1.41% 2.53 ps at 0.2844 ns, 17.02 fF |
| sg13g2_a21oi_1 | B1->Y | A1=1,A2=0 | rise_transition | -6.94% 11.50 ps at 0.4851 ns, 12.2 fF | +2.52% 0.81 ps at 0.030494 ns, 1.5997 fF |
| sg13g2_a21oi_1 | B1->Y | A1=1,A2=0 | cell_fall | -12.76% 21.92 ps at 1.8852 ns, 12.2 fF | -2.20% 4.03 ps at 1.0813 ns, 17.02 fF |
| sg13g2_a21oi_1 | B1->Y | A1=1,A2=0 | fall_transition | +6.85% 2.67 ps at 0.0576 ns, 12.2 fF | +1.70% 0.87 ps at 0.080295 ns, 17.02 fF |
| sg13g2_nor3_1 | A->Y | default | cell_rise | -6.93% 21.66 ps at 1.8852 ns, 12.2 fF | -0.95% 2.65 ps at 2.1435 ns, 7.7383 fF |
| sg13g2_nor3_1 | A->Y | default | rise_transition | +4.30% 1.77 ps at 0.0576 ns, 1 fF | -0.98% 0.53 ps at 0.1353 ns, 1.5997 fF |
| sg13g2_nor3_1 | A->Y | default | cell_fall | -8.72% 17.35 ps at 1.8852 ns, 12.2 fF | -1.95% 1.31 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_nor3_1 | A->Y | default | fall_transition | +6.46% 2.60 ps at 0.0576 ns, 12.2 fF | +1.55% 1.34 ps at 0.1353 ns, 31.2 fF |
| sg13g2_nor3_1 | B->Y | default | cell_rise | -6.46% 25.08 ps at 1.8852 ns, 12.2 fF | -1.16% 5.45 ps at 2.1435 ns, 17.02 fF |
| sg13g2_nor3_1 | B->Y | default | rise_transition | +5.79% 2.46 ps at 0.0576 ns, 1 fF | -1.84% 1.12 ps at 0.1353 ns, 1.5997 fF |
| sg13g2_nor3_1 | B->Y | default | cell_fall | -12.73% 21.30 ps at 1.8852 ns, 12.2 fF | -2.39% 2.05 ps at 0.1353 ns, 17.02 fF |
| sg13g2_nor3_1 | B->Y | default | fall_transition | -6.88% 12.87 ps at 0.9519 ns, 12.2 fF | +1.59% 1.33 ps at 0.1353 ns, 31.2 fF |
| sg13g2_nor3_1 | C->Y | default | cell_rise | -6.89% 15.63 ps at 0.4851 ns, 12.2 fF | -1.96% 1.02 ps at 0.069494 ns, 1 fF |
| sg13g2_nor3_1 | C->Y | default | rise_transition | -5.79% 11.58 ps at 0.4851 ns, 12.2 fF | -1.71% 2.23 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_nor3_1 | C->Y | default | cell_fall | -22.01% 26.95 ps at 2.5074 ns, 12.2 fF | -4.12% 3.24 ps at 2.1435 ns, 7.7383 fF |
| sg13g2_nor3_1 | C->Y | default | fall_transition | -7.85% 14.32 ps at 0.9519 ns, 12.2 fF | +3.28% 1.48 ps at 0.069494 ns, 17.02 fF |
| sg13g2_xnor2_1 | A->Y | default | cell_rise | -6.00% 17.31 ps at 1.8852 ns, 12.2 fF | -1.94% 4.71 ps at 1.8852 ns, 7.7383 fF |
| sg13g2_xnor2_1 | A->Y | default | rise_transition | -5.19% 15.38 ps at 1.8852 ns, 12.2 fF | +1.44% 0.70 ps at 0.069494 ns, 3.5184 fF |
| sg13g2_xnor2_1 | A->Y | default | cell_fall | +4.36% 13.03 ps at 2.5074 ns, 12.2 fF | -2.03% 10.35 ps at 1.8852 ns, 51.9 fF |
| sg13g2_xnor2_1 | A->Y | default | fall_transition | -5.86% 16.52 ps at 1.8852 ns, 12.2 fF | +1.87% 0.71 ps at 0.069494 ns, 4.8374 fF |
| sg13g2_xnor2_1 | A->Y | B=0 | cell_rise | -7.10% 20.49 ps at 1.8852 ns, 12.2 fF | -1.94% 4.71 ps at 1.8852 ns, 7.7383 fF |
| sg13g2_xnor2_1 | A->Y | B=0 | rise_transition | -5.19% 15.38 ps at 1.8852 ns, 12.2 fF | +1.44% 0.70 ps at 0.069494 ns, 3.5184 fF |
| sg13g2_xnor2_1 | A->Y | B=0 | cell_fall | -8.25% 20.45 ps at 1.8852 ns, 12.2 fF | -2.24% 4.60 ps at 1.8852 ns, 7.7383 fF |
| sg13g2_xnor2_1 | A->Y | B=0 | fall_transition | -5.86% 16.52 ps at 1.8852 ns, 12.2 fF | +1.87% 0.71 ps at 0.069494 ns, 4.8374 fF |
| sg13g2_xnor2_1 | A->Y | B=1 | cell_rise | -4.75% 9.95 ps at 1.8852 ns, 12.2 fF | -1.82% 3.55 ps at 1.8852 ns, 7.7383 fF |
| sg13g2_xnor2_1 | A->Y | B=1 | rise_transition | -4.24% 3.45 ps at 1.8852 ns, 12.2 fF | -1.34% 0.93 ps at 1.8852 ns, 7.7383 fF |
| sg13g2_xnor2_1 | A->Y | B=1 | cell_fall | -3.32% 8.91 ps at 1.8852 ns, 12.2 fF | -1.38% 3.49 ps at 1.8852 ns, 7.7383 fF |
| sg13g2_xnor2_1 | A->Y | B=1 | fall_transition | +2.81% 1.71 ps at 0.3294 ns, 12.2 fF | -0.84% 0.42 ps at 1.8852 ns, 1.5997 fF |
| sg13g2_xnor2_1 | B->Y | default | cell_rise | -6.46% 22.63 ps at 1.8852 ns, 12.2 fF | -2.14% 4.83 ps at 0.4851 ns, 17.02 fF |
| sg13g2_xnor2_1 | B->Y | default | rise_transition | -6.69% 11.41 ps at 0.4851 ns, 12.2 fF | +2.47% 0.86 ps at 0.030494 ns, 1.5997 fF |
| sg13g2_xnor2_1 | B->Y | default | cell_fall | +5.70% 14.41 ps at 2.5074 ns, 12.2 fF | +6.34% 17.26 ps at 2.5074 ns, 17.02 fF |
| sg13g2_xnor2_1 | B->Y | default | fall_transition | -6.19% 17.21 ps at 1.8852 ns, 12.2 fF | +3.76% 3.05 ps at 0.1353 ns, 17.02 fF |
| sg13g2_xnor2_1 | B->Y | A=0 | cell_rise | -6.88% 10.36 ps at 0.2517 ns, 12.2 fF | -2.14% 4.83 ps at 0.4851 ns, 17.02 fF |
| sg13g2_xnor2_1 | B->Y | A=0 | rise_transition | -6.69% 11.41 ps at 0.4851 ns, 12.2 fF | +2.47% 0.86 ps at 0.030494 ns, 1.5997 fF |
| sg13g2_xnor2_1 | B->Y | A=0 | cell_fall | -13.35% 27.77 ps at 1.8852 ns, 12.2 fF | -3.05% 6.29 ps at 0.9519 ns, 17.02 fF |
| sg13g2_xnor2_1 | B->Y | A=0 | fall_transition | -6.19% 17.21 ps at 1.8852 ns, 12.2 fF | +2.25% 0.82 ps at 0.069494 ns, 6.0057 fF |
| sg13g2_xnor2_1 | B->Y | A=1 | cell_rise | -4.29% 9.98 ps at 1.8852 ns, 12.2 fF | -1.46% 2.87 ps at 0.9519 ns, 17.02 fF |
| sg13g2_xnor2_1 | B->Y | A=1 | rise_transition | -3.67% 3.08 ps at 1.8852 ns, 12.2 fF | +1.39% 0.92 ps at 0.4851 ns, 17.02 fF |
| sg13g2_xnor2_1 | B->Y | A=1 | cell_fall | -3.87% 9.00 ps at 1.8852 ns, 12.2 fF | -1.39% 2.22 ps at 0.9519 ns, 3.5184 fF |
| sg13g2_xnor2_1 | B->Y | A=1 | fall_transition | -2.34% 2.26 ps at 2.5074 ns, 12.2 fF | +1.02% 0.89 ps at 0.9519 ns, 17.02 fF |
| sg13g2_mux2_1 | A0->X | default | cell_rise | -5.50% 12.50 ps at 1.8852 ns, 12.2 fF | -2.32% 4.42 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_mux2_1 | A0->X | default | rise_transition | -5.52% 4.85 ps at 1.8852 ns, 12.2 fF | +5.73% 0.93 ps at 0.0576 ns, 1 fF |
| sg13g2_mux2_1 | A0->X | default | cell_fall | -3.57% 3.44 ps at 0.0186 ns, 12.2 fF | -1.44% 3.25 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_mux2_1 | A0->X | default | fall_transition | -4.05% 3.43 ps at 1.8852 ns, 12.2 fF | -1.70% 0.67 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_mux2_1 | A1->X | default | cell_rise | -5.49% 12.48 ps at 1.8852 ns, 12.2 fF | -2.31% 4.39 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_mux2_1 | A1->X | default | rise_transition | -5.50% 4.84 ps at 1.8852 ns, 12.2 fF | +5.68% 0.92 ps at 0.0576 ns, 1 fF |
| sg13g2_mux2_1 | A1->X | default | cell_fall | -3.63% 3.50 ps at 0.0186 ns, 12.2 fF | -1.44% 3.25 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_mux2_1 | A1->X | default | fall_transition | -4.05% 3.43 ps at 1.8852 ns, 12.2 fF | -1.69% 0.85 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_mux2_1 | S->X | default | cell_rise | -3.44% 3.98 ps at 0.0576 ns, 12.2 fF | -1.24% 1.21 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_mux2_1 | S->X | default | rise_transition | -5.47% 4.13 ps at 1.8852 ns, 12.2 fF | -1.78% 0.52 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_mux2_1 | S->X | default | cell_fall | -4.20% 5.52 ps at 0.0576 ns, 12.2 fF | -1.11% 1.25 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_mux2_1 | S->X | default | fall_transition | -5.29% 3.66 ps at 1.8852 ns, 12.2 fF | -1.44% 0.42 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_mux2_1 | S->X | A0=0,A1=1 | cell_rise | -5.03% 11.20 ps at 1.8852 ns, 12.2 fF | -1.68% 2.14 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_mux2_1 | S->X | A0=0,A1=1 | rise_transition | -5.47% 4.13 ps at 1.8852 ns, 12.2 fF | -1.78% 0.52 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_mux2_1 | S->X | A0=0,A1=1 | cell_fall | -3.65% 8.29 ps at 0.9519 ns, 12.2 fF | -1.19% 1.84 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_mux2_1 | S->X | A0=0,A1=1 | fall_transition | -5.29% 3.66 ps at 1.8852 ns, 12.2 fF | -1.44% 0.42 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_mux2_1 | S->X | A0=1,A1=0 | cell_rise | -3.44% 3.98 ps at 0.0576 ns, 12.2 fF | -1.24% 1.21 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_mux2_1 | S->X | A0=1,A1=0 | rise_transition | +1.90% 0.85 ps at 0.6408 ns, 12.2 fF | +0.57% 0.34 ps at 2.5074 ns, 17.02 fF |
| sg13g2_mux2_1 | S->X | A0=1,A1=0 | cell_fall | -4.20% 5.52 ps at 0.0576 ns, 12.2 fF | -1.11% 1.25 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_mux2_1 | S->X | A0=1,A1=0 | fall_transition | -2.08% 0.83 ps at 0.1353 ns, 12.2 fF | -0.98% 0.24 ps at 2.5074 ns, 2.9187 fF |
| sg13g2_buf_8 | A->X | default | cell_rise | -5.67% 9.92 ps at 0.9519 ns, 94.1 fF | -2.25% 1.18 ps at 0.069494 ns, 7.3411 fF |
| sg13g2_buf_8 | A->X | default | rise_transition | +4.44% 1.82 ps at 0.0966 ns, 94.1 fF | +2.13% 0.61 ps at 0.4851 ns, 13.682 fF |
| sg13g2_buf_8 | A->X | default | cell_fall | -5.79% 4.40 ps at 0.0576 ns, 94.1 fF | -2.08% 1.19 ps at 0.069494 ns, 7.3411 fF |
| sg13g2_buf_8 | A->X | default | fall_transition | -3.73% 2.85 ps at 1.8852 ns, 94.1 fF | -1.42% 0.79 ps at 1.8852 ns, 7.3411 fF |

## Cost

Points are arc-state points (both output edges, a transient each). CPU seconds are GNU time's user plus system seconds of each ngspice deck, as the deck's cache entry recorded them when it ran (so a study read back from the cache states the cost of the runs behind it), summed; the study's decks and the final sweep's are counted apart. The plan's budget for the study is 3 times the final grid's points, but the check round alone runs (n1 - 1) n2 + n1 (n2 - 1) + (n1 - 1)(n2 - 1) midpoints on an n1 x n2 grid: 120 on 7 x 7 (2.45 times its 49 points), 573 on 14 x 15 (2.73 times 210), so with the grid's own points no study can stay under 3.45 times.

| cell | arc-states | final grid points | study points | study / grid | study decks | study CPU s | sweep CPU s |
|---|---:|---:|---:|---:|---:|---:|---:|
| sg13g2_inv_1 | 1 | 154 | 745 | 4.84 | 21 | 52.4 | 9.9 |
| sg13g2_buf_1 | 1 | 72 | 295 | 4.10 | 9 | 37.1 | 9.2 |
| sg13g2_nand2_1 | 2 | 297 | 1418 | 4.77 | 38 | 169.2 | 38.0 |
| sg13g2_nor2_1 | 2 | 319 | 1535 | 4.81 | 42 | 221.7 | 48.6 |
| sg13g2_nand2_2 | 2 | 275 | 1298 | 4.72 | 35 | 166.5 | 31.3 |
| sg13g2_a21oi_1 | 5 | 739 | 3539 | 4.79 | 90 | 674.2 | 152.2 |
| sg13g2_nor3_1 | 3 | 455 | 2184 | 4.80 | 56 | 542.4 | 124.3 |
| sg13g2_xnor2_1 | 4 | 374 | 1660 | 4.44 | 42 | 520.3 | 120.0 |
| sg13g2_mux2_1 | 6 | 432 | 1770 | 4.10 | 45 | 669.4 | 151.5 |
| sg13g2_buf_8 | 1 | 80 | 340 | 4.25 | 11 | 53.7 | 10.0 |
| all | | 3197 | 14784 | 4.62 | | 3106.7 | 695.1 |

This run ran 399 of the 399 decks (study and final sweep) and read the other 0 from the cache, where an earlier run of the same deck text left them with their CPU seconds.

## Second simulation

Every grid point was run twice: in the loop (its own deck and window) and in the final sweep (a chain deck). Greatest differences:
- 0.972%, 0.641 ps: fall_transition of sg13g2_buf_1 A X state - at slew 0.6408 ns, load 23.4 fF
- 0.972%, 0.641 ps: fall_transition of sg13g2_buf_1 A X state - at slew 0.6408 ns, load 23.4 fF

## Left out

Arcs whose check failed; their cells are not written at typ_1p50V_25C:

- sg13g2_nand2_2 A Y: 24 midpoints miss half the bound and every interval they lie in has had 4 insertions (index_2 1e-15..4.68e-14); worst cell_rise default slew 0.069494 ns load 12.367 fF: table 40.76 ps, ngspice 42.38 ps, -3.81% 1.62 ps
- sg13g2_nor3_1 C Y: 12 midpoints miss half the bound and every interval they lie in has had 4 insertions (index_2 1e-15..2.34e-14); worst cell_fall default slew 2.1435 ns load 7.7383 fF: table 75.56 ps, ngspice 78.80 ps, -4.12% 3.24 ps
- sg13g2_xnor2_1 B Y: 10 midpoints miss half the bound and every interval they lie in has had 4 insertions (index_2 1e-15..2.34e-14); worst cell_fall default slew 2.5074 ns load 17.02 fF: table 289.65 ps, ngspice 272.39 ps, +6.34% 17.26 ps
