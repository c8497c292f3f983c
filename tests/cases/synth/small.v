/* Mapped netlist in the form write_verilog -noattr -noexpr gives */

module small(clk, d, q, scan);
  input clk;
  wire clk;
  input [1:0] d;
  wire [1:0] d;
  output q;
  wire q;
  output scan;
  wire scan;
  wire _0_;
  wire \chain[0].q ;
  sky130_fd_sc_hd__nand2_1 _1_ (
    .A(d[0]),
    .B(d[1]),
    .Y(_0_)
  );
  sky130_fd_sc_hd__dfxtp_2 _2_ (
    .CLK(clk),
    .D(_0_),
    .Q(q)
  );
  sky130_fd_sc_hd__sdfxtp_1 \chain[0].stage  (
    .CLK(clk),
    .D(d[0]),
    .SCD(q),
    .SCE(d[1]),
    .Q(\chain[0].q )
  );
  assign scan = \chain[0].q ;
endmodule
