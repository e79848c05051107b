# Grid study at slow_1p08V_125C

Method: from the kit's grid of each arc, every interval midpoint of every table that write-lib writes (the default table, which holds the slowest side state point by point, and each `when` state's own) in slew, in load and in both is interpolated bilinearly and run directly in ngspice. The default table is judged against the greatest of the states' direct runs there. Where a midpoint misses half the arcs bar (5% and 2 ps, from signoff/alvos.limits.toml), the geometric mean of its interval's ends is inserted on the axis that shows it (both where only the centre misses), within each run's limits. Each round runs only points not run before. The check round judges the final grid as the sweep runs it (one chain deck a cell, the deck write-lib uses) against the loop's direct runs at every midpoint; an arc whose check misses is not written.

Each run below has its own section, the newest first. A later run of some of a run's cells takes their rows out of the earlier section.

## Run: midpoints 2026-12-24 22:59 UTC

Cells: sg13g2_a21o_1 sg13g2_a21o_2 sg13g2_a21oi_2 sg13g2_o21ai_1

Command: `alvos midpoints -corner slow_1p08V_125C -cells {sg13g2_a21o_1 sg13g2_a21o_2 sg13g2_a21oi_2 sg13g2_o21ai_1} -jobs 2 -rounds 6 -ratio 1.2`, run in 51 min 44 s wall on this machine (decks found in the cache are not run again) with ngspice-45. Its lines in grids/slow_1p08V_125C.tsv name this run.

Limits: at most 6 insertion rounds; an interval whose ends lie within a ratio of 1.2 is not split.

### Arcs

| cell | arc | index_1 (ns) count, added | index_2 (pF) count, added | rounds | check |
|---|---|---|---|---:|---|
| sg13g2_a21o_1 | A1->X | 7:  | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_a21o_1 | A2->X | 8: 1.7796 | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_a21o_1 | B1->X | 9: 0.89963, 1.7796 | 10: 0.0021994, 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_a21o_2 | A1->X | 8: 0.23941 | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_a21o_2 | A2->X | 9: 0.89963, 1.7796 | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_a21o_2 | B1->X | 8: 0.23941 | 10: 0.00261554, 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_a21oi_2 | A1->Y | 15: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.4992, 1.7796, 2.1124 | 11: 0.00261554, 0.00684105, 0.0178931, 0.0289378 | 3 | pass |
| sg13g2_a21oi_2 | A2->Y | 10: 0.042388, 0.89963, 1.7796 | 10: 0.00261554, 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_a21oi_2 | B1->Y | 15: 0.042388, 0.06399, 0.078622, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796 | 15: 0.00261554, 0.00423002, 0.00684105, 0.0110638, 0.0178931, 0.0289378, 0.0604185, 0.167313 | 3 | pass |
| sg13g2_o21ai_1 | A1->Y | 8: 1.7796 | 10: 0.00483736, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_o21ai_1 | A2->Y | 10: 0.45943, 0.89963, 1.7796 | 10: 0.0021994, 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_o21ai_1 | B1->Y | 14: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796 | 10: 0.0021994, 0.00483736, 0.0106393 | 2 | pass |

### Tables

Worst midpoint error of each table on the kit's grid (first round) and in the check round; the worst is the point furthest past the bar (the smaller of its two ratios to 5% and 2 ps). Errors are table minus ngspice.

| cell | arc | group | table | kit grid | check round |
|---|---|---|---|---|---|
| sg13g2_a21o_1 | A1->X | default | cell_rise | -4.10% 25.01 ps at 1.8852 ns, 12.2 fF | -1.95% 10.63 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_a21o_1 | A1->X | default | rise_transition | +4.22% 4.37 ps at 0.6408 ns, 12.2 fF | -2.33% 2.13 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_a21o_1 | A1->X | default | cell_fall | -4.56% 24.45 ps at 1.8852 ns, 12.2 fF | -1.99% 7.51 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_a21o_1 | A1->X | default | fall_transition | -4.12% 5.94 ps at 2.5074 ns, 12.2 fF | -2.29% 2.04 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_a21o_1 | A2->X | default | cell_rise | -3.72% 23.37 ps at 1.8852 ns, 12.2 fF | -1.81% 7.54 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_a21o_1 | A2->X | default | rise_transition | +2.56% 2.62 ps at 0.6408 ns, 12.2 fF | -1.40% 1.23 ps at 2.1435 ns, 2.9187 fF |
| sg13g2_a21o_1 | A2->X | default | cell_fall | -4.16% 24.27 ps at 1.8852 ns, 12.2 fF | -1.90% 7.81 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_a21o_1 | A2->X | default | fall_transition | -3.63% 4.98 ps at 2.5074 ns, 12.2 fF | +2.08% 0.71 ps at 0.2517 ns, 1 fF |
| sg13g2_a21o_1 | B1->X | default | cell_rise | -6.55% 33.85 ps at 1.8852 ns, 12.2 fF | -1.72% 4.28 ps at 0.4851 ns, 3.5184 fF |
| sg13g2_a21o_1 | B1->X | default | rise_transition | +7.03% 7.30 ps at 0.6408 ns, 12.2 fF | +1.73% 2.43 ps at 1.0813 ns, 17.02 fF |
| sg13g2_a21o_1 | B1->X | default | cell_fall | -4.22% 24.06 ps at 1.8852 ns, 12.2 fF | -1.36% 4.20 ps at 0.4851 ns, 3.5184 fF |
| sg13g2_a21o_1 | B1->X | default | fall_transition | -2.19% 3.12 ps at 2.5074 ns, 12.2 fF | +1.81% 0.98 ps at 0.2517 ns, 4.8374 fF |
| sg13g2_a21o_1 | B1->X | A1=0,A2=0 | cell_rise | -5.02% 23.82 ps at 1.8852 ns, 12.2 fF | -1.55% 3.62 ps at 0.4851 ns, 3.5184 fF |
| sg13g2_a21o_1 | B1->X | A1=0,A2=0 | rise_transition | +5.91% 5.78 ps at 0.6408 ns, 12.2 fF | +1.40% 1.99 ps at 1.5213 ns, 17.02 fF |
| sg13g2_a21o_1 | B1->X | A1=0,A2=0 | cell_fall | -4.86% 23.20 ps at 1.8852 ns, 12.2 fF | -1.50% 3.84 ps at 0.4851 ns, 3.5184 fF |
| sg13g2_a21o_1 | B1->X | A1=0,A2=0 | fall_transition | +2.87% 2.62 ps at 0.6408 ns, 12.2 fF | +1.83% 0.49 ps at 0.1353 ns, 1 fF |
| sg13g2_a21o_1 | B1->X | A1=0,A2=1 | cell_rise | -5.10% 24.10 ps at 1.8852 ns, 12.2 fF | -1.56% 3.64 ps at 0.4851 ns, 3.5184 fF |
| sg13g2_a21o_1 | B1->X | A1=0,A2=1 | rise_transition | +5.90% 5.77 ps at 0.6408 ns, 12.2 fF | +1.40% 1.99 ps at 1.5213 ns, 17.02 fF |
| sg13g2_a21o_1 | B1->X | A1=0,A2=1 | cell_fall | -4.67% 24.06 ps at 1.8852 ns, 12.2 fF | -1.39% 3.89 ps at 0.4851 ns, 3.5184 fF |
| sg13g2_a21o_1 | B1->X | A1=0,A2=1 | fall_transition | -2.19% 3.12 ps at 2.5074 ns, 12.2 fF | +0.98% 1.06 ps at 0.2517 ns, 17.02 fF |
| sg13g2_a21o_1 | B1->X | A1=1,A2=0 | cell_rise | -6.55% 33.85 ps at 1.8852 ns, 12.2 fF | -1.72% 4.28 ps at 0.4851 ns, 3.5184 fF |
| sg13g2_a21o_1 | B1->X | A1=1,A2=0 | rise_transition | +7.03% 7.30 ps at 0.6408 ns, 12.2 fF | +1.73% 2.43 ps at 1.0813 ns, 17.02 fF |
| sg13g2_a21o_1 | B1->X | A1=1,A2=0 | cell_fall | -4.22% 24.06 ps at 1.8852 ns, 12.2 fF | -1.36% 4.20 ps at 0.4851 ns, 3.5184 fF |
| sg13g2_a21o_1 | B1->X | A1=1,A2=0 | fall_transition | +1.85% 0.66 ps at 0.2517 ns, 1 fF | +2.08% 0.86 ps at 0.2517 ns, 2.1994 fF |
| sg13g2_a21o_2 | A1->X | default | cell_rise | -5.15% 32.59 ps at 1.8852 ns, 23.9 fF | -2.06% 8.48 ps at 0.9519 ns, 3.9205 fF |
| sg13g2_a21o_2 | A1->X | default | rise_transition | +3.88% 4.10 ps at 0.6408 ns, 23.9 fF | -2.37% 2.30 ps at 1.8852 ns, 3.9205 fF |
| sg13g2_a21o_2 | A1->X | default | cell_fall | -4.76% 30.06 ps at 1.8852 ns, 23.9 fF | -1.85% 7.94 ps at 0.9519 ns, 3.9205 fF |
| sg13g2_a21o_2 | A1->X | default | fall_transition | -4.47% 6.93 ps at 2.5074 ns, 23.9 fF | -1.98% 1.86 ps at 1.8852 ns, 3.9205 fF |
| sg13g2_a21o_2 | A2->X | default | cell_rise | -4.60% 29.78 ps at 1.8852 ns, 23.9 fF | -1.62% 5.06 ps at 0.4851 ns, 3.9205 fF |
| sg13g2_a21o_2 | A2->X | default | rise_transition | -2.40% 3.53 ps at 2.5074 ns, 23.9 fF | +2.22% 0.71 ps at 0.2517 ns, 1 fF |
| sg13g2_a21o_2 | A2->X | default | cell_fall | -4.55% 11.64 ps at 0.0186 ns, 23.9 fF | -1.47% 5.27 ps at 0.4851 ns, 3.9205 fF |
| sg13g2_a21o_2 | A2->X | default | fall_transition | -4.09% 6.13 ps at 2.5074 ns, 23.9 fF | -1.29% 1.23 ps at 2.1435 ns, 3.9205 fF |
| sg13g2_a21o_2 | B1->X | default | cell_rise | -7.52% 40.86 ps at 1.8852 ns, 23.9 fF | -2.39% 11.94 ps at 1.8852 ns, 12.367 fF |
| sg13g2_a21o_2 | B1->X | default | rise_transition | +6.07% 5.60 ps at 0.3294 ns, 23.9 fF | +2.45% 3.31 ps at 0.9519 ns, 32.347 fF |
| sg13g2_a21o_2 | B1->X | default | cell_fall | -4.87% 11.67 ps at 0.0186 ns, 23.9 fF | -1.79% 12.68 ps at 1.8852 ns, 32.347 fF |
| sg13g2_a21o_2 | B1->X | default | fall_transition | +4.16% 1.64 ps at 0.2517 ns, 1 fF | +2.13% 0.95 ps at 0.2844 ns, 2.6155 fF |
| sg13g2_a21o_2 | B1->X | A1=0,A2=0 | cell_rise | -6.08% 30.88 ps at 1.8852 ns, 23.9 fF | -2.18% 10.23 ps at 1.8852 ns, 12.367 fF |
| sg13g2_a21o_2 | B1->X | A1=0,A2=0 | rise_transition | +5.89% 5.76 ps at 0.6408 ns, 23.9 fF | +2.03% 2.60 ps at 0.9519 ns, 32.347 fF |
| sg13g2_a21o_2 | B1->X | A1=0,A2=0 | cell_fall | -5.22% 30.49 ps at 1.8852 ns, 23.9 fF | -1.90% 11.53 ps at 1.8852 ns, 32.347 fF |
| sg13g2_a21o_2 | B1->X | A1=0,A2=0 | fall_transition | -3.36% 5.18 ps at 2.5074 ns, 23.9 fF | -1.67% 1.70 ps at 1.8852 ns, 4.7283 fF |
| sg13g2_a21o_2 | B1->X | A1=0,A2=1 | cell_rise | -6.16% 31.15 ps at 1.8852 ns, 23.9 fF | -2.23% 10.39 ps at 1.8852 ns, 12.367 fF |
| sg13g2_a21o_2 | B1->X | A1=0,A2=1 | rise_transition | +5.89% 5.76 ps at 0.6408 ns, 23.9 fF | +2.05% 2.63 ps at 0.9519 ns, 32.347 fF |
| sg13g2_a21o_2 | B1->X | A1=0,A2=1 | cell_fall | -5.17% 11.28 ps at 0.0186 ns, 23.9 fF | -1.82% 11.93 ps at 1.8852 ns, 32.347 fF |
| sg13g2_a21o_2 | B1->X | A1=0,A2=1 | fall_transition | +3.92% 1.51 ps at 0.2517 ns, 1 fF | -1.63% 1.78 ps at 1.8852 ns, 4.7283 fF |
| sg13g2_a21o_2 | B1->X | A1=1,A2=0 | cell_rise | -7.52% 40.86 ps at 1.8852 ns, 23.9 fF | -2.39% 11.94 ps at 1.8852 ns, 12.367 fF |
| sg13g2_a21o_2 | B1->X | A1=1,A2=0 | rise_transition | +6.07% 5.60 ps at 0.3294 ns, 23.9 fF | +2.45% 3.31 ps at 0.9519 ns, 32.347 fF |
| sg13g2_a21o_2 | B1->X | A1=1,A2=0 | cell_fall | -4.87% 11.67 ps at 0.0186 ns, 23.9 fF | -1.79% 12.68 ps at 1.8852 ns, 32.347 fF |
| sg13g2_a21o_2 | B1->X | A1=1,A2=0 | fall_transition | -3.10% 4.86 ps at 2.5074 ns, 23.9 fF | +1.64% 0.65 ps at 0.2844 ns, 1 fF |
| sg13g2_a21oi_2 | A1->Y | default | cell_rise | -13.65% 75.73 ps at 1.8852 ns, 23.9 fF | -1.91% 6.51 ps at 1.0813 ns, 12.367 fF |
| sg13g2_a21oi_2 | A1->Y | default | rise_transition | -6.91% 29.45 ps at 1.8852 ns, 23.9 fF | +1.69% 0.99 ps at 0.1353 ns, 4.7283 fF |
| sg13g2_a21oi_2 | A1->Y | default | cell_fall | -10.16% 43.35 ps at 0.9519 ns, 23.9 fF | -1.45% 4.47 ps at 0.77021 ns, 12.367 fF |
| sg13g2_a21oi_2 | A1->Y | default | fall_transition | -11.11% 50.13 ps at 1.8852 ns, 23.9 fF | +2.05% 1.83 ps at 0.1353 ns, 12.367 fF |
| sg13g2_a21oi_2 | A2->Y | default | cell_rise | -10.79% 63.41 ps at 1.8852 ns, 23.9 fF | -2.32% 16.29 ps at 2.1435 ns, 32.347 fF |
| sg13g2_a21oi_2 | A2->Y | default | rise_transition | -7.44% 32.10 ps at 1.8852 ns, 23.9 fF | +1.69% 4.42 ps at 0.4851 ns, 32.347 fF |
| sg13g2_a21oi_2 | A2->Y | default | cell_fall | -9.69% 58.26 ps at 1.8852 ns, 23.9 fF | -2.15% 15.35 ps at 2.1435 ns, 32.347 fF |
| sg13g2_a21oi_2 | A2->Y | default | fall_transition | -8.85% 34.55 ps at 1.8852 ns, 23.9 fF | +2.48% 0.85 ps at 0.069494 ns, 1 fF |
| sg13g2_a21oi_2 | B1->Y | default | cell_rise | -11.41% 51.28 ps at 0.9519 ns, 23.9 fF | -1.18% 15.21 ps at 2.1435 ns, 103.8 fF |
| sg13g2_a21oi_2 | B1->Y | default | rise_transition | -11.17% 55.85 ps at 1.8852 ns, 23.9 fF | +1.39% 0.57 ps at 0.053189 ns, 1 fF |
| sg13g2_a21oi_2 | B1->Y | default | cell_fall | -15.38% 52.01 ps at 0.9519 ns, 23.9 fF | -1.29% 12.62 ps at 2.1435 ns, 103.8 fF |
| sg13g2_a21oi_2 | B1->Y | default | fall_transition | +8.91% 7.25 ps at 0.1353 ns, 23.9 fF | +4.61% 0.76 ps at 0.030494 ns, 1.8078 fF |
| sg13g2_a21oi_2 | B1->Y | A1=0,A2=0 | cell_rise | -15.07% 57.78 ps at 0.9519 ns, 23.9 fF | -1.29% 14.72 ps at 2.1435 ns, 103.8 fF |
| sg13g2_a21oi_2 | B1->Y | A1=0,A2=0 | rise_transition | -12.54% 37.99 ps at 0.9519 ns, 23.9 fF | +3.04% 0.67 ps at 0.030494 ns, 1 fF |
| sg13g2_a21oi_2 | B1->Y | A1=0,A2=0 | cell_fall | -15.49% 52.16 ps at 0.9519 ns, 23.9 fF | -1.29% 12.59 ps at 2.1435 ns, 103.8 fF |
| sg13g2_a21oi_2 | B1->Y | A1=0,A2=0 | fall_transition | -12.65% 31.02 ps at 0.9519 ns, 23.9 fF | +5.72% 0.78 ps at 0.030494 ns, 1.8078 fF |
| sg13g2_a21oi_2 | B1->Y | A1=0,A2=1 | cell_rise | -14.37% 60.84 ps at 0.9519 ns, 23.9 fF | -1.23% 15.61 ps at 2.1435 ns, 103.8 fF |
| sg13g2_a21oi_2 | B1->Y | A1=0,A2=1 | rise_transition | -11.70% 57.56 ps at 1.8852 ns, 23.9 fF | -1.51% 0.71 ps at 0.11312 ns, 1 fF |
| sg13g2_a21oi_2 | B1->Y | A1=0,A2=1 | cell_fall | -15.83% 73.51 ps at 1.8852 ns, 23.9 fF | -1.30% 12.67 ps at 2.1435 ns, 103.8 fF |
| sg13g2_a21oi_2 | B1->Y | A1=0,A2=1 | fall_transition | -12.51% 30.68 ps at 0.9519 ns, 23.9 fF | +5.71% 0.77 ps at 0.030494 ns, 1.8078 fF |
| sg13g2_a21oi_2 | B1->Y | A1=1,A2=0 | cell_rise | -11.41% 51.28 ps at 0.9519 ns, 23.9 fF | -1.18% 15.21 ps at 2.1435 ns, 103.8 fF |
| sg13g2_a21oi_2 | B1->Y | A1=1,A2=0 | rise_transition | -11.17% 55.85 ps at 1.8852 ns, 23.9 fF | +1.39% 0.57 ps at 0.053189 ns, 1 fF |
| sg13g2_a21oi_2 | B1->Y | A1=1,A2=0 | cell_fall | -15.38% 52.01 ps at 0.9519 ns, 23.9 fF | -1.29% 12.62 ps at 2.1435 ns, 103.8 fF |
| sg13g2_a21oi_2 | B1->Y | A1=1,A2=0 | fall_transition | +8.91% 7.25 ps at 0.1353 ns, 23.9 fF | +4.61% 0.76 ps at 0.030494 ns, 1.8078 fF |
| sg13g2_o21ai_1 | A1->Y | default | cell_rise | -7.08% 47.59 ps at 1.8852 ns, 12.2 fF | -2.04% 7.09 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_o21ai_1 | A1->Y | default | rise_transition | -5.31% 25.43 ps at 1.8852 ns, 12.2 fF | +1.45% 1.14 ps at 0.1353 ns, 1 fF |
| sg13g2_o21ai_1 | A1->Y | default | cell_fall | -8.27% 47.70 ps at 1.8852 ns, 12.2 fF | -2.42% 7.20 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_o21ai_1 | A1->Y | default | fall_transition | -6.29% 25.57 ps at 1.8852 ns, 12.2 fF | +1.64% 1.98 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_o21ai_1 | A2->Y | default | cell_rise | -7.95% 41.87 ps at 0.9519 ns, 12.2 fF | -1.52% 11.29 ps at 1.5213 ns, 17.02 fF |
| sg13g2_o21ai_1 | A2->Y | default | rise_transition | -8.59% 46.79 ps at 1.8852 ns, 12.2 fF | +1.82% 3.38 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_o21ai_1 | A2->Y | default | cell_fall | -11.33% 60.12 ps at 1.8852 ns, 12.2 fF | -1.94% 12.59 ps at 2.1435 ns, 17.02 fF |
| sg13g2_o21ai_1 | A2->Y | default | fall_transition | -6.49% 25.82 ps at 1.8852 ns, 12.2 fF | +2.16% 0.74 ps at 0.0576 ns, 1 fF |
| sg13g2_o21ai_1 | B1->Y | default | cell_rise | -11.59% 45.03 ps at 0.9519 ns, 12.2 fF | -1.99% 9.46 ps at 1.0813 ns, 17.02 fF |
| sg13g2_o21ai_1 | B1->Y | default | rise_transition | +8.98% 3.51 ps at 0.0576 ns, 1 fF | +1.45% 2.64 ps at 0.2844 ns, 17.02 fF |
| sg13g2_o21ai_1 | B1->Y | default | cell_fall | -8.44% 48.08 ps at 1.8852 ns, 12.2 fF | -1.62% 9.66 ps at 1.5213 ns, 17.02 fF |
| sg13g2_o21ai_1 | B1->Y | default | fall_transition | -8.55% 39.74 ps at 1.8852 ns, 12.2 fF | -1.49% 8.35 ps at 2.1435 ns, 17.02 fF |
| sg13g2_o21ai_1 | B1->Y | A1=0,A2=1 | cell_rise | -11.91% 45.97 ps at 0.9519 ns, 12.2 fF | -2.02% 9.56 ps at 1.0813 ns, 17.02 fF |
| sg13g2_o21ai_1 | B1->Y | A1=0,A2=1 | rise_transition | -10.10% 28.82 ps at 0.9519 ns, 12.2 fF | +1.90% 3.08 ps at 0.2844 ns, 17.02 fF |
| sg13g2_o21ai_1 | B1->Y | A1=0,A2=1 | cell_fall | -11.38% 59.02 ps at 1.8852 ns, 12.2 fF | -1.95% 10.81 ps at 1.5213 ns, 17.02 fF |
| sg13g2_o21ai_1 | B1->Y | A1=0,A2=1 | fall_transition | -9.47% 43.00 ps at 1.8852 ns, 12.2 fF | +1.63% 3.16 ps at 0.2844 ns, 17.02 fF |
| sg13g2_o21ai_1 | B1->Y | A1=1,A2=0 | cell_rise | -11.59% 45.03 ps at 0.9519 ns, 12.2 fF | -1.99% 9.46 ps at 1.0813 ns, 17.02 fF |
| sg13g2_o21ai_1 | B1->Y | A1=1,A2=0 | rise_transition | +8.98% 3.51 ps at 0.0576 ns, 1 fF | +1.45% 2.64 ps at 0.2844 ns, 17.02 fF |
| sg13g2_o21ai_1 | B1->Y | A1=1,A2=0 | cell_fall | -8.44% 48.08 ps at 1.8852 ns, 12.2 fF | -1.62% 9.66 ps at 1.5213 ns, 17.02 fF |
| sg13g2_o21ai_1 | B1->Y | A1=1,A2=0 | fall_transition | -8.55% 39.74 ps at 1.8852 ns, 12.2 fF | -1.49% 8.35 ps at 2.1435 ns, 17.02 fF |
| sg13g2_o21ai_1 | B1->Y | A1=1,A2=1 | cell_rise | -11.82% 45.62 ps at 0.9519 ns, 12.2 fF | -2.01% 9.52 ps at 1.0813 ns, 17.02 fF |
| sg13g2_o21ai_1 | B1->Y | A1=1,A2=1 | rise_transition | -10.18% 29.00 ps at 0.9519 ns, 12.2 fF | +1.88% 3.05 ps at 0.2844 ns, 17.02 fF |
| sg13g2_o21ai_1 | B1->Y | A1=1,A2=1 | cell_fall | -11.96% 57.47 ps at 1.8852 ns, 12.2 fF | -2.04% 12.10 ps at 2.1435 ns, 17.02 fF |
| sg13g2_o21ai_1 | B1->Y | A1=1,A2=1 | fall_transition | -9.92% 27.65 ps at 0.9519 ns, 12.2 fF | +1.83% 2.89 ps at 0.2844 ns, 17.02 fF |

### Cost

Points are arc-state points (both output edges, a coarse and a measured transient each). CPU seconds are GNU time's user plus system seconds of each ngspice deck, as the deck's cache entry recorded them when it ran (so a study read back from the cache states the cost of the runs behind it), summed; the study's decks and the final sweep's are counted apart. The check round alone runs (n1 - 1) n2 + n1 (n2 - 1) + (n1 - 1)(n2 - 1) midpoints on an n1 x n2 grid: 120 on 7 x 7, 2.45 times its 49 points.

| cell | arc-states | final grid points | study points | study / grid | study decks | study CPU s | CPU s a point | sweep CPU s |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| sg13g2_a21o_1 | 5 | 405 | 1706 | 4.21 | 43 | 376.2 | 0.221 | 117.0 |
| sg13g2_a21o_2 | 5 | 393 | 1658 | 4.22 | 43 | 360.0 | 0.217 | 121.2 |
| sg13g2_a21oi_2 | 5 | 940 | 4559 | 4.85 | 116 | 854.1 | 0.187 | 213.0 |
| sg13g2_o21ai_1 | 5 | 600 | 2717 | 4.53 | 69 | 536.2 | 0.197 | 137.1 |
| all | | 2338 | 10640 | 4.55 | | 2126.5 | 0.200 | 588.3 |

This run ran 275 of the 275 decks (study and final sweep) and read the other 0 from the cache, where an earlier run of the same deck text left them with their CPU seconds.

### Second simulation

Every grid point was run twice: in the loop (its own deck and window) and in the final sweep (a chain deck). The two must agree within 0.25% at every grid point (an arc past it fails its check). Greatest differences:
- 0.000%, 0.000 ps: rise_delay of sg13g2_a21o_1 A1 X state A2=1,B1=0 at slew 0.0186 ns, load 1 fF
- 0.000%, 0.000 ps: rise_delay of sg13g2_a21o_1 A1 X state A2=1,B1=0 at slew 0.0186 ns, load 1 fF

### Left out

None: every arc's check round passed.
## Run: midpoints 2026-12-24 20:26 UTC

Cells: sg13g2_a221oi_1 sg13g2_a22oi_1

Command: `alvos midpoints -corner slow_1p08V_125C -cells {sg13g2_a221oi_1 sg13g2_a22oi_1} -jobs 2 -rounds 6 -ratio 1.2`, run in 153 min 10 s wall on this machine (decks found in the cache are not run again) with ngspice-45. Its lines in grids/slow_1p08V_125C.tsv name this run.

Limits: at most 6 insertion rounds; an interval whose ends lie within a ratio of 1.2 is not split.

### Arcs

| cell | arc | index_1 (ns) count, added | index_2 (pF) count, added | rounds | check |
|---|---|---|---|---:|---|
| sg13g2_a221oi_1 | A1->Y | 8: 1.7796 | 10: 0.0021994, 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_a221oi_1 | A2->Y | 7:  | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_a221oi_1 | B1->Y | 9: 0.89963, 1.7796 | 11: 0.0021994, 0.00483736, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_a221oi_1 | B2->Y | 8: 1.7796 | 10: 0.00483736, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_a221oi_1 | C1->Y | 14: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796 | 12: 0.0021994, 0.00483736, 0.0106393, 0.0302093, 0.0836564 | 2 | pass |
| sg13g2_a22oi_1 | A1->Y | 9: 0.89963, 1.7796 | 10: 0.0021994, 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_a22oi_1 | A2->Y | 8: 1.7796 | 10: 0.00483736, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_a22oi_1 | B1->Y | 11: 0.042388, 0.06399, 0.89963, 1.7796 | 10: 0.0021994, 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_a22oi_1 | B2->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 10: 0.0021994, 0.00483736, 0.0106393 | 2 | pass |

### Tables

Worst midpoint error of each table on the kit's grid (first round) and in the check round; the worst is the point furthest past the bar (the smaller of its two ratios to 5% and 2 ps). Errors are table minus ngspice.

| cell | arc | group | table | kit grid | check round |
|---|---|---|---|---|---|
| sg13g2_a221oi_1 | A1->Y | default | cell_rise | -5.53% 41.19 ps at 1.8852 ns, 12.2 fF | -1.57% 6.14 ps at 0.9519 ns, 1 fF |
| sg13g2_a221oi_1 | A1->Y | default | rise_transition | -2.59% 14.48 ps at 2.5074 ns, 12.2 fF | +1.50% 1.65 ps at 0.2517 ns, 1 fF |
| sg13g2_a221oi_1 | A1->Y | default | cell_fall | -6.12% 30.29 ps at 0.9519 ns, 12.2 fF | -2.34% 12.82 ps at 0.9519 ns, 17.02 fF |
| sg13g2_a221oi_1 | A1->Y | default | fall_transition | -5.10% 26.36 ps at 1.8852 ns, 12.2 fF | +2.21% 5.92 ps at 0.4851 ns, 17.02 fF |
| sg13g2_a221oi_1 | A1->Y | A2=1,B1=0,B2=0,C1=0 | cell_rise | -7.47% 51.65 ps at 1.8852 ns, 12.2 fF | -1.93% 6.94 ps at 0.9519 ns, 1.5997 fF |
| sg13g2_a221oi_1 | A1->Y | A2=1,B1=0,B2=0,C1=0 | rise_transition | -2.94% 15.49 ps at 2.5074 ns, 12.2 fF | +1.97% 1.58 ps at 0.2517 ns, 1 fF |
| sg13g2_a221oi_1 | A1->Y | A2=1,B1=0,B2=0,C1=0 | cell_fall | -6.12% 30.29 ps at 0.9519 ns, 12.2 fF | -2.34% 12.82 ps at 0.9519 ns, 17.02 fF |
| sg13g2_a221oi_1 | A1->Y | A2=1,B1=0,B2=0,C1=0 | fall_transition | -7.04% 34.13 ps at 1.8852 ns, 12.2 fF | +2.18% 5.49 ps at 0.4851 ns, 17.02 fF |
| sg13g2_a221oi_1 | A1->Y | A2=1,B1=0,B2=1,C1=0 | cell_rise | -6.84% 48.31 ps at 1.8852 ns, 12.2 fF | -1.78% 6.48 ps at 0.9519 ns, 1.5997 fF |
| sg13g2_a221oi_1 | A1->Y | A2=1,B1=0,B2=1,C1=0 | rise_transition | -2.52% 13.76 ps at 2.5074 ns, 12.2 fF | +1.62% 1.50 ps at 0.2517 ns, 1 fF |
| sg13g2_a221oi_1 | A1->Y | A2=1,B1=0,B2=1,C1=0 | cell_fall | -6.40% 31.21 ps at 0.9519 ns, 12.2 fF | -2.39% 12.95 ps at 0.9519 ns, 17.02 fF |
| sg13g2_a221oi_1 | A1->Y | A2=1,B1=0,B2=1,C1=0 | fall_transition | -7.14% 34.55 ps at 1.8852 ns, 12.2 fF | +2.17% 5.41 ps at 0.4851 ns, 17.02 fF |
| sg13g2_a221oi_1 | A1->Y | A2=1,B1=1,B2=0,C1=0 | cell_rise | -5.53% 41.19 ps at 1.8852 ns, 12.2 fF | -1.57% 6.14 ps at 0.9519 ns, 1 fF |
| sg13g2_a221oi_1 | A1->Y | A2=1,B1=1,B2=0,C1=0 | rise_transition | -2.59% 14.48 ps at 2.5074 ns, 12.2 fF | +1.50% 1.65 ps at 0.2517 ns, 1 fF |
| sg13g2_a221oi_1 | A1->Y | A2=1,B1=1,B2=0,C1=0 | cell_fall | -6.30% 30.85 ps at 0.9519 ns, 12.2 fF | -2.37% 12.89 ps at 0.9519 ns, 17.02 fF |
| sg13g2_a221oi_1 | A1->Y | A2=1,B1=1,B2=0,C1=0 | fall_transition | -5.10% 26.36 ps at 1.8852 ns, 12.2 fF | +2.21% 5.92 ps at 0.4851 ns, 17.02 fF |
| sg13g2_a221oi_1 | A2->Y | default | cell_rise | -4.65% 36.32 ps at 1.8852 ns, 12.2 fF | -2.00% 11.52 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_a221oi_1 | A2->Y | default | rise_transition | -2.61% 14.98 ps at 2.5074 ns, 12.2 fF | +1.27% 1.62 ps at 0.2517 ns, 1 fF |
| sg13g2_a221oi_1 | A2->Y | default | cell_fall | -5.77% 40.23 ps at 1.8852 ns, 12.2 fF | -2.29% 17.54 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a221oi_1 | A2->Y | default | fall_transition | -3.69% 16.37 ps at 1.8852 ns, 12.2 fF | +1.76% 4.51 ps at 0.4851 ns, 17.02 fF |
| sg13g2_a221oi_1 | A2->Y | A1=1,B1=0,B2=0,C1=0 | cell_rise | -6.16% 44.72 ps at 1.8852 ns, 12.2 fF | -2.38% 12.43 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_a221oi_1 | A2->Y | A1=1,B1=0,B2=0,C1=0 | rise_transition | -3.22% 17.29 ps at 2.5074 ns, 12.2 fF | +1.76% 1.64 ps at 0.2517 ns, 1 fF |
| sg13g2_a221oi_1 | A2->Y | A1=1,B1=0,B2=0,C1=0 | cell_fall | -5.77% 40.23 ps at 1.8852 ns, 12.2 fF | -2.29% 17.54 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a221oi_1 | A2->Y | A1=1,B1=0,B2=0,C1=0 | fall_transition | -5.35% 22.29 ps at 1.8852 ns, 12.2 fF | -1.80% 5.60 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_a221oi_1 | A2->Y | A1=1,B1=0,B2=1,C1=0 | cell_rise | -5.57% 41.49 ps at 1.8852 ns, 12.2 fF | -2.24% 11.83 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_a221oi_1 | A2->Y | A1=1,B1=0,B2=1,C1=0 | rise_transition | -2.75% 15.42 ps at 2.5074 ns, 12.2 fF | +1.41% 1.56 ps at 0.2517 ns, 1 fF |
| sg13g2_a221oi_1 | A2->Y | A1=1,B1=0,B2=1,C1=0 | cell_fall | -6.04% 41.55 ps at 1.8852 ns, 12.2 fF | -2.34% 17.74 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a221oi_1 | A2->Y | A1=1,B1=0,B2=1,C1=0 | fall_transition | -5.42% 22.52 ps at 1.8852 ns, 12.2 fF | -1.82% 5.64 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_a221oi_1 | A2->Y | A1=1,B1=1,B2=0,C1=0 | cell_rise | -4.65% 36.32 ps at 1.8852 ns, 12.2 fF | -2.00% 11.52 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_a221oi_1 | A2->Y | A1=1,B1=1,B2=0,C1=0 | rise_transition | -2.61% 14.98 ps at 2.5074 ns, 12.2 fF | +1.27% 1.62 ps at 0.2517 ns, 1 fF |
| sg13g2_a221oi_1 | A2->Y | A1=1,B1=1,B2=0,C1=0 | cell_fall | -5.94% 41.05 ps at 1.8852 ns, 12.2 fF | -2.32% 17.65 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a221oi_1 | A2->Y | A1=1,B1=1,B2=0,C1=0 | fall_transition | -3.69% 16.37 ps at 1.8852 ns, 12.2 fF | +1.76% 4.51 ps at 0.4851 ns, 17.02 fF |
| sg13g2_a221oi_1 | B1->Y | default | cell_rise | -7.17% 54.46 ps at 1.8852 ns, 12.2 fF | -1.23% 4.01 ps at 0.4851 ns, 3.5184 fF |
| sg13g2_a221oi_1 | B1->Y | default | rise_transition | -4.46% 24.66 ps at 1.8852 ns, 12.2 fF | +1.46% 3.76 ps at 0.4851 ns, 7.7383 fF |
| sg13g2_a221oi_1 | B1->Y | default | cell_fall | -7.74% 48.56 ps at 1.8852 ns, 12.2 fF | -2.04% 5.84 ps at 0.4851 ns, 7.7383 fF |
| sg13g2_a221oi_1 | B1->Y | default | fall_transition | -5.49% 27.92 ps at 1.8852 ns, 12.2 fF | +1.95% 2.88 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_a221oi_1 | B1->Y | A1=0,A2=0,B2=1,C1=0 | cell_rise | -9.29% 61.22 ps at 1.8852 ns, 12.2 fF | -1.57% 5.21 ps at 0.4851 ns, 7.7383 fF |
| sg13g2_a221oi_1 | B1->Y | A1=0,A2=0,B2=1,C1=0 | rise_transition | -4.94% 24.37 ps at 1.8852 ns, 12.2 fF | +1.85% 1.34 ps at 0.1353 ns, 1 fF |
| sg13g2_a221oi_1 | B1->Y | A1=0,A2=0,B2=1,C1=0 | cell_fall | -7.77% 48.57 ps at 1.8852 ns, 12.2 fF | -2.05% 5.84 ps at 0.4851 ns, 7.7383 fF |
| sg13g2_a221oi_1 | B1->Y | A1=0,A2=0,B2=1,C1=0 | fall_transition | -7.96% 37.66 ps at 1.8852 ns, 12.2 fF | +2.10% 2.73 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_a221oi_1 | B1->Y | A1=0,A2=1,B2=1,C1=0 | cell_rise | -8.90% 63.57 ps at 1.8852 ns, 12.2 fF | -1.43% 3.68 ps at 0.4851 ns, 1.5997 fF |
| sg13g2_a221oi_1 | B1->Y | A1=0,A2=1,B2=1,C1=0 | rise_transition | -4.65% 25.16 ps at 1.8852 ns, 12.2 fF | +1.63% 1.65 ps at 0.2517 ns, 1 fF |
| sg13g2_a221oi_1 | B1->Y | A1=0,A2=1,B2=1,C1=0 | cell_fall | -7.89% 49.21 ps at 1.8852 ns, 12.2 fF | -2.05% 5.87 ps at 0.4851 ns, 7.7383 fF |
| sg13g2_a221oi_1 | B1->Y | A1=0,A2=1,B2=1,C1=0 | fall_transition | -7.89% 37.40 ps at 1.8852 ns, 12.2 fF | +2.14% 2.78 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_a221oi_1 | B1->Y | A1=1,A2=0,B2=1,C1=0 | cell_rise | -7.17% 54.46 ps at 1.8852 ns, 12.2 fF | -1.23% 4.01 ps at 0.4851 ns, 3.5184 fF |
| sg13g2_a221oi_1 | B1->Y | A1=1,A2=0,B2=1,C1=0 | rise_transition | -4.46% 24.66 ps at 1.8852 ns, 12.2 fF | +1.46% 3.76 ps at 0.4851 ns, 7.7383 fF |
| sg13g2_a221oi_1 | B1->Y | A1=1,A2=0,B2=1,C1=0 | cell_fall | -7.74% 48.56 ps at 1.8852 ns, 12.2 fF | -2.04% 5.84 ps at 0.4851 ns, 7.7383 fF |
| sg13g2_a221oi_1 | B1->Y | A1=1,A2=0,B2=1,C1=0 | fall_transition | -5.49% 27.92 ps at 1.8852 ns, 12.2 fF | +1.95% 2.88 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_a221oi_1 | B2->Y | default | cell_rise | -6.00% 48.04 ps at 1.8852 ns, 12.2 fF | -1.84% 8.13 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_a221oi_1 | B2->Y | default | rise_transition | -4.22% 23.84 ps at 1.8852 ns, 12.2 fF | +1.43% 3.90 ps at 0.4851 ns, 7.7383 fF |
| sg13g2_a221oi_1 | B2->Y | default | cell_fall | -7.36% 47.30 ps at 1.8852 ns, 12.2 fF | -2.20% 7.36 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_a221oi_1 | B2->Y | default | fall_transition | -4.01% 17.50 ps at 1.8852 ns, 12.2 fF | +1.64% 9.31 ps at 0.9519 ns, 51.9 fF |
| sg13g2_a221oi_1 | B2->Y | A1=0,A2=0,B1=1,C1=0 | cell_rise | -7.53% 52.64 ps at 1.8852 ns, 12.2 fF | -2.21% 8.16 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_a221oi_1 | B2->Y | A1=0,A2=0,B1=1,C1=0 | rise_transition | -5.00% 25.09 ps at 1.8852 ns, 12.2 fF | +1.51% 1.88 ps at 0.2517 ns, 2.9187 fF |
| sg13g2_a221oi_1 | B2->Y | A1=0,A2=0,B1=1,C1=0 | cell_fall | -7.39% 47.32 ps at 1.8852 ns, 12.2 fF | -2.21% 7.35 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_a221oi_1 | B2->Y | A1=0,A2=0,B1=1,C1=0 | fall_transition | -6.12% 24.89 ps at 1.8852 ns, 12.2 fF | +1.67% 9.20 ps at 0.9519 ns, 51.9 fF |
| sg13g2_a221oi_1 | B2->Y | A1=0,A2=1,B1=1,C1=0 | cell_rise | -7.20% 54.63 ps at 1.8852 ns, 12.2 fF | -2.11% 8.44 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_a221oi_1 | B2->Y | A1=0,A2=1,B1=1,C1=0 | rise_transition | -4.62% 25.55 ps at 1.8852 ns, 12.2 fF | +1.37% 3.55 ps at 0.4851 ns, 7.7383 fF |
| sg13g2_a221oi_1 | B2->Y | A1=0,A2=1,B1=1,C1=0 | cell_fall | -7.48% 47.83 ps at 1.8852 ns, 12.2 fF | -2.23% 7.42 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_a221oi_1 | B2->Y | A1=0,A2=1,B1=1,C1=0 | fall_transition | -6.05% 24.59 ps at 1.8852 ns, 12.2 fF | +1.68% 2.07 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_a221oi_1 | B2->Y | A1=1,A2=0,B1=1,C1=0 | cell_rise | -6.00% 48.04 ps at 1.8852 ns, 12.2 fF | -1.84% 8.13 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_a221oi_1 | B2->Y | A1=1,A2=0,B1=1,C1=0 | rise_transition | -4.22% 23.84 ps at 1.8852 ns, 12.2 fF | +1.43% 3.90 ps at 0.4851 ns, 7.7383 fF |
| sg13g2_a221oi_1 | B2->Y | A1=1,A2=0,B1=1,C1=0 | cell_fall | -7.36% 47.30 ps at 1.8852 ns, 12.2 fF | -2.20% 7.36 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_a221oi_1 | B2->Y | A1=1,A2=0,B1=1,C1=0 | fall_transition | -4.01% 17.50 ps at 1.8852 ns, 12.2 fF | +1.64% 9.31 ps at 0.9519 ns, 51.9 fF |
| sg13g2_a221oi_1 | C1->Y | default | cell_rise | -6.68% 52.93 ps at 1.8852 ns, 12.2 fF | -1.38% 13.08 ps at 2.1435 ns, 17.02 fF |
| sg13g2_a221oi_1 | C1->Y | default | rise_transition | -6.96% 43.37 ps at 1.8852 ns, 12.2 fF | -1.26% 9.53 ps at 2.1435 ns, 17.02 fF |
| sg13g2_a221oi_1 | C1->Y | default | cell_fall | -11.42% 56.74 ps at 1.8852 ns, 12.2 fF | -2.02% 12.25 ps at 2.1435 ns, 17.02 fF |
| sg13g2_a221oi_1 | C1->Y | default | fall_transition | +7.85% 3.08 ps at 0.0576 ns, 1 fF | +1.73% 2.49 ps at 0.2844 ns, 17.02 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=0,B1=0,B2=0 | cell_rise | -10.53% 47.42 ps at 0.9519 ns, 12.2 fF | -1.88% 12.07 ps at 1.5213 ns, 17.02 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=0,B1=0,B2=0 | rise_transition | -8.79% 45.34 ps at 1.8852 ns, 12.2 fF | -1.57% 9.84 ps at 2.1435 ns, 17.02 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=0,B1=0,B2=0 | cell_fall | -11.59% 57.15 ps at 1.8852 ns, 12.2 fF | -2.02% 12.21 ps at 2.1435 ns, 17.02 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=0,B1=0,B2=0 | fall_transition | -8.84% 35.87 ps at 1.8852 ns, 12.2 fF | +1.98% 2.18 ps at 0.2067 ns, 17.02 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=0,B1=0,B2=1 | cell_rise | -10.10% 49.55 ps at 0.9519 ns, 12.2 fF | -1.82% 12.66 ps at 1.5213 ns, 17.02 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=0,B1=0,B2=1 | rise_transition | -8.45% 47.06 ps at 1.8852 ns, 12.2 fF | -1.51% 10.22 ps at 2.1435 ns, 17.02 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=0,B1=0,B2=1 | cell_fall | -11.82% 58.10 ps at 1.8852 ns, 12.2 fF | -2.05% 12.37 ps at 2.1435 ns, 17.02 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=0,B1=0,B2=1 | fall_transition | -8.76% 35.64 ps at 1.8852 ns, 12.2 fF | +1.96% 2.17 ps at 0.2067 ns, 17.02 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=0,B1=1,B2=0 | cell_rise | -8.16% 42.61 ps at 0.9519 ns, 12.2 fF | -1.60% 11.68 ps at 1.5213 ns, 17.02 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=0,B1=1,B2=0 | rise_transition | -7.95% 45.16 ps at 1.8852 ns, 12.2 fF | -1.43% 9.86 ps at 2.1435 ns, 17.02 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=0,B1=1,B2=0 | cell_fall | -11.55% 57.15 ps at 1.8852 ns, 12.2 fF | -2.02% 12.26 ps at 2.1435 ns, 17.02 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=0,B1=1,B2=0 | fall_transition | +12.44% 3.41 ps at 0.0576 ns, 1 fF | +1.70% 2.30 ps at 0.2844 ns, 17.02 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=1,B1=0,B2=0 | cell_rise | -10.13% 49.44 ps at 0.9519 ns, 12.2 fF | -1.82% 12.64 ps at 1.5213 ns, 17.02 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=1,B1=0,B2=0 | rise_transition | -8.41% 46.81 ps at 1.8852 ns, 12.2 fF | -1.50% 10.15 ps at 2.1435 ns, 17.02 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=1,B1=0,B2=0 | cell_fall | -11.82% 58.11 ps at 1.8852 ns, 12.2 fF | -2.05% 12.37 ps at 2.1435 ns, 17.02 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=1,B1=0,B2=0 | fall_transition | -8.77% 35.70 ps at 1.8852 ns, 12.2 fF | +1.96% 2.16 ps at 0.2067 ns, 17.02 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=1,B1=0,B2=1 | cell_rise | -9.61% 67.14 ps at 1.8852 ns, 12.2 fF | -1.76% 13.16 ps at 1.5213 ns, 17.02 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=1,B1=0,B2=1 | rise_transition | -8.08% 48.21 ps at 1.8852 ns, 12.2 fF | -1.42% 10.39 ps at 2.1435 ns, 17.02 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=1,B1=0,B2=1 | cell_fall | -12.02% 58.99 ps at 1.8852 ns, 12.2 fF | -2.08% 12.53 ps at 2.1435 ns, 17.02 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=1,B1=0,B2=1 | fall_transition | -8.71% 35.54 ps at 1.8852 ns, 12.2 fF | +1.95% 2.15 ps at 0.2067 ns, 17.02 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=1,B1=1,B2=0 | cell_rise | -7.88% 58.85 ps at 1.8852 ns, 12.2 fF | -1.54% 12.14 ps at 1.5213 ns, 17.02 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=1,B1=1,B2=0 | rise_transition | -7.56% 46.11 ps at 1.8852 ns, 12.2 fF | -1.34% 9.95 ps at 2.1435 ns, 17.02 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=1,B1=1,B2=0 | cell_fall | -11.76% 58.04 ps at 1.8852 ns, 12.2 fF | -2.05% 12.41 ps at 2.1435 ns, 17.02 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=1,B1=1,B2=0 | fall_transition | +12.28% 3.36 ps at 0.0576 ns, 1 fF | +1.69% 2.28 ps at 0.2844 ns, 17.02 fF |
| sg13g2_a221oi_1 | C1->Y | A1=1,A2=0,B1=0,B2=0 | cell_rise | -8.19% 42.54 ps at 0.9519 ns, 12.2 fF | -1.60% 11.67 ps at 1.5213 ns, 17.02 fF |
| sg13g2_a221oi_1 | C1->Y | A1=1,A2=0,B1=0,B2=0 | rise_transition | -7.91% 44.92 ps at 1.8852 ns, 12.2 fF | -1.42% 9.80 ps at 2.1435 ns, 17.02 fF |
| sg13g2_a221oi_1 | C1->Y | A1=1,A2=0,B1=0,B2=0 | cell_fall | -11.56% 57.17 ps at 1.8852 ns, 12.2 fF | -2.03% 12.26 ps at 2.1435 ns, 17.02 fF |
| sg13g2_a221oi_1 | C1->Y | A1=1,A2=0,B1=0,B2=0 | fall_transition | +12.29% 3.38 ps at 0.0576 ns, 1 fF | +1.70% 2.30 ps at 0.2844 ns, 17.02 fF |
| sg13g2_a221oi_1 | C1->Y | A1=1,A2=0,B1=0,B2=1 | cell_rise | -7.88% 58.86 ps at 1.8852 ns, 12.2 fF | -1.54% 12.14 ps at 1.5213 ns, 17.02 fF |
| sg13g2_a221oi_1 | C1->Y | A1=1,A2=0,B1=0,B2=1 | rise_transition | -7.56% 46.10 ps at 1.8852 ns, 12.2 fF | -1.34% 9.95 ps at 2.1435 ns, 17.02 fF |
| sg13g2_a221oi_1 | C1->Y | A1=1,A2=0,B1=0,B2=1 | cell_fall | -11.76% 58.04 ps at 1.8852 ns, 12.2 fF | -2.05% 12.41 ps at 2.1435 ns, 17.02 fF |
| sg13g2_a221oi_1 | C1->Y | A1=1,A2=0,B1=0,B2=1 | fall_transition | +12.28% 3.36 ps at 0.0576 ns, 1 fF | +1.69% 2.28 ps at 0.2844 ns, 17.02 fF |
| sg13g2_a221oi_1 | C1->Y | A1=1,A2=0,B1=1,B2=0 | cell_rise | -6.68% 52.93 ps at 1.8852 ns, 12.2 fF | -1.38% 13.08 ps at 2.1435 ns, 17.02 fF |
| sg13g2_a221oi_1 | C1->Y | A1=1,A2=0,B1=1,B2=0 | rise_transition | -6.96% 43.37 ps at 1.8852 ns, 12.2 fF | -1.26% 9.53 ps at 2.1435 ns, 17.02 fF |
| sg13g2_a221oi_1 | C1->Y | A1=1,A2=0,B1=1,B2=0 | cell_fall | -11.42% 56.74 ps at 1.8852 ns, 12.2 fF | -2.02% 12.25 ps at 2.1435 ns, 17.02 fF |
| sg13g2_a221oi_1 | C1->Y | A1=1,A2=0,B1=1,B2=0 | fall_transition | +7.85% 3.08 ps at 0.0576 ns, 1 fF | +1.73% 2.49 ps at 0.2844 ns, 17.02 fF |
| sg13g2_a22oi_1 | A1->Y | default | cell_rise | -7.58% 49.14 ps at 1.8852 ns, 12.2 fF | -1.49% 4.86 ps at 0.4851 ns, 7.7383 fF |
| sg13g2_a22oi_1 | A1->Y | default | rise_transition | -3.45% 15.49 ps at 1.8852 ns, 12.2 fF | +1.79% 1.70 ps at 0.2517 ns, 2.1994 fF |
| sg13g2_a22oi_1 | A1->Y | default | cell_fall | -6.45% 42.59 ps at 1.8852 ns, 12.2 fF | -1.87% 5.66 ps at 0.4851 ns, 7.7383 fF |
| sg13g2_a22oi_1 | A1->Y | default | fall_transition | -5.53% 28.13 ps at 1.8852 ns, 12.2 fF | +2.08% 5.41 ps at 0.4851 ns, 17.02 fF |
| sg13g2_a22oi_1 | A1->Y | A2=1,B1=0,B2=0 | cell_rise | -9.73% 57.96 ps at 1.8852 ns, 12.2 fF | -1.97% 5.70 ps at 0.4851 ns, 7.7383 fF |
| sg13g2_a22oi_1 | A1->Y | A2=1,B1=0,B2=0 | rise_transition | -5.02% 21.88 ps at 1.8852 ns, 12.2 fF | +2.10% 2.57 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_a22oi_1 | A1->Y | A2=1,B1=0,B2=0 | cell_fall | -6.45% 42.59 ps at 1.8852 ns, 12.2 fF | -1.87% 5.66 ps at 0.4851 ns, 7.7383 fF |
| sg13g2_a22oi_1 | A1->Y | A2=1,B1=0,B2=0 | fall_transition | -7.43% 35.45 ps at 1.8852 ns, 12.2 fF | +2.04% 2.78 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_a22oi_1 | A1->Y | A2=1,B1=0,B2=1 | cell_rise | -7.58% 49.14 ps at 1.8852 ns, 12.2 fF | -1.49% 4.86 ps at 0.4851 ns, 7.7383 fF |
| sg13g2_a22oi_1 | A1->Y | A2=1,B1=0,B2=1 | rise_transition | -4.64% 20.86 ps at 1.8852 ns, 12.2 fF | +1.79% 1.70 ps at 0.2517 ns, 2.1994 fF |
| sg13g2_a22oi_1 | A1->Y | A2=1,B1=0,B2=1 | cell_fall | -6.97% 32.58 ps at 0.9519 ns, 12.2 fF | -1.95% 5.75 ps at 0.4851 ns, 7.7383 fF |
| sg13g2_a22oi_1 | A1->Y | A2=1,B1=0,B2=1 | fall_transition | -5.53% 28.13 ps at 1.8852 ns, 12.2 fF | +2.08% 5.41 ps at 0.4851 ns, 17.02 fF |
| sg13g2_a22oi_1 | A1->Y | A2=1,B1=1,B2=0 | cell_rise | -9.34% 57.21 ps at 1.8852 ns, 12.2 fF | -1.70% 12.54 ps at 2.1435 ns, 17.02 fF |
| sg13g2_a22oi_1 | A1->Y | A2=1,B1=1,B2=0 | rise_transition | -4.72% 20.90 ps at 1.8852 ns, 12.2 fF | +1.74% 4.82 ps at 0.4851 ns, 17.02 fF |
| sg13g2_a22oi_1 | A1->Y | A2=1,B1=1,B2=0 | cell_fall | -7.09% 45.63 ps at 1.8852 ns, 12.2 fF | -1.97% 5.77 ps at 0.4851 ns, 7.7383 fF |
| sg13g2_a22oi_1 | A1->Y | A2=1,B1=1,B2=0 | fall_transition | -7.73% 36.70 ps at 1.8852 ns, 12.2 fF | +2.10% 2.80 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_a22oi_1 | A2->Y | default | cell_rise | -6.39% 43.53 ps at 1.8852 ns, 12.2 fF | -2.05% 7.79 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_a22oi_1 | A2->Y | default | rise_transition | -3.96% 18.10 ps at 1.8852 ns, 12.2 fF | +1.68% 1.54 ps at 0.2517 ns, 1 fF |
| sg13g2_a22oi_1 | A2->Y | default | cell_fall | -6.10% 40.99 ps at 1.8852 ns, 12.2 fF | -1.96% 7.08 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_a22oi_1 | A2->Y | default | fall_transition | -4.09% 17.90 ps at 1.8852 ns, 12.2 fF | +1.60% 9.20 ps at 0.9519 ns, 51.9 fF |
| sg13g2_a22oi_1 | A2->Y | A1=1,B1=0,B2=0 | cell_rise | -8.02% 50.46 ps at 1.8852 ns, 12.2 fF | -2.45% 8.29 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_a22oi_1 | A2->Y | A1=1,B1=0,B2=0 | rise_transition | -5.25% 23.10 ps at 1.8852 ns, 12.2 fF | +1.85% 1.96 ps at 0.2517 ns, 4.8374 fF |
| sg13g2_a22oi_1 | A2->Y | A1=1,B1=0,B2=0 | cell_fall | -6.10% 40.99 ps at 1.8852 ns, 12.2 fF | -1.96% 7.08 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_a22oi_1 | A2->Y | A1=1,B1=0,B2=0 | fall_transition | -5.73% 23.56 ps at 1.8852 ns, 12.2 fF | +1.63% 9.12 ps at 0.9519 ns, 51.9 fF |
| sg13g2_a22oi_1 | A2->Y | A1=1,B1=0,B2=1 | cell_rise | -6.39% 43.53 ps at 1.8852 ns, 12.2 fF | -2.05% 7.79 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_a22oi_1 | A2->Y | A1=1,B1=0,B2=1 | rise_transition | -4.55% 20.80 ps at 1.8852 ns, 12.2 fF | +1.68% 1.54 ps at 0.2517 ns, 1 fF |
| sg13g2_a22oi_1 | A2->Y | A1=1,B1=0,B2=1 | cell_fall | -6.64% 43.73 ps at 1.8852 ns, 12.2 fF | -2.06% 7.19 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_a22oi_1 | A2->Y | A1=1,B1=0,B2=1 | fall_transition | -4.09% 17.90 ps at 1.8852 ns, 12.2 fF | +1.60% 9.20 ps at 0.9519 ns, 51.9 fF |
| sg13g2_a22oi_1 | A2->Y | A1=1,B1=1,B2=0 | cell_rise | -7.63% 49.37 ps at 1.8852 ns, 12.2 fF | -2.31% 8.04 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_a22oi_1 | A2->Y | A1=1,B1=1,B2=0 | rise_transition | -4.86% 21.83 ps at 1.8852 ns, 12.2 fF | +1.47% 1.52 ps at 0.2517 ns, 2.9187 fF |
| sg13g2_a22oi_1 | A2->Y | A1=1,B1=1,B2=0 | cell_fall | -6.74% 44.21 ps at 1.8852 ns, 12.2 fF | -2.09% 7.24 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_a22oi_1 | A2->Y | A1=1,B1=1,B2=0 | fall_transition | -5.96% 24.37 ps at 1.8852 ns, 12.2 fF | +1.65% 9.16 ps at 0.9519 ns, 51.9 fF |
| sg13g2_a22oi_1 | B1->Y | default | cell_rise | -7.21% 49.07 ps at 1.8852 ns, 12.2 fF | -1.96% 6.34 ps at 0.4851 ns, 7.7383 fF |
| sg13g2_a22oi_1 | B1->Y | default | rise_transition | -7.68% 41.31 ps at 1.8852 ns, 12.2 fF | +2.09% 6.54 ps at 0.4851 ns, 17.02 fF |
| sg13g2_a22oi_1 | B1->Y | default | cell_fall | -9.70% 57.62 ps at 1.8852 ns, 12.2 fF | -1.89% 5.05 ps at 0.4851 ns, 7.7383 fF |
| sg13g2_a22oi_1 | B1->Y | default | fall_transition | +4.10% 6.70 ps at 0.2517 ns, 12.2 fF | +1.74% 4.01 ps at 0.4851 ns, 17.02 fF |
| sg13g2_a22oi_1 | B1->Y | A1=0,A2=0,B2=1 | cell_rise | -8.99% 52.48 ps at 1.8852 ns, 12.2 fF | -2.29% 6.23 ps at 0.4851 ns, 7.7383 fF |
| sg13g2_a22oi_1 | B1->Y | A1=0,A2=0,B2=1 | rise_transition | -8.63% 41.77 ps at 1.8852 ns, 12.2 fF | +2.13% 4.38 ps at 0.2517 ns, 17.02 fF |
| sg13g2_a22oi_1 | B1->Y | A1=0,A2=0,B2=1 | cell_fall | -9.72% 57.49 ps at 1.8852 ns, 12.2 fF | -1.91% 5.08 ps at 0.4851 ns, 7.7383 fF |
| sg13g2_a22oi_1 | B1->Y | A1=0,A2=0,B2=1 | fall_transition | -6.65% 26.47 ps at 1.8852 ns, 12.2 fF | +1.71% 1.91 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_a22oi_1 | B1->Y | A1=0,A2=1,B2=1 | cell_rise | -8.54% 54.85 ps at 1.8852 ns, 12.2 fF | -2.18% 6.62 ps at 0.4851 ns, 7.7383 fF |
| sg13g2_a22oi_1 | B1->Y | A1=0,A2=1,B2=1 | rise_transition | -8.27% 43.81 ps at 1.8852 ns, 12.2 fF | +2.06% 6.28 ps at 0.4851 ns, 17.02 fF |
| sg13g2_a22oi_1 | B1->Y | A1=0,A2=1,B2=1 | cell_fall | -9.87% 58.33 ps at 1.8852 ns, 12.2 fF | -1.90% 5.08 ps at 0.4851 ns, 7.7383 fF |
| sg13g2_a22oi_1 | B1->Y | A1=0,A2=1,B2=1 | fall_transition | -6.55% 26.11 ps at 1.8852 ns, 12.2 fF | +1.73% 1.93 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_a22oi_1 | B1->Y | A1=1,A2=0,B2=1 | cell_rise | -7.21% 49.07 ps at 1.8852 ns, 12.2 fF | -1.96% 6.34 ps at 0.4851 ns, 7.7383 fF |
| sg13g2_a22oi_1 | B1->Y | A1=1,A2=0,B2=1 | rise_transition | -7.68% 41.31 ps at 1.8852 ns, 12.2 fF | +2.09% 6.54 ps at 0.4851 ns, 17.02 fF |
| sg13g2_a22oi_1 | B1->Y | A1=1,A2=0,B2=1 | cell_fall | -9.70% 57.62 ps at 1.8852 ns, 12.2 fF | -1.89% 5.05 ps at 0.4851 ns, 7.7383 fF |
| sg13g2_a22oi_1 | B1->Y | A1=1,A2=0,B2=1 | fall_transition | +4.10% 6.70 ps at 0.2517 ns, 12.2 fF | +1.74% 4.01 ps at 0.4851 ns, 17.02 fF |
| sg13g2_a22oi_1 | B2->Y | default | cell_rise | -8.52% 54.74 ps at 1.8852 ns, 12.2 fF | -1.65% 11.15 ps at 1.5213 ns, 17.02 fF |
| sg13g2_a22oi_1 | B2->Y | default | rise_transition | -7.95% 42.13 ps at 1.8852 ns, 12.2 fF | +1.55% 1.61 ps at 0.1353 ns, 3.5184 fF |
| sg13g2_a22oi_1 | B2->Y | default | cell_fall | -10.10% 58.12 ps at 1.8852 ns, 12.2 fF | -1.81% 10.88 ps at 1.5213 ns, 17.02 fF |
| sg13g2_a22oi_1 | B2->Y | default | fall_transition | +6.52% 11.03 ps at 0.2517 ns, 12.2 fF | +1.63% 3.73 ps at 0.39442 ns, 17.02 fF |
| sg13g2_a22oi_1 | B2->Y | A1=0,A2=0,B1=1 | cell_rise | -10.99% 60.19 ps at 1.8852 ns, 12.2 fF | -1.96% 11.44 ps at 1.5213 ns, 17.02 fF |
| sg13g2_a22oi_1 | B2->Y | A1=0,A2=0,B1=1 | rise_transition | -8.63% 41.33 ps at 1.8852 ns, 12.2 fF | +1.99% 2.13 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_a22oi_1 | B2->Y | A1=0,A2=0,B1=1 | cell_fall | -10.12% 42.37 ps at 0.9519 ns, 12.2 fF | -1.81% 10.85 ps at 1.5213 ns, 17.02 fF |
| sg13g2_a22oi_1 | B2->Y | A1=0,A2=0,B1=1 | fall_transition | -8.57% 39.53 ps at 1.8852 ns, 12.2 fF | +2.00% 1.40 ps at 0.1353 ns, 3.5184 fF |
| sg13g2_a22oi_1 | B2->Y | A1=0,A2=1,B1=1 | cell_rise | -10.45% 47.27 ps at 0.9519 ns, 12.2 fF | -1.88% 12.08 ps at 1.5213 ns, 17.02 fF |
| sg13g2_a22oi_1 | B2->Y | A1=0,A2=1,B1=1 | rise_transition | -8.35% 43.62 ps at 1.8852 ns, 12.2 fF | +1.64% 1.54 ps at 0.1353 ns, 3.5184 fF |
| sg13g2_a22oi_1 | B2->Y | A1=0,A2=1,B1=1 | cell_fall | -10.31% 58.95 ps at 1.8852 ns, 12.2 fF | -1.83% 12.84 ps at 2.1435 ns, 17.02 fF |
| sg13g2_a22oi_1 | B2->Y | A1=0,A2=1,B1=1 | fall_transition | -8.48% 39.25 ps at 1.8852 ns, 12.2 fF | +2.06% 1.43 ps at 0.1353 ns, 3.5184 fF |
| sg13g2_a22oi_1 | B2->Y | A1=1,A2=0,B1=1 | cell_rise | -8.52% 54.74 ps at 1.8852 ns, 12.2 fF | -1.65% 11.15 ps at 1.5213 ns, 17.02 fF |
| sg13g2_a22oi_1 | B2->Y | A1=1,A2=0,B1=1 | rise_transition | -7.95% 42.13 ps at 1.8852 ns, 12.2 fF | +1.55% 1.61 ps at 0.1353 ns, 3.5184 fF |
| sg13g2_a22oi_1 | B2->Y | A1=1,A2=0,B1=1 | cell_fall | -10.10% 58.12 ps at 1.8852 ns, 12.2 fF | -1.81% 10.88 ps at 1.5213 ns, 17.02 fF |
| sg13g2_a22oi_1 | B2->Y | A1=1,A2=0,B1=1 | fall_transition | +6.52% 11.03 ps at 0.2517 ns, 12.2 fF | +1.63% 3.73 ps at 0.39442 ns, 17.02 fF |

### Cost

Points are arc-state points (both output edges, a coarse and a measured transient each). CPU seconds are GNU time's user plus system seconds of each ngspice deck, as the deck's cache entry recorded them when it ran (so a study read back from the cache states the cost of the runs behind it), summed; the study's decks and the final sweep's are counted apart. The check round alone runs (n1 - 1) n2 + n1 (n2 - 1) + (n1 - 1)(n2 - 1) midpoints on an n1 x n2 grid: 120 on 7 x 7, 2.45 times its 49 points.

| cell | arc-states | final grid points | study points | study / grid | study decks | study CPU s | CPU s a point | sweep CPU s |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| sg13g2_a221oi_1 | 21 | 2478 | 11262 | 4.54 | 293 | 4526.3 | 0.402 | 1196.2 |
| sg13g2_a22oi_1 | 12 | 1230 | 5448 | 4.43 | 137 | 1615.2 | 0.296 | 451.9 |
| all | | 3708 | 16710 | 4.51 | | 6141.5 | 0.368 | 1648.1 |

This run ran 433 of the 433 decks (study and final sweep) and read the other 0 from the cache, where an earlier run of the same deck text left them with their CPU seconds.

### Second simulation

Every grid point was run twice: in the loop (its own deck and window) and in the final sweep (a chain deck). The two must agree within 0.25% at every grid point (an arc past it fails its check). Greatest differences:
- 0.000%, 0.000 ps: rise_delay of sg13g2_a221oi_1 A1 Y state A2=1,B1=0,B2=0,C1=0 at slew 0.0186 ns, load 1 fF
- 0.000%, 0.000 ps: rise_delay of sg13g2_a221oi_1 A1 Y state A2=1,B1=0,B2=0,C1=0 at slew 0.0186 ns, load 1 fF

### Left out

None: every arc's check round passed.
## Run: midpoints 2026-12-24 18:45 UTC

Cells: sg13g2_and2_1 sg13g2_and2_2 sg13g2_and3_1 sg13g2_and3_2 sg13g2_and4_1 sg13g2_and4_2 sg13g2_or2_1 sg13g2_or2_2 sg13g2_or3_1 sg13g2_or3_2 sg13g2_or4_1 sg13g2_or4_2 sg13g2_xor2_1 sg13g2_mux2_2

Command: `alvos midpoints -corner slow_1p08V_125C -cells {sg13g2_and2_1 sg13g2_and2_2 sg13g2_and3_1 sg13g2_and3_2 sg13g2_and4_1 sg13g2_and4_2 sg13g2_or2_1 sg13g2_or2_2 sg13g2_or3_1 sg13g2_or3_2 sg13g2_or4_1 sg13g2_or4_2 sg13g2_xor2_1 sg13g2_mux2_2} -jobs 4 -rounds 6 -ratio 1.2`, run in 41 min 47 s wall on this machine (decks found in the cache are not run again) with ngspice-45. Its lines in grids/slow_1p08V_125C.tsv name this run.

Limits: at most 6 insertion rounds; an interval whose ends lie within a ratio of 1.2 is not split.

### Arcs

| cell | arc | index_1 (ns) count, added | index_2 (pF) count, added | rounds | check |
|---|---|---|---|---:|---|
| sg13g2_and2_1 | A->X | 7:  | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_and2_1 | B->X | 8: 1.7796 | 10: 0.0021994, 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_and2_2 | A->X | 7:  | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_and2_2 | B->X | 9: 0.89963, 1.7796 | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_and3_1 | A->X | 8: 1.7796 | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_and3_1 | B->X | 8: 1.7796 | 10: 0.0021994, 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_and3_1 | C->X | 8: 1.7796 | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_and3_2 | A->X | 11: 0.23941, 0.45943, 0.89963, 1.7796 | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_and3_2 | B->X | 9: 0.89963, 1.7796 | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_and3_2 | C->X | 10: 0.23941, 0.89963, 1.7796 | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_and4_1 | A->X | 9: 0.89963, 1.7796 | 10: 0.0021994, 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_and4_1 | B->X | 8: 1.7796 | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_and4_1 | C->X | 8: 1.7796 | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_and4_1 | D->X | 8: 1.7796 | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_and4_2 | A->X | 7:  | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_and4_2 | B->X | 11: 0.23941, 0.45943, 0.89963, 1.7796 | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_and4_2 | C->X | 10: 0.23941, 0.89963, 1.7796 | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_and4_2 | D->X | 10: 0.23941, 0.89963, 1.7796 | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_or2_1 | A->X | 7:  | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_or2_1 | B->X | 7:  | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_or2_2 | A->X | 7:  | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_or2_2 | B->X | 8: 0.23941 | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_or3_1 | A->X | 7:  | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_or3_1 | B->X | 7:  | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_or3_1 | C->X | 9: 0.23941, 1.7796 | 10: 0.0021994, 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_or3_2 | A->X | 8: 0.23941 | 10: 0.00261554, 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_or3_2 | B->X | 7:  | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_or3_2 | C->X | 7:  | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_or4_1 | A->X | 8: 0.23941 | 10: 0.0021994, 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_or4_1 | B->X | 7:  | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_or4_1 | C->X | 8: 1.7796 | 10: 0.0021994, 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_or4_1 | D->X | 8: 1.7796 | 10: 0.0021994, 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_or4_2 | A->X | 8: 0.23941 | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_or4_2 | B->X | 9: 0.23941, 0.45943 | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_or4_2 | C->X | 8: 0.45943 | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_or4_2 | D->X | 8: 0.45943 | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_xor2_1 | A->X | 9: 0.89963, 1.7796 | 11: 0.0021994, 0.00483736, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_xor2_1 | B->X | 14: 0.042388, 0.06399, 0.2041, 0.23941, 0.45943, 0.89963, 1.7796 | 11: 0.0021994, 0.00483736, 0.00717398, 0.0106393 | 3 | pass |
| sg13g2_mux2_2 | A0->X | 8: 0.23941 | 10: 0.00261554, 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_mux2_2 | A1->X | 8: 0.23941 | 10: 0.00261554, 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_mux2_2 | S->X | 9: 0.89963, 1.7796 | 9: 0.00684105, 0.0178931 | 2 | pass |

### Tables

Worst midpoint error of each table on the kit's grid (first round) and in the check round; the worst is the point furthest past the bar (the smaller of its two ratios to 5% and 2 ps). Errors are table minus ngspice.

| cell | arc | group | table | kit grid | check round |
|---|---|---|---|---|---|
| sg13g2_and2_1 | A->X | default | cell_rise | -4.91% 25.36 ps at 1.8852 ns, 12.2 fF | -2.06% 7.04 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_and2_1 | A->X | default | rise_transition | +4.79% 4.99 ps at 0.6408 ns, 12.2 fF | -2.36% 2.31 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_and2_1 | A->X | default | cell_fall | -4.92% 23.51 ps at 1.8852 ns, 12.2 fF | -2.17% 9.03 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_and2_1 | A->X | default | fall_transition | +3.35% 2.96 ps at 0.6408 ns, 12.2 fF | -2.20% 1.98 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_and2_1 | B->X | default | cell_rise | -4.40% 23.83 ps at 1.8852 ns, 12.2 fF | -1.62% 5.93 ps at 0.9519 ns, 3.5184 fF |
| sg13g2_and2_1 | B->X | default | rise_transition | +2.90% 2.97 ps at 0.6408 ns, 12.2 fF | +1.02% 1.37 ps at 0.9519 ns, 17.02 fF |
| sg13g2_and2_1 | B->X | default | cell_fall | -4.42% 23.21 ps at 1.8852 ns, 12.2 fF | -1.75% 6.26 ps at 0.9519 ns, 3.5184 fF |
| sg13g2_and2_1 | B->X | default | fall_transition | +3.15% 2.74 ps at 0.6408 ns, 12.2 fF | -1.24% 0.68 ps at 0.9519 ns, 1.5997 fF |
| sg13g2_and2_2 | A->X | default | cell_rise | -5.55% 33.60 ps at 1.8852 ns, 23.9 fF | -2.06% 8.03 ps at 0.9519 ns, 3.9205 fF |
| sg13g2_and2_2 | A->X | default | rise_transition | +3.65% 4.00 ps at 0.6408 ns, 23.9 fF | -2.14% 1.63 ps at 0.9519 ns, 3.9205 fF |
| sg13g2_and2_2 | A->X | default | cell_fall | -5.42% 30.73 ps at 1.8852 ns, 23.9 fF | -2.15% 7.96 ps at 0.9519 ns, 3.9205 fF |
| sg13g2_and2_2 | A->X | default | fall_transition | -3.22% 4.96 ps at 2.5074 ns, 23.9 fF | -2.12% 2.10 ps at 1.8852 ns, 3.9205 fF |
| sg13g2_and2_2 | B->X | default | cell_rise | -4.94% 30.66 ps at 1.8852 ns, 23.9 fF | -1.71% 5.13 ps at 0.4851 ns, 3.9205 fF |
| sg13g2_and2_2 | B->X | default | rise_transition | -3.21% 5.11 ps at 2.5074 ns, 23.9 fF | +1.63% 0.81 ps at 0.2517 ns, 6.8411 fF |
| sg13g2_and2_2 | B->X | default | cell_fall | -5.05% 30.68 ps at 1.8852 ns, 23.9 fF | -1.97% 5.78 ps at 0.4851 ns, 3.9205 fF |
| sg13g2_and2_2 | B->X | default | fall_transition | -2.86% 4.21 ps at 2.5074 ns, 23.9 fF | +2.11% 0.89 ps at 0.2517 ns, 6.8411 fF |
| sg13g2_and3_1 | A->X | default | cell_rise | -4.71% 28.14 ps at 1.8852 ns, 12.2 fF | -1.94% 7.74 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_and3_1 | A->X | default | rise_transition | -2.91% 4.74 ps at 2.5074 ns, 12.2 fF | -1.72% 1.34 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_and3_1 | A->X | default | cell_fall | -5.02% 25.29 ps at 1.8852 ns, 12.2 fF | -2.16% 7.32 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_and3_1 | A->X | default | fall_transition | -2.83% 3.97 ps at 2.5074 ns, 12.2 fF | -1.75% 1.13 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_and3_1 | B->X | default | cell_rise | -4.27% 26.76 ps at 1.8852 ns, 12.2 fF | -1.50% 6.85 ps at 0.9519 ns, 7.7383 fF |
| sg13g2_and3_1 | B->X | default | rise_transition | -3.48% 5.53 ps at 2.5074 ns, 12.2 fF | +2.25% 0.88 ps at 0.2517 ns, 1 fF |
| sg13g2_and3_1 | B->X | default | cell_fall | -4.56% 25.02 ps at 1.8852 ns, 12.2 fF | -1.78% 7.11 ps at 0.9519 ns, 7.7383 fF |
| sg13g2_and3_1 | B->X | default | fall_transition | +2.58% 2.28 ps at 0.6408 ns, 12.2 fF | -1.26% 0.70 ps at 0.9519 ns, 1.5997 fF |
| sg13g2_and3_1 | C->X | default | cell_rise | -4.16% 25.89 ps at 1.8852 ns, 12.2 fF | -1.77% 7.49 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_and3_1 | C->X | default | rise_transition | -3.68% 5.69 ps at 2.5074 ns, 12.2 fF | +1.87% 0.73 ps at 0.2517 ns, 1 fF |
| sg13g2_and3_1 | C->X | default | cell_fall | -4.27% 25.03 ps at 1.8852 ns, 12.2 fF | -2.06% 8.15 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_and3_1 | C->X | default | fall_transition | +2.48% 2.18 ps at 0.6408 ns, 12.2 fF | -1.48% 1.32 ps at 2.1435 ns, 2.9187 fF |
| sg13g2_and3_2 | A->X | default | cell_rise | -5.31% 36.59 ps at 1.8852 ns, 23.9 fF | -1.00% 7.52 ps at 2.1435 ns, 32.347 fF |
| sg13g2_and3_2 | A->X | default | rise_transition | -4.36% 8.01 ps at 2.5074 ns, 23.9 fF | -1.37% 1.22 ps at 1.0813 ns, 3.9205 fF |
| sg13g2_and3_2 | A->X | default | cell_fall | -5.50% 32.35 ps at 1.8852 ns, 23.9 fF | -1.04% 6.67 ps at 2.1435 ns, 32.347 fF |
| sg13g2_and3_2 | A->X | default | fall_transition | -3.93% 6.13 ps at 2.5074 ns, 23.9 fF | -1.41% 1.04 ps at 1.0813 ns, 3.9205 fF |
| sg13g2_and3_2 | B->X | default | cell_rise | -4.82% 12.60 ps at 0.0186 ns, 23.9 fF | -1.50% 5.36 ps at 0.4851 ns, 3.9205 fF |
| sg13g2_and3_2 | B->X | default | rise_transition | -4.23% 7.33 ps at 2.5074 ns, 23.9 fF | +1.86% 0.80 ps at 0.2517 ns, 1 fF |
| sg13g2_and3_2 | B->X | default | cell_fall | -5.15% 32.28 ps at 1.8852 ns, 23.9 fF | -1.97% 5.97 ps at 0.4851 ns, 3.9205 fF |
| sg13g2_and3_2 | B->X | default | fall_transition | -3.56% 5.35 ps at 2.5074 ns, 23.9 fF | +2.37% 1.02 ps at 0.2517 ns, 6.8411 fF |
| sg13g2_and3_2 | C->X | default | cell_rise | -4.68% 12.60 ps at 0.0186 ns, 23.9 fF | -1.35% 4.85 ps at 0.4851 ns, 3.9205 fF |
| sg13g2_and3_2 | C->X | default | rise_transition | -4.08% 6.77 ps at 2.5074 ns, 23.9 fF | -1.09% 0.85 ps at 1.263 ns, 3.9205 fF |
| sg13g2_and3_2 | C->X | default | cell_fall | -4.89% 32.26 ps at 1.8852 ns, 23.9 fF | -1.93% 6.10 ps at 0.4851 ns, 3.9205 fF |
| sg13g2_and3_2 | C->X | default | fall_transition | -3.29% 4.82 ps at 2.5074 ns, 23.9 fF | -1.43% 1.18 ps at 1.5213 ns, 3.9205 fF |
| sg13g2_and4_1 | A->X | default | cell_rise | -4.55% 30.76 ps at 1.8852 ns, 12.2 fF | -1.24% 4.77 ps at 0.4851 ns, 7.7383 fF |
| sg13g2_and4_1 | A->X | default | rise_transition | -3.76% 6.52 ps at 2.5074 ns, 12.2 fF | +1.99% 0.97 ps at 0.2517 ns, 1 fF |
| sg13g2_and4_1 | A->X | default | cell_fall | -5.09% 26.85 ps at 1.8852 ns, 12.2 fF | -1.60% 4.37 ps at 0.4851 ns, 3.5184 fF |
| sg13g2_and4_1 | A->X | default | fall_transition | -3.46% 4.95 ps at 2.5074 ns, 12.2 fF | +0.96% 0.97 ps at 0.2517 ns, 17.02 fF |
| sg13g2_and4_1 | B->X | default | cell_rise | -4.13% 29.41 ps at 1.8852 ns, 12.2 fF | -1.70% 8.23 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_and4_1 | B->X | default | rise_transition | -4.29% 7.31 ps at 2.5074 ns, 12.2 fF | -1.73% 1.94 ps at 2.1435 ns, 2.9187 fF |
| sg13g2_and4_1 | B->X | default | cell_fall | -4.66% 26.60 ps at 1.8852 ns, 12.2 fF | -2.12% 8.20 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_and4_1 | B->X | default | fall_transition | -2.89% 3.95 ps at 2.5074 ns, 12.2 fF | -1.74% 1.09 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_and4_1 | C->X | default | cell_rise | -4.03% 28.72 ps at 1.8852 ns, 12.2 fF | -1.59% 7.84 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_and4_1 | C->X | default | rise_transition | -4.53% 7.57 ps at 2.5074 ns, 12.2 fF | -1.63% 1.72 ps at 2.1435 ns, 2.9187 fF |
| sg13g2_and4_1 | C->X | default | cell_fall | -4.38% 26.59 ps at 1.8852 ns, 12.2 fF | -2.08% 8.53 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_and4_1 | C->X | default | fall_transition | -2.49% 3.33 ps at 2.5074 ns, 12.2 fF | +1.68% 0.79 ps at 0.2517 ns, 4.8374 fF |
| sg13g2_and4_1 | D->X | default | cell_rise | -3.86% 27.26 ps at 1.8852 ns, 12.2 fF | -1.45% 7.20 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_and4_1 | D->X | default | rise_transition | -4.31% 6.90 ps at 2.5074 ns, 12.2 fF | -1.38% 1.45 ps at 2.5074 ns, 2.9187 fF |
| sg13g2_and4_1 | D->X | default | cell_fall | -4.20% 26.71 ps at 1.8852 ns, 12.2 fF | -2.05% 8.76 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_and4_1 | D->X | default | fall_transition | -2.25% 2.96 ps at 2.5074 ns, 12.2 fF | +2.75% 0.82 ps at 0.2517 ns, 1 fF |
| sg13g2_and4_2 | A->X | default | cell_rise | -5.52% 17.07 ps at 0.0186 ns, 23.9 fF | -1.83% 14.67 ps at 1.8852 ns, 32.347 fF |
| sg13g2_and4_2 | A->X | default | rise_transition | -4.98% 9.78 ps at 2.5074 ns, 23.9 fF | -1.96% 2.44 ps at 1.8852 ns, 3.9205 fF |
| sg13g2_and4_2 | A->X | default | cell_fall | -5.56% 33.81 ps at 1.8852 ns, 23.9 fF | -2.18% 11.45 ps at 1.8852 ns, 3.9205 fF |
| sg13g2_and4_2 | A->X | default | fall_transition | -4.54% 7.19 ps at 2.5074 ns, 23.9 fF | -2.35% 2.35 ps at 1.8852 ns, 3.9205 fF |
| sg13g2_and4_2 | B->X | default | cell_rise | -5.09% 17.06 ps at 0.0186 ns, 23.9 fF | -0.88% 7.68 ps at 2.1435 ns, 32.347 fF |
| sg13g2_and4_2 | B->X | default | rise_transition | -4.99% 9.36 ps at 2.5074 ns, 23.9 fF | -1.26% 0.92 ps at 0.55012 ns, 3.9205 fF |
| sg13g2_and4_2 | B->X | default | cell_fall | -5.22% 33.74 ps at 1.8852 ns, 23.9 fF | -1.00% 7.00 ps at 2.1435 ns, 32.347 fF |
| sg13g2_and4_2 | B->X | default | fall_transition | -4.22% 6.44 ps at 2.5074 ns, 23.9 fF | -1.52% 1.30 ps at 1.5213 ns, 3.9205 fF |
| sg13g2_and4_2 | C->X | default | cell_rise | -4.87% 17.06 ps at 0.0186 ns, 23.9 fF | -1.18% 4.98 ps at 0.4851 ns, 3.9205 fF |
| sg13g2_and4_2 | C->X | default | rise_transition | -5.03% 9.12 ps at 2.5074 ns, 23.9 fF | -1.25% 0.83 ps at 0.0576 ns, 3.9205 fF |
| sg13g2_and4_2 | C->X | default | cell_fall | -4.97% 33.69 ps at 1.8852 ns, 23.9 fF | -1.93% 6.26 ps at 0.4851 ns, 3.9205 fF |
| sg13g2_and4_2 | C->X | default | fall_transition | -3.94% 5.88 ps at 2.5074 ns, 23.9 fF | -1.50% 1.25 ps at 1.5213 ns, 3.9205 fF |
| sg13g2_and4_2 | D->X | default | cell_rise | -4.77% 17.06 ps at 0.0186 ns, 23.9 fF | -1.14% 4.90 ps at 0.4851 ns, 3.9205 fF |
| sg13g2_and4_2 | D->X | default | rise_transition | -4.86% 8.40 ps at 2.5074 ns, 23.9 fF | -1.25% 0.83 ps at 0.0576 ns, 3.9205 fF |
| sg13g2_and4_2 | D->X | default | cell_fall | -4.80% 33.74 ps at 1.8852 ns, 23.9 fF | -1.90% 6.36 ps at 0.4851 ns, 3.9205 fF |
| sg13g2_and4_2 | D->X | default | fall_transition | -3.70% 5.44 ps at 2.5074 ns, 23.9 fF | -1.49% 1.22 ps at 1.5213 ns, 3.9205 fF |
| sg13g2_or2_1 | A->X | default | cell_rise | -4.39% 24.16 ps at 1.8852 ns, 12.2 fF | -2.12% 10.29 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_or2_1 | A->X | default | rise_transition | +5.58% 5.47 ps at 0.6408 ns, 12.2 fF | -2.34% 2.08 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_or2_1 | A->X | default | cell_fall | -4.34% 23.82 ps at 1.8852 ns, 12.2 fF | -1.90% 7.24 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_or2_1 | A->X | default | fall_transition | -3.28% 4.74 ps at 2.5074 ns, 12.2 fF | -2.20% 2.01 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_or2_1 | B->X | default | cell_rise | -5.04% 25.03 ps at 1.8852 ns, 12.2 fF | -2.20% 9.45 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_or2_1 | B->X | default | rise_transition | +5.82% 5.77 ps at 0.6408 ns, 12.2 fF | -2.42% 2.31 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_or2_1 | B->X | default | cell_fall | -4.60% 25.10 ps at 1.8852 ns, 12.2 fF | -1.95% 7.32 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_or2_1 | B->X | default | fall_transition | -2.26% 3.37 ps at 2.5074 ns, 12.2 fF | -2.10% 2.12 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_or2_2 | A->X | default | cell_rise | -5.18% 32.44 ps at 1.8852 ns, 23.9 fF | -2.12% 8.43 ps at 0.9519 ns, 3.9205 fF |
| sg13g2_or2_2 | A->X | default | rise_transition | +5.37% 5.15 ps at 0.4851 ns, 23.9 fF | -2.27% 2.21 ps at 1.8852 ns, 3.9205 fF |
| sg13g2_or2_2 | A->X | default | cell_fall | -4.91% 11.90 ps at 0.0186 ns, 23.9 fF | -1.82% 7.96 ps at 0.9519 ns, 3.9205 fF |
| sg13g2_or2_2 | A->X | default | fall_transition | -3.58% 5.74 ps at 2.5074 ns, 23.9 fF | +2.37% 0.99 ps at 0.2517 ns, 1 fF |
| sg13g2_or2_2 | B->X | default | cell_rise | -5.66% 32.88 ps at 1.8852 ns, 23.9 fF | -2.17% 7.98 ps at 0.9519 ns, 3.9205 fF |
| sg13g2_or2_2 | B->X | default | rise_transition | +5.45% 5.27 ps at 0.4851 ns, 23.9 fF | -2.19% 1.54 ps at 0.9519 ns, 3.9205 fF |
| sg13g2_or2_2 | B->X | default | cell_fall | -5.15% 11.92 ps at 0.0186 ns, 23.9 fF | -1.95% 8.61 ps at 0.9519 ns, 3.9205 fF |
| sg13g2_or2_2 | B->X | default | fall_transition | +3.75% 1.57 ps at 0.2517 ns, 1 fF | -1.90% 2.20 ps at 1.8852 ns, 3.9205 fF |
| sg13g2_or3_1 | A->X | default | cell_rise | -4.01% 25.35 ps at 1.8852 ns, 12.2 fF | -2.03% 11.52 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_or3_1 | A->X | default | rise_transition | +5.03% 4.96 ps at 0.6408 ns, 12.2 fF | -2.42% 2.09 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_or3_1 | A->X | default | cell_fall | -4.31% 26.05 ps at 1.8852 ns, 12.2 fF | -1.91% 10.18 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_or3_1 | A->X | default | fall_transition | -4.81% 7.30 ps at 2.5074 ns, 12.2 fF | -1.56% 1.43 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_or3_1 | B->X | default | cell_rise | -4.33% 25.49 ps at 1.8852 ns, 12.2 fF | -2.08% 10.90 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_or3_1 | B->X | default | rise_transition | +5.23% 5.15 ps at 0.6408 ns, 12.2 fF | -2.46% 2.18 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_or3_1 | B->X | default | cell_fall | -4.31% 26.57 ps at 1.8852 ns, 12.2 fF | -1.79% 7.87 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_or3_1 | B->X | default | fall_transition | -4.46% 7.03 ps at 2.5074 ns, 12.2 fF | -2.32% 2.34 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_or3_1 | C->X | default | cell_rise | -4.96% 26.31 ps at 1.8852 ns, 12.2 fF | -1.73% 6.03 ps at 0.9519 ns, 3.5184 fF |
| sg13g2_or3_1 | C->X | default | rise_transition | +5.38% 5.37 ps at 0.6408 ns, 12.2 fF | +1.41% 1.87 ps at 0.9519 ns, 17.02 fF |
| sg13g2_or3_1 | C->X | default | cell_fall | -4.56% 27.00 ps at 1.8852 ns, 12.2 fF | -1.52% 6.36 ps at 0.9519 ns, 3.5184 fF |
| sg13g2_or3_1 | C->X | default | fall_transition | -3.03% 4.75 ps at 2.5074 ns, 12.2 fF | -1.08% 1.09 ps at 0.4851 ns, 10.639 fF |
| sg13g2_or3_2 | A->X | default | cell_rise | -4.79% 33.37 ps at 1.8852 ns, 23.9 fF | -1.96% 12.87 ps at 1.8852 ns, 12.367 fF |
| sg13g2_or3_2 | A->X | default | rise_transition | +4.96% 4.78 ps at 0.4851 ns, 23.9 fF | -1.84% 1.76 ps at 1.8852 ns, 4.7283 fF |
| sg13g2_or3_2 | A->X | default | cell_fall | -4.79% 15.70 ps at 0.0186 ns, 23.9 fF | -1.76% 12.64 ps at 1.8852 ns, 32.347 fF |
| sg13g2_or3_2 | A->X | default | fall_transition | -4.95% 8.21 ps at 2.5074 ns, 23.9 fF | +1.06% 1.08 ps at 0.4851 ns, 17.893 fF |
| sg13g2_or3_2 | B->X | default | cell_rise | -5.10% 33.55 ps at 1.8852 ns, 23.9 fF | -2.08% 8.70 ps at 0.9519 ns, 3.9205 fF |
| sg13g2_or3_2 | B->X | default | rise_transition | +5.01% 4.82 ps at 0.4851 ns, 23.9 fF | -2.40% 2.31 ps at 1.8852 ns, 3.9205 fF |
| sg13g2_or3_2 | B->X | default | cell_fall | -4.93% 15.70 ps at 0.0186 ns, 23.9 fF | -1.74% 12.93 ps at 1.8852 ns, 32.347 fF |
| sg13g2_or3_2 | B->X | default | fall_transition | -4.64% 8.12 ps at 2.5074 ns, 23.9 fF | -1.77% 1.95 ps at 1.8852 ns, 3.9205 fF |
| sg13g2_or3_2 | C->X | default | cell_rise | -5.59% 33.99 ps at 1.8852 ns, 23.9 fF | -2.14% 8.21 ps at 0.9519 ns, 3.9205 fF |
| sg13g2_or3_2 | C->X | default | rise_transition | +5.00% 4.85 ps at 0.4851 ns, 23.9 fF | -2.33% 1.63 ps at 0.9519 ns, 3.9205 fF |
| sg13g2_or3_2 | C->X | default | cell_fall | -5.40% 15.73 ps at 0.0186 ns, 23.9 fF | -1.87% 13.67 ps at 1.8852 ns, 32.347 fF |
| sg13g2_or3_2 | C->X | default | fall_transition | -3.92% 4.47 ps at 0.174 ns, 23.9 fF | -1.89% 2.30 ps at 1.8852 ns, 3.9205 fF |
| sg13g2_or4_1 | A->X | default | cell_rise | -3.97% 26.94 ps at 1.8852 ns, 12.2 fF | -1.83% 11.91 ps at 1.8852 ns, 7.7383 fF |
| sg13g2_or4_1 | A->X | default | rise_transition | +4.66% 4.66 ps at 0.6408 ns, 12.2 fF | -1.67% 1.34 ps at 1.8852 ns, 1.5997 fF |
| sg13g2_or4_1 | A->X | default | cell_fall | -3.87% 27.60 ps at 1.8852 ns, 12.2 fF | -1.51% 10.25 ps at 1.8852 ns, 7.7383 fF |
| sg13g2_or4_1 | A->X | default | fall_transition | -5.48% 8.80 ps at 2.5074 ns, 12.2 fF | +1.34% 1.10 ps at 0.4851 ns, 4.8374 fF |
| sg13g2_or4_1 | B->X | default | cell_rise | -4.15% 26.85 ps at 1.8852 ns, 12.2 fF | -2.09% 12.11 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_or4_1 | B->X | default | rise_transition | +4.84% 4.80 ps at 0.6408 ns, 12.2 fF | -2.49% 2.20 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_or4_1 | B->X | default | cell_fall | -4.03% 29.15 ps at 1.8852 ns, 12.2 fF | -1.69% 10.87 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_or4_1 | B->X | default | fall_transition | -5.49% 9.32 ps at 2.5074 ns, 12.2 fF | -1.55% 1.63 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_or4_1 | C->X | default | cell_rise | -4.47% 27.02 ps at 1.8852 ns, 12.2 fF | -1.73% 6.91 ps at 0.9519 ns, 3.5184 fF |
| sg13g2_or4_1 | C->X | default | rise_transition | +4.99% 4.95 ps at 0.6408 ns, 12.2 fF | +1.36% 0.57 ps at 0.2517 ns, 3.5184 fF |
| sg13g2_or4_1 | C->X | default | cell_fall | -4.06% 29.20 ps at 1.8852 ns, 12.2 fF | -1.31% 7.31 ps at 0.9519 ns, 7.7383 fF |
| sg13g2_or4_1 | C->X | default | fall_transition | -5.00% 8.65 ps at 2.5074 ns, 12.2 fF | +1.19% 1.36 ps at 0.4851 ns, 10.639 fF |
| sg13g2_or4_1 | D->X | default | cell_rise | -5.07% 27.76 ps at 1.8852 ns, 12.2 fF | -1.77% 6.88 ps at 0.9519 ns, 7.7383 fF |
| sg13g2_or4_1 | D->X | default | rise_transition | +5.07% 5.09 ps at 0.6408 ns, 12.2 fF | -1.43% 0.88 ps at 0.9519 ns, 1.5997 fF |
| sg13g2_or4_1 | D->X | default | cell_fall | -4.55% 13.87 ps at 0.0186 ns, 12.2 fF | -1.43% 6.93 ps at 0.9519 ns, 3.5184 fF |
| sg13g2_or4_1 | D->X | default | fall_transition | -4.19% 4.99 ps at 0.3294 ns, 12.2 fF | -0.79% 0.62 ps at 0.4851 ns, 3.5184 fF |
| sg13g2_or4_2 | A->X | default | cell_rise | -4.70% 34.69 ps at 1.8852 ns, 23.9 fF | -2.03% 9.47 ps at 0.9519 ns, 3.9205 fF |
| sg13g2_or4_2 | A->X | default | rise_transition | +4.73% 4.60 ps at 0.4851 ns, 23.9 fF | -2.42% 2.26 ps at 1.8852 ns, 3.9205 fF |
| sg13g2_or4_2 | A->X | default | cell_fall | -4.49% 20.17 ps at 0.0186 ns, 23.9 fF | -1.55% 12.91 ps at 1.8852 ns, 32.347 fF |
| sg13g2_or4_2 | A->X | default | fall_transition | -5.72% 10.17 ps at 2.5074 ns, 23.9 fF | +2.01% 1.38 ps at 0.4851 ns, 1 fF |
| sg13g2_or4_2 | B->X | default | cell_rise | -4.89% 34.68 ps at 1.8852 ns, 23.9 fF | -2.06% 9.25 ps at 0.9519 ns, 3.9205 fF |
| sg13g2_or4_2 | B->X | default | rise_transition | +4.76% 4.60 ps at 0.4851 ns, 23.9 fF | -2.49% 2.35 ps at 1.8852 ns, 3.9205 fF |
| sg13g2_or4_2 | B->X | default | cell_fall | -4.57% 20.18 ps at 0.0186 ns, 23.9 fF | -1.62% 13.76 ps at 1.8852 ns, 32.347 fF |
| sg13g2_or4_2 | B->X | default | fall_transition | -5.57% 10.45 ps at 2.5074 ns, 23.9 fF | -1.18% 0.95 ps at 0.174 ns, 3.9205 fF |
| sg13g2_or4_2 | C->X | default | cell_rise | -5.19% 34.88 ps at 1.8852 ns, 23.9 fF | -2.10% 8.97 ps at 0.9519 ns, 3.9205 fF |
| sg13g2_or4_2 | C->X | default | rise_transition | +4.74% 4.57 ps at 0.4851 ns, 23.9 fF | -2.48% 2.40 ps at 1.8852 ns, 3.9205 fF |
| sg13g2_or4_2 | C->X | default | cell_fall | -4.84% 20.18 ps at 0.0186 ns, 23.9 fF | -1.62% 13.91 ps at 1.8852 ns, 32.347 fF |
| sg13g2_or4_2 | C->X | default | fall_transition | -5.33% 7.32 ps at 0.3294 ns, 23.9 fF | -1.52% 1.88 ps at 1.8852 ns, 3.9205 fF |
| sg13g2_or4_2 | D->X | default | cell_rise | -5.67% 35.30 ps at 1.8852 ns, 23.9 fF | -2.16% 8.52 ps at 0.9519 ns, 3.9205 fF |
| sg13g2_or4_2 | D->X | default | rise_transition | +4.78% 4.42 ps at 0.3294 ns, 23.9 fF | -2.39% 1.67 ps at 0.9519 ns, 3.9205 fF |
| sg13g2_or4_2 | D->X | default | cell_fall | -5.44% 20.21 ps at 0.0186 ns, 23.9 fF | -1.78% 14.82 ps at 1.8852 ns, 32.347 fF |
| sg13g2_or4_2 | D->X | default | fall_transition | -5.40% 7.42 ps at 0.3294 ns, 23.9 fF | -1.77% 2.36 ps at 1.8852 ns, 3.9205 fF |
| sg13g2_xor2_1 | A->X | default | cell_rise | +5.82% 41.13 ps at 2.5074 ns, 12.2 fF | +2.13% 15.26 ps at 2.5074 ns, 13.209 fF |
| sg13g2_xor2_1 | A->X | default | rise_transition | -5.91% 26.12 ps at 1.8852 ns, 12.2 fF | +1.46% 0.91 ps at 0.1353 ns, 1 fF |
| sg13g2_xor2_1 | A->X | default | cell_fall | -4.39% 31.61 ps at 2.5074 ns, 12.2 fF | +2.48% 9.53 ps at 0.89963 ns, 7.7383 fF |
| sg13g2_xor2_1 | A->X | default | fall_transition | -6.86% 27.42 ps at 1.8852 ns, 12.2 fF | +1.67% 1.97 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_xor2_1 | A->X | B=0 | cell_rise | -2.40% 15.11 ps at 1.8852 ns, 12.2 fF | -1.26% 3.52 ps at 0.4851 ns, 1 fF |
| sg13g2_xor2_1 | A->X | B=0 | rise_transition | +5.38% 10.86 ps at 1.8852 ns, 12.2 fF | +0.90% 1.34 ps at 1.5213 ns, 7.7383 fF |
| sg13g2_xor2_1 | A->X | B=0 | cell_fall | -4.22% 21.56 ps at 1.8852 ns, 12.2 fF | -1.31% 4.10 ps at 0.4851 ns, 7.7383 fF |
| sg13g2_xor2_1 | A->X | B=0 | fall_transition | -2.41% 3.46 ps at 2.5074 ns, 12.2 fF | +1.25% 0.68 ps at 0.2517 ns, 4.8374 fF |
| sg13g2_xor2_1 | A->X | B=1 | cell_rise | -8.65% 53.59 ps at 1.8852 ns, 12.2 fF | -1.61% 4.94 ps at 0.4851 ns, 7.7383 fF |
| sg13g2_xor2_1 | A->X | B=1 | rise_transition | -5.91% 26.12 ps at 1.8852 ns, 12.2 fF | +1.46% 0.91 ps at 0.1353 ns, 1 fF |
| sg13g2_xor2_1 | A->X | B=1 | cell_fall | -7.88% 49.52 ps at 1.8852 ns, 12.2 fF | -1.70% 4.83 ps at 0.4851 ns, 7.7383 fF |
| sg13g2_xor2_1 | A->X | B=1 | fall_transition | -6.86% 27.42 ps at 1.8852 ns, 12.2 fF | +1.67% 1.97 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_xor2_1 | B->X | default | cell_rise | +7.15% 46.53 ps at 2.5074 ns, 12.2 fF | -1.03% 9.71 ps at 2.1435 ns, 31.2 fF |
| sg13g2_xor2_1 | B->X | default | rise_transition | -5.70% 24.80 ps at 1.8852 ns, 12.2 fF | +2.18% 3.01 ps at 0.2844 ns, 7.174 fF |
| sg13g2_xor2_1 | B->X | default | cell_fall | +3.26% 10.43 ps at 0.4851 ns, 12.2 fF | +2.07% 6.28 ps at 0.3294 ns, 17.02 fF |
| sg13g2_xor2_1 | B->X | default | fall_transition | -8.85% 41.04 ps at 1.8852 ns, 12.2 fF | +1.79% 1.09 ps at 0.1353 ns, 1.5997 fF |
| sg13g2_xor2_1 | B->X | A=0 | cell_rise | -2.53% 14.54 ps at 1.8852 ns, 12.2 fF | -0.52% 2.70 ps at 2.1435 ns, 3.5184 fF |
| sg13g2_xor2_1 | B->X | A=0 | rise_transition | +4.70% 9.79 ps at 1.8852 ns, 12.2 fF | +1.03% 2.78 ps at 2.5074 ns, 17.02 fF |
| sg13g2_xor2_1 | B->X | A=0 | cell_fall | -4.40% 22.03 ps at 1.8852 ns, 12.2 fF | -0.74% 4.05 ps at 2.1435 ns, 17.02 fF |
| sg13g2_xor2_1 | B->X | A=0 | fall_transition | +2.34% 2.33 ps at 0.6408 ns, 12.2 fF | +0.75% 0.97 ps at 1.0813 ns, 17.02 fF |
| sg13g2_xor2_1 | B->X | A=1 | cell_rise | -10.85% 63.33 ps at 1.8852 ns, 12.2 fF | -1.85% 13.18 ps at 2.1435 ns, 17.02 fF |
| sg13g2_xor2_1 | B->X | A=1 | rise_transition | -5.70% 24.80 ps at 1.8852 ns, 12.2 fF | +1.59% 0.82 ps at 0.1353 ns, 1 fF |
| sg13g2_xor2_1 | B->X | A=1 | cell_fall | -8.27% 36.80 ps at 0.9519 ns, 12.2 fF | -1.58% 9.96 ps at 1.5213 ns, 17.02 fF |
| sg13g2_xor2_1 | B->X | A=1 | fall_transition | -8.85% 41.04 ps at 1.8852 ns, 12.2 fF | +1.79% 1.09 ps at 0.1353 ns, 1.5997 fF |
| sg13g2_mux2_2 | A0->X | default | cell_rise | -5.34% 34.28 ps at 1.8852 ns, 23.9 fF | -2.00% 12.03 ps at 1.8852 ns, 12.367 fF |
| sg13g2_mux2_2 | A0->X | default | rise_transition | -4.92% 9.26 ps at 2.5074 ns, 23.9 fF | -2.22% 3.27 ps at 1.8852 ns, 12.367 fF |
| sg13g2_mux2_2 | A0->X | default | cell_fall | -4.45% 11.39 ps at 0.0186 ns, 23.9 fF | -1.82% 12.20 ps at 1.8852 ns, 12.367 fF |
| sg13g2_mux2_2 | A0->X | default | fall_transition | -5.34% 9.17 ps at 1.8852 ns, 23.9 fF | -2.14% 3.32 ps at 1.8852 ns, 12.367 fF |
| sg13g2_mux2_2 | A1->X | default | cell_rise | -5.34% 34.28 ps at 1.8852 ns, 23.9 fF | -2.00% 12.03 ps at 1.8852 ns, 12.367 fF |
| sg13g2_mux2_2 | A1->X | default | rise_transition | -4.92% 9.27 ps at 2.5074 ns, 23.9 fF | -2.22% 3.27 ps at 1.8852 ns, 12.367 fF |
| sg13g2_mux2_2 | A1->X | default | cell_fall | -4.40% 11.25 ps at 0.0186 ns, 23.9 fF | -1.82% 12.20 ps at 1.8852 ns, 12.367 fF |
| sg13g2_mux2_2 | A1->X | default | fall_transition | -5.33% 9.15 ps at 1.8852 ns, 23.9 fF | -2.14% 3.32 ps at 1.8852 ns, 12.367 fF |
| sg13g2_mux2_2 | S->X | default | cell_rise | -4.72% 30.93 ps at 1.8852 ns, 23.9 fF | -1.29% 4.44 ps at 0.4851 ns, 3.9205 fF |
| sg13g2_mux2_2 | S->X | default | rise_transition | -3.06% 4.58 ps at 2.5074 ns, 23.9 fF | +2.48% 0.80 ps at 0.2517 ns, 1 fF |
| sg13g2_mux2_2 | S->X | default | cell_fall | -4.40% 30.35 ps at 1.8852 ns, 23.9 fF | -1.16% 4.57 ps at 0.4851 ns, 3.9205 fF |
| sg13g2_mux2_2 | S->X | default | fall_transition | -4.22% 6.33 ps at 2.5074 ns, 23.9 fF | -1.36% 1.31 ps at 2.1435 ns, 3.9205 fF |
| sg13g2_mux2_2 | S->X | A0=0,A1=1 | cell_rise | -4.72% 30.93 ps at 1.8852 ns, 23.9 fF | -1.62% 5.15 ps at 0.4851 ns, 3.9205 fF |
| sg13g2_mux2_2 | S->X | A0=0,A1=1 | rise_transition | -3.06% 4.58 ps at 2.5074 ns, 23.9 fF | +2.25% 0.73 ps at 0.2517 ns, 1 fF |
| sg13g2_mux2_2 | S->X | A0=0,A1=1 | cell_fall | -4.77% 13.32 ps at 0.0576 ns, 23.9 fF | -1.46% 5.26 ps at 0.4851 ns, 3.9205 fF |
| sg13g2_mux2_2 | S->X | A0=0,A1=1 | fall_transition | -4.22% 6.33 ps at 2.5074 ns, 23.9 fF | -1.36% 1.31 ps at 2.1435 ns, 3.9205 fF |
| sg13g2_mux2_2 | S->X | A0=1,A1=0 | cell_rise | -3.21% 8.21 ps at 0.0186 ns, 23.9 fF | -1.29% 4.44 ps at 0.4851 ns, 3.9205 fF |
| sg13g2_mux2_2 | S->X | A0=1,A1=0 | rise_transition | +1.54% 1.53 ps at 2.5074 ns, 23.9 fF | -0.72% 0.32 ps at 2.5074 ns, 3.9205 fF |
| sg13g2_mux2_2 | S->X | A0=1,A1=0 | cell_fall | -4.11% 12.53 ps at 0.0186 ns, 23.9 fF | -1.16% 4.57 ps at 0.4851 ns, 3.9205 fF |
| sg13g2_mux2_2 | S->X | A0=1,A1=0 | fall_transition | -2.47% 2.41 ps at 0.4851 ns, 23.9 fF | -1.25% 0.62 ps at 0.4851 ns, 3.9205 fF |

### Cost

Points are arc-state points (both output edges, a coarse and a measured transient each). CPU seconds are GNU time's user plus system seconds of each ngspice deck, as the deck's cache entry recorded them when it ran (so a study read back from the cache states the cost of the runs behind it), summed; the study's decks and the final sweep's are counted apart. The check round alone runs (n1 - 1) n2 + n1 (n2 - 1) + (n1 - 1)(n2 - 1) midpoints on an n1 x n2 grid: 120 on 7 x 7, 2.45 times its 49 points.

| cell | arc-states | final grid points | study points | study / grid | study decks | study CPU s | CPU s a point | sweep CPU s |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| sg13g2_and2_1 | 2 | 143 | 584 | 4.08 | 16 | 120.8 | 0.207 | 38.8 |
| sg13g2_and2_2 | 2 | 144 | 590 | 4.10 | 16 | 120.5 | 0.204 | 43.1 |
| sg13g2_and3_1 | 3 | 224 | 927 | 4.14 | 25 | 261.5 | 0.282 | 75.9 |
| sg13g2_and3_2 | 3 | 270 | 1173 | 4.34 | 31 | 304.2 | 0.259 | 99.8 |
| sg13g2_and4_1 | 4 | 306 | 1273 | 4.16 | 34 | 410.3 | 0.322 | 135.4 |
| sg13g2_and4_2 | 4 | 342 | 1468 | 4.29 | 42 | 493.1 | 0.336 | 158.0 |
| sg13g2_or2_1 | 2 | 126 | 494 | 3.92 | 14 | 95.7 | 0.194 | 36.1 |
| sg13g2_or2_2 | 2 | 135 | 542 | 4.01 | 15 | 104.4 | 0.193 | 34.2 |
| sg13g2_or3_1 | 3 | 216 | 885 | 4.10 | 23 | 228.7 | 0.258 | 77.0 |
| sg13g2_or3_2 | 3 | 206 | 831 | 4.03 | 23 | 219.2 | 0.264 | 78.1 |
| sg13g2_or4_1 | 4 | 303 | 1258 | 4.15 | 35 | 397.1 | 0.316 | 132.0 |
| sg13g2_or4_2 | 4 | 297 | 1228 | 4.13 | 35 | 403.2 | 0.328 | 135.3 |
| sg13g2_xor2_1 | 4 | 506 | 2350 | 4.64 | 61 | 979.7 | 0.417 | 257.2 |
| sg13g2_mux2_2 | 6 | 482 | 2046 | 4.24 | 51 | 902.4 | 0.441 | 254.3 |
| all | | 3700 | 15649 | 4.23 | | 5040.7 | 0.322 | 1555.1 |

This run ran 438 of the 440 decks (study and final sweep) and read the other 2 from the cache, where an earlier run of the same deck text left them with their CPU seconds.

### Second simulation

Every grid point was run twice: in the loop (its own deck and window) and in the final sweep (a chain deck). The two must agree within 0.25% at every grid point (an arc past it fails its check). Greatest differences:
- 0.000%, 0.000 ps: rise_delay of sg13g2_and2_1 A X state B=1 at slew 0.0186 ns, load 1 fF
- 0.000%, 0.000 ps: rise_delay of sg13g2_and2_1 A X state B=1 at slew 0.0186 ns, load 1 fF

### Left out

None: every arc's check round passed.
## Run: midpoints 2026-12-24 17:16 UTC

Cells: sg13g2_dlygate4sd3_1

Command: `alvos midpoints -corner slow_1p08V_125C -cells {sg13g2_dlygate4sd3_1} -jobs 3 -rounds 6 -ratio 1.2`, run in 2 min 40 s wall on this machine (decks found in the cache are not run again) with ngspice-45. Its lines in grids/slow_1p08V_125C.tsv name this run.

Limits: at most 6 insertion rounds; an interval whose ends lie within a ratio of 1.2 is not split.

### Arcs

| cell | arc | index_1 (ns) count, added | index_2 (pF) count, added | rounds | check |
|---|---|---|---|---:|---|
| sg13g2_dlygate4sd3_1 | A->X | 7:  | 8: 0.00483736 | 1 | pass |

### Tables

Worst midpoint error of each table on the kit's grid (first round) and in the check round; the worst is the point furthest past the bar (the smaller of its two ratios to 5% and 2 ps). Errors are table minus ngspice.

| cell | arc | group | table | kit grid | check round |
|---|---|---|---|---|---|
| sg13g2_dlygate4sd3_1 | A->X | default | cell_rise | -1.68% 18.03 ps at 1.8852 ns, 12.2 fF | -1.21% 13.10 ps at 1.8852 ns, 14.119 fF |
| sg13g2_dlygate4sd3_1 | A->X | default | rise_transition | -0.36% 0.40 ps at 0.9519 ns, 12.2 fF | -0.60% 0.34 ps at 0.6408 ns, 2.9187 fF |
| sg13g2_dlygate4sd3_1 | A->X | default | cell_fall | -1.87% 22.73 ps at 1.8852 ns, 12.2 fF | -1.38% 16.90 ps at 1.8852 ns, 14.119 fF |
| sg13g2_dlygate4sd3_1 | A->X | default | fall_transition | -2.68% 2.86 ps at 2.5074 ns, 12.2 fF | -0.92% 0.55 ps at 0.6408 ns, 2.9187 fF |

### Cost

Points are arc-state points (both output edges, a coarse and a measured transient each). CPU seconds are GNU time's user plus system seconds of each ngspice deck, as the deck's cache entry recorded them when it ran (so a study read back from the cache states the cost of the runs behind it), summed; the study's decks and the final sweep's are counted apart. The check round alone runs (n1 - 1) n2 + n1 (n2 - 1) + (n1 - 1)(n2 - 1) midpoints on an n1 x n2 grid: 120 on 7 x 7, 2.45 times its 49 points.

| cell | arc-states | final grid points | study points | study / grid | study decks | study CPU s | CPU s a point | sweep CPU s |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| sg13g2_dlygate4sd3_1 | 1 | 56 | 208 | 3.71 | 11 | 150.8 | 0.725 | 96.2 |
| all | | 56 | 208 | 3.71 | | 150.8 | 0.725 | 96.2 |

This run ran 8 of the 14 decks (study and final sweep) and read the other 6 from the cache, where an earlier run of the same deck text left them with their CPU seconds.

### Second simulation

Every grid point was run twice: in the loop (its own deck and window) and in the final sweep (a chain deck). The two must agree within 0.25% at every grid point (an arc past it fails its check). Greatest differences:
- 0.000%, 0.000 ps: rise_delay of sg13g2_dlygate4sd3_1 A X state - at slew 0.0186 ns, load 1 fF
- 0.000%, 0.000 ps: rise_delay of sg13g2_dlygate4sd3_1 A X state - at slew 0.0186 ns, load 1 fF

### Left out

None: every arc's check round passed.
## Run: midpoints 2026-12-24 14:45 UTC

Cells: sg13g2_dlygate4sd1_1 sg13g2_dlygate4sd2_1 sg13g2_nand2b_1 sg13g2_nand2b_2 sg13g2_nand3_1 sg13g2_nand3b_1 sg13g2_nand4_1 sg13g2_nor2_2 sg13g2_nor2b_1 sg13g2_nor2b_2 sg13g2_nor3_2 sg13g2_nor4_1 sg13g2_nor4_2

Rows of sg13g2_dlygate4sd3_1 were taken out: midpoints 2026-12-24 17:02 UTC studied them again. Totals of this run are left out with them.

Command: `alvos midpoints -corner slow_1p08V_125C -cells {sg13g2_dlygate4sd1_1 sg13g2_dlygate4sd2_1 sg13g2_dlygate4sd3_1 sg13g2_nand2b_1 sg13g2_nand2b_2 sg13g2_nand3_1 sg13g2_nand3b_1 sg13g2_nand4_1 sg13g2_nor2_2 sg13g2_nor2b_1 sg13g2_nor2b_2 sg13g2_nor3_2 sg13g2_nor4_1 sg13g2_nor4_2} -jobs 2 -rounds 6 -ratio 1.2`, run in 136 min 50 s wall on this machine (decks found in the cache are not run again) with ngspice-45. Its lines in grids/slow_1p08V_125C.tsv name this run.

Limits: at most 6 insertion rounds; an interval whose ends lie within a ratio of 1.2 is not split.

### Arcs

| cell | arc | index_1 (ns) count, added | index_2 (pF) count, added | rounds | check |
|---|---|---|---|---:|---|
| sg13g2_dlygate4sd1_1 | A->X | 7:  | 7:  | 0 | pass |
| sg13g2_dlygate4sd2_1 | A->X | 7:  | 7:  | 0 | pass |
| sg13g2_nand2b_1 | A_N->Y | 7:  | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_nand2b_1 | B->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 12: 0.0021994, 0.00483736, 0.0106393, 0.0302093, 0.0502713 | 2 | pass |
| sg13g2_nand2b_2 | A_N->Y | 7:  | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_nand2b_2 | B->Y | 15: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796, 2.1124 | 16: 0.00261554, 0.00423002, 0.00684105, 0.0110638, 0.0178931, 0.0289378, 0.0604185, 0.100542, 0.167313 | 3 | pass |
| sg13g2_nand3_1 | A->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 12: 0.0021994, 0.00483736, 0.0106393, 0.0302093, 0.0502713 | 2 | pass |
| sg13g2_nand3_1 | B->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 12: 0.0021994, 0.00483736, 0.0106393, 0.0157784, 0.0302093 | 3 | pass |
| sg13g2_nand3_1 | C->Y | 12: 0.042388, 0.06399, 0.45943, 0.89963, 1.7796 | 11: 0.0021994, 0.00483736, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_nand3b_1 | A_N->Y | 7:  | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_nand3b_1 | B->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 12: 0.0021994, 0.00483736, 0.0106393, 0.0157784, 0.0302093 | 3 | pass |
| sg13g2_nand3b_1 | C->Y | 12: 0.042388, 0.06399, 0.45943, 0.89963, 1.7796 | 11: 0.0021994, 0.00483736, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_nand4_1 | A->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 12: 0.0021994, 0.00483736, 0.0106393, 0.0302093, 0.0502713 | 2 | pass |
| sg13g2_nand4_1 | B->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 11: 0.0021994, 0.00483736, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_nand4_1 | C->Y | 11: 0.042388, 0.06399, 0.89963, 1.7796 | 11: 0.0021994, 0.00483736, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_nand4_1 | D->Y | 11: 0.042388, 0.06399, 0.89963, 1.7796 | 10: 0.00483736, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_nor2_2 | A->Y | 13: 0.042388, 0.06399, 0.12965, 0.45943, 0.89963, 1.7796 | 10: 0.00483736, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_nor2_2 | B->Y | 14: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796 | 13: 0.0021994, 0.00483736, 0.0106393, 0.0157784, 0.0502713, 0.0836564 | 3 | pass |
| sg13g2_nor2b_1 | A->Y | 16: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.4992, 1.7796, 2.1124 | 12: 0.0021994, 0.00483736, 0.0106393, 0.0302093, 0.0836564 | 2 | pass |
| sg13g2_nor2b_1 | B_N->Y | 7:  | 8: 0.00483736 | 1 | pass |
| sg13g2_nor2b_2 | A->Y | 15: 0.042388, 0.06399, 0.078622, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796 | 15: 0.00261554, 0.00423002, 0.00684105, 0.0110638, 0.0178931, 0.0289378, 0.0604185, 0.167313 | 3 | pass |
| sg13g2_nor2b_2 | B_N->Y | 7:  | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_nor3_2 | A->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 12: 0.00684105, 0.0110638, 0.0178931, 0.0289378, 0.167313 | 3 | pass |
| sg13g2_nor3_2 | B->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 12: 0.00261554, 0.00684105, 0.0178931, 0.0289378, 0.167313 | 3 | pass |
| sg13g2_nor3_2 | C->Y | 16: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.4992, 1.7796, 2.1124 | 13: 0.00261554, 0.00684105, 0.0178931, 0.0289378, 0.0604185, 0.167313 | 3 | pass |
| sg13g2_nor4_1 | A->Y | 12: 0.042388, 0.06399, 0.23941, 0.89963, 1.7796 | 10: 0.00483736, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_nor4_1 | B->Y | 12: 0.042388, 0.06399, 0.23941, 0.89963, 1.7796 | 11: 0.00483736, 0.0106393, 0.0157784, 0.0836564 | 3 | pass |
| sg13g2_nor4_1 | C->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 12: 0.0021994, 0.00483736, 0.0106393, 0.0157784, 0.0836564 | 3 | pass |
| sg13g2_nor4_1 | D->Y | 14: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796 | 13: 0.0021994, 0.00483736, 0.00717398, 0.0106393, 0.0302093, 0.0836564 | 3 | pass |
| sg13g2_nor4_2 | A->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 10: 0.00684105, 0.0178931, 0.0289378 | 3 | pass |
| sg13g2_nor4_2 | B->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 12: 0.00684105, 0.0110638, 0.0178931, 0.0289378, 0.167313 | 3 | pass |
| sg13g2_nor4_2 | C->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 13: 0.00261554, 0.00684105, 0.0110638, 0.0178931, 0.0289378, 0.167313 | 3 | pass |
| sg13g2_nor4_2 | D->Y | 14: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796 | 13: 0.00261554, 0.00684105, 0.0178931, 0.0289378, 0.0604185, 0.167313 | 3 | pass |

### Tables

Worst midpoint error of each table on the kit's grid (first round) and in the check round; the worst is the point furthest past the bar (the smaller of its two ratios to 5% and 2 ps). Errors are table minus ngspice.

| cell | arc | group | table | kit grid | check round |
|---|---|---|---|---|---|
| sg13g2_dlygate4sd1_1 | A->X | default | cell_rise | -1.76% 9.64 ps at 1.8852 ns, 12.2 fF | -1.76% 9.64 ps at 1.8852 ns, 12.2 fF |
| sg13g2_dlygate4sd1_1 | A->X | default | rise_transition | +2.38% 2.18 ps at 2.5074 ns, 12.2 fF | +2.38% 2.18 ps at 2.5074 ns, 12.2 fF |
| sg13g2_dlygate4sd1_1 | A->X | default | cell_fall | -1.59% 8.35 ps at 0.9519 ns, 12.2 fF | -1.59% 8.35 ps at 0.9519 ns, 12.2 fF |
| sg13g2_dlygate4sd1_1 | A->X | default | fall_transition | +1.71% 1.28 ps at 2.5074 ns, 12.2 fF | +1.71% 1.28 ps at 2.5074 ns, 12.2 fF |
| sg13g2_dlygate4sd2_1 | A->X | default | cell_rise | -1.74% 11.78 ps at 1.8852 ns, 12.2 fF | -1.74% 11.78 ps at 1.8852 ns, 12.2 fF |
| sg13g2_dlygate4sd2_1 | A->X | default | rise_transition | +2.23% 2.09 ps at 2.5074 ns, 12.2 fF | +2.23% 2.09 ps at 2.5074 ns, 12.2 fF |
| sg13g2_dlygate4sd2_1 | A->X | default | cell_fall | -1.88% 12.15 ps at 0.9519 ns, 12.2 fF | -1.88% 12.15 ps at 0.9519 ns, 12.2 fF |
| sg13g2_dlygate4sd2_1 | A->X | default | fall_transition | +0.24% 0.20 ps at 1.8852 ns, 12.2 fF | +0.24% 0.20 ps at 1.8852 ns, 12.2 fF |
| sg13g2_nand2b_1 | A_N->Y | default | cell_rise | -4.20% 20.28 ps at 1.8852 ns, 12.2 fF | -1.93% 8.13 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_nand2b_1 | A_N->Y | default | rise_transition | +5.81% 6.00 ps at 0.6408 ns, 12.2 fF | -1.75% 1.71 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_nand2b_1 | A_N->Y | default | cell_fall | -3.34% 15.93 ps at 1.8852 ns, 12.2 fF | -2.00% 8.05 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_nand2b_1 | A_N->Y | default | fall_transition | +5.33% 8.08 ps at 1.263 ns, 12.2 fF | +1.37% 2.73 ps at 1.8852 ns, 17.02 fF |
| sg13g2_nand2b_1 | B->Y | default | cell_rise | -10.47% 53.12 ps at 1.8852 ns, 12.2 fF | -1.93% 11.94 ps at 2.1435 ns, 17.02 fF |
| sg13g2_nand2b_1 | B->Y | default | rise_transition | -9.69% 41.65 ps at 1.8852 ns, 12.2 fF | +2.17% 1.69 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_nand2b_1 | B->Y | default | cell_fall | -10.49% 60.92 ps at 1.8852 ns, 12.2 fF | -1.81% 12.76 ps at 2.1435 ns, 17.02 fF |
| sg13g2_nand2b_1 | B->Y | default | fall_transition | -7.60% 29.72 ps at 1.8852 ns, 12.2 fF | +1.48% 0.77 ps at 0.1353 ns, 2.1994 fF |
| sg13g2_nand2b_2 | A_N->Y | default | cell_rise | -4.24% 24.31 ps at 1.8852 ns, 23.9 fF | -1.83% 9.87 ps at 1.8852 ns, 12.367 fF |
| sg13g2_nand2b_2 | A_N->Y | default | rise_transition | +3.83% 4.10 ps at 0.6408 ns, 23.9 fF | -2.40% 2.40 ps at 1.8852 ns, 3.9205 fF |
| sg13g2_nand2b_2 | A_N->Y | default | cell_fall | -3.90% 23.20 ps at 1.8852 ns, 23.9 fF | -2.01% 10.10 ps at 1.8852 ns, 3.9205 fF |
| sg13g2_nand2b_2 | A_N->Y | default | fall_transition | +4.53% 6.55 ps at 1.263 ns, 23.9 fF | +1.40% 2.63 ps at 1.8852 ns, 32.347 fF |
| sg13g2_nand2b_2 | B->Y | default | cell_rise | -16.34% 74.30 ps at 1.8852 ns, 23.9 fF | -1.21% 6.32 ps at 1.5213 ns, 37.869 fF |
| sg13g2_nand2b_2 | B->Y | default | rise_transition | -12.38% 33.35 ps at 0.9519 ns, 23.9 fF | +4.84% 0.85 ps at 0.030494 ns, 1.8078 fF |
| sg13g2_nand2b_2 | B->Y | default | cell_fall | -13.65% 54.82 ps at 0.9519 ns, 23.9 fF | -1.04% 6.40 ps at 1.5213 ns, 37.869 fF |
| sg13g2_nand2b_2 | B->Y | default | fall_transition | -11.89% 52.81 ps at 1.8852 ns, 23.9 fF | +1.17% 0.52 ps at 0.053189 ns, 5.5355 fF |
| sg13g2_nand3_1 | A->Y | default | cell_rise | -11.85% 57.84 ps at 1.8852 ns, 12.2 fF | -2.10% 12.63 ps at 2.1435 ns, 17.02 fF |
| sg13g2_nand3_1 | A->Y | default | rise_transition | -8.43% 23.76 ps at 0.9519 ns, 12.2 fF | +2.39% 1.85 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_nand3_1 | A->Y | default | cell_fall | -9.12% 43.44 ps at 0.9519 ns, 12.2 fF | -1.67% 11.31 ps at 1.5213 ns, 17.02 fF |
| sg13g2_nand3_1 | A->Y | default | fall_transition | -8.17% 41.92 ps at 1.8852 ns, 12.2 fF | +1.58% 1.53 ps at 0.1353 ns, 3.5184 fF |
| sg13g2_nand3_1 | B->Y | default | cell_rise | -9.66% 50.24 ps at 1.8852 ns, 12.2 fF | -1.34% 6.15 ps at 2.1435 ns, 7.7383 fF |
| sg13g2_nand3_1 | B->Y | default | rise_transition | -8.52% 37.56 ps at 1.8852 ns, 12.2 fF | +2.06% 1.68 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_nand3_1 | B->Y | default | cell_fall | -8.68% 58.45 ps at 1.8852 ns, 12.2 fF | -1.16% 6.04 ps at 1.5213 ns, 7.7383 fF |
| sg13g2_nand3_1 | B->Y | default | fall_transition | -6.27% 28.84 ps at 1.8852 ns, 12.2 fF | +1.46% 1.03 ps at 0.1353 ns, 1.5997 fF |
| sg13g2_nand3_1 | C->Y | default | cell_rise | -8.41% 45.96 ps at 1.8852 ns, 12.2 fF | -1.92% 3.42 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_nand3_1 | C->Y | default | rise_transition | -8.28% 36.64 ps at 1.8852 ns, 12.2 fF | +1.90% 1.21 ps at 0.1353 ns, 3.5184 fF |
| sg13g2_nand3_1 | C->Y | default | cell_fall | -8.01% 51.81 ps at 1.8852 ns, 12.2 fF | -1.13% 6.62 ps at 2.1435 ns, 7.7383 fF |
| sg13g2_nand3_1 | C->Y | default | fall_transition | -4.11% 16.94 ps at 1.8852 ns, 12.2 fF | +1.51% 0.93 ps at 0.1353 ns, 1 fF |
| sg13g2_nand3b_1 | A_N->Y | default | cell_rise | -3.71% 18.10 ps at 1.8852 ns, 12.2 fF | -1.82% 7.81 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_nand3b_1 | A_N->Y | default | rise_transition | +5.57% 6.40 ps at 0.9519 ns, 12.2 fF | -1.44% 1.46 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_nand3b_1 | A_N->Y | default | cell_fall | -1.88% 9.83 ps at 1.8852 ns, 12.2 fF | -1.73% 7.41 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_nand3b_1 | A_N->Y | default | fall_transition | +5.00% 11.57 ps at 2.5074 ns, 12.2 fF | +0.99% 1.70 ps at 1.8852 ns, 7.7383 fF |
| sg13g2_nand3b_1 | B->Y | default | cell_rise | -9.67% 50.25 ps at 1.8852 ns, 12.2 fF | -1.34% 1.39 ps at 0.1353 ns, 3.5184 fF |
| sg13g2_nand3b_1 | B->Y | default | rise_transition | -8.44% 37.26 ps at 1.8852 ns, 12.2 fF | +2.05% 1.68 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_nand3b_1 | B->Y | default | cell_fall | -8.67% 58.41 ps at 1.8852 ns, 12.2 fF | -1.16% 6.04 ps at 1.5213 ns, 7.7383 fF |
| sg13g2_nand3b_1 | B->Y | default | fall_transition | -6.30% 29.04 ps at 1.8852 ns, 12.2 fF | +1.37% 1.01 ps at 0.1353 ns, 1.5997 fF |
| sg13g2_nand3b_1 | C->Y | default | cell_rise | -8.40% 45.86 ps at 1.8852 ns, 12.2 fF | -1.92% 3.42 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_nand3b_1 | C->Y | default | rise_transition | -8.20% 36.35 ps at 1.8852 ns, 12.2 fF | +1.86% 1.21 ps at 0.1353 ns, 3.5184 fF |
| sg13g2_nand3b_1 | C->Y | default | cell_fall | -7.97% 51.62 ps at 1.8852 ns, 12.2 fF | -1.12% 6.60 ps at 2.1435 ns, 7.7383 fF |
| sg13g2_nand3b_1 | C->Y | default | fall_transition | -4.18% 17.27 ps at 1.8852 ns, 12.2 fF | +1.46% 0.94 ps at 0.1353 ns, 1 fF |
| sg13g2_nand4_1 | A->Y | default | cell_rise | -10.84% 54.36 ps at 1.8852 ns, 12.2 fF | -2.00% 12.27 ps at 2.1435 ns, 17.02 fF |
| sg13g2_nand4_1 | A->Y | default | rise_transition | +8.85% 3.07 ps at 0.0576 ns, 1 fF | +2.19% 1.78 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_nand4_1 | A->Y | default | cell_fall | -7.70% 56.37 ps at 1.8852 ns, 12.2 fF | -1.48% 11.31 ps at 1.5213 ns, 17.02 fF |
| sg13g2_nand4_1 | A->Y | default | fall_transition | -6.81% 39.36 ps at 1.8852 ns, 12.2 fF | -1.24% 8.66 ps at 2.1435 ns, 17.02 fF |
| sg13g2_nand4_1 | B->Y | default | cell_rise | -8.97% 47.79 ps at 1.8852 ns, 12.2 fF | -1.27% 1.25 ps at 0.1353 ns, 1.5997 fF |
| sg13g2_nand4_1 | B->Y | default | rise_transition | -7.50% 33.87 ps at 1.8852 ns, 12.2 fF | +1.92% 1.64 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_nand4_1 | B->Y | default | cell_fall | -7.34% 56.06 ps at 1.8852 ns, 12.2 fF | -1.00% 5.94 ps at 1.5213 ns, 7.7383 fF |
| sg13g2_nand4_1 | B->Y | default | fall_transition | -5.05% 26.83 ps at 1.8852 ns, 12.2 fF | +1.30% 1.27 ps at 0.1353 ns, 1 fF |
| sg13g2_nand4_1 | C->Y | default | cell_rise | -7.88% 43.97 ps at 1.8852 ns, 12.2 fF | -2.19% 5.65 ps at 0.4851 ns, 7.7383 fF |
| sg13g2_nand4_1 | C->Y | default | rise_transition | -7.32% 33.20 ps at 1.8852 ns, 12.2 fF | +2.12% 5.69 ps at 0.4851 ns, 31.2 fF |
| sg13g2_nand4_1 | C->Y | default | cell_fall | -6.68% 49.79 ps at 1.8852 ns, 12.2 fF | -1.02% 2.77 ps at 0.4851 ns, 1 fF |
| sg13g2_nand4_1 | C->Y | default | fall_transition | -3.29% 18.77 ps at 2.5074 ns, 12.2 fF | +1.24% 2.86 ps at 0.4851 ns, 7.7383 fF |
| sg13g2_nand4_1 | D->Y | default | cell_rise | -7.17% 41.58 ps at 1.8852 ns, 12.2 fF | -2.17% 4.86 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_nand4_1 | D->Y | default | rise_transition | -7.11% 32.34 ps at 1.8852 ns, 12.2 fF | +2.09% 5.69 ps at 0.4851 ns, 31.2 fF |
| sg13g2_nand4_1 | D->Y | default | cell_fall | -5.62% 40.60 ps at 1.8852 ns, 12.2 fF | -1.11% 3.46 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_nand4_1 | D->Y | default | fall_transition | -2.34% 12.12 ps at 2.5074 ns, 12.2 fF | +1.15% 1.16 ps at 0.2517 ns, 1 fF |
| sg13g2_nor2_2 | A->Y | default | cell_rise | -9.17% 37.20 ps at 1.8852 ns, 12.2 fF | -1.87% 2.44 ps at 0.2517 ns, 2.9187 fF |
| sg13g2_nor2_2 | A->Y | default | rise_transition | -5.13% 17.53 ps at 1.8852 ns, 12.2 fF | +1.37% 0.59 ps at 0.080295 ns, 2.9187 fF |
| sg13g2_nor2_2 | A->Y | default | cell_fall | -7.33% 20.90 ps at 0.9519 ns, 12.2 fF | -2.03% 2.19 ps at 0.2517 ns, 2.9187 fF |
| sg13g2_nor2_2 | A->Y | default | fall_transition | -7.79% 16.11 ps at 0.9519 ns, 12.2 fF | +2.14% 3.27 ps at 0.2517 ns, 51.9 fF |
| sg13g2_nor2_2 | B->Y | default | cell_rise | -9.81% 23.12 ps at 0.4851 ns, 12.2 fF | -1.31% 2.72 ps at 0.55012 ns, 7.7383 fF |
| sg13g2_nor2_2 | B->Y | default | rise_transition | +10.79% 3.57 ps at 0.0576 ns, 1 fF | -1.64% 0.78 ps at 0.11312 ns, 1 fF |
| sg13g2_nor2_2 | B->Y | default | cell_fall | -10.95% 37.49 ps at 1.8852 ns, 12.2 fF | -1.49% 4.42 ps at 2.1435 ns, 7.7383 fF |
| sg13g2_nor2_2 | B->Y | default | fall_transition | +9.22% 3.61 ps at 0.0576 ns, 12.2 fF | +5.85% 0.76 ps at 0.030494 ns, 1.5997 fF |
| sg13g2_nor2b_1 | A->Y | default | cell_rise | -11.68% 51.44 ps at 0.9519 ns, 12.2 fF | -1.97% 10.72 ps at 1.0813 ns, 17.02 fF |
| sg13g2_nor2b_1 | A->Y | default | rise_transition | -9.64% 48.81 ps at 1.8852 ns, 12.2 fF | +1.59% 4.28 ps at 0.39442 ns, 17.02 fF |
| sg13g2_nor2b_1 | A->Y | default | cell_fall | -12.83% 61.75 ps at 1.8852 ns, 12.2 fF | -2.08% 8.87 ps at 1.0813 ns, 17.02 fF |
| sg13g2_nor2b_1 | A->Y | default | fall_transition | -9.91% 24.78 ps at 0.9519 ns, 12.2 fF | +2.13% 2.29 ps at 0.2067 ns, 17.02 fF |
| sg13g2_nor2b_1 | B_N->Y | default | cell_rise | -2.34% 13.18 ps at 1.8852 ns, 12.2 fF | -1.67% 7.86 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_nor2b_1 | B_N->Y | default | rise_transition | +3.88% 7.79 ps at 2.5074 ns, 12.2 fF | +2.31% 5.14 ps at 2.5074 ns, 14.119 fF |
| sg13g2_nor2b_1 | B_N->Y | default | cell_fall | -3.60% 16.17 ps at 1.8852 ns, 12.2 fF | -2.37% 10.81 ps at 1.8852 ns, 14.119 fF |
| sg13g2_nor2b_1 | B_N->Y | default | fall_transition | +2.26% 2.11 ps at 0.6408 ns, 12.2 fF | +1.78% 1.93 ps at 0.9519 ns, 14.119 fF |
| sg13g2_nor2b_2 | A->Y | default | cell_rise | -14.55% 61.54 ps at 0.9519 ns, 23.9 fF | -1.23% 15.66 ps at 2.1435 ns, 103.8 fF |
| sg13g2_nor2b_2 | A->Y | default | rise_transition | -11.78% 58.06 ps at 1.8852 ns, 23.9 fF | -1.61% 0.76 ps at 0.11312 ns, 1 fF |
| sg13g2_nor2b_2 | A->Y | default | cell_fall | -15.74% 74.56 ps at 1.8852 ns, 23.9 fF | -1.29% 12.78 ps at 2.1435 ns, 103.8 fF |
| sg13g2_nor2b_2 | A->Y | default | fall_transition | -12.62% 31.19 ps at 0.9519 ns, 23.9 fF | +5.76% 0.78 ps at 0.030494 ns, 1.8078 fF |
| sg13g2_nor2b_2 | B_N->Y | default | cell_rise | -3.35% 20.37 ps at 1.8852 ns, 23.9 fF | -1.85% 9.26 ps at 1.8852 ns, 3.9205 fF |
| sg13g2_nor2b_2 | B_N->Y | default | rise_transition | +4.64% 8.74 ps at 1.8852 ns, 23.9 fF | +1.31% 3.17 ps at 2.5074 ns, 32.347 fF |
| sg13g2_nor2b_2 | B_N->Y | default | cell_fall | -4.20% 21.32 ps at 1.8852 ns, 23.9 fF | -1.91% 8.50 ps at 1.8852 ns, 3.9205 fF |
| sg13g2_nor2b_2 | B_N->Y | default | fall_transition | -3.06% 4.41 ps at 2.5074 ns, 23.9 fF | -2.24% 2.00 ps at 1.8852 ns, 3.9205 fF |
| sg13g2_nor3_2 | A->Y | default | cell_rise | -10.03% 62.38 ps at 1.8852 ns, 23.9 fF | -1.53% 4.96 ps at 1.5213 ns, 3.9205 fF |
| sg13g2_nor3_2 | A->Y | default | rise_transition | -3.36% 15.71 ps at 1.8852 ns, 23.9 fF | +1.71% 1.04 ps at 0.1353 ns, 1 fF |
| sg13g2_nor3_2 | A->Y | default | cell_fall | -9.44% 50.43 ps at 1.8852 ns, 23.9 fF | -1.89% 1.69 ps at 0.1353 ns, 3.9205 fF |
| sg13g2_nor3_2 | A->Y | default | fall_transition | -10.04% 40.57 ps at 1.8852 ns, 23.9 fF | +1.93% 1.25 ps at 0.1353 ns, 14.478 fF |
| sg13g2_nor3_2 | B->Y | default | cell_rise | -11.26% 75.12 ps at 1.8852 ns, 23.9 fF | -1.63% 7.60 ps at 1.5213 ns, 12.367 fF |
| sg13g2_nor3_2 | B->Y | default | rise_transition | -6.47% 33.88 ps at 1.8852 ns, 23.9 fF | +1.62% 1.55 ps at 0.1353 ns, 4.7283 fF |
| sg13g2_nor3_2 | B->Y | default | cell_fall | -11.26% 56.99 ps at 1.8852 ns, 23.9 fF | -1.63% 6.84 ps at 2.1435 ns, 12.367 fF |
| sg13g2_nor3_2 | B->Y | default | fall_transition | -10.69% 42.90 ps at 1.8852 ns, 23.9 fF | +2.35% 1.34 ps at 0.1353 ns, 12.367 fF |
| sg13g2_nor3_2 | C->Y | default | cell_rise | -12.05% 60.99 ps at 0.9519 ns, 23.9 fF | -1.81% 6.29 ps at 0.77021 ns, 12.367 fF |
| sg13g2_nor3_2 | C->Y | default | rise_transition | -10.08% 57.98 ps at 1.8852 ns, 23.9 fF | -1.52% 5.09 ps at 1.0813 ns, 12.367 fF |
| sg13g2_nor3_2 | C->Y | default | cell_fall | -15.09% 70.99 ps at 1.8852 ns, 23.9 fF | -2.18% 6.07 ps at 1.0813 ns, 12.367 fF |
| sg13g2_nor3_2 | C->Y | default | fall_transition | -10.99% 27.32 ps at 0.9519 ns, 23.9 fF | +2.29% 1.01 ps at 0.080295 ns, 12.367 fF |
| sg13g2_nor4_1 | A->Y | default | cell_rise | -4.95% 38.09 ps at 1.8852 ns, 12.2 fF | -1.15% 4.17 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_nor4_1 | A->Y | default | rise_transition | -1.32% 6.43 ps at 1.263 ns, 12.2 fF | +0.84% 2.05 ps at 0.4851 ns, 4.8374 fF |
| sg13g2_nor4_1 | A->Y | default | cell_fall | -6.74% 39.70 ps at 1.8852 ns, 12.2 fF | -2.11% 4.62 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_nor4_1 | A->Y | default | fall_transition | -6.73% 28.66 ps at 1.8852 ns, 12.2 fF | +2.33% 5.34 ps at 0.4851 ns, 31.2 fF |
| sg13g2_nor4_1 | B->Y | default | cell_rise | -6.35% 50.72 ps at 1.8852 ns, 12.2 fF | -1.23% 4.34 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_nor4_1 | B->Y | default | rise_transition | -2.15% 14.64 ps at 2.5074 ns, 12.2 fF | +1.08% 2.71 ps at 0.4851 ns, 4.8374 fF |
| sg13g2_nor4_1 | B->Y | default | cell_fall | -7.46% 42.25 ps at 1.8852 ns, 12.2 fF | -2.19% 4.60 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_nor4_1 | B->Y | default | fall_transition | -7.09% 29.94 ps at 1.8852 ns, 12.2 fF | +2.30% 5.19 ps at 0.4851 ns, 31.2 fF |
| sg13g2_nor4_1 | C->Y | default | cell_rise | -7.51% 61.81 ps at 1.8852 ns, 12.2 fF | -1.02% 6.53 ps at 1.5213 ns, 7.7383 fF |
| sg13g2_nor4_1 | C->Y | default | rise_transition | -3.90% 25.23 ps at 1.8852 ns, 12.2 fF | +0.73% 2.45 ps at 0.55012 ns, 7.7383 fF |
| sg13g2_nor4_1 | C->Y | default | cell_fall | -8.72% 46.92 ps at 1.8852 ns, 12.2 fF | -1.25% 1.18 ps at 0.1353 ns, 1.5997 fF |
| sg13g2_nor4_1 | C->Y | default | fall_transition | -7.50% 31.45 ps at 1.8852 ns, 12.2 fF | +2.23% 1.54 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_nor4_1 | D->Y | default | cell_rise | -8.26% 66.87 ps at 1.8852 ns, 12.2 fF | -1.56% 15.51 ps at 2.1435 ns, 17.02 fF |
| sg13g2_nor4_1 | D->Y | default | rise_transition | -6.49% 44.85 ps at 1.8852 ns, 12.2 fF | -1.17% 9.91 ps at 2.1435 ns, 17.02 fF |
| sg13g2_nor4_1 | D->Y | default | cell_fall | -11.28% 56.43 ps at 1.8852 ns, 12.2 fF | -2.02% 12.35 ps at 2.1435 ns, 17.02 fF |
| sg13g2_nor4_1 | D->Y | default | fall_transition | -7.71% 32.12 ps at 1.8852 ns, 12.2 fF | +1.79% 2.02 ps at 0.2067 ns, 17.02 fF |
| sg13g2_nor4_2 | A->Y | default | cell_rise | -6.99% 54.38 ps at 2.5074 ns, 23.9 fF | -1.14% 6.63 ps at 2.1435 ns, 12.367 fF |
| sg13g2_nor4_2 | A->Y | default | rise_transition | -1.66% 7.62 ps at 1.263 ns, 23.9 fF | +0.59% 0.59 ps at 0.2067 ns, 1 fF |
| sg13g2_nor4_2 | A->Y | default | cell_fall | -8.25% 32.81 ps at 0.9519 ns, 23.9 fF | -1.71% 1.61 ps at 0.1353 ns, 3.9205 fF |
| sg13g2_nor4_2 | A->Y | default | fall_transition | -8.61% 35.64 ps at 1.8852 ns, 23.9 fF | +2.37% 1.55 ps at 0.1353 ns, 12.367 fF |
| sg13g2_nor4_2 | B->Y | default | cell_rise | -8.41% 62.97 ps at 1.8852 ns, 23.9 fF | -1.17% 4.71 ps at 1.5213 ns, 3.9205 fF |
| sg13g2_nor4_2 | B->Y | default | rise_transition | -2.77% 18.11 ps at 2.5074 ns, 23.9 fF | -0.79% 1.29 ps at 0.45943 ns, 3.9205 fF |
| sg13g2_nor4_2 | B->Y | default | cell_fall | -9.20% 49.62 ps at 1.8852 ns, 23.9 fF | -1.77% 1.65 ps at 0.1353 ns, 3.9205 fF |
| sg13g2_nor4_2 | B->Y | default | fall_transition | -9.09% 37.33 ps at 1.8852 ns, 23.9 fF | +1.99% 1.11 ps at 0.1353 ns, 8.9524 fF |
| sg13g2_nor4_2 | C->Y | default | cell_rise | -9.60% 74.59 ps at 1.8852 ns, 23.9 fF | -0.81% 10.51 ps at 2.1435 ns, 62.4 fF |
| sg13g2_nor4_2 | C->Y | default | rise_transition | -5.22% 32.33 ps at 1.8852 ns, 23.9 fF | +1.55% 1.53 ps at 0.1353 ns, 1 fF |
| sg13g2_nor4_2 | C->Y | default | cell_fall | -10.90% 55.82 ps at 1.8852 ns, 23.9 fF | -1.49% 1.36 ps at 0.1353 ns, 4.7283 fF |
| sg13g2_nor4_2 | C->Y | default | fall_transition | -9.65% 39.41 ps at 1.8852 ns, 23.9 fF | +2.01% 1.26 ps at 0.1353 ns, 14.478 fF |
| sg13g2_nor4_2 | D->Y | default | cell_rise | -10.32% 79.27 ps at 1.8852 ns, 23.9 fF | -1.56% 6.28 ps at 0.77021 ns, 12.367 fF |
| sg13g2_nor4_2 | D->Y | default | rise_transition | -8.35% 55.11 ps at 1.8852 ns, 23.9 fF | -1.62% 2.26 ps at 0.2844 ns, 1.8078 fF |
| sg13g2_nor4_2 | D->Y | default | cell_fall | -14.38% 68.56 ps at 1.8852 ns, 23.9 fF | -2.17% 8.20 ps at 2.1435 ns, 12.367 fF |
| sg13g2_nor4_2 | D->Y | default | fall_transition | -9.94% 40.34 ps at 1.8852 ns, 23.9 fF | +2.03% 0.93 ps at 0.080295 ns, 12.367 fF |

### Cost

Points are arc-state points (both output edges, a coarse and a measured transient each). CPU seconds are GNU time's user plus system seconds of each ngspice deck, as the deck's cache entry recorded them when it ran (so a study read back from the cache states the cost of the runs behind it), summed; the study's decks and the final sweep's are counted apart. The check round alone runs (n1 - 1) n2 + n1 (n2 - 1) + (n1 - 1)(n2 - 1) midpoints on an n1 x n2 grid: 120 on 7 x 7, 2.45 times its 49 points.

| cell | arc-states | final grid points | study points | study / grid | study decks | study CPU s | CPU s a point | sweep CPU s |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| sg13g2_dlygate4sd1_1 | 1 | 49 | 169 | 3.45 | 4 | 54.6 | 0.323 | 18.5 |
| sg13g2_dlygate4sd2_1 | 1 | 49 | 169 | 3.45 | 5 | 57.2 | 0.339 | 20.5 |
| sg13g2_nand2b_1 | 2 | 219 | 983 | 4.49 | 26 | 197.6 | 0.201 | 49.1 |
| sg13g2_nand2b_2 | 2 | 303 | 1436 | 4.74 | 38 | 275.0 | 0.191 | 68.3 |
| sg13g2_nand3_1 | 3 | 444 | 2097 | 4.72 | 56 | 449.6 | 0.214 | 94.8 |
| sg13g2_nand3b_1 | 3 | 351 | 1608 | 4.58 | 43 | 496.1 | 0.309 | 108.2 |
| sg13g2_nand4_1 | 4 | 530 | 2473 | 4.67 | 68 | 819.7 | 0.331 | 185.4 |
| sg13g2_nor2_2 | 2 | 312 | 1490 | 4.78 | 39 | 171.0 | 0.115 | 35.1 |
| sg13g2_nor2b_1 | 2 | 248 | 1130 | 4.56 | 30 | 258.6 | 0.229 | 66.5 |
| sg13g2_nor2b_2 | 2 | 288 | 1355 | 4.70 | 37 | 286.5 | 0.211 | 79.2 |
| sg13g2_nor3_2 | 3 | 520 | 2505 | 4.82 | 65 | 632.4 | 0.252 | 131.2 |
| sg13g2_nor4_1 | 4 | 590 | 2803 | 4.75 | 76 | 1170.7 | 0.418 | 253.3 |
| sg13g2_nor4_2 | 4 | 637 | 3046 | 4.78 | 82 | 1183.0 | 0.388 | 256.2 |

This run ran 590 of the 595 decks (study and final sweep) and read the other 5 from the cache, where an earlier run of the same deck text left them with their CPU seconds.

### Second simulation

Every grid point was run twice: in the loop (its own deck and window) and in the final sweep (a chain deck). The two must agree within 0.25% at every grid point (an arc past it fails its check). Greatest differences:
- 0.000%, 0.000 ps: rise_delay of sg13g2_dlygate4sd1_1 A X state - at slew 0.0186 ns, load 1 fF
- 0.000%, 0.000 ps: rise_delay of sg13g2_dlygate4sd1_1 A X state - at slew 0.0186 ns, load 1 fF

### Left out

Arcs whose check failed; their cells are not written at slow_1p08V_125C:

## Run: midpoints 2026-12-24 15:18 UTC

Cells: sg13g2_buf_16

Command: `alvos midpoints -corner slow_1p08V_125C -cells {sg13g2_buf_16} -jobs 2 -rounds 6 -ratio 1.2 -from sg13g2_buf_8`, run in 1 min 36 s wall on this machine (decks found in the cache are not run again) with ngspice-45. Its lines in grids/slow_1p08V_125C.tsv name this run.

Limits: at most 6 insertion rounds; an interval whose ends lie within a ratio of 1.2 is not split.

Start: each arc starts from the final grid of sg13g2_buf_8's arc of the same pins in grids/slow_1p08V_125C.tsv, not from the kit's grid. Each of its index values keeps its place between the two kit values around it, on a log scale, carried onto the studied cell's kit grid (its loads scale by the ratio of the two kit load grids interval by interval). The loop and the check round are unchanged from there.

### Arcs

| cell | arc | index_1 (ns) count, added | index_2 (pF) count, added | rounds | check |
|---|---|---|---|---:|---|
| sg13g2_buf_16 | A->X | 7:  | 10: 0.0193494, 0.0851142, 0.178513 | 0 | pass |

### Tables

Worst midpoint error of each table on the start grid (first round) and in the check round; the worst is the point furthest past the bar (the smaller of its two ratios to 5% and 2 ps). Errors are table minus ngspice.

| cell | arc | group | table | start grid | check round |
|---|---|---|---|---|---|
| sg13g2_buf_16 | A->X | default | cell_rise | -2.29% 7.60 ps at 0.9519 ns, 52.232 fF | -2.29% 7.60 ps at 0.9519 ns, 52.232 fF |
| sg13g2_buf_16 | A->X | default | rise_transition | -2.34% 2.42 ps at 1.8852 ns, 52.232 fF | -2.34% 2.42 ps at 1.8852 ns, 52.232 fF |
| sg13g2_buf_16 | A->X | default | cell_fall | -2.26% 7.54 ps at 0.9519 ns, 52.232 fF | -2.26% 7.54 ps at 0.9519 ns, 52.232 fF |
| sg13g2_buf_16 | A->X | default | fall_transition | -2.13% 2.14 ps at 1.8852 ns, 52.232 fF | -2.13% 2.14 ps at 1.8852 ns, 52.232 fF |

### Cost

Points are arc-state points (both output edges, a coarse and a measured transient each). CPU seconds are GNU time's user plus system seconds of each ngspice deck, as the deck's cache entry recorded them when it ran (so a study read back from the cache states the cost of the runs behind it), summed; the study's decks and the final sweep's are counted apart. The check round alone runs (n1 - 1) n2 + n1 (n2 - 1) + (n1 - 1)(n2 - 1) midpoints on an n1 x n2 grid: 120 on 7 x 7, 2.45 times its 49 points.

| cell | arc-states | final grid points | study points | study / grid | study decks | study CPU s | CPU s a point | sweep CPU s |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| sg13g2_buf_16 | 1 | 70 | 247 | 3.53 | 6 | 33.5 | 0.136 | 11.4 |
| all | | 70 | 247 | 3.53 | | 33.5 | 0.136 | 11.4 |

This run ran 6 of the 7 decks (study and final sweep) and read the other 1 from the cache, where an earlier run of the same deck text left them with their CPU seconds.

### Second simulation

Every grid point was run twice: in the loop (its own deck and window) and in the final sweep (a chain deck). The two must agree within 0.25% at every grid point (an arc past it fails its check). Greatest differences:
- 0.000%, 0.000 ps: rise_delay of sg13g2_buf_16 A X state - at slew 0.0186 ns, load 1 fF
- 0.000%, 0.000 ps: rise_delay of sg13g2_buf_16 A X state - at slew 0.0186 ns, load 1 fF

### Left out

None: every arc's check round passed.
## Run: midpoints 2026-12-24 15:16 UTC

Cells: sg13g2_buf_2 sg13g2_buf_4

Command: `alvos midpoints -corner slow_1p08V_125C -cells {sg13g2_buf_2 sg13g2_buf_4} -jobs 2 -rounds 6 -ratio 1.2 -from sg13g2_buf_1`, run in 2 min 30 s wall on this machine (decks found in the cache are not run again) with ngspice-45. Its lines in grids/slow_1p08V_125C.tsv name this run.

Limits: at most 6 insertion rounds; an interval whose ends lie within a ratio of 1.2 is not split.

Start: each arc starts from the final grid of sg13g2_buf_1's arc of the same pins in grids/slow_1p08V_125C.tsv, not from the kit's grid. Each of its index values keeps its place between the two kit values around it, on a log scale, carried onto the studied cell's kit grid (its loads scale by the ratio of the two kit load grids interval by interval). The loop and the check round are unchanged from there.

### Arcs

| cell | arc | index_1 (ns) count, added | index_2 (pF) count, added | rounds | check |
|---|---|---|---|---:|---|
| sg13g2_buf_2 | A->X | 7:  | 9: 0.00684105, 0.0178931 | 0 | pass |
| sg13g2_buf_4 | A->X | 7:  | 9: 0.00967471, 0.0300924 | 0 | pass |

### Tables

Worst midpoint error of each table on the start grid (first round) and in the check round; the worst is the point furthest past the bar (the smaller of its two ratios to 5% and 2 ps). Errors are table minus ngspice.

| cell | arc | group | table | start grid | check round |
|---|---|---|---|---|---|
| sg13g2_buf_2 | A->X | default | cell_rise | -2.17% 7.25 ps at 0.9519 ns, 3.9205 fF | -2.17% 7.25 ps at 0.9519 ns, 3.9205 fF |
| sg13g2_buf_2 | A->X | default | rise_transition | -2.16% 1.44 ps at 0.9519 ns, 3.9205 fF | -2.16% 1.44 ps at 0.9519 ns, 3.9205 fF |
| sg13g2_buf_2 | A->X | default | cell_fall | -2.21% 7.24 ps at 0.9519 ns, 3.9205 fF | -2.21% 7.24 ps at 0.9519 ns, 3.9205 fF |
| sg13g2_buf_2 | A->X | default | fall_transition | -2.07% 1.96 ps at 1.8852 ns, 3.9205 fF | -2.07% 1.96 ps at 1.8852 ns, 3.9205 fF |
| sg13g2_buf_4 | A->X | default | cell_rise | -2.11% 13.74 ps at 1.8852 ns, 61.846 fF | -2.11% 13.74 ps at 1.8852 ns, 61.846 fF |
| sg13g2_buf_4 | A->X | default | rise_transition | +2.37% 1.27 ps at 0.2517 ns, 19.884 fF | +2.37% 1.27 ps at 0.2517 ns, 19.884 fF |
| sg13g2_buf_4 | A->X | default | cell_fall | -2.49% 12.77 ps at 1.8852 ns, 61.846 fF | -2.49% 12.77 ps at 1.8852 ns, 61.846 fF |
| sg13g2_buf_4 | A->X | default | fall_transition | +3.60% 0.77 ps at 0.1353 ns, 1 fF | +3.60% 0.77 ps at 0.1353 ns, 1 fF |

### Cost

Points are arc-state points (both output edges, a coarse and a measured transient each). CPU seconds are GNU time's user plus system seconds of each ngspice deck, as the deck's cache entry recorded them when it ran (so a study read back from the cache states the cost of the runs behind it), summed; the study's decks and the final sweep's are counted apart. The check round alone runs (n1 - 1) n2 + n1 (n2 - 1) + (n1 - 1)(n2 - 1) midpoints on an n1 x n2 grid: 120 on 7 x 7, 2.45 times its 49 points.

| cell | arc-states | final grid points | study points | study / grid | study decks | study CPU s | CPU s a point | sweep CPU s |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| sg13g2_buf_2 | 1 | 63 | 221 | 3.51 | 5 | 26.7 | 0.121 | 8.4 |
| sg13g2_buf_4 | 1 | 63 | 221 | 3.51 | 5 | 27.1 | 0.123 | 8.5 |
| all | | 126 | 442 | 3.51 | | 53.8 | 0.122 | 16.9 |

This run ran 10 of the 12 decks (study and final sweep) and read the other 2 from the cache, where an earlier run of the same deck text left them with their CPU seconds.

### Second simulation

Every grid point was run twice: in the loop (its own deck and window) and in the final sweep (a chain deck). The two must agree within 0.25% at every grid point (an arc past it fails its check). Greatest differences:
- 0.000%, 0.000 ps: rise_delay of sg13g2_buf_2 A X state - at slew 0.0186 ns, load 1 fF
- 0.000%, 0.000 ps: rise_delay of sg13g2_buf_2 A X state - at slew 0.0186 ns, load 1 fF

### Left out

None: every arc's check round passed.
## Run: midpoints 2026-12-24 15:02 UTC

Cells: sg13g2_inv_2 sg13g2_inv_4 sg13g2_inv_8 sg13g2_inv_16

Command: `alvos midpoints -corner slow_1p08V_125C -cells {sg13g2_inv_2 sg13g2_inv_4 sg13g2_inv_8 sg13g2_inv_16} -jobs 2 -rounds 6 -ratio 1.2 -from sg13g2_inv_1`, run in 13 min 42 s wall on this machine (decks found in the cache are not run again) with ngspice-45. Its lines in grids/slow_1p08V_125C.tsv name this run.

Limits: at most 6 insertion rounds; an interval whose ends lie within a ratio of 1.2 is not split.

Start: each arc starts from the final grid of sg13g2_inv_1's arc of the same pins in grids/slow_1p08V_125C.tsv, not from the kit's grid. Each of its index values keeps its place between the two kit values around it, on a log scale, carried onto the studied cell's kit grid (its loads scale by the ratio of the two kit load grids interval by interval). The loop and the check round are unchanged from there.

### Arcs

| cell | arc | index_1 (ns) count, added | index_2 (pF) count, added | rounds | check |
|---|---|---|---|---:|---|
| sg13g2_inv_2 | A->Y | 14: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796 | 16: 0.00261554, 0.00423002, 0.00684105, 0.0110638, 0.0178931, 0.0289378, 0.0604185, 0.100542, 0.167313 | 0 | pass |
| sg13g2_inv_4 | A->Y | 14: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796 | 16: 0.00311042, 0.00548565, 0.00967471, 0.0170627, 0.0300924, 0.0530721, 0.120837, 0.201085, 0.334626 | 0 | pass |
| sg13g2_inv_8 | A->Y | 14: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796 | 16: 0.00369893, 0.00711402, 0.0136821, 0.0263143, 0.0506092, 0.0973346, 0.241674, 0.40217, 0.669251 | 0 | pass |
| sg13g2_inv_16 | A->Y | 14: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796 | 16: 0.0043988, 0.00922574, 0.0193494, 0.0405821, 0.0851141, 0.178512, 0.483348, 0.80434, 1.3385 | 0 | pass |

### Tables

Worst midpoint error of each table on the start grid (first round) and in the check round; the worst is the point furthest past the bar (the smaller of its two ratios to 5% and 2 ps). Errors are table minus ngspice.

| cell | arc | group | table | start grid | check round |
|---|---|---|---|---|---|
| sg13g2_inv_2 | A->Y | default | cell_rise | -1.23% 6.36 ps at 1.5213 ns, 37.869 fF | -1.23% 6.36 ps at 1.5213 ns, 37.869 fF |
| sg13g2_inv_2 | A->Y | default | rise_transition | +5.73% 0.83 ps at 0.030494 ns, 1.8078 fF | +5.73% 0.83 ps at 0.030494 ns, 1.8078 fF |
| sg13g2_inv_2 | A->Y | default | cell_fall | -2.06% 0.53 ps at 0.030494 ns, 1 fF | -2.06% 0.53 ps at 0.030494 ns, 1 fF |
| sg13g2_inv_2 | A->Y | default | fall_transition | +5.04% 0.75 ps at 0.030494 ns, 3.4228 fF | +5.04% 0.75 ps at 0.030494 ns, 3.4228 fF |
| sg13g2_inv_4 | A->Y | default | cell_rise | -2.81% 0.69 ps at 0.030494 ns, 1 fF | -2.81% 0.69 ps at 0.030494 ns, 1 fF |
| sg13g2_inv_4 | A->Y | default | rise_transition | +4.14% 0.81 ps at 0.030494 ns, 7.5802 fF | +4.14% 0.81 ps at 0.030494 ns, 7.5802 fF |
| sg13g2_inv_4 | A->Y | default | cell_fall | -2.33% 0.58 ps at 0.030494 ns, 2.0552 fF | -2.33% 0.58 ps at 0.030494 ns, 2.0552 fF |
| sg13g2_inv_4 | A->Y | default | fall_transition | +4.81% 0.75 ps at 0.030494 ns, 7.5802 fF | +4.81% 0.75 ps at 0.030494 ns, 7.5802 fF |
| sg13g2_inv_8 | A->Y | default | cell_rise | -1.87% 9.32 ps at 1.5213 ns, 142.27 fF | -1.87% 9.32 ps at 1.5213 ns, 142.27 fF |
| sg13g2_inv_8 | A->Y | default | rise_transition | +4.89% 0.79 ps at 0.030494 ns, 10.398 fF | +4.89% 0.79 ps at 0.030494 ns, 10.398 fF |
| sg13g2_inv_8 | A->Y | default | cell_fall | -1.76% 8.76 ps at 1.5213 ns, 142.27 fF | -1.76% 8.76 ps at 1.5213 ns, 142.27 fF |
| sg13g2_inv_8 | A->Y | default | fall_transition | +4.03% 0.73 ps at 0.030494 ns, 19.998 fF | +4.03% 0.73 ps at 0.030494 ns, 19.998 fF |
| sg13g2_inv_16 | A->Y | default | cell_rise | -2.24% 10.99 ps at 1.5213 ns, 276.46 fF | -2.24% 10.99 ps at 1.5213 ns, 276.46 fF |
| sg13g2_inv_16 | A->Y | default | rise_transition | +4.30% 0.82 ps at 0.030494 ns, 29.966 fF | +4.30% 0.82 ps at 0.030494 ns, 29.966 fF |
| sg13g2_inv_16 | A->Y | default | cell_fall | -2.11% 10.37 ps at 1.5213 ns, 276.46 fF | -2.11% 10.37 ps at 1.5213 ns, 276.46 fF |
| sg13g2_inv_16 | A->Y | default | fall_transition | +2.15% 2.26 ps at 0.2067 ns, 276.46 fF | +2.15% 2.26 ps at 0.2067 ns, 276.46 fF |

### Cost

Points are arc-state points (both output edges, a coarse and a measured transient each). CPU seconds are GNU time's user plus system seconds of each ngspice deck, as the deck's cache entry recorded them when it ran (so a study read back from the cache states the cost of the runs behind it), summed; the study's decks and the final sweep's are counted apart. The check round alone runs (n1 - 1) n2 + n1 (n2 - 1) + (n1 - 1)(n2 - 1) midpoints on an n1 x n2 grid: 120 on 7 x 7, 2.45 times its 49 points.

| cell | arc-states | final grid points | study points | study / grid | study decks | study CPU s | CPU s a point | sweep CPU s |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| sg13g2_inv_2 | 1 | 224 | 837 | 3.74 | 17 | 57.3 | 0.068 | 16.7 |
| sg13g2_inv_4 | 1 | 224 | 837 | 3.74 | 17 | 59.5 | 0.071 | 17.8 |
| sg13g2_inv_8 | 1 | 224 | 837 | 3.74 | 17 | 58.4 | 0.070 | 15.4 |
| sg13g2_inv_16 | 1 | 224 | 837 | 3.74 | 17 | 56.0 | 0.067 | 16.0 |
| all | | 896 | 3348 | 3.74 | | 231.2 | 0.069 | 65.8 |

This run ran 68 of the 72 decks (study and final sweep) and read the other 4 from the cache, where an earlier run of the same deck text left them with their CPU seconds.

### Second simulation

Every grid point was run twice: in the loop (its own deck and window) and in the final sweep (a chain deck). The two must agree within 0.25% at every grid point (an arc past it fails its check). Greatest differences:
- 0.000%, 0.000 ps: rise_delay of sg13g2_inv_2 A Y state - at slew 0.0186 ns, load 1 fF
- 0.000%, 0.000 ps: rise_delay of sg13g2_inv_2 A Y state - at slew 0.0186 ns, load 1 fF

### Left out

None: every arc's check round passed.
## Run: midpoints 2026-12-23 07:32 UTC

Cells: sg13g2_nor2_1 sg13g2_a21oi_1 sg13g2_nor3_1 sg13g2_mux2_1 sg13g2_buf_8

Command: `alvos midpoints -corner slow_1p08V_125C -cells {sg13g2_nor2_1 sg13g2_a21oi_1 sg13g2_nor3_1 sg13g2_mux2_1 sg13g2_buf_8} -jobs 3 -rounds 6 -ratio 1.2`, run in 27 min 08 s wall on this machine (decks found in the cache are not run again) with ngspice-45. Its lines in grids/slow_1p08V_125C.tsv name this run.

Limits: at most 6 insertion rounds; an interval whose ends lie within a ratio of 1.2 is not split.

### Arcs

| cell | arc | index_1 (ns) count, added | index_2 (pF) count, added | rounds | check |
|---|---|---|---|---:|---|
| sg13g2_nor2_1 | A->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 12: 0.0021994, 0.00483736, 0.0106393, 0.0157784, 0.0836564 | 3 | pass |
| sg13g2_nor2_1 | B->Y | 15: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796, 2.1124 | 12: 0.0021994, 0.00483736, 0.0106393, 0.0302093, 0.0836564 | 2 | pass |
| sg13g2_a21oi_1 | A1->Y | 12: 0.042388, 0.06399, 0.45943, 0.89963, 1.7796 | 10: 0.0021994, 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_a21oi_1 | A2->Y | 9: 0.89963, 1.7796 | 11: 0.0021994, 0.00483736, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_a21oi_1 | B1->Y | 14: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796 | 14: 0.0021994, 0.00483736, 0.00717398, 0.0106393, 0.0157784, 0.0302093, 0.0836564 | 3 | pass |
| sg13g2_nor3_1 | A->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 11: 0.00483736, 0.0106393, 0.0157784, 0.0836564 | 3 | pass |
| sg13g2_nor3_1 | B->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 12: 0.0021994, 0.00483736, 0.0106393, 0.0157784, 0.0836564 | 3 | pass |
| sg13g2_nor3_1 | C->Y | 14: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796 | 13: 0.0021994, 0.00483736, 0.00717398, 0.0106393, 0.0302093, 0.0836564 | 3 | pass |
| sg13g2_mux2_1 | A0->X | 10: 0.23941, 0.89963, 1.7796 | 10: 0.0021994, 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_mux2_1 | A1->X | 10: 0.23941, 0.89963, 1.7796 | 10: 0.0021994, 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_mux2_1 | S->X | 7:  | 8: 0.00483736 | 1 | pass |
| sg13g2_buf_8 | A->X | 7:  | 10: 0.0136821, 0.0506092, 0.0973347 | 3 | pass |

### Tables

Worst midpoint error of each table on the kit's grid (first round) and in the check round; the worst is the point furthest past the bar (the smaller of its two ratios to 5% and 2 ps). Errors are table minus ngspice.

| cell | arc | group | table | kit grid | check round |
|---|---|---|---|---|---|
| sg13g2_nor2_1 | A->Y | default | cell_rise | -10.95% 62.60 ps at 1.8852 ns, 12.2 fF | -1.46% 6.36 ps at 1.5213 ns, 7.7383 fF |
| sg13g2_nor2_1 | A->Y | default | rise_transition | -6.18% 27.01 ps at 1.8852 ns, 12.2 fF | +1.50% 0.76 ps at 0.1353 ns, 1 fF |
| sg13g2_nor2_1 | A->Y | default | cell_fall | -9.56% 49.77 ps at 1.8852 ns, 12.2 fF | -1.50% 1.43 ps at 0.1353 ns, 3.5184 fF |
| sg13g2_nor2_1 | A->Y | default | fall_transition | -9.61% 38.62 ps at 1.8852 ns, 12.2 fF | +2.44% 1.57 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_nor2_1 | B->Y | default | cell_rise | -11.67% 51.41 ps at 0.9519 ns, 12.2 fF | -1.99% 12.54 ps at 1.5213 ns, 17.02 fF |
| sg13g2_nor2_1 | B->Y | default | rise_transition | -9.65% 48.83 ps at 1.8852 ns, 12.2 fF | -1.61% 8.22 ps at 1.5213 ns, 17.02 fF |
| sg13g2_nor2_1 | B->Y | default | cell_fall | -12.82% 61.73 ps at 1.8852 ns, 12.2 fF | -2.12% 10.69 ps at 1.5213 ns, 17.02 fF |
| sg13g2_nor2_1 | B->Y | default | fall_transition | -9.90% 24.78 ps at 0.9519 ns, 12.2 fF | +2.13% 2.29 ps at 0.2067 ns, 17.02 fF |
| sg13g2_a21oi_1 | A1->Y | default | cell_rise | -10.87% 63.41 ps at 1.8852 ns, 12.2 fF | -1.86% 13.20 ps at 2.1435 ns, 17.02 fF |
| sg13g2_a21oi_1 | A1->Y | default | rise_transition | -5.63% 24.47 ps at 1.8852 ns, 12.2 fF | +1.66% 2.30 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_a21oi_1 | A1->Y | default | cell_fall | -8.27% 36.81 ps at 0.9519 ns, 12.2 fF | -1.58% 2.64 ps at 0.2517 ns, 3.5184 fF |
| sg13g2_a21oi_1 | A1->Y | default | fall_transition | -8.92% 41.31 ps at 1.8852 ns, 12.2 fF | +2.05% 4.03 ps at 0.2517 ns, 17.02 fF |
| sg13g2_a21oi_1 | A2->Y | default | cell_rise | -8.66% 53.65 ps at 1.8852 ns, 12.2 fF | -1.63% 4.98 ps at 0.4851 ns, 7.7383 fF |
| sg13g2_a21oi_1 | A2->Y | default | rise_transition | -5.85% 25.81 ps at 1.8852 ns, 12.2 fF | +1.48% 0.89 ps at 0.1353 ns, 1 fF |
| sg13g2_a21oi_1 | A2->Y | default | cell_fall | -7.88% 49.53 ps at 1.8852 ns, 12.2 fF | -1.70% 4.82 ps at 0.4851 ns, 7.7383 fF |
| sg13g2_a21oi_1 | A2->Y | default | fall_transition | -6.93% 27.66 ps at 1.8852 ns, 12.2 fF | +1.66% 1.96 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_a21oi_1 | B1->Y | default | cell_rise | -9.33% 43.71 ps at 0.9519 ns, 12.2 fF | -1.15% 14.99 ps at 2.1435 ns, 51.9 fF |
| sg13g2_a21oi_1 | B1->Y | default | rise_transition | -9.13% 46.98 ps at 1.8852 ns, 12.2 fF | +1.10% 0.73 ps at 0.080295 ns, 1.5997 fF |
| sg13g2_a21oi_1 | B1->Y | default | cell_fall | -12.52% 60.66 ps at 1.8852 ns, 12.2 fF | -1.26% 12.47 ps at 2.1435 ns, 51.9 fF |
| sg13g2_a21oi_1 | B1->Y | default | fall_transition | +14.93% 3.65 ps at 0.0576 ns, 1 fF | +1.63% 0.64 ps at 0.080295 ns, 3.5184 fF |
| sg13g2_a21oi_1 | B1->Y | A1=0,A2=0 | cell_rise | -12.23% 48.68 ps at 0.9519 ns, 12.2 fF | -1.27% 14.56 ps at 2.1435 ns, 51.9 fF |
| sg13g2_a21oi_1 | B1->Y | A1=0,A2=0 | rise_transition | -10.04% 31.21 ps at 0.9519 ns, 12.2 fF | +1.37% 0.53 ps at 0.053189 ns, 1.5997 fF |
| sg13g2_a21oi_1 | B1->Y | A1=0,A2=0 | cell_fall | -12.55% 60.61 ps at 1.8852 ns, 12.2 fF | -1.26% 12.44 ps at 2.1435 ns, 51.9 fF |
| sg13g2_a21oi_1 | B1->Y | A1=0,A2=0 | fall_transition | -10.04% 25.11 ps at 0.9519 ns, 12.2 fF | +4.12% 0.69 ps at 0.030494 ns, 1 fF |
| sg13g2_a21oi_1 | B1->Y | A1=0,A2=1 | cell_rise | -11.68% 51.36 ps at 0.9519 ns, 12.2 fF | -1.21% 15.44 ps at 2.1435 ns, 51.9 fF |
| sg13g2_a21oi_1 | B1->Y | A1=0,A2=1 | rise_transition | -9.63% 48.74 ps at 1.8852 ns, 12.2 fF | +1.55% 0.71 ps at 0.053189 ns, 1 fF |
| sg13g2_a21oi_1 | B1->Y | A1=0,A2=1 | cell_fall | -12.83% 61.74 ps at 1.8852 ns, 12.2 fF | -1.27% 12.51 ps at 2.1435 ns, 51.9 fF |
| sg13g2_a21oi_1 | B1->Y | A1=0,A2=1 | fall_transition | -9.91% 24.79 ps at 0.9519 ns, 12.2 fF | +1.86% 0.63 ps at 0.080295 ns, 3.5184 fF |
| sg13g2_a21oi_1 | B1->Y | A1=1,A2=0 | cell_rise | -9.33% 43.71 ps at 0.9519 ns, 12.2 fF | -1.15% 14.99 ps at 2.1435 ns, 51.9 fF |
| sg13g2_a21oi_1 | B1->Y | A1=1,A2=0 | rise_transition | -9.13% 46.98 ps at 1.8852 ns, 12.2 fF | +1.10% 0.73 ps at 0.080295 ns, 1.5997 fF |
| sg13g2_a21oi_1 | B1->Y | A1=1,A2=0 | cell_fall | -12.52% 60.66 ps at 1.8852 ns, 12.2 fF | -1.26% 12.47 ps at 2.1435 ns, 51.9 fF |
| sg13g2_a21oi_1 | B1->Y | A1=1,A2=0 | fall_transition | +14.93% 3.65 ps at 0.0576 ns, 1 fF | +1.63% 0.64 ps at 0.080295 ns, 3.5184 fF |
| sg13g2_nor3_1 | A->Y | default | cell_rise | -7.51% 49.77 ps at 1.8852 ns, 12.2 fF | -1.33% 5.87 ps at 2.1435 ns, 2.9187 fF |
| sg13g2_nor3_1 | A->Y | default | rise_transition | -2.61% 12.63 ps at 1.8852 ns, 12.2 fF | +0.63% 0.82 ps at 0.2844 ns, 2.9187 fF |
| sg13g2_nor3_1 | A->Y | default | cell_fall | -7.80% 42.45 ps at 1.8852 ns, 12.2 fF | -1.71% 1.69 ps at 0.1353 ns, 2.9187 fF |
| sg13g2_nor3_1 | A->Y | default | fall_transition | -7.84% 32.16 ps at 1.8852 ns, 12.2 fF | +2.16% 1.49 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_nor3_1 | B->Y | default | cell_rise | -8.73% 61.61 ps at 1.8852 ns, 12.2 fF | -1.17% 6.37 ps at 1.5213 ns, 7.7383 fF |
| sg13g2_nor3_1 | B->Y | default | rise_transition | -5.10% 27.65 ps at 1.8852 ns, 12.2 fF | +1.74% 1.54 ps at 0.1353 ns, 1 fF |
| sg13g2_nor3_1 | B->Y | default | cell_fall | -9.20% 47.39 ps at 1.8852 ns, 12.2 fF | -1.41% 1.39 ps at 0.1353 ns, 3.5184 fF |
| sg13g2_nor3_1 | B->Y | default | fall_transition | -8.32% 33.91 ps at 1.8852 ns, 12.2 fF | +2.40% 1.56 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_nor3_1 | C->Y | default | cell_rise | -9.39% 49.97 ps at 0.9519 ns, 12.2 fF | -1.73% 13.02 ps at 1.5213 ns, 17.02 fF |
| sg13g2_nor3_1 | C->Y | default | rise_transition | -8.05% 48.05 ps at 1.8852 ns, 12.2 fF | -1.42% 10.39 ps at 2.1435 ns, 17.02 fF |
| sg13g2_nor3_1 | C->Y | default | cell_fall | -12.08% 57.70 ps at 1.8852 ns, 12.2 fF | -2.10% 12.30 ps at 2.1435 ns, 17.02 fF |
| sg13g2_nor3_1 | C->Y | default | fall_transition | -8.54% 34.54 ps at 1.8852 ns, 12.2 fF | +1.99% 2.13 ps at 0.2067 ns, 17.02 fF |
| sg13g2_mux2_1 | A0->X | default | cell_rise | -4.55% 26.15 ps at 1.8852 ns, 12.2 fF | -1.41% 3.96 ps at 0.4851 ns, 1.5997 fF |
| sg13g2_mux2_1 | A0->X | default | rise_transition | +4.87% 5.47 ps at 0.6408 ns, 12.2 fF | +1.47% 2.20 ps at 1.0813 ns, 17.02 fF |
| sg13g2_mux2_1 | A0->X | default | cell_fall | -3.52% 22.06 ps at 1.8852 ns, 12.2 fF | -1.42% 5.76 ps at 0.4851 ns, 17.02 fF |
| sg13g2_mux2_1 | A0->X | default | fall_transition | -3.38% 5.99 ps at 2.5074 ns, 12.2 fF | -1.06% 1.28 ps at 1.5213 ns, 3.5184 fF |
| sg13g2_mux2_1 | A1->X | default | cell_rise | -4.56% 26.15 ps at 1.8852 ns, 12.2 fF | -1.41% 3.96 ps at 0.4851 ns, 1.5997 fF |
| sg13g2_mux2_1 | A1->X | default | rise_transition | +4.86% 5.45 ps at 0.6408 ns, 12.2 fF | +1.47% 2.20 ps at 1.0813 ns, 17.02 fF |
| sg13g2_mux2_1 | A1->X | default | cell_fall | -3.52% 22.08 ps at 1.8852 ns, 12.2 fF | -1.42% 5.75 ps at 0.4851 ns, 17.02 fF |
| sg13g2_mux2_1 | A1->X | default | fall_transition | -3.37% 5.97 ps at 2.5074 ns, 12.2 fF | -1.06% 1.28 ps at 1.5213 ns, 3.5184 fF |
| sg13g2_mux2_1 | S->X | default | cell_rise | -4.07% 24.17 ps at 1.8852 ns, 12.2 fF | -2.43% 14.72 ps at 1.8852 ns, 14.119 fF |
| sg13g2_mux2_1 | S->X | default | rise_transition | +2.61% 2.65 ps at 0.6408 ns, 12.2 fF | -2.41% 1.99 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_mux2_1 | S->X | default | cell_fall | -2.93% 7.92 ps at 0.0186 ns, 12.2 fF | -1.46% 7.44 ps at 0.9519 ns, 14.119 fF |
| sg13g2_mux2_1 | S->X | default | fall_transition | -3.46% 4.72 ps at 2.5074 ns, 12.2 fF | -2.25% 1.90 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_mux2_1 | S->X | A0=0,A1=1 | cell_rise | -4.07% 24.17 ps at 1.8852 ns, 12.2 fF | -2.43% 14.72 ps at 1.8852 ns, 14.119 fF |
| sg13g2_mux2_1 | S->X | A0=0,A1=1 | rise_transition | +2.61% 2.65 ps at 0.6408 ns, 12.2 fF | -2.41% 1.99 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_mux2_1 | S->X | A0=0,A1=1 | cell_fall | -3.95% 24.36 ps at 1.8852 ns, 12.2 fF | -2.38% 14.95 ps at 1.8852 ns, 14.119 fF |
| sg13g2_mux2_1 | S->X | A0=0,A1=1 | fall_transition | -3.46% 4.72 ps at 2.5074 ns, 12.2 fF | -2.25% 1.90 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_mux2_1 | S->X | A0=1,A1=0 | cell_rise | -2.05% 11.13 ps at 1.8852 ns, 12.2 fF | -1.45% 7.21 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_mux2_1 | S->X | A0=1,A1=0 | rise_transition | +2.14% 2.07 ps at 2.5074 ns, 12.2 fF | +1.25% 1.35 ps at 2.5074 ns, 14.119 fF |
| sg13g2_mux2_1 | S->X | A0=1,A1=0 | cell_fall | -2.93% 7.92 ps at 0.0186 ns, 12.2 fF | -1.48% 9.20 ps at 1.8852 ns, 14.119 fF |
| sg13g2_mux2_1 | S->X | A0=1,A1=0 | fall_transition | -0.93% 0.83 ps at 0.4851 ns, 12.2 fF | -0.86% 0.40 ps at 0.0576 ns, 2.9187 fF |
| sg13g2_buf_8 | A->X | default | cell_rise | -6.27% 32.32 ps at 1.8852 ns, 94.1 fF | -2.23% 7.64 ps at 0.9519 ns, 32.146 fF |
| sg13g2_buf_8 | A->X | default | rise_transition | +6.32% 5.88 ps at 0.4851 ns, 94.1 fF | -2.25% 2.42 ps at 1.8852 ns, 32.146 fF |
| sg13g2_buf_8 | A->X | default | cell_fall | -6.05% 30.30 ps at 1.8852 ns, 94.1 fF | -2.23% 10.04 ps at 1.8852 ns, 32.146 fF |
| sg13g2_buf_8 | A->X | default | fall_transition | +3.30% 2.95 ps at 0.6408 ns, 94.1 fF | +4.00% 0.81 ps at 0.1353 ns, 1 fF |

### Cost

Points are arc-state points (both output edges, a coarse and a measured transient each). CPU seconds are GNU time's user plus system seconds of each ngspice deck, as the deck's cache entry recorded them when it ran (so a study read back from the cache states the cost of the runs behind it), summed; the study's decks and the final sweep's are counted apart. The check round alone runs (n1 - 1) n2 + n1 (n2 - 1) + (n1 - 1)(n2 - 1) midpoints on an n1 x n2 grid: 120 on 7 x 7, 2.45 times its 49 points.

| cell | arc-states | final grid points | study points | study / grid | study decks | study CPU s | CPU s a point | sweep CPU s |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| sg13g2_nor2_1 | 2 | 336 | 1604 | 4.77 | 43 | 379.7 | 0.237 | 85.9 |
| sg13g2_a21oi_1 | 5 | 807 | 3860 | 4.78 | 99 | 1181.0 | 0.306 | 265.9 |
| sg13g2_nor3_1 | 3 | 481 | 2307 | 4.80 | 61 | 1023.8 | 0.444 | 235.5 |
| sg13g2_mux2_1 | 6 | 512 | 2184 | 4.27 | 55 | 1024.7 | 0.469 | 256.9 |
| sg13g2_buf_8 | 1 | 70 | 286 | 4.09 | 10 | 73.1 | 0.256 | 14.6 |
| all | | 2206 | 10241 | 4.64 | | 3682.3 | 0.360 | 858.8 |

This run ran 274 of the 274 decks (study and final sweep) and read the other 0 from the cache, where an earlier run of the same deck text left them with their CPU seconds.

### Second simulation

Every grid point was run twice: in the loop (its own deck and window) and in the final sweep (a chain deck). The two must agree within 0.25% at every grid point (an arc past it fails its check). Greatest differences:
- 0.000%, 0.000 ps: rise_delay of sg13g2_nor2_1 A Y state B=0 at slew 0.0186 ns, load 1 fF
- 0.000%, 0.000 ps: rise_delay of sg13g2_nor2_1 A Y state B=0 at slew 0.0186 ns, load 1 fF

### Left out

None: every arc's check round passed.
## Run: midpoints 2026-12-23 06:20 UTC

Cells: sg13g2_inv_1 sg13g2_buf_1 sg13g2_nand2_1 sg13g2_xnor2_1 sg13g2_nand2_2

Command: `alvos midpoints -corner slow_1p08V_125C -cells {sg13g2_inv_1 sg13g2_buf_1 sg13g2_nand2_1 sg13g2_xnor2_1 sg13g2_nand2_2} -jobs 3 -rounds 6 -ratio 1.2`, run in 14 min 28 s wall on this machine (decks found in the cache are not run again) with ngspice-45. Its lines in grids/slow_1p08V_125C.tsv name this run.

Limits: at most 6 insertion rounds; an interval whose ends lie within a ratio of 1.2 is not split.

### Arcs

| cell | arc | index_1 (ns) count, added | index_2 (pF) count, added | rounds | check |
|---|---|---|---|---:|---|
| sg13g2_inv_1 | A->Y | 14: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796 | 16: 0.0021994, 0.00326179, 0.00483736, 0.00717398, 0.0106393, 0.0157784, 0.0302093, 0.0502713, 0.0836564 | 3 | pass |
| sg13g2_buf_1 | A->X | 7:  | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_nand2_1 | A->Y | 16: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.4992, 1.7796, 2.1124 | 12: 0.0021994, 0.00483736, 0.0106393, 0.0302093, 0.0502713 | 2 | pass |
| sg13g2_nand2_1 | B->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 12: 0.0021994, 0.00483736, 0.0106393, 0.0302093, 0.0502713 | 2 | pass |
| sg13g2_xnor2_1 | A->Y | 8: 1.7796 | 11: 0.00483736, 0.00717398, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_xnor2_1 | B->Y | 12: 0.23941, 0.28082, 0.45943, 0.89963, 1.7796 | 12: 0.0021994, 0.00483736, 0.00717398, 0.00873647, 0.0106393 | 4 | pass |
| sg13g2_nand2_2 | A->Y | 14: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796 | 16: 0.00261554, 0.00423002, 0.00684105, 0.0110638, 0.0178931, 0.0289378, 0.0604185, 0.100542, 0.167313 | 3 | pass |
| sg13g2_nand2_2 | B->Y | 18: 0.042388, 0.06399, 0.23941, 0.45943, 0.54259, 0.75926, 0.89963, 1.0659, 1.4992, 1.7796, 2.1124 | 13: 0.00261554, 0.00684105, 0.0178931, 0.0289378, 0.0604185, 0.100542 | 3 | pass |

### Tables

Worst midpoint error of each table on the kit's grid (first round) and in the check round; the worst is the point furthest past the bar (the smaller of its two ratios to 5% and 2 ps). Errors are table minus ngspice.

| cell | arc | group | table | kit grid | check round |
|---|---|---|---|---|---|
| sg13g2_inv_1 | A->Y | default | cell_rise | -14.58% 50.01 ps at 0.9519 ns, 12.2 fF | -1.17% 18.78 ps at 2.1435 ns, 144 fF |
| sg13g2_inv_1 | A->Y | default | rise_transition | -11.80% 31.67 ps at 0.9519 ns, 12.2 fF | +4.98% 0.85 ps at 0.030494 ns, 1 fF |
| sg13g2_inv_1 | A->Y | default | cell_fall | -13.83% 47.11 ps at 0.9519 ns, 12.2 fF | -1.21% 18.51 ps at 2.1435 ns, 144 fF |
| sg13g2_inv_1 | A->Y | default | fall_transition | -11.67% 28.65 ps at 0.9519 ns, 12.2 fF | +4.81% 0.78 ps at 0.030494 ns, 1.5997 fF |
| sg13g2_buf_1 | A->X | default | cell_rise | -4.82% 23.04 ps at 1.8852 ns, 12.2 fF | -2.12% 6.55 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_buf_1 | A->X | default | rise_transition | +6.22% 6.13 ps at 0.6408 ns, 12.2 fF | -2.26% 2.12 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_buf_1 | A->X | default | cell_fall | -4.98% 21.77 ps at 1.8852 ns, 12.2 fF | -2.23% 8.45 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_buf_1 | A->X | default | fall_transition | +4.19% 3.65 ps at 0.6408 ns, 12.2 fF | -2.02% 1.80 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_nand2_1 | A->Y | default | cell_rise | -13.06% 62.01 ps at 1.8852 ns, 12.2 fF | -2.16% 9.36 ps at 1.0813 ns, 17.02 fF |
| sg13g2_nand2_1 | A->Y | default | rise_transition | -9.88% 27.19 ps at 0.9519 ns, 12.2 fF | +1.83% 2.41 ps at 0.2067 ns, 17.02 fF |
| sg13g2_nand2_1 | A->Y | default | cell_fall | -11.05% 45.24 ps at 0.9519 ns, 12.2 fF | -1.88% 9.41 ps at 1.0813 ns, 17.02 fF |
| sg13g2_nand2_1 | A->Y | default | fall_transition | -9.65% 43.45 ps at 1.8852 ns, 12.2 fF | +1.68% 3.17 ps at 0.2844 ns, 17.02 fF |
| sg13g2_nand2_1 | B->Y | default | cell_rise | -10.47% 53.12 ps at 1.8852 ns, 12.2 fF | -1.93% 11.94 ps at 2.1435 ns, 17.02 fF |
| sg13g2_nand2_1 | B->Y | default | rise_transition | -9.79% 42.04 ps at 1.8852 ns, 12.2 fF | +2.18% 1.68 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_nand2_1 | B->Y | default | cell_fall | -10.51% 60.94 ps at 1.8852 ns, 12.2 fF | -1.81% 12.77 ps at 2.1435 ns, 17.02 fF |
| sg13g2_nand2_1 | B->Y | default | fall_transition | -7.54% 29.42 ps at 1.8852 ns, 12.2 fF | +1.66% 0.81 ps at 0.1353 ns, 2.1994 fF |
| sg13g2_xnor2_1 | A->Y | default | cell_rise | +7.18% 13.60 ps at 0.0186 ns, 12.2 fF | -1.80% 6.61 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_xnor2_1 | A->Y | default | rise_transition | -5.81% 26.16 ps at 1.8852 ns, 12.2 fF | -1.37% 2.75 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_xnor2_1 | A->Y | default | cell_fall | -1.96% 17.45 ps at 1.8852 ns, 31.2 fF | -1.79% 6.76 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_xnor2_1 | A->Y | default | fall_transition | -6.75% 26.71 ps at 1.8852 ns, 12.2 fF | +1.68% 9.16 ps at 0.9519 ns, 51.9 fF |
| sg13g2_xnor2_1 | A->Y | B=0 | cell_rise | -8.22% 51.10 ps at 1.8852 ns, 12.2 fF | -2.40% 7.63 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_xnor2_1 | A->Y | B=0 | rise_transition | -5.81% 26.16 ps at 1.8852 ns, 12.2 fF | -1.37% 2.75 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_xnor2_1 | A->Y | B=0 | cell_fall | -8.03% 50.52 ps at 1.8852 ns, 12.2 fF | -2.35% 7.61 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_xnor2_1 | A->Y | B=0 | fall_transition | -6.75% 26.71 ps at 1.8852 ns, 12.2 fF | +1.68% 9.16 ps at 0.9519 ns, 51.9 fF |
| sg13g2_xnor2_1 | A->Y | B=1 | cell_rise | -3.88% 21.18 ps at 1.8852 ns, 12.2 fF | -1.80% 6.61 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_xnor2_1 | A->Y | B=1 | rise_transition | +3.02% 3.24 ps at 0.6408 ns, 12.2 fF | -1.14% 1.14 ps at 2.1435 ns, 2.9187 fF |
| sg13g2_xnor2_1 | A->Y | B=1 | cell_fall | -3.13% 17.71 ps at 1.8852 ns, 12.2 fF | -1.79% 6.76 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_xnor2_1 | A->Y | B=1 | fall_transition | +4.47% 6.76 ps at 1.263 ns, 12.2 fF | -0.72% 0.75 ps at 2.1435 ns, 2.9187 fF |
| sg13g2_xnor2_1 | B->Y | default | cell_rise | +8.15% 14.55 ps at 0.0186 ns, 12.2 fF | -1.67% 11.24 ps at 1.5213 ns, 17.02 fF |
| sg13g2_xnor2_1 | B->Y | default | rise_transition | -8.87% 46.37 ps at 1.8852 ns, 12.2 fF | -1.54% 9.77 ps at 2.1435 ns, 17.02 fF |
| sg13g2_xnor2_1 | B->Y | default | cell_fall | +2.17% 10.59 ps at 1.263 ns, 12.2 fF | -1.83% 13.05 ps at 2.1435 ns, 17.02 fF |
| sg13g2_xnor2_1 | B->Y | default | fall_transition | -6.95% 27.05 ps at 1.8852 ns, 12.2 fF | +2.06% 4.06 ps at 0.39442 ns, 17.02 fF |
| sg13g2_xnor2_1 | B->Y | A=0 | cell_rise | -8.78% 56.23 ps at 1.8852 ns, 12.2 fF | -1.67% 11.24 ps at 1.5213 ns, 17.02 fF |
| sg13g2_xnor2_1 | B->Y | A=0 | rise_transition | -8.87% 46.37 ps at 1.8852 ns, 12.2 fF | -1.54% 9.77 ps at 2.1435 ns, 17.02 fF |
| sg13g2_xnor2_1 | B->Y | A=0 | cell_fall | -10.62% 62.43 ps at 1.8852 ns, 12.2 fF | -1.83% 13.05 ps at 2.1435 ns, 17.02 fF |
| sg13g2_xnor2_1 | B->Y | A=0 | fall_transition | -6.95% 27.05 ps at 1.8852 ns, 12.2 fF | +2.00% 0.82 ps at 0.1353 ns, 1 fF |
| sg13g2_xnor2_1 | B->Y | A=1 | cell_rise | -4.29% 22.38 ps at 1.8852 ns, 12.2 fF | -0.70% 4.01 ps at 2.1435 ns, 17.02 fF |
| sg13g2_xnor2_1 | B->Y | A=1 | rise_transition | +4.72% 5.12 ps at 0.6408 ns, 12.2 fF | +1.19% 1.83 ps at 1.5213 ns, 17.02 fF |
| sg13g2_xnor2_1 | B->Y | A=1 | cell_fall | -3.14% 16.45 ps at 1.8852 ns, 12.2 fF | -0.53% 2.54 ps at 2.1435 ns, 3.5184 fF |
| sg13g2_xnor2_1 | B->Y | A=1 | fall_transition | +3.62% 5.68 ps at 1.263 ns, 12.2 fF | +1.03% 2.14 ps at 2.1435 ns, 17.02 fF |
| sg13g2_nand2_2 | A->Y | default | cell_rise | -16.32% 74.22 ps at 1.8852 ns, 23.9 fF | -1.22% 7.40 ps at 2.1435 ns, 37.869 fF |
| sg13g2_nand2_2 | A->Y | default | rise_transition | -12.38% 33.33 ps at 0.9519 ns, 23.9 fF | +4.78% 0.84 ps at 0.030494 ns, 1.8078 fF |
| sg13g2_nand2_2 | A->Y | default | cell_fall | -13.62% 54.69 ps at 0.9519 ns, 23.9 fF | -1.04% 6.39 ps at 1.5213 ns, 37.869 fF |
| sg13g2_nand2_2 | A->Y | default | fall_transition | -11.91% 52.84 ps at 1.8852 ns, 23.9 fF | +1.16% 0.51 ps at 0.053189 ns, 5.5355 fF |
| sg13g2_nand2_2 | B->Y | default | cell_rise | -13.05% 63.11 ps at 1.8852 ns, 23.9 fF | -1.78% 3.30 ps at 0.39442 ns, 12.367 fF |
| sg13g2_nand2_2 | B->Y | default | rise_transition | -12.20% 51.16 ps at 1.8852 ns, 23.9 fF | +2.23% 1.47 ps at 0.1353 ns, 12.367 fF |
| sg13g2_nand2_2 | B->Y | default | cell_fall | -12.95% 73.46 ps at 1.8852 ns, 23.9 fF | -1.62% 6.16 ps at 1.3811 ns, 12.367 fF |
| sg13g2_nand2_2 | B->Y | default | fall_transition | -9.47% 36.57 ps at 1.8852 ns, 23.9 fF | +1.89% 1.46 ps at 0.1353 ns, 12.367 fF |

### Cost

Points are arc-state points (both output edges, a coarse and a measured transient each). CPU seconds are GNU time's user plus system seconds of each ngspice deck, as the deck's cache entry recorded them when it ran (so a study read back from the cache states the cost of the runs behind it), summed; the study's decks and the final sweep's are counted apart. The check round alone runs (n1 - 1) n2 + n1 (n2 - 1) + (n1 - 1)(n2 - 1) midpoints on an n1 x n2 grid: 120 on 7 x 7, 2.45 times its 49 points.

| cell | arc-states | final grid points | study points | study / grid | study decks | study CPU s | CPU s a point | sweep CPU s |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| sg13g2_inv_1 | 1 | 224 | 1102 | 4.92 | 30 | 98.0 | 0.089 | 22.7 |
| sg13g2_buf_1 | 1 | 63 | 247 | 3.92 | 8 | 43.7 | 0.177 | 14.2 |
| sg13g2_nand2_1 | 2 | 348 | 1661 | 4.77 | 44 | 305.2 | 0.184 | 71.9 |
| sg13g2_xnor2_1 | 4 | 464 | 2140 | 4.61 | 57 | 877.7 | 0.410 | 242.4 |
| sg13g2_nand2_2 | 2 | 458 | 2276 | 4.97 | 60 | 407.0 | 0.179 | 88.8 |
| all | | 1557 | 7426 | 4.77 | | 1731.6 | 0.233 | 440.0 |

This run ran 204 of the 204 decks (study and final sweep) and read the other 0 from the cache, where an earlier run of the same deck text left them with their CPU seconds.

### Second simulation

Every grid point was run twice: in the loop (its own deck and window) and in the final sweep (a chain deck). The two must agree within 0.25% at every grid point (an arc past it fails its check). Greatest differences:
- 0.000%, 0.000 ps: rise_delay of sg13g2_inv_1 A Y state - at slew 0.0186 ns, load 1 fF
- 0.000%, 0.000 ps: rise_delay of sg13g2_inv_1 A Y state - at slew 0.0186 ns, load 1 fF

### Left out

None: every arc's check round passed.
