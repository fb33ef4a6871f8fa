`timescale 1ns / 1ps

module ctrl_tb;

  localparam real PERIOD      = 50.0;   // ns, 20 MHz
  localparam int  SETTLE      = 300;
  localparam int  OFFSET_MIN  = -64;
  localparam int  OFFSET_MAX  = 192;
  localparam int  COUNT_LIMIT = 8190;   // half counts
  localparam int  CODE_LIMIT  = 8191;
  localparam real NEVER       = -1.0;   // ramp override: comparator never trips
  localparam real NO_LATCH    = -2.0;   // ramp override: latch does not set
  localparam int  CYCLE_LIMIT = 400000;
  localparam int  RESULT_CYCLES = 80;  // from the end of a conversion to valid, three serial products
  localparam int  CALIBRATION_LIMIT = 2 * (SETTLE + COUNT_LIMIT / 2 + 50);

  logic        clk   = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic        en    = 1'b0;
  logic        calibrate   = 1'b0;
  logic        cfg_write   = 1'b0;
  logic [2:0]  cfg_address = '0;
  logic [15:0] cfg_data    = '0;
  logic        sen, half, clr, valid, ready, busy, overrange, cal_error, alert;
  logic [12:0] code;
  logic [14:0] offset;
  logic [15:0] temperature;

  int failures = 0;
  int cycle    = 0;

  ladrem_ctrl #(
    .SETTLE(SETTLE), .OFFSET_MIN(OFFSET_MIN), .OFFSET_MAX(OFFSET_MAX)
  ) dut (.*);

  always #(PERIOD / 2) clk = !clk;

  always @(posedge clk) begin
    cycle++;
    if (cycle > CYCLE_LIMIT) begin
      report("cycle limit reached");
      finish_run();
    end
  end

  task automatic report(string message);
    failures++;
    $display("FAIL at %t: %s", $realtime, message);
  endtask

  task automatic finish_run();
    $display("failures = %0d", failures);
    if (failures != 0) $fatal(1, "ctrl_tb failed");
    $finish;
  endtask

  // ANALOG STAND-IN
  // The latch sets on SEN and the ramp starts when SEN falls. The comparator
  // trips ramp * (HALF ? 0.5 : 1) + trip_delay after that, and CLR forces EN low.
  real ramp_counts = 800.0;   // full ramp at the present temperature, counts
  real trip_delay  = 183.37;  // comparator delay and offset, ns
  real clr_delay   = 1.7;     // CLR to EN low, ns
  real ramp_queue[$];         // overrides for the next conversions
  real this_ramp;

  int  generation = 0;
  bit  ramping    = 1'b0;
  bit  ramp_half;
  int  edges      = 0;        // clock edges seen while the ramp runs
  int  sen_rises  = 0;

  realtime sen_rise_time;

  always @(posedge sen) begin
    sen_rises++;
    sen_rise_time = $realtime;
    this_ramp = (ramp_queue.size() != 0) ? ramp_queue.pop_front() : ramp_counts;
    #2.3;
    if (sen && !clr && this_ramp != NO_LATCH) en = 1'b1;
  end

  always @(negedge sen)
    if (rst_n === 1'b1) begin
      if ($realtime - sen_rise_time != SETTLE * PERIOD)
        report($sformatf("SEN high for %.1f ns", $realtime - sen_rise_time));
      if (!en) begin
        record_conversion(half, 0, 1'b1);
      end else begin
        generation++;
        ramping   = 1'b1;
        ramp_half = half;
        edges     = 0;
        if (this_ramp >= 0.0)
          fork
            trip(generation, this_ramp * PERIOD * (half ? 0.5 : 1.0) + trip_delay);
          join_none
      end
    end

  always @(clk)
    if (ramping) edges++;

  task automatic trip(int id, real delay);
    real phase;
    #(delay);
    if (id != generation || !ramping) return;
    phase = $realtime - PERIOD / 2 * $floor($realtime / (PERIOD / 2));
    if (phase < 0.05 || phase > PERIOD / 2 - 0.05)
      report("stand-in trip coincides with a clock edge, choose other delays");
    ramping = 1'b0;
    en      = 1'b0;
    record_conversion(ramp_half, edges + 3, 1'b0);
  endtask

  // A conversion forced off by CLR has saturated, unless a reset is under way.
  always @(posedge clr) begin : force_off
    bit by_reset;
    by_reset = rst_n !== 1'b1;
    #(clr_delay);
    if (ramping) begin
      generation++;
      ramping = 1'b0;
      if (!by_reset) begin
        if (edges + 3 < COUNT_LIMIT)
          report($sformatf("CLR after %0d edges, before the count limit", edges));
        record_conversion(ramp_half, COUNT_LIMIT, 1'b1);
      end
    end
    en = 1'b0;
  end

  // HALF AND CLR RULES
  always @(half)
    if (en === 1'b1 && sen !== 1'b1)
      report("HALF changed while EN was high and SEN low");

  always @(negedge clr)
    if (en === 1'b1 && rst_n === 1'b1)
      report("CLR released while EN was high");

  always @(posedge sen)
    if (clr === 1'b1) report("SEN raised while CLR high");

  // REFERENCE MODEL
  // Conversion counts in half counts follow from the clock edges the stand-in
  // saw between the fall of SEN and the fall of EN. The three extra half
  // counts are the controller's synchroniser latency.
  bit pending_half      = 1'b0;
  int pending_units;
  bit pending_saturated;
  int model_offset      = 0;
  bit model_accept;
  int model_units;
  int model_code;
  bit model_overrange;
  int calibration_due   = -1;
  bit measurement_open  = 1'b0;
  int measurement_due;
  int valids            = 0;
  int measurements      = 0;
  int calibrations      = 0;

  task automatic record_conversion(bit is_half, int units, bit saturated);
    int difference;
    if (is_half) begin
      pending_half      = 1'b1;
      pending_units     = units;
      pending_saturated = saturated;
    end else if (pending_half) begin
      pending_half    = 1'b0;
      model_offset    = 2 * pending_units - units;
      model_accept    = !pending_saturated && !saturated
                        && model_offset >= 2 * OFFSET_MIN && model_offset <= 2 * OFFSET_MAX;
      calibration_due = cycle + 10;
      calibrations++;
    end else begin
      difference      = units - model_offset;
      model_units     = units;
      model_code      = difference < 0 ? 0 : (difference > CODE_LIMIT ? CODE_LIMIT : difference);
      model_overrange = saturated || difference < 0 || difference > CODE_LIMIT;
      if (measurement_open) report("previous conversion gave no valid");
      measurement_open = 1'b1;
      measurement_due  = cycle + RESULT_CYCLES;
      measurements++;
    end
  endtask

  function automatic int offset_value();
    return int'($signed(offset));
  endfunction

  always @(posedge clk) begin
    if (cycle == calibration_due) begin
      if (offset_value() - model_offset > 1 || model_offset - offset_value() > 1)
        report($sformatf("offset %0d, expected %0d half counts", offset_value(), model_offset));
      if (ready !== model_accept || cal_error !== !model_accept)
        report($sformatf("ready %b cal_error %b after a calibration the model %s",
                         ready, cal_error, model_accept ? "accepts" : "rejects"));
    end

    if (measurement_open && cycle > measurement_due) begin
      report("conversion ended without valid");
      measurement_open = 1'b0;
    end

    if (valid === 1'b1) begin
      valids++;
      if (!measurement_open) report("valid without a conversion");
      measurement_open = 1'b0;
      if (int'(code) - model_code > 1 || model_code - int'(code) > 1)
        report($sformatf("code %0d, expected %0d half counts", code, model_code));
      if (overrange !== model_overrange)
        report($sformatf("overrange %b, expected %b", overrange, model_overrange));
      if (ready !== 1'b1) report("valid while not ready");
    end
  end

  // STIMULUS HELPERS
  task automatic wait_cycles(int count);
    repeat (count) @(posedge clk);
  endtask

  task automatic reset_pulse(int length);
    #7.31;
    rst_n = 1'b0;
    pending_half = 1'b0;
    #1;
    if (clr !== 1'b1 || sen !== 1'b0 || ready !== 1'b0 || valid !== 1'b0)
      report("outputs not in reset state during reset");
    wait_cycles(length);
    if (en === 1'b0 && half !== 1'b1)
      report("HALF not high at the end of a reset with the latch off");
    #11.9;
    rst_n = 1'b1;
  endtask

  task automatic pulse_start();
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
  endtask

  task automatic wait_ready(int limit);
    int count = 0;
    while (ready !== 1'b1 && count < limit) begin
      @(posedge clk);
      count++;
    end
    if (ready !== 1'b1) report("calibration not accepted in time");
  endtask

  task automatic wait_cal_error(int limit);
    int count = 0;
    while (cal_error !== 1'b1 && count < limit) begin
      @(posedge clk);
      count++;
    end
    if (cal_error !== 1'b1) report("calibration not rejected in time");
  endtask

  task automatic wait_valid(int limit);
    int count = 0;
    while (valid !== 1'b1 && count < limit) begin
      @(posedge clk);
      count++;
    end
    if (valid !== 1'b1) report("no valid in time");
    @(posedge clk);
  endtask

  task automatic wait_ramp(int edge_count);
    int count = 0;
    while (!(ramping && edges >= edge_count) && count < 20000) begin
      @(posedge clk);
      count++;
    end
    if (!ramping) report("ramp did not start");
  endtask

  task automatic wait_full_ramp(int edge_count);
    int count = 0;
    while (!(ramping && !ramp_half && edges >= edge_count) && count < CALIBRATION_LIMIT) begin
      @(posedge clk);
      count++;
    end
    if (!ramping) report("full calibration ramp did not start");
  endtask

  // Ideal check against the stand-in's real-valued timing. Quantisation of
  // the three counts can add up to just under one count.
  task automatic check_ideal_offset();
    real expected, measured;
    expected = trip_delay / PERIOD + 1.0;
    measured = offset_value() / 2.0;
    if (measured - expected >= 1.0 || expected - measured >= 1.0)
      report($sformatf("offset %.1f counts, ideal %.3f", measured, expected));
  endtask

  task automatic convert(real ramp);
    real measured;
    ramp_counts = ramp;
    pulse_start();
    wait_valid(SETTLE + COUNT_LIMIT / 2 + RESULT_CYCLES + 50);
    measured = code / 2.0;
    $display("  ramp %8.3f counts, code %7.1f, overrange %b", ramp, measured, overrange);
    if (measured - ramp >= 1.0 || ramp - measured >= 1.0 || overrange)
      report($sformatf("code %.1f counts, ideal %.3f", measured, ramp));
  endtask

  // TEST SEQUENCE
  real temperature_ramps[5] = '{652.37, 744.61, 851.13, 997.87, 713.29};
  int  rises_before, valids_before;

  initial begin
    // Normal calibration and conversions
    $timeformat(-9, 1, " ns", 0);
    $display("case 1: calibration and conversions");
    ramp_counts = 781.37;
    #173.1;
    if (half !== 1'b1) report("HALF unknown or low in the power-up reset");
    rst_n = 1'b1;
    repeat (5) begin
      pulse_start();
      wait_cycles(SETTLE / 2);
    end
    wait_ready(CALIBRATION_LIMIT);
    $display("  offset %.1f counts", offset_value() / 2.0);
    check_ideal_offset();
    if (sen_rises != 2) report($sformatf("%0d conversions in one calibration", sen_rises));
    foreach (temperature_ramps[i]) convert(temperature_ramps[i]);

    trip_delay = 2417.11;
    reset_pulse(4);
    wait_ready(CALIBRATION_LIMIT);
    $display("  offset %.1f counts", offset_value() / 2.0);
    check_ideal_offset();
    foreach (temperature_ramps[i]) convert(temperature_ramps[i]);
    trip_delay = 183.37;

    // Calibration failures
    $display("case 2a: threshold near 0 during the first half conversion");
    ramp_counts = 652.37;
    ramp_queue  = '{0.0};
    reset_pulse(4);
    rises_before = sen_rises;
    wait_cal_error(CALIBRATION_LIMIT);
    $display("  rejected offset %.1f counts", offset_value() / 2.0);
    if (ready !== 1'b0) report("ready after a rejected calibration");
    if (offset_value() > 2 * OFFSET_MIN) report("offset not below the window");
    wait_ready(CALIBRATION_LIMIT);
    if (cal_error !== 1'b0) report("cal_error kept after an accepted calibration");
    if (sen_rises - rises_before != 4) report("calibration not repeated once");
    check_ideal_offset();
    convert(701.73);

    $display("case 2b: half conversion never trips");
    ramp_queue = '{NEVER};
    reset_pulse(4);
    wait_cal_error(CALIBRATION_LIMIT + COUNT_LIMIT);
    $display("  rejected offset %.1f counts", offset_value() / 2.0);
    if (ready !== 1'b0) report("ready after a rejected calibration");
    wait_ready(CALIBRATION_LIMIT);
    check_ideal_offset();
    convert(880.19);

    $display("case 2c: full conversion never trips");
    ramp_queue = '{652.37, NEVER};
    reset_pulse(4);
    wait_cal_error(CALIBRATION_LIMIT + COUNT_LIMIT);
    $display("  rejected offset %.1f counts", offset_value() / 2.0);
    if (ready !== 1'b0 || overrange !== 1'b1) report("overranged full conversion not flagged");
    wait_ready(CALIBRATION_LIMIT);
    check_ideal_offset();
    convert(790.41);

    // The offset of this pair lies inside the window, only the overrange rejects it.
    $display("case 2d: slow ramp, full conversion overranged, offset inside the window");
    ramp_queue = '{4100.13, 4100.13};
    reset_pulse(4);
    wait_cal_error(CALIBRATION_LIMIT + COUNT_LIMIT);
    $display("  rejected offset %.1f counts", offset_value() / 2.0);
    if (ready !== 1'b0) report("ready after a rejected calibration");
    if (offset_value() < 2 * OFFSET_MIN || offset_value() > 2 * OFFSET_MAX)
      report("case 2d offset outside the window, the case tests nothing");
    wait_ready(CALIBRATION_LIMIT);
    check_ideal_offset();
    convert(666.66);

    $display("case 2e: latch does not set during calibration");
    ramp_queue = '{NO_LATCH, NO_LATCH};
    reset_pulse(4);
    wait_cal_error(CALIBRATION_LIMIT);
    $display("  rejected offset %.1f counts", offset_value() / 2.0);
    if (ready !== 1'b0) report("ready after a rejected calibration");
    wait_ready(CALIBRATION_LIMIT);
    check_ideal_offset();
    convert(777.77);

    // Reset in the middle of conversions
    $display("case 3a: reset while counting a conversion");
    ramp_counts = 905.47;
    pulse_start();
    wait_ramp(900);
    reset_pulse(5);
    wait_ready(CALIBRATION_LIMIT);
    check_ideal_offset();
    convert(755.55);

    $display("case 3b: reset during the full calibration conversion, slow CLR");
    clr_delay = 333.3;
    reset_pulse(3);
    wait_full_ramp(400);
    reset_pulse(2);
    wait_ready(CALIBRATION_LIMIT);
    check_ideal_offset();
    convert(820.02);
    clr_delay = 1.7;

    $display("case 3c: reset while SEN is high");
    pulse_start();
    wait_cycles(SETTLE / 2);
    reset_pulse(3);
    wait_ready(CALIBRATION_LIMIT);
    check_ideal_offset();
    convert(690.09);

    // Start while busy
    $display("case 4: start while busy");
    ramp_counts   = 760.01;
    rises_before  = sen_rises;
    valids_before = valids;
    pulse_start();
    wait_cycles(SETTLE / 2);
    pulse_start();
    wait_ramp(300);
    pulse_start();
    wait_valid(SETTLE + COUNT_LIMIT / 2 + RESULT_CYCLES);
    wait_cycles(2 * SETTLE);
    if (sen_rises - rises_before != 1 || valids - valids_before != 1)
      report($sformatf("%0d conversions and %0d valids for one accepted start",
                       sen_rises - rises_before, valids - valids_before));
    convert(760.01);

    // Flagged conversions
    $display("case 5: conversions that must be flagged");
    ramp_queue = '{NEVER};
    pulse_start();
    wait_valid(SETTLE + COUNT_LIMIT / 2 + RESULT_CYCLES + 50);
    $display("  never trips: code %.1f, overrange %b", code / 2.0, overrange);
    if (overrange !== 1'b1) report("saturated count not flagged");
    ramp_queue = '{NO_LATCH};
    pulse_start();
    wait_valid(SETTLE + RESULT_CYCLES + 50);
    $display("  latch not set: code %.1f, overrange %b", code / 2.0, overrange);
    if (overrange !== 1'b1) report("missing latch not flagged");
    convert(800.8);

    wait_cycles(20);
    $display("%0d calibrations, %0d conversions, %0d valids", calibrations, measurements, valids);
    finish_run();
  end

endmodule
