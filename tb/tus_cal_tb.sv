// Self-checking bench of tus_cal inside the real-number model.
`timescale 1ns / 1ps

module tus_cal_tb #(
  parameter real C1_INT  = 137.0,
  parameter real C1_IN   = 24.0,
  parameter real C1_DAMP = 16.0,
  parameter real C1_I2   = 18.0,
  parameter real C2_INT  = 141.0,
  parameter real C2_V1   = 16.0,
  parameter real C2_V3   = 12.0,
  parameter real C3_INT  = 102.0,
  parameter real C3_I2   = 18.0,
  parameter real C3_DAMP = 12.0
);

  localparam real PERIOD = 7812.5;        // ns
  localparam int  FINAL_CYCLE = 1792;     // 256 + 12 x 128
  localparam int  RESIDUAL_CYCLE = 2048;
  localparam real SETTLED_MV = 0.005;     // model output against the expected code's offset
  localparam real CLOSE_MV = 0.03;        // nearer a decision threshold, a case can't be called

  logic       rst_n = 1'b0;
  real        ota1_offset = 0.0;
  real        comp_offset = 0.0;
  logic       phi1, phi2, clk, cal_hold, cmp_clk, cmp_swap, cmp_out, done;
  logic [5:0] trim;
  real        v1, i2, v3;

  tus_model #(
    .C1_INT(C1_INT), .C1_IN(C1_IN), .C1_DAMP(C1_DAMP), .C1_I2(C1_I2),
    .C2_INT(C2_INT), .C2_V1(C2_V1), .C2_V3(C2_V3),
    .C3_INT(C3_INT), .C3_I2(C3_I2), .C3_DAMP(C3_DAMP)
  ) model (
    .rst_n(rst_n), .vin(0.0), .ota1_offset(ota1_offset), .ota2_offset(0.0), .ota3_offset(0.0),
    .comp_offset(comp_offset), .comp_fixed(0.0), .comp_noise(0.0), .seed(1),
    .phi1(phi1), .phi2(phi2), .clk(clk), .trim(trim), .cal_hold(cal_hold), .cmp_clk(cmp_clk),
    .cmp_swap(cmp_swap), .cmp_out(cmp_out), .done(done), .v1(v1), .i2(i2), .v3(v3)
  );

  int failures = 0;
  int cases = 0;
  int odd_sums = 0;

  task automatic fail(input string what);
    failures++;
    $display("FAIL %s", what);
  endtask

  // DAC TRANSFER
  // The bench's own table, loaded into the model while reset holds the code.
  real dac [0:63];

  task automatic load_dac(input real step_mv);
    for (int code = 0; code < 64; code++) begin
      dac[code] = step_mv * (code - 32);
      model.dac_mv[code] = dac[code];
    end
  endtask

  // EXPECTED CODES
  // Output offset at a code: y(c) = filter + dac(c), mV. The direct search keeps a trial code while
  // y + comparator <= 0, so it ends on the highest such code. The swapped search reads
  // -y + comparator and keeps a code while y - comparator < 0. Code 0 is never tried.
  function automatic int direct_code(input real filter_mv, input real comp_mv);
    int code = 0;
    for (int c = 1; c < 64; c++)
      if (filter_mv + dac[c] + comp_mv <= 0.0) code = c;
    return code;
  endfunction

  function automatic int swapped_code(input real filter_mv, input real comp_mv);
    int code = 0;
    for (int c = 1; c < 64; c++)
      if (filter_mv + dac[c] - comp_mv < 0.0) code = c;
    return code;
  endfunction

  function automatic real nearest_threshold(input real filter_mv, input real comp_mv);
    real d = 1.0e9;
    for (int c = 1; c < 64; c++) begin
      d = $abs(filter_mv + dac[c] + comp_mv) < d ? $abs(filter_mv + dac[c] + comp_mv) : d;
      d = $abs(filter_mv + dac[c] - comp_mv) < d ? $abs(filter_mv + dac[c] - comp_mv) : d;
    end
    return d;
  endfunction

  // CYCLES AND DECISIONS
  int   cycle = 0;
  logic strobed = 1'b0;
  int   strobes [0:1];
  int   last_trial [0:1];
  int   last_out [0:1];
  int   final_cycle = 0;

  always @(posedge cmp_clk) strobed <= 1'b1;

  always @(posedge clk) begin
    if (rst_n) begin
      cycle = cycle + 1;
      if (strobed) begin
        strobes[cmp_swap] = strobes[cmp_swap] + 1;
        last_trial[cmp_swap] = trim;
        last_out[cmp_swap] = cmp_out;
      end
    end
    strobed <= 1'b0;
  end

  always @(posedge done) final_cycle = cycle;

  // RESET
  // Asserted mid-phi2, off every clock edge: the outputs return to their reset values at once.
  task automatic reset_check(input string label);
    @(negedge phi1);
    #(PERIOD / 8);
    rst_n = 1'b0;
    #1;
    if (trim !== 6'd32 || cal_hold !== 1'b1 || cmp_swap !== 1'b0 || done !== 1'b0 || cmp_clk !== 1'b0)
      fail($sformatf("%s: in reset, trim %0d cal_hold %b cmp_swap %b done %b cmp_clk %b", label, trim,
                     cal_hold, cmp_swap, done, cmp_clk));
    repeat (2) @(posedge clk);
  endtask

  task automatic release_reset;
    @(posedge phi1);
    #(PERIOD / 8);
    cycle = 0;
    final_cycle = 0;
    strobes = '{0, 0};
    last_trial = '{-1, -1};
    last_out = '{0, 0};
    rst_n = 1'b1;
  endtask

  // ONE CALIBRATION
  // From reset release to cycle 2048: each search's code, the final code and cycle, and the output
  // at cycle 2048 against the offset that the expected final code leaves.
  task automatic calibrate(input string label, input real filter_mv, input real comp_mv, input int abort_at);
    int  c1, c2, expected, got1, got2;
    real residual_mv, expected_mv;
    string name;
    name = $sformatf("%s filter %+.4f mV comparator %+.4f mV", label, filter_mv, comp_mv);
    cases++;
    reset_check(name);
    ota1_offset = 1.0e-3 * filter_mv / model.OFFSET_GAIN;
    comp_offset = 1.0e-3 * comp_mv;
    if (nearest_threshold(filter_mv, comp_mv) < CLOSE_MV)
      fail($sformatf("%s: within %.3f mV of a threshold, not a fair case", name, CLOSE_MV));
    c1 = direct_code(filter_mv, comp_mv);
    c2 = swapped_code(filter_mv, comp_mv);
    expected = (c1 + c2 + 1) / 2;
    if ((c1 + c2) % 2 == 1) odd_sums++;

    if (abort_at > 0) begin
      release_reset;
      while (cycle < abort_at) @(posedge clk);
      reset_check($sformatf("%s, reset at cycle %0d", name, abort_at));
    end
    release_reset;

    while (cycle < RESIDUAL_CYCLE) begin
      @(negedge clk);
      if (cycle < FINAL_CYCLE && (cal_hold !== 1'b1 || done !== 1'b0))
        fail($sformatf("%s: cycle %0d, cal_hold %b done %b before the final code", name, cycle, cal_hold, done));
      if (cycle < FINAL_CYCLE && cmp_swap !== (cycle >= 1024))
        fail($sformatf("%s: cycle %0d, cmp_swap %b", name, cycle, cmp_swap));
    end
    residual_mv = 1.0e3 * v3;

    // the last trial of each search has bit 0 set; a high output clears it
    got1 = last_out[0] ? last_trial[0] - 1 : last_trial[0];
    got2 = last_out[1] ? last_trial[1] : last_trial[1] - 1;
    expected_mv = filter_mv + dac[expected];
    if (strobes[0] != 6 || strobes[1] != 6)
      fail($sformatf("%s: %0d and %0d decisions, 6 a search", name, strobes[0], strobes[1]));
    if (got1 != c1 || got2 != c2)
      fail($sformatf("%s: searches ended on %0d and %0d, expected %0d and %0d", name, got1, got2, c1, c2));
    if (trim !== expected[5:0])
      fail($sformatf("%s: final code %0d, expected (%0d + %0d + 1) >> 1 = %0d", name, trim, c1, c2, expected));
    if (final_cycle != FINAL_CYCLE || done !== 1'b1 || cal_hold !== 1'b0)
      fail($sformatf("%s: final code at cycle %0d, done %b cal_hold %b", name, final_cycle, done, cal_hold));
    if ($abs(residual_mv - expected_mv) > SETTLED_MV)
      fail($sformatf("%s: output %.4f mV at cycle 2048, the code leaves %.4f mV", name, residual_mv, expected_mv));
    // DR3: unclipped searches leave less than one step
    if (c1 > 0 && c2 > 0 && c1 < 63 && c2 < 63 && $abs(residual_mv) >= $abs(dac[33] - dac[32]))
      fail($sformatf("%s: residual %.4f mV, one step or more", name, residual_mv));
  endtask

  // CASES
  real step, comp, filter;

  initial begin
    // offsets across the trim range and beyond, ideal DAC, both comparator signs
    #1 load_dac(1.0);
    for (int k = 0; k <= 280; k++) begin
      filter = -35.0 + 0.25 * k + 0.0371;
      calibrate("sweep", filter, 6.35, 0);
      calibrate("sweep", filter, -6.35, 0);
    end

    // far beyond the range: the codes clip at 0 and 63
    for (int k = 0; k < 4; k++) begin
      filter = (k < 2 ? 1.0 : -1.0) * (k % 2 ? 60.0 : 45.0);
      calibrate("clipped", filter, 4.1, 0);
      if (trim !== (filter > 0 ? 6'd0 : 6'd63))
        fail($sformatf("clipped filter %+.1f mV: code %0d, not the end", filter, trim));
    end

    // DR3: the largest step, the output just below a code boundary in both searches, the sum of the
    // two codes odd (the comparator at 1.5 steps)
    step = 1.1;
    load_dac(step);
    for (int k = 10; k <= 50; k += 4) begin
      for (int sign = -1; sign <= 1; sign += 2) begin
        comp = sign * 1.5 * step;
        // direct search just below code k + 1: filter + dac(k + 1) + comp = +0.1 step
        filter = -(dac[k + 1] + comp) + 0.1 * step;
        calibrate("rounding", filter, comp, 0);
      end
    end

    // reset in the power-up wait, in each search and after the final code
    load_dac(1.0);
    calibrate("reset", 7.3 + 0.0371, -3.55, 100);
    calibrate("reset", -12.1 + 0.0371, 5.45, 700);
    calibrate("reset", 21.6 + 0.0371, 2.15, 1500);
    calibrate("reset", -3.9 + 0.0371, -7.35, 1900);

    if (odd_sums == 0) fail("no case with c1 + c2 odd: the rounding was not exercised");
    $display("bench_cases = %0d", cases);
    $display("odd_sums = %0d", odd_sums);
    $display("bench_failures = %0d", failures);
    $finish;
  end

endmodule
