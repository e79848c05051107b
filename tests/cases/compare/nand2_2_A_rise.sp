* One point of sg13g2_nand2_2 at the typical models, written by hand with the supply and
* temperature left as @VDD@, @HALF@ and @TEMP@ for the test to fill: A falls with B at
* the supply, Y rises into the load. Index slew 0.3294 ns between the 20 % and 80 %
* thresholds, derate 1: full ramp 0.3294 / 0.6 = 0.549 ns, from 20 ps to 569 ps. Load
* 0.1296 pF. Delay from A at half the supply falling to Y at half the supply rising.
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp @TEMP@
.options reltol=1e-5
VDD VDD 0 @VDD@
VSS VSS 0 0
VA A 0 PWL(0 @VDD@ 20p @VDD@ 569p 0)
VB B 0 @VDD@
X1 Y A B VDD VSS sg13g2_nand2_2
CY Y 0 129.6f
.control
set num_threads=1
tran 0.5p 5n 0 1p
meas tran d_rise trig v(A) val=@HALF@ fall=1 targ v(Y) val=@HALF@ rise=1
quit
.endc
.end
