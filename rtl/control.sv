`timescale 1ns / 1ps

// Conversion control. A slot counter and a period counter run the 18-period frame, and every frame line
// is decoded into its own register so that it changes only on the clock edge that starts its slot.
// At each frame end the latch decision is registered and the code takes its next value: CODE_IN in
// hold mode, or in convert mode a walk from the start-code register in steps of 64, 16, 4 and 1 (four
// frames each), after which RESULT is the sum of the next eight codes. At POLARITY 1 the taps are
// mirrored and the decision is inverted, and a chopped conversion (CHOP) adds a second walk at polarity 1
// from the first walk's mean in steps of 16, 4 and 1, with RESULT the mean of the two sums.

module control (
  input  logic        CLK,
  input  logic        RST_N,
  input  logic        START,
  input  logic        MODE,
  input  logic [9:0]  CODE_IN,
  input  logic [9:0]  START_CODE,
  input  logic        DEC,
  input  logic        TEST_LOW,
  input  logic        POLARITY,
  input  logic        CHOP,
  output logic [9:0]  CODE,
  output logic [7:0]  SLOT,
  output logic        RUN,
  output logic        SAMPLE,
  output logic        EMPTY,
  output logic        SHARE,
  output logic        LATCH,
  output logic        DONE,
  output logic [12:0] RESULT,
  output logic        DEC_OUT,
  // switch lines, path bits in the order 1 2 3 5 6 7
  output logic [4:0]  TAP,
  output logic [5:0]  PATH_SAMP,
  output logic [5:0]  PATH_BOT_N,
  output logic [5:0]  PATH_TOP_N,
  output logic [5:0]  PATH_XFER,
  output logic        CMFB1_N,
  output logic        CMFB2,
  output logic        CLEAR_N,
  output logic        TRACK,
  output logic        LOW_SETTING,
  // complements of the lines that cross into the analog supply, one for each level shifter
  output logic [9:0]  CODE_N,
  output logic        SHARE_N,
  output logic        LATCH_N,
  output logic [4:0]  TAP_N,
  output logic [5:0]  PATH_SAMP_N,
  output logic [5:0]  PATH_BOT,
  output logic [5:0]  PATH_TOP,
  output logic [5:0]  PATH_XFER_N,
  output logic        CMFB1,
  output logic        CMFB2_N,
  output logic        CLEAR,
  output logic        TRACK_N,
  output logic        LOW_SETTING_N
);

  localparam logic [9:0] START_CODE_RESET = 10'd492;
  localparam logic [4:0] LAST_PERIOD = 5'd17;
  localparam logic [4:0] WALK_FRAMES = 5'd16;
  localparam logic [4:0] LAST_FRAME = 5'd23;
  localparam logic [4:0] SECOND_WALK_FRAME = 5'd4;

  // frame counters
  logic [2:0] slot;
  logic [4:0] period;
  logic [2:0] slot_next;
  logic [4:0] period_next;
  logic       frame_end;
  logic       frame_start;

  assign frame_end   = RUN && slot == 3'd7 && period == LAST_PERIOD;
  assign frame_start = frame_end || !RUN;
  assign slot_next   = RUN ? slot + 3'd1 : 3'd0;
  assign period_next = frame_start ? 5'd0 : (slot == 3'd7 ? period + 5'd1 : period);

  // polarity of the frame
  // Like the test setting, POLARITY goes straight through in reset and is otherwise taken at a frame
  // start, but a chopped conversion sets its own.
  logic frame_polarity;
  logic polarity;

  assign polarity = RUN ? frame_polarity : POLARITY;

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      slot   <= 3'd0;
      period <= 5'd0;
      RUN    <= 1'b0;
      SLOT   <= 8'd0;
      SAMPLE <= 1'b0;
      EMPTY  <= 1'b0;
      SHARE  <= 1'b0;
      LATCH  <= 1'b0;
    end else begin
      slot   <= slot_next;
      period <= period_next;
      RUN    <= 1'b1;
      SLOT   <= 8'd1 << slot_next;
      SAMPLE <= period_next >= 5'd1 && period_next <= 5'd16;
      EMPTY  <= period_next == 5'd0;
      SHARE  <= period_next == LAST_PERIOD && slot_next >= 3'd5;
      LATCH  <= period_next == LAST_PERIOD && slot_next == 3'd7;
    end
  end

  // switch lines
  // Bit j of ageN is high when path j sampled N slots ago. The ages are constant bit selections of
  // the one-hot slot, repeated to wrap, because Icarus ran a loop over the paths three times slower.
  logic [15:0] slot_hot;
  logic [5:0]  age0, age1, age6, age7;
  logic        in_window;
  logic [4:0]  tap_next;
  logic [5:0]  path_counts;

  assign slot_hot  = {2{8'd1 << slot_next}};
  assign age0      = {slot_hot[7],  slot_hot[6],  slot_hot[5],  slot_hot[3],  slot_hot[2], slot_hot[1]};
  assign age1      = {slot_hot[8],  slot_hot[7],  slot_hot[6],  slot_hot[4],  slot_hot[3], slot_hot[2]};
  assign age6      = {slot_hot[13], slot_hot[12], slot_hot[11], slot_hot[9],  slot_hot[8], slot_hot[7]};
  assign age7      = {slot_hot[14], slot_hot[13], slot_hot[12], slot_hot[10], slot_hot[9], slot_hot[8]};
  assign in_window = period_next >= 5'd1 && period_next <= 5'd16;

  always_comb begin
    case (slot_next)
      3'd1, 3'd3: tap_next = 5'b01000;
      3'd2:       tap_next = 5'b10000;
      3'd5, 3'd7: tap_next = 5'b00010;
      3'd6:       tap_next = 5'b00001;
      default:    tap_next = 5'b00100;
    endcase
  end

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      TAP         <= 5'b00100;
      PATH_SAMP   <= 6'd0;
      PATH_BOT_N  <= 6'd0;
      PATH_TOP_N  <= 6'd0;
      PATH_XFER   <= 6'd0;
      path_counts <= 6'd0;
      CMFB1_N     <= 1'b0;
      CMFB2       <= 1'b0;
      CLEAR_N     <= 1'b0;
      TRACK       <= 1'b0;
    end else begin
      TAP     <= polarity ? {tap_next[0], tap_next[1], tap_next[2], tap_next[3], tap_next[4]} : tap_next;
      CMFB1_N <= slot_next[0];
      CMFB2   <= slot_next[0];
      CLEAR_N <= period_next != 5'd0;
      TRACK   <= period_next != 5'd0 && !(period_next == LAST_PERIOD && slot_next >= 3'd5);
      // Every path samples X in every period, so X carries the same load through P0 and P17 as
      // through the window; only samples taken in P1..P16 are transferred to the integrators.
      path_counts <= (path_counts & ~age0) | (age0 & {6{in_window}});
      PATH_SAMP   <= age0;
      PATH_BOT_N  <= ~(age0 | age7);
      PATH_TOP_N  <= age0 | age1;
      PATH_XFER   <= ~(age0 | age1 | age6 | age7) & path_counts;
    end
  end

  // start requests
  logic start_seen;
  logic start_pending;
  logic start_rise;
  logic [9:0] start_code;

  assign start_rise = START && !start_seen;

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      start_seen <= 1'b0;
      start_code <= START_CODE_RESET;
    end else begin
      start_seen <= START;
      if (start_rise && !MODE)
        start_code <= START_CODE;
    end
  end

  // walk step
  logic [4:0]  frame;
  logic        busy;
  logic        chopped;
  logic        second_walk;
  logic [12:0] sum;
  logic [12:0] first_sum;
  logic [12:0] walk_sum;
  logic [12:0] walk_mean;
  logic [13:0] both_sums;
  logic [9:0]  code;
  logic [6:0]  step;
  logic [10:0] code_up;
  logic [9:0]  code_walked;
  logic        decision;

  always_comb begin
    if (frame < 5'd4)       step = 7'd64;
    else if (frame < 5'd8)  step = 7'd16;
    else if (frame < 5'd12) step = 7'd4;
    else                    step = 7'd1;
  end

  assign code_up = {1'b0, code} + {4'd0, step};

  // At polarity 1 the analog decision is inverted, so a decision of 1 always means below the balance.
  assign decision = DEC ^ polarity;

  assign code_walked = decision ? (code_up[10] ? 10'd1023 : code_up[9:0])
                                : (code < {3'd0, step} ? 10'd0 : code - {3'd0, step});

  // sums of a walk's eight codes
  assign walk_sum  = sum + {3'd0, code};
  assign walk_mean = (walk_sum + 13'd4) >> 3;
  assign both_sums = {1'b0, first_sum} + {1'b0, walk_sum} + 14'd1;

  // code, decision and result
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      code           <= START_CODE_RESET;
      start_pending  <= 1'b0;
      busy           <= 1'b0;
      chopped        <= 1'b0;
      second_walk    <= 1'b0;
      frame          <= 5'd0;
      sum            <= 13'd0;
      first_sum      <= 13'd0;
      frame_polarity <= 1'b0;
      DONE           <= 1'b0;
      RESULT         <= 13'd0;
      DEC_OUT        <= 1'b0;
    end else begin
      if (start_rise && MODE)
        start_pending <= 1'b1;

      if (frame_end)
        DEC_OUT <= decision;

      if (frame_start) begin
        frame_polarity <= POLARITY;

        if (!MODE) begin
          code <= CODE_IN;
          busy <= 1'b0;
        end else if (start_pending || start_rise) begin
          code          <= start_code;
          start_pending <= 1'b0;
          busy          <= 1'b1;
          chopped       <= CHOP;
          second_walk   <= 1'b0;
          frame         <= 5'd0;
          sum           <= 13'd0;
          DONE          <= 1'b0;
          if (CHOP)
            frame_polarity <= 1'b0;
        end else if (busy) begin
          // The second walk is the first one from its fifth frame on, so it reuses the frame
          // count and the step table.
          if (frame == LAST_FRAME && chopped && !second_walk) begin
            first_sum      <= walk_sum;
            second_walk    <= 1'b1;
            code           <= walk_mean[9:0];
            frame          <= SECOND_WALK_FRAME;
            sum            <= 13'd0;
            frame_polarity <= 1'b1;
          end else if (frame == LAST_FRAME) begin
            RESULT <= chopped ? both_sums[13:1] : walk_sum;
            DONE   <= 1'b1;
            busy   <= 1'b0;
          end else begin
            if (frame >= WALK_FRAMES)
              sum <= walk_sum;
            if (chopped)
              frame_polarity <= second_walk;
            code  <= code_walked;
            frame <= frame + 5'd1;
          end
        end
      end
    end
  end

  // test setting
  logic low;

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N)
      low <= 1'b0;
    else if (frame_start)
      low <= TEST_LOW;
  end

  // level shifter complements
  // The level shifters take both polarities, so they need no input inverter of their own. Every
  // complement but CODE_N and LOW_SETTING_N comes from a register and can be its inverted output.
  assign CODE_N      = ~CODE;
  assign SHARE_N     = ~SHARE;
  assign LATCH_N     = ~LATCH;
  assign TAP_N       = ~TAP;
  assign PATH_SAMP_N = ~PATH_SAMP;
  assign PATH_BOT    = ~PATH_BOT_N;
  assign PATH_TOP    = ~PATH_TOP_N;
  assign PATH_XFER_N = ~PATH_XFER;
  assign CMFB1       = ~CMFB1_N;
  assign CMFB2_N     = ~CMFB2;
  assign CLEAR       = ~CLEAR_N;
  assign TRACK_N     = ~TRACK;
  assign LOW_SETTING_N = ~LOW_SETTING;

  // Show CODE_IN (or the start code in convert mode) and TEST_LOW straight through while in reset,
  // because the analog benches take their operating point at the first code before any clock edge.
  assign CODE = RUN ? code : (MODE ? start_code : CODE_IN);
  assign LOW_SETTING = RUN ? low : TEST_LOW;

endmodule
