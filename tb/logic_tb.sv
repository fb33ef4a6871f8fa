`timescale 1ns / 1ps

module logic_tb;

  localparam real PERIOD      = 50.0;     // ns, 20 MHz
  localparam real CLOCK_HZ    = 20.0e6;
  localparam int  SETTLE      = 400;
  localparam int  OFFSET_MIN  = -64;      // counts
  localparam int  OFFSET_MAX  = 192;
  localparam int  COUNT_LIMIT = 8190;     // half counts
  localparam int  CODE_LIMIT  = 8191;
  localparam int  CYCLE_LIMIT = 3000000;
  localparam int  WAIT_LIMIT  = 40000;    // cycles, two rejected calibrations that saturate
  localparam int  DUE_CYCLES  = 10;       // from the end of a conversion to its result

  // Slow ramp for the overrange cases: its full ramp at 27 C is 4100 counts. Every parameter
  // that sets the crossing is given, so the case does not follow the typical model's values.
  localparam real SLOW_IREF   = 200.0e-9;
  localparam real SLOW_VPTAT  = 0.4;
  localparam real SLOW_C_RAMP = 102.5e-12;

  logic        clk   = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic        en, en_typical, en_slow;
  logic        sen, half, clr, valid, ready, busy, overrange, cal_error;
  logic [12:0] code;
  logic [14:0] offset;
  real         temperature    = 27.0;
  real         crossing_noise = 0.0;
  bit          slow_ramp      = 1'b0;

  int failures = 0;
  int checks   = 0;
  int cycle    = 0;

  ladrem_ctrl #(
    .SETTLE(SETTLE), .OFFSET_MIN(OFFSET_MIN), .OFFSET_MAX(OFFSET_MAX)
  ) dut (.*);

  ladrem_model model (
    .sen, .half, .clr, .temperature, .crossing_noise, .en(en_typical)
  );

  ladrem_model #(
    .IREF_0(SLOW_IREF), .IREF_1(0.0), .IREF_2(0.0), .IREF_3(0.0),
    .VPTAT_0(SLOW_VPTAT), .VPTAT_1(1.0 / 300.15), .VPTAT_2(0.0), .VPTAT_3(0.0),
    .HALF_RATIO(0.5), .C_RAMP(SLOW_C_RAMP), .BEND(0.0), .LEAK_120(0.0), .OFFSET(0.0),
    .DELAY_0(150.0e-9), .DELAY_VTH(0.0), .DELAY_TEMP(0.0), .OVERDRIVE(0.0)
  ) slow_model (
    .sen, .half, .clr, .temperature, .crossing_noise(0.0), .en(en_slow)
  );

  // The two models see the same SEN, HALF and CLR. The bench switches between them only
  // while both latches are in the same state.
  assign en = slow_ramp ? en_slow : en_typical;

  always #(PERIOD / 2) clk = !clk;

  always @(posedge clk) begin
    cycle++;
    if (cycle > CYCLE_LIMIT) $fatal(1, "cycle limit reached before the end of the sequence");
  end

  // CHECK HELPERS
  task automatic check(bit good, string message);
    checks++;
    if (!good) begin
      failures++;
      $display("FAIL at %t: %s", $realtime, message);
    end
  endtask

  function automatic int clip(int difference);
    return difference < 0 ? 0 : (difference > CODE_LIMIT ? CODE_LIMIT : difference);
  endfunction

  function automatic int offset_value();
    return int'($signed(offset));
  endfunction

  function automatic int wrap15(int value);
    return int'($signed(15'(value)));
  endfunction

  // FAULT INJECTION ON THE TYPICAL MODEL
  // Each action acts on one conversion. It is taken at the rise of SEN and undone at the
  // next rise, except the latch's own output, which is let go once SEN has fallen.
  typedef enum int {NORMAL, NOISE, VTH_ZERO, NEVER_TRIPS, NO_LATCH} action_kind_t;
  typedef struct {
    action_kind_t kind;
    real          value;  // s, for NOISE
  } action_t;

  action_t actions[$];
  action_kind_t active = NORMAL;

  task automatic queue_action(action_kind_t kind, real value = 0.0);
    action_t action;
    action.kind  = kind;
    action.value = value;
    actions.push_back(action);
  endtask

  task automatic take_action();
    action_t action;
    release model.threshold;
    release model.cmp;
    crossing_noise = 0.0;
    active = NORMAL;
    if (actions.size() == 0) return;
    action = actions.pop_front();
    active = action.kind;
    case (action.kind)
      NOISE:       crossing_noise = action.value;
      VTH_ZERO:    force model.threshold = 0.0;
      NEVER_TRIPS: force model.cmp = 1'b0;
      NO_LATCH:    force model.en = 1'b0;
      default:     ;
    endcase
  endtask

  // CONVERSION MONITOR
  // The count of a conversion is ceil(2 f t) + 2 half counts, t being the time from the
  // fall of SEN to the fall of EN: EN is sampled on both edges, and the two samples taken
  // before SEN falls are counted. A fall within 2 ps of an edge may be counted either way.
  int  sen_rises = 0;
  int  valids    = 0;
  bit  ramping   = 1'b0;
  bit  ramp_half;
  real ramp_start;

  real sen_rise_time;
  real plain_trip;  // s, of the last conversion of the typical model with no action

  always @(posedge sen) begin
    sen_rises++;
    sen_rise_time = $realtime;
    check(clr !== 1'b1, "SEN raised while CLR high");
    take_action();
  end

  always @(negedge sen) begin
    if (active == NO_LATCH) begin
      #1;
      release model.en;
    end
  end

  always @(negedge sen)
    if (rst_n === 1'b1) begin
      check($realtime - sen_rise_time == SETTLE * PERIOD,
            $sformatf("SEN high for %.1f ns", $realtime - sen_rise_time));
      if (en === 1'b1) begin
        ramping    = 1'b1;
        ramp_half  = half;
        ramp_start = $realtime;
      end else begin
        record_conversion(half, 0, 0, 1'b1, 0.0, 0.0);
      end
    end

  always @(negedge en)
    if (ramping && rst_n === 1'b1) begin
      real trip, crossing, exact;
      int  low, high;
      ramping  = 1'b0;
      trip     = ($realtime - ramp_start) * 1.0e-9;
      crossing = slow_ramp ? slow_model.rise_time : model.rise_time + crossing_noise;
      exact    = 2.0 * CLOCK_HZ * trip;
      low      = int'($ceil(exact - 2.0e-12 * CLOCK_HZ)) + 2;
      high     = int'($ceil(exact + 2.0e-12 * CLOCK_HZ)) + 2;
      if (active == NORMAL && !slow_ramp && clr !== 1'b1) plain_trip = trip;
      if (clr === 1'b1 || low >= COUNT_LIMIT)
        record_conversion(ramp_half, COUNT_LIMIT, COUNT_LIMIT, 1'b1, 0.0, 0.0);
      else
        record_conversion(ramp_half, low, high > COUNT_LIMIT ? COUNT_LIMIT : high, 1'b0, trip, crossing);
    end

  always @(negedge rst_n) begin
    ramping          = 1'b0;
    pending_half     = 1'b0;
    measurement_open = 1'b0;
    calibration_due  = -1;
  end

  // REFERENCE
  // The expected code is the count at the model's crossing of VTH plus the model's comparator
  // delay, less the real-valued offset 2 t_half - t_full of the two calibration trips. With
  // the same delay at both thresholds and an undisturbed calibration it is the crossing count.
  bit  pending_half = 1'b0;
  int  half_low, half_high;
  bit  half_saturated;
  real half_trip;

  bit  calibrated = 1'b0;          // an offset has been predicted since the last reset
  int  offset_low, offset_high;    // half counts
  bit  accept_low, accept_high;
  real offset_counts;              // real-valued, when both conversions tripped
  bit  offset_timed;
  int  calibration_due = -1;
  int  accepted  = 0;
  int  rejected  = 0;

  bit  measurement_open = 1'b0;
  int  measurement_due;
  int  code_low, code_high;
  bit  overrange_low, overrange_high;
  bit  reading_timed;
  real reading_expected, reading_crossing;
  int  readings       = 0;
  int  timed_readings = 0;
  real worst_error    = 0.0;

  function automatic bit accepts(int value, bit saturated_pair);
    return !saturated_pair && value >= 2 * OFFSET_MIN && value <= 2 * OFFSET_MAX;
  endfunction

  function automatic bit flags(int difference, bit saturated);
    return saturated || difference < 0 || difference > CODE_LIMIT;
  endfunction

  task automatic record_conversion(bit is_half, int low, int high, bit saturated, real trip, real crossing);
    if (is_half) begin
      pending_half   = 1'b1;
      half_low       = low;
      half_high      = high;
      half_saturated = saturated;
      half_trip      = saturated ? -1.0 : trip;
    end else if (pending_half) begin
      pending_half  = 1'b0;
      offset_low    = 2 * half_low - high;
      offset_high   = 2 * half_high - low;
      accept_low    = accepts(offset_low, half_saturated || saturated);
      accept_high   = accepts(offset_high, half_saturated || saturated);
      offset_timed  = !half_saturated && !saturated;
      offset_counts = offset_timed ? CLOCK_HZ * (2.0 * half_trip - trip) : 0.0;
      calibration_due = cycle + DUE_CYCLES;
      calibrated      = 1'b1;
    end else begin
      check(!measurement_open, "a conversion started before the last one gave valid");
      check(calibrated, "a measuring conversion ran before any calibration");
      code_low         = clip(low - offset_high);
      code_high        = clip(high - offset_low);
      overrange_low    = flags(low - offset_high, saturated);
      overrange_high   = flags(high - offset_low, saturated);
      reading_timed    = !saturated && offset_timed && !overrange_low && !overrange_high;
      reading_crossing = CLOCK_HZ * crossing;
      reading_expected = CLOCK_HZ * trip - offset_counts;
      measurement_open = 1'b1;
      measurement_due  = cycle + DUE_CYCLES;
    end
  endtask

  always @(posedge clk) begin
    if (cycle == calibration_due) begin
      check(offset_value() >= wrap15(offset_low) && offset_value() <= wrap15(offset_high),
            $sformatf("offset %0d half counts, expected %0d to %0d", offset_value(), offset_low, offset_high));
      if (accept_low == accept_high) begin
        check(ready === accept_low && cal_error === !accept_low,
              $sformatf("ready %b cal_error %b, the offset of %0d half counts is %s", ready, cal_error,
                        offset_low, accept_low ? "accepted" : "rejected"));
        if (accept_low) accepted++;
        else            rejected++;
      end
      $display("  calibration at %7.2f C: offset %6.1f counts, %s", temperature, offset_value() / 2.0,
               ready === 1'b1 ? "accepted" : "rejected");
      // The offset holds one count of synchroniser latency, and its quantisation lies
      // between -0.5 and +1 count.
      if (offset_timed) begin
        real error;
        error = offset_value() / 2.0 - offset_counts - 1.25;
        check(error > -0.75 && error < 0.75,
              $sformatf("offset %.1f counts against %.3f from the model's trips and one count of latency",
                        offset_value() / 2.0, offset_counts + 1.0));
      end
      if (ready === 1'b1) check(busy === 1'b0, "busy after an accepted calibration");
    end

    if (measurement_open && cycle > measurement_due) begin
      check(1'b0, "conversion ended without valid");
      measurement_open = 1'b0;
    end

    if (valid === 1'b1) begin
      valids++;
      check(measurement_open, "valid without a measuring conversion");
      check(ready === 1'b1, "valid while not ready");
      if (measurement_open) begin
        measurement_open = 1'b0;
        readings++;
        check(int'(code) >= code_low && int'(code) <= code_high,
              $sformatf("code %0d half counts, expected %0d to %0d", code, code_low, code_high));
        if (overrange_low == overrange_high)
          check(overrange === overrange_low, $sformatf("overrange %b, expected %b", overrange, overrange_low));
        if (reading_timed) begin
          real error;
          error = code / 2.0 - reading_expected;
          timed_readings++;
          if (error > worst_error || -error > worst_error) worst_error = error < 0.0 ? -error : error;
          check(error > -1.0 && error < 1.0,
                $sformatf("code %.1f counts, expected %.3f from the model's crossing", code / 2.0, reading_expected));
          $display("  %7.2f C: code %7.1f, crossing %9.3f, expected %9.3f counts", temperature, code / 2.0,
                   reading_crossing, reading_expected);
        end else begin
          $display("  %7.2f C: code %7.1f, overrange %b", temperature, code / 2.0, overrange);
        end
      end
    end
  end

  // SEQUENCE RULES
  always @(half)
    check(!(en === 1'b1 && sen !== 1'b1), "HALF changed while EN was high and SEN low");

  always @(negedge clr)
    if (rst_n === 1'b1) check(en !== 1'b1, "CLR released while EN was high");

  // STIMULUS HELPERS
  task automatic wait_cycles(int count);
    repeat (count) @(posedge clk);
  endtask

  task automatic wait_until(string what, ref logic signal, input int limit = WAIT_LIMIT);
    int count = 0;
    while (signal !== 1'b1 && count < limit) begin
      @(posedge clk);
      count++;
    end
    check(signal === 1'b1, {what, " not seen in time"});
  endtask

  task automatic wait_ready();
    wait_until("ready", ready);
    wait_cycles(DUE_CYCLES + 2);
  endtask

  task automatic wait_cal_error();
    wait_until("cal_error", cal_error);
    wait_cycles(DUE_CYCLES + 2);
  endtask

  task automatic wait_ramp(bit half_level);
    int count = 0;
    while (!(ramping && ramp_half == half_level) && count < WAIT_LIMIT) begin
      @(posedge clk);
      count++;
    end
    check(ramping && ramp_half == half_level, $sformatf("no ramp with HALF %b", half_level));
  endtask

  task automatic reset_pulse(int length);
    #7.31;
    rst_n = 1'b0;
    #1;
    check(clr === 1'b1 && sen === 1'b0 && ready === 1'b0 && valid === 1'b0 && busy === 1'b1,
          "outputs not in their reset state");
    wait_cycles(length);
    #11.9;
    rst_n = 1'b1;
  endtask

  task automatic reset_in_ramp(bit half_level, int cycles, int length);
    wait_ramp(half_level);
    wait_cycles(cycles);
    check(ramping, $sformatf("the ramp with HALF %b ended before the reset", half_level));
    reset_pulse(length);
  endtask

  task automatic pulse_start();
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
  endtask

  task automatic select_ramp(bit slow);
    int count = 0;
    while (en_slow !== en_typical && count < WAIT_LIMIT) begin
      @(posedge clk);
      count++;
    end
    check(en_slow === en_typical, "the two models' latches never agreed");
    slow_ramp = slow;
  endtask

  task automatic calibrate(real celsius);
    temperature = celsius;
    reset_pulse(4);
    wait_ready();
  endtask

  task automatic read(real celsius);
    int valids_at_start;
    valids_at_start = valids;
    temperature     = celsius;
    pulse_start();
    wait_until("valid", valid);
    wait_cycles(2);
    check(valids == valids_at_start + 1, "not exactly one valid for one start");
  endtask

  // The trip is placed by its noise input so that the count is the target, in half counts.
  // It needs a conversion with no action at the same temperature just before.
  task automatic read_count(int target);
    queue_action(NOISE, (target - 2.5) / (2.0 * CLOCK_HZ) - plain_trip);
    read(temperature);
  endtask

  task automatic expect_accepted(string what);
    check(ready === 1'b1 && cal_error === 1'b0, {what, ": calibration not accepted"});
  endtask

  task automatic expect_rejected(string what, int rejected_at_start);
    check(rejected > rejected_at_start && ready === 1'b0 && cal_error === 1'b1, {what, ": calibration not rejected"});
  endtask

  // TEST SEQUENCE
  real sweep[17] = '{-40.0, -29.3, -19.1, -10.7, 0.4, 9.8, 20.3, 31.1, 39.6, 50.2,
                     59.4, 70.7, 80.1, 90.6, 100.3, 109.8, 120.0};
  int  rejected_before, rises_before, valids_before, base, window_edge, half_steps, accepted_steps,
       rejected_steps;

  initial begin
    $timeformat(-9, 1, " ns", 0);

    $display("case 1: calibration at 27 C, readings from -40 to 120 C");
    #173.1;
    rst_n = 1'b1;
    wait_ready();
    expect_accepted("case 1");
    foreach (sweep[i]) read(sweep[i]);

    $display("case 2: calibration at -40 C and at 120 C, readings at both ends");
    calibrate(-40.0);
    expect_accepted("case 2 at -40 C");
    read(119.7);
    read(25.3);
    calibrate(120.0);
    expect_accepted("case 2 at 120 C");
    read(-39.8);
    read(64.1);

    $display("case 3: VTH near 0 in the first V_PTAT/2 conversion");
    temperature     = 27.0;
    rejected_before = rejected;
    queue_action(VTH_ZERO);
    reset_pulse(4);
    wait_cal_error();
    expect_rejected("case 3", rejected_before);
    check(offset_value() < 2 * OFFSET_MIN, "case 3: offset not below the window");
    wait_ready();
    expect_accepted("case 3, repeated calibration");
    read(43.3);

    $display("case 4: V_PTAT/2 conversion never trips");
    temperature     = -12.9;
    rejected_before = rejected;
    queue_action(NEVER_TRIPS);
    reset_pulse(4);
    wait_cal_error();
    expect_rejected("case 4", rejected_before);
    wait_ready();
    expect_accepted("case 4, repeated calibration");
    read(-12.9);

    $display("case 5: V_PTAT conversion overranged, offset inside the window");
    temperature     = 27.0;
    rejected_before = rejected;
    select_ramp(1'b1);
    reset_pulse(4);
    wait_cal_error();
    expect_rejected("case 5", rejected_before);
    check(offset_value() >= 2 * OFFSET_MIN && offset_value() <= 2 * OFFSET_MAX,
          "case 5: offset outside the window, so the case does not test the overrange");
    check(overrange === 1'b1, "case 5: overranged calibration not flagged");
    wait_until("SEN", sen);
    select_ramp(1'b0);
    wait_ready();
    expect_accepted("case 5, repeated calibration");
    read(88.8);

    $display("case 6: latch not set in one calibration conversion, offset inside the window");
    temperature = 27.0;
    for (int side = 0; side < 2; side++) begin
      rejected_before = rejected;
      queue_action(side == 0 ? NO_LATCH : VTH_ZERO);
      queue_action(side == 0 ? VTH_ZERO : NO_LATCH);
      reset_pulse(4);
      wait_cal_error();
      expect_rejected("case 6", rejected_before);
      check(offset_value() >= 2 * OFFSET_MIN && offset_value() <= 2 * OFFSET_MAX,
            "case 6: offset outside the window, so the case does not test the missing latch");
      wait_ready();
      expect_accepted("case 6, repeated calibration");
    end
    read(27.0);

    // A trip moved by 25 ns moves its count by exactly one half count, which is two half
    // counts of offset for the V_PTAT/2 conversion and one for the V_PTAT conversion.
    $display("case 7: offsets at the edges of the window");
    calibrate(5.5);
    base = offset_low;
    for (int side = 0; side < 2; side++) begin
      window_edge    = side == 0 ? 2 * OFFSET_MAX : 2 * OFFSET_MIN;
      accepted_steps = 0;
      rejected_steps = 0;
      half_steps     = (window_edge - base + 4) / 2;
      for (int k = 0; k <= 8; k++) begin
        rejected_before = rejected;
        queue_action(NOISE, half_steps * 25.0e-9);
        queue_action(NOISE, k * 25.0e-9);
        reset_pulse(3);
        wait_ready();
        if (rejected > rejected_before) rejected_steps++;
        else                            accepted_steps++;
      end
      check(accepted_steps != 0 && rejected_steps != 0,
            $sformatf("case 7: the sweep did not straddle the edge at %0d half counts", window_edge));
    end
    calibrate(5.5);
    read(5.5);

    $display("case 8: reset in the middle of conversions");
    temperature = 5.5;
    reset_pulse(3);
    wait_until("SEN", sen);
    wait_cycles(SETTLE / 2);
    reset_pulse(2);
    reset_in_ramp(1'b1, 200, 5);
    reset_in_ramp(1'b0, 300, 1);
    wait_ready();
    expect_accepted("case 8, calibration after resets");
    read(-22.2);
    temperature = 101.1;
    pulse_start();
    reset_in_ramp(1'b0, 500, 4);
    wait_ready();
    expect_accepted("case 8, calibration after a reset in a measuring conversion");
    read(101.1);

    $display("case 9: start while busy");
    rises_before  = sen_rises;
    valids_before = valids;
    reset_pulse(2);
    repeat (3) begin
      wait_cycles(SETTLE / 2);
      pulse_start();
    end
    wait_ready();
    check(sen_rises - rises_before == 2 && valids == valids_before,
          $sformatf("case 9: %0d conversions and %0d valids in a calibration with starts",
                    sen_rises - rises_before, valids - valids_before));
    rises_before = sen_rises;
    temperature  = 61.7;
    pulse_start();
    wait_cycles(SETTLE / 2);
    pulse_start();
    wait_ramp(1'b0);
    wait_cycles(200);
    pulse_start();
    wait_until("valid", valid);
    wait_cycles(SETTLE);
    check(sen_rises - rises_before == 1 && valids == valids_before + 1,
          $sformatf("case 9: %0d conversions and %0d valids for one accepted start",
                    sen_rises - rises_before, valids - valids_before));

    $display("case 10: comparator never trips, latch never sets");
    queue_action(NEVER_TRIPS);
    read(27.0);
    check(overrange === 1'b1, "case 10: saturated count not flagged");
    queue_action(NO_LATCH);
    read(27.0);
    check(overrange === 1'b1, "case 10: missing latch not flagged");
    read(-3.3);
    check(overrange === 1'b0, "case 10: overrange kept after a good reading");

    $display("case 11: overrange and clipping");
    select_ramp(1'b1);
    read(-40.0);
    check(overrange === 1'b0 && code > 13'd6000, "case 11: long ramp under the limit flagged or short");
    read(60.0);
    check(overrange === 1'b1, "case 11: slow ramp past the limit not flagged");
    select_ramp(1'b0);
    queue_action(NOISE, -0.3e-6);
    calibrate(27.0);
    expect_accepted("case 11, negative offset");
    check(offset_value() < 0, "case 11: offset not negative, so the code cannot clip high");
    queue_action(NEVER_TRIPS);
    read(27.0);
    check(code === 13'(CODE_LIMIT) && overrange === 1'b1, "case 11: code not clipped at 4095.5");
    queue_action(NOISE, 4.0e-6);
    calibrate(27.0);
    expect_accepted("case 11, large offset");
    queue_action(VTH_ZERO);
    read(27.0);
    check(code === 13'd0 && overrange === 1'b1, "case 11: code not clipped at 0");
    read(77.7);

    $display("case 12: counts and codes at their limits");
    calibrate(33.3);
    read(33.3);
    read_count(COUNT_LIMIT - 1);
    check(overrange === 1'b0, "case 12: count one under the limit flagged");
    read_count(COUNT_LIMIT);
    check(overrange === 1'b1, "case 12: count at the limit not flagged");
    queue_action(NOISE, -0.3e-6);
    calibrate(33.3);
    read(33.3);
    read_count(CODE_LIMIT + offset_value());
    check(code === 13'(CODE_LIMIT) && overrange === 1'b0, "case 12: code of 4095.5 flagged or moved");
    read_count(CODE_LIMIT + offset_value() + 1);
    check(code === 13'(CODE_LIMIT) && overrange === 1'b1, "case 12: code over 4095.5 not clipped");
    queue_action(NOISE, 4.0e-6);
    calibrate(33.3);
    read(33.3);
    read_count(offset_value());
    check(code === 13'd0 && overrange === 1'b0, "case 12: code of 0 flagged or moved");
    read_count(offset_value() - 1);
    check(code === 13'd0 && overrange === 1'b1, "case 12: code under 0 not clipped");

    wait_cycles(20);
    check(timed_readings >= 30, $sformatf("only %0d readings against the model's crossing", timed_readings));
    $display("%0d calibrations accepted, %0d rejected, %0d readings, %0d against the crossing, worst %.3f counts",
             accepted, rejected, readings, timed_readings, worst_error);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
