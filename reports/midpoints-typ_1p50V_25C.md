# Grid study at typ_1p50V_25C

Method: from the kit's grid of each arc, every interval midpoint of every table that write-lib writes (the default table, which holds the slowest side state point by point, and each `when` state's own) in slew, in load and in both is interpolated bilinearly and run directly in ngspice. The default table is judged against the greatest of the states' direct runs there. Where a midpoint misses half the arcs bar (5% and 2 ps, from signoff/alvos.limits.toml), the geometric mean of its interval's ends is inserted on the axis that shows it (both where only the centre misses), within each run's limits. Each round runs only points not run before. The check round judges the final grid as the sweep runs it (one chain deck a cell, the deck write-lib uses) against the loop's direct runs at every midpoint; an arc whose check misses is not written.

Each run below has its own section, the newest first. A later run of some of a run's cells takes their rows out of the earlier section.

## Run: midpoints 2026-12-25 01:20 UTC

Cells: sg13g2_mux4_1

Command: `alvos midpoints -corner typ_1p50V_25C -cells {sg13g2_mux4_1} -jobs 2 -rounds 6 -ratio 1.2`, run in 218 min 56 s wall on this machine (decks found in the cache are not run again) with ngspice-45. Its lines in grids/typ_1p50V_25C.tsv name this run.

Limits: at most 6 insertion rounds; an interval whose ends lie within a ratio of 1.2 is not split.

### Arcs

| cell | arc | index_1 (ns) count, added | index_2 (pF) count, added | rounds | check |
|---|---|---|---|---:|---|
| sg13g2_mux4_1 | A0->X | 7:  | 8: 0.00483736 | 1 | pass |
| sg13g2_mux4_1 | A1->X | 7:  | 8: 0.00483736 | 1 | pass |
| sg13g2_mux4_1 | A2->X | 7:  | 8: 0.00483736 | 1 | pass |
| sg13g2_mux4_1 | A3->X | 7:  | 8: 0.00483736 | 1 | pass |
| sg13g2_mux4_1 | S0->X | 7:  | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_mux4_1 | S1->X | 8: 0.042388 | 9: 0.00483736, 0.0106393 | 2 | pass |

### Tables

Worst midpoint error of each table on the kit's grid (first round) and in the check round; the worst is the point furthest past the bar (the smaller of its two ratios to 5% and 2 ps). Errors are table minus ngspice.

| cell | arc | group | table | kit grid | check round |
|---|---|---|---|---|---|
| sg13g2_mux4_1 | A0->X | default | cell_rise | -3.69% 12.42 ps at 1.8852 ns, 12.2 fF | -2.43% 8.34 ps at 1.8852 ns, 14.119 fF |
| sg13g2_mux4_1 | A0->X | default | rise_transition | -4.97% 3.96 ps at 1.8852 ns, 12.2 fF | -2.39% 2.02 ps at 1.8852 ns, 14.119 fF |
| sg13g2_mux4_1 | A0->X | default | cell_fall | -3.55% 5.42 ps at 0.0576 ns, 12.2 fF | -2.28% 8.15 ps at 1.8852 ns, 14.119 fF |
| sg13g2_mux4_1 | A0->X | default | fall_transition | -4.74% 3.67 ps at 1.8852 ns, 12.2 fF | -2.24% 1.82 ps at 1.8852 ns, 14.119 fF |
| sg13g2_mux4_1 | A1->X | default | cell_rise | -3.70% 12.45 ps at 1.8852 ns, 12.2 fF | -2.44% 8.35 ps at 1.8852 ns, 14.119 fF |
| sg13g2_mux4_1 | A1->X | default | rise_transition | -5.01% 4.00 ps at 1.8852 ns, 12.2 fF | -2.40% 2.03 ps at 1.8852 ns, 14.119 fF |
| sg13g2_mux4_1 | A1->X | default | cell_fall | -3.53% 12.39 ps at 1.8852 ns, 12.2 fF | -2.28% 8.14 ps at 1.8852 ns, 14.119 fF |
| sg13g2_mux4_1 | A1->X | default | fall_transition | -4.75% 3.69 ps at 1.8852 ns, 12.2 fF | -2.23% 1.82 ps at 1.8852 ns, 14.119 fF |
| sg13g2_mux4_1 | A2->X | default | cell_rise | -3.71% 12.48 ps at 1.8852 ns, 12.2 fF | -2.44% 8.37 ps at 1.8852 ns, 14.119 fF |
| sg13g2_mux4_1 | A2->X | default | rise_transition | -5.06% 4.04 ps at 1.8852 ns, 12.2 fF | -2.42% 2.05 ps at 1.8852 ns, 14.119 fF |
| sg13g2_mux4_1 | A2->X | default | cell_fall | -3.52% 12.37 ps at 1.8852 ns, 12.2 fF | -2.27% 8.12 ps at 1.8852 ns, 14.119 fF |
| sg13g2_mux4_1 | A2->X | default | fall_transition | -4.65% 3.60 ps at 1.8852 ns, 12.2 fF | -2.19% 1.78 ps at 1.8852 ns, 14.119 fF |
| sg13g2_mux4_1 | A3->X | default | cell_rise | -3.71% 12.50 ps at 1.8852 ns, 12.2 fF | -2.45% 8.40 ps at 1.8852 ns, 14.119 fF |
| sg13g2_mux4_1 | A3->X | default | rise_transition | -5.06% 4.04 ps at 1.8852 ns, 12.2 fF | -2.45% 2.08 ps at 1.8852 ns, 14.119 fF |
| sg13g2_mux4_1 | A3->X | default | cell_fall | -3.51% 12.34 ps at 1.8852 ns, 12.2 fF | -2.27% 8.11 ps at 1.8852 ns, 14.119 fF |
| sg13g2_mux4_1 | A3->X | default | fall_transition | -4.66% 3.61 ps at 1.8852 ns, 12.2 fF | -2.20% 1.79 ps at 1.8852 ns, 14.119 fF |
| sg13g2_mux4_1 | S0->X | default | cell_rise | -3.28% 5.14 ps at 0.0576 ns, 12.2 fF | -1.55% 5.82 ps at 1.8852 ns, 31.2 fF |
| sg13g2_mux4_1 | S0->X | default | rise_transition | -5.85% 5.40 ps at 1.8852 ns, 12.2 fF | -1.93% 1.23 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | default | cell_fall | -3.85% 6.55 ps at 0.0576 ns, 12.2 fF | -1.58% 2.28 ps at 0.0576 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | default | fall_transition | -5.19% 4.64 ps at 1.8852 ns, 12.2 fF | -1.86% 1.26 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=0,A1=0,A2=0,A3=1,S1=1 | cell_rise | -4.42% 14.08 ps at 1.8852 ns, 12.2 fF | -1.91% 6.41 ps at 1.8852 ns, 17.02 fF |
| sg13g2_mux4_1 | S0->X | A0=0,A1=0,A2=0,A3=1,S1=1 | rise_transition | -6.10% 5.59 ps at 1.8852 ns, 12.2 fF | -1.87% 1.17 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=0,A1=0,A2=0,A3=1,S1=1 | cell_fall | -3.92% 4.93 ps at 0.0186 ns, 12.2 fF | -1.57% 5.99 ps at 1.8852 ns, 17.02 fF |
| sg13g2_mux4_1 | S0->X | A0=0,A1=0,A2=0,A3=1,S1=1 | fall_transition | -5.23% 4.64 ps at 1.8852 ns, 12.2 fF | -1.89% 1.26 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=0,A1=0,A2=1,A3=0,S1=1 | cell_rise | -3.48% 5.31 ps at 0.0576 ns, 12.2 fF | -1.71% 2.18 ps at 0.0576 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=0,A1=0,A2=1,A3=0,S1=1 | rise_transition | -1.16% 0.58 ps at 0.174 ns, 12.2 fF | -1.19% 0.35 ps at 2.5074 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=0,A1=0,A2=1,A3=0,S1=1 | cell_fall | -3.90% 6.54 ps at 0.0576 ns, 12.2 fF | -1.60% 2.28 ps at 0.0576 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=0,A1=0,A2=1,A3=0,S1=1 | fall_transition | -3.46% 1.69 ps at 0.174 ns, 12.2 fF | -1.12% 0.32 ps at 0.1353 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=0,A1=1,A2=0,A3=0,S1=0 | cell_rise | -4.40% 14.04 ps at 1.8852 ns, 12.2 fF | -1.91% 6.39 ps at 1.8852 ns, 17.02 fF |
| sg13g2_mux4_1 | S0->X | A0=0,A1=1,A2=0,A3=0,S1=0 | rise_transition | -6.01% 5.50 ps at 1.8852 ns, 12.2 fF | -1.89% 0.89 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=0,A1=1,A2=0,A3=0,S1=0 | cell_fall | -4.00% 4.99 ps at 0.0186 ns, 12.2 fF | -1.58% 6.01 ps at 1.8852 ns, 17.02 fF |
| sg13g2_mux4_1 | S0->X | A0=0,A1=1,A2=0,A3=0,S1=0 | fall_transition | -5.29% 4.70 ps at 1.8852 ns, 12.2 fF | -1.86% 1.23 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=0,A1=1,A2=0,A3=1,S1=0 | cell_rise | -4.42% 14.11 ps at 1.8852 ns, 12.2 fF | -1.90% 6.37 ps at 1.8852 ns, 17.02 fF |
| sg13g2_mux4_1 | S0->X | A0=0,A1=1,A2=0,A3=1,S1=0 | rise_transition | -5.85% 5.38 ps at 1.8852 ns, 12.2 fF | -1.97% 1.25 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=0,A1=1,A2=0,A3=1,S1=0 | cell_fall | -4.02% 5.02 ps at 0.0186 ns, 12.2 fF | -1.58% 6.03 ps at 1.8852 ns, 17.02 fF |
| sg13g2_mux4_1 | S0->X | A0=0,A1=1,A2=0,A3=1,S1=0 | fall_transition | -5.19% 4.64 ps at 1.8852 ns, 12.2 fF | -1.86% 1.26 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=0,A1=1,A2=0,A3=1,S1=1 | cell_rise | -4.44% 14.15 ps at 1.8852 ns, 12.2 fF | -1.91% 6.39 ps at 1.8852 ns, 17.02 fF |
| sg13g2_mux4_1 | S0->X | A0=0,A1=1,A2=0,A3=1,S1=1 | rise_transition | -5.85% 5.40 ps at 1.8852 ns, 12.2 fF | -1.93% 1.23 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=0,A1=1,A2=0,A3=1,S1=1 | cell_fall | -3.92% 4.93 ps at 0.0186 ns, 12.2 fF | -1.57% 6.01 ps at 1.8852 ns, 17.02 fF |
| sg13g2_mux4_1 | S0->X | A0=0,A1=1,A2=0,A3=1,S1=1 | fall_transition | -5.14% 4.59 ps at 1.8852 ns, 12.2 fF | -1.89% 1.27 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=0,A1=1,A2=1,A3=0,S1=0 | cell_rise | -4.33% 13.79 ps at 1.8852 ns, 12.2 fF | -1.90% 6.35 ps at 1.8852 ns, 17.02 fF |
| sg13g2_mux4_1 | S0->X | A0=0,A1=1,A2=1,A3=0,S1=0 | rise_transition | -6.35% 5.77 ps at 1.8852 ns, 12.2 fF | -1.93% 0.89 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=0,A1=1,A2=1,A3=0,S1=0 | cell_fall | -3.92% 4.90 ps at 0.0186 ns, 12.2 fF | -1.57% 6.00 ps at 1.8852 ns, 17.02 fF |
| sg13g2_mux4_1 | S0->X | A0=0,A1=1,A2=1,A3=0,S1=0 | fall_transition | -5.52% 4.85 ps at 1.8852 ns, 12.2 fF | -1.84% 1.20 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=0,A1=1,A2=1,A3=0,S1=1 | cell_rise | -3.81% 5.57 ps at 0.0576 ns, 12.2 fF | -2.02% 2.45 ps at 0.0576 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=0,A1=1,A2=1,A3=0,S1=1 | rise_transition | -1.09% 0.55 ps at 0.1353 ns, 12.2 fF | -1.29% 0.32 ps at 0.1353 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=0,A1=1,A2=1,A3=0,S1=1 | cell_fall | -4.11% 6.71 ps at 0.0576 ns, 12.2 fF | -1.78% 2.44 ps at 0.0576 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=0,A1=1,A2=1,A3=0,S1=1 | fall_transition | -3.51% 1.71 ps at 0.174 ns, 12.2 fF | -1.33% 0.42 ps at 2.5074 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=0,A1=1,A2=1,A3=1,S1=0 | cell_rise | -4.42% 14.09 ps at 1.8852 ns, 12.2 fF | -1.91% 6.39 ps at 1.8852 ns, 17.02 fF |
| sg13g2_mux4_1 | S0->X | A0=0,A1=1,A2=1,A3=1,S1=0 | rise_transition | -5.98% 5.49 ps at 1.8852 ns, 12.2 fF | -1.89% 1.19 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=0,A1=1,A2=1,A3=1,S1=0 | cell_fall | -3.99% 4.99 ps at 0.0186 ns, 12.2 fF | -1.58% 6.01 ps at 1.8852 ns, 17.02 fF |
| sg13g2_mux4_1 | S0->X | A0=0,A1=1,A2=1,A3=1,S1=0 | fall_transition | -5.31% 4.71 ps at 1.8852 ns, 12.2 fF | -1.86% 1.23 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=1,A1=0,A2=0,A3=0,S1=0 | cell_rise | -3.44% 5.27 ps at 0.0576 ns, 12.2 fF | -1.69% 2.17 ps at 0.0576 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=1,A1=0,A2=0,A3=0,S1=0 | rise_transition | -1.17% 0.59 ps at 0.174 ns, 12.2 fF | -1.35% 0.39 ps at 2.5074 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=1,A1=0,A2=0,A3=0,S1=0 | cell_fall | -3.95% 6.60 ps at 0.0576 ns, 12.2 fF | -1.61% 2.27 ps at 0.0576 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=1,A1=0,A2=0,A3=0,S1=0 | fall_transition | -3.41% 1.67 ps at 0.174 ns, 12.2 fF | -1.15% 0.33 ps at 0.1353 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=1,A1=0,A2=0,A3=1,S1=0 | cell_rise | -3.77% 5.54 ps at 0.0576 ns, 12.2 fF | -2.00% 2.45 ps at 0.0576 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=1,A1=0,A2=0,A3=1,S1=0 | rise_transition | -1.12% 0.57 ps at 0.174 ns, 12.2 fF | -1.22% 0.31 ps at 0.1353 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=1,A1=0,A2=0,A3=1,S1=0 | cell_fall | -4.17% 6.76 ps at 0.0576 ns, 12.2 fF | -1.79% 2.43 ps at 0.0576 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=1,A1=0,A2=0,A3=1,S1=0 | fall_transition | -3.47% 1.70 ps at 0.174 ns, 12.2 fF | -1.28% 0.36 ps at 0.1353 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=1,A1=0,A2=0,A3=1,S1=1 | cell_rise | -4.34% 13.80 ps at 1.8852 ns, 12.2 fF | -1.90% 6.37 ps at 1.8852 ns, 17.02 fF |
| sg13g2_mux4_1 | S0->X | A0=1,A1=0,A2=0,A3=1,S1=1 | rise_transition | -6.41% 5.83 ps at 1.8852 ns, 12.2 fF | -1.96% 0.91 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=1,A1=0,A2=0,A3=1,S1=1 | cell_fall | -3.90% 4.89 ps at 0.0186 ns, 12.2 fF | -1.57% 5.99 ps at 1.8852 ns, 17.02 fF |
| sg13g2_mux4_1 | S0->X | A0=1,A1=0,A2=0,A3=1,S1=1 | fall_transition | -5.47% 4.80 ps at 1.8852 ns, 12.2 fF | -1.87% 1.21 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=1,A1=0,A2=1,A3=0,S1=0 | cell_rise | -3.28% 5.14 ps at 0.0576 ns, 12.2 fF | -1.54% 2.03 ps at 0.0576 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=1,A1=0,A2=1,A3=0,S1=0 | rise_transition | -1.13% 0.57 ps at 0.174 ns, 12.2 fF | -0.95% 0.27 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=1,A1=0,A2=1,A3=0,S1=0 | cell_fall | -3.91% 6.63 ps at 0.0576 ns, 12.2 fF | -1.59% 2.29 ps at 0.0576 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=1,A1=0,A2=1,A3=0,S1=0 | fall_transition | -3.31% 1.63 ps at 0.174 ns, 12.2 fF | -0.95% 0.32 ps at 2.5074 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=1,A1=0,A2=1,A3=0,S1=1 | cell_rise | -3.33% 5.19 ps at 0.0576 ns, 12.2 fF | -1.56% 2.04 ps at 0.0576 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=1,A1=0,A2=1,A3=0,S1=1 | rise_transition | -1.06% 0.54 ps at 0.174 ns, 12.2 fF | -0.83% 0.25 ps at 2.5074 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=1,A1=0,A2=1,A3=0,S1=1 | cell_fall | -3.85% 6.55 ps at 0.0576 ns, 12.2 fF | -1.58% 2.28 ps at 0.0576 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=1,A1=0,A2=1,A3=0,S1=1 | fall_transition | -3.40% 1.66 ps at 0.174 ns, 12.2 fF | -1.05% 0.30 ps at 0.1353 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=1,A1=0,A2=1,A3=1,S1=0 | cell_rise | -3.49% 5.31 ps at 0.0576 ns, 12.2 fF | -1.74% 2.22 ps at 0.0576 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=1,A1=0,A2=1,A3=1,S1=0 | rise_transition | -1.18% 0.60 ps at 0.174 ns, 12.2 fF | -1.07% 0.28 ps at 1.263 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=1,A1=0,A2=1,A3=1,S1=0 | cell_fall | -4.02% 6.72 ps at 0.0576 ns, 12.2 fF | -1.70% 2.40 ps at 0.0576 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=1,A1=0,A2=1,A3=1,S1=0 | fall_transition | -3.43% 1.68 ps at 0.174 ns, 12.2 fF | -1.03% 0.33 ps at 2.5074 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=1,A1=1,A2=0,A3=1,S1=1 | cell_rise | -4.43% 14.12 ps at 1.8852 ns, 12.2 fF | -1.91% 6.41 ps at 1.8852 ns, 17.02 fF |
| sg13g2_mux4_1 | S0->X | A0=1,A1=1,A2=0,A3=1,S1=1 | rise_transition | -6.01% 5.52 ps at 1.8852 ns, 12.2 fF | -1.86% 1.18 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=1,A1=1,A2=0,A3=1,S1=1 | cell_fall | -3.91% 4.92 ps at 0.0186 ns, 12.2 fF | -1.57% 5.99 ps at 1.8852 ns, 17.02 fF |
| sg13g2_mux4_1 | S0->X | A0=1,A1=1,A2=0,A3=1,S1=1 | fall_transition | -5.27% 4.66 ps at 1.8852 ns, 12.2 fF | -1.87% 1.24 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=1,A1=1,A2=1,A3=0,S1=1 | cell_rise | -3.54% 5.36 ps at 0.0576 ns, 12.2 fF | -1.76% 2.23 ps at 0.0576 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=1,A1=1,A2=1,A3=0,S1=1 | rise_transition | -1.15% 0.58 ps at 0.174 ns, 12.2 fF | -1.16% 0.29 ps at 0.1353 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=1,A1=1,A2=1,A3=0,S1=1 | cell_fall | -3.97% 6.66 ps at 0.0576 ns, 12.2 fF | -1.69% 2.39 ps at 0.0576 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=1,A1=1,A2=1,A3=0,S1=1 | fall_transition | -3.47% 1.70 ps at 0.174 ns, 12.2 fF | -1.07% 0.34 ps at 2.5074 ns, 2.9187 fF |
| sg13g2_mux4_1 | S1->X | default | cell_rise | -4.74% 4.99 ps at 0.0576 ns, 12.2 fF | -1.56% 4.22 ps at 1.8852 ns, 31.2 fF |
| sg13g2_mux4_1 | S1->X | default | rise_transition | -5.82% 5.27 ps at 1.8852 ns, 12.2 fF | -2.23% 0.82 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_mux4_1 | S1->X | default | cell_fall | -5.20% 5.94 ps at 0.0576 ns, 12.2 fF | -1.59% 4.74 ps at 1.8852 ns, 17.02 fF |
| sg13g2_mux4_1 | S1->X | default | fall_transition | -6.20% 5.66 ps at 1.8852 ns, 12.2 fF | -1.92% 0.96 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_mux4_1 | S1->X | A0=0,A1=0,A2=0,A3=1,S0=1 | cell_rise | -5.49% 9.95 ps at 0.9519 ns, 12.2 fF | -2.06% 4.76 ps at 1.8852 ns, 17.02 fF |
| sg13g2_mux4_1 | S1->X | A0=0,A1=0,A2=0,A3=1,S0=1 | rise_transition | -5.82% 5.27 ps at 1.8852 ns, 12.2 fF | -2.23% 0.82 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_mux4_1 | S1->X | A0=0,A1=0,A2=0,A3=1,S0=1 | cell_fall | -5.52% 4.89 ps at 0.0186 ns, 12.2 fF | -1.59% 4.74 ps at 1.8852 ns, 17.02 fF |
| sg13g2_mux4_1 | S1->X | A0=0,A1=0,A2=0,A3=1,S0=1 | fall_transition | -6.20% 5.67 ps at 1.8852 ns, 12.2 fF | +4.18% 0.81 ps at 0.069494 ns, 1 fF |
| sg13g2_mux4_1 | S1->X | A0=0,A1=0,A2=1,A3=0,S0=0 | cell_rise | -5.49% 9.95 ps at 0.9519 ns, 12.2 fF | -2.06% 4.76 ps at 1.8852 ns, 17.02 fF |
| sg13g2_mux4_1 | S1->X | A0=0,A1=0,A2=1,A3=0,S0=0 | rise_transition | -5.82% 5.27 ps at 1.8852 ns, 12.2 fF | -2.23% 0.82 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_mux4_1 | S1->X | A0=0,A1=0,A2=1,A3=0,S0=0 | cell_fall | -5.52% 4.90 ps at 0.0186 ns, 12.2 fF | -1.59% 4.74 ps at 1.8852 ns, 17.02 fF |
| sg13g2_mux4_1 | S1->X | A0=0,A1=0,A2=1,A3=0,S0=0 | fall_transition | -6.20% 5.66 ps at 1.8852 ns, 12.2 fF | +4.16% 0.81 ps at 0.069494 ns, 1 fF |
| sg13g2_mux4_1 | S1->X | A0=0,A1=0,A2=1,A3=1,S0=0 | cell_rise | -5.49% 9.95 ps at 0.9519 ns, 12.2 fF | -2.06% 4.76 ps at 1.8852 ns, 17.02 fF |
| sg13g2_mux4_1 | S1->X | A0=0,A1=0,A2=1,A3=1,S0=0 | rise_transition | -5.82% 5.27 ps at 1.8852 ns, 12.2 fF | -2.23% 0.82 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_mux4_1 | S1->X | A0=0,A1=0,A2=1,A3=1,S0=0 | cell_fall | -5.52% 4.90 ps at 0.0186 ns, 12.2 fF | -1.59% 4.74 ps at 1.8852 ns, 17.02 fF |
| sg13g2_mux4_1 | S1->X | A0=0,A1=0,A2=1,A3=1,S0=0 | fall_transition | -6.20% 5.66 ps at 1.8852 ns, 12.2 fF | +4.16% 0.81 ps at 0.069494 ns, 1 fF |
| sg13g2_mux4_1 | S1->X | A0=0,A1=0,A2=1,A3=1,S0=1 | cell_rise | -5.49% 9.94 ps at 0.9519 ns, 12.2 fF | -2.06% 4.76 ps at 1.8852 ns, 17.02 fF |
| sg13g2_mux4_1 | S1->X | A0=0,A1=0,A2=1,A3=1,S0=1 | rise_transition | -5.82% 5.27 ps at 1.8852 ns, 12.2 fF | -2.23% 0.82 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_mux4_1 | S1->X | A0=0,A1=0,A2=1,A3=1,S0=1 | cell_fall | -5.52% 4.89 ps at 0.0186 ns, 12.2 fF | -1.59% 4.74 ps at 1.8852 ns, 17.02 fF |
| sg13g2_mux4_1 | S1->X | A0=0,A1=0,A2=1,A3=1,S0=1 | fall_transition | -6.20% 5.67 ps at 1.8852 ns, 12.2 fF | +4.18% 0.81 ps at 0.069494 ns, 1 fF |
| sg13g2_mux4_1 | S1->X | A0=0,A1=1,A2=0,A3=0,S0=1 | cell_rise | -4.74% 4.99 ps at 0.0576 ns, 12.2 fF | -1.45% 2.89 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_mux4_1 | S1->X | A0=0,A1=1,A2=0,A3=0,S0=1 | rise_transition | -1.59% 0.79 ps at 0.0966 ns, 12.2 fF | -1.53% 0.36 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_mux4_1 | S1->X | A0=0,A1=1,A2=0,A3=0,S0=1 | cell_fall | -5.25% 5.99 ps at 0.0576 ns, 12.2 fF | -1.37% 2.84 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_mux4_1 | S1->X | A0=0,A1=1,A2=0,A3=0,S0=1 | fall_transition | -4.36% 2.05 ps at 0.0966 ns, 12.2 fF | +1.71% 0.51 ps at 0.1353 ns, 4.8374 fF |
| sg13g2_mux4_1 | S1->X | A0=0,A1=1,A2=1,A3=0,S0=0 | cell_rise | -5.49% 9.95 ps at 0.9519 ns, 12.2 fF | -2.06% 4.76 ps at 1.8852 ns, 17.02 fF |
| sg13g2_mux4_1 | S1->X | A0=0,A1=1,A2=1,A3=0,S0=0 | rise_transition | -5.82% 5.27 ps at 1.8852 ns, 12.2 fF | -2.23% 0.82 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_mux4_1 | S1->X | A0=0,A1=1,A2=1,A3=0,S0=0 | cell_fall | -5.52% 4.90 ps at 0.0186 ns, 12.2 fF | -1.59% 4.74 ps at 1.8852 ns, 17.02 fF |
| sg13g2_mux4_1 | S1->X | A0=0,A1=1,A2=1,A3=0,S0=0 | fall_transition | -6.20% 5.66 ps at 1.8852 ns, 12.2 fF | +4.16% 0.81 ps at 0.069494 ns, 1 fF |
| sg13g2_mux4_1 | S1->X | A0=0,A1=1,A2=1,A3=0,S0=1 | cell_rise | -4.74% 4.99 ps at 0.0576 ns, 12.2 fF | -1.45% 2.89 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_mux4_1 | S1->X | A0=0,A1=1,A2=1,A3=0,S0=1 | rise_transition | -1.59% 0.79 ps at 0.0966 ns, 12.2 fF | -1.53% 0.36 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_mux4_1 | S1->X | A0=0,A1=1,A2=1,A3=0,S0=1 | cell_fall | -5.25% 5.99 ps at 0.0576 ns, 12.2 fF | -1.37% 2.84 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_mux4_1 | S1->X | A0=0,A1=1,A2=1,A3=0,S0=1 | fall_transition | -4.35% 2.05 ps at 0.0966 ns, 12.2 fF | +1.71% 0.51 ps at 0.1353 ns, 4.8374 fF |
| sg13g2_mux4_1 | S1->X | A0=0,A1=1,A2=1,A3=1,S0=0 | cell_rise | -5.49% 9.95 ps at 0.9519 ns, 12.2 fF | -2.06% 4.76 ps at 1.8852 ns, 17.02 fF |
| sg13g2_mux4_1 | S1->X | A0=0,A1=1,A2=1,A3=1,S0=0 | rise_transition | -5.82% 5.27 ps at 1.8852 ns, 12.2 fF | -2.23% 0.82 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_mux4_1 | S1->X | A0=0,A1=1,A2=1,A3=1,S0=0 | cell_fall | -5.52% 4.90 ps at 0.0186 ns, 12.2 fF | -1.59% 4.74 ps at 1.8852 ns, 17.02 fF |
| sg13g2_mux4_1 | S1->X | A0=0,A1=1,A2=1,A3=1,S0=0 | fall_transition | -6.20% 5.66 ps at 1.8852 ns, 12.2 fF | +4.16% 0.81 ps at 0.069494 ns, 1 fF |
| sg13g2_mux4_1 | S1->X | A0=1,A1=0,A2=0,A3=0,S0=0 | cell_rise | -4.76% 5.01 ps at 0.0576 ns, 12.2 fF | -1.45% 2.89 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_mux4_1 | S1->X | A0=1,A1=0,A2=0,A3=0,S0=0 | rise_transition | -1.62% 0.80 ps at 0.0966 ns, 12.2 fF | -1.52% 0.36 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_mux4_1 | S1->X | A0=1,A1=0,A2=0,A3=0,S0=0 | cell_fall | -5.20% 5.94 ps at 0.0576 ns, 12.2 fF | -1.37% 2.84 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_mux4_1 | S1->X | A0=1,A1=0,A2=0,A3=0,S0=0 | fall_transition | -4.33% 2.04 ps at 0.0966 ns, 12.2 fF | +1.72% 0.51 ps at 0.1353 ns, 4.8374 fF |
| sg13g2_mux4_1 | S1->X | A0=1,A1=0,A2=0,A3=1,S0=0 | cell_rise | -4.76% 5.01 ps at 0.0576 ns, 12.2 fF | -1.45% 2.89 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_mux4_1 | S1->X | A0=1,A1=0,A2=0,A3=1,S0=0 | rise_transition | -1.62% 0.80 ps at 0.0966 ns, 12.2 fF | -1.52% 0.36 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_mux4_1 | S1->X | A0=1,A1=0,A2=0,A3=1,S0=0 | cell_fall | -5.20% 5.94 ps at 0.0576 ns, 12.2 fF | -1.37% 2.84 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_mux4_1 | S1->X | A0=1,A1=0,A2=0,A3=1,S0=0 | fall_transition | -4.34% 2.04 ps at 0.0966 ns, 12.2 fF | +1.71% 0.51 ps at 0.1353 ns, 4.8374 fF |
| sg13g2_mux4_1 | S1->X | A0=1,A1=0,A2=0,A3=1,S0=1 | cell_rise | -5.49% 9.94 ps at 0.9519 ns, 12.2 fF | -2.06% 4.76 ps at 1.8852 ns, 17.02 fF |
| sg13g2_mux4_1 | S1->X | A0=1,A1=0,A2=0,A3=1,S0=1 | rise_transition | -5.82% 5.27 ps at 1.8852 ns, 12.2 fF | -2.23% 0.82 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_mux4_1 | S1->X | A0=1,A1=0,A2=0,A3=1,S0=1 | cell_fall | -5.52% 4.89 ps at 0.0186 ns, 12.2 fF | -1.59% 4.74 ps at 1.8852 ns, 17.02 fF |
| sg13g2_mux4_1 | S1->X | A0=1,A1=0,A2=0,A3=1,S0=1 | fall_transition | -6.20% 5.67 ps at 1.8852 ns, 12.2 fF | +4.18% 0.81 ps at 0.069494 ns, 1 fF |
| sg13g2_mux4_1 | S1->X | A0=1,A1=0,A2=1,A3=1,S0=1 | cell_rise | -5.49% 9.95 ps at 0.9519 ns, 12.2 fF | -2.06% 4.76 ps at 1.8852 ns, 17.02 fF |
| sg13g2_mux4_1 | S1->X | A0=1,A1=0,A2=1,A3=1,S0=1 | rise_transition | -5.82% 5.27 ps at 1.8852 ns, 12.2 fF | -2.23% 0.82 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_mux4_1 | S1->X | A0=1,A1=0,A2=1,A3=1,S0=1 | cell_fall | -5.52% 4.89 ps at 0.0186 ns, 12.2 fF | -1.59% 4.74 ps at 1.8852 ns, 17.02 fF |
| sg13g2_mux4_1 | S1->X | A0=1,A1=0,A2=1,A3=1,S0=1 | fall_transition | -6.20% 5.67 ps at 1.8852 ns, 12.2 fF | +4.18% 0.81 ps at 0.069494 ns, 1 fF |
| sg13g2_mux4_1 | S1->X | A0=1,A1=1,A2=0,A3=0,S0=0 | cell_rise | -4.76% 5.01 ps at 0.0576 ns, 12.2 fF | -1.45% 2.89 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_mux4_1 | S1->X | A0=1,A1=1,A2=0,A3=0,S0=0 | rise_transition | -1.62% 0.80 ps at 0.0966 ns, 12.2 fF | -1.52% 0.36 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_mux4_1 | S1->X | A0=1,A1=1,A2=0,A3=0,S0=0 | cell_fall | -5.20% 5.94 ps at 0.0576 ns, 12.2 fF | -1.37% 2.84 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_mux4_1 | S1->X | A0=1,A1=1,A2=0,A3=0,S0=0 | fall_transition | -4.34% 2.04 ps at 0.0966 ns, 12.2 fF | +1.72% 0.51 ps at 0.1353 ns, 4.8374 fF |
| sg13g2_mux4_1 | S1->X | A0=1,A1=1,A2=0,A3=0,S0=1 | cell_rise | -4.74% 4.99 ps at 0.0576 ns, 12.2 fF | -1.45% 2.89 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_mux4_1 | S1->X | A0=1,A1=1,A2=0,A3=0,S0=1 | rise_transition | -1.59% 0.79 ps at 0.0966 ns, 12.2 fF | -1.53% 0.36 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_mux4_1 | S1->X | A0=1,A1=1,A2=0,A3=0,S0=1 | cell_fall | -5.25% 5.99 ps at 0.0576 ns, 12.2 fF | -1.37% 2.84 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_mux4_1 | S1->X | A0=1,A1=1,A2=0,A3=0,S0=1 | fall_transition | -4.36% 2.05 ps at 0.0966 ns, 12.2 fF | +1.72% 0.51 ps at 0.1353 ns, 4.8374 fF |
| sg13g2_mux4_1 | S1->X | A0=1,A1=1,A2=0,A3=1,S0=0 | cell_rise | -4.76% 5.01 ps at 0.0576 ns, 12.2 fF | -1.45% 2.89 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_mux4_1 | S1->X | A0=1,A1=1,A2=0,A3=1,S0=0 | rise_transition | -1.62% 0.80 ps at 0.0966 ns, 12.2 fF | -1.52% 0.36 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_mux4_1 | S1->X | A0=1,A1=1,A2=0,A3=1,S0=0 | cell_fall | -5.20% 5.94 ps at 0.0576 ns, 12.2 fF | -1.37% 2.84 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_mux4_1 | S1->X | A0=1,A1=1,A2=0,A3=1,S0=0 | fall_transition | -4.34% 2.04 ps at 0.0966 ns, 12.2 fF | +1.72% 0.51 ps at 0.1353 ns, 4.8374 fF |
| sg13g2_mux4_1 | S1->X | A0=1,A1=1,A2=1,A3=0,S0=1 | cell_rise | -4.74% 4.99 ps at 0.0576 ns, 12.2 fF | -1.45% 2.89 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_mux4_1 | S1->X | A0=1,A1=1,A2=1,A3=0,S0=1 | rise_transition | -1.59% 0.79 ps at 0.0966 ns, 12.2 fF | -1.53% 0.36 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_mux4_1 | S1->X | A0=1,A1=1,A2=1,A3=0,S0=1 | cell_fall | -5.25% 5.99 ps at 0.0576 ns, 12.2 fF | -1.37% 2.84 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_mux4_1 | S1->X | A0=1,A1=1,A2=1,A3=0,S0=1 | fall_transition | -4.35% 2.05 ps at 0.0966 ns, 12.2 fF | +1.71% 0.51 ps at 0.1353 ns, 4.8374 fF |

### Cost

Points are arc-state points (both output edges, a coarse and a measured transient each). CPU seconds are GNU time's user plus system seconds of each ngspice deck, as the deck's cache entry recorded them when it ran (so a study read back from the cache states the cost of the runs behind it), summed; the study's decks and the final sweep's are counted apart. The check round alone runs (n1 - 1) n2 + n1 (n2 - 1) + (n1 - 1)(n2 - 1) midpoints on an n1 x n2 grid: 120 on 7 x 7, 2.45 times its 49 points.

| cell | arc-states | final grid points | study points | study / grid | study decks | study CPU s | CPU s a point | sweep CPU s |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| sg13g2_mux4_1 | 64 | 3952 | 15328 | 3.88 | 370 | 10974.1 | 0.716 | 3109.5 |
| all | | 3952 | 15328 | 3.88 | | 10974.1 | 0.716 | 3109.5 |

This run ran 371 of the 371 decks (study and final sweep) and read the other 0 from the cache, where an earlier run of the same deck text left them with their CPU seconds.

### Second simulation

Every grid point was run twice: in the loop (its own deck and window) and in the final sweep (a chain deck). The two must agree within 0.25% at every grid point (an arc past it fails its check). Greatest differences:
- 0.000%, 0.000 ps: rise_delay of sg13g2_mux4_1 A0 X state A1=0,A2=0,A3=0,S0=0,S1=0 at slew 0.0186 ns, load 1 fF
- 0.000%, 0.000 ps: rise_delay of sg13g2_mux4_1 A0 X state A1=0,A2=0,A3=0,S0=0,S1=0 at slew 0.0186 ns, load 1 fF

### Left out

None: every arc's check round passed.
## Run: midpoints 2026-12-24 21:31 UTC

Cells: sg13g2_a221oi_1 sg13g2_a22oi_1 sg13g2_a21o_1 sg13g2_a21o_2 sg13g2_a21oi_2 sg13g2_o21ai_1

Command: `alvos midpoints -corner typ_1p50V_25C -cells {sg13g2_a221oi_1 sg13g2_a22oi_1 sg13g2_a21o_1 sg13g2_a21o_2 sg13g2_a21oi_2 sg13g2_o21ai_1} -jobs 2 -rounds 6 -ratio 1.2`, run in 174 min 49 s wall on this machine (decks found in the cache are not run again) with ngspice-45. Its lines in grids/typ_1p50V_25C.tsv name this run.

Limits: at most 6 insertion rounds; an interval whose ends lie within a ratio of 1.2 is not split.

### Arcs

| cell | arc | index_1 (ns) count, added | index_2 (pF) count, added | rounds | check |
|---|---|---|---|---:|---|
| sg13g2_a221oi_1 | A1->Y | 9: 0.042388, 0.06399 | 10: 0.0021994, 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_a221oi_1 | A2->Y | 8: 0.042388 | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_a221oi_1 | B1->Y | 11: 0.042388, 0.45943, 0.89963, 1.7796 | 11: 0.0021994, 0.00483736, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_a221oi_1 | B2->Y | 10: 0.042388, 0.89963, 1.7796 | 10: 0.0021994, 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_a221oi_1 | C1->Y | 14: 0.042388, 0.06399, 0.12965, 0.45943, 0.89963, 1.7796, 2.1124 | 15: 0.00148304, 0.0021994, 0.00326179, 0.00397221, 0.00483736, 0.00717398, 0.0106393, 0.0157784 | 4 | pass |
| sg13g2_a22oi_1 | A1->Y | 10: 0.042388, 0.06399, 1.7796 | 11: 0.0021994, 0.00326179, 0.00483736, 0.0106393 | 3 | pass |
| sg13g2_a22oi_1 | A2->Y | 9: 0.042388, 0.06399 | 10: 0.0021994, 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_a22oi_1 | B1->Y | 12: 0.042388, 0.45943, 0.89963, 1.7796, 2.1124 | 10: 0.0021994, 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_a22oi_1 | B2->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 10: 0.0021994, 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_a21o_1 | A1->X | 9: 0.89963, 1.7796 | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_a21o_1 | A2->X | 8: 1.7796 | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_a21o_1 | B1->X | 9: 0.042388, 1.7796 | 10: 0.0021994, 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_a21o_2 | A1->X | 10: 0.45943, 0.89963, 1.7796 | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_a21o_2 | A2->X | 7:  | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_a21o_2 | B1->X | 11: 0.042388, 0.06399, 0.89963, 1.7796 | 11: 0.00261554, 0.00684105, 0.0178931, 0.0289378 | 3 | pass |
| sg13g2_a21oi_2 | A1->Y | 14: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796, 2.1124 | 11: 0.00261554, 0.00684105, 0.0178931, 0.0289378 | 3 | pass |
| sg13g2_a21oi_2 | A2->Y | 11: 0.042388, 0.45943, 0.89963, 1.7796 | 11: 0.00684105, 0.0110638, 0.0178931, 0.0289378 | 3 | pass |
| sg13g2_a21oi_2 | B1->Y | 11: 0.042388, 0.06399, 0.89963, 1.7796 | 15: 0.00261554, 0.00423002, 0.00684105, 0.0110638, 0.0178931, 0.0289378, 0.0604185, 0.100542 | 3 | pass |
| sg13g2_o21ai_1 | A1->Y | 10: 0.042388, 0.89963, 1.7796 | 10: 0.0021994, 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_o21ai_1 | A2->Y | 13: 0.042388, 0.45943, 0.89963, 1.4992, 1.7796, 2.1124 | 13: 0.0021994, 0.00326179, 0.00483736, 0.00717398, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_o21ai_1 | B1->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 13: 0.0021994, 0.00326179, 0.00483736, 0.00717398, 0.0106393, 0.0157784 | 3 | pass |

### Tables

Worst midpoint error of each table on the kit's grid (first round) and in the check round; the worst is the point furthest past the bar (the smaller of its two ratios to 5% and 2 ps). Errors are table minus ngspice.

| cell | arc | group | table | kit grid | check round |
|---|---|---|---|---|---|
| sg13g2_a221oi_1 | A1->Y | default | cell_rise | -6.23% 19.69 ps at 1.8852 ns, 12.2 fF | -1.87% 6.83 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a221oi_1 | A1->Y | default | rise_transition | -2.45% 8.32 ps at 1.8852 ns, 12.2 fF | -1.42% 2.14 ps at 0.9519 ns, 1 fF |
| sg13g2_a221oi_1 | A1->Y | default | cell_fall | -5.93% 8.40 ps at 0.2517 ns, 12.2 fF | -2.20% 4.58 ps at 0.4851 ns, 17.02 fF |
| sg13g2_a221oi_1 | A1->Y | default | fall_transition | +6.48% 2.81 ps at 0.0576 ns, 1 fF | +1.58% 10.15 ps at 0.9519 ns, 144 fF |
| sg13g2_a221oi_1 | A1->Y | A2=1,B1=0,B2=0,C1=0 | cell_rise | -8.27% 23.70 ps at 1.8852 ns, 12.2 fF | -2.23% 7.48 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a221oi_1 | A1->Y | A2=1,B1=0,B2=0,C1=0 | rise_transition | +3.94% 1.42 ps at 0.0576 ns, 1 fF | -1.70% 2.46 ps at 0.9519 ns, 1 fF |
| sg13g2_a221oi_1 | A1->Y | A2=1,B1=0,B2=0,C1=0 | cell_fall | -5.93% 8.40 ps at 0.2517 ns, 12.2 fF | -2.20% 4.58 ps at 0.4851 ns, 17.02 fF |
| sg13g2_a221oi_1 | A1->Y | A2=1,B1=0,B2=0,C1=0 | fall_transition | +8.38% 2.95 ps at 0.0576 ns, 1 fF | -1.75% 6.53 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a221oi_1 | A1->Y | A2=1,B1=0,B2=1,C1=0 | cell_rise | -7.97% 23.51 ps at 1.8852 ns, 12.2 fF | -2.09% 7.23 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a221oi_1 | A1->Y | A2=1,B1=0,B2=1,C1=0 | rise_transition | +2.69% 1.14 ps at 0.0576 ns, 1 fF | -1.73% 2.51 ps at 0.9519 ns, 1 fF |
| sg13g2_a221oi_1 | A1->Y | A2=1,B1=0,B2=1,C1=0 | cell_fall | -6.30% 8.75 ps at 0.2517 ns, 12.2 fF | -2.27% 4.64 ps at 0.4851 ns, 17.02 fF |
| sg13g2_a221oi_1 | A1->Y | A2=1,B1=0,B2=1,C1=0 | fall_transition | +8.04% 2.73 ps at 0.0576 ns, 1 fF | -1.70% 6.46 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a221oi_1 | A1->Y | A2=1,B1=1,B2=0,C1=0 | cell_rise | -6.23% 19.69 ps at 1.8852 ns, 12.2 fF | -1.87% 6.83 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a221oi_1 | A1->Y | A2=1,B1=1,B2=0,C1=0 | rise_transition | -2.45% 8.32 ps at 1.8852 ns, 12.2 fF | -1.42% 2.14 ps at 0.9519 ns, 1 fF |
| sg13g2_a221oi_1 | A1->Y | A2=1,B1=1,B2=0,C1=0 | cell_fall | -5.93% 8.35 ps at 0.2517 ns, 12.2 fF | -2.20% 4.57 ps at 0.4851 ns, 17.02 fF |
| sg13g2_a221oi_1 | A1->Y | A2=1,B1=1,B2=0,C1=0 | fall_transition | +6.48% 2.81 ps at 0.0576 ns, 1 fF | +1.58% 10.15 ps at 0.9519 ns, 144 fF |
| sg13g2_a221oi_1 | A2->Y | default | cell_rise | -4.60% 15.96 ps at 1.8852 ns, 12.2 fF | -1.52% 5.96 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a221oi_1 | A2->Y | default | rise_transition | -2.67% 9.13 ps at 1.8852 ns, 12.2 fF | -1.26% 1.95 ps at 0.9519 ns, 1 fF |
| sg13g2_a221oi_1 | A2->Y | default | cell_fall | -5.91% 12.96 ps at 0.9519 ns, 12.2 fF | -2.36% 7.52 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a221oi_1 | A2->Y | default | fall_transition | +4.60% 1.94 ps at 0.0576 ns, 1 fF | +1.69% 0.74 ps at 0.069494 ns, 1 fF |
| sg13g2_a221oi_1 | A2->Y | A1=1,B1=0,B2=0,C1=0 | cell_rise | -5.95% 18.90 ps at 1.8852 ns, 12.2 fF | -1.81% 6.55 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a221oi_1 | A2->Y | A1=1,B1=0,B2=0,C1=0 | rise_transition | -3.00% 9.69 ps at 1.8852 ns, 12.2 fF | +1.77% 0.79 ps at 0.069494 ns, 1 fF |
| sg13g2_a221oi_1 | A2->Y | A1=1,B1=0,B2=0,C1=0 | cell_fall | -6.07% 17.03 ps at 1.8852 ns, 12.2 fF | -2.36% 7.52 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a221oi_1 | A2->Y | A1=1,B1=0,B2=0,C1=0 | fall_transition | +5.97% 2.05 ps at 0.0576 ns, 1 fF | +2.22% 0.79 ps at 0.069494 ns, 1 fF |
| sg13g2_a221oi_1 | A2->Y | A1=1,B1=0,B2=1,C1=0 | cell_rise | -5.68% 18.57 ps at 1.8852 ns, 12.2 fF | -1.68% 6.27 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a221oi_1 | A2->Y | A1=1,B1=0,B2=1,C1=0 | rise_transition | -2.75% 9.14 ps at 1.8852 ns, 12.2 fF | -1.54% 2.25 ps at 0.9519 ns, 1 fF |
| sg13g2_a221oi_1 | A2->Y | A1=1,B1=0,B2=1,C1=0 | cell_fall | -6.53% 17.57 ps at 1.8852 ns, 12.2 fF | -2.45% 7.55 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a221oi_1 | A2->Y | A1=1,B1=0,B2=1,C1=0 | fall_transition | +6.07% 1.98 ps at 0.0576 ns, 1 fF | +1.87% 0.76 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_a221oi_1 | A2->Y | A1=1,B1=1,B2=0,C1=0 | cell_rise | -4.60% 15.96 ps at 1.8852 ns, 12.2 fF | -1.52% 5.96 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a221oi_1 | A2->Y | A1=1,B1=1,B2=0,C1=0 | rise_transition | -2.67% 9.13 ps at 1.8852 ns, 12.2 fF | -1.26% 1.95 ps at 0.9519 ns, 1 fF |
| sg13g2_a221oi_1 | A2->Y | A1=1,B1=1,B2=0,C1=0 | cell_fall | -5.69% 12.39 ps at 0.9519 ns, 12.2 fF | -2.34% 7.43 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a221oi_1 | A2->Y | A1=1,B1=1,B2=0,C1=0 | fall_transition | +4.60% 1.94 ps at 0.0576 ns, 1 fF | +1.69% 0.74 ps at 0.069494 ns, 1 fF |
| sg13g2_a221oi_1 | B1->Y | default | cell_rise | -5.98% 23.33 ps at 1.8852 ns, 12.2 fF | -0.94% 1.48 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_a221oi_1 | B1->Y | default | rise_transition | -3.67% 13.21 ps at 1.8852 ns, 12.2 fF | +2.06% 1.12 ps at 0.069494 ns, 1 fF |
| sg13g2_a221oi_1 | B1->Y | default | cell_fall | -7.19% 15.54 ps at 0.9519 ns, 12.2 fF | -2.02% 0.97 ps at 0.069494 ns, 1.5997 fF |
| sg13g2_a221oi_1 | B1->Y | default | fall_transition | +6.19% 2.24 ps at 0.0576 ns, 1 fF | +2.19% 1.28 ps at 0.069494 ns, 7.7383 fF |
| sg13g2_a221oi_1 | B1->Y | A1=0,A2=0,B2=1,C1=0 | cell_rise | -8.38% 26.53 ps at 1.8852 ns, 12.2 fF | -1.91% 1.11 ps at 0.069494 ns, 1 fF |
| sg13g2_a221oi_1 | B1->Y | A1=0,A2=0,B2=1,C1=0 | rise_transition | +6.62% 2.32 ps at 0.0576 ns, 1 fF | +2.07% 0.84 ps at 0.069494 ns, 1.5997 fF |
| sg13g2_a221oi_1 | B1->Y | A1=0,A2=0,B2=1,C1=0 | cell_fall | -7.87% 21.45 ps at 1.8852 ns, 12.2 fF | -2.03% 0.95 ps at 0.069494 ns, 1.5997 fF |
| sg13g2_a221oi_1 | B1->Y | A1=0,A2=0,B2=1,C1=0 | fall_transition | -6.45% 21.14 ps at 1.8852 ns, 12.2 fF | +2.44% 1.25 ps at 0.069494 ns, 7.7383 fF |
| sg13g2_a221oi_1 | B1->Y | A1=0,A2=1,B2=1,C1=0 | cell_rise | -7.54% 27.60 ps at 1.8852 ns, 12.2 fF | -1.18% 0.78 ps at 0.069494 ns, 1 fF |
| sg13g2_a221oi_1 | B1->Y | A1=0,A2=1,B2=1,C1=0 | rise_transition | +5.61% 2.42 ps at 0.0576 ns, 1 fF | +2.11% 0.95 ps at 0.069494 ns, 1 fF |
| sg13g2_a221oi_1 | B1->Y | A1=0,A2=1,B2=1,C1=0 | cell_fall | -8.72% 22.60 ps at 1.8852 ns, 12.2 fF | -2.08% 0.99 ps at 0.069494 ns, 1.5997 fF |
| sg13g2_a221oi_1 | B1->Y | A1=0,A2=1,B2=1,C1=0 | fall_transition | -6.57% 21.94 ps at 1.8852 ns, 12.2 fF | +2.48% 1.27 ps at 0.069494 ns, 7.7383 fF |
| sg13g2_a221oi_1 | B1->Y | A1=1,A2=0,B2=1,C1=0 | cell_rise | -5.98% 23.33 ps at 1.8852 ns, 12.2 fF | -0.94% 1.48 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_a221oi_1 | B1->Y | A1=1,A2=0,B2=1,C1=0 | rise_transition | -3.67% 13.21 ps at 1.8852 ns, 12.2 fF | +2.06% 1.12 ps at 0.069494 ns, 1 fF |
| sg13g2_a221oi_1 | B1->Y | A1=1,A2=0,B2=1,C1=0 | cell_fall | -7.27% 19.79 ps at 1.8852 ns, 12.2 fF | -2.02% 0.97 ps at 0.069494 ns, 1.5997 fF |
| sg13g2_a221oi_1 | B1->Y | A1=1,A2=0,B2=1,C1=0 | fall_transition | +6.19% 2.24 ps at 0.0576 ns, 1 fF | +2.19% 1.28 ps at 0.069494 ns, 7.7383 fF |
| sg13g2_a221oi_1 | B2->Y | default | cell_rise | -4.53% 19.14 ps at 1.8852 ns, 12.2 fF | -1.15% 3.19 ps at 0.4851 ns, 17.02 fF |
| sg13g2_a221oi_1 | B2->Y | default | rise_transition | -3.70% 13.41 ps at 1.8852 ns, 12.2 fF | +1.77% 1.13 ps at 0.069494 ns, 1 fF |
| sg13g2_a221oi_1 | B2->Y | default | cell_fall | -8.24% 19.88 ps at 1.8852 ns, 12.2 fF | -2.27% 4.05 ps at 0.4851 ns, 17.02 fF |
| sg13g2_a221oi_1 | B2->Y | default | fall_transition | +5.22% 1.78 ps at 0.0576 ns, 1 fF | +1.68% 0.73 ps at 0.069494 ns, 3.5184 fF |
| sg13g2_a221oi_1 | B2->Y | A1=0,A2=0,B1=1,C1=0 | cell_rise | -6.06% 21.18 ps at 1.8852 ns, 12.2 fF | -1.40% 3.29 ps at 0.4851 ns, 17.02 fF |
| sg13g2_a221oi_1 | B2->Y | A1=0,A2=0,B1=1,C1=0 | rise_transition | +4.85% 2.09 ps at 0.0576 ns, 1 fF | +1.86% 0.83 ps at 0.069494 ns, 1 fF |
| sg13g2_a221oi_1 | B2->Y | A1=0,A2=0,B1=1,C1=0 | cell_fall | -8.50% 20.53 ps at 1.8852 ns, 12.2 fF | -2.25% 3.97 ps at 0.4851 ns, 17.02 fF |
| sg13g2_a221oi_1 | B2->Y | A1=0,A2=0,B1=1,C1=0 | fall_transition | -5.66% 16.51 ps at 1.8852 ns, 12.2 fF | +1.73% 0.69 ps at 0.069494 ns, 4.8374 fF |
| sg13g2_a221oi_1 | B2->Y | A1=0,A2=1,B1=1,C1=0 | cell_rise | -5.50% 22.00 ps at 1.8852 ns, 12.2 fF | -1.24% 3.27 ps at 0.4851 ns, 17.02 fF |
| sg13g2_a221oi_1 | B2->Y | A1=0,A2=1,B1=1,C1=0 | rise_transition | -3.98% 14.03 ps at 1.8852 ns, 12.2 fF | +1.89% 1.03 ps at 0.069494 ns, 1 fF |
| sg13g2_a221oi_1 | B2->Y | A1=0,A2=1,B1=1,C1=0 | cell_fall | -9.42% 21.64 ps at 1.8852 ns, 12.2 fF | -2.35% 4.14 ps at 0.4851 ns, 17.02 fF |
| sg13g2_a221oi_1 | B2->Y | A1=0,A2=1,B1=1,C1=0 | fall_transition | -5.75% 17.05 ps at 1.8852 ns, 12.2 fF | +1.75% 0.70 ps at 0.069494 ns, 4.8374 fF |
| sg13g2_a221oi_1 | B2->Y | A1=1,A2=0,B1=1,C1=0 | cell_rise | -4.53% 19.14 ps at 1.8852 ns, 12.2 fF | -1.15% 3.19 ps at 0.4851 ns, 17.02 fF |
| sg13g2_a221oi_1 | B2->Y | A1=1,A2=0,B1=1,C1=0 | rise_transition | -3.70% 13.41 ps at 1.8852 ns, 12.2 fF | +1.77% 1.13 ps at 0.069494 ns, 1 fF |
| sg13g2_a221oi_1 | B2->Y | A1=1,A2=0,B1=1,C1=0 | cell_fall | -8.10% 19.42 ps at 1.8852 ns, 12.2 fF | -2.27% 4.05 ps at 0.4851 ns, 17.02 fF |
| sg13g2_a221oi_1 | B2->Y | A1=1,A2=0,B1=1,C1=0 | fall_transition | +5.22% 1.78 ps at 0.0576 ns, 1 fF | +1.68% 0.73 ps at 0.069494 ns, 3.5184 fF |
| sg13g2_a221oi_1 | C1->Y | default | cell_rise | -4.89% 12.50 ps at 0.4851 ns, 12.2 fF | -1.11% 1.95 ps at 0.2517 ns, 8.9066 fF |
| sg13g2_a221oi_1 | C1->Y | default | rise_transition | -4.54% 17.30 ps at 1.8852 ns, 12.2 fF | -1.54% 1.93 ps at 0.2517 ns, 4.8374 fF |
| sg13g2_a221oi_1 | C1->Y | default | cell_fall | -10.68% 12.88 ps at 0.4851 ns, 12.2 fF | -2.13% 3.14 ps at 0.2517 ns, 31.2 fF |
| sg13g2_a221oi_1 | C1->Y | default | fall_transition | +8.14% 3.60 ps at 0.0576 ns, 12.2 fF | +1.69% 3.55 ps at 0.2517 ns, 86.4 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=0,B1=0,B2=0 | cell_rise | -8.40% 11.80 ps at 0.2517 ns, 12.2 fF | -1.43% 2.08 ps at 0.2517 ns, 13.209 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=0,B1=0,B2=0 | rise_transition | -6.84% 11.14 ps at 0.4851 ns, 12.2 fF | +2.21% 0.78 ps at 0.030494 ns, 2.7306 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=0,B1=0,B2=0 | cell_fall | -15.45% 25.75 ps at 1.8852 ns, 12.2 fF | -2.14% 3.10 ps at 0.2517 ns, 31.2 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=0,B1=0,B2=0 | fall_transition | -7.70% 13.83 ps at 0.9519 ns, 12.2 fF | +1.75% 3.52 ps at 0.2517 ns, 86.4 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=0,B1=0,B2=1 | cell_rise | -7.55% 11.90 ps at 0.2517 ns, 12.2 fF | -1.35% 2.21 ps at 0.2517 ns, 13.209 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=0,B1=0,B2=1 | rise_transition | -6.31% 11.44 ps at 0.4851 ns, 12.2 fF | +2.25% 0.87 ps at 0.030494 ns, 1.8412 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=0,B1=0,B2=1 | cell_fall | -17.57% 27.10 ps at 1.8852 ns, 12.2 fF | -2.16% 3.14 ps at 0.2517 ns, 31.2 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=0,B1=0,B2=1 | fall_transition | -7.83% 14.24 ps at 0.9519 ns, 12.2 fF | +1.75% 3.53 ps at 0.2517 ns, 86.4 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=0,B1=1,B2=0 | cell_rise | -6.06% 13.30 ps at 0.4851 ns, 12.2 fF | -1.26% 2.20 ps at 0.2517 ns, 13.209 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=0,B1=1,B2=0 | rise_transition | -5.73% 10.85 ps at 0.4851 ns, 12.2 fF | -1.42% 0.80 ps at 0.11312 ns, 1 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=0,B1=1,B2=0 | cell_fall | -13.51% 22.35 ps at 1.8852 ns, 12.2 fF | -2.14% 3.13 ps at 0.2517 ns, 31.2 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=0,B1=1,B2=0 | fall_transition | +7.13% 2.85 ps at 0.0576 ns, 12.2 fF | +1.72% 3.54 ps at 0.2517 ns, 86.4 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=1,B1=0,B2=0 | cell_rise | -7.54% 11.75 ps at 0.2517 ns, 12.2 fF | -1.38% 2.24 ps at 0.2517 ns, 13.209 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=1,B1=0,B2=0 | rise_transition | -6.20% 11.25 ps at 0.4851 ns, 12.2 fF | +2.10% 0.82 ps at 0.030494 ns, 1.8412 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=1,B1=0,B2=0 | cell_fall | -17.54% 27.06 ps at 1.8852 ns, 12.2 fF | -2.16% 3.14 ps at 0.2517 ns, 31.2 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=1,B1=0,B2=0 | fall_transition | -7.86% 14.29 ps at 0.9519 ns, 12.2 fF | +1.75% 3.53 ps at 0.2517 ns, 86.4 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=1,B1=0,B2=1 | cell_rise | -7.10% 15.87 ps at 0.4851 ns, 12.2 fF | -1.19% 1.78 ps at 0.2517 ns, 8.9066 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=1,B1=0,B2=1 | rise_transition | -5.70% 11.43 ps at 0.4851 ns, 12.2 fF | +2.26% 0.91 ps at 0.030494 ns, 1 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=1,B1=0,B2=1 | cell_fall | -20.19% 27.53 ps at 2.5074 ns, 12.2 fF | -2.19% 3.18 ps at 0.2517 ns, 31.2 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=1,B1=0,B2=1 | fall_transition | -7.94% 14.59 ps at 0.9519 ns, 12.2 fF | +1.76% 3.55 ps at 0.2517 ns, 86.4 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=1,B1=1,B2=0 | cell_rise | -5.78% 13.86 ps at 0.4851 ns, 12.2 fF | -1.18% 1.93 ps at 0.2517 ns, 8.9066 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=1,B1=1,B2=0 | rise_transition | -5.13% 10.76 ps at 0.4851 ns, 12.2 fF | -1.55% 1.94 ps at 0.2517 ns, 6.0057 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=1,B1=1,B2=0 | cell_fall | -15.07% 23.38 ps at 1.8852 ns, 12.2 fF | -2.16% 3.16 ps at 0.2517 ns, 31.2 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=1,B1=1,B2=0 | fall_transition | +7.08% 2.83 ps at 0.0576 ns, 12.2 fF | +1.73% 3.55 ps at 0.2517 ns, 86.4 fF |
| sg13g2_a221oi_1 | C1->Y | A1=1,A2=0,B1=0,B2=0 | cell_rise | -6.08% 13.26 ps at 0.4851 ns, 12.2 fF | -1.29% 2.24 ps at 0.2517 ns, 13.209 fF |
| sg13g2_a221oi_1 | C1->Y | A1=1,A2=0,B1=0,B2=0 | rise_transition | -5.66% 10.72 ps at 0.4851 ns, 12.2 fF | +1.97% 0.82 ps at 0.030494 ns, 1 fF |
| sg13g2_a221oi_1 | C1->Y | A1=1,A2=0,B1=0,B2=0 | cell_fall | -13.52% 22.38 ps at 1.8852 ns, 12.2 fF | -2.14% 3.13 ps at 0.2517 ns, 31.2 fF |
| sg13g2_a221oi_1 | C1->Y | A1=1,A2=0,B1=0,B2=0 | fall_transition | +7.06% 2.83 ps at 0.0576 ns, 12.2 fF | +1.72% 3.54 ps at 0.2517 ns, 86.4 fF |
| sg13g2_a221oi_1 | C1->Y | A1=1,A2=0,B1=0,B2=1 | cell_rise | -5.78% 13.86 ps at 0.4851 ns, 12.2 fF | -1.18% 1.93 ps at 0.2517 ns, 8.9066 fF |
| sg13g2_a221oi_1 | C1->Y | A1=1,A2=0,B1=0,B2=1 | rise_transition | -5.13% 10.76 ps at 0.4851 ns, 12.2 fF | -1.55% 1.94 ps at 0.2517 ns, 6.0057 fF |
| sg13g2_a221oi_1 | C1->Y | A1=1,A2=0,B1=0,B2=1 | cell_fall | -15.07% 23.38 ps at 1.8852 ns, 12.2 fF | -2.16% 3.16 ps at 0.2517 ns, 31.2 fF |
| sg13g2_a221oi_1 | C1->Y | A1=1,A2=0,B1=0,B2=1 | fall_transition | +7.08% 2.83 ps at 0.0576 ns, 12.2 fF | +1.73% 3.55 ps at 0.2517 ns, 86.4 fF |
| sg13g2_a221oi_1 | C1->Y | A1=1,A2=0,B1=1,B2=0 | cell_rise | -4.89% 12.50 ps at 0.4851 ns, 12.2 fF | -1.11% 1.95 ps at 0.2517 ns, 8.9066 fF |
| sg13g2_a221oi_1 | C1->Y | A1=1,A2=0,B1=1,B2=0 | rise_transition | -4.54% 17.30 ps at 1.8852 ns, 12.2 fF | -1.54% 1.93 ps at 0.2517 ns, 4.8374 fF |
| sg13g2_a221oi_1 | C1->Y | A1=1,A2=0,B1=1,B2=0 | cell_fall | -11.17% 18.86 ps at 1.8852 ns, 12.2 fF | -2.13% 3.14 ps at 0.2517 ns, 31.2 fF |
| sg13g2_a221oi_1 | C1->Y | A1=1,A2=0,B1=1,B2=0 | fall_transition | +8.14% 3.60 ps at 0.0576 ns, 12.2 fF | +1.69% 3.55 ps at 0.2517 ns, 86.4 fF |
| sg13g2_a22oi_1 | A1->Y | default | cell_rise | -7.43% 21.01 ps at 1.8852 ns, 12.2 fF | -2.00% 5.14 ps at 0.9519 ns, 17.02 fF |
| sg13g2_a22oi_1 | A1->Y | default | rise_transition | +5.84% 2.05 ps at 0.0576 ns, 1 fF | -1.29% 2.40 ps at 0.9519 ns, 7.7383 fF |
| sg13g2_a22oi_1 | A1->Y | default | cell_fall | -5.75% 7.87 ps at 0.2517 ns, 12.2 fF | -2.13% 5.67 ps at 0.9519 ns, 17.02 fF |
| sg13g2_a22oi_1 | A1->Y | default | fall_transition | +6.18% 2.36 ps at 0.0576 ns, 1 fF | -1.57% 3.94 ps at 0.9519 ns, 17.02 fF |
| sg13g2_a22oi_1 | A1->Y | A2=1,B1=0,B2=0 | cell_rise | -9.30% 23.61 ps at 1.8852 ns, 12.2 fF | -2.42% 5.67 ps at 0.9519 ns, 17.02 fF |
| sg13g2_a22oi_1 | A1->Y | A2=1,B1=0,B2=0 | rise_transition | +8.36% 2.25 ps at 0.0576 ns, 1 fF | +1.51% 1.50 ps at 0.1353 ns, 17.02 fF |
| sg13g2_a22oi_1 | A1->Y | A2=1,B1=0,B2=0 | cell_fall | -5.75% 7.87 ps at 0.2517 ns, 12.2 fF | -2.13% 5.67 ps at 0.9519 ns, 17.02 fF |
| sg13g2_a22oi_1 | A1->Y | A2=1,B1=0,B2=0 | fall_transition | -5.78% 18.43 ps at 1.8852 ns, 12.2 fF | -1.78% 4.21 ps at 0.9519 ns, 17.02 fF |
| sg13g2_a22oi_1 | A1->Y | A2=1,B1=0,B2=1 | cell_rise | -7.43% 21.01 ps at 1.8852 ns, 12.2 fF | -2.00% 5.14 ps at 0.9519 ns, 17.02 fF |
| sg13g2_a22oi_1 | A1->Y | A2=1,B1=0,B2=1 | rise_transition | +5.84% 2.05 ps at 0.0576 ns, 1 fF | -1.29% 2.40 ps at 0.9519 ns, 7.7383 fF |
| sg13g2_a22oi_1 | A1->Y | A2=1,B1=0,B2=1 | cell_fall | -6.27% 8.40 ps at 0.2517 ns, 12.2 fF | -2.18% 4.34 ps at 0.4851 ns, 17.02 fF |
| sg13g2_a22oi_1 | A1->Y | A2=1,B1=0,B2=1 | fall_transition | +6.18% 2.36 ps at 0.0576 ns, 1 fF | -1.57% 3.94 ps at 0.9519 ns, 17.02 fF |
| sg13g2_a22oi_1 | A1->Y | A2=1,B1=1,B2=0 | cell_rise | -9.38% 24.66 ps at 1.8852 ns, 12.2 fF | -2.21% 5.38 ps at 0.9519 ns, 17.02 fF |
| sg13g2_a22oi_1 | A1->Y | A2=1,B1=1,B2=0 | rise_transition | +6.77% 1.96 ps at 0.0576 ns, 1 fF | -1.35% 2.44 ps at 0.9519 ns, 7.7383 fF |
| sg13g2_a22oi_1 | A1->Y | A2=1,B1=1,B2=0 | cell_fall | -6.55% 8.67 ps at 0.2517 ns, 12.2 fF | -2.26% 5.82 ps at 0.9519 ns, 17.02 fF |
| sg13g2_a22oi_1 | A1->Y | A2=1,B1=1,B2=0 | fall_transition | -6.08% 19.63 ps at 1.8852 ns, 12.2 fF | -1.78% 4.21 ps at 0.9519 ns, 17.02 fF |
| sg13g2_a22oi_1 | A2->Y | default | cell_rise | -5.54% 17.30 ps at 1.8852 ns, 12.2 fF | -2.01% 7.14 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a22oi_1 | A2->Y | default | rise_transition | +4.34% 1.80 ps at 0.0576 ns, 1 fF | -1.44% 4.98 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a22oi_1 | A2->Y | default | cell_fall | -6.15% 17.08 ps at 1.8852 ns, 12.2 fF | -2.34% 7.38 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a22oi_1 | A2->Y | default | fall_transition | +5.03% 1.82 ps at 0.0576 ns, 1 fF | -1.60% 5.29 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a22oi_1 | A2->Y | A1=1,B1=0,B2=0 | cell_rise | -6.73% 19.15 ps at 1.8852 ns, 12.2 fF | -2.27% 7.42 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a22oi_1 | A2->Y | A1=1,B1=0,B2=0 | rise_transition | +7.64% 2.40 ps at 0.0576 ns, 1 fF | -1.63% 5.45 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a22oi_1 | A2->Y | A1=1,B1=0,B2=0 | cell_fall | -6.15% 17.08 ps at 1.8852 ns, 12.2 fF | -2.34% 7.38 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a22oi_1 | A2->Y | A1=1,B1=0,B2=0 | fall_transition | -5.18% 14.70 ps at 1.8852 ns, 12.2 fF | -1.76% 5.48 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a22oi_1 | A2->Y | A1=1,B1=0,B2=1 | cell_rise | -5.54% 17.30 ps at 1.8852 ns, 12.2 fF | -2.01% 7.14 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a22oi_1 | A2->Y | A1=1,B1=0,B2=1 | rise_transition | +4.34% 1.80 ps at 0.0576 ns, 1 fF | -1.44% 4.98 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a22oi_1 | A2->Y | A1=1,B1=0,B2=1 | cell_fall | -6.11% 12.80 ps at 0.9519 ns, 12.2 fF | -2.36% 7.34 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a22oi_1 | A2->Y | A1=1,B1=0,B2=1 | fall_transition | +5.03% 1.82 ps at 0.0576 ns, 1 fF | -1.60% 5.29 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a22oi_1 | A2->Y | A1=1,B1=1,B2=0 | cell_rise | -6.72% 19.75 ps at 1.8852 ns, 12.2 fF | -2.17% 7.34 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a22oi_1 | A2->Y | A1=1,B1=1,B2=0 | rise_transition | +5.55% 1.95 ps at 0.0576 ns, 1 fF | -1.49% 5.06 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a22oi_1 | A2->Y | A1=1,B1=1,B2=0 | cell_fall | -7.00% 18.42 ps at 1.8852 ns, 12.2 fF | -2.47% 7.48 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a22oi_1 | A2->Y | A1=1,B1=1,B2=0 | fall_transition | -5.39% 15.52 ps at 1.8852 ns, 12.2 fF | -1.77% 5.58 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a22oi_1 | B1->Y | default | cell_rise | -5.44% 11.31 ps at 0.4851 ns, 12.2 fF | -1.74% 3.17 ps at 0.2517 ns, 17.02 fF |
| sg13g2_a22oi_1 | B1->Y | default | rise_transition | +5.98% 2.59 ps at 0.0576 ns, 1 fF | +1.82% 1.06 ps at 0.069494 ns, 3.5184 fF |
| sg13g2_a22oi_1 | B1->Y | default | cell_fall | -10.91% 24.64 ps at 1.8852 ns, 12.2 fF | -1.96% 2.57 ps at 0.2517 ns, 17.02 fF |
| sg13g2_a22oi_1 | B1->Y | default | fall_transition | +4.16% 2.70 ps at 0.0576 ns, 12.2 fF | +1.81% 0.91 ps at 0.069494 ns, 7.7383 fF |
| sg13g2_a22oi_1 | B1->Y | A1=0,A2=0,B2=1 | cell_rise | -7.40% 9.68 ps at 0.2517 ns, 12.2 fF | -2.36% 3.56 ps at 0.2517 ns, 17.02 fF |
| sg13g2_a22oi_1 | B1->Y | A1=0,A2=0,B2=1 | rise_transition | -6.82% 10.38 ps at 0.4851 ns, 12.2 fF | +2.16% 1.23 ps at 0.069494 ns, 7.7383 fF |
| sg13g2_a22oi_1 | B1->Y | A1=0,A2=0,B2=1 | cell_fall | -10.97% 24.76 ps at 1.8852 ns, 12.2 fF | -1.96% 2.53 ps at 0.2517 ns, 17.02 fF |
| sg13g2_a22oi_1 | B1->Y | A1=0,A2=0,B2=1 | fall_transition | -5.86% 16.07 ps at 1.8852 ns, 12.2 fF | +2.00% 0.86 ps at 0.069494 ns, 7.7383 fF |
| sg13g2_a22oi_1 | B1->Y | A1=0,A2=1,B2=1 | cell_rise | -6.66% 10.02 ps at 0.2517 ns, 12.2 fF | -2.00% 3.48 ps at 0.2517 ns, 17.02 fF |
| sg13g2_a22oi_1 | B1->Y | A1=0,A2=1,B2=1 | rise_transition | -6.28% 10.80 ps at 0.4851 ns, 12.2 fF | +1.84% 1.37 ps at 0.069494 ns, 7.7383 fF |
| sg13g2_a22oi_1 | B1->Y | A1=0,A2=1,B2=1 | cell_fall | -12.34% 26.19 ps at 1.8852 ns, 12.2 fF | -2.02% 4.87 ps at 1.5213 ns, 17.02 fF |
| sg13g2_a22oi_1 | B1->Y | A1=0,A2=1,B2=1 | fall_transition | -6.09% 17.07 ps at 1.8852 ns, 12.2 fF | +2.03% 0.88 ps at 0.069494 ns, 7.7383 fF |
| sg13g2_a22oi_1 | B1->Y | A1=1,A2=0,B2=1 | cell_rise | -5.44% 11.31 ps at 0.4851 ns, 12.2 fF | -1.74% 3.17 ps at 0.2517 ns, 17.02 fF |
| sg13g2_a22oi_1 | B1->Y | A1=1,A2=0,B2=1 | rise_transition | +5.98% 2.59 ps at 0.0576 ns, 1 fF | +1.82% 1.06 ps at 0.069494 ns, 3.5184 fF |
| sg13g2_a22oi_1 | B1->Y | A1=1,A2=0,B2=1 | cell_fall | -10.22% 22.73 ps at 1.8852 ns, 12.2 fF | -1.96% 2.57 ps at 0.2517 ns, 17.02 fF |
| sg13g2_a22oi_1 | B1->Y | A1=1,A2=0,B2=1 | fall_transition | +4.16% 2.70 ps at 0.0576 ns, 12.2 fF | +1.81% 0.91 ps at 0.069494 ns, 7.7383 fF |
| sg13g2_a22oi_1 | B2->Y | default | cell_rise | -6.94% 23.47 ps at 1.8852 ns, 12.2 fF | -1.45% 1.45 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_a22oi_1 | B2->Y | default | rise_transition | +6.68% 2.51 ps at 0.0576 ns, 1 fF | +2.36% 0.79 ps at 0.030494 ns, 1 fF |
| sg13g2_a22oi_1 | B2->Y | default | cell_fall | -9.28% 23.66 ps at 1.8852 ns, 12.2 fF | -1.90% 1.47 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_a22oi_1 | B2->Y | default | fall_transition | +6.00% 3.91 ps at 0.0576 ns, 12.2 fF | +2.19% 0.72 ps at 0.030494 ns, 3.5184 fF |
| sg13g2_a22oi_1 | B2->Y | A1=0,A2=0,B1=1 | cell_rise | -9.98% 26.35 ps at 1.8852 ns, 12.2 fF | -1.96% 1.55 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_a22oi_1 | B2->Y | A1=0,A2=0,B1=1 | rise_transition | -6.95% 10.29 ps at 0.4851 ns, 12.2 fF | +2.61% 0.79 ps at 0.030494 ns, 3.5184 fF |
| sg13g2_a22oi_1 | B2->Y | A1=0,A2=0,B1=1 | cell_fall | -10.17% 25.91 ps at 1.8852 ns, 12.2 fF | -1.89% 1.44 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_a22oi_1 | B2->Y | A1=0,A2=0,B1=1 | fall_transition | -7.04% 14.14 ps at 0.9519 ns, 12.2 fF | +2.87% 0.73 ps at 0.030494 ns, 3.5184 fF |
| sg13g2_a22oi_1 | B2->Y | A1=0,A2=1,B1=1 | cell_rise | -8.77% 27.70 ps at 1.8852 ns, 12.2 fF | -1.82% 1.66 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_a22oi_1 | B2->Y | A1=0,A2=1,B1=1 | rise_transition | -6.47% 10.77 ps at 0.4851 ns, 12.2 fF | +2.42% 0.81 ps at 0.030494 ns, 2.1994 fF |
| sg13g2_a22oi_1 | B2->Y | A1=0,A2=1,B1=1 | cell_fall | -11.47% 27.49 ps at 1.8852 ns, 12.2 fF | -1.99% 5.96 ps at 2.1435 ns, 17.02 fF |
| sg13g2_a22oi_1 | B2->Y | A1=0,A2=1,B1=1 | fall_transition | -7.23% 14.78 ps at 0.9519 ns, 12.2 fF | +2.86% 0.73 ps at 0.030494 ns, 3.5184 fF |
| sg13g2_a22oi_1 | B2->Y | A1=1,A2=0,B1=1 | cell_rise | -6.94% 23.47 ps at 1.8852 ns, 12.2 fF | -1.45% 1.45 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_a22oi_1 | B2->Y | A1=1,A2=0,B1=1 | rise_transition | +6.68% 2.51 ps at 0.0576 ns, 1 fF | +2.36% 0.79 ps at 0.030494 ns, 1 fF |
| sg13g2_a22oi_1 | B2->Y | A1=1,A2=0,B1=1 | cell_fall | -9.25% 18.36 ps at 0.9519 ns, 12.2 fF | -1.90% 1.47 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_a22oi_1 | B2->Y | A1=1,A2=0,B1=1 | fall_transition | +6.00% 3.91 ps at 0.0576 ns, 12.2 fF | +2.19% 0.72 ps at 0.030494 ns, 3.5184 fF |
| sg13g2_a21o_1 | A1->X | default | cell_rise | -3.97% 8.71 ps at 0.9519 ns, 12.2 fF | -1.61% 2.38 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_a21o_1 | A1->X | default | rise_transition | -3.78% 3.23 ps at 2.5074 ns, 12.2 fF | +3.84% 0.56 ps at 0.0576 ns, 1 fF |
| sg13g2_a21o_1 | A1->X | default | cell_fall | -4.75% 10.55 ps at 1.8852 ns, 12.2 fF | -1.72% 1.33 ps at 0.0576 ns, 2.9187 fF |
| sg13g2_a21o_1 | A1->X | default | fall_transition | -5.01% 3.72 ps at 1.8852 ns, 12.2 fF | +3.80% 0.54 ps at 0.0576 ns, 1 fF |
| sg13g2_a21o_1 | A2->X | default | cell_rise | -4.28% 10.95 ps at 1.8852 ns, 12.2 fF | -1.68% 2.93 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_a21o_1 | A2->X | default | rise_transition | -4.20% 3.13 ps at 1.8852 ns, 12.2 fF | -1.85% 0.69 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_a21o_1 | A2->X | default | cell_fall | -3.98% 10.39 ps at 1.8852 ns, 12.2 fF | -1.50% 2.69 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_a21o_1 | A2->X | default | fall_transition | -4.75% 3.31 ps at 1.8852 ns, 12.2 fF | -1.65% 0.61 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_a21o_1 | B1->X | default | cell_rise | -6.32% 11.62 ps at 1.8852 ns, 12.2 fF | -2.09% 3.07 ps at 0.9519 ns, 7.7383 fF |
| sg13g2_a21o_1 | B1->X | default | rise_transition | +5.66% 2.55 ps at 0.174 ns, 12.2 fF | -1.46% 0.60 ps at 0.9519 ns, 1.5997 fF |
| sg13g2_a21o_1 | B1->X | default | cell_fall | -3.75% 3.27 ps at 0.0186 ns, 12.2 fF | -1.28% 3.16 ps at 0.9519 ns, 17.02 fF |
| sg13g2_a21o_1 | B1->X | default | fall_transition | -3.94% 2.89 ps at 1.8852 ns, 12.2 fF | +2.75% 0.42 ps at 0.069494 ns, 1 fF |
| sg13g2_a21o_1 | B1->X | A1=0,A2=0 | cell_rise | -5.92% 10.38 ps at 1.8852 ns, 12.2 fF | -1.95% 2.67 ps at 0.9519 ns, 7.7383 fF |
| sg13g2_a21o_1 | B1->X | A1=0,A2=0 | rise_transition | +4.72% 2.12 ps at 0.2517 ns, 12.2 fF | -1.23% 0.49 ps at 0.9519 ns, 3.5184 fF |
| sg13g2_a21o_1 | B1->X | A1=0,A2=0 | cell_fall | -4.44% 3.56 ps at 0.0576 ns, 12.2 fF | -1.73% 1.07 ps at 0.069494 ns, 1.5997 fF |
| sg13g2_a21o_1 | B1->X | A1=0,A2=0 | fall_transition | -4.01% 2.84 ps at 1.8852 ns, 12.2 fF | -1.06% 0.49 ps at 0.9519 ns, 7.7383 fF |
| sg13g2_a21o_1 | B1->X | A1=0,A2=1 | cell_rise | -6.73% 10.61 ps at 1.8852 ns, 12.2 fF | -2.14% 2.78 ps at 0.9519 ns, 7.7383 fF |
| sg13g2_a21o_1 | B1->X | A1=0,A2=1 | rise_transition | +4.73% 2.12 ps at 0.2517 ns, 12.2 fF | -1.28% 0.66 ps at 0.9519 ns, 7.7383 fF |
| sg13g2_a21o_1 | B1->X | A1=0,A2=1 | cell_fall | -3.97% 3.10 ps at 0.0186 ns, 12.2 fF | -1.31% 2.94 ps at 0.9519 ns, 17.02 fF |
| sg13g2_a21o_1 | B1->X | A1=0,A2=1 | fall_transition | -3.94% 2.89 ps at 1.8852 ns, 12.2 fF | +2.77% 0.48 ps at 0.069494 ns, 2.1994 fF |
| sg13g2_a21o_1 | B1->X | A1=1,A2=0 | cell_rise | -6.32% 11.62 ps at 1.8852 ns, 12.2 fF | -2.09% 3.07 ps at 0.9519 ns, 7.7383 fF |
| sg13g2_a21o_1 | B1->X | A1=1,A2=0 | rise_transition | +5.66% 2.55 ps at 0.174 ns, 12.2 fF | -1.46% 0.60 ps at 0.9519 ns, 1.5997 fF |
| sg13g2_a21o_1 | B1->X | A1=1,A2=0 | cell_fall | -3.75% 3.27 ps at 0.0186 ns, 12.2 fF | -1.28% 3.16 ps at 0.9519 ns, 17.02 fF |
| sg13g2_a21o_1 | B1->X | A1=1,A2=0 | fall_transition | -4.05% 2.90 ps at 1.8852 ns, 12.2 fF | +2.75% 0.42 ps at 0.069494 ns, 1 fF |
| sg13g2_a21o_2 | A1->X | default | cell_rise | -4.72% 10.60 ps at 0.9519 ns, 23.9 fF | -1.59% 1.88 ps at 0.2517 ns, 3.9205 fF |
| sg13g2_a21o_2 | A1->X | default | rise_transition | -4.08% 3.41 ps at 1.8852 ns, 23.9 fF | +3.85% 0.53 ps at 0.0576 ns, 1 fF |
| sg13g2_a21o_2 | A1->X | default | cell_fall | -4.51% 4.74 ps at 0.0186 ns, 23.9 fF | -1.08% 1.74 ps at 0.2517 ns, 32.347 fF |
| sg13g2_a21o_2 | A1->X | default | fall_transition | -4.31% 3.46 ps at 1.8852 ns, 23.9 fF | -0.94% 0.88 ps at 2.1435 ns, 32.347 fF |
| sg13g2_a21o_2 | A2->X | default | cell_rise | -4.97% 12.55 ps at 1.8852 ns, 23.9 fF | -2.16% 5.73 ps at 1.8852 ns, 32.347 fF |
| sg13g2_a21o_2 | A2->X | default | rise_transition | -4.37% 3.47 ps at 1.8852 ns, 23.9 fF | -1.47% 0.95 ps at 1.8852 ns, 12.367 fF |
| sg13g2_a21o_2 | A2->X | default | cell_fall | -4.43% 5.53 ps at 0.0576 ns, 23.9 fF | -1.59% 5.40 ps at 1.8852 ns, 32.347 fF |
| sg13g2_a21o_2 | A2->X | default | fall_transition | -4.27% 3.25 ps at 1.8852 ns, 23.9 fF | -1.38% 0.89 ps at 1.8852 ns, 12.367 fF |
| sg13g2_a21o_2 | B1->X | default | cell_rise | -6.96% 12.94 ps at 1.8852 ns, 23.9 fF | -2.11% 2.67 ps at 0.4851 ns, 12.367 fF |
| sg13g2_a21o_2 | B1->X | default | rise_transition | +4.79% 2.14 ps at 0.174 ns, 23.9 fF | -1.42% 0.49 ps at 0.4851 ns, 4.7283 fF |
| sg13g2_a21o_2 | B1->X | default | cell_fall | -4.68% 4.96 ps at 0.0186 ns, 23.9 fF | -1.21% 2.47 ps at 0.4851 ns, 12.367 fF |
| sg13g2_a21o_2 | B1->X | default | fall_transition | -3.48% 2.86 ps at 1.8852 ns, 23.9 fF | +1.16% 0.44 ps at 0.1353 ns, 17.893 fF |
| sg13g2_a21o_2 | B1->X | A1=0,A2=0 | cell_rise | -6.63% 11.90 ps at 1.8852 ns, 23.9 fF | -2.01% 2.38 ps at 0.4851 ns, 12.367 fF |
| sg13g2_a21o_2 | B1->X | A1=0,A2=0 | rise_transition | +4.64% 1.99 ps at 0.174 ns, 23.9 fF | -1.09% 0.42 ps at 0.4851 ns, 12.367 fF |
| sg13g2_a21o_2 | B1->X | A1=0,A2=0 | cell_fall | -4.86% 3.91 ps at 0.0186 ns, 23.9 fF | -1.34% 2.23 ps at 0.4851 ns, 12.367 fF |
| sg13g2_a21o_2 | B1->X | A1=0,A2=0 | fall_transition | -3.77% 2.96 ps at 1.8852 ns, 23.9 fF | -0.98% 0.39 ps at 0.4851 ns, 12.367 fF |
| sg13g2_a21o_2 | B1->X | A1=0,A2=1 | cell_rise | -7.46% 12.14 ps at 1.8852 ns, 23.9 fF | -2.12% 2.47 ps at 0.4851 ns, 12.367 fF |
| sg13g2_a21o_2 | B1->X | A1=0,A2=1 | rise_transition | +4.64% 1.99 ps at 0.174 ns, 23.9 fF | -1.13% 0.44 ps at 0.4851 ns, 12.367 fF |
| sg13g2_a21o_2 | B1->X | A1=0,A2=1 | cell_fall | -4.96% 4.74 ps at 0.0186 ns, 23.9 fF | -1.21% 1.45 ps at 0.1353 ns, 12.367 fF |
| sg13g2_a21o_2 | B1->X | A1=0,A2=1 | fall_transition | -3.48% 2.86 ps at 1.8852 ns, 23.9 fF | -0.83% 0.35 ps at 0.4851 ns, 12.367 fF |
| sg13g2_a21o_2 | B1->X | A1=1,A2=0 | cell_rise | -7.06% 13.12 ps at 1.8852 ns, 23.9 fF | -2.11% 2.67 ps at 0.4851 ns, 12.367 fF |
| sg13g2_a21o_2 | B1->X | A1=1,A2=0 | rise_transition | +4.79% 2.14 ps at 0.174 ns, 23.9 fF | -1.42% 0.49 ps at 0.4851 ns, 4.7283 fF |
| sg13g2_a21o_2 | B1->X | A1=1,A2=0 | cell_fall | -4.68% 4.96 ps at 0.0186 ns, 23.9 fF | -1.21% 2.47 ps at 0.4851 ns, 12.367 fF |
| sg13g2_a21o_2 | B1->X | A1=1,A2=0 | fall_transition | -4.27% 3.46 ps at 1.8852 ns, 23.9 fF | +1.16% 0.44 ps at 0.1353 ns, 17.893 fF |
| sg13g2_a21oi_2 | A1->Y | default | cell_rise | -13.10% 31.66 ps at 1.8852 ns, 23.9 fF | -1.99% 3.21 ps at 1.5213 ns, 12.367 fF |
| sg13g2_a21oi_2 | A1->Y | default | rise_transition | -5.54% 15.94 ps at 1.8852 ns, 23.9 fF | +3.50% 0.62 ps at 0.030494 ns, 1.8078 fF |
| sg13g2_a21oi_2 | A1->Y | default | cell_fall | -9.12% 10.99 ps at 0.2517 ns, 23.9 fF | -2.01% 1.47 ps at 0.1353 ns, 12.367 fF |
| sg13g2_a21oi_2 | A1->Y | default | fall_transition | -8.54% 17.22 ps at 0.9519 ns, 23.9 fF | +2.50% 0.58 ps at 0.030494 ns, 4.7283 fF |
| sg13g2_a21oi_2 | A2->Y | default | cell_rise | -9.10% 24.79 ps at 1.8852 ns, 23.9 fF | -1.96% 1.02 ps at 0.069494 ns, 3.9205 fF |
| sg13g2_a21oi_2 | A2->Y | default | rise_transition | -6.16% 17.61 ps at 1.8852 ns, 23.9 fF | +1.52% 0.63 ps at 0.069494 ns, 6.8411 fF |
| sg13g2_a21oi_2 | A2->Y | default | cell_fall | -9.84% 23.39 ps at 1.8852 ns, 23.9 fF | -2.05% 0.87 ps at 0.069494 ns, 3.9205 fF |
| sg13g2_a21oi_2 | A2->Y | default | fall_transition | -7.32% 20.08 ps at 1.8852 ns, 23.9 fF | +1.67% 0.72 ps at 0.069494 ns, 14.478 fF |
| sg13g2_a21oi_2 | B1->Y | default | cell_rise | -8.78% 12.46 ps at 0.2517 ns, 23.9 fF | -1.62% 3.70 ps at 0.4851 ns, 37.869 fF |
| sg13g2_a21oi_2 | B1->Y | default | rise_transition | -8.23% 13.14 ps at 0.4851 ns, 23.9 fF | +2.17% 0.74 ps at 0.030494 ns, 5.5355 fF |
| sg13g2_a21oi_2 | B1->Y | default | cell_fall | -16.22% 27.18 ps at 1.8852 ns, 23.9 fF | -2.26% 3.26 ps at 0.4851 ns, 37.869 fF |
| sg13g2_a21oi_2 | B1->Y | default | fall_transition | +6.82% 2.52 ps at 0.0576 ns, 23.9 fF | +1.92% 6.63 ps at 0.4851 ns, 288 fF |
| sg13g2_a21oi_2 | B1->Y | A1=0,A2=0 | cell_rise | -12.09% 13.94 ps at 0.2517 ns, 23.9 fF | -1.83% 2.67 ps at 0.2517 ns, 37.869 fF |
| sg13g2_a21oi_2 | B1->Y | A1=0,A2=0 | rise_transition | -9.76% 9.85 ps at 0.2517 ns, 23.9 fF | +1.76% 0.70 ps at 0.030494 ns, 14.478 fF |
| sg13g2_a21oi_2 | B1->Y | A1=0,A2=0 | cell_fall | -18.07% 30.27 ps at 1.8852 ns, 23.9 fF | -2.22% 7.16 ps at 0.4851 ns, 172.8 fF |
| sg13g2_a21oi_2 | B1->Y | A1=0,A2=0 | fall_transition | -10.70% 7.93 ps at 0.2517 ns, 23.9 fF | +1.92% 6.54 ps at 0.4851 ns, 288 fF |
| sg13g2_a21oi_2 | B1->Y | A1=0,A2=1 | cell_rise | -11.22% 14.87 ps at 0.2517 ns, 23.9 fF | -2.77% 0.70 ps at 0.030494 ns, 1.8078 fF |
| sg13g2_a21oi_2 | B1->Y | A1=0,A2=1 | rise_transition | -8.98% 13.81 ps at 0.4851 ns, 23.9 fF | +2.03% 0.77 ps at 0.030494 ns, 8.9524 fF |
| sg13g2_a21oi_2 | B1->Y | A1=0,A2=1 | cell_fall | -21.24% 32.35 ps at 1.8852 ns, 23.9 fF | -2.37% 1.52 ps at 0.4851 ns, 8.9524 fF |
| sg13g2_a21oi_2 | B1->Y | A1=0,A2=1 | fall_transition | -10.76% 12.01 ps at 0.4851 ns, 23.9 fF | +1.93% 6.60 ps at 0.4851 ns, 288 fF |
| sg13g2_a21oi_2 | B1->Y | A1=1,A2=0 | cell_rise | -8.78% 12.46 ps at 0.2517 ns, 23.9 fF | -1.62% 3.70 ps at 0.4851 ns, 37.869 fF |
| sg13g2_a21oi_2 | B1->Y | A1=1,A2=0 | rise_transition | -8.23% 13.14 ps at 0.4851 ns, 23.9 fF | +2.17% 0.74 ps at 0.030494 ns, 5.5355 fF |
| sg13g2_a21oi_2 | B1->Y | A1=1,A2=0 | cell_fall | -15.31% 24.97 ps at 1.8852 ns, 23.9 fF | -2.26% 3.26 ps at 0.4851 ns, 37.869 fF |
| sg13g2_a21oi_2 | B1->Y | A1=1,A2=0 | fall_transition | +6.82% 2.52 ps at 0.0576 ns, 23.9 fF | +1.92% 6.63 ps at 0.4851 ns, 288 fF |
| sg13g2_o21ai_1 | A1->Y | default | cell_rise | -5.68% 20.55 ps at 1.8852 ns, 12.2 fF | -1.31% 3.01 ps at 0.4851 ns, 17.02 fF |
| sg13g2_o21ai_1 | A1->Y | default | rise_transition | +4.98% 1.99 ps at 0.0576 ns, 1 fF | +1.71% 0.71 ps at 0.069494 ns, 1 fF |
| sg13g2_o21ai_1 | A1->Y | default | cell_fall | -10.04% 20.62 ps at 1.8852 ns, 12.2 fF | -2.36% 3.97 ps at 0.4851 ns, 17.02 fF |
| sg13g2_o21ai_1 | A1->Y | default | fall_transition | -5.56% 16.44 ps at 1.8852 ns, 12.2 fF | +1.79% 0.70 ps at 0.069494 ns, 4.8374 fF |
| sg13g2_o21ai_1 | A2->Y | default | cell_rise | -5.91% 13.45 ps at 0.4851 ns, 12.2 fF | -1.33% 0.78 ps at 0.069494 ns, 1 fF |
| sg13g2_o21ai_1 | A2->Y | default | rise_transition | -6.38% 22.01 ps at 1.8852 ns, 12.2 fF | -2.00% 1.21 ps at 0.1353 ns, 1.5997 fF |
| sg13g2_o21ai_1 | A2->Y | default | cell_fall | -17.92% 27.99 ps at 2.5074 ns, 12.2 fF | -1.71% 0.92 ps at 0.2517 ns, 1.5997 fF |
| sg13g2_o21ai_1 | A2->Y | default | fall_transition | -6.19% 17.81 ps at 1.8852 ns, 12.2 fF | +2.00% 0.73 ps at 0.069494 ns, 6.0057 fF |
| sg13g2_o21ai_1 | B1->Y | default | cell_rise | -9.77% 11.40 ps at 0.2517 ns, 12.2 fF | -2.44% 0.60 ps at 0.030494 ns, 1 fF |
| sg13g2_o21ai_1 | B1->Y | default | rise_transition | +5.93% 3.74 ps at 0.0576 ns, 12.2 fF | +1.91% 0.69 ps at 0.030494 ns, 4.8374 fF |
| sg13g2_o21ai_1 | B1->Y | default | cell_fall | -8.36% 21.55 ps at 1.8852 ns, 12.2 fF | -1.24% 1.09 ps at 0.1353 ns, 8.9066 fF |
| sg13g2_o21ai_1 | B1->Y | default | fall_transition | -6.73% 13.86 ps at 0.9519 ns, 12.2 fF | +3.11% 0.74 ps at 0.030494 ns, 1.5997 fF |
| sg13g2_o21ai_1 | B1->Y | A1=0,A2=1 | cell_rise | -10.45% 28.27 ps at 1.8852 ns, 12.2 fF | -2.42% 0.62 ps at 0.030494 ns, 1.5997 fF |
| sg13g2_o21ai_1 | B1->Y | A1=0,A2=1 | rise_transition | -8.23% 10.96 ps at 0.4851 ns, 12.2 fF | +2.38% 0.71 ps at 0.030494 ns, 6.0057 fF |
| sg13g2_o21ai_1 | B1->Y | A1=0,A2=1 | cell_fall | -11.80% 27.06 ps at 1.8852 ns, 12.2 fF | -1.34% 1.25 ps at 0.1353 ns, 13.209 fF |
| sg13g2_o21ai_1 | B1->Y | A1=0,A2=1 | fall_transition | -7.89% 15.64 ps at 0.9519 ns, 12.2 fF | +2.72% 0.72 ps at 0.030494 ns, 4.0496 fF |
| sg13g2_o21ai_1 | B1->Y | A1=1,A2=0 | cell_rise | -9.77% 11.40 ps at 0.2517 ns, 12.2 fF | -2.44% 0.60 ps at 0.030494 ns, 1 fF |
| sg13g2_o21ai_1 | B1->Y | A1=1,A2=0 | rise_transition | +5.93% 3.74 ps at 0.0576 ns, 12.2 fF | +1.91% 0.69 ps at 0.030494 ns, 4.8374 fF |
| sg13g2_o21ai_1 | B1->Y | A1=1,A2=0 | cell_fall | -8.36% 21.55 ps at 1.8852 ns, 12.2 fF | -1.24% 1.09 ps at 0.1353 ns, 8.9066 fF |
| sg13g2_o21ai_1 | B1->Y | A1=1,A2=0 | fall_transition | -6.73% 13.86 ps at 0.9519 ns, 12.2 fF | +3.11% 0.74 ps at 0.030494 ns, 1.5997 fF |
| sg13g2_o21ai_1 | B1->Y | A1=1,A2=1 | cell_rise | -10.11% 11.63 ps at 0.2517 ns, 12.2 fF | -2.44% 0.61 ps at 0.030494 ns, 1.5997 fF |
| sg13g2_o21ai_1 | B1->Y | A1=1,A2=1 | rise_transition | -8.36% 7.88 ps at 0.2517 ns, 12.2 fF | +2.38% 0.71 ps at 0.030494 ns, 6.0057 fF |
| sg13g2_o21ai_1 | B1->Y | A1=1,A2=1 | cell_fall | -13.42% 25.92 ps at 1.8852 ns, 12.2 fF | -1.47% 1.23 ps at 0.1353 ns, 13.209 fF |
| sg13g2_o21ai_1 | B1->Y | A1=1,A2=1 | fall_transition | -8.35% 7.28 ps at 0.2517 ns, 12.2 fF | +2.66% 0.69 ps at 0.030494 ns, 6.0057 fF |

### Cost

Points are arc-state points (both output edges, a coarse and a measured transient each). CPU seconds are GNU time's user plus system seconds of each ngspice deck, as the deck's cache entry recorded them when it ran (so a study read back from the cache states the cost of the runs behind it), summed; the study's decks and the final sweep's are counted apart. The check round alone runs (n1 - 1) n2 + n1 (n2 - 1) + (n1 - 1)(n2 - 1) midpoints on an n1 x n2 grid: 120 on 7 x 7, 2.45 times its 49 points.

| cell | arc-states | final grid points | study points | study / grid | study decks | study CPU s | CPU s a point | sweep CPU s |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| sg13g2_a221oi_1 | 21 | 3039 | 14574 | 4.80 | 364 | 3880.3 | 0.266 | 936.0 |
| sg13g2_a22oi_1 | 12 | 1350 | 6105 | 4.52 | 153 | 1333.0 | 0.218 | 330.2 |
| sg13g2_a21o_1 | 5 | 423 | 1811 | 4.28 | 46 | 427.4 | 0.236 | 113.0 |
| sg13g2_a21o_2 | 5 | 516 | 2324 | 4.50 | 61 | 521.8 | 0.225 | 141.1 |
| sg13g2_a21oi_2 | 5 | 770 | 3677 | 4.78 | 93 | 575.8 | 0.157 | 130.9 |
| sg13g2_o21ai_1 | 5 | 776 | 3704 | 4.77 | 94 | 550.2 | 0.149 | 132.9 |
| all | | 6874 | 32195 | 4.68 | | 7288.6 | 0.226 | 1784.0 |

This run ran 817 of the 817 decks (study and final sweep) and read the other 0 from the cache, where an earlier run of the same deck text left them with their CPU seconds.

### Second simulation

Every grid point was run twice: in the loop (its own deck and window) and in the final sweep (a chain deck). The two must agree within 0.25% at every grid point (an arc past it fails its check). Greatest differences:
- 0.000%, 0.000 ps: rise_delay of sg13g2_a221oi_1 A1 Y state A2=1,B1=0,B2=0,C1=0 at slew 0.0186 ns, load 1 fF
- 0.000%, 0.000 ps: rise_delay of sg13g2_a221oi_1 A1 Y state A2=1,B1=0,B2=0,C1=0 at slew 0.0186 ns, load 1 fF

### Left out

None: every arc's check round passed.
## Run: midpoints 2026-12-24 20:04 UTC

Cells: sg13g2_and2_1 sg13g2_and2_2 sg13g2_and3_1 sg13g2_and3_2 sg13g2_and4_1 sg13g2_and4_2 sg13g2_or2_1 sg13g2_or2_2 sg13g2_or3_1 sg13g2_or3_2 sg13g2_or4_1 sg13g2_or4_2 sg13g2_xor2_1 sg13g2_mux2_2

Command: `alvos midpoints -corner typ_1p50V_25C -cells {sg13g2_and2_1 sg13g2_and2_2 sg13g2_and3_1 sg13g2_and3_2 sg13g2_and4_1 sg13g2_and4_2 sg13g2_or2_1 sg13g2_or2_2 sg13g2_or3_1 sg13g2_or3_2 sg13g2_or4_1 sg13g2_or4_2 sg13g2_xor2_1 sg13g2_mux2_2} -jobs 2 -rounds 6 -ratio 1.2`, run in 86 min 37 s wall on this machine (decks found in the cache are not run again) with ngspice-45. Its lines in grids/typ_1p50V_25C.tsv name this run.

Limits: at most 6 insertion rounds; an interval whose ends lie within a ratio of 1.2 is not split.

### Arcs

| cell | arc | index_1 (ns) count, added | index_2 (pF) count, added | rounds | check |
|---|---|---|---|---:|---|
| sg13g2_and2_1 | A->X | 8: 0.042388 | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_and2_1 | B->X | 10: 0.042388, 0.89963, 1.7796 | 10: 0.0021994, 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_and2_2 | A->X | 11: 0.23941, 0.45943, 0.89963, 1.7796 | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_and2_2 | B->X | 11: 0.23941, 0.45943, 0.89963, 1.7796 | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_and3_1 | A->X | 11: 0.042388, 0.45943, 0.89963, 1.7796 | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_and3_1 | B->X | 9: 0.89963, 1.7796 | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_and3_1 | C->X | 9: 0.89963, 1.7796 | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_and3_2 | A->X | 12: 0.12965, 0.23941, 0.45943, 0.89963, 1.7796 | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_and3_2 | B->X | 11: 0.23941, 0.45943, 0.89963, 1.7796 | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_and3_2 | C->X | 11: 0.23941, 0.45943, 0.89963, 1.7796 | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_and4_1 | A->X | 11: 0.042388, 0.45943, 0.89963, 1.7796 | 10: 0.0021994, 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_and4_1 | B->X | 10: 0.45943, 0.89963, 1.7796 | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_and4_1 | C->X | 9: 0.89963, 1.7796 | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_and4_1 | D->X | 8: 1.7796 | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_and4_2 | A->X | 12: 0.12965, 0.23941, 0.45943, 0.89963, 1.7796 | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_and4_2 | B->X | 11: 0.23941, 0.45943, 0.89963, 1.7796 | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_and4_2 | C->X | 11: 0.23941, 0.45943, 0.89963, 1.7796 | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_and4_2 | D->X | 12: 0.042388, 0.23941, 0.45943, 0.89963, 1.7796 | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_or2_1 | A->X | 8: 0.042388 | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_or2_1 | B->X | 9: 0.042388, 1.7796 | 10: 0.0021994, 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_or2_2 | A->X | 7:  | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_or2_2 | B->X | 9: 0.042388, 1.7796 | 10: 0.00684105, 0.0178931, 0.0289378 | 3 | pass |
| sg13g2_or3_1 | A->X | 7:  | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_or3_1 | B->X | 8: 0.042388 | 10: 0.0021994, 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_or3_1 | C->X | 9: 0.042388, 1.7796 | 10: 0.0021994, 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_or3_2 | A->X | 7:  | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_or3_2 | B->X | 7:  | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_or3_2 | C->X | 9: 0.042388, 1.7796 | 11: 0.00261554, 0.00684105, 0.0178931, 0.0289378 | 3 | pass |
| sg13g2_or4_1 | A->X | 7:  | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_or4_1 | B->X | 7:  | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_or4_1 | C->X | 8: 1.7796 | 10: 0.0021994, 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_or4_1 | D->X | 10: 0.042388, 0.89963, 1.7796 | 10: 0.0021994, 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_or4_2 | A->X | 7:  | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_or4_2 | B->X | 7:  | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_or4_2 | C->X | 8: 1.7796 | 10: 0.00684105, 0.0178931, 0.0289378 | 3 | pass |
| sg13g2_or4_2 | D->X | 9: 0.89963, 1.7796 | 10: 0.00684105, 0.0178931, 0.0289378 | 3 | pass |
| sg13g2_xor2_1 | A->X | 9: 0.042388, 1.7796 | 12: 0.00483736, 0.00717398, 0.0106393, 0.0157784, 0.0302093 | 3 | pass |
| sg13g2_xor2_1 | B->X | 13: 0.042388, 0.06399, 0.078622, 0.12965, 0.89963, 1.7796 | 11: 0.0021994, 0.00483736, 0.00717398, 0.0106393 | 3 | pass |
| sg13g2_mux2_2 | A0->X | 7:  | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_mux2_2 | A1->X | 7:  | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_mux2_2 | S->X | 7:  | 9: 0.00684105, 0.0178931 | 2 | pass |

### Tables

Worst midpoint error of each table on the kit's grid (first round) and in the check round; the worst is the point furthest past the bar (the smaller of its two ratios to 5% and 2 ps). Errors are table minus ngspice.

| cell | arc | group | table | kit grid | check round |
|---|---|---|---|---|---|
| sg13g2_and2_1 | A->X | default | cell_rise | -4.63% 8.44 ps at 0.9519 ns, 12.2 fF | -1.95% 1.26 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_and2_1 | A->X | default | rise_transition | -4.05% 3.28 ps at 1.8852 ns, 12.2 fF | -1.58% 0.65 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_and2_1 | A->X | default | cell_fall | -4.72% 9.97 ps at 1.8852 ns, 12.2 fF | -2.25% 1.34 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_and2_1 | A->X | default | fall_transition | -4.07% 2.93 ps at 1.8852 ns, 12.2 fF | -1.63% 0.61 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_and2_1 | B->X | default | cell_rise | -5.08% 10.55 ps at 1.8852 ns, 12.2 fF | -1.38% 1.78 ps at 0.4851 ns, 7.7383 fF |
| sg13g2_and2_1 | B->X | default | rise_transition | -4.61% 3.61 ps at 1.8852 ns, 12.2 fF | -1.15% 0.36 ps at 0.4851 ns, 3.5184 fF |
| sg13g2_and2_1 | B->X | default | cell_fall | -4.05% 7.86 ps at 0.9519 ns, 12.2 fF | -1.55% 0.96 ps at 0.069494 ns, 1.5997 fF |
| sg13g2_and2_1 | B->X | default | fall_transition | -3.71% 2.46 ps at 1.8852 ns, 12.2 fF | +1.29% 0.32 ps at 0.069494 ns, 7.7383 fF |
| sg13g2_and2_2 | A->X | default | cell_rise | -4.73% 10.26 ps at 0.9519 ns, 23.9 fF | -1.41% 1.26 ps at 0.1353 ns, 3.9205 fF |
| sg13g2_and2_2 | A->X | default | rise_transition | -3.52% 3.13 ps at 1.8852 ns, 23.9 fF | +6.25% 0.86 ps at 0.0576 ns, 1 fF |
| sg13g2_and2_2 | A->X | default | cell_fall | -4.74% 7.71 ps at 0.4851 ns, 23.9 fF | -2.10% 1.32 ps at 0.0576 ns, 3.9205 fF |
| sg13g2_and2_2 | A->X | default | fall_transition | -3.73% 3.01 ps at 1.8852 ns, 23.9 fF | +8.57% 0.98 ps at 0.0576 ns, 1 fF |
| sg13g2_and2_2 | B->X | default | cell_rise | -4.91% 9.87 ps at 0.9519 ns, 23.9 fF | -1.43% 1.00 ps at 0.0576 ns, 3.9205 fF |
| sg13g2_and2_2 | B->X | default | rise_transition | -3.93% 3.30 ps at 1.8852 ns, 23.9 fF | +4.10% 0.56 ps at 0.0576 ns, 1 fF |
| sg13g2_and2_2 | B->X | default | cell_fall | -4.48% 3.33 ps at 0.0186 ns, 23.9 fF | -1.48% 1.36 ps at 0.1353 ns, 3.9205 fF |
| sg13g2_and2_2 | B->X | default | fall_transition | -3.78% 2.87 ps at 1.8852 ns, 23.9 fF | +6.13% 0.73 ps at 0.0576 ns, 1 fF |
| sg13g2_and3_1 | A->X | default | cell_rise | -4.09% 9.12 ps at 0.9519 ns, 12.2 fF | -1.38% 1.61 ps at 0.2517 ns, 2.9187 fF |
| sg13g2_and3_1 | A->X | default | rise_transition | -4.48% 3.79 ps at 1.8852 ns, 12.2 fF | +2.77% 0.46 ps at 0.069494 ns, 1 fF |
| sg13g2_and3_1 | A->X | default | cell_fall | -5.33% 10.76 ps at 1.8852 ns, 12.2 fF | -2.18% 1.37 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_and3_1 | A->X | default | fall_transition | -4.63% 3.44 ps at 1.8852 ns, 12.2 fF | -1.02% 0.42 ps at 1.0813 ns, 2.9187 fF |
| sg13g2_and3_1 | B->X | default | cell_rise | -4.23% 9.14 ps at 0.9519 ns, 12.2 fF | -1.37% 1.97 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_and3_1 | B->X | default | rise_transition | -5.15% 4.29 ps at 1.8852 ns, 12.2 fF | -1.65% 0.54 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_and3_1 | B->X | default | cell_fall | -4.54% 10.85 ps at 1.8852 ns, 12.2 fF | -2.21% 1.42 ps at 0.0576 ns, 2.9187 fF |
| sg13g2_and3_1 | B->X | default | fall_transition | -4.36% 3.04 ps at 1.8852 ns, 12.2 fF | +6.06% 0.70 ps at 0.0576 ns, 1 fF |
| sg13g2_and3_1 | C->X | default | cell_rise | -4.64% 11.04 ps at 1.8852 ns, 12.2 fF | -1.42% 1.18 ps at 0.0576 ns, 2.9187 fF |
| sg13g2_and3_1 | C->X | default | rise_transition | -5.21% 4.29 ps at 1.8852 ns, 12.2 fF | -1.47% 0.46 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_and3_1 | C->X | default | cell_fall | -3.99% 8.50 ps at 0.9519 ns, 12.2 fF | -1.66% 2.42 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_and3_1 | C->X | default | fall_transition | -4.19% 2.81 ps at 1.8852 ns, 12.2 fF | +5.20% 0.63 ps at 0.0576 ns, 1 fF |
| sg13g2_and3_2 | A->X | default | cell_rise | -4.68% 4.75 ps at 0.0186 ns, 23.9 fF | -0.91% 2.98 ps at 1.5213 ns, 32.347 fF |
| sg13g2_and3_2 | A->X | default | rise_transition | -3.55% 3.33 ps at 1.8852 ns, 23.9 fF | -1.03% 1.12 ps at 2.1435 ns, 32.347 fF |
| sg13g2_and3_2 | A->X | default | cell_fall | -5.01% 10.27 ps at 0.9519 ns, 23.9 fF | -1.83% 1.19 ps at 0.0576 ns, 3.9205 fF |
| sg13g2_and3_2 | A->X | default | fall_transition | -4.06% 3.37 ps at 1.8852 ns, 23.9 fF | +7.82% 0.91 ps at 0.0576 ns, 1 fF |
| sg13g2_and3_2 | B->X | default | cell_rise | -4.37% 4.75 ps at 0.0186 ns, 23.9 fF | -1.04% 1.14 ps at 0.1353 ns, 3.9205 fF |
| sg13g2_and3_2 | B->X | default | rise_transition | -4.10% 3.69 ps at 1.8852 ns, 23.9 fF | -1.06% 1.12 ps at 2.1435 ns, 32.347 fF |
| sg13g2_and3_2 | B->X | default | cell_fall | -4.63% 10.43 ps at 0.9519 ns, 23.9 fF | -1.50% 1.42 ps at 0.1353 ns, 3.9205 fF |
| sg13g2_and3_2 | B->X | default | fall_transition | -4.28% 3.37 ps at 1.8852 ns, 23.9 fF | +5.16% 0.63 ps at 0.0576 ns, 1 fF |
| sg13g2_and3_2 | C->X | default | cell_rise | -4.44% 12.32 ps at 1.8852 ns, 23.9 fF | -1.14% 1.06 ps at 0.0576 ns, 3.9205 fF |
| sg13g2_and3_2 | C->X | default | rise_transition | -4.24% 3.71 ps at 1.8852 ns, 23.9 fF | -1.01% 1.04 ps at 2.1435 ns, 32.347 fF |
| sg13g2_and3_2 | C->X | default | cell_fall | -4.59% 3.72 ps at 0.0186 ns, 23.9 fF | -1.48% 1.48 ps at 0.1353 ns, 3.9205 fF |
| sg13g2_and3_2 | C->X | default | fall_transition | -4.27% 3.26 ps at 1.8852 ns, 23.9 fF | +3.09% 0.40 ps at 0.0576 ns, 1 fF |
| sg13g2_and4_1 | A->X | default | cell_rise | -4.01% 4.20 ps at 0.0186 ns, 12.2 fF | -0.97% 1.22 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_and4_1 | A->X | default | rise_transition | -4.68% 4.12 ps at 1.8852 ns, 12.2 fF | -0.80% 0.56 ps at 1.5213 ns, 7.7383 fF |
| sg13g2_and4_1 | A->X | default | cell_fall | -5.87% 11.47 ps at 1.8852 ns, 12.2 fF | -1.73% 1.08 ps at 0.069494 ns, 1.5997 fF |
| sg13g2_and4_1 | A->X | default | fall_transition | -5.10% 3.89 ps at 1.8852 ns, 12.2 fF | +1.45% 0.37 ps at 0.069494 ns, 7.7383 fF |
| sg13g2_and4_1 | B->X | default | cell_rise | -3.78% 9.73 ps at 0.9519 ns, 12.2 fF | -1.02% 1.20 ps at 0.1353 ns, 2.9187 fF |
| sg13g2_and4_1 | B->X | default | rise_transition | -5.34% 4.68 ps at 1.8852 ns, 12.2 fF | -1.12% 0.46 ps at 0.77021 ns, 2.9187 fF |
| sg13g2_and4_1 | B->X | default | cell_fall | -5.04% 11.63 ps at 1.8852 ns, 12.2 fF | -1.93% 1.28 ps at 0.0576 ns, 2.9187 fF |
| sg13g2_and4_1 | B->X | default | fall_transition | -4.94% 3.57 ps at 1.8852 ns, 12.2 fF | +5.71% 0.68 ps at 0.0576 ns, 1 fF |
| sg13g2_and4_1 | C->X | default | cell_rise | -3.87% 11.89 ps at 1.8852 ns, 12.2 fF | -1.02% 1.68 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_and4_1 | C->X | default | rise_transition | -5.52% 4.83 ps at 1.8852 ns, 12.2 fF | -1.15% 0.47 ps at 0.77021 ns, 2.9187 fF |
| sg13g2_and4_1 | C->X | default | cell_fall | -4.41% 11.59 ps at 1.8852 ns, 12.2 fF | -1.78% 2.63 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_and4_1 | C->X | default | fall_transition | -4.77% 3.35 ps at 1.8852 ns, 12.2 fF | +4.48% 0.56 ps at 0.0576 ns, 1 fF |
| sg13g2_and4_1 | D->X | default | cell_rise | -4.21% 11.19 ps at 1.8852 ns, 12.2 fF | -1.19% 1.29 ps at 0.0576 ns, 2.9187 fF |
| sg13g2_and4_1 | D->X | default | rise_transition | -5.47% 4.70 ps at 1.8852 ns, 12.2 fF | -1.75% 0.73 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_and4_1 | D->X | default | cell_fall | -3.98% 9.11 ps at 0.9519 ns, 12.2 fF | -1.69% 2.67 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_and4_1 | D->X | default | fall_transition | -4.60% 3.16 ps at 1.8852 ns, 12.2 fF | -1.94% 0.73 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_and4_2 | A->X | default | cell_rise | -4.75% 5.88 ps at 0.0186 ns, 23.9 fF | -0.83% 2.71 ps at 1.0813 ns, 32.347 fF |
| sg13g2_and4_2 | A->X | default | rise_transition | -3.61% 3.53 ps at 1.8852 ns, 23.9 fF | -1.07% 1.21 ps at 2.1435 ns, 32.347 fF |
| sg13g2_and4_2 | A->X | default | cell_fall | -5.37% 13.00 ps at 1.8852 ns, 23.9 fF | -1.63% 1.10 ps at 0.0576 ns, 3.9205 fF |
| sg13g2_and4_2 | A->X | default | fall_transition | -4.43% 3.76 ps at 1.8852 ns, 23.9 fF | +6.93% 0.83 ps at 0.0576 ns, 1 fF |
| sg13g2_and4_2 | B->X | default | cell_rise | -4.36% 5.88 ps at 0.0186 ns, 23.9 fF | -0.84% 3.08 ps at 1.5213 ns, 32.347 fF |
| sg13g2_and4_2 | B->X | default | rise_transition | -4.15% 3.95 ps at 1.8852 ns, 23.9 fF | -1.11% 1.24 ps at 2.1435 ns, 32.347 fF |
| sg13g2_and4_2 | B->X | default | cell_fall | -4.88% 13.35 ps at 1.8852 ns, 23.9 fF | -1.53% 1.49 ps at 0.1353 ns, 3.9205 fF |
| sg13g2_and4_2 | B->X | default | fall_transition | -4.62% 3.76 ps at 1.8852 ns, 23.9 fF | +4.17% 0.52 ps at 0.0576 ns, 1 fF |
| sg13g2_and4_2 | C->X | default | cell_rise | -4.21% 6.34 ps at 0.0576 ns, 23.9 fF | -0.95% 1.54 ps at 0.0576 ns, 32.347 fF |
| sg13g2_and4_2 | C->X | default | rise_transition | -4.34% 4.06 ps at 1.8852 ns, 23.9 fF | -1.08% 1.19 ps at 2.1435 ns, 32.347 fF |
| sg13g2_and4_2 | C->X | default | cell_fall | -4.67% 3.93 ps at 0.0186 ns, 23.9 fF | -1.50% 1.53 ps at 0.1353 ns, 3.9205 fF |
| sg13g2_and4_2 | C->X | default | fall_transition | -4.67% 3.69 ps at 1.8852 ns, 23.9 fF | +0.98% 0.45 ps at 0.1353 ns, 32.347 fF |
| sg13g2_and4_2 | D->X | default | cell_rise | -4.33% 6.66 ps at 0.0576 ns, 23.9 fF | -0.94% 3.13 ps at 2.1435 ns, 32.347 fF |
| sg13g2_and4_2 | D->X | default | rise_transition | -4.40% 4.00 ps at 1.8852 ns, 23.9 fF | -1.04% 1.11 ps at 2.1435 ns, 32.347 fF |
| sg13g2_and4_2 | D->X | default | cell_fall | -4.71% 4.09 ps at 0.0186 ns, 23.9 fF | -1.47% 1.56 ps at 0.1353 ns, 3.9205 fF |
| sg13g2_and4_2 | D->X | default | fall_transition | -4.62% 3.58 ps at 1.8852 ns, 23.9 fF | +1.05% 0.49 ps at 0.1353 ns, 32.347 fF |
| sg13g2_or2_1 | A->X | default | cell_rise | -4.95% 10.76 ps at 1.8852 ns, 12.2 fF | -1.98% 1.21 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_or2_1 | A->X | default | rise_transition | +4.62% 2.09 ps at 0.2517 ns, 12.2 fF | -1.75% 0.67 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_or2_1 | A->X | default | cell_fall | -4.04% 8.05 ps at 0.9519 ns, 12.2 fF | -1.61% 4.32 ps at 1.8852 ns, 17.02 fF |
| sg13g2_or2_1 | A->X | default | fall_transition | -4.31% 3.16 ps at 1.8852 ns, 12.2 fF | -1.42% 0.74 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_or2_1 | B->X | default | cell_rise | -6.43% 10.75 ps at 1.8852 ns, 12.2 fF | -2.12% 2.91 ps at 0.9519 ns, 7.7383 fF |
| sg13g2_or2_1 | B->X | default | rise_transition | +4.68% 2.06 ps at 0.174 ns, 12.2 fF | -1.31% 0.69 ps at 0.9519 ns, 7.7383 fF |
| sg13g2_or2_1 | B->X | default | cell_fall | -3.94% 3.25 ps at 0.0186 ns, 12.2 fF | -1.31% 3.09 ps at 0.9519 ns, 17.02 fF |
| sg13g2_or2_1 | B->X | default | fall_transition | -3.71% 2.82 ps at 1.8852 ns, 12.2 fF | +3.81% 0.59 ps at 0.069494 ns, 1 fF |
| sg13g2_or2_2 | A->X | default | cell_rise | -5.02% 10.39 ps at 0.9519 ns, 23.9 fF | -2.15% 5.82 ps at 1.8852 ns, 32.347 fF |
| sg13g2_or2_2 | A->X | default | rise_transition | +4.09% 1.77 ps at 0.1353 ns, 23.9 fF | +7.71% 0.89 ps at 0.0576 ns, 1 fF |
| sg13g2_or2_2 | A->X | default | cell_fall | -4.58% 4.92 ps at 0.0186 ns, 23.9 fF | -1.72% 5.43 ps at 1.8852 ns, 32.347 fF |
| sg13g2_or2_2 | A->X | default | fall_transition | -3.52% 2.87 ps at 1.8852 ns, 23.9 fF | -1.29% 1.16 ps at 1.8852 ns, 32.347 fF |
| sg13g2_or2_2 | B->X | default | cell_rise | -5.72% 12.23 ps at 1.8852 ns, 23.9 fF | -2.19% 1.36 ps at 0.069494 ns, 3.9205 fF |
| sg13g2_or2_2 | B->X | default | rise_transition | +4.05% 1.80 ps at 0.174 ns, 23.9 fF | -1.49% 0.81 ps at 0.9519 ns, 12.367 fF |
| sg13g2_or2_2 | B->X | default | cell_fall | -4.85% 4.92 ps at 0.0186 ns, 23.9 fF | -1.29% 3.25 ps at 0.9519 ns, 12.367 fF |
| sg13g2_or2_2 | B->X | default | fall_transition | -2.98% 2.61 ps at 1.8852 ns, 23.9 fF | -1.03% 0.59 ps at 0.9519 ns, 12.367 fF |
| sg13g2_or3_1 | A->X | default | cell_rise | -4.35% 11.54 ps at 1.8852 ns, 12.2 fF | -1.83% 1.16 ps at 0.0576 ns, 2.9187 fF |
| sg13g2_or3_1 | A->X | default | rise_transition | -4.23% 3.60 ps at 2.5074 ns, 12.2 fF | +6.21% 0.79 ps at 0.0576 ns, 1 fF |
| sg13g2_or3_1 | A->X | default | cell_fall | -4.16% 10.57 ps at 1.8852 ns, 12.2 fF | -1.67% 4.47 ps at 1.8852 ns, 17.02 fF |
| sg13g2_or3_1 | A->X | default | fall_transition | -5.03% 3.93 ps at 1.8852 ns, 12.2 fF | -1.61% 0.66 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_or3_1 | B->X | default | cell_rise | -5.25% 11.71 ps at 1.8852 ns, 12.2 fF | -2.16% 5.10 ps at 1.8852 ns, 17.02 fF |
| sg13g2_or3_1 | B->X | default | rise_transition | -4.43% 3.45 ps at 1.8852 ns, 12.2 fF | -1.49% 1.00 ps at 1.8852 ns, 7.7383 fF |
| sg13g2_or3_1 | B->X | default | cell_fall | -3.74% 4.30 ps at 0.0186 ns, 12.2 fF | -1.45% 4.74 ps at 1.8852 ns, 17.02 fF |
| sg13g2_or3_1 | B->X | default | fall_transition | -4.89% 3.86 ps at 1.8852 ns, 12.2 fF | -1.34% 0.93 ps at 1.8852 ns, 7.7383 fF |
| sg13g2_or3_1 | C->X | default | cell_rise | -6.53% 11.42 ps at 1.8852 ns, 12.2 fF | -2.16% 3.14 ps at 0.9519 ns, 7.7383 fF |
| sg13g2_or3_1 | C->X | default | rise_transition | -4.82% 3.98 ps at 1.8852 ns, 12.2 fF | -1.44% 0.77 ps at 0.9519 ns, 7.7383 fF |
| sg13g2_or3_1 | C->X | default | cell_fall | -4.24% 4.30 ps at 0.0186 ns, 12.2 fF | -1.23% 3.24 ps at 0.9519 ns, 17.02 fF |
| sg13g2_or3_1 | C->X | default | fall_transition | -3.98% 3.15 ps at 1.8852 ns, 12.2 fF | -1.55% 0.43 ps at 0.1353 ns, 3.5184 fF |
| sg13g2_or3_2 | A->X | default | cell_rise | -4.67% 10.99 ps at 0.9519 ns, 23.9 fF | -1.95% 6.14 ps at 1.8852 ns, 32.347 fF |
| sg13g2_or3_2 | A->X | default | rise_transition | -4.39% 3.67 ps at 1.8852 ns, 23.9 fF | +5.35% 0.67 ps at 0.0576 ns, 1 fF |
| sg13g2_or3_2 | A->X | default | cell_fall | -4.50% 6.81 ps at 0.0576 ns, 23.9 fF | -1.74% 5.42 ps at 1.8852 ns, 32.347 fF |
| sg13g2_or3_2 | A->X | default | fall_transition | -4.26% 2.29 ps at 0.2517 ns, 23.9 fF | -1.35% 1.27 ps at 1.8852 ns, 32.347 fF |
| sg13g2_or3_2 | B->X | default | cell_rise | -5.16% 11.10 ps at 0.9519 ns, 23.9 fF | -2.32% 6.41 ps at 1.8852 ns, 32.347 fF |
| sg13g2_or3_2 | B->X | default | rise_transition | -4.37% 3.75 ps at 1.8852 ns, 23.9 fF | +6.56% 0.78 ps at 0.0576 ns, 1 fF |
| sg13g2_or3_2 | B->X | default | cell_fall | -4.28% 5.89 ps at 0.0186 ns, 23.9 fF | -1.55% 5.85 ps at 1.8852 ns, 32.347 fF |
| sg13g2_or3_2 | B->X | default | fall_transition | -4.22% 2.31 ps at 0.2517 ns, 23.9 fF | +1.73% 0.55 ps at 0.1353 ns, 6.8411 fF |
| sg13g2_or3_2 | C->X | default | cell_rise | -5.85% 12.90 ps at 1.8852 ns, 23.9 fF | -2.14% 3.68 ps at 0.9519 ns, 12.367 fF |
| sg13g2_or3_2 | C->X | default | rise_transition | -4.05% 3.64 ps at 1.8852 ns, 23.9 fF | -1.57% 0.87 ps at 0.9519 ns, 12.367 fF |
| sg13g2_or3_2 | C->X | default | cell_fall | -4.74% 5.89 ps at 0.0186 ns, 23.9 fF | -1.21% 3.37 ps at 0.9519 ns, 12.367 fF |
| sg13g2_or3_2 | C->X | default | fall_transition | -4.19% 2.13 ps at 0.0966 ns, 23.9 fF | +1.87% 0.60 ps at 0.1353 ns, 6.8411 fF |
| sg13g2_or4_1 | A->X | default | cell_rise | -4.40% 12.29 ps at 1.8852 ns, 12.2 fF | -1.87% 2.82 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_or4_1 | A->X | default | rise_transition | -4.64% 3.65 ps at 1.8852 ns, 12.2 fF | +5.85% 0.79 ps at 0.0576 ns, 1 fF |
| sg13g2_or4_1 | A->X | default | cell_fall | -3.66% 10.66 ps at 1.8852 ns, 12.2 fF | -1.39% 4.27 ps at 1.8852 ns, 17.02 fF |
| sg13g2_or4_1 | A->X | default | fall_transition | -5.21% 4.37 ps at 1.8852 ns, 12.2 fF | -1.50% 0.87 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_or4_1 | B->X | default | cell_rise | -5.10% 12.53 ps at 1.8852 ns, 12.2 fF | -2.19% 4.58 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_or4_1 | B->X | default | rise_transition | -4.78% 3.77 ps at 1.8852 ns, 12.2 fF | -1.94% 0.78 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_or4_1 | B->X | default | cell_fall | -3.56% 5.97 ps at 0.0576 ns, 12.2 fF | -1.33% 4.87 ps at 1.8852 ns, 17.02 fF |
| sg13g2_or4_1 | B->X | default | fall_transition | -5.19% 4.42 ps at 1.8852 ns, 12.2 fF | -1.48% 0.89 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_or4_1 | C->X | default | cell_rise | -6.02% 12.51 ps at 1.8852 ns, 12.2 fF | -2.18% 1.27 ps at 0.0576 ns, 1 fF |
| sg13g2_or4_1 | C->X | default | rise_transition | -5.04% 4.05 ps at 1.8852 ns, 12.2 fF | +5.86% 0.73 ps at 0.0576 ns, 1 fF |
| sg13g2_or4_1 | C->X | default | cell_fall | -3.60% 5.29 ps at 0.0186 ns, 12.2 fF | -1.12% 3.43 ps at 0.9519 ns, 17.02 fF |
| sg13g2_or4_1 | C->X | default | fall_transition | -4.94% 2.78 ps at 0.2517 ns, 12.2 fF | +2.01% 0.58 ps at 0.1353 ns, 2.1994 fF |
| sg13g2_or4_1 | D->X | default | cell_rise | -7.40% 12.10 ps at 1.8852 ns, 12.2 fF | -1.97% 2.48 ps at 0.4851 ns, 7.7383 fF |
| sg13g2_or4_1 | D->X | default | rise_transition | -5.28% 4.47 ps at 1.8852 ns, 12.2 fF | +1.15% 0.73 ps at 0.4851 ns, 17.02 fF |
| sg13g2_or4_1 | D->X | default | cell_fall | -4.22% 5.31 ps at 0.0186 ns, 12.2 fF | -0.99% 1.96 ps at 0.2517 ns, 17.02 fF |
| sg13g2_or4_1 | D->X | default | fall_transition | -4.57% 2.40 ps at 0.0966 ns, 12.2 fF | -1.38% 0.91 ps at 0.2517 ns, 17.02 fF |
| sg13g2_or4_2 | A->X | default | cell_rise | -4.70% 11.63 ps at 0.9519 ns, 23.9 fF | -2.01% 6.56 ps at 1.8852 ns, 32.347 fF |
| sg13g2_or4_2 | A->X | default | rise_transition | -4.72% 4.06 ps at 1.8852 ns, 23.9 fF | -1.62% 0.87 ps at 0.9519 ns, 12.367 fF |
| sg13g2_or4_2 | A->X | default | cell_fall | -3.86% 7.78 ps at 0.0576 ns, 23.9 fF | -1.44% 5.07 ps at 1.8852 ns, 32.347 fF |
| sg13g2_or4_2 | A->X | default | fall_transition | -4.62% 2.82 ps at 0.174 ns, 23.9 fF | -1.32% 1.35 ps at 1.8852 ns, 32.347 fF |
| sg13g2_or4_2 | B->X | default | cell_rise | -5.06% 11.73 ps at 0.9519 ns, 23.9 fF | -2.33% 6.88 ps at 1.8852 ns, 32.347 fF |
| sg13g2_or4_2 | B->X | default | rise_transition | -4.80% 4.16 ps at 1.8852 ns, 23.9 fF | -1.63% 0.88 ps at 0.9519 ns, 12.367 fF |
| sg13g2_or4_2 | B->X | default | cell_fall | -3.81% 7.51 ps at 0.0576 ns, 23.9 fF | -1.41% 5.83 ps at 1.8852 ns, 32.347 fF |
| sg13g2_or4_2 | B->X | default | fall_transition | -4.62% 2.81 ps at 0.0966 ns, 23.9 fF | -1.60% 0.61 ps at 0.2517 ns, 3.9205 fF |
| sg13g2_or4_2 | C->X | default | cell_rise | -5.71% 14.19 ps at 1.8852 ns, 23.9 fF | -2.12% 4.14 ps at 0.9519 ns, 12.367 fF |
| sg13g2_or4_2 | C->X | default | rise_transition | -4.74% 4.17 ps at 1.8852 ns, 23.9 fF | +5.78% 0.70 ps at 0.0576 ns, 1 fF |
| sg13g2_or4_2 | C->X | default | cell_fall | -3.87% 6.83 ps at 0.0186 ns, 23.9 fF | -1.03% 3.26 ps at 0.9519 ns, 12.367 fF |
| sg13g2_or4_2 | C->X | default | fall_transition | -4.62% 2.81 ps at 0.0966 ns, 23.9 fF | -1.71% 0.66 ps at 0.2517 ns, 3.9205 fF |
| sg13g2_or4_2 | D->X | default | cell_rise | -6.49% 13.57 ps at 1.8852 ns, 23.9 fF | -2.43% 1.51 ps at 0.0576 ns, 3.9205 fF |
| sg13g2_or4_2 | D->X | default | rise_transition | -4.37% 4.01 ps at 1.8852 ns, 23.9 fF | +8.01% 0.92 ps at 0.0576 ns, 1 fF |
| sg13g2_or4_2 | D->X | default | cell_fall | -4.40% 6.84 ps at 0.0186 ns, 23.9 fF | -1.07% 2.52 ps at 0.4851 ns, 3.9205 fF |
| sg13g2_or4_2 | D->X | default | fall_transition | -4.62% 2.81 ps at 0.0576 ns, 23.9 fF | -1.07% 0.53 ps at 0.2517 ns, 12.367 fF |
| sg13g2_xor2_1 | A->X | default | cell_rise | +5.29% 12.84 ps at 1.263 ns, 12.2 fF | -1.57% 2.79 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_xor2_1 | A->X | default | rise_transition | -5.06% 14.92 ps at 1.8852 ns, 12.2 fF | +1.72% 0.74 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_xor2_1 | A->X | default | cell_fall | +4.52% 6.01 ps at 0.3294 ns, 12.2 fF | +1.82% 2.46 ps at 0.3294 ns, 13.209 fF |
| sg13g2_xor2_1 | A->X | default | fall_transition | -5.98% 16.85 ps at 1.8852 ns, 12.2 fF | -1.75% 2.38 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_xor2_1 | A->X | B=0 | cell_rise | -3.24% 8.82 ps at 1.8852 ns, 12.2 fF | -1.57% 2.79 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_xor2_1 | A->X | B=0 | rise_transition | +4.04% 3.64 ps at 0.6408 ns, 12.2 fF | -1.19% 0.59 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_xor2_1 | A->X | B=0 | cell_fall | -4.47% 9.78 ps at 1.8852 ns, 12.2 fF | -1.66% 2.52 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_xor2_1 | A->X | B=0 | fall_transition | -3.89% 2.86 ps at 1.8852 ns, 12.2 fF | -1.44% 0.57 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_xor2_1 | A->X | B=1 | cell_rise | -7.49% 21.33 ps at 1.8852 ns, 12.2 fF | -1.98% 2.72 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_xor2_1 | A->X | B=1 | rise_transition | -5.06% 14.92 ps at 1.8852 ns, 12.2 fF | +1.72% 0.74 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_xor2_1 | A->X | B=1 | cell_fall | -8.09% 20.21 ps at 1.8852 ns, 12.2 fF | -2.24% 2.75 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_xor2_1 | A->X | B=1 | fall_transition | -5.98% 16.85 ps at 1.8852 ns, 12.2 fF | -1.75% 2.38 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_xor2_1 | B->X | default | cell_rise | +5.46% 9.48 ps at 0.6408 ns, 12.2 fF | +2.33% 4.41 ps at 1.263 ns, 8.9066 fF |
| sg13g2_xor2_1 | B->X | default | rise_transition | -4.69% 13.86 ps at 1.8852 ns, 12.2 fF | +1.78% 2.15 ps at 0.15182 ns, 17.02 fF |
| sg13g2_xor2_1 | B->X | default | cell_fall | +6.65% 9.34 ps at 0.3294 ns, 12.2 fF | +2.45% 2.75 ps at 0.0186 ns, 31.2 fF |
| sg13g2_xor2_1 | B->X | default | fall_transition | -6.88% 21.69 ps at 1.8852 ns, 12.2 fF | -1.80% 2.87 ps at 0.4851 ns, 17.02 fF |
| sg13g2_xor2_1 | B->X | A=0 | cell_rise | -4.15% 9.22 ps at 1.8852 ns, 12.2 fF | -1.29% 1.51 ps at 0.4851 ns, 1.5997 fF |
| sg13g2_xor2_1 | B->X | A=0 | rise_transition | +3.20% 2.97 ps at 0.6408 ns, 12.2 fF | +0.98% 1.25 ps at 1.5213 ns, 17.02 fF |
| sg13g2_xor2_1 | B->X | A=0 | cell_fall | -3.77% 7.61 ps at 0.9519 ns, 12.2 fF | -1.15% 1.59 ps at 0.4851 ns, 3.5184 fF |
| sg13g2_xor2_1 | B->X | A=0 | fall_transition | -3.21% 2.43 ps at 1.8852 ns, 12.2 fF | +0.64% 0.36 ps at 0.4851 ns, 17.02 fF |
| sg13g2_xor2_1 | B->X | A=1 | cell_rise | -10.70% 27.03 ps at 1.8852 ns, 12.2 fF | -1.92% 3.59 ps at 0.4851 ns, 17.02 fF |
| sg13g2_xor2_1 | B->X | A=1 | rise_transition | -4.69% 13.86 ps at 1.8852 ns, 12.2 fF | -1.49% 1.20 ps at 0.4851 ns, 1 fF |
| sg13g2_xor2_1 | B->X | A=1 | cell_fall | -7.56% 9.53 ps at 0.2517 ns, 12.2 fF | -2.35% 4.43 ps at 0.4851 ns, 17.02 fF |
| sg13g2_xor2_1 | B->X | A=1 | fall_transition | -6.88% 21.69 ps at 1.8852 ns, 12.2 fF | -1.80% 2.87 ps at 0.4851 ns, 17.02 fF |
| sg13g2_mux2_2 | A0->X | default | cell_rise | -5.37% 14.28 ps at 1.8852 ns, 23.9 fF | -2.42% 6.74 ps at 1.8852 ns, 32.347 fF |
| sg13g2_mux2_2 | A0->X | default | rise_transition | -4.83% 4.52 ps at 1.8852 ns, 23.9 fF | +5.78% 0.90 ps at 0.0576 ns, 1 fF |
| sg13g2_mux2_2 | A0->X | default | cell_fall | -4.65% 5.22 ps at 0.0186 ns, 23.9 fF | -1.45% 4.33 ps at 0.9519 ns, 32.347 fF |
| sg13g2_mux2_2 | A0->X | default | fall_transition | -4.52% 2.16 ps at 0.0966 ns, 23.9 fF | -1.54% 0.64 ps at 0.4851 ns, 3.9205 fF |
| sg13g2_mux2_2 | A1->X | default | cell_rise | -5.37% 14.27 ps at 1.8852 ns, 23.9 fF | -2.42% 6.74 ps at 1.8852 ns, 32.347 fF |
| sg13g2_mux2_2 | A1->X | default | rise_transition | -4.83% 4.52 ps at 1.8852 ns, 23.9 fF | +5.73% 0.89 ps at 0.0576 ns, 1 fF |
| sg13g2_mux2_2 | A1->X | default | cell_fall | -4.65% 5.22 ps at 0.0186 ns, 23.9 fF | -1.45% 4.34 ps at 0.9519 ns, 32.347 fF |
| sg13g2_mux2_2 | A1->X | default | fall_transition | -4.53% 2.16 ps at 0.0966 ns, 23.9 fF | -1.54% 0.64 ps at 0.4851 ns, 3.9205 fF |
| sg13g2_mux2_2 | S->X | default | cell_rise | -4.31% 5.37 ps at 0.0576 ns, 23.9 fF | -2.40% 2.38 ps at 0.0576 ns, 3.9205 fF |
| sg13g2_mux2_2 | S->X | default | rise_transition | -4.84% 3.89 ps at 1.8852 ns, 23.9 fF | -1.50% 0.98 ps at 1.8852 ns, 12.367 fF |
| sg13g2_mux2_2 | S->X | default | cell_fall | -4.86% 7.14 ps at 0.0576 ns, 23.9 fF | -2.05% 2.46 ps at 0.0576 ns, 3.9205 fF |
| sg13g2_mux2_2 | S->X | default | fall_transition | -4.48% 3.41 ps at 1.8852 ns, 23.9 fF | -1.34% 0.85 ps at 1.8852 ns, 12.367 fF |
| sg13g2_mux2_2 | S->X | A0=0,A1=1 | cell_rise | -5.02% 12.82 ps at 1.8852 ns, 23.9 fF | -2.17% 5.83 ps at 1.8852 ns, 32.347 fF |
| sg13g2_mux2_2 | S->X | A0=0,A1=1 | rise_transition | -4.84% 3.89 ps at 1.8852 ns, 23.9 fF | -1.50% 0.98 ps at 1.8852 ns, 12.367 fF |
| sg13g2_mux2_2 | S->X | A0=0,A1=1 | cell_fall | -4.48% 5.21 ps at 0.0186 ns, 23.9 fF | -1.59% 5.50 ps at 1.8852 ns, 32.347 fF |
| sg13g2_mux2_2 | S->X | A0=0,A1=1 | fall_transition | -4.48% 3.41 ps at 1.8852 ns, 23.9 fF | -1.34% 0.85 ps at 1.8852 ns, 12.367 fF |
| sg13g2_mux2_2 | S->X | A0=1,A1=0 | cell_rise | -4.31% 5.37 ps at 0.0576 ns, 23.9 fF | -2.40% 2.38 ps at 0.0576 ns, 3.9205 fF |
| sg13g2_mux2_2 | S->X | A0=1,A1=0 | rise_transition | +0.76% 0.35 ps at 1.263 ns, 23.9 fF | +0.71% 0.42 ps at 2.5074 ns, 32.347 fF |
| sg13g2_mux2_2 | S->X | A0=1,A1=0 | cell_fall | -4.86% 7.14 ps at 0.0576 ns, 23.9 fF | -2.05% 2.46 ps at 0.0576 ns, 3.9205 fF |
| sg13g2_mux2_2 | S->X | A0=1,A1=0 | fall_transition | -3.29% 1.51 ps at 1.8852 ns, 23.9 fF | -0.86% 0.31 ps at 2.5074 ns, 12.367 fF |

### Cost

Points are arc-state points (both output edges, a coarse and a measured transient each). CPU seconds are GNU time's user plus system seconds of each ngspice deck, as the deck's cache entry recorded them when it ran (so a study read back from the cache states the cost of the runs behind it), summed; the study's decks and the final sweep's are counted apart. The check round alone runs (n1 - 1) n2 + n1 (n2 - 1) + (n1 - 1)(n2 - 1) midpoints on an n1 x n2 grid: 120 on 7 x 7, 2.45 times its 49 points.

| cell | arc-states | final grid points | study points | study / grid | study decks | study CPU s | CPU s a point | sweep CPU s |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| sg13g2_and2_1 | 2 | 172 | 734 | 4.27 | 20 | 127.5 | 0.174 | 25.4 |
| sg13g2_and2_2 | 2 | 198 | 878 | 4.43 | 24 | 138.9 | 0.158 | 27.9 |
| sg13g2_and3_1 | 3 | 261 | 1125 | 4.31 | 30 | 257.8 | 0.229 | 56.0 |
| sg13g2_and3_2 | 3 | 306 | 1365 | 4.46 | 36 | 296.0 | 0.217 | 57.8 |
| sg13g2_and4_1 | 4 | 353 | 1522 | 4.31 | 40 | 423.0 | 0.278 | 89.1 |
| sg13g2_and4_2 | 4 | 414 | 1852 | 4.47 | 47 | 506.9 | 0.274 | 103.4 |
| sg13g2_or2_1 | 2 | 162 | 686 | 4.23 | 18 | 114.9 | 0.167 | 23.2 |
| sg13g2_or2_2 | 2 | 153 | 641 | 4.19 | 19 | 114.6 | 0.179 | 22.5 |
| sg13g2_or3_1 | 3 | 233 | 975 | 4.18 | 26 | 214.0 | 0.219 | 46.1 |
| sg13g2_or3_2 | 3 | 225 | 936 | 4.16 | 26 | 211.3 | 0.226 | 44.3 |
| sg13g2_or4_1 | 4 | 306 | 1276 | 4.17 | 33 | 355.8 | 0.279 | 73.7 |
| sg13g2_or4_2 | 4 | 296 | 1228 | 4.15 | 32 | 339.7 | 0.277 | 72.8 |
| sg13g2_xor2_1 | 4 | 502 | 2332 | 4.65 | 60 | 653.2 | 0.280 | 128.8 |
| sg13g2_mux2_2 | 6 | 378 | 1482 | 3.92 | 38 | 511.7 | 0.345 | 116.0 |
| all | | 3959 | 17032 | 4.30 | | 4265.2 | 0.250 | 886.8 |

This run ran 463 of the 463 decks (study and final sweep) and read the other 0 from the cache, where an earlier run of the same deck text left them with their CPU seconds.

### Second simulation

Every grid point was run twice: in the loop (its own deck and window) and in the final sweep (a chain deck). The two must agree within 0.25% at every grid point (an arc past it fails its check). Greatest differences:
- 0.000%, 0.000 ps: rise_delay of sg13g2_and2_1 A X state B=1 at slew 0.0186 ns, load 1 fF
- 0.000%, 0.000 ps: rise_delay of sg13g2_and2_1 A X state B=1 at slew 0.0186 ns, load 1 fF

### Left out

None: every arc's check round passed.
## Run: midpoints 2026-12-24 14:45 UTC

Cells: sg13g2_dlygate4sd1_1 sg13g2_dlygate4sd2_1 sg13g2_dlygate4sd3_1 sg13g2_nand2b_1 sg13g2_nand2b_2 sg13g2_nand3_1 sg13g2_nand3b_1 sg13g2_nand4_1 sg13g2_nor2_2 sg13g2_nor2b_1 sg13g2_nor2b_2 sg13g2_nor3_2 sg13g2_nor4_1 sg13g2_nor4_2

Command: `alvos midpoints -corner typ_1p50V_25C -cells {sg13g2_dlygate4sd1_1 sg13g2_dlygate4sd2_1 sg13g2_dlygate4sd3_1 sg13g2_nand2b_1 sg13g2_nand2b_2 sg13g2_nand3_1 sg13g2_nand3b_1 sg13g2_nand4_1 sg13g2_nor2_2 sg13g2_nor2b_1 sg13g2_nor2b_2 sg13g2_nor3_2 sg13g2_nor4_1 sg13g2_nor4_2} -jobs 2 -rounds 6 -ratio 1.2`, run in 121 min 02 s wall on this machine (decks found in the cache are not run again) with ngspice-45. Its lines in grids/typ_1p50V_25C.tsv name this run.

Limits: at most 6 insertion rounds; an interval whose ends lie within a ratio of 1.2 is not split.

### Arcs

| cell | arc | index_1 (ns) count, added | index_2 (pF) count, added | rounds | check |
|---|---|---|---|---:|---|
| sg13g2_dlygate4sd1_1 | A->X | 8: 0.042388 | 9: 0.0021994, 0.00483736 | 2 | pass |
| sg13g2_dlygate4sd2_1 | A->X | 7:  | 8: 0.00483736 | 1 | pass |
| sg13g2_dlygate4sd3_1 | A->X | 7:  | 8: 0.00483736 | 1 | pass |
| sg13g2_nand2b_1 | A_N->Y | 8: 0.042388 | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_nand2b_1 | B->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 11: 0.0021994, 0.00483736, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_nand2b_2 | A_N->Y | 8: 0.042388 | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_nand2b_2 | B->Y | 12: 0.042388, 0.06399, 0.45943, 0.89963, 1.7796 | 15: 0.00161726, 0.00261554, 0.00423002, 0.00684105, 0.0110638, 0.01407, 0.0178931, 0.0289378 | 4 | pass |
| sg13g2_nand3_1 | A->Y | 14: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796 | 14: 0.00148304, 0.0021994, 0.00326179, 0.00483736, 0.00717398, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_nand3_1 | B->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 11: 0.0021994, 0.00483736, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_nand3_1 | C->Y | 10: 0.042388, 0.06399, 1.7796 | 11: 0.0021994, 0.00483736, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_nand3b_1 | A_N->Y | 8: 0.042388 | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_nand3b_1 | B->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 11: 0.0021994, 0.00483736, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_nand3b_1 | C->Y | 10: 0.042388, 0.06399, 1.7796 | 11: 0.0021994, 0.00483736, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_nand4_1 | A->Y | 14: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796, 2.1124 | 13: 0.0021994, 0.00326179, 0.00483736, 0.00717398, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_nand4_1 | B->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 11: 0.0021994, 0.00483736, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_nand4_1 | C->Y | 12: 0.042388, 0.06399, 0.45943, 0.89963, 1.7796 | 11: 0.0021994, 0.00483736, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_nand4_1 | D->Y | 9: 0.042388, 0.06399 | 10: 0.0021994, 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_nor2_2 | A->Y | 12: 0.042388, 0.06399, 0.45943, 0.89963, 1.7796 | 12: 0.0021994, 0.00483736, 0.0106393, 0.0157784, 0.0302093 | 3 | pass |
| sg13g2_nor2_2 | B->Y | 12: 0.042388, 0.06399, 0.45943, 0.89963, 1.7796 | 17: 0.0021994, 0.00326179, 0.00483736, 0.00717398, 0.0106393, 0.0157784, 0.0302093, 0.0502713, 0.0836564, 0.139427 | 3 | pass |
| sg13g2_nor2b_1 | A->Y | 16: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.4992, 1.7796, 2.1124 | 13: 0.0021994, 0.00326179, 0.00483736, 0.00717398, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_nor2b_1 | B_N->Y | 9: 0.042388, 1.7796 | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_nor2b_2 | A->Y | 11: 0.042388, 0.06399, 0.89963, 1.7796 | 14: 0.00261554, 0.00423002, 0.00684105, 0.0110638, 0.0178931, 0.0289378, 0.0604185 | 3 | pass |
| sg13g2_nor2b_2 | B_N->Y | 8: 0.042388 | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_nor3_2 | A->Y | 14: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796 | 12: 0.00261554, 0.00684105, 0.0110638, 0.0178931, 0.0289378 | 3 | pass |
| sg13g2_nor3_2 | B->Y | 14: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796, 2.1124 | 12: 0.00261554, 0.00684105, 0.0110638, 0.0178931, 0.0289378 | 3 | pass |
| sg13g2_nor3_2 | C->Y | 14: 0.042388, 0.06399, 0.078622, 0.45943, 0.89963, 1.7796, 2.1124 | 15: 0.00261554, 0.00423002, 0.00684105, 0.00869988, 0.0110638, 0.0178931, 0.0289378, 0.0604185 | 4 | pass |
| sg13g2_nor4_1 | A->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 13: 0.0021994, 0.00483736, 0.0106393, 0.0157784, 0.0836564, 0.139427 | 3 | pass |
| sg13g2_nor4_1 | B->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 12: 0.0021994, 0.00483736, 0.0106393, 0.0157784, 0.0302093 | 3 | pass |
| sg13g2_nor4_1 | C->Y | 14: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796, 2.1124 | 13: 0.0021994, 0.00326179, 0.00483736, 0.00717398, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_nor4_1 | D->Y | 14: 0.042388, 0.06399, 0.45943, 0.89963, 1.4992, 1.7796, 2.1124 | 13: 0.0021994, 0.00326179, 0.00483736, 0.00717398, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_nor4_2 | A->Y | 14: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796 | 15: 0.00261554, 0.00684105, 0.0110638, 0.0178931, 0.0289378, 0.100542, 0.167313, 0.278855 | 3 | pass |
| sg13g2_nor4_2 | B->Y | 17: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.0659, 1.4992, 1.7796, 2.1124 | 12: 0.00261554, 0.00684105, 0.0110638, 0.0178931, 0.0289378 | 3 | pass |
| sg13g2_nor4_2 | C->Y | 14: 0.042388, 0.06399, 0.12965, 0.45943, 0.89963, 1.7796, 2.1124 | 14: 0.00161726, 0.00261554, 0.00423002, 0.00684105, 0.0110638, 0.0178931, 0.0289378 | 3 | pass |
| sg13g2_nor4_2 | D->Y | 18: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.75926, 0.89963, 1.0659, 1.4992, 1.7796, 2.1124 | 17: 0.00261554, 0.00423002, 0.00684105, 0.00869988, 0.0110638, 0.01407, 0.0178931, 0.0289378, 0.0368007, 0.0604185 | 4 | pass |

### Tables

Worst midpoint error of each table on the kit's grid (first round) and in the check round; the worst is the point furthest past the bar (the smaller of its two ratios to 5% and 2 ps). Errors are table minus ngspice.

| cell | arc | group | table | kit grid | check round |
|---|---|---|---|---|---|
| sg13g2_dlygate4sd1_1 | A->X | default | cell_rise | -2.87% 3.14 ps at 0.0576 ns, 12.2 fF | -1.92% 2.77 ps at 1.8852 ns, 1.5997 fF |
| sg13g2_dlygate4sd1_1 | A->X | default | rise_transition | +3.37% 1.45 ps at 2.5074 ns, 12.2 fF | +1.44% 0.70 ps at 2.5074 ns, 14.119 fF |
| sg13g2_dlygate4sd1_1 | A->X | default | cell_fall | -1.92% 2.30 ps at 0.0576 ns, 12.2 fF | -0.98% 2.58 ps at 0.9519 ns, 14.119 fF |
| sg13g2_dlygate4sd1_1 | A->X | default | fall_transition | +2.27% 0.75 ps at 2.5074 ns, 12.2 fF | +1.27% 0.47 ps at 2.5074 ns, 14.119 fF |
| sg13g2_dlygate4sd2_1 | A->X | default | cell_rise | -2.03% 5.02 ps at 1.8852 ns, 12.2 fF | -1.68% 3.80 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_dlygate4sd2_1 | A->X | default | rise_transition | +3.04% 1.34 ps at 2.5074 ns, 12.2 fF | +1.38% 0.68 ps at 2.5074 ns, 14.119 fF |
| sg13g2_dlygate4sd2_1 | A->X | default | cell_fall | -1.88% 3.59 ps at 0.1353 ns, 12.2 fF | -1.14% 3.77 ps at 0.9519 ns, 14.119 fF |
| sg13g2_dlygate4sd2_1 | A->X | default | fall_transition | -0.39% 0.15 ps at 1.263 ns, 12.2 fF | +0.42% 0.17 ps at 2.5074 ns, 14.119 fF |
| sg13g2_dlygate4sd3_1 | A->X | default | cell_rise | -1.77% 8.14 ps at 1.8852 ns, 12.2 fF | -1.32% 6.15 ps at 1.8852 ns, 14.119 fF |
| sg13g2_dlygate4sd3_1 | A->X | default | rise_transition | -1.11% 0.23 ps at 1.8852 ns, 1 fF | -1.25% 0.33 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_dlygate4sd3_1 | A->X | default | cell_fall | -1.65% 6.07 ps at 0.2517 ns, 12.2 fF | -1.14% 7.19 ps at 1.8852 ns, 14.119 fF |
| sg13g2_dlygate4sd3_1 | A->X | default | fall_transition | -3.10% 1.51 ps at 2.5074 ns, 12.2 fF | -1.24% 0.65 ps at 2.5074 ns, 14.119 fF |
| sg13g2_nand2b_1 | A_N->Y | default | cell_rise | -4.73% 9.35 ps at 1.8852 ns, 12.2 fF | -1.87% 3.95 ps at 1.8852 ns, 17.02 fF |
| sg13g2_nand2b_1 | A_N->Y | default | rise_transition | +4.98% 2.35 ps at 0.2517 ns, 12.2 fF | -1.37% 0.57 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_nand2b_1 | A_N->Y | default | cell_fall | -3.88% 8.52 ps at 1.8852 ns, 12.2 fF | -1.73% 1.12 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_nand2b_1 | A_N->Y | default | fall_transition | +3.54% 2.20 ps at 0.4851 ns, 12.2 fF | -1.07% 0.46 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_nand2b_1 | B->Y | default | cell_rise | -9.10% 20.89 ps at 1.8852 ns, 12.2 fF | -1.98% 1.36 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_nand2b_1 | B->Y | default | rise_transition | -7.77% 10.09 ps at 0.4851 ns, 12.2 fF | +2.02% 0.69 ps at 0.030494 ns, 7.7383 fF |
| sg13g2_nand2b_1 | B->Y | default | cell_fall | -10.40% 24.58 ps at 1.8852 ns, 12.2 fF | -1.42% 1.03 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_nand2b_1 | B->Y | default | fall_transition | -6.08% 10.51 ps at 0.9519 ns, 12.2 fF | +2.02% 0.49 ps at 0.030494 ns, 3.5184 fF |
| sg13g2_nand2b_2 | A_N->Y | default | cell_rise | -4.32% 10.56 ps at 1.8852 ns, 23.9 fF | -2.01% 5.17 ps at 1.8852 ns, 32.347 fF |
| sg13g2_nand2b_2 | A_N->Y | default | rise_transition | -5.63% 4.97 ps at 1.8852 ns, 23.9 fF | -1.91% 0.84 ps at 0.9519 ns, 3.9205 fF |
| sg13g2_nand2b_2 | A_N->Y | default | cell_fall | -4.03% 10.96 ps at 1.8852 ns, 23.9 fF | -1.67% 4.79 ps at 1.8852 ns, 32.347 fF |
| sg13g2_nand2b_2 | A_N->Y | default | fall_transition | +4.21% 2.54 ps at 0.4851 ns, 23.9 fF | +1.12% 0.91 ps at 0.9519 ns, 32.347 fF |
| sg13g2_nand2b_2 | B->Y | default | cell_rise | -16.95% 31.26 ps at 1.8852 ns, 23.9 fF | -2.18% 3.42 ps at 0.2517 ns, 62.4 fF |
| sg13g2_nand2b_2 | B->Y | default | rise_transition | -10.53% 9.10 ps at 0.2517 ns, 23.9 fF | +2.12% 0.62 ps at 0.030494 ns, 15.982 fF |
| sg13g2_nand2b_2 | B->Y | default | cell_fall | -11.80% 13.34 ps at 0.2517 ns, 23.9 fF | -1.75% 2.49 ps at 0.2517 ns, 37.869 fF |
| sg13g2_nand2b_2 | B->Y | default | fall_transition | -9.51% 12.34 ps at 0.4851 ns, 23.9 fF | +2.55% 0.65 ps at 0.030494 ns, 8.9524 fF |
| sg13g2_nand3_1 | A->Y | default | cell_rise | -14.07% 26.15 ps at 1.8852 ns, 12.2 fF | -2.48% 0.58 ps at 0.030494 ns, 1.2415 fF |
| sg13g2_nand3_1 | A->Y | default | rise_transition | -7.26% 6.66 ps at 0.2517 ns, 12.2 fF | +2.36% 0.66 ps at 0.030494 ns, 6.0057 fF |
| sg13g2_nand3_1 | A->Y | default | cell_fall | -7.71% 10.81 ps at 0.2517 ns, 12.2 fF | -1.03% 12.67 ps at 2.1435 ns, 144 fF |
| sg13g2_nand3_1 | A->Y | default | fall_transition | -6.21% 20.00 ps at 1.8852 ns, 12.2 fF | +2.59% 0.75 ps at 0.030494 ns, 1.8412 fF |
| sg13g2_nand3_1 | B->Y | default | cell_rise | -9.89% 21.33 ps at 1.8852 ns, 12.2 fF | -1.92% 1.38 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_nand3_1 | B->Y | default | rise_transition | -6.95% 9.38 ps at 0.4851 ns, 12.2 fF | +1.74% 0.63 ps at 0.030494 ns, 7.7383 fF |
| sg13g2_nand3_1 | B->Y | default | cell_fall | -7.77% 24.33 ps at 1.8852 ns, 12.2 fF | -1.14% 1.05 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_nand3_1 | B->Y | default | fall_transition | -5.26% 15.70 ps at 1.8852 ns, 12.2 fF | +1.83% 0.45 ps at 0.030494 ns, 1 fF |
| sg13g2_nand3_1 | C->Y | default | cell_rise | -7.41% 18.05 ps at 1.8852 ns, 12.2 fF | -2.33% 11.53 ps at 0.9519 ns, 86.4 fF |
| sg13g2_nand3_1 | C->Y | default | rise_transition | -6.56% 9.03 ps at 0.4851 ns, 12.2 fF | -1.75% 6.00 ps at 0.9519 ns, 51.9 fF |
| sg13g2_nand3_1 | C->Y | default | cell_fall | -8.46% 22.20 ps at 1.8852 ns, 12.2 fF | -1.80% 3.02 ps at 0.9519 ns, 7.7383 fF |
| sg13g2_nand3_1 | C->Y | default | fall_transition | -4.26% 11.93 ps at 1.8852 ns, 12.2 fF | -1.38% 1.91 ps at 0.9519 ns, 3.5184 fF |
| sg13g2_nand3b_1 | A_N->Y | default | cell_rise | -4.46% 8.91 ps at 1.8852 ns, 12.2 fF | -1.83% 3.91 ps at 1.8852 ns, 17.02 fF |
| sg13g2_nand3b_1 | A_N->Y | default | rise_transition | +4.83% 2.44 ps at 0.3294 ns, 12.2 fF | -1.23% 0.54 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_nand3b_1 | A_N->Y | default | cell_fall | -2.91% 6.94 ps at 1.8852 ns, 12.2 fF | -1.47% 2.87 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_nand3b_1 | A_N->Y | default | fall_transition | +2.90% 2.60 ps at 0.6408 ns, 12.2 fF | +0.71% 0.92 ps at 1.8852 ns, 17.02 fF |
| sg13g2_nand3b_1 | B->Y | default | cell_rise | -9.90% 21.33 ps at 1.8852 ns, 12.2 fF | -1.94% 1.38 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_nand3b_1 | B->Y | default | rise_transition | -6.82% 9.22 ps at 0.4851 ns, 12.2 fF | +1.78% 0.65 ps at 0.030494 ns, 7.7383 fF |
| sg13g2_nand3b_1 | B->Y | default | cell_fall | -7.79% 24.38 ps at 1.8852 ns, 12.2 fF | -1.10% 1.03 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_nand3b_1 | B->Y | default | fall_transition | -5.28% 15.77 ps at 1.8852 ns, 12.2 fF | +1.50% 0.38 ps at 0.030494 ns, 1 fF |
| sg13g2_nand3b_1 | C->Y | default | cell_rise | -7.39% 17.99 ps at 1.8852 ns, 12.2 fF | -2.33% 11.53 ps at 0.9519 ns, 86.4 fF |
| sg13g2_nand3b_1 | C->Y | default | rise_transition | -6.44% 8.87 ps at 0.4851 ns, 12.2 fF | -1.74% 5.99 ps at 0.9519 ns, 51.9 fF |
| sg13g2_nand3b_1 | C->Y | default | cell_fall | -8.45% 22.19 ps at 1.8852 ns, 12.2 fF | -1.79% 3.00 ps at 0.9519 ns, 7.7383 fF |
| sg13g2_nand3b_1 | C->Y | default | fall_transition | -4.30% 12.04 ps at 1.8852 ns, 12.2 fF | -1.38% 1.91 ps at 0.9519 ns, 3.5184 fF |
| sg13g2_nand4_1 | A->Y | default | cell_rise | -14.43% 25.64 ps at 1.8852 ns, 12.2 fF | -1.53% 1.30 ps at 0.1353 ns, 13.209 fF |
| sg13g2_nand4_1 | A->Y | default | rise_transition | +6.59% 3.28 ps at 0.0576 ns, 12.2 fF | +2.16% 0.65 ps at 0.030494 ns, 6.0057 fF |
| sg13g2_nand4_1 | A->Y | default | cell_fall | -6.27% 13.36 ps at 0.4851 ns, 12.2 fF | -0.92% 0.90 ps at 0.1353 ns, 6.0057 fF |
| sg13g2_nand4_1 | A->Y | default | fall_transition | +5.91% 2.44 ps at 0.0576 ns, 1 fF | +1.82% 0.69 ps at 0.030494 ns, 1 fF |
| sg13g2_nand4_1 | B->Y | default | cell_rise | -10.43% 21.42 ps at 1.8852 ns, 12.2 fF | -1.89% 1.40 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_nand4_1 | B->Y | default | rise_transition | -6.24% 12.99 ps at 0.9519 ns, 12.2 fF | +2.38% 0.63 ps at 0.030494 ns, 3.5184 fF |
| sg13g2_nand4_1 | B->Y | default | cell_fall | -6.24% 23.77 ps at 1.8852 ns, 12.2 fF | -0.84% 2.47 ps at 1.5213 ns, 7.7383 fF |
| sg13g2_nand4_1 | B->Y | default | fall_transition | +5.34% 2.15 ps at 0.0576 ns, 1 fF | -1.14% 0.68 ps at 0.1353 ns, 2.1994 fF |
| sg13g2_nand4_1 | C->Y | default | cell_rise | -8.03% 18.55 ps at 1.8852 ns, 12.2 fF | -1.97% 1.97 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_nand4_1 | C->Y | default | rise_transition | -5.86% 12.33 ps at 0.9519 ns, 12.2 fF | +2.07% 0.61 ps at 0.030494 ns, 3.5184 fF |
| sg13g2_nand4_1 | C->Y | default | cell_fall | -6.53% 22.11 ps at 1.8852 ns, 12.2 fF | -0.88% 2.70 ps at 2.1435 ns, 7.7383 fF |
| sg13g2_nand4_1 | C->Y | default | fall_transition | +4.60% 1.80 ps at 0.0576 ns, 1 fF | +0.84% 0.60 ps at 0.1353 ns, 4.8374 fF |
| sg13g2_nand4_1 | D->Y | default | cell_rise | -6.39% 16.30 ps at 1.8852 ns, 12.2 fF | -2.45% 28.35 ps at 1.8852 ns, 240 fF |
| sg13g2_nand4_1 | D->Y | default | rise_transition | -5.47% 11.67 ps at 0.9519 ns, 12.2 fF | -1.86% 2.99 ps at 0.4851 ns, 17.02 fF |
| sg13g2_nand4_1 | D->Y | default | cell_fall | -6.87% 19.77 ps at 1.8852 ns, 12.2 fF | -2.03% 6.72 ps at 1.8852 ns, 17.02 fF |
| sg13g2_nand4_1 | D->Y | default | fall_transition | -2.95% 8.84 ps at 1.8852 ns, 12.2 fF | -1.68% 2.23 ps at 0.9519 ns, 1 fF |
| sg13g2_nor2_2 | A->Y | default | cell_rise | -7.45% 14.40 ps at 1.8852 ns, 12.2 fF | -1.71% 0.49 ps at 0.030494 ns, 1 fF |
| sg13g2_nor2_2 | A->Y | default | rise_transition | +4.05% 1.96 ps at 0.0576 ns, 12.2 fF | +2.67% 0.59 ps at 0.030494 ns, 3.5184 fF |
| sg13g2_nor2_2 | A->Y | default | cell_fall | -9.35% 3.64 ps at 0.0576 ns, 12.2 fF | -2.05% 2.74 ps at 0.2517 ns, 51.9 fF |
| sg13g2_nor2_2 | A->Y | default | fall_transition | +7.20% 2.56 ps at 0.0576 ns, 23.4 fF | +1.79% 3.16 ps at 0.2517 ns, 144 fF |
| sg13g2_nor2_2 | B->Y | default | cell_rise | -7.70% 5.87 ps at 0.1353 ns, 12.2 fF | -2.85% 0.71 ps at 0.030494 ns, 1.5997 fF |
| sg13g2_nor2_2 | B->Y | default | rise_transition | -6.56% 4.80 ps at 0.174 ns, 12.2 fF | +2.09% 0.78 ps at 0.030494 ns, 8.9066 fF |
| sg13g2_nor2_2 | B->Y | default | cell_fall | -18.98% 15.20 ps at 2.5074 ns, 12.2 fF | -1.96% 0.75 ps at 2.1435 ns, 6.0057 fF |
| sg13g2_nor2_2 | B->Y | default | fall_transition | -7.30% 6.65 ps at 0.4851 ns, 12.2 fF | +2.42% 0.61 ps at 0.030494 ns, 19.589 fF |
| sg13g2_nor2b_1 | A->Y | default | cell_rise | -9.26% 12.77 ps at 0.2517 ns, 12.2 fF | -1.08% 7.62 ps at 1.0813 ns, 86.4 fF |
| sg13g2_nor2b_1 | A->Y | default | rise_transition | -7.49% 11.90 ps at 0.4851 ns, 12.2 fF | +2.16% 0.83 ps at 0.030494 ns, 4.0496 fF |
| sg13g2_nor2b_1 | A->Y | default | cell_fall | -17.20% 27.64 ps at 1.8852 ns, 12.2 fF | -1.42% 0.62 ps at 1.0813 ns, 1.5997 fF |
| sg13g2_nor2b_1 | A->Y | default | fall_transition | -8.60% 9.81 ps at 0.4851 ns, 12.2 fF | +2.52% 0.62 ps at 0.030494 ns, 8.9066 fF |
| sg13g2_nor2b_1 | B_N->Y | default | cell_rise | -3.34% 7.64 ps at 1.8852 ns, 12.2 fF | -1.53% 2.30 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_nor2b_1 | B_N->Y | default | rise_transition | +3.55% 3.24 ps at 0.9519 ns, 12.2 fF | +0.88% 0.30 ps at 0.2517 ns, 2.9187 fF |
| sg13g2_nor2b_1 | B_N->Y | default | cell_fall | -3.95% 2.91 ps at 0.0576 ns, 12.2 fF | -1.87% 1.14 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_nor2b_1 | B_N->Y | default | fall_transition | -3.75% 3.11 ps at 2.5074 ns, 12.2 fF | -1.53% 0.60 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_nor2b_2 | A->Y | default | cell_rise | -11.40% 15.10 ps at 0.2517 ns, 23.9 fF | -3.01% 0.76 ps at 0.030494 ns, 1.8078 fF |
| sg13g2_nor2b_2 | A->Y | default | rise_transition | -9.07% 13.97 ps at 0.4851 ns, 23.9 fF | +2.17% 0.81 ps at 0.030494 ns, 8.9524 fF |
| sg13g2_nor2b_2 | A->Y | default | cell_fall | -20.50% 32.74 ps at 1.8852 ns, 23.9 fF | -2.36% 5.91 ps at 0.4851 ns, 103.8 fF |
| sg13g2_nor2b_2 | A->Y | default | fall_transition | -10.79% 12.15 ps at 0.4851 ns, 23.9 fF | +1.92% 6.70 ps at 0.4851 ns, 288 fF |
| sg13g2_nor2b_2 | B_N->Y | default | cell_rise | -3.89% 10.02 ps at 1.8852 ns, 23.9 fF | -1.68% 3.46 ps at 1.8852 ns, 3.9205 fF |
| sg13g2_nor2b_2 | B_N->Y | default | rise_transition | +4.35% 3.69 ps at 0.6408 ns, 23.9 fF | +1.11% 1.27 ps at 1.263 ns, 32.347 fF |
| sg13g2_nor2b_2 | B_N->Y | default | cell_fall | -4.21% 9.91 ps at 1.8852 ns, 23.9 fF | -1.93% 4.74 ps at 1.8852 ns, 32.347 fF |
| sg13g2_nor2b_2 | B_N->Y | default | fall_transition | -5.39% 4.20 ps at 1.8852 ns, 23.9 fF | -1.81% 0.74 ps at 0.9519 ns, 3.9205 fF |
| sg13g2_nor3_2 | A->Y | default | cell_rise | -8.93% 26.21 ps at 1.8852 ns, 23.9 fF | -0.74% 3.67 ps at 2.1435 ns, 62.4 fF |
| sg13g2_nor3_2 | A->Y | default | rise_transition | +5.59% 1.69 ps at 0.0576 ns, 1 fF | +0.71% 0.32 ps at 0.053189 ns, 4.7283 fF |
| sg13g2_nor3_2 | A->Y | default | cell_fall | -10.20% 20.27 ps at 1.8852 ns, 23.9 fF | -1.29% 14.19 ps at 2.1435 ns, 480 fF |
| sg13g2_nor3_2 | A->Y | default | fall_transition | -7.32% 13.87 ps at 0.9519 ns, 23.9 fF | +2.07% 0.55 ps at 0.030494 ns, 14.478 fF |
| sg13g2_nor3_2 | B->Y | default | cell_rise | -8.23% 30.27 ps at 1.8852 ns, 23.9 fF | -0.90% 0.59 ps at 0.080295 ns, 4.7283 fF |
| sg13g2_nor3_2 | B->Y | default | rise_transition | +6.10% 1.97 ps at 0.0576 ns, 1 fF | -1.36% 0.81 ps at 0.1353 ns, 4.7283 fF |
| sg13g2_nor3_2 | B->Y | default | cell_fall | -15.08% 25.18 ps at 1.8852 ns, 23.9 fF | -1.73% 0.76 ps at 0.1353 ns, 4.7283 fF |
| sg13g2_nor3_2 | B->Y | default | fall_transition | -8.67% 15.95 ps at 0.9519 ns, 23.9 fF | +1.65% 1.39 ps at 0.1353 ns, 62.4 fF |
| sg13g2_nor3_2 | C->Y | default | cell_rise | -8.69% 18.76 ps at 0.4851 ns, 23.9 fF | -1.39% 2.29 ps at 0.2517 ns, 23.415 fF |
| sg13g2_nor3_2 | C->Y | default | rise_transition | -7.06% 13.48 ps at 0.4851 ns, 23.9 fF | +2.30% 0.89 ps at 0.030494 ns, 3.4228 fF |
| sg13g2_nor3_2 | C->Y | default | cell_fall | -27.01% 33.54 ps at 2.5074 ns, 23.9 fF | -2.16% 2.40 ps at 0.2517 ns, 37.869 fF |
| sg13g2_nor3_2 | C->Y | default | fall_transition | -9.94% 17.87 ps at 0.9519 ns, 23.9 fF | +1.77% 3.54 ps at 0.2517 ns, 172.8 fF |
| sg13g2_nor4_1 | A->Y | default | cell_rise | -5.50% 19.04 ps at 1.8852 ns, 12.2 fF | -0.99% 1.12 ps at 0.1353 ns, 1.5997 fF |
| sg13g2_nor4_1 | A->Y | default | rise_transition | -1.33% 2.06 ps at 0.9519 ns, 1 fF | +0.58% 0.40 ps at 0.1353 ns, 1 fF |
| sg13g2_nor4_1 | A->Y | default | cell_fall | -7.74% 16.74 ps at 1.8852 ns, 12.2 fF | -1.85% 1.34 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_nor4_1 | A->Y | default | fall_transition | +6.22% 2.79 ps at 0.0576 ns, 12.2 fF | +1.53% 1.41 ps at 0.1353 ns, 31.2 fF |
| sg13g2_nor4_1 | B->Y | default | cell_rise | -5.44% 22.61 ps at 1.8852 ns, 12.2 fF | -0.97% 1.11 ps at 0.1353 ns, 2.1994 fF |
| sg13g2_nor4_1 | B->Y | default | rise_transition | +1.74% 3.42 ps at 0.174 ns, 12.2 fF | +0.74% 0.54 ps at 0.1353 ns, 1 fF |
| sg13g2_nor4_1 | B->Y | default | cell_fall | -10.01% 19.18 ps at 1.8852 ns, 12.2 fF | -1.88% 1.34 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_nor4_1 | B->Y | default | fall_transition | +6.61% 2.82 ps at 0.0576 ns, 12.2 fF | +2.52% 0.56 ps at 0.030494 ns, 3.5184 fF |
| sg13g2_nor4_1 | C->Y | default | cell_rise | -5.36% 25.31 ps at 1.8852 ns, 12.2 fF | -0.83% 0.95 ps at 0.1353 ns, 3.2618 fF |
| sg13g2_nor4_1 | C->Y | default | rise_transition | +3.42% 2.24 ps at 0.0576 ns, 1 fF | -1.05% 1.07 ps at 0.2067 ns, 2.1994 fF |
| sg13g2_nor4_1 | C->Y | default | cell_fall | -13.74% 22.55 ps at 1.8852 ns, 12.2 fF | -1.49% 1.22 ps at 0.1353 ns, 13.209 fF |
| sg13g2_nor4_1 | C->Y | default | fall_transition | +6.80% 2.70 ps at 0.0576 ns, 12.2 fF | +1.61% 1.40 ps at 0.1353 ns, 31.2 fF |
| sg13g2_nor4_1 | D->Y | default | cell_rise | -5.89% 15.73 ps at 0.4851 ns, 12.2 fF | -1.00% 1.80 ps at 0.2517 ns, 8.9066 fF |
| sg13g2_nor4_1 | D->Y | default | rise_transition | -4.68% 11.54 ps at 0.4851 ns, 12.2 fF | -1.95% 2.48 ps at 0.2517 ns, 4.0496 fF |
| sg13g2_nor4_1 | D->Y | default | cell_fall | -23.17% 27.27 ps at 2.5074 ns, 12.2 fF | -2.19% 3.21 ps at 0.2517 ns, 31.2 fF |
| sg13g2_nor4_1 | D->Y | default | fall_transition | -7.23% 13.67 ps at 0.9519 ns, 12.2 fF | +1.75% 3.54 ps at 0.2517 ns, 86.4 fF |
| sg13g2_nor4_2 | A->Y | default | cell_rise | -7.07% 23.27 ps at 1.8852 ns, 23.9 fF | -0.57% 2.44 ps at 2.1435 ns, 37.869 fF |
| sg13g2_nor4_2 | A->Y | default | rise_transition | +2.09% 1.00 ps at 0.0576 ns, 1 fF | +0.67% 0.36 ps at 0.080295 ns, 1.8078 fF |
| sg13g2_nor4_2 | A->Y | default | cell_fall | -9.44% 19.11 ps at 1.8852 ns, 23.9 fF | -1.30% 14.28 ps at 2.1435 ns, 480 fF |
| sg13g2_nor4_2 | A->Y | default | fall_transition | +6.05% 2.54 ps at 0.0576 ns, 23.9 fF | +1.86% 0.54 ps at 0.030494 ns, 14.478 fF |
| sg13g2_nor4_2 | B->Y | default | cell_rise | -6.84% 27.19 ps at 1.8852 ns, 23.9 fF | -0.49% 0.49 ps at 0.11312 ns, 4.7283 fF |
| sg13g2_nor4_2 | B->Y | default | rise_transition | +3.78% 1.81 ps at 0.0576 ns, 1 fF | -0.85% 0.55 ps at 0.15182 ns, 1.8078 fF |
| sg13g2_nor4_2 | B->Y | default | cell_fall | -12.43% 22.05 ps at 1.8852 ns, 23.9 fF | -1.24% 5.03 ps at 0.77021 ns, 172.8 fF |
| sg13g2_nor4_2 | B->Y | default | fall_transition | -6.95% 21.76 ps at 1.8852 ns, 23.9 fF | +2.00% 0.55 ps at 0.030494 ns, 14.478 fF |
| sg13g2_nor4_2 | C->Y | default | cell_rise | -6.67% 30.31 ps at 1.8852 ns, 23.9 fF | -0.83% 0.57 ps at 0.080295 ns, 1 fF |
| sg13g2_nor4_2 | C->Y | default | rise_transition | +5.21% 2.55 ps at 0.0576 ns, 1 fF | -1.35% 1.62 ps at 0.2517 ns, 8.9524 fF |
| sg13g2_nor4_2 | C->Y | default | cell_fall | -17.53% 24.99 ps at 2.5074 ns, 23.9 fF | -2.13% 3.16 ps at 0.2517 ns, 62.4 fF |
| sg13g2_nor4_2 | C->Y | default | fall_transition | -8.07% 24.50 ps at 1.8852 ns, 23.9 fF | +1.74% 3.54 ps at 0.2517 ns, 172.8 fF |
| sg13g2_nor4_2 | D->Y | default | cell_rise | -7.31% 18.61 ps at 0.4851 ns, 23.9 fF | -0.80% 0.54 ps at 0.080295 ns, 4.23 fF |
| sg13g2_nor4_2 | D->Y | default | rise_transition | -5.70% 13.27 ps at 0.4851 ns, 23.9 fF | -2.48% 1.49 ps at 0.11312 ns, 1 fF |
| sg13g2_nor4_2 | D->Y | default | cell_fall | -32.65% 33.64 ps at 2.5074 ns, 23.9 fF | -1.76% 1.86 ps at 2.3099 ns, 23.415 fF |
| sg13g2_nor4_2 | D->Y | default | fall_transition | -9.26% 17.07 ps at 0.9519 ns, 23.9 fF | +2.39% 0.56 ps at 0.030494 ns, 15.982 fF |

### Cost

Points are arc-state points (both output edges, a coarse and a measured transient each). CPU seconds are GNU time's user plus system seconds of each ngspice deck, as the deck's cache entry recorded them when it ran (so a study read back from the cache states the cost of the runs behind it), summed; the study's decks and the final sweep's are counted apart. The check round alone runs (n1 - 1) n2 + n1 (n2 - 1) + (n1 - 1)(n2 - 1) midpoints on an n1 x n2 grid: 120 on 7 x 7, 2.45 times its 49 points.

| cell | arc-states | final grid points | study points | study / grid | study decks | study CPU s | CPU s a point | sweep CPU s |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| sg13g2_dlygate4sd1_1 | 1 | 72 | 295 | 4.10 | 9 | 70.1 | 0.237 | 16.5 |
| sg13g2_dlygate4sd2_1 | 1 | 56 | 208 | 3.71 | 6 | 54.1 | 0.260 | 13.9 |
| sg13g2_dlygate4sd3_1 | 1 | 56 | 208 | 3.71 | 6 | 55.7 | 0.268 | 15.4 |
| sg13g2_nand2b_1 | 2 | 215 | 968 | 4.50 | 26 | 162.9 | 0.168 | 35.8 |
| sg13g2_nand2b_2 | 2 | 252 | 1178 | 4.67 | 33 | 188.3 | 0.160 | 36.1 |
| sg13g2_nand3_1 | 3 | 449 | 2121 | 4.72 | 55 | 341.3 | 0.161 | 62.9 |
| sg13g2_nand3b_1 | 3 | 325 | 1470 | 4.52 | 39 | 338.8 | 0.230 | 64.5 |
| sg13g2_nand4_1 | 4 | 547 | 2569 | 4.70 | 68 | 591.0 | 0.230 | 120.4 |
| sg13g2_nor2_2 | 2 | 348 | 1673 | 4.81 | 45 | 160.2 | 0.096 | 29.2 |
| sg13g2_nor2b_1 | 2 | 289 | 1361 | 4.71 | 37 | 220.2 | 0.162 | 42.0 |
| sg13g2_nor2b_2 | 2 | 226 | 1034 | 4.58 | 28 | 179.4 | 0.173 | 37.7 |
| sg13g2_nor3_2 | 3 | 546 | 2670 | 4.89 | 71 | 461.5 | 0.173 | 88.7 |
| sg13g2_nor4_1 | 4 | 689 | 3337 | 4.84 | 85 | 785.6 | 0.235 | 176.8 |
| sg13g2_nor4_2 | 4 | 916 | 4561 | 4.98 | 116 | 1053.0 | 0.231 | 224.0 |
| all | | 4986 | 23653 | 4.74 | | 4662.1 | 0.197 | 964.0 |

This run ran 638 of the 638 decks (study and final sweep) and read the other 0 from the cache, where an earlier run of the same deck text left them with their CPU seconds.

### Second simulation

Every grid point was run twice: in the loop (its own deck and window) and in the final sweep (a chain deck). The two must agree within 0.25% at every grid point (an arc past it fails its check). Greatest differences:
- 0.000%, 0.000 ps: rise_delay of sg13g2_dlygate4sd1_1 A X state - at slew 0.0186 ns, load 1 fF
- 0.000%, 0.000 ps: rise_delay of sg13g2_dlygate4sd1_1 A X state - at slew 0.0186 ns, load 1 fF

### Left out

None: every arc's check round passed.
## Run: midpoints 2026-12-24 15:16 UTC

Cells: sg13g2_buf_16

Command: `alvos midpoints -corner typ_1p50V_25C -cells {sg13g2_buf_16} -jobs 2 -rounds 6 -ratio 1.2 -from sg13g2_buf_8`, run in 1 min 53 s wall on this machine (decks found in the cache are not run again) with ngspice-45. Its lines in grids/typ_1p50V_25C.tsv name this run.

Limits: at most 6 insertion rounds; an interval whose ends lie within a ratio of 1.2 is not split.

Start: each arc starts from the final grid of sg13g2_buf_8's arc of the same pins in grids/typ_1p50V_25C.tsv, not from the kit's grid. Each of its index values keeps its place between the two kit values around it, on a log scale, carried onto the studied cell's kit grid (its loads scale by the ratio of the two kit load grids interval by interval). The loop and the check round are unchanged from there.

### Arcs

| cell | arc | index_1 (ns) count, added | index_2 (pF) count, added | rounds | check |
|---|---|---|---|---:|---|
| sg13g2_buf_16 | A->X | 8: 0.042388 | 10: 0.0193494, 0.0851142, 0.178513 | 0 | pass |

### Tables

Worst midpoint error of each table on the start grid (first round) and in the check round; the worst is the point furthest past the bar (the smaller of its two ratios to 5% and 2 ps). Errors are table minus ngspice.

| cell | arc | group | table | start grid | check round |
|---|---|---|---|---|---|
| sg13g2_buf_16 | A->X | default | cell_rise | -2.24% 1.29 ps at 0.069494 ns, 52.232 fF | -2.24% 1.29 ps at 0.069494 ns, 52.232 fF |
| sg13g2_buf_16 | A->X | default | rise_transition | -1.30% 0.56 ps at 0.9519 ns, 52.232 fF | -1.30% 0.56 ps at 0.9519 ns, 52.232 fF |
| sg13g2_buf_16 | A->X | default | cell_fall | -2.19% 1.37 ps at 0.069494 ns, 52.232 fF | -2.19% 1.37 ps at 0.069494 ns, 52.232 fF |
| sg13g2_buf_16 | A->X | default | fall_transition | -1.29% 0.54 ps at 0.9519 ns, 52.232 fF | -1.29% 0.54 ps at 0.9519 ns, 52.232 fF |

### Cost

Points are arc-state points (both output edges, a coarse and a measured transient each). CPU seconds are GNU time's user plus system seconds of each ngspice deck, as the deck's cache entry recorded them when it ran (so a study read back from the cache states the cost of the runs behind it), summed; the study's decks and the final sweep's are counted apart. The check round alone runs (n1 - 1) n2 + n1 (n2 - 1) + (n1 - 1)(n2 - 1) midpoints on an n1 x n2 grid: 120 on 7 x 7, 2.45 times its 49 points.

| cell | arc-states | final grid points | study points | study / grid | study decks | study CPU s | CPU s a point | sweep CPU s |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| sg13g2_buf_16 | 1 | 80 | 285 | 3.56 | 7 | 30.9 | 0.108 | 8.8 |
| all | | 80 | 285 | 3.56 | | 30.9 | 0.108 | 8.8 |

This run ran 7 of the 8 decks (study and final sweep) and read the other 1 from the cache, where an earlier run of the same deck text left them with their CPU seconds.

### Second simulation

Every grid point was run twice: in the loop (its own deck and window) and in the final sweep (a chain deck). The two must agree within 0.25% at every grid point (an arc past it fails its check). Greatest differences:
- 0.000%, 0.000 ps: rise_delay of sg13g2_buf_16 A X state - at slew 0.0186 ns, load 1 fF
- 0.000%, 0.000 ps: rise_delay of sg13g2_buf_16 A X state - at slew 0.0186 ns, load 1 fF

### Left out

None: every arc's check round passed.
## Run: midpoints 2026-12-24 15:13 UTC

Cells: sg13g2_buf_2 sg13g2_buf_4

Command: `alvos midpoints -corner typ_1p50V_25C -cells {sg13g2_buf_2 sg13g2_buf_4} -jobs 2 -rounds 6 -ratio 1.2 -from sg13g2_buf_1`, run in 3 min 52 s wall on this machine (decks found in the cache are not run again) with ngspice-45. Its lines in grids/typ_1p50V_25C.tsv name this run.

Limits: at most 6 insertion rounds; an interval whose ends lie within a ratio of 1.2 is not split.

Start: each arc starts from the final grid of sg13g2_buf_1's arc of the same pins in grids/typ_1p50V_25C.tsv, not from the kit's grid. Each of its index values keeps its place between the two kit values around it, on a log scale, carried onto the studied cell's kit grid (its loads scale by the ratio of the two kit load grids interval by interval). The loop and the check round are unchanged from there.

### Arcs

| cell | arc | index_1 (ns) count, added | index_2 (pF) count, added | rounds | check |
|---|---|---|---|---:|---|
| sg13g2_buf_2 | A->X | 8: 0.042388 | 9: 0.00684105, 0.0178931 | 0 | pass |
| sg13g2_buf_4 | A->X | 9: 0.042388, 1.7796 | 10: 0.00967471, 0.0300924, 0.0530721 | 1 | pass |

### Tables

Worst midpoint error of each table on the start grid (first round) and in the check round; the worst is the point furthest past the bar (the smaller of its two ratios to 5% and 2 ps). Errors are table minus ngspice.

| cell | arc | group | table | start grid | check round |
|---|---|---|---|---|---|
| sg13g2_buf_2 | A->X | default | cell_rise | -2.35% 1.33 ps at 0.069494 ns, 3.9205 fF | -2.35% 1.33 ps at 0.069494 ns, 3.9205 fF |
| sg13g2_buf_2 | A->X | default | rise_transition | +1.67% 1.02 ps at 0.4851 ns, 32.347 fF | +1.67% 1.02 ps at 0.4851 ns, 32.347 fF |
| sg13g2_buf_2 | A->X | default | cell_fall | -2.30% 1.39 ps at 0.069494 ns, 3.9205 fF | -2.30% 1.39 ps at 0.069494 ns, 3.9205 fF |
| sg13g2_buf_2 | A->X | default | fall_transition | -1.28% 0.61 ps at 0.9519 ns, 12.367 fF | -1.28% 0.61 ps at 0.9519 ns, 12.367 fF |
| sg13g2_buf_4 | A->X | default | cell_rise | -1.88% 4.54 ps at 0.9519 ns, 61.846 fF | -1.61% 1.05 ps at 0.069494 ns, 5.3374 fF |
| sg13g2_buf_4 | A->X | default | rise_transition | +1.87% 1.09 ps at 0.3294 ns, 61.846 fF | -1.37% 0.55 ps at 0.4851 ns, 19.884 fF |
| sg13g2_buf_4 | A->X | default | cell_fall | -2.85% 5.79 ps at 1.8852 ns, 61.846 fF | -2.25% 1.32 ps at 0.069494 ns, 5.3374 fF |
| sg13g2_buf_4 | A->X | default | fall_transition | -1.52% 1.30 ps at 1.8852 ns, 61.846 fF | -1.36% 0.65 ps at 0.9519 ns, 19.884 fF |

### Cost

Points are arc-state points (both output edges, a coarse and a measured transient each). CPU seconds are GNU time's user plus system seconds of each ngspice deck, as the deck's cache entry recorded them when it ran (so a study read back from the cache states the cost of the runs behind it), summed; the study's decks and the final sweep's are counted apart. The check round alone runs (n1 - 1) n2 + n1 (n2 - 1) + (n1 - 1)(n2 - 1) midpoints on an n1 x n2 grid: 120 on 7 x 7, 2.45 times its 49 points.

| cell | arc-states | final grid points | study points | study / grid | study decks | study CPU s | CPU s a point | sweep CPU s |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| sg13g2_buf_2 | 1 | 72 | 255 | 3.54 | 6 | 28.4 | 0.111 | 8.5 |
| sg13g2_buf_4 | 1 | 90 | 354 | 3.93 | 10 | 39.5 | 0.112 | 10.5 |
| all | | 162 | 609 | 3.76 | | 67.9 | 0.112 | 19.0 |

This run ran 17 of the 18 decks (study and final sweep) and read the other 1 from the cache, where an earlier run of the same deck text left them with their CPU seconds.

### Second simulation

Every grid point was run twice: in the loop (its own deck and window) and in the final sweep (a chain deck). The two must agree within 0.25% at every grid point (an arc past it fails its check). Greatest differences:
- 0.000%, 0.000 ps: rise_delay of sg13g2_buf_2 A X state - at slew 0.0186 ns, load 1 fF
- 0.000%, 0.000 ps: rise_delay of sg13g2_buf_2 A X state - at slew 0.0186 ns, load 1 fF

### Left out

None: every arc's check round passed.
## Run: midpoints 2026-12-24 15:02 UTC

Cells: sg13g2_inv_2 sg13g2_inv_4 sg13g2_inv_8 sg13g2_inv_16

Command: `alvos midpoints -corner typ_1p50V_25C -cells {sg13g2_inv_2 sg13g2_inv_4 sg13g2_inv_8 sg13g2_inv_16} -jobs 2 -rounds 6 -ratio 1.2 -from sg13g2_inv_1`, run in 10 min 44 s wall on this machine (decks found in the cache are not run again) with ngspice-45. Its lines in grids/typ_1p50V_25C.tsv name this run.

Limits: at most 6 insertion rounds; an interval whose ends lie within a ratio of 1.2 is not split.

Start: each arc starts from the final grid of sg13g2_inv_1's arc of the same pins in grids/typ_1p50V_25C.tsv, not from the kit's grid. Each of its index values keeps its place between the two kit values around it, on a log scale, carried onto the studied cell's kit grid (its loads scale by the ratio of the two kit load grids interval by interval). The loop and the check round are unchanged from there.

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
| sg13g2_inv_2 | A->Y | default | cell_rise | -2.54% 0.54 ps at 0.030494 ns, 5.5355 fF | -2.54% 0.54 ps at 0.030494 ns, 5.5355 fF |
| sg13g2_inv_2 | A->Y | default | rise_transition | +1.70% 0.65 ps at 0.030494 ns, 23.415 fF | +1.70% 0.65 ps at 0.030494 ns, 23.415 fF |
| sg13g2_inv_2 | A->Y | default | cell_fall | -2.27% 0.53 ps at 0.030494 ns, 8.9524 fF | -2.27% 0.53 ps at 0.030494 ns, 8.9524 fF |
| sg13g2_inv_2 | A->Y | default | fall_transition | +2.25% 0.63 ps at 0.030494 ns, 23.415 fF | +2.25% 0.63 ps at 0.030494 ns, 23.415 fF |
| sg13g2_inv_4 | A->Y | default | cell_rise | -2.58% 0.58 ps at 0.030494 ns, 13.369 fF | -2.58% 0.58 ps at 0.030494 ns, 13.369 fF |
| sg13g2_inv_4 | A->Y | default | rise_transition | +2.03% 0.70 ps at 0.030494 ns, 41.582 fF | +2.03% 0.70 ps at 0.030494 ns, 41.582 fF |
| sg13g2_inv_4 | A->Y | default | cell_fall | -1.42% 3.48 ps at 2.1435 ns, 73.336 fF | -1.42% 3.48 ps at 2.1435 ns, 73.336 fF |
| sg13g2_inv_4 | A->Y | default | fall_transition | +2.59% 0.66 ps at 0.030494 ns, 41.582 fF | +2.59% 0.66 ps at 0.030494 ns, 41.582 fF |
| sg13g2_inv_8 | A->Y | default | cell_rise | -1.64% 0.84 ps at 0.080295 ns, 73.972 fF | -1.64% 0.84 ps at 0.080295 ns, 73.972 fF |
| sg13g2_inv_8 | A->Y | default | rise_transition | +2.33% 0.72 ps at 0.030494 ns, 73.972 fF | +2.33% 0.72 ps at 0.030494 ns, 73.972 fF |
| sg13g2_inv_8 | A->Y | default | cell_fall | -1.73% 4.16 ps at 2.1435 ns, 142.27 fF | -1.73% 4.16 ps at 2.1435 ns, 142.27 fF |
| sg13g2_inv_8 | A->Y | default | fall_transition | +2.98% 0.69 ps at 0.030494 ns, 73.972 fF | +2.98% 0.69 ps at 0.030494 ns, 73.972 fF |
| sg13g2_inv_16 | A->Y | default | cell_rise | -1.89% 0.92 ps at 0.080295 ns, 131.81 fF | -1.89% 0.92 ps at 0.080295 ns, 131.81 fF |
| sg13g2_inv_16 | A->Y | default | rise_transition | +2.69% 0.76 ps at 0.030494 ns, 131.81 fF | +2.69% 0.76 ps at 0.030494 ns, 131.81 fF |
| sg13g2_inv_16 | A->Y | default | cell_fall | -2.09% 4.92 ps at 2.1435 ns, 276.46 fF | -2.09% 4.92 ps at 2.1435 ns, 276.46 fF |
| sg13g2_inv_16 | A->Y | default | fall_transition | +3.38% 0.72 ps at 0.030494 ns, 131.81 fF | +3.38% 0.72 ps at 0.030494 ns, 131.81 fF |

### Cost

Points are arc-state points (both output edges, a coarse and a measured transient each). CPU seconds are GNU time's user plus system seconds of each ngspice deck, as the deck's cache entry recorded them when it ran (so a study read back from the cache states the cost of the runs behind it), summed; the study's decks and the final sweep's are counted apart. The check round alone runs (n1 - 1) n2 + n1 (n2 - 1) + (n1 - 1)(n2 - 1) midpoints on an n1 x n2 grid: 120 on 7 x 7, 2.45 times its 49 points.

| cell | arc-states | final grid points | study points | study / grid | study decks | study CPU s | CPU s a point | sweep CPU s |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| sg13g2_inv_2 | 1 | 182 | 675 | 3.71 | 14 | 39.6 | 0.059 | 10.9 |
| sg13g2_inv_4 | 1 | 182 | 675 | 3.71 | 14 | 42.8 | 0.063 | 13.3 |
| sg13g2_inv_8 | 1 | 182 | 675 | 3.71 | 14 | 43.3 | 0.064 | 12.5 |
| sg13g2_inv_16 | 1 | 182 | 675 | 3.71 | 14 | 41.4 | 0.061 | 12.3 |
| all | | 728 | 2700 | 3.71 | | 167.0 | 0.062 | 49.1 |

This run ran 56 of the 60 decks (study and final sweep) and read the other 4 from the cache, where an earlier run of the same deck text left them with their CPU seconds.

### Second simulation

Every grid point was run twice: in the loop (its own deck and window) and in the final sweep (a chain deck). The two must agree within 0.25% at every grid point (an arc past it fails its check). Greatest differences:
- 0.000%, 0.000 ps: rise_delay of sg13g2_inv_2 A Y state - at slew 0.0186 ns, load 1 fF
- 0.000%, 0.000 ps: rise_delay of sg13g2_inv_2 A Y state - at slew 0.0186 ns, load 1 fF

### Left out

None: every arc's check round passed.
## Run: midpoints 2026-12-23 07:12 UTC

Cells: sg13g2_nor2_1 sg13g2_a21oi_1 sg13g2_nor3_1 sg13g2_mux2_1 sg13g2_buf_8

Command: `alvos midpoints -corner typ_1p50V_25C -cells {sg13g2_nor2_1 sg13g2_a21oi_1 sg13g2_nor3_1 sg13g2_mux2_1 sg13g2_buf_8} -jobs 3 -rounds 6 -ratio 1.2`, run in 20 min 16 s wall on this machine (decks found in the cache are not run again) with ngspice-45. Its lines in grids/typ_1p50V_25C.tsv name this run.

Limits: at most 6 insertion rounds; an interval whose ends lie within a ratio of 1.2 is not split.

### Arcs

| cell | arc | index_1 (ns) count, added | index_2 (pF) count, added | rounds | check |
|---|---|---|---|---:|---|
| sg13g2_nor2_1 | A->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 11: 0.0021994, 0.00483736, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_nor2_1 | B->Y | 16: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.4992, 1.7796, 2.1124 | 13: 0.0021994, 0.00326179, 0.00483736, 0.00717398, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_a21oi_1 | A1->Y | 10: 0.042388, 0.89963, 1.7796 | 10: 0.0021994, 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_a21oi_1 | A2->Y | 9: 0.042388, 1.7796 | 10: 0.00483736, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_a21oi_1 | B1->Y | 16: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.4992, 1.7796, 2.1124 | 13: 0.0021994, 0.00326179, 0.00483736, 0.00717398, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_nor3_1 | A->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 13: 0.0021994, 0.00483736, 0.0106393, 0.0157784, 0.0836564, 0.139427 | 3 | pass |
| sg13g2_nor3_1 | B->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 13: 0.0021994, 0.00326179, 0.00483736, 0.00717398, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_nor3_1 | C->Y | 15: 0.028079, 0.042388, 0.06399, 0.12965, 0.45943, 0.89963, 1.7796, 2.1124 | 15: 0.0021994, 0.00326179, 0.00397221, 0.00483736, 0.00589093, 0.00717398, 0.0106393, 0.0157784 | 4 | pass |
| sg13g2_mux2_1 | A0->X | 7:  | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_mux2_1 | A1->X | 7:  | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_mux2_1 | S->X | 10: 0.042388, 0.89963, 1.7796 | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_buf_8 | A->X | 8: 0.042388 | 10: 0.0136821, 0.0506092, 0.0973347 | 3 | pass |

### Tables

Worst midpoint error of each table on the kit's grid (first round) and in the check round; the worst is the point furthest past the bar (the smaller of its two ratios to 5% and 2 ps). Errors are table minus ngspice.

| cell | arc | group | table | kit grid | check round |
|---|---|---|---|---|---|
| sg13g2_nor2_1 | A->Y | default | cell_rise | -9.20% 24.86 ps at 1.8852 ns, 12.2 fF | -1.24% 2.91 ps at 2.1435 ns, 7.7383 fF |
| sg13g2_nor2_1 | A->Y | default | rise_transition | -4.71% 13.26 ps at 1.8852 ns, 12.2 fF | +3.01% 0.64 ps at 0.030494 ns, 1 fF |
| sg13g2_nor2_1 | A->Y | default | cell_fall | -10.00% 20.13 ps at 1.8852 ns, 12.2 fF | -2.01% 1.28 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_nor2_1 | A->Y | default | fall_transition | -7.53% 13.57 ps at 0.9519 ns, 12.2 fF | +1.60% 1.36 ps at 0.1353 ns, 31.2 fF |
| sg13g2_nor2_1 | B->Y | default | cell_rise | -9.24% 12.75 ps at 0.2517 ns, 12.2 fF | -1.08% 7.62 ps at 1.0813 ns, 86.4 fF |
| sg13g2_nor2_1 | B->Y | default | rise_transition | -7.49% 11.91 ps at 0.4851 ns, 12.2 fF | +2.36% 0.81 ps at 0.030494 ns, 3.2618 fF |
| sg13g2_nor2_1 | B->Y | default | cell_fall | -17.20% 27.64 ps at 1.8852 ns, 12.2 fF | -1.42% 0.62 ps at 1.0813 ns, 1.5997 fF |
| sg13g2_nor2_1 | B->Y | default | fall_transition | -8.60% 9.82 ps at 0.4851 ns, 12.2 fF | +2.52% 0.62 ps at 0.030494 ns, 8.9066 fF |
| sg13g2_a21oi_1 | A1->Y | default | cell_rise | -10.69% 27.00 ps at 1.8852 ns, 12.2 fF | -1.94% 3.61 ps at 0.4851 ns, 17.02 fF |
| sg13g2_a21oi_1 | A1->Y | default | rise_transition | -4.67% 13.79 ps at 1.8852 ns, 12.2 fF | +1.83% 0.72 ps at 0.069494 ns, 3.5184 fF |
| sg13g2_a21oi_1 | A1->Y | default | cell_fall | -7.54% 9.51 ps at 0.2517 ns, 12.2 fF | -2.35% 4.44 ps at 0.4851 ns, 17.02 fF |
| sg13g2_a21oi_1 | A1->Y | default | fall_transition | -6.93% 21.82 ps at 1.8852 ns, 12.2 fF | +2.44% 1.20 ps at 0.069494 ns, 7.7383 fF |
| sg13g2_a21oi_1 | A2->Y | default | cell_rise | -7.49% 21.30 ps at 1.8852 ns, 12.2 fF | -1.97% 2.72 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_a21oi_1 | A2->Y | default | rise_transition | -5.04% 14.87 ps at 1.8852 ns, 12.2 fF | +1.76% 0.75 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_a21oi_1 | A2->Y | default | cell_fall | -8.10% 20.24 ps at 1.8852 ns, 12.2 fF | -2.23% 2.74 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_a21oi_1 | A2->Y | default | fall_transition | -6.02% 16.94 ps at 1.8852 ns, 12.2 fF | -1.75% 2.37 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_a21oi_1 | B1->Y | default | cell_rise | -7.27% 10.75 ps at 0.2517 ns, 12.2 fF | -1.05% 7.50 ps at 1.0813 ns, 86.4 fF |
| sg13g2_a21oi_1 | B1->Y | default | rise_transition | -6.86% 11.35 ps at 0.4851 ns, 12.2 fF | +2.51% 0.80 ps at 0.030494 ns, 1.5997 fF |
| sg13g2_a21oi_1 | B1->Y | default | cell_fall | -13.61% 23.89 ps at 1.8852 ns, 12.2 fF | -2.29% 0.53 ps at 0.030494 ns, 2.7306 fF |
| sg13g2_a21oi_1 | B1->Y | default | fall_transition | +6.93% 2.70 ps at 0.0576 ns, 12.2 fF | +2.08% 0.60 ps at 0.030494 ns, 8.9066 fF |
| sg13g2_a21oi_1 | B1->Y | A1=0,A2=0 | cell_rise | -9.96% 11.92 ps at 0.2517 ns, 12.2 fF | -2.52% 0.62 ps at 0.030494 ns, 1 fF |
| sg13g2_a21oi_1 | B1->Y | A1=0,A2=0 | rise_transition | -7.94% 11.23 ps at 0.4851 ns, 12.2 fF | +1.96% 0.72 ps at 0.030494 ns, 6.0057 fF |
| sg13g2_a21oi_1 | B1->Y | A1=0,A2=0 | cell_fall | -14.76% 25.91 ps at 1.8852 ns, 12.2 fF | -2.32% 0.52 ps at 0.030494 ns, 2.7306 fF |
| sg13g2_a21oi_1 | B1->Y | A1=0,A2=0 | fall_transition | -8.60% 6.53 ps at 0.2517 ns, 12.2 fF | +2.52% 0.62 ps at 0.030494 ns, 8.9066 fF |
| sg13g2_a21oi_1 | B1->Y | A1=0,A2=1 | cell_rise | -9.23% 12.71 ps at 0.2517 ns, 12.2 fF | -1.08% 7.61 ps at 1.0813 ns, 86.4 fF |
| sg13g2_a21oi_1 | B1->Y | A1=0,A2=1 | rise_transition | -7.47% 11.88 ps at 0.4851 ns, 12.2 fF | +2.04% 0.79 ps at 0.030494 ns, 4.0496 fF |
| sg13g2_a21oi_1 | B1->Y | A1=0,A2=1 | cell_fall | -17.19% 27.63 ps at 1.8852 ns, 12.2 fF | -1.41% 0.62 ps at 1.0813 ns, 1.5997 fF |
| sg13g2_a21oi_1 | B1->Y | A1=0,A2=1 | fall_transition | -8.62% 9.83 ps at 0.4851 ns, 12.2 fF | +2.51% 0.61 ps at 0.030494 ns, 8.9066 fF |
| sg13g2_a21oi_1 | B1->Y | A1=1,A2=0 | cell_rise | -7.27% 10.75 ps at 0.2517 ns, 12.2 fF | -1.05% 7.50 ps at 1.0813 ns, 86.4 fF |
| sg13g2_a21oi_1 | B1->Y | A1=1,A2=0 | rise_transition | -6.86% 11.35 ps at 0.4851 ns, 12.2 fF | +2.51% 0.80 ps at 0.030494 ns, 1.5997 fF |
| sg13g2_a21oi_1 | B1->Y | A1=1,A2=0 | cell_fall | -12.81% 22.01 ps at 1.8852 ns, 12.2 fF | -2.29% 0.53 ps at 0.030494 ns, 2.7306 fF |
| sg13g2_a21oi_1 | B1->Y | A1=1,A2=0 | fall_transition | +6.93% 2.70 ps at 0.0576 ns, 12.2 fF | +2.08% 0.60 ps at 0.030494 ns, 8.9066 fF |
| sg13g2_nor3_1 | A->Y | default | cell_rise | -6.93% 21.66 ps at 1.8852 ns, 12.2 fF | -0.95% 2.64 ps at 2.1435 ns, 7.7383 fF |
| sg13g2_nor3_1 | A->Y | default | rise_transition | +4.31% 1.78 ps at 0.0576 ns, 1 fF | -0.98% 0.54 ps at 0.1353 ns, 1.5997 fF |
| sg13g2_nor3_1 | A->Y | default | cell_fall | -8.74% 17.39 ps at 1.8852 ns, 12.2 fF | -1.92% 1.29 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_nor3_1 | A->Y | default | fall_transition | +6.48% 2.61 ps at 0.0576 ns, 12.2 fF | +1.58% 1.36 ps at 0.1353 ns, 31.2 fF |
| sg13g2_nor3_1 | B->Y | default | cell_rise | -6.46% 25.08 ps at 1.8852 ns, 12.2 fF | -0.80% 0.55 ps at 0.080295 ns, 1.5997 fF |
| sg13g2_nor3_1 | B->Y | default | rise_transition | +5.79% 2.46 ps at 0.0576 ns, 1 fF | -1.81% 1.10 ps at 0.1353 ns, 1.5997 fF |
| sg13g2_nor3_1 | B->Y | default | cell_fall | -12.76% 21.34 ps at 1.8852 ns, 12.2 fF | -1.64% 0.79 ps at 2.1435 ns, 1.5997 fF |
| sg13g2_nor3_1 | B->Y | default | fall_transition | -6.84% 12.77 ps at 0.9519 ns, 12.2 fF | +1.62% 1.36 ps at 0.1353 ns, 31.2 fF |
| sg13g2_nor3_1 | C->Y | default | cell_rise | -6.90% 15.65 ps at 0.4851 ns, 12.2 fF | -1.15% 2.08 ps at 0.2517 ns, 13.209 fF |
| sg13g2_nor3_1 | C->Y | default | rise_transition | -5.71% 11.42 ps at 0.4851 ns, 12.2 fF | -1.56% 1.96 ps at 0.2517 ns, 7.174 fF |
| sg13g2_nor3_1 | C->Y | default | cell_fall | -22.02% 26.96 ps at 2.5074 ns, 12.2 fF | -2.20% 3.13 ps at 0.2517 ns, 31.2 fF |
| sg13g2_nor3_1 | C->Y | default | fall_transition | -7.81% 14.25 ps at 0.9519 ns, 12.2 fF | +1.79% 3.47 ps at 0.2517 ns, 86.4 fF |
| sg13g2_mux2_1 | A0->X | default | cell_rise | -5.52% 12.57 ps at 1.8852 ns, 12.2 fF | -2.33% 4.43 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_mux2_1 | A0->X | default | rise_transition | -5.24% 4.58 ps at 1.8852 ns, 12.2 fF | +5.67% 0.92 ps at 0.0576 ns, 1 fF |
| sg13g2_mux2_1 | A0->X | default | cell_fall | -3.57% 3.44 ps at 0.0186 ns, 12.2 fF | -1.44% 3.25 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_mux2_1 | A0->X | default | fall_transition | -3.67% 3.09 ps at 1.8852 ns, 12.2 fF | -1.84% 0.92 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_mux2_1 | A1->X | default | cell_rise | -5.53% 12.57 ps at 1.8852 ns, 12.2 fF | -2.33% 4.43 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_mux2_1 | A1->X | default | rise_transition | -5.24% 4.59 ps at 1.8852 ns, 12.2 fF | +5.62% 0.91 ps at 0.0576 ns, 1 fF |
| sg13g2_mux2_1 | A1->X | default | cell_fall | -3.63% 3.50 ps at 0.0186 ns, 12.2 fF | -1.45% 3.26 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_mux2_1 | A1->X | default | fall_transition | -3.67% 3.09 ps at 1.8852 ns, 12.2 fF | -1.85% 0.93 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_mux2_1 | S->X | default | cell_rise | -3.44% 3.97 ps at 0.0576 ns, 12.2 fF | -1.26% 1.23 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_mux2_1 | S->X | default | rise_transition | -4.93% 3.70 ps at 1.8852 ns, 12.2 fF | -1.83% 0.53 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_mux2_1 | S->X | default | cell_fall | -4.20% 5.51 ps at 0.0576 ns, 12.2 fF | -1.11% 1.26 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_mux2_1 | S->X | default | fall_transition | -4.83% 3.32 ps at 1.8852 ns, 12.2 fF | -1.26% 0.64 ps at 2.1435 ns, 2.9187 fF |
| sg13g2_mux2_1 | S->X | A0=0,A1=1 | cell_rise | -5.05% 11.24 ps at 1.8852 ns, 12.2 fF | -1.68% 2.14 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_mux2_1 | S->X | A0=0,A1=1 | rise_transition | -4.93% 3.70 ps at 1.8852 ns, 12.2 fF | -1.83% 0.53 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_mux2_1 | S->X | A0=0,A1=1 | cell_fall | -3.68% 8.35 ps at 0.9519 ns, 12.2 fF | -1.19% 1.84 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_mux2_1 | S->X | A0=0,A1=1 | fall_transition | -4.83% 3.32 ps at 1.8852 ns, 12.2 fF | -1.26% 0.64 ps at 2.1435 ns, 2.9187 fF |
| sg13g2_mux2_1 | S->X | A0=1,A1=0 | cell_rise | -3.44% 3.97 ps at 0.0576 ns, 12.2 fF | -1.26% 1.23 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_mux2_1 | S->X | A0=1,A1=0 | rise_transition | +2.04% 0.97 ps at 2.5074 ns, 12.2 fF | +0.58% 0.35 ps at 2.1435 ns, 17.02 fF |
| sg13g2_mux2_1 | S->X | A0=1,A1=0 | cell_fall | -4.20% 5.51 ps at 0.0576 ns, 12.2 fF | -1.11% 1.26 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_mux2_1 | S->X | A0=1,A1=0 | fall_transition | -1.94% 0.81 ps at 1.8852 ns, 12.2 fF | -1.37% 0.33 ps at 2.1435 ns, 2.9187 fF |
| sg13g2_buf_8 | A->X | default | cell_rise | -5.71% 10.00 ps at 0.9519 ns, 94.1 fF | -2.24% 1.17 ps at 0.069494 ns, 7.3411 fF |
| sg13g2_buf_8 | A->X | default | rise_transition | +4.94% 2.11 ps at 0.174 ns, 94.1 fF | -1.44% 0.65 ps at 0.9519 ns, 32.146 fF |
| sg13g2_buf_8 | A->X | default | cell_fall | -5.79% 4.40 ps at 0.0576 ns, 94.1 fF | -2.08% 1.19 ps at 0.069494 ns, 7.3411 fF |
| sg13g2_buf_8 | A->X | default | fall_transition | -3.48% 2.65 ps at 1.8852 ns, 94.1 fF | -1.35% 0.59 ps at 0.9519 ns, 32.146 fF |

### Cost

Points are arc-state points (both output edges, a coarse and a measured transient each). CPU seconds are GNU time's user plus system seconds of each ngspice deck, as the deck's cache entry recorded them when it ran (so a study read back from the cache states the cost of the runs behind it), summed; the study's decks and the final sweep's are counted apart. The check round alone runs (n1 - 1) n2 + n1 (n2 - 1) + (n1 - 1)(n2 - 1) midpoints on an n1 x n2 grid: 120 on 7 x 7, 2.45 times its 49 points.

| cell | arc-states | final grid points | study points | study / grid | study decks | study CPU s | CPU s a point | sweep CPU s |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| sg13g2_nor2_1 | 2 | 351 | 1691 | 4.82 | 46 | 293.5 | 0.174 | 56.9 |
| sg13g2_a21oi_1 | 5 | 814 | 3890 | 4.78 | 99 | 855.1 | 0.220 | 195.0 |
| sg13g2_nor3_1 | 3 | 563 | 2772 | 4.92 | 72 | 810.7 | 0.292 | 169.2 |
| sg13g2_mux2_1 | 6 | 432 | 1770 | 4.10 | 45 | 741.2 | 0.419 | 191.6 |
| sg13g2_buf_8 | 1 | 80 | 340 | 4.25 | 11 | 74.6 | 0.219 | 13.2 |
| all | | 2240 | 10463 | 4.67 | | 2775.1 | 0.265 | 625.9 |

This run ran 278 of the 278 decks (study and final sweep) and read the other 0 from the cache, where an earlier run of the same deck text left them with their CPU seconds.

### Second simulation

Every grid point was run twice: in the loop (its own deck and window) and in the final sweep (a chain deck). The two must agree within 0.25% at every grid point (an arc past it fails its check). Greatest differences:
- 0.000%, 0.000 ps: rise_delay of sg13g2_nor2_1 A Y state B=0 at slew 0.0186 ns, load 1 fF
- 0.000%, 0.000 ps: rise_delay of sg13g2_nor2_1 A Y state B=0 at slew 0.0186 ns, load 1 fF

### Left out

None: every arc's check round passed.
## Run: midpoints 2026-12-23 06:10 UTC

Cells: sg13g2_inv_1 sg13g2_buf_1 sg13g2_nand2_1 sg13g2_xnor2_1 sg13g2_nand2_2

Command: `alvos midpoints -corner typ_1p50V_25C -cells {sg13g2_inv_1 sg13g2_buf_1 sg13g2_nand2_1 sg13g2_xnor2_1 sg13g2_nand2_2} -jobs 3 -rounds 6 -ratio 1.2`, run in 10 min 02 s wall on this machine (decks found in the cache are not run again) with ngspice-45. Its lines in grids/typ_1p50V_25C.tsv name this run.

Limits: at most 6 insertion rounds; an interval whose ends lie within a ratio of 1.2 is not split.

### Arcs

| cell | arc | index_1 (ns) count, added | index_2 (pF) count, added | rounds | check |
|---|---|---|---|---:|---|
| sg13g2_inv_1 | A->Y | 14: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796 | 13: 0.0021994, 0.00326179, 0.00483736, 0.00717398, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_buf_1 | A->X | 8: 0.042388 | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_nand2_1 | A->Y | 14: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796 | 13: 0.0021994, 0.00326179, 0.00483736, 0.00717398, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_nand2_1 | B->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 11: 0.0021994, 0.00483736, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_xnor2_1 | A->Y | 8: 0.042388 | 11: 0.0021994, 0.00483736, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_xnor2_1 | B->Y | 10: 0.042388, 0.12965, 1.7796 | 12: 0.0021994, 0.00483736, 0.00717398, 0.0106393, 0.0157784 | 4 | pass |
| sg13g2_nand2_2 | A->Y | 12: 0.042388, 0.06399, 0.45943, 0.89963, 1.7796 | 15: 0.00161726, 0.00261554, 0.00423002, 0.00684105, 0.0110638, 0.01407, 0.0178931, 0.0289378 | 4 | pass |
| sg13g2_nand2_2 | B->Y | 14: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796 | 11: 0.00261554, 0.00684105, 0.0178931, 0.0289378 | 3 | pass |

### Tables

Worst midpoint error of each table on the kit's grid (first round) and in the check round; the worst is the point furthest past the bar (the smaller of its two ratios to 5% and 2 ps). Errors are table minus ngspice.

| cell | arc | group | table | kit grid | check round |
|---|---|---|---|---|---|
| sg13g2_inv_1 | A->Y | default | cell_rise | -12.28% 26.11 ps at 1.8852 ns, 12.2 fF | -2.48% 0.56 ps at 0.030494 ns, 2.7306 fF |
| sg13g2_inv_1 | A->Y | default | rise_transition | -10.13% 8.67 ps at 0.2517 ns, 12.2 fF | +2.10% 0.66 ps at 0.030494 ns, 8.9066 fF |
| sg13g2_inv_1 | A->Y | default | cell_fall | -13.64% 25.61 ps at 1.8852 ns, 12.2 fF | -1.27% 13.94 ps at 2.1435 ns, 240 fF |
| sg13g2_inv_1 | A->Y | default | fall_transition | -9.93% 7.34 ps at 0.2517 ns, 12.2 fF | +2.58% 0.60 ps at 0.030494 ns, 8.9066 fF |
| sg13g2_buf_1 | A->X | default | cell_rise | -4.99% 9.76 ps at 1.8852 ns, 12.2 fF | -2.03% 1.08 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_buf_1 | A->X | default | rise_transition | +5.00% 2.25 ps at 0.2517 ns, 12.2 fF | -1.48% 0.58 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_buf_1 | A->X | default | cell_fall | -5.01% 3.49 ps at 0.0576 ns, 12.2 fF | -2.25% 1.26 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_buf_1 | A->X | default | fall_transition | -3.34% 2.34 ps at 1.8852 ns, 12.2 fF | -1.39% 0.52 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_nand2_1 | A->Y | default | cell_rise | -13.40% 26.42 ps at 1.8852 ns, 12.2 fF | -2.63% 0.58 ps at 0.030494 ns, 1.5997 fF |
| sg13g2_nand2_1 | A->Y | default | rise_transition | -8.53% 7.58 ps at 0.2517 ns, 12.2 fF | +1.96% 0.66 ps at 0.030494 ns, 8.9066 fF |
| sg13g2_nand2_1 | A->Y | default | cell_fall | -9.72% 19.36 ps at 0.9519 ns, 12.2 fF | -2.06% 0.50 ps at 0.030494 ns, 1 fF |
| sg13g2_nand2_1 | A->Y | default | fall_transition | -7.71% 10.16 ps at 0.4851 ns, 12.2 fF | +2.67% 0.67 ps at 0.030494 ns, 4.0496 fF |
| sg13g2_nand2_1 | B->Y | default | cell_rise | -9.11% 20.91 ps at 1.8852 ns, 12.2 fF | -1.96% 1.35 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_nand2_1 | B->Y | default | rise_transition | -7.94% 7.26 ps at 0.2517 ns, 12.2 fF | +2.01% 0.68 ps at 0.030494 ns, 7.7383 fF |
| sg13g2_nand2_1 | B->Y | default | cell_fall | -10.39% 24.53 ps at 1.8852 ns, 12.2 fF | -1.48% 1.07 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_nand2_1 | B->Y | default | fall_transition | -6.00% 10.36 ps at 0.9519 ns, 12.2 fF | +2.39% 0.54 ps at 0.030494 ns, 3.5184 fF |
| sg13g2_xnor2_1 | A->Y | default | cell_rise | -6.01% 17.33 ps at 1.8852 ns, 12.2 fF | -1.94% 4.72 ps at 1.8852 ns, 7.7383 fF |
| sg13g2_xnor2_1 | A->Y | default | rise_transition | -5.17% 15.29 ps at 1.8852 ns, 12.2 fF | +1.41% 0.69 ps at 0.069494 ns, 3.5184 fF |
| sg13g2_xnor2_1 | A->Y | default | cell_fall | +4.36% 13.01 ps at 2.5074 ns, 12.2 fF | -2.03% 10.35 ps at 1.8852 ns, 51.9 fF |
| sg13g2_xnor2_1 | A->Y | default | fall_transition | -5.83% 16.43 ps at 1.8852 ns, 12.2 fF | +1.84% 0.70 ps at 0.069494 ns, 4.8374 fF |
| sg13g2_xnor2_1 | A->Y | B=0 | cell_rise | -7.12% 20.52 ps at 1.8852 ns, 12.2 fF | -1.94% 4.72 ps at 1.8852 ns, 7.7383 fF |
| sg13g2_xnor2_1 | A->Y | B=0 | rise_transition | -5.17% 15.29 ps at 1.8852 ns, 12.2 fF | +1.41% 0.69 ps at 0.069494 ns, 3.5184 fF |
| sg13g2_xnor2_1 | A->Y | B=0 | cell_fall | -8.27% 20.48 ps at 1.8852 ns, 12.2 fF | -2.24% 4.60 ps at 1.8852 ns, 7.7383 fF |
| sg13g2_xnor2_1 | A->Y | B=0 | fall_transition | -5.83% 16.43 ps at 1.8852 ns, 12.2 fF | +1.84% 0.70 ps at 0.069494 ns, 4.8374 fF |
| sg13g2_xnor2_1 | A->Y | B=1 | cell_rise | -4.77% 10.00 ps at 1.8852 ns, 12.2 fF | -1.83% 3.56 ps at 1.8852 ns, 7.7383 fF |
| sg13g2_xnor2_1 | A->Y | B=1 | rise_transition | -3.70% 2.98 ps at 1.8852 ns, 12.2 fF | -1.38% 0.95 ps at 1.8852 ns, 7.7383 fF |
| sg13g2_xnor2_1 | A->Y | B=1 | cell_fall | -3.34% 8.96 ps at 1.8852 ns, 12.2 fF | -1.38% 3.48 ps at 1.8852 ns, 7.7383 fF |
| sg13g2_xnor2_1 | A->Y | B=1 | fall_transition | +3.03% 1.83 ps at 0.3294 ns, 12.2 fF | -0.78% 0.38 ps at 1.8852 ns, 1 fF |
| sg13g2_xnor2_1 | B->Y | default | cell_rise | -6.47% 22.66 ps at 1.8852 ns, 12.2 fF | +1.99% 2.20 ps at 0.3294 ns, 3.5184 fF |
| sg13g2_xnor2_1 | B->Y | default | rise_transition | -6.65% 11.33 ps at 0.4851 ns, 12.2 fF | +2.47% 0.86 ps at 0.030494 ns, 1.5997 fF |
| sg13g2_xnor2_1 | B->Y | default | cell_fall | +5.69% 14.38 ps at 2.5074 ns, 12.2 fF | -2.12% 6.07 ps at 0.9519 ns, 31.2 fF |
| sg13g2_xnor2_1 | B->Y | default | fall_transition | -6.18% 17.17 ps at 1.8852 ns, 12.2 fF | +2.24% 1.28 ps at 0.11312 ns, 10.639 fF |
| sg13g2_xnor2_1 | B->Y | A=0 | cell_rise | -6.90% 10.40 ps at 0.2517 ns, 12.2 fF | -2.02% 1.01 ps at 0.069494 ns, 1 fF |
| sg13g2_xnor2_1 | B->Y | A=0 | rise_transition | -6.65% 11.33 ps at 0.4851 ns, 12.2 fF | +2.47% 0.86 ps at 0.030494 ns, 1.5997 fF |
| sg13g2_xnor2_1 | B->Y | A=0 | cell_fall | -13.36% 27.79 ps at 1.8852 ns, 12.2 fF | -2.39% 2.30 ps at 0.9519 ns, 3.5184 fF |
| sg13g2_xnor2_1 | B->Y | A=0 | fall_transition | -6.18% 17.17 ps at 1.8852 ns, 12.2 fF | +2.12% 0.77 ps at 0.069494 ns, 6.0057 fF |
| sg13g2_xnor2_1 | B->Y | A=1 | cell_rise | -4.30% 10.01 ps at 1.8852 ns, 12.2 fF | -1.41% 2.23 ps at 0.9519 ns, 3.5184 fF |
| sg13g2_xnor2_1 | B->Y | A=1 | rise_transition | +3.69% 1.83 ps at 0.2517 ns, 12.2 fF | -1.08% 0.49 ps at 0.9519 ns, 3.5184 fF |
| sg13g2_xnor2_1 | B->Y | A=1 | cell_fall | -3.88% 9.02 ps at 1.8852 ns, 12.2 fF | -1.39% 2.22 ps at 0.9519 ns, 3.5184 fF |
| sg13g2_xnor2_1 | B->Y | A=1 | fall_transition | +2.21% 1.44 ps at 0.4851 ns, 12.2 fF | -1.74% 0.40 ps at 0.069494 ns, 1 fF |
| sg13g2_nand2_2 | A->Y | default | cell_rise | -16.95% 31.25 ps at 1.8852 ns, 23.9 fF | -2.18% 3.42 ps at 0.2517 ns, 62.4 fF |
| sg13g2_nand2_2 | A->Y | default | rise_transition | -10.49% 9.07 ps at 0.2517 ns, 23.9 fF | +2.11% 0.62 ps at 0.030494 ns, 15.982 fF |
| sg13g2_nand2_2 | A->Y | default | cell_fall | -11.75% 13.27 ps at 0.2517 ns, 23.9 fF | -1.75% 2.49 ps at 0.2517 ns, 37.869 fF |
| sg13g2_nand2_2 | A->Y | default | fall_transition | -9.53% 12.34 ps at 0.4851 ns, 23.9 fF | +2.59% 0.65 ps at 0.030494 ns, 8.9524 fF |
| sg13g2_nand2_2 | B->Y | default | cell_rise | -11.43% 24.60 ps at 1.8852 ns, 23.9 fF | -1.80% 0.88 ps at 0.080295 ns, 12.367 fF |
| sg13g2_nand2_2 | B->Y | default | rise_transition | -9.84% 8.73 ps at 0.2517 ns, 23.9 fF | +2.65% 0.73 ps at 0.030494 ns, 12.367 fF |
| sg13g2_nand2_2 | B->Y | default | cell_fall | -12.39% 29.05 ps at 1.8852 ns, 23.9 fF | -1.86% 3.36 ps at 2.1435 ns, 12.367 fF |
| sg13g2_nand2_2 | B->Y | default | fall_transition | -7.33% 12.43 ps at 0.9519 ns, 23.9 fF | +1.59% 0.49 ps at 0.030494 ns, 12.367 fF |

### Cost

Points are arc-state points (both output edges, a coarse and a measured transient each). CPU seconds are GNU time's user plus system seconds of each ngspice deck, as the deck's cache entry recorded them when it ran (so a study read back from the cache states the cost of the runs behind it), summed; the study's decks and the final sweep's are counted apart. The check round alone runs (n1 - 1) n2 + n1 (n2 - 1) + (n1 - 1)(n2 - 1) midpoints on an n1 x n2 grid: 120 on 7 x 7, 2.45 times its 49 points.

| cell | arc-states | final grid points | study points | study / grid | study decks | study CPU s | CPU s a point | sweep CPU s |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| sg13g2_inv_1 | 1 | 182 | 871 | 4.79 | 24 | 69.1 | 0.079 | 14.3 |
| sg13g2_buf_1 | 1 | 72 | 295 | 4.10 | 9 | 47.3 | 0.160 | 11.4 |
| sg13g2_nand2_1 | 2 | 325 | 1550 | 4.77 | 41 | 208.4 | 0.134 | 48.1 |
| sg13g2_xnor2_1 | 4 | 416 | 1900 | 4.57 | 50 | 669.8 | 0.353 | 155.4 |
| sg13g2_nand2_2 | 2 | 334 | 1616 | 4.84 | 44 | 230.1 | 0.142 | 48.5 |
| all | | 1329 | 6232 | 4.69 | | 1224.7 | 0.197 | 277.6 |

This run ran 173 of the 173 decks (study and final sweep) and read the other 0 from the cache, where an earlier run of the same deck text left them with their CPU seconds.

### Second simulation

Every grid point was run twice: in the loop (its own deck and window) and in the final sweep (a chain deck). The two must agree within 0.25% at every grid point (an arc past it fails its check). Greatest differences:
- 0.000%, 0.000 ps: rise_delay of sg13g2_inv_1 A Y state - at slew 0.0186 ns, load 1 fF
- 0.000%, 0.000 ps: rise_delay of sg13g2_inv_1 A Y state - at slew 0.0186 ns, load 1 fF

### Left out

None: every arc's check round passed.
