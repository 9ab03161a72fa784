// Driver top of tus_model for python/model.py.
`timescale 1ns / 1ps

module tus_model_run #(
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

  localparam int MAX_TONES = 16;
  localparam int SEARCH_CYCLES = 2048;   // residual read here
  localparam int SEARCH_LIMIT = 8192;    // no final code by then: the run stops
  localparam int SETTLE = 512;           // periods before a forced decision or a record

  logic       rst_n = 1'b0;
  real        vin = 0.0;
  real        ota1_offset = 0.0;     // input-referred, added to the filter offset's share
  real        filter_offset = 0.0;   // output-referred at code 32, carried by OTA1
  real        comp_offset = 0.0;     // the part that cmp_swap reverses
  real        comp_fixed = 0.0;      // the part that keeps its sign
  real        comp_noise = 0.0;
  int         seed = 1;
  logic       phi1, phi2, clk, cal_hold, cmp_clk, cmp_swap, cmp_out, done;
  logic [5:0] trim;
  real        v1, i2, v3;

  tus_model #(
    .C1_INT(C1_INT), .C1_IN(C1_IN), .C1_DAMP(C1_DAMP), .C1_I2(C1_I2),
    .C2_INT(C2_INT), .C2_V1(C2_V1), .C2_V3(C2_V3),
    .C3_INT(C3_INT), .C3_I2(C3_I2), .C3_DAMP(C3_DAMP)
  ) model (
    .rst_n(rst_n), .vin(vin), .ota1_offset(ota1_offset), .ota2_offset(0.0), .ota3_offset(0.0),
    .comp_offset(comp_offset), .comp_fixed(comp_fixed), .comp_noise(comp_noise), .seed(seed),
    .phi1(phi1), .phi2(phi2), .clk(clk), .trim(trim), .cal_hold(cal_hold), .cmp_clk(cmp_clk),
    .cmp_swap(cmp_swap), .cmp_out(cmp_out), .done(done), .v1(v1), .i2(i2), .v3(v3)
  );

  // INPUT
  string mode, dac_table;
  int    tones = 0;
  real   tone_hz [0:MAX_TONES-1];
  real   tone_v [0:MAX_TONES-1];
  int    code = 32, swap = 0, periods = 0;

  initial begin
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "no +mode");
    void'($value$plusargs("ota1_offset=%f", ota1_offset));
    void'($value$plusargs("filter_offset=%f", filter_offset));
    void'($value$plusargs("comp_offset=%f", comp_offset));
    void'($value$plusargs("comp_fixed=%f", comp_fixed));
    void'($value$plusargs("comp_noise=%f", comp_noise));
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("code=%d", code));
    void'($value$plusargs("swap=%d", swap));
    void'($value$plusargs("periods=%d", periods));
    void'($value$plusargs("tones=%d", tones));
    if (tones > MAX_TONES) $fatal(1, "more than %0d tones", MAX_TONES);
    for (int k = 0; k < tones; k++) begin
      real hz, v;
      if (!$value$plusargs($sformatf("tone%0d_hz=%%f", k), hz) || !$value$plusargs($sformatf("tone%0d_v=%%f", k), v))
        $fatal(1, "tone %0d incomplete", k);
      tone_hz[k] = hz;
      tone_v[k] = v;
    end
    ota1_offset = ota1_offset + filter_offset / model.OFFSET_GAIN;
  end

  // the DAC table, one line a code (mV), loaded while reset holds the code at 32
  initial begin
    int  file;
    real value;
    #1;
    if ($value$plusargs("dac=%s", dac_table)) begin
      file = $fopen(dac_table, "r");
      if (file == 0) $fatal(1, "can't open %s", dac_table);
      for (int k = 0; k < 64; k++) begin
        if ($fscanf(file, "%f", value) != 1) $fatal(1, "%s: %0d values, 64 needed", dac_table, k);
        model.dac_mv[k] = value;
      end
      $fclose(file);
    end
  end

  // Sum of sines, set a quarter period ahead to its value at the end of phi1, where INT1 samples it.
  always @(posedge clk) begin
    real t, sum;
    t = ($realtime + 7812.5 / 4) * 1.0e-9;
    sum = 0.0;
    for (int k = 0; k < tones; k++) sum += tone_v[k] * $sin(6.283185307179586 * tone_hz[k] * t);
    vin = sum;
  end

  // CYCLES
  // counted at clk's rising edge from reset release; decisions are read at the same edge
  int cycle = 0;
  logic strobed = 1'b0;

  always @(posedge cmp_clk) strobed <= 1'b1;

  always @(posedge clk) begin
    if (rst_n) begin
      cycle = cycle + 1;
      if (strobed) $display("decision %0d %0d %0d %0d", cycle, trim, cmp_swap, cmp_out);
    end
    strobed <= 1'b0;
  end

  // MODES
  // Reset is held for two periods (tus_cal resets at clk's edge as well) and released an eighth of a
  // period into phi1.
  initial begin
    #(2 * 7812.5 + 7812.5 / 8);
    if (mode == "search") begin
      rst_n = 1'b1;
      @(posedge done);
      @(negedge clk);
      $display("final %0d %0d", cycle, trim);
      while (cycle < SEARCH_CYCLES) @(negedge clk);
      $display("residual %.12e", v3);
      $finish;
    end else if (mode == "decide") begin
      force model.trim = code[5:0];
      force model.cmp_swap = swap[0];
      repeat (SETTLE) @(negedge clk);
      force model.cmp_clk = 1'b1;
      @(posedge clk);
      $display("decide %0d %.12e", cmp_out, v3);
      $finish;
    end else if (mode == "record") begin
      force model.cal_hold = 1'b0;
      repeat (SETTLE) @(negedge clk);
      repeat (periods) begin
        @(negedge clk);
        $display("v3 %.12e", v3);
      end
      $finish;
    end else begin
      $fatal(1, "unknown mode %s", mode);
    end
  end

  initial begin
    #(7812.5 * SEARCH_LIMIT);
    if (mode == "search") $fatal(1, "no final code in %0d cycles", SEARCH_LIMIT);
  end

endmodule
