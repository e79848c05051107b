* One point of sg13g2_nand2_2 at typ_1p20V_25C models and temperature, supply 1.19 V,
* written by hand: A rises with B at the supply, Y falls into the load. Index slew
* 0.0966 ns between the 20 % and 80 % thresholds, derate 1: full ramp 0.0966 / 0.6
* = 0.161 ns, from 20 ps to 181 ps. Load 0.0468 pF. Delay from A at 0.5 x 1.19 = 0.595 V
* rising to Y at 0.595 V falling. Tolerances as the sens deck: reltol 1e-5, 1 ps step.
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25
.options reltol=1e-5
VDD VDD 0 1.19
VSS VSS 0 0
VA A 0 PWL(0 0 20p 0 181p 1.19)
VB B 0 1.19
X1 Y A B VDD VSS sg13g2_nand2_2
CY Y 0 46.8f
.control
set num_threads=1
tran 0.5p 1n 0 1p
meas tran d_fall trig v(A) val=0.595 rise=1 targ v(Y) val=0.595 fall=1
quit
.endc
.end
