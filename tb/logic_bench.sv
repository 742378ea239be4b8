// Logic bench around the block models

`timescale 1ns / 1fs

module logic_bench;

  import model_params::*;

  localparam logic [7:0] CTRL   = 8'h00;
  localparam logic [7:0] STATUS = 8'h04;
  localparam logic [7:0] ERROR  = 8'h08;
  localparam logic [7:0] COUNT  = 8'h0C;
  localparam logic [7:0] SEARCH = 8'h10;

  localparam int LOCK_TIMEOUT = 2;
  localparam int LOST_LOCK    = 3;
  localparam int TRIM_RANGE   = 4;
  localparam int REF_STOPPED  = 6;

  localparam int START_STATE  = 1;
  localparam int SEARCH_STATE = 2;
  localparam int LOCKED_STATE = 4;
  localparam int FAIL_STATE   = 6;

  // Relock limit where no limit of the specification applies: the RTL's wait for preset, the longest search at
  // its settling wait, six windows of 64 cycles, and 2 us for the start, acquisition and lock detection
  real relock_ns;

  // Case settings from plusargs
  string case_name;
  int    nsel;
  int    pclk_divide;
  int    expect_error;
  int    expect_trim;
  int    expect_band;
  real   expect_duty;
  real   ref_ns;
  real   limit_us;
  string write_what;
  string write_during;
  int    stop_before;
  real   stop_ns;
  real   vctrl_start;

  // Clocks and reset
  logic rst_n   = 1'b1;
  logic ref_clk = 1'b0;
  logic pclk    = 1'b0;
  bit   ref_running = 1;
  real  ref_delay   = 0.0;
  int   pclk_edges  = 0;

  // APB
  logic        psel    = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite  = 1'b0;
  logic [7:0]  paddr   = 8'h00;
  logic [31:0] pwdata  = '0;
  logic [31:0] prdata;
  logic        pready;
  logic        pslverr;

  // Analog side
  logic [3:0] band;
  logic [3:0] trim;
  logic [1:0] swallow;
  logic       enable;
  logic       preset;
  logic       pfd_en;
  logic       det_en;
  logic       det_zero;
  logic       clk_en;
  logic       duty_hi;
  logic       vco_out;
  logic       pre_clk;
  logic       fb_clk;
  logic       up;
  logic       dn;
  logic       clk_out;
  real        vctrl;
  real        frequency;
  real        current;
  real        duty;

  // Results
  int      checks   = 0;
  int      failures = 0;
  realtime reset_time;
  realtime lock_time;
  bit      pfd_ever = 0;

  okegyratorsynth_ctrl dut (
    .rst_n    (rst_n),
    .ref_clk  (ref_clk),
    .pre_clk  (pre_clk),
    .pclk     (pclk),
    .psel     (psel),
    .penable  (penable),
    .pwrite   (pwrite),
    .paddr    (paddr),
    .pwdata   (pwdata),
    .prdata   (prdata),
    .pready   (pready),
    .pslverr  (pslverr),
    .duty_hi  (duty_hi),
    .band     (band),
    .swallow  (swallow),
    .trim     (trim),
    .enable   (enable),
    .preset   (preset),
    .pfd_en   (pfd_en),
    .det_en   (det_en),
    .det_zero (det_zero),
    .clk_en   (clk_en)
  );

  vco_model vco (
    .enable    (enable),
    .band      (band),
    .vctrl     (vctrl),
    .out       (vco_out),
    .frequency (frequency)
  );

  divider_model divider (
    .vco     (vco_out),
    .swallow (swallow),
    .pre_clk (pre_clk),
    .fb_clk  (fb_clk)
  );

  pfd_model pfd (
    .ref_in (ref_clk),
    .fb_clk (fb_clk),
    .pfd_en (pfd_en),
    .up     (up),
    .dn     (dn)
  );

  charge_pump_model pump (
    .up      (up),
    .dn      (dn),
    .band    (band),
    .vctrl   (vctrl),
    .current (current)
  );

  loop_filter_model filter (
    .current (current),
    .preset  (preset),
    .sample  (vco_out),
    .vctrl   (vctrl)
  );

  buffer_model buffer (
    .vco      (vco_out),
    .trim     (trim),
    .det_en   (det_en),
    .det_zero (det_zero),
    .duty_hi  (duty_hi),
    .duty     (duty)
  );

  clock_gate_model gate (
    .clk     (vco_out),
    .clk_en  (clk_en),
    .clk_out (clk_out)
  );

  // Reference, with a stop and a phase step for the cases that need them
  initial
    forever begin
      if (!ref_running)
        wait (ref_running);
      ref_clk = 1'b1;
      #(ref_ns / 2);
      ref_clk = 1'b0;
      #(ref_ns / 2 + ref_delay);
      ref_delay = 0.0;
    end

  // APB clock: 100 MHz on its own, or divided from the reference
  initial begin
    if (!$value$plusargs("pclk_divide=%d", pclk_divide))
      pclk_divide = 0;
    if (pclk_divide == 0) begin
      #1.3;
      forever #5 pclk = ~pclk;
    end
  end

  always @(posedge ref_clk)
    if (pclk_divide > 0) begin
      pclk_edges++;
      if (pclk_edges >= pclk_divide / 2) begin
        pclk_edges = 0;
        pclk = ~pclk;
      end
    end

  // Checks
  task automatic check(input string name, input bit ok, input string detail);
    checks++;
    if (ok) begin
      $display("check %s pass %s", name, detail);
    end else begin
      failures++;
      $display("check %s FAIL %s", name, detail);
    end
  endtask

  // PFD held while preset is high, and clock gate closed while the band is searched unless the override opens it
  bit override_late = 0;

  always @(posedge ref_clk)
    override_late <= dut.sequencing.gate_override;

  always @(negedge ref_clk) begin
    if (preset === 1'b1 && pfd_en !== 1'b0)
      check("pfd_en_low_in_preset", 0, $sformatf("at %0.1f ns", $realtime));
    if (clk_en !== 1'b0 && !dut.sequencing.gate_override && !override_late
        && (dut.sequencing.state_code == START_STATE || dut.sequencing.state_code == SEARCH_STATE))
      check("clk_en_low_in_search", 0, $sformatf("at %0.1f ns", $realtime));
    if (clk_en === 1'b1 && !dut.sequencing.gate_override && !override_late
        && !(dut.sequencing.state_code == LOCKED_STATE && dut.sequencing.trim_done === 1'b1))
      check("clk_en_only_locked_and_trimmed", 0, $sformatf("at %0.1f ns, state %0d", $realtime, dut.sequencing.state_code));
    if (pfd_en === 1'b1)
      pfd_ever = 1;
  end

  // Trace for the runner
  always @(dut.sequencing.locked) begin
    $display("trace %0.3f locked %0d", $realtime, dut.sequencing.locked);
    $display("trace %0.3f vctrl %0.4f", $realtime, vctrl);
  end

  always @(clk_en)
    $display("trace %0.3f clk_en %0d", $realtime, clk_en);

  always @(dut.sequencing.state_code)
    $display("trace %0.3f state %0d", $realtime, dut.sequencing.state_code);

  always @(band)
    $display("trace %0.3f band %0d", $realtime, band);

  always @(dut.sequencing.count)
    $display("trace %0.3f count %0d", $realtime, dut.sequencing.count);


  // Search windows: from the band change at the oscillator to the first prescaler edge that a window counts
  localparam int SEARCH_MEASURE = 2;

  realtime band_changed_at = 0;
  realtime gray_edge_at[4096];
  realtime window_opened_at = 0;
  realtime window_opened_before = 0;
  int      windows_opened = 0;
  real     window_open_min_ns = 1e9;
  real     window_offset_max = 0.0;
  int      search_starts = 0;
  int      window_shortest = 0;
  int      window_longest = 0;

  initial
    foreach (gray_edge_at[i])
      gray_edge_at[i] = -1.0;

  always @(band)
    band_changed_at = $realtime;

  // Record the edge that moves the counter's Gray copy to each value: the Gray copy lags the binary count by one edge
  always @(posedge pre_clk)
    gray_edge_at[dut.counter.binary] = $realtime;

  always @(dut.sequencing.search.base) begin : window_open
    int      base;
    int      first;
    realtime changed;
    real     open_ns;
    real     offset;
    #0.01;
    if (dut.sequencing.search.step == SEARCH_MEASURE && rst_n === 1'b1) begin
      base             = dut.sequencing.search.base;
      first            = (base + 1) % 4096;
      changed          = band_changed_at;
      window_opened_before = window_opened_at;
      window_opened_at     = $realtime - 0.01;
      while (gray_edge_at[first] <= gray_edge_at[base])
        @(posedge pre_clk) #0.001;
      open_ns = gray_edge_at[first] - changed;
      windows_opened++;
      // frequency error of the counted band from vctrl's distance to vmid as the window opens
      offset = $abs(lookup(VCO, band, vctrl) / lookup(VCO, band, get("vmid")) - 1.0);
      if (offset > window_offset_max)
        window_offset_max = offset;
      if (open_ns < window_open_min_ns)
        window_open_min_ns = open_ns;
      $display("trace %0.3f window_open %0.3f", $realtime, open_ns);
      $display("trace %0.3f window_vctrl %0.5f", $realtime, vctrl);
    end
  end

  // Length of each counted window, shortest and longest of the present search
  always @(posedge ref_clk) begin
    if (dut.sequencing.search_start) begin
      search_starts++;
      window_shortest = 1 << 30;
      window_longest  = 0;
    end
    if (dut.sequencing.search.count_valid) begin
      int      cycles;
      realtime ended;
      realtime opened;
      // count_valid rose one cycle after the window's last edge, where the next window may have opened
      ended  = $realtime - ref_ns;
      opened = window_opened_at > ended - 0.5 ? window_opened_before : window_opened_at;
      cycles = int'((ended - opened) / ref_ns);
      window_shortest = cycles < window_shortest ? cycles : window_shortest;
      window_longest  = cycles > window_longest ? cycles : window_longest;
    end
  end

  task automatic check_windows();
    int limit_cycles;
    int expected;
    limit_cycles = dut.sequencing.search.WINDOW_OPEN_CYCLES;
    if ($value$plusargs("window_open_cycles=%d", expected))
      check("window_open_parameter", expected == limit_cycles,
            $sformatf("WINDOW_OPEN_CYCLES %0d in the RTL, %0d read from its source", limit_cycles, expected));
    if (windows_opened > 0) begin
      check("window_open", window_open_min_ns >= limit_cycles * ref_ns - 1e-6,
            $sformatf("%0d windows, the earliest opened %0.3f ns after its band change, limit %0d cycles (%0.3f ns)",
                      windows_opened, window_open_min_ns, limit_cycles, limit_cycles * ref_ns));
      check("window_vctrl", window_offset_max <= 1.0 / 1024,
            $sformatf("the counted band at most %0.4f %% off its vmid frequency as a window opened, limit 1/1024", 100 * window_offset_max));
    end
  endtask

  // APB transfers
  task automatic apb_write(input logic [7:0] address, input logic [31:0] data);
    @(posedge pclk);
    psel    <= 1'b1;
    penable <= 1'b0;
    pwrite  <= 1'b1;
    paddr   <= address;
    pwdata  <= data;
    @(posedge pclk);
    penable <= 1'b1;
    @(posedge pclk);
    psel    <= 1'b0;
    penable <= 1'b0;
    pwrite  <= 1'b0;
  endtask

  task automatic apb_read(input logic [7:0] address, output logic [31:0] data, output logic error);
    @(posedge pclk);
    psel    <= 1'b1;
    penable <= 1'b0;
    pwrite  <= 1'b0;
    paddr   <= address;
    @(posedge pclk);
    penable <= 1'b1;
    @(posedge pclk);
    data    = prdata;
    error   = pslverr;
    psel    <= 1'b0;
    penable <= 1'b0;
  endtask

  function automatic logic [31:0] control_word(int divide, bit relock);
    return 32'h8001 | (32'(relock) << 1) | (32'(divide) << 2);
  endfunction

  // Wait for a condition, polled each reference period; returns whether it came in time
  task automatic wait_locked(input real limit_ns, output bit seen);
    realtime stop_at;
    stop_at = $realtime + limit_ns;
    while (!(dut.sequencing.locked === 1'b1) && $realtime < stop_at)
      #(stop_at - $realtime < 4 ? stop_at - $realtime : 4);
    seen = dut.sequencing.locked === 1'b1;
  endtask

  task automatic wait_gate(input logic level, input real limit_ns, output bit seen);
    realtime stop_at;
    stop_at = $realtime + limit_ns;
    while (clk_en !== level && $realtime < stop_at)
      #1;
    seen = clk_en === level;
  endtask

  // Band whose vmid frequency lies nearest the target
  function automatic int nearest_band(real target);
    int best;
    best = 0;
    for (int b = 1; b < 16; b++)
      if ($abs(scaled(b, get("vmid")) - target) < $abs(scaled(best, get("vmid")) - target))
        best = b;
    return best;
  endfunction

  function automatic real scaled(int b, real level);
    return vco.scale * lookup(VCO, b, level);
  endfunction

  // Count clk_out rising edges over a time
  int clk_out_edges = 0;

  always @(posedge clk_out)
    clk_out_edges++;

  task automatic clock_edges(input real span_ns, output int edges);
    edges = clk_out_edges;
    #(span_ns);
    edges = clk_out_edges - edges;
  endtask

  // Everything that must hold in lock with the gate open; clean asks for an empty ERROR register
  task automatic check_running(input string label, input int divide, input real lock_limit_ns, input bit clean);
    logic [31:0] word;
    logic        error;
    int          edges;
    int          expected;
    int          best;
    real         target;
    real         worst_step;
    real         locked_vctrl;
    bit          seen;

    // the limit counts from lock_time, which the caller set before its write
    wait_locked(lock_limit_ns - ($realtime - lock_time), seen);
    check({label, "_lock_time"}, seen,
          $sformatf("locked %0.3f us after the start, limit %0.3f us", ($realtime - lock_time) * 1e-3, lock_limit_ns * 1e-3));
    if (!seen)
      return;
    locked_vctrl = vctrl;

    // Chosen band and its control voltage
    target = (16 + divide) * 1e9 / ref_ns;
    best   = nearest_band(target);
    check({label, "_band"}, $abs(scaled(band, get("vmid")) - target) - $abs(scaled(best, get("vmid")) - target) < 0.008 * target,
          $sformatf("band %0d, nearest %0d", band, best));
    check({label, "_vctrl"}, locked_vctrl >= 0.21 && locked_vctrl <= 0.49,
          $sformatf("vctrl %0.3f V at lock, window 0.21 to 0.49 V", locked_vctrl));
    check({label, "_swallow"}, swallow == divide, $sformatf("swallow %0d", swallow));

    // Gate, trim and output frequency
    wait_gate(1'b1, 1500, seen);
    check({label, "_gate_open"}, seen, $sformatf("clk_en %0d at %0.1f ns", clk_en, $realtime));
    if (!seen)
      return;
    worst_step = 0;
    for (int c = 1; c < 16; c++)
      worst_step = $abs(duty_pct[c] - duty_pct[c - 1]) > worst_step ? $abs(duty_pct[c] - duty_pct[c - 1]) : worst_step;
    check({label, "_duty"}, $abs(duty - 50.0) <= worst_step / 2 + $abs(get("detector_residual_pct")) + 0.01,
          $sformatf("trim %0d, duty %0.2f %%", trim, duty));
    clock_edges(400, edges);
    expected = int'(400.0 * target * 1e-9);
    check({label, "_clk_out"}, edges >= expected - 2 && edges <= expected + 2,
          $sformatf("%0d edges in 400 ns, expected %0d", edges, expected));

    // Registers
    apb_read(STATUS, word, error);
    check({label, "_status"}, word[3:0] == 4'b1111 && word[6:4] == 3'(LOCKED_STATE) && word[11:8] == band && word[15:12] == trim,
          $sformatf("STATUS %08h", word));
    if (clean) begin
      apb_read(ERROR, word, error);
      check({label, "_no_error"}, word == 0, $sformatf("ERROR %08h", word));
    end
    apb_read(COUNT, word, error);
    check({label, "_count"}, word >= 127 && word <= 129, $sformatf("COUNT %0d", word));
  endtask

  // Error bits and first-error code
  task automatic check_errors(input string label, input logic [6:0] bits, input int first);
    logic [31:0] word;
    logic        error;
    apb_read(ERROR, word, error);
    check({label, "_error_bits"}, word[6:0] == bits, $sformatf("ERROR bits %07b, expected %07b", word[6:0], bits));
    check({label, "_first_error"}, word[10:8] == first, $sformatf("first error %0d, expected %0d", word[10:8], first));
  endtask

  task automatic start(input int divide);
    lock_time = $realtime;
    apb_write(CTRL, control_word(divide, 1));
  endtask

  // Cases

  task automatic case_lock();
    start(nsel);
    check_running("lock", nsel, 3000 - (lock_time - reset_time), 1);
    if (expect_band >= 0)
      check("lock_band_exact", band == expect_band, $sformatf("band %0d, expected %0d", band, expect_band));
    check("lock_windows", windows_opened >= 5, $sformatf("%0d search windows", windows_opened));
  endtask

  task automatic case_out_of_range();
    logic [31:0] word;
    logic        error;
    start(nsel);
    #5000;
    check("range_state", dut.sequencing.state_code == FAIL_STATE, $sformatf("state %0d", dut.sequencing.state_code));
    check("range_loop_open", preset === 1'b1 && !pfd_ever && clk_en === 1'b0 && !dut.sequencing.locked,
          $sformatf("preset %0d, pfd_en seen %0d, clk_en %0d", preset, pfd_ever, clk_en));
    check_errors("range", 7'(1 << expect_error), expect_error + 1);
    apb_read(STATUS, word, error);
    check("range_status", word[0] == 1'b0 && word[1] == 1'b0, $sformatf("STATUS %08h", word));
  endtask

  task automatic case_duty_range();
    start(nsel);
    check_running_trim();
  endtask

  task automatic check_running_trim();
    bit seen;
    wait_locked(3000, seen);
    wait_gate(1'b1, 2000, seen);
    check("duty_range_gate_open", seen, "the gate opens with the trim at its end");
    check("duty_range_code", trim == expect_trim, $sformatf("trim %0d, expected %0d", trim, expect_trim));
    if (expect_duty > 0)
      check("duty_range_duty", $abs(duty - expect_duty) <= 0.05, $sformatf("duty %0.2f %%, expected %0.2f %%", duty, expect_duty));
    #100;
    check_errors("duty_range", 7'(1 << TRIM_RANGE), TRIM_RANGE + 1);
  endtask

  task automatic case_ref_stop();
    logic [31:0] word;
    logic        error;
    bit          seen;
    realtime     stopped_at;
    start(nsel);
    check_running("before_stop", nsel, 3000, 1);

    // Stop the reference, and with it a derived pclk
    ref_running = 0;
    stopped_at  = $realtime;
    wait_gate(1'b0, 100, seen);
    check("stop_gate_closed", seen, $sformatf("clk_en low %0.1f ns after the stop", $realtime - stopped_at));
    #400;
    if (pclk_divide == 0) begin
      apb_read(STATUS, word, error);
      check("stop_status", word[0] == 1'b0 && word[3] == 1'b0, $sformatf("STATUS %08h while stopped", word));
      apb_read(ERROR, word, error);
      check("stop_error", word[REF_STOPPED], $sformatf("ERROR %08h while stopped", word));
    end
    check("stop_gate_held", clk_en === 1'b0, "clk_en low through the stop");
    #600;

    // Start it again: the loop searches again and locks
    ref_running = 1;
    lock_time   = $realtime;
    wait_gate(1'b1, relock_ns + 1500, seen);
    check("restart_gate_open", seen, $sformatf("clk_en high %0.3f us after the restart", ($realtime - lock_time) * 1e-3));
    apb_read(ERROR, word, error);
    check("restart_error", word[REF_STOPPED] && word[10:8] == REF_STOPPED + 1, $sformatf("ERROR %08h", word));
  endtask

  task automatic case_lost_lock();
    bit      seen;
    realtime moved_at;
    start(nsel);
    check_running("before_loss", nsel, 3000, 1);

    // Shift the oscillator past its band's reach: lock is lost, the gate closes, and the search runs again
    vco.scale = 1.2;
    moved_at  = $realtime;
    wait_gate(1'b0, 500, seen);
    check("loss_gate_closed", seen, $sformatf("clk_en low %0.1f ns after the shift", $realtime - moved_at));
    #300;
    lock_time = $realtime;
    check_running("relock", nsel, relock_ns, 0);
    check_errors("relock", 7'(1 << LOST_LOCK), LOST_LOCK + 1);
  endtask

  task automatic case_new_divide();
    bit      seen;
    realtime written_at;
    start(nsel);
    check_running("first", nsel, 3000, 1);

    // Write N = 19: the gate closes and the search runs again
    written_at = $realtime;
    lock_time  = $realtime;
    apb_write(CTRL, control_word(3, 1));
    wait_gate(1'b0, 100, seen);
    check("new_n_gate_closed", seen, $sformatf("clk_en low %0.1f ns after the write", $realtime - written_at));
    check_running("second", 3, relock_ns, 1);
  endtask

  task automatic case_two_errors();
    logic [31:0] word;
    logic        error;
    bit          seen;
    start(nsel);
    check_running("before_errors", nsel, 3000, 1);

    // Open the loop and move the oscillator: lock is lost, and then the relock times out
    pump.scale = 0.0;
    vco.scale  = 1.01;
    #6000;
    apb_write(CTRL, 32'h8000);
    #200;
    check_errors("two_errors", 7'((1 << LOST_LOCK) | (1 << LOCK_TIMEOUT)), LOST_LOCK + 1);

    // Clear them one at a time
    apb_write(ERROR, 32'(1 << LOST_LOCK));
    check_errors("one_cleared", 7'(1 << LOCK_TIMEOUT), LOST_LOCK + 1);
    apb_write(ERROR, 32'(1 << LOCK_TIMEOUT));
    check_errors("both_cleared", 7'b0, 0);
  endtask

  task automatic case_slow_drift();
    bit      seen;
    realtime moved_at;
    start(nsel);
    check_running("before_drift", nsel, 3000, 1);

    // Open the loop with the oscillator 0.2 % fast: the running sum must find it
    pump.scale = 0.0;
    vco.scale  = 1.002;
    moved_at   = $realtime;
    while (dut.sequencing.lock.locked === 1'b1 && $realtime <= moved_at + 6000)
      #1;
    check("drift_lost", $realtime <= moved_at + 6000,
          $sformatf("lock lost %0.3f us after a 0.2 %% error", ($realtime - moved_at) * 1e-3));
    wait_gate(1'b0, 100, seen);
    check("drift_gate_closed", seen, "clk_en low after the loss");
    #100;
    check_errors("drift", 7'(1 << LOST_LOCK), LOST_LOCK + 1);
  endtask

  task automatic case_registers();
    logic [31:0] word;
    logic        error;

    // Reset values
    apb_read(CTRL, word, error);
    check("reset_ctrl", word == 32'h8002 && !error, $sformatf("CTRL %08h", word));
    apb_read(SEARCH, word, error);
    check("reset_search", word == 32'h1F40 && !error, $sformatf("SEARCH %08h", word));
    apb_read(STATUS, word, error);
    check("reset_status", word == 32'h0000_0000 || word == 32'h0000_8000, $sformatf("STATUS %08h", word));
    apb_read(ERROR, word, error);
    check("reset_error", word == 0, $sformatf("ERROR %08h", word));

    // Write and read back with enable low, and an address that is not there
    apb_write(CTRL, 32'h5A5A_A3F2);
    apb_read(CTRL, word, error);
    check("ctrl_readback", word == 32'h0000_A3F2, $sformatf("CTRL %08h", word));
    apb_read(8'h14, word, error);
    check("unmapped_error", error === 1'b1 && word == 0, $sformatf("pslverr %0d, data %08h", error, word));

    // A shorter search window still locks
    apb_write(SEARCH, 32'h1F20);
    #200;
    check("no_start_while_disabled", enable === 1'b0, $sformatf("enable %0d", enable));
    start(nsel);
    check_running("short_window", nsel, 3000, 1);
  endtask

  task automatic case_step();
    bit  seen;
    real small_ps;
    int  small_cycles;
    if (!$value$plusargs("small_step_ps=%f", small_ps))
      small_ps = 0.0;
    if (!$value$plusargs("small_cycles=%d", small_cycles))
      small_cycles = 0;
    start(nsel);
    wait_locked(6000, seen);
    wait_gate(1'b1, 3000, seen);
    #1000;

    // Delay the reference by the small step, then by 200 ps, and record the edges from four cycles ahead
    fork
      repeat (small_cycles + 44) begin
        @(posedge ref_clk);
        $display("edge ref %0.6f", $realtime);
      end
      repeat (small_cycles + 44) begin
        @(posedge fb_clk);
        $display("edge fb %0.6f", $realtime);
      end
      begin
        repeat (4) @(posedge ref_clk);
        if (small_cycles > 0) begin
          ref_delay = small_ps * 1e-3;
          $display("trace %0.3f step small", $realtime);
          repeat (small_cycles) @(posedge ref_clk);
        end
        ref_delay = 0.2;
        $display("trace %0.3f step 200", $realtime);
      end
    join
  endtask


  task automatic case_override_stop();
    logic [31:0] word;
    logic        error;
    bit          seen;
    realtime     restarted_at;
    start(nsel);
    check_running("before_override", nsel, 3000 - (lock_time - reset_time), 1);

    // Force the gate open, then stop the reference for 1 us
    apb_write(CTRL, control_word(nsel, 1) | 32'h40);
    #200;
    ref_running = 0;
    wait_gate(1'b0, 100, seen);
    check("override_stop_gate_closed", seen, $sformatf("clk_en %0d 100 ns after the stop", clk_en));
    #1000;
    ref_running  = 1;
    restarted_at = $realtime;
    lock_time    = $realtime;

    // The loop searches again and locks, and the gate opens again
    wait (dut.sequencing.locked !== 1'b1 || $realtime > restarted_at + 200);
    check("override_search_again", dut.sequencing.locked !== 1'b1, "lock cleared after the restart");
    wait_locked(relock_ns, seen);
    check("override_relock", seen, $sformatf("locked %0.3f us after the restart", ($realtime - restarted_at) * 1e-3));
    wait_gate(1'b1, 1000, seen);
    check("override_gate_reopened", seen, $sformatf("clk_en high %0.3f us after the restart", ($realtime - restarted_at) * 1e-3));
    #(restarted_at + 5000 - $realtime);
    check("override_gate_open_5us", clk_en === 1'b1, $sformatf("clk_en %0d 5 us after the restart", clk_en));
    apb_read(STATUS, word, error);
    check("override_status_clk_en", word[3] === clk_en, $sformatf("STATUS %08h, clk_en %0d at the pin", word, clk_en));

    // Clear the override: the gate stays as the sequencer wants it, open in lock
    apb_write(CTRL, control_word(nsel, 1));
    #200;
    check("override_cleared_gate", clk_en === 1'b1 && dut.sequencing.clk_en === 1'b1,
          $sformatf("clk_en %0d at the pin, %0d from the sequencer, state %0d", clk_en, dut.sequencing.clk_en, dut.sequencing.state_code));
    apb_read(STATUS, word, error);
    check("override_cleared_status", word[3:0] == 4'b1111, $sformatf("STATUS %08h", word));
    check_errors("override_stop", 7'(1 << REF_STOPPED), REF_STOPPED + 1);

    // Set it again with N = 19, and clear it during the search: the gate closes until lock
    apb_write(CTRL, control_word(3, 1) | 32'h40);
    wait (dut.sequencing.state_code == SEARCH_STATE);
    #200;
    check("override_open_in_search", clk_en === 1'b1, $sformatf("clk_en %0d in the search with the override", clk_en));
    apb_write(CTRL, control_word(3, 1));
    wait_gate(1'b0, 100, seen);
    check("override_cleared_in_search", seen && dut.sequencing.state_code == SEARCH_STATE,
          $sformatf("clk_en %0d, state %0d", clk_en, dut.sequencing.state_code));
    apb_read(STATUS, word, error);
    check("override_cleared_search_status", word[3] === 1'b0, $sformatf("STATUS %08h", word));
    lock_time = $realtime;
    check_running("override_cleared_relock", 3, relock_ns, 0);
  endtask

  // Wait until the search counts the given trial band, or the verify count is a quarter done
  task automatic wait_search_count(input string during);
    forever begin
      @(posedge ref_clk);
      #0.1;
      if (dut.sequencing.search.step == SEARCH_MEASURE && dut.sequencing.search.timer >= 16
          && (during == "trial" ? dut.sequencing.search.phase == 0 && dut.sequencing.search.band == 6
                                : dut.sequencing.search.phase == 2))
        break;
    end
  endtask

  task automatic case_write_in_search();
    logic [31:0] control;
    logic [31:0] word;
    logic        error;
    logic [31:0] arrived;
    int          phase_written;
    bit          seen;
    string       label;
    label   = {"write_", write_what, "_", write_during};
    control = control_word(0, 1);
    start(0);

    // Write during a trial count (band 6) or the verify count
    wait_search_count(write_during);
    phase_written = dut.sequencing.search.phase;
    arrived       = dut.settings;
    if (write_what == "search")
      apb_write(SEARCH, 32'h1F20);
    else if (write_what == "band")
      control = control | 32'h10 | (32'd10 << 8);
    else
      control = (control & ~32'hF000) | 32'h20 | (32'd3 << 12);
    if (write_what != "search")
      apb_write(CTRL, control);
    wait (dut.settings != arrived);
    check({label, "_landed"}, dut.sequencing.search.step == SEARCH_MEASURE && dut.sequencing.search.phase == phase_written,
          $sformatf("settings arrived in step %0d phase %0d", dut.sequencing.search.step, dut.sequencing.search.phase));

    // The search goes on with what it read at its start
    check_running(label, 0, 3000 - (lock_time - reset_time), 1);
    check({label, "_nearest"}, band == nearest_band(16e9 / ref_ns), $sformatf("band %0d, nearest %0d", band, nearest_band(16e9 / ref_ns)));
    check({label, "_one_search"}, search_starts == 1, $sformatf("%0d searches", search_starts));
    check({label, "_windows"}, window_shortest == 64 && window_longest == 64,
          $sformatf("windows of %0d to %0d cycles", window_shortest, window_longest));

    // The next search, for N = 17, takes the new setting
    lock_time = $realtime;
    apb_write(CTRL, (control & ~32'hC) | 32'h4);
    wait (dut.sequencing.search_done !== 1'b1 || $realtime > lock_time + 200);
    check({label, "_next_search"}, dut.sequencing.search_done !== 1'b1, "a new search after the write of N");
    if (write_what == "search") begin
      check_running({label, "_next"}, 1, relock_ns, 1);
      check({label, "_next_windows"}, window_shortest == 32 && window_longest == 32,
            $sformatf("windows of %0d to %0d cycles", window_shortest, window_longest));
    end else begin
      wait_locked(relock_ns, seen);
      check({label, "_next_lock"}, seen, $sformatf("locked %0.3f us after the write", ($realtime - lock_time) * 1e-3));
      wait_gate(1'b1, 1500, seen);
      check({label, "_next_gate_open"}, seen, $sformatf("clk_en %0d", clk_en));
      if (write_what == "band")
        check({label, "_next_band"}, band == 10, $sformatf("band %0d, override 10", band));
      else
        check({label, "_next_trim"}, trim == 3, $sformatf("trim %0d, override 3", trim));
      apb_read(ERROR, word, error);
      check({label, "_next_no_error"}, word == 0, $sformatf("ERROR %08h", word));
    end
  endtask

  task automatic case_stop_in_verify();
    logic [31:0] word;
    logic        error;
    realtime     restarted_at;
    start(nsel);

    // Stop the reference with a few edges of the verify count left
    forever begin
      @(posedge ref_clk);
      #0.1;
      if (dut.sequencing.search.phase == 2 && dut.sequencing.search.step == SEARCH_MEASURE
          && dut.sequencing.search.timer == dut.sequencing.window_cycles - stop_before)
        break;
    end
    ref_running = 0;
    $display("trace %0.3f stop %0d", $realtime, band);
    #(stop_ns);
    ref_running  = 1;
    restarted_at = $realtime;
    lock_time    = $realtime;

    // The count is thrown away: lock on the nearest band, with no range error
    check_running("after_stop", nsel, relock_ns, 0);
    check("after_stop_nearest", band == nearest_band((16 + nsel) * 1e9 / ref_ns),
          $sformatf("band %0d, nearest %0d", band, nearest_band((16 + nsel) * 1e9 / ref_ns)));
    if (stop_ns > 200)
      check_errors("after_stop", 7'(1 << REF_STOPPED), REF_STOPPED + 1);
    else
      check_errors("after_stop", 7'b0, 0);
  endtask

  task automatic case_stop_anywhere();
    logic [31:0] word;
    logic        error;
    real         stop_at;
    int          stop_state;
    if (!$value$plusargs("stop_at=%f", stop_at))
      stop_at = 1000.0;
    if (!$value$plusargs("stop_state=%d", stop_state))
      stop_state = -1;
    start(nsel);

    // Stop the reference at any moment of the start-up or in lock, counted from the start or from entering a state
    if (stop_state >= 0)
      wait (dut.sequencing.state_code == stop_state);
    #(stop_at);
    ref_running = 0;
    $display("trace %0.3f stop %0d", $realtime, dut.sequencing.state_code);
    #(stop_ns);
    ref_running = 1;
    lock_time   = $realtime;
    #200;

    // The start-up runs to lock and an open gate, with no error but the stop and the loss of lock it may cause
    check_running("after_stop", nsel, relock_ns, 0);
    apb_read(ERROR, word, error);
    check("after_stop_errors", (word[6:0] & ~7'b1001000) == 0, $sformatf("ERROR %08h", word));
  endtask

  task automatic case_write_anywhere();
    logic [31:0] word;
    logic        error;
    real         write_at;
    real         restore_after;
    int          address;
    int          data;
    int          divide;
    int          write_state;
    if (!$value$plusargs("write_at=%f", write_at))
      write_at = 1000.0;
    if (!$value$plusargs("write_state=%d", write_state))
      write_state = -1;
    if (!$value$plusargs("restore_after=%f", restore_after))
      restore_after = -1.0;
    if (!$value$plusargs("address=%d", address))
      address = CTRL;
    if (!$value$plusargs("data=%h", data))
      data = control_word(nsel, 1);
    start(nsel);

    // Write at any moment, counted from the start or from entering a state, and put CTRL back after a while if asked
    if (write_state >= 0)
      wait (dut.sequencing.state_code == write_state);
    #(write_at);
    apb_write(8'(address), 32'(data));
    $display("trace %0.3f written %0d", $realtime, dut.sequencing.state_code);
    if (restore_after >= 0) begin
      #(restore_after);
      apb_write(CTRL, control_word(nsel, 1));
    end
    lock_time = $realtime;
    #300;

    // Lock at the divide ratio in CTRL, with an empty ERROR register
    apb_read(CTRL, word, error);
    divide = word[3:2];
    check_running("after_write", divide, relock_ns, 1);
  endtask

  task automatic case_reset_in_lock();
    logic [31:0] word;
    logic        error;
    bit          seen;
    start(nsel);
    check_running("before_reset", nsel, 3000 - (lock_time - reset_time), 1);

    // Pull rst_n low between reference edges: the gate closes at once and every register returns to reset
    #1.7;
    rst_n = 1'b0;
    #1;
    check("reset_gate_closed", clk_en === 1'b0 && enable === 1'b0 && preset === 1'b1,
          $sformatf("clk_en %0d, enable %0d, preset %0d in reset", clk_en, enable, preset));
    #20;
    rst_n      = 1'b1;
    reset_time = $realtime;
    #200;
    apb_read(CTRL, word, error);
    check("reset_ctrl_again", word == 32'h8002, $sformatf("CTRL %08h", word));
    apb_read(STATUS, word, error);
    check("reset_status_again", word[6:0] == 0, $sformatf("STATUS %08h", word));
    apb_read(ERROR, word, error);
    check("reset_error_again", word == 0, $sformatf("ERROR %08h", word));
    check("reset_stays_off", enable === 1'b0 && clk_en === 1'b0, $sformatf("enable %0d, clk_en %0d", enable, clk_en));
    start(nsel);
    check_running("after_reset", nsel, 3000, 1);
  endtask

  task automatic case_reset_while_stopped();
    logic [31:0] word;
    logic        error;
    start(nsel);
    check_running("before_stop", nsel, 3000 - (lock_time - reset_time), 1);

    // Stop the reference, reset everything during the stop, and start the reference again
    ref_running = 0;
    #300;
    rst_n = 1'b0;
    #1;
    check("stopped_reset_gate_closed", clk_en === 1'b0 && enable === 1'b0, $sformatf("clk_en %0d, enable %0d", clk_en, enable));
    #20;
    rst_n = 1'b1;
    #700;
    ref_running = 1;
    reset_time  = $realtime;
    #200;
    apb_read(CTRL, word, error);
    check("stopped_reset_ctrl", word == 32'h8002, $sformatf("CTRL %08h", word));
    apb_read(STATUS, word, error);
    check("stopped_reset_status", word[6:0] == 0 && !$isunknown(word), $sformatf("STATUS %08h", word));
    check("stopped_reset_outputs", !$isunknown(band) && !$isunknown(trim) && !$isunknown(swallow) && clk_en === 1'b0 && enable === 1'b0,
          $sformatf("band %0h, trim %0h, swallow %0h, clk_en %0d, enable %0d", band, trim, swallow, clk_en, enable));
    apb_write(ERROR, 32'h7F);
    start(nsel);
    check_running("after_stopped_reset", nsel, 3000, 1);
  endtask

  // Samples of the loop, every 32 reference cycles
  initial
    forever begin
      repeat (32) @(posedge ref_clk);
      $display("sample %0.3f %0.5f %0.6e", $realtime, vctrl, frequency);
    end

  initial begin
    if (!$value$plusargs("case=%s", case_name))
      $fatal(1, "logic_bench: no +case= given");
    if (!$value$plusargs("nsel=%d", nsel))
      nsel = 0;
    if (!$value$plusargs("ref_ns=%f", ref_ns))
      ref_ns = 4.0;
    if (!$value$plusargs("expect_error=%d", expect_error))
      expect_error = -1;
    if (!$value$plusargs("expect_trim=%d", expect_trim))
      expect_trim = -1;
    if (!$value$plusargs("limit_us=%f", limit_us))
      limit_us = 20.0;
    if (!$value$plusargs("expect_band=%d", expect_band))
      expect_band = -1;
    if (!$value$plusargs("expect_duty=%f", expect_duty))
      expect_duty = -1.0;
    if (!$value$plusargs("write=%s", write_what))
      write_what = "search";
    if (!$value$plusargs("during=%s", write_during))
      write_during = "trial";
    if (!$value$plusargs("stop_before=%d", stop_before))
      stop_before = 3;
    if (!$value$plusargs("stop_ns=%f", stop_ns))
      stop_ns = 1000.0;
    load();

    // A supply that has just come up leaves the filter at ground
    if ($value$plusargs("vctrl_start=%f", vctrl_start)) begin
      #0.001;
      filter.v1    = vctrl_start;
      filter.vctrl = vctrl_start;
    end
    relock_ns = (dut.sequencing.PRESET_CYCLES + 6.0 * (dut.sequencing.search.WINDOW_OPEN_CYCLES + 3 + 64)) * ref_ns + 2000.0;
    $display("case %s nsel %0d reference %0.3f ns pclk divide %0d", case_name, nsel, ref_ns, pclk_divide);

    // Reset: a falling edge, so that domains without a running clock reset too
    #1;
    rst_n = 1'b0;
    #20;
    @(negedge ref_clk);
    rst_n      = 1'b1;
    reset_time = $realtime;
    lock_time  = $realtime;
    $display("trace %0.3f reset 1", $realtime);

    if (case_name == "lock")
      case_lock();
    else if (case_name == "out_of_range")
      case_out_of_range();
    else if (case_name == "duty_range")
      case_duty_range();
    else if (case_name == "ref_stop")
      case_ref_stop();
    else if (case_name == "lost_lock")
      case_lost_lock();
    else if (case_name == "new_divide")
      case_new_divide();
    else if (case_name == "two_errors")
      case_two_errors();
    else if (case_name == "slow_drift")
      case_slow_drift();
    else if (case_name == "registers")
      case_registers();
    else if (case_name == "step")
      case_step();
    else if (case_name == "override_stop")
      case_override_stop();
    else if (case_name == "write_in_search")
      case_write_in_search();
    else if (case_name == "stop_in_verify")
      case_stop_in_verify();
    else if (case_name == "stop_anywhere")
      case_stop_anywhere();
    else if (case_name == "write_anywhere")
      case_write_anywhere();
    else if (case_name == "reset_while_stopped")
      case_reset_while_stopped();
    else if (case_name == "reset_in_lock")
      case_reset_in_lock();
    else
      $fatal(1, "logic_bench: no case %s", case_name);

    check_windows();
    $display("runner checks %0d failures %0d gate_runts %0d", checks, failures, gate.runts);
    $display("bench done");
    $finish;
  end

  // Watchdog
  initial begin
    #1;
    #(limit_us * 1000.0);
    $display("check watchdog FAIL case %s still running after %0.1f us", case_name, limit_us);
    $finish;
  end

endmodule
