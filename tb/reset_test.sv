// Reset test of the control logic

`timescale 1ns / 1fs

module reset_test;

  logic        rst_n   = 1'b1;
  logic        ref_clk = 1'b0;
  logic        pre_clk = 1'b0;
  logic        pclk    = 1'b0;
  logic        psel    = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite  = 1'b0;
  logic [7:0]  paddr   = 8'h00;
  logic [31:0] pwdata  = '0;
  logic        duty_hi = 1'b0;
  logic [31:0] prdata;
  logic        pready;
  logic        pslverr;
  logic [3:0]  band;
  logic [1:0]  swallow;
  logic [3:0]  trim;
  logic        enable;
  logic        preset;
  logic        pfd_en;
  logic        det_en;
  logic        det_zero;
  logic        clk_en;

  int unknown = 0;

  okegyratorsynth_ctrl dut (.*);

  // Reference and APB clocks run; pre_clk stays low, as it does while the oscillator is off
  always #2 ref_clk = ~ref_clk;
  always #5 pclk = ~pclk;

  // Count every output bit that is X or Z, with each register address on the bus
  task automatic sample(input string when);
    int found;
    found = 0;
    for (int address = 0; address <= 8'h10; address += 4) begin
      paddr = 8'(address);
      #1;
      for (int i = 0; i < 32; i++)
        if ($isunknown(prdata[i]))
          found++;
    end
    if ($isunknown(pready))   found++;
    if ($isunknown(pslverr))  found++;
    for (int i = 0; i < 4; i++) begin
      if ($isunknown(band[i])) found++;
      if ($isunknown(trim[i])) found++;
    end
    for (int i = 0; i < 2; i++)
      if ($isunknown(swallow[i])) found++;
    if ($isunknown(enable))   found++;
    if ($isunknown(preset))   found++;
    if ($isunknown(pfd_en))   found++;
    if ($isunknown(det_en))   found++;
    if ($isunknown(det_zero)) found++;
    if ($isunknown(clk_en))   found++;
    $display("reset test %s: %0d unknown output bits", when, found);
    unknown += found;
  endtask

  initial begin
    #1;
    rst_n = 1'b0;
    #100;
    sample("in reset");
    rst_n = 1'b1;
    #200;
    sample("after release");
    $display("unknown_outputs %0d", unknown);
    $finish;
  end

endmodule
