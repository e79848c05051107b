# ALVOS

ALVOS (Arc-Level VOltage Sensitivity) is for shuttle teams who put ring oscillators on
SG13G2 test chips and must know whether the supply and temperature behaviour of
sg13g2_stdcell can be trusted. It characterises the library's combinational cells in
ngspice, arc by arc, and writes Liberty from its own runs. The kit's tables can then be
checked against the transistors, and libraries can be made for supplies the kit does not
ship. It also gives each arc's delay sensitivity to the supply in ps/mV.

## 1. Use

The main job and the tests are run from the project's root.

    ./alvos write-lib      # the main job on its default, the CI sample: sweeps sg13g2_inv_1,
                           # sg13g2_buf_1, sg13g2_nand2_1 and sg13g2_xnor2_1 at typ_1p20V_25C
                           # on grids/typ_1p20V_25C.tsv (cached) and writes
                           # build/lib/alvos_typ_1p20V_25C.lib
    tclsh tests/all.tcl    # the tests

The other commands are listed by `./alvos help`.

    ./alvos write-lib -corners "shipped mid"
                           # the CI sample at the seven locked corners, in one pool:
                           # build/lib/alvos_CORNER.lib each (CORNER in -out stands for
                           # the corner's name)
    ./alvos write-lib -vdd mid -out lib/alvos_mid.lib
                           # 1.35 V at typ and 25 C; -vdd 1.3 gives typ_1p30V_25C, -vdd
                           # shipped the kit's six supplies, each at the process and
                           # temperature of -corner (typ_1p20V_25C by default)
    ./alvos sweep -cells {sg13g2_nand2_2 sg13g2_nor3_1 sg13g2_a21oi_1 sg13g2_xnor2_1 sg13g2_mux2_1 sg13g2_buf_8} -corners shipped -temp {-40 27 125}
                           # the session's sweep: records of twenty corners under
                           # build/sweep/CORNER/, one progress line a deck
    ./alvos temperature-table
                           # reports/temperature-session.md from those records
    ./alvos midpoints -corner slow_1p08V_125C -jobs 7
                           # the grid study of the ten studied cells at one corner; merges
                           # its arcs into grids/CORNER.tsv, writes reports/midpoints-CORNER.md
    ./alvos sweep -cells {sg13g2_nor3_1 sg13g2_mux2_1} -grids kit
                           # records on the kit's grid alone
    ./alvos sens -arc 'sg13g2_a21oi_1/B1->Y' -edge fall
                           # H0 and the central difference of one arc and output edge
                           # at typ_1p20V_25C
    ./alvos sens -cells {sg13g2_nand2_2 sg13g2_nor3_1 sg13g2_a21oi_1 sg13g2_xnor2_1 sg13g2_mux2_1 sg13g2_buf_8} -corners shipped -out reports/sens-session.md
                           # every arc and output edge of the session's cells at each
                           # corner's supply, and the committed report
    ./alvos sens -points tests/fixtures/psij-table2.txt
                           # the same figures from measured supply and delay pairs

A braced list may be typed as the shell splits it (`-cells {a b}`) or quoted. In bash an
arc needs quotes (`'sg13g2_a21oi_1/B1->Y'`), because unquoted bash reads `>Y` as a
redirection into a file named Y. sens then stops with ALVOS-1402 on the `B1-` that is left
and says to quote the arc.

The plan's other commands (`ring`, `jtf`, `compare`) are not built yet. They stop with
ALVOS-1003, naming the row of `signoff/pending` they wait as.

## 2. What is built

The parts below are built and tested. Everything else of the plan stands in
`signoff/pending`, one row each with its reason.

| part | what it does |
|---|---|
| kit reader | corners, thresholds, units, pins, functions, arcs and grids from the kit's Liberty, area from its LEF |
| arc planner | side states, sense and `when` groups from each output's `function` and `three_state` |
| sweep | one deck per cell and corner from templates/arc.sp, each output edge a transient of its own from the DC state before its input edge, in a job pool with a cache keyed by the deck's hash |
| corners | `-corners shipped`, `mid` or names, and `-temp`, as in section 3 |
| grid study | `alvos midpoints`, as in section 4 |
| write-lib | Liberty at any corner and at `-vdd mid`, `shipped` or a supply in volts, for the ten studied cells, with each output's `max_capacitance` and the library's `default_max_transition` and `default_max_capacitance` from the characterised grid |
| temperature table | `alvos temperature-table`: the delay of the first arc of each session cell at the kit's middle index values against temperature at each shipped supply (reports/temperature-session.md) |
| sens | `alvos sens`, as in section 5 |
| Yosys map test | tests/yosys.test maps a small design with every committed library |

The ten studied cells are sg13g2_inv_1, sg13g2_buf_1, sg13g2_nand2_1, sg13g2_nor2_1,
sg13g2_nand2_2, sg13g2_a21oi_1, sg13g2_nor3_1, sg13g2_xnor2_1, sg13g2_mux2_1 and
sg13g2_buf_8. A cell whose check round failed at a corner is left out of that corner's
library, and signoff/pending names it.

## 3. Corners

The kit's six corners come from the `operating_conditions` of its Liberty files. `mid` is
1.35 V, the midpoint of the two typical supplies, at the typical process and 25 C, which
the kit does not ship. `-temp` adds one corner per temperature for each process and supply
named. A corner beyond the models' range (-40 to 125 C, and LV supplies up to 1.65 V, SG13G2
Process Specification, sections 1.2 and 2.1) is run, and every line and record of it says
so.

## 4. Grid study

From the kit's grid, every interval midpoint of every table that write-lib writes is run
directly. An index value is inserted where a midpoint misses half of signoff's arcs bar,
and a check round on the sweep of the final grid decides which arcs may be written.
grids/CORNER.tsv holds the result at each of the seven locked corners, and
reports/midpoints-CORNER.md reports each run. A corner without a study of its own sweeps
the grid of the locked corner of its process and supply, else the typical corner's, and
its records say which. write-lib writes a cell only where the grids file holds a passing
check round of the grid it was swept on, and names any cell it leaves out on stderr.

## 5. Supply sensitivity

H0 = (d(V0 - dv) - d(V0)) / dv in ps/mV, positive when the delay grows as the supply drops,
as the PSIJ correlation paper defines it (section IV, Table 1). It is printed beside the
three-point central difference at V0 and the three delays. One ngspice deck
(templates/sens.sp) runs V0 - dv, V0 and V0 + dv for each point, with reltol 1e-5 and a
step of 1 ps or less. The options are listed in the table below.

| option | default | meaning |
|---|---|---|
| `-arc CELL/PIN->OUT` | | one arc, quoted in a shell |
| `-edge rise\|fall` | both | the output edge |
| `-corner C` | typ_1p20V_25C | the corner of `-arc`; V0 is its supply |
| `-cells {..}`, `-corners`, `-temp` | | every arc of each cell at each corner |
| `-dv` | 10m | the supply step, in volts |
| `-slew`, `-load` | the kit's middle index values | a bare number is in the kit's ns or pF; more than twice beyond the arc's kit grid is refused |
| `-when` | the slowest state at V0 | a side state by its text (`A1=0,A2=1`) or a Liberty expression true in it alone (`'!A1 & A2'`) |
| `-out FILE` | none | with `-cells`, the report (reports/sens-session.md) |
| `-points FILE` | | measured pairs, one `SUPPLY DELAY` a line (`0.79 8.31ns`) |

The default point is the fourth of seven of the arc's own kit index_1 and index_2
(0.3294 ns, and 0.0648 pF for most cells), the same at every corner. The side state is
held, with its input edge, at all three supplies, and the delays of every state at V0 are
printed with the result. With `-points` the end-point quotient is given, and the central
difference at each inner supply with unequal spacing allowed.

## 6. Failed runs, the cache and two runs at once

A deck's results are cached under build/cache by the hash of its text only when ngspice
ran cleanly, that is exit 0 and every printed result a finite number. Such a run may still
hold a point without a crossing (`no-cross`, run once more with four times the window) or
a transient that ngspice aborted (failed with ngspice's line, e.g. "Timestep too small").
These fail the same way again and stay cached. A run that exited non-zero, was killed or
printed nan or garbage fails every point of its deck with ngspice's own line and is run
again next time. Files are written whole, to a temporary name carrying the process id and
then renamed.

Two sweeps on one build folder do not wait for each other. Each runs, in its own run
folders, every deck not cached when it reaches it, so both may simulate the same decks.
Each cache entry and record file is written whole and the later copy stands. Both copies
come from the same deck text, so they hold the same results.

## 7. CI sample

The CI sample is a fixed list chosen by measured cost. sg13g2_inv_1 and sg13g2_buf_1 are
in every library, because ABC cannot map without an inverter and a buffer. sg13g2_nand2_1
is there because ABC stops on an assertion without a two-input NAND or NOR
(tests/yosys.test), and sg13g2_xnor2_1 is the cheapest studied cell that is non-unate and
has `when` groups. CI sweeps the sample at the seven locked corners. The table gives the
sweep CPU seconds of the final grids, summed over the seven corners, from the grid studies
of 2026-12-22 23:38 UTC (reports/midpoints-CORNER.md, measured while seven studies shared
the 8 cores).

| cell | CPU seconds |
|---|---:|
| sg13g2_inv_1 | 84.5 |
| sg13g2_buf_1 | 65.0 |
| sg13g2_nand2_1 | 324.0 |
| sg13g2_xnor2_1 | 1141.6 |
| sample | 1615 |
| sg13g2_mux2_1, not in the sample | 1293.4 |

## 8. Requirements

The tools below must be installed; .ci/run installs the Debian packages.

| tool | use |
|---|---|
| tclsh 8.6, tcllib, tcllib-critcl | the program; the compiled sha256 |
| ngspice with the kit's OSDI models | every simulation |
| GNU time (Debian package `time`) | each run's CPU seconds |
| `$PDK_ROOT` holding `ihp-sg13g2` | the kit |
| OpenSTA (`sta`), Yosys | the tests |
| `signoff` | judges every written library against fresh ngspice runs |

## 9. Sign-off

`signoff` is a tool the project needs. Only a last line of `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failing item stands on `signoff/pending`.

    signoff run signoff/alvos.toml     # the CI sample at the seven locked corners (CI runs it)
    signoff run signoff/full.toml      # every studied cell at the seven corners, outside CI,
                                       # after ./alvos write-lib -cells "{...}" -corners "shipped mid" -out build/lib/full/alvos_CORNER.lib

CI runs `.ci/run`: the tests, a fresh sweep and write-lib of the CI sample at the seven
locked corners, and `signoff run` whole, whose planted faults include the two of sens. The
last run of signoff/full.toml is reports/full-signoff.md.
