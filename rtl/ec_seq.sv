// Test-mode sequencer and trim calibration of the comparator, on the bench clock.
module ec_seq (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       osc,
  input  logic [1:0] win_len,   // 16, 32, 64 or 128 clk cycles
  input  logic [9:0] win_lo,
  input  logic [9:0] win_hi,
  input  logic       cal_start,
  output logic       test_en,
  output logic       done,
  output logic       pass,
  output logic       fail,
  output logic [8:0] trim,
  output logic       cal_done
);

  localparam int SETTLE_CYCLES = 8;
  localparam int DRAIN_TIMEOUT = 64;
  localparam logic [9:0] COUNT_FULL = 10'h3ff;

  // Each trial code is held for CAL_SETTLE clocks before its sample is taken. Six of them
  // (150 ns) let the DAC, the input stage and the chain settle after the code step and the
  // comparator decide at a residual near one code. The other two cover the synchroniser on osc.
  localparam int CAL_SETTLE = 8;
  localparam int CAL_VOTES = 31;           // odd, so the majority never ties
  localparam int CAL_VOTED_BITS = 3;
  localparam logic [8:0] TRIM_MID = 9'h100;

  typedef enum logic [2:0] {IDLE, SETTLE, COUNT, DRAIN, FINISH, CAL} state_t;

  state_t      state;
  logic        start_q;
  logic [7:0]  timer;
  logic        count_en;        // clk domain, the counter's enable
  logic        count_clear;     // clk domain, holds the osc-domain counter at zero
  logic        ack_seen;
  logic [1:0]  ack_sync;
  logic        count_ok;
  logic [1:0]  clk_rst_sync;
  logic        clk_rst_n;

  // CALIBRATION
  logic [2:0]  cal_sync;        // two synchroniser flops and the edge detector's
  logic        cal_request;
  logic [1:0]  out_sync;
  logic        out_now;         // comparator output, synchronised to clk
  logic [3:0]  cal_bit;
  logic [5:0]  votes;
  logic [5:0]  votes_now;       // votes, this clock's sample included
  logic        voted;
  logic        decide;
  logic        keep;

  // OSC DOMAIN
  logic       osc_clear_n;
  logic       osc_rst_n;
  logic [1:0] osc_rst_sync;
  logic [1:0] enable_sync;
  logic [9:0] count;

  // The clear is asserted at once and released on osc, so the counter leaves reset cleanly
  // even though osc has no fixed phase to clk.
  assign osc_clear_n = rst_n && !count_clear;

  always_ff @(posedge osc or negedge osc_clear_n) begin
    if (!osc_clear_n) osc_rst_sync <= 2'b00;
    else              osc_rst_sync <= {osc_rst_sync[0], 1'b1};
  end
  assign osc_rst_n = osc_rst_sync[1];

  always_ff @(posedge osc or negedge osc_rst_n) begin
    if (!osc_rst_n) begin
      enable_sync <= 2'b00;
      count       <= '0;
    end else begin
      enable_sync <= {enable_sync[0], count_en};
      if (enable_sync[1] && count != COUNT_FULL) count <= count + 10'd1;
    end
  end

  // CLK DOMAIN
  // The tester's reset is released on clk through two flops, so that no clk flop sees the
  // release close to its edge.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) clk_rst_sync <= 2'b00;
    else        clk_rst_sync <= {clk_rst_sync[0], 1'b1};
  end
  assign clk_rst_n = clk_rst_sync[1];

  // The count is read only once the osc-side enable has come back low through two clk flops,
  // because until then the counter may still take its last edge.
  always_ff @(posedge clk or negedge clk_rst_n) begin
    if (!clk_rst_n) ack_sync <= 2'b00;
    else        ack_sync <= {ack_sync[0], enable_sync[1]};
  end

  assign count_ok = count != 10'd0 && count != COUNT_FULL && count >= win_lo && count <= win_hi;

  // Calibration inputs
  // osc is the plain comparator output while test_en is low, and has no fixed phase to clk.
  always_ff @(posedge clk or negedge clk_rst_n) begin
    if (!clk_rst_n) begin
      cal_sync <= 3'b000;
      out_sync <= 2'b00;
    end else begin
      cal_sync <= {cal_sync[1:0], cal_start};
      out_sync <= {out_sync[0], osc};
    end
  end
  assign cal_request = cal_sync[1] && !cal_sync[2];
  assign out_now = out_sync[1];

  // Bit decisions
  // A trial bit is kept while out is high, because the trip still lies below the input.
  assign voted     = cal_bit < 4'(CAL_VOTED_BITS);
  assign votes_now = votes + 6'(out_now);
  assign decide    = voted ? timer == 8'(CAL_SETTLE + CAL_VOTES - 2) : timer == 8'(CAL_SETTLE - 1);
  assign keep      = voted ? votes_now > 6'(CAL_VOTES / 2) : out_now;

  always_ff @(posedge clk or negedge clk_rst_n) begin
    if (!clk_rst_n) begin
      state       <= IDLE;
      start_q     <= 1'b0;
      timer       <= '0;
      count_en    <= 1'b0;
      count_clear <= 1'b1;
      ack_seen    <= 1'b0;
      test_en     <= 1'b0;
      done        <= 1'b0;
      pass        <= 1'b0;
      fail        <= 1'b0;
      trim        <= TRIM_MID;
      cal_done    <= 1'b0;
      cal_bit     <= '0;
      votes       <= '0;
    end else begin
      start_q <= start;

      case (state)
        IDLE, FINISH: begin
          if (start && !start_q) begin
            state       <= SETTLE;
            timer       <= '0;
            count_clear <= 1'b0;
            ack_seen    <= 1'b0;
            test_en     <= 1'b1;
            done        <= 1'b0;
            pass        <= 1'b0;
            fail        <= 1'b0;
          end else if (cal_request) begin
            state    <= CAL;
            timer    <= '0;
            votes    <= '0;
            cal_bit  <= 4'd8;
            trim     <= TRIM_MID;
            cal_done <= 1'b0;
          end
        end

        SETTLE: begin
          timer <= timer + 8'd1;
          if (timer == 8'(SETTLE_CYCLES - 1)) begin
            state    <= COUNT;
            timer    <= '0;
            count_en <= 1'b1;
          end
        end

        COUNT: begin
          timer <= timer + 8'd1;
          if (ack_sync[1]) ack_seen <= 1'b1;
          if (timer == (8'd16 << win_len) - 8'd1) begin
            state    <= DRAIN;
            timer    <= '0;
            count_en <= 1'b0;
          end
        end

        DRAIN: begin
          timer <= timer + 8'd1;
          if (ack_sync[1]) ack_seen <= 1'b1;

          // A loop that never answered the enable is dead, and fails.
          if (ack_seen && !ack_sync[1]) begin
            state       <= FINISH;
            count_clear <= 1'b1;
            test_en     <= 1'b0;
            done        <= 1'b1;
            pass        <= count_ok;
            fail        <= !count_ok;
          end else if (timer == 8'(DRAIN_TIMEOUT - 1)) begin
            state       <= FINISH;
            count_clear <= 1'b1;
            test_en     <= 1'b0;
            done        <= 1'b1;
            fail        <= 1'b1;
          end
        end

        CAL: begin
          timer <= timer + 8'd1;
          if (timer >= 8'(CAL_SETTLE - 1)) votes <= votes_now;

          if (decide) begin
            trim[cal_bit] <= keep;
            timer         <= '0;
            votes         <= '0;
            if (cal_bit == 4'd0) begin
              state    <= IDLE;
              cal_done <= 1'b1;
            end else begin
              trim[cal_bit - 4'd1] <= 1'b1;
              cal_bit              <= cal_bit - 4'd1;
            end
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
