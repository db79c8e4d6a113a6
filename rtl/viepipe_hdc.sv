// Harmonic distortion correction logic of stage 1: sequence generator, estimator and correction.
// In calibration the generator drives t1..t3 and the estimator freezes alpha1_est and alpha3_est.
// The correction uses only the trim words on alpha1 and alpha3, so the estimator can stay idle in
// the field. Reset is asserted asynchronously and released through a two-flop synchroniser, so the
// logic leaves reset on the second rising edge after rst_n rises.
module viepipe_hdc #(
    parameter int LATENCY = 3
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               cal_start,
    output logic               cal,
    output logic [2:0]         t,
    output logic               cal_done,
    output logic [17:0]        alpha1_est,
    output logic signed [15:0] alpha3_est,
    input  logic [17:0]        alpha1,
    input  logic signed [15:0] alpha3,
    input  logic [7:0]         d1,
    input  logic signed [13:0] r,
    output logic [9:0]         dout,
    output logic               dout_valid
);

  // reset release synchroniser
  logic [1:0] release_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) release_sync <= 2'b00;
    else        release_sync <= {release_sync[0], 1'b1};
  end
  assign reset_n = release_sync[1];

  logic restart, advance, stop, running;

  viepipe_sequence sequence_generator (
      .clk    (clk),
      .rst_n  (reset_n),
      .restart(restart),
      .advance(advance),
      .stop   (stop),
      .pattern(t)
  );

  viepipe_estimator #(.LATENCY(LATENCY)) estimator (
      .clk       (clk),
      .rst_n     (reset_n),
      .start     (cal_start),
      .pattern   (t),
      .r         (r),
      .cal       (cal),
      .restart   (restart),
      .advance   (advance),
      .stop      (stop),
      .running   (running),
      .done      (cal_done),
      .alpha1_est(alpha1_est),
      .alpha3_est(alpha3_est)
  );

  logic [20:0]        reciprocal;
  logic signed [19:0] cubic;
  logic               ready;

  viepipe_reciprocal constants (
      .clk       (clk),
      .rst_n     (reset_n),
      .alpha1    (alpha1),
      .alpha3    (alpha3),
      .reciprocal(reciprocal),
      .cubic     (cubic),
      .ready     (ready)
  );

  viepipe_correction correction (
      .clk       (clk),
      .rst_n     (reset_n),
      .d1        (d1),
      .r         (r),
      .reciprocal(reciprocal),
      .cubic     (cubic),
      .enable    (ready && !running),
      .dout      (dout),
      .dout_valid(dout_valid)
  );

endmodule
