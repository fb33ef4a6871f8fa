// Conversion sequencer, averaged offset calibration, trim and alert of the Ladrem temperature sensor.

`timescale 1ns / 1ps

module ladrem_ctrl #(
  parameter int SETTLE     = 300,  // SEN high time in clock cycles
  parameter int OFFSET_MIN = -64,  // accepted offset window in counts
  parameter int OFFSET_MAX = 192
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        calibrate,
  input  logic        en,
  input  logic        cfg_write,
  input  logic [2:0]  cfg_address,
  input  logic [15:0] cfg_data,
  output logic        sen,
  output logic        half,
  output logic        clr,
  output logic [12:0] code,
  output logic [14:0] offset,
  output logic [15:0] temperature,
  output logic        valid,
  output logic        ready,
  output logic        busy,
  output logic        overrange,
  output logic        cal_error,
  output logic        alert
);

  // Counts are kept in half counts throughout.
  localparam logic [12:0] COUNT_LIMIT = 13'd8190;  // 4095 counts
  localparam int TIMER_BITS = $clog2(SETTLE + 1);

  localparam logic [2:0] TRIM_GAIN        = 3'd0;
  localparam logic [2:0] TRIM_OFFSET      = 3'd1;
  localparam logic [2:0] ALERT_THRESHOLD  = 3'd2;
  localparam logic [2:0] ALERT_HYSTERESIS = 3'd3;
  localparam logic [2:0] MODE             = 3'd4;

  typedef enum logic [2:0] {CLEAR, IDLE, LAUNCH, SETTLING, COUNTING, FLUSH, FINISH, COMPUTE} state_t;
  typedef enum logic [1:0] {CAL_HALF, CAL_FULL, MEASURE} kind_t;

  state_t                  state;
  kind_t                   kind;
  logic [TIMER_BITS-1:0]   timer;
  logic [12:0]             count;
  logic                    saturated;
  logic [12:0]             count_half;
  logic                    saturated_half;

  // RESET SYNCHRONISER
  logic reset_meta, reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {reset_n, reset_meta} <= 2'b00;
    else        {reset_n, reset_meta} <= {reset_meta, 1'b1};

  // EN SYNCHRONISERS
  // EN is sampled on both clock edges, which gives the count its half-count
  // resolution. The flops reset high, so a reset always clears the latch first.
  logic en_rise_meta, en_rise;  // rising-edge samples
  logic en_fall_meta, en_fall;  // falling-edge samples

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) {en_rise, en_rise_meta} <= 2'b11;
    else          {en_rise, en_rise_meta} <= {en_rise_meta, en};

  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n) {en_fall, en_fall_meta} <= 2'b11;
    else          {en_fall, en_fall_meta} <= {en_fall_meta, en};

  // At each rising edge en_fall is half a period younger than en_rise. The
  // count therefore carries three half counts of synchroniser latency, which
  // the calibration removes along with the comparator delay.
  logic        en_low;
  logic [1:0]  increment;
  logic [13:0] count_next;

  assign en_low     = !en_rise && !en_fall;
  assign increment  = {1'b0, en_rise} + {1'b0, en_fall};
  assign count_next = {1'b0, count} + {12'd0, increment};

  // CONFIGURATION REGISTERS
  // Writes are taken from the third clock edge after rst_n rises, as the
  // words share the synchronised reset. MODE keeps only the bits it uses,
  // there being no read port.
  logic signed [15:0] gain_word, trim_offset_word, threshold_word;
  logic        [15:0] hysteresis_word;
  logic        [6:0]  mode_word;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      gain_word        <= '0;
      trim_offset_word <= '0;
      threshold_word   <= 16'sh7FFF;
      hysteresis_word  <= 16'd32;
      mode_word        <= '0;
    end else if (cfg_write) begin
      case (cfg_address)
        TRIM_GAIN:        gain_word        <= cfg_data;
        TRIM_OFFSET:      trim_offset_word <= cfg_data;
        ALERT_THRESHOLD:  threshold_word   <= cfg_data;
        ALERT_HYSTERESIS: hysteresis_word  <= cfg_data;
        MODE:             mode_word        <= cfg_data[6:0];
        default:          ;
      endcase
    end

  logic [3:0] mode_pairs_log2;
  logic [2:0] mode_readings_log2;

  assign mode_pairs_log2    = mode_word[3:0] > 4'd10 ? 4'd10 : mode_word[3:0];
  assign mode_readings_log2 = mode_word[6:4] > 3'd4 ? 3'd4 : mode_word[6:4];

  // WORKING REGISTERS
  // A word written during a conversion acts from the next one: the trim,
  // alert and reading words are taken when a measurement starts, and the
  // pair count when a calibration starts.
  logic signed [15:0] gain, trim_offset, threshold;
  logic        [15:0] hysteresis;
  logic        [2:0]  readings_log2;
  logic        [3:0]  pairs_log2;

  // OFFSET ARITHMETIC
  logic signed [15:0] offset_next;
  logic               offset_accepted;
  logic signed [25:0] offset_sum, offset_sum_next;  // accepted pairs, half counts
  logic        [9:0]  pairs_accepted;
  logic               pair_last, calibration_done;
  logic        [14:0] offset_average;

  assign offset_next     = $signed({2'b00, count_half, 1'b0}) - $signed({3'b000, count});
  assign offset_accepted = !saturated && !saturated_half
                           && offset_next >= 16'(2 * OFFSET_MIN)
                           && offset_next <= 16'(2 * OFFSET_MAX);

  assign offset_sum_next  = offset_sum + 26'(offset_next);
  assign offset_average   = 15'(offset_sum_next >>> pairs_log2);
  assign pair_last        = {1'b0, pairs_accepted} == (11'd1 << pairs_log2) - 11'd1;
  assign calibration_done = offset_accepted && pair_last;

  // READING SUM AND TRANSFER
  logic [16:0]        reading_sum, reading_sum_next;  // half counts
  logic [3:0]         readings_done;
  logic               reading_last;
  logic               readings_saturated;
  logic               transfer_load, transfer_done, clipped;
  logic [12:0]        transfer_code;
  logic signed [15:0] reading;
  logic signed [17:0] release_level;

  assign reading_sum_next = reading_sum + 17'(count);
  assign reading_last     = {1'b0, readings_done} == (5'd1 << readings_log2) - 5'd1;
  assign transfer_load    = state == FINISH && kind == MEASURE && reading_last;

  ladrem_transfer transfer (
    .clk, .reset_n, .load(transfer_load), .reading_sum(reading_sum_next), .readings_log2, .offset_sum,
    .pairs_log2, .gain, .trim_offset, .done(transfer_done), .code(transfer_code), .clipped,
    .temperature(reading)
  );

  // The difference is wide enough that a low threshold with a large
  // hysteresis does not wrap.
  assign release_level = 18'(threshold) - 18'($signed({1'b0, hysteresis}));

  // SEQUENCER
  // offset shows every pair's result while calibrating and the average once
  // ready, and cal_error tells whether the last pair was rejected. overrange
  // covers a saturated count, a latch that did not set and a clipped code.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state              <= CLEAR;
      kind               <= CAL_HALF;
      timer              <= '0;
      count              <= '0;
      saturated          <= 1'b0;
      count_half         <= '0;
      saturated_half     <= 1'b0;
      sen                <= 1'b0;
      clr                <= 1'b1;
      code               <= '0;
      offset             <= '0;
      temperature        <= '0;
      valid              <= 1'b0;
      ready              <= 1'b0;
      overrange          <= 1'b0;
      cal_error          <= 1'b0;
      alert              <= 1'b0;
      gain               <= '0;
      trim_offset        <= '0;
      threshold          <= 16'sh7FFF;
      hysteresis         <= 16'd32;
      readings_log2      <= '0;
      pairs_log2         <= '0;
      offset_sum         <= '0;
      pairs_accepted     <= '0;
      reading_sum        <= '0;
      readings_done      <= '0;
      readings_saturated <= 1'b0;
    end else begin
      valid <= 1'b0;

      case (state)
        CLEAR:
          if (en_low) begin
            clr            <= 1'b0;
            kind           <= CAL_HALF;
            pairs_log2     <= mode_pairs_log2;
            offset_sum     <= '0;
            pairs_accepted <= '0;
            state          <= LAUNCH;
          end

        // A calibration request goes through CLEAR, which raises HALF, and
        // wins over a start in the same cycle.
        IDLE:
          if (calibrate) begin
            clr   <= 1'b1;
            ready <= 1'b0;
            state <= CLEAR;
          end else if (start) begin
            kind               <= MEASURE;
            gain               <= gain_word;
            trim_offset        <= trim_offset_word;
            threshold          <= threshold_word;
            hysteresis         <= hysteresis_word;
            readings_log2      <= mode_readings_log2;
            reading_sum        <= '0;
            readings_done      <= '0;
            readings_saturated <= 1'b0;
            state              <= LAUNCH;
          end

        LAUNCH: begin
          sen       <= 1'b1;
          timer     <= '0;
          count     <= '0;
          saturated <= 1'b0;
          state     <= SETTLING;
        end

        // A latch that did not set marks the count as invalid.
        SETTLING:
          if (timer == TIMER_BITS'(SETTLE - 1)) begin
            sen <= 1'b0;
            if (en_fall) begin
              state <= COUNTING;
            end else begin
              saturated <= 1'b1;
              clr       <= 1'b1;
              state     <= FLUSH;
            end
          end else begin
            timer <= timer + 1'b1;
          end

        COUNTING:
          if (count_next >= {1'b0, COUNT_LIMIT}) begin
            count     <= COUNT_LIMIT;
            saturated <= 1'b1;
            clr       <= 1'b1;
            state     <= FLUSH;
          end else begin
            count <= count_next[12:0];
            if (!en_fall) state <= FINISH;
          end

        FLUSH:
          if (en_low) begin
            clr   <= 1'b0;
            state <= FINISH;
          end

        FINISH:
          case (kind)
            CAL_HALF: begin
              count_half     <= count;
              saturated_half <= saturated;
              overrange      <= saturated;
              kind           <= CAL_FULL;
              state          <= LAUNCH;
            end

            // A rejected pair is dropped and another follows, until 2^k
            // pairs have been accepted.
            CAL_FULL: begin
              overrange <= saturated;
              kind      <= CAL_HALF;
              state     <= LAUNCH;
              if (offset_accepted) begin
                offset_sum     <= offset_sum_next;
                pairs_accepted <= pairs_accepted + 1'b1;
                cal_error      <= 1'b0;
              end else begin
                cal_error <= 1'b1;
              end
              if (calibration_done) begin
                offset <= offset_average;
                ready  <= 1'b1;
                state  <= IDLE;
              end else begin
                offset <= offset_next[14:0];
              end
            end

            default: begin
              reading_sum        <= reading_sum_next;
              readings_saturated <= readings_saturated || saturated;
              readings_done      <= readings_done + 1'b1;
              if (reading_last) state <= COMPUTE;
              else              state <= LAUNCH;
            end
          endcase

        // The alert fails hot on an overrange reading and otherwise holds
        // between the threshold and the threshold less the hysteresis.
        COMPUTE:
          if (transfer_done) begin
            code        <= transfer_code;
            temperature <= reading;
            overrange   <= readings_saturated || clipped;
            valid       <= 1'b1;
            if (readings_saturated || clipped || reading >= threshold) alert <= 1'b1;
            else if (18'(reading) < release_level)                    alert <= 1'b0;
            state       <= IDLE;
          end

        default: state <= CLEAR;
      endcase
    end

  // HALF SELECT
  // HALF resets high, but only once the latch is off: a reset during a
  // conversion first clears the latch through CLR, and the reset reaches HALF
  // when EN has fallen, so HALF never moves while the latch is on. It is
  // loaded again only when the synchronised EN is low, in CLEAR and FINISH.
  logic half_reset_n;

  assign half_reset_n = reset_n || en;

  always_ff @(posedge clk or negedge half_reset_n)
    if (!half_reset_n)
      half <= 1'b1;
    else if (state == CLEAR && en_low)
      half <= 1'b1;
    else if (state == FINISH)
      half <= (kind == CAL_HALF) ? 1'b0 : (kind == CAL_FULL && !calibration_done);

  assign busy = state != IDLE;

endmodule
