// Pump current code to the core
//
// The pump's current already follows the ring's tail current, so this table only trims what is
// left of the loop gain's spread, by the band applied to the core and the ratio. Register 2's
// override replaces the table's code with its own. The code is registered on ref_clk, so a band,
// ratio or register change reaches the core as one step between two codes.
module tisane_pump_table (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic [2:0] band,
  input  logic [1:0] ratio,
  input  logic       pump_override,
  input  logic [3:0] override_icp,
  output logic [3:0] icp
);

  localparam int RATIOS = 3;
  localparam int ENTRIES = 8 * RATIOS;

  // trim codes in eighths of the design current, from the model's bandwidth at the three corners
  // and at ff, 125 C, 0.665 V and ss with R and C at -20 %
  // One row a band from band 0, columns N = 12, 14, 16. Icarus takes no array parameters, so the
  // table is one vector and its first entry sits in the top bits.
  localparam logic [4*ENTRIES-1:0] TRIM_CODES = {
    4'd7, 4'd8, 4'd8,
    4'd6, 4'd7, 4'd8,
    4'd6, 4'd6, 4'd7,
    4'd6, 4'd6, 4'd6,
    4'd6, 4'd6, 4'd7,
    4'd7, 4'd7, 4'd6,
    4'd7, 4'd6, 4'd7,
    4'd7, 4'd7, 4'd7
  };

  // The entry is four-state, so an unknown band or ratio reads as an unknown code in simulation.
  function automatic logic [3:0] trim_code(input logic [2:0] band_index, input logic [1:0] ratio_code);
    logic [6:0] column;
    logic [6:0] bit_index;
    column = (ratio_code == 2'd3) ? 7'd2 : 7'(ratio_code);
    bit_index = 7'(4 * (ENTRIES - 1)) - 7'(4 * RATIOS) * 7'(band_index) - 7'd4 * column;
    return TRIM_CODES[bit_index +: 4];
  endfunction

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) icp <= trim_code(3'd0, 2'd2);
    else if (pump_override) icp <= override_icp;
    else icp <= trim_code(band, ratio);
  end

endmodule
