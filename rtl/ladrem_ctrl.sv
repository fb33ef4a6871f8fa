// Conversion sequencer and start-up offset calibration of the Ladrem temperature sensor.

`timescale 1ns / 1ps

module ladrem_ctrl #(
  parameter int SETTLE     = 400,  // SEN high time in clock cycles
  parameter int OFFSET_MIN = -64,  // accepted offset window in counts
  parameter int OFFSET_MAX = 192
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        en,
  output logic        sen,
  output logic        half,
  output logic        clr,
  output logic [12:0] code,
  output logic [14:0] offset,
  output logic        valid,
  output logic        ready,
  output logic        busy,
  output logic        overrange,
  output logic        cal_error
);

  // Counts are kept in half counts throughout.
  localparam logic [12:0] COUNT_LIMIT = 13'd8190;  // 4095 counts
  localparam logic [12:0] CODE_LIMIT  = 13'd8191;  // 4095.5 counts
  localparam int TIMER_BITS = $clog2(SETTLE + 1);

  typedef enum logic [2:0] {CLEAR, IDLE, LAUNCH, SETTLING, COUNTING, FLUSH, FINISH} state_t;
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

  // OFFSET AND CODE ARITHMETIC
  logic signed [15:0] offset_next;
  logic               offset_accepted;
  logic signed [15:0] difference;
  logic               code_low, code_high;

  assign offset_next     = $signed({2'b00, count_half, 1'b0}) - $signed({3'b000, count});
  assign offset_accepted = !saturated && !saturated_half
                           && offset_next >= 16'(2 * OFFSET_MIN)
                           && offset_next <= 16'(2 * OFFSET_MAX);

  assign difference = $signed({3'b000, count}) - $signed({offset[14], offset});
  assign code_low   = difference < 0;
  assign code_high  = difference > $signed({3'b000, CODE_LIMIT});

  // SEQUENCER
  // offset shows every calibration result, and ready or cal_error tells
  // whether it was accepted. overrange covers a saturated count, a latch
  // that did not set and a clipped code.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state          <= CLEAR;
      kind           <= CAL_HALF;
      timer          <= '0;
      count          <= '0;
      saturated      <= 1'b0;
      count_half     <= '0;
      saturated_half <= 1'b0;
      sen            <= 1'b0;
      clr            <= 1'b1;
      code           <= '0;
      offset         <= '0;
      valid          <= 1'b0;
      ready          <= 1'b0;
      overrange      <= 1'b0;
      cal_error      <= 1'b0;
    end else begin
      valid <= 1'b0;

      case (state)
        CLEAR:
          if (en_low) begin
            clr   <= 1'b0;
            kind  <= CAL_HALF;
            state <= LAUNCH;
          end

        IDLE:
          if (start) begin
            kind  <= MEASURE;
            state <= LAUNCH;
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

            CAL_FULL: begin
              offset    <= offset_next[14:0];
              overrange <= saturated;
              if (offset_accepted) begin
                ready     <= 1'b1;
                cal_error <= 1'b0;
                state     <= IDLE;
              end else begin
                cal_error <= 1'b1;
                kind      <= CAL_HALF;
                state     <= LAUNCH;
              end
            end

            default: begin
              if (code_low)       code <= '0;
              else if (code_high) code <= CODE_LIMIT;
              else                code <= difference[12:0];
              overrange <= saturated || code_low || code_high;
              valid     <= 1'b1;
              state     <= IDLE;
            end
          endcase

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
      half <= (kind == CAL_HALF) ? 1'b0 : (kind == CAL_FULL && !offset_accepted);

  assign busy = state != IDLE;

endmodule
