// Self-checking bench of the wake-up sequencer (hiplet_seq, RTL or gate netlist), around a
// reference model written from the specification's words:
//   reset = NOT (en AND bias_ok), asserted at once (asynchronously);
//   its release passes a two-flop synchroniser on clk_seq (clk AND en), and the outputs come
//   from flip-flops, so clk_en rises on the third rising edge of clk_seq after the release;
//   int_rst falls N_CM cycles after clk_en rises, valid rises N_CM + N_VALID cycles after it.
// The model counts k, the rising edges of clk_seq since the release; a release at the same
// instant as an edge may or may not count that edge (the synchroniser is there for it), so the
// model keeps the range [kmin, kmax] and accepts the outputs of any k in it:
//   clk_en = k >= 3,  int_rst = k < 3 + N_CM,  valid = k >= 3 + N_CM + N_VALID.
// The bench's clock generator gives clk_seq = clk AND en; its bias model drops bias_ok 5 ns
// after en falls (or in a brown-out) and raises it BIAS_NS after en has risen and stayed high.
// Compared 1 ns before every edge of clk (every half cycle, unless the reset changed within
// the last 5 ns) and 5 ns after every assertion of the reset, unknown outputs counting as
// mismatches once the inputs are known. The 5 ns leave room for the gate netlist's unit delays.
// Cases: a supply-ramp-like start (clk, en, bias_ok unknown, then en high with the bias
// starting), a second burst after en low for 2 us, en low pulses shorter than a cycle while clk
// is high and while it is low, an en low glitch shorter than the bias's response (release on a
// clk_seq edge), an en high pulse shorter than a cycle, bias_ok falling while converting, in
// the synchroniser and while counting, en falling between int_rst and valid and just after an
// edge, then 12 wakes of random lengths
// (fixed seed).
// Prints "failures = N" (mismatches, plus one if fewer wakes reached valid than planned).
`timescale 1ns / 1ps
module tb_seq;
  localparam int N_CM = 6;
  localparam int N_VALID = 4;
  localparam realtime T = 976.5625;  // 1.024 MHz
  localparam int K_CLK_EN = 3;
  localparam int K_INT_RST = K_CLK_EN + N_CM;
  localparam int K_VALID = K_CLK_EN + N_CM + N_VALID;
  localparam int WAKES_PLANNED = 22;

  logic clk = 1'bx, en = 1'bx, ramp = 1'b1, brownout = 1'b0;
  int bias_ns = 5000;
  wire clk_seq = clk & en;  // the clock generator's first gate
  wire clk_en, int_rst, valid;
  logic bias_ok;

  hiplet_seq dut (
      .clk_seq(clk_seq),
      .en(en),
      .bias_ok(bias_ok),
      .clk_en(clk_en),
      .int_rst(int_rst),
      .valid(valid)
  );

  // ---- bias model: bias_ok high once en has been high (no brown-out) for bias_ns ----
  logic bias_raw = 1'bx;
  realtime last_bad = 0;
  always #1 begin
    if (ramp) bias_raw = 1'bx;
    else begin
      if (en !== 1'b1 || brownout) last_bad = $realtime;
      bias_raw = ($realtime - last_bad >= bias_ns);
    end
  end
  always @(bias_raw) bias_ok <= #5 bias_raw;  // falls (and rises) 5 ns after the bias decides

  // ---- reference model ----
  wire arst_n = en & bias_ok;
  int kmin = 0, kmax = 0;
  int on_edge = 0;  // releases that met a clk_seq edge
  realtime released_at = -1;
  realtime arst_changed = -1;
  always @(arst_n) begin
    arst_changed = $realtime;
    if (arst_n === 1'b1) released_at = $realtime;
  end
  always @(arst_n) begin
    if (arst_n !== 1'b1) begin
      kmin = 0;
      kmax = 0;
    end
  end
  always @(posedge clk_seq) begin
    realtime edge_t;
    edge_t = $realtime;
    #0.001;  // every event of the edge's instant has settled
    if (arst_n === 1'b1 && released_at <= edge_t) begin
      if (released_at == edge_t) begin
        kmax++;
        on_edge++;
      end
      else begin
        kmin++;
        kmax++;
      end
    end
  end

  function automatic logic [2:0] outputs_of(int k);
    return {k >= K_CLK_EN, k < K_INT_RST, k >= K_VALID};
  endfunction

  int failures = 0;
  int checks = 0;
  int wakes = 0;
  bit checking = 0;  // once the inputs are known
  task automatic check(input string where);
    logic [2:0] got;
    bit ok;
    got = {clk_en, int_rst, valid};
    ok = 0;
    if (arst_n !== 1'b1) ok = (got === 3'b010);
    else for (int k = kmin; k <= kmax; k++) if (got === outputs_of(k)) ok = 1;
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= 20)
        $display("FAIL at %0t (%s): clk_en int_rst valid = %b, reset %b, k in [%0d, %0d]",
                 $realtime, where, got, arst_n !== 1'b1, kmin, kmax);
    end
  endtask

  // Every half cycle, 1 ns before the edge; and 5 ns after each assertion of the reset.
  always @(clk) if (checking) fork
    begin
      #(T / 2 - 1);
      // a reset asserted in the last 5 ns is judged by the check 5 ns after it (gate delays)
      if ($realtime - arst_changed >= 5) check("before edge");
    end
  join_none
  always @(negedge arst_n) if (checking) fork
    begin
      #5;
      check("after reset");
    end
  join_none

  // Wakes: count the model's valid rises.
  always @(posedge clk_seq) begin
    #0.002;
    if (kmin == K_VALID) wakes++;
  end

  // ---- clock: unknown through the ramp, then 1.024 MHz ----
  bit clk_run = 0;
  initial begin
    wait (clk_run);
    clk = 1'b0;
    forever #(T / 2) clk = ~clk;
  end

  // Time within the cycle: wait until `offset` ns after the next rising edge of clk.
  task automatic after_rise(input realtime offset);
    @(posedge clk);
    #(offset);
  endtask
  task automatic cycles(input int n);
    repeat (n) @(posedge clk);
  endtask
  // Wait until valid has risen and stayed for `extra` cycles (or give up after a limit).
  task automatic until_valid(input int extra);
    int guard;
    guard = 0;
    while (valid !== 1'b1 && guard < 200) begin
      @(posedge clk);
      guard++;
    end
    cycles(extra);
  endtask

  initial begin
    int seed, lo_ns, hi_cycles;
    seed = 20261224;
    // Supply ramp: everything unknown for 3 us, then en high with the bias starting.
    #3000;
    ramp = 1'b0;
    en = 1'b1;
    clk_run = 1;
    #0.5 checking = 1;
    until_valid(5);  // wake 1
    // Second burst: en low for 2 us.
    after_rise(300);
    en = 1'b0;
    #2000;
    en = 1'b1;
    until_valid(8);  // wake 2
    // en low shorter than a cycle, while clk is high, then while clk is low.
    after_rise(100);
    en = 1'b0;
    #300;
    en = 1'b1;
    until_valid(3);  // wake 3
    after_rise(600);
    en = 1'b0;
    #200;
    en = 1'b1;
    until_valid(3);  // wake 4
    // en low for 3 ns while clk is high: the release meets a clk_seq edge, then the bias drops.
    after_rise(200);
    en = 1'b0;
    #3;
    en = 1'b1;
    until_valid(3);  // wake 5
    // en high shorter than a cycle from power-down: nothing may start.
    after_rise(50);
    en = 1'b0;
    #3000;
    after_rise(250);
    en = 1'b1;
    #400;
    en = 1'b0;
    #2500;
    en = 1'b1;
    until_valid(4);  // wake 6
    // bias_ok falls while converting.
    after_rise(450);
    brownout = 1'b1;
    #1000;
    brownout = 1'b0;
    until_valid(2);  // wake 7
    // bias_ok falls while the synchroniser releases (k = 1).
    after_rise(700);
    brownout = 1'b1;
    #200;
    brownout = 1'b0;
    wait (arst_n === 1'b1);
    cycles(1);
    #100;
    brownout = 1'b1;
    #50;
    brownout = 1'b0;
    until_valid(2);  // wake 8
    // en falls between int_rst falling and valid rising.
    after_rise(10);
    en = 1'b0;
    #2000;
    en = 1'b1;
    wait (int_rst === 1'b0);
    cycles(2);
    after_rise(480);
    en = 1'b0;
    #2000;
    en = 1'b1;
    until_valid(6);  // wake 9 (the burst cut before valid does not count)
    // en falls 0.5 ns after a rising edge, then bias_ok falls while counting N_CM.
    after_rise(0.5);
    en = 1'b0;
    #2000;
    en = 1'b1;
    wait (clk_en === 1'b1);
    cycles(3);
    #10;
    brownout = 1'b1;
    #30;
    brownout = 1'b0;
    until_valid(4);  // wake 10 (via one cut short)
    // Random wakes: en low 0.1 to 5 us at any instant, bias 3 to 6 us, high 10 to 40 cycles.
    repeat (12) begin
      lo_ns = 100 + ($urandom(seed) % 4900);
      seed = seed + 1;
      hi_cycles = 10 + ($urandom(seed) % 30);
      seed = seed + 1;
      bias_ns = 3000 + ($urandom(seed) % 3000);
      seed = seed + 1;
      #(($urandom(seed) % 9766) / 10.0);
      seed = seed + 1;
      en = 1'b0;
      #(lo_ns);
      en = 1'b1;
      until_valid(0);
      cycles(hi_cycles);
    end
    after_rise(100);
    checking = 0;
    if (wakes < WAKES_PLANNED) begin
      $display("FAIL: %0d wakes reached valid, %0d planned", wakes, WAKES_PLANNED);
      failures++;
    end
    $display("sequencer checks: %0d, wakes reaching valid: %0d, releases on an edge: %0d", checks,
             wakes, on_edge);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
