# Grid study at typ_1p35V_25C

Run: `alvos midpoints -corner typ_1p35V_25C -cells {sg13g2_inv_1 sg13g2_buf_1 sg13g2_nand2_1 sg13g2_nor2_1 sg13g2_nand2_2 sg13g2_a21oi_1 sg13g2_nor3_1 sg13g2_xnor2_1 sg13g2_mux2_1 sg13g2_buf_8} -jobs 2`, run id "midpoints 2026-12-22 23:38 UTC", 62 min 35 s wall on this machine (decks found in the cache are not run again), with ngspice-45. Grids file: grids/typ_1p35V_25C.tsv (merged by arc).

Method (architecture section 6): from the kit's grid of each arc, every interval midpoint of every table that write-lib writes (the default table, which holds the slowest side state point by point, and each `when` state's own) in slew, in load and in both is interpolated bilinearly and run directly in ngspice. The default table is judged against the greatest of the states' direct runs there. Where a midpoint misses half the arcs bar (5% and 2 ps, from signoff/alvos.limits.toml), the geometric mean of its interval's ends is inserted on the axis that shows it (both where only the centre misses); at most 4 insertion rounds and 4 insertions inside one kit interval. Each round runs only points not run before. The check round judges the final grid as the sweep runs it (one chain deck a cell, the deck write-lib uses) against the loop's direct runs at every midpoint; an arc whose check misses is not written.

## Arcs

| cell | arc | index_1 (ns) count, added | index_2 (pF) count, added | rounds | check |
|---|---|---|---|---:|---|
| sg13g2_inv_1 | A->Y | 14: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796 | 12: 0.0021994, 0.00326179, 0.00483736, 0.0106393, 0.139427 | 3 | pass |
| sg13g2_buf_1 | A->X | 8: 0.042388 | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_nand2_1 | A->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 13: 0.0021994, 0.00326179, 0.00483736, 0.0106393, 0.0836564, 0.139427 | 3 | pass |
| sg13g2_nand2_1 | B->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 12: 0.0021994, 0.00483736, 0.0106393, 0.0157784, 0.139427 | 3 | pass |
| sg13g2_nor2_1 | A->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 11: 0.0021994, 0.00483736, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_nor2_1 | B->Y | 14: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796 | 11: 0.0021994, 0.00326179, 0.00483736, 0.0106393 | 3 | pass |
| sg13g2_nand2_2 | A->Y | 16: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.4992, 1.7796, 2.1124 | 13: 0.00261554, 0.00423002, 0.00684105, 0.0178931, 0.100542, 0.167313 | 3 | fail |
| sg13g2_nand2_2 | B->Y | 15: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796, 2.1124 | 12: 0.00261554, 0.00684105, 0.0110638, 0.0178931, 0.278855 | 3 | pass |
| sg13g2_a21oi_1 | A1->Y | 12: 0.042388, 0.06399, 0.45943, 0.89963, 1.7796 | 11: 0.0021994, 0.00483736, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_a21oi_1 | A2->Y | 9: 0.042388, 1.7796 | 10: 0.00483736, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_a21oi_1 | B1->Y | 14: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796 | 11: 0.00148304, 0.0021994, 0.00483736, 0.0106393 | 3 | pass |
| sg13g2_nor3_1 | A->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 11: 0.0021994, 0.00483736, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_nor3_1 | B->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 15: 0.0021994, 0.00483736, 0.0106393, 0.0157784, 0.0302093, 0.0502713, 0.0836564, 0.139427 | 3 | pass |
| sg13g2_nor3_1 | C->Y | 15: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796, 2.1124 | 11: 0.0021994, 0.00326179, 0.00483736, 0.0106393 | 3 | pass |
| sg13g2_xnor2_1 | A->Y | 9: 0.042388, 1.7796 | 10: 0.00483736, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_xnor2_1 | B->Y | 13: 0.042388, 0.11191, 0.12965, 0.45943, 0.89963, 1.7796 | 11: 0.0021994, 0.00483736, 0.00717398, 0.0106393 | 3 | fail |
| sg13g2_mux2_1 | A0->X | 7:  | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_mux2_1 | A1->X | 7:  | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_mux2_1 | S->X | 8: 1.7796 | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_buf_8 | A->X | 8: 0.042388 | 10: 0.0136821, 0.0506092, 0.0973347 | 3 | pass |

## Tables

Worst midpoint error of each table on the kit's grid (first round) and in the check round; the worst is the point furthest past the bar (the smaller of its two ratios to 5% and 2 ps). Errors are table minus ngspice.

| cell | arc | group | table | kit grid | check round |
|---|---|---|---|---|---|
| sg13g2_inv_1 | A->Y | default | cell_rise | -13.18% 32.75 ps at 1.8852 ns, 12.2 fF | -2.10% 3.38 ps at 0.39442 ns, 17.02 fF |
| sg13g2_inv_1 | A->Y | default | rise_transition | -10.84% 10.05 ps at 0.2517 ns, 12.2 fF | +2.54% 0.80 ps at 0.030494 ns, 7.7383 fF |
| sg13g2_inv_1 | A->Y | default | cell_fall | -13.14% 32.50 ps at 1.8852 ns, 12.2 fF | -2.09% 6.50 ps at 2.1435 ns, 17.02 fF |
| sg13g2_inv_1 | A->Y | default | fall_transition | -11.31% 8.98 ps at 0.2517 ns, 12.2 fF | +2.16% 1.08 ps at 0.080295 ns, 17.02 fF |
| sg13g2_buf_1 | A->X | default | cell_rise | -5.07% 12.72 ps at 1.8852 ns, 12.2 fF | -1.96% 1.21 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_buf_1 | A->X | default | rise_transition | +4.93% 2.60 ps at 0.3294 ns, 12.2 fF | -1.87% 0.82 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_buf_1 | A->X | default | cell_fall | -5.09% 11.93 ps at 1.8852 ns, 12.2 fF | -2.11% 1.36 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_buf_1 | A->X | default | fall_transition | -4.08% 3.17 ps at 1.8852 ns, 12.2 fF | -1.74% 0.72 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_nand2_1 | A->Y | default | cell_rise | -13.19% 32.23 ps at 1.8852 ns, 12.2 fF | -2.36% 1.74 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_nand2_1 | A->Y | default | rise_transition | -9.24% 12.75 ps at 0.4851 ns, 12.2 fF | +2.10% 0.72 ps at 0.030494 ns, 7.7383 fF |
| sg13g2_nand2_1 | A->Y | default | cell_fall | -10.23% 13.81 ps at 0.2517 ns, 12.2 fF | -2.06% 1.76 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_nand2_1 | A->Y | default | fall_transition | -8.84% 12.75 ps at 0.4851 ns, 12.2 fF | +2.18% 2.02 ps at 0.1353 ns, 17.02 fF |
| sg13g2_nand2_1 | B->Y | default | cell_rise | -9.61% 26.18 ps at 1.8852 ns, 12.2 fF | -2.06% 1.64 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_nand2_1 | B->Y | default | rise_transition | -8.96% 12.61 ps at 0.4851 ns, 12.2 fF | +2.71% 0.67 ps at 0.030494 ns, 3.5184 fF |
| sg13g2_nand2_1 | B->Y | default | cell_fall | -10.14% 30.79 ps at 1.8852 ns, 12.2 fF | -1.46% 1.25 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_nand2_1 | B->Y | default | fall_transition | -6.60% 18.49 ps at 1.8852 ns, 12.2 fF | +3.52% 0.55 ps at 0.030494 ns, 1 fF |
| sg13g2_nor2_1 | A->Y | default | cell_rise | -9.91% 31.07 ps at 1.8852 ns, 12.2 fF | -1.35% 3.63 ps at 2.1435 ns, 7.7383 fF |
| sg13g2_nor2_1 | A->Y | default | rise_transition | -5.33% 16.35 ps at 1.8852 ns, 12.2 fF | +0.99% 0.76 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_nor2_1 | A->Y | default | cell_fall | -9.42% 25.44 ps at 1.8852 ns, 12.2 fF | -2.02% 1.50 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_nor2_1 | A->Y | default | fall_transition | -8.46% 10.55 ps at 0.4851 ns, 12.2 fF | +1.64% 1.52 ps at 0.1353 ns, 31.2 fF |
| sg13g2_nor2_1 | B->Y | default | cell_rise | -9.96% 20.30 ps at 0.4851 ns, 12.2 fF | -1.78% 3.93 ps at 0.39442 ns, 17.02 fF |
| sg13g2_nor2_1 | B->Y | default | rise_transition | -8.67% 15.33 ps at 0.4851 ns, 12.2 fF | +3.34% 0.94 ps at 0.030494 ns, 1.5997 fF |
| sg13g2_nor2_1 | B->Y | default | cell_fall | -14.36% 33.77 ps at 1.8852 ns, 12.2 fF | -2.35% 6.99 ps at 2.1435 ns, 17.02 fF |
| sg13g2_nor2_1 | B->Y | default | fall_transition | -9.36% 7.55 ps at 0.2517 ns, 12.2 fF | +1.94% 0.99 ps at 0.080295 ns, 17.02 fF |
| sg13g2_nand2_2 | A->Y | default | cell_rise | -16.56% 38.22 ps at 1.8852 ns, 23.9 fF | -2.98% 6.87 ps at 1.0813 ns, 32.347 fF |
| sg13g2_nand2_2 | A->Y | default | rise_transition | -11.26% 15.16 ps at 0.4851 ns, 23.9 fF | +2.39% 1.53 ps at 0.080295 ns, 32.347 fF |
| sg13g2_nand2_2 | A->Y | default | cell_fall | -12.47% 16.47 ps at 0.2517 ns, 23.9 fF | -2.49% 4.62 ps at 0.39442 ns, 32.347 fF |
| sg13g2_nand2_2 | A->Y | default | fall_transition | -10.91% 15.49 ps at 0.4851 ns, 23.9 fF | -2.06% 3.55 ps at 0.55012 ns, 32.347 fF |
| sg13g2_nand2_2 | B->Y | default | cell_rise | -12.01% 30.85 ps at 1.8852 ns, 23.9 fF | -2.49% 6.93 ps at 1.5213 ns, 32.347 fF |
| sg13g2_nand2_2 | B->Y | default | rise_transition | -11.05% 15.15 ps at 0.4851 ns, 23.9 fF | -2.11% 3.47 ps at 0.55012 ns, 32.347 fF |
| sg13g2_nand2_2 | B->Y | default | cell_fall | -12.21% 36.63 ps at 1.8852 ns, 23.9 fF | -2.42% 7.61 ps at 1.5213 ns, 32.347 fF |
| sg13g2_nand2_2 | B->Y | default | fall_transition | -7.94% 21.85 ps at 1.8852 ns, 23.9 fF | -1.65% 4.41 ps at 1.5213 ns, 32.347 fF |
| sg13g2_a21oi_1 | A1->Y | default | cell_rise | -10.76% 32.90 ps at 1.8852 ns, 12.2 fF | -1.67% 2.13 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_a21oi_1 | A1->Y | default | rise_transition | +7.84% 2.07 ps at 0.0576 ns, 1 fF | +1.16% 0.89 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_a21oi_1 | A1->Y | default | cell_fall | -7.75% 15.12 ps at 0.4851 ns, 12.2 fF | -1.99% 2.49 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_a21oi_1 | A1->Y | default | fall_transition | -7.69% 17.04 ps at 0.9519 ns, 12.2 fF | +1.64% 2.80 ps at 0.2517 ns, 31.2 fF |
| sg13g2_a21oi_1 | A2->Y | default | cell_rise | -7.95% 26.59 ps at 1.8852 ns, 12.2 fF | -1.83% 2.97 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_a21oi_1 | A2->Y | default | rise_transition | -5.56% 17.72 ps at 1.8852 ns, 12.2 fF | -2.07% 3.12 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_a21oi_1 | A2->Y | default | cell_fall | -7.76% 25.38 ps at 1.8852 ns, 12.2 fF | -2.06% 2.57 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_a21oi_1 | A2->Y | default | fall_transition | -6.60% 19.43 ps at 1.8852 ns, 12.2 fF | -2.14% 2.99 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_a21oi_1 | B1->Y | default | cell_rise | -7.96% 17.39 ps at 0.4851 ns, 12.2 fF | -1.55% 3.60 ps at 0.39442 ns, 17.02 fF |
| sg13g2_a21oi_1 | B1->Y | default | rise_transition | -7.71% 14.08 ps at 0.4851 ns, 12.2 fF | +1.93% 0.62 ps at 0.030494 ns, 1 fF |
| sg13g2_a21oi_1 | B1->Y | default | cell_fall | -12.80% 31.22 ps at 1.8852 ns, 12.2 fF | -2.17% 6.65 ps at 2.1435 ns, 17.02 fF |
| sg13g2_a21oi_1 | B1->Y | default | fall_transition | +7.51% 3.20 ps at 0.0576 ns, 12.2 fF | +5.06% 0.71 ps at 0.030494 ns, 1 fF |
| sg13g2_a21oi_1 | B1->Y | A1=0,A2=0 | cell_rise | -10.93% 15.00 ps at 0.2517 ns, 12.2 fF | -1.87% 3.63 ps at 0.39442 ns, 17.02 fF |
| sg13g2_a21oi_1 | B1->Y | A1=0,A2=0 | rise_transition | -9.35% 14.63 ps at 0.4851 ns, 12.2 fF | +2.83% 0.85 ps at 0.030494 ns, 3.5184 fF |
| sg13g2_a21oi_1 | B1->Y | A1=0,A2=0 | cell_fall | -13.15% 32.08 ps at 1.8852 ns, 12.2 fF | -2.17% 6.65 ps at 2.1435 ns, 17.02 fF |
| sg13g2_a21oi_1 | B1->Y | A1=0,A2=0 | fall_transition | -9.57% 7.74 ps at 0.2517 ns, 12.2 fF | +2.00% 1.03 ps at 0.080295 ns, 17.02 fF |
| sg13g2_a21oi_1 | B1->Y | A1=0,A2=1 | cell_rise | -9.97% 20.28 ps at 0.4851 ns, 12.2 fF | -1.78% 3.93 ps at 0.39442 ns, 17.02 fF |
| sg13g2_a21oi_1 | B1->Y | A1=0,A2=1 | rise_transition | -8.64% 15.28 ps at 0.4851 ns, 12.2 fF | +2.97% 0.90 ps at 0.030494 ns, 1.8412 fF |
| sg13g2_a21oi_1 | B1->Y | A1=0,A2=1 | cell_fall | -14.36% 33.77 ps at 1.8852 ns, 12.2 fF | -2.35% 6.99 ps at 2.1435 ns, 17.02 fF |
| sg13g2_a21oi_1 | B1->Y | A1=0,A2=1 | fall_transition | -9.38% 7.57 ps at 0.2517 ns, 12.2 fF | +1.93% 0.99 ps at 0.080295 ns, 17.02 fF |
| sg13g2_a21oi_1 | B1->Y | A1=1,A2=0 | cell_rise | -7.96% 17.39 ps at 0.4851 ns, 12.2 fF | -1.55% 3.60 ps at 0.39442 ns, 17.02 fF |
| sg13g2_a21oi_1 | B1->Y | A1=1,A2=0 | rise_transition | -7.71% 14.08 ps at 0.4851 ns, 12.2 fF | +1.93% 0.62 ps at 0.030494 ns, 1 fF |
| sg13g2_a21oi_1 | B1->Y | A1=1,A2=0 | cell_fall | -12.50% 23.78 ps at 0.9519 ns, 12.2 fF | -2.19% 6.68 ps at 2.1435 ns, 17.02 fF |
| sg13g2_a21oi_1 | B1->Y | A1=1,A2=0 | fall_transition | +7.51% 3.20 ps at 0.0576 ns, 12.2 fF | +5.06% 0.71 ps at 0.030494 ns, 1 fF |
| sg13g2_nor3_1 | A->Y | default | cell_rise | -7.37% 26.33 ps at 1.8852 ns, 12.2 fF | -1.03% 3.23 ps at 2.1435 ns, 7.7383 fF |
| sg13g2_nor3_1 | A->Y | default | rise_transition | -2.70% 9.20 ps at 1.8852 ns, 12.2 fF | +0.91% 0.58 ps at 0.1353 ns, 2.1994 fF |
| sg13g2_nor3_1 | A->Y | default | cell_fall | -7.97% 22.05 ps at 1.8852 ns, 12.2 fF | -1.87% 1.47 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_nor3_1 | A->Y | default | fall_transition | -6.65% 13.23 ps at 0.9519 ns, 12.2 fF | +1.60% 1.49 ps at 0.1353 ns, 31.2 fF |
| sg13g2_nor3_1 | B->Y | default | cell_rise | -7.25% 30.71 ps at 1.8852 ns, 12.2 fF | -1.13% 1.22 ps at 0.1353 ns, 3.5184 fF |
| sg13g2_nor3_1 | B->Y | default | rise_transition | +4.91% 2.31 ps at 0.0576 ns, 1 fF | +1.08% 0.86 ps at 0.1353 ns, 3.5184 fF |
| sg13g2_nor3_1 | B->Y | default | cell_fall | -10.48% 26.16 ps at 1.8852 ns, 12.2 fF | -1.98% 1.49 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_nor3_1 | B->Y | default | fall_transition | -7.41% 14.46 ps at 0.9519 ns, 12.2 fF | +2.96% 0.58 ps at 0.030494 ns, 3.5184 fF |
| sg13g2_nor3_1 | C->Y | default | cell_rise | -8.04% 20.48 ps at 0.4851 ns, 12.2 fF | -1.49% 4.67 ps at 0.55012 ns, 17.02 fF |
| sg13g2_nor3_1 | C->Y | default | rise_transition | -6.54% 19.05 ps at 0.9519 ns, 12.2 fF | -1.30% 4.09 ps at 0.77021 ns, 17.02 fF |
| sg13g2_nor3_1 | C->Y | default | cell_fall | -15.33% 33.31 ps at 1.8852 ns, 12.2 fF | -2.42% 6.10 ps at 1.5213 ns, 17.02 fF |
| sg13g2_nor3_1 | C->Y | default | fall_transition | -8.06% 15.45 ps at 0.9519 ns, 12.2 fF | +1.91% 0.97 ps at 0.080295 ns, 17.02 fF |
| sg13g2_xnor2_1 | A->Y | default | cell_rise | +4.94% 5.00 ps at 0.0186 ns, 12.2 fF | +2.28% 2.35 ps at 0.0966 ns, 7.7383 fF |
| sg13g2_xnor2_1 | A->Y | default | rise_transition | -5.65% 18.12 ps at 1.8852 ns, 12.2 fF | -1.91% 2.93 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_xnor2_1 | A->Y | default | cell_fall | +5.90% 16.28 ps at 1.263 ns, 12.2 fF | -1.87% 6.87 ps at 0.9519 ns, 31.2 fF |
| sg13g2_xnor2_1 | A->Y | default | fall_transition | -6.41% 18.87 ps at 1.8852 ns, 12.2 fF | -2.19% 3.05 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_xnor2_1 | A->Y | B=0 | cell_rise | -7.54% 25.56 ps at 1.8852 ns, 12.2 fF | -1.90% 3.17 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_xnor2_1 | A->Y | B=0 | rise_transition | -5.65% 18.12 ps at 1.8852 ns, 12.2 fF | -1.91% 2.93 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_xnor2_1 | A->Y | B=0 | cell_fall | -7.94% 25.77 ps at 1.8852 ns, 12.2 fF | -2.06% 2.58 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_xnor2_1 | A->Y | B=0 | fall_transition | -6.41% 18.87 ps at 1.8852 ns, 12.2 fF | -2.19% 3.05 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_xnor2_1 | A->Y | B=1 | cell_rise | -4.61% 12.68 ps at 1.8852 ns, 12.2 fF | -1.66% 3.09 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_xnor2_1 | A->Y | B=1 | rise_transition | -4.37% 4.36 ps at 2.5074 ns, 12.2 fF | -1.78% 0.82 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_xnor2_1 | A->Y | B=1 | cell_fall | -3.60% 11.17 ps at 1.8852 ns, 12.2 fF | -1.64% 3.46 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_xnor2_1 | A->Y | B=1 | fall_transition | +2.98% 2.23 ps at 0.6408 ns, 12.2 fF | -1.20% 0.57 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_xnor2_1 | B->Y | default | cell_rise | +6.12% 5.79 ps at 0.0186 ns, 12.2 fF | +2.65% 5.02 ps at 0.89963 ns, 3.5184 fF |
| sg13g2_xnor2_1 | B->Y | default | rise_transition | -7.50% 19.25 ps at 0.9519 ns, 12.2 fF | +2.23% 1.23 ps at 0.069494 ns, 3.5184 fF |
| sg13g2_xnor2_1 | B->Y | default | cell_fall | +8.26% 26.43 ps at 2.5074 ns, 12.2 fF | +2.18% 4.33 ps at 0.45943 ns, 17.02 fF |
| sg13g2_xnor2_1 | B->Y | default | fall_transition | -6.52% 19.02 ps at 1.8852 ns, 12.2 fF | +2.37% 3.79 ps at 0.2517 ns, 31.2 fF |
| sg13g2_xnor2_1 | B->Y | A=0 | cell_rise | -7.61% 16.95 ps at 0.4851 ns, 12.2 fF | -1.76% 1.00 ps at 0.069494 ns, 1 fF |
| sg13g2_xnor2_1 | B->Y | A=0 | rise_transition | -7.50% 19.25 ps at 0.9519 ns, 12.2 fF | +2.23% 1.23 ps at 0.069494 ns, 3.5184 fF |
| sg13g2_xnor2_1 | B->Y | A=0 | cell_fall | -11.69% 33.88 ps at 1.8852 ns, 12.2 fF | -1.98% 7.12 ps at 2.1435 ns, 17.02 fF |
| sg13g2_xnor2_1 | B->Y | A=0 | fall_transition | -6.52% 19.02 ps at 1.8852 ns, 12.2 fF | +2.47% 0.90 ps at 0.069494 ns, 4.8374 fF |
| sg13g2_xnor2_1 | B->Y | A=1 | cell_rise | -4.49% 12.76 ps at 1.8852 ns, 12.2 fF | -1.17% 1.40 ps at 0.2517 ns, 3.5184 fF |
| sg13g2_xnor2_1 | B->Y | A=1 | rise_transition | -3.95% 4.09 ps at 2.5074 ns, 12.2 fF | +1.31% 1.02 ps at 0.6408 ns, 17.02 fF |
| sg13g2_xnor2_1 | B->Y | A=1 | cell_fall | -4.02% 11.20 ps at 1.8852 ns, 12.2 fF | -1.07% 1.26 ps at 0.2517 ns, 1.5997 fF |
| sg13g2_xnor2_1 | B->Y | A=1 | fall_transition | -2.32% 2.50 ps at 2.5074 ns, 12.2 fF | +0.87% 0.90 ps at 1.263 ns, 17.02 fF |
| sg13g2_mux2_1 | A0->X | default | cell_rise | -5.20% 15.53 ps at 1.8852 ns, 12.2 fF | -2.14% 5.49 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_mux2_1 | A0->X | default | rise_transition | -4.22% 4.21 ps at 1.8852 ns, 12.2 fF | -2.40% 1.03 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_mux2_1 | A0->X | default | cell_fall | -3.37% 6.15 ps at 0.2517 ns, 12.2 fF | -1.58% 5.29 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_mux2_1 | A0->X | default | fall_transition | -3.82% 3.69 ps at 1.8852 ns, 12.2 fF | -2.35% 1.07 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_mux2_1 | A1->X | default | cell_rise | -5.19% 15.50 ps at 1.8852 ns, 12.2 fF | -2.14% 5.47 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_mux2_1 | A1->X | default | rise_transition | -4.21% 4.20 ps at 1.8852 ns, 12.2 fF | -2.44% 1.04 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_mux2_1 | A1->X | default | cell_fall | -3.38% 6.17 ps at 0.2517 ns, 12.2 fF | -1.58% 5.30 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_mux2_1 | A1->X | default | fall_transition | -3.81% 3.68 ps at 1.8852 ns, 12.2 fF | -2.39% 1.09 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_mux2_1 | S->X | default | cell_rise | -3.09% 9.18 ps at 1.8852 ns, 12.2 fF | -1.85% 2.05 ps at 0.0576 ns, 2.9187 fF |
| sg13g2_mux2_1 | S->X | default | rise_transition | -5.41% 4.93 ps at 2.5074 ns, 12.2 fF | -2.32% 0.95 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_mux2_1 | S->X | default | cell_fall | -3.88% 5.99 ps at 0.0576 ns, 12.2 fF | -1.81% 2.35 ps at 0.0576 ns, 2.9187 fF |
| sg13g2_mux2_1 | S->X | default | fall_transition | -5.59% 4.28 ps at 1.8852 ns, 12.2 fF | -1.86% 0.76 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_mux2_1 | S->X | A0=0,A1=1 | cell_rise | -4.76% 14.12 ps at 1.8852 ns, 12.2 fF | -1.79% 3.64 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_mux2_1 | S->X | A0=0,A1=1 | rise_transition | -5.41% 4.93 ps at 2.5074 ns, 12.2 fF | -2.32% 0.95 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_mux2_1 | S->X | A0=0,A1=1 | cell_fall | -3.92% 13.35 ps at 1.8852 ns, 12.2 fF | -1.46% 3.40 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_mux2_1 | S->X | A0=0,A1=1 | fall_transition | -5.59% 4.28 ps at 1.8852 ns, 12.2 fF | -1.86% 0.76 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_mux2_1 | S->X | A0=1,A1=0 | cell_rise | -2.95% 3.99 ps at 0.0576 ns, 12.2 fF | -1.85% 2.05 ps at 0.0576 ns, 2.9187 fF |
| sg13g2_mux2_1 | S->X | A0=1,A1=0 | rise_transition | +1.81% 0.93 ps at 0.6408 ns, 12.2 fF | +0.53% 0.36 ps at 2.5074 ns, 17.02 fF |
| sg13g2_mux2_1 | S->X | A0=1,A1=0 | cell_fall | -3.88% 5.99 ps at 0.0576 ns, 12.2 fF | -1.81% 2.35 ps at 0.0576 ns, 2.9187 fF |
| sg13g2_mux2_1 | S->X | A0=1,A1=0 | fall_transition | -1.97% 0.90 ps at 0.1353 ns, 12.2 fF | -1.02% 0.28 ps at 2.5074 ns, 2.9187 fF |
| sg13g2_buf_8 | A->X | default | cell_rise | -5.85% 12.69 ps at 0.9519 ns, 94.1 fF | -2.04% 1.23 ps at 0.069494 ns, 7.3411 fF |
| sg13g2_buf_8 | A->X | default | rise_transition | +4.71% 2.29 ps at 0.174 ns, 94.1 fF | +2.92% 0.63 ps at 0.069494 ns, 32.146 fF |
| sg13g2_buf_8 | A->X | default | cell_fall | -5.56% 12.20 ps at 0.9519 ns, 94.1 fF | -1.92% 2.93 ps at 0.4851 ns, 32.146 fF |
| sg13g2_buf_8 | A->X | default | fall_transition | -4.62% 3.91 ps at 1.8852 ns, 94.1 fF | +4.69% 0.71 ps at 0.069494 ns, 13.682 fF |

## Cost

Points are arc-state points (both output edges, a transient each). CPU seconds are GNU time's user plus system seconds of each ngspice deck, as the deck's cache entry recorded them when it ran (so a study read back from the cache states the cost of the runs behind it), summed; the study's decks and the final sweep's are counted apart. The plan's budget for the study is 3 times the final grid's points, but the check round alone runs (n1 - 1) n2 + n1 (n2 - 1) + (n1 - 1)(n2 - 1) midpoints on an n1 x n2 grid: 120 on 7 x 7 (2.45 times its 49 points), 573 on 14 x 15 (2.73 times 210), so with the grid's own points no study can stay under 3.45 times.

| cell | arc-states | final grid points | study points | study / grid | study decks | study CPU s | sweep CPU s |
|---|---:|---:|---:|---:|---:|---:|---:|
| sg13g2_inv_1 | 1 | 168 | 820 | 4.88 | 23 | 62.0 | 11.3 |
| sg13g2_buf_1 | 1 | 72 | 295 | 4.10 | 9 | 38.9 | 9.9 |
| sg13g2_nand2_1 | 2 | 325 | 1568 | 4.82 | 41 | 201.3 | 42.7 |
| sg13g2_nor2_1 | 2 | 297 | 1418 | 4.77 | 38 | 204.6 | 48.8 |
| sg13g2_nand2_2 | 2 | 388 | 1907 | 4.91 | 52 | 238.1 | 48.8 |
| sg13g2_a21oi_1 | 5 | 684 | 3245 | 4.74 | 83 | 663.2 | 142.4 |
| sg13g2_nor3_1 | 3 | 503 | 2436 | 4.84 | 63 | 639.5 | 131.7 |
| sg13g2_xnor2_1 | 4 | 466 | 2152 | 4.62 | 56 | 698.6 | 156.4 |
| sg13g2_mux2_1 | 6 | 396 | 1578 | 3.98 | 40 | 589.1 | 153.4 |
| sg13g2_buf_8 | 1 | 80 | 340 | 4.25 | 11 | 52.3 | 12.1 |
| all | | 3379 | 15759 | 4.66 | | 3387.8 | 757.5 |

This run ran 426 of the 426 decks (study and final sweep) and read the other 0 from the cache, where an earlier run of the same deck text left them with their CPU seconds.

## Second simulation

Every grid point was run twice: in the loop (its own deck and window) and in the final sweep (a chain deck). Greatest differences:
- 0.901%, 0.592 ps: fall_transition of sg13g2_nand2_2 B Y state A=1 at slew 0.3294 ns, load 6.8411 fF
- 0.901%, 0.592 ps: fall_transition of sg13g2_nand2_2 B Y state A=1 at slew 0.3294 ns, load 6.8411 fF

## Left out

Arcs whose check failed; their cells are not written at typ_1p35V_25C:

- sg13g2_nand2_2 A Y: 18 midpoints miss half the bound and every interval they lie in has had 4 insertions (index_2 1e-15..4.68e-14); worst cell_rise default slew 1.0813 ns load 32.347 fF: table 223.91 ps, ngspice 230.78 ps, -2.98% 6.87 ps
- sg13g2_xnor2_1 B Y: 1 midpoints miss half the bound and every interval they lie in has had 4 insertions (index_2 1e-15..2.34e-14); worst cell_rise default slew 0.89963 ns load 3.5184 fF: table 194.26 ps, ngspice 189.25 ps, +2.65% 5.02 ps
