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
  logic       cal_start;
  logic       test_en, done, pass, fail;
  logic [8:0] trim;
  logic       cal_done;

  ec_seq dut (
    .clk, .rst_n, .start, .osc, .win_len, .win_lo, .win_hi, .cal_start,
    .test_en, .done, .pass, .fail, .trim, .cal_done
  );

  always #12.5 clk = !clk;

  // An output counts once, however often it is seen unknown, and trim counts as one.
  logic [5:0] unknown = '0;

  task automatic sample();
    logic [4:0] outputs;
    outputs = {test_en, done, pass, fail, cal_done};
    for (int index = 0; index < 5; index++)
      if ($isunknown(outputs[index])) unknown[index + 1] = 1'b1;
    if ($isunknown(trim)) unknown[0] = 1'b1;
  endtask

  initial begin
    start     = 1'bx;
    cal_start = 1'bx;
    osc       = 1'bx;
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
    osc       = 1'b0;
    start     = 1'b0;
    cal_start = 1'b0;
    @(negedge clk);
    sample();
    rst_n = 1'b1;
    repeat (20) begin
      @(negedge clk);
      sample();
    end

    $display("unknown after reset: test_en %b, done %b, pass %b, fail %b, cal_done %b, trim %b",
             unknown[5], unknown[4], unknown[3], unknown[2], unknown[1], unknown[0]);
    $display("seq.unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
