// Constants of the correction, computed once after the trim words change.
// A restoring divider gives Q = round(2^36 / alpha1), and a shift-add multiplier then forms
// F = round(alpha3 Q^4 / 2^72) in four passes of X = (X Q) >> 20 from X = alpha3 << 20.
// Words below alpha1 = 1024 (word 2^16) are taken as 1024, and ready is low while the constants are computed.
module viepipe_reciprocal (
    input  logic               clk,
    input  logic               rst_n,
    input  logic [17:0]        alpha1,
    input  logic signed [15:0] alpha3,
    output logic [20:0]        reciprocal,
    output logic signed [19:0] cubic,
    output logic               ready
);

  typedef enum logic [2:0] {LOAD, DIVIDE, ROUND, MULTIPLY, SCALE, IDLE} state_t;

  state_t state;
  logic [17:0]        loaded1;
  logic signed [15:0] loaded3;
  logic [21:0]        quotient;
  logic [18:0]        remainder;
  logic [4:0]         count;
  logic [1:0]         pass;
  logic signed [35:0] factor;
  logic signed [36:0] accumulator;
  logic               low_bit;

  logic        changed;
  logic [17:0] divisor;
  assign changed = (alpha1 != loaded1) || (alpha3 != loaded3);
  assign divisor = loaded1[17:16] == 2'b00 ? 18'h10000 : loaded1;

  // restoring division step
  logic [19:0] trial;
  logic        fits;
  assign trial = {remainder, 1'b0};
  assign fits  = trial >= 20'(divisor);

  // multiplier step, LSB of the reciprocal first, rotating it back into place over 21 cycles
  logic signed [36:0] sum;
  assign sum = accumulator + (reciprocal[0] ? 37'(factor) : 37'sd0);

  // final scaling with round half up and saturation to 20 bits
  logic signed [23:0] scaled;
  assign scaled = 24'((factor + 36'sd2048) >>> 12);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= LOAD;
      loaded1     <= '0;
      loaded3     <= '0;
      quotient    <= '0;
      remainder   <= '0;
      count       <= '0;
      pass        <= '0;
      factor      <= '0;
      accumulator <= '0;
      low_bit     <= 1'b0;
      reciprocal  <= '0;
      cubic       <= '0;
      ready       <= 1'b0;
    end else if (changed && state != LOAD) begin
      state <= LOAD;
      ready <= 1'b0;
    end else begin
      case (state)
        LOAD: begin
          loaded1   <= alpha1;
          loaded3   <= alpha3;
          ready     <= 1'b0;
          quotient  <= '0;
          remainder <= 19'h08000;
          count     <= '0;
          state     <= DIVIDE;
        end

        // 22 quotient bits of 2^37 / alpha1; the bits above them are zero for alpha1 >= 2^16
        DIVIDE: begin
          quotient  <= {quotient[20:0], fits};
          remainder <= fits ? 19'(trial - 20'(divisor)) : trial[18:0];
          count     <= count + 1'b1;
          if (count == 5'd21) state <= ROUND;
        end

        ROUND: begin
          reciprocal  <= 21'((quotient + 22'd1) >> 1);
          factor      <= 36'(loaded3) <<< 20;
          accumulator <= '0;
          count       <= '0;
          pass        <= '0;
          state       <= MULTIPLY;
        end

        MULTIPLY: begin
          accumulator <= sum >>> 1;
          low_bit     <= sum[0];
          reciprocal  <= {reciprocal[0], reciprocal[20:1]};
          count       <= count + 1'b1;
          if (count == 5'd20) begin
            count <= '0;
            state <= SCALE;
          end
        end

        SCALE: begin
          factor      <= {accumulator[34:0], low_bit};
          accumulator <= '0;
          pass        <= pass + 1'b1;
          if (pass == 2'd3) state <= IDLE;
          else              state <= MULTIPLY;
        end

        IDLE: begin
          if (scaled > 24'sd524287)
            cubic <= 20'sd524287;
          else if (scaled < -24'sd524288)
            cubic <= -20'sd524288;
          else
            cubic <= 20'(scaled);
          ready <= 1'b1;
        end

        default: state <= LOAD;
      endcase
    end
  end

endmodule
