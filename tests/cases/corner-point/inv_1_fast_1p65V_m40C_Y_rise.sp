* One point of sg13g2_inv_1 at fast_1p65V_m40C, written by hand apart from the arc
* template: A falls from 1.65 V (the DC state before it at A high), Y rises into the load.
* Index slew 0.0966 ns between the 80 % and 20 % thresholds, derate 1: full ramp
* 0.0966 ns * 1 / (0.8 - 0.2) = 0.161 ns, from 20 ps to 181 ps. Load 0.0234 pF. Delay
* from A at 0.5 * 1.65 = 0.825 V falling to Y at 0.825 V rising.
.lib cornerMOSlv.lib mos_ff
.include sg13g2_stdcell.spice
.temp -40
VDD VDD 0 1.65
VSS VSS 0 0
VA A 0 PWL(0 1.65 20p 1.65 181p 0)
X1 Y A VDD VSS sg13g2_inv_1
CY Y 0 23.4f
.control
set num_threads=1
tran 0.5p 2n 0 1p
meas tran d_point trig v(A) val=0.825 fall=1 targ v(Y) val=0.825 rise=1
quit
.endc
.end
