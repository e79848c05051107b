# Design review findings and what carries them

The findings are those of the design review (ALVOS design review, round 1, DR-1 to DR-13).
"Built" means the part is in this release and its tests run with `tclsh tests/all.tcl`;
otherwise the finding waits with the part named by its row in `signoff/pending`.

| DR | finding | carried by | status |
|---|---|---|---|
| DR-1 | a ring stage-count fault moves OpenSTA and ngspice together, so nothing fails | tests/ring.test: N = 21 against N = 7 period ratio, period against N (tpLH + tpHL), OpenSTA against hand lookups; fault ring_stages_pair | pending rows `brief:ring`, `brief:fault:ring_stages_pair` |
| DR-2 | sens faults scale the quotient and the central difference alike and pass a relative gate | tests/sens.test: signed absolute values (paper's Table 2 by hand, one nand2_2 ngspice point); faults swap_supply_labels, mv_scale_1000 | pending rows `brief:sens`, `brief:fault:swap_supply_labels`, `brief:fault:mv_scale_1000` |
| DR-3 | sens too coarse numerically: one-sided quotient, rounding, loose tolerances | sens: three supplies in one deck, reltol 1e-5, 1 ps step, 7 digits; a slow_1p08V_125C case in tests/sens.test | pending row `brief:sens` |
| DR-4 | temperature inversion looked for on the wrong side of 1.08 V | compare: supply sweep from the highest shipped supply down to 0.8 V, slope d(Tmax) - d(Tmin) per edge, one deck per temperature | pending rows `brief:compare`, `brief:temperature-inversion` |
| DR-5 | Yosys cannot map a library without an inverter and a buffer, nor a table longer than its template | writelib.tcl: sg13g2_inv_1 and sg13g2_buf_1 in every library, one `lu_table_template` per table size; the Yosys map test with an added index value | built and tested now (write-lib); the map test is pending row `brief:yosys-map` |
| DR-6 | jtf -check too costly, too short at low frequency, blind to the period form | jtf -check: three frequencies in the main lobe on a 2 ns inv_1 chain, at least 16 edges and one ripple period, both \|H\| and \|Hperiod\|; fault period_factor_2 | pending rows `brief:jtf`, `brief:jtf-ripple-check`, `brief:fault:period_factor_2` |
| DR-7 | compare would read a signoff report that does not exist yet | compare: histograms from its own sweep against the kit; `alvos hist` of signoff's reference csv in .ci/run | pending rows `brief:compare`, `brief:histograms` |
| DR-8 | the second edge measured from an output still moving | ngspice.tcl and arc.sp: output within 1% of its rail before the second edge, else `unsettled`; spacing from the previous load's transition; one retry at four times, then fail; measure-reader tests (retry fires once, then fails) | built and tested now |
| DR-9 | the cache key misses files that ngspice loads | deck.tcl: deck header with the sha256 of every .lib/.include file reached, each OSDI binary, .spiceinit, the template and ngspice's version; cache tests (one changed byte of an included model file changes the hash; a folder without `done` is run again) | built and tested now |
| DR-10 | three-state arcs never planned; an enable pin taken as a side state | tests/logic.test: side states need `three_state` false (sg13g2_ebufn_2), enable and disable arcs planned with `timing_type`, planned set equal to the kit's | planner built and tested now; the three-state cells wait on their `brief:cell` rows and on `brief:three-state-disable-measure` |
| DR-11 | midpoint checks and grid insertions missing from the budget | the run behind reports/midpoints-typ_1p20V_25C.md: error at every interval midpoint and cost per arc-state; the insertions it finds go to grids/typ_1p20V_25C.tsv, which the sweep reads (report.tcl, sweep.tcl); the refined grid is judged by signoff's arcs check | built and measured now at typ_1p20V_25C |
| DR-12 | two processes sharing a run folder; a bare load read as farads; points far off the grid | run folders build/run/PID-wNN (ngspice.tcl); bare `-load` in the kit's Liberty unit (tests/units.test); table lookup refuses a point outside the grid (tests/table.test) | run folders and units built and tested now; the refusal of `-slew`/`-load` more than twice beyond a cell's grid comes with the command that takes them: pending row `brief:sens` |
| DR-13 | a cached re-run too slow when kit files are hashed for every deck | deck.tcl: the kit files' hashes computed once per process; the cached re-run of the sweep | built now; its time comes from the sweep run |
