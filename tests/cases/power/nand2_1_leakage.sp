* ALVOS power second simulation: nand2_1 leakage in its four input states, typ_1p20V_25C
* ------------------------------------------------------------------------------
* nand2_1_leakage.sp: one operating point an input state
* ------------------------------------------------------------------------------
* Written for tests/power.test. Each leakage is 1.2 V times the DC current out of VDD.
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25
.param va=0 vb=0
VDD VDD 0 1.2
VSS VSS 0 0
VA A 0 {va}
VB B 0 {vb}
X1 Y A B VDD VSS sg13g2_nand2_1
.control
set num_threads=1
op
let w = -1.2 * i(VDD)
echo "leak_0 = $&w"
alterparam vb = 1.2
reset
op
let w = -1.2 * i(VDD)
echo "leak_1 = $&w"
alterparam va = 1.2
alterparam vb = 0
reset
op
let w = -1.2 * i(VDD)
echo "leak_2 = $&w"
alterparam vb = 1.2
reset
op
let w = -1.2 * i(VDD)
echo "leak_3 = $&w"
quit
.endc
.end
