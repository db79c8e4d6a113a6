// Harmonic distortion correction and recombination with the flash code.
// With Q = 2^36 / alpha1 and F = alpha3 Q^4 / 2^72 from viepipe_reciprocal (trim words as integers),
// the corrected residue is 32 u = r (Q - F r^2 / 2^24) / 2^25, which equals 32 (v - (alpha3 / alpha1) v^3)
// for v = r / alpha1. The code 128 p + 32 u is rounded half up and clipped to 10 bits. Inputs are
// registered on one edge and dout on the next, and the arithmetic between them has the whole cycle.
module viepipe_correction (
    input  logic               clk,
    input  logic               rst_n,
    input  logic [7:0]         d1,
    input  logic signed [13:0] r,
    input  logic [20:0]        reciprocal,
    input  logic signed [19:0] cubic,
    input  logic               enable,
    output logic [9:0]         dout,
    output logic               dout_valid
);

  logic signed [13:0] residue;
  logic [3:0]         flash;
  logic               valid;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      residue <= '0;
      flash   <= '0;
      valid   <= 1'b0;
    end else begin
      residue <= r;
      flash   <= 4'($countones(d1));
      valid   <= enable;
    end
  end

  // |r| is clamped to 8191 and r^2 keeps 15 bits, which moves the code by under 2^-10 at nominal words
  logic [12:0]        magnitude;
  logic [25:0]        square;
  logic signed [35:0] bend;
  logic signed [22:0] slope_full;
  logic signed [20:0] slope;
  logic signed [34:0] product;
  logic signed [35:0] total;
  logic signed [12:0] code;

  assign magnitude  = residue == -14'sd8192 ? 13'd8191 : 13'(residue < 0 ? -residue : residue);
  assign square     = magnitude * magnitude;
  assign bend       = cubic * $signed({1'b0, 15'(square >> 11)});
  assign slope_full = $signed({2'b00, reciprocal}) - 23'(bend >>> 13);
  assign slope      = 21'(slope_full >>> 2);
  assign product    = residue * slope;
  assign total      = 36'(product) + 36'($signed({1'b0, flash, 30'd0})) + 36'sd4194304;
  assign code       = 13'(total >>> 23);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      dout       <= '0;
      dout_valid <= 1'b0;
    end else begin
      if (code < 0)
        dout <= '0;
      else if (code > 13'sd1023)
        dout <= 10'd1023;
      else
        dout <= 10'(code);
      dout_valid <= valid;
    end
  end

endmodule
