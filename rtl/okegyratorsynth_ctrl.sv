// Synthesizer control logic

module okegyratorsynth_ctrl (
  input  logic        rst_n,
  input  logic        ref_clk,
  input  logic        pre_clk,
  input  logic        pclk,

  // APB
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,

  // Analog side
  input  logic        duty_hi,
  output logic [3:0]  band,
  output logic [1:0]  swallow,
  output logic [3:0]  trim,
  output logic        enable,
  output logic        preset,
  output logic        pfd_en,
  output logic        det_en,
  output logic        det_zero,
  output logic        clk_en
);

  logic        ref_rst_n;
  logic        pre_rst_n;
  logic        pclk_rst_n;

  logic [15:0] control_pclk;
  logic [15:0] search_pclk;
  logic [31:0] settings;
  logic [25:0] status_ref;
  logic [25:0] status_pclk;

  logic [11:0] gray_pre;
  logic [11:0] gray_ref;
  logic [11:0] total;
  logic        duty_hi_ref;

  logic        pre_request;
  logic        pre_reply;
  logic        pre_stopped;
  logic        pre_stopped_ref;
  logic        pclk_request;
  logic        pclk_reply;
  logic        pclk_stopped;
  logic        clk_en_pclk;

  logic [6:0]  error_toggle_ref;
  logic [6:0]  error_toggle_pclk;

  logic        ref_clk_en;
  logic        locked;
  logic        search_done;
  logic        trim_done;
  logic [2:0]  state_code;
  logic [11:0] count;

  // Resets: asserted at once, released on each domain's own clock
  reset_sync ref_reset  (.clk(ref_clk), .rst_n(rst_n), .rst_n_sync(ref_rst_n));
  reset_sync pre_reset  (.clk(pre_clk), .rst_n(rst_n), .rst_n_sync(pre_rst_n));
  reset_sync pclk_reset (.clk(pclk),    .rst_n(rst_n), .rst_n_sync(pclk_rst_n));

  // Prescaler domain: the edge counter and the reference watch, nothing more
  pre_count counter (
    .pre_clk (pre_clk),
    .rst_n   (pre_rst_n),
    .gray    (gray_pre)
  );

  reference_watch #(.TIMEOUT(32)) pre_watch (
    .clk     (pre_clk),
    .rst_n   (pre_rst_n),
    .reply   (pre_reply),
    .request (pre_request),
    .stopped (pre_stopped)
  );

  // Edge count into the reference domain: Gray code through two flops, so that a sample
  // taken during an increment is off by one count at most. The bits need a skew bound of one pre_clk period.
  bit_sync #(.WIDTH(12)) count_to_ref (
    .clk   (ref_clk),
    .rst_n (ref_rst_n),
    .d     (gray_pre),
    .q     (gray_ref)
  );

  // Gray to binary
  for (genvar i = 0; i < 12; i++) begin : decode
    assign total[i] = ^(gray_ref >> i);
  end

  // Watch replies: the reference domain returns each watcher's toggle through two flops,
  // a handshake rather than a sampled heartbeat, which a pclk derived from the reference would alias
  bit_sync pre_reply_sync (
    .clk   (ref_clk),
    .rst_n (ref_rst_n),
    .d     (pre_request),
    .q     (pre_reply)
  );

  bit_sync pclk_reply_sync (
    .clk   (ref_clk),
    .rst_n (ref_rst_n),
    .d     (pclk_request),
    .q     (pclk_reply)
  );

  reference_watch #(.TIMEOUT(16)) pclk_watch (
    .clk     (pclk),
    .rst_n   (pclk_rst_n),
    .reply   (pclk_reply),
    .request (pclk_request),
    .stopped (pclk_stopped)
  );

  // Stopped flag of the prescaler-domain watch: a level, two flops
  bit_sync pre_stopped_to_ref (
    .clk   (ref_clk),
    .rst_n (ref_rst_n),
    .d     (pre_stopped),
    .q     (pre_stopped_ref)
  );

  // Detector decision: a level from the analog side, two flops
  bit_sync duty_to_ref (
    .clk   (ref_clk),
    .rst_n (ref_rst_n),
    .d     (duty_hi),
    .q     (duty_hi_ref)
  );

  // Settings into the reference domain: request and acknowledge handshake, since the
  // fields must arrive together and pclk may run slower or faster than the reference
  bundle_sync #(.WIDTH(32), .RESET({16'h1F40, 16'h8002})) settings_to_ref (
    .src_clk   (pclk),
    .src_rst_n (pclk_rst_n),
    .src_data  ({search_pclk, control_pclk}),
    .dst_clk   (ref_clk),
    .dst_rst_n (ref_rst_n),
    .dst_data  (settings)
  );

  sequencer sequencing (
    .clk               (ref_clk),
    .rst_n             (ref_rst_n),
    .enable_request    (settings[0]),
    .auto_relock       (settings[1]),
    .nsel              (settings[3:2]),
    .band_override     (settings[4]),
    .trim_override     (settings[5]),
    .gate_override     (settings[6]),
    .band_value        (settings[11:8]),
    .trim_value        (settings[15:12]),
    .window            (settings[23:16]),
    .tolerance         (settings[31:24]),
    .total             (total),
    .duty_hi           (duty_hi_ref),
    .reference_stopped (pre_stopped_ref),
    .enable            (enable),
    .preset            (preset),
    .pfd_en            (pfd_en),
    .band              (band),
    .swallow           (swallow),
    .trim              (trim),
    .det_en            (det_en),
    .det_zero          (det_zero),
    .clk_en            (ref_clk_en),
    .locked            (locked),
    .search_done       (search_done),
    .trim_done         (trim_done),
    .state_code        (state_code),
    .count             (count),
    .error_toggle      (error_toggle_ref)
  );

  // Status back to pclk: the same handshake
  assign status_ref = {count, trim, band, state_code, trim_done, search_done, locked};

  bundle_sync #(.WIDTH(26)) status_to_pclk (
    .src_clk   (ref_clk),
    .src_rst_n (ref_rst_n),
    .src_data  (status_ref),
    .dst_clk   (pclk),
    .dst_rst_n (pclk_rst_n),
    .dst_data  (status_pclk)
  );

  // Error events: one toggle each, two flops each, as the events are independent
  bit_sync #(.WIDTH(7)) errors_to_pclk (
    .clk   (pclk),
    .rst_n (pclk_rst_n),
    .d     (error_toggle_ref),
    .q     (error_toggle_pclk)
  );

  apb_regs registers (
    .pclk              (pclk),
    .rst_n             (pclk_rst_n),
    .psel              (psel),
    .penable           (penable),
    .pwrite            (pwrite),
    .paddr             (paddr),
    .pwdata            (pwdata),
    .prdata            (prdata),
    .pready            (pready),
    .pslverr           (pslverr),
    .control           (control_pclk),
    .search            (search_pclk),
    .status            (status_pclk),
    .gate_open         (clk_en_pclk),
    .error_toggle      (error_toggle_pclk),
    .reference_stopped (pclk_stopped)
  );

  // Either watch closes the gate without waiting for the reference domain, which may have stopped.
  // clk_en is asynchronous at the gate, which synchronises it to the oscillator.
  assign clk_en = ref_clk_en && !pre_stopped && !pclk_stopped;

  // Gate enable at the pin for STATUS: a level, two flops
  bit_sync clk_en_to_pclk (
    .clk   (pclk),
    .rst_n (pclk_rst_n),
    .d     (clk_en),
    .q     (clk_en_pclk)
  );

endmodule
