// Lock detector
//
// While enabled it cuts the divider edge count into back-to-back windows of 16 reference cycles
// and reads the synchronised lock sampler every cycle. Lock rises once 4 windows in a row have
// counted exactly 16 and 64 cycles in a row have had early and late both low. A window that is
// not exactly 16, or two cycles in a row with early or late high, drops it.
module tisane_lock_detector #(
  parameter int COUNT_WIDTH = 10
) (
  input  logic                   ref_clk,
  input  logic                   rst_n,
  input  logic                   enable,
  input  logic [COUNT_WIDTH-1:0] edge_count,
  input  logic                   early,
  input  logic                   late,
  output logic                   lock
);

  localparam logic [3:0] WINDOW_LAST = 4'd15;
  localparam logic [COUNT_WIDTH-1:0] WINDOW_EDGES = COUNT_WIDTH'(16);
  localparam logic [2:0] EXACT_WINDOWS = 3'd4;
  localparam logic [6:0] QUIET_CYCLES = 7'd64;

  // crossing: lock sampler to ref_clk
  logic early_sync;
  logic late_sync;

  tisane_sync2 #(.WIDTH(2)) sampler_synchroniser (
    .clk     (ref_clk),
    .rst_n   (rst_n),
    .async_in({early, late}),
    .sync_out({early_sync, late_sync})
  );

  // window and phase checks
  logic [3:0] cycle_q;
  logic [COUNT_WIDTH-1:0] start_q;
  logic [2:0] exact_q;
  logic [6:0] quiet_q;
  logic outside_q;

  logic [COUNT_WIDTH-1:0] window_count;
  logic window_end;
  logic window_exact;
  logic outside;
  logic ready;
  logic drop;

  assign window_count = edge_count - start_q;
  assign window_end   = (cycle_q == WINDOW_LAST);
  assign window_exact = (window_count == WINDOW_EDGES);
  assign outside      = early_sync || late_sync;
  assign ready        = (exact_q == EXACT_WINDOWS) && (quiet_q == QUIET_CYCLES);
  assign drop         = (window_end && !window_exact) || (outside && outside_q);

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      cycle_q   <= '0;
      start_q   <= '0;
      exact_q   <= '0;
      quiet_q   <= '0;
      outside_q <= 1'b0;
      lock      <= 1'b0;
    end else if (!enable) begin
      cycle_q   <= '0;
      start_q   <= edge_count;
      exact_q   <= '0;
      quiet_q   <= '0;
      outside_q <= 1'b0;
      lock      <= 1'b0;
    end else begin
      cycle_q <= cycle_q + 4'd1;
      if (window_end) begin
        start_q <= edge_count;
        if (!window_exact) exact_q <= '0;
        else if (exact_q != EXACT_WINDOWS) exact_q <= exact_q + 3'd1;
      end
      if (outside) quiet_q <= '0;
      else if (quiet_q != QUIET_CYCLES) quiet_q <= quiet_q + 7'd1;
      outside_q <= outside;
      lock      <= !drop && (lock || ready);
    end
  end

endmodule
