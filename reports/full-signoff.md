# signoff/full.toml at the seven locked corners

Run: `signoff run signoff/full.toml` (signoff 1.6c), on 2026-12-23 00:58 UTC after
`./alvos write-lib -cells "sg13g2_inv_1 sg13g2_buf_1 sg13g2_nand2_1 sg13g2_nor2_1
sg13g2_nand2_2 sg13g2_a21oi_1 sg13g2_nor3_1 sg13g2_xnor2_1 sg13g2_mux2_1 sg13g2_buf_8"
-corners "shipped mid" -out build/lib/full/alvos_CORNER.lib` on the grids of the grid
studies run 2026-12-22 23:38 UTC (grids/CORNER.tsv, reports/midpoints-CORNER.md; every deck
came from the studies' cache). Figures from that run's build/signoff/alvos-full/report.json.

**Verdict: SIGNOFF OPEN alvos-full (not signed off)**: 4 passed (lock, reference, logic,
arcs); open: liberty; not applicable: spec, rebuilt, goals, faults.

| check | result |
|---|---|
| lock | 1 of 1 items passed |
| liberty | 187 of 204 items passed; the 17 failing items stand on signoff/pending |
| reference | 6 of 6 items passed (the kit ships no tables at typ_1p35V_25C, so it is not compared there) |
| logic | 53 of 53 items passed |
| arcs | 1247 of 1247 items passed |

Per corner: the kit-median error (signoff's `kit_median_error_CORNER_plain_pct`, bar 25%)
and the worst arcs items, between grid points and on them. The worst is the item of largest
distance from signoff's ngspice value (from the nearest end of its range where it gives
one), in percent of that value; table minus ngspice.

| corner | kit median | arcs items (between / grid) | worst between-point item | worst grid-point item |
|---|---:|---|---|---|
| typ_1p20V_25C | 3.36% | 108 / 108 | -1.81% -4.55 ps: nor2_1 A->Y fall_transition, slew 1521 ps, load 7.738 fF (246.7 against 251.2 ps) | -0.71% -2.65 ps: inv_1 A->Y fall_transition, slew 640.8 ps, load 108 fF |
| typ_1p50V_25C | 3.93% | 72 / 72 | -1.67% -1.68 ps: a21oi_1 A2->Y cell_fall, slew 251.7 ps, load 7.738 fF (98.89 against 100.6 ps) | -0.84% -7.12 ps: nand2_1 B->Y fall_transition, slew 1780 ps, load 180 fF |
| slow_1p08V_125C | 2.83% | 108 / 108 | -2.24% -7.26 ps: xnor2_1 A->Y (when !B) cell_fall, slew 951.9 ps, load 2.919 fF (316 against 323.2 ps) | -0.66% -0.23 ps: a21oi_1 B1->Y fall_transition, slew 96.6 ps, load 2.199 fF |
| slow_1p35V_125C | 3.16% | 84 / 84 | -1.90% -1.93 ps: inv_1 A->Y fall_transition, slew 394.4 ps, load 7.738 fF (99.77 against 101.7 ps) | +1.31% +0.26 ps: buf_8 A->X rise_transition, slew 96.6 ps, load 13.68 fF |
| fast_1p32V_m40C | 4.06% | 84 / 84 | -2.28% -5.13 ps: nand2_1 A->Y cell_rise, slew 1521 ps, load 17.02 fF (220.1 against 225.2 ps) | -0.76% -1.34 ps: inv_1 A->Y fall_transition, slew 174 ps, load 83.66 fF |
| fast_1p65V_m40C | 2.24% | 32 / 32 | -1.81% -0.41 ps: buf_1 A->X fall_transition, slew 485.1 ps, load 2.919 fF (22.12 against 22.53 ps) | -0.60% -0.38 ps: inv_1 A->Y fall_transition, slew 42.39 ps, load 39 fF |
| typ_1p35V_25C | N/A | 84 / 84 | +3.81% +0.50 ps: buf_8 A->X fall_transition, slew 69.49 ps, load 7.341 fF (13.7 against 13.2 ps) | +2.23% +0.81 ps: buf_8 A->X fall_transition, slew 640.8 ps, load 13.68 fF |

Failing items, each on signoff/pending as `alvos-full:liberty:CELL/CORNER/present` with the
study's worst midpoint: write-lib left these cells out because an arc failed the check
round of that corner's grid study (a midpoint of the final grid still misses half the arcs
bar, 2.5% and 1 ps, after 4 insertions inside one interval of the kit's grid):

- sg13g2_nand2_2 at all seven corners (A->Y);
- sg13g2_xnor2_1 at typ_1p50V_25C, slow_1p35V_125C, fast_1p32V_m40C, fast_1p65V_m40C and
  typ_1p35V_25C;
- sg13g2_nor3_1 at typ_1p50V_25C and fast_1p65V_m40C;
- sg13g2_nand2_1, sg13g2_nor2_1 and sg13g2_a21oi_1 at fast_1p65V_m40C.

Each worst midpoint lies in the kit's first load interval (1 to 23.4 fF; 1 to 46.8 fF for
nand2_2), at 3.5 to 32.3 fF, and all but one at input slews from 0.48 to 2.5 ns (nand2_2
A->Y at typ_1p50V_25C: 0.069 ns). All but one of these arcs stopped because every interval
holding a missing midpoint had had its 4 insertions; a21oi_1 B1->Y at fast_1p65V_m40C ran
out of insertion rounds instead.

Signoff's notes: the cells above were not simulated where the lib lacks them; capacitance
is compared only roughly.
