// Directed check of the control logic against a behavioural oscillator and divider
`timescale 1ps/1ps
module logic_sequence_tb;

  localparam int REF_HALF_PS = 1667;
  localparam real REF_HZ = 1.0e12 / (2.0 * REF_HALF_PS);

  logic ref_clk = 1'b0;
  logic rst_n;
  logic cfg_we = 1'b0;
  logic [1:0] cfg_addr = 2'd0;
  logic [7:0] cfg_wdata = 8'd0;
  logic [7:0] cfg_rdata;
  logic div_clk = 1'b0;
  logic early;
  logic late = 1'b0;
  logic early_force = 1'b0;
  bit aligned = 1'b0;
  logic [2:0] band;
  logic [1:0] ratio;
  logic [3:0] icp;
  logic pump_en;
  logic vc_hold;
  logic power_down;
  logic lock;
  logic precharge;

  tisane_logic dut (.*);

  int errors = 0;
  int cycle = 0;

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      errors++;
      $display("FAIL cycle %0d: %s", cycle, what);
    end
  endtask

  // reference
  bit ref_running = 1'b1;
  always begin
    #REF_HALF_PS;
    if (ref_running) ref_clk = ~ref_clk;
  end
  always @(posedge ref_clk) cycle++;

  // behavioural oscillator: band b spans f_low(b) to 1.25 f_low(b), search voltage at 10 %
  bit dead = 1'b0;
  bit rail = 1'b0;
  bit extra_edge = 1'b0;
  real speed = 1.0;
  real speeds[9] = '{0.5, 0.58, 0.7, 0.85, 1.0, 1.2, 1.4, 1.62, 1.7};

  function automatic real f_low(input logic [2:0] b);
    return speed * 3.0e9 * (1.15 ** b);
  endfunction

  function automatic real f_search(input logic [2:0] b);
    return f_low(b) * 1.025;
  endfunction

  function automatic real target_hz();
    return REF_HZ * (12 + 2 * ratio);
  endfunction

  function automatic bit reachable(input logic [2:0] b);
    return target_hz() >= f_low(b) && target_hz() <= 1.25 * f_low(b);
  endfunction

  function automatic logic [2:0] expected_band();
    logic [2:0] found = 3'd0;
    for (int b = 0; b < 8; b++) if (f_search(3'(b)) < target_hz()) found = 3'(b);
    return found;
  endfunction

  // lock sampler: a free-running divider in the closed loop drifts outside the phase window
  assign early = early_force || (!vc_hold && pump_en && !aligned && !dead);

  // divider: aligned with the reference in lock, free-running otherwise
  int div_edges = 0;
  always @(posedge div_clk) div_edges++;

  always begin
    real f;
    aligned = !vc_hold && pump_en && reachable(band) && !rail && !dead;
    if (power_down !== 1'b0 || dead) begin
      div_clk = 1'b0;
      #100;
    end else if (aligned) begin
      fork
        @(posedge ref_clk);
        #(2 * REF_HALF_PS + 5);
      join_any
      disable fork;
      #20 div_clk = 1'b1;
      #REF_HALF_PS div_clk = 1'b0;
      if (extra_edge) begin
        #200 div_clk = 1'b1;
        #200 div_clk = 1'b0;
        extra_edge = 1'b0;
      end
    end else begin
      if (vc_hold) f = f_search(band);
      else if (target_hz() < f_low(band)) f = f_low(band);
      else f = 1.25 * f_low(band);
      f = f / (12 + 2 * ratio);
      div_clk = 1'b1;
      #(0.5e12 / f) div_clk = 1'b0;
      #(0.5e12 / f);
    end
  end

  // register access
  task automatic write(input logic [1:0] addr, input logic [7:0] data);
    @(negedge ref_clk);
    cfg_we = 1'b1;
    cfg_addr = addr;
    cfg_wdata = data;
    @(negedge ref_clk);
    cfg_we = 1'b0;
    cfg_addr = 2'd3;
  endtask

  function automatic logic [1:0] seq_state();
    return dut.state;
  endfunction

  task automatic wait_state(input logic [1:0] s, input int limit, output int waited);
    waited = 0;
    while (seq_state() != s && waited < limit) begin
      @(posedge ref_clk);
      #1 waited++;
    end
  endtask

  task automatic wait_lock(input bit level, input int limit, output int waited);
    waited = 0;
    while (lock !== level && waited < limit) begin
      @(posedge ref_clk);
      #1 waited++;
    end
  endtask

  // precharge for the first 24 cycles of a hold, called one cycle into it
  task automatic precharge_hold(input string name);
    check(precharge === 1'b1, {name, ": precharge in the hold's first cycle"});
    for (int k = 2; k <= 32; k++) begin
      @(posedge ref_clk);
      #1 check(seq_state() == 2'd0 && vc_hold, $sformatf("%s: hold in cycle %0d", name, k));
      check(precharge === (k <= 24), $sformatf("%s: precharge reads %b in hold cycle %0d", name, precharge, k));
    end
  endtask

  // precharge in the first 24 cycles of every hold and nowhere else
  // A restart in the hold, as while the reference comes back, starts its count again.
  always @(posedge ref_clk) begin
    #1;
    if (rst_n === 1'b1) begin
      if (seq_state() == 2'd0)
        check(precharge === (dut.sequencer.timer_q < 8'd24),
              $sformatf("precharge reads %b in hold cycle %0d", precharge, dut.sequencer.timer_q + 1));
      else
        check(precharge === 1'b0, "precharge outside the hold");
    end
  end

  // search, hand-over and lock at the current ratio
  task automatic search_and_lock(input string name);
    int waited;
    int search_start;
    int handover;
    wait_state(2'd1, 100, waited);
    check(seq_state() == 2'd1, {name, ": search starts"});
    search_start = cycle;
    check(band == 3'b100, {name, ": first trial is 100"});
    while (seq_state() == 2'd1) begin
      @(posedge ref_clk);
      #1 if (seq_state() == 2'd1) check(vc_hold && !pump_en && !precharge, {name, ": vc_hold high, pump and precharge off while searching"});
    end
    handover = cycle;
    check(handover - search_start == 3 * 68, $sformatf("%s: search takes %0d cycles", name, handover - search_start));
    check(seq_state() == 2'd2 && !vc_hold && pump_en, {name, ": hand-over"});
    check(dut.band_found == expected_band(), $sformatf("%s: found %0d, expected %0d", name, dut.band_found, expected_band()));
    check(band == expected_band(), {name, ": band output is the found code"});
    wait_lock(1'b1, 300, waited);
    check(lock === 1'b1, {name, ": lock rises"});
    check(waited >= 65 && waited <= 81, $sformatf("%s: lock after %0d cycles", name, waited));
  endtask

  initial begin
    int waited;
    int t0;
    int edges0;
    int found_band;
    logic [1:0] last_state;

    // reset
    #10 rst_n = 1'b0;
    repeat (5) @(posedge ref_clk);
    #1 check(power_down && vc_hold && precharge && !pump_en && !lock, "outputs in reset");
    check(ratio == 2'd2 && icp == dut.pump_table.trim_code(3'd0, 2'd2) && band == 3'd0, "register outputs in reset");
    @(negedge ref_clk) rst_n = 1'b1;
    cycle = 0;
    @(posedge ref_clk);
    #1 check(!power_down, "power_down falls at the first edge");
    check(vc_hold && !pump_en, "hold after release");
    precharge_hold("start");
    @(posedge ref_clk);
    #1 check(seq_state() == 2'd1, "search after the hold");

    // default ratio 16
    search_and_lock("ratio 16");

    // one cycle outside the phase window keeps lock, two in a row drop it
    @(negedge ref_clk) early_force = 1'b1;
    @(negedge ref_clk) early_force = 1'b0;
    repeat (6) @(posedge ref_clk);
    check(lock, "one early cycle keeps lock");
    @(negedge ref_clk) late = 1'b1;
    @(negedge ref_clk);
    @(negedge ref_clk) late = 1'b0;
    repeat (4) @(posedge ref_clk);
    check(!lock, "two late cycles drop lock");
    wait_lock(1'b1, 100, waited);
    check(lock && waited >= 60, $sformatf("lock regained after %0d cycles", waited));

    // a window of 17 drops lock
    extra_edge = 1'b1;
    wait_lock(1'b0, 40, waited);
    check(!lock, "a window of 17 drops lock");
    wait_lock(1'b1, 100, waited);
    check(lock, "lock regained after the extra edge");

    // lock lost for 256 cycles restarts the search
    rail = 1'b1;
    wait_lock(1'b0, 40, waited);
    t0 = cycle;
    wait_state(2'd0, 400, waited);
    check(seq_state() == 2'd0, "lost lock restarts");
    check(cycle - t0 >= 255 && cycle - t0 <= 258, $sformatf("restart %0d cycles after the drop", cycle - t0));
    rail = 1'b0;
    t0 = cycle;
    precharge_hold("restart");
    wait_state(2'd1, 40, waited);
    check(cycle - t0 == 32, $sformatf("restart hold of %0d cycles", cycle - t0));
    search_and_lock("after loss");

    // ratio write restarts
    write(2'd0, 8'd0);
    #1 check(ratio == 2'd0 && seq_state() == 2'd0 && !lock, "ratio write restarts and drops lock");
    search_and_lock("ratio 12");
    write(2'd0, 8'd1);
    search_and_lock("ratio 14");
    write(2'd0, 8'd3);
    check(ratio == 2'd2, "ratio 3 stored as 2");
    search_and_lock("ratio 3");
    cfg_addr = 2'd0;
    #1 check(cfg_rdata == 8'd2, "ratio reads back");
    cfg_addr = 2'd2;
    #1 check(cfg_rdata == 8'd0, "register 2 reads its reset value");
    check(icp == dut.pump_table.trim_code(band, ratio), "icp from the table while locked");

    // pump override while locked: register 2's code, no restart, then the table again
    write(2'd2, 8'h13);
    @(posedge ref_clk);
    #1 check(icp == 4'd3 && seq_state() == 2'd2 && lock, "pump override sets icp, no restart");
    cfg_addr = 2'd2;
    #1 check(cfg_rdata == 8'h13, "register 2 reads back");
    write(2'd2, 8'hf5);
    @(posedge ref_clk);
    #1 check(icp == 4'd5, "pump override with the upper bits set");
    cfg_addr = 2'd2;
    #1 check(cfg_rdata == 8'h15, "register 2 drops bits 7:5");
    write(2'd2, 8'h06);
    @(posedge ref_clk);
    #1 check(icp == dut.pump_table.trim_code(band, ratio) && lock, "override off, icp from the table");

    // band override while locked: the table follows the band applied
    found_band = int'(band);
    write(2'd1, 8'h08 | 8'((found_band == 7) ? 6 : found_band + 1));
    repeat (2) @(posedge ref_clk);
    #1 check(int'(band) == ((found_band == 7) ? 6 : found_band + 1), "band follows the override while locked");
    check(icp == dut.pump_table.trim_code(band, ratio), "icp follows the overridden band");
    write(2'd1, 8'h00);
    repeat (2) @(posedge ref_clk);
    #1 check(int'(band) == found_band && icp == dut.pump_table.trim_code(band, ratio),
             "band and icp return with the override off");
    wait_lock(1'b1, 200, waited);
    check(lock && seq_state() == 2'd2, "lock regained in the band found");
    write(2'd2, 8'h00);

    // dead oscillator: calibration fails 256 cycles after the hand-over
    dead = 1'b1;
    write(2'd0, 8'd2);
    wait_state(2'd2, 400, waited);
    t0 = cycle;
    check(dut.band_found == 3'd7, "dead oscillator searches to band 7");
    wait_state(2'd3, 400, waited);
    check(seq_state() == 2'd3 && cycle - t0 == 256, $sformatf("cal_fail %0d cycles after hand-over", cycle - t0));
    cfg_addr = 2'd3;
    #1 check(cfg_rdata[6] && !cfg_rdata[7] && cfg_rdata[1:0] == 2'd3, "status shows cal_fail");
    check(!vc_hold && !lock, "failed state outputs");
    repeat (50) @(posedge ref_clk);
    check(seq_state() == 2'd3, "failed state waits");
    dead = 1'b0;

    // override from the failed state: a write restarts, the search is skipped
    write(2'd1, 8'h0b);
    #1 check(seq_state() == 2'd0 && !cfg_rdata[6], "write leaves the failed state");
    t0 = cycle;
    wait_state(2'd2, 60, waited);
    check(cycle - t0 == 32 && band == 3'd3, $sformatf("override hands over band 3 after %0d cycles", cycle - t0));
    wait_lock(1'b1, 300, waited);
    check(lock, "override locks");
    rail = 1'b1;
    repeat (400) @(posedge ref_clk);
    check(seq_state() == 2'd2 && !lock, "override does not restart on loss of lock");
    rail = 1'b0;
    wait_lock(1'b1, 300, waited);
    check(lock, "override regains lock");
    write(2'd1, 8'h00);
    write(2'd0, 8'd2);
    search_and_lock("override cleared");

    // reference stops while locked
    for (int level = 0; level < 2; level++) begin
      if (level == 0) @(negedge ref_clk);
      else @(posedge ref_clk);
      #100 ref_running = 1'b0;
      edges0 = div_edges;
      fork
        begin
          wait (!lock && !pump_en);
        end
        begin
          #20000;
        end
      join_any
      disable fork;
      $display("note: stop at level %0d, lock and pump off after %0d divider edges", level, div_edges - edges0);
      check(!lock && !pump_en && div_edges - edges0 <= 4, $sformatf("stop at level %0d: lock and pump off after %0d divider edges", level, div_edges - edges0));
      cfg_addr = 2'd3;
      #1 check(cfg_rdata[5], "ref_lost reads 1 while stopped");
      #50000;
      check(!lock && !pump_en, "stay off while stopped");
      ref_running = 1'b1;
      t0 = cycle;
      last_state = seq_state();
      wait_state(2'd0, 20, waited);
      check(seq_state() == 2'd0, "restart on return");
      wait_state(2'd1, 60, waited);
      check(!dut.lost_flag && !dut.lost_seen, "flag cleared by the handshake");
      search_and_lock("after reference loss");
    end

    // process spread: every band reached, out-of-range targets fail calibration
    foreach (speeds[k]) begin
      speed = speeds[k];
      write(2'd0, 8'd2);
      wait_state(2'd2, 400, waited);
      check(dut.band_found == expected_band(), $sformatf("speed %.2f: found %0d, expected %0d", speed, dut.band_found, expected_band()));
      if (reachable(dut.band_found)) begin
        wait_lock(1'b1, 300, waited);
        check(lock === 1'b1, $sformatf("speed %.2f: band %0d locks", speed, band));
      end else begin
        wait_state(2'd3, 300, waited);
        check(seq_state() == 2'd3, $sformatf("speed %.2f: band %0d fails calibration", speed, band));
      end
      $display("note: speed %.2f band %0d state %0d", speed, band, seq_state());
    end
    speed = 1.0;

    // healthy reference at the fastest band never trips the watchdog
    check(!dut.watchdog.lost_flag, "no false trip");

    if (errors != 0) $fatal(1, "errors = %0d", errors);
    $display("errors = 0");
    $finish(0);
  end

  // watchdog must never trip while the reference runs
  always @(posedge dut.lost_flag) if (ref_running) begin
    errors++;
    $display("FAIL cycle %0d: watchdog tripped with the reference running", cycle);
  end

  // A hung sequence must fail the process, so the limit ends it through $fatal.
  initial begin
    #50_000_000;
    $fatal(1, "time limit at cycle %0d, errors = %0d", cycle, errors);
  end

endmodule
