// Trim code search

module trim_search #(
    parameter int unsigned AutozeroCycles = 36,
    parameter int unsigned SettleCycles   = 4,
    parameter int unsigned Strobes        = 1
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       decision,
    output logic [4:0] trim,
    output logic       trim_half,
    output logic       sense_enable,
    output logic       autozero,
    output logic       strobe_enable,
    output logic       swap,
    output logic       done
);

  localparam int unsigned LastIndex = 4;

  typedef enum logic [1:0] {
    Storing,
    Deciding,
    Averaging
  } phase_t;

  phase_t     phase;
  logic [7:0] count;
  logic [2:0] index;
  logic [3:0] ones;
  logic [3:0] magnitude;
  logic       sign;
  logic [3:0] magnitude_a;
  logic       sign_a;

  logic [7:0] next_count;
  logic [7:0] strobe_first;
  logic [7:0] read_first;
  logic [7:0] closing_step;
  logic       reading;
  logic       closing;
  logic       aligned;
  logic [3:0] votes;
  logic       result;
  logic       first_decision;
  logic [3:0] bit_mask;
  logic [3:0] kept;
  logic       next_sign;
  logic [4:0] sum_size;
  logic [4:0] a_minus_b;
  logic [4:0] b_minus_a;
  logic [4:0] mean_size;
  logic       mean_positive;

  // Decision schedule, counted in rising edges since the trial code changed
  assign next_count   = count + 8'd1;
  assign strobe_first = 8'(SettleCycles);
  assign read_first   = 8'(SettleCycles) + 8'd2;
  assign closing_step = 8'(SettleCycles) + 8'(Strobes) + 8'd1;
  assign reading      = (next_count >= read_first) && (next_count <= closing_step);
  assign closing      = (next_count == closing_step);

  // Invert DECISION in search B, where the sensor's inputs are exchanged
  assign aligned = decision ^ swap;

  // Majority of the strobes, the answer at this edge included
  assign votes  = ones + {3'd0, aligned};
  assign result = (votes > 4'(Strobes / 2));

  // The sign trial stores the inverse of its decision as the trim sign
  assign first_decision = ~sign;

  // Magnitude bit under trial, and the magnitude that this decision settles
  assign bit_mask  = (index >= 1 && index <= 4) ? (4'b1000 >> (index - 3'd1)) : 4'd0;
  assign kept      = (result == first_decision) ? (magnitude | bit_mask) : magnitude;
  assign next_sign = (index == 0) ? ~result : sign;

  // Mean of the two searches in half steps, as sign and size. Each search stops short of its
  // offset in its own sign's direction, so when both signs agree the sum gets one more half step.
  assign sum_size      = {1'b0, magnitude_a} + {1'b0, magnitude} + 5'd1;
  assign a_minus_b     = {1'b0, magnitude_a} - {1'b0, magnitude};
  assign b_minus_a     = {1'b0, magnitude} - {1'b0, magnitude_a};
  assign mean_size     = (sign_a == sign) ? sum_size : (a_minus_b[4] ? b_minus_a : a_minus_b);
  assign mean_positive = (sign_a == sign) ? sign : (sign_a ? b_minus_a[4] : a_minus_b[4]);

  // Assert reset at once and release it on the second clock edge after the pin, so that no
  // register leaves reset near an edge
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      phase         <= Storing;
      count         <= '0;
      index         <= '0;
      ones          <= '0;
      magnitude     <= '0;
      sign          <= 1'b0;
      magnitude_a   <= '0;
      sign_a        <= 1'b0;
      trim          <= '0;
      trim_half     <= 1'b0;
      sense_enable  <= 1'b0;
      autozero      <= 1'b0;
      strobe_enable <= 1'b0;
      swap          <= 1'b0;
      done          <= 1'b0;
    end else if (!done) begin
      sense_enable <= 1'b1;
      count        <= next_count;

      case (phase)
        // Store the preamplifier offsets once, from reset release until the bias has long settled
        Storing: begin
          autozero <= 1'b1;
          if (next_count == 8'(AutozeroCycles + 1)) begin
            phase    <= Deciding;
            count    <= '0;
            autozero <= 1'b0;
          end
        end

        // Settle, strobe, count the answers and apply the next trial code
        Deciding: begin
          strobe_enable <= (next_count >= strobe_first) && (next_count < strobe_first + 8'(Strobes));
          if (reading && !closing) ones <= votes;

          if (closing) begin
            count     <= '0;
            ones      <= '0;
            sign      <= next_sign;
            magnitude <= kept;

            if (index != 3'(LastIndex)) begin
              index <= index + 3'd1;
              trim  <= {next_sign, kept | (4'b1000 >> index)};
            end else if (!swap) begin
              // Start search B from the sign trial with the sensor's inputs exchanged
              index       <= '0;
              magnitude   <= '0;
              sign_a      <= sign;
              magnitude_a <= kept;
              trim        <= '0;
              swap        <= 1'b1;
            end else begin
              phase <= Averaging;
            end
          end
        end

        // The mean is applied a cycle after the last decision to keep its adders off DECISION's path
        default: begin
          trim         <= {mean_positive, mean_size[4:1]};
          trim_half    <= mean_size[0];
          swap         <= 1'b0;
          done         <= 1'b1;
          sense_enable <= 1'b0;
        end
      endcase
    end
  end

endmodule
