// One sine into the model, from rest at a peak, for the sine records.
`timescale 1ns / 1fs

module tb_sine;

  localparam real REST = 200.0;     // ns at the peak before the sine leaves it
  localparam real TAIL = 30.0;      // ns after the last crossing
  localparam real UPDATE = 0.05;    // ns between input samples
  localparam real PI = 3.141592653589793;

  real inp, reference;
  logic test_en = 1'b0;
  logic out;

  ec_model model (.inp(inp), .reference(reference), .test_en(test_en), .out(out));

  always @(out) $display("edge %.6f %0d", $realtime, out ? 1 : -1);

  initial begin
    real amplitude, frequency, period, start;
    int direction, crossings;

    if (!$value$plusargs("amplitude=%f", amplitude) || !$value$plusargs("frequency=%f", frequency)
        || !$value$plusargs("direction=%d", direction) || !$value$plusargs("crossings=%d", crossings))
      $fatal(1, "tb_sine: +amplitude=V +frequency=MHz +direction=1|-1 +crossings=N needed");
    if (amplitude <= 0 || frequency <= 0 || crossings < 1 || (direction != 1 && direction != -1))
      $fatal(1, "tb_sine: no sine from %f V, %f MHz, direction %0d, %0d crossings", amplitude, frequency,
             direction, crossings);
    period = 1000.0 / frequency;
    reference = 0.55;
    inp = reference - direction * amplitude;
    #REST;
    start = $realtime;
    $display("burst 0 %.6f %.6f", amplitude * 1e3, reference);
    for (int crossing = 0; crossing < crossings; crossing++)
      $display("ideal %.6f %0d", start + (0.25 + 0.5 * crossing) * period, crossing % 2 ? -direction : direction);
    while ($realtime - start < (0.25 + 0.5 * (crossings - 1)) * period + TAIL) begin
      #UPDATE;
      inp = reference - direction * amplitude * $cos(2 * PI * ($realtime - start) / period);
    end
    $display("done");
    $finish;
  end

endmodule
