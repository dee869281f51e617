// Reference watchdog in the div_clk domain
//
// Two counters run on div_clk, one held clear while ref_clk is high and one while it is low, so a
// healthy reference clears each of them every half period whatever its phase to div_clk. When
// either counts 4 divider edges the sticky flag sets; it gates lock and pump_en at the top with
// no reference edge needed. The flag crosses to the reference domain through two flops, and the
// reference domain's acknowledge crosses back through two more and clears it.
module tisane_watchdog (
  input  logic div_clk,
  input  logic ref_clk,
  input  logic rst_n,
  output logic lost_flag,
  output logic lost_seen
);

  localparam logic [2:0] LOST_EDGES = 3'd4;

  // level counters
  // The clears are released asynchronously to div_clk. A recovery violation costs at most one
  // count, and a healthy reference gives at most 2 divider edges per half period.
  logic low_clear_n;
  logic high_clear_n;
  logic [2:0] low_count_q;
  logic [2:0] high_count_q;
  logic [2:0] low_count_next;
  logic [2:0] high_count_next;

  assign low_clear_n  = rst_n & ~ref_clk;
  assign high_clear_n = rst_n & ref_clk;

  assign low_count_next  = (low_count_q == LOST_EDGES) ? low_count_q : low_count_q + 3'd1;
  assign high_count_next = (high_count_q == LOST_EDGES) ? high_count_q : high_count_q + 3'd1;

  always_ff @(posedge div_clk or negedge low_clear_n) begin
    if (!low_clear_n) low_count_q <= '0;
    else low_count_q <= low_count_next;
  end

  always_ff @(posedge div_clk or negedge high_clear_n) begin
    if (!high_clear_n) high_count_q <= '0;
    else high_count_q <= high_count_next;
  end

  // sticky flag
  // A simulator sees no clear edge on a counter whose clear net is low from time zero, so that
  // counter is unknown until the first matching ref_clk edge after reset. The flag is written as
  // an if chain so that an unknown count leaves it at its reset value instead of spreading.
  logic stopped;
  logic ack_sync;

  assign stopped = (low_count_next == LOST_EDGES) || (high_count_next == LOST_EDGES);

  always_ff @(posedge div_clk or negedge rst_n) begin
    if (!rst_n) lost_flag <= 1'b0;
    else if (stopped) lost_flag <= 1'b1;
    else if (ack_sync) lost_flag <= 1'b0;
  end

  // crossing: flag to ref_clk
  tisane_sync2 flag_synchroniser (
    .clk     (ref_clk),
    .rst_n   (rst_n),
    .async_in(lost_flag),
    .sync_out(lost_seen)
  );

  // acknowledge
  logic ack_q;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) ack_q <= 1'b0;
    else ack_q <= lost_seen;
  end

  // crossing: acknowledge to div_clk
  tisane_sync2 ack_synchroniser (
    .clk     (div_clk),
    .rst_n   (rst_n),
    .async_in(ack_q),
    .sync_out(ack_sync)
  );

endmodule
