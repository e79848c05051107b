# Grid study at typ_1p20V_25C

Method: from the kit's grid of each arc, every interval midpoint of every table that write-lib writes (the default table, which holds the slowest side state point by point, and each `when` state's own) in slew, in load and in both is interpolated bilinearly and run directly in ngspice. The default table is judged against the greatest of the states' direct runs there. Where a midpoint misses half the arcs bar (5% and 2 ps, from signoff/alvos.limits.toml), the geometric mean of its interval's ends is inserted on the axis that shows it (both where only the centre misses), within each run's limits. Each round runs only points not run before. The check round judges the final grid as the sweep runs it (one chain deck a cell, the deck write-lib uses) against the loop's direct runs at every midpoint; an arc whose check misses is not written.

Each run below has its own section, the newest first. A later run of some of a run's cells takes their rows out of the earlier section.

## Run: midpoints 2026-12-24 22:53 UTC

Cells: sg13g2_a21o_1 sg13g2_a21o_2 sg13g2_a21oi_2 sg13g2_o21ai_1

Command: `alvos midpoints -corner typ_1p20V_25C -cells {sg13g2_a21o_1 sg13g2_a21o_2 sg13g2_a21oi_2 sg13g2_o21ai_1} -jobs 2 -rounds 6 -ratio 1.2`, run in 48 min 29 s wall on this machine (decks found in the cache are not run again) with ngspice-45. Its lines in grids/typ_1p20V_25C.tsv name this run.

Limits: at most 6 insertion rounds; an interval whose ends lie within a ratio of 1.2 is not split.

### Arcs

| cell | arc | index_1 (ns) count, added | index_2 (pF) count, added | rounds | check |
|---|---|---|---|---:|---|
| sg13g2_a21o_1 | A1->X | 8: 1.7796 | 10: 0.0021994, 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_a21o_1 | A2->X | 8: 1.7796 | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_a21o_1 | B1->X | 10: 0.45943, 0.89963, 1.7796 | 10: 0.0021994, 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_a21o_2 | A1->X | 7:  | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_a21o_2 | A2->X | 7:  | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_a21o_2 | B1->X | 10: 0.45943, 0.89963, 1.7796 | 11: 0.00261554, 0.00684105, 0.0178931, 0.0289378 | 3 | pass |
| sg13g2_a21oi_2 | A1->Y | 15: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.4992, 1.7796, 2.1124 | 11: 0.00261554, 0.00684105, 0.0178931, 0.0289378 | 3 | pass |
| sg13g2_a21oi_2 | A2->Y | 11: 0.042388, 0.45943, 0.89963, 1.7796 | 10: 0.00684105, 0.0178931, 0.0289378 | 3 | pass |
| sg13g2_a21oi_2 | B1->Y | 14: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796 | 16: 0.00261554, 0.00423002, 0.00684105, 0.0110638, 0.0178931, 0.0289378, 0.0604185, 0.100542, 0.167313 | 3 | pass |
| sg13g2_o21ai_1 | A1->Y | 10: 0.042388, 0.89963, 1.7796 | 10: 0.00483736, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_o21ai_1 | A2->Y | 12: 0.042388, 0.06399, 0.45943, 0.89963, 1.7796 | 10: 0.0021994, 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_o21ai_1 | B1->Y | 15: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796, 2.1124 | 11: 0.0021994, 0.00483736, 0.0106393, 0.0836564 | 2 | pass |

### Tables

Worst midpoint error of each table on the kit's grid (first round) and in the check round; the worst is the point furthest past the bar (the smaller of its two ratios to 5% and 2 ps). Errors are table minus ngspice.

| cell | arc | group | table | kit grid | check round |
|---|---|---|---|---|---|
| sg13g2_a21o_1 | A1->X | default | cell_rise | -4.24% 18.39 ps at 1.8852 ns, 12.2 fF | -1.59% 4.98 ps at 0.9519 ns, 7.7383 fF |
| sg13g2_a21o_1 | A1->X | default | rise_transition | +4.02% 2.73 ps at 0.4851 ns, 12.2 fF | -1.47% 0.68 ps at 0.9519 ns, 1.5997 fF |
| sg13g2_a21o_1 | A1->X | default | cell_fall | -4.86% 17.29 ps at 1.8852 ns, 12.2 fF | -1.52% 4.16 ps at 0.9519 ns, 7.7383 fF |
| sg13g2_a21o_1 | A1->X | default | fall_transition | -5.70% 6.04 ps at 2.5074 ns, 12.2 fF | -1.22% 0.62 ps at 0.9519 ns, 3.5184 fF |
| sg13g2_a21o_1 | A2->X | default | cell_rise | -4.02% 17.48 ps at 1.8852 ns, 12.2 fF | -1.76% 5.12 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_a21o_1 | A2->X | default | rise_transition | -3.66% 3.74 ps at 2.5074 ns, 12.2 fF | -1.96% 0.91 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_a21o_1 | A2->X | default | cell_fall | -4.29% 16.85 ps at 1.8852 ns, 12.2 fF | -1.72% 4.79 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_a21o_1 | A2->X | default | fall_transition | -5.22% 5.18 ps at 2.5074 ns, 12.2 fF | -2.02% 0.94 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_a21o_1 | B1->X | default | cell_rise | -6.52% 23.20 ps at 1.8852 ns, 12.2 fF | -1.53% 2.08 ps at 0.2517 ns, 3.5184 fF |
| sg13g2_a21o_1 | B1->X | default | rise_transition | +6.88% 4.41 ps at 0.3294 ns, 12.2 fF | +4.52% 0.77 ps at 0.0576 ns, 1 fF |
| sg13g2_a21o_1 | B1->X | default | cell_fall | -4.34% 17.58 ps at 1.8852 ns, 12.2 fF | -1.33% 2.86 ps at 0.2517 ns, 17.02 fF |
| sg13g2_a21o_1 | B1->X | default | fall_transition | -4.37% 4.61 ps at 2.5074 ns, 12.2 fF | +2.78% 0.71 ps at 0.1353 ns, 2.1994 fF |
| sg13g2_a21o_1 | B1->X | A1=0,A2=0 | cell_rise | -5.38% 17.63 ps at 1.8852 ns, 12.2 fF | -1.49% 0.93 ps at 0.0576 ns, 1 fF |
| sg13g2_a21o_1 | B1->X | A1=0,A2=0 | rise_transition | +5.51% 3.37 ps at 0.3294 ns, 12.2 fF | +4.82% 0.68 ps at 0.0576 ns, 1 fF |
| sg13g2_a21o_1 | B1->X | A1=0,A2=0 | cell_fall | -5.10% 16.87 ps at 1.8852 ns, 12.2 fF | -1.31% 1.88 ps at 0.2517 ns, 3.5184 fF |
| sg13g2_a21o_1 | B1->X | A1=0,A2=0 | fall_transition | -4.30% 4.38 ps at 2.5074 ns, 12.2 fF | +0.88% 0.55 ps at 0.1353 ns, 17.02 fF |
| sg13g2_a21o_1 | B1->X | A1=0,A2=1 | cell_rise | -5.56% 17.93 ps at 1.8852 ns, 12.2 fF | -1.51% 0.95 ps at 0.0576 ns, 1 fF |
| sg13g2_a21o_1 | B1->X | A1=0,A2=1 | rise_transition | +5.52% 3.37 ps at 0.3294 ns, 12.2 fF | +4.74% 0.67 ps at 0.0576 ns, 1 fF |
| sg13g2_a21o_1 | B1->X | A1=0,A2=1 | cell_fall | -4.77% 17.36 ps at 1.8852 ns, 12.2 fF | -1.23% 2.44 ps at 0.2517 ns, 17.02 fF |
| sg13g2_a21o_1 | B1->X | A1=0,A2=1 | fall_transition | -4.37% 4.61 ps at 2.5074 ns, 12.2 fF | +1.41% 0.47 ps at 0.1353 ns, 4.8374 fF |
| sg13g2_a21o_1 | B1->X | A1=1,A2=0 | cell_rise | -6.52% 23.20 ps at 1.8852 ns, 12.2 fF | -1.53% 2.08 ps at 0.2517 ns, 3.5184 fF |
| sg13g2_a21o_1 | B1->X | A1=1,A2=0 | rise_transition | +6.88% 4.41 ps at 0.3294 ns, 12.2 fF | +4.52% 0.77 ps at 0.0576 ns, 1 fF |
| sg13g2_a21o_1 | B1->X | A1=1,A2=0 | cell_fall | -4.34% 17.58 ps at 1.8852 ns, 12.2 fF | -1.33% 2.86 ps at 0.2517 ns, 17.02 fF |
| sg13g2_a21o_1 | B1->X | A1=1,A2=0 | fall_transition | -3.84% 3.88 ps at 2.5074 ns, 12.2 fF | +3.02% 0.65 ps at 0.1353 ns, 1 fF |
| sg13g2_a21o_2 | A1->X | default | cell_rise | -5.07% 22.83 ps at 1.8852 ns, 23.9 fF | -1.98% 9.25 ps at 1.8852 ns, 32.347 fF |
| sg13g2_a21o_2 | A1->X | default | rise_transition | -4.70% 5.54 ps at 2.5074 ns, 23.9 fF | -2.18% 1.16 ps at 0.9519 ns, 3.9205 fF |
| sg13g2_a21o_2 | A1->X | default | cell_fall | -4.79% 7.36 ps at 0.0186 ns, 23.9 fF | -1.80% 8.11 ps at 1.8852 ns, 32.347 fF |
| sg13g2_a21o_2 | A1->X | default | fall_transition | -5.63% 5.75 ps at 1.8852 ns, 23.9 fF | -1.89% 1.64 ps at 1.8852 ns, 12.367 fF |
| sg13g2_a21o_2 | A2->X | default | cell_rise | -4.76% 21.37 ps at 1.8852 ns, 23.9 fF | -1.89% 8.79 ps at 1.8852 ns, 32.347 fF |
| sg13g2_a21o_2 | A2->X | default | rise_transition | -4.73% 5.23 ps at 2.5074 ns, 23.9 fF | -2.00% 0.95 ps at 0.9519 ns, 3.9205 fF |
| sg13g2_a21o_2 | A2->X | default | cell_fall | -4.67% 8.45 ps at 0.0576 ns, 23.9 fF | -1.70% 8.29 ps at 1.8852 ns, 32.347 fF |
| sg13g2_a21o_2 | A2->X | default | fall_transition | -5.30% 5.19 ps at 1.8852 ns, 23.9 fF | -1.88% 1.28 ps at 1.8852 ns, 3.9205 fF |
| sg13g2_a21o_2 | B1->X | default | cell_rise | -7.22% 27.10 ps at 1.8852 ns, 23.9 fF | -1.72% 2.40 ps at 0.2517 ns, 4.7283 fF |
| sg13g2_a21o_2 | B1->X | default | rise_transition | +5.66% 3.45 ps at 0.2517 ns, 23.9 fF | +4.62% 0.70 ps at 0.0576 ns, 1 fF |
| sg13g2_a21o_2 | B1->X | default | cell_fall | -4.92% 7.62 ps at 0.0186 ns, 23.9 fF | -1.39% 3.05 ps at 0.2517 ns, 12.367 fF |
| sg13g2_a21o_2 | B1->X | default | fall_transition | -4.71% 5.03 ps at 1.8852 ns, 23.9 fF | +1.09% 0.88 ps at 0.2517 ns, 37.869 fF |
| sg13g2_a21o_2 | B1->X | A1=0,A2=0 | cell_rise | -6.16% 21.66 ps at 1.8852 ns, 23.9 fF | -1.56% 2.08 ps at 0.2517 ns, 4.7283 fF |
| sg13g2_a21o_2 | B1->X | A1=0,A2=0 | rise_transition | +5.71% 3.47 ps at 0.3294 ns, 23.9 fF | +5.74% 0.72 ps at 0.0576 ns, 1 fF |
| sg13g2_a21o_2 | B1->X | A1=0,A2=0 | cell_fall | -5.03% 20.96 ps at 1.8852 ns, 23.9 fF | -1.49% 2.71 ps at 0.2517 ns, 12.367 fF |
| sg13g2_a21o_2 | B1->X | A1=0,A2=0 | fall_transition | -4.73% 5.45 ps at 2.5074 ns, 23.9 fF | +2.85% 0.65 ps at 0.1353 ns, 2.6155 fF |
| sg13g2_a21o_2 | B1->X | A1=0,A2=1 | cell_rise | -6.34% 21.97 ps at 1.8852 ns, 23.9 fF | -1.57% 2.09 ps at 0.2517 ns, 4.7283 fF |
| sg13g2_a21o_2 | B1->X | A1=0,A2=1 | rise_transition | +5.70% 3.47 ps at 0.3294 ns, 23.9 fF | +5.55% 0.70 ps at 0.0576 ns, 1 fF |
| sg13g2_a21o_2 | B1->X | A1=0,A2=1 | cell_fall | -5.24% 7.37 ps at 0.0186 ns, 23.9 fF | -1.46% 2.96 ps at 0.2517 ns, 12.367 fF |
| sg13g2_a21o_2 | B1->X | A1=0,A2=1 | fall_transition | -4.71% 5.03 ps at 1.8852 ns, 23.9 fF | +2.76% 0.67 ps at 0.1353 ns, 1 fF |
| sg13g2_a21o_2 | B1->X | A1=1,A2=0 | cell_rise | -7.22% 27.10 ps at 1.8852 ns, 23.9 fF | -1.72% 2.40 ps at 0.2517 ns, 4.7283 fF |
| sg13g2_a21o_2 | B1->X | A1=1,A2=0 | rise_transition | +5.66% 3.45 ps at 0.2517 ns, 23.9 fF | +4.62% 0.70 ps at 0.0576 ns, 1 fF |
| sg13g2_a21o_2 | B1->X | A1=1,A2=0 | cell_fall | -4.92% 7.62 ps at 0.0186 ns, 23.9 fF | -1.39% 3.05 ps at 0.2517 ns, 12.367 fF |
| sg13g2_a21o_2 | B1->X | A1=1,A2=0 | fall_transition | -4.49% 5.23 ps at 2.5074 ns, 23.9 fF | +1.01% 0.69 ps at 0.2517 ns, 28.938 fF |
| sg13g2_a21oi_2 | A1->Y | default | cell_rise | -13.58% 51.35 ps at 1.8852 ns, 23.9 fF | -1.92% 4.39 ps at 1.0813 ns, 12.367 fF |
| sg13g2_a21oi_2 | A1->Y | default | rise_transition | -6.73% 23.17 ps at 1.8852 ns, 23.9 fF | +1.42% 1.02 ps at 0.1353 ns, 12.367 fF |
| sg13g2_a21oi_2 | A1->Y | default | cell_fall | -9.90% 22.81 ps at 0.4851 ns, 23.9 fF | -1.73% 1.75 ps at 0.1353 ns, 12.367 fF |
| sg13g2_a21oi_2 | A1->Y | default | fall_transition | -10.55% 25.24 ps at 0.9519 ns, 23.9 fF | -1.51% 2.59 ps at 0.77021 ns, 12.367 fF |
| sg13g2_a21oi_2 | A2->Y | default | cell_rise | -10.43% 42.25 ps at 1.8852 ns, 23.9 fF | -1.98% 2.28 ps at 0.2517 ns, 3.9205 fF |
| sg13g2_a21oi_2 | A2->Y | default | rise_transition | -7.60% 26.44 ps at 1.8852 ns, 23.9 fF | +2.40% 0.97 ps at 0.069494 ns, 3.9205 fF |
| sg13g2_a21oi_2 | A2->Y | default | cell_fall | -9.44% 29.17 ps at 0.9519 ns, 23.9 fF | -2.02% 2.17 ps at 0.2517 ns, 3.9205 fF |
| sg13g2_a21oi_2 | A2->Y | default | fall_transition | -8.90% 28.10 ps at 1.8852 ns, 23.9 fF | +2.00% 0.77 ps at 0.069494 ns, 6.8411 fF |
| sg13g2_a21oi_2 | B1->Y | default | cell_rise | -10.82% 26.96 ps at 0.4851 ns, 23.9 fF | -0.96% 15.88 ps at 2.1435 ns, 288 fF |
| sg13g2_a21oi_2 | B1->Y | default | rise_transition | -10.64% 29.34 ps at 0.9519 ns, 23.9 fF | -1.19% 0.58 ps at 0.11312 ns, 2.6155 fF |
| sg13g2_a21oi_2 | B1->Y | default | cell_fall | -15.11% 36.91 ps at 0.9519 ns, 23.9 fF | -2.45% 0.56 ps at 0.030494 ns, 1.8078 fF |
| sg13g2_a21oi_2 | B1->Y | default | fall_transition | +7.87% 3.66 ps at 0.0576 ns, 23.9 fF | +5.48% 0.69 ps at 0.030494 ns, 1.8078 fF |
| sg13g2_a21oi_2 | B1->Y | A1=0,A2=0 | cell_rise | -14.41% 30.12 ps at 0.4851 ns, 23.9 fF | -1.28% 18.62 ps at 2.1435 ns, 288 fF |
| sg13g2_a21oi_2 | B1->Y | A1=0,A2=0 | rise_transition | -12.02% 20.33 ps at 0.4851 ns, 23.9 fF | +3.71% 0.82 ps at 0.030494 ns, 3.4228 fF |
| sg13g2_a21oi_2 | B1->Y | A1=0,A2=0 | cell_fall | -15.21% 37.01 ps at 0.9519 ns, 23.9 fF | -2.47% 0.56 ps at 0.030494 ns, 1.8078 fF |
| sg13g2_a21oi_2 | B1->Y | A1=0,A2=0 | fall_transition | -12.49% 16.09 ps at 0.4851 ns, 23.9 fF | +3.44% 0.65 ps at 0.030494 ns, 8.9524 fF |
| sg13g2_a21oi_2 | B1->Y | A1=0,A2=1 | cell_rise | -13.68% 32.02 ps at 0.4851 ns, 23.9 fF | -1.04% 0.46 ps at 0.053189 ns, 2.6155 fF |
| sg13g2_a21oi_2 | B1->Y | A1=0,A2=1 | rise_transition | -11.37% 30.66 ps at 0.9519 ns, 23.9 fF | +4.09% 0.97 ps at 0.030494 ns, 1.8078 fF |
| sg13g2_a21oi_2 | B1->Y | A1=0,A2=1 | cell_fall | -15.94% 51.56 ps at 1.8852 ns, 23.9 fF | -2.50% 0.57 ps at 0.030494 ns, 1.8078 fF |
| sg13g2_a21oi_2 | B1->Y | A1=0,A2=1 | fall_transition | -12.33% 15.89 ps at 0.4851 ns, 23.9 fF | +3.40% 0.64 ps at 0.030494 ns, 8.9524 fF |
| sg13g2_a21oi_2 | B1->Y | A1=1,A2=0 | cell_rise | -10.82% 26.96 ps at 0.4851 ns, 23.9 fF | -0.96% 15.88 ps at 2.1435 ns, 288 fF |
| sg13g2_a21oi_2 | B1->Y | A1=1,A2=0 | rise_transition | -10.64% 29.34 ps at 0.9519 ns, 23.9 fF | -1.19% 0.58 ps at 0.11312 ns, 2.6155 fF |
| sg13g2_a21oi_2 | B1->Y | A1=1,A2=0 | cell_fall | -15.11% 36.91 ps at 0.9519 ns, 23.9 fF | -2.45% 0.56 ps at 0.030494 ns, 1.8078 fF |
| sg13g2_a21oi_2 | B1->Y | A1=1,A2=0 | fall_transition | +7.87% 3.66 ps at 0.0576 ns, 23.9 fF | +5.48% 0.69 ps at 0.030494 ns, 1.8078 fF |
| sg13g2_o21ai_1 | A1->Y | default | cell_rise | -6.65% 33.03 ps at 1.8852 ns, 12.2 fF | -1.77% 3.45 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_o21ai_1 | A1->Y | default | rise_transition | -5.70% 21.73 ps at 1.8852 ns, 12.2 fF | +1.42% 0.73 ps at 0.069494 ns, 1 fF |
| sg13g2_o21ai_1 | A1->Y | default | cell_fall | -8.68% 33.73 ps at 1.8852 ns, 12.2 fF | -2.34% 3.65 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_o21ai_1 | A1->Y | default | fall_transition | -6.59% 21.59 ps at 1.8852 ns, 12.2 fF | +2.12% 0.86 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_o21ai_1 | A2->Y | default | cell_rise | -7.38% 22.11 ps at 0.4851 ns, 12.2 fF | -1.55% 2.98 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_o21ai_1 | A2->Y | default | rise_transition | -8.26% 25.33 ps at 0.9519 ns, 12.2 fF | +1.87% 3.98 ps at 0.2517 ns, 17.02 fF |
| sg13g2_o21ai_1 | A2->Y | default | cell_fall | -12.47% 43.67 ps at 1.8852 ns, 12.2 fF | -2.11% 9.12 ps at 2.1435 ns, 17.02 fF |
| sg13g2_o21ai_1 | A2->Y | default | fall_transition | -6.66% 21.45 ps at 1.8852 ns, 12.2 fF | +1.51% 1.85 ps at 0.2517 ns, 17.02 fF |
| sg13g2_o21ai_1 | B1->Y | default | cell_rise | -11.19% 23.99 ps at 0.4851 ns, 12.2 fF | -1.92% 5.04 ps at 0.55012 ns, 17.02 fF |
| sg13g2_o21ai_1 | B1->Y | default | rise_transition | +11.26% 3.61 ps at 0.0576 ns, 1 fF | +3.11% 0.81 ps at 0.030494 ns, 1 fF |
| sg13g2_o21ai_1 | B1->Y | default | cell_fall | -8.37% 33.55 ps at 1.8852 ns, 12.2 fF | -1.60% 5.13 ps at 0.77021 ns, 17.02 fF |
| sg13g2_o21ai_1 | B1->Y | default | fall_transition | -8.30% 20.35 ps at 0.9519 ns, 12.2 fF | -1.46% 4.33 ps at 1.0813 ns, 17.02 fF |
| sg13g2_o21ai_1 | B1->Y | A1=0,A2=1 | cell_rise | -11.57% 24.60 ps at 0.4851 ns, 12.2 fF | -1.96% 5.11 ps at 0.55012 ns, 17.02 fF |
| sg13g2_o21ai_1 | B1->Y | A1=0,A2=1 | rise_transition | -9.97% 15.77 ps at 0.4851 ns, 12.2 fF | +4.20% 0.85 ps at 0.030494 ns, 1.5997 fF |
| sg13g2_o21ai_1 | B1->Y | A1=0,A2=1 | cell_fall | -11.54% 41.72 ps at 1.8852 ns, 12.2 fF | -1.92% 5.73 ps at 0.77021 ns, 17.02 fF |
| sg13g2_o21ai_1 | B1->Y | A1=0,A2=1 | fall_transition | -9.36% 22.28 ps at 0.9519 ns, 12.2 fF | +4.15% 0.84 ps at 0.030494 ns, 1 fF |
| sg13g2_o21ai_1 | B1->Y | A1=1,A2=0 | cell_rise | -11.19% 23.99 ps at 0.4851 ns, 12.2 fF | -1.92% 5.04 ps at 0.55012 ns, 17.02 fF |
| sg13g2_o21ai_1 | B1->Y | A1=1,A2=0 | rise_transition | +11.26% 3.61 ps at 0.0576 ns, 1 fF | +3.11% 0.81 ps at 0.030494 ns, 1 fF |
| sg13g2_o21ai_1 | B1->Y | A1=1,A2=0 | cell_fall | -8.37% 33.55 ps at 1.8852 ns, 12.2 fF | -1.60% 5.13 ps at 0.77021 ns, 17.02 fF |
| sg13g2_o21ai_1 | B1->Y | A1=1,A2=0 | fall_transition | -8.30% 20.35 ps at 0.9519 ns, 12.2 fF | -1.46% 4.33 ps at 1.0813 ns, 17.02 fF |
| sg13g2_o21ai_1 | B1->Y | A1=1,A2=1 | cell_rise | -11.47% 24.38 ps at 0.4851 ns, 12.2 fF | -1.95% 5.08 ps at 0.55012 ns, 17.02 fF |
| sg13g2_o21ai_1 | B1->Y | A1=1,A2=1 | rise_transition | -10.07% 15.92 ps at 0.4851 ns, 12.2 fF | +4.18% 0.84 ps at 0.030494 ns, 1.5997 fF |
| sg13g2_o21ai_1 | B1->Y | A1=1,A2=1 | cell_fall | -12.29% 40.66 ps at 1.8852 ns, 12.2 fF | -2.03% 7.35 ps at 1.5213 ns, 17.02 fF |
| sg13g2_o21ai_1 | B1->Y | A1=1,A2=1 | fall_transition | -9.84% 14.54 ps at 0.4851 ns, 12.2 fF | +4.44% 0.79 ps at 0.030494 ns, 1.5997 fF |

### Cost

Points are arc-state points (both output edges, a coarse and a measured transient each). CPU seconds are GNU time's user plus system seconds of each ngspice deck, as the deck's cache entry recorded them when it ran (so a study read back from the cache states the cost of the runs behind it), summed; the study's decks and the final sweep's are counted apart. The check round alone runs (n1 - 1) n2 + n1 (n2 - 1) + (n1 - 1)(n2 - 1) midpoints on an n1 x n2 grid: 120 on 7 x 7, 2.45 times its 49 points.

| cell | arc-states | final grid points | study points | study / grid | study decks | study CPU s | CPU s a point | sweep CPU s |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| sg13g2_a21o_1 | 5 | 452 | 1949 | 4.31 | 49 | 389.9 | 0.200 | 108.4 |
| sg13g2_a21o_2 | 5 | 456 | 1991 | 4.37 | 50 | 401.3 | 0.202 | 108.2 |
| sg13g2_a21oi_2 | 5 | 947 | 4607 | 4.86 | 117 | 692.7 | 0.150 | 168.7 |
| sg13g2_o21ai_1 | 5 | 715 | 3335 | 4.66 | 85 | 530.9 | 0.159 | 134.2 |
| all | | 2570 | 11882 | 4.62 | | 2014.7 | 0.170 | 519.5 |

This run ran 305 of the 305 decks (study and final sweep) and read the other 0 from the cache, where an earlier run of the same deck text left them with their CPU seconds.

### Second simulation

Every grid point was run twice: in the loop (its own deck and window) and in the final sweep (a chain deck). The two must agree within 0.25% at every grid point (an arc past it fails its check). Greatest differences:
- 0.000%, 0.000 ps: rise_delay of sg13g2_a21o_1 A1 X state A2=1,B1=0 at slew 0.0186 ns, load 1 fF
- 0.000%, 0.000 ps: rise_delay of sg13g2_a21o_1 A1 X state A2=1,B1=0 at slew 0.0186 ns, load 1 fF

### Left out

None: every arc's check round passed.
## Run: midpoints 2026-12-24 20:26 UTC

Cells: sg13g2_a221oi_1 sg13g2_a22oi_1

Command: `alvos midpoints -corner typ_1p20V_25C -cells {sg13g2_a221oi_1 sg13g2_a22oi_1} -jobs 2 -rounds 6 -ratio 1.2`, run in 147 min 10 s wall on this machine (decks found in the cache are not run again) with ngspice-45. Its lines in grids/typ_1p20V_25C.tsv name this run.

Limits: at most 6 insertion rounds; an interval whose ends lie within a ratio of 1.2 is not split.

### Arcs

| cell | arc | index_1 (ns) count, added | index_2 (pF) count, added | rounds | check |
|---|---|---|---|---:|---|
| sg13g2_a221oi_1 | A1->Y | 9: 0.042388, 0.06399 | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_a221oi_1 | A2->Y | 8: 0.042388 | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_a221oi_1 | B1->Y | 12: 0.042388, 0.06399, 0.45943, 0.89963, 1.7796 | 10: 0.00483736, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_a221oi_1 | B2->Y | 9: 0.042388, 1.7796 | 10: 0.00483736, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_a221oi_1 | C1->Y | 15: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796, 2.1124 | 13: 0.0021994, 0.00483736, 0.0106393, 0.0302093, 0.0502713, 0.0836564 | 2 | pass |
| sg13g2_a22oi_1 | A1->Y | 12: 0.042388, 0.06399, 0.45943, 0.89963, 1.7796 | 11: 0.0021994, 0.00483736, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_a22oi_1 | A2->Y | 10: 0.042388, 0.89963, 1.7796 | 10: 0.00483736, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_a22oi_1 | B1->Y | 12: 0.042388, 0.06399, 0.45943, 0.89963, 1.7796 | 10: 0.0021994, 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_a22oi_1 | B2->Y | 14: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796 | 10: 0.0021994, 0.00483736, 0.0106393 | 2 | pass |

### Tables

Worst midpoint error of each table on the kit's grid (first round) and in the check round; the worst is the point furthest past the bar (the smaller of its two ratios to 5% and 2 ps). Errors are table minus ngspice.

| cell | arc | group | table | kit grid | check round |
|---|---|---|---|---|---|
| sg13g2_a221oi_1 | A1->Y | default | cell_rise | -6.30% 31.41 ps at 1.8852 ns, 12.2 fF | -1.98% 11.26 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a221oi_1 | A1->Y | default | rise_transition | -2.39% 9.27 ps at 1.8852 ns, 12.2 fF | +1.17% 0.83 ps at 0.1353 ns, 1 fF |
| sg13g2_a221oi_1 | A1->Y | default | cell_fall | -6.12% 16.32 ps at 0.4851 ns, 12.2 fF | -2.39% 9.77 ps at 0.9519 ns, 17.02 fF |
| sg13g2_a221oi_1 | A1->Y | default | fall_transition | -5.06% 21.11 ps at 1.8852 ns, 12.2 fF | +2.03% 3.18 ps at 0.2517 ns, 17.02 fF |
| sg13g2_a221oi_1 | A1->Y | A2=1,B1=0,B2=0,C1=0 | cell_rise | -8.39% 38.67 ps at 1.8852 ns, 12.2 fF | -2.45% 6.20 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_a221oi_1 | A1->Y | A2=1,B1=0,B2=0,C1=0 | rise_transition | -2.81% 10.31 ps at 1.8852 ns, 12.2 fF | +1.70% 0.85 ps at 0.1353 ns, 1 fF |
| sg13g2_a221oi_1 | A1->Y | A2=1,B1=0,B2=0,C1=0 | cell_fall | -6.12% 16.32 ps at 0.4851 ns, 12.2 fF | -2.39% 9.77 ps at 0.9519 ns, 17.02 fF |
| sg13g2_a221oi_1 | A1->Y | A2=1,B1=0,B2=0,C1=0 | fall_transition | -6.82% 26.64 ps at 1.8852 ns, 12.2 fF | -2.21% 9.53 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a221oi_1 | A1->Y | A2=1,B1=0,B2=1,C1=0 | cell_rise | -7.94% 37.19 ps at 1.8852 ns, 12.2 fF | -2.27% 5.80 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_a221oi_1 | A1->Y | A2=1,B1=0,B2=1,C1=0 | rise_transition | -2.22% 8.40 ps at 1.8852 ns, 12.2 fF | +1.46% 0.85 ps at 0.1353 ns, 1 fF |
| sg13g2_a221oi_1 | A1->Y | A2=1,B1=0,B2=1,C1=0 | cell_fall | -6.41% 16.85 ps at 0.4851 ns, 12.2 fF | -2.45% 9.85 ps at 0.9519 ns, 17.02 fF |
| sg13g2_a221oi_1 | A1->Y | A2=1,B1=0,B2=1,C1=0 | fall_transition | -6.92% 27.05 ps at 1.8852 ns, 12.2 fF | -2.21% 9.53 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a221oi_1 | A1->Y | A2=1,B1=1,B2=0,C1=0 | cell_rise | -6.30% 31.41 ps at 1.8852 ns, 12.2 fF | -1.98% 11.26 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a221oi_1 | A1->Y | A2=1,B1=1,B2=0,C1=0 | rise_transition | -2.41% 9.35 ps at 1.8852 ns, 12.2 fF | +1.17% 0.83 ps at 0.1353 ns, 1 fF |
| sg13g2_a221oi_1 | A1->Y | A2=1,B1=1,B2=0,C1=0 | cell_fall | -6.28% 16.58 ps at 0.4851 ns, 12.2 fF | -2.42% 9.79 ps at 0.9519 ns, 17.02 fF |
| sg13g2_a221oi_1 | A1->Y | A2=1,B1=1,B2=0,C1=0 | fall_transition | -5.06% 21.11 ps at 1.8852 ns, 12.2 fF | +2.03% 3.18 ps at 0.2517 ns, 17.02 fF |
| sg13g2_a221oi_1 | A2->Y | default | cell_rise | -5.15% 27.16 ps at 1.8852 ns, 12.2 fF | -1.79% 10.68 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a221oi_1 | A2->Y | default | rise_transition | -2.72% 10.80 ps at 1.8852 ns, 12.2 fF | -1.08% 2.99 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_a221oi_1 | A2->Y | default | cell_fall | -5.78% 28.57 ps at 1.8852 ns, 12.2 fF | -2.32% 12.72 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a221oi_1 | A2->Y | default | fall_transition | -4.27% 15.49 ps at 1.8852 ns, 12.2 fF | -1.73% 5.03 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_a221oi_1 | A2->Y | A1=1,B1=0,B2=0,C1=0 | cell_rise | -6.72% 32.89 ps at 1.8852 ns, 12.2 fF | -2.21% 12.31 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a221oi_1 | A2->Y | A1=1,B1=0,B2=0,C1=0 | rise_transition | -3.44% 12.84 ps at 1.8852 ns, 12.2 fF | +1.45% 0.87 ps at 0.1353 ns, 1 fF |
| sg13g2_a221oi_1 | A2->Y | A1=1,B1=0,B2=0,C1=0 | cell_fall | -5.78% 28.57 ps at 1.8852 ns, 12.2 fF | -2.32% 12.72 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a221oi_1 | A2->Y | A1=1,B1=0,B2=0,C1=0 | fall_transition | -5.80% 19.77 ps at 1.8852 ns, 12.2 fF | -1.98% 5.12 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_a221oi_1 | A2->Y | A1=1,B1=0,B2=1,C1=0 | cell_rise | -6.26% 31.23 ps at 1.8852 ns, 12.2 fF | -1.94% 11.04 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a221oi_1 | A2->Y | A1=1,B1=0,B2=1,C1=0 | rise_transition | -2.83% 10.95 ps at 1.8852 ns, 12.2 fF | +1.22% 0.87 ps at 0.1353 ns, 1 fF |
| sg13g2_a221oi_1 | A2->Y | A1=1,B1=0,B2=1,C1=0 | cell_fall | -6.10% 29.58 ps at 1.8852 ns, 12.2 fF | -2.38% 12.86 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a221oi_1 | A2->Y | A1=1,B1=0,B2=1,C1=0 | fall_transition | -5.87% 20.00 ps at 1.8852 ns, 12.2 fF | -2.01% 5.19 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_a221oi_1 | A2->Y | A1=1,B1=1,B2=0,C1=0 | cell_rise | -5.15% 27.16 ps at 1.8852 ns, 12.2 fF | -1.79% 10.68 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a221oi_1 | A2->Y | A1=1,B1=1,B2=0,C1=0 | rise_transition | -2.72% 10.80 ps at 1.8852 ns, 12.2 fF | -1.08% 2.99 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_a221oi_1 | A2->Y | A1=1,B1=1,B2=0,C1=0 | cell_fall | -5.91% 28.88 ps at 1.8852 ns, 12.2 fF | -2.35% 12.77 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a221oi_1 | A2->Y | A1=1,B1=1,B2=0,C1=0 | fall_transition | -4.27% 15.49 ps at 1.8852 ns, 12.2 fF | -1.73% 5.03 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_a221oi_1 | B1->Y | default | cell_rise | -6.89% 36.86 ps at 1.8852 ns, 12.2 fF | -1.33% 2.37 ps at 0.2517 ns, 2.9187 fF |
| sg13g2_a221oi_1 | B1->Y | default | rise_transition | -4.76% 20.95 ps at 1.8852 ns, 12.2 fF | +1.30% 1.68 ps at 0.2517 ns, 4.8374 fF |
| sg13g2_a221oi_1 | B1->Y | default | cell_fall | -7.60% 25.42 ps at 0.9519 ns, 12.2 fF | -2.04% 2.58 ps at 0.2517 ns, 2.9187 fF |
| sg13g2_a221oi_1 | B1->Y | default | fall_transition | +5.83% 2.65 ps at 0.0576 ns, 1 fF | +1.65% 1.44 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_a221oi_1 | B1->Y | A1=0,A2=0,B2=1,C1=0 | cell_rise | -9.17% 41.77 ps at 1.8852 ns, 12.2 fF | -1.78% 2.56 ps at 0.2517 ns, 2.9187 fF |
| sg13g2_a221oi_1 | B1->Y | A1=0,A2=0,B2=1,C1=0 | rise_transition | -5.05% 19.98 ps at 1.8852 ns, 12.2 fF | +1.53% 1.06 ps at 0.1353 ns, 2.9187 fF |
| sg13g2_a221oi_1 | B1->Y | A1=0,A2=0,B2=1,C1=0 | cell_fall | -7.64% 25.42 ps at 0.9519 ns, 12.2 fF | -2.06% 2.57 ps at 0.2517 ns, 2.9187 fF |
| sg13g2_a221oi_1 | B1->Y | A1=0,A2=0,B2=1,C1=0 | fall_transition | -7.66% 19.24 ps at 0.9519 ns, 12.2 fF | +1.85% 1.42 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_a221oi_1 | B1->Y | A1=0,A2=1,B2=1,C1=0 | cell_rise | -8.61% 43.09 ps at 1.8852 ns, 12.2 fF | -1.67% 2.67 ps at 0.2517 ns, 2.9187 fF |
| sg13g2_a221oi_1 | B1->Y | A1=0,A2=1,B2=1,C1=0 | rise_transition | -4.80% 20.64 ps at 1.8852 ns, 12.2 fF | +1.42% 1.19 ps at 0.1353 ns, 2.9187 fF |
| sg13g2_a221oi_1 | B1->Y | A1=0,A2=1,B2=1,C1=0 | cell_fall | -7.82% 34.82 ps at 1.8852 ns, 12.2 fF | -2.08% 2.60 ps at 0.2517 ns, 2.9187 fF |
| sg13g2_a221oi_1 | B1->Y | A1=0,A2=1,B2=1,C1=0 | fall_transition | -7.61% 28.97 ps at 1.8852 ns, 12.2 fF | +1.88% 1.43 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_a221oi_1 | B1->Y | A1=1,A2=0,B2=1,C1=0 | cell_rise | -6.89% 36.86 ps at 1.8852 ns, 12.2 fF | -1.33% 2.37 ps at 0.2517 ns, 2.9187 fF |
| sg13g2_a221oi_1 | B1->Y | A1=1,A2=0,B2=1,C1=0 | rise_transition | -4.76% 20.95 ps at 1.8852 ns, 12.2 fF | +1.30% 1.68 ps at 0.2517 ns, 4.8374 fF |
| sg13g2_a221oi_1 | B1->Y | A1=1,A2=0,B2=1,C1=0 | cell_fall | -7.60% 25.42 ps at 0.9519 ns, 12.2 fF | -2.04% 2.58 ps at 0.2517 ns, 2.9187 fF |
| sg13g2_a221oi_1 | B1->Y | A1=1,A2=0,B2=1,C1=0 | fall_transition | +5.83% 2.65 ps at 0.0576 ns, 1 fF | +1.65% 1.44 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_a221oi_1 | B2->Y | default | cell_rise | -5.68% 32.28 ps at 1.8852 ns, 12.2 fF | -1.65% 6.27 ps at 0.9519 ns, 7.7383 fF |
| sg13g2_a221oi_1 | B2->Y | default | rise_transition | -4.89% 21.97 ps at 1.8852 ns, 12.2 fF | -1.41% 3.05 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_a221oi_1 | B2->Y | default | cell_fall | -7.49% 33.62 ps at 1.8852 ns, 12.2 fF | -2.16% 5.00 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_a221oi_1 | B2->Y | default | fall_transition | -4.52% 16.09 ps at 1.8852 ns, 12.2 fF | +1.77% 0.80 ps at 0.069494 ns, 1 fF |
| sg13g2_a221oi_1 | B2->Y | A1=0,A2=0,B1=1,C1=0 | cell_rise | -7.25% 35.37 ps at 1.8852 ns, 12.2 fF | -1.95% 3.91 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_a221oi_1 | B2->Y | A1=0,A2=0,B1=1,C1=0 | rise_transition | -5.50% 22.13 ps at 1.8852 ns, 12.2 fF | -1.65% 3.10 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_a221oi_1 | B2->Y | A1=0,A2=0,B1=1,C1=0 | cell_fall | -7.48% 33.45 ps at 1.8852 ns, 12.2 fF | -2.14% 4.90 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_a221oi_1 | B2->Y | A1=0,A2=0,B1=1,C1=0 | fall_transition | -6.55% 21.66 ps at 1.8852 ns, 12.2 fF | +2.38% 0.80 ps at 0.069494 ns, 1 fF |
| sg13g2_a221oi_1 | B2->Y | A1=0,A2=1,B1=1,C1=0 | cell_rise | -6.83% 36.57 ps at 1.8852 ns, 12.2 fF | -1.82% 4.03 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_a221oi_1 | B2->Y | A1=0,A2=1,B1=1,C1=0 | rise_transition | -5.23% 22.96 ps at 1.8852 ns, 12.2 fF | -1.57% 3.22 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_a221oi_1 | B2->Y | A1=0,A2=1,B1=1,C1=0 | cell_fall | -7.71% 34.33 ps at 1.8852 ns, 12.2 fF | -2.21% 5.07 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_a221oi_1 | B2->Y | A1=0,A2=1,B1=1,C1=0 | fall_transition | -6.48% 21.54 ps at 1.8852 ns, 12.2 fF | +2.42% 0.81 ps at 0.069494 ns, 1 fF |
| sg13g2_a221oi_1 | B2->Y | A1=1,A2=0,B1=1,C1=0 | cell_rise | -5.68% 32.28 ps at 1.8852 ns, 12.2 fF | -1.65% 6.27 ps at 0.9519 ns, 7.7383 fF |
| sg13g2_a221oi_1 | B2->Y | A1=1,A2=0,B1=1,C1=0 | rise_transition | -4.89% 21.97 ps at 1.8852 ns, 12.2 fF | -1.41% 3.05 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_a221oi_1 | B2->Y | A1=1,A2=0,B1=1,C1=0 | cell_fall | -7.49% 33.62 ps at 1.8852 ns, 12.2 fF | -2.16% 5.00 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_a221oi_1 | B2->Y | A1=1,A2=0,B1=1,C1=0 | fall_transition | -4.52% 16.09 ps at 1.8852 ns, 12.2 fF | +1.77% 0.80 ps at 0.069494 ns, 1 fF |
| sg13g2_a221oi_1 | C1->Y | default | cell_rise | -6.30% 27.81 ps at 0.9519 ns, 12.2 fF | -1.31% 6.93 ps at 1.0813 ns, 17.02 fF |
| sg13g2_a221oi_1 | C1->Y | default | rise_transition | -6.51% 31.69 ps at 1.8852 ns, 12.2 fF | -1.28% 6.43 ps at 1.5213 ns, 17.02 fF |
| sg13g2_a221oi_1 | C1->Y | default | cell_fall | -11.33% 29.39 ps at 0.9519 ns, 12.2 fF | -2.03% 7.50 ps at 1.5213 ns, 17.02 fF |
| sg13g2_a221oi_1 | C1->Y | default | fall_transition | +7.07% 4.06 ps at 0.0576 ns, 12.2 fF | +1.55% 1.30 ps at 0.15182 ns, 17.02 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=0,B1=0,B2=0 | cell_rise | -10.19% 25.31 ps at 0.4851 ns, 12.2 fF | -1.82% 6.38 ps at 0.77021 ns, 17.02 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=0,B1=0,B2=0 | rise_transition | -8.61% 24.40 ps at 0.9519 ns, 12.2 fF | -1.56% 5.39 ps at 1.0813 ns, 17.02 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=0,B1=0,B2=0 | cell_fall | -11.80% 40.59 ps at 1.8852 ns, 12.2 fF | -2.02% 7.42 ps at 1.5213 ns, 17.02 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=0,B1=0,B2=0 | fall_transition | -8.78% 18.34 ps at 0.9519 ns, 12.2 fF | +1.77% 1.15 ps at 0.11312 ns, 17.02 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=0,B1=0,B2=1 | cell_rise | -9.59% 26.21 ps at 0.4851 ns, 12.2 fF | -1.75% 6.75 ps at 0.77021 ns, 17.02 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=0,B1=0,B2=1 | rise_transition | -8.27% 25.59 ps at 0.9519 ns, 12.2 fF | -1.48% 5.60 ps at 1.0813 ns, 17.02 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=0,B1=0,B2=1 | cell_fall | -12.27% 41.79 ps at 1.8852 ns, 12.2 fF | -2.08% 7.58 ps at 1.5213 ns, 17.02 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=0,B1=0,B2=1 | fall_transition | -8.70% 18.24 ps at 0.9519 ns, 12.2 fF | +1.75% 1.14 ps at 0.11312 ns, 17.02 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=0,B1=1,B2=0 | cell_rise | -7.71% 29.66 ps at 0.9519 ns, 12.2 fF | -1.53% 6.23 ps at 0.77021 ns, 17.02 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=0,B1=1,B2=0 | rise_transition | -7.65% 24.30 ps at 0.9519 ns, 12.2 fF | -1.41% 6.42 ps at 1.5213 ns, 17.02 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=0,B1=1,B2=0 | cell_fall | -11.71% 40.37 ps at 1.8852 ns, 12.2 fF | -2.03% 7.48 ps at 1.5213 ns, 17.02 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=0,B1=1,B2=0 | fall_transition | +6.36% 3.27 ps at 0.0576 ns, 12.2 fF | +1.64% 1.28 ps at 0.15182 ns, 17.02 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=1,B1=0,B2=0 | cell_rise | -9.61% 26.08 ps at 0.4851 ns, 12.2 fF | -1.76% 6.75 ps at 0.77021 ns, 17.02 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=1,B1=0,B2=0 | rise_transition | -8.20% 25.36 ps at 0.9519 ns, 12.2 fF | -1.48% 5.60 ps at 1.0813 ns, 17.02 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=1,B1=0,B2=0 | cell_fall | -12.27% 41.79 ps at 1.8852 ns, 12.2 fF | -2.08% 7.59 ps at 1.5213 ns, 17.02 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=1,B1=0,B2=0 | fall_transition | -8.74% 18.30 ps at 0.9519 ns, 12.2 fF | +1.75% 1.14 ps at 0.11312 ns, 17.02 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=1,B1=0,B2=1 | cell_rise | -9.11% 35.32 ps at 0.9519 ns, 12.2 fF | -1.69% 7.05 ps at 0.77021 ns, 17.02 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=1,B1=0,B2=1 | rise_transition | -7.72% 25.88 ps at 0.9519 ns, 12.2 fF | -1.42% 6.81 ps at 1.5213 ns, 17.02 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=1,B1=0,B2=1 | cell_fall | -12.70% 42.90 ps at 1.8852 ns, 12.2 fF | -2.13% 7.74 ps at 1.5213 ns, 17.02 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=1,B1=0,B2=1 | fall_transition | -8.66% 18.20 ps at 0.9519 ns, 12.2 fF | +1.73% 1.12 ps at 0.11312 ns, 17.02 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=1,B1=1,B2=0 | cell_rise | -7.44% 30.92 ps at 0.9519 ns, 12.2 fF | -1.47% 6.48 ps at 0.77021 ns, 17.02 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=1,B1=1,B2=0 | rise_transition | -7.05% 24.32 ps at 0.9519 ns, 12.2 fF | -1.35% 6.64 ps at 1.5213 ns, 17.02 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=1,B1=1,B2=0 | cell_fall | -12.12% 41.41 ps at 1.8852 ns, 12.2 fF | -2.08% 7.62 ps at 1.5213 ns, 17.02 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=1,B1=1,B2=0 | fall_transition | +6.24% 3.21 ps at 0.0576 ns, 12.2 fF | +1.63% 1.27 ps at 0.15182 ns, 17.02 fF |
| sg13g2_a221oi_1 | C1->Y | A1=1,A2=0,B1=0,B2=0 | cell_rise | -7.73% 29.62 ps at 0.9519 ns, 12.2 fF | -1.54% 6.22 ps at 0.77021 ns, 17.02 fF |
| sg13g2_a221oi_1 | C1->Y | A1=1,A2=0,B1=0,B2=0 | rise_transition | -7.58% 24.06 ps at 0.9519 ns, 12.2 fF | -1.40% 6.40 ps at 1.5213 ns, 17.02 fF |
| sg13g2_a221oi_1 | C1->Y | A1=1,A2=0,B1=0,B2=0 | cell_fall | -11.71% 40.38 ps at 1.8852 ns, 12.2 fF | -2.03% 7.48 ps at 1.5213 ns, 17.02 fF |
| sg13g2_a221oi_1 | C1->Y | A1=1,A2=0,B1=0,B2=0 | fall_transition | +6.33% 3.26 ps at 0.0576 ns, 12.2 fF | +1.63% 1.27 ps at 0.15182 ns, 17.02 fF |
| sg13g2_a221oi_1 | C1->Y | A1=1,A2=0,B1=0,B2=1 | cell_rise | -7.44% 30.92 ps at 0.9519 ns, 12.2 fF | -1.47% 6.48 ps at 0.77021 ns, 17.02 fF |
| sg13g2_a221oi_1 | C1->Y | A1=1,A2=0,B1=0,B2=1 | rise_transition | -7.05% 24.32 ps at 0.9519 ns, 12.2 fF | -1.35% 6.64 ps at 1.5213 ns, 17.02 fF |
| sg13g2_a221oi_1 | C1->Y | A1=1,A2=0,B1=0,B2=1 | cell_fall | -12.12% 41.41 ps at 1.8852 ns, 12.2 fF | -2.08% 7.62 ps at 1.5213 ns, 17.02 fF |
| sg13g2_a221oi_1 | C1->Y | A1=1,A2=0,B1=0,B2=1 | fall_transition | +6.24% 3.21 ps at 0.0576 ns, 12.2 fF | +1.63% 1.27 ps at 0.15182 ns, 17.02 fF |
| sg13g2_a221oi_1 | C1->Y | A1=1,A2=0,B1=1,B2=0 | cell_rise | -6.30% 27.81 ps at 0.9519 ns, 12.2 fF | -1.31% 6.93 ps at 1.0813 ns, 17.02 fF |
| sg13g2_a221oi_1 | C1->Y | A1=1,A2=0,B1=1,B2=0 | rise_transition | -6.51% 31.69 ps at 1.8852 ns, 12.2 fF | -1.28% 6.43 ps at 1.5213 ns, 17.02 fF |
| sg13g2_a221oi_1 | C1->Y | A1=1,A2=0,B1=1,B2=0 | cell_fall | -11.33% 29.39 ps at 0.9519 ns, 12.2 fF | -2.03% 7.50 ps at 1.5213 ns, 17.02 fF |
| sg13g2_a221oi_1 | C1->Y | A1=1,A2=0,B1=1,B2=0 | fall_transition | +7.07% 4.06 ps at 0.0576 ns, 12.2 fF | +1.55% 1.30 ps at 0.15182 ns, 17.02 fF |
| sg13g2_a22oi_1 | A1->Y | default | cell_rise | -7.68% 33.95 ps at 1.8852 ns, 12.2 fF | -1.27% 2.30 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_a22oi_1 | A1->Y | default | rise_transition | -3.41% 12.58 ps at 1.8852 ns, 12.2 fF | +1.52% 0.77 ps at 0.1353 ns, 1 fF |
| sg13g2_a22oi_1 | A1->Y | default | cell_fall | -6.28% 16.20 ps at 0.4851 ns, 12.2 fF | -1.73% 2.88 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_a22oi_1 | A1->Y | default | fall_transition | -5.38% 21.78 ps at 1.8852 ns, 12.2 fF | +1.55% 1.40 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_a22oi_1 | A1->Y | A2=1,B1=0,B2=0 | cell_rise | -9.73% 39.19 ps at 1.8852 ns, 12.2 fF | -1.78% 2.84 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_a22oi_1 | A1->Y | A2=1,B1=0,B2=0 | rise_transition | -4.67% 11.12 ps at 0.9519 ns, 12.2 fF | +1.64% 0.90 ps at 0.1353 ns, 3.5184 fF |
| sg13g2_a22oi_1 | A1->Y | A2=1,B1=0,B2=0 | cell_fall | -6.28% 16.20 ps at 0.4851 ns, 12.2 fF | -1.73% 2.88 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_a22oi_1 | A1->Y | A2=1,B1=0,B2=0 | fall_transition | -7.15% 18.16 ps at 0.9519 ns, 12.2 fF | +1.66% 1.35 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_a22oi_1 | A1->Y | A2=1,B1=0,B2=1 | cell_rise | -7.68% 33.95 ps at 1.8852 ns, 12.2 fF | -1.27% 2.30 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_a22oi_1 | A1->Y | A2=1,B1=0,B2=1 | rise_transition | -4.79% 17.64 ps at 1.8852 ns, 12.2 fF | +1.52% 0.77 ps at 0.1353 ns, 1 fF |
| sg13g2_a22oi_1 | A1->Y | A2=1,B1=0,B2=1 | cell_fall | -6.89% 17.36 ps at 0.4851 ns, 12.2 fF | -1.83% 2.95 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_a22oi_1 | A1->Y | A2=1,B1=0,B2=1 | fall_transition | -5.38% 21.78 ps at 1.8852 ns, 12.2 fF | +1.55% 1.40 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_a22oi_1 | A1->Y | A2=1,B1=1,B2=0 | cell_rise | -9.58% 39.64 ps at 1.8852 ns, 12.2 fF | -1.48% 2.51 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_a22oi_1 | A1->Y | A2=1,B1=1,B2=0 | rise_transition | -4.75% 17.22 ps at 1.8852 ns, 12.2 fF | +1.37% 0.85 ps at 0.1353 ns, 3.5184 fF |
| sg13g2_a22oi_1 | A1->Y | A2=1,B1=1,B2=0 | cell_fall | -7.01% 17.58 ps at 0.4851 ns, 12.2 fF | -1.85% 2.96 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_a22oi_1 | A1->Y | A2=1,B1=1,B2=0 | fall_transition | -7.45% 18.81 ps at 0.9519 ns, 12.2 fF | +1.75% 1.38 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_a22oi_1 | A2->Y | default | cell_rise | -6.32% 29.67 ps at 1.8852 ns, 12.2 fF | -1.82% 3.72 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_a22oi_1 | A2->Y | default | rise_transition | -4.32% 16.14 ps at 1.8852 ns, 12.2 fF | +1.28% 0.74 ps at 0.1353 ns, 1 fF |
| sg13g2_a22oi_1 | A2->Y | default | cell_fall | -6.03% 28.61 ps at 1.8852 ns, 12.2 fF | -1.84% 3.45 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_a22oi_1 | A2->Y | default | fall_transition | -4.64% 16.45 ps at 1.8852 ns, 12.2 fF | +1.62% 0.79 ps at 0.069494 ns, 1 fF |
| sg13g2_a22oi_1 | A2->Y | A1=1,B1=0,B2=0 | cell_rise | -7.78% 33.51 ps at 1.8852 ns, 12.2 fF | -2.25% 4.05 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_a22oi_1 | A2->Y | A1=1,B1=0,B2=0 | rise_transition | -5.32% 19.45 ps at 1.8852 ns, 12.2 fF | +2.49% 0.97 ps at 0.069494 ns, 1 fF |
| sg13g2_a22oi_1 | A2->Y | A1=1,B1=0,B2=0 | cell_fall | -6.03% 28.61 ps at 1.8852 ns, 12.2 fF | -1.84% 3.45 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_a22oi_1 | A2->Y | A1=1,B1=0,B2=0 | fall_transition | -6.15% 20.47 ps at 1.8852 ns, 12.2 fF | +2.04% 0.80 ps at 0.069494 ns, 1 fF |
| sg13g2_a22oi_1 | A2->Y | A1=1,B1=0,B2=1 | cell_rise | -6.32% 29.67 ps at 1.8852 ns, 12.2 fF | -1.82% 3.72 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_a22oi_1 | A2->Y | A1=1,B1=0,B2=1 | rise_transition | -5.01% 18.72 ps at 1.8852 ns, 12.2 fF | +1.28% 0.74 ps at 0.1353 ns, 1 fF |
| sg13g2_a22oi_1 | A2->Y | A1=1,B1=0,B2=1 | cell_fall | -6.53% 30.37 ps at 1.8852 ns, 12.2 fF | -1.95% 3.52 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_a22oi_1 | A2->Y | A1=1,B1=0,B2=1 | fall_transition | -4.64% 16.45 ps at 1.8852 ns, 12.2 fF | +1.62% 0.79 ps at 0.069494 ns, 1 fF |
| sg13g2_a22oi_1 | A2->Y | A1=1,B1=1,B2=0 | cell_rise | -7.60% 33.62 ps at 1.8852 ns, 12.2 fF | -2.07% 3.85 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_a22oi_1 | A2->Y | A1=1,B1=1,B2=0 | rise_transition | -5.30% 19.45 ps at 1.8852 ns, 12.2 fF | +1.48% 0.67 ps at 0.069494 ns, 1 fF |
| sg13g2_a22oi_1 | A2->Y | A1=1,B1=1,B2=0 | cell_fall | -6.71% 30.96 ps at 1.8852 ns, 12.2 fF | -1.99% 3.56 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_a22oi_1 | A2->Y | A1=1,B1=1,B2=0 | fall_transition | -6.41% 21.23 ps at 1.8852 ns, 12.2 fF | +2.18% 0.79 ps at 0.069494 ns, 1 fF |
| sg13g2_a22oi_1 | B1->Y | default | cell_rise | -6.82% 25.39 ps at 0.9519 ns, 12.2 fF | -1.63% 2.97 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_a22oi_1 | B1->Y | default | rise_transition | -7.34% 21.98 ps at 0.9519 ns, 12.2 fF | +1.85% 3.59 ps at 0.2517 ns, 17.02 fF |
| sg13g2_a22oi_1 | B1->Y | default | cell_fall | -9.72% 40.16 ps at 1.8852 ns, 12.2 fF | -1.75% 8.79 ps at 2.1435 ns, 17.02 fF |
| sg13g2_a22oi_1 | B1->Y | default | fall_transition | +5.89% 2.04 ps at 0.0576 ns, 1 fF | +1.68% 2.26 ps at 0.2517 ns, 17.02 fF |
| sg13g2_a22oi_1 | B1->Y | A1=0,A2=0,B2=1 | cell_rise | -8.66% 20.46 ps at 0.4851 ns, 12.2 fF | -2.13% 3.21 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_a22oi_1 | B1->Y | A1=0,A2=0,B2=1 | rise_transition | -8.40% 22.20 ps at 0.9519 ns, 12.2 fF | +1.83% 2.74 ps at 0.2517 ns, 17.02 fF |
| sg13g2_a22oi_1 | B1->Y | A1=0,A2=0,B2=1 | cell_fall | -9.73% 40.04 ps at 1.8852 ns, 12.2 fF | -1.73% 7.41 ps at 1.5213 ns, 17.02 fF |
| sg13g2_a22oi_1 | B1->Y | A1=0,A2=0,B2=1 | fall_transition | -6.77% 21.72 ps at 1.8852 ns, 12.2 fF | +1.59% 1.97 ps at 0.2517 ns, 17.02 fF |
| sg13g2_a22oi_1 | B1->Y | A1=0,A2=1,B2=1 | cell_rise | -8.18% 21.69 ps at 0.4851 ns, 12.2 fF | -1.94% 3.31 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_a22oi_1 | B1->Y | A1=0,A2=1,B2=1 | rise_transition | -7.99% 23.40 ps at 0.9519 ns, 12.2 fF | +1.94% 3.65 ps at 0.2517 ns, 17.02 fF |
| sg13g2_a22oi_1 | B1->Y | A1=0,A2=1,B2=1 | cell_fall | -10.09% 41.28 ps at 1.8852 ns, 12.2 fF | -1.79% 8.92 ps at 2.1435 ns, 17.02 fF |
| sg13g2_a22oi_1 | B1->Y | A1=0,A2=1,B2=1 | fall_transition | -6.74% 21.77 ps at 1.8852 ns, 12.2 fF | +1.61% 1.99 ps at 0.2517 ns, 17.02 fF |
| sg13g2_a22oi_1 | B1->Y | A1=1,A2=0,B2=1 | cell_rise | -6.82% 25.39 ps at 0.9519 ns, 12.2 fF | -1.63% 2.97 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_a22oi_1 | B1->Y | A1=1,A2=0,B2=1 | rise_transition | -7.34% 21.98 ps at 0.9519 ns, 12.2 fF | +1.85% 3.59 ps at 0.2517 ns, 17.02 fF |
| sg13g2_a22oi_1 | B1->Y | A1=1,A2=0,B2=1 | cell_fall | -9.76% 40.29 ps at 1.8852 ns, 12.2 fF | -1.75% 8.79 ps at 2.1435 ns, 17.02 fF |
| sg13g2_a22oi_1 | B1->Y | A1=1,A2=0,B2=1 | fall_transition | +5.89% 2.04 ps at 0.0576 ns, 1 fF | +1.68% 2.26 ps at 0.2517 ns, 17.02 fF |
| sg13g2_a22oi_1 | B2->Y | default | cell_rise | -8.19% 21.76 ps at 0.4851 ns, 12.2 fF | -1.60% 5.93 ps at 0.77021 ns, 17.02 fF |
| sg13g2_a22oi_1 | B2->Y | default | rise_transition | -7.69% 22.55 ps at 0.9519 ns, 12.2 fF | -1.42% 5.04 ps at 1.0813 ns, 17.02 fF |
| sg13g2_a22oi_1 | B2->Y | default | cell_fall | -9.92% 22.51 ps at 0.4851 ns, 12.2 fF | -1.78% 5.73 ps at 0.77021 ns, 17.02 fF |
| sg13g2_a22oi_1 | B2->Y | default | fall_transition | +7.96% 2.96 ps at 0.0576 ns, 1 fF | +1.50% 2.00 ps at 0.2067 ns, 17.02 fF |
| sg13g2_a22oi_1 | B2->Y | A1=0,A2=0,B1=1 | cell_rise | -10.75% 40.94 ps at 1.8852 ns, 12.2 fF | -1.91% 6.00 ps at 0.77021 ns, 17.02 fF |
| sg13g2_a22oi_1 | B2->Y | A1=0,A2=0,B1=1 | rise_transition | -8.54% 22.19 ps at 0.9519 ns, 12.2 fF | +3.11% 0.81 ps at 0.030494 ns, 1 fF |
| sg13g2_a22oi_1 | B2->Y | A1=0,A2=0,B1=1 | cell_fall | -9.98% 22.51 ps at 0.4851 ns, 12.2 fF | -1.78% 5.71 ps at 0.77021 ns, 17.02 fF |
| sg13g2_a22oi_1 | B2->Y | A1=0,A2=0,B1=1 | fall_transition | -8.46% 20.53 ps at 0.9519 ns, 12.2 fF | +1.62% 1.99 ps at 0.2067 ns, 17.02 fF |
| sg13g2_a22oi_1 | B2->Y | A1=0,A2=1,B1=1 | cell_rise | -10.15% 25.31 ps at 0.4851 ns, 12.2 fF | -1.82% 6.41 ps at 0.77021 ns, 17.02 fF |
| sg13g2_a22oi_1 | B2->Y | A1=0,A2=1,B1=1 | rise_transition | -8.18% 23.47 ps at 0.9519 ns, 12.2 fF | -1.49% 5.22 ps at 1.0813 ns, 17.02 fF |
| sg13g2_a22oi_1 | B2->Y | A1=0,A2=1,B1=1 | cell_fall | -10.23% 41.66 ps at 1.8852 ns, 12.2 fF | -1.80% 5.77 ps at 0.77021 ns, 17.02 fF |
| sg13g2_a22oi_1 | B2->Y | A1=0,A2=1,B1=1 | fall_transition | -8.36% 20.36 ps at 0.9519 ns, 12.2 fF | +1.63% 2.00 ps at 0.2067 ns, 17.02 fF |
| sg13g2_a22oi_1 | B2->Y | A1=1,A2=0,B1=1 | cell_rise | -8.19% 21.76 ps at 0.4851 ns, 12.2 fF | -1.60% 5.93 ps at 0.77021 ns, 17.02 fF |
| sg13g2_a22oi_1 | B2->Y | A1=1,A2=0,B1=1 | rise_transition | -7.69% 22.55 ps at 0.9519 ns, 12.2 fF | -1.42% 5.04 ps at 1.0813 ns, 17.02 fF |
| sg13g2_a22oi_1 | B2->Y | A1=1,A2=0,B1=1 | cell_fall | -9.92% 22.51 ps at 0.4851 ns, 12.2 fF | -1.78% 5.73 ps at 0.77021 ns, 17.02 fF |
| sg13g2_a22oi_1 | B2->Y | A1=1,A2=0,B1=1 | fall_transition | +7.96% 2.96 ps at 0.0576 ns, 1 fF | +1.50% 2.00 ps at 0.2067 ns, 17.02 fF |

### Cost

Points are arc-state points (both output edges, a coarse and a measured transient each). CPU seconds are GNU time's user plus system seconds of each ngspice deck, as the deck's cache entry recorded them when it ran (so a study read back from the cache states the cost of the runs behind it), summed; the study's decks and the final sweep's are counted apart. The check round alone runs (n1 - 1) n2 + n1 (n2 - 1) + (n1 - 1)(n2 - 1) midpoints on an n1 x n2 grid: 120 on 7 x 7, 2.45 times its 49 points.

| cell | arc-states | final grid points | study points | study / grid | study decks | study CPU s | CPU s a point | sweep CPU s |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| sg13g2_a221oi_1 | 21 | 2844 | 13251 | 4.66 | 330 | 4299.2 | 0.324 | 1112.0 |
| sg13g2_a22oi_1 | 12 | 1476 | 6762 | 4.58 | 168 | 1625.4 | 0.240 | 436.4 |
| all | | 4320 | 20013 | 4.63 | | 5924.6 | 0.296 | 1548.4 |

This run ran 500 of the 500 decks (study and final sweep) and read the other 0 from the cache, where an earlier run of the same deck text left them with their CPU seconds.

### Second simulation

Every grid point was run twice: in the loop (its own deck and window) and in the final sweep (a chain deck). The two must agree within 0.25% at every grid point (an arc past it fails its check). Greatest differences:
- 0.000%, 0.000 ps: rise_delay of sg13g2_a221oi_1 A1 Y state A2=1,B1=0,B2=0,C1=0 at slew 0.0186 ns, load 1 fF
- 0.000%, 0.000 ps: rise_delay of sg13g2_a221oi_1 A1 Y state A2=1,B1=0,B2=0,C1=0 at slew 0.0186 ns, load 1 fF

### Left out

None: every arc's check round passed.
## Run: midpoints 2026-12-24 18:45 UTC

Cells: sg13g2_and2_1 sg13g2_and2_2 sg13g2_and3_1 sg13g2_and3_2 sg13g2_and4_1 sg13g2_and4_2 sg13g2_or2_1 sg13g2_or2_2 sg13g2_or3_1 sg13g2_or3_2 sg13g2_or4_1 sg13g2_or4_2 sg13g2_xor2_1 sg13g2_mux2_2

Command: `alvos midpoints -corner typ_1p20V_25C -cells {sg13g2_and2_1 sg13g2_and2_2 sg13g2_and3_1 sg13g2_and3_2 sg13g2_and4_1 sg13g2_and4_2 sg13g2_or2_1 sg13g2_or2_2 sg13g2_or3_1 sg13g2_or3_2 sg13g2_or4_1 sg13g2_or4_2 sg13g2_xor2_1 sg13g2_mux2_2} -jobs 4 -rounds 6 -ratio 1.2`, run in 35 min 43 s wall on this machine (decks found in the cache are not run again) with ngspice-45. Its lines in grids/typ_1p20V_25C.tsv name this run.

Limits: at most 6 insertion rounds; an interval whose ends lie within a ratio of 1.2 is not split.

### Arcs

| cell | arc | index_1 (ns) count, added | index_2 (pF) count, added | rounds | check |
|---|---|---|---|---:|---|
| sg13g2_and2_1 | A->X | 7:  | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_and2_1 | B->X | 9: 0.89963, 1.7796 | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_and2_2 | A->X | 7:  | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_and2_2 | B->X | 7:  | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_and3_1 | A->X | 9: 0.89963, 1.7796 | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_and3_1 | B->X | 9: 0.89963, 1.7796 | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_and3_1 | C->X | 9: 0.89963, 1.7796 | 10: 0.0021994, 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_and3_2 | A->X | 7:  | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_and3_2 | B->X | 7:  | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_and3_2 | C->X | 7:  | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_and4_1 | A->X | 9: 0.89963, 1.7796 | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_and4_1 | B->X | 9: 0.89963, 1.7796 | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_and4_1 | C->X | 8: 1.7796 | 10: 0.0021994, 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_and4_1 | D->X | 9: 0.89963, 1.7796 | 10: 0.0021994, 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_and4_2 | A->X | 7:  | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_and4_2 | B->X | 7:  | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_and4_2 | C->X | 7:  | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_and4_2 | D->X | 7:  | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_or2_1 | A->X | 7:  | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_or2_1 | B->X | 7:  | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_or2_2 | A->X | 7:  | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_or2_2 | B->X | 7:  | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_or3_1 | A->X | 8: 1.7796 | 10: 0.0021994, 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_or3_1 | B->X | 7:  | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_or3_1 | C->X | 7:  | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_or3_2 | A->X | 7:  | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_or3_2 | B->X | 7:  | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_or3_2 | C->X | 7:  | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_or4_1 | A->X | 8: 1.7796 | 10: 0.0021994, 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_or4_1 | B->X | 8: 1.7796 | 10: 0.0021994, 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_or4_1 | C->X | 7:  | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_or4_1 | D->X | 7:  | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_or4_2 | A->X | 7:  | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_or4_2 | B->X | 7:  | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_or4_2 | C->X | 7:  | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_or4_2 | D->X | 8: 0.23941 | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_xor2_1 | A->X | 9: 0.042388, 1.7796 | 13: 0.0021994, 0.00483736, 0.00717398, 0.0106393, 0.0157784, 0.0302093 | 4 | pass |
| sg13g2_xor2_1 | B->X | 14: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796 | 12: 0.0021994, 0.00483736, 0.00717398, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_mux2_2 | A0->X | 7:  | 10: 0.00261554, 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_mux2_2 | A1->X | 7:  | 10: 0.00261554, 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_mux2_2 | S->X | 7:  | 9: 0.00684105, 0.0178931 | 2 | pass |

### Tables

Worst midpoint error of each table on the kit's grid (first round) and in the check round; the worst is the point furthest past the bar (the smaller of its two ratios to 5% and 2 ps). Errors are table minus ngspice.

| cell | arc | group | table | kit grid | check round |
|---|---|---|---|---|---|
| sg13g2_and2_1 | A->X | default | cell_rise | -5.05% 18.34 ps at 1.8852 ns, 12.2 fF | -1.95% 4.68 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_and2_1 | A->X | default | rise_transition | -4.41% 5.06 ps at 2.5074 ns, 12.2 fF | -2.21% 1.18 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_and2_1 | A->X | default | cell_fall | -5.27% 17.16 ps at 1.8852 ns, 12.2 fF | -2.10% 5.89 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_and2_1 | A->X | default | fall_transition | -4.32% 4.42 ps at 2.5074 ns, 12.2 fF | -2.17% 1.47 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_and2_1 | B->X | default | cell_rise | -4.81% 17.75 ps at 1.8852 ns, 12.2 fF | -1.85% 3.52 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_and2_1 | B->X | default | rise_transition | -4.91% 5.42 ps at 2.5074 ns, 12.2 fF | -1.65% 1.01 ps at 1.5213 ns, 2.9187 fF |
| sg13g2_and2_1 | B->X | default | cell_fall | -4.63% 16.77 ps at 1.8852 ns, 12.2 fF | -1.95% 3.75 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_and2_1 | B->X | default | fall_transition | -3.68% 3.48 ps at 2.5074 ns, 12.2 fF | -1.40% 0.79 ps at 1.5213 ns, 2.9187 fF |
| sg13g2_and2_2 | A->X | default | cell_rise | -5.28% 22.71 ps at 1.8852 ns, 23.9 fF | -2.04% 9.11 ps at 1.8852 ns, 32.347 fF |
| sg13g2_and2_2 | A->X | default | rise_transition | -4.91% 6.34 ps at 2.5074 ns, 23.9 fF | -1.99% 0.85 ps at 0.4851 ns, 3.9205 fF |
| sg13g2_and2_2 | A->X | default | cell_fall | -5.40% 21.31 ps at 1.8852 ns, 23.9 fF | -2.16% 8.87 ps at 1.8852 ns, 32.347 fF |
| sg13g2_and2_2 | A->X | default | fall_transition | -4.69% 4.77 ps at 1.8852 ns, 23.9 fF | -1.95% 1.04 ps at 0.9519 ns, 3.9205 fF |
| sg13g2_and2_2 | B->X | default | cell_rise | -4.99% 21.47 ps at 1.8852 ns, 23.9 fF | -1.94% 8.67 ps at 1.8852 ns, 32.347 fF |
| sg13g2_and2_2 | B->X | default | rise_transition | -4.92% 5.91 ps at 2.5074 ns, 23.9 fF | -2.00% 1.78 ps at 1.8852 ns, 12.367 fF |
| sg13g2_and2_2 | B->X | default | cell_fall | -4.99% 21.32 ps at 1.8852 ns, 23.9 fF | -2.05% 9.08 ps at 1.8852 ns, 32.347 fF |
| sg13g2_and2_2 | B->X | default | fall_transition | -4.37% 4.25 ps at 1.8852 ns, 23.9 fF | -2.09% 1.08 ps at 0.9519 ns, 3.9205 fF |
| sg13g2_and3_1 | A->X | default | cell_rise | -4.69% 19.86 ps at 1.8852 ns, 12.2 fF | -1.80% 3.92 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_and3_1 | A->X | default | rise_transition | -5.20% 6.28 ps at 2.5074 ns, 12.2 fF | -1.61% 0.98 ps at 1.0813 ns, 2.9187 fF |
| sg13g2_and3_1 | A->X | default | cell_fall | -5.43% 18.37 ps at 1.8852 ns, 12.2 fF | -2.04% 3.71 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_and3_1 | A->X | default | fall_transition | -5.01% 5.26 ps at 2.5074 ns, 12.2 fF | -1.71% 0.62 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_and3_1 | B->X | default | cell_rise | -4.46% 19.33 ps at 1.8852 ns, 12.2 fF | -1.69% 3.84 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_and3_1 | B->X | default | rise_transition | -5.70% 6.72 ps at 2.5074 ns, 12.2 fF | -1.68% 0.97 ps at 1.0813 ns, 2.9187 fF |
| sg13g2_and3_1 | B->X | default | cell_fall | -4.83% 18.06 ps at 1.8852 ns, 12.2 fF | -1.99% 3.97 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_and3_1 | B->X | default | fall_transition | -4.42% 4.34 ps at 2.5074 ns, 12.2 fF | -1.49% 0.87 ps at 1.5213 ns, 2.9187 fF |
| sg13g2_and3_1 | C->X | default | cell_rise | -4.29% 17.81 ps at 1.8852 ns, 12.2 fF | -1.29% 3.17 ps at 0.4851 ns, 7.7383 fF |
| sg13g2_and3_1 | C->X | default | rise_transition | -5.80% 6.73 ps at 2.5074 ns, 12.2 fF | -1.07% 1.00 ps at 2.1435 ns, 7.7383 fF |
| sg13g2_and3_1 | C->X | default | cell_fall | -4.46% 18.06 ps at 1.8852 ns, 12.2 fF | -1.62% 3.51 ps at 0.4851 ns, 3.5184 fF |
| sg13g2_and3_1 | C->X | default | fall_transition | -4.06% 3.85 ps at 2.5074 ns, 12.2 fF | +1.41% 0.39 ps at 0.1353 ns, 4.8374 fF |
| sg13g2_and3_2 | A->X | default | cell_rise | -5.08% 7.79 ps at 0.0186 ns, 23.9 fF | -1.91% 9.77 ps at 1.8852 ns, 32.347 fF |
| sg13g2_and3_2 | A->X | default | rise_transition | -5.28% 7.23 ps at 2.5074 ns, 23.9 fF | -1.86% 1.94 ps at 1.8852 ns, 12.367 fF |
| sg13g2_and3_2 | A->X | default | cell_fall | -5.54% 22.45 ps at 1.8852 ns, 23.9 fF | -2.25% 9.49 ps at 1.8852 ns, 32.347 fF |
| sg13g2_and3_2 | A->X | default | fall_transition | -5.33% 5.52 ps at 1.8852 ns, 23.9 fF | -2.06% 1.11 ps at 0.9519 ns, 3.9205 fF |
| sg13g2_and3_2 | B->X | default | cell_rise | -4.75% 7.78 ps at 0.0186 ns, 23.9 fF | -1.80% 9.33 ps at 1.8852 ns, 32.347 fF |
| sg13g2_and3_2 | B->X | default | rise_transition | -5.49% 7.11 ps at 2.5074 ns, 23.9 fF | -1.97% 1.91 ps at 1.8852 ns, 12.367 fF |
| sg13g2_and3_2 | B->X | default | cell_fall | -5.15% 22.49 ps at 1.8852 ns, 23.9 fF | -2.15% 9.71 ps at 1.8852 ns, 32.347 fF |
| sg13g2_and3_2 | B->X | default | fall_transition | -5.05% 5.01 ps at 1.8852 ns, 23.9 fF | -2.20% 1.14 ps at 0.9519 ns, 3.9205 fF |
| sg13g2_and3_2 | C->X | default | cell_rise | -4.69% 8.57 ps at 0.0576 ns, 23.9 fF | -1.71% 8.40 ps at 1.8852 ns, 32.347 fF |
| sg13g2_and3_2 | C->X | default | rise_transition | -5.47% 6.83 ps at 2.5074 ns, 23.9 fF | -1.86% 1.70 ps at 1.8852 ns, 12.367 fF |
| sg13g2_and3_2 | C->X | default | cell_fall | -4.86% 22.56 ps at 1.8852 ns, 23.9 fF | -2.08% 9.95 ps at 1.8852 ns, 32.347 fF |
| sg13g2_and3_2 | C->X | default | fall_transition | -4.86% 4.71 ps at 1.8852 ns, 23.9 fF | -2.19% 1.11 ps at 0.9519 ns, 3.9205 fF |
| sg13g2_and4_1 | A->X | default | cell_rise | -4.40% 21.24 ps at 1.8852 ns, 12.2 fF | -1.71% 4.27 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_and4_1 | A->X | default | rise_transition | -5.72% 7.27 ps at 2.5074 ns, 12.2 fF | -1.59% 1.04 ps at 1.0813 ns, 2.9187 fF |
| sg13g2_and4_1 | A->X | default | cell_fall | -5.54% 19.44 ps at 1.8852 ns, 12.2 fF | -2.06% 3.93 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_and4_1 | A->X | default | fall_transition | -5.51% 5.92 ps at 2.5074 ns, 12.2 fF | -1.83% 0.67 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_and4_1 | B->X | default | cell_rise | -4.17% 20.70 ps at 1.8852 ns, 12.2 fF | -1.54% 4.06 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_and4_1 | B->X | default | rise_transition | -6.19% 7.76 ps at 2.5074 ns, 12.2 fF | -1.66% 1.04 ps at 1.0813 ns, 2.9187 fF |
| sg13g2_and4_1 | B->X | default | cell_fall | -4.98% 19.22 ps at 1.8852 ns, 12.2 fF | -2.01% 4.18 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_and4_1 | B->X | default | fall_transition | -4.99% 5.04 ps at 2.5074 ns, 12.2 fF | -1.59% 0.95 ps at 1.5213 ns, 2.9187 fF |
| sg13g2_and4_1 | C->X | default | cell_rise | -3.98% 19.20 ps at 1.8852 ns, 12.2 fF | -1.36% 4.90 ps at 0.9519 ns, 7.7383 fF |
| sg13g2_and4_1 | C->X | default | rise_transition | -6.41% 7.96 ps at 2.5074 ns, 12.2 fF | -1.11% 1.12 ps at 2.1435 ns, 7.7383 fF |
| sg13g2_and4_1 | C->X | default | cell_fall | -4.63% 19.23 ps at 1.8852 ns, 12.2 fF | -1.83% 5.68 ps at 0.9519 ns, 7.7383 fF |
| sg13g2_and4_1 | C->X | default | fall_transition | -4.69% 4.59 ps at 2.5074 ns, 12.2 fF | -1.58% 0.68 ps at 0.9519 ns, 1.5997 fF |
| sg13g2_and4_1 | D->X | default | cell_rise | -3.92% 18.21 ps at 1.8852 ns, 12.2 fF | -1.07% 3.10 ps at 0.4851 ns, 7.7383 fF |
| sg13g2_and4_1 | D->X | default | rise_transition | -6.22% 7.48 ps at 2.5074 ns, 12.2 fF | -1.05% 1.02 ps at 2.1435 ns, 7.7383 fF |
| sg13g2_and4_1 | D->X | default | cell_fall | -4.38% 19.30 ps at 1.8852 ns, 12.2 fF | -1.64% 4.07 ps at 0.4851 ns, 7.7383 fF |
| sg13g2_and4_1 | D->X | default | fall_transition | -4.52% 4.35 ps at 2.5074 ns, 12.2 fF | +2.98% 0.54 ps at 0.1353 ns, 1 fF |
| sg13g2_and4_2 | A->X | default | cell_rise | -5.39% 10.30 ps at 0.0186 ns, 23.9 fF | -1.80% 10.38 ps at 1.8852 ns, 32.347 fF |
| sg13g2_and4_2 | A->X | default | rise_transition | -5.64% 7.31 ps at 1.8852 ns, 23.9 fF | -1.83% 2.03 ps at 1.8852 ns, 12.367 fF |
| sg13g2_and4_2 | A->X | default | cell_fall | -5.65% 23.49 ps at 1.8852 ns, 23.9 fF | -2.33% 10.06 ps at 1.8852 ns, 32.347 fF |
| sg13g2_and4_2 | A->X | default | fall_transition | -5.85% 6.16 ps at 1.8852 ns, 23.9 fF | -2.16% 1.17 ps at 0.9519 ns, 3.9205 fF |
| sg13g2_and4_2 | B->X | default | cell_rise | -4.97% 10.30 ps at 0.0186 ns, 23.9 fF | -1.69% 9.90 ps at 1.8852 ns, 32.347 fF |
| sg13g2_and4_2 | B->X | default | rise_transition | -5.91% 7.39 ps at 1.8852 ns, 23.9 fF | -1.92% 2.01 ps at 1.8852 ns, 12.367 fF |
| sg13g2_and4_2 | B->X | default | cell_fall | -5.28% 23.56 ps at 1.8852 ns, 23.9 fF | -2.23% 10.29 ps at 1.8852 ns, 32.347 fF |
| sg13g2_and4_2 | B->X | default | fall_transition | -5.60% 5.66 ps at 1.8852 ns, 23.9 fF | -2.29% 1.19 ps at 0.9519 ns, 3.9205 fF |
| sg13g2_and4_2 | C->X | default | cell_rise | -4.74% 10.30 ps at 0.0186 ns, 23.9 fF | -1.58% 8.91 ps at 1.8852 ns, 32.347 fF |
| sg13g2_and4_2 | C->X | default | rise_transition | -5.90% 7.15 ps at 1.8852 ns, 23.9 fF | -1.81% 1.81 ps at 1.8852 ns, 12.367 fF |
| sg13g2_and4_2 | C->X | default | cell_fall | -5.00% 23.65 ps at 1.8852 ns, 23.9 fF | -2.16% 10.54 ps at 1.8852 ns, 32.347 fF |
| sg13g2_and4_2 | C->X | default | fall_transition | -5.43% 5.36 ps at 1.8852 ns, 23.9 fF | -2.26% 1.16 ps at 0.9519 ns, 3.9205 fF |
| sg13g2_and4_2 | D->X | default | cell_rise | -4.72% 11.11 ps at 0.0576 ns, 23.9 fF | -1.56% 8.45 ps at 1.8852 ns, 32.347 fF |
| sg13g2_and4_2 | D->X | default | rise_transition | -5.74% 7.39 ps at 2.5074 ns, 23.9 fF | -1.36% 1.28 ps at 1.8852 ns, 12.367 fF |
| sg13g2_and4_2 | D->X | default | cell_fall | -4.78% 23.73 ps at 1.8852 ns, 23.9 fF | -2.10% 10.74 ps at 1.8852 ns, 32.347 fF |
| sg13g2_and4_2 | D->X | default | fall_transition | -5.28% 5.15 ps at 1.8852 ns, 23.9 fF | -2.25% 1.14 ps at 0.9519 ns, 3.9205 fF |
| sg13g2_or2_1 | A->X | default | cell_rise | -4.68% 17.87 ps at 1.8852 ns, 12.2 fF | -2.05% 5.21 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_or2_1 | A->X | default | rise_transition | +5.32% 3.43 ps at 0.4851 ns, 12.2 fF | -2.30% 1.55 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_or2_1 | A->X | default | cell_fall | -4.62% 17.27 ps at 1.8852 ns, 12.2 fF | -1.76% 5.77 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_or2_1 | A->X | default | fall_transition | -4.89% 5.16 ps at 2.5074 ns, 12.2 fF | -2.21% 1.51 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_or2_1 | B->X | default | cell_rise | -5.44% 18.43 ps at 1.8852 ns, 12.2 fF | -2.16% 4.84 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_or2_1 | B->X | default | rise_transition | +5.49% 3.40 ps at 0.3294 ns, 12.2 fF | -2.27% 1.17 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_or2_1 | B->X | default | cell_fall | -4.61% 17.84 ps at 1.8852 ns, 12.2 fF | -1.79% 4.75 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_or2_1 | B->X | default | fall_transition | -4.24% 4.68 ps at 2.5074 ns, 12.2 fF | -1.97% 1.09 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_or2_2 | A->X | default | cell_rise | -5.13% 22.67 ps at 1.8852 ns, 23.9 fF | -2.07% 9.49 ps at 1.8852 ns, 32.347 fF |
| sg13g2_or2_2 | A->X | default | rise_transition | +5.07% 3.17 ps at 0.3294 ns, 23.9 fF | -2.18% 1.15 ps at 0.9519 ns, 3.9205 fF |
| sg13g2_or2_2 | A->X | default | cell_fall | -4.94% 7.77 ps at 0.0186 ns, 23.9 fF | -1.85% 8.58 ps at 1.8852 ns, 32.347 fF |
| sg13g2_or2_2 | A->X | default | fall_transition | -4.73% 4.97 ps at 1.8852 ns, 23.9 fF | -1.72% 1.56 ps at 1.8852 ns, 12.367 fF |
| sg13g2_or2_2 | B->X | default | cell_rise | -5.62% 22.72 ps at 1.8852 ns, 23.9 fF | -2.24% 9.46 ps at 1.8852 ns, 32.347 fF |
| sg13g2_or2_2 | B->X | default | rise_transition | +5.11% 3.22 ps at 0.3294 ns, 23.9 fF | -2.06% 0.80 ps at 0.4851 ns, 3.9205 fF |
| sg13g2_or2_2 | B->X | default | cell_fall | -5.20% 7.78 ps at 0.0186 ns, 23.9 fF | -1.90% 9.30 ps at 1.8852 ns, 32.347 fF |
| sg13g2_or2_2 | B->X | default | fall_transition | -4.40% 5.02 ps at 1.8852 ns, 23.9 fF | -1.67% 1.69 ps at 1.8852 ns, 12.367 fF |
| sg13g2_or3_1 | A->X | default | cell_rise | -4.24% 18.91 ps at 1.8852 ns, 12.2 fF | -1.71% 5.43 ps at 0.9519 ns, 7.7383 fF |
| sg13g2_or3_1 | A->X | default | rise_transition | +4.80% 3.12 ps at 0.4851 ns, 12.2 fF | -1.56% 0.68 ps at 0.9519 ns, 1.5997 fF |
| sg13g2_or3_1 | A->X | default | cell_fall | -4.28% 16.79 ps at 1.8852 ns, 12.2 fF | -1.39% 4.36 ps at 0.9519 ns, 7.7383 fF |
| sg13g2_or3_1 | A->X | default | fall_transition | -6.09% 6.05 ps at 1.8852 ns, 12.2 fF | -1.02% 0.94 ps at 2.1435 ns, 7.7383 fF |
| sg13g2_or3_1 | B->X | default | cell_rise | -4.64% 18.97 ps at 1.8852 ns, 12.2 fF | -2.04% 5.55 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_or3_1 | B->X | default | rise_transition | +4.89% 3.02 ps at 0.3294 ns, 12.2 fF | -2.45% 1.66 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_or3_1 | B->X | default | cell_fall | -4.43% 18.77 ps at 1.8852 ns, 12.2 fF | -1.58% 5.89 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_or3_1 | B->X | default | fall_transition | -5.87% 6.70 ps at 2.5074 ns, 12.2 fF | -2.24% 1.67 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_or3_1 | C->X | default | cell_rise | -5.35% 19.38 ps at 1.8852 ns, 12.2 fF | -2.13% 5.09 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_or3_1 | C->X | default | rise_transition | +5.14% 3.20 ps at 0.3294 ns, 12.2 fF | -2.42% 1.25 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_or3_1 | C->X | default | cell_fall | -4.51% 19.00 ps at 1.8852 ns, 12.2 fF | -1.71% 6.34 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_or3_1 | C->X | default | fall_transition | -4.84% 5.55 ps at 2.5074 ns, 12.2 fF | -1.98% 1.16 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_or3_2 | A->X | default | cell_rise | -4.76% 23.68 ps at 1.8852 ns, 23.9 fF | -1.98% 10.16 ps at 1.8852 ns, 32.347 fF |
| sg13g2_or3_2 | A->X | default | rise_transition | -4.69% 5.49 ps at 2.5074 ns, 23.9 fF | -2.28% 1.17 ps at 0.9519 ns, 3.9205 fF |
| sg13g2_or3_2 | A->X | default | cell_fall | -4.86% 10.95 ps at 0.0576 ns, 23.9 fF | -1.59% 7.60 ps at 1.8852 ns, 32.347 fF |
| sg13g2_or3_2 | A->X | default | fall_transition | -5.68% 6.21 ps at 1.8852 ns, 23.9 fF | -1.53% 1.41 ps at 1.8852 ns, 12.367 fF |
| sg13g2_or3_2 | B->X | default | cell_rise | -5.09% 23.66 ps at 1.8852 ns, 23.9 fF | -2.08% 10.01 ps at 1.8852 ns, 32.347 fF |
| sg13g2_or3_2 | B->X | default | rise_transition | -5.05% 6.08 ps at 2.5074 ns, 23.9 fF | -2.28% 1.19 ps at 0.9519 ns, 3.9205 fF |
| sg13g2_or3_2 | B->X | default | cell_fall | -4.88% 10.00 ps at 0.0186 ns, 23.9 fF | -1.72% 8.95 ps at 1.8852 ns, 32.347 fF |
| sg13g2_or3_2 | B->X | default | fall_transition | -5.54% 6.37 ps at 1.8852 ns, 23.9 fF | +1.75% 0.82 ps at 0.2517 ns, 6.8411 fF |
| sg13g2_or3_2 | C->X | default | cell_rise | -5.56% 23.58 ps at 1.8852 ns, 23.9 fF | -2.23% 9.85 ps at 1.8852 ns, 32.347 fF |
| sg13g2_or3_2 | C->X | default | rise_transition | -5.35% 6.84 ps at 2.5074 ns, 23.9 fF | -2.19% 0.85 ps at 0.4851 ns, 3.9205 fF |
| sg13g2_or3_2 | C->X | default | cell_fall | -5.36% 10.02 ps at 0.0186 ns, 23.9 fF | -1.83% 9.63 ps at 1.8852 ns, 32.347 fF |
| sg13g2_or3_2 | C->X | default | fall_transition | -4.73% 5.67 ps at 1.8852 ns, 23.9 fF | -1.62% 1.71 ps at 1.8852 ns, 12.367 fF |
| sg13g2_or4_1 | A->X | default | cell_rise | -4.21% 20.22 ps at 1.8852 ns, 12.2 fF | -1.75% 5.97 ps at 0.9519 ns, 7.7383 fF |
| sg13g2_or4_1 | A->X | default | rise_transition | +4.36% 2.87 ps at 0.4851 ns, 12.2 fF | -1.54% 0.68 ps at 0.9519 ns, 1.5997 fF |
| sg13g2_or4_1 | A->X | default | cell_fall | -3.80% 17.34 ps at 1.8852 ns, 12.2 fF | -1.23% 5.12 ps at 0.9519 ns, 17.02 fF |
| sg13g2_or4_1 | A->X | default | fall_transition | -6.37% 7.48 ps at 2.5074 ns, 12.2 fF | +1.74% 0.62 ps at 0.2517 ns, 1 fF |
| sg13g2_or4_1 | B->X | default | cell_rise | -4.47% 20.17 ps at 1.8852 ns, 12.2 fF | -1.79% 5.79 ps at 0.9519 ns, 7.7383 fF |
| sg13g2_or4_1 | B->X | default | rise_transition | +4.49% 2.81 ps at 0.3294 ns, 12.2 fF | -1.55% 0.69 ps at 0.9519 ns, 1.5997 fF |
| sg13g2_or4_1 | B->X | default | cell_fall | -3.76% 15.24 ps at 0.9519 ns, 12.2 fF | -1.22% 5.18 ps at 0.9519 ns, 17.02 fF |
| sg13g2_or4_1 | B->X | default | fall_transition | -6.55% 7.27 ps at 1.8852 ns, 12.2 fF | +2.03% 0.84 ps at 0.2517 ns, 2.1994 fF |
| sg13g2_or4_1 | C->X | default | cell_rise | -4.85% 20.16 ps at 1.8852 ns, 12.2 fF | -2.11% 7.72 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_or4_1 | C->X | default | rise_transition | +4.70% 2.92 ps at 0.3294 ns, 12.2 fF | -2.49% 1.73 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_or4_1 | C->X | default | cell_fall | -3.99% 20.09 ps at 1.8852 ns, 12.2 fF | -1.38% 7.24 ps at 1.8852 ns, 17.02 fF |
| sg13g2_or4_1 | C->X | default | fall_transition | -6.14% 7.62 ps at 2.5074 ns, 12.2 fF | -2.11% 1.72 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_or4_1 | D->X | default | cell_rise | -5.54% 20.44 ps at 1.8852 ns, 12.2 fF | -2.23% 7.07 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_or4_1 | D->X | default | rise_transition | -5.52% 6.51 ps at 2.5074 ns, 12.2 fF | -2.49% 1.31 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_or4_1 | D->X | default | cell_fall | -4.59% 8.82 ps at 0.0186 ns, 12.2 fF | -1.60% 5.51 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_or4_1 | D->X | default | fall_transition | -5.19% 6.38 ps at 2.5074 ns, 12.2 fF | -1.92% 1.24 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_or4_2 | A->X | default | cell_rise | -4.70% 24.83 ps at 1.8852 ns, 23.9 fF | -2.01% 10.97 ps at 1.8852 ns, 32.347 fF |
| sg13g2_or4_2 | A->X | default | rise_transition | -5.05% 5.95 ps at 2.5074 ns, 23.9 fF | -2.31% 1.19 ps at 0.9519 ns, 3.9205 fF |
| sg13g2_or4_2 | A->X | default | cell_fall | -4.41% 13.37 ps at 0.0576 ns, 23.9 fF | -1.36% 7.43 ps at 1.8852 ns, 32.347 fF |
| sg13g2_or4_2 | A->X | default | fall_transition | -5.71% 5.96 ps at 1.263 ns, 23.9 fF | -1.36% 0.74 ps at 0.4851 ns, 3.9205 fF |
| sg13g2_or4_2 | B->X | default | cell_rise | -4.94% 24.80 ps at 1.8852 ns, 23.9 fF | -2.09% 10.86 ps at 1.8852 ns, 32.347 fF |
| sg13g2_or4_2 | B->X | default | rise_transition | -5.24% 6.26 ps at 2.5074 ns, 23.9 fF | -2.30% 1.19 ps at 0.9519 ns, 3.9205 fF |
| sg13g2_or4_2 | B->X | default | cell_fall | -4.42% 12.53 ps at 0.0186 ns, 23.9 fF | -1.36% 6.58 ps at 0.9519 ns, 32.347 fF |
| sg13g2_or4_2 | B->X | default | fall_transition | -5.95% 7.34 ps at 1.8852 ns, 23.9 fF | -1.42% 1.48 ps at 1.8852 ns, 12.367 fF |
| sg13g2_or4_2 | C->X | default | cell_rise | -5.26% 24.74 ps at 1.8852 ns, 23.9 fF | -2.19% 10.67 ps at 1.8852 ns, 32.347 fF |
| sg13g2_or4_2 | C->X | default | rise_transition | -5.50% 6.76 ps at 2.5074 ns, 23.9 fF | -2.31% 1.22 ps at 0.9519 ns, 3.9205 fF |
| sg13g2_or4_2 | C->X | default | cell_fall | -4.69% 12.53 ps at 0.0186 ns, 23.9 fF | -1.54% 9.39 ps at 1.8852 ns, 32.347 fF |
| sg13g2_or4_2 | C->X | default | fall_transition | -5.69% 7.26 ps at 1.8852 ns, 23.9 fF | +2.29% 1.00 ps at 0.2517 ns, 1 fF |
| sg13g2_or4_2 | D->X | default | cell_rise | -5.72% 24.58 ps at 1.8852 ns, 23.9 fF | -2.33% 10.45 ps at 1.8852 ns, 32.347 fF |
| sg13g2_or4_2 | D->X | default | rise_transition | -5.78% 7.51 ps at 2.5074 ns, 23.9 fF | -2.26% 0.88 ps at 0.4851 ns, 3.9205 fF |
| sg13g2_or4_2 | D->X | default | cell_fall | -5.29% 12.55 ps at 0.0186 ns, 23.9 fF | -1.70% 10.28 ps at 1.8852 ns, 32.347 fF |
| sg13g2_or4_2 | D->X | default | fall_transition | -5.63% 4.89 ps at 0.174 ns, 23.9 fF | -1.58% 1.81 ps at 1.8852 ns, 12.367 fF |
| sg13g2_xor2_1 | A->X | default | cell_rise | +5.87% 28.94 ps at 2.5074 ns, 12.2 fF | +1.59% 6.94 ps at 1.7796 ns, 13.209 fF |
| sg13g2_xor2_1 | A->X | default | rise_transition | -6.28% 22.47 ps at 1.8852 ns, 12.2 fF | +2.37% 0.93 ps at 0.069494 ns, 1 fF |
| sg13g2_xor2_1 | A->X | default | cell_fall | -5.26% 23.19 ps at 1.8852 ns, 12.2 fF | +1.90% 5.34 ps at 1.5213 ns, 3.5184 fF |
| sg13g2_xor2_1 | A->X | default | fall_transition | -7.19% 23.27 ps at 1.8852 ns, 12.2 fF | +2.19% 0.81 ps at 0.069494 ns, 2.1994 fF |
| sg13g2_xor2_1 | A->X | B=0 | cell_rise | -2.92% 12.85 ps at 1.8852 ns, 12.2 fF | -1.46% 4.21 ps at 0.9519 ns, 3.5184 fF |
| sg13g2_xor2_1 | A->X | B=0 | rise_transition | +5.23% 6.76 ps at 1.263 ns, 12.2 fF | -0.99% 0.52 ps at 0.9519 ns, 1 fF |
| sg13g2_xor2_1 | A->X | B=0 | cell_fall | -4.67% 15.90 ps at 1.8852 ns, 12.2 fF | -1.37% 2.74 ps at 0.4851 ns, 3.5184 fF |
| sg13g2_xor2_1 | A->X | B=0 | fall_transition | -4.13% 4.33 ps at 2.5074 ns, 12.2 fF | -1.15% 0.53 ps at 0.9519 ns, 1.5997 fF |
| sg13g2_xor2_1 | A->X | B=1 | cell_rise | -8.50% 36.14 ps at 1.8852 ns, 12.2 fF | -1.74% 3.08 ps at 0.4851 ns, 3.5184 fF |
| sg13g2_xor2_1 | A->X | B=1 | rise_transition | -6.28% 22.47 ps at 1.8852 ns, 12.2 fF | +2.37% 0.93 ps at 0.069494 ns, 1 fF |
| sg13g2_xor2_1 | A->X | B=1 | cell_fall | -7.77% 34.25 ps at 1.8852 ns, 12.2 fF | -1.75% 3.00 ps at 0.4851 ns, 3.5184 fF |
| sg13g2_xor2_1 | A->X | B=1 | fall_transition | -7.19% 23.27 ps at 1.8852 ns, 12.2 fF | +2.19% 0.81 ps at 0.069494 ns, 2.1994 fF |
| sg13g2_xor2_1 | B->X | default | cell_rise | +9.16% 40.31 ps at 2.5074 ns, 12.2 fF | +1.87% 8.54 ps at 2.5074 ns, 13.209 fF |
| sg13g2_xor2_1 | B->X | default | rise_transition | -5.67% 20.05 ps at 1.8852 ns, 12.2 fF | +2.30% 1.60 ps at 0.15182 ns, 4.8374 fF |
| sg13g2_xor2_1 | B->X | default | cell_fall | +4.51% 9.02 ps at 0.3294 ns, 12.2 fF | +2.23% 7.11 ps at 2.1435 ns, 3.5184 fF |
| sg13g2_xor2_1 | B->X | default | fall_transition | -8.49% 20.89 ps at 0.9519 ns, 12.2 fF | +1.07% 15.46 ps at 2.1435 ns, 240 fF |
| sg13g2_xor2_1 | B->X | A=0 | cell_rise | -3.33% 13.18 ps at 1.8852 ns, 12.2 fF | -0.53% 1.64 ps at 1.5213 ns, 3.5184 fF |
| sg13g2_xor2_1 | B->X | A=0 | rise_transition | +4.31% 5.75 ps at 1.263 ns, 12.2 fF | +0.66% 0.31 ps at 0.2067 ns, 2.1994 fF |
| sg13g2_xor2_1 | B->X | A=0 | cell_fall | -4.66% 16.16 ps at 1.8852 ns, 12.2 fF | -0.54% 1.72 ps at 2.1435 ns, 3.5184 fF |
| sg13g2_xor2_1 | B->X | A=0 | fall_transition | -3.26% 3.51 ps at 2.5074 ns, 12.2 fF | +0.57% 1.09 ps at 2.1435 ns, 51.9 fF |
| sg13g2_xor2_1 | B->X | A=1 | cell_rise | -10.97% 43.43 ps at 1.8852 ns, 12.2 fF | -1.07% 7.12 ps at 2.1435 ns, 31.2 fF |
| sg13g2_xor2_1 | B->X | A=1 | rise_transition | -5.67% 20.05 ps at 1.8852 ns, 12.2 fF | +0.80% 0.42 ps at 0.080295 ns, 3.5184 fF |
| sg13g2_xor2_1 | B->X | A=1 | cell_fall | -8.15% 19.57 ps at 0.4851 ns, 12.2 fF | -1.17% 13.29 ps at 2.1435 ns, 86.4 fF |
| sg13g2_xor2_1 | B->X | A=1 | fall_transition | -8.49% 20.89 ps at 0.9519 ns, 12.2 fF | +1.07% 15.46 ps at 2.1435 ns, 240 fF |
| sg13g2_mux2_2 | A0->X | default | cell_rise | -5.35% 24.23 ps at 1.8852 ns, 23.9 fF | -2.10% 9.89 ps at 1.8852 ns, 32.347 fF |
| sg13g2_mux2_2 | A0->X | default | rise_transition | -4.82% 5.98 ps at 1.8852 ns, 23.9 fF | -2.10% 2.30 ps at 1.8852 ns, 12.367 fF |
| sg13g2_mux2_2 | A0->X | default | cell_fall | -4.30% 7.07 ps at 0.0186 ns, 23.9 fF | -1.68% 6.26 ps at 0.9519 ns, 12.367 fF |
| sg13g2_mux2_2 | A0->X | default | fall_transition | -5.29% 3.57 ps at 0.0966 ns, 23.9 fF | -1.90% 1.63 ps at 0.9519 ns, 12.367 fF |
| sg13g2_mux2_2 | A1->X | default | cell_rise | -5.35% 24.23 ps at 1.8852 ns, 23.9 fF | -2.10% 9.89 ps at 1.8852 ns, 32.347 fF |
| sg13g2_mux2_2 | A1->X | default | rise_transition | -4.83% 5.99 ps at 1.8852 ns, 23.9 fF | -2.09% 2.29 ps at 1.8852 ns, 12.367 fF |
| sg13g2_mux2_2 | A1->X | default | cell_fall | -4.26% 7.00 ps at 0.0186 ns, 23.9 fF | -1.68% 6.26 ps at 0.9519 ns, 12.367 fF |
| sg13g2_mux2_2 | A1->X | default | fall_transition | -5.29% 3.57 ps at 0.0966 ns, 23.9 fF | -1.90% 1.64 ps at 0.9519 ns, 12.367 fF |
| sg13g2_mux2_2 | S->X | default | cell_rise | -4.85% 22.01 ps at 1.8852 ns, 23.9 fF | -1.91% 8.98 ps at 1.8852 ns, 32.347 fF |
| sg13g2_mux2_2 | S->X | default | rise_transition | -5.34% 6.01 ps at 2.5074 ns, 23.9 fF | -2.12% 1.01 ps at 0.9519 ns, 3.9205 fF |
| sg13g2_mux2_2 | S->X | default | cell_fall | -4.44% 21.35 ps at 1.8852 ns, 23.9 fF | -1.76% 8.73 ps at 1.8852 ns, 32.347 fF |
| sg13g2_mux2_2 | S->X | default | fall_transition | -5.42% 5.32 ps at 1.8852 ns, 23.9 fF | -1.85% 1.27 ps at 1.8852 ns, 3.9205 fF |
| sg13g2_mux2_2 | S->X | A0=0,A1=1 | cell_rise | -4.85% 22.01 ps at 1.8852 ns, 23.9 fF | -1.91% 8.98 ps at 1.8852 ns, 32.347 fF |
| sg13g2_mux2_2 | S->X | A0=0,A1=1 | rise_transition | -5.34% 6.01 ps at 2.5074 ns, 23.9 fF | -2.12% 1.01 ps at 0.9519 ns, 3.9205 fF |
| sg13g2_mux2_2 | S->X | A0=0,A1=1 | cell_fall | -4.82% 8.89 ps at 0.0576 ns, 23.9 fF | -1.76% 8.73 ps at 1.8852 ns, 32.347 fF |
| sg13g2_mux2_2 | S->X | A0=0,A1=1 | fall_transition | -5.42% 5.32 ps at 1.8852 ns, 23.9 fF | -1.85% 1.27 ps at 1.8852 ns, 3.9205 fF |
| sg13g2_mux2_2 | S->X | A0=1,A1=0 | cell_rise | -3.33% 5.96 ps at 0.0576 ns, 23.9 fF | -1.52% 5.19 ps at 1.8852 ns, 3.9205 fF |
| sg13g2_mux2_2 | S->X | A0=1,A1=0 | rise_transition | +1.54% 1.00 ps at 2.5074 ns, 23.9 fF | -1.04% 0.31 ps at 2.5074 ns, 3.9205 fF |
| sg13g2_mux2_2 | S->X | A0=1,A1=0 | cell_fall | -4.28% 9.09 ps at 0.0576 ns, 23.9 fF | -1.26% 5.09 ps at 1.8852 ns, 3.9205 fF |
| sg13g2_mux2_2 | S->X | A0=1,A1=0 | fall_transition | -3.03% 1.86 ps at 0.6408 ns, 23.9 fF | -1.27% 0.43 ps at 2.5074 ns, 3.9205 fF |

### Cost

Points are arc-state points (both output edges, a coarse and a measured transient each). CPU seconds are GNU time's user plus system seconds of each ngspice deck, as the deck's cache entry recorded them when it ran (so a study read back from the cache states the cost of the runs behind it), summed; the study's decks and the final sweep's are counted apart. The check round alone runs (n1 - 1) n2 + n1 (n2 - 1) + (n1 - 1)(n2 - 1) midpoints on an n1 x n2 grid: 120 on 7 x 7, 2.45 times its 49 points.

| cell | arc-states | final grid points | study points | study / grid | study decks | study CPU s | CPU s a point | sweep CPU s |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| sg13g2_and2_1 | 2 | 144 | 590 | 4.10 | 16 | 107.9 | 0.183 | 38.3 |
| sg13g2_and2_2 | 2 | 126 | 494 | 3.92 | 14 | 89.4 | 0.181 | 31.6 |
| sg13g2_and3_1 | 3 | 252 | 1074 | 4.26 | 29 | 267.6 | 0.249 | 82.8 |
| sg13g2_and3_2 | 3 | 189 | 741 | 3.92 | 20 | 178.5 | 0.241 | 60.5 |
| sg13g2_and4_1 | 4 | 332 | 1411 | 4.25 | 36 | 445.8 | 0.316 | 138.6 |
| sg13g2_and4_2 | 4 | 252 | 988 | 3.92 | 26 | 293.7 | 0.297 | 103.7 |
| sg13g2_or2_1 | 2 | 126 | 494 | 3.92 | 14 | 83.3 | 0.169 | 31.5 |
| sg13g2_or2_2 | 2 | 126 | 494 | 3.92 | 14 | 81.3 | 0.165 | 31.9 |
| sg13g2_or3_1 | 3 | 206 | 831 | 4.03 | 22 | 186.7 | 0.225 | 65.1 |
| sg13g2_or3_2 | 3 | 189 | 741 | 3.92 | 20 | 163.4 | 0.221 | 57.5 |
| sg13g2_or4_1 | 4 | 286 | 1168 | 4.08 | 30 | 326.9 | 0.280 | 119.5 |
| sg13g2_or4_2 | 4 | 261 | 1036 | 3.97 | 27 | 288.1 | 0.278 | 107.3 |
| sg13g2_xor2_1 | 4 | 570 | 2704 | 4.74 | 71 | 893.3 | 0.330 | 239.1 |
| sg13g2_mux2_2 | 6 | 406 | 1638 | 4.03 | 41 | 597.3 | 0.365 | 204.4 |
| all | | 3465 | 14404 | 4.16 | | 4003.3 | 0.278 | 1311.8 |

This run ran 394 of the 394 decks (study and final sweep) and read the other 0 from the cache, where an earlier run of the same deck text left them with their CPU seconds.

### Second simulation

Every grid point was run twice: in the loop (its own deck and window) and in the final sweep (a chain deck). The two must agree within 0.25% at every grid point (an arc past it fails its check). Greatest differences:
- 0.000%, 0.000 ps: rise_delay of sg13g2_and2_1 A X state B=1 at slew 0.0186 ns, load 1 fF
- 0.000%, 0.000 ps: rise_delay of sg13g2_and2_1 A X state B=1 at slew 0.0186 ns, load 1 fF

### Left out

None: every arc's check round passed.
## Run: midpoints 2026-12-24 17:02 UTC

Cells: sg13g2_dlygate4sd3_1

Command: `alvos midpoints -corner typ_1p20V_25C -cells {sg13g2_dlygate4sd3_1} -jobs 2 -rounds 6 -ratio 1.2`, run in 1 min 15 s wall on this machine (decks found in the cache are not run again) with ngspice-45. Its lines in grids/typ_1p20V_25C.tsv name this run.

Limits: at most 6 insertion rounds; an interval whose ends lie within a ratio of 1.2 is not split.

### Arcs

| cell | arc | index_1 (ns) count, added | index_2 (pF) count, added | rounds | check |
|---|---|---|---|---:|---|
| sg13g2_dlygate4sd3_1 | A->X | 7:  | 8: 0.00483736 | 1 | pass |

### Tables

Worst midpoint error of each table on the kit's grid (first round) and in the check round; the worst is the point furthest past the bar (the smaller of its two ratios to 5% and 2 ps). Errors are table minus ngspice.

| cell | arc | group | table | kit grid | check round |
|---|---|---|---|---|---|
| sg13g2_dlygate4sd3_1 | A->X | default | cell_rise | -1.65% 11.94 ps at 1.8852 ns, 12.2 fF | -1.24% 9.08 ps at 1.8852 ns, 14.119 fF |
| sg13g2_dlygate4sd3_1 | A->X | default | rise_transition | +0.22% 0.15 ps at 0.9519 ns, 12.2 fF | -0.57% 0.20 ps at 2.5074 ns, 2.9187 fF |
| sg13g2_dlygate4sd3_1 | A->X | default | cell_fall | -1.89% 10.80 ps at 0.4851 ns, 12.2 fF | -1.37% 11.80 ps at 1.8852 ns, 14.119 fF |
| sg13g2_dlygate4sd3_1 | A->X | default | fall_transition | -3.09% 2.05 ps at 1.263 ns, 12.2 fF | -1.09% 0.79 ps at 1.8852 ns, 14.119 fF |

### Cost

Points are arc-state points (both output edges, a coarse and a measured transient each). CPU seconds are GNU time's user plus system seconds of each ngspice deck, as the deck's cache entry recorded them when it ran (so a study read back from the cache states the cost of the runs behind it), summed; the study's decks and the final sweep's are counted apart. The check round alone runs (n1 - 1) n2 + n1 (n2 - 1) + (n1 - 1)(n2 - 1) midpoints on an n1 x n2 grid: 120 on 7 x 7, 2.45 times its 49 points.

| cell | arc-states | final grid points | study points | study / grid | study decks | study CPU s | CPU s a point | sweep CPU s |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| sg13g2_dlygate4sd3_1 | 1 | 56 | 208 | 3.71 | 10 | 71.2 | 0.342 | 23.4 |
| all | | 56 | 208 | 3.71 | | 71.2 | 0.342 | 23.4 |

This run ran 7 of the 13 decks (study and final sweep) and read the other 6 from the cache, where an earlier run of the same deck text left them with their CPU seconds.

### Second simulation

Every grid point was run twice: in the loop (its own deck and window) and in the final sweep (a chain deck). The two must agree within 0.25% at every grid point (an arc past it fails its check). Greatest differences:
- 0.000%, 0.000 ps: rise_delay of sg13g2_dlygate4sd3_1 A X state - at slew 0.0186 ns, load 1 fF
- 0.000%, 0.000 ps: rise_delay of sg13g2_dlygate4sd3_1 A X state - at slew 0.0186 ns, load 1 fF

### Left out

None: every arc's check round passed.
## Run: midpoints 2026-12-24 14:45 UTC

Cells: sg13g2_dlygate4sd1_1 sg13g2_dlygate4sd2_1 sg13g2_nand2b_1 sg13g2_nand2b_2 sg13g2_nand3_1 sg13g2_nand3b_1 sg13g2_nand4_1 sg13g2_nor2_2 sg13g2_nor2b_1 sg13g2_nor2b_2 sg13g2_nor3_2 sg13g2_nor4_1 sg13g2_nor4_2

Rows of sg13g2_dlygate4sd3_1 were taken out: midpoints 2026-12-24 17:02 UTC studied them again. Totals of this run are left out with them.

Command: `alvos midpoints -corner typ_1p20V_25C -cells {sg13g2_dlygate4sd1_1 sg13g2_dlygate4sd2_1 sg13g2_dlygate4sd3_1 sg13g2_nand2b_1 sg13g2_nand2b_2 sg13g2_nand3_1 sg13g2_nand3b_1 sg13g2_nand4_1 sg13g2_nor2_2 sg13g2_nor2b_1 sg13g2_nor2b_2 sg13g2_nor3_2 sg13g2_nor4_1 sg13g2_nor4_2} -jobs 2 -rounds 6 -ratio 1.2`, run in 130 min 56 s wall on this machine (decks found in the cache are not run again) with ngspice-45. Its lines in grids/typ_1p20V_25C.tsv name this run.

Limits: at most 6 insertion rounds; an interval whose ends lie within a ratio of 1.2 is not split.

### Arcs

| cell | arc | index_1 (ns) count, added | index_2 (pF) count, added | rounds | check |
|---|---|---|---|---:|---|
| sg13g2_dlygate4sd1_1 | A->X | 7:  | 8: 0.00483736 | 1 | pass |
| sg13g2_dlygate4sd2_1 | A->X | 7:  | 8: 0.00483736 | 1 | pass |
| sg13g2_nand2b_1 | A_N->Y | 7:  | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_nand2b_1 | B->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 13: 0.0021994, 0.00483736, 0.0106393, 0.0502713, 0.0836564, 0.139427 | 2 | pass |
| sg13g2_nand2b_2 | A_N->Y | 7:  | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_nand2b_2 | B->Y | 16: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.4992, 1.7796, 2.1124 | 15: 0.00261554, 0.00423002, 0.00684105, 0.0110638, 0.0178931, 0.0289378, 0.0604185, 0.100542 | 3 | pass |
| sg13g2_nand3_1 | A->Y | 15: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796, 2.1124 | 14: 0.0021994, 0.00483736, 0.0106393, 0.0302093, 0.0502713, 0.0836564, 0.139427 | 2 | pass |
| sg13g2_nand3_1 | B->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 14: 0.0021994, 0.00483736, 0.0106393, 0.0157784, 0.0502713, 0.0836564, 0.139427 | 3 | pass |
| sg13g2_nand3_1 | C->Y | 12: 0.042388, 0.06399, 0.45943, 0.89963, 1.7796 | 11: 0.00483736, 0.0106393, 0.0157784, 0.0836564 | 3 | pass |
| sg13g2_nand3b_1 | A_N->Y | 7:  | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_nand3b_1 | B->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 14: 0.0021994, 0.00483736, 0.0106393, 0.0157784, 0.0502713, 0.0836564, 0.139427 | 3 | pass |
| sg13g2_nand3b_1 | C->Y | 12: 0.042388, 0.06399, 0.45943, 0.89963, 1.7796 | 12: 0.0021994, 0.00483736, 0.0106393, 0.0157784, 0.0836564 | 3 | pass |
| sg13g2_nand4_1 | A->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 14: 0.0021994, 0.00483736, 0.0106393, 0.0302093, 0.0502713, 0.0836564, 0.139427 | 2 | pass |
| sg13g2_nand4_1 | B->Y | 12: 0.042388, 0.06399, 0.45943, 0.89963, 1.7796 | 15: 0.0021994, 0.00483736, 0.0106393, 0.0157784, 0.0302093, 0.0502713, 0.0836564, 0.139427 | 3 | pass |
| sg13g2_nand4_1 | C->Y | 12: 0.042388, 0.06399, 0.45943, 0.89963, 1.7796 | 12: 0.00483736, 0.0106393, 0.0157784, 0.0502713, 0.0836564 | 3 | pass |
| sg13g2_nand4_1 | D->Y | 12: 0.042388, 0.06399, 0.45943, 0.89963, 1.7796 | 11: 0.00483736, 0.0106393, 0.0157784, 0.0836564 | 3 | pass |
| sg13g2_nor2_2 | A->Y | 12: 0.042388, 0.06399, 0.45943, 0.89963, 1.7796 | 11: 0.0021994, 0.00483736, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_nor2_2 | B->Y | 14: 0.028079, 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 13: 0.0021994, 0.00483736, 0.0106393, 0.0502713, 0.0836564, 0.139427 | 2 | pass |
| sg13g2_nor2b_1 | A->Y | 16: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.4992, 1.7796, 2.1124 | 13: 0.0021994, 0.00483736, 0.0106393, 0.0302093, 0.0502713, 0.0836564 | 2 | pass |
| sg13g2_nor2b_1 | B_N->Y | 8: 1.7796 | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_nor2b_2 | A->Y | 15: 0.028079, 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796 | 16: 0.00261554, 0.00423002, 0.00684105, 0.0110638, 0.0178931, 0.0289378, 0.0604185, 0.100542, 0.167313 | 3 | pass |
| sg13g2_nor2b_2 | B_N->Y | 7:  | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_nor3_2 | A->Y | 14: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796 | 12: 0.00261554, 0.00684105, 0.0110638, 0.0178931, 0.0289378 | 3 | pass |
| sg13g2_nor3_2 | B->Y | 15: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796, 2.1124 | 14: 0.00261554, 0.00684105, 0.0110638, 0.0178931, 0.0289378, 0.100542, 0.167313 | 3 | pass |
| sg13g2_nor3_2 | C->Y | 14: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796 | 17: 0.00161726, 0.00261554, 0.00423002, 0.00684105, 0.0110638, 0.0178931, 0.0289378, 0.0604185, 0.100542, 0.167313 | 3 | pass |
| sg13g2_nor4_1 | A->Y | 12: 0.042388, 0.06399, 0.45943, 0.89963, 1.7796 | 10: 0.00483736, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_nor4_1 | B->Y | 12: 0.042388, 0.06399, 0.45943, 0.89963, 1.7796 | 10: 0.00483736, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_nor4_1 | C->Y | 12: 0.042388, 0.06399, 0.45943, 0.89963, 1.7796 | 13: 0.0021994, 0.00483736, 0.0106393, 0.0157784, 0.0502713, 0.0836564 | 3 | pass |
| sg13g2_nor4_1 | D->Y | 14: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796 | 14: 0.0021994, 0.00483736, 0.0106393, 0.0157784, 0.0302093, 0.0502713, 0.0836564 | 3 | pass |
| sg13g2_nor4_2 | A->Y | 14: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796 | 10: 0.00684105, 0.0178931, 0.0289378 | 3 | pass |
| sg13g2_nor4_2 | B->Y | 14: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796 | 12: 0.00261554, 0.00684105, 0.0110638, 0.0178931, 0.0289378 | 3 | pass |
| sg13g2_nor4_2 | C->Y | 15: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796, 2.1124 | 14: 0.00261554, 0.00684105, 0.0178931, 0.0289378, 0.0604185, 0.100542, 0.167313 | 3 | pass |
| sg13g2_nor4_2 | D->Y | 16: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.4992, 1.7796, 2.1124 | 12: 0.00261554, 0.00684105, 0.0178931, 0.0289378, 0.0604185 | 3 | pass |

### Tables

Worst midpoint error of each table on the kit's grid (first round) and in the check round; the worst is the point furthest past the bar (the smaller of its two ratios to 5% and 2 ps). Errors are table minus ngspice.

| cell | arc | group | table | kit grid | check round |
|---|---|---|---|---|---|
| sg13g2_dlygate4sd1_1 | A->X | default | cell_rise | -1.82% 6.37 ps at 1.8852 ns, 12.2 fF | -1.60% 5.16 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_dlygate4sd1_1 | A->X | default | rise_transition | +2.71% 1.60 ps at 2.5074 ns, 12.2 fF | +1.12% 0.75 ps at 2.5074 ns, 14.119 fF |
| sg13g2_dlygate4sd1_1 | A->X | default | cell_fall | -1.58% 4.63 ps at 0.4851 ns, 12.2 fF | -1.23% 5.48 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_dlygate4sd1_1 | A->X | default | fall_transition | +2.05% 0.94 ps at 2.5074 ns, 12.2 fF | +0.86% 0.44 ps at 2.5074 ns, 14.119 fF |
| sg13g2_dlygate4sd2_1 | A->X | default | cell_rise | -1.76% 7.94 ps at 1.8852 ns, 12.2 fF | -1.50% 6.33 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_dlygate4sd2_1 | A->X | default | rise_transition | +2.55% 1.54 ps at 2.5074 ns, 12.2 fF | +1.07% 0.72 ps at 2.5074 ns, 14.119 fF |
| sg13g2_dlygate4sd2_1 | A->X | default | cell_fall | -1.92% 5.87 ps at 0.2517 ns, 12.2 fF | -1.35% 6.25 ps at 0.9519 ns, 14.119 fF |
| sg13g2_dlygate4sd2_1 | A->X | default | fall_transition | -0.32% 0.16 ps at 2.5074 ns, 12.2 fF | -0.66% 0.17 ps at 2.5074 ns, 2.9187 fF |
| sg13g2_nand2b_1 | A_N->Y | default | cell_rise | -4.55% 15.34 ps at 1.8852 ns, 12.2 fF | -1.86% 4.13 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_nand2b_1 | A_N->Y | default | rise_transition | +5.73% 3.87 ps at 0.4851 ns, 12.2 fF | -1.81% 1.35 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_nand2b_1 | A_N->Y | default | cell_fall | -4.19% 13.50 ps at 1.8852 ns, 12.2 fF | -1.97% 5.35 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_nand2b_1 | A_N->Y | default | fall_transition | +4.71% 4.24 ps at 0.6408 ns, 12.2 fF | -1.64% 1.25 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_nand2b_1 | B->Y | default | cell_rise | -10.19% 35.47 ps at 1.8852 ns, 12.2 fF | -2.02% 1.88 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_nand2b_1 | B->Y | default | rise_transition | -9.42% 21.72 ps at 0.9519 ns, 12.2 fF | +2.26% 2.04 ps at 0.1353 ns, 17.02 fF |
| sg13g2_nand2b_1 | B->Y | default | cell_fall | -10.27% 30.60 ps at 0.9519 ns, 12.2 fF | -1.76% 7.48 ps at 1.5213 ns, 17.02 fF |
| sg13g2_nand2b_1 | B->Y | default | fall_transition | -7.47% 23.37 ps at 1.8852 ns, 12.2 fF | -1.34% 5.07 ps at 2.1435 ns, 17.02 fF |
| sg13g2_nand2b_2 | A_N->Y | default | cell_rise | -4.37% 17.78 ps at 1.8852 ns, 23.9 fF | -1.90% 8.04 ps at 1.8852 ns, 32.347 fF |
| sg13g2_nand2b_2 | A_N->Y | default | rise_transition | -5.54% 6.88 ps at 2.5074 ns, 23.9 fF | -2.35% 1.81 ps at 1.8852 ns, 3.9205 fF |
| sg13g2_nand2b_2 | A_N->Y | default | cell_fall | -4.47% 18.29 ps at 1.8852 ns, 23.9 fF | -1.93% 6.67 ps at 1.8852 ns, 3.9205 fF |
| sg13g2_nand2b_2 | A_N->Y | default | fall_transition | +4.23% 3.85 ps at 0.9519 ns, 23.9 fF | -1.28% 0.76 ps at 1.8852 ns, 1 fF |
| sg13g2_nand2b_2 | B->Y | default | cell_rise | -16.45% 50.28 ps at 1.8852 ns, 23.9 fF | -2.61% 0.63 ps at 0.030494 ns, 1.8078 fF |
| sg13g2_nand2b_2 | B->Y | default | rise_transition | -12.23% 18.05 ps at 0.4851 ns, 23.9 fF | +3.60% 0.70 ps at 0.030494 ns, 5.5355 fF |
| sg13g2_nand2b_2 | B->Y | default | cell_fall | -13.27% 28.74 ps at 0.4851 ns, 23.9 fF | -1.02% 8.25 ps at 1.0813 ns, 172.8 fF |
| sg13g2_nand2b_2 | B->Y | default | fall_transition | -11.60% 27.08 ps at 0.9519 ns, 23.9 fF | +3.70% 0.78 ps at 0.030494 ns, 3.4228 fF |
| sg13g2_nand3_1 | A->Y | default | cell_rise | -12.31% 40.26 ps at 1.8852 ns, 12.2 fF | -2.09% 7.52 ps at 1.5213 ns, 17.02 fF |
| sg13g2_nand3_1 | A->Y | default | rise_transition | -8.46% 13.10 ps at 0.4851 ns, 12.2 fF | +3.63% 0.74 ps at 0.030494 ns, 1.5997 fF |
| sg13g2_nand3_1 | A->Y | default | cell_fall | -8.95% 23.23 ps at 0.4851 ns, 12.2 fF | -1.63% 6.00 ps at 0.77021 ns, 17.02 fF |
| sg13g2_nand3_1 | A->Y | default | fall_transition | -7.99% 21.89 ps at 0.9519 ns, 12.2 fF | -1.43% 4.76 ps at 1.0813 ns, 17.02 fF |
| sg13g2_nand3_1 | B->Y | default | cell_rise | -9.72% 34.39 ps at 1.8852 ns, 12.2 fF | -1.84% 1.78 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_nand3_1 | B->Y | default | rise_transition | -8.33% 19.74 ps at 0.9519 ns, 12.2 fF | +2.87% 0.63 ps at 0.030494 ns, 1 fF |
| sg13g2_nand3_1 | B->Y | default | cell_fall | -8.43% 29.68 ps at 0.9519 ns, 12.2 fF | -1.13% 3.06 ps at 0.77021 ns, 7.7383 fF |
| sg13g2_nand3_1 | B->Y | default | fall_transition | -6.38% 23.08 ps at 1.8852 ns, 12.2 fF | +1.26% 1.16 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_nand3_1 | C->Y | default | cell_rise | -8.21% 30.94 ps at 1.8852 ns, 12.2 fF | -2.24% 2.46 ps at 0.2517 ns, 2.9187 fF |
| sg13g2_nand3_1 | C->Y | default | rise_transition | -8.04% 19.23 ps at 0.9519 ns, 12.2 fF | -1.94% 1.47 ps at 0.2517 ns, 2.9187 fF |
| sg13g2_nand3_1 | C->Y | default | cell_fall | -8.30% 36.94 ps at 1.8852 ns, 12.2 fF | -1.43% 1.94 ps at 0.2517 ns, 2.9187 fF |
| sg13g2_nand3_1 | C->Y | default | fall_transition | -4.79% 15.78 ps at 1.8852 ns, 12.2 fF | +1.09% 1.33 ps at 0.2517 ns, 10.639 fF |
| sg13g2_nand3b_1 | A_N->Y | default | cell_rise | -4.12% 14.02 ps at 1.8852 ns, 12.2 fF | -1.75% 3.95 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_nand3b_1 | A_N->Y | default | rise_transition | +5.57% 4.10 ps at 0.6408 ns, 12.2 fF | -1.62% 1.25 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_nand3b_1 | A_N->Y | default | cell_fall | -2.75% 9.61 ps at 1.8852 ns, 12.2 fF | -1.81% 5.21 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_nand3b_1 | A_N->Y | default | fall_transition | +4.45% 6.06 ps at 1.263 ns, 12.2 fF | +1.16% 2.07 ps at 1.8852 ns, 17.02 fF |
| sg13g2_nand3b_1 | B->Y | default | cell_rise | -9.72% 34.40 ps at 1.8852 ns, 12.2 fF | -1.86% 1.79 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_nand3b_1 | B->Y | default | rise_transition | -8.21% 19.48 ps at 0.9519 ns, 12.2 fF | +2.88% 0.65 ps at 0.030494 ns, 1 fF |
| sg13g2_nand3b_1 | B->Y | default | cell_fall | -8.42% 29.67 ps at 0.9519 ns, 12.2 fF | -1.12% 3.05 ps at 0.77021 ns, 7.7383 fF |
| sg13g2_nand3b_1 | B->Y | default | fall_transition | -6.42% 23.25 ps at 1.8852 ns, 12.2 fF | +1.15% 0.74 ps at 0.1353 ns, 3.5184 fF |
| sg13g2_nand3b_1 | C->Y | default | cell_rise | -8.19% 30.87 ps at 1.8852 ns, 12.2 fF | -2.13% 2.90 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_nand3b_1 | C->Y | default | rise_transition | -7.93% 19.00 ps at 0.9519 ns, 12.2 fF | +1.82% 2.96 ps at 0.2517 ns, 31.2 fF |
| sg13g2_nand3b_1 | C->Y | default | cell_fall | -8.27% 36.86 ps at 1.8852 ns, 12.2 fF | -1.08% 3.73 ps at 1.5213 ns, 7.7383 fF |
| sg13g2_nand3b_1 | C->Y | default | fall_transition | -4.84% 15.94 ps at 1.8852 ns, 12.2 fF | +1.06% 0.54 ps at 0.1353 ns, 2.1994 fF |
| sg13g2_nand4_1 | A->Y | default | cell_rise | -11.54% 38.51 ps at 1.8852 ns, 12.2 fF | -2.09% 8.64 ps at 2.1435 ns, 17.02 fF |
| sg13g2_nand4_1 | A->Y | default | rise_transition | -7.37% 17.72 ps at 0.9519 ns, 12.2 fF | +2.32% 2.13 ps at 0.1353 ns, 17.02 fF |
| sg13g2_nand4_1 | A->Y | default | cell_fall | -7.49% 29.81 ps at 0.9519 ns, 12.2 fF | -1.45% 6.06 ps at 0.77021 ns, 17.02 fF |
| sg13g2_nand4_1 | A->Y | default | fall_transition | -6.59% 20.61 ps at 0.9519 ns, 12.2 fF | +1.34% 1.74 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_nand4_1 | B->Y | default | cell_rise | -9.27% 33.37 ps at 1.8852 ns, 12.2 fF | -2.18% 2.92 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_nand4_1 | B->Y | default | rise_transition | -7.35% 17.85 ps at 0.9519 ns, 12.2 fF | +1.48% 2.20 ps at 0.2517 ns, 26.805 fF |
| sg13g2_nand4_1 | B->Y | default | cell_fall | -7.08% 28.64 ps at 0.9519 ns, 12.2 fF | -1.07% 1.76 ps at 0.2517 ns, 3.5184 fF |
| sg13g2_nand4_1 | B->Y | default | fall_transition | -5.49% 22.51 ps at 1.8852 ns, 12.2 fF | +1.36% 1.91 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_nand4_1 | C->Y | default | cell_rise | -7.92% 30.28 ps at 1.8852 ns, 12.2 fF | -2.12% 2.44 ps at 0.2517 ns, 2.9187 fF |
| sg13g2_nand4_1 | C->Y | default | rise_transition | +9.63% 2.99 ps at 0.0576 ns, 1 fF | +1.81% 2.98 ps at 0.2517 ns, 31.2 fF |
| sg13g2_nand4_1 | C->Y | default | cell_fall | -6.86% 35.58 ps at 1.8852 ns, 12.2 fF | -1.10% 1.83 ps at 0.2517 ns, 2.9187 fF |
| sg13g2_nand4_1 | C->Y | default | fall_transition | -4.11% 15.70 ps at 1.8852 ns, 12.2 fF | +1.10% 1.49 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_nand4_1 | D->Y | default | cell_rise | -7.03% 28.24 ps at 1.8852 ns, 12.2 fF | -2.04% 2.47 ps at 0.2517 ns, 2.9187 fF |
| sg13g2_nand4_1 | D->Y | default | rise_transition | +9.07% 3.03 ps at 0.0576 ns, 1 fF | +1.77% 2.96 ps at 0.2517 ns, 31.2 fF |
| sg13g2_nand4_1 | D->Y | default | cell_fall | -6.53% 31.87 ps at 1.8852 ns, 12.2 fF | -1.00% 1.69 ps at 0.2517 ns, 2.9187 fF |
| sg13g2_nand4_1 | D->Y | default | fall_transition | -2.51% 8.69 ps at 1.8852 ns, 12.2 fF | +0.97% 0.76 ps at 0.1353 ns, 2.9187 fF |
| sg13g2_nor2_2 | A->Y | default | cell_rise | -8.97% 24.74 ps at 1.8852 ns, 12.2 fF | -1.81% 2.06 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_nor2_2 | A->Y | default | rise_transition | -4.61% 8.43 ps at 0.9519 ns, 12.2 fF | +1.24% 1.91 ps at 0.2517 ns, 31.2 fF |
| sg13g2_nor2_2 | A->Y | default | cell_fall | -7.13% 10.69 ps at 0.4851 ns, 12.2 fF | -2.01% 1.94 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_nor2_2 | A->Y | default | fall_transition | -7.44% 8.08 ps at 0.4851 ns, 12.2 fF | +2.13% 3.21 ps at 0.2517 ns, 86.4 fF |
| sg13g2_nor2_2 | B->Y | default | cell_rise | -9.35% 12.34 ps at 0.2517 ns, 12.2 fF | -1.97% 1.69 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_nor2_2 | B->Y | default | rise_transition | -8.04% 11.71 ps at 0.4851 ns, 12.2 fF | +2.01% 1.87 ps at 0.1353 ns, 17.02 fF |
| sg13g2_nor2_2 | B->Y | default | cell_fall | -11.29% 26.09 ps at 1.8852 ns, 12.2 fF | -2.49% 2.05 ps at 0.1353 ns, 17.02 fF |
| sg13g2_nor2_2 | B->Y | default | fall_transition | -8.32% 8.79 ps at 0.4851 ns, 12.2 fF | +1.91% 1.21 ps at 0.1353 ns, 31.2 fF |
| sg13g2_nor2b_1 | A->Y | default | cell_rise | -11.25% 27.37 ps at 0.4851 ns, 12.2 fF | -1.91% 6.62 ps at 0.77021 ns, 17.02 fF |
| sg13g2_nor2b_1 | A->Y | default | rise_transition | -9.43% 26.18 ps at 0.9519 ns, 12.2 fF | +2.40% 0.70 ps at 0.030494 ns, 1 fF |
| sg13g2_nor2b_1 | A->Y | default | cell_fall | -13.04% 43.73 ps at 1.8852 ns, 12.2 fF | -2.11% 6.52 ps at 1.0813 ns, 17.02 fF |
| sg13g2_nor2b_1 | A->Y | default | fall_transition | -9.88% 12.98 ps at 0.4851 ns, 12.2 fF | +1.90% 1.20 ps at 0.11312 ns, 17.02 fF |
| sg13g2_nor2b_1 | B_N->Y | default | cell_rise | -2.93% 11.35 ps at 1.8852 ns, 12.2 fF | -1.55% 3.89 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_nor2b_1 | B_N->Y | default | rise_transition | +3.84% 5.02 ps at 1.8852 ns, 12.2 fF | +0.86% 1.45 ps at 2.1435 ns, 17.02 fF |
| sg13g2_nor2b_1 | B_N->Y | default | cell_fall | -4.05% 12.37 ps at 1.8852 ns, 12.2 fF | -1.77% 3.79 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_nor2b_1 | B_N->Y | default | fall_transition | -3.27% 3.29 ps at 2.5074 ns, 12.2 fF | -1.45% 0.70 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_nor2b_2 | A->Y | default | cell_rise | -13.85% 32.40 ps at 0.4851 ns, 23.9 fF | -1.13% 0.50 ps at 0.053189 ns, 2.6155 fF |
| sg13g2_nor2b_2 | A->Y | default | rise_transition | -11.46% 30.94 ps at 0.9519 ns, 23.9 fF | -2.27% 0.81 ps at 0.080295 ns, 1.8078 fF |
| sg13g2_nor2b_2 | A->Y | default | cell_fall | -15.79% 52.24 ps at 1.8852 ns, 23.9 fF | -1.30% 15.53 ps at 2.1435 ns, 288 fF |
| sg13g2_nor2b_2 | A->Y | default | fall_transition | -12.44% 16.16 ps at 0.4851 ns, 23.9 fF | +1.30% 11.07 ps at 1.5213 ns, 480 fF |
| sg13g2_nor2b_2 | B_N->Y | default | cell_rise | -3.87% 16.55 ps at 1.8852 ns, 23.9 fF | -1.76% 6.22 ps at 1.8852 ns, 3.9205 fF |
| sg13g2_nor2b_2 | B_N->Y | default | rise_transition | +4.69% 5.68 ps at 1.263 ns, 23.9 fF | +1.47% 2.32 ps at 1.8852 ns, 32.347 fF |
| sg13g2_nor2b_2 | B_N->Y | default | cell_fall | -4.54% 15.91 ps at 1.8852 ns, 23.9 fF | -2.01% 7.30 ps at 1.8852 ns, 32.347 fF |
| sg13g2_nor2b_2 | B_N->Y | default | fall_transition | -5.33% 5.79 ps at 2.5074 ns, 23.9 fF | -2.31% 1.61 ps at 1.8852 ns, 3.9205 fF |
| sg13g2_nor3_2 | A->Y | default | cell_rise | -10.24% 43.29 ps at 1.8852 ns, 23.9 fF | -0.80% 5.73 ps at 2.1435 ns, 62.4 fF |
| sg13g2_nor3_2 | A->Y | default | rise_transition | -3.69% 13.66 ps at 1.8852 ns, 23.9 fF | +1.07% 0.42 ps at 0.080295 ns, 1 fF |
| sg13g2_nor3_2 | A->Y | default | cell_fall | -9.36% 18.82 ps at 0.4851 ns, 23.9 fF | -1.25% 11.89 ps at 2.1435 ns, 172.8 fF |
| sg13g2_nor3_2 | A->Y | default | fall_transition | -9.48% 20.00 ps at 0.9519 ns, 23.9 fF | +2.69% 0.55 ps at 0.030494 ns, 4.7283 fF |
| sg13g2_nor3_2 | B->Y | default | cell_rise | -10.45% 49.77 ps at 1.8852 ns, 23.9 fF | -0.92% 6.50 ps at 1.5213 ns, 62.4 fF |
| sg13g2_nor3_2 | B->Y | default | rise_transition | -6.28% 25.66 ps at 1.8852 ns, 23.9 fF | +1.10% 0.68 ps at 0.080295 ns, 4.7283 fF |
| sg13g2_nor3_2 | B->Y | default | cell_fall | -11.36% 40.22 ps at 1.8852 ns, 23.9 fF | -1.23% 12.15 ps at 1.5213 ns, 288 fF |
| sg13g2_nor3_2 | B->Y | default | fall_transition | -10.25% 21.33 ps at 0.9519 ns, 23.9 fF | +3.25% 0.58 ps at 0.030494 ns, 4.7283 fF |
| sg13g2_nor3_2 | C->Y | default | cell_rise | -11.13% 41.50 ps at 0.9519 ns, 23.9 fF | -0.95% 0.64 ps at 0.080295 ns, 2.6155 fF |
| sg13g2_nor3_2 | C->Y | default | rise_transition | -9.60% 30.96 ps at 0.9519 ns, 23.9 fF | -2.14% 1.17 ps at 0.11312 ns, 1 fF |
| sg13g2_nor3_2 | C->Y | default | cell_fall | -15.82% 51.10 ps at 1.8852 ns, 23.9 fF | -2.29% 0.53 ps at 0.030494 ns, 1 fF |
| sg13g2_nor3_2 | C->Y | default | fall_transition | -10.85% 22.28 ps at 0.9519 ns, 23.9 fF | +4.00% 0.62 ps at 0.030494 ns, 5.5355 fF |
| sg13g2_nor4_1 | A->Y | default | cell_rise | -5.86% 32.34 ps at 2.5074 ns, 12.2 fF | -1.09% 2.31 ps at 0.2517 ns, 2.9187 fF |
| sg13g2_nor4_1 | A->Y | default | rise_transition | +1.17% 3.14 ps at 0.2517 ns, 12.2 fF | +0.78% 0.97 ps at 0.2517 ns, 2.9187 fF |
| sg13g2_nor4_1 | A->Y | default | cell_fall | -6.82% 20.87 ps at 0.9519 ns, 12.2 fF | -2.03% 2.34 ps at 0.2517 ns, 2.9187 fF |
| sg13g2_nor4_1 | A->Y | default | fall_transition | +10.15% 2.64 ps at 0.0576 ns, 1 fF | +2.12% 2.80 ps at 0.2517 ns, 31.2 fF |
| sg13g2_nor4_1 | B->Y | default | cell_rise | -6.48% 35.82 ps at 1.8852 ns, 12.2 fF | -1.24% 2.54 ps at 0.2517 ns, 2.9187 fF |
| sg13g2_nor4_1 | B->Y | default | rise_transition | -2.56% 11.88 ps at 1.8852 ns, 12.2 fF | +1.28% 1.15 ps at 0.1353 ns, 1 fF |
| sg13g2_nor4_1 | B->Y | default | cell_fall | -7.63% 30.40 ps at 1.8852 ns, 12.2 fF | -2.09% 2.34 ps at 0.2517 ns, 2.9187 fF |
| sg13g2_nor4_1 | B->Y | default | fall_transition | -6.92% 24.15 ps at 1.8852 ns, 12.2 fF | +2.13% 2.77 ps at 0.2517 ns, 31.2 fF |
| sg13g2_nor4_1 | C->Y | default | cell_rise | -6.99% 41.44 ps at 1.8852 ns, 12.2 fF | -1.11% 2.18 ps at 0.2517 ns, 3.5184 fF |
| sg13g2_nor4_1 | C->Y | default | rise_transition | -4.48% 22.28 ps at 1.8852 ns, 12.2 fF | +1.17% 1.52 ps at 0.1353 ns, 3.5184 fF |
| sg13g2_nor4_1 | C->Y | default | cell_fall | -9.20% 34.34 ps at 1.8852 ns, 12.2 fF | -2.12% 2.74 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_nor4_1 | C->Y | default | fall_transition | -7.38% 25.49 ps at 1.8852 ns, 12.2 fF | +2.14% 2.72 ps at 0.2517 ns, 31.2 fF |
| sg13g2_nor4_1 | D->Y | default | cell_rise | -7.83% 35.56 ps at 0.9519 ns, 12.2 fF | -1.09% 3.28 ps at 0.55012 ns, 7.7383 fF |
| sg13g2_nor4_1 | D->Y | default | rise_transition | -6.25% 32.89 ps at 1.8852 ns, 12.2 fF | -1.22% 2.05 ps at 0.3294 ns, 3.5184 fF |
| sg13g2_nor4_1 | D->Y | default | cell_fall | -12.27% 41.88 ps at 1.8852 ns, 12.2 fF | -1.75% 5.03 ps at 2.1435 ns, 7.7383 fF |
| sg13g2_nor4_1 | D->Y | default | fall_transition | -7.69% 16.47 ps at 0.9519 ns, 12.2 fF | +1.73% 0.67 ps at 0.080295 ns, 7.7383 fF |
| sg13g2_nor4_2 | A->Y | default | cell_rise | -7.83% 40.60 ps at 2.5074 ns, 23.9 fF | -1.10% 4.17 ps at 2.1435 ns, 12.367 fF |
| sg13g2_nor4_2 | A->Y | default | rise_transition | -1.51% 3.46 ps at 1.8852 ns, 1 fF | -0.58% 1.48 ps at 2.1435 ns, 1 fF |
| sg13g2_nor4_2 | A->Y | default | cell_fall | -8.29% 17.39 ps at 0.4851 ns, 23.9 fF | -1.23% 14.80 ps at 2.1435 ns, 288 fF |
| sg13g2_nor4_2 | A->Y | default | fall_transition | -8.12% 27.87 ps at 1.8852 ns, 23.9 fF | +1.51% 0.60 ps at 0.080295 ns, 12.367 fF |
| sg13g2_nor4_2 | B->Y | default | cell_rise | -8.33% 43.49 ps at 1.8852 ns, 23.9 fF | -0.70% 6.16 ps at 2.1435 ns, 62.4 fF |
| sg13g2_nor4_2 | B->Y | default | rise_transition | -3.18% 14.13 ps at 1.8852 ns, 23.9 fF | +0.59% 0.38 ps at 0.11312 ns, 1 fF |
| sg13g2_nor4_2 | B->Y | default | cell_fall | -9.31% 35.26 ps at 1.8852 ns, 23.9 fF | -1.26% 12.01 ps at 2.1435 ns, 172.8 fF |
| sg13g2_nor4_2 | B->Y | default | fall_transition | -8.66% 29.40 ps at 1.8852 ns, 23.9 fF | +2.99% 0.56 ps at 0.030494 ns, 2.6155 fF |
| sg13g2_nor4_2 | C->Y | default | cell_rise | -8.78% 49.46 ps at 1.8852 ns, 23.9 fF | -1.25% 3.82 ps at 0.77021 ns, 12.367 fF |
| sg13g2_nor4_2 | C->Y | default | rise_transition | -5.42% 25.78 ps at 1.8852 ns, 23.9 fF | -1.26% 1.05 ps at 0.2067 ns, 1 fF |
| sg13g2_nor4_2 | C->Y | default | cell_fall | -11.38% 40.33 ps at 1.8852 ns, 23.9 fF | -1.64% 4.14 ps at 1.5213 ns, 12.367 fF |
| sg13g2_nor4_2 | C->Y | default | fall_transition | -9.29% 31.29 ps at 1.8852 ns, 23.9 fF | +1.62% 0.58 ps at 0.080295 ns, 12.367 fF |
| sg13g2_nor4_2 | D->Y | default | cell_rise | -9.66% 41.76 ps at 0.9519 ns, 23.9 fF | -1.46% 3.35 ps at 0.39442 ns, 12.367 fF |
| sg13g2_nor4_2 | D->Y | default | rise_transition | -7.65% 38.52 ps at 1.8852 ns, 23.9 fF | -1.74% 2.13 ps at 0.23941 ns, 4.7283 fF |
| sg13g2_nor4_2 | D->Y | default | cell_fall | -15.51% 50.29 ps at 1.8852 ns, 23.9 fF | -2.20% 4.30 ps at 1.0813 ns, 12.367 fF |
| sg13g2_nor4_2 | D->Y | default | fall_transition | -9.82% 20.51 ps at 0.9519 ns, 23.9 fF | +4.10% 0.65 ps at 0.030494 ns, 4.7283 fF |

### Cost

Points are arc-state points (both output edges, a coarse and a measured transient each). CPU seconds are GNU time's user plus system seconds of each ngspice deck, as the deck's cache entry recorded them when it ran (so a study read back from the cache states the cost of the runs behind it), summed; the study's decks and the final sweep's are counted apart. The check round alone runs (n1 - 1) n2 + n1 (n2 - 1) + (n1 - 1)(n2 - 1) midpoints on an n1 x n2 grid: 120 on 7 x 7, 2.45 times its 49 points.

| cell | arc-states | final grid points | study points | study / grid | study decks | study CPU s | CPU s a point | sweep CPU s |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| sg13g2_dlygate4sd1_1 | 1 | 56 | 208 | 3.71 | 6 | 59.9 | 0.288 | 13.1 |
| sg13g2_dlygate4sd2_1 | 1 | 56 | 208 | 3.71 | 6 | 61.1 | 0.294 | 13.9 |
| sg13g2_nand2b_1 | 2 | 232 | 1052 | 4.53 | 27 | 197.5 | 0.188 | 39.9 |
| sg13g2_nand2b_2 | 2 | 303 | 1430 | 4.72 | 38 | 242.7 | 0.170 | 49.0 |
| sg13g2_nand3_1 | 3 | 524 | 2517 | 4.80 | 65 | 462.3 | 0.184 | 90.8 |
| sg13g2_nand3b_1 | 3 | 389 | 1815 | 4.67 | 48 | 441.7 | 0.243 | 97.5 |
| sg13g2_nand4_1 | 4 | 638 | 3037 | 4.76 | 78 | 826.8 | 0.272 | 171.3 |
| sg13g2_nor2_2 | 2 | 314 | 1493 | 4.75 | 38 | 159.8 | 0.107 | 33.6 |
| sg13g2_nor2b_1 | 2 | 280 | 1307 | 4.67 | 34 | 227.2 | 0.174 | 48.2 |
| sg13g2_nor2b_2 | 2 | 303 | 1436 | 4.74 | 38 | 247.1 | 0.172 | 55.2 |
| sg13g2_nor3_2 | 3 | 616 | 3012 | 4.89 | 78 | 555.7 | 0.185 | 111.4 |
| sg13g2_nor4_1 | 4 | 592 | 2815 | 4.76 | 76 | 879.2 | 0.312 | 181.5 |
| sg13g2_nor4_2 | 4 | 710 | 3442 | 4.85 | 88 | 1008.4 | 0.293 | 208.4 |

This run ran 640 of the 642 decks (study and final sweep) and read the other 2 from the cache, where an earlier run of the same deck text left them with their CPU seconds.

### Second simulation

Every grid point was run twice: in the loop (its own deck and window) and in the final sweep (a chain deck). The two must agree within 0.25% at every grid point (an arc past it fails its check). Greatest differences:
- 0.000%, 0.000 ps: rise_delay of sg13g2_dlygate4sd1_1 A X state - at slew 0.0186 ns, load 1 fF
- 0.000%, 0.000 ps: rise_delay of sg13g2_dlygate4sd1_1 A X state - at slew 0.0186 ns, load 1 fF

### Left out

Arcs whose check failed; their cells are not written at typ_1p20V_25C:

## Run: midpoints 2026-12-24 15:17 UTC

Cells: sg13g2_buf_16

Command: `alvos midpoints -corner typ_1p20V_25C -cells {sg13g2_buf_16} -jobs 2 -rounds 6 -ratio 1.2 -from sg13g2_buf_8`, run in 1 min 43 s wall on this machine (decks found in the cache are not run again) with ngspice-45. Its lines in grids/typ_1p20V_25C.tsv name this run.

Limits: at most 6 insertion rounds; an interval whose ends lie within a ratio of 1.2 is not split.

Start: each arc starts from the final grid of sg13g2_buf_8's arc of the same pins in grids/typ_1p20V_25C.tsv, not from the kit's grid. Each of its index values keeps its place between the two kit values around it, on a log scale, carried onto the studied cell's kit grid (its loads scale by the ratio of the two kit load grids interval by interval). The loop and the check round are unchanged from there.

### Arcs

| cell | arc | index_1 (ns) count, added | index_2 (pF) count, added | rounds | check |
|---|---|---|---|---:|---|
| sg13g2_buf_16 | A->X | 7:  | 10: 0.0193494, 0.0851142, 0.178513 | 0 | pass |

### Tables

Worst midpoint error of each table on the start grid (first round) and in the check round; the worst is the point furthest past the bar (the smaller of its two ratios to 5% and 2 ps). Errors are table minus ngspice.

| cell | arc | group | table | start grid | check round |
|---|---|---|---|---|---|
| sg13g2_buf_16 | A->X | default | cell_rise | -2.17% 3.91 ps at 0.4851 ns, 52.232 fF | -2.17% 3.91 ps at 0.4851 ns, 52.232 fF |
| sg13g2_buf_16 | A->X | default | rise_transition | +8.49% 0.93 ps at 0.0576 ns, 1 fF | +8.49% 0.93 ps at 0.0576 ns, 1 fF |
| sg13g2_buf_16 | A->X | default | cell_fall | -2.14% 5.09 ps at 0.9519 ns, 52.232 fF | -2.14% 5.09 ps at 0.9519 ns, 52.232 fF |
| sg13g2_buf_16 | A->X | default | fall_transition | -2.08% 1.13 ps at 0.9519 ns, 52.232 fF | -2.08% 1.13 ps at 0.9519 ns, 52.232 fF |

### Cost

Points are arc-state points (both output edges, a coarse and a measured transient each). CPU seconds are GNU time's user plus system seconds of each ngspice deck, as the deck's cache entry recorded them when it ran (so a study read back from the cache states the cost of the runs behind it), summed; the study's decks and the final sweep's are counted apart. The check round alone runs (n1 - 1) n2 + n1 (n2 - 1) + (n1 - 1)(n2 - 1) midpoints on an n1 x n2 grid: 120 on 7 x 7, 2.45 times its 49 points.

| cell | arc-states | final grid points | study points | study / grid | study decks | study CPU s | CPU s a point | sweep CPU s |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| sg13g2_buf_16 | 1 | 70 | 247 | 3.53 | 6 | 27.6 | 0.112 | 8.0 |
| all | | 70 | 247 | 3.53 | | 27.6 | 0.112 | 8.0 |

This run ran 6 of the 7 decks (study and final sweep) and read the other 1 from the cache, where an earlier run of the same deck text left them with their CPU seconds.

### Second simulation

Every grid point was run twice: in the loop (its own deck and window) and in the final sweep (a chain deck). The two must agree within 0.25% at every grid point (an arc past it fails its check). Greatest differences:
- 0.000%, 0.000 ps: rise_delay of sg13g2_buf_16 A X state - at slew 0.0186 ns, load 1 fF
- 0.000%, 0.000 ps: rise_delay of sg13g2_buf_16 A X state - at slew 0.0186 ns, load 1 fF

### Left out

None: every arc's check round passed.
## Run: midpoints 2026-12-24 15:13 UTC

Cells: sg13g2_buf_2 sg13g2_buf_4

Command: `alvos midpoints -corner typ_1p20V_25C -cells {sg13g2_buf_2 sg13g2_buf_4} -jobs 2 -rounds 6 -ratio 1.2 -from sg13g2_buf_1`, run in 3 min 31 s wall on this machine (decks found in the cache are not run again) with ngspice-45. Its lines in grids/typ_1p20V_25C.tsv name this run.

Limits: at most 6 insertion rounds; an interval whose ends lie within a ratio of 1.2 is not split.

Start: each arc starts from the final grid of sg13g2_buf_1's arc of the same pins in grids/typ_1p20V_25C.tsv, not from the kit's grid. Each of its index values keeps its place between the two kit values around it, on a log scale, carried onto the studied cell's kit grid (its loads scale by the ratio of the two kit load grids interval by interval). The loop and the check round are unchanged from there.

### Arcs

| cell | arc | index_1 (ns) count, added | index_2 (pF) count, added | rounds | check |
|---|---|---|---|---:|---|
| sg13g2_buf_2 | A->X | 7:  | 9: 0.00684105, 0.0178931 | 0 | pass |
| sg13g2_buf_4 | A->X | 8: 1.7796 | 10: 0.00967471, 0.0300924, 0.0530721 | 1 | pass |

### Tables

Worst midpoint error of each table on the start grid (first round) and in the check round; the worst is the point furthest past the bar (the smaller of its two ratios to 5% and 2 ps). Errors are table minus ngspice.

| cell | arc | group | table | start grid | check round |
|---|---|---|---|---|---|
| sg13g2_buf_2 | A->X | default | cell_rise | -2.06% 8.11 ps at 1.8852 ns, 32.347 fF | -2.06% 8.11 ps at 1.8852 ns, 32.347 fF |
| sg13g2_buf_2 | A->X | default | rise_transition | -2.02% 1.05 ps at 0.9519 ns, 3.9205 fF | -2.02% 1.05 ps at 0.9519 ns, 3.9205 fF |
| sg13g2_buf_2 | A->X | default | cell_fall | -2.21% 7.89 ps at 1.8852 ns, 32.347 fF | -2.21% 7.89 ps at 1.8852 ns, 32.347 fF |
| sg13g2_buf_2 | A->X | default | fall_transition | -1.91% 0.97 ps at 0.9519 ns, 3.9205 fF | -1.91% 0.97 ps at 0.9519 ns, 3.9205 fF |
| sg13g2_buf_4 | A->X | default | cell_rise | -2.08% 10.01 ps at 1.8852 ns, 61.846 fF | -1.87% 4.29 ps at 0.4851 ns, 19.884 fF |
| sg13g2_buf_4 | A->X | default | rise_transition | +2.10% 1.82 ps at 0.6408 ns, 61.846 fF | -1.89% 1.28 ps at 0.9519 ns, 19.884 fF |
| sg13g2_buf_4 | A->X | default | cell_fall | -2.78% 9.58 ps at 1.8852 ns, 61.846 fF | -2.28% 5.57 ps at 0.9519 ns, 19.884 fF |
| sg13g2_buf_4 | A->X | default | fall_transition | -1.93% 1.67 ps at 1.8852 ns, 19.884 fF | -1.67% 1.02 ps at 0.9519 ns, 19.884 fF |

### Cost

Points are arc-state points (both output edges, a coarse and a measured transient each). CPU seconds are GNU time's user plus system seconds of each ngspice deck, as the deck's cache entry recorded them when it ran (so a study read back from the cache states the cost of the runs behind it), summed; the study's decks and the final sweep's are counted apart. The check round alone runs (n1 - 1) n2 + n1 (n2 - 1) + (n1 - 1)(n2 - 1) midpoints on an n1 x n2 grid: 120 on 7 x 7, 2.45 times its 49 points.

| cell | arc-states | final grid points | study points | study / grid | study decks | study CPU s | CPU s a point | sweep CPU s |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| sg13g2_buf_2 | 1 | 63 | 221 | 3.51 | 5 | 24.6 | 0.111 | 7.7 |
| sg13g2_buf_4 | 1 | 80 | 314 | 3.92 | 8 | 34.6 | 0.110 | 9.1 |
| all | | 143 | 535 | 3.74 | | 59.2 | 0.111 | 16.9 |

This run ran 14 of the 15 decks (study and final sweep) and read the other 1 from the cache, where an earlier run of the same deck text left them with their CPU seconds.

### Second simulation

Every grid point was run twice: in the loop (its own deck and window) and in the final sweep (a chain deck). The two must agree within 0.25% at every grid point (an arc past it fails its check). Greatest differences:
- 0.000%, 0.000 ps: rise_delay of sg13g2_buf_2 A X state - at slew 0.0186 ns, load 1 fF
- 0.000%, 0.000 ps: rise_delay of sg13g2_buf_2 A X state - at slew 0.0186 ns, load 1 fF

### Left out

None: every arc's check round passed.
## Run: midpoints 2026-12-24 15:02 UTC

Cells: sg13g2_inv_2 sg13g2_inv_8 sg13g2_inv_16

Command: `alvos midpoints -corner typ_1p20V_25C -cells {sg13g2_inv_2 sg13g2_inv_8 sg13g2_inv_16} -jobs 2 -rounds 6 -ratio 1.2 -from sg13g2_inv_1`, run in 11 min 19 s wall on this machine (decks found in the cache are not run again) with ngspice-45. Its lines in grids/typ_1p20V_25C.tsv name this run.

Limits: at most 6 insertion rounds; an interval whose ends lie within a ratio of 1.2 is not split.

Start: each arc starts from the final grid of sg13g2_inv_1's arc of the same pins in grids/typ_1p20V_25C.tsv, not from the kit's grid. Each of its index values keeps its place between the two kit values around it, on a log scale, carried onto the studied cell's kit grid (its loads scale by the ratio of the two kit load grids interval by interval). The loop and the check round are unchanged from there.

### Arcs

| cell | arc | index_1 (ns) count, added | index_2 (pF) count, added | rounds | check |
|---|---|---|---|---:|---|
| sg13g2_inv_2 | A->Y | 14: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796 | 17: 0.00261554, 0.00423002, 0.00684105, 0.0110638, 0.0178931, 0.0289378, 0.0604185, 0.100542, 0.167313, 0.278855 | 0 | pass |
| sg13g2_inv_8 | A->Y | 14: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796 | 17: 0.00369893, 0.00711402, 0.0136821, 0.0263143, 0.0506092, 0.0973346, 0.241674, 0.40217, 0.669251, 1.11542 | 0 | pass |
| sg13g2_inv_16 | A->Y | 14: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796 | 17: 0.0043988, 0.00922574, 0.0193494, 0.0405821, 0.0851141, 0.178512, 0.483348, 0.80434, 1.3385, 2.23084 | 0 | pass |

### Tables

Worst midpoint error of each table on the start grid (first round) and in the check round; the worst is the point furthest past the bar (the smaller of its two ratios to 5% and 2 ps). Errors are table minus ngspice.

| cell | arc | group | table | start grid | check round |
|---|---|---|---|---|---|
| sg13g2_inv_2 | A->Y | default | cell_rise | -2.92% 0.64 ps at 0.030494 ns, 1.8078 fF | -2.92% 0.64 ps at 0.030494 ns, 1.8078 fF |
| sg13g2_inv_2 | A->Y | default | rise_transition | +3.06% 0.72 ps at 0.030494 ns, 8.9524 fF | +3.06% 0.72 ps at 0.030494 ns, 8.9524 fF |
| sg13g2_inv_2 | A->Y | default | cell_fall | -2.29% 0.53 ps at 0.030494 ns, 3.4228 fF | -2.29% 0.53 ps at 0.030494 ns, 3.4228 fF |
| sg13g2_inv_2 | A->Y | default | fall_transition | +3.67% 0.65 ps at 0.030494 ns, 8.9524 fF | +3.67% 0.65 ps at 0.030494 ns, 8.9524 fF |
| sg13g2_inv_8 | A->Y | default | cell_rise | -1.80% 4.74 ps at 0.77021 ns, 142.27 fF | -1.80% 4.74 ps at 0.77021 ns, 142.27 fF |
| sg13g2_inv_8 | A->Y | default | rise_transition | +3.08% 0.75 ps at 0.030494 ns, 38.462 fF | +3.08% 0.75 ps at 0.030494 ns, 38.462 fF |
| sg13g2_inv_8 | A->Y | default | cell_fall | -1.71% 4.47 ps at 0.77021 ns, 142.27 fF | -1.71% 4.47 ps at 0.77021 ns, 142.27 fF |
| sg13g2_inv_8 | A->Y | default | fall_transition | +3.72% 0.68 ps at 0.030494 ns, 38.462 fF | +3.72% 0.68 ps at 0.030494 ns, 38.462 fF |
| sg13g2_inv_16 | A->Y | default | cell_rise | -2.15% 5.60 ps at 0.77021 ns, 276.46 fF | -2.15% 5.60 ps at 0.77021 ns, 276.46 fF |
| sg13g2_inv_16 | A->Y | default | rise_transition | +3.56% 0.75 ps at 0.030494 ns, 62.848 fF | +3.56% 0.75 ps at 0.030494 ns, 62.848 fF |
| sg13g2_inv_16 | A->Y | default | cell_fall | -2.06% 5.30 ps at 0.77021 ns, 276.46 fF | -2.06% 5.30 ps at 0.77021 ns, 276.46 fF |
| sg13g2_inv_16 | A->Y | default | fall_transition | +1.96% 1.21 ps at 0.11312 ns, 276.46 fF | +1.96% 1.21 ps at 0.11312 ns, 276.46 fF |

### Cost

Points are arc-state points (both output edges, a coarse and a measured transient each). CPU seconds are GNU time's user plus system seconds of each ngspice deck, as the deck's cache entry recorded them when it ran (so a study read back from the cache states the cost of the runs behind it), summed; the study's decks and the final sweep's are counted apart. The check round alone runs (n1 - 1) n2 + n1 (n2 - 1) + (n1 - 1)(n2 - 1) midpoints on an n1 x n2 grid: 120 on 7 x 7, 2.45 times its 49 points.

| cell | arc-states | final grid points | study points | study / grid | study decks | study CPU s | CPU s a point | sweep CPU s |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| sg13g2_inv_2 | 1 | 238 | 891 | 3.74 | 18 | 56.3 | 0.063 | 17.3 |
| sg13g2_inv_8 | 1 | 238 | 891 | 3.74 | 18 | 58.0 | 0.065 | 17.4 |
| sg13g2_inv_16 | 1 | 238 | 891 | 3.74 | 18 | 57.5 | 0.065 | 16.7 |
| all | | 714 | 2673 | 3.74 | | 171.8 | 0.064 | 51.4 |

This run ran 54 of the 57 decks (study and final sweep) and read the other 3 from the cache, where an earlier run of the same deck text left them with their CPU seconds.

### Second simulation

Every grid point was run twice: in the loop (its own deck and window) and in the final sweep (a chain deck). The two must agree within 0.25% at every grid point (an arc past it fails its check). Greatest differences:
- 0.000%, 0.000 ps: rise_delay of sg13g2_inv_2 A Y state - at slew 0.0186 ns, load 1 fF
- 0.000%, 0.000 ps: rise_delay of sg13g2_inv_2 A Y state - at slew 0.0186 ns, load 1 fF

### Left out

None: every arc's check round passed.
## Run: midpoints 2026-12-24 14:57 UTC

Cells: sg13g2_inv_4

Command: `alvos midpoints -corner typ_1p20V_25C -cells {sg13g2_inv_4} -jobs 2 -rounds 6 -ratio 1.2`, run in 4 min 19 s wall on this machine (decks found in the cache are not run again) with ngspice-45. Its lines in grids/typ_1p20V_25C.tsv name this run.

Limits: at most 6 insertion rounds; an interval whose ends lie within a ratio of 1.2 is not split.

### Arcs

| cell | arc | index_1 (ns) count, added | index_2 (pF) count, added | rounds | check |
|---|---|---|---|---:|---|
| sg13g2_inv_4 | A->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 17: 0.00311042, 0.00548565, 0.00967471, 0.0170627, 0.0300924, 0.0530721, 0.120837, 0.201085, 0.334626, 0.55771 | 3 | pass |

### Tables

Worst midpoint error of each table on the kit's grid (first round) and in the check round; the worst is the point furthest past the bar (the smaller of its two ratios to 5% and 2 ps). Errors are table minus ngspice.

| cell | arc | group | table | kit grid | check round |
|---|---|---|---|---|---|
| sg13g2_inv_4 | A->Y | default | cell_rise | -18.31% 32.22 ps at 0.4851 ns, 47.3 fF | -2.03% 1.86 ps at 0.1353 ns, 41.582 fF |
| sg13g2_inv_4 | A->Y | default | rise_transition | -15.33% 22.00 ps at 0.4851 ns, 47.3 fF | +1.96% 1.71 ps at 0.1353 ns, 73.336 fF |
| sg13g2_inv_4 | A->Y | default | cell_fall | -17.69% 30.65 ps at 0.4851 ns, 47.3 fF | -1.95% 1.68 ps at 0.1353 ns, 41.582 fF |
| sg13g2_inv_4 | A->Y | default | fall_transition | -15.39% 19.44 ps at 0.4851 ns, 47.3 fF | +2.19% 1.50 ps at 0.1353 ns, 73.336 fF |

### Cost

Points are arc-state points (both output edges, a coarse and a measured transient each). CPU seconds are GNU time's user plus system seconds of each ngspice deck, as the deck's cache entry recorded them when it ran (so a study read back from the cache states the cost of the runs behind it), summed; the study's decks and the final sweep's are counted apart. The check round alone runs (n1 - 1) n2 + n1 (n2 - 1) + (n1 - 1)(n2 - 1) midpoints on an n1 x n2 grid: 120 on 7 x 7, 2.45 times its 49 points.

| cell | arc-states | final grid points | study points | study / grid | study decks | study CPU s | CPU s a point | sweep CPU s |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| sg13g2_inv_4 | 1 | 221 | 1081 | 4.89 | 30 | 87.9 | 0.081 | 19.1 |
| all | | 221 | 1081 | 4.89 | | 87.9 | 0.081 | 19.1 |

This run ran 31 of the 31 decks (study and final sweep) and read the other 0 from the cache, where an earlier run of the same deck text left them with their CPU seconds.

### Second simulation

Every grid point was run twice: in the loop (its own deck and window) and in the final sweep (a chain deck). The two must agree within 0.25% at every grid point (an arc past it fails its check). Greatest differences:
- 0.000%, 0.000 ps: rise_delay of sg13g2_inv_4 A Y state - at slew 0.0186 ns, load 1 fF
- 0.000%, 0.000 ps: rise_delay of sg13g2_inv_4 A Y state - at slew 0.0186 ns, load 1 fF

### Left out

None: every arc's check round passed.
## Run: midpoints 2026-12-23 06:47 UTC

Cells: sg13g2_nor2_1 sg13g2_a21oi_1 sg13g2_nor3_1 sg13g2_mux2_1 sg13g2_buf_8

Command: `alvos midpoints -corner typ_1p20V_25C -cells {sg13g2_nor2_1 sg13g2_a21oi_1 sg13g2_nor3_1 sg13g2_mux2_1 sg13g2_buf_8} -jobs 3 -rounds 6 -ratio 1.2`, run in 24 min 22 s wall on this machine (decks found in the cache are not run again) with ngspice-45. Its lines in grids/typ_1p20V_25C.tsv name this run.

Limits: at most 6 insertion rounds; an interval whose ends lie within a ratio of 1.2 is not split.

### Arcs

| cell | arc | index_1 (ns) count, added | index_2 (pF) count, added | rounds | check |
|---|---|---|---|---:|---|
| sg13g2_nor2_1 | A->Y | 14: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796 | 11: 0.0021994, 0.00483736, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_nor2_1 | B->Y | 16: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.4992, 1.7796, 2.1124 | 13: 0.0021994, 0.00483736, 0.0106393, 0.0302093, 0.0502713, 0.0836564 | 2 | pass |
| sg13g2_a21oi_1 | A1->Y | 12: 0.042388, 0.06399, 0.45943, 0.89963, 1.7796 | 10: 0.0021994, 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_a21oi_1 | A2->Y | 9: 0.042388, 1.7796 | 10: 0.00483736, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_a21oi_1 | B1->Y | 16: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.4992, 1.7796, 2.1124 | 13: 0.0021994, 0.00483736, 0.0106393, 0.0302093, 0.0502713, 0.0836564 | 2 | pass |
| sg13g2_nor3_1 | A->Y | 12: 0.042388, 0.06399, 0.45943, 0.89963, 1.7796 | 10: 0.00483736, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_nor3_1 | B->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 13: 0.0021994, 0.00483736, 0.0106393, 0.0157784, 0.0502713, 0.0836564 | 3 | pass |
| sg13g2_nor3_1 | C->Y | 15: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796, 2.1124 | 13: 0.0021994, 0.00483736, 0.0106393, 0.0302093, 0.0502713, 0.0836564 | 2 | pass |
| sg13g2_mux2_1 | A0->X | 11: 0.23941, 0.45943, 0.89963, 1.7796 | 10: 0.0021994, 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_mux2_1 | A1->X | 11: 0.23941, 0.45943, 0.89963, 1.7796 | 10: 0.0021994, 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_mux2_1 | S->X | 8: 1.7796 | 10: 0.0021994, 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_buf_8 | A->X | 7:  | 10: 0.0136821, 0.0506092, 0.0973347 | 3 | pass |

### Tables

Worst midpoint error of each table on the kit's grid (first round) and in the check round; the worst is the point furthest past the bar (the smaller of its two ratios to 5% and 2 ps). Errors are table minus ngspice.

| cell | arc | group | table | kit grid | check round |
|---|---|---|---|---|---|
| sg13g2_nor2_1 | A->Y | default | cell_rise | -10.65% 41.97 ps at 1.8852 ns, 12.2 fF | -1.43% 4.82 ps at 2.1435 ns, 7.7383 fF |
| sg13g2_nor2_1 | A->Y | default | rise_transition | -6.15% 21.44 ps at 1.8852 ns, 12.2 fF | +1.27% 0.37 ps at 0.053189 ns, 1 fF |
| sg13g2_nor2_1 | A->Y | default | cell_fall | -9.41% 25.54 ps at 0.9519 ns, 12.2 fF | -1.27% 11.94 ps at 2.1435 ns, 86.4 fF |
| sg13g2_nor2_1 | A->Y | default | fall_transition | -9.30% 19.39 ps at 0.9519 ns, 12.2 fF | +1.58% 0.62 ps at 0.080295 ns, 7.7383 fF |
| sg13g2_nor2_1 | B->Y | default | cell_rise | -11.24% 27.34 ps at 0.4851 ns, 12.2 fF | -1.91% 6.61 ps at 0.77021 ns, 17.02 fF |
| sg13g2_nor2_1 | B->Y | default | rise_transition | -9.44% 26.19 ps at 0.9519 ns, 12.2 fF | +2.30% 0.66 ps at 0.030494 ns, 1 fF |
| sg13g2_nor2_1 | B->Y | default | cell_fall | -13.03% 43.72 ps at 1.8852 ns, 12.2 fF | -2.11% 6.52 ps at 1.0813 ns, 17.02 fF |
| sg13g2_nor2_1 | B->Y | default | fall_transition | -9.88% 12.98 ps at 0.4851 ns, 12.2 fF | +1.90% 1.20 ps at 0.11312 ns, 17.02 fF |
| sg13g2_a21oi_1 | A1->Y | default | cell_rise | -10.98% 43.44 ps at 1.8852 ns, 12.2 fF | -1.84% 8.99 ps at 2.1435 ns, 17.02 fF |
| sg13g2_a21oi_1 | A1->Y | default | rise_transition | -5.63% 19.88 ps at 1.8852 ns, 12.2 fF | +1.57% 2.62 ps at 0.2517 ns, 17.02 fF |
| sg13g2_a21oi_1 | A1->Y | default | cell_fall | -8.14% 19.55 ps at 0.4851 ns, 12.2 fF | -1.99% 3.02 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_a21oi_1 | A1->Y | default | fall_transition | -8.57% 21.07 ps at 0.9519 ns, 12.2 fF | +1.93% 2.61 ps at 0.2517 ns, 17.02 fF |
| sg13g2_a21oi_1 | A2->Y | default | cell_rise | -8.50% 36.16 ps at 1.8852 ns, 12.2 fF | -2.25% 3.84 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_a21oi_1 | A2->Y | default | rise_transition | -6.23% 22.31 ps at 1.8852 ns, 12.2 fF | +2.50% 0.96 ps at 0.069494 ns, 1 fF |
| sg13g2_a21oi_1 | A2->Y | default | cell_fall | -7.77% 34.27 ps at 1.8852 ns, 12.2 fF | -2.22% 3.68 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_a21oi_1 | A2->Y | default | fall_transition | -7.25% 23.44 ps at 1.8852 ns, 12.2 fF | -2.12% 3.16 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_a21oi_1 | B1->Y | default | cell_rise | -8.94% 23.19 ps at 0.4851 ns, 12.2 fF | -1.67% 6.08 ps at 0.77021 ns, 17.02 fF |
| sg13g2_a21oi_1 | B1->Y | default | rise_transition | -8.79% 24.98 ps at 0.9519 ns, 12.2 fF | -1.55% 5.36 ps at 1.0813 ns, 17.02 fF |
| sg13g2_a21oi_1 | B1->Y | default | cell_fall | -12.40% 31.34 ps at 0.9519 ns, 12.2 fF | -2.07% 6.45 ps at 1.0813 ns, 17.02 fF |
| sg13g2_a21oi_1 | B1->Y | default | fall_transition | +6.79% 3.37 ps at 0.0576 ns, 12.2 fF | +1.68% 1.29 ps at 0.15182 ns, 17.02 fF |
| sg13g2_a21oi_1 | B1->Y | A1=0,A2=0 | cell_rise | -11.82% 25.62 ps at 0.4851 ns, 12.2 fF | -2.00% 6.18 ps at 0.77021 ns, 17.02 fF |
| sg13g2_a21oi_1 | B1->Y | A1=0,A2=0 | rise_transition | -9.81% 24.68 ps at 0.9519 ns, 12.2 fF | +3.62% 0.89 ps at 0.030494 ns, 1.5997 fF |
| sg13g2_a21oi_1 | B1->Y | A1=0,A2=0 | cell_fall | -12.45% 42.23 ps at 1.8852 ns, 12.2 fF | -2.06% 6.40 ps at 1.0813 ns, 17.02 fF |
| sg13g2_a21oi_1 | B1->Y | A1=0,A2=0 | fall_transition | -10.04% 13.20 ps at 0.4851 ns, 12.2 fF | +1.92% 1.22 ps at 0.11312 ns, 17.02 fF |
| sg13g2_a21oi_1 | B1->Y | A1=0,A2=1 | cell_rise | -11.25% 27.31 ps at 0.4851 ns, 12.2 fF | -1.92% 6.61 ps at 0.77021 ns, 17.02 fF |
| sg13g2_a21oi_1 | B1->Y | A1=0,A2=1 | rise_transition | -9.42% 26.14 ps at 0.9519 ns, 12.2 fF | +2.55% 0.74 ps at 0.030494 ns, 1 fF |
| sg13g2_a21oi_1 | B1->Y | A1=0,A2=1 | cell_fall | -13.03% 43.72 ps at 1.8852 ns, 12.2 fF | -2.11% 6.52 ps at 1.0813 ns, 17.02 fF |
| sg13g2_a21oi_1 | B1->Y | A1=0,A2=1 | fall_transition | -9.88% 12.99 ps at 0.4851 ns, 12.2 fF | +1.90% 1.20 ps at 0.11312 ns, 17.02 fF |
| sg13g2_a21oi_1 | B1->Y | A1=1,A2=0 | cell_rise | -8.94% 23.19 ps at 0.4851 ns, 12.2 fF | -1.67% 6.08 ps at 0.77021 ns, 17.02 fF |
| sg13g2_a21oi_1 | B1->Y | A1=1,A2=0 | rise_transition | -8.79% 24.98 ps at 0.9519 ns, 12.2 fF | -1.55% 5.36 ps at 1.0813 ns, 17.02 fF |
| sg13g2_a21oi_1 | B1->Y | A1=1,A2=0 | cell_fall | -12.40% 31.34 ps at 0.9519 ns, 12.2 fF | -2.07% 6.45 ps at 1.0813 ns, 17.02 fF |
| sg13g2_a21oi_1 | B1->Y | A1=1,A2=0 | fall_transition | +6.79% 3.37 ps at 0.0576 ns, 12.2 fF | +1.68% 1.29 ps at 0.15182 ns, 17.02 fF |
| sg13g2_nor3_1 | A->Y | default | cell_rise | -7.81% 35.05 ps at 1.8852 ns, 12.2 fF | -1.33% 2.10 ps at 0.2517 ns, 2.9187 fF |
| sg13g2_nor3_1 | A->Y | default | rise_transition | -3.00% 11.44 ps at 1.8852 ns, 12.2 fF | +1.05% 0.85 ps at 0.1353 ns, 2.9187 fF |
| sg13g2_nor3_1 | A->Y | default | cell_fall | -7.77% 22.05 ps at 0.9519 ns, 12.2 fF | -2.19% 2.31 ps at 0.2517 ns, 2.9187 fF |
| sg13g2_nor3_1 | A->Y | default | fall_transition | -7.53% 25.34 ps at 1.8852 ns, 12.2 fF | +2.09% 2.61 ps at 0.2517 ns, 31.2 fF |
| sg13g2_nor3_1 | B->Y | default | cell_rise | -8.17% 41.03 ps at 1.8852 ns, 12.2 fF | -1.20% 1.37 ps at 0.1353 ns, 1.5997 fF |
| sg13g2_nor3_1 | B->Y | default | rise_transition | -5.17% 21.90 ps at 1.8852 ns, 12.2 fF | +1.14% 0.72 ps at 0.1353 ns, 1 fF |
| sg13g2_nor3_1 | B->Y | default | cell_fall | -9.43% 33.86 ps at 1.8852 ns, 12.2 fF | -1.86% 1.67 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_nor3_1 | B->Y | default | fall_transition | -8.06% 17.00 ps at 0.9519 ns, 12.2 fF | +1.69% 1.04 ps at 0.1353 ns, 13.209 fF |
| sg13g2_nor3_1 | C->Y | default | cell_rise | -8.89% 34.83 ps at 0.9519 ns, 12.2 fF | -1.66% 6.98 ps at 0.77021 ns, 17.02 fF |
| sg13g2_nor3_1 | C->Y | default | rise_transition | -7.72% 25.87 ps at 0.9519 ns, 12.2 fF | -1.41% 6.80 ps at 1.5213 ns, 17.02 fF |
| sg13g2_nor3_1 | C->Y | default | cell_fall | -12.86% 42.06 ps at 1.8852 ns, 12.2 fF | -2.15% 7.60 ps at 1.5213 ns, 17.02 fF |
| sg13g2_nor3_1 | C->Y | default | fall_transition | -8.48% 17.64 ps at 0.9519 ns, 12.2 fF | +1.75% 1.10 ps at 0.11312 ns, 17.02 fF |
| sg13g2_mux2_1 | A0->X | default | cell_rise | -4.91% 19.61 ps at 1.8852 ns, 12.2 fF | -0.88% 1.08 ps at 0.1353 ns, 1.5997 fF |
| sg13g2_mux2_1 | A0->X | default | rise_transition | +4.63% 3.21 ps at 0.3294 ns, 12.2 fF | +1.41% 0.67 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_mux2_1 | A0->X | default | cell_fall | -3.61% 16.10 ps at 1.8852 ns, 12.2 fF | -0.88% 4.28 ps at 2.1435 ns, 17.02 fF |
| sg13g2_mux2_1 | A0->X | default | fall_transition | -3.81% 4.34 ps at 1.8852 ns, 12.2 fF | +2.82% 0.81 ps at 0.1353 ns, 1 fF |
| sg13g2_mux2_1 | A1->X | default | cell_rise | -4.91% 19.62 ps at 1.8852 ns, 12.2 fF | -0.89% 1.09 ps at 0.1353 ns, 1.5997 fF |
| sg13g2_mux2_1 | A1->X | default | rise_transition | +4.61% 3.19 ps at 0.3294 ns, 12.2 fF | +1.40% 0.67 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_mux2_1 | A1->X | default | cell_fall | -3.61% 16.11 ps at 1.8852 ns, 12.2 fF | -0.88% 4.28 ps at 2.1435 ns, 17.02 fF |
| sg13g2_mux2_1 | A1->X | default | fall_transition | -3.80% 4.32 ps at 1.8852 ns, 12.2 fF | +2.83% 0.82 ps at 0.1353 ns, 1 fF |
| sg13g2_mux2_1 | S->X | default | cell_rise | -4.43% 17.96 ps at 1.8852 ns, 12.2 fF | -1.03% 2.35 ps at 0.4851 ns, 3.5184 fF |
| sg13g2_mux2_1 | S->X | default | rise_transition | -4.48% 4.62 ps at 2.5074 ns, 12.2 fF | -1.40% 0.58 ps at 0.9519 ns, 1.5997 fF |
| sg13g2_mux2_1 | S->X | default | cell_fall | -3.27% 6.18 ps at 0.0576 ns, 12.2 fF | -1.02% 3.33 ps at 0.9519 ns, 7.7383 fF |
| sg13g2_mux2_1 | S->X | default | fall_transition | -5.16% 5.04 ps at 2.5074 ns, 12.2 fF | -1.20% 0.58 ps at 0.9519 ns, 3.5184 fF |
| sg13g2_mux2_1 | S->X | A0=0,A1=1 | cell_rise | -4.43% 17.96 ps at 1.8852 ns, 12.2 fF | -1.60% 4.76 ps at 0.9519 ns, 7.7383 fF |
| sg13g2_mux2_1 | S->X | A0=0,A1=1 | rise_transition | -4.48% 4.62 ps at 2.5074 ns, 12.2 fF | -1.40% 0.58 ps at 0.9519 ns, 1.5997 fF |
| sg13g2_mux2_1 | S->X | A0=0,A1=1 | cell_fall | -4.12% 17.50 ps at 1.8852 ns, 12.2 fF | -1.37% 4.36 ps at 0.9519 ns, 7.7383 fF |
| sg13g2_mux2_1 | S->X | A0=0,A1=1 | fall_transition | -5.16% 5.04 ps at 2.5074 ns, 12.2 fF | -1.20% 0.58 ps at 0.9519 ns, 3.5184 fF |
| sg13g2_mux2_1 | S->X | A0=1,A1=0 | cell_rise | -2.23% 3.68 ps at 0.0576 ns, 12.2 fF | -1.18% 3.24 ps at 0.9519 ns, 3.5184 fF |
| sg13g2_mux2_1 | S->X | A0=1,A1=0 | rise_transition | +2.22% 1.41 ps at 2.5074 ns, 12.2 fF | +0.46% 0.37 ps at 2.1435 ns, 17.02 fF |
| sg13g2_mux2_1 | S->X | A0=1,A1=0 | cell_fall | -3.27% 6.18 ps at 0.0576 ns, 12.2 fF | -1.02% 3.33 ps at 0.9519 ns, 7.7383 fF |
| sg13g2_mux2_1 | S->X | A0=1,A1=0 | fall_transition | -1.41% 0.78 ps at 0.2517 ns, 12.2 fF | -0.36% 0.11 ps at 0.2517 ns, 3.5184 fF |
| sg13g2_buf_8 | A->X | default | cell_rise | -6.00% 22.14 ps at 1.8852 ns, 94.1 fF | -2.11% 5.24 ps at 0.9519 ns, 32.146 fF |
| sg13g2_buf_8 | A->X | default | rise_transition | +6.00% 3.63 ps at 0.3294 ns, 94.1 fF | +7.58% 0.87 ps at 0.0576 ns, 1 fF |
| sg13g2_buf_8 | A->X | default | cell_fall | -6.03% 21.04 ps at 1.8852 ns, 94.1 fF | -2.12% 5.20 ps at 0.9519 ns, 32.146 fF |
| sg13g2_buf_8 | A->X | default | fall_transition | -4.21% 4.67 ps at 2.5074 ns, 94.1 fF | -1.96% 1.56 ps at 1.8852 ns, 32.146 fF |

### Cost

Points are arc-state points (both output edges, a coarse and a measured transient each). CPU seconds are GNU time's user plus system seconds of each ngspice deck, as the deck's cache entry recorded them when it ran (so a study read back from the cache states the cost of the runs behind it), summed; the study's decks and the final sweep's are counted apart. The check round alone runs (n1 - 1) n2 + n1 (n2 - 1) + (n1 - 1)(n2 - 1) midpoints on an n1 x n2 grid: 120 on 7 x 7, 2.45 times its 49 points.

| cell | arc-states | final grid points | study points | study / grid | study decks | study CPU s | CPU s a point | sweep CPU s |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| sg13g2_nor2_1 | 2 | 362 | 1742 | 4.81 | 45 | 330.6 | 0.190 | 75.5 |
| sg13g2_a21oi_1 | 5 | 834 | 3974 | 4.76 | 101 | 1027.3 | 0.259 | 235.4 |
| sg13g2_nor3_1 | 3 | 484 | 2313 | 4.78 | 61 | 846.0 | 0.366 | 186.2 |
| sg13g2_mux2_1 | 6 | 600 | 2634 | 4.39 | 67 | 1119.7 | 0.425 | 265.0 |
| sg13g2_buf_8 | 1 | 70 | 286 | 4.09 | 10 | 65.4 | 0.229 | 13.7 |
| all | | 2350 | 10949 | 4.66 | | 3389.0 | 0.310 | 775.8 |

This run ran 289 of the 289 decks (study and final sweep) and read the other 0 from the cache, where an earlier run of the same deck text left them with their CPU seconds.

### Second simulation

Every grid point was run twice: in the loop (its own deck and window) and in the final sweep (a chain deck). The two must agree within 0.25% at every grid point (an arc past it fails its check). Greatest differences:
- 0.000%, 0.000 ps: rise_delay of sg13g2_nor2_1 A Y state B=0 at slew 0.0186 ns, load 1 fF
- 0.000%, 0.000 ps: rise_delay of sg13g2_nor2_1 A Y state B=0 at slew 0.0186 ns, load 1 fF

### Left out

None: every arc's check round passed.
## Run: midpoints 2026-12-23 06:10 UTC

Cells: sg13g2_inv_1 sg13g2_buf_1 sg13g2_nand2_1 sg13g2_xnor2_1 sg13g2_nand2_2

Command: `alvos midpoints -corner typ_1p20V_25C -cells {sg13g2_inv_1 sg13g2_buf_1 sg13g2_nand2_1 sg13g2_xnor2_1 sg13g2_nand2_2} -jobs 3 -rounds 6 -ratio 1.2`, run in 0 min 11 s wall on this machine (decks found in the cache are not run again) with ngspice-45. Its lines in grids/typ_1p20V_25C.tsv name this run.

Limits: at most 6 insertion rounds; an interval whose ends lie within a ratio of 1.2 is not split.

### Arcs

| cell | arc | index_1 (ns) count, added | index_2 (pF) count, added | rounds | check |
|---|---|---|---|---:|---|
| sg13g2_inv_1 | A->Y | 14: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796 | 17: 0.0021994, 0.00326179, 0.00483736, 0.00717398, 0.0106393, 0.0157784, 0.0302093, 0.0502713, 0.0836564, 0.139427 | 3 | pass |
| sg13g2_buf_1 | A->X | 7:  | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_nand2_1 | A->Y | 18: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.75926, 0.89963, 1.0659, 1.4992, 1.7796, 2.1124 | 14: 0.0021994, 0.00483736, 0.0106393, 0.0302093, 0.0502713, 0.0836564, 0.139427 | 2 | pass |
| sg13g2_nand2_1 | B->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 13: 0.0021994, 0.00483736, 0.0106393, 0.0502713, 0.0836564, 0.139427 | 2 | pass |
| sg13g2_xnor2_1 | A->Y | 10: 0.042388, 0.89963, 1.7796 | 11: 0.00483736, 0.00717398, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_xnor2_1 | B->Y | 15: 0.042388, 0.06399, 0.12965, 0.1502, 0.23941, 0.45943, 0.89963, 1.7796 | 11: 0.0021994, 0.00483736, 0.00717398, 0.0106393 | 3 | pass |
| sg13g2_nand2_2 | A->Y | 16: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.4992, 1.7796, 2.1124 | 17: 0.00261554, 0.00423002, 0.00684105, 0.0110638, 0.0178931, 0.0289378, 0.0604185, 0.100542, 0.167313, 0.278855 | 3 | pass |
| sg13g2_nand2_2 | B->Y | 20: 0.042388, 0.06399, 0.12965, 0.23941, 0.38902, 0.45943, 0.54259, 0.75926, 0.89963, 1.0659, 1.4992, 1.7796, 2.1124 | 15: 0.00261554, 0.00684105, 0.0178931, 0.0289378, 0.0604185, 0.100542, 0.167313, 0.278855 | 3 | pass |

### Tables

Worst midpoint error of each table on the kit's grid (first round) and in the check round; the worst is the point furthest past the bar (the smaller of its two ratios to 5% and 2 ps). Errors are table minus ngspice.

| cell | arc | group | table | kit grid | check round |
|---|---|---|---|---|---|
| sg13g2_inv_1 | A->Y | default | cell_rise | -14.11% 25.80 ps at 0.4851 ns, 12.2 fF | -2.53% 0.62 ps at 0.030494 ns, 1 fF |
| sg13g2_inv_1 | A->Y | default | rise_transition | -11.73% 17.26 ps at 0.4851 ns, 12.2 fF | +3.11% 0.73 ps at 0.030494 ns, 4.0496 fF |
| sg13g2_inv_1 | A->Y | default | cell_fall | -13.57% 24.35 ps at 0.4851 ns, 12.2 fF | -2.22% 0.55 ps at 0.030494 ns, 1.5997 fF |
| sg13g2_inv_1 | A->Y | default | fall_transition | -11.62% 14.99 ps at 0.4851 ns, 12.2 fF | +3.73% 0.65 ps at 0.030494 ns, 4.0496 fF |
| sg13g2_buf_1 | A->X | default | cell_rise | -5.08% 16.95 ps at 1.8852 ns, 12.2 fF | -2.03% 4.40 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_buf_1 | A->X | default | rise_transition | +5.79% 3.75 ps at 0.4851 ns, 12.2 fF | -2.14% 1.08 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_buf_1 | A->X | default | cell_fall | -5.37% 15.97 ps at 1.8852 ns, 12.2 fF | -2.13% 5.44 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_buf_1 | A->X | default | fall_transition | +3.59% 1.86 ps at 0.3294 ns, 12.2 fF | -1.99% 0.95 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_nand2_1 | A->Y | default | cell_rise | -13.17% 42.24 ps at 1.8852 ns, 12.2 fF | -2.11% 4.89 ps at 0.55012 ns, 17.02 fF |
| sg13g2_nand2_1 | A->Y | default | rise_transition | -9.88% 14.92 ps at 0.4851 ns, 12.2 fF | +3.17% 0.77 ps at 0.030494 ns, 3.5184 fF |
| sg13g2_nand2_1 | A->Y | default | cell_fall | -10.83% 23.89 ps at 0.4851 ns, 12.2 fF | -1.84% 4.97 ps at 0.55012 ns, 17.02 fF |
| sg13g2_nand2_1 | A->Y | default | fall_transition | -9.50% 22.48 ps at 0.9519 ns, 12.2 fF | +4.10% 0.80 ps at 0.030494 ns, 1 fF |
| sg13g2_nand2_1 | B->Y | default | cell_rise | -10.19% 35.48 ps at 1.8852 ns, 12.2 fF | -2.00% 1.87 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_nand2_1 | B->Y | default | rise_transition | -9.54% 21.98 ps at 0.9519 ns, 12.2 fF | +2.25% 2.02 ps at 0.1353 ns, 17.02 fF |
| sg13g2_nand2_1 | B->Y | default | cell_fall | -10.29% 30.59 ps at 0.9519 ns, 12.2 fF | -1.77% 7.49 ps at 1.5213 ns, 17.02 fF |
| sg13g2_nand2_1 | B->Y | default | fall_transition | -7.41% 23.17 ps at 1.8852 ns, 12.2 fF | +1.41% 0.88 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_xnor2_1 | A->Y | default | cell_rise | +5.91% 7.27 ps at 0.0186 ns, 12.2 fF | -1.67% 3.25 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_xnor2_1 | A->Y | default | rise_transition | -6.29% 22.74 ps at 1.8852 ns, 12.2 fF | +2.34% 1.00 ps at 0.069494 ns, 1 fF |
| sg13g2_xnor2_1 | A->Y | default | cell_fall | +3.39% 9.17 ps at 0.6408 ns, 12.2 fF | -1.66% 3.40 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_xnor2_1 | A->Y | default | fall_transition | -7.04% 22.72 ps at 1.8852 ns, 12.2 fF | +2.63% 0.80 ps at 0.069494 ns, 1 fF |
| sg13g2_xnor2_1 | A->Y | B=0 | cell_rise | -8.06% 34.63 ps at 1.8852 ns, 12.2 fF | -2.13% 3.63 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_xnor2_1 | A->Y | B=0 | rise_transition | -6.29% 22.74 ps at 1.8852 ns, 12.2 fF | +2.34% 1.00 ps at 0.069494 ns, 1 fF |
| sg13g2_xnor2_1 | A->Y | B=0 | cell_fall | -7.96% 34.95 ps at 1.8852 ns, 12.2 fF | -2.23% 3.74 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_xnor2_1 | A->Y | B=0 | fall_transition | -7.04% 22.72 ps at 1.8852 ns, 12.2 fF | +2.63% 0.80 ps at 0.069494 ns, 1 fF |
| sg13g2_xnor2_1 | A->Y | B=1 | cell_rise | -4.33% 16.15 ps at 1.8852 ns, 12.2 fF | -1.67% 3.25 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_xnor2_1 | A->Y | B=1 | rise_transition | -3.57% 4.03 ps at 2.5074 ns, 12.2 fF | -1.23% 0.79 ps at 1.5213 ns, 2.9187 fF |
| sg13g2_xnor2_1 | A->Y | B=1 | cell_fall | -3.67% 14.22 ps at 1.8852 ns, 12.2 fF | -1.66% 3.40 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_xnor2_1 | A->Y | B=1 | fall_transition | +3.94% 3.55 ps at 0.6408 ns, 12.2 fF | -1.05% 0.80 ps at 2.1435 ns, 2.9187 fF |
| sg13g2_xnor2_1 | B->Y | default | cell_rise | +7.06% 9.08 ps at 0.0576 ns, 12.2 fF | -1.61% 5.96 ps at 0.77021 ns, 17.02 fF |
| sg13g2_xnor2_1 | B->Y | default | rise_transition | -8.50% 24.61 ps at 0.9519 ns, 12.2 fF | -1.50% 6.32 ps at 1.5213 ns, 17.02 fF |
| sg13g2_xnor2_1 | B->Y | default | cell_fall | +4.40% 11.15 ps at 0.6408 ns, 12.2 fF | -1.86% 9.21 ps at 2.1435 ns, 17.02 fF |
| sg13g2_xnor2_1 | B->Y | default | fall_transition | -6.94% 22.07 ps at 1.8852 ns, 12.2 fF | +2.10% 2.47 ps at 0.2067 ns, 17.02 fF |
| sg13g2_xnor2_1 | B->Y | A=0 | cell_rise | -8.42% 22.32 ps at 0.4851 ns, 12.2 fF | -1.61% 5.96 ps at 0.77021 ns, 17.02 fF |
| sg13g2_xnor2_1 | B->Y | A=0 | rise_transition | -8.50% 24.61 ps at 0.9519 ns, 12.2 fF | -1.50% 6.32 ps at 1.5213 ns, 17.02 fF |
| sg13g2_xnor2_1 | B->Y | A=0 | cell_fall | -10.92% 44.16 ps at 1.8852 ns, 12.2 fF | -1.86% 9.21 ps at 2.1435 ns, 17.02 fF |
| sg13g2_xnor2_1 | B->Y | A=0 | fall_transition | -6.94% 22.07 ps at 1.8852 ns, 12.2 fF | -1.26% 4.82 ps at 2.1435 ns, 17.02 fF |
| sg13g2_xnor2_1 | B->Y | A=1 | cell_rise | -4.53% 16.58 ps at 1.8852 ns, 12.2 fF | -0.81% 3.25 ps at 2.1435 ns, 17.02 fF |
| sg13g2_xnor2_1 | B->Y | A=1 | rise_transition | +4.50% 3.20 ps at 0.4851 ns, 12.2 fF | +1.16% 1.15 ps at 1.0813 ns, 17.02 fF |
| sg13g2_xnor2_1 | B->Y | A=1 | cell_fall | -3.92% 13.93 ps at 1.8852 ns, 12.2 fF | -0.64% 2.50 ps at 2.1435 ns, 17.02 fF |
| sg13g2_xnor2_1 | B->Y | A=1 | fall_transition | +3.12% 3.05 ps at 0.9519 ns, 12.2 fF | +0.97% 1.25 ps at 1.5213 ns, 17.02 fF |
| sg13g2_nand2_2 | A->Y | default | cell_rise | -16.44% 50.23 ps at 1.8852 ns, 23.9 fF | -2.57% 0.62 ps at 0.030494 ns, 1.8078 fF |
| sg13g2_nand2_2 | A->Y | default | rise_transition | -12.21% 18.02 ps at 0.4851 ns, 23.9 fF | +3.59% 0.70 ps at 0.030494 ns, 5.5355 fF |
| sg13g2_nand2_2 | A->Y | default | cell_fall | -13.23% 28.62 ps at 0.4851 ns, 23.9 fF | -1.00% 3.32 ps at 0.77021 ns, 37.869 fF |
| sg13g2_nand2_2 | A->Y | default | fall_transition | -11.62% 27.09 ps at 0.9519 ns, 23.9 fF | +3.72% 0.77 ps at 0.030494 ns, 3.4228 fF |
| sg13g2_nand2_2 | B->Y | default | cell_rise | -12.65% 41.81 ps at 1.8852 ns, 23.9 fF | -1.74% 2.04 ps at 0.2844 ns, 12.367 fF |
| sg13g2_nand2_2 | B->Y | default | rise_transition | -11.75% 26.42 ps at 0.9519 ns, 23.9 fF | +3.23% 0.68 ps at 0.030494 ns, 4.7283 fF |
| sg13g2_nand2_2 | B->Y | default | cell_fall | -12.59% 36.62 ps at 0.9519 ns, 23.9 fF | -1.58% 2.07 ps at 0.2844 ns, 12.367 fF |
| sg13g2_nand2_2 | B->Y | default | fall_transition | -8.99% 27.68 ps at 1.8852 ns, 23.9 fF | +1.23% 0.58 ps at 0.080295 ns, 12.367 fF |

### Cost

Points are arc-state points (both output edges, a coarse and a measured transient each). CPU seconds are GNU time's user plus system seconds of each ngspice deck, as the deck's cache entry recorded them when it ran (so a study read back from the cache states the cost of the runs behind it), summed; the study's decks and the final sweep's are counted apart. The check round alone runs (n1 - 1) n2 + n1 (n2 - 1) + (n1 - 1)(n2 - 1) midpoints on an n1 x n2 grid: 120 on 7 x 7, 2.45 times its 49 points.

| cell | arc-states | final grid points | study points | study / grid | study decks | study CPU s | CPU s a point | sweep CPU s |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| sg13g2_inv_1 | 1 | 238 | 1171 | 4.92 | 32 | 92.3 | 0.079 | 19.9 |
| sg13g2_buf_1 | 1 | 63 | 247 | 3.92 | 8 | 37.4 | 0.151 | 10.7 |
| sg13g2_nand2_1 | 2 | 421 | 2045 | 4.86 | 54 | 303.8 | 0.149 | 67.7 |
| sg13g2_xnor2_1 | 4 | 550 | 2578 | 4.69 | 65 | 953.8 | 0.370 | 230.5 |
| sg13g2_nand2_2 | 2 | 572 | 2885 | 5.04 | 75 | 411.2 | 0.143 | 86.7 |
| all | | 1844 | 8926 | 4.84 | | 1798.5 | 0.201 | 415.4 |

This run ran 0 of the 239 decks (study and final sweep) and read the other 239 from the cache, where an earlier run of the same deck text left them with their CPU seconds.

### Second simulation

Every grid point was run twice: in the loop (its own deck and window) and in the final sweep (a chain deck). The two must agree within 0.25% at every grid point (an arc past it fails its check). Greatest differences:
- 0.000%, 0.000 ps: rise_delay of sg13g2_inv_1 A Y state - at slew 0.0186 ns, load 1 fF
- 0.000%, 0.000 ps: rise_delay of sg13g2_inv_1 A Y state - at slew 0.0186 ns, load 1 fF

### Left out

None: every arc's check round passed.
