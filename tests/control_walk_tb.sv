`timescale 1ns / 1ps

// Self-checking testbench of the conversion control against a behavioural balance

module control_walk_tb;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        start = 1'b0;
  logic        mode = 1'b0;
  logic [9:0]  code_in = 10'd714;
  logic [9:0]  start_code = 10'd0;
  logic        dec;
  logic [9:0]  code;
  logic [7:0]  slot;
  logic        run, sample, empty, share, latch, done, dec_out;
  logic [12:0] result;
  logic [4:0]  tap;
  logic [5:0]  path_samp, path_bot_n, path_top_n, path_xfer;
  logic        cmfb1_n, cmfb2, clear_n, track;
  logic        test_low = 1'b0;
  logic        low_setting;
  logic        polarity = 1'b0;
  logic        chop = 1'b0;

  control dut (
    .CLK(clk), .RST_N(rst_n), .START(start), .MODE(mode), .CODE_IN(code_in),
    .START_CODE(start_code), .DEC(dec), .CODE(code), .SLOT(slot), .RUN(run),
    .SAMPLE(sample), .EMPTY(empty), .SHARE(share), .LATCH(latch), .DONE(done),
    .RESULT(result), .DEC_OUT(dec_out), .TAP(tap), .PATH_SAMP(path_samp), .PATH_BOT_N(path_bot_n),
    .PATH_TOP_N(path_top_n), .PATH_XFER(path_xfer), .CMFB1_N(cmfb1_n), .CMFB2(cmfb2), .CLEAR_N(clear_n),
    .TRACK(track), .TEST_LOW(test_low), .LOW_SETTING(low_setting),
    .POLARITY(polarity), .CHOP(chop)
  );

  int checks = 0;
  int failures = 0;
  int reset_unknowns = 0;

  task check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL %s at %0t ns", what, $time);
    end
  endtask

  // switch lines
  // Path j samples in slot PATH_SLOT[j]; the taps run L2 L3 L4 L3 L2 L1 L0 L1 (bit k selects Lk), and
  // at polarity 1 L2 L1 L0 L1 L2 L3 L4 L3.
  int path_slot [6] = '{1, 2, 3, 5, 6, 7};
  logic [4:0] tap_of_slot [8] = '{5'b00100, 5'b01000, 5'b10000, 5'b01000, 5'b00100, 5'b00010, 5'b00001, 5'b00010};
  logic [4:0] mirrored_tap_of_slot [8] = '{5'b00100, 5'b00010, 5'b00001, 5'b00010, 5'b00100, 5'b01000, 5'b10000, 5'b01000};

  // Messages are only formatted for a failure, and the checking tasks are static, because Icarus
  // spent most of the run allocating automatic frames and formatting strings for passing checks.
  task check_path(input bit condition, input string line, input int j);
    if (condition)
      checks++;
    else
      check(1'b0, $sformatf("path %0d %s", j, line));
  endtask

  task check_switch_lines(input int slot_now, input int period_now, input bit polarity_now);
    int age;
    int sampled_in;
    if (tap === (polarity_now ? mirrored_tap_of_slot[slot_now] : tap_of_slot[slot_now]))
      checks++;
    else
      check(1'b0, $sformatf("TAP in slot %0d at polarity %0d", slot_now, polarity_now));
    check(cmfb1_n === slot_now[0] && cmfb2 === slot_now[0], "CMFB phases alternate by slot");
    check(clear_n === (period_now != 0), "CLEAR_N low in P0");
    check(track === (period_now != 0 && !(period_now == 17 && slot_now >= 5)), "TRACK outside P0 and sharing");
    for (int j = 0; j < 6; j++) begin
      age = (slot_now - path_slot[j] + 8) % 8;
      sampled_in = slot_now >= path_slot[j] ? period_now : (period_now == 0 ? 17 : period_now - 1);
      check_path(path_samp[j] === (age == 0), "SAMP", j);
      check_path(path_bot_n[j] === !(age == 0 || age == 7), "BOT", j);
      check_path(path_top_n[j] === (age < 2), "TOP", j);
      check_path(path_xfer[j] === (age >= 2 && age <= 5 && sampled_in >= 1 && sampled_in <= 16), "XFER", j);
    end
  endtask

  always #31.25 clk = ~clk;

  // balance
  // Twice the balance is kept so that half-code balances dither cleanly between two codes. The offset
  // acts like the comparator's: the analog sign flips with the taps, the offset does not, so the raw
  // decision is (code < N + offset) at polarity 0 and the inverse of (code < N - offset) at polarity 1.
  // The analog polarity is read from the tap the control drives in slot 2. In hold mode the raw
  // decision comes from hold_dec instead.
  int  balance_x2 = 1201;
  int  offset = 0;
  bit  analog_polarity = 1'b0;
  logic hold_dec = 1'b0;
  assign dec = !mode ? hold_dec
             : analog_polarity ? !(2 * int'(code) < balance_x2 - 2 * offset)
                               : 2 * int'(code) < balance_x2 + 2 * offset;

  function int unknown_bits();
    logic [74:0] outputs;
    int count;
    count = 0;
    outputs = {code, slot, run, sample, empty, share, latch, done, result, dec_out,
               tap, path_samp, path_bot_n, path_top_n, path_xfer, cmfb1_n, cmfb2, clear_n, track, low_setting};
    if ($isunknown(outputs))
      foreach (outputs[i])
        if ($isunknown(outputs[i])) count++;
    return count;
  endfunction

  // reference frame counters
  // A chopped conversion sets forced_polarity for its frames; otherwise POLARITY is taken at the
  // frame start.
  int  ref_slot = 0;
  int  ref_period = 0;
  bit  ref_run = 1'b0;
  bit  frame_start = 1'b0;
  bit  frame_end = 1'b0;
  bit  ref_polarity = 1'b0;
  bit  polarity_before;
  int  forced_polarity = -1;
  event frame_started;
  logic [9:0] code_in_at_edge;
  logic       test_low_at_edge;
  logic       low_before;
  logic       dec_at_edge;
  logic [9:0] code_before;
  logic       dec_out_before;
  logic [40:0] after_edge;

  always @(posedge clk) begin
    code_in_at_edge = code_in;
    test_low_at_edge = test_low;
    low_before = low_setting;
    dec_at_edge = dec;
    code_before = code;
    dec_out_before = dec_out;
    polarity_before = ref_polarity;

    frame_start = 1'b0;
    frame_end = ref_run && ref_slot == 7 && ref_period == 17;
    if (rst_n) begin
      if (!ref_run || (ref_slot == 7 && ref_period == 17)) begin
        ref_slot = 0;
        ref_period = 0;
        frame_start = 1'b1;
        ref_polarity = forced_polarity >= 0 ? forced_polarity[0] : polarity;
      end else if (ref_slot == 7) begin
        ref_slot = 0;
        ref_period++;
      end else begin
        ref_slot++;
      end
      ref_run = 1'b1;
    end

    #1;
    reset_unknowns += unknown_bits();
    after_edge = {code, slot, run, sample, empty, share, latch, done, result, dec_out};

    if (rst_n) begin
      check(run === 1'b1, "RUN high once running");
      check(slot === 8'd1 << ref_slot, "SLOT one-hot");
      check(sample === (ref_period >= 1 && ref_period <= 16), "SAMPLE in P1..P16");
      check(empty === (ref_period == 0), "EMPTY in P0");
      check(share === (ref_period == 17 && ref_slot >= 5), "SHARE in P17 slots 5..7");
      check(latch === (ref_period == 17 && ref_slot == 7), "LATCH in P17 slot 7");
      check_switch_lines(ref_slot, ref_period, ref_polarity);
      if (ref_slot == 2)
        analog_polarity = tap === 5'b00001;

      if (frame_start) begin
        -> frame_started;
        if (frame_end)
          check(dec_out === (dec_at_edge ^ polarity_before), "DEC_OUT takes DEC, inverted at polarity 1, at the frame end");
        if (!mode)
          check(code === code_in_at_edge, "hold: CODE takes CODE_IN at the frame start");
        check(low_setting === test_low_at_edge, "LOW_SETTING takes TEST_LOW at the frame start");
      end else begin
        check(code === code_before, "CODE only changes at a frame start");
        check(dec_out === dec_out_before, "DEC_OUT only changes at a frame end");
        check(low_setting === low_before, "LOW_SETTING only changes at a frame start");
      end
    end
  end

  // outputs hold through the slot
  always @(negedge clk) begin
    if (rst_n && ref_run) begin
      reset_unknowns += unknown_bits();
      check({code, slot, run, sample, empty, share, latch, done, result, dec_out} === after_edge,
            "outputs hold between rising edges");
    end
  end

  // stimulus helpers
  task automatic wait_frame_start();
    @(frame_started);
    #1;
  endtask

  task automatic pulse_start();
    @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
  endtask

  // The second walk of a chopped conversion runs its frames 24 to 43 as the first walk's 4 to 23.
  function automatic int walk_step(input int frame);
    if (frame >= 24) frame -= 20;
    if (frame < 4) return 64;
    if (frame < 8) return 16;
    if (frame < 12) return 4;
    return 1;
  endfunction

  int start_code_now = 492;

  // One conversion from the start-code register, at the offset given and chopped or plain. It checks
  // every code of each walk, the frame count and the result, leaves the codes in codes[], and returns
  // the code of frame 16 and RESULT over eight.
  int codes [44];

  task automatic convert_at(input int expected_start, input int balance2, input int offset_lsb,
                            input bit chopped, input string name, output int walk_end, output real mean);
    int frames;
    int first_sum = 0;
    int second_sum = 0;
    int expected;
    int expected_result;
    bit decided_at;

    frames = chopped ? 44 : 24;
    @(negedge clk);
    mode = 1'b1;
    chop = chopped;
    balance_x2 = balance2;
    offset = offset_lsb;
    if (chopped)
      forced_polarity = 0;
    pulse_start();

    for (int frame = 0; frame < frames; frame++) begin
      wait_frame_start();
      codes[frame] = code;
      check(done === 1'b0, {name, ": DONE low during the conversion"});
      if (frame == 0) begin
        check(code == expected_start, $sformatf("%s: first code %0d, expected %0d", name, code, expected_start));
      end else if (frame == 24) begin
        expected = (first_sum + 4) / 8;
        check(code == expected, $sformatf("%s: second walk starts at %0d, expected %0d", name, code, expected));
      end else begin
        decided_at = chopped ? frame - 1 >= 24 : polarity;
        expected = 2 * codes[frame - 1] < balance2 + (decided_at ? -2 : 2) * offset_lsb
                   ? codes[frame - 1] + walk_step(frame - 1) : codes[frame - 1] - walk_step(frame - 1);
        if (expected > 1023) expected = 1023;
        if (expected < 0) expected = 0;
        check(code == expected, $sformatf("%s: frame %0d code %0d, expected %0d", name, frame, code, expected));
      end

      if (frame >= 16 && frame < 24) first_sum += code;
      if (frame >= 36) second_sum += code;
      if (chopped && frame == 23) forced_polarity = 1;
      if (chopped && frame == 43) forced_polarity = -1;
    end

    wait_frame_start();
    expected_result = chopped ? (first_sum + second_sum + 1) / 2 : first_sum;
    check(done === 1'b1, $sformatf("%s: DONE after %0d frames", name, frames));
    check(result == expected_result, $sformatf("%s: RESULT %0d, expected %0d", name, result, expected_result));
    check(code == codes[frames - 1], {name, ": code holds after the conversion"});
    chop = 1'b0;
    walk_end = codes[16];
    mean = result / 8.0;
    if (chopped)
      $display("%s: start %0d, balance %0.1f, offset %0d, walk means %0.3f and %0.3f, result %0d (mean %0.3f)",
               name, expected_start, balance2 / 2.0, offset_lsb, first_sum / 8.0, second_sum / 8.0, result, mean);
    else
      $display("%s: start %0d, balance %0.1f, offset %0d, polarity %0d, frame 16 code %0d, result %0d (mean %0.3f)",
               name, expected_start, balance2 / 2.0, offset_lsb, polarity, walk_end, result, mean);
  endtask

  task automatic convert(input int expected_start, input int balance2, input string name,
                         output int walk_end, output real mean);
    convert_at(expected_start, balance2, 0, 1'b0, name, walk_end, mean);
  endtask

  // A chopped conversion's RESULT/8 is checked against N within CHOPPED_TOLERANCE. Once settled, each
  // walk dithers between the codes next to its own balance (N + offset, then N - offset), so its
  // eight-code mean is within half a code of it (exact for a half-code balance). The mean of the two
  // walks is then within half a code of N, and the final halving adds at most half a unit of RESULT,
  // 1/16 of a code.
  localparam real CHOPPED_TOLERANCE = 0.5 + 1.0 / 16;

  task automatic convert_chopped(input int balance2, input int offset_lsb, input string name);
    int  ignored;
    real mean;
    convert_at(start_code_now, balance2, offset_lsb, 1'b1, name, ignored, mean);
    check(mean >= balance2 / 2.0 - CHOPPED_TOLERANCE && mean <= balance2 / 2.0 + CHOPPED_TOLERANCE,
          $sformatf("%s: chopped mean %0.3f within %0.4f of %0.1f", name, mean, CHOPPED_TOLERANCE, balance2 / 2.0));
  endtask

  task automatic write_start_code(input int value);
    @(negedge clk);
    mode = 1'b0;
    start_code = value[9:0];
    start_code_now = value;
    pulse_start();
  endtask

  // test sequence
  int  walk_end;
  real mean;
  int  offsets [4] = '{10, -10, 20, -20};
  int  plain_codes [96];

  initial begin
    // reset in hold mode
    rst_n = 1'b0;
    #5;
    reset_unknowns += unknown_bits();
    check(code === 10'd714, "hold: CODE follows CODE_IN in reset");
    check(run === 1'b0 && slot === 8'd0, "RUN and SLOT low in reset");
    check(path_bot_n === 6'd0 && path_top_n === 6'd0 && path_samp === 6'd0 && path_xfer === 6'd0,
          "every Cu reset on both plates in reset");
    check(tap === 5'b00100 && cmfb1_n === 1'b0 && cmfb2 === 1'b0 && clear_n === 1'b0 && track === 1'b0,
          "mid tap, first CMFB phase and EMPTY in reset");
    code_in = 10'd333;
    test_low = 1'b1;
    #5;
    check(code === 10'd333, "hold: CODE follows CODE_IN changes in reset");
    check(low_setting === 1'b1, "LOW_SETTING follows TEST_LOW in reset");
    test_low = 1'b0;
    #5;
    check(low_setting === 1'b0, "LOW_SETTING follows TEST_LOW back in reset");
    polarity = 1'b1;
    chop = 1'b1;
    #5;
    reset_unknowns += unknown_bits();
    check(tap === 5'b00100 && dec_out === 1'b0 && done === 1'b0, "mid tap and no decision in reset at polarity 1");
    polarity = 1'b0;
    chop = 1'b0;
    code_in = 10'd714;
    repeat (3) @(negedge clk);
    reset_unknowns += unknown_bits();
    rst_n = 1'b1;

    @(posedge clk);
    #1;
    check(run === 1'b1 && empty === 1'b1 && slot === 8'd1, "P0 starts at the first edge after reset");

    // hold mode windows
    @(negedge clk);
    code_in = 10'd719;
    test_low = 1'b1;
    check(code === 10'd714, "hold: CODE waits for the frame start");
    check(low_setting === 1'b0, "LOW_SETTING waits for the frame start");
    for (int window = 0; window < 3; window++) begin
      do @(negedge clk); while (!(latch));
      hold_dec = window[0] ? 1'b0 : 1'b1;
      wait_frame_start();
      check(code === 10'd719, "hold: new CODE_IN taken at the frame start");
      check(low_setting === 1'b1, "LOW_SETTING taken at the frame start");
      check(dec_out === (window[0] ? 1'b0 : 1'b1), $sformatf("hold: DEC_OUT of window %0d", window));
      hold_dec = ~hold_dec;
    end

    // hold mode at polarity 1: mirrored taps (checked in every slot) and the raw decision inverted
    // The polarity of each window is written mid-frame in the frame before it.
    repeat (100) @(negedge clk);
    polarity = 1'b1;
    for (int window = 0; window < 4; window++) begin
      do @(negedge clk); while (!(latch));
      hold_dec = window[0] ? 1'b0 : 1'b1;
      wait_frame_start();
      if (window == 0)
        check(dec_out === 1'b1, "hold: polarity waits for the frame start");
      else
        check(dec_out === (window[0] ? 1'b1 : 1'b0), $sformatf("hold: DEC_OUT of window %0d at polarity 1", window));
      hold_dec = ~hold_dec;
    end
    repeat (100) @(negedge clk);
    polarity = 1'b0;
    wait_frame_start();
    repeat (40) @(negedge clk);
    test_low = 1'b0;
    @(negedge clk);
    check(low_setting === 1'b1, "LOW_SETTING holds through the frame");
    wait_frame_start();
    check(low_setting === 1'b0, "LOW_SETTING cleared at the frame start");

    // reset again, now in convert mode
    @(negedge clk);
    rst_n = 1'b0;
    mode = 1'b1;
    polarity = 1'b1;
    chop = 1'b1;
    #5;
    check(code === 10'd492, "convert: CODE shows the reset start code");
    check(tap === 5'b00100 && done === 1'b0 && result === 13'd0, "convert: mid tap and no result in reset");
    reset_unknowns += unknown_bits();
    polarity = 1'b0;
    chop = 1'b0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    ref_run = 1'b0;

    // reach from 492
    convert(492, 1201, "492 inside", walk_end, mean);
    check(mean > 599.5 && mean < 601.5, "492: settles on a balance of 600.5");
    convert(492, 2 * 832 + 1, "492 top edge", walk_end, mean);
    check(mean > 831.5 && mean < 833.5, "492: settles on 832.5, the top of the reach");
    convert(492, 2 * 152 - 1, "492 bottom edge", walk_end, mean);
    check(mean > 150.5 && mean < 152.5, "492: settles on 151.5, the bottom of the reach");
    convert(492, 1801, "492 above", walk_end, mean);
    check(walk_end == 832, "492: a balance of 900.5 saturates at 832");
    check(mean < 840.0, "492: mean stays at the top of the reach");
    convert(492, 101, "492 below", walk_end, mean);
    check(walk_end == 152, "492: a balance of 50.5 saturates at 152");
    check(mean > 144.0, "492: mean stays at the bottom of the reach");

    // reach from a written start code
    write_start_code(400);
    convert(400, 1401, "400 inside", walk_end, mean);
    check(mean > 699.5 && mean < 701.5, "400: settles on a balance of 700.5");
    convert(400, 1601, "400 above", walk_end, mean);
    check(walk_end == 740, "400: a balance of 800.5 saturates at 740");
    convert(400, 41, "400 below", walk_end, mean);
    check(walk_end == 60, "400: a balance of 20.5 saturates at 60");
    check(mean > 52.0, "400: mean stays at the bottom of the reach");

    // clamps at the code ends
    write_start_code(1000);
    convert(1000, 4000, "clamp high", walk_end, mean);
    check(walk_end == 1023 && result == 13'd8184, "code clamps at 1023");
    write_start_code(20);
    convert(20, -10, "clamp low", walk_end, mean);
    check(walk_end == 0 && result == 13'd0, "code clamps at 0");

    // reset restores 492
    @(negedge clk);
    rst_n = 1'b0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    ref_run = 1'b0;
    convert(492, 1201, "492 after reset", walk_end, mean);
    start_code_now = 492;

    // comparator offsets at both polarities
    // A plain conversion settles on N + offset at polarity 0 and on N - offset at polarity 1.
    foreach (offsets[k]) begin
      polarity = 1'b0;
      convert_at(492, 1201, offsets[k], 1'b0, $sformatf("offset %0d polarity 0", offsets[k]), walk_end, mean);
      check(mean > 599.5 + offsets[k] && mean < 601.5 + offsets[k], "polarity 0 settles on N + offset");
      for (int frame = 0; frame < 24; frame++)
        plain_codes[24 * k + frame] = codes[frame];
      polarity = 1'b1;
      convert_at(492, 1201, offsets[k], 1'b0, $sformatf("offset %0d polarity 1", offsets[k]), walk_end, mean);
      check(mean > 599.5 - offsets[k] && mean < 601.5 - offsets[k], "polarity 1 settles on N - offset");
    end
    polarity = 1'b0;

    // chopped conversions
    // Walk 1 must match the plain conversion at polarity 0 code for code.
    foreach (offsets[k]) begin
      convert_chopped(1201, offsets[k], $sformatf("chopped 600.5 offset %0d", offsets[k]));
      for (int frame = 0; frame < 24; frame++)
        check(codes[frame] == plain_codes[24 * k + frame],
              $sformatf("chopped offset %0d: walk 1 frame %0d code %0d, plain %0d", offsets[k], frame,
                        codes[frame], plain_codes[24 * k + frame]));
    end

    // near both ends of the reach from 492, where one walk settles on 832.5 or 152.5; POLARITY is
    // held at 1 through the top ones, which a chopped conversion must ignore
    polarity = 1'b1;
    foreach (offsets[k])
      convert_chopped(2 * 812 + 1, offsets[k], $sformatf("chopped top offset %0d", offsets[k]));
    polarity = 1'b0;
    foreach (offsets[k])
      convert_chopped(2 * 172 + 1, offsets[k], $sformatf("chopped bottom offset %0d", offsets[k]));

    // a whole-code balance, where each walk's mean is half a code low
    convert_chopped(2 * 409, 10, "chopped 409 offset 10");
    check(result == 13'd3268, "chopped 409: RESULT 3268, half a code below 409");

    // from a written start code, then back to a plain conversion
    write_start_code(400);
    convert_chopped(2 * 380 + 1, -20, "chopped from 400");
    convert_at(400, 1401, 0, 1'b0, "plain after chopped", walk_end, mean);
    check(mean > 699.5 && mean < 701.5, "a plain conversion after a chopped one settles on 700.5");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

  initial begin
    #60ms;
    $display("FAIL timeout");
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
