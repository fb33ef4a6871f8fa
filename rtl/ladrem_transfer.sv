// Averaged code, gain and offset trim and typical curve of the Ladrem controller, in fixed point.

`timescale 1ns / 1ps

module ladrem_transfer (
  input  logic               clk,
  input  logic               reset_n,
  input  logic               load,           // one cycle, with the sums
  input  logic        [16:0] reading_sum,    // half counts
  input  logic        [2:0]  readings_log2,
  input  logic signed [25:0] offset_sum,     // half counts
  input  logic        [3:0]  pairs_log2,
  input  logic signed [15:0] gain,           // held from load to done
  input  logic signed [15:0] trim_offset,    // held from load to done
  output logic               done,
  output logic        [12:0] code,
  output logic               clipped,
  output logic signed [15:0] temperature     // sixteenths of a degree
);

  `include "ladrem_transfer.svh"

  localparam int X_SHIFT = TRANSFER_CODE_FRACTION - 1;  // half counts to x
  localparam logic [22:0] X_LIMIT = 23'd8191 << X_SHIFT;  // 4095.5 counts
  localparam logic signed [31:0] ROUND_HALF = 32'sd1 <<< (TRANSFER_ROUND_SHIFT - 1);

  typedef enum logic [2:0] {WAIT, SCALE, INNER, CURVE, RESULT} step_t;

  step_t              step;
  logic        [22:0] x;       // mean code in counts with 11 fractional bits
  logic signed [24:0] y;       // x scaled by the gain word
  logic signed [20:0] inner;
  logic signed [25:0] curve;   // 2^-12 C

  // MEAN CODE
  logic signed [31:0] x_raw;
  logic               x_low, x_high;

  assign x_raw  = $signed(32'(reading_sum) << (4'(X_SHIFT) - {1'b0, readings_log2}))
                  - (32'(offset_sum) <<< (4'(X_SHIFT) - pairs_log2));
  assign x_low  = x_raw < 0;
  assign x_high = x_raw > $signed({9'd0, X_LIMIT});

  // SHARED SERIAL MULTIPLIER
  // One bit of the scale factor a cycle, so a product takes SCALE_BITS cycles after its start.
  // The result is needed once a conversion, and a parallel multiplier was most of the
  // controller's area.
  localparam int SCALE_BITS = 21;

  logic signed [24:0] factor_code;
  logic signed [20:0] factor_scale;
  logic               start;
  logic        [4:0]  bit_index;
  logic signed [45:0] addend;       // factor_code shifted to the bit in hand
  logic        [20:0] multiplier;   // bits of factor_scale still to take
  logic signed [45:0] product;

  always_comb begin
    factor_code = step == SCALE ? $signed({2'b00, x}) : y;
    case (step)
      SCALE:   factor_scale = 21'(gain);
      INNER:   factor_scale = 21'(TRANSFER_B2);
      default: factor_scale = inner;
    endcase
  end

  // STEPS
  // The top bit of the scale factor weighs -2^20, so its partial product is subtracted.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      step       <= WAIT;
      start      <= 1'b0;
      x          <= '0;
      clipped    <= 1'b0;
      y          <= '0;
      inner      <= '0;
      curve      <= '0;
      bit_index  <= '0;
      addend     <= '0;
      multiplier <= '0;
      product    <= '0;
    end else begin
      if (start) begin
        addend     <= 46'(factor_code);
        multiplier <= factor_scale;
        product    <= '0;
        bit_index  <= '0;
        start      <= 1'b0;
      end else if ((step == SCALE || step == INNER || step == CURVE) && bit_index < 5'(SCALE_BITS)) begin
        if (multiplier[0])
          product <= bit_index == 5'(SCALE_BITS - 1) ? product - addend : product + addend;
        addend     <= addend <<< 1;
        multiplier <= multiplier >> 1;
        bit_index  <= bit_index + 1'b1;
      end else begin
        case (step)
          SCALE: begin
            y     <= 25'($signed({2'b00, x}) + (product >>> TRANSFER_GAIN_SHIFT));
            step  <= INNER;
            start <= 1'b1;
          end

          INNER: begin
            inner <= 21'(TRANSFER_B1 + (64'(product) >>> TRANSFER_INNER_SHIFT));
            step  <= CURVE;
            start <= 1'b1;
          end

          CURVE: begin
            curve <= 26'(TRANSFER_A0 + (64'(product) >>> TRANSFER_OUTER_SHIFT));
            step  <= RESULT;
          end

          default: step <= WAIT;
        endcase
      end

      if (load) begin
        x       <= x_low ? '0 : (x_high ? X_LIMIT : x_raw[22:0]);
        clipped <= x_low || x_high;
        step    <= SCALE;
        start   <= 1'b1;
      end
    end

  // RESULT
  logic signed [31:0] rounded;  // sixteenths, before saturation

  assign rounded     = ((32'(curve) + ROUND_HALF) >>> TRANSFER_ROUND_SHIFT) + 32'(trim_offset);
  assign temperature = rounded > 32'sd32767  ? 16'sh7FFF
                     : rounded < -32'sd32768 ? 16'sh8000
                     : rounded[15:0];
  assign code        = x[22:X_SHIFT];
  assign done        = step == RESULT;

endmodule
