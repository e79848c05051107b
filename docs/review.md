# Design review findings and what carries them

The findings are those of the design review (ALVOS design review, round 1, DR-1 to DR-13,
its review of the plan's turn-3 changes, DR-14 to DR-18, and its review of the plan's
additions for path, power and growth, DR-19 to DR-24), of its review of what landed
(RV-1 to RV-14, in the second table) and of the second review of the plan (the cases in
the last section).
"Built" means the part is in this release and its tests run with `tclsh tests/all.tcl`;
otherwise the finding waits with the part named by its row in `signoff/pending`.

The table gives each finding of the design review with what carries it and its status.

| DR | finding | carried by | status |
|---|---|---|---|
| DR-1 | a ring stage-count fault moves OpenSTA and ngspice together, so nothing fails | tests/ring.test: `ring-ngspice-stage-ratio` (N = 21 against N = 7, 3.00 within 3%), `ring-ngspice-period-sum` (period against 21 (tplh + tphl) within 2%), `ring-opensta-own-lookups` (OpenSTA against 21 lookups per edge within 1%); the [[fault]] ring_stages_pair of signoff/alvos.toml builds the deck two stages short and must fail `ring-ngspice-stage-ratio` | built in the ring's issue; CI's signoff run applies the fault |
| DR-2 | sens faults scale the quotient and the central difference alike and pass a relative gate | tests/sens.test holds signed absolute values: `sens-table2-hand-values` (the PSIJ correlation paper's Table 2, +13.78 ps/mV end points and +14.27 ps/mV central at 0.79 V, to 0.01 ps/mV) and `sens-nand2-second-simulation` (nand2_2 A->Y fall at 0.0966 ns, 0.0468 pF: each of the three delays against its own hand-written deck within 0.5 %, H0 against the decks' own quotient within 5 %, positive). The faults swap_supply_labels and mv_scale_1000 are `[[fault]]` entries of signoff/alvos.toml whose command is the sens test | built and tested now |
| DR-3 | sens too coarse numerically: one-sided quotient, rounding, loose tolerances | templates/sens.sp: the three supplies in one deck, reltol 1e-5, a step of 1 ps or less, delays read with 7 digits; H0 printed beside the three-point central difference. tests/sens.test `sens-deck-supplies-and-ramp` (the deck's supplies, ramp, step and reltol), `sens-session-gate` (H0 within 5 % of the central difference for all 28 arcs and edges of the session's cells at typ_1p20V_25C) and `sens-slow-corner` (nand2_2 A->Y fall at slow_1p08V_125C within 5 %, more sensitive than at typ_1p20V_25C) | built and tested now |
| DR-4 | temperature inversion looked for on the wrong side of 1.08 V | compare: a supply sweep at the typical process from 1.65 V down to 0.8 V in 17 steps, the slope d(125 C) - d(-40 C) per arc and edge, located by linear interpolation (tests/compare.test `compare-crossing-*`, `compare-inversion-nand2`, and `compare-inversion-second-simulation`, decks of their own 50 mV either side) | built and tested now |
| DR-5 | Yosys cannot map a library without an inverter and a buffer, nor a table longer than its template | writelib.tcl: sg13g2_inv_1 and sg13g2_buf_1 in every library (a library without either is not written, error 805), one `lu_table_template` per table size; tests/yosys.test maps tests/cases/yosys/small.v with each committed library, whose tables are longer than the kit's, and shows that ABC also needs a two-input NAND or NOR (a library of inv_1, buf_1 and xnor2_1 stops on ABC's assertion), so the CI sample holds sg13g2_nand2_1 | built and tested now |
| DR-6 | jtf -check too costly, too short at low frequency, blind to the period form | jtf -check (templates/ripple.sp): three frequencies in the main lobe (f td = 0.1, 0.25, 0.5) on a 32-stage inv_1 chain of td 2.02 ns, 16 fitted edges over at least one ripple period, both \|H\| and \|Hperiod\| within 10% (tests/jtf.test `jtf-ripple-runs`), 434 ngspice CPU seconds for all three chains; fault period_factor_2 fails `jtf-hand-value` | built and tested now |
| DR-7 | compare would read a signoff report that does not exist yet | compare reads the records and the kit only, its histograms included (tcl/alvos/compare.tcl); `alvos hist` prints signoff's reference csv in .ci/run right after `signoff run` (tests/report.test `hist-bins-and-median`, `hist-garbled-number-fails`; tests/cli.test `cli-hist-folder`) | built and tested now |
| DR-8 | the second edge measured from an output still moving | ngspice.tcl and arc.sp: output within 1% of its rail before the second edge, else `unsettled`; spacing from the previous load's transition; one retry at four times, then fail; measure-reader tests (retry fires once, then fails). The chain had read the first edge's transition from a plot already gone, so each window followed the second edge's alone; it now takes the greater of the two (tests/sweep.test `sweep-chain-window-from-greater-transition`, which fails on the earlier deck) | built and tested now |
| DR-9 | the cache key misses files that ngspice loads | deck.tcl: deck header with the sha256 of every .lib/.include file reached, each OSDI binary, .spiceinit, the template and ngspice's version; cache tests (one changed byte of an included model file changes the hash; a folder without `done` is run again) | built and tested now |
| DR-10 | three-state arcs never planned; an enable pin taken as a side state | tests/logic.test: side states need `three_state` false (sg13g2_ebufn_2), enable and disable arcs planned with `timing_type`, planned set equal to the kit's | planner built and tested now; the three-state cells wait on their `brief:cell` rows and on `brief:three-state-disable-measure` |
| DR-11 | midpoint checks and grid insertions missing from the budget | the grid study (study.tcl, `alvos midpoints`), revised by RV-1 and RV-11 to RV-14 below: each study report (reports/midpoints-CORNER.md) gives the kit grid's midpoint errors, the final grids and the cost in points and CPU seconds per cell; the CI sample is chosen from the final sweep's measured cost (the README, section 10), and CI's time on two cores is split by step, deck and test file in the README, section 10.1 | built; measured at the seven locked corners by the studies of 2026-12-22 23:38 UTC, at 4.60 to 4.73 times the final grid's points (budget: DR-18) |
| DR-12 | two processes sharing a run folder; a bare load read as farads; points far off the grid | run folders build/run/PID-wNN (ngspice.tcl); bare `-load` in the kit's Liberty unit (tests/units.test); table lookup refuses a point outside the grid (tests/table.test) | built and tested now; `sens -slew`/`-load` are refused more than twice beyond the arc's kit grid (tests/sens.test `sens-point-limits`, just inside and just past each end, and `sens-bare-values-in-kit-units`) |
| DR-13 | a cached re-run too slow when kit files are hashed for every deck | deck.tcl: the kit files' hashes computed once per process; the cached re-run of the sweep | built now; its time comes from the sweep run |
| DR-14 | jtf's period null cannot be fitted: at f = 1/Tclk every launch sees the same ripple phase | the fit is refused where the Gram determinant of its columns is under 0.1, naming the one-phase or alternate-phase case (tests/jtf.test `jtf-fit-one-phase`, `jtf-fit-alternate`, `jtf-fit-gram-limit`); at f = 1/Tclk the peak-to-peak period displacement over 16 edges is judged, under a tenth of 2 H0 a, and the flank run at f Tclk = 0.8 within 10% (`jtf-ripple-runs`; reports/jtf-check.md: 0.0008 and 1.0028) | built and tested now |
| DR-15 | the ring's added supplies have no refined grid, so nand2_2 would be left out there | grid studies of sg13g2_nand2_2, sg13g2_inv_1 and sg13g2_buf_1 at typ_1p08V_25C, typ_1p32V_25C and typ_1p65V_25C; at any other corner without a study of its own, write-lib sweeps on the grids file of the studied corner of its process nearest in supply, then in temperature (grids.tcl), runs a check round there (every interval midpoint run directly and judged against the swept tables on half the arcs bar, study.tcl), writes the verdicts to build/check/CORNER.grids.tsv and writes only the cells that pass; a grids file of another corner is refused by midpoints (1203), by write-lib's `-grids` unless it is the file so picked (1002) and by write-lib's library reader (806) | built in this issue. tests/study.test `grids-source-nearest-below`, `grids-source-nearest-above`, `grids-source-own-process`, `grids-source-own-study`, `grids-study-of-another-corner-fails`; tests/cli.test `cli-write-lib-grids-of-another-corner-fails`; tests/writelib.test `writelib-grids-of-another-corner-fails`. tests/cli.test `cli-write-lib-unstudied-corner` runs the check round (`write-lib -vdd 1.3` on typ_1p32V_25C's grid). The studies at the three supplies (runs of 2026-12-23 06:34 to 06:43 UTC) passed every arc, and their grids files are committed. CI writes the ring's libraries there and signoff/ring.toml judges them; the ring at those supplies is in reports/ring-sg13g2_nand2_2.md |
| DR-16 | three-state enable arcs started from DC never cross, since the disabled output floats between the rails | arc.sp: a `three_state_enable` transient holds the output at the other rail before its edge (`.ic`), and every other arc keeps the DC start (the plan, section 3) | not built; the sweep refuses three-state arcs with 902 naming `brief:three-state-disable-measure`, and sg13g2_ebufn_2, _4, _8 and sg13g2_einvn_2, _4, _8 wait on their `brief:cell` rows |
| DR-17 | a ring configuration inherits all seven locked corners, where the ring's cell is not written | sg13g2_nand2_2 joins the CI sample, named once in signoff/alvos.toml (`[library]` `cells`) and read from there as the default cells of sweep and write-lib (cli.tcl); tests/cli.test `cli-ci-sample`, `cli-ci-sample-garbled-fails`, `cli-ci-sample-missing-fails` | built in this issue: the CI sample's grid studies of 2026-12-23 passed every arc at the seven locked corners, and CI's signoff run writes nand2_2 at each of them. signoff/ring.toml judges the ring's libraries (nand2_2, inv_1 and buf_1) at the seven locked corners and at typ_1p08V_25C, typ_1p32V_25C and typ_1p65V_25C, the same cells at all ten, and CI runs it |
| DR-18 | the full-library budget contradicts the measured study cost | the plan, section 8, restated from the measured cost: a grid study costs at most 6 times the final grid's points; the full library (58 cells at seven corners) sweeps in about 2.1 to 2.7 h on 8 cores, and its grid studies, run once and committed, take about 10 to 13 h on 8 cores, split by cell family across issues (scaled from 116 to 150 core-minutes per corner for ten cells in the first studies); the per-point line states two transients a point | plan restated. Each study report gives its points and CPU seconds per cell (its "Cost" section); the studies of 2026-12-22 23:38 UTC took 4.60 to 4.73 times. Since this issue each output edge runs a coarse transient before the measured one, so the plan's per-point figures predate the present deck: the CI sample's studies of 2026-12-23 took 0.188 to 0.233 CPU seconds a point against 0.169 to 0.213 before, at 4.69 to 4.84 times the final grid's points (the README, section 3.2). The pending row `brief:budget:grid-study` is removed, since the plan's present budget of 6 times holds |
| DR-19 | the power window drops energy at large loads and slow slews (nand2_1 at 0.3 pF 4.8 times low) | templates/arc.sp: each measured transient integrates VDD's current from the edge's start until the input ramp has ended and the output lies within 1% of its rail; the energy is that supply energy less the leakage before the edge over the window and, on a rise, C VDD (v_end - v_start) (sweep.tcl `energy`); tests/power.test `power-energy-by-hand`, `power-energy-rail`, `power-window-ends`, and against decks integrated to 60 ns `power-nand2-rise-60ns`, `power-buf-fall-60ns` | built in the power issue |
| DR-20 | write_path_spice's deck cannot run as planned: the kit's netlist as `-lib_subckt_file` stops OpenSTA, the stub is included, `.print` of every node, 1e-4 ohm links | tcl/alvos/path.tcl: OpenSTA is given a stub of the kit cells' `.subckt` and `.ends` lines, and the deck's includes become the kit's netlist and the corner's model section, `.print` becomes a crossing and two voltages a path point, the 1e-4 ohm links 1 ohm, and a control block runs the deck on one thread; tests/path.test `path-stub`, `path-edit-deck`, `path-edit-unknown`, `path-deck-edits` (11 links edited without the SPEF, none with it), `path-opensta-within-10pct` | built in this issue: the 28 paths of reports/path.md (seven corners, both launches, with and without chain.spef) lie within -2.45% and +3.77% of their decks |
| DR-21 | the path deck simulates the other sense through xnor2_1, tying a free side pin low | each side input a port set by `set_case_analysis` to the planner's state for the stage's edges (`path-side-states`: b2 = b4 = 1, a3 = 1 on the rising launch and 0 on the falling one); every path point must move in ngspice as in the STA path (`path-figures-edge`, and `path-edge-check`: chain-loose.v, whose s3/A is no port, fails on the rising launch naming s3); the own deck tests/cases/path/path.sp takes its side values from the planner (`path-second-simulation`, within 0.004% of the write_path_spice deck) | built in this issue |
| DR-22 | the SDF round trip misses 0.1% on a path with `when` arcs | `write_sdf -digits 6` under plain case analysis; each IOPATH against OpenSTA's delay of its arc within 0.1% (`path-sdf-iopaths`, `path-iopath-bar` just past and just inside the bar); the SDF's whole-path arrival printed beside the plain Liberty arrival, not judged | built in this issue: every IOPATH equals its arc's delay at the six digits written; the arrivals differ by -0.17% to +1.30% without wires and +4.55% to +6.43% on the rising launch with them (the README, section 13) |
| DR-23 | the growth plan's counts and costs: mux4_1 alone 64 arc-states, 4.0 to 5.2 h on 8 cores | the plan, sections 8 and 10, names each family's cells and budgets them by arc-states, mux4_1 a family of its own | built for the inverter, buffer, delay, NAND and NOR family (21 cells, 41 arc-states): its studies of 2026-12-24 cost 2.43 to 3.28 core-minutes an arc-state a corner and 12.9 core-hours in all, against the plan's 4.3 to 5.6 and 2.6 to 3.3 h on 8 cores (README, section 3.2), and signoff/full.toml passed the 31 cells; built for the AND, OR, XOR and mux2_2 family (14 cells, 46 arc-states): its studies of 2026-12-24 cost 1.54 to 2.39 core-minutes an arc-state a corner and 10.2 core-hours in all, against the plan's 4.3 to 5.6 and 2.9 to 3.8 h on 8 cores (README, section 3.2), and signoff/full.toml passed the 45 cells (2026-12-24 22:00 UTC); built for the AND-OR and OR-AND family (6 cells, 53 arc-states): its studies begun on 2026-12-24 cost 2.69 to 3.30 core-minutes an arc-state a corner (a221oi_1 alone 3.39 to 4.54) and 18.4 core-hours in all, against the plan's 4.3 to 5.6 and 3.3 to 4.3 h on 8 cores (README, section 3.2), and signoff/full.toml passed the 51 cells (reports/full-signoff.md, 2026-12-25 01:11 UTC). Issues 30 and 31 grow the rest; every cell not yet written stands on its `brief:cell` row |
| DR-24 | einvn timing types, leakage states and power templates | the einvn rows of signoff/pending list the kit's `three_state_enable_rise` and `three_state_disable_rise` against the planner's types, as `when` differences are listed; write-lib writes a `power_lut_template` per power table size (tests/writelib.test `writelib-power-templates`) in the energy unit `voltage_unit`^2 x `capacitive_load_unit` (`writelib-power-units`, `power-report-power-by-hand`), and leakage in every input state with `cell_leakage_power` their mean (`writelib-leakage-mean`) | the power templates, unit and leakage states are built in the power issue; the three-state cells wait on issue 31, where einvn's leakage in its disabled states is listed as a kit difference |

## Review of what landed

The table gives each finding of the review of what landed with what carries it and its
status.

| RV | finding | carried by | status |
|---|---|---|---|
| RV-1 | the once-refined grid misses the bound between grid points (up to -10.7% at loads under 10 fF) | the grid study's loop on the refined grid itself (study.tcl); tests/study.test: insertion at 2.51% and not at 2.49%, at 1.01 ps and not at 0.99 ps (`study-insert-at-2.51pct`, `study-none-at-2.49pct`, `study-insert-at-1.01ps`, `study-none-at-0.99ps`), the square-root bend of the plan, section 6, refined in two rounds (`study-sqrt-bend-two-rounds`); the studies (reports/midpoints-CORNER.md) and signoff's arcs check of the written libraries (reports/full-signoff.md) | built; run at the seven locked corners by the studies of 2026-12-22 23:38 UTC under the first limits (RV-11); the last run of signoff/full.toml (2026-12-23 00:58 UTC) passed all 1247 arcs items, with the cells that failed their check round left out |
| RV-2 | a failed run is cached as done: an exit 1, a killed ngspice, a nan or garbage result read back on every later run | only a clean run is cached (alvos::ngspice::outcome: exit 0 and every result a finite number), with its failed measures and aborted transients kept as failed (RV-14); anything else fails its points with ngspice's line and leaves no entry. tests/sweep.test with the fake ngspice: `sweep-exit1-not-cached`, `sweep-killed-not-cached`, `sweep-nan-not-cached`, `sweep-garbage-pincap-not-cached`, `store-crash-not-done`, `outcome-inf-not-clean` | built and tested now |
| RV-3 | a crashed transient taken for a slow output (no-cross, retried) | arc.sp and pincap.sp echo the part of each transient's span left unrun (e1_K, e2_K) after clearing the plots before it; a point whose transient stopped short fails with the line ngspice printed before "simulation(s) aborted", in order, and is not retried; only a clean run without a crossing is no-cross. tests/sweep.test `sweep-aborted-transient-fails-cached`, `outcome-aborts-in-order`, `sweep-result-aborted`, `sweep-result-no-e2` | built and tested now |
| RV-4 | write-lib replaces a good library with a partial one | the library goes to a temporary name with the process id and is renamed only when whole (files.tcl); no library without inv_1 and buf_1 (805). tests/writelib.test `writelib-failed-inv-keeps-good-file` | built and tested now |
| RV-5 | a study of some cells rewrote every cell's committed grid | grids.tcl merges the study's lines by (cell, pin, output) into the file given by `-grids`; tests/study.test `grids-merge-keeps-other-cells` | built and tested now |
| RV-6 | output and input paths give wrong success or raw Tcl errors | -out naming a folder or lying under a file (804, checked before the sweep), a build folder that cannot be made (601), a cache entry with `done` and no measure.tsv (904), hist on a folder (1102). tests/writelib.test `writelib-out-folder-fails`, `writelib-out-under-file-fails`; tests/cli.test `cli-write-lib-out-folder`, `cli-hist-folder`; tests/sweep.test `sweep-build-under-file`, `cache-done-without-measure-fails`; tests/files.test. A read-only build folder was not tried: the tests run as root here, for whom the mode bits do not stop a write; the folder under a file takes the same path through the code | built and tested now |
| RV-7 | a truncated kit Liberty reported as an unknown cell; a 500 % threshold accepted | a file whose library group is never closed is reported truncated (203) before any cell is looked up; the header's thresholds must lie strictly between 0 and 100 %, each lower slew threshold under its upper one, the derate in (0, 1] (405). tests/liberty.test `liberty-read-cut-before-inv`; tests/kit.test `kit-threshold-500-fails`, `kit-threshold-just-inside`, `kit-threshold-at-ends-fails`, `kit-slew-thresholds-swapped-fails`, `kit-derate-range` | built and tested now |
| RV-8 | two sweeps on one build race on fixed temporary names | every temporary name carries the process id (files.tcl): cache entries, records, grids, reports, Liberty. tests/files.test `files-write-other-temporary` (deterministic); tests/sweep.test `sweep-two-at-once` (two processes, four builds each; with fixed names it failed in 1 of 3 runs here, so only the first case catches the race every time). What two sweeps on one build do is in the README, section 6 | built and tested now |
| RV-9 | thresholds and derate tested only at the kit's values | a made-up header (derate 0.5, rise slews 10/90 %, fall 30/70 %, inputs 40/60 %, outputs 45/55 %) against hand values: tests/sweep.test `sweep-made-up-ramps`, `sweep-made-up-meas-lines`, `sweep-made-up-transitions` | tested now |
| RV-10 | braced lists split by the shell; no limits in the written Liberty | cli.tcl joins a braced list back (tests/cli.test `cli-braced-list-split-by-shell` and the cases after it); each line of the typical session parses as bash hands it over: the sweep line gives six cells at twenty corners (`cli-session-sweep-corners`), which `sweep -corners` sweeps in one pool (the session's sweep of 2026-12-23 00:56 UTC, reports/temperature-session.md; one `-grids` file for several corners is refused with 901, tests/sweep.test `sweep-one-grids-file-many-corners-fails`), the sens line runs (`cli-session-sens`), `write-lib -vdd mid` writes typ_1p35V_25C (`cli-session-write-lib-vdd`), and the ring line parses into 21 stages at the six typical supplies (`cli-session-ring`) and runs in tests/ring.test, the session's jtf line prints its table (`cli-session-jtf`), and compare, not built yet, stops with 1003 naming its pending row (`cli-session-compare`, `cli-not-built-rows-pending`); write-lib writes each output's `max_capacitance` and the library's `default_max_transition` and `default_max_capacitance` from the grid (tests/writelib.test, with OpenSTA reporting a load past `max_capacitance`) | built and tested now |
| RV-11 | the loop runs out of rounds and its last grid is never checked | geometric-mean insertion, at most 6 rounds, and no split of an interval whose index values lie within a ratio of 1.2 (under the first limits, 4 rounds and 4 insertions inside one kit interval, three of the four insertions in nand2_2's first load interval, which spans a ratio of 47, went below 7 fF); then the check round on the sweep of the final grid, which also fails an arc whose grid points differ between the loop's deck and the sweep's by more than 0.25%; an arc that misses there is left out (write-lib reads the grids file's check). The arc deck's step now follows each point's own coarse run, so a point gives the same values in either deck (the first studies differed by up to 0.76% at typ_1p20V_25C and 2.2% for buf_8 at fast_1p65V_m40C). tests/study.test `study-stops-after-six-rounds`, `study-step-stops-at-ratio`, `study-ratio-just-within`, `study-ratio-just-past`, `study-bend-five-in-one-interval`, `study-agreement-greatest-both-ways`; tests/sweep.test `sweep-loop-and-chain-agree` (one inv_1 point in the sweep's chain and alone, as the loop runs it, within 0.25%); tests/writelib.test `writelib-check-failed-left-out` | built and tested in this issue; the check round's 0.25% gate has tests/study.test `study-repeat-just-past` and `study-repeat-just-within`. Under the first limits (studies of 2026-12-22 23:38 UTC) nand2_2 A->Y failed its check round at all seven locked corners; under the present limits (studies of 2026-12-23) every arc of the ten studied cells passed at the seven locked corners, and signoff/full.toml ended SIGNOFF PASS (reports/full-signoff.md) |
| RV-12 | the written default tables are never checked between points | the loop judges each default table against the greatest of the side states' direct runs at every midpoint; tests/study.test `study-crossing-states-default-misses`; tests/library.test puts xnor2_1's B=1 delay in its own `when` table against a hand-written deck | built and tested now |
| RV-13 | sens's default point moves with the grid, so a table across corners compares loads | sens takes the kit's own middle index values of the arc (the fourth of seven of its index_1 and index_2, from the typical corner's file), the same at every corner, and prints them with each result. tests/sens.test `sens-kit-point` (0.3294 ns with 0.0648 pF for a21oi_1 and 0.1296 pF for nand2_2) and `sens-slow-corner` (one point at both corners) | built and tested now |
| RV-14 | every round reruns the whole table; a repeatable failed point reruns on every write-lib | the loop runs only points not run before (its store, by arc, state, slew and load), and the report gives the points and CPU seconds run; the cache part is issue 7's (RV-2) | built; the studies of 2026-12-22 23:38 UTC cost 4.60 to 4.73 times the final grid's points, within the plan's present budget of 6 times (DR-18) |

## Cases of the second review of the plan

Cases from the second review of the plan that held, each with what the plan now says and
where it stands. Rows named here are those of `signoff/pending`.

### 1. Only the CI sample is ever judged

**Case.** CI can afford to sweep and judge only a small fixed sample of cells. The full
library (58 cells at seven corners) never passes through `signoff`, so a cell outside the
sample could lose its pending row and reach users with tables that are badly off between
grid points, while the verdict still reads `SIGNOFF PASS`.

**Plan now.** A second configuration, `signoff/full.toml`, judges every built cell at all
seven corners. It is run whole outside CI before each release. A cell's `brief:cell` row
is removed only after that run has passed for the cell at all seven corners.

**Stands.** Built: `signoff/full.toml` names the ten studied cells at every corner. Its
last run (2026-12-23 00:58 UTC, reports/full-signoff.md, on the grids of the studies of
2026-12-22 23:38 UTC) had a library at each of the seven corners and ended SIGNOFF OPEN.
write-lib left a cell out of a corner's library 17 times, and each stands as an
`alvos-full:liberty:CELL/CORNER/present` row: sg13g2_nand2_2 at all seven corners,
sg13g2_xnor2_1 at five, sg13g2_nor3_1 at two, and sg13g2_nand2_1, sg13g2_nor2_1 and
sg13g2_a21oi_1 at fast_1p65V_m40C. sg13g2_inv_1, sg13g2_buf_1, sg13g2_mux2_1 and
sg13g2_buf_8 passed at all seven, and their `brief:cell` rows are gone. The other six
studied cells keep theirs, as does every cell not yet characterised.

### 2. sens does not say which side state it measures

**Case.** An arc with several side states (an XOR input, B1 of sg13g2_a21oi_1) has one
delay per state. Without a named state, two users get different ps/mV figures for the same
arc, and taking the slowest state at each supply separately can mix states and give a
slope that belongs to neither. A NAND2 test, with one state per pin, cannot show this.

**Plan now.** `sens` takes `-when`. By default it picks the slowest side state at V0,
holds that state and the input edge at all three supplies, and prints the state with the
result.

**Stands.** Built. `sens -when` names a state by its text (`A1=0,A2=1`) or by a Liberty
expression true in it alone (`!A1 & A2`); by default the state of greatest delay at V0 is
held, with its input edge, at all three supplies, and the delays of every state at V0 are
printed with the result. tests/sens.test `sens-slowest-both-orders`, `sens-when-forms`,
`sens-when-unknown`, `sens-when-two` and `sens-when-a21oi` (a21oi_1 B1->Y in ngspice).

### 3. A three_state_disable arc cannot be measured as a delay

**Case.** When the enable pin turns a three-state driver off, the load capacitor keeps the
output at its rail, so the output never crosses a delay or slew threshold. Every disable
point would end as `no-cross`, the retry cannot help, and no three-state cell could be
written. A pull element chosen ad hoc would set the delay by its own value.

**Plan now.** `arc.sp` gets a separate disable measurement: pull element and value,
starting rail and thresholds, taken from the definition `signoff` uses and stated in the
plan. `signoff`'s own help does not define this measurement: its arcs check says only
that delays follow the library's thresholds and driver waveform and that an enabled output
starts at the other rail. The definition is to be read from `signoff`'s first run on a
three-state cell (sg13g2_ebufn_2) before the measurement is built.

**Stands.** Pending, row `brief:three-state-disable-measure`. The planner already plans
the enable and disable arcs (DR-10).

### 4. Corner names keep only 10 mV of the supply

**Case.** A numeric supply was named to 10 mV, so 1.196 V and 1.204 V both became
`typ_1p20V_25C`, the name of the shipped 1.20 V corner. The two runs would overwrite each
other's records and write libraries of one name.

**Plan now.** `kit.tcl` builds a corner name from the process, the full supply and the
temperature, adding supply digits when the supply is not a whole 10 mV: 1.196 V at the
typical process and 25 °C is `typ_1p196V_25C`. `tests/kit.test` names two supplies
1 mV apart and expects two names.

**Stands.** Fixed: `alvos::kit::corner_name` in `kit.tcl`; `tests/kit.test` checks 1.196 V and 1.197 V give two names, 1.20 V stays `typ_1p20V_25C`, and a supply below 0.1 mV resolution fails.
