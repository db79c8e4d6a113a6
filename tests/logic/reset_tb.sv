// Reset test: every input defined, reset asserted and released, then every output bit checked for X or Z
`timescale 1ns / 1ps

module reset_tb;

  localparam int RESET_CYCLES = 4;
  localparam int RUN_CYCLES = 300;

  logic               clk = 1'b0;
  logic               rst_n = 1'b0;
  logic               cal_start = 1'b0;
  logic [17:0]        alpha1 = 18'd131072;
  logic signed [15:0] alpha3 = 16'sd0;
  logic [7:0]         d1 = 8'h0f;
  logic signed [13:0] r = 14'sd100;

  logic               cal;
  logic [2:0]         t;
  logic               cal_done;
  logic [17:0]        alpha1_est;
  logic signed [15:0] alpha3_est;
  logic [9:0]         dout;
  logic               dout_valid;

  viepipe_hdc dut (.*);

  always #250 clk = !clk;

  // outputs in one vector, and a bit that has ever been X or Z after release stays marked
  localparam int OUTPUT_BITS = 1 + 3 + 1 + 18 + 16 + 10 + 1;
  logic [OUTPUT_BITS-1:0] outputs;
  logic [OUTPUT_BITS-1:0] unknown = '0;
  assign outputs = {cal, t, cal_done, alpha1_est, alpha3_est, dout, dout_valid};

  function automatic string bit_name(input int index);
    if (index == 0) return "dout_valid";
    if (index < 11) return $sformatf("dout[%0d]", index - 1);
    if (index < 27) return $sformatf("alpha3_est[%0d]", index - 11);
    if (index < 45) return $sformatf("alpha1_est[%0d]", index - 27);
    if (index == 45) return "cal_done";
    if (index < 49) return $sformatf("t[%0d]", index - 46);
    return "cal";
  endfunction

  int count;

  initial begin
    repeat (RESET_CYCLES) @(posedge clk);
    #10 rst_n = 1'b1;

    repeat (RUN_CYCLES) begin
      @(negedge clk);
      for (int i = 0; i < OUTPUT_BITS; i++)
        if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown[i] = 1'b1;
      r = r + 14'sd37;
    end

    count = 0;
    for (int i = 0; i < OUTPUT_BITS; i++)
      if (unknown[i]) begin
        $display("unknown_bit %s", bit_name(i));
        count++;
      end
    $display("reset_test outputs %0d cycles %0d unknown %0d dout_valid %b", OUTPUT_BITS, RUN_CYCLES, count, dout_valid);
    $finish;
  end

endmodule
