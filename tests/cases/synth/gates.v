// ----------------------------------------------------------------------------
// gates.v : gate netlist case in the style of Yosys
// ----------------------------------------------------------------------------

module blk(clk, rst_n, a, b, y);
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  input a;
  wire a;
  input [1:0] b;
  wire [1:0] b;
  output y;
  wire y;
  wire n0;
  wire n1;
  wire n2;
  t_inv n3 (
    .A(a),
    .Y(n0)
  );
  t_aoi n4 (
    .A1(a),
    .A2(b[0]),
    .B1(b[1]),
    .Y(n1)
  );
  t_dff n5 (
    .CLK(clk),
    .D(n1),
    .Q(n2),
    .RESET_B(rst_n)
  );
  t_dff n6 (
    .CLK(clk),
    .D(n2),
    .Q(y),
    .RESET_B(rst_n)
  );
  t_aoi n7 (
    .A1(n0),
    .A2(n2),
    .B1(a),
    .Y()
  );
endmodule
