# Design review findings and what carries them

The findings are those of the design review (ALVOS design review, round 1, DR-1 to DR-13)
and of its review of what landed (RV-n, in the second table).
"Built" means the part is in this release and its tests run with `tclsh tests/all.tcl`;
otherwise the finding waits with the part named by its row in `signoff/pending`.

| DR | finding | carried by | status |
|---|---|---|---|
| DR-1 | a ring stage-count fault moves OpenSTA and ngspice together, so nothing fails | tests/ring.test: N = 21 against N = 7 period ratio, period against N (tpLH + tpHL), OpenSTA against hand lookups; fault ring_stages_pair | pending rows `brief:ring`, `brief:fault:ring_stages_pair` |
| DR-2 | sens faults scale the quotient and the central difference alike and pass a relative gate | tests/sens.test: signed absolute values (paper's Table 2 by hand, one nand2_2 ngspice point); faults swap_supply_labels, mv_scale_1000 | pending rows `brief:sens`, `brief:fault:swap_supply_labels`, `brief:fault:mv_scale_1000` |
| DR-3 | sens too coarse numerically: one-sided quotient, rounding, loose tolerances | sens: three supplies in one deck, reltol 1e-5, 1 ps step, 7 digits; a slow_1p08V_125C case in tests/sens.test | pending row `brief:sens` |
| DR-4 | temperature inversion looked for on the wrong side of 1.08 V | compare: supply sweep from the highest shipped supply down to 0.8 V, slope d(Tmax) - d(Tmin) per edge, one deck per temperature | pending rows `brief:compare`, `brief:temperature-inversion` |
| DR-5 | Yosys cannot map a library without an inverter and a buffer, nor a table longer than its template | writelib.tcl: sg13g2_inv_1 and sg13g2_buf_1 in every library (a library without either is not written, error 805), one `lu_table_template` per table size; tests/yosys.test maps tests/cases/yosys/small.v with each committed library, whose tables are longer than the kit's, and shows that ABC also needs a two-input NAND or NOR (a library of inv_1, buf_1 and xnor2_1 stops on ABC's assertion), so the CI sample holds sg13g2_nand2_1 | built and tested now |
| DR-6 | jtf -check too costly, too short at low frequency, blind to the period form | jtf -check: three frequencies in the main lobe on a 2 ns inv_1 chain, at least 16 edges and one ripple period, both \|H\| and \|Hperiod\|; fault period_factor_2 | pending rows `brief:jtf`, `brief:jtf-ripple-check`, `brief:fault:period_factor_2` |
| DR-7 | compare would read a signoff report that does not exist yet | compare: histograms from its own sweep against the kit; `alvos hist` of signoff's reference csv in .ci/run | pending rows `brief:compare`, `brief:histograms` |
| DR-8 | the second edge measured from an output still moving | ngspice.tcl and arc.sp: output within 1% of its rail before the second edge, else `unsettled`; spacing from the previous load's transition; one retry at four times, then fail; measure-reader tests (retry fires once, then fails) | built and tested now |
| DR-9 | the cache key misses files that ngspice loads | deck.tcl: deck header with the sha256 of every .lib/.include file reached, each OSDI binary, .spiceinit, the template and ngspice's version; cache tests (one changed byte of an included model file changes the hash; a folder without `done` is run again) | built and tested now |
| DR-10 | three-state arcs never planned; an enable pin taken as a side state | tests/logic.test: side states need `three_state` false (sg13g2_ebufn_2), enable and disable arcs planned with `timing_type`, planned set equal to the kit's | planner built and tested now; the three-state cells wait on their `brief:cell` rows and on `brief:three-state-disable-measure` |
| DR-11 | midpoint checks and grid insertions missing from the budget | the grid study (study.tcl, `alvos midpoints`), revised by RV-1 and RV-11 to RV-14 below: reports/midpoints-typ_1p20V_25C.md gives the kit grid's midpoint errors, the final grids and the cost in points and CPU seconds per cell; the CI sample is chosen from the final sweep's measured cost (README) | built and measured now at typ_1p20V_25C; the study costs 4.7 times the final grid's points against the plan's 3 (pending row `brief:budget:grid-study`) |
| DR-12 | two processes sharing a run folder; a bare load read as farads; points far off the grid | run folders build/run/PID-wNN (ngspice.tcl); bare `-load` in the kit's Liberty unit (tests/units.test); table lookup refuses a point outside the grid (tests/table.test) | run folders and units built and tested now; the refusal of `-slew`/`-load` more than twice beyond a cell's grid comes with the command that takes them: pending row `brief:sens` |
| DR-13 | a cached re-run too slow when kit files are hashed for every deck | deck.tcl: the kit files' hashes computed once per process; the cached re-run of the sweep | built now; its time comes from the sweep run |

## Review of what landed

Only the findings taken up so far are listed; the others wait with their issues.

| RV | finding | carried by | status |
|---|---|---|---|
| RV-1 | the once-refined grid misses the bound between grid points (up to -10.7% at loads under 10 fF) | the grid study's loop on the refined grid itself (study.tcl); tests/study.test: insertion at 2.51% and not at 2.49%, at 1.01 ps and not at 0.99 ps, the square-root bend of architecture section 6 refined in two rounds; the study's run at typ_1p20V_25C (reports/midpoints-typ_1p20V_25C.md) and signoff's arcs check of the written libraries (reports/full-signoff.md) | built and run at typ_1p20V_25C |
| RV-5 | a study of some cells rewrote every cell's committed grid | grids.tcl merges the study's lines by (cell, pin, output) into the file given by `-grids`; tests/study.test `grids-merge-keeps-other-cells` | built and tested now |
| RV-10 | braced lists split by the shell; no limits in the written Liberty | cli.tcl joins a braced list back (tests/cli.test); write-lib writes each output's `max_capacitance` and the library's `default_max_transition` and `default_max_capacitance` from the grid (tests/writelib.test, with OpenSTA reporting a load past `max_capacitance`) | built and tested now |
| RV-11 | the loop runs out of rounds and its last grid is never checked | geometric-mean insertion, 4 rounds and 4 insertions a kit interval by count, then the check round on the sweep of the final grid; an arc that misses there is left out (write-lib reads the grids file's check); tests/study.test `study-stops-after-four-rounds`, `study-stops-at-four-in-one-interval`, tests/writelib.test `writelib-check-failed-left-out` | built and tested now; sg13g2_nand2_2 A->Y fails its check and is left out (pending row `alvos-full:liberty:sg13g2_nand2_2/typ_1p20V_25C/present`) |
| RV-12 | the written default tables are never checked between points | the loop judges each default table against the greatest of the side states' direct runs at every midpoint; tests/study.test `study-crossing-states-default-misses`; tests/library.test puts xnor2_1's B=1 delay in its own `when` table against a hand-written deck | built and tested now |
| RV-14 | every round reruns the whole table; a repeatable failed point reruns on every write-lib | the loop runs only points not run before (its store, by arc, state, slew and load), and the report gives the points and CPU seconds run; the cache part is issue 7's (RV-2) | built; cost 4.7 times the final grid's points at typ_1p20V_25C, against the plan's 3 (pending row `brief:budget:grid-study`) |
