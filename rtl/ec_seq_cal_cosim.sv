// One sequencer with its trim code, for the whole-circuit calibration bench through d_cosim.
module ec_seq_cal_cosim (
  input  logic [26:0] pins,     // clk, rst_n, start, cal_start, osc, win_len, win_lo, win_hi
  output logic [13:0] results   // test_en, done, pass, fail, cal_done, trim
);

  logic       clk, rst_n, start, cal_start, osc;
  logic [1:0] win_len;
  logic [9:0] win_lo, win_hi;

  assign {clk, rst_n, start, cal_start, osc, win_len, win_lo, win_hi} = pins;

  ec_seq seq (
    .clk, .rst_n, .start, .osc, .win_len, .win_lo, .win_hi, .cal_start,
    .test_en (results[13]),
    .done    (results[12]),
    .pass    (results[11]),
    .fail    (results[10]),
    .cal_done(results[9]),
    .trim    (results[8:0])
  );

endmodule
