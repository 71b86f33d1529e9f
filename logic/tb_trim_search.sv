// Trim search testbench

`timescale 1ns / 1ps

module tb_trim_search;

  localparam real Period = 5.0;
  localparam real Epsilon = 0.001;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       decision;
  logic [4:0] trim;
  logic       trim_half;
  logic       sense_enable;
  logic       autozero;
  logic       strobe_enable;
  logic       swap;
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
      .swap,
      .done
  );

  // Clock that the bench can stop
  bit clock_running = 1'b1;
  always #(Period / 2) if (clock_running) clk = ~clk;

  // Sensor: the model's comparator, reading the zero-half level that the trim leaves
  real offset_lsb;
  real sensor_offset_lsb;
  real noise_lsb;
  real held_lsb;
  int  unsigned noise_seed;

  offset_comparator sensor (
      .clk,
      .strobe_enable,
      .swap,
      .held_lsb,
      .offset_lsb(sensor_offset_lsb),
      .decision
  );

  function automatic real trim_lsb(input logic [4:0] code, input logic half);
    return (code[4] ? 1.0 : -1.0) * (code[3:0] / 8.0 + (half ? 1.0 / 16.0 : 0.0));
  endfunction

  // Output code in half steps, positive where the trim raises v_od
  function automatic int half_code(input logic [4:0] code, input logic half);
    int size;
    size = 2 * int'(code[3:0]) + int'(half);
    return code[4] ? size : -size;
  endfunction

  // Magnitude that a search settles on for a level, by a linear scan
  function automatic int search_magnitude(input real level);
    int found;
    found = 0;
    for (int size = 1; size <= 15; size++) begin
      if (level > 0.0 ? level - size / 8.0 > 0.0 : level + size / 8.0 <= 0.0) found = size;
    end
    return found;
  endfunction

  // Code that both searches and their mean give, in half steps
  function automatic int expected_code(input real offset, input real sensor_offset);
    real level_a;
    real level_b;
    int  code_a;
    int  code_b;
    int  correction;
    level_a = offset + sensor_offset;
    level_b = offset - sensor_offset;
    code_a = level_a > 0.0 ? -search_magnitude(level_a) : search_magnitude(level_a);
    code_b = level_b >= 0.0 ? -search_magnitude(level_b) : search_magnitude(level_b);
    if ((level_a > 0.0) != (level_b >= 0.0)) correction = 0;
    else correction = level_a > 0.0 ? -1 : 1;
    return code_a + code_b + correction;
  endfunction

  // Level that a search sees past the reach of its 15 steps
  function automatic real saturation(input real level);
    real size;
    size = level > 0.0 ? level : -level;
    return size > 2.0 ? size - 2.0 : 0.0;
  endfunction

  // Hold the zero half of each cycle, with a fresh noise draw
  always @(negedge clk)
    held_lsb = offset_lsb + trim_lsb(trim, trim_half) + noise_lsb * ($dist_uniform(noise_seed, -1000, 1000) / 1000.0);

  int failures = 0;
  int unknown_outputs = 0;
  real worst_residual;
  int cycles;
  int autozero_cycles;
  int strobes;
  int swapped_strobes;
  int swap_cycles;
  int swap_first;

  always @(posedge clk) begin
    if (rst_n && !done) begin
      cycles <= cycles + 1;
      if (autozero) autozero_cycles <= autozero_cycles + 1;
      if (strobe_enable) strobes <= strobes + 1;
      if (strobe_enable && swap) swapped_strobes <= swapped_strobes + 1;
      if (swap) swap_cycles <= swap_cycles + 1;
      if (swap && swap_cycles == 0) swap_first <= cycles;
    end
  end

  function automatic string output_name(input int bit_index);
    case (bit_index)
      0: return "done";
      1: return "swap";
      2: return "strobe_enable";
      3: return "autozero";
      4: return "sense_enable";
      5: return "trim_half";
      default: return $sformatf("trim[%0d]", bit_index - 6);
    endcase
  endfunction

  // Count output bits that are not 0 or 1, and list the first few
  task automatic count_unknown(input string when);
    logic [10:0] outputs;
    outputs = {trim, trim_half, sense_enable, autozero, strobe_enable, swap, done};
    for (int bit_index = 0; bit_index < 11; bit_index++) begin
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
        if (unknown_outputs < 20) $display("UNKNOWN %s %s, %0.1f ns", output_name(bit_index), when, $realtime);
        unknown_outputs++;
      end
    end
  endtask

  // Check every output at every clock edge once reset is released
  always @(clk) if (rst_n === 1'b1) count_unknown(clk ? "at a rising edge" : "at a falling edge");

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
  int trial_cycles;
  int swap_edge;
  int done_cycles;
  initial begin
    trial_cycles = dut.SettleCycles + dut.Strobes + 1;
    swap_edge = 2 + dut.AutozeroCycles + 1 + 5 * trial_cycles;
    done_cycles = swap_edge + 5 * trial_cycles + 1;
  end

  // Run one calibration from reset and check its schedule and code
  task automatic calibrate(input real offset, input real sensor_offset, input real noise, input bit exact);
    real residual;
    real tolerance;
    int  code;
    logic [4:0] final_trim;
    logic final_half;
    string name;
    name = $sformatf("offset %6.3f sensor %6.3f", offset, sensor_offset);
    offset_lsb = offset;
    sensor_offset_lsb = sensor_offset;
    noise_lsb = noise;
    rst_n = 1'b0;
    #(2.3 * Period);
    cycles = 0;
    autozero_cycles = 0;
    strobes = 0;
    swapped_strobes = 0;
    swap_cycles = 0;
    swap_first = -1;
    rst_n = 1'b1;
    fork
      wait (done);
      #(200 * Period);
    join_any
    disable fork;
    @(negedge clk);
    count_unknown("at done");

    // Icarus 13 gives 1 for $isunknown of a concatenation of known bits, so the reduction XOR is used
    if ((^{trim, trim_half, swap, done}) === 1'bx) begin
      $display("FAIL %s: done=%b swap=%b trim=%b trim_half=%b", name, done, swap, trim, trim_half);
      failures++;
      return;
    end
    if (!done) begin
      $display("FAIL %s: no done within 200 cycles", name);
      failures++;
      return;
    end

    // Schedule
    if (cycles != done_cycles) begin
      $display("FAIL %s: done after %0d cycles, not %0d", name, cycles, done_cycles);
      failures++;
    end
    if (autozero_cycles != dut.AutozeroCycles || strobes != 10 * dut.Strobes) begin
      $display("FAIL %s: %0d autozero cycles and %0d strobes", name, autozero_cycles, strobes);
      failures++;
    end
    if (swap_first != swap_edge || swap_cycles != 5 * trial_cycles + 1 || swapped_strobes != 5 * dut.Strobes) begin
      $display("FAIL %s: swap rose after cycle %0d, high for %0d cycles and %0d strobes", name, swap_first,
               swap_cycles, swapped_strobes);
      failures++;
    end
    if (sense_enable || autozero || strobe_enable || swap) begin
      $display("FAIL %s: sensor still enabled or swapped after done", name);
      failures++;
    end

    // Code and residual, allowing for a search that runs out of steps and for the noise
    code = half_code(trim, trim_half);
    residual = offset + trim_lsb(trim, trim_half);
    tolerance = 1.0 / 16.0 + Epsilon + noise + (saturation(offset + sensor_offset) + saturation(offset - sensor_offset)) / 2.0;
    if (tolerance < 1.0 / 16.0 + Epsilon + 1.0e-9 && (residual > worst_residual || -residual > worst_residual))
      worst_residual = residual > 0.0 ? residual : -residual;
    if (residual > tolerance || residual < -tolerance) begin
      $display("FAIL %s: code %0d leaves %6.3f LSB against %5.3f", name, code, residual, tolerance);
      failures++;
    end
    if (exact && code != expected_code(offset, sensor_offset)) begin
      $display("FAIL %s: code %0d where the searches give %0d", name, code, expected_code(offset, sensor_offset));
      failures++;
    end

    // The code must not move once done, whatever the sensor says
    final_trim = trim;
    final_half = trim_half;
    offset_lsb = -offset;
    repeat (20) @(posedge clk);
    if (trim !== final_trim || trim_half !== final_half || done !== 1'b1) begin
      $display("FAIL %s: code not held after done", name);
      failures++;
    end
  endtask

  // Assert reset after a number of cycles into a search and check that every output clears
  task automatic reset_after(input int after, input real offset);
    $display("reset after %0d cycles", after);
    offset_lsb = offset;
    sensor_offset_lsb = 0.1;
    noise_lsb = 0.0;
    rst_n = 1'b0;
    #(2.3 * Period);
    rst_n = 1'b1;
    repeat (after) @(posedge clk);
    #(0.3 * Period);
    rst_n = 1'b0;
    #(0.1 * Period);
    count_unknown("after reset during a search");
    if ({trim, trim_half, sense_enable, autozero, strobe_enable, swap, done} !== 11'b0) begin
      $display("FAIL outputs not cleared by reset after %0d cycles", after);
      failures++;
    end
  endtask

  real sensor_offsets[7] = '{0.0, 0.1, -0.1, 0.25, -0.25, 0.6, -0.6};

  initial begin
    noise_seed = 7;
    $display("schedule: %0d-cycle trials, swap after cycle %0d, done after cycle %0d", trial_cycles, swap_edge, done_cycles);

    // Check reset from power-up, with the clock running
    #(0.7 * Period);
    count_unknown("before the first reset");
    unknown_outputs = 0;
    @(posedge clk);
    count_unknown("in reset");
    if ({trim, trim_half, sense_enable, autozero, strobe_enable, swap, done} !== 11'b0) begin
      $display("FAIL outputs not at their reset values");
      failures++;
    end

    // Sweep the offset over the trim range and past it, 0.0125 LSB clear of every decision threshold
    foreach (sensor_offsets[index]) begin
      $display("sweep offsets from -2.3 to +2.3 LSB, sensor offset %5.2f LSB", sensor_offsets[index]);
      worst_residual = 0.0;
      for (int step = -23; step <= 23; step++) calibrate(step * 0.1 + 0.0125, sensor_offsets[index], 0.0, 1'b1);
      $display("  worst residual %6.4f LSB where neither search runs out of steps", worst_residual);
    end

    // Check a noisy sensor near the decision thresholds
    $display("noisy sensor near thresholds");
    for (int trial = 0; trial < 10; trial++) calibrate(0.31 + 0.02 * trial, 0.1, 0.02, 1'b0);

    // Restart calibration from the middle of each search
    $display("reset during a search");
    reset_after(50, 1.0);
    calibrate(-0.7125, -0.25, 0.0, 1'b1);
    reset_after(80, -1.0);
    calibrate(0.7125, 0.25, 0.0, 1'b1);

    // Stop the clock in the middle of each search
    $display("clock stopped during a search");
    stop_at = 50;
    calibrate(0.9375 + 0.0125, 0.1, 0.0, 1'b1);
    stop_at = 80;
    calibrate(-0.9375 - 0.0125, -0.1, 0.0, 1'b1);
    stop_at = 0;

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
