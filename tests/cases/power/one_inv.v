// ------------------------------------------------------------------------------
// one_inv.v: one inv_1 between two ports
// ------------------------------------------------------------------------------
// Written for tests/power.test, whose input transition and output load put the
// instance on the first point of its tables.
module one_inv (a, y);
  input a;
  output y;
  sg13g2_inv_1 u1 (.A(a), .Y(y));
endmodule
