// ------------------------------------------------------------------------------
// chain-loose.v: chain.v with a side input that is no port
// ------------------------------------------------------------------------------
// Written for tests/path.test: s3's side input A is driven through an inverter from a3.
module chain (in, b2, a3, b4, out);
  input in, b2, a3, b4;
  output out;
  wire n1, n2, n3, n4, a3n;

  sg13g2_inv_1   s1 (.A(in), .Y(n1));
  sg13g2_inv_1   l1 (.A(n1), .Y());
  sg13g2_nand2_2 s2 (.A(n1), .B(b2), .Y(n2));
  sg13g2_inv_1   l2 (.A(n2), .Y());
  sg13g2_inv_1   t3 (.A(a3), .Y(a3n));
  sg13g2_xnor2_1 s3 (.A(a3n), .B(n2), .Y(n3));
  sg13g2_inv_1   l3 (.A(n3), .Y());
  sg13g2_nand2_1 s4 (.A(n3), .B(b4), .Y(n4));
  sg13g2_inv_1   l4 (.A(n4), .Y());
  sg13g2_buf_1   s5 (.A(n4), .X(out));
  sg13g2_inv_1   l5 (.A(out), .Y());
endmodule
