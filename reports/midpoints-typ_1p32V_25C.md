# Grid study at typ_1p32V_25C

Method: from the kit's grid of each arc, every interval midpoint of every table that write-lib writes (the default table, which holds the slowest side state point by point, and each `when` state's own) in slew, in load and in both is interpolated bilinearly and run directly in ngspice. The default table is judged against the greatest of the states' direct runs there. Where a midpoint misses half the arcs bar (5% and 2 ps, from signoff/alvos.limits.toml), the geometric mean of its interval's ends is inserted on the axis that shows it (both where only the centre misses), within each run's limits. Each round runs only points not run before. The check round judges the final grid as the sweep runs it (one chain deck a cell, the deck write-lib uses) against the loop's direct runs at every midpoint; an arc whose check misses is not written.

Each run below has its own section, the newest first. A later run of some of a run's cells takes their rows out of the earlier section.

## Run: midpoints 2026-12-23 06:39 UTC

Cells: sg13g2_nand2_2 sg13g2_inv_1 sg13g2_buf_1

Command: `alvos midpoints -corner typ_1p32V_25C -cells {sg13g2_nand2_2 sg13g2_inv_1 sg13g2_buf_1} -jobs 3 -rounds 6 -ratio 1.2`, run in 4 min 07 s wall on this machine (decks found in the cache are not run again) with ngspice-45. Its lines in grids/typ_1p32V_25C.tsv name this run.

Limits: at most 6 insertion rounds; an interval whose ends lie within a ratio of 1.2 is not split.

### Arcs

| cell | arc | index_1 (ns) count, added | index_2 (pF) count, added | rounds | check |
|---|---|---|---|---:|---|
| sg13g2_nand2_2 | A->Y | 16: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.4992, 1.7796, 2.1124 | 15: 0.00261554, 0.00423002, 0.00684105, 0.0110638, 0.0178931, 0.0289378, 0.100542, 0.167313 | 3 | pass |
| sg13g2_nand2_2 | B->Y | 16: 0.042388, 0.06399, 0.23941, 0.38902, 0.45943, 0.89963, 1.4992, 1.7796, 2.1124 | 13: 0.00261554, 0.00684105, 0.0178931, 0.0289378, 0.167313, 0.278855 | 3 | pass |
| sg13g2_inv_1 | A->Y | 14: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796 | 15: 0.0021994, 0.00326179, 0.00483736, 0.00717398, 0.0106393, 0.0157784, 0.0836564, 0.139427 | 3 | pass |
| sg13g2_buf_1 | A->X | 8: 0.042388 | 9: 0.00483736, 0.0106393 | 2 | pass |

### Tables

Worst midpoint error of each table on the kit's grid (first round) and in the check round; the worst is the point furthest past the bar (the smaller of its two ratios to 5% and 2 ps). Errors are table minus ngspice.

| cell | arc | group | table | kit grid | check round |
|---|---|---|---|---|---|
| sg13g2_nand2_2 | A->Y | default | cell_rise | -16.51% 40.09 ps at 1.8852 ns, 23.9 fF | -2.44% 0.58 ps at 0.030494 ns, 3.4228 fF |
| sg13g2_nand2_2 | A->Y | default | rise_transition | -11.41% 15.61 ps at 0.4851 ns, 23.9 fF | +2.97% 0.68 ps at 0.030494 ns, 8.9524 fF |
| sg13g2_nand2_2 | A->Y | default | cell_fall | -12.61% 17.27 ps at 0.2517 ns, 23.9 fF | -2.19% 0.53 ps at 0.030494 ns, 1 fF |
| sg13g2_nand2_2 | A->Y | default | fall_transition | -11.02% 15.95 ps at 0.4851 ns, 23.9 fF | +3.19% 0.71 ps at 0.030494 ns, 5.5355 fF |
| sg13g2_nand2_2 | B->Y | default | cell_rise | -12.14% 32.57 ps at 1.8852 ns, 23.9 fF | -2.48% 1.80 ps at 0.1353 ns, 12.367 fF |
| sg13g2_nand2_2 | B->Y | default | rise_transition | -11.11% 15.46 ps at 0.4851 ns, 23.9 fF | -1.93% 1.04 ps at 0.1353 ns, 12.367 fF |
| sg13g2_nand2_2 | B->Y | default | cell_fall | -12.22% 38.66 ps at 1.8852 ns, 23.9 fF | -1.86% 1.48 ps at 0.1353 ns, 12.367 fF |
| sg13g2_nand2_2 | B->Y | default | fall_transition | -8.08% 22.64 ps at 1.8852 ns, 23.9 fF | +3.91% 0.53 ps at 0.030494 ns, 1.8078 fF |
| sg13g2_inv_1 | A->Y | default | cell_rise | -13.36% 34.56 ps at 1.8852 ns, 12.2 fF | -2.78% 0.65 ps at 0.030494 ns, 1.5997 fF |
| sg13g2_inv_1 | A->Y | default | rise_transition | -10.93% 14.81 ps at 0.4851 ns, 12.2 fF | +2.57% 0.69 ps at 0.030494 ns, 6.0057 fF |
| sg13g2_inv_1 | A->Y | default | cell_fall | -13.16% 19.48 ps at 0.4851 ns, 12.2 fF | -2.55% 0.55 ps at 0.030494 ns, 1.5997 fF |
| sg13g2_inv_1 | A->Y | default | fall_transition | -10.87% 8.69 ps at 0.2517 ns, 12.2 fF | +3.13% 0.63 ps at 0.030494 ns, 6.0057 fF |
| sg13g2_buf_1 | A->X | default | cell_rise | -5.11% 13.53 ps at 1.8852 ns, 12.2 fF | -1.96% 2.61 ps at 0.4851 ns, 2.9187 fF |
| sg13g2_buf_1 | A->X | default | rise_transition | +5.62% 3.03 ps at 0.3294 ns, 12.2 fF | -2.01% 0.91 ps at 0.9519 ns, 2.9187 fF |
| sg13g2_buf_1 | A->X | default | cell_fall | -5.18% 12.63 ps at 1.8852 ns, 12.2 fF | -1.98% 1.32 ps at 0.069494 ns, 2.9187 fF |
| sg13g2_buf_1 | A->X | default | fall_transition | -3.77% 3.41 ps at 2.5074 ns, 12.2 fF | -1.82% 0.77 ps at 0.9519 ns, 2.9187 fF |

### Cost

Points are arc-state points (both output edges, a coarse and a measured transient each). CPU seconds are GNU time's user plus system seconds of each ngspice deck, as the deck's cache entry recorded them when it ran (so a study read back from the cache states the cost of the runs behind it), summed; the study's decks and the final sweep's are counted apart. The check round alone runs (n1 - 1) n2 + n1 (n2 - 1) + (n1 - 1)(n2 - 1) midpoints on an n1 x n2 grid: 120 on 7 x 7, 2.45 times its 49 points.

| cell | arc-states | final grid points | study points | study / grid | study decks | study CPU s | CPU s a point | sweep CPU s |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| sg13g2_nand2_2 | 2 | 448 | 2210 | 4.93 | 58 | 340.8 | 0.154 | 70.2 |
| sg13g2_inv_1 | 1 | 210 | 1027 | 4.89 | 30 | 89.8 | 0.087 | 19.6 |
| sg13g2_buf_1 | 1 | 72 | 295 | 4.10 | 9 | 48.0 | 0.163 | 12.4 |
| all | | 730 | 3532 | 4.84 | | 478.5 | 0.135 | 102.3 |

This run ran 100 of the 100 decks (study and final sweep) and read the other 0 from the cache, where an earlier run of the same deck text left them with their CPU seconds.

### Second simulation

Every grid point was run twice: in the loop (its own deck and window) and in the final sweep (a chain deck). The two must agree within 0.25% at every grid point (an arc past it fails its check). Greatest differences:
- 0.000%, 0.000 ps: rise_delay of sg13g2_nand2_2 A Y state B=1 at slew 0.0186 ns, load 1 fF
- 0.000%, 0.000 ps: rise_delay of sg13g2_nand2_2 A Y state B=1 at slew 0.0186 ns, load 1 fF

### Left out

None: every arc's check round passed.
