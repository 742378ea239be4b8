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
  input  logic        stopped,
  output logic [3:0]  band,
  output logic        verified,
  output logic        below_range,
  output logic        above_range,
  output logic        no_oscillation,
  output logic [11:0] count,
  output logic        count_valid
);

  // Reference cycles from a band change at the oscillator to the first prescaler edge that the next count
  // window counts, the count's synchroniser included; the band step bench's settling time and half of it again
  localparam int WINDOW_OPEN_CYCLES = 5;

  // The band reaches the oscillator one cycle after it is set here, and the base read at the window's start
  // holds the prescaler edges up to two cycles earlier, through the synchroniser
  localparam int SETTLE_CYCLES = WINDOW_OPEN_CYCLES + 3;
  localparam int TIMER_BITS    = SETTLE_CYCLES > 256 ? $clog2(SETTLE_CYCLES) : 8;

  // A reference cycle's edge count moves by at most 3 from one cycle to the next at a steady frequency:
  // the true count takes two neighbouring values, and the Gray sample at each end is off by one at most
  localparam logic [11:0] STEP_SPREAD = 12'd3;

  typedef enum logic [1:0] {IDLE, SETTLE, MEASURE} step_t;
  typedef enum logic [1:0] {TRIAL, ZERO, VERIFY} phase_t;

  step_t                 step;
  phase_t                phase;
  phase_t                phase_next;
  logic [TIMER_BITS-1:0] timer;
  logic [1:0]            bit_index;
  logic [3:0]            kept_code;
  logic [11:0]           kept_count;
  logic [11:0]           rejected_count;
  logic [11:0]           base;
  logic [11:0]           previous;
  logic [11:0]           cycle_edges;
  logic [11:0]           cycle_edges_before;
  logic [11:0]           measured;
  logic [11:0]           search_target;
  logic [11:0]           search_tolerance;
  logic [7:0]            search_window;
  logic                  keep;
  logic [3:0]            code_after;
  logic [3:0]            chosen;
  logic [3:0]            band_next;
  logic                  disturbed;
  logic                  touched;
  logic                  window_end;

  // Count of the window that ends now
  assign measured   = total - base;
  assign window_end = step == MEASURE && timer == TIMER_BITS'(search_window - 8'd1);

  // Mark a window that a reference stop reached, by a stretched reference cycle or the watch's flag
  assign cycle_edges = total - previous;
  assign disturbed   = {1'b0, cycle_edges} > {1'b0, cycle_edges_before} + {1'b0, STEP_SPREAD} || stopped;

  // Keep the trial bit when the oscillator runs at or below the target
  assign keep       = measured <= search_target;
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
    else if (pair < {search_target, 1'b0})
      chosen = k + 4'd1;
    else
      chosen = k;
  end

  // Band and phase of the next window
  always_comb begin
    band_next  = band;
    phase_next = phase;
    case (phase)
      TRIAL:
        if (bit_index != 2'd0) begin
          band_next = code_after | (4'b0001 << (bit_index - 2'd1));
        end else if (code_after == 4'd0) begin
          // Every trial rejected: code 0 has no count yet
          band_next  = 4'd0;
          phase_next = ZERO;
        end else begin
          band_next  = chosen;
          phase_next = VERIFY;
        end

      ZERO: begin
        band_next  = chosen;
        phase_next = VERIFY;
      end

      default: ;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      step               <= IDLE;
      phase              <= TRIAL;
      timer              <= '0;
      bit_index          <= '0;
      band               <= '0;
      kept_code          <= '0;
      kept_count         <= '0;
      rejected_count     <= '0;
      base               <= '0;
      previous           <= '0;
      cycle_edges_before <= '0;
      touched            <= 1'b0;
      search_target      <= '0;
      search_tolerance   <= '0;
      search_window      <= 8'd64;
      verified           <= 1'b0;
      below_range        <= 1'b0;
      above_range        <= 1'b0;
      no_oscillation     <= 1'b0;
      count              <= '0;
      count_valid        <= 1'b0;
    end else begin
      verified           <= 1'b0;
      below_range        <= 1'b0;
      above_range        <= 1'b0;
      no_oscillation     <= 1'b0;
      count_valid        <= 1'b0;
      previous           <= total;
      cycle_edges_before <= cycle_edges;

      if (abort) begin
        step <= IDLE;
      end else if (start) begin
        // Read the settings once, and try the top bit first
        step             <= SETTLE;
        phase            <= TRIAL;
        timer            <= '0;
        bit_index        <= 2'd3;
        band             <= 4'b1000;
        kept_code        <= '0;
        kept_count       <= '0;
        rejected_count   <= '0;
        search_target    <= target;
        search_tolerance <= tolerance;
        search_window    <= window;
      end else begin
        case (step)
          SETTLE:
            if (timer == TIMER_BITS'(SETTLE_CYCLES - 1)) begin
              step    <= MEASURE;
              timer   <= '0;
              base    <= total;
              touched <= 1'b0;
            end else begin
              timer <= timer + 1'b1;
            end

          MEASURE:
            if (window_end && (touched || disturbed)) begin
              // Count the same band again from here, since a stop reached this window
              timer   <= '0;
              base    <= total;
              touched <= 1'b0;
            end else if (window_end) begin
              timer       <= '0;
              count       <= measured;
              count_valid <= 1'b1;

              if (measured == '0) begin
                // No prescaler edge in a whole window
                no_oscillation <= 1'b1;
                step           <= IDLE;
              end else if (phase == VERIFY) begin
                // Verify the chosen band against the tolerance
                step <= IDLE;
                if ({1'b0, measured} + {1'b0, search_tolerance} < {1'b0, search_target})
                  below_range <= 1'b1;
                else if ({1'b0, measured} > {1'b0, search_target} + {1'b0, search_tolerance})
                  above_range <= 1'b1;
                else
                  verified <= 1'b1;
              end else begin
                if (phase == TRIAL && keep)
                  kept_count <= measured;
                else if (phase == TRIAL)
                  rejected_count <= measured;
                if (phase == TRIAL) begin
                  kept_code <= code_after;
                  bit_index <= bit_index - 2'd1;
                end
                band  <= band_next;
                phase <= phase_next;

                // The oscillator has already settled when the band stays, so the next window follows at once
                if (band_next == band) begin
                  base    <= total;
                  touched <= 1'b0;
                end else begin
                  step <= SETTLE;
                end
              end
            end else begin
              timer   <= timer + 1'b1;
              touched <= touched || disturbed;
            end

          default: ;
        endcase
      end
    end

endmodule
