`timescale 1ns / 1ps
module tus_cal_reset;

  // TIMING
  localparam real HALF = 3906.25;           // 128 kHz
  localparam real SETTLE = 100.0;           // outputs read this long after each edge
  localparam int  LAST_CYCLE = 2200;        // done is due at cycle 1792
  localparam int  OFFSET_MV = 11;           // output offset at code 32 seen by the comparator

  logic       clk, rst_n, cmp_out;
  wire  [5:0] trim;
  wire        cal_hold, cmp_clk, cmp_swap, done;

  tus_cal dut (.clk, .rst_n, .cmp_out, .trim, .cal_hold, .cmp_clk, .cmp_swap, .done);

  int unknowns = 0;
  int cycle = 0;
  logic clk_on = 0;

  // CHECK
  task automatic check(input string when);
    logic [10:0] outs;
    outs = {trim, cal_hold, cmp_clk, cmp_swap, done};
    if ($isunknown(outs)) begin
      unknowns += $countbits(outs, 1'bx, 1'bz);
      if (unknowns < 20)
        $display("unknown output %s: trim %b cal_hold %b cmp_clk %b cmp_swap %b done %b",
                 when, trim, cal_hold, cmp_clk, cmp_swap, done);
    end
  endtask

  // CLOCK
  // x until the clock starts: a clock is free to do anything while reset is held
  initial begin
    clk = 1'bx;
    wait (clk_on);
    clk = 1'b0;
    forever begin
      #(HALF) clk = 1'b1;
      #(HALF) clk = 1'b0;
    end
  end

  // COMPARATOR
  // Output offset in mV at the trial code, 1 mV a code; a strobe latches
  // cmp_out = (V(outp) > V(outn)) xor cmp_swap, which holds until the next strobe.
  always @(posedge cmp_clk)
    if (rst_n === 1'b1)
      cmp_out <= ((OFFSET_MV + int'(trim) - 32) > 0) ^ cmp_swap;

  // SEQUENCE
  initial begin
    rst_n = 1'bx;
    cmp_out = 1'bx;
    #(HALF);
    // reset with the clock and the comparator unknown
    rst_n = 1'b0;
    #(SETTLE);
    check("in reset, clock unknown");
    clk_on = 1;
    repeat (4) begin
      @(posedge clk) #(SETTLE) check("in reset, clocked");
      @(negedge clk) #(SETTLE) check("in reset, clocked");
    end
    // release between edges; the comparator's latch starts from its last state
    #(HALF / 2) rst_n = 1'b1;
    cmp_out = 1'b0;
    while (cycle < LAST_CYCLE) begin
      @(posedge clk) #(SETTLE);
      cycle++;
      check($sformatf("after rising edge %0d", cycle));
      @(negedge clk) #(SETTLE);
      check($sformatf("after falling edge %0d", cycle));
    end
    if (done !== 1'b1) $fatal(1, "tus_cal_reset: done not set by cycle %0d", LAST_CYCLE);
    // a second reset after calibration, inputs unknown again
    rst_n = 1'b0;
    cmp_out = 1'bx;
    #(SETTLE);
    check("second reset");
    @(posedge clk) #(SETTLE) check("second reset, clocked");
    if (done !== 1'b0 || cal_hold !== 1'b1 || trim !== 6'd32)
      $fatal(1, "tus_cal_reset: second reset left done %b cal_hold %b trim %0d", done, cal_hold, trim);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

  // CYCLE OF DONE
  always @(posedge done)
    $display("done at cycle %0d, trim %0d at an offset of %0d mV", cycle + 1, trim, OFFSET_MV);

endmodule
