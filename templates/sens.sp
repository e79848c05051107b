* ------------------------------------------------------------------------------
* sens.sp: one arc point at three supplies
* ------------------------------------------------------------------------------
* deck.tcl fills the {{NAME}} fields of one block at a time; lines before the first
* block are not written out. Every point is measured in one transient from the DC state
* before its input edge, at its own supply: input levels follow vdd, the ramp time does
* not.

*@ block deck
* ALVOS sens deck: {{CELL}} at {{CORNER}}
{{HASHES}}
.lib cornerMOSlv.lib {{PROCESS}}
.include sg13g2_stdcell.spice
.temp {{TEMP}}
* A 10 mV step moves a 50 ps delay by about 2 ps: the default tolerances jitter by
* tenths of a ps, so reltol is tightened and the step held at 1 ps or less.
.options reltol=1e-5
.param vdd={{VDD}} t1=20p ramp=10p
{{PARAMS}}
VDD VDD 0 {vdd}
VSS VSS 0 0
{{SOURCES}}
X1 {{PORTS}} {{CELL}}
{{LOADS}}
.control
set num_threads=1
* Greatest output transition so far; sizes each later window
let trp = 0
let c = 0
let tcross = 0
let tlast = 0
{{POINTS}}
quit
.endc
.end

*@ block param
.param f0_{{PIN}}=0 f1_{{PIN}}=0

*@ block source
V{{PIN}} {{PIN}} 0 PWL(0 {f0_{{PIN}}*vdd} {t1} {f0_{{PIN}}*vdd} {t1+ramp} {f1_{{PIN}}*vdd})

*@ block load
.param cl_{{PIN}}=0
C{{PIN}} {{PIN}} 0 {cl_{{PIN}}}

*@ block alter
alterparam {{NAME}} = {{VALUE}}

*@ block point
* point {{K}}: {{LABEL}}
{{ALTERS}}
let tw = 8 * trp
if tw < {{TW_MIN}}
  let tw = {{TW_MIN}}
end
let tw = tw * {{SPACING}}
let tstop = 20p + {{RAMP}} + tw
* The settle check reads just inside the end: `find at` the stop time is out of range.
let tend = tstop - 0.05 * tw
reset

* coarse run
* It reads the settle check and sets the measured run's stop, tlast: two transitions and
* two coarse steps past its last slew crossing, or the whole window when it saw none.
* Earlier plots go first, so that a transient that stops at once leaves no old plot for
* the measures.
destroy all
tran 0.5p $&tstop 0 {{COARSE}}
let c = 0
meas tran c_{{K}} trig v({{OUT}}) val={{S_TRIG}} {{OUT_EDGE}}=1 targ v({{OUT}}) val={{S_TARG}} {{OUT_EDGE}}=1
let c = c_{{K}}
meas tran v_{{K}} find v({{OUT}}) at=$&tend
let tcross = 0
meas tran z_{{K}} when v({{OUT}})={{S_TARG}} {{OUT_EDGE}}=1
let tcross = z_{{K}}
let tlast = tstop
if tcross > 0
  let tlast = tcross + 2 * c + 2 * {{COARSE}}
  if tlast > tstop
    let tlast = tstop
  end
  if tlast < 60p
    let tlast = 60p
  end
end

* measured run
* A stop time never moves a time point before it, so the early stop leaves delay and
* transition as they were. e1 is the part of the span left unrun: over 1e-5 only when
* aborted.
destroy all
let e1 = 1
tran 0.5p $&tlast 0 {{TMAX}}
let e1 = 1 - time[length(time) - 1] / tlast
echo "e1_{{K}} = $&e1"
meas tran d_{{K}} trig v({{PIN}}) val={{IN}} {{IN_EDGE}}=1 targ v({{OUT}}) val={{OUT_V}} {{OUT_EDGE}}=1
meas tran s_{{K}} trig v({{OUT}}) val={{S_TRIG}} {{OUT_EDGE}}=1 targ v({{OUT}}) val={{S_TARG}} {{OUT_EDGE}}=1
let x = 0
let x = s_{{K}}
if x > trp
  let trp = x
end
