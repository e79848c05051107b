* One point of sg13g2_nor2b_1 at typ_1p35V_25C, written by hand: the worst check-round
* midpoint of the inverter, buffer, delay, NAND and NOR family's grid studies, B_N->Y
* cell_fall between the grid's slews 0.0186 and 0.0966 ns and loads 1 and 4.837355 fF.
* Y = !A & B_N: B_N falls with A at 0 V, Y falls.
* Slew (0.0186 + 0.0966) / 2 = 0.0576 ns between the 20 % and 80 % thresholds, derate 1:
* full ramp 0.0576 / 0.6 = 0.096 ns, from 20 ps to 116 ps.
* Load (1 + 4.837355) / 2 = 2.9186775 fF. Delay from B_N at 0.5 * 1.35 = 0.675 V falling
* to Y at 0.675 V falling, at a 0.1 ps step, ten times finer than the sweep's finest.
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25
VDD VDD 0 1.35
VSS VSS 0 0
VA A 0 0
VBN B_N 0 PWL(0 1.35 20p 1.35 116p 0)
X1 Y A B_N VDD VSS sg13g2_nor2b_1
CY Y 0 2.9186775f
.control
set num_threads=1
tran 0.1p 600p 0 0.1p
meas tran d_fall trig v(B_N) val=0.675 fall=1 targ v(Y) val=0.675 fall=1
quit
.endc
.end
