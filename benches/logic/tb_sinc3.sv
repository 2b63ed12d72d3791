// Self-checking bench of the sinc3 decimator (rtl/hiplet_sinc3.sv).
//
// Starts as at power-up of vdd_dec (valid, bs and every register unknown for 3 cycles), then
// reads STIM (one line a clk cycle: valid bs) and EXPECT (one line a flagged word: cycle pcm),
// both written by benches/sinc3_ref.py from the project's model and the decimator's arithmetic
// computed as a filter. Drives valid and bs 5 ns after each rising edge of clk, as the macro
// does (bs = y AND valid changes a few ns after clk rises), and checks, 1 ns after each rising
// edge (the outputs of the falling edge before, before the next change):
//   - pcm_valid high exactly on the expected cycles, with the expected pcm (word by word);
//   - pcm_valid high for one cycle, 128 cycles apart within a run of valid, the first 383
//     cycles after the run's first sample;
//   - pcm unchanged between words, 0 and pcm_valid low while valid is low;
//   - outputs that change on clk's falling edge only (the SoC reads them on the rising edge):
//     those read 50 ns after the falling edge hold at the check;
//   - no unknown output from the first cycle of the stimulus on (valid low: the reset);
//   - as many words seen as expected.
// Prints "sinc3_failures = N" and "sinc3 words checked: N".
`timescale 1ns / 1ps
module tb_sinc3;
  localparam realtime T = 976.5625;  // 1.024 MHz
  localparam int R = 128;
  localparam int MAXC = 1 << 16;
  localparam int MAXW = 1 << 10;

  logic clk = 1'b0, bs = 1'bx, valid = 1'bx;  // unknown while vdd_dec ramps
  logic [15:0] pcm;
  logic pcm_valid;
  hiplet_sinc3 dut (
      .clk(clk),
      .bs(bs),
      .valid(valid),
      .pcm(pcm),
      .pcm_valid(pcm_valid)
  );

  always #(T / 2) clk = ~clk;

  logic [1:0] stim[MAXC];
  int exp_cycle[MAXW];
  int exp_pcm[MAXW];
  int ncyc, nexp;
  int failures = 0;

  task automatic fail(input string what);
    failures++;
    if (failures <= 20) $display("FAIL at %0t: %s", $realtime, what);
  endtask

  initial begin
    string stim_path, exp_path;
    int fd, v, b, c, w, r, k, seen, run_start, last_word, n_in_run;
    logic [15:0] pcm_prev;
    logic [16:0] out_fall;
    if (!$value$plusargs("STIM=%s", stim_path) || !$value$plusargs("EXPECT=%s", exp_path)) begin
      $display("tb_sinc3: STIM and EXPECT plusargs are required");
      $fatal(1);
    end
    fd = $fopen(stim_path, "r");
    if (fd == 0) begin
      $display("tb_sinc3: cannot open %s", stim_path);
      $fatal(1);
    end
    ncyc = 0;
    while (!$feof(fd)) begin
      r = $fscanf(fd, "%d %d\n", v, b);
      if (r != 2 || $isunknown({v, b}) || (v != 0 && v != 1) || (b != 0 && b != 1)) begin
        $display("tb_sinc3: garbled line %0d of %s", ncyc + 1, stim_path);
        $fatal(1);
      end
      stim[ncyc] = {v[0], b[0]};
      ncyc++;
    end
    $fclose(fd);
    fd = $fopen(exp_path, "r");
    if (fd == 0) begin
      $display("tb_sinc3: cannot open %s", exp_path);
      $fatal(1);
    end
    nexp = 0;
    while (!$feof(fd)) begin
      r = $fscanf(fd, "%d %d\n", c, w);
      if (r != 2 || $isunknown({c, w})) begin
        $display("tb_sinc3: garbled line %0d of %s", nexp + 1, exp_path);
        $fatal(1);
      end
      exp_cycle[nexp] = c;
      exp_pcm[nexp] = w;
      nexp++;
    end
    $fclose(fd);
    if (ncyc == 0 || nexp == 0) begin
      $display("tb_sinc3: empty stimulus or expectation");
      $fatal(1);
    end

    k = 0;
    seen = 0;
    run_start = -1;
    last_word = -1;
    pcm_prev = '0;
    repeat (3) @(posedge clk);  // power-up: inputs and registers unknown, nothing checked
    for (int cyc = 0; cyc < ncyc; cyc++) begin
      #5;
      {valid, bs} = stim[cyc];
      if (valid && run_start < 0) begin
        run_start = cyc;
        last_word = -1;
      end
      if (!valid) run_start = -1;
      @(negedge clk);
      #50;  // the gate netlist's unit delays have settled
      out_fall = {pcm, pcm_valid};
      @(posedge clk);
      #1;
      if ({pcm, pcm_valid} !== out_fall) fail($sformatf("outputs changed on the rising edge of cycle %0d", cyc + 1));
      // Outputs after the falling edge of cycle cyc.
      if ($isunknown({pcm, pcm_valid})) fail($sformatf("unknown output at cycle %0d", cyc));
      if (!valid) begin
        if (pcm_valid !== 1'b0 || pcm !== 16'd0) fail($sformatf("output not reset at cycle %0d", cyc));
      end
      if (pcm_valid === 1'b1) begin
        seen++;
        n_in_run = cyc - run_start;
        if (last_word < 0 && n_in_run != 3 * R - 1)
          fail($sformatf("first word %0d cycles into its run, not %0d", n_in_run, 3 * R - 1));
        if (last_word >= 0 && cyc - last_word != R)
          fail($sformatf("words %0d cycles apart at cycle %0d, not %0d", cyc - last_word, cyc, R));
        last_word = cyc;
        if (k < nexp && exp_cycle[k] == cyc) begin
          if ($signed(pcm) != exp_pcm[k])
            fail($sformatf("word %0d at cycle %0d: pcm %0d, expected %0d", k, cyc, $signed(pcm),
                           exp_pcm[k]));
          k++;
        end else fail($sformatf("unexpected word at cycle %0d", cyc));
      end else begin
        if (k < nexp && exp_cycle[k] == cyc) begin
          fail($sformatf("word %0d missing at cycle %0d", k, cyc));
          k++;
        end
        if (valid && cyc > 0 && pcm !== pcm_prev) fail($sformatf("pcm changed between words at cycle %0d", cyc));
      end
      pcm_prev = pcm;
    end
    if (k != nexp) fail($sformatf("%0d of %0d expected words reached", k, nexp));
    if (seen != nexp) fail($sformatf("%0d words seen, %0d expected", seen, nexp));
    $display("sinc3 words checked: %0d", seen);
    $display("sinc3_failures = %0d", failures);
    $finish;
  end
endmodule
