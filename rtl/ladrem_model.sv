// Real-number model of the Ladrem analog macro: ramp, thresholds, comparator and enable latch.

`timescale 1ns / 1ps

module ladrem_model #(
  // I_REF(T) = IREF_0 (1 + IREF_1 x + IREF_2 x^2 + IREF_3 x^3) and V_PTAT(T) likewise, x = T - 27 C
  parameter real IREF_0      = 210.7e-9,   // A
  parameter real IREF_1      = 5.34e-4,    // 1/K
  parameter real IREF_2      = -5.35e-7,   // 1/K^2
  parameter real IREF_3      = 1.27e-9,    // 1/K^3
  parameter real VPTAT_0     = 0.3678,     // V
  parameter real VPTAT_1     = 3.208e-3,   // 1/K
  parameter real VPTAT_2     = 1.21e-6,    // 1/K^2
  parameter real VPTAT_3     = 2.7e-9,     // 1/K^3
  parameter real HALF_RATIO  = 0.5,        // V_HALF / V_PTAT
  parameter real C_RAMP      = 26.5e-12,   // F, ramp capacitor with the switch and comparator input
  parameter real BEND        = 0.0,        // 1/V, loss of charging current with the ramp's voltage
  parameter real LEAK_120    = 30e-12,     // A, reset and dump switch leakage at 120 C
  parameter real LEAK_DOUBLE = 10.0,       // K for each doubling of the leakage
  parameter real OFFSET      = 0.0,        // V, comparator trip point above VTH
  parameter real DELAY_0     = 150e-9,     // s, comparator and latch delay at VTH = 0 and 27 C
  parameter real DELAY_VTH   = 0.0,        // s/V
  parameter real DELAY_TEMP  = 0.0,        // s/K
  parameter real OVERDRIVE   = 0.0         // V, the slope's share of the delay is OVERDRIVE / slope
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
    return IREF_0 * (1.0 + IREF_1 * x + IREF_2 * x * x + IREF_3 * x * x * x);
  endfunction

  function automatic real vptat(real celsius);
    real x = celsius - 27.0;
    return VPTAT_0 * (1.0 + VPTAT_1 * x + VPTAT_2 * x * x + VPTAT_3 * x * x * x);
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

  // COMPARATOR
  function automatic real comparator_delay(real threshold, real slope, real celsius);
    return DELAY_0 + DELAY_VTH * threshold + DELAY_TEMP * (celsius - 27.0) + OVERDRIVE / slope;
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
  // Each fall of RST starts a ramp from 0 V, and the comparator trips after the ramp's rise time
  // and its own delay. A rise of RST first drops the trip and returns the comparator low.
  real threshold, trip_level, rise_time, trip_delay;

  always @(posedge rst) cmp = 1'b0;

  always @(negedge rst) begin
    threshold  = (half ? HALF_RATIO : 1.0) * vptat(temperature);
    trip_level = threshold + OFFSET;
    rise_time  = ramp_time(trip_level, temperature);
    trip_delay = rise_time + crossing_noise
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
