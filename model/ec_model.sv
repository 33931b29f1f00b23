// Real-number model of the echo-timing comparator, with its parameters from the block benches.
`timescale 1ns / 1fs

module ec_model #(
    parameter PARAMETERS = "ec_model.params",  // overridden by +ec_model_params=FILE
    parameter real STEP_NS = 0.01,
    parameter real TRIM_STEP = 0.14e-3,  // V of trip per code, unless the file gives trim_step
    parameter real NOISE_RMS = 0.0,      // V, input-referred
    parameter real NOISE_NS = 5.0,       // a new noise draw this often
    parameter int NOISE_SEED = 1
) (
    input real inp,
    input real reference,
    input real offset,        // V, added to the fitted offset, as a mismatch sample would
    input logic [8:0] trim,
    input logic test_en,
    output logic out
);

  localparam int MAX_ENTRIES = 256;
  localparam int MAX_POINTS = 32;
  localparam int STAGES = 6;
  localparam int HISTORY = 512;  // steps of dead time that a delay line can hold

  // PARAMETER FILE
  string names[MAX_ENTRIES];
  real values[MAX_ENTRIES];
  int entries = 0;
  string path;

  function automatic real lookup(input string name);
    for (int index = 0; index < entries; index++)
      if (names[index] == name) return values[index];
    $fatal(1, "ec_model: %s has no parameter %s", path, name);
    return 0.0;
  endfunction

  function automatic real lookup_or(input string name, input real default_value);
    for (int index = 0; index < entries; index++)
      if (names[index] == name) return values[index];
    return default_value;
  endfunction

  function automatic bit is_name(input string word);
    byte first;
    if (word.len() == 0) return 0;
    first = word[0];
    return (first >= "a" && first <= "z") || (first >= "A" && first <= "Z");
  endfunction

  task automatic read_parameters();
    int file, count, line_number;
    string line, name, rest;
    real value;

    path = PARAMETERS;
    void'($value$plusargs("ec_model_params=%s", path));
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "ec_model: cannot open parameter file %s", path);

    line_number = 0;
    while ($fgets(line, file) > 0) begin
      line_number++;
      name = "";
      rest = "";
      count = $sscanf(line, "%s %f %s", name, value, rest);
      if (count <= 0 || name.len() == 0) continue;  // blank line
      if (name[0] == "#") continue;
      if (count != 2 || !is_name(name))
        $fatal(1, "ec_model: %s:%0d: expected 'name value', read '%s'", path, line_number, line);
      if (entries == MAX_ENTRIES) $fatal(1, "ec_model: %s holds more than %0d parameters", path, MAX_ENTRIES);
      names[entries] = name;
      values[entries] = value;
      entries++;
    end
    $fclose(file);
  endtask

  // PARAMETERS
  localparam int OFFSET = 0, GM = 1, LIMIT_RISE = 2, LIMIT_FALL = 3, TAU = 4, LAG = 5;
  int input_points;
  real input_reference[MAX_POINTS];  // V
  real input_table[6][MAX_POINTS];   // offset (V), gm (A/V), limits above and below the reference (A), tau and lag (ns)
  real receiver_tau;                  // ns
  real stage_gain[STAGES];
  real stage_limit_rise[STAGES];      // A of input current where the stage limits
  real stage_limit_fall[STAGES];
  real stage_tau[STAGES];             // ns
  real stage_lag[STAGES];             // ns of dead time ahead of the pole
  real receiver_decay, receiver_weight, loop_decay;
  real stage_decay[STAGES], stage_weight[STAGES];
  real compare_threshold;             // A
  real compare_delay_rise, compare_delay_fall;  // ns
  real buffer_delay_rise, buffer_delay_fall;    // ns
  real supply;                        // V
  real loop_divider;                  // share of outb - ref that reaches inp
  real loop_delay, loop_tau;          // ns
  real trim_step;                     // V of trip per code

  function automatic string indexed(input string name, input int index);
    return $sformatf("%s_%0d", name, index);
  endfunction

  task automatic take_parameters();
    input_points = int'(lookup("input_points"));
    if (input_points < 2 || input_points > MAX_POINTS)
      $fatal(1, "ec_model: %s: input_points must lie in 2 to %0d", path, MAX_POINTS);
    for (int point = 0; point < input_points; point++) begin
      input_reference[point] = lookup(indexed("input_reference", point + 1));
      input_table[OFFSET][point] = lookup(indexed("input_offset", point + 1));
      input_table[GM][point] = lookup(indexed("input_gm", point + 1));
      input_table[LIMIT_RISE][point] = lookup(indexed("input_limit_rise", point + 1));
      input_table[LIMIT_FALL][point] = lookup(indexed("input_limit_fall", point + 1));
      input_table[TAU][point] = lookup(indexed("input_tau", point + 1)) * 1e9;
      input_table[LAG][point] = lookup(indexed("input_lag", point + 1)) * 1e9;
      if (point > 0 && input_reference[point] <= input_reference[point - 1])
        $fatal(1, "ec_model: %s: input_reference must rise", path);
    end
    receiver_tau = lookup("receiver_tau") * 1e9;
    for (int stage = 0; stage < STAGES; stage++) begin
      stage_gain[stage] = lookup(indexed("stage_gain", stage + 1));
      stage_limit_rise[stage] = lookup(indexed("stage_limit_rise", stage + 1));
      stage_limit_fall[stage] = lookup(indexed("stage_limit_fall", stage + 1));
      stage_tau[stage] = lookup(indexed("stage_tau", stage + 1)) * 1e9;
      stage_lag[stage] = lookup(indexed("stage_lag", stage + 1)) * 1e9;
    end
    compare_threshold = lookup("compare_threshold");
    compare_delay_rise = lookup("compare_delay_rise") * 1e9;
    compare_delay_fall = lookup("compare_delay_fall") * 1e9;
    buffer_delay_rise = lookup("buffer_delay_rise") * 1e9;
    buffer_delay_fall = lookup("buffer_delay_fall") * 1e9;
    supply = lookup("supply");
    loop_divider = lookup("loop_divider");
    loop_delay = lookup("loop_delay") * 1e9;
    loop_tau = lookup("loop_tau") * 1e9;
    trim_step = lookup_or("trim_step", TRIM_STEP);
    for (int point = 0; point < input_points; point++) check_lag(input_table[LAG][point]);
    for (int stage = 0; stage < STAGES; stage++) check_lag(stage_lag[stage]);

    receiver_decay = decay_of(receiver_tau);
    receiver_weight = weight_of(receiver_tau);
    loop_decay = decay_of(loop_tau);
    for (int stage = 0; stage < STAGES; stage++) begin
      stage_decay[stage] = decay_of(stage_tau[stage]);
      stage_weight[stage] = weight_of(stage_tau[stage]);
    end
  endtask

  task automatic check_lag(input real lag);
    if (lag < 0 || lag / STEP_NS > HISTORY - 2)
      $fatal(1, "ec_model: %s: a dead time of %g ns does not fit the delay line", path, lag);
  endtask

  // EQUATIONS
  // A figure of the input stage at a reference level, linear between the measured levels and
  // held beyond them.
  function automatic real at_reference(input int figure, input real level);
    real share;
    if (level <= input_reference[0]) return input_table[figure][0];
    for (int point = 1; point < input_points; point++)
      if (level <= input_reference[point]) begin
        share = (level - input_reference[point - 1]) / (input_reference[point] - input_reference[point - 1]);
        return input_table[figure][point - 1] + share * (input_table[figure][point] - input_table[figure][point - 1]);
      end
    return input_table[figure][input_points - 1];
  endfunction

  // The input stage's figures at the present reference, looked up again when it moves.
  real level_now = -1.0;
  real offset_now, gm_now, limit_rise_now, limit_fall_now, lag_now, decay_now, weight_now;

  task automatic follow_reference();
    if (reference == level_now) return;
    level_now = reference;
    offset_now = at_reference(OFFSET, reference);
    gm_now = at_reference(GM, reference);
    limit_rise_now = at_reference(LIMIT_RISE, reference);
    limit_fall_now = at_reference(LIMIT_FALL, reference);
    lag_now = at_reference(LAG, reference);
    decay_now = decay_of(at_reference(TAU, reference));
    weight_now = weight_of(at_reference(TAU, reference));
  endtask

  // TRIM AND NOISE
  // The DAC moves the trip by trim_step a code about the middle of its range, so codes c and
  // 511 - c move it by opposite amounts. An unknown code keeps the last known one, mid-code
  // before the first, because a sequencer's code is unknown until its reset. The benches
  // check the code itself for unknown bits.
  logic [8:0] trim_known = 9'h100;

  always @(trim) if (!$isunknown(trim)) trim_known = trim;

  function automatic real trim_shift();
    return trim_step * (real'(trim_known) - 255.5);
  endfunction

  real noise = 0.0;           // V, held between draws
  int noise_seed = NOISE_SEED;

  if (NOISE_RMS > 0.0) begin : noise_source
    always #(NOISE_NS) noise = NOISE_RMS * $dist_normal(noise_seed, 0, 1000000) / 1.0e6;
  end

  // Weak-inversion pairs: a tanh of the input difference, with the slope gm at the trip point.
  function automatic real input_current(input real signal);
    real difference, limit;
    difference = signal + noise - level_now - offset_now - offset - trim_shift();
    limit = difference >= 0 ? limit_rise_now : limit_fall_now;
    return limit * $tanh(gm_now * difference / limit);
  endfunction

  // Each stage limits softly, as its pair runs out of tail current.
  function automatic real clip(input real current, input real rise, input real fall);
    real limit;
    limit = current >= 0 ? rise : fall;
    return limit * $tanh(current / limit);
  endfunction

  function automatic real stage_drive(input int stage, input real current);
    return stage_gain[stage] * clip(current, stage_limit_rise[stage], stage_limit_fall[stage]);
  endfunction

  // One pole, exact for an input that moves linearly over the step: decay is exp(-step/tau)
  // and weight is (tau/step)(1 - decay).
  function automatic real pole(input real state, input real earlier, input real later,
                               input real decay, input real weight);
    return later + (state - earlier) * decay - (later - earlier) * weight;
  endfunction

  function automatic real decay_of(input real tau);
    return $exp(-STEP_NS / tau);
  endfunction

  function automatic real weight_of(input real tau);
    return tau / STEP_NS * (1.0 - decay_of(tau));
  endfunction

  // STATE
  real sensed_input;    // V at the input stage: inp, or the loop node in test mode
  real loop_node;       // V
  real input_drive;     // A, the input stage's static current
  real input_state;     // A, after the input stage's own pole
  real receiver_state;  // A, after the first stage's receiver node
  real stage_state[STAGES];
  real stage_input[STAGES];     // A, each stage's drive after its dead time
  real history[STAGES + 1][HISTORY];  // drives ahead of their dead time, the input stage's first
  int newest = 0;
  logic decision;
  int decisions = 0;    // count of decisions, which wakes the output
  real decided_delay;   // ns from now to the output edge of the last decision
  logic outb_level;

  // DELAY LINES
  function automatic real delayed(input int line, input real lag);
    real back, share;
    int whole;
    back = lag / STEP_NS;
    whole = int'($floor(back));
    share = back - whole;
    return (1 - share) * history[line][(newest - whole + HISTORY) % HISTORY]
           + share * history[line][(newest - whole - 1 + HISTORY) % HISTORY];
  endfunction

  task automatic push(input int line, input real drive);
    history[line][newest] = drive;
  endtask

  task automatic settle();
    loop_node = reference;
    sensed_input = test_en === 1'b1 ? loop_node : inp;
    follow_reference();
    input_drive = input_current(sensed_input);
    input_state = input_drive;
    receiver_state = input_drive;
    for (int index = 0; index < HISTORY; index++) history[0][index] = input_drive;
    for (int stage = 0; stage < STAGES; stage++) begin
      stage_input[stage] = stage_drive(stage, stage == 0 ? receiver_state : stage_state[stage - 1]);
      stage_state[stage] = stage_input[stage];
      for (int index = 0; index < HISTORY; index++) history[stage + 1][index] = stage_input[stage];
    end
    decision = stage_state[STAGES - 1] > compare_threshold;
    out = decision;
    outb_level = !decision;
  endtask

  // TEST LOOP
  // The drive gate, R1 and R2 set the level that x heads for, and the loop delay covers the
  // output buffer's outb inverter.
  always @(out) outb_level <= #(loop_delay) !out;

  task automatic advance();
    real earlier, later, drive_before, decided_before, crossing;
    real target;

    target = reference + loop_divider * ((outb_level ? supply : 0.0) - reference);
    if (test_en === 1'b1) loop_node = target + (loop_node - target) * loop_decay;
    else loop_node = reference;
    sensed_input = test_en === 1'b1 ? loop_node : inp;

    newest = (newest + 1) % HISTORY;

    // input stage and receiver
    drive_before = input_drive;
    follow_reference();
    push(0, input_current(sensed_input));
    input_drive = delayed(0, lag_now);
    earlier = input_state;
    input_state = pole(input_state, drive_before, input_drive, decay_now, weight_now);
    receiver_state = pole(receiver_state, earlier, input_state, receiver_decay, receiver_weight);

    // chain
    for (int stage = 0; stage < STAGES; stage++) begin
      drive_before = stage_input[stage];
      push(stage + 1, stage_drive(stage, stage == 0 ? receiver_state : stage_state[stage - 1]));
      stage_input[stage] = delayed(stage + 1, stage_lag[stage]);
      later = pole(stage_state[stage], drive_before, stage_input[stage], stage_decay[stage], stage_weight[stage]);
      if (stage == STAGES - 1) decided_before = stage_state[stage];
      stage_state[stage] = later;
    end

    // comparator and buffer
    if ((stage_state[STAGES - 1] > compare_threshold) != decision) begin
      decision = !decision;
      crossing = (compare_threshold - decided_before) / (stage_state[STAGES - 1] - decided_before) * STEP_NS;
      decided_delay = crossing - STEP_NS + (decision ? compare_delay_rise + buffer_delay_rise
                                                     : compare_delay_fall + buffer_delay_fall);
      decisions++;
    end
  endtask

  // COMPARATOR AND BUFFER DELAYS
  // Each decision reaches out after its own delay, counted from the interpolated crossing.
  always @(decisions) out <= #(decided_delay) decision;

  initial begin
    read_parameters();
    take_parameters();
    #0 settle();
  end

  always #(STEP_NS) advance();

endmodule
