* ALVOS path second simulation: chain.v with the wires of chain.spef, typ_1p20V_25C
* ------------------------------------------------------------------------------
* path.sp: chain.v and chain.spef in ngspice, both launches
* ------------------------------------------------------------------------------
* Written for tests/path.test from the kit's netlists, not from OpenSTA's deck. The
* input is the library's ramp: 100 ps between the 20% and 80% points, so 0 to 1.2 V in
* 100 / 0.6 = 166.7 ps. Side values are the planner's: nand2 A->Y needs B = 1 in both
* launches; xnor2_1 B->Y takes A = 1 when B rises (Y follows B, the rising launch) and
* A = 0 when B falls (Y rises, the falling launch), the state of each worst path. Both
* launches end with out falling.
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25
.param vdd=1.2 ramp=166.67p t1=100p v0_in=0 v1_in=1.2 v_a3=1.2

VDD VDD 0 {vdd}
VSS VSS 0 0
VIN in 0 PWL(0 {v0_in} {t1} {v0_in} {t1+ramp} {v1_in})
VB2 b2 0 {vdd}
VA3 a3 0 {v_a3}
VB4 b4 0 {vdd}

* Stages and fanouts
X1  s1y in1 VDD VSS sg13g2_inv_1
XL1 l1y l1a VDD VSS sg13g2_inv_1
X2  s2y s2a b2 VDD VSS sg13g2_nand2_2
XL2 l2y l2a VDD VSS sg13g2_inv_1
X3  s3y a3 s3b VDD VSS sg13g2_xnor2_1
XL3 l3y l3a VDD VSS sg13g2_inv_1
X4  s4y s4a b4 VDD VSS sg13g2_nand2_1
XL4 l4y l4a VDD VSS sg13g2_inv_1
X5  s5x s5a VDD VSS sg13g2_buf_1
XL5 l5y l5a VDD VSS sg13g2_inv_1

* Wires of chain.spef, capacitance in fF and resistance in ohm
Cin1 in 0 1f
Cin2 in1 0 1.5f
Rin  in in1 20
Cn11 s1y 0 2f
Cn12 s2a 0 3f
Cn13 l1a 0 1f
Rn11 s1y s2a 120
Rn12 s1y l1a 60
Cn21 s2y 0 1.5f
Cn22 s3b 0 4f
Cn23 l2a 0 1f
Rn21 s2y s3b 200
Rn22 s2y l2a 50
Cn31 s3y 0 3f
Cn32 s4a 0 5f
Cn33 l3a 0 2f
Rn31 s3y s4a 150
Rn32 s3y l3a 30
Cn41 s4y 0 1f
Cn42 s5a 0 2f
Cn43 l4a 0 1f
Rn41 s4y s5a 90
Rn42 s4y l4a 20
Co1  s5x 0 2f
Co2  out 0 1f
Co3  l5a 0 1f
Ro1  s5x out 40
Ro2  s5x l5a 100

.control
set num_threads=1

* Rising launch
tran 0.1p 1.2n
meas tran tin_0 when v(in)=0.6 rise=1
meas tran tout_0 when v(out)=0.6 fall=1
meas tran vend_0 find v(out) at=1.19n

* Falling launch
alterparam v0_in=1.2
alterparam v1_in=0
alterparam v_a3=0
reset
tran 0.1p 1.2n
meas tran tin_1 when v(in)=0.6 fall=1
meas tran tout_1 when v(out)=0.6 fall=1
meas tran vend_1 find v(out) at=1.19n
quit
.endc
.end
