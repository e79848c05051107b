# Grid study at typ_1p20V_25C

Method: from the kit's grid of each arc, every interval midpoint of every table that write-lib writes (the default table, which holds the slowest side state point by point, and each `when` state's own) in slew, in load and in both is interpolated bilinearly and run directly in ngspice. The default table is judged against the greatest of the states' direct runs there. Where a midpoint misses half the arcs bar (5% and 2 ps, from signoff/alvos.limits.toml), the geometric mean of its interval's ends is inserted on the axis that shows it (both where only the centre misses), within each run's limits. Each round runs only points not run before. The check round judges the final grid as the sweep runs it (one chain deck a cell, the deck write-lib uses) against the loop's direct runs at every midpoint; an arc whose check misses is not written.

Each run below has its own section, the newest first. A later run of some of a run's cells takes their rows out of the earlier section.

## Run: midpoints 2026-12-24 17:56 UTC

Cells: sg13g2_inv_4

Command: `alvos midpoints -corner typ_1p20V_25C -cells {sg13g2_inv_4} -jobs 2 -rounds 6 -ratio 1.2 -from sg13g2_inv_1`, run in 1 min 02 s wall on this machine (decks found in the cache are not run again) with ngspice-45. Its lines in build/trial/typ_1p20V_25C.tsv name this run.

Limits: at most 6 insertion rounds; an interval whose ends lie within a ratio of 1.2 is not split.

Start: each arc starts from the final grid of sg13g2_inv_1's arc of the same pins in grids/typ_1p20V_25C.tsv, not from the kit's grid. Each of its index values keeps its place between the two kit values around it, on a log scale, carried onto the studied cell's kit grid (its loads scale by the ratio of the two kit load grids interval by interval). The loop and the check round are unchanged from there.

### Arcs

| cell | arc | index_1 (ns) count, added | index_2 (pF) count, added | rounds | check |
|---|---|---|---|---:|---|
| sg13g2_inv_4 | A->Y | 14: 0.042388, 0.06399, 0.12965, 0.23941, 0.45943, 0.89963, 1.7796 | 17: 0.00311042, 0.00548565, 0.00967471, 0.0170627, 0.0300924, 0.0530721, 0.120837, 0.201085, 0.334626, 0.55771 | 0 | pass |

### Tables

Worst midpoint error of each table on the start grid (first round) and in the check round; the worst is the point furthest past the bar (the smaller of its two ratios to 5% and 2 ps). Errors are table minus ngspice.

| cell | arc | group | table | start grid | check round |
|---|---|---|---|---|---|
| sg13g2_inv_4 | A->Y | default | cell_rise | -2.72% 0.60 ps at 0.030494 ns, 4.298 fF | -2.72% 0.60 ps at 0.030494 ns, 4.298 fF |
| sg13g2_inv_4 | A->Y | default | rise_transition | +2.44% 0.70 ps at 0.030494 ns, 23.578 fF | +2.44% 0.70 ps at 0.030494 ns, 23.578 fF |
| sg13g2_inv_4 | A->Y | default | cell_fall | -1.40% 3.72 ps at 0.77021 ns, 73.336 fF | -1.40% 3.72 ps at 0.77021 ns, 73.336 fF |
| sg13g2_inv_4 | A->Y | default | fall_transition | +3.09% 0.66 ps at 0.030494 ns, 23.578 fF | +3.09% 0.66 ps at 0.030494 ns, 23.578 fF |

### Cost

Points are arc-state points (both output edges, a coarse and a measured transient each). CPU seconds are GNU time's user plus system seconds of each ngspice deck, as the deck's cache entry recorded them when it ran (so a study read back from the cache states the cost of the runs behind it), summed; the study's decks and the final sweep's are counted apart. The check round alone runs (n1 - 1) n2 + n1 (n2 - 1) + (n1 - 1)(n2 - 1) midpoints on an n1 x n2 grid: 120 on 7 x 7, 2.45 times its 49 points.

| cell | arc-states | final grid points | study points | study / grid | study decks | study CPU s | CPU s a point | sweep CPU s |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| sg13g2_inv_4 | 1 | 238 | 891 | 3.74 | 18 | 62.9 | 0.071 | 17.6 |
| all | | 238 | 891 | 3.74 | | 62.9 | 0.071 | 17.6 |

This run ran 18 of the 19 decks (study and final sweep) and read the other 1 from the cache, where an earlier run of the same deck text left them with their CPU seconds.

### Second simulation

Every grid point was run twice: in the loop (its own deck and window) and in the final sweep (a chain deck). The two must agree within 0.25% at every grid point (an arc past it fails its check). Greatest differences:
- 0.000%, 0.000 ps: rise_delay of sg13g2_inv_4 A Y state - at slew 0.0186 ns, load 1 fF
- 0.000%, 0.000 ps: rise_delay of sg13g2_inv_4 A Y state - at slew 0.0186 ns, load 1 fF

### Left out

None: every arc's check round passed.
