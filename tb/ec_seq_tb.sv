// Self-checking testbench of the test-mode sequencer ec_seq.
`timescale 1ns / 1ps

module ec_seq_tb_oscillator (
  input  logic enable,
  output logic osc
);

  localparam int OFF = 0, RUN = 1, STUCK_LOW = 2, STUCK_HIGH = 3;

  int      mode = OFF;
  realtime half_period = 13.0;
  realtime first_edge = 0.3;  // after enable rises, keeps osc edges off the clk edges

  initial osc = 1'b0;

  // RUN follows enable as the comparator's test loop does, and stops at the end of a
  // whole period once enable falls.
  always begin
    case (mode)
      RUN: begin
        osc = 1'b0;
        if (!enable) @(enable or mode);
        else begin
          #(first_edge);
          while (mode == RUN && enable) begin
            osc = 1'b1;
            #(half_period);
            osc = 1'b0;
            #(half_period);
          end
        end
      end
      STUCK_HIGH: begin
        osc = 1'b1;
        @(mode);
      end
      default: begin
        osc = 1'b0;
        @(mode);
      end
    endcase
  end

  task automatic run(input realtime half, input realtime first);
    half_period = half;
    first_edge  = first;
    mode        = RUN;
  endtask

  task automatic stick(input logic level);
    mode = level ? STUCK_HIGH : STUCK_LOW;
  endtask

  task automatic stop();
    mode = OFF;
  endtask

endmodule


module ec_seq_tb #(
  parameter bit MODEL_CASES = 1'b0  // the model costs a step every 10 ps, so its cases build apart
);

  localparam realtime CLOCK_PERIOD = 25.0;  // 40 MHz
  localparam int RUN_LIMIT = 260;           // clk cycles, above settle, the longest window and the timeout
  localparam int LEN16 = 0, LEN32 = 1, LEN64 = 2, LEN128 = 3;

  logic       clk = 1'b0;
  logic       rst_n;          // x at first, so its fall resets the osc domain too
  logic       start = 1'b0;
  logic [1:0] win_len = '0;
  logic [9:0] win_lo = '0;
  logic [9:0] win_hi = '0;
  logic       osc;
  logic       test_en, done, pass, fail;
  logic       cal_start = 1'b0;
  logic [8:0] trim;
  logic       cal_done;

  // OSC SOURCE
  // Cases with the real-number model select its out with from_model. The model's inp rests
  // below ref, so that its out stays low until test_en closes its test loop.
  logic bench_osc;
  logic model_out;
  logic from_model = 1'b0;
  real  model_inp = 0.45;
  real  model_reference = 0.55;

  assign osc = from_model ? model_out : bench_osc;

  ec_seq_tb_oscillator source (.enable(test_en), .osc(bench_osc));

  if (MODEL_CASES) begin : model
    ec_model comparator (
      .inp(model_inp), .reference(model_reference), .offset(0.0), .trim(trim), .test_en(test_en), .out(model_out)
    );
  end else begin : no_model
    assign model_out = 1'b0;
  end

  ec_seq dut (
    .clk, .rst_n, .start, .osc, .win_len, .win_lo, .win_hi, .cal_start,
    .test_en, .done, .pass, .fail, .trim, .cal_done
  );

  always #(CLOCK_PERIOD / 2) clk = !clk;

  // CHECKS
  int checks = 0;
  int failures = 0;

  task automatic check(input bit good, input string name);
    checks++;
    if (!good) begin
      failures++;
      $display("seq check failed: %s (at %0t)", name, $realtime);
    end
  endtask

  // BENCH COUNTS
  // The two synchroniser flops delay both ends of the window by two osc edges, so the
  // counter must take exactly the osc edges seen while the clk-side enable is high, and
  // those are the edges at which its osc-side enable was high. Both are read before the
  // edge's own updates, as the DUT's flops read them.
  int window_edges;     // osc edges seen with the clk-side enable high, the expected count
  int enabled_edges;    // osc edges seen with the osc-side enable high
  int late_edges;       // enabled edges after the clk-side enable fell
  int test_en_rises;

  always @(posedge osc) begin
    if (dut.enable_sync[1] === 1'b1) enabled_edges++;
    if (dut.count_en === 1'b1) window_edges++;
    if (dut.enable_sync[1] === 1'b1 && dut.count_en === 1'b0) late_edges++;
  end

  always @(posedge test_en) test_en_rises++;

  // RUNS
  int last_count;       // window_edges of the last run
  int last_cycles;      // clk cycles from start to done of the last run

  function automatic bit should_pass(input int count, input int lo, input int hi);
    return count != 0 && count < 1023 && count >= lo && count <= hi;
  endfunction

  task automatic clear_counts();
    enabled_edges = 0;
    window_edges  = 0;
    late_edges    = 0;
    test_en_rises = 0;
  endtask

  task automatic await_done(input string name);
    bit dropped = 1'b0;
    last_cycles = 0;
    while (!done && last_cycles < RUN_LIMIT) begin
      @(negedge clk);
      last_cycles++;
      if (!done && test_en !== 1'b1) dropped = 1'b1;
    end
    check(done === 1'b1, {name, ": done raised"});
    check(!dropped, {name, ": test_en high until done"});
    check(test_en === 1'b0, {name, ": test_en low with done"});
    check(test_en_rises == 1, {name, ": one test_en pulse"});
  endtask

  // Starts on a falling clk edge, so start is stable at the rising one.
  task automatic begin_run(input int length, input int lo, input int hi);
    win_len = length[1:0];
    win_lo  = lo[9:0];
    win_hi  = hi[9:0];
    @(negedge clk);
    clear_counts();
    start = 1'b1;
    @(posedge clk);
    #1;
  endtask

  task automatic judge(input string name, input int lo, input int hi);
    last_count = window_edges;
    check(pass === should_pass(last_count, lo, hi) && fail === !should_pass(last_count, lo, hi),
          $sformatf("%s: count %0d in [%0d, %0d] gives pass %b fail %b", name, last_count, lo, hi, pass, fail));
    repeat (3) @(negedge clk);
    check(done === 1'b1 && test_en === 1'b0 && pass === should_pass(last_count, lo, hi),
          {name, ": result held"});
  endtask

  task automatic run_window(input string name, input int length, input int lo, input int hi);
    begin_run(length, lo, hi);
    check(test_en === 1'b1 && done === 1'b0 && pass === 1'b0 && fail === 1'b0, {name, ": test_en on the start edge"});
    @(negedge clk);
    start = 1'b0;
    await_done(name);
    judge(name, lo, hi);
  endtask

  // Finds the count with a wide window, then puts the window's edges one edge either
  // side of it. The osc phase repeats from test_en, so every run gets the same count.
  task automatic exact_windows(input string name, input int length);
    int count;
    run_window({name, " wide"}, length, 1, 1022);
    count = last_count;
    $display("%s: %0d edges", name, count);
    check(count > 1 && count < 1022, $sformatf("%s: count %0d inside the pins' range", name, count));
    check(enabled_edges == count, $sformatf("%s: %0d edges with the osc-side enable high, %0d in the clk window", name, enabled_edges, count));
    run_window({name, " exact"}, length, count, count);
    check(last_count == count, {name, ": same count in the exact window"});
    run_window({name, " one above win_hi"}, length, 1, count - 1);
    check(last_count == count, {name, ": same count above win_hi"});
    run_window({name, " one below win_lo"}, length, count + 1, 1022);
    check(last_count == count, {name, ": same count below win_lo"});
  endtask

  // CASES
  initial begin
    int count;
    int cycles;

    #1 rst_n = 1'b0;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (2) @(negedge clk);

    if (!MODEL_CASES) begin
    // Every window length at 26 ns
    source.run(13.0, 0.3);
    exact_windows("13 ns, 16 clocks", LEN16);
    exact_windows("13 ns, 32 clocks", LEN32);
    exact_windows("13 ns, 64 clocks", LEN64);
    exact_windows("13 ns, 128 clocks", LEN128);

    source.run(31.0, 0.3);
    exact_windows("31 ns, 16 clocks", LEN16);
    exact_windows("31 ns, 64 clocks", LEN64);

    // Slow loop
    // A 100 ns period whose edge falls 0.5 ns before the clk-side enable drops, so the
    // counter takes its last two edges 100 and 200 ns after the window has closed.
    source.run(50.0, 99.5);
    exact_windows("100 ns slow loop", LEN16);
    check(late_edges == 2, $sformatf("100 ns slow loop: %0d edges after the window closed, 2 expected", late_edges));

    // Dead and runaway loops
    source.stick(1'b0);
    run_window("osc stuck low, win_lo 0", LEN16, 0, 1022);
    check(fail === 1'b1, "osc stuck low, win_lo 0: fails");
    run_window("osc stuck low, window 0 to 0", LEN16, 0, 0);
    check(fail === 1'b1, "osc stuck low, window 0 to 0: fails");
    source.stick(1'b1);
    run_window("osc stuck high", LEN16, 0, 1023);
    check(fail === 1'b1, "osc stuck high: fails");
    source.run(1.0, 0.3);
    run_window("500 MHz, 16 clocks", LEN16, 1, 1023);
    check(pass === 1'b1, "500 MHz, 16 clocks: passes");
    run_window("500 MHz saturated, win_hi 1023", LEN128, 1, 1023);
    check(last_count >= 1023 && fail === 1'b1, $sformatf("500 MHz saturated: %0d edges, fails", last_count));

    // Reset while counting
    source.run(13.0, 0.3);
    begin_run(LEN16, 1, 1022);
    @(negedge clk);
    start = 1'b0;
    repeat (14) @(negedge clk);
    check(dut.count_en === 1'b1, "reset while counting: counter enabled");
    #3 rst_n = 1'b0;
    #1 check(test_en === 1'b0 && done === 1'b0 && pass === 1'b0 && fail === 1'b0, "reset while counting: outputs cleared at once");
    #5 rst_n = 1'b1;
    repeat (20) @(negedge clk);
    check(test_en === 1'b0 && done === 1'b0 && pass === 1'b0 && fail === 1'b0, "reset while counting: idle after reset");
    check(dut.count === 10'd0, "reset while counting: counter cleared");
    exact_windows("start after reset", LEN16);

    // Start held high
    // Only the rising edge starts a run, so the result stays put while start stays high.
    begin_run(LEN16, 1, 1022);
    await_done("start held high");
    count = last_count;
    judge("start held high", 1, 1022);
    repeat (300) @(negedge clk);
    check(test_en_rises == 1 && done === 1'b1 && pass === should_pass(count, 1, 1022),
          "start held high: one run only");
    check(window_edges == count && enabled_edges == count, "start held high: no edges counted after done");
    start = 1'b0;

    // Start again during a test
    run_window("plain run", LEN16, 1, 1022);
    cycles = last_cycles;
    begin_run(LEN16, 1, 1022);
    @(negedge clk);
    start = 1'b0;
    repeat (12) @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    await_done("start again during a test");
    check(last_cycles + 13 == cycles,
          $sformatf("start again during a test: done after %0d cycles, %0d in a plain run", last_cycles + 13, cycles));
    judge("start again during a test", 1, 1022);
    repeat (20) @(negedge clk);
    check(test_en_rises == 1 && test_en === 1'b0 && done === 1'b1, "start again during a test: no second run");

    // A new start clears the held result
    source.stick(1'b0);
    run_window("fail after pass", LEN16, 1, 1022);
    check(fail === 1'b1 && pass === 1'b0, "fail after pass: fails");
    source.run(13.0, 0.3);
    run_window("pass after fail", LEN16, 1, 1022);
    check(pass === 1'b1 && fail === 1'b0, "pass after fail: passes");

    // MODEL CASES
    // The comparator's real-number model at the typical corner closes its own test loop.
    end else begin
      from_model = 1'b1;
      exact_windows("model at tt, 16 clocks", LEN16);
      exact_windows("model at tt, 32 clocks", LEN32);
      check(last_count > 30 && last_count < 150, $sformatf("model at tt: %0d edges in 32 clocks", last_count));
    end

    check(trim === 9'h100 && cal_done === 1'b0, $sformatf("code %0d and cal_done %b after the test runs", trim, cal_done));

    $display("seq checks = %0d", checks);
    $display("seq.failures = %0d", failures);
    $finish;
  end

  // A run that hangs stops the bench with no figure.
  initial begin
    #1ms;
    $fatal(1, "seq bench did not finish");
  end

endmodule
