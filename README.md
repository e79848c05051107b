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
- ngspice sweep: one deck per cell and corner from `templates/arc.sp`, a job pool and a
  cache keyed by the deck's hash;
- write-lib at `typ_1p20V_25C` for sg13g2_inv_1, sg13g2_buf_1, sg13g2_nand2_2 and
  sg13g2_a21oi_1.

Everything else of the plan stands in `signoff/pending`, one row each with its reason.

## Commands

    ./alvos write-lib      # the main job on its default sample: sweeps sg13g2_inv_1,
                           # sg13g2_buf_1, sg13g2_nand2_2 and sg13g2_a21oi_1 at typ_1p20V_25C
                           # (cached) and writes build/lib/alvos_typ_1p20V_25C.lib
    tclsh tests/all.tcl    # the tests

## Requirements

- tclsh 8.6, tcllib and tcllib-critcl (the compiled sha256)
- ngspice with the kit's OSDI models
- `$PDK_ROOT` holding `ihp-sg13g2`
- `signoff`, a tool the project needs: it judges every written library against fresh
  ngspice runs.

## Sign-off

    signoff run signoff/alvos.toml

Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing
item stands on `signoff/pending`. CI runs `.ci/run`: the tests, a fresh sweep and write-lib
of the CI sample, and `signoff run` whole.
