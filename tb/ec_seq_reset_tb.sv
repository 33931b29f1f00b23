// Reset test of the sequencer: every output known after reset from unknown inputs.
`timescale 1ns / 1ps

module ec_seq_reset_tb;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       start;
  logic       osc;
  logic [1:0] win_len;
  logic [9:0] win_lo;
  logic [9:0] win_hi;
  logic       test_en, done, pass, fail;

  ec_seq dut (
    .clk, .rst_n, .start, .osc, .win_len, .win_lo, .win_hi,
    .test_en, .done, .pass, .fail
  );

  always #12.5 clk = !clk;

  // An output counts once, however often it is seen unknown.
  logic [3:0] unknown = '0;

  task automatic sample();
    logic [3:0] outputs;
    outputs = {test_en, done, pass, fail};
    for (int index = 0; index < 4; index++)
      if ($isunknown(outputs[index])) unknown[index] = 1'b1;
  endtask

  initial begin
    start   = 1'bx;
    osc     = 1'bx;
    win_len = 'x;
    win_lo  = 'x;
    win_hi  = 'x;

    // Reset held with every input unknown
    #3 rst_n = 1'b0;
    #1 sample();
    repeat (4) begin
      @(negedge clk);
      sample();
    end

    // Released with the loop idle and start low; the window pins stay unknown
    osc   = 1'b0;
    start = 1'b0;
    @(negedge clk);
    sample();
    rst_n = 1'b1;
    repeat (20) begin
      @(negedge clk);
      sample();
    end

    $display("unknown after reset: test_en %b, done %b, pass %b, fail %b", unknown[3], unknown[2], unknown[1], unknown[0]);
    $display("seq.unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
