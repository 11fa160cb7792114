`timescale 1ns / 1ps

// Runs the control and the real-number model through a list of jobs, one line each:
//   convert ID RATIO CP TEST LOW CHOP POLARITY START_CODE NOISE SEED OFFSET
//   window  ID RATIO CP TEST LOW POLARITY CODE1 CODE2
//   tone    ID RATIO CP CODE AMPLITUDE HZ PHASE WINDOWS
// and writes one result line per job. Every job starts from the operating point at its first code.

module model_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic        mode = 1'b0;
  logic        chop = 1'b0;
  logic        polarity = 1'b0;
  logic        test_low = 1'b0;
  logic [9:0]  code_in = 10'd0;
  logic [9:0]  start_code = 10'd492;
  logic        dec;
  logic [9:0]  code;
  logic [7:0]  slot;
  logic        run, sample, empty, share, latch, done, dec_out;
  logic [12:0] result;
  logic [4:0]  tap;
  logic [5:0]  path_samp, path_bot_n, path_top_n, path_xfer;
  logic        cmfb1_n, cmfb2, clear_n, track, low_setting;

  control logic_under_test (
    .CLK(clk), .RST_N(rst_n), .START(start), .MODE(mode), .CHOP(chop), .POLARITY(polarity),
    .CODE_IN(code_in), .START_CODE(start_code), .DEC(dec), .TEST_LOW(test_low), .CODE(code),
    .SLOT(slot), .RUN(run), .SAMPLE(sample), .EMPTY(empty), .SHARE(share), .LATCH(latch), .DONE(done),
    .RESULT(result), .DEC_OUT(dec_out), .TAP(tap), .PATH_SAMP(path_samp), .PATH_BOT_N(path_bot_n),
    .PATH_TOP_N(path_top_n), .PATH_XFER(path_xfer), .CMFB1_N(cmfb1_n), .CMFB2(cmfb2),
    .CLEAR_N(clear_n), .TRACK(track), .LOW_SETTING(low_setting)
  );

  mirnull_model loop (
    .CLK(clk), .RST_N(rst_n), .CODE(code), .TAP(tap), .PATH_SAMP(path_samp), .PATH_XFER(path_xfer),
    .EMPTY(empty), .LATCH(latch), .LOW_SETTING(low_setting), .DEC(dec)
  );

  // 16 MHz, first rising edge 31.25 ns after the start of each job, as in the whole-circuit harness;
  // every input changes on a falling edge
  always #31.25 clk = ~clk;

  // frame-end codes of the present job
  integer frames;
  integer walk_sum;
  // LATCH rises once a frame, in the frame's last slot; frames 17 to 24 carry the first walk's codes
  always @(posedge latch) begin
    frames = frames + 1;
    if (frames >= 17 && frames <= 24) walk_sum = walk_sum + int'(code);
  end

  // X against VMID_S at each slot's end, averaged over the spans that the window bench measures
  // (the first and last 0.5 us of each window, from the harness's time 0)
  realtime job_start;
  real drift_sum [4];
  integer drift_count [4];
  real span_start [4] = '{531.25, 8031.25, 9531.25, 17031.25};
  always @(posedge clk) begin
    for (int k = 0; k < 4; k++)
      if ($realtime - job_start > span_start[k] && $realtime - job_start <= span_start[k] + 500.0) begin
        drift_sum[k] = drift_sum[k] + loop.vx - loop.vs;
        drift_count[k] = drift_count[k] + 1;
      end
  end

  // operating point at the first code, then release
  task automatic begin_job(input real ratio, input real cp, input integer test, input integer low,
                           input integer noise, input integer seed, input real offset, input bit go);
    rst_n = 1'b0;
    start = 1'b0;
    test_low = low[0];
    @(negedge clk);
    loop.ratio = ratio;
    loop.cp = cp;
    loop.test = test[0];
    loop.noise_on = noise[0];
    loop.seed = seed;
    loop.extra_offset = offset;
    #1;
    loop.start();
    frames = 0;
    walk_sum = 0;
    for (int k = 0; k < 4; k++) begin
      drift_sum[k] = 0.0;
      drift_count[k] = 0;
    end
    job_start = $realtime;
    // START is up before the release, as in the harness, so the walk takes the first frame
    start = go;
    rst_n = 1'b1;
  endtask

  integer jobs, results, got, id, test, low, chop_in, polarity_in, first, code1, code2, noise, seed;
  integer limit, count;
  real ratio, cp, offset, out1, out2, amplitude, hz, phase;
  string kind, path_in, path_out, path_parameters;

  initial begin
    if (!$value$plusargs("parameters=%s", path_parameters)) $fatal(1, "model_tb: +parameters=FILE missing");
    if (!$value$plusargs("jobs=%s", path_in)) $fatal(1, "model_tb: +jobs=FILE missing");
    if (!$value$plusargs("results=%s", path_out)) $fatal(1, "model_tb: +results=FILE missing");
    loop.load(path_parameters);
    jobs = $fopen(path_in, "r");
    results = $fopen(path_out, "w");
    if (jobs == 0 || results == 0) $fatal(1, "model_tb: cannot open the job or result file");

    while (!$feof(jobs)) begin
      got = $fscanf(jobs, "%s", kind);
      if (got != 1) break;

      if (kind == "convert") begin
        got = $fscanf(jobs, "%d %f %f %d %d %d %d %d %d %d %f\n", id, ratio, cp, test, low, chop_in,
                      polarity_in, first, noise, seed, offset);
        if (got != 11) $fatal(1, "model_tb: convert job %0d unreadable", id);
        chop = chop_in[0];
        polarity = polarity_in[0];
        start_code = first[9:0];
        if (first == 492) begin
          mode = 1'b1;
          begin_job(ratio, cp, test, low, noise, seed, offset, 1'b1);
          repeat (2) @(negedge clk);
          start = 1'b0;
        end else begin
          // A tester writes START_CODE with a START in hold mode, here in a frame at that code, and
          // the walk then starts at the next frame.
          mode = 1'b0;
          code_in = first[9:0];
          begin_job(ratio, cp, test, low, noise, seed, offset, 1'b1);
          frames = -1;
          repeat (2) @(negedge clk);
          start = 1'b0;
          mode = 1'b1;
          repeat (2) @(negedge clk);
          start = 1'b1;
          repeat (2) @(negedge clk);
          start = 1'b0;
        end
        // a chopped conversion takes 44 frames and a plain one 24
        limit = 46;
        wait (done || frames >= limit);
        if (!done) $fatal(1, "model_tb: job %0d did not finish in %0d frames", id, limit);
        $fwrite(results, "convert %0d result %0d walk1 %0d frames %0d\n", id, result, walk_sum, frames);

      end else if (kind == "window") begin
        got = $fscanf(jobs, "%d %f %f %d %d %d %d %d\n", id, ratio, cp, test, low, polarity_in, code1, code2);
        if (got != 8) $fatal(1, "model_tb: window job %0d unreadable", id);
        mode = 1'b0;
        chop = 1'b0;
        polarity = polarity_in[0];
        code_in = code1[9:0];
        begin_job(ratio, cp, test, low, 0, 1, 0.0, 1'b0);
        // the output is formed in the middle of the latch slot, before the next frame takes CODE_IN
        @(posedge latch);
        @(negedge clk);
        #1;
        out1 = loop.window_out;
        code_in = code2[9:0];
        @(posedge latch);
        @(negedge clk);
        #1;
        out2 = loop.window_out;
        $fwrite(results, "window %0d output_1 %.9e output_2 %.9e drift_1 %.9e drift_2 %.9e\n", id, out1, out2,
                drift_sum[1] / drift_count[1] - drift_sum[0] / drift_count[0],
                drift_sum[3] / drift_count[3] - drift_sum[2] / drift_count[2]);

      end else if (kind == "tone") begin
        // Windows in hold mode with the line tone through Cp, reporting the last. The tone starts with
        // the job, and its start leaves a transient on X that decays over a few windows.
        got = $fscanf(jobs, "%d %f %f %d %f %f %f %d\n", id, ratio, cp, code1, amplitude, hz, phase, count);
        if (got != 8 || count < 1) $fatal(1, "model_tb: tone job %0d unreadable", id);
        mode = 1'b0;
        chop = 1'b0;
        polarity = 1'b0;
        code_in = code1[9:0];
        loop.tone_amp = amplitude;
        loop.tone_hz = hz;
        loop.tone_phase = phase;
        begin_job(ratio, cp, 0, 0, 0, 1, 0.0, 1'b0);
        repeat (count) begin
          @(posedge latch);
          @(negedge clk);
          #1;
        end
        out1 = loop.window_out;
        loop.tone_amp = 0.0;
        $fwrite(results, "tone %0d output %.9e\n", id, out1);

      end else begin
        $fatal(1, "model_tb: unknown job kind %s", kind);
      end
    end

    $fclose(jobs);
    $fclose(results);
    $finish;
  end

endmodule
