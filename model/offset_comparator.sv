// Offset sensor model

`timescale 1ns / 1fs

module offset_comparator #(
    parameter real DecisionDelay = 0.4
) (
    input  logic clk,
    input  logic strobe_enable,
    input  logic swap,
    input  real  held_lsb,
    input  real  offset_lsb,
    output logic decision
);

  logic armed = 1'b0;

  initial decision = 1'b0;

  // Retime the strobe on the falling edge, as the sensor does
  always @(negedge clk) armed <= strobe_enable;

  // Fire on the rising edge that ends the strobe cycle; the logic reads the answer one edge later.
  // SWAP exchanges the inputs ahead of the offset, so the offset keeps its sign in the sensor's frame.
  always @(posedge clk) begin
    if (armed) decision <= #(DecisionDelay) ((swap ? -held_lsb : held_lsb) + offset_lsb > 0.0);
  end

endmodule
