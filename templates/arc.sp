* ALVOS arc deck template (architecture section 3). deck.tcl fills the {{NAME}} fields of
* one block at a time; a block runs from its `*@ block NAME` line to the next. Lines
* before the first block are this note and are not written out.
*
* One deck holds one cell at one corner: the models load once, and the .control part
* runs one transient a point. Every input has a PWL source; the related pin moves from
* v0_PIN to v1_PIN at t1 and back at t2, the side inputs sit at their state (v0 = v1).
* ramp_r and ramp_f are the full 0-to-vdd times of the straight input ramps.

*@ block deck
* ALVOS arc deck: {{CELL}} at {{CORNER}}
{{HASHES}}
.lib cornerMOSlv.lib {{PROCESS}}
.include sg13g2_stdcell.spice
.temp {{TEMP}}
.param vdd={{VDD}} t1=20p t2=1n ramp_r=10p ramp_f=10p
{{PARAMS}}
VDD VDD 0 {vdd}
VSS VSS 0 0
{{SOURCES}}
X1 {{PORTS}} {{CELL}}
{{LOADS}}
.control
set num_threads=1
{{POINTS}}
quit
.endc
.end

*@ block param
.param v0_{{PIN}}=0 v1_{{PIN}}=0

*@ block source
V{{PIN}} {{PIN}} 0 PWL(0 {v0_{{PIN}}} {t1} {v0_{{PIN}}} {t1+ramp_r} {v1_{{PIN}}} {t2} {v1_{{PIN}}} {t2+ramp_f} {v0_{{PIN}}})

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
* Edge spacing from the transition at the previous load, scaled by the load ratio
* (DR-8); at least tw_min. The time step follows the faster of ramp and transition.
let est = trp * {{LOAD_RATIO}}
let tw = 8 * est
if tw < {{TW_MIN}}
  let tw = {{TW_MIN}}
end
let tw = tw * {{SPACING}}
let t2v = 20p + {{RAMP_R}} + tw
let tstop = t2v + {{RAMP_F}} + tw
* The settle check of the second edge reads just inside the end: `find at` the
* stop time itself is out of interval.
let tend = tstop - 0.05 * tw
let tmax = {{RAMP_MIN}} / 40
if est > 0
  if est / 40 < tmax
    let tmax = est / 40
  end
end
if tmax < 0.5p
  let tmax = 0.5p
end
if tmax > 10p
  let tmax = 10p
end
alterparam t2 = $&t2v
reset
echo "tw_{{K}} = $&tw"
tran 0.5p $&tstop 0 $&tmax
meas tran d1_{{K}} trig v({{PIN}}) val={{IN1}} {{IN1_EDGE}}=1 targ v({{OUT}}) val={{OUT1}} {{OUT1_EDGE}}=1
meas tran s1_{{K}} trig v({{OUT}}) val={{S1_TRIG}} {{OUT1_EDGE}}=1 targ v({{OUT}}) val={{S1_TARG}} {{OUT1_EDGE}}=1
meas tran v1_{{K}} find v({{OUT}}) at=$&t2v
meas tran d2_{{K}} trig v({{PIN}}) val={{IN2}} td=$&t2v {{IN2_EDGE}}=1 targ v({{OUT}}) val={{OUT2}} td=$&t2v {{OUT2_EDGE}}=1
meas tran s2_{{K}} trig v({{OUT}}) val={{S2_TRIG}} td=$&t2v {{OUT2_EDGE}}=1 targ v({{OUT}}) val={{S2_TARG}} td=$&t2v {{OUT2_EDGE}}=1
meas tran v2_{{K}} find v({{OUT}}) at=$&tend
let trp = 0
let x1 = 0
let x2 = 0
let x1 = s1_{{K}}
let x2 = s2_{{K}}
let trp = x1
if x2 > x1
  let trp = x2
end
