// APB register block

module apb_regs (
  input  logic        pclk,
  input  logic        rst_n,

  // APB
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,

  // Settings
  output logic [15:0] control,
  output logic [15:0] search,

  // Status from the reference domain and the gate enable at the pin, already synchronised
  input  logic [25:0] status,
  input  logic        gate_open,
  input  logic [6:0]  error_toggle,
  input  logic        reference_stopped
);

  localparam logic [7:0] CTRL   = 8'h00;
  localparam logic [7:0] STATUS = 8'h04;
  localparam logic [7:0] ERROR  = 8'h08;
  localparam logic [7:0] COUNT  = 8'h0C;
  localparam logic [7:0] SEARCH = 8'h10;

  // auto_relock set, N = 16, trim value 8, window 64, tolerance 31/1024
  localparam logic [15:0] CONTROL_RESET = 16'h8002;
  localparam logic [15:0] SEARCH_RESET  = 16'h1F40;

  logic        write;
  logic        known;
  logic [6:0]  toggle_seen;
  logic        stopped_seen;
  logic [6:0]  events;
  logic [6:0]  errors;
  logic [6:0]  errors_kept;
  logic [2:0]  first_error;
  logic [2:0]  first_event;
  logic        locked;
  logic [31:0] status_word;
  logic [31:0] error_word;
  logic [31:0] count_word;

  assign write   = psel && penable && pwrite;
  assign known   = paddr == CTRL || paddr == STATUS || paddr == ERROR || paddr == COUNT || paddr == SEARCH;
  assign pready  = 1'b1;
  assign pslverr = psel && penable && !known;

  // Settings registers
  always_ff @(posedge pclk or negedge rst_n)
    if (!rst_n) begin
      control <= CONTROL_RESET;
      search  <= SEARCH_RESET;
    end else if (write && paddr == CTRL) begin
      control <= pwdata[15:0];
    end else if (write && paddr == SEARCH) begin
      search <= pwdata[15:0];
    end

  // Error events: toggles from the reference domain, and the watch of this domain
  assign events = (error_toggle ^ toggle_seen) | {reference_stopped && !stopped_seen, 6'b0};

  assign errors_kept = errors & ~((write && paddr == ERROR) ? pwdata[6:0] : 7'b0);

  always_comb begin
    first_event = 3'd0;
    for (int i = 6; i >= 0; i--)
      if (events[i])
        first_event = 3'(i + 1);
  end

  // Sticky bits, write 1 to clear, and the code of the first error since all were clear
  always_ff @(posedge pclk or negedge rst_n)
    if (!rst_n) begin
      toggle_seen  <= '0;
      stopped_seen <= 1'b0;
      errors       <= '0;
      first_error  <= '0;
    end else begin
      toggle_seen  <= error_toggle;
      stopped_seen <= reference_stopped;
      errors       <= errors_kept | events;
      if (errors_kept == '0)
        first_error <= first_event;
    end

  // A stopped reference clears locked in the status at once
  assign locked = status[0] && !reference_stopped;

  assign status_word = {16'b0, status[13:10], status[9:6], 1'b0, status[5:3], gate_open, status[2:1], locked};
  assign error_word  = {21'b0, first_error, 1'b0, errors};
  assign count_word  = {20'b0, status[25:14]};

  // Read data
  always_comb
    case (paddr)
      CTRL:    prdata = {16'b0, control};
      STATUS:  prdata = status_word;
      ERROR:   prdata = error_word;
      COUNT:   prdata = count_word;
      SEARCH:  prdata = {16'b0, search};
      default: prdata = '0;
    endcase

endmodule
