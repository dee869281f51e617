// Start-up sequencer and band search
//
// After reset it powers the bias and holds vctrl at the search voltage for 32 cycles, with the
// tune path's precharge on for the first 24 of them only, so that the count reads the released
// tune path. It then decides the band from the top bit down: each trial code settles for 4
// cycles and keeps its bit when the divider counts fewer than 64 edges in the next 64 cycles. It
// then hands the found (or overridden) band to the closed loop and watches lock, failing
// calibration when the first lock does not come within 256 cycles and searching again when a
// later lock is lost for 256.
module tisane_sequencer #(
  parameter int COUNT_WIDTH = 10
) (
  input  logic                   ref_clk,
  input  logic                   rst_n,
  input  logic                   cfg_write,
  input  logic                   ratio_write,
  input  logic                   override,
  input  logic [2:0]             override_band,
  input  logic [COUNT_WIDTH-1:0] edge_count,
  input  logic                   lock,
  input  logic                   ref_lost,
  output logic [1:0]             state,
  output logic [2:0]             band,
  output logic [2:0]             band_found,
  output logic                   cal_fail,
  output logic                   power_down,
  output logic                   precharge
);

  typedef enum logic [1:0] {
    HOLD   = 2'd0,
    SEARCH = 2'd1,
    CLOSED = 2'd2,
    FAILED = 2'd3
  } state_t;

  localparam logic [7:0] HOLD_LAST      = 8'd31;
  localparam logic [7:0] PRECHARGE_LAST = 8'd23;
  localparam logic [7:0] SETTLE_LAST    = 8'd3;
  localparam logic [7:0] WINDOW_LAST    = 8'd63;
  localparam logic [7:0] TIMEOUT_LAST   = 8'd255;
  localparam logic [COUNT_WIDTH-1:0] TARGET_EDGES = COUNT_WIDTH'(64);
  localparam logic [2:0] FIRST_TRIAL = 3'b100;

  state_t state_q;
  logic [7:0] timer_q;
  logic [1:0] bit_q;
  logic counting_q;
  logic [COUNT_WIDTH-1:0] start_q;
  logic locked_once_q;

  // search decision
  logic [COUNT_WIDTH-1:0] window_count;
  logic [2:0] trial_bit;
  logic [2:0] decided;

  assign window_count = edge_count - start_q;
  assign trial_bit    = 3'b001 << bit_q;
  assign decided      = (window_count < TARGET_EDGES) ? band : (band & ~trial_bit);

  // restart requests
  logic restart;

  assign restart = ref_lost || ratio_write || (state_q == FAILED && cfg_write);

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      state_q       <= HOLD;
      timer_q       <= '0;
      bit_q         <= 2'd2;
      counting_q    <= 1'b0;
      start_q       <= '0;
      locked_once_q <= 1'b0;
      band          <= '0;
      band_found    <= '0;
      cal_fail      <= 1'b0;
      power_down    <= 1'b1;
      precharge     <= 1'b1;
    end else begin
      power_down <= 1'b0;

      if (restart) begin
        state_q   <= HOLD;
        timer_q   <= '0;
        cal_fail  <= 1'b0;
        precharge <= 1'b1;
      end else begin
        case (state_q)

          // hold, counted from the first cycle with the bias on
          // Precharge falls well before the count, so the tail line and the middle gate settle
          // through the bypass onto the released unit diode and mirror.
          HOLD: begin
            if (timer_q == PRECHARGE_LAST && !power_down)
              precharge <= 1'b0;
            if (power_down) begin
              timer_q <= '0;
            end else if (timer_q == HOLD_LAST) begin
              timer_q       <= '0;
              locked_once_q <= 1'b0;
              if (override) begin
                state_q <= CLOSED;
                band    <= override_band;
              end else begin
                state_q    <= SEARCH;
                bit_q      <= 2'd2;
                counting_q <= 1'b0;
                band       <= FIRST_TRIAL;
              end
            end else begin
              timer_q <= timer_q + 8'd1;
            end
          end

          // one bit: settle, then count
          SEARCH: begin
            if (!counting_q) begin
              if (timer_q == SETTLE_LAST) begin
                timer_q    <= '0;
                counting_q <= 1'b1;
                start_q    <= edge_count;
              end else begin
                timer_q <= timer_q + 8'd1;
              end
            end else if (timer_q == WINDOW_LAST) begin
              timer_q    <= '0;
              counting_q <= 1'b0;
              if (bit_q == 2'd0) begin
                state_q    <= CLOSED;
                band_found <= decided;
                band       <= override ? override_band : decided;
              end else begin
                bit_q <= bit_q - 2'd1;
                band  <= decided | (trial_bit >> 1);
              end
            end else begin
              timer_q <= timer_q + 8'd1;
            end
          end

          // loop closed: hand-over timeout, then loss of lock
          CLOSED: begin
            band <= override ? override_band : band_found;
            if (lock) begin
              locked_once_q <= 1'b1;
              timer_q       <= '0;
            end else if (timer_q == TIMEOUT_LAST) begin
              if (!locked_once_q) begin
                state_q  <= FAILED;
                cal_fail <= 1'b1;
              end else if (!override) begin
                state_q   <= HOLD;
                timer_q   <= '0;
                precharge <= 1'b1;
              end
            end else begin
              timer_q <= timer_q + 8'd1;
            end
          end

          // calibration failed: wait for a register write
          FAILED: begin
            band <= override ? override_band : band_found;
          end

          default: begin
            state_q   <= HOLD;
            precharge <= 1'b1;
          end

        endcase
      end
    end
  end

  assign state = state_q;

endmodule
