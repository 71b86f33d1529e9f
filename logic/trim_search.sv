// Trim code search

module trim_search #(
    parameter int unsigned AutozeroCycles = 36,
    parameter int unsigned SettleCycles   = 6,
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
    output logic       done
);

  localparam int unsigned Decisions = 6;
  localparam int unsigned RoundIndex = Decisions - 1;

  typedef enum logic {
    Storing,
    Deciding
  } phase_t;

  phase_t     phase;
  logic [7:0] count;
  logic [2:0] index;
  logic [3:0] ones;
  logic [3:0] magnitude;
  logic       sign;

  logic [7:0] next_count;
  logic [7:0] strobe_first;
  logic [7:0] read_first;
  logic [7:0] closing_step;
  logic       reading;
  logic       closing;
  logic [3:0] votes;
  logic       result;
  logic       first_decision;
  logic [3:0] bit_mask;
  logic [3:0] kept;
  logic [3:0] rounded;
  logic       next_sign;

  // Decision schedule, counted in rising edges since the trial code changed
  assign next_count   = count + 8'd1;
  assign strobe_first = 8'(SettleCycles);
  assign read_first   = 8'(SettleCycles) + 8'd2;
  assign closing_step = 8'(SettleCycles) + 8'(Strobes) + 8'd1;
  assign reading      = (next_count >= read_first) && (next_count <= closing_step);
  assign closing      = (next_count == closing_step);

  // Majority of the strobes, the answer at this edge included
  assign votes  = ones + {3'd0, decision};
  assign result = (votes > 4'(Strobes / 2));

  // The sign trial stores the inverse of its decision as the trim sign
  assign first_decision = ~sign;

  // Magnitude bit under trial, and the magnitude that this decision settles
  assign bit_mask = (index >= 1 && index <= 4) ? (4'b1000 >> (index - 3'd1)) : 4'd0;
  assign kept     = (result == first_decision) ? (magnitude | bit_mask) : magnitude;
  assign rounded  = (result == first_decision && magnitude != 4'hf) ? magnitude + 4'd1 : magnitude;
  assign next_sign = (index == 0) ? ~result : sign;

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
      phase          <= Storing;
      count          <= '0;
      index          <= '0;
      ones           <= '0;
      magnitude      <= '0;
      sign           <= 1'b0;
      trim           <= '0;
      trim_half      <= 1'b0;
      sense_enable   <= 1'b0;
      autozero       <= 1'b0;
      strobe_enable  <= 1'b0;
      done           <= 1'b0;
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
        default: begin
          strobe_enable <= (next_count >= strobe_first) && (next_count < strobe_first + 8'(Strobes));
          if (reading && !closing) ones <= votes;

          if (closing) begin
            count <= '0;
            ones  <= '0;
            sign  <= next_sign;
            index <= index + 3'd1;

            if (index == 3'(RoundIndex)) begin
              magnitude    <= rounded;
              trim         <= {sign, rounded};
              trim_half    <= 1'b0;
              done         <= 1'b1;
              sense_enable <= 1'b0;
            end else if (index == 3'(RoundIndex - 1)) begin
              magnitude <= kept;
              trim      <= {next_sign, kept};
              trim_half <= 1'b1;
            end else begin
              magnitude <= kept;
              trim      <= {next_sign, kept | (4'b1000 >> index)};
            end
          end
        end
      endcase
    end
  end

endmodule
