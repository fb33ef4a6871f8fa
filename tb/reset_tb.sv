`timescale 1ns / 1ps

// Controller with the analog model on its SEN, HALF, CLR and EN.
module reset_unit (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        calibrate,
  input  logic        cfg_write,
  input  logic [2:0]  cfg_address,
  input  logic [15:0] cfg_data,
  input  real         celsius,
  output logic [52:0] outputs,  // sen, half, clr, valid, ready, busy, overrange, cal_error, code, offset,
                                // temperature, alert
  output logic        en
);

  logic        sen, half, clr, valid, ready, busy, overrange, cal_error, alert;
  logic [12:0] code;
  logic [14:0] offset;
  logic [15:0] temperature;

  ladrem_ctrl controller (.*);

  ladrem_model model (
    .sen            (sen),
    .half           (half),
    .clr            (clr),
    .temperature    (celsius),
    .crossing_noise (0.0),
    .en             (en)
  );

  assign outputs = {sen, half, clr, valid, ready, busy, overrange, cal_error, code, offset, temperature, alert};

endmodule

module reset_tb;

  localparam real PERIOD       = 50.0;  // ns, 20 MHz
  localparam int  SETTLE       = 300;
  localparam int  CYCLE_LIMIT  = 100000;
  localparam int  WAIT_LIMIT   = 20000;
  localparam int  LONG_RESET   = 5000;
  localparam int  REPORT_LIMIT = 20;

  logic        clk = 1'b0;
  logic        clock_on = 1'b0;
  logic        rst_n_low, rst_n_high;
  logic        start = 1'b0;
  logic        calibrate   = 1'b0;
  logic        cfg_write   = 1'b0;
  logic [2:0]  cfg_address = '0;
  logic [15:0] cfg_data    = '0;
  logic [52:0] outputs_low, outputs_high;
  logic        en_low, en_high;
  real         temperature = 27.0;

  int unknown_bits = 0;
  int checks       = 0;
  int reports      = 0;
  int cycle        = 0;
  bit checking     = 1'b0;

  // The first unit powers up with the latch off, the second with it on.
  reset_unit unit_low (
    .clk(clk), .rst_n(rst_n_low), .start(start), .calibrate(calibrate), .cfg_write(cfg_write),
    .cfg_address(cfg_address), .cfg_data(cfg_data), .celsius(temperature), .outputs(outputs_low), .en(en_low)
  );

  reset_unit unit_high (
    .clk(clk), .rst_n(rst_n_high), .start(1'b0), .calibrate(1'b0), .cfg_write(1'b0), .cfg_address(3'd0),
    .cfg_data(16'd0), .celsius(temperature), .outputs(outputs_high), .en(en_high)
  );

  always #(PERIOD / 2) if (clock_on) clk = !clk;

  always @(posedge clk) begin
    cycle++;
    if (cycle > CYCLE_LIMIT) $fatal(1, "cycle limit reached before the end of the sequence");
  end

  // UNKNOWN BIT COUNT
  function automatic int unknown(logic [52:0] bits);
    int count = 0;
    foreach (bits[i]) if (bits[i] !== 1'b0 && bits[i] !== 1'b1) count++;
    return count;
  endfunction

  function automatic string unknown_names(logic [52:0] bits);
    string names = "";
    string fields[12] = '{"sen", "half", "clr", "valid", "ready", "busy", "overrange", "cal_error",
                          "code", "offset", "temperature", "alert"};
    int    lsbs[12]   = '{52, 51, 50, 49, 48, 47, 46, 45, 32, 17, 1, 0};
    int    msbs[12]   = '{52, 51, 50, 49, 48, 47, 46, 45, 44, 31, 16, 0};
    foreach (fields[k])
      if (unknown(bits & (((54'd1 << (msbs[k] + 1)) - 1) ^ ((54'd1 << lsbs[k]) - 1))) != 0)
        names = {names, " ", fields[k]};
    if (names.len() == 0) names = " none";
    return names;
  endfunction

  task automatic check(string where);
    int low, high;
    low  = unknown(outputs_low);
    high = unknown(outputs_high);
    checks += 2;
    unknown_bits += low + high;
    if (low + high != 0 && reports < REPORT_LIMIT) begin
      reports++;
      $display("unknown at %t (%s): latch-off unit%s, latch-on unit%s",
               $realtime, where, unknown_names(outputs_low), unknown_names(outputs_high));
    end
  endtask

  // Every clock cycle is checked in its middle once the first reset is applied.
  always @(negedge clk) if (checking) check("clock");

  // STIMULUS HELPERS
  localparam int SEN = 52, HALF = 51, CLR = 50, VALID = 49, READY = 48, BUSY = 47, ALERT = 0;

  task automatic wait_for(string what, int index, logic level, bit latch_on_unit = 1'b0);
    int count = 0;
    while ((latch_on_unit ? outputs_high[index] : outputs_low[index]) !== level) begin
      @(posedge clk);
      count++;
      if (count > WAIT_LIMIT) $fatal(1, "%s not seen within %0d cycles", what, WAIT_LIMIT);
    end
  endtask

  task automatic wait_ramp(logic half_level);
    int count = 0;
    while (!(outputs_low[SEN] === 1'b0 && outputs_low[CLR] === 1'b0 && outputs_low[BUSY] === 1'b1
             && outputs_low[HALF] === half_level && en_low === 1'b1)) begin
      @(posedge clk);
      count++;
      if (count > WAIT_LIMIT) $fatal(1, "no ramp with HALF %b within %0d cycles", half_level, WAIT_LIMIT);
    end
  endtask

  task automatic reset_low(int length, string what);
    #7.3;
    rst_n_low = 1'b0;
    #1 check({what, ", reset asserted"});
    repeat (length) @(posedge clk);
    #11.9;
    rst_n_low = 1'b1;
    #1 check({what, ", reset released"});
  endtask

  task automatic reset_in_ramp(logic half_level, int cycles, int length, string what);
    wait_ramp(half_level);
    repeat (cycles) @(posedge clk);
    if (outputs_low[SEN] !== 1'b0 || en_low !== 1'b1) $fatal(1, "%s ended before its reset", what);
    reset_low(length, what);
  endtask

  task automatic pulse_start();
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
  endtask

  task automatic pulse_calibrate();
    @(negedge clk) calibrate = 1'b1;
    @(negedge clk) calibrate = 1'b0;
  endtask

  task automatic write_word(logic [2:0] address, logic [15:0] value);
    @(negedge clk);
    cfg_write   = 1'b1;
    cfg_address = address;
    cfg_data    = value;
    @(negedge clk) cfg_write = 1'b0;
  endtask

  // A threshold at the bottom of the range raises the alert on every reading, so that reset
  // meets temperature and alert both set.
  task automatic set_outputs();
    write_word(3'd2, 16'h8000);
    write_word(3'd0, 16'd1234);
    write_word(3'd1, 16'hFF00);
    pulse_start();
    wait_for("valid", VALID, 1'b1);
    @(negedge clk);
    if (outputs_low[ALERT] !== 1'b1 || outputs_low[16:1] === 16'd0)
      $fatal(1, "temperature or alert not set before the reset");
  endtask

  // SEQUENCE
  initial begin
    $timeformat(-9, 1, " ns", 0);

    // The second unit's latch is left set by power-up.
    force unit_high.model.en = 1'b1;
    #5 release unit_high.model.en;

    // Power-up reset with no clock yet
    $display("power-up reset before any clock edge, latch off and latch on");
    #5;
    if (en_high !== 1'b1) $fatal(1, "latch-on unit: EN %b before reset", en_high);
    rst_n_low  = 1'b0;
    rst_n_high = 1'b0;
    #1 check("power-up, no clock");
    repeat (20) #(PERIOD) check("power-up, no clock");

    // Clock starts under reset
    checking = 1'b1;
    #13.7 clock_on = 1'b1;
    repeat (20) @(posedge clk);
    #11.9;
    rst_n_low  = 1'b1;
    rst_n_high = 1'b1;
    #1 check("power-up reset released");

    $display("calibration after power-up");
    wait_for("ready", READY, 1'b1);
    wait_for("ready of the latch-on unit", READY, 1'b1, 1'b1);
    pulse_start();
    wait_for("valid", VALID, 1'b1);

    $display("reset with temperature and alert set");
    set_outputs();
    reset_low(4, "temperature and alert set");

    $display("reset during an averaged calibration and during the arithmetic after a reading");
    wait_for("ready", READY, 1'b1);
    write_word(3'd4, 16'h0012);
    pulse_calibrate();
    repeat (3 * SETTLE) @(posedge clk);
    reset_low(3, "averaged calibration");
    wait_for("ready", READY, 1'b1);
    set_outputs();
    pulse_start();
    wait_ramp(1'b0);
    while (en_low === 1'b1) @(posedge clk);
    repeat (5) @(posedge clk);
    if (outputs_low[BUSY] !== 1'b1 || outputs_low[VALID] !== 1'b0) $fatal(1, "the reading ended before its reset");
    reset_low(2, "arithmetic after a reading");

    $display("reset during the V_PTAT/2 calibration ramp");
    wait_for("ready", READY, 1'b1);
    reset_low(4, "new calibration");
    reset_in_ramp(1'b1, 300, 3, "V_PTAT/2 ramp");

    $display("reset during the V_PTAT calibration ramp");
    reset_in_ramp(1'b0, 300, 3, "V_PTAT ramp");

    $display("reset during a measuring ramp");
    wait_for("ready", READY, 1'b1);
    temperature = 96.3;
    pulse_start();
    reset_in_ramp(1'b0, 500, 2, "measuring ramp");

    $display("reset while SEN is high");
    wait_for("SEN", SEN, 1'b1);
    repeat (SETTLE / 2) @(posedge clk);
    reset_low(1, "SEN high");

    $display("reset held for %0d cycles", LONG_RESET);
    temperature = -31.7;
    reset_in_ramp(1'b1, 10, LONG_RESET, "long reset");

    $display("reset shorter than a clock cycle");
    wait_for("SEN", SEN, 1'b1);
    @(posedge clk);
    #3.1 rst_n_low = 1'b0;
    #1 check("short reset");
    #7.7 rst_n_low = 1'b1;
    #1 check("short reset released");

    $display("calibration and one conversion after the last reset");
    wait_for("ready", READY, 1'b1);
    pulse_start();
    wait_for("valid", VALID, 1'b1);
    repeat (10) @(posedge clk);

    $display("%0d checks of both units", checks / 2);
    $display("unknown_bits = %0d", unknown_bits);
    $finish;
  end

endmodule
