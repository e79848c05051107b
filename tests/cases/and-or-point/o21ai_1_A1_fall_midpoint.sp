* One point of sg13g2_o21ai_1 at slow_1p35V_125C, written by hand: the worst check-round
* midpoint of the AND-OR and OR-AND family's grid studies, A1->Y cell_fall between the
* grid's slews 0.6408 and 1.263 ns and loads 10.63927 and 23.4 fF.
* Y = !((A1 | A2) & B1): A1 rises with A2 at 0 V and B1 at 1.35 V, Y falls.
* Slew (0.6408 + 1.263) / 2 = 0.9519 ns between the 20 % and 80 % thresholds, derate 1:
* full ramp 0.9519 / 0.6 = 1.5865 ns, from 20 ps to 1606.5 ps.
* Load (10.63927 + 23.4) / 2 = 17.019635 fF. Delay from A1 at 0.5 * 1.35 = 0.675 V rising
* to Y at 0.675 V falling, at a 0.1 ps step.
.lib cornerMOSlv.lib mos_ss
.include sg13g2_stdcell.spice
.temp 125
VDD VDD 0 1.35
VSS VSS 0 0
VA1 A1 0 PWL(0 0 20p 0 1606.5p 1.35)
VA2 A2 0 0
VB1 B1 0 1.35
X1 Y A1 A2 B1 VDD VSS sg13g2_o21ai_1
CY Y 0 17.019635f
.control
set num_threads=1
tran 0.1p 3n 0 0.1p
meas tran d_fall trig v(A1) val=0.675 rise=1 targ v(Y) val=0.675 fall=1
quit
.endc
.end
