// small: a 4-bit magnitude comparator (gt, eq, lt of a against b), written for
// tests/yosys.test. It is purely combinational, so ABC maps all of it to the library,
// and mixes AND, OR, XOR and carry-chain logic into some 20-60 cells, enough to need
// more than an inverter and a buffer of the library.
module small (
    input  [3:0] a,
    input  [3:0] b,
    output       gt,
    output       eq,
    output       lt
);
    assign gt = a > b;
    assign eq = a == b;
    assign lt = a < b;
endmodule
