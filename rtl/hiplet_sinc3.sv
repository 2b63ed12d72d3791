// Hiplet sinc3 decimator (sky130_fd_sc_hd): the 1-bit stream at 1.024 MHz to 8 kHz PCM.
//
// Supply: vdd_dec, a supply of its own that the SoC switches, outside the macro's power-down
// figure. This file has no power pins (the kit's cells carry them); the flow names the cell
// rows' power net vdd_dec (flow/sinc3/pdn.tcl) and its ground vss.
//
// Sampling: bs = y AND valid changes a few ns after clk rises (the comparator decides early in
// P1, clk high; at most 100 ns at ss, row comp_decide) and is held through P2 (clk low). Every
// register here is clocked on clk's falling edge, which sits in P2, about 488 ns after the
// change and 488 ns before the next one: the widest setup and hold margins the stream allows.
//
// Reset: valid low. valid falls at once when en falls (the sequencer's asynchronous reset),
// so it clears every register asynchronously; it rises a few ns after a rising edge of clk,
// half a cycle before the falling edge that samples the first valid bit (recovery margin
// about 480 ns). With valid low bs is held low, and the state stays zero.
//
// Arithmetic: bit 0/1 is x = -1/+1. Three integrators at the input rate and three combs at
// the output rate (Hogenauer), all W = 23 bits two's complement and modular: the integrators
// wrap, the combs recover, since the sinc3 output of a +-1 stream lies in [-2^21, +2^21],
// which 23 bits hold. The word m is taken after the sample n = 128(m+1) - 1 (counted from 0
// at the first falling edge with valid high):
//     y[m] = sum over k = 0..381 of h[k] x[n - k],   h = coefficients of (1 + z^-1 + ... + z^-127)^3
// with x = 0 before the release (the registers start at zero). Full scale is y = +-2^21
// (all ones or all zeros).
//
// Output: pcm is 16-bit two's complement, pcm = saturate((y + 2^5) >> 6) to [-32768, 32767]
// (full scale 2^21 is 2^15 counts, rounded half up). All ones gives 32767 (saturated, never
// wrapped), all zeros -32768. The first two words after a release hold a partial window (the
// kernel spans 382 samples): pcm_valid flags words from the third on (m >= 2, the first after
// sample 383), one clk period high every 128 periods (8 kHz), pcm held between them.
`timescale 1ns / 1ps
module hiplet_sinc3 #(
    parameter int R = 128,  // decimation ratio (1.024 MHz to 8 kHz)
    parameter int PCM_W = 16  // output word
) (
    input  logic             clk,       // 1.024 MHz, the macro's clock pin
    input  logic             bs,        // the macro's bitstream (y AND valid)
    input  logic             valid,     // the macro's valid flag; low = reset (asynchronous)
    output logic [PCM_W-1:0] pcm,       // two's complement, full scale +-2^(PCM_W-1)
    output logic             pcm_valid  // one clk period high when a full-window word is out
);
  localparam int ORDER_GAIN = 3 * $clog2(R);  // log2 of the DC gain R^3 = 2^21
  localparam int W = ORDER_GAIN + 2;  // [-2^21, +2^21] needs 23 bits
  localparam int SHIFT = ORDER_GAIN - (PCM_W - 1);  // 2^21 full scale to 2^15 counts
  localparam int CW = $clog2(R);
  localparam logic signed [W-1:0] PCM_MAX = W'((1 << (PCM_W - 1)) - 1);
  localparam logic signed [W-1:0] PCM_MIN = -W'(1 << (PCM_W - 1));

  // Input as +-1.
  logic signed [W-1:0] x;
  assign x = bs ? W'(1) : -W'(1);

  // Integrators: each adds the new value of the stage before it (no pipeline delay).
  logic signed [W-1:0] i1, i2, i3, i1_n, i2_n, i3_n;
  assign i1_n = i1 + x;
  assign i2_n = i2 + i1_n;
  assign i3_n = i3 + i2_n;

  // Decimation phase: the word is taken on the sample that ends each block of R.
  logic [CW-1:0] phase;
  logic take;
  assign take = (phase == CW'(R - 1));

  // Combs at the output rate: the previous inputs of the three differences.
  logic signed [W-1:0] d1, d2, d3, c1, c2, y;
  assign c1 = i3_n - d1;
  assign c2 = c1 - d2;
  assign y  = c2 - d3;

  // Scaling with rounding and saturation.
  logic signed [W-1:0] y_round, y_scaled;
  assign y_round  = y + W'(1 << (SHIFT - 1));
  assign y_scaled = y_round >>> SHIFT;

  logic [1:0] words;  // words taken since the release, saturating at 2
  always_ff @(negedge clk or negedge valid)
    if (!valid) begin
      i1 <= '0;
      i2 <= '0;
      i3 <= '0;
      phase <= '0;
      d1 <= '0;
      d2 <= '0;
      d3 <= '0;
      words <= '0;
      pcm <= '0;
      pcm_valid <= 1'b0;
    end else begin
      i1 <= i1_n;
      i2 <= i2_n;
      i3 <= i3_n;
      phase <= phase + 1'b1;
      pcm_valid <= 1'b0;
      if (take) begin
        d1 <= i3_n;
        d2 <= c1;
        d3 <= c2;
        if (words != 2'd2) words <= words + 1'b1;
        if (words == 2'd2) begin
          pcm_valid <= 1'b1;
          if (y_scaled > PCM_MAX) pcm <= PCM_MAX[PCM_W-1:0];
          else if (y_scaled < PCM_MIN) pcm <= PCM_MIN[PCM_W-1:0];
          else pcm <= y_scaled[PCM_W-1:0];
        end
      end
    end
endmodule
