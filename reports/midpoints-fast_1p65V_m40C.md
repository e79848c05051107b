# Grid study at fast_1p65V_m40C

Method: from the kit's grid of each arc, every interval midpoint of every table that write-lib writes (the default table, which holds the slowest side state point by point, and each `when` state's own) in slew, in load and in both is interpolated bilinearly and run directly in ngspice. The default table is judged against the greatest of the states' direct runs there. Where a midpoint misses half the arcs bar (5% and 2 ps, from signoff/alvos.limits.toml), the geometric mean of its interval's ends is inserted on the axis that shows it (both where only the centre misses), within each run's limits. Each round runs only points not run before. The check round judges the final grid as the sweep runs it (one chain deck a cell, the deck write-lib uses) against the loop's direct runs at every midpoint; an arc whose check misses is not written.

Each run below has its own section, the newest first. A later run of some of a run's cells takes their rows out of the earlier section.

## Run: midpoints 2026-12-24 21:51 UTC

Cells: sg13g2_a221oi_1 sg13g2_a22oi_1 sg13g2_a21o_1 sg13g2_a21o_2 sg13g2_a21oi_2 sg13g2_o21ai_1

Command: `alvos midpoints -corner fast_1p65V_m40C -cells {sg13g2_a221oi_1 sg13g2_a22oi_1 sg13g2_a21o_1 sg13g2_a21o_2 sg13g2_a21oi_2 sg13g2_o21ai_1} -jobs 2 -rounds 6 -ratio 1.2`, run in 132 min 53 s wall on this machine (decks found in the cache are not run again) with ngspice-45. Its lines in grids/fast_1p65V_m40C.tsv name this run.

Limits: at most 6 insertion rounds; an interval whose ends lie within a ratio of 1.2 is not split.

### Arcs

| cell | arc | index_1 (ns) count, added | index_2 (pF) count, added | rounds | check |
|---|---|---|---|---:|---|
| sg13g2_a221oi_1 | A1->Y | 9: 0.042388, 1.7796 | 10: 0.0021994, 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_a221oi_1 | A2->Y | 9: 0.042388, 1.7796 | 10: 0.00483736, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_a221oi_1 | B1->Y | 11: 0.042388, 0.06399, 0.89963, 1.7796 | 10: 0.0021994, 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_a221oi_1 | B2->Y | 12: 0.042388, 0.45943, 0.89963, 1.7796, 2.1124 | 11: 0.0021994, 0.00483736, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_a221oi_1 | C1->Y | 14: 0.042388, 0.06399, 0.45943, 0.89963, 1.4992, 1.7796, 2.1124 | 13: 0.0021994, 0.00326179, 0.00483736, 0.00717398, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_a22oi_1 | A1->Y | 10: 0.042388, 0.89963, 1.7796 | 10: 0.0021994, 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_a22oi_1 | A2->Y | 8: 0.042388 | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_a22oi_1 | B1->Y | 12: 0.042388, 0.45943, 0.89963, 1.7796, 2.1124 | 12: 0.0021994, 0.00483736, 0.00717398, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_a22oi_1 | B2->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 10: 0.0021994, 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_a21o_1 | A1->X | 11: 0.042388, 0.45943, 0.89963, 1.7796 | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_a21o_1 | A2->X | 9: 0.89963, 1.7796 | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_a21o_1 | B1->X | 10: 0.042388, 0.89963, 1.7796 | 10: 0.0021994, 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_a21o_2 | A1->X | 11: 0.042388, 0.45943, 0.89963, 1.7796 | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_a21o_2 | A2->X | 10: 0.45943, 0.89963, 1.7796 | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_a21o_2 | B1->X | 11: 0.042388, 0.06399, 0.89963, 1.7796 | 10: 0.00261554, 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_a21oi_2 | A1->Y | 13: 0.042388, 0.06399, 0.45943, 0.89963, 1.7796, 2.1124 | 13: 0.00261554, 0.00423002, 0.00684105, 0.0110638, 0.0178931, 0.0289378 | 3 | pass |
| sg13g2_a21oi_2 | A2->Y | 11: 0.042388, 0.45943, 0.89963, 1.7796 | 11: 0.00684105, 0.0110638, 0.0178931, 0.0289378 | 3 | pass |
| sg13g2_a21oi_2 | B1->Y | 14: 0.028079, 0.042388, 0.06399, 0.45943, 0.89963, 1.7796, 2.1124 | 15: 0.00261554, 0.00684105, 0.0110638, 0.01407, 0.0178931, 0.0227549, 0.0289378, 0.0604185 | 4 | pass |
| sg13g2_o21ai_1 | A1->Y | 12: 0.042388, 0.45943, 0.89963, 1.7796, 2.1124 | 11: 0.0021994, 0.00483736, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_o21ai_1 | A2->Y | 13: 0.042388, 0.45943, 0.89963, 1.4992, 1.7796, 2.1124 | 13: 0.0021994, 0.00326179, 0.00483736, 0.00717398, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_o21ai_1 | B1->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 14: 0.00148304, 0.0021994, 0.00326179, 0.00483736, 0.00717398, 0.0106393, 0.0157784 | 3 | pass |

### Tables

Worst midpoint error of each table on the kit's grid (first round) and in the check round; the worst is the point furthest past the bar (the smaller of its two ratios to 5% and 2 ps). Errors are table minus ngspice.

| cell | arc | group | table | kit grid | check round |
|---|---|---|---|---|---|
| sg13g2_a221oi_1 | A1->Y | default | cell_rise | -7.31% 15.48 ps at 1.8852 ns, 12.2 fF | -1.75% 3.54 ps at 0.9519 ns, 17.02 fF |
| sg13g2_a221oi_1 | A1->Y | default | rise_transition | +4.36% 1.61 ps at 0.0576 ns, 1 fF | +1.63% 0.62 ps at 0.069494 ns, 1 fF |
| sg13g2_a221oi_1 | A1->Y | default | cell_fall | -5.18% 5.83 ps at 0.2517 ns, 12.2 fF | -2.00% 0.87 ps at 0.069494 ns, 1.5997 fF |
| sg13g2_a221oi_1 | A1->Y | default | fall_transition | +5.15% 3.28 ps at 0.0576 ns, 12.2 fF | +1.90% 1.04 ps at 0.069494 ns, 7.7383 fF |
| sg13g2_a221oi_1 | A1->Y | A2=1,B1=0,B2=0,C1=0 | cell_rise | -9.53% 17.82 ps at 1.8852 ns, 12.2 fF | -2.15% 3.95 ps at 0.9519 ns, 17.02 fF |
| sg13g2_a221oi_1 | A1->Y | A2=1,B1=0,B2=0,C1=0 | rise_transition | +5.85% 1.52 ps at 0.0576 ns, 1 fF | +1.86% 0.71 ps at 0.069494 ns, 3.5184 fF |
| sg13g2_a221oi_1 | A1->Y | A2=1,B1=0,B2=0,C1=0 | cell_fall | -5.46% 6.14 ps at 0.2517 ns, 12.2 fF | -2.00% 0.87 ps at 0.069494 ns, 1.5997 fF |
| sg13g2_a221oi_1 | A1->Y | A2=1,B1=0,B2=0,C1=0 | fall_transition | -4.92% 10.16 ps at 0.9519 ns, 12.2 fF | +2.06% 1.02 ps at 0.069494 ns, 7.7383 fF |
| sg13g2_a221oi_1 | A1->Y | A2=1,B1=0,B2=1,C1=0 | cell_rise | -9.23% 18.06 ps at 1.8852 ns, 12.2 fF | -1.98% 3.77 ps at 0.9519 ns, 17.02 fF |
| sg13g2_a221oi_1 | A1->Y | A2=1,B1=0,B2=1,C1=0 | rise_transition | +4.94% 1.48 ps at 0.0576 ns, 1 fF | +1.48% 0.66 ps at 0.069494 ns, 3.5184 fF |
| sg13g2_a221oi_1 | A1->Y | A2=1,B1=0,B2=1,C1=0 | cell_fall | -5.87% 6.44 ps at 0.2517 ns, 12.2 fF | -2.08% 3.34 ps at 0.4851 ns, 17.02 fF |
| sg13g2_a221oi_1 | A1->Y | A2=1,B1=0,B2=1,C1=0 | fall_transition | -4.83% 10.19 ps at 0.9519 ns, 12.2 fF | +2.05% 0.99 ps at 0.069494 ns, 7.7383 fF |
| sg13g2_a221oi_1 | A1->Y | A2=1,B1=1,B2=0,C1=0 | cell_rise | -7.31% 15.48 ps at 1.8852 ns, 12.2 fF | -1.75% 3.54 ps at 0.9519 ns, 17.02 fF |
| sg13g2_a221oi_1 | A1->Y | A2=1,B1=1,B2=0,C1=0 | rise_transition | +4.36% 1.61 ps at 0.0576 ns, 1 fF | +1.63% 0.62 ps at 0.069494 ns, 1 fF |
| sg13g2_a221oi_1 | A1->Y | A2=1,B1=1,B2=0,C1=0 | cell_fall | -5.18% 5.83 ps at 0.2517 ns, 12.2 fF | -2.00% 3.29 ps at 0.4851 ns, 17.02 fF |
| sg13g2_a221oi_1 | A1->Y | A2=1,B1=1,B2=0,C1=0 | fall_transition | +5.15% 3.28 ps at 0.0576 ns, 12.2 fF | +1.90% 1.04 ps at 0.069494 ns, 7.7383 fF |
| sg13g2_a221oi_1 | A2->Y | default | cell_rise | -4.83% 12.24 ps at 1.8852 ns, 12.2 fF | -1.28% 1.74 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_a221oi_1 | A2->Y | default | rise_transition | +3.26% 1.44 ps at 0.0576 ns, 1 fF | +1.30% 0.59 ps at 0.069494 ns, 1 fF |
| sg13g2_a221oi_1 | A2->Y | default | cell_fall | -5.49% 10.60 ps at 1.8852 ns, 12.2 fF | -1.98% 2.12 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_a221oi_1 | A2->Y | default | fall_transition | +4.25% 1.48 ps at 0.0576 ns, 1 fF | +1.51% 0.62 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_a221oi_1 | A2->Y | A1=1,B1=0,B2=0,C1=0 | cell_rise | -6.05% 13.84 ps at 1.8852 ns, 12.2 fF | -1.69% 0.96 ps at 0.069494 ns, 1 fF |
| sg13g2_a221oi_1 | A2->Y | A1=1,B1=0,B2=0,C1=0 | rise_transition | +5.28% 1.67 ps at 0.0576 ns, 1 fF | +1.71% 0.71 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_a221oi_1 | A2->Y | A1=1,B1=0,B2=0,C1=0 | cell_fall | -6.16% 11.89 ps at 1.8852 ns, 12.2 fF | -1.94% 2.05 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_a221oi_1 | A2->Y | A1=1,B1=0,B2=0,C1=0 | fall_transition | -4.21% 12.19 ps at 1.8852 ns, 12.2 fF | +1.61% 0.65 ps at 0.069494 ns, 4.8374 fF |
| sg13g2_a221oi_1 | A2->Y | A1=1,B1=0,B2=1,C1=0 | cell_rise | -5.85% 13.96 ps at 1.8852 ns, 12.2 fF | -1.55% 0.93 ps at 0.069494 ns, 1 fF |
| sg13g2_a221oi_1 | A2->Y | A1=1,B1=0,B2=1,C1=0 | rise_transition | +4.13% 1.53 ps at 0.0576 ns, 1 fF | +1.36% 0.66 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_a221oi_1 | A2->Y | A1=1,B1=0,B2=1,C1=0 | cell_fall | -6.76% 12.15 ps at 1.8852 ns, 12.2 fF | -2.05% 1.98 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_a221oi_1 | A2->Y | A1=1,B1=0,B2=1,C1=0 | fall_transition | -4.14% 12.41 ps at 1.8852 ns, 12.2 fF | +1.55% 0.61 ps at 0.069494 ns, 4.8374 fF |
| sg13g2_a221oi_1 | A2->Y | A1=1,B1=1,B2=0,C1=0 | cell_rise | -4.83% 12.24 ps at 1.8852 ns, 12.2 fF | -1.28% 1.74 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_a221oi_1 | A2->Y | A1=1,B1=1,B2=0,C1=0 | rise_transition | +3.26% 1.44 ps at 0.0576 ns, 1 fF | +1.30% 0.59 ps at 0.069494 ns, 1 fF |
| sg13g2_a221oi_1 | A2->Y | A1=1,B1=1,B2=0,C1=0 | cell_fall | -5.32% 10.16 ps at 1.8852 ns, 12.2 fF | -1.98% 2.12 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_a221oi_1 | A2->Y | A1=1,B1=1,B2=0,C1=0 | fall_transition | +4.25% 1.48 ps at 0.0576 ns, 1 fF | +1.51% 0.62 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_a221oi_1 | B1->Y | default | cell_rise | -6.13% 18.03 ps at 1.8852 ns, 12.2 fF | -1.34% 2.57 ps at 0.4851 ns, 17.02 fF |
| sg13g2_a221oi_1 | B1->Y | default | rise_transition | +5.24% 2.03 ps at 0.0576 ns, 1 fF | -1.01% 0.65 ps at 0.1353 ns, 3.5184 fF |
| sg13g2_a221oi_1 | B1->Y | default | cell_fall | -7.27% 15.35 ps at 1.8852 ns, 12.2 fF | -2.37% 3.58 ps at 0.4851 ns, 17.02 fF |
| sg13g2_a221oi_1 | B1->Y | default | fall_transition | +5.66% 3.21 ps at 0.0576 ns, 12.2 fF | +1.80% 0.57 ps at 0.030494 ns, 3.5184 fF |
| sg13g2_a221oi_1 | B1->Y | A1=0,A2=0,B2=1,C1=0 | cell_rise | -8.94% 20.07 ps at 1.8852 ns, 12.2 fF | -1.80% 2.86 ps at 0.4851 ns, 17.02 fF |
| sg13g2_a221oi_1 | B1->Y | A1=0,A2=0,B2=1,C1=0 | rise_transition | -4.14% 11.82 ps at 1.8852 ns, 12.2 fF | +2.62% 0.66 ps at 0.030494 ns, 1.5997 fF |
| sg13g2_a221oi_1 | B1->Y | A1=0,A2=0,B2=1,C1=0 | cell_fall | -7.48% 15.80 ps at 1.8852 ns, 12.2 fF | -2.29% 3.40 ps at 0.4851 ns, 17.02 fF |
| sg13g2_a221oi_1 | B1->Y | A1=0,A2=0,B2=1,C1=0 | fall_transition | -6.02% 11.75 ps at 0.9519 ns, 12.2 fF | -1.44% 2.07 ps at 0.4851 ns, 17.02 fF |
| sg13g2_a221oi_1 | B1->Y | A1=0,A2=1,B2=1,C1=0 | cell_rise | -7.67% 21.16 ps at 1.8852 ns, 12.2 fF | -1.53% 2.77 ps at 0.4851 ns, 17.02 fF |
| sg13g2_a221oi_1 | B1->Y | A1=0,A2=1,B2=1,C1=0 | rise_transition | -3.97% 11.98 ps at 1.8852 ns, 12.2 fF | +2.11% 0.60 ps at 0.030494 ns, 1 fF |
| sg13g2_a221oi_1 | B1->Y | A1=0,A2=1,B2=1,C1=0 | cell_fall | -8.86% 16.78 ps at 1.8852 ns, 12.2 fF | -2.48% 3.63 ps at 0.4851 ns, 17.02 fF |
| sg13g2_a221oi_1 | B1->Y | A1=0,A2=1,B2=1,C1=0 | fall_transition | -6.15% 12.21 ps at 0.9519 ns, 12.2 fF | +1.43% 6.26 ps at 0.4851 ns, 144 fF |
| sg13g2_a221oi_1 | B1->Y | A1=1,A2=0,B2=1,C1=0 | cell_rise | -6.13% 18.03 ps at 1.8852 ns, 12.2 fF | -1.34% 2.57 ps at 0.4851 ns, 17.02 fF |
| sg13g2_a221oi_1 | B1->Y | A1=1,A2=0,B2=1,C1=0 | rise_transition | +5.24% 2.03 ps at 0.0576 ns, 1 fF | -1.01% 0.65 ps at 0.1353 ns, 3.5184 fF |
| sg13g2_a221oi_1 | B1->Y | A1=1,A2=0,B2=1,C1=0 | cell_fall | -6.81% 13.82 ps at 1.8852 ns, 12.2 fF | -2.37% 3.58 ps at 0.4851 ns, 17.02 fF |
| sg13g2_a221oi_1 | B1->Y | A1=1,A2=0,B2=1,C1=0 | fall_transition | +5.66% 3.21 ps at 0.0576 ns, 12.2 fF | +1.80% 0.57 ps at 0.030494 ns, 3.5184 fF |
| sg13g2_a221oi_1 | B2->Y | default | cell_rise | -4.26% 14.28 ps at 1.8852 ns, 12.2 fF | -0.98% 0.61 ps at 0.069494 ns, 1 fF |
| sg13g2_a221oi_1 | B2->Y | default | rise_transition | +4.16% 1.90 ps at 0.0576 ns, 1 fF | +1.14% 0.54 ps at 0.069494 ns, 1 fF |
| sg13g2_a221oi_1 | B2->Y | default | cell_fall | -9.40% 14.57 ps at 1.8852 ns, 12.2 fF | -1.73% 1.33 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_a221oi_1 | B2->Y | default | fall_transition | +4.02% 2.27 ps at 0.0576 ns, 12.2 fF | +1.45% 0.67 ps at 0.069494 ns, 7.7383 fF |
| sg13g2_a221oi_1 | B2->Y | A1=0,A2=0,B1=1,C1=0 | cell_rise | -5.79% 15.49 ps at 1.8852 ns, 12.2 fF | -1.28% 0.72 ps at 0.069494 ns, 3.5184 fF |
| sg13g2_a221oi_1 | B2->Y | A1=0,A2=0,B1=1,C1=0 | rise_transition | -4.30% 12.18 ps at 1.8852 ns, 12.2 fF | +1.96% 0.56 ps at 0.030494 ns, 1 fF |
| sg13g2_a221oi_1 | B2->Y | A1=0,A2=0,B1=1,C1=0 | cell_fall | -9.44% 14.64 ps at 1.8852 ns, 12.2 fF | -1.73% 1.30 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_a221oi_1 | B2->Y | A1=0,A2=0,B1=1,C1=0 | fall_transition | -5.08% 13.90 ps at 1.8852 ns, 12.2 fF | +1.35% 0.55 ps at 0.069494 ns, 7.7383 fF |
| sg13g2_a221oi_1 | B2->Y | A1=0,A2=1,B1=1,C1=0 | cell_rise | -5.12% 16.31 ps at 1.8852 ns, 12.2 fF | -1.24% 0.69 ps at 0.069494 ns, 1.5997 fF |
| sg13g2_a221oi_1 | B2->Y | A1=0,A2=1,B1=1,C1=0 | rise_transition | +4.75% 1.85 ps at 0.0576 ns, 1 fF | +1.16% 0.51 ps at 0.069494 ns, 1.5997 fF |
| sg13g2_a221oi_1 | B2->Y | A1=0,A2=1,B1=1,C1=0 | cell_fall | -11.53% 15.56 ps at 1.8852 ns, 12.2 fF | -1.88% 1.40 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_a221oi_1 | B2->Y | A1=0,A2=1,B1=1,C1=0 | fall_transition | -5.22% 14.54 ps at 1.8852 ns, 12.2 fF | +1.39% 0.56 ps at 0.069494 ns, 7.7383 fF |
| sg13g2_a221oi_1 | B2->Y | A1=1,A2=0,B1=1,C1=0 | cell_rise | -4.26% 14.28 ps at 1.8852 ns, 12.2 fF | -0.98% 0.61 ps at 0.069494 ns, 1 fF |
| sg13g2_a221oi_1 | B2->Y | A1=1,A2=0,B1=1,C1=0 | rise_transition | +4.16% 1.90 ps at 0.0576 ns, 1 fF | +1.14% 0.54 ps at 0.069494 ns, 1 fF |
| sg13g2_a221oi_1 | B2->Y | A1=1,A2=0,B1=1,C1=0 | cell_fall | -8.96% 13.14 ps at 1.8852 ns, 12.2 fF | -1.73% 1.33 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_a221oi_1 | B2->Y | A1=1,A2=0,B1=1,C1=0 | fall_transition | +4.02% 2.27 ps at 0.0576 ns, 12.2 fF | +1.45% 0.67 ps at 0.069494 ns, 7.7383 fF |
| sg13g2_a221oi_1 | C1->Y | default | cell_rise | -4.26% 6.39 ps at 0.2517 ns, 12.2 fF | -1.02% 1.58 ps at 0.2517 ns, 13.209 fF |
| sg13g2_a221oi_1 | C1->Y | default | rise_transition | -4.40% 13.81 ps at 1.8852 ns, 12.2 fF | -1.89% 1.29 ps at 0.1353 ns, 2.7306 fF |
| sg13g2_a221oi_1 | C1->Y | default | cell_fall | -22.03% 17.86 ps at 2.5074 ns, 12.2 fF | -2.16% 2.45 ps at 0.2517 ns, 31.2 fF |
| sg13g2_a221oi_1 | C1->Y | default | fall_transition | +6.11% 2.20 ps at 0.0576 ns, 12.2 fF | +1.55% 2.59 ps at 0.2517 ns, 86.4 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=0,B1=0,B2=0 | cell_rise | -7.55% 6.25 ps at 0.1353 ns, 12.2 fF | -1.59% 2.71 ps at 0.2517 ns, 31.2 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=0,B1=0,B2=0 | rise_transition | -5.98% 5.76 ps at 0.2517 ns, 12.2 fF | +1.57% 0.64 ps at 0.030494 ns, 7.174 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=0,B1=0,B2=0 | cell_fall | -22.03% 17.86 ps at 2.5074 ns, 12.2 fF | -2.14% 2.37 ps at 0.2517 ns, 31.2 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=0,B1=0,B2=0 | fall_transition | -7.52% 7.76 ps at 0.4851 ns, 12.2 fF | +1.51% 3.57 ps at 0.2517 ns, 144 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=0,B1=0,B2=1 | cell_rise | -6.90% 8.22 ps at 0.2517 ns, 12.2 fF | -1.22% 1.83 ps at 0.2517 ns, 19.589 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=0,B1=0,B2=1 | rise_transition | -5.40% 10.42 ps at 0.9519 ns, 12.2 fF | -1.66% 0.68 ps at 0.080295 ns, 2.7306 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=0,B1=0,B2=1 | cell_fall | -35.44% 19.02 ps at 2.5074 ns, 12.2 fF | -2.21% 2.44 ps at 0.2517 ns, 31.2 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=0,B1=0,B2=1 | fall_transition | -7.65% 7.99 ps at 0.4851 ns, 12.2 fF | +1.52% 3.59 ps at 0.2517 ns, 144 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=0,B1=1,B2=0 | cell_rise | -5.57% 7.11 ps at 0.2517 ns, 12.2 fF | -1.21% 1.91 ps at 0.2517 ns, 19.589 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=0,B1=1,B2=0 | rise_transition | -5.03% 14.66 ps at 1.8852 ns, 12.2 fF | -1.73% 0.71 ps at 0.080295 ns, 1.5997 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=0,B1=1,B2=0 | cell_fall | -19.29% 13.33 ps at 2.5074 ns, 12.2 fF | -2.16% 2.42 ps at 0.2517 ns, 31.2 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=0,B1=1,B2=0 | fall_transition | +5.48% 2.57 ps at 0.0576 ns, 23.4 fF | +1.54% 2.52 ps at 0.2517 ns, 86.4 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=1,B1=0,B2=0 | cell_rise | -6.93% 8.19 ps at 0.2517 ns, 12.2 fF | -2.27% 0.56 ps at 0.030494 ns, 1 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=1,B1=0,B2=0 | rise_transition | -5.36% 10.35 ps at 0.9519 ns, 12.2 fF | +1.54% 0.63 ps at 0.030494 ns, 4.8374 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=1,B1=0,B2=0 | cell_fall | -35.37% 19.00 ps at 2.5074 ns, 12.2 fF | -2.21% 2.44 ps at 0.2517 ns, 31.2 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=1,B1=0,B2=0 | fall_transition | -7.69% 8.01 ps at 0.4851 ns, 12.2 fF | +1.52% 3.59 ps at 0.2517 ns, 144 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=1,B1=0,B2=1 | cell_rise | -6.47% 8.46 ps at 0.2517 ns, 12.2 fF | -1.16% 1.91 ps at 0.2517 ns, 19.589 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=1,B1=0,B2=1 | rise_transition | -5.19% 15.29 ps at 1.8852 ns, 12.2 fF | -1.91% 0.78 ps at 0.080295 ns, 1.5997 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=1,B1=0,B2=1 | cell_fall | -66.05% 19.99 ps at 2.5074 ns, 12.2 fF | -2.27% 2.51 ps at 0.2517 ns, 31.2 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=1,B1=0,B2=1 | fall_transition | -7.76% 8.16 ps at 0.4851 ns, 12.2 fF | +1.53% 2.47 ps at 0.2517 ns, 86.4 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=1,B1=1,B2=0 | cell_rise | -5.17% 7.26 ps at 0.2517 ns, 12.2 fF | -1.09% 1.89 ps at 0.2517 ns, 19.589 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=1,B1=1,B2=0 | rise_transition | -4.84% 14.73 ps at 1.8852 ns, 12.2 fF | -1.78% 1.22 ps at 0.1353 ns, 4.0496 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=1,B1=1,B2=0 | cell_fall | -30.70% 14.13 ps at 2.5074 ns, 12.2 fF | -2.22% 2.48 ps at 0.2517 ns, 31.2 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=1,B1=1,B2=0 | fall_transition | +5.51% 2.58 ps at 0.0576 ns, 23.4 fF | +1.55% 2.55 ps at 0.2517 ns, 86.4 fF |
| sg13g2_a221oi_1 | C1->Y | A1=1,A2=0,B1=0,B2=0 | cell_rise | -5.58% 7.08 ps at 0.2517 ns, 12.2 fF | -1.23% 1.93 ps at 0.2517 ns, 19.589 fF |
| sg13g2_a221oi_1 | C1->Y | A1=1,A2=0,B1=0,B2=0 | rise_transition | -4.99% 14.56 ps at 1.8852 ns, 12.2 fF | -1.89% 0.78 ps at 0.080295 ns, 1.5997 fF |
| sg13g2_a221oi_1 | C1->Y | A1=1,A2=0,B1=0,B2=0 | cell_fall | -19.25% 13.31 ps at 2.5074 ns, 12.2 fF | -2.16% 2.42 ps at 0.2517 ns, 31.2 fF |
| sg13g2_a221oi_1 | C1->Y | A1=1,A2=0,B1=0,B2=0 | fall_transition | +5.46% 2.56 ps at 0.0576 ns, 23.4 fF | +1.54% 2.52 ps at 0.2517 ns, 86.4 fF |
| sg13g2_a221oi_1 | C1->Y | A1=1,A2=0,B1=0,B2=1 | cell_rise | -5.17% 7.26 ps at 0.2517 ns, 12.2 fF | -1.09% 1.89 ps at 0.2517 ns, 19.589 fF |
| sg13g2_a221oi_1 | C1->Y | A1=1,A2=0,B1=0,B2=1 | rise_transition | -4.84% 14.73 ps at 1.8852 ns, 12.2 fF | -1.78% 1.22 ps at 0.1353 ns, 4.0496 fF |
| sg13g2_a221oi_1 | C1->Y | A1=1,A2=0,B1=0,B2=1 | cell_fall | -30.70% 14.13 ps at 2.5074 ns, 12.2 fF | -2.22% 2.48 ps at 0.2517 ns, 31.2 fF |
| sg13g2_a221oi_1 | C1->Y | A1=1,A2=0,B1=0,B2=1 | fall_transition | +5.51% 2.58 ps at 0.0576 ns, 23.4 fF | +1.55% 2.55 ps at 0.2517 ns, 86.4 fF |
| sg13g2_a221oi_1 | C1->Y | A1=1,A2=0,B1=1,B2=0 | cell_rise | -4.26% 6.39 ps at 0.2517 ns, 12.2 fF | -1.02% 1.58 ps at 0.2517 ns, 13.209 fF |
| sg13g2_a221oi_1 | C1->Y | A1=1,A2=0,B1=1,B2=0 | rise_transition | -4.40% 13.81 ps at 1.8852 ns, 12.2 fF | -1.89% 1.29 ps at 0.1353 ns, 2.7306 fF |
| sg13g2_a221oi_1 | C1->Y | A1=1,A2=0,B1=1,B2=0 | cell_fall | -17.95% 10.90 ps at 2.5074 ns, 12.2 fF | -2.16% 2.45 ps at 0.2517 ns, 31.2 fF |
| sg13g2_a221oi_1 | C1->Y | A1=1,A2=0,B1=1,B2=0 | fall_transition | +6.11% 2.20 ps at 0.0576 ns, 12.2 fF | +1.55% 2.59 ps at 0.2517 ns, 86.4 fF |
| sg13g2_a22oi_1 | A1->Y | default | cell_rise | -8.67% 15.79 ps at 1.8852 ns, 12.2 fF | -1.87% 2.67 ps at 0.4851 ns, 17.02 fF |
| sg13g2_a22oi_1 | A1->Y | default | rise_transition | +3.34% 2.22 ps at 0.0576 ns, 12.2 fF | +1.59% 0.66 ps at 0.069494 ns, 4.8374 fF |
| sg13g2_a22oi_1 | A1->Y | default | cell_fall | -5.20% 7.41 ps at 0.4851 ns, 12.2 fF | -1.90% 3.06 ps at 0.4851 ns, 17.02 fF |
| sg13g2_a22oi_1 | A1->Y | default | fall_transition | +5.29% 3.10 ps at 0.0576 ns, 12.2 fF | +1.91% 1.38 ps at 0.069494 ns, 17.02 fF |
| sg13g2_a22oi_1 | A1->Y | A2=1,B1=0,B2=0 | cell_rise | -10.79% 17.12 ps at 1.8852 ns, 12.2 fF | -2.35% 3.04 ps at 0.4851 ns, 17.02 fF |
| sg13g2_a22oi_1 | A1->Y | A2=1,B1=0,B2=0 | rise_transition | +5.33% 2.67 ps at 0.0576 ns, 12.2 fF | +1.91% 1.23 ps at 0.069494 ns, 17.02 fF |
| sg13g2_a22oi_1 | A1->Y | A2=1,B1=0,B2=0 | cell_fall | -5.21% 9.93 ps at 0.9519 ns, 12.2 fF | -1.90% 3.06 ps at 0.4851 ns, 17.02 fF |
| sg13g2_a22oi_1 | A1->Y | A2=1,B1=0,B2=0 | fall_transition | -5.33% 10.06 ps at 0.9519 ns, 12.2 fF | +1.95% 1.33 ps at 0.069494 ns, 17.02 fF |
| sg13g2_a22oi_1 | A1->Y | A2=1,B1=0,B2=1 | cell_rise | -8.67% 15.79 ps at 1.8852 ns, 12.2 fF | -1.87% 2.67 ps at 0.4851 ns, 17.02 fF |
| sg13g2_a22oi_1 | A1->Y | A2=1,B1=0,B2=1 | rise_transition | -3.85% 10.65 ps at 1.8852 ns, 12.2 fF | +1.59% 0.66 ps at 0.069494 ns, 4.8374 fF |
| sg13g2_a22oi_1 | A1->Y | A2=1,B1=0,B2=1 | cell_fall | -5.43% 4.55 ps at 0.1353 ns, 12.2 fF | -1.95% 3.11 ps at 0.4851 ns, 17.02 fF |
| sg13g2_a22oi_1 | A1->Y | A2=1,B1=0,B2=1 | fall_transition | +5.29% 3.10 ps at 0.0576 ns, 12.2 fF | +1.91% 1.38 ps at 0.069494 ns, 17.02 fF |
| sg13g2_a22oi_1 | A1->Y | A2=1,B1=1,B2=0 | cell_rise | -11.00% 18.35 ps at 1.8852 ns, 12.2 fF | -2.09% 2.82 ps at 0.4851 ns, 17.02 fF |
| sg13g2_a22oi_1 | A1->Y | A2=1,B1=1,B2=0 | rise_transition | +3.81% 2.34 ps at 0.0576 ns, 12.2 fF | +1.52% 0.71 ps at 0.069494 ns, 7.7383 fF |
| sg13g2_a22oi_1 | A1->Y | A2=1,B1=1,B2=0 | cell_fall | -5.99% 8.16 ps at 0.4851 ns, 12.2 fF | -2.03% 3.15 ps at 0.4851 ns, 17.02 fF |
| sg13g2_a22oi_1 | A1->Y | A2=1,B1=1,B2=0 | fall_transition | -5.63% 10.81 ps at 0.9519 ns, 12.2 fF | +2.06% 1.37 ps at 0.069494 ns, 17.02 fF |
| sg13g2_a22oi_1 | A2->Y | default | cell_rise | -5.62% 12.50 ps at 1.8852 ns, 12.2 fF | -2.11% 5.35 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a22oi_1 | A2->Y | default | rise_transition | -3.74% 10.30 ps at 1.8852 ns, 12.2 fF | -1.45% 4.36 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a22oi_1 | A2->Y | default | cell_fall | -6.08% 12.19 ps at 1.8852 ns, 12.2 fF | -2.33% 5.35 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a22oi_1 | A2->Y | default | fall_transition | +3.80% 2.21 ps at 0.0576 ns, 12.2 fF | -1.47% 4.50 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a22oi_1 | A2->Y | A1=1,B1=0,B2=0 | cell_rise | -6.68% 13.36 ps at 1.8852 ns, 12.2 fF | -2.35% 5.41 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a22oi_1 | A2->Y | A1=1,B1=0,B2=0 | rise_transition | +4.79% 2.58 ps at 0.0576 ns, 12.2 fF | +1.84% 0.81 ps at 0.069494 ns, 7.7383 fF |
| sg13g2_a22oi_1 | A2->Y | A1=1,B1=0,B2=0 | cell_fall | -6.08% 12.19 ps at 1.8852 ns, 12.2 fF | -2.33% 5.35 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a22oi_1 | A2->Y | A1=1,B1=0,B2=0 | fall_transition | -4.69% 12.23 ps at 1.8852 ns, 12.2 fF | -1.62% 4.60 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a22oi_1 | A2->Y | A1=1,B1=0,B2=1 | cell_rise | -5.62% 12.50 ps at 1.8852 ns, 12.2 fF | -2.11% 5.35 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a22oi_1 | A2->Y | A1=1,B1=0,B2=1 | rise_transition | -3.85% 10.60 ps at 1.8852 ns, 12.2 fF | -1.45% 4.36 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a22oi_1 | A2->Y | A1=1,B1=0,B2=1 | cell_fall | -5.62% 10.99 ps at 1.8852 ns, 12.2 fF | -2.33% 5.20 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a22oi_1 | A2->Y | A1=1,B1=0,B2=1 | fall_transition | +3.80% 2.21 ps at 0.0576 ns, 12.2 fF | -1.47% 4.50 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a22oi_1 | A2->Y | A1=1,B1=1,B2=0 | cell_rise | -6.78% 14.18 ps at 1.8852 ns, 12.2 fF | -2.27% 5.46 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a22oi_1 | A2->Y | A1=1,B1=1,B2=0 | rise_transition | -4.03% 10.87 ps at 1.8852 ns, 12.2 fF | -1.51% 4.45 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a22oi_1 | A2->Y | A1=1,B1=1,B2=0 | cell_fall | -7.05% 13.03 ps at 1.8852 ns, 12.2 fF | -2.48% 5.31 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a22oi_1 | A2->Y | A1=1,B1=1,B2=0 | fall_transition | -4.79% 12.89 ps at 1.8852 ns, 12.2 fF | -1.63% 4.76 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a22oi_1 | B1->Y | default | cell_rise | -5.01% 6.00 ps at 0.2517 ns, 12.2 fF | -1.75% 0.80 ps at 0.069494 ns, 1.5997 fF |
| sg13g2_a22oi_1 | B1->Y | default | rise_transition | -5.17% 15.33 ps at 1.8852 ns, 12.2 fF | +1.63% 0.62 ps at 0.030494 ns, 3.5184 fF |
| sg13g2_a22oi_1 | B1->Y | default | cell_fall | -11.84% 17.83 ps at 1.8852 ns, 12.2 fF | -1.54% 0.79 ps at 0.2517 ns, 3.5184 fF |
| sg13g2_a22oi_1 | B1->Y | default | fall_transition | +4.51% 2.28 ps at 0.0576 ns, 12.2 fF | +1.33% 0.59 ps at 0.069494 ns, 8.9066 fF |
| sg13g2_a22oi_1 | B1->Y | A1=0,A2=0,B2=1 | cell_rise | -6.90% 11.47 ps at 0.9519 ns, 12.2 fF | -2.06% 0.81 ps at 0.069494 ns, 3.5184 fF |
| sg13g2_a22oi_1 | B1->Y | A1=0,A2=0,B2=1 | rise_transition | -6.09% 11.04 ps at 0.9519 ns, 12.2 fF | -2.00% 0.68 ps at 0.069494 ns, 3.5184 fF |
| sg13g2_a22oi_1 | B1->Y | A1=0,A2=0,B2=1 | cell_fall | -11.84% 17.84 ps at 1.8852 ns, 12.2 fF | -1.54% 0.77 ps at 0.2517 ns, 3.5184 fF |
| sg13g2_a22oi_1 | B1->Y | A1=0,A2=0,B2=1 | fall_transition | -5.47% 8.80 ps at 0.9519 ns, 12.2 fF | +1.41% 0.60 ps at 0.069494 ns, 10.639 fF |
| sg13g2_a22oi_1 | B1->Y | A1=0,A2=1,B2=1 | cell_rise | -6.07% 12.09 ps at 0.9519 ns, 12.2 fF | -1.86% 0.85 ps at 0.069494 ns, 3.5184 fF |
| sg13g2_a22oi_1 | B1->Y | A1=0,A2=1,B2=1 | rise_transition | -5.79% 16.70 ps at 1.8852 ns, 12.2 fF | -2.54% 0.88 ps at 0.069494 ns, 1.5997 fF |
| sg13g2_a22oi_1 | B1->Y | A1=0,A2=1,B2=1 | cell_fall | -14.88% 19.07 ps at 1.8852 ns, 12.2 fF | -1.78% 0.76 ps at 2.3099 ns, 3.5184 fF |
| sg13g2_a22oi_1 | B1->Y | A1=0,A2=1,B2=1 | fall_transition | -5.71% 9.38 ps at 0.9519 ns, 12.2 fF | +1.46% 0.62 ps at 0.069494 ns, 10.639 fF |
| sg13g2_a22oi_1 | B1->Y | A1=1,A2=0,B2=1 | cell_rise | -5.01% 6.00 ps at 0.2517 ns, 12.2 fF | -1.75% 0.80 ps at 0.069494 ns, 1.5997 fF |
| sg13g2_a22oi_1 | B1->Y | A1=1,A2=0,B2=1 | rise_transition | -5.17% 15.33 ps at 1.8852 ns, 12.2 fF | +1.63% 0.62 ps at 0.030494 ns, 3.5184 fF |
| sg13g2_a22oi_1 | B1->Y | A1=1,A2=0,B2=1 | cell_fall | -11.04% 15.48 ps at 1.8852 ns, 12.2 fF | -1.54% 0.79 ps at 0.2517 ns, 3.5184 fF |
| sg13g2_a22oi_1 | B1->Y | A1=1,A2=0,B2=1 | fall_transition | +4.51% 2.28 ps at 0.0576 ns, 12.2 fF | +1.33% 0.59 ps at 0.069494 ns, 8.9066 fF |
| sg13g2_a22oi_1 | B2->Y | default | cell_rise | -7.17% 17.97 ps at 1.8852 ns, 12.2 fF | -1.53% 1.59 ps at 0.1353 ns, 17.02 fF |
| sg13g2_a22oi_1 | B2->Y | default | rise_transition | -5.53% 11.01 ps at 0.9519 ns, 12.2 fF | +2.06% 0.68 ps at 0.030494 ns, 3.5184 fF |
| sg13g2_a22oi_1 | B2->Y | default | cell_fall | -9.15% 18.66 ps at 1.8852 ns, 12.2 fF | -2.15% 1.88 ps at 0.1353 ns, 17.02 fF |
| sg13g2_a22oi_1 | B2->Y | default | fall_transition | +5.79% 2.97 ps at 0.0576 ns, 12.2 fF | +1.93% 0.71 ps at 0.030494 ns, 7.7383 fF |
| sg13g2_a22oi_1 | B2->Y | A1=0,A2=0,B1=1 | cell_rise | -11.06% 19.83 ps at 1.8852 ns, 12.2 fF | -2.34% 1.96 ps at 0.1353 ns, 17.02 fF |
| sg13g2_a22oi_1 | B2->Y | A1=0,A2=0,B1=1 | rise_transition | -6.55% 11.84 ps at 0.9519 ns, 12.2 fF | +2.22% 0.72 ps at 0.030494 ns, 7.7383 fF |
| sg13g2_a22oi_1 | B2->Y | A1=0,A2=0,B1=1 | cell_fall | -9.48% 19.35 ps at 1.8852 ns, 12.2 fF | -2.15% 1.85 ps at 0.1353 ns, 17.02 fF |
| sg13g2_a22oi_1 | B2->Y | A1=0,A2=0,B1=1 | fall_transition | -6.79% 12.16 ps at 0.9519 ns, 12.2 fF | +2.27% 0.70 ps at 0.030494 ns, 7.7383 fF |
| sg13g2_a22oi_1 | B2->Y | A1=0,A2=1,B1=1 | cell_rise | -9.09% 21.21 ps at 1.8852 ns, 12.2 fF | -1.87% 1.83 ps at 0.1353 ns, 17.02 fF |
| sg13g2_a22oi_1 | B2->Y | A1=0,A2=1,B1=1 | rise_transition | -6.18% 11.93 ps at 0.9519 ns, 12.2 fF | +1.72% 0.74 ps at 0.030494 ns, 7.7383 fF |
| sg13g2_a22oi_1 | B2->Y | A1=0,A2=1,B1=1 | cell_fall | -11.51% 20.71 ps at 1.8852 ns, 12.2 fF | -2.22% 1.91 ps at 0.1353 ns, 17.02 fF |
| sg13g2_a22oi_1 | B2->Y | A1=0,A2=1,B1=1 | fall_transition | -7.10% 13.05 ps at 0.9519 ns, 12.2 fF | +2.28% 0.70 ps at 0.030494 ns, 7.7383 fF |
| sg13g2_a22oi_1 | B2->Y | A1=1,A2=0,B1=1 | cell_rise | -7.17% 17.97 ps at 1.8852 ns, 12.2 fF | -1.53% 1.59 ps at 0.1353 ns, 17.02 fF |
| sg13g2_a22oi_1 | B2->Y | A1=1,A2=0,B1=1 | rise_transition | -5.53% 11.01 ps at 0.9519 ns, 12.2 fF | +2.06% 0.68 ps at 0.030494 ns, 3.5184 fF |
| sg13g2_a22oi_1 | B2->Y | A1=1,A2=0,B1=1 | cell_fall | -8.39% 10.18 ps at 0.4851 ns, 12.2 fF | -2.15% 1.88 ps at 0.1353 ns, 17.02 fF |
| sg13g2_a22oi_1 | B2->Y | A1=1,A2=0,B1=1 | fall_transition | +5.79% 2.97 ps at 0.0576 ns, 12.2 fF | +1.93% 0.71 ps at 0.030494 ns, 7.7383 fF |
| sg13g2_a21o_1 | A1->X | default | cell_rise | -4.03% 2.83 ps at 0.0576 ns, 12.2 fF | -1.80% 1.06 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_a21o_1 | A1->X | default | rise_transition | -3.32% 2.07 ps at 1.8852 ns, 12.2 fF | +0.89% 0.38 ps at 0.2517 ns, 17.02 fF |
| sg13g2_a21o_1 | A1->X | default | cell_fall | -5.34% 7.26 ps at 1.8852 ns, 12.2 fF | -1.53% 0.86 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_a21o_1 | A1->X | default | fall_transition | -4.09% 2.50 ps at 1.8852 ns, 12.2 fF | -0.81% 0.28 ps at 1.0813 ns, 2.9187 fF |
| sg13g2_a21o_1 | A2->X | default | cell_rise | -4.07% 6.01 ps at 0.9519 ns, 12.2 fF | -2.16% 1.18 ps at 0.0576 ns, 2.9187 fF |
| sg13g2_a21o_1 | A2->X | default | rise_transition | -3.68% 2.21 ps at 1.8852 ns, 12.2 fF | +0.93% 0.37 ps at 0.0576 ns, 17.02 fF |
| sg13g2_a21o_1 | A2->X | default | cell_fall | -4.21% 3.12 ps at 0.0576 ns, 12.2 fF | -2.37% 1.42 ps at 0.0576 ns, 2.9187 fF |
| sg13g2_a21o_1 | A2->X | default | fall_transition | -3.90% 2.24 ps at 1.8852 ns, 12.2 fF | +2.60% 0.44 ps at 0.0576 ns, 4.8374 fF |
| sg13g2_a21o_1 | B1->X | default | cell_rise | -6.10% 3.31 ps at 0.0576 ns, 12.2 fF | -1.94% 1.66 ps at 0.4851 ns, 7.7383 fF |
| sg13g2_a21o_1 | B1->X | default | rise_transition | -3.80% 2.13 ps at 1.263 ns, 12.2 fF | +1.00% 0.42 ps at 0.2517 ns, 17.02 fF |
| sg13g2_a21o_1 | B1->X | default | cell_fall | -4.35% 3.15 ps at 0.0576 ns, 12.2 fF | -1.56% 0.98 ps at 0.069494 ns, 3.5184 fF |
| sg13g2_a21o_1 | B1->X | default | fall_transition | -3.01% 1.81 ps at 1.8852 ns, 12.2 fF | +1.00% 0.35 ps at 0.069494 ns, 17.02 fF |
| sg13g2_a21o_1 | B1->X | A1=0,A2=0 | cell_rise | -5.96% 6.69 ps at 1.8852 ns, 12.2 fF | -1.79% 1.43 ps at 0.4851 ns, 7.7383 fF |
| sg13g2_a21o_1 | B1->X | A1=0,A2=0 | rise_transition | -3.32% 2.09 ps at 1.8852 ns, 12.2 fF | +1.01% 0.41 ps at 0.2517 ns, 17.02 fF |
| sg13g2_a21o_1 | B1->X | A1=0,A2=0 | cell_fall | -5.98% 3.50 ps at 0.0576 ns, 12.2 fF | -1.56% 0.86 ps at 0.069494 ns, 7.7383 fF |
| sg13g2_a21o_1 | B1->X | A1=0,A2=0 | fall_transition | -3.13% 1.84 ps at 1.8852 ns, 12.2 fF | +0.72% 0.26 ps at 0.2517 ns, 17.02 fF |
| sg13g2_a21o_1 | B1->X | A1=0,A2=1 | cell_rise | -7.98% 6.85 ps at 1.8852 ns, 12.2 fF | -1.99% 1.49 ps at 0.4851 ns, 7.7383 fF |
| sg13g2_a21o_1 | B1->X | A1=0,A2=1 | rise_transition | -3.20% 2.04 ps at 1.8852 ns, 12.2 fF | +1.02% 0.42 ps at 0.2517 ns, 17.02 fF |
| sg13g2_a21o_1 | B1->X | A1=0,A2=1 | cell_fall | -5.35% 3.52 ps at 0.0576 ns, 12.2 fF | -1.62% 1.02 ps at 0.069494 ns, 7.7383 fF |
| sg13g2_a21o_1 | B1->X | A1=0,A2=1 | fall_transition | -3.01% 1.81 ps at 1.8852 ns, 12.2 fF | -1.95% 0.30 ps at 0.069494 ns, 3.5184 fF |
| sg13g2_a21o_1 | B1->X | A1=1,A2=0 | cell_rise | -7.17% 7.69 ps at 1.8852 ns, 12.2 fF | -1.94% 1.66 ps at 0.4851 ns, 7.7383 fF |
| sg13g2_a21o_1 | B1->X | A1=1,A2=0 | rise_transition | -4.30% 2.81 ps at 1.8852 ns, 12.2 fF | +1.00% 0.42 ps at 0.2517 ns, 17.02 fF |
| sg13g2_a21o_1 | B1->X | A1=1,A2=0 | cell_fall | -4.35% 3.15 ps at 0.0576 ns, 12.2 fF | -1.56% 0.98 ps at 0.069494 ns, 3.5184 fF |
| sg13g2_a21o_1 | B1->X | A1=1,A2=0 | fall_transition | -4.02% 2.40 ps at 1.8852 ns, 12.2 fF | +1.00% 0.35 ps at 0.069494 ns, 17.02 fF |
| sg13g2_a21o_2 | A1->X | default | cell_rise | -4.55% 3.36 ps at 0.0576 ns, 23.9 fF | -1.79% 1.08 ps at 0.069494 ns, 3.9205 fF |
| sg13g2_a21o_2 | A1->X | default | rise_transition | -2.71% 1.42 ps at 0.9519 ns, 23.9 fF | +0.99% 0.39 ps at 0.069494 ns, 32.347 fF |
| sg13g2_a21o_2 | A1->X | default | cell_fall | -4.36% 3.49 ps at 0.0576 ns, 23.9 fF | -1.25% 0.82 ps at 0.069494 ns, 3.9205 fF |
| sg13g2_a21o_2 | A1->X | default | fall_transition | -3.20% 1.61 ps at 0.9519 ns, 23.9 fF | +1.27% 0.32 ps at 0.069494 ns, 17.893 fF |
| sg13g2_a21o_2 | A2->X | default | cell_rise | -4.74% 8.22 ps at 1.8852 ns, 23.9 fF | -2.04% 1.13 ps at 0.0576 ns, 3.9205 fF |
| sg13g2_a21o_2 | A2->X | default | rise_transition | -3.03% 1.52 ps at 0.9519 ns, 23.9 fF | +1.10% 0.43 ps at 0.0576 ns, 32.347 fF |
| sg13g2_a21o_2 | A2->X | default | cell_fall | -4.16% 3.61 ps at 0.0576 ns, 23.9 fF | -1.21% 0.84 ps at 0.0576 ns, 3.9205 fF |
| sg13g2_a21o_2 | A2->X | default | fall_transition | -3.41% 2.13 ps at 1.8852 ns, 23.9 fF | +4.19% 0.53 ps at 0.0576 ns, 1 fF |
| sg13g2_a21o_2 | B1->X | default | cell_rise | -6.99% 4.01 ps at 0.0576 ns, 23.9 fF | -2.32% 2.44 ps at 0.4851 ns, 32.347 fF |
| sg13g2_a21o_2 | B1->X | default | rise_transition | -3.71% 1.97 ps at 0.9519 ns, 23.9 fF | +1.36% 0.54 ps at 0.174 ns, 32.347 fF |
| sg13g2_a21o_2 | B1->X | default | cell_fall | -4.37% 3.19 ps at 0.0186 ns, 23.9 fF | -1.24% 2.19 ps at 0.4851 ns, 32.347 fF |
| sg13g2_a21o_2 | B1->X | default | fall_transition | -2.48% 1.66 ps at 1.8852 ns, 23.9 fF | +0.73% 0.68 ps at 0.4851 ns, 103.8 fF |
| sg13g2_a21o_2 | B1->X | A1=0,A2=0 | cell_rise | -6.95% 7.48 ps at 1.8852 ns, 23.9 fF | -2.08% 2.08 ps at 0.4851 ns, 32.347 fF |
| sg13g2_a21o_2 | B1->X | A1=0,A2=0 | rise_transition | -2.77% 1.39 ps at 0.9519 ns, 23.9 fF | +1.41% 0.56 ps at 0.2517 ns, 32.347 fF |
| sg13g2_a21o_2 | B1->X | A1=0,A2=0 | cell_fall | -5.47% 3.76 ps at 0.0576 ns, 23.9 fF | -1.40% 2.02 ps at 0.4851 ns, 32.347 fF |
| sg13g2_a21o_2 | B1->X | A1=0,A2=0 | fall_transition | -2.68% 1.73 ps at 1.8852 ns, 23.9 fF | -0.70% 0.52 ps at 2.1435 ns, 32.347 fF |
| sg13g2_a21o_2 | B1->X | A1=0,A2=1 | cell_rise | -9.25% 7.65 ps at 1.8852 ns, 23.9 fF | -2.31% 1.99 ps at 2.1435 ns, 32.347 fF |
| sg13g2_a21o_2 | B1->X | A1=0,A2=1 | rise_transition | -2.84% 1.45 ps at 0.9519 ns, 23.9 fF | +1.39% 0.56 ps at 0.2517 ns, 32.347 fF |
| sg13g2_a21o_2 | B1->X | A1=0,A2=1 | cell_fall | -4.55% 3.00 ps at 0.0186 ns, 23.9 fF | -1.25% 2.04 ps at 0.4851 ns, 32.347 fF |
| sg13g2_a21o_2 | B1->X | A1=0,A2=1 | fall_transition | -2.48% 1.66 ps at 1.8852 ns, 23.9 fF | -0.62% 0.48 ps at 2.1435 ns, 32.347 fF |
| sg13g2_a21o_2 | B1->X | A1=1,A2=0 | cell_rise | -8.43% 8.55 ps at 1.8852 ns, 23.9 fF | -2.32% 2.44 ps at 0.4851 ns, 32.347 fF |
| sg13g2_a21o_2 | B1->X | A1=1,A2=0 | rise_transition | -3.79% 2.01 ps at 0.9519 ns, 23.9 fF | +1.36% 0.54 ps at 0.174 ns, 32.347 fF |
| sg13g2_a21o_2 | B1->X | A1=1,A2=0 | cell_fall | -4.37% 3.19 ps at 0.0186 ns, 23.9 fF | -1.24% 2.19 ps at 0.4851 ns, 32.347 fF |
| sg13g2_a21o_2 | B1->X | A1=1,A2=0 | fall_transition | -3.73% 2.49 ps at 1.8852 ns, 23.9 fF | -0.81% 0.61 ps at 2.1435 ns, 32.347 fF |
| sg13g2_a21oi_2 | A1->Y | default | cell_rise | -15.23% 23.09 ps at 1.8852 ns, 23.9 fF | -1.22% 0.81 ps at 0.2517 ns, 14.478 fF |
| sg13g2_a21oi_2 | A1->Y | default | rise_transition | -5.43% 9.18 ps at 0.9519 ns, 23.9 fF | -1.31% 0.56 ps at 0.2517 ns, 1 fF |
| sg13g2_a21oi_2 | A1->Y | default | cell_fall | -8.27% 10.31 ps at 0.4851 ns, 23.9 fF | -1.72% 2.60 ps at 0.2517 ns, 62.4 fF |
| sg13g2_a21oi_2 | A1->Y | default | fall_transition | -7.86% 14.37 ps at 0.9519 ns, 23.9 fF | +1.75% 0.55 ps at 0.030494 ns, 14.478 fF |
| sg13g2_a21oi_2 | A2->Y | default | cell_rise | -9.01% 17.47 ps at 1.8852 ns, 23.9 fF | -1.46% 0.74 ps at 0.2517 ns, 3.9205 fF |
| sg13g2_a21oi_2 | A2->Y | default | rise_transition | -5.59% 14.32 ps at 1.8852 ns, 23.9 fF | -1.32% 0.68 ps at 0.2517 ns, 3.9205 fF |
| sg13g2_a21oi_2 | A2->Y | default | cell_fall | -9.71% 16.22 ps at 1.8852 ns, 23.9 fF | -1.79% 0.84 ps at 0.2517 ns, 3.9205 fF |
| sg13g2_a21oi_2 | A2->Y | default | fall_transition | -6.37% 10.49 ps at 0.9519 ns, 23.9 fF | -1.41% 0.69 ps at 0.2517 ns, 3.9205 fF |
| sg13g2_a21oi_2 | B1->Y | default | cell_rise | -7.80% 6.56 ps at 0.1353 ns, 23.9 fF | -1.41% 1.87 ps at 0.2517 ns, 37.869 fF |
| sg13g2_a21oi_2 | B1->Y | default | rise_transition | -7.00% 12.56 ps at 0.9519 ns, 23.9 fF | -1.38% 0.56 ps at 0.080295 ns, 8.9524 fF |
| sg13g2_a21oi_2 | B1->Y | default | cell_fall | -20.43% 20.90 ps at 2.5074 ns, 23.9 fF | -2.15% 3.12 ps at 0.2517 ns, 103.8 fF |
| sg13g2_a21oi_2 | B1->Y | default | fall_transition | -5.93% 9.92 ps at 0.9519 ns, 23.9 fF | +1.50% 3.56 ps at 0.2517 ns, 288 fF |
| sg13g2_a21oi_2 | B1->Y | A1=0,A2=0 | cell_rise | -11.29% 7.61 ps at 0.1353 ns, 23.9 fF | -1.71% 0.76 ps at 0.2517 ns, 4.7283 fF |
| sg13g2_a21oi_2 | B1->Y | A1=0,A2=0 | rise_transition | -8.75% 7.01 ps at 0.2517 ns, 23.9 fF | -1.37% 1.37 ps at 0.2517 ns, 37.869 fF |
| sg13g2_a21oi_2 | B1->Y | A1=0,A2=0 | cell_fall | -20.55% 21.22 ps at 1.8852 ns, 23.9 fF | -2.12% 3.05 ps at 0.2517 ns, 103.8 fF |
| sg13g2_a21oi_2 | B1->Y | A1=0,A2=0 | fall_transition | -9.99% 9.78 ps at 0.4851 ns, 23.9 fF | -1.51% 0.63 ps at 0.2517 ns, 4.7283 fF |
| sg13g2_a21oi_2 | B1->Y | A1=0,A2=1 | cell_rise | -10.15% 7.95 ps at 0.1353 ns, 23.9 fF | -1.50% 0.79 ps at 0.2517 ns, 4.7283 fF |
| sg13g2_a21oi_2 | B1->Y | A1=0,A2=1 | rise_transition | -7.87% 7.16 ps at 0.2517 ns, 23.9 fF | -1.99% 0.50 ps at 0.053189 ns, 4.7283 fF |
| sg13g2_a21oi_2 | B1->Y | A1=0,A2=1 | cell_fall | -33.07% 22.83 ps at 2.5074 ns, 23.9 fF | -72.30% 0.92 ps at 1.5213 ns, 4.7283 fF |
| sg13g2_a21oi_2 | B1->Y | A1=0,A2=1 | fall_transition | -10.33% 10.30 ps at 0.4851 ns, 23.9 fF | -1.55% 0.65 ps at 0.2517 ns, 4.7283 fF |
| sg13g2_a21oi_2 | B1->Y | A1=1,A2=0 | cell_rise | -7.80% 6.56 ps at 0.1353 ns, 23.9 fF | -1.41% 1.87 ps at 0.2517 ns, 37.869 fF |
| sg13g2_a21oi_2 | B1->Y | A1=1,A2=0 | rise_transition | -7.00% 12.56 ps at 0.9519 ns, 23.9 fF | -1.38% 0.56 ps at 0.080295 ns, 8.9524 fF |
| sg13g2_a21oi_2 | B1->Y | A1=1,A2=0 | cell_fall | -18.61% 15.37 ps at 2.5074 ns, 23.9 fF | -2.15% 3.12 ps at 0.2517 ns, 103.8 fF |
| sg13g2_a21oi_2 | B1->Y | A1=1,A2=0 | fall_transition | -5.93% 9.92 ps at 0.9519 ns, 23.9 fF | +1.50% 3.56 ps at 0.2517 ns, 288 fF |
| sg13g2_o21ai_1 | A1->Y | default | cell_rise | -5.33% 10.85 ps at 0.9519 ns, 12.2 fF | -1.14% 0.62 ps at 0.069494 ns, 3.5184 fF |
| sg13g2_o21ai_1 | A1->Y | default | rise_transition | -4.60% 12.83 ps at 1.8852 ns, 12.2 fF | +2.12% 0.58 ps at 0.030494 ns, 1 fF |
| sg13g2_o21ai_1 | A1->Y | default | cell_fall | -12.11% 14.47 ps at 1.8852 ns, 12.2 fF | -1.83% 1.28 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_o21ai_1 | A1->Y | default | fall_transition | -4.87% 13.62 ps at 1.8852 ns, 12.2 fF | +1.32% 0.63 ps at 0.069494 ns, 10.639 fF |
| sg13g2_o21ai_1 | A2->Y | default | cell_rise | -5.42% 7.25 ps at 0.2517 ns, 12.2 fF | -1.61% 0.84 ps at 0.069494 ns, 2.7306 fF |
| sg13g2_o21ai_1 | A2->Y | default | rise_transition | -6.11% 18.02 ps at 1.8852 ns, 12.2 fF | +1.94% 0.69 ps at 0.030494 ns, 2.7306 fF |
| sg13g2_o21ai_1 | A2->Y | default | cell_fall | -45.93% 20.02 ps at 2.5074 ns, 12.2 fF | -3.55% 0.74 ps at 2.3099 ns, 8.9066 fF |
| sg13g2_o21ai_1 | A2->Y | default | fall_transition | -5.75% 9.69 ps at 0.9519 ns, 12.2 fF | +1.59% 0.67 ps at 0.069494 ns, 10.639 fF |
| sg13g2_o21ai_1 | B1->Y | default | cell_rise | -9.24% 6.35 ps at 0.1353 ns, 12.2 fF | -1.42% 1.22 ps at 0.1353 ns, 19.589 fF |
| sg13g2_o21ai_1 | B1->Y | default | rise_transition | +5.37% 2.50 ps at 0.0576 ns, 12.2 fF | +1.54% 0.60 ps at 0.030494 ns, 10.639 fF |
| sg13g2_o21ai_1 | B1->Y | default | cell_fall | -7.95% 16.00 ps at 1.8852 ns, 12.2 fF | -1.19% 1.15 ps at 0.1353 ns, 19.589 fF |
| sg13g2_o21ai_1 | B1->Y | default | fall_transition | -6.34% 11.54 ps at 0.9519 ns, 12.2 fF | +2.02% 0.63 ps at 0.030494 ns, 6.0057 fF |
| sg13g2_o21ai_1 | B1->Y | A1=0,A2=1 | cell_rise | -11.06% 21.22 ps at 1.8852 ns, 12.2 fF | -1.44% 1.21 ps at 0.1353 ns, 19.589 fF |
| sg13g2_o21ai_1 | B1->Y | A1=0,A2=1 | rise_transition | -7.73% 8.71 ps at 0.4851 ns, 12.2 fF | +1.64% 0.62 ps at 0.030494 ns, 13.209 fF |
| sg13g2_o21ai_1 | B1->Y | A1=0,A2=1 | cell_fall | -11.26% 20.15 ps at 1.8852 ns, 12.2 fF | -1.32% 1.19 ps at 0.1353 ns, 19.589 fF |
| sg13g2_o21ai_1 | B1->Y | A1=0,A2=1 | fall_transition | -7.54% 13.19 ps at 0.9519 ns, 12.2 fF | +1.90% 0.64 ps at 0.030494 ns, 8.9066 fF |
| sg13g2_o21ai_1 | B1->Y | A1=1,A2=0 | cell_rise | -9.24% 6.35 ps at 0.1353 ns, 12.2 fF | -1.42% 1.22 ps at 0.1353 ns, 19.589 fF |
| sg13g2_o21ai_1 | B1->Y | A1=1,A2=0 | rise_transition | +5.37% 2.50 ps at 0.0576 ns, 12.2 fF | +1.54% 0.60 ps at 0.030494 ns, 10.639 fF |
| sg13g2_o21ai_1 | B1->Y | A1=1,A2=0 | cell_fall | -7.95% 16.00 ps at 1.8852 ns, 12.2 fF | -1.19% 1.15 ps at 0.1353 ns, 19.589 fF |
| sg13g2_o21ai_1 | B1->Y | A1=1,A2=0 | fall_transition | -6.34% 11.54 ps at 0.9519 ns, 12.2 fF | +2.02% 0.63 ps at 0.030494 ns, 6.0057 fF |
| sg13g2_o21ai_1 | B1->Y | A1=1,A2=1 | cell_rise | -9.78% 11.29 ps at 0.4851 ns, 12.2 fF | -1.40% 1.18 ps at 0.1353 ns, 19.589 fF |
| sg13g2_o21ai_1 | B1->Y | A1=1,A2=1 | rise_transition | -7.52% 5.83 ps at 0.2517 ns, 12.2 fF | +1.66% 0.63 ps at 0.030494 ns, 13.209 fF |
| sg13g2_o21ai_1 | B1->Y | A1=1,A2=1 | cell_fall | -14.00% 18.96 ps at 1.8852 ns, 12.2 fF | -1.50% 1.51 ps at 0.1353 ns, 31.2 fF |
| sg13g2_o21ai_1 | B1->Y | A1=1,A2=1 | fall_transition | -7.83% 8.53 ps at 0.4851 ns, 12.2 fF | +1.80% 0.63 ps at 0.030494 ns, 13.209 fF |

### Cost

Points are arc-state points (both output edges, a coarse and a measured transient each). CPU seconds are GNU time's user plus system seconds of each ngspice deck, as the deck's cache entry recorded them when it ran (so a study read back from the cache states the cost of the runs behind it), summed; the study's decks and the final sweep's are counted apart. The check round alone runs (n1 - 1) n2 + n1 (n2 - 1) + (n1 - 1)(n2 - 1) midpoints on an n1 x n2 grid: 120 on 7 x 7, 2.45 times its 49 points.

| cell | arc-states | final grid points | study points | study / grid | study decks | study CPU s | CPU s a point | sweep CPU s |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| sg13g2_a221oi_1 | 21 | 2904 | 13755 | 4.74 | 342 | 3491.2 | 0.254 | 782.7 |
| sg13g2_a22oi_1 | 12 | 1338 | 6069 | 4.54 | 153 | 1261.3 | 0.208 | 268.4 |
| sg13g2_a21o_1 | 5 | 480 | 2117 | 4.41 | 53 | 507.1 | 0.240 | 107.8 |
| sg13g2_a21o_2 | 5 | 519 | 2327 | 4.48 | 59 | 533.8 | 0.229 | 131.3 |
| sg13g2_a21oi_2 | 5 | 920 | 4511 | 4.90 | 116 | 639.1 | 0.142 | 136.7 |
| sg13g2_o21ai_1 | 5 | 847 | 4031 | 4.76 | 102 | 545.0 | 0.135 | 145.8 |
| all | | 7008 | 32810 | 4.68 | | 6977.4 | 0.213 | 1572.6 |

This run ran 831 of the 831 decks (study and final sweep) and read the other 0 from the cache, where an earlier run of the same deck text left them with their CPU seconds.

### Second simulation

Every grid point was run twice: in the loop (its own deck and window) and in the final sweep (a chain deck). The two must agree within 0.25% at every grid point (an arc past it fails its check). Greatest differences:
- 0.000%, 0.000 ps: rise_delay of sg13g2_a221oi_1 A1 Y state A2=1,B1=0,B2=0,C1=0 at slew 0.0186 ns, load 1 fF
- 0.000%, 0.000 ps: rise_delay of sg13g2_a221oi_1 A1 Y state A2=1,B1=0,B2=0,C1=0 at slew 0.0186 ns, load 1 fF

### Left out

None: every arc's check round passed.
## Run: midpoints 2026-12-24 20:04 UTC

Cells: sg13g2_and2_1 sg13g2_and2_2 sg13g2_and3_1 sg13g2_and3_2 sg13g2_and4_1 sg13g2_and4_2 sg13g2_or2_1 sg13g2_or2_2 sg13g2_or3_1 sg13g2_or3_2 sg13g2_or4_1 sg13g2_or4_2 sg13g2_xor2_1 sg13g2_mux2_2

Command: `alvos midpoints -corner fast_1p65V_m40C -cells {sg13g2_and2_1 sg13g2_and2_2 sg13g2_and3_1 sg13g2_and3_2 sg13g2_and4_1 sg13g2_and4_2 sg13g2_or2_1 sg13g2_or2_2 sg13g2_or3_1 sg13g2_or3_2 sg13g2_or4_1 sg13g2_or4_2 sg13g2_xor2_1 sg13g2_mux2_2} -jobs 2 -rounds 6 -ratio 1.2`, run in 106 min 47 s wall on this machine (decks found in the cache are not run again) with ngspice-45. Its lines in grids/fast_1p65V_m40C.tsv name this run.

Limits: at most 6 insertion rounds; an interval whose ends lie within a ratio of 1.2 is not split.

### Arcs

| cell | arc | index_1 (ns) count, added | index_2 (pF) count, added | rounds | check |
|---|---|---|---|---:|---|
| sg13g2_and2_1 | A->X | 11: 0.042388, 0.45943, 0.89963, 1.7796 | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_and2_1 | B->X | 11: 0.042388, 0.45943, 0.89963, 1.7796 | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_and2_2 | A->X | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_and2_2 | B->X | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_and3_1 | A->X | 9: 0.042388, 1.7796 | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_and3_1 | B->X | 11: 0.042388, 0.45943, 0.89963, 1.7796 | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_and3_1 | C->X | 10: 0.042388, 0.89963, 1.7796 | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_and3_2 | A->X | 14: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796 | 10: 0.00261554, 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_and3_2 | B->X | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_and3_2 | C->X | 12: 0.042388, 0.23941, 0.45943, 0.89963, 1.7796 | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_and4_1 | A->X | 10: 0.042388, 0.89963, 1.7796 | 10: 0.0021994, 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_and4_1 | B->X | 12: 0.042388, 0.45943, 0.89963, 1.7796, 2.1124 | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_and4_1 | C->X | 11: 0.042388, 0.45943, 0.89963, 1.7796 | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_and4_1 | D->X | 9: 0.042388, 1.7796 | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_and4_2 | A->X | 10: 0.042388, 0.89963, 1.7796 | 10: 0.00684105, 0.0178931, 0.0289378 | 3 | pass |
| sg13g2_and4_2 | B->X | 14: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796 | 10: 0.00261554, 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_and4_2 | C->X | 12: 0.042388, 0.23941, 0.45943, 0.89963, 1.7796 | 10: 0.00261554, 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_and4_2 | D->X | 12: 0.042388, 0.23941, 0.45943, 0.89963, 1.7796 | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_or2_1 | A->X | 11: 0.042388, 0.45943, 0.89963, 1.7796 | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_or2_1 | B->X | 10: 0.042388, 0.89963, 1.7796 | 10: 0.0021994, 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_or2_2 | A->X | 12: 0.042388, 0.23941, 0.45943, 0.89963, 1.7796 | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_or2_2 | B->X | 14: 0.042388, 0.23941, 0.45943, 0.89963, 1.4992, 1.7796, 2.1124 | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_or3_1 | A->X | 10: 0.042388, 0.89963, 1.7796 | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_or3_1 | B->X | 11: 0.042388, 0.45943, 0.89963, 1.7796 | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_or3_1 | C->X | 10: 0.042388, 0.89963, 1.7796 | 10: 0.0021994, 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_or3_2 | A->X | 12: 0.042388, 0.23941, 0.45943, 0.89963, 1.7796 | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_or3_2 | B->X | 12: 0.042388, 0.23941, 0.45943, 0.89963, 1.7796 | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_or3_2 | C->X | 10: 0.042388, 0.89963, 1.7796 | 10: 0.00684105, 0.0178931, 0.0289378 | 3 | pass |
| sg13g2_or4_1 | A->X | 11: 0.042388, 0.45943, 0.89963, 1.7796 | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_or4_1 | B->X | 11: 0.042388, 0.45943, 0.89963, 1.7796 | 10: 0.0021994, 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_or4_1 | C->X | 10: 0.042388, 0.89963, 1.7796 | 10: 0.0021994, 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_or4_1 | D->X | 12: 0.042388, 0.45943, 0.89963, 1.7796, 2.1124 | 10: 0.0021994, 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_or4_2 | A->X | 12: 0.042388, 0.23941, 0.45943, 0.89963, 1.7796 | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_or4_2 | B->X | 12: 0.042388, 0.23941, 0.45943, 0.89963, 1.7796 | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_or4_2 | C->X | 10: 0.042388, 0.89963, 1.7796 | 10: 0.00684105, 0.0178931, 0.0289378 | 3 | pass |
| sg13g2_or4_2 | D->X | 10: 0.042388, 0.89963, 1.7796 | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_xor2_1 | A->X | 10: 0.042388, 0.12965, 1.7796 | 11: 0.00483736, 0.00717398, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_xor2_1 | B->X | 11: 0.042388, 0.06399, 0.078622, 1.7796 | 14: 0.0021994, 0.00483736, 0.00717398, 0.00873647, 0.00964104, 0.0106393, 0.0157784 | 5 | pass |
| sg13g2_mux2_2 | A0->X | 12: 0.042388, 0.23941, 0.45943, 0.89963, 1.7796 | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_mux2_2 | A1->X | 12: 0.042388, 0.23941, 0.45943, 0.89963, 1.7796 | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_mux2_2 | S->X | 12: 0.042388, 0.23941, 0.45943, 0.89963, 1.7796 | 9: 0.00684105, 0.0178931 | 2 | pass |

### Tables

Worst midpoint error of each table on the kit's grid (first round) and in the check round; the worst is the point furthest past the bar (the smaller of its two ratios to 5% and 2 ps). Errors are table minus ngspice.

| cell | arc | group | table | kit grid | check round |
|---|---|---|---|---|---|
| sg13g2_and2_1 | A->X | default | cell_rise | -5.15% 3.15 ps at 0.0576 ns, 12.2 fF | -1.75% 0.86 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_and2_1 | A->X | default | rise_transition | -2.85% 1.86 ps at 1.8852 ns, 12.2 fF | +0.95% 0.40 ps at 0.2517 ns, 17.02 fF |
| sg13g2_and2_1 | A->X | default | cell_fall | -6.27% 3.37 ps at 0.0576 ns, 12.2 fF | -2.07% 0.91 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_and2_1 | A->X | default | fall_transition | -3.36% 2.03 ps at 1.8852 ns, 12.2 fF | +0.74% 0.26 ps at 0.2517 ns, 17.02 fF |
| sg13g2_and2_1 | B->X | default | cell_rise | -4.74% 6.84 ps at 1.8852 ns, 12.2 fF | -1.46% 0.70 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_and2_1 | B->X | default | rise_transition | -3.49% 2.18 ps at 1.8852 ns, 12.2 fF | -1.32% 0.25 ps at 0.2517 ns, 2.9187 fF |
| sg13g2_and2_1 | B->X | default | cell_fall | -5.64% 3.28 ps at 0.0576 ns, 12.2 fF | -2.09% 1.02 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_and2_1 | B->X | default | fall_transition | -3.14% 1.74 ps at 1.8852 ns, 12.2 fF | -0.74% 0.28 ps at 1.5213 ns, 2.9187 fF |
| sg13g2_and2_2 | A->X | default | cell_rise | -5.06% 3.56 ps at 0.0576 ns, 23.9 fF | -1.18% 0.83 ps at 0.1353 ns, 3.9205 fF |
| sg13g2_and2_2 | A->X | default | rise_transition | -2.16% 1.18 ps at 0.9519 ns, 23.9 fF | +0.84% 0.36 ps at 0.2067 ns, 32.347 fF |
| sg13g2_and2_2 | A->X | default | cell_fall | -6.26% 3.88 ps at 0.0576 ns, 23.9 fF | -1.35% 0.85 ps at 0.1353 ns, 3.9205 fF |
| sg13g2_and2_2 | A->X | default | fall_transition | -2.64% 1.31 ps at 0.9519 ns, 23.9 fF | +0.76% 0.26 ps at 0.174 ns, 32.347 fF |
| sg13g2_and2_2 | B->X | default | cell_rise | -4.67% 3.25 ps at 0.0576 ns, 23.9 fF | -1.04% 0.67 ps at 0.1353 ns, 3.9205 fF |
| sg13g2_and2_2 | B->X | default | rise_transition | -2.53% 1.32 ps at 0.9519 ns, 23.9 fF | -0.72% 0.50 ps at 1.5213 ns, 32.347 fF |
| sg13g2_and2_2 | B->X | default | cell_fall | -5.60% 3.68 ps at 0.0576 ns, 23.9 fF | -1.34% 0.92 ps at 0.1353 ns, 3.9205 fF |
| sg13g2_and2_2 | B->X | default | fall_transition | -2.81% 1.78 ps at 1.8852 ns, 23.9 fF | +0.77% 0.27 ps at 0.174 ns, 32.347 fF |
| sg13g2_and3_1 | A->X | default | cell_rise | -4.29% 3.16 ps at 0.0576 ns, 12.2 fF | -1.74% 1.06 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_and3_1 | A->X | default | rise_transition | -3.05% 2.07 ps at 1.8852 ns, 12.2 fF | -1.03% 0.46 ps at 0.9519 ns, 7.7383 fF |
| sg13g2_and3_1 | A->X | default | cell_fall | -6.82% 7.30 ps at 1.8852 ns, 12.2 fF | -2.48% 2.13 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_and3_1 | A->X | default | fall_transition | -3.56% 2.22 ps at 1.8852 ns, 12.2 fF | -1.20% 0.48 ps at 0.9519 ns, 7.7383 fF |
| sg13g2_and3_1 | B->X | default | cell_rise | -3.75% 2.86 ps at 0.0576 ns, 12.2 fF | -1.33% 0.83 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_and3_1 | B->X | default | rise_transition | -3.70% 2.46 ps at 1.8852 ns, 12.2 fF | +0.72% 0.30 ps at 0.069494 ns, 17.02 fF |
| sg13g2_and3_1 | B->X | default | cell_fall | -5.65% 3.41 ps at 0.0576 ns, 12.2 fF | -2.20% 1.11 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_and3_1 | B->X | default | fall_transition | -3.75% 2.20 ps at 1.8852 ns, 12.2 fF | -0.83% 0.28 ps at 1.0813 ns, 2.9187 fF |
| sg13g2_and3_1 | C->X | default | cell_rise | -4.28% 7.26 ps at 1.8852 ns, 12.2 fF | -1.31% 1.26 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_and3_1 | C->X | default | rise_transition | -3.80% 1.96 ps at 0.9519 ns, 12.2 fF | -1.39% 0.35 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_and3_1 | C->X | default | cell_fall | -5.13% 3.24 ps at 0.0576 ns, 12.2 fF | -2.16% 1.16 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_and3_1 | C->X | default | fall_transition | -3.66% 2.07 ps at 1.8852 ns, 12.2 fF | -1.60% 0.37 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_and3_2 | A->X | default | cell_rise | -4.37% 3.24 ps at 0.0186 ns, 23.9 fF | -0.77% 1.60 ps at 0.77021 ns, 32.347 fF |
| sg13g2_and3_2 | A->X | default | rise_transition | -2.16% 1.25 ps at 0.9519 ns, 23.9 fF | -0.73% 0.56 ps at 1.5213 ns, 32.347 fF |
| sg13g2_and3_2 | A->X | default | cell_fall | -6.24% 3.99 ps at 0.0576 ns, 23.9 fF | -1.36% 2.11 ps at 2.1435 ns, 32.347 fF |
| sg13g2_and3_2 | A->X | default | fall_transition | -3.10% 1.59 ps at 0.9519 ns, 23.9 fF | -0.74% 0.51 ps at 1.5213 ns, 32.347 fF |
| sg13g2_and3_2 | B->X | default | cell_rise | -4.09% 3.24 ps at 0.0186 ns, 23.9 fF | -0.91% 1.01 ps at 0.1353 ns, 32.347 fF |
| sg13g2_and3_2 | B->X | default | rise_transition | -2.70% 1.52 ps at 0.9519 ns, 23.9 fF | -0.81% 0.68 ps at 2.1435 ns, 32.347 fF |
| sg13g2_and3_2 | B->X | default | cell_fall | -5.53% 3.74 ps at 0.0576 ns, 23.9 fF | -1.41% 0.99 ps at 0.1353 ns, 3.9205 fF |
| sg13g2_and3_2 | B->X | default | fall_transition | -3.22% 1.59 ps at 0.9519 ns, 23.9 fF | -0.67% 0.51 ps at 2.1435 ns, 32.347 fF |
| sg13g2_and3_2 | C->X | default | cell_rise | -4.17% 3.68 ps at 0.0576 ns, 23.9 fF | -0.92% 1.83 ps at 1.5213 ns, 32.347 fF |
| sg13g2_and3_2 | C->X | default | rise_transition | -2.89% 1.31 ps at 0.4851 ns, 23.9 fF | -0.71% 0.52 ps at 1.5213 ns, 32.347 fF |
| sg13g2_and3_2 | C->X | default | cell_fall | -5.02% 3.53 ps at 0.0576 ns, 23.9 fF | -1.99% 1.17 ps at 0.069494 ns, 3.9205 fF |
| sg13g2_and3_2 | C->X | default | fall_transition | -3.27% 2.10 ps at 1.8852 ns, 23.9 fF | +1.23% 0.40 ps at 0.069494 ns, 32.347 fF |
| sg13g2_and4_1 | A->X | default | cell_rise | -3.84% 2.90 ps at 0.0186 ns, 12.2 fF | -1.06% 1.66 ps at 0.4851 ns, 7.7383 fF |
| sg13g2_and4_1 | A->X | default | rise_transition | -3.27% 2.30 ps at 1.8852 ns, 12.2 fF | +2.03% 0.36 ps at 0.069494 ns, 2.1994 fF |
| sg13g2_and4_1 | A->X | default | cell_fall | -9.12% 7.84 ps at 1.8852 ns, 12.2 fF | -2.03% 1.76 ps at 0.4851 ns, 7.7383 fF |
| sg13g2_and4_1 | A->X | default | fall_transition | -4.01% 2.57 ps at 1.8852 ns, 12.2 fF | -1.05% 0.33 ps at 0.4851 ns, 7.7383 fF |
| sg13g2_and4_1 | B->X | default | cell_rise | -3.47% 2.90 ps at 0.0186 ns, 12.2 fF | -0.86% 0.92 ps at 0.2517 ns, 2.9187 fF |
| sg13g2_and4_1 | B->X | default | rise_transition | -3.90% 2.72 ps at 1.8852 ns, 12.2 fF | +2.43% 0.36 ps at 0.069494 ns, 1 fF |
| sg13g2_and4_1 | B->X | default | cell_fall | -6.49% 8.14 ps at 1.8852 ns, 12.2 fF | -2.28% 1.20 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_and4_1 | B->X | default | fall_transition | -4.25% 2.60 ps at 1.8852 ns, 12.2 fF | -0.96% 0.33 ps at 1.0813 ns, 2.9187 fF |
| sg13g2_and4_1 | C->X | default | cell_rise | -3.46% 3.30 ps at 0.0576 ns, 12.2 fF | -0.80% 0.63 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_and4_1 | C->X | default | rise_transition | -4.12% 2.27 ps at 0.9519 ns, 12.2 fF | +2.26% 0.33 ps at 0.069494 ns, 1 fF |
| sg13g2_and4_1 | C->X | default | cell_fall | -5.06% 3.30 ps at 0.0576 ns, 12.2 fF | -2.20% 1.22 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_and4_1 | C->X | default | fall_transition | -4.18% 2.48 ps at 1.8852 ns, 12.2 fF | -0.94% 0.38 ps at 1.5213 ns, 2.9187 fF |
| sg13g2_and4_1 | D->X | default | cell_rise | -3.89% 7.55 ps at 1.8852 ns, 12.2 fF | -1.43% 2.43 ps at 0.9519 ns, 17.02 fF |
| sg13g2_and4_1 | D->X | default | rise_transition | -4.12% 2.26 ps at 0.9519 ns, 12.2 fF | -1.37% 0.47 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_and4_1 | D->X | default | cell_fall | -4.69% 3.15 ps at 0.0576 ns, 12.2 fF | -2.12% 1.22 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_and4_1 | D->X | default | fall_transition | -4.05% 2.36 ps at 1.8852 ns, 12.2 fF | -1.74% 0.55 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_and4_2 | A->X | default | cell_rise | -4.20% 3.80 ps at 0.0186 ns, 23.9 fF | -1.08% 1.93 ps at 0.4851 ns, 12.367 fF |
| sg13g2_and4_2 | A->X | default | rise_transition | -3.39% 1.39 ps at 0.0186 ns, 23.9 fF | -0.80% 0.25 ps at 0.1353 ns, 12.367 fF |
| sg13g2_and4_2 | A->X | default | cell_fall | -6.93% 8.67 ps at 1.8852 ns, 23.9 fF | -2.38% 1.28 ps at 0.069494 ns, 3.9205 fF |
| sg13g2_and4_2 | A->X | default | fall_transition | -3.46% 1.82 ps at 0.9519 ns, 23.9 fF | -1.18% 0.39 ps at 0.4851 ns, 12.367 fF |
| sg13g2_and4_2 | B->X | default | cell_rise | -3.86% 3.80 ps at 0.0186 ns, 23.9 fF | -0.73% 0.77 ps at 0.0186 ns, 32.347 fF |
| sg13g2_and4_2 | B->X | default | rise_transition | -3.40% 1.39 ps at 0.0186 ns, 23.9 fF | -0.77% 0.60 ps at 1.5213 ns, 32.347 fF |
| sg13g2_and4_2 | B->X | default | cell_fall | -5.63% 9.04 ps at 1.8852 ns, 23.9 fF | -1.34% 2.29 ps at 2.1435 ns, 32.347 fF |
| sg13g2_and4_2 | B->X | default | fall_transition | -3.62% 1.85 ps at 0.9519 ns, 23.9 fF | -0.78% 0.53 ps at 1.5213 ns, 32.347 fF |
| sg13g2_and4_2 | C->X | default | cell_rise | -3.68% 3.80 ps at 0.0186 ns, 23.9 fF | -0.78% 1.01 ps at 0.1353 ns, 32.347 fF |
| sg13g2_and4_2 | C->X | default | rise_transition | -3.39% 1.39 ps at 0.0186 ns, 23.9 fF | -0.79% 0.70 ps at 2.1435 ns, 32.347 fF |
| sg13g2_and4_2 | C->X | default | cell_fall | -4.95% 3.57 ps at 0.0576 ns, 23.9 fF | -1.64% 0.95 ps at 0.069494 ns, 1.8078 fF |
| sg13g2_and4_2 | C->X | default | fall_transition | -3.64% 2.45 ps at 1.8852 ns, 23.9 fF | +1.16% 0.38 ps at 0.069494 ns, 32.347 fF |
| sg13g2_and4_2 | D->X | default | cell_rise | -3.91% 4.35 ps at 0.0576 ns, 23.9 fF | -0.84% 1.87 ps at 1.5213 ns, 32.347 fF |
| sg13g2_and4_2 | D->X | default | rise_transition | -3.40% 1.39 ps at 0.0186 ns, 23.9 fF | -0.77% 0.53 ps at 1.0813 ns, 32.347 fF |
| sg13g2_and4_2 | D->X | default | cell_fall | -4.62% 3.42 ps at 0.0576 ns, 23.9 fF | -1.73% 1.07 ps at 0.069494 ns, 3.9205 fF |
| sg13g2_and4_2 | D->X | default | fall_transition | -3.63% 2.39 ps at 1.8852 ns, 23.9 fF | +2.85% 0.43 ps at 0.069494 ns, 6.8411 fF |
| sg13g2_or2_1 | A->X | default | cell_rise | -5.13% 2.90 ps at 0.0576 ns, 12.2 fF | -2.17% 0.99 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_or2_1 | A->X | default | rise_transition | -3.37% 2.09 ps at 1.8852 ns, 12.2 fF | +1.05% 0.43 ps at 0.2517 ns, 17.02 fF |
| sg13g2_or2_1 | A->X | default | cell_fall | -4.41% 3.03 ps at 0.0576 ns, 12.2 fF | -1.36% 0.77 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_or2_1 | A->X | default | fall_transition | -3.27% 1.97 ps at 1.8852 ns, 12.2 fF | -0.61% 0.24 ps at 1.5213 ns, 2.9187 fF |
| sg13g2_or2_1 | B->X | default | cell_rise | -7.57% 6.89 ps at 1.8852 ns, 12.2 fF | -1.97% 1.56 ps at 0.4851 ns, 7.7383 fF |
| sg13g2_or2_1 | B->X | default | rise_transition | -2.94% 1.93 ps at 1.8852 ns, 12.2 fF | +1.04% 0.43 ps at 0.2517 ns, 17.02 fF |
| sg13g2_or2_1 | B->X | default | cell_fall | -4.95% 3.41 ps at 0.0576 ns, 12.2 fF | -1.58% 1.04 ps at 0.069494 ns, 7.7383 fF |
| sg13g2_or2_1 | B->X | default | fall_transition | -2.70% 1.69 ps at 1.8852 ns, 12.2 fF | +0.83% 0.29 ps at 0.069494 ns, 17.02 fF |
| sg13g2_or2_2 | A->X | default | cell_rise | -5.46% 3.45 ps at 0.0576 ns, 23.9 fF | -2.29% 1.16 ps at 0.069494 ns, 3.9205 fF |
| sg13g2_or2_2 | A->X | default | rise_transition | +3.77% 1.09 ps at 0.0576 ns, 23.9 fF | +1.27% 0.51 ps at 0.2067 ns, 32.347 fF |
| sg13g2_or2_2 | A->X | default | cell_fall | -4.22% 3.10 ps at 0.0186 ns, 23.9 fF | -1.08% 0.72 ps at 0.069494 ns, 3.9205 fF |
| sg13g2_or2_2 | A->X | default | fall_transition | -2.54% 1.29 ps at 0.9519 ns, 23.9 fF | +1.83% 0.34 ps at 0.069494 ns, 6.8411 fF |
| sg13g2_or2_2 | B->X | default | cell_rise | -6.04% 3.61 ps at 0.0576 ns, 23.9 fF | -2.34% 1.10 ps at 0.069494 ns, 3.9205 fF |
| sg13g2_or2_2 | B->X | default | rise_transition | +3.72% 1.07 ps at 0.0576 ns, 23.9 fF | +1.28% 0.52 ps at 0.2067 ns, 32.347 fF |
| sg13g2_or2_2 | B->X | default | cell_fall | -4.42% 3.10 ps at 0.0186 ns, 23.9 fF | -1.25% 0.85 ps at 0.069494 ns, 3.9205 fF |
| sg13g2_or2_2 | B->X | default | fall_transition | +7.23% 0.95 ps at 0.0576 ns, 1 fF | +3.91% 0.53 ps at 0.069494 ns, 1 fF |
| sg13g2_or3_1 | A->X | default | cell_rise | -4.65% 2.91 ps at 0.0576 ns, 12.2 fF | -2.20% 1.14 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_or3_1 | A->X | default | rise_transition | -3.76% 2.36 ps at 1.8852 ns, 12.2 fF | +0.97% 0.40 ps at 0.2517 ns, 17.02 fF |
| sg13g2_or3_1 | A->X | default | cell_fall | -4.21% 3.67 ps at 0.0576 ns, 12.2 fF | -1.17% 0.85 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_or3_1 | A->X | default | fall_transition | -4.09% 2.62 ps at 1.8852 ns, 12.2 fF | -1.36% 0.35 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_or3_1 | B->X | default | cell_rise | -5.64% 7.85 ps at 1.8852 ns, 12.2 fF | -2.21% 1.09 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_or3_1 | B->X | default | rise_transition | -3.99% 2.53 ps at 1.8852 ns, 12.2 fF | +1.03% 0.42 ps at 0.2517 ns, 17.02 fF |
| sg13g2_or3_1 | B->X | default | cell_fall | -3.67% 3.14 ps at 0.0576 ns, 12.2 fF | -1.15% 0.82 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_or3_1 | B->X | default | fall_transition | -3.88% 2.48 ps at 1.8852 ns, 12.2 fF | +1.87% 0.38 ps at 0.069494 ns, 4.8374 fF |
| sg13g2_or3_1 | C->X | default | cell_rise | -8.37% 7.40 ps at 1.8852 ns, 12.2 fF | -2.04% 1.69 ps at 0.4851 ns, 7.7383 fF |
| sg13g2_or3_1 | C->X | default | rise_transition | -3.48% 1.75 ps at 0.9519 ns, 12.2 fF | +1.00% 0.42 ps at 0.2517 ns, 17.02 fF |
| sg13g2_or3_1 | C->X | default | cell_fall | -4.05% 3.24 ps at 0.0576 ns, 12.2 fF | -1.35% 0.87 ps at 0.069494 ns, 1.5997 fF |
| sg13g2_or3_1 | C->X | default | fall_transition | -3.20% 2.06 ps at 1.8852 ns, 12.2 fF | -0.94% 0.38 ps at 0.1353 ns, 17.02 fF |
| sg13g2_or3_2 | A->X | default | cell_rise | -4.77% 3.28 ps at 0.0576 ns, 23.9 fF | -2.14% 1.20 ps at 0.069494 ns, 3.9205 fF |
| sg13g2_or3_2 | A->X | default | rise_transition | -3.20% 1.68 ps at 0.9519 ns, 23.9 fF | +1.22% 0.46 ps at 0.069494 ns, 32.347 fF |
| sg13g2_or3_2 | A->X | default | cell_fall | -4.12% 4.23 ps at 0.0576 ns, 23.9 fF | -0.86% 2.02 ps at 2.1435 ns, 32.347 fF |
| sg13g2_or3_2 | A->X | default | fall_transition | -3.24% 1.76 ps at 0.9519 ns, 23.9 fF | +1.97% 0.33 ps at 0.069494 ns, 1 fF |
| sg13g2_or3_2 | B->X | default | cell_rise | -5.19% 3.43 ps at 0.0576 ns, 23.9 fF | -2.26% 1.21 ps at 0.069494 ns, 3.9205 fF |
| sg13g2_or3_2 | B->X | default | rise_transition | -3.23% 1.71 ps at 0.9519 ns, 23.9 fF | +1.20% 0.49 ps at 0.2067 ns, 32.347 fF |
| sg13g2_or3_2 | B->X | default | cell_fall | -3.87% 3.62 ps at 0.0186 ns, 23.9 fF | -0.93% 1.15 ps at 0.1353 ns, 32.347 fF |
| sg13g2_or3_2 | B->X | default | fall_transition | -3.32% 1.24 ps at 0.1353 ns, 23.9 fF | +2.83% 0.47 ps at 0.069494 ns, 1 fF |
| sg13g2_or3_2 | C->X | default | cell_rise | -6.49% 8.17 ps at 1.8852 ns, 23.9 fF | -2.38% 1.18 ps at 0.069494 ns, 3.9205 fF |
| sg13g2_or3_2 | C->X | default | rise_transition | -2.93% 1.60 ps at 0.9519 ns, 23.9 fF | -1.26% 0.42 ps at 0.4851 ns, 12.367 fF |
| sg13g2_or3_2 | C->X | default | cell_fall | -4.27% 3.62 ps at 0.0186 ns, 23.9 fF | -1.06% 1.77 ps at 0.4851 ns, 12.367 fF |
| sg13g2_or3_2 | C->X | default | fall_transition | -3.25% 1.15 ps at 0.0186 ns, 23.9 fF | +2.94% 0.48 ps at 0.069494 ns, 1 fF |
| sg13g2_or4_1 | A->X | default | cell_rise | -4.48% 2.95 ps at 0.0576 ns, 12.2 fF | -2.23% 1.23 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_or4_1 | A->X | default | rise_transition | -4.08% 2.69 ps at 1.8852 ns, 12.2 fF | +0.90% 0.38 ps at 0.2517 ns, 17.02 fF |
| sg13g2_or4_1 | A->X | default | cell_fall | -3.69% 4.26 ps at 0.0576 ns, 12.2 fF | -0.75% 0.74 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_or4_1 | A->X | default | fall_transition | -4.33% 2.34 ps at 0.9519 ns, 12.2 fF | -1.68% 0.37 ps at 0.1353 ns, 2.9187 fF |
| sg13g2_or4_1 | B->X | default | cell_rise | -5.64% 8.46 ps at 1.8852 ns, 12.2 fF | -1.92% 0.98 ps at 0.069494 ns, 1.5997 fF |
| sg13g2_or4_1 | B->X | default | rise_transition | -4.29% 2.79 ps at 1.8852 ns, 12.2 fF | +0.95% 0.40 ps at 0.2517 ns, 17.02 fF |
| sg13g2_or4_1 | B->X | default | cell_fall | -3.47% 3.92 ps at 0.0576 ns, 12.2 fF | -0.63% 0.82 ps at 0.1353 ns, 17.02 fF |
| sg13g2_or4_1 | B->X | default | fall_transition | -4.33% 2.97 ps at 1.8852 ns, 12.2 fF | -1.34% 0.41 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_or4_1 | C->X | default | cell_rise | -7.72% 8.42 ps at 1.8852 ns, 12.2 fF | -2.00% 1.95 ps at 0.4851 ns, 7.7383 fF |
| sg13g2_or4_1 | C->X | default | rise_transition | -4.18% 2.73 ps at 1.8852 ns, 12.2 fF | +0.98% 0.41 ps at 0.2517 ns, 17.02 fF |
| sg13g2_or4_1 | C->X | default | cell_fall | -3.33% 3.29 ps at 0.0186 ns, 12.2 fF | -0.93% 1.71 ps at 0.4851 ns, 17.02 fF |
| sg13g2_or4_1 | C->X | default | fall_transition | -4.04% 2.74 ps at 1.8852 ns, 12.2 fF | -1.67% 0.53 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_or4_1 | D->X | default | cell_rise | -13.42% 5.35 ps at 2.5074 ns, 12.2 fF | -1.99% 1.19 ps at 2.3099 ns, 17.02 fF |
| sg13g2_or4_1 | D->X | default | rise_transition | -4.00% 2.06 ps at 0.9519 ns, 12.2 fF | +0.97% 0.41 ps at 0.2517 ns, 17.02 fF |
| sg13g2_or4_1 | D->X | default | cell_fall | -3.90% 3.29 ps at 0.0186 ns, 12.2 fF | -1.01% 1.24 ps at 0.1353 ns, 17.02 fF |
| sg13g2_or4_1 | D->X | default | fall_transition | -3.97% 1.51 ps at 0.1353 ns, 12.2 fF | +3.08% 0.52 ps at 0.069494 ns, 1 fF |
| sg13g2_or4_2 | A->X | default | cell_rise | -4.55% 3.26 ps at 0.0576 ns, 23.9 fF | -2.03% 1.19 ps at 0.069494 ns, 3.9205 fF |
| sg13g2_or4_2 | A->X | default | rise_transition | -3.47% 1.88 ps at 0.9519 ns, 23.9 fF | +1.22% 0.47 ps at 0.069494 ns, 32.347 fF |
| sg13g2_or4_2 | A->X | default | cell_fall | -3.73% 5.05 ps at 0.0576 ns, 23.9 fF | -0.82% 1.18 ps at 0.069494 ns, 32.347 fF |
| sg13g2_or4_2 | A->X | default | fall_transition | -3.60% 1.52 ps at 0.0966 ns, 23.9 fF | -0.80% 0.62 ps at 1.5213 ns, 32.347 fF |
| sg13g2_or4_2 | B->X | default | cell_rise | -5.15% 9.28 ps at 1.8852 ns, 23.9 fF | -2.11% 1.22 ps at 0.069494 ns, 3.9205 fF |
| sg13g2_or4_2 | B->X | default | rise_transition | -3.59% 1.94 ps at 0.9519 ns, 23.9 fF | +1.24% 0.47 ps at 0.069494 ns, 32.347 fF |
| sg13g2_or4_2 | B->X | default | cell_fall | -3.52% 4.68 ps at 0.0576 ns, 23.9 fF | -0.72% 0.98 ps at 0.030494 ns, 32.347 fF |
| sg13g2_or4_2 | B->X | default | fall_transition | -3.61% 1.53 ps at 0.0966 ns, 23.9 fF | -0.84% 0.43 ps at 0.2067 ns, 32.347 fF |
| sg13g2_or4_2 | C->X | default | cell_rise | -6.48% 9.24 ps at 1.8852 ns, 23.9 fF | -2.29% 1.26 ps at 0.069494 ns, 3.9205 fF |
| sg13g2_or4_2 | C->X | default | rise_transition | -3.62% 1.97 ps at 0.9519 ns, 23.9 fF | -1.28% 0.43 ps at 0.4851 ns, 12.367 fF |
| sg13g2_or4_2 | C->X | default | cell_fall | -3.48% 4.13 ps at 0.0186 ns, 23.9 fF | -0.84% 1.59 ps at 0.4851 ns, 12.367 fF |
| sg13g2_or4_2 | C->X | default | fall_transition | -3.63% 1.54 ps at 0.0966 ns, 23.9 fF | +0.70% 0.33 ps at 0.1353 ns, 28.938 fF |
| sg13g2_or4_2 | D->X | default | cell_rise | -8.43% 8.66 ps at 1.8852 ns, 23.9 fF | -2.47% 1.25 ps at 0.069494 ns, 3.9205 fF |
| sg13g2_or4_2 | D->X | default | rise_transition | -3.25% 1.81 ps at 0.9519 ns, 23.9 fF | +1.13% 0.45 ps at 0.174 ns, 32.347 fF |
| sg13g2_or4_2 | D->X | default | cell_fall | -3.94% 4.13 ps at 0.0186 ns, 23.9 fF | -1.01% 2.19 ps at 0.4851 ns, 32.347 fF |
| sg13g2_or4_2 | D->X | default | fall_transition | -3.78% 1.60 ps at 0.0966 ns, 23.9 fF | -0.71% 0.53 ps at 0.2517 ns, 62.4 fF |
| sg13g2_xor2_1 | A->X | default | cell_rise | +8.03% 18.15 ps at 2.5074 ns, 12.2 fF | +1.62% 2.91 ps at 1.263 ns, 13.209 fF |
| sg13g2_xor2_1 | A->X | default | rise_transition | -4.73% 12.41 ps at 1.8852 ns, 12.2 fF | -1.35% 1.13 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_xor2_1 | A->X | default | cell_fall | +5.62% 5.41 ps at 0.3294 ns, 12.2 fF | -1.87% 4.13 ps at 0.9519 ns, 31.2 fF |
| sg13g2_xor2_1 | A->X | default | fall_transition | -5.21% 13.78 ps at 1.8852 ns, 12.2 fF | -1.50% 1.23 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_xor2_1 | A->X | B=0 | cell_rise | -3.54% 1.67 ps at 0.0576 ns, 1 fF | -1.41% 1.46 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_xor2_1 | A->X | B=0 | rise_transition | +3.38% 2.07 ps at 0.4851 ns, 12.2 fF | -0.82% 0.25 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_xor2_1 | A->X | B=0 | cell_fall | -4.59% 6.88 ps at 1.8852 ns, 12.2 fF | -1.77% 1.87 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_xor2_1 | A->X | B=0 | fall_transition | -3.50% 2.12 ps at 1.8852 ns, 12.2 fF | -1.40% 0.45 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_xor2_1 | A->X | B=1 | cell_rise | -7.52% 15.21 ps at 1.8852 ns, 12.2 fF | -2.07% 2.01 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_xor2_1 | A->X | B=1 | rise_transition | -4.73% 12.41 ps at 1.8852 ns, 12.2 fF | -1.35% 1.13 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_xor2_1 | A->X | B=1 | cell_fall | -8.07% 14.15 ps at 1.8852 ns, 12.2 fF | -2.29% 1.96 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_xor2_1 | A->X | B=1 | fall_transition | -5.21% 13.78 ps at 1.8852 ns, 12.2 fF | -1.50% 1.23 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_xor2_1 | B->X | default | cell_rise | +7.15% 12.02 ps at 2.5074 ns, 12.2 fF | -1.89% 4.32 ps at 0.9519 ns, 31.2 fF |
| sg13g2_xor2_1 | B->X | default | rise_transition | +12.43% 2.54 ps at 0.0576 ns, 1 fF | +2.00% 2.70 ps at 0.1353 ns, 31.2 fF |
| sg13g2_xor2_1 | B->X | default | cell_fall | +6.03% 5.21 ps at 0.174 ns, 12.2 fF | -1.97% 11.79 ps at 0.9519 ns, 144 fF |
| sg13g2_xor2_1 | B->X | default | fall_transition | -6.38% 11.95 ps at 0.9519 ns, 12.2 fF | +1.89% 0.58 ps at 0.030494 ns, 6.0057 fF |
| sg13g2_xor2_1 | B->X | A=0 | cell_rise | -4.49% 6.40 ps at 1.8852 ns, 12.2 fF | -1.57% 1.61 ps at 0.9519 ns, 3.5184 fF |
| sg13g2_xor2_1 | B->X | A=0 | rise_transition | +2.72% 1.71 ps at 0.4851 ns, 12.2 fF | +0.80% 0.36 ps at 0.1353 ns, 7.9552 fF |
| sg13g2_xor2_1 | B->X | A=0 | cell_fall | -5.18% 3.37 ps at 0.0576 ns, 12.2 fF | -1.20% 1.66 ps at 0.9519 ns, 3.5184 fF |
| sg13g2_xor2_1 | B->X | A=0 | fall_transition | -2.81% 1.77 ps at 1.8852 ns, 12.2 fF | -1.04% 0.37 ps at 0.9519 ns, 3.5184 fF |
| sg13g2_xor2_1 | B->X | A=1 | cell_rise | -12.54% 19.99 ps at 1.8852 ns, 12.2 fF | -2.47% 1.81 ps at 0.9519 ns, 3.5184 fF |
| sg13g2_xor2_1 | B->X | A=1 | rise_transition | -4.56% 7.90 ps at 0.9519 ns, 12.2 fF | +2.01% 0.51 ps at 0.030494 ns, 3.5184 fF |
| sg13g2_xor2_1 | B->X | A=1 | cell_fall | -6.89% 8.94 ps at 0.4851 ns, 12.2 fF | -1.97% 11.79 ps at 0.9519 ns, 144 fF |
| sg13g2_xor2_1 | B->X | A=1 | fall_transition | -6.38% 11.95 ps at 0.9519 ns, 12.2 fF | +1.89% 0.58 ps at 0.030494 ns, 6.0057 fF |
| sg13g2_mux2_2 | A0->X | default | cell_rise | -4.90% 9.49 ps at 1.8852 ns, 23.9 fF | -1.85% 1.14 ps at 0.069494 ns, 3.9205 fF |
| sg13g2_mux2_2 | A0->X | default | rise_transition | -3.86% 2.21 ps at 0.9519 ns, 23.9 fF | +1.09% 0.44 ps at 0.069494 ns, 32.347 fF |
| sg13g2_mux2_2 | A0->X | default | cell_fall | -4.33% 3.33 ps at 0.0186 ns, 23.9 fF | -1.23% 1.43 ps at 0.1353 ns, 32.347 fF |
| sg13g2_mux2_2 | A0->X | default | fall_transition | -3.84% 2.82 ps at 1.8852 ns, 23.9 fF | +4.73% 0.71 ps at 0.069494 ns, 1 fF |
| sg13g2_mux2_2 | A1->X | default | cell_rise | -4.90% 9.49 ps at 1.8852 ns, 23.9 fF | -1.85% 1.14 ps at 0.069494 ns, 3.9205 fF |
| sg13g2_mux2_2 | A1->X | default | rise_transition | -3.84% 2.20 ps at 0.9519 ns, 23.9 fF | +1.09% 0.44 ps at 0.069494 ns, 32.347 fF |
| sg13g2_mux2_2 | A1->X | default | cell_fall | -4.33% 3.33 ps at 0.0186 ns, 23.9 fF | -1.23% 1.43 ps at 0.1353 ns, 32.347 fF |
| sg13g2_mux2_2 | A1->X | default | fall_transition | -3.86% 2.83 ps at 1.8852 ns, 23.9 fF | +4.76% 0.72 ps at 0.069494 ns, 1 fF |
| sg13g2_mux2_2 | S->X | default | cell_rise | -4.86% 4.38 ps at 0.0576 ns, 23.9 fF | -1.20% 0.90 ps at 0.069494 ns, 3.9205 fF |
| sg13g2_mux2_2 | S->X | default | rise_transition | -3.39% 1.72 ps at 0.9519 ns, 23.9 fF | +0.83% 0.33 ps at 0.069494 ns, 32.347 fF |
| sg13g2_mux2_2 | S->X | default | cell_fall | -4.88% 4.99 ps at 0.0576 ns, 23.9 fF | -1.02% 1.13 ps at 0.069494 ns, 32.347 fF |
| sg13g2_mux2_2 | S->X | default | fall_transition | -3.62% 2.26 ps at 1.8852 ns, 23.9 fF | +2.69% 0.36 ps at 0.069494 ns, 1 fF |
| sg13g2_mux2_2 | S->X | A0=0,A1=1 | cell_rise | -4.78% 8.38 ps at 1.8852 ns, 23.9 fF | -1.35% 0.79 ps at 0.069494 ns, 3.9205 fF |
| sg13g2_mux2_2 | S->X | A0=0,A1=1 | rise_transition | -3.39% 1.72 ps at 0.9519 ns, 23.9 fF | -0.82% 0.62 ps at 2.1435 ns, 32.347 fF |
| sg13g2_mux2_2 | S->X | A0=0,A1=1 | cell_fall | -4.20% 3.33 ps at 0.0186 ns, 23.9 fF | -0.90% 0.98 ps at 0.1353 ns, 32.347 fF |
| sg13g2_mux2_2 | S->X | A0=0,A1=1 | fall_transition | -3.62% 2.26 ps at 1.8852 ns, 23.9 fF | +2.56% 0.34 ps at 0.069494 ns, 1 fF |
| sg13g2_mux2_2 | S->X | A0=1,A1=0 | cell_rise | -4.86% 4.38 ps at 0.0576 ns, 23.9 fF | -1.20% 0.90 ps at 0.069494 ns, 3.9205 fF |
| sg13g2_mux2_2 | S->X | A0=1,A1=0 | rise_transition | -0.89% 0.32 ps at 2.5074 ns, 23.9 fF | +0.54% 0.22 ps at 1.263 ns, 32.347 fF |
| sg13g2_mux2_2 | S->X | A0=1,A1=0 | cell_fall | -4.88% 4.99 ps at 0.0576 ns, 23.9 fF | -1.02% 1.13 ps at 0.069494 ns, 32.347 fF |
| sg13g2_mux2_2 | S->X | A0=1,A1=0 | fall_transition | -2.59% 0.90 ps at 2.5074 ns, 23.9 fF | -1.55% 0.28 ps at 1.5213 ns, 3.9205 fF |

### Cost

Points are arc-state points (both output edges, a coarse and a measured transient each). CPU seconds are GNU time's user plus system seconds of each ngspice deck, as the deck's cache entry recorded them when it ran (so a study read back from the cache states the cost of the runs behind it), summed; the study's decks and the final sweep's are counted apart. The check round alone runs (n1 - 1) n2 + n1 (n2 - 1) + (n1 - 1)(n2 - 1) midpoints on an n1 x n2 grid: 120 on 7 x 7, 2.45 times its 49 points.

| cell | arc-states | final grid points | study points | study / grid | study decks | study CPU s | CPU s a point | sweep CPU s |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| sg13g2_and2_1 | 2 | 198 | 878 | 4.43 | 23 | 141.3 | 0.161 | 31.8 |
| sg13g2_and2_2 | 2 | 234 | 1070 | 4.57 | 28 | 173.5 | 0.162 | 34.3 |
| sg13g2_and3_1 | 3 | 270 | 1173 | 4.34 | 30 | 250.2 | 0.213 | 56.5 |
| sg13g2_and3_2 | 3 | 365 | 1668 | 4.57 | 43 | 335.5 | 0.201 | 89.0 |
| sg13g2_and4_1 | 4 | 388 | 1714 | 4.42 | 43 | 460.2 | 0.268 | 110.3 |
| sg13g2_and4_2 | 4 | 468 | 2122 | 4.53 | 56 | 546.7 | 0.258 | 131.7 |
| sg13g2_or2_1 | 2 | 199 | 884 | 4.44 | 23 | 143.4 | 0.162 | 30.9 |
| sg13g2_or2_2 | 2 | 234 | 1070 | 4.57 | 28 | 174.5 | 0.163 | 36.6 |
| sg13g2_or3_1 | 3 | 289 | 1275 | 4.41 | 33 | 277.8 | 0.218 | 61.5 |
| sg13g2_or3_2 | 3 | 316 | 1422 | 4.50 | 38 | 306.2 | 0.215 | 76.7 |
| sg13g2_or4_1 | 4 | 429 | 1927 | 4.49 | 50 | 509.1 | 0.264 | 126.4 |
| sg13g2_or4_2 | 4 | 406 | 1813 | 4.47 | 48 | 469.6 | 0.259 | 113.8 |
| sg13g2_xor2_1 | 4 | 528 | 2500 | 4.73 | 66 | 583.3 | 0.233 | 124.7 |
| sg13g2_mux2_2 | 6 | 648 | 2922 | 4.51 | 74 | 899.0 | 0.308 | 196.3 |
| all | | 4972 | 22438 | 4.51 | | 5270.2 | 0.235 | 1220.4 |

This run ran 597 of the 597 decks (study and final sweep) and read the other 0 from the cache, where an earlier run of the same deck text left them with their CPU seconds.

### Second simulation

Every grid point was run twice: in the loop (its own deck and window) and in the final sweep (a chain deck). The two must agree within 0.25% at every grid point (an arc past it fails its check). Greatest differences:
- 0.000%, 0.000 ps: rise_delay of sg13g2_and2_1 A X state B=1 at slew 0.0186 ns, load 1 fF
- 0.000%, 0.000 ps: rise_delay of sg13g2_and2_1 A X state B=1 at slew 0.0186 ns, load 1 fF

### Left out

None: every arc's check round passed.
## Run: midpoints 2026-12-24 14:45 UTC

Cells: sg13g2_dlygate4sd1_1 sg13g2_dlygate4sd2_1 sg13g2_dlygate4sd3_1 sg13g2_nand2b_1 sg13g2_nand2b_2 sg13g2_nand3_1 sg13g2_nand3b_1 sg13g2_nand4_1 sg13g2_nor2_2 sg13g2_nor2b_1 sg13g2_nor2b_2 sg13g2_nor3_2 sg13g2_nor4_1 sg13g2_nor4_2

Command: `alvos midpoints -corner fast_1p65V_m40C -cells {sg13g2_dlygate4sd1_1 sg13g2_dlygate4sd2_1 sg13g2_dlygate4sd3_1 sg13g2_nand2b_1 sg13g2_nand2b_2 sg13g2_nand3_1 sg13g2_nand3b_1 sg13g2_nand4_1 sg13g2_nor2_2 sg13g2_nor2b_1 sg13g2_nor2b_2 sg13g2_nor3_2 sg13g2_nor4_1 sg13g2_nor4_2} -jobs 2 -rounds 6 -ratio 1.2`, run in 125 min 05 s wall on this machine (decks found in the cache are not run again) with ngspice-45. Its lines in grids/fast_1p65V_m40C.tsv name this run.

Limits: at most 6 insertion rounds; an interval whose ends lie within a ratio of 1.2 is not split.

### Arcs

| cell | arc | index_1 (ns) count, added | index_2 (pF) count, added | rounds | check |
|---|---|---|---|---:|---|
| sg13g2_dlygate4sd1_1 | A->X | 9: 0.042388, 1.7796 | 7:  | 1 | pass |
| sg13g2_dlygate4sd2_1 | A->X | 8: 0.042388 | 8: 0.00483736 | 1 | pass |
| sg13g2_dlygate4sd3_1 | A->X | 7:  | 7:  | 0 | pass |
| sg13g2_nand2b_1 | A_N->Y | 10: 0.042388, 0.89963, 1.7796 | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_nand2b_1 | B->Y | 12: 0.042388, 0.06399, 0.45943, 0.89963, 1.7796 | 11: 0.0021994, 0.00483736, 0.00717398, 0.0106393 | 3 | pass |
| sg13g2_nand2b_2 | A_N->Y | 8: 0.042388 | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_nand2b_2 | B->Y | 12: 0.042388, 0.06399, 0.45943, 0.89963, 1.7796 | 17: 0.00261554, 0.00423002, 0.00684105, 0.0110638, 0.0178931, 0.0227549, 0.0289378, 0.0604185, 0.100542, 0.167313 | 4 | pass |
| sg13g2_nand3_1 | A->Y | 13: 0.042388, 0.06399, 0.45943, 0.89963, 1.7796, 2.1124 | 18: 0.0021994, 0.00326179, 0.00483736, 0.00717398, 0.00873647, 0.0106393, 0.0157784, 0.0302093, 0.0502713, 0.0836564, 0.139427 | 4 | pass |
| sg13g2_nand3_1 | B->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 12: 0.0021994, 0.00483736, 0.00717398, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_nand3_1 | C->Y | 11: 0.042388, 0.06399, 0.89963, 1.7796 | 12: 0.0021994, 0.00483736, 0.00717398, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_nand3b_1 | A_N->Y | 10: 0.042388, 0.89963, 1.7796 | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_nand3b_1 | B->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 12: 0.0021994, 0.00483736, 0.00717398, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_nand3b_1 | C->Y | 11: 0.042388, 0.06399, 0.89963, 1.7796 | 12: 0.0021994, 0.00483736, 0.00717398, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_nand4_1 | A->Y | 14: 0.042388, 0.06399, 0.45943, 0.89963, 1.4992, 1.7796, 2.1124 | 15: 0.0021994, 0.00326179, 0.00483736, 0.00717398, 0.00873647, 0.0106393, 0.0157784, 0.0302093 | 4 | pass |
| sg13g2_nand4_1 | B->Y | 11: 0.042388, 0.45943, 0.89963, 1.7796 | 13: 0.0021994, 0.00326179, 0.00483736, 0.00717398, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_nand4_1 | C->Y | 12: 0.042388, 0.06399, 0.45943, 0.89963, 1.7796 | 10: 0.0021994, 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_nand4_1 | D->Y | 10: 0.042388, 0.06399, 1.7796 | 11: 0.0021994, 0.00483736, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_nor2_2 | A->Y | 12: 0.042388, 0.06399, 0.45943, 0.89963, 1.7796 | 11: 0.0021994, 0.00483736, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_nor2_2 | B->Y | 16: 0.028079, 0.042388, 0.06399, 0.45943, 0.89963, 1.0659, 1.4992, 1.7796, 2.1124 | 17: 0.0021994, 0.00483736, 0.00717398, 0.00873647, 0.0106393, 0.0157784, 0.0302093, 0.0502713, 0.0836564, 0.139427 | 4 | pass |
| sg13g2_nor2b_1 | A->Y | 13: 0.042388, 0.06399, 0.45943, 0.89963, 1.7796, 2.1124 | 18: 0.0021994, 0.00326179, 0.00483736, 0.00717398, 0.0106393, 0.0157784, 0.0302093, 0.0502713, 0.0836564, 0.139427, 0.232379 | 3 | pass |
| sg13g2_nor2b_1 | B_N->Y | 9: 0.042388, 1.7796 | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_nor2b_2 | A->Y | 14: 0.028079, 0.042388, 0.06399, 0.45943, 0.89963, 1.7796, 2.1124 | 20: 0.00261554, 0.00423002, 0.00684105, 0.00869988, 0.0110638, 0.0178931, 0.0227549, 0.0289378, 0.0604185, 0.100542, 0.167313, 0.278855, 0.464758 | 4 | pass |
| sg13g2_nor2b_2 | B_N->Y | 11: 0.042388, 0.45943, 0.89963, 1.7796 | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_nor3_2 | A->Y | 14: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796 | 12: 0.00261554, 0.00684105, 0.0110638, 0.0178931, 0.0289378 | 3 | pass |
| sg13g2_nor3_2 | B->Y | 16: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.0659, 1.4992, 1.7796, 2.1124 | 16: 0.00261554, 0.00684105, 0.0110638, 0.0178931, 0.0227549, 0.0289378, 0.0604185, 0.100542, 0.167313 | 4 | pass |
| sg13g2_nor3_2 | C->Y | 14: 0.042388, 0.06399, 0.45943, 0.89963, 1.4992, 1.7796, 2.1124 | 19: 0.00261554, 0.00684105, 0.0110638, 0.01407, 0.0178931, 0.0227549, 0.0289378, 0.0368007, 0.0604185, 0.100542, 0.167313, 0.278855 | 4 | pass |
| sg13g2_nor4_1 | A->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 11: 0.0021994, 0.00483736, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_nor4_1 | B->Y | 15: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.4992, 1.7796, 2.1124 | 10: 0.0021994, 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_nor4_1 | C->Y | 17: 0.042388, 0.06399, 0.23941, 0.45943, 0.75926, 0.89963, 1.0659, 1.4992, 1.7796, 2.1124 | 12: 0.0021994, 0.00483736, 0.00717398, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_nor4_1 | D->Y | 15: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.4992, 1.7796, 2.1124 | 19: 0.0021994, 0.00326179, 0.00483736, 0.00589093, 0.00717398, 0.00873647, 0.0106393, 0.0129565, 0.0157784, 0.019215, 0.0302093, 0.0502713 | 4 | pass |
| sg13g2_nor4_2 | A->Y | 15: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796, 2.1124 | 13: 0.00261554, 0.00684105, 0.0110638, 0.0178931, 0.0289378, 0.100542 | 3 | pass |
| sg13g2_nor4_2 | B->Y | 14: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796, 2.1124 | 15: 0.00261554, 0.00684105, 0.0110638, 0.01407, 0.0178931, 0.0227549, 0.0289378, 0.0604185 | 4 | pass |
| sg13g2_nor4_2 | C->Y | 16: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.0659, 1.4992, 1.7796, 2.1124 | 15: 0.00261554, 0.00684105, 0.0110638, 0.0178931, 0.0227549, 0.0289378, 0.0604185, 0.100542 | 4 | pass |
| sg13g2_nor4_2 | D->Y | 16: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.0659, 1.4992, 1.7796, 2.1124 | 18: 0.00261554, 0.00684105, 0.0110638, 0.01407, 0.0178931, 0.0227549, 0.0289378, 0.0368007, 0.0604185, 0.100542, 0.167313 | 4 | pass |

### Tables

Worst midpoint error of each table on the kit's grid (first round) and in the check round; the worst is the point furthest past the bar (the smaller of its two ratios to 5% and 2 ps). Errors are table minus ngspice.

| cell | arc | group | table | kit grid | check round |
|---|---|---|---|---|---|
| sg13g2_dlygate4sd1_1 | A->X | default | cell_rise | -3.59% 2.79 ps at 0.0576 ns, 12.2 fF | -2.38% 2.45 ps at 0.9519 ns, 12.2 fF |
| sg13g2_dlygate4sd1_1 | A->X | default | rise_transition | +3.26% 0.96 ps at 2.5074 ns, 12.2 fF | +3.26% 0.96 ps at 2.5074 ns, 12.2 fF |
| sg13g2_dlygate4sd1_1 | A->X | default | cell_fall | -3.10% 2.70 ps at 0.0576 ns, 12.2 fF | -1.93% 1.74 ps at 0.069494 ns, 12.2 fF |
| sg13g2_dlygate4sd1_1 | A->X | default | fall_transition | +3.06% 0.73 ps at 2.5074 ns, 12.2 fF | +3.06% 0.73 ps at 2.5074 ns, 12.2 fF |
| sg13g2_dlygate4sd2_1 | A->X | default | cell_rise | -2.72% 2.95 ps at 0.0576 ns, 12.2 fF | -1.98% 2.74 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_dlygate4sd2_1 | A->X | default | rise_transition | +3.07% 0.92 ps at 2.5074 ns, 12.2 fF | +1.64% 0.55 ps at 2.5074 ns, 14.119 fF |
| sg13g2_dlygate4sd2_1 | A->X | default | cell_fall | -2.43% 2.93 ps at 0.0576 ns, 12.2 fF | -1.15% 1.46 ps at 0.069494 ns, 14.119 fF |
| sg13g2_dlygate4sd2_1 | A->X | default | fall_transition | -0.52% 0.14 ps at 0.6408 ns, 12.2 fF | +0.49% 0.15 ps at 1.8852 ns, 14.119 fF |
| sg13g2_dlygate4sd3_1 | A->X | default | cell_rise | -1.89% 5.97 ps at 1.8852 ns, 12.2 fF | -1.89% 5.97 ps at 1.8852 ns, 12.2 fF |
| sg13g2_dlygate4sd3_1 | A->X | default | rise_transition | +0.16% 0.11 ps at 0.4851 ns, 31.2 fF | +0.16% 0.11 ps at 0.4851 ns, 31.2 fF |
| sg13g2_dlygate4sd3_1 | A->X | default | cell_fall | -1.52% 4.15 ps at 0.2517 ns, 12.2 fF | -1.52% 4.15 ps at 0.2517 ns, 12.2 fF |
| sg13g2_dlygate4sd3_1 | A->X | default | fall_transition | -2.60% 0.91 ps at 0.2517 ns, 12.2 fF | -2.60% 0.91 ps at 0.2517 ns, 12.2 fF |
| sg13g2_nand2b_1 | A_N->Y | default | cell_rise | -4.77% 2.47 ps at 0.0576 ns, 12.2 fF | -1.76% 0.72 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_nand2b_1 | A_N->Y | default | rise_transition | +4.27% 1.37 ps at 0.174 ns, 12.2 fF | +1.00% 0.42 ps at 0.2517 ns, 17.02 fF |
| sg13g2_nand2b_1 | A_N->Y | default | cell_fall | -4.35% 1.78 ps at 0.0576 ns, 1 fF | -1.49% 0.71 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_nand2b_1 | A_N->Y | default | fall_transition | +3.06% 1.38 ps at 0.2517 ns, 12.2 fF | +0.72% 0.44 ps at 0.4851 ns, 17.02 fF |
| sg13g2_nand2b_1 | B->Y | default | cell_rise | -9.48% 14.70 ps at 1.8852 ns, 12.2 fF | -2.43% 2.18 ps at 0.2517 ns, 17.02 fF |
| sg13g2_nand2b_1 | B->Y | default | rise_transition | -6.90% 7.58 ps at 0.4851 ns, 12.2 fF | -1.86% 1.61 ps at 0.2517 ns, 17.02 fF |
| sg13g2_nand2b_1 | B->Y | default | cell_fall | -9.94% 17.28 ps at 1.8852 ns, 12.2 fF | -1.89% 1.80 ps at 0.2517 ns, 17.02 fF |
| sg13g2_nand2b_1 | B->Y | default | fall_transition | -5.56% 8.57 ps at 0.9519 ns, 12.2 fF | -1.17% 0.50 ps at 0.2517 ns, 1.5997 fF |
| sg13g2_nand2b_2 | A_N->Y | default | cell_rise | -4.62% 2.79 ps at 0.0576 ns, 23.9 fF | -1.93% 3.63 ps at 1.8852 ns, 32.347 fF |
| sg13g2_nand2b_2 | A_N->Y | default | rise_transition | -5.05% 3.67 ps at 1.8852 ns, 23.9 fF | -1.50% 1.19 ps at 1.8852 ns, 32.347 fF |
| sg13g2_nand2b_2 | A_N->Y | default | cell_fall | -3.97% 2.98 ps at 0.0576 ns, 23.9 fF | -1.76% 0.98 ps at 0.069494 ns, 3.9205 fF |
| sg13g2_nand2b_2 | A_N->Y | default | fall_transition | +4.34% 1.94 ps at 0.3294 ns, 23.9 fF | +1.07% 0.62 ps at 0.4851 ns, 32.347 fF |
| sg13g2_nand2b_2 | B->Y | default | cell_rise | -23.56% 22.32 ps at 2.5074 ns, 23.9 fF | -2.09% 1.17 ps at 2.1435 ns, 14.478 fF |
| sg13g2_nand2b_2 | B->Y | default | rise_transition | -9.46% 6.83 ps at 0.2517 ns, 23.9 fF | +1.53% 0.62 ps at 0.030494 ns, 37.869 fF |
| sg13g2_nand2b_2 | B->Y | default | cell_fall | -10.76% 12.93 ps at 0.4851 ns, 23.9 fF | -1.50% 1.71 ps at 0.2517 ns, 37.869 fF |
| sg13g2_nand2b_2 | B->Y | default | fall_transition | -8.66% 9.72 ps at 0.4851 ns, 23.9 fF | +1.65% 0.58 ps at 0.030494 ns, 20.324 fF |
| sg13g2_nand3_1 | A->Y | default | cell_rise | -27.67% 18.87 ps at 2.5074 ns, 12.2 fF | -1.98% 0.81 ps at 1.5213 ns, 6.0057 fF |
| sg13g2_nand3_1 | A->Y | default | rise_transition | -7.05% 8.05 ps at 0.4851 ns, 12.2 fF | +1.89% 0.62 ps at 0.030494 ns, 13.209 fF |
| sg13g2_nand3_1 | A->Y | default | cell_fall | -6.88% 10.47 ps at 0.4851 ns, 12.2 fF | -1.19% 1.69 ps at 0.2517 ns, 19.589 fF |
| sg13g2_nand3_1 | A->Y | default | fall_transition | -5.95% 11.27 ps at 0.9519 ns, 12.2 fF | +1.64% 0.63 ps at 0.030494 ns, 6.0057 fF |
| sg13g2_nand3_1 | B->Y | default | cell_rise | -13.01% 15.61 ps at 1.8852 ns, 12.2 fF | -2.02% 0.94 ps at 2.1435 ns, 3.5184 fF |
| sg13g2_nand3_1 | B->Y | default | rise_transition | -6.48% 11.50 ps at 0.9519 ns, 12.2 fF | +1.68% 0.59 ps at 0.030494 ns, 13.209 fF |
| sg13g2_nand3_1 | B->Y | default | cell_fall | -7.05% 13.35 ps at 0.9519 ns, 12.2 fF | -0.85% 4.48 ps at 2.1435 ns, 51.9 fF |
| sg13g2_nand3_1 | B->Y | default | fall_transition | -4.69% 8.37 ps at 0.9519 ns, 12.2 fF | +2.14% 0.62 ps at 0.030494 ns, 3.5184 fF |
| sg13g2_nand3_1 | C->Y | default | cell_rise | -7.92% 12.58 ps at 1.8852 ns, 12.2 fF | -2.24% 6.24 ps at 0.4851 ns, 86.4 fF |
| sg13g2_nand3_1 | C->Y | default | rise_transition | -5.71% 10.30 ps at 0.9519 ns, 12.2 fF | +1.46% 7.27 ps at 0.4851 ns, 240 fF |
| sg13g2_nand3_1 | C->Y | default | cell_fall | -8.01% 15.79 ps at 1.8852 ns, 12.2 fF | -1.22% 0.92 ps at 0.4851 ns, 3.5184 fF |
| sg13g2_nand3_1 | C->Y | default | fall_transition | -3.56% 6.00 ps at 0.9519 ns, 12.2 fF | -1.18% 0.89 ps at 0.4851 ns, 1.5997 fF |
| sg13g2_nand3b_1 | A_N->Y | default | cell_rise | -4.44% 2.36 ps at 0.0576 ns, 12.2 fF | -1.61% 1.26 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_nand3b_1 | A_N->Y | default | rise_transition | +4.15% 1.38 ps at 0.174 ns, 12.2 fF | +0.93% 0.40 ps at 0.2517 ns, 17.02 fF |
| sg13g2_nand3b_1 | A_N->Y | default | cell_fall | -3.59% 1.69 ps at 0.0576 ns, 1 fF | -1.27% 1.18 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_nand3b_1 | A_N->Y | default | fall_transition | +2.24% 1.54 ps at 0.4851 ns, 12.2 fF | +0.48% 0.44 ps at 0.89963 ns, 17.02 fF |
| sg13g2_nand3b_1 | B->Y | default | cell_rise | -13.01% 15.62 ps at 1.8852 ns, 12.2 fF | -1.97% 0.91 ps at 2.1435 ns, 3.5184 fF |
| sg13g2_nand3b_1 | B->Y | default | rise_transition | -6.42% 11.40 ps at 0.9519 ns, 12.2 fF | +1.68% 0.59 ps at 0.030494 ns, 13.209 fF |
| sg13g2_nand3b_1 | B->Y | default | cell_fall | -7.07% 13.40 ps at 0.9519 ns, 12.2 fF | -0.85% 4.48 ps at 2.1435 ns, 51.9 fF |
| sg13g2_nand3b_1 | B->Y | default | fall_transition | -4.72% 8.43 ps at 0.9519 ns, 12.2 fF | +2.02% 0.60 ps at 0.030494 ns, 3.5184 fF |
| sg13g2_nand3b_1 | C->Y | default | cell_rise | -7.90% 12.55 ps at 1.8852 ns, 12.2 fF | -2.24% 6.24 ps at 0.4851 ns, 86.4 fF |
| sg13g2_nand3b_1 | C->Y | default | rise_transition | -5.62% 10.15 ps at 0.9519 ns, 12.2 fF | +1.46% 7.28 ps at 0.4851 ns, 240 fF |
| sg13g2_nand3b_1 | C->Y | default | cell_fall | -8.01% 15.81 ps at 1.8852 ns, 12.2 fF | -1.21% 0.91 ps at 0.4851 ns, 3.5184 fF |
| sg13g2_nand3b_1 | C->Y | default | fall_transition | -3.60% 6.07 ps at 0.9519 ns, 12.2 fF | -1.18% 0.89 ps at 0.4851 ns, 1.5997 fF |
| sg13g2_nand4_1 | A->Y | default | cell_rise | -50.44% 18.53 ps at 2.5074 ns, 12.2 fF | -2.23% 3.53 ps at 0.2517 ns, 51.9 fF |
| sg13g2_nand4_1 | A->Y | default | rise_transition | -6.47% 11.90 ps at 0.9519 ns, 12.2 fF | +1.79% 0.61 ps at 0.030494 ns, 13.209 fF |
| sg13g2_nand4_1 | A->Y | default | cell_fall | -5.52% 13.95 ps at 0.9519 ns, 12.2 fF | -1.07% 1.78 ps at 0.2517 ns, 19.589 fF |
| sg13g2_nand4_1 | A->Y | default | fall_transition | -5.10% 15.77 ps at 1.8852 ns, 12.2 fF | +1.75% 0.67 ps at 0.030494 ns, 2.7306 fF |
| sg13g2_nand4_1 | B->Y | default | cell_rise | -18.35% 14.56 ps at 2.5074 ns, 12.2 fF | -2.48% 1.10 ps at 0.069494 ns, 8.9066 fF |
| sg13g2_nand4_1 | B->Y | default | rise_transition | -6.01% 11.25 ps at 0.9519 ns, 12.2 fF | +1.93% 1.04 ps at 0.069494 ns, 19.589 fF |
| sg13g2_nand4_1 | B->Y | default | cell_fall | -5.58% 13.15 ps at 0.9519 ns, 12.2 fF | -0.94% 0.53 ps at 0.069494 ns, 3.2618 fF |
| sg13g2_nand4_1 | B->Y | default | fall_transition | -4.20% 12.45 ps at 1.8852 ns, 12.2 fF | +2.05% 0.61 ps at 0.030494 ns, 1 fF |
| sg13g2_nand4_1 | C->Y | default | cell_rise | -10.61% 13.39 ps at 1.8852 ns, 12.2 fF | -2.48% 2.37 ps at 0.2517 ns, 17.02 fF |
| sg13g2_nand4_1 | C->Y | default | rise_transition | -5.35% 10.22 ps at 0.9519 ns, 12.2 fF | +2.11% 0.61 ps at 0.030494 ns, 7.7383 fF |
| sg13g2_nand4_1 | C->Y | default | cell_fall | -5.76% 11.84 ps at 0.9519 ns, 12.2 fF | -1.11% 3.24 ps at 1.5213 ns, 17.02 fF |
| sg13g2_nand4_1 | C->Y | default | fall_transition | -3.33% 9.66 ps at 1.8852 ns, 12.2 fF | -0.74% 2.54 ps at 2.1435 ns, 17.02 fF |
| sg13g2_nand4_1 | D->Y | default | cell_rise | -7.04% 11.26 ps at 1.8852 ns, 12.2 fF | -2.34% 11.46 ps at 0.9519 ns, 144 fF |
| sg13g2_nand4_1 | D->Y | default | rise_transition | +5.37% 2.31 ps at 0.0576 ns, 12.2 fF | +1.94% 0.60 ps at 0.030494 ns, 7.7383 fF |
| sg13g2_nand4_1 | D->Y | default | cell_fall | -6.56% 14.48 ps at 1.8852 ns, 12.2 fF | -1.53% 2.18 ps at 0.9519 ns, 7.7383 fF |
| sg13g2_nand4_1 | D->Y | default | fall_transition | +3.35% 1.04 ps at 0.0576 ns, 1 fF | -1.35% 1.10 ps at 0.4851 ns, 1 fF |
| sg13g2_nor2_2 | A->Y | default | cell_rise | -7.19% 7.66 ps at 0.9519 ns, 12.2 fF | -1.45% 0.77 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_nor2_2 | A->Y | default | rise_transition | -3.00% 2.62 ps at 0.4851 ns, 12.2 fF | +1.20% 0.46 ps at 0.030494 ns, 15.778 fF |
| sg13g2_nor2_2 | A->Y | default | cell_fall | -8.43% 7.41 ps at 1.8852 ns, 12.2 fF | -2.05% 2.73 ps at 0.2517 ns, 86.4 fF |
| sg13g2_nor2_2 | A->Y | default | fall_transition | +6.02% 2.38 ps at 0.0576 ns, 39 fF | +1.56% 3.19 ps at 0.2517 ns, 240 fF |
| sg13g2_nor2_2 | B->Y | default | cell_rise | -7.58% 3.17 ps at 0.0576 ns, 12.2 fF | -1.22% 1.94 ps at 0.2517 ns, 57.536 fF |
| sg13g2_nor2_2 | B->Y | default | rise_transition | -6.25% 2.84 ps at 0.0966 ns, 12.2 fF | -1.85% 0.51 ps at 0.053189 ns, 6.0057 fF |
| sg13g2_nor2_2 | B->Y | default | cell_fall | -37.26% 11.22 ps at 1.8852 ns, 12.2 fF | -2.00% 0.90 ps at 0.2517 ns, 13.209 fF |
| sg13g2_nor2_2 | B->Y | default | fall_transition | -7.02% 3.72 ps at 0.2517 ns, 12.2 fF | +1.60% 3.24 ps at 0.2517 ns, 240 fF |
| sg13g2_nor2b_1 | A->Y | default | cell_rise | -8.37% 6.83 ps at 0.1353 ns, 12.2 fF | -2.46% 0.57 ps at 0.030494 ns, 1.5997 fF |
| sg13g2_nor2b_1 | A->Y | default | rise_transition | -6.56% 6.17 ps at 0.2517 ns, 12.2 fF | +1.70% 0.64 ps at 0.030494 ns, 7.174 fF |
| sg13g2_nor2b_1 | A->Y | default | cell_fall | -25.43% 19.32 ps at 2.5074 ns, 12.2 fF | -1.93% 0.87 ps at 0.2517 ns, 6.0057 fF |
| sg13g2_nor2b_1 | A->Y | default | fall_transition | -8.39% 8.52 ps at 0.4851 ns, 12.2 fF | +1.67% 0.57 ps at 0.030494 ns, 19.589 fF |
| sg13g2_nor2b_1 | B_N->Y | default | cell_rise | -3.71% 1.67 ps at 0.0576 ns, 1 fF | -1.50% 1.62 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_nor2b_1 | B_N->Y | default | rise_transition | +3.33% 2.05 ps at 0.6408 ns, 12.2 fF | +0.63% 0.52 ps at 0.9519 ns, 17.02 fF |
| sg13g2_nor2b_1 | B_N->Y | default | cell_fall | -5.12% 2.76 ps at 0.0576 ns, 12.2 fF | -1.61% 0.72 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_nor2b_1 | B_N->Y | default | fall_transition | -3.81% 2.36 ps at 1.8852 ns, 12.2 fF | -1.48% 0.50 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_nor2b_2 | A->Y | default | cell_rise | -10.35% 8.10 ps at 0.1353 ns, 23.9 fF | -1.46% 1.85 ps at 0.2517 ns, 37.869 fF |
| sg13g2_nor2b_2 | A->Y | default | rise_transition | -7.97% 7.25 ps at 0.2517 ns, 23.9 fF | -1.87% 0.50 ps at 0.053189 ns, 5.5355 fF |
| sg13g2_nor2b_2 | A->Y | default | cell_fall | -29.43% 23.12 ps at 2.5074 ns, 23.9 fF | -2.15% 1.05 ps at 0.2517 ns, 14.478 fF |
| sg13g2_nor2b_2 | A->Y | default | fall_transition | -10.36% 10.40 ps at 0.4851 ns, 23.9 fF | -1.23% 0.69 ps at 0.2517 ns, 14.478 fF |
| sg13g2_nor2b_2 | B_N->Y | default | cell_rise | -4.04% 1.86 ps at 0.0576 ns, 1 fF | -1.55% 0.82 ps at 0.069494 ns, 3.9205 fF |
| sg13g2_nor2b_2 | B_N->Y | default | rise_transition | +4.07% 2.37 ps at 0.4851 ns, 23.9 fF | +0.98% 0.74 ps at 0.77021 ns, 32.347 fF |
| sg13g2_nor2b_2 | B_N->Y | default | cell_fall | -5.39% 3.20 ps at 0.0576 ns, 23.9 fF | -1.84% 0.89 ps at 0.069494 ns, 3.9205 fF |
| sg13g2_nor2b_2 | B_N->Y | default | fall_transition | -5.01% 3.31 ps at 1.8852 ns, 23.9 fF | -1.06% 0.47 ps at 1.5213 ns, 3.9205 fF |
| sg13g2_nor3_2 | A->Y | default | cell_rise | -8.53% 18.87 ps at 1.8852 ns, 23.9 fF | -0.81% 3.00 ps at 2.1435 ns, 62.4 fF |
| sg13g2_nor3_2 | A->Y | default | rise_transition | +2.38% 2.02 ps at 0.0576 ns, 23.9 fF | +2.35% 0.52 ps at 0.030494 ns, 1.8078 fF |
| sg13g2_nor3_2 | A->Y | default | cell_fall | -10.98% 13.75 ps at 1.8852 ns, 23.9 fF | -1.29% 7.91 ps at 2.1435 ns, 288 fF |
| sg13g2_nor3_2 | A->Y | default | fall_transition | -6.40% 11.43 ps at 0.9519 ns, 23.9 fF | +1.99% 0.54 ps at 0.030494 ns, 23.415 fF |
| sg13g2_nor3_2 | B->Y | default | cell_rise | -7.72% 16.25 ps at 0.9519 ns, 23.9 fF | -1.34% 0.40 ps at 0.030494 ns, 1 fF |
| sg13g2_nor3_2 | B->Y | default | rise_transition | -4.27% 11.66 ps at 1.8852 ns, 23.9 fF | +2.48% 0.75 ps at 0.030494 ns, 4.7283 fF |
| sg13g2_nor3_2 | B->Y | default | cell_fall | -23.21% 16.94 ps at 2.5074 ns, 23.9 fF | -1.74% 1.20 ps at 0.1353 ns, 37.869 fF |
| sg13g2_nor3_2 | B->Y | default | fall_transition | -7.98% 13.54 ps at 0.9519 ns, 23.9 fF | +1.53% 0.54 ps at 0.030494 ns, 37.869 fF |
| sg13g2_nor3_2 | C->Y | default | cell_rise | -7.94% 10.04 ps at 0.2517 ns, 23.9 fF | -2.49% 0.63 ps at 0.030494 ns, 1.8078 fF |
| sg13g2_nor3_2 | C->Y | default | rise_transition | -6.24% 17.87 ps at 1.8852 ns, 23.9 fF | -3.06% 0.82 ps at 0.053189 ns, 1 fF |
| sg13g2_nor3_2 | C->Y | default | cell_fall | -112.98% 24.08 ps at 2.5074 ns, 23.9 fF | -2.48% 0.89 ps at 0.2517 ns, 8.9524 fF |
| sg13g2_nor3_2 | C->Y | default | fall_transition | -9.69% 9.99 ps at 0.4851 ns, 23.9 fF | -1.45% 0.65 ps at 0.2517 ns, 4.7283 fF |
| sg13g2_nor4_1 | A->Y | default | cell_rise | -5.68% 15.16 ps at 1.8852 ns, 12.2 fF | -0.77% 1.59 ps at 1.5213 ns, 7.7383 fF |
| sg13g2_nor4_1 | A->Y | default | rise_transition | +3.43% 1.51 ps at 0.0576 ns, 1 fF | -0.70% 0.42 ps at 0.1353 ns, 2.1994 fF |
| sg13g2_nor4_1 | A->Y | default | cell_fall | -8.92% 11.36 ps at 1.8852 ns, 12.2 fF | -1.92% 1.06 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_nor4_1 | A->Y | default | fall_transition | +5.15% 2.64 ps at 0.0576 ns, 23.4 fF | +1.40% 1.42 ps at 0.1353 ns, 51.9 fF |
| sg13g2_nor4_1 | B->Y | default | cell_rise | -5.12% 17.31 ps at 1.8852 ns, 12.2 fF | -0.89% 2.56 ps at 1.0813 ns, 17.02 fF |
| sg13g2_nor4_1 | B->Y | default | rise_transition | +4.29% 1.93 ps at 0.0576 ns, 1 fF | -1.30% 0.83 ps at 0.1353 ns, 2.1994 fF |
| sg13g2_nor4_1 | B->Y | default | cell_fall | -14.00% 11.65 ps at 2.5074 ns, 12.2 fF | -2.32% 1.65 ps at 0.1353 ns, 17.02 fF |
| sg13g2_nor4_1 | B->Y | default | fall_transition | +5.25% 2.59 ps at 0.0576 ns, 23.4 fF | +1.41% 1.41 ps at 0.1353 ns, 51.9 fF |
| sg13g2_nor4_1 | C->Y | default | cell_rise | -4.94% 13.49 ps at 0.9519 ns, 12.2 fF | -0.52% 0.59 ps at 0.1353 ns, 8.9066 fF |
| sg13g2_nor4_1 | C->Y | default | rise_transition | +4.06% 1.89 ps at 0.0576 ns, 1 fF | -1.98% 1.34 ps at 0.1353 ns, 2.1994 fF |
| sg13g2_nor4_1 | C->Y | default | cell_fall | -35.94% 14.76 ps at 2.5074 ns, 12.2 fF | -1.82% 0.72 ps at 0.1353 ns, 3.5184 fF |
| sg13g2_nor4_1 | C->Y | default | fall_transition | -6.03% 10.78 ps at 0.9519 ns, 12.2 fF | +1.44% 1.41 ps at 0.1353 ns, 51.9 fF |
| sg13g2_nor4_1 | D->Y | default | cell_rise | -5.08% 14.78 ps at 0.9519 ns, 12.2 fF | -0.96% 0.41 ps at 0.053189 ns, 1 fF |
| sg13g2_nor4_1 | D->Y | default | rise_transition | -4.40% 7.18 ps at 0.3294 ns, 12.2 fF | -2.50% 1.77 ps at 0.1353 ns, 2.7306 fF |
| sg13g2_nor4_1 | D->Y | default | cell_fall | -64.06% 21.03 ps at 1.8852 ns, 12.2 fF | -1.68% 0.66 ps at 1.0813 ns, 7.9552 fF |
| sg13g2_nor4_1 | D->Y | default | fall_transition | -7.13% 12.27 ps at 0.9519 ns, 12.2 fF | +1.89% 0.53 ps at 0.030494 ns, 14.367 fF |
| sg13g2_nor4_2 | A->Y | default | cell_rise | -6.95% 17.74 ps at 1.8852 ns, 23.9 fF | -0.60% 2.18 ps at 1.5213 ns, 62.4 fF |
| sg13g2_nor4_2 | A->Y | default | rise_transition | +4.05% 1.36 ps at 0.0576 ns, 1 fF | +0.64% 0.30 ps at 0.053189 ns, 4.7283 fF |
| sg13g2_nor4_2 | A->Y | default | cell_fall | -10.92% 12.85 ps at 1.8852 ns, 23.9 fF | -1.32% 5.24 ps at 1.5213 ns, 172.8 fF |
| sg13g2_nor4_2 | A->Y | default | fall_transition | +5.33% 2.64 ps at 0.0576 ns, 46.8 fF | +1.84% 0.54 ps at 0.030494 ns, 23.415 fF |
| sg13g2_nor4_2 | B->Y | default | cell_rise | -6.22% 20.30 ps at 1.8852 ns, 23.9 fF | -0.55% 1.90 ps at 1.5213 ns, 37.869 fF |
| sg13g2_nor4_2 | B->Y | default | rise_transition | +4.47% 1.57 ps at 0.0576 ns, 1 fF | -1.10% 0.72 ps at 0.1353 ns, 6.8411 fF |
| sg13g2_nor4_2 | B->Y | default | cell_fall | -19.34% 13.90 ps at 2.5074 ns, 23.9 fF | -3.03% 0.69 ps at 1.5213 ns, 4.7283 fF |
| sg13g2_nor4_2 | B->Y | default | fall_transition | -6.25% 11.43 ps at 0.9519 ns, 23.9 fF | +1.43% 1.41 ps at 0.1353 ns, 103.8 fF |
| sg13g2_nor4_2 | C->Y | default | cell_rise | -6.15% 16.17 ps at 0.9519 ns, 23.9 fF | -0.78% 0.36 ps at 0.053189 ns, 1.8078 fF |
| sg13g2_nor4_2 | C->Y | default | rise_transition | -3.74% 11.34 ps at 1.8852 ns, 23.9 fF | +2.36% 0.76 ps at 0.030494 ns, 1 fF |
| sg13g2_nor4_2 | C->Y | default | cell_fall | -59.94% 17.78 ps at 2.5074 ns, 23.9 fF | -1.78% 1.25 ps at 0.1353 ns, 37.869 fF |
| sg13g2_nor4_2 | C->Y | default | fall_transition | -7.54% 13.18 ps at 0.9519 ns, 23.9 fF | +1.44% 0.52 ps at 0.030494 ns, 37.869 fF |
| sg13g2_nor4_2 | D->Y | default | cell_rise | -6.33% 17.78 ps at 0.9519 ns, 23.9 fF | -0.81% 0.52 ps at 0.1353 ns, 4.7283 fF |
| sg13g2_nor4_2 | D->Y | default | rise_transition | -5.44% 16.92 ps at 1.8852 ns, 23.9 fF | -2.49% 1.01 ps at 0.080295 ns, 1 fF |
| sg13g2_nor4_2 | D->Y | default | cell_fall | -106.61% 24.79 ps at 1.8852 ns, 23.9 fF | -22.78% 0.76 ps at 0.77021 ns, 4.7283 fF |
| sg13g2_nor4_2 | D->Y | default | fall_transition | -8.99% 9.47 ps at 0.4851 ns, 23.9 fF | +1.78% 0.53 ps at 0.030494 ns, 32.869 fF |

### Cost

Points are arc-state points (both output edges, a coarse and a measured transient each). CPU seconds are GNU time's user plus system seconds of each ngspice deck, as the deck's cache entry recorded them when it ran (so a study read back from the cache states the cost of the runs behind it), summed; the study's decks and the final sweep's are counted apart. The check round alone runs (n1 - 1) n2 + n1 (n2 - 1) + (n1 - 1)(n2 - 1) midpoints on an n1 x n2 grid: 120 on 7 x 7, 2.45 times its 49 points.

| cell | arc-states | final grid points | study points | study / grid | study decks | study CPU s | CPU s a point | sweep CPU s |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| sg13g2_dlygate4sd1_1 | 1 | 63 | 247 | 3.92 | 7 | 61.0 | 0.247 | 12.3 |
| sg13g2_dlygate4sd2_1 | 1 | 64 | 250 | 3.91 | 7 | 56.7 | 0.227 | 11.6 |
| sg13g2_dlygate4sd3_1 | 1 | 49 | 169 | 3.45 | 4 | 45.0 | 0.266 | 15.0 |
| sg13g2_nand2b_1 | 2 | 222 | 1007 | 4.54 | 27 | 158.7 | 0.158 | 30.5 |
| sg13g2_nand2b_2 | 2 | 276 | 1301 | 4.71 | 36 | 186.9 | 0.144 | 36.2 |
| sg13g2_nand3_1 | 3 | 522 | 2532 | 4.85 | 66 | 372.9 | 0.147 | 71.4 |
| sg13g2_nand3b_1 | 3 | 378 | 1761 | 4.66 | 46 | 360.0 | 0.204 | 78.4 |
| sg13g2_nand4_1 | 4 | 583 | 2779 | 4.77 | 71 | 572.5 | 0.206 | 103.6 |
| sg13g2_nor2_2 | 2 | 404 | 1985 | 4.91 | 52 | 193.3 | 0.097 | 34.8 |
| sg13g2_nor2b_1 | 2 | 315 | 1490 | 4.73 | 40 | 237.7 | 0.160 | 45.5 |
| sg13g2_nor2b_2 | 2 | 379 | 1850 | 4.88 | 49 | 284.9 | 0.154 | 60.6 |
| sg13g2_nor3_2 | 3 | 690 | 3429 | 4.97 | 90 | 494.8 | 0.144 | 90.9 |
| sg13g2_nor4_1 | 4 | 782 | 3835 | 4.90 | 99 | 755.0 | 0.197 | 155.8 |
| sg13g2_nor4_2 | 4 | 933 | 4657 | 4.99 | 119 | 905.6 | 0.194 | 185.0 |
| all | | 5660 | 27292 | 4.82 | | 4684.9 | 0.172 | 931.7 |

This run ran 726 of the 727 decks (study and final sweep) and read the other 1 from the cache, where an earlier run of the same deck text left them with their CPU seconds.

### Second simulation

Every grid point was run twice: in the loop (its own deck and window) and in the final sweep (a chain deck). The two must agree within 0.25% at every grid point (an arc past it fails its check). Greatest differences:
- 0.000%, 0.000 ps: rise_delay of sg13g2_dlygate4sd1_1 A X state - at slew 0.0186 ns, load 1 fF
- 0.000%, 0.000 ps: rise_delay of sg13g2_dlygate4sd1_1 A X state - at slew 0.0186 ns, load 1 fF

### Left out

None: every arc's check round passed.
## Run: midpoints 2026-12-24 15:16 UTC

Cells: sg13g2_buf_16

Command: `alvos midpoints -corner fast_1p65V_m40C -cells {sg13g2_buf_16} -jobs 2 -rounds 6 -ratio 1.2 -from sg13g2_buf_8`, run in 3 min 20 s wall on this machine (decks found in the cache are not run again) with ngspice-45. Its lines in grids/fast_1p65V_m40C.tsv name this run.

Limits: at most 6 insertion rounds; an interval whose ends lie within a ratio of 1.2 is not split.

Start: each arc starts from the final grid of sg13g2_buf_8's arc of the same pins in grids/fast_1p65V_m40C.tsv, not from the kit's grid. Each of its index values keeps its place between the two kit values around it, on a log scale, carried onto the studied cell's kit grid (its loads scale by the ratio of the two kit load grids interval by interval). The loop and the check round are unchanged from there.

### Arcs

| cell | arc | index_1 (ns) count, added | index_2 (pF) count, added | rounds | check |
|---|---|---|---|---:|---|
| sg13g2_buf_16 | A->X | 11: 0.042388, 0.45943, 0.89963, 1.7796 | 10: 0.0193494, 0.0851142, 0.178513 | 1 | pass |

### Tables

Worst midpoint error of each table on the start grid (first round) and in the check round; the worst is the point furthest past the bar (the smaller of its two ratios to 5% and 2 ps). Errors are table minus ngspice.

| cell | arc | group | table | start grid | check round |
|---|---|---|---|---|---|
| sg13g2_buf_16 | A->X | default | cell_rise | -2.75% 3.67 ps at 0.9519 ns, 229.76 fF | -2.27% 1.01 ps at 0.069494 ns, 52.232 fF |
| sg13g2_buf_16 | A->X | default | rise_transition | +2.56% 0.89 ps at 0.174 ns, 229.76 fF | +1.02% 0.42 ps at 0.2517 ns, 276.46 fF |
| sg13g2_buf_16 | A->X | default | cell_fall | -2.49% 3.50 ps at 0.9519 ns, 229.76 fF | -2.23% 1.05 ps at 0.069494 ns, 52.232 fF |
| sg13g2_buf_16 | A->X | default | fall_transition | -1.53% 1.01 ps at 1.8852 ns, 229.76 fF | +5.32% 0.33 ps at 0.030494 ns, 1 fF |

### Cost

Points are arc-state points (both output edges, a coarse and a measured transient each). CPU seconds are GNU time's user plus system seconds of each ngspice deck, as the deck's cache entry recorded them when it ran (so a study read back from the cache states the cost of the runs behind it), summed; the study's decks and the final sweep's are counted apart. The check round alone runs (n1 - 1) n2 + n1 (n2 - 1) + (n1 - 1)(n2 - 1) midpoints on an n1 x n2 grid: 120 on 7 x 7, 2.45 times its 49 points.

| cell | arc-states | final grid points | study points | study / grid | study decks | study CPU s | CPU s a point | sweep CPU s |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| sg13g2_buf_16 | 1 | 110 | 462 | 4.20 | 12 | 50.0 | 0.108 | 16.8 |
| all | | 110 | 462 | 4.20 | | 50.0 | 0.108 | 16.8 |

This run ran 13 of the 13 decks (study and final sweep) and read the other 0 from the cache, where an earlier run of the same deck text left them with their CPU seconds.

### Second simulation

Every grid point was run twice: in the loop (its own deck and window) and in the final sweep (a chain deck). The two must agree within 0.25% at every grid point (an arc past it fails its check). Greatest differences:
- 0.000%, 0.000 ps: rise_delay of sg13g2_buf_16 A X state - at slew 0.0186 ns, load 1 fF
- 0.000%, 0.000 ps: rise_delay of sg13g2_buf_16 A X state - at slew 0.0186 ns, load 1 fF

### Left out

None: every arc's check round passed.
## Run: midpoints 2026-12-24 15:13 UTC

Cells: sg13g2_buf_2 sg13g2_buf_4

Command: `alvos midpoints -corner fast_1p65V_m40C -cells {sg13g2_buf_2 sg13g2_buf_4} -jobs 2 -rounds 6 -ratio 1.2 -from sg13g2_buf_1`, run in 3 min 39 s wall on this machine (decks found in the cache are not run again) with ngspice-45. Its lines in grids/fast_1p65V_m40C.tsv name this run.

Limits: at most 6 insertion rounds; an interval whose ends lie within a ratio of 1.2 is not split.

Start: each arc starts from the final grid of sg13g2_buf_1's arc of the same pins in grids/fast_1p65V_m40C.tsv, not from the kit's grid. Each of its index values keeps its place between the two kit values around it, on a log scale, carried onto the studied cell's kit grid (its loads scale by the ratio of the two kit load grids interval by interval). The loop and the check round are unchanged from there.

### Arcs

| cell | arc | index_1 (ns) count, added | index_2 (pF) count, added | rounds | check |
|---|---|---|---|---:|---|
| sg13g2_buf_2 | A->X | 11: 0.042388, 0.45943, 0.89963, 1.7796 | 9: 0.00684105, 0.0178931 | 0 | pass |
| sg13g2_buf_4 | A->X | 11: 0.042388, 0.45943, 0.89963, 1.7796 | 9: 0.00967471, 0.0300924 | 0 | pass |

### Tables

Worst midpoint error of each table on the start grid (first round) and in the check round; the worst is the point furthest past the bar (the smaller of its two ratios to 5% and 2 ps). Errors are table minus ngspice.

| cell | arc | group | table | start grid | check round |
|---|---|---|---|---|---|
| sg13g2_buf_2 | A->X | default | cell_rise | -2.20% 0.95 ps at 0.069494 ns, 3.9205 fF | -2.20% 0.95 ps at 0.069494 ns, 3.9205 fF |
| sg13g2_buf_2 | A->X | default | rise_transition | +1.43% 0.58 ps at 0.2517 ns, 32.347 fF | +1.43% 0.58 ps at 0.2517 ns, 32.347 fF |
| sg13g2_buf_2 | A->X | default | cell_fall | -2.17% 0.98 ps at 0.069494 ns, 3.9205 fF | -2.17% 0.98 ps at 0.069494 ns, 3.9205 fF |
| sg13g2_buf_2 | A->X | default | fall_transition | +0.98% 0.33 ps at 0.174 ns, 32.347 fF | +0.98% 0.33 ps at 0.174 ns, 32.347 fF |
| sg13g2_buf_4 | A->X | default | cell_rise | -1.98% 1.01 ps at 0.069494 ns, 5.3374 fF | -1.98% 1.01 ps at 0.069494 ns, 5.3374 fF |
| sg13g2_buf_4 | A->X | default | rise_transition | +1.46% 0.57 ps at 0.174 ns, 61.846 fF | +1.46% 0.57 ps at 0.174 ns, 61.846 fF |
| sg13g2_buf_4 | A->X | default | cell_fall | -2.25% 0.99 ps at 0.069494 ns, 5.3374 fF | -2.25% 0.99 ps at 0.069494 ns, 5.3374 fF |
| sg13g2_buf_4 | A->X | default | fall_transition | +1.25% 0.41 ps at 0.174 ns, 61.846 fF | +1.25% 0.41 ps at 0.174 ns, 61.846 fF |

### Cost

Points are arc-state points (both output edges, a coarse and a measured transient each). CPU seconds are GNU time's user plus system seconds of each ngspice deck, as the deck's cache entry recorded them when it ran (so a study read back from the cache states the cost of the runs behind it), summed; the study's decks and the final sweep's are counted apart. The check round alone runs (n1 - 1) n2 + n1 (n2 - 1) + (n1 - 1)(n2 - 1) midpoints on an n1 x n2 grid: 120 on 7 x 7, 2.45 times its 49 points.

| cell | arc-states | final grid points | study points | study / grid | study decks | study CPU s | CPU s a point | sweep CPU s |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| sg13g2_buf_2 | 1 | 99 | 357 | 3.61 | 8 | 38.3 | 0.107 | 11.0 |
| sg13g2_buf_4 | 1 | 99 | 357 | 3.61 | 8 | 38.5 | 0.108 | 11.0 |
| all | | 198 | 714 | 3.61 | | 76.8 | 0.108 | 22.0 |

This run ran 16 of the 18 decks (study and final sweep) and read the other 2 from the cache, where an earlier run of the same deck text left them with their CPU seconds.

### Second simulation

Every grid point was run twice: in the loop (its own deck and window) and in the final sweep (a chain deck). The two must agree within 0.25% at every grid point (an arc past it fails its check). Greatest differences:
- 0.000%, 0.000 ps: rise_delay of sg13g2_buf_2 A X state - at slew 0.0186 ns, load 1 fF
- 0.000%, 0.000 ps: rise_delay of sg13g2_buf_2 A X state - at slew 0.0186 ns, load 1 fF

### Left out

None: every arc's check round passed.
## Run: midpoints 2026-12-24 15:02 UTC

Cells: sg13g2_inv_2 sg13g2_inv_4 sg13g2_inv_8 sg13g2_inv_16

Command: `alvos midpoints -corner fast_1p65V_m40C -cells {sg13g2_inv_2 sg13g2_inv_4 sg13g2_inv_8 sg13g2_inv_16} -jobs 2 -rounds 6 -ratio 1.2 -from sg13g2_inv_1`, run in 10 min 46 s wall on this machine (decks found in the cache are not run again) with ngspice-45. Its lines in grids/fast_1p65V_m40C.tsv name this run.

Limits: at most 6 insertion rounds; an interval whose ends lie within a ratio of 1.2 is not split.

Start: each arc starts from the final grid of sg13g2_inv_1's arc of the same pins in grids/fast_1p65V_m40C.tsv, not from the kit's grid. Each of its index values keeps its place between the two kit values around it, on a log scale, carried onto the studied cell's kit grid (its loads scale by the ratio of the two kit load grids interval by interval). The loop and the check round are unchanged from there.

### Arcs

| cell | arc | index_1 (ns) count, added | index_2 (pF) count, added | rounds | check |
|---|---|---|---|---:|---|
| sg13g2_inv_2 | A->Y | 14: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796 | 13: 0.00261554, 0.00423002, 0.00684105, 0.0110638, 0.0178931, 0.0289378 | 0 | pass |
| sg13g2_inv_4 | A->Y | 14: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796 | 13: 0.00311042, 0.00548565, 0.00967471, 0.0170627, 0.0300924, 0.0530721 | 0 | pass |
| sg13g2_inv_8 | A->Y | 14: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796 | 13: 0.00369893, 0.00711402, 0.0136821, 0.0263143, 0.0506092, 0.0973346 | 0 | pass |
| sg13g2_inv_16 | A->Y | 14: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796 | 13: 0.0043988, 0.00922574, 0.0193494, 0.0405821, 0.0851141, 0.178512 | 0 | pass |

### Tables

Worst midpoint error of each table on the start grid (first round) and in the check round; the worst is the point furthest past the bar (the smaller of its two ratios to 5% and 2 ps). Errors are table minus ngspice.

| cell | arc | group | table | start grid | check round |
|---|---|---|---|---|---|
| sg13g2_inv_2 | A->Y | default | cell_rise | -2.20% 0.52 ps at 0.030494 ns, 14.478 fF | -2.20% 0.52 ps at 0.030494 ns, 14.478 fF |
| sg13g2_inv_2 | A->Y | default | rise_transition | +1.60% 0.64 ps at 0.030494 ns, 37.869 fF | +1.60% 0.64 ps at 0.030494 ns, 37.869 fF |
| sg13g2_inv_2 | A->Y | default | cell_fall | -2.30% 0.51 ps at 0.030494 ns, 14.478 fF | -2.30% 0.51 ps at 0.030494 ns, 14.478 fF |
| sg13g2_inv_2 | A->Y | default | fall_transition | +1.89% 0.60 ps at 0.030494 ns, 37.869 fF | +1.89% 0.60 ps at 0.030494 ns, 37.869 fF |
| sg13g2_inv_4 | A->Y | default | cell_rise | -1.46% 0.80 ps at 0.080295 ns, 73.336 fF | -1.46% 0.80 ps at 0.080295 ns, 73.336 fF |
| sg13g2_inv_4 | A->Y | default | rise_transition | +1.73% 0.67 ps at 0.030494 ns, 73.336 fF | +1.73% 0.67 ps at 0.030494 ns, 73.336 fF |
| sg13g2_inv_4 | A->Y | default | cell_fall | -1.43% 0.73 ps at 0.080295 ns, 73.336 fF | -1.43% 0.73 ps at 0.080295 ns, 73.336 fF |
| sg13g2_inv_4 | A->Y | default | fall_transition | +2.08% 0.64 ps at 0.030494 ns, 73.336 fF | +2.08% 0.64 ps at 0.030494 ns, 73.336 fF |
| sg13g2_inv_8 | A->Y | default | cell_rise | -1.75% 0.94 ps at 0.080295 ns, 142.27 fF | -1.75% 0.94 ps at 0.080295 ns, 142.27 fF |
| sg13g2_inv_8 | A->Y | default | rise_transition | +1.92% 0.72 ps at 0.030494 ns, 142.27 fF | +1.92% 0.72 ps at 0.030494 ns, 142.27 fF |
| sg13g2_inv_8 | A->Y | default | cell_fall | -1.71% 2.94 ps at 2.1435 ns, 142.27 fF | -1.71% 2.94 ps at 2.1435 ns, 142.27 fF |
| sg13g2_inv_8 | A->Y | default | fall_transition | +2.30% 0.69 ps at 0.030494 ns, 142.27 fF | +2.30% 0.69 ps at 0.030494 ns, 142.27 fF |
| sg13g2_inv_16 | A->Y | default | cell_rise | -2.06% 1.09 ps at 0.080295 ns, 276.46 fF | -2.06% 1.09 ps at 0.080295 ns, 276.46 fF |
| sg13g2_inv_16 | A->Y | default | rise_transition | +2.12% 0.77 ps at 0.030494 ns, 276.46 fF | +2.12% 0.77 ps at 0.030494 ns, 276.46 fF |
| sg13g2_inv_16 | A->Y | default | cell_fall | -2.05% 3.46 ps at 2.1435 ns, 276.46 fF | -2.05% 3.46 ps at 2.1435 ns, 276.46 fF |
| sg13g2_inv_16 | A->Y | default | fall_transition | +2.53% 0.74 ps at 0.030494 ns, 276.46 fF | +2.53% 0.74 ps at 0.030494 ns, 276.46 fF |

### Cost

Points are arc-state points (both output edges, a coarse and a measured transient each). CPU seconds are GNU time's user plus system seconds of each ngspice deck, as the deck's cache entry recorded them when it ran (so a study read back from the cache states the cost of the runs behind it), summed; the study's decks and the final sweep's are counted apart. The check round alone runs (n1 - 1) n2 + n1 (n2 - 1) + (n1 - 1)(n2 - 1) midpoints on an n1 x n2 grid: 120 on 7 x 7, 2.45 times its 49 points.

| cell | arc-states | final grid points | study points | study / grid | study decks | study CPU s | CPU s a point | sweep CPU s |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| sg13g2_inv_2 | 1 | 182 | 675 | 3.71 | 14 | 39.5 | 0.059 | 12.5 |
| sg13g2_inv_4 | 1 | 182 | 675 | 3.71 | 14 | 39.2 | 0.058 | 11.6 |
| sg13g2_inv_8 | 1 | 182 | 675 | 3.71 | 14 | 41.9 | 0.062 | 12.5 |
| sg13g2_inv_16 | 1 | 182 | 675 | 3.71 | 14 | 40.2 | 0.060 | 11.8 |
| all | | 728 | 2700 | 3.71 | | 160.8 | 0.060 | 48.3 |

This run ran 56 of the 60 decks (study and final sweep) and read the other 4 from the cache, where an earlier run of the same deck text left them with their CPU seconds.

### Second simulation

Every grid point was run twice: in the loop (its own deck and window) and in the final sweep (a chain deck). The two must agree within 0.25% at every grid point (an arc past it fails its check). Greatest differences:
- 0.000%, 0.000 ps: rise_delay of sg13g2_inv_2 A Y state - at slew 0.0186 ns, load 1 fF
- 0.000%, 0.000 ps: rise_delay of sg13g2_inv_2 A Y state - at slew 0.0186 ns, load 1 fF

### Left out

None: every arc's check round passed.
## Run: midpoints 2026-12-23 07:47 UTC

Cells: sg13g2_nor2_1 sg13g2_a21oi_1 sg13g2_nor3_1 sg13g2_mux2_1 sg13g2_buf_8

Command: `alvos midpoints -corner fast_1p65V_m40C -cells {sg13g2_nor2_1 sg13g2_a21oi_1 sg13g2_nor3_1 sg13g2_mux2_1 sg13g2_buf_8} -jobs 3 -rounds 6 -ratio 1.2`, run in 18 min 57 s wall on this machine (decks found in the cache are not run again) with ngspice-45. Its lines in grids/fast_1p65V_m40C.tsv name this run.

Limits: at most 6 insertion rounds; an interval whose ends lie within a ratio of 1.2 is not split.

### Arcs

| cell | arc | index_1 (ns) count, added | index_2 (pF) count, added | rounds | check |
|---|---|---|---|---:|---|
| sg13g2_nor2_1 | A->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 12: 0.0021994, 0.00483736, 0.00717398, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_nor2_1 | B->Y | 13: 0.042388, 0.06399, 0.45943, 0.89963, 1.7796, 2.1124 | 18: 0.0021994, 0.00326179, 0.00483736, 0.00717398, 0.0106393, 0.0157784, 0.0302093, 0.0502713, 0.0836564, 0.139427, 0.232379 | 3 | pass |
| sg13g2_a21oi_1 | A1->Y | 10: 0.042388, 0.89963, 1.7796 | 12: 0.0021994, 0.00483736, 0.00717398, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_a21oi_1 | A2->Y | 9: 0.042388, 1.7796 | 10: 0.00483736, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_a21oi_1 | B1->Y | 13: 0.042388, 0.06399, 0.45943, 0.89963, 1.7796, 2.1124 | 13: 0.0021994, 0.00326179, 0.00483736, 0.00717398, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_nor3_1 | A->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 12: 0.0021994, 0.00483736, 0.00717398, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_nor3_1 | B->Y | 11: 0.042388, 0.45943, 0.89963, 1.7796 | 13: 0.0021994, 0.00326179, 0.00483736, 0.00717398, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_nor3_1 | C->Y | 14: 0.042388, 0.06399, 0.45943, 0.89963, 1.4992, 1.7796, 2.1124 | 19: 0.0021994, 0.00326179, 0.00483736, 0.00717398, 0.00873647, 0.0106393, 0.0129565, 0.0157784, 0.0302093, 0.0502713, 0.0836564, 0.139427 | 4 | pass |
| sg13g2_mux2_1 | A0->X | 11: 0.042388, 0.45943, 0.89963, 1.7796 | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_mux2_1 | A1->X | 11: 0.042388, 0.45943, 0.89963, 1.7796 | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_mux2_1 | S->X | 10: 0.042388, 0.89963, 1.7796 | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_buf_8 | A->X | 8: 0.042388 | 9: 0.0136821, 0.0506092 | 2 | pass |

### Tables

Worst midpoint error of each table on the kit's grid (first round) and in the check round; the worst is the point furthest past the bar (the smaller of its two ratios to 5% and 2 ps). Errors are table minus ngspice.

| cell | arc | group | table | kit grid | check round |
|---|---|---|---|---|---|
| sg13g2_nor2_1 | A->Y | default | cell_rise | -8.98% 17.75 ps at 1.8852 ns, 12.2 fF | -1.99% 0.52 ps at 0.030494 ns, 1.5997 fF |
| sg13g2_nor2_1 | A->Y | default | rise_transition | -4.34% 7.09 ps at 0.9519 ns, 12.2 fF | +1.35% 0.51 ps at 0.030494 ns, 7.174 fF |
| sg13g2_nor2_1 | A->Y | default | cell_fall | -10.27% 13.94 ps at 1.8852 ns, 12.2 fF | -1.76% 1.55 ps at 0.1353 ns, 31.2 fF |
| sg13g2_nor2_1 | A->Y | default | fall_transition | -6.82% 7.18 ps at 0.4851 ns, 12.2 fF | +1.41% 1.35 ps at 0.1353 ns, 51.9 fF |
| sg13g2_nor2_1 | B->Y | default | cell_rise | -8.35% 6.81 ps at 0.1353 ns, 12.2 fF | -2.40% 0.56 ps at 0.030494 ns, 1.5997 fF |
| sg13g2_nor2_1 | B->Y | default | rise_transition | -6.57% 6.18 ps at 0.2517 ns, 12.2 fF | +1.67% 0.63 ps at 0.030494 ns, 7.174 fF |
| sg13g2_nor2_1 | B->Y | default | cell_fall | -25.44% 19.32 ps at 2.5074 ns, 12.2 fF | -1.93% 0.87 ps at 0.2517 ns, 6.0057 fF |
| sg13g2_nor2_1 | B->Y | default | fall_transition | -8.39% 8.53 ps at 0.4851 ns, 12.2 fF | +1.67% 0.57 ps at 0.030494 ns, 19.589 fF |
| sg13g2_a21oi_1 | A1->Y | default | cell_rise | -12.53% 19.96 ps at 1.8852 ns, 12.2 fF | -1.93% 1.22 ps at 0.4851 ns, 3.5184 fF |
| sg13g2_a21oi_1 | A1->Y | default | rise_transition | -4.53% 7.85 ps at 0.9519 ns, 12.2 fF | +1.36% 0.58 ps at 0.069494 ns, 7.174 fF |
| sg13g2_a21oi_1 | A1->Y | default | cell_fall | -6.88% 8.93 ps at 0.4851 ns, 12.2 fF | -2.04% 0.83 ps at 0.069494 ns, 3.5184 fF |
| sg13g2_a21oi_1 | A1->Y | default | fall_transition | -6.43% 12.05 ps at 0.9519 ns, 12.2 fF | +1.75% 0.94 ps at 0.069494 ns, 13.209 fF |
| sg13g2_a21oi_1 | A2->Y | default | cell_rise | -7.51% 15.19 ps at 1.8852 ns, 12.2 fF | -2.06% 2.01 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_a21oi_1 | A2->Y | default | rise_transition | -4.73% 12.40 ps at 1.8852 ns, 12.2 fF | -1.35% 1.13 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_a21oi_1 | A2->Y | default | cell_fall | -8.08% 14.17 ps at 1.8852 ns, 12.2 fF | -2.28% 1.95 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_a21oi_1 | A2->Y | default | fall_transition | -5.25% 13.87 ps at 1.8852 ns, 12.2 fF | -1.53% 1.26 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_a21oi_1 | B1->Y | default | cell_rise | -6.45% 7.17 ps at 0.2517 ns, 12.2 fF | -1.50% 2.62 ps at 0.2517 ns, 31.2 fF |
| sg13g2_a21oi_1 | B1->Y | default | rise_transition | -5.82% 5.74 ps at 0.2517 ns, 12.2 fF | +1.67% 0.65 ps at 0.030494 ns, 6.0057 fF |
| sg13g2_a21oi_1 | B1->Y | default | cell_fall | -16.32% 17.76 ps at 2.5074 ns, 12.2 fF | -2.13% 3.11 ps at 0.2517 ns, 51.9 fF |
| sg13g2_a21oi_1 | B1->Y | default | fall_transition | +5.54% 2.55 ps at 0.0576 ns, 23.4 fF | +1.50% 2.45 ps at 0.2517 ns, 86.4 fF |
| sg13g2_a21oi_1 | B1->Y | A1=0,A2=0 | cell_rise | -9.32% 6.52 ps at 0.1353 ns, 12.2 fF | -1.81% 2.62 ps at 0.2517 ns, 31.2 fF |
| sg13g2_a21oi_1 | B1->Y | A1=0,A2=0 | rise_transition | -7.24% 5.98 ps at 0.2517 ns, 12.2 fF | -4.47% 0.67 ps at 0.030494 ns, 1 fF |
| sg13g2_a21oi_1 | B1->Y | A1=0,A2=0 | cell_fall | -16.87% 18.41 ps at 1.8852 ns, 12.2 fF | -2.10% 3.05 ps at 0.2517 ns, 51.9 fF |
| sg13g2_a21oi_1 | B1->Y | A1=0,A2=0 | fall_transition | -8.16% 8.15 ps at 0.4851 ns, 12.2 fF | +1.50% 3.54 ps at 0.2517 ns, 144 fF |
| sg13g2_a21oi_1 | B1->Y | A1=0,A2=1 | cell_rise | -8.34% 6.77 ps at 0.1353 ns, 12.2 fF | -1.60% 2.71 ps at 0.2517 ns, 31.2 fF |
| sg13g2_a21oi_1 | B1->Y | A1=0,A2=1 | rise_transition | -6.53% 6.14 ps at 0.2517 ns, 12.2 fF | +1.64% 0.62 ps at 0.030494 ns, 7.174 fF |
| sg13g2_a21oi_1 | B1->Y | A1=0,A2=1 | cell_fall | -25.44% 19.33 ps at 2.5074 ns, 12.2 fF | -2.16% 2.37 ps at 0.2517 ns, 31.2 fF |
| sg13g2_a21oi_1 | B1->Y | A1=0,A2=1 | fall_transition | -8.40% 8.53 ps at 0.4851 ns, 12.2 fF | +1.52% 3.57 ps at 0.2517 ns, 144 fF |
| sg13g2_a21oi_1 | B1->Y | A1=1,A2=0 | cell_rise | -6.45% 7.17 ps at 0.2517 ns, 12.2 fF | -1.50% 2.62 ps at 0.2517 ns, 31.2 fF |
| sg13g2_a21oi_1 | B1->Y | A1=1,A2=0 | rise_transition | -5.82% 5.74 ps at 0.2517 ns, 12.2 fF | +1.67% 0.65 ps at 0.030494 ns, 6.0057 fF |
| sg13g2_a21oi_1 | B1->Y | A1=1,A2=0 | cell_fall | -15.05% 14.85 ps at 1.8852 ns, 12.2 fF | -2.13% 3.11 ps at 0.2517 ns, 51.9 fF |
| sg13g2_a21oi_1 | B1->Y | A1=1,A2=0 | fall_transition | +5.54% 2.55 ps at 0.0576 ns, 23.4 fF | +1.50% 2.45 ps at 0.2517 ns, 86.4 fF |
| sg13g2_nor3_1 | A->Y | default | cell_rise | -6.72% 16.01 ps at 1.8852 ns, 12.2 fF | -0.76% 2.90 ps at 2.1435 ns, 31.2 fF |
| sg13g2_nor3_1 | A->Y | default | rise_transition | +3.17% 0.95 ps at 0.0576 ns, 1 fF | +1.40% 0.38 ps at 0.030494 ns, 1 fF |
| sg13g2_nor3_1 | A->Y | default | cell_fall | -9.74% 11.88 ps at 1.8852 ns, 12.2 fF | -1.73% 1.54 ps at 0.1353 ns, 31.2 fF |
| sg13g2_nor3_1 | A->Y | default | fall_transition | +5.49% 2.58 ps at 0.0576 ns, 23.4 fF | +1.41% 1.36 ps at 0.1353 ns, 51.9 fF |
| sg13g2_nor3_1 | B->Y | default | cell_rise | -6.09% 13.50 ps at 0.9519 ns, 12.2 fF | -1.19% 0.68 ps at 0.069494 ns, 4.0496 fF |
| sg13g2_nor3_1 | B->Y | default | rise_transition | -3.66% 10.24 ps at 1.8852 ns, 12.2 fF | +2.81% 0.77 ps at 0.030494 ns, 1 fF |
| sg13g2_nor3_1 | B->Y | default | cell_fall | -20.45% 13.93 ps at 2.5074 ns, 12.2 fF | -2.47% 0.97 ps at 0.069494 ns, 8.9066 fF |
| sg13g2_nor3_1 | B->Y | default | fall_transition | -6.40% 11.00 ps at 0.9519 ns, 12.2 fF | +2.19% 1.24 ps at 0.069494 ns, 31.2 fF |
| sg13g2_nor3_1 | C->Y | default | cell_rise | -6.30% 8.37 ps at 0.2517 ns, 12.2 fF | -1.13% 1.88 ps at 0.2517 ns, 19.589 fF |
| sg13g2_nor3_1 | C->Y | default | rise_transition | -5.13% 15.02 ps at 1.8852 ns, 12.2 fF | -2.27% 0.93 ps at 0.080295 ns, 1.5997 fF |
| sg13g2_nor3_1 | C->Y | default | cell_fall | -119.39% 19.60 ps at 2.5074 ns, 12.2 fF | -2.22% 0.97 ps at 0.2517 ns, 6.0057 fF |
| sg13g2_nor3_1 | C->Y | default | fall_transition | -7.62% 7.95 ps at 0.4851 ns, 12.2 fF | +1.64% 0.55 ps at 0.030494 ns, 19.589 fF |
| sg13g2_mux2_1 | A0->X | default | cell_rise | -5.39% 8.71 ps at 1.8852 ns, 12.2 fF | -2.00% 1.13 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_mux2_1 | A0->X | default | rise_transition | -4.81% 3.29 ps at 1.8852 ns, 12.2 fF | -0.88% 0.71 ps at 2.1435 ns, 17.02 fF |
| sg13g2_mux2_1 | A0->X | default | cell_fall | -3.69% 2.87 ps at 0.0576 ns, 12.2 fF | -1.61% 1.07 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_mux2_1 | A0->X | default | fall_transition | -4.56% 3.03 ps at 1.8852 ns, 12.2 fF | +1.27% 0.36 ps at 0.069494 ns, 10.639 fF |
| sg13g2_mux2_1 | A1->X | default | cell_rise | -5.39% 8.71 ps at 1.8852 ns, 12.2 fF | -2.00% 1.13 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_mux2_1 | A1->X | default | rise_transition | -4.81% 3.29 ps at 1.8852 ns, 12.2 fF | -0.88% 0.71 ps at 2.1435 ns, 17.02 fF |
| sg13g2_mux2_1 | A1->X | default | cell_fall | -3.68% 2.87 ps at 0.0576 ns, 12.2 fF | -1.61% 1.08 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_mux2_1 | A1->X | default | fall_transition | -4.57% 3.03 ps at 1.8852 ns, 12.2 fF | +1.27% 0.36 ps at 0.069494 ns, 10.639 fF |
| sg13g2_mux2_1 | S->X | default | cell_rise | -4.17% 3.46 ps at 0.0576 ns, 12.2 fF | -1.22% 0.86 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_mux2_1 | S->X | default | rise_transition | -4.43% 2.67 ps at 1.8852 ns, 12.2 fF | -1.58% 0.37 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_mux2_1 | S->X | default | cell_fall | -4.39% 4.03 ps at 0.0576 ns, 12.2 fF | +1.15% 1.42 ps at 0.4851 ns, 7.7383 fF |
| sg13g2_mux2_1 | S->X | default | fall_transition | -4.01% 2.26 ps at 1.8852 ns, 12.2 fF | -0.88% 0.38 ps at 2.1435 ns, 2.9187 fF |
| sg13g2_mux2_1 | S->X | A0=0,A1=1 | cell_rise | -5.09% 7.58 ps at 1.8852 ns, 12.2 fF | -1.69% 1.52 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_mux2_1 | S->X | A0=0,A1=1 | rise_transition | -4.43% 2.67 ps at 1.8852 ns, 12.2 fF | -1.58% 0.37 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_mux2_1 | S->X | A0=0,A1=1 | cell_fall | -3.82% 2.94 ps at 0.0576 ns, 12.2 fF | -1.32% 1.50 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_mux2_1 | S->X | A0=0,A1=1 | fall_transition | -4.01% 2.26 ps at 1.8852 ns, 12.2 fF | -0.88% 0.38 ps at 2.1435 ns, 2.9187 fF |
| sg13g2_mux2_1 | S->X | A0=1,A1=0 | cell_rise | -4.17% 3.46 ps at 0.0576 ns, 12.2 fF | -1.22% 0.86 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_mux2_1 | S->X | A0=1,A1=0 | rise_transition | +0.93% 0.29 ps at 0.4851 ns, 12.2 fF | +0.70% 0.30 ps at 2.5074 ns, 17.02 fF |
| sg13g2_mux2_1 | S->X | A0=1,A1=0 | cell_fall | -4.39% 4.03 ps at 0.0576 ns, 12.2 fF | -1.09% 0.86 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_mux2_1 | S->X | A0=1,A1=0 | fall_transition | -1.57% 0.50 ps at 2.5074 ns, 12.2 fF | -1.08% 0.18 ps at 1.5213 ns, 2.9187 fF |
| sg13g2_buf_8 | A->X | default | cell_rise | -6.58% 3.59 ps at 0.0576 ns, 94.1 fF | -2.49% 3.40 ps at 0.9519 ns, 118.9 fF |
| sg13g2_buf_8 | A->X | default | rise_transition | +3.76% 1.08 ps at 0.0966 ns, 94.1 fF | +2.18% 0.78 ps at 0.174 ns, 118.9 fF |
| sg13g2_buf_8 | A->X | default | cell_fall | -7.22% 4.09 ps at 0.0576 ns, 94.1 fF | -2.26% 3.23 ps at 0.9519 ns, 118.9 fF |
| sg13g2_buf_8 | A->X | default | fall_transition | -2.37% 1.50 ps at 1.8852 ns, 94.1 fF | -1.40% 0.94 ps at 1.8852 ns, 118.9 fF |

### Cost

Points are arc-state points (both output edges, a coarse and a measured transient each). CPU seconds are GNU time's user plus system seconds of each ngspice deck, as the deck's cache entry recorded them when it ran (so a study read back from the cache states the cost of the runs behind it), summed; the study's decks and the final sweep's are counted apart. The check round alone runs (n1 - 1) n2 + n1 (n2 - 1) + (n1 - 1)(n2 - 1) midpoints on an n1 x n2 grid: 120 on 7 x 7, 2.45 times its 49 points.

| cell | arc-states | final grid points | study points | study / grid | study decks | study CPU s | CPU s a point | sweep CPU s |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| sg13g2_nor2_1 | 2 | 390 | 1892 | 4.85 | 50 | 261.6 | 0.138 | 55.8 |
| sg13g2_a21oi_1 | 5 | 717 | 3404 | 4.75 | 88 | 646.0 | 0.190 | 141.2 |
| sg13g2_nor3_1 | 3 | 565 | 2766 | 4.90 | 74 | 593.3 | 0.215 | 125.8 |
| sg13g2_mux2_1 | 6 | 576 | 2538 | 4.41 | 64 | 925.9 | 0.365 | 214.0 |
| sg13g2_buf_8 | 1 | 72 | 295 | 4.10 | 9 | 61.0 | 0.207 | 11.9 |
| all | | 2320 | 10895 | 4.70 | | 2487.8 | 0.228 | 548.7 |

This run ran 290 of the 290 decks (study and final sweep) and read the other 0 from the cache, where an earlier run of the same deck text left them with their CPU seconds.

### Second simulation

Every grid point was run twice: in the loop (its own deck and window) and in the final sweep (a chain deck). The two must agree within 0.25% at every grid point (an arc past it fails its check). Greatest differences:
- 0.000%, 0.000 ps: rise_delay of sg13g2_nor2_1 A Y state B=0 at slew 0.0186 ns, load 1 fF
- 0.000%, 0.000 ps: rise_delay of sg13g2_nor2_1 A Y state B=0 at slew 0.0186 ns, load 1 fF

### Left out

None: every arc's check round passed.
## Run: midpoints 2026-12-23 06:35 UTC

Cells: sg13g2_inv_1 sg13g2_buf_1 sg13g2_nand2_1 sg13g2_xnor2_1 sg13g2_nand2_2

Command: `alvos midpoints -corner fast_1p65V_m40C -cells {sg13g2_inv_1 sg13g2_buf_1 sg13g2_nand2_1 sg13g2_xnor2_1 sg13g2_nand2_2} -jobs 3 -rounds 6 -ratio 1.2`, run in 12 min 07 s wall on this machine (decks found in the cache are not run again) with ngspice-45. Its lines in grids/fast_1p65V_m40C.tsv name this run.

Limits: at most 6 insertion rounds; an interval whose ends lie within a ratio of 1.2 is not split.

### Arcs

| cell | arc | index_1 (ns) count, added | index_2 (pF) count, added | rounds | check |
|---|---|---|---|---:|---|
| sg13g2_inv_1 | A->Y | 14: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796 | 13: 0.0021994, 0.00326179, 0.00483736, 0.00717398, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_buf_1 | A->X | 11: 0.042388, 0.45943, 0.89963, 1.7796 | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_nand2_1 | A->Y | 16: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.4992, 1.7796, 2.1124 | 17: 0.00148304, 0.0021994, 0.00326179, 0.00483736, 0.00717398, 0.0106393, 0.0157784, 0.0302093, 0.0502713, 0.0836564 | 3 | pass |
| sg13g2_nand2_1 | B->Y | 12: 0.042388, 0.06399, 0.45943, 0.89963, 1.7796 | 11: 0.0021994, 0.00483736, 0.00717398, 0.0106393 | 3 | pass |
| sg13g2_xnor2_1 | A->Y | 8: 0.042388 | 13: 0.0021994, 0.00483736, 0.00717398, 0.0106393, 0.0157784, 0.019215 | 4 | pass |
| sg13g2_xnor2_1 | B->Y | 14: 0.042388, 0.06399, 0.078622, 0.45943, 0.89963, 1.7796, 2.1124 | 14: 0.0021994, 0.00326179, 0.00483736, 0.00717398, 0.0106393, 0.0157784, 0.019215 | 4 | pass |
| sg13g2_nand2_2 | A->Y | 12: 0.042388, 0.06399, 0.45943, 0.89963, 1.7796 | 17: 0.00261554, 0.00423002, 0.00684105, 0.0110638, 0.0178931, 0.0227549, 0.0289378, 0.0604185, 0.100542, 0.167313 | 4 | pass |
| sg13g2_nand2_2 | B->Y | 15: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796, 2.1124 | 12: 0.00261554, 0.00684105, 0.0110638, 0.0178931, 0.0289378 | 3 | pass |

### Tables

Worst midpoint error of each table on the kit's grid (first round) and in the check round; the worst is the point furthest past the bar (the smaller of its two ratios to 5% and 2 ps). Errors are table minus ngspice.

| cell | arc | group | table | kit grid | check round |
|---|---|---|---|---|---|
| sg13g2_inv_1 | A->Y | default | cell_rise | -12.44% 4.97 ps at 0.0576 ns, 12.2 fF | -2.28% 0.52 ps at 0.030494 ns, 6.0057 fF |
| sg13g2_inv_1 | A->Y | default | rise_transition | -9.02% 4.60 ps at 0.1353 ns, 12.2 fF | +1.92% 0.57 ps at 0.030494 ns, 13.209 fF |
| sg13g2_inv_1 | A->Y | default | cell_fall | -13.22% 17.64 ps at 1.8852 ns, 12.2 fF | -1.22% 5.64 ps at 2.1435 ns, 86.4 fF |
| sg13g2_inv_1 | A->Y | default | fall_transition | -8.89% 5.69 ps at 0.2517 ns, 12.2 fF | +1.74% 0.58 ps at 0.030494 ns, 19.589 fF |
| sg13g2_buf_1 | A->X | default | cell_rise | -5.14% 2.60 ps at 0.0576 ns, 12.2 fF | -2.02% 0.80 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_buf_1 | A->X | default | rise_transition | +4.19% 1.26 ps at 0.1353 ns, 12.2 fF | +1.05% 0.43 ps at 0.2517 ns, 17.02 fF |
| sg13g2_buf_1 | A->X | default | cell_fall | -6.22% 3.17 ps at 0.0576 ns, 12.2 fF | -2.00% 0.82 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_buf_1 | A->X | default | fall_transition | -2.68% 1.57 ps at 1.8852 ns, 12.2 fF | +0.86% 0.30 ps at 0.2517 ns, 17.02 fF |
| sg13g2_nand2_1 | A->Y | default | cell_rise | -17.48% 19.37 ps at 1.8852 ns, 12.2 fF | -1.28% 8.70 ps at 1.0813 ns, 240 fF |
| sg13g2_nand2_1 | A->Y | default | rise_transition | -7.69% 8.32 ps at 0.4851 ns, 12.2 fF | +1.93% 0.60 ps at 0.030494 ns, 13.209 fF |
| sg13g2_nand2_1 | A->Y | default | cell_fall | -8.94% 10.86 ps at 0.4851 ns, 12.2 fF | -1.92% 0.45 ps at 0.030494 ns, 2.7306 fF |
| sg13g2_nand2_1 | A->Y | default | fall_transition | -7.06% 12.02 ps at 0.9519 ns, 12.2 fF | +1.89% 0.61 ps at 0.030494 ns, 8.9066 fF |
| sg13g2_nand2_1 | B->Y | default | cell_rise | -9.48% 14.70 ps at 1.8852 ns, 12.2 fF | -2.42% 2.18 ps at 0.2517 ns, 17.02 fF |
| sg13g2_nand2_1 | B->Y | default | rise_transition | -7.04% 7.72 ps at 0.4851 ns, 12.2 fF | -1.88% 1.63 ps at 0.2517 ns, 17.02 fF |
| sg13g2_nand2_1 | B->Y | default | cell_fall | -9.93% 17.24 ps at 1.8852 ns, 12.2 fF | -1.92% 1.82 ps at 0.2517 ns, 17.02 fF |
| sg13g2_nand2_1 | B->Y | default | fall_transition | -5.53% 8.51 ps at 0.9519 ns, 12.2 fF | -1.17% 0.57 ps at 0.2517 ns, 3.5184 fF |
| sg13g2_xnor2_1 | A->Y | default | cell_rise | -6.17% 12.65 ps at 1.8852 ns, 12.2 fF | -1.80% 5.73 ps at 1.8852 ns, 31.2 fF |
| sg13g2_xnor2_1 | A->Y | default | rise_transition | -4.86% 12.77 ps at 1.8852 ns, 12.2 fF | +1.40% 0.51 ps at 0.030494 ns, 4.8374 fF |
| sg13g2_xnor2_1 | A->Y | default | cell_fall | -3.76% 1.80 ps at 0.0576 ns, 1 fF | -2.04% 7.60 ps at 1.8852 ns, 51.9 fF |
| sg13g2_xnor2_1 | A->Y | default | fall_transition | -5.09% 8.57 ps at 0.9519 ns, 12.2 fF | +1.39% 0.58 ps at 0.069494 ns, 8.9066 fF |
| sg13g2_xnor2_1 | A->Y | B=0 | cell_rise | -7.20% 14.76 ps at 1.8852 ns, 12.2 fF | -1.80% 5.73 ps at 1.8852 ns, 31.2 fF |
| sg13g2_xnor2_1 | A->Y | B=0 | rise_transition | -4.86% 12.77 ps at 1.8852 ns, 12.2 fF | +1.40% 0.51 ps at 0.030494 ns, 4.8374 fF |
| sg13g2_xnor2_1 | A->Y | B=0 | cell_fall | -8.23% 14.32 ps at 1.8852 ns, 12.2 fF | -2.04% 7.60 ps at 1.8852 ns, 51.9 fF |
| sg13g2_xnor2_1 | A->Y | B=0 | fall_transition | -5.09% 8.57 ps at 0.9519 ns, 12.2 fF | +1.39% 0.58 ps at 0.069494 ns, 8.9066 fF |
| sg13g2_xnor2_1 | A->Y | B=1 | cell_rise | -4.67% 6.78 ps at 1.8852 ns, 12.2 fF | -1.76% 2.14 ps at 1.8852 ns, 3.5184 fF |
| sg13g2_xnor2_1 | A->Y | B=1 | rise_transition | -3.34% 2.16 ps at 1.8852 ns, 12.2 fF | -1.43% 0.68 ps at 1.8852 ns, 3.5184 fF |
| sg13g2_xnor2_1 | A->Y | B=1 | cell_fall | -3.76% 1.80 ps at 0.0576 ns, 1 fF | -1.40% 0.73 ps at 0.069494 ns, 1.5997 fF |
| sg13g2_xnor2_1 | A->Y | B=1 | fall_transition | +2.73% 1.26 ps at 0.3294 ns, 12.2 fF | -0.76% 0.33 ps at 1.8852 ns, 1.5997 fF |
| sg13g2_xnor2_1 | B->Y | default | cell_rise | +7.55% 4.14 ps at 0.0186 ns, 12.2 fF | +2.14% 0.99 ps at 0.0186 ns, 8.9066 fF |
| sg13g2_xnor2_1 | B->Y | default | rise_transition | -6.17% 17.63 ps at 1.8852 ns, 12.2 fF | +1.68% 0.68 ps at 0.030494 ns, 6.0057 fF |
| sg13g2_xnor2_1 | B->Y | default | cell_fall | +4.45% 6.22 ps at 1.263 ns, 12.2 fF | +1.84% 3.00 ps at 1.7796 ns, 17.497 fF |
| sg13g2_xnor2_1 | B->Y | default | fall_transition | -5.79% 9.44 ps at 0.9519 ns, 12.2 fF | +2.19% 2.21 ps at 0.1353 ns, 31.2 fF |
| sg13g2_xnor2_1 | B->Y | A=0 | cell_rise | -6.23% 12.39 ps at 0.9519 ns, 12.2 fF | -1.49% 2.62 ps at 0.2517 ns, 31.2 fF |
| sg13g2_xnor2_1 | B->Y | A=0 | rise_transition | -6.17% 17.63 ps at 1.8852 ns, 12.2 fF | +1.68% 0.68 ps at 0.030494 ns, 6.0057 fF |
| sg13g2_xnor2_1 | B->Y | A=0 | cell_fall | -16.06% 20.08 ps at 1.8852 ns, 12.2 fF | -1.43% 1.00 ps at 0.2517 ns, 8.9066 fF |
| sg13g2_xnor2_1 | B->Y | A=0 | fall_transition | -5.79% 9.44 ps at 0.9519 ns, 12.2 fF | -1.13% 0.48 ps at 0.2517 ns, 1 fF |
| sg13g2_xnor2_1 | B->Y | A=1 | cell_rise | -4.69% 2.90 ps at 0.0576 ns, 12.2 fF | -1.02% 0.75 ps at 0.2517 ns, 1.5997 fF |
| sg13g2_xnor2_1 | B->Y | A=1 | rise_transition | -2.73% 1.85 ps at 1.8852 ns, 12.2 fF | +1.93% 0.21 ps at 0.030494 ns, 1 fF |
| sg13g2_xnor2_1 | B->Y | A=1 | cell_fall | -4.10% 6.22 ps at 1.8852 ns, 12.2 fF | -1.06% 0.75 ps at 0.2517 ns, 1.5997 fF |
| sg13g2_xnor2_1 | B->Y | A=1 | fall_transition | +2.00% 0.95 ps at 0.2517 ns, 12.2 fF | +0.69% 0.26 ps at 0.1353 ns, 8.9066 fF |
| sg13g2_nand2_2 | A->Y | default | cell_rise | -23.58% 22.33 ps at 2.5074 ns, 23.9 fF | -2.09% 1.18 ps at 2.1435 ns, 14.478 fF |
| sg13g2_nand2_2 | A->Y | default | rise_transition | -9.44% 10.02 ps at 0.4851 ns, 23.9 fF | +1.53% 0.62 ps at 0.030494 ns, 37.869 fF |
| sg13g2_nand2_2 | A->Y | default | cell_fall | -10.73% 12.89 ps at 0.4851 ns, 23.9 fF | -1.50% 1.71 ps at 0.2517 ns, 37.869 fF |
| sg13g2_nand2_2 | A->Y | default | fall_transition | -8.68% 9.73 ps at 0.4851 ns, 23.9 fF | +1.63% 0.57 ps at 0.030494 ns, 20.324 fF |
| sg13g2_nand2_2 | B->Y | default | cell_rise | -11.96% 17.10 ps at 1.8852 ns, 23.9 fF | -1.25% 8.53 ps at 1.0813 ns, 480 fF |
| sg13g2_nand2_2 | B->Y | default | rise_transition | -8.65% 9.27 ps at 0.4851 ns, 23.9 fF | +1.93% 0.58 ps at 0.030494 ns, 23.415 fF |
| sg13g2_nand2_2 | B->Y | default | cell_fall | -11.60% 15.45 ps at 0.9519 ns, 23.9 fF | -1.02% 2.71 ps at 1.5213 ns, 62.4 fF |
| sg13g2_nand2_2 | B->Y | default | fall_transition | -6.60% 10.00 ps at 0.9519 ns, 23.9 fF | +1.09% 0.43 ps at 0.030494 ns, 23.415 fF |

### Cost

Points are arc-state points (both output edges, a coarse and a measured transient each). CPU seconds are GNU time's user plus system seconds of each ngspice deck, as the deck's cache entry recorded them when it ran (so a study read back from the cache states the cost of the runs behind it), summed; the study's decks and the final sweep's are counted apart. The check round alone runs (n1 - 1) n2 + n1 (n2 - 1) + (n1 - 1)(n2 - 1) midpoints on an n1 x n2 grid: 120 on 7 x 7, 2.45 times its 49 points.

| cell | arc-states | final grid points | study points | study / grid | study decks | study CPU s | CPU s a point | sweep CPU s |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| sg13g2_inv_1 | 1 | 182 | 871 | 4.79 | 24 | 65.8 | 0.076 | 13.6 |
| sg13g2_buf_1 | 1 | 99 | 439 | 4.43 | 12 | 59.4 | 0.135 | 13.6 |
| sg13g2_nand2_1 | 2 | 404 | 1958 | 4.85 | 51 | 251.3 | 0.128 | 51.8 |
| sg13g2_xnor2_1 | 4 | 600 | 2872 | 4.79 | 75 | 900.6 | 0.314 | 183.4 |
| sg13g2_nand2_2 | 2 | 384 | 1877 | 4.89 | 49 | 252.2 | 0.134 | 48.5 |
| all | | 1669 | 8017 | 4.80 | | 1529.2 | 0.191 | 310.9 |

This run ran 216 of the 216 decks (study and final sweep) and read the other 0 from the cache, where an earlier run of the same deck text left them with their CPU seconds.

### Second simulation

Every grid point was run twice: in the loop (its own deck and window) and in the final sweep (a chain deck). The two must agree within 0.25% at every grid point (an arc past it fails its check). Greatest differences:
- 0.000%, 0.000 ps: rise_delay of sg13g2_inv_1 A Y state - at slew 0.0186 ns, load 1 fF
- 0.000%, 0.000 ps: rise_delay of sg13g2_inv_1 A Y state - at slew 0.0186 ns, load 1 fF

### Left out

None: every arc's check round passed.
