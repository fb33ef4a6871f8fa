// Two-vector wrapper of ladrem_ctrl for ngspice d_cosim through Verilator.

`timescale 1ns / 1ps

// The d_cosim vectors are listed from the most significant bit down, so the
// first node of each instance vector is bit 24 of inputs and bit 52 of outputs.
module ladrem_cosim (
  input  logic [24:0] inputs,   // clk, rst_n, start, en, calibrate, cfg_write, cfg_address, cfg_data
  output logic [52:0] outputs   // sen, half, clr, valid (held), ready, busy, overrange, cal_error, code,
                                // offset, temperature, alert
);

  logic        sen, half, clr, valid, ready, busy, overrange, cal_error, alert;
  logic [12:0] code;
  logic [14:0] offset;
  logic [15:0] temperature;

  ladrem_ctrl controller (
    .clk         (inputs[24]),
    .rst_n       (inputs[23]),
    .start       (inputs[22]),
    .en          (inputs[21]),
    .calibrate   (inputs[20]),
    .cfg_write   (inputs[19]),
    .cfg_address (inputs[18:16]),
    .cfg_data    (inputs[15:0]),
    .sen         (sen),
    .half        (half),
    .clr         (clr),
    .code        (code),
    .offset      (offset),
    .temperature (temperature),
    .valid       (valid),
    .ready       (ready),
    .busy        (busy),
    .overrange   (overrange),
    .cal_error   (cal_error),
    .alert       (alert)
  );

  // BENCH MONITOR OF VALID
  // d_cosim cannot take back a step. Where ngspice's time fell behind the
  // co-simulation's ("XSPICE time is behind vtime"), the one-cycle strobe never
  // reached ngspice while the code that it strobes did (convert bench, fast,
  // -40 and 120 C). The bench's valid node therefore rises with valid and is
  // held for three more clock cycles. Only the bench sees it: the controller's
  // own valid stays one cycle, and the logic bench checks that.
  logic [1:0] valid_hold;
  logic       valid_held;

  always_ff @(posedge inputs[24] or negedge inputs[23])
    if (!inputs[23])          valid_hold <= '0;
    else if (valid)           valid_hold <= 2'd3;
    else if (valid_hold != 0) valid_hold <= valid_hold - 1'b1;

  assign valid_held = valid || valid_hold != 0;

  assign outputs = {sen, half, clr, valid_held, ready, busy, overrange, cal_error, code, offset, temperature, alert};

endmodule
