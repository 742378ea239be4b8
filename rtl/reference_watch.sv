// Reference watchdog

module reference_watch #(
  parameter int TIMEOUT = 16
) (
  input  logic clk,
  input  logic rst_n,
  input  logic reply,
  output logic request,
  output logic stopped
);

  localparam int WAIT_BITS = $clog2(TIMEOUT + 1);

  logic                 reply_sync;
  logic                 resent;
  logic [WAIT_BITS-1:0] waited;

  // Reply from the reference domain: two flops on the toggle that it returns
  bit_sync reply_to_watch (
    .clk   (clk),
    .rst_n (rst_n),
    .d     (reply),
    .q     (reply_sync)
  );

  // Send the next toggle on each reply, and time the wait for it.
  // After a stop the first reply answers a toggle sent before the stop, so the flag, and with it the hold on
  // the gate, clears only on the reply to the next toggle. By then the reference domain has taken in the stop
  // and closed its own gate enable, unless the override holds the gate open.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      request <= 1'b0;
      waited  <= '0;
      stopped <= 1'b0;
      resent  <= 1'b0;
    end else if (reply_sync == request) begin
      request <= ~request;
      waited  <= '0;
      resent  <= stopped && !resent;
      if (resent)
        stopped <= 1'b0;
    end else if (waited == WAIT_BITS'(TIMEOUT - 1)) begin
      stopped <= 1'b1;
      resent  <= 1'b0;
    end else begin
      waited <= waited + 1'b1;
    end

endmodule
