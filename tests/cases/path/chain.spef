// ------------------------------------------------------------------------------
// chain.spef: hand-written pi wires of chain.v
// ------------------------------------------------------------------------------
*SPEF "IEEE 1481-1998"
*DESIGN "chain"
*DATE "Thu Dec 24 2026"
*VENDOR "ALVOS"
*PROGRAM "hand-written for tests/path.test"
*VERSION "1"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*PORTS
in I
b2 I
a3 I
b4 I
out O

*D_NET in 2.5
*CONN
*P in I
*I s1:A I *D sg13g2_inv_1
*CAP
1 in 1
2 s1:A 1.5
*RES
1 in s1:A 20
*END

*D_NET n1 6
*CONN
*I s1:Y O *D sg13g2_inv_1
*I s2:A I *D sg13g2_nand2_2
*I l1:A I *D sg13g2_inv_1
*CAP
1 s1:Y 2
2 s2:A 3
3 l1:A 1
*RES
1 s1:Y s2:A 120
2 s1:Y l1:A 60
*END

*D_NET n2 6.5
*CONN
*I s2:Y O *D sg13g2_nand2_2
*I s3:B I *D sg13g2_xnor2_1
*I l2:A I *D sg13g2_inv_1
*CAP
1 s2:Y 1.5
2 s3:B 4
3 l2:A 1
*RES
1 s2:Y s3:B 200
2 s2:Y l2:A 50
*END

*D_NET n3 10
*CONN
*I s3:Y O *D sg13g2_xnor2_1
*I s4:A I *D sg13g2_nand2_1
*I l3:A I *D sg13g2_inv_1
*CAP
1 s3:Y 3
2 s4:A 5
3 l3:A 2
*RES
1 s3:Y s4:A 150
2 s3:Y l3:A 30
*END

*D_NET n4 4
*CONN
*I s4:Y O *D sg13g2_nand2_1
*I s5:A I *D sg13g2_buf_1
*I l4:A I *D sg13g2_inv_1
*CAP
1 s4:Y 1
2 s5:A 2
3 l4:A 1
*RES
1 s4:Y s5:A 90
2 s4:Y l4:A 20
*END

*D_NET out 4
*CONN
*I s5:X O *D sg13g2_buf_1
*P out O
*I l5:A I *D sg13g2_inv_1
*CAP
1 s5:X 2
2 out 1
3 l5:A 1
*RES
1 s5:X out 40
2 s5:X l5:A 100
*END
