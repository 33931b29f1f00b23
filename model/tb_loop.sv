// Test-mode oscillation of the model at 0.55 V, timed as the tloop bench times the circuit.
`timescale 1ns / 1fs

module tb_loop;

  real inp = 0.45;
  real reference = 0.55;
  logic test_en = 1'b0;
  logic out;
  int rises = 0;
  realtime third, thirteenth;

  ec_model model (.inp(inp), .reference(reference), .offset(0.0), .trim(9'h100), .test_en(test_en), .out(out));

  always @(posedge out)
    if (test_en) begin
      rises++;
      if (rises == 3) third = $realtime;
      if (rises == 13) thirteenth = $realtime;
    end

  initial begin
    #20 test_en = 1'b1;
    #400;
    if (rises < 13) $fatal(1, "tb_loop: %0d rising edges in test mode, 13 expected", rises);
    $display("half_period_ns %.6f", (thirteenth - third) / 20);
    $finish;
  end

endmodule
