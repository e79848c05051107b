Design review cases
===================

Cases from the second review of the plan that held, each with what the plan now says and
where it stands. Rows named here stand in ``signoff/pending``.

1. Only the CI sample is ever judged
------------------------------------

**Case.** CI can afford to sweep and judge only a small fixed sample of cells. The full
library (58 cells at seven corners) never passes through ``signoff``, so a cell outside the
sample could lose its pending row and reach users with tables that are badly off between
grid points, while the verdict still reads ``SIGNOFF PASS``.

**Plan now.** A second configuration, ``signoff/full.toml``, judges every built cell at all
seven corners. It is run whole outside CI before each release. A cell's ``brief:cell`` row
is removed only after that run has passed for the cell at all seven corners.

**Stands.** Built: ``signoff/full.toml`` names the ten studied cells at every corner; only
typ_1p20V_25C has a written library yet, so its other six corners stand as
``alvos-full:liberty:CORNER/present`` rows, and sg13g2_nand2_2, left out at
typ_1p20V_25C, as ``alvos-full:liberty:sg13g2_nand2_2/typ_1p20V_25C/present``. Its last run
is reports/full-signoff.md. Every ``brief:cell`` row stays until its cell has passed at all
seven corners.

2. sens does not say which side state it measures
-------------------------------------------------

**Case.** An arc with several side states (an XOR input, B1 of sg13g2_a21oi_1) has one
delay per state. Without a named state, two users get different ps/mV figures for the same
arc, and taking the slowest state at each supply separately can mix states and give a
slope that belongs to neither. A NAND2 test, with one state per pin, cannot show this.

**Plan now.** ``sens`` takes ``-when``. By default it picks the slowest side state at V0,
holds that state and the input edge at all three supplies, and prints the state with the
result.

**Stands.** Pending, row ``brief:sens-when``: ``sens`` is not built.

3. A three_state_disable arc cannot be measured as a delay
----------------------------------------------------------

**Case.** When the enable pin turns a three-state driver off, the load capacitor keeps the
output at its rail, so the output never crosses a delay or slew threshold. Every disable
point would end as ``no-cross``, the retry cannot help, and no three-state cell could be
written. A pull element chosen ad hoc would set the delay by its own value.

**Plan now.** ``arc.sp`` gets a separate disable measurement: pull element and value,
starting rail and thresholds, taken from the definition ``signoff`` uses and stated in the
plan. ``signoff``'s own help does not define this measurement: its arcs check says only
that delays follow the library's thresholds and driver waveform and that an enabled output
starts at the other rail. The definition is to be read from ``signoff``'s first run on a
three-state cell (sg13g2_ebufn_2) before the measurement is built.

**Stands.** Pending, row ``brief:three-state-disable-measure``. The planner already plans
the enable and disable arcs (DR-10).

4. Corner names keep only 10 mV of the supply
---------------------------------------------

**Case.** A numeric supply was named to 10 mV, so 1.196 V and 1.204 V both became
``typ_1p20V_25C``, the name of the shipped 1.20 V corner. The two runs would overwrite each
other's records and write libraries of one name.

**Plan now.** ``kit.tcl`` builds a corner name from the process, the full supply and the
temperature, adding supply digits when the supply is not a whole 10 mV: 1.196 V at the
typical process and 25 °C is ``typ_1p196V_25C``. ``tests/kit.test`` names two supplies
1 mV apart and expects two names.

**Stands.** Fixed: ``alvos::kit::corner_name`` in ``kit.tcl``; ``tests/kit.test`` checks 1.196 V and 1.197 V give two names, 1.20 V stays ``typ_1p20V_25C``, and a supply below 0.1 mV resolution fails.
