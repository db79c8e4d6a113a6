// Calibration control and harmonic distortion estimator.
// cal_start begins a run of 2^18 samples, during which cal is high and the sequence generator emits
// one pattern a cycle. A delay line pairs each residue word with the pattern that made it LATENCY
// cycles earlier. With S = t1 + t2 + t3 and c = t1 t2 t3, the trim words are
// alpha3 = -sum(r c) / (6 N) and alpha1 = -sum(r S) / (3 N) - 7 alpha3, so we accumulate their
// numerators sum(r (7 c - 2 S)) and -sum(r c) directly and divide both by 3 * 2^13 at the end
// (6 fractional bits, round half up) in two bit-serial dividers that reuse the accumulators.
module viepipe_estimator #(
    parameter int LATENCY = 3
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               start,
    input  logic [2:0]         pattern,
    input  logic signed [13:0] r,
    output logic               cal,
    output logic               restart,
    output logic               advance,
    output logic               stop,
    output logic               running,
    output logic               done,
    output logic [17:0]        alpha1_est,
    output logic signed [15:0] alpha3_est
);

  localparam int SAMPLE_BITS = 18;
  localparam int WIDTH = 37;
  localparam int QUOTIENT_BITS = 24;

  // Each accumulator starts at 3 * 2^35 + 3 * 2^12. The 3 * 2^12 rounds half up, and 3 * 2^35 keeps the
  // sum positive and adds exactly 2^22 to the quotient, so bits 36:13 are the dividend as they stand.
  localparam logic [WIDTH-1:0] INITIAL = (WIDTH'(3) << 35) + WIDTH'(12288);
  localparam logic [QUOTIENT_BITS-1:0] ZERO = QUOTIENT_BITS'(1) << 22;

  typedef enum logic [1:0] {IDLE, RUN, DIVIDE, FREEZE} state_t;

  state_t state;
  logic [SAMPLE_BITS-1:0] emitted;
  logic [LATENCY:0]       in_flight;
  logic [2:0]             pipe_pattern [LATENCY];
  logic [WIDTH-1:0]       sum1, sum3;
  logic [1:0]             remainder1, remainder3;
  logic [4:0]             bit_count;

  // sequence control
  assign restart = start;
  assign advance = cal && !start && (emitted != {SAMPLE_BITS{1'b1}});
  assign stop    = cal && !start && (emitted == {SAMPLE_BITS{1'b1}});
  assign running = (state == RUN);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cal     <= 1'b0;
      emitted <= '0;
    end else if (start) begin
      cal     <= 1'b1;
      emitted <= '0;
    end else if (cal) begin
      cal     <= !stop;
      emitted <= emitted + 1'b1;
    end
  end

  // pattern delay line; in_flight[0] is cal itself and in_flight[LATENCY] marks the residue to take
  assign in_flight[0] = cal;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      in_flight[LATENCY:1] <= '0;
      for (int i = 0; i < LATENCY; i++) pipe_pattern[i] <= 3'd0;
    end else begin
      in_flight[LATENCY:1] <= start ? '0 : in_flight[LATENCY-1:0];
      pipe_pattern[0] <= pattern;
      for (int i = 1; i < LATENCY; i++) pipe_pattern[i] <= pipe_pattern[i-1];
    end
  end

  logic take, last;
  assign take = in_flight[LATENCY];
  assign last = in_flight[LATENCY] && !in_flight[LATENCY-1];

  // weights 7 c - 2 S (+-1 or +-9) and -c of the paired pattern
  logic [2:0]         paired;
  logic [1:0]         ones;
  logic signed [17:0] residue9;
  logic signed [17:0] term1;
  logic signed [14:0] term3;

  assign paired   = pipe_pattern[LATENCY-1];
  assign ones     = 2'(paired[0]) + 2'(paired[1]) + 2'(paired[2]);
  assign residue9 = (18'(r) <<< 3) + 18'(r);

  always_comb begin
    case (paired)
      3'b111:  term1 = 18'(r);
      3'b000:  term1 = -18'(r);
      default: term1 = (ones == 2'd1) ? residue9 : -residue9;
    endcase
  end

  assign term3 = ones[0] ? -15'(r) : 15'(r);

  // bit-serial division by 3 of bits 36:13, quotient shifted in from the bottom
  logic [2:0] trial1, trial3;
  logic       fits1, fits3;
  assign trial1 = {remainder1, sum1[WIDTH-1]};
  assign trial3 = {remainder3, sum3[WIDTH-1]};
  assign fits1  = trial1 >= 3'd3;
  assign fits3  = trial3 >= 3'd3;

  logic [QUOTIENT_BITS-1:0] quotient1, quotient3;
  assign quotient1 = sum1[WIDTH-1:WIDTH-QUOTIENT_BITS];
  assign quotient3 = sum3[WIDTH-1:WIDTH-QUOTIENT_BITS];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= IDLE;
      sum1       <= '0;
      sum3       <= '0;
      remainder1 <= '0;
      remainder3 <= '0;
      bit_count  <= '0;
      done       <= 1'b0;
      alpha1_est <= '0;
      alpha3_est <= '0;
    end else if (start) begin
      state <= RUN;
      sum1  <= INITIAL;
      sum3  <= INITIAL;
      done  <= 1'b0;
    end else begin
      case (state)
        RUN: if (take) begin
          sum1       <= sum1 + WIDTH'(term1);
          sum3       <= sum3 + WIDTH'(term3);
          remainder1 <= '0;
          remainder3 <= '0;
          bit_count  <= '0;
          if (last) state <= DIVIDE;
        end

        DIVIDE: begin
          sum1       <= {sum1[WIDTH-2:WIDTH-QUOTIENT_BITS], fits1, sum1[WIDTH-QUOTIENT_BITS-1:0]};
          sum3       <= {sum3[WIDTH-2:WIDTH-QUOTIENT_BITS], fits3, sum3[WIDTH-QUOTIENT_BITS-1:0]};
          remainder1 <= fits1 ? 2'(trial1 - 3'd3) : trial1[1:0];
          remainder3 <= fits3 ? 2'(trial3 - 3'd3) : trial3[1:0];
          bit_count  <= bit_count + 1'b1;
          if (bit_count == 5'(QUOTIENT_BITS - 1)) state <= FREEZE;
        end

        // the quotient is the word plus 2^22, whose low 18 bits are zero
        FREEZE: begin
          if (quotient1 < ZERO)
            alpha1_est <= '0;
          else if (quotient1 >= ZERO + QUOTIENT_BITS'(1 << 18))
            alpha1_est <= '1;
          else
            alpha1_est <= quotient1[17:0];

          if (quotient3 < ZERO - QUOTIENT_BITS'(1 << 15))
            alpha3_est <= -16'sd32768;
          else if (quotient3 >= ZERO + QUOTIENT_BITS'(1 << 15))
            alpha3_est <= 16'sd32767;
          else
            alpha3_est <= quotient3[15:0];

          done  <= 1'b1;
          state <= IDLE;
        end

        default: ;
      endcase
    end
  end

endmodule
