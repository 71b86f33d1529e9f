// Search logic for d_cosim

// vlnggen reorders ports, so the logic sees one input and one output vector
module trim_search_cosim (
    input  logic [2:0] in_vec,
    output logic [10:0] out_vec
);

  logic [4:0] trim;
  logic       trim_half;
  logic       sense_enable;
  logic       autozero;
  logic       strobe_enable;
  logic       swap;
  logic       done;

  trim_search search (
      .clk          (in_vec[2]),
      .rst_n        (in_vec[1]),
      .decision     (in_vec[0]),
      .trim         (trim),
      .trim_half    (trim_half),
      .sense_enable (sense_enable),
      .autozero     (autozero),
      .strobe_enable(strobe_enable),
      .swap         (swap),
      .done         (done)
  );

  assign out_vec = {done, strobe_enable, autozero, sense_enable, swap, trim_half, trim};

endmodule
