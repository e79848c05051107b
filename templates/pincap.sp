* ------------------------------------------------------------------------------
* pincap.sp: input pin capacitance by charge
* ------------------------------------------------------------------------------
* deck.tcl fills the {{NAME}} fields of one block at a time; lines before the first
* block are not written out. The capacitance is the charge the driving source delivers
* into the pin over one straight ramp, divided by the swing, for the rising and the
* falling input edge. The side inputs sit at one side state of the pin and the output is
* unloaded. The window after each ramp lets the output and internal nodes settle, so that
* the Miller charge is in. A still point ramps a pin, in a state that leaves every output
* where it is, up and then down in a transient each, and integrates VDD's current over
* each edge's window; a leakage block is one operating point of one input state.

*@ block deck
* ALVOS pin capacitance deck: {{CELL}} at {{CORNER}}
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

*@ block alter
alterparam {{NAME}} = {{VALUE}}

*@ block point
* point {{K}}: {{LABEL}}
{{ALTERS}}
alterparam t2 = {{T2}}
reset
* As in arc.sp: no plot of an earlier point is left to measure, and e1, the part of the
* span not run, is more than 1e-5 only when ngspice aborted the transient.
destroy all
let e1 = 1
tran 0.5p {{TSTOP}} 0 {{TMAX}}
let e1 = 1 - time[length(time) - 1] / {{TSTOP}}
echo "e1_{{K}} = $&e1"
meas tran qr_{{K}} integ i(V{{PIN}}) from=20p to={{T2}}
meas tran qf_{{K}} integ i(V{{PIN}}) from={{T2}} to={{TSTOP}}

*@ block still
* still point {{K}}: {{LABEL}}
* Each edge starts from the DC state before it, as every arc edge does: run on from the
* rise, a floating stack node would keep the charge the fall must otherwise draw.
{{ALTERS}}
alterparam t2 = 1
reset
destroy all
let e1 = 1
tran 0.5p {{TSTOP_R}} 0 {{TMAX}}
let e1 = 1 - time[length(time) - 1] / {{TSTOP_R}}
echo "e1_{{K}} = $&e1"
meas tran gr_{{K}} integ i(VDD) from=20p to={{END_R}}
meas tran hr_{{K}} find i(VDD) at=10p
{{ALTERS_FALL}}
reset
destroy all
let e2 = 1
tran 0.5p {{TSTOP_F}} 0 {{TMAX}}
let e2 = 1 - time[length(time) - 1] / {{TSTOP_F}}
echo "e2_{{K}} = $&e2"
meas tran gf_{{K}} integ i(VDD) from=20p to={{END_F}}
meas tran hf_{{K}} find i(VDD) at=10p

*@ block leakage
* leakage {{K}}: {{STATE}}
{{ALTERS}}
reset
op
let lk = i(VDD)
echo "lk_{{K}} = $&lk"
