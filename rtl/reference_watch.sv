// Reference watchdog

module reference_watch #(
  parameter int TIMEOUT = 16
) (
  input  logic clk,
  input  logic rst_n,
  input  logic reply,
  input  logic gate,
  output logic request,
  output logic stopped,
  output logic closing
);

  localparam int WAIT_BITS = $clog2(TIMEOUT + 1);

  logic                 reply_sync;
  logic                 gate_sync;
  logic [WAIT_BITS-1:0] waited;

  // Reply from the reference domain: two flops on the toggle that it returns
  bit_sync reply_to_watch (
    .clk   (clk),
    .rst_n (rst_n),
    .d     (reply),
    .q     (reply_sync)
  );

  // Gate enable of the reference domain: a level, two flops
  bit_sync gate_to_watch (
    .clk   (clk),
    .rst_n (rst_n),
    .d     (gate),
    .q     (gate_sync)
  );

  // Send the next toggle on each reply, and time the wait for it
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      request <= 1'b0;
      waited  <= '0;
      stopped <= 1'b0;
    end else if (reply_sync == request) begin
      request <= ~request;
      waited  <= '0;
      stopped <= 1'b0;
    end else if (waited == WAIT_BITS'(TIMEOUT - 1)) begin
      stopped <= 1'b1;
    end else begin
      waited <= waited + 1'b1;
    end

  // Keep the gate closed after a stop until the reference domain has closed it too, since
  // the first reply after a restart can come before that domain has seen the stop
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      closing <= 1'b0;
    else
      closing <= stopped || closing && gate_sync;

endmodule
