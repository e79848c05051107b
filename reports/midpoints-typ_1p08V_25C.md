# Grid study at typ_1p08V_25C

Method: from the kit's grid of each arc, every interval midpoint of every table that write-lib writes (the default table, which holds the slowest side state point by point, and each `when` state's own) in slew, in load and in both is interpolated bilinearly and run directly in ngspice. The default table is judged against the greatest of the states' direct runs there. Where a midpoint misses half the arcs bar (5% and 2 ps, from signoff/alvos.limits.toml), the geometric mean of its interval's ends is inserted on the axis that shows it (both where only the centre misses), within each run's limits. Each round runs only points not run before. The check round judges the final grid as the sweep runs it (one chain deck a cell, the deck write-lib uses) against the loop's direct runs at every midpoint; an arc whose check misses is not written.

Each run below has its own section, the newest first. A later run of some of a run's cells takes their rows out of the earlier section.

## Run: midpoints 2026-12-23 06:34 UTC

Cells: sg13g2_nand2_2 sg13g2_inv_1 sg13g2_buf_1

Command: `alvos midpoints -corner typ_1p08V_25C -cells {sg13g2_nand2_2 sg13g2_inv_1 sg13g2_buf_1} -jobs 3 -rounds 6 -ratio 1.2`, run in 5 min 09 s wall on this machine (decks found in the cache are not run again) with ngspice-45. Its lines in grids/typ_1p08V_25C.tsv name this run.

Limits: at most 6 insertion rounds; an interval whose ends lie within a ratio of 1.2 is not split.

### Arcs

| cell | arc | index_1 (ns) count, added | index_2 (pF) count, added | rounds | check |
|---|---|---|---|---:|---|
| sg13g2_nand2_2 | A->Y | 17: 0.042388, 0.06399, 0.078622, 0.12965, 0.23941, 0.45943, 0.89963, 1.4992, 1.7796, 2.1124 | 16: 0.00261554, 0.00423002, 0.00684105, 0.0110638, 0.0178931, 0.0289378, 0.0604185, 0.100542, 0.167313 | 3 | pass |
| sg13g2_nand2_2 | B->Y | 19: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.54259, 0.75926, 0.89963, 1.0659, 1.4992, 1.7796, 2.1124 | 14: 0.00261554, 0.00684105, 0.0178931, 0.0289378, 0.0604185, 0.100542, 0.167313 | 3 | pass |
| sg13g2_inv_1 | A->Y | 14: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796 | 16: 0.0021994, 0.00483736, 0.00717398, 0.0106393, 0.0157784, 0.0302093, 0.0502713, 0.0836564, 0.232379 | 3 | pass |
| sg13g2_buf_1 | A->X | 7:  | 9: 0.00483736, 0.0106393 | 2 | pass |

### Tables

Worst midpoint error of each table on the kit's grid (first round) and in the check round; the worst is the point furthest past the bar (the smaller of its two ratios to 5% and 2 ps). Errors are table minus ngspice.

| cell | arc | group | table | kit grid | check round |
|---|---|---|---|---|---|
| sg13g2_nand2_2 | A->Y | default | cell_rise | -16.70% 67.34 ps at 1.8852 ns, 23.9 fF | -1.20% 4.79 ps at 1.0813 ns, 37.869 fF |
| sg13g2_nand2_2 | A->Y | default | rise_transition | -12.60% 30.94 ps at 0.9519 ns, 23.9 fF | +4.16% 0.74 ps at 0.030494 ns, 3.4228 fF |
| sg13g2_nand2_2 | A->Y | default | cell_fall | -13.80% 50.66 ps at 0.9519 ns, 23.9 fF | -1.03% 4.94 ps at 1.0813 ns, 37.869 fF |
| sg13g2_nand2_2 | A->Y | default | fall_transition | -12.45% 32.64 ps at 0.9519 ns, 23.9 fF | +4.86% 0.84 ps at 0.030494 ns, 1 fF |
| sg13g2_nand2_2 | B->Y | default | cell_rise | -13.28% 57.10 ps at 1.8852 ns, 23.9 fF | -1.80% 3.00 ps at 0.39442 ns, 12.367 fF |
| sg13g2_nand2_2 | B->Y | default | rise_transition | -12.32% 30.41 ps at 0.9519 ns, 23.9 fF | +1.86% 0.87 ps at 0.080295 ns, 12.367 fF |
| sg13g2_nand2_2 | B->Y | default | cell_fall | -13.10% 68.64 ps at 1.8852 ns, 23.9 fF | -1.64% 5.31 ps at 1.1645 ns, 12.367 fF |
| sg13g2_nand2_2 | B->Y | default | fall_transition | -10.01% 34.77 ps at 1.8852 ns, 23.9 fF | -1.23% 3.21 ps at 1.6394 ns, 12.367 fF |
| sg13g2_inv_1 | A->Y | default | cell_rise | -14.97% 61.18 ps at 1.8852 ns, 12.2 fF | -1.56% 3.58 ps at 2.1435 ns, 3.5184 fF |
| sg13g2_inv_1 | A->Y | default | rise_transition | -12.04% 29.45 ps at 0.9519 ns, 12.2 fF | +4.87% 0.80 ps at 0.030494 ns, 1.5997 fF |
| sg13g2_inv_1 | A->Y | default | cell_fall | -13.97% 44.08 ps at 0.9519 ns, 12.2 fF | -1.34% 2.37 ps at 0.77021 ns, 3.5184 fF |
| sg13g2_inv_1 | A->Y | default | fall_transition | -12.10% 26.79 ps at 0.9519 ns, 12.2 fF | +5.57% 0.71 ps at 0.030494 ns, 1.5997 fF |
| sg13g2_buf_1 | A->X | default | cell_rise | -4.89% 21.34 ps at 1.8852 ns, 12.2 fF | -2.13% 6.03 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_buf_1 | A->X | default | rise_transition | +6.35% 5.06 ps at 0.6408 ns, 12.2 fF | -2.29% 1.90 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_buf_1 | A->X | default | cell_fall | -5.21% 20.21 ps at 1.8852 ns, 12.2 fF | -2.29% 7.76 ps at 1.8852 ns, 2.9187 fF |
| sg13g2_buf_1 | A->X | default | fall_transition | +3.77% 2.63 ps at 0.6408 ns, 12.2 fF | -2.13% 1.68 ps at 1.8852 ns, 2.9187 fF |

### Cost

Points are arc-state points (both output edges, a coarse and a measured transient each). CPU seconds are GNU time's user plus system seconds of each ngspice deck, as the deck's cache entry recorded them when it ran (so a study read back from the cache states the cost of the runs behind it), summed; the study's decks and the final sweep's are counted apart. The check round alone runs (n1 - 1) n2 + n1 (n2 - 1) + (n1 - 1)(n2 - 1) midpoints on an n1 x n2 grid: 120 on 7 x 7, 2.45 times its 49 points.

| cell | arc-states | final grid points | study points | study / grid | study decks | study CPU s | CPU s a point | sweep CPU s |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| sg13g2_nand2_2 | 2 | 538 | 2702 | 5.02 | 70 | 459.5 | 0.170 | 90.3 |
| sg13g2_inv_1 | 1 | 224 | 1093 | 4.88 | 31 | 104.7 | 0.096 | 21.0 |
| sg13g2_buf_1 | 1 | 63 | 247 | 3.92 | 8 | 46.7 | 0.189 | 11.0 |
| all | | 825 | 4042 | 4.90 | | 611.0 | 0.151 | 122.4 |

This run ran 112 of the 112 decks (study and final sweep) and read the other 0 from the cache, where an earlier run of the same deck text left them with their CPU seconds.

### Second simulation

Every grid point was run twice: in the loop (its own deck and window) and in the final sweep (a chain deck). The two must agree within 0.25% at every grid point (an arc past it fails its check). Greatest differences:
- 0.000%, 0.000 ps: rise_delay of sg13g2_nand2_2 A Y state B=1 at slew 0.0186 ns, load 1 fF
- 0.000%, 0.000 ps: rise_delay of sg13g2_nand2_2 A Y state B=1 at slew 0.0186 ns, load 1 fF

### Left out

None: every arc's check round passed.
