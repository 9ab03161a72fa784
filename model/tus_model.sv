// Real-number model of the tusladder filter, its trim DAC and comparator, around tus_cal.
`timescale 1ns / 1ps

module tus_model #(
  // capacitor counts in unit cap_cmim, as in spice/tus_int*.sp
  parameter real C1_INT  = 137.0,
  parameter real C1_IN   = 24.0,
  parameter real C1_DAMP = 16.0,
  parameter real C1_I2   = 18.0,
  parameter real C2_INT  = 141.0,
  parameter real C2_V1   = 16.0,
  parameter real C2_V3   = 12.0,
  parameter real C3_INT  = 102.0,
  parameter real C3_I2   = 18.0,
  parameter real C3_DAMP = 12.0,
  // power-up state of v1, i2, v3: 1 at +SWING, 0 at -SWING
  parameter logic [2:0] START_HIGH = 3'b110
) (
  input  logic       rst_n,
  input  real        vin,           // differential input, V
  input  real        ota1_offset,   // input-referred, V
  input  real        ota2_offset,
  input  real        ota3_offset,
  input  real        comp_offset,   // comparator, input-referred, V: the part that cmp_swap reverses
  input  real        comp_fixed,    // comparator, input-referred, V: the part that keeps its sign
  input  real        comp_noise,    // comparator, V rms
  input  int         seed,          // noise restarts from it at each reset release
  output logic       phi1,
  output logic       phi2,
  output logic       clk,
  output logic [5:0] trim,
  output logic       cal_hold,
  output logic       cmp_clk,
  output logic       cmp_swap,
  output logic       cmp_out,
  output logic       done,
  output real        v1,            // INT1, differential, V
  output real        i2,            // INT2
  output real        v3             // INT3, the filter output
);

  localparam real PERIOD = 7812.5;  // ns, 128 kHz
  localparam real SWING  = 1.8;     // V differential, +-0.9 V a side at 3.0 V

  // BRANCH RATIOS
  localparam real A1_IN   = C1_IN / C1_INT;
  localparam real A1_DAMP = C1_DAMP / C1_INT;
  localparam real A1_I2   = C1_I2 / C1_INT;
  localparam real A2_V1   = C2_V1 / C2_INT;
  localparam real A2_V3   = C2_V3 / C2_INT;
  localparam real A3_I2   = C3_I2 / C3_INT;
  localparam real A3_DAMP = C3_DAMP / C3_INT;

  // OFFSETS
  // An offset at a virtual ground is carried by every branch of its integrator. At DC, INT2 sets
  // v1 = (A2_V3/A2_V1) v3 and INT3 sets i2 = (A3_DAMP/A3_I2) v3, so OTA1's offset reaches v3 times
  // OFFSET_GAIN.
  localparam real SUM1 = A1_IN + A1_DAMP + A1_I2;
  localparam real SUM2 = A2_V1 + A2_V3;
  localparam real SUM3 = A3_I2 + A3_DAMP;
  localparam real OFFSET_GAIN = SUM1 / (A1_DAMP * A2_V3 / A2_V1 + A1_I2 * A3_DAMP / A3_I2);

  // TRIM DAC
  // Output-referred offset at each code, mV; ideal 1 mV a code about code 32 until a bench loads
  // a measured table (after time 0, while reset holds the code).
  real dac_mv [0:63];

  initial
    for (int code = 0; code < 64; code++)
      dac_mv[code] = code - 32.0;

  function automatic real clamp(input real v);
    return v > SWING ? SWING : (v < -SWING ? -SWING : v);
  endfunction

  // CLOCK AND LADDER
  // phi1 is the first half of each period. INT1 and INT3 transfer in phi1, INT2 in phi2 on this
  // period's v1 and v3; each state is taken at the end of its transfer phase. INT1's damping is
  // delay-free, INT3's reads last period's v3. clk rises a quarter period into phi1 and falls
  // mid-phi2.
  real u, ota1_total;

  initial begin
    v1 = START_HIGH[2] ? SWING : -SWING;
    i2 = START_HIGH[1] ? SWING : -SWING;
    v3 = START_HIGH[0] ? SWING : -SWING;
    phi1 = 1'b1;
    phi2 = 1'b0;
    clk  = 1'b0;
    forever begin
      #(PERIOD / 4) clk = 1'b1;
      #(PERIOD / 4);
      u = cal_hold === 1'b0 ? vin : 0.0;
      ota1_total = ota1_offset + 1.0e-3 * dac_mv[trim] / OFFSET_GAIN;
      v1 = clamp((v1 + A1_IN * u - A1_I2 * i2 + SUM1 * ota1_total) / (1.0 + A1_DAMP));
      v3 = clamp(v3 + A3_I2 * i2 - A3_DAMP * v3 + SUM3 * ota3_offset);
      phi1 = 1'b0;
      phi2 = 1'b1;
      #(PERIOD / 4) clk = 1'b0;
      #(PERIOD / 4);
      i2 = clamp(i2 + A2_V1 * v1 - A2_V3 * v3 + SUM2 * ota2_offset);
      phi2 = 1'b0;
      phi1 = 1'b1;
    end
  end

  // COMPARATOR
  // Decides at the strobe's rising edge and holds the decision (SR latch, set at power-up).
  // comp_fixed adds to the input ahead of the swap, so the swap carries it with v3 and the search
  // trims the output to -comp_fixed; comp_offset and the noise sit behind the swap, so cmp_swap
  // reverses them against v3 and the two searches cancel them.
  int  noise_seed = 1;
  real noise;

  initial cmp_out = 1'b0;

  always @(posedge rst_n) noise_seed = seed;

  always @(posedge cmp_clk) begin
    noise = comp_noise * $dist_normal(noise_seed, 0, 1000000) / 1.0e6;
    cmp_out <= ((cmp_swap ? -(v3 + comp_fixed) : v3 + comp_fixed) + comp_offset + noise) > 0.0;
  end

  // CALIBRATION
  tus_cal cal (
    .clk     (clk),
    .rst_n   (rst_n),
    .cmp_out (cmp_out),
    .trim    (trim),
    .cal_hold(cal_hold),
    .cmp_clk (cmp_clk),
    .cmp_swap(cmp_swap),
    .done    (done)
  );

endmodule
