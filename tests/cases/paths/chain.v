/* A flop, three inverters and a flop on the cells of nokit.lib, written as Yosys writes a mapped netlist */

module chain(clk, data, q);
  input clk;
  wire clk;
  input data;
  wire data;
  output q;
  wire q;
  wire [2:0] _0_;
  wire _1_;
  nokit_dff _2_ (
    .CLK(clk),
    .D(data),
    .Q(_0_[0])
  );
  nokit_inv _3_ (
    .A(_0_[0]),
    .Y(_0_[1])
  );
  nokit_inv _4_ (
    .A(_0_[1]),
    .Y(_0_[2])
  );
  nokit_inv _5_ (
    .A(_0_[2]),
    .Y(_1_)
  );
  nokit_dff _6_ (
    .CLK(clk),
    .D(_1_),
    .Q(q)
  );
endmodule
