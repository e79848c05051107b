* One point of sg13g2_nand2_2 at typ_1p20V_25C, written by hand: the worst check-round
* midpoint of A->Y in the typical grid study, between the grid's slews 0.0186 and
* 0.042388 ns and loads 2.61554 and 4.23002 fF. A rises with B at vdd, Y falls.
* Slew (0.0186 + 0.042388) / 2 = 0.030494 ns between the 20 % and 80 % thresholds,
* derate 1: full ramp 0.030494 / 0.6 = 0.0508233 ns, from 20 ps to 70.8233 ps.
* Load (2.61554 + 4.23002) / 2 = 3.42278 fF. Fall transition of Y from 0.8 * 1.2 = 0.96 V
* to 0.2 * 1.2 = 0.24 V, at a 0.1 ps step, ten times finer than the sweep's finest.
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25
VDD VDD 0 1.2
VSS VSS 0 0
VA A 0 PWL(0 0 20p 0 70.8233p 1.2)
VB B 0 1.2
X1 Y A B VDD VSS sg13g2_nand2_2
CY Y 0 3.42278f
.control
set num_threads=1
tran 0.1p 400p 0 0.1p
meas tran s_fall trig v(Y) val=0.96 fall=1 targ v(Y) val=0.24 fall=1
quit
.endc
.end
