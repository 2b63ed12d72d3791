/* A small netlist in the form that Yosys's write_verilog -noattr gives (written for the active
   bench's tests, tests/test_active_bench.py): a bus bit, an assign, an open conb_1 output. */

module small(clk, d, q);
  input clk;
  wire clk;
  input d;
  wire d;
  output q;
  wire q;
  wire [1:0] s;
  wire one;
  sky130_fd_sc_hd__nand2_1 _1_ (
    .A(d),
    .B(one),
    .Y(s[0])
  );
  sky130_fd_sc_hd__dfrtp_1 _2_ (
    .CLK(clk),
    .D(s[0]),
    .Q(s[1]),
    .RESET_B(one)
  );
  sky130_fd_sc_hd__conb_1 _3_ (
    .HI(one)
  );
  assign q = s[1];
endmodule
