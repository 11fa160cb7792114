`timescale 1ns / 1ps

// Real-number model of Mirnull's analog loop, one step per slot, driven by the control's own lines.
// Each slot applies the transmitters' steps to X by charge balance, connects or releases one sampler,
// lets X and the three mid taps relax through their resistors, and moves each integrator by its gain
// when its transfer starts. At the latch slot the share output is formed and decided, so the control
// sees a DEC exactly as the latch would give it.

// Icarus has no unpacked structs and mixes up arrays inside a class, so the parameters are the scalar
// fields of one class.
class model_parameters;
  // capacitances at the corner, F (block run: kit formula for cap_cmim)
  real cf;              // Cf, 20 units
  real cts;             // Ctest, small group of 5 units
  real ctl;             // Ctest, large group of 10 units
  real cu;              // sampling capacitor
  real cu_x;            // what one sampler puts on X, its top plate's parasitics included (path run)
  real cint_unit;       // integrator unit
  real csh;             // one share capacitor
  // X's other capacitance, F (frontend estimates)
  real cpad;            // SENSE pad and ESD
  real cwire;           // X's line to the six paths

  // reference taps, V and Ohm and F (block run: reference ladder op and kit formula)
  real refn;            // REFN at the blocks
  real ref_span;        // REFP - REFN at the blocks
  real vmid_s;          // VMID_S divider
  real vmid_r;          // VMID_R divider
  real vmid_x;          // VMID_X divider
  real r_s;             // Thevenin resistance of VMID_S
  real r_r;             // of VMID_R
  real r_x;             // of VMID_X
  real c_s;             // decoupling of VMID_S
  real c_r;             // of VMID_R
  real c_x;             // of VMID_X
  real r_bias;          // X's bias resistor to VMID_X (block run: bridge op)

  // Levels are fractions of their own run's span, because each block run loads the references
  // through their 10 Ohm differently.

  // transmitters (block run: txmux and txbuf transient, second period at the sample instant)
  real tx1_level_0;     // TX1 in slot k of the normal sequence, of REFP - REFN above REFN
  real tx1_level_1;
  real tx1_level_2;
  real tx1_level_3;
  real tx1_level_4;
  real tx1_level_5;
  real tx1_level_6;
  real tx1_level_7;
  real tx2_level_0;     // TX2 in slot k, of the buffered DAC output above REFN
  real tx2_level_1;
  real tx2_level_2;
  real tx2_level_3;
  real tx2_level_4;
  real tx2_level_5;
  real tx2_level_6;
  real tx2_level_7;

  // DAC and its buffer (block run: DAC op with the sample's mismatch, DAC buffer op)
  real dac_zero;        // VD - REFN at code 0, of REFP - REFN
  real dac_weight_0;    // VD step of each bit alone, of REFP - REFN
  real dac_weight_1;
  real dac_weight_2;
  real dac_weight_3;
  real dac_weight_4;
  real dac_weight_5;
  real dac_weight_6;
  real dac_weight_7;
  real dac_weight_8;
  real dac_weight_9;
  real dacbuf_offset0;  // VDB - VD at code 0, by the line through the two measured codes, V
  real dacbuf_slope;    // change of VDB - VD per code, V

  // paths, from the extracted path (block run: one path with its drive)
  real path_gain10;     // output per period per volt at X, 10-unit integrator
  real path_gain7;      // the same, 7-unit integrator
  real path_offset;     // six independent path offsets as one term at X, V
  real q_x;             // net switch charge into X per sample, C
  real q_s;             // the same into VMID_S, C
  real vg_start;        // virtual grounds' common mode above VMID_R as EMPTY opens, V
  real vg_tau;          // its decay, s

  // share, preamplifier and latch (block runs)
  real share_gain;      // share output per volt on all six inputs, with the preamplifier as load
  real preamp_gain;
  real preamp_offset;   // input-referred after offset storage, V
  real latch_offset;    // input-referred, V, positive toward up

  // noise, rms V (block runs: .noise and kT/C, an estimate)
  real sample_noise;    // one path's sample referred to X
  real share_noise;     // at the share output
  real preamp_noise;    // at the preamplifier input
  real latch_noise;     // at the latch input
endclass

module mirnull_model (
  input  logic        CLK,
  input  logic        RST_N,
  input  logic [9:0]  CODE,
  input  logic [4:0]  TAP,
  input  logic [5:0]  PATH_SAMP,
  input  logic [5:0]  PATH_XFER,
  input  logic        EMPTY,
  input  logic        LATCH,
  input  logic        LOW_SETTING,
  output logic        DEC
);

  localparam real SLOT_S = 62.5e-9;
  localparam real PI = 3.14159265358979;

  model_parameters p;

  // per-run settings
  real ratio = 0.0;          // Cs/Cf of the sensor
  real cp = 0.0;             // line capacitance, F
  bit  test = 1'b0;          // TEST: Ctest on X, sensor pin open
  bit  noise_on = 1'b0;
  integer seed = 1;
  real tone_amp = 0.0;       // line tone through Cp, V peak
  real tone_hz = 0.0;
  real tone_phase = 0.0;     // rad at the first clock edge
  real extra_offset = 0.0;   // threshold offset added at the preamplifier input, V (reach runs)

  // state
  real vx, vs, vr, vxt;      // X, VMID_S, VMID_R, VMID_X
  real tx1, tx2, line, tx1_rest;
  real sample [6];
  real out [6];
  real window_out;
  real time_s;
  logic [5:0] samp_before;
  logic [5:0] xfer_before;
  logic empty_before;
  logic latch_before;

  real tx2_now [8];
  real tx2_rest;
  logic [9:0] tx2_code;
  bit tx2_known = 1'b0;
  real vg_now;
  logic [4:0] tap_before;
  integer slot, closing, started;
  real tx1_new, tx2_new, line_new;

  // Icarus reads a class property far more slowly than a variable, so the fields used in every slot
  // are copied here for each run.
  real c_r, c_s, cf, cu, cu_x, latch_noise, latch_offset, path_offset, preamp_gain, preamp_noise, preamp_offset;
  real q_s, q_x, sample_noise, share_gain, share_noise, vg_start, vmid_r, vmid_s, vmid_x;

  // derived per run
  real tx1_level [8];
  real tx2_level [8];
  real dac_weight [10];
  real c_bridge;             // every capacitance on X but a sampler's
  real gain [6];
  real sign [6];
  real kx_on, kx_off, ks_on, ks_off, kr, kxt, kx_tap, vg_decay;
  real ctest, c_drive, c_share, s_share;

  real vdb_of_code;
  logic [9:0] vdb_code;
  bit vdb_known = 1'b0;

  // buffered DAC output, kept until the code changes
  function automatic real dac_out(input logic [9:0] code);
    real vd;
    if (vdb_known && code == vdb_code) return vdb_of_code;
    vd = p.dac_zero;
    for (int i = 0; i < 10; i++)
      if (code[i]) vd = vd + dac_weight[i];
    vd = p.refn + p.ref_span * vd;
    vdb_of_code = vd + p.dacbuf_offset0 + p.dacbuf_slope * code;
    vdb_code = code;
    vdb_known = 1'b1;
    return vdb_of_code;
  endfunction

  // xorshift32 rather than $random, so that Icarus and Verilator draw the same numbers
  bit [31:0] noise_state;

  function automatic real uniform();
    noise_state = noise_state ^ (noise_state << 13);
    noise_state = noise_state ^ (noise_state >> 17);
    noise_state = noise_state ^ (noise_state << 5);
    return (noise_state + 1.0) / 4294967297.0;
  endfunction

  function automatic real gauss(input real sigma);
    real u1, u2;
    u1 = uniform();
    u2 = uniform();
    return sigma * $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * PI * u2);
  endfunction

  function automatic real tone_at(input real t);
    return tone_amp * $sin(2.0 * PI * tone_hz * t + tone_phase);
  endfunction

  // parameters from a file of 'name value' lines; every field must be given exactly once
  localparam integer FIELDS = 65;

  task automatic load(input string path);
    integer fd, got, count;
    string name;
    real value;
    p = new;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "model: cannot open %s", path);
    count = 0;
    while (!$feof(fd)) begin
      got = $fscanf(fd, "%s %f\n", name, value);
      if (got == 2) begin
        count++;
        if (name == "cf") p.cf = value;
        else if (name == "cts") p.cts = value;
        else if (name == "ctl") p.ctl = value;
        else if (name == "cu") p.cu = value;
        else if (name == "cu_x") p.cu_x = value;
        else if (name == "cint_unit") p.cint_unit = value;
        else if (name == "csh") p.csh = value;
        else if (name == "cpad") p.cpad = value;
        else if (name == "cwire") p.cwire = value;
        else if (name == "refn") p.refn = value;
        else if (name == "ref_span") p.ref_span = value;
        else if (name == "vmid_s") p.vmid_s = value;
        else if (name == "vmid_r") p.vmid_r = value;
        else if (name == "vmid_x") p.vmid_x = value;
        else if (name == "r_s") p.r_s = value;
        else if (name == "r_r") p.r_r = value;
        else if (name == "r_x") p.r_x = value;
        else if (name == "c_s") p.c_s = value;
        else if (name == "c_r") p.c_r = value;
        else if (name == "c_x") p.c_x = value;
        else if (name == "r_bias") p.r_bias = value;
        else if (name == "tx1_level_0") p.tx1_level_0 = value;
        else if (name == "tx1_level_1") p.tx1_level_1 = value;
        else if (name == "tx1_level_2") p.tx1_level_2 = value;
        else if (name == "tx1_level_3") p.tx1_level_3 = value;
        else if (name == "tx1_level_4") p.tx1_level_4 = value;
        else if (name == "tx1_level_5") p.tx1_level_5 = value;
        else if (name == "tx1_level_6") p.tx1_level_6 = value;
        else if (name == "tx1_level_7") p.tx1_level_7 = value;
        else if (name == "tx2_level_0") p.tx2_level_0 = value;
        else if (name == "tx2_level_1") p.tx2_level_1 = value;
        else if (name == "tx2_level_2") p.tx2_level_2 = value;
        else if (name == "tx2_level_3") p.tx2_level_3 = value;
        else if (name == "tx2_level_4") p.tx2_level_4 = value;
        else if (name == "tx2_level_5") p.tx2_level_5 = value;
        else if (name == "tx2_level_6") p.tx2_level_6 = value;
        else if (name == "tx2_level_7") p.tx2_level_7 = value;
        else if (name == "dac_zero") p.dac_zero = value;
        else if (name == "dac_weight_0") p.dac_weight_0 = value;
        else if (name == "dac_weight_1") p.dac_weight_1 = value;
        else if (name == "dac_weight_2") p.dac_weight_2 = value;
        else if (name == "dac_weight_3") p.dac_weight_3 = value;
        else if (name == "dac_weight_4") p.dac_weight_4 = value;
        else if (name == "dac_weight_5") p.dac_weight_5 = value;
        else if (name == "dac_weight_6") p.dac_weight_6 = value;
        else if (name == "dac_weight_7") p.dac_weight_7 = value;
        else if (name == "dac_weight_8") p.dac_weight_8 = value;
        else if (name == "dac_weight_9") p.dac_weight_9 = value;
        else if (name == "dacbuf_offset0") p.dacbuf_offset0 = value;
        else if (name == "dacbuf_slope") p.dacbuf_slope = value;
        else if (name == "path_gain10") p.path_gain10 = value;
        else if (name == "path_gain7") p.path_gain7 = value;
        else if (name == "path_offset") p.path_offset = value;
        else if (name == "q_x") p.q_x = value;
        else if (name == "q_s") p.q_s = value;
        else if (name == "vg_start") p.vg_start = value;
        else if (name == "vg_tau") p.vg_tau = value;
        else if (name == "share_gain") p.share_gain = value;
        else if (name == "preamp_gain") p.preamp_gain = value;
        else if (name == "preamp_offset") p.preamp_offset = value;
        else if (name == "latch_offset") p.latch_offset = value;
        else if (name == "sample_noise") p.sample_noise = value;
        else if (name == "share_noise") p.share_noise = value;
        else if (name == "preamp_noise") p.preamp_noise = value;
        else if (name == "latch_noise") p.latch_noise = value;
        else $fatal(1, "model: unknown parameter %s", name);
      end else if (got != -1 && got != 0) begin
        $fatal(1, "model: unreadable line in %s", path);
      end
    end
    $fclose(fd);
    if (count != FIELDS) $fatal(1, "model: %0d parameters in %s, %0d expected", count, path, FIELDS);
  endtask

  // relaxation factors over one slot
  task automatic derive();
    real cx_on, cx_off;
    c_r = p.c_r;
    c_s = p.c_s;
    cf = p.cf;
    cu = p.cu;
    cu_x = p.cu_x;
    latch_noise = p.latch_noise;
    latch_offset = p.latch_offset;
    path_offset = p.path_offset;
    preamp_gain = p.preamp_gain;
    preamp_noise = p.preamp_noise;
    preamp_offset = p.preamp_offset;
    q_s = p.q_s;
    q_x = p.q_x;
    sample_noise = p.sample_noise;
    share_gain = p.share_gain;
    share_noise = p.share_noise;
    vg_start = p.vg_start;
    vmid_r = p.vmid_r;
    vmid_s = p.vmid_s;
    vmid_x = p.vmid_x;
    tx1_level = '{p.tx1_level_0, p.tx1_level_1, p.tx1_level_2, p.tx1_level_3,
                  p.tx1_level_4, p.tx1_level_5, p.tx1_level_6, p.tx1_level_7};
    for (int k = 0; k < 8; k++) tx1_level[k] = p.refn + p.ref_span * tx1_level[k];
    tx2_level = '{p.tx2_level_0, p.tx2_level_1, p.tx2_level_2, p.tx2_level_3,
                  p.tx2_level_4, p.tx2_level_5, p.tx2_level_6, p.tx2_level_7};
    dac_weight = '{p.dac_weight_0, p.dac_weight_1, p.dac_weight_2, p.dac_weight_3, p.dac_weight_4,
                   p.dac_weight_5, p.dac_weight_6, p.dac_weight_7, p.dac_weight_8, p.dac_weight_9};
    ctest = test ? (LOW_SETTING ? p.cts : p.cts + p.ctl) : 0.0;
    c_drive = test ? ctest : ratio * p.cf;
    c_bridge = c_drive + p.cf + cp + p.cpad + p.cwire;
    cx_on = c_bridge + p.cu_x;
    cx_off = c_bridge;
    c_share = 1.0 / cx_on;
    s_share = 1.0 / (p.c_s + p.cu_x);
    kx_tap = SLOT_S / (p.r_bias * p.c_x);
    vg_decay = $exp(-SLOT_S / p.vg_tau);
    kx_on = 1.0 - $exp(-SLOT_S / (p.r_bias * cx_on));
    kx_off = 1.0 - $exp(-SLOT_S / (p.r_bias * cx_off));
    ks_on = 1.0 - $exp(-SLOT_S / (p.r_s * (p.c_s + p.cu_x)));
    ks_off = 1.0 - $exp(-SLOT_S / (p.r_s * p.c_s));
    kr = 1.0 - $exp(-SLOT_S / (p.r_r * p.c_r));
    kxt = 1.0 - $exp(-SLOT_S / (p.r_x * p.c_x));
    // paths 1 2 3 5 6 7; 2 and 6 carry the 7-unit integrator, 5 to 7 are crossed into the share
    gain[0] = p.path_gain10; gain[1] = p.path_gain7; gain[2] = p.path_gain10;
    gain[3] = p.path_gain10; gain[4] = p.path_gain7; gain[5] = p.path_gain10;
    sign[0] = 1.0; sign[1] = 1.0; sign[2] = 1.0; sign[3] = -1.0; sign[4] = -1.0; sign[5] = -1.0;
  endtask

  // operating point: nothing switches, so X rests on VMID_X and the taps on their dividers
  task automatic start();
    vdb_known = 1'b0;
    noise_state = seed == 0 ? 32'd1 : seed;
    derive();
    vx = p.vmid_x;
    vs = p.vmid_s;
    vr = p.vmid_r;
    vxt = p.vmid_x;
    tx1_rest = 0.5 * (tx1_level[0] + tx1_level[4]);
    tx2_known = 1'b0;
    tx2_levels();
    tx1 = tx1_rest;
    tx2 = tx2_rest;
    time_s = 0.0;
    line = tone_at(0.0);
    vg_now = 0.0;
    tap_before = 5'b00100;
    for (int j = 0; j < 6; j++) begin
      sample[j] = 0.0;
      out[j] = 0.0;
    end
    window_out = 0.0;
    samp_before = 6'd0;
    xfer_before = 6'd0;
    empty_before = 1'b0;
    latch_before = 1'b0;
    DEC = 1'b0;
  endtask

  // Icarus spends most of a slot in function calls, so the slot's work below is written out with
  // case statements and levels that are computed again only when the code changes.

  task tx2_levels();
    real span;
    span = dac_out(CODE) - p.refn;
    for (int k = 0; k < 8; k++) tx2_now[k] = p.refn + tx2_level[k] * span;
    tx2_rest = 0.5 * (tx2_now[0] + tx2_now[4]);
    tx2_code = CODE;
    tx2_known = 1'b1;
  endtask


  task slot_step();
    // a sampler that was on X in the last slot opens at its end
    case (samp_before & ~PATH_SAMP)
      6'b000001: closing = 0;
      6'b000010: closing = 1;
      6'b000100: closing = 2;
      6'b001000: closing = 3;
      6'b010000: closing = 4;
      6'b100000: closing = 5;
      default:   closing = -1;
    endcase
    if (closing >= 0) begin
      sample[closing] = vx - vs;
      if (noise_on) sample[closing] = sample[closing] + gauss(sample_noise);
    end

    // transfers, each counted once as it starts
    case (PATH_XFER & ~xfer_before)
      6'b000001: started = 0;
      6'b000010: started = 1;
      6'b000100: started = 2;
      6'b001000: started = 3;
      6'b010000: started = 4;
      6'b100000: started = 5;
      default:   started = -1;
    endcase
    if (started >= 0)
      out[started] = out[started] + gain[started] * (sample[started] + sign[started] * path_offset);

    if (EMPTY) begin
      if (!empty_before) for (int j = 0; j < 6; j++) out[j] = 0.0;
      vg_now = vg_start;
    end

    // The control runs TX1 through L2 L3 L4 L3 L2 L1 L0 L1. Each (previous, present) tap pair is met
    // in exactly one slot of that sequence, and the mirrored sequence of the other polarity meets the
    // same pairs, so a level is looked up by its pair; any other pair (reset) takes the mid level.
    case ({tap_before, TAP})
      {5'b00010, 5'b00100}: slot = 0;
      {5'b00100, 5'b01000}: slot = 1;
      {5'b01000, 5'b10000}: slot = 2;
      {5'b10000, 5'b01000}: slot = 3;
      {5'b01000, 5'b00100}: slot = 4;
      {5'b00100, 5'b00010}: slot = 5;
      {5'b00010, 5'b00001}: slot = 6;
      {5'b00001, 5'b00010}: slot = 7;
      default:              slot = -1;
    endcase
    if (!tx2_known || CODE != tx2_code) tx2_levels();
    tx1_new = slot >= 0 ? tx1_level[slot] : tx1_rest;
    tx2_new = slot >= 0 ? tx2_now[slot] : tx2_rest;

    // transmitter steps and the line tone, by charge balance on X
    vx = vx + (c_drive * (tx1_new - tx1) + cf * (tx2_new - tx2)) / c_bridge;
    if (tone_amp != 0.0) begin
      time_s = time_s + SLOT_S;
      line_new = tone_at(time_s);
      vx = vx + cp * (line_new - line) / c_bridge;
      line = line_new;
    end
    tx1 = tx1_new;
    tx2 = tx2_new;
    tap_before = TAP;

    // A new sampler meets X with its top plate reset to VMID_R, and its copy meets VMID_S; the X side
    // relaxes through the bias resistor over the slot.
    if ((PATH_SAMP & ~samp_before) != 6'd0) begin
      vx = (c_bridge * vx + cu_x * vr + q_x) * c_share;
      vs = (c_s * vs + cu_x * vr + q_s) * s_share;
    end
    if (PATH_SAMP != 6'd0) begin
      vx = vx + (vxt - vx) * kx_on;
      vs = vs + (vmid_s - vs) * ks_on;
    end else begin
      vx = vx + (vxt - vx) * kx_off;
      vs = vs + (vmid_s - vs) * ks_off;
    end
    vxt = vxt + (vx - vxt) * kx_tap + (vmid_x - vxt) * kxt;

    // Every transfer leaves both bottom plates at the virtual grounds, whose common mode sits above
    // VMID_R after EMPTY opens; the plate reset returns that charge to VMID_R.
    if (started >= 0) vr = vr + 2.0 * cu * vg_now / c_r;
    vr = vr + (vmid_r - vr) * kr;
    vg_now = vg_now * vg_decay;

    // share output and decision
    if (LATCH && !latch_before) begin
      window_out = share_gain * (out[0] + out[1] + out[2] - out[3] - out[4] - out[5]) / 6.0;
      if (noise_on) window_out = window_out + gauss(share_noise);
      DEC = preamp_gain * (window_out + preamp_offset + extra_offset
                             + (noise_on ? gauss(preamp_noise) : 0.0))
            + latch_offset + (noise_on ? gauss(latch_noise) : 0.0) > 0.0;
    end

    samp_before = PATH_SAMP;
    xfer_before = PATH_XFER;
    empty_before = EMPTY;
    latch_before = LATCH;
  endtask

  // The control's lines change on the rising edge, so the model takes them in the middle of the slot.
  always @(negedge CLK)
    if (RST_N) slot_step();

endmodule
