// Prescaler edge counter

module pre_count (
  input  logic        pre_clk,
  input  logic        rst_n,
  output logic [11:0] gray
);

  logic [11:0] binary;

  // Count in binary and register a Gray copy one count behind, so that the reference
  // domain sees one bit move at a time and the adder has the whole period to itself
  always_ff @(posedge pre_clk or negedge rst_n)
    if (!rst_n) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= binary + 12'd1;
      gray   <= binary ^ (binary >> 1);
    end

endmodule
