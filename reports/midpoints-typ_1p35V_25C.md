# Grid study at typ_1p35V_25C

Method: from the kit's grid of each arc, every interval midpoint of every table that write-lib writes (the default table, which holds the slowest side state point by point, and each `when` state's own) in slew, in load and in both is interpolated bilinearly and run directly in ngspice. The default table is judged against the greatest of the states' direct runs there. Where a midpoint misses half the arcs bar (5% and 2 ps, from signoff/alvos.limits.toml), the geometric mean of its interval's ends is inserted on the axis that shows it (both where only the centre misses), within each run's limits. Each round runs only points not run before. The check round judges the final grid as the sweep runs it (one chain deck a cell, the deck write-lib uses) against the loop's direct runs at every midpoint; an arc whose check misses is not written.

Each run below has its own section, the newest first. A later run of some of a run's cells takes their rows out of the earlier section.

## Run: midpoints 2026-12-25 01:20 UTC

Cells: sg13g2_mux4_1

Command: `alvos midpoints -corner typ_1p35V_25C -cells {sg13g2_mux4_1} -jobs 2 -rounds 6 -ratio 1.2`, run in 213 min 23 s wall on this machine (decks found in the cache are not run again) with ngspice-45. Its lines in grids/typ_1p35V_25C.tsv name this run.

Limits: at most 6 insertion rounds; an interval whose ends lie within a ratio of 1.2 is not split.

### Arcs

| cell | arc | index_1 (ns) count, added | index_2 (pF) count, added | rounds | check |
|---|---|---|---|---:|---|
| sg13g2_mux4_1 | A0->X | 7:  | 8: 0.00483736 | 1 | pass |
| sg13g2_mux4_1 | A1->X | 7:  | 8: 0.00483736 | 1 | pass |
| sg13g2_mux4_1 | A2->X | 7:  | 8: 0.00483736 | 1 | pass |
| sg13g2_mux4_1 | A3->X | 7:  | 8: 0.00483736 | 1 | pass |
| sg13g2_mux4_1 | S0->X | 7:  | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_mux4_1 | S1->X | 7:  | 9: 0.00483736, 0.0106393 | 2 | pass |

### Tables

Worst midpoint error of each table on the kit's grid (first round) and in the check round; the worst is the point furthest past the bar (the smaller of its two ratios to 5% and 2 ps). Errors are table minus ngspice.

| cell | arc | group | table | kit grid | check round |
|---|---|---|---|---|---|
| sg13g2_mux4_1 | A0->X | default | cell_rise | -3.56% 15.19 ps at 1.8852 ns, 12.2 fF | -2.33% 10.10 ps at 1.8852 ns, 14.119 fF |
| sg13g2_mux4_1 | A0->X | default | rise_transition | -5.17% 4.97 ps at 2.5074 ns, 12.2 fF | -2.19% 2.22 ps at 2.5074 ns, 14.119 fF |
| sg13g2_mux4_1 | A0->X | default | cell_fall | -3.65% 6.66 ps at 0.0576 ns, 12.2 fF | -2.32% 9.88 ps at 1.8852 ns, 14.119 fF |
| sg13g2_mux4_1 | A0->X | default | fall_transition | -4.92% 4.18 ps at 1.8852 ns, 12.2 fF | -2.29% 2.05 ps at 1.8852 ns, 14.119 fF |
| sg13g2_mux4_1 | A1->X | default | cell_rise | -3.57% 15.22 ps at 1.8852 ns, 12.2 fF | -2.34% 10.13 ps at 1.8852 ns, 14.119 fF |
| sg13g2_mux4_1 | A1->X | default | rise_transition | -5.15% 4.95 ps at 2.5074 ns, 12.2 fF | -2.18% 2.22 ps at 2.5074 ns, 14.119 fF |
| sg13g2_mux4_1 | A1->X | default | cell_fall | -3.60% 6.61 ps at 0.0576 ns, 12.2 fF | -2.32% 9.86 ps at 1.8852 ns, 14.119 fF |
| sg13g2_mux4_1 | A1->X | default | fall_transition | -4.93% 4.19 ps at 1.8852 ns, 12.2 fF | -2.29% 2.05 ps at 1.8852 ns, 14.119 fF |
| sg13g2_mux4_1 | A2->X | default | cell_rise | -3.59% 15.29 ps at 1.8852 ns, 12.2 fF | -2.35% 10.16 ps at 1.8852 ns, 14.119 fF |
| sg13g2_mux4_1 | A2->X | default | rise_transition | -5.22% 5.03 ps at 2.5074 ns, 12.2 fF | -2.21% 2.25 ps at 2.5074 ns, 14.119 fF |
| sg13g2_mux4_1 | A2->X | default | cell_fall | -3.60% 6.61 ps at 0.0576 ns, 12.2 fF | -2.31% 9.83 ps at 1.8852 ns, 14.119 fF |
| sg13g2_mux4_1 | A2->X | default | fall_transition | -4.92% 4.17 ps at 1.8852 ns, 12.2 fF | -2.30% 2.05 ps at 1.8852 ns, 14.119 fF |
| sg13g2_mux4_1 | A3->X | default | cell_rise | -3.59% 15.32 ps at 1.8852 ns, 12.2 fF | -2.35% 10.19 ps at 1.8852 ns, 14.119 fF |
| sg13g2_mux4_1 | A3->X | default | rise_transition | -5.20% 5.01 ps at 2.5074 ns, 12.2 fF | -2.21% 2.25 ps at 2.5074 ns, 14.119 fF |
| sg13g2_mux4_1 | A3->X | default | cell_fall | -3.57% 14.97 ps at 1.8852 ns, 12.2 fF | -2.31% 9.82 ps at 1.8852 ns, 14.119 fF |
| sg13g2_mux4_1 | A3->X | default | fall_transition | -4.93% 4.17 ps at 1.8852 ns, 12.2 fF | -2.30% 2.05 ps at 1.8852 ns, 14.119 fF |
| sg13g2_mux4_1 | S0->X | default | cell_rise | -3.61% 14.43 ps at 1.8852 ns, 12.2 fF | -1.82% 7.63 ps at 1.8852 ns, 17.02 fF |
| sg13g2_mux4_1 | S0->X | default | rise_transition | -5.97% 6.02 ps at 1.8852 ns, 12.2 fF | -2.02% 1.42 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | default | cell_fall | -3.63% 7.36 ps at 0.0576 ns, 12.2 fF | -1.64% 7.19 ps at 1.8852 ns, 17.02 fF |
| sg13g2_mux4_1 | S0->X | default | fall_transition | -5.26% 5.12 ps at 1.8852 ns, 12.2 fF | -1.84% 1.34 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=0,A1=0,A2=0,A3=1,S1=1 | cell_rise | -4.38% 17.47 ps at 1.8852 ns, 12.2 fF | -1.83% 7.66 ps at 1.8852 ns, 17.02 fF |
| sg13g2_mux4_1 | S0->X | A0=0,A1=0,A2=0,A3=1,S1=1 | rise_transition | -6.22% 6.26 ps at 1.8852 ns, 12.2 fF | -2.07% 1.43 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=0,A1=0,A2=0,A3=1,S1=1 | cell_fall | -4.01% 16.81 ps at 1.8852 ns, 12.2 fF | -1.64% 7.17 ps at 1.8852 ns, 17.02 fF |
| sg13g2_mux4_1 | S0->X | A0=0,A1=0,A2=0,A3=1,S1=1 | fall_transition | -5.40% 5.22 ps at 1.8852 ns, 12.2 fF | -1.85% 1.33 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=0,A1=0,A2=1,A3=0,S1=1 | cell_rise | -3.12% 5.62 ps at 0.0576 ns, 12.2 fF | -1.35% 4.37 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=0,A1=0,A2=1,A3=0,S1=1 | rise_transition | -0.86% 0.50 ps at 0.2517 ns, 12.2 fF | -0.78% 0.25 ps at 2.5074 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=0,A1=0,A2=1,A3=0,S1=1 | cell_fall | -3.70% 7.39 ps at 0.0576 ns, 12.2 fF | -1.32% 2.24 ps at 0.0576 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=0,A1=0,A2=1,A3=0,S1=1 | fall_transition | -3.66% 2.05 ps at 0.2517 ns, 12.2 fF | -1.08% 0.35 ps at 0.1353 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=0,A1=1,A2=0,A3=0,S1=0 | cell_rise | -4.36% 17.41 ps at 1.8852 ns, 12.2 fF | -1.83% 7.64 ps at 1.8852 ns, 17.02 fF |
| sg13g2_mux4_1 | S0->X | A0=0,A1=1,A2=0,A3=0,S1=0 | rise_transition | -6.15% 6.17 ps at 1.8852 ns, 12.2 fF | -2.07% 1.43 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=0,A1=1,A2=0,A3=0,S1=0 | cell_fall | -4.02% 6.02 ps at 0.0186 ns, 12.2 fF | -1.64% 7.19 ps at 1.8852 ns, 17.02 fF |
| sg13g2_mux4_1 | S0->X | A0=0,A1=1,A2=0,A3=0,S1=0 | fall_transition | -5.41% 5.25 ps at 1.8852 ns, 12.2 fF | -1.82% 1.31 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=0,A1=1,A2=0,A3=1,S1=0 | cell_rise | -4.36% 17.42 ps at 1.8852 ns, 12.2 fF | -1.82% 7.63 ps at 1.8852 ns, 17.02 fF |
| sg13g2_mux4_1 | S0->X | A0=0,A1=1,A2=0,A3=1,S1=0 | rise_transition | -5.92% 5.96 ps at 1.8852 ns, 12.2 fF | -2.03% 1.41 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=0,A1=1,A2=0,A3=1,S1=0 | cell_fall | -4.04% 6.04 ps at 0.0186 ns, 12.2 fF | -1.65% 7.21 ps at 1.8852 ns, 17.02 fF |
| sg13g2_mux4_1 | S0->X | A0=0,A1=1,A2=0,A3=1,S1=0 | fall_transition | -5.26% 5.12 ps at 1.8852 ns, 12.2 fF | -1.84% 1.34 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=0,A1=1,A2=0,A3=1,S1=1 | cell_rise | -4.38% 17.50 ps at 1.8852 ns, 12.2 fF | -1.83% 7.64 ps at 1.8852 ns, 17.02 fF |
| sg13g2_mux4_1 | S0->X | A0=0,A1=1,A2=0,A3=1,S1=1 | rise_transition | -5.97% 6.02 ps at 1.8852 ns, 12.2 fF | -2.02% 1.42 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=0,A1=1,A2=0,A3=1,S1=1 | cell_fall | -4.01% 16.86 ps at 1.8852 ns, 12.2 fF | -1.64% 7.19 ps at 1.8852 ns, 17.02 fF |
| sg13g2_mux4_1 | S0->X | A0=0,A1=1,A2=0,A3=1,S1=1 | fall_transition | -5.26% 5.11 ps at 1.8852 ns, 12.2 fF | -1.83% 1.33 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=0,A1=1,A2=1,A3=0,S1=0 | cell_rise | -4.33% 17.24 ps at 1.8852 ns, 12.2 fF | -1.83% 7.62 ps at 1.8852 ns, 17.02 fF |
| sg13g2_mux4_1 | S0->X | A0=0,A1=1,A2=1,A3=0,S1=0 | rise_transition | -6.60% 6.60 ps at 1.8852 ns, 12.2 fF | -2.11% 1.43 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=0,A1=1,A2=1,A3=0,S1=0 | cell_fall | -4.01% 16.81 ps at 1.8852 ns, 12.2 fF | -1.65% 7.20 ps at 1.8852 ns, 17.02 fF |
| sg13g2_mux4_1 | S0->X | A0=0,A1=1,A2=1,A3=0,S1=0 | fall_transition | -5.67% 5.46 ps at 1.8852 ns, 12.2 fF | -1.88% 1.33 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=0,A1=1,A2=1,A3=0,S1=1 | cell_rise | -3.51% 6.07 ps at 0.0576 ns, 12.2 fF | -1.63% 2.35 ps at 0.0576 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=0,A1=1,A2=1,A3=0,S1=1 | rise_transition | -0.87% 0.51 ps at 0.174 ns, 12.2 fF | -0.99% 0.32 ps at 2.5074 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=0,A1=1,A2=1,A3=0,S1=1 | cell_fall | -3.96% 7.71 ps at 0.0576 ns, 12.2 fF | -1.55% 2.56 ps at 0.0576 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=0,A1=1,A2=1,A3=0,S1=1 | fall_transition | -3.58% 2.01 ps at 0.6408 ns, 12.2 fF | -1.00% 0.35 ps at 2.5074 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=0,A1=1,A2=1,A3=1,S1=0 | cell_rise | -4.37% 17.43 ps at 1.8852 ns, 12.2 fF | -1.83% 7.64 ps at 1.8852 ns, 17.02 fF |
| sg13g2_mux4_1 | S0->X | A0=0,A1=1,A2=1,A3=1,S1=0 | rise_transition | -6.04% 6.07 ps at 1.8852 ns, 12.2 fF | -2.02% 1.40 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=0,A1=1,A2=1,A3=1,S1=0 | cell_fall | -4.02% 6.02 ps at 0.0186 ns, 12.2 fF | -1.64% 7.19 ps at 1.8852 ns, 17.02 fF |
| sg13g2_mux4_1 | S0->X | A0=0,A1=1,A2=1,A3=1,S1=0 | fall_transition | -5.43% 5.25 ps at 1.8852 ns, 12.2 fF | -1.85% 1.33 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=1,A1=0,A2=0,A3=0,S1=0 | cell_rise | -3.09% 5.59 ps at 0.0576 ns, 12.2 fF | -1.34% 4.36 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=1,A1=0,A2=0,A3=0,S1=0 | rise_transition | -0.91% 0.53 ps at 0.2517 ns, 12.2 fF | -0.91% 0.29 ps at 2.5074 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=1,A1=0,A2=0,A3=0,S1=0 | cell_fall | -3.74% 7.44 ps at 0.0576 ns, 12.2 fF | -1.33% 2.24 ps at 0.0576 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=1,A1=0,A2=0,A3=0,S1=0 | fall_transition | -3.57% 2.00 ps at 0.2517 ns, 12.2 fF | -1.07% 0.35 ps at 0.1353 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=1,A1=0,A2=0,A3=1,S1=0 | cell_rise | -3.47% 6.05 ps at 0.0576 ns, 12.2 fF | -1.62% 2.35 ps at 0.0576 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=1,A1=0,A2=0,A3=1,S1=0 | rise_transition | -0.91% 0.53 ps at 0.174 ns, 12.2 fF | -0.89% 0.28 ps at 2.5074 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=1,A1=0,A2=0,A3=1,S1=0 | cell_fall | -4.00% 7.74 ps at 0.0576 ns, 12.2 fF | -1.56% 2.55 ps at 0.0576 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=1,A1=0,A2=0,A3=1,S1=0 | fall_transition | -3.50% 1.97 ps at 0.6408 ns, 12.2 fF | -1.05% 0.35 ps at 1.263 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=1,A1=0,A2=0,A3=1,S1=1 | cell_rise | -4.33% 17.27 ps at 1.8852 ns, 12.2 fF | -1.83% 7.64 ps at 1.8852 ns, 17.02 fF |
| sg13g2_mux4_1 | S0->X | A0=1,A1=0,A2=0,A3=1,S1=1 | rise_transition | -6.69% 6.70 ps at 1.8852 ns, 12.2 fF | -2.12% 1.44 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=1,A1=0,A2=0,A3=1,S1=1 | cell_fall | -4.00% 16.76 ps at 1.8852 ns, 12.2 fF | -1.65% 7.19 ps at 1.8852 ns, 17.02 fF |
| sg13g2_mux4_1 | S0->X | A0=1,A1=0,A2=0,A3=1,S1=1 | fall_transition | -5.65% 5.44 ps at 1.8852 ns, 12.2 fF | -1.85% 1.31 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=1,A1=0,A2=1,A3=0,S1=0 | cell_rise | -2.96% 5.48 ps at 0.0576 ns, 12.2 fF | -1.36% 4.77 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=1,A1=0,A2=1,A3=0,S1=0 | rise_transition | -0.92% 0.54 ps at 0.2517 ns, 12.2 fF | -0.81% 0.24 ps at 0.0186 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=1,A1=0,A2=1,A3=0,S1=0 | cell_fall | -3.68% 7.42 ps at 0.0576 ns, 12.2 fF | -1.29% 2.21 ps at 0.0576 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=1,A1=0,A2=1,A3=0,S1=0 | fall_transition | -3.57% 2.01 ps at 0.2517 ns, 12.2 fF | -1.07% 0.35 ps at 0.1353 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=1,A1=0,A2=1,A3=0,S1=1 | cell_rise | -3.00% 5.53 ps at 0.0576 ns, 12.2 fF | -1.38% 4.80 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=1,A1=0,A2=1,A3=0,S1=1 | rise_transition | -0.86% 0.50 ps at 0.2517 ns, 12.2 fF | -0.87% 0.30 ps at 2.5074 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=1,A1=0,A2=1,A3=0,S1=1 | cell_fall | -3.63% 7.36 ps at 0.0576 ns, 12.2 fF | -1.28% 2.20 ps at 0.0576 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=1,A1=0,A2=1,A3=0,S1=1 | fall_transition | -3.69% 2.07 ps at 0.2517 ns, 12.2 fF | -0.97% 0.36 ps at 2.5074 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=1,A1=0,A2=1,A3=1,S1=0 | cell_rise | -3.18% 5.71 ps at 0.0576 ns, 12.2 fF | -1.35% 4.31 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=1,A1=0,A2=1,A3=1,S1=0 | rise_transition | -0.89% 0.52 ps at 0.0966 ns, 12.2 fF | -0.82% 0.27 ps at 2.5074 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=1,A1=0,A2=1,A3=1,S1=0 | cell_fall | -3.78% 7.52 ps at 0.0576 ns, 12.2 fF | -1.38% 2.32 ps at 0.0576 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=1,A1=0,A2=1,A3=1,S1=0 | fall_transition | -3.58% 2.01 ps at 0.2517 ns, 12.2 fF | -1.06% 0.35 ps at 0.1353 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=1,A1=1,A2=0,A3=1,S1=1 | cell_rise | -4.39% 17.51 ps at 1.8852 ns, 12.2 fF | -1.83% 7.66 ps at 1.8852 ns, 17.02 fF |
| sg13g2_mux4_1 | S0->X | A0=1,A1=1,A2=0,A3=1,S1=1 | rise_transition | -6.12% 6.16 ps at 1.8852 ns, 12.2 fF | -2.02% 1.40 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=1,A1=1,A2=0,A3=1,S1=1 | cell_fall | -4.00% 16.79 ps at 1.8852 ns, 12.2 fF | -1.64% 7.17 ps at 1.8852 ns, 17.02 fF |
| sg13g2_mux4_1 | S0->X | A0=1,A1=1,A2=0,A3=1,S1=1 | fall_transition | -5.41% 5.23 ps at 1.8852 ns, 12.2 fF | -1.83% 1.31 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=1,A1=1,A2=1,A3=0,S1=1 | cell_rise | -3.22% 5.75 ps at 0.0576 ns, 12.2 fF | -1.36% 4.33 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=1,A1=1,A2=1,A3=0,S1=1 | rise_transition | -0.85% 0.49 ps at 0.0576 ns, 12.2 fF | -1.08% 0.35 ps at 2.5074 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=1,A1=1,A2=1,A3=0,S1=1 | cell_fall | -3.74% 7.47 ps at 0.0576 ns, 12.2 fF | -1.37% 2.32 ps at 0.0576 ns, 2.9187 fF |
| sg13g2_mux4_1 | S0->X | A0=1,A1=1,A2=1,A3=0,S1=1 | fall_transition | -3.66% 2.06 ps at 0.2517 ns, 12.2 fF | -1.05% 0.36 ps at 2.5074 ns, 2.9187 fF |
| sg13g2_mux4_1 | S1->X | default | cell_rise | -4.44% 5.53 ps at 0.0576 ns, 12.2 fF | -2.01% 5.99 ps at 1.8852 ns, 17.02 fF |
| sg13g2_mux4_1 | S1->X | default | rise_transition | -7.24% 7.36 ps at 1.8852 ns, 12.2 fF | -2.49% 1.32 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_mux4_1 | S1->X | default | cell_fall | -5.18% 7.06 ps at 0.0576 ns, 12.2 fF | -1.82% 1.94 ps at 0.0576 ns, 2.9187 fF |
| sg13g2_mux4_1 | S1->X | default | fall_transition | -6.65% 6.67 ps at 1.8852 ns, 12.2 fF | -2.09% 1.17 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_mux4_1 | S1->X | A0=0,A1=0,A2=0,A3=1,S0=1 | cell_rise | -5.58% 12.59 ps at 0.9519 ns, 12.2 fF | -2.01% 5.99 ps at 1.8852 ns, 17.02 fF |
| sg13g2_mux4_1 | S1->X | A0=0,A1=0,A2=0,A3=1,S0=1 | rise_transition | -7.24% 7.36 ps at 1.8852 ns, 12.2 fF | -2.49% 1.32 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_mux4_1 | S1->X | A0=0,A1=0,A2=0,A3=1,S0=1 | cell_fall | -5.64% 5.99 ps at 0.0186 ns, 12.2 fF | -1.74% 5.81 ps at 1.8852 ns, 17.02 fF |
| sg13g2_mux4_1 | S1->X | A0=0,A1=0,A2=0,A3=1,S0=1 | fall_transition | -6.65% 6.67 ps at 1.8852 ns, 12.2 fF | -2.09% 1.16 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_mux4_1 | S1->X | A0=0,A1=0,A2=1,A3=0,S0=0 | cell_rise | -5.58% 12.59 ps at 0.9519 ns, 12.2 fF | -2.01% 5.99 ps at 1.8852 ns, 17.02 fF |
| sg13g2_mux4_1 | S1->X | A0=0,A1=0,A2=1,A3=0,S0=0 | rise_transition | -7.24% 7.36 ps at 1.8852 ns, 12.2 fF | -2.49% 1.32 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_mux4_1 | S1->X | A0=0,A1=0,A2=1,A3=0,S0=0 | cell_fall | -5.63% 5.99 ps at 0.0186 ns, 12.2 fF | -1.74% 5.81 ps at 1.8852 ns, 17.02 fF |
| sg13g2_mux4_1 | S1->X | A0=0,A1=0,A2=1,A3=0,S0=0 | fall_transition | -6.65% 6.66 ps at 1.8852 ns, 12.2 fF | -2.09% 1.17 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_mux4_1 | S1->X | A0=0,A1=0,A2=1,A3=1,S0=0 | cell_rise | -5.58% 12.59 ps at 0.9519 ns, 12.2 fF | -2.01% 5.99 ps at 1.8852 ns, 17.02 fF |
| sg13g2_mux4_1 | S1->X | A0=0,A1=0,A2=1,A3=1,S0=0 | rise_transition | -7.24% 7.36 ps at 1.8852 ns, 12.2 fF | -2.49% 1.32 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_mux4_1 | S1->X | A0=0,A1=0,A2=1,A3=1,S0=0 | cell_fall | -5.63% 5.99 ps at 0.0186 ns, 12.2 fF | -1.74% 5.81 ps at 1.8852 ns, 17.02 fF |
| sg13g2_mux4_1 | S1->X | A0=0,A1=0,A2=1,A3=1,S0=0 | fall_transition | -6.65% 6.66 ps at 1.8852 ns, 12.2 fF | -2.09% 1.17 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_mux4_1 | S1->X | A0=0,A1=0,A2=1,A3=1,S0=1 | cell_rise | -5.58% 12.59 ps at 0.9519 ns, 12.2 fF | -2.01% 5.99 ps at 1.8852 ns, 17.02 fF |
| sg13g2_mux4_1 | S1->X | A0=0,A1=0,A2=1,A3=1,S0=1 | rise_transition | -7.24% 7.36 ps at 1.8852 ns, 12.2 fF | -2.49% 1.32 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_mux4_1 | S1->X | A0=0,A1=0,A2=1,A3=1,S0=1 | cell_fall | -5.64% 5.99 ps at 0.0186 ns, 12.2 fF | -1.74% 5.81 ps at 1.8852 ns, 17.02 fF |
| sg13g2_mux4_1 | S1->X | A0=0,A1=0,A2=1,A3=1,S0=1 | fall_transition | -6.65% 6.67 ps at 1.8852 ns, 12.2 fF | -2.09% 1.17 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_mux4_1 | S1->X | A0=0,A1=1,A2=0,A3=0,S0=1 | cell_rise | -4.44% 5.53 ps at 0.0576 ns, 12.2 fF | -1.97% 1.89 ps at 0.0576 ns, 2.9187 fF |
| sg13g2_mux4_1 | S1->X | A0=0,A1=1,A2=0,A3=0,S0=1 | rise_transition | +1.22% 0.74 ps at 2.5074 ns, 12.2 fF | +2.05% 0.41 ps at 0.1353 ns, 1 fF |
| sg13g2_mux4_1 | S1->X | A0=0,A1=1,A2=0,A3=0,S0=1 | cell_fall | -5.22% 7.10 ps at 0.0576 ns, 12.2 fF | -1.86% 1.97 ps at 0.0576 ns, 2.9187 fF |
| sg13g2_mux4_1 | S1->X | A0=0,A1=1,A2=0,A3=0,S0=1 | fall_transition | -4.41% 2.38 ps at 0.4851 ns, 12.2 fF | -1.66% 0.51 ps at 0.0576 ns, 2.9187 fF |
| sg13g2_mux4_1 | S1->X | A0=0,A1=1,A2=1,A3=0,S0=0 | cell_rise | -5.58% 12.59 ps at 0.9519 ns, 12.2 fF | -2.01% 5.99 ps at 1.8852 ns, 17.02 fF |
| sg13g2_mux4_1 | S1->X | A0=0,A1=1,A2=1,A3=0,S0=0 | rise_transition | -7.24% 7.36 ps at 1.8852 ns, 12.2 fF | -2.49% 1.32 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_mux4_1 | S1->X | A0=0,A1=1,A2=1,A3=0,S0=0 | cell_fall | -5.63% 5.99 ps at 0.0186 ns, 12.2 fF | -1.74% 5.81 ps at 1.8852 ns, 17.02 fF |
| sg13g2_mux4_1 | S1->X | A0=0,A1=1,A2=1,A3=0,S0=0 | fall_transition | -6.65% 6.66 ps at 1.8852 ns, 12.2 fF | -2.09% 1.17 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_mux4_1 | S1->X | A0=0,A1=1,A2=1,A3=0,S0=1 | cell_rise | -4.44% 5.53 ps at 0.0576 ns, 12.2 fF | -1.97% 1.89 ps at 0.0576 ns, 2.9187 fF |
| sg13g2_mux4_1 | S1->X | A0=0,A1=1,A2=1,A3=0,S0=1 | rise_transition | +1.22% 0.74 ps at 2.5074 ns, 12.2 fF | +2.05% 0.41 ps at 0.1353 ns, 1 fF |
| sg13g2_mux4_1 | S1->X | A0=0,A1=1,A2=1,A3=0,S0=1 | cell_fall | -5.21% 7.10 ps at 0.0576 ns, 12.2 fF | -1.85% 1.97 ps at 0.0576 ns, 2.9187 fF |
| sg13g2_mux4_1 | S1->X | A0=0,A1=1,A2=1,A3=0,S0=1 | fall_transition | -4.41% 2.38 ps at 0.4851 ns, 12.2 fF | -1.66% 0.51 ps at 0.0576 ns, 2.9187 fF |
| sg13g2_mux4_1 | S1->X | A0=0,A1=1,A2=1,A3=1,S0=0 | cell_rise | -5.58% 12.59 ps at 0.9519 ns, 12.2 fF | -2.01% 5.99 ps at 1.8852 ns, 17.02 fF |
| sg13g2_mux4_1 | S1->X | A0=0,A1=1,A2=1,A3=1,S0=0 | rise_transition | -7.24% 7.36 ps at 1.8852 ns, 12.2 fF | -2.49% 1.32 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_mux4_1 | S1->X | A0=0,A1=1,A2=1,A3=1,S0=0 | cell_fall | -5.63% 5.99 ps at 0.0186 ns, 12.2 fF | -1.74% 5.81 ps at 1.8852 ns, 17.02 fF |
| sg13g2_mux4_1 | S1->X | A0=0,A1=1,A2=1,A3=1,S0=0 | fall_transition | -6.65% 6.66 ps at 1.8852 ns, 12.2 fF | -2.09% 1.17 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_mux4_1 | S1->X | A0=1,A1=0,A2=0,A3=0,S0=0 | cell_rise | -4.46% 5.54 ps at 0.0576 ns, 12.2 fF | -1.99% 1.90 ps at 0.0576 ns, 2.9187 fF |
| sg13g2_mux4_1 | S1->X | A0=1,A1=0,A2=0,A3=0,S0=0 | rise_transition | +1.26% 0.76 ps at 2.5074 ns, 12.2 fF | +2.05% 0.41 ps at 0.1353 ns, 1 fF |
| sg13g2_mux4_1 | S1->X | A0=1,A1=0,A2=0,A3=0,S0=0 | cell_fall | -5.18% 7.06 ps at 0.0576 ns, 12.2 fF | -1.82% 1.94 ps at 0.0576 ns, 2.9187 fF |
| sg13g2_mux4_1 | S1->X | A0=1,A1=0,A2=0,A3=0,S0=0 | fall_transition | -4.39% 2.37 ps at 0.4851 ns, 12.2 fF | -1.66% 0.51 ps at 0.0576 ns, 2.9187 fF |
| sg13g2_mux4_1 | S1->X | A0=1,A1=0,A2=0,A3=1,S0=0 | cell_rise | -4.46% 5.54 ps at 0.0576 ns, 12.2 fF | -1.99% 1.90 ps at 0.0576 ns, 2.9187 fF |
| sg13g2_mux4_1 | S1->X | A0=1,A1=0,A2=0,A3=1,S0=0 | rise_transition | +1.26% 0.76 ps at 2.5074 ns, 12.2 fF | +2.05% 0.41 ps at 0.1353 ns, 1 fF |
| sg13g2_mux4_1 | S1->X | A0=1,A1=0,A2=0,A3=1,S0=0 | cell_fall | -5.18% 7.06 ps at 0.0576 ns, 12.2 fF | -1.82% 1.94 ps at 0.0576 ns, 2.9187 fF |
| sg13g2_mux4_1 | S1->X | A0=1,A1=0,A2=0,A3=1,S0=0 | fall_transition | -4.39% 2.37 ps at 0.4851 ns, 12.2 fF | -1.66% 0.51 ps at 0.0576 ns, 2.9187 fF |
| sg13g2_mux4_1 | S1->X | A0=1,A1=0,A2=0,A3=1,S0=1 | cell_rise | -5.58% 12.59 ps at 0.9519 ns, 12.2 fF | -2.01% 5.99 ps at 1.8852 ns, 17.02 fF |
| sg13g2_mux4_1 | S1->X | A0=1,A1=0,A2=0,A3=1,S0=1 | rise_transition | -7.24% 7.36 ps at 1.8852 ns, 12.2 fF | -2.49% 1.32 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_mux4_1 | S1->X | A0=1,A1=0,A2=0,A3=1,S0=1 | cell_fall | -5.64% 5.99 ps at 0.0186 ns, 12.2 fF | -1.74% 5.81 ps at 1.8852 ns, 17.02 fF |
| sg13g2_mux4_1 | S1->X | A0=1,A1=0,A2=0,A3=1,S0=1 | fall_transition | -6.65% 6.67 ps at 1.8852 ns, 12.2 fF | -2.09% 1.17 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_mux4_1 | S1->X | A0=1,A1=0,A2=1,A3=1,S0=1 | cell_rise | -5.58% 12.59 ps at 0.9519 ns, 12.2 fF | -2.01% 5.99 ps at 1.8852 ns, 17.02 fF |
| sg13g2_mux4_1 | S1->X | A0=1,A1=0,A2=1,A3=1,S0=1 | rise_transition | -7.24% 7.36 ps at 1.8852 ns, 12.2 fF | -2.49% 1.32 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_mux4_1 | S1->X | A0=1,A1=0,A2=1,A3=1,S0=1 | cell_fall | -5.64% 5.99 ps at 0.0186 ns, 12.2 fF | -1.74% 5.81 ps at 1.8852 ns, 17.02 fF |
| sg13g2_mux4_1 | S1->X | A0=1,A1=0,A2=1,A3=1,S0=1 | fall_transition | -6.65% 6.67 ps at 1.8852 ns, 12.2 fF | -2.09% 1.17 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_mux4_1 | S1->X | A0=1,A1=1,A2=0,A3=0,S0=0 | cell_rise | -4.46% 5.54 ps at 0.0576 ns, 12.2 fF | -1.99% 1.90 ps at 0.0576 ns, 2.9187 fF |
| sg13g2_mux4_1 | S1->X | A0=1,A1=1,A2=0,A3=0,S0=0 | rise_transition | +1.26% 0.76 ps at 2.5074 ns, 12.2 fF | +2.05% 0.41 ps at 0.1353 ns, 1 fF |
| sg13g2_mux4_1 | S1->X | A0=1,A1=1,A2=0,A3=0,S0=0 | cell_fall | -5.18% 7.06 ps at 0.0576 ns, 12.2 fF | -1.82% 1.94 ps at 0.0576 ns, 2.9187 fF |
| sg13g2_mux4_1 | S1->X | A0=1,A1=1,A2=0,A3=0,S0=0 | fall_transition | -4.39% 2.37 ps at 0.4851 ns, 12.2 fF | -1.66% 0.51 ps at 0.0576 ns, 2.9187 fF |
| sg13g2_mux4_1 | S1->X | A0=1,A1=1,A2=0,A3=0,S0=1 | cell_rise | -4.44% 5.53 ps at 0.0576 ns, 12.2 fF | -1.97% 1.89 ps at 0.0576 ns, 2.9187 fF |
| sg13g2_mux4_1 | S1->X | A0=1,A1=1,A2=0,A3=0,S0=1 | rise_transition | +1.22% 0.74 ps at 2.5074 ns, 12.2 fF | +2.05% 0.41 ps at 0.1353 ns, 1 fF |
| sg13g2_mux4_1 | S1->X | A0=1,A1=1,A2=0,A3=0,S0=1 | cell_fall | -5.21% 7.10 ps at 0.0576 ns, 12.2 fF | -1.85% 1.97 ps at 0.0576 ns, 2.9187 fF |
| sg13g2_mux4_1 | S1->X | A0=1,A1=1,A2=0,A3=0,S0=1 | fall_transition | -4.41% 2.38 ps at 0.4851 ns, 12.2 fF | -1.66% 0.51 ps at 0.0576 ns, 2.9187 fF |
| sg13g2_mux4_1 | S1->X | A0=1,A1=1,A2=0,A3=1,S0=0 | cell_rise | -4.46% 5.54 ps at 0.0576 ns, 12.2 fF | -1.99% 1.90 ps at 0.0576 ns, 2.9187 fF |
| sg13g2_mux4_1 | S1->X | A0=1,A1=1,A2=0,A3=1,S0=0 | rise_transition | +1.26% 0.76 ps at 2.5074 ns, 12.2 fF | +2.05% 0.41 ps at 0.1353 ns, 1 fF |
| sg13g2_mux4_1 | S1->X | A0=1,A1=1,A2=0,A3=1,S0=0 | cell_fall | -5.18% 7.06 ps at 0.0576 ns, 12.2 fF | -1.82% 1.94 ps at 0.0576 ns, 2.9187 fF |
| sg13g2_mux4_1 | S1->X | A0=1,A1=1,A2=0,A3=1,S0=0 | fall_transition | -4.39% 2.37 ps at 0.4851 ns, 12.2 fF | -1.67% 0.52 ps at 0.0576 ns, 2.9187 fF |
| sg13g2_mux4_1 | S1->X | A0=1,A1=1,A2=1,A3=0,S0=1 | cell_rise | -4.44% 5.53 ps at 0.0576 ns, 12.2 fF | -1.97% 1.89 ps at 0.0576 ns, 2.9187 fF |
| sg13g2_mux4_1 | S1->X | A0=1,A1=1,A2=1,A3=0,S0=1 | rise_transition | +1.22% 0.74 ps at 2.5074 ns, 12.2 fF | +2.05% 0.41 ps at 0.1353 ns, 1 fF |
| sg13g2_mux4_1 | S1->X | A0=1,A1=1,A2=1,A3=0,S0=1 | cell_fall | -5.21% 7.10 ps at 0.0576 ns, 12.2 fF | -1.85% 1.97 ps at 0.0576 ns, 2.9187 fF |
| sg13g2_mux4_1 | S1->X | A0=1,A1=1,A2=1,A3=0,S0=1 | fall_transition | -4.41% 2.38 ps at 0.4851 ns, 12.2 fF | -1.66% 0.51 ps at 0.0576 ns, 2.9187 fF |

### Cost

Points are arc-state points (both output edges, a coarse and a measured transient each). CPU seconds are GNU time's user plus system seconds of each ngspice deck, as the deck's cache entry recorded them when it ran (so a study read back from the cache states the cost of the runs behind it), summed; the study's decks and the final sweep's are counted apart. The check round alone runs (n1 - 1) n2 + n1 (n2 - 1) + (n1 - 1)(n2 - 1) midpoints on an n1 x n2 grid: 120 on 7 x 7, 2.45 times its 49 points.

| cell | arc-states | final grid points | study points | study / grid | study decks | study CPU s | CPU s a point | sweep CPU s |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| sg13g2_mux4_1 | 64 | 3808 | 14560 | 3.82 | 352 | 10443.8 | 0.717 | 3054.0 |
| all | | 3808 | 14560 | 3.82 | | 10443.8 | 0.717 | 3054.0 |

This run ran 353 of the 353 decks (study and final sweep) and read the other 0 from the cache, where an earlier run of the same deck text left them with their CPU seconds.

### Second simulation

Every grid point was run twice: in the loop (its own deck and window) and in the final sweep (a chain deck). The two must agree within 0.25% at every grid point (an arc past it fails its check). Greatest differences:
- 0.000%, 0.000 ps: rise_delay of sg13g2_mux4_1 A0 X state A1=0,A2=0,A3=0,S0=0,S1=0 at slew 0.0186 ns, load 1 fF
- 0.000%, 0.000 ps: rise_delay of sg13g2_mux4_1 A0 X state A1=0,A2=0,A3=0,S0=0,S1=0 at slew 0.0186 ns, load 1 fF

### Left out

None: every arc's check round passed.
## Run: midpoints 2026-12-24 21:18 UTC

Cells: sg13g2_a221oi_1 sg13g2_a22oi_1 sg13g2_a21o_1 sg13g2_a21o_2 sg13g2_a21oi_2 sg13g2_o21ai_1

Command: `alvos midpoints -corner typ_1p35V_25C -cells {sg13g2_a221oi_1 sg13g2_a22oi_1 sg13g2_a21o_1 sg13g2_a21o_2 sg13g2_a21oi_2 sg13g2_o21ai_1} -jobs 2 -rounds 6 -ratio 1.2`, run in 185 min 41 s wall on this machine (decks found in the cache are not run again) with ngspice-45. Its lines in grids/typ_1p35V_25C.tsv name this run.

Limits: at most 6 insertion rounds; an interval whose ends lie within a ratio of 1.2 is not split.

### Arcs

| cell | arc | index_1 (ns) count, added | index_2 (pF) count, added | rounds | check |
|---|---|---|---|---:|---|
| sg13g2_a221oi_1 | A1->Y | 9: 0.042388, 0.06399 | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_a221oi_1 | A2->Y | 8: 0.042388 | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_a221oi_1 | B1->Y | 12: 0.042388, 0.06399, 0.45943, 0.89963, 1.7796 | 11: 0.0021994, 0.00483736, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_a221oi_1 | B2->Y | 10: 0.042388, 0.89963, 1.7796 | 11: 0.0021994, 0.00483736, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_a221oi_1 | C1->Y | 15: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796, 2.1124 | 16: 0.00148304, 0.0021994, 0.00326179, 0.00483736, 0.00717398, 0.0106393, 0.0157784, 0.0302093, 0.0502713 | 3 | pass |
| sg13g2_a22oi_1 | A1->Y | 11: 0.042388, 0.06399, 0.89963, 1.7796 | 11: 0.0021994, 0.00483736, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_a22oi_1 | A2->Y | 9: 0.042388, 0.06399 | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_a22oi_1 | B1->Y | 11: 0.042388, 0.45943, 0.89963, 1.7796 | 10: 0.0021994, 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_a22oi_1 | B2->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 10: 0.0021994, 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_a21o_1 | A1->X | 7:  | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_a21o_1 | A2->X | 8: 1.7796 | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_a21o_1 | B1->X | 9: 0.042388, 0.45943 | 10: 0.0021994, 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_a21o_2 | A1->X | 7:  | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_a21o_2 | A2->X | 7:  | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_a21o_2 | B1->X | 9: 0.042388, 1.7796 | 10: 0.00684105, 0.0178931, 0.0289378 | 3 | pass |
| sg13g2_a21oi_2 | A1->Y | 14: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796, 2.1124 | 11: 0.00261554, 0.00684105, 0.0178931, 0.0289378 | 3 | pass |
| sg13g2_a21oi_2 | A2->Y | 11: 0.042388, 0.45943, 0.89963, 1.7796 | 10: 0.00684105, 0.0178931, 0.0289378 | 3 | pass |
| sg13g2_a21oi_2 | B1->Y | 12: 0.042388, 0.06399, 0.45943, 0.89963, 1.7796 | 14: 0.00261554, 0.00423002, 0.00684105, 0.0110638, 0.0178931, 0.0289378, 0.0604185 | 3 | pass |
| sg13g2_o21ai_1 | A1->Y | 10: 0.042388, 0.89963, 1.7796 | 11: 0.0021994, 0.00483736, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_o21ai_1 | A2->Y | 11: 0.042388, 0.45943, 0.89963, 1.7796 | 12: 0.0021994, 0.00483736, 0.00717398, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_o21ai_1 | B1->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 14: 0.00148304, 0.0021994, 0.00326179, 0.00483736, 0.00717398, 0.0106393, 0.0157784 | 3 | pass |

### Tables

Worst midpoint error of each table on the kit's grid (first round) and in the check round; the worst is the point furthest past the bar (the smaller of its two ratios to 5% and 2 ps). Errors are table minus ngspice.

| cell | arc | group | table | kit grid | check round |
|---|---|---|---|---|---|
| sg13g2_a221oi_1 | A1->Y | default | cell_rise | -6.09% 23.15 ps at 1.8852 ns, 12.2 fF | -1.72% 7.53 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a221oi_1 | A1->Y | default | rise_transition | -2.43% 8.73 ps at 1.8852 ns, 12.2 fF | -1.82% 4.42 ps at 1.8852 ns, 1 fF |
| sg13g2_a221oi_1 | A1->Y | default | cell_fall | -6.01% 13.19 ps at 0.4851 ns, 12.2 fF | -2.29% 5.62 ps at 0.4851 ns, 17.02 fF |
| sg13g2_a221oi_1 | A1->Y | default | fall_transition | +6.23% 2.97 ps at 0.0576 ns, 1 fF | +1.81% 22.13 ps at 1.8852 ns, 240 fF |
| sg13g2_a221oi_1 | A1->Y | A2=1,B1=0,B2=0,C1=0 | cell_rise | -8.20% 28.49 ps at 1.8852 ns, 12.2 fF | -2.12% 8.58 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a221oi_1 | A1->Y | A2=1,B1=0,B2=0,C1=0 | rise_transition | -2.64% 9.04 ps at 1.8852 ns, 12.2 fF | -2.05% 4.92 ps at 1.8852 ns, 1 fF |
| sg13g2_a221oi_1 | A1->Y | A2=1,B1=0,B2=0,C1=0 | cell_fall | -6.01% 13.19 ps at 0.4851 ns, 12.2 fF | -2.29% 5.62 ps at 0.4851 ns, 17.02 fF |
| sg13g2_a221oi_1 | A1->Y | A2=1,B1=0,B2=0,C1=0 | fall_transition | +8.12% 3.10 ps at 0.0576 ns, 1 fF | -1.95% 7.66 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a221oi_1 | A1->Y | A2=1,B1=0,B2=1,C1=0 | cell_rise | -7.83% 27.79 ps at 1.8852 ns, 12.2 fF | -1.91% 7.94 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a221oi_1 | A1->Y | A2=1,B1=0,B2=1,C1=0 | rise_transition | -2.25% 7.89 ps at 1.8852 ns, 12.2 fF | -1.98% 4.70 ps at 1.8852 ns, 1 fF |
| sg13g2_a221oi_1 | A1->Y | A2=1,B1=0,B2=1,C1=0 | cell_fall | -6.34% 13.63 ps at 0.4851 ns, 12.2 fF | -2.35% 5.67 ps at 0.4851 ns, 17.02 fF |
| sg13g2_a221oi_1 | A1->Y | A2=1,B1=0,B2=1,C1=0 | fall_transition | +8.52% 3.12 ps at 0.0576 ns, 1 fF | -1.93% 7.59 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a221oi_1 | A1->Y | A2=1,B1=1,B2=0,C1=0 | cell_rise | -6.09% 23.15 ps at 1.8852 ns, 12.2 fF | -1.72% 7.53 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a221oi_1 | A1->Y | A2=1,B1=1,B2=0,C1=0 | rise_transition | -2.43% 8.74 ps at 1.8852 ns, 12.2 fF | -1.83% 4.44 ps at 1.8852 ns, 1 fF |
| sg13g2_a221oi_1 | A1->Y | A2=1,B1=1,B2=0,C1=0 | cell_fall | -6.07% 13.20 ps at 0.4851 ns, 12.2 fF | -2.31% 5.63 ps at 0.4851 ns, 17.02 fF |
| sg13g2_a221oi_1 | A1->Y | A2=1,B1=1,B2=0,C1=0 | fall_transition | +6.23% 2.97 ps at 0.0576 ns, 1 fF | +1.81% 22.13 ps at 1.8852 ns, 240 fF |
| sg13g2_a221oi_1 | A2->Y | default | cell_rise | -4.68% 19.08 ps at 1.8852 ns, 12.2 fF | -1.44% 6.68 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a221oi_1 | A2->Y | default | rise_transition | -2.80% 10.21 ps at 1.8852 ns, 12.2 fF | -1.75% 4.65 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_a221oi_1 | A2->Y | default | cell_fall | -5.82% 21.41 ps at 1.8852 ns, 12.2 fF | -2.30% 9.47 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a221oi_1 | A2->Y | default | fall_transition | -3.92% 13.19 ps at 1.8852 ns, 12.2 fF | -1.61% 5.85 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a221oi_1 | A2->Y | A1=1,B1=0,B2=0,C1=0 | cell_rise | -6.16% 23.12 ps at 1.8852 ns, 12.2 fF | -1.78% 7.65 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a221oi_1 | A2->Y | A1=1,B1=0,B2=0,C1=0 | rise_transition | -3.35% 11.56 ps at 1.8852 ns, 12.2 fF | -1.96% 5.02 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_a221oi_1 | A2->Y | A1=1,B1=0,B2=0,C1=0 | cell_fall | -5.82% 21.41 ps at 1.8852 ns, 12.2 fF | -2.30% 9.47 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a221oi_1 | A2->Y | A1=1,B1=0,B2=0,C1=0 | fall_transition | -5.30% 16.68 ps at 1.8852 ns, 12.2 fF | +2.08% 0.81 ps at 0.069494 ns, 1 fF |
| sg13g2_a221oi_1 | A2->Y | A1=1,B1=0,B2=1,C1=0 | cell_rise | -5.80% 22.27 ps at 1.8852 ns, 12.2 fF | -1.58% 6.96 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a221oi_1 | A2->Y | A1=1,B1=0,B2=1,C1=0 | rise_transition | -2.91% 10.33 ps at 1.8852 ns, 12.2 fF | -1.85% 4.75 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_a221oi_1 | A2->Y | A1=1,B1=0,B2=1,C1=0 | cell_fall | -6.17% 22.09 ps at 1.8852 ns, 12.2 fF | -2.36% 9.53 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a221oi_1 | A2->Y | A1=1,B1=0,B2=1,C1=0 | fall_transition | -5.33% 16.87 ps at 1.8852 ns, 12.2 fF | +2.18% 0.80 ps at 0.069494 ns, 1 fF |
| sg13g2_a221oi_1 | A2->Y | A1=1,B1=1,B2=0,C1=0 | cell_rise | -4.68% 19.08 ps at 1.8852 ns, 12.2 fF | -1.44% 6.68 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a221oi_1 | A2->Y | A1=1,B1=1,B2=0,C1=0 | rise_transition | -2.80% 10.21 ps at 1.8852 ns, 12.2 fF | -1.75% 4.65 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_a221oi_1 | A2->Y | A1=1,B1=1,B2=0,C1=0 | cell_fall | -5.84% 16.00 ps at 0.9519 ns, 12.2 fF | -2.29% 9.37 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a221oi_1 | A2->Y | A1=1,B1=1,B2=0,C1=0 | fall_transition | -3.92% 13.19 ps at 1.8852 ns, 12.2 fF | -1.61% 5.85 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a221oi_1 | B1->Y | default | cell_rise | -6.33% 27.82 ps at 1.8852 ns, 12.2 fF | -1.07% 1.99 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_a221oi_1 | B1->Y | default | rise_transition | -3.95% 15.46 ps at 1.8852 ns, 12.2 fF | +1.21% 0.81 ps at 0.1353 ns, 1 fF |
| sg13g2_a221oi_1 | B1->Y | default | cell_fall | -7.36% 14.78 ps at 0.4851 ns, 12.2 fF | -1.94% 2.53 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_a221oi_1 | B1->Y | default | fall_transition | +6.92% 2.72 ps at 0.0576 ns, 1 fF | +1.59% 2.88 ps at 0.2517 ns, 31.2 fF |
| sg13g2_a221oi_1 | B1->Y | A1=0,A2=0,B2=1,C1=0 | cell_rise | -8.71% 31.87 ps at 1.8852 ns, 12.2 fF | -1.41% 2.15 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_a221oi_1 | B1->Y | A1=0,A2=0,B2=1,C1=0 | rise_transition | +5.69% 2.19 ps at 0.0576 ns, 1 fF | -1.23% 0.61 ps at 0.1353 ns, 1 fF |
| sg13g2_a221oi_1 | B1->Y | A1=0,A2=0,B2=1,C1=0 | cell_fall | -7.59% 26.08 ps at 1.8852 ns, 12.2 fF | -1.94% 2.51 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_a221oi_1 | B1->Y | A1=0,A2=0,B2=1,C1=0 | fall_transition | -6.90% 23.67 ps at 1.8852 ns, 12.2 fF | +1.63% 2.82 ps at 0.2517 ns, 31.2 fF |
| sg13g2_a221oi_1 | B1->Y | A1=0,A2=1,B2=1,C1=0 | cell_rise | -8.00% 32.92 ps at 1.8852 ns, 12.2 fF | -1.29% 2.19 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_a221oi_1 | B1->Y | A1=0,A2=1,B2=1,C1=0 | rise_transition | -4.01% 15.28 ps at 1.8852 ns, 12.2 fF | +1.10% 0.88 ps at 0.1353 ns, 3.5184 fF |
| sg13g2_a221oi_1 | B1->Y | A1=0,A2=1,B2=1,C1=0 | cell_fall | -8.10% 27.22 ps at 1.8852 ns, 12.2 fF | -1.97% 2.55 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_a221oi_1 | B1->Y | A1=0,A2=1,B2=1,C1=0 | fall_transition | -6.96% 24.22 ps at 1.8852 ns, 12.2 fF | +1.66% 2.86 ps at 0.2517 ns, 31.2 fF |
| sg13g2_a221oi_1 | B1->Y | A1=1,A2=0,B2=1,C1=0 | cell_rise | -6.33% 27.82 ps at 1.8852 ns, 12.2 fF | -1.07% 1.99 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_a221oi_1 | B1->Y | A1=1,A2=0,B2=1,C1=0 | rise_transition | -3.95% 15.46 ps at 1.8852 ns, 12.2 fF | +1.21% 0.81 ps at 0.1353 ns, 1 fF |
| sg13g2_a221oi_1 | B1->Y | A1=1,A2=0,B2=1,C1=0 | cell_fall | -7.36% 14.78 ps at 0.4851 ns, 12.2 fF | -1.94% 2.53 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_a221oi_1 | B1->Y | A1=1,A2=0,B2=1,C1=0 | fall_transition | +6.92% 2.72 ps at 0.0576 ns, 1 fF | +1.59% 2.88 ps at 0.2517 ns, 31.2 fF |
| sg13g2_a221oi_1 | B2->Y | default | cell_rise | -5.00% 23.54 ps at 1.8852 ns, 12.2 fF | -1.19% 2.92 ps at 0.4851 ns, 7.7383 fF |
| sg13g2_a221oi_1 | B2->Y | default | rise_transition | -4.15% 16.51 ps at 1.8852 ns, 12.2 fF | +0.97% 3.82 ps at 0.4851 ns, 31.2 fF |
| sg13g2_a221oi_1 | B2->Y | default | cell_fall | -7.60% 24.85 ps at 1.8852 ns, 12.2 fF | -1.97% 3.26 ps at 0.4851 ns, 7.7383 fF |
| sg13g2_a221oi_1 | B2->Y | default | fall_transition | +4.89% 1.85 ps at 0.0576 ns, 1 fF | +1.78% 0.70 ps at 0.069494 ns, 1 fF |
| sg13g2_a221oi_1 | B2->Y | A1=0,A2=0,B1=1,C1=0 | cell_rise | -6.59% 26.12 ps at 1.8852 ns, 12.2 fF | -1.44% 2.92 ps at 0.4851 ns, 7.7383 fF |
| sg13g2_a221oi_1 | B2->Y | A1=0,A2=0,B1=1,C1=0 | rise_transition | -4.82% 17.17 ps at 1.8852 ns, 12.2 fF | +2.23% 1.08 ps at 0.069494 ns, 1 fF |
| sg13g2_a221oi_1 | B2->Y | A1=0,A2=0,B1=1,C1=0 | cell_fall | -7.77% 25.38 ps at 1.8852 ns, 12.2 fF | -1.95% 3.20 ps at 0.4851 ns, 7.7383 fF |
| sg13g2_a221oi_1 | B2->Y | A1=0,A2=0,B1=1,C1=0 | fall_transition | -6.07% 18.43 ps at 1.8852 ns, 12.2 fF | +1.97% 0.78 ps at 0.069494 ns, 3.5184 fF |
| sg13g2_a221oi_1 | B2->Y | A1=0,A2=1,B1=1,C1=0 | cell_rise | -6.07% 26.99 ps at 1.8852 ns, 12.2 fF | -1.31% 2.96 ps at 0.4851 ns, 7.7383 fF |
| sg13g2_a221oi_1 | B2->Y | A1=0,A2=1,B1=1,C1=0 | rise_transition | -4.47% 17.28 ps at 1.8852 ns, 12.2 fF | +1.56% 0.94 ps at 0.069494 ns, 1 fF |
| sg13g2_a221oi_1 | B2->Y | A1=0,A2=1,B1=1,C1=0 | cell_fall | -8.26% 26.45 ps at 1.8852 ns, 12.2 fF | -2.02% 3.30 ps at 0.4851 ns, 7.7383 fF |
| sg13g2_a221oi_1 | B2->Y | A1=0,A2=1,B1=1,C1=0 | fall_transition | -6.10% 18.71 ps at 1.8852 ns, 12.2 fF | +1.98% 0.78 ps at 0.069494 ns, 3.5184 fF |
| sg13g2_a221oi_1 | B2->Y | A1=1,A2=0,B1=1,C1=0 | cell_rise | -5.00% 23.54 ps at 1.8852 ns, 12.2 fF | -1.19% 2.92 ps at 0.4851 ns, 7.7383 fF |
| sg13g2_a221oi_1 | B2->Y | A1=1,A2=0,B1=1,C1=0 | rise_transition | -4.15% 16.51 ps at 1.8852 ns, 12.2 fF | +0.97% 3.82 ps at 0.4851 ns, 31.2 fF |
| sg13g2_a221oi_1 | B2->Y | A1=1,A2=0,B1=1,C1=0 | cell_fall | -7.67% 25.07 ps at 1.8852 ns, 12.2 fF | -1.97% 3.26 ps at 0.4851 ns, 7.7383 fF |
| sg13g2_a221oi_1 | B2->Y | A1=1,A2=0,B1=1,C1=0 | fall_transition | +4.89% 1.85 ps at 0.0576 ns, 1 fF | +1.78% 0.70 ps at 0.069494 ns, 1 fF |
| sg13g2_a221oi_1 | C1->Y | default | cell_rise | -5.49% 15.77 ps at 0.4851 ns, 12.2 fF | -0.80% 9.26 ps at 1.5213 ns, 86.4 fF |
| sg13g2_a221oi_1 | C1->Y | default | rise_transition | -5.76% 18.05 ps at 0.9519 ns, 12.2 fF | -1.14% 1.13 ps at 0.2067 ns, 1.483 fF |
| sg13g2_a221oi_1 | C1->Y | default | cell_fall | -11.09% 16.60 ps at 0.4851 ns, 12.2 fF | -1.32% 8.51 ps at 1.5213 ns, 86.4 fF |
| sg13g2_a221oi_1 | C1->Y | default | fall_transition | +8.33% 4.07 ps at 0.0576 ns, 12.2 fF | +1.81% 0.58 ps at 0.030494 ns, 6.0057 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=0,B1=0,B2=0 | cell_rise | -9.08% 18.92 ps at 0.4851 ns, 12.2 fF | -1.16% 10.71 ps at 1.5213 ns, 86.4 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=0,B1=0,B2=0 | rise_transition | -7.75% 13.99 ps at 0.4851 ns, 12.2 fF | +2.85% 0.87 ps at 0.030494 ns, 1.2415 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=0,B1=0,B2=0 | cell_fall | -12.98% 31.42 ps at 1.8852 ns, 12.2 fF | -1.31% 8.37 ps at 1.5213 ns, 86.4 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=0,B1=0,B2=0 | fall_transition | -8.22% 10.13 ps at 0.4851 ns, 12.2 fF | +2.74% 0.61 ps at 0.030494 ns, 6.0057 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=0,B1=0,B2=1 | cell_rise | -8.63% 19.95 ps at 0.4851 ns, 12.2 fF | -1.09% 11.20 ps at 1.5213 ns, 86.4 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=0,B1=0,B2=1 | rise_transition | -6.87% 18.53 ps at 0.9519 ns, 12.2 fF | +2.42% 0.90 ps at 0.030494 ns, 1 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=0,B1=0,B2=1 | cell_fall | -13.97% 32.76 ps at 1.8852 ns, 12.2 fF | -1.33% 8.51 ps at 1.5213 ns, 86.4 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=0,B1=0,B2=1 | fall_transition | -8.14% 10.06 ps at 0.4851 ns, 12.2 fF | +2.69% 0.60 ps at 0.030494 ns, 6.0057 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=0,B1=1,B2=0 | cell_rise | -7.04% 17.46 ps at 0.4851 ns, 12.2 fF | -1.05% 10.96 ps at 1.5213 ns, 86.4 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=0,B1=1,B2=0 | rise_transition | -6.45% 18.00 ps at 0.9519 ns, 12.2 fF | -1.13% 0.83 ps at 0.15182 ns, 1.8412 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=0,B1=1,B2=0 | cell_fall | -12.29% 29.72 ps at 1.8852 ns, 12.2 fF | -1.32% 8.46 ps at 1.5213 ns, 86.4 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=0,B1=1,B2=0 | fall_transition | +7.49% 3.29 ps at 0.0576 ns, 12.2 fF | +2.43% 0.59 ps at 0.030494 ns, 4.8374 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=1,B1=0,B2=0 | cell_rise | -8.65% 19.86 ps at 0.4851 ns, 12.2 fF | -1.09% 11.22 ps at 1.5213 ns, 86.4 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=1,B1=0,B2=0 | rise_transition | -6.82% 18.39 ps at 0.9519 ns, 12.2 fF | +2.58% 0.95 ps at 0.030494 ns, 1 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=1,B1=0,B2=0 | cell_fall | -13.96% 32.76 ps at 1.8852 ns, 12.2 fF | -1.33% 8.51 ps at 1.5213 ns, 86.4 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=1,B1=0,B2=0 | fall_transition | -8.20% 10.12 ps at 0.4851 ns, 12.2 fF | +2.68% 0.60 ps at 0.030494 ns, 6.0057 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=1,B1=0,B2=1 | cell_rise | -8.24% 20.73 ps at 0.4851 ns, 12.2 fF | -0.91% 10.24 ps at 1.5213 ns, 86.4 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=1,B1=0,B2=1 | rise_transition | -6.52% 19.00 ps at 0.9519 ns, 12.2 fF | +1.46% 0.67 ps at 0.030494 ns, 1 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=1,B1=0,B2=1 | cell_fall | -14.90% 33.97 ps at 1.8852 ns, 12.2 fF | -1.35% 8.62 ps at 1.5213 ns, 86.4 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=1,B1=0,B2=1 | fall_transition | -8.17% 15.79 ps at 0.9519 ns, 12.2 fF | +2.66% 0.59 ps at 0.030494 ns, 6.0057 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=1,B1=1,B2=0 | cell_rise | -6.64% 17.92 ps at 0.4851 ns, 12.2 fF | -0.85% 9.75 ps at 1.5213 ns, 86.4 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=1,B1=1,B2=0 | rise_transition | -6.16% 18.63 ps at 0.9519 ns, 12.2 fF | -1.00% 1.01 ps at 0.2067 ns, 2.7306 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=1,B1=1,B2=0 | cell_fall | -13.08% 30.77 ps at 1.8852 ns, 12.2 fF | -1.34% 8.57 ps at 1.5213 ns, 86.4 fF |
| sg13g2_a221oi_1 | C1->Y | A1=0,A2=1,B1=1,B2=0 | fall_transition | +7.41% 3.25 ps at 0.0576 ns, 12.2 fF | +2.39% 0.58 ps at 0.030494 ns, 4.8374 fF |
| sg13g2_a221oi_1 | C1->Y | A1=1,A2=0,B1=0,B2=0 | cell_rise | -7.07% 17.40 ps at 0.4851 ns, 12.2 fF | -1.05% 10.97 ps at 1.5213 ns, 86.4 fF |
| sg13g2_a221oi_1 | C1->Y | A1=1,A2=0,B1=0,B2=0 | rise_transition | -6.40% 17.87 ps at 0.9519 ns, 12.2 fF | -1.09% 0.80 ps at 0.15182 ns, 1.8412 fF |
| sg13g2_a221oi_1 | C1->Y | A1=1,A2=0,B1=0,B2=0 | cell_fall | -12.30% 29.73 ps at 1.8852 ns, 12.2 fF | -1.32% 8.46 ps at 1.5213 ns, 86.4 fF |
| sg13g2_a221oi_1 | C1->Y | A1=1,A2=0,B1=0,B2=0 | fall_transition | +7.44% 3.27 ps at 0.0576 ns, 12.2 fF | +2.39% 0.58 ps at 0.030494 ns, 4.8374 fF |
| sg13g2_a221oi_1 | C1->Y | A1=1,A2=0,B1=0,B2=1 | cell_rise | -6.64% 17.92 ps at 0.4851 ns, 12.2 fF | -0.85% 9.75 ps at 1.5213 ns, 86.4 fF |
| sg13g2_a221oi_1 | C1->Y | A1=1,A2=0,B1=0,B2=1 | rise_transition | -6.16% 18.63 ps at 0.9519 ns, 12.2 fF | -1.00% 1.01 ps at 0.2067 ns, 2.7306 fF |
| sg13g2_a221oi_1 | C1->Y | A1=1,A2=0,B1=0,B2=1 | cell_fall | -13.08% 30.77 ps at 1.8852 ns, 12.2 fF | -1.34% 8.57 ps at 1.5213 ns, 86.4 fF |
| sg13g2_a221oi_1 | C1->Y | A1=1,A2=0,B1=0,B2=1 | fall_transition | +7.41% 3.25 ps at 0.0576 ns, 12.2 fF | +2.39% 0.58 ps at 0.030494 ns, 4.8374 fF |
| sg13g2_a221oi_1 | C1->Y | A1=1,A2=0,B1=1,B2=0 | cell_rise | -5.49% 15.77 ps at 0.4851 ns, 12.2 fF | -0.80% 9.26 ps at 1.5213 ns, 86.4 fF |
| sg13g2_a221oi_1 | C1->Y | A1=1,A2=0,B1=1,B2=0 | rise_transition | -5.76% 18.05 ps at 0.9519 ns, 12.2 fF | -1.14% 1.13 ps at 0.2067 ns, 1.483 fF |
| sg13g2_a221oi_1 | C1->Y | A1=1,A2=0,B1=1,B2=0 | cell_fall | -11.09% 16.60 ps at 0.4851 ns, 12.2 fF | -1.32% 8.51 ps at 1.5213 ns, 86.4 fF |
| sg13g2_a221oi_1 | C1->Y | A1=1,A2=0,B1=1,B2=0 | fall_transition | +8.33% 4.07 ps at 0.0576 ns, 12.2 fF | +1.81% 0.58 ps at 0.030494 ns, 6.0057 fF |
| sg13g2_a22oi_1 | A1->Y | default | cell_rise | -7.44% 25.44 ps at 1.8852 ns, 12.2 fF | -1.64% 3.00 ps at 0.4851 ns, 7.7383 fF |
| sg13g2_a22oi_1 | A1->Y | default | rise_transition | +4.43% 1.71 ps at 0.0576 ns, 1 fF | +1.10% 0.77 ps at 0.1353 ns, 4.8374 fF |
| sg13g2_a22oi_1 | A1->Y | default | cell_fall | -6.01% 12.69 ps at 0.4851 ns, 12.2 fF | -1.90% 5.78 ps at 0.4851 ns, 31.2 fF |
| sg13g2_a22oi_1 | A1->Y | default | fall_transition | +6.53% 2.73 ps at 0.0576 ns, 1 fF | +1.61% 6.85 ps at 0.4851 ns, 86.4 fF |
| sg13g2_a22oi_1 | A1->Y | A2=1,B1=0,B2=0 | cell_rise | -9.41% 29.09 ps at 1.8852 ns, 12.2 fF | -2.07% 3.35 ps at 0.4851 ns, 7.7383 fF |
| sg13g2_a22oi_1 | A1->Y | A2=1,B1=0,B2=0 | rise_transition | +8.71% 2.48 ps at 0.0576 ns, 1 fF | +1.49% 1.03 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_a22oi_1 | A1->Y | A2=1,B1=0,B2=0 | cell_fall | -6.01% 12.69 ps at 0.4851 ns, 12.2 fF | -1.90% 5.78 ps at 0.4851 ns, 31.2 fF |
| sg13g2_a22oi_1 | A1->Y | A2=1,B1=0,B2=0 | fall_transition | +8.01% 2.70 ps at 0.0576 ns, 1 fF | -1.67% 2.30 ps at 0.4851 ns, 7.7383 fF |
| sg13g2_a22oi_1 | A1->Y | A2=1,B1=0,B2=1 | cell_rise | -7.44% 25.44 ps at 1.8852 ns, 12.2 fF | -1.64% 3.00 ps at 0.4851 ns, 7.7383 fF |
| sg13g2_a22oi_1 | A1->Y | A2=1,B1=0,B2=1 | rise_transition | -4.31% 14.38 ps at 1.8852 ns, 12.2 fF | +1.10% 0.77 ps at 0.1353 ns, 4.8374 fF |
| sg13g2_a22oi_1 | A1->Y | A2=1,B1=0,B2=1 | cell_fall | -6.53% 13.50 ps at 0.4851 ns, 12.2 fF | -1.93% 5.82 ps at 0.4851 ns, 31.2 fF |
| sg13g2_a22oi_1 | A1->Y | A2=1,B1=0,B2=1 | fall_transition | +6.53% 2.73 ps at 0.0576 ns, 1 fF | +1.61% 6.85 ps at 0.4851 ns, 86.4 fF |
| sg13g2_a22oi_1 | A1->Y | A2=1,B1=1,B2=0 | cell_rise | -9.39% 29.92 ps at 1.8852 ns, 12.2 fF | -1.84% 3.09 ps at 0.4851 ns, 7.7383 fF |
| sg13g2_a22oi_1 | A1->Y | A2=1,B1=1,B2=0 | rise_transition | +6.53% 2.06 ps at 0.0576 ns, 1 fF | +1.26% 1.02 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_a22oi_1 | A1->Y | A2=1,B1=1,B2=0 | cell_fall | -6.76% 13.82 ps at 0.4851 ns, 12.2 fF | -1.95% 5.84 ps at 0.4851 ns, 31.2 fF |
| sg13g2_a22oi_1 | A1->Y | A2=1,B1=1,B2=0 | fall_transition | +8.64% 2.76 ps at 0.0576 ns, 1 fF | -1.68% 2.29 ps at 0.4851 ns, 7.7383 fF |
| sg13g2_a22oi_1 | A2->Y | default | cell_rise | -5.84% 21.52 ps at 1.8852 ns, 12.2 fF | -2.07% 8.66 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a22oi_1 | A2->Y | default | rise_transition | -3.98% 13.39 ps at 1.8852 ns, 12.2 fF | -1.72% 2.60 ps at 0.9519 ns, 1 fF |
| sg13g2_a22oi_1 | A2->Y | default | cell_fall | -5.97% 21.29 ps at 1.8852 ns, 12.2 fF | -2.28% 9.14 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a22oi_1 | A2->Y | default | fall_transition | +4.46% 1.80 ps at 0.0576 ns, 1 fF | -1.72% 6.01 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a22oi_1 | A2->Y | A1=1,B1=0,B2=0 | cell_rise | -7.18% 24.15 ps at 1.8852 ns, 12.2 fF | -2.35% 9.08 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a22oi_1 | A2->Y | A1=1,B1=0,B2=0 | rise_transition | +6.37% 2.15 ps at 0.0576 ns, 1 fF | -1.89% 6.87 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a22oi_1 | A2->Y | A1=1,B1=0,B2=0 | cell_fall | -5.97% 21.29 ps at 1.8852 ns, 12.2 fF | -2.28% 9.14 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a22oi_1 | A2->Y | A1=1,B1=0,B2=0 | fall_transition | -5.60% 16.84 ps at 1.8852 ns, 12.2 fF | -1.89% 6.27 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a22oi_1 | A2->Y | A1=1,B1=0,B2=1 | cell_rise | -5.84% 21.52 ps at 1.8852 ns, 12.2 fF | -2.07% 8.66 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a22oi_1 | A2->Y | A1=1,B1=0,B2=1 | rise_transition | -4.48% 15.05 ps at 1.8852 ns, 12.2 fF | -1.66% 2.76 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_a22oi_1 | A2->Y | A1=1,B1=0,B2=1 | cell_fall | -6.32% 16.51 ps at 0.9519 ns, 12.2 fF | -2.32% 9.17 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a22oi_1 | A2->Y | A1=1,B1=0,B2=1 | fall_transition | +4.46% 1.80 ps at 0.0576 ns, 1 fF | -1.72% 6.01 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a22oi_1 | A2->Y | A1=1,B1=1,B2=0 | cell_rise | -7.09% 24.57 ps at 1.8852 ns, 12.2 fF | -2.23% 8.90 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a22oi_1 | A2->Y | A1=1,B1=1,B2=0 | rise_transition | -4.74% 15.59 ps at 1.8852 ns, 12.2 fF | -1.82% 2.91 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_a22oi_1 | A2->Y | A1=1,B1=1,B2=0 | cell_fall | -6.72% 23.08 ps at 1.8852 ns, 12.2 fF | -2.40% 9.33 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a22oi_1 | A2->Y | A1=1,B1=1,B2=0 | fall_transition | -5.87% 17.68 ps at 1.8852 ns, 12.2 fF | -1.92% 6.35 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a22oi_1 | B1->Y | default | cell_rise | -6.24% 14.80 ps at 0.4851 ns, 12.2 fF | -1.78% 2.78 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_a22oi_1 | B1->Y | default | rise_transition | -6.45% 17.22 ps at 0.9519 ns, 12.2 fF | +2.17% 1.14 ps at 0.069494 ns, 1.5997 fF |
| sg13g2_a22oi_1 | B1->Y | default | cell_fall | -9.95% 30.05 ps at 1.8852 ns, 12.2 fF | -1.87% 2.91 ps at 0.2517 ns, 17.02 fF |
| sg13g2_a22oi_1 | B1->Y | default | fall_transition | +6.54% 1.97 ps at 0.0576 ns, 1 fF | +1.95% 0.80 ps at 0.069494 ns, 3.5184 fF |
| sg13g2_a22oi_1 | B1->Y | A1=0,A2=0,B2=1 | cell_rise | -7.90% 15.52 ps at 0.4851 ns, 12.2 fF | -2.35% 4.03 ps at 0.2517 ns, 17.02 fF |
| sg13g2_a22oi_1 | B1->Y | A1=0,A2=0,B2=1 | rise_transition | -7.67% 12.74 ps at 0.4851 ns, 12.2 fF | +2.31% 1.45 ps at 0.069494 ns, 7.7383 fF |
| sg13g2_a22oi_1 | B1->Y | A1=0,A2=0,B2=1 | cell_fall | -10.07% 30.42 ps at 1.8852 ns, 12.2 fF | -1.89% 2.91 ps at 0.2517 ns, 17.02 fF |
| sg13g2_a22oi_1 | B1->Y | A1=0,A2=0,B2=1 | fall_transition | -6.23% 18.09 ps at 1.8852 ns, 12.2 fF | +2.00% 0.98 ps at 0.069494 ns, 7.7383 fF |
| sg13g2_a22oi_1 | B1->Y | A1=0,A2=1,B2=1 | cell_rise | -7.41% 16.51 ps at 0.4851 ns, 12.2 fF | -1.92% 2.76 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_a22oi_1 | B1->Y | A1=0,A2=1,B2=1 | rise_transition | -7.02% 18.22 ps at 0.9519 ns, 12.2 fF | +2.13% 1.22 ps at 0.069494 ns, 3.5184 fF |
| sg13g2_a22oi_1 | B1->Y | A1=0,A2=1,B2=1 | cell_fall | -10.81% 31.84 ps at 1.8852 ns, 12.2 fF | -1.90% 2.94 ps at 0.2517 ns, 17.02 fF |
| sg13g2_a22oi_1 | B1->Y | A1=0,A2=1,B2=1 | fall_transition | -6.36% 18.74 ps at 1.8852 ns, 12.2 fF | +2.03% 0.99 ps at 0.069494 ns, 7.7383 fF |
| sg13g2_a22oi_1 | B1->Y | A1=1,A2=0,B2=1 | cell_rise | -6.24% 14.80 ps at 0.4851 ns, 12.2 fF | -1.78% 2.78 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_a22oi_1 | B1->Y | A1=1,A2=0,B2=1 | rise_transition | -6.45% 17.22 ps at 0.9519 ns, 12.2 fF | +2.17% 1.14 ps at 0.069494 ns, 1.5997 fF |
| sg13g2_a22oi_1 | B1->Y | A1=1,A2=0,B2=1 | cell_fall | -9.91% 29.82 ps at 1.8852 ns, 12.2 fF | -1.87% 2.91 ps at 0.2517 ns, 17.02 fF |
| sg13g2_a22oi_1 | B1->Y | A1=1,A2=0,B2=1 | fall_transition | +6.54% 1.97 ps at 0.0576 ns, 1 fF | +1.95% 0.80 ps at 0.069494 ns, 3.5184 fF |
| sg13g2_a22oi_1 | B2->Y | default | cell_rise | -7.50% 16.73 ps at 0.4851 ns, 12.2 fF | -1.49% 3.52 ps at 0.39442 ns, 17.02 fF |
| sg13g2_a22oi_1 | B2->Y | default | rise_transition | +7.41% 3.00 ps at 0.0576 ns, 1 fF | -1.70% 1.03 ps at 0.1353 ns, 1.5997 fF |
| sg13g2_a22oi_1 | B2->Y | default | cell_fall | -9.56% 23.12 ps at 0.9519 ns, 12.2 fF | -1.93% 1.74 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_a22oi_1 | B2->Y | default | fall_transition | +5.57% 4.43 ps at 0.0966 ns, 12.2 fF | +1.96% 2.02 ps at 0.1353 ns, 17.02 fF |
| sg13g2_a22oi_1 | B2->Y | A1=0,A2=0,B1=1 | cell_rise | -10.32% 31.60 ps at 1.8852 ns, 12.2 fF | -2.07% 1.88 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_a22oi_1 | B2->Y | A1=0,A2=0,B1=1 | rise_transition | -8.02% 13.00 ps at 0.4851 ns, 12.2 fF | +3.22% 0.81 ps at 0.030494 ns, 1.5997 fF |
| sg13g2_a22oi_1 | B2->Y | A1=0,A2=0,B1=1 | cell_fall | -9.86% 31.27 ps at 1.8852 ns, 12.2 fF | -1.95% 1.73 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_a22oi_1 | B2->Y | A1=0,A2=0,B1=1 | fall_transition | -7.73% 11.44 ps at 0.4851 ns, 12.2 fF | +2.12% 2.01 ps at 0.1353 ns, 17.02 fF |
| sg13g2_a22oi_1 | B2->Y | A1=0,A2=1,B1=1 | cell_rise | -9.30% 32.91 ps at 1.8852 ns, 12.2 fF | -1.70% 3.81 ps at 0.39442 ns, 17.02 fF |
| sg13g2_a22oi_1 | B2->Y | A1=0,A2=1,B1=1 | rise_transition | -7.26% 13.30 ps at 0.4851 ns, 12.2 fF | +2.97% 0.90 ps at 0.030494 ns, 1 fF |
| sg13g2_a22oi_1 | B2->Y | A1=0,A2=1,B1=1 | cell_fall | -10.64% 32.81 ps at 1.8852 ns, 12.2 fF | -1.97% 1.76 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_a22oi_1 | B2->Y | A1=0,A2=1,B1=1 | fall_transition | -7.64% 11.33 ps at 0.4851 ns, 12.2 fF | +2.15% 2.04 ps at 0.1353 ns, 17.02 fF |
| sg13g2_a22oi_1 | B2->Y | A1=1,A2=0,B1=1 | cell_rise | -7.50% 16.73 ps at 0.4851 ns, 12.2 fF | -1.49% 3.52 ps at 0.39442 ns, 17.02 fF |
| sg13g2_a22oi_1 | B2->Y | A1=1,A2=0,B1=1 | rise_transition | +7.41% 3.00 ps at 0.0576 ns, 1 fF | -1.70% 1.03 ps at 0.1353 ns, 1.5997 fF |
| sg13g2_a22oi_1 | B2->Y | A1=1,A2=0,B1=1 | cell_fall | -9.56% 23.12 ps at 0.9519 ns, 12.2 fF | -1.93% 1.74 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_a22oi_1 | B2->Y | A1=1,A2=0,B1=1 | fall_transition | +5.57% 4.43 ps at 0.0966 ns, 12.2 fF | +1.96% 2.02 ps at 0.1353 ns, 17.02 fF |
| sg13g2_a21o_1 | A1->X | default | cell_rise | -4.16% 14.23 ps at 1.8852 ns, 12.2 fF | -1.72% 3.04 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_a21o_1 | A1->X | default | rise_transition | -4.06% 3.79 ps at 2.5074 ns, 12.2 fF | -2.04% 0.91 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_a21o_1 | A1->X | default | cell_fall | -4.96% 13.50 ps at 1.8852 ns, 12.2 fF | -1.94% 5.58 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a21o_1 | A1->X | default | fall_transition | -5.82% 4.78 ps at 1.8852 ns, 12.2 fF | -2.12% 0.90 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_a21o_1 | A2->X | default | cell_rise | -4.21% 13.79 ps at 1.8852 ns, 12.2 fF | -1.66% 3.66 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_a21o_1 | A2->X | default | rise_transition | -4.41% 3.98 ps at 2.5074 ns, 12.2 fF | -2.20% 0.91 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_a21o_1 | A2->X | default | cell_fall | -4.28% 13.18 ps at 1.8852 ns, 12.2 fF | -1.43% 3.08 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_a21o_1 | A2->X | default | fall_transition | -5.32% 4.11 ps at 1.8852 ns, 12.2 fF | -2.03% 0.83 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_a21o_1 | B1->X | default | cell_rise | -6.14% 15.76 ps at 1.8852 ns, 12.2 fF | -2.25% 6.15 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a21o_1 | B1->X | default | rise_transition | +6.02% 3.19 ps at 0.2517 ns, 12.2 fF | -1.71% 0.93 ps at 0.9519 ns, 3.5184 fF |
| sg13g2_a21o_1 | B1->X | default | cell_fall | -3.96% 13.62 ps at 1.8852 ns, 12.2 fF | -1.53% 5.46 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a21o_1 | B1->X | default | fall_transition | -4.41% 3.58 ps at 1.8852 ns, 12.2 fF | -1.44% 1.04 ps at 1.8852 ns, 7.7383 fF |
| sg13g2_a21o_1 | B1->X | A1=0,A2=0 | cell_rise | -5.63% 13.46 ps at 1.8852 ns, 12.2 fF | -2.04% 5.18 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a21o_1 | B1->X | A1=0,A2=0 | rise_transition | +5.21% 2.71 ps at 0.3294 ns, 12.2 fF | -1.64% 1.22 ps at 1.8852 ns, 7.7383 fF |
| sg13g2_a21o_1 | B1->X | A1=0,A2=0 | cell_fall | -4.63% 12.62 ps at 1.8852 ns, 12.2 fF | -1.72% 4.92 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a21o_1 | B1->X | A1=0,A2=0 | fall_transition | -4.44% 3.47 ps at 1.8852 ns, 12.2 fF | -1.35% 0.94 ps at 1.8852 ns, 7.7383 fF |
| sg13g2_a21o_1 | B1->X | A1=0,A2=1 | cell_rise | -6.04% 13.75 ps at 1.8852 ns, 12.2 fF | -2.23% 5.42 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a21o_1 | B1->X | A1=0,A2=1 | rise_transition | +5.21% 2.72 ps at 0.3294 ns, 12.2 fF | -1.70% 1.28 ps at 1.8852 ns, 7.7383 fF |
| sg13g2_a21o_1 | B1->X | A1=0,A2=1 | cell_fall | -4.20% 10.01 ps at 0.9519 ns, 12.2 fF | -1.56% 5.07 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a21o_1 | B1->X | A1=0,A2=1 | fall_transition | -4.41% 3.58 ps at 1.8852 ns, 12.2 fF | -1.44% 1.04 ps at 1.8852 ns, 7.7383 fF |
| sg13g2_a21o_1 | B1->X | A1=1,A2=0 | cell_rise | -6.14% 15.76 ps at 1.8852 ns, 12.2 fF | -2.25% 6.15 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a21o_1 | B1->X | A1=1,A2=0 | rise_transition | +6.02% 3.19 ps at 0.2517 ns, 12.2 fF | -1.71% 0.93 ps at 0.9519 ns, 3.5184 fF |
| sg13g2_a21o_1 | B1->X | A1=1,A2=0 | cell_fall | -3.96% 13.62 ps at 1.8852 ns, 12.2 fF | -1.53% 5.46 ps at 1.8852 ns, 17.02 fF |
| sg13g2_a21o_1 | B1->X | A1=1,A2=0 | fall_transition | -4.11% 3.65 ps at 2.5074 ns, 12.2 fF | -1.28% 0.90 ps at 1.8852 ns, 7.7383 fF |
| sg13g2_a21o_2 | A1->X | default | cell_rise | -4.88% 13.30 ps at 0.9519 ns, 23.9 fF | -1.99% 7.23 ps at 1.8852 ns, 32.347 fF |
| sg13g2_a21o_2 | A1->X | default | rise_transition | -4.57% 4.21 ps at 1.8852 ns, 23.9 fF | -1.71% 1.32 ps at 1.8852 ns, 12.367 fF |
| sg13g2_a21o_2 | A1->X | default | cell_fall | -4.70% 5.84 ps at 0.0186 ns, 23.9 fF | -1.90% 6.81 ps at 1.8852 ns, 32.347 fF |
| sg13g2_a21o_2 | A1->X | default | fall_transition | -5.30% 4.70 ps at 1.8852 ns, 23.9 fF | -1.57% 1.17 ps at 1.8852 ns, 12.367 fF |
| sg13g2_a21o_2 | A2->X | default | cell_rise | -4.90% 16.24 ps at 1.8852 ns, 23.9 fF | -2.04% 7.04 ps at 1.8852 ns, 32.347 fF |
| sg13g2_a21o_2 | A2->X | default | rise_transition | -4.78% 4.17 ps at 1.8852 ns, 23.9 fF | -1.87% 1.34 ps at 1.8852 ns, 12.367 fF |
| sg13g2_a21o_2 | A2->X | default | cell_fall | -4.62% 6.81 ps at 0.0576 ns, 23.9 fF | -1.71% 6.70 ps at 1.8852 ns, 32.347 fF |
| sg13g2_a21o_2 | A2->X | default | fall_transition | -5.07% 4.29 ps at 1.8852 ns, 23.9 fF | -1.53% 1.09 ps at 1.8852 ns, 12.367 fF |
| sg13g2_a21o_2 | B1->X | default | cell_rise | -6.85% 15.03 ps at 0.9519 ns, 23.9 fF | -2.33% 4.10 ps at 0.9519 ns, 3.9205 fF |
| sg13g2_a21o_2 | B1->X | default | rise_transition | +5.25% 2.64 ps at 0.174 ns, 23.9 fF | -2.54% 0.96 ps at 0.4851 ns, 3.9205 fF |
| sg13g2_a21o_2 | B1->X | default | cell_fall | -4.84% 6.07 ps at 0.0186 ns, 23.9 fF | -1.48% 3.19 ps at 0.4851 ns, 3.9205 fF |
| sg13g2_a21o_2 | B1->X | default | fall_transition | -4.50% 4.14 ps at 1.8852 ns, 23.9 fF | +3.75% 0.79 ps at 0.1353 ns, 1 fF |
| sg13g2_a21o_2 | B1->X | A1=0,A2=0 | cell_rise | -6.31% 15.87 ps at 1.8852 ns, 23.9 fF | -2.13% 3.97 ps at 0.9519 ns, 12.367 fF |
| sg13g2_a21o_2 | B1->X | A1=0,A2=0 | rise_transition | -4.96% 4.54 ps at 1.8852 ns, 23.9 fF | -1.71% 0.96 ps at 0.9519 ns, 12.367 fF |
| sg13g2_a21o_2 | B1->X | A1=0,A2=0 | cell_fall | -4.97% 4.69 ps at 0.0186 ns, 23.9 fF | -1.60% 2.18 ps at 0.2517 ns, 3.9205 fF |
| sg13g2_a21o_2 | B1->X | A1=0,A2=0 | fall_transition | -4.64% 4.08 ps at 1.8852 ns, 23.9 fF | -1.44% 0.81 ps at 0.9519 ns, 12.367 fF |
| sg13g2_a21o_2 | B1->X | A1=0,A2=1 | cell_rise | -6.70% 16.15 ps at 1.8852 ns, 23.9 fF | -2.24% 4.10 ps at 0.9519 ns, 12.367 fF |
| sg13g2_a21o_2 | B1->X | A1=0,A2=1 | rise_transition | -5.01% 4.63 ps at 1.8852 ns, 23.9 fF | -1.73% 0.97 ps at 0.9519 ns, 12.367 fF |
| sg13g2_a21o_2 | B1->X | A1=0,A2=1 | cell_fall | -5.16% 5.84 ps at 0.0186 ns, 23.9 fF | -1.47% 2.24 ps at 0.2517 ns, 3.9205 fF |
| sg13g2_a21o_2 | B1->X | A1=0,A2=1 | fall_transition | -4.50% 4.14 ps at 1.8852 ns, 23.9 fF | -1.44% 0.55 ps at 0.4851 ns, 3.9205 fF |
| sg13g2_a21o_2 | B1->X | A1=1,A2=0 | cell_rise | -6.85% 15.03 ps at 0.9519 ns, 23.9 fF | -2.33% 4.10 ps at 0.9519 ns, 3.9205 fF |
| sg13g2_a21o_2 | B1->X | A1=1,A2=0 | rise_transition | +5.25% 2.64 ps at 0.174 ns, 23.9 fF | -2.54% 0.96 ps at 0.4851 ns, 3.9205 fF |
| sg13g2_a21o_2 | B1->X | A1=1,A2=0 | cell_fall | -4.84% 6.07 ps at 0.0186 ns, 23.9 fF | -1.48% 3.19 ps at 0.4851 ns, 3.9205 fF |
| sg13g2_a21o_2 | B1->X | A1=1,A2=0 | fall_transition | -4.69% 4.23 ps at 1.8852 ns, 23.9 fF | +3.72% 0.78 ps at 0.1353 ns, 1 fF |
| sg13g2_a21oi_2 | A1->Y | default | cell_rise | -13.27% 38.83 ps at 1.8852 ns, 23.9 fF | -1.99% 3.91 ps at 1.5213 ns, 12.367 fF |
| sg13g2_a21oi_2 | A1->Y | default | rise_transition | -6.02% 18.57 ps at 1.8852 ns, 23.9 fF | +2.50% 0.43 ps at 0.030494 ns, 1 fF |
| sg13g2_a21oi_2 | A1->Y | default | cell_fall | -9.44% 13.32 ps at 0.2517 ns, 23.9 fF | -2.07% 1.77 ps at 0.1353 ns, 12.367 fF |
| sg13g2_a21oi_2 | A1->Y | default | fall_transition | -9.38% 20.18 ps at 0.9519 ns, 23.9 fF | +3.08% 0.62 ps at 0.030494 ns, 1.8078 fF |
| sg13g2_a21oi_2 | A2->Y | default | cell_rise | -9.73% 31.07 ps at 1.8852 ns, 23.9 fF | -1.82% 0.97 ps at 0.069494 ns, 1 fF |
| sg13g2_a21oi_2 | A2->Y | default | rise_transition | -6.74% 20.83 ps at 1.8852 ns, 23.9 fF | +1.97% 0.71 ps at 0.069494 ns, 3.9205 fF |
| sg13g2_a21oi_2 | A2->Y | default | cell_fall | -9.44% 29.51 ps at 1.8852 ns, 23.9 fF | -2.02% 1.67 ps at 0.2517 ns, 3.9205 fF |
| sg13g2_a21oi_2 | A2->Y | default | fall_transition | -8.03% 23.00 ps at 1.8852 ns, 23.9 fF | +1.99% 0.88 ps at 0.069494 ns, 12.367 fF |
| sg13g2_a21oi_2 | B1->Y | default | cell_rise | -9.55% 20.03 ps at 0.4851 ns, 23.9 fF | -1.67% 2.67 ps at 0.2517 ns, 23.415 fF |
| sg13g2_a21oi_2 | B1->Y | default | rise_transition | -9.37% 16.52 ps at 0.4851 ns, 23.9 fF | +3.18% 0.84 ps at 0.030494 ns, 1.8078 fF |
| sg13g2_a21oi_2 | B1->Y | default | cell_fall | -15.05% 35.27 ps at 1.8852 ns, 23.9 fF | -2.06% 2.68 ps at 0.2517 ns, 37.869 fF |
| sg13g2_a21oi_2 | B1->Y | default | fall_transition | +7.91% 3.18 ps at 0.0576 ns, 23.9 fF | +2.01% 3.09 ps at 0.2517 ns, 103.8 fF |
| sg13g2_a21oi_2 | B1->Y | A1=0,A2=0 | cell_rise | -13.35% 17.67 ps at 0.2517 ns, 23.9 fF | -1.93% 3.20 ps at 0.2517 ns, 37.869 fF |
| sg13g2_a21oi_2 | B1->Y | A1=0,A2=0 | rise_transition | -11.19% 16.98 ps at 0.4851 ns, 23.9 fF | +2.40% 0.77 ps at 0.030494 ns, 8.9524 fF |
| sg13g2_a21oi_2 | B1->Y | A1=0,A2=0 | cell_fall | -16.05% 37.62 ps at 1.8852 ns, 23.9 fF | -2.05% 2.65 ps at 0.2517 ns, 37.869 fF |
| sg13g2_a21oi_2 | B1->Y | A1=0,A2=0 | fall_transition | -11.57% 9.09 ps at 0.2517 ns, 23.9 fF | +2.05% 3.06 ps at 0.2517 ns, 103.8 fF |
| sg13g2_a21oi_2 | B1->Y | A1=0,A2=1 | cell_rise | -12.17% 18.37 ps at 0.2517 ns, 23.9 fF | -1.76% 2.62 ps at 0.2517 ns, 23.415 fF |
| sg13g2_a21oi_2 | B1->Y | A1=0,A2=1 | rise_transition | -10.36% 17.71 ps at 0.4851 ns, 23.9 fF | +2.63% 0.85 ps at 0.030494 ns, 5.5355 fF |
| sg13g2_a21oi_2 | B1->Y | A1=0,A2=1 | cell_fall | -17.62% 39.70 ps at 1.8852 ns, 23.9 fF | -2.08% 2.69 ps at 0.2517 ns, 37.869 fF |
| sg13g2_a21oi_2 | B1->Y | A1=0,A2=1 | fall_transition | -11.42% 13.54 ps at 0.4851 ns, 23.9 fF | +2.07% 3.09 ps at 0.2517 ns, 103.8 fF |
| sg13g2_a21oi_2 | B1->Y | A1=1,A2=0 | cell_rise | -9.55% 20.03 ps at 0.4851 ns, 23.9 fF | -1.67% 2.67 ps at 0.2517 ns, 23.415 fF |
| sg13g2_a21oi_2 | B1->Y | A1=1,A2=0 | rise_transition | -9.37% 16.52 ps at 0.4851 ns, 23.9 fF | +3.18% 0.84 ps at 0.030494 ns, 1.8078 fF |
| sg13g2_a21oi_2 | B1->Y | A1=1,A2=0 | cell_fall | -15.05% 27.57 ps at 0.9519 ns, 23.9 fF | -2.06% 2.68 ps at 0.2517 ns, 37.869 fF |
| sg13g2_a21oi_2 | B1->Y | A1=1,A2=0 | fall_transition | +7.91% 3.18 ps at 0.0576 ns, 23.9 fF | +2.01% 3.09 ps at 0.2517 ns, 103.8 fF |
| sg13g2_o21ai_1 | A1->Y | default | cell_rise | -6.11% 25.08 ps at 1.8852 ns, 12.2 fF | -1.30% 2.58 ps at 0.4851 ns, 7.7383 fF |
| sg13g2_o21ai_1 | A1->Y | default | rise_transition | -5.11% 17.36 ps at 1.8852 ns, 12.2 fF | +2.13% 0.96 ps at 0.069494 ns, 1 fF |
| sg13g2_o21ai_1 | A1->Y | default | cell_fall | -9.12% 25.58 ps at 1.8852 ns, 12.2 fF | -2.10% 3.18 ps at 0.4851 ns, 7.7383 fF |
| sg13g2_o21ai_1 | A1->Y | default | fall_transition | -6.05% 18.41 ps at 1.8852 ns, 12.2 fF | +2.08% 0.78 ps at 0.069494 ns, 3.5184 fF |
| sg13g2_o21ai_1 | A2->Y | default | cell_rise | -6.82% 17.48 ps at 0.4851 ns, 12.2 fF | -1.35% 1.80 ps at 0.2517 ns, 3.5184 fF |
| sg13g2_o21ai_1 | A2->Y | default | rise_transition | -7.21% 19.63 ps at 0.9519 ns, 12.2 fF | +2.29% 1.17 ps at 0.069494 ns, 1.5997 fF |
| sg13g2_o21ai_1 | A2->Y | default | cell_fall | -14.23% 34.33 ps at 1.8852 ns, 12.2 fF | -1.86% 1.57 ps at 0.2517 ns, 3.5184 fF |
| sg13g2_o21ai_1 | A2->Y | default | fall_transition | -6.43% 19.24 ps at 1.8852 ns, 12.2 fF | +2.24% 0.91 ps at 0.069494 ns, 6.0057 fF |
| sg13g2_o21ai_1 | B1->Y | default | cell_rise | -10.58% 14.13 ps at 0.2517 ns, 12.2 fF | -1.42% 1.27 ps at 0.1353 ns, 8.9066 fF |
| sg13g2_o21ai_1 | B1->Y | default | rise_transition | +5.49% 4.18 ps at 0.0966 ns, 12.2 fF | +2.19% 0.74 ps at 0.030494 ns, 3.2618 fF |
| sg13g2_o21ai_1 | B1->Y | default | cell_fall | -8.29% 26.02 ps at 1.8852 ns, 12.2 fF | -1.22% 1.08 ps at 0.1353 ns, 6.0057 fF |
| sg13g2_o21ai_1 | B1->Y | default | fall_transition | -7.50% 11.47 ps at 0.4851 ns, 12.2 fF | +3.21% 0.77 ps at 0.030494 ns, 1 fF |
| sg13g2_o21ai_1 | B1->Y | A1=0,A2=1 | cell_rise | -11.03% 14.57 ps at 0.2517 ns, 12.2 fF | -1.43% 1.26 ps at 0.1353 ns, 8.9066 fF |
| sg13g2_o21ai_1 | B1->Y | A1=0,A2=1 | rise_transition | -9.24% 13.33 ps at 0.4851 ns, 12.2 fF | +3.47% 0.75 ps at 0.030494 ns, 2.7306 fF |
| sg13g2_o21ai_1 | B1->Y | A1=0,A2=1 | cell_fall | -11.60% 32.61 ps at 1.8852 ns, 12.2 fF | -1.36% 1.23 ps at 0.1353 ns, 8.9066 fF |
| sg13g2_o21ai_1 | B1->Y | A1=0,A2=1 | fall_transition | -8.59% 12.63 ps at 0.4851 ns, 12.2 fF | +3.14% 0.77 ps at 0.030494 ns, 2.7306 fF |
| sg13g2_o21ai_1 | B1->Y | A1=1,A2=0 | cell_rise | -10.58% 14.13 ps at 0.2517 ns, 12.2 fF | -1.42% 1.27 ps at 0.1353 ns, 8.9066 fF |
| sg13g2_o21ai_1 | B1->Y | A1=1,A2=0 | rise_transition | +5.49% 4.18 ps at 0.0966 ns, 12.2 fF | +2.19% 0.74 ps at 0.030494 ns, 3.2618 fF |
| sg13g2_o21ai_1 | B1->Y | A1=1,A2=0 | cell_fall | -8.29% 26.02 ps at 1.8852 ns, 12.2 fF | -1.22% 1.08 ps at 0.1353 ns, 6.0057 fF |
| sg13g2_o21ai_1 | B1->Y | A1=1,A2=0 | fall_transition | -7.50% 11.47 ps at 0.4851 ns, 12.2 fF | +3.21% 0.77 ps at 0.030494 ns, 1 fF |
| sg13g2_o21ai_1 | B1->Y | A1=1,A2=1 | cell_rise | -10.90% 14.39 ps at 0.2517 ns, 12.2 fF | -1.42% 1.24 ps at 0.1353 ns, 8.9066 fF |
| sg13g2_o21ai_1 | B1->Y | A1=1,A2=1 | rise_transition | -9.32% 13.39 ps at 0.4851 ns, 12.2 fF | +2.83% 0.75 ps at 0.030494 ns, 4.0496 fF |
| sg13g2_o21ai_1 | B1->Y | A1=1,A2=1 | cell_fall | -12.69% 31.51 ps at 1.8852 ns, 12.2 fF | -1.47% 1.40 ps at 0.1353 ns, 13.209 fF |
| sg13g2_o21ai_1 | B1->Y | A1=1,A2=1 | fall_transition | -9.08% 12.22 ps at 0.4851 ns, 12.2 fF | +3.11% 0.72 ps at 0.030494 ns, 4.0496 fF |

### Cost

Points are arc-state points (both output edges, a coarse and a measured transient each). CPU seconds are GNU time's user plus system seconds of each ngspice deck, as the deck's cache entry recorded them when it ran (so a study read back from the cache states the cost of the runs behind it), summed; the study's decks and the final sweep's are counted apart. The check round alone runs (n1 - 1) n2 + n1 (n2 - 1) + (n1 - 1)(n2 - 1) midpoints on an n1 x n2 grid: 120 on 7 x 7, 2.45 times its 49 points.

| cell | arc-states | final grid points | study points | study / grid | study decks | study CPU s | CPU s a point | sweep CPU s |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| sg13g2_a221oi_1 | 21 | 3345 | 15870 | 4.74 | 395 | 4325.9 | 0.273 | 1101.6 |
| sg13g2_a22oi_1 | 12 | 1326 | 5970 | 4.50 | 150 | 1352.8 | 0.227 | 350.5 |
| sg13g2_a21o_1 | 5 | 405 | 1715 | 4.23 | 44 | 372.4 | 0.217 | 95.7 |
| sg13g2_a21o_2 | 5 | 396 | 1676 | 4.23 | 44 | 379.4 | 0.226 | 101.9 |
| sg13g2_a21oi_2 | 5 | 768 | 3668 | 4.78 | 94 | 598.3 | 0.163 | 132.8 |
| sg13g2_o21ai_1 | 5 | 788 | 3719 | 4.72 | 96 | 587.8 | 0.158 | 132.8 |
| all | | 7028 | 32618 | 4.64 | | 7616.5 | 0.234 | 1915.4 |

This run ran 829 of the 829 decks (study and final sweep) and read the other 0 from the cache, where an earlier run of the same deck text left them with their CPU seconds.

### Second simulation

Every grid point was run twice: in the loop (its own deck and window) and in the final sweep (a chain deck). The two must agree within 0.25% at every grid point (an arc past it fails its check). Greatest differences:
- 0.000%, 0.000 ps: rise_delay of sg13g2_a221oi_1 A1 Y state A2=1,B1=0,B2=0,C1=0 at slew 0.0186 ns, load 1 fF
- 0.000%, 0.000 ps: rise_delay of sg13g2_a221oi_1 A1 Y state A2=1,B1=0,B2=0,C1=0 at slew 0.0186 ns, load 1 fF

### Left out

None: every arc's check round passed.
## Run: midpoints 2026-12-24 20:04 UTC

Cells: sg13g2_and2_1 sg13g2_and2_2 sg13g2_and3_1 sg13g2_and3_2 sg13g2_and4_1 sg13g2_and4_2 sg13g2_or2_1 sg13g2_or2_2 sg13g2_or3_1 sg13g2_or3_2 sg13g2_or4_1 sg13g2_or4_2 sg13g2_xor2_1 sg13g2_mux2_2

Command: `alvos midpoints -corner typ_1p35V_25C -cells {sg13g2_and2_1 sg13g2_and2_2 sg13g2_and3_1 sg13g2_and3_2 sg13g2_and4_1 sg13g2_and4_2 sg13g2_or2_1 sg13g2_or2_2 sg13g2_or3_1 sg13g2_or3_2 sg13g2_or4_1 sg13g2_or4_2 sg13g2_xor2_1 sg13g2_mux2_2} -jobs 2 -rounds 6 -ratio 1.2`, run in 73 min 53 s wall on this machine (decks found in the cache are not run again) with ngspice-45. Its lines in grids/typ_1p35V_25C.tsv name this run.

Limits: at most 6 insertion rounds; an interval whose ends lie within a ratio of 1.2 is not split.

### Arcs

| cell | arc | index_1 (ns) count, added | index_2 (pF) count, added | rounds | check |
|---|---|---|---|---:|---|
| sg13g2_and2_1 | A->X | 7:  | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_and2_1 | B->X | 9: 0.89963, 1.7796 | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_and2_2 | A->X | 7:  | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_and2_2 | B->X | 7:  | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_and3_1 | A->X | 10: 0.45943, 0.89963, 1.7796 | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_and3_1 | B->X | 7:  | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_and3_1 | C->X | 7:  | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_and3_2 | A->X | 7:  | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_and3_2 | B->X | 7:  | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_and3_2 | C->X | 7:  | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_and4_1 | A->X | 7:  | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_and4_1 | B->X | 7:  | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_and4_1 | C->X | 7:  | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_and4_1 | D->X | 7:  | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_and4_2 | A->X | 7:  | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_and4_2 | B->X | 7:  | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_and4_2 | C->X | 7:  | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_and4_2 | D->X | 7:  | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_or2_1 | A->X | 7:  | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_or2_1 | B->X | 8: 0.042388 | 9: 0.00483736, 0.0106393 | 2 | pass |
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
| sg13g2_or4_2 | C->X | 7:  | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_or4_2 | D->X | 8: 1.7796 | 10: 0.00684105, 0.0178931, 0.0289378 | 3 | pass |
| sg13g2_xor2_1 | A->X | 9: 0.042388, 1.7796 | 13: 0.0021994, 0.00483736, 0.00717398, 0.0106393, 0.0157784, 0.0302093 | 3 | pass |
| sg13g2_xor2_1 | B->X | 14: 0.042388, 0.06399, 0.11191, 0.12965, 0.45943, 0.89963, 1.7796 | 13: 0.0021994, 0.00326179, 0.00483736, 0.00717398, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_mux2_2 | A0->X | 7:  | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_mux2_2 | A1->X | 7:  | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_mux2_2 | S->X | 7:  | 9: 0.00684105, 0.0178931 | 2 | pass |

### Tables

Worst midpoint error of each table on the kit's grid (first round) and in the check round; the worst is the point furthest past the bar (the smaller of its two ratios to 5% and 2 ps). Errors are table minus ngspice.

| cell | arc | group | table | kit grid | check round |
|---|---|---|---|---|---|
| sg13g2_and2_1 | A->X | default | cell_rise | -4.91% 13.82 ps at 1.8852 ns, 12.2 fF | -1.82% 3.39 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_and2_1 | A->X | default | rise_transition | -4.74% 4.77 ps at 2.5074 ns, 12.2 fF | -1.98% 0.91 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_and2_1 | A->X | default | cell_fall | -5.08% 12.90 ps at 1.8852 ns, 12.2 fF | -2.38% 1.54 ps at 0.0576 ns, 2.9187 fF |
| sg13g2_and2_1 | A->X | default | fall_transition | -4.56% 3.60 ps at 1.8852 ns, 12.2 fF | +6.73% 0.82 ps at 0.0576 ns, 1 fF |
| sg13g2_and2_1 | B->X | default | cell_rise | -5.02% 13.67 ps at 1.8852 ns, 12.2 fF | -1.69% 2.43 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_and2_1 | B->X | default | rise_transition | -5.21% 5.04 ps at 2.5074 ns, 12.2 fF | -1.51% 0.60 ps at 0.77021 ns, 2.9187 fF |
| sg13g2_and2_1 | B->X | default | cell_fall | -4.37% 12.68 ps at 1.8852 ns, 12.2 fF | -1.80% 2.78 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_and2_1 | B->X | default | fall_transition | -3.94% 3.25 ps at 2.5074 ns, 12.2 fF | +4.75% 0.60 ps at 0.0576 ns, 1 fF |
| sg13g2_and2_2 | A->X | default | cell_rise | -5.07% 13.22 ps at 0.9519 ns, 23.9 fF | -2.03% 7.13 ps at 1.8852 ns, 32.347 fF |
| sg13g2_and2_2 | A->X | default | rise_transition | -4.58% 4.54 ps at 1.8852 ns, 23.9 fF | -1.60% 1.33 ps at 1.8852 ns, 12.367 fF |
| sg13g2_and2_2 | A->X | default | cell_fall | -5.08% 12.42 ps at 0.9519 ns, 23.9 fF | -2.13% 6.89 ps at 1.8852 ns, 32.347 fF |
| sg13g2_and2_2 | A->X | default | fall_transition | -4.62% 4.11 ps at 1.8852 ns, 23.9 fF | +5.07% 0.66 ps at 0.0576 ns, 1 fF |
| sg13g2_and2_2 | B->X | default | cell_rise | -4.95% 15.87 ps at 1.8852 ns, 23.9 fF | -2.08% 6.99 ps at 1.8852 ns, 32.347 fF |
| sg13g2_and2_2 | B->X | default | rise_transition | -4.83% 4.50 ps at 1.8852 ns, 23.9 fF | -1.77% 1.36 ps at 1.8852 ns, 12.367 fF |
| sg13g2_and2_2 | B->X | default | cell_fall | -4.70% 12.47 ps at 0.9519 ns, 23.9 fF | -1.93% 6.84 ps at 1.8852 ns, 32.347 fF |
| sg13g2_and2_2 | B->X | default | fall_transition | -4.43% 3.73 ps at 1.8852 ns, 23.9 fF | -1.63% 0.73 ps at 0.9519 ns, 3.9205 fF |
| sg13g2_and3_1 | A->X | default | cell_rise | -4.35% 14.84 ps at 1.8852 ns, 12.2 fF | -1.52% 2.10 ps at 0.2517 ns, 2.9187 fF |
| sg13g2_and3_1 | A->X | default | rise_transition | -5.12% 5.39 ps at 2.5074 ns, 12.2 fF | -1.36% 0.62 ps at 0.77021 ns, 2.9187 fF |
| sg13g2_and3_1 | A->X | default | cell_fall | -5.42% 13.86 ps at 1.8852 ns, 12.2 fF | -1.94% 1.32 ps at 0.0576 ns, 2.9187 fF |
| sg13g2_and3_1 | A->X | default | fall_transition | -5.26% 4.28 ps at 1.8852 ns, 12.2 fF | +6.28% 0.79 ps at 0.0576 ns, 1 fF |
| sg13g2_and3_1 | B->X | default | cell_rise | -4.39% 14.81 ps at 1.8852 ns, 12.2 fF | -1.69% 5.97 ps at 1.8852 ns, 17.02 fF |
| sg13g2_and3_1 | B->X | default | rise_transition | -5.64% 5.81 ps at 2.5074 ns, 12.2 fF | -2.11% 0.99 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_and3_1 | B->X | default | cell_fall | -4.73% 13.73 ps at 1.8852 ns, 12.2 fF | -1.97% 4.98 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_and3_1 | B->X | default | fall_transition | -4.72% 3.59 ps at 1.8852 ns, 12.2 fF | -2.08% 0.85 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_and3_1 | C->X | default | cell_rise | -4.59% 14.11 ps at 1.8852 ns, 12.2 fF | -1.72% 5.60 ps at 1.8852 ns, 17.02 fF |
| sg13g2_and3_1 | C->X | default | rise_transition | -5.80% 5.29 ps at 1.8852 ns, 12.2 fF | -2.19% 0.98 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_and3_1 | C->X | default | cell_fall | -4.25% 13.62 ps at 1.8852 ns, 12.2 fF | -1.83% 3.15 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_and3_1 | C->X | default | fall_transition | -4.32% 3.19 ps at 1.8852 ns, 12.2 fF | -2.08% 0.83 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_and3_2 | A->X | default | cell_rise | -4.94% 5.99 ps at 0.0186 ns, 23.9 fF | -1.84% 7.61 ps at 1.8852 ns, 32.347 fF |
| sg13g2_and3_2 | A->X | default | rise_transition | -4.88% 5.11 ps at 1.8852 ns, 23.9 fF | -1.51% 1.33 ps at 1.8852 ns, 12.367 fF |
| sg13g2_and3_2 | A->X | default | cell_fall | -5.26% 13.12 ps at 0.9519 ns, 23.9 fF | -2.30% 7.45 ps at 1.8852 ns, 32.347 fF |
| sg13g2_and3_2 | A->X | default | fall_transition | -5.12% 4.66 ps at 1.8852 ns, 23.9 fF | -1.62% 0.93 ps at 0.9519 ns, 12.367 fF |
| sg13g2_and3_2 | B->X | default | cell_rise | -4.61% 5.99 ps at 0.0186 ns, 23.9 fF | -1.86% 7.53 ps at 1.8852 ns, 32.347 fF |
| sg13g2_and3_2 | B->X | default | rise_transition | -5.29% 5.32 ps at 1.8852 ns, 23.9 fF | -1.64% 1.36 ps at 1.8852 ns, 12.367 fF |
| sg13g2_and3_2 | B->X | default | cell_fall | -4.90% 13.21 ps at 0.9519 ns, 23.9 fF | -2.10% 7.44 ps at 1.8852 ns, 32.347 fF |
| sg13g2_and3_2 | B->X | default | fall_transition | -4.99% 4.33 ps at 1.8852 ns, 23.9 fF | -1.69% 0.77 ps at 0.9519 ns, 3.9205 fF |
| sg13g2_and3_2 | C->X | default | cell_rise | -4.57% 6.65 ps at 0.0576 ns, 23.9 fF | -1.87% 6.91 ps at 1.8852 ns, 32.347 fF |
| sg13g2_and3_2 | C->X | default | rise_transition | -5.33% 5.18 ps at 1.8852 ns, 23.9 fF | -1.69% 1.34 ps at 1.8852 ns, 12.367 fF |
| sg13g2_and3_2 | C->X | default | cell_fall | -4.64% 4.37 ps at 0.0186 ns, 23.9 fF | -1.95% 7.42 ps at 1.8852 ns, 32.347 fF |
| sg13g2_and3_2 | C->X | default | fall_transition | -4.94% 4.17 ps at 1.8852 ns, 23.9 fF | -1.77% 0.79 ps at 0.9519 ns, 3.9205 fF |
| sg13g2_and4_1 | A->X | default | cell_rise | -4.14% 5.23 ps at 0.0186 ns, 12.2 fF | -1.51% 6.28 ps at 1.8852 ns, 17.02 fF |
| sg13g2_and4_1 | A->X | default | rise_transition | -5.46% 6.00 ps at 2.5074 ns, 12.2 fF | -1.83% 0.96 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_and4_1 | A->X | default | cell_fall | -5.69% 14.71 ps at 1.8852 ns, 12.2 fF | -2.36% 5.14 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_and4_1 | A->X | default | fall_transition | -5.82% 4.86 ps at 1.8852 ns, 12.2 fF | -2.13% 0.93 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_and4_1 | B->X | default | cell_rise | -3.96% 15.74 ps at 1.8852 ns, 12.2 fF | -1.54% 6.40 ps at 1.8852 ns, 17.02 fF |
| sg13g2_and4_1 | B->X | default | rise_transition | -6.10% 5.97 ps at 1.8852 ns, 12.2 fF | -1.97% 1.01 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_and4_1 | B->X | default | cell_fall | -5.02% 14.66 ps at 1.8852 ns, 12.2 fF | -2.15% 5.43 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_and4_1 | B->X | default | fall_transition | -5.33% 4.20 ps at 1.8852 ns, 12.2 fF | -2.18% 0.92 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_and4_1 | C->X | default | cell_rise | -4.05% 15.09 ps at 1.8852 ns, 12.2 fF | -1.53% 6.00 ps at 1.8852 ns, 17.02 fF |
| sg13g2_and4_1 | C->X | default | rise_transition | -6.33% 6.18 ps at 1.8852 ns, 12.2 fF | -1.97% 0.97 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_and4_1 | C->X | default | cell_fall | -4.55% 14.62 ps at 1.8852 ns, 12.2 fF | -1.97% 5.58 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_and4_1 | C->X | default | fall_transition | -4.93% 3.77 ps at 1.8852 ns, 12.2 fF | -2.21% 0.91 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_and4_1 | D->X | default | cell_rise | -3.98% 13.57 ps at 1.8852 ns, 12.2 fF | -1.38% 4.94 ps at 1.8852 ns, 17.02 fF |
| sg13g2_and4_1 | D->X | default | rise_transition | -6.27% 5.97 ps at 1.8852 ns, 12.2 fF | -2.26% 1.39 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_and4_1 | D->X | default | cell_fall | -4.19% 14.54 ps at 1.8852 ns, 12.2 fF | -1.85% 4.48 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_and4_1 | D->X | default | fall_transition | -4.78% 3.60 ps at 1.8852 ns, 12.2 fF | -2.19% 0.90 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_and4_2 | A->X | default | cell_rise | -5.12% 7.66 ps at 0.0186 ns, 23.9 fF | -1.69% 8.01 ps at 1.8852 ns, 32.347 fF |
| sg13g2_and4_2 | A->X | default | rise_transition | -4.99% 5.52 ps at 1.8852 ns, 23.9 fF | -1.42% 1.32 ps at 1.8852 ns, 12.367 fF |
| sg13g2_and4_2 | A->X | default | cell_fall | -5.47% 17.07 ps at 1.8852 ns, 23.9 fF | -2.43% 7.93 ps at 1.8852 ns, 32.347 fF |
| sg13g2_and4_2 | A->X | default | fall_transition | -5.57% 5.18 ps at 1.8852 ns, 23.9 fF | -1.70% 1.37 ps at 1.8852 ns, 12.367 fF |
| sg13g2_and4_2 | B->X | default | cell_rise | -4.71% 7.65 ps at 0.0186 ns, 23.9 fF | -1.70% 7.96 ps at 1.8852 ns, 32.347 fF |
| sg13g2_and4_2 | B->X | default | rise_transition | -5.47% 5.87 ps at 1.8852 ns, 23.9 fF | -1.53% 1.35 ps at 1.8852 ns, 12.367 fF |
| sg13g2_and4_2 | B->X | default | cell_fall | -5.06% 17.29 ps at 1.8852 ns, 23.9 fF | -2.25% 7.99 ps at 1.8852 ns, 32.347 fF |
| sg13g2_and4_2 | B->X | default | fall_transition | -5.46% 4.86 ps at 1.8852 ns, 23.9 fF | -1.75% 0.81 ps at 0.9519 ns, 3.9205 fF |
| sg13g2_and4_2 | C->X | default | cell_rise | -4.53% 8.21 ps at 0.0576 ns, 23.9 fF | -1.66% 7.32 ps at 1.8852 ns, 32.347 fF |
| sg13g2_and4_2 | C->X | default | rise_transition | -5.69% 5.96 ps at 1.8852 ns, 23.9 fF | -1.60% 1.37 ps at 1.8852 ns, 12.367 fF |
| sg13g2_and4_2 | C->X | default | cell_fall | -4.78% 13.92 ps at 0.9519 ns, 23.9 fF | -2.10% 8.01 ps at 1.8852 ns, 32.347 fF |
| sg13g2_and4_2 | C->X | default | fall_transition | -5.40% 4.68 ps at 1.8852 ns, 23.9 fF | -1.83% 0.83 ps at 0.9519 ns, 3.9205 fF |
| sg13g2_and4_2 | D->X | default | cell_rise | -4.57% 8.47 ps at 0.0576 ns, 23.9 fF | -1.53% 6.19 ps at 1.8852 ns, 32.347 fF |
| sg13g2_and4_2 | D->X | default | rise_transition | -5.62% 5.69 ps at 1.8852 ns, 23.9 fF | -1.61% 1.31 ps at 1.8852 ns, 12.367 fF |
| sg13g2_and4_2 | D->X | default | cell_fall | -4.80% 4.85 ps at 0.0186 ns, 23.9 fF | -1.97% 7.98 ps at 1.8852 ns, 32.347 fF |
| sg13g2_and4_2 | D->X | default | fall_transition | -5.36% 4.58 ps at 1.8852 ns, 23.9 fF | -1.88% 0.84 ps at 0.9519 ns, 3.9205 fF |
| sg13g2_or2_1 | A->X | default | cell_rise | -4.84% 13.75 ps at 1.8852 ns, 12.2 fF | -1.96% 3.75 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_or2_1 | A->X | default | rise_transition | +5.12% 2.69 ps at 0.3294 ns, 12.2 fF | -2.13% 0.91 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_or2_1 | A->X | default | cell_fall | -4.39% 13.02 ps at 1.8852 ns, 12.2 fF | -1.72% 5.35 ps at 1.8852 ns, 17.02 fF |
| sg13g2_or2_1 | A->X | default | fall_transition | -5.02% 4.08 ps at 1.8852 ns, 12.2 fF | -1.81% 0.79 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_or2_1 | B->X | default | cell_rise | -5.84% 14.01 ps at 1.8852 ns, 12.2 fF | -2.24% 4.45 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_or2_1 | B->X | default | rise_transition | +5.08% 2.69 ps at 0.3294 ns, 12.2 fF | -2.07% 0.94 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_or2_1 | B->X | default | cell_fall | -4.10% 10.32 ps at 0.9519 ns, 12.2 fF | -1.55% 5.31 ps at 1.8852 ns, 17.02 fF |
| sg13g2_or2_1 | B->X | default | fall_transition | -4.27% 3.61 ps at 1.8852 ns, 12.2 fF | -1.59% 0.75 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_or2_2 | A->X | default | cell_rise | -5.08% 13.12 ps at 0.9519 ns, 23.9 fF | -2.11% 7.30 ps at 1.8852 ns, 32.347 fF |
| sg13g2_or2_2 | A->X | default | rise_transition | +4.54% 2.26 ps at 0.174 ns, 23.9 fF | -1.77% 1.38 ps at 1.8852 ns, 12.367 fF |
| sg13g2_or2_2 | A->X | default | cell_fall | -4.81% 6.11 ps at 0.0186 ns, 23.9 fF | -1.85% 6.83 ps at 1.8852 ns, 32.347 fF |
| sg13g2_or2_2 | A->X | default | fall_transition | -4.44% 4.03 ps at 1.8852 ns, 23.9 fF | -1.40% 1.08 ps at 1.8852 ns, 12.367 fF |
| sg13g2_or2_2 | B->X | default | cell_rise | -5.62% 13.23 ps at 0.9519 ns, 23.9 fF | -2.43% 7.51 ps at 1.8852 ns, 32.347 fF |
| sg13g2_or2_2 | B->X | default | rise_transition | -4.69% 4.61 ps at 1.8852 ns, 23.9 fF | +7.72% 0.95 ps at 0.0576 ns, 1 fF |
| sg13g2_or2_2 | B->X | default | cell_fall | -5.09% 6.12 ps at 0.0186 ns, 23.9 fF | -1.73% 7.09 ps at 1.8852 ns, 32.347 fF |
| sg13g2_or2_2 | B->X | default | fall_transition | -4.01% 3.93 ps at 1.8852 ns, 23.9 fF | +2.11% 0.65 ps at 0.1353 ns, 6.8411 fF |
| sg13g2_or3_1 | A->X | default | cell_rise | -4.32% 14.63 ps at 1.8852 ns, 12.2 fF | -1.89% 3.26 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_or3_1 | A->X | default | rise_transition | +4.58% 2.44 ps at 0.3294 ns, 12.2 fF | -2.30% 0.99 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_or3_1 | A->X | default | cell_fall | -4.40% 13.26 ps at 1.8852 ns, 12.2 fF | -1.62% 5.15 ps at 1.8852 ns, 17.02 fF |
| sg13g2_or3_1 | A->X | default | fall_transition | -5.96% 5.16 ps at 1.8852 ns, 12.2 fF | -1.81% 0.82 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_or3_1 | B->X | default | cell_rise | -4.91% 14.79 ps at 1.8852 ns, 12.2 fF | -2.01% 4.12 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_or3_1 | B->X | default | rise_transition | -4.74% 4.51 ps at 2.5074 ns, 12.2 fF | -2.28% 0.99 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_or3_1 | B->X | default | cell_fall | -4.09% 14.25 ps at 1.8852 ns, 12.2 fF | -1.59% 5.81 ps at 1.8852 ns, 17.02 fF |
| sg13g2_or3_1 | B->X | default | fall_transition | -5.70% 5.03 ps at 1.8852 ns, 12.2 fF | -1.77% 0.85 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_or3_1 | C->X | default | cell_rise | -5.80% 14.81 ps at 1.8852 ns, 12.2 fF | -2.40% 1.53 ps at 0.0576 ns, 2.9187 fF |
| sg13g2_or3_1 | C->X | default | rise_transition | -5.20% 5.34 ps at 2.5074 ns, 12.2 fF | -2.18% 1.00 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_or3_1 | C->X | default | cell_fall | -4.37% 5.28 ps at 0.0186 ns, 12.2 fF | -1.50% 5.64 ps at 1.8852 ns, 17.02 fF |
| sg13g2_or3_1 | C->X | default | fall_transition | -4.66% 4.11 ps at 1.8852 ns, 12.2 fF | -1.53% 0.76 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_or3_2 | A->X | default | cell_rise | -4.74% 13.75 ps at 0.9519 ns, 23.9 fF | -1.96% 7.75 ps at 1.8852 ns, 32.347 fF |
| sg13g2_or3_2 | A->X | default | rise_transition | -4.90% 4.48 ps at 1.8852 ns, 23.9 fF | -1.83% 1.40 ps at 1.8852 ns, 12.367 fF |
| sg13g2_or3_2 | A->X | default | cell_fall | -4.72% 8.55 ps at 0.0576 ns, 23.9 fF | -1.71% 6.30 ps at 1.8852 ns, 32.347 fF |
| sg13g2_or3_2 | A->X | default | fall_transition | -5.17% 4.90 ps at 1.8852 ns, 23.9 fF | -1.42% 1.48 ps at 1.8852 ns, 32.347 fF |
| sg13g2_or3_2 | B->X | default | cell_rise | -5.10% 13.81 ps at 0.9519 ns, 23.9 fF | -2.18% 7.89 ps at 1.8852 ns, 32.347 fF |
| sg13g2_or3_2 | B->X | default | rise_transition | -5.06% 4.75 ps at 1.8852 ns, 23.9 fF | -1.81% 1.42 ps at 1.8852 ns, 12.367 fF |
| sg13g2_or3_2 | B->X | default | cell_fall | -4.62% 7.58 ps at 0.0186 ns, 23.9 fF | -1.71% 7.28 ps at 1.8852 ns, 32.347 fF |
| sg13g2_or3_2 | B->X | default | fall_transition | -4.95% 4.89 ps at 1.8852 ns, 23.9 fF | -1.36% 1.15 ps at 1.8852 ns, 12.367 fF |
| sg13g2_or3_2 | C->X | default | cell_rise | -5.61% 13.80 ps at 0.9519 ns, 23.9 fF | -2.45% 7.90 ps at 1.8852 ns, 32.347 fF |
| sg13g2_or3_2 | C->X | default | rise_transition | -5.27% 5.23 ps at 1.8852 ns, 23.9 fF | +6.36% 0.81 ps at 0.0576 ns, 1 fF |
| sg13g2_or3_2 | C->X | default | cell_fall | -5.10% 7.58 ps at 0.0186 ns, 23.9 fF | -1.65% 7.35 ps at 1.8852 ns, 32.347 fF |
| sg13g2_or3_2 | C->X | default | fall_transition | -4.44% 2.62 ps at 0.0966 ns, 23.9 fF | +2.22% 0.60 ps at 0.1353 ns, 1 fF |
| sg13g2_or4_1 | A->X | default | cell_rise | -4.32% 15.65 ps at 1.8852 ns, 12.2 fF | -1.93% 3.57 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_or4_1 | A->X | default | rise_transition | -4.75% 4.48 ps at 2.5074 ns, 12.2 fF | -2.33% 1.03 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_or4_1 | A->X | default | cell_fall | -3.68% 7.60 ps at 0.0576 ns, 12.2 fF | -1.15% 2.40 ps at 0.2517 ns, 2.9187 fF |
| sg13g2_or4_1 | A->X | default | fall_transition | -6.25% 5.79 ps at 1.8852 ns, 12.2 fF | -2.00% 1.26 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_or4_1 | B->X | default | cell_rise | -4.75% 15.78 ps at 1.8852 ns, 12.2 fF | -2.02% 4.62 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_or4_1 | B->X | default | rise_transition | -4.89% 4.66 ps at 2.5074 ns, 12.2 fF | -2.34% 1.03 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_or4_1 | B->X | default | cell_fall | -3.65% 14.26 ps at 1.8852 ns, 12.2 fF | -1.33% 5.45 ps at 1.8852 ns, 17.02 fF |
| sg13g2_or4_1 | B->X | default | fall_transition | -6.20% 5.93 ps at 1.8852 ns, 12.2 fF | -2.10% 0.80 ps at 0.2517 ns, 2.9187 fF |
| sg13g2_or4_1 | C->X | default | cell_rise | -5.31% 15.77 ps at 1.8852 ns, 12.2 fF | -2.25% 5.73 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_or4_1 | C->X | default | rise_transition | -5.31% 5.22 ps at 2.5074 ns, 12.2 fF | -2.35% 1.04 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_or4_1 | C->X | default | cell_fall | -3.81% 6.73 ps at 0.0186 ns, 12.2 fF | -1.40% 6.19 ps at 1.8852 ns, 17.02 fF |
| sg13g2_or4_1 | C->X | default | fall_transition | -5.84% 5.60 ps at 1.8852 ns, 12.2 fF | -2.41% 0.93 ps at 0.2517 ns, 2.9187 fF |
| sg13g2_or4_1 | D->X | default | cell_rise | -6.19% 15.64 ps at 1.8852 ns, 12.2 fF | -2.10% 4.15 ps at 0.9519 ns, 7.7383 fF |
| sg13g2_or4_1 | D->X | default | rise_transition | -5.70% 5.28 ps at 1.8852 ns, 12.2 fF | +6.02% 0.80 ps at 0.0576 ns, 1 fF |
| sg13g2_or4_1 | D->X | default | cell_fall | -4.46% 6.75 ps at 0.0186 ns, 12.2 fF | -1.28% 2.93 ps at 0.2517 ns, 17.02 fF |
| sg13g2_or4_1 | D->X | default | fall_transition | -4.83% 4.56 ps at 1.8852 ns, 12.2 fF | -1.58% 0.83 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_or4_2 | A->X | default | cell_rise | -4.73% 14.52 ps at 0.9519 ns, 23.9 fF | -2.01% 8.37 ps at 1.8852 ns, 32.347 fF |
| sg13g2_or4_2 | A->X | default | rise_transition | -5.32% 4.96 ps at 1.8852 ns, 23.9 fF | -1.86% 1.45 ps at 1.8852 ns, 12.367 fF |
| sg13g2_or4_2 | A->X | default | cell_fall | -4.14% 10.00 ps at 0.0576 ns, 23.9 fF | -1.13% 4.70 ps at 1.8852 ns, 32.347 fF |
| sg13g2_or4_2 | A->X | default | fall_transition | -5.36% 4.06 ps at 0.4851 ns, 23.9 fF | -1.48% 1.67 ps at 1.8852 ns, 32.347 fF |
| sg13g2_or4_2 | B->X | default | cell_rise | -4.97% 14.53 ps at 0.9519 ns, 23.9 fF | -2.19% 8.53 ps at 1.8852 ns, 32.347 fF |
| sg13g2_or4_2 | B->X | default | rise_transition | -5.41% 5.09 ps at 1.8852 ns, 23.9 fF | -1.87% 1.47 ps at 1.8852 ns, 12.367 fF |
| sg13g2_or4_2 | B->X | default | cell_fall | -4.10% 9.67 ps at 0.0576 ns, 23.9 fF | -1.41% 6.58 ps at 1.8852 ns, 32.347 fF |
| sg13g2_or4_2 | B->X | default | fall_transition | -5.33% 3.78 ps at 0.174 ns, 23.9 fF | -1.38% 1.61 ps at 1.8852 ns, 32.347 fF |
| sg13g2_or4_2 | C->X | default | cell_rise | -5.39% 18.48 ps at 1.8852 ns, 23.9 fF | -2.38% 8.52 ps at 1.8852 ns, 32.347 fF |
| sg13g2_or4_2 | C->X | default | rise_transition | -5.51% 5.30 ps at 1.8852 ns, 23.9 fF | -1.82% 1.46 ps at 1.8852 ns, 12.367 fF |
| sg13g2_or4_2 | C->X | default | cell_fall | -4.29% 9.09 ps at 0.0186 ns, 23.9 fF | -1.50% 7.66 ps at 1.8852 ns, 32.347 fF |
| sg13g2_or4_2 | C->X | default | fall_transition | -5.34% 3.80 ps at 0.174 ns, 23.9 fF | +1.30% 0.84 ps at 0.2517 ns, 17.893 fF |
| sg13g2_or4_2 | D->X | default | cell_rise | -5.92% 18.02 ps at 1.8852 ns, 23.9 fF | -2.14% 4.88 ps at 0.9519 ns, 12.367 fF |
| sg13g2_or4_2 | D->X | default | rise_transition | -5.68% 5.74 ps at 1.8852 ns, 23.9 fF | -1.84% 1.13 ps at 0.9519 ns, 12.367 fF |
| sg13g2_or4_2 | D->X | default | cell_fall | -4.86% 9.10 ps at 0.0186 ns, 23.9 fF | -1.31% 3.48 ps at 0.4851 ns, 3.9205 fF |
| sg13g2_or4_2 | D->X | default | fall_transition | -5.48% 3.89 ps at 0.174 ns, 23.9 fF | +1.09% 0.70 ps at 0.2517 ns, 17.893 fF |
| sg13g2_xor2_1 | A->X | default | cell_rise | +7.31% 27.64 ps at 2.5074 ns, 12.2 fF | +2.05% 7.91 ps at 2.5074 ns, 13.209 fF |
| sg13g2_xor2_1 | A->X | default | rise_transition | -5.58% 17.79 ps at 1.8852 ns, 12.2 fF | +2.13% 0.83 ps at 0.069494 ns, 1.5997 fF |
| sg13g2_xor2_1 | A->X | default | cell_fall | +4.14% 6.65 ps at 0.3294 ns, 12.2 fF | +2.32% 5.74 ps at 2.5074 ns, 3.5184 fF |
| sg13g2_xor2_1 | A->X | default | fall_transition | -6.53% 19.23 ps at 1.8852 ns, 12.2 fF | +2.03% 0.76 ps at 0.069494 ns, 3.5184 fF |
| sg13g2_xor2_1 | A->X | B=0 | cell_rise | -3.13% 10.61 ps at 1.8852 ns, 12.2 fF | -1.39% 3.11 ps at 0.9519 ns, 3.5184 fF |
| sg13g2_xor2_1 | A->X | B=0 | rise_transition | +4.43% 4.70 ps at 0.9519 ns, 12.2 fF | -0.97% 0.47 ps at 0.9519 ns, 1.5997 fF |
| sg13g2_xor2_1 | A->X | B=0 | cell_fall | -4.71% 12.35 ps at 1.8852 ns, 12.2 fF | -1.33% 2.49 ps at 0.9519 ns, 3.5184 fF |
| sg13g2_xor2_1 | A->X | B=0 | fall_transition | -4.37% 3.54 ps at 1.8852 ns, 12.2 fF | -1.18% 0.53 ps at 0.9519 ns, 3.5184 fF |
| sg13g2_xor2_1 | A->X | B=1 | cell_rise | -7.95% 26.59 ps at 1.8852 ns, 12.2 fF | -1.50% 7.89 ps at 0.9519 ns, 51.9 fF |
| sg13g2_xor2_1 | A->X | B=1 | rise_transition | -5.58% 17.79 ps at 1.8852 ns, 12.2 fF | +2.13% 0.83 ps at 0.069494 ns, 1.5997 fF |
| sg13g2_xor2_1 | A->X | B=1 | cell_fall | -7.78% 25.43 ps at 1.8852 ns, 12.2 fF | -1.78% 8.32 ps at 0.9519 ns, 51.9 fF |
| sg13g2_xor2_1 | A->X | B=1 | fall_transition | -6.53% 19.23 ps at 1.8852 ns, 12.2 fF | +2.03% 0.76 ps at 0.069494 ns, 3.5184 fF |
| sg13g2_xor2_1 | B->X | default | cell_rise | +7.36% 24.83 ps at 2.5074 ns, 12.2 fF | +1.56% 3.41 ps at 0.6408 ns, 13.209 fF |
| sg13g2_xor2_1 | B->X | default | rise_transition | -5.09% 16.14 ps at 1.8852 ns, 12.2 fF | +2.22% 5.17 ps at 0.2517 ns, 31.2 fF |
| sg13g2_xor2_1 | B->X | default | cell_fall | +5.11% 8.45 ps at 0.3294 ns, 12.2 fF | +2.23% 2.95 ps at 0.0186 ns, 31.2 fF |
| sg13g2_xor2_1 | B->X | default | fall_transition | -7.57% 16.78 ps at 0.9519 ns, 12.2 fF | +2.89% 0.70 ps at 0.030494 ns, 1 fF |
| sg13g2_xor2_1 | B->X | A=0 | cell_rise | -3.79% 11.18 ps at 1.8852 ns, 12.2 fF | -0.98% 1.15 ps at 0.2517 ns, 1.5997 fF |
| sg13g2_xor2_1 | B->X | A=0 | rise_transition | +3.65% 3.99 ps at 0.9519 ns, 12.2 fF | -0.81% 0.34 ps at 0.080295 ns, 2.1994 fF |
| sg13g2_xor2_1 | B->X | A=0 | cell_fall | -4.28% 12.32 ps at 1.8852 ns, 12.2 fF | -1.08% 1.32 ps at 0.2517 ns, 1.5997 fF |
| sg13g2_xor2_1 | B->X | A=0 | fall_transition | -3.47% 3.28 ps at 2.5074 ns, 12.2 fF | +1.39% 0.26 ps at 0.080295 ns, 1 fF |
| sg13g2_xor2_1 | B->X | A=1 | cell_rise | -10.76% 32.92 ps at 1.8852 ns, 12.2 fF | -1.29% 1.07 ps at 0.2517 ns, 1.5997 fF |
| sg13g2_xor2_1 | B->X | A=1 | rise_transition | +7.71% 2.11 ps at 0.0576 ns, 1 fF | +1.02% 1.66 ps at 0.2517 ns, 19.589 fF |
| sg13g2_xor2_1 | B->X | A=1 | cell_fall | -7.79% 15.20 ps at 0.4851 ns, 12.2 fF | -1.53% 2.32 ps at 0.2517 ns, 13.209 fF |
| sg13g2_xor2_1 | B->X | A=1 | fall_transition | -7.57% 16.78 ps at 0.9519 ns, 12.2 fF | +2.89% 0.70 ps at 0.030494 ns, 1 fF |
| sg13g2_mux2_2 | A0->X | default | cell_rise | -5.35% 18.34 ps at 1.8852 ns, 23.9 fF | -2.26% 8.09 ps at 1.8852 ns, 32.347 fF |
| sg13g2_mux2_2 | A0->X | default | rise_transition | -4.36% 4.62 ps at 1.8852 ns, 23.9 fF | -2.24% 0.95 ps at 0.4851 ns, 3.9205 fF |
| sg13g2_mux2_2 | A0->X | default | cell_fall | -4.53% 6.01 ps at 0.0186 ns, 23.9 fF | -1.52% 3.38 ps at 0.4851 ns, 3.9205 fF |
| sg13g2_mux2_2 | A0->X | default | fall_transition | -5.11% 2.83 ps at 0.0966 ns, 23.9 fF | -2.24% 1.06 ps at 0.4851 ns, 3.9205 fF |
| sg13g2_mux2_2 | A1->X | default | cell_rise | -5.35% 18.34 ps at 1.8852 ns, 23.9 fF | -2.26% 8.09 ps at 1.8852 ns, 32.347 fF |
| sg13g2_mux2_2 | A1->X | default | rise_transition | -4.37% 4.64 ps at 1.8852 ns, 23.9 fF | -2.24% 0.95 ps at 0.4851 ns, 3.9205 fF |
| sg13g2_mux2_2 | A1->X | default | cell_fall | -4.59% 6.09 ps at 0.0186 ns, 23.9 fF | -1.52% 3.38 ps at 0.4851 ns, 3.9205 fF |
| sg13g2_mux2_2 | A1->X | default | fall_transition | -5.12% 2.84 ps at 0.0966 ns, 23.9 fF | -2.25% 1.07 ps at 0.4851 ns, 3.9205 fF |
| sg13g2_mux2_2 | S->X | default | cell_rise | -4.96% 16.64 ps at 1.8852 ns, 23.9 fF | -2.05% 7.17 ps at 1.8852 ns, 32.347 fF |
| sg13g2_mux2_2 | S->X | default | rise_transition | -5.32% 4.70 ps at 1.8852 ns, 23.9 fF | -1.87% 1.35 ps at 1.8852 ns, 12.367 fF |
| sg13g2_mux2_2 | S->X | default | cell_fall | -4.70% 8.15 ps at 0.0576 ns, 23.9 fF | -1.73% 2.46 ps at 0.0576 ns, 3.9205 fF |
| sg13g2_mux2_2 | S->X | default | fall_transition | -5.28% 4.47 ps at 1.8852 ns, 23.9 fF | -1.51% 1.07 ps at 1.8852 ns, 12.367 fF |
| sg13g2_mux2_2 | S->X | A0=0,A1=1 | cell_rise | -4.96% 16.64 ps at 1.8852 ns, 23.9 fF | -2.05% 7.17 ps at 1.8852 ns, 32.347 fF |
| sg13g2_mux2_2 | S->X | A0=0,A1=1 | rise_transition | -5.32% 4.70 ps at 1.8852 ns, 23.9 fF | -1.87% 1.35 ps at 1.8852 ns, 12.367 fF |
| sg13g2_mux2_2 | S->X | A0=0,A1=1 | cell_fall | -4.68% 6.99 ps at 0.0576 ns, 23.9 fF | -1.72% 6.87 ps at 1.8852 ns, 32.347 fF |
| sg13g2_mux2_2 | S->X | A0=0,A1=1 | fall_transition | -5.28% 4.47 ps at 1.8852 ns, 23.9 fF | -1.51% 1.07 ps at 1.8852 ns, 12.367 fF |
| sg13g2_mux2_2 | S->X | A0=1,A1=0 | cell_rise | -3.94% 5.76 ps at 0.0576 ns, 23.9 fF | -1.89% 2.21 ps at 0.0576 ns, 3.9205 fF |
| sg13g2_mux2_2 | S->X | A0=1,A1=0 | rise_transition | +1.16% 0.62 ps at 1.263 ns, 23.9 fF | +0.67% 0.45 ps at 2.5074 ns, 32.347 fF |
| sg13g2_mux2_2 | S->X | A0=1,A1=0 | cell_fall | -4.70% 8.15 ps at 0.0576 ns, 23.9 fF | -1.73% 2.46 ps at 0.0576 ns, 3.9205 fF |
| sg13g2_mux2_2 | S->X | A0=1,A1=0 | fall_transition | -3.21% 1.62 ps at 0.2517 ns, 23.9 fF | -1.08% 0.31 ps at 2.5074 ns, 3.9205 fF |

### Cost

Points are arc-state points (both output edges, a coarse and a measured transient each). CPU seconds are GNU time's user plus system seconds of each ngspice deck, as the deck's cache entry recorded them when it ran (so a study read back from the cache states the cost of the runs behind it), summed; the study's decks and the final sweep's are counted apart. The check round alone runs (n1 - 1) n2 + n1 (n2 - 1) + (n1 - 1)(n2 - 1) midpoints on an n1 x n2 grid: 120 on 7 x 7, 2.45 times its 49 points.

| cell | arc-states | final grid points | study points | study / grid | study decks | study CPU s | CPU s a point | sweep CPU s |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| sg13g2_and2_1 | 2 | 144 | 590 | 4.10 | 16 | 102.7 | 0.174 | 21.3 |
| sg13g2_and2_2 | 2 | 126 | 494 | 3.92 | 14 | 84.3 | 0.171 | 19.7 |
| sg13g2_and3_1 | 3 | 216 | 885 | 4.10 | 24 | 200.0 | 0.226 | 41.7 |
| sg13g2_and3_2 | 3 | 189 | 741 | 3.92 | 20 | 172.1 | 0.232 | 36.9 |
| sg13g2_and4_1 | 4 | 252 | 988 | 3.92 | 26 | 288.2 | 0.292 | 65.2 |
| sg13g2_and4_2 | 4 | 252 | 988 | 3.92 | 26 | 289.4 | 0.293 | 64.5 |
| sg13g2_or2_1 | 2 | 135 | 542 | 4.01 | 15 | 97.5 | 0.180 | 19.3 |
| sg13g2_or2_2 | 2 | 126 | 494 | 3.92 | 14 | 85.3 | 0.173 | 19.4 |
| sg13g2_or3_1 | 3 | 189 | 741 | 3.92 | 20 | 170.7 | 0.230 | 35.0 |
| sg13g2_or3_2 | 3 | 189 | 741 | 3.92 | 20 | 177.1 | 0.239 | 35.6 |
| sg13g2_or4_1 | 4 | 269 | 1078 | 4.01 | 29 | 302.2 | 0.280 | 71.2 |
| sg13g2_or4_2 | 4 | 269 | 1081 | 4.02 | 29 | 307.0 | 0.284 | 70.9 |
| sg13g2_xor2_1 | 4 | 598 | 2848 | 4.76 | 73 | 775.8 | 0.272 | 168.3 |
| sg13g2_mux2_2 | 6 | 378 | 1482 | 3.92 | 38 | 510.5 | 0.344 | 130.9 |
| all | | 3332 | 13693 | 4.11 | | 3562.9 | 0.260 | 800.1 |

This run ran 378 of the 378 decks (study and final sweep) and read the other 0 from the cache, where an earlier run of the same deck text left them with their CPU seconds.

### Second simulation

Every grid point was run twice: in the loop (its own deck and window) and in the final sweep (a chain deck). The two must agree within 0.25% at every grid point (an arc past it fails its check). Greatest differences:
- 0.000%, 0.000 ps: rise_delay of sg13g2_and2_1 A X state B=1 at slew 0.0186 ns, load 1 fF
- 0.000%, 0.000 ps: rise_delay of sg13g2_and2_1 A X state B=1 at slew 0.0186 ns, load 1 fF

### Left out

None: every arc's check round passed.
## Run: midpoints 2026-12-24 14:45 UTC

Cells: sg13g2_dlygate4sd1_1 sg13g2_dlygate4sd2_1 sg13g2_dlygate4sd3_1 sg13g2_nand2b_1 sg13g2_nand2b_2 sg13g2_nand3_1 sg13g2_nand3b_1 sg13g2_nand4_1 sg13g2_nor2_2 sg13g2_nor2b_1 sg13g2_nor2b_2 sg13g2_nor3_2 sg13g2_nor4_1 sg13g2_nor4_2

Command: `alvos midpoints -corner typ_1p35V_25C -cells {sg13g2_dlygate4sd1_1 sg13g2_dlygate4sd2_1 sg13g2_dlygate4sd3_1 sg13g2_nand2b_1 sg13g2_nand2b_2 sg13g2_nand3_1 sg13g2_nand3b_1 sg13g2_nand4_1 sg13g2_nor2_2 sg13g2_nor2b_1 sg13g2_nor2b_2 sg13g2_nor3_2 sg13g2_nor4_1 sg13g2_nor4_2} -jobs 2 -rounds 6 -ratio 1.2`, run in 127 min 33 s wall on this machine (decks found in the cache are not run again) with ngspice-45. Its lines in grids/typ_1p35V_25C.tsv name this run.

Limits: at most 6 insertion rounds; an interval whose ends lie within a ratio of 1.2 is not split.

### Arcs

| cell | arc | index_1 (ns) count, added | index_2 (pF) count, added | rounds | check |
|---|---|---|---|---:|---|
| sg13g2_dlygate4sd1_1 | A->X | 7:  | 8: 0.00483736 | 1 | pass |
| sg13g2_dlygate4sd2_1 | A->X | 7:  | 8: 0.00483736 | 1 | pass |
| sg13g2_dlygate4sd3_1 | A->X | 7:  | 8: 0.00483736 | 1 | pass |
| sg13g2_nand2b_1 | A_N->Y | 8: 0.042388 | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_nand2b_1 | B->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 11: 0.0021994, 0.00483736, 0.0106393, 0.139427 | 2 | pass |
| sg13g2_nand2b_2 | A_N->Y | 7:  | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_nand2b_2 | B->Y | 16: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.4992, 1.7796, 2.1124 | 15: 0.00261554, 0.00423002, 0.00684105, 0.0110638, 0.0178931, 0.0289378, 0.100542, 0.167313 | 3 | pass |
| sg13g2_nand3_1 | A->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 14: 0.0021994, 0.00326179, 0.00483736, 0.00717398, 0.0106393, 0.0157784, 0.0836564 | 3 | pass |
| sg13g2_nand3_1 | B->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 13: 0.0021994, 0.00483736, 0.0106393, 0.0157784, 0.0836564, 0.139427 | 3 | pass |
| sg13g2_nand3_1 | C->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 12: 0.0021994, 0.00483736, 0.0106393, 0.0157784, 0.139427 | 3 | pass |
| sg13g2_nand3b_1 | A_N->Y | 8: 0.042388 | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_nand3b_1 | B->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 13: 0.0021994, 0.00483736, 0.0106393, 0.0157784, 0.0836564, 0.139427 | 3 | pass |
| sg13g2_nand3b_1 | C->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 12: 0.0021994, 0.00483736, 0.0106393, 0.0157784, 0.139427 | 3 | pass |
| sg13g2_nand4_1 | A->Y | 14: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796, 2.1124 | 12: 0.0021994, 0.00483736, 0.0106393, 0.0502713, 0.0836564 | 2 | pass |
| sg13g2_nand4_1 | B->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 14: 0.0021994, 0.00483736, 0.0106393, 0.0157784, 0.0502713, 0.0836564, 0.139427 | 3 | pass |
| sg13g2_nand4_1 | C->Y | 12: 0.042388, 0.06399, 0.45943, 0.89963, 1.7796 | 13: 0.00483736, 0.00717398, 0.0106393, 0.0157784, 0.0836564, 0.139427 | 3 | pass |
| sg13g2_nand4_1 | D->Y | 12: 0.042388, 0.06399, 0.45943, 0.89963, 1.7796 | 12: 0.0021994, 0.00483736, 0.0106393, 0.0157784, 0.139427 | 3 | pass |
| sg13g2_nor2_2 | A->Y | 12: 0.042388, 0.06399, 0.45943, 0.89963, 1.7796 | 11: 0.00483736, 0.0106393, 0.0157784, 0.0302093 | 3 | pass |
| sg13g2_nor2_2 | B->Y | 14: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796 | 14: 0.0021994, 0.00483736, 0.00717398, 0.0106393, 0.0157784, 0.0302093, 0.0836564 | 3 | pass |
| sg13g2_nor2b_1 | A->Y | 14: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796 | 13: 0.0021994, 0.00326179, 0.00483736, 0.00717398, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_nor2b_1 | B_N->Y | 8: 1.7796 | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_nor2b_2 | A->Y | 16: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.4992, 1.7796, 2.1124 | 14: 0.00161726, 0.00261554, 0.00423002, 0.00684105, 0.0110638, 0.0178931, 0.0289378 | 3 | pass |
| sg13g2_nor2b_2 | B_N->Y | 7:  | 9: 0.00684105, 0.0178931 | 2 | pass |
| sg13g2_nor3_2 | A->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 12: 0.00261554, 0.00684105, 0.0110638, 0.0178931, 0.0289378 | 3 | pass |
| sg13g2_nor3_2 | B->Y | 18: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.75926, 0.89963, 1.0659, 1.4992, 1.7796, 2.1124 | 11: 0.00261554, 0.00684105, 0.0178931, 0.0289378 | 3 | pass |
| sg13g2_nor3_2 | C->Y | 15: 0.028079, 0.042388, 0.06399, 0.12965, 0.45943, 0.89963, 1.7796, 2.1124 | 13: 0.00261554, 0.00423002, 0.00684105, 0.0110638, 0.0178931, 0.0289378 | 3 | pass |
| sg13g2_nor4_1 | A->Y | 12: 0.042388, 0.06399, 0.45943, 0.89963, 1.7796 | 11: 0.0021994, 0.00483736, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_nor4_1 | B->Y | 12: 0.042388, 0.06399, 0.45943, 0.89963, 1.7796 | 15: 0.0021994, 0.00483736, 0.0106393, 0.0157784, 0.0302093, 0.0502713, 0.0836564, 0.139427 | 3 | pass |
| sg13g2_nor4_1 | C->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 11: 0.0021994, 0.00483736, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_nor4_1 | D->Y | 14: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796, 2.1124 | 13: 0.0021994, 0.00326179, 0.00483736, 0.00717398, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_nor4_2 | A->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 12: 0.00261554, 0.00684105, 0.0110638, 0.0178931, 0.0289378 | 3 | pass |
| sg13g2_nor4_2 | B->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 16: 0.00261554, 0.00684105, 0.0110638, 0.0178931, 0.0289378, 0.0604185, 0.100542, 0.167313, 0.278855 | 3 | pass |
| sg13g2_nor4_2 | C->Y | 18: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.75926, 0.89963, 1.0659, 1.4992, 1.7796, 2.1124 | 14: 0.00261554, 0.00684105, 0.0110638, 0.0178931, 0.0289378, 0.0604185, 0.100542 | 3 | pass |
| sg13g2_nor4_2 | D->Y | 12: 0.042388, 0.06399, 0.12965, 0.89963, 1.7796 | 15: 0.00261554, 0.00423002, 0.00684105, 0.00869988, 0.0110638, 0.0178931, 0.0227549, 0.0289378 | 4 | pass |

### Tables

Worst midpoint error of each table on the kit's grid (first round) and in the check round; the worst is the point furthest past the bar (the smaller of its two ratios to 5% and 2 ps). Errors are table minus ngspice.

| cell | arc | group | table | kit grid | check round |
|---|---|---|---|---|---|
| sg13g2_dlygate4sd1_1 | A->X | default | cell_rise | -2.40% 3.07 ps at 0.0576 ns, 12.2 fF | -1.96% 2.06 ps at 0.0576 ns, 2.9187 fF |
| sg13g2_dlygate4sd1_1 | A->X | default | rise_transition | +3.02% 1.49 ps at 2.5074 ns, 12.2 fF | +1.24% 0.69 ps at 2.5074 ns, 14.119 fF |
| sg13g2_dlygate4sd1_1 | A->X | default | cell_fall | -1.52% 2.98 ps at 0.2517 ns, 12.2 fF | -1.08% 3.03 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_dlygate4sd1_1 | A->X | default | fall_transition | +2.29% 0.86 ps at 2.5074 ns, 12.2 fF | +1.23% 0.52 ps at 2.5074 ns, 14.119 fF |
| sg13g2_dlygate4sd2_1 | A->X | default | cell_rise | -1.86% 6.11 ps at 1.8852 ns, 12.2 fF | -1.56% 4.77 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_dlygate4sd2_1 | A->X | default | rise_transition | +2.65% 1.33 ps at 1.8852 ns, 12.2 fF | +1.39% 0.79 ps at 2.5074 ns, 14.119 fF |
| sg13g2_dlygate4sd2_1 | A->X | default | cell_fall | -1.92% 4.89 ps at 0.2517 ns, 12.2 fF | -1.23% 4.67 ps at 0.9519 ns, 14.119 fF |
| sg13g2_dlygate4sd2_1 | A->X | default | fall_transition | -0.36% 0.15 ps at 1.8852 ns, 12.2 fF | -0.96% 0.21 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_dlygate4sd3_1 | A->X | default | cell_rise | -1.69% 9.64 ps at 1.8852 ns, 12.2 fF | -1.27% 7.26 ps at 1.8852 ns, 14.119 fF |
| sg13g2_dlygate4sd3_1 | A->X | default | rise_transition | +0.14% 0.17 ps at 0.9519 ns, 31.2 fF | -0.70% 0.21 ps at 2.5074 ns, 2.9187 fF |
| sg13g2_dlygate4sd3_1 | A->X | default | cell_fall | -1.79% 8.70 ps at 0.4851 ns, 12.2 fF | -1.24% 8.91 ps at 1.8852 ns, 14.119 fF |
| sg13g2_dlygate4sd3_1 | A->X | default | fall_transition | -3.20% 1.77 ps at 1.8852 ns, 12.2 fF | -1.20% 0.72 ps at 1.8852 ns, 14.119 fF |
| sg13g2_nand2b_1 | A_N->Y | default | cell_rise | -4.68% 11.89 ps at 1.8852 ns, 12.2 fF | -1.80% 3.02 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_nand2b_1 | A_N->Y | default | rise_transition | +5.42% 2.97 ps at 0.3294 ns, 12.2 fF | -1.63% 0.75 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_nand2b_1 | A_N->Y | default | cell_fall | -4.21% 10.75 ps at 1.8852 ns, 12.2 fF | -1.78% 3.78 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_nand2b_1 | A_N->Y | default | fall_transition | +4.10% 2.94 ps at 0.4851 ns, 12.2 fF | -1.32% 0.86 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_nand2b_1 | B->Y | default | cell_rise | -9.61% 26.18 ps at 1.8852 ns, 12.2 fF | -2.08% 1.65 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_nand2b_1 | B->Y | default | rise_transition | -8.69% 12.24 ps at 0.4851 ns, 12.2 fF | +1.76% 1.44 ps at 0.1353 ns, 17.02 fF |
| sg13g2_nand2b_1 | B->Y | default | cell_fall | -10.15% 30.83 ps at 1.8852 ns, 12.2 fF | -1.74% 6.49 ps at 2.1435 ns, 17.02 fF |
| sg13g2_nand2b_1 | B->Y | default | fall_transition | -6.63% 18.56 ps at 1.8852 ns, 12.2 fF | +1.39% 1.28 ps at 0.1353 ns, 17.02 fF |
| sg13g2_nand2b_2 | A_N->Y | default | cell_rise | -4.39% 13.59 ps at 1.8852 ns, 23.9 fF | -1.96% 6.34 ps at 1.8852 ns, 32.347 fF |
| sg13g2_nand2b_2 | A_N->Y | default | rise_transition | -5.99% 6.57 ps at 2.5074 ns, 23.9 fF | -2.14% 1.04 ps at 0.9519 ns, 3.9205 fF |
| sg13g2_nand2b_2 | A_N->Y | default | cell_fall | -4.39% 14.09 ps at 1.8852 ns, 23.9 fF | -1.76% 4.73 ps at 1.8852 ns, 3.9205 fF |
| sg13g2_nand2b_2 | A_N->Y | default | fall_transition | +4.34% 3.11 ps at 0.6408 ns, 23.9 fF | +1.27% 1.17 ps at 0.9519 ns, 32.347 fF |
| sg13g2_nand2b_2 | B->Y | default | cell_rise | -16.57% 38.24 ps at 1.8852 ns, 23.9 fF | -2.54% 0.59 ps at 0.030494 ns, 3.4228 fF |
| sg13g2_nand2b_2 | B->Y | default | rise_transition | -11.17% 15.01 ps at 0.4851 ns, 23.9 fF | +2.21% 0.68 ps at 0.030494 ns, 14.478 fF |
| sg13g2_nand2b_2 | B->Y | default | cell_fall | -12.56% 16.63 ps at 0.2517 ns, 23.9 fF | -2.31% 0.58 ps at 0.030494 ns, 1.8078 fF |
| sg13g2_nand2b_2 | B->Y | default | fall_transition | -10.72% 15.23 ps at 0.4851 ns, 23.9 fF | +2.38% 0.70 ps at 0.030494 ns, 8.9524 fF |
| sg13g2_nand3_1 | A->Y | default | cell_rise | -12.96% 31.39 ps at 1.8852 ns, 12.2 fF | -1.53% 1.44 ps at 0.1353 ns, 13.209 fF |
| sg13g2_nand3_1 | A->Y | default | rise_transition | -7.89% 11.21 ps at 0.4851 ns, 12.2 fF | +2.72% 0.68 ps at 0.030494 ns, 4.0496 fF |
| sg13g2_nand3_1 | A->Y | default | cell_fall | -8.27% 17.64 ps at 0.4851 ns, 12.2 fF | -1.11% 1.06 ps at 0.1353 ns, 6.0057 fF |
| sg13g2_nand3_1 | A->Y | default | fall_transition | -6.88% 16.48 ps at 0.9519 ns, 12.2 fF | +2.79% 0.80 ps at 0.030494 ns, 1 fF |
| sg13g2_nand3_1 | B->Y | default | cell_rise | -9.71% 26.13 ps at 1.8852 ns, 12.2 fF | -1.97% 1.62 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_nand3_1 | B->Y | default | rise_transition | -7.68% 11.13 ps at 0.4851 ns, 12.2 fF | +2.39% 0.65 ps at 0.030494 ns, 3.5184 fF |
| sg13g2_nand3_1 | B->Y | default | cell_fall | -7.95% 29.84 ps at 1.8852 ns, 12.2 fF | -1.06% 3.03 ps at 1.5213 ns, 7.7383 fF |
| sg13g2_nand3_1 | B->Y | default | fall_transition | -5.60% 17.96 ps at 1.8852 ns, 12.2 fF | +1.25% 0.97 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_nand3_1 | C->Y | default | cell_rise | -7.77% 22.75 ps at 1.8852 ns, 12.2 fF | -1.85% 1.60 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_nand3_1 | C->Y | default | rise_transition | -7.33% 10.79 ps at 0.4851 ns, 12.2 fF | +2.58% 0.62 ps at 0.030494 ns, 1.5997 fF |
| sg13g2_nand3_1 | C->Y | default | cell_fall | -8.25% 27.49 ps at 1.8852 ns, 12.2 fF | -1.11% 3.29 ps at 2.1435 ns, 7.7383 fF |
| sg13g2_nand3_1 | C->Y | default | fall_transition | -4.53% 13.48 ps at 1.8852 ns, 12.2 fF | +0.93% 0.70 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_nand3b_1 | A_N->Y | default | cell_rise | -4.32% 11.09 ps at 1.8852 ns, 12.2 fF | -1.73% 4.69 ps at 1.8852 ns, 17.02 fF |
| sg13g2_nand3b_1 | A_N->Y | default | rise_transition | +5.07% 3.05 ps at 0.4851 ns, 12.2 fF | -1.36% 0.91 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_nand3b_1 | A_N->Y | default | cell_fall | -2.99% 8.30 ps at 1.8852 ns, 12.2 fF | -1.66% 3.75 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_nand3b_1 | A_N->Y | default | fall_transition | +3.64% 3.94 ps at 0.9519 ns, 12.2 fF | +0.98% 1.45 ps at 1.8852 ns, 17.02 fF |
| sg13g2_nand3b_1 | B->Y | default | cell_rise | -9.72% 26.14 ps at 1.8852 ns, 12.2 fF | -1.99% 1.63 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_nand3b_1 | B->Y | default | rise_transition | -7.54% 10.94 ps at 0.4851 ns, 12.2 fF | +2.38% 0.66 ps at 0.030494 ns, 3.5184 fF |
| sg13g2_nand3b_1 | B->Y | default | cell_fall | -7.96% 29.88 ps at 1.8852 ns, 12.2 fF | -1.06% 3.03 ps at 1.5213 ns, 7.7383 fF |
| sg13g2_nand3b_1 | B->Y | default | fall_transition | -5.64% 18.10 ps at 1.8852 ns, 12.2 fF | +1.16% 0.91 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_nand3b_1 | C->Y | default | cell_rise | -7.75% 22.70 ps at 1.8852 ns, 12.2 fF | -1.85% 1.60 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_nand3b_1 | C->Y | default | rise_transition | -7.17% 10.59 ps at 0.4851 ns, 12.2 fF | +2.45% 0.61 ps at 0.030494 ns, 1.5997 fF |
| sg13g2_nand3b_1 | C->Y | default | cell_fall | -8.23% 27.46 ps at 1.8852 ns, 12.2 fF | -1.11% 3.28 ps at 2.1435 ns, 7.7383 fF |
| sg13g2_nand3b_1 | C->Y | default | fall_transition | -4.58% 13.62 ps at 1.8852 ns, 12.2 fF | +0.85% 0.65 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_nand4_1 | A->Y | default | cell_rise | -12.61% 30.50 ps at 1.8852 ns, 12.2 fF | -2.13% 1.70 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_nand4_1 | A->Y | default | rise_transition | +6.93% 3.86 ps at 0.0576 ns, 12.2 fF | +1.96% 1.61 ps at 0.1353 ns, 17.02 fF |
| sg13g2_nand4_1 | A->Y | default | cell_fall | -6.97% 17.18 ps at 0.4851 ns, 12.2 fF | -1.34% 4.02 ps at 0.55012 ns, 17.02 fF |
| sg13g2_nand4_1 | A->Y | default | fall_transition | +5.97% 2.80 ps at 0.0576 ns, 1 fF | -1.68% 1.03 ps at 0.1353 ns, 1 fF |
| sg13g2_nand4_1 | B->Y | default | cell_rise | -9.66% 25.87 ps at 1.8852 ns, 12.2 fF | -1.90% 1.62 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_nand4_1 | B->Y | default | rise_transition | -6.73% 10.01 ps at 0.4851 ns, 12.2 fF | +2.69% 0.63 ps at 0.030494 ns, 1.5997 fF |
| sg13g2_nand4_1 | B->Y | default | cell_fall | -6.51% 28.70 ps at 1.8852 ns, 12.2 fF | -0.87% 0.93 ps at 0.1353 ns, 3.5184 fF |
| sg13g2_nand4_1 | B->Y | default | fall_transition | -4.69% 16.86 ps at 1.8852 ns, 12.2 fF | +1.06% 0.79 ps at 0.1353 ns, 3.5184 fF |
| sg13g2_nand4_1 | C->Y | default | cell_rise | -7.88% 22.89 ps at 1.8852 ns, 12.2 fF | -2.07% 1.94 ps at 0.2517 ns, 2.9187 fF |
| sg13g2_nand4_1 | C->Y | default | rise_transition | -6.48% 14.53 ps at 0.9519 ns, 12.2 fF | -1.70% 1.28 ps at 0.2517 ns, 2.9187 fF |
| sg13g2_nand4_1 | C->Y | default | cell_fall | -6.59% 26.74 ps at 1.8852 ns, 12.2 fF | -1.17% 1.51 ps at 0.2517 ns, 2.9187 fF |
| sg13g2_nand4_1 | C->Y | default | fall_transition | -3.77% 12.84 ps at 1.8852 ns, 12.2 fF | +0.96% 1.31 ps at 0.2517 ns, 10.639 fF |
| sg13g2_nand4_1 | D->Y | default | cell_rise | -6.68% 20.73 ps at 1.8852 ns, 12.2 fF | -1.99% 2.43 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_nand4_1 | D->Y | default | rise_transition | +8.80% 2.74 ps at 0.0576 ns, 1 fF | +2.28% 0.62 ps at 0.030494 ns, 1 fF |
| sg13g2_nand4_1 | D->Y | default | cell_fall | -6.57% 23.87 ps at 1.8852 ns, 12.2 fF | -0.88% 2.88 ps at 2.1435 ns, 7.7383 fF |
| sg13g2_nand4_1 | D->Y | default | fall_transition | -2.85% 9.01 ps at 1.8852 ns, 12.2 fF | +0.77% 1.03 ps at 0.2517 ns, 10.639 fF |
| sg13g2_nor2_2 | A->Y | default | cell_rise | -8.29% 18.26 ps at 1.8852 ns, 12.2 fF | -1.64% 1.11 ps at 0.2517 ns, 2.9187 fF |
| sg13g2_nor2_2 | A->Y | default | rise_transition | +4.21% 2.29 ps at 0.0576 ns, 12.2 fF | +3.62% 0.61 ps at 0.030494 ns, 1 fF |
| sg13g2_nor2_2 | A->Y | default | cell_fall | -7.94% 3.51 ps at 0.0576 ns, 12.2 fF | -2.04% 3.15 ps at 0.2517 ns, 51.9 fF |
| sg13g2_nor2_2 | A->Y | default | fall_transition | -6.67% 6.66 ps at 0.4851 ns, 12.2 fF | +1.83% 2.49 ps at 0.2517 ns, 86.4 fF |
| sg13g2_nor2_2 | B->Y | default | cell_rise | -8.34% 9.21 ps at 0.2517 ns, 12.2 fF | -1.18% 15.12 ps at 2.1435 ns, 240 fF |
| sg13g2_nor2_2 | B->Y | default | rise_transition | -7.44% 7.00 ps at 0.2517 ns, 12.2 fF | +2.58% 0.86 ps at 0.030494 ns, 6.0057 fF |
| sg13g2_nor2_2 | B->Y | default | cell_fall | -13.34% 19.92 ps at 1.8852 ns, 12.2 fF | -1.59% 1.13 ps at 2.1435 ns, 3.5184 fF |
| sg13g2_nor2_2 | B->Y | default | fall_transition | -7.75% 4.88 ps at 0.2517 ns, 12.2 fF | +2.94% 0.62 ps at 0.030494 ns, 13.209 fF |
| sg13g2_nor2b_1 | A->Y | default | cell_rise | -9.98% 20.35 ps at 0.4851 ns, 12.2 fF | -1.18% 16.75 ps at 2.1435 ns, 144 fF |
| sg13g2_nor2b_1 | A->Y | default | rise_transition | -8.55% 15.10 ps at 0.4851 ns, 12.2 fF | +3.40% 0.97 ps at 0.030494 ns, 1.5997 fF |
| sg13g2_nor2b_1 | A->Y | default | cell_fall | -14.37% 33.79 ps at 1.8852 ns, 12.2 fF | -2.46% 0.57 ps at 0.030494 ns, 1.5997 fF |
| sg13g2_nor2b_1 | A->Y | default | fall_transition | -9.18% 11.11 ps at 0.4851 ns, 12.2 fF | +3.01% 0.63 ps at 0.030494 ns, 6.0057 fF |
| sg13g2_nor2b_1 | B_N->Y | default | cell_rise | -3.24% 9.49 ps at 1.8852 ns, 12.2 fF | -2.26% 1.63 ps at 0.0576 ns, 1 fF |
| sg13g2_nor2b_1 | B_N->Y | default | rise_transition | +3.76% 3.99 ps at 1.263 ns, 12.2 fF | +0.83% 1.19 ps at 2.1435 ns, 17.02 fF |
| sg13g2_nor2b_1 | B_N->Y | default | cell_fall | -4.09% 9.87 ps at 1.8852 ns, 12.2 fF | -2.50% 1.64 ps at 0.0576 ns, 2.9187 fF |
| sg13g2_nor2b_1 | B_N->Y | default | fall_transition | -3.97% 3.56 ps at 2.5074 ns, 12.2 fF | +3.98% 0.63 ps at 0.0576 ns, 1 fF |
| sg13g2_nor2b_2 | A->Y | default | cell_rise | -12.35% 18.64 ps at 0.2517 ns, 23.9 fF | -2.08% 0.55 ps at 0.030494 ns, 1 fF |
| sg13g2_nor2b_2 | A->Y | default | rise_transition | -10.45% 17.89 ps at 0.4851 ns, 23.9 fF | +2.79% 0.89 ps at 0.030494 ns, 5.5355 fF |
| sg13g2_nor2b_2 | A->Y | default | cell_fall | -17.28% 40.18 ps at 1.8852 ns, 23.9 fF | -2.45% 0.53 ps at 0.030494 ns, 3.4228 fF |
| sg13g2_nor2b_2 | A->Y | default | fall_transition | -11.50% 13.75 ps at 0.4851 ns, 23.9 fF | +2.77% 0.63 ps at 0.030494 ns, 14.478 fF |
| sg13g2_nor2b_2 | B_N->Y | default | cell_rise | -3.99% 12.99 ps at 1.8852 ns, 23.9 fF | -1.67% 4.41 ps at 1.8852 ns, 3.9205 fF |
| sg13g2_nor2b_2 | B_N->Y | default | rise_transition | +4.56% 4.55 ps at 0.9519 ns, 23.9 fF | +1.27% 1.71 ps at 1.8852 ns, 32.347 fF |
| sg13g2_nor2b_2 | B_N->Y | default | cell_fall | -4.49% 12.41 ps at 1.8852 ns, 23.9 fF | -1.99% 5.74 ps at 1.8852 ns, 32.347 fF |
| sg13g2_nor2b_2 | B_N->Y | default | fall_transition | -5.85% 5.65 ps at 2.5074 ns, 23.9 fF | -2.02% 1.24 ps at 1.8852 ns, 3.9205 fF |
| sg13g2_nor3_2 | A->Y | default | cell_rise | -9.62% 32.36 ps at 1.8852 ns, 23.9 fF | -0.94% 0.86 ps at 0.1353 ns, 4.7283 fF |
| sg13g2_nor3_2 | A->Y | default | rise_transition | +5.14% 1.71 ps at 0.0576 ns, 1 fF | -0.91% 0.45 ps at 0.1353 ns, 2.6155 fF |
| sg13g2_nor3_2 | A->Y | default | cell_fall | -9.43% 15.05 ps at 0.4851 ns, 23.9 fF | -1.60% 0.93 ps at 0.1353 ns, 4.7283 fF |
| sg13g2_nor3_2 | A->Y | default | fall_transition | -8.35% 16.36 ps at 0.9519 ns, 23.9 fF | +1.62% 1.53 ps at 0.1353 ns, 62.4 fF |
| sg13g2_nor3_2 | B->Y | default | cell_rise | -9.27% 37.22 ps at 1.8852 ns, 23.9 fF | -1.21% 2.22 ps at 0.55012 ns, 12.367 fF |
| sg13g2_nor3_2 | B->Y | default | rise_transition | +7.45% 2.56 ps at 0.0576 ns, 1 fF | +1.35% 0.50 ps at 0.053189 ns, 1.8078 fF |
| sg13g2_nor3_2 | B->Y | default | cell_fall | -12.55% 31.00 ps at 1.8852 ns, 23.9 fF | -1.64% 0.88 ps at 0.080295 ns, 12.367 fF |
| sg13g2_nor3_2 | B->Y | default | fall_transition | -9.33% 17.93 ps at 0.9519 ns, 23.9 fF | +2.50% 0.61 ps at 0.030494 ns, 12.367 fF |
| sg13g2_nor3_2 | C->Y | default | cell_rise | -10.08% 24.43 ps at 0.4851 ns, 23.9 fF | -1.43% 2.13 ps at 0.2517 ns, 14.478 fF |
| sg13g2_nor3_2 | C->Y | default | rise_transition | -7.99% 22.36 ps at 0.9519 ns, 23.9 fF | -1.65% 0.93 ps at 0.11312 ns, 2.6155 fF |
| sg13g2_nor3_2 | C->Y | default | cell_fall | -18.69% 40.34 ps at 1.8852 ns, 23.9 fF | -2.13% 3.52 ps at 0.2517 ns, 62.4 fF |
| sg13g2_nor3_2 | C->Y | default | fall_transition | -10.24% 19.34 ps at 0.9519 ns, 23.9 fF | +2.06% 3.10 ps at 0.2517 ns, 103.8 fF |
| sg13g2_nor4_1 | A->Y | default | cell_rise | -5.45% 23.89 ps at 2.5074 ns, 12.2 fF | -0.87% 1.87 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_nor4_1 | A->Y | default | rise_transition | -1.64% 4.02 ps at 1.8852 ns, 1 fF | +0.80% 0.87 ps at 0.1353 ns, 3.5184 fF |
| sg13g2_nor4_1 | A->Y | default | cell_fall | -7.06% 12.37 ps at 0.4851 ns, 12.2 fF | -2.05% 2.33 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_nor4_1 | A->Y | default | fall_transition | +5.78% 2.86 ps at 0.0576 ns, 12.2 fF | +1.88% 3.03 ps at 0.2517 ns, 51.9 fF |
| sg13g2_nor4_1 | B->Y | default | cell_rise | -5.88% 26.89 ps at 1.8852 ns, 12.2 fF | -0.95% 2.02 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_nor4_1 | B->Y | default | rise_transition | -1.94% 7.91 ps at 1.8852 ns, 12.2 fF | -1.00% 1.01 ps at 0.2517 ns, 1.5997 fF |
| sg13g2_nor4_1 | B->Y | default | cell_fall | -8.40% 23.58 ps at 1.8852 ns, 12.2 fF | -2.11% 2.32 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_nor4_1 | B->Y | default | fall_transition | +6.35% 2.99 ps at 0.0576 ns, 12.2 fF | +1.57% 1.16 ps at 0.1353 ns, 19.589 fF |
| sg13g2_nor4_1 | C->Y | default | cell_rise | -6.05% 30.76 ps at 1.8852 ns, 12.2 fF | -1.10% 1.22 ps at 0.1353 ns, 1 fF |
| sg13g2_nor4_1 | C->Y | default | rise_transition | -3.34% 14.36 ps at 1.8852 ns, 12.2 fF | -1.03% 0.98 ps at 0.2067 ns, 1 fF |
| sg13g2_nor4_1 | C->Y | default | cell_fall | -10.67% 27.22 ps at 1.8852 ns, 12.2 fF | -1.90% 1.50 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_nor4_1 | C->Y | default | fall_transition | +7.02% 3.08 ps at 0.0576 ns, 12.2 fF | +1.62% 1.53 ps at 0.1353 ns, 31.2 fF |
| sg13g2_nor4_1 | D->Y | default | cell_rise | -6.54% 19.53 ps at 0.4851 ns, 12.2 fF | -1.07% 1.10 ps at 0.1353 ns, 2.1994 fF |
| sg13g2_nor4_1 | D->Y | default | rise_transition | -5.53% 18.98 ps at 0.9519 ns, 12.2 fF | -1.44% 1.53 ps at 0.2067 ns, 1.5997 fF |
| sg13g2_nor4_1 | D->Y | default | cell_fall | -15.04% 33.73 ps at 1.8852 ns, 12.2 fF | -1.53% 0.77 ps at 0.1353 ns, 1.5997 fF |
| sg13g2_nor4_1 | D->Y | default | fall_transition | +7.66% 3.10 ps at 0.0576 ns, 12.2 fF | +1.73% 1.58 ps at 0.1353 ns, 31.2 fF |
| sg13g2_nor4_2 | A->Y | default | cell_rise | -7.24% 27.10 ps at 1.8852 ns, 23.9 fF | -1.03% 1.15 ps at 0.1353 ns, 1.8078 fF |
| sg13g2_nor4_2 | A->Y | default | rise_transition | -1.42% 3.17 ps at 1.8852 ns, 1 fF | +0.70% 0.41 ps at 0.1353 ns, 1 fF |
| sg13g2_nor4_2 | A->Y | default | cell_fall | -8.57% 14.32 ps at 0.4851 ns, 23.9 fF | -1.56% 0.97 ps at 0.1353 ns, 4.7283 fF |
| sg13g2_nor4_2 | A->Y | default | fall_transition | -6.95% 14.27 ps at 0.9519 ns, 23.9 fF | +1.66% 1.21 ps at 0.1353 ns, 37.869 fF |
| sg13g2_nor4_2 | B->Y | default | cell_rise | -7.55% 32.87 ps at 1.8852 ns, 23.9 fF | -1.08% 1.21 ps at 0.1353 ns, 2.6155 fF |
| sg13g2_nor4_2 | B->Y | default | rise_transition | -2.41% 9.41 ps at 1.8852 ns, 23.9 fF | +0.82% 0.45 ps at 0.080295 ns, 1 fF |
| sg13g2_nor4_2 | B->Y | default | cell_fall | -10.30% 27.21 ps at 1.8852 ns, 23.9 fF | -1.59% 0.96 ps at 0.1353 ns, 4.7283 fF |
| sg13g2_nor4_2 | B->Y | default | fall_transition | -7.75% 24.64 ps at 1.8852 ns, 23.9 fF | +1.64% 1.16 ps at 0.1353 ns, 37.869 fF |
| sg13g2_nor4_2 | C->Y | default | cell_rise | -7.58% 36.89 ps at 1.8852 ns, 23.9 fF | -0.53% 7.77 ps at 2.3099 ns, 172.8 fF |
| sg13g2_nor4_2 | C->Y | default | rise_transition | +4.13% 2.24 ps at 0.0576 ns, 1 fF | +0.91% 0.72 ps at 0.080295 ns, 4.7283 fF |
| sg13g2_nor4_2 | C->Y | default | cell_fall | -13.29% 31.83 ps at 1.8852 ns, 23.9 fF | -1.14% 4.51 ps at 0.55012 ns, 172.8 fF |
| sg13g2_nor4_2 | C->Y | default | fall_transition | -8.64% 27.06 ps at 1.8852 ns, 23.9 fF | +3.33% 0.56 ps at 0.030494 ns, 4.7283 fF |
| sg13g2_nor4_2 | D->Y | default | cell_rise | -8.26% 23.47 ps at 0.4851 ns, 23.9 fF | -1.33% 3.02 ps at 0.4851 ns, 14.478 fF |
| sg13g2_nor4_2 | D->Y | default | rise_transition | -6.75% 22.06 ps at 0.9519 ns, 23.9 fF | -2.00% 2.57 ps at 0.2517 ns, 7.7705 fF |
| sg13g2_nor4_2 | D->Y | default | cell_fall | -19.22% 40.31 ps at 1.8852 ns, 23.9 fF | -2.47% 1.37 ps at 0.4851 ns, 1.8078 fF |
| sg13g2_nor4_2 | D->Y | default | fall_transition | -9.44% 18.25 ps at 0.9519 ns, 23.9 fF | +2.05% 3.10 ps at 0.2517 ns, 103.8 fF |

### Cost

Points are arc-state points (both output edges, a coarse and a measured transient each). CPU seconds are GNU time's user plus system seconds of each ngspice deck, as the deck's cache entry recorded them when it ran (so a study read back from the cache states the cost of the runs behind it), summed; the study's decks and the final sweep's are counted apart. The check round alone runs (n1 - 1) n2 + n1 (n2 - 1) + (n1 - 1)(n2 - 1) midpoints on an n1 x n2 grid: 120 on 7 x 7, 2.45 times its 49 points.

| cell | arc-states | final grid points | study points | study / grid | study decks | study CPU s | CPU s a point | sweep CPU s |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| sg13g2_dlygate4sd1_1 | 1 | 56 | 208 | 3.71 | 6 | 51.9 | 0.250 | 12.8 |
| sg13g2_dlygate4sd2_1 | 1 | 56 | 208 | 3.71 | 6 | 57.4 | 0.276 | 12.3 |
| sg13g2_dlygate4sd3_1 | 1 | 56 | 208 | 3.71 | 9 | 60.0 | 0.289 | 13.6 |
| sg13g2_nand2b_1 | 2 | 215 | 962 | 4.47 | 26 | 172.8 | 0.180 | 34.8 |
| sg13g2_nand2b_2 | 2 | 303 | 1430 | 4.72 | 38 | 231.8 | 0.162 | 44.0 |
| sg13g2_nand3_1 | 3 | 507 | 2448 | 4.83 | 62 | 399.4 | 0.163 | 85.3 |
| sg13g2_nand3b_1 | 3 | 397 | 1860 | 4.69 | 50 | 465.5 | 0.250 | 87.6 |
| sg13g2_nand4_1 | 4 | 650 | 3109 | 4.78 | 80 | 737.4 | 0.237 | 147.9 |
| sg13g2_nor2_2 | 2 | 328 | 1580 | 4.82 | 41 | 150.4 | 0.095 | 29.1 |
| sg13g2_nor2b_1 | 2 | 254 | 1172 | 4.61 | 31 | 193.4 | 0.165 | 40.8 |
| sg13g2_nor2b_2 | 2 | 287 | 1334 | 4.65 | 35 | 217.2 | 0.163 | 44.5 |
| sg13g2_nor3_2 | 3 | 549 | 2670 | 4.86 | 69 | 485.0 | 0.182 | 93.4 |
| sg13g2_nor4_1 | 4 | 637 | 3052 | 4.79 | 79 | 810.9 | 0.266 | 172.2 |
| sg13g2_nor4_2 | 4 | 796 | 3925 | 4.93 | 102 | 980.2 | 0.250 | 197.9 |
| all | | 5091 | 24166 | 4.75 | | 5013.4 | 0.207 | 1016.3 |

This run ran 648 of the 649 decks (study and final sweep) and read the other 1 from the cache, where an earlier run of the same deck text left them with their CPU seconds.

### Second simulation

Every grid point was run twice: in the loop (its own deck and window) and in the final sweep (a chain deck). The two must agree within 0.25% at every grid point (an arc past it fails its check). Greatest differences:
- 0.000%, 0.000 ps: rise_delay of sg13g2_dlygate4sd1_1 A X state - at slew 0.0186 ns, load 1 fF
- 0.000%, 0.000 ps: rise_delay of sg13g2_dlygate4sd1_1 A X state - at slew 0.0186 ns, load 1 fF

### Left out

None: every arc's check round passed.
## Run: midpoints 2026-12-24 15:17 UTC

Cells: sg13g2_buf_16

Command: `alvos midpoints -corner typ_1p35V_25C -cells {sg13g2_buf_16} -jobs 2 -rounds 6 -ratio 1.2 -from sg13g2_buf_8`, run in 1 min 51 s wall on this machine (decks found in the cache are not run again) with ngspice-45. Its lines in grids/typ_1p35V_25C.tsv name this run.

Limits: at most 6 insertion rounds; an interval whose ends lie within a ratio of 1.2 is not split.

Start: each arc starts from the final grid of sg13g2_buf_8's arc of the same pins in grids/typ_1p35V_25C.tsv, not from the kit's grid. Each of its index values keeps its place between the two kit values around it, on a log scale, carried onto the studied cell's kit grid (its loads scale by the ratio of the two kit load grids interval by interval). The loop and the check round are unchanged from there.

### Arcs

| cell | arc | index_1 (ns) count, added | index_2 (pF) count, added | rounds | check |
|---|---|---|---|---:|---|
| sg13g2_buf_16 | A->X | 8: 0.042388 | 10: 0.0193494, 0.0851142, 0.178513 | 0 | pass |

### Tables

Worst midpoint error of each table on the start grid (first round) and in the check round; the worst is the point furthest past the bar (the smaller of its two ratios to 5% and 2 ps). Errors are table minus ngspice.

| cell | arc | group | table | start grid | check round |
|---|---|---|---|---|---|
| sg13g2_buf_16 | A->X | default | cell_rise | -2.05% 2.89 ps at 0.4851 ns, 52.232 fF | -2.05% 2.89 ps at 0.4851 ns, 52.232 fF |
| sg13g2_buf_16 | A->X | default | rise_transition | -1.81% 0.87 ps at 0.9519 ns, 52.232 fF | -1.81% 0.87 ps at 0.9519 ns, 52.232 fF |
| sg13g2_buf_16 | A->X | default | cell_fall | -1.92% 2.83 ps at 0.4851 ns, 52.232 fF | -1.92% 2.83 ps at 0.4851 ns, 52.232 fF |
| sg13g2_buf_16 | A->X | default | fall_transition | -1.65% 0.77 ps at 0.9519 ns, 52.232 fF | -1.65% 0.77 ps at 0.9519 ns, 52.232 fF |

### Cost

Points are arc-state points (both output edges, a coarse and a measured transient each). CPU seconds are GNU time's user plus system seconds of each ngspice deck, as the deck's cache entry recorded them when it ran (so a study read back from the cache states the cost of the runs behind it), summed; the study's decks and the final sweep's are counted apart. The check round alone runs (n1 - 1) n2 + n1 (n2 - 1) + (n1 - 1)(n2 - 1) midpoints on an n1 x n2 grid: 120 on 7 x 7, 2.45 times its 49 points.

| cell | arc-states | final grid points | study points | study / grid | study decks | study CPU s | CPU s a point | sweep CPU s |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| sg13g2_buf_16 | 1 | 80 | 285 | 3.56 | 7 | 32.0 | 0.112 | 9.3 |
| all | | 80 | 285 | 3.56 | | 32.0 | 0.112 | 9.3 |

This run ran 7 of the 8 decks (study and final sweep) and read the other 1 from the cache, where an earlier run of the same deck text left them with their CPU seconds.

### Second simulation

Every grid point was run twice: in the loop (its own deck and window) and in the final sweep (a chain deck). The two must agree within 0.25% at every grid point (an arc past it fails its check). Greatest differences:
- 0.000%, 0.000 ps: rise_delay of sg13g2_buf_16 A X state - at slew 0.0186 ns, load 1 fF
- 0.000%, 0.000 ps: rise_delay of sg13g2_buf_16 A X state - at slew 0.0186 ns, load 1 fF

### Left out

None: every arc's check round passed.
## Run: midpoints 2026-12-24 15:14 UTC

Cells: sg13g2_buf_2 sg13g2_buf_4

Command: `alvos midpoints -corner typ_1p35V_25C -cells {sg13g2_buf_2 sg13g2_buf_4} -jobs 2 -rounds 6 -ratio 1.2 -from sg13g2_buf_1`, run in 3 min 46 s wall on this machine (decks found in the cache are not run again) with ngspice-45. Its lines in grids/typ_1p35V_25C.tsv name this run.

Limits: at most 6 insertion rounds; an interval whose ends lie within a ratio of 1.2 is not split.

Start: each arc starts from the final grid of sg13g2_buf_1's arc of the same pins in grids/typ_1p35V_25C.tsv, not from the kit's grid. Each of its index values keeps its place between the two kit values around it, on a log scale, carried onto the studied cell's kit grid (its loads scale by the ratio of the two kit load grids interval by interval). The loop and the check round are unchanged from there.

### Arcs

| cell | arc | index_1 (ns) count, added | index_2 (pF) count, added | rounds | check |
|---|---|---|---|---:|---|
| sg13g2_buf_2 | A->X | 8: 0.042388 | 9: 0.00684105, 0.0178931 | 0 | pass |
| sg13g2_buf_4 | A->X | 9: 0.042388, 1.7796 | 10: 0.00967471, 0.0300924, 0.0530721 | 1 | pass |

### Tables

Worst midpoint error of each table on the start grid (first round) and in the check round; the worst is the point furthest past the bar (the smaller of its two ratios to 5% and 2 ps). Errors are table minus ngspice.

| cell | arc | group | table | start grid | check round |
|---|---|---|---|---|---|
| sg13g2_buf_2 | A->X | default | cell_rise | -2.11% 6.36 ps at 1.8852 ns, 32.347 fF | -2.11% 6.36 ps at 1.8852 ns, 32.347 fF |
| sg13g2_buf_2 | A->X | default | rise_transition | +1.84% 1.26 ps at 0.4851 ns, 32.347 fF | +1.84% 1.26 ps at 0.4851 ns, 32.347 fF |
| sg13g2_buf_2 | A->X | default | cell_fall | -2.16% 6.09 ps at 1.8852 ns, 32.347 fF | -2.16% 6.09 ps at 1.8852 ns, 32.347 fF |
| sg13g2_buf_2 | A->X | default | fall_transition | -1.49% 0.79 ps at 0.9519 ns, 12.367 fF | -1.49% 0.79 ps at 0.9519 ns, 12.367 fF |
| sg13g2_buf_4 | A->X | default | cell_rise | -1.98% 7.66 ps at 1.8852 ns, 61.846 fF | -1.71% 3.19 ps at 0.4851 ns, 19.884 fF |
| sg13g2_buf_4 | A->X | default | rise_transition | +1.97% 1.30 ps at 0.3294 ns, 61.846 fF | -1.70% 0.99 ps at 0.9519 ns, 19.884 fF |
| sg13g2_buf_4 | A->X | default | cell_fall | -2.87% 7.37 ps at 1.8852 ns, 61.846 fF | -2.16% 4.03 ps at 0.9519 ns, 19.884 fF |
| sg13g2_buf_4 | A->X | default | fall_transition | -1.67% 0.89 ps at 0.9519 ns, 19.884 fF | -1.67% 0.89 ps at 0.9519 ns, 19.884 fF |

### Cost

Points are arc-state points (both output edges, a coarse and a measured transient each). CPU seconds are GNU time's user plus system seconds of each ngspice deck, as the deck's cache entry recorded them when it ran (so a study read back from the cache states the cost of the runs behind it), summed; the study's decks and the final sweep's are counted apart. The check round alone runs (n1 - 1) n2 + n1 (n2 - 1) + (n1 - 1)(n2 - 1) midpoints on an n1 x n2 grid: 120 on 7 x 7, 2.45 times its 49 points.

| cell | arc-states | final grid points | study points | study / grid | study decks | study CPU s | CPU s a point | sweep CPU s |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| sg13g2_buf_2 | 1 | 72 | 255 | 3.54 | 6 | 29.6 | 0.116 | 8.6 |
| sg13g2_buf_4 | 1 | 90 | 354 | 3.93 | 10 | 38.9 | 0.110 | 10.1 |
| all | | 162 | 609 | 3.76 | | 68.6 | 0.113 | 18.7 |

This run ran 17 of the 18 decks (study and final sweep) and read the other 1 from the cache, where an earlier run of the same deck text left them with their CPU seconds.

### Second simulation

Every grid point was run twice: in the loop (its own deck and window) and in the final sweep (a chain deck). The two must agree within 0.25% at every grid point (an arc past it fails its check). Greatest differences:
- 0.000%, 0.000 ps: rise_delay of sg13g2_buf_2 A X state - at slew 0.0186 ns, load 1 fF
- 0.000%, 0.000 ps: rise_delay of sg13g2_buf_2 A X state - at slew 0.0186 ns, load 1 fF

### Left out

None: every arc's check round passed.
## Run: midpoints 2026-12-24 15:02 UTC

Cells: sg13g2_inv_2 sg13g2_inv_4 sg13g2_inv_8 sg13g2_inv_16

Command: `alvos midpoints -corner typ_1p35V_25C -cells {sg13g2_inv_2 sg13g2_inv_4 sg13g2_inv_8 sg13g2_inv_16} -jobs 2 -rounds 6 -ratio 1.2 -from sg13g2_inv_1`, run in 11 min 38 s wall on this machine (decks found in the cache are not run again) with ngspice-45. Its lines in grids/typ_1p35V_25C.tsv name this run.

Limits: at most 6 insertion rounds; an interval whose ends lie within a ratio of 1.2 is not split.

Start: each arc starts from the final grid of sg13g2_inv_1's arc of the same pins in grids/typ_1p35V_25C.tsv, not from the kit's grid. Each of its index values keeps its place between the two kit values around it, on a log scale, carried onto the studied cell's kit grid (its loads scale by the ratio of the two kit load grids interval by interval). The loop and the check round are unchanged from there.

### Arcs

| cell | arc | index_1 (ns) count, added | index_2 (pF) count, added | rounds | check |
|---|---|---|---|---:|---|
| sg13g2_inv_2 | A->Y | 14: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796 | 14: 0.00261554, 0.00423002, 0.00684105, 0.0110638, 0.0178931, 0.0289378, 0.278855 | 0 | pass |
| sg13g2_inv_4 | A->Y | 14: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796 | 14: 0.00311042, 0.00548565, 0.00967471, 0.0170627, 0.0300924, 0.0530721, 0.55771 | 0 | pass |
| sg13g2_inv_8 | A->Y | 14: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796 | 14: 0.00369893, 0.00711402, 0.0136821, 0.0263143, 0.0506092, 0.0973346, 1.11542 | 0 | pass |
| sg13g2_inv_16 | A->Y | 14: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796 | 14: 0.0043988, 0.00922574, 0.0193494, 0.0405821, 0.0851141, 0.178512, 2.23084 | 0 | pass |

### Tables

Worst midpoint error of each table on the start grid (first round) and in the check round; the worst is the point furthest past the bar (the smaller of its two ratios to 5% and 2 ps). Errors are table minus ngspice.

| cell | arc | group | table | start grid | check round |
|---|---|---|---|---|---|
| sg13g2_inv_2 | A->Y | default | cell_rise | -2.38% 0.58 ps at 0.030494 ns, 5.5355 fF | -2.38% 0.58 ps at 0.030494 ns, 5.5355 fF |
| sg13g2_inv_2 | A->Y | default | rise_transition | +2.40% 0.69 ps at 0.030494 ns, 14.478 fF | +2.40% 0.69 ps at 0.030494 ns, 14.478 fF |
| sg13g2_inv_2 | A->Y | default | cell_fall | -2.38% 0.54 ps at 0.030494 ns, 5.5355 fF | -2.38% 0.54 ps at 0.030494 ns, 5.5355 fF |
| sg13g2_inv_2 | A->Y | default | fall_transition | +2.95% 0.63 ps at 0.030494 ns, 14.478 fF | +2.95% 0.63 ps at 0.030494 ns, 14.478 fF |
| sg13g2_inv_4 | A->Y | default | cell_rise | -2.66% 0.57 ps at 0.030494 ns, 7.5802 fF | -2.66% 0.57 ps at 0.030494 ns, 7.5802 fF |
| sg13g2_inv_4 | A->Y | default | rise_transition | +2.77% 0.68 ps at 0.030494 ns, 23.578 fF | +2.77% 0.68 ps at 0.030494 ns, 23.578 fF |
| sg13g2_inv_4 | A->Y | default | cell_fall | -1.38% 0.78 ps at 0.080295 ns, 41.582 fF | -1.38% 0.78 ps at 0.080295 ns, 41.582 fF |
| sg13g2_inv_4 | A->Y | default | fall_transition | +3.41% 0.63 ps at 0.030494 ns, 23.578 fF | +3.41% 0.63 ps at 0.030494 ns, 23.578 fF |
| sg13g2_inv_8 | A->Y | default | cell_rise | -1.67% 2.70 ps at 0.39442 ns, 142.27 fF | -1.67% 2.70 ps at 0.39442 ns, 142.27 fF |
| sg13g2_inv_8 | A->Y | default | rise_transition | +2.02% 0.71 ps at 0.030494 ns, 73.972 fF | +2.02% 0.71 ps at 0.030494 ns, 73.972 fF |
| sg13g2_inv_8 | A->Y | default | cell_fall | -1.67% 5.23 ps at 2.1435 ns, 142.27 fF | -1.67% 5.23 ps at 2.1435 ns, 142.27 fF |
| sg13g2_inv_8 | A->Y | default | fall_transition | +2.67% 0.69 ps at 0.030494 ns, 73.972 fF | +2.67% 0.69 ps at 0.030494 ns, 73.972 fF |
| sg13g2_inv_16 | A->Y | default | cell_rise | -2.01% 3.19 ps at 0.39442 ns, 276.46 fF | -2.01% 3.19 ps at 0.39442 ns, 276.46 fF |
| sg13g2_inv_16 | A->Y | default | rise_transition | +2.45% 0.78 ps at 0.030494 ns, 131.81 fF | +2.45% 0.78 ps at 0.030494 ns, 131.81 fF |
| sg13g2_inv_16 | A->Y | default | cell_fall | -2.01% 6.17 ps at 2.1435 ns, 276.46 fF | -2.01% 6.17 ps at 2.1435 ns, 276.46 fF |
| sg13g2_inv_16 | A->Y | default | fall_transition | +2.03% 1.01 ps at 0.080295 ns, 276.46 fF | +2.03% 1.01 ps at 0.080295 ns, 276.46 fF |

### Cost

Points are arc-state points (both output edges, a coarse and a measured transient each). CPU seconds are GNU time's user plus system seconds of each ngspice deck, as the deck's cache entry recorded them when it ran (so a study read back from the cache states the cost of the runs behind it), summed; the study's decks and the final sweep's are counted apart. The check round alone runs (n1 - 1) n2 + n1 (n2 - 1) + (n1 - 1)(n2 - 1) midpoints on an n1 x n2 grid: 120 on 7 x 7, 2.45 times its 49 points.

| cell | arc-states | final grid points | study points | study / grid | study decks | study CPU s | CPU s a point | sweep CPU s |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| sg13g2_inv_2 | 1 | 196 | 729 | 3.72 | 15 | 45.8 | 0.063 | 13.2 |
| sg13g2_inv_4 | 1 | 196 | 729 | 3.72 | 15 | 46.6 | 0.064 | 13.8 |
| sg13g2_inv_8 | 1 | 196 | 729 | 3.72 | 15 | 46.1 | 0.063 | 13.7 |
| sg13g2_inv_16 | 1 | 196 | 729 | 3.72 | 15 | 46.8 | 0.064 | 13.2 |
| all | | 784 | 2916 | 3.72 | | 185.3 | 0.064 | 53.8 |

This run ran 60 of the 64 decks (study and final sweep) and read the other 4 from the cache, where an earlier run of the same deck text left them with their CPU seconds.

### Second simulation

Every grid point was run twice: in the loop (its own deck and window) and in the final sweep (a chain deck). The two must agree within 0.25% at every grid point (an arc past it fails its check). Greatest differences:
- 0.000%, 0.000 ps: rise_delay of sg13g2_inv_2 A Y state - at slew 0.0186 ns, load 1 fF
- 0.000%, 0.000 ps: rise_delay of sg13g2_inv_2 A Y state - at slew 0.0186 ns, load 1 fF

### Left out

None: every arc's check round passed.
## Run: midpoints 2026-12-23 07:27 UTC

Cells: sg13g2_nor2_1 sg13g2_a21oi_1 sg13g2_nor3_1 sg13g2_mux2_1 sg13g2_buf_8

Command: `alvos midpoints -corner typ_1p35V_25C -cells {sg13g2_nor2_1 sg13g2_a21oi_1 sg13g2_nor3_1 sg13g2_mux2_1 sg13g2_buf_8} -jobs 3 -rounds 6 -ratio 1.2`, run in 19 min 53 s wall on this machine (decks found in the cache are not run again) with ngspice-45. Its lines in grids/typ_1p35V_25C.tsv name this run.

Limits: at most 6 insertion rounds; an interval whose ends lie within a ratio of 1.2 is not split.

### Arcs

| cell | arc | index_1 (ns) count, added | index_2 (pF) count, added | rounds | check |
|---|---|---|---|---:|---|
| sg13g2_nor2_1 | A->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 11: 0.0021994, 0.00483736, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_nor2_1 | B->Y | 14: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796 | 13: 0.0021994, 0.00326179, 0.00483736, 0.00717398, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_a21oi_1 | A1->Y | 12: 0.042388, 0.06399, 0.45943, 0.89963, 1.7796 | 11: 0.0021994, 0.00483736, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_a21oi_1 | A2->Y | 9: 0.042388, 1.7796 | 10: 0.00483736, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_a21oi_1 | B1->Y | 14: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796 | 14: 0.00148304, 0.0021994, 0.00326179, 0.00483736, 0.00717398, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_nor3_1 | A->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 11: 0.0021994, 0.00483736, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_nor3_1 | B->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 15: 0.0021994, 0.00483736, 0.0106393, 0.0157784, 0.0302093, 0.0502713, 0.0836564, 0.139427 | 3 | pass |
| sg13g2_nor3_1 | C->Y | 15: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796, 2.1124 | 13: 0.0021994, 0.00326179, 0.00483736, 0.00717398, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_mux2_1 | A0->X | 7:  | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_mux2_1 | A1->X | 7:  | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_mux2_1 | S->X | 8: 1.7796 | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_buf_8 | A->X | 8: 0.042388 | 10: 0.0136821, 0.0506092, 0.0973347 | 3 | pass |

### Tables

Worst midpoint error of each table on the kit's grid (first round) and in the check round; the worst is the point furthest past the bar (the smaller of its two ratios to 5% and 2 ps). Errors are table minus ngspice.

| cell | arc | group | table | kit grid | check round |
|---|---|---|---|---|---|
| sg13g2_nor2_1 | A->Y | default | cell_rise | -9.91% 31.06 ps at 1.8852 ns, 12.2 fF | -1.35% 3.62 ps at 2.1435 ns, 7.7383 fF |
| sg13g2_nor2_1 | A->Y | default | rise_transition | -5.30% 16.26 ps at 1.8852 ns, 12.2 fF | +0.97% 0.75 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_nor2_1 | A->Y | default | cell_fall | -9.44% 25.49 ps at 1.8852 ns, 12.2 fF | -2.01% 1.49 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_nor2_1 | A->Y | default | fall_transition | -8.36% 10.40 ps at 0.4851 ns, 12.2 fF | +1.67% 1.55 ps at 0.1353 ns, 31.2 fF |
| sg13g2_nor2_1 | B->Y | default | cell_rise | -9.97% 20.33 ps at 0.4851 ns, 12.2 fF | -1.18% 16.75 ps at 2.1435 ns, 144 fF |
| sg13g2_nor2_1 | B->Y | default | rise_transition | -8.57% 15.12 ps at 0.4851 ns, 12.2 fF | +3.34% 0.95 ps at 0.030494 ns, 1.5997 fF |
| sg13g2_nor2_1 | B->Y | default | cell_fall | -14.37% 33.78 ps at 1.8852 ns, 12.2 fF | -2.44% 0.57 ps at 0.030494 ns, 1.5997 fF |
| sg13g2_nor2_1 | B->Y | default | fall_transition | -9.18% 11.11 ps at 0.4851 ns, 12.2 fF | +3.00% 0.63 ps at 0.030494 ns, 6.0057 fF |
| sg13g2_a21oi_1 | A1->Y | default | cell_rise | -10.77% 32.91 ps at 1.8852 ns, 12.2 fF | -1.67% 2.13 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_a21oi_1 | A1->Y | default | rise_transition | +7.83% 2.07 ps at 0.0576 ns, 1 fF | +1.14% 0.87 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_a21oi_1 | A1->Y | default | cell_fall | -7.78% 15.19 ps at 0.4851 ns, 12.2 fF | -1.98% 2.48 ps at 0.2517 ns, 7.7383 fF |
| sg13g2_a21oi_1 | A1->Y | default | fall_transition | -7.64% 16.92 ps at 0.9519 ns, 12.2 fF | +1.65% 2.81 ps at 0.2517 ns, 31.2 fF |
| sg13g2_a21oi_1 | A2->Y | default | cell_rise | -7.95% 26.59 ps at 1.8852 ns, 12.2 fF | -1.86% 3.02 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_a21oi_1 | A2->Y | default | rise_transition | -5.54% 17.67 ps at 1.8852 ns, 12.2 fF | +2.06% 0.95 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_a21oi_1 | A2->Y | default | cell_fall | -7.78% 25.43 ps at 1.8852 ns, 12.2 fF | -2.08% 3.37 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_a21oi_1 | A2->Y | default | fall_transition | -6.58% 19.37 ps at 1.8852 ns, 12.2 fF | -2.04% 2.85 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_a21oi_1 | B1->Y | default | cell_rise | -7.97% 17.42 ps at 0.4851 ns, 12.2 fF | -1.16% 16.56 ps at 2.1435 ns, 144 fF |
| sg13g2_a21oi_1 | B1->Y | default | rise_transition | -7.65% 13.97 ps at 0.4851 ns, 12.2 fF | +1.93% 0.62 ps at 0.030494 ns, 1 fF |
| sg13g2_a21oi_1 | B1->Y | default | cell_fall | -12.79% 31.20 ps at 1.8852 ns, 12.2 fF | -2.37% 0.53 ps at 0.030494 ns, 1.2415 fF |
| sg13g2_a21oi_1 | B1->Y | default | fall_transition | +7.59% 3.23 ps at 0.0576 ns, 12.2 fF | +5.06% 0.71 ps at 0.030494 ns, 1 fF |
| sg13g2_a21oi_1 | B1->Y | A1=0,A2=0 | cell_rise | -10.95% 15.04 ps at 0.2517 ns, 12.2 fF | -1.25% 15.59 ps at 2.1435 ns, 144 fF |
| sg13g2_a21oi_1 | B1->Y | A1=0,A2=0 | rise_transition | -9.28% 14.50 ps at 0.4851 ns, 12.2 fF | +2.94% 0.78 ps at 0.030494 ns, 2.7306 fF |
| sg13g2_a21oi_1 | B1->Y | A1=0,A2=0 | cell_fall | -13.15% 32.07 ps at 1.8852 ns, 12.2 fF | -1.31% 12.84 ps at 2.1435 ns, 144 fF |
| sg13g2_a21oi_1 | B1->Y | A1=0,A2=0 | fall_transition | -9.28% 11.18 ps at 0.4851 ns, 12.2 fF | +3.00% 0.63 ps at 0.030494 ns, 6.0057 fF |
| sg13g2_a21oi_1 | B1->Y | A1=0,A2=1 | cell_rise | -9.98% 20.31 ps at 0.4851 ns, 12.2 fF | -1.18% 16.75 ps at 2.1435 ns, 144 fF |
| sg13g2_a21oi_1 | B1->Y | A1=0,A2=1 | rise_transition | -8.53% 15.06 ps at 0.4851 ns, 12.2 fF | +2.97% 0.90 ps at 0.030494 ns, 1.8412 fF |
| sg13g2_a21oi_1 | B1->Y | A1=0,A2=1 | cell_fall | -14.37% 33.78 ps at 1.8852 ns, 12.2 fF | -1.34% 9.95 ps at 2.1435 ns, 86.4 fF |
| sg13g2_a21oi_1 | B1->Y | A1=0,A2=1 | fall_transition | -9.19% 11.13 ps at 0.4851 ns, 12.2 fF | +2.99% 0.62 ps at 0.030494 ns, 6.0057 fF |
| sg13g2_a21oi_1 | B1->Y | A1=1,A2=0 | cell_rise | -7.97% 17.42 ps at 0.4851 ns, 12.2 fF | -1.16% 16.56 ps at 2.1435 ns, 144 fF |
| sg13g2_a21oi_1 | B1->Y | A1=1,A2=0 | rise_transition | -7.65% 13.97 ps at 0.4851 ns, 12.2 fF | +1.93% 0.62 ps at 0.030494 ns, 1 fF |
| sg13g2_a21oi_1 | B1->Y | A1=1,A2=0 | cell_fall | -12.48% 23.73 ps at 0.9519 ns, 12.2 fF | -2.37% 0.53 ps at 0.030494 ns, 1.2415 fF |
| sg13g2_a21oi_1 | B1->Y | A1=1,A2=0 | fall_transition | +7.59% 3.23 ps at 0.0576 ns, 12.2 fF | +5.06% 0.71 ps at 0.030494 ns, 1 fF |
| sg13g2_nor3_1 | A->Y | default | cell_rise | -7.37% 26.33 ps at 1.8852 ns, 12.2 fF | -1.03% 3.24 ps at 2.1435 ns, 7.7383 fF |
| sg13g2_nor3_1 | A->Y | default | rise_transition | -2.66% 9.08 ps at 1.8852 ns, 12.2 fF | +0.87% 0.56 ps at 0.1353 ns, 2.1994 fF |
| sg13g2_nor3_1 | A->Y | default | cell_fall | -7.99% 22.10 ps at 1.8852 ns, 12.2 fF | -1.86% 1.46 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_nor3_1 | A->Y | default | fall_transition | -6.63% 13.20 ps at 0.9519 ns, 12.2 fF | +1.59% 1.49 ps at 0.1353 ns, 31.2 fF |
| sg13g2_nor3_1 | B->Y | default | cell_rise | -7.24% 30.71 ps at 1.8852 ns, 12.2 fF | -1.13% 1.23 ps at 0.1353 ns, 3.5184 fF |
| sg13g2_nor3_1 | B->Y | default | rise_transition | +4.91% 2.31 ps at 0.0576 ns, 1 fF | +1.05% 0.84 ps at 0.1353 ns, 3.5184 fF |
| sg13g2_nor3_1 | B->Y | default | cell_fall | -10.50% 26.20 ps at 1.8852 ns, 12.2 fF | -1.97% 1.48 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_nor3_1 | B->Y | default | fall_transition | -7.37% 14.38 ps at 0.9519 ns, 12.2 fF | +1.49% 1.03 ps at 0.1353 ns, 19.589 fF |
| sg13g2_nor3_1 | C->Y | default | cell_rise | -8.05% 20.50 ps at 0.4851 ns, 12.2 fF | -0.99% 0.66 ps at 0.080295 ns, 1.5997 fF |
| sg13g2_nor3_1 | C->Y | default | rise_transition | -6.50% 18.91 ps at 0.9519 ns, 12.2 fF | -1.09% 1.14 ps at 0.2067 ns, 4.0496 fF |
| sg13g2_nor3_1 | C->Y | default | cell_fall | -15.33% 33.32 ps at 1.8852 ns, 12.2 fF | -1.38% 4.94 ps at 1.5213 ns, 31.2 fF |
| sg13g2_nor3_1 | C->Y | default | fall_transition | -8.02% 15.37 ps at 0.9519 ns, 12.2 fF | +2.76% 0.60 ps at 0.030494 ns, 6.0057 fF |
| sg13g2_mux2_1 | A0->X | default | cell_rise | -5.22% 15.59 ps at 1.8852 ns, 12.2 fF | -2.14% 5.47 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_mux2_1 | A0->X | default | rise_transition | -3.94% 3.91 ps at 1.8852 ns, 12.2 fF | -2.48% 1.06 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_mux2_1 | A0->X | default | cell_fall | -3.35% 9.63 ps at 0.9519 ns, 12.2 fF | -1.58% 5.28 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_mux2_1 | A0->X | default | fall_transition | -3.53% 3.39 ps at 1.8852 ns, 12.2 fF | -2.40% 1.09 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_mux2_1 | A1->X | default | cell_rise | -5.22% 15.59 ps at 1.8852 ns, 12.2 fF | -2.13% 5.47 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_mux2_1 | A1->X | default | rise_transition | -3.95% 3.92 ps at 1.8852 ns, 12.2 fF | -2.48% 1.06 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_mux2_1 | A1->X | default | cell_fall | -3.35% 9.63 ps at 0.9519 ns, 12.2 fF | -1.58% 5.28 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_mux2_1 | A1->X | default | fall_transition | -3.50% 3.36 ps at 1.8852 ns, 12.2 fF | -2.41% 1.09 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_mux2_1 | S->X | default | cell_rise | -3.11% 9.22 ps at 1.8852 ns, 12.2 fF | -1.85% 2.04 ps at 0.0576 ns, 2.9187 fF |
| sg13g2_mux2_1 | S->X | default | rise_transition | -5.24% 4.77 ps at 2.5074 ns, 12.2 fF | -2.40% 0.99 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_mux2_1 | S->X | default | cell_fall | -3.88% 5.99 ps at 0.0576 ns, 12.2 fF | -1.81% 2.35 ps at 0.0576 ns, 2.9187 fF |
| sg13g2_mux2_1 | S->X | default | fall_transition | -5.19% 3.95 ps at 1.8852 ns, 12.2 fF | -1.93% 0.78 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_mux2_1 | S->X | A0=0,A1=1 | cell_rise | -4.77% 14.17 ps at 1.8852 ns, 12.2 fF | -1.79% 3.64 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_mux2_1 | S->X | A0=0,A1=1 | rise_transition | -5.24% 4.77 ps at 2.5074 ns, 12.2 fF | -2.40% 0.99 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_mux2_1 | S->X | A0=0,A1=1 | cell_fall | -3.94% 13.42 ps at 1.8852 ns, 12.2 fF | -1.46% 3.41 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_mux2_1 | S->X | A0=0,A1=1 | fall_transition | -5.19% 3.95 ps at 1.8852 ns, 12.2 fF | -1.93% 0.78 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_mux2_1 | S->X | A0=1,A1=0 | cell_rise | -2.95% 3.99 ps at 0.0576 ns, 12.2 fF | -1.85% 2.04 ps at 0.0576 ns, 2.9187 fF |
| sg13g2_mux2_1 | S->X | A0=1,A1=0 | rise_transition | +2.23% 1.20 ps at 2.5074 ns, 12.2 fF | +0.50% 0.34 ps at 1.7796 ns, 17.02 fF |
| sg13g2_mux2_1 | S->X | A0=1,A1=0 | cell_fall | -3.88% 5.99 ps at 0.0576 ns, 12.2 fF | -1.81% 2.35 ps at 0.0576 ns, 2.9187 fF |
| sg13g2_mux2_1 | S->X | A0=1,A1=0 | fall_transition | -1.57% 0.72 ps at 0.3294 ns, 12.2 fF | -1.43% 0.39 ps at 2.1435 ns, 2.9187 fF |
| sg13g2_buf_8 | A->X | default | cell_rise | -5.88% 12.76 ps at 0.9519 ns, 94.1 fF | -2.06% 1.24 ps at 0.069494 ns, 7.3411 fF |
| sg13g2_buf_8 | A->X | default | rise_transition | +5.22% 2.52 ps at 0.174 ns, 94.1 fF | -1.91% 0.97 ps at 0.9519 ns, 32.146 fF |
| sg13g2_buf_8 | A->X | default | cell_fall | -5.59% 12.25 ps at 0.9519 ns, 94.1 fF | -1.90% 2.89 ps at 0.4851 ns, 32.146 fF |
| sg13g2_buf_8 | A->X | default | fall_transition | -4.32% 3.64 ps at 1.8852 ns, 94.1 fF | -1.70% 0.83 ps at 0.9519 ns, 32.146 fF |

### Cost

Points are arc-state points (both output edges, a coarse and a measured transient each). CPU seconds are GNU time's user plus system seconds of each ngspice deck, as the deck's cache entry recorded them when it ran (so a study read back from the cache states the cost of the runs behind it), summed; the study's decks and the final sweep's are counted apart. The check round alone runs (n1 - 1) n2 + n1 (n2 - 1) + (n1 - 1)(n2 - 1) midpoints on an n1 x n2 grid: 120 on 7 x 7, 2.45 times its 49 points.

| cell | arc-states | final grid points | study points | study / grid | study decks | study CPU s | CPU s a point | sweep CPU s |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| sg13g2_nor2_1 | 2 | 325 | 1550 | 4.77 | 41 | 282.5 | 0.182 | 62.0 |
| sg13g2_a21oi_1 | 5 | 810 | 3839 | 4.74 | 97 | 894.1 | 0.233 | 199.6 |
| sg13g2_nor3_1 | 3 | 533 | 2586 | 4.85 | 66 | 740.4 | 0.286 | 173.6 |
| sg13g2_mux2_1 | 6 | 396 | 1578 | 3.98 | 40 | 656.7 | 0.416 | 175.6 |
| sg13g2_buf_8 | 1 | 80 | 340 | 4.25 | 11 | 77.1 | 0.227 | 16.3 |
| all | | 2144 | 9893 | 4.61 | | 2650.9 | 0.268 | 627.0 |

This run ran 260 of the 260 decks (study and final sweep) and read the other 0 from the cache, where an earlier run of the same deck text left them with their CPU seconds.

### Second simulation

Every grid point was run twice: in the loop (its own deck and window) and in the final sweep (a chain deck). The two must agree within 0.25% at every grid point (an arc past it fails its check). Greatest differences:
- 0.000%, 0.000 ps: rise_delay of sg13g2_nor2_1 A Y state B=0 at slew 0.0186 ns, load 1 fF
- 0.000%, 0.000 ps: rise_delay of sg13g2_nor2_1 A Y state B=0 at slew 0.0186 ns, load 1 fF

### Left out

None: every arc's check round passed.
## Run: midpoints 2026-12-23 06:21 UTC

Cells: sg13g2_inv_1 sg13g2_buf_1 sg13g2_nand2_1 sg13g2_xnor2_1 sg13g2_nand2_2

Command: `alvos midpoints -corner typ_1p35V_25C -cells {sg13g2_inv_1 sg13g2_buf_1 sg13g2_nand2_1 sg13g2_xnor2_1 sg13g2_nand2_2} -jobs 3 -rounds 6 -ratio 1.2`, run in 12 min 22 s wall on this machine (decks found in the cache are not run again) with ngspice-45. Its lines in grids/typ_1p35V_25C.tsv name this run.

Limits: at most 6 insertion rounds; an interval whose ends lie within a ratio of 1.2 is not split.

### Arcs

| cell | arc | index_1 (ns) count, added | index_2 (pF) count, added | rounds | check |
|---|---|---|---|---:|---|
| sg13g2_inv_1 | A->Y | 14: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796 | 14: 0.0021994, 0.00326179, 0.00483736, 0.00717398, 0.0106393, 0.0157784, 0.139427 | 3 | pass |
| sg13g2_buf_1 | A->X | 8: 0.042388 | 9: 0.00483736, 0.0106393 | 2 | pass |
| sg13g2_nand2_1 | A->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 15: 0.0021994, 0.00326179, 0.00483736, 0.00717398, 0.0106393, 0.0157784, 0.0836564, 0.139427 | 3 | pass |
| sg13g2_nand2_1 | B->Y | 13: 0.042388, 0.06399, 0.23941, 0.45943, 0.89963, 1.7796 | 12: 0.0021994, 0.00483736, 0.0106393, 0.0157784, 0.139427 | 3 | pass |
| sg13g2_xnor2_1 | A->Y | 9: 0.042388, 1.7796 | 10: 0.00483736, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_xnor2_1 | B->Y | 13: 0.042388, 0.11191, 0.12965, 0.45943, 0.89963, 1.7796 | 13: 0.0021994, 0.00326179, 0.00483736, 0.00717398, 0.0106393, 0.0157784 | 4 | pass |
| sg13g2_nand2_2 | A->Y | 16: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.4992, 1.7796, 2.1124 | 15: 0.00261554, 0.00423002, 0.00684105, 0.0110638, 0.0178931, 0.0289378, 0.100542, 0.167313 | 3 | pass |
| sg13g2_nand2_2 | B->Y | 15: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796, 2.1124 | 12: 0.00261554, 0.00684105, 0.0178931, 0.0289378, 0.278855 | 3 | pass |

### Tables

Worst midpoint error of each table on the kit's grid (first round) and in the check round; the worst is the point furthest past the bar (the smaller of its two ratios to 5% and 2 ps). Errors are table minus ngspice.

| cell | arc | group | table | kit grid | check round |
|---|---|---|---|---|---|
| sg13g2_inv_1 | A->Y | default | cell_rise | -13.18% 32.74 ps at 1.8852 ns, 12.2 fF | -2.80% 0.63 ps at 0.030494 ns, 1.5997 fF |
| sg13g2_inv_1 | A->Y | default | rise_transition | -10.67% 14.16 ps at 0.4851 ns, 12.2 fF | +2.60% 0.68 ps at 0.030494 ns, 6.0057 fF |
| sg13g2_inv_1 | A->Y | default | cell_fall | -13.13% 32.48 ps at 1.8852 ns, 12.2 fF | -2.52% 0.53 ps at 0.030494 ns, 1.5997 fF |
| sg13g2_inv_1 | A->Y | default | fall_transition | -10.83% 8.53 ps at 0.2517 ns, 12.2 fF | +2.36% 0.61 ps at 0.030494 ns, 8.9066 fF |
| sg13g2_buf_1 | A->X | default | cell_rise | -5.09% 12.79 ps at 1.8852 ns, 12.2 fF | -1.96% 1.21 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_buf_1 | A->X | default | rise_transition | +5.51% 2.89 ps at 0.3294 ns, 12.2 fF | -1.94% 0.85 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_buf_1 | A->X | default | cell_fall | -5.09% 11.94 ps at 1.8852 ns, 12.2 fF | -2.11% 1.37 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_buf_1 | A->X | default | fall_transition | -3.68% 2.84 ps at 1.8852 ns, 12.2 fF | -1.77% 0.73 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_nand2_1 | A->Y | default | cell_rise | -13.18% 32.21 ps at 1.8852 ns, 12.2 fF | -1.56% 1.43 ps at 0.1353 ns, 13.209 fF |
| sg13g2_nand2_1 | A->Y | default | rise_transition | -9.10% 12.53 ps at 0.4851 ns, 12.2 fF | +2.39% 0.69 ps at 0.030494 ns, 6.0057 fF |
| sg13g2_nand2_1 | A->Y | default | cell_fall | -10.24% 13.82 ps at 0.2517 ns, 12.2 fF | -1.32% 1.20 ps at 0.1353 ns, 8.9066 fF |
| sg13g2_nand2_1 | A->Y | default | fall_transition | -8.74% 12.59 ps at 0.4851 ns, 12.2 fF | +3.12% 0.73 ps at 0.030494 ns, 2.7306 fF |
| sg13g2_nand2_1 | B->Y | default | cell_rise | -9.62% 26.21 ps at 1.8852 ns, 12.2 fF | -2.06% 1.64 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_nand2_1 | B->Y | default | rise_transition | -8.85% 12.44 ps at 0.4851 ns, 12.2 fF | +2.69% 0.66 ps at 0.030494 ns, 3.5184 fF |
| sg13g2_nand2_1 | B->Y | default | cell_fall | -10.14% 30.79 ps at 1.8852 ns, 12.2 fF | -1.46% 1.25 ps at 0.1353 ns, 7.7383 fF |
| sg13g2_nand2_1 | B->Y | default | fall_transition | -6.57% 18.40 ps at 1.8852 ns, 12.2 fF | +3.47% 0.55 ps at 0.030494 ns, 1 fF |
| sg13g2_xnor2_1 | A->Y | default | cell_rise | +4.94% 5.00 ps at 0.0186 ns, 12.2 fF | +2.28% 1.82 ps at 0.0186 ns, 7.7383 fF |
| sg13g2_xnor2_1 | A->Y | default | rise_transition | -5.62% 18.01 ps at 1.8852 ns, 12.2 fF | +1.87% 0.93 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_xnor2_1 | A->Y | default | cell_fall | +5.89% 16.24 ps at 1.263 ns, 12.2 fF | -1.87% 6.88 ps at 0.9519 ns, 31.2 fF |
| sg13g2_xnor2_1 | A->Y | default | fall_transition | -6.39% 18.79 ps at 1.8852 ns, 12.2 fF | -2.06% 2.87 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_xnor2_1 | A->Y | B=0 | cell_rise | -7.54% 25.58 ps at 1.8852 ns, 12.2 fF | -1.93% 3.23 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_xnor2_1 | A->Y | B=0 | rise_transition | -5.62% 18.01 ps at 1.8852 ns, 12.2 fF | +1.87% 0.93 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_xnor2_1 | A->Y | B=0 | cell_fall | -7.94% 25.79 ps at 1.8852 ns, 12.2 fF | -2.07% 2.60 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_xnor2_1 | A->Y | B=0 | fall_transition | -6.39% 18.79 ps at 1.8852 ns, 12.2 fF | -2.06% 2.87 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_xnor2_1 | A->Y | B=1 | cell_rise | -4.61% 12.70 ps at 1.8852 ns, 12.2 fF | -1.67% 3.09 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_xnor2_1 | A->Y | B=1 | rise_transition | -4.12% 4.09 ps at 2.5074 ns, 12.2 fF | -1.84% 0.85 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_xnor2_1 | A->Y | B=1 | cell_fall | -3.61% 11.21 ps at 1.8852 ns, 12.2 fF | -1.64% 3.46 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_xnor2_1 | A->Y | B=1 | fall_transition | +3.49% 2.59 ps at 0.6408 ns, 12.2 fF | -1.30% 0.61 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_xnor2_1 | B->Y | default | cell_rise | +6.12% 5.79 ps at 0.0186 ns, 12.2 fF | -1.43% 2.54 ps at 0.2517 ns, 13.209 fF |
| sg13g2_xnor2_1 | B->Y | default | rise_transition | -7.47% 19.17 ps at 0.9519 ns, 12.2 fF | +2.03% 1.18 ps at 0.069494 ns, 4.0496 fF |
| sg13g2_xnor2_1 | B->Y | default | cell_fall | +8.26% 26.42 ps at 2.5074 ns, 12.2 fF | +1.81% 3.91 ps at 0.77021 ns, 13.209 fF |
| sg13g2_xnor2_1 | B->Y | default | fall_transition | -6.50% 18.95 ps at 1.8852 ns, 12.2 fF | +2.36% 3.78 ps at 0.2517 ns, 31.2 fF |
| sg13g2_xnor2_1 | B->Y | A=0 | cell_rise | -7.62% 16.98 ps at 0.4851 ns, 12.2 fF | -1.76% 1.00 ps at 0.069494 ns, 1 fF |
| sg13g2_xnor2_1 | B->Y | A=0 | rise_transition | -7.47% 19.17 ps at 0.9519 ns, 12.2 fF | +2.03% 1.18 ps at 0.069494 ns, 4.0496 fF |
| sg13g2_xnor2_1 | B->Y | A=0 | cell_fall | -11.69% 33.89 ps at 1.8852 ns, 12.2 fF | -1.72% 0.85 ps at 0.069494 ns, 1.5997 fF |
| sg13g2_xnor2_1 | B->Y | A=0 | fall_transition | -6.50% 18.95 ps at 1.8852 ns, 12.2 fF | +2.63% 0.87 ps at 0.069494 ns, 4.0496 fF |
| sg13g2_xnor2_1 | B->Y | A=1 | cell_rise | -4.49% 12.77 ps at 1.8852 ns, 12.2 fF | -1.14% 1.29 ps at 0.2517 ns, 1.5997 fF |
| sg13g2_xnor2_1 | B->Y | A=1 | rise_transition | +4.13% 2.38 ps at 0.3294 ns, 12.2 fF | +1.48% 0.32 ps at 0.069494 ns, 2.1994 fF |
| sg13g2_xnor2_1 | B->Y | A=1 | cell_fall | -4.04% 11.24 ps at 1.8852 ns, 12.2 fF | -1.07% 1.26 ps at 0.2517 ns, 1.5997 fF |
| sg13g2_xnor2_1 | B->Y | A=1 | fall_transition | +2.78% 2.08 ps at 0.4851 ns, 12.2 fF | +0.63% 0.38 ps at 0.2517 ns, 8.9066 fF |
| sg13g2_nand2_2 | A->Y | default | cell_rise | -16.56% 38.22 ps at 1.8852 ns, 23.9 fF | -2.52% 0.58 ps at 0.030494 ns, 3.4228 fF |
| sg13g2_nand2_2 | A->Y | default | rise_transition | -11.15% 14.99 ps at 0.4851 ns, 23.9 fF | +2.20% 0.68 ps at 0.030494 ns, 14.478 fF |
| sg13g2_nand2_2 | A->Y | default | cell_fall | -12.51% 16.54 ps at 0.2517 ns, 23.9 fF | -2.14% 0.54 ps at 0.030494 ns, 1.8078 fF |
| sg13g2_nand2_2 | A->Y | default | fall_transition | -10.74% 15.23 ps at 0.4851 ns, 23.9 fF | +3.19% 0.69 ps at 0.030494 ns, 5.5355 fF |
| sg13g2_nand2_2 | B->Y | default | cell_rise | -12.02% 30.87 ps at 1.8852 ns, 23.9 fF | -1.83% 1.02 ps at 0.080295 ns, 12.367 fF |
| sg13g2_nand2_2 | B->Y | default | rise_transition | -10.89% 14.89 ps at 0.4851 ns, 23.9 fF | +2.36% 0.72 ps at 0.030494 ns, 12.367 fF |
| sg13g2_nand2_2 | B->Y | default | cell_fall | -12.22% 36.66 ps at 1.8852 ns, 23.9 fF | -1.79% 3.68 ps at 1.5213 ns, 12.367 fF |
| sg13g2_nand2_2 | B->Y | default | fall_transition | -7.90% 21.76 ps at 1.8852 ns, 23.9 fF | +2.86% 0.55 ps at 0.030494 ns, 4.7283 fF |

### Cost

Points are arc-state points (both output edges, a coarse and a measured transient each). CPU seconds are GNU time's user plus system seconds of each ngspice deck, as the deck's cache entry recorded them when it ran (so a study read back from the cache states the cost of the runs behind it), summed; the study's decks and the final sweep's are counted apart. The check round alone runs (n1 - 1) n2 + n1 (n2 - 1) + (n1 - 1)(n2 - 1) midpoints on an n1 x n2 grid: 120 on 7 x 7, 2.45 times its 49 points.

| cell | arc-states | final grid points | study points | study / grid | study decks | study CPU s | CPU s a point | sweep CPU s |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| sg13g2_inv_1 | 1 | 196 | 952 | 4.86 | 27 | 79.7 | 0.084 | 16.0 |
| sg13g2_buf_1 | 1 | 72 | 295 | 4.10 | 9 | 44.9 | 0.152 | 11.9 |
| sg13g2_nand2_1 | 2 | 351 | 1694 | 4.83 | 44 | 250.0 | 0.148 | 53.9 |
| sg13g2_xnor2_1 | 4 | 518 | 2434 | 4.70 | 65 | 850.1 | 0.349 | 200.9 |
| sg13g2_nand2_2 | 2 | 420 | 2057 | 4.90 | 55 | 300.4 | 0.146 | 65.4 |
| all | | 1557 | 7432 | 4.77 | | 1525.1 | 0.205 | 348.1 |

This run ran 205 of the 205 decks (study and final sweep) and read the other 0 from the cache, where an earlier run of the same deck text left them with their CPU seconds.

### Second simulation

Every grid point was run twice: in the loop (its own deck and window) and in the final sweep (a chain deck). The two must agree within 0.25% at every grid point (an arc past it fails its check). Greatest differences:
- 0.000%, 0.000 ps: rise_delay of sg13g2_inv_1 A Y state - at slew 0.0186 ns, load 1 fF
- 0.000%, 0.000 ps: rise_delay of sg13g2_inv_1 A Y state - at slew 0.0186 ns, load 1 fF

### Left out

None: every arc's check round passed.
