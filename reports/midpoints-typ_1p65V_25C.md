# Grid study at typ_1p65V_25C

Method: from the kit's grid of each arc, every interval midpoint of every table that write-lib writes (the default table, which holds the slowest side state point by point, and each `when` state's own) in slew, in load and in both is interpolated bilinearly and run directly in ngspice. The default table is judged against the greatest of the states' direct runs there. Where a midpoint misses half the arcs bar (5% and 2 ps, from signoff/alvos.limits.toml), the geometric mean of its interval's ends is inserted on the axis that shows it (both where only the centre misses), within each run's limits. Each round runs only points not run before. The check round judges the final grid as the sweep runs it (one chain deck a cell, the deck write-lib uses) against the loop's direct runs at every midpoint; an arc whose check misses is not written.

Each run below has its own section, the newest first. A later run of some of a run's cells takes their rows out of the earlier section.

## Run: midpoints 2026-12-23 06:43 UTC

Cells: sg13g2_nand2_2 sg13g2_inv_1 sg13g2_buf_1

Command: `alvos midpoints -corner typ_1p65V_25C -cells {sg13g2_nand2_2 sg13g2_inv_1 sg13g2_buf_1} -jobs 3 -rounds 6 -ratio 1.2`, run in 3 min 12 s wall on this machine (decks found in the cache are not run again) with ngspice-45. Its lines in grids/typ_1p65V_25C.tsv name this run.

Limits: at most 6 insertion rounds; an interval whose ends lie within a ratio of 1.2 is not split.

### Arcs

| cell | arc | index_1 (ns) count, added | index_2 (pF) count, added | rounds | check |
|---|---|---|---|---:|---|
| sg13g2_nand2_2 | A->Y | 13: 0.042388, 0.06399, 0.45943, 0.89963, 1.7796, 2.1124 | 15: 0.00261554, 0.00423002, 0.00684105, 0.0110638, 0.01407, 0.0178931, 0.0289378, 0.0604185 | 4 | pass |
| sg13g2_nand2_2 | B->Y | 16: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.4992, 1.7796, 2.1124 | 12: 0.00261554, 0.00684105, 0.0110638, 0.0178931, 0.0289378 | 3 | pass |
| sg13g2_inv_1 | A->Y | 14: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796 | 14: 0.00148304, 0.0021994, 0.00326179, 0.00483736, 0.00717398, 0.0106393, 0.0157784 | 3 | pass |
| sg13g2_buf_1 | A->X | 8: 0.042388 | 9: 0.00483736, 0.0106393 | 2 | pass |

### Tables

Worst midpoint error of each table on the kit's grid (first round) and in the check round; the worst is the point furthest past the bar (the smaller of its two ratios to 5% and 2 ps). Errors are table minus ngspice.

| cell | arc | group | table | kit grid | check round |
|---|---|---|---|---|---|
| sg13g2_nand2_2 | A->Y | default | cell_rise | -17.45% 26.70 ps at 1.8852 ns, 23.9 fF | -1.91% 2.03 ps at 0.2517 ns, 37.869 fF |
| sg13g2_nand2_2 | A->Y | default | rise_transition | -9.51% 7.74 ps at 0.2517 ns, 23.9 fF | +1.83% 0.66 ps at 0.030494 ns, 23.415 fF |
| sg13g2_nand2_2 | A->Y | default | cell_fall | -11.46% 19.71 ps at 0.9519 ns, 23.9 fF | -1.61% 2.03 ps at 0.2517 ns, 37.869 fF |
| sg13g2_nand2_2 | A->Y | default | fall_transition | -8.84% 15.99 ps at 0.9519 ns, 23.9 fF | +1.80% 0.61 ps at 0.030494 ns, 15.982 fF |
| sg13g2_nand2_2 | B->Y | default | cell_rise | -10.80% 20.62 ps at 1.8852 ns, 23.9 fF | -2.41% 0.55 ps at 0.030494 ns, 4.7283 fF |
| sg13g2_nand2_2 | B->Y | default | rise_transition | -8.96% 7.49 ps at 0.2517 ns, 23.9 fF | +1.55% 0.60 ps at 0.030494 ns, 23.415 fF |
| sg13g2_nand2_2 | B->Y | default | cell_fall | -12.77% 24.01 ps at 1.8852 ns, 23.9 fF | -1.14% 0.86 ps at 1.0813 ns, 4.7283 fF |
| sg13g2_nand2_2 | B->Y | default | fall_transition | -6.94% 11.32 ps at 0.9519 ns, 23.9 fF | +1.52% 0.47 ps at 0.030494 ns, 14.478 fF |
| sg13g2_inv_1 | A->Y | default | cell_rise | -11.58% 16.95 ps at 0.9519 ns, 12.2 fF | -2.31% 0.54 ps at 0.030494 ns, 4.0496 fF |
| sg13g2_inv_1 | A->Y | default | rise_transition | -8.96% 7.14 ps at 0.2517 ns, 12.2 fF | +1.61% 0.63 ps at 0.030494 ns, 13.209 fF |
| sg13g2_inv_1 | A->Y | default | cell_fall | -14.61% 21.11 ps at 1.8852 ns, 12.2 fF | -1.27% 3.52 ps at 2.1435 ns, 31.2 fF |
| sg13g2_inv_1 | A->Y | default | fall_transition | -9.03% 6.36 ps at 0.2517 ns, 12.2 fF | +2.10% 0.61 ps at 0.030494 ns, 13.209 fF |
| sg13g2_buf_1 | A->X | default | cell_rise | -4.91% 7.65 ps at 1.8852 ns, 12.2 fF | -1.97% 0.92 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_buf_1 | A->X | default | rise_transition | +4.71% 1.86 ps at 0.174 ns, 12.2 fF | -1.12% 0.71 ps at 1.8852 ns, 7.7383 fF |
| sg13g2_buf_1 | A->X | default | cell_fall | -5.51% 3.42 ps at 0.0576 ns, 12.2 fF | -2.05% 1.01 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_buf_1 | A->X | default | fall_transition | -2.73% 1.80 ps at 1.8852 ns, 12.2 fF | -1.05% 0.52 ps at 1.8852 ns, 2.9187 fF |

### Cost

Points are arc-state points (both output edges, a coarse and a measured transient each). CPU seconds are GNU time's user plus system seconds of each ngspice deck, as the deck's cache entry recorded them when it ran (so a study read back from the cache states the cost of the runs behind it), summed; the study's decks and the final sweep's are counted apart. The check round alone runs (n1 - 1) n2 + n1 (n2 - 1) + (n1 - 1)(n2 - 1) midpoints on an n1 x n2 grid: 120 on 7 x 7, 2.45 times its 49 points.

| cell | arc-states | final grid points | study points | study / grid | study decks | study CPU s | CPU s a point | sweep CPU s |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| sg13g2_nand2_2 | 2 | 387 | 1895 | 4.90 | 52 | 253.0 | 0.134 | 51.7 |
| sg13g2_inv_1 | 1 | 196 | 934 | 4.77 | 25 | 70.1 | 0.075 | 15.3 |
| sg13g2_buf_1 | 1 | 72 | 295 | 4.10 | 9 | 41.6 | 0.141 | 11.6 |
| all | | 655 | 3124 | 4.77 | | 364.7 | 0.117 | 78.5 |

This run ran 89 of the 89 decks (study and final sweep) and read the other 0 from the cache, where an earlier run of the same deck text left them with their CPU seconds.

### Second simulation

Every grid point was run twice: in the loop (its own deck and window) and in the final sweep (a chain deck). The two must agree within 0.25% at every grid point (an arc past it fails its check). Greatest differences:
- 0.000%, 0.000 ps: rise_delay of sg13g2_nand2_2 A Y state B=1 at slew 0.0186 ns, load 1 fF
- 0.000%, 0.000 ps: rise_delay of sg13g2_nand2_2 A Y state B=1 at slew 0.0186 ns, load 1 fF

### Left out

None: every arc's check round passed.
