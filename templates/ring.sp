* ------------------------------------------------------------------------------
* ring.sp: ring oscillator period and one stage's delays and load
* ------------------------------------------------------------------------------
* deck.tcl fills the {{NAME}} fields of one block at a time; lines before the first
* block are not written out. Stage k drives node r(k+1) from node rk, and the last stage
* drives r0. The nodes start alternately low and high with r0 low against its driver,
* so one edge runs round the ring from the start. Vq carries the charge into stage 2's
* driven input. Every crossing is counted, never timed.

*@ block deck
* ALVOS ring deck: {{STAGES}} stages of {{CELL}} ({{PIN}} driven, {{STATE}}) at {{CORNER}}
{{HASHES}}
.lib cornerMOSlv.lib {{PROCESS}}
.include sg13g2_stdcell.spice
.temp {{TEMP}}
.param vdd={{VDD}}
VDD VDD 0 {vdd}
VSS VSS 0 0
{{STAGE_LINES}}
Vq r2 q2 0
.ic {{START}}
.control
set num_threads=1
* Vectors made before the first transient live in the const plot and outlive the
* `destroy all` before each transient.
let tc = {{COARSE_STOP}}
let c1 = 0
let c3 = 0
let pc = 0
let tstop = 0
let tmax = 0
let k = 0

* coarse runs
* The stop time grows fourfold until r0 has risen three times, at most four runs.
while k < {{COARSE_TRIES}}
  reset
  destroy all
  tran 1p $&tc 0 {{COARSE_STEP}} uic
  meas tran c1_0 when v(r0)={{VTH}} rise=1
  meas tran c3_0 when v(r0)={{VTH}} rise=3
  let c3 = 0
  let c3 = c3_0
  if c3 > 0
    let c1 = c1_0
    let k = {{COARSE_TRIES}}
  else
    let tc = tc * 4
    let k = k + 1
  end
end

* measured run
* The step is a twentieth of the coarse stage delay, held to 0.5 to 10 ps; a fourfold
* finer step moved the period of 21 nand2_2 stages at typ_1p20V_25C by 0.02%.
let pc = (c3 - c1) / 2
let tstop = c1 + {{STOP_PERIODS}} * pc
let tmax = pc / {{EDGES}} / 20
if tmax < 0.5p
  let tmax = 0.5p
end
if tmax > 10p
  let tmax = 10p
end
reset
destroy all
let e1 = 1
tran 0.1p $&tstop 0 $&tmax uic
let e1 = 1 - time[length(time) - 1] / tstop
echo "e1_0 = $&e1"

* period at r0
meas tran ta_0 when v(r0)={{VTH}} rise={{RISE_FIRST}}
meas tran tb_0 when v(r0)={{VTH}} rise={{RISE_LAST}}

* stage 1 delays, input r1, output r2
meas tran hi_0 when v(r1)={{IN_RISE}} rise={{STAGE_COUNT}}
meas tran ho_0 when v(r2)={{OUT_FALL}} fall=1 td=$&hi_0
meas tran li_0 when v(r1)={{IN_FALL}} fall={{STAGE_COUNT}}
meas tran lo_0 when v(r2)={{OUT_RISE}} rise=1 td=$&li_0

* stage 1 output transitions
meas tran sf_0 trig v(r2) val={{FALL_UPPER}} fall=1 td=$&hi_0 targ v(r2) val={{FALL_LOWER}} fall=1 td=$&hi_0
meas tran sr_0 trig v(r2) val={{RISE_LOWER}} rise=1 td=$&li_0 targ v(r2) val={{RISE_UPPER}} rise=1 td=$&li_0

* charge into stage 2 over one rise and one fall of r2
* Each swing is integrated between the midpoints of the half periods on either side,
* where r2 rests on a rail.
meas tran fa_0 when v(r2)={{VTH}} fall={{STAGE_COUNT}}
meas tran ra_0 when v(r2)={{VTH}} rise=1 td=$&fa_0
meas tran fb_0 when v(r2)={{VTH}} fall=1 td=$&ra_0
meas tran rb_0 when v(r2)={{VTH}} rise=1 td=$&fb_0
let wa = (fa_0 + ra_0) / 2
let wb = (ra_0 + fb_0) / 2
let wc = (fb_0 + rb_0) / 2
meas tran qr_0 integ i(Vq) from=$&wa to=$&wb
meas tran qf_0 integ i(Vq) from=$&wb to=$&wc
quit
.endc
.end

*@ block stage
X{{K}} {{PORTS}} {{CELL}}
