// Tank calibration search for the 920 MHz LNA.
//
// After reset release, and whenever en is 1 and cal_bypass is 0, we hold the bias in fast charge for
// 32 clocks with both track-and-holds following the detector, and then step the bank through codes
// 0 to 15, 8 clocks a code. For each code the free track-and-hold samples the detector, the
// comparator is strobed against the held best, and the code is kept when the free side wins, after
// which the pointer turns to that side. After code 15 the best code is held with done set until
// rst_n is asserted, and a drop of en or a rise of cal_bypass before that sends the search back to
// idle.

`timescale 1ns / 1ps

module cal_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       cal_bypass,
    input  logic       cmp,
    output logic [3:0] code,
    output logic       done,
    output logic       fast,
    output logic       det_en,
    output logic       det_rst,
    output logic       trk_a,
    output logic       trk_b,
    output logic       strobe
);

  localparam int SettleClocks = 32;

  typedef enum logic [1:0] {
    Idle   = 2'd0,
    Settle = 2'd1,
    Search = 2'd2,
    Done   = 2'd3
  } state_t;

  // reset synchroniser
  logic [1:0] reset_sync;
  logic       core_rst_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign core_rst_n = reset_sync[1];

  // pin synchronisers
  logic [1:0] en_sync;
  logic [1:0] bypass_sync;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      en_sync     <= 2'b00;
      bypass_sync <= 2'b00;
    end else begin
      en_sync     <= {en_sync[0], en};
      bypass_sync <= {bypass_sync[0], cal_bypass};
    end

  wire run = en_sync[1] && !bypass_sync[1];

  // sequencer
  state_t     state, state_next;
  logic [6:0] count, count_next;
  logic       ptr, ptr_next;
  logic [3:0] best, best_next;

  // cmp is read without a synchroniser because the comparator's SR latch settles during phase 6
  // and holds through phase 7, so it is stable at the deciding edge.
  wire [2:0] phase     = count[2:0];
  wire [3:0] test_code = count[6:3];
  wire       free_won  = (cmp == ptr) || (test_code == 4'd0);

  always_comb begin
    state_next = state;
    count_next = count;
    ptr_next   = ptr;
    best_next  = best;

    case (state)
      Idle:
        if (run) begin
          state_next = Settle;
          count_next = '0;
        end

      Settle:
        if (!run) begin
          state_next = Idle;
          count_next = '0;
        end else if (count == 7'(SettleClocks - 1)) begin
          state_next = Search;
          count_next = '0;
        end else begin
          count_next = count + 7'd1;
        end

      Search:
        if (!run) begin
          state_next = Idle;
          count_next = '0;
          ptr_next   = 1'b0;
          best_next  = '0;
        end else begin
          count_next = count + 7'd1;
          if (phase == 3'd7) begin
            if (free_won) begin
              ptr_next  = !ptr;
              best_next = test_code;
            end
            if (test_code == 4'd15) state_next = Done;
          end
        end

      Done: ;

      default: state_next = Idle;
    endcase
  end

  // Outputs are decoded from the next state and registered, so that no decode glitch reaches the
  // analog drivers.
  wire       searching_next = (state_next == Search);
  wire       settling_next  = (state_next == Settle);
  wire [2:0] phase_next     = count_next[2:0];
  logic      track_window;
  logic      track_both;
  logic      fast_hold;

  always_ff @(posedge clk or negedge core_rst_n)
    if (!core_rst_n) begin
      state        <= Idle;
      count        <= '0;
      ptr          <= 1'b0;
      best         <= '0;
      code         <= '0;
      done         <= 1'b0;
      fast_hold    <= 1'b1;
      det_en       <= 1'b0;
      det_rst      <= 1'b0;
      strobe       <= 1'b0;
      track_window <= 1'b0;
      track_both   <= 1'b0;
    end else begin
      state        <= state_next;
      count        <= count_next;
      ptr          <= ptr_next;
      best         <= best_next;
      code         <= (state_next == Done) ? best_next
                    : searching_next     ? count_next[6:3] : 4'd0;
      done         <= (state_next == Done);
      fast_hold    <= (state_next == Idle) || (state_next == Settle);
      det_en       <= settling_next || searching_next;
      det_rst      <= searching_next && (phase_next == 3'd0);
      strobe       <= searching_next && (phase_next == 3'd6);
      track_window <= (searching_next && (phase_next >= 3'd1) && (phase_next <= 3'd5))
                    || (settling_next && (count_next <= 7'(SettleClocks - 3)));
      track_both   <= settling_next;
    end

  // Close the free side on the falling edge in the middle of phase 5, two and a half clocks ahead
  // of the next det_rst. The settle phase closes both sides with the same spacing ahead of code 0.
  logic track_close;

  always_ff @(negedge clk or negedge core_rst_n)
    if (!core_rst_n) track_close <= 1'b0;
    else             track_close <= ((state == Search) && (phase == 3'd5))
                                  || ((state == Settle) && (count == 7'(SettleClocks - 3)));

  wire track = track_window && !track_close;

  // Two-state simulators start with the flops at zero and see no reset edge, so fast also follows
  // the synchronised reset directly.
  assign fast = fast_hold || !core_rst_n;

  // Both holds start the search charged to the detector's level, because a discharged hold pulls
  // vdet down at its first track and leaves codes 0 and 1 held low.
  assign trk_a = track && (ptr || track_both);
  assign trk_b = track && (!ptr || track_both);

endmodule
