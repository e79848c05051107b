# ALVOS

ALVOS (Arc-Level VOltage Sensitivity) is for shuttle teams who put ring oscillators on
SG13G2 test chips and must know whether the supply and temperature behaviour of
sg13g2_stdcell can be trusted. It characterises the library's combinational cells in
ngspice, arc by arc, and writes Liberty from its own runs. The kit's tables can then be
checked against the transistors, and libraries can be made for supplies the kit does not
ship. It also gives each arc's delay sensitivity to the supply in ps/mV, the period of a
ring oscillator against supply from ngspice and from OpenSTA through ALVOS's Liberty and
the kit's, and the delay of whole timed paths in OpenSTA against the same paths in
ngspice.

The main job and the tests are run from the project's root.

    ./alvos write-lib      # the main job on its default: the CI sample (section 10) at
                           # typ_1p20V_25C on grids/typ_1p20V_25C.tsv (cached), written to
                           # build/lib/alvos_typ_1p20V_25C.lib
    tclsh tests/all.tcl    # the tests

`signoff` is a tool the project needs. Only a last line of `SIGNOFF PASS` is signed off.

## 1. Design

ALVOS reads the kit, runs every measurement in ngspice from its own deck templates, and
writes records, grids and Liberty from the results. The table gives each stage of the data
path with what it reads and writes. The code is in tcl/alvos/.

| stage | reads | writes | code |
|---|---|---|---|
| kit | the kit's Liberty files, LEF and SPICE netlist under `$PDK_ROOT/ihp-sg13g2` | corners, header (units, thresholds, derate), pins, functions, arcs and grids, in memory | kit.tcl, liberty.tcl, units.tcl |
| arc plan | each output's `function` and `three_state` | side states, `timing_sense` and `when` of every arc, in memory | logic.tcl |
| decks | templates/arc.sp, templates/pincap.sp, templates/sens.sp and the planned points | one arc deck and one pin-capacitance deck per cell and corner, each headed by the hashes of the files ngspice reads | deck.tcl, sweep.tcl |
| ngspice runs | the decks | logs in build/run/PID-wNN, one folder a worker | ngspice.tcl |
| cache | each clean run | build/cache/HH/HASH/ | sweep.tcl |
| records | the cached results | build/sweep/CORNER/CELL.tsv, CELL.power.tsv, CELL.pincap.tsv, CELL.pinpower.tsv and CELL.leakage.tsv | sweep.tcl, records.tcl |
| grid study | the kit's grid, direct runs at the interval midpoints, the sweep of the final grid | grids/CORNER.tsv, reports/midpoints-CORNER.md | study.tcl, grids.tcl, report.tcl |
| check round | the grids file of another corner's study, the sweep, direct runs at the midpoints | build/check/CORNER.grids.tsv | study.tcl, cli.tcl |
| Liberty | the records, the check verdicts of the corner's grids file, the kit's header | build/lib/alvos_CORNER.lib | writelib.tcl, liberty.tcl |
| sign-off | the libraries, signoff/alvos.toml | build/signoff/NAME/report.json | `signoff` |
| sens | runs of templates/sens.sp | the figures on stdout, reports/sens-session.md | sens.tcl |
| temperature table | the records | reports/temperature-session.md | report.tcl |
| ring | templates/ring.sp, sta/ring.tcl, the libraries of the ring's cell | the period table on stdout, reports/ring-sg13g2_nand2_2.md | ring.tcl |
| jtf | its options; with `-check`, runs of templates/ripple.sp | the transfer table and its nulls on stdout; with `-check`, the ripple table and reports/jtf-check.md | jtf.tcl |
| compare | the kit's Liberty tables, the records, runs of templates/sens.sp for the inversion search | the findings on stdout, the report (reports/compare-session.md) | compare.tcl |
| path | a gate-level netlist, its SPEF, sta/path.tcl, the libraries of its cells, OpenSTA's write_path_spice decks | the path table on stdout, reports/path.md | path.tcl |

### 1.1 Arc plan

A side state of an arc is an assignment of the other inputs under which the output
follows the related pin while the `three_state` expression is false. Each state is
positive or negative unate, and the arc's `timing_sense` follows from its states. An arc
with more than one state gets a `when` group per state. The planner also plans the
`three_state_enable` and `three_state_disable` arcs, but the sweep does not measure them
yet. Sequential cells and cells without a timing arc are refused by name.

The leakage states are every assignment of the inputs. tests/logic.test compares the
planned (`related_pin`, `timing_type`, `when`) groups and leakage states with the kit's
typ_1p20V_25C library: the groups of inv_1, buf_1, nand2_2, a21oi_1, mux2_1, ebufn_2,
the 21 cells of the inverter, buffer, delay, NAND and NOR family and the 14 of the AND,
OR, XOR and mux2_2 family, and the leakage states of inv_1, nand2_1, nor3_1 and the
families. The timing_sense of the families' groups is compared too, and equals the
kit's. A kit leakage `when` that names the output ("A&!Y" in inv_2) is read with the
output's function, so it holds the one state the planned `when` holds. The six cells of
the AND-OR and OR-AND family (a21o_1, a21o_2, a21oi_2, o21ai_1, a22oi_1, a221oi_1) and
mux4_1 are compared by the side states each `when` group holds, because the kit's
`when` may name the constants of a state ("(A2 * !B1 * B2 * !C1)" in a221oi_1, where the
planner writes "(!B1 * B2)"); a221oi_1's A1, A2, B1 and B2 groups so hold the kit's
states. The table below gives every difference found in those comparisons.

| cell | planned | kit |
|---|---|---|
| sg13g2_nor3_1, sg13g2_nor3_2 | 8 leakage states, one for each assignment of A, B and C | 7 leakage groups: "B&C" holds both A=0 and A=1 |
| sg13g2_a21o_1, sg13g2_a21o_2 | A1->X and A2->X have one side state each (A2=1 or A1=1, with B1=0): the group without `when` only | a `when` "!B1" group on A1 and on A2 besides it, holding that state |
| sg13g2_o21ai_1 | B1->Y: three `when` groups, A1 A2 = 01, 10 and 11 | one, "(!A1 * A2)"; A1=1 has no `when` group |
| sg13g2_a22oi_1 | A1->Y: three `when` groups (A2=1; B1 B2 = 00, 01, 10), A2->Y likewise; B1->Y: three (B2=1; A1 A2 = 00, 01, 10), B2->Y likewise | A1: one, "(A2 * B1)", which holds B1=1, B2=0 only; A2: one, "(A1 * B1)"; B1 and B2: two each, "(A1 * !A2)" and "(!A1 * A2)"; A1=A2=0 has none |
| sg13g2_a221oi_1 | C1->Y: nine `when` groups (A1 A2 and B1 B2 each 00, 01, 10) | five: A1 A2 B1 B2 = 0101, 0110, 1001 and 1010 have none |
| sg13g2_a221oi_1 | 32 leakage states, one for each assignment of the five inputs | 27 leakage groups: one holds the six states with C1=0 of A1 A2 B1 B2 = 0001, 0010, 0100, 0101, 1000 and 1001 |
| sg13g2_mux4_1 | S0->X: 16 `when` groups of five pins, one a side state (S1=0 with A0 != A1, or S1=1 with A2 != A3, the two other data pins free); S1->X likewise | four on S0 of three pins ("(!A0 * A1 * !S1)"), each holding the four planned states that differ only in the two data pins S0 does not pass to X; S1 likewise |

### 1.2 Arc deck

One arc deck holds every point of a cell at a corner (each arc, side state, slew and
load of the arc's grid). The models are loaded once, and the temperature is set in the
deck and never changed inside it. Each input is a straight ramp whose part between the
slew thresholds lasts the index slew times `slew_derate_from_library`. Delay is measured
from the input threshold to the output threshold, and transition from the lower to the
upper slew threshold, divided by the derate. All thresholds come from the kit's header.

Each output edge of a point is a transient of its own from the DC state before its input
edge. A coarse transient with a step of max(10 ps, ramp/20) runs the whole window, which
comes from the transition at the previous load, scaled by the load ratio. It finds the
output transition, reads the settle check (before the second edge the output must lie
within 1% of its rail) and sets the measured run's stop: two coarse transitions and two
coarse steps past its last slew crossing. The measured transient then runs with its
largest step at min(ramp, coarse transition)/40, held between 0.5 and 10 ps. A stop time
never moves a time point before it, so a point gives the same values in any deck and
with any window.

The same measured transient gives the edge's internal energy. Its window runs from the
input edge's start until both the input ramp has ended and the output lies within 1% of
its rail (the coarse run's crossing of that level), and the measured run runs at least
one coarse step past it. The energy is VDD's supply energy over the window, less the
leakage current of the DC state before the edge over the window, and on an output rise
less the charge the load took from VDD within the window, C VDD (v_end - v_start). A fall
takes its load's charge from the load, so nothing is subtracted there; OpenSTA adds 0.5 C
VDD^2 a toggle as switching power, which this split matches. Subtracting C VDD^2 in full
would drop the 1% of the load's charge still to come, which at 0.3 pF is as large as the
internal energy, and a window that ended with the output but before a slow input ramp
would drop the first stage's crowbar current (tests/power.test).

The pin-capacitance deck also runs one operating point in each input state, whose supply
current times VDD is the state's leakage, and a still point for each input in each state
of the other inputs that leaves every output where it is (nand2_1 A with B = 0), at each
slew of the input's arc grid. A still point's rise and fall energy is VDD's supply energy
over each edge's window less the leakage before it.

The first grid studies took the step from the previous point's estimate. In the studies
of 2026-12-22 23:38 UTC a grid point run in the loop and the same point in the sweep
differed by up to 0.76% at typ_1p20V_25C and by 2.2% (buf_8 at fast_1p65V_m40C).

### 1.3 Runs

Every deck of a sweep, for all its cells and corners, goes into one job pool of `-jobs`
workers. Each worker runs ngspice in batch mode with one thread in its own run folder,
build/run/PID-wNN, which holds a copy of the kit's `.spiceinit`. The pin-capacitance decks go first, then the arc
decks, longest first. One progress line is printed per deck, and a last line gives the
count of decks run, cached and failed.

### 1.4 Liberty

write-lib writes the kit header's units and thresholds, the corner's `nom_voltage`,
`nom_temperature` and `operating_conditions`, and the library name `alvos_CORNER`. Each
cell gets its area, pins, `function`, `three_state` and pin capacitances. Each arc gets a
default timing group, which holds point by point the slowest side state, and one `when`
group per side state where a pin has more than one. OpenSTA 3.1.0 merges into an output
pin the slew of a `when` group that a constant side input disables, so a path through such
a cell is timed with those edges disabled (section 13, step 3). One `lu_table_template`
is written for each table size, because ABC asserts that a table's index length equals
its template's. Each output's `max_capacitance` is the greatest load of its grid. The
library's `default_max_transition` and `default_max_capacitance` are the least over its
cells.

Power follows the kit's form. Each cell has a `leakage_power` group with a `when` for
every input state and a `cell_leakage_power` of their mean, in the header's
`leakage_power_unit`. Each timing group has an `internal_power` group of the same
`related_pin` and `when`, whose `rise_power` and `fall_power` hold, point by point on the
arc's own grid, the largest energy of its side states for that output edge. An input pin
has one `internal_power` group for each still state, with its `when`, indexed by input
transition alone. Energy is in the unit `voltage_unit`^2 x `capacitive_load_unit` (1 V^2 x
1 pF = 1 pJ), and each power table size has a `power_lut_template` of its own, because a
power table naming an `lu_table_template` draws OpenSTA's warning 1253.

The figures below check the power definition. Each comes from tests/power.test at
typ_1p20V_25C (runs of 2026-12-24 06:20 to 06:45 UTC), and the table gives each with its
second simulation.

| figure | ALVOS | second simulation | difference |
|---|---:|---:|---:|
| nand2_1 A->Y rise at 0.0186 ns and 0.3 pF, energy | 5.662 fJ | 5.702 fJ, a deck integrated to 60 ns | -0.70% |
| buf_1 A->X fall at 2.5074 ns and 1 fF, energy (window to the ramp's end, 4.199 ns) | 14.507 fJ | 14.513 fJ, a deck integrated to 60 ns | -0.04% |
| nand2_1 leakage, A B = 00, 01, 10, 11 | 47.18, 40.66, 38.31, 108.19 pW | the same to 6 digits, an operating point by hand | 0.00% |
| one inv_1 at 0.0186 ns and 0.001 pF, 0.2 toggles a 10 ns cycle: OpenSTA's internal power | 2.992439e-8 W | 1e7 /s x (0.004246717 - 0.001254278) pJ, by hand | 0.00% |
| the same: switching power | 1.44e-8 W | 0.5 x 1 fF x 1.44 V^2 x 2e7 /s | 0.00% |

Integrating nand2_1's rise only until the output settles and subtracting the full C VDD^2
gives 1.36 fJ in a run of the same deck, a quarter of the energy. The kit's nand2_1
leakage in the same four states is 49.06, 67.78, 43.36 and 164.79 pW (mean 81.25 pW, ours
58.58 pW), a comparison and not a bar. An input's still energy is judged against a hand
deck of the same window, not one integrated to 60 ns: after nand2_1's A rises with B = 0
the supply current settles to the new state's leakage, 7.4 pA below the old, and a window
to 60 ns moves that edge's energy by 7% (-2.087 against -2.252 fJ; the rise returns charge
to VDD and the fall, +2.909 fJ from its own DC state, draws it back). OpenSTA's report_power of the Yosys test
design mapped with lib/alvos_typ_1p20V_25C.lib gives 2.818 uW internal, 2.989 uW switching
and 2.283 nW leakage, with no warning.

sg13g2_inv_1 and sg13g2_buf_1 are in every library, because ABC cannot map without an
inverter and a buffer. No library is written without them. A cell with an arc whose check
verdict at the corner is not a pass is left out and named on stderr, and write-lib exits
1. A failed point is different: a run that crashed or failed says nothing of the cell, so
write-lib then writes no library at all (808), and a good earlier file under `-out` stays.
Before any run, write-lib refuses a cell without a grid study in the grids file it takes
(807), an `-out` it cannot write (804) and `-grids kit` (1002). The library's comment
names the grid study its index values come from.

## 2. Commands and options

The commands and their options are given in the table below (also printed by
`./alvos help`). A braced list may be typed as the shell splits it (`-cells {a b}`) or
quoted.

| command | option | default | meaning |
|---|---|---|---|
| sweep, write-lib | `-cells {..}` | the CI sample | the cells |
| sweep, write-lib, sens, ring | `-corners shipped\|mid\|NAME..` | typ_1p20V_25C (ring: `-vdd shipped`) | the corners (section 9) |
| sweep, write-lib, sens | `-temp {..}` | none | one more corner per temperature for each process and supply named |
| sweep | `-grids FILE\|kit` | each corner's grids file (section 3.3) | a file serves one corner only, and `kit` runs the kit's own grid |
| write-lib | `-grids FILE` | each corner's grids file | the corner's own file, or another corner's only where section 3.3 picks it |
| write-lib | `-out FILE` | build/lib/alvos_CORNER.lib | CORNER stands for each corner's name |
| write-lib, ring | `-vdd mid\|shipped\|{VOLTS..}` | none | supplies at the process and temperature of `-corner`, in place of `-corners`, each named once |
| write-lib, ring | `-corner C` | typ_1p20V_25C | the process and temperature of `-vdd` |
| midpoints | `-cells {..}` | the ten studied cells (section 3.2) | the cells studied |
| midpoints | `-corner C` | typ_1p20V_25C | the corner studied |
| midpoints | `-grids FILE` | grids/CORNER.tsv | the grids file the study merges its arcs into |
| midpoints | `-report FILE` | reports/midpoints-CORNER.md | the study report |
| midpoints | `-rounds N` | 6 | the most insertion rounds |
| midpoints | `-ratio R` | 1.2 | an interval whose two index values lie within R of each other is not split |
| midpoints | `-from CELL` | none: the kit's grid | each arc starts from CELL's final grid of the same pins in grids/CORNER.tsv, carried onto the arc's kit grid (section 3.2) |
| temperature-table | `-cells`, `-corners`, `-temp` | the session's six cells, `shipped`, `{-40 27 125}` | the records read |
| temperature-table | `-run TEXT` | the sweep command and the time | the run named in the table |
| temperature-table | `-out FILE` | reports/temperature-session.md | the table |
| sens | `-arc CELL/PIN->OUT` | | one arc, quoted in a shell |
| sens | `-edge rise\|fall` | both | the output edge |
| sens | `-corner C` | typ_1p20V_25C | the corner of `-arc`, whose supply is V0 |
| sens | `-cells {..}` | | every arc of each cell at each corner of `-corners` |
| sens | `-dv` | 10m | the supply step, in volts |
| sens | `-slew`, `-load` | the kit's middle index values | a bare number is in the kit's ns or pF, and more than twice beyond the arc's kit grid is refused |
| sens | `-when` | the slowest state at V0 | a side state by its text (`A1=0,A2=1`) or by a Liberty expression true in it alone (`'!A1 & A2'`) |
| sens | `-out FILE` | none | with `-cells`, the report |
| sens | `-points FILE` | | measured pairs, one `SUPPLY DELAY` a line (`0.79 8.31ns`) |
| ring | `-cell CELL` | | the ring's cell, one with an inverting arc |
| ring | `-stages N` | | odd, 3 or more, up to the cell's limit (section 8.1) |
| ring | `-lib FILE` | build/ring/CELL/alvos_CORNER.lib, written by write-lib | ALVOS's Liberty at each corner, CORNER standing for its name; given, it is read and nothing is written, and it must be of the corner (section 8) |
| ring | `-measured FILE` | none | measured frequencies, one `SUPPLY FREQUENCY` a line (`1.2 712MHz`) |
| ring | `-report FILE` | none | the Markdown report |
| path | `-netlist FILE.v` | | a flat gate-level netlist of kit cells, its side inputs ports |
| path | `-spef FILE` | none | the netlist's parasitics; the paths are timed without wires and with them |
| path | `-corner C\|{C ..}` | typ_1p20V_25C | the corners, `shipped` and `mid` included |
| path | `-paths N` | 1 | the worst paths of each launch edge, in decimal digits |
| path | `-lib FILE` | build/path/lib/alvos_CORNER.lib, written by write-lib | ALVOS's Liberty at each corner, CORNER standing for its name; given, it must hold the netlist's cells and be of the corner |
| path | `-slew S` | 100p | the input transition of every input port (a bare number in ns) |
| path | `-report FILE` | none | the Markdown report |
| jtf | `-delay`, `-h0`, `-clk` | | the path delay td (`5n`), its DC sensitivity H0 (`4.5p/mV`) and the clock frequency (`333M`, 333 MHz) |
| jtf | `-f {F1 F2}` | | the frequency range (`{1M 1G}`) |
| jtf | `-points N` | 200 | frequencies on the log grid, 2 to 100000 |
| jtf | `-check` | | the ripple runs of section 7.1 in place of the formula table |
| jtf | `-corner C` | typ_1p20V_25C | with `-check`, the corner of the chains |
| jtf | `-report FILE` | none | with `-check`, the Markdown report |
| compare | `-lib ihp-sg13g2` | | the kit, which must be on the machine |
| compare | `-report FILE` | | the findings and tables, in Markdown |
| compare | `-cells {..}` | the CI sample | the swept cells, whose records must hold the kit's six corners |
| compare | `-temp {..}` | none | the temperatures of the sweep's `-temp`, for the temperature table |
| compare | `-inversion all\|none\|{CELLS}` | all | the cells of the inversion search (`all` is `-cells`) |
| compare | `-run TEXT` | the command and the time | the run named in the report |
| all that run ngspice | `-jobs N` | the cores | the workers |
| all that run ngspice | `-build DIR` | build | the folder of runs, cache, records and libraries |
| hist | `FILE` | | the error histogram of signoff's models/reference.CORNER.csv |
| signoff-report | `-json FILE -run TEXT -out FILE` | | Markdown of a signoff run from its report.json: checks, kit median and furthest arcs item per corner, failing items; all three must be given, because report.json names no time or command |
| pending-gates | `FILE` | | names every accuracy gate standing on the pending list, exit 1 if any |

The commands below show common runs.

    ./alvos write-lib -corners "shipped mid"
                           # the CI sample at the seven locked corners, in one pool:
                           # build/lib/alvos_CORNER.lib each
    ./alvos write-lib -vdd mid -out lib/alvos_mid.lib
                           # typ_1p35V_25C (section 9); -vdd shipped gives the kit's six
                           # supplies, each at the process and temperature of -corner
    ./alvos write-lib -vdd 1.3
                           # typ_1p30V_25C, which has no study of its own: a check round
                           # on the nearest study's grid first (section 3.4)
    ./alvos sweep -cells {sg13g2_nand2_2 sg13g2_nor3_1 sg13g2_a21oi_1 sg13g2_xnor2_1 sg13g2_mux2_1 sg13g2_buf_8} -corners shipped -temp {-40 27 125}
                           # the session's sweep: records of twenty corners under
                           # build/sweep/CORNER/, one progress line a deck
    ./alvos temperature-table
                           # reports/temperature-session.md from those records
    ./alvos midpoints -corner slow_1p08V_125C -jobs 7 -rounds 6 -ratio 1.2
                           # the grid study of the ten studied cells at one corner; merges
                           # its arcs into grids/CORNER.tsv, adds a section to
                           # reports/midpoints-CORNER.md
    ./alvos midpoints -corner typ_1p08V_25C -cells {sg13g2_nand2_2 sg13g2_inv_1 sg13g2_buf_1}
                           # a study of the ring's cells at a supply no locked corner holds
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
    ./alvos ring -cell sg13g2_nand2_2 -stages 21 -vdd shipped
                           # the 21-stage ring at the kit's six supplies, typical process,
                           # 25 C: ngspice, OpenSTA through ALVOS's and the kit's Liberty
    ./alvos ring -cell sg13g2_nand2_2 -stages 21 -corners "shipped mid typ_1p08V_25C typ_1p32V_25C typ_1p65V_25C" -report reports/ring-sg13g2_nand2_2.md
                           # the same at the ring's ten corners, and the committed report
    ./alvos path -netlist tests/cases/path/chain.v -spef tests/cases/path/chain.spef -corner "shipped mid" -report reports/path.md
                           # the CI chain's worst rising and falling paths at the seven
                           # locked corners, with and without its wires, against ngspice
    ./alvos jtf -delay 5n -h0 4.5p/mV -clk 333M -f {1M 1G}
                           # |H| and |Hperiod| at 200 frequencies from 1 MHz to 1 GHz, and
                           # the nulls in the range
    ./alvos jtf -check -report reports/jtf-check.md
                           # the ripple runs against the formulas, and the committed report
    ./alvos compare -lib ihp-sg13g2 -report findings.txt
                           # the CI sample's records against the kit, and the inversion
                           # search of its cells
    ./alvos compare -lib ihp-sg13g2 -cells {sg13g2_nand2_2 sg13g2_nor3_1 sg13g2_a21oi_1 sg13g2_xnor2_1 sg13g2_mux2_1 sg13g2_buf_8} -temp {-40 27 125} -report reports/compare-session.md
                           # the session's cells, after the session's sweep line above

In bash an arc needs quotes (`'sg13g2_a21oi_1/B1->Y'`), because unquoted bash reads `>Y` as
a redirection into a file named Y. sens then stops on the `B1-` that is left and says to
quote the arc.

## 3. Records, grids and cache

### 3.1 Records

The sweep writes five records files per cell and corner under build/sweep/CORNER/, each
opened by `#` note lines that name the corner, the grid it ran on and any extrapolation.
Numbers are SI with 7 significant digits, and a failed point has no number. The fields are
given in the table below.

| file | fields |
|---|---|
| CELL.tsv, two lines a point (one per output edge) | `cell pin out timing_type out_edge side_state slew_s load_F delay_s transition_s status` |
| CELL.power.tsv, the same lines | `cell pin out timing_type out_edge side_state slew_s load_F energy_J status` |
| CELL.pincap.tsv, one line per input and edge | `cell pin edge cap_F status` |
| CELL.pinpower.tsv, one line per still point and edge | `cell pin side_state edge slew_s energy_J status` |
| CELL.leakage.tsv, one line per input state | `cell state leakage_W status` |

`status` is `ok` or the reason the point failed, as listed below.

| status | meaning |
|---|---|
| `ok` | measured |
| `no-cross` | ngspice ran the whole span and the output never crossed a threshold |
| `unsettled` | the output had not settled on its rail before the second edge |
| `ngspice: MESSAGE` | the run failed or a transient was aborted, with ngspice's own line |

The pin capacitance is the charge the driving source delivers into the pin over one
ramp, divided by the swing, for the rising and the falling edge. The side inputs sit at
the first side state of the pin's first arc, at the middle slew of its grid.

### 3.2 Grid study

`alvos midpoints` refines the grid of each arc at one corner until bilinear lookup holds
between the grid points. From the kit's grid, every interval midpoint (in slew, in load
and in both) of every table that write-lib writes is interpolated and run directly. Each
`when` state's table is judged against its own runs. The default table, which holds the
slowest state point by point, is judged against the greatest of the states' runs at
that midpoint. Where a midpoint misses the study's bar (section 5), the geometric mean of
its interval's two index values is inserted on the axis that shows the miss, or on both
where only the centre misses. Each round runs only points not run before.

The loop stops after `-rounds` insertion rounds and never splits an interval whose index
values lie within `-ratio` of each other. The first studies capped insertions at 4 inside
one interval of the kit's grid instead. The kit's first load interval spans a ratio of 23
to 47, so most of that cap was spent below 7 fF.

A check round then judges the final grid as write-lib will use it. The cells are swept on
that grid (the sweep's own deck), and the swept tables are judged against the loop's
direct runs at every midpoint. An arc also fails its check round when one of its grid
points differs between the loop's run and the sweep's run by more than the repeatability
bar. An arc that fails is not written, and midpoints names it on stderr.

The ten studied cells, `midpoints`' default, are sg13g2_inv_1, sg13g2_buf_1,
sg13g2_nand2_1, sg13g2_nor2_1, sg13g2_nand2_2, sg13g2_a21oi_1, sg13g2_nor3_1,
sg13g2_xnor2_1, sg13g2_mux2_1 and sg13g2_buf_8. The 21 cells of the inverter, buffer,
delay, NAND and NOR family were studied after them, on 2026-12-24: sg13g2_inv_2, inv_4,
inv_8, inv_16, buf_2, buf_4, buf_16, dlygate4sd1_1, dlygate4sd2_1, dlygate4sd3_1,
nand2b_1, nand2b_2, nand3_1, nand3b_1, nand4_1, nor2_2, nor2b_1, nor2b_2, nor3_2, nor4_1
and nor4_2. The 14 cells of the AND, OR, XOR and mux2_2 family followed: sg13g2_and2_1,
and2_2, and3_1, and3_2, and4_1, and4_2, or2_1, or2_2, or3_1, or3_2, or4_1, or4_2, xor2_1
and mux2_2.

A study may start from a studied cell's final grid instead of the kit's (`-from CELL`).
Each index value of CELL's arc of the same pins keeps its place between the two kit values
around it, on a log scale, and is carried onto the studied cell's kit grid. A larger
drive's loads so scale by the ratio of the two cells' kit load grids, interval by
interval. The loop and the check round are unchanged from there. The table below gives
the trial of sg13g2_inv_4 at typ_1p20V_25C, run both ways side by side at 14:57 UTC on
2026-12-24 while seven studies shared the 8 cores. The kit's-grid run is in
reports/midpoints-typ_1p20V_25C.md. The scaled run wrote its grid to a scratch folder
that was later deleted; reports/scaled-start-typ_1p20V_25C.md is its repeat from an empty
cache at 17:56 UTC, while CI shared the machine, with the same points, grid and errors
and 62.9 and 17.6 CPU seconds. The worst midpoint is the one furthest past the bar by the
smaller of its two ratios to 5% and 2 ps.

| start | rounds | study points | study CPU s | final grid | sweep CPU s | worst check-round midpoint |
|---|---:|---:|---:|---|---:|---|
| the kit's grid | 3 | 1081 | 87.9 | 13 x 17 | 19.1 | fall_transition +2.19% 1.50 ps at 0.1353 ns, 73.336 fF |
| inv_1's final grid | 0 | 891 | 72.1 | 14 x 17 | 19.7 | rise_transition +2.44% 0.70 ps at 0.030494 ns, 23.578 fF |

Both final grids hold the same 17 loads; the scaled one holds one more slew (0.12965 ns).
The scaled start passed the same check round for 18% less study CPU. The other larger
drives of the family were therefore studied from it: inv_2, inv_8 and inv_16 from inv_1,
and inv_4 from inv_1 at the six other corners. buf_2 and buf_4 start from buf_1, and
buf_16 from buf_8.

The table below gives the family's studies at the seven locked corners (41 arc-states a
corner), summed over the family's rows of each report's cost table. The fourteen cells
other than the larger drives ran as one study a corner from 14:45 UTC on 2026-12-24, the
seven studies side by side on two workers each; the larger drives ran beside them from
15:01, and dlygate4sd3_1 ran again at three corners after the retry of section 6 was
extended (17:02 to 17:18). CPU seconds were measured while up to 28 ngspice runs shared
the 8 cores. The worst midpoint is the family's check-round midpoint furthest past the
bar.

| corner | study CPU s | sweep CPU s | core-minutes an arc-state | study points / final grid points | worst check-round midpoint |
|---|---:|---:|---:|---:|---|
| typ_1p20V_25C | 5787 | 1232 | 2.85 | 4.59 | nor2_2 B->Y cell_fall -2.49% 2.05 ps at 0.1353 ns, 17.02 fF |
| typ_1p50V_25C | 4928 | 1041 | 2.43 | 4.57 | nor4_2 D->Y rise_transition -2.48% 1.49 ps at 0.11312 ns, 1 fF |
| slow_1p08V_125C | 6521 | 1557 | 3.28 | 4.48 | buf_4 A->X cell_fall -2.49% 12.77 ps at 1.8852 ns, 61.846 fF |
| slow_1p35V_125C | 5459 | 1165 | 2.69 | 4.55 | nor2_2 B->Y rise_transition +3.47% 1.00 ps at 0.030494 ns, 2.7306 fF |
| fast_1p32V_m40C | 5247 | 1076 | 2.57 | 4.60 | nor4_2 D->Y rise_transition +2.50% 0.99 ps at 0.030494 ns, 1 fF |
| fast_1p65V_m40C | 4973 | 1019 | 2.44 | 4.65 | nor4_1 D->Y rise_transition -2.50% 1.77 ps at 0.1353 ns, 2.7306 fF |
| typ_1p35V_25C | 5299 | 1098 | 2.60 | 4.57 | nor2b_1 B_N->Y cell_fall -2.50% 1.64 ps at 0.0576 ns, 2.9187 fF |

The family cost 2.43 to 3.28 core-minutes an arc-state a corner, against the plan's 4.3 to
5.6 measured on the first ten cells, and 12.9 core-hours in all (1.6 h on 8 cores, against
the plan's 2.6 to 3.3 h). No cell's study ran more than 4.99 times its final grid's points,
under the plan's budget of six. Every arc of the 21 cells passed its check round at every
locked corner.

The table below gives the AND, OR, XOR and mux2_2 family's studies at the seven locked
corners (46 arc-states a corner), summed over the family's rows of each report's cost
table. All 14 cells ran from the kit's grid as one study a corner: at typ_1p20V_25C and
slow_1p08V_125C from 18:45 UTC on 2026-12-24 on four workers each (35 min 43 s and 41 min
47 s wall), at the other five from 20:04 UTC side by side on two workers each (72 to 107
min wall), while from 20:27 UTC the studies of the AND-OR family shared the 8 cores (up to
14 workers in all). The worst midpoint is the family's check-round midpoint furthest past
the bar.

| corner | study CPU s | sweep CPU s | core-minutes an arc-state | study points / final grid points | worst check-round midpoint |
|---|---:|---:|---:|---:|---|
| typ_1p20V_25C | 4003 | 1312 | 1.93 | 4.16 | or4_1 C->X rise_transition -2.49% 1.73 ps at 1.8852 ns, 2.9187 fF |
| typ_1p50V_25C | 4265 | 887 | 1.87 | 4.30 | xor2_1 B->X cell_fall +2.45% 2.75 ps at 0.0186 ns, 31.2 fF |
| slow_1p08V_125C | 5041 | 1555 | 2.39 | 4.23 | or4_1 B->X rise_transition -2.49% 2.20 ps at 1.8852 ns, 2.9187 fF |
| slow_1p35V_125C | 3826 | 849 | 1.69 | 4.12 | or3_2 C->X cell_rise -2.41% 8.88 ps at 1.8852 ns, 32.347 fF |
| fast_1p32V_m40C | 3471 | 777 | 1.54 | 4.10 | mux2_2 S->X cell_rise -2.48% 2.52 ps at 0.0576 ns, 3.9205 fF |
| fast_1p65V_m40C | 5270 | 1220 | 2.35 | 4.51 | and3_1 A->X cell_fall -2.48% 2.13 ps at 0.9519 ns, 2.9187 fF |
| typ_1p35V_25C | 3563 | 800 | 1.58 | 4.11 | or3_2 C->X cell_rise -2.45% 7.90 ps at 1.8852 ns, 32.347 fF |

The family cost 1.54 to 2.39 core-minutes an arc-state a corner, against the plan's 4.3 to
5.6, and 10.2 core-hours in all (1.3 h on 8 cores, against the plan's 2.9 to 3.8 h). No
cell's study ran more than 4.76 times its final grid's points, under the budget of six.
Every arc of the 14 cells passed its check round at every locked corner. The worst of
them, or4_1 C->X rise_transition at typ_1p20V_25C (table 67.49 ps against the direct
run's 69.22 ps, -2.4993%; slow_1p08V_125C's or4_1 B->X is -2.4918%), is run again by a
hand deck in tests/library.test.

The six cells of the AND-OR and OR-AND family (sg13g2_a21o_1, a21o_2, a21oi_2, o21ai_1,
a22oi_1 and a221oi_1; 53 arc-states a corner) are studied at the seven locked corners,
and every arc passed its check round. At typ_1p20V_25C and slow_1p08V_125C, a221oi_1 and
a22oi_1 ran first, as one study a corner from 20:27 UTC on 2026-12-24 on two workers each
(147 and 153 min wall), then the four others; at the other five corners all six ran as
one study a corner, started from 21:16 to 21:51 UTC. Up to 14 workers shared the 8 cores.
a221oi_1's check-round sweep is one chain deck of its 21 arc-states, and took 25 to 48 min
wall. The table below gives each corner summed over the family's rows of the cost
tables, and a221oi_1, whose C1 has nine side states, on its own. The 51 cells are
written at the seven corners and signed off (section 12).

| corner | cells | study CPU s | sweep CPU s | core-minutes an arc-state | study points / final grid points | worst check-round midpoint |
|---|---|---:|---:|---:|---:|---|
| typ_1p20V_25C | all six | 7939 | 2068 | 3.15 | 4.63 | a221oi_1 A1->Y cell_rise (A2=1, B1=0, B2=0, C1=0) -2.45% 6.20 ps at 0.9519 ns, 2.9187 fF |
| typ_1p20V_25C | a221oi_1 | 4299 | 1112 | 4.29 | 4.66 | the same |
| typ_1p50V_25C | all six | 7288 | 1784 | 2.85 | 4.68 | a221oi_1 B1->Y fall_transition (A1=0, A2=1, B2=1, C1=0) +2.48% 1.27 ps at 0.069494 ns, 7.7383 fF |
| typ_1p50V_25C | a221oi_1 | 3880 | 936 | 3.82 | 4.80 | the same |
| slow_1p08V_125C | all six | 8268 | 2236 | 3.30 | 4.52 | a21o_2 B1->X rise_transition +2.45% 3.31 ps at 0.9519 ns, 32.347 fF |
| slow_1p08V_125C | a221oi_1 | 4526 | 1196 | 4.54 | 4.54 | A1->Y cell_fall (A2=1, B1=0, B2=1, C1=0) -2.39% 12.95 ps at 0.9519 ns, 17.02 fF |
| slow_1p35V_125C | all six | 7658 | 1999 | 3.04 | 4.57 | a221oi_1 B2->Y cell_fall (A1=0, A2=1, B1=1, C1=0) -2.49% 8.11 ps at 0.9519 ns, 17.02 fF |
| slow_1p35V_125C | a221oi_1 | 4374 | 1146 | 4.38 | 4.69 | the same |
| fast_1p32V_m40C | all six | 7155 | 1715 | 2.79 | 4.67 | a21o_1 B1->X rise_transition -2.48% 1.17 ps at 0.9519 ns, 2.9187 fF |
| fast_1p32V_m40C | a221oi_1 | 3706 | 891 | 3.65 | 4.72 | A1->Y cell_rise (A2=1, B1=0, B2=0, C1=0) -2.41% 8.07 ps at 1.8852 ns, 17.02 fF |
| fast_1p65V_m40C | all six | 6978 | 1573 | 2.69 | 4.68 | a221oi_1 B1->Y cell_fall (A1=0, A2=1, B2=1, C1=0) -2.48% 3.63 ps at 0.4851 ns, 17.02 fF |
| fast_1p65V_m40C | a221oi_1 | 3491 | 783 | 3.39 | 4.74 | the same |
| typ_1p35V_25C | all six | 7617 | 1915 | 3.00 | 4.64 | a22oi_1 A2->Y cell_fall (A1=1, B1=1, B2=0) -2.40% 9.33 ps at 1.8852 ns, 17.02 fF |
| typ_1p35V_25C | a221oi_1 | 4326 | 1102 | 4.31 | 4.74 | C1->Y rise_transition (A1=0, A2=1, B1=0, B2=0) +2.58% 0.95 ps at 0.030494 ns, 1 fF |

The family cost 2.69 to 3.30 core-minutes an arc-state a corner, against the plan's 4.3
to 5.6, and a221oi_1 alone 3.39 to 4.54; 18.4 core-hours in all (2.3 h on 8 cores,
against the plan's 3.3 to 4.3 h). No cell's study ran more than 4.91 times its final
grid's points, under the budget of six. Two check-round midpoints tie as the family's
worst at -2.49% in the report of slow_1p35V_125C, both cell_fall at 0.9519 ns and 17.02
fF: o21ai_1 A1->Y (table 302.45 ps against the direct run's 310.19 ps) and a221oi_1 B2->Y
with A1=0, A2=1, B1=1, C1=0, in its when "(!A1 * A2)" table (317.20 against 325.31 ps).
Hand decks of both points, run at a 0.1 ps step in tests/library.test against a library
of the two cells written from the same records at the exact midpoint load of 17.019635
fF, give 310.19 ps against the table's 302.44 ps (-2.4984%, within the 2.5% half bar) and
325.33 ps against 317.20 ps (-2.5005%, 8.14 ps: past the half bar by 0.0005%, though
within the arcs bar of 5%). The second case stays in as a listed miss
(miss:library:library-family3-a221oi-worst-midpoint-own-run); the study's own direct run,
at its coarser step, put the same point at 325.31 ps.

sg13g2_mux4_1 has 64 arc-states a corner by the planner's rule (S0 and S1 16 each, each
data pin 8); ALVOS keeps that plan, where the kit writes four `when` groups on S0 and on
S1 (section 1.1). Its studies (`alvos midpoints -cells sg13g2_mux4_1 -jobs 2 -rounds 6
-ratio 1.2`) started at the seven locked corners at 01:20 UTC on 2026-12-25, one a corner,
14 workers on the 8 cores; from 03:40 UTC the three furthest behind (typ_1p20V_25C,
slow_1p08V_125C, slow_1p35V_125C) ran at nice 15, so that the other four would end first,
and fast_1p65V_m40C too from 05:06 UTC, while CI ran. The check-round sweep of mux4_1 is
one chain deck of its 3808 to 4464 final grid points, which
took 3219, 3258 and 3743 s wall at typ_1p35V_25C, typ_1p50V_25C and fast_1p32V_m40C on
the shared cores. The table below gives each corner whose study has ended, against
the first ten cells' 4.3 to 5.6 core-minutes an arc-state a corner; every arc passed its
check round there. CPU was measured with up to 14 ngspice runs on 8 cores.

| corner | study CPU s | sweep CPU s | core-minutes an arc-state | study points / final grid points | worst check-round midpoint |
|---|---:|---:|---:|---:|---|
| typ_1p50V_25C | 10974 | 3110 | 3.67 | 3.88 | A3->X rise_transition -2.45% 2.08 ps at 1.8852 ns, 14.119 fF |
| typ_1p35V_25C | 10444 | 3054 | 3.52 | 3.82 | S1->X rise_transition -2.49% 1.32 ps at 0.9519 ns, 2.9187 fF |
| fast_1p32V_m40C | 13114 | 3422 | 4.31 | 4.06 | S1->X rise_transition -2.40% 1.14 ps at 0.9519 ns, 2.9187 fF |

The studies of the four other corners had not ended when this was written; mux4_1 is not
written into a library yet, and its `brief:cell` row stays on signoff/pending.

Each study merges its arcs by (cell, pin, output) into the grids file and adds a section
to reports/midpoints-CORNER.md. The report holds one section per run, newest first, with
the arcs and their verdicts, the tables, the cost in points and CPU seconds, the greatest
differences between the loop's runs and the sweep's ("Second simulation") and the arcs
left out. A later run of some of a run's cells takes their rows out of the older
section.

The committed grids files and reports of the CI sample are those of the studies run on
2026-12-23 under the present limits and deck (each report section names its run): every
arc of inv_1, buf_1, nand2_1, xnor2_1 and nand2_2 passed its check round at the seven
locked corners, and nand2_2, inv_1 and buf_1 passed at typ_1p08V_25C, typ_1p32V_25C and
typ_1p65V_25C, the ring's supplies that no locked corner holds. In every one of those
studies the loop's run and the sweep's run of each grid point gave the same values to
the 7 digits ngspice prints (0.000%). The first studies, whose deck took each point's
step from its neighbour, differed by up to 0.76% at typ_1p20V_25C and 2.2% at
fast_1p65V_m40C (runs of 2026-12-22 23:38 UTC).

The table below gives the study CPU seconds a point of the CI sample's five cells, before
and after the coarse run was added to the deck. Both are sums over the five cells of each
report's cost table, the first studies (2026-12-22 23:38 UTC, seven studies sharing the 8
cores) against the present ones (2026-12-23, two studies of three workers each).

| corner | before, s a point | after, s a point | study points / final grid points, after |
|---|---:|---:|---:|
| typ_1p20V_25C | 0.182 | 0.201 | 4.84 |
| typ_1p50V_25C | 0.175 | 0.197 | 4.69 |
| slow_1p08V_125C | 0.213 | 0.233 | 4.77 |
| slow_1p35V_125C | 0.213 | 0.227 | 4.72 |
| fast_1p32V_m40C | 0.169 | 0.188 | 4.84 |
| fast_1p65V_m40C | 0.171 | 0.191 | 4.80 |
| typ_1p35V_25C | 0.184 | 0.205 | 4.77 |

### 3.3 Grids files

A grids file, grids/CORNER.tsv, holds one line per arc of the studied cells. Its header
comment names the corner, and its fields are given in the table below.

| field | content |
|---|---|
| `cell pin out` | the arc |
| `index_1_s`, `index_2_F` | the index values the sweep runs, the kit's and those the study added, comma-separated, in s and F |
| `check` | `pass` or `fail`, the verdict of the check round at the file's corner |
| `worst` | the worst midpoint of the check round, or why the arc failed |
| `run` | the study run that made the line |

A locked corner, or a corner with a grids file of its own, takes its own study. Any
other corner takes the grids file of the studied corner of its process nearest in supply,
then in temperature, and its records name that file. A grids file of another corner is
refused by `midpoints -grids` and by `write-lib -grids`, except that write-lib accepts the
file this rule picks. write-lib also refuses to read check verdicts of another corner.

### 3.4 Check round at a corner without a study

At a corner without a study of its own (`write-lib -vdd 1.3` gives typ_1p30V_25C, for
example), write-lib sweeps on the grid that section 3.3 picks and then runs a check round
there. Every interval midpoint of each arc's swept grid is run directly at the corner and
judged against the swept tables, on the study's bar. The verdicts go to
build/check/CORNER.grids.tsv, and only the cells that pass are written. The library's
comment then reads "Index values: the grid study of X (X.tsv), judged by a check round at
Y".

### 3.5 Cache

A deck's results are kept under build/cache/HH/HASH/, where HASH is the sha256 of the
deck's text and HH its first two characters. The folder holds `deck.sp`, `measure.tsv`
and `done`, which is written last and holds the sha256 of `measure.tsv`. A folder without
`done` is not a result and is run again. A `measure.tsv` that does not match its hash was
changed after the run, and reading it is refused (904) rather than used. Every deck begins with comment lines holding the sha256 of each file ngspice will
read: every file reached through `.lib` and `.include`, each OSDI binary, the
`.spiceinit`, the template, and the first line of `ngspice --version`. The kit files are
hashed once per process. Which runs are kept is given in section 6.

## 4. Error numbers

Every error is printed on stderr as one line, `ALVOS-NNN: what went wrong; what to do`,
and ends the command with exit 1. `alvos` without a command is error 1001, and the usage
follows its line on stderr. Numbers 903, 1207 and 1407, 1103 from `pending-gates`, and
1804, 1808, 1810 and 1811 from `path` once its paths are timed, are printed once for each
case while the command goes on, and the command then exits 1. A failure without a number is a fault of ALVOS and exits 2 with
Tcl's trace. The hundreds name the part (0 load, 1 units, 2 Liberty, 3 logic, 4 kit, 5
deck, 6 ngspice, 7 table, 8 write-lib, 9 sweep, 10 command line, 11 reports, 12 grid
study, 13 Yosys, 14 sens, 15 ring, 16 jtf, 17 compare, 18 path). Every number is given
in the table below.

A command whose standard output is closed (its reader, such as `head` or `true`, has
quit) ends at its next write to it with exit 141, as a shell reports a process ended by
SIGPIPE, and prints nothing more. The ngspice runs still going end first, and no further
deck is started.

| number | meaning | what to do |
|---|---|---|
| 001 | a part of the alvos package is missing at load | check out the tree again |
| 101 | a value is not an engineering value | give a number with at most one suffix of f p n u m k M G T (5n, 333M, 10m) |
| 102 | a value is not a supply sensitivity | give ps per mV, as 4.5p/mV, 4.5ps/mV or 4.5 |
| 103 | a Liberty unit scale is not a positive number | fix the caller |
| 104 | a Liberty `time_unit` is no time unit | check the Liberty header |
| 105 | a Liberty `capacitive_load_unit` is no capacitance unit | check the Liberty header |
| 106 | a Liberty `leakage_power_unit` is no power unit | check the Liberty header |
| 107 | a Liberty `voltage_unit` is no voltage unit | check the Liberty header |
| 201 | a Liberty file cannot be read | give a readable file |
| 202 | a Liberty syntax error, at the line given | copy the file again |
| 203 | a Liberty file ends inside a statement, a group or its library group | copy the file again from the kit |
| 204 | a Liberty comment or string is not closed | copy the file again |
| 205 | a Liberty file has no library group, or text outside it | give a Liberty file of one library group |
| 206 | a cell is not in the Liberty file | check the name against the kit's cells |
| 207 | a Liberty group lacks an attribute ALVOS reads | check the Liberty file |
| 208 | a Liberty group lacks a group ALVOS reads, or has several where one is expected | check the Liberty file |
| 209 | a Liberty table value is not a number | the table is garbled, copy the file again |
| 210 | a Liberty table does not fit its indices | the table is garbled, copy the file again |
| 211 | a name or string that Liberty cannot write | fix the caller |
| 212 | a bad option to the Liberty reader or writer | fix the caller |
| 301 | a Liberty expression cannot be parsed | write it with `! ' * & + \| ^ ( ) 0 1` and pin names |
| 302 | an expression is evaluated without a 0 or 1 for every pin | give every pin 0 or 1 |
| 303 | an expression names a pin that is no input of the cell | give every input pin |
| 304 | a state is no side state of the pin | give the other inputs only, under which the output follows the pin |
| 305 | a `timing_sense` is not known, or none is given | use `positive_unate`, `negative_unate` or `non_unate` |
| 306 | a `when` condition without pins or values | give a 0 or 1 for each pin |
| 307 | a cell description is incomplete, or an output never follows a pin while enabled | give inputs and each output's `function` |
| 308 | slowest-state tables of different shapes, or a value not a number | give tables of one shape |
| 309 | a bad option to the side-state planner | fix the caller |
| 310 | the cell is sequential | leave it out, ALVOS characterises combinational cells only |
| 311 | the cell has no input pin and so no timing arc (tie, fill, decap) | leave it out |
| 401 | `PDK_ROOT` is not set, or the kit is not on this machine | set `PDK_ROOT` to the folder that holds ihp-sg13g2 |
| 402 | a corner is not known, is written under another name, or none is given | give `shipped`, `mid` or a name such as typ_1p35V_25C |
| 403 | a cell is not in the kit's Liberty, LEF or SPICE netlist | give a sg13g2_stdcell cell name |
| 404 | a supply or temperature is not a decimal number (nan, inf and hex are refused), a supply lies outside 0 to 10 V or has digits below 0.1 mV, a temperature lies below -273.15 C or has digits below 0.1 C | give volts to 0.1 mV and degrees C to 0.1 C |
| 405 | a kit file is missing, or its name or header cannot be used (thresholds outside 0 to 100%, slew thresholds swapped, derate outside (0, 1]) | check the kit installation |
| 406 | a kit table without seven index values has no middle point | give `-slew` and `-load`, or leave the cell out |
| 501 | a deck template cannot be read, or its blocks are wrong | fix the template |
| 502 | a template field is missing or unknown | fix the template or its caller |
| 503 | a file reached from a deck cannot be read or is on no folder of the sourcepath | check the kit installation |
| 504 | `ngspice --version` failed or printed nothing | install ngspice |
| 601 | a run folder cannot be made, or a deck or ngspice's error file in it cannot be written or read; the runs still going end first | give `-build` a folder you can write |
| 602 | an ngspice result line has no number | the measure or the deck is broken |
| 603 | `-jobs` is not a positive count in decimal digits (`010` is ten, `0x3` is refused) | give a count |
| 604 | GNU time wrote no CPU seconds for a deck | install the Debian package `time` |
| 701 | a lookup point is not a number or lies outside the grid | give a point inside the grid |
| 702 | an index has fewer than two values or does not rise strictly | fix the index |
| 703 | table rows do not fit the indices | give one row per index_1 value |
| 704 | an inserted index value is not a number or is already in the index | fix the caller |
| 705 | a bad lookup option | fix the caller |
| 801 | a bad option to the library writer | fix the caller |
| 802 | a records file is missing or cannot be read | run the `alvos sweep` command the message gives |
| 803 | a records file is garbled, or holds arcs, states or pins the plan does not have | run `alvos sweep` again |
| 804 | the Liberty file cannot be written (`-out` is a folder, lies under a file or in a folder that takes no new file), checked before any run | give a Liberty file name in a folder you can write |
| 805 | sg13g2_inv_1 or sg13g2_buf_1 cannot be written at a corner, so no library is written | mend the failed points or check it names |
| 806 | the grids file holds the check verdicts of another corner | leave `-grids` out |
| 807 | a cell has no grid study in the grids file write-lib takes at a corner, checked before any run | study the cell with `alvos midpoints`, or leave it out |
| 808 | points failed in write-lib's sweep, so no library is written and the files under `-out` stay as they were | mend what ngspice's line names and run again |
| 809 | every timing point of write-lib's sweep failed at a corner (section 9), named in one line without the 903 lines, so no library is written; the first such corner of the list is named | leave the supply or temperature out, or mend what ngspice's line names |
| 901 | `-cells` is empty, or one corner's `-grids` file is given for several corners | name a cell, leave `-grids` out or sweep one corner |
| 902 | an arc the sweep cannot measure yet (three-state), or a kit table missing | leave the cell out |
| 903 | a point failed (printed for each, by sweep and by write-lib before its 808) | read ngspice's line in the message (section 6) |
| 904 | a cache entry is garbled, lacks a result, has `done` without `measure.tsv`, or its `measure.tsv` does not match the hash in `done` (changed after the run, or an entry of an older ALVOS) | delete the folder it names, or build/cache, and run again |
| 905 | a records file cannot be written | give `-build` a folder you can write |
| 1001 | no command, an unknown command, or `hist` or `pending-gates` without one file | see `./alvos help` |
| 1002 | a bad option (unknown key, a key given twice, a list option that is no Tcl list, unclosed brace, `write-lib -grids kit`, `-out` without CORNER for several corners, `-vdd` with `-corners`, a supply named twice in `-vdd`, a grids file of another corner), no CI sample in signoff/alvos.toml, or no core count | give the option as the message says |
| 1102 | signoff's reference csv is missing, a folder or garbled (a row whose field count differs from the header's, a quoted field never closed, no number in `own_ps` or `kit_ps`, `own_ps` 0), with the line | run `signoff run` first |
| 1103 | the pending list is garbled, or an accuracy gate stands on it | an accuracy gate must pass, not wait |
| 1104 | the temperature table lacks a record, or a corner is named twice | sweep again, and list each corner once |
| 1105 | signoff's report.json is missing, no JSON or lacks the report's keys | run `signoff run` first |
| 1106 | signoff-report without `-json`, `-run` or `-out`, or with one of them empty | give `-json FILE -run TEXT -out FILE`, `-run` naming the command and its time |
| 1201 | a grids file is missing or unreadable, or no study of the corner's process exists | run `alvos midpoints` at the corner, or sweep with `-grids kit` |
| 1202 | a grids file is garbled, lacks a kit index value or is not named after a corner | regenerate it with `alvos midpoints` |
| 1203 | a bad midpoints option (no cells, `-rounds` not a count in decimal digits, `-ratio` not over 1, `-grids` of another corner) | give the corner's own grids file or a new one |
| 1204 | signoff/alvos.limits.toml is missing or has no positive arcs bar | copy it from the lock |
| 1205 | a study input lacks a grid, a state or a result | fix the caller |
| 1206 | the study report is garbled, or a cached deck lacks its CPU seconds | delete the report, or run with a fresh `-build` |
| 1207 | an arc failed its check round, so its cell is left out | read the study report |
| 1208 | a `-from` cell that cannot start the study: no grids file at the corner, no arc of the same pins there, an arc that failed its check round, kit grids of unequal length, or an index value outside the kit's | study the cell from the kit's grid, or study the `-from` cell first |
| 1301 | a bad option to the Yosys mapping | fix the caller |
| 1302 | yosys is not on PATH | install Yosys |
| 1303 | the Liberty or design file to map does not exist | give the path of a written library or design |
| 1304 | yosys failed or wrote no log or netlist | fix what its log names |
| 1305 | Yosys logged a warning or an error | fix its cause |
| 1306 | the mapped netlist holds a cell that is not in the library | map with the library's cells only |
| 1307 | the mapped netlist holds no library cell | check that the design's outputs depend on its inputs |
| 1308 | the library holds no cell | write the library again |
| 1401 | a bad sens option or mix of modes | give one of `-points`, `-arc` or `-cells` with its options |
| 1402 | an arc is not CELL/PIN->OUT, was cut by the shell, or is not an arc of the cell | quote the arc, as `'CELL/PIN->OUT'` |
| 1403 | `-slew` or `-load` lies more than twice beyond the arc's grid | give a value inside the range the message gives |
| 1404 | a points file or pair list is garbled, too short, names one supply twice or gives a delay at or below zero | give lines `SUPPLY DELAY` at two supplies or more, each delay positive and with its unit |
| 1405 | `-when` names no side state or several, or a state has no delay | name one of the states listed |
| 1406 | the sens report cannot be written (`-out` is a folder, lies under a file or in a folder that takes no new file), checked before any run | give a file in a folder you can write |
| 1407 | an arc and edge failed, so no sensitivity is given for it | read ngspice's line in the message |
| 1501 | no `-cell`, a stage count that is not decimal digits, odd and 3 or more, one past the cell's limit (section 8.1), or a bad option to the ring's procedures | give an odd `-stages` from 3 to the limit the message gives |
| 1502 | the cell has no inverting arc, so it cannot make a ring | give a cell such as sg13g2_inv_1 or sg13g2_nand2_2 |
| 1503 | the `-measured` file is missing or garbled, gives a frequency without its unit, names a supply twice or a supply the ring does not run | give lines `SUPPLY FREQUENCY` (`1.2 712MHz`) at the ring's supplies |
| 1504 | a library under `-lib` is missing, or a library lacks the cell or its driven arc | write the library with `alvos write-lib` |
| 1505 | OpenSTA is missing, failed, printed a warning, an error or another line, or left a figure out | fix what the line names |
| 1506 | the ring's ngspice run failed, stopped short, or left a measure out (it did not oscillate) | read ngspice's line, check the cell and corner |
| 1508 | the `-report` file cannot be written | give a file in a folder you can write |
| 1509 | a library under `-lib` is of another corner: its `nom_voltage`, its `nom_temperature` or the process word of its library name differs from the ring's corner, or it has none (both are named) | give the corner's library, or put CORNER in `-lib` |
| 1601 | a jtf input is missing, not an engineering value, not above zero, a range that does not rise, a `-points` that is no count from 2 to 100000, or an option of the other mode | give `-delay 5n -h0 4.5p/mV -clk 333M -f {1M 1G}`, or `-check` alone |
| 1602 | a fit is refused: fewer than 16 edges, less than one ripple period, or launches that see one ripple phase or alternate phases (the message says which) | launch more edges, or move the frequency off k/Tclk and (k + 1/2)/Tclk |
| 1603 | a ripple chain's cell has more than one input or output, or is neither an inverter nor a buffer | give a cell such as sg13g2_inv_1 |
| 1604 | a ripple or calibration run failed, stopped short, or left a crossing out | read ngspice's line, check the cell and corner |
| 1605 | a judged ripple run missed its bar, or the documented chain's td is off (printed for each, then exit 1) | read the run table |
| 1606 | the jtf `-report` file cannot be written | give a file in a folder you can write |
| 1701 | compare lacks `-cells` or `-report`, `-temp` names fewer than two temperatures, or the limits file has no positive `reference_plain_pct` | give the options as the message says, copy the limits file from the lock |
| 1702 | the kit's Liberty has no timing group of the arc without `when` | leave the cell out |
| 1703 | a quotient or inversion input is not a number, or names one supply | fix the caller |
| 1704 | a point of the inversion search failed, so no value is filled in | read ngspice's line, or leave the cell out |
| 1705 | the compare `-report` file cannot be written, checked before any run | give a file in a folder you can write |
| 1801 | path without `-netlist`, a `-paths` that is no count of 1 or more in decimal digits, a `-slew` not above zero, or a bad option to the path's procedures | give the options as the message says |
| 1802 | the netlist is missing, holds other than one module, a statement that is no instance with pins connected by name, no input or no output port, or a cell that is no kit cell (nokit_inv) | give a flat gate-level netlist of the kit's cells |
| 1803 | the `-spef` file is missing, checked before any run | give the netlist's parasitics |
| 1804 | a library under `-lib` is missing, lacks a netlist cell or is of another corner, checked before any run; or write-lib left a netlist cell out at a corner, which is then not timed | write the library with `alvos write-lib` |
| 1805 | OpenSTA is missing, failed, printed a warning, an error or another line (a garbled SPEF or SDF shows here, with OpenSTA's line), or a figure that is no number | fix what the line names |
| 1806 | a stage's side input is open, no side state gives the stage's edges with the netlist's ties, one port is wanted at 0 and 1 on one path, or the timed path crosses other pins or edges than the path found | give each side input a port of its own, and check the netlist |
| 1807 | write_path_spice's deck lacks its includes, `.tran` or `.print`, or the path's ngspice run failed or left a measure out | read ngspice's line, or check OpenSTA's write_path_spice |
| 1808 | a path point moves otherwise in ngspice than in the STA path (the stage is named), so the path fails | give the stage's side input a port, so that its state is set |
| 1809 | the path `-report` file cannot be written, checked before any run | give a file in a folder you can write |
| 1810 | a path's OpenSTA arrival lies more than 10% from its ngspice delay, or a judged figure is no number | read the path table |
| 1811 | an SDF is missing or garbled, or an IOPATH value lies more than 0.1% from OpenSTA's delay of its arc | read the message |

## 5. Verification bars

Every bar the project is judged by is given once in the table below, with where it is
judged. The limits of signoff/alvos.limits.toml are the specification's. The test files
run with `tclsh tests/all.tcl`, as many side by side as there are cores, each printed
whole with its wall time. `tclsh tests/all.tcl sens -match CASE` runs the named cases of
the files whose names hold `sens`, as each `[[fault]]` of signoff/alvos.toml does; a
selection that matches no case fails.

| figure | bar | judged by |
|---|---|---|
| delays and slews of each written library against the kit's tables, median per corner (plain netlists) | 25% | signoff `reference` (`reference_plain_pct`) |
| written tables against direct ngspice runs, at grid points and between them | 5% or 2 ps | signoff `arcs` (`arc_error_pct`, `arc_error_ps`) |
| grid study: each interval midpoint of a written table against its direct run, in the loop and in each check round | half the arcs bar, 2.5% and 1 ps (a midpoint misses only when past both) | the study's check round (reports/midpoints-CORNER.md, the `check` field of grids files) and write-lib's check round (section 3.4); tests/study.test |
| a grid point run in the loop's deck against the same point in the sweep's deck | 0.25% | the study's check round, printed under "Second simulation" in every study report; tests/sweep.test |
| a swept or sens delay against a hand-written single-point deck | 0.5% | tests/sweep.test, tests/library.test, tests/sens.test |
| the written table at the family's worst check-round midpoint (nor2b_1 B_N->Y cell_fall at typ_1p35V_25C, 0.0576 ns and 2.9187 fF) against a hand-written deck | half the arcs bar, 2.5% or 1 ps | tests/library.test, `library-family-worst-midpoint-own-run` |
| sens: H0 against the three-point central difference | 5% | tests/sens.test |
| sens: H0 against the hand-written decks' own quotient, sign included | 5% | tests/sens.test |
| pin capacitance against signoff's own runs | a factor of 1.35 | signoff `arcs` (signoff's own bar) |
| leakage of three states and each pin's rise plus fall energy against signoff's own runs | a factor of 1.35 | signoff `arcs` (signoff's own bar, a rough comparison) |
| internal energy against a hand-written deck integrated to 60 ns: nand2_1 A->Y rise at 0.0186 ns and 0.3 pF, buf_1 A->X fall at 2.5074 ns and 1 fF | 1% | tests/power.test, `power-nand2-rise-60ns`, `power-buf-fall-60ns` |
| leakage of every state of nand2_1 against an operating point by hand | 1% | tests/power.test, `power-leakage-by-hand` |
| OpenSTA's internal and switching power of one inv_1 against the table's energy times its toggle rate, by hand | 1% | tests/power.test, `power-report-power-by-hand` |
| committed libraries in lib/ against the ones CI builds | 1% or 0.5 ps | signoff `rebuilt` (signoff's own bar) |
| ring period, OpenSTA through ALVOS's Liberty against ngspice, at the ten corners of the ring's libraries | 10% | tests/ring.test, `ring-opensta-within-10pct` |
| ngspice ring periods at 21 and 7 stages, their ratio against 3.00 | 3% | tests/ring.test |
| ngspice ring period against 21 (tplh + tphl) of its own run | 2% | tests/ring.test |
| OpenSTA's ring period against the test's own 21 lookups per edge in the written tables | 1% | tests/ring.test |
| the ring's stage load against the charge into a stage's input in a second deck | 1% | tests/ring.test |
| the ring stage's delays against a stage driving a capacitor of the stage load | 5% | tests/ring.test, a listed miss (section 8) |
| mixed-cell path, OpenSTA through ALVOS's Liberty with the edges that constants disable set disabled (section 13, step 3), against its write_path_spice deck in ngspice, at the seven locked corners, both launches, with and without the SPEF | 10% | tests/path.test, `path-opensta-within-10pct` |
| the path's own deck (tests/cases/path/path.sp) against the write_path_spice deck with the SPEF, both launches, typ_1p20V_25C | 1% | tests/path.test, `path-second-simulation` |
| each IOPATH of the path's SDF against OpenSTA's delay of its arc | 0.1% | tests/path.test, `path-sdf-iopaths` |
| jtf: \|H\| and \|Hperiod\| against the hand value of section 7.1 | 0.1% | tests/jtf.test, `jtf-hand-value` |
| jtf: fitted edge and period amplitudes against \|H\| a and \|Hperiod\| a, main lobe (f td = 0.1, 0.25, 0.5), the documented chain at f td = 0.25 and on the flank (f Tclk = 0.8) | 10% | tests/jtf.test, `jtf-ripple-runs` |
| jtf: fitted amplitudes at the null of \|H\| (f = 1/td) against H0 a and 2 H0 a | under 0.1 | tests/jtf.test, `jtf-ripple-runs` |
| jtf: peak-to-peak period displacement at the null of \|Hperiod\| (f = 1/Tclk) against 2 H0 a | under 0.1 | tests/jtf.test, `jtf-ripple-runs` |
| jtf: the documented chain's td against 5 ns | 2% | tests/jtf.test, `jtf-ripple-documented-chain` |
| jtf: each chain's td and H0 against its stage count times the calibration chain's stage delay and stage H0 | 1% and 2% | tests/jtf.test, `jtf-ripple-second-simulation` |

## 6. Failed and concurrent runs

A deck's results are cached only when ngspice ran cleanly, that is exit 0 and every
printed result a finite number. Such a run may still hold a point without a crossing
(`no-cross`) or with an unsettled output (`unsettled`), which runs again with four times
the window, then with sixteen times while it still fails so, and then fails. The window
comes from the transition before a point (or 300 ps before any), which says nothing of a
delay cell's delay: in the studies of 2026-12-24, dlygate4sd3_1 at slow_1p35V_125C, 18.6
ps and 64.8 fF, lay 0.14 mV short of its 1% band at the end of four times 300 ps. The
sixteen-times run therefore takes each point's window from the last point of its chain
(its arc-state and slew, loads rising) that has passed by then, scaled by the ratio of
the two loads; at sixteen times 300 ps, dlygate4sd3_1 at slow_1p08V_125C and 300 fF was
still unsettled. Sens decks still run once more only. It may also hold a transient that ngspice aborted, which
fails with ngspice's line (for example "Timestep too small"). These fail the same way
again, so they stay cached. A run that exited non-zero, was killed or printed nan or
garbage fails every point of its deck with ngspice's own line and is run again next time.
Files are written whole, to a temporary name carrying the process id, and then renamed.

Two sweeps on one build folder do not wait for each other. Each runs, in its own run
folders, every deck not cached when it reaches it, so both may simulate the same decks.
Each cache entry and record file is written whole and the later copy stands. Both copies
come from the same deck text, so they hold the same results.

## 7. Supply sensitivity

H0 = (d(V0 - dv) - d(V0)) / dv in ps/mV, positive when the delay grows as the supply drops,
as the PSIJ correlation paper defines it (section IV, Table 1). It is printed beside the
three-point central difference at V0 and the three delays. One ngspice deck
(templates/sens.sp) runs V0 - dv, V0 and V0 + dv for each point, with reltol 1e-5 and a
step of 1 ps or less. As in the arc deck, a coarse run over the whole window reads the
settle check and sets the measured run's stop.

The default point is the fourth of seven of the arc's own kit index_1 and index_2
(0.3294 ns, and 0.0648 pF for most cells), the same at every corner. The side state is
held, with its input edge, at all three supplies, and the delays of every state at V0 are
printed with the result. With `-points` the end-point quotient is given, and the central
difference at each inner supply with unequal spacing allowed. A delay in a points file
must carry its unit and lie above zero, so `0.79 8.31`, `0.79 0ns` and `0.79 -8.31ns` are
refused (1404). The least delay taken is 1 fs, the least positive one that sens prints
(0.001 ps). The report of `-cells` names, under its table, each corner whose supplies
run beyond the models' range, and its `-out` is checked before any run (1406).

### 7.1 Jitter transfer functions

A sinusoidal ripple of amplitude a and frequency f on the supply of a path of delay td
moves each edge by a |H(f)| and each clock period by a |Hperiod(f)|, as the PSIJ
correlation paper gives them (section II, eq. (2) and (4)), with sinc(x) = sin(x)/x:

    |H(f)|       = H0 |sinc(pi f td)|
    |Hperiod(f)| = 2 H0 |sinc(pi f td)| |sin(pi f Tclk)|

`alvos jtf` prints both on a log grid of `-points` frequencies, with the nulls in the
range: k/td for |H|, and k/td and k/Tclk for |Hperiod|. Values take engineering suffixes,
never SPICE's: `333M` is 333 MHz, `m` is milli, and `meg` is refused. At H0 = 4.5 ps/mV,
td = 5 ns, f = 100 MHz and a 333 MHz clock, |H| = 4.5 x sin(pi/2)/(pi/2) = 2.8648 ps/mV
and |Hperiod| = 2 x 2.8648 x |sin(pi 100/333)| = 4.6385 ps/mV.

`alvos jtf -check` runs the formulas against ngspice (templates/ripple.sp). Each chain is
a string of identical stages of one cell, each stage loaded with a fixed 8 fF capacitor.
Stage 0 takes an ideal 333 MHz clock, and its output is the launch node, so every path
stage is driven by a stage of the chain. One more stage loads the path's last node as
every other node is loaded. The stage count comes from a calibration deck of 8 path
stages of the same cell, so that td lies near the chain's target. The chains are given in
the table below.

| chain | cell | target td | stages | judged |
|---|---|---:|---:|---|
| main | sg13g2_inv_1 | 2 ns | 32 | f td = 0.1, 0.25 and 0.5, both forms within 10% |
| documented | sg13g2_inv_1 | 5 ns (td within 2%) | 80 | f = 1/td, both fitted amplitudes under 0.1 H0 a and 0.2 H0 a; f = 1/Tclk, peak-to-peak period displacement under 0.2 H0 a; f Tclk = 0.8 and f td = 0.25, both forms within 10% |
| delay_cell | sg13g2_dlygate4sd3_1 | 2.4 ns | 6 | a finding, not judged: f td = 0.1, 0.25, 0.5 and 1 |

Each chain's deck without ripple runs V0 with every launch, and V0 - 10 mV and V0 + 10 mV
up to the first fitted launch. td is that launch's delay at V0, from the rise of the
launch node to the rise of the path's output at the header's 50% threshold of V0, and H0
is the three-point central difference of the three delays. Each ripple deck runs the
supply V0 + a sin(2 pi f t) with a = 10 mV. An edge's displacement is its launch-to-output
time less the same launch's time without ripple. Its period displacement is that less the
previous launch's displacement. After 4 settling launches and one more, 16 launches are
fitted by least squares with a sinusoid at f and an offset. A fit is refused over fewer
than 16 edges or less than one ripple period. It is also refused where the Gram
determinant of the sine, cosine and offset columns, scaled to 1 for launches spread
evenly over the ripple's phase, is under 0.1. That happens near f Tclk = k, where every
launch sees one phase, and near f Tclk = k + 1/2, where the launches see alternate
phases, and the error names the case.

The table below gives the runs from reports/jtf-check.md (the chain decks run at
2026-12-23 19:27 UTC and the calibration decks at 19:37 UTC, on 8 cores, 444 ngspice CPU
seconds in all; the report was written at 19:37 UTC). The ratios of a lobe or flank run are the fitted amplitude over a |H| and
a |Hperiod|. At f = 1/td they are the fitted amplitudes over H0 a and 2 H0 a, and at
f = 1/Tclk the peak-to-peak period displacement over 2 H0 a.

| chain | run | f, MHz | f td | f Tclk | edge ratio | period ratio |
|---|---|---:|---:|---:|---:|---:|
| main (td 2.0197 ns, H0 3.4755 ps/mV) | lobe | 50 | 0.1010 | 0.1502 | 1.0007 | 1.0007 |
| main | lobe | 125 | 0.2525 | 0.3754 | 1.0010 | 1.0009 |
| main | lobe | 250 | 0.5049 | 0.7508 | 1.0024 | 1.0024 |
| documented (td 5.0505 ns, H0 8.6880 ps/mV) | null of \|H\| | 200 | 1.0101 | 0.6006 | 0.0106 | 0.0100 |
| documented | null of \|Hperiod\| | 333 | 1.6818 | 1.0000 | | 0.0008 |
| documented | flank | 266.4 | 1.3455 | 0.8000 | 1.0031 | 1.0028 |
| documented | lobe | 50 | 0.2525 | 0.1502 | 0.9990 | 0.9993 |
| delay_cell (td 2.3347 ns, H0 3.1250 ps/mV) | finding | 41.67 | 0.0973 | 0.1251 | 1.0003 | 1.0003 |
| delay_cell | finding | 104.2 | 0.2432 | 0.3128 | 1.0019 | 1.0020 |
| delay_cell | finding | 208.3 | 0.4864 | 0.6256 | 1.0089 | 1.0089 |
| delay_cell | finding | 416.7 | 0.9728 | 1.2513 | 1.0405 | 1.0406 |

The delay-cell chain departs from the formulas by at most 0.9% in the main lobe. Near its
null (f td = 0.97) the fitted edge amplitude is 0.91 ps, 2.9% of H0 a and 1.04 times the
formula's. The ALVOS architecture (section 4, jtf) gives a review run of six of the same
cells 11% to 13% above the formula at f td = 0.5 and at 11% of H0 at f td = 1. This chain
does not reproduce that. The load and launch of the review's chain are not recorded, so
the cause of the difference is not known.

The largest step is 5 ps. A run of the same chains at a 2 ps step with 20 fitted
launches (2026-12-23 19:20 UTC, 956 ngspice CPU seconds) gave every ratio of the table
within 0.3% of these, and td and H0 within 0.1%. The check's decks go to the job pool
(`-jobs`), the two calibration decks first and then the fourteen chain decks. On 8
cores the longest deck, the documented chain's without ripple, took 72 s. The wall time
on 2 cores has not been measured alone; with both cores busy it should be near half of
the CPU seconds.

### 7.2 Kit against ngspice

`alvos compare` reads the kit's six Liberty files and the project's records of the same
cells and sets how the kit scales with supply and temperature against ngspice. Every
figure is taken at the arc's middle point (section 7), the kit's value by lookup in its
timing group without `when` and ngspice's as the greatest over the arc's side states,
as write-lib's default table holds it. The report's parts are given in the table below.

| part | content |
|---|---|
| findings | each arc and edge whose kit and ngspice two-supply quotients differ in sign, or in size by more than the kit-median bar of the specification (25% of ngspice's), worst first, one line each naming its records and run |
| supply scaling | (d(Vlow) - d(Vhigh)) / (Vhigh - Vlow) in ps/mV of the kit and of ngspice at each shipped process and temperature with two supplies (typ 25 C: 1.2 and 1.5 V; slow 125 C: 1.08 and 1.35 V; fast -40 C: 1.32 and 1.65 V) |
| corner ratios | each shipped corner's delay over typ_1p20V_25C's, kit and ngspice |
| temperature | with `-temp`, ngspice's delay at each temperature of the sweep and the slope d(Tmax) - d(Tmin) per process, supply, arc and edge, with each inner temperature whose delay lies outside the two ends |
| inversion supply | the supply where the slope d(125 C) - d(-40 C) changes sign, by linear interpolation, from 18 supplies from 1.65 V down to 0.8 V in 50 mV steps at the typical process, or "no sign change between 0.8 and 1.65 V" |
| kit tables | a histogram a shipped corner of (kit - ngspice) / ngspice at every index point of the kit's tables |
| extrapolation | each corner of the report beyond the models' range |

The session's cells (reports/compare-session.md, on the records of the session's
sweep line above, run 2026-12-23 20:09 to 21:09 UTC, 242 decks on 6 workers) give four
findings. At typ 25 C between 1.2 and 1.5 V the kit's quotient of a falling output is 33%
to 34% larger than ngspice's for nor3_1 A->Y, B->Y and C->Y (+0.3073 against +0.2300
ps/mV for A) and a21oi_1 B1->Y. The CI sample gives one of the same kind, inv_1 A->Y fall
(+0.3024 against +0.2265 ps/mV). The inversion supplies found by the same run are given in
the table below, the least and greatest over each cell's arcs.

| cell | output rise, V | output fall, V |
|---|---|---|
| sg13g2_nand2_2 | 1.235 to 1.241 | 1.130 to 1.154 |
| sg13g2_nor3_1 | 1.150 to 1.189 | 1.230 to 1.257 |
| sg13g2_a21oi_1 | 1.158 to 1.208 | 1.124 to 1.226 |
| sg13g2_xnor2_1 | 1.157 to 1.200 | 1.138 to 1.143 |
| sg13g2_mux2_1 | 1.190 to 1.192 | 1.177 to 1.191 |
| sg13g2_buf_8 | 1.249 | 1.211 |

Below its inversion supply every arc is faster at 125 C than at -40 C, and above it
slower. The search of the six cells took 1463 CPU seconds (308 s on 8 workers). In 52 of
the 168 rows of the temperature table the 27 C delay lies outside the -40 C and 125 C
ends, so a two-temperature slope does not bound the delay between them.

The family of inverters, buffers, delay cells, NAND and NOR has a report of its own,
reports/compare-family.md, made without `-temp` (its records hold the seven locked
corners only; the session's -40 C, 27 C and 125 C sweep at the other twelve corners was
not run for it). `alvos compare -cells {the 21 cells} -inversion all -jobs 4` ran its 44
inversion decks at 17:39 UTC on 2026-12-24, on the records of the full library's
write-lib of that day, in 324 s wall and 1097 CPU seconds (GNU time, the whole command).
It gives 19 findings, all of one kind: at typ 25 C between 1.2 and 1.5 V (slow 125 C
between 1.08 and 1.35 V for nor2_2) the kit's quotient of a falling output is 33% to 35%
larger than ngspice's, in inv_2 to inv_16, nor2_2, nor2b_1, nor2b_2, nor3_2, nor4_1 and
nor4_2 (nor4_2 B->Y: +0.3151 against +0.2335 ps/mV). Each of the family's 41 arcs, at both
output edges, changes the sign of its temperature slope between 0.8 and 1.65 V. Most inversion
supplies lie between 1.0 and 1.35 V; dlygate4sd3_1 inverts at 0.848 V (rise) and 0.869 V
(fall), and nor2_2 at 1.387 V (A->Y rise) and 1.527 to 1.554 V (falls).

The AND, OR, XOR and mux2_2 family's report, reports/compare-and-or-xor.md, was made the
same way: `alvos compare -cells "the 14 cells" -inversion all -jobs 3` ran its 28
inversion decks at 22:01 UTC on 2026-12-24, on the records of the full library's
write-lib of that day, in 490 s wall and 1221 CPU seconds (GNU time, the whole command,
while grid studies shared the cores). It gives no finding: the kit's two-supply quotient
lies between 0.933 (xor2_1 B->X rise, slow 125 C) and 1.203 times ngspice's (xor2_1 B->X
fall, fast -40 C). The medians of the kit's tables against ngspice are +0.91% to +1.68%
a shipped corner. Each of the family's 41 arcs, at both output edges, inverts its
temperature slope at a supply between 1.124 V (xor2_1 B->X fall) and 1.285 V (or4_1 A->X
fall).

The AND-OR and OR-AND family's report, reports/compare-and-or-oai.md, was made the same
way: `alvos compare -cells "the 6 cells" -inversion all -jobs 4` ran its 12 inversion
decks from 01:11 UTC on 2026-12-25, on the records of the full library's write-lib of
that night, in about 10 min wall (from the report's start to its file's time; CPU was not
measured, and seven grid studies and a signoff run shared the cores). It gives three
findings, each a kit quotient larger than ngspice's: a221oi_1 C1->Y fall (+35%) and
a21oi_2 B1->Y fall (+34%), typical 25 C between 1.2 and 1.5 V, the kind found in the
inverter and NOR family, and o21ai_1 B1->Y rise (+27%), fast -40 C between 1.32 and 1.65
V. The kit's quotient lies between 0.824 (a221oi_1 C1->Y rise, slow 125 C) and 1.351
times ngspice's. The medians of the kit's tables against ngspice are +1.19% to +1.84% a
shipped corner. Each of the family's 21 arcs, at both output edges, inverts its
temperature slope at a supply between 1.005 V (o21ai_1 B1->Y fall) and 1.266 V (a21o_1
A1->X fall).

The inversion search runs decks of its own (templates/sens.sp, one a cell and
temperature), every side state, edge and supply at the arc's middle point. compare never
reads signoff's reports. A corner without records stops it with 802, naming the sweep to
run, before any deck runs. CI runs it on the CI sample's records with the inversion search
of sg13g2_nand2_2, two decks of 72 points each. That run took 68 CPU seconds for the whole
command and 43 s on 2 workers (GNU time, 2026-12-23 20:16 UTC, from an empty cache).

## 8. Ring oscillator

`alvos ring` runs a ring of N stages of one cell in ngspice and times the same ring, opened
into a chain of N stages, in OpenSTA. The first input with an inverting side state drives
the next stage, and the other inputs sit at that state (sg13g2_nand2_2: A driven, B at
vdd). A cell without an inverting arc is refused. N is read as decimal digits alone (011
is eleven, 0x3 is refused), and it must be odd, at least 3 and within the cell's limit
(section 8.1).

The ngspice deck (templates/ring.sp) repeats the cell N times. Its nodes start
alternately low and high, with r0 low against its driver (`.ic` and `uic`), so that one
edge runs round the ring. A coarse run finds the period, and the measured run steps at a
twentieth of the coarse stage delay. The period is the time from the 5th to the 15th rise
of r0, over 10. The same run measures one stage's tplh and tphl and output transitions at
the thresholds of the kit's header, and the charge into the next stage's driven input over
one rise and one fall. That charge over the supply is the stage load.

OpenSTA (sta/ring.tcl) reads the chain's Verilog, written by ALVOS with the side inputs
tied to 1'b0 or 1'b1, and the Liberty of the corner. The load on `out` is the driven
input's `rise_capacitance` and `fall_capacitance`. A rising and a falling edge are timed
from `in` to `out`, and the period is the sum of the two arrivals. The first pass starts
from a step, and the second takes the chain's own output transitions as its input
transitions. Any line OpenSTA prints besides its banner and the figures fails the run.

Without `-lib`, ring writes the Liberty of its cell (with inv_1 and buf_1) at each corner
to build/ring/CELL/alvos_CORNER.lib, as write-lib does, on each corner's grid (section
3.3) and with a check round where the corner has no study of its own (section 3.4). A
corner whose library leaves the cell out is named, and ring exits 1, because OpenSTA
cannot time it there. The kit's own Liberty is timed at the corners the kit ships.

A library given by `-lib` must be of the ring's corner. Its `nom_voltage` must equal the
corner's supply to 0.1 mV, its `nom_temperature` the corner's temperature to 0.1 C, and
the process word of its library name (typ in alvos_typ_1p20V_25C, slow in
sg13g2_stdcell_slow_1p08V_125C) the corner's process. Any other library is refused
before any run (1509), because OpenSTA would time another corner's tables and report
them as ALVOS's figure.

The columns of the period table are given in the table below. Each difference is taken
against ngspice's period.

| column | content |
|---|---|
| `ngspice_ns`, `ngspice_MHz` | the ring's period and frequency |
| `alvos_sta_ns`, `alvos_diff` | OpenSTA through ALVOS's Liberty |
| `kit_sta_ns`, `kit_diff` | OpenSTA through the kit's Liberty, where the kit ships the corner |
| `load_part` | the chain's period from the written tables at the Liberty pin capacitance, less the same at the ring's stage load |
| `table_part` | the chain's period from the written tables at the ring's stage load, less N (tplh + tphl) of ngspice |
| `measured_MHz`, `measured/ngspice` | with `-measured`, the measured frequency and its ratio to ngspice's |

The table below gives the 21-stage sg13g2_nand2_2 ring at the ten corners of its
libraries, from reports/ring-sg13g2_nand2_2.md (the run of 2026-12-23 10:09 UTC, whose
decks came from the cache of runs made the same morning).

| corner | ngspice, MHz | ALVOS | kit | load part | table part |
|---|---:|---:|---:|---:|---:|
| typ_1p08V_25C | 553.8 | +1.43% | | -0.02% | +1.47% |
| typ_1p20V_25C | 707.2 | +2.37% | +9.82% | -0.03% | +2.40% |
| typ_1p32V_25C | 857.8 | +2.79% | | -0.03% | +2.82% |
| typ_1p35V_25C | 894.6 | +2.81% | | -0.03% | +2.85% |
| typ_1p50V_25C | 1072.2 | +3.13% | +14.69% | -0.01% | +3.13% |
| typ_1p65V_25C | 1237.1 | +3.92% | | -0.01% | +3.94% |
| slow_1p08V_125C | 446.3 | +1.63% | +8.97% | -0.03% | +1.66% |
| slow_1p35V_125C | 709.5 | +3.91% | +10.82% | -0.02% | +3.92% |
| fast_1p32V_m40C | 1043.4 | +2.20% | +14.75% | -0.01% | +2.21% |
| fast_1p65V_m40C | 1500.1 | +5.49% | +20.68% | +0.07% | +5.41% |

OpenSTA times the ring slow through both libraries at every corner. Through ALVOS's
Liberty the whole difference is in the tables: the written pin capacitance equals the
ring's charge per swing within 0.4%. The kit's pin capacitance of A is 13% to 18% below
that charge, so the kit's difference lies in its tables, which are slower still at the
lower load. A stage that drives a capacitor
equal to the stage load is 11% to 14% slower than the ring's own stage at typ_1p20V_25C
(the listed miss ring-stage-load-delay). By the 50% crossing the next stage has drawn only
69% of that capacitor's charge, because most of its Miller charge comes after its own
output starts to move.

`-measured FILE` adds the measured frequency and its ratio to ngspice's. The file holds
one `SUPPLY FREQUENCY` a line, volts and then a frequency with its unit (`1.2 712MHz`,
`1.5V 0.9GHz`), and `#` starts a comment. A frequency without its unit (`1.2 712`), a
garbled line, a supply named twice and a supply the ring does not run are refused before
any run.

### 8.1 Stage limit

ngspice keeps every node of the ring's measured transient in memory, 8 bytes a vector at
each time point. A stage of sg13g2_inv_1 adds 7 vectors (its output and three internal
nodes of each of its two transistor models), and the measured run takes about 640 time
points a stage, a twentieth of a stage delay over 16 periods of 2N stage delays. The
memory therefore grows with the square of the stage count. ring takes as its model, with
D devices and V vectors a stage counted from the cell's subcircuit in the kit's netlist
(V is 3 D plus the cell's nets that are neither inputs nor rails):

    memory = 14 MiB + 80 KiB x D x N + 8 B x V x 700 x N^2

The largest odd N whose memory stays within 2.5 GiB is the cell's limit, and a count past
it is refused before any run (1501). The budget lets eight rings, one for each worker of
`-jobs` on the 8 cores of this machine, share 20 of its 24 GiB. The limits of some cells
are given in the table below.

| cell | D | V | most stages | memory there |
|---|---:|---:|---:|---:|
| sg13g2_inv_1 | 2 | 7 | 257 | 2.46 GiB |
| sg13g2_nand2_2 | 4 | 14 | 181 | 2.46 GiB |
| sg13g2_xnor2_1 | 10 | 35 | 113 | 2.43 GiB |
| sg13g2_mux4_1 | 26 | 92 | 69 | 2.44 GiB |

The figures come from runs of tests/cases/ring/memory-runs.tcl (2026-12-23, 21:50 to
22:01 UTC, ngspice-45, one thread, while a sweep used other cores), which builds the
ring deck at typ_1p20V_25C and reads the peak resident memory from GNU time. The table
below gives them. A cut run replaces the control block by one transient at a 1 ps step,
to 1 ns or 4 ns, so that a large ring stays short. The difference of the two cut runs
gives 56.0 B a stage and time point for inv_1 (7 vectors) and 738 B for mux4_1 (92
vectors). The cut runs at two stage counts give 80 KiB a device and 13.2 MiB for the
rest. The full runs took 641 to 682 time points a stage, so 700 is taken, and the model
lies 1.7% to 7.4% above every full run. A hand run of a 21-stage ring of each of the 30
cells of the kit with an inverting arc, to 10 ps (2026-12-23 20:55 UTC), found V of the
formula in the vectors ngspice listed, for every cell.

| cell | stages | run | peak, KiB | time points | model, KiB |
|---|---:|---|---:|---:|---:|
| sg13g2_inv_1 | 21 | full | 34012 | 13469 | 34578 |
| sg13g2_inv_1 | 61 | full | 155412 | 39069 | 166541 |
| sg13g2_nand2_2 | 21 | full | 51052 | 13471 | 54820 |
| sg13g2_mux4_1 | 21 | full | 265900 | 14328 | 279894 |
| sg13g2_inv_1 | 101 | to 1 ns, to 4 ns | 35296, 52120 | 1016, 4016 | |
| sg13g2_inv_1 | 501 | to 1 ns, to 4 ns | 121472, 203664 | 1016, 4016 | |
| sg13g2_mux4_1 | 21 | to 1 ns, to 4 ns | 72352, 117780 | 1016, 4016 | |
| sg13g2_mux4_1 | 61 | to 1 ns | 184436 | 1016 | |

The run time grows with the square of N too. The full runs of 21 stages took 11 s of wall
time for inv_1 and 306 s for mux4_1.

## 9. Corners

The kit's six corners come from the `operating_conditions` of its Liberty files. `mid` is
1.35 V, the midpoint of the two typical supplies, at the typical process and 25 C, which
the kit does not ship. The seven locked corners of signoff/alvos.limits.toml are the six
and `mid`. `-temp` adds one corner per temperature for each process and supply named. A
supply that is not a whole 10 mV keeps its digits down to 0.1 mV (typ_1p196V_25C). A
corner beyond the models' range (-40 to 125 C, and LV supplies up to 1.65 V, SG13G2
Process Specification, sections 1.2 and 2.1) is run, and every line and record of it says
so. A supply over 1.65 V is therefore flagged (5 V is), and a low one is not (0.1 V is
not), because the range ALVOS takes from those sections has no lower supply.

A corner at which every timing point of write-lib's sweep fails says nothing of its
cells. write-lib, and ring through it, then stops after the sweep with one line (809)
naming the first such corner of the list, in place of a 903 line for each point. At
0.1 V no output crosses its threshold within the window (`no-cross`).
`alvos ring -cell sg13g2_inv_1 -stages 3 -vdd "0.1 1.2 5" -jobs 2` on an empty `-build`
(2026-12-23 22:02 UTC) ran 14 decks in 135 s and stopped with 809 naming typ_0p10V_25C
and its 287 points. A corner where some points ran goes on to the 903 lines
and 808 of section 1.4, so no bar is eased.

## 10. CI sample

The CI sample is named once, as the `cells` of the `[library]` table in
signoff/alvos.toml. sweep and write-lib read it from there as their default cells, so
signoff judges the cells that CI writes. sg13g2_inv_1 and sg13g2_buf_1 are in every
library (section 1.4). sg13g2_nand2_1 is there because ABC stops on an assertion without a
two-input NAND or NOR (tests/yosys.test). sg13g2_xnor2_1 is the cheapest studied cell
that is non-unate and has `when` groups. sg13g2_nand2_2 is the ring's cell, which must be
judged at every locked corner. CI sweeps the sample at the seven locked corners.

The table gives the sweep CPU seconds of the final grids, summed over the seven corners,
from the grid studies of 2026-12-23 (reports/midpoints-CORNER.md, measured while two
studies of three workers each shared the 8 cores). They predate the early stop of the
measured run, which about halves them (section 10.1).

| cell | CPU seconds |
|---|---:|
| sg13g2_inv_1 | 118.9 |
| sg13g2_buf_1 | 83.2 |
| sg13g2_nand2_1 | 409.6 |
| sg13g2_xnor2_1 | 1416.1 |
| sg13g2_nand2_2 | 477.2 |
| sample | 2505.0 |

The power measures cost no measurable CPU. The CI sample's 70 arc and pin-capacitance
decks at the seven corners took 2083.6 CPU seconds without them (the 8-core CI of
0c0c6c9, 2026-12-24 05:41 UTC) and 2039.6 s with the first power decks (the same decks
on 8 workers, machine otherwise idle, 2026-12-24 05:55 UTC), of which the
pin-capacitance decks took 7.2 s and 61.4 s. The final pin-capacitance deck, which runs
each still edge from its own DC state, took 63.6 s in the full run of 2026-12-24 06:43 UTC.
Both runs wrote the same delay, transition and capacitance records at every corner
(`cmp` of each file). On two cores, though, CI's sweep and write-lib took 951 s at 70aa407
against 824 s and 846 s at 592e15d and 138d3e1 (the table below), 12% to 15% more, past
the plan's budget of 10% for power. The two measures disagree, and the cause was not
found in this release.

The plan budgets CI's sweep and write-lib at under 25 minutes on two cores, and CI as a
whole at 60 minutes (the plan, section 8). The table below gives CI's times, each from
`.ci/run` on a clean clone with an empty HOME. Since the ring was added, CI also writes
the ring's libraries at its ten corners (three of them swept afresh, the rest from the
cache), runs the tests after the sweeps and runs signoff on signoff/ring.toml too; the
signoff column adds both configurations. Since jtf and compare were added, the tests run
the ripple check afresh (444 ngspice CPU seconds) and the inversion search of nand2_2,
and CI runs compare on the CI sample from the cache (4 s). Since 592e15d, the arc and sens
decks stop each measured run just past its edge, the test files run side by side and
each `[[fault]]` runs only its named case (section 10.1). Since 0c0c6c9 the tests time the
CI chain's paths (tests/path.test, 30 path decks), and since 70aa407 every arc deck also
measures energy and every pin-capacitance deck leakage and still-input energy.

| run | cores | sweep and write-lib | ring libraries | tests | signoff run | CI whole |
|---|---:|---:|---:|---:|---:|---:|
| c2ed8dc (51 cells in lib/full), 2026-12-25 02:51 UTC, `taskset -c 6,7`, seven grid studies (14 workers) on all 8 cores, so it got 123% of its two cores (GNU time: 4153.7 s user, 99.3 s system) | 2 | 2141 s | 277 s | 907 s | 101 s | 57 min 20 s |
| 70aa407 (power), 2026-12-24 07:01 UTC, `taskset -c 0,1`, machine otherwise idle | 2 | 951 s | 123 s | 471 s | 73 s | 27 min 5 s |
| 70aa407 (power), 2026-12-24 06:50 UTC, machine otherwise idle | 8 | 231 s | 58 s | 142 s | 34 s | 7 min 51 s |
| 0c0c6c9 (path), 2026-12-24 05:41 UTC, machine otherwise idle | 8 | 307 s | 85 s | 182 s | 40 s | 10 min 22 s |
| 138d3e1 (the same, with its README), 2026-12-24 02:48 UTC, `taskset -c 0,1`, path trial runs on four other cores for its first minute | 2 | 846 s | 118 s | 396 s | 48 s | 23 min 37 s |
| 2246dac (the cut of section 10.1, with its README), 2026-12-24 02:37 UTC, machine otherwise idle | 8 | 204 s | 53 s | 106 s | 28 s | 6 min 37 s |
| 592e15d (the cut of section 10.1), 2026-12-24 02:05 UTC, `taskset -c 0,1`, machine otherwise idle | 2 | 824 s | 109 s | 360 s | 46 s | 22 min 25 s |
| 9080f76, 2026-12-23 23:53 UTC, `taskset -c 0,1`, machine otherwise idle | 2 | 1545 s | 184 s | 564 s | 330 s | 43 min 49 s |
| f04f603 (the fourth probe's repairs), 2026-12-23 22:14 UTC, machine otherwise idle | 8 | 445 s | 109 s | 415 s | 251 s | 20 min 29 s |
| 6f0b8ac (jtf and compare added), 2026-12-23 21:29 UTC, a helper's test runs sharing the machine | 8 | 544 s | 109 s | 413 s | 216 s | 21 min 28 s |
| fba37e5, 2026-12-23 10:26 UTC, machine otherwise idle | 8 | 336 s | 91 s | 187 s | 172 s | 13 min 8 s |
| d8c568d, 2026-12-23 10:54 UTC, `taskset -c 0,1` while test runs used the other cores | 2 | 1344 s | 173 s | 243 s | 276 s | 33 min 57 s |
| 91da2bc (before the ring), 2026-12-23 08:30 UTC, machine otherwise idle | 8 | 330 s | | | 108 s | 9 min 28 s |
| 2121ff7 (before the ring), 2026-12-23 08:44 UTC, `taskset -c 0,1`, machine otherwise idle | 2 | 1360 s | | | 116 s | 26 min 55 s |

The c2ed8dc run is the newest CI timed on two cores. It shared them with the studies, so
its 57 min 20 s is not CI's own time. Its 4253 CPU seconds over two cores give 35 min 26
s, what the same run would take on two idle cores if it used the same CPU and kept both
busy throughout; that run was not made.


### 10.1 Where CI's time goes

The two-core CI of 9080f76 (2026-12-23 23:53 UTC, `taskset -c 0,1`, machine otherwise
idle) took 43 min 49 s. Its sweep spent most of its time in the measured transients of the
arc decks, which ran the whole window at the fine step although delay and transition are
read within a few transitions of the edge, and in the `reset` before every transient.
Signoff spent 297 of its 316 s in the faults, which ran whole test files on copies of the
project.

The tables below give ngspice's own split of the arc deck of each CI-sample cell at
typ_1p20V_25C, before and after the cut. Each deck is the one its CI run cached, run again
with `rusage all` after every transient, on one core, two decks at a time, 2026-12-24
00:40 to 01:05 UTC. Model load is the netlist and model parsing, operating points are the
DC solutions before each transient, and the rest is mostly the circuit rebuilt by each
`reset` after `alterparam`, with the measures. All figures are CPU seconds.

| cell (before) | transients | CPU | model load | operating points | coarse runs | measured runs | rest |
|---|---:|---:|---:|---:|---:|---:|---:|
| sg13g2_inv_1 | 952 | 21.2 | 0.15 | 0.2 | 2.1 | 12.2 | 6.6 |
| sg13g2_buf_1 | 252 | 10.7 | 0.12 | 0.1 | 1.0 | 7.1 | 2.4 |
| sg13g2_nand2_1 | 1684 | 73.4 | 0.21 | 0.8 | 8.1 | 46.9 | 17.4 |
| sg13g2_xnor2_1 | 2200 | 253.1 | 0.35 | 3.5 | 30.7 | 173.5 | 45.0 |
| sg13g2_nand2_2 | 2288 | 96.4 | 0.22 | 1.7 | 10.5 | 60.2 | 23.8 |

After the cut, each measured run stops two coarse transitions and two coarse steps past
the coarse run's last slew crossing, and runs without a `reset`, since nothing was altered
after the coarse run. The operating point of a measured run then counts in the coarse
run's statistics, so its figures below are the differences of ngspice's running totals.

| cell (after) | transients | CPU | model load | operating points | coarse runs | measured runs | rest |
|---|---:|---:|---:|---:|---:|---:|---:|
| sg13g2_inv_1 | 952 | 11.6 | 0.17 | 0.2 | 2.0 | 5.5 | 3.7 |
| sg13g2_buf_1 | 252 | 5.9 | 0.13 | 0.1 | 1.0 | 3.4 | 1.3 |
| sg13g2_nand2_1 | 1684 | 41.9 | 0.30 | 0.8 | 8.5 | 22.3 | 10.1 |
| sg13g2_xnor2_1 | 2200 | 127.4 | 0.27 | 3.2 | 28.8 | 72.4 | 22.7 |
| sg13g2_nand2_2 | 2288 | 57.0 | 0.23 | 1.8 | 11.4 | 29.4 | 14.2 |

The cut leaves every record of the CI sample as it was. The records of the 9080f76
two-core run and those of `alvos sweep -corners "shipped mid" -jobs 6` with the new arc
deck (2026-12-24 00:15 UTC, 277 s on 6 cores, 70 decks whose own times add up to 1572 s
against 3178 s in the 8-core CI of 9080f76) are identical: `diff -r` of the two
build/sweep folders finds no difference in 22,424 rows at the seven corners, all `ok`.
The sens deck got the same coarse run and early stop. The sens run of
reports/sens-session.md, repeated with the old and the new deck (2026-12-24 00:45 UTC, 41
decks on 3 workers each), printed the same delays and figures, in 109 s and 61 s.

The table below gives CI's steps on two cores before and after, each from `.ci/run` on a
clean clone with an empty HOME under `taskset -c 0,1`. Before, the test files ran one after
another and the faults ran whole files; after, two test files run at a time and each fault
runs its named case. The 138d3e1 run shared the machine for its first minute with path
trial runs of OpenSTA and ngspice on four other cores.

| step | 9080f76, 2026-12-23 23:53 UTC | 592e15d, 2026-12-24 02:05 UTC | 138d3e1, 2026-12-24 02:48 UTC |
|---|---:|---:|---:|
| sweep and write-lib | 1545 s | 824 s | 846 s |
| ring libraries | 184 s | 109 s | 118 s |
| tests | 564 s | 360 s | 396 s |
| compare | 4 s | 4 s | 6 s |
| signoff alvos.toml (of which faults) | 316 s (297 s) | 35 s (18 s) | 36 s (18 s) |
| signoff ring.toml | 14 s | 11 s | 12 s |
| CI whole | 43 min 49 s | 22 min 25 s | 23 min 37 s |

The test files cost as the table below gives. Before, each file ran alone on `taskset -c
2,3`, one after another, with the build folder of the 9080f76 run from which its ripple,
ring and sens decks were removed, as CI's tests find it (2026-12-24 00:58 UTC, while a CI
run used two other cores). After, the wall time of each file in CI, two at a time. Files
under half a second in both are left out.

| test file | before, alone | 592e15d, 2026-12-24 02:05 UTC, two at a time |
|---|---:|---:|
| tests/cli.test | 67.7 s | 70 s |
| tests/compare.test | 30.5 s | 19 s |
| tests/deck.test | 0.6 s | 0 s |
| tests/jtf.test | 185.9 s | 296 s |
| tests/kit.test | 0.6 s | 1 s |
| tests/liberty.test | 0.7 s | 1 s |
| tests/library.test | 0.8 s | 1 s |
| tests/repairs.test | 26.1 s | 30 s |
| tests/ring.test | 120.7 s | 223 s |
| tests/sens.test | 34.2 s | 27 s |
| tests/sweep.test | 52.0 s | 30 s |
| tests/writelib.test | 0.8 s | 0 s |
| tests/yosys.test | 1.0 s | 0 s |
| all files | 522.6 s | 360 s (the step) |

## 11. Requirements

The tools below must be installed. .ci/run installs the Debian packages.

| tool | use |
|---|---|
| tclsh 8.6, tcllib, tcllib-critcl | the program, and the compiled sha256 |
| ngspice with the kit's OSDI models | every simulation |
| GNU time (Debian package `time`) | each run's CPU seconds |
| `$PDK_ROOT` holding `ihp-sg13g2` | the kit |
| OpenSTA (`sta`), Yosys | ring, path, and the tests |
| `signoff` | judges every written library against fresh ngspice runs |

## 12. Sign-off

`SIGNOFF OPEN` means that every failing item stands on signoff/pending. Three
configurations are run.

    signoff run signoff/alvos.toml     # the CI sample at the seven locked corners (CI runs it)
    signoff run signoff/ring.toml      # the ring's libraries (nand2_2, inv_1, buf_1) at the
                                       # seven and at typ_1p08V_25C, typ_1p32V_25C and
                                       # typ_1p65V_25C (CI runs it)
    signoff run signoff/full.toml      # every studied cell at the seven corners, outside CI,
                                       # after ./alvos write-lib -cells "{...}" -corners "shipped mid" -out build/lib/full/alvos_CORNER.lib

signoff/pending holds one row per unmet item, its key and then its reason. The keys are
given in the table below.

| key | item |
|---|---|
| `NAME:liberty:CELL/CORNER/present` | a cell write-lib left out of the library of configuration NAME at a corner |
| `brief:ITEM` | a part, cell, fault or budget of the plan not built or not met yet |
| `miss:FILE:CASE` | a failing test case of tests/FILE.test, printed by tests/all.tcl and not fatal |

No accuracy gate may stand on the pending list: a miss of sens, path, power or jtf, or of
ring's OpenSTA cases (`ring-opensta-*`), is a gate. CI runs `.ci/run`, which runs a fresh
sweep and write-lib of the CI sample at the seven locked corners, then write-lib of the
ring's libraries at its ten corners, the tests, and `signoff run` whole on alvos.toml
and ring.toml. The planted faults of alvos.toml are the two of sens, ring_stages_pair and
period_factor_2 (jtf). CI then prints the reference histograms and the pending list, and fails
when `pending-gates` finds an accuracy gate there or when signoff ends other than PASS or
OPEN. Besides signoff, the
tests map a small design with every committed library in Yosys (tests/yosys.test) and
read the written Liberty in OpenSTA (tests/writelib.test). lib/full/alvos_typ_1p20V_25C.lib
is the full library of signoff/full.toml at typ_1p20V_25C, 51 cells, copied from that
run's write-lib. Mapped with it, the comparator of tests/yosys.test uses nand2b_1,
nand3_1 and nor2b_1 of the inverter, buffer, delay, NAND and NOR family and o21ai_1 of
the AND-OR and OR-AND family, and no cell of the AND, OR, XOR and mux2_2 family; mapped
with the 45 cells before the AND-OR family it uses or3_1, nand3b_1 and nand4_1 in their
place. Both maps take 165.11 square microns (`stat -liberty`; 156.04 with the 31 cells
before). The last run of signoff/full.toml is reports/full-signoff.md, written by `alvos
signoff-report` from the run's report.json. That run of 2026-12-25 01:11 UTC ended
SIGNOFF PASS: the ten studied cells, the 21 of the inverter, buffer, delay, NAND and NOR
family, the 14 of the AND, OR, XOR and mux2_2 family and the 6 of the AND-OR and OR-AND
family at the seven locked corners, 13461 of 13461 arcs items, kit medians 3.06% to
3.84%. The arcs items nearest their bar were a221oi_1's C1->Y at the two slow corners,
both in the table without `when`, which holds the slowest of C1's nine side states at
each grid point: at slow_1p35V_125C its fall slew is +4.65% (+6.76 ps) past the slowest
state's, and at slow_1p08V_125C its rise delay +4.55% (+26.18 ps, 602 ps against 366.2
to 575.8 ps over the states), against the bar of 5%. Both points lie between grid
points but off the midpoints the grid study's check round runs (slews 206.7 and 30.49
ps, load 34.6 fF), so the study's 2.5% there does not bound them.

## 13. Timed paths

`alvos path` times the worst paths of a gate-level netlist in OpenSTA through ALVOS's
Liberty, and through the kit's where the kit ships the corner, and runs the same paths at
transistor level in ngspice. The netlist is flat Verilog of kit cells with every pin
connected by name. Each side input of a path stage should be a port of its own, so that
its state can be set.

The steps below are run at each corner, once without wires and, with `-spef`, once more
with the SPEF's.

1. OpenSTA finds the worst paths from the input ports to the output ports, `-paths` of
   each launch edge, with every side input free.
2. Each stage takes the planner's side state for its arc whose sense gives the stage's
   edges and which agrees with pins the netlist ties to 1'b0 or 1'b1. Where several
   remain, the slowest is taken, the one whose `when` group OpenSTA times slowest for
   those edges (the state the default table holds there). Each side port is set with
   `set_case_analysis`.
3. The path is timed again through each stage's output pin with its edge
   (`-rise_through`, `-fall_through`). Every timing edge that OpenSTA's constants disable
   is also set with `set_disable_timing`, because the delay calculator of OpenSTA 3.1.0
   still merges the slews of such edges into the output pin.
4. write_path_spice writes the path's deck against a stub of the kit cells' `.subckt` and
   `.ends` lines, since OpenSTA reads every X line of a kit cell as a call and the kit's
   transistor lines end in `m=1`. The deck is edited in four places: the includes of the
   stub and the model file become the kit's netlist and the corner's model section,
   `.print` becomes a crossing time and two voltages (at t = 0 and at the end) of each
   path point at the library's thresholds, the 1e-4 ohm links of nets without parasitics
   become 1 ohm (at 1e-4 ohm ngspice stops at a femtosecond step), and a control block
   before `.end` runs the transient with `num_threads=1`. Without it ngspice spread over
   every core, and on CI's two cores a deck that runs in 5 s alone took 390 CPU seconds.
   The deck runs in the pool and is cached like every deck.
5. Every path point must move in ngspice as the STA path has it. A point that moves the
   other way, or not at all, fails the path with its stage named (1808). The ngspice delay
   runs from the first point's crossing to the last.
6. The same path is timed through the kit's Liberty where the kit ships the corner, with
   the same side states.
7. Under plain case analysis (no `set_disable_timing`), `write_sdf -digits 6` writes the
   SDF, and each IOPATH value must equal OpenSTA's delay of the same arc within 0.1%. A
   fresh OpenSTA reads the SDF back without the SPEF and times the same path.

A side input on a net that is no input port cannot be set, so write_path_spice ties it by
its own choice, low where free. Through xnor2_1 that simulates the other sense, and step 5
fails the path (tests/path.test `path-edge-check`, on tests/cases/path/chain-loose.v).

The SDF is written under plain case analysis, because write_sdf writes a disabled arc as
0, and read_sdf, which takes the last IOPATH of a pin pair where no COND is written, would
then give xnor2_1 no delay from B. Its arrival is printed beside the plain Liberty arrival
and not judged.

The columns of the path table are given in the table below. Each difference is taken
against ngspice's delay.

| column | content |
|---|---|
| `launch`, `end` | the path's input port and output port with their edges |
| `alvos_sta_ns`, `alvos_diff` | OpenSTA through ALVOS's Liberty, with the disabled edges set (judged on 10%) |
| `kit_sta_ns`, `kit_diff` | OpenSTA through the kit's Liberty, where the kit ships the corner |
| `ngspice_ns` | the edited write_path_spice deck |
| `plain_diff` | OpenSTA through ALVOS's Liberty under plain case analysis |
| `sdf_vs_plain` | the SDF read back, against the plain Liberty arrival |
| `worst_stage` | the stage whose share differs most, OpenSTA and ngspice in ps, each from the previous stage's output (or the path's start) to its own output |

The CI case is tests/cases/path/chain.v: inv_1, nand2_2, xnor2_1, nand2_1 and buf_1 in
series, each stage driving one more inv_1, with the hand-written pi wires of chain.spef
(1 to 10 fF and 20 to 200 ohm a net). The table below sums up reports/path.md (the run of
2026-12-24 05:41 UTC, whose decks came from the cache of the tests/path.test run of the
same hour); each cell gives the rising launch, then the falling one.

| corner | ALVOS, no wires | ALVOS, chain.spef | kit, no wires | plain, no wires |
|---|---:|---:|---:|---:|
| typ_1p20V_25C | +1.80%, +1.89% | -2.02%, -1.38% | -0.79%, -2.31% | +9.71%, +2.27% |
| typ_1p35V_25C | +3.03%, +3.09% | -0.90%, -0.63% | | +11.45%, +3.92% |
| typ_1p50V_25C | +3.77%, +3.73% | +0.03%, +0.17% | -1.08%, -3.24% | +12.69%, +5.12% |
| slow_1p08V_125C | +1.20%, +1.17% | -2.45%, -1.98% | -0.33%, -1.80% | +8.21%, +1.21% |
| slow_1p35V_125C | +2.83%, +2.75% | -0.89%, -0.49% | -0.70%, -2.12% | +10.36%, +3.17% |
| fast_1p32V_m40C | +3.13%, +2.99% | -0.75%, -0.71% | -0.46%, -3.08% | +12.00%, +4.76% |
| fast_1p65V_m40C | +3.72%, +3.73% | +0.69%, +0.44% | +0.86%, -2.63% | +13.82%, +6.96% |

Every path lies within 3.8% of ngspice through ALVOS's Liberty. Under plain case analysis
the rising launch lies 8.2% to 13.8% slow without wires. That path holds xnor2_1 with
A = 1, and OpenSTA merges into Y the slew of the disabled `when "!A"` group, 0.0950 ns at
typ_1p20V_25C where the path's own group gives 0.0457 ns, so nand2_1 after it is timed
81.8 ps against 61.7 ps in ngspice. A designer timing in OpenSTA 3.1.0 with case
analysis, or with side inputs tied in the netlist, should disable such edges as step 3
does. The first stage, inv_1 at a 100 ps input, is 13% to 16% slow without wires at
every corner. This was not measured further; it matches the mechanism of the listed miss
ring-stage-load-delay, in which a gate load has drawn less charge by its driver's 50%
crossing than its Liberty capacitance gives.

The SDF read back lies -0.17% to +1.30% from the plain arrival without wires, and +4.55%
to +6.43% on the rising launch with them: at typ_1p20V_25C its xnor2_1 stage takes
158.9 ps against 127.9 ps, because read_sdf picks among the three B to Y IOPATH lines,
written without COND, otherwise than the Liberty timing does. The IOPATH values equal
OpenSTA's arc delays at the six digits written. The own deck path.sp gives 0.4647 and
0.5663 ns for the two launches with the wires at typ_1p20V_25C, within 0.004% of the
write_path_spice deck.
