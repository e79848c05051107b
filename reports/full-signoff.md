# signoff/full.toml at typ_1p20V_25C

Run: `signoff run signoff/full.toml` (signoff 1.6c), on 2026-12-22 after
`./alvos write-lib -jobs 7 -cells {sg13g2_nand2_1 sg13g2_nor2_1 sg13g2_nand2_2
sg13g2_a21oi_1 sg13g2_nor3_1 sg13g2_xnor2_1 sg13g2_mux2_1 sg13g2_buf_8}
-out build/lib/full/alvos_typ_1p20V_25C.lib` on the grids of the grid study
(grids/typ_1p20V_25C.tsv, reports/midpoints-typ_1p20V_25C.md). Figures from that run's
build/signoff/alvos-full/report.json.

**Verdict: SIGNOFF OPEN alvos-full (not signed off)**: 4 passed (lock, logic, reference,
arcs); open: liberty; not applicable: spec, rebuilt, goals, faults.

| check | result |
|---|---|
| lock | 1 of 1 items passed |
| liberty | 31 of 38 items passed; the 7 failing items stand on signoff/pending |
| logic | 9 of 9 items passed |
| reference | 1 of 1 items passed: kit median error at typ_1p20V_25C 3.36% (kit_median_error_typ_1p20V_25C_plain_pct; bar 25%) |
| arcs | 234 of 234 items passed; worst between-point item -1.81% (nor2_1 A->Y fall_transition at slew 1521 ps, load 7.738 fF: table 246.7 ps, ngspice 251.2 ps); worst grid-point item -0.71% (inv_1 A->Y fall_transition at slew 640.8 ps, load 108 fF: 367.5 against 370.2 ps) |

The worst items are the arcs items of largest distance from signoff's ngspice value (from
the nearest end of its range where it gives one), in percent of that value.

Failing items, each on signoff/pending:

- `sg13g2_nand2_2/typ_1p20V_25C/present`: sg13g2_nand2_2 is not in the lib of corner
  typ_1p20V_25C. write-lib left it out: its A->Y arc failed the check round of the grid
  study (23 midpoints over half the arcs bar after 4 insertions in the kit's first load
  interval; worst -3.07%, 9.04 ps).
- `typ_1p50V_25C/present`, `slow_1p08V_125C/present`, `slow_1p35V_125C/present`,
  `fast_1p32V_m40C/present`, `fast_1p65V_m40C/present`, `typ_1p35V_25C/present`: no
  library is written at these corners yet.

Signoff's notes: sg13g2_nand2_2 was not simulated (not in the lib); capacitance is compared
only roughly.
