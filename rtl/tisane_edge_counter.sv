// Divider edge count, carried into the reference domain
//
// A free-running counter on div_clk keeps a registered Gray copy, so at most one bit of the copy
// changes per divider edge and any sample of it is a count that really occurred. The reference
// domain samples the copy on the falling edge of ref_clk and again on the rising edge, and turns
// it back to binary. In lock div_clk rises with ref_clk, so the first sample is half a period
// away from the counter's steps and a window of n reference cycles counts exactly n.
module tisane_edge_counter #(
  parameter int COUNT_WIDTH = 10
) (
  input  logic             div_clk,
  input  logic             ref_clk,
  input  logic             rst_n,
  output logic [COUNT_WIDTH-1:0] count
);

  // div_clk domain
  logic [COUNT_WIDTH-1:0] binary_q;
  logic [COUNT_WIDTH-1:0] binary_next;
  logic [COUNT_WIDTH-1:0] gray_q;

  assign binary_next = binary_q + 1'b1;

  always_ff @(posedge div_clk or negedge rst_n) begin
    if (!rst_n) begin
      binary_q <= '0;
      gray_q   <= '0;
    end else begin
      binary_q <= binary_next;
      gray_q   <= binary_next ^ (binary_next >> 1);
    end
  end

  // crossing to ref_clk: falling edge, then rising edge
  logic [COUNT_WIDTH-1:0] gray_fall;
  logic [COUNT_WIDTH-1:0] gray_sync;

  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) gray_fall <= '0;
    else gray_fall <= gray_q;
  end

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) gray_sync <= '0;
    else gray_sync <= gray_fall;
  end

  // Gray to binary
  always_comb begin
    for (int i = 0; i < COUNT_WIDTH; i++) count[i] = ^(gray_sync >> i);
  end

endmodule
