// Real-number model of the Ladrem analog macro: ramp, thresholds, comparator and enable latch.

`timescale 1ns / 1ps

module ladrem_model #(
  // I_REF(T) = IREF_0 (1 + IREF_1 x + ... + IREF_5 x^5) and V_PTAT(T) likewise, x = T - 27 C
  parameter real IREF_0         = 210.713e-9,  // A
  parameter real IREF_1         = 549.07e-6,   // 1/K
  parameter real IREF_2         = -709.553e-9, // 1/K^2
  parameter real IREF_3         = -6.59078e-9, // 1/K^3
  parameter real IREF_4         = 30.5545e-12, // 1/K^4
  parameter real IREF_5         = 681.825e-15, // 1/K^5
  parameter real VPTAT_0        = 0.367896,    // V
  parameter real VPTAT_1        = 3.23065e-3,  // 1/K
  parameter real VPTAT_2        = 964.091e-9,  // 1/K^2
  parameter real VPTAT_3        = -9.12106e-9, // 1/K^3
  parameter real VPTAT_4        = 41.76e-12,   // 1/K^4
  parameter real VPTAT_5        = 1.05209e-12, // 1/K^5
  parameter real HALF_RATIO     = 0.500001,    // V_HALF / V_PTAT
  parameter real DRAG           = 33.6029e-9,  // s, the taps rise by DRAG times the ramp's slope while it runs
  parameter real C_RAMP         = 26.0674e-12, // F, ramp capacitor with the switch and comparator input
  parameter real BEND           = -41.3336e-6, // 1/V, loss of charging current with the ramp's voltage
  parameter real LEAK_120       = 37.6287e-12, // A, reset and dump switch leakage at 120 C
  parameter real LEAK_DOUBLE    = 14.2328,     // K for each doubling of the leakage
  parameter real START_DELAY    = 7.97762e-9,  // s, SEN falling to the ramp leaving 0 V
  parameter real OFFSET         = 269e-6,      // V, comparator trip point above VTH
  parameter real DELAY_0        = 118.612e-9,  // s, comparator and latch delay at VTH = 0 and 27 C
  parameter real DELAY_VTH      = -5.39012e-9, // s/V
  parameter real DELAY_TEMP     = 83.1685e-12, // s/K
  parameter real OVERDRIVE      = 355.817e-6,  // V, the slope's share of the delay is OVERDRIVE / slope at 27 C
  parameter real OVERDRIVE_TEMP = 4.79922e-3   // 1/K
) (
  input  logic sen,
  input  logic half,
  input  logic clr,
  input  real  temperature,     // C
  input  real  crossing_noise,  // s, added to the next crossing
  output logic en
);

  localparam real TIME_UNIT = 1e-9;  // s for each unit of delay

  // REFERENCES
  function automatic real iref(real celsius);
    real x = celsius - 27.0;
    return IREF_0 * (1.0 + x * (IREF_1 + x * (IREF_2 + x * (IREF_3 + x * (IREF_4 + x * IREF_5)))));
  endfunction

  function automatic real vptat(real celsius);
    real x = celsius - 27.0;
    return VPTAT_0 * (1.0 + x * (VPTAT_1 + x * (VPTAT_2 + x * (VPTAT_3 + x * (VPTAT_4 + x * VPTAT_5)))));
  endfunction

  function automatic real leakage(real celsius);
    return LEAK_120 * 2.0 ** ((celsius - 120.0) / LEAK_DOUBLE);
  endfunction

  // RAMP
  // C dV/dt = I_REF (1 - BEND V) - I_LEAK, so V(t) = (I / g) (1 - exp(-g t / C)) with g = BEND I_REF.
  // A threshold at or above I / g is never reached, and the time is then negative.
  function automatic real ramp_time(real volts, real celsius);
    real current = iref(celsius) - leakage(celsius);
    real g = BEND * iref(celsius);
    if (g == 0.0) return C_RAMP * volts / current;
    if (g * volts >= current) return -1.0;
    return -C_RAMP / g * $ln(1.0 - g * volts / current);
  endfunction

  function automatic real ramp_slope(real volts, real celsius);
    return (iref(celsius) * (1.0 - BEND * volts) - leakage(celsius)) / C_RAMP;
  endfunction

  // THRESHOLDS
  // The taps follow the running ramp through the core, so each sits DRAG times the ramp's slope
  // above its DC value, in proportion to its ratio.
  function automatic real tap_voltage(logic half_select, real celsius);
    real ratio = half_select ? HALF_RATIO : 1.0;
    return ratio * (vptat(celsius) + DRAG * ramp_slope(ratio * vptat(celsius), celsius));
  endfunction

  // COMPARATOR
  function automatic real comparator_delay(real threshold, real slope, real celsius);
    real x = celsius - 27.0;
    return DELAY_0 + DELAY_VTH * threshold + DELAY_TEMP * x + OVERDRIVE * (1.0 + OVERDRIVE_TEMP * x) / slope;
  endfunction

  // ENABLE LATCH
  // SEN sets and dominates, the comparator or CLR resets.
  logic cmp = 1'b0;
  logic rst;

  initial en = 1'b0;

  always_latch
    if (sen)             en = 1'b1;
    else if (cmp || clr) en = 1'b0;

  assign rst = sen || !en;

  // RAMP RUNS
  // Each fall of RST starts a ramp from 0 V after the latch and the switches, and the comparator
  // trips after the ramp's rise time and its own delay. A rise of RST first drops the trip and
  // returns the comparator low.
  real threshold, trip_level, rise_time, trip_delay;

  always @(posedge rst) cmp = 1'b0;

  always @(negedge rst) begin
    threshold  = tap_voltage(half, temperature);
    trip_level = threshold + OFFSET;
    rise_time  = ramp_time(trip_level, temperature);
    trip_delay = START_DELAY + rise_time + crossing_noise
                 + comparator_delay(threshold, ramp_slope(trip_level, temperature), temperature);
    if (rise_time >= 0.0) begin
      fork
        #(trip_delay / TIME_UNIT) cmp = 1'b1;
        @(posedge rst);
      join_any
      disable fork;
    end
  end

endmodule
