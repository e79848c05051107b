# Grid study at fast_1p32V_m40C

Method: from the kit's grid of each arc, every interval midpoint of every table that write-lib writes (the default table, which holds the slowest side state point by point, and each `when` state's own) in slew, in load and in both is interpolated bilinearly and run directly in ngspice. The default table is judged against the greatest of the states' direct runs there. Where a midpoint misses half the arcs bar (5% and 2 ps, from signoff/alvos.limits.toml), the geometric mean of its interval's ends is inserted on the axis that shows it (both where only the centre misses), within each run's limits. Each round runs only points not run before. The check round judges the final grid as the sweep runs it (one chain deck a cell, the deck write-lib uses) against the loop's direct runs at every midpoint; an arc whose check misses is not written.

Each run below has its own section, the newest first. A later run of some of a run's cells takes their rows out of the earlier section.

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
