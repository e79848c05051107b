* ALVOS power second simulation: buf_1 A->X fall at 2.5074 ns and 1 fF, typ_1p20V_25C
* ------------------------------------------------------------------------------
* buf_1_A_fall.sp: internal energy of one output fall, integrated to 60 ns
* ------------------------------------------------------------------------------
* Written for tests/power.test. A falls from 1.2 V over the full ramp 2.5074 / 0.6 =
* 4.179 ns, so the output has fallen long before the ramp ends and the first stage's
* crowbar current runs on. The energy is VDD's supply energy from the edge's start to
* 60 ns less the leakage before the edge over that time; a fall takes nothing from VDD
* for its load.
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25
.param vdd=1.2 t1=20p ramp=4.179n
VDD VDD 0 {vdd}
VSS VSS 0 0
VA A 0 PWL(0 {vdd} {t1} {vdd} {t1+ramp} 0)
X1 X A VDD VSS sg13g2_buf_1
CL X 0 1f
.control
set num_threads=1
tran 0.5p 60n 0 10p
meas tran q_60 integ i(VDD) from=20p to=60n
meas tran leak_0 find i(VDD) at=10p
let energy = -1.2 * q_60 + 1.2 * leak_0 * (60n - 20p)
echo "energy_0 = $&energy"
quit
.endc
.end
