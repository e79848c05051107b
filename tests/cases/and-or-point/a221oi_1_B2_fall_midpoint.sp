* One point of sg13g2_a221oi_1 at slow_1p35V_125C, written by hand: the family's second
* worst check-round midpoint (within 0.01% of the worst), B2->Y cell_fall in the state
* A1=0, A2=1, B1=1, C1=0, between the grid's slews 0.6408 and 1.263 ns and loads
* 10.63927 and 23.4 fF.
* Y = !((A1 & A2) | (B1 & B2) | C1): B2 rises with B1 and A2 at 1.35 V, A1 and C1 at 0 V,
* Y falls.
* Slew (0.6408 + 1.263) / 2 = 0.9519 ns between the 20 % and 80 % thresholds, derate 1:
* full ramp 0.9519 / 0.6 = 1.5865 ns, from 20 ps to 1606.5 ps.
* Load (10.63927 + 23.4) / 2 = 17.019635 fF. Delay from B2 at 0.5 * 1.35 = 0.675 V rising
* to Y at 0.675 V falling, at a 0.1 ps step.
.lib cornerMOSlv.lib mos_ss
.include sg13g2_stdcell.spice
.temp 125
VDD VDD 0 1.35
VSS VSS 0 0
VA1 A1 0 0
VA2 A2 0 1.35
VB1 B1 0 1.35
VB2 B2 0 PWL(0 0 20p 0 1606.5p 1.35)
VC1 C1 0 0
X1 Y A1 A2 B1 B2 C1 VDD VSS sg13g2_a221oi_1
CY Y 0 17.019635f
.control
set num_threads=1
tran 0.1p 3n 0 0.1p
meas tran d_fall trig v(B2) val=0.675 rise=1 targ v(Y) val=0.675 fall=1
quit
.endc
.end
