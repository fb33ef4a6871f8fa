// Two-vector wrapper of ladrem_ctrl for ngspice d_cosim through Verilator.

`timescale 1ns / 1ps

// The d_cosim vectors are listed from the most significant bit down, so the
// first node of each instance vector is bit 3 of inputs and bit 35 of outputs.
module ladrem_cosim (
  input  logic [3:0]  inputs,   // clk, rst_n, start, en
  output logic [35:0] outputs   // sen, half, clr, valid, ready, busy, overrange, cal_error, code, offset
);

  logic        sen, half, clr, valid, ready, busy, overrange, cal_error;
  logic [12:0] code;
  logic [14:0] offset;

  ladrem_ctrl controller (
    .clk       (inputs[3]),
    .rst_n     (inputs[2]),
    .start     (inputs[1]),
    .en        (inputs[0]),
    .sen       (sen),
    .half      (half),
    .clr       (clr),
    .code      (code),
    .offset    (offset),
    .valid     (valid),
    .ready     (ready),
    .busy      (busy),
    .overrange (overrange),
    .cal_error (cal_error)
  );

  assign outputs = {sen, half, clr, valid, ready, busy, overrange, cal_error, code, offset};

endmodule
