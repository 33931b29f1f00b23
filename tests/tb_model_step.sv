// Steps of 3 mV from the 100 mV pre-step into the model, both ways, with the delay of each edge.
`timescale 1ns / 1fs

module tb_model_step;

  real inp = 0.45;
  real reference = 0.55;
  logic test_en = 1'b0;
  logic out;
  realtime start, edge_time;

  ec_model model (.inp(inp), .reference(reference), .offset(0.0), .trim(9'h100), .test_en(test_en), .out(out));

  always @(out) edge_time = $realtime;

  initial begin
    #10 start = $realtime;
    inp = 0.553;
    #10 if (out !== 1'b1) $display("missed rise");
    else $display("rise %.6f", edge_time - start);

    inp = 0.65;
    #10 start = $realtime;
    inp = 0.547;
    #10 if (out !== 1'b0) $display("missed fall");
    else $display("fall %.6f", edge_time - start);
    $finish;
  end

endmodule
