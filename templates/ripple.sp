* ------------------------------------------------------------------------------
* ripple.sp: clocked cell chain under a sinusoidal supply ripple
* ------------------------------------------------------------------------------
* deck.tcl fills the {{NAME}} fields of one block at a time; lines before the first
* block are not written out. Stage k drives node n(k+1) from node nk; stage 0 takes the
* ideal clock, the path runs from its output n1 to the title's output node, and one more stage loads
* the path's last node as every other is loaded. Each launch is a rise of n1, and every
* crossing is counted, never timed.

*@ block deck
* ALVOS ripple deck: {{STAGES}} path stages of {{CELL}} from n1 to {{OUT}}, {{LOAD}} F a stage, at {{CORNER}}: {{WHAT}}
{{HASHES}}
.lib cornerMOSlv.lib {{PROCESS}}
.include sg13g2_stdcell.spice
.temp {{TEMP}}
* A 10 mV ripple moves a launch by a few ps on a path of ns: the default tolerances
* jitter by tenths of a ps, so reltol is tightened as in sens.sp.
.options reltol=1e-5
.param vdd={{VDD}} ripple=0 freq=1e6
VDD VDD 0 SIN({vdd} {ripple} {freq})
VSS VSS 0 0
* The clock keeps the corner's levels whatever the supply of the chain.
VCK n0 0 PULSE({{CLOCK_FROM}} {{CLOCK_TO}} {{FIRST}} {{RAMP}} {{RAMP}} {{HIGH}} {{TCLK}})
{{STAGE_LINES}}
.control
set num_threads=1
{{RUNS}}
quit
.endc
.end

*@ block stage
X{{K}} {{PORTS}} {{CELL}}
C{{K}} {{NODE}} 0 {{LOAD}}

*@ block run
* run {{S}}: {{LABEL}}
alterparam vdd = {{VDD}}
alterparam ripple = {{RIPPLE}}
alterparam freq = {{FREQ}}
reset
* Earlier plots go first, so that a transient that stops at once leaves no old plot for
* the measures. e1 is the part of the span left unrun: over 1e-5 only when aborted.
destroy all
let e1 = 1
tran 0.5p {{TSTOP}} 0 {{TMAX}}
let e1 = 1 - time[length(time) - 1] / {{TSTOP}}
echo "e1_{{S}} = $&e1"
{{EDGES}}

*@ block edge
meas tran l{{R}}_{{E}} when v(n1)={{VTH}} rise={{E}}
meas tran o{{R}}_{{E}} when v({{OUT}})={{VTH}} rise={{E}}
