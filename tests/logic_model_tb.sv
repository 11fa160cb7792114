`timescale 1ns / 1ps

// The control driving the real-number model through a list of jobs, one line each:
//   convert ID RATIO CP TEST LOW CHOP POLARITY START_CODE OFFSET RESET_FRAME
//   hold    ID RATIO CP TEST LOW POLARITY COUNT CODE_1 .. CODE_COUNT
// It writes what it saw, one line per job, and leaves every judgement to benches/logic.py.

module logic_model_tb;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        start = 1'b0;
  logic        mode = 1'b0;
  logic        chop = 1'b0;
  logic        polarity = 1'b0;
  logic        test_low = 1'b0;
  logic [9:0]  code_in = 10'd492;
  logic [9:0]  start_code = 10'd492;
  logic        dec;
  logic [9:0]  code;
  logic [7:0]  slot;
  logic        run, sample, empty, share, latch, done, dec_out;
  logic [12:0] result;
  logic [4:0]  tap;
  logic [5:0]  path_samp, path_bot_n, path_top_n, path_xfer;
  logic        cmfb1_n, cmfb2, clear_n, track, low_setting;
  logic [9:0]  code_n;
  logic        share_n, latch_n, cmfb1, cmfb2_n, clear, track_n, low_setting_n;
  logic [4:0]  tap_n;
  logic [5:0]  path_samp_n, path_bot, path_top, path_xfer_n;

  control logic_under_test (
    .CLK(clk), .RST_N(rst_n), .START(start), .MODE(mode), .CHOP(chop), .POLARITY(polarity),
    .CODE_IN(code_in), .START_CODE(start_code), .DEC(dec), .TEST_LOW(test_low), .CODE(code),
    .SLOT(slot), .RUN(run), .SAMPLE(sample), .EMPTY(empty), .SHARE(share), .LATCH(latch), .DONE(done),
    .RESULT(result), .DEC_OUT(dec_out), .TAP(tap), .PATH_SAMP(path_samp), .PATH_BOT_N(path_bot_n),
    .PATH_TOP_N(path_top_n), .PATH_XFER(path_xfer), .CMFB1_N(cmfb1_n), .CMFB2(cmfb2),
    .CLEAR_N(clear_n), .TRACK(track), .LOW_SETTING(low_setting),
    .CODE_N(code_n), .SHARE_N(share_n), .LATCH_N(latch_n), .TAP_N(tap_n), .PATH_SAMP_N(path_samp_n),
    .PATH_BOT(path_bot), .PATH_TOP(path_top), .PATH_XFER_N(path_xfer_n), .CMFB1(cmfb1),
    .CMFB2_N(cmfb2_n), .CLEAR(clear), .TRACK_N(track_n), .LOW_SETTING_N(low_setting_n)
  );

  mirnull_model loop (
    .CLK(clk), .RST_N(rst_n), .CODE(code), .TAP(tap), .PATH_SAMP(path_samp), .PATH_XFER(path_xfer),
    .EMPTY(empty), .LATCH(latch), .LOW_SETTING(low_setting), .DEC(dec)
  );

  always #31.25 clk = ~clk;

  // unknown outputs
  // Every output bit is counted after each rising edge and wherever a job looks in reset.
  integer unknowns = 0;
  integer looks = 0;

  function automatic integer unknown_bits();
    logic [117:0] outputs;
    integer count;
    outputs = {code, slot, run, sample, empty, share, latch, done, result, dec_out, tap, path_samp,
               path_bot_n, path_top_n, path_xfer, cmfb1_n, cmfb2, clear_n, track, low_setting,
               code_n, share_n, latch_n, tap_n, path_samp_n, path_bot, path_top, path_xfer_n, cmfb1,
               cmfb2_n, clear, track_n, low_setting_n};
    count = 0;
    if ($isunknown(outputs))
      foreach (outputs[i])
        if ($isunknown(outputs[i])) count++;
    return count;
  endfunction

  task automatic look();
    unknowns = unknowns + unknown_bits();
    looks = looks + 1;
  endtask

  always @(posedge clk) begin
    #1;
    look();
  end

  // frames of the present job, counted at LATCH, which rises in each frame's last slot
  integer frames;
  integer codes [64];
  integer windows_dec [64];
  real    windows_out [64];

  always @(posedge latch) begin
    if (frames >= 0 && frames < 64) begin
      codes[frames] = int'(code);
      windows_dec[frames] = dec_out;
    end
    #32;
    if (frames >= 0 && frames < 64) windows_out[frames] = loop.window_out;
    frames = frames + 1;
  end

  // operating point at the first code, then release
  task automatic begin_job(input real ratio, input real cp, input integer test, input integer low,
                           input real offset, input bit go);
    rst_n = 1'b0;
    start = 1'b0;
    test_low = low[0];
    @(negedge clk);
    loop.ratio = ratio;
    loop.cp = cp;
    loop.test = test[0];
    loop.noise_on = 1'b0;
    loop.seed = 1;
    loop.extra_offset = offset;
    #1;
    look();
    loop.start();
    frames = 0;
    start = go;
    rst_n = 1'b1;
  endtask

  function automatic string code_list(input integer count);
    string text;
    text = "";
    for (int k = 0; k < count && k < 64; k++)
      text = {text, k == 0 ? "" : ",", $sformatf("%0d", codes[k])};
    return text;
  endfunction

  integer jobs, results, got, id, test, low, chop_in, polarity_in, first, reset_frame, count, value;
  integer reset_code, reset_done, reset_result, reset_run, limit, written;
  integer hold_codes [64];
  real ratio, cp, offset;
  string kind, path_in, path_out, path_parameters, decisions, outputs;

  // Reset is asserted from X, as at power-up, so that it acts before the first clock edge.
  initial begin
    rst_n = 1'b0;
    #5;
    look();
    if (!$value$plusargs("parameters=%s", path_parameters)) $fatal(1, "logic_model_tb: +parameters=FILE missing");
    if (!$value$plusargs("jobs=%s", path_in)) $fatal(1, "logic_model_tb: +jobs=FILE missing");
    if (!$value$plusargs("results=%s", path_out)) $fatal(1, "logic_model_tb: +results=FILE missing");
    loop.load(path_parameters);
    jobs = $fopen(path_in, "r");
    results = $fopen(path_out, "w");
    if (jobs == 0 || results == 0) $fatal(1, "logic_model_tb: cannot open the job or result file");
    written = 0;

    while (!$feof(jobs)) begin
      got = $fscanf(jobs, "%s", kind);
      if (got != 1) break;

      if (kind == "convert") begin
        got = $fscanf(jobs, "%d %f %f %d %d %d %d %d %f %d\n", id, ratio, cp, test, low, chop_in,
                      polarity_in, first, offset, reset_frame);
        if (got != 10) $fatal(1, "logic_model_tb: convert job %0d unreadable", id);
        chop = chop_in[0];
        polarity = polarity_in[0];
        start_code = first[9:0];
        if (first == 492) begin
          mode = 1'b1;
          begin_job(ratio, cp, test, low, offset, 1'b1);
          repeat (2) @(negedge clk);
          start = 1'b0;
        end else begin
          // START_CODE is written by a START in hold mode, in one frame at that code, and the walk
          // takes the next frame.
          mode = 1'b0;
          code_in = first[9:0];
          begin_job(ratio, cp, test, low, offset, 1'b1);
          frames = -1;
          repeat (2) @(negedge clk);
          start = 1'b0;
          mode = 1'b1;
          repeat (2) @(negedge clk);
          start = 1'b1;
          repeat (2) @(negedge clk);
          start = 1'b0;
        end

        // Reset lands in period 8 of the frame after RESET_FRAME frames, with the model left
        // running as the analog part would be, and START held so that the walk takes the first frame.
        reset_code = -1;
        reset_done = -1;
        reset_result = -1;
        reset_run = -1;
        if (reset_frame > 0) begin
          wait (frames >= reset_frame);
          repeat (67) @(negedge clk);
          rst_n = 1'b0;
          start = 1'b1;
          #1;
          look();
          reset_code = int'(code);
          reset_done = done;
          reset_result = int'(result);
          reset_run = run;
          repeat (3) @(negedge clk);
          look();
          frames = 0;
          rst_n = 1'b1;
          repeat (2) @(negedge clk);
          start = 1'b0;
        end

        limit = 46;
        wait (done || frames >= limit);
        // the last frame's code, still held, for a walk that has no frame after DONE
        $fwrite(results, "convert %0d done %0d result %0d frames %0d reset_code %0d reset_done %0d ", id,
                done, result, frames, reset_code, reset_done);
        $fwrite(results, "reset_result %0d reset_run %0d codes %s\n", reset_result, reset_run,
                code_list(frames));
        written++;

      end else if (kind == "hold") begin
        got = $fscanf(jobs, "%d %f %f %d %d %d %d", id, ratio, cp, test, low, polarity_in, count);
        if (got != 7 || count < 1 || count > 60) $fatal(1, "logic_model_tb: hold job %0d unreadable", id);
        for (int k = 0; k < count; k++) begin
          got = $fscanf(jobs, "%d", value);
          if (got != 1) $fatal(1, "logic_model_tb: hold job %0d has too few codes", id);
          hold_codes[k] = value;
        end
        mode = 1'b0;
        chop = 1'b0;
        polarity = polarity_in[0];
        value = hold_codes[0];
        code_in = value[9:0];
        begin_job(ratio, cp, test, low, 0.0, 1'b0);

        // Each frame's CODE_IN is written in period 8 of the frame before, and the frame after the
        // last one shows the last decision.
        for (int k = 1; k <= count; k++) begin
          repeat (64) @(negedge clk);
          value = hold_codes[k < count ? k : count - 1];
          code_in = value[9:0];
          wait (frames >= k);
        end
        wait (frames >= count + 1);
        decisions = "";
        outputs = "";
        for (int k = 0; k < count; k++) begin
          decisions = {decisions, k == 0 ? "" : ",", $sformatf("%0d", windows_dec[k + 1])};
          outputs = {outputs, k == 0 ? "" : ",", $sformatf("%.6e", windows_out[k])};
        end
        $fwrite(results, "hold %0d frames %0d codes %s decisions %s outputs %s\n", id, count,
                code_list(count), decisions, outputs);
        written++;

      end else begin
        $fatal(1, "logic_model_tb: unknown job kind %s", kind);
      end
    end

    $fwrite(results, "end jobs %0d unknowns %0d looks %0d\n", written, unknowns, looks);
    $fclose(jobs);
    $fclose(results);
    $finish;
  end

endmodule
