`timescale 1ns / 1ps

module transfer_tb;

  localparam real PERIOD = 50.0;  // ns
  localparam int  STEP_LIMIT = 80;  // cycles from load to done, three serial products

  logic               clk     = 1'b0;
  logic               reset_n = 1'b0;
  logic               load    = 1'b0;
  logic        [16:0] reading_sum;
  logic        [2:0]  readings_log2;
  logic signed [25:0] offset_sum;
  logic        [3:0]  pairs_log2;
  logic signed [15:0] gain, trim_offset;
  logic               done, clipped;
  logic        [12:0] code;
  logic signed [15:0] temperature;

  ladrem_transfer unit (.*);

  always #(PERIOD / 2) clk = !clk;

  // VECTORS
  // Each line of the file holds reading_sum, m, offset_sum, k, gain and offset as decimal
  // integers. Each result line gives the vector's code, clipped flag and temperature.
  string name;
  int    file, fields, vectors, cycles;
  int    sum_value, readings_value, offset_value, pairs_value, gain_value, trim_value;

  initial begin
    if (!$value$plusargs("vectors=%s", name)) $fatal(1, "+vectors is required");
    file = $fopen(name, "r");
    if (file == 0) $fatal(1, "cannot open %s", name);
    repeat (2) @(posedge clk);
    reset_n = 1'b1;
    vectors = 0;
    forever begin
      fields = $fscanf(file, "%d %d %d %d %d %d\n", sum_value, readings_value, offset_value, pairs_value,
                       gain_value, trim_value);
      if (fields <= 0) break;
      if (fields != 6) $fatal(1, "vector %0d has %0d fields", vectors, fields);
      @(negedge clk);
      reading_sum   = 17'(sum_value);
      readings_log2 = 3'(readings_value);
      offset_sum    = 26'(offset_value);
      pairs_log2    = 4'(pairs_value);
      gain          = 16'(gain_value);
      trim_offset   = 16'(trim_value);
      load          = 1'b1;
      @(negedge clk);
      load = 1'b0;
      for (cycles = 0; !done && cycles < STEP_LIMIT; cycles++) @(negedge clk);
      if (!done) $fatal(1, "vector %0d gave no result within %0d cycles", vectors, STEP_LIMIT);
      $display("result %0d %0d %0d", code, clipped, temperature);
      vectors++;
    end
    $display("done %0d", vectors);
    $finish;
  end

endmodule
