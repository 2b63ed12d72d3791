// Hiplet wake-up sequencer (sky130_fd_sc_hd).
//
// Reset is en AND bias_ok: asserted at once (asynchronously) when either falls, released
// through a two-flop synchroniser on clk_seq (which the clock generator already gates with
// en, so no clock pin of this logic toggles in power-down). After release:
//   cycle 0          clk_en rises: the analog phases run, the integrators stay in reset and
//                    their common-mode feedback refreshes closed-loop;
//   cycle N_CM       int_rst falls: the integrators start converting;
//   cycle N_CM+N_VALID  valid rises: the bitstream is flagged good.
// Every output comes straight from a flip-flop, so none can glitch.
`timescale 1ns / 1ps
module hiplet_seq #(
    parameter int N_CM    = 6,  // reset cycles with the CMFB refreshing (residual < 10 mV)
    parameter int N_VALID = 4   // converting cycles before valid (loop transient after reset)
) (
    input  logic clk_seq,  // clk AND en, from the clock generator
    input  logic en,       // enable pin, asynchronous
    input  logic bias_ok,  // from the bias block: current and OTA headroom in range
    output logic clk_en,   // runs the analog phases
    output logic int_rst,  // holds both integrators in reset
    output logic valid     // bitstream good
);
  localparam int LAST = N_CM + N_VALID;
  localparam int CW = $clog2(LAST + 1);

  logic arst_n;
  assign arst_n = en & bias_ok;

  // Two-flop synchroniser of the reset release.
  logic [1:0] sync_q;
  always_ff @(posedge clk_seq or negedge arst_n)
    if (!arst_n) sync_q <= 2'b00;
    else sync_q <= {sync_q[0], 1'b1};

  logic run;
  assign run = sync_q[1];

  // Cycle counter, saturating at LAST.
  logic [CW-1:0] count;
  always_ff @(posedge clk_seq or negedge arst_n)
    if (!arst_n) count <= '0;
    else if (run && count != CW'(LAST)) count <= count + 1'b1;

  // Registered outputs.
  always_ff @(posedge clk_seq or negedge arst_n)
    if (!arst_n) begin
      clk_en  <= 1'b0;
      int_rst <= 1'b1;
      valid   <= 1'b0;
    end else begin
      clk_en  <= run;
      int_rst <= !(run && count >= CW'(N_CM));
      valid   <= run && count == CW'(LAST);
    end
endmodule
