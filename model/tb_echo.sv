// A long echo record into the model: bursts at the carrier with varied amplitude and reference.
`timescale 1ns / 1fs

module tb_echo;

  parameter int BURSTS = 12;
  parameter int CYCLES = 3;
  localparam real PERIOD = 1000.0;   // ns, 1 MHz carrier
  localparam real GAP = 200.0;       // ns at rest between bursts
  localparam real UPDATE = 0.05;     // ns between input samples
  localparam real PI = 3.141592653589793;

  real inp, reference;
  logic test_en = 1'b0;
  logic out;

  ec_model model (.inp(inp), .reference(reference), .offset(0.0), .trim(9'h100), .test_en(test_en), .out(out));

  always @(out) $display("edge %.6f %0d", $realtime, out ? 1 : -1);

  initial begin
    real amplitude, start;
    int seed;

    seed = 7;
    reference = 0.55;
    inp = reference - 0.1;
    #GAP;
    for (int burst = 0; burst < BURSTS; burst++) begin
      // amplitude log-uniform over 3 to 100 mV, reference uniform over 0.15 to 0.95 V
      amplitude = 3e-3 * (100.0 / 3.0) ** ($urandom(seed) % 1000 / 999.0);
      seed = seed + 1;
      reference = 0.15 + 0.8 * ($urandom(seed) % 1000 / 999.0);
      seed = seed + 1;
      inp = reference - amplitude;
      #GAP;
      start = $realtime;
      $display("burst %0d %.6f %.6f", burst, amplitude * 1e3, reference);
      for (int cycle = 0; cycle < CYCLES; cycle++) begin
        $display("ideal %.6f 1", start + (cycle + 0.25) * PERIOD);
        $display("ideal %.6f -1", start + (cycle + 0.75) * PERIOD);
      end
      while ($realtime - start < CYCLES * PERIOD) begin
        #UPDATE;
        inp = reference - amplitude * $cos(2 * PI * ($realtime - start) / PERIOD);
      end
      inp = reference - amplitude;
    end
    #GAP;
    $display("done");
    $finish;
  end

endmodule
