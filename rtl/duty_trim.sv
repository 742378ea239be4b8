// Duty-cycle trim

module duty_trim (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       abort,
  input  logic       override,
  input  logic [3:0] value,
  input  logic       duty_hi,
  output logic [3:0] trim,
  output logic       det_en,
  output logic       det_zero,
  output logic       done,
  output logic       out_of_range
);

  // The detector's stored offset takes up to 290 ns to settle from off (slow, -40 C), so the
  // auto-zero phase is 80 reference cycles.
  localparam logic [6:0] ZERO_CYCLES   = 7'd79;
  localparam logic [6:0] DECIDE_CYCLES = 7'd31;
  localparam logic [3:0] NEUTRAL       = 4'd8;

  typedef enum logic [2:0] {IDLE, ZERO, DECIDE, CHECK, FINISHED} step_t;

  step_t      step;
  logic [6:0] timer;
  logic [1:0] bit_index;
  logic [3:0] kept_code;
  logic [3:0] code_after;

  // Keep the trial bit while the duty is below the detector's threshold
  assign code_after = duty_hi ? kept_code : trim;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      step         <= IDLE;
      timer        <= '0;
      bit_index    <= '0;
      kept_code    <= '0;
      trim         <= NEUTRAL;
      det_en       <= 1'b0;
      det_zero     <= 1'b0;
      done         <= 1'b0;
      out_of_range <= 1'b0;
    end else begin
      out_of_range <= 1'b0;

      if (abort) begin
        step     <= IDLE;
        det_en   <= 1'b0;
        det_zero <= 1'b0;
        done     <= 1'b0;
      end else if (start && override) begin
        step <= FINISHED;
        trim <= value;
        done <= 1'b1;
      end else if (start) begin
        // Auto-zero the detector first
        step     <= ZERO;
        timer    <= '0;
        trim     <= NEUTRAL;
        det_en   <= 1'b1;
        det_zero <= 1'b1;
        done     <= 1'b0;
      end else begin
        case (step)
          ZERO:
            if (timer == ZERO_CYCLES) begin
              step      <= DECIDE;
              timer     <= '0;
              det_zero  <= 1'b0;
              bit_index <= 2'd3;
              kept_code <= '0;
              trim      <= NEUTRAL;
            end else begin
              timer <= timer + 7'd1;
            end

          DECIDE:
            if (timer == DECIDE_CYCLES) begin
              timer     <= '0;
              kept_code <= code_after;
              if (bit_index != 2'd0) begin
                bit_index <= bit_index - 2'd1;
                trim      <= code_after | (4'b0001 << (bit_index - 2'd1));
              end else begin
                trim <= code_after;
                // An end code needs one more decision to tell a good end from one out of range
                if (code_after == 4'd0 || code_after == 4'd15)
                  step <= CHECK;
                else
                  step <= FINISHED;
              end
            end else begin
              timer <= timer + 7'd1;
            end

          CHECK:
            if (timer == DECIDE_CYCLES) begin
              step         <= FINISHED;
              out_of_range <= (trim == 4'd0) ? duty_hi : !duty_hi;
            end else begin
              timer <= timer + 7'd1;
            end

          FINISHED: begin
            det_en <= 1'b0;
            done   <= 1'b1;
          end

          default: ;
        endcase
      end
    end

endmodule
