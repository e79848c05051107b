* ALVOS arc deck template (architecture section 3). deck.tcl fills the {{NAME}} fields of
* one block at a time; a block runs from its `*@ block NAME` line to the next. Lines
* before the first block are this note and are not written out.
*
* One deck holds one cell at one corner: the models load once, and the .control part
* runs two transients a point, one an output edge, each from the DC state before its
* input edge. Every input has a PWL source; the related pin moves from v0_PIN to v1_PIN
* at t1 in a straight ramp of full 0-to-vdd time `ramp`, the side inputs sit at their
* state (v0 = v1). The second transient swaps the related pin's v0 and v1.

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
* `destroy all` before each transient; x1 and x2 carry each point's transitions over.
let x1 = 0
let x2 = 0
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
* Window after each ramp from the transition at the previous load, scaled by the load
* ratio (DR-8); at least tw_min. The time step follows the faster of ramp and transition.
let est = trp * {{LOAD_RATIO}}
let tw = 8 * est
if tw < {{TW_MIN}}
  let tw = {{TW_MIN}}
end
let tw = tw * {{SPACING}}
* With no transition measured yet the output edge may be as short as the cell makes it:
* a 10 ps step there put inv_1's transition at 1 fF 1.7% high against a 0.05 ps step.
let tmax = {{RAMP_MIN}} / 40
if est > 0
  if est / 40 < tmax
    let tmax = est / 40
  end
else
  if tmax > 1p
    let tmax = 1p
  end
end
if tmax < 0.5p
  let tmax = 0.5p
end
if tmax > 10p
  let tmax = 10p
end
* The settle check reads just inside the end: `find at` the stop time itself is out of
* interval.
let tstop = 20p + {{RAMP_R}} + tw
let tend = tstop - 0.05 * tw
reset
echo "tw_{{K}} = $&tw"
* The plots of earlier points go first: a transient that stops before its first time
* point leaves no plot, and the measures would read the last one. e1 is the part of the
* span the transient did not run: under 5e-6 when it ran to its end (`$&tstop` hands tran
* six digits), more when ngspice aborted it (RV-3).
destroy all
let e1 = 1
tran 0.5p $&tstop 0 $&tmax
let e1 = 1 - time[length(time) - 1] / tstop
echo "e1_{{K}} = $&e1"
meas tran d1_{{K}} trig v({{PIN}}) val={{IN1}} {{IN1_EDGE}}=1 targ v({{OUT}}) val={{OUT1}} {{OUT1_EDGE}}=1
meas tran s1_{{K}} trig v({{OUT}}) val={{S1_TRIG}} {{OUT1_EDGE}}=1 targ v({{OUT}}) val={{S1_TARG}} {{OUT1_EDGE}}=1
meas tran v1_{{K}} find v({{OUT}}) at=$&tend
* The first edge's plot goes before the second transient: its transition is kept here.
let x1 = 0
let x1 = s1_{{K}}
* The second edge starts from the DC state at the input's new level, as the first does
* from its old one: run on from the first edge, a series stack's inner node is still
* drifting (nor2_1 A->Y rise came 3.8% fast at 1.6 fF after 0.3 ns, 2.7% after 5 ns).
{{ALTERS2}}
let tstop = 20p + {{RAMP_F}} + tw
let tend = tstop - 0.05 * tw
reset
destroy all
let e2 = 1
tran 0.5p $&tstop 0 $&tmax
let e2 = 1 - time[length(time) - 1] / tstop
echo "e2_{{K}} = $&e2"
meas tran d2_{{K}} trig v({{PIN}}) val={{IN2}} {{IN2_EDGE}}=1 targ v({{OUT}}) val={{OUT2}} {{OUT2_EDGE}}=1
meas tran s2_{{K}} trig v({{OUT}}) val={{S2_TRIG}} {{OUT2_EDGE}}=1 targ v({{OUT}}) val={{S2_TARG}} {{OUT2_EDGE}}=1
meas tran v2_{{K}} find v({{OUT}}) at=$&tend
let x2 = 0
let x2 = s2_{{K}}
let trp = x1
if x2 > x1
  let trp = x2
end
