* ALVOS power second simulation: nand2_1 A still at B = 0, 0.0966 ns, typ_1p20V_25C
* ------------------------------------------------------------------------------
* nand2_1_A_still.sp: input-pin energy of A rising and falling with Y held high
* ------------------------------------------------------------------------------
* Written for tests/power.test. Each edge starts from the DC state before it; the full
* ramp is 0.0966 / 0.6 = 161 ps and the window runs 2 ns past it, to 20 + 161 + 2000 =
* 2181 ps, as the sweep's still point does. A longer window measures the state's new
* leakage, not the edge: to 60 ns the rise integral falls by 7%, about the 7.4 pA between
* the two states' supply currents over the added time. Each energy is VDD's supply energy
* over the window less the leakage before the edge; the output does not move, so nothing
* is taken for a load.
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25
.param vdd=1.2 t1=20p ramp=161p v0=0 v1=1.2
VDD VDD 0 {vdd}
VSS VSS 0 0
VA A 0 PWL(0 {v0} {t1} {v0} {t1+ramp} {v1})
VB B 0 0
X1 Y A B VDD VSS sg13g2_nand2_1
.control
set num_threads=1
tran 0.5p 2.3n 0 4p
meas tran q_0 integ i(VDD) from=20p to=2.181n
meas tran leak_0 find i(VDD) at=10p
let energy = -1.2 * q_0 + 1.2 * leak_0 * (2.181n - 20p)
echo "rise_0 = $&energy"
alterparam v0 = 1.2
alterparam v1 = 0
reset
tran 0.5p 2.3n 0 4p
meas tran q_1 integ i(VDD) from=20p to=2.181n
meas tran leak_1 find i(VDD) at=10p
let energy = -1.2 * q_1 + 1.2 * leak_1 * (2.181n - 20p)
echo "fall_0 = $&energy"
quit
.endc
.end
