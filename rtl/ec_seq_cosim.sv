// Three sequencers on one clock and one loop, for the whole-circuit bench through d_cosim.
module ec_seq_cosim (
  input  logic [25:0] pins,     // clk, rst_n, start, osc, win_len, win_lo, win_hi
  output logic [11:0] results   // test_en, done, pass and fail of a, above and below
);

  // vlnggen's shim shifts a 32-bit int into each port, so a port wider than 31 bits
  // loses its upper bits. The pins therefore carry one window, and the windows just
  // above and below it are made here.
  logic       clk, rst_n, start, osc;
  logic [1:0] win_len;
  logic [9:0] win_lo, win_hi;
  logic [9:0] window_lo [3];
  logic [9:0] window_hi [3];
  logic       test_en [3];
  logic       done [3];
  logic       pass [3];
  logic       fail [3];

  assign {clk, rst_n, start, osc, win_len, win_lo, win_hi} = pins;
  assign window_lo = '{win_lo, win_hi + 10'd1, 10'd1};
  assign window_hi = '{win_hi, 10'd1022, win_lo - 10'd1};

  // Sequencer a drives the comparator's test_en; the other two only watch the same loop.
  for (genvar index = 0; index < 3; index++) begin : sequencer
    assign results[11 - 4 * index -: 4] = {test_en[index], done[index], pass[index], fail[index]};

    ec_seq seq (
      .clk, .rst_n, .start, .osc, .win_len,
      .win_lo   (window_lo[index]),
      .win_hi   (window_hi[index]),
      .cal_start(1'b0),
      .test_en  (test_en[index]),
      .done     (done[index]),
      .pass     (pass[index]),
      .fail     (fail[index]),
      .trim     (),
      .cal_done ()
    );
  end

endmodule
