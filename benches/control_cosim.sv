`timescale 1ns / 1ps

// d_cosim lists each vector's nodes from the highest bit down.
//   IN:   [27] CHOP  [26] POLARITY  [25] TEST_LOW  [24:15] START_CODE  [14:5] CODE_IN  [4] DEC  [3] MODE  [2] START  [1] RST_N  [0] CLK
//   SW:   [31:26] PATH_XFER  [25:20] PATH_TOP_N  [19:14] PATH_BOT_N  [13:8] PATH_SAMP (paths 7 6 5 3 2 1)
//         [7:3] TAP  [2] CMFB2  [1] CMFB1_N  [0] CLEAR_N
//   OUT:  [15] LOW_SETTING  [14] DONE  [13] DEC_OUT  [12] LATCH  [11] SHARE  [10] TRACK  [9:0] CODE
//   SW_N:  the complement of SW, bit for bit
//   OUT_N: [13] LOW_SETTING_N  [12:0] the complement of OUT[12:0], bit for bit
// ivlng hangs at the first time step when a port is wider than 32 bits, so the outputs are four ports
// (one list in the deck, in the order below),
// and RESULT, SLOT and the frame lines that the analog side does not use are left out.

module control_cosim (
  input  logic [27:0] IN,
  output logic [31:0] SW,
  output logic [15:0] OUT,
  output logic [31:0] SW_N,
  output logic [13:0] OUT_N
);

  logic [12:0] result;
  logic [7:0]  slot;
  logic        run, sample, empty;

  control core (
    .CLK        (IN[0]),
    .RST_N      (IN[1]),
    .START      (IN[2]),
    .MODE       (IN[3]),
    .DEC        (IN[4]),
    .CODE_IN    (IN[14:5]),
    .START_CODE (IN[24:15]),
    .TEST_LOW   (IN[25]),
    .POLARITY   (IN[26]),
    .CHOP       (IN[27]),
    .CODE       (OUT[9:0]),
    .SLOT       (slot),
    .RUN        (run),
    .SAMPLE     (sample),
    .EMPTY      (empty),
    .SHARE      (OUT[11]),
    .LATCH      (OUT[12]),
    .DONE       (OUT[14]),
    .RESULT     (result),
    .DEC_OUT    (OUT[13]),
    .TAP        (SW[7:3]),
    .PATH_SAMP  (SW[13:8]),
    .PATH_BOT_N (SW[19:14]),
    .PATH_TOP_N (SW[25:20]),
    .PATH_XFER  (SW[31:26]),
    .CMFB1_N    (SW[1]),
    .CMFB2      (SW[2]),
    .CLEAR_N    (SW[0]),
    .TRACK      (OUT[10]),
    .LOW_SETTING(OUT[15]),
    .CODE_N     (OUT_N[9:0]),
    .TRACK_N    (OUT_N[10]),
    .SHARE_N    (OUT_N[11]),
    .LATCH_N    (OUT_N[12]),
    .TAP_N      (SW_N[7:3]),
    .PATH_SAMP_N(SW_N[13:8]),
    .PATH_BOT   (SW_N[19:14]),
    .PATH_TOP   (SW_N[25:20]),
    .PATH_XFER_N(SW_N[31:26]),
    .CMFB1      (SW_N[1]),
    .CMFB2_N    (SW_N[2]),
    .CLEAR      (SW_N[0]),
    .LOW_SETTING_N(OUT_N[13])
  );

endmodule
