// Delay of the model over the fine grid of overdrive, reference and direction, from the 100 mV pre-step.
`timescale 1ns / 1fs

module tb_grid;

  localparam int LEVELS = 33;      // 0.15 to 0.95 V in 25 mV steps
  localparam int OVERDRIVES = 13;  // 3 to 100 mV, log spaced, and 10 mV
  localparam real PRE_STEP = 0.1;  // V on the far side of the reference
  localparam real EDGE = 0.1;      // ns, input ramp
  localparam real HOLD = 5.0;      // ns at the pre-step before each crossing
  localparam real WAIT = 20.0;     // ns at most for the output to answer
  localparam real RAMP_STEP = 0.002;
  parameter real STEP_NS = 0.01;

  real overdrive[OVERDRIVES];
  real level[LEVELS];
  real inp[LEVELS];
  real reference[LEVELS];
  logic out[LEVELS];
  realtime edge_time[LEVELS];
  logic test_en = 1'b0;

  genvar place;
  generate
  for (place = 0; place < LEVELS; place++) begin : grid
    ec_model #(.STEP_NS(STEP_NS)) model (
        .inp(inp[place]), .reference(reference[place]), .offset(0.0), .trim(9'h100), .test_en(test_en),
        .out(out[place]));

    always @(out[place]) edge_time[place] = $realtime;
  end
  endgenerate

  function automatic bit answered(input int direction);
    for (int index = 0; index < LEVELS; index++)
      if (out[index] !== (direction > 0)) return 0;
    return 1;
  endfunction

  task automatic run_crossing(input real size, input int direction);
    realtime start, crossing;
    int ramp_steps;

    for (int index = 0; index < LEVELS; index++) inp[index] = level[index] - direction * PRE_STEP;
    #(HOLD);
    for (int index = 0; index < LEVELS; index++) edge_time[index] = -1.0;
    start = $realtime;
    crossing = start + EDGE * PRE_STEP / (PRE_STEP + size);
    ramp_steps = int'(EDGE / RAMP_STEP);
    for (int step = 1; step <= ramp_steps; step++) begin
      #(RAMP_STEP);
      for (int index = 0; index < LEVELS; index++)
        inp[index] = level[index] + direction * (-PRE_STEP + (PRE_STEP + size) * step / ramp_steps);
    end
    for (realtime waited = 0; waited < WAIT && !answered(direction); waited += 0.1) #0.1;
    #0.1;
    for (int index = 0; index < LEVELS; index++)
      if (edge_time[index] < start || out[index] !== (direction > 0))
        $display("missed %.4f %.4f %0d", level[index], size * 1e3, direction);
      else
        $display("delay %.4f %.4f %0d %.6f", level[index], size * 1e3, direction, edge_time[index] - crossing);
  endtask

  initial begin
    for (int index = 0; index < LEVELS; index++) begin
      level[index] = 0.15 + 0.025 * index;
      reference[index] = level[index];
      inp[index] = level[index] - PRE_STEP;
    end
    for (int index = 0; index < OVERDRIVES - 1; index++)
      overdrive[index] = 3e-3 * (100.0 / 3.0) ** (index / real'(OVERDRIVES - 2));
    overdrive[OVERDRIVES - 1] = 10e-3;

    for (int index = 0; index < OVERDRIVES; index++) begin
      run_crossing(overdrive[index], 1);
      run_crossing(overdrive[index], -1);
    end
    $display("done");
    $finish;
  end

endmodule
