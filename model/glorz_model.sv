// glorz real-number model

`timescale 1ns / 1fs

module glorz_model #(
    parameter int Cells   = 19,
    parameter int History = 4
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [7:0] code,
    input  logic       sample,
    output real        vod_lsb,
    output logic [4:0] trim,
    output logic       trim_half,
    output logic       cal_done
);

  // Fitted levels in LSB of 0.784 mV, and edge shapes with times in ps
  real code0;
  real segment[Cells];
  real split[Cells];
  real trim_offset;
  real trim_sign;
  real trim_plus[5];
  real trim_minus[5];
  real rise[5];
  real fall[5];
  real sensor_offset;
  real load_offset = 0.0;

  // Read the parameter file named by +parameters=
  initial begin
    string path;
    string name;
    int file;
    if (!$value$plusargs("parameters=%s", path)) $fatal(1, "ERROR no +parameters= file");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "ERROR cannot open %s", path);
    while ($fscanf(file, "%s", name) == 1) begin
      if (name == "code0") read_values(file, name, code0);
      else if (name == "trim_offset") read_values(file, name, trim_offset);
      else if (name == "trim_sign") read_values(file, name, trim_sign);
      else if (name == "sensor_offset") read_values(file, name, sensor_offset);
      else if (name == "load_offset") read_values(file, name, load_offset);
      else if (name == "segments") for (int i = 0; i < Cells; i++) read_values(file, name, segment[i]);
      else if (name == "splits") for (int i = 0; i < Cells; i++) read_values(file, name, split[i]);
      else if (name == "trim_plus") for (int i = 0; i < 5; i++) read_values(file, name, trim_plus[i]);
      else if (name == "trim_minus") for (int i = 0; i < 5; i++) read_values(file, name, trim_minus[i]);
      else if (name == "rise") for (int i = 0; i < 5; i++) read_values(file, name, rise[i]);
      else if (name == "fall") for (int i = 0; i < 5; i++) read_values(file, name, fall[i]);
      else $fatal(1, "ERROR unknown parameter %s in %s", name, path);
    end
    $fclose(file);
  end

  task automatic read_values(input int file, input string name, output real value);
    if ($fscanf(file, "%f", value) != 1) $fatal(1, "ERROR parameter %s has no number", name);
  endtask

  // Data-half level: the code's cells into the board load, whose mismatch offsets both halves
  function automatic real data_level(input logic [7:0] value);
    real level;
    level = code0 + load_offset;
    for (int cell_index = 0; cell_index < 15; cell_index++) if (cell_index < value[7:4]) level = level + segment[cell_index];
    for (int bit_index = 0; bit_index < 4; bit_index++) if (value[bit_index]) level = level + segment[15 + bit_index];
    return level;
  endfunction

  // Zero-half level: every cell's switch split plus the trim array at its code
  function automatic real zero_level(input logic [4:0] code_trim, input logic half);
    real level;
    level = code0 + trim_offset + load_offset;
    for (int cell_index = 0; cell_index < Cells; cell_index++) level = level + split[cell_index];
    if (code_trim[4]) level = level + trim_sign;
    for (int bit_index = 0; bit_index < 4; bit_index++)
      if (code_trim[bit_index]) level = level + (code_trim[4] ? trim_plus[bit_index] : trim_minus[bit_index]);
    if (half) level = level + (code_trim[4] ? trim_plus[4] : trim_minus[4]);
    return level;
  endfunction

  // Normalised step: second-order rise after the delay, plus one bump
  function automatic real step_shape(input bit rising, input real time_ps);
    real delay, tau, bump, bump_delay, bump_tau, x, value;
    value = 0.0;
    delay      = rising ? rise[0] : fall[0];
    tau        = rising ? rise[1] : fall[1];
    bump       = rising ? rise[2] : fall[2];
    bump_delay = rising ? rise[3] : fall[3];
    bump_tau   = rising ? rise[4] : fall[4];
    if (time_ps > delay) begin
      x = (time_ps - delay) / tau;
      value = 1.0 - (1.0 + x) * $exp(-x);
    end
    if (time_ps > bump_delay) begin
      x = (time_ps - bump_delay) / bump_tau;
      value = value + bump * x * $exp(1.0 - x);
    end
    return value;
  endfunction

  // Edges still settling: time, step and direction
  real edge_time[History];
  real edge_step[History];
  bit  edge_rising[History];
  int  edges = 0;
  real settled = 0.0;
  real target = 0.0;
  real held = 0.0;

  task automatic add_edge(input real level, input bit rising);
    if (edges == History) begin
      settled = settled + edge_step[0];
      for (int i = 1; i < History; i++) begin
        edge_time[i-1]   = edge_time[i];
        edge_step[i-1]   = edge_step[i];
        edge_rising[i-1] = edge_rising[i];
      end
      edges--;
    end
    edge_time[edges]   = $realtime;
    edge_step[edges]   = level - target;
    edge_rising[edges] = rising;
    edges++;
    target = level;
  endtask

  // Start settled in the zero half at trim code 0
  initial begin
    #0;
    settled = zero_level(5'd0, 1'b0);
    target = settled;
    held = settled;
  end

  // Data half follows the rising edge, zero half the falling edge
  always @(posedge clk) add_edge(data_level(code), 1'b1);

  always @(negedge clk) begin
    add_edge(zero_level(trim, trim_half), 1'b0);
    held = target;
  end

  // Output at each sample strobe
  always @(posedge sample) begin
    vod_lsb = settled;
    for (int i = 0; i < edges; i++)
      vod_lsb = vod_lsb + edge_step[i] * step_shape(edge_rising[i], 1000.0 * ($realtime - edge_time[i]));
  end

  // Calibration: the search logic against the modelled sensor
  logic decision;
  logic sense_enable;
  logic autozero;
  logic strobe_enable;
  logic swap;

  offset_comparator sensor (
      .clk,
      .strobe_enable,
      .swap,
      .held_lsb  (held),
      .offset_lsb(sensor_offset),
      .decision
  );

  trim_search search (
      .clk,
      .rst_n,
      .decision,
      .trim,
      .trim_half,
      .sense_enable,
      .autozero,
      .strobe_enable,
      .swap,
      .done(cal_done)
  );

endmodule
