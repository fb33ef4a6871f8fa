// Two-vector wrapper of ladrem_ctrl for ngspice d_cosim through Verilator.

`timescale 1ns / 1ps

// The d_cosim vectors are listed from the most significant bit down, so the
// first node of each instance vector is bit 24 of inputs and bit 52 of outputs.
module ladrem_cosim (
  input  logic [24:0] inputs,   // clk, rst_n, start, en, calibrate, cfg_write, cfg_address, cfg_data
  output logic [52:0] outputs   // sen, half, clr, valid, ready, busy, overrange, cal_error, code, offset,
                                // temperature, alert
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

  assign outputs = {sen, half, clr, valid, ready, busy, overrange, cal_error, code, offset, temperature, alert};

endmodule
