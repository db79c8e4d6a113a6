// Calibration control and harmonic distortion estimator.
// cal_start begins a run of 2^18 samples, during which cal is high and the sequence generator emits
// one pattern a cycle. A delay line pairs each residue word with the pattern that made it LATENCY
// cycles earlier, and two accumulators collect r S (S = t1 + t2 + t3) and r t1 t2 t3. At the end the
// words are alpha3 = -sum(r t1 t2 t3) / (6 N) and alpha1 = -sum(r S) / (3 N) - 7 alpha3, rounded half
// up to 6 fractional bits by two bit-serial dividers by 3, and frozen with cal_done.
module viepipe_estimator #(
    parameter int LATENCY = 3,
    parameter int SAMPLE_BITS = 18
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

  localparam int QUOTIENT_BITS = 24;

  typedef enum logic [2:0] {IDLE, RUN, LOAD, DIVIDE, FREEZE} state_t;

  state_t state;
  logic [SAMPLE_BITS-1:0] emitted;
  logic [SAMPLE_BITS-1:0] taken;
  logic [LATENCY-1:0]     pipe_valid;
  logic [2:0]             pipe_pattern [LATENCY];
  logic signed [33:0]     sum_linear;
  logic signed [32:0]     sum_cubic;
  logic [QUOTIENT_BITS-1:0] quotient1, quotient3;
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

  // pattern delay line
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pipe_valid <= '0;
      for (int i = 0; i < LATENCY; i++) pipe_pattern[i] <= 3'd0;
    end else begin
      pipe_valid[0]   <= cal && !start;
      pipe_pattern[0] <= pattern;
      for (int i = 1; i < LATENCY; i++) begin
        pipe_valid[i]   <= pipe_valid[i-1] && !start;
        pipe_pattern[i] <= pipe_pattern[i-1];
      end
    end
  end

  // products of the residue with S and with t1 t2 t3
  logic [2:0]         paired;
  logic               pair_valid;
  logic signed [15:0] residue_times_s;
  logic signed [14:0] residue_times_cube;

  assign paired     = pipe_pattern[LATENCY-1];
  assign pair_valid = pipe_valid[LATENCY-1];

  always_comb begin
    logic signed [15:0] wide;
    logic               all_equal;
    logic               positive;
    wide      = 16'(r);
    all_equal = (paired == 3'b000) || (paired == 3'b111);
    positive  = (paired[0] + paired[1] + paired[2]) >= 2'd2;
    if (all_equal) wide = wide + (wide <<< 1);
    residue_times_s = positive ? wide : -wide;
    residue_times_cube = (^paired) ? 15'(r) : -15'(r);
  end

  // final words, rounded half up: floor((X + 3 * 2^12) / 2^13 / 3) with X = 24576 * 64 * alpha
  logic signed [35:0] scaled1, scaled3;
  logic signed [22:0] shifted1, shifted3;

  assign scaled1  = 36'(sum_cubic) * 36'sd7 - (36'(sum_linear) <<< 1) + 36'sd12288;
  assign scaled3  = 36'sd12288 - 36'(sum_cubic);
  assign shifted1 = 23'(scaled1 >>> 13);
  assign shifted3 = 23'(scaled3 >>> 13);

  // the offset 3 * 2^22 makes the dividend positive without moving the floor
  localparam logic [QUOTIENT_BITS-1:0] OFFSET = QUOTIENT_BITS'(3) << 22;

  logic [2:0] trial1, trial3;
  logic       fits1, fits3;
  assign trial1 = {remainder1, quotient1[QUOTIENT_BITS-1]};
  assign trial3 = {remainder3, quotient3[QUOTIENT_BITS-1]};
  assign fits1  = trial1 >= 3'd3;
  assign fits3  = trial3 >= 3'd3;

  logic signed [QUOTIENT_BITS-1:0] result1, result3;
  assign result1 = quotient1 - (QUOTIENT_BITS'(1) << 22);
  assign result3 = quotient3 - (QUOTIENT_BITS'(1) << 22);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= IDLE;
      taken      <= '0;
      sum_linear <= '0;
      sum_cubic  <= '0;
      quotient1  <= '0;
      quotient3  <= '0;
      remainder1 <= '0;
      remainder3 <= '0;
      bit_count  <= '0;
      done       <= 1'b0;
      alpha1_est <= '0;
      alpha3_est <= '0;
    end else if (start) begin
      state      <= RUN;
      taken      <= '0;
      sum_linear <= '0;
      sum_cubic  <= '0;
      done       <= 1'b0;
    end else begin
      case (state)
        RUN: if (pair_valid) begin
          sum_linear <= sum_linear + 34'(residue_times_s);
          sum_cubic  <= sum_cubic + 33'(residue_times_cube);
          taken      <= taken + 1'b1;
          if (taken == {SAMPLE_BITS{1'b1}}) state <= LOAD;
        end

        LOAD: begin
          quotient1  <= QUOTIENT_BITS'(shifted1) + OFFSET;
          quotient3  <= QUOTIENT_BITS'(shifted3) + OFFSET;
          remainder1 <= '0;
          remainder3 <= '0;
          bit_count  <= '0;
          state      <= DIVIDE;
        end

        DIVIDE: begin
          quotient1  <= {quotient1[QUOTIENT_BITS-2:0], fits1};
          quotient3  <= {quotient3[QUOTIENT_BITS-2:0], fits3};
          remainder1 <= fits1 ? 2'(trial1 - 3'd3) : trial1[1:0];
          remainder3 <= fits3 ? 2'(trial3 - 3'd3) : trial3[1:0];
          bit_count  <= bit_count + 1'b1;
          if (bit_count == 5'(QUOTIENT_BITS - 1)) state <= FREEZE;
        end

        FREEZE: begin
          if (result1 < 0)
            alpha1_est <= '0;
          else if (result1 > 24'sd262143)
            alpha1_est <= 18'h3ffff;
          else
            alpha1_est <= 18'(result1);

          if (result3 < -24'sd32768)
            alpha3_est <= -16'sd32768;
          else if (result3 > 24'sd32767)
            alpha3_est <= 16'sd32767;
          else
            alpha3_est <= 16'(result3);

          done  <= 1'b1;
          state <= IDLE;
        end

        default: ;
      endcase
    end
  end

endmodule
