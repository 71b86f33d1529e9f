// Trim search testbench

`timescale 1ns / 1ps

module tb_trim_search;

  localparam real Period = 5.0;
  localparam int DoneCycles = 75;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       decision = 1'b0;
  logic [4:0] trim;
  logic       sense_enable;
  logic       autozero;
  logic       strobe_enable;
  logic       done;

  trim_search dut (
      .clk,
      .rst_n,
      .decision,
      .trim,
      .sense_enable,
      .autozero,
      .strobe_enable,
      .done
  );

  always #(Period / 2) clk = ~clk;

  // Sensor model: retimes the strobe on the falling edge, fires on the next rising edge
  real offset_lsb;
  real noise_lsb;
  int  unsigned noise_seed;
  logic armed = 1'b0;

  function automatic real trim_lsb(input logic [4:0] code);
    return (code[4] ? 1.0 : -1.0) * code[3:0] / 8.0;
  endfunction

  always @(negedge clk) armed <= strobe_enable;
  always @(posedge clk) begin
    if (armed) begin
      real reading;
      reading = offset_lsb + trim_lsb(trim) + noise_lsb * ($dist_uniform(noise_seed, -1000, 1000) / 1000.0);
      #0.4 decision <= (reading > 0.0);
    end
  end

  int failures = 0;
  int unknown_outputs = 0;
  int cycles;
  int autozero_cycles;
  int strobes;

  always @(posedge clk) begin
    if (rst_n && !done) begin
      cycles <= cycles + 1;
      if (autozero) autozero_cycles <= autozero_cycles + 1;
      if (strobe_enable) strobes <= strobes + 1;
    end
  end

  // Run one calibration from reset and check its code and schedule
  task automatic calibrate(input real offset, input real noise, input real tolerance);
    real residual;
    offset_lsb = offset;
    noise_lsb = noise;
    rst_n = 1'b0;
    #(2.3 * Period);
    cycles = 0;
    autozero_cycles = 0;
    strobes = 0;
    rst_n = 1'b1;
    fork
      wait (done);
      #(200 * Period);
    join_any
    disable fork;
    @(negedge clk);
    residual = offset + trim_lsb(trim);
    if (!done) begin
      $display("FAIL offset %6.3f: no done within 200 cycles", offset);
      failures++;
    end else begin
      if (cycles != DoneCycles) begin
        $display("FAIL offset %6.3f: done after %0d cycles", offset, cycles);
        failures++;
      end
      if (autozero_cycles != 20 || strobes != 9) begin
        $display("FAIL offset %6.3f: %0d autozero cycles and %0d strobes", offset, autozero_cycles, strobes);
        failures++;
      end
      if (sense_enable || autozero || strobe_enable) begin
        $display("FAIL offset %6.3f: sensor still enabled after done", offset);
        failures++;
      end
      if (residual > tolerance || residual < -tolerance) begin
        $display("FAIL offset %6.3f: trim %b leaves %6.3f LSB", offset, trim, residual);
        failures++;
      end
    end
    repeat (3) @(posedge clk);
    if (trim !== dut.trim || !done) begin
      $display("FAIL offset %6.3f: code not held after done", offset);
      failures++;
    end
  endtask

  // Count output bits that are not 0 or 1
  task automatic count_unknown(input string when);
    logic [8:0] outputs;
    outputs = {trim, sense_enable, autozero, strobe_enable, done};
    for (int bit_index = 0; bit_index < 9; bit_index++) begin
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
        $display("UNKNOWN output bit %0d %s", bit_index, when);
        unknown_outputs++;
      end
    end
  endtask

  initial begin
    noise_seed = 7;

    // Check reset from power-up, with the clock running
    #(0.7 * Period);
    count_unknown("before the first reset");
    unknown_outputs = 0;
    @(posedge clk);
    count_unknown("in reset");
    if ({trim, sense_enable, autozero, strobe_enable, done} !== 9'b0) begin
      $display("FAIL outputs not at their reset values");
      failures++;
    end

    // Sweep the offset over the trim range and past it
    $display("sweep offsets from -2.3 to +2.3 LSB");
    for (int step = -23; step <= 23; step++) begin
      real offset;
      real beyond;
      offset = step * 0.1 + 0.0125;
      beyond = (offset > 0.0 ? offset : -offset) - 1.875;
      calibrate(offset, 0.0, beyond > 0.0 ? beyond + 0.001 : 0.125);
    end

    // Check the votes with noise near a decision threshold
    $display("noisy sensor near thresholds");
    for (int trial = 0; trial < 10; trial++) calibrate(0.31 + 0.02 * trial, 0.02, 0.145);

    // Restart calibration from the middle of a search
    $display("reset during a search");
    offset_lsb = 1.0;
    rst_n = 1'b0;
    #(2.3 * Period);
    rst_n = 1'b1;
    repeat (40) @(posedge clk);
    #(0.3 * Period);
    rst_n = 1'b0;
    #(0.1 * Period);
    count_unknown("after reset during a search");
    if ({trim, sense_enable, autozero, strobe_enable, done} !== 9'b0) begin
      $display("FAIL outputs not cleared by reset during a search");
      failures++;
    end
    calibrate(-0.7, 0.0, 0.125);

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
