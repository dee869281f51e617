// Tisane-ring control logic
module tisane_logic (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       cfg_we,
  input  logic [1:0] cfg_addr,
  input  logic [7:0] cfg_wdata,
  output logic [7:0] cfg_rdata,
  input  logic       div_clk,
  input  logic       early,
  input  logic       late,
  output logic [2:0] band,
  output logic [1:0] ratio,
  output logic [3:0] icp,
  output logic       pump_en,
  output logic       vc_hold,
  output logic       power_down,
  output logic       lock,
  output logic       precharge
);

  localparam int COUNT_WIDTH = 10;

  logic override;
  logic pump_override;
  logic [3:0] override_icp;
  logic [2:0] override_band;
  logic ratio_write;
  logic [7:0] status;
  logic [COUNT_WIDTH-1:0] edge_count;
  logic lost_flag;
  logic lost_seen;
  logic [1:0] state;
  logic [2:0] band_found;
  logic cal_fail;
  logic lock_held;
  logic loop_closed;

  // registers
  tisane_registers registers (
    .ref_clk      (ref_clk),
    .rst_n        (rst_n),
    .cfg_we       (cfg_we),
    .cfg_addr     (cfg_addr),
    .cfg_wdata    (cfg_wdata),
    .status       (status),
    .cfg_rdata    (cfg_rdata),
    .ratio        (ratio),
    .override     (override),
    .override_band(override_band),
    .pump_override(pump_override),
    .override_icp (override_icp),
    .ratio_write  (ratio_write)
  );

  // divider edge count
  tisane_edge_counter #(.COUNT_WIDTH(COUNT_WIDTH)) edge_counter (
    .div_clk(div_clk),
    .ref_clk(ref_clk),
    .rst_n  (rst_n),
    .count  (edge_count)
  );

  // reference watchdog
  tisane_watchdog watchdog (
    .div_clk  (div_clk),
    .ref_clk  (ref_clk),
    .rst_n    (rst_n),
    .lost_flag(lost_flag),
    .lost_seen(lost_seen)
  );

  // sequencer
  tisane_sequencer #(.COUNT_WIDTH(COUNT_WIDTH)) sequencer (
    .ref_clk      (ref_clk),
    .rst_n        (rst_n),
    .cfg_write    (cfg_we),
    .ratio_write  (ratio_write),
    .override     (override),
    .override_band(override_band),
    .edge_count   (edge_count),
    .lock         (lock_held),
    .ref_lost     (lost_seen),
    .state        (state),
    .band         (band),
    .band_found   (band_found),
    .cal_fail     (cal_fail),
    .power_down   (power_down),
    .precharge    (precharge)
  );

  // lock detector, running in the closed-loop state only
  // It stops on the same edge as a restart, so lock never outlasts the ratio it was found at.
  logic detect;

  assign detect = (state == 2'd2) && !lost_seen && !ratio_write;

  tisane_lock_detector #(.COUNT_WIDTH(COUNT_WIDTH)) lock_detector (
    .ref_clk   (ref_clk),
    .rst_n     (rst_n),
    .enable    (detect),
    .edge_count(edge_count),
    .early     (early),
    .late      (late),
    .lock      (lock_held)
  );

  // pump code, from the table by the band applied or from register 2
  tisane_pump_table pump_table (
    .ref_clk      (ref_clk),
    .rst_n        (rst_n),
    .band         (band),
    .ratio        (ratio),
    .pump_override(pump_override),
    .override_icp (override_icp),
    .icp          (icp)
  );

  // outputs to the core
  // State bit 1 alone marks the loop closed (states 2 and 3), so vc_hold and pump_en decode one
  // flop and cannot glitch. The watchdog flag gates lock and pump_en without a reference edge.
  assign loop_closed = state[1];
  assign vc_hold     = !loop_closed;
  assign pump_en     = loop_closed && !lost_flag;
  assign lock        = lock_held && !lost_flag;

  // status register
  assign status = {lock, cal_fail, lost_flag || lost_seen, band_found, state};

endmodule
