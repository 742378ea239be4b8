// Handshake bundle synchroniser

module bundle_sync #(
  parameter int               WIDTH = 8,
  parameter logic [WIDTH-1:0] RESET = '0
) (
  input  logic             src_clk,
  input  logic             src_rst_n,
  input  logic [WIDTH-1:0] src_data,
  input  logic             dst_clk,
  input  logic             dst_rst_n,
  output logic [WIDTH-1:0] dst_data
);

  logic             request;
  logic             request_dst;
  logic             request_seen;
  logic             acknowledge;
  logic [WIDTH-1:0] held;

  // Launch a new value once the last one has been acknowledged
  always_ff @(posedge src_clk or negedge src_rst_n)
    if (!src_rst_n) begin
      request <= 1'b0;
      held    <= RESET;
    end else if (request == acknowledge && held != src_data) begin
      request <= ~request;
      held    <= src_data;
    end

  // Toggle request into the destination: two flops, since the domains are unrelated
  bit_sync request_to_dst (
    .clk   (dst_clk),
    .rst_n (dst_rst_n),
    .d     (request),
    .q     (request_dst)
  );

  // Capture the bundle. held has been stable for two destination cycles by now, so its
  // bits need no synchroniser of their own, only a max-delay bound of one destination period.
  always_ff @(posedge dst_clk or negedge dst_rst_n)
    if (!dst_rst_n) begin
      request_seen <= 1'b0;
      dst_data     <= RESET;
    end else if (request_dst != request_seen) begin
      request_seen <= request_dst;
      dst_data     <= held;
    end

  // Acknowledge back to the source: two flops, for the same reason
  bit_sync acknowledge_to_src (
    .clk   (src_clk),
    .rst_n (src_rst_n),
    .d     (request_seen),
    .q     (acknowledge)
  );

endmodule
