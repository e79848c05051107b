* One point of sg13g2_inv_1 at typ_1p20V_m40C, a -temp corner the kit does not ship,
* written by hand apart from the arc template: A rises, Y falls into the load. Index
* slew 0.0966 ns between the 20 % and 80 % thresholds, derate 1: full 0-to-1.2 V ramp
* 0.0966 ns * 1 / (0.8 - 0.2) = 0.161 ns, from 20 ps to 20 + 161 = 181 ps. Load 0.0234 pF
* (the kit's second index_2 value). Delay from A at 0.5 * 1.2 = 0.6 V rising to Y at
* 0.6 V falling.
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp -40
VDD VDD 0 1.2
VSS VSS 0 0
VA A 0 PWL(0 0 20p 0 181p 1.2)
X1 Y A VDD VSS sg13g2_inv_1
CY Y 0 23.4f
.control
set num_threads=1
tran 0.5p 2n 0 1p
meas tran d_point trig v(A) val=0.6 rise=1 targ v(Y) val=0.6 fall=1
quit
.endc
.end
