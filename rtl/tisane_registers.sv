// Configuration registers and read mux
module tisane_registers (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       cfg_we,
  input  logic [1:0] cfg_addr,
  // Bits 7:5, bit 4 of registers 0 and 1 and the bits of ratio above bit 1 are not implemented.
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [7:0] cfg_wdata,
  /* verilator lint_on UNUSEDSIGNAL */
  input  logic [7:0] status,
  output logic [7:0] cfg_rdata,
  output logic [1:0] ratio,
  output logic       override,
  output logic [2:0] override_band,
  output logic       pump_override,
  output logic [3:0] override_icp,
  output logic       ratio_write
);

  localparam logic [1:0] ADDR_RATIO  = 2'd0;
  localparam logic [1:0] ADDR_BAND   = 2'd1;
  localparam logic [1:0] ADDR_ICP    = 2'd2;
  localparam logic [1:0] ADDR_STATUS = 2'd3;

  assign ratio_write = cfg_we && (cfg_addr == ADDR_RATIO);

  // ratio, a write of 3 stored as 2
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) ratio <= 2'd2;
    else if (ratio_write) ratio <= (cfg_wdata[1:0] == 2'd3) ? 2'd2 : cfg_wdata[1:0];
  end

  // override and band
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      override      <= 1'b0;
      override_band <= 3'd0;
    end else if (cfg_we && (cfg_addr == ADDR_BAND)) begin
      override      <= cfg_wdata[3];
      override_band <= cfg_wdata[2:0];
    end
  end

  // pump override and code
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      pump_override <= 1'b0;
      override_icp  <= 4'd0;
    end else if (cfg_we && (cfg_addr == ADDR_ICP)) begin
      pump_override <= cfg_wdata[4];
      override_icp  <= cfg_wdata[3:0];
    end
  end

  // read
  always_comb begin
    case (cfg_addr)
      ADDR_RATIO:  cfg_rdata = {6'd0, ratio};
      ADDR_BAND:   cfg_rdata = {4'd0, override, override_band};
      ADDR_ICP:    cfg_rdata = {3'd0, pump_override, override_icp};
      ADDR_STATUS: cfg_rdata = status;
      default:     cfg_rdata = status;
    endcase
  end

endmodule
