* ALVOS power second simulation: nand2_1 A->Y rise at 0.0186 ns and 0.3 pF, typ_1p20V_25C
* ------------------------------------------------------------------------------
* nand2_1_A_rise.sp: internal energy of one output rise, integrated to 60 ns
* ------------------------------------------------------------------------------
* Written for tests/power.test. A falls from 1.2 V over the full ramp 0.0186 / 0.6 = 31 ps
* with B at 1.2 V. The energy is VDD's supply energy from the edge's start to 60 ns, less
* the leakage before the edge over that time, less the charge the load took from VDD,
* 0.3 pF x 1.2 V x (v(60 ns) - v(20 ps)).
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25
.param vdd=1.2 t1=20p ramp=31p
VDD VDD 0 {vdd}
VSS VSS 0 0
VA A 0 PWL(0 {vdd} {t1} {vdd} {t1+ramp} 0)
VB B 0 {vdd}
X1 Y A B VDD VSS sg13g2_nand2_1
CL Y 0 0.3p
.control
set num_threads=1
tran 0.5p 60n 0 10p
meas tran q_60 integ i(VDD) from=20p to=60n
meas tran vstart_0 find v(Y) at=20p
meas tran vend_0 find v(Y) at=59.9n
meas tran leak_0 find i(VDD) at=10p
let energy = -1.2 * q_60 + 1.2 * leak_0 * (60n - 20p) - 0.3p * 1.2 * (vend_0 - vstart_0)
echo "energy_0 = $&energy"
quit
.endc
.end
