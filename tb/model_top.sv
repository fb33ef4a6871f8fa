// Controller driving the real-number model of the analog macro, run by the model's command benches.

`timescale 1ns / 1ps

module model_top #(
  parameter real IREF_0         = 210.713e-9,
  parameter real IREF_1         = 549.07e-6,
  parameter real IREF_2         = -709.553e-9,
  parameter real IREF_3         = -6.59078e-9,
  parameter real IREF_4         = 30.5545e-12,
  parameter real IREF_5         = 681.825e-15,
  parameter real VPTAT_0        = 0.367896,
  parameter real VPTAT_1        = 3.23065e-3,
  parameter real VPTAT_2        = 964.091e-9,
  parameter real VPTAT_3        = -9.12106e-9,
  parameter real VPTAT_4        = 41.76e-12,
  parameter real VPTAT_5        = 1.05209e-12,
  parameter real HALF_RATIO     = 0.500001,
  parameter real DRAG           = 33.6029e-9,
  parameter real C_RAMP         = 26.0674e-12,
  parameter real BEND           = -41.3336e-6,
  parameter real LEAK_120       = 37.6287e-12,
  parameter real LEAK_DOUBLE    = 14.2328,
  parameter real START_DELAY    = 7.97762e-9,
  parameter real OFFSET         = 269e-6,
  parameter real DELAY_0        = 118.612e-9,
  parameter real DELAY_VTH      = -5.39012e-9,
  parameter real DELAY_TEMP     = 83.1685e-12,
  parameter real OVERDRIVE      = 355.817e-6,
  parameter real OVERDRIVE_TEMP = 4.79922e-3
);

  localparam real PERIOD     = 50.0;    // ns, 20 MHz
  localparam real CLOCK_HZ   = 20e6;
  localparam real RESET_END  = 201.5;   // ns, rst_n through its bridge as in the convert bench
  localparam int  WAIT_LIMIT = 40000;   // cycles for one calibration pair or one conversion

  logic        clk   = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic        calibrate   = 1'b0;
  logic        cfg_write   = 1'b0;
  logic [2:0]  cfg_address = '0;
  logic [15:0] cfg_data    = '0;
  logic        sen, half, clr, valid, ready, busy, overrange, cal_error, alert;
  logic [12:0] code;
  logic [14:0] offset;
  logic [15:0] temperature;
  logic        sen_pin, half_pin, clr_pin, en_pin, en;

  real model_temperature = 27.0;  // C
  real crossing_noise    = 0.0;

  always #(PERIOD / 2) clk = !clk;

  // CONTROLLER AND MODEL
  ladrem_ctrl controller (
    .clk, .rst_n, .start, .calibrate, .en, .cfg_write, .cfg_address, .cfg_data, .sen, .half, .clr, .code, .offset,
    .temperature, .valid, .ready, .busy, .overrange, .cal_error, .alert
  );

  ladrem_model #(
    .IREF_0(IREF_0), .IREF_1(IREF_1), .IREF_2(IREF_2), .IREF_3(IREF_3), .IREF_4(IREF_4), .IREF_5(IREF_5),
    .VPTAT_0(VPTAT_0), .VPTAT_1(VPTAT_1), .VPTAT_2(VPTAT_2), .VPTAT_3(VPTAT_3), .VPTAT_4(VPTAT_4),
    .VPTAT_5(VPTAT_5), .HALF_RATIO(HALF_RATIO), .DRAG(DRAG), .C_RAMP(C_RAMP), .BEND(BEND),
    .LEAK_120(LEAK_120), .LEAK_DOUBLE(LEAK_DOUBLE), .START_DELAY(START_DELAY), .OFFSET(OFFSET),
    .DELAY_0(DELAY_0), .DELAY_VTH(DELAY_VTH), .DELAY_TEMP(DELAY_TEMP), .OVERDRIVE(OVERDRIVE),
    .OVERDRIVE_TEMP(OVERDRIVE_TEMP)
  ) model (
    .sen(sen_pin), .half(half_pin), .clr(clr_pin), .temperature(model_temperature), .crossing_noise, .en(en_pin)
  );

  // BRIDGES
  // The convert bench's d_cosim model adds 1 ns and its dac_bridges 1 ns edges, so the macro's
  // pins move 1.5 ns after the controller's; EN reaches the controller 1 ns late.
  assign #1.5 sen_pin  = sen;
  assign #1.5 half_pin = half;
  assign #1.5 clr_pin  = clr;
  assign #1.0 en       = en_pin;

  // CROSSING NOISE
  // One value a conversion, taken from the file as SEN rises, ahead of the ramp.
  int  noise_file = 0;
  real noise_value;

  always @(posedge sen_pin)
    if (noise_file != 0) begin
      if ($fscanf(noise_file, "%f", noise_value) != 1) $fatal(1, "the noise file ran out");
      crossing_noise = noise_value;
    end

  // PULSE WIDTHS
  // SEN falling to EN falling at the macro's pins, in counts and unquantised. The last two pulses
  // before ready rises are the V_PTAT/2 and V_PTAT conversions of the last pair accepted, which
  // stand for every pair of an averaged calibration when the crossings have no noise.
  realtime sen_fell;
  real     width, previous_width, calibration_half, calibration_full;

  always @(negedge sen_pin) sen_fell = $realtime;

  always @(negedge en_pin)
    if (rst_n) begin
      previous_width = width;
      width = ($realtime - sen_fell) * 1e-9 * CLOCK_HZ;
    end

  // CONFIGURATION
  task automatic write_word(logic [2:0] address, int value);
    @(negedge clk);
    cfg_write   = 1'b1;
    cfg_address = address;
    cfg_data    = 16'(value);
    @(negedge clk) cfg_write = 1'b0;
  endtask

  // SEQUENCE
  // Each repeat resets the controller at calibrate_at and writes the trim words and MODE, which
  // reach the calibration after reset too late, as it takes k when it starts. With k above 0 a
  // calibration request follows the first calibration. The top then converts once at every
  // temperature from first to last. The first conversion starts at start_us.
  real calibrate_at, first, last, step, start_us, crossing;
  int  repeats, conversions, cycles, gain_word, offset_word, pairs_log2, readings_log2;
  string noise_name;

  task automatic wait_for(ref logic flag, input string what, input int limit = WAIT_LIMIT);
    for (cycles = 0; cycles < limit && !flag; cycles++) @(posedge clk);
    if (!flag) $fatal(1, "%s did not come within %0d cycles", what, limit);
  endtask

  initial begin
    if (!$value$plusargs("calibrate_at=%f", calibrate_at)) $fatal(1, "+calibrate_at is required");
    if (!$value$plusargs("first=%f", first)) first = calibrate_at;
    if (!$value$plusargs("last=%f", last)) last = first;
    if (!$value$plusargs("step=%f", step)) step = 1.0;
    if (!$value$plusargs("repeats=%d", repeats)) repeats = 1;
    if (!$value$plusargs("start_us=%f", start_us)) start_us = 180.0;
    if ($value$plusargs("noise=%s", noise_name)) begin
      noise_file = $fopen(noise_name, "r");
      if (noise_file == 0) $fatal(1, "cannot open %s", noise_name);
    end
    if (!$value$plusargs("gain_word=%d", gain_word)) gain_word = 0;
    if (!$value$plusargs("offset_word=%d", offset_word)) offset_word = 0;
    if (!$value$plusargs("pairs_log2=%d", pairs_log2)) pairs_log2 = 0;
    if (!$value$plusargs("readings_log2=%d", readings_log2)) readings_log2 = 0;
    if (step <= 0.0 || last < first || repeats < 1) $fatal(1, "bad sweep or repeat count");
    if (gain_word < -32768 || gain_word > 32767 || offset_word < -32768 || offset_word > 32767)
      $fatal(1, "a trim word lies outside 16 bits");
    if (pairs_log2 < 0 || pairs_log2 > 10 || readings_log2 < 0 || readings_log2 > 4)
      $fatal(1, "the averaging exponents lie outside 0 to 10 and 0 to 4");

    conversions = 0;
    for (int run = 0; run < repeats; run++) begin
      model_temperature = calibrate_at;
      rst_n = 1'b0;
      if (run == 0) #(RESET_END);
      else repeat (10) @(posedge clk);
      rst_n = 1'b1;
      repeat (10) @(posedge clk);
      write_word(3'd0, gain_word);
      write_word(3'd1, offset_word);
      write_word(3'd4, (readings_log2 << 4) | pairs_log2);
      wait_for(ready, "ready");
      if (pairs_log2 > 0) begin
        @(negedge clk) calibrate = 1'b1;
        @(negedge clk) calibrate = 1'b0;
        wait_for(ready, "ready of the averaged calibration", WAIT_LIMIT << pairs_log2);
      end
      calibration_half = previous_width;
      calibration_full = width;

      for (real celsius = first; celsius <= last + step / 2; celsius += step) begin
        model_temperature = celsius;
        if ($realtime < start_us * 1e3) #(start_us * 1e3 - $realtime);
        @(negedge clk) #1.5 start = 1'b1;
        #(PERIOD) start = 1'b0;
        wait_for(valid, "valid", WAIT_LIMIT << readings_log2);
        #1;
        crossing = (START_DELAY + model.ramp_time(model.tap_voltage(1'b0, celsius), celsius)) * CLOCK_HZ;
        $write("conversion %0d calibrated_at %0.3f temperature %0.3f code %0.1f offset %0.1f crossing %0.6f",
               run, calibrate_at, celsius, code / 2.0, $signed(offset) / 2.0, crossing);
        $display(" widths %0.6f %0.6f %0.6f flags %0d%0d%0d reading %0d alert %0d", calibration_half,
                 calibration_full, width, ready, overrange, cal_error, $signed(temperature), alert);
        conversions++;
      end
    end
    $display("done %0d", conversions);
    $finish;
  end

endmodule
