// Calibration sequences t1..t3 for the DAC of stage 1.
// Every aligned block of 8 samples holds each of the 8 patterns once, so the sequences have no
// cross-moments over a whole calibration and the estimator is exact for a cubic residue. Within a
// block the pattern is the sample's position XOR a 3-bit mask, with its bits then permuted, and a
// 16-bit LFSR that steps once a block chooses the mask and the permutation.
module viepipe_sequence (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       restart,
    input  logic       advance,
    input  logic       stop,
    output logic [2:0] pattern
);

  localparam logic [15:0] SEED = 16'hace1;

  logic [15:0] lfsr;
  logic [2:0]  position;

  // x^16 + x^14 + x^13 + x^11 + 1, Fibonacci form, left shift
  logic [15:0] lfsr_stepped;
  assign lfsr_stepped = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};

  function automatic logic [2:0] permute(input logic [2:0] bits, input logic [2:0] choice);
    case (choice)
      3'd0, 3'd6: return bits;
      3'd1, 3'd7: return {bits[1], bits[0], bits[2]};
      3'd2:       return {bits[0], bits[2], bits[1]};
      3'd3:       return {bits[2], bits[0], bits[1]};
      3'd4:       return {bits[1], bits[2], bits[0]};
      default:    return {bits[0], bits[1], bits[2]};
    endcase
  endfunction

  logic [15:0] lfsr_next;
  logic [2:0]  position_next;

  always_comb begin
    if (restart) begin
      position_next = 3'd0;
      lfsr_next     = SEED;
    end else begin
      position_next = position + 3'd1;
      lfsr_next     = (position == 3'd7) ? lfsr_stepped : lfsr;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      position <= 3'd0;
      lfsr     <= SEED;
      pattern  <= 3'd0;
    end else if (restart || advance) begin
      position <= position_next;
      lfsr     <= lfsr_next;
      pattern  <= permute(position_next ^ lfsr_next[2:0], lfsr_next[5:3]);
    end else if (stop) begin
      pattern <= 3'd0;
    end
  end

endmodule
