// Lock detector

module lock_detect #(
  parameter int TIMEOUT_WINDOWS = 16
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        run,
  input  logic [11:0] total,
  output logic        locked,
  output logic        lost,
  output logic        timed_out,
  output logic [11:0] count,
  output logic        count_valid
);

  localparam logic [4:0]  WINDOW_CYCLES = 5'd31;
  localparam logic [11:0] EXPECTED      = 12'd128;

  logic               running;
  logic [4:0]         timer;
  logic [11:0]        base;
  logic [11:0]        measured;
  logic [4:0]         windows;
  logic               one_good;
  logic signed [12:0] error;
  logic signed [5:0]  sum;
  logic signed [5:0]  sum_next;
  logic               close;
  logic               far;

  // Windows run back to back, so the running sum carries no rounding from one window to the next
  assign measured = total - base;
  assign error    = $signed({1'b0, measured}) - $signed({1'b0, EXPECTED});
  assign close    = error >= -13'sd1 && error <= 13'sd1;
  assign far      = error >= 13'sd3 || error <= -13'sd3;
  assign sum_next = sum + 6'(error);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      running     <= 1'b0;
      timer       <= '0;
      base        <= '0;
      windows     <= '0;
      one_good    <= 1'b0;
      sum         <= '0;
      locked      <= 1'b0;
      lost        <= 1'b0;
      timed_out   <= 1'b0;
      count       <= '0;
      count_valid <= 1'b0;
    end else begin
      lost        <= 1'b0;
      timed_out   <= 1'b0;
      count_valid <= 1'b0;

      if (!run) begin
        running  <= 1'b0;
        locked   <= 1'b0;
        one_good <= 1'b0;
      end else if (!running) begin
        // First window starts
        running <= 1'b1;
        timer   <= '0;
        base    <= total;
        windows <= '0;
        sum     <= '0;
      end else if (timer != WINDOW_CYCLES) begin
        timer <= timer + 5'd1;
      end else begin
        timer       <= '0;
        base        <= total;
        count       <= measured;
        count_valid <= 1'b1;

        if (!locked) begin
          // Acquire: two close windows in a row
          one_good <= close;
          sum      <= '0;
          if (close && one_good)
            locked <= 1'b1;
          else if (windows == 5'(TIMEOUT_WINDOWS - 1))
            timed_out <= 1'b1;
          if (windows != 5'(TIMEOUT_WINDOWS - 1))
            windows <= windows + 5'd1;
        end else if (far || sum_next >= 6'sd4 || sum_next <= -6'sd4) begin
          // Lose lock on one wide window or on four counts gathered
          locked   <= 1'b0;
          lost     <= 1'b1;
          one_good <= 1'b0;
          windows  <= '0;
        end else begin
          sum <= sum_next;
        end
      end
    end

endmodule
