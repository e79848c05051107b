# Grid study at fast_1p32V_m40C

Method: from the kit's grid of each arc, every interval midpoint of every table that write-lib writes (the default table, which holds the slowest side state point by point, and each `when` state's own) in slew, in load and in both is interpolated bilinearly and run directly in ngspice. The default table is judged against the greatest of the states' direct runs there. Where a midpoint misses half the arcs bar (5% and 2 ps, from signoff/alvos.limits.toml), the geometric mean of its interval's ends is inserted on the axis that shows it (both where only the centre misses), within each run's limits. Each round runs only points not run before. The check round judges the final grid as the sweep runs it (one chain deck a cell, the deck write-lib uses) against the loop's direct runs at every midpoint; an arc whose check misses is not written.

Each run below has its own section, the newest first. A later run of some of a run's cells takes their rows out of the earlier section.

## Run: midpoints 2026-12-25 01:20 UTC

Cells: sg13g2_mux4_1

Command: `alvos midpoints -corner fast_1p32V_m40C -cells {sg13g2_mux4_1} -jobs 2 -rounds 6 -ratio 1.2`, run in 246 min 26 s wall on this machine (decks found in the cache are not run again) with ngspice-45. Its lines in grids/fast_1p32V_m40C.tsv name this run.

Limits: at most 6 insertion rounds; an interval whose ends lie within a ratio of 1.2 is not split.

### Arcs

| cell | arc | index_1 (ns) count, added | index_2 (pF) count, added | rounds | check |
|---|---|---|---|---:|---|
| sg13g2_mux4_1 | A0->X | 8: 1.7796 | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_mux4_1 | A1->X | 8: 1.7796 | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_mux4_1 | A2->X | 8: 1.7796 | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_mux4_1 | A3->X | 8: 1.7796 | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_mux4_1 | S0->X | 7:  | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_mux4_1 | S1->X | 8: 0.042388 | 9: 0.00483736, 0.0106393 | 2 | pass |

### Tables

Worst midpoint error of each table on the kit's grid (first round) and in the check round; the worst is the point furthest past the bar (the smaller of its two ratios to 5% and 2 ps). Errors are table minus ngspice.

| cell | arc | group | table | kit grid | check round |
|---|---|---|---|---|---|
| sg13g2_mux4_1 | A0->X | default | cell_rise | -3.47% 13.58 ps at 1.8852 ns, 12.2 fF | -1.47% 3.96 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_mux4_1 | A0->X | default | rise_transition | -5.30% 4.03 ps at 1.8852 ns, 12.2 fF | -1.58% 0.61 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_mux4_1 | A0->X | default | cell_fall | -3.82% 13.48 ps at 1.8852 ns, 12.2 fF | -1.50% 3.81 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_mux4_1 | A0->X | default | fall_transition | -5.32% 3.94 ps at 1.8852 ns, 12.2 fF | -1.50% 0.61 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_mux4_1 | A1->X | default | cell_rise | -3.48% 13.60 ps at 1.8852 ns, 12.2 fF | -1.48% 3.98 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_mux4_1 | A1->X | default | rise_transition | -5.36% 4.08 ps at 1.8852 ns, 12.2 fF | -1.61% 0.62 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_mux4_1 | A1->X | default | cell_fall | -3.81% 13.46 ps at 1.8852 ns, 12.2 fF | -1.49% 3.79 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_mux4_1 | A1->X | default | fall_transition | -5.31% 3.94 ps at 1.8852 ns, 12.2 fF | -1.49% 0.60 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_mux4_1 | A2->X | default | cell_rise | -3.49% 13.65 ps at 1.8852 ns, 12.2 fF | -1.48% 3.98 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_mux4_1 | A2->X | default | rise_transition | -5.40% 4.11 ps at 1.8852 ns, 12.2 fF | -1.58% 0.62 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_mux4_1 | A2->X | default | cell_fall | -3.79% 13.40 ps at 1.8852 ns, 12.2 fF | -1.49% 3.79 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_mux4_1 | A2->X | default | fall_transition | -5.26% 3.89 ps at 1.8852 ns, 12.2 fF | -1.45% 0.58 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_mux4_1 | A3->X | default | cell_rise | -3.50% 13.67 ps at 1.8852 ns, 12.2 fF | -1.49% 4.00 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_mux4_1 | A3->X | default | rise_transition | -5.43% 4.14 ps at 1.8852 ns, 12.2 fF | -1.60% 0.62 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_mux4_1 | A3->X | default | cell_fall | -3.79% 13.39 ps at 1.8852 ns, 12.2 fF | -1.48% 3.78 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_mux4_1 | A3->X | default | fall_transition | -5.28% 3.90 ps at 1.8852 ns, 12.2 fF | -1.48% 0.60 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | default | cell_rise | -4.16% 15.43 ps at 1.8852 ns, 12.2 fF | -1.76% 6.81 ps at 1.8852 ns, 17.02 fF |
| sg13g2_mux4_1 | S0->X | default | rise_transition | -6.33% 5.69 ps at 1.8852 ns, 12.2 fF | -2.08% 1.35 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | default | cell_fall | -3.87% 6.50 ps at 0.0576 ns, 12.2 fF | -1.62% 2.34 ps at 0.0576 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | default | fall_transition | -5.66% 4.88 ps at 1.8852 ns, 12.2 fF | -1.92% 1.25 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=0,A1=0,A2=0,A3=1,S1=1 | cell_rise | -4.16% 15.40 ps at 1.8852 ns, 12.2 fF | -1.77% 6.84 ps at 1.8852 ns, 17.02 fF |
| sg13g2_mux4_1 | S0->X | A0=0,A1=0,A2=0,A3=1,S1=1 | rise_transition | -6.64% 5.92 ps at 1.8852 ns, 12.2 fF | -2.04% 1.29 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=0,A1=0,A2=0,A3=1,S1=1 | cell_fall | -4.27% 14.90 ps at 1.8852 ns, 12.2 fF | -1.78% 6.50 ps at 1.8852 ns, 17.02 fF |
| sg13g2_mux4_1 | S0->X | A0=0,A1=0,A2=0,A3=1,S1=1 | fall_transition | -5.82% 4.98 ps at 1.8852 ns, 12.2 fF | -1.92% 1.23 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=0,A1=0,A2=1,A3=0,S1=1 | cell_rise | -3.70% 5.70 ps at 0.0576 ns, 12.2 fF | -1.78% 2.31 ps at 0.0576 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=0,A1=0,A2=1,A3=0,S1=1 | rise_transition | -1.61% 0.76 ps at 0.174 ns, 12.2 fF | -1.15% 0.32 ps at 2.5074 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=0,A1=0,A2=1,A3=0,S1=1 | cell_fall | -3.96% 6.54 ps at 0.0576 ns, 12.2 fF | -1.69% 2.39 ps at 0.0576 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=0,A1=0,A2=1,A3=0,S1=1 | fall_transition | -3.54% 1.61 ps at 0.174 ns, 12.2 fF | -1.14% 0.29 ps at 0.174 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=0,A1=1,A2=0,A3=0,S1=0 | cell_rise | -4.15% 15.36 ps at 1.8852 ns, 12.2 fF | -1.77% 6.82 ps at 1.8852 ns, 17.02 fF |
| sg13g2_mux4_1 | S0->X | A0=0,A1=1,A2=0,A3=0,S1=0 | rise_transition | -6.57% 5.85 ps at 1.8852 ns, 12.2 fF | -2.11% 1.33 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=0,A1=1,A2=0,A3=0,S1=0 | cell_fall | -4.28% 14.95 ps at 1.8852 ns, 12.2 fF | -1.79% 6.52 ps at 1.8852 ns, 17.02 fF |
| sg13g2_mux4_1 | S0->X | A0=0,A1=1,A2=0,A3=0,S1=0 | fall_transition | -5.84% 5.00 ps at 1.8852 ns, 12.2 fF | -1.94% 1.24 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=0,A1=1,A2=0,A3=1,S1=0 | cell_rise | -4.16% 15.43 ps at 1.8852 ns, 12.2 fF | -1.76% 6.81 ps at 1.8852 ns, 17.02 fF |
| sg13g2_mux4_1 | S0->X | A0=0,A1=1,A2=0,A3=1,S1=0 | rise_transition | -6.31% 5.66 ps at 1.8852 ns, 12.2 fF | -2.08% 1.34 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=0,A1=1,A2=0,A3=1,S1=0 | cell_fall | -4.29% 15.01 ps at 1.8852 ns, 12.2 fF | -1.79% 6.54 ps at 1.8852 ns, 17.02 fF |
| sg13g2_mux4_1 | S0->X | A0=0,A1=1,A2=0,A3=1,S1=0 | fall_transition | -5.66% 4.88 ps at 1.8852 ns, 12.2 fF | -1.92% 1.25 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=0,A1=1,A2=0,A3=1,S1=1 | cell_rise | -4.18% 15.49 ps at 1.8852 ns, 12.2 fF | -1.77% 6.83 ps at 1.8852 ns, 17.02 fF |
| sg13g2_mux4_1 | S0->X | A0=0,A1=1,A2=0,A3=1,S1=1 | rise_transition | -6.33% 5.69 ps at 1.8852 ns, 12.2 fF | -2.08% 1.35 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=0,A1=1,A2=0,A3=1,S1=1 | cell_fall | -4.27% 14.96 ps at 1.8852 ns, 12.2 fF | -1.79% 6.52 ps at 1.8852 ns, 17.02 fF |
| sg13g2_mux4_1 | S0->X | A0=0,A1=1,A2=0,A3=1,S1=1 | fall_transition | -5.66% 4.87 ps at 1.8852 ns, 12.2 fF | -1.95% 1.26 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=0,A1=1,A2=1,A3=0,S1=0 | cell_rise | -4.10% 11.73 ps at 0.9519 ns, 12.2 fF | -1.76% 6.79 ps at 1.8852 ns, 17.02 fF |
| sg13g2_mux4_1 | S0->X | A0=0,A1=1,A2=1,A3=0,S1=0 | rise_transition | -7.02% 6.21 ps at 1.8852 ns, 12.2 fF | -2.07% 1.28 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=0,A1=1,A2=1,A3=0,S1=0 | cell_fall | -4.26% 14.88 ps at 1.8852 ns, 12.2 fF | -1.79% 6.52 ps at 1.8852 ns, 17.02 fF |
| sg13g2_mux4_1 | S0->X | A0=0,A1=1,A2=1,A3=0,S1=0 | fall_transition | -6.22% 5.30 ps at 1.8852 ns, 12.2 fF | -1.98% 1.24 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=0,A1=1,A2=1,A3=0,S1=1 | cell_rise | -4.08% 6.03 ps at 0.0576 ns, 12.2 fF | -2.13% 2.65 ps at 0.0576 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=0,A1=1,A2=1,A3=0,S1=1 | rise_transition | -1.62% 0.76 ps at 0.174 ns, 12.2 fF | -1.31% 0.32 ps at 0.1353 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=0,A1=1,A2=1,A3=0,S1=1 | cell_fall | -4.22% 6.78 ps at 0.0576 ns, 12.2 fF | -1.92% 2.63 ps at 0.0576 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=0,A1=1,A2=1,A3=0,S1=1 | fall_transition | -3.65% 1.66 ps at 0.174 ns, 12.2 fF | -1.30% 0.34 ps at 0.1353 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=0,A1=1,A2=1,A3=1,S1=0 | cell_rise | -4.16% 15.41 ps at 1.8852 ns, 12.2 fF | -1.77% 6.82 ps at 1.8852 ns, 17.02 fF |
| sg13g2_mux4_1 | S0->X | A0=0,A1=1,A2=1,A3=1,S1=0 | rise_transition | -6.47% 5.78 ps at 1.8852 ns, 12.2 fF | -2.09% 1.33 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=0,A1=1,A2=1,A3=1,S1=0 | cell_fall | -4.27% 14.93 ps at 1.8852 ns, 12.2 fF | -1.79% 6.52 ps at 1.8852 ns, 17.02 fF |
| sg13g2_mux4_1 | S0->X | A0=0,A1=1,A2=1,A3=1,S1=0 | fall_transition | -5.87% 5.02 ps at 1.8852 ns, 12.2 fF | -1.95% 1.25 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=1,A1=0,A2=0,A3=0,S1=0 | cell_rise | -3.66% 5.66 ps at 0.0576 ns, 12.2 fF | -1.76% 2.31 ps at 0.0576 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=1,A1=0,A2=0,A3=0,S1=0 | rise_transition | -1.64% 0.77 ps at 0.174 ns, 12.2 fF | -1.25% 0.35 ps at 2.5074 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=1,A1=0,A2=0,A3=0,S1=0 | cell_fall | -4.00% 6.58 ps at 0.0576 ns, 12.2 fF | -1.70% 2.39 ps at 0.0576 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=1,A1=0,A2=0,A3=0,S1=0 | fall_transition | -3.46% 1.58 ps at 0.174 ns, 12.2 fF | -1.17% 0.35 ps at 2.5074 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=1,A1=0,A2=0,A3=1,S1=0 | cell_rise | -4.04% 6.00 ps at 0.0576 ns, 12.2 fF | -2.12% 2.65 ps at 0.0576 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=1,A1=0,A2=0,A3=1,S1=0 | rise_transition | -1.65% 0.77 ps at 0.174 ns, 12.2 fF | -1.25% 0.30 ps at 0.1353 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=1,A1=0,A2=0,A3=1,S1=0 | cell_fall | -4.26% 6.81 ps at 0.0576 ns, 12.2 fF | -1.93% 2.62 ps at 0.0576 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=1,A1=0,A2=0,A3=1,S1=0 | fall_transition | -3.58% 1.63 ps at 0.174 ns, 12.2 fF | -1.31% 0.34 ps at 0.1353 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=1,A1=0,A2=0,A3=1,S1=1 | cell_rise | -4.11% 11.77 ps at 0.9519 ns, 12.2 fF | -1.76% 6.79 ps at 1.8852 ns, 17.02 fF |
| sg13g2_mux4_1 | S0->X | A0=1,A1=0,A2=0,A3=1,S1=1 | rise_transition | -7.10% 6.29 ps at 1.8852 ns, 12.2 fF | -2.06% 1.27 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=1,A1=0,A2=0,A3=1,S1=1 | cell_fall | -4.25% 14.84 ps at 1.8852 ns, 12.2 fF | -1.79% 6.50 ps at 1.8852 ns, 17.02 fF |
| sg13g2_mux4_1 | S0->X | A0=1,A1=0,A2=0,A3=1,S1=1 | fall_transition | -6.17% 5.24 ps at 1.8852 ns, 12.2 fF | -1.97% 1.23 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=1,A1=0,A2=1,A3=0,S1=0 | cell_rise | -3.50% 5.53 ps at 0.0576 ns, 12.2 fF | -1.61% 2.17 ps at 0.0576 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=1,A1=0,A2=1,A3=0,S1=0 | rise_transition | -1.55% 0.73 ps at 0.174 ns, 12.2 fF | -0.93% 0.23 ps at 0.174 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=1,A1=0,A2=1,A3=0,S1=0 | cell_fall | -3.92% 6.55 ps at 0.0576 ns, 12.2 fF | -1.64% 2.34 ps at 0.0576 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=1,A1=0,A2=1,A3=0,S1=0 | fall_transition | -3.37% 1.54 ps at 0.174 ns, 12.2 fF | -1.00% 0.31 ps at 2.5074 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=1,A1=0,A2=1,A3=0,S1=1 | cell_rise | -3.55% 5.57 ps at 0.0576 ns, 12.2 fF | -1.63% 2.18 ps at 0.0576 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=1,A1=0,A2=1,A3=0,S1=1 | rise_transition | -1.50% 0.71 ps at 0.174 ns, 12.2 fF | -0.95% 0.28 ps at 2.5074 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=1,A1=0,A2=1,A3=0,S1=1 | cell_fall | -3.87% 6.50 ps at 0.0576 ns, 12.2 fF | -1.62% 2.34 ps at 0.0576 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=1,A1=0,A2=1,A3=0,S1=1 | fall_transition | -3.48% 1.59 ps at 0.174 ns, 12.2 fF | -0.98% 0.30 ps at 2.5074 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=1,A1=0,A2=1,A3=1,S1=0 | cell_rise | -3.72% 5.73 ps at 0.0576 ns, 12.2 fF | -1.82% 2.37 ps at 0.0576 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=1,A1=0,A2=1,A3=1,S1=0 | rise_transition | -1.66% 0.78 ps at 0.174 ns, 12.2 fF | -1.27% 0.34 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=1,A1=0,A2=1,A3=1,S1=0 | cell_fall | -4.05% 6.66 ps at 0.0576 ns, 12.2 fF | -1.76% 2.47 ps at 0.0576 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=1,A1=0,A2=1,A3=1,S1=0 | fall_transition | -3.47% 1.58 ps at 0.174 ns, 12.2 fF | -1.14% 0.33 ps at 2.5074 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=1,A1=1,A2=0,A3=1,S1=1 | cell_rise | -4.18% 15.45 ps at 1.8852 ns, 12.2 fF | -1.77% 6.84 ps at 1.8852 ns, 17.02 fF |
| sg13g2_mux4_1 | S0->X | A0=1,A1=1,A2=0,A3=1,S1=1 | rise_transition | -6.56% 5.87 ps at 1.8852 ns, 12.2 fF | -2.04% 1.30 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=1,A1=1,A2=0,A3=1,S1=1 | cell_fall | -4.26% 14.88 ps at 1.8852 ns, 12.2 fF | -1.78% 6.51 ps at 1.8852 ns, 17.02 fF |
| sg13g2_mux4_1 | S0->X | A0=1,A1=1,A2=0,A3=1,S1=1 | fall_transition | -5.83% 4.98 ps at 1.8852 ns, 12.2 fF | -1.91% 1.22 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=1,A1=1,A2=1,A3=0,S1=1 | cell_rise | -3.77% 5.76 ps at 0.0576 ns, 12.2 fF | -1.84% 2.37 ps at 0.0576 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=1,A1=1,A2=1,A3=0,S1=1 | rise_transition | -1.62% 0.76 ps at 0.174 ns, 12.2 fF | -1.05% 0.30 ps at 2.5074 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=1,A1=1,A2=1,A3=0,S1=1 | cell_fall | -4.00% 6.62 ps at 0.0576 ns, 12.2 fF | -1.75% 2.47 ps at 0.0576 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=1,A1=1,A2=1,A3=0,S1=1 | fall_transition | -3.54% 1.61 ps at 0.174 ns, 12.2 fF | -1.13% 0.29 ps at 0.1353 ns, 2.9187 fF |
| sg13g2_mux4_1 | S1->X | default | cell_rise | -5.15% 10.77 ps at 0.9519 ns, 12.2 fF | -1.88% 5.31 ps at 1.8852 ns, 17.02 fF |
| sg13g2_mux4_1 | S1->X | default | rise_transition | -7.53% 6.80 ps at 1.8852 ns, 12.2 fF | -2.40% 1.14 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_mux4_1 | S1->X | default | cell_fall | -5.34% 6.14 ps at 0.0576 ns, 12.2 fF | -1.32% 1.25 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_mux4_1 | S1->X | default | fall_transition | -6.78% 6.05 ps at 1.8852 ns, 12.2 fF | -2.07% 1.03 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_mux4_1 | S1->X | A0=0,A1=0,A2=0,A3=1,S0=1 | cell_rise | -5.38% 11.25 ps at 0.9519 ns, 12.2 fF | -1.88% 5.31 ps at 1.8852 ns, 17.02 fF |
| sg13g2_mux4_1 | S1->X | A0=0,A1=0,A2=0,A3=1,S0=1 | rise_transition | -7.53% 6.80 ps at 1.8852 ns, 12.2 fF | -2.40% 1.14 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_mux4_1 | S1->X | A0=0,A1=0,A2=0,A3=1,S0=1 | cell_fall | -5.58% 4.86 ps at 0.0186 ns, 12.2 fF | -1.92% 5.27 ps at 1.8852 ns, 17.02 fF |
| sg13g2_mux4_1 | S1->X | A0=0,A1=0,A2=0,A3=1,S0=1 | fall_transition | -6.78% 6.05 ps at 1.8852 ns, 12.2 fF | -2.07% 1.03 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_mux4_1 | S1->X | A0=0,A1=0,A2=1,A3=0,S0=0 | cell_rise | -5.38% 11.25 ps at 0.9519 ns, 12.2 fF | -1.88% 5.31 ps at 1.8852 ns, 17.02 fF |
| sg13g2_mux4_1 | S1->X | A0=0,A1=0,A2=1,A3=0,S0=0 | rise_transition | -7.53% 6.81 ps at 1.8852 ns, 12.2 fF | -2.40% 1.14 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_mux4_1 | S1->X | A0=0,A1=0,A2=1,A3=0,S0=0 | cell_fall | -5.58% 4.87 ps at 0.0186 ns, 12.2 fF | -1.92% 5.27 ps at 1.8852 ns, 17.02 fF |
| sg13g2_mux4_1 | S1->X | A0=0,A1=0,A2=1,A3=0,S0=0 | fall_transition | -6.78% 6.05 ps at 1.8852 ns, 12.2 fF | -2.06% 1.02 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_mux4_1 | S1->X | A0=0,A1=0,A2=1,A3=1,S0=0 | cell_rise | -5.38% 11.25 ps at 0.9519 ns, 12.2 fF | -1.88% 5.31 ps at 1.8852 ns, 17.02 fF |
| sg13g2_mux4_1 | S1->X | A0=0,A1=0,A2=1,A3=1,S0=0 | rise_transition | -7.53% 6.81 ps at 1.8852 ns, 12.2 fF | -2.40% 1.14 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_mux4_1 | S1->X | A0=0,A1=0,A2=1,A3=1,S0=0 | cell_fall | -5.58% 4.87 ps at 0.0186 ns, 12.2 fF | -1.92% 5.27 ps at 1.8852 ns, 17.02 fF |
| sg13g2_mux4_1 | S1->X | A0=0,A1=0,A2=1,A3=1,S0=0 | fall_transition | -6.78% 6.05 ps at 1.8852 ns, 12.2 fF | -2.06% 1.02 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_mux4_1 | S1->X | A0=0,A1=0,A2=1,A3=1,S0=1 | cell_rise | -5.38% 11.25 ps at 0.9519 ns, 12.2 fF | -1.88% 5.31 ps at 1.8852 ns, 17.02 fF |
| sg13g2_mux4_1 | S1->X | A0=0,A1=0,A2=1,A3=1,S0=1 | rise_transition | -7.53% 6.80 ps at 1.8852 ns, 12.2 fF | -2.40% 1.14 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_mux4_1 | S1->X | A0=0,A1=0,A2=1,A3=1,S0=1 | cell_fall | -5.58% 4.86 ps at 0.0186 ns, 12.2 fF | -1.92% 5.27 ps at 1.8852 ns, 17.02 fF |
| sg13g2_mux4_1 | S1->X | A0=0,A1=0,A2=1,A3=1,S0=1 | fall_transition | -6.78% 6.05 ps at 1.8852 ns, 12.2 fF | -2.07% 1.03 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_mux4_1 | S1->X | A0=0,A1=1,A2=0,A3=0,S0=1 | cell_rise | -5.05% 5.39 ps at 0.0576 ns, 12.2 fF | -1.71% 3.29 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_mux4_1 | S1->X | A0=0,A1=1,A2=0,A3=0,S0=1 | rise_transition | -2.12% 0.97 ps at 0.0966 ns, 12.2 fF | +1.35% 0.37 ps at 0.1353 ns, 4.8374 fF |
| sg13g2_mux4_1 | S1->X | A0=0,A1=1,A2=0,A3=0,S0=1 | cell_fall | -5.39% 6.18 ps at 0.0576 ns, 12.2 fF | -1.34% 1.27 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_mux4_1 | S1->X | A0=0,A1=1,A2=0,A3=0,S0=1 | fall_transition | -4.13% 1.82 ps at 0.4851 ns, 12.2 fF | +2.24% 0.41 ps at 0.1353 ns, 1 fF |
| sg13g2_mux4_1 | S1->X | A0=0,A1=1,A2=1,A3=0,S0=0 | cell_rise | -5.38% 11.25 ps at 0.9519 ns, 12.2 fF | -1.88% 5.31 ps at 1.8852 ns, 17.02 fF |
| sg13g2_mux4_1 | S1->X | A0=0,A1=1,A2=1,A3=0,S0=0 | rise_transition | -7.53% 6.81 ps at 1.8852 ns, 12.2 fF | -2.40% 1.14 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_mux4_1 | S1->X | A0=0,A1=1,A2=1,A3=0,S0=0 | cell_fall | -5.58% 4.87 ps at 0.0186 ns, 12.2 fF | -1.92% 5.27 ps at 1.8852 ns, 17.02 fF |
| sg13g2_mux4_1 | S1->X | A0=0,A1=1,A2=1,A3=0,S0=0 | fall_transition | -6.78% 6.05 ps at 1.8852 ns, 12.2 fF | -2.07% 1.03 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_mux4_1 | S1->X | A0=0,A1=1,A2=1,A3=0,S0=1 | cell_rise | -5.05% 5.39 ps at 0.0576 ns, 12.2 fF | -1.71% 3.29 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_mux4_1 | S1->X | A0=0,A1=1,A2=1,A3=0,S0=1 | rise_transition | -2.12% 0.97 ps at 0.0966 ns, 12.2 fF | +1.35% 0.37 ps at 0.1353 ns, 4.8374 fF |
| sg13g2_mux4_1 | S1->X | A0=0,A1=1,A2=1,A3=0,S0=1 | cell_fall | -5.39% 6.18 ps at 0.0576 ns, 12.2 fF | -1.34% 1.27 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_mux4_1 | S1->X | A0=0,A1=1,A2=1,A3=0,S0=1 | fall_transition | -4.13% 1.82 ps at 0.4851 ns, 12.2 fF | +2.24% 0.41 ps at 0.1353 ns, 1 fF |
| sg13g2_mux4_1 | S1->X | A0=0,A1=1,A2=1,A3=1,S0=0 | cell_rise | -5.38% 11.25 ps at 0.9519 ns, 12.2 fF | -1.88% 5.31 ps at 1.8852 ns, 17.02 fF |
| sg13g2_mux4_1 | S1->X | A0=0,A1=1,A2=1,A3=1,S0=0 | rise_transition | -7.53% 6.81 ps at 1.8852 ns, 12.2 fF | -2.40% 1.14 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_mux4_1 | S1->X | A0=0,A1=1,A2=1,A3=1,S0=0 | cell_fall | -5.58% 4.87 ps at 0.0186 ns, 12.2 fF | -1.92% 5.27 ps at 1.8852 ns, 17.02 fF |
| sg13g2_mux4_1 | S1->X | A0=0,A1=1,A2=1,A3=1,S0=0 | fall_transition | -6.78% 6.05 ps at 1.8852 ns, 12.2 fF | -2.07% 1.03 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_mux4_1 | S1->X | A0=1,A1=0,A2=0,A3=0,S0=0 | cell_rise | -5.08% 5.42 ps at 0.0576 ns, 12.2 fF | -1.72% 3.29 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_mux4_1 | S1->X | A0=1,A1=0,A2=0,A3=0,S0=0 | rise_transition | -2.15% 0.98 ps at 0.0966 ns, 12.2 fF | +1.34% 0.36 ps at 0.1353 ns, 4.8374 fF |
| sg13g2_mux4_1 | S1->X | A0=1,A1=0,A2=0,A3=0,S0=0 | cell_fall | -5.34% 6.14 ps at 0.0576 ns, 12.2 fF | -1.32% 1.25 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_mux4_1 | S1->X | A0=1,A1=0,A2=0,A3=0,S0=0 | fall_transition | -4.12% 1.82 ps at 0.4851 ns, 12.2 fF | +2.27% 0.42 ps at 0.1353 ns, 1 fF |
| sg13g2_mux4_1 | S1->X | A0=1,A1=0,A2=0,A3=1,S0=0 | cell_rise | -5.08% 5.42 ps at 0.0576 ns, 12.2 fF | -1.72% 3.29 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_mux4_1 | S1->X | A0=1,A1=0,A2=0,A3=1,S0=0 | rise_transition | -2.15% 0.99 ps at 0.0966 ns, 12.2 fF | +1.36% 0.37 ps at 0.1353 ns, 4.8374 fF |
| sg13g2_mux4_1 | S1->X | A0=1,A1=0,A2=0,A3=1,S0=0 | cell_fall | -5.34% 6.14 ps at 0.0576 ns, 12.2 fF | -1.32% 1.25 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_mux4_1 | S1->X | A0=1,A1=0,A2=0,A3=1,S0=0 | fall_transition | -4.12% 1.82 ps at 0.4851 ns, 12.2 fF | +2.27% 0.42 ps at 0.1353 ns, 1 fF |
| sg13g2_mux4_1 | S1->X | A0=1,A1=0,A2=0,A3=1,S0=1 | cell_rise | -5.38% 11.25 ps at 0.9519 ns, 12.2 fF | -1.88% 5.31 ps at 1.8852 ns, 17.02 fF |
| sg13g2_mux4_1 | S1->X | A0=1,A1=0,A2=0,A3=1,S0=1 | rise_transition | -7.53% 6.80 ps at 1.8852 ns, 12.2 fF | -2.40% 1.14 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_mux4_1 | S1->X | A0=1,A1=0,A2=0,A3=1,S0=1 | cell_fall | -5.58% 4.86 ps at 0.0186 ns, 12.2 fF | -1.92% 5.27 ps at 1.8852 ns, 17.02 fF |
| sg13g2_mux4_1 | S1->X | A0=1,A1=0,A2=0,A3=1,S0=1 | fall_transition | -6.78% 6.05 ps at 1.8852 ns, 12.2 fF | -2.07% 1.03 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_mux4_1 | S1->X | A0=1,A1=0,A2=1,A3=1,S0=1 | cell_rise | -5.38% 11.25 ps at 0.9519 ns, 12.2 fF | -1.88% 5.31 ps at 1.8852 ns, 17.02 fF |
| sg13g2_mux4_1 | S1->X | A0=1,A1=0,A2=1,A3=1,S0=1 | rise_transition | -7.53% 6.80 ps at 1.8852 ns, 12.2 fF | -2.40% 1.14 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_mux4_1 | S1->X | A0=1,A1=0,A2=1,A3=1,S0=1 | cell_fall | -5.58% 4.86 ps at 0.0186 ns, 12.2 fF | -1.92% 5.27 ps at 1.8852 ns, 17.02 fF |
| sg13g2_mux4_1 | S1->X | A0=1,A1=0,A2=1,A3=1,S0=1 | fall_transition | -6.78% 6.05 ps at 1.8852 ns, 12.2 fF | -2.07% 1.03 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_mux4_1 | S1->X | A0=1,A1=1,A2=0,A3=0,S0=0 | cell_rise | -5.08% 5.42 ps at 0.0576 ns, 12.2 fF | -1.72% 3.29 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_mux4_1 | S1->X | A0=1,A1=1,A2=0,A3=0,S0=0 | rise_transition | -2.15% 0.99 ps at 0.0966 ns, 12.2 fF | +1.36% 0.37 ps at 0.1353 ns, 4.8374 fF |
| sg13g2_mux4_1 | S1->X | A0=1,A1=1,A2=0,A3=0,S0=0 | cell_fall | -5.34% 6.14 ps at 0.0576 ns, 12.2 fF | -1.32% 1.25 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_mux4_1 | S1->X | A0=1,A1=1,A2=0,A3=0,S0=0 | fall_transition | -4.12% 1.82 ps at 0.4851 ns, 12.2 fF | +2.27% 0.42 ps at 0.1353 ns, 1 fF |
| sg13g2_mux4_1 | S1->X | A0=1,A1=1,A2=0,A3=0,S0=1 | cell_rise | -5.05% 5.39 ps at 0.0576 ns, 12.2 fF | -1.71% 3.29 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_mux4_1 | S1->X | A0=1,A1=1,A2=0,A3=0,S0=1 | rise_transition | -2.12% 0.97 ps at 0.0966 ns, 12.2 fF | +1.35% 0.37 ps at 0.1353 ns, 4.8374 fF |
| sg13g2_mux4_1 | S1->X | A0=1,A1=1,A2=0,A3=0,S0=1 | cell_fall | -5.39% 6.18 ps at 0.0576 ns, 12.2 fF | -1.34% 1.27 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_mux4_1 | S1->X | A0=1,A1=1,A2=0,A3=0,S0=1 | fall_transition | -4.13% 1.82 ps at 0.4851 ns, 12.2 fF | +2.24% 0.41 ps at 0.1353 ns, 1 fF |
| sg13g2_mux4_1 | S1->X | A0=1,A1=1,A2=0,A3=1,S0=0 | cell_rise | -5.08% 5.42 ps at 0.0576 ns, 12.2 fF | -1.72% 3.29 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_mux4_1 | S1->X | A0=1,A1=1,A2=0,A3=1,S0=0 | rise_transition | -2.15% 0.99 ps at 0.0966 ns, 12.2 fF | +1.34% 0.36 ps at 0.1353 ns, 4.8374 fF |
| sg13g2_mux4_1 | S1->X | A0=1,A1=1,A2=0,A3=1,S0=0 | cell_fall | -5.34% 6.14 ps at 0.0576 ns, 12.2 fF | -1.31% 1.24 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_mux4_1 | S1->X | A0=1,A1=1,A2=0,A3=1,S0=0 | fall_transition | -4.12% 1.82 ps at 0.4851 ns, 12.2 fF | +2.27% 0.42 ps at 0.1353 ns, 1 fF |
| sg13g2_mux4_1 | S1->X | A0=1,A1=1,A2=1,A3=0,S0=1 | cell_rise | -5.05% 5.39 ps at 0.0576 ns, 12.2 fF | -1.71% 3.29 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_mux4_1 | S1->X | A0=1,A1=1,A2=1,A3=0,S0=1 | rise_transition | -2.12% 0.97 ps at 0.0966 ns, 12.2 fF | +1.35% 0.37 ps at 0.1353 ns, 4.8374 fF |
| sg13g2_mux4_1 | S1->X | A0=1,A1=1,A2=1,A3=0,S0=1 | cell_fall | -5.39% 6.18 ps at 0.0576 ns, 12.2 fF | -1.34% 1.27 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_mux4_1 | S1->X | A0=1,A1=1,A2=1,A3=0,S0=1 | fall_transition | -4.13% 1.82 ps at 0.4851 ns, 12.2 fF | +2.24% 0.41 ps at 0.1353 ns, 1 fF |

### Cost

Points are arc-state points (both output edges, a coarse and a measured transient each). CPU seconds are GNU time's user plus system seconds of each ngspice deck, as the deck's cache entry recorded them when it ran (so a study read back from the cache states the cost of the runs behind it), summed; the study's decks and the final sweep's are counted apart. The check round alone runs (n1 - 1) n2 + n1 (n2 - 1) + (n1 - 1)(n2 - 1) midpoints on an n1 x n2 grid: 120 on 7 x 7, 2.45 times its 49 points.

| cell | arc-states | final grid points | study points | study / grid | study decks | study CPU s | CPU s a point | sweep CPU s |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| sg13g2_mux4_1 | 64 | 4464 | 18112 | 4.06 | 440 | 13113.8 | 0.724 | 3421.8 |
| all | | 4464 | 18112 | 4.06 | | 13113.8 | 0.724 | 3421.8 |

This run ran 441 of the 441 decks (study and final sweep) and read the other 0 from the cache, where an earlier run of the same deck text left them with their CPU seconds.

### Second simulation

Every grid point was run twice: in the loop (its own deck and window) and in the final sweep (a chain deck). The two must agree within 0.25% at every grid point (an arc past it fails its check). Greatest differences:
- 0.000%, 0.000 ps: rise_delay of sg13g2_mux4_1 A0 X state A1=0,A2=0,A3=0,S0=0,S1=0 at slew 0.0186 ns, load 1 fF
- 0.000%, 0.000 ps: rise_delay of sg13g2_mux4_1 A0 X state A1=0,A2=0,A3=0,S0=0,S1=0 at slew 0.0186 ns, load 1 fF

### Left out

None: every arc's check round passed.
## Run: midpoints 2026-12-24 21:16 UTC

Cells: sg13g2_a221oi_1 sg13g2_a22oi_1 sg13g2_a21o_1 sg13g2_a21o_2 sg13g2_a21oi_2 sg13g2_o21ai_1

Command: `alvos midpoints -corner fast_1p32V_m40C -cells {sg13g2_a221oi_1 sg13g2_a22oi_1 sg13g2_a21o_1 sg13g2_a21o_2 sg13g2_a21oi_2 sg13g2_o21ai_1} -jobs 2 -rounds 6 -ratio 1.2`, run in 172 min 28 s wall on this machine (decks found in the cache are not run again) with ngspice-45. Its lines in grids/fast_1p32V_m40C.tsv name this run.

Limits: at most 6 insertion rounds; an interval whose ends lie within a ratio of 1.2 is not split.

### Arcs

| cell | arc | index_1 (ns) count, added | index_2 (pF) count, added | rounds | check |
|---|---|---|---|---:|---|
| sg13g2_a221oi_1 | A1->Y | 9: 0.042388, 0.06399 | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_a221oi_1 | A2->Y | 8: 0.042388 | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_a221oi_1 | B1->Y | 11: 0.042388, 0.06399, 0.89963, 1.7796 | 11: 0.0021994, 0.00483736, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_a221oi_1 | B2->Y | 10: 0.042388, 0.89963, 1.7796 | 10: 0.00483736, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_a221oi_1 | C1->Y | 14: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796 | 15: 0.0021994, 0.00483736, 0.00717398, 0.0106393, 0.0157784, 0.0302093, 0.0502713, 0.0836564 | 3 | pass |
| sg13g2_a22oi_1 | A1->Y | 12: 0.042388, 0.06399, 0.45943, 0.89963, 1.7796 | 11: 0.0021994, 0.00483736, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_a22oi_1 | A2->Y | 10: 0.042388, 0.06399, 1.7796 | 11: 0.0021994, 0.00483736, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_a22oi_1 | B1->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 11: 0.0021994, 0.00483736, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_a22oi_1 | B2->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 10: 0.0021994, 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_a21o_1 | A1->X | 7:  | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_a21o_1 | A2->X | 9: 0.89963, 1.7796 | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_a21o_1 | B1->X | 8: 0.042388 | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_a21o_2 | A1->X | 7:  | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_a21o_2 | A2->X | 7:  | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_a21o_2 | B1->X | 10: 0.042388, 0.06399, 1.7796 | 11: 0.00261554, 0.00684105, 0.0178931, 0.0289378 | 3 | pass |
| sg13g2_a21oi_2 | A1->Y | 12: 0.042388, 0.06399, 0.45943, 0.89963, 1.7796 | 14: 0.00161726, 0.00261554, 0.00423002, 0.00684105, 0.0110638, 0.0178931, 0.0289378 | 3 | pass |
| sg13g2_a21oi_2 | A2->Y | 11: 0.042388, 0.45943, 0.89963, 1.7796 | 11: 0.00261554, 0.00684105, 0.0178931, 0.0289378 | 3 | pass |
| sg13g2_a21oi_2 | B1->Y | 16: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.4992, 1.7796, 2.1124 | 17: 0.00261554, 0.00423002, 0.00684105, 0.0110638, 0.0178931, 0.0289378, 0.0604185, 0.100542, 0.167313, 0.278855 | 3 | pass |
| sg13g2_o21ai_1 | A1->Y | 10: 0.042388, 0.89963, 1.7796 | 11: 0.0021994, 0.00483736, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_o21ai_1 | A2->Y | 11: 0.042388, 0.45943, 0.89963, 1.7796 | 13: 0.0021994, 0.00326179, 0.00483736, 0.00717398, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_o21ai_1 | B1->Y | 14: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796 | 10: 0.0021994, 0.00483736, 0.0106393 | 2 | pass |

### Tables

Worst midpoint error of each table on the kit's grid (first round) and in the check round; the worst is the point furthest past the bar (the smaller of its two ratios to 5% and 2 ps). Errors are table minus ngspice.

| cell | arc | group | table | kit grid | check round |
|---|---|---|---|---|---|
| sg13g2_a221oi_1 | A1->Y | default | cell_rise | -6.95% 21.74 ps at 1.8852 ns, 12.2 fF | -2.04% 7.41 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a221oi_1 | A1->Y | default | rise_transition | -2.98% 9.68 ps at 1.8852 ns, 12.2 fF | -1.58% 3.86 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_a221oi_1 | A1->Y | default | cell_fall | -5.76% 8.80 ps at 0.2517 ns, 12.2 fF | -2.22% 5.09 ps at 0.4851 ns, 17.02 fF |
| sg13g2_a221oi_1 | A1->Y | default | fall_transition | +6.71% 2.87 ps at 0.0576 ns, 1 fF | +1.74% 11.29 ps at 0.9519 ns, 144 fF |
| sg13g2_a221oi_1 | A1->Y | A2=1,B1=0,B2=0,C1=0 | cell_rise | -9.19% 26.13 ps at 1.8852 ns, 12.2 fF | -2.41% 8.07 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a221oi_1 | A1->Y | A2=1,B1=0,B2=0,C1=0 | rise_transition | +4.31% 1.34 ps at 0.0576 ns, 1 fF | -1.77% 3.98 ps at 1.8852 ns, 1 fF |
| sg13g2_a221oi_1 | A1->Y | A2=1,B1=0,B2=0,C1=0 | cell_fall | -5.76% 8.80 ps at 0.2517 ns, 12.2 fF | -2.22% 5.09 ps at 0.4851 ns, 17.02 fF |
| sg13g2_a221oi_1 | A1->Y | A2=1,B1=0,B2=0,C1=0 | fall_transition | +9.00% 3.09 ps at 0.0576 ns, 1 fF | -1.94% 7.11 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a221oi_1 | A1->Y | A2=1,B1=0,B2=1,C1=0 | cell_rise | -8.93% 25.95 ps at 1.8852 ns, 12.2 fF | -2.34% 3.87 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_a221oi_1 | A1->Y | A2=1,B1=0,B2=1,C1=0 | rise_transition | -2.89% 9.15 ps at 1.8852 ns, 12.2 fF | -1.63% 3.60 ps at 1.8852 ns, 1 fF |
| sg13g2_a221oi_1 | A1->Y | A2=1,B1=0,B2=1,C1=0 | cell_fall | -6.10% 9.16 ps at 0.2517 ns, 12.2 fF | -2.28% 5.12 ps at 0.4851 ns, 17.02 fF |
| sg13g2_a221oi_1 | A1->Y | A2=1,B1=0,B2=1,C1=0 | fall_transition | +9.04% 2.99 ps at 0.0576 ns, 1 fF | -1.93% 7.10 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a221oi_1 | A1->Y | A2=1,B1=1,B2=0,C1=0 | cell_rise | -6.95% 21.74 ps at 1.8852 ns, 12.2 fF | -2.04% 7.41 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a221oi_1 | A1->Y | A2=1,B1=1,B2=0,C1=0 | rise_transition | -3.06% 9.91 ps at 1.8852 ns, 12.2 fF | -1.68% 4.10 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_a221oi_1 | A1->Y | A2=1,B1=1,B2=0,C1=0 | cell_fall | -5.87% 8.88 ps at 0.2517 ns, 12.2 fF | -2.24% 24.38 ps at 1.8852 ns, 144 fF |
| sg13g2_a221oi_1 | A1->Y | A2=1,B1=1,B2=0,C1=0 | fall_transition | +6.71% 2.87 ps at 0.0576 ns, 1 fF | +1.74% 11.29 ps at 0.9519 ns, 144 fF |
| sg13g2_a221oi_1 | A2->Y | default | cell_rise | -5.29% 17.93 ps at 1.8852 ns, 12.2 fF | -1.71% 6.60 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a221oi_1 | A2->Y | default | rise_transition | -3.29% 10.76 ps at 1.8852 ns, 12.2 fF | -1.65% 4.03 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_a221oi_1 | A2->Y | default | cell_fall | -5.53% 14.15 ps at 0.9519 ns, 12.2 fF | -2.19% 8.41 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a221oi_1 | A2->Y | default | fall_transition | +4.30% 1.80 ps at 0.0576 ns, 1 fF | -1.64% 5.59 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a221oi_1 | A2->Y | A1=1,B1=0,B2=0,C1=0 | cell_rise | -6.78% 21.13 ps at 1.8852 ns, 12.2 fF | -2.00% 7.19 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a221oi_1 | A2->Y | A1=1,B1=0,B2=0,C1=0 | rise_transition | -3.70% 11.56 ps at 1.8852 ns, 12.2 fF | +1.97% 0.76 ps at 0.069494 ns, 1 fF |
| sg13g2_a221oi_1 | A2->Y | A1=1,B1=0,B2=0,C1=0 | cell_fall | -5.53% 14.15 ps at 0.9519 ns, 12.2 fF | -2.19% 8.41 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a221oi_1 | A2->Y | A1=1,B1=0,B2=0,C1=0 | fall_transition | -5.35% 15.73 ps at 1.8852 ns, 12.2 fF | +2.37% 0.82 ps at 0.069494 ns, 1 fF |
| sg13g2_a221oi_1 | A2->Y | A1=1,B1=0,B2=1,C1=0 | cell_rise | -6.53% 20.80 ps at 1.8852 ns, 12.2 fF | -1.87% 6.86 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a221oi_1 | A2->Y | A1=1,B1=0,B2=1,C1=0 | rise_transition | -3.44% 10.97 ps at 1.8852 ns, 12.2 fF | -1.68% 3.96 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_a221oi_1 | A2->Y | A1=1,B1=0,B2=1,C1=0 | cell_fall | -5.90% 14.73 ps at 0.9519 ns, 12.2 fF | -2.25% 8.44 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a221oi_1 | A2->Y | A1=1,B1=0,B2=1,C1=0 | fall_transition | -5.41% 16.02 ps at 1.8852 ns, 12.2 fF | +2.33% 0.77 ps at 0.069494 ns, 1 fF |
| sg13g2_a221oi_1 | A2->Y | A1=1,B1=1,B2=0,C1=0 | cell_rise | -5.29% 17.93 ps at 1.8852 ns, 12.2 fF | -1.71% 6.60 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a221oi_1 | A2->Y | A1=1,B1=1,B2=0,C1=0 | rise_transition | -3.29% 10.76 ps at 1.8852 ns, 12.2 fF | -1.65% 4.03 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_a221oi_1 | A2->Y | A1=1,B1=1,B2=0,C1=0 | cell_fall | -5.54% 14.03 ps at 0.9519 ns, 12.2 fF | -2.17% 8.28 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a221oi_1 | A2->Y | A1=1,B1=1,B2=0,C1=0 | fall_transition | +4.30% 1.80 ps at 0.0576 ns, 1 fF | -1.64% 5.59 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a221oi_1 | B1->Y | default | cell_rise | -6.87% 25.28 ps at 1.8852 ns, 12.2 fF | -1.42% 2.69 ps at 0.4851 ns, 7.7383 fF |
| sg13g2_a221oi_1 | B1->Y | default | rise_transition | -4.34% 15.18 ps at 1.8852 ns, 12.2 fF | +1.01% 0.74 ps at 0.1353 ns, 3.5184 fF |
| sg13g2_a221oi_1 | B1->Y | default | cell_fall | -7.10% 10.01 ps at 0.2517 ns, 12.2 fF | -2.00% 5.52 ps at 0.4851 ns, 31.2 fF |
| sg13g2_a221oi_1 | B1->Y | default | fall_transition | +7.00% 2.51 ps at 0.0576 ns, 1 fF | +1.70% 6.45 ps at 0.4851 ns, 86.4 fF |
| sg13g2_a221oi_1 | B1->Y | A1=0,A2=0,B2=1,C1=0 | cell_rise | -9.55% 28.91 ps at 1.8852 ns, 12.2 fF | -1.77% 2.75 ps at 0.4851 ns, 7.7383 fF |
| sg13g2_a221oi_1 | B1->Y | A1=0,A2=0,B2=1,C1=0 | rise_transition | +7.53% 2.31 ps at 0.0576 ns, 1 fF | -1.22% 1.08 ps at 0.4851 ns, 1 fF |
| sg13g2_a221oi_1 | B1->Y | A1=0,A2=0,B2=1,C1=0 | cell_fall | -7.22% 10.08 ps at 0.2517 ns, 12.2 fF | -2.00% 5.47 ps at 0.4851 ns, 31.2 fF |
| sg13g2_a221oi_1 | B1->Y | A1=0,A2=0,B2=1,C1=0 | fall_transition | -6.89% 14.66 ps at 0.9519 ns, 12.2 fF | +1.71% 6.34 ps at 0.4851 ns, 86.4 fF |
| sg13g2_a221oi_1 | B1->Y | A1=0,A2=1,B2=1,C1=0 | cell_rise | -8.71% 29.89 ps at 1.8852 ns, 12.2 fF | -1.59% 2.75 ps at 0.4851 ns, 7.7383 fF |
| sg13g2_a221oi_1 | B1->Y | A1=0,A2=1,B2=1,C1=0 | rise_transition | +6.32% 2.37 ps at 0.0576 ns, 1 fF | -1.31% 0.71 ps at 0.1353 ns, 1.5997 fF |
| sg13g2_a221oi_1 | B1->Y | A1=0,A2=1,B2=1,C1=0 | cell_fall | -7.64% 24.47 ps at 1.8852 ns, 12.2 fF | -2.02% 5.54 ps at 0.4851 ns, 31.2 fF |
| sg13g2_a221oi_1 | B1->Y | A1=0,A2=1,B2=1,C1=0 | fall_transition | -6.98% 22.71 ps at 1.8852 ns, 12.2 fF | +1.72% 6.39 ps at 0.4851 ns, 86.4 fF |
| sg13g2_a221oi_1 | B1->Y | A1=1,A2=0,B2=1,C1=0 | cell_rise | -6.87% 25.28 ps at 1.8852 ns, 12.2 fF | -1.42% 2.69 ps at 0.4851 ns, 7.7383 fF |
| sg13g2_a221oi_1 | B1->Y | A1=1,A2=0,B2=1,C1=0 | rise_transition | -4.34% 15.18 ps at 1.8852 ns, 12.2 fF | +1.01% 0.74 ps at 0.1353 ns, 3.5184 fF |
| sg13g2_a221oi_1 | B1->Y | A1=1,A2=0,B2=1,C1=0 | cell_fall | -7.10% 10.01 ps at 0.2517 ns, 12.2 fF | -2.00% 5.52 ps at 0.4851 ns, 31.2 fF |
| sg13g2_a221oi_1 | B1->Y | A1=1,A2=0,B2=1,C1=0 | fall_transition | +7.00% 2.51 ps at 0.0576 ns, 1 fF | +1.70% 6.45 ps at 0.4851 ns, 86.4 fF |
| sg13g2_a221oi_1 | B2->Y | default | cell_rise | -5.33% 21.20 ps at 1.8852 ns, 12.2 fF | -1.26% 2.59 ps at 0.4851 ns, 7.7383 fF |
| sg13g2_a221oi_1 | B2->Y | default | rise_transition | -4.42% 15.59 ps at 1.8852 ns, 12.2 fF | +1.98% 1.10 ps at 0.069494 ns, 1 fF |
| sg13g2_a221oi_1 | B2->Y | default | cell_fall | -7.22% 21.99 ps at 1.8852 ns, 12.2 fF | -1.98% 2.38 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_a221oi_1 | B2->Y | default | fall_transition | +5.37% 1.82 ps at 0.0576 ns, 1 fF | +1.86% 0.78 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_a221oi_1 | B2->Y | A1=0,A2=0,B1=1,C1=0 | cell_rise | -7.07% 23.48 ps at 1.8852 ns, 12.2 fF | -1.53% 1.64 ps at 0.2517 ns, 2.9187 fF |
| sg13g2_a221oi_1 | B2->Y | A1=0,A2=0,B1=1,C1=0 | rise_transition | +5.49% 2.06 ps at 0.0576 ns, 1 fF | +2.18% 0.85 ps at 0.069494 ns, 1 fF |
| sg13g2_a221oi_1 | B2->Y | A1=0,A2=0,B1=1,C1=0 | cell_fall | -7.43% 22.64 ps at 1.8852 ns, 12.2 fF | -1.96% 2.33 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_a221oi_1 | B2->Y | A1=0,A2=0,B1=1,C1=0 | fall_transition | -6.11% 17.34 ps at 1.8852 ns, 12.2 fF | +1.70% 0.68 ps at 0.069494 ns, 4.8374 fF |
| sg13g2_a221oi_1 | B2->Y | A1=0,A2=1,B1=1,C1=0 | cell_rise | -6.48% 24.28 ps at 1.8852 ns, 12.2 fF | -1.38% 1.65 ps at 0.2517 ns, 2.9187 fF |
| sg13g2_a221oi_1 | B2->Y | A1=0,A2=1,B1=1,C1=0 | rise_transition | -4.75% 16.34 ps at 1.8852 ns, 12.2 fF | +2.15% 1.01 ps at 0.069494 ns, 1 fF |
| sg13g2_a221oi_1 | B2->Y | A1=0,A2=1,B1=1,C1=0 | cell_fall | -7.93% 23.60 ps at 1.8852 ns, 12.2 fF | -2.08% 2.46 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_a221oi_1 | B2->Y | A1=0,A2=1,B1=1,C1=0 | fall_transition | -6.16% 17.73 ps at 1.8852 ns, 12.2 fF | +1.73% 0.69 ps at 0.069494 ns, 4.8374 fF |
| sg13g2_a221oi_1 | B2->Y | A1=1,A2=0,B1=1,C1=0 | cell_rise | -5.33% 21.20 ps at 1.8852 ns, 12.2 fF | -1.26% 2.59 ps at 0.4851 ns, 7.7383 fF |
| sg13g2_a221oi_1 | B2->Y | A1=1,A2=0,B1=1,C1=0 | rise_transition | -4.42% 15.59 ps at 1.8852 ns, 12.2 fF | +1.98% 1.10 ps at 0.069494 ns, 1 fF |
| sg13g2_a221oi_1 | B2->Y | A1=1,A2=0,B1=1,C1=0 | cell_fall | -7.27% 22.12 ps at 1.8852 ns, 12.2 fF | -1.98% 2.38 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_a221oi_1 | B2->Y | A1=1,A2=0,B1=1,C1=0 | fall_transition | +5.37% 1.82 ps at 0.0576 ns, 1 fF | +1.86% 0.78 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_a221oi_1 | C1->Y | default | cell_rise | -5.66% 13.84 ps at 0.4851 ns, 12.2 fF | -0.99% 14.97 ps at 2.1435 ns, 144 fF |
| sg13g2_a221oi_1 | C1->Y | default | rise_transition | -5.53% 15.05 ps at 0.9519 ns, 12.2 fF | -1.09% 0.78 ps at 0.15182 ns, 1 fF |
| sg13g2_a221oi_1 | C1->Y | default | cell_fall | -10.78% 14.86 ps at 0.4851 ns, 12.2 fF | -2.35% 0.54 ps at 0.030494 ns, 1.5997 fF |
| sg13g2_a221oi_1 | C1->Y | default | fall_transition | +8.80% 3.71 ps at 0.0576 ns, 12.2 fF | +2.05% 0.56 ps at 0.030494 ns, 6.0057 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=0,B1=0,B2=0 | cell_rise | -9.47% 12.94 ps at 0.2517 ns, 12.2 fF | -1.20% 14.63 ps at 2.1435 ns, 144 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=0,B1=0,B2=0 | rise_transition | -7.94% 12.54 ps at 0.4851 ns, 12.2 fF | +2.28% 0.80 ps at 0.030494 ns, 3.5184 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=0,B1=0,B2=0 | cell_fall | -12.31% 28.06 ps at 1.8852 ns, 12.2 fF | -2.44% 0.54 ps at 0.030494 ns, 1.5997 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=0,B1=0,B2=0 | fall_transition | -8.35% 6.35 ps at 0.2517 ns, 12.2 fF | +2.40% 0.59 ps at 0.030494 ns, 8.9066 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=0,B1=0,B2=1 | cell_rise | -8.66% 13.16 ps at 0.2517 ns, 12.2 fF | -1.14% 15.40 ps at 2.1435 ns, 144 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=0,B1=0,B2=1 | rise_transition | -7.40% 12.90 ps at 0.4851 ns, 12.2 fF | +2.66% 0.86 ps at 0.030494 ns, 1.5997 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=0,B1=0,B2=1 | cell_fall | -13.33% 29.29 ps at 1.8852 ns, 12.2 fF | -1.49% 1.72 ps at 2.1435 ns, 3.5184 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=0,B1=0,B2=1 | fall_transition | -8.28% 9.56 ps at 0.4851 ns, 12.2 fF | +2.37% 0.58 ps at 0.030494 ns, 8.9066 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=0,B1=1,B2=0 | cell_rise | -7.01% 14.78 ps at 0.4851 ns, 12.2 fF | -1.12% 15.24 ps at 2.1435 ns, 144 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=0,B1=1,B2=0 | rise_transition | +6.94% 2.73 ps at 0.0576 ns, 1 fF | +1.81% 0.65 ps at 0.030494 ns, 1 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=0,B1=1,B2=0 | cell_fall | -11.45% 20.49 ps at 0.9519 ns, 12.2 fF | -2.40% 0.54 ps at 0.030494 ns, 1.5997 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=0,B1=1,B2=0 | fall_transition | +7.65% 2.91 ps at 0.0576 ns, 12.2 fF | +4.19% 0.59 ps at 0.030494 ns, 1 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=1,B1=0,B2=0 | cell_rise | -8.67% 16.93 ps at 0.4851 ns, 12.2 fF | -1.14% 15.42 ps at 2.1435 ns, 144 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=1,B1=0,B2=0 | rise_transition | -7.31% 12.74 ps at 0.4851 ns, 12.2 fF | -2.18% 0.87 ps at 0.080295 ns, 1 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=1,B1=0,B2=0 | cell_fall | -13.32% 29.28 ps at 1.8852 ns, 12.2 fF | -1.48% 1.71 ps at 2.1435 ns, 3.5184 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=1,B1=0,B2=0 | fall_transition | -8.32% 9.60 ps at 0.4851 ns, 12.2 fF | +2.36% 0.58 ps at 0.030494 ns, 8.9066 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=1,B1=0,B2=1 | cell_rise | -8.25% 17.62 ps at 0.4851 ns, 12.2 fF | -1.05% 15.53 ps at 2.1435 ns, 144 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=1,B1=0,B2=1 | rise_transition | -6.74% 12.86 ps at 0.4851 ns, 12.2 fF | +2.32% 0.92 ps at 0.030494 ns, 1.5997 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=1,B1=0,B2=1 | cell_fall | -14.29% 30.38 ps at 1.8852 ns, 12.2 fF | -1.72% 1.79 ps at 2.1435 ns, 3.5184 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=1,B1=0,B2=1 | fall_transition | -8.29% 9.60 ps at 0.4851 ns, 12.2 fF | +3.00% 0.57 ps at 0.030494 ns, 6.0057 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=1,B1=1,B2=0 | cell_rise | -6.71% 15.38 ps at 0.4851 ns, 12.2 fF | -1.02% 15.25 ps at 2.1435 ns, 144 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=1,B1=1,B2=0 | rise_transition | +6.02% 2.82 ps at 0.0576 ns, 1 fF | -1.05% 0.90 ps at 0.174 ns, 3.5184 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=1,B1=1,B2=0 | cell_fall | -12.19% 26.86 ps at 1.8852 ns, 12.2 fF | -2.40% 0.54 ps at 0.030494 ns, 1.5997 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=1,B1=1,B2=0 | fall_transition | +7.61% 2.89 ps at 0.0576 ns, 12.2 fF | +4.25% 0.60 ps at 0.030494 ns, 1 fF |
| sg13g2_a221oi_1 | C1->Y | A1=1,A2=0,B1=0,B2=0 | cell_rise | -7.03% 14.74 ps at 0.4851 ns, 12.2 fF | -1.12% 15.26 ps at 2.1435 ns, 144 fF |
| sg13g2_a221oi_1 | C1->Y | A1=1,A2=0,B1=0,B2=0 | rise_transition | +7.07% 2.80 ps at 0.0576 ns, 1 fF | +2.21% 0.80 ps at 0.030494 ns, 1 fF |
| sg13g2_a221oi_1 | C1->Y | A1=1,A2=0,B1=0,B2=0 | cell_fall | -11.45% 20.48 ps at 0.9519 ns, 12.2 fF | -2.40% 0.54 ps at 0.030494 ns, 1.5997 fF |
| sg13g2_a221oi_1 | C1->Y | A1=1,A2=0,B1=0,B2=0 | fall_transition | +7.60% 2.89 ps at 0.0576 ns, 12.2 fF | +4.10% 0.58 ps at 0.030494 ns, 1 fF |
| sg13g2_a221oi_1 | C1->Y | A1=1,A2=0,B1=0,B2=1 | cell_rise | -6.70% 15.37 ps at 0.4851 ns, 12.2 fF | -1.02% 15.25 ps at 2.1435 ns, 144 fF |
| sg13g2_a221oi_1 | C1->Y | A1=1,A2=0,B1=0,B2=1 | rise_transition | +6.02% 2.82 ps at 0.0576 ns, 1 fF | -1.05% 0.90 ps at 0.174 ns, 3.5184 fF |
| sg13g2_a221oi_1 | C1->Y | A1=1,A2=0,B1=0,B2=1 | cell_fall | -12.19% 26.86 ps at 1.8852 ns, 12.2 fF | -2.40% 0.54 ps at 0.030494 ns, 1.5997 fF |
| sg13g2_a221oi_1 | C1->Y | A1=1,A2=0,B1=0,B2=1 | fall_transition | +7.61% 2.89 ps at 0.0576 ns, 12.2 fF | +4.25% 0.60 ps at 0.030494 ns, 1 fF |
| sg13g2_a221oi_1 | C1->Y | A1=1,A2=0,B1=1,B2=0 | cell_rise | -5.66% 13.84 ps at 0.4851 ns, 12.2 fF | -0.99% 14.97 ps at 2.1435 ns, 144 fF |
| sg13g2_a221oi_1 | C1->Y | A1=1,A2=0,B1=1,B2=0 | rise_transition | -5.53% 15.05 ps at 0.9519 ns, 12.2 fF | -1.09% 0.78 ps at 0.15182 ns, 1 fF |
| sg13g2_a221oi_1 | C1->Y | A1=1,A2=0,B1=1,B2=0 | cell_fall | -10.78% 14.86 ps at 0.4851 ns, 12.2 fF | -2.35% 0.54 ps at 0.030494 ns, 1.5997 fF |
| sg13g2_a221oi_1 | C1->Y | A1=1,A2=0,B1=1,B2=0 | fall_transition | +8.80% 3.71 ps at 0.0576 ns, 12.2 fF | +2.05% 0.56 ps at 0.030494 ns, 6.0057 fF |
| sg13g2_a22oi_1 | A1->Y | default | cell_rise | -8.23% 23.16 ps at 1.8852 ns, 12.2 fF | -1.51% 1.87 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_a22oi_1 | A1->Y | default | rise_transition | +6.76% 2.06 ps at 0.0576 ns, 1 fF | +1.06% 0.75 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_a22oi_1 | A1->Y | default | cell_fall | -5.83% 8.60 ps at 0.2517 ns, 12.2 fF | -1.72% 2.22 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_a22oi_1 | A1->Y | default | fall_transition | +6.72% 2.54 ps at 0.0576 ns, 1 fF | +1.49% 2.48 ps at 0.2517 ns, 31.2 fF |
| sg13g2_a22oi_1 | A1->Y | A2=1,B1=0,B2=0 | cell_rise | -10.36% 26.16 ps at 1.8852 ns, 12.2 fF | -2.01% 2.21 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_a22oi_1 | A1->Y | A2=1,B1=0,B2=0 | rise_transition | +9.29% 2.18 ps at 0.0576 ns, 1 fF | +1.44% 2.22 ps at 0.2517 ns, 31.2 fF |
| sg13g2_a22oi_1 | A1->Y | A2=1,B1=0,B2=0 | cell_fall | -5.83% 8.60 ps at 0.2517 ns, 12.2 fF | -1.72% 2.22 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_a22oi_1 | A1->Y | A2=1,B1=0,B2=0 | fall_transition | -6.34% 9.36 ps at 0.4851 ns, 12.2 fF | +1.53% 2.45 ps at 0.2517 ns, 31.2 fF |
| sg13g2_a22oi_1 | A1->Y | A2=1,B1=0,B2=1 | cell_rise | -8.23% 23.16 ps at 1.8852 ns, 12.2 fF | -1.51% 1.87 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_a22oi_1 | A1->Y | A2=1,B1=0,B2=1 | rise_transition | +6.76% 2.06 ps at 0.0576 ns, 1 fF | +1.06% 0.75 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_a22oi_1 | A1->Y | A2=1,B1=0,B2=1 | cell_fall | -6.41% 9.25 ps at 0.2517 ns, 12.2 fF | -1.78% 2.23 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_a22oi_1 | A1->Y | A2=1,B1=0,B2=1 | fall_transition | +6.72% 2.54 ps at 0.0576 ns, 1 fF | +1.49% 2.48 ps at 0.2517 ns, 31.2 fF |
| sg13g2_a22oi_1 | A1->Y | A2=1,B1=1,B2=0 | cell_rise | -10.43% 27.18 ps at 1.8852 ns, 12.2 fF | -1.72% 1.97 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_a22oi_1 | A1->Y | A2=1,B1=1,B2=0 | rise_transition | +7.44% 1.89 ps at 0.0576 ns, 1 fF | +1.11% 2.09 ps at 0.2517 ns, 31.2 fF |
| sg13g2_a22oi_1 | A1->Y | A2=1,B1=1,B2=0 | cell_fall | -6.61% 9.46 ps at 0.2517 ns, 12.2 fF | -1.81% 2.24 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_a22oi_1 | A1->Y | A2=1,B1=1,B2=0 | fall_transition | -6.67% 14.18 ps at 0.9519 ns, 12.2 fF | -1.54% 1.37 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_a22oi_1 | A2->Y | default | cell_rise | -6.32% 19.44 ps at 1.8852 ns, 12.2 fF | -1.62% 5.83 ps at 0.9519 ns, 31.2 fF |
| sg13g2_a22oi_1 | A2->Y | default | rise_transition | +4.97% 1.79 ps at 0.0576 ns, 1 fF | -1.60% 2.30 ps at 0.9519 ns, 1.5997 fF |
| sg13g2_a22oi_1 | A2->Y | default | cell_fall | -5.69% 19.01 ps at 1.8852 ns, 12.2 fF | -1.72% 6.05 ps at 0.9519 ns, 31.2 fF |
| sg13g2_a22oi_1 | A2->Y | default | fall_transition | +5.02% 1.81 ps at 0.0576 ns, 1 fF | -1.41% 2.55 ps at 0.9519 ns, 7.7383 fF |
| sg13g2_a22oi_1 | A2->Y | A1=1,B1=0,B2=0 | cell_rise | -7.70% 21.52 ps at 1.8852 ns, 12.2 fF | -1.99% 8.60 ps at 0.9519 ns, 51.9 fF |
| sg13g2_a22oi_1 | A2->Y | A1=1,B1=0,B2=0 | rise_transition | +8.55% 2.33 ps at 0.0576 ns, 1 fF | -1.75% 3.15 ps at 0.9519 ns, 7.7383 fF |
| sg13g2_a22oi_1 | A2->Y | A1=1,B1=0,B2=0 | cell_fall | -5.69% 19.01 ps at 1.8852 ns, 12.2 fF | -1.72% 6.05 ps at 0.9519 ns, 31.2 fF |
| sg13g2_a22oi_1 | A2->Y | A1=1,B1=0,B2=0 | fall_transition | -5.54% 15.57 ps at 1.8852 ns, 12.2 fF | -1.58% 2.63 ps at 0.9519 ns, 7.7383 fF |
| sg13g2_a22oi_1 | A2->Y | A1=1,B1=0,B2=1 | cell_rise | -6.32% 19.44 ps at 1.8852 ns, 12.2 fF | -1.62% 5.83 ps at 0.9519 ns, 31.2 fF |
| sg13g2_a22oi_1 | A2->Y | A1=1,B1=0,B2=1 | rise_transition | -4.67% 14.22 ps at 1.8852 ns, 12.2 fF | -1.51% 2.78 ps at 0.9519 ns, 7.7383 fF |
| sg13g2_a22oi_1 | A2->Y | A1=1,B1=0,B2=1 | cell_fall | -6.05% 14.61 ps at 0.9519 ns, 12.2 fF | -1.76% 6.12 ps at 0.9519 ns, 31.2 fF |
| sg13g2_a22oi_1 | A2->Y | A1=1,B1=0,B2=1 | fall_transition | +5.02% 1.81 ps at 0.0576 ns, 1 fF | -1.41% 2.55 ps at 0.9519 ns, 7.7383 fF |
| sg13g2_a22oi_1 | A2->Y | A1=1,B1=1,B2=0 | cell_rise | -7.69% 22.14 ps at 1.8852 ns, 12.2 fF | -1.74% 3.32 ps at 0.9519 ns, 7.7383 fF |
| sg13g2_a22oi_1 | A2->Y | A1=1,B1=1,B2=0 | rise_transition | -4.95% 14.77 ps at 1.8852 ns, 12.2 fF | -1.61% 2.87 ps at 0.9519 ns, 7.7383 fF |
| sg13g2_a22oi_1 | A2->Y | A1=1,B1=1,B2=0 | cell_fall | -6.42% 20.61 ps at 1.8852 ns, 12.2 fF | -1.81% 3.74 ps at 0.9519 ns, 7.7383 fF |
| sg13g2_a22oi_1 | A2->Y | A1=1,B1=1,B2=0 | fall_transition | -5.86% 16.47 ps at 1.8852 ns, 12.2 fF | -1.62% 2.68 ps at 0.9519 ns, 7.7383 fF |
| sg13g2_a22oi_1 | B1->Y | default | cell_rise | -6.27% 12.64 ps at 0.4851 ns, 12.2 fF | -1.29% 1.34 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_a22oi_1 | B1->Y | default | rise_transition | +7.16% 2.72 ps at 0.0576 ns, 1 fF | -1.18% 0.70 ps at 0.1353 ns, 2.1994 fF |
| sg13g2_a22oi_1 | B1->Y | default | cell_fall | -9.51% 26.92 ps at 1.8852 ns, 12.2 fF | -1.37% 1.12 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_a22oi_1 | B1->Y | default | fall_transition | -4.04% 11.98 ps at 1.8852 ns, 12.2 fF | +2.12% 0.51 ps at 0.030494 ns, 1 fF |
| sg13g2_a22oi_1 | B1->Y | A1=0,A2=0,B2=1 | cell_rise | -8.31% 23.03 ps at 1.8852 ns, 12.2 fF | -1.89% 1.60 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_a22oi_1 | B1->Y | A1=0,A2=0,B2=1 | rise_transition | -7.69% 11.36 ps at 0.4851 ns, 12.2 fF | +2.15% 0.66 ps at 0.030494 ns, 3.5184 fF |
| sg13g2_a22oi_1 | B1->Y | A1=0,A2=0,B2=1 | cell_fall | -9.62% 27.23 ps at 1.8852 ns, 12.2 fF | -1.39% 1.12 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_a22oi_1 | B1->Y | A1=0,A2=0,B2=1 | fall_transition | -6.13% 16.64 ps at 1.8852 ns, 12.2 fF | +2.84% 0.53 ps at 0.030494 ns, 1.5997 fF |
| sg13g2_a22oi_1 | B1->Y | A1=0,A2=1,B2=1 | cell_rise | -7.55% 11.04 ps at 0.2517 ns, 12.2 fF | -1.64% 1.58 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_a22oi_1 | B1->Y | A1=0,A2=1,B2=1 | rise_transition | -7.20% 11.91 ps at 0.4851 ns, 12.2 fF | +2.42% 0.71 ps at 0.030494 ns, 1 fF |
| sg13g2_a22oi_1 | B1->Y | A1=0,A2=1,B2=1 | cell_fall | -10.37% 28.51 ps at 1.8852 ns, 12.2 fF | -1.44% 3.39 ps at 2.1435 ns, 7.7383 fF |
| sg13g2_a22oi_1 | B1->Y | A1=0,A2=1,B2=1 | fall_transition | -6.30% 17.39 ps at 1.8852 ns, 12.2 fF | +2.82% 0.52 ps at 0.030494 ns, 1.5997 fF |
| sg13g2_a22oi_1 | B1->Y | A1=1,A2=0,B2=1 | cell_rise | -6.27% 12.64 ps at 0.4851 ns, 12.2 fF | -1.29% 1.34 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_a22oi_1 | B1->Y | A1=1,A2=0,B2=1 | rise_transition | +7.16% 2.72 ps at 0.0576 ns, 1 fF | -1.18% 0.70 ps at 0.1353 ns, 2.1994 fF |
| sg13g2_a22oi_1 | B1->Y | A1=1,A2=0,B2=1 | cell_fall | -9.29% 26.17 ps at 1.8852 ns, 12.2 fF | -1.37% 1.12 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_a22oi_1 | B1->Y | A1=1,A2=0,B2=1 | fall_transition | -4.04% 11.98 ps at 1.8852 ns, 12.2 fF | +2.12% 0.51 ps at 0.030494 ns, 1 fF |
| sg13g2_a22oi_1 | B2->Y | default | cell_rise | -8.01% 25.07 ps at 1.8852 ns, 12.2 fF | -1.64% 1.59 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_a22oi_1 | B2->Y | default | rise_transition | -6.90% 11.44 ps at 0.4851 ns, 12.2 fF | +2.67% 0.78 ps at 0.030494 ns, 1 fF |
| sg13g2_a22oi_1 | B2->Y | default | cell_fall | -9.28% 12.01 ps at 0.2517 ns, 12.2 fF | -1.94% 1.61 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_a22oi_1 | B2->Y | default | fall_transition | +6.07% 4.04 ps at 0.0576 ns, 12.2 fF | +1.96% 1.83 ps at 0.1353 ns, 17.02 fF |
| sg13g2_a22oi_1 | B2->Y | A1=0,A2=0,B1=1 | cell_rise | -11.43% 28.30 ps at 1.8852 ns, 12.2 fF | -2.14% 1.66 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_a22oi_1 | B2->Y | A1=0,A2=0,B1=1 | rise_transition | -7.91% 11.40 ps at 0.4851 ns, 12.2 fF | +2.93% 0.78 ps at 0.030494 ns, 3.5184 fF |
| sg13g2_a22oi_1 | B2->Y | A1=0,A2=0,B1=1 | cell_fall | -9.36% 12.00 ps at 0.2517 ns, 12.2 fF | -1.94% 1.59 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_a22oi_1 | B2->Y | A1=0,A2=0,B1=1 | fall_transition | -7.67% 10.58 ps at 0.4851 ns, 12.2 fF | +1.95% 1.68 ps at 0.1353 ns, 17.02 fF |
| sg13g2_a22oi_1 | B2->Y | A1=0,A2=1,B1=1 | cell_rise | -10.18% 29.52 ps at 1.8852 ns, 12.2 fF | -2.01% 1.78 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_a22oi_1 | B2->Y | A1=0,A2=1,B1=1 | rise_transition | -7.49% 12.03 ps at 0.4851 ns, 12.2 fF | +2.99% 0.80 ps at 0.030494 ns, 1.5997 fF |
| sg13g2_a22oi_1 | B2->Y | A1=0,A2=1,B1=1 | cell_fall | -10.00% 29.55 ps at 1.8852 ns, 12.2 fF | -1.97% 1.62 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_a22oi_1 | B2->Y | A1=0,A2=1,B1=1 | fall_transition | -7.61% 10.55 ps at 0.4851 ns, 12.2 fF | +2.01% 1.72 ps at 0.1353 ns, 17.02 fF |
| sg13g2_a22oi_1 | B2->Y | A1=1,A2=0,B1=1 | cell_rise | -8.01% 25.07 ps at 1.8852 ns, 12.2 fF | -1.64% 1.59 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_a22oi_1 | B2->Y | A1=1,A2=0,B1=1 | rise_transition | -6.90% 11.44 ps at 0.4851 ns, 12.2 fF | +2.67% 0.78 ps at 0.030494 ns, 1 fF |
| sg13g2_a22oi_1 | B2->Y | A1=1,A2=0,B1=1 | cell_fall | -9.28% 12.01 ps at 0.2517 ns, 12.2 fF | -1.94% 1.61 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_a22oi_1 | B2->Y | A1=1,A2=0,B1=1 | fall_transition | +6.07% 4.04 ps at 0.0576 ns, 12.2 fF | +1.96% 1.83 ps at 0.1353 ns, 17.02 fF |
| sg13g2_a21o_1 | A1->X | default | cell_rise | -3.98% 9.70 ps at 0.9519 ns, 12.2 fF | -1.65% 2.70 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_a21o_1 | A1->X | default | rise_transition | -4.72% 3.91 ps at 2.5074 ns, 12.2 fF | -2.05% 0.82 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_a21o_1 | A1->X | default | cell_fall | -5.41% 12.05 ps at 1.8852 ns, 12.2 fF | -2.18% 5.15 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a21o_1 | A1->X | default | fall_transition | -6.01% 4.39 ps at 1.8852 ns, 12.2 fF | -2.14% 0.82 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_a21o_1 | A2->X | default | cell_rise | -4.02% 12.21 ps at 1.8852 ns, 12.2 fF | -1.55% 2.41 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_a21o_1 | A2->X | default | rise_transition | -5.01% 3.56 ps at 1.8852 ns, 12.2 fF | -1.35% 0.53 ps at 1.0813 ns, 2.9187 fF |
| sg13g2_a21o_1 | A2->X | default | cell_fall | -4.58% 11.78 ps at 1.8852 ns, 12.2 fF | -1.52% 1.29 ps at 0.0576 ns, 2.9187 fF |
| sg13g2_a21o_1 | A2->X | default | fall_transition | -5.67% 3.88 ps at 1.8852 ns, 12.2 fF | -1.78% 0.50 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_a21o_1 | B1->X | default | cell_rise | -5.98% 11.32 ps at 0.9519 ns, 12.2 fF | -2.44% 1.44 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_a21o_1 | B1->X | default | rise_transition | +5.52% 2.25 ps at 0.174 ns, 12.2 fF | -2.48% 1.17 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_a21o_1 | B1->X | default | cell_fall | -4.17% 12.14 ps at 1.8852 ns, 12.2 fF | -1.65% 4.26 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_a21o_1 | B1->X | default | fall_transition | -4.78% 3.47 ps at 1.8852 ns, 12.2 fF | -1.68% 0.67 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_a21o_1 | B1->X | A1=0,A2=0 | cell_rise | -5.25% 11.75 ps at 1.8852 ns, 12.2 fF | -2.16% 1.20 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_a21o_1 | B1->X | A1=0,A2=0 | rise_transition | -5.15% 3.88 ps at 1.8852 ns, 12.2 fF | -2.13% 0.82 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_a21o_1 | B1->X | A1=0,A2=0 | cell_fall | -4.92% 11.17 ps at 1.8852 ns, 12.2 fF | -2.14% 1.40 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_a21o_1 | B1->X | A1=0,A2=0 | fall_transition | -4.76% 3.34 ps at 1.8852 ns, 12.2 fF | -1.84% 0.69 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_a21o_1 | B1->X | A1=0,A2=1 | cell_rise | -5.65% 11.99 ps at 1.8852 ns, 12.2 fF | -2.18% 1.21 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_a21o_1 | B1->X | A1=0,A2=1 | rise_transition | -5.26% 4.01 ps at 1.8852 ns, 12.2 fF | -2.18% 0.85 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_a21o_1 | B1->X | A1=0,A2=1 | cell_fall | -4.42% 8.98 ps at 0.9519 ns, 12.2 fF | -1.69% 4.61 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a21o_1 | B1->X | A1=0,A2=1 | fall_transition | -4.78% 3.47 ps at 1.8852 ns, 12.2 fF | -1.68% 0.67 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_a21o_1 | B1->X | A1=1,A2=0 | cell_rise | -5.98% 11.32 ps at 0.9519 ns, 12.2 fF | -2.44% 1.44 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_a21o_1 | B1->X | A1=1,A2=0 | rise_transition | +5.52% 2.25 ps at 0.174 ns, 12.2 fF | -2.48% 1.17 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_a21o_1 | B1->X | A1=1,A2=0 | cell_fall | -4.17% 12.14 ps at 1.8852 ns, 12.2 fF | -1.65% 4.26 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_a21o_1 | B1->X | A1=1,A2=0 | fall_transition | -4.52% 3.18 ps at 1.8852 ns, 12.2 fF | -1.73% 0.67 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_a21o_2 | A1->X | default | cell_rise | -4.71% 11.98 ps at 0.9519 ns, 23.9 fF | -1.91% 6.55 ps at 1.8852 ns, 32.347 fF |
| sg13g2_a21o_2 | A1->X | default | rise_transition | -5.24% 4.30 ps at 1.8852 ns, 23.9 fF | -1.75% 1.23 ps at 1.8852 ns, 12.367 fF |
| sg13g2_a21o_2 | A1->X | default | cell_fall | -4.68% 4.74 ps at 0.0186 ns, 23.9 fF | -2.07% 6.26 ps at 1.8852 ns, 32.347 fF |
| sg13g2_a21o_2 | A1->X | default | fall_transition | -5.42% 4.30 ps at 1.8852 ns, 23.9 fF | -1.59% 1.38 ps at 1.8852 ns, 32.347 fF |
| sg13g2_a21o_2 | A2->X | default | cell_rise | -4.65% 11.14 ps at 0.9519 ns, 23.9 fF | -1.99% 6.38 ps at 1.8852 ns, 32.347 fF |
| sg13g2_a21o_2 | A2->X | default | rise_transition | -5.50% 4.24 ps at 1.8852 ns, 23.9 fF | -1.85% 1.19 ps at 1.8852 ns, 12.367 fF |
| sg13g2_a21o_2 | A2->X | default | cell_fall | -4.54% 5.53 ps at 0.0576 ns, 23.9 fF | -1.83% 6.14 ps at 1.8852 ns, 32.347 fF |
| sg13g2_a21o_2 | A2->X | default | fall_transition | -5.22% 3.93 ps at 1.8852 ns, 23.9 fF | -1.56% 0.99 ps at 1.8852 ns, 12.367 fF |
| sg13g2_a21o_2 | B1->X | default | cell_rise | -6.58% 13.23 ps at 0.9519 ns, 23.9 fF | -2.16% 3.94 ps at 0.9519 ns, 12.367 fF |
| sg13g2_a21o_2 | B1->X | default | rise_transition | -4.32% 3.81 ps at 1.8852 ns, 23.9 fF | -1.78% 1.01 ps at 0.9519 ns, 12.367 fF |
| sg13g2_a21o_2 | B1->X | default | cell_fall | -4.83% 4.93 ps at 0.0186 ns, 23.9 fF | -1.46% 3.81 ps at 0.9519 ns, 12.367 fF |
| sg13g2_a21o_2 | B1->X | default | fall_transition | -4.54% 3.73 ps at 1.8852 ns, 23.9 fF | -1.42% 0.76 ps at 0.9519 ns, 12.367 fF |
| sg13g2_a21o_2 | B1->X | A1=0,A2=0 | cell_rise | -5.89% 11.16 ps at 0.9519 ns, 23.9 fF | -2.04% 3.52 ps at 0.9519 ns, 12.367 fF |
| sg13g2_a21o_2 | B1->X | A1=0,A2=0 | rise_transition | -5.42% 4.41 ps at 1.8852 ns, 23.9 fF | -1.85% 0.92 ps at 0.9519 ns, 12.367 fF |
| sg13g2_a21o_2 | B1->X | A1=0,A2=0 | cell_fall | -4.87% 3.78 ps at 0.0186 ns, 23.9 fF | -1.59% 3.40 ps at 0.9519 ns, 12.367 fF |
| sg13g2_a21o_2 | B1->X | A1=0,A2=0 | fall_transition | -4.79% 3.78 ps at 1.8852 ns, 23.9 fF | -1.52% 0.77 ps at 0.9519 ns, 12.367 fF |
| sg13g2_a21o_2 | B1->X | A1=0,A2=1 | cell_rise | -6.17% 13.86 ps at 1.8852 ns, 23.9 fF | -2.16% 3.64 ps at 0.9519 ns, 12.367 fF |
| sg13g2_a21o_2 | B1->X | A1=0,A2=1 | rise_transition | -5.44% 4.48 ps at 1.8852 ns, 23.9 fF | -1.87% 0.94 ps at 0.9519 ns, 12.367 fF |
| sg13g2_a21o_2 | B1->X | A1=0,A2=1 | cell_fall | -5.11% 4.73 ps at 0.0186 ns, 23.9 fF | -1.45% 3.46 ps at 0.9519 ns, 12.367 fF |
| sg13g2_a21o_2 | B1->X | A1=0,A2=1 | fall_transition | -4.54% 3.73 ps at 1.8852 ns, 23.9 fF | -1.42% 0.76 ps at 0.9519 ns, 12.367 fF |
| sg13g2_a21o_2 | B1->X | A1=1,A2=0 | cell_rise | -6.58% 13.23 ps at 0.9519 ns, 23.9 fF | -2.16% 3.94 ps at 0.9519 ns, 12.367 fF |
| sg13g2_a21o_2 | B1->X | A1=1,A2=0 | rise_transition | -4.32% 3.81 ps at 1.8852 ns, 23.9 fF | -1.78% 1.01 ps at 0.9519 ns, 12.367 fF |
| sg13g2_a21o_2 | B1->X | A1=1,A2=0 | cell_fall | -4.83% 4.93 ps at 0.0186 ns, 23.9 fF | -1.46% 3.81 ps at 0.9519 ns, 12.367 fF |
| sg13g2_a21o_2 | B1->X | A1=1,A2=0 | fall_transition | -4.88% 3.93 ps at 1.8852 ns, 23.9 fF | -1.38% 0.73 ps at 0.9519 ns, 12.367 fF |
| sg13g2_a21oi_2 | A1->Y | default | cell_rise | -14.61% 34.88 ps at 1.8852 ns, 23.9 fF | -1.41% 1.39 ps at 0.2517 ns, 14.478 fF |
| sg13g2_a21oi_2 | A1->Y | default | rise_transition | -6.30% 17.76 ps at 1.8852 ns, 23.9 fF | +3.56% 0.58 ps at 0.030494 ns, 2.1164 fF |
| sg13g2_a21oi_2 | A1->Y | default | cell_fall | -9.21% 12.10 ps at 0.2517 ns, 23.9 fF | -1.75% 2.78 ps at 0.2517 ns, 37.869 fF |
| sg13g2_a21oi_2 | A1->Y | default | fall_transition | -9.27% 12.77 ps at 0.4851 ns, 23.9 fF | +1.54% 3.37 ps at 0.2517 ns, 103.8 fF |
| sg13g2_a21oi_2 | A2->Y | default | cell_rise | -10.43% 27.68 ps at 1.8852 ns, 23.9 fF | -1.90% 1.93 ps at 0.2517 ns, 12.367 fF |
| sg13g2_a21oi_2 | A2->Y | default | rise_transition | -6.92% 19.45 ps at 1.8852 ns, 23.9 fF | +1.87% 0.93 ps at 0.069494 ns, 12.367 fF |
| sg13g2_a21oi_2 | A2->Y | default | cell_fall | -8.89% 26.15 ps at 1.8852 ns, 23.9 fF | -1.97% 1.95 ps at 0.2517 ns, 12.367 fF |
| sg13g2_a21oi_2 | A2->Y | default | fall_transition | -7.92% 21.23 ps at 1.8852 ns, 23.9 fF | +1.91% 0.76 ps at 0.069494 ns, 12.367 fF |
| sg13g2_a21oi_2 | B1->Y | default | cell_rise | -9.89% 13.64 ps at 0.2517 ns, 23.9 fF | -0.89% 15.00 ps at 2.3099 ns, 480 fF |
| sg13g2_a21oi_2 | B1->Y | default | rise_transition | -9.51% 14.71 ps at 0.4851 ns, 23.9 fF | +2.44% 0.74 ps at 0.030494 ns, 5.5355 fF |
| sg13g2_a21oi_2 | B1->Y | default | cell_fall | -14.39% 18.65 ps at 0.4851 ns, 23.9 fF | -2.40% 0.53 ps at 0.030494 ns, 5.5355 fF |
| sg13g2_a21oi_2 | B1->Y | default | fall_transition | +7.46% 2.63 ps at 0.0576 ns, 23.9 fF | +2.48% 0.56 ps at 0.030494 ns, 14.478 fF |
| sg13g2_a21oi_2 | B1->Y | A1=0,A2=0 | cell_rise | -13.46% 15.29 ps at 0.2517 ns, 23.9 fF | -2.47% 0.60 ps at 0.030494 ns, 3.4228 fF |
| sg13g2_a21oi_2 | B1->Y | A1=0,A2=0 | rise_transition | -10.95% 10.58 ps at 0.2517 ns, 23.9 fF | +1.99% 0.70 ps at 0.030494 ns, 14.478 fF |
| sg13g2_a21oi_2 | B1->Y | A1=0,A2=0 | cell_fall | -14.94% 33.29 ps at 1.8852 ns, 23.9 fF | -2.40% 0.52 ps at 0.030494 ns, 5.5355 fF |
| sg13g2_a21oi_2 | B1->Y | A1=0,A2=0 | fall_transition | -11.70% 8.55 ps at 0.2517 ns, 23.9 fF | +3.10% 0.60 ps at 0.030494 ns, 14.478 fF |
| sg13g2_a21oi_2 | B1->Y | A1=0,A2=1 | cell_rise | -12.62% 16.28 ps at 0.2517 ns, 23.9 fF | -2.73% 0.67 ps at 0.030494 ns, 1.8078 fF |
| sg13g2_a21oi_2 | B1->Y | A1=0,A2=1 | rise_transition | -10.38% 15.57 ps at 0.4851 ns, 23.9 fF | +2.28% 0.77 ps at 0.030494 ns, 8.9524 fF |
| sg13g2_a21oi_2 | B1->Y | A1=0,A2=1 | cell_fall | -16.49% 35.17 ps at 1.8852 ns, 23.9 fF | -2.44% 0.53 ps at 0.030494 ns, 5.5355 fF |
| sg13g2_a21oi_2 | B1->Y | A1=0,A2=1 | fall_transition | -11.56% 8.46 ps at 0.2517 ns, 23.9 fF | +3.13% 0.60 ps at 0.030494 ns, 14.478 fF |
| sg13g2_a21oi_2 | B1->Y | A1=1,A2=0 | cell_rise | -9.89% 13.64 ps at 0.2517 ns, 23.9 fF | -0.89% 15.00 ps at 2.3099 ns, 480 fF |
| sg13g2_a21oi_2 | B1->Y | A1=1,A2=0 | rise_transition | -9.51% 14.71 ps at 0.4851 ns, 23.9 fF | +2.44% 0.74 ps at 0.030494 ns, 5.5355 fF |
| sg13g2_a21oi_2 | B1->Y | A1=1,A2=0 | cell_fall | -14.39% 18.65 ps at 0.4851 ns, 23.9 fF | -2.40% 0.53 ps at 0.030494 ns, 5.5355 fF |
| sg13g2_a21oi_2 | B1->Y | A1=1,A2=0 | fall_transition | +7.46% 2.63 ps at 0.0576 ns, 23.9 fF | +2.48% 0.56 ps at 0.030494 ns, 14.478 fF |
| sg13g2_o21ai_1 | A1->Y | default | cell_rise | -6.28% 22.56 ps at 1.8852 ns, 12.2 fF | -1.35% 2.33 ps at 0.4851 ns, 7.7383 fF |
| sg13g2_o21ai_1 | A1->Y | default | rise_transition | -5.37% 16.45 ps at 1.8852 ns, 12.2 fF | +1.96% 0.79 ps at 0.069494 ns, 1.5997 fF |
| sg13g2_o21ai_1 | A1->Y | default | cell_fall | -9.08% 22.71 ps at 1.8852 ns, 12.2 fF | -2.08% 2.80 ps at 0.4851 ns, 7.7383 fF |
| sg13g2_o21ai_1 | A1->Y | default | fall_transition | -6.10% 17.24 ps at 1.8852 ns, 12.2 fF | +1.81% 0.69 ps at 0.069494 ns, 4.8374 fF |
| sg13g2_o21ai_1 | A2->Y | default | cell_rise | -6.68% 14.92 ps at 0.4851 ns, 12.2 fF | -1.61% 0.92 ps at 0.069494 ns, 1 fF |
| sg13g2_o21ai_1 | A2->Y | default | rise_transition | -7.16% 12.69 ps at 0.4851 ns, 12.2 fF | +2.06% 1.16 ps at 0.069494 ns, 4.0496 fF |
| sg13g2_o21ai_1 | A2->Y | default | cell_fall | -14.45% 30.60 ps at 1.8852 ns, 12.2 fF | -1.72% 0.74 ps at 0.069494 ns, 1.5997 fF |
| sg13g2_o21ai_1 | A2->Y | default | fall_transition | -6.44% 17.97 ps at 1.8852 ns, 12.2 fF | +2.16% 0.77 ps at 0.069494 ns, 6.0057 fF |
| sg13g2_o21ai_1 | B1->Y | default | cell_rise | -10.59% 12.43 ps at 0.2517 ns, 12.2 fF | -1.84% 2.29 ps at 0.2067 ns, 17.02 fF |
| sg13g2_o21ai_1 | B1->Y | default | rise_transition | +6.45% 3.66 ps at 0.0576 ns, 12.2 fF | +2.12% 0.68 ps at 0.030494 ns, 4.8374 fF |
| sg13g2_o21ai_1 | B1->Y | default | cell_fall | -8.04% 23.24 ps at 1.8852 ns, 12.2 fF | -1.53% 5.38 ps at 2.1435 ns, 17.02 fF |
| sg13g2_o21ai_1 | B1->Y | default | fall_transition | -7.38% 10.40 ps at 0.4851 ns, 12.2 fF | +3.55% 0.74 ps at 0.030494 ns, 1 fF |
| sg13g2_o21ai_1 | B1->Y | A1=0,A2=1 | cell_rise | -11.15% 30.23 ps at 1.8852 ns, 12.2 fF | -1.89% 2.33 ps at 0.2067 ns, 17.02 fF |
| sg13g2_o21ai_1 | B1->Y | A1=0,A2=1 | rise_transition | -9.16% 11.93 ps at 0.4851 ns, 12.2 fF | +2.25% 0.72 ps at 0.030494 ns, 7.7383 fF |
| sg13g2_o21ai_1 | B1->Y | A1=0,A2=1 | cell_fall | -11.29% 29.25 ps at 1.8852 ns, 12.2 fF | -1.89% 6.12 ps at 2.1435 ns, 17.02 fF |
| sg13g2_o21ai_1 | B1->Y | A1=0,A2=1 | fall_transition | -8.51% 11.51 ps at 0.4851 ns, 12.2 fF | +3.19% 0.77 ps at 0.030494 ns, 3.5184 fF |
| sg13g2_o21ai_1 | B1->Y | A1=1,A2=0 | cell_rise | -10.59% 12.43 ps at 0.2517 ns, 12.2 fF | -1.84% 2.29 ps at 0.2067 ns, 17.02 fF |
| sg13g2_o21ai_1 | B1->Y | A1=1,A2=0 | rise_transition | +6.45% 3.66 ps at 0.0576 ns, 12.2 fF | +2.12% 0.68 ps at 0.030494 ns, 4.8374 fF |
| sg13g2_o21ai_1 | B1->Y | A1=1,A2=0 | cell_fall | -8.04% 23.24 ps at 1.8852 ns, 12.2 fF | -1.53% 5.38 ps at 2.1435 ns, 17.02 fF |
| sg13g2_o21ai_1 | B1->Y | A1=1,A2=0 | fall_transition | -7.38% 10.40 ps at 0.4851 ns, 12.2 fF | +3.55% 0.74 ps at 0.030494 ns, 1 fF |
| sg13g2_o21ai_1 | B1->Y | A1=1,A2=1 | cell_rise | -10.94% 12.69 ps at 0.2517 ns, 12.2 fF | -1.88% 2.31 ps at 0.2067 ns, 17.02 fF |
| sg13g2_o21ai_1 | B1->Y | A1=1,A2=1 | rise_transition | -9.25% 8.37 ps at 0.2517 ns, 12.2 fF | +2.34% 0.75 ps at 0.030494 ns, 7.7383 fF |
| sg13g2_o21ai_1 | B1->Y | A1=1,A2=1 | cell_fall | -12.45% 28.20 ps at 1.8852 ns, 12.2 fF | -2.08% 5.93 ps at 2.1435 ns, 17.02 fF |
| sg13g2_o21ai_1 | B1->Y | A1=1,A2=1 | fall_transition | -9.00% 7.72 ps at 0.2517 ns, 12.2 fF | +2.44% 0.73 ps at 0.030494 ns, 7.7383 fF |

### Cost

Points are arc-state points (both output edges, a coarse and a measured transient each). CPU seconds are GNU time's user plus system seconds of each ngspice deck, as the deck's cache entry recorded them when it ran (so a study read back from the cache states the cost of the runs behind it), summed; the study's decks and the final sweep's are counted apart. The check round alone runs (n1 - 1) n2 + n1 (n2 - 1) + (n1 - 1)(n2 - 1) midpoints on an n1 x n2 grid: 120 on 7 x 7, 2.45 times its 49 points.

| cell | arc-states | final grid points | study points | study / grid | study decks | study CPU s | CPU s a point | sweep CPU s |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| sg13g2_a221oi_1 | 21 | 3012 | 14205 | 4.72 | 353 | 3706.3 | 0.261 | 890.6 |
| sg13g2_a22oi_1 | 12 | 1545 | 7176 | 4.64 | 180 | 1426.0 | 0.199 | 336.1 |
| sg13g2_a21o_1 | 5 | 360 | 1475 | 4.10 | 38 | 331.1 | 0.224 | 82.8 |
| sg13g2_a21o_2 | 5 | 456 | 2000 | 4.39 | 52 | 435.5 | 0.218 | 105.1 |
| sg13g2_a21oi_2 | 5 | 1105 | 5429 | 4.91 | 138 | 786.0 | 0.145 | 186.2 |
| sg13g2_o21ai_1 | 5 | 673 | 3119 | 4.63 | 80 | 470.1 | 0.151 | 114.3 |
| all | | 7151 | 33404 | 4.67 | | 7154.9 | 0.214 | 1715.1 |

This run ran 847 of the 847 decks (study and final sweep) and read the other 0 from the cache, where an earlier run of the same deck text left them with their CPU seconds.

### Second simulation

Every grid point was run twice: in the loop (its own deck and window) and in the final sweep (a chain deck). The two must agree within 0.25% at every grid point (an arc past it fails its check). Greatest differences:
- 0.000%, 0.000 ps: rise_delay of sg13g2_a221oi_1 A1 Y state A2=1,B1=0,B2=0,C1=0 at slew 0.0186 ns, load 1 fF
- 0.000%, 0.000 ps: rise_delay of sg13g2_a221oi_1 A1 Y state A2=1,B1=0,B2=0,C1=0 at slew 0.0186 ns, load 1 fF

### Left out

None: every arc's check round passed.
## Run: midpoints 2026-12-24 20:04 UTC

Cells: sg13g2_and2_1 sg13g2_and2_2 sg13g2_and3_1 sg13g2_and3_2 sg13g2_and4_1 sg13g2_and4_2 sg13g2_or2_1 sg13g2_or2_2 sg13g2_or3_1 sg13g2_or3_2 sg13g2_or4_1 sg13g2_or4_2 sg13g2_xor2_1 sg13g2_mux2_2

Command: `alvos midpoints -corner fast_1p32V_m40C -cells {sg13g2_and2_1 sg13g2_and2_2 sg13g2_and3_1 sg13g2_and3_2 sg13g2_and4_1 sg13g2_and4_2 sg13g2_or2_1 sg13g2_or2_2 sg13g2_or3_1 sg13g2_or3_2 sg13g2_or4_1 sg13g2_or4_2 sg13g2_xor2_1 sg13g2_mux2_2} -jobs 2 -rounds 6 -ratio 1.2`, run in 72 min 28 s wall on this machine (decks found in the cache are not run again) with ngspice-45. Its lines in grids/fast_1p32V_m40C.tsv name this run.

Limits: at most 6 insertion rounds; an interval whose ends lie within a ratio of 1.2 is not split.

### Arcs

| cell | arc | index_1 (ns) count, added | index_2 (pF) count, added | rounds | check |
|---|---|---|---|---:|---|
| sg13g2_and2_1 | A->X | 8: 0.042388 | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_and2_1 | B->X | 8: 0.042388 | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_and2_2 | A->X | 7:  | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_and2_2 | B->X | 7:  | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_and3_1 | A->X | 8: 0.042388 | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_and3_1 | B->X | 7:  | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_and3_1 | C->X | 7:  | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_and3_2 | A->X | 8: 1.7796 | 10: 0.00684105, 0.0178931, 0.0289378 | 3 | pass |
| sg13g2_and3_2 | B->X | 7:  | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_and3_2 | C->X | 7:  | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_and4_1 | A->X | 9: 0.042388, 1.7796 | 10: 0.0021994, 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_and4_1 | B->X | 7:  | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_and4_1 | C->X | 7:  | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_and4_1 | D->X | 7:  | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_and4_2 | A->X | 8: 1.7796 | 10: 0.00684105, 0.0178931, 0.0289378 | 3 | pass |
| sg13g2_and4_2 | B->X | 7:  | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_and4_2 | C->X | 7:  | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_and4_2 | D->X | 7:  | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_or2_1 | A->X | 8: 0.042388 | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_or2_1 | B->X | 8: 0.042388 | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_or2_2 | A->X | 7:  | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_or2_2 | B->X | 8: 0.042388 | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_or3_1 | A->X | 7:  | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_or3_1 | B->X | 7:  | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_or3_1 | C->X | 8: 0.042388 | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_or3_2 | A->X | 7:  | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_or3_2 | B->X | 7:  | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_or3_2 | C->X | 7:  | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_or4_1 | A->X | 7:  | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_or4_1 | B->X | 7:  | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_or4_1 | C->X | 7:  | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_or4_1 | D->X | 8: 0.042388 | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_or4_2 | A->X | 7:  | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_or4_2 | B->X | 7:  | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_or4_2 | C->X | 7:  | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_or4_2 | D->X | 8: 1.7796 | 10: 0.00684105, 0.0178931, 0.0289378 | 3 | pass |
| sg13g2_xor2_1 | A->X | 9: 0.042388, 1.7796 | 11: 0.0021994, 0.00483736, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_xor2_1 | B->X | 10: 0.042388, 0.12965, 1.7796 | 13: 0.0021994, 0.00326179, 0.00483736, 0.00717398, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_mux2_2 | A0->X | 10: 0.45943, 0.89963, 1.7796 | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_mux2_2 | A1->X | 7:  | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_mux2_2 | S->X | 7:  | 9: 0.00684105, 0.0178931 | 2 | pass |

### Tables

Worst midpoint error of each table on the kit's grid (first round) and in the check round; the worst is the point furthest past the bar (the smaller of its two ratios to 5% and 2 ps). Errors are table minus ngspice.

| cell | arc | group | table | kit grid | check round |
|---|---|---|---|---|---|
| sg13g2_and2_1 | A->X | default | cell_rise | -4.63% 9.48 ps at 0.9519 ns, 12.2 fF | -1.82% 1.23 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_and2_1 | A->X | default | rise_transition | -5.14% 4.06 ps at 1.8852 ns, 12.2 fF | -1.91% 0.79 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_and2_1 | A->X | default | cell_fall | -5.49% 11.44 ps at 1.8852 ns, 12.2 fF | -2.31% 1.39 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_and2_1 | A->X | default | fall_transition | -4.83% 3.45 ps at 1.8852 ns, 12.2 fF | -1.92% 0.73 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_and2_1 | B->X | default | cell_rise | -4.71% 11.91 ps at 1.8852 ns, 12.2 fF | -1.84% 4.91 ps at 1.8852 ns, 17.02 fF |
| sg13g2_and2_1 | B->X | default | rise_transition | -5.68% 4.32 ps at 1.8852 ns, 12.2 fF | -2.14% 0.83 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_and2_1 | B->X | default | cell_fall | -4.64% 11.29 ps at 1.8852 ns, 12.2 fF | -1.87% 1.22 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_and2_1 | B->X | default | fall_transition | -4.31% 2.83 ps at 1.8852 ns, 12.2 fF | -1.94% 0.69 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_and2_2 | A->X | default | cell_rise | -4.81% 11.71 ps at 0.9519 ns, 23.9 fF | -1.93% 6.40 ps at 1.8852 ns, 32.347 fF |
| sg13g2_and2_2 | A->X | default | rise_transition | -4.88% 4.34 ps at 1.8852 ns, 23.9 fF | +5.15% 0.72 ps at 0.0576 ns, 1 fF |
| sg13g2_and2_2 | A->X | default | cell_fall | -5.27% 11.07 ps at 0.9519 ns, 23.9 fF | -2.31% 6.27 ps at 1.8852 ns, 32.347 fF |
| sg13g2_and2_2 | A->X | default | fall_transition | -4.68% 3.78 ps at 1.8852 ns, 23.9 fF | +8.85% 0.95 ps at 0.0576 ns, 1 fF |
| sg13g2_and2_2 | B->X | default | cell_rise | -4.80% 11.05 ps at 0.9519 ns, 23.9 fF | -2.02% 6.29 ps at 1.8852 ns, 32.347 fF |
| sg13g2_and2_2 | B->X | default | rise_transition | -5.16% 4.27 ps at 1.8852 ns, 23.9 fF | -1.66% 0.86 ps at 0.9519 ns, 12.367 fF |
| sg13g2_and2_2 | B->X | default | cell_fall | -4.84% 11.09 ps at 0.9519 ns, 23.9 fF | -2.05% 6.18 ps at 1.8852 ns, 32.347 fF |
| sg13g2_and2_2 | B->X | default | fall_transition | -4.68% 3.56 ps at 1.8852 ns, 23.9 fF | +6.14% 0.69 ps at 0.0576 ns, 1 fF |
| sg13g2_and3_1 | A->X | default | cell_rise | -4.20% 10.26 ps at 0.9519 ns, 12.2 fF | -1.55% 5.30 ps at 1.8852 ns, 17.02 fF |
| sg13g2_and3_1 | A->X | default | rise_transition | -5.60% 4.65 ps at 1.8852 ns, 12.2 fF | -1.84% 0.82 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_and3_1 | A->X | default | cell_fall | -5.99% 12.29 ps at 1.8852 ns, 12.2 fF | -2.45% 4.20 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_and3_1 | A->X | default | fall_transition | -5.48% 4.03 ps at 1.8852 ns, 12.2 fF | -2.05% 0.80 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_and3_1 | B->X | default | cell_rise | -4.20% 10.09 ps at 0.9519 ns, 12.2 fF | -1.62% 5.37 ps at 1.8852 ns, 17.02 fF |
| sg13g2_and3_1 | B->X | default | rise_transition | -6.21% 5.05 ps at 1.8852 ns, 12.2 fF | -2.05% 0.87 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_and3_1 | B->X | default | cell_fall | -5.13% 12.23 ps at 1.8852 ns, 12.2 fF | -2.21% 1.40 ps at 0.0576 ns, 2.9187 fF |
| sg13g2_and3_1 | B->X | default | fall_transition | -5.06% 3.47 ps at 1.8852 ns, 12.2 fF | -2.04% 0.75 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_and3_1 | C->X | default | cell_rise | -4.36% 12.36 ps at 1.8852 ns, 12.2 fF | -1.72% 5.13 ps at 1.8852 ns, 17.02 fF |
| sg13g2_and3_1 | C->X | default | rise_transition | -6.33% 5.06 ps at 1.8852 ns, 12.2 fF | -2.17% 0.87 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_and3_1 | C->X | default | cell_fall | -4.50% 12.08 ps at 1.8852 ns, 12.2 fF | -1.89% 4.48 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_and3_1 | C->X | default | fall_transition | -4.84% 3.20 ps at 1.8852 ns, 12.2 fF | -2.07% 0.74 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_and3_2 | A->X | default | cell_rise | -5.07% 5.35 ps at 0.0186 ns, 23.9 fF | -1.46% 2.13 ps at 0.2517 ns, 3.9205 fF |
| sg13g2_and3_2 | A->X | default | rise_transition | -4.93% 4.64 ps at 1.8852 ns, 23.9 fF | -1.51% 0.92 ps at 0.9519 ns, 12.367 fF |
| sg13g2_and3_2 | A->X | default | cell_fall | -5.53% 14.20 ps at 1.8852 ns, 23.9 fF | -2.02% 3.97 ps at 0.9519 ns, 12.367 fF |
| sg13g2_and3_2 | A->X | default | fall_transition | -5.12% 4.24 ps at 1.8852 ns, 23.9 fF | +7.88% 0.87 ps at 0.0576 ns, 1 fF |
| sg13g2_and3_2 | B->X | default | cell_rise | -4.73% 5.35 ps at 0.0186 ns, 23.9 fF | -1.78% 6.76 ps at 1.8852 ns, 32.347 fF |
| sg13g2_and3_2 | B->X | default | rise_transition | -5.35% 4.80 ps at 1.8852 ns, 23.9 fF | -1.67% 1.65 ps at 1.8852 ns, 32.347 fF |
| sg13g2_and3_2 | B->X | default | cell_fall | -5.09% 11.77 ps at 0.9519 ns, 23.9 fF | -2.27% 6.75 ps at 1.8852 ns, 32.347 fF |
| sg13g2_and3_2 | B->X | default | fall_transition | -5.09% 3.99 ps at 1.8852 ns, 23.9 fF | -1.70% 0.85 ps at 0.9519 ns, 12.367 fF |
| sg13g2_and3_2 | C->X | default | cell_rise | -4.67% 5.96 ps at 0.0576 ns, 23.9 fF | -1.85% 6.32 ps at 1.8852 ns, 32.347 fF |
| sg13g2_and3_2 | C->X | default | rise_transition | -5.39% 4.65 ps at 1.8852 ns, 23.9 fF | -1.67% 1.19 ps at 1.8852 ns, 12.367 fF |
| sg13g2_and3_2 | C->X | default | cell_fall | -4.75% 11.75 ps at 0.9519 ns, 23.9 fF | -2.05% 6.65 ps at 1.8852 ns, 32.347 fF |
| sg13g2_and3_2 | C->X | default | fall_transition | -5.12% 3.89 ps at 1.8852 ns, 23.9 fF | -1.74% 0.71 ps at 0.9519 ns, 3.9205 fF |
| sg13g2_and4_1 | A->X | default | cell_rise | -4.27% 4.66 ps at 0.0186 ns, 12.2 fF | -1.32% 3.89 ps at 0.9519 ns, 17.02 fF |
| sg13g2_and4_1 | A->X | default | rise_transition | -5.88% 5.12 ps at 1.8852 ns, 12.2 fF | -1.18% 0.70 ps at 0.9519 ns, 7.7383 fF |
| sg13g2_and4_1 | A->X | default | cell_fall | -6.39% 13.04 ps at 1.8852 ns, 12.2 fF | -2.15% 4.08 ps at 0.9519 ns, 17.02 fF |
| sg13g2_and4_1 | A->X | default | fall_transition | -5.98% 4.51 ps at 1.8852 ns, 12.2 fF | -1.50% 0.62 ps at 0.9519 ns, 3.5184 fF |
| sg13g2_and4_1 | B->X | default | cell_rise | -3.85% 4.65 ps at 0.0186 ns, 12.2 fF | -1.47% 5.77 ps at 1.8852 ns, 17.02 fF |
| sg13g2_and4_1 | B->X | default | rise_transition | -6.45% 5.56 ps at 1.8852 ns, 12.2 fF | -1.90% 0.87 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_and4_1 | B->X | default | cell_fall | -5.53% 13.06 ps at 1.8852 ns, 12.2 fF | -2.39% 4.84 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_and4_1 | B->X | default | fall_transition | -5.65% 4.01 ps at 1.8852 ns, 12.2 fF | -2.13% 0.81 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_and4_1 | C->X | default | cell_rise | -3.80% 13.25 ps at 1.8852 ns, 12.2 fF | -1.52% 5.53 ps at 1.8852 ns, 17.02 fF |
| sg13g2_and4_1 | C->X | default | rise_transition | -6.62% 5.67 ps at 1.8852 ns, 12.2 fF | -2.02% 0.89 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_and4_1 | C->X | default | cell_fall | -4.90% 12.97 ps at 1.8852 ns, 12.2 fF | -2.13% 4.94 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_and4_1 | C->X | default | fall_transition | -5.45% 3.75 ps at 1.8852 ns, 12.2 fF | -2.19% 0.81 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_and4_1 | D->X | default | cell_rise | -3.88% 12.14 ps at 1.8852 ns, 12.2 fF | -1.46% 4.79 ps at 1.8852 ns, 17.02 fF |
| sg13g2_and4_1 | D->X | default | rise_transition | -6.52% 5.44 ps at 1.8852 ns, 12.2 fF | -2.03% 1.12 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_and4_1 | D->X | default | cell_fall | -4.43% 12.84 ps at 1.8852 ns, 12.2 fF | -1.92% 4.94 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_and4_1 | D->X | default | fall_transition | -5.29% 3.56 ps at 1.8852 ns, 12.2 fF | -2.26% 0.83 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_and4_2 | A->X | default | cell_rise | -5.12% 6.70 ps at 0.0186 ns, 23.9 fF | -1.34% 3.12 ps at 0.4851 ns, 12.367 fF |
| sg13g2_and4_2 | A->X | default | rise_transition | -4.96% 4.91 ps at 1.8852 ns, 23.9 fF | +3.05% 0.73 ps at 0.1353 ns, 1 fF |
| sg13g2_and4_2 | A->X | default | cell_fall | -5.86% 14.93 ps at 1.8852 ns, 23.9 fF | -2.13% 4.24 ps at 0.9519 ns, 12.367 fF |
| sg13g2_and4_2 | A->X | default | fall_transition | -5.47% 4.62 ps at 1.8852 ns, 23.9 fF | +6.86% 0.78 ps at 0.0576 ns, 1 fF |
| sg13g2_and4_2 | B->X | default | cell_rise | -4.70% 6.70 ps at 0.0186 ns, 23.9 fF | -1.61% 7.14 ps at 1.8852 ns, 32.347 fF |
| sg13g2_and4_2 | B->X | default | rise_transition | -5.42% 5.18 ps at 1.8852 ns, 23.9 fF | -1.66% 1.75 ps at 1.8852 ns, 32.347 fF |
| sg13g2_and4_2 | B->X | default | cell_fall | -5.36% 15.18 ps at 1.8852 ns, 23.9 fF | -2.45% 7.24 ps at 1.8852 ns, 32.347 fF |
| sg13g2_and4_2 | B->X | default | fall_transition | -5.55% 4.48 ps at 1.8852 ns, 23.9 fF | -1.76% 0.90 ps at 0.9519 ns, 12.367 fF |
| sg13g2_and4_2 | C->X | default | cell_rise | -4.51% 7.22 ps at 0.0576 ns, 23.9 fF | -1.64% 6.73 ps at 1.8852 ns, 32.347 fF |
| sg13g2_and4_2 | C->X | default | rise_transition | -5.57% 5.19 ps at 1.8852 ns, 23.9 fF | -1.71% 1.76 ps at 1.8852 ns, 32.347 fF |
| sg13g2_and4_2 | C->X | default | cell_fall | -4.96% 12.38 ps at 0.9519 ns, 23.9 fF | -2.25% 7.21 ps at 1.8852 ns, 32.347 fF |
| sg13g2_and4_2 | C->X | default | fall_transition | -5.54% 4.34 ps at 1.8852 ns, 23.9 fF | -1.80% 0.74 ps at 0.9519 ns, 3.9205 fF |
| sg13g2_and4_2 | D->X | default | cell_rise | -4.59% 7.49 ps at 0.0576 ns, 23.9 fF | -1.57% 5.81 ps at 1.8852 ns, 32.347 fF |
| sg13g2_and4_2 | D->X | default | rise_transition | -5.51% 4.94 ps at 1.8852 ns, 23.9 fF | -1.65% 1.65 ps at 1.8852 ns, 32.347 fF |
| sg13g2_and4_2 | D->X | default | cell_fall | -4.72% 3.88 ps at 0.0186 ns, 23.9 fF | -2.07% 7.11 ps at 1.8852 ns, 32.347 fF |
| sg13g2_and4_2 | D->X | default | fall_transition | -5.52% 4.24 ps at 1.8852 ns, 23.9 fF | -1.79% 0.73 ps at 0.9519 ns, 3.9205 fF |
| sg13g2_or2_1 | A->X | default | cell_rise | -4.61% 12.14 ps at 1.8852 ns, 12.2 fF | -1.92% 1.19 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_or2_1 | A->X | default | rise_transition | -4.79% 3.96 ps at 2.5074 ns, 12.2 fF | -2.13% 0.82 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_or2_1 | A->X | default | cell_fall | -4.60% 11.54 ps at 1.8852 ns, 12.2 fF | -1.85% 4.89 ps at 1.8852 ns, 17.02 fF |
| sg13g2_or2_1 | A->X | default | fall_transition | -5.32% 3.84 ps at 1.8852 ns, 12.2 fF | -1.78% 0.69 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_or2_1 | B->X | default | cell_rise | -5.50% 12.16 ps at 1.8852 ns, 12.2 fF | -2.18% 5.12 ps at 1.8852 ns, 17.02 fF |
| sg13g2_or2_1 | B->X | default | rise_transition | -5.19% 4.09 ps at 1.8852 ns, 12.2 fF | -2.05% 0.83 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_or2_1 | B->X | default | cell_fall | -4.27% 9.23 ps at 0.9519 ns, 12.2 fF | -1.66% 4.83 ps at 1.8852 ns, 17.02 fF |
| sg13g2_or2_1 | B->X | default | fall_transition | -4.61% 3.49 ps at 1.8852 ns, 12.2 fF | -1.56% 0.65 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_or2_2 | A->X | default | cell_rise | -4.96% 11.74 ps at 0.9519 ns, 23.9 fF | -2.05% 6.56 ps at 1.8852 ns, 32.347 fF |
| sg13g2_or2_2 | A->X | default | rise_transition | -5.05% 4.18 ps at 1.8852 ns, 23.9 fF | +7.89% 0.86 ps at 0.0576 ns, 1 fF |
| sg13g2_or2_2 | A->X | default | cell_fall | -4.80% 4.99 ps at 0.0186 ns, 23.9 fF | -1.97% 6.23 ps at 1.8852 ns, 32.347 fF |
| sg13g2_or2_2 | A->X | default | fall_transition | -4.54% 3.68 ps at 1.8852 ns, 23.9 fF | -1.47% 1.02 ps at 1.8852 ns, 12.367 fF |
| sg13g2_or2_2 | B->X | default | cell_rise | -5.45% 11.74 ps at 0.9519 ns, 23.9 fF | -2.36% 6.71 ps at 1.8852 ns, 32.347 fF |
| sg13g2_or2_2 | B->X | default | rise_transition | -4.95% 4.35 ps at 1.8852 ns, 23.9 fF | -1.76% 0.95 ps at 0.9519 ns, 12.367 fF |
| sg13g2_or2_2 | B->X | default | cell_fall | -5.06% 4.98 ps at 0.0186 ns, 23.9 fF | -1.81% 6.37 ps at 1.8852 ns, 32.347 fF |
| sg13g2_or2_2 | B->X | default | fall_transition | -4.00% 3.51 ps at 1.8852 ns, 23.9 fF | -1.45% 1.37 ps at 1.8852 ns, 32.347 fF |
| sg13g2_or3_1 | A->X | default | cell_rise | -4.17% 9.89 ps at 0.9519 ns, 12.2 fF | -1.84% 2.90 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_or3_1 | A->X | default | rise_transition | -5.00% 4.05 ps at 2.5074 ns, 12.2 fF | -2.32% 0.89 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_or3_1 | A->X | default | cell_fall | -4.79% 12.02 ps at 1.8852 ns, 12.2 fF | -1.88% 4.98 ps at 1.8852 ns, 17.02 fF |
| sg13g2_or3_1 | A->X | default | fall_transition | -6.08% 4.66 ps at 1.8852 ns, 12.2 fF | -1.97% 0.79 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_or3_1 | B->X | default | cell_rise | -4.69% 13.03 ps at 1.8852 ns, 12.2 fF | -2.27% 1.40 ps at 0.0576 ns, 2.9187 fF |
| sg13g2_or3_1 | B->X | default | rise_transition | -5.22% 4.39 ps at 2.5074 ns, 12.2 fF | -2.24% 0.87 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_or3_1 | B->X | default | cell_fall | -4.26% 12.56 ps at 1.8852 ns, 12.2 fF | -1.71% 5.28 ps at 1.8852 ns, 17.02 fF |
| sg13g2_or3_1 | B->X | default | fall_transition | -5.92% 4.61 ps at 1.8852 ns, 12.2 fF | -1.82% 0.77 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_or3_1 | C->X | default | cell_rise | -5.47% 12.84 ps at 1.8852 ns, 12.2 fF | -2.21% 5.49 ps at 1.8852 ns, 17.02 fF |
| sg13g2_or3_1 | C->X | default | rise_transition | -5.79% 4.63 ps at 1.8852 ns, 12.2 fF | -2.15% 0.88 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_or3_1 | C->X | default | cell_fall | -4.35% 4.27 ps at 0.0186 ns, 12.2 fF | -1.60% 5.11 ps at 1.8852 ns, 17.02 fF |
| sg13g2_or3_1 | C->X | default | fall_transition | -4.96% 3.89 ps at 1.8852 ns, 12.2 fF | -1.56% 0.68 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_or3_2 | A->X | default | cell_rise | -4.64% 12.32 ps at 0.9519 ns, 23.9 fF | -1.90% 6.94 ps at 1.8852 ns, 32.347 fF |
| sg13g2_or3_2 | A->X | default | rise_transition | -5.56% 4.52 ps at 1.8852 ns, 23.9 fF | -1.81% 1.25 ps at 1.8852 ns, 12.367 fF |
| sg13g2_or3_2 | A->X | default | cell_fall | -4.81% 7.14 ps at 0.0576 ns, 23.9 fF | -1.94% 6.08 ps at 1.8852 ns, 32.347 fF |
| sg13g2_or3_2 | A->X | default | fall_transition | -5.18% 4.36 ps at 1.8852 ns, 23.9 fF | -1.54% 1.43 ps at 1.8852 ns, 32.347 fF |
| sg13g2_or3_2 | B->X | default | cell_rise | -4.99% 12.35 ps at 0.9519 ns, 23.9 fF | -2.12% 7.08 ps at 1.8852 ns, 32.347 fF |
| sg13g2_or3_2 | B->X | default | rise_transition | -5.58% 4.67 ps at 1.8852 ns, 23.9 fF | -1.78% 0.93 ps at 0.9519 ns, 12.367 fF |
| sg13g2_or3_2 | B->X | default | cell_fall | -4.65% 6.21 ps at 0.0186 ns, 23.9 fF | -1.82% 6.63 ps at 1.8852 ns, 32.347 fF |
| sg13g2_or3_2 | B->X | default | fall_transition | -4.91% 4.29 ps at 1.8852 ns, 23.9 fF | -1.53% 1.46 ps at 1.8852 ns, 32.347 fF |
| sg13g2_or3_2 | C->X | default | cell_rise | -5.44% 12.21 ps at 0.9519 ns, 23.9 fF | -2.37% 7.03 ps at 1.8852 ns, 32.347 fF |
| sg13g2_or3_2 | C->X | default | rise_transition | -5.46% 4.83 ps at 1.8852 ns, 23.9 fF | +8.94% 0.96 ps at 0.0576 ns, 1 fF |
| sg13g2_or3_2 | C->X | default | cell_fall | -5.12% 6.21 ps at 0.0186 ns, 23.9 fF | -1.73% 6.61 ps at 1.8852 ns, 32.347 fF |
| sg13g2_or3_2 | C->X | default | fall_transition | -4.40% 2.12 ps at 0.0966 ns, 23.9 fF | +1.99% 0.61 ps at 0.1353 ns, 6.8411 fF |
| sg13g2_or4_1 | A->X | default | cell_rise | -4.19% 10.61 ps at 0.9519 ns, 12.2 fF | -1.88% 3.18 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_or4_1 | A->X | default | rise_transition | -5.37% 4.46 ps at 2.5074 ns, 12.2 fF | -2.39% 0.94 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_or4_1 | A->X | default | cell_fall | -4.01% 11.45 ps at 1.8852 ns, 12.2 fF | -1.39% 4.20 ps at 1.8852 ns, 17.02 fF |
| sg13g2_or4_1 | A->X | default | fall_transition | -6.36% 5.19 ps at 1.8852 ns, 12.2 fF | -1.84% 1.04 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_or4_1 | B->X | default | cell_rise | -4.56% 13.89 ps at 1.8852 ns, 12.2 fF | -1.95% 4.07 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_or4_1 | B->X | default | rise_transition | -5.54% 4.14 ps at 1.8852 ns, 12.2 fF | -2.33% 0.91 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_or4_1 | B->X | default | cell_fall | -3.91% 12.96 ps at 1.8852 ns, 12.2 fF | -1.54% 5.35 ps at 1.8852 ns, 17.02 fF |
| sg13g2_or4_1 | B->X | default | fall_transition | -6.28% 5.26 ps at 1.8852 ns, 12.2 fF | -1.80% 1.07 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_or4_1 | C->X | default | cell_rise | -5.11% 13.85 ps at 1.8852 ns, 12.2 fF | -2.15% 6.11 ps at 1.8852 ns, 17.02 fF |
| sg13g2_or4_1 | C->X | default | rise_transition | -5.85% 4.49 ps at 1.8852 ns, 12.2 fF | -2.32% 0.92 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_or4_1 | C->X | default | cell_fall | -3.86% 5.49 ps at 0.0186 ns, 12.2 fF | -1.49% 5.65 ps at 1.8852 ns, 17.02 fF |
| sg13g2_or4_1 | C->X | default | fall_transition | -5.96% 4.99 ps at 1.8852 ns, 12.2 fF | -1.62% 0.76 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_or4_1 | D->X | default | cell_rise | -5.91% 13.55 ps at 1.8852 ns, 12.2 fF | -2.45% 5.96 ps at 1.8852 ns, 17.02 fF |
| sg13g2_or4_1 | D->X | default | rise_transition | -6.28% 5.13 ps at 1.8852 ns, 12.2 fF | -2.23% 0.93 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_or4_1 | D->X | default | cell_fall | -4.49% 5.50 ps at 0.0186 ns, 12.2 fF | -1.43% 5.48 ps at 1.8852 ns, 17.02 fF |
| sg13g2_or4_1 | D->X | default | fall_transition | -5.01% 4.16 ps at 1.8852 ns, 12.2 fF | -1.44% 0.68 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_or4_2 | A->X | default | cell_rise | -4.62% 12.94 ps at 0.9519 ns, 23.9 fF | -1.94% 7.46 ps at 1.8852 ns, 32.347 fF |
| sg13g2_or4_2 | A->X | default | rise_transition | -5.90% 4.88 ps at 1.8852 ns, 23.9 fF | -1.88% 0.98 ps at 0.9519 ns, 12.367 fF |
| sg13g2_or4_2 | A->X | default | cell_fall | -4.29% 8.44 ps at 0.0576 ns, 23.9 fF | -1.46% 5.11 ps at 1.8852 ns, 32.347 fF |
| sg13g2_or4_2 | A->X | default | fall_transition | -5.31% 3.07 ps at 0.174 ns, 23.9 fF | -1.61% 1.60 ps at 1.8852 ns, 32.347 fF |
| sg13g2_or4_2 | B->X | default | cell_rise | -4.88% 12.99 ps at 0.9519 ns, 23.9 fF | -2.13% 7.61 ps at 1.8852 ns, 32.347 fF |
| sg13g2_or4_2 | B->X | default | rise_transition | -5.94% 4.97 ps at 1.8852 ns, 23.9 fF | -1.89% 0.99 ps at 0.9519 ns, 12.367 fF |
| sg13g2_or4_2 | B->X | default | cell_fall | -4.24% 8.16 ps at 0.0576 ns, 23.9 fF | -1.61% 6.45 ps at 1.8852 ns, 32.347 fF |
| sg13g2_or4_2 | B->X | default | fall_transition | -5.31% 3.06 ps at 0.0186 ns, 23.9 fF | -1.55% 1.57 ps at 1.8852 ns, 32.347 fF |
| sg13g2_or4_2 | C->X | default | cell_rise | -5.21% 12.95 ps at 0.9519 ns, 23.9 fF | -2.33% 7.61 ps at 1.8852 ns, 32.347 fF |
| sg13g2_or4_2 | C->X | default | rise_transition | -5.97% 5.13 ps at 1.8852 ns, 23.9 fF | -1.87% 1.00 ps at 0.9519 ns, 12.367 fF |
| sg13g2_or4_2 | C->X | default | cell_fall | -4.35% 7.47 ps at 0.0186 ns, 23.9 fF | -1.59% 6.99 ps at 1.8852 ns, 32.347 fF |
| sg13g2_or4_2 | C->X | default | fall_transition | -5.31% 3.07 ps at 0.0966 ns, 23.9 fF | -1.63% 0.60 ps at 0.2517 ns, 3.9205 fF |
| sg13g2_or4_2 | D->X | default | cell_rise | -5.64% 12.74 ps at 0.9519 ns, 23.9 fF | -2.10% 1.33 ps at 0.0576 ns, 3.9205 fF |
| sg13g2_or4_2 | D->X | default | rise_transition | -5.75% 5.19 ps at 1.8852 ns, 23.9 fF | +8.29% 0.90 ps at 0.0576 ns, 1 fF |
| sg13g2_or4_2 | D->X | default | cell_fall | -4.91% 7.48 ps at 0.0186 ns, 23.9 fF | -1.29% 2.96 ps at 0.4851 ns, 3.9205 fF |
| sg13g2_or4_2 | D->X | default | fall_transition | -5.31% 3.07 ps at 0.0576 ns, 23.9 fF | -1.16% 0.55 ps at 0.2517 ns, 12.367 fF |
| sg13g2_xor2_1 | A->X | default | cell_rise | -1.98% 1.26 ps at 0.0576 ns, 1 fF | +2.18% 8.41 ps at 2.5074 ns, 19.589 fF |
| sg13g2_xor2_1 | A->X | default | rise_transition | -5.79% 16.74 ps at 1.8852 ns, 12.2 fF | +1.89% 0.77 ps at 0.069494 ns, 3.5184 fF |
| sg13g2_xor2_1 | A->X | default | cell_fall | -6.55% 20.10 ps at 1.8852 ns, 12.2 fF | -1.83% 6.17 ps at 0.9519 ns, 31.2 fF |
| sg13g2_xor2_1 | A->X | default | fall_transition | -6.50% 17.88 ps at 1.8852 ns, 12.2 fF | -1.73% 2.77 ps at 0.9519 ns, 7.7383 fF |
| sg13g2_xor2_1 | A->X | B=0 | cell_rise | -3.30% 10.32 ps at 1.8852 ns, 12.2 fF | -1.34% 2.76 ps at 0.9519 ns, 3.5184 fF |
| sg13g2_xor2_1 | A->X | B=0 | rise_transition | +4.47% 3.64 ps at 0.6408 ns, 12.2 fF | -0.93% 0.39 ps at 0.9519 ns, 1.5997 fF |
| sg13g2_xor2_1 | A->X | B=0 | cell_fall | -5.10% 11.04 ps at 1.8852 ns, 12.2 fF | -1.66% 2.84 ps at 0.9519 ns, 7.7383 fF |
| sg13g2_xor2_1 | A->X | B=0 | fall_transition | -4.64% 3.35 ps at 1.8852 ns, 12.2 fF | -1.26% 0.51 ps at 0.9519 ns, 3.5184 fF |
| sg13g2_xor2_1 | A->X | B=1 | cell_rise | -8.59% 23.90 ps at 1.8852 ns, 12.2 fF | -1.92% 3.49 ps at 0.9519 ns, 7.7383 fF |
| sg13g2_xor2_1 | A->X | B=1 | rise_transition | -5.79% 16.74 ps at 1.8852 ns, 12.2 fF | +1.89% 0.77 ps at 0.069494 ns, 3.5184 fF |
| sg13g2_xor2_1 | A->X | B=1 | cell_fall | -7.39% 22.67 ps at 1.8852 ns, 12.2 fF | -1.92% 3.74 ps at 0.9519 ns, 7.7383 fF |
| sg13g2_xor2_1 | A->X | B=1 | fall_transition | -6.50% 17.88 ps at 1.8852 ns, 12.2 fF | -1.73% 2.77 ps at 0.9519 ns, 7.7383 fF |
| sg13g2_xor2_1 | B->X | default | cell_rise | +5.58% 16.65 ps at 2.5074 ns, 12.2 fF | -1.85% 6.10 ps at 0.9519 ns, 31.2 fF |
| sg13g2_xor2_1 | B->X | default | rise_transition | -5.37% 15.52 ps at 1.8852 ns, 12.2 fF | +3.73% 0.97 ps at 0.069494 ns, 1 fF |
| sg13g2_xor2_1 | B->X | default | cell_fall | -5.80% 21.86 ps at 2.5074 ns, 12.2 fF | -2.14% 12.94 ps at 0.9519 ns, 86.4 fF |
| sg13g2_xor2_1 | B->X | default | fall_transition | -7.51% 15.53 ps at 0.9519 ns, 12.2 fF | +2.29% 1.00 ps at 0.069494 ns, 6.0057 fF |
| sg13g2_xor2_1 | B->X | A=0 | cell_rise | -3.94% 10.66 ps at 1.8852 ns, 12.2 fF | -1.34% 2.27 ps at 0.9519 ns, 1.5997 fF |
| sg13g2_xor2_1 | B->X | A=0 | rise_transition | +3.49% 2.94 ps at 0.6408 ns, 12.2 fF | -1.15% 0.43 ps at 0.069494 ns, 3.2618 fF |
| sg13g2_xor2_1 | B->X | A=0 | cell_fall | -4.56% 10.93 ps at 1.8852 ns, 12.2 fF | -1.36% 2.21 ps at 0.9519 ns, 1.5997 fF |
| sg13g2_xor2_1 | B->X | A=0 | fall_transition | -3.85% 2.87 ps at 1.8852 ns, 12.2 fF | +2.18% 0.43 ps at 0.069494 ns, 3.2618 fF |
| sg13g2_xor2_1 | B->X | A=1 | cell_rise | -11.93% 29.81 ps at 1.8852 ns, 12.2 fF | -1.96% 0.96 ps at 0.069494 ns, 1.5997 fF |
| sg13g2_xor2_1 | B->X | A=1 | rise_transition | -5.37% 15.52 ps at 1.8852 ns, 12.2 fF | +2.12% 0.81 ps at 0.069494 ns, 4.0496 fF |
| sg13g2_xor2_1 | B->X | A=1 | cell_fall | -7.68% 10.51 ps at 0.2517 ns, 12.2 fF | -2.14% 12.94 ps at 0.9519 ns, 86.4 fF |
| sg13g2_xor2_1 | B->X | A=1 | fall_transition | -7.51% 15.53 ps at 0.9519 ns, 12.2 fF | +2.29% 1.00 ps at 0.069494 ns, 6.0057 fF |
| sg13g2_mux2_2 | A0->X | default | cell_rise | -5.03% 12.79 ps at 0.9519 ns, 23.9 fF | -1.68% 2.22 ps at 0.2517 ns, 3.9205 fF |
| sg13g2_mux2_2 | A0->X | default | rise_transition | -4.53% 4.28 ps at 1.8852 ns, 23.9 fF | -2.46% 0.73 ps at 0.2517 ns, 3.9205 fF |
| sg13g2_mux2_2 | A0->X | default | cell_fall | -4.41% 4.75 ps at 0.0186 ns, 23.9 fF | -1.51% 2.29 ps at 0.2517 ns, 3.9205 fF |
| sg13g2_mux2_2 | A0->X | default | fall_transition | -4.50% 2.03 ps at 0.0966 ns, 23.9 fF | -2.03% 0.66 ps at 0.2517 ns, 3.9205 fF |
| sg13g2_mux2_2 | A1->X | default | cell_rise | -5.03% 12.79 ps at 0.9519 ns, 23.9 fF | -2.17% 7.31 ps at 1.8852 ns, 32.347 fF |
| sg13g2_mux2_2 | A1->X | default | rise_transition | -4.53% 4.29 ps at 1.8852 ns, 23.9 fF | -2.10% 0.81 ps at 0.4851 ns, 3.9205 fF |
| sg13g2_mux2_2 | A1->X | default | cell_fall | -4.49% 4.84 ps at 0.0186 ns, 23.9 fF | -1.66% 6.25 ps at 1.8852 ns, 32.347 fF |
| sg13g2_mux2_2 | A1->X | default | fall_transition | -4.51% 2.03 ps at 0.0966 ns, 23.9 fF | -1.97% 0.82 ps at 0.4851 ns, 3.9205 fF |
| sg13g2_mux2_2 | S->X | default | cell_rise | -4.72% 11.42 ps at 0.9519 ns, 23.9 fF | -2.48% 2.52 ps at 0.0576 ns, 3.9205 fF |
| sg13g2_mux2_2 | S->X | default | rise_transition | -5.91% 4.62 ps at 1.8852 ns, 23.9 fF | -1.93% 1.25 ps at 1.8852 ns, 12.367 fF |
| sg13g2_mux2_2 | S->X | default | cell_fall | -4.96% 7.16 ps at 0.0576 ns, 23.9 fF | -2.14% 2.55 ps at 0.0576 ns, 3.9205 fF |
| sg13g2_mux2_2 | S->X | default | fall_transition | -5.42% 4.07 ps at 1.8852 ns, 23.9 fF | -1.59% 1.01 ps at 1.8852 ns, 12.367 fF |
| sg13g2_mux2_2 | S->X | A0=0,A1=1 | cell_rise | -4.72% 11.42 ps at 0.9519 ns, 23.9 fF | -2.00% 6.48 ps at 1.8852 ns, 32.347 fF |
| sg13g2_mux2_2 | S->X | A0=0,A1=1 | rise_transition | -5.91% 4.62 ps at 1.8852 ns, 23.9 fF | -1.93% 1.25 ps at 1.8852 ns, 12.367 fF |
| sg13g2_mux2_2 | S->X | A0=0,A1=1 | cell_fall | -4.65% 5.19 ps at 0.0186 ns, 23.9 fF | -1.83% 6.27 ps at 1.8852 ns, 32.347 fF |
| sg13g2_mux2_2 | S->X | A0=0,A1=1 | fall_transition | -5.42% 4.07 ps at 1.8852 ns, 23.9 fF | -1.59% 1.01 ps at 1.8852 ns, 12.367 fF |
| sg13g2_mux2_2 | S->X | A0=1,A1=0 | cell_rise | -4.65% 5.83 ps at 0.0576 ns, 23.9 fF | -2.48% 2.52 ps at 0.0576 ns, 3.9205 fF |
| sg13g2_mux2_2 | S->X | A0=1,A1=0 | rise_transition | +0.25% 0.10 ps at 0.9519 ns, 23.9 fF | -1.41% 0.32 ps at 2.5074 ns, 3.9205 fF |
| sg13g2_mux2_2 | S->X | A0=1,A1=0 | cell_fall | -4.96% 7.16 ps at 0.0576 ns, 23.9 fF | -2.14% 2.55 ps at 0.0576 ns, 3.9205 fF |
| sg13g2_mux2_2 | S->X | A0=1,A1=0 | fall_transition | -3.01% 1.25 ps at 0.6408 ns, 23.9 fF | -1.50% 0.37 ps at 2.5074 ns, 3.9205 fF |

### Cost

Points are arc-state points (both output edges, a coarse and a measured transient each). CPU seconds are GNU time's user plus system seconds of each ngspice deck, as the deck's cache entry recorded them when it ran (so a study read back from the cache states the cost of the runs behind it), summed; the study's decks and the final sweep's are counted apart. The check round alone runs (n1 - 1) n2 + n1 (n2 - 1) + (n1 - 1)(n2 - 1) midpoints on an n1 x n2 grid: 120 on 7 x 7, 2.45 times its 49 points.

| cell | arc-states | final grid points | study points | study / grid | study decks | study CPU s | CPU s a point | sweep CPU s |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| sg13g2_and2_1 | 2 | 144 | 590 | 4.10 | 16 | 101.5 | 0.172 | 20.4 |
| sg13g2_and2_2 | 2 | 126 | 494 | 3.92 | 14 | 86.1 | 0.174 | 17.2 |
| sg13g2_and3_1 | 3 | 198 | 789 | 3.98 | 21 | 179.4 | 0.227 | 37.7 |
| sg13g2_and3_2 | 3 | 206 | 834 | 4.05 | 23 | 189.2 | 0.227 | 39.9 |
| sg13g2_and4_1 | 4 | 279 | 1132 | 4.06 | 30 | 330.2 | 0.292 | 78.8 |
| sg13g2_and4_2 | 4 | 269 | 1081 | 4.02 | 29 | 306.9 | 0.284 | 75.7 |
| sg13g2_or2_1 | 2 | 144 | 590 | 4.10 | 16 | 97.7 | 0.166 | 19.7 |
| sg13g2_or2_2 | 2 | 135 | 542 | 4.01 | 15 | 93.9 | 0.173 | 18.4 |
| sg13g2_or3_1 | 3 | 198 | 789 | 3.98 | 21 | 173.5 | 0.220 | 36.0 |
| sg13g2_or3_2 | 3 | 189 | 741 | 3.92 | 20 | 170.6 | 0.230 | 34.8 |
| sg13g2_or4_1 | 4 | 261 | 1036 | 3.97 | 27 | 294.0 | 0.284 | 63.5 |
| sg13g2_or4_2 | 4 | 269 | 1081 | 4.02 | 29 | 299.1 | 0.277 | 66.9 |
| sg13g2_xor2_1 | 4 | 458 | 2098 | 4.58 | 54 | 557.6 | 0.266 | 124.0 |
| sg13g2_mux2_2 | 6 | 432 | 1770 | 4.10 | 45 | 591.5 | 0.334 | 143.9 |
| all | | 3308 | 13567 | 4.10 | | 3471.2 | 0.256 | 776.9 |

This run ran 374 of the 374 decks (study and final sweep) and read the other 0 from the cache, where an earlier run of the same deck text left them with their CPU seconds.

### Second simulation

Every grid point was run twice: in the loop (its own deck and window) and in the final sweep (a chain deck). The two must agree within 0.25% at every grid point (an arc past it fails its check). Greatest differences:
- 0.000%, 0.000 ps: rise_delay of sg13g2_and2_1 A X state B=1 at slew 0.0186 ns, load 1 fF
- 0.000%, 0.000 ps: rise_delay of sg13g2_and2_1 A X state B=1 at slew 0.0186 ns, load 1 fF

### Left out

None: every arc's check round passed.
## Run: midpoints 2026-12-24 14:45 UTC

Cells: sg13g2_dlygate4sd1_1 sg13g2_dlygate4sd2_1 sg13g2_dlygate4sd3_1 sg13g2_nand2b_1 sg13g2_nand2b_2 sg13g2_nand3_1 sg13g2_nand3b_1 sg13g2_nand4_1 sg13g2_nor2_2 sg13g2_nor2b_1 sg13g2_nor2b_2 sg13g2_nor3_2 sg13g2_nor4_1 sg13g2_nor4_2

Command: `alvos midpoints -corner fast_1p32V_m40C -cells {sg13g2_dlygate4sd1_1 sg13g2_dlygate4sd2_1 sg13g2_dlygate4sd3_1 sg13g2_nand2b_1 sg13g2_nand2b_2 sg13g2_nand3_1 sg13g2_nand3b_1 sg13g2_nand4_1 sg13g2_nor2_2 sg13g2_nor2b_1 sg13g2_nor2b_2 sg13g2_nor3_2 sg13g2_nor4_1 sg13g2_nor4_2} -jobs 2 -rounds 6 -ratio 1.2`, run in 127 min 22 s wall on this machine (decks found in the cache are not run again) with ngspice-45. Its lines in grids/fast_1p32V_m40C.tsv name this run.

Limits: at most 6 insertion rounds; an interval whose ends lie within a ratio of 1.2 is not split.

### Arcs

| cell | arc | index_1 (ns) count, added | index_2 (pF) count, added | rounds | check |
|---|---|---|---|---:|---|
| sg13g2_dlygate4sd1_1 | A->X | 8: 0.042388 | 9: 0.0021994, 0.00483736 | 2 | pass |
| sg13g2_dlygate4sd2_1 | A->X | 7:  | 8: 0.00483736 | 1 | pass |
| sg13g2_dlygate4sd3_1 | A->X | 7:  | 8: 0.00483736 | 1 | pass |
| sg13g2_nand2b_1 | A_N->Y | 8: 0.042388 | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_nand2b_1 | B->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 13: 0.0021994, 0.00483736, 0.0106393, 0.0836564, 0.139427, 0.232379 | 2 | pass |
| sg13g2_nand2b_2 | A_N->Y | 7:  | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_nand2b_2 | B->Y | 11: 0.042388, 0.06399, 0.89963, 1.7796 | 18: 0.00261554, 0.00423002, 0.00684105, 0.00869988, 0.0110638, 0.01407, 0.0178931, 0.0289378, 0.0604185, 0.100542, 0.167313 | 4 | pass |
| sg13g2_nand3_1 | A->Y | 15: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796, 2.1124 | 13: 0.0021994, 0.00326179, 0.00483736, 0.00717398, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_nand3_1 | B->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 12: 0.0021994, 0.00483736, 0.0106393, 0.0157784, 0.0836564 | 3 | pass |
| sg13g2_nand3_1 | C->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 14: 0.0021994, 0.00483736, 0.0106393, 0.0157784, 0.0836564, 0.139427, 0.232379 | 3 | pass |
| sg13g2_nand3b_1 | A_N->Y | 8: 0.042388 | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_nand3b_1 | B->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 12: 0.0021994, 0.00483736, 0.0106393, 0.0157784, 0.0836564 | 3 | pass |
| sg13g2_nand3b_1 | C->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 14: 0.0021994, 0.00483736, 0.0106393, 0.0157784, 0.0836564, 0.139427, 0.232379 | 3 | pass |
| sg13g2_nand4_1 | A->Y | 15: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796, 2.1124 | 13: 0.0021994, 0.00326179, 0.00483736, 0.00717398, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_nand4_1 | B->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 13: 0.0021994, 0.00483736, 0.0106393, 0.0157784, 0.0502713, 0.0836564 | 3 | pass |
| sg13g2_nand4_1 | C->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 12: 0.0021994, 0.00483736, 0.0106393, 0.0157784, 0.0836564 | 3 | pass |
| sg13g2_nand4_1 | D->Y | 12: 0.042388, 0.06399, 0.45943, 0.89963, 1.7796 | 14: 0.0021994, 0.00483736, 0.0106393, 0.0157784, 0.0836564, 0.139427, 0.232379 | 3 | pass |
| sg13g2_nor2_2 | A->Y | 11: 0.042388, 0.06399, 0.89963, 1.7796 | 12: 0.0021994, 0.00483736, 0.0106393, 0.0157784, 0.0302093 | 3 | pass |
| sg13g2_nor2_2 | B->Y | 14: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796 | 16: 0.0021994, 0.00483736, 0.0106393, 0.0157784, 0.0302093, 0.0502713, 0.0836564, 0.139427, 0.232379 | 3 | pass |
| sg13g2_nor2b_1 | A->Y | 14: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796 | 17: 0.0021994, 0.00326179, 0.00483736, 0.00717398, 0.0106393, 0.0157784, 0.0302093, 0.0502713, 0.0836564, 0.139427 | 3 | pass |
| sg13g2_nor2b_1 | B_N->Y | 9: 0.042388, 1.7796 | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_nor2b_2 | A->Y | 16: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.4992, 1.7796, 2.1124 | 17: 0.00261554, 0.00423002, 0.00684105, 0.0110638, 0.0178931, 0.0289378, 0.0604185, 0.100542, 0.167313, 0.278855 | 3 | pass |
| sg13g2_nor2b_2 | B_N->Y | 8: 0.042388 | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_nor3_2 | A->Y | 14: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796 | 11: 0.00261554, 0.00684105, 0.0178931, 0.0289378 | 3 | pass |
| sg13g2_nor3_2 | B->Y | 16: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.4992, 1.7796, 2.1124 | 16: 0.00261554, 0.00684105, 0.0110638, 0.0178931, 0.0289378, 0.0604185, 0.100542, 0.167313, 0.278855 | 3 | pass |
| sg13g2_nor3_2 | C->Y | 13: 0.042388, 0.06399, 0.078622, 0.45943, 0.89963, 1.7796 | 14: 0.00161726, 0.00261554, 0.00423002, 0.00684105, 0.0110638, 0.0178931, 0.0289378 | 3 | pass |
| sg13g2_nor4_1 | A->Y | 12: 0.042388, 0.06399, 0.45943, 0.89963, 1.7796 | 11: 0.0021994, 0.00483736, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_nor4_1 | B->Y | 12: 0.042388, 0.06399, 0.45943, 0.89963, 1.7796 | 13: 0.0021994, 0.00483736, 0.0106393, 0.0157784, 0.0836564, 0.139427 | 3 | pass |
| sg13g2_nor4_1 | C->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 11: 0.0021994, 0.00483736, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_nor4_1 | D->Y | 15: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796, 2.1124 | 13: 0.0021994, 0.00326179, 0.00483736, 0.00717398, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_nor4_2 | A->Y | 14: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796 | 11: 0.00261554, 0.00684105, 0.0178931, 0.0289378 | 3 | pass |
| sg13g2_nor4_2 | B->Y | 14: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796 | 15: 0.00261554, 0.00684105, 0.0110638, 0.0178931, 0.0289378, 0.100542, 0.167313, 0.278855 | 3 | pass |
| sg13g2_nor4_2 | C->Y | 18: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.75926, 0.89963, 1.0659, 1.4992, 1.7796, 2.1124 | 14: 0.00261554, 0.00684105, 0.0110638, 0.0178931, 0.0289378, 0.0604185, 0.100542 | 3 | pass |
| sg13g2_nor4_2 | D->Y | 14: 0.042388, 0.06399, 0.12965, 0.45943, 0.89963, 1.7796, 2.1124 | 14: 0.00261554, 0.00332623, 0.00423002, 0.00684105, 0.0110638, 0.0178931, 0.0289378 | 4 | pass |

### Tables

Worst midpoint error of each table on the kit's grid (first round) and in the check round; the worst is the point furthest past the bar (the smaller of its two ratios to 5% and 2 ps). Errors are table minus ngspice.

| cell | arc | group | table | kit grid | check round |
|---|---|---|---|---|---|
| sg13g2_dlygate4sd1_1 | A->X | default | cell_rise | -3.04% 3.29 ps at 0.0576 ns, 12.2 fF | -1.62% 3.12 ps at 1.8852 ns, 1.5997 fF |
| sg13g2_dlygate4sd1_1 | A->X | default | rise_transition | +3.13% 1.21 ps at 2.5074 ns, 12.2 fF | +1.40% 0.60 ps at 2.5074 ns, 14.119 fF |
| sg13g2_dlygate4sd1_1 | A->X | default | cell_fall | -1.85% 2.18 ps at 0.0576 ns, 12.2 fF | -1.10% 3.72 ps at 1.8852 ns, 14.119 fF |
| sg13g2_dlygate4sd1_1 | A->X | default | fall_transition | +2.42% 0.76 ps at 2.5074 ns, 12.2 fF | +1.17% 0.41 ps at 2.5074 ns, 14.119 fF |
| sg13g2_dlygate4sd2_1 | A->X | default | cell_rise | -2.03% 2.97 ps at 0.0576 ns, 12.2 fF | -1.53% 4.19 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_dlygate4sd2_1 | A->X | default | rise_transition | +2.79% 1.10 ps at 2.5074 ns, 12.2 fF | +1.31% 0.58 ps at 2.5074 ns, 14.119 fF |
| sg13g2_dlygate4sd2_1 | A->X | default | cell_fall | -1.93% 4.22 ps at 0.2517 ns, 12.2 fF | -1.26% 4.13 ps at 0.9519 ns, 14.119 fF |
| sg13g2_dlygate4sd2_1 | A->X | default | fall_transition | -0.54% 0.19 ps at 1.263 ns, 12.2 fF | -1.08% 0.19 ps at 1.263 ns, 2.9187 fF |
| sg13g2_dlygate4sd3_1 | A->X | default | cell_rise | -1.69% 8.43 ps at 1.8852 ns, 12.2 fF | -1.30% 6.54 ps at 1.8852 ns, 14.119 fF |
| sg13g2_dlygate4sd3_1 | A->X | default | rise_transition | +0.37% 0.17 ps at 2.5074 ns, 12.2 fF | +0.56% 0.27 ps at 0.4851 ns, 14.119 fF |
| sg13g2_dlygate4sd3_1 | A->X | default | cell_fall | -1.84% 7.56 ps at 0.4851 ns, 12.2 fF | -1.29% 7.91 ps at 1.8852 ns, 14.119 fF |
| sg13g2_dlygate4sd3_1 | A->X | default | fall_transition | -3.43% 1.61 ps at 2.5074 ns, 12.2 fF | -1.26% 0.63 ps at 1.263 ns, 14.119 fF |
| sg13g2_nand2b_1 | A_N->Y | default | cell_rise | -4.44% 10.55 ps at 1.8852 ns, 12.2 fF | -1.91% 1.09 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_nand2b_1 | A_N->Y | default | rise_transition | +5.07% 2.24 ps at 0.3294 ns, 12.2 fF | -1.70% 0.71 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_nand2b_1 | A_N->Y | default | cell_fall | -4.57% 9.77 ps at 1.8852 ns, 12.2 fF | -1.90% 3.34 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_nand2b_1 | A_N->Y | default | fall_transition | +4.14% 2.62 ps at 0.4851 ns, 12.2 fF | -1.33% 0.58 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_nand2b_1 | B->Y | default | cell_rise | -10.48% 23.16 ps at 1.8852 ns, 12.2 fF | -2.44% 2.26 ps at 0.1353 ns, 17.02 fF |
| sg13g2_nand2b_1 | B->Y | default | rise_transition | -8.68% 11.06 ps at 0.4851 ns, 12.2 fF | +2.29% 0.69 ps at 0.030494 ns, 7.7383 fF |
| sg13g2_nand2b_1 | B->Y | default | cell_fall | -9.62% 20.29 ps at 0.9519 ns, 12.2 fF | -1.65% 5.80 ps at 2.1435 ns, 17.02 fF |
| sg13g2_nand2b_1 | B->Y | default | fall_transition | -6.41% 16.80 ps at 1.8852 ns, 12.2 fF | +1.32% 1.09 ps at 0.1353 ns, 17.02 fF |
| sg13g2_nand2b_2 | A_N->Y | default | cell_rise | -4.18% 9.19 ps at 0.9519 ns, 23.9 fF | -2.21% 1.35 ps at 0.0576 ns, 3.9205 fF |
| sg13g2_nand2b_2 | A_N->Y | default | rise_transition | -6.61% 5.70 ps at 1.8852 ns, 23.9 fF | -2.13% 0.94 ps at 0.9519 ns, 3.9205 fF |
| sg13g2_nand2b_2 | A_N->Y | default | cell_fall | -4.57% 12.49 ps at 1.8852 ns, 23.9 fF | -1.86% 4.23 ps at 1.8852 ns, 3.9205 fF |
| sg13g2_nand2b_2 | A_N->Y | default | fall_transition | +4.31% 2.73 ps at 0.6408 ns, 23.9 fF | +1.24% 1.01 ps at 0.9519 ns, 32.347 fF |
| sg13g2_nand2b_2 | B->Y | default | cell_rise | -18.82% 33.98 ps at 1.8852 ns, 23.9 fF | -2.43% 0.94 ps at 0.4851 ns, 1.8078 fF |
| sg13g2_nand2b_2 | B->Y | default | rise_transition | -11.54% 9.61 ps at 0.2517 ns, 23.9 fF | +1.82% 7.26 ps at 0.4851 ns, 288 fF |
| sg13g2_nand2b_2 | B->Y | default | cell_fall | -12.20% 15.02 ps at 0.2517 ns, 23.9 fF | -1.85% 3.79 ps at 0.4851 ns, 37.869 fF |
| sg13g2_nand2b_2 | B->Y | default | fall_transition | -10.46% 13.84 ps at 0.4851 ns, 23.9 fF | +2.38% 0.66 ps at 0.030494 ns, 9.8818 fF |
| sg13g2_nand3_1 | A->Y | default | cell_rise | -15.13% 28.31 ps at 1.8852 ns, 12.2 fF | -2.48% 0.59 ps at 0.030494 ns, 1.5997 fF |
| sg13g2_nand3_1 | A->Y | default | rise_transition | -7.97% 6.98 ps at 0.2517 ns, 12.2 fF | +2.65% 0.65 ps at 0.030494 ns, 6.0057 fF |
| sg13g2_nand3_1 | A->Y | default | cell_fall | -7.96% 12.05 ps at 0.2517 ns, 12.2 fF | -1.05% 9.09 ps at 1.5213 ns, 86.4 fF |
| sg13g2_nand3_1 | A->Y | default | fall_transition | -7.01% 11.19 ps at 0.4851 ns, 12.2 fF | +2.71% 0.78 ps at 0.030494 ns, 1.5997 fF |
| sg13g2_nand3_1 | B->Y | default | cell_rise | -10.94% 23.38 ps at 1.8852 ns, 12.2 fF | -2.05% 1.47 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_nand3_1 | B->Y | default | rise_transition | -7.70% 10.12 ps at 0.4851 ns, 12.2 fF | +1.98% 0.62 ps at 0.030494 ns, 7.7383 fF |
| sg13g2_nand3_1 | B->Y | default | cell_fall | -7.53% 19.57 ps at 0.9519 ns, 12.2 fF | -1.12% 1.13 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_nand3_1 | B->Y | default | fall_transition | -5.44% 16.32 ps at 1.8852 ns, 12.2 fF | +0.94% 0.67 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_nand3_1 | C->Y | default | cell_rise | -8.47% 20.12 ps at 1.8852 ns, 12.2 fF | -1.93% 1.45 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_nand3_1 | C->Y | default | rise_transition | -7.32% 9.77 ps at 0.4851 ns, 12.2 fF | +2.51% 0.59 ps at 0.030494 ns, 3.5184 fF |
| sg13g2_nand3_1 | C->Y | default | cell_fall | -7.88% 24.67 ps at 1.8852 ns, 12.2 fF | -1.06% 2.96 ps at 2.1435 ns, 7.7383 fF |
| sg13g2_nand3_1 | C->Y | default | fall_transition | -4.43% 12.35 ps at 1.8852 ns, 12.2 fF | +0.76% 0.52 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_nand3b_1 | A_N->Y | default | cell_rise | -4.15% 9.96 ps at 1.8852 ns, 12.2 fF | -1.78% 1.04 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_nand3b_1 | A_N->Y | default | rise_transition | +4.98% 2.28 ps at 0.3294 ns, 12.2 fF | -1.45% 0.63 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_nand3b_1 | A_N->Y | default | cell_fall | -3.29% 7.71 ps at 1.8852 ns, 12.2 fF | -1.77% 3.33 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_nand3b_1 | A_N->Y | default | fall_transition | +3.54% 3.43 ps at 0.9519 ns, 12.2 fF | +0.94% 1.25 ps at 1.8852 ns, 17.02 fF |
| sg13g2_nand3b_1 | B->Y | default | cell_rise | -10.94% 23.36 ps at 1.8852 ns, 12.2 fF | -2.07% 1.47 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_nand3b_1 | B->Y | default | rise_transition | -7.56% 9.96 ps at 0.4851 ns, 12.2 fF | +2.02% 0.64 ps at 0.030494 ns, 7.7383 fF |
| sg13g2_nand3b_1 | B->Y | default | cell_fall | -7.54% 19.60 ps at 0.9519 ns, 12.2 fF | -1.09% 1.10 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_nand3b_1 | B->Y | default | fall_transition | -5.47% 16.42 ps at 1.8852 ns, 12.2 fF | +0.88% 0.63 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_nand3b_1 | C->Y | default | cell_rise | -8.45% 20.07 ps at 1.8852 ns, 12.2 fF | -1.93% 1.45 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_nand3b_1 | C->Y | default | rise_transition | -7.19% 9.62 ps at 0.4851 ns, 12.2 fF | +1.48% 1.51 ps at 0.1353 ns, 31.2 fF |
| sg13g2_nand3b_1 | C->Y | default | cell_fall | -7.87% 24.65 ps at 1.8852 ns, 12.2 fF | -1.06% 2.96 ps at 2.1435 ns, 7.7383 fF |
| sg13g2_nand3b_1 | C->Y | default | fall_transition | -4.46% 12.45 ps at 1.8852 ns, 12.2 fF | +0.70% 0.49 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_nand4_1 | A->Y | default | cell_rise | -15.06% 27.64 ps at 1.8852 ns, 12.2 fF | -1.49% 0.82 ps at 1.5213 ns, 1.5997 fF |
| sg13g2_nand4_1 | A->Y | default | rise_transition | +7.45% 3.28 ps at 0.0576 ns, 12.2 fF | +2.43% 0.64 ps at 0.030494 ns, 6.0057 fF |
| sg13g2_nand4_1 | A->Y | default | cell_fall | -6.67% 15.41 ps at 0.4851 ns, 12.2 fF | -0.96% 9.49 ps at 1.5213 ns, 86.4 fF |
| sg13g2_nand4_1 | A->Y | default | fall_transition | +6.21% 2.65 ps at 0.0576 ns, 1 fF | -1.17% 0.62 ps at 0.11312 ns, 1 fF |
| sg13g2_nand4_1 | B->Y | default | cell_rise | -11.15% 23.28 ps at 1.8852 ns, 12.2 fF | -1.99% 1.47 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_nand4_1 | B->Y | default | rise_transition | +7.01% 3.27 ps at 0.0576 ns, 12.2 fF | +2.71% 0.63 ps at 0.030494 ns, 3.5184 fF |
| sg13g2_nand4_1 | B->Y | default | cell_fall | -6.15% 25.96 ps at 1.8852 ns, 12.2 fF | -0.82% 2.68 ps at 1.5213 ns, 7.7383 fF |
| sg13g2_nand4_1 | B->Y | default | fall_transition | +5.24% 2.18 ps at 0.0576 ns, 1 fF | -1.15% 0.61 ps at 0.1353 ns, 1 fF |
| sg13g2_nand4_1 | C->Y | default | cell_rise | -8.84% 20.44 ps at 1.8852 ns, 12.2 fF | -1.88% 1.46 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_nand4_1 | C->Y | default | rise_transition | +6.57% 3.23 ps at 0.0576 ns, 12.2 fF | +2.37% 0.61 ps at 0.030494 ns, 3.5184 fF |
| sg13g2_nand4_1 | C->Y | default | cell_fall | -6.30% 24.21 ps at 1.8852 ns, 12.2 fF | -0.84% 2.97 ps at 2.1435 ns, 7.7383 fF |
| sg13g2_nand4_1 | C->Y | default | fall_transition | -3.72% 11.88 ps at 1.8852 ns, 12.2 fF | -0.78% 0.38 ps at 0.1353 ns, 1 fF |
| sg13g2_nand4_1 | D->Y | default | cell_rise | -7.27% 18.30 ps at 1.8852 ns, 12.2 fF | -2.07% 2.17 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_nand4_1 | D->Y | default | rise_transition | -6.15% 12.82 ps at 0.9519 ns, 12.2 fF | +1.69% 2.89 ps at 0.2517 ns, 51.9 fF |
| sg13g2_nand4_1 | D->Y | default | cell_fall | -6.35% 21.55 ps at 1.8852 ns, 12.2 fF | -0.87% 2.67 ps at 2.1435 ns, 7.7383 fF |
| sg13g2_nand4_1 | D->Y | default | fall_transition | -2.92% 8.70 ps at 1.8852 ns, 12.2 fF | +0.68% 0.38 ps at 0.2517 ns, 1 fF |
| sg13g2_nor2_2 | A->Y | default | cell_rise | -9.00% 16.15 ps at 1.8852 ns, 12.2 fF | -1.73% 1.60 ps at 0.4851 ns, 7.7383 fF |
| sg13g2_nor2_2 | A->Y | default | rise_transition | +4.48% 1.93 ps at 0.0576 ns, 12.2 fF | -1.51% 1.34 ps at 0.4851 ns, 7.7383 fF |
| sg13g2_nor2_2 | A->Y | default | cell_fall | -9.07% 3.67 ps at 0.0576 ns, 12.2 fF | -2.27% 5.58 ps at 0.4851 ns, 86.4 fF |
| sg13g2_nor2_2 | A->Y | default | fall_transition | -6.68% 6.23 ps at 0.4851 ns, 12.2 fF | +2.06% 5.95 ps at 0.4851 ns, 240 fF |
| sg13g2_nor2_2 | B->Y | default | cell_rise | -8.58% 6.37 ps at 0.1353 ns, 12.2 fF | -2.79% 0.68 ps at 0.030494 ns, 1.5997 fF |
| sg13g2_nor2_2 | B->Y | default | rise_transition | -7.38% 6.07 ps at 0.2517 ns, 12.2 fF | +2.77% 0.84 ps at 0.030494 ns, 7.7383 fF |
| sg13g2_nor2_2 | B->Y | default | cell_fall | -12.12% 17.55 ps at 1.8852 ns, 12.2 fF | -1.77% 2.03 ps at 2.1435 ns, 7.7383 fF |
| sg13g2_nor2_2 | B->Y | default | fall_transition | -7.78% 4.58 ps at 0.2517 ns, 12.2 fF | +2.50% 0.60 ps at 0.030494 ns, 19.589 fF |
| sg13g2_nor2b_1 | A->Y | default | cell_rise | -10.45% 14.01 ps at 0.2517 ns, 12.2 fF | -1.00% 16.30 ps at 2.1435 ns, 240 fF |
| sg13g2_nor2b_1 | A->Y | default | rise_transition | -8.66% 13.39 ps at 0.4851 ns, 12.2 fF | +2.41% 0.82 ps at 0.030494 ns, 4.0496 fF |
| sg13g2_nor2b_1 | A->Y | default | cell_fall | -13.59% 30.13 ps at 1.8852 ns, 12.2 fF | -1.32% 15.33 ps at 2.1435 ns, 240 fF |
| sg13g2_nor2b_1 | A->Y | default | fall_transition | -9.32% 6.96 ps at 0.2517 ns, 12.2 fF | +2.60% 0.60 ps at 0.030494 ns, 8.9066 fF |
| sg13g2_nor2b_1 | B_N->Y | default | cell_rise | -3.40% 9.12 ps at 1.8852 ns, 12.2 fF | -1.54% 2.69 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_nor2b_1 | B_N->Y | default | rise_transition | +3.81% 3.12 ps at 0.9519 ns, 12.2 fF | +0.82% 0.90 ps at 1.5213 ns, 17.02 fF |
| sg13g2_nor2b_1 | B_N->Y | default | cell_fall | -4.46% 8.95 ps at 1.8852 ns, 12.2 fF | -1.96% 1.19 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_nor2b_1 | B_N->Y | default | fall_transition | -4.46% 3.62 ps at 2.5074 ns, 12.2 fF | -1.72% 0.67 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_nor2b_2 | A->Y | default | cell_rise | -12.80% 16.51 ps at 0.2517 ns, 23.9 fF | -2.96% 0.73 ps at 0.030494 ns, 1.8078 fF |
| sg13g2_nor2b_2 | A->Y | default | rise_transition | -10.46% 15.71 ps at 0.4851 ns, 23.9 fF | +2.39% 0.80 ps at 0.030494 ns, 8.9524 fF |
| sg13g2_nor2b_2 | A->Y | default | cell_fall | -16.17% 35.59 ps at 1.8852 ns, 23.9 fF | -2.42% 0.53 ps at 0.030494 ns, 5.5355 fF |
| sg13g2_nor2b_2 | A->Y | default | fall_transition | -11.66% 8.61 ps at 0.2517 ns, 23.9 fF | +3.11% 0.61 ps at 0.030494 ns, 14.478 fF |
| sg13g2_nor2b_2 | B_N->Y | default | cell_rise | -4.00% 12.09 ps at 1.8852 ns, 23.9 fF | -1.60% 3.04 ps at 0.9519 ns, 3.9205 fF |
| sg13g2_nor2b_2 | B_N->Y | default | rise_transition | +4.57% 3.50 ps at 0.6408 ns, 23.9 fF | +1.29% 1.28 ps at 0.9519 ns, 32.347 fF |
| sg13g2_nor2b_2 | B_N->Y | default | cell_fall | -4.79% 11.11 ps at 1.8852 ns, 23.9 fF | -2.18% 5.28 ps at 1.8852 ns, 32.347 fF |
| sg13g2_nor2b_2 | B_N->Y | default | fall_transition | -6.27% 5.50 ps at 2.5074 ns, 23.9 fF | -2.08% 0.83 ps at 0.9519 ns, 3.9205 fF |
| sg13g2_nor3_2 | A->Y | default | cell_rise | -10.46% 29.45 ps at 1.8852 ns, 23.9 fF | -1.61% 3.52 ps at 2.1435 ns, 12.367 fF |
| sg13g2_nor3_2 | A->Y | default | rise_transition | +6.03% 1.60 ps at 0.0576 ns, 1 fF | +0.76% 0.30 ps at 0.053189 ns, 4.7283 fF |
| sg13g2_nor3_2 | A->Y | default | cell_fall | -9.15% 10.01 ps at 0.2517 ns, 23.9 fF | -1.50% 0.77 ps at 0.080295 ns, 12.367 fF |
| sg13g2_nor3_2 | A->Y | default | fall_transition | -8.44% 15.43 ps at 0.9519 ns, 23.9 fF | +2.60% 0.60 ps at 0.030494 ns, 12.367 fF |
| sg13g2_nor3_2 | B->Y | default | cell_rise | -9.75% 33.15 ps at 1.8852 ns, 23.9 fF | -0.88% 0.57 ps at 0.080295 ns, 4.7283 fF |
| sg13g2_nor3_2 | B->Y | default | rise_transition | -5.52% 17.55 ps at 1.8852 ns, 23.9 fF | -1.12% 0.37 ps at 0.080295 ns, 1 fF |
| sg13g2_nor3_2 | B->Y | default | cell_fall | -11.83% 27.51 ps at 1.8852 ns, 23.9 fF | -2.20% 0.49 ps at 0.030494 ns, 1.8078 fF |
| sg13g2_nor3_2 | B->Y | default | fall_transition | -9.42% 16.93 ps at 0.9519 ns, 23.9 fF | +2.43% 0.55 ps at 0.030494 ns, 14.478 fF |
| sg13g2_nor3_2 | C->Y | default | cell_rise | -10.04% 20.66 ps at 0.4851 ns, 23.9 fF | -1.57% 2.49 ps at 0.2517 ns, 23.415 fF |
| sg13g2_nor3_2 | C->Y | default | rise_transition | -8.37% 15.31 ps at 0.4851 ns, 23.9 fF | +2.57% 0.88 ps at 0.030494 ns, 3.4228 fF |
| sg13g2_nor3_2 | C->Y | default | cell_fall | -17.74% 35.83 ps at 1.8852 ns, 23.9 fF | -2.18% 3.29 ps at 0.2517 ns, 62.4 fF |
| sg13g2_nor3_2 | C->Y | default | fall_transition | -10.36% 11.73 ps at 0.4851 ns, 23.9 fF | +1.87% 1.45 ps at 0.1353 ns, 62.4 fF |
| sg13g2_nor4_1 | A->Y | default | cell_rise | -6.38% 21.01 ps at 1.8852 ns, 12.2 fF | -0.99% 1.10 ps at 0.1353 ns, 1.5997 fF |
| sg13g2_nor4_1 | A->Y | default | rise_transition | -1.69% 5.71 ps at 1.8852 ns, 12.2 fF | +0.72% 0.43 ps at 0.1353 ns, 1 fF |
| sg13g2_nor4_1 | A->Y | default | cell_fall | -6.87% 11.11 ps at 0.4851 ns, 12.2 fF | -2.04% 2.14 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_nor4_1 | A->Y | default | fall_transition | +6.58% 2.77 ps at 0.0576 ns, 12.2 fF | +1.88% 2.68 ps at 0.2517 ns, 51.9 fF |
| sg13g2_nor4_1 | B->Y | default | cell_rise | -6.49% 25.07 ps at 1.8852 ns, 12.2 fF | -1.02% 1.14 ps at 0.1353 ns, 2.1994 fF |
| sg13g2_nor4_1 | B->Y | default | rise_transition | -2.55% 9.16 ps at 1.8852 ns, 12.2 fF | +0.84% 0.54 ps at 0.1353 ns, 1 fF |
| sg13g2_nor4_1 | B->Y | default | cell_fall | -8.02% 20.98 ps at 1.8852 ns, 12.2 fF | -2.10% 2.13 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_nor4_1 | B->Y | default | fall_transition | +7.01% 2.80 ps at 0.0576 ns, 12.2 fF | +1.88% 2.63 ps at 0.2517 ns, 51.9 fF |
| sg13g2_nor4_1 | C->Y | default | cell_rise | -6.40% 27.75 ps at 1.8852 ns, 12.2 fF | -1.09% 1.22 ps at 0.1353 ns, 3.5184 fF |
| sg13g2_nor4_1 | C->Y | default | rise_transition | +3.86% 2.20 ps at 0.0576 ns, 1 fF | +0.88% 0.80 ps at 0.1353 ns, 3.5184 fF |
| sg13g2_nor4_1 | C->Y | default | cell_fall | -10.28% 24.33 ps at 1.8852 ns, 12.2 fF | -1.93% 1.40 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_nor4_1 | C->Y | default | fall_transition | -6.96% 20.92 ps at 1.8852 ns, 12.2 fF | +1.73% 1.42 ps at 0.1353 ns, 31.2 fF |
| sg13g2_nor4_1 | D->Y | default | cell_rise | -6.95% 17.60 ps at 0.4851 ns, 12.2 fF | -0.90% 7.53 ps at 1.5213 ns, 51.9 fF |
| sg13g2_nor4_1 | D->Y | default | rise_transition | -5.37% 15.74 ps at 0.9519 ns, 12.2 fF | -1.33% 1.07 ps at 0.15182 ns, 1.5997 fF |
| sg13g2_nor4_1 | D->Y | default | cell_fall | -14.63% 30.26 ps at 1.8852 ns, 12.2 fF | -1.39% 4.70 ps at 1.5213 ns, 31.2 fF |
| sg13g2_nor4_1 | D->Y | default | fall_transition | -7.56% 14.08 ps at 0.9519 ns, 12.2 fF | +2.82% 0.57 ps at 0.030494 ns, 6.0057 fF |
| sg13g2_nor4_2 | A->Y | default | cell_rise | -8.25% 25.79 ps at 1.8852 ns, 23.9 fF | -1.29% 3.22 ps at 2.1435 ns, 12.367 fF |
| sg13g2_nor4_2 | A->Y | default | rise_transition | +2.19% 0.92 ps at 0.0576 ns, 1 fF | +0.74% 0.34 ps at 0.080295 ns, 1.8078 fF |
| sg13g2_nor4_2 | A->Y | default | cell_fall | -8.28% 9.45 ps at 0.2517 ns, 23.9 fF | -1.38% 0.74 ps at 0.080295 ns, 12.367 fF |
| sg13g2_nor4_2 | A->Y | default | fall_transition | -7.11% 13.67 ps at 0.9519 ns, 23.9 fF | +2.18% 0.55 ps at 0.030494 ns, 12.367 fF |
| sg13g2_nor4_2 | B->Y | default | cell_rise | -8.14% 30.05 ps at 1.8852 ns, 23.9 fF | -0.71% 4.34 ps at 2.1435 ns, 62.4 fF |
| sg13g2_nor4_2 | B->Y | default | rise_transition | +4.09% 1.72 ps at 0.0576 ns, 1 fF | +0.78% 0.48 ps at 0.080295 ns, 4.7283 fF |
| sg13g2_nor4_2 | B->Y | default | cell_fall | -9.73% 24.08 ps at 1.8852 ns, 23.9 fF | -1.31% 15.28 ps at 2.1435 ns, 480 fF |
| sg13g2_nor4_2 | B->Y | default | fall_transition | -7.82% 14.72 ps at 0.9519 ns, 23.9 fF | +2.61% 0.53 ps at 0.030494 ns, 8.9524 fF |
| sg13g2_nor4_2 | C->Y | default | cell_rise | -7.94% 32.99 ps at 1.8852 ns, 23.9 fF | -0.84% 0.56 ps at 0.080295 ns, 1 fF |
| sg13g2_nor4_2 | C->Y | default | rise_transition | +5.92% 2.54 ps at 0.0576 ns, 1 fF | +1.24% 0.52 ps at 0.053189 ns, 1 fF |
| sg13g2_nor4_2 | C->Y | default | cell_fall | -12.69% 28.29 ps at 1.8852 ns, 23.9 fF | -2.11% 0.48 ps at 0.030494 ns, 1 fF |
| sg13g2_nor4_2 | C->Y | default | fall_transition | -8.70% 16.07 ps at 0.9519 ns, 23.9 fF | +2.27% 0.53 ps at 0.030494 ns, 14.478 fF |
| sg13g2_nor4_2 | D->Y | default | cell_rise | -8.55% 20.64 ps at 0.4851 ns, 23.9 fF | -1.30% 1.94 ps at 0.2517 ns, 14.478 fF |
| sg13g2_nor4_2 | D->Y | default | rise_transition | -6.57% 18.39 ps at 0.9519 ns, 23.9 fF | +2.50% 0.99 ps at 0.030494 ns, 1 fF |
| sg13g2_nor4_2 | D->Y | default | cell_fall | -18.49% 35.91 ps at 1.8852 ns, 23.9 fF | -2.18% 3.31 ps at 0.2517 ns, 62.4 fF |
| sg13g2_nor4_2 | D->Y | default | fall_transition | -9.56% 17.38 ps at 0.9519 ns, 23.9 fF | +1.86% 3.54 ps at 0.2517 ns, 172.8 fF |

### Cost

Points are arc-state points (both output edges, a coarse and a measured transient each). CPU seconds are GNU time's user plus system seconds of each ngspice deck, as the deck's cache entry recorded them when it ran (so a study read back from the cache states the cost of the runs behind it), summed; the study's decks and the final sweep's are counted apart. The check round alone runs (n1 - 1) n2 + n1 (n2 - 1) + (n1 - 1)(n2 - 1) midpoints on an n1 x n2 grid: 120 on 7 x 7, 2.45 times its 49 points.

| cell | arc-states | final grid points | study points | study / grid | study decks | study CPU s | CPU s a point | sweep CPU s |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| sg13g2_dlygate4sd1_1 | 1 | 72 | 295 | 4.10 | 9 | 72.0 | 0.244 | 15.2 |
| sg13g2_dlygate4sd2_1 | 1 | 56 | 208 | 3.71 | 6 | 49.1 | 0.236 | 11.5 |
| sg13g2_dlygate4sd3_1 | 1 | 56 | 208 | 3.71 | 6 | 53.7 | 0.258 | 12.0 |
| sg13g2_nand2b_1 | 2 | 241 | 1094 | 4.54 | 28 | 188.8 | 0.173 | 37.0 |
| sg13g2_nand2b_2 | 2 | 261 | 1223 | 4.69 | 33 | 197.3 | 0.161 | 36.9 |
| sg13g2_nand3_1 | 3 | 533 | 2583 | 4.85 | 67 | 416.4 | 0.161 | 87.7 |
| sg13g2_nand3b_1 | 3 | 410 | 1926 | 4.70 | 51 | 439.3 | 0.228 | 89.2 |
| sg13g2_nand4_1 | 4 | 688 | 3319 | 4.82 | 86 | 745.2 | 0.225 | 146.9 |
| sg13g2_nor2_2 | 2 | 356 | 1724 | 4.84 | 46 | 168.2 | 0.098 | 31.4 |
| sg13g2_nor2b_1 | 2 | 319 | 1523 | 4.77 | 40 | 238.2 | 0.156 | 45.3 |
| sg13g2_nor2b_2 | 2 | 344 | 1652 | 4.80 | 43 | 251.5 | 0.152 | 49.2 |
| sg13g2_nor3_2 | 3 | 592 | 2913 | 4.92 | 75 | 476.9 | 0.164 | 90.9 |
| sg13g2_nor4_1 | 4 | 626 | 3001 | 4.79 | 77 | 732.0 | 0.244 | 148.6 |
| sg13g2_nor4_2 | 4 | 812 | 4006 | 4.93 | 104 | 898.7 | 0.224 | 183.7 |
| all | | 5366 | 25675 | 4.78 | | 4927.5 | 0.192 | 985.2 |

This run ran 685 of the 685 decks (study and final sweep) and read the other 0 from the cache, where an earlier run of the same deck text left them with their CPU seconds.

### Second simulation

Every grid point was run twice: in the loop (its own deck and window) and in the final sweep (a chain deck). The two must agree within 0.25% at every grid point (an arc past it fails its check). Greatest differences:
- 0.000%, 0.000 ps: rise_delay of sg13g2_dlygate4sd1_1 A X state - at slew 0.0186 ns, load 1 fF
- 0.000%, 0.000 ps: rise_delay of sg13g2_dlygate4sd1_1 A X state - at slew 0.0186 ns, load 1 fF

### Left out

None: every arc's check round passed.
## Run: midpoints 2026-12-24 15:19 UTC

Cells: sg13g2_buf_16

Command: `alvos midpoints -corner fast_1p32V_m40C -cells {sg13g2_buf_16} -jobs 2 -rounds 6 -ratio 1.2 -from sg13g2_buf_8`, run in 1 min 19 s wall on this machine (decks found in the cache are not run again) with ngspice-45. Its lines in grids/fast_1p32V_m40C.tsv name this run.

Limits: at most 6 insertion rounds; an interval whose ends lie within a ratio of 1.2 is not split.

Start: each arc starts from the final grid of sg13g2_buf_8's arc of the same pins in grids/fast_1p32V_m40C.tsv, not from the kit's grid. Each of its index values keeps its place between the two kit values around it, on a log scale, carried onto the studied cell's kit grid (its loads scale by the ratio of the two kit load grids interval by interval). The loop and the check round are unchanged from there.

### Arcs

| cell | arc | index_1 (ns) count, added | index_2 (pF) count, added | rounds | check |
|---|---|---|---|---:|---|
| sg13g2_buf_16 | A->X | 8: 0.042388 | 10: 0.0193494, 0.0851142, 0.178513 | 0 | pass |

### Tables

Worst midpoint error of each table on the start grid (first round) and in the check round; the worst is the point furthest past the bar (the smaller of its two ratios to 5% and 2 ps). Errors are table minus ngspice.

| cell | arc | group | table | start grid | check round |
|---|---|---|---|---|---|
| sg13g2_buf_16 | A->X | default | cell_rise | -2.21% 1.33 ps at 0.069494 ns, 52.232 fF | -2.21% 1.33 ps at 0.069494 ns, 52.232 fF |
| sg13g2_buf_16 | A->X | default | rise_transition | -1.73% 0.76 ps at 0.9519 ns, 52.232 fF | -1.73% 0.76 ps at 0.9519 ns, 52.232 fF |
| sg13g2_buf_16 | A->X | default | cell_fall | -2.17% 1.37 ps at 0.069494 ns, 52.232 fF | -2.17% 1.37 ps at 0.069494 ns, 52.232 fF |
| sg13g2_buf_16 | A->X | default | fall_transition | -1.59% 0.68 ps at 0.9519 ns, 52.232 fF | -1.59% 0.68 ps at 0.9519 ns, 52.232 fF |

### Cost

Points are arc-state points (both output edges, a coarse and a measured transient each). CPU seconds are GNU time's user plus system seconds of each ngspice deck, as the deck's cache entry recorded them when it ran (so a study read back from the cache states the cost of the runs behind it), summed; the study's decks and the final sweep's are counted apart. The check round alone runs (n1 - 1) n2 + n1 (n2 - 1) + (n1 - 1)(n2 - 1) midpoints on an n1 x n2 grid: 120 on 7 x 7, 2.45 times its 49 points.

| cell | arc-states | final grid points | study points | study / grid | study decks | study CPU s | CPU s a point | sweep CPU s |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| sg13g2_buf_16 | 1 | 80 | 285 | 3.56 | 7 | 34.7 | 0.122 | 9.2 |
| all | | 80 | 285 | 3.56 | | 34.7 | 0.122 | 9.2 |

This run ran 7 of the 8 decks (study and final sweep) and read the other 1 from the cache, where an earlier run of the same deck text left them with their CPU seconds.

### Second simulation

Every grid point was run twice: in the loop (its own deck and window) and in the final sweep (a chain deck). The two must agree within 0.25% at every grid point (an arc past it fails its check). Greatest differences:
- 0.000%, 0.000 ps: rise_delay of sg13g2_buf_16 A X state - at slew 0.0186 ns, load 1 fF
- 0.000%, 0.000 ps: rise_delay of sg13g2_buf_16 A X state - at slew 0.0186 ns, load 1 fF

### Left out

None: every arc's check round passed.
## Run: midpoints 2026-12-24 15:15 UTC

Cells: sg13g2_buf_2 sg13g2_buf_4

Command: `alvos midpoints -corner fast_1p32V_m40C -cells {sg13g2_buf_2 sg13g2_buf_4} -jobs 2 -rounds 6 -ratio 1.2 -from sg13g2_buf_1`, run in 4 min 08 s wall on this machine (decks found in the cache are not run again) with ngspice-45. Its lines in grids/fast_1p32V_m40C.tsv name this run.

Limits: at most 6 insertion rounds; an interval whose ends lie within a ratio of 1.2 is not split.

Start: each arc starts from the final grid of sg13g2_buf_1's arc of the same pins in grids/fast_1p32V_m40C.tsv, not from the kit's grid. Each of its index values keeps its place between the two kit values around it, on a log scale, carried onto the studied cell's kit grid (its loads scale by the ratio of the two kit load grids interval by interval). The loop and the check round are unchanged from there.

### Arcs

| cell | arc | index_1 (ns) count, added | index_2 (pF) count, added | rounds | check |
|---|---|---|---|---:|---|
| sg13g2_buf_2 | A->X | 8: 0.042388 | 9: 0.00684105, 0.0178931 | 0 | pass |
| sg13g2_buf_4 | A->X | 10: 0.042388, 0.89963, 1.7796 | 11: 0.00967471, 0.0170627, 0.0300924, 0.0530721 | 1 | pass |

### Tables

Worst midpoint error of each table on the start grid (first round) and in the check round; the worst is the point furthest past the bar (the smaller of its two ratios to 5% and 2 ps). Errors are table minus ngspice.

| cell | arc | group | table | start grid | check round |
|---|---|---|---|---|---|
| sg13g2_buf_2 | A->X | default | cell_rise | -2.32% 1.36 ps at 0.069494 ns, 3.9205 fF | -2.32% 1.36 ps at 0.069494 ns, 3.9205 fF |
| sg13g2_buf_2 | A->X | default | rise_transition | -1.75% 0.88 ps at 0.9519 ns, 12.367 fF | -1.75% 0.88 ps at 0.9519 ns, 12.367 fF |
| sg13g2_buf_2 | A->X | default | cell_fall | -2.34% 1.42 ps at 0.069494 ns, 3.9205 fF | -2.34% 1.42 ps at 0.069494 ns, 3.9205 fF |
| sg13g2_buf_2 | A->X | default | fall_transition | -1.57% 0.75 ps at 0.9519 ns, 12.367 fF | -1.57% 0.75 ps at 0.9519 ns, 12.367 fF |
| sg13g2_buf_4 | A->X | default | cell_rise | -1.91% 5.09 ps at 0.9519 ns, 61.846 fF | -1.49% 1.76 ps at 0.2517 ns, 5.3374 fF |
| sg13g2_buf_4 | A->X | default | rise_transition | -1.78% 1.68 ps at 1.8852 ns, 61.846 fF | +4.95% 0.58 ps at 0.069494 ns, 1 fF |
| sg13g2_buf_4 | A->X | default | cell_fall | -3.21% 6.69 ps at 1.8852 ns, 61.846 fF | -2.28% 1.36 ps at 0.069494 ns, 5.3374 fF |
| sg13g2_buf_4 | A->X | default | fall_transition | -1.77% 1.52 ps at 1.8852 ns, 61.846 fF | +2.00% 0.41 ps at 0.069494 ns, 23.578 fF |

### Cost

Points are arc-state points (both output edges, a coarse and a measured transient each). CPU seconds are GNU time's user plus system seconds of each ngspice deck, as the deck's cache entry recorded them when it ran (so a study read back from the cache states the cost of the runs behind it), summed; the study's decks and the final sweep's are counted apart. The check round alone runs (n1 - 1) n2 + n1 (n2 - 1) + (n1 - 1)(n2 - 1) midpoints on an n1 x n2 grid: 120 on 7 x 7, 2.45 times its 49 points.

| cell | arc-states | final grid points | study points | study / grid | study decks | study CPU s | CPU s a point | sweep CPU s |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| sg13g2_buf_2 | 1 | 72 | 255 | 3.54 | 6 | 26.2 | 0.103 | 7.9 |
| sg13g2_buf_4 | 1 | 110 | 459 | 4.17 | 12 | 48.9 | 0.107 | 13.6 |
| all | | 182 | 714 | 3.92 | | 75.2 | 0.105 | 21.5 |

This run ran 19 of the 20 decks (study and final sweep) and read the other 1 from the cache, where an earlier run of the same deck text left them with their CPU seconds.

### Second simulation

Every grid point was run twice: in the loop (its own deck and window) and in the final sweep (a chain deck). The two must agree within 0.25% at every grid point (an arc past it fails its check). Greatest differences:
- 0.000%, 0.000 ps: rise_delay of sg13g2_buf_2 A X state - at slew 0.0186 ns, load 1 fF
- 0.000%, 0.000 ps: rise_delay of sg13g2_buf_2 A X state - at slew 0.0186 ns, load 1 fF

### Left out

None: every arc's check round passed.
## Run: midpoints 2026-12-24 15:02 UTC

Cells: sg13g2_inv_2 sg13g2_inv_4 sg13g2_inv_8 sg13g2_inv_16

Command: `alvos midpoints -corner fast_1p32V_m40C -cells {sg13g2_inv_2 sg13g2_inv_4 sg13g2_inv_8 sg13g2_inv_16} -jobs 2 -rounds 6 -ratio 1.2 -from sg13g2_inv_1`, run in 13 min 20 s wall on this machine (decks found in the cache are not run again) with ngspice-45. Its lines in grids/fast_1p32V_m40C.tsv name this run.

Limits: at most 6 insertion rounds; an interval whose ends lie within a ratio of 1.2 is not split.

Start: each arc starts from the final grid of sg13g2_inv_1's arc of the same pins in grids/fast_1p32V_m40C.tsv, not from the kit's grid. Each of its index values keeps its place between the two kit values around it, on a log scale, carried onto the studied cell's kit grid (its loads scale by the ratio of the two kit load grids interval by interval). The loop and the check round are unchanged from there.

### Arcs

| cell | arc | index_1 (ns) count, added | index_2 (pF) count, added | rounds | check |
|---|---|---|---|---:|---|
| sg13g2_inv_2 | A->Y | 14: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796 | 16: 0.00261554, 0.00423002, 0.00684105, 0.0110638, 0.0178931, 0.0289378, 0.167313, 0.278855, 0.464758 | 0 | pass |
| sg13g2_inv_4 | A->Y | 14: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796 | 16: 0.00311042, 0.00548565, 0.00967471, 0.0170627, 0.0300924, 0.0530721, 0.334626, 0.55771, 0.929516 | 0 | pass |
| sg13g2_inv_8 | A->Y | 14: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796 | 16: 0.00369893, 0.00711402, 0.0136821, 0.0263143, 0.0506092, 0.0973346, 0.669251, 1.11542, 1.85903 | 0 | pass |
| sg13g2_inv_16 | A->Y | 14: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796 | 16: 0.0043988, 0.00922574, 0.0193494, 0.0405821, 0.0851141, 0.178512, 1.3385, 2.23084, 3.71806 | 0 | pass |

### Tables

Worst midpoint error of each table on the start grid (first round) and in the check round; the worst is the point furthest past the bar (the smaller of its two ratios to 5% and 2 ps). Errors are table minus ngspice.

| cell | arc | group | table | start grid | check round |
|---|---|---|---|---|---|
| sg13g2_inv_2 | A->Y | default | cell_rise | -2.62% 0.55 ps at 0.030494 ns, 5.5355 fF | -2.62% 0.55 ps at 0.030494 ns, 5.5355 fF |
| sg13g2_inv_2 | A->Y | default | rise_transition | +1.93% 0.65 ps at 0.030494 ns, 23.415 fF | +1.93% 0.65 ps at 0.030494 ns, 23.415 fF |
| sg13g2_inv_2 | A->Y | default | cell_fall | -2.15% 0.51 ps at 0.030494 ns, 8.9524 fF | -2.15% 0.51 ps at 0.030494 ns, 8.9524 fF |
| sg13g2_inv_2 | A->Y | default | fall_transition | +2.30% 0.61 ps at 0.030494 ns, 23.415 fF | +2.30% 0.61 ps at 0.030494 ns, 23.415 fF |
| sg13g2_inv_4 | A->Y | default | cell_rise | -2.68% 0.60 ps at 0.030494 ns, 13.369 fF | -2.68% 0.60 ps at 0.030494 ns, 13.369 fF |
| sg13g2_inv_4 | A->Y | default | rise_transition | +2.32% 0.70 ps at 0.030494 ns, 41.582 fF | +2.32% 0.70 ps at 0.030494 ns, 41.582 fF |
| sg13g2_inv_4 | A->Y | default | cell_fall | -1.39% 0.72 ps at 0.080295 ns, 41.582 fF | -1.39% 0.72 ps at 0.080295 ns, 41.582 fF |
| sg13g2_inv_4 | A->Y | default | fall_transition | +2.69% 0.65 ps at 0.030494 ns, 41.582 fF | +2.69% 0.65 ps at 0.030494 ns, 41.582 fF |
| sg13g2_inv_8 | A->Y | default | cell_rise | -1.80% 4.65 ps at 2.1435 ns, 142.27 fF | -1.80% 4.65 ps at 2.1435 ns, 142.27 fF |
| sg13g2_inv_8 | A->Y | default | rise_transition | +2.69% 0.74 ps at 0.030494 ns, 73.972 fF | +2.69% 0.74 ps at 0.030494 ns, 73.972 fF |
| sg13g2_inv_8 | A->Y | default | cell_fall | -1.63% 0.80 ps at 0.080295 ns, 73.972 fF | -1.63% 0.80 ps at 0.080295 ns, 73.972 fF |
| sg13g2_inv_8 | A->Y | default | fall_transition | +3.13% 0.69 ps at 0.030494 ns, 73.972 fF | +3.13% 0.69 ps at 0.030494 ns, 73.972 fF |
| sg13g2_inv_16 | A->Y | default | cell_rise | -2.16% 5.48 ps at 2.1435 ns, 276.46 fF | -2.16% 5.48 ps at 2.1435 ns, 276.46 fF |
| sg13g2_inv_16 | A->Y | default | rise_transition | +3.11% 0.78 ps at 0.030494 ns, 131.81 fF | +3.11% 0.78 ps at 0.030494 ns, 131.81 fF |
| sg13g2_inv_16 | A->Y | default | cell_fall | -1.94% 2.68 ps at 0.39442 ns, 276.46 fF | -1.94% 2.68 ps at 0.39442 ns, 276.46 fF |
| sg13g2_inv_16 | A->Y | default | fall_transition | +1.88% 0.82 ps at 0.080295 ns, 276.46 fF | +1.88% 0.82 ps at 0.080295 ns, 276.46 fF |

### Cost

Points are arc-state points (both output edges, a coarse and a measured transient each). CPU seconds are GNU time's user plus system seconds of each ngspice deck, as the deck's cache entry recorded them when it ran (so a study read back from the cache states the cost of the runs behind it), summed; the study's decks and the final sweep's are counted apart. The check round alone runs (n1 - 1) n2 + n1 (n2 - 1) + (n1 - 1)(n2 - 1) midpoints on an n1 x n2 grid: 120 on 7 x 7, 2.45 times its 49 points.

| cell | arc-states | final grid points | study points | study / grid | study decks | study CPU s | CPU s a point | sweep CPU s |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| sg13g2_inv_2 | 1 | 224 | 837 | 3.74 | 17 | 53.0 | 0.063 | 16.9 |
| sg13g2_inv_4 | 1 | 224 | 837 | 3.74 | 17 | 53.3 | 0.064 | 16.1 |
| sg13g2_inv_8 | 1 | 224 | 837 | 3.74 | 17 | 51.7 | 0.062 | 13.4 |
| sg13g2_inv_16 | 1 | 224 | 837 | 3.74 | 17 | 51.6 | 0.062 | 13.2 |
| all | | 896 | 3348 | 3.74 | | 209.7 | 0.063 | 59.5 |

This run ran 68 of the 72 decks (study and final sweep) and read the other 4 from the cache, where an earlier run of the same deck text left them with their CPU seconds.

### Second simulation

Every grid point was run twice: in the loop (its own deck and window) and in the final sweep (a chain deck). The two must agree within 0.25% at every grid point (an arc past it fails its check). Greatest differences:
- 0.000%, 0.000 ps: rise_delay of sg13g2_inv_2 A Y state - at slew 0.0186 ns, load 1 fF
- 0.000%, 0.000 ps: rise_delay of sg13g2_inv_2 A Y state - at slew 0.0186 ns, load 1 fF

### Left out

None: every arc's check round passed.
## Run: midpoints 2026-12-23 07:07 UTC

Cells: sg13g2_nor2_1 sg13g2_a21oi_1 sg13g2_nor3_1 sg13g2_mux2_1 sg13g2_buf_8

Command: `alvos midpoints -corner fast_1p32V_m40C -cells {sg13g2_nor2_1 sg13g2_a21oi_1 sg13g2_nor3_1 sg13g2_mux2_1 sg13g2_buf_8} -jobs 3 -rounds 6 -ratio 1.2`, run in 20 min 25 s wall on this machine (decks found in the cache are not run again) with ngspice-45. Its lines in grids/fast_1p32V_m40C.tsv name this run.

Limits: at most 6 insertion rounds; an interval whose ends lie within a ratio of 1.2 is not split.

### Arcs

| cell | arc | index_1 (ns) count, added | index_2 (pF) count, added | rounds | check |
|---|---|---|---|---:|---|
| sg13g2_nor2_1 | A->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 11: 0.0021994, 0.00483736, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_nor2_1 | B->Y | 14: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796 | 17: 0.0021994, 0.00326179, 0.00483736, 0.00717398, 0.0106393, 0.0157784, 0.0302093, 0.0502713, 0.0836564, 0.139427 | 3 | pass |
| sg13g2_a21oi_1 | A1->Y | 12: 0.042388, 0.06399, 0.45943, 0.89963, 1.7796 | 11: 0.0021994, 0.00483736, 0.00717398, 0.0106393 | 3 | pass |
| sg13g2_a21oi_1 | A2->Y | 9: 0.042388, 1.7796 | 10: 0.0021994, 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_a21oi_1 | B1->Y | 14: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796 | 17: 0.0021994, 0.00326179, 0.00483736, 0.00717398, 0.0106393, 0.0157784, 0.0302093, 0.0502713, 0.0836564, 0.139427 | 3 | pass |
| sg13g2_nor3_1 | A->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 11: 0.0021994, 0.00483736, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_nor3_1 | B->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 15: 0.0021994, 0.00483736, 0.0106393, 0.0157784, 0.0302093, 0.0502713, 0.0836564, 0.139427 | 3 | pass |
| sg13g2_nor3_1 | C->Y | 14: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796 | 16: 0.0021994, 0.00326179, 0.00483736, 0.00717398, 0.0106393, 0.0157784, 0.0302093, 0.0502713, 0.0836564 | 3 | pass |
| sg13g2_mux2_1 | A0->X | 7:  | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_mux2_1 | A1->X | 7:  | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_mux2_1 | S->X | 10: 0.042388, 0.89963, 1.7796 | 10: 0.0021994, 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_buf_8 | A->X | 8: 0.042388 | 10: 0.0136821, 0.0506092, 0.0973347 | 3 | pass |

### Tables

Worst midpoint error of each table on the kit's grid (first round) and in the check round; the worst is the point furthest past the bar (the smaller of its two ratios to 5% and 2 ps). Errors are table minus ngspice.

| cell | arc | group | table | kit grid | check round |
|---|---|---|---|---|---|
| sg13g2_nor2_1 | A->Y | default | cell_rise | -10.67% 27.84 ps at 1.8852 ns, 12.2 fF | -1.48% 3.24 ps at 2.1435 ns, 7.7383 fF |
| sg13g2_nor2_1 | A->Y | default | rise_transition | -5.53% 15.37 ps at 1.8852 ns, 12.2 fF | +3.25% 0.60 ps at 0.030494 ns, 1 fF |
| sg13g2_nor2_1 | A->Y | default | cell_fall | -9.06% 9.67 ps at 0.2517 ns, 12.2 fF | -2.01% 1.37 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_nor2_1 | A->Y | default | fall_transition | -8.48% 9.83 ps at 0.4851 ns, 12.2 fF | +1.74% 1.40 ps at 0.1353 ns, 31.2 fF |
| sg13g2_nor2_1 | B->Y | default | cell_rise | -10.43% 13.99 ps at 0.2517 ns, 12.2 fF | -1.00% 16.30 ps at 2.1435 ns, 240 fF |
| sg13g2_nor2_1 | B->Y | default | rise_transition | -8.68% 13.41 ps at 0.4851 ns, 12.2 fF | +2.38% 0.81 ps at 0.030494 ns, 4.0496 fF |
| sg13g2_nor2_1 | B->Y | default | cell_fall | -13.58% 30.12 ps at 1.8852 ns, 12.2 fF | -1.32% 15.33 ps at 2.1435 ns, 240 fF |
| sg13g2_nor2_1 | B->Y | default | fall_transition | -9.32% 6.96 ps at 0.2517 ns, 12.2 fF | +2.60% 0.60 ps at 0.030494 ns, 8.9066 fF |
| sg13g2_a21oi_1 | A1->Y | default | cell_rise | -11.93% 29.79 ps at 1.8852 ns, 12.2 fF | -2.00% 6.23 ps at 2.1435 ns, 17.02 fF |
| sg13g2_a21oi_1 | A1->Y | default | rise_transition | -5.33% 15.42 ps at 1.8852 ns, 12.2 fF | +1.31% 1.38 ps at 0.1353 ns, 17.02 fF |
| sg13g2_a21oi_1 | A1->Y | default | cell_fall | -7.65% 10.47 ps at 0.2517 ns, 12.2 fF | -2.35% 3.67 ps at 0.2517 ns, 17.02 fF |
| sg13g2_a21oi_1 | A1->Y | default | fall_transition | -7.59% 15.67 ps at 0.9519 ns, 12.2 fF | +1.85% 1.66 ps at 0.1353 ns, 17.02 fF |
| sg13g2_a21oi_1 | A2->Y | default | cell_rise | -8.59% 23.89 ps at 1.8852 ns, 12.2 fF | -2.30% 5.82 ps at 0.9519 ns, 17.02 fF |
| sg13g2_a21oi_1 | A2->Y | default | rise_transition | -5.76% 16.65 ps at 1.8852 ns, 12.2 fF | +1.94% 0.78 ps at 0.069494 ns, 3.5184 fF |
| sg13g2_a21oi_1 | A2->Y | default | cell_fall | -7.39% 22.66 ps at 1.8852 ns, 12.2 fF | -2.34% 6.07 ps at 0.9519 ns, 17.02 fF |
| sg13g2_a21oi_1 | A2->Y | default | fall_transition | -6.55% 18.00 ps at 1.8852 ns, 12.2 fF | -1.73% 2.76 ps at 0.9519 ns, 7.7383 fF |
| sg13g2_a21oi_1 | B1->Y | default | cell_rise | -8.22% 11.79 ps at 0.2517 ns, 12.2 fF | -0.98% 15.96 ps at 2.1435 ns, 240 fF |
| sg13g2_a21oi_1 | B1->Y | default | rise_transition | -7.94% 12.69 ps at 0.4851 ns, 12.2 fF | +2.84% 0.79 ps at 0.030494 ns, 1.5997 fF |
| sg13g2_a21oi_1 | B1->Y | default | cell_fall | -11.92% 15.97 ps at 0.4851 ns, 12.2 fF | -2.50% 0.53 ps at 0.030494 ns, 1.5997 fF |
| sg13g2_a21oi_1 | B1->Y | default | fall_transition | +7.50% 2.78 ps at 0.0576 ns, 12.2 fF | +2.10% 0.57 ps at 0.030494 ns, 8.9066 fF |
| sg13g2_a21oi_1 | B1->Y | A1=0,A2=0 | cell_rise | -11.12% 13.10 ps at 0.2517 ns, 12.2 fF | -2.52% 0.61 ps at 0.030494 ns, 1 fF |
| sg13g2_a21oi_1 | B1->Y | A1=0,A2=0 | rise_transition | -9.10% 12.62 ps at 0.4851 ns, 12.2 fF | +2.20% 0.72 ps at 0.030494 ns, 6.0057 fF |
| sg13g2_a21oi_1 | B1->Y | A1=0,A2=0 | cell_fall | -12.36% 28.57 ps at 1.8852 ns, 12.2 fF | -1.31% 15.18 ps at 2.1435 ns, 240 fF |
| sg13g2_a21oi_1 | B1->Y | A1=0,A2=0 | fall_transition | -9.48% 7.08 ps at 0.2517 ns, 12.2 fF | +2.60% 0.60 ps at 0.030494 ns, 8.9066 fF |
| sg13g2_a21oi_1 | B1->Y | A1=0,A2=1 | cell_rise | -10.43% 13.95 ps at 0.2517 ns, 12.2 fF | -1.00% 16.29 ps at 2.1435 ns, 240 fF |
| sg13g2_a21oi_1 | B1->Y | A1=0,A2=1 | rise_transition | -8.65% 13.36 ps at 0.4851 ns, 12.2 fF | +2.29% 0.79 ps at 0.030494 ns, 4.0496 fF |
| sg13g2_a21oi_1 | B1->Y | A1=0,A2=1 | cell_fall | -13.58% 30.12 ps at 1.8852 ns, 12.2 fF | -1.32% 15.33 ps at 2.1435 ns, 240 fF |
| sg13g2_a21oi_1 | B1->Y | A1=0,A2=1 | fall_transition | -9.33% 6.97 ps at 0.2517 ns, 12.2 fF | +2.59% 0.60 ps at 0.030494 ns, 8.9066 fF |
| sg13g2_a21oi_1 | B1->Y | A1=1,A2=0 | cell_rise | -8.22% 11.79 ps at 0.2517 ns, 12.2 fF | -0.98% 15.96 ps at 2.1435 ns, 240 fF |
| sg13g2_a21oi_1 | B1->Y | A1=1,A2=0 | rise_transition | -7.94% 12.69 ps at 0.4851 ns, 12.2 fF | +2.84% 0.79 ps at 0.030494 ns, 1.5997 fF |
| sg13g2_a21oi_1 | B1->Y | A1=1,A2=0 | cell_fall | -11.92% 15.97 ps at 0.4851 ns, 12.2 fF | -2.50% 0.53 ps at 0.030494 ns, 1.5997 fF |
| sg13g2_a21oi_1 | B1->Y | A1=1,A2=0 | fall_transition | +7.50% 2.78 ps at 0.0576 ns, 12.2 fF | +2.10% 0.57 ps at 0.030494 ns, 8.9066 fF |
| sg13g2_nor3_1 | A->Y | default | cell_rise | -8.14% 24.36 ps at 1.8852 ns, 12.2 fF | -1.14% 2.96 ps at 2.1435 ns, 7.7383 fF |
| sg13g2_nor3_1 | A->Y | default | rise_transition | +4.77% 1.72 ps at 0.0576 ns, 1 fF | +0.83% 0.59 ps at 0.1353 ns, 4.8374 fF |
| sg13g2_nor3_1 | A->Y | default | cell_fall | -7.66% 11.50 ps at 0.4851 ns, 12.2 fF | -1.87% 1.35 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_nor3_1 | A->Y | default | fall_transition | -6.79% 12.61 ps at 0.9519 ns, 12.2 fF | +1.68% 1.37 ps at 0.1353 ns, 31.2 fF |
| sg13g2_nor3_1 | B->Y | default | cell_rise | -7.68% 27.59 ps at 1.8852 ns, 12.2 fF | -1.03% 1.20 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_nor3_1 | B->Y | default | rise_transition | +6.59% 2.45 ps at 0.0576 ns, 1 fF | -1.51% 0.89 ps at 0.1353 ns, 2.1994 fF |
| sg13g2_nor3_1 | B->Y | default | cell_fall | -10.00% 23.40 ps at 1.8852 ns, 12.2 fF | -1.98% 1.37 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_nor3_1 | B->Y | default | fall_transition | -7.52% 13.72 ps at 0.9519 ns, 12.2 fF | +2.38% 0.58 ps at 0.030494 ns, 7.7383 fF |
| sg13g2_nor3_1 | C->Y | default | cell_rise | -8.05% 17.38 ps at 0.4851 ns, 12.2 fF | -1.04% 15.44 ps at 2.1435 ns, 144 fF |
| sg13g2_nor3_1 | C->Y | default | rise_transition | -6.74% 12.86 ps at 0.4851 ns, 12.2 fF | +2.78% 0.98 ps at 0.030494 ns, 1 fF |
| sg13g2_nor3_1 | C->Y | default | cell_fall | -14.71% 29.82 ps at 1.8852 ns, 12.2 fF | -1.49% 0.91 ps at 2.1435 ns, 1.5997 fF |
| sg13g2_nor3_1 | C->Y | default | fall_transition | -8.17% 14.67 ps at 0.9519 ns, 12.2 fF | +2.44% 0.58 ps at 0.030494 ns, 8.9066 fF |
| sg13g2_mux2_1 | A0->X | default | cell_rise | -4.92% 13.86 ps at 1.8852 ns, 12.2 fF | -1.97% 5.83 ps at 1.8852 ns, 17.02 fF |
| sg13g2_mux2_1 | A0->X | default | rise_transition | -4.47% 3.91 ps at 1.8852 ns, 12.2 fF | -2.56% 0.98 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_mux2_1 | A0->X | default | cell_fall | -3.73% 11.80 ps at 1.8852 ns, 12.2 fF | -1.73% 5.73 ps at 1.8852 ns, 17.02 fF |
| sg13g2_mux2_1 | A0->X | default | fall_transition | -4.10% 3.44 ps at 1.8852 ns, 12.2 fF | -2.20% 0.86 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_mux2_1 | A1->X | default | cell_rise | -4.92% 13.86 ps at 1.8852 ns, 12.2 fF | -1.98% 5.83 ps at 1.8852 ns, 17.02 fF |
| sg13g2_mux2_1 | A1->X | default | rise_transition | -4.47% 3.91 ps at 1.8852 ns, 12.2 fF | -2.56% 0.98 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_mux2_1 | A1->X | default | cell_fall | -3.73% 11.80 ps at 1.8852 ns, 12.2 fF | -1.73% 5.73 ps at 1.8852 ns, 17.02 fF |
| sg13g2_mux2_1 | A1->X | default | fall_transition | -4.10% 3.44 ps at 1.8852 ns, 12.2 fF | -2.21% 0.87 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_mux2_1 | S->X | default | cell_rise | -4.55% 12.50 ps at 1.8852 ns, 12.2 fF | -1.04% 1.04 ps at 0.069494 ns, 3.5184 fF |
| sg13g2_mux2_1 | S->X | default | rise_transition | -5.81% 4.64 ps at 2.5074 ns, 12.2 fF | -0.97% 0.63 ps at 2.1435 ns, 7.7383 fF |
| sg13g2_mux2_1 | S->X | default | cell_fall | -4.17% 5.36 ps at 0.0576 ns, 12.2 fF | -0.94% 1.16 ps at 0.069494 ns, 7.7383 fF |
| sg13g2_mux2_1 | S->X | default | fall_transition | -5.61% 3.77 ps at 1.8852 ns, 12.2 fF | -0.89% 0.55 ps at 2.1435 ns, 7.7383 fF |
| sg13g2_mux2_1 | S->X | A0=0,A1=1 | cell_rise | -4.55% 12.50 ps at 1.8852 ns, 12.2 fF | -1.39% 2.22 ps at 0.4851 ns, 7.7383 fF |
| sg13g2_mux2_1 | S->X | A0=0,A1=1 | rise_transition | -5.81% 4.64 ps at 2.5074 ns, 12.2 fF | -0.97% 0.63 ps at 2.1435 ns, 7.7383 fF |
| sg13g2_mux2_1 | S->X | A0=0,A1=1 | cell_fall | -4.14% 11.93 ps at 1.8852 ns, 12.2 fF | -1.17% 2.01 ps at 0.4851 ns, 7.7383 fF |
| sg13g2_mux2_1 | S->X | A0=0,A1=1 | fall_transition | -5.61% 3.77 ps at 1.8852 ns, 12.2 fF | -0.89% 0.55 ps at 2.1435 ns, 7.7383 fF |
| sg13g2_mux2_1 | S->X | A0=1,A1=0 | cell_rise | -3.71% 4.27 ps at 0.0576 ns, 12.2 fF | -1.04% 1.04 ps at 0.069494 ns, 3.5184 fF |
| sg13g2_mux2_1 | S->X | A0=1,A1=0 | rise_transition | +1.66% 0.72 ps at 2.5074 ns, 12.2 fF | +0.45% 0.25 ps at 2.1435 ns, 17.02 fF |
| sg13g2_mux2_1 | S->X | A0=1,A1=0 | cell_fall | -4.17% 5.36 ps at 0.0576 ns, 12.2 fF | -0.94% 1.16 ps at 0.069494 ns, 7.7383 fF |
| sg13g2_mux2_1 | S->X | A0=1,A1=0 | fall_transition | -1.92% 0.78 ps at 2.5074 ns, 12.2 fF | -0.56% 0.18 ps at 2.5074 ns, 7.7383 fF |
| sg13g2_buf_8 | A->X | default | cell_rise | -5.64% 11.42 ps at 0.9519 ns, 94.1 fF | -2.26% 1.24 ps at 0.069494 ns, 7.3411 fF |
| sg13g2_buf_8 | A->X | default | rise_transition | -4.76% 3.88 ps at 1.8852 ns, 94.1 fF | -1.85% 0.85 ps at 0.9519 ns, 32.146 fF |
| sg13g2_buf_8 | A->X | default | cell_fall | -5.79% 10.94 ps at 0.9519 ns, 94.1 fF | -2.17% 1.26 ps at 0.069494 ns, 7.3411 fF |
| sg13g2_buf_8 | A->X | default | fall_transition | -4.44% 3.40 ps at 1.8852 ns, 94.1 fF | -1.68% 0.75 ps at 0.9519 ns, 32.146 fF |

### Cost

Points are arc-state points (both output edges, a coarse and a measured transient each). CPU seconds are GNU time's user plus system seconds of each ngspice deck, as the deck's cache entry recorded them when it ran (so a study read back from the cache states the cost of the runs behind it), summed; the study's decks and the final sweep's are counted apart. The check round alone runs (n1 - 1) n2 + n1 (n2 - 1) + (n1 - 1)(n2 - 1) midpoints on an n1 x n2 grid: 120 on 7 x 7, 2.45 times its 49 points.

| cell | arc-states | final grid points | study points | study / grid | study decks | study CPU s | CPU s a point | sweep CPU s |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| sg13g2_nor2_1 | 2 | 381 | 1856 | 4.87 | 48 | 295.7 | 0.159 | 63.0 |
| sg13g2_a21oi_1 | 5 | 936 | 4547 | 4.86 | 115 | 987.7 | 0.217 | 209.2 |
| sg13g2_nor3_1 | 3 | 562 | 2733 | 4.86 | 70 | 717.3 | 0.262 | 156.1 |
| sg13g2_mux2_1 | 6 | 452 | 1866 | 4.13 | 47 | 752.6 | 0.403 | 185.6 |
| sg13g2_buf_8 | 1 | 80 | 340 | 4.25 | 11 | 72.4 | 0.213 | 13.9 |
| all | | 2411 | 11342 | 4.70 | | 2825.7 | 0.249 | 627.8 |

This run ran 296 of the 296 decks (study and final sweep) and read the other 0 from the cache, where an earlier run of the same deck text left them with their CPU seconds.

### Second simulation

Every grid point was run twice: in the loop (its own deck and window) and in the final sweep (a chain deck). The two must agree within 0.25% at every grid point (an arc past it fails its check). Greatest differences:
- 0.000%, 0.000 ps: rise_delay of sg13g2_nor2_1 A Y state B=0 at slew 0.0186 ns, load 1 fF
- 0.000%, 0.000 ps: rise_delay of sg13g2_nor2_1 A Y state B=0 at slew 0.0186 ns, load 1 fF

### Left out

None: every arc's check round passed.
## Run: midpoints 2026-12-23 06:10 UTC

Cells: sg13g2_inv_1 sg13g2_buf_1 sg13g2_nand2_1 sg13g2_xnor2_1 sg13g2_nand2_2

Command: `alvos midpoints -corner fast_1p32V_m40C -cells {sg13g2_inv_1 sg13g2_buf_1 sg13g2_nand2_1 sg13g2_xnor2_1 sg13g2_nand2_2} -jobs 3 -rounds 6 -ratio 1.2`, run in 11 min 03 s wall on this machine (decks found in the cache are not run again) with ngspice-45. Its lines in grids/fast_1p32V_m40C.tsv name this run.

Limits: at most 6 insertion rounds; an interval whose ends lie within a ratio of 1.2 is not split.

### Arcs

| cell | arc | index_1 (ns) count, added | index_2 (pF) count, added | rounds | check |
|---|---|---|---|---:|---|
| sg13g2_inv_1 | A->Y | 14: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796 | 16: 0.0021994, 0.00326179, 0.00483736, 0.00717398, 0.0106393, 0.0157784, 0.0836564, 0.139427, 0.232379 | 3 | pass |
| sg13g2_buf_1 | A->X | 8: 0.042388 | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_nand2_1 | A->Y | 14: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796 | 16: 0.0021994, 0.00326179, 0.00483736, 0.00717398, 0.0106393, 0.0157784, 0.0302093, 0.0502713, 0.0836564 | 3 | pass |
| sg13g2_nand2_1 | B->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 13: 0.0021994, 0.00483736, 0.0106393, 0.0836564, 0.139427, 0.232379 | 2 | pass |
| sg13g2_xnor2_1 | A->Y | 9: 0.042388, 1.7796 | 12: 0.00483736, 0.00717398, 0.00873647, 0.0106393, 0.0157784 | 4 | pass |
| sg13g2_xnor2_1 | B->Y | 14: 0.042388, 0.11191, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796 | 12: 0.0021994, 0.00483736, 0.00717398, 0.00873647, 0.0106393 | 4 | pass |
| sg13g2_nand2_2 | A->Y | 11: 0.042388, 0.06399, 0.89963, 1.7796 | 18: 0.00261554, 0.00423002, 0.00684105, 0.00869988, 0.0110638, 0.01407, 0.0178931, 0.0289378, 0.0604185, 0.100542, 0.167313 | 4 | pass |
| sg13g2_nand2_2 | B->Y | 22: 0.042388, 0.06399, 0.12965, 0.2041, 0.23941, 0.28082, 0.38902, 0.45943, 0.54259, 0.75926, 0.89963, 1.0659, 1.4992, 1.7796, 2.1124 | 15: 0.00261554, 0.00684105, 0.0110638, 0.0178931, 0.0289378, 0.167313, 0.278855, 0.464758 | 3 | pass |

### Tables

Worst midpoint error of each table on the kit's grid (first round) and in the check round; the worst is the point furthest past the bar (the smaller of its two ratios to 5% and 2 ps). Errors are table minus ngspice.

| cell | arc | group | table | kit grid | check round |
|---|---|---|---|---|---|
| sg13g2_inv_1 | A->Y | default | cell_rise | -14.37% 28.89 ps at 1.8852 ns, 12.2 fF | -2.54% 0.57 ps at 0.030494 ns, 2.7306 fF |
| sg13g2_inv_1 | A->Y | default | rise_transition | -11.20% 9.26 ps at 0.2517 ns, 12.2 fF | +2.39% 0.66 ps at 0.030494 ns, 8.9066 fF |
| sg13g2_inv_1 | A->Y | default | cell_fall | -12.85% 12.50 ps at 0.2517 ns, 12.2 fF | -2.34% 0.50 ps at 0.030494 ns, 2.7306 fF |
| sg13g2_inv_1 | A->Y | default | fall_transition | -10.95% 8.01 ps at 0.2517 ns, 12.2 fF | +2.73% 0.60 ps at 0.030494 ns, 8.9066 fF |
| sg13g2_buf_1 | A->X | default | cell_rise | -4.83% 8.68 ps at 0.9519 ns, 12.2 fF | -2.15% 1.18 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_buf_1 | A->X | default | rise_transition | +5.04% 2.06 ps at 0.2517 ns, 12.2 fF | -1.89% 0.74 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_buf_1 | A->X | default | cell_fall | -5.45% 10.60 ps at 1.8852 ns, 12.2 fF | -2.35% 1.32 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_buf_1 | A->X | default | fall_transition | -4.08% 2.85 ps at 1.8852 ns, 12.2 fF | -1.72% 0.65 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_nand2_1 | A->Y | default | cell_rise | -14.95% 28.80 ps at 1.8852 ns, 12.2 fF | -1.62% 0.82 ps at 2.1435 ns, 1.5997 fF |
| sg13g2_nand2_1 | A->Y | default | rise_transition | -9.38% 8.00 ps at 0.2517 ns, 12.2 fF | +2.21% 0.65 ps at 0.030494 ns, 8.9066 fF |
| sg13g2_nand2_1 | A->Y | default | cell_fall | -10.04% 12.58 ps at 0.2517 ns, 12.2 fF | -1.17% 11.30 ps at 1.5213 ns, 144 fF |
| sg13g2_nand2_1 | A->Y | default | fall_transition | -8.59% 11.53 ps at 0.4851 ns, 12.2 fF | +2.73% 0.69 ps at 0.030494 ns, 4.0496 fF |
| sg13g2_nand2_1 | B->Y | default | cell_rise | -10.49% 23.17 ps at 1.8852 ns, 12.2 fF | -2.42% 2.25 ps at 0.1353 ns, 17.02 fF |
| sg13g2_nand2_1 | B->Y | default | rise_transition | -8.82% 11.22 ps at 0.4851 ns, 12.2 fF | -1.72% 0.91 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_nand2_1 | B->Y | default | cell_fall | -9.61% 20.24 ps at 0.9519 ns, 12.2 fF | -1.65% 4.97 ps at 1.5213 ns, 17.02 fF |
| sg13g2_nand2_1 | B->Y | default | fall_transition | -6.37% 16.68 ps at 1.8852 ns, 12.2 fF | +1.43% 1.15 ps at 0.1353 ns, 17.02 fF |
| sg13g2_xnor2_1 | A->Y | default | cell_rise | +7.34% 5.85 ps at 0.0186 ns, 12.2 fF | -1.71% 5.86 ps at 0.9519 ns, 31.2 fF |
| sg13g2_xnor2_1 | A->Y | default | rise_transition | -5.86% 17.01 ps at 1.8852 ns, 12.2 fF | +1.81% 0.73 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_xnor2_1 | A->Y | default | cell_fall | +3.73% 7.18 ps at 0.6408 ns, 12.2 fF | +2.02% 4.41 ps at 0.2517 ns, 39 fF |
| sg13g2_xnor2_1 | A->Y | default | fall_transition | -6.36% 17.49 ps at 1.8852 ns, 12.2 fF | -2.04% 2.67 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_xnor2_1 | A->Y | B=0 | cell_rise | -8.16% 23.01 ps at 1.8852 ns, 12.2 fF | -2.18% 3.02 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_xnor2_1 | A->Y | B=0 | rise_transition | -5.86% 17.01 ps at 1.8852 ns, 12.2 fF | +1.81% 0.73 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_xnor2_1 | A->Y | B=0 | cell_fall | -7.56% 23.01 ps at 1.8852 ns, 12.2 fF | -1.92% 2.88 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_xnor2_1 | A->Y | B=0 | fall_transition | -6.36% 17.49 ps at 1.8852 ns, 12.2 fF | -2.04% 2.67 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_xnor2_1 | A->Y | B=1 | cell_rise | -4.38% 11.17 ps at 1.8852 ns, 12.2 fF | -1.64% 2.81 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_xnor2_1 | A->Y | B=1 | rise_transition | -4.54% 3.53 ps at 1.8852 ns, 12.2 fF | -1.79% 0.73 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_xnor2_1 | A->Y | B=1 | cell_fall | -3.87% 10.13 ps at 1.8852 ns, 12.2 fF | -1.71% 3.07 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_xnor2_1 | A->Y | B=1 | fall_transition | +3.45% 2.19 ps at 0.4851 ns, 12.2 fF | -1.34% 0.57 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_xnor2_1 | B->Y | default | cell_rise | +8.56% 6.38 ps at 0.0186 ns, 12.2 fF | -1.50% 3.03 ps at 0.39442 ns, 17.02 fF |
| sg13g2_xnor2_1 | B->Y | default | rise_transition | -7.61% 12.46 ps at 0.4851 ns, 12.2 fF | +2.71% 0.83 ps at 0.030494 ns, 1.5997 fF |
| sg13g2_xnor2_1 | B->Y | default | cell_fall | +5.07% 9.00 ps at 0.6408 ns, 12.2 fF | +1.93% 3.05 ps at 0.3294 ns, 17.02 fF |
| sg13g2_xnor2_1 | B->Y | default | fall_transition | -6.41% 17.53 ps at 1.8852 ns, 12.2 fF | +1.78% 1.49 ps at 0.15182 ns, 17.02 fF |
| sg13g2_xnor2_1 | B->Y | A=0 | cell_rise | -7.81% 11.42 ps at 0.2517 ns, 12.2 fF | -2.14% 1.03 ps at 0.069494 ns, 1 fF |
| sg13g2_xnor2_1 | B->Y | A=0 | rise_transition | -7.61% 12.46 ps at 0.4851 ns, 12.2 fF | +2.71% 0.83 ps at 0.030494 ns, 1.5997 fF |
| sg13g2_xnor2_1 | B->Y | A=0 | cell_fall | -11.19% 30.27 ps at 1.8852 ns, 12.2 fF | -1.90% 6.36 ps at 2.1435 ns, 17.02 fF |
| sg13g2_xnor2_1 | B->Y | A=0 | fall_transition | -6.41% 17.53 ps at 1.8852 ns, 12.2 fF | +2.26% 0.83 ps at 0.069494 ns, 6.0057 fF |
| sg13g2_xnor2_1 | B->Y | A=1 | cell_rise | -4.17% 11.28 ps at 1.8852 ns, 12.2 fF | -1.29% 0.85 ps at 0.069494 ns, 1.5997 fF |
| sg13g2_xnor2_1 | B->Y | A=1 | rise_transition | -4.13% 3.34 ps at 1.8852 ns, 12.2 fF | +1.00% 0.62 ps at 0.55012 ns, 17.02 fF |
| sg13g2_xnor2_1 | B->Y | A=1 | cell_fall | -4.44% 10.22 ps at 1.8852 ns, 12.2 fF | -1.17% 0.80 ps at 0.069494 ns, 1.5997 fF |
| sg13g2_xnor2_1 | B->Y | A=1 | fall_transition | +2.77% 1.82 ps at 0.4851 ns, 12.2 fF | -1.16% 0.37 ps at 0.069494 ns, 3.5184 fF |
| sg13g2_nand2_2 | A->Y | default | cell_rise | -18.82% 33.97 ps at 1.8852 ns, 23.9 fF | -2.42% 0.94 ps at 0.4851 ns, 1.8078 fF |
| sg13g2_nand2_2 | A->Y | default | rise_transition | -11.51% 9.58 ps at 0.2517 ns, 23.9 fF | +1.82% 7.26 ps at 0.4851 ns, 288 fF |
| sg13g2_nand2_2 | A->Y | default | cell_fall | -12.15% 14.94 ps at 0.2517 ns, 23.9 fF | -1.86% 3.79 ps at 0.4851 ns, 37.869 fF |
| sg13g2_nand2_2 | A->Y | default | fall_transition | -10.48% 13.84 ps at 0.4851 ns, 23.9 fF | +2.39% 0.65 ps at 0.030494 ns, 9.8818 fF |
| sg13g2_nand2_2 | B->Y | default | cell_rise | -13.11% 27.17 ps at 1.8852 ns, 23.9 fF | -2.17% 0.53 ps at 0.030494 ns, 4.7283 fF |
| sg13g2_nand2_2 | B->Y | default | rise_transition | -10.78% 13.37 ps at 0.4851 ns, 23.9 fF | +2.32% 0.62 ps at 0.030494 ns, 14.478 fF |
| sg13g2_nand2_2 | B->Y | default | cell_fall | -11.59% 24.04 ps at 0.9519 ns, 23.9 fF | -1.92% 0.48 ps at 0.030494 ns, 1 fF |
| sg13g2_nand2_2 | B->Y | default | fall_transition | -7.70% 13.12 ps at 0.9519 ns, 23.9 fF | +2.88% 0.50 ps at 0.030494 ns, 4.7283 fF |

### Cost

Points are arc-state points (both output edges, a coarse and a measured transient each). CPU seconds are GNU time's user plus system seconds of each ngspice deck, as the deck's cache entry recorded them when it ran (so a study read back from the cache states the cost of the runs behind it), summed; the study's decks and the final sweep's are counted apart. The check round alone runs (n1 - 1) n2 + n1 (n2 - 1) + (n1 - 1)(n2 - 1) midpoints on an n1 x n2 grid: 120 on 7 x 7, 2.45 times its 49 points.

| cell | arc-states | final grid points | study points | study / grid | study decks | study CPU s | CPU s a point | sweep CPU s |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| sg13g2_inv_1 | 1 | 224 | 1099 | 4.91 | 31 | 88.4 | 0.080 | 18.0 |
| sg13g2_buf_1 | 1 | 72 | 295 | 4.10 | 9 | 43.4 | 0.147 | 10.7 |
| sg13g2_nand2_1 | 2 | 393 | 1898 | 4.83 | 50 | 267.8 | 0.141 | 60.5 |
| sg13g2_xnor2_1 | 4 | 552 | 2614 | 4.74 | 68 | 844.3 | 0.323 | 191.0 |
| sg13g2_nand2_2 | 2 | 528 | 2654 | 5.03 | 69 | 368.9 | 0.139 | 77.7 |
| all | | 1769 | 8560 | 4.84 | | 1612.9 | 0.188 | 358.1 |

This run ran 204 of the 232 decks (study and final sweep) and read the other 28 from the cache, where an earlier run of the same deck text left them with their CPU seconds.

### Second simulation

Every grid point was run twice: in the loop (its own deck and window) and in the final sweep (a chain deck). The two must agree within 0.25% at every grid point (an arc past it fails its check). Greatest differences:
- 0.000%, 0.000 ps: rise_delay of sg13g2_inv_1 A Y state - at slew 0.0186 ns, load 1 fF
- 0.000%, 0.000 ps: rise_delay of sg13g2_inv_1 A Y state - at slew 0.0186 ns, load 1 fF

### Left out

None: every arc's check round passed.
