`timescale 1ns / 1ps

module logic_tb;

  localparam real PERIOD      = 50.0;     // ns, 20 MHz
  localparam real CLOCK_HZ    = 20.0e6;
  localparam int  SETTLE      = 300;
  localparam int  OFFSET_MIN  = -64;      // counts
  localparam int  OFFSET_MAX  = 192;
  localparam int  COUNT_LIMIT = 8190;     // half counts
  localparam int  CODE_LIMIT  = 8191;
  localparam int  CYCLE_LIMIT = 12000000;
  localparam int  WAIT_LIMIT  = 40000;    // cycles, two rejected calibrations that saturate
  localparam int  DUE_CYCLES  = 10;       // from the end of a calibration to its result
  localparam int  RESULT_CYCLES = 80;     // from the end of a conversion to valid, three serial products

  // Slow ramp for the overrange cases: its full ramp at 27 C is 4100 counts. Every parameter
  // that sets the crossing is given, so the case does not follow the typical model's values.
  localparam real SLOW_IREF   = 200.0e-9;
  localparam real SLOW_VPTAT  = 0.4;
  localparam real SLOW_C_RAMP = 102.5e-12;

  // A part whose ramp capacitor is 3% above the typical model's 26.0674 pF, well inside the
  // MIM capacitor's spread, reads about 11 C high at 27 C before its trim.
  localparam real SKEWED_C_RAMP = 1.03 * 26.0674e-12;

  // CONFIGURATION ADDRESSES
  localparam int TRIM_GAIN        = 0;
  localparam int TRIM_OFFSET      = 1;
  localparam int ALERT_THRESHOLD  = 2;
  localparam int ALERT_HYSTERESIS = 3;
  localparam int MODE             = 4;

  logic        clk   = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic        en, en_typical, en_slow, en_skewed;
  logic        calibrate   = 1'b0;
  logic        cfg_write   = 1'b0;
  logic [2:0]  cfg_address = '0;
  logic [15:0] cfg_data    = '0;
  logic        sen, half, clr, valid, ready, busy, overrange, cal_error, alert;
  logic [12:0] code;
  logic [14:0] offset;
  logic [15:0] temperature;
  real         model_temperature = 27.0;  // C
  real         crossing_noise    = 0.0;

  typedef enum int {TYPICAL, SLOW, SKEWED} part_t;
  part_t part = TYPICAL;

  int failures = 0;
  int checks   = 0;
  int cycle    = 0;

  ladrem_ctrl #(
    .SETTLE(SETTLE), .OFFSET_MIN(OFFSET_MIN), .OFFSET_MAX(OFFSET_MAX)
  ) dut (.*);

  ladrem_model model (
    .sen, .half, .clr, .temperature(model_temperature), .crossing_noise, .en(en_typical)
  );

  ladrem_model #(
    .IREF_0(SLOW_IREF), .IREF_1(0.0), .IREF_2(0.0), .IREF_3(0.0),
    .VPTAT_0(SLOW_VPTAT), .VPTAT_1(1.0 / 300.15), .VPTAT_2(0.0), .VPTAT_3(0.0),
    .HALF_RATIO(0.5), .C_RAMP(SLOW_C_RAMP), .BEND(0.0), .LEAK_120(0.0), .OFFSET(0.0),
    .DELAY_0(150.0e-9), .DELAY_VTH(0.0), .DELAY_TEMP(0.0), .OVERDRIVE(0.0)
  ) slow_model (
    .sen, .half, .clr, .temperature(model_temperature), .crossing_noise(0.0), .en(en_slow)
  );

  ladrem_model #(.C_RAMP(SKEWED_C_RAMP)) skewed_model (
    .sen, .half, .clr, .temperature(model_temperature), .crossing_noise(0.0), .en(en_skewed)
  );

  // The models see the same SEN, HALF and CLR. The bench switches between them only while
  // their latches are in the same state.
  assign en = part == SLOW ? en_slow : (part == SKEWED ? en_skewed : en_typical);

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

  function automatic int reading_value();
    return int'($signed(temperature));
  endfunction

  function automatic int wrap15(int value);
    return int'($signed(15'(value)));
  endfunction

  function automatic int floor_div(int value, int divisor);
    return int'($floor(real'(value) / real'(divisor)));
  endfunction

  // TYPICAL CURVE
  // T = A0 + A1 Y + A2 Y^2 with the real-valued coefficients of the transfer module, which a
  // Python test holds equal to these. The output is checked against this curve and the model,
  // never against the controller's fixed-point steps.
  localparam real CURVE_A0 = -366.4357642;
  localparam real CURVE_A1 = 0.454443839;
  localparam real CURVE_A2 = -2.47503151e-05;
  localparam real PIVOT_C  = -350.0;      // the one-point trim's pivot
  localparam real GAIN_UNIT = 65536.0;    // the gain word scales the code by 1 + g / 2^16

  function automatic real curve(real counts);
    return CURVE_A0 + counts * (CURVE_A1 + counts * CURVE_A2);
  endfunction

  function automatic real curve_slope(real counts);  // C per count
    return CURVE_A1 + 2.0 * CURVE_A2 * counts;
  endfunction

  function automatic real code_of(real celsius);
    return (-CURVE_A1 + $sqrt(CURVE_A1 * CURVE_A1 - 4.0 * CURVE_A2 * (CURVE_A0 - celsius))) / (2.0 * CURVE_A2);
  endfunction

  // The output in sixteenths that the curve gives at a code, through the trim words' real
  // effect, saturated as the output is.
  function automatic real sixteenths(real counts, int gain, int trim);
    real value;
    value = 16.0 * curve(counts * (1.0 + gain / GAIN_UNIT)) + trim;
    return value > 32767.0 ? 32767.0 : (value < -32768.0 ? -32768.0 : value);
  endfunction

  // The count at which the curve was fitted: the model's ramp from SEN falling to VTH, with
  // its start delay, as the model sweep reads it.
  function automatic real crossing_count(real celsius);
    case (part)
      SLOW:    return (slow_model.START_DELAY
                       + slow_model.ramp_time(slow_model.tap_voltage(1'b0, celsius), celsius)) * CLOCK_HZ;
      SKEWED:  return (skewed_model.START_DELAY
                       + skewed_model.ramp_time(skewed_model.tap_voltage(1'b0, celsius), celsius)) * CLOCK_HZ;
      default: return (model.START_DELAY + model.ramp_time(model.tap_voltage(1'b0, celsius), celsius)) * CLOCK_HZ;
    endcase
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
        conversion_end = cycle;
        record_conversion(half, 0, 0, 1'b1, 0.0, 0.0);
      end
    end

  always @(negedge en)
    if (ramping && rst_n === 1'b1) begin
      real trip, crossing, exact;
      int  low, high;
      ramping  = 1'b0;
      trip     = ($realtime - ramp_start) * 1.0e-9;
      crossing = part == SLOW ? slow_model.rise_time
               : (part == SKEWED ? skewed_model.rise_time : model.rise_time + crossing_noise);
      exact    = 2.0 * CLOCK_HZ * trip;
      low      = int'($ceil(exact - 2.0e-12 * CLOCK_HZ)) + 2;
      high     = int'($ceil(exact + 2.0e-12 * CLOCK_HZ)) + 2;
      conversion_end = cycle;
      if (active == NORMAL && part == TYPICAL && clr !== 1'b1) plain_trip = trip;
      if (clr === 1'b1 || low >= COUNT_LIMIT)
        record_conversion(ramp_half, COUNT_LIMIT, COUNT_LIMIT, 1'b1, 0.0, 0.0);
      else
        record_conversion(ramp_half, low, high > COUNT_LIMIT ? COUNT_LIMIT : high, 1'b0, trip, crossing);
    end

  // Reset clears the words, so the calibration after it takes one pair and a start one reading.
  always @(negedge rst_n) begin
    ramping            = 1'b0;
    pending_half       = 1'b0;
    measurement_open   = 1'b0;
    calibration_due    = -1;
    calibrated         = 1'b0;
    readings_seen      = 0;
    gain_written       = 0;
    trim_written       = 0;
    threshold_written  = 32767;
    hysteresis_written = 32;
    mode_written       = 0;
    begin_calibration();
    begin_measurement();
    alert_expected     = 1'b0;
    moved              = 1'b0;
  end

  // REFERENCE
  // The expected code is the count at the model's crossing of VTH plus the model's comparator
  // delay, less the real-valued offset 2 t_half - t_full of the two calibration trips. With
  // the same delay at both thresholds and an undisturbed calibration it is the crossing count.
  // Averaged modes take the mean of the pairs that were accepted and of the readings.
  bit  pending_half = 1'b0;
  int  half_low, half_high;
  bit  half_saturated;
  real half_trip;
  real half_shift;                 // s, the bench's shift of the V_PTAT/2 trip
  real offset_shift;               // counts, of the last pair

  bit  calibrated = 1'b0;          // a calibration has ended since the last reset
  int  offset_low, offset_high;    // half counts, of the last pair
  bit  accept_low, accept_high;
  real offset_counts;              // real-valued, when both conversions tripped
  bit  offset_timed;
  int  calibration_due = -1;
  int  accepted  = 0;              // pairs
  int  rejected  = 0;

  int  pairs_wanted = 1;           // 2^k of the running calibration
  int  pairs_taken = 0;
  int  pair_sum_low = 0, pair_sum_high = 0;
  real pair_counts_sum = 0.0;
  real pair_shift_sum = 0.0;
  bit  pairs_timed = 1'b1;

  int  result_pairs = 1;           // of the last calibration that ended
  int  result_sum_low = 0, result_sum_high = 0;
  real result_counts = 0.0;
  real result_shift = 0.0;         // counts, the mean offset that the bench's trip shifts made
  bit  result_timed = 1'b0;

  bit  measurement_open = 1'b0;
  int  measurement_due;
  int  conversion_end;
  int  code_low, code_high;
  bit  overrange_low, overrange_high;
  bit  reading_timed;
  real reading_expected, reading_crossing, curve_crossing;
  real mean_low, mean_high;        // half counts, clipped
  int  readings       = 0;
  int  timed_readings = 0;
  real worst_error    = 0.0;
  int  worst_latency  = 0;

  int  readings_wanted = 1;        // 2^m of the accepted start
  int  readings_seen   = 0;
  int  reading_sum_low, reading_sum_high;
  bit  readings_saturated;
  real reading_trip_sum, reading_crossing_sum, curve_crossing_sum;
  int  start_gain = 0, start_trim = 0, start_threshold = 32767, start_hysteresis = 32;

  int  gain_written = 0, trim_written = 0, threshold_written = 32767, hysteresis_written = 32;
  int  mode_written = 0;

  bit  alert_expected = 1'b0;
  bit  moved          = 1'b0;      // temperature or alert changed without valid
  real worst_transfer = 0.0;       // sixteenths, against the curve at the code
  real worst_crossing = 0.0;       // C, against the curve at the model's crossing

  // The bench's noise input shifts the typical model's trip and with it the crossing that the
  // conversion stands for, so the curve's reference count moves by the same amount.
  function automatic real trip_shift();
    return part == TYPICAL ? crossing_noise : 0.0;
  endfunction

  function automatic bit accepts(int value, bit saturated_pair);
    return !saturated_pair && value >= 2 * OFFSET_MIN && value <= 2 * OFFSET_MAX;
  endfunction

  function automatic bit flags(real difference, bit saturated);
    return saturated || difference < 0.0 || difference > CODE_LIMIT;
  endfunction

  function automatic int pairs_log2_of(int mode);
    return (mode & 15) > 10 ? 10 : mode & 15;
  endfunction

  function automatic int readings_log2_of(int mode);
    return ((mode >> 4) & 7) > 4 ? 4 : (mode >> 4) & 7;
  endfunction

  task automatic begin_calibration();
    pairs_wanted    = 1 << pairs_log2_of(mode_written);
    pairs_taken     = 0;
    pair_sum_low    = 0;
    pair_sum_high   = 0;
    pair_counts_sum = 0.0;
    pair_shift_sum  = 0.0;
    pairs_timed     = 1'b1;
  endtask

  task automatic begin_measurement();
    readings_wanted  = 1 << readings_log2_of(mode_written);
    start_gain       = gain_written;
    start_trim       = trim_written;
    start_threshold  = threshold_written;
    start_hysteresis = hysteresis_written;
  endtask

  task automatic record_conversion(bit is_half, int low, int high, bit saturated, real trip, real crossing);
    if (is_half) begin
      pending_half   = 1'b1;
      half_low       = low;
      half_high      = high;
      half_saturated = saturated;
      half_trip      = saturated ? -1.0 : trip;
      half_shift     = trip_shift();
    end else if (pending_half) begin
      pending_half  = 1'b0;
      offset_low    = 2 * half_low - high;
      offset_high   = 2 * half_high - low;
      accept_low    = accepts(offset_low, half_saturated || saturated);
      accept_high   = accepts(offset_high, half_saturated || saturated);
      offset_timed  = !half_saturated && !saturated;
      offset_counts = offset_timed ? CLOCK_HZ * (2.0 * half_trip - trip) : 0.0;
      offset_shift  = CLOCK_HZ * (2.0 * half_shift - trip_shift());
      calibration_due = cycle + DUE_CYCLES;
    end else begin
      if (readings_seen == 0) begin
        check(!measurement_open, "a conversion started before the last one gave valid");
        check(calibrated, "a measuring conversion ran before any calibration");
        reading_sum_low      = 0;
        reading_sum_high     = 0;
        readings_saturated   = 1'b0;
        reading_trip_sum     = 0.0;
        reading_crossing_sum = 0.0;
        curve_crossing_sum   = 0.0;
      end
      reading_sum_low      += low;
      reading_sum_high     += high;
      readings_saturated   |= saturated;
      reading_trip_sum     += CLOCK_HZ * trip;
      reading_crossing_sum += CLOCK_HZ * crossing;
      curve_crossing_sum   += crossing_count(model_temperature) + CLOCK_HZ * trip_shift();
      readings_seen++;
      if (readings_seen >= readings_wanted) begin
        real lowest, highest;
        readings_seen    = 0;
        lowest           = real'(reading_sum_low) / readings_wanted - real'(result_sum_high) / result_pairs;
        highest          = real'(reading_sum_high) / readings_wanted - real'(result_sum_low) / result_pairs;
        code_low         = clip(int'($floor(lowest)));
        code_high        = clip(int'($floor(highest)));
        overrange_low    = flags(lowest, readings_saturated);
        overrange_high   = flags(highest, readings_saturated);
        mean_low         = lowest < 0.0 ? 0.0 : (lowest > CODE_LIMIT ? CODE_LIMIT : lowest);
        mean_high        = highest < 0.0 ? 0.0 : (highest > CODE_LIMIT ? CODE_LIMIT : highest);
        reading_timed    = !readings_saturated && result_timed && !overrange_low && !overrange_high;
        reading_crossing = reading_crossing_sum / readings_wanted;
        curve_crossing   = curve_crossing_sum / readings_wanted - result_shift;
        reading_expected = reading_trip_sum / readings_wanted - result_counts;
        measurement_open = 1'b1;
        measurement_due  = cycle + RESULT_CYCLES;
      end
    end
  endtask

  always @(posedge clk) begin
    if (cycle == calibration_due) begin
      bit taken, ends;
      int sum_low, sum_high;
      taken = accept_low == accept_high ? accept_low : cal_error === 1'b0;
      ends  = taken && pairs_taken + 1 == pairs_wanted;
      if (ends) begin
        sum_low  = pair_sum_low + offset_low;
        sum_high = pair_sum_high + offset_high;
        check(offset_value() >= floor_div(sum_low, pairs_wanted) && offset_value() <= floor_div(sum_high, pairs_wanted),
              $sformatf("offset %0d half counts, expected the mean of %0d pairs, %0d to %0d", offset_value(),
                        pairs_wanted, floor_div(sum_low, pairs_wanted), floor_div(sum_high, pairs_wanted)));
      end else begin
        check(offset_value() >= wrap15(offset_low) && offset_value() <= wrap15(offset_high),
              $sformatf("offset %0d half counts, expected %0d to %0d", offset_value(), offset_low, offset_high));
      end
      if (accept_low == accept_high) begin
        check(ready === ends && cal_error === !accept_low,
              $sformatf("ready %b cal_error %b, the offset of %0d half counts is %s, pair %0d of %0d", ready,
                        cal_error, offset_low, accept_low ? "accepted" : "rejected", pairs_taken + 1, pairs_wanted));
        if (accept_low) accepted++;
        else            rejected++;
      end
      if (pairs_wanted == 1 || ends)
        $display("  calibration at %7.2f C: offset %6.1f counts, %s%s", model_temperature, offset_value() / 2.0,
                 ready === 1'b1 ? "accepted" : "rejected",
                 pairs_wanted > 1 ? $sformatf(", mean of %0d pairs", pairs_wanted) : "");
      // The offset holds one count of synchroniser latency, and its quantisation lies
      // between -0.5 and +1 count. The mean of several pairs is floored to a half count,
      // which can take off up to half a count more.
      if (ends && pairs_wanted > 1) begin
        if (pairs_timed && offset_timed) begin
          real error;
          error = offset_value() / 2.0 - (pair_counts_sum + offset_counts) / pairs_wanted - 1.25;
          check(error > -1.25 && error < 0.75,
                $sformatf("mean offset %.1f counts against %.3f from the model's trips and one count of latency",
                          offset_value() / 2.0, (pair_counts_sum + offset_counts) / pairs_wanted + 1.0));
        end
      end else if (offset_timed) begin
        real error;
        error = offset_value() / 2.0 - offset_counts - 1.25;
        check(error > -0.75 && error < 0.75,
              $sformatf("offset %.1f counts against %.3f from the model's trips and one count of latency",
                        offset_value() / 2.0, offset_counts + 1.0));
      end
      if (taken) begin
        pairs_taken++;
        pair_sum_low    += offset_low;
        pair_sum_high   += offset_high;
        pair_counts_sum += offset_counts;
        pair_shift_sum  += offset_shift;
        pairs_timed     &= offset_timed;
      end
      if (ends) begin
        result_pairs    = pairs_wanted;
        result_sum_low  = pair_sum_low;
        result_sum_high = pair_sum_high;
        result_counts   = pair_counts_sum / pairs_wanted;
        result_shift    = pair_shift_sum / pairs_wanted;
        result_timed    = pairs_timed;
        calibrated      = 1'b1;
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
      check(!moved, "temperature or alert moved between two valids");
      moved = 1'b0;
      if (measurement_open) begin
        measurement_open = 1'b0;
        readings++;
        if (cycle - conversion_end > worst_latency) worst_latency = cycle - conversion_end;
        check(int'(code) >= code_low && int'(code) <= code_high,
              $sformatf("code %0d half counts, expected %0d to %0d", code, code_low, code_high));
        if (overrange_low == overrange_high)
          check(overrange === overrange_low, $sformatf("overrange %b, expected %b", overrange, overrange_low));
        check_transfer();
        if (reading_timed) begin
          real error;
          error = code / 2.0 - reading_expected;
          timed_readings++;
          if (error > worst_error || -error > worst_error) worst_error = error < 0.0 ? -error : error;
          // Averaged modes floor the mean code to a half count, which can take off up to
          // half a count more.
          check(error > (readings_wanted > 1 || result_pairs > 1 ? -1.5 : -1.0) && error < 1.0,
                $sformatf("code %.1f counts, expected %.3f from the model's crossing", code / 2.0, reading_expected));
          check_crossing();
          $display("  %7.2f C: code %7.1f, crossing %9.3f, expected %9.3f counts, reads %8.4f C", model_temperature,
                   code / 2.0, reading_crossing, reading_expected, reading_value() / 16.0);
        end else begin
          $display("  %7.2f C: code %7.1f, overrange %b, reads %8.4f C", model_temperature, code / 2.0, overrange,
                   reading_value() / 16.0);
        end
        check_alert();
      end
    end
  end

  // OUTPUT AGAINST THE CURVE
  // At the controller's own mean code, through the real effect of the trim words, the output
  // lies within one sixteenth of the curve: half a sixteenth of rounding and under 0.01 C of
  // fixed-point truncation for codes below 4096 counts scaled by up to 1.5.
  task automatic check_transfer();
    real lowest, highest, error;
    lowest  = sixteenths(mean_low / 2.0, start_gain, start_trim);
    highest = sixteenths(mean_high / 2.0, start_gain, start_trim);
    error   = reading_value() < lowest ? lowest - reading_value()
            : (reading_value() > highest ? reading_value() - highest : 0.0);
    if (error > worst_transfer) worst_transfer = error;
    check(error <= 1.0, $sformatf("temperature %0d sixteenths, the curve gives %.2f to %.2f at the code",
                                  reading_value(), lowest, highest));
  endtask

  // The untrimmed or trimmed output also lies within two counts of the curve at the model's
  // crossing, at the curve's local slope: the calibrated code may stand up to 2 LSB from the
  // crossing, as the conversion and drift rows allow, and rounding adds one sixteenth.
  task automatic check_crossing();
    real scale, expected, tolerance, error;
    scale     = 1.0 + start_gain / GAIN_UNIT;
    expected  = sixteenths(curve_crossing, start_gain, start_trim);
    tolerance = 16.0 * 2.0 * scale * curve_slope(curve_crossing * scale) + 1.0;
    error     = reading_value() - expected;
    if ((error < 0.0 ? -error : error) / 16.0 > worst_crossing) worst_crossing = (error < 0.0 ? -error : error) / 16.0;
    check(error <= tolerance && -error <= tolerance,
          $sformatf("temperature %.3f C, the curve at the model's crossing of %.3f counts gives %.3f C",
                    reading_value() / 16.0, curve_crossing, expected / 16.0));
  endtask

  // ALERT
  // An overrange reading asserts it. Otherwise it rises at the threshold and falls below the
  // threshold less the hysteresis, both of the words taken at the start.
  task automatic check_alert();
    if (overrange === 1'b1)
      alert_expected = 1'b1;
    else if (!alert_expected && reading_value() >= start_threshold)
      alert_expected = 1'b1;
    else if (alert_expected && reading_value() < start_threshold - start_hysteresis)
      alert_expected = 1'b0;
    check(alert === alert_expected,
          $sformatf("alert %b at %0d sixteenths, threshold %0d, hysteresis %0d, expected %b", alert, reading_value(),
                    start_threshold, start_hysteresis, alert_expected));
  endtask

  // Between valids neither output may move, reset apart.
  always @(temperature or alert)
    if (rst_n === 1'b1 && valid !== 1'b1) moved = 1'b1;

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

  // An averaged calibration takes a wait of its own for each pair.
  task automatic wait_ready(int pairs = 1);
    wait_until("ready", ready, WAIT_LIMIT * pairs);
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
    check(temperature === 16'd0 && alert === 1'b0, "temperature or alert not cleared by reset");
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

  // The bench takes a start or a calibration request as accepted when the controller is idle
  // in the cycle that samples it, and then takes the words as they were written.
  task automatic pulse_start();
    @(negedge clk) start = 1'b1;
    if (busy === 1'b0 && calibrate !== 1'b1) begin_measurement();
    @(negedge clk) start = 1'b0;
  endtask

  task automatic pulse_calibrate(bit with_start = 1'b0);
    bit idle;
    @(negedge clk);
    calibrate = 1'b1;
    start     = with_start;
    idle      = busy === 1'b0;
    if (idle) begin_calibration();
    @(negedge clk);
    calibrate = 1'b0;
    start     = 1'b0;
    if (idle) check(ready === 1'b0 && busy === 1'b1, "ready kept or busy low after a calibration request");
  endtask

  task automatic write_word(int address, int value);
    @(negedge clk);
    cfg_write   = 1'b1;
    cfg_address = 3'(address);
    cfg_data    = 16'(value);
    @(negedge clk);
    cfg_write = 1'b0;
    case (address)
      TRIM_GAIN:        gain_written       = int'($signed(16'(value)));
      TRIM_OFFSET:      trim_written       = int'($signed(16'(value)));
      ALERT_THRESHOLD:  threshold_written  = int'($signed(16'(value)));
      ALERT_HYSTERESIS: hysteresis_written = value & 32'hFFFF;
      MODE:             mode_written       = value & 32'hFFFF;
      default:          ;
    endcase
  endtask

  task automatic write_trim(int gain, int trim);
    write_word(TRIM_GAIN, gain);
    write_word(TRIM_OFFSET, trim);
  endtask

  task automatic write_mode(int pairs_log2, int readings_log2);
    write_word(MODE, (readings_log2 << 4) | pairs_log2);
  endtask

  task automatic select_part(part_t which);
    int count = 0;
    while (!(en_slow === en_typical && en_skewed === en_typical) && count < WAIT_LIMIT) begin
      @(posedge clk);
      count++;
    end
    check(en_slow === en_typical && en_skewed === en_typical, "the models' latches never agreed");
    part = which;
  endtask

  task automatic select_ramp(bit slow);
    select_part(slow ? SLOW : TYPICAL);
  endtask

  task automatic calibrate_after_reset(real celsius);
    model_temperature = celsius;
    reset_pulse(4);
    wait_ready();
  endtask

  task automatic read(real celsius);
    int valids_at_start;
    valids_at_start = valids;
    model_temperature = celsius;
    pulse_start();
    wait_until("valid", valid, WAIT_LIMIT * readings_wanted);
    wait_cycles(2);
    check(valids == valids_at_start + 1, "not exactly one valid for one start");
  endtask

  // The trip is placed by its noise input so that the count is the target, in half counts.
  // It needs a conversion with no action at the same temperature just before.
  task automatic read_count(int target);
    queue_action(NOISE, (target - 2.5) / (2.0 * CLOCK_HZ) - plain_trip);
    read(model_temperature);
  endtask

  task automatic expect_accepted(string what);
    check(ready === 1'b1 && cal_error === 1'b0, {what, ": calibration not accepted"});
  endtask

  task automatic expect_rejected(string what, int rejected_at_start);
    check(rejected > rejected_at_start && ready === 1'b0 && cal_error === 1'b1, {what, ": calibration not rejected"});
  endtask

  // DITHER
  // A fixed-seed generator moves each trip by up to DITHER, so that averaged pairs and
  // readings differ from one another.
  localparam real DITHER = 60.0e-9;  // s
  int unsigned dither_state = 32'd20261224;

  function automatic real dither();
    dither_state = dither_state * 32'd1664525 + 32'd1013904223;
    return DITHER * (2.0 * real'(dither_state >> 8) / real'(1 << 24) - 1.0);
  endfunction

  task automatic queue_dither(int conversions);
    repeat (conversions) queue_action(NOISE, dither());
  endtask

  // TRIM WORDS
  // The same arithmetic as the one- and two-point procedures of the trim module: the reading
  // is taken back to its code on the curve, and the scale is solved on the real-valued curve
  // between 0.5 and 1.5 by bisection.
  function automatic int word_of(real value);
    return int'(value);
  endfunction

  // The scale between 0.5 and 1.5 at which curve(x1 * scale) - curve(x2 * scale) equals span.
  function automatic real scale_for(real x1, real x2, real span);
    real low, high, middle;
    low  = 0.5;
    high = 1.5;
    repeat (80) begin
      middle = (low + high) / 2.0;
      if ((curve(x1 * middle) - curve(x2 * middle) - span) * (curve(x1 * low) - curve(x2 * low) - span) > 0.0)
        low = middle;
      else
        high = middle;
    end
    return (low + high) / 2.0;
  endfunction

  // One point: the error found at known_c is applied in proportion to the distance from the
  // pivot, which reads as it did before the trim.
  task automatic one_point_words(int reading16, real known_c, output int gain, output int trim);
    real code, pivot, scale;
    code  = code_of(reading16 / 16.0);
    pivot = code_of(PIVOT_C);
    scale = scale_for(code, pivot, known_c - PIVOT_C);
    gain  = word_of((scale - 1.0) * GAIN_UNIT);
    trim  = word_of(16.0 * (PIVOT_C - curve(pivot * scale)));
  endtask

  // Two points: the curve passes through both.
  task automatic two_point_words(real low_c, int low16, real high_c, int high16, output int gain, output int trim);
    real low_code, high_code, scale;
    low_code  = code_of(low16 / 16.0);
    high_code = code_of(high16 / 16.0);
    scale     = scale_for(high_code, low_code, high_c - low_c);
    gain      = word_of((scale - 1.0) * GAIN_UNIT);
    trim      = word_of(16.0 * (low_c - curve(low_code * scale)));
  endtask

  // TEST SEQUENCE
  real sweep[17] = '{-40.0, -29.3, -19.1, -10.7, 0.4, 9.8, 20.3, 31.1, 39.6, 50.2,
                     59.4, 70.7, 80.1, 90.6, 100.3, 109.8, 120.0};
  real trim_sweep[9] = '{-40.0, -20.0, 0.0, 20.0, 40.0, 60.0, 80.0, 100.0, 120.0};
  int  word_ends[2] = '{-32768, 32767};
  int  pair_modes[6] = '{0, 1, 2, 3, 6, 10};
  int  rejected_before, rises_before, valids_before, base, window_edge, half_steps, accepted_steps,
       rejected_steps;
  int  gain, trim, reading27, reading_low, reading_high, threshold16, offset_before;
  real worst_trim;
  bit  alert_before;

  // After a one- or two-point trim the output must lie within TRIM_TOLERANCE of the model's
  // temperature from -40 to 120 C. One count of quantisation in the reading and one in each
  // trim reading, the latter carried by the trim's lever of up to 1.25 (470 over 377 C from
  // the pivot), give 2.25 counts at 0.42 C, or 0.95 C. The model's analog error moves by
  // 0.8 count over the range (0.34 C), the curve's fit to the model leaves up to 0.26 C, and
  // a part off typical adds the one-point method's own 0.13 C.
  localparam real TRIM_TOLERANCE = 1.7;  // C

  task automatic check_trimmed(string what);
    real error;
    worst_trim = 0.0;
    foreach (trim_sweep[i]) begin
      read(trim_sweep[i]);
      error = reading_value() / 16.0 - trim_sweep[i];
      if ((error < 0.0 ? -error : error) > worst_trim) worst_trim = error < 0.0 ? -error : error;
      check(error <= TRIM_TOLERANCE && -error <= TRIM_TOLERANCE,
            $sformatf("%s: reads %.4f C at %.1f C", what, reading_value() / 16.0, trim_sweep[i]));
    end
    $display("  %s: words %0d and %0d, worst %.3f C against the model", what, gain_written, trim_written,
             worst_trim);
  endtask

  // Each reading sits the given number of sixteenths from the threshold, placed by the trim
  // offset from an untrimmed reading at the same temperature, which repeats exactly.
  task automatic read_at_threshold(int untrimmed, int threshold, int distance, bit expected, string what);
    write_word(TRIM_OFFSET, threshold + distance - untrimmed);
    read(27.0);
    check(reading_value() == threshold + distance,
          $sformatf("%s: reads %0d sixteenths, placed at %0d", what, reading_value(), threshold + distance));
    check(alert === expected, $sformatf("%s: alert %b at %0d sixteenths from the threshold", what, alert, distance));
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);

    $display("case 1: calibration at 27 C, readings from -40 to 120 C");
    #173.1;
    rst_n = 1'b1;
    wait_ready();
    expect_accepted("case 1");
    foreach (sweep[i]) read(sweep[i]);

    $display("case 2: calibration at -40 C and at 120 C, readings at both ends");
    calibrate_after_reset(-40.0);
    expect_accepted("case 2 at -40 C");
    read(119.7);
    read(25.3);
    calibrate_after_reset(120.0);
    expect_accepted("case 2 at 120 C");
    read(-39.8);
    read(64.1);

    $display("case 3: VTH near 0 in the first V_PTAT/2 conversion");
    model_temperature     = 27.0;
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
    model_temperature     = -12.9;
    rejected_before = rejected;
    queue_action(NEVER_TRIPS);
    reset_pulse(4);
    wait_cal_error();
    expect_rejected("case 4", rejected_before);
    wait_ready();
    expect_accepted("case 4, repeated calibration");
    read(-12.9);

    $display("case 5: V_PTAT conversion overranged, offset inside the window");
    model_temperature     = 27.0;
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
    model_temperature = 27.0;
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
    calibrate_after_reset(5.5);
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
    calibrate_after_reset(5.5);
    read(5.5);

    $display("case 8: reset in the middle of conversions");
    model_temperature = 5.5;
    reset_pulse(3);
    wait_until("SEN", sen);
    wait_cycles(SETTLE / 2);
    reset_pulse(2);
    reset_in_ramp(1'b1, 200, 5);
    reset_in_ramp(1'b0, 300, 1);
    wait_ready();
    expect_accepted("case 8, calibration after resets");
    read(-22.2);
    model_temperature = 101.1;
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
    model_temperature  = 61.7;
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
    calibrate_after_reset(27.0);
    expect_accepted("case 11, negative offset");
    check(offset_value() < 0, "case 11: offset not negative, so the code cannot clip high");
    queue_action(NEVER_TRIPS);
    read(27.0);
    check(code === 13'(CODE_LIMIT) && overrange === 1'b1, "case 11: code not clipped at 4095.5");
    queue_action(NOISE, 4.0e-6);
    calibrate_after_reset(27.0);
    expect_accepted("case 11, large offset");
    queue_action(VTH_ZERO);
    read(27.0);
    check(code === 13'd0 && overrange === 1'b1, "case 11: code not clipped at 0");
    read(77.7);

    $display("case 12: counts and codes at their limits");
    calibrate_after_reset(33.3);
    read(33.3);
    read_count(COUNT_LIMIT - 1);
    check(overrange === 1'b0, "case 12: count one under the limit flagged");
    read_count(COUNT_LIMIT);
    check(overrange === 1'b1, "case 12: count at the limit not flagged");
    queue_action(NOISE, -0.3e-6);
    calibrate_after_reset(33.3);
    read(33.3);
    read_count(CODE_LIMIT + offset_value());
    check(code === 13'(CODE_LIMIT) && overrange === 1'b0, "case 12: code of 4095.5 flagged or moved");
    read_count(CODE_LIMIT + offset_value() + 1);
    check(code === 13'(CODE_LIMIT) && overrange === 1'b1, "case 12: code over 4095.5 not clipped");
    queue_action(NOISE, 4.0e-6);
    calibrate_after_reset(33.3);
    read(33.3);
    read_count(offset_value());
    check(code === 13'd0 && overrange === 1'b0, "case 12: code of 0 flagged or moved");
    read_count(offset_value() - 1);
    check(code === 13'd0 && overrange === 1'b1, "case 12: code under 0 not clipped");

    $display("case 13: words at reset and at their ends");
    calibrate_after_reset(27.0);
    read(27.0);
    check(alert === 1'b0, "case 13: alert with the threshold at its reset value");
    check(reading_value() > 26 * 16 && reading_value() < 28 * 16, "case 13: untrimmed reading far from 27 C");
    foreach (word_ends[i])
      foreach (word_ends[j]) begin
        write_trim(word_ends[i], word_ends[j]);
        read(27.0);
        read(-40.0);
        read(120.0);
      end
    check(reading_value() == 32767, "case 13: largest words not saturated at 2047.9375 C");
    write_trim(-32768, -32768);
    read(27.0);
    check(reading_value() == -32768, "case 13: smallest words not saturated at -2048 C");
    write_trim(0, 0);
    read(27.0);

    $display("case 14: one-point trim at 27 C, typical part and a part with its ramp capacitor 3%% high");
    for (int which = 0; which < 2; which++) begin
      select_part(which == 0 ? TYPICAL : SKEWED);
      calibrate_after_reset(27.0);
      read(27.0);
      reading27 = reading_value();
      one_point_words(reading27, 27.0, gain, trim);
      write_trim(gain, trim);
      check_trimmed(which == 0 ? "typical part, one-point" : "skewed part, one-point");
      if (which == 1)
        check(reading27 > 32 * 16 && gain < -1000,
              "case 14: the skewed part does not read high untrimmed or its gain word is not negative");
    end

    $display("case 15: two-point trim at -20 and 100 C");
    for (int which = 0; which < 2; which++) begin
      select_part(which == 0 ? TYPICAL : SKEWED);
      calibrate_after_reset(27.0);
      read(-20.0);
      reading_low = reading_value();
      read(100.0);
      reading_high = reading_value();
      two_point_words(-20.0, reading_low, 100.0, reading_high, gain, trim);
      write_trim(gain, trim);
      check_trimmed(which == 0 ? "typical part, two-point" : "skewed part, two-point");
    end
    select_part(TYPICAL);

    $display("case 16: calibration averaged over 2^k pairs, with dithered trips");
    calibrate_after_reset(27.0);
    foreach (pair_modes[i]) begin
      write_mode(pair_modes[i], 0);
      rises_before = sen_rises;
      queue_dither(2 << pair_modes[i]);
      pulse_calibrate();
      wait_ready(1 << pair_modes[i]);
      expect_accepted($sformatf("case 16, k = %0d", pair_modes[i]));
      check(sen_rises - rises_before == 2 << pair_modes[i],
            $sformatf("case 16: %0d conversions for k = %0d", sen_rises - rises_before, pair_modes[i]));
      read(27.0);
      read(-40.0);
    end
    write_mode(15, 0);
    rises_before = sen_rises;
    pulse_calibrate();
    wait_ready(1024);
    check(sen_rises - rises_before == 2048, "case 16: k above 10 not taken as 10");

    $display("case 17: readings averaged over 2^m conversions, with dithered trips");
    write_mode(0, 0);
    pulse_calibrate();
    wait_ready();
    for (int m = 0; m <= 4; m++) begin
      write_mode(0, m);
      rises_before = sen_rises;
      queue_dither(1 << m);
      read(63.3);
      check(sen_rises - rises_before == 1 << m,
            $sformatf("case 17: %0d conversions for m = %0d", sen_rises - rises_before, m));
    end
    write_mode(0, 7);
    rises_before = sen_rises;
    read(63.3);
    check(sen_rises - rises_before == 16, "case 17: m above 4 not taken as 4");
    write_mode(3, 2);
    queue_dither(16);
    pulse_calibrate();
    wait_ready(8);
    write_trim(-2000, 40);
    queue_dither(4);
    read(-11.1);
    queue_action(NEVER_TRIPS);
    read(-11.1);
    check(overrange === 1'b1 && alert === 1'b1, "case 17: a saturated reading in an average not flagged");
    write_trim(0, 0);

    $display("case 18: bad pairs inside an average of four");
    write_mode(2, 0);
    rejected_before = rejected;
    rises_before    = sen_rises;
    queue_dither(2);
    queue_action(NEVER_TRIPS);   // V_PTAT/2 saturates
    queue_action(NORMAL);
    queue_dither(2);
    queue_action(VTH_ZERO);      // d far below the window
    queue_action(NORMAL);
    queue_dither(2);
    queue_action(NORMAL);
    queue_action(NO_LATCH);      // V_PTAT latch not set
    queue_action(NOISE, 5.0e-6); // d 200 counts, above the window
    queue_action(NORMAL);
    queue_dither(2);
    pulse_calibrate();
    wait_ready(8);
    expect_accepted("case 18");
    check(rejected - rejected_before == 4 && sen_rises - rises_before == 16,
          $sformatf("case 18: %0d pairs rejected in %0d conversions", rejected - rejected_before,
                    sen_rises - rises_before));
    read(27.0);

    $display("case 19: reset during an averaged calibration");
    write_mode(3, 2);
    rises_before = sen_rises;
    pulse_calibrate();
    while (sen_rises - rises_before < 5) @(posedge clk);
    reset_pulse(3);
    rises_before = sen_rises;
    wait_ready();
    check(sen_rises - rises_before == 2, "case 19: the calibration after reset is not one pair");
    rises_before = sen_rises;
    read(27.0);
    check(sen_rises - rises_before == 1, "case 19: the reading after reset is not one conversion");

    $display("case 20: words written while busy act from the next conversion");
    read(27.0);
    reading27 = reading_value();
    pulse_start();
    wait_cycles(SETTLE / 2);
    write_mode(3, 2);
    write_trim(3000, -200);
    write_word(ALERT_THRESHOLD, -1000);
    wait_until("valid", valid);
    wait_cycles(2);
    check(reading_value() == reading27 && alert === 1'b0, "case 20: words written during a reading acted on it");
    rises_before = sen_rises;
    read(27.0);
    check(sen_rises - rises_before == 4 && alert === 1'b1 && reading_value() != reading27,
          "case 20: words written during a reading did not act on the next");
    write_mode(1, 0);
    rises_before = sen_rises;
    pulse_calibrate();
    wait_cycles(SETTLE / 2);
    write_mode(3, 0);
    wait_ready(2);
    check(sen_rises - rises_before == 4, "case 20: a MODE write during a calibration acted on it");
    rises_before = sen_rises;
    pulse_calibrate();
    wait_ready(8);
    check(sen_rises - rises_before == 16, "case 20: a MODE write during a calibration did not act on the next");
    write_trim(0, 0);
    write_word(ALERT_THRESHOLD, 32767);
    write_mode(0, 0);

    $display("case 21: calibration requests");
    read(27.0);
    alert_before = alert;
    rises_before = sen_rises;
    valids_before = valids;
    pulse_start();
    wait_cycles(SETTLE / 2);
    pulse_calibrate();
    wait_until("valid", valid);
    wait_cycles(SETTLE);
    check(sen_rises - rises_before == 1 && ready === 1'b1 && valids == valids_before + 1,
          "case 21: a calibration request while busy was not ignored");
    rises_before = sen_rises;
    valids_before = valids;
    pulse_calibrate(1'b1);
    wait_ready();
    check(sen_rises - rises_before == 2 && valids == valids_before,
          "case 21: a start with a calibration request was not ignored");
    read(27.0);

    $display("case 22: alert at the threshold, its hysteresis, reset, trim writes and calibration");
    reset_pulse(3);
    wait_ready();
    read(27.0);
    reading27   = reading_value();
    threshold16 = reading27 + 40;
    write_word(ALERT_THRESHOLD, threshold16);
    write_word(ALERT_HYSTERESIS, 8);
    read_at_threshold(reading27, threshold16, -1, 1'b0, "rising, one below");
    read_at_threshold(reading27, threshold16, 0, 1'b1, "rising, at the threshold");
    read_at_threshold(reading27, threshold16, 1, 1'b1, "one above");
    read_at_threshold(reading27, threshold16, -1, 1'b1, "falling, one below");
    read_at_threshold(reading27, threshold16, -8, 1'b1, "falling, at the threshold less the hysteresis");
    read_at_threshold(reading27, threshold16, -9, 1'b0, "falling, one below the hysteresis");
    read_at_threshold(reading27, threshold16, -1, 1'b0, "rising again, one below");
    read_at_threshold(reading27, threshold16, 1, 1'b1, "rising again, one above");
    write_trim(0, -1000);
    write_word(ALERT_THRESHOLD, 32767);
    wait_cycles(100);
    check(alert === 1'b1, "case 22: alert moved on a trim or threshold write");
    pulse_calibrate();
    wait_ready();
    check(alert === 1'b1, "case 22: alert moved during a calibration");
    read(27.0);
    check(alert === 1'b0, "case 22: alert held after a reading far below the new threshold");
    write_trim(0, 0);
    write_word(ALERT_THRESHOLD, 85 * 16);
    write_word(ALERT_HYSTERESIS, 32);
    read(80.0);
    check(alert === 1'b0, "case 22: alert at 80 C with the threshold at 85 C");
    read(84.0);
    read(86.0);
    check(alert === 1'b1, "case 22: no alert at 86 C with the threshold at 85 C");
    read(84.0);
    check(alert === 1'b1, "case 22: alert fell inside the hysteresis");
    read(81.0);
    check(alert === 1'b0, "case 22: alert held 2 C below the threshold less the hysteresis");
    queue_action(NEVER_TRIPS);
    read(27.0);
    check(alert === 1'b1, "case 22: an overrange reading did not assert the alert");
    read(27.0);
    check(alert === 1'b0, "case 22: alert held after a good reading below the threshold");
    write_word(ALERT_THRESHOLD, 100 * 16);
    write_word(ALERT_HYSTERESIS, 40000);
    read(101.0);
    check(alert === 1'b1, "case 22: no alert at 101 C with the threshold at 100 C");
    read(-40.0);
    check(alert === 1'b1, "case 22: a hysteresis of 40000 sixteenths wrapped and released the alert");
    reset_pulse(2);
    check(alert === 1'b0, "case 22: alert held through reset");
    wait_ready();
    read(120.0);
    check(alert === 1'b0, "case 22: alert after reset with the threshold at its reset value");
    read(27.0);
    reading27   = reading_value();
    threshold16 = reading27 - 20;
    write_word(ALERT_THRESHOLD, threshold16);
    read_at_threshold(reading27, threshold16, 0, 1'b1, "threshold alone written after reset");
    read_at_threshold(reading27, threshold16, -32, 1'b1, "at the threshold less the reset hysteresis");
    read_at_threshold(reading27, threshold16, -33, 1'b0, "one below the reset hysteresis");

    wait_cycles(20);
    check(!moved, "temperature or alert moved after the last valid");
    check(timed_readings >= 30, $sformatf("only %0d readings against the model's crossing", timed_readings));
    $display("%0d pairs accepted, %0d rejected, %0d readings, %0d against the crossing, worst %.3f counts",
             accepted, rejected, readings, timed_readings, worst_error);
    $display("temperature: worst %.2f sixteenths from the curve at the code, %.3f C from the curve at the crossing",
             worst_transfer, worst_crossing);
    $display("latest valid %0d cycles after the end of its last conversion", worst_latency);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
