// Reset test of the wake-up sequencer (hiplet_seq, RTL or gate netlist): no output may be
// unknown (x or z) once the reset has been applied.
// Start as at power-up: clk, en and bias_ok unknown for 2 us and every flip-flop unset. Then the
// reset (en low, bias_ok low) for 5 cycles with clk running, a wake (en high, bias_ok high 4
// cycles later) to 10 cycles past valid, a power-down of 3 cycles and a second wake. Each of
// the three outputs is sampled 1 ns before every edge of clk from the reset on; every unknown
// sample counts.
// Prints "x_outputs_run = N" (this run's count) and "x_samples = N" (samples taken), which
// benches/logic.sh sums over the RTL and the gate netlist into x_outputs.
`timescale 1ns / 1ps
module tb_seq_reset;
  localparam realtime T = 976.5625;
  logic clk = 1'bx, en = 1'bx, bias_ok = 1'bx;
  wire clk_seq = clk & en;
  wire clk_en, int_rst, valid;
  hiplet_seq dut (
      .clk_seq(clk_seq),
      .en(en),
      .bias_ok(bias_ok),
      .clk_en(clk_en),
      .int_rst(int_rst),
      .valid(valid)
  );

  int x_outputs = 0, samples = 0;
  bit sampling = 0;
  always @(clk) if (sampling) fork
    begin
      #(T / 2 - 1);
      samples++;
      if ($isunknown(clk_en)) x_outputs++;
      if ($isunknown(int_rst)) x_outputs++;
      if ($isunknown(valid)) x_outputs++;
    end
  join_none

  initial begin
    #2000;
    clk = 1'b0;
    fork
      forever #(T / 2) clk = ~clk;
    join_none
    en = 1'b0;
    bias_ok = 1'b0;
    #1;
    sampling = 1;
    repeat (5) @(posedge clk);
    #100 en = 1'b1;
    repeat (4) @(posedge clk);
    #200 bias_ok = 1'b1;
    repeat (6 + 4 + 3 + 10) @(posedge clk);
    #300 en = 1'b0;
    #5 bias_ok = 1'b0;
    repeat (3) @(posedge clk);
    #100 en = 1'b1;
    repeat (4) @(posedge clk);
    #200 bias_ok = 1'b1;
    repeat (6 + 4 + 3 + 10) @(posedge clk);
    @(negedge clk);
    sampling = 0;
    $display("x_samples = %0d", samples);
    $display("x_outputs_run = %0d", x_outputs);
    $finish;
  end
endmodule
