# ALVOS

ALVOS (Arc-Level VOltage Sensitivity) is for shuttle teams who put ring oscillators on
SG13G2 test chips and must know whether sg13g2_stdcell's supply and temperature behaviour
can be trusted. It characterises the library's combinational cells in ngspice, arc by arc,
and writes Liberty from its own runs, so that the kit's tables can be checked against the
transistors and libraries can be made for supplies the kit does not ship.

## Built now

- kit reader: corners, thresholds, units, pins, functions, arcs and grids from the kit's
  Liberty, area from its LEF;
- arc planner: side states, sense and `when` groups from each output's `function` and
  `three_state`;
- ngspice sweep: one deck per cell and corner from `templates/arc.sp` (each output edge a
  transient of its own, from the DC state before its input edge), a job pool and a cache
  keyed by the deck's hash;
- corners (`-corners shipped|mid|NAME..`, `-temp {..}`): the kit's six corners from the
  `operating_conditions` of its Liberty files, `mid` (1.35 V, the midpoint of the two
  typical supplies, at the typical process and 25 C, which the kit does not ship) and, for
  each process and supply among them, one corner per `-temp` temperature; a corner beyond
  the models' range (-40 to 125 C, LV supply up to 1.65 V, SG13G2 Process Specification,
  sections 1.2 and 2.1) is run and says so in every line and record of it;
- the grid study (`alvos midpoints`): from the kit's grid, every interval midpoint of every
  table write-lib writes is run directly, index values are inserted where a midpoint
  misses half of signoff's arcs bar, and a check round on the sweep of the final grid
  decides which arcs may be written; grids/CORNER.tsv holds the result at each of the
  seven locked corners and reports/midpoints-CORNER.md each run. A corner without a study
  of its own sweeps the grid of the locked corner of its process and supply, else the
  typical corner's, and its records say which;
- write-lib at any corner and at `-vdd mid|shipped|VOLTS`, with each output's
  `max_capacitance` and the library's `default_max_transition` and
  `default_max_capacitance` from the characterised grid, for the ten studied cells
  (sg13g2_inv_1, sg13g2_buf_1, sg13g2_nand2_1, sg13g2_nor2_1, sg13g2_nand2_2,
  sg13g2_a21oi_1, sg13g2_nor3_1, sg13g2_xnor2_1, sg13g2_mux2_1, sg13g2_buf_8); a cell
  whose check round failed at a corner is left out there (signoff/pending names each);
- the temperature table (`alvos temperature-table`, reports/temperature-session.md): the
  delay of each session cell's first arc at the kit's middle index values against
  temperature at each shipped supply, from the records of the brief's sweep line;
- a Yosys map test (tests/yosys.test) of every committed library.

Everything else of the plan stands in `signoff/pending`, one row each with its reason.

## Commands

    ./alvos write-lib      # the main job on its default, the CI sample: sweeps sg13g2_inv_1,
                           # sg13g2_buf_1, sg13g2_nand2_1 and sg13g2_xnor2_1 at typ_1p20V_25C
                           # on grids/typ_1p20V_25C.tsv (cached) and writes
                           # build/lib/alvos_typ_1p20V_25C.lib
    tclsh tests/all.tcl    # the tests

Other commands (`./alvos help`):

    ./alvos write-lib -corners "shipped mid"
                           # the CI sample at the seven locked corners, in one pool:
                           # build/lib/alvos_CORNER.lib each (CORNER in -out stands for
                           # the corner's name)
    ./alvos write-lib -vdd mid -out lib/alvos_mid.lib
                           # 1.35 V at typ and 25 C; -vdd 1.3 gives typ_1p30V_25C, -vdd
                           # shipped the kit's six supplies, each at the process and
                           # temperature of -corner (typ_1p20V_25C by default)
    ./alvos sweep -cells {sg13g2_nand2_2 sg13g2_nor3_1 sg13g2_a21oi_1 sg13g2_xnor2_1 sg13g2_mux2_1 sg13g2_buf_8} -corners shipped -temp {-40 27 125}
                           # the brief's sweep line: records of twenty corners under
                           # build/sweep/CORNER/, one progress line a deck
    ./alvos temperature-table
                           # reports/temperature-session.md from those records
    ./alvos midpoints -corner slow_1p08V_125C -jobs 7
                           # the grid study of the ten studied cells at one corner; merges
                           # its arcs into grids/CORNER.tsv, writes reports/midpoints-CORNER.md
    ./alvos sweep -cells {sg13g2_nor3_1 sg13g2_mux2_1} -grids kit
                           # records on the kit's grid alone

A braced list may be typed as the shell splits it (`-cells {a b}`) or quoted. In bash, an
arc needs quotes, `'sg13g2_a21oi_1/B1->Y'`: unquoted, bash reads `>Y` as a redirection
into a file named Y. write-lib writes a cell only where the grids file holds a passing
check round of the grid it was swept on; a cell without one is left out and named on
stderr with the reason.

The specification's other commands (`sens`, `ring`, `jtf`, `compare`) are not built yet:
they stop with ALVOS-1003, naming the row of `signoff/pending` they wait as.

## Failed runs, the cache and two runs at once

A deck's results are cached under build/cache by the hash of its text only when ngspice
ran cleanly: exit 0 and every printed result a finite number. Such a run may still hold a
point without a crossing (`no-cross`, run once more with four times the window) or whose
transient ngspice aborted (failed with ngspice's line, e.g. "Timestep too small"); these
fail the same way again and stay cached. A run that exited non-zero, was killed or printed
nan or garbage fails every point of its deck with ngspice's own line and is run again next
time. Files are written whole: to a temporary name carrying the process id, then renamed.

Two sweeps on one build folder do not wait for each other: each runs, in its own run
folders, every deck not cached when it reaches it, so both may simulate the same decks.
Each cache entry and record file is written whole, and the later copy stands; both copies
come from the same deck text, so they hold the same results.

## CI sample

A fixed list chosen by measured cost: sg13g2_inv_1 and sg13g2_buf_1 (every library holds
them: ABC cannot map without an inverter and a buffer), sg13g2_nand2_1 (ABC stops on an
assertion without a two-input NAND or NOR: tests/yosys.test) and sg13g2_xnor2_1, the
cheapest studied cell that is non-unate and has `when` groups. CI sweeps it at the seven
locked corners. Sweep CPU seconds of the final grids, summed over the seven corners, from
the grid studies of 2026-12-22 23:38 UTC (reports/midpoints-CORNER.md, measured while
seven studies shared the 8 cores): inv_1 84.5, buf_1 65.0, nand2_1 324.0 and xnor2_1
1141.6, 1615 in all; mux2_1, the other studied cell with a non-unate pin and `when` groups,
1293.4.

## Requirements

- tclsh 8.6, tcllib and tcllib-critcl (the compiled sha256)
- ngspice with the kit's OSDI models, and GNU time (Debian package `time`), which measures
  each run's CPU seconds
- `$PDK_ROOT` holding `ihp-sg13g2`
- OpenSTA (`sta`) and Yosys, for the tests
- `signoff`, a tool the project needs: it judges every written library against fresh
  ngspice runs.

## Sign-off

    signoff run signoff/alvos.toml     # the CI sample at the seven locked corners (CI runs it)
    signoff run signoff/full.toml      # every studied cell at the seven corners, outside CI,
                                       # after ./alvos write-lib -cells "{...}" -corners "shipped mid" -out build/lib/full/alvos_CORNER.lib

Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing
item stands on `signoff/pending`. CI runs `.ci/run`: the tests, a fresh sweep and write-lib
of the CI sample at the seven locked corners, and `signoff run` whole. The last run of
signoff/full.toml is reports/full-signoff.md.
