// glorz model testbench: calibration, then test tones or a code file

`timescale 1ns / 1fs

module tb_glorz_model;

  localparam real Period = 5.0;
  localparam real FirstEdge = 5.03;
  localparam int  Cycles = 1024;
  localparam int  Points = 32;
  localparam int  WarmUp = 4;
  localparam int  ToneCount = 6;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [7:0] code = 8'd255;
  logic       sample = 1'b0;
  real        vod_lsb;
  logic [4:0] trim;
  logic       trim_half;
  logic       cal_done;

  glorz_model dut (
      .clk,
      .rst_n,
      .code,
      .sample,
      .vod_lsb,
      .trim,
      .trim_half,
      .cal_done
  );

  // One clock cycle from its rising edge, with a sample strobe at each step
  task automatic cycle(input logic [7:0] value, input int steps, input int file, input bit with_time = 1'b0);
    real step;
    step = Period / steps;
    code = value;
    for (int point = 0; point < steps; point++) begin
      if (point == 0) clk = 1'b1;
      if (point == steps / 2) clk = 1'b0;
      sample = 1'b1;
      #(0.001);
      if (file != 0 && with_time) $fwrite(file, "%.6f %.6f\n", $realtime - 0.001, vod_lsb);
      else if (file != 0) $fwrite(file, "%.6f\n", vod_lsb);
      sample = 1'b0;
      #(step - 0.001);
    end
  endtask

  // Tone bins: odd, so every code of the record differs, spread over the first zone
  function automatic int tone_bin(input int index);
    case (index)
      0: return 23;
      1: return 101;
      2: return 199;
      3: return 293;
      4: return 389;
      default: return 487;
    endcase
  endfunction

  function automatic logic [7:0] tone_code(input int tone, input int index);
    real phase;
    phase = 2.0 * 3.14159265358979 * tone * index / Cycles;
    return 8'(int'(127.5 + 127.5 * $sin(phase)));
  endfunction

  real signed_trim;
  int calibration_cycles;
  string codes_path;
  string prefix;
  int steps;

  initial begin
    // Start at the first edge time of the transistor benches
    #(FirstEdge);

    if ($value$plusargs("codes=%s", codes_path)) begin
      // Play a code file with calibration held in reset, writing time and v_od
      int codes_file;
      int out_file;
      int value;
      if (!$value$plusargs("steps=%d", steps)) steps = 500;
      codes_file = $fopen(codes_path, "r");
      if (codes_file == 0) $fatal(1, "ERROR cannot open %s", codes_path);
      out_file = $fopen("model_wave.dat", "w");
      $display("play %s at %0d points a cycle", codes_path, steps);
      while ($fscanf(codes_file, "%d", value) == 1) cycle(8'(value), steps, out_file, 1'b1);
      $fclose(out_file);
      $fclose(codes_file);
      $finish;
    end

    // Calibrate from reset with the data at code 255, as the transistor bench does
    for (int index = 0; index < 3; index++) cycle(8'd255, 2, 0);
    $display("offset_before_lsb = %.6f", dut.held);
    rst_n = 1'b1;
    calibration_cycles = 0;
    while (!cal_done && calibration_cycles < 300) begin
      cycle(8'd255, 2, 0);
      calibration_cycles++;
    end
    if (!cal_done) $fatal(1, "FAIL calibration not done within 300 cycles");
    cycle(8'd255, 2, 0);
    // Final code in trim steps, the half step that the mean of the two searches can add counting one half
    signed_trim = (trim[4] ? 1.0 : -1.0) * (trim[3:0] + (trim_half ? 0.5 : 0.0));
    $display("cycles = %0d", calibration_cycles);
    $display("trim_code = %.1f", signed_trim);
    $display("trim_half = %0d", trim_half);
    $display("offset_after_lsb = %.6f", dut.held);
    if ($test$plusargs("calibration_only")) $finish;

    // Record each tone after a few cycles that load the settling history
    if (!$value$plusargs("prefix=%s", prefix)) prefix = "tone";
    for (int tone = 0; tone < ToneCount; tone++) begin
      int file;
      real data_sum;
      file = $fopen($sformatf("%s_%0d.dat", prefix, tone_bin(tone)), "w");
      for (int index = -WarmUp; index < Cycles; index++)
        cycle(tone_code(tone_bin(tone), (index + Cycles) % Cycles), Points, index >= 0 ? file : 0);
      $fclose(file);
      $display("tone %0d written", tone_bin(tone));

      // Static data-half level over the tone's codes, which the zero half is seen against at fs
      data_sum = 0.0;
      for (int index = 0; index < Cycles; index++) data_sum += dut.data_level(tone_code(tone_bin(tone), index));
      $display("tone%0d_data_mean_lsb = %.6f", tone_bin(tone), data_sum / Cycles);
    end
    $finish;
  end

endmodule
