* One point of sg13g2_or4_1 at typ_1p20V_25C, written by hand: the worst check-round
* midpoint of the AND, OR, XOR and mux2_2 family's grid studies, C->X rise_transition
* between the grid's slews 1.263 and 2.5074 ns and loads 1 and 4.837355 fF.
* X = A | B | C | D: C rises with A, B and D at 0 V, X rises.
* Slew (1.263 + 2.5074) / 2 = 1.8852 ns between the 20 % and 80 % thresholds, derate 1:
* full ramp 1.8852 / 0.6 = 3.142 ns, from 20 ps to 3162 ps.
* Load (1 + 4.837355) / 2 = 2.9186775 fF. Rise transition of X from 0.2 * 1.2 = 0.24 V
* to 0.8 * 1.2 = 0.96 V, at a 0.1 ps step, ten times finer than the sweep's finest.
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25
VDD VDD 0 1.2
VSS VSS 0 0
VA A 0 0
VB B 0 0
VC C 0 PWL(0 0 20p 0 3162p 1.2)
VD D 0 0
X1 X A B C D VDD VSS sg13g2_or4_1
CX X 0 2.9186775f
.control
set num_threads=1
tran 0.1p 4n 0 0.1p
meas tran s_rise trig v(X) val=0.24 rise=1 targ v(X) val=0.96 rise=1
quit
.endc
.end
