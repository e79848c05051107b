# Grid study at slow_1p35V_125C

Method: from the kit's grid of each arc, every interval midpoint of every table that write-lib writes (the default table, which holds the slowest side state point by point, and each `when` state's own) in slew, in load and in both is interpolated bilinearly and run directly in ngspice. The default table is judged against the greatest of the states' direct runs there. Where a midpoint misses half the arcs bar (5% and 2 ps, from signoff/alvos.limits.toml), the geometric mean of its interval's ends is inserted on the axis that shows it (both where only the centre misses), within each run's limits. Each round runs only points not run before. The check round judges the final grid as the sweep runs it (one chain deck a cell, the deck write-lib uses) against the loop's direct runs at every midpoint; an arc whose check misses is not written.

Each run below has its own section, the newest first. A later run of some of a run's cells takes their rows out of the earlier section.

## Run: midpoints 2026-12-24 21:23 UTC

Cells: sg13g2_a221oi_1 sg13g2_a22oi_1 sg13g2_a21o_1 sg13g2_a21o_2 sg13g2_a21oi_2 sg13g2_o21ai_1

Command: `alvos midpoints -corner slow_1p35V_125C -cells {sg13g2_a221oi_1 sg13g2_a22oi_1 sg13g2_a21o_1 sg13g2_a21o_2 sg13g2_a21oi_2 sg13g2_o21ai_1} -jobs 2 -rounds 6 -ratio 1.2`, run in 186 min 35 s wall on this machine (decks found in the cache are not run again) with ngspice-45. Its lines in grids/slow_1p35V_125C.tsv name this run.

Limits: at most 6 insertion rounds; an interval whose ends lie within a ratio of 1.2 is not split.

### Arcs

| cell | arc | index_1 (ns) count, added | index_2 (pF) count, added | rounds | check |
|---|---|---|---|---:|---|
| sg13g2_a221oi_1 | A1->Y | 9: 0.042388, 0.06399 | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_a221oi_1 | A2->Y | 8: 0.042388 | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_a221oi_1 | B1->Y | 12: 0.042388, 0.06399, 0.45943, 0.89963, 1.7796 | 11: 0.0021994, 0.00483736, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_a221oi_1 | B2->Y | 9: 0.042388, 1.7796 | 10: 0.0021994, 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_a221oi_1 | C1->Y | 14: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796 | 14: 0.0021994, 0.00483736, 0.00717398, 0.0106393, 0.0157784, 0.0302093, 0.0502713 | 3 | pass |
| sg13g2_a22oi_1 | A1->Y | 10: 0.042388, 0.06399, 1.7796 | 10: 0.0021994, 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_a22oi_1 | A2->Y | 9: 0.042388, 0.06399 | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_a22oi_1 | B1->Y | 12: 0.042388, 0.06399, 0.45943, 0.89963, 1.7796 | 10: 0.0021994, 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_a22oi_1 | B2->Y | 12: 0.042388, 0.06399, 0.45943, 0.89963, 1.7796 | 10: 0.0021994, 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_a21o_1 | A1->X | 7:  | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_a21o_1 | A2->X | 8: 1.7796 | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_a21o_1 | B1->X | 7:  | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_a21o_2 | A1->X | 7:  | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_a21o_2 | A2->X | 10: 0.042388, 0.89963, 1.7796 | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_a21o_2 | B1->X | 8: 1.7796 | 10: 0.00684105, 0.0178931, 0.0289378 | 3 | pass |
| sg13g2_a21oi_2 | A1->Y | 12: 0.042388, 0.06399, 0.45943, 0.89963, 1.7796 | 11: 0.00261554, 0.00684105, 0.0178931, 0.0289378 | 3 | pass |
| sg13g2_a21oi_2 | A2->Y | 11: 0.042388, 0.45943, 0.89963, 1.7796 | 10: 0.00684105, 0.0178931, 0.0289378 | 3 | pass |
| sg13g2_a21oi_2 | B1->Y | 12: 0.042388, 0.06399, 0.45943, 0.89963, 1.7796 | 14: 0.00161726, 0.00261554, 0.00423002, 0.00684105, 0.0110638, 0.0178931, 0.0289378 | 3 | pass |
| sg13g2_o21ai_1 | A1->Y | 9: 0.042388, 1.7796 | 10: 0.0021994, 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_o21ai_1 | A2->Y | 11: 0.042388, 0.06399, 0.89963, 1.7796 | 12: 0.0021994, 0.00483736, 0.00717398, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_o21ai_1 | B1->Y | 14: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796 | 10: 0.0021994, 0.00483736, 0.0106393 | 2 | pass |

### Tables

Worst midpoint error of each table on the kit's grid (first round) and in the check round; the worst is the point furthest past the bar (the smaller of its two ratios to 5% and 2 ps). Errors are table minus ngspice.

| cell | arc | group | table | kit grid | check round |
|---|---|---|---|---|---|
| sg13g2_a221oi_1 | A1->Y | default | cell_rise | -5.57% 24.93 ps at 1.8852 ns, 12.2 fF | -1.54% 7.91 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a221oi_1 | A1->Y | default | rise_transition | -1.78% 7.29 ps at 1.8852 ns, 12.2 fF | -1.68% 4.55 ps at 1.8852 ns, 1 fF |
| sg13g2_a221oi_1 | A1->Y | default | cell_fall | -6.01% 15.07 ps at 0.4851 ns, 12.2 fF | -2.29% 8.56 ps at 0.9519 ns, 17.02 fF |
| sg13g2_a221oi_1 | A1->Y | default | fall_transition | +4.63% 2.88 ps at 0.0576 ns, 1 fF | +1.85% 3.15 ps at 0.2517 ns, 17.02 fF |
| sg13g2_a221oi_1 | A1->Y | A2=1,B1=0,B2=0,C1=0 | cell_rise | -7.68% 31.42 ps at 1.8852 ns, 12.2 fF | -1.98% 9.41 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a221oi_1 | A1->Y | A2=1,B1=0,B2=0,C1=0 | rise_transition | +2.56% 4.50 ps at 0.2517 ns, 12.2 fF | -1.91% 5.10 ps at 1.8852 ns, 1 fF |
| sg13g2_a221oi_1 | A1->Y | A2=1,B1=0,B2=0,C1=0 | cell_fall | -6.01% 15.07 ps at 0.4851 ns, 12.2 fF | -2.29% 8.56 ps at 0.9519 ns, 17.02 fF |
| sg13g2_a221oi_1 | A1->Y | A2=1,B1=0,B2=0,C1=0 | fall_transition | -5.85% 23.76 ps at 1.8852 ns, 12.2 fF | -1.90% 8.51 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a221oi_1 | A1->Y | A2=1,B1=0,B2=1,C1=0 | cell_rise | -7.18% 30.06 ps at 1.8852 ns, 12.2 fF | -1.72% 8.38 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a221oi_1 | A1->Y | A2=1,B1=0,B2=1,C1=0 | rise_transition | +1.93% 4.02 ps at 0.2517 ns, 12.2 fF | -1.91% 5.06 ps at 1.8852 ns, 1 fF |
| sg13g2_a221oi_1 | A1->Y | A2=1,B1=0,B2=1,C1=0 | cell_fall | -6.33% 15.58 ps at 0.4851 ns, 12.2 fF | -2.35% 8.63 ps at 0.9519 ns, 17.02 fF |
| sg13g2_a221oi_1 | A1->Y | A2=1,B1=0,B2=1,C1=0 | fall_transition | +6.19% 2.95 ps at 0.0576 ns, 1 fF | -1.87% 8.42 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a221oi_1 | A1->Y | A2=1,B1=1,B2=0,C1=0 | cell_rise | -5.57% 24.93 ps at 1.8852 ns, 12.2 fF | -1.54% 7.91 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a221oi_1 | A1->Y | A2=1,B1=1,B2=0,C1=0 | rise_transition | -1.78% 7.29 ps at 1.8852 ns, 12.2 fF | -1.68% 4.55 ps at 1.8852 ns, 1 fF |
| sg13g2_a221oi_1 | A1->Y | A2=1,B1=1,B2=0,C1=0 | cell_fall | -6.06% 15.08 ps at 0.4851 ns, 12.2 fF | -2.29% 8.53 ps at 0.9519 ns, 17.02 fF |
| sg13g2_a221oi_1 | A1->Y | A2=1,B1=1,B2=0,C1=0 | fall_transition | +4.63% 2.88 ps at 0.0576 ns, 1 fF | +1.85% 3.15 ps at 0.2517 ns, 17.02 fF |
| sg13g2_a221oi_1 | A2->Y | default | cell_rise | -4.28% 20.45 ps at 1.8852 ns, 12.2 fF | -1.28% 6.95 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a221oi_1 | A2->Y | default | rise_transition | -2.21% 9.24 ps at 1.8852 ns, 12.2 fF | -1.55% 4.22 ps at 1.8852 ns, 1 fF |
| sg13g2_a221oi_1 | A2->Y | default | cell_fall | -5.81% 24.19 ps at 1.8852 ns, 12.2 fF | -2.28% 10.65 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a221oi_1 | A2->Y | default | fall_transition | -3.61% 13.86 ps at 1.8852 ns, 12.2 fF | -1.47% 6.12 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a221oi_1 | A2->Y | A1=1,B1=0,B2=0,C1=0 | cell_rise | -5.80% 25.48 ps at 1.8852 ns, 12.2 fF | -1.67% 8.38 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a221oi_1 | A2->Y | A1=1,B1=0,B2=0,C1=0 | rise_transition | -2.83% 11.10 ps at 1.8852 ns, 12.2 fF | -1.83% 4.82 ps at 1.8852 ns, 1 fF |
| sg13g2_a221oi_1 | A2->Y | A1=1,B1=0,B2=0,C1=0 | cell_fall | -5.81% 24.19 ps at 1.8852 ns, 12.2 fF | -2.28% 10.65 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a221oi_1 | A2->Y | A1=1,B1=0,B2=0,C1=0 | fall_transition | -5.01% 17.99 ps at 1.8852 ns, 12.2 fF | -1.70% 6.70 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a221oi_1 | A2->Y | A1=1,B1=0,B2=1,C1=0 | cell_rise | -5.32% 23.98 ps at 1.8852 ns, 12.2 fF | -1.41% 7.29 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a221oi_1 | A2->Y | A1=1,B1=0,B2=1,C1=0 | rise_transition | -2.28% 9.30 ps at 1.8852 ns, 12.2 fF | -1.75% 4.58 ps at 1.8852 ns, 1 fF |
| sg13g2_a221oi_1 | A2->Y | A1=1,B1=0,B2=1,C1=0 | cell_fall | -6.17% 25.03 ps at 1.8852 ns, 12.2 fF | -2.35% 10.78 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a221oi_1 | A2->Y | A1=1,B1=0,B2=1,C1=0 | fall_transition | -4.99% 18.02 ps at 1.8852 ns, 12.2 fF | +1.70% 0.82 ps at 0.069494 ns, 1 fF |
| sg13g2_a221oi_1 | A2->Y | A1=1,B1=1,B2=0,C1=0 | cell_rise | -4.28% 20.45 ps at 1.8852 ns, 12.2 fF | -1.28% 6.95 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a221oi_1 | A2->Y | A1=1,B1=1,B2=0,C1=0 | rise_transition | -2.21% 9.24 ps at 1.8852 ns, 12.2 fF | -1.55% 4.22 ps at 1.8852 ns, 1 fF |
| sg13g2_a221oi_1 | A2->Y | A1=1,B1=1,B2=0,C1=0 | cell_fall | -5.75% 18.05 ps at 0.9519 ns, 12.2 fF | -2.28% 10.60 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a221oi_1 | A2->Y | A1=1,B1=1,B2=0,C1=0 | fall_transition | -3.61% 13.86 ps at 1.8852 ns, 12.2 fF | -1.47% 6.12 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a221oi_1 | B1->Y | default | cell_rise | -6.01% 30.66 ps at 1.8852 ns, 12.2 fF | -0.93% 1.66 ps at 0.2517 ns, 3.5184 fF |
| sg13g2_a221oi_1 | B1->Y | default | rise_transition | -3.52% 15.75 ps at 1.8852 ns, 12.2 fF | +1.16% 2.02 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_a221oi_1 | B1->Y | default | cell_fall | -7.34% 28.52 ps at 1.8852 ns, 12.2 fF | -1.90% 2.85 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_a221oi_1 | B1->Y | default | fall_transition | +5.56% 2.78 ps at 0.0576 ns, 1 fF | +1.49% 1.41 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_a221oi_1 | B1->Y | A1=0,A2=0,B2=1,C1=0 | cell_rise | -8.27% 35.25 ps at 1.8852 ns, 12.2 fF | -1.28% 2.29 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_a221oi_1 | B1->Y | A1=0,A2=0,B2=1,C1=0 | rise_transition | -3.99% 15.98 ps at 1.8852 ns, 12.2 fF | +1.11% 0.77 ps at 0.1353 ns, 2.1994 fF |
| sg13g2_a221oi_1 | B1->Y | A1=0,A2=0,B2=1,C1=0 | cell_fall | -7.58% 29.31 ps at 1.8852 ns, 12.2 fF | -1.90% 2.83 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_a221oi_1 | B1->Y | A1=0,A2=0,B2=1,C1=0 | fall_transition | +7.62% 2.86 ps at 0.0576 ns, 1 fF | +1.64% 1.37 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_a221oi_1 | B1->Y | A1=0,A2=1,B2=1,C1=0 | cell_rise | -7.60% 36.30 ps at 1.8852 ns, 12.2 fF | -1.13% 2.27 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_a221oi_1 | B1->Y | A1=0,A2=1,B2=1,C1=0 | rise_transition | -3.54% 15.41 ps at 1.8852 ns, 12.2 fF | +1.17% 1.89 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_a221oi_1 | B1->Y | A1=0,A2=1,B2=1,C1=0 | cell_fall | -8.06% 30.56 ps at 1.8852 ns, 12.2 fF | -1.93% 2.88 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_a221oi_1 | B1->Y | A1=0,A2=1,B2=1,C1=0 | fall_transition | +7.58% 2.84 ps at 0.0576 ns, 1 fF | +1.66% 1.38 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_a221oi_1 | B1->Y | A1=1,A2=0,B2=1,C1=0 | cell_rise | -6.01% 30.66 ps at 1.8852 ns, 12.2 fF | -0.93% 1.66 ps at 0.2517 ns, 3.5184 fF |
| sg13g2_a221oi_1 | B1->Y | A1=1,A2=0,B2=1,C1=0 | rise_transition | -3.52% 15.75 ps at 1.8852 ns, 12.2 fF | +1.16% 2.02 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_a221oi_1 | B1->Y | A1=1,A2=0,B2=1,C1=0 | cell_fall | -7.34% 28.52 ps at 1.8852 ns, 12.2 fF | -1.90% 2.85 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_a221oi_1 | B1->Y | A1=1,A2=0,B2=1,C1=0 | fall_transition | +5.56% 2.78 ps at 0.0576 ns, 1 fF | +1.49% 1.41 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_a221oi_1 | B2->Y | default | cell_rise | -4.77% 25.97 ps at 1.8852 ns, 12.2 fF | -1.47% 6.99 ps at 0.9519 ns, 17.02 fF |
| sg13g2_a221oi_1 | B2->Y | default | rise_transition | -3.77% 17.22 ps at 1.8852 ns, 12.2 fF | -1.10% 2.20 ps at 0.9519 ns, 1 fF |
| sg13g2_a221oi_1 | B2->Y | default | cell_fall | -7.58% 28.13 ps at 1.8852 ns, 12.2 fF | -2.44% 8.01 ps at 0.9519 ns, 17.02 fF |
| sg13g2_a221oi_1 | B2->Y | default | fall_transition | -4.02% 14.97 ps at 1.8852 ns, 12.2 fF | +1.64% 0.82 ps at 0.069494 ns, 1 fF |
| sg13g2_a221oi_1 | B2->Y | A1=0,A2=0,B1=1,C1=0 | cell_rise | -6.29% 28.93 ps at 1.8852 ns, 12.2 fF | -1.75% 7.08 ps at 0.9519 ns, 17.02 fF |
| sg13g2_a221oi_1 | B2->Y | A1=0,A2=0,B1=1,C1=0 | rise_transition | -4.42% 17.97 ps at 1.8852 ns, 12.2 fF | -1.38% 2.48 ps at 0.9519 ns, 1.5997 fF |
| sg13g2_a221oi_1 | B2->Y | A1=0,A2=0,B1=1,C1=0 | cell_fall | -7.68% 28.41 ps at 1.8852 ns, 12.2 fF | -2.41% 7.86 ps at 0.9519 ns, 17.02 fF |
| sg13g2_a221oi_1 | B2->Y | A1=0,A2=0,B1=1,C1=0 | fall_transition | -5.76% 19.86 ps at 1.8852 ns, 12.2 fF | +2.09% 0.85 ps at 0.069494 ns, 1.5997 fF |
| sg13g2_a221oi_1 | B2->Y | A1=0,A2=1,B1=1,C1=0 | cell_rise | -5.80% 29.80 ps at 1.8852 ns, 12.2 fF | -1.59% 7.20 ps at 0.9519 ns, 17.02 fF |
| sg13g2_a221oi_1 | B2->Y | A1=0,A2=1,B1=1,C1=0 | rise_transition | -4.03% 17.89 ps at 1.8852 ns, 12.2 fF | -1.27% 2.39 ps at 0.9519 ns, 1 fF |
| sg13g2_a221oi_1 | B2->Y | A1=0,A2=1,B1=1,C1=0 | cell_fall | -8.15% 29.64 ps at 1.8852 ns, 12.2 fF | -2.49% 8.11 ps at 0.9519 ns, 17.02 fF |
| sg13g2_a221oi_1 | B2->Y | A1=0,A2=1,B1=1,C1=0 | fall_transition | -5.76% 20.06 ps at 1.8852 ns, 12.2 fF | +2.26% 0.85 ps at 0.069494 ns, 1 fF |
| sg13g2_a221oi_1 | B2->Y | A1=1,A2=0,B1=1,C1=0 | cell_rise | -4.77% 25.97 ps at 1.8852 ns, 12.2 fF | -1.47% 6.99 ps at 0.9519 ns, 17.02 fF |
| sg13g2_a221oi_1 | B2->Y | A1=1,A2=0,B1=1,C1=0 | rise_transition | -3.77% 17.22 ps at 1.8852 ns, 12.2 fF | -1.10% 2.20 ps at 0.9519 ns, 1 fF |
| sg13g2_a221oi_1 | B2->Y | A1=1,A2=0,B1=1,C1=0 | cell_fall | -7.58% 28.13 ps at 1.8852 ns, 12.2 fF | -2.44% 8.01 ps at 0.9519 ns, 17.02 fF |
| sg13g2_a221oi_1 | B2->Y | A1=1,A2=0,B1=1,C1=0 | fall_transition | -4.02% 14.97 ps at 1.8852 ns, 12.2 fF | +1.64% 0.82 ps at 0.069494 ns, 1 fF |
| sg13g2_a221oi_1 | C1->Y | default | cell_rise | -5.24% 22.86 ps at 0.9519 ns, 12.2 fF | -0.90% 13.84 ps at 2.1435 ns, 86.4 fF |
| sg13g2_a221oi_1 | C1->Y | default | rise_transition | -5.36% 19.41 ps at 0.9519 ns, 12.2 fF | -1.01% 1.40 ps at 0.2844 ns, 2.1994 fF |
| sg13g2_a221oi_1 | C1->Y | default | cell_fall | -10.89% 18.66 ps at 0.4851 ns, 12.2 fF | -1.34% 11.48 ps at 2.1435 ns, 86.4 fF |
| sg13g2_a221oi_1 | C1->Y | default | fall_transition | +6.71% 4.38 ps at 0.0576 ns, 12.2 fF | +1.88% 0.67 ps at 0.030494 ns, 3.5184 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=0,B1=0,B2=0 | cell_rise | -8.99% 21.64 ps at 0.4851 ns, 12.2 fF | -1.13% 13.87 ps at 2.1435 ns, 86.4 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=0,B1=0,B2=0 | rise_transition | +7.29% 2.97 ps at 0.0576 ns, 1 fF | +1.78% 0.66 ps at 0.030494 ns, 1 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=0,B1=0,B2=0 | cell_fall | -12.91% 35.10 ps at 1.8852 ns, 12.2 fF | -1.42% 2.07 ps at 2.1435 ns, 3.5184 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=0,B1=0,B2=0 | fall_transition | -8.06% 11.35 ps at 0.4851 ns, 12.2 fF | +3.22% 0.72 ps at 0.030494 ns, 3.5184 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=0,B1=0,B2=1 | cell_rise | -8.40% 22.47 ps at 0.4851 ns, 12.2 fF | -1.07% 14.63 ps at 2.1435 ns, 86.4 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=0,B1=0,B2=1 | rise_transition | -6.81% 21.05 ps at 0.9519 ns, 12.2 fF | -1.36% 1.03 ps at 0.15182 ns, 1.5997 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=0,B1=0,B2=1 | cell_fall | -13.85% 36.59 ps at 1.8852 ns, 12.2 fF | -1.66% 2.19 ps at 2.1435 ns, 3.5184 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=0,B1=0,B2=1 | fall_transition | -7.96% 11.23 ps at 0.4851 ns, 12.2 fF | +3.16% 0.71 ps at 0.030494 ns, 3.5184 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=0,B1=1,B2=0 | cell_rise | -6.73% 19.27 ps at 0.4851 ns, 12.2 fF | -1.04% 14.40 ps at 2.1435 ns, 86.4 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=0,B1=1,B2=0 | rise_transition | -6.38% 20.41 ps at 0.9519 ns, 12.2 fF | -1.09% 1.09 ps at 0.2067 ns, 2.1994 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=0,B1=1,B2=0 | cell_fall | -12.26% 33.38 ps at 1.8852 ns, 12.2 fF | -1.33% 11.36 ps at 2.1435 ns, 86.4 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=0,B1=1,B2=0 | fall_transition | +6.24% 3.66 ps at 0.0576 ns, 12.2 fF | +2.81% 0.66 ps at 0.030494 ns, 2.1994 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=1,B1=0,B2=0 | cell_rise | -8.42% 22.34 ps at 0.4851 ns, 12.2 fF | -1.08% 14.65 ps at 2.1435 ns, 86.4 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=1,B1=0,B2=0 | rise_transition | -6.73% 20.81 ps at 0.9519 ns, 12.2 fF | -1.13% 0.85 ps at 0.15182 ns, 1.5997 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=1,B1=0,B2=0 | cell_fall | -13.84% 36.56 ps at 1.8852 ns, 12.2 fF | -1.64% 2.17 ps at 2.1435 ns, 3.5184 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=1,B1=0,B2=0 | fall_transition | -8.02% 11.31 ps at 0.4851 ns, 12.2 fF | +3.16% 0.71 ps at 0.030494 ns, 3.5184 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=1,B1=0,B2=1 | cell_rise | -7.71% 22.44 ps at 0.4851 ns, 12.2 fF | -0.99% 14.73 ps at 2.1435 ns, 86.4 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=1,B1=0,B2=1 | rise_transition | -6.32% 21.27 ps at 0.9519 ns, 12.2 fF | -1.38% 1.69 ps at 0.23941 ns, 3.5184 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=1,B1=0,B2=1 | cell_fall | -14.72% 37.89 ps at 1.8852 ns, 12.2 fF | -1.88% 2.26 ps at 2.1435 ns, 3.5184 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=1,B1=0,B2=1 | fall_transition | -7.93% 11.19 ps at 0.4851 ns, 12.2 fF | +3.10% 0.69 ps at 0.030494 ns, 3.5184 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=1,B1=1,B2=0 | cell_rise | -6.19% 25.34 ps at 0.9519 ns, 12.2 fF | -0.94% 14.29 ps at 2.1435 ns, 86.4 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=1,B1=1,B2=0 | rise_transition | -5.88% 20.53 ps at 0.9519 ns, 12.2 fF | -1.29% 1.29 ps at 0.2067 ns, 1 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=1,B1=1,B2=0 | cell_fall | -13.00% 34.55 ps at 1.8852 ns, 12.2 fF | -1.41% 1.91 ps at 2.1435 ns, 3.5184 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=1,B1=1,B2=0 | fall_transition | +6.13% 3.59 ps at 0.0576 ns, 12.2 fF | +2.77% 0.65 ps at 0.030494 ns, 2.1994 fF |
| sg13g2_a221oi_1 | C1->Y | A1=1,A2=0,B1=0,B2=0 | cell_rise | -6.75% 19.17 ps at 0.4851 ns, 12.2 fF | -1.05% 14.43 ps at 2.1435 ns, 86.4 fF |
| sg13g2_a221oi_1 | C1->Y | A1=1,A2=0,B1=0,B2=0 | rise_transition | -6.31% 20.21 ps at 0.9519 ns, 12.2 fF | -0.99% 0.98 ps at 0.2067 ns, 2.1994 fF |
| sg13g2_a221oi_1 | C1->Y | A1=1,A2=0,B1=0,B2=0 | cell_fall | -12.25% 33.37 ps at 1.8852 ns, 12.2 fF | -1.33% 11.36 ps at 2.1435 ns, 86.4 fF |
| sg13g2_a221oi_1 | C1->Y | A1=1,A2=0,B1=0,B2=0 | fall_transition | +6.21% 3.65 ps at 0.0576 ns, 12.2 fF | +2.78% 0.66 ps at 0.030494 ns, 2.1994 fF |
| sg13g2_a221oi_1 | C1->Y | A1=1,A2=0,B1=0,B2=1 | cell_rise | -6.19% 25.34 ps at 0.9519 ns, 12.2 fF | -0.94% 14.29 ps at 2.1435 ns, 86.4 fF |
| sg13g2_a221oi_1 | C1->Y | A1=1,A2=0,B1=0,B2=1 | rise_transition | -5.88% 20.53 ps at 0.9519 ns, 12.2 fF | -1.29% 1.29 ps at 0.2067 ns, 1 fF |
| sg13g2_a221oi_1 | C1->Y | A1=1,A2=0,B1=0,B2=1 | cell_fall | -13.00% 34.55 ps at 1.8852 ns, 12.2 fF | -1.41% 1.91 ps at 2.1435 ns, 3.5184 fF |
| sg13g2_a221oi_1 | C1->Y | A1=1,A2=0,B1=0,B2=1 | fall_transition | +6.13% 3.59 ps at 0.0576 ns, 12.2 fF | +2.77% 0.65 ps at 0.030494 ns, 2.1994 fF |
| sg13g2_a221oi_1 | C1->Y | A1=1,A2=0,B1=1,B2=0 | cell_rise | -5.24% 22.86 ps at 0.9519 ns, 12.2 fF | -0.90% 13.84 ps at 2.1435 ns, 86.4 fF |
| sg13g2_a221oi_1 | C1->Y | A1=1,A2=0,B1=1,B2=0 | rise_transition | -5.36% 19.41 ps at 0.9519 ns, 12.2 fF | -1.01% 1.40 ps at 0.2844 ns, 2.1994 fF |
| sg13g2_a221oi_1 | C1->Y | A1=1,A2=0,B1=1,B2=0 | cell_fall | -10.89% 18.66 ps at 0.4851 ns, 12.2 fF | -1.34% 11.48 ps at 2.1435 ns, 86.4 fF |
| sg13g2_a221oi_1 | C1->Y | A1=1,A2=0,B1=1,B2=0 | fall_transition | +6.71% 4.38 ps at 0.0576 ns, 12.2 fF | +1.88% 0.67 ps at 0.030494 ns, 3.5184 fF |
| sg13g2_a22oi_1 | A1->Y | default | cell_rise | -7.04% 28.17 ps at 1.8852 ns, 12.2 fF | -1.97% 7.07 ps at 0.9519 ns, 17.02 fF |
| sg13g2_a22oi_1 | A1->Y | default | rise_transition | -2.89% 10.91 ps at 1.8852 ns, 12.2 fF | -1.67% 2.79 ps at 0.9519 ns, 1 fF |
| sg13g2_a22oi_1 | A1->Y | default | cell_fall | -5.96% 14.40 ps at 0.4851 ns, 12.2 fF | -2.25% 8.12 ps at 0.9519 ns, 17.02 fF |
| sg13g2_a22oi_1 | A1->Y | default | fall_transition | +5.12% 2.74 ps at 0.0576 ns, 1 fF | +1.76% 2.87 ps at 0.2517 ns, 17.02 fF |
| sg13g2_a22oi_1 | A1->Y | A2=1,B1=0,B2=0 | cell_rise | -8.98% 32.51 ps at 1.8852 ns, 12.2 fF | -2.46% 8.09 ps at 0.9519 ns, 17.02 fF |
| sg13g2_a22oi_1 | A1->Y | A2=1,B1=0,B2=0 | rise_transition | +6.15% 2.19 ps at 0.0576 ns, 1 fF | +1.75% 2.67 ps at 0.2517 ns, 17.02 fF |
| sg13g2_a22oi_1 | A1->Y | A2=1,B1=0,B2=0 | cell_fall | -5.96% 14.40 ps at 0.4851 ns, 12.2 fF | -2.25% 8.12 ps at 0.9519 ns, 17.02 fF |
| sg13g2_a22oi_1 | A1->Y | A2=1,B1=0,B2=0 | fall_transition | -6.24% 16.34 ps at 0.9519 ns, 12.2 fF | -1.99% 5.83 ps at 0.9519 ns, 17.02 fF |
| sg13g2_a22oi_1 | A1->Y | A2=1,B1=0,B2=1 | cell_rise | -7.04% 28.17 ps at 1.8852 ns, 12.2 fF | -1.97% 7.07 ps at 0.9519 ns, 17.02 fF |
| sg13g2_a22oi_1 | A1->Y | A2=1,B1=0,B2=1 | rise_transition | -3.92% 14.80 ps at 1.8852 ns, 12.2 fF | +1.30% 0.80 ps at 0.1353 ns, 1.5997 fF |
| sg13g2_a22oi_1 | A1->Y | A2=1,B1=0,B2=1 | cell_fall | -6.47% 15.32 ps at 0.4851 ns, 12.2 fF | -2.32% 6.21 ps at 0.4851 ns, 17.02 fF |
| sg13g2_a22oi_1 | A1->Y | A2=1,B1=0,B2=1 | fall_transition | +5.12% 2.74 ps at 0.0576 ns, 1 fF | +1.76% 2.87 ps at 0.2517 ns, 17.02 fF |
| sg13g2_a22oi_1 | A1->Y | A2=1,B1=1,B2=0 | cell_rise | -8.87% 33.12 ps at 1.8852 ns, 12.2 fF | -2.15% 7.35 ps at 0.9519 ns, 17.02 fF |
| sg13g2_a22oi_1 | A1->Y | A2=1,B1=1,B2=0 | rise_transition | +4.06% 1.64 ps at 0.0576 ns, 1 fF | -1.52% 2.39 ps at 0.9519 ns, 1 fF |
| sg13g2_a22oi_1 | A1->Y | A2=1,B1=1,B2=0 | cell_fall | -6.69% 15.68 ps at 0.4851 ns, 12.2 fF | -2.35% 8.28 ps at 0.9519 ns, 17.02 fF |
| sg13g2_a22oi_1 | A1->Y | A2=1,B1=1,B2=0 | fall_transition | +6.88% 2.79 ps at 0.0576 ns, 1 fF | -1.98% 5.78 ps at 0.9519 ns, 17.02 fF |
| sg13g2_a22oi_1 | A2->Y | default | cell_rise | -5.56% 23.85 ps at 1.8852 ns, 12.2 fF | -1.96% 9.51 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a22oi_1 | A2->Y | default | rise_transition | -3.76% 14.31 ps at 1.8852 ns, 12.2 fF | -1.48% 4.97 ps at 1.8852 ns, 7.7383 fF |
| sg13g2_a22oi_1 | A2->Y | default | cell_fall | -5.92% 23.86 ps at 1.8852 ns, 12.2 fF | -2.25% 10.25 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a22oi_1 | A2->Y | default | fall_transition | -4.02% 14.75 ps at 1.8852 ns, 12.2 fF | -1.60% 6.40 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a22oi_1 | A2->Y | A1=1,B1=0,B2=0 | cell_rise | -6.91% 27.07 ps at 1.8852 ns, 12.2 fF | -2.26% 10.15 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a22oi_1 | A2->Y | A1=1,B1=0,B2=0 | rise_transition | -4.44% 16.43 ps at 1.8852 ns, 12.2 fF | -1.82% 7.45 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a22oi_1 | A2->Y | A1=1,B1=0,B2=0 | cell_fall | -5.92% 23.86 ps at 1.8852 ns, 12.2 fF | -2.25% 10.25 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a22oi_1 | A2->Y | A1=1,B1=0,B2=0 | fall_transition | -5.38% 18.42 ps at 1.8852 ns, 12.2 fF | -1.81% 6.84 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a22oi_1 | A2->Y | A1=1,B1=0,B2=1 | cell_rise | -5.56% 23.85 ps at 1.8852 ns, 12.2 fF | -1.96% 9.51 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a22oi_1 | A2->Y | A1=1,B1=0,B2=1 | rise_transition | -4.14% 15.76 ps at 1.8852 ns, 12.2 fF | -1.57% 4.41 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_a22oi_1 | A2->Y | A1=1,B1=0,B2=1 | cell_fall | -6.22% 24.61 ps at 1.8852 ns, 12.2 fF | -2.30% 10.30 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a22oi_1 | A2->Y | A1=1,B1=0,B2=1 | fall_transition | -4.02% 14.75 ps at 1.8852 ns, 12.2 fF | -1.60% 6.40 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a22oi_1 | A2->Y | A1=1,B1=1,B2=0 | cell_rise | -6.75% 27.24 ps at 1.8852 ns, 12.2 fF | -2.11% 9.78 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a22oi_1 | A2->Y | A1=1,B1=1,B2=0 | rise_transition | -4.38% 16.34 ps at 1.8852 ns, 12.2 fF | -1.60% 4.32 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_a22oi_1 | A2->Y | A1=1,B1=1,B2=0 | cell_fall | -6.65% 25.83 ps at 1.8852 ns, 12.2 fF | -2.37% 10.46 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a22oi_1 | A2->Y | A1=1,B1=1,B2=0 | fall_transition | -5.57% 19.12 ps at 1.8852 ns, 12.2 fF | -1.80% 6.83 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a22oi_1 | B1->Y | default | cell_rise | -6.11% 16.73 ps at 0.4851 ns, 12.2 fF | -1.57% 2.83 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_a22oi_1 | B1->Y | default | rise_transition | -6.30% 19.17 ps at 0.9519 ns, 12.2 fF | +1.59% 3.31 ps at 0.2517 ns, 17.02 fF |
| sg13g2_a22oi_1 | B1->Y | default | cell_fall | -9.72% 33.18 ps at 1.8852 ns, 12.2 fF | -1.73% 6.37 ps at 1.5213 ns, 17.02 fF |
| sg13g2_a22oi_1 | B1->Y | default | fall_transition | +5.85% 2.22 ps at 0.0576 ns, 1 fF | +1.49% 2.15 ps at 0.2517 ns, 17.02 fF |
| sg13g2_a22oi_1 | B1->Y | A1=0,A2=0,B2=1 | cell_rise | -7.81% 17.73 ps at 0.4851 ns, 12.2 fF | -2.01% 2.94 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_a22oi_1 | B1->Y | A1=0,A2=0,B2=1 | rise_transition | -7.31% 19.40 ps at 0.9519 ns, 12.2 fF | +1.58% 2.22 ps at 0.1353 ns, 17.02 fF |
| sg13g2_a22oi_1 | B1->Y | A1=0,A2=0,B2=1 | cell_fall | -9.94% 33.90 ps at 1.8852 ns, 12.2 fF | -1.76% 7.38 ps at 2.1435 ns, 17.02 fF |
| sg13g2_a22oi_1 | B1->Y | A1=0,A2=0,B2=1 | fall_transition | -6.05% 19.88 ps at 1.8852 ns, 12.2 fF | +1.34% 0.95 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_a22oi_1 | B1->Y | A1=0,A2=1,B2=1 | cell_rise | -7.31% 18.82 ps at 0.4851 ns, 12.2 fF | -1.84% 3.07 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_a22oi_1 | B1->Y | A1=0,A2=1,B2=1 | rise_transition | -6.84% 20.22 ps at 0.9519 ns, 12.2 fF | +1.64% 3.30 ps at 0.2517 ns, 17.02 fF |
| sg13g2_a22oi_1 | B1->Y | A1=0,A2=1,B2=1 | cell_fall | -10.64% 35.49 ps at 1.8852 ns, 12.2 fF | -1.87% 7.70 ps at 2.1435 ns, 17.02 fF |
| sg13g2_a22oi_1 | B1->Y | A1=0,A2=1,B2=1 | fall_transition | -6.14% 20.44 ps at 1.8852 ns, 12.2 fF | +1.37% 1.83 ps at 0.2517 ns, 17.02 fF |
| sg13g2_a22oi_1 | B1->Y | A1=1,A2=0,B2=1 | cell_rise | -6.11% 16.73 ps at 0.4851 ns, 12.2 fF | -1.57% 2.83 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_a22oi_1 | B1->Y | A1=1,A2=0,B2=1 | rise_transition | -6.30% 19.17 ps at 0.9519 ns, 12.2 fF | +1.59% 3.31 ps at 0.2517 ns, 17.02 fF |
| sg13g2_a22oi_1 | B1->Y | A1=1,A2=0,B2=1 | cell_fall | -9.78% 33.36 ps at 1.8852 ns, 12.2 fF | -1.78% 7.46 ps at 2.1435 ns, 17.02 fF |
| sg13g2_a22oi_1 | B1->Y | A1=1,A2=0,B2=1 | fall_transition | +5.85% 2.22 ps at 0.0576 ns, 1 fF | +1.49% 2.15 ps at 0.2517 ns, 17.02 fF |
| sg13g2_a22oi_1 | B2->Y | default | cell_rise | -7.38% 19.05 ps at 0.4851 ns, 12.2 fF | -1.86% 3.11 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_a22oi_1 | B2->Y | default | rise_transition | -6.41% 19.01 ps at 0.9519 ns, 12.2 fF | +1.70% 3.41 ps at 0.2517 ns, 17.02 fF |
| sg13g2_a22oi_1 | B2->Y | default | cell_fall | -9.45% 25.93 ps at 0.9519 ns, 12.2 fF | -2.12% 2.84 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_a22oi_1 | B2->Y | default | fall_transition | +7.01% 2.84 ps at 0.0576 ns, 1 fF | +1.76% 2.31 ps at 0.1353 ns, 17.02 fF |
| sg13g2_a22oi_1 | B2->Y | A1=0,A2=0,B1=1 | cell_rise | -9.87% 35.58 ps at 1.8852 ns, 12.2 fF | -2.23% 3.01 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_a22oi_1 | B2->Y | A1=0,A2=0,B1=1 | rise_transition | -7.47% 13.70 ps at 0.4851 ns, 12.2 fF | +3.15% 0.89 ps at 0.030494 ns, 1 fF |
| sg13g2_a22oi_1 | B2->Y | A1=0,A2=0,B1=1 | cell_fall | -9.82% 34.96 ps at 1.8852 ns, 12.2 fF | -2.12% 2.80 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_a22oi_1 | B2->Y | A1=0,A2=0,B1=1 | fall_transition | -7.33% 18.07 ps at 0.9519 ns, 12.2 fF | +1.92% 2.31 ps at 0.1353 ns, 17.02 fF |
| sg13g2_a22oi_1 | B2->Y | A1=0,A2=1,B1=1 | cell_rise | -9.09% 21.90 ps at 0.4851 ns, 12.2 fF | -2.12% 3.25 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_a22oi_1 | B2->Y | A1=0,A2=1,B1=1 | rise_transition | +7.39% 3.12 ps at 0.0576 ns, 1 fF | -2.02% 1.30 ps at 0.1353 ns, 1.5997 fF |
| sg13g2_a22oi_1 | B2->Y | A1=0,A2=1,B1=1 | cell_fall | -10.57% 36.65 ps at 1.8852 ns, 12.2 fF | -2.16% 2.87 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_a22oi_1 | B2->Y | A1=0,A2=1,B1=1 | fall_transition | -7.33% 18.24 ps at 0.9519 ns, 12.2 fF | +1.92% 2.31 ps at 0.1353 ns, 17.02 fF |
| sg13g2_a22oi_1 | B2->Y | A1=1,A2=0,B1=1 | cell_rise | -7.38% 19.05 ps at 0.4851 ns, 12.2 fF | -1.86% 3.11 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_a22oi_1 | B2->Y | A1=1,A2=0,B1=1 | rise_transition | -6.41% 19.01 ps at 0.9519 ns, 12.2 fF | +1.70% 3.41 ps at 0.2517 ns, 17.02 fF |
| sg13g2_a22oi_1 | B2->Y | A1=1,A2=0,B1=1 | cell_fall | -9.45% 25.93 ps at 0.9519 ns, 12.2 fF | -2.12% 2.84 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_a22oi_1 | B2->Y | A1=1,A2=0,B1=1 | fall_transition | +7.01% 2.84 ps at 0.0576 ns, 1 fF | +1.76% 2.31 ps at 0.1353 ns, 17.02 fF |
| sg13g2_a21o_1 | A1->X | default | cell_rise | -4.19% 16.21 ps at 1.8852 ns, 12.2 fF | -1.72% 4.49 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_a21o_1 | A1->X | default | rise_transition | +3.39% 2.38 ps at 0.3294 ns, 12.2 fF | -1.97% 1.02 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_a21o_1 | A1->X | default | cell_fall | -4.81% 15.53 ps at 1.8852 ns, 12.2 fF | -1.84% 5.01 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_a21o_1 | A1->X | default | fall_transition | -5.21% 5.19 ps at 1.8852 ns, 12.2 fF | -1.99% 1.01 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_a21o_1 | A2->X | default | cell_rise | -4.20% 15.70 ps at 1.8852 ns, 12.2 fF | -1.64% 4.14 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_a21o_1 | A2->X | default | rise_transition | -3.60% 3.86 ps at 2.5074 ns, 12.2 fF | -1.95% 0.96 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_a21o_1 | A2->X | default | cell_fall | -4.17% 15.12 ps at 1.8852 ns, 12.2 fF | -1.36% 3.41 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_a21o_1 | A2->X | default | fall_transition | -4.66% 4.41 ps at 1.8852 ns, 12.2 fF | -1.89% 0.92 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_a21o_1 | B1->X | default | cell_rise | -6.22% 18.18 ps at 1.8852 ns, 12.2 fF | -2.34% 5.58 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_a21o_1 | B1->X | default | rise_transition | +6.08% 4.18 ps at 0.3294 ns, 12.2 fF | +5.23% 0.97 ps at 0.0576 ns, 1 fF |
| sg13g2_a21o_1 | B1->X | default | cell_fall | -3.88% 15.57 ps at 1.8852 ns, 12.2 fF | -1.54% 4.16 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_a21o_1 | B1->X | default | fall_transition | -3.90% 4.27 ps at 2.5074 ns, 12.2 fF | -1.65% 0.86 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_a21o_1 | B1->X | A1=0,A2=0 | cell_rise | -5.69% 15.39 ps at 1.8852 ns, 12.2 fF | -2.13% 4.74 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_a21o_1 | B1->X | A1=0,A2=0 | rise_transition | +5.21% 3.42 ps at 0.3294 ns, 12.2 fF | -2.11% 1.06 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_a21o_1 | B1->X | A1=0,A2=0 | cell_fall | -4.53% 14.56 ps at 1.8852 ns, 12.2 fF | -1.70% 3.64 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_a21o_1 | B1->X | A1=0,A2=0 | fall_transition | -3.88% 4.10 ps at 2.5074 ns, 12.2 fF | -1.82% 0.90 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_a21o_1 | B1->X | A1=0,A2=1 | cell_rise | -6.08% 15.74 ps at 1.8852 ns, 12.2 fF | -2.35% 4.93 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_a21o_1 | B1->X | A1=0,A2=1 | rise_transition | +5.22% 3.43 ps at 0.3294 ns, 12.2 fF | -2.14% 1.08 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_a21o_1 | B1->X | A1=0,A2=1 | cell_fall | -4.12% 14.92 ps at 1.8852 ns, 12.2 fF | -1.55% 3.71 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_a21o_1 | B1->X | A1=0,A2=1 | fall_transition | -3.90% 4.27 ps at 2.5074 ns, 12.2 fF | -1.65% 0.86 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_a21o_1 | B1->X | A1=1,A2=0 | cell_rise | -6.22% 18.18 ps at 1.8852 ns, 12.2 fF | -2.34% 5.58 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_a21o_1 | B1->X | A1=1,A2=0 | rise_transition | +6.08% 4.18 ps at 0.3294 ns, 12.2 fF | +5.23% 0.97 ps at 0.0576 ns, 1 fF |
| sg13g2_a21o_1 | B1->X | A1=1,A2=0 | cell_fall | -3.88% 15.57 ps at 1.8852 ns, 12.2 fF | -1.54% 4.16 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_a21o_1 | B1->X | A1=1,A2=0 | fall_transition | -3.60% 3.82 ps at 2.5074 ns, 12.2 fF | -1.74% 1.20 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_a21o_2 | A1->X | default | cell_rise | -4.99% 19.55 ps at 1.8852 ns, 23.9 fF | -1.97% 8.05 ps at 1.8852 ns, 32.347 fF |
| sg13g2_a21o_2 | A1->X | default | rise_transition | -4.06% 4.89 ps at 2.5074 ns, 23.9 fF | -1.71% 0.70 ps at 0.4851 ns, 3.9205 fF |
| sg13g2_a21o_2 | A1->X | default | cell_fall | -4.69% 7.90 ps at 0.0576 ns, 23.9 fF | -1.81% 7.56 ps at 1.8852 ns, 32.347 fF |
| sg13g2_a21o_2 | A1->X | default | fall_transition | -5.09% 5.43 ps at 1.8852 ns, 23.9 fF | -1.50% 1.32 ps at 1.8852 ns, 12.367 fF |
| sg13g2_a21o_2 | A2->X | default | cell_rise | -4.97% 18.72 ps at 1.8852 ns, 23.9 fF | -1.68% 3.36 ps at 0.4851 ns, 3.9205 fF |
| sg13g2_a21o_2 | A2->X | default | rise_transition | -4.33% 4.96 ps at 2.5074 ns, 23.9 fF | -1.34% 0.50 ps at 0.4851 ns, 3.9205 fF |
| sg13g2_a21o_2 | A2->X | default | cell_fall | -4.62% 8.44 ps at 0.0576 ns, 23.9 fF | -1.23% 2.87 ps at 0.4851 ns, 3.9205 fF |
| sg13g2_a21o_2 | A2->X | default | fall_transition | -4.79% 4.91 ps at 1.8852 ns, 23.9 fF | -1.18% 0.49 ps at 0.4851 ns, 3.9205 fF |
| sg13g2_a21o_2 | B1->X | default | cell_rise | -6.96% 20.94 ps at 1.8852 ns, 23.9 fF | -2.35% 4.66 ps at 0.9519 ns, 3.9205 fF |
| sg13g2_a21o_2 | B1->X | default | rise_transition | +5.43% 3.42 ps at 0.174 ns, 23.9 fF | -2.48% 1.09 ps at 0.4851 ns, 3.9205 fF |
| sg13g2_a21o_2 | B1->X | default | cell_fall | -4.82% 7.60 ps at 0.0186 ns, 23.9 fF | -1.48% 2.87 ps at 0.2517 ns, 3.9205 fF |
| sg13g2_a21o_2 | B1->X | default | fall_transition | -4.10% 4.48 ps at 1.8852 ns, 23.9 fF | -1.42% 0.64 ps at 0.4851 ns, 3.9205 fF |
| sg13g2_a21o_2 | B1->X | A1=0,A2=0 | cell_rise | -6.52% 18.45 ps at 1.8852 ns, 23.9 fF | -2.14% 4.00 ps at 0.9519 ns, 3.9205 fF |
| sg13g2_a21o_2 | B1->X | A1=0,A2=0 | rise_transition | +4.99% 3.25 ps at 0.3294 ns, 23.9 fF | +6.67% 0.92 ps at 0.0576 ns, 1 fF |
| sg13g2_a21o_2 | B1->X | A1=0,A2=0 | cell_fall | -4.93% 5.87 ps at 0.0186 ns, 23.9 fF | -1.58% 2.47 ps at 0.2517 ns, 3.9205 fF |
| sg13g2_a21o_2 | B1->X | A1=0,A2=0 | fall_transition | -4.29% 4.46 ps at 1.8852 ns, 23.9 fF | -1.60% 0.65 ps at 0.4851 ns, 3.9205 fF |
| sg13g2_a21o_2 | B1->X | A1=0,A2=1 | cell_rise | -6.91% 18.79 ps at 1.8852 ns, 23.9 fF | -2.26% 4.14 ps at 0.9519 ns, 3.9205 fF |
| sg13g2_a21o_2 | B1->X | A1=0,A2=1 | rise_transition | +5.01% 3.26 ps at 0.3294 ns, 23.9 fF | +6.54% 0.90 ps at 0.0576 ns, 1 fF |
| sg13g2_a21o_2 | B1->X | A1=0,A2=1 | cell_fall | -5.14% 7.31 ps at 0.0186 ns, 23.9 fF | -1.45% 2.54 ps at 0.2517 ns, 3.9205 fF |
| sg13g2_a21o_2 | B1->X | A1=0,A2=1 | fall_transition | -4.10% 4.48 ps at 1.8852 ns, 23.9 fF | +3.25% 0.82 ps at 0.1353 ns, 1 fF |
| sg13g2_a21o_2 | B1->X | A1=1,A2=0 | cell_rise | -6.96% 20.94 ps at 1.8852 ns, 23.9 fF | -2.35% 4.66 ps at 0.9519 ns, 3.9205 fF |
| sg13g2_a21o_2 | B1->X | A1=1,A2=0 | rise_transition | +5.43% 3.42 ps at 0.174 ns, 23.9 fF | -2.48% 1.09 ps at 0.4851 ns, 3.9205 fF |
| sg13g2_a21o_2 | B1->X | A1=1,A2=0 | cell_fall | -4.82% 7.60 ps at 0.0186 ns, 23.9 fF | -1.48% 2.87 ps at 0.2517 ns, 3.9205 fF |
| sg13g2_a21o_2 | B1->X | A1=1,A2=0 | fall_transition | -4.17% 4.99 ps at 2.5074 ns, 23.9 fF | -1.45% 0.65 ps at 0.4851 ns, 3.9205 fF |
| sg13g2_a21oi_2 | A1->Y | default | cell_rise | -12.72% 43.47 ps at 1.8852 ns, 23.9 fF | -1.99% 5.15 ps at 2.1435 ns, 12.367 fF |
| sg13g2_a21oi_2 | A1->Y | default | rise_transition | -5.68% 19.74 ps at 1.8852 ns, 23.9 fF | +1.26% 0.97 ps at 0.1353 ns, 12.367 fF |
| sg13g2_a21oi_2 | A1->Y | default | cell_fall | -9.44% 20.06 ps at 0.4851 ns, 23.9 fF | -2.25% 2.85 ps at 0.2517 ns, 12.367 fF |
| sg13g2_a21oi_2 | A1->Y | default | fall_transition | -9.21% 22.59 ps at 0.9519 ns, 23.9 fF | -1.82% 1.72 ps at 0.2517 ns, 12.367 fF |
| sg13g2_a21oi_2 | A2->Y | default | cell_rise | -9.40% 34.86 ps at 1.8852 ns, 23.9 fF | -1.73% 1.82 ps at 0.2517 ns, 3.9205 fF |
| sg13g2_a21oi_2 | A2->Y | default | rise_transition | -6.41% 22.40 ps at 1.8852 ns, 23.9 fF | +2.29% 1.01 ps at 0.069494 ns, 3.9205 fF |
| sg13g2_a21oi_2 | A2->Y | default | cell_fall | -9.49% 33.33 ps at 1.8852 ns, 23.9 fF | -1.97% 1.88 ps at 0.2517 ns, 3.9205 fF |
| sg13g2_a21oi_2 | A2->Y | default | fall_transition | -7.80% 25.35 ps at 1.8852 ns, 23.9 fF | +2.21% 0.76 ps at 0.069494 ns, 3.9205 fF |
| sg13g2_a21oi_2 | B1->Y | default | cell_rise | -9.56% 23.11 ps at 0.4851 ns, 23.9 fF | -1.51% 2.28 ps at 0.2517 ns, 14.478 fF |
| sg13g2_a21oi_2 | B1->Y | default | rise_transition | -8.88% 24.39 ps at 0.9519 ns, 23.9 fF | -1.99% 1.24 ps at 0.1353 ns, 4.23 fF |
| sg13g2_a21oi_2 | B1->Y | default | cell_fall | -15.14% 39.57 ps at 1.8852 ns, 23.9 fF | -2.05% 3.07 ps at 0.2517 ns, 37.869 fF |
| sg13g2_a21oi_2 | B1->Y | default | fall_transition | +7.31% 3.86 ps at 0.0576 ns, 23.9 fF | +5.62% 0.78 ps at 0.030494 ns, 1 fF |
| sg13g2_a21oi_2 | B1->Y | A1=0,A2=0 | cell_rise | -12.87% 19.57 ps at 0.2517 ns, 23.9 fF | -1.85% 2.78 ps at 0.2517 ns, 23.415 fF |
| sg13g2_a21oi_2 | B1->Y | A1=0,A2=0 | rise_transition | -10.87% 18.64 ps at 0.4851 ns, 23.9 fF | +2.84% 0.85 ps at 0.030494 ns, 5.5355 fF |
| sg13g2_a21oi_2 | B1->Y | A1=0,A2=0 | cell_fall | -16.24% 42.44 ps at 1.8852 ns, 23.9 fF | -2.04% 3.03 ps at 0.2517 ns, 37.869 fF |
| sg13g2_a21oi_2 | B1->Y | A1=0,A2=0 | fall_transition | -11.37% 15.29 ps at 0.4851 ns, 23.9 fF | +1.89% 3.62 ps at 0.2517 ns, 103.8 fF |
| sg13g2_a21oi_2 | B1->Y | A1=0,A2=1 | cell_rise | -12.03% 27.23 ps at 0.4851 ns, 23.9 fF | -1.68% 2.89 ps at 0.2517 ns, 23.415 fF |
| sg13g2_a21oi_2 | B1->Y | A1=0,A2=1 | rise_transition | -9.49% 25.33 ps at 0.9519 ns, 23.9 fF | +3.03% 0.97 ps at 0.030494 ns, 3.4228 fF |
| sg13g2_a21oi_2 | B1->Y | A1=0,A2=1 | cell_fall | -17.75% 44.70 ps at 1.8852 ns, 23.9 fF | -2.07% 3.08 ps at 0.2517 ns, 37.869 fF |
| sg13g2_a21oi_2 | B1->Y | A1=0,A2=1 | fall_transition | -11.30% 15.25 ps at 0.4851 ns, 23.9 fF | +1.89% 3.62 ps at 0.2517 ns, 103.8 fF |
| sg13g2_a21oi_2 | B1->Y | A1=1,A2=0 | cell_rise | -9.56% 23.11 ps at 0.4851 ns, 23.9 fF | -1.51% 2.28 ps at 0.2517 ns, 14.478 fF |
| sg13g2_a21oi_2 | B1->Y | A1=1,A2=0 | rise_transition | -8.88% 24.39 ps at 0.9519 ns, 23.9 fF | -1.99% 1.24 ps at 0.1353 ns, 4.23 fF |
| sg13g2_a21oi_2 | B1->Y | A1=1,A2=0 | cell_fall | -15.04% 31.08 ps at 0.9519 ns, 23.9 fF | -2.05% 3.07 ps at 0.2517 ns, 37.869 fF |
| sg13g2_a21oi_2 | B1->Y | A1=1,A2=0 | fall_transition | +7.31% 3.86 ps at 0.0576 ns, 23.9 fF | +5.62% 0.78 ps at 0.030494 ns, 1 fF |
| sg13g2_o21ai_1 | A1->Y | default | cell_rise | -6.07% 27.85 ps at 1.8852 ns, 12.2 fF | -1.65% 6.48 ps at 0.9519 ns, 17.02 fF |
| sg13g2_o21ai_1 | A1->Y | default | rise_transition | -4.75% 18.51 ps at 1.8852 ns, 12.2 fF | +1.86% 1.05 ps at 0.069494 ns, 1 fF |
| sg13g2_o21ai_1 | A1->Y | default | cell_fall | -8.60% 28.82 ps at 1.8852 ns, 12.2 fF | -2.49% 7.74 ps at 0.9519 ns, 17.02 fF |
| sg13g2_o21ai_1 | A1->Y | default | fall_transition | -5.71% 19.97 ps at 1.8852 ns, 12.2 fF | +2.36% 0.91 ps at 0.069494 ns, 1.5997 fF |
| sg13g2_o21ai_1 | A2->Y | default | cell_rise | -6.66% 19.38 ps at 0.4851 ns, 12.2 fF | -1.45% 4.34 ps at 0.4851 ns, 13.209 fF |
| sg13g2_o21ai_1 | A2->Y | default | rise_transition | -6.99% 21.78 ps at 0.9519 ns, 12.2 fF | -1.69% 1.95 ps at 0.2517 ns, 3.5184 fF |
| sg13g2_o21ai_1 | A2->Y | default | cell_fall | -13.19% 38.45 ps at 1.8852 ns, 12.2 fF | -2.06% 2.49 ps at 0.4851 ns, 3.5184 fF |
| sg13g2_o21ai_1 | A2->Y | default | fall_transition | -6.16% 21.10 ps at 1.8852 ns, 12.2 fF | +1.37% 4.84 ps at 0.4851 ns, 51.9 fF |
| sg13g2_o21ai_1 | B1->Y | default | cell_rise | -10.40% 15.67 ps at 0.2517 ns, 12.2 fF | -1.83% 3.90 ps at 0.39442 ns, 17.02 fF |
| sg13g2_o21ai_1 | B1->Y | default | rise_transition | +8.52% 3.10 ps at 0.0576 ns, 1 fF | +2.49% 0.83 ps at 0.030494 ns, 1.5997 fF |
| sg13g2_o21ai_1 | B1->Y | default | cell_fall | -7.94% 29.42 ps at 1.8852 ns, 12.2 fF | -1.51% 6.81 ps at 2.1435 ns, 17.02 fF |
| sg13g2_o21ai_1 | B1->Y | default | fall_transition | +9.19% 3.22 ps at 0.0576 ns, 1 fF | -1.27% 3.28 ps at 0.77021 ns, 17.02 fF |
| sg13g2_o21ai_1 | B1->Y | A1=0,A2=1 | cell_rise | -10.85% 16.18 ps at 0.2517 ns, 12.2 fF | -1.88% 3.96 ps at 0.39442 ns, 17.02 fF |
| sg13g2_o21ai_1 | B1->Y | A1=0,A2=1 | rise_transition | -9.00% 14.59 ps at 0.4851 ns, 12.2 fF | +4.03% 0.88 ps at 0.030494 ns, 1.5997 fF |
| sg13g2_o21ai_1 | B1->Y | A1=0,A2=1 | cell_fall | -11.02% 36.66 ps at 1.8852 ns, 12.2 fF | -1.85% 7.68 ps at 2.1435 ns, 17.02 fF |
| sg13g2_o21ai_1 | B1->Y | A1=0,A2=1 | fall_transition | -8.19% 20.18 ps at 0.9519 ns, 12.2 fF | +4.05% 0.93 ps at 0.030494 ns, 1 fF |
| sg13g2_o21ai_1 | B1->Y | A1=1,A2=0 | cell_rise | -10.40% 15.67 ps at 0.2517 ns, 12.2 fF | -1.83% 3.90 ps at 0.39442 ns, 17.02 fF |
| sg13g2_o21ai_1 | B1->Y | A1=1,A2=0 | rise_transition | +8.52% 3.10 ps at 0.0576 ns, 1 fF | +2.49% 0.83 ps at 0.030494 ns, 1.5997 fF |
| sg13g2_o21ai_1 | B1->Y | A1=1,A2=0 | cell_fall | -7.94% 29.42 ps at 1.8852 ns, 12.2 fF | -1.51% 6.81 ps at 2.1435 ns, 17.02 fF |
| sg13g2_o21ai_1 | B1->Y | A1=1,A2=0 | fall_transition | +9.19% 3.22 ps at 0.0576 ns, 1 fF | -1.27% 3.28 ps at 0.77021 ns, 17.02 fF |
| sg13g2_o21ai_1 | B1->Y | A1=1,A2=1 | cell_rise | -10.72% 15.97 ps at 0.2517 ns, 12.2 fF | -1.85% 3.91 ps at 0.39442 ns, 17.02 fF |
| sg13g2_o21ai_1 | B1->Y | A1=1,A2=1 | rise_transition | -9.07% 14.66 ps at 0.4851 ns, 12.2 fF | +3.96% 0.87 ps at 0.030494 ns, 1.5997 fF |
| sg13g2_o21ai_1 | B1->Y | A1=1,A2=1 | cell_fall | -12.02% 35.45 ps at 1.8852 ns, 12.2 fF | -2.02% 7.46 ps at 2.1435 ns, 17.02 fF |
| sg13g2_o21ai_1 | B1->Y | A1=1,A2=1 | fall_transition | -8.98% 14.01 ps at 0.4851 ns, 12.2 fF | +4.28% 0.86 ps at 0.030494 ns, 1.5997 fF |

### Cost

Points are arc-state points (both output edges, a coarse and a measured transient each). CPU seconds are GNU time's user plus system seconds of each ngspice deck, as the deck's cache entry recorded them when it ran (so a study read back from the cache states the cost of the runs behind it), summed; the study's decks and the final sweep's are counted apart. The check round alone runs (n1 - 1) n2 + n1 (n2 - 1) + (n1 - 1)(n2 - 1) midpoints on an n1 x n2 grid: 120 on 7 x 7, 2.45 times its 49 points.

| cell | arc-states | final grid points | study points | study / grid | study decks | study CPU s | CPU s a point | sweep CPU s |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| sg13g2_a221oi_1 | 21 | 2889 | 13539 | 4.69 | 339 | 4373.5 | 0.323 | 1146.0 |
| sg13g2_a22oi_1 | 12 | 1263 | 5619 | 4.45 | 140 | 1409.2 | 0.251 | 370.6 |
| sg13g2_a21o_1 | 5 | 324 | 1283 | 3.96 | 32 | 301.7 | 0.235 | 92.0 |
| sg13g2_a21o_2 | 5 | 393 | 1658 | 4.22 | 42 | 397.9 | 0.240 | 115.8 |
| sg13g2_a21oi_2 | 5 | 746 | 3551 | 4.76 | 91 | 634.6 | 0.179 | 141.1 |
| sg13g2_o21ai_1 | 5 | 642 | 2951 | 4.60 | 76 | 540.8 | 0.183 | 133.7 |
| all | | 6257 | 28601 | 4.57 | | 7657.6 | 0.268 | 1999.2 |

This run ran 727 of the 727 decks (study and final sweep) and read the other 0 from the cache, where an earlier run of the same deck text left them with their CPU seconds.

### Second simulation

Every grid point was run twice: in the loop (its own deck and window) and in the final sweep (a chain deck). The two must agree within 0.25% at every grid point (an arc past it fails its check). Greatest differences:
- 0.000%, 0.000 ps: rise_delay of sg13g2_a221oi_1 A1 Y state A2=1,B1=0,B2=0,C1=0 at slew 0.0186 ns, load 1 fF
- 0.000%, 0.000 ps: rise_delay of sg13g2_a221oi_1 A1 Y state A2=1,B1=0,B2=0,C1=0 at slew 0.0186 ns, load 1 fF

### Left out

None: every arc's check round passed.
## Run: midpoints 2026-12-24 20:04 UTC

Cells: sg13g2_and2_1 sg13g2_and2_2 sg13g2_and3_1 sg13g2_and3_2 sg13g2_and4_1 sg13g2_and4_2 sg13g2_or2_1 sg13g2_or2_2 sg13g2_or3_1 sg13g2_or3_2 sg13g2_or4_1 sg13g2_or4_2 sg13g2_xor2_1 sg13g2_mux2_2

Command: `alvos midpoints -corner slow_1p35V_125C -cells {sg13g2_and2_1 sg13g2_and2_2 sg13g2_and3_1 sg13g2_and3_2 sg13g2_and4_1 sg13g2_and4_2 sg13g2_or2_1 sg13g2_or2_2 sg13g2_or3_1 sg13g2_or3_2 sg13g2_or4_1 sg13g2_or4_2 sg13g2_xor2_1 sg13g2_mux2_2} -jobs 2 -rounds 6 -ratio 1.2`, run in 79 min 15 s wall on this machine (decks found in the cache are not run again) with ngspice-45. Its lines in grids/slow_1p35V_125C.tsv name this run.

Limits: at most 6 insertion rounds; an interval whose ends lie within a ratio of 1.2 is not split.

### Arcs

| cell | arc | index_1 (ns) count, added | index_2 (pF) count, added | rounds | check |
|---|---|---|---|---:|---|
| sg13g2_and2_1 | A->X | 7:  | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_and2_1 | B->X | 8: 1.7796 | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_and2_2 | A->X | 7:  | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_and2_2 | B->X | 7:  | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_and3_1 | A->X | 9: 0.89963, 1.7796 | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_and3_1 | B->X | 9: 0.89963, 1.7796 | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_and3_1 | C->X | 8: 1.7796 | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_and3_2 | A->X | 7:  | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_and3_2 | B->X | 7:  | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_and3_2 | C->X | 7:  | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_and4_1 | A->X | 9: 0.89963, 1.7796 | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_and4_1 | B->X | 9: 0.89963, 1.7796 | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_and4_1 | C->X | 7:  | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_and4_1 | D->X | 8: 1.7796 | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_and4_2 | A->X | 7:  | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_and4_2 | B->X | 7:  | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_and4_2 | C->X | 7:  | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_and4_2 | D->X | 7:  | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_or2_1 | A->X | 7:  | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_or2_1 | B->X | 7:  | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_or2_2 | A->X | 7:  | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_or2_2 | B->X | 7:  | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_or3_1 | A->X | 7:  | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_or3_1 | B->X | 7:  | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_or3_1 | C->X | 7:  | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_or3_2 | A->X | 7:  | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_or3_2 | B->X | 7:  | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_or3_2 | C->X | 7:  | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_or4_1 | A->X | 7:  | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_or4_1 | B->X | 7:  | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_or4_1 | C->X | 7:  | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_or4_1 | D->X | 8: 1.7796 | 10: 0.0021994, 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_or4_2 | A->X | 7:  | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_or4_2 | B->X | 7:  | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_or4_2 | C->X | 8: 0.23941 | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_or4_2 | D->X | 9: 0.23941, 1.7796 | 10: 0.00684105, 0.0178931, 0.0289378 | 3 | pass |
| sg13g2_xor2_1 | A->X | 9: 0.042388, 1.7796 | 11: 0.00483736, 0.0106393, 0.0157784, 0.0302093 | 3 | pass |
| sg13g2_xor2_1 | B->X | 13: 0.042388, 0.06399, 0.12965, 0.1502, 0.23941, 1.7796 | 12: 0.0021994, 0.00483736, 0.00717398, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_mux2_2 | A0->X | 7:  | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_mux2_2 | A1->X | 7:  | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_mux2_2 | S->X | 10: 0.042388, 0.89963, 1.7796 | 9: 0.00684105, 0.0178931 | 2 | pass |

### Tables

Worst midpoint error of each table on the kit's grid (first round) and in the check round; the worst is the point furthest past the bar (the smaller of its two ratios to 5% and 2 ps). Errors are table minus ngspice.

| cell | arc | group | table | kit grid | check round |
|---|---|---|---|---|---|
| sg13g2_and2_1 | A->X | default | cell_rise | -4.96% 15.82 ps at 1.8852 ns, 12.2 fF | -1.83% 3.88 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_and2_1 | A->X | default | rise_transition | -3.89% 4.57 ps at 2.5074 ns, 12.2 fF | -1.95% 1.04 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_and2_1 | A->X | default | cell_fall | -4.94% 14.86 ps at 1.8852 ns, 12.2 fF | -1.91% 4.87 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_and2_1 | A->X | default | fall_transition | -3.96% 4.22 ps at 2.5074 ns, 12.2 fF | -1.94% 0.95 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_and2_1 | B->X | default | cell_rise | -5.03% 15.65 ps at 1.8852 ns, 12.2 fF | -1.75% 3.64 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_and2_1 | B->X | default | rise_transition | -4.45% 5.06 ps at 2.5074 ns, 12.2 fF | -2.16% 1.10 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_and2_1 | B->X | default | cell_fall | -4.28% 14.55 ps at 1.8852 ns, 12.2 fF | -1.77% 4.07 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_and2_1 | B->X | default | fall_transition | -3.30% 3.26 ps at 2.5074 ns, 12.2 fF | -1.90% 0.89 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_and2_2 | A->X | default | cell_rise | -5.06% 15.00 ps at 0.9519 ns, 23.9 fF | -2.01% 7.96 ps at 1.8852 ns, 32.347 fF |
| sg13g2_and2_2 | A->X | default | rise_transition | -3.92% 4.52 ps at 1.8852 ns, 23.9 fF | -1.55% 0.67 ps at 0.4851 ns, 3.9205 fF |
| sg13g2_and2_2 | A->X | default | cell_fall | -5.00% 14.18 ps at 0.9519 ns, 23.9 fF | -2.06% 7.76 ps at 1.8852 ns, 32.347 fF |
| sg13g2_and2_2 | A->X | default | fall_transition | -4.25% 4.46 ps at 1.8852 ns, 23.9 fF | -1.68% 0.66 ps at 0.4851 ns, 3.9205 fF |
| sg13g2_and2_2 | B->X | default | cell_rise | -5.06% 18.40 ps at 1.8852 ns, 23.9 fF | -2.03% 7.76 ps at 1.8852 ns, 32.347 fF |
| sg13g2_and2_2 | B->X | default | rise_transition | -4.20% 4.60 ps at 1.8852 ns, 23.9 fF | -1.67% 1.48 ps at 1.8852 ns, 12.367 fF |
| sg13g2_and2_2 | B->X | default | cell_fall | -4.64% 14.23 ps at 0.9519 ns, 23.9 fF | -1.87% 7.69 ps at 1.8852 ns, 32.347 fF |
| sg13g2_and2_2 | B->X | default | fall_transition | -3.97% 3.96 ps at 1.8852 ns, 23.9 fF | -1.78% 0.68 ps at 0.4851 ns, 3.9205 fF |
| sg13g2_and3_1 | A->X | default | cell_rise | -4.41% 17.06 ps at 1.8852 ns, 12.2 fF | -1.61% 3.22 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_and3_1 | A->X | default | rise_transition | -4.58% 5.65 ps at 2.5074 ns, 12.2 fF | -1.44% 0.66 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_and3_1 | A->X | default | cell_fall | -5.26% 16.02 ps at 1.8852 ns, 12.2 fF | -1.89% 3.14 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_and3_1 | A->X | default | fall_transition | -4.57% 5.03 ps at 2.5074 ns, 12.2 fF | -1.69% 0.64 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_and3_1 | B->X | default | cell_rise | -4.42% 17.03 ps at 1.8852 ns, 12.2 fF | -1.42% 2.90 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_and3_1 | B->X | default | rise_transition | -5.13% 6.21 ps at 2.5074 ns, 12.2 fF | -1.44% 0.64 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_and3_1 | B->X | default | cell_fall | -4.62% 15.84 ps at 1.8852 ns, 12.2 fF | -1.83% 3.40 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_and3_1 | B->X | default | fall_transition | -4.10% 4.21 ps at 2.5074 ns, 12.2 fF | -1.68% 0.62 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_and3_1 | C->X | default | cell_rise | -4.55% 16.08 ps at 1.8852 ns, 12.2 fF | -1.42% 2.81 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_and3_1 | C->X | default | rise_transition | -5.20% 6.23 ps at 2.5074 ns, 12.2 fF | -1.90% 1.01 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_and3_1 | C->X | default | cell_fall | -4.18% 15.71 ps at 1.8852 ns, 12.2 fF | -1.81% 4.65 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_and3_1 | C->X | default | fall_transition | -3.77% 3.75 ps at 2.5074 ns, 12.2 fF | -2.04% 0.97 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_and3_2 | A->X | default | cell_rise | -4.91% 7.52 ps at 0.0186 ns, 23.9 fF | -1.82% 8.52 ps at 1.8852 ns, 32.347 fF |
| sg13g2_and3_2 | A->X | default | rise_transition | -4.35% 5.33 ps at 1.8852 ns, 23.9 fF | +2.45% 0.67 ps at 0.1353 ns, 1 fF |
| sg13g2_and3_2 | A->X | default | cell_fall | -5.22% 18.96 ps at 1.8852 ns, 23.9 fF | -2.21% 8.40 ps at 1.8852 ns, 32.347 fF |
| sg13g2_and3_2 | A->X | default | fall_transition | -4.85% 5.20 ps at 1.8852 ns, 23.9 fF | -1.78% 0.71 ps at 0.4851 ns, 3.9205 fF |
| sg13g2_and3_2 | B->X | default | cell_rise | -4.57% 7.51 ps at 0.0186 ns, 23.9 fF | -1.82% 8.39 ps at 1.8852 ns, 32.347 fF |
| sg13g2_and3_2 | B->X | default | rise_transition | -4.77% 5.64 ps at 1.8852 ns, 23.9 fF | -1.57% 1.51 ps at 1.8852 ns, 12.367 fF |
| sg13g2_and3_2 | B->X | default | cell_fall | -4.83% 15.13 ps at 0.9519 ns, 23.9 fF | -2.03% 8.40 ps at 1.8852 ns, 32.347 fF |
| sg13g2_and3_2 | B->X | default | fall_transition | -4.62% 4.75 ps at 1.8852 ns, 23.9 fF | -1.85% 0.72 ps at 0.4851 ns, 3.9205 fF |
| sg13g2_and3_2 | C->X | default | cell_rise | -4.58% 18.52 ps at 1.8852 ns, 23.9 fF | -1.79% 7.58 ps at 1.8852 ns, 32.347 fF |
| sg13g2_and3_2 | C->X | default | rise_transition | -4.89% 5.63 ps at 1.8852 ns, 23.9 fF | -1.60% 1.47 ps at 1.8852 ns, 12.367 fF |
| sg13g2_and3_2 | C->X | default | cell_fall | -4.61% 5.50 ps at 0.0186 ns, 23.9 fF | -1.90% 8.40 ps at 1.8852 ns, 32.347 fF |
| sg13g2_and3_2 | C->X | default | fall_transition | -4.49% 4.51 ps at 1.8852 ns, 23.9 fF | -1.83% 0.94 ps at 0.9519 ns, 3.9205 fF |
| sg13g2_and4_1 | A->X | default | cell_rise | -4.12% 6.62 ps at 0.0186 ns, 12.2 fF | -1.48% 3.45 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_and4_1 | A->X | default | rise_transition | -5.02% 6.48 ps at 2.5074 ns, 12.2 fF | -1.28% 0.64 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_and4_1 | A->X | default | cell_fall | -5.50% 17.04 ps at 1.8852 ns, 12.2 fF | -1.94% 3.37 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_and4_1 | A->X | default | fall_transition | -5.19% 5.19 ps at 1.8852 ns, 12.2 fF | -1.82% 0.71 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_and4_1 | B->X | default | cell_rise | -4.00% 18.14 ps at 1.8852 ns, 12.2 fF | -1.25% 3.00 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_and4_1 | B->X | default | rise_transition | -5.51% 7.06 ps at 2.5074 ns, 12.2 fF | -1.62% 0.70 ps at 0.2517 ns, 2.9187 fF |
| sg13g2_and4_1 | B->X | default | cell_fall | -4.88% 16.95 ps at 1.8852 ns, 12.2 fF | -1.89% 3.63 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_and4_1 | B->X | default | fall_transition | -4.67% 4.98 ps at 2.5074 ns, 12.2 fF | -1.78% 0.68 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_and4_1 | C->X | default | cell_rise | -4.02% 17.25 ps at 1.8852 ns, 12.2 fF | -1.45% 6.53 ps at 1.8852 ns, 17.02 fF |
| sg13g2_and4_1 | C->X | default | rise_transition | -5.69% 7.27 ps at 2.5074 ns, 12.2 fF | -1.94% 1.46 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_and4_1 | C->X | default | cell_fall | -4.45% 16.89 ps at 1.8852 ns, 12.2 fF | -1.94% 6.44 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_and4_1 | C->X | default | fall_transition | -4.43% 4.58 ps at 2.5074 ns, 12.2 fF | -2.11% 1.04 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_and4_1 | D->X | default | cell_rise | -3.91% 15.44 ps at 1.8852 ns, 12.2 fF | -1.20% 3.35 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_and4_1 | D->X | default | rise_transition | -5.67% 6.46 ps at 1.8852 ns, 12.2 fF | -1.30% 0.72 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_and4_1 | D->X | default | cell_fall | -4.13% 16.82 ps at 1.8852 ns, 12.2 fF | -1.84% 5.14 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_and4_1 | D->X | default | fall_transition | -4.25% 4.32 ps at 2.5074 ns, 12.2 fF | -2.13% 1.04 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_and4_2 | A->X | default | cell_rise | -5.07% 9.59 ps at 0.0186 ns, 23.9 fF | -1.67% 8.98 ps at 1.8852 ns, 32.347 fF |
| sg13g2_and4_2 | A->X | default | rise_transition | -4.51% 5.85 ps at 1.8852 ns, 23.9 fF | -1.40% 1.50 ps at 1.8852 ns, 12.367 fF |
| sg13g2_and4_2 | A->X | default | cell_fall | -5.44% 19.96 ps at 1.8852 ns, 23.9 fF | -2.33% 8.98 ps at 1.8852 ns, 32.347 fF |
| sg13g2_and4_2 | A->X | default | fall_transition | -5.39% 5.91 ps at 1.8852 ns, 23.9 fF | -1.85% 0.74 ps at 0.4851 ns, 3.9205 fF |
| sg13g2_and4_2 | B->X | default | cell_rise | -4.66% 9.58 ps at 0.0186 ns, 23.9 fF | -1.66% 8.86 ps at 1.8852 ns, 32.347 fF |
| sg13g2_and4_2 | B->X | default | rise_transition | -5.00% 6.32 ps at 1.8852 ns, 23.9 fF | -1.44% 1.48 ps at 1.8852 ns, 12.367 fF |
| sg13g2_and4_2 | B->X | default | cell_fall | -5.04% 20.17 ps at 1.8852 ns, 23.9 fF | -2.16% 9.03 ps at 1.8852 ns, 32.347 fF |
| sg13g2_and4_2 | B->X | default | fall_transition | -5.20% 5.49 ps at 1.8852 ns, 23.9 fF | -1.92% 0.76 ps at 0.4851 ns, 3.9205 fF |
| sg13g2_and4_2 | C->X | default | cell_rise | -4.47% 10.13 ps at 0.0576 ns, 23.9 fF | -1.59% 8.01 ps at 1.8852 ns, 32.347 fF |
| sg13g2_and4_2 | C->X | default | rise_transition | -5.26% 6.53 ps at 1.8852 ns, 23.9 fF | -1.52% 1.52 ps at 1.8852 ns, 12.367 fF |
| sg13g2_and4_2 | C->X | default | cell_fall | -4.73% 5.87 ps at 0.0186 ns, 23.9 fF | -2.04% 9.08 ps at 1.8852 ns, 32.347 fF |
| sg13g2_and4_2 | C->X | default | fall_transition | -5.09% 5.26 ps at 1.8852 ns, 23.9 fF | -1.93% 1.01 ps at 0.9519 ns, 3.9205 fF |
| sg13g2_and4_2 | D->X | default | cell_rise | -4.48% 10.40 ps at 0.0576 ns, 23.9 fF | -1.44% 6.71 ps at 1.8852 ns, 32.347 fF |
| sg13g2_and4_2 | D->X | default | rise_transition | -5.23% 6.30 ps at 1.8852 ns, 23.9 fF | -1.45% 1.38 ps at 1.8852 ns, 12.367 fF |
| sg13g2_and4_2 | D->X | default | cell_fall | -4.79% 6.14 ps at 0.0186 ns, 23.9 fF | -1.93% 9.07 ps at 1.8852 ns, 32.347 fF |
| sg13g2_and4_2 | D->X | default | fall_transition | -4.98% 5.09 ps at 1.8852 ns, 23.9 fF | -1.89% 0.99 ps at 0.9519 ns, 3.9205 fF |
| sg13g2_or2_1 | A->X | default | cell_rise | -4.84% 15.66 ps at 1.8852 ns, 12.2 fF | -1.96% 4.29 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_or2_1 | A->X | default | rise_transition | +5.10% 3.37 ps at 0.3294 ns, 12.2 fF | -2.07% 1.04 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_or2_1 | A->X | default | cell_fall | -4.32% 14.99 ps at 1.8852 ns, 12.2 fF | -1.65% 4.93 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_or2_1 | A->X | default | fall_transition | -4.43% 4.38 ps at 1.8852 ns, 12.2 fF | -1.76% 1.20 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_or2_1 | B->X | default | cell_rise | -5.86% 16.07 ps at 1.8852 ns, 12.2 fF | -2.27% 5.12 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_or2_1 | B->X | default | rise_transition | +5.14% 3.42 ps at 0.3294 ns, 12.2 fF | -2.04% 1.07 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_or2_1 | B->X | default | cell_fall | -3.99% 15.21 ps at 1.8852 ns, 12.2 fF | -1.52% 3.85 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_or2_1 | B->X | default | fall_transition | -3.72% 4.23 ps at 2.5074 ns, 12.2 fF | -1.54% 0.85 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_or2_2 | A->X | default | cell_rise | -5.11% 19.21 ps at 1.8852 ns, 23.9 fF | -2.07% 8.15 ps at 1.8852 ns, 32.347 fF |
| sg13g2_or2_2 | A->X | default | rise_transition | +4.62% 3.00 ps at 0.2517 ns, 23.9 fF | -1.90% 0.75 ps at 0.4851 ns, 3.9205 fF |
| sg13g2_or2_2 | A->X | default | cell_fall | -4.82% 8.25 ps at 0.0576 ns, 23.9 fF | -1.78% 7.59 ps at 1.8852 ns, 32.347 fF |
| sg13g2_or2_2 | A->X | default | fall_transition | -4.24% 4.61 ps at 1.8852 ns, 23.9 fF | -1.34% 1.22 ps at 1.8852 ns, 12.367 fF |
| sg13g2_or2_2 | B->X | default | cell_rise | -5.76% 19.20 ps at 1.8852 ns, 23.9 fF | -2.39% 8.41 ps at 1.8852 ns, 32.347 fF |
| sg13g2_or2_2 | B->X | default | rise_transition | +4.69% 2.95 ps at 0.174 ns, 23.9 fF | -1.72% 0.69 ps at 0.4851 ns, 3.9205 fF |
| sg13g2_or2_2 | B->X | default | cell_fall | -5.06% 7.62 ps at 0.0186 ns, 23.9 fF | -1.68% 7.95 ps at 1.8852 ns, 32.347 fF |
| sg13g2_or2_2 | B->X | default | fall_transition | -3.73% 4.32 ps at 1.8852 ns, 23.9 fF | +2.52% 0.69 ps at 0.1353 ns, 1 fF |
| sg13g2_or3_1 | A->X | default | cell_rise | -4.34% 16.74 ps at 1.8852 ns, 12.2 fF | -1.87% 3.72 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_or3_1 | A->X | default | rise_transition | +4.61% 3.09 ps at 0.3294 ns, 12.2 fF | -2.16% 1.09 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_or3_1 | A->X | default | cell_fall | -4.23% 15.07 ps at 1.8852 ns, 12.2 fF | -1.46% 5.52 ps at 1.8852 ns, 17.02 fF |
| sg13g2_or3_1 | A->X | default | fall_transition | -5.57% 5.89 ps at 1.8852 ns, 12.2 fF | -1.94% 1.38 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_or3_1 | B->X | default | cell_rise | -4.92% 16.93 ps at 1.8852 ns, 12.2 fF | -2.03% 6.00 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_or3_1 | B->X | default | rise_transition | +4.76% 3.17 ps at 0.3294 ns, 12.2 fF | -2.19% 1.12 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_or3_1 | B->X | default | cell_fall | -4.04% 16.46 ps at 1.8852 ns, 12.2 fF | -1.51% 6.47 ps at 1.8852 ns, 17.02 fF |
| sg13g2_or3_1 | B->X | default | fall_transition | -5.26% 5.65 ps at 1.8852 ns, 12.2 fF | -2.01% 0.82 ps at 0.2517 ns, 2.9187 fF |
| sg13g2_or3_1 | C->X | default | cell_rise | -5.82% 17.06 ps at 1.8852 ns, 12.2 fF | -2.30% 5.56 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_or3_1 | C->X | default | rise_transition | -4.73% 5.68 ps at 2.5074 ns, 12.2 fF | -2.17% 1.15 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_or3_1 | C->X | default | cell_fall | -4.34% 6.65 ps at 0.0186 ns, 12.2 fF | -1.43% 5.31 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_or3_1 | C->X | default | fall_transition | -4.26% 5.05 ps at 2.5074 ns, 12.2 fF | +2.37% 0.69 ps at 0.1353 ns, 1 fF |
| sg13g2_or3_2 | A->X | default | cell_rise | -4.73% 15.68 ps at 0.9519 ns, 23.9 fF | -1.94% 8.72 ps at 1.8852 ns, 32.347 fF |
| sg13g2_or3_2 | A->X | default | rise_transition | -4.29% 5.17 ps at 2.5074 ns, 23.9 fF | -1.95% 0.77 ps at 0.4851 ns, 3.9205 fF |
| sg13g2_or3_2 | A->X | default | cell_fall | -4.66% 10.42 ps at 0.0576 ns, 23.9 fF | -1.56% 6.77 ps at 1.8852 ns, 32.347 fF |
| sg13g2_or3_2 | A->X | default | fall_transition | -5.10% 5.85 ps at 1.8852 ns, 23.9 fF | -1.34% 1.27 ps at 1.8852 ns, 12.367 fF |
| sg13g2_or3_2 | B->X | default | cell_rise | -5.18% 20.43 ps at 1.8852 ns, 23.9 fF | -2.15% 8.86 ps at 1.8852 ns, 32.347 fF |
| sg13g2_or3_2 | B->X | default | rise_transition | -4.44% 5.49 ps at 2.5074 ns, 23.9 fF | -1.96% 0.77 ps at 0.4851 ns, 3.9205 fF |
| sg13g2_or3_2 | B->X | default | cell_fall | -4.59% 9.43 ps at 0.0186 ns, 23.9 fF | -1.64% 8.08 ps at 1.8852 ns, 32.347 fF |
| sg13g2_or3_2 | B->X | default | fall_transition | -4.74% 5.61 ps at 1.8852 ns, 23.9 fF | -1.30% 1.29 ps at 1.8852 ns, 12.367 fF |
| sg13g2_or3_2 | C->X | default | cell_rise | -5.76% 20.12 ps at 1.8852 ns, 23.9 fF | -2.41% 8.88 ps at 1.8852 ns, 32.347 fF |
| sg13g2_or3_2 | C->X | default | rise_transition | -4.64% 5.36 ps at 1.8852 ns, 23.9 fF | -1.86% 0.75 ps at 0.4851 ns, 3.9205 fF |
| sg13g2_or3_2 | C->X | default | cell_fall | -5.07% 9.44 ps at 0.0186 ns, 23.9 fF | -1.60% 8.24 ps at 1.8852 ns, 32.347 fF |
| sg13g2_or3_2 | C->X | default | fall_transition | -4.38% 3.39 ps at 0.174 ns, 23.9 fF | -1.23% 1.29 ps at 1.8852 ns, 12.367 fF |
| sg13g2_or4_1 | A->X | default | cell_rise | -4.36% 18.00 ps at 1.8852 ns, 12.2 fF | -1.92% 5.37 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_or4_1 | A->X | default | rise_transition | +4.18% 2.85 ps at 0.3294 ns, 12.2 fF | -2.22% 1.16 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_or4_1 | A->X | default | cell_fall | -3.59% 9.23 ps at 0.0576 ns, 12.2 fF | -1.03% 2.58 ps at 0.2517 ns, 2.9187 fF |
| sg13g2_or4_1 | A->X | default | fall_transition | -5.93% 6.75 ps at 1.8852 ns, 12.2 fF | -1.82% 1.37 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_or4_1 | B->X | default | cell_rise | -4.75% 18.11 ps at 1.8852 ns, 12.2 fF | -2.04% 6.77 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_or4_1 | B->X | default | rise_transition | +4.36% 2.94 ps at 0.3294 ns, 12.2 fF | -2.20% 1.14 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_or4_1 | B->X | default | cell_fall | -3.53% 16.15 ps at 1.8852 ns, 12.2 fF | -1.19% 5.72 ps at 1.8852 ns, 17.02 fF |
| sg13g2_or4_1 | B->X | default | fall_transition | -5.84% 6.83 ps at 1.8852 ns, 12.2 fF | -1.78% 1.41 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_or4_1 | C->X | default | cell_rise | -5.30% 18.12 ps at 1.8852 ns, 12.2 fF | -2.25% 6.57 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_or4_1 | C->X | default | rise_transition | -4.56% 5.27 ps at 2.5074 ns, 12.2 fF | -2.22% 1.16 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_or4_1 | C->X | default | cell_fall | -3.78% 8.42 ps at 0.0186 ns, 12.2 fF | -1.32% 6.83 ps at 1.8852 ns, 17.02 fF |
| sg13g2_or4_1 | C->X | default | fall_transition | -5.35% 6.25 ps at 1.8852 ns, 12.2 fF | -1.61% 1.31 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_or4_1 | D->X | default | cell_rise | -6.18% 18.07 ps at 1.8852 ns, 12.2 fF | -2.04% 4.68 ps at 0.9519 ns, 7.7383 fF |
| sg13g2_or4_1 | D->X | default | rise_transition | -5.25% 6.46 ps at 2.5074 ns, 12.2 fF | -1.51% 0.85 ps at 0.9519 ns, 3.5184 fF |
| sg13g2_or4_1 | D->X | default | cell_fall | -4.42% 8.45 ps at 0.0186 ns, 12.2 fF | -1.13% 4.12 ps at 0.9519 ns, 7.7383 fF |
| sg13g2_or4_1 | D->X | default | fall_transition | -4.68% 3.78 ps at 0.174 ns, 12.2 fF | -0.82% 0.34 ps at 0.2517 ns, 1.5997 fF |
| sg13g2_or4_2 | A->X | default | cell_rise | -4.73% 16.63 ps at 0.9519 ns, 23.9 fF | -2.00% 9.47 ps at 1.8852 ns, 32.347 fF |
| sg13g2_or4_2 | A->X | default | rise_transition | -4.74% 5.84 ps at 2.5074 ns, 23.9 fF | -1.98% 0.80 ps at 0.4851 ns, 3.9205 fF |
| sg13g2_or4_2 | A->X | default | cell_fall | -4.07% 12.15 ps at 0.0576 ns, 23.9 fF | -1.11% 4.25 ps at 0.4851 ns, 32.347 fF |
| sg13g2_or4_2 | A->X | default | fall_transition | -5.29% 5.11 ps at 0.4851 ns, 23.9 fF | +1.56% 0.70 ps at 0.2517 ns, 1 fF |
| sg13g2_or4_2 | B->X | default | cell_rise | -5.05% 21.58 ps at 1.8852 ns, 23.9 fF | -2.16% 9.61 ps at 1.8852 ns, 32.347 fF |
| sg13g2_or4_2 | B->X | default | rise_transition | -4.80% 5.96 ps at 2.5074 ns, 23.9 fF | -1.99% 0.79 ps at 0.4851 ns, 3.9205 fF |
| sg13g2_or4_2 | B->X | default | cell_fall | -4.02% 11.72 ps at 0.0576 ns, 23.9 fF | -1.27% 6.93 ps at 1.8852 ns, 32.347 fF |
| sg13g2_or4_2 | B->X | default | fall_transition | -5.32% 5.22 ps at 0.4851 ns, 23.9 fF | +2.31% 1.04 ps at 0.2517 ns, 1 fF |
| sg13g2_or4_2 | C->X | default | cell_rise | -5.50% 21.53 ps at 1.8852 ns, 23.9 fF | -2.34% 9.60 ps at 1.8852 ns, 32.347 fF |
| sg13g2_or4_2 | C->X | default | rise_transition | -4.91% 5.54 ps at 1.8852 ns, 23.9 fF | -1.99% 0.80 ps at 0.4851 ns, 3.9205 fF |
| sg13g2_or4_2 | C->X | default | cell_fall | -4.25% 11.26 ps at 0.0186 ns, 23.9 fF | -1.43% 8.40 ps at 1.8852 ns, 32.347 fF |
| sg13g2_or4_2 | C->X | default | fall_transition | -5.19% 4.80 ps at 0.174 ns, 23.9 fF | -1.34% 1.52 ps at 0.4851 ns, 32.347 fF |
| sg13g2_or4_2 | D->X | default | cell_rise | -6.06% 21.10 ps at 1.8852 ns, 23.9 fF | -2.11% 5.51 ps at 0.9519 ns, 12.367 fF |
| sg13g2_or4_2 | D->X | default | rise_transition | -5.17% 6.08 ps at 1.8852 ns, 23.9 fF | -1.91% 0.77 ps at 0.4851 ns, 3.9205 fF |
| sg13g2_or4_2 | D->X | default | cell_fall | -4.83% 11.28 ps at 0.0186 ns, 23.9 fF | -1.26% 3.85 ps at 0.4851 ns, 3.9205 fF |
| sg13g2_or4_2 | D->X | default | fall_transition | -5.22% 4.82 ps at 0.174 ns, 23.9 fF | -0.97% 0.72 ps at 0.9519 ns, 3.9205 fF |
| sg13g2_xor2_1 | A->X | default | cell_rise | +6.74% 29.34 ps at 2.5074 ns, 12.2 fF | +1.73% 5.98 ps at 1.263 ns, 13.209 fF |
| sg13g2_xor2_1 | A->X | default | rise_transition | -5.24% 18.92 ps at 1.8852 ns, 12.2 fF | +2.24% 0.98 ps at 0.069494 ns, 1 fF |
| sg13g2_xor2_1 | A->X | default | cell_fall | -3.33% 4.58 ps at 0.0576 ns, 12.2 fF | +1.90% 5.06 ps at 1.263 ns, 7.7383 fF |
| sg13g2_xor2_1 | A->X | default | fall_transition | -6.27% 20.96 ps at 1.8852 ns, 12.2 fF | +2.06% 0.92 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_xor2_1 | A->X | B=0 | cell_rise | -2.84% 11.02 ps at 1.8852 ns, 12.2 fF | -1.63% 4.12 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_xor2_1 | A->X | B=0 | rise_transition | +4.39% 6.01 ps at 1.263 ns, 12.2 fF | +1.09% 0.57 ps at 0.2517 ns, 2.9187 fF |
| sg13g2_xor2_1 | A->X | B=0 | cell_fall | -4.57% 14.18 ps at 1.8852 ns, 12.2 fF | -1.48% 3.19 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_xor2_1 | A->X | B=0 | fall_transition | -3.66% 4.02 ps at 2.5074 ns, 12.2 fF | -1.54% 0.81 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_xor2_1 | A->X | B=1 | cell_rise | -7.60% 29.59 ps at 1.8852 ns, 12.2 fF | -1.73% 2.66 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_xor2_1 | A->X | B=1 | rise_transition | -5.24% 18.92 ps at 1.8852 ns, 12.2 fF | +2.24% 0.98 ps at 0.069494 ns, 1 fF |
| sg13g2_xor2_1 | A->X | B=1 | cell_fall | -7.73% 28.51 ps at 1.8852 ns, 12.2 fF | -2.06% 3.79 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_xor2_1 | A->X | B=1 | fall_transition | -6.27% 20.96 ps at 1.8852 ns, 12.2 fF | +2.06% 0.92 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_xor2_1 | B->X | default | cell_rise | +5.72% 17.74 ps at 1.263 ns, 12.2 fF | +1.70% 5.89 ps at 2.5074 ns, 8.9066 fF |
| sg13g2_xor2_1 | B->X | default | rise_transition | -4.73% 16.92 ps at 1.8852 ns, 12.2 fF | +1.71% 2.49 ps at 0.2067 ns, 13.209 fF |
| sg13g2_xor2_1 | B->X | default | cell_fall | +4.41% 11.03 ps at 0.6408 ns, 12.2 fF | -2.11% 12.14 ps at 0.9519 ns, 51.9 fF |
| sg13g2_xor2_1 | B->X | default | fall_transition | +8.64% 2.99 ps at 0.0576 ns, 1 fF | +1.72% 6.07 ps at 0.4851 ns, 51.9 fF |
| sg13g2_xor2_1 | B->X | A=0 | cell_rise | -3.40% 11.56 ps at 1.8852 ns, 12.2 fF | -1.40% 3.18 ps at 0.9519 ns, 3.5184 fF |
| sg13g2_xor2_1 | B->X | A=0 | rise_transition | +3.58% 4.95 ps at 0.9519 ns, 12.2 fF | +0.72% 0.47 ps at 0.4851 ns, 3.5184 fF |
| sg13g2_xor2_1 | B->X | A=0 | cell_fall | -4.17% 14.13 ps at 1.8852 ns, 12.2 fF | -1.32% 3.09 ps at 0.9519 ns, 3.5184 fF |
| sg13g2_xor2_1 | B->X | A=0 | fall_transition | -2.89% 3.25 ps at 2.5074 ns, 12.2 fF | -0.92% 0.47 ps at 0.9519 ns, 1.5997 fF |
| sg13g2_xor2_1 | B->X | A=1 | cell_rise | -10.21% 36.56 ps at 1.8852 ns, 12.2 fF | -1.56% 7.03 ps at 0.9519 ns, 31.2 fF |
| sg13g2_xor2_1 | B->X | A=1 | rise_transition | +5.97% 2.03 ps at 0.0576 ns, 1 fF | -1.64% 2.39 ps at 0.9519 ns, 1 fF |
| sg13g2_xor2_1 | B->X | A=1 | cell_fall | -7.75% 17.27 ps at 0.4851 ns, 12.2 fF | -2.11% 12.14 ps at 0.9519 ns, 51.9 fF |
| sg13g2_xor2_1 | B->X | A=1 | fall_transition | +8.64% 2.99 ps at 0.0576 ns, 1 fF | +1.72% 6.07 ps at 0.4851 ns, 51.9 fF |
| sg13g2_mux2_2 | A0->X | default | cell_rise | -5.48% 21.25 ps at 1.8852 ns, 23.9 fF | -2.22% 9.03 ps at 1.8852 ns, 32.347 fF |
| sg13g2_mux2_2 | A0->X | default | rise_transition | -4.07% 5.05 ps at 1.8852 ns, 23.9 fF | -2.18% 1.07 ps at 0.4851 ns, 3.9205 fF |
| sg13g2_mux2_2 | A0->X | default | cell_fall | -4.68% 7.82 ps at 0.0186 ns, 23.9 fF | -1.53% 7.86 ps at 1.8852 ns, 32.347 fF |
| sg13g2_mux2_2 | A0->X | default | fall_transition | -4.89% 3.57 ps at 0.0966 ns, 23.9 fF | -2.21% 1.22 ps at 0.4851 ns, 3.9205 fF |
| sg13g2_mux2_2 | A1->X | default | cell_rise | -5.48% 21.25 ps at 1.8852 ns, 23.9 fF | -2.22% 9.03 ps at 1.8852 ns, 32.347 fF |
| sg13g2_mux2_2 | A1->X | default | rise_transition | -4.07% 5.05 ps at 1.8852 ns, 23.9 fF | -2.16% 1.07 ps at 0.4851 ns, 3.9205 fF |
| sg13g2_mux2_2 | A1->X | default | cell_fall | -4.74% 7.93 ps at 0.0186 ns, 23.9 fF | -1.54% 7.88 ps at 1.8852 ns, 32.347 fF |
| sg13g2_mux2_2 | A1->X | default | fall_transition | -4.89% 3.57 ps at 0.0966 ns, 23.9 fF | -2.22% 1.23 ps at 0.4851 ns, 3.9205 fF |
| sg13g2_mux2_2 | S->X | default | cell_rise | -4.63% 17.64 ps at 1.8852 ns, 23.9 fF | -1.14% 2.50 ps at 0.4851 ns, 3.9205 fF |
| sg13g2_mux2_2 | S->X | default | rise_transition | -4.85% 5.63 ps at 2.5074 ns, 23.9 fF | -1.48% 0.56 ps at 0.4851 ns, 3.9205 fF |
| sg13g2_mux2_2 | S->X | default | cell_fall | -4.28% 9.21 ps at 0.0576 ns, 23.9 fF | -1.01% 2.51 ps at 0.4851 ns, 3.9205 fF |
| sg13g2_mux2_2 | S->X | default | fall_transition | -4.96% 5.10 ps at 1.8852 ns, 23.9 fF | -1.28% 0.54 ps at 0.4851 ns, 3.9205 fF |
| sg13g2_mux2_2 | S->X | A0=0,A1=1 | cell_rise | -5.04% 19.21 ps at 1.8852 ns, 23.9 fF | -1.68% 3.40 ps at 0.4851 ns, 3.9205 fF |
| sg13g2_mux2_2 | S->X | A0=0,A1=1 | rise_transition | -4.85% 5.63 ps at 2.5074 ns, 23.9 fF | -1.48% 0.56 ps at 0.4851 ns, 3.9205 fF |
| sg13g2_mux2_2 | S->X | A0=0,A1=1 | cell_fall | -4.74% 8.80 ps at 0.0576 ns, 23.9 fF | -1.21% 2.87 ps at 0.4851 ns, 3.9205 fF |
| sg13g2_mux2_2 | S->X | A0=0,A1=1 | fall_transition | -4.96% 5.10 ps at 1.8852 ns, 23.9 fF | -1.28% 0.54 ps at 0.4851 ns, 3.9205 fF |
| sg13g2_mux2_2 | S->X | A0=1,A1=0 | cell_rise | -3.51% 6.36 ps at 0.0576 ns, 23.9 fF | -1.14% 2.50 ps at 0.4851 ns, 3.9205 fF |
| sg13g2_mux2_2 | S->X | A0=1,A1=0 | rise_transition | +1.26% 0.86 ps at 1.8852 ns, 23.9 fF | -1.09% 0.33 ps at 1.7796 ns, 3.9205 fF |
| sg13g2_mux2_2 | S->X | A0=1,A1=0 | cell_fall | -4.28% 9.21 ps at 0.0576 ns, 23.9 fF | -1.01% 2.51 ps at 0.4851 ns, 3.9205 fF |
| sg13g2_mux2_2 | S->X | A0=1,A1=0 | fall_transition | -2.98% 2.00 ps at 0.6408 ns, 23.9 fF | -1.22% 0.41 ps at 0.2517 ns, 3.9205 fF |

### Cost

Points are arc-state points (both output edges, a coarse and a measured transient each). CPU seconds are GNU time's user plus system seconds of each ngspice deck, as the deck's cache entry recorded them when it ran (so a study read back from the cache states the cost of the runs behind it), summed; the study's decks and the final sweep's are counted apart. The check round alone runs (n1 - 1) n2 + n1 (n2 - 1) + (n1 - 1)(n2 - 1) midpoints on an n1 x n2 grid: 120 on 7 x 7, 2.45 times its 49 points.

| cell | arc-states | final grid points | study points | study / grid | study decks | study CPU s | CPU s a point | sweep CPU s |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| sg13g2_and2_1 | 2 | 135 | 542 | 4.01 | 15 | 93.6 | 0.173 | 22.0 |
| sg13g2_and2_2 | 2 | 126 | 494 | 3.92 | 14 | 91.6 | 0.185 | 20.8 |
| sg13g2_and3_1 | 3 | 234 | 981 | 4.19 | 26 | 232.9 | 0.237 | 53.4 |
| sg13g2_and3_2 | 3 | 189 | 741 | 3.92 | 20 | 188.9 | 0.255 | 44.1 |
| sg13g2_and4_1 | 4 | 297 | 1228 | 4.13 | 32 | 361.3 | 0.294 | 76.8 |
| sg13g2_and4_2 | 4 | 252 | 988 | 3.92 | 26 | 307.9 | 0.312 | 71.3 |
| sg13g2_or2_1 | 2 | 126 | 494 | 3.92 | 14 | 93.0 | 0.188 | 20.3 |
| sg13g2_or2_2 | 2 | 126 | 494 | 3.92 | 14 | 93.2 | 0.189 | 20.5 |
| sg13g2_or3_1 | 3 | 189 | 741 | 3.92 | 20 | 177.5 | 0.240 | 40.6 |
| sg13g2_or3_2 | 3 | 189 | 741 | 3.92 | 20 | 180.0 | 0.243 | 40.7 |
| sg13g2_or4_1 | 4 | 269 | 1078 | 4.01 | 29 | 317.9 | 0.295 | 70.3 |
| sg13g2_or4_2 | 4 | 288 | 1183 | 4.11 | 32 | 345.4 | 0.292 | 70.3 |
| sg13g2_xor2_1 | 4 | 510 | 2380 | 4.67 | 61 | 713.3 | 0.300 | 149.7 |
| sg13g2_mux2_2 | 6 | 432 | 1770 | 4.10 | 45 | 629.0 | 0.355 | 147.9 |
| all | | 3362 | 13855 | 4.12 | | 3825.5 | 0.276 | 848.7 |

This run ran 382 of the 382 decks (study and final sweep) and read the other 0 from the cache, where an earlier run of the same deck text left them with their CPU seconds.

### Second simulation

Every grid point was run twice: in the loop (its own deck and window) and in the final sweep (a chain deck). The two must agree within 0.25% at every grid point (an arc past it fails its check). Greatest differences:
- 0.000%, 0.000 ps: rise_delay of sg13g2_and2_1 A X state B=1 at slew 0.0186 ns, load 1 fF
- 0.000%, 0.000 ps: rise_delay of sg13g2_and2_1 A X state B=1 at slew 0.0186 ns, load 1 fF

### Left out

None: every arc's check round passed.
## Run: midpoints 2026-12-24 17:02 UTC

Cells: sg13g2_dlygate4sd3_1

Command: `alvos midpoints -corner slow_1p35V_125C -cells {sg13g2_dlygate4sd3_1} -jobs 3 -rounds 6 -ratio 1.2`, run in 1 min 19 s wall on this machine (decks found in the cache are not run again) with ngspice-45. Its lines in grids/slow_1p35V_125C.tsv name this run.

Limits: at most 6 insertion rounds; an interval whose ends lie within a ratio of 1.2 is not split.

### Arcs

| cell | arc | index_1 (ns) count, added | index_2 (pF) count, added | rounds | check |
|---|---|---|---|---:|---|
| sg13g2_dlygate4sd3_1 | A->X | 7:  | 8: 0.00483736 | 1 | pass |

### Tables

Worst midpoint error of each table on the kit's grid (first round) and in the check round; the worst is the point furthest past the bar (the smaller of its two ratios to 5% and 2 ps). Errors are table minus ngspice.

| cell | arc | group | table | kit grid | check round |
|---|---|---|---|---|---|
| sg13g2_dlygate4sd3_1 | A->X | default | cell_rise | -1.71% 11.85 ps at 1.8852 ns, 12.2 fF | -1.22% 8.53 ps at 1.8852 ns, 14.119 fF |
| sg13g2_dlygate4sd3_1 | A->X | default | rise_transition | -0.67% 0.52 ps at 1.263 ns, 12.2 fF | -0.80% 0.32 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_dlygate4sd3_1 | A->X | default | cell_fall | -1.73% 10.45 ps at 0.4851 ns, 12.2 fF | -1.16% 10.09 ps at 1.8852 ns, 14.119 fF |
| sg13g2_dlygate4sd3_1 | A->X | default | fall_transition | -2.86% 2.11 ps at 1.263 ns, 12.2 fF | -1.03% 0.43 ps at 2.5074 ns, 2.9187 fF |

### Cost

Points are arc-state points (both output edges, a coarse and a measured transient each). CPU seconds are GNU time's user plus system seconds of each ngspice deck, as the deck's cache entry recorded them when it ran (so a study read back from the cache states the cost of the runs behind it), summed; the study's decks and the final sweep's are counted apart. The check round alone runs (n1 - 1) n2 + n1 (n2 - 1) + (n1 - 1)(n2 - 1) midpoints on an n1 x n2 grid: 120 on 7 x 7, 2.45 times its 49 points.

| cell | arc-states | final grid points | study points | study / grid | study decks | study CPU s | CPU s a point | sweep CPU s |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| sg13g2_dlygate4sd3_1 | 1 | 56 | 208 | 3.71 | 11 | 76.1 | 0.366 | 28.2 |
| all | | 56 | 208 | 3.71 | | 76.1 | 0.366 | 28.2 |

This run ran 7 of the 14 decks (study and final sweep) and read the other 7 from the cache, where an earlier run of the same deck text left them with their CPU seconds.

### Second simulation

Every grid point was run twice: in the loop (its own deck and window) and in the final sweep (a chain deck). The two must agree within 0.25% at every grid point (an arc past it fails its check). Greatest differences:
- 0.000%, 0.000 ps: rise_delay of sg13g2_dlygate4sd3_1 A X state - at slew 0.0186 ns, load 1 fF
- 0.000%, 0.000 ps: rise_delay of sg13g2_dlygate4sd3_1 A X state - at slew 0.0186 ns, load 1 fF

### Left out

None: every arc's check round passed.
## Run: midpoints 2026-12-24 14:45 UTC

Cells: sg13g2_dlygate4sd1_1 sg13g2_dlygate4sd2_1 sg13g2_nand2b_1 sg13g2_nand2b_2 sg13g2_nand3_1 sg13g2_nand3b_1 sg13g2_nand4_1 sg13g2_nor2_2 sg13g2_nor2b_1 sg13g2_nor2b_2 sg13g2_nor3_2 sg13g2_nor4_1 sg13g2_nor4_2

Rows of sg13g2_dlygate4sd3_1 were taken out: midpoints 2026-12-24 17:02 UTC studied them again. Totals of this run are left out with them.

Command: `alvos midpoints -corner slow_1p35V_125C -cells {sg13g2_dlygate4sd1_1 sg13g2_dlygate4sd2_1 sg13g2_dlygate4sd3_1 sg13g2_nand2b_1 sg13g2_nand2b_2 sg13g2_nand3_1 sg13g2_nand3b_1 sg13g2_nand4_1 sg13g2_nor2_2 sg13g2_nor2b_1 sg13g2_nor2b_2 sg13g2_nor3_2 sg13g2_nor4_1 sg13g2_nor4_2} -jobs 2 -rounds 6 -ratio 1.2`, run in 127 min 43 s wall on this machine (decks found in the cache are not run again) with ngspice-45. Its lines in grids/slow_1p35V_125C.tsv name this run.

Limits: at most 6 insertion rounds; an interval whose ends lie within a ratio of 1.2 is not split.

### Arcs

| cell | arc | index_1 (ns) count, added | index_2 (pF) count, added | rounds | check |
|---|---|---|---|---:|---|
| sg13g2_dlygate4sd1_1 | A->X | 7:  | 8: 0.00483736 | 1 | pass |
| sg13g2_dlygate4sd2_1 | A->X | 7:  | 8: 0.00483736 | 1 | pass |
| sg13g2_nand2b_1 | A_N->Y | 7:  | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_nand2b_1 | B->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 11: 0.0021994, 0.00483736, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_nand2b_2 | A_N->Y | 7:  | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_nand2b_2 | B->Y | 15: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796, 2.1124 | 15: 0.00261554, 0.00423002, 0.00684105, 0.0110638, 0.0178931, 0.0289378, 0.167313, 0.278855 | 3 | pass |
| sg13g2_nand3_1 | A->Y | 15: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796, 2.1124 | 14: 0.0021994, 0.00483736, 0.0106393, 0.0302093, 0.0502713, 0.0836564, 0.139427 | 2 | pass |
| sg13g2_nand3_1 | B->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 12: 0.0021994, 0.00483736, 0.0106393, 0.0157784, 0.139427 | 3 | pass |
| sg13g2_nand3_1 | C->Y | 12: 0.042388, 0.06399, 0.45943, 0.89963, 1.7796 | 11: 0.0021994, 0.00483736, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_nand3b_1 | A_N->Y | 7:  | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_nand3b_1 | B->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 12: 0.0021994, 0.00483736, 0.0106393, 0.0157784, 0.139427 | 3 | pass |
| sg13g2_nand3b_1 | C->Y | 12: 0.042388, 0.06399, 0.45943, 0.89963, 1.7796 | 11: 0.0021994, 0.00483736, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_nand4_1 | A->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 10: 0.0021994, 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_nand4_1 | B->Y | 12: 0.042388, 0.06399, 0.45943, 0.89963, 1.7796 | 13: 0.0021994, 0.00483736, 0.0106393, 0.0157784, 0.0836564, 0.139427 | 3 | pass |
| sg13g2_nand4_1 | C->Y | 12: 0.042388, 0.06399, 0.45943, 0.89963, 1.7796 | 11: 0.0021994, 0.00483736, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_nand4_1 | D->Y | 12: 0.042388, 0.06399, 0.45943, 0.89963, 1.7796 | 10: 0.00483736, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_nor2_2 | A->Y | 12: 0.042388, 0.06399, 0.45943, 0.89963, 1.7796 | 11: 0.0021994, 0.00483736, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_nor2_2 | B->Y | 14: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796 | 14: 0.00148304, 0.0021994, 0.00326179, 0.00483736, 0.00717398, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_nor2b_1 | A->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 13: 0.0021994, 0.00326179, 0.00483736, 0.00717398, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_nor2b_1 | B_N->Y | 8: 1.7796 | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_nor2b_2 | A->Y | 17: 0.028079, 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.4992, 1.7796, 2.1124 | 14: 0.00161726, 0.00261554, 0.00423002, 0.00684105, 0.0110638, 0.0178931, 0.0289378 | 3 | pass |
| sg13g2_nor2b_2 | B_N->Y | 7:  | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_nor3_2 | A->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 12: 0.00261554, 0.00684105, 0.0110638, 0.0178931, 0.0289378 | 3 | pass |
| sg13g2_nor3_2 | B->Y | 17: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.0659, 1.4992, 1.7796, 2.1124 | 12: 0.00261554, 0.00684105, 0.0110638, 0.0178931, 0.0289378 | 3 | pass |
| sg13g2_nor3_2 | C->Y | 14: 0.042388, 0.06399, 0.12965, 0.45943, 0.89963, 1.7796, 2.1124 | 13: 0.00261554, 0.00423002, 0.00684105, 0.0110638, 0.0178931, 0.0289378 | 3 | pass |
| sg13g2_nor4_1 | A->Y | 12: 0.042388, 0.06399, 0.45943, 0.89963, 1.7796 | 10: 0.00483736, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_nor4_1 | B->Y | 12: 0.042388, 0.06399, 0.45943, 0.89963, 1.7796 | 14: 0.0021994, 0.00483736, 0.0106393, 0.0157784, 0.0302093, 0.0502713, 0.0836564 | 3 | pass |
| sg13g2_nor4_1 | C->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 11: 0.0021994, 0.00483736, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_nor4_1 | D->Y | 14: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796, 2.1124 | 12: 0.0021994, 0.00483736, 0.00717398, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_nor4_2 | A->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 11: 0.00684105, 0.0110638, 0.0178931, 0.0289378 | 3 | pass |
| sg13g2_nor4_2 | B->Y | 14: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796 | 16: 0.00261554, 0.00684105, 0.0110638, 0.0178931, 0.0289378, 0.0604185, 0.100542, 0.167313, 0.278855 | 3 | pass |
| sg13g2_nor4_2 | C->Y | 18: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.75926, 0.89963, 1.0659, 1.4992, 1.7796, 2.1124 | 13: 0.00261554, 0.00684105, 0.0110638, 0.0178931, 0.0289378, 0.0604185 | 3 | pass |
| sg13g2_nor4_2 | D->Y | 11: 0.042388, 0.06399, 0.89963, 1.7796 | 13: 0.00261554, 0.00423002, 0.00684105, 0.0110638, 0.0178931, 0.0289378 | 3 | pass |

### Tables

Worst midpoint error of each table on the kit's grid (first round) and in the check round; the worst is the point furthest past the bar (the smaller of its two ratios to 5% and 2 ps). Errors are table minus ngspice.

| cell | arc | group | table | kit grid | check round |
|---|---|---|---|---|---|
| sg13g2_dlygate4sd1_1 | A->X | default | cell_rise | -1.92% 5.54 ps at 1.8852 ns, 12.2 fF | -1.66% 4.30 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_dlygate4sd1_1 | A->X | default | rise_transition | +2.92% 1.85 ps at 2.5074 ns, 12.2 fF | +1.17% 0.84 ps at 2.5074 ns, 14.119 fF |
| sg13g2_dlygate4sd1_1 | A->X | default | cell_fall | -1.47% 3.46 ps at 0.2517 ns, 12.2 fF | -1.06% 4.49 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_dlygate4sd1_1 | A->X | default | fall_transition | +2.11% 1.08 ps at 2.5074 ns, 12.2 fF | +1.03% 0.59 ps at 2.5074 ns, 14.119 fF |
| sg13g2_dlygate4sd2_1 | A->X | default | cell_rise | -1.86% 7.28 ps at 1.8852 ns, 12.2 fF | -1.50% 5.43 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_dlygate4sd2_1 | A->X | default | rise_transition | +2.64% 1.72 ps at 2.5074 ns, 12.2 fF | +1.24% 0.90 ps at 2.5074 ns, 14.119 fF |
| sg13g2_dlygate4sd2_1 | A->X | default | cell_fall | -1.89% 5.83 ps at 0.2517 ns, 12.2 fF | -1.19% 6.75 ps at 1.8852 ns, 14.119 fF |
| sg13g2_dlygate4sd2_1 | A->X | default | fall_transition | +0.29% 0.06 ps at 0.9519 ns, 1 fF | +0.45% 0.28 ps at 1.263 ns, 14.119 fF |
| sg13g2_nand2b_1 | A_N->Y | default | cell_rise | -4.66% 13.40 ps at 1.8852 ns, 12.2 fF | -1.80% 3.42 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_nand2b_1 | A_N->Y | default | rise_transition | +5.27% 3.80 ps at 0.4851 ns, 12.2 fF | +3.80% 0.72 ps at 0.0576 ns, 1 fF |
| sg13g2_nand2b_1 | A_N->Y | default | cell_fall | -3.82% 11.54 ps at 1.8852 ns, 12.2 fF | -1.73% 4.33 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_nand2b_1 | A_N->Y | default | fall_transition | +4.09% 3.89 ps at 0.6408 ns, 12.2 fF | -1.29% 0.98 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_nand2b_1 | B->Y | default | cell_rise | -9.29% 13.14 ps at 0.2517 ns, 12.2 fF | -2.02% 1.84 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_nand2b_1 | B->Y | default | rise_transition | -8.50% 13.42 ps at 0.4851 ns, 12.2 fF | +2.80% 0.68 ps at 0.030494 ns, 1.5997 fF |
| sg13g2_nand2b_1 | B->Y | default | cell_fall | -10.07% 34.46 ps at 1.8852 ns, 12.2 fF | -1.36% 4.03 ps at 2.1435 ns, 7.7383 fF |
| sg13g2_nand2b_1 | B->Y | default | fall_transition | -6.51% 20.64 ps at 1.8852 ns, 12.2 fF | +1.08% 0.75 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_nand2b_2 | A_N->Y | default | cell_rise | -4.44% 15.48 ps at 1.8852 ns, 23.9 fF | -1.91% 6.99 ps at 1.8852 ns, 32.347 fF |
| sg13g2_nand2b_2 | A_N->Y | default | rise_transition | -5.23% 6.66 ps at 2.5074 ns, 23.9 fF | -2.00% 1.53 ps at 1.8852 ns, 3.9205 fF |
| sg13g2_nand2b_2 | A_N->Y | default | cell_fall | -4.18% 15.67 ps at 1.8852 ns, 23.9 fF | -1.72% 5.35 ps at 1.8852 ns, 3.9205 fF |
| sg13g2_nand2b_2 | A_N->Y | default | fall_transition | +4.42% 4.04 ps at 0.6408 ns, 23.9 fF | +1.26% 1.48 ps at 0.9519 ns, 32.347 fF |
| sg13g2_nand2b_2 | B->Y | default | cell_rise | -15.84% 43.52 ps at 1.8852 ns, 23.9 fF | -2.76% 0.65 ps at 0.030494 ns, 1.8078 fF |
| sg13g2_nand2b_2 | B->Y | default | rise_transition | -11.09% 16.64 ps at 0.4851 ns, 23.9 fF | +2.68% 0.74 ps at 0.030494 ns, 8.9524 fF |
| sg13g2_nand2b_2 | B->Y | default | cell_fall | -12.31% 24.55 ps at 0.4851 ns, 23.9 fF | -1.12% 6.68 ps at 1.0813 ns, 103.8 fF |
| sg13g2_nand2b_2 | B->Y | default | fall_transition | -10.37% 16.91 ps at 0.4851 ns, 23.9 fF | +3.62% 0.82 ps at 0.030494 ns, 3.4228 fF |
| sg13g2_nand3_1 | A->Y | default | cell_rise | -12.19% 35.36 ps at 1.8852 ns, 12.2 fF | -2.04% 6.62 ps at 1.5213 ns, 17.02 fF |
| sg13g2_nand3_1 | A->Y | default | rise_transition | -7.73% 12.29 ps at 0.4851 ns, 12.2 fF | +3.37% 0.75 ps at 0.030494 ns, 1.5997 fF |
| sg13g2_nand3_1 | A->Y | default | cell_fall | -8.15% 19.89 ps at 0.4851 ns, 12.2 fF | -1.49% 4.45 ps at 0.55012 ns, 17.02 fF |
| sg13g2_nand3_1 | A->Y | default | fall_transition | +7.30% 2.93 ps at 0.0576 ns, 1 fF | -1.21% 3.44 ps at 0.77021 ns, 17.02 fF |
| sg13g2_nand3_1 | B->Y | default | cell_rise | -9.26% 29.54 ps at 1.8852 ns, 12.2 fF | -1.86% 1.76 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_nand3_1 | B->Y | default | rise_transition | -7.46% 12.09 ps at 0.4851 ns, 12.2 fF | +2.74% 0.67 ps at 0.030494 ns, 1 fF |
| sg13g2_nand3_1 | B->Y | default | cell_fall | -7.86% 33.28 ps at 1.8852 ns, 12.2 fF | -1.05% 3.96 ps at 2.1435 ns, 7.7383 fF |
| sg13g2_nand3_1 | B->Y | default | fall_transition | +5.98% 2.31 ps at 0.0576 ns, 1 fF | +1.19% 1.16 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_nand3_1 | C->Y | default | cell_rise | -7.54% 15.21 ps at 0.4851 ns, 12.2 fF | -2.06% 2.69 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_nand3_1 | C->Y | default | rise_transition | +9.07% 2.89 ps at 0.0576 ns, 1 fF | +1.61% 2.83 ps at 0.2517 ns, 31.2 fF |
| sg13g2_nand3_1 | C->Y | default | cell_fall | -8.03% 30.39 ps at 1.8852 ns, 12.2 fF | -1.09% 3.63 ps at 2.1435 ns, 7.7383 fF |
| sg13g2_nand3_1 | C->Y | default | fall_transition | -4.21% 14.24 ps at 1.8852 ns, 12.2 fF | +0.97% 1.43 ps at 0.2517 ns, 13.209 fF |
| sg13g2_nand3b_1 | A_N->Y | default | cell_rise | -4.26% 12.37 ps at 1.8852 ns, 12.2 fF | -1.72% 4.26 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_nand3b_1 | A_N->Y | default | rise_transition | +5.04% 3.79 ps at 0.4851 ns, 12.2 fF | +2.63% 0.58 ps at 0.0576 ns, 1 fF |
| sg13g2_nand3b_1 | A_N->Y | default | cell_fall | -2.49% 8.22 ps at 1.8852 ns, 12.2 fF | -1.59% 4.24 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_nand3b_1 | A_N->Y | default | fall_transition | +3.46% 4.93 ps at 1.263 ns, 12.2 fF | +0.88% 1.63 ps at 1.8852 ns, 17.02 fF |
| sg13g2_nand3b_1 | B->Y | default | cell_rise | -9.26% 29.53 ps at 1.8852 ns, 12.2 fF | -1.89% 1.78 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_nand3b_1 | B->Y | default | rise_transition | -7.31% 11.89 ps at 0.4851 ns, 12.2 fF | +2.71% 0.68 ps at 0.030494 ns, 1 fF |
| sg13g2_nand3b_1 | B->Y | default | cell_fall | -7.86% 33.30 ps at 1.8852 ns, 12.2 fF | -1.05% 3.96 ps at 2.1435 ns, 7.7383 fF |
| sg13g2_nand3b_1 | B->Y | default | fall_transition | -5.47% 19.97 ps at 1.8852 ns, 12.2 fF | +1.07% 1.06 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_nand3b_1 | C->Y | default | cell_rise | -7.53% 15.18 ps at 0.4851 ns, 12.2 fF | -2.06% 2.69 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_nand3b_1 | C->Y | default | rise_transition | +8.69% 2.86 ps at 0.0576 ns, 1 fF | +1.60% 2.83 ps at 0.2517 ns, 31.2 fF |
| sg13g2_nand3b_1 | C->Y | default | cell_fall | -8.01% 30.34 ps at 1.8852 ns, 12.2 fF | -1.09% 3.63 ps at 2.1435 ns, 7.7383 fF |
| sg13g2_nand3b_1 | C->Y | default | fall_transition | -4.26% 14.41 ps at 1.8852 ns, 12.2 fF | +0.92% 1.38 ps at 0.2517 ns, 13.209 fF |
| sg13g2_nand4_1 | A->Y | default | cell_rise | -11.77% 34.27 ps at 1.8852 ns, 12.2 fF | -2.13% 7.72 ps at 2.1435 ns, 17.02 fF |
| sg13g2_nand4_1 | A->Y | default | rise_transition | -6.73% 10.99 ps at 0.4851 ns, 12.2 fF | +2.08% 2.06 ps at 0.1353 ns, 17.02 fF |
| sg13g2_nand4_1 | A->Y | default | cell_fall | -6.59% 24.56 ps at 0.9519 ns, 12.2 fF | -1.29% 5.10 ps at 0.77021 ns, 17.02 fF |
| sg13g2_nand4_1 | A->Y | default | fall_transition | -5.50% 17.26 ps at 0.9519 ns, 12.2 fF | +1.24% 1.67 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_nand4_1 | B->Y | default | cell_rise | -9.14% 29.18 ps at 1.8852 ns, 12.2 fF | -2.13% 2.73 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_nand4_1 | B->Y | default | rise_transition | +8.85% 2.80 ps at 0.0576 ns, 1 fF | +1.67% 2.92 ps at 0.2517 ns, 31.2 fF |
| sg13g2_nand4_1 | B->Y | default | cell_fall | -6.40% 31.91 ps at 1.8852 ns, 12.2 fF | -1.00% 1.91 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_nand4_1 | B->Y | default | fall_transition | -4.48% 18.44 ps at 1.8852 ns, 12.2 fF | +1.11% 0.76 ps at 0.1353 ns, 1 fF |
| sg13g2_nand4_1 | C->Y | default | cell_rise | -7.56% 25.98 ps at 1.8852 ns, 12.2 fF | -2.03% 2.74 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_nand4_1 | C->Y | default | rise_transition | +8.66% 3.02 ps at 0.0576 ns, 1 fF | +1.62% 2.90 ps at 0.2517 ns, 31.2 fF |
| sg13g2_nand4_1 | C->Y | default | cell_fall | -6.38% 29.39 ps at 1.8852 ns, 12.2 fF | -0.86% 0.99 ps at 0.1353 ns, 1 fF |
| sg13g2_nand4_1 | C->Y | default | fall_transition | -3.41% 13.28 ps at 1.8852 ns, 12.2 fF | +0.99% 1.42 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_nand4_1 | D->Y | default | cell_rise | -6.59% 14.07 ps at 0.4851 ns, 12.2 fF | -1.97% 2.27 ps at 0.2517 ns, 2.9187 fF |
| sg13g2_nand4_1 | D->Y | default | rise_transition | +8.20% 3.10 ps at 0.0576 ns, 1 fF | +1.59% 2.90 ps at 0.2517 ns, 31.2 fF |
| sg13g2_nand4_1 | D->Y | default | cell_fall | -6.20% 25.83 ps at 1.8852 ns, 12.2 fF | -0.94% 1.47 ps at 0.2517 ns, 2.9187 fF |
| sg13g2_nand4_1 | D->Y | default | fall_transition | -2.33% 8.48 ps at 1.8852 ns, 12.2 fF | +0.86% 0.71 ps at 0.1353 ns, 2.9187 fF |
| sg13g2_nor2_2 | A->Y | default | cell_rise | -7.97% 20.56 ps at 1.8852 ns, 12.2 fF | -1.47% 1.52 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_nor2_2 | A->Y | default | rise_transition | +7.04% 1.71 ps at 0.0576 ns, 1 fF | +1.03% 1.70 ps at 0.2517 ns, 31.2 fF |
| sg13g2_nor2_2 | A->Y | default | cell_fall | -7.52% 15.98 ps at 1.8852 ns, 12.2 fF | -1.98% 2.84 ps at 0.2517 ns, 31.2 fF |
| sg13g2_nor2_2 | A->Y | default | fall_transition | -6.55% 7.44 ps at 0.4851 ns, 12.2 fF | +1.92% 3.28 ps at 0.2517 ns, 86.4 fF |
| sg13g2_nor2_2 | B->Y | default | cell_rise | -8.32% 10.62 ps at 0.2517 ns, 12.2 fF | -1.16% 0.51 ps at 0.053189 ns, 2.7306 fF |
| sg13g2_nor2_2 | B->Y | default | rise_transition | -6.72% 9.74 ps at 0.4851 ns, 12.2 fF | +3.47% 1.00 ps at 0.030494 ns, 2.7306 fF |
| sg13g2_nor2_2 | B->Y | default | cell_fall | -13.58% 22.48 ps at 1.8852 ns, 12.2 fF | -2.50% 0.57 ps at 0.030494 ns, 1.8412 fF |
| sg13g2_nor2_2 | B->Y | default | fall_transition | -7.68% 5.51 ps at 0.2517 ns, 12.2 fF | +3.20% 0.68 ps at 0.030494 ns, 8.9066 fF |
| sg13g2_nor2b_1 | A->Y | default | cell_rise | -9.87% 23.29 ps at 0.4851 ns, 12.2 fF | -1.23% 1.29 ps at 0.1353 ns, 6.0057 fF |
| sg13g2_nor2b_1 | A->Y | default | rise_transition | -7.82% 21.55 ps at 0.9519 ns, 12.2 fF | +2.88% 0.90 ps at 0.030494 ns, 1 fF |
| sg13g2_nor2b_1 | A->Y | default | cell_fall | -14.34% 37.81 ps at 1.8852 ns, 12.2 fF | -1.50% 1.25 ps at 0.1353 ns, 8.9066 fF |
| sg13g2_nor2b_1 | A->Y | default | fall_transition | -9.01% 12.46 ps at 0.4851 ns, 12.2 fF | +3.91% 0.70 ps at 0.030494 ns, 2.7306 fF |
| sg13g2_nor2b_1 | B_N->Y | default | cell_rise | -2.99% 10.01 ps at 1.8852 ns, 12.2 fF | -1.51% 3.29 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_nor2b_1 | B_N->Y | default | rise_transition | +3.68% 4.91 ps at 1.263 ns, 12.2 fF | +0.84% 0.45 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_nor2b_1 | B_N->Y | default | cell_fall | -3.89% 11.11 ps at 1.8852 ns, 12.2 fF | -1.62% 3.19 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_nor2b_1 | B_N->Y | default | fall_transition | -2.94% 3.14 ps at 2.5074 ns, 12.2 fF | -1.33% 0.68 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_nor2b_2 | A->Y | default | cell_rise | -12.22% 27.62 ps at 0.4851 ns, 23.9 fF | -1.12% 7.69 ps at 1.0813 ns, 103.8 fF |
| sg13g2_nor2b_2 | A->Y | default | rise_transition | -9.58% 25.62 ps at 0.9519 ns, 23.9 fF | -2.52% 0.97 ps at 0.080295 ns, 2.1164 fF |
| sg13g2_nor2b_2 | A->Y | default | cell_fall | -17.40% 45.28 ps at 1.8852 ns, 23.9 fF | -1.29% 8.15 ps at 1.0813 ns, 172.8 fF |
| sg13g2_nor2b_2 | A->Y | default | fall_transition | -11.37% 15.49 ps at 0.4851 ns, 23.9 fF | +1.17% 0.59 ps at 0.080295 ns, 23.415 fF |
| sg13g2_nor2b_2 | B_N->Y | default | cell_rise | -3.84% 14.16 ps at 1.8852 ns, 23.9 fF | -1.69% 4.95 ps at 1.8852 ns, 3.9205 fF |
| sg13g2_nor2b_2 | B_N->Y | default | rise_transition | +4.55% 5.86 ps at 1.263 ns, 23.9 fF | +1.28% 2.15 ps at 1.8852 ns, 32.347 fF |
| sg13g2_nor2b_2 | B_N->Y | default | cell_fall | -4.36% 14.14 ps at 1.8852 ns, 23.9 fF | -1.88% 6.37 ps at 1.8852 ns, 32.347 fF |
| sg13g2_nor2b_2 | B_N->Y | default | fall_transition | -4.91% 5.60 ps at 2.5074 ns, 23.9 fF | -2.01% 1.42 ps at 1.8852 ns, 3.9205 fF |
| sg13g2_nor3_2 | A->Y | default | cell_rise | -9.03% 35.35 ps at 1.8852 ns, 23.9 fF | -1.10% 1.20 ps at 0.1353 ns, 4.7283 fF |
| sg13g2_nor3_2 | A->Y | default | rise_transition | +2.95% 1.24 ps at 0.0576 ns, 1 fF | +0.84% 0.59 ps at 0.1353 ns, 4.7283 fF |
| sg13g2_nor3_2 | A->Y | default | cell_fall | -9.58% 29.28 ps at 1.8852 ns, 23.9 fF | -1.60% 1.06 ps at 0.1353 ns, 4.7283 fF |
| sg13g2_nor3_2 | A->Y | default | fall_transition | -8.10% 18.01 ps at 0.9519 ns, 23.9 fF | +1.59% 1.40 ps at 0.1353 ns, 37.869 fF |
| sg13g2_nor3_2 | B->Y | default | cell_rise | -8.96% 41.50 ps at 1.8852 ns, 23.9 fF | -0.65% 1.17 ps at 0.77021 ns, 4.7283 fF |
| sg13g2_nor3_2 | B->Y | default | rise_transition | +6.03% 2.56 ps at 0.0576 ns, 1 fF | -1.02% 0.64 ps at 0.15182 ns, 1.8078 fF |
| sg13g2_nor3_2 | B->Y | default | cell_fall | -12.63% 34.97 ps at 1.8852 ns, 23.9 fF | -1.21% 6.50 ps at 0.77021 ns, 172.8 fF |
| sg13g2_nor3_2 | B->Y | default | fall_transition | -9.09% 19.77 ps at 0.9519 ns, 23.9 fF | +3.02% 0.62 ps at 0.030494 ns, 4.7283 fF |
| sg13g2_nor3_2 | C->Y | default | cell_rise | -9.68% 27.12 ps at 0.4851 ns, 23.9 fF | -1.39% 2.40 ps at 0.2517 ns, 14.478 fF |
| sg13g2_nor3_2 | C->Y | default | rise_transition | -7.85% 25.25 ps at 0.9519 ns, 23.9 fF | -2.12% 1.22 ps at 0.11312 ns, 1 fF |
| sg13g2_nor3_2 | C->Y | default | cell_fall | -18.66% 45.28 ps at 1.8852 ns, 23.9 fF | -2.07% 3.13 ps at 0.2517 ns, 37.869 fF |
| sg13g2_nor3_2 | C->Y | default | fall_transition | -10.04% 13.80 ps at 0.4851 ns, 23.9 fF | +1.89% 3.64 ps at 0.2517 ns, 103.8 fF |
| sg13g2_nor4_1 | A->Y | default | cell_rise | -4.96% 25.59 ps at 2.5074 ns, 12.2 fF | -1.11% 2.22 ps at 0.2517 ns, 2.9187 fF |
| sg13g2_nor4_1 | A->Y | default | rise_transition | -1.54% 4.28 ps at 1.8852 ns, 1 fF | +0.92% 0.90 ps at 0.1353 ns, 1 fF |
| sg13g2_nor4_1 | A->Y | default | cell_fall | -7.09% 18.78 ps at 0.9519 ns, 12.2 fF | -2.13% 2.26 ps at 0.2517 ns, 2.9187 fF |
| sg13g2_nor4_1 | A->Y | default | fall_transition | +9.44% 2.89 ps at 0.0576 ns, 1 fF | +1.92% 2.89 ps at 0.2517 ns, 31.2 fF |
| sg13g2_nor4_1 | B->Y | default | cell_rise | -5.36% 28.46 ps at 1.8852 ns, 12.2 fF | -1.02% 2.06 ps at 0.2517 ns, 3.5184 fF |
| sg13g2_nor4_1 | B->Y | default | rise_transition | +1.83% 5.28 ps at 0.2517 ns, 12.2 fF | +1.22% 1.20 ps at 0.1353 ns, 1 fF |
| sg13g2_nor4_1 | B->Y | default | cell_fall | -8.41% 26.62 ps at 1.8852 ns, 12.2 fF | -2.09% 2.65 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_nor4_1 | B->Y | default | fall_transition | +10.27% 2.93 ps at 0.0576 ns, 1 fF | +1.60% 2.17 ps at 0.2517 ns, 26.805 fF |
| sg13g2_nor4_1 | C->Y | default | cell_rise | -5.74% 33.70 ps at 1.8852 ns, 12.2 fF | -0.78% 4.10 ps at 2.1435 ns, 7.7383 fF |
| sg13g2_nor4_1 | C->Y | default | rise_transition | -2.91% 14.49 ps at 1.8852 ns, 12.2 fF | +0.94% 1.33 ps at 0.1353 ns, 3.5184 fF |
| sg13g2_nor4_1 | C->Y | default | cell_fall | -10.55% 30.47 ps at 1.8852 ns, 12.2 fF | -1.84% 1.69 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_nor4_1 | C->Y | default | fall_transition | -6.59% 23.86 ps at 1.8852 ns, 12.2 fF | +1.57% 1.15 ps at 0.1353 ns, 13.209 fF |
| sg13g2_nor4_1 | D->Y | default | cell_rise | -6.40% 28.98 ps at 0.9519 ns, 12.2 fF | -1.17% 1.24 ps at 0.1353 ns, 1 fF |
| sg13g2_nor4_1 | D->Y | default | rise_transition | -5.00% 20.10 ps at 0.9519 ns, 12.2 fF | -1.37% 2.03 ps at 0.2844 ns, 2.1994 fF |
| sg13g2_nor4_1 | D->Y | default | cell_fall | -14.74% 37.57 ps at 1.8852 ns, 12.2 fF | -1.76% 1.19 ps at 0.1353 ns, 3.5184 fF |
| sg13g2_nor4_1 | D->Y | default | fall_transition | -7.12% 25.37 ps at 1.8852 ns, 12.2 fF | +3.58% 0.67 ps at 0.030494 ns, 1.5997 fF |
| sg13g2_nor4_2 | A->Y | default | cell_rise | -6.70% 32.61 ps at 2.5074 ns, 23.9 fF | -0.99% 2.58 ps at 2.1435 ns, 3.9205 fF |
| sg13g2_nor4_2 | A->Y | default | rise_transition | +1.47% 3.91 ps at 0.2517 ns, 23.9 fF | +1.04% 0.99 ps at 0.1353 ns, 3.9205 fF |
| sg13g2_nor4_2 | A->Y | default | cell_fall | -8.68% 16.51 ps at 0.4851 ns, 23.9 fF | -1.92% 1.33 ps at 0.1353 ns, 3.9205 fF |
| sg13g2_nor4_2 | A->Y | default | fall_transition | -6.70% 15.62 ps at 0.9519 ns, 23.9 fF | +1.61% 1.16 ps at 0.1353 ns, 23.415 fF |
| sg13g2_nor4_2 | B->Y | default | cell_rise | -7.05% 35.49 ps at 1.8852 ns, 23.9 fF | -0.57% 1.85 ps at 2.1435 ns, 4.7283 fF |
| sg13g2_nor4_2 | B->Y | default | rise_transition | +2.17% 5.78 ps at 0.2517 ns, 23.9 fF | -0.57% 0.48 ps at 0.2067 ns, 1 fF |
| sg13g2_nor4_2 | B->Y | default | cell_fall | -10.42% 30.90 ps at 1.8852 ns, 23.9 fF | -1.28% 18.75 ps at 2.1435 ns, 480 fF |
| sg13g2_nor4_2 | B->Y | default | fall_transition | -7.50% 26.91 ps at 1.8852 ns, 23.9 fF | +2.78% 0.61 ps at 0.030494 ns, 2.6155 fF |
| sg13g2_nor4_2 | C->Y | default | cell_rise | -7.31% 40.86 ps at 1.8852 ns, 23.9 fF | -0.53% 0.71 ps at 0.15182 ns, 4.7283 fF |
| sg13g2_nor4_2 | C->Y | default | rise_transition | -3.63% 17.19 ps at 1.8852 ns, 23.9 fF | -1.22% 1.12 ps at 0.2067 ns, 1 fF |
| sg13g2_nor4_2 | C->Y | default | cell_fall | -13.30% 35.89 ps at 1.8852 ns, 23.9 fF | -1.16% 4.16 ps at 0.55012 ns, 103.8 fF |
| sg13g2_nor4_2 | C->Y | default | fall_transition | -8.41% 29.62 ps at 1.8852 ns, 23.9 fF | +3.42% 0.60 ps at 0.030494 ns, 1.8078 fF |
| sg13g2_nor4_2 | D->Y | default | cell_rise | -7.96% 34.27 ps at 0.9519 ns, 23.9 fF | -1.38% 4.49 ps at 0.4851 ns, 23.415 fF |
| sg13g2_nor4_2 | D->Y | default | rise_transition | -6.24% 23.78 ps at 0.9519 ns, 23.9 fF | -2.18% 2.72 ps at 0.2517 ns, 4.23 fF |
| sg13g2_nor4_2 | D->Y | default | cell_fall | -19.06% 45.24 ps at 1.8852 ns, 23.9 fF | -3.72% 0.99 ps at 2.1435 ns, 1.8078 fF |
| sg13g2_nor4_2 | D->Y | default | fall_transition | -9.19% 19.99 ps at 0.9519 ns, 23.9 fF | +2.13% 7.01 ps at 0.4851 ns, 172.8 fF |

### Cost

Points are arc-state points (both output edges, a coarse and a measured transient each). CPU seconds are GNU time's user plus system seconds of each ngspice deck, as the deck's cache entry recorded them when it ran (so a study read back from the cache states the cost of the runs behind it), summed; the study's decks and the final sweep's are counted apart. The check round alone runs (n1 - 1) n2 + n1 (n2 - 1) + (n1 - 1)(n2 - 1) midpoints on an n1 x n2 grid: 120 on 7 x 7, 2.45 times its 49 points.

| cell | arc-states | final grid points | study points | study / grid | study decks | study CPU s | CPU s a point | sweep CPU s |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| sg13g2_dlygate4sd1_1 | 1 | 56 | 208 | 3.71 | 6 | 59.0 | 0.284 | 12.8 |
| sg13g2_dlygate4sd2_1 | 1 | 56 | 208 | 3.71 | 6 | 60.8 | 0.292 | 14.2 |
| sg13g2_nand2b_1 | 2 | 206 | 920 | 4.47 | 25 | 169.8 | 0.185 | 34.7 |
| sg13g2_nand2b_2 | 2 | 288 | 1352 | 4.69 | 36 | 236.8 | 0.175 | 46.5 |
| sg13g2_nand3_1 | 3 | 498 | 2394 | 4.81 | 62 | 455.2 | 0.190 | 91.4 |
| sg13g2_nand3b_1 | 3 | 351 | 1617 | 4.61 | 42 | 393.9 | 0.244 | 83.5 |
| sg13g2_nand4_1 | 4 | 538 | 2518 | 4.68 | 65 | 702.7 | 0.279 | 152.7 |
| sg13g2_nor2_2 | 2 | 328 | 1571 | 4.79 | 41 | 163.1 | 0.104 | 29.2 |
| sg13g2_nor2b_1 | 2 | 241 | 1106 | 4.59 | 29 | 192.8 | 0.174 | 41.7 |
| sg13g2_nor2b_2 | 2 | 301 | 1403 | 4.66 | 37 | 250.6 | 0.179 | 51.4 |
| sg13g2_nor3_2 | 3 | 542 | 2628 | 4.85 | 68 | 519.3 | 0.198 | 104.5 |
| sg13g2_nor4_1 | 4 | 599 | 2854 | 4.76 | 77 | 878.3 | 0.308 | 183.1 |
| sg13g2_nor4_2 | 4 | 744 | 3631 | 4.88 | 93 | 1034.0 | 0.285 | 212.8 |

This run ran 608 of the 610 decks (study and final sweep) and read the other 2 from the cache, where an earlier run of the same deck text left them with their CPU seconds.

### Second simulation

Every grid point was run twice: in the loop (its own deck and window) and in the final sweep (a chain deck). The two must agree within 0.25% at every grid point (an arc past it fails its check). Greatest differences:
- 0.000%, 0.000 ps: rise_delay of sg13g2_dlygate4sd1_1 A X state - at slew 0.0186 ns, load 1 fF
- 0.000%, 0.000 ps: rise_delay of sg13g2_dlygate4sd1_1 A X state - at slew 0.0186 ns, load 1 fF

### Left out

Arcs whose check failed; their cells are not written at slow_1p35V_125C:

## Run: midpoints 2026-12-24 15:17 UTC

Cells: sg13g2_buf_16

Command: `alvos midpoints -corner slow_1p35V_125C -cells {sg13g2_buf_16} -jobs 2 -rounds 6 -ratio 1.2 -from sg13g2_buf_8`, run in 1 min 51 s wall on this machine (decks found in the cache are not run again) with ngspice-45. Its lines in grids/slow_1p35V_125C.tsv name this run.

Limits: at most 6 insertion rounds; an interval whose ends lie within a ratio of 1.2 is not split.

Start: each arc starts from the final grid of sg13g2_buf_8's arc of the same pins in grids/slow_1p35V_125C.tsv, not from the kit's grid. Each of its index values keeps its place between the two kit values around it, on a log scale, carried onto the studied cell's kit grid (its loads scale by the ratio of the two kit load grids interval by interval). The loop and the check round are unchanged from there.

### Arcs

| cell | arc | index_1 (ns) count, added | index_2 (pF) count, added | rounds | check |
|---|---|---|---|---:|---|
| sg13g2_buf_16 | A->X | 8: 0.042388 | 10: 0.0193494, 0.0851142, 0.178513 | 0 | pass |

### Tables

Worst midpoint error of each table on the start grid (first round) and in the check round; the worst is the point furthest past the bar (the smaller of its two ratios to 5% and 2 ps). Errors are table minus ngspice.

| cell | arc | group | table | start grid | check round |
|---|---|---|---|---|---|
| sg13g2_buf_16 | A->X | default | cell_rise | -2.05% 3.26 ps at 0.4851 ns, 52.232 fF | -2.05% 3.26 ps at 0.4851 ns, 52.232 fF |
| sg13g2_buf_16 | A->X | default | rise_transition | -1.80% 1.00 ps at 0.9519 ns, 52.232 fF | -1.80% 1.00 ps at 0.9519 ns, 52.232 fF |
| sg13g2_buf_16 | A->X | default | cell_fall | -1.90% 3.18 ps at 0.4851 ns, 52.232 fF | -1.90% 3.18 ps at 0.4851 ns, 52.232 fF |
| sg13g2_buf_16 | A->X | default | fall_transition | -1.72% 0.93 ps at 0.9519 ns, 52.232 fF | -1.72% 0.93 ps at 0.9519 ns, 52.232 fF |

### Cost

Points are arc-state points (both output edges, a coarse and a measured transient each). CPU seconds are GNU time's user plus system seconds of each ngspice deck, as the deck's cache entry recorded them when it ran (so a study read back from the cache states the cost of the runs behind it), summed; the study's decks and the final sweep's are counted apart. The check round alone runs (n1 - 1) n2 + n1 (n2 - 1) + (n1 - 1)(n2 - 1) midpoints on an n1 x n2 grid: 120 on 7 x 7, 2.45 times its 49 points.

| cell | arc-states | final grid points | study points | study / grid | study decks | study CPU s | CPU s a point | sweep CPU s |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| sg13g2_buf_16 | 1 | 80 | 285 | 3.56 | 7 | 34.9 | 0.122 | 10.0 |
| all | | 80 | 285 | 3.56 | | 34.9 | 0.122 | 10.0 |

This run ran 7 of the 8 decks (study and final sweep) and read the other 1 from the cache, where an earlier run of the same deck text left them with their CPU seconds.

### Second simulation

Every grid point was run twice: in the loop (its own deck and window) and in the final sweep (a chain deck). The two must agree within 0.25% at every grid point (an arc past it fails its check). Greatest differences:
- 0.000%, 0.000 ps: rise_delay of sg13g2_buf_16 A X state - at slew 0.0186 ns, load 1 fF
- 0.000%, 0.000 ps: rise_delay of sg13g2_buf_16 A X state - at slew 0.0186 ns, load 1 fF

### Left out

None: every arc's check round passed.
## Run: midpoints 2026-12-24 15:14 UTC

Cells: sg13g2_buf_2 sg13g2_buf_4

Command: `alvos midpoints -corner slow_1p35V_125C -cells {sg13g2_buf_2 sg13g2_buf_4} -jobs 2 -rounds 6 -ratio 1.2 -from sg13g2_buf_1`, run in 3 min 29 s wall on this machine (decks found in the cache are not run again) with ngspice-45. Its lines in grids/slow_1p35V_125C.tsv name this run.

Limits: at most 6 insertion rounds; an interval whose ends lie within a ratio of 1.2 is not split.

Start: each arc starts from the final grid of sg13g2_buf_1's arc of the same pins in grids/slow_1p35V_125C.tsv, not from the kit's grid. Each of its index values keeps its place between the two kit values around it, on a log scale, carried onto the studied cell's kit grid (its loads scale by the ratio of the two kit load grids interval by interval). The loop and the check round are unchanged from there.

### Arcs

| cell | arc | index_1 (ns) count, added | index_2 (pF) count, added | rounds | check |
|---|---|---|---|---:|---|
| sg13g2_buf_2 | A->X | 7:  | 9: 0.00684105, 0.0178931 | 0 | pass |
| sg13g2_buf_4 | A->X | 8: 1.7796 | 10: 0.00967471, 0.0300924, 0.0530721 | 1 | pass |

### Tables

Worst midpoint error of each table on the start grid (first round) and in the check round; the worst is the point furthest past the bar (the smaller of its two ratios to 5% and 2 ps). Errors are table minus ngspice.

| cell | arc | group | table | start grid | check round |
|---|---|---|---|---|---|
| sg13g2_buf_2 | A->X | default | cell_rise | -2.08% 7.05 ps at 1.8852 ns, 32.347 fF | -2.08% 7.05 ps at 1.8852 ns, 32.347 fF |
| sg13g2_buf_2 | A->X | default | rise_transition | +6.24% 0.89 ps at 0.0576 ns, 1 fF | +6.24% 0.89 ps at 0.0576 ns, 1 fF |
| sg13g2_buf_2 | A->X | default | cell_fall | -2.05% 6.81 ps at 1.8852 ns, 32.347 fF | -2.05% 6.81 ps at 1.8852 ns, 32.347 fF |
| sg13g2_buf_2 | A->X | default | fall_transition | +4.75% 0.70 ps at 0.0576 ns, 1 fF | +4.75% 0.70 ps at 0.0576 ns, 1 fF |
| sg13g2_buf_4 | A->X | default | cell_rise | -2.00% 8.57 ps at 1.8852 ns, 61.846 fF | -1.71% 3.60 ps at 0.4851 ns, 19.884 fF |
| sg13g2_buf_4 | A->X | default | rise_transition | +1.95% 1.69 ps at 0.4851 ns, 61.846 fF | +1.79% 0.65 ps at 0.1353 ns, 19.884 fF |
| sg13g2_buf_4 | A->X | default | cell_fall | -2.72% 8.26 ps at 1.8852 ns, 61.846 fF | -2.11% 4.55 ps at 0.9519 ns, 19.884 fF |
| sg13g2_buf_4 | A->X | default | fall_transition | +5.10% 0.72 ps at 0.0576 ns, 1 fF | +5.10% 0.72 ps at 0.0576 ns, 1 fF |

### Cost

Points are arc-state points (both output edges, a coarse and a measured transient each). CPU seconds are GNU time's user plus system seconds of each ngspice deck, as the deck's cache entry recorded them when it ran (so a study read back from the cache states the cost of the runs behind it), summed; the study's decks and the final sweep's are counted apart. The check round alone runs (n1 - 1) n2 + n1 (n2 - 1) + (n1 - 1)(n2 - 1) midpoints on an n1 x n2 grid: 120 on 7 x 7, 2.45 times its 49 points.

| cell | arc-states | final grid points | study points | study / grid | study decks | study CPU s | CPU s a point | sweep CPU s |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| sg13g2_buf_2 | 1 | 63 | 221 | 3.51 | 5 | 25.0 | 0.113 | 7.7 |
| sg13g2_buf_4 | 1 | 80 | 314 | 3.92 | 8 | 34.8 | 0.111 | 9.6 |
| all | | 143 | 535 | 3.74 | | 59.8 | 0.112 | 17.3 |

This run ran 14 of the 15 decks (study and final sweep) and read the other 1 from the cache, where an earlier run of the same deck text left them with their CPU seconds.

### Second simulation

Every grid point was run twice: in the loop (its own deck and window) and in the final sweep (a chain deck). The two must agree within 0.25% at every grid point (an arc past it fails its check). Greatest differences:
- 0.000%, 0.000 ps: rise_delay of sg13g2_buf_2 A X state - at slew 0.0186 ns, load 1 fF
- 0.000%, 0.000 ps: rise_delay of sg13g2_buf_2 A X state - at slew 0.0186 ns, load 1 fF

### Left out

None: every arc's check round passed.
## Run: midpoints 2026-12-24 15:02 UTC

Cells: sg13g2_inv_2 sg13g2_inv_4 sg13g2_inv_8 sg13g2_inv_16

Command: `alvos midpoints -corner slow_1p35V_125C -cells {sg13g2_inv_2 sg13g2_inv_4 sg13g2_inv_8 sg13g2_inv_16} -jobs 2 -rounds 6 -ratio 1.2 -from sg13g2_inv_1`, run in 11 min 52 s wall on this machine (decks found in the cache are not run again) with ngspice-45. Its lines in grids/slow_1p35V_125C.tsv name this run.

Limits: at most 6 insertion rounds; an interval whose ends lie within a ratio of 1.2 is not split.

Start: each arc starts from the final grid of sg13g2_inv_1's arc of the same pins in grids/slow_1p35V_125C.tsv, not from the kit's grid. Each of its index values keeps its place between the two kit values around it, on a log scale, carried onto the studied cell's kit grid (its loads scale by the ratio of the two kit load grids interval by interval). The loop and the check round are unchanged from there.

### Arcs

| cell | arc | index_1 (ns) count, added | index_2 (pF) count, added | rounds | check |
|---|---|---|---|---:|---|
| sg13g2_inv_2 | A->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 13: 0.00261554, 0.00423002, 0.00684105, 0.0110638, 0.0178931, 0.0289378 | 0 | pass |
| sg13g2_inv_4 | A->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 13: 0.00311042, 0.00548565, 0.00967471, 0.0170627, 0.0300924, 0.0530721 | 0 | pass |
| sg13g2_inv_8 | A->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 13: 0.00369893, 0.00711402, 0.0136821, 0.0263143, 0.0506092, 0.0973346 | 0 | pass |
| sg13g2_inv_16 | A->Y | 14: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796 | 14: 0.0043988, 0.00922574, 0.0193494, 0.0405821, 0.0851141, 0.123264, 0.178512 | 1 | pass |

### Tables

Worst midpoint error of each table on the start grid (first round) and in the check round; the worst is the point furthest past the bar (the smaller of its two ratios to 5% and 2 ps). Errors are table minus ngspice.

| cell | arc | group | table | start grid | check round |
|---|---|---|---|---|---|
| sg13g2_inv_2 | A->Y | default | cell_rise | -1.74% 1.65 ps at 0.1353 ns, 23.415 fF | -1.74% 1.65 ps at 0.1353 ns, 23.415 fF |
| sg13g2_inv_2 | A->Y | default | rise_transition | +2.88% 0.73 ps at 0.030494 ns, 8.9524 fF | +2.88% 0.73 ps at 0.030494 ns, 8.9524 fF |
| sg13g2_inv_2 | A->Y | default | cell_fall | -1.77% 1.56 ps at 0.1353 ns, 23.415 fF | -1.77% 1.56 ps at 0.1353 ns, 23.415 fF |
| sg13g2_inv_2 | A->Y | default | fall_transition | +1.81% 1.42 ps at 0.1353 ns, 37.869 fF | +1.81% 1.42 ps at 0.1353 ns, 37.869 fF |
| sg13g2_inv_4 | A->Y | default | cell_rise | -2.03% 1.80 ps at 0.1353 ns, 41.582 fF | -2.03% 1.80 ps at 0.1353 ns, 41.582 fF |
| sg13g2_inv_4 | A->Y | default | rise_transition | +2.41% 0.74 ps at 0.030494 ns, 23.578 fF | +2.41% 0.74 ps at 0.030494 ns, 23.578 fF |
| sg13g2_inv_4 | A->Y | default | cell_fall | -1.99% 1.66 ps at 0.1353 ns, 41.582 fF | -1.99% 1.66 ps at 0.1353 ns, 41.582 fF |
| sg13g2_inv_4 | A->Y | default | fall_transition | +1.93% 1.49 ps at 0.1353 ns, 73.336 fF | +1.93% 1.49 ps at 0.1353 ns, 73.336 fF |
| sg13g2_inv_8 | A->Y | default | cell_rise | -2.28% 1.92 ps at 0.1353 ns, 73.972 fF | -2.28% 1.92 ps at 0.1353 ns, 73.972 fF |
| sg13g2_inv_8 | A->Y | default | rise_transition | +1.94% 1.78 ps at 0.1353 ns, 142.27 fF | +1.94% 1.78 ps at 0.1353 ns, 142.27 fF |
| sg13g2_inv_8 | A->Y | default | cell_fall | -2.24% 1.76 ps at 0.1353 ns, 73.972 fF | -2.24% 1.76 ps at 0.1353 ns, 73.972 fF |
| sg13g2_inv_8 | A->Y | default | fall_transition | +2.02% 1.52 ps at 0.1353 ns, 142.27 fF | +2.02% 1.52 ps at 0.1353 ns, 142.27 fF |
| sg13g2_inv_16 | A->Y | default | cell_rise | -2.54% 2.02 ps at 0.1353 ns, 131.81 fF | -2.00% 3.64 ps at 0.39442 ns, 276.46 fF |
| sg13g2_inv_16 | A->Y | default | rise_transition | +2.11% 1.90 ps at 0.1353 ns, 276.46 fF | +3.28% 0.75 ps at 0.030494 ns, 62.848 fF |
| sg13g2_inv_16 | A->Y | default | cell_fall | -2.50% 1.86 ps at 0.1353 ns, 131.81 fF | -2.03% 6.94 ps at 2.1435 ns, 276.46 fF |
| sg13g2_inv_16 | A->Y | default | fall_transition | +2.09% 1.55 ps at 0.1353 ns, 276.46 fF | +1.81% 1.16 ps at 0.080295 ns, 276.46 fF |

### Cost

Points are arc-state points (both output edges, a coarse and a measured transient each). CPU seconds are GNU time's user plus system seconds of each ngspice deck, as the deck's cache entry recorded them when it ran (so a study read back from the cache states the cost of the runs behind it), summed; the study's decks and the final sweep's are counted apart. The check round alone runs (n1 - 1) n2 + n1 (n2 - 1) + (n1 - 1)(n2 - 1) midpoints on an n1 x n2 grid: 120 on 7 x 7, 2.45 times its 49 points.

| cell | arc-states | final grid points | study points | study / grid | study decks | study CPU s | CPU s a point | sweep CPU s |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| sg13g2_inv_2 | 1 | 169 | 625 | 3.70 | 13 | 40.6 | 0.065 | 12.8 |
| sg13g2_inv_4 | 1 | 169 | 625 | 3.70 | 13 | 40.6 | 0.065 | 13.4 |
| sg13g2_inv_8 | 1 | 169 | 625 | 3.70 | 13 | 40.2 | 0.064 | 12.2 |
| sg13g2_inv_16 | 1 | 196 | 778 | 3.97 | 18 | 50.5 | 0.065 | 12.7 |
| all | | 703 | 2653 | 3.77 | | 171.9 | 0.065 | 51.1 |

This run ran 58 of the 61 decks (study and final sweep) and read the other 3 from the cache, where an earlier run of the same deck text left them with their CPU seconds.

### Second simulation

Every grid point was run twice: in the loop (its own deck and window) and in the final sweep (a chain deck). The two must agree within 0.25% at every grid point (an arc past it fails its check). Greatest differences:
- 0.000%, 0.000 ps: rise_delay of sg13g2_inv_2 A Y state - at slew 0.0186 ns, load 1 fF
- 0.000%, 0.000 ps: rise_delay of sg13g2_inv_2 A Y state - at slew 0.0186 ns, load 1 fF

### Left out

None: every arc's check round passed.
## Run: midpoints 2026-12-23 06:46 UTC

Cells: sg13g2_nor2_1 sg13g2_a21oi_1 sg13g2_nor3_1 sg13g2_mux2_1 sg13g2_buf_8

Command: `alvos midpoints -corner slow_1p35V_125C -cells {sg13g2_nor2_1 sg13g2_a21oi_1 sg13g2_nor3_1 sg13g2_mux2_1 sg13g2_buf_8} -jobs 3 -rounds 6 -ratio 1.2`, run in 20 min 16 s wall on this machine (decks found in the cache are not run again) with ngspice-45. Its lines in grids/slow_1p35V_125C.tsv name this run.

Limits: at most 6 insertion rounds; an interval whose ends lie within a ratio of 1.2 is not split.

### Arcs

| cell | arc | index_1 (ns) count, added | index_2 (pF) count, added | rounds | check |
|---|---|---|---|---:|---|
| sg13g2_nor2_1 | A->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 11: 0.0021994, 0.00483736, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_nor2_1 | B->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 13: 0.0021994, 0.00326179, 0.00483736, 0.00717398, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_a21oi_1 | A1->Y | 10: 0.042388, 0.06399, 1.7796 | 10: 0.0021994, 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_a21oi_1 | A2->Y | 9: 0.042388, 1.7796 | 10: 0.00483736, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_a21oi_1 | B1->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 13: 0.0021994, 0.00326179, 0.00483736, 0.00717398, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_nor3_1 | A->Y | 12: 0.042388, 0.06399, 0.45943, 0.89963, 1.7796 | 11: 0.0021994, 0.00483736, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_nor3_1 | B->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 11: 0.0021994, 0.00483736, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_nor3_1 | C->Y | 14: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796, 2.1124 | 14: 0.00148304, 0.0021994, 0.00326179, 0.00483736, 0.00717398, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_mux2_1 | A0->X | 7:  | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_mux2_1 | A1->X | 7:  | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_mux2_1 | S->X | 8: 1.7796 | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_buf_8 | A->X | 8: 0.042388 | 10: 0.0136821, 0.0506092, 0.0973347 | 3 | pass |

### Tables

Worst midpoint error of each table on the kit's grid (first round) and in the check round; the worst is the point furthest past the bar (the smaller of its two ratios to 5% and 2 ps). Errors are table minus ngspice.

| cell | arc | group | table | kit grid | check round |
|---|---|---|---|---|---|
| sg13g2_nor2_1 | A->Y | default | cell_rise | -9.47% 34.55 ps at 1.8852 ns, 12.2 fF | -1.29% 4.05 ps at 2.1435 ns, 7.7383 fF |
| sg13g2_nor2_1 | A->Y | default | rise_transition | +7.03% 2.29 ps at 0.0576 ns, 1 fF | +1.22% 1.14 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_nor2_1 | A->Y | default | cell_fall | -9.48% 28.64 ps at 1.8852 ns, 12.2 fF | -2.00% 1.72 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_nor2_1 | A->Y | default | fall_transition | -8.16% 11.63 ps at 0.4851 ns, 12.2 fF | +3.29% 0.63 ps at 0.030494 ns, 1.5997 fF |
| sg13g2_nor2_1 | B->Y | default | cell_rise | -9.86% 23.26 ps at 0.4851 ns, 12.2 fF | -1.22% 1.28 ps at 0.1353 ns, 6.0057 fF |
| sg13g2_nor2_1 | B->Y | default | rise_transition | -7.83% 21.57 ps at 0.9519 ns, 12.2 fF | -2.21% 1.46 ps at 0.1353 ns, 2.7306 fF |
| sg13g2_nor2_1 | B->Y | default | cell_fall | -14.33% 37.80 ps at 1.8852 ns, 12.2 fF | -1.50% 1.25 ps at 0.1353 ns, 8.9066 fF |
| sg13g2_nor2_1 | B->Y | default | fall_transition | -9.01% 12.46 ps at 0.4851 ns, 12.2 fF | +3.90% 0.70 ps at 0.030494 ns, 2.7306 fF |
| sg13g2_a21oi_1 | A1->Y | default | cell_rise | -10.21% 36.55 ps at 1.8852 ns, 12.2 fF | -2.28% 7.49 ps at 0.9519 ns, 17.02 fF |
| sg13g2_a21oi_1 | A1->Y | default | rise_transition | +6.89% 2.25 ps at 0.0576 ns, 1 fF | -1.63% 2.37 ps at 0.9519 ns, 1 fF |
| sg13g2_a21oi_1 | A1->Y | default | cell_fall | -7.74% 17.26 ps at 0.4851 ns, 12.2 fF | -2.48% 6.34 ps at 0.4851 ns, 17.02 fF |
| sg13g2_a21oi_1 | A1->Y | default | fall_transition | -7.42% 18.76 ps at 0.9519 ns, 12.2 fF | -2.07% 5.90 ps at 0.9519 ns, 17.02 fF |
| sg13g2_a21oi_1 | A2->Y | default | cell_rise | -7.60% 29.58 ps at 1.8852 ns, 12.2 fF | -1.75% 2.68 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_a21oi_1 | A2->Y | default | rise_transition | -5.20% 18.77 ps at 1.8852 ns, 12.2 fF | +2.33% 1.00 ps at 0.069494 ns, 1 fF |
| sg13g2_a21oi_1 | A2->Y | default | cell_fall | -7.73% 28.53 ps at 1.8852 ns, 12.2 fF | -2.06% 3.79 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_a21oi_1 | A2->Y | default | fall_transition | -6.31% 21.09 ps at 1.8852 ns, 12.2 fF | +2.01% 0.89 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_a21oi_1 | B1->Y | default | cell_rise | -7.91% 19.98 ps at 0.4851 ns, 12.2 fF | -1.17% 1.21 ps at 0.1353 ns, 4.0496 fF |
| sg13g2_a21oi_1 | B1->Y | default | rise_transition | -7.31% 20.81 ps at 0.9519 ns, 12.2 fF | -2.14% 1.28 ps at 0.1353 ns, 1 fF |
| sg13g2_a21oi_1 | B1->Y | default | cell_fall | -12.67% 34.58 ps at 1.8852 ns, 12.2 fF | -1.49% 1.25 ps at 0.1353 ns, 8.9066 fF |
| sg13g2_a21oi_1 | B1->Y | default | fall_transition | +6.51% 3.67 ps at 0.0576 ns, 12.2 fF | +2.73% 0.68 ps at 0.030494 ns, 3.2618 fF |
| sg13g2_a21oi_1 | B1->Y | A1=0,A2=0 | cell_rise | -10.51% 21.79 ps at 0.4851 ns, 12.2 fF | -1.35% 1.23 ps at 0.1353 ns, 6.0057 fF |
| sg13g2_a21oi_1 | B1->Y | A1=0,A2=0 | rise_transition | -8.86% 15.69 ps at 0.4851 ns, 12.2 fF | +3.46% 0.92 ps at 0.030494 ns, 1.5997 fF |
| sg13g2_a21oi_1 | B1->Y | A1=0,A2=0 | cell_fall | -13.17% 35.95 ps at 1.8852 ns, 12.2 fF | -1.48% 1.23 ps at 0.1353 ns, 8.9066 fF |
| sg13g2_a21oi_1 | B1->Y | A1=0,A2=0 | fall_transition | -9.15% 12.61 ps at 0.4851 ns, 12.2 fF | +3.18% 0.70 ps at 0.030494 ns, 4.0496 fF |
| sg13g2_a21oi_1 | B1->Y | A1=0,A2=1 | cell_rise | -9.87% 23.22 ps at 0.4851 ns, 12.2 fF | -1.21% 1.26 ps at 0.1353 ns, 6.0057 fF |
| sg13g2_a21oi_1 | B1->Y | A1=0,A2=1 | rise_transition | -7.81% 21.51 ps at 0.9519 ns, 12.2 fF | +3.08% 0.97 ps at 0.030494 ns, 1 fF |
| sg13g2_a21oi_1 | B1->Y | A1=0,A2=1 | cell_fall | -14.33% 37.81 ps at 1.8852 ns, 12.2 fF | -1.50% 1.25 ps at 0.1353 ns, 8.9066 fF |
| sg13g2_a21oi_1 | B1->Y | A1=0,A2=1 | fall_transition | -9.03% 12.48 ps at 0.4851 ns, 12.2 fF | +3.86% 0.69 ps at 0.030494 ns, 2.7306 fF |
| sg13g2_a21oi_1 | B1->Y | A1=1,A2=0 | cell_rise | -7.91% 19.98 ps at 0.4851 ns, 12.2 fF | -1.17% 1.21 ps at 0.1353 ns, 4.0496 fF |
| sg13g2_a21oi_1 | B1->Y | A1=1,A2=0 | rise_transition | -7.31% 20.81 ps at 0.9519 ns, 12.2 fF | -2.14% 1.28 ps at 0.1353 ns, 1 fF |
| sg13g2_a21oi_1 | B1->Y | A1=1,A2=0 | cell_fall | -12.50% 33.98 ps at 1.8852 ns, 12.2 fF | -1.49% 1.25 ps at 0.1353 ns, 8.9066 fF |
| sg13g2_a21oi_1 | B1->Y | A1=1,A2=0 | fall_transition | +6.51% 3.67 ps at 0.0576 ns, 12.2 fF | +2.73% 0.68 ps at 0.030494 ns, 3.2618 fF |
| sg13g2_nor3_1 | A->Y | default | cell_rise | -6.78% 28.28 ps at 1.8852 ns, 12.2 fF | -1.09% 1.21 ps at 0.1353 ns, 1 fF |
| sg13g2_nor3_1 | A->Y | default | rise_transition | -2.07% 8.08 ps at 1.8852 ns, 12.2 fF | +0.83% 1.30 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_nor3_1 | A->Y | default | cell_fall | -8.04% 24.93 ps at 1.8852 ns, 12.2 fF | -2.12% 2.56 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_nor3_1 | A->Y | default | fall_transition | -6.36% 14.41 ps at 0.9519 ns, 12.2 fF | +1.88% 2.67 ps at 0.2517 ns, 31.2 fF |
| sg13g2_nor3_1 | B->Y | default | cell_rise | -6.92% 33.88 ps at 1.8852 ns, 12.2 fF | -1.19% 1.31 ps at 0.1353 ns, 1.5997 fF |
| sg13g2_nor3_1 | B->Y | default | rise_transition | -3.72% 15.69 ps at 1.8852 ns, 12.2 fF | +1.12% 0.69 ps at 0.080295 ns, 1 fF |
| sg13g2_nor3_1 | B->Y | default | cell_fall | -10.46% 29.37 ps at 1.8852 ns, 12.2 fF | -1.95% 1.70 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_nor3_1 | B->Y | default | fall_transition | -7.12% 24.71 ps at 1.8852 ns, 12.2 fF | +3.32% 0.63 ps at 0.030494 ns, 1 fF |
| sg13g2_nor3_1 | C->Y | default | cell_rise | -7.55% 22.26 ps at 0.4851 ns, 12.2 fF | -1.14% 1.20 ps at 0.1353 ns, 2.7306 fF |
| sg13g2_nor3_1 | C->Y | default | rise_transition | -6.30% 21.16 ps at 0.9519 ns, 12.2 fF | -1.25% 1.29 ps at 0.2067 ns, 2.1994 fF |
| sg13g2_nor3_1 | C->Y | default | cell_fall | -15.15% 37.17 ps at 1.8852 ns, 12.2 fF | -1.50% 1.28 ps at 0.1353 ns, 8.9066 fF |
| sg13g2_nor3_1 | C->Y | default | fall_transition | -7.74% 16.75 ps at 0.9519 ns, 12.2 fF | +3.44% 0.67 ps at 0.030494 ns, 2.7306 fF |
| sg13g2_mux2_1 | A0->X | default | cell_rise | -5.23% 17.79 ps at 1.8852 ns, 12.2 fF | -2.16% 6.26 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_mux2_1 | A0->X | default | rise_transition | +3.82% 2.83 ps at 0.3294 ns, 12.2 fF | -2.22% 1.44 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_mux2_1 | A0->X | default | cell_fall | -3.50% 7.61 ps at 0.2517 ns, 12.2 fF | -1.55% 6.02 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_mux2_1 | A0->X | default | fall_transition | -3.59% 4.17 ps at 1.8852 ns, 12.2 fF | -2.30% 1.24 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_mux2_1 | A1->X | default | cell_rise | -5.23% 17.78 ps at 1.8852 ns, 12.2 fF | -2.16% 6.26 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_mux2_1 | A1->X | default | rise_transition | +3.80% 2.82 ps at 0.3294 ns, 12.2 fF | -2.22% 1.44 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_mux2_1 | A1->X | default | cell_fall | -3.52% 7.65 ps at 0.2517 ns, 12.2 fF | -1.55% 6.02 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_mux2_1 | A1->X | default | fall_transition | -3.58% 4.15 ps at 1.8852 ns, 12.2 fF | -2.30% 1.24 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_mux2_1 | S->X | default | cell_rise | -2.45% 4.11 ps at 0.0576 ns, 12.2 fF | -1.23% 3.14 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_mux2_1 | S->X | default | rise_transition | -4.37% 4.73 ps at 2.5074 ns, 12.2 fF | -2.15% 1.05 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_mux2_1 | S->X | default | cell_fall | -3.72% 14.87 ps at 1.8852 ns, 12.2 fF | -1.20% 1.93 ps at 0.0576 ns, 2.9187 fF |
| sg13g2_mux2_1 | S->X | default | fall_transition | -4.62% 4.33 ps at 1.8852 ns, 12.2 fF | -1.83% 0.90 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_mux2_1 | S->X | A0=0,A1=1 | cell_rise | -4.76% 16.15 ps at 1.8852 ns, 12.2 fF | -1.77% 4.13 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_mux2_1 | S->X | A0=0,A1=1 | rise_transition | -4.37% 4.73 ps at 2.5074 ns, 12.2 fF | -2.15% 1.05 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_mux2_1 | S->X | A0=0,A1=1 | cell_fall | -3.86% 15.43 ps at 1.8852 ns, 12.2 fF | -1.37% 3.71 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_mux2_1 | S->X | A0=0,A1=1 | fall_transition | -4.62% 4.33 ps at 1.8852 ns, 12.2 fF | -1.83% 0.90 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_mux2_1 | S->X | A0=1,A1=0 | cell_rise | -2.45% 4.11 ps at 0.0576 ns, 12.2 fF | -1.23% 3.14 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_mux2_1 | S->X | A0=1,A1=0 | rise_transition | +2.27% 1.55 ps at 2.5074 ns, 12.2 fF | -0.66% 0.22 ps at 2.5074 ns, 2.9187 fF |
| sg13g2_mux2_1 | S->X | A0=1,A1=0 | cell_fall | -3.38% 6.55 ps at 0.0576 ns, 12.2 fF | -1.20% 1.93 ps at 0.0576 ns, 2.9187 fF |
| sg13g2_mux2_1 | S->X | A0=1,A1=0 | fall_transition | -1.32% 0.81 ps at 0.2517 ns, 12.2 fF | -1.02% 0.36 ps at 2.5074 ns, 2.9187 fF |
| sg13g2_buf_8 | A->X | default | cell_rise | -5.94% 18.42 ps at 1.8852 ns, 94.1 fF | -2.02% 4.27 ps at 0.9519 ns, 32.146 fF |
| sg13g2_buf_8 | A->X | default | rise_transition | +5.38% 3.48 ps at 0.3294 ns, 94.1 fF | -1.83% 1.07 ps at 0.9519 ns, 32.146 fF |
| sg13g2_buf_8 | A->X | default | cell_fall | -5.48% 13.93 ps at 0.9519 ns, 94.1 fF | -1.87% 4.17 ps at 0.9519 ns, 32.146 fF |
| sg13g2_buf_8 | A->X | default | fall_transition | -3.74% 3.71 ps at 1.8852 ns, 94.1 fF | -1.69% 0.96 ps at 0.9519 ns, 32.146 fF |

### Cost

Points are arc-state points (both output edges, a coarse and a measured transient each). CPU seconds are GNU time's user plus system seconds of each ngspice deck, as the deck's cache entry recorded them when it ran (so a study read back from the cache states the cost of the runs behind it), summed; the study's decks and the final sweep's are counted apart. The check round alone runs (n1 - 1) n2 + n1 (n2 - 1) + (n1 - 1)(n2 - 1) midpoints on an n1 x n2 grid: 120 on 7 x 7, 2.45 times its 49 points.

| cell | arc-states | final grid points | study points | study / grid | study decks | study CPU s | CPU s a point | sweep CPU s |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| sg13g2_nor2_1 | 2 | 312 | 1484 | 4.76 | 40 | 281.5 | 0.190 | 60.3 |
| sg13g2_a21oi_1 | 5 | 697 | 3278 | 4.70 | 84 | 869.4 | 0.265 | 201.0 |
| sg13g2_nor3_1 | 3 | 471 | 2247 | 4.77 | 58 | 760.7 | 0.339 | 177.3 |
| sg13g2_mux2_1 | 6 | 396 | 1578 | 3.98 | 40 | 780.5 | 0.495 | 190.6 |
| sg13g2_buf_8 | 1 | 80 | 340 | 4.25 | 11 | 80.4 | 0.237 | 14.4 |
| all | | 1956 | 8927 | 4.56 | | 2772.5 | 0.311 | 643.5 |

This run ran 238 of the 238 decks (study and final sweep) and read the other 0 from the cache, where an earlier run of the same deck text left them with their CPU seconds.

### Second simulation

Every grid point was run twice: in the loop (its own deck and window) and in the final sweep (a chain deck). The two must agree within 0.25% at every grid point (an arc past it fails its check). Greatest differences:
- 0.000%, 0.000 ps: rise_delay of sg13g2_nor2_1 A Y state B=0 at slew 0.0186 ns, load 1 fF
- 0.000%, 0.000 ps: rise_delay of sg13g2_nor2_1 A Y state B=0 at slew 0.0186 ns, load 1 fF

### Left out

None: every arc's check round passed.
## Run: midpoints 2026-12-23 06:10 UTC

Cells: sg13g2_inv_1 sg13g2_buf_1 sg13g2_nand2_1 sg13g2_xnor2_1 sg13g2_nand2_2

Command: `alvos midpoints -corner slow_1p35V_125C -cells {sg13g2_inv_1 sg13g2_buf_1 sg13g2_nand2_1 sg13g2_xnor2_1 sg13g2_nand2_2} -jobs 3 -rounds 6 -ratio 1.2`, run in 0 min 07 s wall on this machine (decks found in the cache are not run again) with ngspice-45. Its lines in grids/slow_1p35V_125C.tsv name this run.

Limits: at most 6 insertion rounds; an interval whose ends lie within a ratio of 1.2 is not split.

### Arcs

| cell | arc | index_1 (ns) count, added | index_2 (pF) count, added | rounds | check |
|---|---|---|---|---:|---|
| sg13g2_inv_1 | A->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 13: 0.0021994, 0.00326179, 0.00483736, 0.00717398, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_buf_1 | A->X | 7:  | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_nand2_1 | A->Y | 16: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.4992, 1.7796, 2.1124 | 12: 0.0021994, 0.00483736, 0.0106393, 0.0836564, 0.139427 | 2 | pass |
| sg13g2_nand2_1 | B->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 11: 0.0021994, 0.00483736, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_xnor2_1 | A->Y | 8: 0.042388 | 10: 0.00483736, 0.00717398, 0.0106393 | 3 | pass |
| sg13g2_xnor2_1 | B->Y | 12: 0.042388, 0.06399, 0.12965, 0.1502, 0.23941 | 14: 0.0021994, 0.00326179, 0.00483736, 0.00589093, 0.00717398, 0.0106393, 0.0157784 | 4 | pass |
| sg13g2_nand2_2 | A->Y | 15: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796, 2.1124 | 15: 0.00261554, 0.00423002, 0.00684105, 0.0110638, 0.0178931, 0.0289378, 0.167313, 0.278855 | 3 | pass |
| sg13g2_nand2_2 | B->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 11: 0.00261554, 0.00684105, 0.0178931, 0.278855 | 2 | pass |

### Tables

Worst midpoint error of each table on the kit's grid (first round) and in the check round; the worst is the point furthest past the bar (the smaller of its two ratios to 5% and 2 ps). Errors are table minus ngspice.

| cell | arc | group | table | kit grid | check round |
|---|---|---|---|---|---|
| sg13g2_inv_1 | A->Y | default | cell_rise | -12.97% 16.80 ps at 0.2517 ns, 12.2 fF | -2.67% 0.64 ps at 0.030494 ns, 1 fF |
| sg13g2_inv_1 | A->Y | default | rise_transition | -10.61% 15.77 ps at 0.4851 ns, 12.2 fF | +2.94% 0.74 ps at 0.030494 ns, 4.0496 fF |
| sg13g2_inv_1 | A->Y | default | cell_fall | -13.28% 36.57 ps at 1.8852 ns, 12.2 fF | -1.51% 1.44 ps at 0.1353 ns, 13.209 fF |
| sg13g2_inv_1 | A->Y | default | fall_transition | -10.54% 14.15 ps at 0.4851 ns, 12.2 fF | +3.50% 0.70 ps at 0.030494 ns, 4.0496 fF |
| sg13g2_buf_1 | A->X | default | cell_rise | -5.14% 14.58 ps at 1.8852 ns, 12.2 fF | -1.93% 3.59 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_buf_1 | A->X | default | rise_transition | +5.44% 3.59 ps at 0.3294 ns, 12.2 fF | +5.60% 0.88 ps at 0.0576 ns, 1 fF |
| sg13g2_buf_1 | A->X | default | cell_fall | -4.95% 13.70 ps at 1.8852 ns, 12.2 fF | -1.91% 1.37 ps at 0.0576 ns, 2.9187 fF |
| sg13g2_buf_1 | A->X | default | fall_transition | +3.47% 1.97 ps at 0.3294 ns, 12.2 fF | +5.56% 0.84 ps at 0.0576 ns, 1 fF |
| sg13g2_nand2_1 | A->Y | default | cell_rise | -12.53% 36.41 ps at 1.8852 ns, 12.2 fF | -2.00% 5.67 ps at 1.0813 ns, 17.02 fF |
| sg13g2_nand2_1 | A->Y | default | rise_transition | -8.98% 13.84 ps at 0.4851 ns, 12.2 fF | +3.07% 0.81 ps at 0.030494 ns, 3.5184 fF |
| sg13g2_nand2_1 | A->Y | default | cell_fall | -10.02% 20.40 ps at 0.4851 ns, 12.2 fF | -1.74% 3.79 ps at 0.39442 ns, 17.02 fF |
| sg13g2_nand2_1 | A->Y | default | fall_transition | -8.36% 13.86 ps at 0.4851 ns, 12.2 fF | +3.60% 0.88 ps at 0.030494 ns, 1.5997 fF |
| sg13g2_nand2_1 | B->Y | default | cell_rise | -9.27% 29.75 ps at 1.8852 ns, 12.2 fF | -2.00% 1.82 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_nand2_1 | B->Y | default | rise_transition | -8.66% 13.63 ps at 0.4851 ns, 12.2 fF | +2.93% 0.68 ps at 0.030494 ns, 1.5997 fF |
| sg13g2_nand2_1 | B->Y | default | cell_fall | -10.07% 34.42 ps at 1.8852 ns, 12.2 fF | -1.36% 4.02 ps at 2.1435 ns, 7.7383 fF |
| sg13g2_nand2_1 | B->Y | default | fall_transition | -6.46% 20.45 ps at 1.8852 ns, 12.2 fF | +1.21% 0.82 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_xnor2_1 | A->Y | default | cell_rise | +5.42% 6.91 ps at 0.0186 ns, 12.2 fF | -2.25% 10.21 ps at 1.8852 ns, 17.02 fF |
| sg13g2_xnor2_1 | A->Y | default | rise_transition | -5.27% 19.18 ps at 1.8852 ns, 12.2 fF | +2.08% 0.99 ps at 0.069494 ns, 1 fF |
| sg13g2_xnor2_1 | A->Y | default | cell_fall | +7.29% 29.85 ps at 2.5074 ns, 12.2 fF | -1.97% 11.01 ps at 1.8852 ns, 31.2 fF |
| sg13g2_xnor2_1 | A->Y | default | fall_transition | -6.11% 20.38 ps at 1.8852 ns, 12.2 fF | +2.54% 0.85 ps at 0.069494 ns, 1 fF |
| sg13g2_xnor2_1 | A->Y | B=0 | cell_rise | -7.20% 28.42 ps at 1.8852 ns, 12.2 fF | -2.25% 10.21 ps at 1.8852 ns, 17.02 fF |
| sg13g2_xnor2_1 | A->Y | B=0 | rise_transition | -5.27% 19.18 ps at 1.8852 ns, 12.2 fF | +2.08% 0.99 ps at 0.069494 ns, 1 fF |
| sg13g2_xnor2_1 | A->Y | B=0 | cell_fall | -7.88% 28.91 ps at 1.8852 ns, 12.2 fF | -2.49% 10.49 ps at 1.8852 ns, 17.02 fF |
| sg13g2_xnor2_1 | A->Y | B=0 | fall_transition | -6.11% 20.38 ps at 1.8852 ns, 12.2 fF | +2.54% 0.85 ps at 0.069494 ns, 1 fF |
| sg13g2_xnor2_1 | A->Y | B=1 | cell_rise | -4.59% 14.42 ps at 1.8852 ns, 12.2 fF | -1.81% 4.83 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_xnor2_1 | A->Y | B=1 | rise_transition | -3.36% 3.93 ps at 2.5074 ns, 12.2 fF | -1.68% 1.21 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_xnor2_1 | A->Y | B=1 | cell_fall | -3.33% 12.17 ps at 1.8852 ns, 12.2 fF | -1.60% 3.91 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_xnor2_1 | A->Y | B=1 | fall_transition | +3.49% 3.33 ps at 0.6408 ns, 12.2 fF | -1.40% 1.01 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_xnor2_1 | B->Y | default | cell_rise | +6.40% 7.66 ps at 0.0186 ns, 12.2 fF | -2.14% 25.15 ps at 1.8852 ns, 86.4 fF |
| sg13g2_xnor2_1 | B->Y | default | rise_transition | -7.27% 21.25 ps at 0.9519 ns, 12.2 fF | -1.64% 9.98 ps at 1.8852 ns, 31.2 fF |
| sg13g2_xnor2_1 | B->Y | default | cell_fall | +10.32% 37.32 ps at 2.5074 ns, 12.2 fF | +2.41% 7.18 ps at 1.263 ns, 13.209 fF |
| sg13g2_xnor2_1 | B->Y | default | fall_transition | -6.29% 20.71 ps at 1.8852 ns, 12.2 fF | +1.89% 6.37 ps at 0.4851 ns, 51.9 fF |
| sg13g2_xnor2_1 | B->Y | A=0 | cell_rise | -7.53% 19.40 ps at 0.4851 ns, 12.2 fF | -2.14% 25.15 ps at 1.8852 ns, 86.4 fF |
| sg13g2_xnor2_1 | B->Y | A=0 | rise_transition | -7.27% 21.25 ps at 0.9519 ns, 12.2 fF | -1.64% 9.98 ps at 1.8852 ns, 31.2 fF |
| sg13g2_xnor2_1 | B->Y | A=0 | cell_fall | -11.51% 37.83 ps at 1.8852 ns, 12.2 fF | -2.21% 11.81 ps at 1.8852 ns, 31.2 fF |
| sg13g2_xnor2_1 | B->Y | A=0 | fall_transition | -6.29% 20.71 ps at 1.8852 ns, 12.2 fF | -1.59% 2.12 ps at 0.9519 ns, 1 fF |
| sg13g2_xnor2_1 | B->Y | A=1 | cell_rise | -4.50% 14.51 ps at 1.8852 ns, 12.2 fF | -1.41% 4.34 ps at 1.8852 ns, 8.9066 fF |
| sg13g2_xnor2_1 | B->Y | A=1 | rise_transition | +3.98% 2.89 ps at 0.3294 ns, 12.2 fF | -1.08% 0.88 ps at 1.8852 ns, 4.0496 fF |
| sg13g2_xnor2_1 | B->Y | A=1 | cell_fall | -3.67% 12.16 ps at 1.8852 ns, 12.2 fF | -1.41% 3.77 ps at 1.8852 ns, 1.5997 fF |
| sg13g2_xnor2_1 | B->Y | A=1 | fall_transition | +2.71% 2.66 ps at 0.4851 ns, 12.2 fF | -0.85% 0.59 ps at 1.8852 ns, 1.5997 fF |
| sg13g2_nand2_2 | A->Y | default | cell_rise | -15.83% 43.50 ps at 1.8852 ns, 23.9 fF | -2.73% 0.65 ps at 0.030494 ns, 1.8078 fF |
| sg13g2_nand2_2 | A->Y | default | rise_transition | -11.08% 16.62 ps at 0.4851 ns, 23.9 fF | +2.67% 0.74 ps at 0.030494 ns, 8.9524 fF |
| sg13g2_nand2_2 | A->Y | default | cell_fall | -12.27% 24.46 ps at 0.4851 ns, 23.9 fF | -1.12% 6.68 ps at 1.0813 ns, 103.8 fF |
| sg13g2_nand2_2 | A->Y | default | fall_transition | -10.39% 16.91 ps at 0.4851 ns, 23.9 fF | +3.63% 0.80 ps at 0.030494 ns, 3.4228 fF |
| sg13g2_nand2_2 | B->Y | default | cell_rise | -11.65% 35.23 ps at 1.8852 ns, 23.9 fF | -2.46% 4.62 ps at 0.39442 ns, 32.347 fF |
| sg13g2_nand2_2 | B->Y | default | rise_transition | -10.76% 16.46 ps at 0.4851 ns, 23.9 fF | +2.44% 2.23 ps at 0.1353 ns, 32.347 fF |
| sg13g2_nand2_2 | B->Y | default | cell_fall | -12.27% 41.28 ps at 1.8852 ns, 23.9 fF | -2.43% 10.00 ps at 2.1435 ns, 32.347 fF |
| sg13g2_nand2_2 | B->Y | default | fall_transition | -7.88% 24.50 ps at 1.8852 ns, 23.9 fF | +1.79% 1.98 ps at 0.1353 ns, 32.347 fF |

### Cost

Points are arc-state points (both output edges, a coarse and a measured transient each). CPU seconds are GNU time's user plus system seconds of each ngspice deck, as the deck's cache entry recorded them when it ran (so a study read back from the cache states the cost of the runs behind it), summed; the study's decks and the final sweep's are counted apart. The check round alone runs (n1 - 1) n2 + n1 (n2 - 1) + (n1 - 1)(n2 - 1) midpoints on an n1 x n2 grid: 120 on 7 x 7, 2.45 times its 49 points.

| cell | arc-states | final grid points | study points | study / grid | study decks | study CPU s | CPU s a point | sweep CPU s |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| sg13g2_inv_1 | 1 | 169 | 805 | 4.76 | 23 | 64.5 | 0.080 | 14.4 |
| sg13g2_buf_1 | 1 | 63 | 247 | 3.92 | 8 | 38.3 | 0.155 | 10.7 |
| sg13g2_nand2_1 | 2 | 335 | 1598 | 4.77 | 41 | 251.1 | 0.157 | 55.7 |
| sg13g2_xnor2_1 | 4 | 496 | 2332 | 4.70 | 61 | 893.8 | 0.383 | 212.5 |
| sg13g2_nand2_2 | 2 | 368 | 1772 | 4.82 | 45 | 284.2 | 0.160 | 61.6 |
| all | | 1431 | 6754 | 4.72 | | 1532.0 | 0.227 | 355.0 |

This run ran 0 of the 183 decks (study and final sweep) and read the other 183 from the cache, where an earlier run of the same deck text left them with their CPU seconds.

### Second simulation

Every grid point was run twice: in the loop (its own deck and window) and in the final sweep (a chain deck). The two must agree within 0.25% at every grid point (an arc past it fails its check). Greatest differences:
- 0.000%, 0.000 ps: rise_delay of sg13g2_inv_1 A Y state - at slew 0.0186 ns, load 1 fF
- 0.000%, 0.000 ps: rise_delay of sg13g2_inv_1 A Y state - at slew 0.0186 ns, load 1 fF

### Left out

None: every arc's check round passed.
