* ------------------------------------------------------------------------------
* arc.sp: arc delay and transition points of one cell
* ------------------------------------------------------------------------------
* deck.tcl fills the {{NAME}} fields of one block at a time; lines before the first
* block are not written out. Each output edge starts from the DC state before its
* input edge. The related pin ramps from v0_PIN to v1_PIN at t1 over the full 0-to-vdd
* time `ramp`; the side inputs hold their state (v0 = v1).

*@ block deck
* ALVOS arc deck: {{CELL}} at {{CORNER}}
{{HASHES}}
.lib cornerMOSlv.lib {{PROCESS}}
.include sg13g2_stdcell.spice
.temp {{TEMP}}
.param vdd={{VDD}} t1=20p ramp=10p
{{PARAMS}}
VDD VDD 0 {vdd}
VSS VSS 0 0
{{SOURCES}}
X1 {{PORTS}} {{CELL}}
{{LOADS}}
.control
set num_threads=1
* Vectors made before the first transient live in the const plot and outlive the
* `destroy all` before each transient. One made after a transient dies with its plot.
let x1 = 0
let x2 = 0
let c1 = 0
let c2 = 0
let tmax = 0
let tcross = 0
let tlast = 0
let tpow = 0
let y1 = 0
let y2 = 0
{{POINTS}}
quit
.endc
.end

*@ block param
.param v0_{{PIN}}=0 v1_{{PIN}}=0

*@ block source
V{{PIN}} {{PIN}} 0 PWL(0 {v0_{{PIN}}} {t1} {v0_{{PIN}}} {t1+ramp} {v1_{{PIN}}})

*@ block load
.param cl_{{PIN}}=0
C{{PIN}} {{PIN}} 0 {cl_{{PIN}}}

*@ block alter
alterparam {{NAME}} = {{VALUE}}

*@ block arc
* arc {{ARC}}: the transition before the first point of a slew, 0 when none was measured
let trp = {{TRP}}

*@ block point
* point {{K}}: {{LABEL}}
{{ALTERS}}
* The window sets the coarse run's stop time and the settle check. It comes from the
* transition at the previous load, scaled by the load ratio.
let est = trp * {{LOAD_RATIO}}
let tw = 8 * est
if tw < {{TW_MIN}}
  let tw = {{TW_MIN}}
end
let tw = tw * {{SPACING}}
let tstop = 20p + {{RAMP_R}} + tw
* The settle check reads just inside the end: `find at` the stop time itself is out of
* interval.
let tend = tstop - 0.05 * tw
reset
echo "tw_{{K}} = $&tw"

* first edge, coarse run
* The step of the measured run follows this run's transition and the ramp, never the
* deck's earlier points: a step taken from a neighbour's estimate moved transitions by
* up to 2.2% between the same point in two decks. This run also reads the settle check
* and sets the measured run's stop, tlast: two transitions and two coarse steps past its
* last slew crossing, or the whole window when it saw none.
destroy all
tran 0.5p $&tstop 0 {{COARSE_R}}
let c1 = 0
meas tran c1_{{K}} trig v({{OUT}}) val={{S1_TRIG}} {{OUT1_EDGE}}=1 targ v({{OUT}}) val={{S1_TARG}} {{OUT1_EDGE}}=1
let c1 = c1_{{K}}
meas tran v1_{{K}} find v({{OUT}}) at=$&tend
let tcross = 0
meas tran z1_{{K}} when v({{OUT}})={{S1_TARG}} {{OUT1_EDGE}}=1
let tcross = z1_{{K}}
let tlast = tstop
if tcross > 0
  let tlast = tcross + 2 * c1 + 2 * {{COARSE_R}}
  if tlast > tstop
    let tlast = tstop
  end
  if tlast < 60p
    let tlast = 60p
  end
end
* The energy window ends once the input ramp has ended and the output lies within 1%
* of its rail; the measured run runs at least one coarse step past it.
meas tran y1_{{K}} when v({{OUT}})={{SETTLE1}} {{OUT1_EDGE}}=1
let y1 = y1_{{K}}
let tpow = 20p + {{RAMP_R}}
if y1 > tpow
  let tpow = y1
end
if tlast < tpow + {{COARSE_R}}
  let tlast = tpow + {{COARSE_R}}
end
if tlast > tstop
  let tlast = tstop
end
let tmax = {{RAMP_R}} / 40
if c1 > 0
  if c1 / 40 < tmax
    let tmax = c1 / 40
  end
else
  let tmax = 0.5p
end
if tmax < 0.5p
  let tmax = 0.5p
end
if tmax > 10p
  let tmax = 10p
end

* first edge, measured run
* A stop time never moves a time point before it, so the early stop leaves delay and
* transition as they were; so does running without a reset, since nothing changed since
* the coarse run. e1 is the part of the span the transient did not run: under 5e-6 when
* it ran to its end (`$&tlast` hands tran six digits), more when ngspice aborted it.
destroy all
let e1 = 1
tran 0.5p $&tlast 0 $&tmax
let e1 = 1 - time[length(time) - 1] / tlast
echo "e1_{{K}} = $&e1"
meas tran d1_{{K}} trig v({{PIN}}) val={{IN1}} {{IN1_EDGE}}=1 targ v({{OUT}}) val={{OUT1}} {{OUT1_EDGE}}=1
meas tran s1_{{K}} trig v({{OUT}}) val={{S1_TRIG}} {{OUT1_EDGE}}=1 targ v({{OUT}}) val={{S1_TARG}} {{OUT1_EDGE}}=1
* energy: VDD's charge over the window, the output at its ends, the leakage before it
meas tran q1_{{K}} integ i(VDD) from=20p to=$&tpow
meas tran w1_{{K}} find v({{OUT}}) at=20p
meas tran u1_{{K}} find v({{OUT}}) at=$&tpow
meas tran l1_{{K}} find i(VDD) at=10p
echo "p1_{{K}} = $&tpow"
let x1 = 0
let x1 = s1_{{K}}

* second edge, coarse run
* The second edge starts from the DC state at the input's new level: run on from the
* first edge, a series stack's inner node is still drifting (nor2_1 A->Y rise came 3.8%
* fast at 1.6 fF after 0.3 ns).
{{ALTERS2}}
let tstop = 20p + {{RAMP_F}} + tw
let tend = tstop - 0.05 * tw
reset
destroy all
tran 0.5p $&tstop 0 {{COARSE_F}}
let c2 = 0
meas tran c2_{{K}} trig v({{OUT}}) val={{S2_TRIG}} {{OUT2_EDGE}}=1 targ v({{OUT}}) val={{S2_TARG}} {{OUT2_EDGE}}=1
let c2 = c2_{{K}}
meas tran v2_{{K}} find v({{OUT}}) at=$&tend
let tcross = 0
meas tran z2_{{K}} when v({{OUT}})={{S2_TARG}} {{OUT2_EDGE}}=1
let tcross = z2_{{K}}
let tlast = tstop
if tcross > 0
  let tlast = tcross + 2 * c2 + 2 * {{COARSE_F}}
  if tlast > tstop
    let tlast = tstop
  end
  if tlast < 60p
    let tlast = 60p
  end
end
* The energy window ends once the input ramp has ended and the output lies within 1%
* of its rail; the measured run runs at least one coarse step past it.
meas tran y2_{{K}} when v({{OUT}})={{SETTLE2}} {{OUT2_EDGE}}=1
let y2 = y2_{{K}}
let tpow = 20p + {{RAMP_F}}
if y2 > tpow
  let tpow = y2
end
if tlast < tpow + {{COARSE_F}}
  let tlast = tpow + {{COARSE_F}}
end
if tlast > tstop
  let tlast = tstop
end
let tmax = {{RAMP_F}} / 40
if c2 > 0
  if c2 / 40 < tmax
    let tmax = c2 / 40
  end
else
  let tmax = 0.5p
end
if tmax < 0.5p
  let tmax = 0.5p
end
if tmax > 10p
  let tmax = 10p
end

* second edge, measured run
destroy all
let e2 = 1
tran 0.5p $&tlast 0 $&tmax
let e2 = 1 - time[length(time) - 1] / tlast
echo "e2_{{K}} = $&e2"
meas tran d2_{{K}} trig v({{PIN}}) val={{IN2}} {{IN2_EDGE}}=1 targ v({{OUT}}) val={{OUT2}} {{OUT2_EDGE}}=1
meas tran s2_{{K}} trig v({{OUT}}) val={{S2_TRIG}} {{OUT2_EDGE}}=1 targ v({{OUT}}) val={{S2_TARG}} {{OUT2_EDGE}}=1
* energy: VDD's charge over the window, the output at its ends, the leakage before it
meas tran q2_{{K}} integ i(VDD) from=20p to=$&tpow
meas tran w2_{{K}} find v({{OUT}}) at=20p
meas tran u2_{{K}} find v({{OUT}}) at=$&tpow
meas tran l2_{{K}} find i(VDD) at=10p
echo "p2_{{K}} = $&tpow"
let x2 = 0
let x2 = s2_{{K}}
let trp = x1
if x2 > x1
  let trp = x2
end
