// Start-up offset calibration of tusladder: two 6-bit successive-approximation searches, the second with the comparator swapped.
module tus_cal (
  input  logic       clk,       // 128 kHz, a quarter period after phi1
  input  logic       rst_n,
  input  logic       cmp_out,   // (V(outp) > V(outn)) xor cmp_swap
  output logic [5:0] trim,
  output logic       cal_hold,  // input held at vcm
  output logic       cmp_clk,
  output logic       cmp_swap,
  output logic       done
);

  // TIMING
  // 256 cycles from rst_n's release, two of them in the reset synchroniser: the integrators start anywhere
  localparam logic [7:0] LAST_POWER_UP = 8'd253;
  localparam logic [7:0] LAST_SETTLE   = 8'd127;   // 128 cycles a trial code
  localparam logic [5:0] MID_SCALE = 6'b100000;

  typedef enum logic [1:0] {
    WAIT_POWER_UP,
    SEARCH_DIRECT,
    SEARCH_SWAPPED,
    TRIMMED
  } state_t;

  state_t     state;
  logic [7:0] count;
  logic [2:0] bit_index;
  logic [5:0] first_code;

  // RESET SYNCHRONISER
  // Asserted at once, released on clk so that no register sees rst_n rise near its edge.
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      reset_sync <= 2'b00;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // DECISION
  // The swapped search reads the inverted comparator, so high always means the output is above zero.
  logic output_high;
  logic [5:0] kept;
  logic [5:0] bit_mask;
  logic [5:0] mean_code;

  assign output_high = cmp_out ^ cmp_swap;
  assign bit_mask    = 6'b000001 << bit_index;
  assign kept        = output_high ? (trim & ~bit_mask) : trim;
  assign mean_code   = 6'((7'(first_code) + 7'(kept) + 7'd1) >> 1);

  // SEARCH
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state      <= WAIT_POWER_UP;
      count      <= '0;
      bit_index  <= 3'd5;
      first_code <= '0;
      trim       <= MID_SCALE;
      cal_hold   <= 1'b1;
      cmp_swap   <= 1'b0;
      done       <= 1'b0;
    end else begin
      case (state)
        WAIT_POWER_UP: begin
          if (count == LAST_POWER_UP) begin
            count <= '0;
            state <= SEARCH_DIRECT;
          end else begin
            count <= count + 8'd1;
          end
        end

        SEARCH_DIRECT, SEARCH_SWAPPED: begin
          if (count == LAST_SETTLE) begin
            count <= '0;
            if (bit_index != 3'd0) begin
              bit_index <= bit_index - 3'd1;
              trim      <= kept | (bit_mask >> 1);
            end else if (state == SEARCH_DIRECT) begin
              first_code <= kept;
              bit_index  <= 3'd5;
              trim       <= MID_SCALE;
              cmp_swap   <= 1'b1;
              state      <= SEARCH_SWAPPED;
            end else begin
              // mean of the two codes, rounded
              trim     <= mean_code;
              cmp_swap <= 1'b0;
              cal_hold <= 1'b0;
              done     <= 1'b1;
              state    <= TRIMMED;
            end
          end else begin
            count <= count + 8'd1;
          end
        end

        default: ;
      endcase
    end
  end

  // STROBE
  // Launched on clk's falling edge, mid-phi2 while INT3 holds, in the last cycle of each settle;
  // the decision is taken on the next rising edge.
  always_ff @(negedge clk or negedge reset_n) begin
    if (!reset_n)
      cmp_clk <= 1'b0;
    else
      cmp_clk <= (state == SEARCH_DIRECT || state == SEARCH_SWAPPED) && count == LAST_SETTLE;
  end

endmodule
