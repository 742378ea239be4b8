// Band search

module band_search (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        abort,
  input  logic [11:0] target,
  input  logic [11:0] tolerance,
  input  logic [7:0]  window,
  input  logic [11:0] total,
  output logic [3:0]  band,
  output logic        verified,
  output logic        below_range,
  output logic        above_range,
  output logic        no_oscillation,
  output logic [11:0] count,
  output logic        count_valid
);

  // Four cycles of settling after the band output, which the sequencer registers once more
  localparam logic [7:0] SETTLE_CYCLES = 8'd5;
  localparam int WINDOW_OPEN_CYCLES = 24;

  typedef enum logic [1:0] {IDLE, SETTLE, MEASURE} step_t;
  typedef enum logic [1:0] {TRIAL, ZERO, VERIFY} phase_t;

  step_t       step;
  phase_t      phase;
  logic [7:0]  timer;
  logic [1:0]  bit_index;
  logic [3:0]  kept_code;
  logic [11:0] kept_count;
  logic [11:0] rejected_count;
  logic [11:0] base;
  logic [11:0] measured;
  logic        keep;
  logic [3:0]  code_after;
  logic [3:0]  chosen;

  // Count of the window that ends now
  assign measured = total - base;

  // Keep the trial bit when the oscillator runs at or below the target
  assign keep       = measured <= target;
  assign code_after = keep ? band : kept_code;

  // Choose k + 1 when its excess over the target is smaller than the shortfall of k
  always_comb begin
    logic [12:0] pair;
    logic [3:0]  k;
    logic [11:0] count_k;
    logic [11:0] count_next;
    if (phase == ZERO) begin
      k          = 4'd0;
      count_k    = measured;
      count_next = rejected_count;
    end else begin
      k          = code_after;
      count_k    = keep ? measured : kept_count;
      count_next = keep ? rejected_count : measured;
    end
    pair = {1'b0, count_k} + {1'b0, count_next};
    if (k == 4'd15)
      chosen = k;
    else if (pair < {target, 1'b0})
      chosen = k + 4'd1;
    else
      chosen = k;
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      step           <= IDLE;
      phase          <= TRIAL;
      timer          <= '0;
      bit_index      <= '0;
      band           <= '0;
      kept_code      <= '0;
      kept_count     <= '0;
      rejected_count <= '0;
      base           <= '0;
      verified       <= 1'b0;
      below_range    <= 1'b0;
      above_range    <= 1'b0;
      no_oscillation <= 1'b0;
      count          <= '0;
      count_valid    <= 1'b0;
    end else begin
      verified       <= 1'b0;
      below_range    <= 1'b0;
      above_range    <= 1'b0;
      no_oscillation <= 1'b0;
      count_valid    <= 1'b0;

      if (abort) begin
        step <= IDLE;
      end else if (start) begin
        // First trial: top bit
        step           <= SETTLE;
        phase          <= TRIAL;
        timer          <= '0;
        bit_index      <= 2'd3;
        band           <= 4'b1000;
        kept_code      <= '0;
        kept_count     <= '0;
        rejected_count <= '0;
      end else begin
        case (step)
          SETTLE:
            if (timer == SETTLE_CYCLES - 8'd1) begin
              step  <= MEASURE;
              timer <= '0;
              base  <= total;
            end else begin
              timer <= timer + 8'd1;
            end

          MEASURE:
            if (timer == window - 8'd1) begin
              timer       <= '0;
              count       <= measured;
              count_valid <= 1'b1;
              step        <= SETTLE;

              if (measured == '0) begin
                // No prescaler edge in a whole window
                no_oscillation <= 1'b1;
                step           <= IDLE;
              end else begin
                case (phase)
                  TRIAL: begin
                    if (keep)
                      kept_count <= measured;
                    else
                      rejected_count <= measured;
                    kept_code <= code_after;

                    if (bit_index != 2'd0) begin
                      // Next trial bit
                      bit_index <= bit_index - 2'd1;
                      band      <= code_after | (4'b0001 << (bit_index - 2'd1));
                    end else if (code_after == 4'd0) begin
                      // Every trial rejected: code 0 has no count yet
                      phase <= ZERO;
                      band  <= 4'd0;
                    end else begin
                      phase <= VERIFY;
                      band  <= chosen;
                    end
                  end

                  ZERO: begin
                    phase <= VERIFY;
                    band  <= chosen;
                  end

                  default: begin
                    // Verify the chosen band against the tolerance
                    step <= IDLE;
                    if ({1'b0, measured} + {1'b0, tolerance} < {1'b0, target})
                      below_range <= 1'b1;
                    else if ({1'b0, measured} > {1'b0, target} + {1'b0, tolerance})
                      above_range <= 1'b1;
                    else
                      verified <= 1'b1;
                  end
                endcase
              end
            end else begin
              timer <= timer + 8'd1;
            end

          default: ;
        endcase
      end
    end

endmodule
