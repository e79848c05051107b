* One stage of the sg13g2_nand2_2 ring at typ_1p20V_25C, written by hand, that drives a
* capacitor in place of the next stage. A ramp into two nand2_2 stages (B at vdd, each
* loaded by the next one's A pin) shapes the input of X3 as the ring shapes it, and X3
* drives only CY. {{CLOAD}} is the ring's stage load, the charge into a driven input per
* swing over 1.2 V (6.642 fF in the 21-stage ring when this deck was written). Delays
* from c at 0.6 V to y at 0.6 V, at a 0.5 ps step. Vs carries the charge into X3's A
* pin: c rises near 0.19 ns and falls near 1.19 ns, so each swing is integrated over
* the nanosecond around it.
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25
VDD VDD 0 1.2
VSS VSS 0 0
VA a 0 PWL(0 0 100p 0 150p 1.2 1100p 1.2 1150p 0)
X1 b a VDD VDD VSS sg13g2_nand2_2
X2 c b VDD VDD VSS sg13g2_nand2_2
Vs c cs 0
X3 y cs VDD VDD VSS sg13g2_nand2_2
CY y 0 {{CLOAD}}
.control
set num_threads=1
tran 0.1p 2n 0 0.5p
meas tran d_fall trig v(c) val=0.6 rise=1 targ v(y) val=0.6 fall=1
meas tran d_rise trig v(c) val=0.6 fall=1 targ v(y) val=0.6 rise=1
meas tran q_rise integ i(Vs) from=0 to=1n
meas tran q_fall integ i(Vs) from=1n to=2n
quit
.endc
.end
