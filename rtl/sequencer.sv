// Start-up sequencer

module sequencer (
  input  logic        clk,
  input  logic        rst_n,

  // Settings from the register block
  input  logic        enable_request,
  input  logic        auto_relock,
  input  logic [1:0]  nsel,
  input  logic        band_override,
  input  logic [3:0]  band_value,
  input  logic        trim_override,
  input  logic [3:0]  trim_value,
  input  logic        gate_override,
  input  logic [7:0]  window,
  input  logic [7:0]  tolerance,

  // Prescaler edge total, detector decision and the prescaler-domain watch, all synchronised
  input  logic [11:0] total,
  input  logic        duty_hi,
  input  logic        reference_stopped,

  // Analog controls
  output logic        enable,
  output logic        preset,
  output logic        pfd_en,
  output logic [3:0]  band,
  output logic [1:0]  swallow,
  output logic [3:0]  trim,
  output logic        det_en,
  output logic        det_zero,
  output logic        clk_en,

  // Status and error events
  output logic        locked,
  output logic        search_done,
  output logic        trim_done,
  output logic [2:0]  state_code,
  output logic [11:0] count,
  output logic [6:0]  error_toggle
);

  localparam logic [4:0] START_CYCLES = 5'd24;

  // Reference cycles from the rise of preset to the start of a search, for vctrl to come from a rail to within
  // 1/1024 of the frequency of vmid; the model bench's preset climb at the slowest corner and half of it again
  localparam logic [6:0] PRESET_CYCLES = 7'd104;

  typedef enum logic [2:0] {OFF, START, SEARCH, ACQUIRE, LOCKED, HOLD, FAIL} state_t;

  state_t      state;
  logic [4:0]  timer;
  logic        loop_closed;
  logic [1:0]  nsel_applied;
  logic [4:0]  n;
  logic [12:0] product;
  logic [11:0] target;
  logic [7:0]  window_cycles;
  logic [19:0] tolerance_product;
  logic        search_start;
  logic [6:0]  preset_timer;
  logic        preset_settled;
  logic        trim_start;
  logic        restart;
  logic        band_override_used;
  logic [3:0]  band_value_used;
  logic        trim_override_used;
  logic [3:0]  trim_value_used;

  logic [3:0]  search_band;
  logic        verified;
  logic        below_range;
  logic        above_range;
  logic        no_oscillation;
  logic [11:0] search_count;
  logic        search_count_valid;

  logic        lock_locked;
  logic        lost;
  logic        timed_out;
  logic [11:0] lock_count;
  logic        lock_count_valid;
  logic        trim_out_of_range;
  logic        stopped_seen;
  logic        stop_event;

  // Target of N x window / 4 prescaler edges, and the tolerance in 1/1024 of it
  assign n                 = 5'd16 + {3'b000, nsel_applied};
  assign window_cycles     = (window < 8'd8) ? 8'd8 : window;
  assign product           = n * window_cycles;
  assign target            = {1'b0, product[12:2]};
  assign tolerance_product = target * tolerance;

  // Only a new divide ratio restarts a search; the other settings are read when a search starts
  assign restart = nsel != nsel_applied;

  assign search_start = state == SEARCH && timer == 5'd0 && preset_settled && !band_override;

  // Time vctrl's climb to vmid from the rise of preset; the count restarts whenever the loop closes
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      preset_timer <= '0;
    else if (loop_closed)
      preset_timer <= '0;
    else if (!preset_settled)
      preset_timer <= preset_timer + 7'd1;

  assign preset_settled = preset_timer == PRESET_CYCLES;

  // A stop seen by the prescaler-domain watch reaches this domain once the reference runs again
  assign stop_event = reference_stopped && !stopped_seen;

  band_search search (
    .clk            (clk),
    .rst_n          (rst_n),
    .start          (search_start),
    .abort          (state != SEARCH),
    .target         (target),
    .tolerance      (12'(tolerance_product >> 10)),
    .window         (window_cycles),
    .total          (total),
    .stopped        (reference_stopped),
    .band           (search_band),
    .verified       (verified),
    .below_range    (below_range),
    .above_range    (above_range),
    .no_oscillation (no_oscillation),
    .count          (search_count),
    .count_valid    (search_count_valid)
  );

  lock_detect lock (
    .clk         (clk),
    .rst_n       (rst_n),
    .run         (state == ACQUIRE || state == LOCKED),
    .total       (total),
    .locked      (lock_locked),
    .lost        (lost),
    .timed_out   (timed_out),
    .count       (lock_count),
    .count_valid (lock_count_valid)
  );

  duty_trim duty (
    .clk          (clk),
    .rst_n        (rst_n),
    .start        (trim_start),
    .abort        (state == OFF || state == START || search_start),
    .override     (trim_override_used),
    .value        (trim_value_used),
    .duty_hi      (duty_hi),
    .trim         (trim),
    .det_en       (det_en),
    .det_zero     (det_zero),
    .done         (trim_done),
    .out_of_range (trim_out_of_range)
  );

  // Sequence
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state              <= OFF;
      timer              <= '0;
      nsel_applied       <= '0;
      band_override_used <= 1'b0;
      band_value_used    <= '0;
      trim_override_used <= 1'b0;
      trim_value_used    <= '0;
      enable             <= 1'b0;
      loop_closed        <= 1'b0;
      swallow            <= '0;
      band               <= '0;
      search_done        <= 1'b0;
      trim_start         <= 1'b0;
      error_toggle       <= '0;
      stopped_seen       <= 1'b0;
    end else begin
      trim_start   <= 1'b0;
      stopped_seen <= reference_stopped;

      // Raise error events as toggles for the register block
      error_toggle <= error_toggle ^ {stop_event, no_oscillation, trim_out_of_range, lost,
                                      timed_out && state == ACQUIRE, above_range, below_range};

      if (!enable_request) begin
        state       <= OFF;
        enable      <= 1'b0;
        loop_closed <= 1'b0;
        swallow     <= '0;
        search_done <= 1'b0;
      end else begin
        case (state)
          OFF: begin
            // Bias and oscillator start
            state  <= START;
            timer  <= '0;
            enable <= 1'b1;
          end

          START:
            if (timer == START_CYCLES) begin
              state        <= SEARCH;
              timer        <= '0;
              nsel_applied <= nsel;
            end else begin
              timer <= timer + 5'd1;
            end

          SEARCH:
            if (restart || stop_event) begin
              timer        <= '0;
              nsel_applied <= nsel;
            end else if (timer == 5'd0) begin
              // Wait for vctrl at vmid, then read the overrides once a search
              timer              <= preset_settled ? 5'd1 : 5'd0;
              band_override_used <= band_override;
              band_value_used    <= band_value;
              trim_override_used <= trim_override;
              trim_value_used    <= trim_value;
            end else if (band_override_used) begin
              band        <= band_value_used;
              search_done <= 1'b1;
              loop_closed <= 1'b1;
              swallow     <= nsel_applied;
              trim_start  <= 1'b1;
              state       <= ACQUIRE;
            end else begin
              band <= search_band;
              if (verified) begin
                // Release the preset and the PFD, and set the swallow count, on the same edge
                search_done <= 1'b1;
                loop_closed <= 1'b1;
                swallow     <= nsel_applied;
                trim_start  <= 1'b1;
                state       <= ACQUIRE;
              end else if (below_range || above_range || no_oscillation) begin
                state <= FAIL;
              end
            end

          ACQUIRE, LOCKED:
            if (restart || (lost || stop_event || timed_out && state == ACQUIRE) && auto_relock) begin
              state        <= SEARCH;
              timer        <= '0;
              loop_closed  <= 1'b0;
              swallow      <= '0;
              search_done  <= 1'b0;
              nsel_applied <= nsel;
            end else if (lost || stop_event || timed_out && state == ACQUIRE) begin
              state <= HOLD;
            end else if (lock_locked) begin
              state <= LOCKED;
            end

          HOLD, FAIL:
            if (restart) begin
              state        <= SEARCH;
              timer        <= '0;
              loop_closed  <= 1'b0;
              swallow      <= '0;
              search_done  <= 1'b0;
              nsel_applied <= nsel;
            end

          default: state <= OFF;
        endcase
      end
    end

  // Preset and PFD enable come from one flop, so they never overlap
  assign preset = !loop_closed;
  assign pfd_en = loop_closed;

  // Open the clock gate once locked and trimmed
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      clk_en <= 1'b0;
    else
      clk_en <= enable_request && (gate_override || state == LOCKED && lock_locked && trim_done && !restart && !stop_event);

  // Status
  assign locked     = state == LOCKED;
  assign state_code = state;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      count <= '0;
    else if (search_count_valid)
      count <= search_count;
    else if (lock_count_valid)
      count <= lock_count;

endmodule
