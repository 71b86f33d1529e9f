// Trim search testbench

`timescale 1ns / 1ps

module tb_trim_search;

  localparam real Period = 5.0;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       decision;
  logic [4:0] trim;
  logic       trim_half;
  logic       sense_enable;
  logic       autozero;
  logic       strobe_enable;
  logic       done;

  trim_search dut (
      .clk,
      .rst_n,
      .decision,
      .trim,
      .trim_half,
      .sense_enable,
      .autozero,
      .strobe_enable,
      .done
  );

  // Clock that the bench can stop
  bit clock_running = 1'b1;
  always #(Period / 2) if (clock_running) clk = ~clk;

  // Sensor: the model's comparator, reading the zero-half level that the trim leaves
  real offset_lsb;
  real noise_lsb;
  real held_lsb;
  int  unsigned noise_seed;

  offset_comparator sensor (
      .clk,
      .strobe_enable,
      .held_lsb,
      .offset_lsb(0.0),
      .decision
  );

  function automatic real trim_lsb(input logic [4:0] code, input logic half);
    return (code[4] ? 1.0 : -1.0) * (code[3:0] / 8.0 + (half ? 1.0 / 16.0 : 0.0));
  endfunction

  // Code that a perfect search reaches: the nearest of the 31 trim steps
  function automatic int best_code(input real offset);
    int best;
    real best_error;
    best = 0;
    best_error = 1.0e9;
    for (int code = -15; code <= 15; code++) begin
      real error;
      error = offset + code / 8.0;
      if (error < 0.0) error = -error;
      if (error < best_error) begin
        best_error = error;
        best = code;
      end
    end
    return best;
  endfunction

  function automatic int signed_code(input logic [4:0] code);
    return code[4] ? int'(code[3:0]) : -int'(code[3:0]);
  endfunction

  // Hold the zero half of each cycle, with a fresh noise draw
  always @(negedge clk)
    held_lsb = offset_lsb + trim_lsb(trim, trim_half) + noise_lsb * ($dist_uniform(noise_seed, -1000, 1000) / 1000.0);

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

  // Stop the clock low for four periods once the search has counted stop_at cycles
  int stop_at = 0;
  always @(negedge clk) begin
    if (stop_at != 0 && rst_n && !done && cycles == stop_at) begin
      #(0.25 * Period) clock_running = 1'b0;
      $display("clock held low for four periods at cycle %0d", cycles);
      #(4 * Period) clock_running = 1'b1;
    end
  end

  // Schedule taken from the logic's parameters
  int done_cycles;
  int strobe_count;
  initial begin
    done_cycles = 2 + dut.AutozeroCycles + 1 + 6 * (dut.SettleCycles + dut.Strobes + 1);
    strobe_count = 6 * dut.Strobes;
  end

  // Run one calibration from reset and check its code and schedule
  task automatic calibrate(input real offset, input real noise, input real tolerance, input bit exact);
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
    residual = offset + trim_lsb(trim, 1'b0);
    if (!done) begin
      $display("FAIL offset %6.3f: no done within 200 cycles", offset);
      failures++;
    end else begin
      if (cycles != done_cycles) begin
        $display("FAIL offset %6.3f: done after %0d cycles", offset, cycles);
        failures++;
      end
      if (autozero_cycles != dut.AutozeroCycles || strobes != strobe_count) begin
        $display("FAIL offset %6.3f: %0d autozero cycles and %0d strobes", offset, autozero_cycles, strobes);
        failures++;
      end
      if (sense_enable || autozero || strobe_enable || trim_half) begin
        $display("FAIL offset %6.3f: sensor still enabled after done", offset);
        failures++;
      end
      if (residual > tolerance || residual < -tolerance) begin
        $display("FAIL offset %6.3f: trim %b leaves %6.3f LSB", offset, trim, residual);
        failures++;
      end
      if (exact && signed_code(trim) != best_code(offset)) begin
        $display("FAIL offset %6.3f: trim %0d where the nearest code is %0d", offset, signed_code(trim), best_code(offset));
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
    logic [9:0] outputs;
    outputs = {trim, trim_half, sense_enable, autozero, strobe_enable, done};
    for (int bit_index = 0; bit_index < 10; bit_index++) begin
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
    if ({trim, trim_half, sense_enable, autozero, strobe_enable, done} !== 10'b0) begin
      $display("FAIL outputs not at their reset values");
      failures++;
    end

    // Sweep the offset over the trim range and past it, clear of the rounding thresholds
    $display("sweep offsets from -2.3 to +2.3 LSB");
    for (int step = -23; step <= 23; step++) begin
      real offset;
      real beyond;
      offset = step * 0.1 + 0.017;
      beyond = (offset > 0.0 ? offset : -offset) - 1.875;
      calibrate(offset, 0.0, beyond > 0.0 ? beyond + 0.001 : 0.0625, 1'b1);
    end

    // Check the votes with noise near a decision threshold
    $display("noisy sensor near thresholds");
    for (int trial = 0; trial < 10; trial++) calibrate(0.31 + 0.02 * trial, 0.02, 0.085, 1'b0);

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
    if ({trim, trim_half, sense_enable, autozero, strobe_enable, done} !== 10'b0) begin
      $display("FAIL outputs not cleared by reset during a search");
      failures++;
    end
    calibrate(-0.7, 0.0, 0.0625, 1'b1);

    // Stop the clock in the middle of a search
    $display("clock stopped during a search");
    stop_at = 50;
    calibrate(0.93, 0.0, 0.0625, 1'b1);
    stop_at = 0;

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
