// Trim code search

module trim_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       decision,
    output logic [4:0] trim,
    output logic       sense_enable,
    output logic       autozero,
    output logic       strobe_enable,
    output logic       done
);

  localparam int unsigned SettleCycles = 16;
  localparam int unsigned DecisionCycles = 11;
  localparam int unsigned VoteCycles = 13;
  localparam int unsigned Decisions = 5;
  localparam int unsigned AutozeroFirst = 1;
  localparam int unsigned AutozeroLast = 4;
  localparam int unsigned StrobeStep = 9;

  logic [4:0] wait_count;
  logic       searching;
  logic [2:0] index;
  logic [3:0] step;
  logic [3:0] magnitude;
  logic       sign;
  logic       first_decision;
  logic [1:0] votes;

  logic       voting;
  logic [3:0] length;
  logic [3:0] next_step;
  logic       closing;
  logic       result;
  logic [3:0] trial;
  logic [3:0] settled;
  logic       next_sign;

  // Decision length: the last two bits vote over three strobes
  assign voting    = (index >= 3);
  assign length    = voting ? 4'(VoteCycles) : 4'(DecisionCycles);
  assign next_step = step + 4'd1;
  assign closing   = (next_step == length);

  // Majority of the two stored reads and the current one
  assign result = voting ? ((votes[0] & votes[1]) | (votes[0] & decision) | (votes[1] & decision)) : decision;

  // Magnitude under trial, and the magnitude that the current read settles
  assign trial     = (index == 0) ? 4'd0 : (magnitude | (4'b1000 >> (index - 3'd1)));
  assign next_sign = (index == 0) ? ~decision : sign;
  always_comb begin
    if (index == 0) settled = 4'd0;
    else if (result == first_decision) settled = trial;
    else settled = magnitude;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      wait_count     <= '0;
      searching      <= 1'b0;
      index          <= '0;
      step           <= '0;
      magnitude      <= '0;
      sign           <= 1'b0;
      first_decision <= 1'b0;
      votes          <= '0;
      trim           <= '0;
      sense_enable   <= 1'b0;
      autozero       <= 1'b0;
      strobe_enable  <= 1'b0;
      done           <= 1'b0;
    end else if (!done) begin
      sense_enable <= 1'b1;

      // Wait for the bias and the sensor
      if (!searching) begin
        wait_count <= wait_count + 5'd1;
        if (wait_count + 5'd1 == 5'(SettleCycles)) begin
          searching <= 1'b1;
          step      <= '0;
          trim      <= '0;
        end

      // Close a decision and apply the next trial code
      end else if (closing) begin
        magnitude <= settled;
        sign      <= next_sign;
        votes     <= '0;
        autozero  <= 1'b0;
        strobe_enable <= 1'b0;
        if (index == 0) first_decision <= decision;
        if (index == 3'(Decisions - 1)) begin
          trim         <= {next_sign, settled};
          done         <= 1'b1;
          sense_enable <= 1'b0;
        end else begin
          trim  <= {next_sign, settled | (4'b1000 >> index)};
          index <= index + 3'd1;
          step  <= '0;
        end

      // Autozero, amplify, strobe and read
      end else begin
        step          <= next_step;
        autozero      <= (next_step >= 4'(AutozeroFirst)) && (next_step <= 4'(AutozeroLast));
        strobe_enable <= (next_step == 4'(StrobeStep)) || (voting && next_step > 4'(StrobeStep) && next_step < 4'(StrobeStep + 3));
        if (next_step > 4'(DecisionCycles - 1)) votes <= {votes[0], decision};
      end
    end
  end

endmodule
