// Harmonic distortion correction and recombination with the flash code.
// With Q = 2^36 / alpha1 and F = 2^12 (alpha3 / alpha1) Q^3 / 2^72 from viepipe_reciprocal, the
// corrected residue is 32 u = r (Q - F r^2) / 2^25, which equals 32 (v - (alpha3 / alpha1) v^3) for
// v = r / alpha1. The code 128 p + 32 u is rounded half up and clipped to 10 bits. Inputs are
// registered on one edge and dout on the next, and the arithmetic between them has the whole cycle.
module viepipe_correction (
    input  logic               clk,
    input  logic               rst_n,
    input  logic [7:0]         d1,
    input  logic signed [13:0] r,
    input  logic [20:0]        reciprocal,
    input  logic signed [22:0] cubic,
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

  // r^2 to 10 bits below its LSB is enough: its error moves the code by less than 2^-12
  logic signed [27:0] square;
  logic [16:0]        square_top;
  logic signed [40:0] bend;
  logic signed [23:0] slope;
  logic signed [37:0] product;
  logic signed [39:0] total;
  logic signed [14:0] code;

  assign square     = residue * residue;
  assign square_top = 17'(square >>> 10);
  assign bend       = cubic * $signed({1'b0, square_top});
  assign slope      = $signed({3'b000, reciprocal}) - 24'(bend >>> 17);
  assign product    = residue * slope;
  assign total      = 40'(product) + 40'($signed({1'b0, flash, 32'd0})) + 40'sd16777216;
  assign code       = 15'(total >>> 25);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      dout       <= '0;
      dout_valid <= 1'b0;
    end else begin
      if (code < 0)
        dout <= '0;
      else if (code > 15'sd1023)
        dout <= 10'd1023;
      else
        dout <= 10'(code);
      dout_valid <= valid;
    end
  end

endmodule
