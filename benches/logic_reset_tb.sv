// Control logic: unknown output bits after reset
`timescale 1ps/1fs
module logic_reset_tb;

  localparam real REF_HALF_PS = 1.0e12 / 300.0e6 / 2.0;
  localparam real DIV_HALF_PS = 1.0e12 / (4.8e9 / 16.0) / 2.0 * 0.997;
  localparam int RESET_CYCLES = 8;
  localparam int CHECK_CYCLES = 200;

  logic ref_clk = 1'b0;
  logic rst_n = 1'b1;
  logic cfg_we = 1'b0;
  logic [1:0] cfg_addr = 2'd0;
  logic [7:0] cfg_wdata = 8'd0;
  logic [7:0] cfg_rdata;
  logic div_clk = 1'b0;
  logic early = 1'b0;
  logic late = 1'b0;
  logic [2:0] band;
  logic [1:0] ratio;
  logic [3:0] icp;
  logic pump_en;
  logic vc_hold;
  logic power_down;
  logic lock;
  logic precharge;

  tisane_logic dut (.*);

  // clocks
  always #(REF_HALF_PS) ref_clk = ~ref_clk;

  initial begin
    #(0.37 * DIV_HALF_PS);
    forever #(DIV_HALF_PS) div_clk = ~div_clk;
  end

  // unknown bits
  int unknowns = 0;
  int checks = 0;

  function automatic int count_unknown(input logic [7:0] bits);
    int n = 0;
    for (int i = 0; i < 8; i++) if ($isunknown(bits[i])) n++;
    return n;
  endfunction

  task automatic check_outputs();
    int previous = unknowns;
    unknowns += count_unknown({5'd0, band});
    unknowns += count_unknown({6'd0, ratio});
    unknowns += count_unknown({4'd0, icp});
    unknowns += count_unknown({3'd0, pump_en, vc_hold, power_down, lock, precharge});
    for (int addr = 0; addr < 4; addr++) begin
      cfg_addr = 2'(addr);
      #20;
      unknowns += count_unknown(cfg_rdata);
    end
    cfg_addr = 2'd0;
    if (unknowns != previous && previous == 0) begin
      $fwrite(32'h8000_0002, "logic_reset_tb: first unknown at %.0f ps: band %b ratio %b icp %b pump_en %b vc_hold %b power_down %b lock %b precharge %b\n",
              $realtime, band, ratio, icp, pump_en, vc_hold, power_down, lock, precharge);
    end
    checks++;
  endtask

  // reset, release after a falling edge, then 200 reference cycles
  initial begin
    #100 rst_n = 1'b0;
    repeat (RESET_CYCLES) @(posedge ref_clk);
    @(negedge ref_clk);
    #100 rst_n = 1'b1;
    repeat (2 * CHECK_CYCLES) begin
      @(ref_clk);
      #100 check_outputs();
    end
    $display("checks %0d", checks);
    $display("unknowns %0d", unknowns);
    $finish(0);
  end

endmodule
