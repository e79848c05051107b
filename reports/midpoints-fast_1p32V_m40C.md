# Grid study at fast_1p32V_m40C

Run: `alvos midpoints -corner fast_1p32V_m40C -cells {sg13g2_inv_1 sg13g2_buf_1 sg13g2_nand2_1 sg13g2_nor2_1 sg13g2_nand2_2 sg13g2_a21oi_1 sg13g2_nor3_1 sg13g2_xnor2_1 sg13g2_mux2_1 sg13g2_buf_8} -jobs 2`, run id "midpoints 2026-12-22 23:38 UTC", 64 min 12 s wall on this machine (decks found in the cache are not run again), with ngspice-45. Grids file: grids/fast_1p32V_m40C.tsv (merged by arc).

Method (architecture section 6): from the kit's grid of each arc, every interval midpoint of every table that write-lib writes (the default table, which holds the slowest side state point by point, and each `when` state's own) in slew, in load and in both is interpolated bilinearly and run directly in ngspice. The default table is judged against the greatest of the states' direct runs there. Where a midpoint misses half the arcs bar (5% and 2 ps, from signoff/alvos.limits.toml), the geometric mean of its interval's ends is inserted on the axis that shows it (both where only the centre misses); at most 4 insertion rounds and 4 insertions inside one kit interval. Each round runs only points not run before. The check round judges the final grid as the sweep runs it (one chain deck a cell, the deck write-lib uses) against the loop's direct runs at every midpoint; an arc whose check misses is not written.

## Arcs

| cell | arc | index_1 (ns) count, added | index_2 (pF) count, added | rounds | check |
|---|---|---|---|---:|---|
| sg13g2_inv_1 | A->Y | 14: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796 | 14: 0.0021994, 0.00326179, 0.00483736, 0.0106393, 0.0836564, 0.139427, 0.232379 | 3 | pass |
| sg13g2_buf_1 | A->X | 8: 0.042388 | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_nand2_1 | A->Y | 14: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796 | 13: 0.0021994, 0.00326179, 0.00483736, 0.0106393, 0.0502713, 0.0836564 | 3 | pass |
| sg13g2_nand2_1 | B->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 13: 0.0021994, 0.00483736, 0.0106393, 0.0836564, 0.139427, 0.232379 | 2 | pass |
| sg13g2_nor2_1 | A->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 11: 0.0021994, 0.00483736, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_nor2_1 | B->Y | 14: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796 | 15: 0.0021994, 0.00326179, 0.00483736, 0.0106393, 0.0302093, 0.0502713, 0.0836564, 0.139427 | 3 | pass |
| sg13g2_nand2_2 | A->Y | 10: 0.042388, 0.89963, 1.7796 | 14: 0.00261554, 0.00423002, 0.00684105, 0.0178931, 0.0604185, 0.100542, 0.167313 | 3 | fail |
| sg13g2_nand2_2 | B->Y | 22: 0.042388, 0.06399, 0.12965, 0.2041, 0.23941, 0.28082, 0.38902, 0.45943, 0.54259, 0.75926, 0.89963, 1.0659, 1.4992, 1.7796, 2.1124 | 14: 0.00261554, 0.00684105, 0.0110638, 0.0178931, 0.167313, 0.278855, 0.464758 | 3 | pass |
| sg13g2_a21oi_1 | A1->Y | 12: 0.042388, 0.06399, 0.45943, 0.89963, 1.7796 | 11: 0.0021994, 0.00483736, 0.00717398, 0.0106393 | 3 | pass |
| sg13g2_a21oi_1 | A2->Y | 9: 0.042388, 1.7796 | 10: 0.0021994, 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_a21oi_1 | B1->Y | 14: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796 | 15: 0.0021994, 0.00326179, 0.00483736, 0.0106393, 0.0302093, 0.0502713, 0.0836564, 0.139427 | 3 | pass |
| sg13g2_nor3_1 | A->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 11: 0.0021994, 0.00483736, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_nor3_1 | B->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 15: 0.0021994, 0.00483736, 0.0106393, 0.0157784, 0.0302093, 0.0502713, 0.0836564, 0.139427 | 3 | pass |
| sg13g2_nor3_1 | C->Y | 14: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796 | 14: 0.0021994, 0.00326179, 0.00483736, 0.0106393, 0.0302093, 0.0502713, 0.0836564 | 3 | pass |
| sg13g2_xnor2_1 | A->Y | 9: 0.042388, 1.7796 | 11: 0.00483736, 0.00717398, 0.0106393, 0.0157784 | 3 | fail |
| sg13g2_xnor2_1 | B->Y | 14: 0.042388, 0.11191, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796 | 11: 0.0021994, 0.00483736, 0.00717398, 0.0106393 | 4 | pass |
| sg13g2_mux2_1 | A0->X | 7:  | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_mux2_1 | A1->X | 7:  | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_mux2_1 | S->X | 10: 0.042388, 0.89963, 1.7796 | 10: 0.0021994, 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_buf_8 | A->X | 8: 0.042388 | 10: 0.0136821, 0.0506092, 0.0973347 | 3 | pass |

## Tables

Worst midpoint error of each table on the kit's grid (first round) and in the check round; the worst is the point furthest past the bar (the smaller of its two ratios to 5% and 2 ps). Errors are table minus ngspice.

| cell | arc | group | table | kit grid | check round |
|---|---|---|---|---|---|
| sg13g2_inv_1 | A->Y | default | cell_rise | -14.37% 28.89 ps at 1.8852 ns, 12.2 fF | -2.26% 5.81 ps at 2.1435 ns, 17.02 fF |
| sg13g2_inv_1 | A->Y | default | rise_transition | -11.52% 9.59 ps at 0.2517 ns, 12.2 fF | +3.19% 0.80 ps at 0.030494 ns, 7.7383 fF |
| sg13g2_inv_1 | A->Y | default | cell_fall | -12.79% 12.44 ps at 0.2517 ns, 12.2 fF | -2.04% 2.84 ps at 0.39442 ns, 17.02 fF |
| sg13g2_inv_1 | A->Y | default | fall_transition | -11.29% 8.31 ps at 0.2517 ns, 12.2 fF | +2.04% 0.90 ps at 0.080295 ns, 17.02 fF |
| sg13g2_buf_1 | A->X | default | cell_rise | -4.79% 8.61 ps at 0.9519 ns, 12.2 fF | -2.14% 1.18 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_buf_1 | A->X | default | rise_transition | -4.75% 3.64 ps at 1.8852 ns, 12.2 fF | -1.82% 0.72 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_buf_1 | A->X | default | cell_fall | -5.45% 10.60 ps at 1.8852 ns, 12.2 fF | -2.35% 1.32 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_buf_1 | A->X | default | fall_transition | -4.40% 3.09 ps at 1.8852 ns, 12.2 fF | -1.60% 0.60 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_nand2_1 | A->Y | default | cell_rise | -14.95% 28.81 ps at 1.8852 ns, 12.2 fF | -2.44% 6.02 ps at 2.1435 ns, 17.02 fF |
| sg13g2_nand2_1 | A->Y | default | rise_transition | -9.83% 8.43 ps at 0.2517 ns, 12.2 fF | +2.90% 0.77 ps at 0.030494 ns, 7.7383 fF |
| sg13g2_nand2_1 | A->Y | default | cell_fall | -10.03% 12.57 ps at 0.2517 ns, 12.2 fF | -1.72% 2.64 ps at 0.2844 ns, 17.02 fF |
| sg13g2_nand2_1 | A->Y | default | fall_transition | -8.69% 11.68 ps at 0.4851 ns, 12.2 fF | +2.73% 0.70 ps at 0.030494 ns, 4.0496 fF |
| sg13g2_nand2_1 | B->Y | default | cell_rise | -10.47% 23.14 ps at 1.8852 ns, 12.2 fF | -2.42% 2.25 ps at 0.1353 ns, 17.02 fF |
| sg13g2_nand2_1 | B->Y | default | rise_transition | -8.98% 11.45 ps at 0.4851 ns, 12.2 fF | -1.68% 0.88 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_nand2_1 | B->Y | default | cell_fall | -9.60% 20.23 ps at 0.9519 ns, 12.2 fF | -1.66% 4.98 ps at 1.5213 ns, 17.02 fF |
| sg13g2_nand2_1 | B->Y | default | fall_transition | -6.40% 16.78 ps at 1.8852 ns, 12.2 fF | +1.46% 1.18 ps at 0.1353 ns, 17.02 fF |
| sg13g2_nor2_1 | A->Y | default | cell_rise | -10.67% 27.83 ps at 1.8852 ns, 12.2 fF | -1.48% 3.24 ps at 2.1435 ns, 7.7383 fF |
| sg13g2_nor2_1 | A->Y | default | rise_transition | -5.56% 15.44 ps at 1.8852 ns, 12.2 fF | +3.26% 0.61 ps at 0.030494 ns, 1 fF |
| sg13g2_nor2_1 | A->Y | default | cell_fall | -9.02% 9.62 ps at 0.2517 ns, 12.2 fF | -2.02% 1.38 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_nor2_1 | A->Y | default | fall_transition | -8.85% 6.89 ps at 0.2517 ns, 12.2 fF | +1.73% 1.39 ps at 0.1353 ns, 31.2 fF |
| sg13g2_nor2_1 | B->Y | default | cell_rise | -10.42% 13.96 ps at 0.2517 ns, 12.2 fF | -1.79% 2.96 ps at 0.2844 ns, 17.02 fF |
| sg13g2_nor2_1 | B->Y | default | rise_transition | -8.79% 13.60 ps at 0.4851 ns, 12.2 fF | +2.37% 0.81 ps at 0.030494 ns, 4.0496 fF |
| sg13g2_nor2_1 | B->Y | default | cell_fall | -13.58% 30.10 ps at 1.8852 ns, 12.2 fF | -2.24% 6.25 ps at 2.1435 ns, 17.02 fF |
| sg13g2_nor2_1 | B->Y | default | fall_transition | -9.77% 7.34 ps at 0.2517 ns, 12.2 fF | +2.07% 0.93 ps at 0.080295 ns, 17.02 fF |
| sg13g2_nand2_2 | A->Y | default | cell_rise | -18.81% 33.96 ps at 1.8852 ns, 23.9 fF | -4.19% 6.08 ps at 0.4851 ns, 32.347 fF |
| sg13g2_nand2_2 | A->Y | default | rise_transition | -11.91% 9.98 ps at 0.2517 ns, 23.9 fF | +3.84% 1.93 ps at 0.069494 ns, 32.347 fF |
| sg13g2_nand2_2 | A->Y | default | cell_fall | -12.10% 14.88 ps at 0.2517 ns, 23.9 fF | -3.32% 4.71 ps at 0.2517 ns, 32.347 fF |
| sg13g2_nand2_2 | A->Y | default | fall_transition | -10.54% 13.95 ps at 0.4851 ns, 23.9 fF | -2.77% 4.16 ps at 0.4851 ns, 32.347 fF |
| sg13g2_nand2_2 | B->Y | default | cell_rise | -13.09% 27.12 ps at 1.8852 ns, 23.9 fF | -2.43% 6.35 ps at 2.3099 ns, 32.347 fF |
| sg13g2_nand2_2 | B->Y | default | rise_transition | -11.15% 9.55 ps at 0.2517 ns, 23.9 fF | +2.17% 1.18 ps at 0.080295 ns, 32.347 fF |
| sg13g2_nand2_2 | B->Y | default | cell_fall | -11.57% 24.00 ps at 0.9519 ns, 23.9 fF | -2.06% 6.29 ps at 1.6394 ns, 32.347 fF |
| sg13g2_nand2_2 | B->Y | default | fall_transition | -7.76% 13.23 ps at 0.9519 ns, 23.9 fF | -1.46% 4.72 ps at 2.3099 ns, 32.347 fF |
| sg13g2_a21oi_1 | A1->Y | default | cell_rise | -11.93% 29.77 ps at 1.8852 ns, 12.2 fF | -2.00% 6.23 ps at 2.1435 ns, 17.02 fF |
| sg13g2_a21oi_1 | A1->Y | default | rise_transition | -5.39% 15.61 ps at 1.8852 ns, 12.2 fF | +1.31% 1.38 ps at 0.1353 ns, 17.02 fF |
| sg13g2_a21oi_1 | A1->Y | default | cell_fall | -7.61% 10.41 ps at 0.2517 ns, 12.2 fF | -2.35% 3.67 ps at 0.2517 ns, 17.02 fF |
| sg13g2_a21oi_1 | A1->Y | default | fall_transition | -7.64% 15.79 ps at 0.9519 ns, 12.2 fF | +1.86% 1.67 ps at 0.1353 ns, 17.02 fF |
| sg13g2_a21oi_1 | A2->Y | default | cell_rise | -8.58% 23.85 ps at 1.8852 ns, 12.2 fF | -2.31% 5.84 ps at 0.9519 ns, 17.02 fF |
| sg13g2_a21oi_1 | A2->Y | default | rise_transition | -5.80% 16.77 ps at 1.8852 ns, 12.2 fF | +1.96% 0.79 ps at 0.069494 ns, 3.5184 fF |
| sg13g2_a21oi_1 | A2->Y | default | cell_fall | -7.38% 22.63 ps at 1.8852 ns, 12.2 fF | -2.35% 6.10 ps at 0.9519 ns, 17.02 fF |
| sg13g2_a21oi_1 | A2->Y | default | fall_transition | -6.57% 18.08 ps at 1.8852 ns, 12.2 fF | +1.84% 0.70 ps at 0.069494 ns, 4.8374 fF |
| sg13g2_a21oi_1 | B1->Y | default | cell_rise | -8.19% 11.76 ps at 0.2517 ns, 12.2 fF | -1.55% 3.09 ps at 0.39442 ns, 17.02 fF |
| sg13g2_a21oi_1 | B1->Y | default | rise_transition | -8.09% 12.96 ps at 0.4851 ns, 12.2 fF | +2.83% 0.79 ps at 0.030494 ns, 1.5997 fF |
| sg13g2_a21oi_1 | B1->Y | default | cell_fall | -11.97% 16.05 ps at 0.4851 ns, 12.2 fF | -2.06% 5.97 ps at 2.1435 ns, 17.02 fF |
| sg13g2_a21oi_1 | B1->Y | default | fall_transition | +7.43% 2.75 ps at 0.0576 ns, 12.2 fF | +1.83% 0.90 ps at 0.080295 ns, 17.02 fF |
| sg13g2_a21oi_1 | B1->Y | A1=0,A2=0 | cell_rise | -11.12% 28.32 ps at 1.8852 ns, 12.2 fF | -1.90% 2.41 ps at 0.2067 ns, 17.02 fF |
| sg13g2_a21oi_1 | B1->Y | A1=0,A2=0 | rise_transition | -9.29% 12.91 ps at 0.4851 ns, 12.2 fF | +2.72% 0.70 ps at 0.030494 ns, 4.0496 fF |
| sg13g2_a21oi_1 | B1->Y | A1=0,A2=0 | cell_fall | -12.36% 28.55 ps at 1.8852 ns, 12.2 fF | -2.06% 5.97 ps at 2.1435 ns, 17.02 fF |
| sg13g2_a21oi_1 | B1->Y | A1=0,A2=0 | fall_transition | -9.94% 7.47 ps at 0.2517 ns, 12.2 fF | +2.03% 0.91 ps at 0.080295 ns, 17.02 fF |
| sg13g2_a21oi_1 | B1->Y | A1=0,A2=1 | cell_rise | -10.41% 13.93 ps at 0.2517 ns, 12.2 fF | -1.79% 2.96 ps at 0.2844 ns, 17.02 fF |
| sg13g2_a21oi_1 | B1->Y | A1=0,A2=1 | rise_transition | -8.76% 13.57 ps at 0.4851 ns, 12.2 fF | +2.27% 0.78 ps at 0.030494 ns, 4.0496 fF |
| sg13g2_a21oi_1 | B1->Y | A1=0,A2=1 | cell_fall | -13.57% 30.10 ps at 1.8852 ns, 12.2 fF | -2.24% 6.25 ps at 2.1435 ns, 17.02 fF |
| sg13g2_a21oi_1 | B1->Y | A1=0,A2=1 | fall_transition | -9.79% 7.36 ps at 0.2517 ns, 12.2 fF | +2.04% 0.92 ps at 0.080295 ns, 17.02 fF |
| sg13g2_a21oi_1 | B1->Y | A1=1,A2=0 | cell_rise | -8.19% 11.76 ps at 0.2517 ns, 12.2 fF | -1.55% 3.09 ps at 0.39442 ns, 17.02 fF |
| sg13g2_a21oi_1 | B1->Y | A1=1,A2=0 | rise_transition | -8.09% 12.96 ps at 0.4851 ns, 12.2 fF | +2.83% 0.79 ps at 0.030494 ns, 1.5997 fF |
| sg13g2_a21oi_1 | B1->Y | A1=1,A2=0 | cell_fall | -11.97% 16.05 ps at 0.4851 ns, 12.2 fF | -2.06% 5.90 ps at 2.1435 ns, 17.02 fF |
| sg13g2_a21oi_1 | B1->Y | A1=1,A2=0 | fall_transition | +7.43% 2.75 ps at 0.0576 ns, 12.2 fF | +1.83% 0.90 ps at 0.080295 ns, 17.02 fF |
| sg13g2_nor3_1 | A->Y | default | cell_rise | -8.13% 24.36 ps at 1.8852 ns, 12.2 fF | -1.14% 2.96 ps at 2.1435 ns, 7.7383 fF |
| sg13g2_nor3_1 | A->Y | default | rise_transition | +4.78% 1.72 ps at 0.0576 ns, 1 fF | +0.85% 0.60 ps at 0.1353 ns, 4.8374 fF |
| sg13g2_nor3_1 | A->Y | default | cell_fall | -7.64% 11.47 ps at 0.4851 ns, 12.2 fF | -1.88% 1.35 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_nor3_1 | A->Y | default | fall_transition | -6.86% 8.27 ps at 0.4851 ns, 12.2 fF | +1.65% 1.34 ps at 0.1353 ns, 31.2 fF |
| sg13g2_nor3_1 | B->Y | default | cell_rise | -7.68% 27.59 ps at 1.8852 ns, 12.2 fF | -1.03% 1.20 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_nor3_1 | B->Y | default | rise_transition | +6.58% 2.45 ps at 0.0576 ns, 1 fF | -1.47% 0.86 ps at 0.1353 ns, 2.1994 fF |
| sg13g2_nor3_1 | B->Y | default | cell_fall | -10.01% 23.41 ps at 1.8852 ns, 12.2 fF | -2.01% 1.38 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_nor3_1 | B->Y | default | fall_transition | -7.67% 5.98 ps at 0.2517 ns, 12.2 fF | +2.34% 0.57 ps at 0.030494 ns, 7.7383 fF |
| sg13g2_nor3_1 | C->Y | default | cell_rise | -8.03% 17.35 ps at 0.4851 ns, 12.2 fF | -1.52% 3.56 ps at 0.39442 ns, 17.02 fF |
| sg13g2_nor3_1 | C->Y | default | rise_transition | -6.85% 13.07 ps at 0.4851 ns, 12.2 fF | +2.80% 0.98 ps at 0.030494 ns, 1 fF |
| sg13g2_nor3_1 | C->Y | default | cell_fall | -14.71% 29.82 ps at 1.8852 ns, 12.2 fF | -2.50% 6.41 ps at 2.1435 ns, 17.02 fF |
| sg13g2_nor3_1 | C->Y | default | fall_transition | -8.36% 6.30 ps at 0.2517 ns, 12.2 fF | +1.86% 0.83 ps at 0.080295 ns, 17.02 fF |
| sg13g2_xnor2_1 | A->Y | default | cell_rise | +7.34% 5.85 ps at 0.0186 ns, 12.2 fF | +2.56% 6.97 ps at 2.5074 ns, 8.9066 fF |
| sg13g2_xnor2_1 | A->Y | default | rise_transition | -5.88% 17.07 ps at 1.8852 ns, 12.2 fF | -1.85% 2.58 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_xnor2_1 | A->Y | default | cell_fall | +3.75% 7.22 ps at 0.6408 ns, 12.2 fF | +2.02% 4.41 ps at 0.2517 ns, 39 fF |
| sg13g2_xnor2_1 | A->Y | default | fall_transition | -6.38% 17.55 ps at 1.8852 ns, 12.2 fF | -2.08% 2.73 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_xnor2_1 | A->Y | B=0 | cell_rise | -8.15% 22.99 ps at 1.8852 ns, 12.2 fF | -2.15% 2.97 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_xnor2_1 | A->Y | B=0 | rise_transition | -5.88% 17.07 ps at 1.8852 ns, 12.2 fF | -1.85% 2.58 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_xnor2_1 | A->Y | B=0 | cell_fall | -7.56% 23.00 ps at 1.8852 ns, 12.2 fF | -1.89% 2.83 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_xnor2_1 | A->Y | B=0 | fall_transition | -6.38% 17.55 ps at 1.8852 ns, 12.2 fF | -2.08% 2.73 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_xnor2_1 | A->Y | B=1 | cell_rise | -4.37% 11.15 ps at 1.8852 ns, 12.2 fF | -1.64% 2.80 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_xnor2_1 | A->Y | B=1 | rise_transition | -4.89% 3.82 ps at 1.8852 ns, 12.2 fF | -1.79% 0.73 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_xnor2_1 | A->Y | B=1 | cell_fall | -3.86% 10.10 ps at 1.8852 ns, 12.2 fF | -1.71% 3.07 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_xnor2_1 | A->Y | B=1 | fall_transition | +3.13% 2.06 ps at 0.6408 ns, 12.2 fF | -1.33% 0.57 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_xnor2_1 | B->Y | default | cell_rise | +8.56% 6.38 ps at 0.0186 ns, 12.2 fF | -1.51% 3.05 ps at 0.39442 ns, 17.02 fF |
| sg13g2_xnor2_1 | B->Y | default | rise_transition | -7.70% 12.63 ps at 0.4851 ns, 12.2 fF | +2.72% 0.83 ps at 0.030494 ns, 1.5997 fF |
| sg13g2_xnor2_1 | B->Y | default | cell_fall | +5.10% 9.05 ps at 0.6408 ns, 12.2 fF | +1.93% 3.04 ps at 0.3294 ns, 17.02 fF |
| sg13g2_xnor2_1 | B->Y | default | fall_transition | -6.44% 17.61 ps at 1.8852 ns, 12.2 fF | +1.81% 1.51 ps at 0.15182 ns, 17.02 fF |
| sg13g2_xnor2_1 | B->Y | A=0 | cell_rise | -7.79% 11.40 ps at 0.2517 ns, 12.2 fF | -2.14% 1.03 ps at 0.069494 ns, 1 fF |
| sg13g2_xnor2_1 | B->Y | A=0 | rise_transition | -7.70% 12.63 ps at 0.4851 ns, 12.2 fF | +2.72% 0.83 ps at 0.030494 ns, 1.5997 fF |
| sg13g2_xnor2_1 | B->Y | A=0 | cell_fall | -11.19% 30.26 ps at 1.8852 ns, 12.2 fF | -1.90% 6.37 ps at 2.1435 ns, 17.02 fF |
| sg13g2_xnor2_1 | B->Y | A=0 | fall_transition | -6.44% 17.61 ps at 1.8852 ns, 12.2 fF | +2.57% 0.83 ps at 0.069494 ns, 4.8374 fF |
| sg13g2_xnor2_1 | B->Y | A=1 | cell_rise | -4.14% 11.22 ps at 1.8852 ns, 12.2 fF | -1.29% 0.85 ps at 0.069494 ns, 1.5997 fF |
| sg13g2_xnor2_1 | B->Y | A=1 | rise_transition | -4.55% 3.70 ps at 1.8852 ns, 12.2 fF | +1.02% 0.63 ps at 0.55012 ns, 17.02 fF |
| sg13g2_xnor2_1 | B->Y | A=1 | cell_fall | -4.42% 10.18 ps at 1.8852 ns, 12.2 fF | -1.17% 0.80 ps at 0.069494 ns, 1.5997 fF |
| sg13g2_xnor2_1 | B->Y | A=1 | fall_transition | -2.82% 2.76 ps at 2.5074 ns, 12.2 fF | -1.13% 0.36 ps at 0.069494 ns, 3.5184 fF |
| sg13g2_mux2_1 | A0->X | default | cell_rise | -4.90% 13.80 ps at 1.8852 ns, 12.2 fF | -1.98% 5.84 ps at 1.8852 ns, 17.02 fF |
| sg13g2_mux2_1 | A0->X | default | rise_transition | -4.60% 4.04 ps at 1.8852 ns, 12.2 fF | +6.20% 0.98 ps at 0.0576 ns, 1 fF |
| sg13g2_mux2_1 | A0->X | default | cell_fall | -3.72% 11.74 ps at 1.8852 ns, 12.2 fF | -1.73% 5.74 ps at 1.8852 ns, 17.02 fF |
| sg13g2_mux2_1 | A0->X | default | fall_transition | -4.44% 3.75 ps at 1.8852 ns, 12.2 fF | -2.20% 0.86 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_mux2_1 | A1->X | default | cell_rise | -4.89% 13.78 ps at 1.8852 ns, 12.2 fF | -1.98% 5.85 ps at 1.8852 ns, 17.02 fF |
| sg13g2_mux2_1 | A1->X | default | rise_transition | -4.59% 4.03 ps at 1.8852 ns, 12.2 fF | +6.17% 0.97 ps at 0.0576 ns, 1 fF |
| sg13g2_mux2_1 | A1->X | default | cell_fall | -3.71% 11.74 ps at 1.8852 ns, 12.2 fF | -1.73% 5.73 ps at 1.8852 ns, 17.02 fF |
| sg13g2_mux2_1 | A1->X | default | fall_transition | -4.44% 3.75 ps at 1.8852 ns, 12.2 fF | -2.18% 0.86 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_mux2_1 | S->X | default | cell_rise | -4.54% 12.48 ps at 1.8852 ns, 12.2 fF | -1.03% 1.04 ps at 0.069494 ns, 3.5184 fF |
| sg13g2_mux2_1 | S->X | default | rise_transition | -6.26% 5.03 ps at 2.5074 ns, 12.2 fF | -1.01% 0.66 ps at 2.1435 ns, 7.7383 fF |
| sg13g2_mux2_1 | S->X | default | cell_fall | -4.17% 5.37 ps at 0.0576 ns, 12.2 fF | -0.94% 1.16 ps at 0.069494 ns, 7.7383 fF |
| sg13g2_mux2_1 | S->X | default | fall_transition | -6.22% 4.22 ps at 1.8852 ns, 12.2 fF | -0.84% 0.52 ps at 2.1435 ns, 7.7383 fF |
| sg13g2_mux2_1 | S->X | A0=0,A1=1 | cell_rise | -4.54% 12.48 ps at 1.8852 ns, 12.2 fF | -1.39% 2.22 ps at 0.4851 ns, 7.7383 fF |
| sg13g2_mux2_1 | S->X | A0=0,A1=1 | rise_transition | -6.26% 5.03 ps at 2.5074 ns, 12.2 fF | -1.01% 0.66 ps at 2.1435 ns, 7.7383 fF |
| sg13g2_mux2_1 | S->X | A0=0,A1=1 | cell_fall | -4.12% 11.87 ps at 1.8852 ns, 12.2 fF | -1.17% 2.01 ps at 0.4851 ns, 7.7383 fF |
| sg13g2_mux2_1 | S->X | A0=0,A1=1 | fall_transition | -6.22% 4.22 ps at 1.8852 ns, 12.2 fF | -0.84% 0.52 ps at 2.1435 ns, 7.7383 fF |
| sg13g2_mux2_1 | S->X | A0=1,A1=0 | cell_rise | -3.71% 4.28 ps at 0.0576 ns, 12.2 fF | -1.03% 1.04 ps at 0.069494 ns, 3.5184 fF |
| sg13g2_mux2_1 | S->X | A0=1,A1=0 | rise_transition | +1.68% 0.73 ps at 2.5074 ns, 12.2 fF | +0.54% 0.29 ps at 2.5074 ns, 17.02 fF |
| sg13g2_mux2_1 | S->X | A0=1,A1=0 | cell_fall | -4.17% 5.37 ps at 0.0576 ns, 12.2 fF | -0.94% 1.16 ps at 0.069494 ns, 7.7383 fF |
| sg13g2_mux2_1 | S->X | A0=1,A1=0 | fall_transition | -1.57% 0.59 ps at 0.1353 ns, 12.2 fF | +0.20% 0.10 ps at 2.5074 ns, 17.02 fF |
| sg13g2_buf_8 | A->X | default | cell_rise | -5.61% 11.36 ps at 0.9519 ns, 94.1 fF | -2.25% 1.23 ps at 0.069494 ns, 7.3411 fF |
| sg13g2_buf_8 | A->X | default | rise_transition | -4.88% 3.99 ps at 1.8852 ns, 94.1 fF | +2.04% 0.59 ps at 0.4851 ns, 13.682 fF |
| sg13g2_buf_8 | A->X | default | cell_fall | -5.75% 10.86 ps at 0.9519 ns, 94.1 fF | -2.17% 1.27 ps at 0.069494 ns, 7.3411 fF |
| sg13g2_buf_8 | A->X | default | fall_transition | -4.80% 3.69 ps at 1.8852 ns, 94.1 fF | -1.40% 0.79 ps at 1.8852 ns, 7.3411 fF |

## Cost

Points are arc-state points (both output edges, a transient each). CPU seconds are GNU time's user plus system seconds of each ngspice deck, as the deck's cache entry recorded them when it ran (so a study read back from the cache states the cost of the runs behind it), summed; the study's decks and the final sweep's are counted apart. The plan's budget for the study is 3 times the final grid's points, but the check round alone runs (n1 - 1) n2 + n1 (n2 - 1) + (n1 - 1)(n2 - 1) midpoints on an n1 x n2 grid: 120 on 7 x 7 (2.45 times its 49 points), 573 on 14 x 15 (2.73 times 210), so with the grid's own points no study can stay under 3.45 times.

| cell | arc-states | final grid points | study points | study / grid | study decks | study CPU s | sweep CPU s |
|---|---:|---:|---:|---:|---:|---:|---:|
| sg13g2_inv_1 | 1 | 196 | 961 | 4.90 | 27 | 63.0 | 12.0 |
| sg13g2_buf_1 | 1 | 72 | 295 | 4.10 | 9 | 39.8 | 8.1 |
| sg13g2_nand2_1 | 2 | 351 | 1688 | 4.81 | 44 | 219.2 | 40.5 |
| sg13g2_nor2_1 | 2 | 353 | 1715 | 4.86 | 45 | 226.9 | 43.7 |
| sg13g2_nand2_2 | 2 | 448 | 2225 | 4.97 | 58 | 252.2 | 50.9 |
| sg13g2_a21oi_1 | 5 | 852 | 4133 | 4.85 | 105 | 733.4 | 148.9 |
| sg13g2_nor3_1 | 3 | 534 | 2595 | 4.86 | 66 | 565.1 | 114.9 |
| sg13g2_xnor2_1 | 4 | 506 | 2356 | 4.66 | 62 | 699.6 | 169.8 |
| sg13g2_mux2_1 | 6 | 452 | 1866 | 4.13 | 47 | 696.2 | 175.1 |
| sg13g2_buf_8 | 1 | 80 | 340 | 4.25 | 11 | 53.0 | 9.1 |
| all | | 3844 | 18174 | 4.73 | | 3548.3 | 773.1 |

This run ran 484 of the 484 decks (study and final sweep) and read the other 0 from the cache, where an earlier run of the same deck text left them with their CPU seconds.

## Second simulation

Every grid point was run twice: in the loop (its own deck and window) and in the final sweep (a chain deck). Greatest differences:
- 1.145%, 0.666 ps: fall_transition of sg13g2_buf_1 A X state - at slew 0.3294 ns, load 23.4 fF
- 1.099%, 0.755 ps: fall_transition of sg13g2_mux2_1 A0 X state A1=0,S=0 at slew 0.3294 ns, load 23.4 fF

## Left out

Arcs whose check failed; their cells are not written at fast_1p32V_m40C:

- sg13g2_nand2_2 A Y: 35 midpoints miss half the bound and every interval they lie in has had 4 insertions (index_2 1e-15..4.68e-14); worst cell_rise default slew 0.4851 ns load 32.347 fF: table 139.01 ps, ngspice 145.09 ps, -4.19% 6.08 ps
- sg13g2_xnor2_1 A Y: 1 midpoints miss half the bound and every interval they lie in has had 4 insertions (index_2 1e-15..2.34e-14); worst cell_rise default slew 2.5074 ns load 8.9066 fF: table 279.12 ps, ngspice 272.15 ps, +2.56% 6.97 ps
