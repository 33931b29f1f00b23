// Self-checking testbench of the sequencer's trim calibration around the real-number model.
`timescale 1ns / 1ps

module ec_seq_cal_tb #(
  parameter real NOISE_RMS = 0.0,  // V at the model's input
  parameter int  NOISE_SEED = 7,
  parameter real STEP_NS = 0.5     // the search decides at rest, and 0.2 ns gave the same decisions
);

  localparam realtime CLOCK_PERIOD = 25.0;  // 40 MHz
  localparam int CAL_LIMIT = 200;           // clk cycles from cal_start to cal_done
  localparam int SETTLE = 8;                // clk cycles a trial code is held before its sample
  localparam int VOTES = 31;
  localparam int VOTED_BITS = 3;
  localparam real REFERENCE = 0.55;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       start = 1'b0;
  logic       cal_start = 1'b0;
  logic       osc;
  logic       test_en, done, pass, fail;
  logic [8:0] trim;
  logic       cal_done;
  real        offset = 0.0;
  real        inp = REFERENCE;
  real        reference = REFERENCE;

  ec_seq dut (
    .clk, .rst_n, .start, .osc,
    .win_len(2'd0), .win_lo(10'd1), .win_hi(10'd1022),
    .cal_start,
    .test_en, .done, .pass, .fail, .trim, .cal_done
  );

  ec_model #(.STEP_NS(STEP_NS), .NOISE_RMS(NOISE_RMS), .NOISE_SEED(NOISE_SEED)) comparator (
    .inp, .reference, .offset, .trim, .test_en, .out(osc)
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

  // IDEAL CODE
  // The model's trip at inp = ref, less the DAC's shift, is its fitted offset, the bench's
  // offset and the comparator's threshold referred back through the static chain. A trial code
  // below the balance code leaves out high and keeps its bit.
  function automatic real untrimmed_trip();
    real current, limit;
    current = comparator.compare_threshold;
    for (int stage = 5; stage >= 0; stage--) begin
      limit = current >= 0 ? comparator.stage_limit_rise[stage] : comparator.stage_limit_fall[stage];
      current = limit * $atanh(current / (comparator.stage_gain[stage] * limit));
    end
    limit = current >= 0 ? comparator.limit_rise_now : comparator.limit_fall_now;
    return comparator.offset_now + offset + limit / comparator.gm_now * $atanh(current / limit);
  endfunction

  function automatic real balance_code();
    return 255.5 - untrimmed_trip() / comparator.trim_step;
  endfunction

  // The largest code whose trip lies below the input, or 0.
  function automatic int ideal_code(input real balance);
    int code;
    code = int'($ceil(balance)) - 1;
    if (code < 0) return 0;
    if (code > 511) return 511;
    return code;
  endfunction

  // Codes within this many steps of the balance may be decided either way. With noise, one
  // sample errs with a chance of 27% at 0.6 sigma from the balance, and a majority of 31 with
  // about 0.4%.
  real one_sample_band, voted_band;

  initial begin
    one_sample_band = 0.01;
    voted_band = 0.01;
  end

  // CALIBRATION RUN
  // The code is recorded on every clock from the one that drops cal_done to the one that
  // raises it. Equal codes on successive clocks are one trial, since each trial sets a bit
  // that the one before had clear.
  int trial_codes[$];
  int trial_clocks[$];
  int run_clocks;
  int last_code;

  task automatic calibrate(input string name);
    bit test_en_seen, started;
    trial_codes.delete();
    trial_clocks.delete();
    test_en_seen = 1'b0;
    started = 1'b0;
    @(negedge clk);
    cal_start = 1'b1;
    run_clocks = 0;
    while (run_clocks < CAL_LIMIT + 20) begin
      @(negedge clk);
      run_clocks++;
      if (run_clocks == 3) cal_start = 1'b0;
      if (test_en !== 1'b0) test_en_seen = 1'b1;
      // The search takes cal_start on the third clock, behind its synchroniser and edge detector.
      if (run_clocks == 3) begin
        started = 1'b1;
        check(cal_done === 1'b0 && trim === 9'h100, {name, ": cal_done low and mid-code on the third clock"});
      end
      if (started && cal_done !== 1'b0) break;
      if (!started) continue;
      if ($isunknown(trim)) check(1'b0, {name, ": code unknown during the search"});
      if (trial_codes.size() != 0 && trial_codes[trial_codes.size() - 1] == int'(trim))
        trial_clocks[trial_clocks.size() - 1]++;
      else begin
        trial_codes.push_back(int'(trim));
        trial_clocks.push_back(1);
      end
    end
    cal_start = 1'b0;
    last_code = trim;
    check(started && cal_done === 1'b1, {name, ": cal_done falls and rises again"});
    check(run_clocks <= CAL_LIMIT, $sformatf("%s: %0d clocks from cal_start to cal_done", name, run_clocks));
    check(!test_en_seen, {name, ": test_en low during the search"});
  endtask

  // Checks every trial of the last run: its form, its length and its decision.
  task automatic judge(input string name);
    real balance;
    int decided, expected, trial, kept, clocks;
    real band;
    balance = balance_code();
    expected = ideal_code(balance);
    check(trial_codes.size() == 9, $sformatf("%s: %0d trial codes, 9 expected", name, trial_codes.size()));
    if (trial_codes.size() != 9) return;

    decided = 0;
    for (int bit_index = 8; bit_index >= 0; bit_index--) begin
      trial = trial_codes[8 - bit_index];
      clocks = trial_clocks[8 - bit_index];
      check(trial == (decided | (1 << bit_index)),
            $sformatf("%s: trial of bit %0d is %0d, %0d expected", name, bit_index, trial, decided | (1 << bit_index)));
      check(clocks == (bit_index < VOTED_BITS ? SETTLE + VOTES - 1 : SETTLE),
            $sformatf("%s: bit %0d held for %0d clocks", name, bit_index, clocks));

      kept = bit_index > 0 ? (trial_codes[9 - bit_index] >> bit_index) & 1 : last_code & 1;
      band = bit_index < VOTED_BITS ? voted_band : one_sample_band;
      if (trial < balance - band || trial > balance + band)
        check(kept == (trial < balance),
              $sformatf("%s: bit %0d of trial %0d kept %0d against balance %.3f", name, bit_index, trial, kept, balance));
      decided = trial & ~(kept ? 0 : 1 << bit_index);
    end

    check(last_code == decided, $sformatf("%s: code %0d after the trial decisions %0d", name, last_code, decided));
    if (NOISE_RMS == 0.0)
      check(last_code == expected || (last_code == expected + 1 && balance > 0 && $ceil(balance) - balance < voted_band)
            || (last_code == expected - 1 && balance - $floor(balance) < voted_band),
            $sformatf("%s: code %0d, %0d ideal at balance %.3f", name, last_code, expected, balance));
    else
      check(last_code >= expected - one_sample_band - 1 && last_code <= expected + one_sample_band + 1,
            $sformatf("%s: code %0d, %0d ideal at balance %.3f", name, last_code, expected, balance));
  endtask

  task automatic calibrate_at(input real bench_offset);
    string name;
    offset = bench_offset;
    name = $sformatf("offset %.2f mV", bench_offset * 1e3);
    calibrate(name);
    judge(name);
    $display("%s: code %0d, balance %.2f, %0d clocks", name, last_code, balance_code(), run_clocks);
  endtask

  // CASES
  real sweep[$];

  initial begin
    int code;

    #1 rst_n = 1'b0;
    repeat (3) @(negedge clk);
    check(trim === 9'h100 && cal_done === 1'b0, "mid-code and cal_done low in reset");
    rst_n = 1'b1;
    repeat (4) @(negedge clk);
    one_sample_band = NOISE_RMS > 0.0 ? 4.0 * NOISE_RMS / comparator.trim_step : 0.01;
    voted_band = NOISE_RMS > 0.0 ? 0.6 * NOISE_RMS / comparator.trim_step : 0.01;

    // Whole range and past both ends
    // Past the ends the code saturates at 0 or 511 and cal_done still rises.
    if (NOISE_RMS == 0.0)
      sweep = '{-0.045, -0.0372, -0.0358, -0.0351, -0.0257, -0.0163, -0.0089, -0.005, -0.0021,
                0.0, 0.0017, 0.005, 0.0093, 0.0171, 0.0243, 0.0312, 0.0356, 0.0361, 0.045};
    else begin
      sweep = '{-0.045, 0.045};
      for (int index = 0; index < 30; index++) sweep.push_back(-0.0331 + 0.00227 * index);
    end
    foreach (sweep[index]) begin
      calibrate_at(sweep[index]);
      if (sweep[index] == -0.045) check(last_code == 511, "saturated at 511 at -45 mV");
      if (sweep[index] == 0.045) check(last_code == 0, "saturated at 0 at +45 mV");
    end

    // The noisy model runs the sweep alone, to keep the bench short.
    if (NOISE_RMS == 0.0) begin
      // Opposite offsets give nearly complementary codes
      calibrate_at(0.005);
      code = last_code;
      calibrate_at(-0.005);
      check(code + last_code >= 509 && code + last_code <= 513,
            $sformatf("codes %0d and %0d at +-5 mV add to 511 within 2", code, last_code));

      // Code held through test mode
      calibrate_at(0.0093);
      code = last_code;
      @(negedge clk);
      start = 1'b1;
      @(negedge clk);
      start = 1'b0;
      repeat (120) begin
        @(negedge clk);
        check(trim === 9'(code) && cal_done === 1'b1, "code and cal_done held in test mode");
        if (done === 1'b1) break;
      end
      check(done === 1'b1 && pass === 1'b1, "test-mode run passes with the trimmed model");
      repeat (40) @(negedge clk);
      check(trim === 9'(code) && cal_done === 1'b1, "code held after test mode");

      // A test start during the search is ignored
      offset = -0.0163;
      fork
        calibrate("start during the search");
        begin
          repeat (30) @(negedge clk);
          start = 1'b1;
          @(negedge clk);
          start = 1'b0;
        end
      join
      judge("start during the search");
      check(done === 1'b1 && pass === 1'b1 && test_en === 1'b0, "start during the search: test result kept");

      // cal_start held high runs one search
      offset = 0.0243;
      @(negedge clk);
      cal_start = 1'b1;
      repeat (CAL_LIMIT + 20) @(negedge clk);
      code = trim;
      check(cal_done === 1'b1 && code == ideal_code(balance_code()),
            $sformatf("cal_start held high: code %0d, %0d ideal", code, ideal_code(balance_code())));
      offset = -0.0243;
      repeat (CAL_LIMIT) @(negedge clk);
      check(cal_done === 1'b1 && trim === 9'(code), "cal_start held high: one search only");
      cal_start = 1'b0;

      // Reset clears the code, also in the middle of a search
      calibrate_at(0.0312);
      check(last_code != 256, "code away from mid-code before reset");
      #3 rst_n = 1'b0;
      #1 check(trim === 9'h100 && cal_done === 1'b0, "reset clears the code at once");
      #5 rst_n = 1'b1;
      repeat (10) @(negedge clk);
      check(trim === 9'h100 && cal_done === 1'b0, "mid-code after reset");
      @(negedge clk);
      cal_start = 1'b1;
      repeat (60) @(negedge clk);
      cal_start = 1'b0;
      check(cal_done === 1'b0 && trim !== 9'h100, "search under way");
      #3 rst_n = 1'b0;
      #1 check(trim === 9'h100 && cal_done === 1'b0, "reset during the search clears the code");
      #5 rst_n = 1'b1;
      repeat (CAL_LIMIT) @(negedge clk);
      check(trim === 9'h100 && cal_done === 1'b0, "no search after a reset during one");
    end

    $display("seq checks = %0d", checks);
    $display("seq.failures = %0d", failures);
    $finish;
  end

  initial begin
    #2ms;
    $fatal(1, "calibration bench did not finish");
  end

endmodule
